# docap

Characterisation of sky130A standard cells with ngspice, in Tcl: input-pin
capacitance, NLDM delay tables, logic functions and timing arcs derived from
the transistor netlist, Liberty views that OpenSTA and Yosys read without a
warning, and an account of how far the textbook closed forms (the papers in
`../shared/seeds/`) drift from SPICE.

Every number docap writes comes from its own ngspice runs. The kit's shipped
Liberty is read for its header (units, thresholds, `normalized_driver_waveform`,
nominal conditions) and the grids (`index_1`/`index_2`) of its tables, and
its values serve only as the reference in `compare`.

## Two commands on a fresh machine

```sh
./run main    # the mission's eight cells plus inv_1, nand2_1, buf_1 at tt: Liberty views, paths, Yosys, the kit
./run main -netlists magic_rc   # the same on the default netlist alone (Magic's extraction with wiring resistance)
./run test    # the test suite; last line "N passed, N failed"
./run main -corners all   # the same cells at every PVT corner (reports/corners.md)
./run library -netlist magic   # every cell of the library at tt (reports/library.md)
```

Each installs what is missing first (as root, `apt-get install
--no-install-recommends tcllib tcllib-critcl tclx8.4 gnuplot-nox time`, each
check run as a script file and repeated after the install; while another
apt-get or dpkg holds the dpkg lock it waits, up to 10 minutes: tried by
holding the dpkg and apt list locks from another process for 15 s, not in
CI). ngspice 45, OpenSTA (`sta`), `yosys` and `magic`
come with the machine image and the kit is expected under `$PDK_ROOT`
(default `/opt/pdk`). CI (`.ci/run`) runs `./run test` with an empty cache.
`./run test` runs the test files as separate processes, as many at once as
the cores it may use (`nproc`; `./run test -files N`), each file's output
printed whole when it ends.
All named Debian packages were served; `tcllib-critcl` is added for the C
sha256 (pure-Tcl sha256 is ~400x slower on a deck), `tclx8.4` (TclX) for
the signal trap that ends docap's ngspice runs on SIGINT/SIGTERM.
`./run release TAG` tags a release, and refuses while `GAPS.md` lists an
unmet figure.

`./run main` writes to `out/` (ignored by git): `out/lib/*.lib`, and
`out/reports/` (comparison reports and histograms). The committed copies of
the reports are under `reports/`, a small Liberty sample under `samples/`.

## What is written: the accuracy gates

The specification's accuracy gates, written once in
`lib/docap/checks/qualify.tcl`:
- (a) against the kit's shipped tables at the same corner: median |error|
  at most 10 % on Magic-extracted netlists (C and C+R), at most 25 % on
  plain netlists, per cell and per class (pin capacitance, delay,
  transition, and the constraint tables of sequential cells), and across
  the library;
- (b) against direct transistor-level runs: worst |error| at most 5 % at
  points the tables never held;
- (c) whole timed paths: worst |error| at most 10 %.

`write_liberty` (one corner or `-corners`) and `./run library` judge every
characterised cell by (a) before writing: a cell that misses in any class
is left out of the file whole (never one arc of it), and the file's header
comment lists it with its medians; the call prints it, and
`docap::qualify::leftout` returns it. A corner none of whose cells meets
(a) is not written. A corner without shipped tables (tt_n40C_1v80,
tt_125C_1v80) is written whole, its header saying (a) was not applied. CI
fails on any miss of (a) or (c) in what it writes; `GAPS.md` holds no
accuracy gate, only the cells left out (`out/<lib>/<netlist>/<corner>/<cell>`,
made by `scripts/gaps_out.tcl`), (b)'s rows until the written grid meets
it, and the targets (power, constraint picoseconds, windows) that are not
met.

Which views are gated: gate (a) applies to the spice view alone, the
library docap offers for sign-off and what `write_liberty` writes without
`-view`. The closed-form views (`-view overlap`, `junction`, `sqlaw`,
`idsat`) are the specification's study views: each is written with every
characterised cell, its header lists each cell's class medians against
the kit, and those errors are reported, not gated
(`docap::qualify::study`); no command writes one by default. `./run main`
times `tests/cases/path5s.v` under each closed-form view and under each
netlist's spice view that holds its five cells, every arrival beside the
same chain simulated by ngspice (`out/reports/paths.md`; in CI,
`tests/path.test` path-7 for the views).

Yosys maps `tests/cases/adder4.v` with every library `./run main` and
`./run main -corners` write, and `tests/cases/alu16.v` with the one
`./run library` writes; a library it cannot map fails the run, the message
naming what the library lacks and the gate (a) errors that left those
cells out (`docap::sta::mapcheck`). Yosys's `abc` runs ABC's `&nf`
mapper, which needs a one-input inverter and a one-input buffer: without
either it ends on signal 11 ("ABC failed with status B"), with the kit's
own Liberty cut down to the same cells as with docap's. In CI,
`tests/spice.test` maps the sample's libraries (every characterised cell,
the library `write_liberty` writes, the four closed-form views) and copies
with the inverter or the buffer taken out, which must fail naming it; the
libraries other tests write to test one concern (a cell or two) are not
mapped, as they hold no inverter, buffer and NAND2 together.

Of the eleven cells of `./run main`, gate (a) lets all 11 into the library
of the default netlist (magic_rc) at tt on the kit's grid, 6 into the
C-only Magic one and 6 into the plain one (the run below). Over the sixteen
shipped corners on the default netlist (every other grid point), of the ten
cells without inv_1, `tclsh scripts/qualified.tcl` at e5fddb0 lets in 140
of 160 cell-corners (`reports/qualified.md`: the table and the cells left
out there, each left-out cell a row of `GAPS.md`); at cc137e7, before the
wiring resistance inside the cells, 141, against 92 on the C-only Magic
netlist.

## As a package

```tcl
# tclsh, from a checkout:  TCLLIBPATH=$PWD/lib tclsh   (or lappend auto_path $PWD/lib)
package require docap
docap::kit -pdk sky130A -lib sky130_fd_sc_hd -corner tt   ;# -netlist magic_rc (default), magic or spice
docap::cells {fa_1 mux2i_1 ebufn_2}
docap::pincap mux2i_1 S -edge rise -method {spice overlap junction}
docap::delay fa_1 CIN COUT -method {spice sqlaw idsat}      ;# -slew -load, or -table 1
docap::delay dfxtp_1 CLK Q                                  ;# a flip-flop's clock-to-Q, docap::seq's runs
docap::arcs ebufn_2 ; docap::function ebufn_2 Z
docap::write_liberty -view spice -out out/lib               ;# also overlap junction sqlaw idsat
docap::write_liberty -view spice -grid dense -out out/dense ;# the kit's grid plus every interval's midpoint
docap::write_liberty -view spice -grid auto -out out/auto   ;# refined until fresh runs at every cell centre meet 5 %
docap::write_liberty -view spice -grid sample -out out/s    ;# every other point of the kit's grid (3x3), a quick look
docap::write_liberty -corners all -out out/corners        ;# every PVT corner, one pool; dict corner -> path
docap::compare -libs [glob out/lib/*.lib] -hist out/hist -report out/compare.md
```

`bin/docap` is the command-line front: `bin/docap script.tcl`, or
`bin/docap -netlist magic pincap mux2i_1 S -method spice`,
`bin/docap delay fa_1 CIN COUT`, `bin/docap arcs xnor2_1`.

