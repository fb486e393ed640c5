# edfxtp_1's setup against the kit (issue 35): four hypotheses

The starting point of issue 35: docap's setup of sky130_fd_sc_hd__edfxtp_1 is
larger than the kit's shipped tables. This study tests four possible causes,
one at a time, against the kit's `setup_rising` and `hold_rising` tables of D
and DE (rise_constraint and fall_constraint) at the kit's grid points, at tt
and at ss_n40C_1v60. Every value of ours comes from ngspice runs. The kit's
Liberty of each corner is used only as the reference.

## What was run

- Code: commit **fe509ad** of /work/main (`git -C /work/main rev-parse --short HEAD`).
  The working tree then held uncommitted changes (`docap::kit`'s default
  netlist, `checks/path_kit.tcl`, docs and tests, committed with this
  study); `git diff fe509ad -- lib/docap/char lib/docap/engine lib/docap/kit lib/docap/models`
  was empty, and every run names its netlist, so they do not touch the code
  measured here.
- Engine: `edf_run.tcl` calls `docap::seq::char::entries`
  (lib/docap/char/seq_hist.tcl). That gives the same constraint points,
  brackets, bisection (0.5 ps), criterion and worst over histories as
  `docap::cells` / `write_liberty`, together with each history's own value.
  Each hypothesis is applied in the study's own script, at run time, and
  not in docap's files:
  - H1 redefines `docap::seq::char::Degrade`, so that `-pct N` replaces
    the kit's `violation_delay_degrade_pct` (10). `-pct 1e6` leaves only
    "Q ends at the captured level by the end of the run".
  - H4 sets `docap::seq::char::cload_index` (`-cload`).
  - H3 is the kit's `-netlist`.
- Commands: run from /work/main as
  `DOCAP_CACHE=/tmp/h_edf/cache taskset -c 4,5 tclsh studies/edfxtp_setup/run_all.tcl /tmp/h_edf/res`.
  This runs every configuration below with `edf_run.tcl`, on 2 cores
  (`-jobs 2`). Then `tclsh studies/edfxtp_setup/report.tcl /tmp/h_edf/res`
  prints every table below, and `tclsh studies/edfxtp_setup/pushout.tcl /tmp/h_edf/res tt_magic`
  (or `ss_magic`) prints the push-out table. The figures below came from the
  same `edf_run.tcl` invocations run from /tmp/h_edf, two or three at once
  on cores 4-5.
- Configurations and wall times (2 cores, shared by two or three runs
  at once):

