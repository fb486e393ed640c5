# The whole sky130_fd_sc_hd library at tt_025C_1v80, magic netlist


> **Since this run.** The three-state family was run again after `three_state_enable` released its pull at the enabling edge. ebufn_1, einvn_1 and einvp_1 now meet 10 %, and the family's slew median is 8.3 % (`reports/three_state.md`). The large drives were run on `-netlist magic_rc` (wiring resistance): `reports/magic_rc.md`. The 171 combinational cells this run had not reached (NAND/NOR/AND/OR and AOI/OAI) were run apart: 166 characterised, 5 failed (`reports/library_rest.md`; by family, NAND/NOR/AND/OR cap 3.2 %, delay 5.7 %, slew 6.1 %; AOI/OAI 3.6, 4.9 and 6.2 %). With this run's 175, 341 of the 437 cells are characterised. Only the 69 sequential cells are not reached. The rows below are this run's: the whole library was not run again.

Every cell of the kit's netlist (437) in exactly one class (lib/docap/char/library.tcl): characterised (combinational or sequential), physical-only (written with area and pins, no timing), constant (function from a DC run) or refused with the capability that is missing; a cell whose characterisation failed is refused with its measured error and nothing of it is written. Errors are |ours - kit| / kit over every table entry of the cell (and every pin capacitance), `when` groups included; median and p90 pooled over the family's entries.

Run: 4600 s wall, pool of 4, stopped before its end (the saved cells collected); costs in reports/bench.md. Reproduce: `./run library -netlist magic` (scripts/library.tcl).

| family | cells | characterised | not reached | cap median | cap p90 | delay median | delay p90 | slew median | slew p90 | worst cell, arc (median) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| inverters/buffers | 23 | 23 | 0 | 2.1 | 5.7 | 8.2 | 23.6 | 8.7 | 33.8 | sky130_fd_sc_hd__lpflow_isobufsrc_16/X/A(positive_unate)/rise_transition (47.0 %) |
| clock cells | 12 | 12 | 0 | 3.4 | 9.1 | 6.7 | 17.8 | 5.3 | 19.1 | sky130_fd_sc_hd__clkinv_16/Y/A(negative_unate)/cell_fall (22.6 %) |
| NAND/NOR/AND/OR | 88 | 27 | 61 | 3.0 | 8.4 | 5.0 | 11.2 | 5.9 | 13.6 | sky130_fd_sc_hd__nand2_8/Y/B(negative_unate)/fall_transition (23.9 %) |
| AOI/OAI | 137 | 27 | 110 | 3.3 | 7.2 | 5.5 | 15.5 | 6.1 | 17.2 | sky130_fd_sc_hd__a21bo_1/X/A1(positive_unate)/rise_transition (29.2 %) |
| XOR/XNOR | 12 | 12 | 0 | 3.7 | 11.3 | 4.2 | 11.9 | 5.6 | 13.8 | sky130_fd_sc_hd__xnor2_4/Y/B(positive_unate)/fall_transition (27.8 %) |
| MUX | 10 | 10 | 0 | 3.0 | 9.4 | 5.4 | 13.5 | 7.0 | 20.5 | sky130_fd_sc_hd__mux2i_4/Y/S(negative_unate)/rise_transition (26.8 %) |
| adders | 9 | 9 | 0 | 1.8 | 5.2 | 3.4 | 10.4 | 4.8 | 14.0 | sky130_fd_sc_hd__fahcon_1/COUT_N/B(negative_unate)/rise_transition (27.6 %) |
| majority | 3 | 3 | 0 | 5.7 | 11.1 | 3.1 | 7.4 | 7.7 | 13.8 | sky130_fd_sc_hd__maj3_1/X/C(positive_unate)/rise_transition (11.8 %) |
| tristate | 13 | 13 | 0 | 4.1 | 10.5 | 13.2 | 891.4 | 9.8 | 32.6 | sky130_fd_sc_hd__einvp_8/Z/TE(negative_unate,three_state_disable)/cell_rise (1488.5 %) |
| delay cells | 14 | 14 | 0 | 2.9 | 7.8 | 6.0 | 11.7 | 5.5 | 13.3 | sky130_fd_sc_hd__dlymetal6s4s_1/X/A(positive_unate)/rise_transition (13.8 %) |
| isolation | 4 | 4 | 0 | 3.5 | 6.5 | 5.9 | 16.1 | 8.7 | 19.6 | sky130_fd_sc_hd__lpflow_inputiso1n_1/X/SLEEP_B(negative_unate)/rise_transition (20.0 %) |
| sequential | 69 | 0 | 69 | - | - | - | - | - | - | - |
| physical-only | 20 | 20 | 0 | 9.9 | 12.6 | - | - | - | - | - |
| constant | 1 | 1 | 0 | - | - | - | - | - | - | - |
| refused | 22 | 0 | 0 | - | - | - | - | - | - | - |
| **all** | 437 | 175 | 240 | 3.1 | 8.2 | 5.3 | 15.4 | 6.2 | 17.3 |

