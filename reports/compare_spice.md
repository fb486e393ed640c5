# docap comparison against the kit

Reference: `/opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib` (reference only). Error: signed relative (ours − kit)/kit; entries compared only at equal index_1/index_2.

Gates (max median |err|): cap 25.00%, delay 25.00%, slew 25.00%. Result: **PASS**

## docap_sky130_fd_sc_hd__tt_025C_1v80_spice

File: `out/lib/docap_sky130_fd_sc_hd__tt_025C_1v80_spice.lib`

Skipped entries: 0 (different grid), 10880 (not in the kit), 2 (kit value 0).

Conditional timing groups (`when`): 0 values matched with the kit's group of the same `when`, 10880 skipped (the kit has no such group; counted under not in the kit).

| class | count | median abs | mean signed | p90 abs | worst | where | gate | histogram |
|---|---:|---:|---:|---:|---:|---|---|---|
| cap | 78 | 22.52% | -24.58% | 41.45% | -44.26% | `sky130_fd_sc_hd__fa_1/CIN/fall_capacitance` | 25.00% pass | `docap_sky130_fd_sc_hd__tt_025C_1v80_spice_cap.png` |
| delay | 3528 | 17.20% | -15.09% | 30.92% | -31824.30% | `sky130_fd_sc_hd__ebufn_2/Z/TE_B(positive_unate,three_state_disable)/cell_fall[5,6]` | 25.00% pass | `docap_sky130_fd_sc_hd__tt_025C_1v80_spice_delay.png` |
| slew | 3430 | 14.36% | -13.54% | 31.58% | -51.99% | `sky130_fd_sc_hd__clkinv_8/Y/A(negative_unate)/fall_transition[0,0]` | 25.00% pass | `docap_sky130_fd_sc_hd__tt_025C_1v80_spice_slew.png` |

Worst cap arcs (by median |err|):

| arc | entries | median abs | mean signed |
|---|---:|---:|---:|
| `sky130_fd_sc_hd__fa_1/CIN/fall_capacitance` | 1 | 44.26% | -44.26% |
| `sky130_fd_sc_hd__fa_1/A/rise_capacitance` | 1 | 43.88% | -43.88% |
| `sky130_fd_sc_hd__fa_1/A/capacitance` | 1 | 43.20% | -43.20% |
| `sky130_fd_sc_hd__fa_1/CIN/capacitance` | 1 | 43.00% | -43.00% |
| `sky130_fd_sc_hd__fa_1/A/fall_capacitance` | 1 | 42.48% | -42.48% |

Worst delay arcs (by median |err|):

| arc | entries | median abs | mean signed |
|---|---:|---:|---:|
| `sky130_fd_sc_hd__ebufn_2/Z/TE_B(positive_unate,three_state_disable)/cell_fall` | 49 | 277.42% | -342.58% |
| `sky130_fd_sc_hd__ebufn_2/Z/TE_B(positive_unate,three_state_disable)/cell_rise` | 49 | 129.37% | 396.87% |
| `sky130_fd_sc_hd__fa_1/SUM/B(negative_unate)/cell_fall` | 49 | 26.87% | -25.52% |
| `sky130_fd_sc_hd__fa_1/COUT/A(positive_unate)/cell_fall` | 49 | 26.68% | -27.16% |
| `sky130_fd_sc_hd__fa_1/SUM/CIN(negative_unate)/cell_fall` | 49 | 26.66% | -24.93% |

Worst slew arcs (by median |err|):

| arc | entries | median abs | mean signed |
|---|---:|---:|---:|
| `sky130_fd_sc_hd__o311ai_2/Y/C1(negative_unate)/fall_transition` | 49 | 26.79% | -27.20% |
| `sky130_fd_sc_hd__o311ai_2/Y/B1(negative_unate)/fall_transition` | 49 | 24.02% | -26.81% |
| `sky130_fd_sc_hd__o311ai_2/Y/A1(negative_unate)/fall_transition` | 49 | 22.97% | -26.96% |
| `sky130_fd_sc_hd__o311ai_2/Y/A3(negative_unate)/rise_transition` | 49 | 22.49% | -20.79% |
| `sky130_fd_sc_hd__nor3_4/Y/C(negative_unate)/rise_transition` | 49 | 22.16% | -24.68% |

Median |err| per cell and table type:

| cell | capacitance | rise_capacitance | fall_capacitance | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---:|---:|---:|---:|---:|---:|---:|
| sky130_fd_sc_hd__a2bb2o_1 | 32.36% | 30.68% | 34.24% | 14.73% | 18.40% | 10.53% | 17.20% |
| sky130_fd_sc_hd__buf_1 | 23.81% | 25.29% | 22.20% | 13.70% | 8.06% | 14.15% | 10.81% |
| sky130_fd_sc_hd__clkinv_8 | 14.38% | 17.72% | 10.56% | 17.03% | 18.10% | 18.79% | 17.76% |
| sky130_fd_sc_hd__ebufn_2 | 27.21% | 28.86% | 25.23% | 24.26% | 16.78% | 12.84% | 16.14% |
| sky130_fd_sc_hd__fa_1 | 43.00% | 41.78% | 42.48% | 17.35% | 23.69% | 9.99% | 17.49% |
| sky130_fd_sc_hd__mux2i_1 | 22.87% | 21.87% | 23.98% | 6.48% | 12.47% | 5.16% | 10.15% |
| sky130_fd_sc_hd__nand2_1 | 22.32% | 23.26% | 21.32% | 9.99% | 5.34% | 12.11% | 5.19% |
| sky130_fd_sc_hd__nor3_4 | 14.87% | 15.70% | 18.23% | 21.23% | 15.59% | 22.03% | 19.14% |
| sky130_fd_sc_hd__o311ai_2 | 17.34% | 17.93% | 16.72% | 15.77% | 23.95% | 16.69% | 21.95% |
| sky130_fd_sc_hd__xnor2_1 | 22.29% | 23.69% | 20.80% | 14.07% | 14.49% | 10.58% | 9.35% |