| name | corner | netlist | criterion | output load | tables | grid points | wall |
|---|---|---|---|---|---|---|---:|
| tt_magic_p10 | tt | magic | 10 % (kit) | index 0 (0.5 fF) | setup+hold, D+DE, rise+fall | all 9 | 618 s |
| tt_spice_p10 | tt | spice | 10 % | index 0 | same | all 9 | 1165 s |
| tt_magic_rc_p10 | tt | magic_rc | 10 % | index 0 | same | all 9 | 2164 s |
| tt_magic_p5 / p20 / p40 / p1e6 | tt | magic | 5 / 20 / 40 % / Q captures | index 0 | same | 5: (0,0) (1,1) (2,2) (0,2) (2,0) | 576-795 s each |
| tt_magic_c4 | tt | magic | 10 % | index 4 (24.5 fF) | same | 5 | 524 s |
| ss_magic_p10 | ss_n40C_1v60 | magic | 10 % | index 0 | setup+hold, D+DE, rise+fall | 5 | 2603 s |
| ss_spice_p10, ss_magic_rc_p10 | ss_n40C_1v60 | spice, magic_rc | 10 % | index 0 | setup only | 3: (0,0) (1,1) (2,2) | 493, 707 s |
| ss_magic_p20 / p40 / p1e6 | ss_n40C_1v60 | magic | 20 / 40 % / Q captures | index 0 | setup only | 3 | 285, 581, 284 s (DE's glitch points from the cache) |
| ss_magic_c4 | ss_n40C_1v60 | magic | 10 % | index 4 | setup only | 3 | 405 s |

Grid point (i,j) is i = CLK slew index and j = D/DE slew index of the kit's
`vio_3_3_1` template (`related_pin_transition`, `constrained_pin_transition`):
0.01 / 0.5 / 1.5 ns at tt, and 0.01 / 2.5 / 5 ns at ss. Each table's error
below is ours minus the kit's: the signed median over its grid points, the
worst (the largest |error|, with its sign), and the signed median in % of
|kit| (values near zero inflate the %). Which of the two tables is which
follows docap's convention: rise_constraint is the constrained pin rising.

Two of the eight tables are measured with the glitch criterion and not
with the push-out criterion, so neither the criterion (H1) nor the load (H4)
moves them:
- DE setup fall: DE falls before the clock, so the flop keeps IQ. The
  output must stay within 10 % of Vdd.
- DE hold rise: DE rises after the clock.

## Baseline: docap as it is (Magic netlist, 10 %)

Each cell: signed median / worst error (ps), ours minus the kit's, (signed median %).

Baseline, Magic netlist, tt (grid points: all 9)

| pin | constraint | table | tt magic 10 % |
|---|---|---|---:|
| D | setup | rise | -10 / -17 (-5 %) |
| D | setup | fall | +33 / +50 (+10 %) |
| D | hold | rise | +14 / +35 (+5 %) |
| D | hold | fall | -10 / -26 (-4 %) |
| DE | setup | rise | +24 / +101 (+11 %) |
| DE | setup | fall | -12 / +42 (-2 %) |
| DE | hold | rise | +9 / +140 (+17 %) |
| DE | hold | fall | +5 / +62 (+1 %) |

Baseline, Magic netlist, ss_n40C_1v60 (grid points: (0,0) (1,1) (2,2) (0,2) (2,0))

| pin | constraint | table | ss magic 10 % |
|---|---|---|---:|
| D | setup | rise | -21 / -29 (-3 %) |
| D | setup | fall | +97 / +133 (+7 %) |
| D | hold | rise | +26 / +37 (+3 %) |
| D | hold | fall | -54 / -81 (-3 %) |
| DE | setup | rise | -24 / +592 (-3 %) |
| DE | setup | fall | +3 / +179 (+0 %) |
| DE | hold | rise | -46 / +350 (-6 %) |
| DE | hold | fall | -23 / +200 (-1 %) |

The tables that stand out at 10 % are D setup fall (+33 ps at tt, +97 ps at
ss) and DE's worst points (+101 ps setup rise and +140 ps hold rise at tt;
+592, +179, +350 and +200 ps at ss). D setup rise is 10-29 ps below the
kit's. The issue's own figures (about 55 ps at tt; 196 ps D and 310 ps DE
at ss) were not re-derived. The numbers here are at the kit's grid points.

## H1: the pass/fail criterion (push-out of clock-to-Q)

H1 push-out criterion, Magic, tt (grid points: (0,0) (1,1) (2,2) (0,2) (2,0))

| pin | constraint | table | 5 % | 10 % (kit) | 20 % | 40 % | Q captures |
|---|---|---|---:|---:|---:|---:|---:|
| D | setup | rise | -8 / -15 (-5 %) | -10 / -16 (-5 %) | -12 / -18 (-6 %) | -12 / -21 (-6 %) | -13 / -23 (-6 %) |
| D | setup | fall | +60 / +93 (+18 %) | +34 / +50 (+10 %) | +5 / +23 (+2 %) | -14 / -27 (-6 %) | -18 / -39 (-8 %) |
| D | hold | rise | +16 / +38 (+8 %) | +12 / +35 (+5 %) | +9 / +33 (+3 %) | +5 / +31 (+3 %) | +4 / +30 (+3 %) |
| D | hold | fall | -4 / -18 (-1 %) | -10 / -26 (-4 %) | -15 / -31 (-6 %) | -17 / -34 (-7 %) | -18 / -38 (-7 %) |
| DE | setup | rise | +48 / +102 (+18 %) | +28 / +101 (+11 %) | -6 / +100 (-2 %) | -30 / +100 (-11 %) | -35 / +100 (-14 %) |
| DE | setup | fall | -12 / +42 (-2 %) | -12 / +42 (-2 %) | -12 / +42 (-2 %) | -12 / +42 (-2 %) | -12 / +42 (-2 %) |
| DE | hold | rise | +9 / +140 (+8 %) | +9 / +140 (+8 %) | +9 / +140 (+8 %) | +9 / +140 (+8 %) | +9 / +140 (+8 %) |
| DE | hold | fall | +4 / +69 (+1 %) | +1 / +62 (+0 %) | -2 / +58 (-1 %) | -3 / +56 (-1 %) | -4 / +55 (-1 %) |

H1 push-out criterion, Magic, ss_n40C_1v60 (grid points: (0,0) (1,1) (2,2))

