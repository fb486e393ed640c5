# Validation: unseen points and planted faults

Every value here comes from our own ngspice runs: the written Liberty's
tables, interpolated bilinearly (OpenSTA's 2-D table model), against
transistor-level runs at points the tables never saw (geometric midpoints
of every grid interval in slew and load, and random points), each
the worst over the arc's sensitising vectors as the plain timing group is.

Reproduce:

    tclsh scripts/validate.tcl -lib out/lib/docap_sky130_fd_sc_hd__tt_025C_1v80_spice.lib -cells {clkinv_8 nand2_1 xnor2_1 ebufn_2 buf_1} -seed 1 -random 3 -netlist spice -midpoints all -faults 1

## Unseen points: above the gate only where the grid is too coarse or a delay's error is below the time step (gate: worst |error| <= 5.00%)

Worst |error| over 1638 compared values: delay 30.86%, transition 8.33%.

| arc type | arcs | worst delay error | at | worst transition error | at |
|---|---|---|---|---|---|
| combinational negative_unate | 5 | 30.86% | clkinv_8 A->Y combinational negative_unate cell_fall, slew 0.988, load 0.0009677 | 8.33% | clkinv_8 A->Y combinational negative_unate fall_transition, slew 0.01518, load 0.0009677 |
| combinational positive_unate | 4 | 5.29% | buf_1 A->X combinational positive_unate cell_rise, slew 0.988, load 0.0007947 | 3.03% | ebufn_2 A->Z combinational positive_unate fall_transition, slew 0.1859, load 0.003612 |
| three_state_disable positive_unate | 1 | 23.40% | ebufn_2 TE_B->Z three_state_disable positive_unate cell_fall, slew 0.4286, load 0.004867 | - | - |
| three_state_enable negative_unate | 1 | 2.75% | ebufn_2 TE_B->Z three_state_enable negative_unate cell_rise, slew 0.988, load 0.01555 | 2.13% | ebufn_2 TE_B->Z three_state_enable negative_unate rise_transition, slew 0.988, load 0.03454 |

Values above the gate, and the same bilinear model on the grid cell
refined down to the point (the cell [s0, s] x [c0, c] from the grid's
lower corner, its two new corners and its centre simulated): within the
gate once refined means the error is the curvature of the simulated
delay between the kit's grid values (the grid is too coarse there for
bilinear lookup), not a wrong table value. A delay whose absolute error
is below the runs' maximum time step at that slew is a near-zero delay
(the output crosses 50 % about when a slow input does): its relative
error says nothing about the table. Anything else is a failure. The
remedy, a denser grid, is measured in `reports/validate_dense.md`.

