# The maximum time step of delay points: from the ramp, or from the output

`tclsh studies/step/study.tcl V DIR` for V in `out`, `ramp` and `ref`, then
`tclsh studies/step/compare.tcl DIR` (run at commit b02a20a, whose engine
and study scripts this file describes; 2 ngspice processes).

**What was run.** One arc of each of ten cells (nand2_1, nor3_4, xnor2_1,
clkinv_8, fa_1, a2bb2o_1, buf_1, inv_4, o311ai_2, mux2i_1; the first arc
docap finds, its first sensitising vector, both input edges), Magic
netlists at tt, on the kit's 7 x 7 grids of each arc: 980 delay points,
each giving a delay, a transition and the supply charge of its energy
window. Three variants, each in its own cache:

- `ramp`: every point's maximum step from its input ramp alone
  (`docap::measure::tstep`: the ramp / 50 within 0.5-2 ps), as before;
- `out`: the default now. A point with two points of its table row
  before it in its deck (same arc, vector, edges and input slew, smaller
  loads) takes the transition extrapolated linearly in the load from
  those two, over 100, as its maximum step, never below the ramp's step
  and at most 100 ps (`docap::measure::tmaxout`, `outmax`); the others
  take the ramp's step;
- `ref`: a 0.1 ps step at reltol 1e-5 for every point.

Each point echoes the number of time points of its run (the cost, read
without the CPU timer's noise on a shared machine).

**Result.**

| variant | time points | delay median / p95 / worst (%) | transition median / p95 / worst (%) | energy median / p95 / worst (1 = 1 % or 0.1 fJ) | worst point (transition) |
|---|---:|---|---|---|---|
| ref | 13442533 | - | - | - |  |
| ramp | 981842 | 0.001 / 0.016 / 0.072 | 0.004 / 0.169 / 0.747 | 0.006 / 0.093 / 0.440 | clkinv_8 A fall, slew 0.0531329, load 0.0005 |
| out | 467082 | 0.002 / 0.022 / 0.072 | 0.004 / 0.169 / 0.747 | 0.010 / 0.108 / 1.086 | clkinv_8 A fall, slew 0.0531329, load 0.0005 |

- The output-based step runs 2.10 times fewer time points than the
  ramp's step (CPU in the same study: 47.9 s against 72.5 s, the other
  cores of the machine busy).
- Delay and transition: the same worst errors as before (0.072 % and
  0.747 %, both at the first points of their rows, which keep the ramp's
  step).
- Energy: the worst point is clkinv_8 A rise at slew 0.023 ns and load
  1.38 pF, 0.15 fJ off a 13.5 fJ event (1.09 % against 0.44 % with the
  ramp's step), past the issue's target of 1 % or 0.1 fJ for every point
  (issue 37, a target: GAPS.md `engine/step/energy`).
- Where the rest of the time goes (the ramp's step at loads of 3 fF and
  under: about 40 % of the time points left): the first two points of
  each row, and the input ramp of the slow slews, whose 2 ps bound is
  kept for outputs that switch fast within a slow ramp.

**Tried and not kept** (same points, same reference):

| variant | time points or CPU | worst delay / transition / energy |
|---|---|---|
| no ramp floor (the output's step alone, down to 0.1 ps) | CPU as the ramp's step (68 s against 69 s, run after run) | 0.072 % / 0.747 % / not read in these units |
| the output's transition / 50, ramp floor | CPU 38 s against 44 s for / 100, run after run | 0.21 % / 0.75 % / 2.4 |
| a 20 ps bound on the output-based step | the same time points as 100 ps (the bound never met) | the same |
| a fixed 20 ps maximum step, truncation error control tightened (trtol 1) | CPU 11.4 s | 4.3 % / 35 % / 9.2 |
| a fixed 20 ps maximum step, reltol 1e-4 | CPU 11.7 s | 4.3 % / 40 % / 9.9 |
| a fixed 10 ps maximum step, trtol 1, reltol 3e-4 | CPU 15.9 s | 1.9 % / 12.7 % / 4.2 |

These variants were run by an earlier form of study.tcl (the same cells,
arc and points) with `docap::measure::tmaxout`, `outmax` or
`docap::measure::tstep` and `docap::measure::options` set; CPU seconds are
those of the ngspice processes, noisy on the shared machine (the ramp's
step read 68.6, 72.5 and 88.5 s in three runs). The fixed-step variants'
errors are worst at the smallest loads, where the output edge lasts a few
picoseconds and the step must follow it.

**Cells and a corner the study was not run on.** The same study with
the cells a21oi_4, mux4_1, dlygate4sd3_1, and3_4, or4_1 and clkbuf_16,
plain netlists at ss_n40C_1v60 (588 points; a copy of study.tcl with
those two lines changed, at 9fd147c): 2.18 times fewer time points
(693096 against 1513612), the output-based step within 0.006 % of the
ramp's in transition and 0.261 % in delay. The largest delay difference
is dlygate4sd3_1 (A rise, slew 0.079 ns, load 0.27 pF: 4.918 ns against
4.905 ns), so its 98 points were run against the reference as well:

| dlygate4sd3_1, ss_n40C_1v60, plain | time points | delay median / p95 / worst (%) | transition median / p95 / worst (%) | energy median / p95 / worst |
|---|---:|---|---|---|
| ramp | 300195 | 0.000 / 0.002 / 0.002 | 0.002 / 0.053 / 0.135 | 0.002 / 0.044 / 0.068 |
| out | 103635 | 0.001 / 0.091 / 0.261 | 0.003 / 0.053 / 0.135 | 0.011 / 0.085 / 0.112 |

Within the issue's 0.5 % for delay, but a hundred times the ramp's step's
error on this cell: the delay cell's slow inner stage, not the output,
sets the time its delay is read over. Not investigated further.
