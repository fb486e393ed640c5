# Validation: unseen points and planted faults

Every value here comes from our own ngspice runs: the written Liberty's
tables, interpolated bilinearly (OpenSTA's 2-D table model), against
transistor-level runs at points the tables never saw (geometric midpoints
of every grid interval in slew and load, and random points), each
the worst over the arc's sensitising vectors as the plain timing group is.

Reproduce:

    tclsh scripts/validate.tcl -cells {clkinv_8 nand2_1 xnor2_1 ebufn_2 buf_1} -grid kit -seed 1 -random 3 -netlist spice -midpoints all -faults 1 -diagnose 1

## Unseen points: FAIL, 66 values above the gate (gate: worst |error| <= 5.00%)

Worst |error| over 1638 compared values: delay 30.86%, transition 8.33%.

| arc type | arcs | worst delay error | at | worst transition error | at |
|---|---|---|---|---|---|
| combinational negative_unate | 5 | 30.86% | clkinv_8 A->Y combinational negative_unate cell_fall, slew 0.988, load 0.0009677 | 8.33% | clkinv_8 A->Y combinational negative_unate fall_transition, slew 0.01518, load 0.0009677 |
| combinational positive_unate | 4 | 5.29% | buf_1 A->X combinational positive_unate cell_rise, slew 0.988, load 0.0007947 | 3.03% | ebufn_2 A->Z combinational positive_unate fall_transition, slew 0.1859, load 0.003612 |
| three_state_disable positive_unate | 1 | 23.40% | ebufn_2 TE_B->Z three_state_disable positive_unate cell_fall, slew 0.4286, load 0.004867 | - | - |
| three_state_enable negative_unate | 1 | 2.75% | ebufn_2 TE_B->Z three_state_enable negative_unate cell_rise, slew 0.988, load 0.01555 | 2.13% | ebufn_2 TE_B->Z three_state_enable negative_unate rise_transition, slew 0.988, load 0.03454 |

Per arc, with each figure's standing in GAPS.md (a figure not met is a
row there; nothing is excused):

| arc | table size | values | delay worst | above | transition worst | above | GAPS.md |
|---|---|---|---|---|---|---|---|
| clkinv_8 A->Y combinational negative_unate | 7x7 | 156 | 30.86% | 18 of 78 | 8.33% | 16 of 78 | delay not met, listed; transition not met, listed |
| nand2_1 A->Y combinational negative_unate | 7x7 | 156 | 18.50% | 10 of 78 | 4.22% | 0 of 78 | delay not met, listed; transition met |
| nand2_1 B->Y combinational negative_unate | 7x7 | 156 | 11.35% | 8 of 78 | 4.03% | 0 of 78 | delay not met, listed; transition met |
| xnor2_1 A->Y combinational negative_unate | 7x7 | 156 | 5.86% | 4 of 78 | 2.46% | 0 of 78 | delay not met, listed; transition met |
| xnor2_1 A->Y combinational positive_unate | 7x7 | 156 | 4.12% | 0 of 78 | 2.19% | 0 of 78 | delay met; transition met |
| xnor2_1 B->Y combinational negative_unate | 7x7 | 156 | 11.43% | 5 of 78 | 2.99% | 0 of 78 | delay not met, listed; transition met |
| xnor2_1 B->Y combinational positive_unate | 7x7 | 156 | 4.17% | 0 of 78 | 2.45% | 0 of 78 | delay met; transition met |
| ebufn_2 A->Z combinational positive_unate | 7x7 | 156 | 2.87% | 0 of 78 | 3.03% | 0 of 78 | delay met; transition met |
| ebufn_2 TE_B->Z three_state_disable positive_unate | 7x7 | 78 | 23.40% | 4 of 78 | - | - | delay not met, listed |
| ebufn_2 TE_B->Z three_state_enable negative_unate | 7x7 | 156 | 2.75% | 0 of 78 | 2.13% | 0 of 78 | delay met; transition met |
| buf_1 A->X combinational positive_unate | 7x7 | 156 | 5.29% | 1 of 78 | 2.90% | 0 of 78 | delay not met, listed; transition met |