| arc | table | slew | load | table value | simulated | error | abs error | time step | refined cell | reason |
|---|---|---|---|---|---|---|---|---|---|---|
| clkinv_8 A->Y combinational negative_unate | cell_rise | 0.1859 | 0.05087 | 0.11307 | 0.11978 | 5.60% | 0.00671 | 0.002 | 1.47% | grid too coarse |
| clkinv_8 A->Y combinational negative_unate | cell_rise | 0.4286 | 0.05087 | 0.17893 | 0.19093 | 6.29% | 0.012 | 0.002 | 1.57% | grid too coarse |
| clkinv_8 A->Y combinational negative_unate | cell_rise | 0.988 | 0.05087 | 0.28554 | 0.30434 | 6.18% | 0.0188 | 0.002 | 1.54% | grid too coarse |
| clkinv_8 A->Y combinational negative_unate | cell_rise | 0.988 | 0.1906 | 0.48367 | 0.5192 | 6.84% | 0.0355 | 0.002 | 1.77% | grid too coarse |
| clkinv_8 A->Y combinational negative_unate | cell_fall | 0.08067 | 0.01358 | 0.039411 | 0.041566 | 5.19% | 0.00216 | 0.002 | 1.16% | grid too coarse |
| clkinv_8 A->Y combinational negative_unate | cell_fall | 0.1859 | 0.01358 | 0.052554 | 0.055951 | 6.07% | 0.0034 | 0.002 | 1.39% | grid too coarse |
| clkinv_8 A->Y combinational negative_unate | cell_fall | 0.1859 | 0.05087 | 0.095738 | 0.10288 | 6.94% | 0.00714 | 0.002 | 1.76% | grid too coarse |
| clkinv_8 A->Y combinational negative_unate | cell_fall | 0.4286 | 0.0009677 | 0.024068 | 0.025369 | 5.13% | 0.0013 | 0.002 | 1.14% | grid too coarse |
| clkinv_8 A->Y combinational negative_unate | cell_fall | 0.4286 | 0.003625 | 0.035006 | 0.037173 | 5.83% | 0.00217 | 0.002 | 1.27% | grid too coarse |
| clkinv_8 A->Y combinational negative_unate | cell_fall | 0.4286 | 0.01358 | 0.064525 | 0.069675 | 7.39% | 0.00515 | 0.002 | 1.71% | grid too coarse |
| clkinv_8 A->Y combinational negative_unate | cell_fall | 0.4286 | 0.05087 | 0.1314 | 0.14293 | 8.07% | 0.0115 | 0.002 | 2.01% | grid too coarse |
| clkinv_8 A->Y combinational negative_unate | cell_fall | 0.4286 | 0.1906 | 0.27027 | 0.28868 | 6.38% | 0.0184 | 0.002 | 2.00% | grid too coarse |
| clkinv_8 A->Y combinational negative_unate | cell_fall | 0.988 | 0.0009677 | 0.0036102 | 0.0052213 | 30.86% | 0.00161 | 0.002 | 3.23% | grid too coarse |
| clkinv_8 A->Y combinational negative_unate | cell_fall | 0.988 | 0.003625 | 0.020115 | 0.023033 | 12.67% | 0.00292 | 0.002 | 2.45% | grid too coarse |
| clkinv_8 A->Y combinational negative_unate | cell_fall | 0.988 | 0.01358 | 0.065098 | 0.072508 | 10.22% | 0.00741 | 0.002 | 2.37% | grid too coarse |
| clkinv_8 A->Y combinational negative_unate | cell_fall | 0.988 | 0.05087 | 0.16832 | 0.1859 | 9.45% | 0.0176 | 0.002 | 2.39% | grid too coarse |
| clkinv_8 A->Y combinational negative_unate | cell_fall | 0.988 | 0.1906 | 0.37749 | 0.41291 | 8.58% | 0.0354 | 0.002 | 2.23% | grid too coarse |
| clkinv_8 A->Y combinational negative_unate | rise_transition | 0.01518 | 0.0009677 | 0.0062886 | 0.0058272 | 7.92% | 0.000461 | 0.000506 | 4.15% | grid too coarse |
| clkinv_8 A->Y combinational negative_unate | rise_transition | 0.01518 | 0.003625 | 0.0082941 | 0.0077245 | 7.37% | 0.00057 | 0.000506 | 1.08% | grid too coarse |
| clkinv_8 A->Y combinational negative_unate | rise_transition | 0.035 | 0.01358 | 0.018863 | 0.017947 | 5.11% | 0.000916 | 0.00117 | 1.42% | grid too coarse |
| clkinv_8 A->Y combinational negative_unate | rise_transition | 0.08067 | 0.05087 | 0.054696 | 0.051935 | 5.32% | 0.00276 | 0.002 | 1.54% | grid too coarse |
| clkinv_8 A->Y combinational negative_unate | rise_transition | 0.4286 | 0.05087 | 0.1123 | 0.11847 | 5.21% | 0.00617 | 0.002 | 1.31% | grid too coarse |
| clkinv_8 A->Y combinational negative_unate | rise_transition | 0.988 | 0.05087 | 0.18739 | 0.19937 | 6.01% | 0.012 | 0.002 | 1.53% | grid too coarse |
| clkinv_8 A->Y combinational negative_unate | rise_transition | 0.988 | 0.7138 | 0.70636 | 0.6688 | 5.62% | 0.0376 | 0.002 | 1.72% | grid too coarse |
| clkinv_8 A->Y combinational negative_unate | fall_transition | 0.01518 | 0.0009677 | 0.0054164 | 0.0049997 | 8.33% | 0.000417 | 0.000506 | 3.16% | grid too coarse |
| clkinv_8 A->Y combinational negative_unate | fall_transition | 0.01518 | 0.003625 | 0.0074506 | 0.0069731 | 6.85% | 0.000477 | 0.000506 | 0.73% | grid too coarse |
| clkinv_8 A->Y combinational negative_unate | fall_transition | 0.08067 | 0.05087 | 0.053131 | 0.050598 | 5.01% | 0.00253 | 0.002 | 1.70% | grid too coarse |
| clkinv_8 A->Y combinational negative_unate | fall_transition | 0.4286 | 0.05087 | 0.1122 | 0.11907 | 5.77% | 0.00687 | 0.002 | 1.46% | grid too coarse |
| clkinv_8 A->Y combinational negative_unate | fall_transition | 0.988 | 0.05087 | 0.1845 | 0.196 | 5.87% | 0.0115 | 0.002 | 1.49% | grid too coarse |
| clkinv_8 A->Y combinational negative_unate | fall_transition | 0.988 | 0.1906 | 0.31873 | 0.33702 | 5.43% | 0.0183 | 0.002 | 1.55% | grid too coarse |
| clkinv_8 A->Y combinational negative_unate | fall_transition | 0.988 | 0.7138 | 0.70478 | 0.66955 | 5.26% | 0.0352 | 0.002 | 1.74% | grid too coarse |
| clkinv_8 A->Y combinational negative_unate | rise_transition | 0.02996 | 0.0007259 | 0.0086903 | 0.0092134 | 5.68% | 0.000523 | 0.000999 | 2.08% | grid too coarse |
| nand2_1 A->Y combinational negative_unate | cell_fall | 0.1859 | 0.005625 | 0.090681 | 0.095485 | 5.03% | 0.0048 | 0.002 | 1.23% | grid too coarse |
| nand2_1 A->Y combinational negative_unate | cell_fall | 0.4286 | 0.0008113 | 0.03931 | 0.04187 | 6.12% | 0.00256 | 0.002 | 1.38% | grid too coarse |
| nand2_1 A->Y combinational negative_unate | cell_fall | 0.4286 | 0.002136 | 0.067448 | 0.071842 | 6.12% | 0.00439 | 0.002 | 1.44% | grid too coarse |
| nand2_1 A->Y combinational negative_unate | cell_fall | 0.4286 | 0.005625 | 0.11899 | 0.12657 | 5.99% | 0.00758 | 0.002 | 1.47% | grid too coarse |
| nand2_1 A->Y combinational negative_unate | cell_fall | 0.4286 | 0.01481 | 0.20693 | 0.21922 | 5.61% | 0.0123 | 0.002 | 1.41% | grid too coarse |
| nand2_1 A->Y combinational negative_unate | cell_fall | 0.988 | 0.0008113 | 0.015956 | 0.019578 | 18.50% | 0.00362 | 0.002 | 3.35% | grid too coarse |
| nand2_1 A->Y combinational negative_unate | cell_fall | 0.988 | 0.002136 | 0.05903 | 0.065453 | 9.81% | 0.00642 | 0.002 | 2.26% | grid too coarse |
| nand2_1 A->Y combinational negative_unate | cell_fall | 0.988 | 0.005625 | 0.13855 | 0.15009 | 7.69% | 0.0115 | 0.002 | 1.90% | grid too coarse |
| nand2_1 A->Y combinational negative_unate | cell_fall | 0.988 | 0.01481 | 0.27447 | 0.29393 | 6.62% | 0.0195 | 0.002 | 1.67% | grid too coarse |
| nand2_1 A->Y combinational negative_unate | cell_fall | 0.988 | 0.039 | 0.4978 | 0.52822 | 5.76% | 0.0304 | 0.002 | 1.48% | grid too coarse |
| nand2_1 A->Y combinational negative_unate | cell_fall | 1.081 | 0.004639 | 0.11944 | 0.12926 | 7.60% | 0.00982 | 0.002 | 1.85% | grid too coarse |
| nand2_1 B->Y combinational negative_unate | cell_fall | 0.4286 | 0.0008113 | 0.049101 | 0.051968 | 5.52% | 0.00287 | 0.002 | 1.26% | grid too coarse |
| nand2_1 B->Y combinational negative_unate | cell_fall | 0.4286 | 0.002136 | 0.073287 | 0.077649 | 5.62% | 0.00436 | 0.002 | 1.31% | grid too coarse |
| nand2_1 B->Y combinational negative_unate | cell_fall | 0.4286 | 0.005625 | 0.11776 | 0.12461 | 5.50% | 0.00685 | 0.002 | 1.33% | grid too coarse |
| nand2_1 B->Y combinational negative_unate | cell_fall | 0.988 | 0.0008113 | 0.029961 | 0.033797 | 11.35% | 0.00384 | 0.002 | 2.33% | grid too coarse |
| nand2_1 B->Y combinational negative_unate | cell_fall | 0.988 | 0.002136 | 0.069268 | 0.075864 | 8.70% | 0.0066 | 0.002 | 2.00% | grid too coarse |
| nand2_1 B->Y combinational negative_unate | cell_fall | 0.988 | 0.005625 | 0.14078 | 0.15203 | 7.40% | 0.0112 | 0.002 | 1.81% | grid too coarse |
| nand2_1 B->Y combinational negative_unate | cell_fall | 0.988 | 0.01481 | 0.26118 | 0.27877 | 6.31% | 0.0176 | 0.002 | 1.59% | grid too coarse |
| xnor2_1 A->Y combinational negative_unate | cell_fall | 0.988 | 0.0007544 | 0.078052 | 0.082913 | 5.86% | 0.00486 | 0.002 | 1.33% | grid too coarse |
| xnor2_1 A->Y combinational negative_unate | cell_fall | 0.988 | 0.001717 | 0.10137 | 0.10732 | 5.54% | 0.00595 | 0.002 | 1.28% | grid too coarse |
| xnor2_1 A->Y combinational negative_unate | cell_fall | 0.988 | 0.00391 | 0.14433 | 0.15245 | 5.33% | 0.00812 | 0.002 | 1.26% | grid too coarse |
| xnor2_1 A->Y combinational negative_unate | cell_fall | 0.988 | 0.0089 | 0.21757 | 0.22927 | 5.10% | 0.0117 | 0.002 | 1.23% | grid too coarse |
| xnor2_1 B->Y combinational negative_unate | cell_fall | 0.4286 | 0.0007544 | 0.052038 | 0.054837 | 5.10% | 0.0028 | 0.002 | 1.16% | grid too coarse |
| xnor2_1 B->Y combinational negative_unate | cell_fall | 0.988 | 0.0007544 | 0.031767 | 0.035866 | 11.43% | 0.0041 | 0.002 | 2.29% | grid too coarse |
| xnor2_1 B->Y combinational negative_unate | cell_fall | 0.988 | 0.001717 | 0.062156 | 0.067882 | 8.44% | 0.00573 | 0.002 | 1.89% | grid too coarse |
| xnor2_1 B->Y combinational negative_unate | cell_fall | 0.988 | 0.00391 | 0.11377 | 0.1222 | 6.90% | 0.00843 | 0.002 | 1.63% | grid too coarse |
| xnor2_1 B->Y combinational negative_unate | cell_fall | 0.988 | 0.0089 | 0.19565 | 0.20793 | 5.90% | 0.0123 | 0.002 | 1.45% | grid too coarse |
| ebufn_2 TE_B->Z three_state_disable positive_unate | cell_fall | 0.4286 | 0.003612 | -0.0036429 | -0.004292 | 15.12% | 0.000649 | 0.002 | 3.39% | grid too coarse |
| ebufn_2 TE_B->Z three_state_disable positive_unate | cell_fall | 0.4286 | 0.004867 | 0.0050453 | 0.0040884 | 23.40% | 0.000957 | 0.002 | 2.56% | grid too coarse |
| ebufn_2 TE_B->Z three_state_disable positive_unate | cell_fall | 0.4286 | 0.00794 | 0.025402 | 0.023946 | 6.08% | 0.00146 | 0.002 | 1.75% | grid too coarse |
| ebufn_2 TE_B->Z three_state_disable positive_unate | cell_fall | 0.988 | 0.01555 | -0.038524 | -0.036652 | 5.11% | 0.00187 | 0.002 | 1.68% | grid too coarse |
| buf_1 A->X combinational positive_unate | cell_rise | 0.988 | 0.0007947 | 0.081038 | 0.085567 | 5.29% | 0.00453 | 0.002 | 1.18% | grid too coarse |

