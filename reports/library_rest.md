# The whole sky130_fd_sc_hd library at tt_025C_1v80, magic netlist

> The 171 combinational cells that the run of `reports/library.md` had not reached, run apart: `tclsh scripts/library.tcl -netlist magic -cells {...171...} -out out/more -steps {run write report gate}`. The wall time was 3191 s with a pool of 8, on this machine alone. The cell list is the `characterised = 0, class = combinational` rows of `reports/library.csv`.

Every cell of the kit's netlist (171) in exactly one class (lib/docap/char/library.tcl): characterised (combinational or sequential), physical-only (written with area and pins, no timing), constant (function from a DC run) or refused with the capability that is missing; a cell whose characterisation failed is refused with its measured error and nothing of it is written. Errors are |ours - kit| / kit over every table entry of the cell (and every pin capacitance), `when` groups included; median and p90 pooled over the family's entries.

Run: 3191 s wall, pool of 8, 8270 ngspice processes, 23692 s ngspice CPU; costs in reports/bench.md. Reproduce: `./run library -netlist magic` (scripts/library.tcl).

| family | cells | characterised | not reached | cap median | cap p90 | delay median | delay p90 | slew median | slew p90 | worst cell, arc (median) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| NAND/NOR/AND/OR | 61 | 61 | 0 | 3.2 | 6.7 | 5.7 | 14.7 | 6.1 | 17.3 | sky130_fd_sc_hd__nor2_1/Y/A(negative_unate)/rise_transition (24.5 %) |
| AOI/OAI | 105 | 105 | 0 | 3.6 | 7.8 | 4.9 | 13.3 | 6.2 | 17.2 | sky130_fd_sc_hd__o41ai_4/Y/A1(negative_unate)/fall_transition (33.9 %) |
| refused | 5 | 0 | 0 | - | - | - | - | - | - | - |
| **all** | 171 | 166 | 0 | 3.5 | 7.5 | 5.1 | 13.7 | 6.2 | 17.2 |

## Cells whose median misses 10 %

43 cells, 56 figures. Drive: the slope of output transition against load (four largest loads, fourth slew), ours over the kit's, median over the cell's arcs (above 1: our path is weaker); self-load: where that line reaches zero transition, ours / the kit's, in fF (minus the output node's own capacitance as the line sees it).

