# Validation: unseen points and planted faults

Every value here comes from our own ngspice runs: the written Liberty's
tables, interpolated bilinearly (OpenSTA's 2-D table model), against
transistor-level runs at points the tables never saw (geometric midpoints
of every grid interval in slew and load, and random points), each
the worst over the arc's sensitising vectors as the plain timing group is.

Reproduce:

    tclsh scripts/validate.tcl -cells {clkinv_8 nand2_1 xnor2_1 ebufn_2 buf_1} -grid dense -seed 1 -random 3 -netlist spice -midpoints all -faults 1 -diagnose 1

## Unseen points: FAIL, 8 values above the gate (gate: worst |error| <= 5.00%)

Worst |error| over 6174 compared values: delay 59.14%, transition 4.57%.

| arc type | arcs | worst delay error | at | worst transition error | at |
|---|---|---|---|---|---|
| combinational negative_unate | 5 | 59.14% | nand2_1 A->Y combinational negative_unate cell_fall, slew 1.217, load 0.0006369 | 4.57% | clkinv_8 A->Y combinational negative_unate rise_transition, slew 0.0284, load 0.0006956 |
| combinational positive_unate | 4 | 1.60% | buf_1 A->X combinational positive_unate cell_rise, slew 1.217, load 0.0006304 | 0.81% | xnor2_1 B->Y combinational positive_unate fall_transition, slew 0.0994, load 0.0006142 |
| three_state_disable positive_unate | 1 | 12.12% | ebufn_2 TE_B->Z three_state_disable positive_unate cell_fall, slew 1.217, load 0.02797 | - | - |
| three_state_enable negative_unate | 1 | 0.77% | ebufn_2 TE_B->Z three_state_enable negative_unate cell_rise, slew 1.217, load 0.01288 | 0.73% | ebufn_2 TE_B->Z three_state_enable negative_unate rise_transition, slew 0.8018, load 0.02797 |

Per arc, with each figure's standing in GAPS.md (a figure not met is a
row there; nothing is excused):

| arc | table size | values | delay worst | above | transition worst | above | GAPS.md |
|---|---|---|---|---|---|---|---|
| clkinv_8 A->Y combinational negative_unate | 13x13 | 588 | 21.67% | 3 of 294 | 4.57% | 0 of 294 | delay not met, listed; transition met |
| nand2_1 A->Y combinational negative_unate | 13x13 | 588 | 59.14% | 2 of 294 | 1.55% | 0 of 294 | delay not met, listed; transition met |
| nand2_1 B->Y combinational negative_unate | 13x13 | 588 | 6.20% | 1 of 294 | 1.14% | 0 of 294 | delay not met, listed; transition met |
| xnor2_1 A->Y combinational negative_unate | 13x13 | 588 | 1.78% | 0 of 294 | 0.83% | 0 of 294 | delay met; transition met |
| xnor2_1 A->Y combinational positive_unate | 13x13 | 588 | 1.15% | 0 of 294 | 0.60% | 0 of 294 | delay met; transition met |
| xnor2_1 B->Y combinational negative_unate | 13x13 | 588 | 6.08% | 1 of 294 | 1.06% | 0 of 294 | delay not met, listed; transition met |
| xnor2_1 B->Y combinational positive_unate | 13x13 | 588 | 1.20% | 0 of 294 | 0.81% | 0 of 294 | delay met; transition met |
| ebufn_2 A->Z combinational positive_unate | 13x13 | 588 | 0.82% | 0 of 294 | 0.57% | 0 of 294 | delay met; transition met |
| ebufn_2 TE_B->Z three_state_disable positive_unate | 13x13 | 294 | 12.12% | 1 of 294 | - | - | delay not met, listed |
| ebufn_2 TE_B->Z three_state_enable negative_unate | 13x13 | 588 | 0.77% | 0 of 294 | 0.73% | 0 of 294 | delay met; transition met |
| buf_1 A->X combinational positive_unate | 13x13 | 588 | 1.60% | 0 of 294 | 0.79% | 0 of 294 | delay met; transition met |

Values above the gate. The last column is a diagnostic only, never a
pass: the same bilinear model on the grid cell refined down to the point
(the cell [s0, s] x [c0, c] from the grid's lower corner, its two new
corners and its centre simulated). Within the gate once refined says
the error is the curvature of the simulated curve between the grid's
values, which a finer grid removes (`-grid dense`, `-grid auto`).

| arc | table | slew | load | table value | simulated | error | abs error | refined cell (diagnostic) |
|---|---|---|---|---|---|---|---|---|
| clkinv_8 A->Y combinational negative_unate | cell_fall | 1.217 | 0.0006956 | -0.0078682 | -0.0074675 | 5.37% | 0.000401 | 3.63% |
| clkinv_8 A->Y combinational negative_unate | cell_fall | 1.217 | 0.001346 | -0.0026799 | -0.0022026 | 21.67% | 0.000477 | 6.53% |
| clkinv_8 A->Y combinational negative_unate | cell_fall | 1.217 | 0.002606 | 0.0066231 | 0.0072771 | 8.99% | 0.000654 | 1.52% |
| nand2_1 A->Y combinational negative_unate | cell_fall | 1.217 | 0.0006369 | -0.0023842 | -0.0014982 | 59.14% | 0.000886 | 7.75% |
| nand2_1 A->Y combinational negative_unate | cell_fall | 1.217 | 0.001034 | 0.015089 | 0.016242 | 7.09% | 0.00115 | 1.44% |
| nand2_1 B->Y combinational negative_unate | cell_fall | 1.217 | 0.0006369 | 0.013427 | 0.014314 | 6.20% | 0.000887 | 1.16% |
| xnor2_1 B->Y combinational negative_unate | cell_fall | 1.217 | 0.0006142 | 0.015769 | 0.016789 | 6.08% | 0.00102 | 1.13% |
| ebufn_2 TE_B->Z three_state_disable positive_unate | cell_fall | 1.217 | 0.02797 | -0.005906 | -0.0052677 | 12.12% | 0.000638 | 19.93% |

## Planted faults: not run here (kit grid, -faults 1)
