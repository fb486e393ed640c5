# Sequential cells at every corner and from every history (issue 24, items 2 and 3)

To be merged into `reports/sequential.md`. Every number is from our own
ngspice runs (Magic netlists at tt unless said); the kit's Liberty is read
for its grids, driver waveform and criterion, and as the reference.

## What changed in the engine

- **Time base** (`lib/docap/char/seq_time.tcl`). No wait of a sequential
  stimulus is a fixed number of seconds any more. Each cell's clock-to-output
  delay at the corner, `tq` (fastest slew, smallest load, the larger edge),
  is measured by one short run before its points are built
  (`docap::seq::char::Timebase`); the load pulse (data 2 tq before a clock
  pulse 1.5 tq wide, 1 tq after it), the gap between a vector and the edge
  that depends on it (2 tq), the settling after the last edge (3.5 tq) and
  the bisection margin (3 tq) are multiples of it. dfxtp_1: tq = 287 ps at
  tt, 554 ps at ss_n40C_1v60, 199 ps at ff_n40C_1v95.
- **Brackets from the ramps** (`Bracket`, `Place`). At the pass end the
  constrained edge's ramp (the kit's driver waveform at its slew) lies wholly
  on the safe side of the related edge's ramp with 3 tq between them, at the
  fail end wholly on the other side; the related edge is placed so that both
  ramps start after the state is loaded. Before, the brackets were fixed
  (setup/recovery 1.5 ns to -0.8 ns, hold/removal 1.0 to -1.0 ns) and the
  load 0.5 ns + 0.35 ns: at ss (slews up to 5 ns, ramps of 8.3 ns) the
  clock's ramp ran into the load pulse.
- **Every point is labelled** (cell, pin, constraint, table, grid point,
  slews, history): a point that cannot be placed (`cannot be placed: the PWL
  of D is not increasing ...`) or whose bracket does not pass at its pass
  end or fail at its fail end is an error naming it, e.g. (a bracket
  planted without margin) `Error: point s99 (dfxtp_1 D setup_rising
  rise_constraint (0,0) CLK 0.01 D 0.01, history IQ=0, long CLK phase): the
  pass end of the bracket (x = 1.66667e-11) fails`. The whole-library run
  refuses that cell with the message and goes on (`docap::library::Batch`).
- **Every history** (`seq_cons.tcl`, `seq_out.tcl`), the worst written
  (`Keep`, as the plain group of a combinational arc):
  - setup and hold: every side vector sensitising the pin (sdfxtp_1: D
    with SCE=0 and SCD 0 or 1, SCD with SCE=1 and D 0 or 1, SCE with
    D != SCD both ways; edfxtp_1: D with DE=1, DE with D != IQ both ways),
    and for flip-flops two clock phases before the capturing edge: long
    (state loaded, data set, clock idle since) and short (data set while the
    load pulse keeps the master closed, then an inactive phase of 1.5 tq, or
    the clock's and data's full ramps where longer);
  - recovery and removal: IQ = 0 and IQ = 1 loaded, the async pin asserted
    in the transient, then released against the clock edge (before: the
    async pin active from t = 0, in the operating point);
  - clear and preset arcs (7x7): the clock idle, the clock at its active
    level, and the data set to the async value with the clock idle.
- `docap::seq::char::probe` probes every history of each written value
  (pass: every history passes at v + 5 ps; fail: some history fails at
  v - 5 ps; the per-history verdicts in `histories`).
  `docap::seq::char::entries` runs the points of a few grid points exactly
  as `cells` does (`seq_hist.tcl`), `probeentries` probes them.

## Placement at ss_n40C_1v60 and ff_n40C_1v95

Constraint entries of the kit's Liberty (setup, hold, recovery, removal,
every grid point) and the points docap builds into decks (one per history),
Magic netlists. `DOCAP_JOBS=2 tclsh scripts/seq_place.tcl` (and
`-lib` of the parent checkout for "before").

| corner | cell | kit entries | placed before | placed now | points now |
|---|---|---:|---:|---:|---:|
| ss_n40C_1v60 | dfxtp_1 | 36 | 28 | 36 | 72 |
| ss_n40C_1v60 | dfxtp_4 | 36 | 28 | 36 | 72 |
| ss_n40C_1v60 | edfxtp_1 | 72 | 56 | 72 | 216 |
| ss_n40C_1v60 | dfrtp_1 | 54 | 42 | 54 | 108 |
| ss_n40C_1v60 | sdfxtp_1 | 108 | 84 | 108 | 432 |
| ff_n40C_1v95 | dfxtp_1 | 36 | 36 | 36 | 72 |
| ff_n40C_1v95 | dfxtp_4 | 36 | 36 | 36 | 72 |
| ff_n40C_1v95 | edfxtp_1 | 72 | 72 | 72 | 216 |
| ff_n40C_1v95 | dfrtp_1 | 54 | 54 | 54 | 108 |
| ff_n40C_1v95 | sdfxtp_1 | 108 | 108 | 108 | 432 |

