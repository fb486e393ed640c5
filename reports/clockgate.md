# A clock gate's setup that let a clock pulse through (issue 33, item 4)

Every number is from our own ngspice runs: sky130A sky130_fd_sc_hd, the
kit's plain netlist, tt_025C_1v80, the discrete model set, the smallest
load of the output's grid (0.0005 pF). "Setup" is `setup_rising` of a
clock gate's enable (GATE, SCE) against CLK and `setup_falling` of
dlxtp_1's D against GATE; `fall_constraint` is the enable (or D)
falling. Slews are written CLK/pin (ns).

## What was missed

An outside simulation found that at docap's written `setup_rising`
fall_constraint of sdlclkp_1's SCE at 0.01/0.01 ns (116.1 ps) GCLK passes
the full clock pulse, and stays at 1.6 % of Vdd only from 121.4 ps; GATE
likewise (107.3 ps written, 110.0 ps needed); at 0.5 and 1.5 ns docap's
SCE values (256.0, 498.0 ps) left 19.7 % and 15.9 % glitches on GCLK.

docap built each point of a clock gate's enable from one history: the
enable at 0 from the operating point, set to its old level at 0.2 ns,
the measured edges gap x tq (119 ps) later, CLK low throughout: the
latch was never clocked, and the enable had been at its old level for
0.2-0.3 ns only. The independent deck (`tests/setup_check.tcl`,
`templates/setup_check.sp`: its own sources and `.meas`, 0.5 ps steps)
runs four histories, the enable's first level (old or new) by whether a
clock pulse closed the latch holding it:

- held: the enable at its old level from the operating point, CLK low since;
- clocked: the same, then a 1 ns CLK pulse (the latch holds the old
  level; GCLK passes the pulse where it is 1), CLK low 0.3 ns before the
  room of the measured edges;
- set: the enable at its new level from the operating point, set to the
  old level 0.2 ns before that room (docap's history, for a falling enable);
- clocked_new: the enable at its new level, the 1 ns pulse, the enable
  set to its old level while CLK is high.

**The cause.** sdlclkp_1's latch (a transmission gate into node
a_286_413, open while CLK is low; feedback through a_464_315) has a
clocked pull-up stack, the pfet gated by the inverted clock and the one
gated by a_464_315, whose middle node a_382_413 floats while the latch
is open. In docap's history it is left at the supply by the latch's old
state (a_464_315 low) and lifted above it by coupling when the enable
rises: 20 ps before the enable falls it is at 2.15 V after the enable
was high 3.7 ns, 2.26 V after 0.2 ns; from the operating point with the
enable high, 1.80 V. At CLK's rise the stack connects it to a_286_413 and
helps the latch take the new value (a_286_413 high, GCLK kept low). After
a clock phase in which the latch held 1, the stack had connected it to
a_286_413 at 0 and it sits at 1.13 V: the latch keeps 1 and GCLK passes
the clock. A second floating node, the input NOR's pull-up stack node
a_109_369, starts lower the longer the enable was high (0.92 V 0.2 ns
after its rise, 0.73 V after 3.7 ns, 0.45 V from the operating point),
which slows the NOR's rise when the enable falls (held above set). (Node voltages: an ad-hoc
deck with the same stimuli and `meas tran ... find v(xdut.a_382_413#)
at=...`, not committed.) The passage is all-or-nothing at the fastest
slews, so no glitch threshold explains it; at slow slews the glitch grows
a few % of Vdd per ps.

Each history's own limit in the independent deck (bisection to 0.25 ps
within the written value +- 60 ps), and docap's written value before,
sdlclkp_1 SCE and GATE fall_constraint:

| pin | CLK/pin | written before | held | clocked | set | clocked_new |
|---|---|---:|---:|---:|---:|---:|
| SCE | 0.01/0.01 | 116.1 | 121.1 | 122.0 | 116.4 | 117.1 |
| SCE | 0.5/0.5 | 256.0 | 258.8 | 259.3 | 256.5 | 256.7 |
| SCE | 1.5/1.5 | 498.0 | 500.9 | 500.9 | 498.3 | 498.5 |
| GATE | 0.01/0.01 | 107.3 | 109.9 | 110.9 | 107.1 | 107.3 |
| GATE | 0.5/0.5 | 258.0 | 258.0 | 258.5 | 258.0 | 258.0 |
| GATE | 1.5/1.5 | 504.3 | 506.6 | 506.4 | 504.7 | 504.7 |