## Cells whose median misses 10 %

52 cells, 76 figures. Drive: the slope of output transition against load (four largest loads, fourth slew), ours over the kit's, median over the cell's arcs (above 1: our path is weaker); self-load: where that line reaches zero transition, ours / the kit's, in fF (minus the output node's own capacitance as the line sees it).

| cell | class | median | drive rise | drive fall | self-load rise ours / kit | self-load fall ours / kit |
|---|---|---:|---:|---:|---:|---:|
| lpflow_isobufsrc_16 | slew | 44.4 % | 0.53 | 0.37 | -29.46 / -28.38 | -112.36 / -47.20 |
| bufbuf_16 | slew | 34.0 % | 0.66 | 0.53 | -21.51 / -23.18 | -69.81 / -49.51 |
| bufinv_16 | slew | 32.7 % | 0.67 | 0.54 | -21.46 / -22.91 | -69.45 / -47.92 |
| buf_16 | slew | 32.2 % | 0.66 | 0.52 | -21.94 / -21.92 | -61.74 / -36.63 |
| ebufn_8 | slew | 25.6 % | 0.7 | 0.64 | -11.28 / -11.50 | -29.43 / -20.79 |
| einvp_8 | delay | 24.8 % | 0.75 | 0.63 | -10.68 / -9.83 | -24.51 / -16.30 |
| lpflow_isobufsrc_16 | delay | 24.8 % | 0.53 | 0.37 | -29.46 / -28.38 | -112.36 / -47.20 |
| einvp_8 | slew | 22.7 % | 0.75 | 0.63 | -10.68 / -9.83 | -24.51 / -16.30 |
| einvn_8 | delay | 22.1 % | 0.76 | 0.65 | -10.84 / -10.02 | -23.90 / -16.51 |
| clkinv_16 | slew | 21.9 % | 0.69 | 0.68 | -40.68 / -30.26 | -42.35 / -28.27 |
| einvn_8 | slew | 21.2 % | 0.76 | 0.65 | -10.84 / -10.02 | -23.90 / -16.51 |
| clkinv_16 | delay | 21.1 % | 0.69 | 0.68 | -40.68 / -30.26 | -42.35 / -28.27 |
| ebufn_8 | delay | 21.1 % | 0.7 | 0.64 | -11.28 / -11.50 | -29.43 / -20.79 |
| xnor2_4 | slew | 19.4 % | 0.87 | 0.75 | -9.81 / -9.91 | -12.40 / -11.84 |
| clkbuf_16 | slew | 18.6 % | 0.67 | 0.72 | -26.40 / -22.16 | -49.82 / -38.99 |
| lpflow_isobufsrc_8 | slew | 18.5 % | 0.76 | 0.7 | -14.37 / -13.78 | -53.43 / -36.27 |
| inv_1 | delay | 18.0 % | 1.31 | 0.96 | -1.47 / -1.81 | -3.21 / -2.92 |
| inv_16 | delay | 17.6 % | 0.75 | 0.67 | -28.36 / -21.78 | -77.32 / -49.20 |
| mux2i_4 | slew | 17.2 % | 0.74 | 0.78 | -14.20 / -12.47 | -19.08 / -15.68 |
| xor2_4 | slew | 17.1 % | 0.81 | 0.83 | -9.90 / -10.04 | -21.29 / -20.91 |
| buf_12 | slew | 16.9 % | 0.81 | 0.8 | -15.58 / -18.09 | -45.38 / -41.44 |
| buf_16 | delay | 16.7 % | 0.66 | 0.52 | -21.94 / -21.92 | -61.74 / -36.63 |
| inv_16 | slew | 16.5 % | 0.75 | 0.67 | -28.36 / -21.78 | -77.32 / -49.20 |
| einvn_1 | slew | 16.1 % | 1.09 | 1.1 | -2.03 / -2.01 | -2.82 / -3.07 |
| bufbuf_8 | slew | 15.8 % | 0.83 | 0.77 | -10.67 / -10.28 | -34.02 / -28.88 |
| lpflow_inputiso1n_1 | slew | 15.7 % | 1.19 | 0.94 | -1.51 / -1.42 | -10.03 / -7.71 |
| bufinv_16 | delay | 15.6 % | 0.67 | 0.54 | -21.46 / -22.91 | -69.45 / -47.92 |
| einvn_0 | delay | 15.2 % | 1.15 | 1.0 | -1.46 / -1.36 | -1.72 / -1.71 |
| nand2_8 | slew | 15.0 % | 0.84 | 0.73 | -18.30 / -17.09 | -21.66 / -17.98 |
| einvn_0 | slew | 14.9 % | 1.15 | 1.0 | -1.46 / -1.36 | -1.72 / -1.71 |
| a2111oi_4 | slew | 14.6 % | 0.86 | 0.76 | -15.58 / -15.76 | -41.91 / -34.53 |
| bufinv_8 | slew | 14.0 % | 0.83 | 0.77 | -10.87 / -10.36 | -34.69 / -28.97 |
| bufbuf_16 | delay | 13.9 % | 0.66 | 0.53 | -21.51 / -23.18 | -69.81 / -49.51 |
| ebufn_4 | delay | 13.6 % | 0.81 | 0.83 | -5.78 / -5.94 | -15.30 / -11.70 |
| einvp_4 | delay | 12.9 % | 0.88 | 0.81 | -5.21 / -5.26 | -11.24 / -9.16 |
| mux2i_4 | delay | 12.8 % | 0.74 | 0.78 | -14.20 / -12.47 | -19.08 / -15.68 |
| buf_8 | slew | 12.7 % | 0.86 | 0.83 | -9.93 / -10.47 | -26.41 / -21.84 |
| nand2_8 | delay | 12.6 % | 0.84 | 0.73 | -18.30 / -17.09 | -21.66 / -17.98 |
| a211oi_4 | slew | 12.6 % | 0.83 | 0.88 | -12.85 / -12.69 | -29.10 / -26.39 |
| xor2_4 | delay | 12.6 % | 0.81 | 0.83 | -9.90 / -10.04 | -21.29 / -20.91 |
| mux2i_2 | slew | 12.5 % | 0.83 | 0.88 | -7.82 / -7.12 | -9.40 / -8.26 |
| dlymetal6s6s_1 | slew | 12.4 % | 1.13 | 0.93 | -1.60 / -1.66 | -4.71 / -3.48 |
| dlygate4sd2_1 | slew | 12.4 % | 1.12 | 0.93 | -1.69 / -1.46 | -5.00 / -3.77 |
| ebufn_4 | slew | 12.2 % | 0.81 | 0.83 | -5.78 / -5.94 | -15.30 / -11.70 |
| a211o_2 | slew | 12.1 % | 1.14 | 1.02 | -2.79 / -2.71 | -27.89 / -27.32 |
| dlygate4sd1_1 | slew | 11.8 % | 1.12 | 0.93 | -1.54 / -1.38 | -4.52 / -3.43 |
| a21bo_1 | delay | 11.8 % | 1.29 | 1.01 | -1.63 / -1.60 | -5.55 / -5.12 |
| xnor2_4 | delay | 11.5 % | 0.87 | 0.75 | -9.81 / -9.91 | -12.40 / -11.84 |
| mux4_1 | slew | 11.5 % | 1.14 | 0.9 | -2.48 / -2.63 | -25.77 / -19.16 |
| a2111o_1 | slew | 11.3 % | 1.25 | 1.04 | -1.64 / -1.64 | -15.93 / -15.76 |
| a21boi_1 | slew | 11.3 % | 1.11 | 1.12 | -3.07 / -2.95 | -3.95 / -4.21 |
| einvn_4 | delay | 11.3 % | 0.91 | 0.85 | -5.06 / -5.31 | -10.88 / -9.17 |
| a21o_1 | slew | 11.2 % | 1.26 | 1.01 | -1.65 / -1.56 | -5.44 / -4.98 |
| einvp_1 | slew | 11.1 % | 1.12 | 1.03 | -1.91 / -1.96 | -2.67 / -2.44 |
| clkinv_16 | cap | 11.1 % | 0.69 | 0.68 | -40.68 / -30.26 | -42.35 / -28.27 |
| einvn_1 | delay | 11.1 % | 1.09 | 1.1 | -2.03 / -2.01 | -2.82 / -3.07 |
| xor2_1 | slew | 10.8 % | 1.12 | 1.08 | -2.95 / -3.01 | -5.61 / -5.61 |
| mux2_1 | slew | 10.8 % | 1.22 | 0.94 | -1.80 / -1.65 | -14.08 / -10.96 |
| lpflow_isobufsrc_8 | delay | 10.7 % | 0.76 | 0.7 | -14.37 / -13.78 | -53.43 / -36.27 |
| lpflow_inputiso1p_1 | slew | 10.7 % | 1.16 | 0.94 | -1.70 / -1.69 | -10.46 / -8.20 |
| inv_12 | delay | 10.7 % | 0.84 | 0.82 | -20.23 / -17.63 | -55.81 / -45.95 |
| nand2_1 | delay | 10.7 % | 1.2 | 1.05 | -2.19 / -2.13 | -2.26 / -1.87 |
| ebufn_1 | delay | 10.6 % | 1.08 | 1.06 | -2.29 / -2.30 | -3.05 / -3.13 |
| dlymetal6s4s_1 | slew | 10.5 % | 1.12 | 0.93 | -3.92 / -3.80 | -6.17 / -5.13 |
| a21o_1 | delay | 10.5 % | 1.26 | 1.01 | -1.65 / -1.56 | -5.44 / -4.98 |
| a21bo_1 | slew | 10.4 % | 1.29 | 1.01 | -1.63 / -1.60 | -5.55 / -5.12 |
| lpflow_inputiso1n_1 | delay | 10.4 % | 1.19 | 0.94 | -1.51 / -1.42 | -10.03 / -7.71 |
| fa_1 | slew | 10.3 % | 1.11 | 0.95 | -2.18 / -2.11 | -20.85 / -16.57 |
| clkbuf_1 | delay | 10.3 % | 1.16 | 0.99 | -1.27 / -1.32 | -1.96 / -1.66 |
| buf_1 | delay | 10.3 % | 1.16 | 0.99 | -1.27 / -1.31 | -1.96 / -1.67 |
| dlygate4sd2_1 | delay | 10.3 % | 1.12 | 0.93 | -1.69 / -1.46 | -5.00 / -3.77 |
| a2111oi_4 | delay | 10.2 % | 0.86 | 0.76 | -15.58 / -15.76 | -41.91 / -34.53 |
| clkinv_1 | delay | 10.2 % | 1.14 | 0.89 | -1.99 / -2.24 | -1.87 / -1.54 |
| maj3_1 | slew | 10.2 % | 1.1 | 0.95 | -2.14 / -2.03 | -19.22 / -13.24 |
| clkbuf_16 | delay | 10.1 % | 0.67 | 0.72 | -26.40 / -22.16 | -49.82 / -38.99 |
| inv_2 | delay | 10.0 % | 1.18 | 1.0 | -2.39 / -2.59 | -7.08 / -7.16 |