Options of `docap::kit`: `-pdk -lib -corner` (tt, or a full corner such as
`ss_n40C_1v60`; a process corner without a shipped Liberty needs `-temp` and
`-vdd`), `-netlist magic_rc|magic|spice` (default `magic_rc`, see "The default
netlist" below), `-models continuous|discrete` (the
kit's model set, see "Model sets" below), `-temp -vdd -pdk_root -jobs` (pool size,
default `nproc`). Bad input (unknown pdk, lib, corner, cell, pin, method,
netlist; a missing kit file; ngspice absent; a temperature or supply out of
range, NaN or Inf, given as an option or carried by a corner name such as
`tt_025C_7v00`; a bad `-slew`, `-load`, `-window`, `-print`, `-table`; an
`-out` whose Liberty name is a folder) is an error that names the option
or what was looked for, before any run; unknown cells list near names, and
a cell named twice is selected once. Opening another kit (another root,
library, temperature or supply, or a kit file changed) drops what the
process kept of the previous one: a reopened kit writes what a fresh
process writes. `docap::delay` and `docap::pincap` on a flip-flop or latch
measure through docap::seq (clock to output, async pins, a latch's D to
Q); setup and hold are constraints, written by `write_liberty`.

**Corners** (`corners.tcl`). A full corner name, shipped or not, gives the
model library's section (`tt`, `ss`, `ff`, ...) and the temperature and
supply of the name (`-temp`/`-vdd` that contradict it are an error). A
shipped corner takes the header, thresholds, grids and
`normalized_driver_waveform` of its own Liberty; one without (such as
`tt_n40C_1v80`, `tt_125C_1v80`, or `-corner tt -temp 0 -vdd 1.7`) those of
the nearest shipped corner of its section (nearest supply, then
temperature), said in the written file's comment, and `docap::compare`
refuses it (no tables of its own). `docap::write_liberty -corners {...}`
(`all` = the sixteen shipped corners of sky130_fd_sc_hd plus tt at -40 °C
and 125 °C; `shipped`; `extra`; or names) characterises every corner in
coroutines whose decks go to one ngspice pool together, and writes one
Liberty per corner (`docap_sky130_fd_sc_hd__ss_n40C_1v60_spice_magic.lib`)
with its `operating_conditions` and `nom_*`. `./run main -corners all`
(scripts/corners.tcl) does it for the mission cells (with nand2_1, buf_1
and inv_1) on the three netlists (magic_rc, magic, spice; a library Yosys
cannot map fails the run, as in `./run main`), has
OpenSTA and Yosys read each file, compares each shipped corner with its own
tables (gate (a): each file holds the cells that meet 25 % plain / 10 %
Magic, and the library's medians must meet it too), reports derating against
tt_025C_1v80 and the temperature dependence, times `tests/cases/path5s.v`
at every corner in one OpenSTA run (`define_corners`,
`templates/sta_corners.tcl`) beside the kit's own Liberty files, and
simulates the path in ngspice at ss_n40C_1v60, tt and ff_n40C_1v95
(`reports/corners.md`). **All eighteen corners are written on both
netlists, 36 libraries**, each read by OpenSTA with no warning and mapped
by Yosys. The first whole run (continuous set, the kit's grid: 5641 and
7541 ngspice runs, 23083 s and 27762 s of CPU, pool 8 on a shared
machine) needed three fixes to write every pair: leakage read at the 0 V
sources (four Magic corners had read a negative power); the enable pull
released at the edge (ss_n40C_1v28's ebufn_2 never reached 80 % against
it); and the abort guard catching a transient paused at its first step.

With the discrete set, the default (`tclsh scripts/corners.tcl -models
discrete -grid sample`: the kit's grid at every other point, 9 of 49
points a table, whose medians track the whole grid's within 1 point,
reports/models.md), every shipped corner meets the Magic delay gate
(5.7-9.9 %) and all but six the transition gate (the ss corners at
1.60 V and below, 10.2-13.3 %, where the ss pull-up is slow against the
kit, reports/models_sspfet.md; ff_100C_1v95, 10.6 %); capacitance stays
within 7.1 %. The plain netlists meet 25 % everywhere but ss_n40C_1v28's
transition (26.1 %). For path5s in OpenSTA, ss/tt at ss_n40C_1v60 is
2.43 (Magic) against the kit's 2.30, ff/tt at ff_n40C_1v95 0.606 against
0.628 (continuous set: 1.87 plain, and 0.73 Magic against 0.63). OpenSTA
under our corner libraries (the path's cells on the kit's grid) against
the ngspice chain of the same path: worst 4.4 % at ss_n40C_1v60, 4.6 % at
ff_n40C_1v95, 5.0 % at tt.
Delays fall with temperature at tt 1.80 V (temperature inversion).
`tests/corners.test` (ss_n40C_1v60
and ff_n40C_1v95, nand2_1 buf_1 inv_1 ebufn_2, both netlists, fresh):
187 s wall, 345 s CPU with two ngspice processes.

## Model sets

The kit has two model libraries with the same sections (tt, ss, ff, sf,
fs): `libs.tech/combined/sky130.lib.spice`, the *continuous* set (one BSIM4
card a device; its corners move `delvto` and the length and width
offsets only: the lines that would move oxide thickness, mobility and
saturation velocity are commented out), and `libs.tech/ngspice/sky130.lib.spice`,
the *discrete* set (micro-binned cards refitted per corner: 180 bins of
`nfet_01v8`, 198 of `pfet_01v8_hvt`, `toxe` moving with the corner).
`docap::kit -models continuous|discrete` chooses; the set is in the kit
dict, in every memo and result key and, through the model file's hash, in
every deck's cache key; the Liberty header names set, file and section.

**The default is discrete**, chosen by `reports/models.md` (`tclsh
scripts/models.tcl`: both sets, both netlists, the mission cells at every
corner on the kit's grid at every other point): with Magic netlists the
discrete set meets the 10 % delay median at 16 of the 16 shipped corners
and the transition median at 10 (continuous: 3 and 4); its ff corners
track the kit's ff/tt delay ratio within 3 % where the continuous ff is
12–18 % too slow, its ss corners within 7 % on falling arcs where the
continuous ss is 15–23 % too fast (Magic netlists). At tt both are close (Magic delay
median 6.1 % discrete, 6.7 % continuous; transition 8.5 % and 7.6 %).
What the discrete set leaves: the ss pull-up (`pfet_01v8_hvt`) is slow
against the kit's ss tables, most at low supply (rise transition +12 % at
ss_n40C_1v60, +32 % at ss_n40C_1v28 in the ratio view), and no model
section, temperature or supply reading removes it at more than one corner
(`reports/models_sspfet.md`); its falling transitions are 10–12 % fast at
every corner, tt included. Gate (a) now leaves out the cells these make
miss at a corner (`reports/qualified.md`, GAPS.md `out/` rows).
The discrete set's ss section, reduced to a cell's devices with all their
bins but every parameter kept (the reducer of commit 9147ba5), loaded in
3.2 s a process: its 381 `.param` statements define some 11,800 names,
most of other devices. docap's reduced text now keeps the 26 statements
the kept devices' text names and loads in 0.17 s, measuring the same
values (`tests/perf.test` perf-1.2, perf-1.3); the kit's library file
itself, every device of the section, takes 24.4 s (continuous: 6.4 s,
reduced 0.05 s; reports/models.md, "What loading a set costs"). Reports made before commit
1eedac6 were measured with the continuous set, the only one then; each
names its commit.

## How it measures

- **Engine** (`ngspice.tcl`, `cache.tcl`): a pool of at most `nproc`
  `ngspice -b` processes (Tcl `open |` + `fileevent`); `.spiceinit` sets
  `num_threads=1` and `ngbehavior=hsa`. Every deck echoes `DOCAP_END` last:
  a log without it (a crash, a kill, a full disk, an empty or truncated
  log, garbage with exit status 0) is never cached; the run is tried once
  more, then fails with an error naming the deck and the cause. A log
  with the marker is stored only when every value its deck echoes is in
  it and is a finite number that is not the `-1e30` sentinel a failed
  `.measure` leaves (`Complete`); a value a caller refuses later (not
  physically possible: a delay beyond the simulated window, a transition
  not above zero, a charge of the wrong sign) takes the run out of the
  cache. Either way the error names the measure, the point (cell, pin,
  edge, slew, load) and the deck, and a clean rerun simulates it again.
  Each run has a CPU-time limit (`ulimit -t`): 50 times the deck's own
  estimate of its CPU seconds (its transients' device-steps, a `* docap
  cost:` line), at least 600 s; a stuck ngspice ends there and is an
  error naming the deck. ngspice's own fatal errors (a `.subckt` without
  `.ends`) are shown and not retried. A non-convergence message that
  ngspice kept from an earlier point's gmin stepping and prints at a
  later stop, where the run then ends as every pause does ("tran
  simulation interrupted"), is read as the pause it is (o2111a_1 D1 on
  the Magic netlist: the point's values equal the same point alone in a
  deck, `tests/faults.test`); an analysis that really fails ends
  "simulation(s) aborted" and stays an error. A transient ngspice aborts
  ("Timestep too small") is caught in the deck (ended before `tstop`,
  stop condition unmet) and run again on a 10 % smaller step. Cache:
  `out/cache/` (or `$DOCAP_CACHE`), keyed by the sha256 of the deck text
  with each included file's path replaced by the hash of its content and
  the cache's own path by a token, plus the whole of `ngspice --version`
  and the `.spiceinit` text: a moved or copied cache is reused whole. Each
  run works in a scratch folder and moves its log into place by rename,
  so two docap processes can share one cache; a scratch folder is swept
  only when its owner's lock (`flock` on `owners/<token>` under the
  cache, held for the owner's life) is free, so a live run of another PID
  namespace keeps its folder (and likewise a temporary Liberty: a later
  write removes one only when its writer's lock is free). A full disk while storing or retrying is an
  error naming the deck and the disk; the pool always ends. Every process
  of a run is started under `setpriv --pdeathsig`, and SIGINT/SIGTERM end
  each run's whole process tree and remove its scratch folder and
  temporary files (`tests/engine.test` and `tests/faults.test` plant each
  fault with a wrapper ngspice). One failing cell fails alone: the others
  are written, the file's header lists the failed cell with its cause,
  and the call ends in an error naming its pin, edge, slew and load.
  Models: the kit's `sky130.lib.spice` section for the
  corner, its includes inlined and reduced to the subcircuits and models
  the netlist uses (all bins kept), written under the cache by its sha256
  (`deck::models`, found again through an index checked against every
  flattened file): ngspice reads every section's includes of the full
  library, 3.8–6 s CPU a process, against 0.16 s. `tests/perf.test` checks
  that both give the same values.
- **Scheduling**: a pin's points (capacitance and delay share them) are split
  into decks of about 5 s estimated CPU, costliest first; the pool keeps every
  slot busy (`reports/bench.md`).
- **Decks** are templates under `templates/` (`head.sp`, `truth.sp`,
  `tran.sp`, `modelcard.sp`, …) filled by `deck.tcl`. One ngspice load serves
  many points: a `.control` block `alter`s the PWL ramp, the side inputs and
  the load, reruns `tran`, measures and `destroy`s the plot; a crossing past
  `tstop` reruns that point with `tstop` ×4 (at most 3 times), then fails.
- **Arcs** (`arcs.tcl`): one DC deck per cell visits every input vector, with
  each output pulled by 1 MΩ to 0 V and then to Vdd: a driven output stays at
  its rail, a high-impedance one follows the pull. Functions are minimised by
  Quine–McCluskey; unateness and every sensitising vector come from the truth
  table; a node that floats for data-dependent vectors (a broken pull-up) is
  an error naming the vector. A three-state enable pin gets both arcs,
  `three_state_enable` and `three_state_disable`, with the sense of its
  polarity (einvp's TE: positive/negative_unate; TE_B: the reverse).
- **Cells refused** (`topology.tcl`, checked by `docap::cells`,
  `characterise` and `arcs`): a cell with no signal pins (tap, decap, fill)
  is `physical-only cell (no signal pins): not simulated`. A cell with a
  feedback loop in its transistor graph (channel-connected components, one
  driving another's gate, strongly connected) is simulated with one node of
  each loop held by `.ic` at 0 V and at Vdd then released, at every input
  vector; an output that ends at different rails keeps its previous value:
  `sequential cell (output holds state): not supported yet`, naming the
  vector. xor3/xnor3/fah have loops that forget and are characterised
  (`tests/cells.test`); latches, flip-flops and clock gates are routed to
  the sequential characterisation instead (below).
- **The whole library** (`library*.tcl`, `./run library`, `docap::cells
  all`): every cell of the kit's netlist ends in one class, decided from
  its netlist and our runs: characterised (combinational, or sequential
  through `docap::seq`); physical-only (no signal pin, or a pin wired to a
  diode only: area and pg_pins written, the antenna diode's capacitance
  measured by a charge run with its geometry converted from the kit's
  picometre units); constant (conb_1: `function : "1"`/`"0"` from DC runs);
  or refused with the missing capability (a second supply: level shifters,
  keep-alive cells; a macro of cells; an input that drives no output), each
  a row in GAPS.md. The capability rule is one function
  (`docap::library::capable`), read from the netlist before any run, and
  every entry point applies it with the same message (`docap::cells`,
  `docap::characterise -cells`, `docap::write_liberty -cells` with or
  without `-corners`, the measures through `topology::check`): "docap:
  lpflow_lsbuf_lh_hl_isowell_tap_1 refused: a second input supply
  (VPWRIN): level shifters not supported" (`tests/inputs.test`
  inputs-15.*, `tests/library.test` library-1.7). A cell whose
  characterisation fails is refused with its error and nothing of it
  written; the rest go on (a batch that fails runs
  again cell by cell from the cache). Cells run in pooled batches, the
  issue's misses first then one cell of each family in turn; each cell's
  result is saved when its batch ends (`-steps collect` reports a run
  stopped early). Progress: one updating line on a terminal (cells done,
  ngspice runs, transients, elapsed, remaining), a line per cell otherwise.
  `reports/library.md` / `.csv`: per family and per cell against the kit;
  costs in `reports/bench.md`. Three runs made them: the whole-library run
  (175 cells characterised before it stopped), a run of the 171
  combinational cells it had not reached (`reports/library_rest.md`: 166
  characterised, the five o2111 cells failed on a stale non-convergence
  message), and those five again once the engine read that message as the
  pause it is (`reports/library_o2111.md`: all five characterised, cap
  3.3 %, delay 6.6 %, slew 8.4 % median). Together 346 of 437 cells are
  characterised. The 69 sequential cells are not reached.
- **Sequential cells** (`seq*.tcl`, `reports/sequential.md`): the function
  from a transient walk (one pin toggled per step, outputs sampled; the
  1.5 ns step doubled while an output crosses Vdd/2 later than half a
  step, as at ss_n40C_1v60, `seq_walk.tcl`): the
  clock and its edge, latch enable, async clear/preset and what both do,
  next_state over the pins and IQ, a clock gate; written as `ff`/`latch`
  groups (`clock_gating_integrated_cell` for dlclkp). Clock-to-Q, latch
  D->Q and clear/preset tables on the kit's 7x7 grids; setup, hold,
  recovery, removal and min_pulse_width on its 3x3 constraint grids, each
  the smallest skew within the kit's `violation_delay_degrade_pct` (10 %
  clock-to-Q push-out), by bisection to 0.5 ps inside one ngspice process.
  Every wait of a stimulus is a multiple of the cell's own clock-to-Q at
  the corner and every bracket follows from the ramps of the kit's driver
  waveform (`seq_time.tcl`), so the points are placed at every corner
  (ss_n40C_1v60: slews to 5 ns). Each entry is the worst over the
  histories that matter: every side vector and a short clock phase before
  the capturing edge (setup, hold), IQ 0 and 1 before the async assert
  (recovery, removal), the clock at either level at the async edge
  (clear, preset) (`reports/seq_history.md`, `tests/seq_history.test`),
  a clock gate's enable at its old level from the start or set to it
  shortly before, the latch never clocked or closed once by a clock
  pulse holding that level, and a latch's setup also from the latch
  open since the start and closed once (`reports/clockgate.md`,
  `tests/clockgate.test`: written setups checked at the value and
  +-5 ps from every history by an independent deck,
  `templates/setup_check.sp`).
  A latch's recovery and removal are taken against its closing edge, the
  latch opened while the async pin is asserted. `scripts/seq_place.tcl
  -cells sequential` places every constraint point of every sequential
  cell at a corner, and `scripts/seq_ends.tcl` simulates both ends of
  their brackets (each prints its counts; no committed report holds them).
- **What the kit marks beyond functions** (`reports/seq_kit.md`,
  `tests/seq_kit.test`), each from the netlist and our runs: the tie cell
  conb_1 goes through `docap::cells`, `characterise`, `write_liberty`
  (every view) and `-corners` as through the whole-library run (one path,
  `docap::library::constcell`: `function : "1"`/`"0"` from a DC run, no
  timing), and OpenSTA times its outputs as constants
  (`tests/cases/tie2.v`). Its `cell_leakage_power` (no `leakage_power`
  group, the kit's form) is docap::power::leakage's DC run with the
  outputs at their levels: 0 on both netlists, which hold two poly
  resistors and no junction (every source within 1e-16 A); the kit's
  0.00324 nW is Vdd^2 x 1e-12 S at every -40 C corner
  (GAPS `leakage/conb_1/*`). Isolation cells (`char/isolation.tcl`): the
  enable is the netlist's port SLEEP (active high) or SLEEP_B (active low)
  -- lpflow_inputiso0p_1's devices are and2b_1's, so nothing else tells
  them apart -- confirmed by the truth table (its active level forces
  every output to one constant) or the latch's function
  (lpflow_inputisolatch_1); written `is_isolation_cell`,
  `isolation_cell_enable_pin`, `isolation_cell_data_pin`. Yosys's ABC does
  not read them: with the kit's own Liberty as with ours it maps `a & !b`
  onto lpflow_inputiso0p_1 (`abc -dont_use` keeps such cells out). A clock
  gate whose latch takes the OR of two pins (sdlclkp: GATE|SCE) is
  `latch_posedge_precontrol`, the pin named SCE (the kit's scan enable;
  the function is symmetric) its `clock_gate_test_pin`. A cell with a
  clear and a preset (dfbbn, dfbbp, sdfbbn, sdfbbp; `char/seq_nonseq.tcl`)
  gets `non_seq_setup_rising`/`non_seq_hold_rising` between them (the pin
  released last decides the state; the same criterion as the other
  constraints) and its secondary clear/preset tables (one pin released
  while the other holds: dfbbn_1 SET_B->Q `cell_fall`).
- **Tables** (`measure.tcl`): the related pin is driven by the kit's
  `normalized_driver_waveform`, delays at the header's 50 % thresholds,
  transitions 20–80 % divided by `slew_derate_from_library`, on the kit's
  grid for that pin. Every sensitising vector is simulated; the plain timing
  group holds the entry-wise worst, and where a pin pair has more than one
  vector each gets a conditional group of its own (`when : "!B"`,
  `sdf_cond : "B==1'b0"`) beside it. Step control: maximum step = input ramp
  / 50 within [0.5 ps, 2 ps]; a driven edge's delay point with two points
  of its table row before it in its deck takes instead the output
  transition extrapolated from those two (linear in the load) / 100, never
  below the ramp's step, at most 100 ps (`docap::measure::tmaxout`):
  2.1 times fewer time points than the ramp's step alone, with the same
  worst delay and transition errors (0.072 %, 0.75 %) against a 0.1 ps,
  reltol 1e-5 reference on 980 points of ten cells
  (`studies/step/study.md`, which also gives its energy and a delay cell
  at ss where it is 0.26 % off). A delay
  point with a driven output edge stops once its output (and every other
  driven output of the cell) is within 0.2 % of its rail and its input ramp
  is over (`stop when`; the energy window of the power view, below);
  three-state enable points stop past 95 % of the swing, not before 0.5 ns
  past the ramp; a disable (release) point runs 0.5 ns past its ramp.
- **Three-state**: `three_state_enable` from Z (held at the opposite rail by a
  100 kΩ pull until the enabling edge starts, then released: the output is
  left to its driver and its load) to a driven level at 50 %, its
  transition between the header's thresholds (with the pull kept through
  the edge, ebufn_2 at ss_n40C_1v28 never reached 80 %, and the small
  three-state cells' enable transitions sat 8-37 % off the kit's at tt;
  released, 1-15 %, measured with the continuous set at commit 0bf87bc;
  the five cells' enable arcs now: reports/three_state.md). `three_state_disable` is the
  time the driver takes to let go, not the bench's R·C: the output is held
  at half the supply by a source (through 0.01 Ω), and the delay runs from
  the enable input's threshold to the last time the current the driver
  pushes into that source falls past 7.5 % of its value before the edge
  (`cell_rise` 0 to Z, `cell_fall` 1 to Z). The held output carries no
  current into its load, so a row is one run per slew written at every
  load, flat as the kit's rows are (the kit's own rows move by 0.3-5 ps,
  ebufn_2's cell_fall by 43 ps at its smallest load only). Held level and
  fraction were chosen by measurement
  (`studies/three_state_release/study.md`): of held levels 0.25-1 of the
  supply and fractions 5-15 %, this pair gave the smallest worst per-table
  median on ebufn_1, ebufn_2, ebufn_8, einvp_1 and einvn_1 (Magic, tt), so
  those five cells were tuned on; below about 10 % the current of a
  pull-up released first (ebufn, einvn) falls slowly as the node inside
  its stack empties, and neighbouring fractions move those tables by
  several points. The disable transitions are written as scalar 0 (a
  disabled output drives nothing). Before commit cb50838 the disable delay was
  a 10 % move of the output under a 100 kΩ pull, which grew ninefold with
  the load (ebufn_2 231 % and 277 % from the kit: the bench, not the
  cell). **Load index**: a timing
  tool adds every pin's `capacitance` on a net, the driving three-state
  pin's included, and the kit's three-state tables follow that (their
  load index is the external load plus the Z pin's capacitance: ebufn_2
  0.0005 + 0.002754 = 0.0032537 pF). docap does the same with its own
  numbers (`char/zload.tcl`): the load axis of a three-state output is the
  kit's external loads (its power tables' index) plus our measured
  disabled-output capacitance C_Z, each point runs at the external load,
  C_Z is written as the pin's `capacitance` in every view, and `compare`
  matches ours and the kit's at equal external load. The output's
  `internal_power` tables take the same index (the kit indexes them by the
  external load alone): OpenSTA looks both kinds up at the net's
  capacitance with every pin's `capacitance` and counts the same for the
  net's switching power (`tests/three_state.test` ts-5.2 reads a table
  whose values equal its index), so the energy of a point is its supply
  energy less 1/2 (external + C_Z) Vdd². Before, the index was
  simulated as the external load: einv/ebufn delays 15-36 % and
  transitions up to 40 % high (reports/library_notes.md).
- **Pin capacitance**: the charge drawn from the driving source over the
  input ramp, divided by the swing, rise and fall apart; once with the output
  held (a side vector for which the pin moves no output) and once switching (a
  sensitising vector, output loaded); the Miller part is their difference.
  See `reports/pincap.md` for the measurement that chose the window and slew.
- **Power** (`power*.tcl`, `reports/power.md`): every delay and charge run
  also integrates the current of the supplies at Vdd (VPWR and the n-well
  VPB). `internal_power` of an output arc = that energy over the whole run
  minus 1/2 C_load Vdd^2 (the switching energy OpenSTA adds for the output
  net; fall_power is therefore about -1/2 C Vdd^2 at large loads, as in the
  kit; C_load is the table's load index, on a three-state output the
  external load plus C_Z); three-state points also lose the energy of their 100 kΩ pull while
  the output is driven. Per related pin, a plain group (the mean over the
  side vectors: OpenSTA weighs one pin's groups alike) and, where a pin pair
  has several vectors, one group per vector under `when`; an edge that
  moves k outputs (fa_1's A) gives each output's table 1/k of the energy
  (OpenSTA adds every output's). Input pins: the
  supply energy of an edge that moves no output, one group per such (held)
  vector under `when`, nothing subtracted (OpenSTA weighs it by the vector's
  probability, so no edge is counted twice). Units: energy in
  capacitive_load_unit x voltage_unit^2 (1 pJ), leakage in the header's
  `leakage_power_unit` (1 nW). Leakage per input state: Vdd x the DC
  current the supplies deliver, from operating points
  (`templates/leakage.sp`, abstol 1e-16; every state solved at gmin 1e-13
  and 1e-14 and extrapolated to gmin 0 inside ngspice, the current being
  linear in gmin: at 1e-15 some Magic netlists at -40 C found no
  operating point; a non-converged point is an error). The current is
  read where the solver resolves it, at the sources at 0 V (ground,
  p-well, inputs and output holds at 0 V, less what the holds at Vdd
  deliver), which by Kirchhoff's law is what VPWR and VPB deliver; at the
  supplies themselves it carries the rounding of the pfets' body
  resistors at Vdd (2e-16 to 4e-16 A, which made cold slow corners read
  a negative leakage and refused them). The supplies' reading is kept as
  a check: within 10 % plus the solve's resolution at Vdd, 2 x 4 ulp(Vdd)
  across the body networks (five 50 ohm resistors) of the devices on the
  supplies, x 11/9 for the extrapolation (4.3e-15 A for o311ai_4's 20
  pfets, 2.2e-16 A for one); the sum of the sources' currents does not
  move with gmin, abstol or reltol, and measured at most 4.08 ulp(Vdd) x
  that conductance beyond 10 % over 308 cells at five corners
  (`studies/leakage_balance/study.md`; the fixed 1e-15 A it replaces
  refused 11 cells of drive 4 and more at ss_n40C_1v60 on the Magic
  netlist, o311ai_4 among them). A deck that misses
  it runs again at gmin 1e-12 and 1e-13, then fails naming the deck and
  every source's current; a planted 10 fA leak path to node 0 is caught
  (`tests/power.test` power-6.4). A disabled three-state
  output is held at 0 V and at Vdd in turn through 1 kΩ (mean kept); `cell_leakage_power` is
  the mean over the states, the kit's convention. `max_transition` on every
  pin is the header's `default_max_transition`; `max_capacitance` is the
  load where our own worst output transition (over arcs, vectors and slews)
  reaches it, interpolated in our tables and confirmed by a fresh run. A
  three-state output's `capacitance` is measured as an input's, driving the
  disabled output. The closed-form views carry no power view.
- **Power of sequential cells** (`seq_power*.tcl`, `seq_leak.tcl`,
  `reports/seq_power.md`): the same units and supplies, in OpenSTA's sums
  (an input pin's plain group x its toggle density; an output's group
  related to P x the output's toggle density). Every input pin has one
  plain `internal_power` group: the mean supply energy of its edge over the
  vectors where it moves no output, on the slews of its grid. The clock's
  vectors have next_state = IQ (D = Q, both Q levels). A data, scan or
  enable pin's vectors have the clock at its idle level: a flip-flop's
  master latch open, a latch closed, a clock gate's latch open. An async
  pin's are its deassert and its assert where the output already holds
  the value. An output's group related to P is the increment of the event
  that moves it (clock edge, async assert, a latch's data or opening edge,
  a clock gate's CLK). It is the event's supply energy on the timing
  tables' own delay points, less P's plain energy of that edge at that
  slew, less 1/2 C Vdd^2, shared by the outputs the event moves. A clock
  edge that moves Q is then CLK's group plus Q's increment.
  Why the idle level for data pins: dfxtp_1's D costs 13.0/17.2 fJ with
  CLK low, where the master latch follows it, and -0.5/5.4 fJ with CLK
  high, where the master flips only at CLK's next fall. The flip happens
  once per captured data toggle, whichever level the data changed at.
  An independent clock train (own deck, `templates/seq_power_check.sp`)
  is off the tables' sum by -1.0 % (D at CLK low) and -2.7 % (D at CLK
  high) with the idle level. With the mean over every vector it is off by
  -7.7 % and -9.3 %; with CLK high alone (the level the kit's D tables
  match) by -14.4 % and -16.0 %.
  Leakage per reachable state: a bistable state cannot be set by an
  operating point, so each is loaded by the cell's own inputs. The
  transient then runs on to 1 s with a free step and Gear integration
  (trapezoidal steps ring at uA). The sources are read at the end, at
  gmin 1e-13 and 1e-14, and extrapolated to 0. On combinational cells this
  equals the operating points within 0.0003 % (nand2_1, a2bb2o_1, fa_1,
  tt); at 1 ms it was 0.43 % off, at 10 ms 0.018 %. The only larger
  difference found is clkinv_8 !A at ss_n40C_1v40: 1.6e-18 W, 3.8 %, a
  current below abstol, where the operating points' own two gmin pairs
  differ by 0.55 %. `when` names the inputs and the stored state through
  the outputs, the kit's form (dfxtp_1's 8, dfrtp_1's 12, dfbbn_1's 20
  states with Q and Q_N, dlclkp_1's GCLK). max_transition and
  max_capacitance are set as for combinational outputs, each confirmed by
  a fresh run. Against the kit (eight cells, Magic, tt): clock pins 3.9 %,
  output increments 4.3 %, async pins 18.5 % (dfstp_1's SET_B) median;
  data pins and leakage miss (GAPS.md seq-power/data, seq-power/leakage).
  `tests/seq_power.test` (dfxtp_1 on three slews and loads, dfrtp_1
  whole): 219 s wall on 2 cores with an empty cache; with
  `sequential.test`, which shares dfrtp_1's runs, 394 s for both.
  A clocked design (`docap::power::design`, `tests/design_power.test`,
  `reports/design_power.md`): tests/cases/counter4_hd.v (four dfrtp_1
  and their next-state logic) as one ngspice netlist at 250 MHz against
  OpenSTA's report_power with every net annotated with the activity that
  run gave it: docap's Liberty +2.2 % for the design, +2.3 % for the
  flip-flops; the kit's Liberty -10.8 % and -14.0 %. The flow's gcd
  flip-flops (dfxtp_1, dfxtp_4, edfxtp_1) and conb_1 at tt_025C_1v80,
  ss_n40C_1v60 and ff_n40C_1v95 (`scripts/seq_corners.tcl`,
  `reports/seq_corners.md`): every cell written at every corner, each
  file read by OpenSTA with no warning and by Yosys; clock-to-Q median
  3.4 % (tt), 11.7 % (ss), 15.6 % (ff) against the kit's tables (the
  continuous set, commit 9d95c27; with the discrete set the sequential
  sample's clock-to-Q median is 2.9 % at tt, reports/models.md).
- **Closed forms** (`analytic.tcl`, `fit.tcl`): model-card values per device
  as ngspice evaluates them (`show`/`showmod`), `overlap` and `junction`
  capacitance, `sqlaw` (with an r_o variant) and `idsat` delay with n fitted
  to our own runs; fingers in parallel with a path device add their beta.
  `junction` = overlap + junctions of diffusions on the pin's own node (none
  on hd input pins, so it equals overlap there; `-drains 1` gives the other
  reading). See `reports/analytic.md`; the square-law circuit is also played
  back in ngspice against the cell (`reports/playback.md`).
- **Magic** (`magic.tcl`): `-netlist magic` extracts the cell from the kit's
  `mag/` view in batch (C-only parasitics, `ext2spice lvs`, `cthresh 0`,
  `scale off`, `subcircuit top on`) in a cache folder of ours, checks the port
  order and devices against the plain netlist, and never writes into the kit.
  Two kinds of element that carry no current are dropped from Magic's
  netlist, with a comment in the file saying which. The first is a node
  that only zero-valued capacitors touch (probe_p_8's metal-5 pad): left
  in, it makes the DC matrix singular. The second is a resistor or
  capacitor whose two ends are one node (probe_p_8's `R0 X X`): through
  it, ngspice's `res_generic_m5` model let 5.86 pA out of the circuit.
  No mission cell has either.
- **Magic with wiring resistance** (`-netlist magic_rc`): the same
  extraction with Magic's `extresist all` (tolerance 10) between `extract`
  and `ext2spice`, on every net of the cell. extresist finds its cell
  through the box: the script selects the top cell first, without which
  (in a Magic with no window) it ran on nothing and only the port nets
  had resistors, from `extract`'s own pass (reports/fidelity.md, section
  11). An extraction where a transistor's drain, gate or source is on no
  resistor is refused (`docap::magic::CheckRc`). The resistors split each
  net into pieces (`Y.t2`, `Y.n5`; a net inside the cell loses its `#`,
  `a_1191_21.t6`). docap reads the devices and capacitors on the nets that
  the resistors join, so pins, arcs and topology are the cell's, and the
  deck includes the file with its resistors. The capacitors are the C-only
  extraction's: on a port net, on the port's node; on a net inside the
  cell, on the piece on which the RC file itself puts the most
  capacitance (`docap::magic::RcCaps`, `lib/docap/kit/magic_rc.tcl`;
  spreading it over the net's eight heaviest pieces moved no measured
  value by more than 0.03 %, reports/fidelity.md, section 11). The reason is that extresist counts every coupling
  capacitor twice on the port nets: it moves it to the substrate on both
  nets and keeps the original (Magic issue 550).
  Measured on inv_16: 20.7 fF of parasitics against 9.6 fF C-only, and
  the input pin 7-13 % above the kit's, 21 % on clkinv_16. Liberty files
  are named `..._magic_rc.lib`. inv_16 A->Y at the kit's fourth slew and
  largest load against the kit, rise/fall: −21.1 % / −20.4 % C-only,
  −6.2 % / −4.4 % with resistance (`tests/magic.test` magic-6.1). For the
  large drives see `reports/magic_rc.md`.
- **Length of diffusion** (`lod.tcl`): every transistor of both Magic
  netlists carries `sa`, `sb` and `sd` from the layout, per finger. The
  sky130 model cards hold BSIM4's stress terms (`saref = sbref = 1.04 um`,
  `ku0`, `kvth0` …), which do nothing on an instance without them: a
  device near the end of its diffusion gets a faster pfet and a slower
  nfet. After `extract all`, Magic's own Tcl saves the cell as Magic holds
  it (the `.mag` view, or the GDS for hdll) to the work folder and
  computes, for each device line of the `.ext` file, the distance from its
  gate to the end of the active area on either side (`sa`, `sb`: across
  the other fingers of a shared diffusion, butted taps included) and to
  the neighbouring gate (`sd`, 0 where there is none). Where the
  diffusion's end varies along the width, `sa` is BSIM4's effective value
  of an irregular diffusion. The values are written into the `.ext` device
  lines, which `ext2spice` passes on (with `extresist` too). Under the
  decks' `.option scale=1e-6`, `sa=0.26` reads as 0.26 um (ngspice 45
  scales `sa`/`sb`/`sd` as it scales `w`). inv_1 gets 0.26 um a side,
  inv_4's fingers 0.26|1.52 and 0.68|1.10 um; the kit's CDL gives every
  device 0.265 um, which the layout matches where a diffusion ends, not on
  inner fingers. An extraction whose transistor lacks a value between 0.1
  and 100 um is refused (`tests/lod.test`). Effect per cell and edge:
  `reports/fidelity.md`.
- **The default netlist is `magic_rc`**: `docap::kit` without `-netlist`,
  `bin/docap` and `./run main` (first of its three netlists) characterise
  Magic's extraction with wiring resistance and the devices' length of
  diffusion. It meets gate (a) on more cells than the others: of twenty
  cells on the kit's grid, 20 at tt and 19 at ff_n40C_1v95, against 12
  and 8 C-only (`reports/fidelity.md`, `scripts/fidelity.tcl` at e50f696);
  with the resistance of the nets inside each cell (e5fddb0), 26 of 26
  cells at tt and 24 of 26 at ff_n40C_1v95 (the twenty and six x2-x12
  cells of the gcd path; section 11);
  the plain netlist, judged by the looser 25 % bound, put a four-cell
  path 30 % early against the kit. A path of the flow's gcd under the
  default Liberty against the kit's: `reports/kitpath.md`. `tests/rc.test`
  checks nor3_4's default netlist by value against
  `tests/cases/rc_nor3_4.spice` and its tables against the kit, with the
  deliberate test bugs that take the wiring resistance away, and mux2i_4,
  whose nets inside the cell need it; `tests/rc_caps.test` the sharing
  of the capacitors and the check on made-up files. hdll's
  sequential cells cannot be extracted by Magic (GAPS.md
  magic/hdll/special-nfet): give them `-netlist spice`.
- **The plain netlist stays as the kit ships it** (no `sa`/`sb`/`sd`, no
  drain/source areas): it is the kit's own device list, judged by gate
  (a)'s 25 % bound; the Magic netlists are the layout's. With the CDL's
  one value (0.265 um on every device) the x1 cells come closer (inv_1
  delay median 15.5 to 10.3 %) but the multi-finger cells, whose inner
  fingers sit 0.68 to 3.2 um from the end of their diffusion, rise too
  fast (cell_rise: clkinv_8 -23.7 to -35.0 %, nor3_4 -24.4 to -36.6 %;
  nor3_4's delay median 24.2 to 29.3 %, past 25 %). With the layout's
  per-finger values the delay medians move by 5.3 points at most: the
  plain netlist lacks mostly the layout's capacitance
  (`studies/lod_plain/study.md`, ten cells at tt). The hdll
  plain netlist, translated from the CDL, drops the CDL's `sa`/`sb`/`sd`
  for the same reason (`docap::cdl`, `-lod 1` keeps them).

## Layout

`lib/docap/` one file per concern, no file above about 500 lines, grouped by
stage: `docap.tcl` (the loader), `util.tcl` and `commands.tcl` (the
user-level commands; `commands_measure.tcl` pincap, delay and bodybias,
`commands_check.tcl` their checks of arguments) at the top; `kit/` (kit, kit_hdll, cdl, netlist, lod, magic,
topology); `engine/` (deck, ngspice, cache, measure, measure_run,
measure_points); `char/` (arcs, zload, characterise, power and power_*, seq
and seq_deck/char/cons/gate/out/hist/time/nonseq/run, seq_power and
seq_power_tables/limits, seq_leak, grid, corners, library, library_extra,
isolation);
`models/` (liberty and liberty_write, power_liberty, seq_liberty, fit,
analytic and analytic_*, playback, bodybias); `checks/` (gaps, compare and
compare_*, seq_compare, seq_reg, seq_power_check, seq_power_compare,
twins, sta, validate and validate_*, path,
path_chain, path_check, power_path, design_power, library_report).
`templates/` deck, OpenSTA, Yosys and gnuplot templates, `scripts/` the main
job and studies, `tests/` tcltest files (`all.tcl` exits non-zero on any
failure), `tests/cases/` inputs we wrote, `reports/` short committed reports.

## What the mission run measured (tt, sky130_fd_sc_hd)

From `./run main` (the eight mission cells plus nand2_1, buf_1 and inv_1:
ABC's liberty mapper needs a NAND2, a buffer and an inverter, see above),
`./run main -jobs 4` (`taskset -c 4-7`, tests running on the other 4
cores): 1556 s from an empty cache for the three netlists on the tree
committed as af3af76, and the same figures again from the cache at af3af76
(`reports/paths.md` is that run's).

Gate (a) decides what is written: magic_rc holds all 11 cells, the C-only
Magic library 6 (a2bb2o_1, mux2i_1, fa_1, nand2_1, buf_1, inv_1) and the
plain one 6 (mux2i_1, xnor2_1, clkinv_8, nand2_1, buf_1, inv_1); the
errors of the cells left out are in each file's header and in `GAPS.md`.
The four closed-form views are written with all 11 cells of the plain
netlist. Yosys maps `tests/cases/adder4.v` with each of the 7 libraries
alone. OpenSTA times `tests/cases/path5s.v` under magic_rc's spice view
and the four closed-form views, and `tests/cases/path4s.v` (inv_1,
nand2_1, mux2i_1, buf_1) under the C-only Magic and the plain spice
views, which lack path5s's nor3_4 and ebufn_2: every spice view's path is
within 5 % of its chain run in ngspice (gate (c): 10 %), the overlap and
junction views within 4.1 %, sqlaw within 27.3 % and idsat within 45.6 %
(`reports/paths.md`, `reports/qualified.md`). The run exits 0. The tables
below were measured before gate (a), on every characterised cell.

Run: `tclsh scripts/main.tcl -netlists {spice magic magic_rc}` at commit 1eedac6
(the discrete model set), 1585 s on a pool of 4 beside two other runs. The
table below is that run; the continuous set's figures (commit 7225cf4) in
brackets. With wiring resistance the mission cells come out slower than
with C only (delay mean signed +2.7 % against the kit, transition +2.3 %;
C-only -5.2 %, -8.5 %), and the x8-x16 drives come closer to the kit
(reports/magic_rc.md, continuous set).

| against the kit's tables | capacitance median abs error | delay median | slew median | gate |
|---|---:|---:|---:|---|
| `-netlist spice` (kit SPICE, no parasitics) | 15.6 % (22.5) | 23.1 % (17.2) | 23.1 % (14.4) | 25 %: pass |
| `-netlist magic` (Magic extraction, C parasitics) | 4.5 % (3.0) | 6.6 % (6.8) | 8.3 % (7.4) | 10 %: pass |
| `-netlist magic_rc` (Magic, C and wiring R) | 4.1 % (3.2) | 6.2 % (9.5) | 6.9 % (11.4) | 10 %: pass |

- The plain netlists carry no wiring capacitance and `ad=as=pd=ps=0`: pin
  capacitances sit 17–34 % low whatever the measurement (`reports/pincap.md`,
  continuous set; 15.6 % median with the discrete set, whose pin
  capacitances come out 5-7 % larger: mean signed -19.3 % against -24.6 %
  plain, +4.4 % against -1.0 % Magic), delays 23 % fast on average (15 %
  with the continuous set). With Magic netlists the kit is reproduced within
  a few per cent, which says the kit was characterised on extracted netlists.
  The plain netlist passes its 25 % delay and transition gates by 1.9 points
  only.
- Pin capacitance: charge over the input ramp only, at the grid's middle slew
  (0.1225 ns), switching runs: 4.0 % median against the kit with Magic
  netlists, the best of twelve variants measured (`reports/pincap.md`).
- `three_state_disable` (`tclsh scripts/three_state.tcl`, reports/three_state.md):
  ebufn_2 on Magic netlists 2.7 % (cell_rise) and 3.0 % (cell_fall) from the
  kit, met; on the plain netlist 36.1 % and 14.6 % (cell_rise misses 25 %,
  GAPS.md: the enable inverter's node has no wiring capacitance there). Of
  the five cells the measurement was chosen on, ebufn_8 (15.8 %, 21.4 %),
  ebufn_1's cell_fall (17.9 %) and einvn_1's (12.6 %) miss 10 % on Magic.
- **Power** (`tclsh scripts/power.tcl`, `reports/power.md`): output
  internal power against the kit 27.1 % median (plain) and 30.4 % (Magic),
  input pins 21.5 % and 10.0 %: not met (GAPS.md). The kit moves an input's
  own energy out of the output tables; with that moved out of ours (not
  written, reported) Magic gives 9.5 %. Leakage per cell 0.62-2.4 x the
  kit's. The five-cell path at 100 MHz (`tclsh tests/all.tcl -file
  power.test`, power-3.1, at 3630b8f): OpenSTA's `report_power` under our
  Liberty within 0.95 % of ngspice in total (5.9 % before the three-state
  power index), leakage within 1.8 %; per instance within 1.6 % but u2
  xnor2_1, 12.6 % (GAPS.md: its `when` groups averaged by OpenSTA); the
  ebufn_2 instance -0.24 % (24 % before). max_capacitance from
  our tables, confirmed by fresh runs within 1.3 %.
- **Against our own transistor-level runs** (`reports/validation.md`):
  - a five-cell path (clkinv_8, xnor2_1, mux2i_1 S, nor3_4, ebufn_2) simulated
    as one netlist against OpenSTA under our Liberty: worst 4.89 % on the path
    delay (`reports/path_chain.md`); SDF written and read back exactly;
  - unseen points (midpoints of every grid interval and random points, 11
    arcs of every type, gate 5 % on every value, misses are rows of
    `GAPS.md`): on the kit's 7×7 grid 66 of 1638 values above 5 % (worst
    30.9 %, 8 of 21 figures); `-grid dense` (13×13) still misses 5 delay
    figures in the last slew interval; `-grid auto` meets 5 % on every arc
    (worst 4.97 %, 7×7 to 17×17; `reports/validate_grids.md`);
  - planted faults judged against SPICE: tables swapped, unit ×1000, wrong
    sense (also where rise and fall are close), one transistor's L doubled
    and a table entry ×0.7 are caught; the Miller fault is not (a row of
    `GAPS.md`, `reports/validation.md`).
- The closed forms against SPICE (`reports/analytic.md`): fitted n = 3.648 for
  the idsat form; the sqlaw and idsat views miss our spice view by 48 % and 44 %
  median on delay; the paper's worked example gives 1.2587 ns (paper 1.26 ns),
  our r_o = 100 kΩ result 1.141 ns as eq. 15/16 is written (1.341 and
  1.615 ns by the two square-law-current criteria) against the paper's
  1.4 ns; the printed
  parts of eq. 17 sum to 273.970 fF, not 274.223 fF. The square-law circuit
  played back in ngspice gives the closed form within 0.65 % at a step, and
  misses the cell by 70 % median (`reports/playback.md`).
- Speed (`reports/bench.md`, `tclsh bench/bench.tcl`): the eight cells, every
  arc and vector on full grids, 6586 transients in 82 s on 8 cores, 1.14 × the
  transients' own CPU / cores; 35× less CPU per point than a process per
  point; a warm rerun 1.7 s.

## sky130_fd_sc_hdll beside its hd twins

`docap::kit -lib sky130_fd_sc_hdll` finds the library inside the pdk's
`libs.ref` or beside the pdk under `$PDK_ROOT` (`kit_hdll.tcl`) and says once
which views it found and which are missing (`docap::kit::describe` names the
paths). On this machine hdll ships a CDL (no SPICE), a GDS (no `mag/`), a
merged LEF, Verilog and gzipped Liberty for three corners (tt_025C_1v80,
ss_n40C_1v44, ff_100C_1v95), read through `zlib` by `liberty::readtext`.

- **Plain netlist** (`cdl.tcl`): each CDL `M` device becomes an instance of
  the kit's model subcircuit (`nfet_01v8` → `sky130_fd_pr__nfet_01v8` …) with
  its W and L under `.option scale=1e-6`, one instance per unit of `m`,
  `nf=1`; ad/as/pd/ps 0 and no sa/sb/sd, as in hd's plain netlists (kept,
  sa/sb/sd move a curve: `tests/hdll.test` hdll-2.6). Written once in the
  cache; a cell with a resistor or diode (conb_1, diode_2/4/6/8,
  probe_p_8, probec_p_8) is refused, naming the element. The translated clkinvlp_2 gives hd clkinvlp_2's DC
  transfer curve within 1e-7 V (181 points, the only inverter pair with the
  same devices: every other hdll pfet is L 0.18 where hd's is 0.15).
- **Magic** (`magic.tcl`): a cell without a `.mag` is read from the GDS
  (read-only), its labels made ports (nand2_1's A is a text label only),
  extracted with hd's settings and checked against the CDL (ports, devices).
- **Driver waveform**: hdll's Liberty has none (`driver_model :
  snps_predriver`); the input is the linear ramp of its own header (20–80 %,
  `slew_derate_from_library` 0.75: rail to rail in 1.25 × the table slew;
  built the same way from hd's header it is hd's shipped waveform,
  hdll-1.4).
- **Kit tables**: hdll writes only state-dependent timing groups and splits
  three-state types by edge; `compare_when.tcl` matches our plain group with
  the entry-wise worst of the kit's groups (ours is the worst over the
  sensitising vectors), our `when` groups with the kit's same condition.

`tclsh scripts/hdll.tcl` characterises the twins (a2bb2o_1 mux2i_1 ebufn_2
nor3_4 xnor2_1 clkinv_8 nand2_1 buf_1; fa_1 and o311ai_2 have none) at the
three corners on both netlists, reads each with OpenSTA and Yosys, gates it
against the hdll kit as hd is gated, times the five-cell path under both
libraries and writes `reports/hdll.md`. Run at commit 6770d0b with the
discrete set on the kits' grids at every other point (`-models discrete
-grid sample`, the runs of `scripts/models.tcl` cached); the continuous
set's whole-grid figures (commit 7225cf4 and before) in brackets.

| hdll against its kit (median abs error) | capacitance | delay | transition | gate |
|---|---:|---:|---:|---|
| tt_025C_1v80, plain (CDL) | 17.7 % (19.1) | 23.7 % (15.1) | 24.8 % (14.5) | 25 %: met |
| tt_025C_1v80, Magic (GDS) | 4.1 % (3.4) | 5.1 % (7.7) | 8.1 % (5.2) | 10 %: met |
| ff_100C_1v95, plain | 16.1 % (15.5) | 24.0 % (9.6) | 24.1 % (12.2) | 25 %: met |
| ff_100C_1v95, Magic | 3.8 % (4.1) | 7.1 % (16.5) | 9.2 % (9.4) | 10 %: met |
| ss_n40C_1v44, plain | 17.0 % (21.2) | 17.2 % (23.9) | 21.1 % (25.4) | 25 %: met |
| ss_n40C_1v44, Magic | 5.7 % (3.3) | 7.9 % (9.0) | 12.3 % (16.1) | 10 %: transition missed (measured over every cell, before gate (a) left out the cells that miss) |

At tt on Magic netlists the hdll twins take 1.08–1.33 × the area of the hd
cells, their pins 0.99–1.04 × the capacitance (the kits: 1.01–1.02 ×), and
the five-cell path is 1.126 × as slow under hdll (reports/hdll.md).
`tests/hdll.test` (CI) characterises nand2_1 and xnor2_1 from the
CDL and from the GDS with fresh runs and gates them (160 s from an empty
cache, pool 2, on the loaded machine).

## Tests and CI

`./run test` runs `tests/all.tcl`: every `tests/*.test` in its own
interpreter, a closing line `N passed, N failed`, non-zero exit on any
failure. `.ci/run` runs it with an empty cache, so every ngspice run is fresh
(a fixed sample: clkinv_8, nand2_1, xnor2_1, ebufn_2, buf_1 on both netlists,
covering negative, positive, non-unate and three-state arcs, plus the path's
five cells; the planted engine faults of `tests/engine.test` and
`tests/faults.test`; the input checks of `tests/inputs.test`; the
sequential cells of `tests/sequential.test`, `seq_history.test`,
`seq_power.test`, `seq_kit.test`, `clockgate.test` and the clocked design of
`design_power.test`; gate (a) on what write_liberty writes and its planted
patches in `tests/qualify.test`; gate (a) on the mission cells on both
netlists, every other grid point; gate (c) on the written plain and
Magic libraries, `tests/path.test` path-5, and its verdict's planted
cases, path-6; the length of diffusion in `tests/lod.test`: made-up
layouts whose values the tests state from their coordinates, kit cells
against their `.mag` coordinates and the CDL, inv_1's deck against a
committed fixture, inv_1's cell_rise against the kit, and two planted
patches that drop `sa`/`sb`; the default netlist in `tests/rc.test`:
nor3_4's extraction against a committed fixture and against the kit,
mux2i_4's nets inside the cell, and planted patches that take the wiring
resistance away, from every net or from the nets inside the cell, each
refused by the extraction's check and, with the check removed, caught by
the kit comparison; where the capacitors of a net inside a cell go, in
`tests/rc_caps.test`; the kit-path check in `tests/kitpath.test`). On 2
cores (`taskset -c 0,1 bash .ci/run`, a fresh clone at f684c43, an empty
`HOME`, `DOCAP_CI_LIMIT=7200`, this machine's Intel Xeon cores at 2.00
GHz): 5454 s, 593 passed, 0 failed, two test files at a time
(design_power.test 1757 s, qualify.test 1478 s, seq_kit.test 1041 s,
seq_history.test 937 s, sequential.test 933 s, each sharing the two cores
with another file). That is over the specification's 60 minutes, a row of
`GAPS.md` (ci/two-cores-time): with `.ci/run`'s own limit (3600 s) a run
at 0dd3306, one file at a time, was stopped after 25 of 35 files. On this
machine design_power.test at 60d7a4f takes 951 s alone on 2 cores
(`taskset -c 6,7`), against 384 s in the CI run of 60d7a4f on an AMD EPYC
machine (2345 s, 558 passed). On this machine's 8 cores (no `taskset`,
eight test files at a time) a clean clone at 995416a: 1462 s, 593 passed,
0 failed. Since extresist runs on every net (e5fddb0)
the runs of the default netlist take more CPU (1.42 times on the 26 cells
of reports/fidelity.md, section 11).
The tests whose subject is not gate (a) (conditional groups,
power, paths, unseen points) judge every characterised cell
(`tests/common.tcl` studylib, the candidate gate (a) judges), so that a cell
left out of the written library is still checked.
What each check covers: `reports/validation.md`. `tests/power.test` checks
the power view and the limits on the sample of `liberty.test` (shared decks):
120 s with an empty cache after `liberty.test` (DOCAP_JOBS=2, on a loaded
machine), with a planted fault (the load's energy not subtracted: median
92 % against the kit, caught above 25 %).
