# Sequential cells

Every number below is from our own ngspice runs (tt, magic netlists); the kit's
Liberty is read for its grids, thresholds, driver waveform and constraint criterion
(violation_delay_degrade_pct), and as the reference of the comparison.

Command: `DOCAP_JOBS=4 tclsh scripts/sequential.tcl -netlist magic`; commit 03fcc21.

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
| min_pulse_width | 63 | 0.0 ps | 217.8 ps | 0.0 % | 81.8 % | +0.0 ps (+0.0 %) | edfxtp_1 CLK/CLK min_pulse_width rise_constraint [0,0]: ours 0.1596, kit 0.3774 |
| setup | 234 | 29.8 ps | 168.4 ps | 18.0 % | 1308.8 % | +27.1 ps (+15.6 %) | edfxtp_1 D/CLK setup_rising fall_constraint [2,2]: ours 0.6758, kit 0.5074 |
| hold | 234 | 21.1 ps | 122.9 ps | 13.6 % | 1903.4 % | -5.2 ps (-4.2 %) | edfxtp_1 D/CLK hold_rising fall_constraint [2,2]: ours -0.5799, kit -0.4570 |
| clk2q | 1176 | 21.9 ps | 299.0 ps | 4.8 % | 20.3 % | +20.4 ps (+4.7 %) | dlxbn_1 Q_N/GATE_N falling_edge cell_rise [6,6]: ours 2.0302, kit 1.7312 |
| clk2q_transition | 1176 | 5.3 ps | 357.1 ps | 8.0 % | 24.1 % | +2.3 ps (+7.9 %) | dfrtp_1 Q/CLK rising_edge rise_transition [0,6]: ours 1.8506, kit 1.4934 |
| async | 392 | 16.1 ps | 181.9 ps | 3.4 % | 13.2 % | +5.6 ps (+1.6 %) | dfbbp_1 Q/SET_B preset cell_rise [2,6]: ours 1.5684, kit 1.3865 |
| async_transition | 392 | 5.7 ps | 286.2 ps | 6.8 % | 37.2 % | +1.3 ps (+3.3 %) | dfbbp_1 Q/SET_B preset rise_transition [5,6]: ours 1.7826, kit 1.4964 |
| recovery | 36 | 26.0 ps | 95.2 ps | 17.0 % | 324.5 % | +19.2 ps (+11.5 %) | dfrtp_1 RESET_B/CLK recovery_rising rise_constraint [0,2]: ours 0.2643, kit 0.1690 |
| removal | 36 | 12.4 ps | 45.5 ps | 4.9 % | 450.1 % | +3.2 ps (+1.1 %) | dfbbp_1 RESET_B/CLK removal_rising rise_constraint [0,2]: ours -0.2038, kit -0.2493 |
| data2q | 392 | 16.3 ps | 267.8 ps | 5.0 % | 17.1 % | +15.8 ps (+5.0 %) | dlxbn_1 Q_N/D combinational cell_rise [6,6]: ours 1.9064, kit 1.6386 |
| data2q_transition | 392 | 5.0 ps | 285.8 ps | 7.0 % | 20.1 % | +1.5 ps (+7.0 %) | dlxbn_1 Q_N/D combinational rise_transition [5,6]: ours 1.7825, kit 1.4967 |