| pin | constraint | table | 10 % (kit) | 20 % | 40 % | Q captures |
|---|---|---|---:|---:|---:|---:|
| D | setup | rise | -21 / -29 (-3 %) | -25 / -34 (-4 %) | -29 / -38 (-5 %) | -40 / -51 (-6 %) |
| D | setup | fall | +97 / +100 (+7 %) | +32 / +70 (+3 %) | +13 / +54 (+1 %) | -6 / -102 (-1 %) |
| D | hold | rise | +27 / +37 (+3 %) | - | - | - |
| D | hold | fall | -54 / -81 (-6 %) | - | - | - |
| DE | setup | rise | -25 / +592 (-4 %) | -29 / +501 (-4 %) | -32 / +437 (-5 %) | -42 / +384 (-6 %) |
| DE | setup | fall | -3 / -13 (-0 %) | -3 / -13 (-0 %) | -3 / -13 (-0 %) | -3 / -13 (-0 %) |
| DE | hold | rise | -40 / +350 (-11 %) | - | - | - |
| DE | hold | fall | -23 / -40 (-2 %) | - | - | - |

D's values at each criterion, and where the kit's value falls on our
push-out curve. The push-out is interpolated in log(pct) between the two
sweep values around it. A value below the 5 % point (or the 10 % point at
ss, where no 5 % run was made) means that the kit needs more setup than any
criterion gives on our curve.

tt (Magic):

| D | table | point | kit (ps) | 5 % | 10 % | 20 % | 40 % | captures | push-out at the kit's value |
|---|---|---|---:|---:|---:|---:|---:|---:|---:|
| setup | rise | (0,0) | 120.4 | 114.6 | 111.8 | 110.0 | 108.7 | 107.8 | < 5 % |
| setup | rise | (0,2) | 416.8 | 409.3 | 403.5 | 399.3 | 396.1 | 394.2 | < 5 % |
| setup | rise | (1,1) | 201.0 | 192.5 | 191.2 | 189.5 | 188.6 | 188.2 | < 5 % |
| setup | rise | (2,0) | 29.1 | 20.7 | 19.3 | 18.5 | 18.0 | 18.0 | < 5 % |
| setup | rise | (2,2) | 313.3 | 298.5 | 296.9 | 295.6 | 294.8 | 294.8 | < 5 % |
| setup | fall | (0,0) | 243.7 | 294.3 | 278.0 | 248.6 | 216.9 | 204.2 | 22 % |
| setup | fall | (0,2) | 734.2 | 793.8 | 778.7 | 757.2 | 731.0 | 716.2 | 37 % |
| setup | fall | (1,1) | 309.6 | 362.3 | 338.1 | 308.7 | 289.5 | 285.3 | 20 % |
| setup | fall | (2,0) | 16.9 | 96.6 | 47.4 | 13.8 | 2.6 | 1.1 | 19 % |
| setup | fall | (2,2) | 507.4 | 600.8 | 557.1 | 524.6 | 512.1 | 510.4 | > 40 % |
| hold | rise | (0,0) | -100.5 | -62.9 | -65.2 | -67.5 | -69.3 | -70.2 | > 40 % |
| hold | rise | (0,2) | -373.8 | -345.5 | -354.8 | -362.7 | -368.8 | -372.0 | > 40 % |
| hold | rise | (1,1) | -179.9 | -168.6 | -172.0 | -174.6 | -176.3 | -176.7 | > 40 % |
| hold | rise | (2,0) | -11.6 | -2.1 | -4.8 | -6.9 | -7.7 | -7.9 | > 40 % |
| hold | rise | (2,2) | -287.3 | -271.5 | -275.2 | -278.1 | -279.4 | -279.4 | > 40 % |
| hold | fall | (0,0) | -166.5 | -151.7 | -156.7 | -161.2 | -164.4 | -166.2 | > 40 % |
| hold | fall | (0,2) | -642.3 | -649.7 | -660.3 | -669.3 | -676.2 | -680.5 | < 5 % |
| hold | fall | (1,1) | -250.7 | -254.2 | -260.6 | -265.3 | -267.8 | -268.7 | < 5 % |
| hold | fall | (2,0) | 25.0 | 23.0 | 16.7 | 12.7 | 10.9 | 10.3 | < 5 % |
| hold | fall | (2,2) | -457.0 | -475.0 | -482.5 | -488.0 | -490.4 | -490.9 | < 5 % |

ss_n40C_1v60 (Magic):