## The worst 20 arcs

| arc and table | median | mean (signed) | worst entry |
|---|---:|---:|---:|
| sky130_fd_sc_hd__einvp_8/Z/TE(negative_unate,three_state_disable)/cell_rise | 1488.5 % | +3520.3 % | +19883.3 % |
| sky130_fd_sc_hd__ebufn_8/Z/TE_B(positive_unate,three_state_disable)/cell_fall | 1359.7 % | -28344.2 % | -783725.0 % |
| sky130_fd_sc_hd__einvn_8/Z/TE_B(positive_unate,three_state_disable)/cell_fall | 1354.4 % | +5485.6 % | +103058.7 % |
| sky130_fd_sc_hd__einvp_4/Z/TE(negative_unate,three_state_disable)/cell_rise | 1083.3 % | +2734.5 % | +15011.1 % |
| sky130_fd_sc_hd__einvn_4/Z/TE_B(positive_unate,three_state_disable)/cell_fall | 748.0 % | -120.2 % | -39374.0 % |
| sky130_fd_sc_hd__einvp_2/Z/TE(negative_unate,three_state_disable)/cell_rise | 688.2 % | +1718.7 % | +8945.2 % |
| sky130_fd_sc_hd__ebufn_4/Z/TE_B(positive_unate,three_state_disable)/cell_fall | 677.3 % | -302.1 % | -38486.4 % |
| sky130_fd_sc_hd__ebufn_8/Z/TE_B(positive_unate,three_state_disable)/cell_rise | 552.3 % | +1124.1 % | +6149.6 % |
| sky130_fd_sc_hd__einvn_8/Z/TE_B(positive_unate,three_state_disable)/cell_rise | 518.1 % | +1118.4 % | +6430.6 % |
| sky130_fd_sc_hd__ebufn_4/Z/TE_B(positive_unate,three_state_disable)/cell_rise | 440.2 % | +887.9 % | +5015.3 % |
| sky130_fd_sc_hd__einvn_2/Z/TE_B(positive_unate,three_state_disable)/cell_fall | 431.1 % | +965.6 % | +19503.0 % |
| sky130_fd_sc_hd__einvn_4/Z/TE_B(positive_unate,three_state_disable)/cell_rise | 419.1 % | +904.3 % | +5405.6 % |
| sky130_fd_sc_hd__einvn_0/Z/TE_B(positive_unate,three_state_disable)/cell_fall | 408.2 % | +1006.3 % | +12593.4 % |
| sky130_fd_sc_hd__einvp_1/Z/TE(negative_unate,three_state_disable)/cell_rise | 369.0 % | +931.8 % | +4847.8 % |
| sky130_fd_sc_hd__einvp_8/Z/TE(negative_unate,three_state_disable)/cell_fall | 283.0 % | +579.0 % | +2852.7 % |
| sky130_fd_sc_hd__einvn_1/Z/TE_B(positive_unate,three_state_disable)/cell_fall | 259.8 % | +223.1 % | +1261.7 % |
| sky130_fd_sc_hd__ebufn_2/Z/TE_B(positive_unate,three_state_disable)/cell_fall | 243.5 % | -389.0 % | -31909.7 % |
| sky130_fd_sc_hd__ebufn_2/Z/TE_B(positive_unate,three_state_disable)/cell_rise | 231.7 % | +474.0 % | +2694.8 % |
| sky130_fd_sc_hd__einvn_2/Z/TE_B(positive_unate,three_state_disable)/cell_rise | 229.0 % | +470.3 % | +2767.4 % |
| sky130_fd_sc_hd__ebufn_1/Z/TE_B(positive_unate,three_state_disable)/cell_fall | 226.6 % | +568.6 % | +4124.9 % |