Per arc:

| arc | points | delay | transition |
|---|---|---|---|
| clkinv_8 A->Y combinational negative_unate | 156 | 30.86% | 8.33% |
| nand2_1 A->Y combinational negative_unate | 156 | 18.50% | 4.22% |
| nand2_1 B->Y combinational negative_unate | 156 | 11.35% | 4.03% |
| xnor2_1 A->Y combinational negative_unate | 156 | 5.86% | 2.46% |
| xnor2_1 A->Y combinational positive_unate | 156 | 4.12% | 2.19% |
| xnor2_1 B->Y combinational negative_unate | 156 | 11.43% | 2.99% |
| xnor2_1 B->Y combinational positive_unate | 156 | 4.17% | 2.45% |
| ebufn_2 A->Z combinational positive_unate | 156 | 2.87% | 3.03% |
| ebufn_2 TE_B->Z three_state_disable positive_unate | 78 | 23.40% | - |
| ebufn_2 TE_B->Z three_state_enable negative_unate | 156 | 2.75% | 2.13% |
| buf_1 A->X combinational positive_unate | 156 | 5.29% | 2.90% |

## Planted faults: 5 of 5 caught

Each fault is planted in a copy of the Liberty and caught by a value
outside its tolerance (the same check on the unfaulted Liberty shown last).

    fault swap: nand2_1 A->Y combinational negative_unate cell_fall at slew 1.5 load 0.001317 (cell_rise and cell_fall swapped) value 0.30043 vs 0.012328 tolerance 5.00% -> caught (error 2337.01%; unfaulted 0.00%)
    fault capunit: clkinv_8/A capacitance (capacitive_load_unit pf written as ff), farads value 1.5894e-17 vs 1.7304e-14 tolerance 25.00% -> caught (error 99.91%; unfaulted 8.15%)
    fault sense: xnor2_1 B->Y combinational negative_unate cell_fall at slew 1.5 load 0.001138 (written negative_unate, characterised positive_unate) value 0.38232 vs 0.022589 tolerance 5.00% -> caught (error 1592.51%; unfaulted 0.00%)
    fault length: nand2_1 A->Y combinational negative_unate cell_rise at slew 0.01 load 0.1666 (L of X0, sky130_fd_pr__pfet_01v8_hvt, doubled to 0.3 um in docap_sky130_fd_sc_hd__tt_025C_1v80_spice_length_nand2_1.spice) value 1.2461 vs 2.4695 tolerance 5.00% -> caught (error 49.54%; unfaulted 0.00%)
    fault miller: a2bb2o_1/A2_N switching capacitance, overlap method (overlap 38.9 % of it), farads; unfaulted overlap vs fresh spice 6.14% value 9.1548e-16 vs 1.052e-15 tolerance 10.00% -> caught (error 12.98%; unfaulted 0.00%)