| D | table | point | kit (ps) | 10 % | 20 % | 40 % | captures | push-out at the kit's value |
|---|---|---|---:|---:|---:|---:|---:|---:|
| setup | rise | (0,0) | 234.5 | 223.3 | 219.9 | 216.2 | 206.3 | < 10 % |
| setup | rise | (1,1) | 619.1 | 597.7 | 593.7 | 590.1 | 579.5 | < 10 % |
| setup | rise | (2,2) | 895.6 | 866.6 | 862.0 | 857.2 | 844.5 | < 10 % |
| setup | fall | (0,0) | 670.3 | 767.0 | 684.5 | 620.5 | 567.9 | 23 % |
| setup | fall | (1,1) | 1016.4 | 1092.5 | 1048.6 | 1029.6 | 1010.6 | > 40 % |
| setup | fall | (2,2) | 1529.1 | 1628.9 | 1599.0 | 1582.7 | 1564.9 | > 40 % |

- **D rise**: the setup hardly depends on the criterion. From 10 % to "Q
  captures at all" it moves by 1-9 ps at tt and by 17-22 ps at ss. The
  kit's value lies above even our 5 % point (tt) or our 10 % point (ss).
  The 10-29 ps by which we are low is therefore not the criterion.
- **D fall**: the push-out curve is soft. At tt, 5 % to "captures" spans
  90 ps at (0,0), 77 at (1,1) and 95 at (2,0). At 10 % we are +33 ps
  (tt) and +97 ps (ss) above the kit. The kit's values fall at 19-37 %
  push-out on our curves (one tt point and two ss points lie beyond 40 %).
  At "captures" we are below the kit: -18 ps at tt, -6 ps at ss. The two
  capture limits straddle the kit, so the excess lives in the part of the
  curve between capture and 10 %. Our clock-to-Q grows gradually there,
  where the kit's curve must be steeper.
- **DE**: the median follows the criterion (tt setup rise +28 -> -35 ps).
  The worst point does not move (+100 ps at tt, +592 -> +384 ps at ss):
  it is the history (H2).
- The kit's header states 10 % for every constraint of this cell, so a
  different percentage would fit the kit, not model the cell. It is not
  adoptable.

## H2: the histories (side vectors and clock phases)

For each table: which history sets the entry, how far apart the histories
are, and the error of docap's worst against the error of each side vector
alone, of the lesser of the two vectors, and of the long or short clock
phase alone. D has one side vector (DE=1, IQ set by the edge); DE has two
(D=0 IQ=1 and D=1 IQ=0).

H2 histories, tt_magic_p10

tt_magic_p10.tcl: per table, the history that sets the entry (count), the spread between
histories (max - min, median / worst, ps), and the signed median / worst error (ps) against the
kit of docap's worst and of each vector or phase alone

| pin | constraint | table | sets the entry | spread median / worst | all histories | vector A | vector B | least of the vectors | long phase only | short phase only |
|---|---|---|---|---:|---:|---:|---:|---:|---:|---:|
| D | setup | rise | DE=1 IQ=0, long (7); DE=1 IQ=0, short (2) | 0.3 / 0.9 | -10.1 / -16.7 | DE=1 IQ=0: -10.1 / -16.7 | - | -10.1 / -16.7 | -10.2 / -16.7 | -10.1 / -16.7 |
| D | setup | fall | DE=1 IQ=1, short (8); DE=1 IQ=1, long (1) | 0.8 / 7.7 | +32.5 / +49.7 | DE=1 IQ=1: +32.5 / +49.7 | - | +32.5 / +49.7 | +29.7 / +48.4 | +32.5 / +49.7 |
| D | hold | rise | DE=1 IQ=1, short (3); DE=1 IQ=1, long (6) | 0.0 / 29.4 | +13.8 / +35.3 | DE=1 IQ=1: +13.8 / +35.3 | - | +13.8 / +35.3 | +7.9 / +19.0 | +13.8 / +35.3 |
| D | hold | fall | DE=1 IQ=0, short (9) | 0.6 / 14.0 | -9.9 / -25.6 | DE=1 IQ=0: -9.9 / -25.6 | - | -9.9 / -25.6 | -10.3 / -26.4 | -9.9 / -25.6 |
| DE | setup | rise | D=0 IQ=1, short (6); D=0 IQ=1, long (1); D=1 IQ=0, long (2) | 83.7 / 202.9 | +23.9 / +101.2 | D=0 IQ=1: +19.6 / +32.2 | D=1 IQ=0: -31.9 / -170.2 | -31.9 / -170.2 | +22.6 / +101.2 | +23.9 / +101.2 |
| DE | setup | fall | D=1 IQ=0, long (7); D=0 IQ=1, long (1); D=0 IQ=1, short (1) | 71.1 / 186.7 | -11.5 / +42.3 | D=0 IQ=1: -67.0 / -198.2 | D=1 IQ=0: -12.4 / -15.1 | -67.0 / -198.2 | -11.5 / +42.3 | -12.1 / +42.3 |
| DE | hold | rise | D=1 IQ=0, short (3); D=0 IQ=1, long (4); D=1 IQ=0, long (2) | 63.6 / 131.8 | +9.4 / +140.2 | D=0 IQ=1: -7.7 / +140.2 | D=1 IQ=0: +8.9 / +14.0 | -7.7 / -123.3 | +9.4 / +140.2 | +9.4 / +139.8 |
| DE | hold | fall | D=0 IQ=1, short (3); D=0 IQ=1, long (4); D=1 IQ=0, short (2) | 65.2 / 177.7 | +4.9 / +61.9 | D=0 IQ=1: +0.6 / +41.4 | D=1 IQ=0: -17.0 / -182.2 | -17.0 / -182.2 | +1.6 / +61.4 | +4.9 / +61.9 |