## The worst 20 arcs other than three_state_disable

| arc and table | median | mean (signed) | worst entry |
|---|---:|---:|---:|
| sky130_fd_sc_hd__einvn_0/Z/TE_B(negative_unate,three_state_enable)/rise_transition | 76.1 % | +73.5 % | +100.1 % |
| sky130_fd_sc_hd__lpflow_isobufsrc_16/X/A(positive_unate)/rise_transition | 47.0 % | -45.7 % | -47.9 % |
| sky130_fd_sc_hd__lpflow_isobufsrc_16/X/SLEEP(negative_unate)/rise_transition | 46.7 % | -38.8 % | -48.2 % |
| sky130_fd_sc_hd__lpflow_isobufsrc_16/X/A(positive_unate)/fall_transition | 46.4 % | -48.7 % | -72.8 % |
| sky130_fd_sc_hd__einvp_1/Z/TE(positive_unate,three_state_enable)/rise_transition | 41.0 % | +40.9 % | +43.3 % |
| sky130_fd_sc_hd__ebufn_1/Z/TE_B(negative_unate,three_state_enable)/rise_transition | 36.6 % | +35.6 % | +52.6 % |
| sky130_fd_sc_hd__einvn_1/Z/TE_B(negative_unate,three_state_enable)/rise_transition | 35.9 % | +34.9 % | +51.4 % |
| sky130_fd_sc_hd__bufbuf_16/X/A(positive_unate)/rise_transition | 34.1 % | -34.1 % | -35.8 % |
| sky130_fd_sc_hd__buf_16/X/A(positive_unate)/rise_transition | 33.5 % | -27.0 % | -34.7 % |
| sky130_fd_sc_hd__bufinv_16/Y/A(negative_unate)/rise_transition | 33.1 % | -31.8 % | -34.4 % |
| sky130_fd_sc_hd__bufbuf_16/X/A(positive_unate)/fall_transition | 32.1 % | -34.3 % | -46.3 % |
| sky130_fd_sc_hd__lpflow_isobufsrc_16/X/SLEEP(negative_unate)/cell_rise | 30.8 % | -32.3 % | -45.9 % |
| sky130_fd_sc_hd__bufinv_16/Y/A(negative_unate)/fall_transition | 30.4 % | -32.3 % | -45.5 % |
| sky130_fd_sc_hd__inv_1/Y/A(negative_unate)/rise_transition | 29.6 % | +22.0 % | +38.9 % |
| sky130_fd_sc_hd__a21bo_1/X/A1(positive_unate)/rise_transition | 29.2 % | +26.8 % | +30.0 % |
| sky130_fd_sc_hd__a21bo_1/X/A2(positive_unate)/rise_transition | 29.0 % | +26.9 % | +30.1 % |
| sky130_fd_sc_hd__a21bo_1/X/B1_N(negative_unate)/rise_transition | 29.0 % | +27.4 % | +30.1 % |
| sky130_fd_sc_hd__einvp_8/Z/TE(positive_unate,three_state_enable)/fall_transition | 28.7 % | -24.1 % | -41.4 % |
| sky130_fd_sc_hd__ebufn_8/Z/A(positive_unate)/rise_transition | 28.3 % | -25.9 % | -30.3 % |
| sky130_fd_sc_hd__xnor2_4/Y/B(positive_unate)/fall_transition | 27.8 % | -26.4 % | -32.4 % |

