# Validation: unseen points and planted faults

Every value here comes from our own ngspice runs: the written Liberty's
tables, interpolated bilinearly (OpenSTA's 2-D table model), against
transistor-level runs at points the tables never saw (geometric midpoints
of every grid interval in slew and load, and random points), each
the worst over the arc's sensitising vectors as the plain timing group is.

Reproduce:

    tclsh scripts/validate.tcl -cells {clkinv_8 nand2_1 xnor2_1 ebufn_2 buf_1} -grid auto -seed 1 -random 3 -netlist spice -midpoints all -faults 1 -diagnose 1

## Unseen points: pass (gate: worst |error| <= 5.00%)

Worst |error| over 3970 compared values: delay 4.97%, transition 4.69%.

| arc type | arcs | worst delay error | at | worst transition error | at |
|---|---|---|---|---|---|
| combinational negative_unate | 5 | 4.80% | nand2_1 B->Y combinational negative_unate cell_fall, slew 1.424, load 0.0005643 | 4.69% | clkinv_8 A->Y combinational negative_unate rise_transition, slew 0.0284, load 0.0008205 |
| combinational positive_unate | 4 | 4.17% | xnor2_1 B->Y combinational positive_unate cell_rise, slew 0.988, load 0.0007544 | 3.03% | ebufn_2 A->Z combinational positive_unate fall_transition, slew 0.1859, load 0.003612 |
| three_state_disable positive_unate | 1 | 4.97% | ebufn_2 TE_B->Z three_state_disable positive_unate cell_fall, slew 0.1859, load 0.004867 | - | - |
| three_state_enable negative_unate | 1 | 2.75% | ebufn_2 TE_B->Z three_state_enable negative_unate cell_rise, slew 0.988, load 0.01555 | 2.13% | ebufn_2 TE_B->Z three_state_enable negative_unate rise_transition, slew 0.988, load 0.03454 |

Per arc, with each figure's standing in GAPS.md (a figure not met is a
row there; nothing is excused):

| arc | table size | values | delay worst | above | transition worst | above | GAPS.md |
|---|---|---|---|---|---|---|---|
| clkinv_8 A->Y combinational negative_unate | 17x17 | 1036 | 4.28% | 0 of 518 | 4.69% | 0 of 518 | delay met; transition met |
| nand2_1 A->Y combinational negative_unate | 16x17 | 972 | 4.13% | 0 of 486 | 3.82% | 0 of 486 | delay met; transition met |
| nand2_1 B->Y combinational negative_unate | 11x12 | 452 | 4.80% | 0 of 226 | 3.32% | 0 of 226 | delay met; transition met |
| xnor2_1 A->Y combinational negative_unate | 8x7 | 180 | 3.97% | 0 of 90 | 2.02% | 0 of 90 | delay met; transition met |
| xnor2_1 A->Y combinational positive_unate | 7x7 | 156 | 4.12% | 0 of 78 | 2.19% | 0 of 78 | delay met; transition met |
| xnor2_1 B->Y combinational negative_unate | 10x12 | 408 | 4.76% | 0 of 204 | 2.89% | 0 of 204 | delay met; transition met |
| xnor2_1 B->Y combinational positive_unate | 7x7 | 156 | 4.17% | 0 of 78 | 2.45% | 0 of 78 | delay met; transition met |
| ebufn_2 A->Z combinational positive_unate | 7x7 | 156 | 2.87% | 0 of 78 | 3.03% | 0 of 78 | delay met; transition met |
| ebufn_2 TE_B->Z three_state_disable positive_unate | 9x8 | 118 | 4.97% | 0 of 118 | - | - | delay met |
| ebufn_2 TE_B->Z three_state_enable negative_unate | 7x7 | 156 | 2.75% | 0 of 78 | 2.13% | 0 of 78 | delay met; transition met |
| buf_1 A->X combinational positive_unate | 8x7 | 180 | 3.39% | 0 of 90 | 2.63% | 0 of 90 | delay met; transition met |

Values above the gate. The last column is a diagnostic only, never a
pass: the same bilinear model on the grid cell refined down to the point
(the cell [s0, s] x [c0, c] from the grid's lower corner, its two new
corners and its centre simulated). Within the gate once refined says
the error is the curvature of the simulated curve between the grid's
values, which a finer grid removes (`-grid dense`, `-grid auto`).

(none)

## Planted faults: not run here (kit grid, -faults 1)