H2 histories, ss_magic_p10

ss_magic_p10.tcl: per table, the history that sets the entry (count), the spread between
histories (max - min, median / worst, ps), and the signed median / worst error (ps) against the
kit of docap's worst and of each vector or phase alone

| pin | constraint | table | sets the entry | spread median / worst | all histories | vector A | vector B | least of the vectors | long phase only | short phase only |
|---|---|---|---|---:|---:|---:|---:|---:|---:|---:|
| D | setup | rise | DE=1 IQ=0, long (5) | 0.0 / 0.3 | -21.4 / -29.0 | DE=1 IQ=0: -21.4 / -29.0 | - | -21.4 / -29.0 | -21.4 / -29.0 | -21.4 / -29.0 |
| D | setup | fall | DE=1 IQ=1, short (5) | 1.2 / 12.2 | +96.7 / +133.2 | DE=1 IQ=1: +96.7 / +133.2 | - | +96.7 / +133.2 | +84.4 / +131.6 | +96.7 / +133.2 |
| D | hold | rise | DE=1 IQ=1, short (1); DE=1 IQ=1, long (4) | 0.4 / 28.2 | +25.6 / +36.9 | DE=1 IQ=1: +25.6 / +36.9 | - | +25.6 / +36.9 | +18.2 / +26.6 | +25.6 / +36.9 |
| D | hold | fall | DE=1 IQ=0, short (4); DE=1 IQ=0, long (1) | 0.4 / 15.6 | -54.5 / -81.3 | DE=1 IQ=0: -54.5 / -81.3 | - | -54.5 / -81.3 | -54.9 / -81.6 | -54.5 / -81.3 |
| DE | setup | rise | D=0 IQ=1, short (2); D=1 IQ=0, long (3) | 120.0 / 605.7 | -23.7 / +591.5 | D=0 IQ=1: -69.3 / +591.5 | D=1 IQ=0: -25.4 / -34.9 | -69.3 / -528.1 | -23.7 / +571.3 | -23.7 / +591.5 |
| DE | setup | fall | D=1 IQ=0, long (4); D=0 IQ=1, short (1) | 248.2 / 748.9 | +2.9 / +178.8 | D=0 IQ=1: -245.1 / -746.1 | D=1 IQ=0: -2.9 / -20.4 | -245.1 / -746.1 | +2.9 / +178.4 | +2.1 / +178.8 |
| DE | hold | rise | D=1 IQ=0, short (1); D=0 IQ=1, long (4) | 106.0 / 523.1 | -46.4 / +349.8 | D=0 IQ=1: -48.4 / -63.6 | D=1 IQ=0: -145.4 / -562.4 | -145.4 / -562.4 | -46.4 / +349.5 | -46.8 / +349.8 |
| DE | hold | fall | D=0 IQ=1, short (1); D=0 IQ=1, long (3); D=1 IQ=0, long (1) | 245.6 / 722.4 | -23.0 / +200.4 | D=0 IQ=1: -23.0 / -39.9 | D=1 IQ=0: -229.1 / -754.2 | -229.1 / -754.2 | -23.0 / +200.4 | -23.4 / +200.4 |

H2 histories, tt_spice_p10

tt_spice_p10.tcl: per table, the history that sets the entry (count), the spread between
histories (max - min, median / worst, ps), and the signed median / worst error (ps) against the
kit of docap's worst and of each vector or phase alone

