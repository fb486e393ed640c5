# Fidelity of the Magic netlists against the kit: the hypotheses

What makes docap's Magic-netlist tables differ from the kit's, one hypothesis
at a time, each measured on cells at the kit's own grid points against the
kit's tables at the same corner (every characterised cell written, no gate;
`scripts/fidelity.tcl`, median |error| per class and signed median error per
table). A cell "meets" when its capacitance, delay and transition medians are
all within the specification's 10 %. The kit's tables judge; nothing is fitted
to them.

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

## 2. Wiring resistance (`-netlist magic_rc`): measured, not yet the default

Measured before the length of diffusion in `reports/magic_rc.md` (continuous
model set). With it (section 1): 20 of 20 cells at tt and 19 of 20 at
ff_n40C_1v95 against 12 and 8 of 20 C-only. Whether `magic_rc` becomes the
default Magic netlist is issue 35's and is not decided here.

## Not yet measured by docap (issue 35, GAPS.md issue/35/hypotheses)

- extresist's tolerance;
- the drain and source areas and perimeters Magic writes for stacked and
  shared diffusions, against the layout;
- the nfet bins the devices fall in;
- the source/drain resistance of the device models;
- the input ramp and the output thresholds against the kit's header;
- the load (the next stage's pin against a capacitor);
- the flip-flops' constraints (edfxtp_1's setup at tt and ss_n40C_1v60).
