# Sequential cells

Every number below is from our own ngspice runs (tt, magic netlists, the discrete model set); the kit's
Liberty is read for its grids, thresholds, driver waveform and constraint criterion
(violation_delay_degrade_pct), and as the reference of the comparison.

Command: `DOCAP_JOBS=6 tclsh scripts/sequential.tcl -netlist magic`; commit 5951b4d.

## Method

- Function: one transient deck per cell toggles one input per 1.5 ns step, each vector reached by
  each pin from both output states, outputs sampled at the end of every step (docap::seq::infer).
- Arcs on the kit's grids: clock-to-output, latch data-to-output and clear/preset on its 7x7
  grids (related slew x load), constraints on its 3x3 grids (related slew x constrained slew),
  min_pulse_width over the related slew; non_seq_setup/hold between a clear and a preset
  (reports/seq_kit.md). A point first loads a known state by the cell's own inputs.
- Time base: every wait of a stimulus is a multiple of the cell's own clock-to-output delay at
  the corner, every bisection bracket follows from the ramps of the kit's driver waveform, so
  every point is placed at every corner; a point that cannot be placed is an error naming it
  (reports/seq_history.md).
- Histories: each entry is the worst over the histories that matter: every sensitising side
  vector and a long and a short clock phase before the capturing edge (setup, hold), IQ 0 and 1
  before the async assert, made in the transient (recovery, removal), the clock at either level
  at the async edge (clear, preset).
