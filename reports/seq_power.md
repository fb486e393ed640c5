# Power of sequential cells against the kit

Every number of ours is from docap's own ngspice runs (magic netlists, tt_025C_1v80); the kit's
Liberty is read as the reference of the comparison only.

Reproduce: `DOCAP_JOBS=2 tclsh scripts/seq_power.tcl -netlist magic` (commit f21d3ad).

## Convention

- Input pins: one plain `internal_power` group each, the mean supply energy (VPWR and VPB) of the pin's edge over
  the vectors at which it moves no output. The clock: next_state = IQ (D = Q), both Q levels. Data, scan and
  enable pins: the clock at its idle level (a flip-flop's master latch open, a latch closed, a clock gate's latch
  open). Async pins: deassert, and assert where the output already holds its value.
- Outputs: per related pin, the event's supply energy on the timing tables' own delay points, less the related
  pin's plain energy of that edge at that slew, less 1/2 C_load Vdd^2, shared by the outputs the event moves.
- Leakage: every reachable state (inputs and the stored state, written through the outputs as the kit does),
  loaded by the cell's own inputs and held to 1 s in a transient (Gear), the currents read at its end at
  gmin 1e-13 and 1e-14 and extrapolated to 0; cell_leakage_power the mean of the states.

## Against the kit's tables

Median and worst of the error relative to the kit's value, per class (entries at equal index values, states
by their `when`; an entry whose kit value is 0 is not compared).

| cell | clock | data pins | async pins | output increments | leakage states | cell_leakage_power |
|---|---|---|---|---|---|---|
| dfxtp_1 | 3.56 % / +5.58 % (14) | 1166.03 % / -5459.57 % (14) | - | 7.28 % / +39.53 % (98) | 83.41 % / +124.43 % (8) | +80.37 % |
| dfxtp_4 | 4.07 % / +7.75 % (14) | 893.47 % / +279950.65 % (14) | - | 1.86 % / +46.79 % (98) | 132.86 % / +187.36 % (8) | +123.00 % |
| edfxtp_1 | 5.07 % / +8.57 % (14) | 106.79 % / +18600.96 % (28) | - | 4.44 % / +79.89 % (98) | 53.25 % / +267.01 % (16) | +57.04 % |
| dfrtp_1 | 4.67 % / +6.61 % (14) | 768.82 % / -100821.26 % (14) | 6.98 % / +13.97 % (14) | 4.58 % / +46.76 % (147) | 29.35 % / +294.79 % (12) | +49.95 % |
| dfstp_1 | 4.25 % / +10.16 % (14) | 352.61 % / -14514.53 % (14) | 210.18 % / -475.52 % (14) | 5.53 % / -41.41 % (147) | 79.99 % / +116.79 % (12) | +76.91 % |
| dlxtp_1 | 2.59 % / +8.15 % (14) | 4.52 % / -25.73 % (14) | - | 3.71 % / +25.44 % (196) | 29.34 % / +42.98 % (6) | +13.53 % |
| dlclkp_1 | 3.13 % / -11.46 % (14) | 1.78 % / +4.06 % (14) | - | 5.58 % / +67.92 % (98) | 29.30 % / +155.43 % (6) | +11.68 % |
| sdfxtp_1 | 3.89 % / +8.51 % (14) | 304.63 % / -74301.40 % (42) | - | 3.66 % / +27.53 % (98) | 67.68 % / +127.94 % (32) | +68.59 % |
| **all** | 3.93 % / -11.46 % (112) | 211.12 % / +279950.65 % (154) | 18.47 % / -475.52 % (28) | 4.32 % / +79.89 % (980) | 62.07 % / +294.79 % (100) | 62.81 % / +123.00 % (8) |

Each cell: median of |err| / the worst signed error (entries). Pooled input pins (clock, data, async):
median 13.28 % of 294; outputs 4.32 % of 980.

## Data pins: the master latch

A flip-flop's master latch follows its data while the clock is at its idle level, and an edge there costs the
master's flip; at the other level the master is closed and flips only at the clock's next inactive edge (when
the data differs from Q). Our groups hold the idle level (the independent trains below show why). Which level
the kit's tables fit: the same pins at the clock's active level against the kit (not written, not gated):