At tt_025C_1v80 the same five cells place 36, 36, 72, 54 and 108 of as
many entries (72, 72, 216, 108 and 432 points). Before, every entry not
placed stopped the whole run (`the PWL of CLK is not
increasing in time at skew 1.5e-09 s`). All 72 constraint points of dfxtp_1
(D setup_rising and hold_rising, every grid point, both clock phases) were
simulated at both corners (`docap::seq::char::entries`, 369 s at ss, 150 s
at ff on 2 cores): every bracket passed at its pass end and failed at its
fail end. Ours against the kit's tables of the same corner (ns; rows CLK
0.01 / 2.5 / 5.0 ns at ss, 0.01 / 0.5 / 1.5 ns at ff; columns D the same):

| corner | table | ours | kit | median abs / worst |
|---|---|---|---|---|
| ss_n40C_1v60 | setup rise | 0.160 0.863 1.318 / -0.296 0.357 0.780 / -0.528 0.108 0.524 | 0.116 0.954 1.527 / -0.452 0.321 0.859 / -0.818 -0.055 0.473 | 90 / 290 ps |
| ss_n40C_1v60 | setup fall | 0.265 1.691 2.907 / -0.435 0.957 2.159 / -0.862 0.521 1.712 | 0.346 1.748 2.934 / -0.512 0.861 2.028 / -1.062 0.289 1.447 | 96 / 265 ps |
| ss_n40C_1v60 | hold rise | -0.043 -0.688 -1.058 / 0.346 -0.263 -0.645 / 0.575 -0.028 -0.412 | -0.055 -0.809 -1.294 / 0.503 -0.231 -0.731 / 0.870 0.143 -0.355 | 120 / 295 ps |
| ss_n40C_1v60 | hold fall | -0.046 -1.263 -2.200 / 0.632 -0.722 -1.813 / 1.054 -0.327 -1.435 | -0.106 -1.411 -2.408 / 0.621 -0.725 -1.839 / 1.172 -0.173 -1.289 | 118 / 208 ps |
| ff_n40C_1v95 | setup rise | 0.049 0.109 0.093 / 0.015 0.061 0.036 / 0.065 0.107 0.081 | 0.028 0.072 0.031 / 0.014 0.050 0.005 / 0.072 0.105 0.066 | 15 / 62 ps |
| ff_n40C_1v95 | setup fall | 0.076 0.271 0.519 / 0.022 0.214 0.473 / 0.038 0.227 0.486 | 0.064 0.239 0.456 / 0.017 0.189 0.415 / 0.043 0.210 0.438 | 25 / 63 ps |
| ff_n40C_1v95 | hold rise | -0.011 -0.062 -0.020 / 0.000 -0.039 -0.002 / -0.058 -0.096 -0.062 | -0.016 -0.051 0.002 / -0.005 -0.037 0.011 / -0.064 -0.097 -0.054 | 7 / 22 ps |
| ff_n40C_1v95 | hold fall | -0.030 -0.205 -0.417 / 0.026 -0.154 -0.384 / 0.008 -0.166 -0.398 | -0.035 -0.201 -0.407 / 0.014 -0.152 -0.368 / -0.014 -0.175 -0.394 | 9 / 22 ps |

At ss the differences are in proportion to the slews (5 ns ramps of 8.3 ns)
and follow the model library's ss section being less extreme than the kit's
ss tables (the combinational delay median of the corner sample on the
Magic netlist missed 10 % at ss_n40C_1v60 when this was measured; gate (a)
now leaves such cells out, GAPS.md out/hd/magic/ss_n40C_1v60/...); no gate
is set on them.

## The three defects at tt (Magic netlists)

