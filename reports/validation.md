# Validation on every landing: the last full run

What `.ci/run` checks (issue 7), each from fresh ngspice runs: CI empties
its cache (`out/testcache`) first. Figures from the run of commit
"CI writes the four analytic views of the sample…", fresh clone,
`taskset -c 0,1 bash .ci/run` on this 8-core machine restricted to **2
cores**: **5 min 44 s wall** (9 min 7 s CPU), **155 passed, 0 failed**.
The CI limit is 60 min on 2 cores.

| check | where (test) | gate | worst measured | result |
|---|---|---|---|---|
| fresh runs on a fixed sample: clkinv_8, nand2_1, xnor2_1, ebufn_2, buf_1 (negative, positive, both senses of a binate pin, three_state enable and disable), plain and Magic netlists | spice.test, liberty.test | — | — | written |
| OpenSTA reads every Liberty written (spice plain and Magic, overlap, junction, sqlaw, idsat, dense, conditional groups) | spice-2, spice-9, liberty-4.0, dense-2.0 | no Warning/Error line | none | pass |
| Yosys maps adder4 with every cell library written | spice-3, spice-9, liberty-4.0 | no warning, no unmapped gate | none | pass |
| OpenSTA reads the SPEF (2 fF per net, every net annotated) | path-2.0 | no warning, 0 unannotated | none | pass |
| SDF written and read back (docap's writer, IOPATH per input edge) | path-4.0 | \|annotated − computed\| ≤ 6.5e-6 ns | 0 ns, 29 of 29 arcs | pass |
| OpenSTA's own write_sdf with the `sdf_cond` groups, read back | liberty-4.1 | no warning | none | pass |
| whole path, five cells, one transistor-level netlist vs OpenSTA arrival | path-3.x | worst \|error\| ≤ 10 %, rise and fall launched apart | rise 4.27 %, fall 4.89 % (4.20 / 4.73 % with SPEF wires) | pass |
| unseen points, kit grid: every arc of the sample (11 arcs), midpoint of every interval + 3 random, 1638 values | validate-2.0 | ≤ 5 %, above it only with a measured reason | 65 values above 5 % (worst 30.86 % delay, 8.33 % transition), each within 5 % on a refined cell | pass (explained) |
| unseen points, dense grid (13×13), clkinv_8 and xnor2_1, 2940 values | dense-3.0 | ≤ 5 % outside the kit's last slew interval | 4 values above, all at slew 1.217 ns: 3 within 5 % refined, 1 a near-zero delay off by 0.48 ps (< 2 ps step) | pass |
| playback: square-law circuit in ngspice = closed form at a step | playback-2.1, 3.1 | ≤ 2 % | 0.65 % | pass |
| playback: square-law circuit against the cell | reports/playback.md | reported, not gated | median 70 % (gate coupling) | reported |
| planted faults | validate-3.0, analytic-3.6 | see below | 5 of 5 caught | pass |

## Worst unseen-point errors per arc type (kit grid)

From `reports/validate.md` (`tclsh scripts/validate.tcl`):

| arc type | arcs | worst delay | worst transition |
|---|---:|---:|---:|
| combinational negative_unate | 5 | 30.86 % | 8.33 % |
| combinational positive_unate | 4 | 5.29 % | 3.03 % |
| three_state_disable positive_unate | 1 | 23.40 % | (no transition table) |
| three_state_enable negative_unate | 1 | 2.75 % | 2.13 % |

Every value above 5 % there is within 5 % once its grid cell is refined
(the kit's 7×7 grid is coarse where the curves bend, mostly at 0.43–1.5 ns
slews); on the dense grid only the last slew interval is left
(`reports/validate_dense.md`).

## Planted faults, each caught by a value outside its tolerance

| fault | arc | value | reference | error | tolerance |
|---|---|---:|---:|---:|---:|
| (a) cell_rise/cell_fall swapped | xnor2_1 B->Y negative_unate cell_fall, slew 1.5, load 0.001138 | 0.42228 ns | 0.022589 ns | 1769 % | 5 % |
| (b) capacitive_load_unit pf written as ff | xnor2_1/A capacitance | 3.69e-18 F | 3.70e-15 F | 99.9 % | 25 % |
| (c) timing_sense swapped | xnor2_1 B->Y cell_fall, slew 1.5, load 0.001138 | 0.38232 ns | 0.022589 ns | 1593 % | 5 % |
| (d) L of one transistor doubled (X1, pfet_01v8_hvt, 0.15 → 0.3 µm), re-characterised | xnor2_1 B->Y cell_rise, slew 0.01, load 0.06959 | 1.1053 ns (written) | 1.7866 ns (re-run) | 38.1 % | 5 % |
| (e) Miller doubling dropped | a2bb2o_1/A2_N switching capacitance, overlap method (mission cells; ebufn_2/A on the CI sample) | 0.9155 fF | 1.0520 fF | 13.0 % (11.7 %) | 10 % |

The unfaulted check of each is within its tolerance (0.00 % for the table
faults, 0.30 % for the capacitance). Tolerance of (e): the capacitance gate
of the spice comparison on the Magic netlist; the plain netlist's 25 % gate
would not catch it (see `reports/analytic.md`).

## Removing a detection makes CI fail

Shown once, in a fresh clone: the Miller fault's tolerance swapped from
10 % to 50 % (`variable millertol 0.50` in `lib/docap/validate.tcl`), then
`tclsh tests/all.tcl -file analytic.test`:

```
    fault miller: a2bb2o_1/A2_N switching capacitance, overlap method (overlap 38.9 % of it), farads; unfaulted overlap vs fresh spice 6.14% value 9.1548e-16 vs 1.052e-15 tolerance 50.00% -> NOT caught (error 12.98%; unfaulted 0.00%)
==== analytic-3.6 planted fault: dropping Miller on the pin where overlap is the largest share moves its switching cap beyond the spice comparison's 10 % gate FAILED
---- Result was:
a2bb2o_1/A2_N 0 0
---- Result should have been (exact matching):
a2bb2o_1/A2_N 1 1
analytic.test:	Total	30	Passed	29	Skipped	0	Failed	1
failed files: analytic.test
29 passed, 1 failed, 0 skipped
exit 1
```

The whole suite with that change (as it stood then, before the dense and
analytic-view tests were added): `131 passed, 2 failed` (analytic-3.6
and validate-3.0, whose CI sample picks ebufn_2/A), exit 1, so `.ci/run`
fails.

Reproduce: `bash .ci/run` (last line `N passed, N failed`); the reports
behind each row: `reports/validate.md`, `reports/validate_dense.md`,
`reports/path_chain.md`, `reports/playback.md`, `reports/analytic.md`.