| class | cell | points | median abs | worst abs | median % | signed median |
|---|---|---:|---:|---:|---:|---:|
| async | dfbbp_1 | 294 | 16.4 ps | 181.9 ps | 3.5 % | +5.6 ps |
| async | dfrtp_1 | 49 | 1.7 ps | 30.1 ps | 0.6 % | -1.1 ps |
| async | dfstp_2 | 49 | 20.5 ps | 126.4 ps | 5.5 % | +20.5 ps |
| async_transition | dfbbp_1 | 294 | 6.2 ps | 286.2 ps | 6.1 % | +1.1 ps |
| async_transition | dfrtp_1 | 49 | 1.6 ps | 67.1 ps | 3.5 % | -0.5 ps |
| async_transition | dfstp_2 | 49 | 7.7 ps | 143.8 ps | 10.8 % | +7.7 ps |
| clk2q | dfbbp_1 | 196 | 22.9 ps | 242.4 ps | 3.4 % | +13.8 ps |
| clk2q | dfrtp_1 | 98 | 22.9 ps | 271.1 ps | 6.3 % | +22.8 ps |
| clk2q | dfstp_2 | 98 | 20.7 ps | 115.4 ps | 3.0 % | +18.5 ps |
| clk2q | dfxbp_1 | 196 | 18.6 ps | 263.6 ps | 3.1 % | +9.9 ps |
| clk2q | dfxtp_1 | 98 | 16.4 ps | 158.5 ps | 3.3 % | +13.0 ps |
| clk2q | dlxbn_1 | 196 | 34.4 ps | 299.0 ps | 8.7 % | +34.4 ps |
| clk2q | dlxtp_1 | 98 | 15.0 ps | 156.4 ps | 4.2 % | +13.9 ps |
| clk2q | edfxtp_1 | 98 | 23.3 ps | 237.8 ps | 4.7 % | +23.3 ps |
| clk2q | sdfxtp_1 | 98 | 14.9 ps | 158.3 ps | 3.0 % | +11.2 ps |
| clk2q_transition | dfbbp_1 | 196 | 5.0 ps | 286.2 ps | 8.2 % | +3.2 ps |
| clk2q_transition | dfrtp_1 | 98 | 7.7 ps | 357.1 ps | 12.4 % | +3.5 ps |
| clk2q_transition | dfstp_2 | 98 | 2.2 ps | 150.5 ps | 6.3 % | +1.8 ps |
| clk2q_transition | dfxbp_1 | 196 | 5.6 ps | 339.8 ps | 6.8 % | +1.5 ps |
| clk2q_transition | dfxtp_1 | 98 | 5.3 ps | 223.2 ps | 8.6 % | +1.8 ps |
| clk2q_transition | dlxbn_1 | 196 | 5.5 ps | 283.4 ps | 7.1 % | +1.6 ps |
| clk2q_transition | dlxtp_1 | 98 | 5.1 ps | 203.9 ps | 8.5 % | +1.7 ps |
| clk2q_transition | edfxtp_1 | 98 | 5.9 ps | 314.6 ps | 8.0 % | +5.3 ps |
| clk2q_transition | sdfxtp_1 | 98 | 5.0 ps | 227.1 ps | 5.4 % | +1.1 ps |
| data2q | dlclkp_1 | 98 | 2.1 ps | 93.0 ps | 1.7 % | +1.5 ps |
| data2q | dlxbn_1 | 196 | 18.0 ps | 267.8 ps | 5.7 % | +17.9 ps |
| data2q | dlxtp_1 | 98 | 18.3 ps | 164.3 ps | 6.4 % | +18.3 ps |
| data2q_transition | dlclkp_1 | 98 | 4.7 ps | 127.3 ps | 5.6 % | +1.1 ps |
| data2q_transition | dlxbn_1 | 196 | 5.6 ps | 285.8 ps | 7.0 % | +1.5 ps |
| data2q_transition | dlxtp_1 | 98 | 5.0 ps | 206.4 ps | 8.7 % | +1.7 ps |
| hold | dfbbp_1 | 18 | 22.6 ps | 72.5 ps | 13.0 % | -19.8 ps |
| hold | dfrtp_1 | 18 | 12.0 ps | 35.4 ps | 7.3 % | -6.3 ps |
| hold | dfstp_2 | 18 | 20.0 ps | 83.8 ps | 23.1 % | -14.4 ps |
| hold | dfxbp_1 | 18 | 9.4 ps | 34.0 ps | 10.4 % | -4.0 ps |
| hold | dfxtp_1 | 18 | 12.1 ps | 32.8 ps | 9.4 % | -1.6 ps |
| hold | dlclkp_1 | 18 | 26.3 ps | 88.9 ps | 16.1 % | -18.9 ps |
| hold | dlxbn_1 | 18 | 24.5 ps | 91.2 ps | 15.0 % | -24.5 ps |
| hold | dlxtp_1 | 18 | 23.0 ps | 87.8 ps | 16.1 % | +15.3 ps |
| hold | edfxtp_1 | 36 | 31.6 ps | 122.9 ps | 13.7 % | -9.1 ps |
| hold | sdfxtp_1 | 54 | 24.9 ps | 103.5 ps | 14.3 % | +12.8 ps |
| min_pulse_width | dfbbp_1 | 12 | 0.0 ps | 75.0 ps | 0.0 % | +0.0 ps |
| min_pulse_width | dfrtp_1 | 9 | 0.0 ps | 11.3 ps | 0.0 % | +0.0 ps |
| min_pulse_width | dfstp_2 | 9 | 0.0 ps | 19.9 ps | 0.0 % | +0.0 ps |
| min_pulse_width | dfxbp_1 | 6 | 0.0 ps | 10.8 ps | 0.0 % | +0.0 ps |
| min_pulse_width | dfxtp_1 | 6 | 0.0 ps | 10.7 ps | 0.0 % | +0.0 ps |
| min_pulse_width | dlclkp_1 | 3 | 0.0 ps | 98.4 ps | 0.0 % | +0.0 ps |
| min_pulse_width | dlxbn_1 | 3 | 0.0 ps | 117.4 ps | 0.0 % | +0.0 ps |
| min_pulse_width | dlxtp_1 | 3 | 0.0 ps | 0.3 ps | 0.0 % | +0.0 ps |
| min_pulse_width | edfxtp_1 | 6 | 0.0 ps | 217.8 ps | 0.0 % | +0.0 ps |
| min_pulse_width | sdfxtp_1 | 6 | 0.0 ps | 21.5 ps | 0.0 % | +0.0 ps |
| recovery | dfbbp_1 | 18 | 26.6 ps | 72.8 ps | 26.6 % | +19.2 ps |
| recovery | dfrtp_1 | 9 | 55.2 ps | 95.2 ps | 15.1 % | +55.2 ps |
| recovery | dfstp_2 | 9 | 10.8 ps | 15.4 ps | 3.5 % | -8.4 ps |
| removal | dfbbp_1 | 18 | 12.9 ps | 45.5 ps | 13.4 % | +5.4 ps |
| removal | dfrtp_1 | 9 | 14.6 ps | 41.7 ps | 2.1 % | -10.8 ps |
| removal | dfstp_2 | 9 | 10.3 ps | 17.5 ps | 3.5 % | +8.3 ps |
| setup | dfbbp_1 | 18 | 31.7 ps | 107.0 ps | 17.3 % | +31.7 ps |
| setup | dfrtp_1 | 18 | 22.2 ps | 68.4 ps | 20.6 % | +22.2 ps |
| setup | dfstp_2 | 18 | 27.1 ps | 110.7 ps | 26.6 % | +14.2 ps |
| setup | dfxbp_1 | 18 | 21.8 ps | 72.8 ps | 16.8 % | +21.8 ps |
| setup | dfxtp_1 | 18 | 24.2 ps | 71.9 ps | 17.7 % | +24.2 ps |
| setup | dlclkp_1 | 18 | 81.9 ps | 162.6 ps | 41.4 % | +81.9 ps |
| setup | dlxbn_1 | 18 | 22.2 ps | 83.6 ps | 12.4 % | +22.2 ps |
| setup | dlxtp_1 | 18 | 19.4 ps | 62.1 ps | 13.4 % | -15.1 ps |
| setup | edfxtp_1 | 36 | 55.1 ps | 168.4 ps | 17.6 % | +55.1 ps |
| setup | sdfxtp_1 | 54 | 32.5 ps | 126.4 ps | 15.4 % | +32.5 ps |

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
| 1071.2 ps | 1072.4 ps | +0.12 % |

## Yosys and OpenSTA

tests/cases/counter4.v mapped by Yosys (dfflibmap and abc) with docap_sky130_fd_sc_hd__tt_025C_1v80_spice_magic.lib alone:
5 x clkinv_8, 1 x nand2_1, 4 x xnor2_1, 2 x nor3_4, 4 x dfrtp_1; OpenSTA timed it with no warning.

OpenSTA reads docap_sky130_fd_sc_hd__tt_025C_1v80_spice_magic.lib with no warning.

Run time: 1792 s with DOCAP_JOBS=4, 348 ngspice runs (not all from the cache).
