# Sequential cells (issue 15)

Every number below is from our own ngspice runs (tt, magic netlists); the kit's
Liberty is read for its grids, thresholds, driver waveform and constraint criterion
(violation_delay_degrade_pct), and as the reference of the comparison.

Reproduce: `DOCAP_JOBS=2 tclsh scripts/sequential.tcl -netlist magic`

## Method

- Function: one transient deck per cell toggles one input per 1.5 ns step, each vector reached by
  each pin from both output states, outputs sampled at the end of every step (docap::seq::infer).
- Arcs on the kit's grids: clock-to-output, latch data-to-output and clear/preset on its 7x7
  grids (related slew x load), constraints on its 3x3 grids (related slew x constrained slew),
  min_pulse_width over the related slew. A point first loads a known state with fast edges.
- Constraint: the smallest skew at which the output still ends right within the kit's
  violation_delay_degrade_pct (10.0 %) of clock-to-output push-out against a run at the
  pass end of the bracket, or (where the output must hold: removal, a latch's hold) with no
  glitch above 10 % of Vdd; bisection to 0.5 ps inside one ngspice process (about 15
  transients a value), at the smallest load of the output's grid.
- min_pulse_width: the pulse is never narrower than its own two full ramps (the kit's driver
  waveform); where that pulse passes, it is the value (as the kit's own 0.8333 ns at 0.5 ns),
  so only the smallest slew's value is a measured limit.

## Function from the transient walk

| cell | kind | clock | next_state / data_in | clear | preset | both | outputs |
|---|---|---|---|---|---|---|---|
| dfxtp_1 | ff | CLK | D |  |  |  | Q=IQ |
| dfrtp_1 | ff | CLK | D | !RESET_B |  |  | Q=IQ |
| dlxtp_1 | latch | enable GATE | D |  |  |  | Q=IQ |
| dfstp_2 | ff | CLK | D |  | !SET_B |  | Q=IQ |
| dfbbp_1 | ff | CLK | D | !RESET_B | !SET_B | HL | Q=IQ, Q_N=IQ_N |
| dfxbp_1 | ff | CLK | D |  |  |  | Q=IQ, Q_N=IQ_N |
| edfxtp_1 | ff | CLK | (D&DE) \| (!DE&IQ) |  |  |  | Q=IQ |
| sdfxtp_1 | ff | CLK | (D&!SCE) \| (SCD&SCE) |  |  |  | Q=IQ |
| dlxbn_1 | latch | enable !GATE_N | D |  |  |  | Q=IQ, Q_N=IQ_N |
| dlclkp_1 | clock_gate | enable !CLK | GATE |  |  |  | GCLK=CLK&IQ |

## Against the kit's tables

Delays and transitions in % of the kit's value; constraints (which cross zero) in ps as well.

| class | points | median abs error | worst abs error | median % | worst % | signed median | worst at |
|---|---:|---:|---:|---:|---:|---:|---|
| min_pulse_width | 63 | 0.0 ps | 217.9 ps | 0.0 % | 82.0 % | +0.0 ps (+0.0 %) | edfxtp_1 CLK/CLK min_pulse_width rise_constraint [0,0]: ours 0.1595, kit 0.3774 |
| setup | 234 | 30.8 ps | 164.9 ps | 18.0 % | 1294.1 % | +24.5 ps (+14.4 %) | edfxtp_1 D/CLK setup_rising fall_constraint [2,2]: ours 0.6723, kit 0.5074 |
| hold | 234 | 21.2 ps | 160.4 ps | 13.6 % | 1928.4 % | -11.0 ps (-8.1 %) | edfxtp_1 DE/CLK hold_rising rise_constraint [0,0]: ours -0.2744, kit -0.1140 |
| clk2q | 1176 | 21.9 ps | 299.0 ps | 4.8 % | 20.3 % | +20.1 ps (+4.7 %) | dlxbn_1 Q_N/GATE_N falling_edge cell_rise [6,6]: ours 2.0302, kit 1.7312 |
| clk2q_transition | 1176 | 5.3 ps | 357.1 ps | 8.0 % | 24.1 % | +2.3 ps (+7.9 %) | dfrtp_1 Q/CLK rising_edge rise_transition [0,6]: ours 1.8506, kit 1.4934 |
| async | 294 | 22.8 ps | 181.6 ps | 4.5 % | 13.1 % | -0.3 ps (-0.1 %) | dfbbp_1 Q/SET_B preset cell_rise [2,6]: ours 1.5680, kit 1.3865 |
| async_transition | 294 | 6.6 ps | 286.2 ps | 8.5 % | 37.1 % | +1.3 ps (+3.3 %) | dfbbp_1 Q/SET_B preset rise_transition [5,6]: ours 1.7826, kit 1.4964 |
| recovery | 36 | 32.7 ps | 94.8 ps | 17.1 % | 322.3 % | +24.6 ps (+15.0 %) | dfrtp_1 RESET_B/CLK recovery_rising rise_constraint [0,2]: ours 0.2638, kit 0.1690 |
| removal | 36 | 14.5 ps | 106.0 ps | 10.0 % | 37.1 % | -5.3 ps (-3.8 %) | dfrtp_1 RESET_B/CLK removal_rising rise_constraint [2,2]: ours 0.8311, kit 0.9371 |
| data2q | 392 | 16.1 ps | 267.8 ps | 5.0 % | 17.1 % | +15.8 ps (+4.9 %) | dlxbn_1 Q_N/D combinational cell_rise [6,6]: ours 1.9064, kit 1.6386 |
| data2q_transition | 392 | 5.0 ps | 285.8 ps | 7.0 % | 20.1 % | +1.5 ps (+7.0 %) | dlxbn_1 Q_N/D combinational rise_transition [5,6]: ours 1.7825, kit 1.4967 |

| class | cell | points | median abs | worst abs | median % | signed median |
|---|---|---:|---:|---:|---:|---:|
| async | dfbbp_1 | 196 | 24.5 ps | 181.6 ps | 5.1 % | +7.2 ps |
| async | dfrtp_1 | 49 | 1.4 ps | 35.6 ps | 0.5 % | -1.2 ps |
| async | dfstp_2 | 49 | 32.3 ps | 100.0 ps | 5.2 % | -25.2 ps |
| async_transition | dfbbp_1 | 196 | 7.9 ps | 286.2 ps | 8.5 % | +0.9 ps |
| async_transition | dfrtp_1 | 49 | 1.9 ps | 67.6 ps | 4.1 % | -1.1 ps |
| async_transition | dfstp_2 | 49 | 7.7 ps | 143.8 ps | 10.8 % | +7.7 ps |
| clk2q | dfbbp_1 | 196 | 26.4 ps | 242.4 ps | 3.4 % | +13.6 ps |
| clk2q | dfrtp_1 | 98 | 22.8 ps | 271.1 ps | 6.3 % | +22.8 ps |
| clk2q | dfstp_2 | 98 | 20.7 ps | 115.4 ps | 3.0 % | +18.3 ps |
| clk2q | dfxbp_1 | 196 | 18.6 ps | 263.6 ps | 3.4 % | +9.9 ps |
| clk2q | dfxtp_1 | 98 | 16.4 ps | 158.5 ps | 3.3 % | +12.9 ps |
| clk2q | dlxbn_1 | 196 | 34.4 ps | 299.0 ps | 8.7 % | +34.4 ps |
| clk2q | dlxtp_1 | 98 | 15.0 ps | 156.4 ps | 4.2 % | +13.9 ps |
| clk2q | edfxtp_1 | 98 | 21.7 ps | 237.8 ps | 4.8 % | +21.7 ps |
| clk2q | sdfxtp_1 | 98 | 14.9 ps | 158.3 ps | 3.0 % | +11.2 ps |
| clk2q_transition | dfbbp_1 | 196 | 5.0 ps | 286.2 ps | 8.2 % | +3.2 ps |
| clk2q_transition | dfrtp_1 | 98 | 7.7 ps | 357.1 ps | 12.4 % | +3.5 ps |
| clk2q_transition | dfstp_2 | 98 | 2.2 ps | 150.5 ps | 6.3 % | +1.8 ps |
| clk2q_transition | dfxbp_1 | 196 | 5.6 ps | 339.8 ps | 6.8 % | +1.5 ps |
| clk2q_transition | dfxtp_1 | 98 | 5.3 ps | 223.2 ps | 8.6 % | +1.8 ps |
| clk2q_transition | dlxbn_1 | 196 | 5.5 ps | 283.4 ps | 7.1 % | +1.6 ps |
| clk2q_transition | dlxtp_1 | 98 | 5.1 ps | 203.9 ps | 8.5 % | +1.7 ps |
| clk2q_transition | edfxtp_1 | 98 | 6.0 ps | 314.6 ps | 8.1 % | +5.3 ps |
| clk2q_transition | sdfxtp_1 | 98 | 5.0 ps | 227.1 ps | 5.4 % | +1.1 ps |
| data2q | dlclkp_1 | 98 | 2.2 ps | 92.9 ps | 1.8 % | +1.6 ps |
| data2q | dlxbn_1 | 196 | 17.6 ps | 267.8 ps | 5.7 % | +17.5 ps |
| data2q | dlxtp_1 | 98 | 18.1 ps | 164.2 ps | 6.4 % | +18.1 ps |
| data2q_transition | dlclkp_1 | 98 | 4.7 ps | 127.3 ps | 5.6 % | +1.1 ps |
| data2q_transition | dlxbn_1 | 196 | 5.6 ps | 285.8 ps | 7.0 % | +1.5 ps |
| data2q_transition | dlxtp_1 | 98 | 5.0 ps | 206.4 ps | 8.7 % | +1.7 ps |
| hold | dfbbp_1 | 18 | 22.8 ps | 72.8 ps | 13.4 % | -21.2 ps |
| hold | dfrtp_1 | 18 | 12.6 ps | 35.5 ps | 7.8 % | -6.2 ps |
| hold | dfstp_2 | 18 | 19.7 ps | 82.8 ps | 24.0 % | -14.8 ps |
| hold | dfxbp_1 | 18 | 10.4 ps | 34.2 ps | 10.2 % | -4.1 ps |
| hold | dfxtp_1 | 18 | 12.2 ps | 32.6 ps | 9.0 % | -3.5 ps |
| hold | dlclkp_1 | 18 | 26.5 ps | 88.9 ps | 16.0 % | -18.9 ps |
| hold | dlxbn_1 | 18 | 24.2 ps | 91.1 ps | 14.9 % | -24.2 ps |
| hold | dlxtp_1 | 18 | 23.2 ps | 88.1 ps | 16.1 % | +15.6 ps |
| hold | edfxtp_1 | 36 | 47.0 ps | 160.4 ps | 19.9 % | -38.3 ps |
| hold | sdfxtp_1 | 54 | 19.0 ps | 103.3 ps | 11.9 % | -4.8 ps |
| min_pulse_width | dfbbp_1 | 12 | 0.0 ps | 75.1 ps | 0.0 % | +0.0 ps |
| min_pulse_width | dfrtp_1 | 9 | 0.0 ps | 11.7 ps | 0.0 % | +0.0 ps |
| min_pulse_width | dfstp_2 | 9 | 0.0 ps | 20.1 ps | 0.0 % | +0.0 ps |
| min_pulse_width | dfxbp_1 | 6 | 0.0 ps | 11.0 ps | 0.0 % | +0.0 ps |
| min_pulse_width | dfxtp_1 | 6 | 0.0 ps | 11.3 ps | 0.0 % | +0.0 ps |
| min_pulse_width | dlclkp_1 | 3 | 0.0 ps | 97.4 ps | 0.0 % | +0.0 ps |
| min_pulse_width | dlxbn_1 | 3 | 0.0 ps | 117.6 ps | 0.0 % | +0.0 ps |
| min_pulse_width | dlxtp_1 | 3 | 0.0 ps | 0.4 ps | 0.0 % | +0.0 ps |
| min_pulse_width | edfxtp_1 | 6 | 0.0 ps | 217.9 ps | 0.0 % | +0.0 ps |
| min_pulse_width | sdfxtp_1 | 6 | 0.0 ps | 22.0 ps | 0.0 % | +0.0 ps |
| recovery | dfbbp_1 | 18 | 32.7 ps | 82.1 ps | 26.2 % | +24.6 ps |
| recovery | dfrtp_1 | 9 | 60.2 ps | 94.8 ps | 18.7 % | +60.2 ps |
| recovery | dfstp_2 | 9 | 10.8 ps | 13.6 ps | 4.0 % | -4.4 ps |
| removal | dfbbp_1 | 18 | 8.6 ps | 42.2 ps | 11.0 % | -0.4 ps |
| removal | dfrtp_1 | 9 | 73.9 ps | 106.0 ps | 12.6 % | -73.9 ps |
| removal | dfstp_2 | 9 | 12.8 ps | 15.2 ps | 3.9 % | +4.3 ps |
| setup | dfbbp_1 | 18 | 30.8 ps | 104.9 ps | 16.8 % | +30.8 ps |
| setup | dfrtp_1 | 18 | 21.7 ps | 67.3 ps | 20.6 % | +21.7 ps |
| setup | dfstp_2 | 18 | 26.8 ps | 109.5 ps | 26.3 % | +13.7 ps |
| setup | dfxbp_1 | 18 | 21.5 ps | 72.3 ps | 16.5 % | +21.5 ps |
| setup | dfxtp_1 | 18 | 23.7 ps | 71.6 ps | 17.6 % | +23.7 ps |
| setup | dlclkp_1 | 18 | 82.5 ps | 162.6 ps | 40.8 % | +82.5 ps |
| setup | dlxbn_1 | 18 | 22.1 ps | 83.3 ps | 12.3 % | +22.1 ps |
| setup | dlxtp_1 | 18 | 19.7 ps | 62.2 ps | 13.5 % | -15.5 ps |
| setup | edfxtp_1 | 36 | 66.7 ps | 164.9 ps | 19.4 % | +53.9 ps |
| setup | sdfxtp_1 | 54 | 25.3 ps | 126.6 ps | 12.8 % | +22.4 ps |

Tables of the kit that docap does not make (not compared): dfbbp_1 Q/SET_B preset cell_fall; dfbbp_1 Q/SET_B preset fall_transition; dfbbp_1 Q_N/SET_B clear cell_rise; dfbbp_1 Q_N/SET_B clear rise_transition.

## Constraint values against fresh runs

Each setup, hold, recovery and removal value simulated again at the value + 5 ps (must pass
the criterion) and - 5 ps (must fail): 540 values, 0 not confirmed.


## Register to register

tests/cases/reg2reg.v (dfxtp_1 -> clkinv_8 -> xnor2_1 -> mux2i_1 -> nor3_4 -> dfxtp_1), clock slew
0.0531329 ns: the shortest period at which the capturing flop still takes the launched
value within the kit's 10 % clock-to-Q push-out, by bisection in ngspice, against OpenSTA's
minimum period (10 ns minus the setup slack) under our Liberty:

| ngspice | OpenSTA | error |
|---:|---:|---:|
| 1071.2 ps | 1072.2 ps | +0.10 % |

## Yosys and OpenSTA

tests/cases/counter4.v mapped by Yosys (dfflibmap and abc) with docap_sky130_fd_sc_hd__tt_025C_1v80_spice_magic.lib alone:
5 x clkinv_8, 1 x nand2_1, 4 x xnor2_1, 2 x nor3_4, 4 x dfrtp_1; OpenSTA timed it with no warning.

OpenSTA reads docap_sky130_fd_sc_hd__tt_025C_1v80_spice_magic.lib with no warning.

Run time: 11 s with DOCAP_JOBS=3, 0 ngspice runs (all from the cache).


## The kit's plain SPICE netlists (`-netlist spice`)

The same ten cells from the kit's netlists without parasitics (`DOCAP_JOBS=2 tclsh scripts/sequential.tcl -netlist spice -probe 0 -reg 0 -out out/seq_spice`, about 65 min cold beside the Magic job): every function equal to the kit's, the Liberty read by OpenSTA with no warning, counter4 mapped by Yosys (5 x clkinv_8, 1 x nand2_1, 4 x xnor2_1, 2 x nor3_4, 4 x dfrtp_1). Without wiring capacitance the cells run fast, as the combinational ones do (README):

| class | points | median abs error | worst abs error | median % | worst % | signed median | worst at |
|---|---:|---:|---:|---:|---:|---:|---|
| min_pulse_width | 63 | 0.0 ps | 313.1 ps | 0.0 % | 83.0 % | +0.0 ps (+0.0 %) | edfxtp_1 CLK/CLK min_pulse_width rise_constraint [0,0]: ours 0.0643, kit 0.3774 |
| setup | 234 | 49.2 ps | 303.0 ps | 26.6 % | 2208.5 % | -15.6 ps (-9.0 %) | edfxtp_1 DE/CLK setup_rising fall_constraint [0,2]: ours 0.4202, kit 0.7232 |
| hold | 234 | 45.6 ps | 187.7 ps | 30.1 % | 3053.2 % | +7.0 ps (+4.5 %) | edfxtp_1 DE/CLK hold_rising rise_constraint [0,2]: ours -0.1958, kit -0.3835 |
| clk2q | 1176 | 132.5 ps | 344.3 ps | 30.3 % | 53.7 % | -132.5 ps (-30.3 %) | dfbbp_1 Q_N/CLK rising_edge cell_fall [6,6]: ours 0.8901, kit 1.2345 |
| clk2q_transition | 1176 | 10.1 ps | 348.5 ps | 15.3 % | 39.6 % | -7.1 ps (-9.4 %) | dfrtp_1 Q/CLK rising_edge rise_transition [0,6]: ours 1.8419, kit 1.4934 |
| async | 294 | 99.2 ps | 295.0 ps | 20.7 % | 40.1 % | -99.2 ps (-20.7 %) | dfbbp_1 Q_N/SET_B clear cell_fall [6,6]: ours 1.2728, kit 1.5677 |
| async_transition | 294 | 13.9 ps | 277.5 ps | 17.6 % | 42.6 % | -8.9 ps (-14.7 %) | dfbbp_1 Q/SET_B preset rise_transition [5,6]: ours 1.7739, kit 1.4964 |
| recovery | 36 | 129.4 ps | 352.7 ps | 63.0 % | 1087.2 % | +129.4 ps (+63.0 %) | dfrtp_1 RESET_B/CLK recovery_rising rise_constraint [2,2]: ours 0.1765, kit -0.1762 |
| removal | 36 | 122.1 ps | 346.7 ps | 52.9 % | 1402.6 % | -122.1 ps (-52.9 %) | dfrtp_1 RESET_B/CLK removal_rising rise_constraint [2,2]: ours 0.5903, kit 0.9371 |
| data2q | 392 | 73.1 ps | 208.8 ps | 19.5 % | 40.8 % | -71.6 ps (-19.5 %) | dlxbn_1 Q_N/D combinational cell_fall [6,6]: ours 0.8417, kit 1.0505 |
| data2q_transition | 392 | 9.6 ps | 277.2 ps | 13.1 % | 39.1 % | -6.8 ps (-9.4 %) | dlxbn_1 Q_N/D combinational rise_transition [5,6]: ours 1.7739, kit 1.4967 |

## Notes

- Cold run of the command above (empty cache, this shared 8-core machine at a load of 12-14):
  about 56 min for the ten cells' characterisation with `DOCAP_JOBS=4`, then 9.5 min for the
  path's combinational cells, the 540 probes, the register-to-register bisection and Yosys/OpenSTA.
- CI (`tclsh tests/all.tcl -file sequential.test`, empty cache, `DOCAP_JOBS=2`): dfrtp_1 and
  dlxtp_1 characterised, compared and probed, the ten functions checked: 18 tests, 7 min 50 s wall
  (10 min 18 s CPU) with the machine at a load of about 12; 25 min wall (16 min CPU) when run beside
  the ten-cell job above.
- Gated figures (CI cells, tied to GAPS.md): clock-to-Q median 5.15 % (goal 2 %, row
  seq-clk2q-median), setup worst 67.3 ps and hold worst 88.1 ps (goal 10 ps, rows seq-setup-worst,
  seq-hold-worst). The register-to-register period meets its 10 % goal (+0.10 %).
- Our runs are slower than the kit's tables on the clock-to-output path by a near-constant
  15-25 ps, and on output-rising transitions by up to 24 % at the largest load, while the async
  clear of dfrtp_1 (a pull-down only) is within 0.5 %; the combinational Magic cells show the same
  pull-up bias (nand2_1 cell_rise +17.5 %, reports/compare_magic.md). Setup follows (ours later).
- min_pulse_width: the kit's values at slews 0.5 and 1.5 ns are the pulse's own full-ramp width
  (0.8333 and 2.5 ns), as ours; only the smallest slew is a measured limit, so its median of 0 is not
  a result. At that slew the largest gaps are edfxtp_1 CLK high (ours 0.16 ns, kit 0.38 ns).
- Not made yet: dfbbp_1's non_seq_setup/non_seq_hold between SET_B and RESET_B, and its
  SET_B release arcs with RESET_B held (listed above); internal power and leakage of the sequential
  cells (the library is written without power lines when sequential cells are in it).
