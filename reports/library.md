# The whole sky130_fd_sc_hd library at tt_025C_1v80, magic netlist

Every cell of the kit's netlist (437) in exactly one class (lib/docap/library.tcl): characterised (combinational or sequential), physical-only (written with area and pins, no timing), constant (function from a DC run) or refused with the capability that is missing; a cell whose characterisation failed is refused with its measured error and nothing of it is written. Errors are |ours - kit| / kit over every table entry of the cell (and every pin capacitance), `when` groups included; median and p90 pooled over the family's entries.

Run: 7588 s wall, pool of 4, stopped before its end (the saved cells collected); costs in reports/bench.md. Reproduce: `./run library -netlist magic` (scripts/library.tcl).

| family | cells | characterised | not reached | cap median | cap p90 | delay median | delay p90 | slew median | slew p90 | worst cell, arc (median) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| inverters/buffers | 25 | 7 | 18 | 1.7 | 5.6 | 9.3 | 26.7 | 9.4 | 31.8 | sky130_fd_sc_hd__buf_16/X/A(positive_unate)/rise_transition (33.5 %) |
| clock cells | 12 | 6 | 6 | 1.9 | 7.1 | 7.2 | 16.2 | 6.3 | 19.6 | sky130_fd_sc_hd__clkbuf_16/X/A(positive_unate)/rise_transition (21.7 %) |
| NAND/NOR/AND/OR | 88 | 5 | 83 | 3.2 | 7.4 | 3.6 | 11.7 | 4.9 | 19.4 | sky130_fd_sc_hd__and2_0/X/A(positive_unate)/rise_transition (20.4 %) |
| AOI/OAI | 137 | 5 | 132 | 2.7 | 6.6 | 4.3 | 14.6 | 5.2 | 14.7 | sky130_fd_sc_hd__a2111o_1/X/C1(positive_unate)/rise_transition (24.5 %) |
| XOR/XNOR | 12 | 4 | 8 | 3.0 | 10.4 | 3.4 | 13.8 | 6.2 | 20.3 | sky130_fd_sc_hd__xnor2_4/Y/B(positive_unate)/fall_transition (27.8 %) |
| MUX | 10 | 5 | 5 | 3.5 | 9.7 | 5.8 | 13.2 | 7.6 | 21.7 | sky130_fd_sc_hd__mux2_1/X/S(negative_unate)/rise_transition (22.6 %) |
| adders | 9 | 5 | 4 | 1.8 | 5.2 | 3.4 | 10.2 | 4.5 | 13.5 | sky130_fd_sc_hd__fah_1/COUT/B(positive_unate)/rise_transition (13.8 %) |
| majority | 3 | 3 | 0 | 5.7 | 11.1 | 3.1 | 7.4 | 7.7 | 13.8 | sky130_fd_sc_hd__maj3_1/X/C(positive_unate)/rise_transition (11.8 %) |
| tristate | 12 | 10 | 2 | 4.3 | 10.5 | 22.5 | 901.1 | 24.5 | 73.2 | sky130_fd_sc_hd__einvp_8/Z/TE(negative_unate,three_state_disable)/cell_rise (1919.4 %) |
| delay cells | 14 | 5 | 9 | 2.5 | 3.2 | 4.0 | 10.2 | 4.2 | 12.9 | sky130_fd_sc_hd__clkdlybuf4s15_1/X/A(positive_unate)/rise_transition (12.9 %) |
| isolation | 4 | 4 | 0 | 3.5 | 6.5 | 5.9 | 16.1 | 8.7 | 19.6 | sky130_fd_sc_hd__lpflow_inputiso1n_1/X/SLEEP_B(negative_unate)/rise_transition (20.0 %) |
| sequential | 69 | 0 | 69 | - | - | - | - | - | - | - |
| physical-only | 20 | 20 | 0 | 9.9 | 12.6 | - | - | - | - | - |
| constant | 1 | 1 | 0 | - | - | - | - | - | - | - |
| refused | 21 | 0 | 0 | - | - | - | - | - | - | - |
| **all** | 437 | 80 | 336 | 2.8 | 8.2 | 5.2 | 21.1 | 6.8 | 22.4 |