| pin | constraint | table | sets the entry | spread median / worst | all histories | vector A | vector B | least of the vectors | long phase only | short phase only |
|---|---|---|---|---:|---:|---:|---:|---:|---:|---:|
| D | setup | rise | DE=1 IQ=0, long (7); DE=1 IQ=0, short (2) | 0.0 / 0.5 | -55.6 / -172.1 | DE=1 IQ=0: -55.6 / -172.1 | - | -55.6 / -172.1 | -55.6 / -172.6 | -55.6 / -172.1 |
| D | setup | fall | DE=1 IQ=1, long (1); DE=1 IQ=1, short (8) | 0.8 / 1.4 | -33.3 / -127.0 | DE=1 IQ=1: -33.3 / -127.0 | - | -33.3 / -127.0 | -33.7 / -127.9 | -33.3 / -127.0 |
| D | hold | rise | DE=1 IQ=1, short (2); DE=1 IQ=1, long (7) | 0.0 / 7.6 | +57.2 / +182.7 | DE=1 IQ=1: +57.2 / +182.7 | - | +57.2 / +182.7 | +56.0 / +182.7 | +57.2 / +182.7 |
| D | hold | fall | DE=1 IQ=0, short (4); DE=1 IQ=0, long (5) | 0.3 / 2.7 | +18.3 / +132.9 | DE=1 IQ=0: +18.3 / +132.9 | - | +18.3 / +132.9 | +18.3 / +132.4 | +18.3 / +132.9 |
| DE | setup | rise | D=0 IQ=1, long (1); D=0 IQ=1, short (4); D=1 IQ=0, long (3); D=1 IQ=0, short (1) | 56.3 / 109.8 | -74.5 / -164.3 | D=0 IQ=1: -83.8 / -184.8 | D=1 IQ=0: -99.2 / -211.8 | -106.0 / -211.8 | -74.5 / -164.3 | -74.5 / -164.3 |
| DE | setup | fall | D=1 IQ=0, long (6); D=0 IQ=1, long (3) | 53.7 / 132.8 | -58.1 / -171.9 | D=0 IQ=1: -94.2 / -304.8 | D=1 IQ=0: -58.1 / -171.9 | -94.2 / -304.8 | -58.1 / -171.9 | -58.1 / -172.4 |
| DE | hold | rise | D=1 IQ=0, short (1); D=1 IQ=0, long (2); D=0 IQ=1, long (6) | 40.9 / 124.7 | +51.5 / +196.1 | D=0 IQ=1: +48.3 / +196.1 | D=1 IQ=0: +51.5 / +155.2 | +43.5 / +155.2 | +51.2 / +196.1 | +51.5 / +196.1 |
| DE | hold | fall | D=0 IQ=1, short (1); D=0 IQ=1, long (5); D=1 IQ=0, short (1); D=1 IQ=0, long (2) | 50.4 / 121.4 | +41.9 / +100.7 | D=0 IQ=1: +41.9 / +100.7 | D=1 IQ=0: +17.6 / -59.2 | -20.8 / -59.2 | +41.9 / +100.7 | +41.9 / +100.7 |


- **D**: the side vector is fixed, and the two clock phases differ by
  less than 1.2 ps at the median. The short phase adds up to 29 ps to D's
  hold rise at (0,0) (tt: long phase alone +7.9 / +19.0 ps, docap +13.8 /
  +35.3 ps). That is docap's own documented history (seq_cons.tcl header);
  it does not touch setup.
- **DE**: the two side vectors are far apart: 64-84 ps at the median and
  up to 203 ps at tt; 106-248 ps at the median and up to 749 ps at ss. All
  of DE's large errors come from the vector that the kit's table does not
  follow. Within each table and corner, the kit follows one vector:
  - tt: setup rise D=0 IQ=1 (+20 / +32 ps), setup fall D=1 IQ=0
    (-12 / -15), hold rise D=1 IQ=0 (+9 / +14), hold fall D=0 IQ=1
    (+1 / +41);
  - ss: setup rise D=1 IQ=0 (-25 / -35), setup fall D=1 IQ=0 (-3 / -20),
    hold rise D=0 IQ=1 (-48 / -64), hold fall D=0 IQ=1 (-23 / -40).

  The vector of setup rise changes between tt and ss. Neither "the
  lesser of the vectors" nor any one fixed vector reproduces the kit at
  both corners.
- **Docap's worst is physics.** When DE rises with D=0 and IQ=1, the mux
  in front of the master moves the same way as when D falls with DE=1.
  The kit's own tables show that the kit's DE table is not the worst over
  the side vectors:
  - at ss, (0,0), the kit's DE setup rise is 236 ps while its own D setup
    fall is 670 ps (ours: 808-828 ps for DE with D=0, 767 ps for D fall);
  - at tt, (2,2), the kit's DE setup rise is 180 ps while its own D setup
    rise is 313 ps (ours: 281 ps for DE with D=1, 297 ps for D rise).

  A design can present either vector, so the plain table must stay the
  worst.

## H3: the netlist

H3 netlist, tt (grid points: all 9)

