# Validation: gates that mean what they say

What CI checks against our own ngspice runs, after issue 13: every gate is
applied as stated, nothing is excused by a computed reason, and a figure
not met is a row of `GAPS.md` (the one list of unmet figures), tied both
ways by `docap::gaps::judge`: a miss without a row fails CI, a row whose
figure is met fails CI. A listed unseen-point miss must also state its
measurement (the count of values above 5 % and their summed excess over
5 %, within 0.5 percentage points), so a fault that worsens an arc already
listed fails too.

Sample (CI): clkinv_8, nand2_1, xnor2_1, ebufn_2, buf_1 (11 arcs: negative,
positive, both senses of a binate pin, three_state enable and disable),
tt, plain netlists unless said.

## Unseen points per arc type: kit grid, dense, auto

Worst relative |error| of the bilinear lookup (OpenSTA's model) against
fresh runs at the midpoint of every interval of each grid plus 3 random
points per arc; gate 5 % on every value. From `reports/validate_grids.md`:

| arc type | arcs | kit delay | kit transition | dense delay | dense transition | auto delay | auto transition |
|---|---:|---:|---:|---:|---:|---:|---:|
| combinational negative_unate | 5 | 30.86 % | 8.33 % | 59.14 % | 4.57 % | 4.80 % | 4.69 % |
| combinational positive_unate | 4 | 5.29 % | 3.03 % | 1.60 % | 0.81 % | 4.17 % | 3.03 % |
| three_state_disable positive_unate | 1 | 23.40 % | - | 12.12 % | - | 4.97 % | - |
| three_state_enable negative_unate | 1 | 2.75 % | 2.13 % | 0.77 % | 0.73 % | 2.75 % | 2.13 % |

Table sizes (index_1 x index_2) per arc: kit 7x7 on every arc (539
points in all); dense 13x13 (1859); auto from 7x7 (5 arcs already within
5 % on the kit's grid) to 17x17 (clkinv_8), 1193 points in all:

| arc | auto size | auto delay | auto transition |
|---|---|---:|---:|
| clkinv_8 A->Y negative_unate | 17x17 | 4.28 % | 4.69 % |
| nand2_1 A->Y negative_unate | 16x17 | 4.13 % | 3.82 % |
| nand2_1 B->Y negative_unate | 11x12 | 4.80 % | 3.32 % |
| xnor2_1 A->Y negative_unate | 8x7 | 3.97 % | 2.02 % |
| xnor2_1 A->Y positive_unate | 7x7 | 4.12 % | 2.19 % |
| xnor2_1 B->Y negative_unate | 10x12 | 4.76 % | 2.89 % |
| xnor2_1 B->Y positive_unate | 7x7 | 4.17 % | 2.45 % |
| ebufn_2 A->Z positive_unate | 7x7 | 2.87 % | 3.03 % |
| ebufn_2 TE_B->Z three_state_disable | 9x8 | 4.97 % | - |
| ebufn_2 TE_B->Z three_state_enable | 7x7 | 2.75 % | 2.13 % |
| buf_1 A->X positive_unate | 8x7 | 3.39 % | 2.63 % |

- **Kit grid**: 8 of 21 figures (arc x delay/transition; the disable arc has no transition table) are not met, 66
  of 1638 values above 5 %; each is a row of GAPS.md
  (`unseen/kit/...`). The refined-cell study stays in
  `reports/validate.md` as a diagnostic only: the same bilinear model on
  the cell refined down to each missed point is within 4.15 % at every one, so the
  misses are the curvature of the delay between the kit's values (mostly
  at slews 0.43–0.99 ns), not wrong table values.
- **Dense grid** (the kit's plus every midpoint): 5 delay figures still
  miss, every one at slew 1.217 ns, in the kit's last slew interval, where
  the delay is a few ps or crosses zero (absolute errors 0.4–1.15 ps);
  rows `unseen/dense/...`.
- **`-grid auto`** (`lib/docap/grid.tcl`): index points are inserted
  where fresh runs at a cell's centre miss the lookup by more than 5 %,
  the axis whose edge midpoints bend most being split, until every
  centre meets it (1 to 6 rounds). Verified afterwards by fresh runs at
  the midpoints of every interval of the refined grid and random points:
  **every figure of every arc of the sample within 5 %** (worst 4.97 %).

## Planted faults, judged against SPICE

| fault | where | value | reference | error | tolerance | result |
|---|---|---:|---:|---:|---:|---|
| cell_rise/cell_fall swapped | nand2_1 A->Y cell_fall, slew 1.5, load 0.001317 | 0.30043 ns | 0.012328 ns (run) | 2337 % | 5 % | caught |
| capacitive_load_unit pf written as ff | ebufn_2/A | 1.2437e-18 F | 1.2437e-15 F (run) | 99.9 % | 25 % | caught |
| wrong sense, arc whose rise and fall differ most (41.45 %) | buf_1 A->X written negative_unate | output swing +1.7935 V when A rises | -1.8 V implied | 199.6 % of Vdd | 50 % | caught |
| wrong sense, arc whose rise and fall are closest (7.60 %) | clkinv_8 A->Y written positive_unate | output swing -1.7994 V when A rises | +1.8 V implied | 200.0 % of Vdd | 50 % | caught |
| L of one transistor doubled, re-characterised | nand2_1 A->Y cell_rise, slew 0.01, load 0.1666 (X0, pfet_01v8_hvt, 0.15 -> 0.3 um) | 1.2461 ns (written) | 2.4695 ns (run) | 49.5 % | 5 % | caught |
| Miller doubling dropped (mission cells) | a2bb2o_1/A2_N, overlap view vs SPICE 0.9911 fF: unfaulted +6.14 %, faulty -7.63 % (a move of -0.137 fF, -13.78 % of SPICE); view's own spread 21.48 % | 0.9155 fF | 0.9911 fF (run) | 7.63 % | 10 % and the spread | **not caught**: GAPS row `fault/miller/mission` |
| Miller doubling dropped (CI sample) | ebufn_2/A: unfaulted +5.48 %, faulty -6.90 % (-0.154 fF, -12.37 %); spread 16.95 % | 1.158 fF | 1.244 fF (run) | 6.90 % | 10 % and the spread | **not caught**: GAPS row `fault/miller/sample` |
| table entry x0.7 (issue 13): clkinv_8 cell_fall at slew 1.5, load 0.0985 | kit grid: neighbouring midpoints 9.45 -> 16.47 % and 8.58 -> 14.69 %; the arc's summed excess 63.45 -> 76.57 pp against its row | | | | 0.5 pp | caught (validate-2.1) |
| the same on the `-grid auto` Liberty | a new miss: worst 9.60 %, 2 of 518 values above 5 %, no row | | | | 5 % | caught (grid-3.1) |

The sense is judged by the direction of the output edge (the output's DC
level at both levels of the related pin, from our truth-table deck), not
by the size of a delay, so it is caught where rise and fall are close.
The unfaulted Liberty is within each tolerance (0.00 % for the table
faults, 0.36 % and 0.03 % of Vdd for the senses).

## Median gates against the kit's tables (validate-4.x)

Capacitance, delay **and transition**, per netlist (`median/sample/<netlist>/<class>`;
the main job uses `median/mission/<netlist>/<class>`). Since gate (a)
decides what is written (lib/docap/checks/qualify.tcl), these are the
medians of the library write_liberty writes, and a miss fails; the
figures below were measured before that, on every characterised cell:

| netlist | capacitance | delay | transition | gate | result |
|---|---:|---:|---:|---:|---|
| plain (spice) | 22.50 % | 12.65 % | 10.54 % | 25 % | met |
| Magic | 3.76 % | 5.57 % | 4.41 % | 10 % | met |

## r_o figure (Kurnaz et al. example, eqs. 13-16)

| criterion for "half" | tau_PLH |
|---|---:|
| eq. 15/16 as coded: transistor current with the leak through r_o reaches I/2 | 1.1411 ns |
| square-law current at half its final value | 1.3413 ns |
| square-law current at I/2 | 1.6151 ns |

The paper's 1.4 ns lies between the last two. analytic-1.4 pins the three
to 1e-3 relative and analytic-1.5 checks each against an RK4 solution of
eq. 13 (`reports/analytic.md`).

## Tests that could not fail

- analytic-1.7 (a constant compared with itself) removed.
- spice-8.0 now checks mux2i_1 S's held capacitance from the transient
  charge against the model-card closed form: 3.8623 vs 3.8987 fF, 0.93 %
  (gate 5 %).
- compare.test finds the kit through docap's kit reader (`$PDK_ROOT`);
  `tests/all.tcl` counts a skipped test as a failure unless GAPS.md lists
  `skip:<test name>` (with `PDK_ROOT=/nonexist`: 0 passed, 6 failed).

## Deleting a row makes CI fail

With the row `unseen/kit/buf_1/A->X/combinational/positive_unate/delay`
removed (a copy of GAPS.md through `DOCAP_GAPS`),
`tclsh tests/all.tcl -file validate.test` gives `10 passed, 1 failed`:
validate-2.0 reports `figure "unseen/kit/buf_1/A->X/..." is not met (worst
5.29% ...; 1 of 78 values above 5.00%, summed excess 0.29 pp) and GAPS.md
has no row for it`.

## Time (2 cores, fresh cache)

`DOCAP_JOBS=2`, an empty cache, spice.test first as in `./run test`
(its decks serve the others): spice.test 175 s, validate.test 86 s,
dense.test 144 s, grid.test 251 s (the `-grid auto` characterisation
173 s), analytic.test 21 s, compare.test 4 s. The new file, grid.test,
adds 4 min 11 s; validate.test no longer runs the refined cells of its
misses.

Reproduce: `tclsh scripts/validate.tcl -grid "kit dense auto" -report
reports/validate.md` (reports `validate.md`, `validate_dense.md`,
`validate_auto.md`, `validate_grids.md`); the tests: `tclsh tests/all.tcl
-file validate.test` (and dense, grid, analytic, compare).
