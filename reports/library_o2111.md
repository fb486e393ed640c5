# The five o2111 cells at tt_025C_1v80, magic netlist

> Command: `tclsh scripts/library.tcl -netlist magic -cells "o2111a_1 o2111a_2 o2111ai_1 o2111ai_2 o2111ai_4" -steps "run write report gate" -jobs 5` at commit 1ce4819, on 6 cores of an 8-core machine that also ran a CI job on the other two. These cells failed in `reports/library_rest.md`: ngspice printed "doAnalyses: Too many iterations without convergence" at a point's stop. That message is stale: ngspice keeps it from an earlier point whose operating point needed gmin stepping and prints it at the next stop; the stopped run ends "tran simulation interrupted" as every pause does. The engine now reads it as a pause (`docap::ngspice::Stale`). The point's values equal the same point alone in a deck, to the last digit, in all 25 decks of the five cells (`tests/faults.test`, faults-7.0 on o2111a_1 D1). o2111a_4 was characterised before (`reports/library.md`).


Each of the 5 cells in exactly one class (lib/docap/char/library.tcl): characterised (combinational or sequential), physical-only (written with area and pins, no timing), constant (function from a DC run) or refused with the capability that is missing; a cell whose characterisation failed is refused with its measured error and nothing of it is written. Errors are |ours - kit| / kit over every table entry of the cell (and every pin capacitance), `when` groups included; median and p90 pooled over the family's entries.

Run: 214 s wall, pool of 5, 304 ngspice processes, 1014 s ngspice CPU. Reproduce: the command above.

| family | cells | characterised | not reached | cap median | cap p90 | delay median | delay p90 | slew median | slew p90 | worst cell, arc (median) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| AOI/OAI | 5 | 5 | 0 | 3.3 | 6.8 | 6.6 | 13.6 | 8.4 | 17.3 | sky130_fd_sc_hd__o2111ai_4/Y/B1(negative_unate)/rise_transition (20.8 %) |
| **all** | 5 | 5 | 0 | 3.3 | 6.8 | 6.6 | 13.6 | 8.4 | 17.3 |

## Cells whose median misses 10 %

2 cells, 3 figures. Drive: the slope of output transition against load (four largest loads, fourth slew), ours over the kit's, median over the cell's arcs (above 1: our path is weaker); self-load: where that line reaches zero transition, ours / the kit's, in fF (minus the output node's own capacitance as the line sees it).

| cell | class | median | drive rise | drive fall | self-load rise ours / kit | self-load fall ours / kit |
|---|---|---:|---:|---:|---:|---:|
| o2111ai_4 | slew | 16.1 % | 0.83 | 0.8 | -21.81 / -21.09 | -16.37 / -16.52 |
| o2111ai_4 | delay | 10.8 % | 0.83 | 0.8 | -21.81 / -21.09 | -16.37 / -16.52 |
| o2111a_1 | slew | 10.1 % | 1.14 | 0.91 | -2.29 / -2.13 | -4.80 / -4.32 |

## The worst 20 arcs

| arc and table | median | mean (signed) | worst entry |
|---|---:|---:|---:|
| sky130_fd_sc_hd__o2111ai_4/Y/B1(negative_unate)/rise_transition | 20.8 % | -17.6 % | -23.5 % |
| sky130_fd_sc_hd__o2111ai_4/Y/A1(negative_unate)/fall_transition | 20.3 % | -18.8 % | -24.2 % |
| sky130_fd_sc_hd__o2111ai_4/Y/B1(negative_unate)/fall_transition | 20.3 % | -18.6 % | -24.3 % |
| sky130_fd_sc_hd__o2111ai_4/Y/C1(negative_unate)/fall_transition | 20.3 % | -18.6 % | -24.1 % |
| sky130_fd_sc_hd__o2111ai_4/Y/D1(negative_unate)/fall_transition | 20.1 % | -17.8 % | -24.7 % |
| sky130_fd_sc_hd__o2111ai_1/Y/A2(negative_unate)/fall_transition | 17.4 % | +15.8 % | +24.5 % |
| sky130_fd_sc_hd__o2111ai_4/Y/A2(negative_unate)/fall_transition | 16.8 % | -15.1 % | -18.5 % |
| sky130_fd_sc_hd__o2111ai_4/Y/B1(negative_unate)/cell_rise | 15.9 % | -15.6 % | -22.4 % |
| sky130_fd_sc_hd__o2111a_1/X/A2(positive_unate)/rise_transition | 15.1 % | +15.4 % | +20.9 % |
| sky130_fd_sc_hd__o2111ai_4/Y/A1(negative_unate)/rise_transition | 14.6 % | -13.7 % | -16.6 % |
| sky130_fd_sc_hd__o2111a_1/X/A2(positive_unate)/cell_rise | 14.5 % | +14.7 % | +18.4 % |
| sky130_fd_sc_hd__o2111ai_1/Y/A2(negative_unate)/cell_fall | 14.5 % | +14.4 % | +31.5 % |
| sky130_fd_sc_hd__o2111ai_4/Y/A2(negative_unate)/rise_transition | 14.5 % | -13.6 % | -16.5 % |
| sky130_fd_sc_hd__o2111a_1/X/D1(positive_unate)/rise_transition | 14.3 % | +14.2 % | +15.5 % |
| sky130_fd_sc_hd__o2111a_1/X/A1(positive_unate)/rise_transition | 14.3 % | +13.6 % | +15.1 % |
| sky130_fd_sc_hd__o2111a_1/X/C1(positive_unate)/rise_transition | 14.2 % | +14.0 % | +15.7 % |
| sky130_fd_sc_hd__o2111a_1/X/B1(positive_unate)/rise_transition | 14.2 % | +13.8 % | +15.4 % |
| sky130_fd_sc_hd__o2111ai_4/Y/C1(negative_unate)/rise_transition | 13.7 % | -13.3 % | -20.0 % |
| sky130_fd_sc_hd__o2111ai_4/Y/C1(negative_unate)/cell_rise | 12.8 % | -13.3 % | -19.9 % |
| sky130_fd_sc_hd__o2111ai_4/Y/B1(negative_unate)/cell_fall | 12.7 % | -10.4 % | -17.8 % |