| cell | class | median | drive rise | drive fall | self-load rise ours / kit | self-load fall ours / kit |
|---|---|---:|---:|---:|---:|---:|
| a311oi_4 | slew | 19.3 % | 0.79 | 0.81 | -16.40 / -16.66 | -19.86 / -19.86 |
| a31oi_4 | slew | 18.9 % | 0.79 | 0.81 | -12.03 / -12.18 | -14.54 / -14.21 |
| a41oi_4 | slew | 18.5 % | 0.76 | 0.82 | -13.54 / -13.81 | -15.02 / -15.15 |
| nor2_8 | slew | 16.8 % | 0.78 | 0.73 | -14.21 / -13.24 | -50.41 / -36.94 |
| or4bb_1 | slew | 16.8 % | 1.19 | 0.95 | -1.56 / -1.54 | -26.78 / -21.86 |
| a32oi_4 | slew | 16.6 % | 0.75 | 0.79 | -15.53 / -15.68 | -21.77 / -17.64 |
| or2b_1 | slew | 15.7 % | 1.19 | 0.94 | -1.51 / -1.42 | -10.03 / -7.70 |
| o221ai_4 | slew | 15.5 % | 0.85 | 0.76 | -21.81 / -20.14 | -17.07 / -16.11 |
| o2bb2ai_4 | slew | 15.5 % | 0.88 | 0.76 | -12.09 / -12.47 | -12.39 / -11.78 |
| or4b_1 | slew | 15.5 % | 1.18 | 0.96 | -1.55 / -1.51 | -26.76 / -22.79 |
| o31ai_4 | slew | 15.4 % | 0.84 | 0.75 | -13.73 / -13.62 | -15.24 / -14.83 |
| or4_1 | slew | 15.1 % | 1.19 | 0.95 | -1.54 / -1.51 | -26.75 / -22.79 |
| or3b_1 | slew | 14.9 % | 1.19 | 0.95 | -1.52 / -1.48 | -19.15 / -15.81 |
| nor2_1 | delay | 14.8 % | 1.25 | 1.0 | -2.01 / -1.92 | -4.91 / -4.99 |
| or3_1 | slew | 14.6 % | 1.18 | 0.95 | -1.53 / -1.50 | -18.99 / -15.62 |
| a32oi_4 | delay | 14.1 % | 0.75 | 0.79 | -15.53 / -15.68 | -21.77 / -17.64 |
| nor3b_4 | slew | 13.9 % | 0.82 | 0.81 | -10.13 / -9.75 | -34.18 / -27.58 |
| or4bb_1 | delay | 13.8 % | 1.19 | 0.95 | -1.56 / -1.54 | -26.78 / -21.86 |
| o311ai_4 | slew | 13.8 % | 0.85 | 0.78 | -18.74 / -18.10 | -18.06 / -18.89 |
| o22a_1 | slew | 13.7 % | 1.15 | 0.89 | -1.65 / -1.64 | -9.03 / -5.91 |
| o32ai_4 | slew | 13.6 % | 0.9 | 0.73 | -22.72 / -17.77 | -20.34 / -18.52 |
| o22ai_4 | slew | 13.5 % | 0.83 | 0.84 | -17.45 / -15.13 | -16.91 / -15.68 |
| a41oi_4 | delay | 13.1 % | 0.76 | 0.82 | -13.54 / -13.81 | -15.02 / -15.15 |
| a22oi_4 | slew | 13.1 % | 0.83 | 0.84 | -13.87 / -13.92 | -20.51 / -16.65 |
| nand4_1 | slew | 13.1 % | 1.07 | 1.17 | -4.00 / -3.69 | -3.38 / -3.12 |
| nand4b_1 | slew | 12.9 % | 1.05 | 1.17 | -4.21 / -3.84 | -3.71 / -3.45 |
| o21ai_4 | slew | 12.8 % | 0.83 | 0.87 | -11.26 / -11.09 | -12.89 / -13.11 |
| a311oi_4 | delay | 12.8 % | 0.79 | 0.81 | -16.40 / -16.66 | -19.86 / -19.86 |
| o211ai_4 | slew | 12.7 % | 0.8 | 0.92 | -16.44 / -16.18 | -13.50 / -14.01 |
| a31oi_4 | delay | 12.2 % | 0.79 | 0.81 | -12.03 / -12.18 | -14.54 / -14.21 |
| a221oi_4 | slew | 12.1 % | 0.87 | 0.87 | -16.73 / -17.03 | -26.57 / -22.86 |
| nor2_8 | delay | 12.0 % | 0.78 | 0.73 | -14.21 / -13.24 | -50.41 / -36.94 |
| a311o_4 | slew | 11.9 % | 0.8 | 0.89 | -9.08 / -8.81 | -54.50 / -55.89 |
| nand4_1 | delay | 11.9 % | 1.07 | 1.17 | -4.00 / -3.69 | -3.38 / -3.12 |
| a2bb2o_1 | slew | 11.7 % | 1.12 | 0.95 | -1.67 / -1.58 | -11.86 / -9.48 |
| nand4bb_4 | slew | 11.6 % | 0.85 | 0.83 | -16.69 / -15.77 | -14.29 / -13.59 |
| nand3b_1 | slew | 11.5 % | 1.11 | 1.11 | -3.46 / -3.24 | -3.32 / -3.07 |
| o31ai_4 | delay | 11.3 % | 0.84 | 0.75 | -13.73 / -13.62 | -15.24 / -14.83 |
| o41ai_4 | slew | 11.3 % | 0.88 | 0.67 | -15.66 / -15.42 | -16.69 / -16.45 |
| nor4bb_1 | delay | 11.0 % | 1.14 | 1.0 | -3.35 / -3.18 | -8.35 / -8.06 |
| o221ai_4 | delay | 11.0 % | 0.85 | 0.76 | -21.81 / -20.14 | -17.07 / -16.11 |
| or4bb_2 | delay | 10.9 % | 1.1 | 0.97 | -2.64 / -2.67 | -70.86 / -59.29 |
| nor3_1 | delay | 10.9 % | 1.18 | 0.96 | -3.06 / -2.85 | -6.68 / -6.68 |
| a41o_2 | slew | 10.9 % | 1.15 | 0.95 | -5.20 / -4.83 | -17.57 / -16.26 |
| o211a_1 | slew | 10.7 % | 1.3 | 0.95 | -1.85 / -1.95 | -5.60 / -4.80 |
| a2bb2oi_4 | slew | 10.7 % | 0.89 | 0.88 | -10.27 / -10.19 | -22.64 / -21.61 |
| o311ai_4 | delay | 10.6 % | 0.85 | 0.78 | -18.74 / -18.10 | -18.06 / -18.89 |
| nand4_4 | slew | 10.5 % | 0.87 | 0.85 | -15.48 / -14.37 | -12.59 / -11.92 |
| or2_1 | slew | 10.5 % | 1.16 | 0.94 | -1.70 / -1.64 | -10.46 / -8.20 |
| or2b_1 | delay | 10.4 % | 1.19 | 0.94 | -1.51 / -1.42 | -10.03 / -7.70 |
| nand3_1 | slew | 10.4 % | 1.13 | 1.1 | -3.47 / -3.17 | -3.08 / -2.87 |
| nand4b_1 | delay | 10.3 % | 1.05 | 1.17 | -4.21 / -3.84 | -3.71 / -3.45 |
| nor4bb_1 | slew | 10.2 % | 1.14 | 1.0 | -3.35 / -3.18 | -8.35 / -8.06 |
| o21ba_4 | slew | 10.1 % | 0.8 | 0.9 | -5.98 / -5.62 | -31.30 / -28.85 |
| o32ai_1 | slew | 10.1 % | 1.09 | 0.99 | -5.91 / -4.66 | -4.99 / -5.07 |
| or2b_2 | slew | 10.0 % | 1.1 | 0.97 | -2.48 / -2.39 | -32.28 / -27.32 |