| pin | constraint | table | spice | magic | magic_rc |
|---|---|---|---:|---:|---:|
| D | setup | rise | -56 / -172 (-28 %) | -10 / -17 (-5 %) | -5 / -9 (-3 %) |
| D | setup | fall | -33 / -127 (-12 %) | +33 / +50 (+10 %) | +41 / +59 (+12 %) |
| D | hold | rise | +57 / +183 (+31 %) | +14 / +35 (+5 %) | +8 / +35 (+3 %) |
| D | hold | fall | +18 / +133 (+11 %) | -10 / -26 (-4 %) | -9 / -27 (-5 %) |
| DE | setup | rise | -74 / -164 (-30 %) | +24 / +101 (+11 %) | +38 / +113 (+16 %) |
| DE | setup | fall | -58 / -172 (-19 %) | -12 / +42 (-2 %) | -0 / +55 (-0 %) |
| DE | hold | rise | +51 / +196 (+34 %) | +9 / +140 (+17 %) | +3 / +135 (+5 %) |
| DE | hold | fall | +42 / +101 (+20 %) | +5 / +62 (+1 %) | -5 / +56 (-2 %) |

H3 netlist, ss_n40C_1v60 (grid points: (0,0) (1,1) (2,2))

| pin | constraint | table | spice | magic | magic_rc |
|---|---|---|---:|---:|---:|
| D | setup | rise | -151 / -180 (-24 %) | -21 / -29 (-3 %) | -7 / -11 (-1 %) |
| D | setup | fall | -8 / -258 (-1 %) | +97 / +100 (+7 %) | +107 / +127 (+9 %) |
| DE | setup | rise | -118 / +210 (-14 %) | -25 / +592 (-4 %) | -4 / +628 (-1 %) |
| DE | setup | fall | -111 / -285 (-10 %) | -3 / -13 (-0 %) | +7 / +13 (+1 %) |
| D | hold | rise | - | +27 / +37 (+3 %) | - |
| D | hold | fall | - | -54 / -81 (-6 %) | - |
| DE | hold | rise | - | -40 / +350 (-11 %) | - |
| DE | hold | fall | - | -23 / -40 (-2 %) | - |


- **spice** (no parasitics) is far below the kit for every setup table.
  D rise is -56 ps at tt and -151 ps at ss; DE setup rise is -74 and
  -118 ps. Holds are correspondingly larger. The extracted capacitance of
  the latch nodes is real, and it is needed.
- **magic_rc** against magic: D setup rise comes closest to the kit
  (-5 / -9 ps at tt, -7 / -11 ps at ss). D setup fall grows by 8-10 ps
  (+41 at tt, +107 at ss), and DE's outliers grow (+113 at tt, +628 at
  ss). Wiring resistance makes the D-fall excess slightly worse and does
  not explain it.

## H4: the bench against the kit's header

- Checked without a run, in the kit dict and docap's deck code
  (seq_deck.tcl `pwl`, measure.tcl):
  - The thresholds agree with the header: input and output 50 %, slew
    20-80 %, `slew_derate_from_library` 1.0.
  - The ramps of D, DE and CLK are the header's
    `normalized_driver_waveform`, which is linear from 0 to Vdd in
    slew/0.6, placed by its 50 % crossing.
  - The slews are the kit's `vio_3_3_1` indices, and their order
    (index_1 = related_pin_transition, index_2 = constrained_pin_transition)
    is the template's.
  - The side pins are set during the load pulse, long before the edge.
- The output load of the constraint runs is not stated in the kit's
  Liberty. docap uses the smallest load of Q's grid (`cload_index 0`,
  0.5 fF). The runs below use index 4 (24.5 fF). Index 6 (171 fF) could
  not be placed: at tt the pass end of D's first bracket failed. Q had not
  crossed 50 % by the end of the run, because the settling time is 3.5 tq
  and Q's RC at that load is about 1.1 ns.

H4 output load of the constraint runs, Magic, tt (grid points: (0,0) (1,1) (2,2) (0,2) (2,0))

| pin | constraint | table | index 0 (0.5 fF) | index 4 (24.5 fF) |
|---|---|---|---:|---:|
| D | setup | rise | -10 / -16 (-5 %) | -11 / -17 (-5 %) |
| D | setup | fall | +34 / +50 (+10 %) | +18 / +36 (+7 %) |
| D | hold | rise | +12 / +35 (+5 %) | +11 / +34 (+4 %) |
| D | hold | fall | -10 / -26 (-4 %) | -12 / -28 (-5 %) |
| DE | setup | rise | +28 / +101 (+11 %) | +13 / +101 (+6 %) |
| DE | setup | fall | -12 / +42 (-2 %) | -12 / +42 (-2 %) |
| DE | hold | rise | +9 / +140 (+8 %) | +9 / +140 (+8 %) |
| DE | hold | fall | +1 / +62 (+0 %) | -0 / +60 (-0 %) |

