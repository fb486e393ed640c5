# Three-state arcs against the kit

What `three_state_disable`, `three_state_enable`, the data arcs, the output
pin and the power view of the three-state cells measure at tt_025C_1v80,
against the kit's shipped tables. Each table names the command that made it
and the commit of the code it ran.

## The disable convention

`three_state_disable` is the time the driver takes to let go. The output
is held at half the supply by a source (through 0.01 Ω, `docap::measure`
`zhold`/`zholdg`), and the delay runs from the enable input's threshold to
the last time the current the driver pushes into that source falls past
7.5 % of its value before the edge (`zrelease`): `cell_rise` for 0 to Z,
`cell_fall` for 1 to Z. The held output carries no current into its load
capacitor, so the reading does not depend on the load: one run per slew,
written at every load (the same run at 0.5 fF and 128 fF outside reads
within 0.05 ps, `tests/three_state.test` ts-1.load). The transitions are
scalar 0. The Liberty header states this.

Held level and fraction were chosen by measurement on five cells, which
were therefore tuned on: `studies/three_state_release/study.md` (of held
levels 0.25-1 of the supply and fractions 5-15 %, the pair whose worst
per-table median over the five cells, Magic, tt, was smallest: 21.4 %,
ebufn_8). Below
about 10 % the current of a pull-up released first (ebufn, einvn; its
gate is the enable input itself) falls slowly while the node inside its
stack empties into the output, so neighbouring fractions move those
`cell_fall` tables by several points; the study's tables show how much.

The measurement it replaces (up to 0191b78) read a 10 % move of the output
under a 100 kΩ pull with the table's load: the bench's R·C, growing
ninefold with the load where the kit's rows are flat. The planted fault
`tests/cases/faults/disable_pulled.patch` puts that reading back; at e1cc047
it gives ebufn_2 230.6 % (cell_rise) and 277.1 % (cell_fall) from the kit
on the Magic netlist (`tclsh tests/all.tcl -file three_state.test`, ts-3.1),
the figures `./run main` had reported at 0191b78 (231 %, 277 %).

## The five cells it was chosen on

`tclsh scripts/three_state.tcl -netlist magic` and `-netlist spice` (cells
ebufn_1 ebufn_2 ebufn_8 einvp_1 einvn_1), commit e1cc047. Median |error|
and signed median (%) over the kit's 49 entries of each disable table, at
equal external load; the largest spread of a row along the load axis (ps).

| cell | netlist | cell_rise median | signed | cell_fall median | signed | row spread ours (rise / fall) | row spread kit (rise / fall) |
|---|---|---:|---:|---:|---:|---:|---:|
| ebufn_1 | Magic | 3.2 | -3.2 | 17.9 | +17.9 | 0.0 / 0.0 | 5.0 / 2.2 |
| ebufn_2 | Magic | 2.7 | -2.7 | 3.0 | +0.1 | 0.0 / 0.0 | 2.2 / 42.8 |
| ebufn_8 | Magic | 15.8 | -15.8 | 21.4 | -20.1 | 0.0 / 0.0 | 2.5 / 0.6 |
| einvp_1 | Magic | 5.3 | +5.3 | 8.9 | +8.9 | 0.0 / 0.0 | 0.3 / 2.4 |
| einvn_1 | Magic | 1.7 | -0.5 | 12.6 | -6.7 | 0.0 / 0.0 | 1.1 / 0.6 |
| ebufn_1 | plain | 33.8 | -33.8 | 16.1 | +16.1 | 0.0 / 0.0 | 5.0 / 2.2 |
| ebufn_2 | plain | 36.1 | -36.1 | 14.6 | +8.0 | 0.0 / 0.0 | 2.2 / 42.8 |
| ebufn_8 | plain | 36.2 | -36.2 | 29.0 | -28.4 | 0.0 / 0.0 | 2.5 / 0.6 |
| einvp_1 | plain | 24.1 | -15.8 | 16.2 | -16.2 | 0.0 / 0.0 | 0.3 / 2.4 |
| einvn_1 | plain | 34.6 | -34.6 | 45.7 | +45.7 | 0.0 / 0.0 | 1.1 / 0.6 |

- The kit's rows are flat but for ebufn_2's `cell_fall`, whose smallest
  load reads up to 43 ps earlier than its six other loads at slews of
  0.28 ns and more (0.0119 against 0.0224 ns at 0.28 ns, -0.1037 against
  -0.0609 ns at 1.5 ns). Ours lies near the smallest-load column there.
- ebufn_2 meets the specification's limits on the Magic netlist (10 %) in
  both tables. On the plain netlist its `cell_fall` meets 25 % and its
  `cell_rise` does not (36.1 %, GAPS.md
  `three_state/disable/ebufn_2/spice/cell_rise`): 0 to Z is the pull-down
  stack turned off by the enable inverter (TE_B to a_214_47), whose node
  carries no wiring capacitance on the plain netlist, whose devices have no
  drain and source areas either. Magic's capacitors on a_214_47# (about
  1 fF) alone take `cell_rise` to 10.7 %, with Magic's diffusion geometry
  to 4.2 % (`tclsh studies/three_state_release/plain.tcl`, its study.md).
  The same cell's data and enable arcs are 20.6 % and 20.5 % fast there
  (below).
- ebufn_8 misses 10 % on Magic in both tables, as its data arcs do (15.1 %
  delay, 33.9 % slew): the C-only extraction leaves out the wiring
  resistance of the large drives (reports/magic_rc.md). ebufn_1's and
  einvn_1's `cell_fall` (17.9 %, 12.6 %) are the slowly falling pull-up
  current described above.