Our runs give the outside figures (the "before" table below, at the
written value): at the old 116.13 ps every history passes the full
pulse (the set history's own limit is 116.4 ps at 0.5 ps steps, docap's
5 ps steps wrote 116.13); SCE at 256.03 and 498.05 ps peaks at 20.8 % and
16.0 % of Vdd from clocked, 19.3 % and 15.7 % from held (outside:
19.7 %, 15.9 %); GATE at 107.34 ps passes the full pulse from held and
clocked (outside: 110.0 ps needed; held 109.9, clocked 110.9 ps).

**Two more causes found on the way, both measured:**

- The maximum time step of docap's bisection (5 ps) reads a slow-clock
  glitch's peak low: at the skews docap wrote with 5 ps steps the
  independent deck read GCLK's peak at 9.8-9.9 % of Vdd with 5 ps steps,
  10.0-10.2 % with 2 ps and 10.1-10.4 % with 0.5 ps (sdlclkp_1 SCE 0.5/0.5,
  1.5/0.01, GATE 1.5/0.01, dlclkp_1 GATE 1.5/0.01; the deck's step set by
  `setupcheck::tstep`, run ad hoc). A clock gate's glitch points now run
  at 1 ps (`docap::seq::deck::tmaxglitch`).
- How long the enable was at its old level, and how long the latch was
  closed, move the limit: with the enable rising (GATE, 0.01/0.01 ns),
  set gives 73.2, 85.4, 87.1 and 87.1 ps with the old level set 0.18,
  0.33, 0.83 and 2.33 ns before the constrained edge (held 85.4 ps); a
  longer closing pulse raises the falling enable's limit a little each
  decade (GATE 110.75, 110.80, 110.81, 110.86, 110.89 ps after 0.2, 0.5, 1,
  3, 10 ns; SCE 121.91 to 122.05 ps), so docap's pulse (20 tq, 1.19 ns
  here) is longer than the check's 1 ns. (Both by bisection of the
  independent deck with its pulse, `setupcheck::pulse`, and the start of
  its measured edges moved, run ad hoc.)

**Latches.** dlxtp_1's D setup (delay criterion: D->Q push-out of 10 %)
came from docap's long phase alone (the state loaded by an open pulse, the
latch closed 3 tq and opened again). The independent held history (the
latch open from the operating point with D at its old level) and clocked
(then closed 1 ns and opened again) needed 0.7-1.7 ps more: the check
failed at the written value from held or clocked at 5 of the 6 entries
below (it passed at + 5 ps everywhere). The long phase's stimulus in the
independent deck gives 129.9-130.3 ps (rise, 0.01/0.01) however long the
latch stayed open or closed (0.35-2 ns; an ad-hoc history of the deck),
held 131.3 ps: a latch left
transparent for long (the operating point) is not reached by a transient
of a few ns. A latch's setup now also runs held and clocked (the closing
pulse 20 tq, 3.49 ns for dlxtp_1 plain, 5.2 ns Magic).

## The fix

`lib/docap/char/seq_gate.tcl` (GateCons, moved out of seq_cons.tcl): the
four histories above for every setup and hold point of a clock gate's
enable, the closing pulse `clocked` x tq (seq_time.tcl, 20), the measured
edges gap x tq after the history's last edge but clocked x tq after set's,
glitch points at a 1 ps maximum step. `seq_cons.tcl`: a latch's setup
from the long phase, held and clocked. Each entry is the worst of its
histories (Keep), as before.

## After: every written setup checked at its limit