## Cells whose median misses 10 %

26 cells, 41 figures. Drive: the slope of output transition against load (four largest loads, fourth slew), ours over the kit's, median over the cell's arcs (above 1: our path is weaker); self-load: where that line reaches zero transition, ours / the kit's, in fF (minus the output node's own capacitance as the line sees it).

| cell | class | median | drive rise | drive fall | self-load rise ours / kit | self-load fall ours / kit |
|---|---|---:|---:|---:|---:|---:|
| ebufn_1 | slew | 40.5 % | 1.08 | 1.06 | -2.29 / -0.04 | -2.97 / -0.87 |
| einvn_1 | slew | 40.1 % | 1.09 | 1.11 | -2.03 / -0.01 | -2.57 / -1.08 |
| einvn_0 | slew | 39.6 % | 1.15 | 1.01 | -1.46 / 0.10 | -1.60 / -0.25 |
| einvp_1 | slew | 36.8 % | 1.12 | 1.04 | -1.91 / -0.04 | -2.42 / -0.52 |
| einvn_0 | delay | 35.6 % | 1.15 | 1.01 | -1.46 / 0.10 | -1.60 / -0.25 |
| buf_16 | slew | 32.2 % | 0.66 | 0.52 | -21.94 / -21.92 | -61.74 / -36.63 |
| einvn_1 | delay | 31.4 % | 1.09 | 1.11 | -2.03 / -0.01 | -2.57 / -1.08 |
| einvn_2 | delay | 29.3 % | 0.97 | 0.95 | -2.87 / -0.13 | -4.95 / -2.20 |
| einvp_1 | delay | 25.7 % | 1.12 | 1.04 | -1.91 / -0.04 | -2.42 / -0.52 |
| ebufn_1 | delay | 22.7 % | 1.08 | 1.06 | -2.29 / -0.04 | -2.97 / -0.87 |
| einvp_8 | delay | 22.1 % | 0.75 | 0.63 | -10.15 / -0.35 | -23.34 / -6.82 |
| ebufn_8 | slew | 21.9 % | 0.7 | 0.64 | -11.31 / -1.75 | -28.95 / -11.04 |
| einvn_2 | slew | 21.1 % | 0.97 | 0.95 | -2.87 / -0.13 | -4.95 / -2.20 |
| einvp_8 | slew | 20.1 % | 0.75 | 0.63 | -10.15 / -0.35 | -23.34 / -6.82 |
| xnor2_4 | slew | 19.4 % | 0.87 | 0.75 | -9.81 / -9.91 | -12.40 / -11.84 |
| ebufn_2 | slew | 18.9 % | 0.92 | 0.93 | -2.98 / -0.21 | -6.45 / -2.73 |
| clkbuf_16 | slew | 18.6 % | 0.67 | 0.72 | -26.40 / -22.16 | -49.82 / -38.99 |
| inv_1 | delay | 18.0 % | 1.31 | 0.96 | -1.47 / -1.81 | -3.21 / -2.92 |
| einvn_4 | delay | 17.9 % | 0.91 | 0.85 | -4.89 / -0.63 | -10.25 / -4.49 |
| inv_16 | delay | 17.6 % | 0.75 | 0.67 | -28.36 / -21.78 | -77.32 / -49.20 |
| ebufn_2 | delay | 17.5 % | 0.92 | 0.93 | -2.98 / -0.21 | -6.45 / -2.73 |
| buf_12 | slew | 16.9 % | 0.81 | 0.8 | -15.58 / -18.09 | -45.38 / -41.44 |
| buf_16 | delay | 16.7 % | 0.66 | 0.52 | -21.94 / -21.92 | -61.74 / -36.63 |
| inv_16 | slew | 16.5 % | 0.75 | 0.67 | -28.36 / -21.78 | -77.32 / -49.20 |
| lpflow_inputiso1n_1 | slew | 15.7 % | 1.19 | 0.94 | -1.51 / -1.42 | -10.03 / -7.71 |
| ebufn_4 | delay | 15.3 % | 0.81 | 0.83 | -5.80 / -0.73 | -15.04 / -6.50 |
| ebufn_8 | delay | 15.0 % | 0.7 | 0.64 | -11.31 / -1.75 | -28.95 / -11.04 |
| ebufn_4 | slew | 14.4 % | 0.81 | 0.83 | -5.80 / -0.73 | -15.04 / -6.50 |
| einvn_4 | slew | 13.6 % | 0.91 | 0.85 | -4.89 / -0.63 | -10.25 / -4.49 |
| xnor2_4 | delay | 11.5 % | 0.87 | 0.75 | -9.81 / -9.91 | -12.40 / -11.84 |
| mux4_1 | slew | 11.5 % | 1.14 | 0.9 | -2.48 / -2.63 | -25.77 / -19.16 |
| a2111o_1 | slew | 11.3 % | 1.25 | 1.04 | -1.64 / -1.64 | -15.93 / -15.76 |
| mux2_1 | slew | 10.8 % | 1.22 | 0.94 | -1.80 / -1.65 | -14.08 / -10.96 |
| lpflow_inputiso1p_1 | slew | 10.7 % | 1.16 | 0.94 | -1.70 / -1.69 | -10.46 / -8.20 |
| lpflow_inputiso1n_1 | delay | 10.4 % | 1.19 | 0.94 | -1.51 / -1.42 | -10.03 / -7.71 |
| fa_1 | slew | 10.3 % | 1.11 | 0.95 | -2.18 / -2.11 | -20.85 / -16.57 |
| clkbuf_1 | delay | 10.3 % | 1.16 | 0.99 | -1.27 / -1.32 | -1.96 / -1.66 |
| buf_1 | delay | 10.3 % | 1.16 | 0.99 | -1.27 / -1.31 | -1.96 / -1.67 |
| clkinv_1 | delay | 10.2 % | 1.14 | 0.89 | -1.99 / -2.24 | -1.87 / -1.54 |
| maj3_1 | slew | 10.2 % | 1.1 | 0.95 | -2.14 / -2.03 | -19.22 / -13.24 |
| clkbuf_16 | delay | 10.1 % | 0.67 | 0.72 | -26.40 / -22.16 | -49.82 / -38.99 |