H4 output load of the constraint runs, Magic, ss_n40C_1v60 (grid points: (0,0) (1,1) (2,2))

| pin | constraint | table | index 0 | index 4 |
|---|---|---|---:|---:|
| D | setup | rise | -21 / -29 (-3 %) | -23 / -30 (-4 %) |
| D | setup | fall | +97 / +100 (+7 %) | +60 / +92 (+6 %) |
| D | hold | rise | +27 / +37 (+3 %) | - |
| D | hold | fall | -54 / -81 (-6 %) | - |
| DE | setup | rise | -25 / +592 (-4 %) | -27 / +543 (-4 %) |
| DE | setup | fall | -3 / -13 (-0 %) | -3 / -13 (-0 %) |
| DE | hold | rise | -40 / +350 (-11 %) | - |
| DE | hold | fall | -23 / -40 (-2 %) | - |


- A larger load lengthens clock-to-Q, so the 10 % push-out is more
  absolute time.
  - D setup fall: +34 -> +18 ps at tt, +97 -> +60 ps at ss.
  - DE setup rise median: +28 -> +13 ps at tt.
  - D rise and DE's worst points do not move.
- This is the same lever as H1, and the kit does not say which load it
  used. Adopting it would be a fit.

## Not run, and why

- Time limit, about 2.5 h on 2 cores (ss points take about 2.5 times tt's):
  - hold at ss for the criterion, netlist and load variants (setup only,
    3 of 9 points);
  - a 5 % run at ss;
  - the 4 ss points outside the 5 and 3 chosen.
- ff corners.
- spice and magic_rc with the criterion sweep.
- Load index 6, which cannot be placed by docap's current settling time.
- The model section, as a cause of D fall's soft curve at ss. It was not
  separated here (reports/seq_history.md notes that the ss model section
  is less extreme than the kit's ss tables).
- Independent decks. Every number is docap's own point generator with the
  one stated change. docap's own probe at +-5 ps was not repeated for these
  variants.

## Conclusion

- **Physics, on docap's side, to keep:**
  - **The worst over histories (H2).** It causes DE's largest excesses:
    +101 ps setup rise and +140 ps hold rise at tt; +592, +179, +350 and
    +200 ps at ss. The kit's DE tables follow a single side vector, and
    not the same one at both corners. They sit hundreds of ps below the
    kit's own D-fall setup for a case that moves the mux the same way.
    The one possible adoption leaves the plain table as it is: write each
    side vector as a conditional group as well (`when : "D"` /
    `when : "!D"`, `sdf_cond`), as combinational arcs already are. The
    code that would change:
    - `docap::seq::char::Points` in lib/docap/char/seq_char.tcl (carry
      the vector of each constraint point in its meta);
    - `Keep` in seq_time.tcl / the constraint collection in seq_run.tcl
      (keep per vector as well as the worst);
    - the ff group writer of the Liberty (write the conditional groups).
  - **Extracted parasitics (H3).** The plain netlist is 56-151 ps below the
    kit. The netlist does not explain the excess, which grows slightly
    with wiring R. On D rise magic_rc is the closest netlist (-5 ps at tt,
    -7 ps at ss); that is no reason to change anything for this issue.
- **Not physics, not to adopt: the push-out percentage (H1) and the
  constraint load (H4).** They remove most of D setup fall's excess:
  - criterion: +33 -> +5 ps at 20 % (tt); +97 -> +32 ps at 20 % and
    +13 ps at 40 % (ss);
  - load index 4: +34 -> +18 ps at tt, +97 -> +60 ps at ss.
  The header fixes 10 %, and the load is unknown, so either change would
  be a fit to the kit.
- **What remains unexplained: D fall's soft push-out curve.** Our capture
  limits straddle the kit's (D rise -13 ps, D fall -18 ps at "captures",
  tt), but our D-fall clock-to-Q rises gradually over 77-95 ps of skew (tt)
  before capture. The kit's 10 % values sit at 19-37 % (or beyond 40 %) of
  our curve. D rise is 10-29 ps short of the kit's at any criterion, so
  that gap lies in the data path, not in the criterion. The next
  experiment would separate the devices from the netlist on the master
  latch's feedback path at ss, e.g. the model section, or sa/sb
  (shared/notes/fidelity-at-tt.md).
