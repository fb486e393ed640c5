# Benchmark: full tt characterisation against its physical limit

Machine: 4 cores seen, pool of 4 ngspice processes; cells: a2bb2o_1, mux2i_1, fa_1, ebufn_2, nor3_4, xnor2_1, clkinv_8, o311ai_2 (plain netlists, every arc and sensitising vector, full 7x7 grids, pin capacitances).

| figure | value |
|---|---:|
| wall time, empty cache | 105.6 s |
| ngspice processes | 190 |
| transient analyses (delay and charge points) | 8014 |
| DC operating points (truth tables) | 164 |
| CPU of all ngspice processes | 395.4 s |
| model load CPU per process (median of 3), reduced models / kit library | 0.15 s / 13.18 s |
| sum of tran CPU (processes minus loads) | 366.9 s |
| physical limit: tran CPU / cores | 91.7 s |
| **wall / limit** (target <= 1.3) | **1.15** |
| peak memory of one ngspice (max RSS) | 41 MB |
| peak memory of the pool (jobs x max RSS; grows linearly with -jobs) | 165 MB |
| baseline fa_1 CIN->COUT, 98 points, one process per point loading the kit's library (as peers do): wall / CPU | 343.6 s / 1346.1 s |
| same, one process per point, reduced models: wall / CPU | 7.6 s / 28.0 s |
| same points, one process, reduced models: wall / CPU | 13.1 s / 7.2 s |
| **CPU per point, one-per-point (kit library) / batched** (target >= 8) | **188.3** |
| CPU per point, one-per-point (reduced models) / batched | 3.9 |
| warm-cache rerun: wall (target <= 5 s), ngspice started | 2.1 s, 0 |

Model load is paid once per deck, never once per point: a pin's points (pin-capacitance and delay points share them) are split into decks of about 5.0 s estimated CPU (at most 200 points), run costliest first. Decks load the kit's reduced models (docap::deck::models).

Reproduce: `tclsh bench/bench.tcl -jobs 4` (empty cache under out/bench).

Measured with `tclsh bench/bench.tcl -jobs 4 -out FILE` under `taskset -c 4-7` on a clone at 49df89f with the bench.tcl of 3b2004d (the engine of both commits is the same), the other four cores running `.ci/run` twice (load on the machine throughout).

## The output-based maximum step (docap::measure::tmaxout), in the same run