## The worst 20 arcs

| arc and table | median | mean (signed) | worst entry |
|---|---:|---:|---:|
| sky130_fd_sc_hd__einvp_8/Z/TE(negative_unate,three_state_disable)/cell_rise | 1919.4 % | +3818.3 % | +20309.4 % |
| sky130_fd_sc_hd__ebufn_8/Z/TE_B(positive_unate,three_state_disable)/cell_fall | 1668.1 % | -30985.4 % | -802330.9 % |
| sky130_fd_sc_hd__einvn_4/Z/TE_B(positive_unate,three_state_disable)/cell_fall | 990.9 % | -113.8 % | -40106.4 % |
| sky130_fd_sc_hd__ebufn_4/Z/TE_B(positive_unate,three_state_disable)/cell_fall | 874.5 % | -304.8 % | -39368.0 % |
| sky130_fd_sc_hd__ebufn_8/Z/TE_B(positive_unate,three_state_disable)/cell_rise | 697.0 % | +1223.4 % | +6290.1 % |
| sky130_fd_sc_hd__ebufn_4/Z/TE_B(positive_unate,three_state_disable)/cell_rise | 562.4 % | +960.5 % | +5122.3 % |
| sky130_fd_sc_hd__einvn_4/Z/TE_B(positive_unate,three_state_disable)/cell_rise | 510.6 % | +966.0 % | +5500.4 % |
| sky130_fd_sc_hd__einvp_1/Z/TE(negative_unate,three_state_disable)/cell_rise | 466.8 % | +1013.6 % | +4963.1 % |
| sky130_fd_sc_hd__einvn_2/Z/TE_B(positive_unate,three_state_disable)/cell_fall | 410.7 % | +1082.5 % | +19991.9 % |
| sky130_fd_sc_hd__einvn_0/Z/TE_B(positive_unate,three_state_disable)/cell_fall | 401.1 % | +1106.3 % | +12983.5 % |
| sky130_fd_sc_hd__einvp_8/Z/TE(negative_unate,three_state_disable)/cell_fall | 342.9 % | +624.1 % | +2912.4 % |
| sky130_fd_sc_hd__ebufn_2/Z/TE_B(positive_unate,three_state_disable)/cell_fall | 281.3 % | -449.5 % | -32677.5 % |
| sky130_fd_sc_hd__ebufn_2/Z/TE_B(positive_unate,three_state_disable)/cell_rise | 280.8 % | +509.7 % | +2748.6 % |
| sky130_fd_sc_hd__einvn_2/Z/TE_B(positive_unate,three_state_disable)/cell_rise | 280.0 % | +506.8 % | +2825.2 % |
| sky130_fd_sc_hd__einvn_1/Z/TE_B(positive_unate,three_state_disable)/cell_fall | 252.2 % | +233.9 % | +1176.7 % |
| sky130_fd_sc_hd__ebufn_1/Z/TE_B(positive_unate,three_state_disable)/cell_fall | 215.8 % | +553.3 % | +3829.5 % |
| sky130_fd_sc_hd__einvn_1/Z/TE_B(positive_unate,three_state_disable)/cell_rise | 201.1 % | +334.0 % | +1786.1 % |
| sky130_fd_sc_hd__ebufn_1/Z/TE_B(positive_unate,three_state_disable)/cell_rise | 194.4 % | +338.4 % | +1831.0 % |
| sky130_fd_sc_hd__einvn_0/Z/TE_B(positive_unate,three_state_disable)/cell_rise | 118.6 % | +180.0 % | +973.7 % |
| sky130_fd_sc_hd__einvn_0/Z/TE_B(negative_unate,three_state_enable)/rise_transition | 99.7 % | +115.4 % | +211.2 % |