## The worst 20 arcs

| arc and table | median | mean (signed) | worst entry |
|---|---:|---:|---:|
| sky130_fd_sc_hd__o41ai_4/Y/A1(negative_unate)/fall_transition | 33.9 % | -28.8 % | -45.4 % |
| sky130_fd_sc_hd__o41ai_4/Y/A2(negative_unate)/fall_transition | 31.8 % | -27.1 % | -40.8 % |
| sky130_fd_sc_hd__o41ai_4/Y/B1(negative_unate)/fall_transition | 31.4 % | -29.2 % | -46.5 % |
| sky130_fd_sc_hd__o32ai_4/Y/B2(negative_unate)/fall_transition | 29.8 % | -26.9 % | -40.7 % |
| sky130_fd_sc_hd__o211a_1/X/A2(positive_unate)/rise_transition | 28.5 % | +26.3 % | +30.3 % |
| sky130_fd_sc_hd__o211a_1/X/C1(positive_unate)/rise_transition | 27.8 % | +25.5 % | +30.1 % |
| sky130_fd_sc_hd__o211a_1/X/B1(positive_unate)/rise_transition | 27.7 % | +25.4 % | +30.0 % |
| sky130_fd_sc_hd__o211a_1/X/A1(positive_unate)/rise_transition | 27.6 % | +25.0 % | +30.0 % |
| sky130_fd_sc_hd__o32ai_4/Y/A1(negative_unate)/fall_transition | 27.2 % | -22.7 % | -33.9 % |
| sky130_fd_sc_hd__a32oi_4/Y/A2(negative_unate)/rise_transition | 27.2 % | -24.7 % | -29.0 % |
| sky130_fd_sc_hd__a41oi_4/Y/A3(negative_unate)/rise_transition | 27.1 % | -24.5 % | -28.8 % |
| sky130_fd_sc_hd__o41ai_4/Y/A3(negative_unate)/fall_transition | 27.1 % | -22.5 % | -32.8 % |
| sky130_fd_sc_hd__o32ai_4/Y/B1(negative_unate)/fall_transition | 26.6 % | -23.4 % | -33.6 % |
| sky130_fd_sc_hd__o31ai_4/Y/A1(negative_unate)/fall_transition | 26.1 % | -21.8 % | -34.0 % |
| sky130_fd_sc_hd__o32ai_4/Y/A2(negative_unate)/fall_transition | 25.1 % | -20.9 % | -30.1 % |
| sky130_fd_sc_hd__a32oi_4/Y/B1(negative_unate)/rise_transition | 24.8 % | -22.3 % | -26.2 % |
| sky130_fd_sc_hd__a32oi_4/Y/B2(negative_unate)/rise_transition | 24.7 % | -22.9 % | -27.1 % |
| sky130_fd_sc_hd__a32oi_4/Y/A3(negative_unate)/rise_transition | 24.7 % | -22.8 % | -26.9 % |
| sky130_fd_sc_hd__a41oi_4/Y/A4(negative_unate)/rise_transition | 24.7 % | -22.6 % | -26.7 % |
| sky130_fd_sc_hd__a41oi_4/Y/B1(negative_unate)/rise_transition | 24.7 % | -22.7 % | -26.8 % |

## The worst 20 arcs other than three_state_disable