Values above the gate. The last column is a diagnostic only, never a
pass: the same bilinear model on the grid cell refined down to the point
(the cell [s0, s] x [c0, c] from the grid's lower corner, its two new
corners and its centre simulated). Within the gate once refined says
the error is the curvature of the simulated curve between the grid's
values, which a finer grid removes (`-grid dense`, `-grid auto`).

| arc | table | slew | load | table value | simulated | error | abs error | refined cell (diagnostic) |
|---|---|---|---|---|---|---|---|---|
| clkinv_8 A->Y combinational negative_unate | cell_rise | 0.1859 | 0.05087 | 0.11307 | 0.11978 | 5.60% | 0.00671 | 1.47% |
| clkinv_8 A->Y combinational negative_unate | cell_rise | 0.4286 | 0.05087 | 0.17893 | 0.19093 | 6.29% | 0.012 | 1.57% |
| clkinv_8 A->Y combinational negative_unate | cell_rise | 0.988 | 0.05087 | 0.28554 | 0.30434 | 6.18% | 0.0188 | 1.54% |
| clkinv_8 A->Y combinational negative_unate | cell_rise | 0.988 | 0.1906 | 0.48367 | 0.5192 | 6.84% | 0.0355 | 1.77% |
| clkinv_8 A->Y combinational negative_unate | cell_fall | 0.08067 | 0.01358 | 0.039411 | 0.041566 | 5.19% | 0.00216 | 1.16% |
| clkinv_8 A->Y combinational negative_unate | cell_fall | 0.1859 | 0.01358 | 0.052554 | 0.055951 | 6.07% | 0.0034 | 1.39% |
| clkinv_8 A->Y combinational negative_unate | cell_fall | 0.1859 | 0.05087 | 0.095738 | 0.10288 | 6.94% | 0.00714 | 1.76% |
| clkinv_8 A->Y combinational negative_unate | cell_fall | 0.4286 | 0.0009677 | 0.024068 | 0.025369 | 5.13% | 0.0013 | 1.14% |
| clkinv_8 A->Y combinational negative_unate | cell_fall | 0.4286 | 0.003625 | 0.035006 | 0.037173 | 5.83% | 0.00217 | 1.27% |
| clkinv_8 A->Y combinational negative_unate | cell_fall | 0.4286 | 0.01358 | 0.064525 | 0.069675 | 7.39% | 0.00515 | 1.71% |
| clkinv_8 A->Y combinational negative_unate | cell_fall | 0.4286 | 0.05087 | 0.1314 | 0.14293 | 8.07% | 0.0115 | 2.01% |
| clkinv_8 A->Y combinational negative_unate | cell_fall | 0.4286 | 0.1906 | 0.27027 | 0.28868 | 6.38% | 0.0184 | 2.00% |
| clkinv_8 A->Y combinational negative_unate | cell_fall | 0.988 | 0.0009677 | 0.0036102 | 0.0052213 | 30.86% | 0.00161 | 3.23% |
| clkinv_8 A->Y combinational negative_unate | cell_fall | 0.988 | 0.003625 | 0.020115 | 0.023033 | 12.67% | 0.00292 | 2.45% |
| clkinv_8 A->Y combinational negative_unate | cell_fall | 0.988 | 0.01358 | 0.065098 | 0.072508 | 10.22% | 0.00741 | 2.37% |
| clkinv_8 A->Y combinational negative_unate | cell_fall | 0.988 | 0.05087 | 0.16832 | 0.1859 | 9.45% | 0.0176 | 2.39% |
| clkinv_8 A->Y combinational negative_unate | cell_fall | 0.988 | 0.1906 | 0.37749 | 0.41291 | 8.58% | 0.0354 | 2.23% |
| clkinv_8 A->Y combinational negative_unate | rise_transition | 0.01518 | 0.0009677 | 0.0062886 | 0.0058272 | 7.92% | 0.000461 | 4.15% |
| clkinv_8 A->Y combinational negative_unate | rise_transition | 0.01518 | 0.003625 | 0.0082941 | 0.0077245 | 7.37% | 0.00057 | 1.08% |
| clkinv_8 A->Y combinational negative_unate | rise_transition | 0.035 | 0.01358 | 0.018863 | 0.017947 | 5.11% | 0.000916 | 1.42% |
| clkinv_8 A->Y combinational negative_unate | rise_transition | 0.08067 | 0.05087 | 0.054696 | 0.051935 | 5.32% | 0.00276 | 1.54% |
| clkinv_8 A->Y combinational negative_unate | rise_transition | 0.4286 | 0.05087 | 0.1123 | 0.11847 | 5.21% | 0.00617 | 1.31% |
| clkinv_8 A->Y combinational negative_unate | rise_transition | 0.988 | 0.05087 | 0.18739 | 0.19937 | 6.01% | 0.012 | 1.53% |
| clkinv_8 A->Y combinational negative_unate | rise_transition | 0.988 | 0.7138 | 0.70636 | 0.6688 | 5.62% | 0.0376 | 1.72% |
| clkinv_8 A->Y combinational negative_unate | fall_transition | 0.01518 | 0.0009677 | 0.0054164 | 0.0049997 | 8.33% | 0.000417 | 3.16% |
| clkinv_8 A->Y combinational negative_unate | fall_transition | 0.01518 | 0.003625 | 0.0074506 | 0.0069731 | 6.85% | 0.000477 | 0.73% |
| clkinv_8 A->Y combinational negative_unate | fall_transition | 0.08067 | 0.05087 | 0.053131 | 0.050598 | 5.01% | 0.00253 | 1.70% |
| clkinv_8 A->Y combinational negative_unate | fall_transition | 0.4286 | 0.05087 | 0.1122 | 0.11907 | 5.77% | 0.00687 | 1.46% |
| clkinv_8 A->Y combinational negative_unate | fall_transition | 0.988 | 0.05087 | 0.1845 | 0.196 | 5.87% | 0.0115 | 1.49% |
| clkinv_8 A->Y combinational negative_unate | fall_transition | 0.988 | 0.1906 | 0.31873 | 0.33702 | 5.43% | 0.0183 | 1.55% |
| clkinv_8 A->Y combinational negative_unate | fall_transition | 0.988 | 0.7138 | 0.70478 | 0.66955 | 5.26% | 0.0352 | 1.74% |
| clkinv_8 A->Y combinational negative_unate | cell_fall | 0.5027 | 0.003467 | 0.033496 | 0.035548 | 5.77% | 0.00205 | 2.20% |
| clkinv_8 A->Y combinational negative_unate | rise_transition | 0.01694 | 0.003953 | 0.0087403 | 0.0082051 | 6.52% | 0.000535 | 2.66% |
| clkinv_8 A->Y combinational negative_unate | fall_transition | 0.01694 | 0.003953 | 0.0078587 | 0.0073936 | 6.29% | 0.000465 | 2.11% |
| nand2_1 A->Y combinational negative_unate | cell_fall | 0.1859 | 0.005625 | 0.090681 | 0.095485 | 5.03% | 0.0048 | 1.23% |
| nand2_1 A->Y combinational negative_unate | cell_fall | 0.4286 | 0.0008113 | 0.03931 | 0.04187 | 6.12% | 0.00256 | 1.38% |
| nand2_1 A->Y combinational negative_unate | cell_fall | 0.4286 | 0.002136 | 0.067448 | 0.071842 | 6.12% | 0.00439 | 1.44% |
| nand2_1 A->Y combinational negative_unate | cell_fall | 0.4286 | 0.005625 | 0.11899 | 0.12657 | 5.99% | 0.00758 | 1.47% |
| nand2_1 A->Y combinational negative_unate | cell_fall | 0.4286 | 0.01481 | 0.20693 | 0.21922 | 5.61% | 0.0123 | 1.41% |
| nand2_1 A->Y combinational negative_unate | cell_fall | 0.988 | 0.0008113 | 0.015956 | 0.019578 | 18.50% | 0.00362 | 3.35% |
| nand2_1 A->Y combinational negative_unate | cell_fall | 0.988 | 0.002136 | 0.05903 | 0.065453 | 9.81% | 0.00642 | 2.26% |
| nand2_1 A->Y combinational negative_unate | cell_fall | 0.988 | 0.005625 | 0.13855 | 0.15009 | 7.69% | 0.0115 | 1.90% |
| nand2_1 A->Y combinational negative_unate | cell_fall | 0.988 | 0.01481 | 0.27447 | 0.29393 | 6.62% | 0.0195 | 1.67% |
| nand2_1 A->Y combinational negative_unate | cell_fall | 0.988 | 0.039 | 0.4978 | 0.52822 | 5.76% | 0.0304 | 1.48% |
| nand2_1 B->Y combinational negative_unate | cell_fall | 0.4286 | 0.0008113 | 0.049101 | 0.051968 | 5.52% | 0.00287 | 1.26% |
| nand2_1 B->Y combinational negative_unate | cell_fall | 0.4286 | 0.002136 | 0.073287 | 0.077649 | 5.62% | 0.00436 | 1.31% |
| nand2_1 B->Y combinational negative_unate | cell_fall | 0.4286 | 0.005625 | 0.11776 | 0.12461 | 5.50% | 0.00685 | 1.33% |
| nand2_1 B->Y combinational negative_unate | cell_fall | 0.988 | 0.0008113 | 0.029961 | 0.033797 | 11.35% | 0.00384 | 2.33% |
| nand2_1 B->Y combinational negative_unate | cell_fall | 0.988 | 0.002136 | 0.069268 | 0.075864 | 8.70% | 0.0066 | 2.00% |
| nand2_1 B->Y combinational negative_unate | cell_fall | 0.988 | 0.005625 | 0.14078 | 0.15203 | 7.40% | 0.0112 | 1.81% |
| nand2_1 B->Y combinational negative_unate | cell_fall | 0.988 | 0.01481 | 0.26118 | 0.27877 | 6.31% | 0.0176 | 1.59% |
| nand2_1 B->Y combinational negative_unate | cell_fall | 0.4265 | 0.0005764 | 0.044006 | 0.046435 | 5.23% | 0.00243 | 1.10% |
| xnor2_1 A->Y combinational negative_unate | cell_fall | 0.988 | 0.0007544 | 0.078052 | 0.082913 | 5.86% | 0.00486 | 1.33% |
| xnor2_1 A->Y combinational negative_unate | cell_fall | 0.988 | 0.001717 | 0.10137 | 0.10732 | 5.54% | 0.00595 | 1.28% |
| xnor2_1 A->Y combinational negative_unate | cell_fall | 0.988 | 0.00391 | 0.14433 | 0.15245 | 5.33% | 0.00812 | 1.26% |
| xnor2_1 A->Y combinational negative_unate | cell_fall | 0.988 | 0.0089 | 0.21757 | 0.22927 | 5.10% | 0.0117 | 1.23% |
| xnor2_1 B->Y combinational negative_unate | cell_fall | 0.4286 | 0.0007544 | 0.052038 | 0.054837 | 5.10% | 0.0028 | 1.16% |
| xnor2_1 B->Y combinational negative_unate | cell_fall | 0.988 | 0.0007544 | 0.031767 | 0.035866 | 11.43% | 0.0041 | 2.29% |
| xnor2_1 B->Y combinational negative_unate | cell_fall | 0.988 | 0.001717 | 0.062156 | 0.067882 | 8.44% | 0.00573 | 1.89% |
| xnor2_1 B->Y combinational negative_unate | cell_fall | 0.988 | 0.00391 | 0.11377 | 0.1222 | 6.90% | 0.00843 | 1.63% |
| xnor2_1 B->Y combinational negative_unate | cell_fall | 0.988 | 0.0089 | 0.19565 | 0.20793 | 5.90% | 0.0123 | 1.45% |
| ebufn_2 TE_B->Z three_state_disable positive_unate | cell_fall | 0.4286 | 0.003612 | -0.0036429 | -0.004292 | 15.12% | 0.000649 | 3.39% |
| ebufn_2 TE_B->Z three_state_disable positive_unate | cell_fall | 0.4286 | 0.004867 | 0.0050453 | 0.0040884 | 23.40% | 0.000957 | 2.56% |
| ebufn_2 TE_B->Z three_state_disable positive_unate | cell_fall | 0.4286 | 0.00794 | 0.025402 | 0.023946 | 6.08% | 0.00146 | 1.75% |
| ebufn_2 TE_B->Z three_state_disable positive_unate | cell_fall | 0.988 | 0.01555 | -0.038524 | -0.036652 | 5.11% | 0.00187 | 1.68% |
| buf_1 A->X combinational positive_unate | cell_rise | 0.988 | 0.0007947 | 0.081038 | 0.085567 | 5.29% | 0.00453 | 1.18% |