| cell | data pins, clock at its active level: median / worst | ours (idle level) |
|---|---|---|
| dfxtp_1 | 4.64 % / +66.77 % (14) | 1166.03 % / -5459.57 % (14) |
| dfxtp_4 | 3.72 % / +3472.93 % (14) | 893.47 % / +279950.65 % (14) |
| edfxtp_1 | 52.78 % / +6496.74 % (28) | 106.79 % / +18600.96 % (28) |
| dfrtp_1 | 3.74 % / +933.30 % (14) | 768.82 % / -100821.26 % (14) |
| dfstp_1 | 11.27 % / -373.30 % (14) | 352.61 % / -14514.53 % (14) |
| dlclkp_1 | 104.22 % / -123.04 % (14) | 1.78 % / +4.06 % (14) |
| sdfxtp_1 | 99.68 % / -25803.24 % (42) | 304.63 % / -74301.40 % (42) |
| **all** | 40.16 % / -25803.24 % (140) | 211.12 % / +279950.65 % (154) |

## Async pins vector by vector

Each vector's energy (fJ) at the smallest slew; the group holds their mean. The kit's plain group at that slew.

| cell | pin | vector | rise | fall | kit rise | kit fall |
|---|---|---|---:|---:|---:|---:|
| dfrtp_1 | RESET_B | !CLK&!D&!RESET_B&!Q | -5.85 | 5.87 | -5.45 | 4.80 |
| dfrtp_1 | RESET_B | !CLK&D&!RESET_B&!Q | -5.99 | 6.01 | -5.45 | 4.80 |
| dfrtp_1 | RESET_B | CLK&!D&!RESET_B&!Q | -4.98 | 5.01 | -5.45 | 4.80 |
| dfrtp_1 | RESET_B | CLK&D&!RESET_B&!Q | -4.98 | 5.01 | -5.45 | 4.80 |
| dfstp_1 | SET_B | !CLK&!D&!SET_B&Q | 1.34 | 10.68 | 1.22 | 5.13 |
| dfstp_1 | SET_B | !CLK&D&!SET_B&Q | -4.85 | 4.86 | 1.22 | 5.13 |
| dfstp_1 | SET_B | CLK&!D&!SET_B&Q | -5.36 | 5.4 | 1.22 | 5.13 |
| dfstp_1 | SET_B | CLK&D&!SET_B&Q | -5.36 | 5.4 | 1.22 | 5.13 |

## An independent simulation

dfxtp_1 clocked by a train of its own deck (templates/seq_power_check.sp, not the decks of the tables), every
edge at slew 0.0531329 ns, Q loaded with 0.00343455 pF; the supply energy of each half cycle against what the
tables predict (CLK's group per edge, Q's increment and 1/2 C Vdd^2 per Q toggle, D's group per D edge, the
leakage of each state times its time). Gated in tests/seq_power.test: 3 % per half and in total with D at
CLK low, 5 % in total with D at CLK high, 3 % in total for the slow clock.

| train | rise halves | fall halves | total | measured total (pJ) |
|---|---:|---:|---:|---:|
| D at CLK low | -0.20 % | -1.78 % | -0.99 % | 0.5679 |
| D at CLK high | +25.29 % | -32.64 % | -2.73 % | 0.5781 |
| D at both levels | +12.13 % | -16.55 % | -1.52 % | 0.5940 |
| slow clock, 4 ms | +0.37 % | -1.06 % | -0.39 % | 0.5044 |

With D changing at CLK high the master flips at CLK's fall: the fall halves measure it and the tables count
it with D's edge in the rise halves; the totals agree.

## Leakage

Our states against the kit's by their `when` above. For scale, combinational cells of the same model library
by operating points (docap::power::leakage, the combinational view's method), cell_leakage_power ours/kit:

inv_1 0.273, buf_1 2.33, nand2_1 0.684, nor2_1 0.754.

Sequential cells, cell_leakage_power ours/kit: dfxtp_1 1.8, dfxtp_4 2.23, edfxtp_1 1.57, dfrtp_1 1.5, dfstp_1 1.77, dlxtp_1 1.14, dlclkp_1 1.12, sdfxtp_1 1.69.

## Written

dlclkp_1 characterised whole (timing, constraints and power) and written by docap::write_liberty:
OpenSTA reads it with no warning; Yosys reads it with no warning.

Run time: 25 s wall, pool of 2; ngspice CPU 1423 s (0 runs made here, 128 taken from the cache with the CPU they cost when made).