## Refused cells

| reason | cells |
|---|---|
| input SHORT drives no output pin (a supply bleeder switch): no timing arc, its leakage role not modelled | 1: lpflow_bleeder_1 |
| a keep-alive supply (KAPWR) beside VPWR: multi-supply power domains not supported | 11: lpflow_clkbufkapwr_1, lpflow_clkbufkapwr_16, lpflow_clkbufkapwr_2, lpflow_clkbufkapwr_4, lpflow_clkbufkapwr_8, lpflow_clkinvkapwr_1, lpflow_clkinvkapwr_16, lpflow_clkinvkapwr_2, lpflow_clkinvkapwr_4, lpflow_clkinvkapwr_8, lpflow_isobufsrckapwr_16 |
| a second input supply (VPWRIN): level shifters not supported | 3: lpflow_lsbuf_lh_hl_isowell_tap_1, lpflow_lsbuf_lh_hl_isowell_tap_2, lpflow_lsbuf_lh_hl_isowell_tap_4 |
| a second, low input supply (LOWLVPWR): level shifters not supported | 4: lpflow_lsbuf_lh_isowell_4, lpflow_lsbuf_lh_isowell_tap_1, lpflow_lsbuf_lh_isowell_tap_2, lpflow_lsbuf_lh_isowell_tap_4 |
| a macro of 7 instances of library cells (conb_1, inv_2, nand2_2, nor2_2), not one cell: hierarchical macros not supported | 1: macro_sparecell |
| characterisation failed: leakage of sky130_fd_sc_hd__probe_p_8: ngspice found no operating point in deck /tmp/cache-lib/35/359f930bb4bd17d14107467bfbb6329ec0885ba1326f1ba5d56d87704a5dc6 | 1: probe_p_8 |
| characterisation failed: leakage of sky130_fd_sc_hd__probec_p_8: ngspice found no operating point in deck /tmp/cache-lib/d0/d082293164ea8073954bbce2bef5a52fa3baecdac0b762b9f4e8415eaa068 | 1: probec_p_8 |