`DOCAP_JOBS=2 tclsh scripts/clockgate.tcl` at commit b17d2c6: docap's
written value (every history's own value: held / clocked / set /
clocked_new, a latch's long / held / clocked) and the independent deck
at + 5 ps, at the value and at - 5 ps from each of its histories (GCLK's
peak in % of Vdd where it must stay low, pass/fail where the output must
move):

| cell | pin | table | (i,j) CLK/pin slew | written (ps) | docap's histories (ps) | independent + 5 ps | independent at the value | independent - 5 ps | verdict |
|---|---|---|---|---:|---|---|---|---|---|
| sdlclkp_1 | GATE | fall_constraint | (0,0) 0.01/0.01 | 111.164 | 110.0 / 111.2 / 107.7 / 107.0 | held 0.5 %, clocked 0.5 %, set 0.7 %, clocked_new 0.7 % | held 0.6 %, clocked 0.8 %, set 0.9 %, clocked_new 0.8 % | held 100.0 %, clocked 100.0 %, set 100.0 %, clocked_new 100.0 % | decides at its limit |
| sdlclkp_1 | GATE | fall_constraint | (1,1) 0.5/0.5 | 258.499 | 258.0 / 258.5 / 258.0 / 258.0 | held 2.9 %, clocked 3.1 %, set 3.2 %, clocked_new 3.2 % | held 8.5 %, clocked 9.5 %, set 8.5 %, clocked_new 8.6 % | held 27.0 %, clocked 28.8 %, set 23.9 %, clocked_new 24.0 % | decides at its limit |
| sdlclkp_1 | GATE | fall_constraint | (2,2) 1.5/1.5 | 506.549 | 506.5 / 506.5 / 504.6 / 504.6 | held 4.5 %, clocked 4.5 %, set 4.0 %, clocked_new 4.0 % | held 9.7 %, clocked 9.7 %, set 7.5 %, clocked_new 7.6 % | held 21.8 %, clocked 22.4 %, set 15.7 %, clocked_new 15.8 % | decides at its limit |
| sdlclkp_1 | GATE | rise_constraint | (0,0) 0.01/0.01 | 87.480 | 86.3 / 84.8 / 87.5 / 81.4 | held pass, clocked pass, set pass, clocked_new pass | held pass, clocked pass, set pass, clocked_new pass | held fail, clocked fail, set fail, clocked_new fail | decides at its limit |
| sdlclkp_1 | GATE | rise_constraint | (1,1) 0.5/0.5 | 167.555 | 165.6 / 165.6 / 165.1 / 167.6 | held pass, clocked pass, set pass, clocked_new pass | held pass, clocked pass, set pass, clocked_new pass | held fail, clocked fail, set fail, clocked_new fail | decides at its limit |
| sdlclkp_1 | GATE | rise_constraint | (2,2) 1.5/1.5 | 319.495 | 316.2 / 316.2 / 319.2 / 319.5 | held pass, clocked pass, set pass, clocked_new pass | held pass, clocked pass, set pass, clocked_new pass | held fail, clocked fail, set fail, clocked_new fail | decides at its limit |
| sdlclkp_1 | SCE | fall_constraint | (0,0) 0.01/0.01 | 122.243 | 121.1 / 122.2 / 117.7 / 116.5 | held 0.5 %, clocked 0.5 %, set 0.6 %, clocked_new 0.6 % | held 0.6 %, clocked 0.8 %, set 0.8 %, clocked_new 0.8 % | held 100.0 %, clocked 100.0 %, set 3.0 %, clocked_new 5.4 % | decides at its limit |
| sdlclkp_1 | SCE | fall_constraint | (1,1) 0.5/0.5 | 259.488 | 259.0 / 259.5 / 257.0 / 256.5 | held 2.8 %, clocked 3.0 %, set 2.4 %, clocked_new 2.4 % | held 8.0 %, clocked 8.9 %, set 4.8 %, clocked_new 5.1 % | held 26.3 %, clocked 28.0 %, set 15.4 %, clocked_new 16.2 % | decides at its limit |
| sdlclkp_1 | SCE | fall_constraint | (2,2) 1.5/1.5 | 500.989 | 501.0 / 501.0 / 498.4 / 498.0 | held 4.5 %, clocked 4.5 %, set 3.6 %, clocked_new 3.6 % | held 9.7 %, clocked 9.8 %, set 6.6 %, clocked_new 6.7 % | held 21.5 %, clocked 22.2 %, set 14.0 %, clocked_new 14.1 % | decides at its limit |
| sdlclkp_1 | SCE | rise_constraint | (0,0) 0.01/0.01 | 92.064 | 91.3 / 89.4 / 92.1 / 84.8 | held pass, clocked pass, set pass, clocked_new pass | held pass, clocked pass, set pass, clocked_new pass | held fail, clocked fail, set fail, clocked_new fail | decides at its limit |
| sdlclkp_1 | SCE | rise_constraint | (1,1) 0.5/0.5 | 182.877 | 180.9 / 180.9 / 179.9 / 182.9 | held pass, clocked pass, set pass, clocked_new pass | held pass, clocked pass, set pass, clocked_new pass | held fail, clocked fail, set fail, clocked_new fail | decides at its limit |
| sdlclkp_1 | SCE | rise_constraint | (2,2) 1.5/1.5 | 347.619 | 344.3 / 344.3 / 347.3 / 347.6 | held pass, clocked pass, set pass, clocked_new pass | held pass, clocked pass, set pass, clocked_new pass | held fail, clocked fail, set fail, clocked_new fail | decides at its limit |
| dlclkp_1 | GATE | fall_constraint | (0,0) 0.01/0.01 | 105.816 | 105.1 / 105.8 / 103.9 / 103.1 | held 1.4 %, clocked 1.5 %, set 1.4 %, clocked_new 1.4 % | held 5.6 %, clocked 8.6 %, set 3.1 %, clocked_new 3.3 % | held 55.7 %, clocked 71.8 %, set 27.9 %, clocked_new 30.8 % | decides at its limit |
| dlclkp_1 | GATE | fall_constraint | (1,1) 0.5/0.5 | 209.073 | 208.6 / 209.1 / 207.1 / 206.6 | held 4.1 %, clocked 4.4 %, set 3.7 %, clocked_new 3.7 % | held 8.8 %, clocked 9.8 %, set 7.0 %, clocked_new 7.0 % | held 20.1 %, clocked 21.6 %, set 15.6 %, clocked_new 15.8 % | decides at its limit |
| dlclkp_1 | GATE | fall_constraint | (2,2) 1.5/1.5 | 420.870 | 420.9 / 420.9 / 419.2 / 418.9 | held 5.7 %, clocked 5.6 %, set 5.0 %, clocked_new 5.0 % | held 10.0 %, clocked 9.9 %, set 8.2 %, clocked_new 8.2 % | held 17.2 %, clocked 17.2 %, set 13.9 %, clocked_new 14.0 % | decides at its limit |
| dlclkp_1 | GATE | rise_constraint | (0,0) 0.01/0.01 | 88.626 | 88.2 / 86.7 / 88.6 / 81.4 | held pass, clocked pass, set pass, clocked_new pass | held pass, clocked pass, set pass, clocked_new pass | held fail, clocked fail, set fail, clocked_new fail | decides at its limit |
| dlclkp_1 | GATE | rise_constraint | (1,1) 0.5/0.5 | 165.578 | 164.6 / 164.6 / 163.1 / 165.6 | held pass, clocked pass, set pass, clocked_new pass | held pass, clocked pass, set pass, clocked_new pass | held fail, clocked fail, set fail, clocked_new fail | decides at its limit |
| dlclkp_1 | GATE | rise_constraint | (2,2) 1.5/1.5 | 321.130 | 318.5 / 318.5 / 320.5 / 321.1 | held pass, clocked pass, set pass, clocked_new pass | held pass, clocked pass, set pass, clocked_new pass | held fail, clocked fail, set fail, clocked_new fail | decides at its limit |
| dlxtp_1 | D | fall_constraint | (0,0) 0.01/0.01 | 39.605 | 39.6 / 36.4 / 39.3 | held pass, clocked pass, set pass, clocked_new pass | held pass, clocked pass, set pass, clocked_new pass | held fail, clocked fail, set pass, clocked_new pass | decides at its limit |
| dlxtp_1 | D | fall_constraint | (1,1) 0.5/0.5 | 25.186 | 24.2 / 24.2 / 25.2 | held pass, clocked pass, set pass, clocked_new pass | held pass, clocked pass, set pass, clocked_new pass | held fail, clocked fail, set fail, clocked_new fail | decides at its limit |
| dlxtp_1 | D | fall_constraint | (2,2) 1.5/1.5 | 15.135 | 13.3 / 14.4 / 15.1 | held pass, clocked pass, set pass, clocked_new pass | held pass, clocked pass, set pass, clocked_new pass | held fail, clocked fail, set fail, clocked_new fail | decides at its limit |
| dlxtp_1 | D | rise_constraint | (0,0) 0.01/0.01 | 131.490 | 130.2 / 131.5 / 131.5 | held pass, clocked pass, set pass, clocked_new pass | held pass, clocked pass, set pass, clocked_new pass | held fail, clocked fail, set fail, clocked_new fail | decides at its limit |
| dlxtp_1 | D | rise_constraint | (1,1) 0.5/0.5 | 106.710 | 105.1 / 106.7 / 106.7 | held pass, clocked pass, set pass, clocked_new pass | held pass, clocked pass, set pass, clocked_new pass | held fail, clocked fail, set fail, clocked_new fail | decides at its limit |
| dlxtp_1 | D | rise_constraint | (2,2) 1.5/1.5 | 48.728 | 47.3 / 48.7 / 48.7 | held pass, clocked pass, set pass, clocked_new pass | held pass, clocked pass, set pass, clocked_new pass | held fail, clocked fail, set fail, clocked_new fail | decides at its limit |

Every entry decides at its limit (24 of 24): every independent history
passes at the value and at + 5 ps, some history fails at - 5 ps. The
narrowest: dlclkp_1 GATE fall_constraint 1.5/1.5, where held reads 10.0 %
rounded and 9.96 % in the deck (9.92 % clocked). The
same at the grid points (0,2) and (2,0) of every table
(`scripts/clockgate.tcl -points "{0 2} {2 0}"` at b17d2c6: 16 of 16).

Before (`tclsh scripts/clockgate.tcl -lib DIR -bisect 1` at b17d2c6,
DIR holding `git archive 0191b78 lib templates`: docap of 0191b78, the
independent deck of b17d2c6, and each independent history's own limit):
21 of 24 entries fail at the written value, sdlclkp_1 SCE at 0.01/0.01 ns
also at + 5 ps (the clocked history passes the full pulse).

| cell | pin | table | (i,j) CLK/pin slew | written (ps) | docap's histories (ps) | independent + 5 ps | independent at the value | independent - 5 ps | verdict | independent limits (ps) |
|---|---|---|---|---:|---|---|---|---|---|---|
| sdlclkp_1 | GATE | fall_constraint | (0,0) 0.01/0.01 | 107.344 | 107.3 | held 0.6 %, clocked 0.6 %, set 0.8 %, clocked_new 0.8 % | held 100.0 %, clocked 100.0 %, set 5.4 %, clocked_new 6.2 % | held 100.0 %, clocked 100.0 %, set 100.0 %, clocked_new 100.0 % | fails at the value or + 5 ps | held 109.9, clocked 110.9, set 107.1, clocked_new 107.3 |
| sdlclkp_1 | GATE | fall_constraint | (1,1) 0.5/0.5 | 258.005 | 258.0 | held 3.1 %, clocked 3.4 %, set 3.4 %, clocked_new 3.4 % | held 9.8 %, clocked 10.8 %, set 9.6 %, clocked_new 9.6 % | held 29.6 %, clocked 31.4 %, set 25.9 %, clocked_new 26.1 % | fails at the value or + 5 ps | held 258.0, clocked 258.5, set 258.0, clocked_new 258.0 |
| sdlclkp_1 | GATE | fall_constraint | (2,2) 1.5/1.5 | 504.260 | 504.3 | held 6.2 %, clocked 6.2 %, set 5.2 %, clocked_new 5.2 % | held 14.2 %, clocked 14.3 %, set 10.6 %, clocked_new 10.7 % | held 32.6 %, clocked 100.0 %, set 21.4 %, clocked_new 21.5 % | fails at the value or + 5 ps | held 506.6, clocked 506.4, set 504.7, clocked_new 504.7 |
| sdlclkp_1 | GATE | rise_constraint | (0,0) 0.01/0.01 | 86.334 | 86.3 | held pass, clocked pass, set pass, clocked_new pass | held pass, clocked pass, set pass, clocked_new fail | held fail, clocked fail, set fail, clocked_new fail | fails at the value or + 5 ps | held 85.4, clocked 84.0, set 85.4, clocked_new 87.0 |
| sdlclkp_1 | GATE | rise_constraint | (1,1) 0.5/0.5 | 165.578 | 165.6 | held pass, clocked pass, set pass, clocked_new pass | held pass, clocked pass, set pass, clocked_new fail | held fail, clocked fail, set fail, clocked_new fail | fails at the value or + 5 ps | held 164.4, clocked 164.4, set 164.6, clocked_new 166.3 |
| sdlclkp_1 | GATE | rise_constraint | (2,2) 1.5/1.5 | 316.225 | 316.2 | held pass, clocked pass, set pass, clocked_new pass | held pass, clocked pass, set fail, clocked_new fail | held fail, clocked fail, set fail, clocked_new fail | fails at the value or + 5 ps | held 315.5, clocked 315.5, set 318.8, clocked_new 318.8 |
| sdlclkp_1 | SCE | fall_constraint | (0,0) 0.01/0.01 | 116.130 | 116.1 | held 1.0 %, clocked 100.0 %, set 0.8 %, clocked_new 0.8 % | held 100.0 %, clocked 100.0 %, set 100.0 %, clocked_new 100.0 % | held 100.0 %, clocked 100.0 %, set 100.0 %, clocked_new 100.0 % | fails at the value or + 5 ps | held 121.1, clocked 122.0, set 116.4, clocked_new 117.1 |
| sdlclkp_1 | SCE | fall_constraint | (1,1) 0.5/0.5 | 256.028 | 256.0 | held 5.3 %, clocked 5.9 %, set 3.7 %, clocked_new 3.8 % | held 19.3 %, clocked 20.8 %, set 10.9 %, clocked_new 11.5 % | held 48.2 %, clocked 51.2 %, set 28.8 %, clocked_new 29.9 % | fails at the value or + 5 ps | held 258.8, clocked 259.3, set 256.5, clocked_new 256.7 |
| sdlclkp_1 | SCE | fall_constraint | (2,2) 1.5/1.5 | 498.046 | 498.0 | held 6.9 %, clocked 6.9 %, set 5.0 %, clocked_new 5.1 % | held 15.7 %, clocked 16.0 %, set 10.3 %, clocked_new 10.4 % | held 34.4 %, clocked 100.0 %, set 21.0 %, clocked_new 21.1 % | fails at the value or + 5 ps | held 500.9, clocked 500.9, set 498.3, clocked_new 498.5 |
| sdlclkp_1 | SCE | rise_constraint | (0,0) 0.01/0.01 | 91.300 | 91.3 | held pass, clocked pass, set pass, clocked_new pass | held pass, clocked pass, set pass, clocked_new fail | held fail, clocked fail, set fail, clocked_new fail | fails at the value or + 5 ps | held 90.1, clocked 88.5, set 89.4, clocked_new 91.8 |
| sdlclkp_1 | SCE | rise_constraint | (1,1) 0.5/0.5 | 180.900 | 180.9 | held pass, clocked pass, set pass, clocked_new pass | held pass, clocked pass, set pass, clocked_new fail | held fail, clocked fail, set fail, clocked_new fail | fails at the value or + 5 ps | held 179.7, clocked 179.7, set 179.7, clocked_new 181.4 |
| sdlclkp_1 | SCE | rise_constraint | (2,2) 1.5/1.5 | 344.348 | 344.3 | held pass, clocked pass, set pass, clocked_new pass | held pass, clocked pass, set fail, clocked_new fail | held fail, clocked fail, set fail, clocked_new fail | fails at the value or + 5 ps | held 343.6, clocked 343.6, set 346.9, clocked_new 346.9 |
| dlclkp_1 | GATE | fall_constraint | (0,0) 0.01/0.01 | 103.524 | 103.5 | held 1.9 %, clocked 2.3 %, set 1.8 %, clocked_new 1.8 % | held 20.8 %, clocked 28.5 %, set 8.6 %, clocked_new 10.0 % | held 100.0 %, clocked 100.0 %, set 52.5 %, clocked_new 57.0 % | fails at the value or + 5 ps | held 104.9, clocked 105.6, set 103.3, clocked_new 103.8 |
| dlclkp_1 | GATE | fall_constraint | (1,1) 0.5/0.5 | 206.602 | 206.6 | held 5.7 %, clocked 6.3 %, set 4.9 %, clocked_new 4.9 % | held 13.6 %, clocked 15.0 %, set 10.5 %, clocked_new 10.6 % | held 27.7 %, clocked 29.5 %, set 21.6 %, clocked_new 21.9 % | fails at the value or + 5 ps | held 208.5, clocked 209.2, set 207.1, clocked_new 207.1 |
| dlclkp_1 | GATE | fall_constraint | (2,2) 1.5/1.5 | 418.581 | 418.6 | held 7.2 %, clocked 7.2 %, set 6.2 %, clocked_new 6.2 % | held 12.9 %, clocked 12.9 %, set 10.5 %, clocked_new 10.5 % | held 21.5 %, clocked 21.6 %, set 17.3 %, clocked_new 17.4 % | fails at the value or + 5 ps | held 420.9, clocked 420.9, set 419.0, clocked_new 419.3 |
| dlclkp_1 | GATE | rise_constraint | (0,0) 0.01/0.01 | 88.244 | 88.2 | held pass, clocked pass, set pass, clocked_new pass | held pass, clocked pass, set pass, clocked_new pass | held fail, clocked fail, set fail, clocked_new fail | decides at its limit | held 87.3, clocked 85.7, set 87.8, clocked_new 88.2 |
| dlclkp_1 | GATE | rise_constraint | (1,1) 0.5/0.5 | 164.589 | 164.6 | held pass, clocked pass, set pass, clocked_new pass | held pass, clocked pass, set pass, clocked_new pass | held fail, clocked fail, set fail, clocked_new fail | decides at its limit | held 163.7, clocked 163.4, set 162.7, clocked_new 164.6 |
| dlclkp_1 | GATE | rise_constraint | (2,2) 1.5/1.5 | 318.514 | 318.5 | held pass, clocked pass, set pass, clocked_new pass | held pass, clocked pass, set fail, clocked_new fail | held fail, clocked fail, set fail, clocked_new fail | fails at the value or + 5 ps | held 317.8, clocked 317.8, set 320.4, clocked_new 320.6 |
| dlxtp_1 | D | fall_constraint | (0,0) 0.01/0.01 | 39.605 | 39.6 | held pass, clocked pass, set pass, clocked_new pass | held pass, clocked pass, set pass, clocked_new pass | held fail, clocked fail, set pass, clocked_new pass | decides at its limit | held 36.3, clocked 39.1, set 34.2, clocked_new 34.2 |
| dlxtp_1 | D | fall_constraint | (1,1) 0.5/0.5 | 24.192 | 24.2 | held pass, clocked pass, set pass, clocked_new pass | held pass, clocked fail, set pass, clocked_new pass | held fail, clocked fail, set fail, clocked_new fail | fails at the value or + 5 ps | held 24.0, clocked 24.9, set 22.1, clocked_new 22.1 |
| dlxtp_1 | D | fall_constraint | (2,2) 1.5/1.5 | 13.289 | 13.3 | held pass, clocked pass, set pass, clocked_new pass | held fail, clocked fail, set pass, clocked_new pass | held fail, clocked fail, set fail, clocked_new fail | fails at the value or + 5 ps | held 14.2, clocked 14.9, set 12.1, clocked_new 12.1 |
| dlxtp_1 | D | rise_constraint | (0,0) 0.01/0.01 | 130.170 | 130.2 | held pass, clocked pass, set pass, clocked_new pass | held fail, clocked fail, set pass, clocked_new pass | held fail, clocked fail, set fail, clocked_new fail | fails at the value or + 5 ps | held 131.3, clocked 131.3, set 129.7, clocked_new 129.7 |
| dlxtp_1 | D | rise_constraint | (1,1) 0.5/0.5 | 105.053 | 105.1 | held pass, clocked pass, set pass, clocked_new pass | held fail, clocked fail, set pass, clocked_new pass | held fail, clocked fail, set fail, clocked_new fail | fails at the value or + 5 ps | held 106.5, clocked 106.5, set 104.6, clocked_new 104.6 |
| dlxtp_1 | D | rise_constraint | (2,2) 1.5/1.5 | 47.251 | 47.3 | held pass, clocked pass, set pass, clocked_new pass | held fail, clocked fail, set pass, clocked_new pass | held fail, clocked fail, set fail, clocked_new fail | fails at the value or + 5 ps | held 48.9, clocked 48.9, set 46.1, clocked_new 46.1 |

## Tests and cost

`tests/clockgate.test` (4 tests): SCE and GATE fall_constraint at
0.01/0.01 and 0.5/0.5 ns written by docap (fresh runs), each with four
histories (cg-1.0), checked by the independent deck at the value and
+-5 ps (cg-1.1); a copy of lib/ and templates/ with the old history put
back (`tests/cases/faults/clockgate_one_history.patch`, applied by
`tests/planted.tcl`: the history list and the set history's wait; cg-2.0
checks both changes are in the copy) writes 116.13 ps (SCE, 0.01),
256.03 ps (SCE, 0.5) and 106.96 ps (GATE, 0.01), and the independent
clocked history at those values passes GCLK's pulse (100 %, 20.8 %,
100 %) (cg-2.1). At GATE 0.5/0.5 the old history's value lies 0.5 ps
inside the new limit (GCLK 10.8 % there) and is not part of the planted
check. 174 s wall (262 s CPU) at b17d2c6 and 143 s wall (217 s CPU)
at 9373123 on 2 cores (`taskset -c 4,5`, `DOCAP_JOBS=2`) with an empty
cache, another test on the sibling cores; at 9373123 also
`tests/seq_history.test` 16 of 16 (473 s) and `tests/seq_kit.test` 24 of
24 at b17d2c6 (519 s).

Points: sdlclkp_1's constraint points go from 72 to 288, dlclkp_1's from
36 to 144, dlxtp_1's setup points from 18 to 54. The clock-gate points
are longer (the 20 tq pulse) and their glitch points run at 1 ps:
sdlclkp_1's eight constraint tables at the grid point (0,0), each run
by docap::seq::char::entries from an empty cache (2 jobs, cores 6-7, the
walk and time base included): 23.6 s wall, 22.5 s CPU before (commit
0191b78), 100.0 s wall, 97.5 s CPU now. dlxtp_1's 18 setup points on the
Magic netlist (one pool round, 4 jobs): 31.0 s before, 109.4 s now.
`tests/seq_kit.test` (sdlclkp_1 at the fastest slews) 519 s,
`tests/sequential.test` 1195 s and `tests/seq_history.test` 530 s, each
on 2 cores beside other runs on the sibling cores (24, 18 and 16 passed).

## Not covered

- The clock gates' hold (`hold_rising`) takes the same four histories
  but is not checked by the independent deck. docap's values at (0,0),
  (1,1), (2,2) move later by up to 4.2 ps (rise_constraint at
  0.01/0.01 ns: sdlclkp_1 SCE -39.3 -> -35.1 ps, GATE -34.8 -> -30.9 ps,
  dlclkp_1 GATE -36.3 -> -32.5 ps, from clocked_new), by at most 1.9 ps
  elsewhere and 0.8 ps on the fall_constraint (run by
  docap::seq::char::entries at b17d2c6 and 0191b78).
- A latch's hold and a flip-flop's setup and hold were not examined for
  the operating-point (held) history.
- Only the plain netlist at tt was checked by the independent deck; the
  Magic netlists and other corners run the same stimuli unchecked.
- At the fastest slews the limit is all-or-nothing and moves with the
  closing pulse's length by ~0.05 ps a decade: a check at exactly the
  written value there holds with the margin the bisection leaves (its
  pass end, within 0.5 ps of its fail end).
