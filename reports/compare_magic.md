# docap comparison against the kit

Reference: `/opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib` (reference only). Error: signed relative (ours − kit)/kit; entries compared only at equal index_1/index_2.

Gates (max median |err|): cap 10.00%, delay 10.00%, slew 10.00%. Result: **PASS**

## docap_sky130_fd_sc_hd__tt_025C_1v80_spice_magic

File: `out/lib/docap_sky130_fd_sc_hd__tt_025C_1v80_spice_magic.lib`

Skipped entries: 0 (different grid), 10880 (not in the kit), 2 (kit value 0).

Conditional timing groups (`when`): 0 values matched with the kit's group of the same `when`, 10880 skipped (the kit has no such group; counted under not in the kit).

| class | count | median abs | mean signed | p90 abs | worst | where | gate | histogram |
|---|---:|---:|---:|---:|---:|---|---|---|
| cap | 78 | 4.53% | 4.37% | 7.59% | 17.03% | `sky130_fd_sc_hd__clkinv_8/A/fall_capacitance` | 10.00% pass | `docap_sky130_fd_sc_hd__tt_025C_1v80_spice_magic_cap.png` |
| delay | 3528 | 6.62% | -5.23% | 19.49% | -35050.86% | `sky130_fd_sc_hd__ebufn_2/Z/TE_B(positive_unate,three_state_disable)/cell_fall[5,6]` | 10.00% pass | `docap_sky130_fd_sc_hd__tt_025C_1v80_spice_magic_delay.png` |
| slew | 3430 | 8.30% | -8.45% | 21.97% | 45.22% | `sky130_fd_sc_hd__mux2i_1/Y/A1(negative_unate)/rise_transition[4,0]` | 10.00% pass | `docap_sky130_fd_sc_hd__tt_025C_1v80_spice_magic_slew.png` |

Worst cap arcs (by median |err|):

| arc | entries | median abs | mean signed |
|---|---:|---:|---:|
| `sky130_fd_sc_hd__clkinv_8/A/fall_capacitance` | 1 | 17.03% | 17.03% |
| `sky130_fd_sc_hd__ebufn_2/TE_B/fall_capacitance` | 1 | 13.67% | 13.67% |
| `sky130_fd_sc_hd__clkinv_8/A/capacitance` | 1 | 12.20% | 12.20% |
| `sky130_fd_sc_hd__a2bb2o_1/A2_N/rise_capacitance` | 1 | 8.57% | 8.57% |
| `sky130_fd_sc_hd__fa_1/CIN/rise_capacitance` | 1 | 8.19% | 8.19% |

Worst delay arcs (by median |err|):

| arc | entries | median abs | mean signed |
|---|---:|---:|---:|
| `sky130_fd_sc_hd__ebufn_2/Z/TE_B(positive_unate,three_state_disable)/cell_fall` | 49 | 277.07% | -486.17% |
| `sky130_fd_sc_hd__ebufn_2/Z/TE_B(positive_unate,three_state_disable)/cell_rise` | 49 | 230.62% | 487.65% |
| `sky130_fd_sc_hd__o311ai_2/Y/C1(negative_unate)/cell_fall` | 49 | 25.76% | -25.83% |
| `sky130_fd_sc_hd__o311ai_2/Y/A1(negative_unate)/cell_fall` | 49 | 21.80% | -20.22% |
| `sky130_fd_sc_hd__o311ai_2/Y/B1(negative_unate)/cell_fall` | 49 | 21.67% | -21.58% |

Worst slew arcs (by median |err|):

| arc | entries | median abs | mean signed |
|---|---:|---:|---:|
| `sky130_fd_sc_hd__o311ai_2/Y/A1(negative_unate)/fall_transition` | 49 | 31.69% | -26.49% |
| `sky130_fd_sc_hd__o311ai_2/Y/B1(negative_unate)/fall_transition` | 49 | 31.39% | -26.21% |
| `sky130_fd_sc_hd__o311ai_2/Y/C1(negative_unate)/fall_transition` | 49 | 30.91% | -26.23% |
| `sky130_fd_sc_hd__o311ai_2/Y/A2(negative_unate)/fall_transition` | 49 | 30.28% | -24.33% |
| `sky130_fd_sc_hd__mux2i_1/Y/S(negative_unate)/fall_transition` | 49 | 22.53% | -17.61% |

Median |err| per cell and table type:

| cell | capacitance | rise_capacitance | fall_capacitance | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---:|---:|---:|---:|---:|---:|---:|
| sky130_fd_sc_hd__a2bb2o_1 | 4.93% | 6.52% | 4.00% | 2.26% | 3.04% | 1.13% | 6.65% |
| sky130_fd_sc_hd__buf_1 | 5.75% | 6.40% | 5.05% | 3.79% | 5.59% | 4.50% | 10.69% |
| sky130_fd_sc_hd__clkinv_8 | 12.20% | 7.98% | 17.03% | 12.28% | 11.17% | 17.57% | 12.79% |
| sky130_fd_sc_hd__ebufn_2 | 6.22% | 4.02% | 8.85% | 13.33% | 9.24% | 15.57% | 15.51% |
| sky130_fd_sc_hd__fa_1 | 6.17% | 5.86% | 6.98% | 3.16% | 2.91% | 2.16% | 5.06% |
| sky130_fd_sc_hd__mux2i_1 | 4.38% | 4.74% | 2.68% | 3.00% | 16.24% | 4.32% | 19.45% |
| sky130_fd_sc_hd__nand2_1 | 1.06% | 1.42% | 1.03% | 8.08% | 9.83% | 6.12% | 7.35% |
| sky130_fd_sc_hd__nor3_4 | 4.57% | 5.00% | 4.50% | 14.06% | 11.12% | 19.20% | 14.90% |
| sky130_fd_sc_hd__o311ai_2 | 3.74% | 2.55% | 5.46% | 6.04% | 20.16% | 9.74% | 25.61% |
| sky130_fd_sc_hd__xnor2_1 | 2.56% | 1.06% | 4.15% | 6.90% | 11.03% | 7.81% | 15.26% |