## Physical-only and constant cells

| cell | class | written |
|---|---|---|
| conb_1 | constant | area 3.7536; HI function "1"; LO function "0" |
| decap_12 | physical | area 15.0144 |
| decap_3 | physical | area 3.7536 |
| decap_4 | physical | area 5.0048 |
| decap_6 | physical | area 7.5072 |
| decap_8 | physical | area 10.0096 |
| diode_2 | physical | area 2.5024; DIODE capacitance 0.000965 (kit 0.000878) |
| fill_1 | physical | area 1.2512 |
| fill_2 | physical | area 2.5024 |
| fill_4 | physical | area 5.0048 |
| fill_8 | physical | area 10.0096 |
| lpflow_decapkapwr_12 | physical | area 15.0144 |
| lpflow_decapkapwr_3 | physical | area 3.7536 |
| lpflow_decapkapwr_4 | physical | area 5.0048 |
| lpflow_decapkapwr_6 | physical | area 7.5072 |
| lpflow_decapkapwr_8 | physical | area 10.0096 |
| tap_1 | physical | area 1.2512 |
| tap_2 | physical | area 2.5024 |
| tapvgnd2_1 | physical | area 1.2512 |
| tapvgnd_1 | physical | area 1.2512 |
| tapvpwrvgnd_1 | physical | area 1.2512 |