- Constraint: the smallest skew at which the output still ends right within the kit's
  violation_delay_degrade_pct (10.0 %) of clock-to-output push-out against a run at the
  pass end of the bracket, or (where the output must hold: removal, a latch's hold) with no
  glitch above 10 % of Vdd; bisection to 0.5 ps inside one ngspice process, at the smallest
  load of the output's grid.
- min_pulse_width: the pulse is never narrower than its own two full ramps (the kit's driver
  waveform); where that pulse passes, it is the value (as the kit's own 0.8333 ns at 0.5 ns),
  so only the smallest slew's value is a measured limit.
- Power (reports/seq_power.md): plain internal_power on every input (its edges that move no
  output), the output's increment per related pin on the timing tables' own delay points,
  leakage_power per reachable state (loaded by the inputs, held 1 s in a transient, gmin
  extrapolated), max_transition and max_capacitance. A clocked design's power under this
  Liberty against ngspice: reports/design_power.md. The flow's gcd flip-flops at three
  corners: reports/seq_corners.md.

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
| min_pulse_width | 63 | 0.0 ps | 228.3 ps | 0.0 % | 63.6 % | +0.0 ps (+0.0 %) | edfxtp_1 CLK/CLK min_pulse_width rise_constraint [0,0]: ours 0.1491, kit 0.3774 |
| setup | 234 | 22.8 ps | 153.1 ps | 14.2 % | 644.0 % | +18.0 ps (+11.2 %) | dlclkp_1 GATE/CLK setup_rising fall_constraint [2,2]: ours 0.4615, kit 0.3084 |
| hold | 234 | 20.2 ps | 129.2 ps | 12.8 % | 2386.7 % | +2.4 ps (+2.7 %) | sdfxtp_1 D/CLK hold_rising fall_constraint [0,2]: ours -0.4777, kit -0.6069 |
| clk2q | 1176 | 18.8 ps | 154.0 ps | 4.0 % | 12.3 % | -12.2 ps (-2.7 %) | dlxbn_1 Q_N/GATE_N falling_edge cell_rise [6,6]: ours 1.8853, kit 1.7312 |
| clk2q_transition | 1176 | 3.9 ps | 162.9 ps | 6.1 % | 20.5 % | -1.6 ps (-4.5 %) | dfrtp_1 Q/CLK rising_edge fall_transition [5,6]: ours 0.6532, kit 0.8161 |
| async | 392 | 20.2 ps | 224.9 ps | 5.1 % | 21.5 % | -17.6 ps (-5.0 %) | dfbbp_1 Q_N/SET_B clear cell_fall [6,6]: ours 1.3429, kit 1.5677 |
| async_transition | 392 | 7.9 ps | 162.1 ps | 8.0 % | 25.8 % | -6.4 ps (-7.9 %) | dfrtp_1 Q/RESET_B clear fall_transition [5,6]: ours 0.6519, kit 0.8140 |
| recovery | 36 | 26.7 ps | 146.1 ps | 18.6 % | 496.0 % | +22.6 ps (+14.3 %) | dfrtp_1 RESET_B/CLK recovery_rising rise_constraint [0,2]: ours 0.3152, kit 0.1690 |
| removal | 36 | 13.1 ps | 63.6 ps | 5.7 % | 62.6 % | -5.3 ps (-2.0 %) | dfrtp_1 RESET_B/CLK removal_rising rise_constraint [2,0]: ours 0.4912, kit 0.5548 |
| data2q | 392 | 12.8 ps | 128.3 ps | 3.5 % | 14.6 % | -7.9 ps (-2.7 %) | dlxbn_1 Q_N/D combinational cell_fall [6,6]: ours 0.9222, kit 1.0505 |
| data2q_transition | 392 | 3.6 ps | 141.9 ps | 5.5 % | 18.8 % | -1.9 ps (-4.4 %) | dlxbn_1 Q_N/D combinational fall_transition [3,6]: ours 0.6283, kit 0.7701 |

| class | cell | points | median abs | worst abs | median % | signed median |
|---|---|---:|---:|---:|---:|---:|
| async | dfbbp_1 | 294 | 24.7 ps | 224.9 ps | 5.5 % | -19.3 ps |
| async | dfrtp_1 | 49 | 22.4 ps | 116.1 ps | 8.0 % | -22.4 ps |
| async | dfstp_2 | 49 | 10.1 ps | 27.3 ps | 1.8 % | -10.1 ps |
| async_transition | dfbbp_1 | 294 | 8.6 ps | 155.8 ps | 8.2 % | -7.2 ps |
| async_transition | dfrtp_1 | 49 | 10.1 ps | 162.1 ps | 13.0 % | -10.1 ps |
| async_transition | dfstp_2 | 49 | 2.0 ps | 52.2 ps | 3.0 % | -1.9 ps |
| clk2q | dfbbp_1 | 196 | 27.0 ps | 144.6 ps | 5.3 % | -25.7 ps |
| clk2q | dfrtp_1 | 98 | 11.9 ps | 128.5 ps | 2.6 % | -3.8 ps |
| clk2q | dfstp_2 | 98 | 31.6 ps | 85.2 ps | 4.6 % | -31.6 ps |
| clk2q | dfxbp_1 | 196 | 21.2 ps | 144.6 ps | 5.6 % | -19.0 ps |
| clk2q | dfxtp_1 | 98 | 15.4 ps | 102.4 ps | 3.9 % | -15.4 ps |
| clk2q | dlxbn_1 | 196 | 15.5 ps | 154.0 ps | 3.0 % | +6.7 ps |
| clk2q | dlxtp_1 | 98 | 11.8 ps | 102.4 ps | 3.3 % | -11.8 ps |
| clk2q | edfxtp_1 | 98 | 16.4 ps | 107.0 ps | 3.6 % | -11.5 ps |
| clk2q | sdfxtp_1 | 98 | 17.3 ps | 104.8 ps | 4.0 % | -17.3 ps |
| clk2q_transition | dfbbp_1 | 196 | 6.1 ps | 149.8 ps | 4.9 % | -2.8 ps |
| clk2q_transition | dfrtp_1 | 98 | 7.7 ps | 162.9 ps | 8.8 % | +0.1 ps |
| clk2q_transition | dfstp_2 | 98 | 3.7 ps | 104.9 ps | 5.2 % | -3.7 ps |
| clk2q_transition | dfxbp_1 | 196 | 3.7 ps | 147.2 ps | 8.1 % | -1.8 ps |
| clk2q_transition | dfxtp_1 | 98 | 3.5 ps | 129.1 ps | 4.0 % | -0.8 ps |
| clk2q_transition | dlxbn_1 | 196 | 4.1 ps | 142.4 ps | 6.0 % | -1.5 ps |
| clk2q_transition | dlxtp_1 | 98 | 1.5 ps | 127.0 ps | 4.0 % | -0.9 ps |
| clk2q_transition | edfxtp_1 | 98 | 5.8 ps | 106.4 ps | 5.5 % | -1.1 ps |
| clk2q_transition | sdfxtp_1 | 98 | 3.8 ps | 127.4 ps | 7.0 % | -1.5 ps |
| data2q | dlclkp_1 | 98 | 8.6 ps | 92.0 ps | 3.5 % | -8.6 ps |
| data2q | dlxbn_1 | 196 | 16.5 ps | 128.3 ps | 4.2 % | -10.2 ps |
| data2q | dlxtp_1 | 98 | 9.7 ps | 76.4 ps | 2.6 % | -6.8 ps |
| data2q_transition | dlclkp_1 | 98 | 5.3 ps | 127.0 ps | 4.5 % | -5.3 ps |
| data2q_transition | dlxbn_1 | 196 | 3.8 ps | 141.9 ps | 6.0 % | -1.5 ps |
| data2q_transition | dlxtp_1 | 98 | 1.4 ps | 126.8 ps | 3.6 % | -1.0 ps |
| hold | dfbbp_1 | 18 | 17.5 ps | 59.8 ps | 10.2 % | -10.9 ps |
| hold | dfrtp_1 | 18 | 10.2 ps | 49.9 ps | 9.4 % | -1.7 ps |
| hold | dfstp_2 | 18 | 17.7 ps | 73.9 ps | 23.3 % | -11.1 ps |
| hold | dfxbp_1 | 18 | 11.7 ps | 31.0 ps | 9.8 % | +0.3 ps |
| hold | dfxtp_1 | 18 | 11.3 ps | 45.2 ps | 11.1 % | +6.3 ps |
| hold | dlclkp_1 | 18 | 20.2 ps | 84.9 ps | 13.9 % | -11.8 ps |
| hold | dlxbn_1 | 18 | 21.8 ps | 87.7 ps | 13.5 % | -14.8 ps |
| hold | dlxtp_1 | 18 | 34.3 ps | 99.6 ps | 18.9 % | +23.8 ps |
| hold | edfxtp_1 | 36 | 28.4 ps | 120.5 ps | 11.1 % | +5.4 ps |
| hold | sdfxtp_1 | 54 | 27.7 ps | 129.2 ps | 16.3 % | +22.4 ps |
| min_pulse_width | dfbbp_1 | 12 | 0.0 ps | 90.8 ps | 0.0 % | +0.0 ps |
| min_pulse_width | dfrtp_1 | 9 | 0.0 ps | 28.3 ps | 0.0 % | +0.0 ps |
| min_pulse_width | dfstp_2 | 9 | 0.0 ps | 41.9 ps | 0.0 % | +0.0 ps |
| min_pulse_width | dfxbp_1 | 6 | 0.0 ps | 27.3 ps | 0.0 % | +0.0 ps |
| min_pulse_width | dfxtp_1 | 6 | 0.0 ps | 27.4 ps | 0.0 % | +0.0 ps |
| min_pulse_width | dlclkp_1 | 3 | 0.0 ps | 78.0 ps | 0.0 % | +0.0 ps |
| min_pulse_width | dlxbn_1 | 3 | 0.0 ps | 91.2 ps | 0.0 % | +0.0 ps |
| min_pulse_width | dlxtp_1 | 3 | 0.0 ps | 13.6 ps | 0.0 % | +0.0 ps |
| min_pulse_width | edfxtp_1 | 6 | 0.0 ps | 228.3 ps | 0.0 % | +0.0 ps |
| min_pulse_width | sdfxtp_1 | 6 | 0.0 ps | 40.4 ps | 0.0 % | +0.0 ps |
| recovery | dfbbp_1 | 18 | 26.7 ps | 119.4 ps | 24.6 % | +22.4 ps |
| recovery | dfrtp_1 | 9 | 70.5 ps | 146.1 ps | 23.9 % | +70.5 ps |
| recovery | dfstp_2 | 9 | 3.5 ps | 20.7 ps | 3.5 % | +1.7 ps |
| removal | dfbbp_1 | 18 | 9.0 ps | 43.9 ps | 10.4 % | -0.7 ps |
| removal | dfrtp_1 | 9 | 33.1 ps | 63.6 ps | 4.4 % | -33.1 ps |
| removal | dfstp_2 | 9 | 5.7 ps | 22.5 ps | 5.2 % | -1.7 ps |
| setup | dfbbp_1 | 18 | 25.2 ps | 88.4 ps | 10.8 % | +21.6 ps |
| setup | dfrtp_1 | 18 | 19.6 ps | 56.1 ps | 18.1 % | +19.6 ps |
| setup | dfstp_2 | 18 | 24.2 ps | 99.8 ps | 20.2 % | +10.0 ps |
| setup | dfxbp_1 | 18 | 16.3 ps | 60.0 ps | 14.1 % | +16.3 ps |
| setup | dfxtp_1 | 18 | 18.1 ps | 59.1 ps | 15.2 % | +18.1 ps |
| setup | dlclkp_1 | 18 | 69.3 ps | 153.1 ps | 34.3 % | +69.3 ps |
| setup | dlxbn_1 | 18 | 18.4 ps | 80.4 ps | 11.2 % | +13.6 ps |
| setup | dlxtp_1 | 18 | 24.5 ps | 63.9 ps | 17.2 % | -18.7 ps |
| setup | edfxtp_1 | 36 | 35.4 ps | 140.0 ps | 11.1 % | +29.0 ps |
| setup | sdfxtp_1 | 54 | 18.8 ps | 109.6 ps | 6.7 % | +17.7 ps |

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
| 996.0 ps | 995.1 ps | -0.09 % |

## Yosys and OpenSTA

tests/cases/counter4.v mapped by Yosys (dfflibmap and abc) with docap_sky130_fd_sc_hd__tt_025C_1v80_spice_magic.lib alone:
5 x clkinv_8, 1 x nand2_1, 4 x xnor2_1, 2 x nor3_4, 4 x dfrtp_1; OpenSTA timed it with no warning.

OpenSTA reads docap_sky130_fd_sc_hd__tt_025C_1v80_spice_magic.lib with no warning.

Run time: 350 s with DOCAP_JOBS=6, 74 ngspice runs (not all from the cache).
