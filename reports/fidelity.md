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
| 3. extresist's tolerance (1, 10, 1000) | none: the same netlists at all three | no cause |
| 4. Magic's drain/source areas and perimeters | they sum exactly to the layout's diffusion of each node; removing them all: -5.7 / -5.2 / -4.8 / -5.3 (magic_rc, tt) | no cause: the areas are the layout's |
| 5. the nfet bins | every device has the kit netlist's W/L; the bin edge at W = 0.65 um moves the saturation current by 0.05 % | no cause |
| 6. the models' source/drain resistance | nrs/nrd from the layout (rsh = 1 ohm/sq): -0.02 % saturation current | no cause |
| 7. input ramp and output thresholds | the kit's waveform is a linear ramp and its thresholds 50 % / 20-80 %, which docap reads and applies | no cause (nothing differs) |
| 8. the load (next stage's pins against a capacitor) | pins: cell_fall -6.6, rise_transition +7.2 (all points), further from the kit | no cause; a Liberty index is a capacitance |
| 9. the flip-flops' constraints (edfxtp_1) | section 9 | see section 9 |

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

What is left on the default netlist (twenty cells, e50f696): o311ai_2's slew
at ff_n40C_1v95 (10.2 %); fa_1's delay at ff_n40C_1v95 at 9.9 %.

## 3. extresist's tolerance: no effect

docap runs `extresist tolerance 10`. The nine cells extracted with tolerance
1 and 1000 (`studies/fidelity_hyp/tolerance.tcl`, `FIDELITY_TOLERANCE=1` and
`1000`, `tclsh scripts/fidelity.tcl -cells '<nine>' -netlists magic_rc
-corners 'tt ff_n40C_1v95' -setup studies/fidelity_hyp/tolerance.tcl` at
fe509ad with cc137e7's changes under lib, uncommitted then) give netlists equal to
tolerance 10's element by element (the same 23 to 225 resistors a cell):
every ngspice run was a cache hit of the tolerance-10 runs. A cell's nets
are short against its devices' own delay at every tolerance tried.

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
| tt_025C_1v80 | 5.74 % (\_088\_ rise, -5.7 %) | not timed: buf_12, mux2i_4, xnor2_4 left out |
| ff_n40C_1v95 | 7.24 % (\_088\_ rise, -7.2 %) | not timed: a21oi_4, a221oi_2, mux2i_4, o21ai_4, xnor2_4 left out |

Every end arrival is within the specification's 10 % at both corners when
every characterised cell is written; the worst path (\_044\_) within 3.1 %
at tt and 3.6 % at ff. Gate (a) leaves x4 cells out of the written library,
so the design cannot be timed under it: those cells stand on GAPS.md
(out/hd/magic_rc/...) with their errors. They are fast on both edges; each
step of extraction brings them closer but not within 10 % (at tt, delay /
slew median: mux2i_4 31.4 / 35.8 % plain, 21.2 / 28.7 % C-only, 14.9 /
16.5 % with resistance; xnor2_4 34.0 / 37.7, 20.0 / 28.1, 9.7 / 11.5 %;
`tclsh scripts/fidelity.tcl -cells 'mux2i_4 xnor2_4 buf_12 o21ai_4 a21oi_4'
-netlists 'magic spice' -corners tt`), and hypotheses 3 to 8 do not account
for it. Not measured: the contacts' and diffusion's resistance as Magic's
extresist models them against the layout.

The model set tried on them (not adopted): with the kit's continuous set
(`docap::kit -models continuous`, through a `-setup` file wrapping
`docap::kit`; `tclsh scripts/fidelity.tcl ... -netlists magic_rc` at
60d7a4f) the five x4 and x12 cells meet 10 % at tt (mux2i_4 delay / slew
7.6 / 8.8 %, xnor2_4 5.5 / 5.9 %, buf_12 1.7 / 1.4 %), but of the twenty
cells of section 1 only 9 meet at tt and 2 at ff_n40C_1v95 (20 and 19 on
the discrete set): the continuous set slows every cell by 5 to 30 %, so it
does not single out what the x4 cells lack.