## OpenSTA and Yosys

- OpenSTA `read_liberty` of the whole file: no error, no warning (docap::sta::check_liberty).
- Yosys maps tests/cases/alu16.v (16-bit add, subtract, compare, bitwise, result mux) with this Liberty alone: 210 cells of 20 kinds, no warning, no unmapped gate (docap::sta::yosys_map).

## What the misses come from (measured)

Each explanation below is a measurement, with the command that gives it.
The drive and self-load columns above come from the written tables
themselves (docap::library::drive: a line through the transition at the
four largest loads of the fourth input slew, ours against the kit's).

**1. Three-state cells (einvp, einvn, ebufn): four causes, none of them
sensitisation.** Every three-state arc has one sensitising vector per
output edge (`docap::arcs einvp_1`: A combinational 1, TE enable 2 and
disable 2 = one per edge), so the worst-of-vectors rule adds nothing.

- *three_state_disable* (the top of the worst-arc list, 200-1900 %): a
  convention, not a fault. Ours is the time to a 10 % move of the output
  under the 100 kohm pull, which grows with the load (einvp_1 TE disable
  cell_rise at the smallest slew: 0.067 ns at the smallest load, 0.651 ns
  at the largest); the kit's does not move with the load at all (0.01286
  ns at every load of that row; cell_fall 0.0957 ns): it is the driver's
  own turn-off time. (`tclsh scripts/library.tcl -steps report`; the kit's
  rows read from its Liberty.)
