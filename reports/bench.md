# Benchmark: full tt characterisation against its physical limit

Machine: 6 cores seen, pool of 6 ngspice processes; cells: a2bb2o_1, mux2i_1, fa_1, ebufn_2, nor3_4, xnor2_1, clkinv_8, o311ai_2 (plain netlists, every arc and sensitising vector, full 7x7 grids, pin capacitances).

| figure | value |
|---|---:|
| wall time, empty cache | 135.9 s |
| ngspice processes | 50 |
| transient analyses (delay and charge points) | 6586 |
| DC operating points (truth tables) | 164 |
| CPU of all ngspice processes | 598.1 s |
| model load CPU per process (median of 3) | 3.50 s |
| sum of tran CPU (processes minus loads) | 423.1 s |
| physical limit: tran CPU / cores | 70.5 s |
| **wall / limit** (target <= 1.3) | **1.93** |
| peak memory of one ngspice (max RSS) | 96 MB |
| peak memory of the pool (jobs x max RSS; grows linearly with -jobs) | 574 MB |
| baseline fa_1 CIN->COUT, 98 points, one process per point: wall / CPU | 117.0 s / 486.3 s |
| same points, one process: wall / CPU | 18.0 s / 18.0 s |
| **CPU per point, one-per-point / batched** (target >= 8) | **27.1** |
| warm-cache rerun: wall (target <= 5 s), ngspice started | 1.6 s, 0 |

Model load is paid once per deck: one deck per (cell, pin), split into chunks of at most 200 points (pin-capacitance points share the pin's decks) so the pool stays busy; never once per point.

Reproduce: `tclsh bench/bench.tcl` (empty cache under out/bench).

Measured with `taskset -c 2-7 tclsh bench/bench.tcl -jobs 6` while CI ran on the other two cores. The wall/limit target (1.3) is **not met**: with 50 decks the model loads take 29 % of the CPU and the pool ends on a few long decks (the largest pins of o311ai_2 and fa_1); an 8-core run gave 2.11 at 100 points a deck (95 processes) and 2.25 at 400 (36 processes). The per-point and warm-cache targets are met.