## The rest of the family, not tuned on

`tclsh scripts/three_state.tcl -netlist magic -cells {ebufn_4 einvn_0
einvn_2 einvn_4 einvn_8 einvp_2 einvp_4 einvp_8} -out out/ts_held`, commit
e1cc047.

| cell | cell_rise median | signed | cell_fall median | signed | row spread ours (rise / fall) | row spread kit (rise / fall) |
|---|---:|---:|---:|---:|---:|---:|
| ebufn_4 | 7.8 | -7.8 | 11.8 | -11.2 | 0.0 / 0.0 | 0.7 / 23.8 |
| einvn_0 | 3.3 | -3.3 | 7.4 | -3.7 | 0.0 / 0.0 | 0.3 / 0.1 |
| einvn_2 | 6.5 | -6.5 | 12.0 | +4.3 | 0.0 / 0.0 | 3.7 / 1.6 |
| einvn_4 | 12.1 | -12.1 | 6.9 | +1.8 | 0.0 / 0.0 | 1.2 / 15.3 |
| einvn_8 | 20.7 | -20.7 | 13.7 | -13.7 | 0.0 / 0.0 | 1.2 / 0.3 |
| einvp_2 | 9.0 | -7.2 | 19.2 | +19.2 | 0.0 / 0.0 | 1.2 / 1.1 |
| einvp_4 | 20.4 | -20.4 | 9.9 | +9.9 | 0.0 / 0.0 | 1.6 / 5.4 |
| einvp_8 | 42.4 | -42.4 | 3.9 | +3.9 | 0.0 / 0.0 | 8.4 / 2.8 |

Seven of the 16 tables meet 10 %; the ×4 and ×8 drives miss on the same
side as their data arcs (einvp_8 delay 29.8 %, einvn_8 27.9 %).

## Enable and data arcs, re-measured

Median |error| and mean signed error (%) against the kit, every entry,
Magic netlists, the five cells. The same script's enable and data columns
at 0191b78 (run in a worktree of that commit) and at e1cc047 are equal to
the digit: the change touches the disable points and the power index only.

| cell | enable delay | signed | enable slew | signed | data delay | signed | data slew | signed |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| ebufn_1 | 4.3 | -0.9 | 5.6 | -8.4 | 5.6 | -4.0 | 6.0 | -7.7 |
| ebufn_2 | 7.9 | -5.2 | 15.7 | -15.3 | 8.2 | -5.3 | 15.4 | -13.9 |
| ebufn_8 | 15.8 | -17.0 | 32.8 | -29.1 | 15.1 | -16.0 | 33.9 | -30.7 |
| einvp_1 | 8.4 | +8.6 | 3.0 | -5.8 | 9.0 | -7.1 | 3.3 | -5.3 |
| einvn_1 | 3.7 | -1.6 | 5.1 | -5.5 | 6.6 | -5.6 | 2.7 | -3.8 |
| all | 6.4 | -3.2 | 10.5 | -12.8 | 7.8 | -7.6 | 9.9 | -12.3 |

Plain netlists (e1cc047): enable 22.1 % delay and 24.7 % slew, data 21.1 %
and 25.2 %, every cell fast (signed -8.7 to -26.7 %); ebufn_2 enable 20.5 %
/ 25.0 %, data 20.6 % / 25.2 %.

The three_state functions are unchanged (`tests/cells.test`,
`tests/liberty.test`). The enable arcs' ebufn_2 slew (15.7 %) is the
discrete model set's falling transitions, 10-12 % fast at every corner
(reports/models.md).

## Output pin, leakage and output power

Same runs (Magic, e1cc047). The Z pin's capacitance is the disabled
output's, measured as an input's; `cell_leakage_power` the mean over the
states; the output's internal_power per related pin, median |error| at
equal external load.

| cell | Z capacitance ours (pF) | kit | cell_leakage ours/kit | internal_power Z/data pin | Z/enable pin |
|---|---:|---:|---:|---:|---:|
| ebufn_1 | 0.00303407 | 0.00226 | 0.80 | 24.2 | 67.1 |
| ebufn_2 | 0.00460253 | 0.002754 | 0.91 | 10.8 | 69.2 |
| ebufn_8 | 0.016774 | 0.00975 | 1.16 | 25.1 | 82.7 |
| einvp_1 | 0.00275232 | 0.001926 | 2.16 | 15.8 | 104.4 |
| einvn_1 | 0.00283657 | 0.001993 | 0.91 | 17.9 | 64.0 |

On the plain netlist the Z capacitances are 0.0014-0.011 pF (ebufn_2
0.0028 pF against the kit's 0.002754). Capacitance and leakage come from
code this change does not touch. The enable pin's internal power (the
energy of enabling and disabling, 64-104 % from the kit) is a target on
GAPS.md through the power rows, not gated here.

## The power index

A three-state output's `internal_power` tables now carry the timing
tables' index (external load + C_Z) and the energy less 1/2 (external +
C_Z) Vdd². `tests/three_state.test` ts-5.2 reads `tests/cases/tbuf_index.lib`,
whose table values equal their index, through OpenSTA 3.1: at set_load
0.005 and 0.02 pF on the net, the internal power is looked up at 0.008 and
0.023 pF, and the switching power counts the same capacitance (Z's
`capacitance` 0.003 pF). ts-5.1 checks that docap's ebufn_2 has one index
for its timing and power tables.