- *The load index of a three-state output (found and fixed,
  docap::zload).* The kit's tables of its thirteen ebufn/einvn/
  einvp cells, and no other cell's, index the load as the external load
  plus the output pin's own `capacitance`: ebufn_2's timing index_2
  starts at 0.0032537 pF, its power index_2 at 0.0005, its Z pin's
  capacitance is 0.002754 (the same offset on every one of the thirteen,
  and on hdll's twelve). A timing tool adds every pin's capacitance on
  the net, the driving three-state pin's included, so this is the
  consistent reading. docap used to simulate the index as the external
  load, 1.9-9.8 fF too much: our self-loads came out -1.9 to -2.3 fF
  against the kit's -0.01 to -0.04 (einv delay 22-36 %, slew 20-40 %).
  Now a three-state output's load axis is the kit's external loads plus
  our measured disabled-output capacitance C_Z (written as the pin's
  capacitance in every view), points run at the external load, and
  compare matches the two libraries at equal external load. On the
  Magic netlists, median delay / slew before and after (`tclsh
  scripts/library.tcl -netlist magic`, cells of this run): ebufn_1
  22.7/40.5 % -> 10.6/8.7 %, ebufn_2 17.5/18.9 -> 9.9/4.9, einvn_0
  35.6/39.6 -> 15.2/14.9, einvn_1 31.4/40.1 -> 11.1/16.1, einvp_1
  25.7/36.8 -> 9.8/11.1; einvp_8 22.1/20.1 -> 24.8/22.7 (its offset had
  hidden part of the large-drive bias of 2). Our C_Z is larger than the
  kit's on the Magic netlists (einvp_1 2.70 fF, kit 1.93; plain 1.38):
  the extraction puts wiring and junction on Z.
- *Wiring resistance* (einvp_8): the C-only extraction is 22-34 % fast at
  the largest load; with Magic's resistance extraction 16-22 % (see 2).
- *An engine fault the whole run found*: einvn_0 enabled high sits at
  1.56 V against the 100 kohm pull, under the 90 % point its disable
  delay targeted, so every TE_B disable point failed and the cell was
  refused. Fixed in measure.tcl (commit 02f8dc3: the moves counted from
  the driven level where the output is not driven past the 10 % point;
  ebufn_2's 1834 values unchanged); einvn_0 characterises now.

**2. Large drives (inv_16, clkbuf_16, einvp_8, ...): the wiring
resistance the Magic netlist leaves out.** docap extracts capacitance
only (`extract no resistance`). Extracted with resistance
(`tclsh scripts/library_rc.tcl -cell inv_16`: Magic's extresist, 303
resistors), inv_16 A->Y at the fourth slew and the four largest loads
goes from -10.9..-32.1 % to -6.0..+6.6 % of the kit on all four tables;
clkbuf_16 A->X from -8.0..-32.4 % to -10.9..+8.0 %
(`-cell clkbuf_16 -to X`); einvp_8 A->Z from +5.9..-34.3 % to
+16.4..-21.8 % (`-cell einvp_8 -to Z`). The drive ratios of the report
say the same: 0.67-0.75 (ours stronger) for inv_16, clkbuf_16, einvp_8.
An RC extraction is the fix; it is not made here because it moves every
Magic figure of the project (and makes the small cells of 3 worse).

**3. Small cells' pull-up (inv_1 cell_rise +26 %, rise_transition +30 %;
cell_fall -3.5 %).** The kit's own tables are not consistent across
drive strengths: its rise drive per finger is 8.02 ns/pF for inv_1, 8.89
for inv_2 (x2), 10.4 for inv_4 (x4), where ours are 10.48, 10.47, 10.45
(the same devices, pfet_01v8_hvt w=1, in each finger): drive ratio 1.31,
1.18, 1.00 (plain netlists). The fall drives agree (0.95-1.00). Resistance
is not the cause: with it inv_1 is slower still (cell_rise +25.6..+38.1 %,
`tclsh scripts/library_rc.tcl -cell inv_1`). The same pull-up bias is in
GAPS.md's seq-clk2q-median row.