The same command on a clone at bd5a867 (the ramp's step alone; its bench.tcl with the counter reset of 3b2004d, without which it failed on its first reused deck), run just before the one above on the same four cores:

| figure | bd5a867 (the ramp's step) | 49df89f (the output-based step) |
|---|---:|---:|
| wall time, empty cache | 170.5 s | 105.6 s |
| ngspice processes | 190 | 190 |
| transient analyses (delay and charge points) | 8014 | 8014 |
| CPU of all ngspice processes | 654.1 s | 395.4 s |
| sum of tran CPU (processes minus loads) | 619.9 s | 366.9 s |
| wall / limit (target <= 1.3) | 1.10 | 1.15 |

The step study (studies/step/study.md: 980 points of ten cells, Magic, tt) counts 2.1 times fewer time points, with the same worst delay and transition errors against a converged reference; here the CPU of the whole characterisation (pin capacitances and the truth tables included, which keep their steps) is 1.65 times lower. The one-process-per-point rows above give each point a deck of its own, so no point has the two points before it that the output-based step is estimated from: their ratio to the batched run grew because the batched points got cheaper, not because a launch got slower.

## Before and after (issue 8), an earlier run under load

| `-jobs 6`, back to back, same load | before (commit 0acf287) | after |
|---|---:|---:|
| wall time, empty cache | 218.0 s | 106.7 s |
| ngspice processes | 50 | 153 |
| CPU of all ngspice processes | 980.8 s | 618.6 s |
| model load CPU per process | 6.25 s | 0.16 s (kit library in the same run: 3.83 s) |
| **wall / limit** | **1.96** | **1.08** |
| peak memory of one ngspice | 95 MB | 57 MB |
| CPU per point, one-per-point (kit library) / batched | 31.5 | 44.8 |
| warm rerun | 1.4 s | 1.9 s |

The "before" column is the previous code (`git archive 0acf287`, its own bench script) run just before the "after" one. Three changes, each measured:

1. **Models.** ngspice reads the includes of every section of a `.lib` file it is given, not only the selected one: the kit's `sky130.lib.spice` cost 4.5-6.4 s CPU a process with no device instantiated, the tt section alone in a file of its own 0.2-0.4 s. `docap::deck::models` (deck.tcl) now writes, from the kit's files, the model section with its includes inlined and only the subcircuits and models the netlist's devices reach (all bins), to `<cache>/models/<sha256 of the text>.lib`; decks load that. The file name is in the deck text, so a change of any model text changes every deck's cache key. A load with an instantiated cell: kit library 5.3-6.2 s, section only 0.30 s, reduced 0.17 s; the measured values are identical (tests/perf.test compares the kit library and the reduced models on the spice.test sample and on the Magic netlist of clkinv_8: 241 and 23 values, all identical to the last digit printed).
2. **Pool.** The ngspice launcher `exec`ed into `/usr/bin/time` with the output redirected, closing the pipe the pool watches at the start of each run: the pool saw an end of file at once and its blocking `close` then waited for that run to end, starting nothing meanwhile. With the shell kept until ngspice ends, the pool's slots were busy 96 % of the wall time (82 % before): same 153 decks, `-jobs 6`, 180.7 s wall before this fix, 133.1 s after (calibration runs under load average 5-7). tests/perf.test checks that short runs start while a long one runs (20 of 20 now, 1 of 20 with the old launcher).
3. **Scheduling.** A pin's points are split into decks of about 5 s estimated CPU (devices x time steps, `measure::Cost`, calibrated on these decks: 0.7-1.3e-5 s per device-step, clkinv_8 0.3e-5), run costliest first; the split depends on the pin's points only (not on `-jobs`), so the cache keys do not change with `-jobs`. Before, fa_1's nine decks of 200 points took 31-36 s CPU each and ended the run.

The one-process-per-point baseline loads the kit's library as peers do; with the reduced models a process per point costs 3.1x the batched CPU.

## The whole library (magic netlist, tt_025C_1v80)

Measured with `DOCAP_JOBS=4 nice -n 10 ./run library -netlist magic` (scripts/library.tcl; costs by `-steps bench`) on this machine shared with other runs (load average 11.1 of 8 cores when the section was written). Costs are read from the cache: each run whose deck names a cell counts for that cell, so a run stopped and restarted counts each deck once.

| figure | value |
|---|---:|
| cells characterised (of 437; needing transients: 396) | 59 |
| wall time of the run (pool of 4) | 7588 s |
| ngspice runs of the characterised cells | 2121 |
| transient points | 47679 |
| CPU of those runs | 11955 s |
| model load CPU per run (median of 3) | 0.17 s |
| **CPU of the transients alone** (runs minus loads) | **11594 s** |
| model-load share | 3.0 % |
| **wall / (transient CPU / 4)** (target <= 1.2) | **2.62** |
| points per second of wall | 6.0 |
| points per CPU second | 4.0 |
| CPU per characterised cell (mean) | 202.6 s |
| warm rerun of the 99 cells the run finished: wall, ngspice started | 18.1 s, 0 |

Projection (CPU per characterised cell x the 396 cells that need transients, the cells not yet run taken at the mean of those that were): one corner 22.3 CPU-hours; 16 corners x 2 netlists 713 CPU-hours, 89.2 hours on this machine's 8 cores alone at a ratio of 1 (the plain netlist has no parasitic capacitors and costs less per point; taken equal here).

Reading these figures: the run was shared with five other processes of its size (load average 14-18 on 8 cores for most of it, the run at nice 10): its pool of 4 got about 1.5 cores on average (11955 s of ngspice CPU in 7588 s), hence the ratio 2.62, which measures the machine's load rather than the scheduler (the same pool scheduling gave 1.14 alone on the machine, above). The wall time adds four runs of one command (the first stopped to change the run order, the second to save refusals, the third stopped by a name clash after 40 s, the fourth stopped at the deadline); the cache made every restart resume where the last one stopped. The warm rerun used the code the run was made with (commit c7615ca; einvn_0, characterised after the disable fix 02f8dc3, left out); it started no ngspice. The mean CPU per cell is pulled up by the cells the run took first (mux4_1 alone 3510 s of the 11955 s: 8 arcs of 8 sensitising vectors each, 10564 points; inv_1 5 s), and sequential cells cost more (700-1500 s each for dfxtp_1, dlxtp_1, dfrtp_1 in /tmp/cache-seq, Magic), so the projection is an order of magnitude, not a plan: on this machine, alone, one corner of the whole library is about 3 hours of wall time at the measured CPU, and 16 corners x 2 netlists about 90 hours (4 days); the plain netlist and the fast corners cost less per point. The library was not run on 2 cores, nor against one process per point (bench/bench.tcl's figures above stand for the latter).

## Warm rerun of the mission cells (issue 12)

The ten mission cells characterised and written (`docap::write_liberty
-view spice`, power view included) on both netlists from a warm cache:
4.26 s in Tcl, 4.37 s wall for the process, 0 ngspice starts, on this
8-core machine while the test suite ran beside it (load 9.5). Before the
changes of issue 12 the same rerun took 15.5 s (model files flattened and
reduced again in every process, the kit's netlist scanned line by line per
cell, the shipped Liberty's cell groups parsed per grid lookup); now the
generated model files are found through an index under the cache, and
netlists and Liberty cell groups are read once per process.

Reproduce: characterise once with `DOCAP_CACHE=/tmp/c`, then time
`tclsh` on a script that runs `docap::kit -netlist spice|magic`,
`docap::cells {a2bb2o_1 mux2i_1 fa_1 ebufn_2 nor3_4 xnor2_1 clkinv_8
o311ai_2 nand2_1 buf_1}`, `docap::write_liberty -view spice -out DIR`, and
prints `docap::ngspice::launches`.

## The 171 combinational cells not reached before

`tclsh scripts/library.tcl -netlist magic -cells {the 171} -out out/more`
(reports/library_rest.md), pool of 8, on this 8-core machine with nothing
else running after its first minutes. 171 cells (166 characterised) took
3191 s wall and 23692 s of ngspice CPU in 8270 processes, 139 s per cell.
wall / (CPU / 8) = 1.08, which meets the issue's 1.2. The CPU includes
the model loads (0.17 s a run, about 6 % here).

## Every corner (cold, one machine shared by several runs)

`./run main -corners all` from an empty cache, pool of 8, on this 8-core
machine. It shared the machine with a three-state library run (pool 3),
two large-drive RC runs (pool 3) and, for its last 40 minutes, a corner
rerun (pool 4), at load 11-12. Counts are `docap::ngspice::usage` as the
run's report prints them (reports/corners.md, first lines):

| figure | plain netlists | Magic netlists |
|---|---:|---:|
| corners written by the run | 15 | 13 |
| ngspice runs the run made | 5641 | 7541 |
| CPU of those runs | 23083 s | 27762 s |
| wall (characterisation, one pool per netlist) | 3608 s | 4150 s |
| wall / (CPU / 8) | 1.25 | 1.20 |

The whole run, both netlists, OpenSTA and Yosys on every library, the path
at every corner and the ngspice chain: 130 min 8 s. The eight pairs the
run could not write were characterised afterwards at HEAD. That took
2642 s wall for 3 plain corners (pool 4) and 2255 s for 5 Magic corners
(pool 5), both beside other runs. The report also prints "results taken
from the cache, whose runs had cost" figures: 5298 results and 22621 s
for plain, 7237 and 27519 s for Magic. No deck of these cells and
corners was in the cache when the run started, so these are results the
run read back from a cache it had filled itself; they are left out here.
Where the second request comes from was not traced. CPU seconds on this shared machine run
higher than on a quiet one: under SMT, two processes on one core each
count their full time.

## Every corner of the mission cells (issue 16)

The ten cells of `./run main` at the eighteen corners (sixteen shipped,
tt at -40 C and 125 C) on both netlists, `./run main -corners all`
(scripts/corners.tcl). The run was made in parts on a machine shared with
the test suite and CI, so its wall time is not a measurement of the
scheduler; the CPU is: every result a run takes from the cache carries
the CPU its ngspice run cost (`docap::ngspice::usage`: cached, cachedcpu),
so the final warm run tells what a cold run costs.

| figure | plain netlists | Magic netlists |
|---|---:|---:|
| ngspice runs a cold run makes | 5856 | 7773 |
| ngspice CPU of a cold run | 32975 s | 39843 s |
| per corner (mean over 18) | 1832 s | 2214 s |
| libraries written | 16 | 13 |
| physical limit on 8 cores (CPU / 8) | 4122 s | 4980 s |
| the last part of the run: pool of 4, wall | 7300 s for 4243 runs | 7514 s for 4464 runs |
| warm rerun of all 36 (both netlists, path in ngspice at three corners included) | 227 s wall, 0 characterisation runs |

Both netlists together: 72818 s of ngspice CPU, 20.2 CPU-hours; on this
machine's 8 cores alone at the 1.14 wall/limit ratio measured above, about
2.9 hours; on 2 cores about 11.5 hours. The cost per point is the same as
at tt (the decks are the same, only models, temperature and supply
differ); slow corners cost more per point (longer transients), ff less.
Reproduce: `DOCAP_CACHE=DIR ./run main -corners all` twice, the second
run's report (reports/corners.md, first lines) gives the cold CPU.