| arc and table | median | mean (signed) | worst entry |
|---|---:|---:|---:|
| sky130_fd_sc_hd__o41ai_4/Y/A1(negative_unate)/fall_transition | 33.9 % | -28.8 % | -45.4 % |
| sky130_fd_sc_hd__o41ai_4/Y/A2(negative_unate)/fall_transition | 31.8 % | -27.1 % | -40.8 % |
| sky130_fd_sc_hd__o41ai_4/Y/B1(negative_unate)/fall_transition | 31.4 % | -29.2 % | -46.5 % |
| sky130_fd_sc_hd__o32ai_4/Y/B2(negative_unate)/fall_transition | 29.8 % | -26.9 % | -40.7 % |
| sky130_fd_sc_hd__o211a_1/X/A2(positive_unate)/rise_transition | 28.5 % | +26.3 % | +30.3 % |
| sky130_fd_sc_hd__o211a_1/X/C1(positive_unate)/rise_transition | 27.8 % | +25.5 % | +30.1 % |
| sky130_fd_sc_hd__o211a_1/X/B1(positive_unate)/rise_transition | 27.7 % | +25.4 % | +30.0 % |
| sky130_fd_sc_hd__o211a_1/X/A1(positive_unate)/rise_transition | 27.6 % | +25.0 % | +30.0 % |
| sky130_fd_sc_hd__o32ai_4/Y/A1(negative_unate)/fall_transition | 27.2 % | -22.7 % | -33.9 % |
| sky130_fd_sc_hd__a32oi_4/Y/A2(negative_unate)/rise_transition | 27.2 % | -24.7 % | -29.0 % |
| sky130_fd_sc_hd__a41oi_4/Y/A3(negative_unate)/rise_transition | 27.1 % | -24.5 % | -28.8 % |
| sky130_fd_sc_hd__o41ai_4/Y/A3(negative_unate)/fall_transition | 27.1 % | -22.5 % | -32.8 % |
| sky130_fd_sc_hd__o32ai_4/Y/B1(negative_unate)/fall_transition | 26.6 % | -23.4 % | -33.6 % |
| sky130_fd_sc_hd__o31ai_4/Y/A1(negative_unate)/fall_transition | 26.1 % | -21.8 % | -34.0 % |
| sky130_fd_sc_hd__o32ai_4/Y/A2(negative_unate)/fall_transition | 25.1 % | -20.9 % | -30.1 % |
| sky130_fd_sc_hd__a32oi_4/Y/B1(negative_unate)/rise_transition | 24.8 % | -22.3 % | -26.2 % |
| sky130_fd_sc_hd__a32oi_4/Y/B2(negative_unate)/rise_transition | 24.7 % | -22.9 % | -27.1 % |
| sky130_fd_sc_hd__a32oi_4/Y/A3(negative_unate)/rise_transition | 24.7 % | -22.8 % | -26.9 % |
| sky130_fd_sc_hd__a41oi_4/Y/A4(negative_unate)/rise_transition | 24.7 % | -22.6 % | -26.7 % |
| sky130_fd_sc_hd__a41oi_4/Y/B1(negative_unate)/rise_transition | 24.7 % | -22.7 % | -26.8 % |

## Refused cells

| reason | cells |
|---|---|
| characterisation failed: ngspice failed on /work/main/out/cache/32/323deff71cbfe0805f54934368b0a04ae14859bf405ba6cb66e3bd92b1137815/deck.sp: doAnalyses: Too many iterations without conv | 1: o2111a_1 |
| characterisation failed: ngspice failed on /work/main/out/cache/f3/f37600fbfa77602c632b8ae280654a87c374888ee7dc6612d86089e2465dce92/deck.sp: doAnalyses: Too many iterations without conv | 1: o2111a_2 |
| characterisation failed: ngspice failed on /work/main/out/cache/9d/9d4902cded9da6fbd941d2afa0f2e2a6e9a6e441ca7fd7ff4f4cda1c2248a261/deck.sp: doAnalyses: Too many iterations without conv | 1: o2111ai_1 |
| characterisation failed: ngspice failed on /work/main/out/cache/55/550e8034b37150a4f238351af651e35fb4dc54e6c147c4d9acd23268e63965e1/deck.sp: doAnalyses: Too many iterations without conv | 1: o2111ai_2 |
| characterisation failed: ngspice failed on /work/main/out/cache/7e/7e2d6b2b1d853c86d45d30a52dc1064095c423591cd2705afff51ce0d2b0499c/deck.sp: doAnalyses: Too many iterations without conv | 1: o2111ai_4 |

## Physical-only and constant cells

| cell | class | written |
|---|---|---|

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

