# Fidelity of the Magic netlists against the kit: the hypotheses

What makes docap's Magic-netlist tables differ from the kit's, one hypothesis
at a time, each measured on cells at the kit's own grid points against the
kit's tables at the same corner (every characterised cell written, no gate;
`scripts/fidelity.tcl`, median |error| per class and signed median error per
table). A cell "meets" when its capacitance, delay and transition medians are
all within the specification's 10 %. The kit's tables judge; nothing is fitted
to them.

The nine cells of the hypotheses: nor3_4 clkinv_8 o311ai_2 xnor2_1 mux2i_1
nand2_1 a2bb2o_1 fa_1 buf_1. The per-hypothesis studies, their scripts and
full tables: `studies/fidelity_hyp/` (netlist variants as `-setup` files of
`scripts/fidelity.tcl`, and device-level decks), `studies/load_pin/`,
`studies/edfxtp_setup/`.

| hypothesis | effect on the nine cells (signed median change of cell_rise / cell_fall / rise_transition / fall_transition, points of %) | verdict |
|---|---|---|
| 1. length of diffusion (sa, sb, sd) | x1/x2 rise 8-15 points slower, fall 4-7 faster (section 1) | physics, adopted (e50f696) |
| 2. wiring resistance (magic_rc) | tt: 5 of 9 cells meet C-only, 9 of 9 with resistance; ff_n40C_1v95 3 and 8 of 9 | physics, adopted: the default netlist (cc137e7) |
| 3. extresist's tolerance (1, 10, 1000) | none: the same netlists at all three (then, extresist ran on no cell: section 11; with it on every net, mux2i_4's netlist is still the same at all three) | no cause |
| 4. Magic's drain/source areas and perimeters | they sum exactly to the layout's diffusion of each node; removing them all: -5.7 / -5.2 / -4.8 / -5.3 (magic_rc, tt) | no cause: the areas are the layout's |
| 5. the nfet bins | every device has the kit netlist's W/L; the bin edge at W = 0.65 um moves the saturation current by 0.05 % | no cause |
| 6. the models' source/drain resistance | nrs/nrd from the layout (rsh = 1 ohm/sq): -0.02 % saturation current | no cause |
| 7. input ramp and output thresholds | the kit's waveform is a linear ramp and its thresholds 50 % / 20-80 %, which docap reads and applies | no cause (nothing differs) |
| 8. the load (next stage's pins against a capacitor) | pins: cell_fall -6.6, rise_transition +7.2 (all points), further from the kit | no cause; a Liberty index is a capacitance |
| 9. the flip-flops' constraints (edfxtp_1) | section 9 | see section 9 |
| 11. the resistance of the nets inside a cell (extresist ran on no cell; only the port nets had resistors) | tt: o311ai_2 +6.0 / +13.7 / +6.0 / +17.0, nor3_4 +7.8 / +0.1 / +10.5 / 0.0, the x1 cells +0 to +3; 23 of 26 cells meet before, 26 after (ff_n40C_1v95: 20 and 24) | physics, adopted (e5fddb0) |

## 1. The devices' length of diffusion (sa, sb, sd): adopted

Before: no Magic-extracted device carried `sa`/`sb`/`sd`, so the BSIM4 stress
terms of the sky130 model cards (`saref = sbref = 1.04 um`, `ku0`, `kvth0`)
did nothing. After (commit e50f696, `lib/docap/kit/lod.tcl`): every device
carries them from the layout, per finger (README, "Length of diffusion").

Twenty cells: the mission cells and the CI sample (a2bb2o_1 mux2i_1 fa_1
ebufn_2 nor3_4 xnor2_1 clkinv_8 o311ai_2 nand2_1 buf_1), the x1 and x2
inverters (inv_1 inv_2 clkinv_1 clkinv_2), NAND and NOR (nand2_2 nor2_1
nor2_2) and three multi-finger drives (inv_4 inv_8 nand2_4), on both Magic
netlists at tt_025C_1v80 and ff_n40C_1v95. Before: the same command run
against a checkout of e8c72c4 (`-lib`); after: at e50f696. The TSVs the two
runs wrote are not committed; `reports/fidelity_lod.md` has every cell's
figures per table, made from them by
`tclsh scripts/fidelity.tcl -join "before.tsv after.tsv" -report reports/fidelity_lod.md`.

| netlist, corner | cells meeting 10 %, before | after |
|---|---:|---:|
| magic (C only), tt | 7 of 20 | 12 of 20 |
| magic, ff_n40C_1v95 | 5 of 20 | 8 of 20 |
| magic_rc (C and wiring R), tt | 14 of 20 | 20 of 20 |
| magic_rc, ff_n40C_1v95 | 13 of 20 | 19 of 20 |

Per edge, signed median error of cell_rise / cell_fall at tt, C only (before
→ after): inv_1 +16.2 / −14.0 → +1.7 / −7.6; nor2_1 +12.9 / −10.5 → +2.9 /
−6.1; nand2_1 +8.1 / −9.8 → +0.7 / −5.2; clkinv_1 +4.1 / −13.9 → −2.2 / −8.5;
inv_2 +6.5 / −11.2 → −1.1 / −7.1. The x1 and x2 cells' slow rise and fast
fall were the stress terms missing: a device at the end of its diffusion
(0.26 um from it, against saref's 1.04 um) has a faster pfet and a slower
nfet. The drives of 4 and more hardly move (inv_8 −9.0 / −14.2 → −9.1 /
−14.2, nand2_4 −7.9 / −16.0 → −8.0 / −15.9): most of their fingers sit
further from the diffusion's end than saref. With wiring resistance the x1
cells' cell_rise (inv_1, inv_2, clkinv_1, nand2_1, nor2_1), +13.7 to +24.1 %
late before, comes to +5.4 to +9.2 % at tt and ff_n40C_1v95.

What moved the wrong way:
- inv_4 on the C-only netlist: delay median 9.97 → 10.02 % (fall −13.6 →
  −10.7 %, rise −3.6 → −6.4 %), just past 10 %.
- o311ai_2 with wiring resistance at ff: slew 8.0 → 10.2 %.
- a2bb2o_1's and fa_1's transition on the C-only netlist (1.5 → 8.9 %,
  2.6 → 6.8 % at tt), still within 10 %.
- ebufn_2's three_state_disable cell_fall (C only, tt): 3.0 → 14.3 %
  (`tests/three_state.test`; GAPS.md three_state/disable/ebufn_2/magic/cell_fall).

Gate (a) on the ten cells of `./run main` (`tclsh scripts/qualified.tcl
-jobs 4 -gaps 1` at 6868be9 against 89fb33e, `reports/qualified.md`): at tt on
the kit's grid 5 of 10 written on the Magic netlist (4 before, mux2i_1 added);
over the sixteen shipped corners on the Magic netlist (every other grid point)
92 cell-corners written against 62. The ss corners gain (ss_n40C_1v35 1 → 8,
ss_100C_1v40 3 → 9); the ff corners lose (ff_n40C_1v95 4 → 2, ff_100C_1v95
4 → 2): on the C-only netlist at ff a2bb2o_1's and fa_1's rise_transition come
out too fast (−5.3 → −14.0 %, −5.4 → −12.7 % at ff_n40C_1v95), where with
wiring resistance both meet 10 % (section 2).

The plain netlist is left as the kit ships it: `studies/lod_plain/study.md`.

## 2. Wiring resistance (`-netlist magic_rc`): adopted, the default netlist

Magic's `extresist` between extraction and `ext2spice` (README, "Magic with
wiring resistance"). Measured on the twenty cells of section 1 at e50f696
(`reports/fidelity_lod.md`): 20 of 20 cells within 10 % at tt and 19 of 20
at ff_n40C_1v95, against 12 and 8 of 20 C-only. On the nine cells (C-only →
with resistance, at tt): nor3_4 delay 13.0 → 4.9 %, slew 17.7 → 5.4 %;
clkinv_8 11.8 → 5.1 %, 14.4 → 5.6 % (cap 11.8 → 9.6 %); o311ai_2 11.5 →
6.1 %, 14.0 → 6.8 %; xnor2_1 7.0 → 1.1 %, 12.0 → 3.0 %; the ×1 cells within
10 % either way (nand2_1 3.1 → 4.0 %, 2.6 → 4.4 %). The multi-finger drives'
fast edges were the resistance of their wiring, which the C-only netlist
lacks: a physical element of the layout, not a fit.

Adopted (cc137e7): `docap::kit`'s default `-netlist` is `magic_rc`, and
`./run main` writes it first. `./run main` at tt (`tclsh scripts/main.tcl
-out /tmp/mainrun/lib -reports /tmp/mainrun/reports -jobs 3`): gate (a)
writes 10 of the 10 mission cells on `magic_rc`, 5 on `magic`, 5 on `spice`.
`tests/rc.test` checks nor3_4's default netlist by value against a committed
fixture and its tables against the kit (cap 5.2 %, delay 4.9 %, slew 5.3 %
at 9 of the kit's points a table), and two deliberate test bugs that take the
resistance away (the default back to C-only; the extraction without
extresist), under each of which nor3_4 misses 10 % (delay 11.7 %, slew
17.7 %). The qualified counts over the sixteen corners: `reports/qualified.md`.

What was left on the default netlist (twenty cells, e50f696): o311ai_2's slew
at ff_n40C_1v95 (10.2 %); fa_1's delay at ff_n40C_1v95 at 9.9 %. Since
e5fddb0 (every net's resistance, section 11): o311ai_2 meets at ff (8.3 %),
fa_1's delay at ff_n40C_1v95 is 13.1 %.

## 3. extresist's tolerance: no effect

docap runs `extresist tolerance 10`. The nine cells extracted with tolerance
1 and 1000 (`studies/fidelity_hyp/tolerance.tcl`, `FIDELITY_TOLERANCE=1` and
`1000`, `tclsh scripts/fidelity.tcl -cells '<nine>' -netlists magic_rc
-corners 'tt ff_n40C_1v95' -setup studies/fidelity_hyp/tolerance.tcl` at
fe509ad with cc137e7's changes under lib, uncommitted then) give netlists equal to
tolerance 10's element by element (the same 23 to 225 resistors a cell):
every ngspice run was a cache hit of the tolerance-10 runs. The reason was
found later (section 11): the script's `extresist` ran on no cell (it finds
its cell through the box, and there was none), so the tolerance reached
nothing; the resistors came from `extract`'s own pass over the port nets.
With `extresist` on every net (section 11), mux2i_4 extracted at tolerance
1, 10 and 1000 gives the same 273 resistors (Magic run on the script of
`docap::magic::script` with the tolerance changed, outside docap's cache).

## 4. Magic's drain and source areas and perimeters: no cause

`tclsh studies/fidelity_hyp/areas.tcl` (fe509ad): for each node of the nine
cells' C-only extraction, the n and p diffusion area and perimeter Magic's
`.ext` states for the node against the sum of the `ad`/`as` and `pd`/`ps`
of the SPICE devices on it. They agree exactly on all 62 diffusion nodes
(e.g. o311ai_2: 6.0720 um^2, 54.320 um; fa_1: 4.6602 um^2, 51.540 um):
stacked and shared diffusions are split between their devices with nothing
lost or counted twice. The perimeters include the gate edge, as the model
cards' `permod = 1` expects (clkinv_8's shared 0.28 um strip of a 0.42 um
finger: `pd = 0.7` = half of 2 x 0.28 + 2 x 0.42).

Their whole effect bounded (`-setup studies/fidelity_hyp/nojunction.tcl`:
every `ad`, `as`, `pd`, `ps` set to 0, the plain netlist's convention),
signed median change over the nine cells, cell_rise / cell_fall /
rise_transition / fall_transition, points of %:

| netlist, corner | change | cells meeting 10 %, as extracted → without |
|---|---|---:|
| magic, tt | -5.4 / -5.7 / -3.9 / -5.5 | 5 → 1 |
| magic, ff_n40C_1v95 | -4.3 / -3.3 / -2.6 / -3.1 | 3 → 1 |
| magic_rc, tt | -5.7 / -5.2 / -4.8 / -5.3 | 9 → 6 |
| magic_rc, ff_n40C_1v95 | -3.6 / -4.4 / -3.3 / -3.7 | 8 → 8 |

Without the junctions every cell is faster still; the fast edges are not
too much junction capacitance, and the areas are the layout's. Nothing
adopted.

## 5. The nfet bins: no cause

Every device of the nine cells' Magic netlists has the W and L of the kit's
plain netlist (nfet 0.42, 0.52, 0.65 um; pfet_hvt 0.42, 0.79, 1.0 um; L
0.15 um), so both fall in the same bins. nfet_01v8 at W = 0.65 um sits on
the edge between bins 98 (0.64-0.65 um) and 89 (0.65-0.74 um).
`tclsh studies/fidelity_hyp/device.tcl` (fe509ad): the saturation current
(|Vgs| = |Vds| = 1.8 V, tt) with W 0.01 % either side of the drawn value:

| device | W (um) | Idsat (uA) | W -0.01 % | W +0.01 % |
|---|---:|---:|---:|---:|
| nfet_01v8 | 0.42 | 187.52 | +0.002 % | -0.002 % |
| nfet_01v8 | 0.52 | 249.08 | -0.012 % | +0.012 % |
| nfet_01v8 | 0.65 | 318.80 | -0.046 % | +0.046 % |
| pfet_01v8_hvt | 0.42 | 70.29 | -0.005 % | +0.005 % |
| pfet_01v8_hvt | 0.79 | 135.14 | -0.009 % | +0.009 % |
| pfet_01v8_hvt | 1.0 | 170.96 | +0.006 % | -0.006 % |

The bins join continuously: whichever bin a device falls in changes its
current by 0.05 % at most, against the 10-20 % the cells missed by.

## 6. The models' source/drain resistance: no cause

The kit's cards: `rdsmod = 0`, `rsh = 1` ohm/square, `rshg = 0.1`. Magic
writes no `nrs`/`nrd`. The same device deck with the squares of a shared
(0.14 um) and an end (0.265 um) diffusion, `nrs = nrd = length / W`: the
saturation current moves -0.010 / -0.019 % (nfet) and -0.005 / -0.009 %
(pfet_hvt) (`device.tcl`). A cell-level run with `nrs`/`nrd` on every device
of the Magic netlists was tried: ngspice's operating point of the leakage
deck failed on nand2_1 (gmin and source stepping) with these sub-ohm
resistors, so no tables; the device figures bound the effect. Nothing
adopted.

## 7. Input ramp and output thresholds: nothing differs

The kit's tt header (`sky130_fd_sc_hd__tt_025C_1v80.lib`): `driver_model :
"ramp"`, `normalized_driver_waveform` "ramp" (the input at 0, 50 and 100 %
of the swing at 0, s/1.2 and s/0.6: linear, 20-80 % in s), input and output
thresholds 50 %, slew thresholds 20/80 %, `slew_derate_from_library` 1.0.
docap reads these from the header (`docap::kit`, kit.tcl) and drives every
input with that waveform (`docap::measure::ramp`) and measures at those
thresholds (`docap::measure::Thresholds`). Read, not simulated: there is no
other waveform or threshold the header names to try.

## 8. The load: the next stage's pins against a capacitor: no cause

`studies/load_pin/study.md` (own decks, fe509ad, magic_rc, tt, slew and load
indices 0/2, 3, 6 of each cell's kit grid): the same total capacitance made
of inv_1 or inv_4 input pins (calibrated by their charge over a full swing)
against a capacitor. Pins minus capacitor, signed median over 81 points:
cell_rise -0.8 %, cell_fall -6.6 %, rise_transition +7.2 %,
fall_transition +0.2 % (at the largest load with inv_4 pins cell_rise
+14.6 %, cell_fall -12.9 %): the pins draw more than half their charge by
the 50 % crossing of a rising output (receivers switch at 0.80-0.84 V).
With pins the tables move away from the kit's (median |error| cell_fall
5.0 → 11.8 %). A Liberty table's index is the total output capacitance and
the kit's header states no receiver, so a capacitor is the table's
definition; the pins' effect depends on which receiver (inv_1 pins move
cell_rise by +1.8 to +4.4 % at the same capacitance). Nothing adopted.

## 9. The flip-flops' constraints (edfxtp_1)

`studies/edfxtp_setup/study.md` (fe509ad; docap's own constraint points
through `docap::seq::char::entries`, each hypothesis applied in the study's
script at run time; signed median / worst of ours - kit in ps at the kit's
grid points, 9 at tt, 5 or 3 at ss_n40C_1v60). Baseline on the Magic
netlist at tt: D setup rise -10 / -17, fall +33 / +50; DE setup rise
+24 / +101, fall -12 / +42; at ss D setup fall +97 / +133, DE setup rise
worst +592.

- The criterion (the kit's `violation_delay_degrade_pct`, 10 %): D setup
  fall +60 / +34 / +5 / -14 / -18 ps at tt for 5 / 10 / 20 / 40 % /
  "Q captures at all"; the kit's values sit at 19-37 % push-out of our
  curve, whose clock-to-Q grows over 77-95 ps of skew before capture. D
  setup rise moves 5 ps at most and stays 10-29 ps under the kit at any
  criterion. The header states 10 %: another percentage would be a fit.
  Not adopted.
- The histories: docap keeps the worst over the side vectors (D at 0 and 1
  for a DE point), 64-84 ps apart at the median at tt (up to 749 ps at
  ss). The kit's DE tables follow one vector, not the same one per table
  and corner; with that vector alone DE's errors are within 64 ps. docap's
  worst is the physics (at ss the kit's DE setup rise at the fastest slews,
  236 ps, is below its own D setup fall, 670 ps, for a case that moves the
  data mux the same way). Kept; writing each vector as a conditional group
  (`when`) besides the worst table is not built (GAPS.md issue/35/hypotheses).
- The netlist: the plain netlist is 56-151 ps under the kit (D and DE setup
  rise, tt and ss); magic_rc brings D setup rise closest (-5 ps tt, -7 ps
  ss) but raises D setup fall (+41, +107 ps). The parasitics are needed;
  the netlist does not explain the excess.
- The bench against the header: thresholds, driver waveform and the
  template's axis order match. The constraint runs' output load, which the
  header does not state, moves D setup fall from +34 to +18 ps (tt) at
  24.5 fF: a fit, not adopted.

What remains unexplained: D fall's soft push-out (the master latch's
feedback path); the next experiment named in the study separates the
devices from the netlist at ss. Not run: hold at ss for the variants, the
ff corners.

## 10. A path of the flow's gcd under the default Liberty

`tests/cases/gcd_path/` (README there): five setup paths of the flow's gcd
(sky130hd, routed, its SPEF), from the launching flip-flops' Q to the
capturing D, with every other load of their nets as its real cell: 21 cell
types, drives x1 to x12 (clkinv_1, maj3_2, o21ai_1/2/4, a21oi_4, a21o_4,
buf_4/6/8/12, mux2i_1/4, mux2_4 on the paths). `tclsh scripts/kitpath.tcl`
characterises them on the default netlist (magic_rc) on the kit's grid at
tt and ff_n40C_1v95 and times the design by OpenSTA under docap's Liberty
and the kit's (`docap::path::kitpaths`, `tests/kitpath.test`); the full
table is `reports/kitpath.md`.

| corner | every cell written: worst end error (20 arrivals) | docap's Liberty (gate (a) applied) |
|---|---:|---|
| tt_025C_1v80 | 3.94 % (\_101\_ fall, +3.9 %) | gate (c) met, worst 3.94 %: all 21 cells written |
| ff_n40C_1v95 | 3.94 % | not timed: a221oi_2 left out (delay 16.9 %, slew 25.2 %) |

On e5fddb0's `lib/` (`tclsh scripts/kitpath.tcl -jobs 4`; section 11),
every end arrival is within the specification's 10 % at both corners when
every characterised cell is written, and at tt under the library gate (a)
writes, which now holds all 21 cells. At ff_n40C_1v95 gate (a) leaves
a221oi_2 out (section 11: its C1 → Y rise against the kit's ff table), so
the design cannot be timed under that library; a221oi_2 stands on GAPS.md
(out/hd/magic_rc/ff_n40C_1v95/a221oi_2) with its errors.

Before e5fddb0 (at fe509ad, the port nets' resistance only): worst 5.74 %
at tt and 7.24 % at ff_n40C_1v95 with every cell written, arrivals 5.7
to 7.2 % early; under gate (a) not timed at either corner (buf_12,
mux2i_4, xnor2_4 left out at tt; a21oi_4, a221oi_2, mux2i_4, o21ai_4,
xnor2_4 at ff). The x4 cells were fast on both edges; each step of
extraction brought them closer (at tt, delay / slew median: mux2i_4 31.4 /
35.8 % plain, 21.2 / 28.7 % C-only, 14.9 / 16.5 % with the port nets'
resistance, 1.3 / 2.5 % with every net's; `tclsh scripts/fidelity.tcl
-cells 'mux2i_4 xnor2_4 buf_12 o21ai_4 a21oi_4' -netlists 'magic spice'
-corners tt` at fe509ad for the first two).

The model set tried on them (not adopted): with the kit's continuous set
(`docap::kit -models continuous`, through a `-setup` file wrapping
`docap::kit`; `tclsh scripts/fidelity.tcl ... -netlists magic_rc` at
60d7a4f) the five x4 and x12 cells meet 10 % at tt (mux2i_4 delay / slew
7.6 / 8.8 %, xnor2_4 5.5 / 5.9 %, buf_12 1.7 / 1.4 %), but of the twenty
cells of section 1 only 9 meet at tt and 2 at ff_n40C_1v95 (20 and 19 on
the discrete set): the continuous set slows every cell by 5 to 30 %, so it
does not single out what the x4 cells lack. What they lacked was the
resistance of their inner nets (section 11).

## 11. The resistance of the nets inside a cell: found, adopted

What was wrong: `extresist` finds the cell it works on through Magic's box.
docap's extraction script ran it in a Magic with no window and no box, so
it ran on no cell and said nothing. The resistors of every `magic_rc`
netlist until e5fddb0 came from `extract`'s own pass under `extract do
resistance`, which extracts the nets with a label only: the ports. The nets
inside a cell kept none: a stack's middle nodes, the inverted select of a
mux driving eight gates, the first stage's output of a buffer. The Magic
log said so ("Total Nets: 13, Nets extracted: 8" for mux2i_4, its five
internal nets left). Found by running Magic on mux2i_4 with docap's
script (`docap::magic::script`) and reading Magic's log and the netlist:
no resistor on `a_1191_21#`, `a_109_47#`, `a_109_297#`, `a_445_47#`,
`a_445_297#`.

The change (e5fddb0, `lib/docap/kit/magic.tcl`, `magic_rc.tcl`): the
script selects the top cell before `extresist all`, which then extracts
all 13 of mux2i_4's nets (206 resistors become 273). ext2spice names the
pieces of an inner net without its `#` (`a_1191_21.t6`); docap's C-only
capacitors of such a net, which the earlier code looked up by the name
with `#` and dropped, now go to the piece on which the RC file itself puts
the most capacitance, and a capacitor whose net is in neither form is an
error (a well with no tap, which no transistor touches, keeps its node).
Sharing each capacitor out over the net's eight heaviest pieces instead
moved no measured value of mux2i_4, a221oi_2 or fa_1 by more than 0.03 %
(one deck each, run with `ngspice -b` on both netlists) and took 44 % more CPU
per mux2i_4 run, so the single piece is kept. The runs of this section
were made on the same `lib/` before `RcCaps` read the C-only file in one
pass instead of two (e5fddb0): it writes the same netlists
(`tests/rc.test` checks nor3_4's by value against its fixture, and
`tests/rc_caps.test` the sharing). `docap::magic::CheckRc`
refuses an RC netlist where a transistor's drain, gate or source is on no
resistor. Over the library: every hd cell with a layout extracts (432)
except probe_p_8 and probec_p_8, on which Magic 8.3.629 stops with a
segmentation violation in `extresist` (GAPS.md
magic_rc/hd/probe-extresist), and conb_1, diode_2 and macro_sparecell,
refused on every netlist as before (a port on no transistor); hdll's 293
cells extract, its 32 sequential cells refused as before
(magic/hdll/special-nfet).

Measured: `tclsh scripts/fidelity.tcl -cells '<26 cells>' -netlists
magic_rc -corners 'tt ff_n40C_1v95' -jobs 4`, before with `-lib` a
checkout of 61879a7, after on e5fddb0's `lib/` (the twenty cells of
section 1 and the six x2-x12 cells of the gcd path that gate (a) left out,
on the kit's grid, every cell written):

tt: signed median error (%) of cell_rise / cell_fall / rise_transition / fall_transition, and delay / slew medians of |error|, before → after

| cell | cell_rise | cell_fall | rise_transition | fall_transition | delay | slew | meets |
|---|---:|---:|---:|---:|---:|---:|---|
| nor3_4 | -7.7 → +0.1 | -1.9 → -1.8 | -10.0 → +0.5 | -1.5 → -1.5 | 4.9 → 1.6 | 5.4 → 2.0 | yes → yes |
| clkinv_8 | -4.0 → -4.0 | -4.9 → -4.9 | -6.0 → -6.0 | -3.5 → -3.5 | 5.1 → 5.1 | 5.6 → 5.6 | yes → yes |
| o311ai_2 | -3.2 → +2.8 | -12.5 → +1.2 | -2.0 → +4.0 | -15.1 → +1.9 | 6.1 → 2.1 | 6.8 → 3.0 | yes → yes |
| xnor2_1 | +0.5 → +1.2 | -1.2 → +0.1 | +3.4 → +4.1 | -2.8 → -0.7 | 1.1 → 1.0 | 3.0 → 1.7 | yes → yes |
| mux2i_1 | +0.3 → +3.4 | -6.0 → +0.5 | +2.4 → +5.6 | -6.9 → +1.7 | 2.3 → 2.0 | 5.9 → 4.5 | yes → yes |
| nand2_1 | +6.7 → +6.7 | -1.6 → -0.7 | +6.5 → +6.5 | -1.6 → -0.8 | 4.0 → 4.0 | 4.3 → 3.6 | yes → yes |
| a2bb2o_1 | +6.1 → +6.7 | +3.2 → +6.4 | +7.5 → +7.8 | +0.6 → +3.5 | 4.5 → 6.6 | 6.4 → 7.1 | yes → yes |
| fa_1 | +6.4 → +7.5 | +2.7 → +4.0 | +6.9 → +8.0 | +5.3 → +7.5 | 4.5 → 6.4 | 6.8 → 7.9 | yes → yes |
| buf_1 | +4.9 → +5.6 | +4.9 → +5.9 | +6.3 → +6.3 | -0.3 → +0.3 | 4.9 → 5.6 | 4.9 → 5.5 | yes → yes |
| mux2i_4 | -14.7 → -0.3 | -15.0 → -1.1 | -16.4 → +3.2 | -13.4 → +0.5 | 14.9 → 1.3 | 16.5 → 2.5 | no → yes |
| xnor2_4 | -8.7 → -1.7 | -10.5 → -4.3 | -7.3 → +0.2 | -20.5 → -6.0 | 9.7 → 3.0 | 11.5 → 2.8 | no → yes |
| buf_12 | -7.6 → -1.9 | -2.0 → -0.1 | -9.8 → -4.9 | -1.8 → -1.5 | 5.5 → 2.4 | 10.0 → 8.8 | no → yes |
| a21oi_4 | -9.5 → -0.9 | -1.6 → +0.7 | -11.8 → +0.3 | -3.2 → +0.7 | 5.8 → 1.1 | 6.5 → 1.5 | yes → yes |
| a221oi_2 | -5.6 → +3.0 | +1.4 → +1.8 | -6.2 → +5.5 | +1.4 → +2.5 | 3.2 → 2.2 | 4.3 → 4.8 | yes → yes |
| o21ai_4 | -5.7 → -1.2 | -11.6 → +0.5 | -6.1 → +0.0 | -13.2 → +0.7 | 8.8 → 1.5 | 8.0 → 1.4 | yes → yes |
| nand2_4 | -0.4 → -0.4 | -7.0 → -0.1 | +1.2 → +1.1 | -7.2 → -0.1 | 2.7 → 1.1 | 3.6 → 1.6 | yes → yes |

Cells meeting 10 % in cap, delay and slew at tt: 23 of 26 before, 26 of 26 after.

ff_n40C_1v95: signed median error (%) of cell_rise / cell_fall / rise_transition / fall_transition, and delay / slew medians of |error|, before → after

| cell | cell_rise | cell_fall | rise_transition | fall_transition | delay | slew | meets |
|---|---:|---:|---:|---:|---:|---:|---|
| nor3_4 | -9.4 → +0.3 | -3.9 → -3.8 | -12.8 → +0.9 | -1.4 → -1.6 | 5.7 → 2.0 | 6.0 → 2.2 | yes → yes |
| clkinv_8 | -4.2 → -4.2 | -7.0 → -7.0 | -4.4 → -4.4 | -3.5 → -3.5 | 5.9 → 5.9 | 5.9 → 5.9 | yes → yes |
| o311ai_2 | -3.2 → +2.6 | -5.0 → +2.8 | -5.0 → +7.9 | -3.9 → +8.6 | 7.5 → 2.8 | 10.2 → 8.3 | no → yes |
| xnor2_1 | +0.5 → +1.2 | -0.2 → +1.2 | +3.4 → +4.2 | -0.9 → +1.2 | 1.0 → 1.3 | 2.3 → 1.8 | yes → yes |
| mux2i_1 | +1.2 → +4.9 | -2.5 → +4.7 | -0.7 → +3.6 | -8.7 → +1.9 | 4.9 → 5.1 | 3.6 → 2.5 | yes → yes |
| nand2_1 | +5.9 → +5.8 | -0.3 → +0.5 | +6.1 → +6.1 | -0.3 → +0.5 | 4.7 → 5.1 | 3.4 → 3.7 | yes → yes |
| a2bb2o_1 | +6.5 → +7.2 | +8.6 → +10.4 | +7.1 → +7.7 | +4.9 → +7.8 | 6.6 → 7.7 | 6.9 → 7.7 | yes → yes |
| fa_1 | +8.5 → +11.6 | +12.2 → +16.0 | +7.2 → +8.5 | +6.9 → +8.2 | 9.9 → 13.1 | 7.2 → 8.4 | yes → no |
| buf_1 | +5.3 → +6.3 | +5.1 → +5.7 | +5.8 → +5.8 | +1.2 → +2.1 | 5.2 → 6.0 | 5.1 → 5.4 | yes → yes |
| mux2i_4 | -11.6 → +2.5 | -10.8 → +1.6 | -22.2 → +1.2 | -17.0 → -0.0 | 12.0 → 4.0 | 20.9 → 1.2 | no → yes |
| xnor2_4 | -11.0 → -2.1 | -14.6 → -5.7 | -9.4 → -0.5 | -24.4 → -6.4 | 13.7 → 3.6 | 13.5 → 3.0 | no → yes |
| buf_12 | -9.5 → -3.9 | -2.4 → -0.2 | -9.7 → -5.0 | -0.5 → +0.6 | 5.1 → 2.9 | 9.8 → 8.8 | yes → yes |
| a21oi_4 | -3.1 → -0.1 | -4.2 → +0.7 | -9.5 → +2.4 | -2.0 → +2.8 | 8.6 → 1.8 | 10.0 → 2.8 | no → yes |
| a221oi_2 | +12.4 → +26.1 | +3.6 → +3.9 | +13.5 → +32.2 | +15.4 → +16.5 | 9.2 → 16.9 | 14.6 → 25.2 | no → no |
| o21ai_4 | -5.6 → -0.9 | -7.3 → -0.0 | -6.7 → +2.7 | -5.1 → +1.9 | 7.3 → 1.8 | 10.0 → 2.4 | no → yes |
| nand2_4 | -0.5 → -0.4 | -10.3 → -0.1 | +0.1 → +0.6 | -8.4 → +0.7 | 3.2 → 1.1 | 3.1 → 1.4 | yes → yes |

Cells meeting 10 % in cap, delay and slew at ff_n40C_1v95: 20 of 26 before, 24 of 26 after.

The stacked pull-downs that fell fast (the issue's second pattern:
o311ai_2 cell_fall −12.5 %, nand2_4 −7.0 %, o21ai_4 −11.6 % at tt) and the
x4 cells fast on both edges (mux2i_4, xnor2_4, a21oi_4) were the missing
resistance of the nets inside them: each now within 6.5 % on every edge at
both corners (signed medians). The cells whose inner nets are short move little (inv_1,
clkinv_8 not at all: they have none). Moved the wrong way: cells that were
already slow become slower, fa_1 at ff_n40C_1v95 past 10 % (delay 9.9 →
13.1 %, cell_fall +12.2 → +16.0 %) and a221oi_2 at ff_n40C_1v95 (delay 9.2
→ 16.9 %, slew 14.6 → 25.2 %). At tt both meet (6.4 % and 2.2 %).
The cause is what the kit's tables stand for (`studies/kit_vectors/`):
at ff_n40C_1v95 the kit's one table per arc follows another side vector
than at tt. a221oi_2's C1 → Y rise is 1.575 times the kit's with docap's
default (the worst vector, which gate (a) compares) and 1.037 with all its
side inputs low; fa_1's SUM fall from CIN 1.417 against 1.047 (`A&B`). Over
152 arcs of eleven cells, 58 are off by more than 10 % at ff (10 at tt), and
on 56 of them another of docap's vectors is within 10 % of the kit's,
most often the fastest. Gate (a) keeps comparing docap's worst vector with
the kit's table as it stands (choosing the nearest vector would fit docap
to the kit), so fa_1 and a221oi_2 stay left out at ff_n40C_1v95.

Over the sixteen corners (`tclsh scripts/qualified.tcl -jobs 5 -gaps 1` at
e5fddb0, the ten mission and sample cells on the sample grid;
`reports/qualified.md`): 140 of 160 cell-corners meet gate (a), against 141
at cc137e7. o311ai_2 now meets at ff_100C_1v65, ff_100C_1v95 and
ff_n40C_1v95, where it missed; fa_1 misses at those three (it missed at
ff_n40C_1v56, ff_n40C_1v65, ff_n40C_1v76 and ss_n40C_1v28 before and
still does), a2bb2o_1 at ss_n40C_1v28. At tt all ten are written on the
kit's grid, as before.

CPU: the 26 cells at both corners took 4204 s of ngspice CPU after against
2957 s before (1.42 times: the inner nets' pieces are nodes of their own),
1990 s against 1808 s wall on 4 cores.

Adopted: physics (the layout's wiring resistance, which the extraction
meant to include and did not). The default netlist stays `magic_rc`.
