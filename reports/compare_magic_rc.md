# docap comparison against the kit

Reference: `/opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib` (reference only). Error: signed relative (ours − kit)/kit; entries compared only at equal index_1/index_2.

Gates (max median |err|): cap 10.00%, delay 10.00%, slew 10.00%. Result: **PASS**

- not met, listed in GAPS.md: docap_sky130_fd_sc_hd__tt_025C_1v80_spice_magic_rc: slew median |err| 11.43% exceeds bound 10.00%; worst arcs: sky130_fd_sc_hd__a2bb2o_1/X/A2_N(negative_unate)/rise_transition (median 29.32%, 49 entries); sky130_fd_sc_hd__a2bb2o_1/X/A1_N(negative_unate)/rise_transition (median 29.28%, 49 entries); sky130_fd_sc_hd__mux2i_1/Y/A1(negative_unate)/rise_transition (median 29.13%, 49 entries); sky130_fd_sc_hd__nand2_1/Y/B(negative_unate)/rise_transition (median 29.12%, 49 entries); sky130_fd_sc_hd__a2bb2o_1/X/B1(positive_unate)/rise_transition (median 29.06%, 49 entries) (GAPS.md: median/mission/magic_rc/slew)

## docap_sky130_fd_sc_hd__tt_025C_1v80_spice_magic_rc

File: `out/lib/docap_sky130_fd_sc_hd__tt_025C_1v80_spice_magic_rc.lib`

Skipped entries: 0 (different grid), 10880 (not in the kit), 2 (kit value 0).

Conditional timing groups (`when`): 0 values matched with the kit's group of the same `when`, 10880 skipped (the kit has no such group; counted under not in the kit).

| class | count | median abs | mean signed | p90 abs | worst | where | gate | histogram |
|---|---:|---:|---:|---:|---:|---|---|---|
| cap | 78 | 3.16% | -1.58% | 6.89% | -10.43% | `sky130_fd_sc_hd__nand2_1/A/rise_capacitance` | 10.00% pass | `docap_sky130_fd_sc_hd__tt_025C_1v80_spice_magic_rc_cap.png` |
| delay | 3528 | 9.46% | 11.95% | 22.65% | -27102.74% | `sky130_fd_sc_hd__ebufn_2/Z/TE_B(positive_unate,three_state_disable)/cell_fall[5,6]` | 10.00% pass | `docap_sky130_fd_sc_hd__tt_025C_1v80_spice_magic_rc_delay.png` |
| slew | 3430 | 11.43% | 13.43% | 28.67% | 62.02% | `sky130_fd_sc_hd__mux2i_1/Y/A1(negative_unate)/rise_transition[3,0]` | 10.00% **fail** | `docap_sky130_fd_sc_hd__tt_025C_1v80_spice_magic_rc_slew.png` |

Worst cap arcs (by median |err|):

| arc | entries | median abs | mean signed |
|---|---:|---:|---:|
| `sky130_fd_sc_hd__nand2_1/A/rise_capacitance` | 1 | 10.43% | -10.43% |
| `sky130_fd_sc_hd__nand2_1/A/capacitance` | 1 | 8.77% | -8.77% |
| `sky130_fd_sc_hd__mux2i_1/A0/rise_capacitance` | 1 | 7.98% | -7.98% |
| `sky130_fd_sc_hd__mux2i_1/A0/capacitance` | 1 | 7.91% | -7.91% |
| `sky130_fd_sc_hd__o311ai_2/A3/fall_capacitance` | 1 | 7.87% | -7.87% |

Worst delay arcs (by median |err|):

| arc | entries | median abs | mean signed |
|---|---:|---:|---:|
| `sky130_fd_sc_hd__ebufn_2/Z/TE_B(positive_unate,three_state_disable)/cell_fall` | 49 | 279.31% | -251.30% |
| `sky130_fd_sc_hd__ebufn_2/Z/TE_B(positive_unate,three_state_disable)/cell_rise` | 49 | 217.56% | 458.76% |
| `sky130_fd_sc_hd__nand2_1/Y/A(negative_unate)/cell_rise` | 49 | 23.88% | 22.74% |
| `sky130_fd_sc_hd__nand2_1/Y/B(negative_unate)/cell_rise` | 49 | 23.46% | 22.58% |
| `sky130_fd_sc_hd__a2bb2o_1/X/A2_N(negative_unate)/cell_rise` | 49 | 22.31% | 21.27% |

Worst slew arcs (by median |err|):

| arc | entries | median abs | mean signed |
|---|---:|---:|---:|
| `sky130_fd_sc_hd__a2bb2o_1/X/A2_N(negative_unate)/rise_transition` | 49 | 29.32% | 28.26% |
| `sky130_fd_sc_hd__a2bb2o_1/X/A1_N(negative_unate)/rise_transition` | 49 | 29.28% | 28.28% |
| `sky130_fd_sc_hd__mux2i_1/Y/A1(negative_unate)/rise_transition` | 49 | 29.13% | 30.27% |
| `sky130_fd_sc_hd__nand2_1/Y/B(negative_unate)/rise_transition` | 49 | 29.12% | 24.29% |
| `sky130_fd_sc_hd__a2bb2o_1/X/B1(positive_unate)/rise_transition` | 49 | 29.06% | 26.80% |

Median |err| per cell and table type:

| cell | capacitance | rise_capacitance | fall_capacitance | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---:|---:|---:|---:|---:|---:|---:|
| sky130_fd_sc_hd__a2bb2o_1 | 1.42% | 3.22% | 1.59% | 19.06% | 13.85% | 29.11% | 12.42% |
| sky130_fd_sc_hd__buf_1 | 0.05% | 1.54% | 1.78% | 17.92% | 13.74% | 24.80% | 9.13% |
| sky130_fd_sc_hd__clkinv_8 | 2.21% | 0.40% | 5.20% | 1.73% | 2.83% | 1.36% | 1.92% |
| sky130_fd_sc_hd__ebufn_2 | 0.99% | 3.55% | 2.45% | 4.84% | 16.82% | 6.22% | 10.51% |
| sky130_fd_sc_hd__fa_1 | 3.13% | 2.91% | 3.76% | 18.22% | 8.45% | 27.81% | 15.62% |
| sky130_fd_sc_hd__mux2i_1 | 3.32% | 2.51% | 4.16% | 10.11% | 1.39% | 15.22% | 5.91% |
| sky130_fd_sc_hd__nand2_1 | 7.42% | 8.46% | 6.29% | 23.68% | 9.21% | 28.09% | 12.13% |
| sky130_fd_sc_hd__nor3_4 | 0.80% | 0.26% | 2.43% | 5.00% | 7.08% | 3.75% | 7.13% |
| sky130_fd_sc_hd__o311ai_2 | 3.27% | 3.71% | 1.58% | 4.32% | 5.18% | 7.11% | 3.38% |
| sky130_fd_sc_hd__xnor2_1 | 4.01% | 5.07% | 2.88% | 7.01% | 5.66% | 13.78% | 7.80% |

