# Validation: unseen points and planted faults

Every value here comes from our own ngspice runs: the written Liberty's
tables, interpolated bilinearly (OpenSTA's 2-D table model), against
transistor-level runs at points the tables never saw (geometric midpoints
of every second grid interval in slew and load, and random points), each
the worst over the arc's sensitising vectors as the plain timing group is.

Reproduce:

    tclsh scripts/validate.tcl -lib out/lib/docap_sky130_fd_sc_hd__tt_025C_1v80_spice.lib -cells {clkinv_8 xnor2_1} -seed 1 -random 3 -netlist spice

## Unseen points: above the gate only where the grid is too coarse (gate: worst |error| <= 5.00%)

Worst |error| over 240 compared values: delay 7.39%, transition 8.33%.

| arc type | arcs | worst delay error | at | worst transition error | at |
|---|---|---|---|---|---|
| combinational negative_unate | 3 | 7.39% | clkinv_8 A->Y combinational negative_unate cell_fall, slew 0.4286, load 0.01358 | 8.33% | clkinv_8 A->Y combinational negative_unate fall_transition, slew 0.01518, load 0.0009677 |
| combinational positive_unate | 2 | 2.96% | xnor2_1 B->Y combinational positive_unate cell_rise, slew 0.4286, load 0.0007544 | 1.25% | xnor2_1 B->Y combinational positive_unate rise_transition, slew 0.08067, load 0.0007544 |

Values above the gate, and the same bilinear model on the grid cell
refined down to the point (the cell [s0, s] x [c0, c] from the grid's
lower corner, its two new corners and its centre simulated): within the
gate once refined means the error is the curvature of the simulated
delay between the kit's grid values (the grid is too coarse there for
bilinear lookup), not a wrong table value.

| arc | table | slew | load | table value | simulated | error | refined cell |
|---|---|---|---|---|---|---|---|
| clkinv_8 A->Y combinational negative_unate | cell_fall | 0.08067 | 0.01358 | 0.039411 | 0.041566 | 5.19% | 1.16% |
| clkinv_8 A->Y combinational negative_unate | cell_fall | 0.4286 | 0.0009677 | 0.024068 | 0.025369 | 5.13% | 1.14% |
| clkinv_8 A->Y combinational negative_unate | cell_fall | 0.4286 | 0.01358 | 0.064525 | 0.069675 | 7.39% | 1.71% |
| clkinv_8 A->Y combinational negative_unate | cell_fall | 0.4286 | 0.1906 | 0.27027 | 0.28868 | 6.38% | 2.00% |
| clkinv_8 A->Y combinational negative_unate | rise_transition | 0.01518 | 0.0009677 | 0.0062886 | 0.0058272 | 7.92% | 4.15% |
| clkinv_8 A->Y combinational negative_unate | fall_transition | 0.01518 | 0.0009677 | 0.0054164 | 0.0049997 | 8.33% | 3.16% |
| clkinv_8 A->Y combinational negative_unate | rise_transition | 0.02996 | 0.0007259 | 0.0086903 | 0.0092134 | 5.68% | 2.08% |
| xnor2_1 A->Y combinational negative_unate | cell_fall | 1.081 | 0.003319 | 0.13481 | 0.14227 | 5.25% | 1.59% |
| xnor2_1 B->Y combinational negative_unate | cell_fall | 0.4286 | 0.0007544 | 0.052038 | 0.054837 | 5.10% | 1.16% |

Per arc:

| arc | points | delay | transition |
|---|---|---|---|
| clkinv_8 A->Y combinational negative_unate | 48 | 7.39% | 8.33% |
| xnor2_1 A->Y combinational negative_unate | 48 | 5.25% | 2.17% |
| xnor2_1 A->Y combinational positive_unate | 48 | 2.95% | 0.99% |
| xnor2_1 B->Y combinational negative_unate | 48 | 5.10% | 2.86% |
| xnor2_1 B->Y combinational positive_unate | 48 | 2.96% | 1.25% |

## Planted faults: 5 of 5 caught

Each fault is planted in a copy of the Liberty and caught by a value
outside its tolerance (the same check on the unfaulted Liberty shown last).

    fault swap: xnor2_1 B->Y combinational negative_unate cell_fall at slew 1.5 load 0.001138 (cell_rise and cell_fall swapped) value 0.42228 vs 0.022589 tolerance 5.00% -> caught (error 1769.43%; unfaulted 0.00%)
    fault capunit: clkinv_8/A capacitance (capacitive_load_unit pf written as ff), farads value 1.5894e-17 vs 1.7304e-14 tolerance 25.00% -> caught (error 99.91%; unfaulted 8.15%)
    fault sense: xnor2_1 B->Y combinational negative_unate cell_fall at slew 1.5 load 0.001138 (written negative_unate, characterised positive_unate) value 0.38232 vs 0.022589 tolerance 5.00% -> caught (error 1592.51%; unfaulted 0.00%)
    fault length: xnor2_1 B->Y combinational negative_unate cell_rise at slew 0.01 load 0.06959 (L of X1, sky130_fd_pr__pfet_01v8_hvt, doubled to 0.3 um in docap_sky130_fd_sc_hd__tt_025C_1v80_spice_length_xnor2_1.spice) value 1.1053 vs 1.7866 tolerance 5.00% -> caught (error 38.13%; unfaulted 0.00%)
    fault miller: a2bb2o_1/A2_N switching capacitance, overlap method (overlap 38.9 % of it), farads; unfaulted overlap vs fresh spice 6.14% value 9.1548e-16 vs 1.052e-15 tolerance 10.00% -> caught (error 12.98%; unfaulted 0.00%)
