# GAPS — the one list of what is not met or not built
Each row is a figure docap has not met, a part not built, or a cell left
out of a written library. CI (`.ci/run`) prints this list, and the tests
tie it to the measurements both ways (`lib/docap/checks/gaps.tcl`): a
miss without a row fails, a row whose figure is now met fails. An
accuracy gate of the specification (`lib/docap/checks/qualify.tcl`: (a)
the medians against the kit, (c) whole timed paths) never stands here: a
miss of one fails CI. A cell whose model misses gate (a) is left out of
the library and stands here as a row `out/<lib>/<netlist>/<corner>/<cell>`
(made by `scripts/gaps_out.tcl` from the libraries' headers). Gate (b)
(unseen points) stands as its `unseen/` rows until the written grid meets
it (issue 36). No release is cut while the list holds a row
(`./run release`).
| id | requirement | measured | command | reason |
|---|---|---|---|---|
| ci/two-cores-time | the specification's CI bound: `.ci/run` on a clean clone within 60 minutes on 2 cores (`taskset -c 0,1`) | 5454 s on this machine (Intel Xeon, 2.00 GHz), a clean clone at f684c43 with `DOCAP_CI_LIMIT=7200`, 593 passed, 0 failed; with the default limit of 3600 s a run at 0dd3306 (one test file at a time) was stopped after 25 of 35 files | `d=$(mktemp -d); git clone -q . $d/c; cd $d/c; HOME=$d taskset -c 0,1 bash .ci/run` | not met on this machine: design_power.test at 60d7a4f takes 951 s here against 384 s in the 2345 s CI run of 60d7a4f on an AMD EPYC machine, and the default netlist's runs take 1.42 times the CPU since e5fddb0; no test was removed or shortened to meet it, and .ci/run's limit stays 3600 s |
| three_state/disable/five-cells | issue 33: the three_state_disable tables of ebufn_1, ebufn_2, einvp_1, einvn_1 and ebufn_8 against the kit's, median abs error per table <= 10 % (Magic) and 25 % (plain), tt | Magic: ebufn_8 15.8 % and 21.4 %, ebufn_1 cell_fall 17.9 %, einvn_1 cell_fall 12.6 % (the other six tables 1.7-8.9 %); plain: 8 of 10 tables 24.1-45.7 % (ebufn_2 cell_fall 14.6 %, einvp_1 cell_rise 24.1 %, met) | `tclsh scripts/three_state.tcl -netlist magic` and `-netlist spice` (reports/three_state.md) | ebufn_8: the C-only extraction's large-drive bias, its data arcs miss too (15.1 % delay, 33.9 % slew); ebufn_1's and einvn_1's cell_fall: the pull-up released first keeps 5-10 % of its current while the node inside its stack empties, and the 7.5 % point sits on that shoulder (studies/three_state_release/study.md); plain: the enable inverter's node carries no wiring capacitance, 0 to Z 27-44 % early at every held level and fraction tried. Only ebufn_2 is gated in CI (three_state.test) |
| three_state/disable/corners | the release reading as close to the kit at ss and ff as at tt (issue 33, not gated) | ebufn_1 cell_fall 100.5 % at ss_n40C_1v60 and 39.5 % at ff_n40C_1v95 (3.2-21.4 % per table at tt; ebufn_2 3.1 and 7.6 % at ss, 10.5 and 18.4 % at ff), Magic | `tclsh studies/three_state_release/release.tcl -netlist magic -corner ss_n40C_1v60 -holds 0.5 -fractions {0.1 0.08 0.075 0.07}` (study.md) | the shoulder of the released pull-up's current moves with the corner: no fraction tried keeps every table within 10 % at tt, ss and ff. Not measured further (a release measure smooth across the shoulder) |
| seq-gate-hold-unchecked | a clock gate's hold (hold_rising) checked by an independent deck from every history, as its setup is (tests/clockgate.test) | not built: the hold takes the same four histories (docap's values at (0,0) moved later by up to 4.2 ps: sdlclkp_1 SCE -39.3 -> -35.1 ps, GATE -34.8 -> -30.9 ps, dlclkp_1 GATE -36.3 -> -32.5 ps) but no independent deck checks it | `tclsh scripts/clockgate.tcl` (reports/clockgate.md) | tests/setup_check.tcl checks setups only |
| seq-held-history-unexamined | a latch's hold, and a flip-flop's setup and hold, from the history with the data held since the operating point (the history that moved dlxtp_1's setup by 0.7-1.7 ps and sdlclkp_1's by 6 ps) | not examined | `tclsh scripts/clockgate.tcl` (reports/clockgate.md) | only the clock gates' enable and a latch's setup were run from it |
| seq-setup-check-corners | the independent setup check of clock gates and latches on the Magic netlists and at other corners | not run: plain netlist, tt only | `tclsh scripts/clockgate.tcl` (reports/clockgate.md) | the stimuli are the same at every corner and netlist, unchecked there |
| three_state/disable/ebufn_2/magic/cell_fall | ebufn_2's three_state_disable cell_fall (1 to Z) against the kit's: median abs error <= 10 % (Magic netlist, tt; the specification's limit) | 14.32 % (signed -1.61 %, 49 entries; cell_rise 1.18 %, met; 3.0 % before the Magic netlists carried the length of diffusion) | `tclsh tests/all.tcl -file three_state.test` (ts-2.magic.cell_fall) at 6868be9 | the release reading (the driver's current falling past 7.5 % of its value, docap::measure::zrelease) was chosen among 5-15 % on the netlists before docap::lod; with sa/sb the released pull-down's current falls more slowly past it. Not re-examined |
| three_state/release/load | a release point reads the same at the grid's smallest and largest load within 0.05 ps (ebufn_2 TE_B, Magic, both edges, slews 0.01 and 0.1225 ns; the output held at half the supply) | 0.089 ps (cell_fall, slew 0.01 ns); with a ten times finer time step 0.007 ps there and 0.189 ps at slew 0.1225 ns | `tclsh tests/all.tcl -file three_state.test` (ts-1.load) at 6868be9 | the reading at 7.5 % of a slowly falling current moves by 0.1-0.2 ps with the load and the time step since the Magic netlist carries sa/sb (within 0.05 ps before); not investigated further |
| three_state/disable/ebufn_2/spice/cell_rise | ebufn_2's three_state_disable cell_rise (0 to Z) against the kit's: median abs error <= 25 % (plain netlist, tt; the specification's limit) | 36.11 % (signed -36.1 %, 49 entries; cell_fall 14.6 %, met; Magic 2.7 % and 3.0 %, met) | `tclsh tests/all.tcl -file three_state.test` (ts-2.spice.cell_rise) | the release is early on the plain netlist, whose nodes carry their devices' capacitance only: 0 to Z is the pull-down stack turned off by the enable inverter (TE_B to a_214_47, X0/X2) driving the two stacked nfets' gates, and the kit's plain subcircuit has no wiring capacitors and no drain or source areas: Magic's capacitors on a_214_47 (about 1 fF) alone take cell_rise to 10.7 %, with Magic's diffusion geometry to 4.2 % (`tclsh studies/three_state_release/plain.tcl`, studies/three_state_release/study.md). No reading of the driver's current can be later than the inverter that turns the stack off, so the plain netlist as the kit ships it cannot meet this figure; the same cell's data and enable arcs are 20.6 % and 20.5 % fast on it (reports/three_state.md) |
| unseen/kit/clkinv_8/A->Y/combinational/negative_unate/delay | worst relative error <= 5 % of the bilinear lookup against fresh runs at unseen points (midpoints of every interval, 3 random), kit grid, clkinv_8 A->Y combinational negative_unate delay | worst 30.15% (cell_fall, slew 0.988, load 0.0009677: table 0.003621, simulated 0.005183); 19 of 78 values above 5.00%, summed excess 64.00 pp | `tclsh tests/all.tcl -file validate.test` (validate-2.0); `tclsh scripts/validate.tcl -grid kit` | the kit's 7x7 grid is coarse where the curve bends (measured with the discrete set; the diagnostics that follow with the continuous set: misses at slews 0.08-0.99 ns, absolute errors 1.3-35.5 ps): the same bilinear model on the grid cell refined to each missed point is within 3.23 % (diagnostic, reports/validate.md); `-grid auto` meets 5 % on this arc (4.28 %, 17x17, reports/validate_auto.md) |
| unseen/kit/clkinv_8/A->Y/combinational/negative_unate/transition | worst relative error <= 5 % of the bilinear lookup against fresh runs at unseen points (midpoints of every interval, 3 random), kit grid, clkinv_8 A->Y combinational negative_unate transition | worst 9.00% (rise_transition, slew 0.01518, load 0.0009677: table 0.005752, simulated 0.005278); 18 of 78 values above 5.00%, summed excess 24.21 pp | `tclsh tests/all.tcl -file validate.test` (validate-2.0); `tclsh scripts/validate.tcl -grid kit` | the kit's 7x7 grid is coarse where the curve bends (measured with the discrete set; the diagnostics that follow with the continuous set: misses at slews 0.015-0.99 ns, absolute errors 0.42-37.6 ps): the same bilinear model on the grid cell refined to each missed point is within 4.15 % (diagnostic, reports/validate.md); `-grid auto` meets 5 % on this arc (4.69 %, 17x17, reports/validate_auto.md) |
| unseen/kit/nand2_1/A->Y/combinational/negative_unate/delay | worst relative error <= 5 % of the bilinear lookup against fresh runs at unseen points (midpoints of every interval, 3 random), kit grid, nand2_1 A->Y combinational negative_unate delay | worst 212.94% (cell_fall, slew 0.988, load 0.0008113: table -0.001763, simulated 0.001561); 11 of 78 values above 5.00%, summed excess 229.93 pp | `tclsh tests/all.tcl -file validate.test` (validate-2.0); `tclsh scripts/validate.tcl -grid kit` | the kit's 7x7 grid is coarse where the curve bends (measured with the discrete set; the diagnostics that follow with the continuous set: misses at slews 0.19-0.99 ns, absolute errors 2.6-30.4 ps): the same bilinear model on the grid cell refined to each missed point is within 3.35 % (diagnostic, reports/validate.md); `-grid auto` meets 5 % on this arc (4.13 %, 16x17, reports/validate_auto.md) |
| unseen/kit/nand2_1/B->Y/combinational/negative_unate/delay | worst relative error <= 5 % of the bilinear lookup against fresh runs at unseen points (midpoints of every interval, 3 random), kit grid, nand2_1 B->Y combinational negative_unate delay | worst 19.77% (cell_fall, slew 0.988, load 0.0008113: table 0.014, simulated 0.01745); 10 of 78 values above 5.00%, summed excess 29.71 pp | `tclsh tests/all.tcl -file validate.test` (validate-2.0); `tclsh scripts/validate.tcl -grid kit` | the kit's 7x7 grid is coarse where the curve bends (measured with the discrete set; the diagnostics that follow with the continuous set: misses at slews 0.43-0.99 ns, absolute errors 2.4-17.6 ps): the same bilinear model on the grid cell refined to each missed point is within 2.33 % (diagnostic, reports/validate.md); `-grid auto` meets 5 % on this arc (4.80 %, 11x12, reports/validate_auto.md) |
| unseen/kit/xnor2_1/A->Y/combinational/negative_unate/delay | worst relative error <= 5 % of the bilinear lookup against fresh runs at unseen points (midpoints of every interval, 3 random), kit grid, xnor2_1 A->Y combinational negative_unate delay | worst 6.85% (cell_fall, slew 0.988, load 0.0007544: table 0.06149, simulated 0.06601); 4 of 78 values above 5.00%, summed excess 4.29 pp | `tclsh tests/all.tcl -file validate.test` (validate-2.0); `tclsh scripts/validate.tcl -grid kit` | the kit's 7x7 grid is coarse where the curve bends (measured with the discrete set; the diagnostics that follow with the continuous set: misses at slews 0.99 ns, absolute errors 4.9-11.7 ps): the same bilinear model on the grid cell refined to each missed point is within 1.33 % (diagnostic, reports/validate.md); `-grid auto` meets 5 % on this arc (3.97 %, 8x7, reports/validate_auto.md) |
| unseen/kit/xnor2_1/B->Y/combinational/negative_unate/delay | worst relative error <= 5 % of the bilinear lookup against fresh runs at unseen points (midpoints of every interval, 3 random), kit grid, xnor2_1 B->Y combinational negative_unate delay | worst 19.81% (cell_fall, slew 0.988, load 0.0007544: table 0.01503, simulated 0.01875); 8 of 78 values above 5.00%, summed excess 26.56 pp | `tclsh tests/all.tcl -file validate.test` (validate-2.0); `tclsh scripts/validate.tcl -grid kit` | the kit's 7x7 grid is coarse where the curve bends (measured with the discrete set; the diagnostics that follow with the continuous set: misses at slews 0.43-0.99 ns, absolute errors 2.8-12.3 ps): the same bilinear model on the grid cell refined to each missed point is within 2.29 % (diagnostic, reports/validate.md); `-grid auto` meets 5 % on this arc (4.76 %, 10x12, reports/validate_auto.md) |
| unseen/kit/ebufn_2/TE_B->Z/three_state_disable/positive_unate/delay | worst relative error <= 5 % of the bilinear lookup against fresh runs at unseen points (midpoints of every interval, 3 random), kit grid, ebufn_2 TE_B->Z three_state_disable positive_unate delay | worst 14.71% (cell_fall, slew 0.08067, load 0.003658: table 0.03987, simulated 0.03476); 13 of 78 values above 5.00%, summed excess 68.44 pp | `tclsh tests/all.tcl -file validate.test` (validate-2.0); `tclsh scripts/validate.tcl -grid kit` | the release reading (e1cc047) of a pull-up whose gate is the enable input itself is not smooth in the slew: its current falls fast, then stays near 5-10 % of its held value while the node inside the stack empties into the output, and the 7.5 % point falls on that shoulder at some slews and past it at others (ebufn_2's written cell_fall at the kit's slews, Magic: 53.8, 36.0, 37.4, 34.5, 22.2, -3.1, -61.2 ps; the kit's 37.4, 37.1, 38.3, 34.4, 22.4, -2.2, -60.9 ps at its larger loads), so a bilinear lookup between grid slews misses the fresh run by up to 5 ps (studies/three_state_release/study.md). With the 100 kohm reading before e1cc047 this arc's worst was 20.45 %. Not measured further (a release measure that is smooth across the shoulder) |
| unseen/kit/buf_1/A->X/combinational/positive_unate/delay | worst relative error <= 5 % of the bilinear lookup against fresh runs at unseen points (midpoints of every interval, 3 random), kit grid, buf_1 A->X combinational positive_unate delay | worst 6.72% (cell_rise, slew 0.988, load 0.0007947: table 0.06131, simulated 0.06573); 2 of 78 values above 5.00%, summed excess 2.68 pp | `tclsh tests/all.tcl -file validate.test` (validate-2.0); `tclsh scripts/validate.tcl -grid kit` | the kit's 7x7 grid is coarse where the curve bends (measured with the discrete set; the diagnostics that follow with the continuous set: misses at slews 0.99 ns, absolute errors 4.5 ps): the same bilinear model on the grid cell refined to each missed point is within 1.18 % (diagnostic, reports/validate.md); `-grid auto` meets 5 % on this arc (3.39 %, 8x7, reports/validate_auto.md) |
| unseen/dense/clkinv_8/A->Y/combinational/negative_unate/delay | worst relative error <= 5 % at unseen points (midpoints of every interval, 3 random), dense grid (13x13), clkinv_8 A->Y combinational negative_unate delay | worst 22.72% (cell_fall, slew 1.217, load 0.001346: table -0.002511, simulated -0.002046); 3 of 294 values above 5.00%, summed excess 22.00 pp | `tclsh scripts/validate.tcl -grid dense` (dense.test covers clkinv_8 and xnor2_1) | every miss is at slew 1.217 ns, in the kit's last slew interval (0.988-1.5 ns) where the delay is small or crosses zero (absolute error 0.47 ps at the worst point, discrete set); measured with the continuous set: 21.67 %, 0.40-0.65 ps, the refined cell 6.53 % (diagnostic, reports/validate_dense.md), `-grid auto` meets 5 % on this arc (4.28 %, 17x17) |
| unseen/dense/nand2_1/A->Y/combinational/negative_unate/delay | worst relative error <= 5 % at unseen points (midpoints of every interval, 3 random), dense grid (13x13), nand2_1 A->Y combinational negative_unate delay | worst 59.14% (cell_fall, slew 1.217, load 0.0006369: table -0.002384, simulated -0.001498); 2 of 294 values above 5.00%, summed excess 56.23 pp | `tclsh scripts/validate.tcl -grid dense` (dense.test covers clkinv_8 and xnor2_1) | every miss is at slew 1.217 ns, in the kit's last slew interval (0.988-1.5 ns) where the delay is small or crosses zero (absolute error 0.89-1.15 ps); the refined cell gives 7.75 % (diagnostic, reports/validate_dense.md); `-grid auto` meets 5 % on this arc (4.13 %, 16x17) |
| unseen/dense/nand2_1/B->Y/combinational/negative_unate/delay | worst relative error <= 5 % at unseen points (midpoints of every interval, 3 random), dense grid (13x13), nand2_1 B->Y combinational negative_unate delay | worst 6.20% (cell_fall, slew 1.217, load 0.0006369: table 0.01343, simulated 0.01431); 1 of 294 values above 5.00%, summed excess 1.20 pp | `tclsh scripts/validate.tcl -grid dense` (dense.test covers clkinv_8 and xnor2_1) | every miss is at slew 1.217 ns, in the kit's last slew interval (0.988-1.5 ns) where the delay is small or crosses zero (absolute error 0.89 ps); the refined cell gives 1.16 % (diagnostic, reports/validate_dense.md); `-grid auto` meets 5 % on this arc (4.80 %, 11x12) |
| unseen/dense/xnor2_1/B->Y/combinational/negative_unate/delay | worst relative error <= 5 % at unseen points (midpoints of every interval, 3 random), dense grid (13x13), xnor2_1 B->Y combinational negative_unate delay | worst 37.55% (cell_fall, slew 1.217, load 0.0006142: table -0.003362, simulated -0.002445); 2 of 294 values above 5.00%, summed excess 38.30 pp | `tclsh scripts/validate.tcl -grid dense` (dense.test covers clkinv_8 and xnor2_1) | every miss is at slew 1.217 ns, in the kit's last slew interval (0.988-1.5 ns) where the delay is small or crosses zero (absolute error 0.92 ps at the worst point, discrete set; the table's value -3.4 ps, the run's -2.4 ps); measured with the continuous set: 6.08 %, 1.0 ps, the refined cell 1.13 % (diagnostic, reports/validate_dense.md), `-grid auto` meets 5 % on this arc (4.76 %, 10x12) |
| unseen/dense/ebufn_2/TE_B->Z/three_state_disable/positive_unate/delay | worst relative error <= 5 % at unseen points (midpoints of every interval, 3 random), dense grid (13x13), ebufn_2 TE_B->Z three_state_disable positive_unate delay | worst 12.12% (cell_fall, slew 1.217, load 0.02797: table -0.005906, simulated -0.005268); 1 of 294 values above 5.00%, summed excess 7.12 pp with the 100 kohm disable reading, before e1cc047; not measured again since | `tclsh scripts/validate.tcl -grid dense` (dense.test covers clkinv_8 and xnor2_1) | every miss is at slew 1.217 ns, in the kit's last slew interval (0.988-1.5 ns) where the delay is small or crosses zero (absolute error 0.64 ps); the refined cell gives 19.93 % (diagnostic, reports/validate_dense.md); `-grid auto` meets 5 % on this arc (4.97 %, 9x8) |
| fault/miller/mission | the Miller doubling dropped on the pin of the mission cells where overlap is the largest share moves the overlap view beyond 10 % of fresh SPICE switching capacitance and beyond the view's own error spread | a2bb2o_1/A2_N against SPICE 0.9911 fF: unfaulted 1.052 fF (+6.14 %), Miller dropped 0.9155 fF (-7.63 %): a move of -0.137 fF (-13.78 % of SPICE); the view's own spread over 23 pins 21.48 % (mux2i_1/A1) | `tclsh tests/analytic.test -match analytic-3.6` | the move (13.8 % of SPICE) is larger than the tolerance, but the unfaulted overlap view sits 6.1 % above SPICE, so the faulty value lands 7.6 % below it, inside 10 %; and the view's own error reaches 21.5 % on other pins: by capacitance against SPICE this fault cannot be told from the model's error |
| fault/miller/sample | as fault/miller/mission, on the CI sample (clkinv_8 nand2_1 xnor2_1 ebufn_2 buf_1) | ebufn_2/A against SPICE 1.244 fF: unfaulted 1.312 fF (+5.48 %), Miller dropped 1.158 fF (-6.90 %): a move of -0.154 fF (-12.37 % of SPICE); the view's own spread over 8 pins 16.95 % (nand2_1/A) | `tclsh tests/all.tcl -file validate.test` (validate-3.0) | as fault/miller/mission: the unfaulted view is 5.5 % high, the faulty one 6.9 % low, and the view's own error reaches 17 % |
| engine/step/energy | every delay point's energy within 1 % or 0.1 fJ of a converged reference (issue 37's target for the engine's accuracy) | the output-based maximum step: worst clkinv_8 A rise, slew 0.023 ns, load 1.38 pF, 0.15 fJ off a 13.5 fJ event (1.09 %; 0.44 % with the ramp's step alone); the other 979 points of the study within it | `tclsh studies/step/study.tcl V DIR` for V in out, ramp and ref, then `tclsh studies/step/compare.tcl DIR` at b02a20a (studies/step/study.md) | the step at that point (its transition / 100, about 11 ps) is coarser than the ramp's (0.5 ps) over the whole run; not measured further (whether the window's end or the input edge carries the error) |
| power/internal/spice/input | median abs error of input internal_power against the kit <= 25 % (plain netlists, the mission cells written) | 25.75 % over the five cells gate (a) writes of the ten (mux2i_1, xnor2_1, clkinv_8, nand2_1, buf_1); output 23.27 %, met | `./run main` at 131dc4d | since gate (a) decides what is written the figure is over those five; over all ten cells (before gate (a)) input was 12.02 % and output 27.09 % (reports/power.md). Not measured further (which of the five cells' input energies carry the error) |
| power/internal/magic/output | median abs error of output internal_power against the kit <= 10 % (Magic netlists, mission cells) | 34.19 % over the four cells gate (a) writes (`./run main` at 131dc4d); before gate (a), over all ten: 31.90 % (8232 entries, the discrete set; continuous set: 30.41 %) | `tclsh scripts/power.tcl` (reports/power.md) | as power/internal/spice/output: with the related input's held energy moved out of our tables (the kit's convention, reported, not written) the median was 9.45 % (continuous set, reports/power.md) |
| power/internal/magic/input | median abs error of input internal_power against the kit <= 10 % (Magic netlists, the mission cells written) | 12.69 % over the four cells gate (a) writes of the ten (a2bb2o_1, fa_1, nand2_1, buf_1) | `./run main` at 131dc4d | since gate (a) decides what is written the figure is over those four; over all ten cells (before gate (a)) it was 10.03 % (reports/power.md, continuous set). Not measured further |
| seq-clk2q-median | clock-to-Q median abs error <= 2 % against the kit's tables, Magic netlists, tt (CI: dfrtp_1 and dlxtp_1, rising_edge cell_rise/cell_fall) | 2.75 % (196 values) with the discrete set (continuous set: 5.15 %) | `tclsh tests/all.tcl -file sequential.test` (seq-3.0); `tclsh scripts/sequential.tcl` for all ten cells (reports/sequential.md) | the discrete set's tt is faster than the continuous set's and the clock-to-Q bias changes sign: signed median -2.6 % over dfxtp_1, dfrtp_1 and dlxtp_1 (continuous +4.5 %; reports/models.md, sequential sample), with the transitions -3.6 % (continuous +9.1 %); the combinational Magic cells at tt show the same move (cell_rise signed +6.1 % continuous, -0.7 % discrete). The output stage has the kit netlist's sizes (pfet_01v8_hvt w=1, nfet w=0.65) |
| seq-setup-worst | setup within 10 ps of the kit at every table point, Magic netlists, tt (CI: dfrtp_1 D, dlxtp_1 D) | worst 62.4 ps (dlxtp_1 D setup_falling fall_constraint, grid point [2,0]: ours -0.3751 ns, kit -0.3127 ns); median abs 19.6 ps, signed median +10.2 ps, with the discrete set and a latch's setup also from the latch open since the start and closed once (held, clocked: reports/clockgate.md; before them 63.9 ps, median abs 20.2 ps) (continuous set: worst 68.4 ps, median abs 21.6 ps, signed median +14.4 ps) | `tclsh tests/all.tcl -file sequential.test` (seq-3.setup) | ours is later (signed median +12.4 ps rise, +13.7 ps fall), most at slow clock and data slews where the internal nodes' edges are slowest, as the clock-to-Q bias of seq-clk2q-median; the criterion is the kit's own (10 % clock-to-Q push-out, bisection to 0.5 ps, every value confirmed by fresh runs at +-5 ps, seq-4.0); the constraint load is not the cause: the grid's 4th load (8.9 fF) instead of the smallest moves dfxtp_1 setups by 4-7 ps only |
| seq-hold-worst | hold within 10 ps of the kit at every table point, Magic netlists, tt (CI: dfrtp_1 D, dlxtp_1 D) | worst 99.6 ps (dlxtp_1 D hold_falling rise_constraint, grid point [2,2]: ours -0.0168 ns, kit -0.1164 ns); median abs 18.3 ps, signed median +5.1 ps, with the discrete set (continuous set: worst 87.8 ps at the same latch hold, median abs 15.3 ps, signed median +1.4 ps) | `tclsh tests/all.tcl -file sequential.test` (seq-3.hold) | flip-flop holds are within -35..+33 ps (the same slower internal nodes move them both ways with the clock slew); the latch's hold (glitch criterion: Q must stay within 10 % of Vdd after the closing edge, there being no output edge to push out) misses most at slow slews, where the kit's criterion is not stated beyond violation_delay_degrade_pct |
| seq-nonseq-worst | non_seq_setup_rising and non_seq_hold_rising within 10 ps of the kit at every table point, Magic netlists, tt (CI: dfbbn_1 RESET_B/SET_B, related slew 0.01 ns, constrained 0.01 and 1.5 ns) | 107.2 ps (RESET_B SET_B non_seq_hold_rising rise_constraint at 0.01/1.5 ns: ours 0.2937 ns, kit 0.1865 ns) with the discrete set (continuous set: 108.6 ps; at constrained slew 0.01 ns within 7.1 ps; full grids of dfbbn_1, dfbbp_1, sdfbbn_1 (108 entries): median 31.4 ps, worst 110.8 ps) | `tclsh tests/all.tcl -file seq_kit.test` (seq_kit-6.1); `tclsh scripts/seq_kit.tcl` (reports/seq_kit.md) | at the slow constrained slew (RESET_B 1.5 ns), measured skew by skew (reports/seq_kit.md): hold: Q first ends at 0 between 0.16 and 0.19 ns, but its fall from SET_B is pushed out by RESET_B's slow release (266.6 ps at the kit's 0.187 ns, 222.9 ps at 0.30 ns, against 203.3 ps at the pass end), so docap's criterion (10 % push-out, as for every constraint) puts it at 0.295 ns where the kit's value is where Q first ends right; setup: Q never moves part way (lowest Q 1.779 V at -0.12 ns, 0.006 V at -0.15 ns), the flip lies 48-76 ps after the kit's -0.074 ns, so the criterion plays no part: ngspice on the Magic netlist switches later along RESET_B's slow ramp, the later bias at slow slews of seq-setup-worst; at constrained slew 0.01 ns both are within 7.1 ps, and every written value is confirmed by fresh runs at +-5 ps (108 of 108, seq_kit-6.3) |
| power/path-instance | each instance's power on path5s at 100 MHz: OpenSTA report_power under our Liberty within 10 % of the instance's own supplies in one ngspice netlist | worst 12.56 % (u2 xnor2_1; u1 +0.79 %, u3 -1.52 %, u4 -1.49 %, u5 ebufn_2 -0.24 %; the design total 0.95 %) at 3630b8f (u5 was 24.36 % and the total 5.91 % before e1cc047 indexed the three-state output's internal_power at the external load + C_Z and took 1/2 (external + C_Z) Vdd^2 out of it) | `tclsh tests/all.tcl -file power.test` (power-3.1); `tclsh scripts/power.tcl` | u2: OpenSTA weighs every internal_power group of a related pin alike for a pin in the output function (`when` is not read), so xnor2_1 A gets the mean of its B=0 and B=1 energies (5.33 and 8.96 fJ) where the path holds B=0 |
| library/refused/level-shifter | every cell of sky130_fd_sc_hd characterised or written (issue 17): the level shifters | 7 cells refused: lpflow_lsbuf_lh_hl_isowell_tap_1/2/4, lpflow_lsbuf_lh_isowell_4, lpflow_lsbuf_lh_isowell_tap_1/2/4 | `tclsh tests/all.tcl -file library.test` (library-1.3); `./run library` (reports/library.md) | a second, low input supply (LOWLVPWR or VPWRIN) beside VPWR: docap's decks have one supply, its Liberty one voltage_map pair and no level_shifter attributes |
| library/refused/keep-alive | as library/refused/level-shifter: the keep-alive-power cells | 11 cells refused: lpflow_clkbufkapwr_1/2/4/8/16, lpflow_clkinvkapwr_1/2/4/8/16, lpflow_isobufsrckapwr_16 | `tclsh tests/all.tcl -file library.test` (library-1.3) | the output stage is on KAPWR, a supply beside VPWR: multi-supply power domains (a second pg_pin, related_power_pin per pin) not supported; the decap lpflow_decapkapwr_* have no signal pin and are written as physical-only |
| library/refused/macro | as library/refused/level-shifter: macro_sparecell | 1 cell refused | `tclsh tests/all.tcl -file library.test` (library-1.3) | a macro of 7 instances of library cells (conb_1, inv_2, nand2_2, nor2_2) wired to one output LO, not one cell: hierarchical macros are not flattened or characterised |
| library/refused/no-output | as library/refused/level-shifter: lpflow_bleeder_1 | 1 cell refused | `tclsh tests/all.tcl -file library.test` (library-1.3) | its input SHORT gates a stack of nfets from VPWR to VGND and drives no output pin: no timing arc; what it is for (bleeding a gated supply) is a power-domain capability docap lacks |
| power/window/mission | the energy window (a delay point stops once every driven output is within 0.2 % of its rail and the input ramp is over; a held input's point runs 0.3 ns past its ramp) within 2 % of a long window (no early stop, 4 x the end time) on nand2_1, ebufn_2, fa_1, o311ai_2 (slews and loads 0, 3, 6 of the grid), relative to the event's energy as OpenSTA books it | combinational arcs worst -41.37 % (o311ai_2 C1->Y fall_power, slew 0.1225 ns, load 0.0005 pF: -0.352 fJ); input pins worst -10.54 % (o311ai_2 C1 rise when !A1&!A2&!A3&B1, -0.518 fJ) | `tclsh scripts/power.tcl` (reports/power.md) | o311ai_2's series stacks leave internal nodes that keep moving charge through the supply after the output has settled; the misses are sub-fJ (under 0.6 fJ), at the smallest load where the event's energy is about 1 fJ. A minimum run time past the ramp (as three-state points have) would cover them at about +40 % CPU on every delay point; not done |
| power/window-three-state/mission | as power/window/mission, three-state arcs (ebufn_2) | worst 8.89 % (TE_B->Z disable, rise_power at the smallest slew and load, 2.0 fJ) | `tclsh scripts/power.tcl` (reports/power.md) | after a disable the 100 kohm pull moves the floating output for nanoseconds (its time constant with the load), and its coupling to the cell's nodes still moves charge through the supply: the event has no end inside any window shorter than the pull's settling |
| power/window-three-state | as power/window-three-state/mission, on the test sample (nand2_1, ebufn_2; slews and loads 0 and 6 of the grid) | worst 8.89 % (ebufn_2 TE_B->Z disable rise_power[0,0], 2.0 fJ) | `tclsh tests/all.tcl -file power.test` (power-5.1) | as power/window-three-state/mission |
| power/window | the energy window within 2 % of a long window on the CI sample (nand2_1, ebufn_2, slews and loads 0 and 6 of the grid), combinational arcs and input pins, relative to the event's energy as OpenSTA books it | combinational -2.39 % (nand2_1 B->Y rise_power at slew 0.01 ns, load 0.0005 pF); input pins -1.41 % (ebufn_2 A when TE_B rise) | `tclsh tests/all.tcl -file power.test` (power-5.1) | as power/window/mission: after the output has settled to 0.2 % the cell's internal (stack) node still moves charge through the supply; sub-fJ at the smallest load |
| out/hd/magic/tt_025C_1v80/buf_12 | gate (a): median abs error per class <= 10 % against the kit's tt_025C_1v80 tables (magic netlist) | slew 16.9 % (continuous set, before the default changed: issue 17 measures the library again) | `./run library -netlist magic -steps {collect write tools report gate}` (scripts/library.tcl; reports/library.md) | measured with the continuous model set; not measured again with the default (discrete) set: the whole library's run is issue 17's. large drive: docap's Magic netlist has no wiring resistance; extracted with it (`tclsh scripts/library_rc.tcl -cell inv_16`) inv_16 moves from -10.9..-32.1 % to -6.0..+6.6 % of the kit, clkbuf_16 from -8.0..-32.4 % to -10.9..+8.0 % (reports/library.md, notes 2) |
| out/hd/magic/tt_025C_1v80/buf_16 | gate (a): median abs error per class <= 10 % against the kit's tt_025C_1v80 tables (magic netlist) | delay 16.7 %, slew 32.2 % (continuous set, before the default changed: issue 17 measures the library again) | `./run library -netlist magic -steps {collect write tools report gate}` (scripts/library.tcl; reports/library.md) | measured with the continuous model set; not measured again with the default (discrete) set: the whole library's run is issue 17's. large drive: docap's Magic netlist has no wiring resistance; extracted with it (`tclsh scripts/library_rc.tcl -cell inv_16`) inv_16 moves from -10.9..-32.1 % to -6.0..+6.6 % of the kit, clkbuf_16 from -8.0..-32.4 % to -10.9..+8.0 % (reports/library.md, notes 2) |
| out/hd/magic/tt_025C_1v80/clkbuf_16 | gate (a): median abs error per class <= 10 % against the kit's tt_025C_1v80 tables (magic netlist) | delay 10.1 %, slew 18.6 % (continuous set, before the default changed: issue 17 measures the library again) | `./run library -netlist magic -steps {collect write tools report gate}` (scripts/library.tcl; reports/library.md) | measured with the continuous model set; not measured again with the default (discrete) set: the whole library's run is issue 17's. large drive: docap's Magic netlist has no wiring resistance; extracted with it (`tclsh scripts/library_rc.tcl -cell inv_16`) inv_16 moves from -10.9..-32.1 % to -6.0..+6.6 % of the kit, clkbuf_16 from -8.0..-32.4 % to -10.9..+8.0 % (reports/library.md, notes 2) |
| out/hd/magic/tt_025C_1v80/ebufn_4 | gate (a): median abs error per class <= 10 % against the kit's tt_025C_1v80 tables (magic netlist) | delay 13.8 %, slew 14.2 % (continuous set, before the default changed: issue 17 measures the library again) | `tclsh scripts/library.tcl -netlist magic -cells {the 13 einv/ebufn cells} -steps {run write report gate}` (the three-state family after the enable fix, continuous set) | measured with the continuous model set; not measured again with the default (discrete) set: the whole library's run is issue 17's. the three-state load index is fixed (docap::zload: before, 15-40 %) and the enable pull is released at the edge (ebufn_1, einvn_1 and einvp_1 met 10 % in that run); what remains, measured in reports/library.md: the small cells' pull-up drive (drive rise ratio 1.09-1.15, ours weaker, as inv_1's), that run's three_state_disable convention (a 10 % move under a 100 kohm pull, growing with the load; replaced at e1cc047 by the time the driver takes to let go, flat in load: the family's disable tables after it in reports/three_state.md), and for _4/_8 the large-drive bias of the C-only extraction (drive ratio 0.63-0.83, ours stronger; Magic's resistance extraction moves einvp_8 A->Z from +5.9..-34.3 % to +16.4..-21.8 %, scripts/library_rc.tcl) |
| out/hd/magic/tt_025C_1v80/ebufn_8 | gate (a): median abs error per class <= 10 % against the kit's tt_025C_1v80 tables (magic netlist) | delay 21.1 %, slew 26.0 % (continuous set, before the default changed: issue 17 measures the library again) | `tclsh scripts/library.tcl -netlist magic -cells {the 13 einv/ebufn cells} -steps {run write report gate}` (the three-state family after the enable fix, continuous set) | measured with the continuous model set; not measured again with the default (discrete) set: the whole library's run is issue 17's. the three-state load index is fixed (docap::zload: before, 15-40 %) and the enable pull is released at the edge (ebufn_1, einvn_1 and einvp_1 met 10 % in that run); what remains, measured in reports/library.md: the small cells' pull-up drive (drive rise ratio 1.09-1.15, ours weaker, as inv_1's), that run's three_state_disable convention (a 10 % move under a 100 kohm pull, growing with the load; replaced at e1cc047 by the time the driver takes to let go, flat in load: the family's disable tables after it in reports/three_state.md), and for _4/_8 the large-drive bias of the C-only extraction (drive ratio 0.63-0.83, ours stronger; Magic's resistance extraction moves einvp_8 A->Z from +5.9..-34.3 % to +16.4..-21.8 %, scripts/library_rc.tcl) |
| out/hd/magic/tt_025C_1v80/einvn_0 | gate (a): median abs error per class <= 10 % against the kit's tt_025C_1v80 tables (magic netlist) | delay 12.4 % (continuous set, before the default changed: issue 17 measures the library again) | `tclsh scripts/library.tcl -netlist magic -cells {the 13 einv/ebufn cells} -steps {run write report gate}` (the three-state family after the enable fix, continuous set) | measured with the continuous model set; not measured again with the default (discrete) set: the whole library's run is issue 17's. the three-state load index is fixed (docap::zload: before, 15-40 %) and the enable pull is released at the edge (ebufn_1, einvn_1 and einvp_1 met 10 % in that run); what remains, measured in reports/library.md: the small cells' pull-up drive (drive rise ratio 1.09-1.15, ours weaker, as inv_1's), that run's three_state_disable convention (a 10 % move under a 100 kohm pull, growing with the load; replaced at e1cc047 by the time the driver takes to let go, flat in load: the family's disable tables after it in reports/three_state.md), and for _4/_8 the large-drive bias of the C-only extraction (drive ratio 0.63-0.83, ours stronger; Magic's resistance extraction moves einvp_8 A->Z from +5.9..-34.3 % to +16.4..-21.8 %, scripts/library_rc.tcl) |
| out/hd/magic/tt_025C_1v80/einvn_4 | gate (a): median abs error per class <= 10 % against the kit's tt_025C_1v80 tables (magic netlist) | delay 11.5 % (continuous set, before the default changed: issue 17 measures the library again) | `tclsh scripts/library.tcl -netlist magic -cells {the 13 einv/ebufn cells} -steps {run write report gate}` (the three-state family after the enable fix, continuous set) | measured with the continuous model set; not measured again with the default (discrete) set: the whole library's run is issue 17's. the three-state load index is fixed (docap::zload: before, 15-40 %) and the enable pull is released at the edge (ebufn_1, einvn_1 and einvp_1 met 10 % in that run); what remains, measured in reports/library.md: the small cells' pull-up drive (drive rise ratio 1.09-1.15, ours weaker, as inv_1's), that run's three_state_disable convention (a 10 % move under a 100 kohm pull, growing with the load; replaced at e1cc047 by the time the driver takes to let go, flat in load: the family's disable tables after it in reports/three_state.md), and for _4/_8 the large-drive bias of the C-only extraction (drive ratio 0.63-0.83, ours stronger; Magic's resistance extraction moves einvp_8 A->Z from +5.9..-34.3 % to +16.4..-21.8 %, scripts/library_rc.tcl) |
| out/hd/magic/tt_025C_1v80/einvp_8 | gate (a): median abs error per class <= 10 % against the kit's tt_025C_1v80 tables (magic netlist) | delay 24.8 %, slew 24.5 % (continuous set, before the default changed: issue 17 measures the library again) | `tclsh scripts/library.tcl -netlist magic -cells {the 13 einv/ebufn cells} -steps {run write report gate}` (the three-state family after the enable fix, continuous set) | measured with the continuous model set; not measured again with the default (discrete) set: the whole library's run is issue 17's. the three-state load index is fixed (docap::zload: before, 15-40 %) and the enable pull is released at the edge (ebufn_1, einvn_1 and einvp_1 met 10 % in that run); what remains, measured in reports/library.md: the small cells' pull-up drive (drive rise ratio 1.09-1.15, ours weaker, as inv_1's), that run's three_state_disable convention (a 10 % move under a 100 kohm pull, growing with the load; replaced at e1cc047 by the time the driver takes to let go, flat in load: the family's disable tables after it in reports/three_state.md), and for _4/_8 the large-drive bias of the C-only extraction (drive ratio 0.63-0.83, ours stronger; Magic's resistance extraction moves einvp_8 A->Z from +5.9..-34.3 % to +16.4..-21.8 %, scripts/library_rc.tcl) |
| out/hd/magic/tt_025C_1v80/inv_16 | gate (a): median abs error per class <= 10 % against the kit's tt_025C_1v80 tables (magic netlist) | delay 17.6 %, slew 16.5 % (continuous set, before the default changed: issue 17 measures the library again) | `./run library -netlist magic -steps {collect write tools report gate}` (scripts/library.tcl; reports/library.md) | measured with the continuous model set; not measured again with the default (discrete) set: the whole library's run is issue 17's. large drive: docap's Magic netlist has no wiring resistance; extracted with it (`tclsh scripts/library_rc.tcl -cell inv_16`) inv_16 moves from -10.9..-32.1 % to -6.0..+6.6 % of the kit, clkbuf_16 from -8.0..-32.4 % to -10.9..+8.0 % (reports/library.md, notes 2) |
| library/refused/failed | every cell of sky130_fd_sc_hd characterised or written (issue 17): the cells whose characterisation failed | 1 cell: probec_p_8 (Magic netlist). The five o2111 cells (o2111a_1, o2111a_2, o2111ai_1, o2111ai_2, o2111ai_4) are characterised (cap 3.3 %, delay 6.6 %, slew 8.4 % median, reports/library_o2111.md) | `tclsh scripts/library.tcl -netlist magic -cells "probe_p_8 probec_p_8"`; the o2111 cells: reports/library_o2111.md; the whole library: `./run library -netlist magic` | probec_p_8's metal-5 shield (m5_212_112#) is a node that only capacitors touch, non-zero ones (0.0012-0.0074 fF): it has no DC path, so its leakage operating point is singular; a DC path for it (a resistor to ground of a stated value) would change the measurement, and was not added. The o2111 cells had failed on a stale message: ngspice kept a non-convergence from an earlier point's gmin stepping and printed it at a later stop, which then ended as every pause does; the engine reads it as a pause (the point's values equal the same point alone, tests/faults.test) |
| library/unfinished/magic | every cell of sky130_fd_sc_hd characterised at tt on the Magic netlist (issue 17) | 69 of 437 cells not reached: all 69 sequential. The 171 combinational cells the whole-library run had not reached were run apart (reports/library_rest.md): 166 characterised, 5 failed (library/refused/failed) | `./run library -netlist magic -steps {collect write tools report gate}` (scripts/library.tcl; reports/library.md); `tclsh scripts/library.tcl -netlist magic -cells {the 171} -out out/more` (reports/library_rest.md) | the run is resumable (each cell saved when its batch ends, the cache keeps every run) and was stopped after 4600 s with a pool of 4, beside corner runs and a CI run; the whole library needs about 22 CPU-hours at tt (reports/bench.md), sequential cells 700-1500 s each |
| out/hd/magic/tt_025C_1v80/buf_8 | gate (a): median abs error per class <= 10 % against the kit's tt_025C_1v80 tables (magic netlist) | slew 12.7 % (continuous set, before the default changed: issue 17 measures the library again) | `./run library -netlist magic -steps {collect write tools report gate}` (scripts/library.tcl; reports/library.md) | measured with the continuous model set; not measured again with the default (discrete) set: the whole library's run is issue 17's. a large drive: the C-only Magic extraction leaves out the wiring resistance of its wide devices, so our output is stronger (drive ratio below 1 in reports/library.md); extracted with resistance inv_16 A->Y goes from -10.9..-32.1 % to -6.0..+6.6 % of the kit and clkbuf_16 from -8.0..-32.4 % to -10.9..+8.0 % (scripts/library_rc.tcl); an RC extraction is the fix, not made (it moves every Magic figure) |
| out/hd/magic/tt_025C_1v80/bufbuf_16 | gate (a): median abs error per class <= 10 % against the kit's tt_025C_1v80 tables (magic netlist) | delay 13.9 %, slew 34.0 % (continuous set, before the default changed: issue 17 measures the library again) | `./run library -netlist magic -steps {collect write tools report gate}` (scripts/library.tcl; reports/library.md) | measured with the continuous model set; not measured again with the default (discrete) set: the whole library's run is issue 17's. a large drive: the C-only Magic extraction leaves out the wiring resistance of its wide devices, so our output is stronger (drive ratio below 1 in reports/library.md); extracted with resistance inv_16 A->Y goes from -10.9..-32.1 % to -6.0..+6.6 % of the kit and clkbuf_16 from -8.0..-32.4 % to -10.9..+8.0 % (scripts/library_rc.tcl); an RC extraction is the fix, not made (it moves every Magic figure) |
| out/hd/magic/tt_025C_1v80/bufbuf_8 | gate (a): median abs error per class <= 10 % against the kit's tt_025C_1v80 tables (magic netlist) | slew 15.8 % (continuous set, before the default changed: issue 17 measures the library again) | `./run library -netlist magic -steps {collect write tools report gate}` (scripts/library.tcl; reports/library.md) | measured with the continuous model set; not measured again with the default (discrete) set: the whole library's run is issue 17's. a large drive: the C-only Magic extraction leaves out the wiring resistance of its wide devices, so our output is stronger (drive ratio below 1 in reports/library.md); extracted with resistance inv_16 A->Y goes from -10.9..-32.1 % to -6.0..+6.6 % of the kit and clkbuf_16 from -8.0..-32.4 % to -10.9..+8.0 % (scripts/library_rc.tcl); an RC extraction is the fix, not made (it moves every Magic figure) |
| out/hd/magic/tt_025C_1v80/bufinv_16 | gate (a): median abs error per class <= 10 % against the kit's tt_025C_1v80 tables (magic netlist) | delay 15.6 %, slew 32.7 % (continuous set, before the default changed: issue 17 measures the library again) | `./run library -netlist magic -steps {collect write tools report gate}` (scripts/library.tcl; reports/library.md) | measured with the continuous model set; not measured again with the default (discrete) set: the whole library's run is issue 17's. a large drive: the C-only Magic extraction leaves out the wiring resistance of its wide devices, so our output is stronger (drive ratio below 1 in reports/library.md); extracted with resistance inv_16 A->Y goes from -10.9..-32.1 % to -6.0..+6.6 % of the kit and clkbuf_16 from -8.0..-32.4 % to -10.9..+8.0 % (scripts/library_rc.tcl); an RC extraction is the fix, not made (it moves every Magic figure) |
| out/hd/magic/tt_025C_1v80/bufinv_8 | gate (a): median abs error per class <= 10 % against the kit's tt_025C_1v80 tables (magic netlist) | slew 14.0 % (continuous set, before the default changed: issue 17 measures the library again) | `./run library -netlist magic -steps {collect write tools report gate}` (scripts/library.tcl; reports/library.md) | measured with the continuous model set; not measured again with the default (discrete) set: the whole library's run is issue 17's. a large drive: the C-only Magic extraction leaves out the wiring resistance of its wide devices, so our output is stronger (drive ratio below 1 in reports/library.md); extracted with resistance inv_16 A->Y goes from -10.9..-32.1 % to -6.0..+6.6 % of the kit and clkbuf_16 from -8.0..-32.4 % to -10.9..+8.0 % (scripts/library_rc.tcl); an RC extraction is the fix, not made (it moves every Magic figure) |
| out/hd/magic/tt_025C_1v80/clkinv_16 | gate (a): median abs error per class <= 10 % against the kit's tt_025C_1v80 tables (magic netlist) | cap 11.1 %, delay 21.1 %, slew 21.9 % (continuous set, before the default changed: issue 17 measures the library again) | `./run library -netlist magic -steps {collect write tools report gate}` (scripts/library.tcl; reports/library.md) | measured with the continuous model set; not measured again with the default (discrete) set: the whole library's run is issue 17's. a large drive: the C-only Magic extraction leaves out the wiring resistance of its wide devices, so our output is stronger (drive ratio below 1 in reports/library.md); extracted with resistance inv_16 A->Y goes from -10.9..-32.1 % to -6.0..+6.6 % of the kit and clkbuf_16 from -8.0..-32.4 % to -10.9..+8.0 % (scripts/library_rc.tcl); an RC extraction is the fix, not made (it moves every Magic figure) |
| out/hd/magic/tt_025C_1v80/einvn_8 | gate (a): median abs error per class <= 10 % against the kit's tt_025C_1v80 tables (magic netlist) | delay 22.2 %, slew 22.1 % (continuous set, before the default changed: issue 17 measures the library again) | `tclsh scripts/library.tcl -netlist magic -cells {the 13 einv/ebufn cells} -steps {run write report gate}` (the three-state family after the enable fix, continuous set) | measured with the continuous model set; not measured again with the default (discrete) set: the whole library's run is issue 17's. the three-state load index is fixed (docap::zload: before, 15-40 %) and the enable pull is released at the edge (ebufn_1, einvn_1 and einvp_1 met 10 % in that run); what remains, measured in reports/library.md: the small cells' pull-up drive (drive rise ratio 1.09-1.15, ours weaker, as inv_1's), that run's three_state_disable convention (a 10 % move under a 100 kohm pull, growing with the load; replaced at e1cc047 by the time the driver takes to let go, flat in load: the family's disable tables after it in reports/three_state.md), and for _4/_8 the large-drive bias of the C-only extraction (drive ratio 0.63-0.83, ours stronger; Magic's resistance extraction moves einvp_8 A->Z from +5.9..-34.3 % to +16.4..-21.8 %, scripts/library_rc.tcl) |
| out/hd/magic/tt_025C_1v80/einvp_4 | gate (a): median abs error per class <= 10 % against the kit's tt_025C_1v80 tables (magic netlist) | delay 12.8 %, slew 12.1 % (continuous set, before the default changed: issue 17 measures the library again) | `tclsh scripts/library.tcl -netlist magic -cells {the 13 einv/ebufn cells} -steps {run write report gate}` (the three-state family after the enable fix, continuous set) | measured with the continuous model set; not measured again with the default (discrete) set: the whole library's run is issue 17's. the three-state load index is fixed (docap::zload: before, 15-40 %) and the enable pull is released at the edge (ebufn_1, einvn_1 and einvp_1 met 10 % in that run); what remains, measured in reports/library.md: the small cells' pull-up drive (drive rise ratio 1.09-1.15, ours weaker, as inv_1's), that run's three_state_disable convention (a 10 % move under a 100 kohm pull, growing with the load; replaced at e1cc047 by the time the driver takes to let go, flat in load: the family's disable tables after it in reports/three_state.md), and for _4/_8 the large-drive bias of the C-only extraction (drive ratio 0.63-0.83, ours stronger; Magic's resistance extraction moves einvp_8 A->Z from +5.9..-34.3 % to +16.4..-21.8 %, scripts/library_rc.tcl) |
| out/hd/magic/tt_025C_1v80/einvp_2 | gate (a): median abs error per class <= 10 % against the kit's tt_025C_1v80 tables (magic netlist) | delay 10.049 % (cap 3.872 %, slew 1.787 %) (continuous set, before the default changed: issue 17 measures the library again) | `tclsh scripts/library.tcl -netlist magic -cells {the 13 einv/ebufn cells} -steps {run write report gate}` (the three-state family after the enable fix, continuous set) | measured with the continuous model set; not measured again with the default (discrete) set: the whole library's run is issue 17's. found when the per-cell CSV the gate reads went from one decimal to three (it read 10.0 %, met). The three-state load index is fixed (docap::zload). The enable pull is released at the edge (reports/three_state.md). The drive is ours 1.005 rise, 0.875 fall against the kit, and the worst arc is the three_state_disable convention (TE->Z cell_rise, median 688 %). No further cause is measured |
| out/hd/magic/tt_025C_1v80/inv_12 | gate (a): median abs error per class <= 10 % against the kit's tt_025C_1v80 tables (magic netlist) | delay 10.7 % (continuous set, before the default changed: issue 17 measures the library again) | `./run library -netlist magic -steps {collect write tools report gate}` (scripts/library.tcl; reports/library.md) | measured with the continuous model set; not measured again with the default (discrete) set: the whole library's run is issue 17's. a large drive: the C-only Magic extraction leaves out the wiring resistance of its wide devices, so our output is stronger (drive ratio below 1 in reports/library.md); extracted with resistance inv_16 A->Y goes from -10.9..-32.1 % to -6.0..+6.6 % of the kit and clkbuf_16 from -8.0..-32.4 % to -10.9..+8.0 % (scripts/library_rc.tcl); an RC extraction is the fix, not made (it moves every Magic figure) |
| out/hd/magic/tt_025C_1v80/lpflow_isobufsrc_16 | gate (a): median abs error per class <= 10 % against the kit's tt_025C_1v80 tables (magic netlist) | delay 24.8 %, slew 44.4 % (continuous set, before the default changed: issue 17 measures the library again) | `./run library -netlist magic -steps {collect write tools report gate}` (scripts/library.tcl; reports/library.md) | measured with the continuous model set; not measured again with the default (discrete) set: the whole library's run is issue 17's. a large drive: the C-only Magic extraction leaves out the wiring resistance of its wide devices, so our output is stronger (drive ratio below 1 in reports/library.md); extracted with resistance inv_16 A->Y goes from -10.9..-32.1 % to -6.0..+6.6 % of the kit and clkbuf_16 from -8.0..-32.4 % to -10.9..+8.0 % (scripts/library_rc.tcl); an RC extraction is the fix, not made (it moves every Magic figure) |
| out/hd/magic/tt_025C_1v80/lpflow_isobufsrc_8 | gate (a): median abs error per class <= 10 % against the kit's tt_025C_1v80 tables (magic netlist) | delay 10.7 %, slew 18.5 % (continuous set, before the default changed: issue 17 measures the library again) | `./run library -netlist magic -steps {collect write tools report gate}` (scripts/library.tcl; reports/library.md) | measured with the continuous model set; not measured again with the default (discrete) set: the whole library's run is issue 17's. a large drive: the C-only Magic extraction leaves out the wiring resistance of its wide devices, so our output is stronger (drive ratio below 1 in reports/library.md); extracted with resistance inv_16 A->Y goes from -10.9..-32.1 % to -6.0..+6.6 % of the kit and clkbuf_16 from -8.0..-32.4 % to -10.9..+8.0 % (scripts/library_rc.tcl); an RC extraction is the fix, not made (it moves every Magic figure) |
| out/hd/magic/tt_025C_1v80/nand2_8 | gate (a): median abs error per class <= 10 % against the kit's tt_025C_1v80 tables (magic netlist) | delay 12.6 %, slew 15.0 % (continuous set, before the default changed: issue 17 measures the library again) | `./run library -netlist magic -steps {collect write tools report gate}` (scripts/library.tcl; reports/library.md) | measured with the continuous model set; not measured again with the default (discrete) set: the whole library's run is issue 17's. a large drive: the C-only Magic extraction leaves out the wiring resistance of its wide devices, so our output is stronger (drive ratio below 1 in reports/library.md); extracted with resistance inv_16 A->Y goes from -10.9..-32.1 % to -6.0..+6.6 % of the kit and clkbuf_16 from -8.0..-32.4 % to -10.9..+8.0 % (scripts/library_rc.tcl); an RC extraction is the fix, not made (it moves every Magic figure) |
| out/hd/magic_rc/tt_025C_1v80/buf_16 | gate (a): median abs error per class <= 10 % against the kit's tt_025C_1v80 tables (magic_rc netlist) | cap 4.1 %, delay 9.2 %, slew 14.4 %; missed: slew 14.4 % (gate: 10 %); signed medians cell_rise -12.7 %, cell_fall -5.8 %, rise_transition -16.4 %, fall_transition -8.1 % | `tclsh scripts/fidelity.tcl -cells '<these 11 large drives>' -netlists magic_rc -corners tt -jobs 3` on e5fddb0's lib/ (every cell written on the kit's grid, no gate; gate (a)'s class medians) | with the resistance of every net (e5fddb0) the x4 and x8 drives of the same run meet (ebufn_4/8, einvn_4/8, einvp_8, lpflow_isobufsrc_8); the x16 outputs stay fast (transitions -15 to -20 %): the resistance or capacitance of their wide output nets against the kit's extraction not measured; the whole library's run is issue 17's |
| out/hd/magic_rc/tt_025C_1v80/bufbuf_16 | gate (a): median abs error per class <= 10 % against the kit's tt_025C_1v80 tables (magic_rc netlist) | cap 2.6 %, delay 6.2 %, slew 19.2 %; missed: slew 19.2 % (gate: 10 %); signed medians cell_rise -7.4 %, cell_fall -2.0 %, rise_transition -19.8 %, fall_transition -14.4 % | `tclsh scripts/fidelity.tcl -cells '<these 11 large drives>' -netlists magic_rc -corners tt -jobs 3` on e5fddb0's lib/ (every cell written on the kit's grid, no gate; gate (a)'s class medians) | with the resistance of every net (e5fddb0) the x4 and x8 drives of the same run meet (ebufn_4/8, einvn_4/8, einvp_8, lpflow_isobufsrc_8); the x16 outputs stay fast (transitions -15 to -20 %): the resistance or capacitance of their wide output nets against the kit's extraction not measured; the whole library's run is issue 17's |
| out/hd/magic_rc/tt_025C_1v80/bufinv_16 | gate (a): median abs error per class <= 10 % against the kit's tt_025C_1v80 tables (magic_rc netlist) | cap 4.8 %, delay 7.2 %, slew 16.4 %; missed: slew 16.4 % (gate: 10 %); signed medians cell_rise -6.3 %, cell_fall -7.4 %, rise_transition -18.4 %, fall_transition -12.1 % | `tclsh scripts/fidelity.tcl -cells '<these 11 large drives>' -netlists magic_rc -corners tt -jobs 3` on e5fddb0's lib/ (every cell written on the kit's grid, no gate; gate (a)'s class medians) | with the resistance of every net (e5fddb0) the x4 and x8 drives of the same run meet (ebufn_4/8, einvn_4/8, einvp_8, lpflow_isobufsrc_8); the x16 outputs stay fast (transitions -15 to -20 %): the resistance or capacitance of their wide output nets against the kit's extraction not measured; the whole library's run is issue 17's |
| out/hd/magic_rc/tt_025C_1v80/clkinv_16 | gate (a): median abs error per class <= 10 % against the kit's tt_025C_1v80 tables (magic_rc netlist) | cap 18.5 %, delay 14.9 %, slew 15.4 %; missed: cap 18.5 %, delay 14.9 %, slew 15.4 % (gate: 10 %); signed medians cell_rise -11.2 %, cell_fall -15.9 %, rise_transition -15.2 %, fall_transition -16.3 % | `tclsh scripts/fidelity.tcl -cells '<these 11 large drives>' -netlists magic_rc -corners tt -jobs 3` on e5fddb0's lib/ (every cell written on the kit's grid, no gate; gate (a)'s class medians) | with the resistance of every net (e5fddb0) the x4 and x8 drives of the same run meet (ebufn_4/8, einvn_4/8, einvp_8, lpflow_isobufsrc_8); the x16 outputs stay fast (transitions -15 to -20 %): the resistance or capacitance of their wide output nets against the kit's extraction not measured; the whole library's run is issue 17's |
| out/hd/magic_rc/tt_025C_1v80/lpflow_isobufsrc_16 | gate (a): median abs error per class <= 10 % against the kit's tt_025C_1v80 tables (magic_rc netlist) | cap 5.1 %, delay 15.4 %, slew 19.0 %; missed: delay 15.4 %, slew 19.0 % (gate: 10 %); signed medians cell_rise -14.6 %, cell_fall -18.6 %, rise_transition -19.1 %, fall_transition -16.5 % | `tclsh scripts/fidelity.tcl -cells '<these 11 large drives>' -netlists magic_rc -corners tt -jobs 3` on e5fddb0's lib/ (every cell written on the kit's grid, no gate; gate (a)'s class medians) | with the resistance of every net (e5fddb0) the x4 and x8 drives of the same run meet (ebufn_4/8, einvn_4/8, einvp_8, lpflow_isobufsrc_8); the x16 outputs stay fast (transitions -15 to -20 %): the resistance or capacitance of their wide output nets against the kit's extraction not measured; the whole library's run is issue 17's |
| power/internal/magic_rc/output | median abs error of output internal_power against the kit <= 10 % (Magic netlists with wiring resistance, mission cells) | 32.83 % (the discrete set; continuous set: 30.98 %) | `./run main -netlists {spice magic magic_rc}` (scripts/main.tcl) | as power/internal/magic/output (30.4 % C-only, the same capacitors): the kit moves an input's own energy out of its output tables, ours keep the whole event's supply energy there |
| out/hd/magic/tt_025C_1v80/probe_p_8 | gate (a): median abs error per class <= 10 % against the kit's tt_025C_1v80 tables (magic netlist) | slew 11.757 % (cap 1.005 %, delay 6.466 %) (continuous set, before the default changed: issue 17 measures the library again) | `tclsh scripts/library.tcl -netlist magic -cells {probe_p_8 probec_p_8} -steps {run write report gate}` | measured with the continuous model set; not measured again with the default (discrete) set: the whole library's run is issue 17's. a drive of 8, measured since Magic netlists drop a node only zero-valued capacitors touch (refused before, see library/refused/failed). Its output is a buffer with a metal-5 probe pad on X. The C-only extraction leaves out wiring resistance, as for the other large drives (reports/magic_rc.md); on -netlist magic_rc it was not run |
| out/hd/magic/tt_025C_1v80/nor2_8 | gate (a): median abs error per class <= 10 % against the kit's tt_025C_1v80 tables (magic netlist) | delay 12.043 %, slew 16.824 % (continuous set, before the default changed: issue 17 measures the library again) | `tclsh scripts/library.tcl -netlist magic -cells {the 171 of reports/library_rest.md} -steps {run write report gate}` | measured with the continuous model set; not measured again with the default (discrete) set: the whole library's run is issue 17's. a drive of 8: the C-only extraction leaves out wiring resistance, as for the other large drives (nand2_8 goes from 12.6/15.0 % to 5.9/3.2 % on -netlist magic_rc, reports/magic_rc.md). nor2_8 was not run on magic_rc |
| magic_rc/inv_16 | inv_16 A->Y at the kit's fourth slew and largest load within 10 % of the kit on both edges, Magic netlist with wiring resistance (magic_rc), tt | cell_rise -13.0 %, cell_fall -13.1 % with the discrete set (continuous set: -6.2 %, -4.4 %, met) | `tclsh tests/all.tcl -file magic.test` (magic-6.1) | the discrete set's tt is faster than the continuous set's on this wide inverter by 8-11 % (C-only extraction: -28.6 %, -28.8 %; continuous -21.1 %, -20.4 %); the wiring resistance takes back 15.6-15.7 points, the rest is the C-only extraction's large-drive bias (drive ratio 0.61-1.05 with resistance, reports/magic_rc.md, continuous set) with the discrete tt's speed on top |
| seq-power/leakage-state/CLK&D | dfxtp_1's leakage at CLK&D: the state with Q high lower than with Q low by more than 5 %, as the kit's (its two values differ by 12 %) | Q 0.017628 nW, !Q 0.017561 nW (+0.4 %) with the discrete set (continuous set: -11.7 %, met) | `tclsh tests/all.tcl -file seq_power.test` (seq_power-1.3) | the two states differ in the levels the latches hold, so in which of their devices are off; with the discrete set their off-state currents come out equal within 0.4 %, where the continuous set and the kit put Q high 12 % lower; at !CLK&D the discrete set keeps the kit's order (-27.4 %, met). Not measured further (which devices' subthreshold currents the two sets weigh differently) |
| seq-power/input | the sequential sample's input-pin internal_power against the kit: median abs error <= 10 % (Magic netlists, tt) | 11.49 % of 54 entries with the discrete set (continuous set: 7.71 %, met) | `tclsh tests/all.tcl -file seq_power.test` (seq_power-5.input) | the energy an input's edges draw inside the cell, with the outputs held, moves with the model set by 4 points of median; the discrete set's device capacitances are larger (the mission cells' pin capacitance +5-7 % against the continuous set's, README) and its input-pin tables come out further from the kit's. Not measured further (per pin and edge, which internal nodes the two sets charge differently) |
| issue/35/hypotheses | issue 35: each cause of the Magic netlists' error against the kit found by experiment and the better physics adopted, the flip-flops' constraints included | measured (reports/fidelity.md): the length of diffusion, the wiring resistance of the port nets and, since e5fddb0, of the nets inside each cell adopted (26 of 26 cells at tt, 24 of 26 at ff_n40C_1v95, on the kit's grid; section 11); extresist's tolerance, Magic's areas, the bins, the S/D resistance, the ramp and thresholds, the load are no cause. Found, not mended: fa_1 (delay 13.1 %) and a221oi_2 (delay 16.9 %, slew 25.2 %) miss at ff_n40C_1v95 because the kit's ff tables follow another side vector than its tt ones (studies/kit_vectors: 56 of the 58 arcs off by more than 10 % at ff come within 10 % on another of docap's vectors, most often the fastest; docap's default is the worst vector, and choosing the nearest would fit the kit). Not found: edfxtp_1's D setup fall +33 ps median at tt, +97 ps at ss_n40C_1v60 (a soft push-out curve, not explained); the constraint tables per side vector (`when`) not written | `tclsh scripts/fidelity.tcl -cells '<26 cells>' -netlists magic_rc -corners 'tt ff_n40C_1v95' -jobs 4` on e5fddb0's lib/, `tclsh studies/edfxtp_setup/run_all.tcl` | issue 35 is not finished |
| issue/35/path | issue 35: a path of x1 to x8 cells as the flow's resizer picks them timed by OpenSTA under docap's default Liberty and the kit's at tt and ff_n40C_1v95, every endpoint within 10 % | tests/cases/gcd_path (21 cell types), on e5fddb0's lib/: at tt under the library gate (a) writes (all 21 cells), worst end arrival 3.94 %, met; at ff_n40C_1v95 not timed under it: a221oi_2 left out (delay 16.9 %, slew 25.2 %; its out/ row); with every characterised cell written, worst 3.94 % at ff (reports/kitpath.md). The check runs in the report, not in CI (21 cells on the kit's grid at two corners: 1905 s wall on 4 cores) | `tclsh scripts/kitpath.tcl -jobs 4` | a221oi_2's miss at ff_n40C_1v95 (issue/35/hypotheses) |
| magic_rc/hd/probe-extresist | every cell of sky130_fd_sc_hd with a layout extracted with wiring resistance (-netlist magic_rc) | probe_p_8 and probec_p_8 refused: Magic 8.3.629 stops with a segmentation violation in `extresist all` on them (their metal-5 resistor over the cell); the other 432 cells with a layout extract, conb_1, diode_2 and macro_sparecell refused as on every netlist (a port on no transistor) | `docap::netlist::get` with `-netlist magic_rc` on every cell of the library, on e5fddb0's lib/ | the crash is Magic's; before e5fddb0 extresist ran on no cell and probe_p_8 had the port nets' resistors from extract's own pass; `-netlist magic` or `spice` serves probe_p_8 |
| issue/38/checks-that-cannot-run | issue 38: a check that cannot run, or finds nothing to compare, fails; planted bugs live in the tests, never as switches in the product | not built | `issues show 38` | issue 38 is not built yet |
| issue/39/gates-at-limit | issue 39: every gate shown to decide at its limit: both sides, one item among many, min against max, off the grid | not built | `issues show 39` | issue 39 is not built yet |
| issue/40/interactive | issue 40: interactive use as a timing engineer expects it: results printed, every cell kind answered, nothing lost on Ctrl-C | not built | `issues show 40` | issue 40 is not built yet |
| issue/41/lvf | issue 41: LVF on-chip variation tables from the kit's mismatch models, read by OpenSTA, against Monte Carlo | not built | `issues show 41` | issue 41 is not built yet |
| issue/42/ccs | issue 42: CCS timing (output current, receiver capacitance) read by OpenSTA's ccs_ceff, against SPICE on real wires | not built | `issues show 42` | issue 42 is not built yet |
| issue/43/slurm | issue 43: the same runs as Slurm job arrays over the same cache | not built | `issues show 43` | issue 43 is not built yet |
| yosys/magic/tt_025C_1v80/ci-sample | the specification's check: Yosys maps a small design (tests/cases/adder4.v) with any cell library written; here the library write_liberty writes of tests/spice.test's sample (clkinv_8, nand2_1, xnor2_1, ebufn_2, buf_1) on the C-only Magic netlist at tt | not mapped: gate (a) keeps nand2_1 and buf_1 only, no inverter, and ABC refuses the library ("ABC script did not complete successfully"); clkinv_8, the sample's inverter, left out by gate (a): cap 11.8 %, delay 11.8 %, slew 14.4 % | `tclsh tests/all.tcl -file spice.test` (spice-5.1.magic) | no inverter of the C-only Magic netlist meets gate (a) at tt (clkinv_8 above; inv_1 delay 14.7 %, slew 11.7 %, issue 48's text): the netlist lacks the wiring resistance that the default netlist (magic_rc) has, whose library of the same sample maps; the design is not changed to avoid the missing cell |
| issue/49/gate-a-unjudged | issue 49: gate (a) where the kit has no table to judge by, one bound per netlist, and the cases its tests miss | not built | `issues show 49` | issue 49 is not built yet |
| issue/50/one-concern-a-folder | issue 50: folders that follow the namespaces, studies apart from the product, layers a test holds | not built | `issues show 50` | issue 50 is not built yet |
| issue/26/checker | every Liberty entry type re-simulated by a checker with its own decks and measurement code, sharing nothing with engine/ and char/ (issue 26) | not built: docap's checks (checks/validate*.tcl, the probes) run through its own engine | `issues show 26` | issue 26 is not built yet: checks/verify/, its table per entry type in CI, planted faults per entry type (x2, x0.5, rise/fall swapped, sense swapped, setup/hold swapped, min for max), a case just past every gate's bound on each side, and the test of the spec's values are missing |
| issue/27/gcd | the flow's gcd built on docap's library and signed off at tt, ss_n40C_1v60 and ff_n40C_1v95: every endpoint's max arrival within 5 % of the kit's at tt, 10 % at ss and ff; its critical path in ngspice within 5 % of OpenSTA (issue 27) | not built: `./run design gcd`, reports/gcd.md and the CI flow run of a small sequential design are missing | `issues show 27` | issue 27 is not built yet (it follows the whole library, issue 17) |
| issue/28/readme | README a user's guide of at most about 150 lines, the rest in doc/ pages; every report headed by its command and commit; GAPS.md one short line a row, generated where it can be; progress with an estimate of the time left; `./run main` ending with a table of the medians (issue 28) | not built: README.md is 477 lines | `issues show 28` | issue 28 is not built yet |
| leakage/conb_1/spice | conb_1's cell_leakage_power within 10 % of the kit's at tt (plain netlist) | 0 nW against the kit's 0.0032400370 nW (-100.0 %); the independent operating point (outputs open, abstol 1e-18) reads 0 W | `tclsh tests/all.tcl -file seq_kit.test` (seq_kit-1.4) | the kit's netlist of conb_1 is two poly resistors (res_generic_po, HI-VPWR and LO-VGND, 4.5 ohm) and no junction: with the outputs at their levels every source of the DC run reads 0 A at gmin 1e-13 and 1e-14 (at ss_n40C_1v60, ss_100C_1v40, ff_n40C_1v95, ff_100C_1v65: within 5.6e-17 A, the rounding of Vdd through 4.5 ohm). The kit's value is Vdd^2 x 1e-12 S, the size of SPICE's default gmin, which docap's leakage extrapolates to 0: 1.0000000e-12 S exactly at all ten -40 C corners of the kit (1.28-1.95 V), 1.00001e-12 at tt, 1.15-1.21e-12 at 100 C; decap_3 and lpflow_decapkapwr_3 carry the same number. A 1e12 ohm resistor planted across the supply is measured at 0.00324 nW (seq_kit-1.5) |
| leakage/conb_1/magic | conb_1's cell_leakage_power within 10 % of the kit's at tt (Magic netlist) | 0 nW against the kit's 0.0032400370 nW (-100.0 %); the independent operating point reads 0 W | `tclsh tests/all.tcl -file seq_kit.test` (seq_kit-1.4) | Magic's extraction of conb_1 holds the same two poly resistors and 15 capacitors (VPB-VNB 0.339 fF: the well junction is a capacitor, not a diode), no junction: every source reads 0 A, as on the plain netlist; the kit's value is Vdd^2 x 1e-12 S at every -40 C corner (leakage/conb_1/spice) |
| seq-power/data | data pins' internal_power: median abs error <= 10 % against the kit's tables, Magic netlists, tt (CI: dfxtp_1 D on 3 slews, dfrtp_1 D on 7) | 788.06 % median (20 entries) with the discrete set (continuous set: 771.82 %); eight cells 211.12 % (reports/seq_power.md, continuous set) | `tclsh tests/all.tcl -file seq_power.test` (seq_power-5.data); `tclsh scripts/seq_power.tcl` (reports/seq_power.md) | a difference of convention, measured: our group is the data edge at the clock's idle level, where the master latch follows D (dfxtp_1 D 13.1/17.2 fJ rise/fall at 0.053 ns); the kit's flip-flop tables match the clock's active level, the master closed (ours there -0.54/5.35 fJ, the kit's -0.65/5.30 fJ; median 4.64 % on dfxtp_1, 3.74 % on dfrtp_1). The master's flip is energy the cell draws once per captured data toggle: an independent clock train (templates/seq_power_check.sp) is within -1.0 % (D at CLK low) and -2.7 % (D at CLK high) of our tables' sum, and -14.4 %/-16.0 % with the active-level group. The kit's clock gate follows our rule (dlclkp_1 GATE 1.78 % median at the open-latch level, 104 % at the other) |
| seq-power/leakage | leakage_power per state: median abs error <= 10 % against the kit's, Magic netlists, tt (CI: dfxtp_1's 8 and dfrtp_1's 12 states) | 37.97 % median (20 states) with the discrete set (continuous set: 50.37 %, cell_leakage_power 1.80 and 1.50 x the kit's); eight cells 62.07 % (reports/seq_power.md, continuous set) | `tclsh tests/all.tcl -file seq_power.test` (seq_power-5.leakage); `tclsh scripts/seq_power.tcl` (reports/seq_power.md) | the model library's leakage is not the kit's: combinational cells of the same library, by the combinational view's operating points, are 0.27 (inv_1) to 2.33 (buf_1) x the kit's cell_leakage_power (reports/seq_power.md; 0.62-2.39 on the mission cells, reports/power.md), and the kit ranks some states the other way (dfrtp_1 CLK&D&RESET_B: ours Q 0.0235 nW, !Q 0.0203 nW; the kit's 0.0060 and 0.0155). The method equals the operating points within 0.0003 % on combinational cells (seq_power-1.1) |
| seq-hold-short-phase | hold of a flip-flop from every clock phase the Liberty allows before the capturing edge, down to its own min_pulse_width (issue 24, every history) | not covered below 1.5 x the cell's clock-to-Q (or the clock's and data's full ramps where longer): sdfxtp_1 D hold_rising at the fastest slews (Magic, tt) is -54 ps after a 0.5 ns low phase, -20 ps after 0.35 ns, +100 ps after 0.25 ns, and at the written min_pulse_width of the low pulse (218 ps) the old value is not captured at all; latches and the clock gate have no short-phase history | `tclsh tests/all.tcl -file seq_history.test`; reports/seq_history.md (the sweep of the low phase) | a master latch open only briefly has not settled when it closes (its clocked feedback nodes still carry the previous value's charge) and holds the old value less firmly; the written hold covers phases of at least 1.5 tq (429 ps for sdfxtp_1), the written min_pulse_width (218 ps) allows shorter ones, so the two tables are not consistent for the shortest clocks |








| out/hd/magic/ss_n40C_1v60/o311ai_4 | gate (a): median abs error per class <= 10 % against the kit's ss_n40C_1v60 tables (magic netlist) | cap 6.2 % (15), delay 10.2 % (490), slew 13.6 % (490); missed: delay 10.2 %, slew 13.6 % (gate: 10 %) | `docap::kit -corner ss_n40C_1v60 -netlist magic; docap::cells o311ai_4; docap::write_liberty` at 9ae4072 (no file: its only cell left out) | left out of the written library by docap::qualify; its leakage now balances (studies/leakage_balance/study.md) |
| magic/hdll/special-nfet | every cell of sky130_fd_sc_hdll extracted by Magic from the GDS with the kit netlist's transistors | 32 sequential cells refused by docap::magic::Check: dfrtp_1/2/4, dfstp_1/2/4, dlrtn_1/2/4, dlrtp_1/2/4, dlxtn_1/2/4, sdfbbp_1, sdfrbp_1/2, sdfrtn_1, sdfrtp_1/2/4, sdfxbp_1/2, sdfxtp_1/2/4, sdlclkp_1/2/4, sedfxbp_1/2 | `docap::kit -lib sky130_fd_sc_hdll -netlist magic; docap::netlist::get` on every cell of the library, at e50f696 (the same refusal at e8c72c4) | Magic names their 0.36 um nfets sky130_fd_pr__special_nfet_01v8 where the kit's CDL has nfet_01v8 (2 or 4 devices a cell); which name the layout's marker layer means is not settled, so no mapping is made |

| out/hd/spice/ff_n40C_1v95/ebufn_2 | gate (a): median abs error per class <= 25 % against the kit's ff_n40C_1v95 tables (spice netlist) | cap 25.0 % (6), delay 23.8 % (294), slew 27.8 % (196); missed: slew 27.8 % (gate: 25 %) | `tclsh scripts/qualify_ci.tcl` at 9b95dde | left out of the written library by docap::qualify |
| out/hd/magic/ss_n40C_1v60/ebufn_2 | gate (a): median abs error per class <= 10 % against the kit's ss_n40C_1v60 tables (magic netlist) | cap 7.9 % (6), delay 4.5 % (294), slew 10.3 % (196); missed: slew 10.3 % (gate: 10 %) | `tclsh scripts/qualify_ci.tcl` at 9b95dde | left out of the written library by docap::qualify |
| out/hd/magic/ff_n40C_1v95/ebufn_2 | gate (a): median abs error per class <= 10 % against the kit's ff_n40C_1v95 tables (magic netlist) | cap 6.7 % (6), delay 8.7 % (294), slew 21.9 % (196); missed: slew 21.9 % (gate: 10 %) | `tclsh scripts/qualify_ci.tcl` at 9b95dde | left out of the written library by docap::qualify |
| out/hdll/magic/tt_025C_1v80/xnor2_1 | gate (a): median abs error per class <= 10 % against the kit's tt_025C_1v80 tables (magic netlist) | cap 2.6 % (6), delay 7.3 % (784), slew 12.1 % (784); missed: slew 12.1 % (gate: 10 %) | `tclsh scripts/qualify_ci.tcl` at 9b95dde | left out of the written library by docap::qualify |
| out/hd/spice/tt_025C_1v80/diode_2 | gate (a): median abs error per class <= 25 % against the kit's tt_025C_1v80 tables (spice netlist) | cap 40.7 % (3); missed: cap 40.7 % (gate: 25 %) | `tclsh scripts/qualify_ci.tcl` at 9b95dde | left out of the written library by docap::qualify |

| out/hd/spice/tt_025C_1v80@sample/a2bb2o_1 | gate (a): median abs error per class <= 25 % against the kit's tt_025C_1v80 tables (spice netlist) | cap 29.8 % (12), delay 22.8 % (72), slew 20.9 % (72); missed: cap 29.8 % (gate: 25 %) | `tclsh scripts/qualify_ci.tcl` at 9b95dde | left out of the written library by docap::qualify |
| out/hd/spice/tt_025C_1v80@sample/fa_1 | gate (a): median abs error per class <= 25 % against the kit's tt_025C_1v80 tables (spice netlist) | cap 39.9 % (9), delay 26.7 % (162), slew 22.0 % (162); missed: cap 39.9 %, delay 26.7 % (gate: 25 %) | `tclsh scripts/qualify_ci.tcl` at 9b95dde | left out of the written library by docap::qualify |
| out/hd/spice/tt_025C_1v80@sample/ebufn_2 | gate (a): median abs error per class <= 25 % against the kit's tt_025C_1v80 tables (spice netlist) | cap 23.4 % (6), delay 22.2 % (54), slew 25.2 % (36); missed: slew 25.2 % (gate: 25 %) | `tclsh scripts/qualify_ci.tcl` at 9b95dde | left out of the written library by docap::qualify |
| out/hd/spice/tt_025C_1v80@sample/nor3_4 | gate (a): median abs error per class <= 25 % against the kit's tt_025C_1v80 tables (spice netlist) | cap 10.3 % (9), delay 24.3 % (54), slew 26.4 % (54); missed: slew 26.4 % (gate: 25 %) | `tclsh scripts/qualify_ci.tcl` at 9b95dde | left out of the written library by docap::qualify |
| out/hd/spice/tt_025C_1v80@sample/o311ai_2 | gate (a): median abs error per class <= 25 % against the kit's tt_025C_1v80 tables (spice netlist) | cap 10.9 % (15), delay 28.3 % (90), slew 31.8 % (90); missed: delay 28.3 %, slew 31.8 % (gate: 25 %) | `tclsh scripts/qualify_ci.tcl` at 9b95dde | left out of the written library by docap::qualify |


| out/hd/magic/ff_100C_1v65@sample/a2bb2o_1 | gate (a): median abs error per class <= 10 % against the kit's ff_100C_1v65 tables (magic netlist) | cap 5.3 % (12), delay 4.9 % (72), slew 10.6 % (72); missed: slew 10.6 % (gate: 10 %) | `tclsh scripts/qualified.tcl -out /tmp/w/qualified -jobs 4 -gaps 1` at fc7f5c5 | left out of the written library by docap::qualify |
| out/hd/magic/ff_100C_1v65@sample/ebufn_2 | gate (a): median abs error per class <= 10 % against the kit's ff_100C_1v65 tables (magic netlist) | cap 6.5 % (6), delay 6.3 % (54), slew 19.5 % (36); missed: slew 19.5 % (gate: 10 %) | `tclsh scripts/qualified.tcl -out /tmp/w/qualified -jobs 4 -gaps 1` at fc7f5c5 | left out of the written library by docap::qualify |
| out/hd/magic/ff_100C_1v65@sample/nor3_4 | gate (a): median abs error per class <= 10 % against the kit's ff_100C_1v65 tables (magic netlist) | cap 4.5 % (9), delay 14.7 % (54), slew 20.8 % (54); missed: delay 14.7 %, slew 20.8 % (gate: 10 %) | `tclsh scripts/qualified.tcl -out /tmp/w/qualified -jobs 4 -gaps 1` at fc7f5c5 | left out of the written library by docap::qualify |
| out/hd/magic/ff_100C_1v65@sample/xnor2_1 | gate (a): median abs error per class <= 10 % against the kit's ff_100C_1v65 tables (magic netlist) | cap 2.5 % (6), delay 8.0 % (72), slew 12.7 % (72); missed: slew 12.7 % (gate: 10 %) | `tclsh scripts/qualified.tcl -out /tmp/w/qualified -jobs 4 -gaps 1` at fc7f5c5 | left out of the written library by docap::qualify |
| out/hd/magic/ff_100C_1v65@sample/clkinv_8 | gate (a): median abs error per class <= 10 % against the kit's ff_100C_1v65 tables (magic netlist) | cap 12.7 % (3), delay 12.4 % (18), slew 14.5 % (18); missed: cap 12.7 %, delay 12.4 %, slew 14.5 % (gate: 10 %) | `tclsh scripts/qualified.tcl -out /tmp/w/qualified -jobs 4 -gaps 1` at fc7f5c5 | left out of the written library by docap::qualify |
| out/hd/magic/ff_100C_1v65@sample/o311ai_2 | gate (a): median abs error per class <= 10 % against the kit's ff_100C_1v65 tables (magic netlist) | cap 2.9 % (15), delay 12.5 % (90), slew 16.3 % (90); missed: delay 12.5 %, slew 16.3 % (gate: 10 %) | `tclsh scripts/qualified.tcl -out /tmp/w/qualified -jobs 4 -gaps 1` at fc7f5c5 | left out of the written library by docap::qualify |
| out/hd/magic/ff_100C_1v95@sample/a2bb2o_1 | gate (a): median abs error per class <= 10 % against the kit's ff_100C_1v95 tables (magic netlist) | cap 5.6 % (12), delay 5.9 % (72), slew 11.4 % (72); missed: slew 11.4 % (gate: 10 %) | `tclsh scripts/qualified.tcl -out /tmp/w/qualified -jobs 4 -gaps 1` at fc7f5c5 | left out of the written library by docap::qualify |
| out/hd/magic/ff_100C_1v95@sample/mux2i_1 | gate (a): median abs error per class <= 10 % against the kit's ff_100C_1v95 tables (magic netlist) | cap 4.4 % (9), delay 10.1 % (72), slew 11.3 % (72); missed: delay 10.1 %, slew 11.3 % (gate: 10 %) | `tclsh scripts/qualified.tcl -out /tmp/w/qualified -jobs 4 -gaps 1` at fc7f5c5 | left out of the written library by docap::qualify |
| out/hd/magic/ff_100C_1v95@sample/fa_1 | gate (a): median abs error per class <= 10 % against the kit's ff_100C_1v95 tables (magic netlist) | cap 6.2 % (9), delay 5.6 % (162), slew 10.8 % (162); missed: slew 10.8 % (gate: 10 %) | `tclsh scripts/qualified.tcl -out /tmp/w/qualified -jobs 4 -gaps 1` at fc7f5c5 | left out of the written library by docap::qualify |
| out/hd/magic/ff_100C_1v95@sample/ebufn_2 | gate (a): median abs error per class <= 10 % against the kit's ff_100C_1v95 tables (magic netlist) | cap 6.6 % (6), delay 9.3 % (54), slew 21.8 % (36); missed: slew 21.8 % (gate: 10 %) | `tclsh scripts/qualified.tcl -out /tmp/w/qualified -jobs 4 -gaps 1` at fc7f5c5 | left out of the written library by docap::qualify |
| out/hd/magic/ff_100C_1v95@sample/nor3_4 | gate (a): median abs error per class <= 10 % against the kit's ff_100C_1v95 tables (magic netlist) | cap 4.6 % (9), delay 17.1 % (54), slew 22.3 % (54); missed: delay 17.1 %, slew 22.3 % (gate: 10 %) | `tclsh scripts/qualified.tcl -out /tmp/w/qualified -jobs 4 -gaps 1` at fc7f5c5 | left out of the written library by docap::qualify |
| out/hd/magic/ff_100C_1v95@sample/xnor2_1 | gate (a): median abs error per class <= 10 % against the kit's ff_100C_1v95 tables (magic netlist) | cap 1.7 % (6), delay 9.4 % (72), slew 13.2 % (72); missed: slew 13.2 % (gate: 10 %) | `tclsh scripts/qualified.tcl -out /tmp/w/qualified -jobs 4 -gaps 1` at fc7f5c5 | left out of the written library by docap::qualify |
| out/hd/magic/ff_100C_1v95@sample/clkinv_8 | gate (a): median abs error per class <= 10 % against the kit's ff_100C_1v95 tables (magic netlist) | cap 8.6 % (3), delay 15.8 % (18), slew 14.9 % (18); missed: delay 15.8 %, slew 14.9 % (gate: 10 %) | `tclsh scripts/qualified.tcl -out /tmp/w/qualified -jobs 4 -gaps 1` at fc7f5c5 | left out of the written library by docap::qualify |
| out/hd/magic/ff_100C_1v95@sample/o311ai_2 | gate (a): median abs error per class <= 10 % against the kit's ff_100C_1v95 tables (magic netlist) | cap 3.7 % (15), delay 15.9 % (90), slew 19.8 % (90); missed: delay 15.9 %, slew 19.8 % (gate: 10 %) | `tclsh scripts/qualified.tcl -out /tmp/w/qualified -jobs 4 -gaps 1` at fc7f5c5 | left out of the written library by docap::qualify |
| out/hd/magic/ff_n40C_1v56@sample/ebufn_2 | gate (a): median abs error per class <= 10 % against the kit's ff_n40C_1v56 tables (magic netlist) | cap 8.1 % (6), delay 4.8 % (54), slew 17.0 % (36); missed: slew 17.0 % (gate: 10 %) | `tclsh scripts/qualified.tcl -out /tmp/w/qualified -jobs 4 -gaps 1` at fc7f5c5 | left out of the written library by docap::qualify |
| out/hd/magic/ff_n40C_1v56@sample/nor3_4 | gate (a): median abs error per class <= 10 % against the kit's ff_n40C_1v56 tables (magic netlist) | cap 4.8 % (9), delay 12.9 % (54), slew 15.2 % (54); missed: delay 12.9 %, slew 15.2 % (gate: 10 %) | `tclsh scripts/qualified.tcl -out /tmp/w/qualified -jobs 4 -gaps 1` at fc7f5c5 | left out of the written library by docap::qualify |
| out/hd/magic/ff_n40C_1v56@sample/xnor2_1 | gate (a): median abs error per class <= 10 % against the kit's ff_n40C_1v56 tables (magic netlist) | cap 3.2 % (6), delay 6.5 % (72), slew 12.1 % (72); missed: slew 12.1 % (gate: 10 %) | `tclsh scripts/qualified.tcl -out /tmp/w/qualified -jobs 4 -gaps 1` at fc7f5c5 | left out of the written library by docap::qualify |
| out/hd/magic/ff_n40C_1v56@sample/clkinv_8 | gate (a): median abs error per class <= 10 % against the kit's ff_n40C_1v56 tables (magic netlist) | cap 10.2 % (3), delay 11.2 % (18), slew 15.4 % (18); missed: cap 10.2 %, delay 11.2 %, slew 15.4 % (gate: 10 %) | `tclsh scripts/qualified.tcl -out /tmp/w/qualified -jobs 4 -gaps 1` at fc7f5c5 | left out of the written library by docap::qualify |
| out/hd/magic/ff_n40C_1v56@sample/o311ai_2 | gate (a): median abs error per class <= 10 % against the kit's ff_n40C_1v56 tables (magic netlist) | cap 4.4 % (15), delay 9.3 % (90), slew 10.8 % (90); missed: slew 10.8 % (gate: 10 %) | `tclsh scripts/qualified.tcl -out /tmp/w/qualified -jobs 4 -gaps 1` at fc7f5c5 | left out of the written library by docap::qualify |
| out/hd/magic/ff_n40C_1v65@sample/a2bb2o_1 | gate (a): median abs error per class <= 10 % against the kit's ff_n40C_1v65 tables (magic netlist) | cap 6.5 % (12), delay 4.5 % (72), slew 10.2 % (72); missed: slew 10.2 % (gate: 10 %) | `tclsh scripts/qualified.tcl -out /tmp/w/qualified -jobs 4 -gaps 1` at fc7f5c5 | left out of the written library by docap::qualify |
| out/hd/magic/ff_n40C_1v65@sample/ebufn_2 | gate (a): median abs error per class <= 10 % against the kit's ff_n40C_1v65 tables (magic netlist) | cap 7.6 % (6), delay 5.6 % (54), slew 18.5 % (36); missed: slew 18.5 % (gate: 10 %) | `tclsh scripts/qualified.tcl -out /tmp/w/qualified -jobs 4 -gaps 1` at fc7f5c5 | left out of the written library by docap::qualify |
| out/hd/magic/ff_n40C_1v65@sample/nor3_4 | gate (a): median abs error per class <= 10 % against the kit's ff_n40C_1v65 tables (magic netlist) | cap 4.6 % (9), delay 14.7 % (54), slew 17.4 % (54); missed: delay 14.7 %, slew 17.4 % (gate: 10 %) | `tclsh scripts/qualified.tcl -out /tmp/w/qualified -jobs 4 -gaps 1` at fc7f5c5 | left out of the written library by docap::qualify |
| out/hd/magic/ff_n40C_1v65@sample/xnor2_1 | gate (a): median abs error per class <= 10 % against the kit's ff_n40C_1v65 tables (magic netlist) | cap 2.8 % (6), delay 7.4 % (72), slew 12.7 % (72); missed: slew 12.7 % (gate: 10 %) | `tclsh scripts/qualified.tcl -out /tmp/w/qualified -jobs 4 -gaps 1` at fc7f5c5 | left out of the written library by docap::qualify |
| out/hd/magic/ff_n40C_1v65@sample/clkinv_8 | gate (a): median abs error per class <= 10 % against the kit's ff_n40C_1v65 tables (magic netlist) | cap 10.3 % (3), delay 12.6 % (18), slew 14.3 % (18); missed: cap 10.3 %, delay 12.6 %, slew 14.3 % (gate: 10 %) | `tclsh scripts/qualified.tcl -out /tmp/w/qualified -jobs 4 -gaps 1` at fc7f5c5 | left out of the written library by docap::qualify |
| out/hd/magic/ff_n40C_1v65@sample/o311ai_2 | gate (a): median abs error per class <= 10 % against the kit's ff_n40C_1v65 tables (magic netlist) | cap 4.4 % (15), delay 10.8 % (90), slew 12.7 % (90); missed: delay 10.8 %, slew 12.7 % (gate: 10 %) | `tclsh scripts/qualified.tcl -out /tmp/w/qualified -jobs 4 -gaps 1` at fc7f5c5 | left out of the written library by docap::qualify |
| out/hd/magic/ff_n40C_1v76@sample/a2bb2o_1 | gate (a): median abs error per class <= 10 % against the kit's ff_n40C_1v76 tables (magic netlist) | cap 6.1 % (12), delay 4.9 % (72), slew 10.4 % (72); missed: slew 10.4 % (gate: 10 %) | `tclsh scripts/qualified.tcl -out /tmp/w/qualified -jobs 4 -gaps 1` at fc7f5c5 | left out of the written library by docap::qualify |
| out/hd/magic/ff_n40C_1v76@sample/fa_1 | gate (a): median abs error per class <= 10 % against the kit's ff_n40C_1v76 tables (magic netlist) | cap 6.5 % (9), delay 6.5 % (162), slew 10.3 % (162); missed: slew 10.3 % (gate: 10 %) | `tclsh scripts/qualified.tcl -out /tmp/w/qualified -jobs 4 -gaps 1` at fc7f5c5 | left out of the written library by docap::qualify |
| out/hd/magic/ff_n40C_1v76@sample/ebufn_2 | gate (a): median abs error per class <= 10 % against the kit's ff_n40C_1v76 tables (magic netlist) | cap 7.2 % (6), delay 6.5 % (54), slew 19.9 % (36); missed: slew 19.9 % (gate: 10 %) | `tclsh scripts/qualified.tcl -out /tmp/w/qualified -jobs 4 -gaps 1` at fc7f5c5 | left out of the written library by docap::qualify |
| out/hd/magic/ff_n40C_1v76@sample/nor3_4 | gate (a): median abs error per class <= 10 % against the kit's ff_n40C_1v76 tables (magic netlist) | cap 4.2 % (9), delay 16.6 % (54), slew 19.6 % (54); missed: delay 16.6 %, slew 19.6 % (gate: 10 %) | `tclsh scripts/qualified.tcl -out /tmp/w/qualified -jobs 4 -gaps 1` at fc7f5c5 | left out of the written library by docap::qualify |
| out/hd/magic/ff_n40C_1v76@sample/xnor2_1 | gate (a): median abs error per class <= 10 % against the kit's ff_n40C_1v76 tables (magic netlist) | cap 2.2 % (6), delay 8.2 % (72), slew 12.7 % (72); missed: slew 12.7 % (gate: 10 %) | `tclsh scripts/qualified.tcl -out /tmp/w/qualified -jobs 4 -gaps 1` at fc7f5c5 | left out of the written library by docap::qualify |
| out/hd/magic/ff_n40C_1v76@sample/clkinv_8 | gate (a): median abs error per class <= 10 % against the kit's ff_n40C_1v76 tables (magic netlist) | cap 10.8 % (3), delay 14.6 % (18), slew 13.7 % (18); missed: cap 10.8 %, delay 14.6 %, slew 13.7 % (gate: 10 %) | `tclsh scripts/qualified.tcl -out /tmp/w/qualified -jobs 4 -gaps 1` at fc7f5c5 | left out of the written library by docap::qualify |
| out/hd/magic/ff_n40C_1v76@sample/o311ai_2 | gate (a): median abs error per class <= 10 % against the kit's ff_n40C_1v76 tables (magic netlist) | cap 3.8 % (15), delay 12.1 % (90), slew 14.2 % (90); missed: delay 12.1 %, slew 14.2 % (gate: 10 %) | `tclsh scripts/qualified.tcl -out /tmp/w/qualified -jobs 4 -gaps 1` at fc7f5c5 | left out of the written library by docap::qualify |
| out/hd/magic/ff_n40C_1v95@sample/a2bb2o_1 | gate (a): median abs error per class <= 10 % against the kit's ff_n40C_1v95 tables (magic netlist) | cap 5.6 % (12), delay 5.9 % (72), slew 10.8 % (72); missed: slew 10.8 % (gate: 10 %) | `tclsh scripts/qualified.tcl -out /tmp/w/qualified -jobs 4 -gaps 1` at fc7f5c5 | left out of the written library by docap::qualify |
| out/hd/magic/ff_n40C_1v95@sample/mux2i_1 | gate (a): median abs error per class <= 10 % against the kit's ff_n40C_1v95 tables (magic netlist) | cap 6.1 % (9), delay 8.8 % (72), slew 10.4 % (72); missed: slew 10.4 % (gate: 10 %) | `tclsh scripts/qualified.tcl -out /tmp/w/qualified -jobs 4 -gaps 1` at fc7f5c5 | left out of the written library by docap::qualify |
| out/hd/magic/ff_n40C_1v95@sample/fa_1 | gate (a): median abs error per class <= 10 % against the kit's ff_n40C_1v95 tables (magic netlist) | cap 6.5 % (9), delay 6.0 % (162), slew 11.3 % (162); missed: slew 11.3 % (gate: 10 %) | `tclsh scripts/qualified.tcl -out /tmp/w/qualified -jobs 4 -gaps 1` at fc7f5c5 | left out of the written library by docap::qualify |
| out/hd/magic/ff_n40C_1v95@sample/ebufn_2 | gate (a): median abs error per class <= 10 % against the kit's ff_n40C_1v95 tables (magic netlist) | cap 6.7 % (6), delay 8.4 % (54), slew 21.5 % (36); missed: slew 21.5 % (gate: 10 %) | `tclsh scripts/qualified.tcl -out /tmp/w/qualified -jobs 4 -gaps 1` at fc7f5c5 | left out of the written library by docap::qualify |
| out/hd/magic/ff_n40C_1v95@sample/nor3_4 | gate (a): median abs error per class <= 10 % against the kit's ff_n40C_1v95 tables (magic netlist) | cap 3.5 % (9), delay 18.1 % (54), slew 21.5 % (54); missed: delay 18.1 %, slew 21.5 % (gate: 10 %) | `tclsh scripts/qualified.tcl -out /tmp/w/qualified -jobs 4 -gaps 1` at fc7f5c5 | left out of the written library by docap::qualify |
| out/hd/magic/ff_n40C_1v95@sample/xnor2_1 | gate (a): median abs error per class <= 10 % against the kit's ff_n40C_1v95 tables (magic netlist) | cap 1.4 % (6), delay 9.3 % (72), slew 12.7 % (72); missed: slew 12.7 % (gate: 10 %) | `tclsh scripts/qualified.tcl -out /tmp/w/qualified -jobs 4 -gaps 1` at fc7f5c5 | left out of the written library by docap::qualify |
| out/hd/magic/ff_n40C_1v95@sample/clkinv_8 | gate (a): median abs error per class <= 10 % against the kit's ff_n40C_1v95 tables (magic netlist) | cap 11.1 % (3), delay 17.9 % (18), slew 13.9 % (18); missed: cap 11.1 %, delay 17.9 %, slew 13.9 % (gate: 10 %) | `tclsh scripts/qualified.tcl -out /tmp/w/qualified -jobs 4 -gaps 1` at fc7f5c5 | left out of the written library by docap::qualify |
| out/hd/magic/ff_n40C_1v95@sample/o311ai_2 | gate (a): median abs error per class <= 10 % against the kit's ff_n40C_1v95 tables (magic netlist) | cap 3.0 % (15), delay 13.8 % (90), slew 17.3 % (90); missed: delay 13.8 %, slew 17.3 % (gate: 10 %) | `tclsh scripts/qualified.tcl -out /tmp/w/qualified -jobs 4 -gaps 1` at fc7f5c5 | left out of the written library by docap::qualify |
| out/hd/magic/ss_100C_1v40@sample/clkinv_8 | gate (a): median abs error per class <= 10 % against the kit's ss_100C_1v40 tables (magic netlist) | cap 7.3 % (3), delay 5.7 % (18), slew 11.1 % (18); missed: slew 11.1 % (gate: 10 %) | `tclsh scripts/qualified.tcl -out /tmp/w/qualified -jobs 4 -gaps 1` at fc7f5c5 | left out of the written library by docap::qualify |
| out/hd/magic/ss_100C_1v60@sample/mux2i_1 | gate (a): median abs error per class <= 10 % against the kit's ss_100C_1v60 tables (magic netlist) | cap 2.0 % (9), delay 4.3 % (72), slew 10.1 % (72); missed: slew 10.1 % (gate: 10 %) | `tclsh scripts/qualified.tcl -out /tmp/w/qualified -jobs 4 -gaps 1` at fc7f5c5 | left out of the written library by docap::qualify |
| out/hd/magic/ss_100C_1v60@sample/ebufn_2 | gate (a): median abs error per class <= 10 % against the kit's ss_100C_1v60 tables (magic netlist) | cap 4.8 % (6), delay 6.2 % (54), slew 11.8 % (36); missed: slew 11.8 % (gate: 10 %) | `tclsh scripts/qualified.tcl -out /tmp/w/qualified -jobs 4 -gaps 1` at fc7f5c5 | left out of the written library by docap::qualify |
| out/hd/magic/ss_100C_1v60@sample/nor3_4 | gate (a): median abs error per class <= 10 % against the kit's ss_100C_1v60 tables (magic netlist) | cap 6.1 % (9), delay 8.1 % (54), slew 13.2 % (54); missed: slew 13.2 % (gate: 10 %) | `tclsh scripts/qualified.tcl -out /tmp/w/qualified -jobs 4 -gaps 1` at fc7f5c5 | left out of the written library by docap::qualify |
| out/hd/magic/ss_100C_1v60@sample/clkinv_8 | gate (a): median abs error per class <= 10 % against the kit's ss_100C_1v60 tables (magic netlist) | cap 8.4 % (3), delay 6.5 % (18), slew 11.9 % (18); missed: slew 11.9 % (gate: 10 %) | `tclsh scripts/qualified.tcl -out /tmp/w/qualified -jobs 4 -gaps 1` at fc7f5c5 | left out of the written library by docap::qualify |
| out/hd/magic/ss_n40C_1v28@sample/clkinv_8 | gate (a): median abs error per class <= 10 % against the kit's ss_n40C_1v28 tables (magic netlist) | cap 11.3 % (3), delay 3.3 % (18), slew 6.6 % (18); missed: cap 11.3 % (gate: 10 %) | `tclsh scripts/qualified.tcl -out /tmp/w/qualified -jobs 4 -gaps 1` at fc7f5c5 | left out of the written library by docap::qualify |
| out/hd/magic/ss_n40C_1v35@sample/clkinv_8 | gate (a): median abs error per class <= 10 % against the kit's ss_n40C_1v35 tables (magic netlist) | cap 11.3 % (3), delay 4.3 % (18), slew 8.6 % (18); missed: cap 11.3 % (gate: 10 %) | `tclsh scripts/qualified.tcl -out /tmp/w/qualified -jobs 4 -gaps 1` at fc7f5c5 | left out of the written library by docap::qualify |
| out/hd/magic/ss_n40C_1v35@sample/buf_1 | gate (a): median abs error per class <= 10 % against the kit's ss_n40C_1v35 tables (magic netlist) | cap 12.1 % (3), delay 3.7 % (18), slew 5.8 % (18); missed: cap 12.1 % (gate: 10 %) | `tclsh scripts/qualified.tcl -out /tmp/w/qualified -jobs 4 -gaps 1` at fc7f5c5 | left out of the written library by docap::qualify |
| out/hd/magic/ss_n40C_1v40@sample/clkinv_8 | gate (a): median abs error per class <= 10 % against the kit's ss_n40C_1v40 tables (magic netlist) | cap 11.0 % (3), delay 4.7 % (18), slew 10.0 % (18); missed: cap 11.0 % (gate: 10 %) | `tclsh scripts/qualified.tcl -out /tmp/w/qualified -jobs 4 -gaps 1` at fc7f5c5 | left out of the written library by docap::qualify |
| out/hd/magic/ss_n40C_1v40@sample/buf_1 | gate (a): median abs error per class <= 10 % against the kit's ss_n40C_1v40 tables (magic netlist) | cap 11.4 % (3), delay 3.0 % (18), slew 4.1 % (18); missed: cap 11.4 % (gate: 10 %) | `tclsh scripts/qualified.tcl -out /tmp/w/qualified -jobs 4 -gaps 1` at fc7f5c5 | left out of the written library by docap::qualify |
| out/hd/magic/ss_n40C_1v44@sample/clkinv_8 | gate (a): median abs error per class <= 10 % against the kit's ss_n40C_1v44 tables (magic netlist) | cap 11.0 % (3), delay 5.1 % (18), slew 10.6 % (18); missed: cap 11.0 %, slew 10.6 % (gate: 10 %) | `tclsh scripts/qualified.tcl -out /tmp/w/qualified -jobs 4 -gaps 1` at fc7f5c5 | left out of the written library by docap::qualify |
| out/hd/magic/ss_n40C_1v44@sample/buf_1 | gate (a): median abs error per class <= 10 % against the kit's ss_n40C_1v44 tables (magic netlist) | cap 10.9 % (3), delay 3.1 % (18), slew 4.3 % (18); missed: cap 10.9 % (gate: 10 %) | `tclsh scripts/qualified.tcl -out /tmp/w/qualified -jobs 4 -gaps 1` at fc7f5c5 | left out of the written library by docap::qualify |
| out/hd/magic/ss_n40C_1v60@sample/ebufn_2 | gate (a): median abs error per class <= 10 % against the kit's ss_n40C_1v60 tables (magic netlist) | cap 7.9 % (6), delay 4.8 % (54), slew 10.6 % (36); missed: slew 10.6 % (gate: 10 %) | `tclsh scripts/qualified.tcl -out /tmp/w/qualified -jobs 4 -gaps 1` at fc7f5c5 | left out of the written library by docap::qualify |
| out/hd/magic/ss_n40C_1v60@sample/nor3_4 | gate (a): median abs error per class <= 10 % against the kit's ss_n40C_1v60 tables (magic netlist) | cap 5.7 % (9), delay 6.7 % (54), slew 10.5 % (54); missed: slew 10.5 % (gate: 10 %) | `tclsh scripts/qualified.tcl -out /tmp/w/qualified -jobs 4 -gaps 1` at fc7f5c5 | left out of the written library by docap::qualify |
| out/hd/magic/ss_n40C_1v60@sample/clkinv_8 | gate (a): median abs error per class <= 10 % against the kit's ss_n40C_1v60 tables (magic netlist) | cap 10.8 % (3), delay 6.3 % (18), slew 13.3 % (18); missed: cap 10.8 %, slew 13.3 % (gate: 10 %) | `tclsh scripts/qualified.tcl -out /tmp/w/qualified -jobs 4 -gaps 1` at fc7f5c5 | left out of the written library by docap::qualify |
| out/hd/magic/ss_n40C_1v76@sample/ebufn_2 | gate (a): median abs error per class <= 10 % against the kit's ss_n40C_1v76 tables (magic netlist) | cap 6.6 % (6), delay 4.5 % (54), slew 12.6 % (36); missed: slew 12.6 % (gate: 10 %) | `tclsh scripts/qualified.tcl -out /tmp/w/qualified -jobs 4 -gaps 1` at fc7f5c5 | left out of the written library by docap::qualify |
| out/hd/magic/ss_n40C_1v76@sample/nor3_4 | gate (a): median abs error per class <= 10 % against the kit's ss_n40C_1v76 tables (magic netlist) | cap 6.4 % (9), delay 8.4 % (54), slew 12.5 % (54); missed: slew 12.5 % (gate: 10 %) | `tclsh scripts/qualified.tcl -out /tmp/w/qualified -jobs 4 -gaps 1` at fc7f5c5 | left out of the written library by docap::qualify |
| out/hd/magic/ss_n40C_1v76@sample/clkinv_8 | gate (a): median abs error per class <= 10 % against the kit's ss_n40C_1v76 tables (magic netlist) | cap 10.8 % (3), delay 7.5 % (18), slew 13.6 % (18); missed: cap 10.8 %, slew 13.6 % (gate: 10 %) | `tclsh scripts/qualified.tcl -out /tmp/w/qualified -jobs 4 -gaps 1` at fc7f5c5 | left out of the written library by docap::qualify |
| out/hd/magic/tt_025C_1v80@sample/ebufn_2 | gate (a): median abs error per class <= 10 % against the kit's tt_025C_1v80 tables (magic netlist) | cap 6.1 % (6), delay 5.0 % (54), slew 17.5 % (36); missed: slew 17.5 % (gate: 10 %) | `tclsh scripts/qualified.tcl -out /tmp/w/qualified -jobs 4 -gaps 1` at fc7f5c5 | left out of the written library by docap::qualify |
| out/hd/magic/tt_025C_1v80@sample/nor3_4 | gate (a): median abs error per class <= 10 % against the kit's tt_025C_1v80 tables (magic netlist) | cap 4.5 % (9), delay 11.7 % (54), slew 17.7 % (54); missed: delay 11.7 %, slew 17.7 % (gate: 10 %) | `tclsh scripts/qualified.tcl -out /tmp/w/qualified -jobs 4 -gaps 1` at fc7f5c5 | left out of the written library by docap::qualify |
| out/hd/magic/tt_025C_1v80@sample/xnor2_1 | gate (a): median abs error per class <= 10 % against the kit's tt_025C_1v80 tables (magic netlist) | cap 2.6 % (6), delay 6.8 % (72), slew 12.4 % (72); missed: slew 12.4 % (gate: 10 %) | `tclsh scripts/qualified.tcl -out /tmp/w/qualified -jobs 4 -gaps 1` at fc7f5c5 | left out of the written library by docap::qualify |
| out/hd/magic/tt_025C_1v80@sample/clkinv_8 | gate (a): median abs error per class <= 10 % against the kit's tt_025C_1v80 tables (magic netlist) | cap 11.8 % (3), delay 10.1 % (18), slew 14.3 % (18); missed: cap 11.8 %, delay 10.1 %, slew 14.3 % (gate: 10 %) | `tclsh scripts/qualified.tcl -out /tmp/w/qualified -jobs 4 -gaps 1` at fc7f5c5 | left out of the written library by docap::qualify |
| out/hd/magic/tt_025C_1v80@sample/o311ai_2 | gate (a): median abs error per class <= 10 % against the kit's tt_025C_1v80 tables (magic netlist) | cap 3.4 % (15), delay 11.2 % (90), slew 14.0 % (90); missed: delay 11.2 %, slew 14.0 % (gate: 10 %) | `tclsh scripts/qualified.tcl -out /tmp/w/qualified -jobs 4 -gaps 1` at fc7f5c5 | left out of the written library by docap::qualify |
| out/hd/magic/tt_100C_1v80@sample/ebufn_2 | gate (a): median abs error per class <= 10 % against the kit's tt_100C_1v80 tables (magic netlist) | cap 5.1 % (6), delay 5.5 % (54), slew 18.1 % (36); missed: slew 18.1 % (gate: 10 %) | `tclsh scripts/qualified.tcl -out /tmp/w/qualified -jobs 4 -gaps 1` at fc7f5c5 | left out of the written library by docap::qualify |
| out/hd/magic/tt_100C_1v80@sample/nor3_4 | gate (a): median abs error per class <= 10 % against the kit's tt_100C_1v80 tables (magic netlist) | cap 4.7 % (9), delay 11.7 % (54), slew 19.6 % (54); missed: delay 11.7 %, slew 19.6 % (gate: 10 %) | `tclsh scripts/qualified.tcl -out /tmp/w/qualified -jobs 4 -gaps 1` at fc7f5c5 | left out of the written library by docap::qualify |
| out/hd/magic/tt_100C_1v80@sample/xnor2_1 | gate (a): median abs error per class <= 10 % against the kit's tt_100C_1v80 tables (magic netlist) | cap 2.4 % (6), delay 6.9 % (72), slew 12.3 % (72); missed: slew 12.3 % (gate: 10 %) | `tclsh scripts/qualified.tcl -out /tmp/w/qualified -jobs 4 -gaps 1` at fc7f5c5 | left out of the written library by docap::qualify |
| out/hd/magic/tt_100C_1v80@sample/clkinv_8 | gate (a): median abs error per class <= 10 % against the kit's tt_100C_1v80 tables (magic netlist) | cap 12.5 % (3), delay 10.5 % (18), slew 14.9 % (18); missed: cap 12.5 %, delay 10.5 %, slew 14.9 % (gate: 10 %) | `tclsh scripts/qualified.tcl -out /tmp/w/qualified -jobs 4 -gaps 1` at fc7f5c5 | left out of the written library by docap::qualify |
| out/hd/magic/tt_100C_1v80@sample/o311ai_2 | gate (a): median abs error per class <= 10 % against the kit's tt_100C_1v80 tables (magic netlist) | cap 2.6 % (15), delay 11.8 % (90), slew 14.4 % (90); missed: delay 11.8 %, slew 14.4 % (gate: 10 %) | `tclsh scripts/qualified.tcl -out /tmp/w/qualified -jobs 4 -gaps 1` at fc7f5c5 | left out of the written library by docap::qualify |






| out/hd/magic_rc/ff_n40C_1v95/a221oi_2 | gate (a): median abs error per class <= 10 % against the kit's ff_n40C_1v95 tables (magic_rc netlist) | cap 1.8 % (15), delay 16.9 % (490), slew 25.2 % (490); missed: delay 16.9 %, slew 25.2 % (gate: 10 %) | `tclsh scripts/kitpath.tcl -jobs 4` at e5fddb0 | left out of the written library by docap::qualify; its default table is its worst side vector, where the kit's ff table follows the fastest (studies/kit_vectors: C1 -> Y rise 1.575 times the kit's, 1.037 with !A1&!A2&!B1&!B2) |

| out/hd/spice/tt_025C_1v80/a2bb2o_1 | gate (a): median abs error per class <= 25 % against the kit's tt_025C_1v80 tables (spice netlist) | cap 29.8 % (12), delay 22.7 % (392), slew 20.9 % (392); missed: cap 29.8 % (gate: 25 %) | `tclsh scripts/qualified.tcl -jobs 5 -gaps 1 -out /tmp/s35/qualified` at e5fddb0 | left out of the written library by docap::qualify |
| out/hd/spice/tt_025C_1v80/fa_1 | gate (a): median abs error per class <= 25 % against the kit's tt_025C_1v80 tables (spice netlist) | cap 39.9 % (9), delay 25.6 % (882), slew 22.5 % (882); missed: cap 39.9 %, delay 25.6 % (gate: 25 %) | `tclsh scripts/qualified.tcl -jobs 5 -gaps 1 -out /tmp/s35/qualified` at e5fddb0 | left out of the written library by docap::qualify |
| out/hd/spice/tt_025C_1v80/ebufn_2 | gate (a): median abs error per class <= 25 % against the kit's tt_025C_1v80 tables (spice netlist) | cap 23.4 % (6), delay 22.2 % (294), slew 25.2 % (196); missed: slew 25.2 % (gate: 25 %) | `tclsh scripts/qualified.tcl -jobs 5 -gaps 1 -out /tmp/s35/qualified` at e5fddb0 | left out of the written library by docap::qualify |
| out/hd/spice/tt_025C_1v80/nor3_4 | gate (a): median abs error per class <= 25 % against the kit's tt_025C_1v80 tables (spice netlist) | cap 10.3 % (9), delay 24.2 % (294), slew 27.2 % (294); missed: slew 27.2 % (gate: 25 %) | `tclsh scripts/qualified.tcl -jobs 5 -gaps 1 -out /tmp/s35/qualified` at e5fddb0 | left out of the written library by docap::qualify |
| out/hd/spice/tt_025C_1v80/o311ai_2 | gate (a): median abs error per class <= 25 % against the kit's tt_025C_1v80 tables (spice netlist) | cap 10.9 % (15), delay 28.2 % (490), slew 31.3 % (490); missed: delay 28.2 %, slew 31.3 % (gate: 25 %) | `tclsh scripts/qualified.tcl -jobs 5 -gaps 1 -out /tmp/s35/qualified` at e5fddb0 | left out of the written library by docap::qualify |
| out/hd/magic/tt_025C_1v80/ebufn_2 | gate (a): median abs error per class <= 10 % against the kit's tt_025C_1v80 tables (magic netlist) | cap 6.1 % (6), delay 6.0 % (294), slew 17.6 % (196); missed: slew 17.6 % (gate: 10 %) | `tclsh scripts/qualified.tcl -jobs 5 -gaps 1 -out /tmp/s35/qualified` at e5fddb0 | left out of the written library by docap::qualify |
| out/hd/magic/tt_025C_1v80/nor3_4 | gate (a): median abs error per class <= 10 % against the kit's tt_025C_1v80 tables (magic netlist) | cap 4.5 % (9), delay 13.0 % (294), slew 17.7 % (294); missed: delay 13.0 %, slew 17.7 % (gate: 10 %) | `tclsh scripts/qualified.tcl -jobs 5 -gaps 1 -out /tmp/s35/qualified` at e5fddb0 | left out of the written library by docap::qualify |
| out/hd/magic/tt_025C_1v80/xnor2_1 | gate (a): median abs error per class <= 10 % against the kit's tt_025C_1v80 tables (magic netlist) | cap 2.6 % (6), delay 7.0 % (392), slew 12.0 % (392); missed: slew 12.0 % (gate: 10 %) | `tclsh scripts/qualified.tcl -jobs 5 -gaps 1 -out /tmp/s35/qualified` at e5fddb0 | left out of the written library by docap::qualify |
| out/hd/magic/tt_025C_1v80/clkinv_8 | gate (a): median abs error per class <= 10 % against the kit's tt_025C_1v80 tables (magic netlist) | cap 11.8 % (3), delay 11.8 % (98), slew 14.4 % (98); missed: cap 11.8 %, delay 11.8 %, slew 14.4 % (gate: 10 %) | `tclsh scripts/qualified.tcl -jobs 5 -gaps 1 -out /tmp/s35/qualified` at e5fddb0 | left out of the written library by docap::qualify |
| out/hd/magic/tt_025C_1v80/o311ai_2 | gate (a): median abs error per class <= 10 % against the kit's tt_025C_1v80 tables (magic netlist) | cap 3.4 % (15), delay 11.5 % (490), slew 14.0 % (490); missed: delay 11.5 %, slew 14.0 % (gate: 10 %) | `tclsh scripts/qualified.tcl -jobs 5 -gaps 1 -out /tmp/s35/qualified` at e5fddb0 | left out of the written library by docap::qualify |

| out/hd/magic_rc/ff_100C_1v65@sample/fa_1 | gate (a): median abs error per class <= 10 % against the kit's ff_100C_1v65 tables (magic_rc netlist) | cap 5.7 % (9), delay 11.2 % (162), slew 6.9 % (162); missed: delay 11.2 % (gate: 10 %) | `tclsh scripts/qualified.tcl -jobs 5 -gaps 1 -out /tmp/s35/qualified` at e5fddb0 | left out of the written library by docap::qualify |
| out/hd/magic_rc/ff_100C_1v65@sample/clkinv_8 | gate (a): median abs error per class <= 10 % against the kit's ff_100C_1v65 tables (magic_rc netlist) | cap 11.6 % (3), delay 5.5 % (18), slew 5.5 % (18); missed: cap 11.6 % (gate: 10 %) | `tclsh scripts/qualified.tcl -jobs 5 -gaps 1 -out /tmp/s35/qualified` at e5fddb0 | left out of the written library by docap::qualify |
| out/hd/magic_rc/ff_100C_1v95@sample/fa_1 | gate (a): median abs error per class <= 10 % against the kit's ff_100C_1v95 tables (magic_rc netlist) | cap 5.9 % (9), delay 10.5 % (162), slew 6.4 % (162); missed: delay 10.5 % (gate: 10 %) | `tclsh scripts/qualified.tcl -jobs 5 -gaps 1 -out /tmp/s35/qualified` at e5fddb0 | left out of the written library by docap::qualify |
| out/hd/magic_rc/ff_100C_1v95@sample/clkinv_8 | gate (a): median abs error per class <= 10 % against the kit's ff_100C_1v95 tables (magic_rc netlist) | cap 11.9 % (3), delay 6.4 % (18), slew 5.3 % (18); missed: cap 11.9 % (gate: 10 %) | `tclsh scripts/qualified.tcl -jobs 5 -gaps 1 -out /tmp/s35/qualified` at e5fddb0 | left out of the written library by docap::qualify |
| out/hd/magic_rc/ff_n40C_1v56@sample/fa_1 | gate (a): median abs error per class <= 10 % against the kit's ff_n40C_1v56 tables (magic_rc netlist) | cap 6.3 % (9), delay 13.3 % (162), slew 10.5 % (162); missed: delay 13.3 %, slew 10.5 % (gate: 10 %) | `tclsh scripts/qualified.tcl -jobs 5 -gaps 1 -out /tmp/s35/qualified` at e5fddb0 | left out of the written library by docap::qualify |
| out/hd/magic_rc/ff_n40C_1v56@sample/clkinv_8 | gate (a): median abs error per class <= 10 % against the kit's ff_n40C_1v56 tables (magic_rc netlist) | cap 10.8 % (3), delay 4.8 % (18), slew 5.0 % (18); missed: cap 10.8 % (gate: 10 %) | `tclsh scripts/qualified.tcl -jobs 5 -gaps 1 -out /tmp/s35/qualified` at e5fddb0 | left out of the written library by docap::qualify |
| out/hd/magic_rc/ff_n40C_1v65@sample/fa_1 | gate (a): median abs error per class <= 10 % against the kit's ff_n40C_1v65 tables (magic_rc netlist) | cap 6.2 % (9), delay 13.5 % (162), slew 10.0 % (162); missed: delay 13.5 %, slew 10.0 % (gate: 10 %) | `tclsh scripts/qualified.tcl -jobs 5 -gaps 1 -out /tmp/s35/qualified` at e5fddb0 | left out of the written library by docap::qualify |
| out/hd/magic_rc/ff_n40C_1v65@sample/clkinv_8 | gate (a): median abs error per class <= 10 % against the kit's ff_n40C_1v65 tables (magic_rc netlist) | cap 10.5 % (3), delay 4.9 % (18), slew 5.5 % (18); missed: cap 10.5 % (gate: 10 %) | `tclsh scripts/qualified.tcl -jobs 5 -gaps 1 -out /tmp/s35/qualified` at e5fddb0 | left out of the written library by docap::qualify |
| out/hd/magic_rc/ff_n40C_1v76@sample/fa_1 | gate (a): median abs error per class <= 10 % against the kit's ff_n40C_1v76 tables (magic_rc netlist) | cap 6.0 % (9), delay 13.3 % (162), slew 9.1 % (162); missed: delay 13.3 % (gate: 10 %) | `tclsh scripts/qualified.tcl -jobs 5 -gaps 1 -out /tmp/s35/qualified` at e5fddb0 | left out of the written library by docap::qualify |
| out/hd/magic_rc/ff_n40C_1v95@sample/fa_1 | gate (a): median abs error per class <= 10 % against the kit's ff_n40C_1v95 tables (magic_rc netlist) | cap 6.1 % (9), delay 12.9 % (162), slew 8.6 % (162); missed: delay 12.9 % (gate: 10 %) | `tclsh scripts/qualified.tcl -jobs 5 -gaps 1 -out /tmp/s35/qualified` at e5fddb0 | left out of the written library by docap::qualify |
| out/hd/magic_rc/ss_n40C_1v28@sample/a2bb2o_1 | gate (a): median abs error per class <= 10 % against the kit's ss_n40C_1v28 tables (magic_rc netlist) | cap 6.6 % (12), delay 8.8 % (72), slew 10.0 % (72); missed: slew 10.0 % (gate: 10 %) | `tclsh scripts/qualified.tcl -jobs 5 -gaps 1 -out /tmp/s35/qualified` at e5fddb0 | left out of the written library by docap::qualify |
| out/hd/magic_rc/ss_n40C_1v28@sample/fa_1 | gate (a): median abs error per class <= 10 % against the kit's ss_n40C_1v28 tables (magic_rc netlist) | cap 8.7 % (9), delay 7.0 % (162), slew 10.4 % (162); missed: slew 10.4 % (gate: 10 %) | `tclsh scripts/qualified.tcl -jobs 5 -gaps 1 -out /tmp/s35/qualified` at e5fddb0 | left out of the written library by docap::qualify |
| out/hd/magic_rc/ss_n40C_1v28@sample/clkinv_8 | gate (a): median abs error per class <= 10 % against the kit's ss_n40C_1v28 tables (magic_rc netlist) | cap 10.7 % (3), delay 1.3 % (18), slew 3.1 % (18); missed: cap 10.7 % (gate: 10 %) | `tclsh scripts/qualified.tcl -jobs 5 -gaps 1 -out /tmp/s35/qualified` at e5fddb0 | left out of the written library by docap::qualify |
| out/hd/magic_rc/ss_n40C_1v35@sample/clkinv_8 | gate (a): median abs error per class <= 10 % against the kit's ss_n40C_1v35 tables (magic_rc netlist) | cap 10.6 % (3), delay 1.8 % (18), slew 3.9 % (18); missed: cap 10.6 % (gate: 10 %) | `tclsh scripts/qualified.tcl -jobs 5 -gaps 1 -out /tmp/s35/qualified` at e5fddb0 | left out of the written library by docap::qualify |
| out/hd/magic_rc/ss_n40C_1v35@sample/buf_1 | gate (a): median abs error per class <= 10 % against the kit's ss_n40C_1v35 tables (magic_rc netlist) | cap 11.4 % (3), delay 5.7 % (18), slew 7.0 % (18); missed: cap 11.4 % (gate: 10 %) | `tclsh scripts/qualified.tcl -jobs 5 -gaps 1 -out /tmp/s35/qualified` at e5fddb0 | left out of the written library by docap::qualify |
| out/hd/magic_rc/ss_n40C_1v40@sample/clkinv_8 | gate (a): median abs error per class <= 10 % against the kit's ss_n40C_1v40 tables (magic_rc netlist) | cap 10.2 % (3), delay 2.2 % (18), slew 3.9 % (18); missed: cap 10.2 % (gate: 10 %) | `tclsh scripts/qualified.tcl -jobs 5 -gaps 1 -out /tmp/s35/qualified` at e5fddb0 | left out of the written library by docap::qualify |
| out/hd/magic_rc/ss_n40C_1v40@sample/buf_1 | gate (a): median abs error per class <= 10 % against the kit's ss_n40C_1v40 tables (magic_rc netlist) | cap 11.0 % (3), delay 5.7 % (18), slew 6.7 % (18); missed: cap 11.0 % (gate: 10 %) | `tclsh scripts/qualified.tcl -jobs 5 -gaps 1 -out /tmp/s35/qualified` at e5fddb0 | left out of the written library by docap::qualify |
| out/hd/magic_rc/ss_n40C_1v44@sample/clkinv_8 | gate (a): median abs error per class <= 10 % against the kit's ss_n40C_1v44 tables (magic_rc netlist) | cap 10.1 % (3), delay 2.4 % (18), slew 4.3 % (18); missed: cap 10.1 % (gate: 10 %) | `tclsh scripts/qualified.tcl -jobs 5 -gaps 1 -out /tmp/s35/qualified` at e5fddb0 | left out of the written library by docap::qualify |
| out/hd/magic_rc/ss_n40C_1v44@sample/buf_1 | gate (a): median abs error per class <= 10 % against the kit's ss_n40C_1v44 tables (magic_rc netlist) | cap 10.1 % (3), delay 5.7 % (18), slew 6.9 % (18); missed: cap 10.1 % (gate: 10 %) | `tclsh scripts/qualified.tcl -jobs 5 -gaps 1 -out /tmp/s35/qualified` at e5fddb0 | left out of the written library by docap::qualify |
| out/hd/magic_rc/tt_100C_1v80@sample/clkinv_8 | gate (a): median abs error per class <= 10 % against the kit's tt_100C_1v80 tables (magic_rc netlist) | cap 10.5 % (3), delay 5.3 % (18), slew 5.9 % (18); missed: cap 10.5 % (gate: 10 %) | `tclsh scripts/qualified.tcl -jobs 5 -gaps 1 -out /tmp/s35/qualified` at e5fddb0 | left out of the written library by docap::qualify |