## The worst 20 arcs other than three_state_disable

| arc and table | median | mean (signed) | worst entry |
|---|---:|---:|---:|
| sky130_fd_sc_hd__einvn_0/Z/TE_B(negative_unate,three_state_enable)/rise_transition | 99.7 % | +115.4 % | +211.2 % |
| sky130_fd_sc_hd__einvp_1/Z/TE(positive_unate,three_state_enable)/rise_transition | 74.1 % | +84.6 % | +154.8 % |
| sky130_fd_sc_hd__ebufn_1/Z/TE_B(negative_unate,three_state_enable)/rise_transition | 59.3 % | +72.5 % | +148.7 % |
| sky130_fd_sc_hd__einvn_1/Z/TE_B(negative_unate,three_state_enable)/rise_transition | 56.2 % | +69.3 % | +139.2 % |
| sky130_fd_sc_hd__einvn_1/Z/TE_B(negative_unate,three_state_enable)/fall_transition | 42.9 % | +47.5 % | +102.0 % |
| sky130_fd_sc_hd__einvn_0/Z/TE_B(negative_unate,three_state_enable)/fall_transition | 38.3 % | +42.2 % | +91.9 % |
| sky130_fd_sc_hd__einvn_0/Z/TE_B(negative_unate,three_state_enable)/cell_rise | 38.1 % | +41.9 % | +76.6 % |
| sky130_fd_sc_hd__ebufn_1/Z/A(positive_unate)/rise_transition | 37.0 % | +42.9 % | +96.9 % |
| sky130_fd_sc_hd__ebufn_1/Z/TE_B(negative_unate,three_state_enable)/fall_transition | 36.3 % | +40.0 % | +85.6 % |
| sky130_fd_sc_hd__buf_16/X/A(positive_unate)/rise_transition | 33.5 % | -27.0 % | -34.7 % |
| sky130_fd_sc_hd__einvn_2/Z/TE_B(negative_unate,three_state_enable)/rise_transition | 30.9 % | +35.7 % | +92.5 % |
| sky130_fd_sc_hd__einvn_0/Z/A(negative_unate)/rise_transition | 30.1 % | +40.5 % | +107.8 % |
| sky130_fd_sc_hd__ebufn_1/Z/TE_B(negative_unate,three_state_enable)/cell_rise | 29.9 % | +33.4 % | +67.7 % |
| sky130_fd_sc_hd__inv_1/Y/A(negative_unate)/rise_transition | 29.6 % | +22.0 % | +38.9 % |
| sky130_fd_sc_hd__einvn_0/Z/A(negative_unate)/cell_rise | 29.2 % | +35.1 % | +81.5 % |
| sky130_fd_sc_hd__ebufn_2/Z/TE_B(negative_unate,three_state_enable)/rise_transition | 28.7 % | +32.2 % | +87.7 % |
| sky130_fd_sc_hd__einvp_1/Z/A(negative_unate)/cell_rise | 28.0 % | +31.8 % | +79.8 % |
| sky130_fd_sc_hd__xnor2_4/Y/B(positive_unate)/fall_transition | 27.8 % | -26.4 % | -32.4 % |
| sky130_fd_sc_hd__einvp_1/Z/TE(positive_unate,three_state_enable)/fall_transition | 27.7 % | +34.7 % | +100.3 % |
| sky130_fd_sc_hd__einvn_1/Z/A(negative_unate)/cell_rise | 27.4 % | +31.1 % | +81.6 % |

