# docap comparison against the kit

Reference: `/opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib` (reference only). Error: signed relative (ours − kit)/kit; entries compared only at equal index_1/index_2.

Gates (max median |err|): cap 10.00%, delay 10.00%, slew 10.00%. Result: **FAIL**

- FAIL: docap::gaps: figure "median/mission/magic_rc/slew" is met (median 6.90% <= 10.00%) but GAPS.md still lists it: remove its row

## docap_sky130_fd_sc_hd__tt_025C_1v80_spice_magic_rc

File: `out/lib/docap_sky130_fd_sc_hd__tt_025C_1v80_spice_magic_rc.lib`

Skipped entries: 0 (different grid), 10880 (not in the kit), 2 (kit value 0).

Conditional timing groups (`when`): 0 values matched with the kit's group of the same `when`, 10880 skipped (the kit has no such group; counted under not in the kit).

| class | count | median abs | mean signed | p90 abs | worst | where | gate | histogram |
|---|---:|---:|---:|---:|---:|---|---|---|
| cap | 78 | 4.09% | 3.68% | 6.97% | 13.65% | `sky130_fd_sc_hd__clkinv_8/A/fall_capacitance` | 10.00% pass | `docap_sky130_fd_sc_hd__tt_025C_1v80_spice_magic_rc_cap.png` |
| delay | 3528 | 6.20% | 2.73% | 16.33% | -30305.61% | `sky130_fd_sc_hd__ebufn_2/Z/TE_B(positive_unate,three_state_disable)/cell_fall[5,6]` | 10.00% pass | `docap_sky130_fd_sc_hd__tt_025C_1v80_spice_magic_rc_delay.png` |
| slew | 3430 | 6.90% | 2.25% | 17.31% | 49.78% | `sky130_fd_sc_hd__mux2i_1/Y/A1(negative_unate)/rise_transition[3,0]` | 10.00% pass | `docap_sky130_fd_sc_hd__tt_025C_1v80_spice_magic_rc_slew.png` |

Worst cap arcs (by median |err|):

| arc | entries | median abs | mean signed |
|---|---:|---:|---:|
| `sky130_fd_sc_hd__clkinv_8/A/fall_capacitance` | 1 | 13.65% | 13.65% |
| `sky130_fd_sc_hd__ebufn_2/TE_B/fall_capacitance` | 1 | 11.38% | 11.38% |
| `sky130_fd_sc_hd__clkinv_8/A/capacitance` | 1 | 9.99% | 9.99% |
| `sky130_fd_sc_hd__a2bb2o_1/A2_N/rise_capacitance` | 1 | 8.40% | 8.40% |
| `sky130_fd_sc_hd__fa_1/CIN/rise_capacitance` | 1 | 7.88% | 7.88% |

Worst delay arcs (by median |err|):

| arc | entries | median abs | mean signed |
|---|---:|---:|---:|
| `sky130_fd_sc_hd__ebufn_2/Z/TE_B(positive_unate,three_state_disable)/cell_fall` | 49 | 260.73% | -354.94% |
| `sky130_fd_sc_hd__ebufn_2/Z/TE_B(positive_unate,three_state_disable)/cell_rise` | 49 | 218.30% | 473.82% |
| `sky130_fd_sc_hd__o311ai_2/Y/C1(negative_unate)/cell_fall` | 49 | 22.03% | -22.04% |
| `sky130_fd_sc_hd__nand2_1/Y/B(negative_unate)/cell_rise` | 49 | 16.37% | 16.13% |
| `sky130_fd_sc_hd__nand2_1/Y/A(negative_unate)/cell_rise` | 49 | 15.57% | 16.39% |

Worst slew arcs (by median |err|):

| arc | entries | median abs | mean signed |
|---|---:|---:|---:|
| `sky130_fd_sc_hd__o311ai_2/Y/C1(negative_unate)/fall_transition` | 49 | 22.44% | -18.72% |
| `sky130_fd_sc_hd__o311ai_2/Y/B1(negative_unate)/fall_transition` | 49 | 21.03% | -17.06% |
| `sky130_fd_sc_hd__mux2i_1/Y/A1(negative_unate)/rise_transition` | 49 | 18.01% | 20.58% |
| `sky130_fd_sc_hd__o311ai_2/Y/A1(negative_unate)/fall_transition` | 49 | 17.64% | -15.60% |
| `sky130_fd_sc_hd__a2bb2o_1/X/A1_N(negative_unate)/rise_transition` | 49 | 17.56% | 16.83% |

Median |err| per cell and table type:

| cell | capacitance | rise_capacitance | fall_capacitance | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---:|---:|---:|---:|---:|---:|---:|
| sky130_fd_sc_hd__a2bb2o_1 | 4.53% | 6.20% | 3.39% | 12.35% | 6.00% | 17.32% | 4.49% |
| sky130_fd_sc_hd__buf_1 | 5.01% | 6.28% | 3.62% | 9.17% | 8.83% | 14.26% | 4.77% |
| sky130_fd_sc_hd__clkinv_8 | 9.99% | 6.79% | 13.65% | 4.93% | 6.28% | 6.30% | 5.45% |
| sky130_fd_sc_hd__ebufn_2 | 5.00% | 3.16% | 7.19% | 2.89% | 8.80% | 0.75% | 5.78% |
| sky130_fd_sc_hd__fa_1 | 5.83% | 5.62% | 6.61% | 10.99% | 1.12% | 16.22% | 4.96% |
| sky130_fd_sc_hd__mux2i_1 | 3.49% | 4.03% | 2.08% | 4.40% | 10.92% | 4.54% | 11.81% |
| sky130_fd_sc_hd__nand2_1 | 1.21% | 2.15% | 0.72% | 15.76% | 5.75% | 14.67% | 3.87% |
| sky130_fd_sc_hd__nor3_4 | 5.31% | 5.97% | 3.40% | 9.20% | 2.75% | 11.12% | 2.88% |
| sky130_fd_sc_hd__o311ai_2 | 2.37% | 2.42% | 4.17% | 2.73% | 14.30% | 2.16% | 16.23% |
| sky130_fd_sc_hd__xnor2_1 | 1.61% | 0.75% | 2.78% | 1.31% | 4.60% | 3.61% | 4.82% |