## The worst 20 arcs other than three_state_disable

| arc and table | median | mean (signed) | worst entry |
|---|---:|---:|---:|
| sky130_fd_sc_hd__o2111ai_4/Y/B1(negative_unate)/rise_transition | 20.8 % | -17.6 % | -23.5 % |
| sky130_fd_sc_hd__o2111ai_4/Y/A1(negative_unate)/fall_transition | 20.3 % | -18.8 % | -24.2 % |
| sky130_fd_sc_hd__o2111ai_4/Y/B1(negative_unate)/fall_transition | 20.3 % | -18.6 % | -24.3 % |
| sky130_fd_sc_hd__o2111ai_4/Y/C1(negative_unate)/fall_transition | 20.3 % | -18.6 % | -24.1 % |
| sky130_fd_sc_hd__o2111ai_4/Y/D1(negative_unate)/fall_transition | 20.1 % | -17.8 % | -24.7 % |
| sky130_fd_sc_hd__o2111ai_1/Y/A2(negative_unate)/fall_transition | 17.4 % | +15.8 % | +24.5 % |
| sky130_fd_sc_hd__o2111ai_4/Y/A2(negative_unate)/fall_transition | 16.8 % | -15.1 % | -18.5 % |
| sky130_fd_sc_hd__o2111ai_4/Y/B1(negative_unate)/cell_rise | 15.9 % | -15.6 % | -22.4 % |
| sky130_fd_sc_hd__o2111a_1/X/A2(positive_unate)/rise_transition | 15.1 % | +15.4 % | +20.9 % |
| sky130_fd_sc_hd__o2111ai_4/Y/A1(negative_unate)/rise_transition | 14.6 % | -13.7 % | -16.6 % |
| sky130_fd_sc_hd__o2111a_1/X/A2(positive_unate)/cell_rise | 14.5 % | +14.7 % | +18.4 % |
| sky130_fd_sc_hd__o2111ai_1/Y/A2(negative_unate)/cell_fall | 14.5 % | +14.4 % | +31.5 % |
| sky130_fd_sc_hd__o2111ai_4/Y/A2(negative_unate)/rise_transition | 14.5 % | -13.6 % | -16.5 % |
| sky130_fd_sc_hd__o2111a_1/X/D1(positive_unate)/rise_transition | 14.3 % | +14.2 % | +15.5 % |
| sky130_fd_sc_hd__o2111a_1/X/A1(positive_unate)/rise_transition | 14.3 % | +13.6 % | +15.1 % |
| sky130_fd_sc_hd__o2111a_1/X/C1(positive_unate)/rise_transition | 14.2 % | +14.0 % | +15.7 % |
| sky130_fd_sc_hd__o2111a_1/X/B1(positive_unate)/rise_transition | 14.2 % | +13.8 % | +15.4 % |
| sky130_fd_sc_hd__o2111ai_4/Y/C1(negative_unate)/rise_transition | 13.7 % | -13.3 % | -20.0 % |
| sky130_fd_sc_hd__o2111ai_4/Y/C1(negative_unate)/cell_rise | 12.8 % | -13.3 % | -19.9 % |
| sky130_fd_sc_hd__o2111ai_4/Y/B1(negative_unate)/cell_fall | 12.7 % | -10.4 % | -17.8 % |

## Refused cells

None.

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

