# docap comparison against the kit

Reference: `/opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib` (reference only). Error: signed relative (ours − kit)/kit; entries compared only at equal index_1/index_2.

Gates (max median |err|): cap 10.00%, delay 10.00%, slew 10.00%. Result: **PASS**

## docap_sky130_fd_sc_hd__tt_025C_1v80_spice_magic

File: `out/lib/docap_sky130_fd_sc_hd__tt_025C_1v80_spice_magic.lib`

Skipped entries: 0 (different grid), 10880 (not in the kit), 2 (kit value 0).

Conditional timing groups (`when`): 0 values matched with the kit's group of the same `when`, 10880 skipped (the kit has no such group; counted under not in the kit).

| class | count | median abs | mean signed | p90 abs | worst | where | gate | histogram |
|---|---:|---:|---:|---:|---:|---|---|---|
| cap | 78 | 3.00% | -1.03% | 6.57% | -9.91% | `sky130_fd_sc_hd__nand2_1/A/rise_capacitance` | 10.00% pass | `docap_sky130_fd_sc_hd__tt_025C_1v80_spice_magic_cap.png` |
| delay | 3528 | 6.77% | 4.33% | 13.97% | -31909.67% | `sky130_fd_sc_hd__ebufn_2/Z/TE_B(positive_unate,three_state_disable)/cell_fall[5,6]` | 10.00% pass | `docap_sky130_fd_sc_hd__tt_025C_1v80_spice_magic_delay.png` |
| slew | 3430 | 7.44% | 2.97% | 15.41% | 54.52% | `sky130_fd_sc_hd__mux2i_1/Y/A1(negative_unate)/rise_transition[3,0]` | 10.00% pass | `docap_sky130_fd_sc_hd__tt_025C_1v80_spice_magic_slew.png` |

Worst cap arcs (by median |err|):

| arc | entries | median abs | mean signed |
|---|---:|---:|---:|
| `sky130_fd_sc_hd__nand2_1/A/rise_capacitance` | 1 | 9.91% | -9.91% |
| `sky130_fd_sc_hd__clkinv_8/A/fall_capacitance` | 1 | 8.05% | 8.05% |
| `sky130_fd_sc_hd__o311ai_2/A3/fall_capacitance` | 1 | 8.04% | -8.04% |
| `sky130_fd_sc_hd__nand2_1/A/capacitance` | 1 | 8.00% | -8.00% |
| `sky130_fd_sc_hd__mux2i_1/A0/fall_capacitance` | 1 | 7.29% | -7.29% |

Worst delay arcs (by median |err|):

| arc | entries | median abs | mean signed |
|---|---:|---:|---:|
| `sky130_fd_sc_hd__ebufn_2/Z/TE_B(positive_unate,three_state_disable)/cell_fall` | 49 | 243.47% | -388.95% |
| `sky130_fd_sc_hd__ebufn_2/Z/TE_B(positive_unate,three_state_disable)/cell_rise` | 49 | 231.74% | 473.99% |
| `sky130_fd_sc_hd__nand2_1/Y/A(negative_unate)/cell_rise` | 49 | 17.98% | 17.53% |
| `sky130_fd_sc_hd__nand2_1/Y/B(negative_unate)/cell_rise` | 49 | 17.65% | 17.35% |
| `sky130_fd_sc_hd__a2bb2o_1/X/A2_N(negative_unate)/cell_rise` | 49 | 13.25% | 13.63% |

Worst slew arcs (by median |err|):

| arc | entries | median abs | mean signed |
|---|---:|---:|---:|
| `sky130_fd_sc_hd__mux2i_1/Y/A1(negative_unate)/rise_transition` | 49 | 22.74% | 24.58% |
| `sky130_fd_sc_hd__nand2_1/Y/B(negative_unate)/rise_transition` | 49 | 20.73% | 17.17% |
| `sky130_fd_sc_hd__nand2_1/Y/A(negative_unate)/rise_transition` | 49 | 19.40% | 16.47% |
| `sky130_fd_sc_hd__buf_1/X/A(positive_unate)/rise_transition` | 49 | 15.91% | 15.30% |
| `sky130_fd_sc_hd__mux2i_1/Y/A0(negative_unate)/rise_transition` | 49 | 15.07% | 16.37% |

Median |err| per cell and table type:

| cell | capacitance | rise_capacitance | fall_capacitance | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---:|---:|---:|---:|---:|---:|---:|
| sky130_fd_sc_hd__a2bb2o_1 | 1.76% | 3.55% | 2.07% | 10.28% | 9.50% | 11.86% | 5.23% |
| sky130_fd_sc_hd__buf_1 | 0.63% | 1.71% | 0.54% | 11.71% | 9.64% | 15.91% | 1.60% |
| sky130_fd_sc_hd__clkinv_8 | 4.10% | 0.66% | 8.05% | 9.24% | 8.19% | 9.49% | 8.34% |
| sky130_fd_sc_hd__ebufn_2 | 0.71% | 3.87% | 2.98% | 8.33% | 11.16% | 7.73% | 4.38% |
| sky130_fd_sc_hd__fa_1 | 3.44% | 3.14% | 4.10% | 11.07% | 4.73% | 10.83% | 7.15% |
| sky130_fd_sc_hd__mux2i_1 | 2.65% | 1.66% | 3.69% | 7.00% | 5.28% | 8.84% | 4.75% |
| sky130_fd_sc_hd__nand2_1 | 6.62% | 7.84% | 5.30% | 17.90% | 4.99% | 19.71% | 6.84% |
| sky130_fd_sc_hd__nor3_4 | 0.76% | 0.48% | 1.49% | 9.33% | 5.71% | 9.72% | 9.54% |
| sky130_fd_sc_hd__o311ai_2 | 2.25% | 3.81% | 1.03% | 1.94% | 9.52% | 1.47% | 12.19% |
| sky130_fd_sc_hd__xnor2_1 | 3.15% | 4.53% | 1.68% | 1.68% | 1.09% | 2.43% | 2.33% |