## Refused cells

| reason | cells |
|---|---|
| characterisation failed: leakage of sky130_fd_sc_hd__einvn_8: ngspice found no operating point in deck /tmp/cache-lib/77/778f39950c71be411138b4ce50e06f796bef99e2e3a2fc4d68c2e64d636672b9 | 1: einvn_8 |
| input SHORT drives no output pin (a supply bleeder switch): no timing arc, its leakage role not modelled | 1: lpflow_bleeder_1 |
| a keep-alive supply (KAPWR) beside VPWR: multi-supply power domains not supported | 11: lpflow_clkbufkapwr_1, lpflow_clkbufkapwr_16, lpflow_clkbufkapwr_2, lpflow_clkbufkapwr_4, lpflow_clkbufkapwr_8, lpflow_clkinvkapwr_1, lpflow_clkinvkapwr_16, lpflow_clkinvkapwr_2, lpflow_clkinvkapwr_4, lpflow_clkinvkapwr_8, lpflow_isobufsrckapwr_16 |
| a second input supply (VPWRIN): level shifters not supported | 3: lpflow_lsbuf_lh_hl_isowell_tap_1, lpflow_lsbuf_lh_hl_isowell_tap_2, lpflow_lsbuf_lh_hl_isowell_tap_4 |
| a second, low input supply (LOWLVPWR): level shifters not supported | 4: lpflow_lsbuf_lh_isowell_4, lpflow_lsbuf_lh_isowell_tap_1, lpflow_lsbuf_lh_isowell_tap_2, lpflow_lsbuf_lh_isowell_tap_4 |
| a macro of 7 instances of library cells (conb_1, inv_2, nand2_2, nor2_2), not one cell: hierarchical macros not supported | 1: macro_sparecell |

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
- Yosys maps tests/cases/alu16.v (16-bit add, subtract, compare, bitwise, result mux) with this Liberty alone: 279 cells of 11 kinds, no warning, no unmapped gate (docap::sta::yosys_map).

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
- *The output node's own capacitance* (enable and A->Z transitions,
  +40-75 % at the smallest loads, +10-15 % at the largest): the slopes
  match (drive rise 1.08-1.12, fall 1.04-1.11) but our lines reach zero
  transition at -1.9 to -2.3 fF (rise, Magic), the kit's at -0.01 to
  -0.04 fF: the kit's einv tables carry almost no capacitance of the
  output node itself. On the plain netlist einvp_1's is -0.83 fF: the
  extraction adds about 1 fF of wiring and junction on Z, which is why
  the Magic netlist misses by more than the plain one (einvp_1 delay 25.7 %
  Magic, 15.7 % plain).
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

