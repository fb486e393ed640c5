# docap comparison against the kit

Reference: `/opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib` (reference only). Error: signed relative (ours − kit)/kit; entries compared only at equal index_1/index_2.

Gates (max median |err|): cap 25.00%, delay 25.00%, slew 25.00%. Result: **PASS**

## docap_sky130_fd_sc_hd__tt_025C_1v80_spice

File: `out/lib/docap_sky130_fd_sc_hd__tt_025C_1v80_spice.lib`

Skipped entries: 0 (different grid), 10880 (not in the kit), 2 (kit value 0).

Conditional timing groups (`when`): 0 values matched with the kit's group of the same `when`, 10880 skipped (the kit has no such group; counted under not in the kit).

| class | count | median abs | mean signed | p90 abs | worst | where | gate | histogram |
|---|---:|---:|---:|---:|---:|---|---|---|
| cap | 78 | 15.62% | -19.31% | 38.65% | -41.45% | `sky130_fd_sc_hd__fa_1/CIN/fall_capacitance` | 25.00% pass | `docap_sky130_fd_sc_hd__tt_025C_1v80_spice_cap.png` |
| delay | 3528 | 23.12% | -22.82% | 36.89% | -34916.15% | `sky130_fd_sc_hd__ebufn_2/Z/TE_B(positive_unate,three_state_disable)/cell_fall[5,6]` | 25.00% pass | `docap_sky130_fd_sc_hd__tt_025C_1v80_spice_delay.png` |
| slew | 3430 | 23.06% | -22.92% | 39.51% | -59.50% | `sky130_fd_sc_hd__o311ai_2/Y/C1(negative_unate)/fall_transition[1,0]` | 25.00% pass | `docap_sky130_fd_sc_hd__tt_025C_1v80_spice_slew.png` |

Worst cap arcs (by median |err|):

| arc | entries | median abs | mean signed |
|---|---:|---:|---:|
| `sky130_fd_sc_hd__fa_1/CIN/fall_capacitance` | 1 | 41.45% | -41.45% |
| `sky130_fd_sc_hd__fa_1/A/rise_capacitance` | 1 | 41.38% | -41.38% |
| `sky130_fd_sc_hd__fa_1/A/capacitance` | 1 | 40.64% | -40.64% |
| `sky130_fd_sc_hd__fa_1/CIN/capacitance` | 1 | 40.16% | -40.16% |
| `sky130_fd_sc_hd__fa_1/A/fall_capacitance` | 1 | 39.85% | -39.85% |

Worst delay arcs (by median |err|):

| arc | entries | median abs | mean signed |
|---|---:|---:|---:|
| `sky130_fd_sc_hd__ebufn_2/Z/TE_B(positive_unate,three_state_disable)/cell_fall` | 49 | 265.58% | -440.65% |
| `sky130_fd_sc_hd__ebufn_2/Z/TE_B(positive_unate,three_state_disable)/cell_rise` | 49 | 132.23% | 410.44% |
| `sky130_fd_sc_hd__o311ai_2/Y/C1(negative_unate)/cell_fall` | 49 | 36.27% | -37.82% |
| `sky130_fd_sc_hd__o311ai_2/Y/A1(negative_unate)/cell_fall` | 49 | 34.79% | -35.41% |
| `sky130_fd_sc_hd__o311ai_2/Y/B1(negative_unate)/cell_fall` | 49 | 33.68% | -34.37% |

Worst slew arcs (by median |err|):

| arc | entries | median abs | mean signed |
|---|---:|---:|---:|
| `sky130_fd_sc_hd__o311ai_2/Y/C1(negative_unate)/fall_transition` | 49 | 37.42% | -38.44% |
| `sky130_fd_sc_hd__o311ai_2/Y/A1(negative_unate)/fall_transition` | 49 | 37.34% | -37.88% |
| `sky130_fd_sc_hd__o311ai_2/Y/B1(negative_unate)/fall_transition` | 49 | 36.79% | -38.03% |
| `sky130_fd_sc_hd__o311ai_2/Y/A2(negative_unate)/fall_transition` | 49 | 34.25% | -36.21% |
| `sky130_fd_sc_hd__xnor2_1/Y/B(positive_unate)/fall_transition` | 49 | 30.15% | -30.55% |

Median |err| per cell and table type:

| cell | capacitance | rise_capacitance | fall_capacitance | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---:|---:|---:|---:|---:|---:|---:|
| sky130_fd_sc_hd__a2bb2o_1 | 29.32% | 27.83% | 30.99% | 19.08% | 24.95% | 10.04% | 25.75% |
| sky130_fd_sc_hd__buf_1 | 19.00% | 20.65% | 17.21% | 18.74% | 13.86% | 4.04% | 21.23% |
| sky130_fd_sc_hd__clkinv_8 | 7.33% | 12.12% | 1.84% | 23.71% | 21.98% | 27.79% | 23.00% |
| sky130_fd_sc_hd__ebufn_2 | 21.23% | 23.42% | 18.61% | 25.43% | 23.65% | 20.18% | 27.35% |
| sky130_fd_sc_hd__fa_1 | 40.16% | 38.90% | 39.85% | 20.63% | 29.48% | 13.23% | 26.77% |
| sky130_fd_sc_hd__mux2i_1 | 15.70% | 14.04% | 17.54% | 11.79% | 23.48% | 9.45% | 24.20% |
| sky130_fd_sc_hd__nand2_1 | 16.05% | 16.95% | 15.07% | 6.17% | 16.46% | 5.27% | 13.83% |
| sky130_fd_sc_hd__nor3_4 | 8.94% | 10.27% | 11.54% | 24.39% | 23.66% | 28.99% | 26.14% |
| sky130_fd_sc_hd__o311ai_2 | 10.82% | 11.79% | 10.51% | 19.48% | 34.44% | 24.66% | 35.20% |
| sky130_fd_sc_hd__xnor2_1 | 16.88% | 18.38% | 15.30% | 20.29% | 21.55% | 18.85% | 22.33% |