## Planted faults: 5 of 6 caught

Each fault is planted in a copy of the Liberty and caught by a value
outside its tolerance (the same check on the unfaulted Liberty shown last).

    fault swap: nand2_1 A->Y combinational negative_unate cell_fall at slew 1.5 load 0.001317 (cell_rise and cell_fall swapped) value 0.30043 vs 0.012328 tolerance 5.00% -> caught (error 2337.01%; unfaulted 0.00%)
    fault capunit: ebufn_2/A capacitance (capacitive_load_unit pf written as ff), farads value 1.2437e-18 vs 1.2437e-15 tolerance 25.00% -> caught (error 99.90%; unfaulted 0.00%)
    fault sense: buf_1 A->X combinational positive_unate written negative_unate (characterised positive_unate; cell_rise and cell_fall differ by 41.45%, median over the grid): output swing, V, when A rises at no side input value 1.7935 vs -1.8 tolerance 50.00% -> caught (error 199.64%; unfaulted 0.36%)
    fault sense_close: clkinv_8 A->Y combinational negative_unate written positive_unate (characterised negative_unate; cell_rise and cell_fall differ by 7.60%, median over the grid): output swing, V, when A rises at no side input value -1.7994 vs 1.8 tolerance 50.00% -> caught (error 199.97%; unfaulted 0.03%)
    fault length: nand2_1 A->Y combinational negative_unate cell_rise at slew 0.01 load 0.1666 (L of X0, sky130_fd_pr__pfet_01v8_hvt, doubled to 0.3 um in docap_sky130_fd_sc_hd__tt_025C_1v80_spice_length_nand2_1.spice) value 1.2461 vs 2.4695 tolerance 5.00% -> caught (error 49.54%; unfaulted 0.00%)
    fault miller: ebufn_2/A capacitance, overlap view (overlap 35.2 % of it), farads, against fresh SPICE switching 1.244 fF: unfaulted 1.312 fF (+5.48 %), Miller dropped 1.158 fF (-6.90 %), a move of -0.154 fF (-12.37 % of SPICE); the view's own spread over 8 pins: 16.95% (nand2_1/A) value 1.1579e-15 vs 1.2437e-15 tolerance 10.00% -> NOT caught (error 6.90%; unfaulted 5.48%)