Before: the parent commit's engine; after: this one. `tests/seq_history.test`
checks each from every history; the "before" values, probed by the same
checks (`x/against_main.tcl` in the run folder: the parent's values through
this engine's `probeentries` and the independent preset deck), fail them:

| value | before | after | check of the before value |
|---|---:|---:|---|
| dfrtp_1 removal_rising rise (CLK 0.01, RESET_B 0.01) | 235.8 ps | 290.3 ps | + 5 ps fails from IQ=0 and IQ=1 |
| dfrtp_1 removal_rising rise (CLK 1.5, RESET_B 1.5) | 831.1 ps | 919.7 ps | + 5 ps fails from IQ=0 and IQ=1 |
| dfstp_1 SET_B->Q preset cell_rise (0.01 ns, 0.5 fF) | 264.6 ps | 325.7 ps | independent deck: CLK high 325.7, CLK low 264.9 ps: -18.7 % of the worst |
| dfstp_1 SET_B->Q preset cell_rise [3,3] | 382.6 ps | 443.0 ps | independent: 442.9 / 382.6 ps: -13.6 % |
| sdfxtp_1 D hold_rising rise [0,0] | -77.1 ps | -42.7 ps | + 5 ps fails from the short clock phase (both SCD) |
| sdfxtp_1 SCD hold_rising rise [0,0] | -103.5 ps | -58.9 ps | + 5 ps fails from the short clock phase (both D) |
| sdfxtp_1 SCE hold_rising rise [0,0] | -86.4 ps | -49.1 ps | + 5 ps fails from the short phase with D=0 SCD=1 |

On the plain (CDL) netlists, where the independent simulation was made:
dfrtp_1 removal 132.8 -> 182.2 ps (independent 180.3 ps) at 0.01/0.01 and
590.3 -> 694.1 ps (691 ps) at 1.5/1.5; sdfxtp_1 hold at the fastest slews D
-43.0 -> -27.2 ps (independent -22.5), SCD -63.0 -> -38.6 (-24), SCE -50.3
-> -32.0 (-29).

**removal.** With RESET_B low from t = 0 the operating point solves the
flop's internal nodes, its clocked feedback stacks included, at their reset
levels; asserted in a transient after a state was loaded, they keep charge
from before, and the release must come later. In the new stimulus IQ = 0
and IQ = 1 before the assert give the same value within 0.8 ps; both are
simulated.

**preset.** The clock high at SET_B's fall (slave transparent) is 23 %
slower at the fastest slew than the clock low; the data set to the preset
value with the clock low is within 0.1 % of the clock low.

**sdfxtp_1 hold at the fastest slews: the cause.** The hold depends on how
long the master latch was transparent before the capturing edge. Measured
on D rise [0,0] (old value 0 loaded while the clock was high, then the low
phase L, then the capturing edge; bisection of the D edge, 10 % push-out):

| L (ns) | 3.0 | 2.0 | 1.0 | 0.5 | 0.45 | 0.4 | 0.35 | 0.3 | 0.27 | 0.25 | 0.22 |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| plain netlist | -43 |  | -43 | -42 |  |  | -37 |  | -29 | -26 | -21 |
| Magic netlist |  | -76 |  | -54 | -40 | -30 | -20 | +30 | +80 | +100 | |

(ps: the first passing skew of a sweep in 1 ps steps on the plain netlist,
2 ps (L >= 0.5 ns), 10 ps and 20 ps (L <= 0.27 ns) on Magic. Magic at
L = 0.218 ns, our own min_pulse_width of the low pulse, the old value is not
captured at all.) A master open only briefly has not
settled when it closes (its clocked feedback stack nodes a_1026_413 and
a_1030_47 still carry the previous value's charge) and holds the old value
less firmly; slow ramps hide it (at CLK 1.5 ns, D 1.5 ns both phases give
-234.5 ps). Ruled out by measurement (plain netlist, D rise [0,0], all -43 ps):
the time step (0.5 ps against 5 ps), the side vector (SCD 0 or 1), the path
that loads the state (scan or D), a 2 ns load pulse, the output held at the
captured value (glitch criterion: -57 ps, less strict), and the old data
arriving 0.37 ns before the edge (-38 ps). docap's stimulus had a 1.5 ns
low phase; the independent one's results are met at L = 0.23-0.24 ns
(D -23..-25, SCE -28..-30 ps), the kit's min_pulse_width of the low pulse
(0.24 ns).

The fix is the short-phase history. Its width is a stated choice, 1.5 tq
(429 ps for sdfxtp_1 at tt on Magic, 252 ps plain), or the clock's and the
data's full ramps where longer: a phase shorter than the data's own ramp
gives the master no settled old value (dfrtp_1's hold at CLK 0.01, D 1.5 ns
went to +274 ps, kit -187 ps, with a 0.52 ns phase; with the ramps, -188
ps). **Not covered:** clocks whose phase before the capturing edge is
shorter than that, down to the written min_pulse_width (218 ps for
sdfxtp_1's low pulse at 0.01 ns): there the hold grows to +100 ps and
beyond, and the min_pulse_width (measured capturing 1 from a loaded 0 with
a relaxed setup) does not guarantee the old value is captured. Latches and
the clock gate have no short-phase history.

## Against the kit (tests/sequential.test, dfrtp_1 and dlxtp_1)

The seq-3 compare moves little (GAPS.md rows updated): setup worst 67.3 ->
68.4 ps, median abs 21.5 -> 21.6 ps; hold worst 88.1 -> 87.8 ps (dlxtp_1,
unchanged stimulus), median abs 15.5 -> 15.3 ps; clock-to-Q median 5.15 %
(unchanged). The new histories raise values where they bite: dfrtp_1 D hold
[0,0] -37.2 ps from the long phase, -31.0 ps from the short one, removal at every grid point (above),
dfstp_1's preset cell_rise 13-23 %.

## Tests and cost

`tests/seq_history.test` (11 tests): placement of every constraint point of
dfxtp_1 and edfxtp_1 at ss_n40C_1v60 (hist-1.1, 1.2), two ss points
simulated (1.3), a bracket without margin failing at its pass end with an
error naming the point (1.4), a bracket wider than its room refused at
placement naming the point (1.5); dfrtp_1 removal at two grid points and
sdfxtp_1 hold of D, SCD, SCE at the fastest slews probed at +-5 ps from
every history (2.1, 3.1) with planted faults 20 ps optimistic caught (2.2,
3.2); dfstp_1 preset cell_rise at two grid points within 2 % of the slower
clock level in an independent deck (`templates/seq_async_check.sp`, its
own sources and `.meas`) (4.1), and the clock-low value alone missing that
gate (4.2). Wall time on 2 cores (`taskset -c 4,5`, `DOCAP_JOBS=2`), fresh
cache: 190 s (186 s CPU). `tests/sequential.test` (18 tests, unchanged):
528 s (971 s CPU), against 312 s (518 s CPU) before: dfrtp_1's constraint
and async points doubled.

Points per cell grow with the histories: dfxtp_1 72 constraint points (36
before), dfrtp_1 108 (54) and 245 delay points (147), edfxtp_1 216 (72),
sdfxtp_1 432 (108).

## Found, not fixed

- dlrtp_1 `removal_falling` fails at its pass end at tt (`the pass end of the
  bracket ... fails`, glitch criterion), with the parent commit's engine as
  with this one: the latch's removal is measured against GATE's opening
  edge, after which the open latch passes D whatever the release time.
  Fixed since (commit a99da11, `docap::seq::char::AsyncCons`): a latch's
  recovery and removal are measured against its closing edge, GATE opened
  while RESET_B is asserted. dlrtp_1 removal_falling at (0.01, 0.01) and
  (1.5, 1.5): 0.0601 and 0.4223 ns (kit 0.0520, 0.3633), each passing at
  + 5 ps and failing at - 5 ps from IQ 0 and 1 (tests/seq_history.test
  hist-2.3 to 2.5); recovery_falling moved with it (at (0.01, 0.01)
  -0.2119 -> -0.0418 ns, kit -0.0383).
- The clock phase shorter than the short history (above).

## Reproduce

- `DOCAP_JOBS=2 tclsh tests/all.tcl -file seq_history.test`,
  `DOCAP_JOBS=2 tclsh tests/all.tcl -file sequential.test`
- `DOCAP_JOBS=2 tclsh scripts/seq_place.tcl` (placement table; `-lib DIR`
  of the parent commit's checkout for the "before" column)
- a few entries as `cells` makes them, with each history:
  `docap::seq::char::entries $kit $cell {pin D type hold_rising table
  rise_constraint points {{0 0}}}`; their probe from every history:
  `docap::seq::char::probeentries $kit $cell $entries 5e-12`
- "before" values: the parent commit's `docap::seq::char::Points` and
  `docap::seq::deck::run` on the same entries (Magic, tt), then checked with
  this commit's `probeentries` and the independent preset deck of
  `tests/seq_history.test`.

Commits: 8335bc8 (time base, brackets, histories), da929d7 (short phase
covering the data ramp, tests, scripts/seq_place.tcl), ce390b7 (GAPS.md,
README), and this note's.

## A clock gate's enable and a latch's data (issue 33, item 4)

sdlclkp_1's and dlclkp_1's enable setup and hold now come from four
histories (the enable at its old level from the operating point or set
to it shortly before, the latch open since or closed once by a clock
pulse), dlxtp_1's setup also from the latch open since the operating
point and closed once; a clock gate's glitch points run at a 1 ps
maximum step. sdlclkp_1's SCE setup at 0.01/0.01 ns went from 116.1 ps,
where GCLK passed the clock's pulse, to 122.2 ps. Cause, figures and
the independent check: `reports/clockgate.md`.
