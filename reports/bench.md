# Benchmark: full tt characterisation against its physical limit

Machine: 8 cores seen, pool of 8 ngspice processes; cells: a2bb2o_1, mux2i_1, fa_1, ebufn_2, nor3_4, xnor2_1, clkinv_8, o311ai_2 (plain netlists, every arc and sensitising vector, full 7x7 grids, pin capacitances).

| figure | value |
|---|---:|
| wall time, empty cache | 161.1 s |
| ngspice processes | 50 |
| transient analyses (delay and charge points) | 6586 |
| DC operating points (truth tables) | 164 |
| CPU of all ngspice processes | 894.6 s |
| model load CPU per process (median of 3) | 4.51 s |
| sum of tran CPU (processes minus loads) | 669.1 s |
| physical limit: tran CPU / cores | 83.6 s |
| **wall / limit** (target <= 1.3) | **1.93** |
| peak memory of one ngspice (max RSS) | 96 MB |
| peak memory of the pool (jobs x max RSS; grows linearly with -jobs) | 765 MB |
| baseline fa_1 CIN->COUT, 98 points, one process per point: wall / CPU | 92.9 s / 549.1 s |
| same points, one process: wall / CPU | 16.8 s / 16.7 s |
| **CPU per point, one-per-point / batched** (target >= 8) | **32.8** |
| warm-cache rerun: wall (target <= 5 s), ngspice started | 1.4 s, 0 |

Model load is paid once per deck: one deck per (cell, pin), split into chunks of at most 200 points (pin-capacitance points share the pin's decks) so the pool stays busy; never once per point.

Reproduce: `tclsh bench/bench.tcl` (empty cache under out/bench).
