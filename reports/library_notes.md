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
