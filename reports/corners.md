# Every corner: sky130_fd_sc_hd at its shipped PVT corners and beyond

> **Three runs.** The first, `./run main -corners all` at commit 7bd0f40 (pool 8, 130 min on a machine shared with other docap runs), wrote 15 plain and 13 Magic corners. The eight corner/netlist pairs it could not write failed on one cause: a transient that paused at its first step (listed below). The abort guard now catches that (commit 67c4f1b, `docap::measure::Aborted`, tests/engine.test engine-2.4c), and those eight pairs were then characterised by `tclsh scripts/corners.tcl -corners {...} -netlists spice|magic` at HEAD (sections at the end). **All 16 + 2 corners are written on both netlists, 36 libraries, each read by OpenSTA with no warning and mapped by Yosys.** A single `./run main -corners all` at HEAD makes all 36 in one run, but that one run was not made here. The guard changes no value of a point that did not abort, so the first run's figures stand. GAPS.md rows `median/corner/...` follow all three runs.


Cells: a2bb2o_1, mux2i_1, fa_1, ebufn_2, nor3_4, xnor2_1, clkinv_8, o311ai_2, nand2_1, buf_1. Each corner characterised from the model library's own
section (tt, ss, ff) at the corner's temperature and supply, with the header, thresholds, grids and
`normalized_driver_waveform` of that corner's shipped Liberty; corners without one (tt_n40C_1v80,
tt_125C_1v80) take them from the nearest shipped corner of their section (nearest supply, then
temperature: tt_025C_1v80 and tt_100C_1v80), said in each file's comment, and are compared with nothing.

Reproduce: `./run main -corners all` (or `tclsh scripts/corners.tcl`); wall time of this run 130 min 8 s
(all corners, pool of 8).

- spice netlists: 15 corners characterised in one pool, 3608 s wall; 5641 ngspice runs in this run (23083 s CPU), 5298 results taken from the cache, whose runs had cost 22621 s CPU (a cold run's ngspice CPU: 45704 s).
- magic netlists: 13 corners characterised in one pool, 4150 s wall; 7541 ngspice runs in this run (27762 s CPU), 7237 results taken from the cache, whose runs had cost 27519 s CPU (a cold run's ngspice CPU: 55281 s).
- Every library written read by OpenSTA with no warning and mapped by Yosys (tests/cases/adder4.v): 15 spice, 13 magic.


**Corners the first run did not write** (all eight written by the runs at the end of this report):

- ff_n40C_1v65, spice netlists: ngspice failed on /work/main/out/cache/84/84f8a422baddae26da8d48bfdb9f6c21e736c22885b701492b52c83a9135e200/deck.sp: a transient stopped at its first step (its abort guard failed: Error: Can't evaluate "time[dcp_n]") (log: /work/main/out/cache/84/84f8a422baddae26da8d48bfdb9f6c21e736c22885b701492b52c83a9135e200/ngspice.failed.log)
- ss_n40C_1v35, spice netlists: ngspice failed on /work/main/out/cache/2e/2ee2e0aa6d36d0e5683733b3f35da2374d35bb31ff144b3945d19dc2065f6231/deck.sp: a transient stopped at its first step (its abort guard failed: Error: Can't evaluate "time[dcp_n]") (log: /work/main/out/cache/2e/2ee2e0aa6d36d0e5683733b3f35da2374d35bb31ff144b3945d19dc2065f6231/ngspice.failed.log)
- ss_n40C_1v60, spice netlists: ngspice failed on /work/main/out/cache/be/be6816ef777871648ad47bea68802586434e855ffa61976a50be5e1d3fb0612d/deck.sp: a transient stopped at its first step (its abort guard failed: Error: Can't evaluate "time[dcp_n]") (log: /work/main/out/cache/be/be6816ef777871648ad47bea68802586434e855ffa61976a50be5e1d3fb0612d/ngspice.failed.log)
- ff_100C_1v65, magic netlists: ngspice failed on /work/main/out/cache/40/40013e0218eaff7c43fbf742b9a1910a11ab7a0fb68cbf26ed7087f608c6b8ef/deck.sp: a transient stopped at its first step (its abort guard failed: Error: Can't evaluate "time[dcp_n]") (log: /work/main/out/cache/40/40013e0218eaff7c43fbf742b9a1910a11ab7a0fb68cbf26ed7087f608c6b8ef/ngspice.failed.log)
- ss_100C_1v60, magic netlists: ngspice failed on /work/main/out/cache/3f/3ff911eb6ef8fa3567be530d8b2f572a4704c4831bdeb34f8c9ed8c576350cfd/deck.sp: a transient stopped at its first step (its abort guard failed: Error: Can't evaluate "time[dcp_n]") (log: /work/main/out/cache/3f/3ff911eb6ef8fa3567be530d8b2f572a4704c4831bdeb34f8c9ed8c576350cfd/ngspice.failed.log)
- ss_n40C_1v28, magic netlists: ngspice failed on /work/main/out/cache/cb/cb77da4b835e775c3f74acbb58274638445372b6bc1b97c4634b70da92e4e4f4/deck.sp: a transient stopped at its first step (its abort guard failed: Error: Can't evaluate "time[dcp_n]") (log: /work/main/out/cache/cb/cb77da4b835e775c3f74acbb58274638445372b6bc1b97c4634b70da92e4e4f4/ngspice.failed.log)
- ss_n40C_1v35, magic netlists: ngspice failed on /work/main/out/cache/48/48d0c02edf93e0cc37cf73a0f4b650dfa37fe27069f5b91ded0d4350f803c409/deck.sp: a transient stopped at its first step (its abort guard failed: Error: Can't evaluate "time[dcp_n]") (log: /work/main/out/cache/48/48d0c02edf93e0cc37cf73a0f4b650dfa37fe27069f5b91ded0d4350f803c409/ngspice.failed.log)
- ss_n40C_1v40, magic netlists: ngspice failed on /work/main/out/cache/b9/b9ab9fbebe7fe6e383988785bafa13f7dccbaebf9e0aaa5b12cdfe2a36761be0/deck.sp: a transient stopped at its first step (its abort guard failed: Error: Can't evaluate "time[dcp_n]") (log: /work/main/out/cache/b9/b9ab9fbebe7fe6e383988785bafa13f7dccbaebf9e0aaa5b12cdfe2a36761be0/ngspice.failed.log)

## Against each corner's own shipped tables

Median and 90th percentile of |error| (%), (ours - kit) / kit; gate on every median: 25 % plain, 10 % Magic.

| corner | netlist | cap median | cap p90 | delay median | delay p90 | slew median | slew p90 | gate |
|---|---|---:|---:|---:|---:|---:|---:|---|
| ff_100C_1v65 | spice | 19.3 | 40.9 | 12.7 | 34.1 | 11.8 | 30.4 | pass |
| ff_100C_1v95 | spice | 18.5 | 40.1 | 13.5 | 37.7 | 12.9 | 31.6 | pass |
| ff_100C_1v95 | magic | 2.2 | 4.6 | 21.5 | 66.2 | 14.4 | 35.8 | miss (GAPS.md) |
| ff_n40C_1v56 | spice | 20.7 | 42.3 | 11.1 | 28.2 | 11.6 | 28.4 | pass |
| ff_n40C_1v56 | magic | 2.3 | 5.0 | 22.5 | 62.5 | 14.1 | 35.1 | miss (GAPS.md) |
| ff_n40C_1v65 | magic | 2.2 | 4.9 | 21.7 | 64.8 | 13.6 | 33.9 | miss (GAPS.md) |
| ff_n40C_1v76 | spice | 19.5 | 41.3 | 11.6 | 30.8 | 11.9 | 27.3 | pass |
| ff_n40C_1v76 | magic | 2.0 | 5.0 | 20.9 | 67.8 | 13.3 | 33.1 | miss (GAPS.md) |
| ff_n40C_1v95 | spice | 18.9 | 41.1 | 12.5 | 34.8 | 12.8 | 28.4 | pass |
| ff_n40C_1v95 | magic | 1.9 | 5.0 | 19.6 | 71.1 | 14.3 | 33.0 | miss (GAPS.md) |
| ss_100C_1v40 | spice | 24.5 | 42.9 | 28.5 | 45.5 | 26.9 | 45.2 | miss (GAPS.md) |
| ss_100C_1v40 | magic | 4.5 | 9.9 | 14.1 | 30.7 | 12.0 | 28.5 | miss (GAPS.md) |
| ss_100C_1v60 | spice | 24.2 | 42.2 | 28.4 | 44.9 | 24.2 | 43.6 | miss (GAPS.md) |
| ss_n40C_1v28 | spice | 23.7 | 44.5 | 27.8 | 48.8 | 32.0 | 49.0 | miss (GAPS.md) |
| ss_n40C_1v40 | spice | 24.5 | 43.4 | 25.7 | 44.5 | 25.4 | 45.0 | miss (GAPS.md) |
| ss_n40C_1v44 | spice | 24.3 | 43.5 | 27.1 | 45.1 | 26.5 | 45.8 | miss (GAPS.md) |
| ss_n40C_1v44 | magic | 4.0 | 7.2 | 12.7 | 24.2 | 12.4 | 25.3 | miss (GAPS.md) |
| ss_n40C_1v60 | magic | 4.3 | 8.0 | 11.4 | 24.7 | 9.2 | 22.8 | miss (GAPS.md) |
| ss_n40C_1v76 | spice | 24.5 | 42.2 | 27.8 | 42.1 | 24.5 | 42.3 | miss (GAPS.md) |
| ss_n40C_1v76 | magic | 4.3 | 8.1 | 10.0 | 23.8 | 6.9 | 20.5 | pass |
| tt_025C_1v80 | spice | 22.5 | 41.5 | 17.2 | 30.9 | 14.4 | 31.6 | pass |
| tt_025C_1v80 | magic | 3.0 | 6.6 | 6.8 | 14.0 | 7.4 | 15.4 | pass |
| tt_100C_1v80 | spice | 21.8 | 41.2 | 18.1 | 31.4 | 14.7 | 32.1 | pass |
| tt_100C_1v80 | magic | 3.0 | 6.5 | 6.1 | 12.9 | 6.6 | 13.7 | pass |

Per corner reports: `out/reports/corners/compare_<corner>_<netlist>.md`; histograms: `out/reports/hist_corners/`.

## Derating against tt_025C_1v80 (ours)

Median ratio corner / tt_025C_1v80 per arc kind over the corner's grid points inside the reference's grid
(reference interpolated bilinearly); pin capacitance over every input pin.

### spice netlists

| corner | combinational delay | combinational slew | pin cap | three_state_disable delay | three_state_enable delay | three_state_enable slew |
|---|---:|---:|---:|---:|---:|---:|
| ff_100C_1v65 | 0.934 | 1.052 | 1.048 | 0.966 | 0.899 | 1.044 |
| ff_100C_1v95 | 0.726 | 0.890 | 1.091 | 0.962 | 0.718 | 0.878 |
| ff_n40C_1v56 | 1.182 | 1.032 | 0.960 | 1.020 | 1.298 | 1.062 |
| ff_n40C_1v76 | 0.874 | 0.922 | 1.003 | 0.981 | 0.982 | 0.975 |
| ff_n40C_1v95 | 0.734 | 0.829 | 1.035 | 1.020 | 0.794 | 0.827 |
| ss_100C_1v40 | 2.063 | 1.930 | 0.933 | 0.958 | 1.894 | 2.023 |
| ss_100C_1v60 | 1.522 | 1.436 | 0.972 | 0.930 | 1.411 | 1.423 |
| ss_n40C_1v28 | 4.461 | 4.263 | 0.810 | 1.388 | 4.599 | 3.779 |
| ss_n40C_1v40 | 2.816 | 2.290 | 0.853 | 1.277 | 2.827 | 2.199 |
| ss_n40C_1v44 | 2.468 | 2.067 | 0.861 | 1.005 | 2.495 | 2.041 |
| ss_n40C_1v76 | 1.372 | 1.113 | 0.931 | 1.024 | 1.418 | 1.142 |
| tt_025C_1v80 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 |
| tt_100C_1v80 | 0.960 | 1.049 | 1.031 | 0.995 | 0.904 | 1.054 |
| tt_n40C_1v80 (no shipped table) | 1.050 | 0.940 | 0.973 | 1.009 | 1.108 | 0.951 |
| tt_125C_1v80 (no shipped table) | 0.950 | 1.067 | 1.041 | 0.994 | 0.877 | 1.077 |

### magic netlists

| corner | combinational delay | combinational slew | pin cap | three_state_disable delay | three_state_enable delay | three_state_enable slew |
|---|---:|---:|---:|---:|---:|---:|
| ff_100C_1v95 | 0.717 | 0.882 | 1.076 | 0.974 | 0.715 | 0.870 |
| ff_n40C_1v56 | 1.167 | 1.034 | 0.966 | 1.012 | 1.292 | 1.088 |
| ff_n40C_1v65 | 1.016 | 0.961 | 0.983 | 0.989 | 1.131 | 1.020 |
| ff_n40C_1v76 | 0.862 | 0.907 | 1.004 | 0.975 | 0.980 | 0.978 |
| ff_n40C_1v95 | 0.725 | 0.817 | 1.031 | 1.013 | 0.793 | 0.829 |
| ss_100C_1v40 | 2.103 | 1.975 | 0.951 | 1.002 | 1.913 | 2.002 |
| ss_n40C_1v44 | 2.546 | 2.250 | 0.888 | 1.018 | 2.621 | 2.219 |
| ss_n40C_1v60 | 1.757 | 1.498 | 0.926 | 1.016 | 1.785 | 1.471 |
| ss_n40C_1v76 | 1.378 | 1.153 | 0.944 | 1.027 | 1.422 | 1.163 |
| tt_025C_1v80 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 |
| tt_100C_1v80 | 0.959 | 1.047 | 1.025 | 0.997 | 0.906 | 1.045 |
| tt_n40C_1v80 (no shipped table) | 1.047 | 0.947 | 0.980 | 1.005 | 1.103 | 0.962 |
| tt_125C_1v80 (no shipped table) | 0.949 | 1.061 | 1.033 | 0.997 | 0.881 | 1.069 |

## Temperature dependence

Median ratio against the coldest corner of each section and supply; "falling" is temperature inversion
(delay shorter when hot).

### spice netlists

| section, supply | temperatures (C) | kind | ratios | trend |
|---|---|---|---|---|
| ff, 1.95 V | -40, 100 | combinational delay | 1.000, 0.994 | falling (inversion) |
| ff, 1.95 V | -40, 100 | combinational slew | 1.000, 1.128 | rising |
| ff, 1.95 V | -40, 100 | three_state_disable delay | 1.000, 1.047 | rising |
| ff, 1.95 V | -40, 100 | three_state_enable delay | 1.000, 0.891 | falling (inversion) |
| ff, 1.95 V | -40, 100 | three_state_enable slew | 1.000, 1.132 | rising |
| ss, 1.40 V | -40, 100 | combinational delay | 1.000, 0.705 | falling (inversion) |
| ss, 1.40 V | -40, 100 | combinational slew | 1.000, 0.955 | falling (inversion) |
| ss, 1.40 V | -40, 100 | three_state_disable delay | 1.000, 0.697 | falling (inversion) |
| ss, 1.40 V | -40, 100 | three_state_enable delay | 1.000, 0.599 | falling (inversion) |
| ss, 1.40 V | -40, 100 | three_state_enable slew | 1.000, 0.983 | falling (inversion) |
| tt, 1.80 V | -40, 25, 100, 125 | combinational delay | 1.000, 0.952, 0.913, 0.904 | falling (inversion) |
| tt, 1.80 V | -40, 25, 100, 125 | combinational slew | 1.000, 1.063, 1.114, 1.132 | rising |
| tt, 1.80 V | -40, 25, 100, 125 | three_state_disable delay | 1.000, 0.992, 0.980, 0.971 | falling (inversion) |
| tt, 1.80 V | -40, 25, 100, 125 | three_state_enable delay | 1.000, 0.902, 0.815, 0.792 | falling (inversion) |
| tt, 1.80 V | -40, 25, 100, 125 | three_state_enable slew | 1.000, 1.054, 1.103, 1.122 | rising |

### magic netlists

| section, supply | temperatures (C) | kind | ratios | trend |
|---|---|---|---|---|
| ff, 1.95 V | -40, 100 | combinational delay | 1.000, 0.993 | falling (inversion) |
| ff, 1.95 V | -40, 100 | combinational slew | 1.000, 1.120 | rising |
| ff, 1.95 V | -40, 100 | three_state_disable delay | 1.000, 1.043 | rising |
| ff, 1.95 V | -40, 100 | three_state_enable delay | 1.000, 0.895 | falling (inversion) |
| ff, 1.95 V | -40, 100 | three_state_enable slew | 1.000, 1.109 | rising |
| tt, 1.80 V | -40, 25, 100, 125 | combinational delay | 1.000, 0.955, 0.916, 0.904 | falling (inversion) |
| tt, 1.80 V | -40, 25, 100, 125 | combinational slew | 1.000, 1.056, 1.103, 1.118 | rising |
| tt, 1.80 V | -40, 25, 100, 125 | three_state_disable delay | 1.000, 0.995, 0.992, 0.992 | falling (inversion) |
| tt, 1.80 V | -40, 25, 100, 125 | three_state_enable delay | 1.000, 0.908, 0.823, 0.797 | falling (inversion) |
| tt, 1.80 V | -40, 25, 100, 125 | three_state_enable slew | 1.000, 1.038, 1.087, 1.111 | rising |

## Path at every corner: OpenSTA, define_corners

`tests/cases/path5s.v` a -> z, input transition 0.05 ns, load 5 fF; one OpenSTA run per set of
libraries (templates/sta_corners.tcl), max arrival (ns) and its ratio to tt_025C_1v80.

| corner | spice max (ns) | spice / tt_025C_1v80 | magic max (ns) | magic / tt_025C_1v80 | kit max (ns) | kit / tt_025C_1v80 |
|---|---:|---:|---:|---:|---:|---:|
| ff_100C_1v65 | 0.5168 | 0.968 | - | - | 0.5539 | 0.795 |
| ff_100C_1v95 | 0.3986 | 0.746 | 0.5200 | 0.728 | 0.4270 | 0.613 |
| ff_n40C_1v56 | 0.6537 | 1.224 | 0.8647 | 1.210 | 0.7244 | 1.040 |
| ff_n40C_1v76 | 0.4832 | 0.905 | 0.6389 | 0.894 | 0.5373 | 0.771 |
| ff_n40C_1v95 | 0.3951 | 0.740 | 0.5208 | 0.729 | 0.4378 | 0.628 |
| ss_100C_1v40 | 1.1623 | 2.176 | 1.5857 | 2.220 | 1.8949 | 2.720 |
| ss_100C_1v60 | 0.8114 | 1.519 | - | - | 1.3122 | 1.883 |
| ss_n40C_1v28 | 3.4223 | 6.408 | - | - | 5.4160 | 7.774 |
| ss_n40C_1v40 | 1.8400 | 3.445 | - | - | 2.9778 | 4.274 |
| ss_n40C_1v44 | 1.5797 | 2.958 | 2.1679 | 3.035 | 2.5711 | 3.690 |
| ss_n40C_1v76 | 0.7376 | 1.381 | 0.9957 | 1.394 | 1.1569 | 1.661 |
| tt_025C_1v80 | 0.5341 | 1.000 | 0.7144 | 1.000 | 0.6967 | 1.000 |
| tt_100C_1v80 | 0.5159 | 0.966 | 0.6907 | 0.967 | 0.6773 | 0.972 |
| tt_n40C_1v80 | 0.5594 | 1.047 | 0.7467 | 1.045 | - | - |
| tt_125C_1v80 | 0.5131 | 0.961 | 0.6837 | 0.957 | - | - |

## The same path in ngspice (one transistor-level netlist, plain netlists)

Worst |error| of OpenSTA under our corner library against the chain, over the four paths of each launch edge (gate 10 %).

| corner | rising launch | falling launch | edges as reported | SPICE max path (ns) | SPICE / tt_025C_1v80 |
|---|---:|---:|---|---:|---:|
| ff_n40C_1v95 | 4.4 % | 5.1 % | yes | 0.4029 | 0.748 |
| tt_025C_1v80 | 4.3 % | 4.9 % | yes | 0.5386 | 1.000 |

## Gated figures (tied to GAPS.md)

| id | met | judged | median or worst (%) |
|---|---|---|---:|
| written/corner/ff_n40C_1v65/spice | 0 | listed | - |
| written/corner/ss_n40C_1v35/spice | 0 | UNLISTED | - |
| written/corner/ss_n40C_1v60/spice | 0 | UNLISTED | - |
| written/corner/ff_100C_1v65/magic | 0 | UNLISTED | - |
| written/corner/ss_100C_1v60/magic | 0 | UNLISTED | - |
| written/corner/ss_n40C_1v28/magic | 0 | listed | - |
| written/corner/ss_n40C_1v35/magic | 0 | UNLISTED | - |
| written/corner/ss_n40C_1v40/magic | 0 | listed | - |
| median/corner/ff_100C_1v65/spice/cap | 1 | met | 19.3 |
| median/corner/ff_100C_1v65/spice/delay | 1 | met | 12.7 |
| median/corner/ff_100C_1v65/spice/slew | 1 | met | 11.8 |
| median/corner/ff_100C_1v95/spice/cap | 1 | met | 18.5 |
| median/corner/ff_100C_1v95/spice/delay | 1 | met | 13.5 |
| median/corner/ff_100C_1v95/spice/slew | 1 | met | 12.9 |
| median/corner/ff_n40C_1v56/spice/cap | 1 | met | 20.7 |
| median/corner/ff_n40C_1v56/spice/delay | 1 | met | 11.1 |
| median/corner/ff_n40C_1v56/spice/slew | 1 | met | 11.6 |
| median/corner/ff_n40C_1v76/spice/cap | 1 | met | 19.5 |
| median/corner/ff_n40C_1v76/spice/delay | 1 | met | 11.6 |
| median/corner/ff_n40C_1v76/spice/slew | 1 | met | 11.9 |
| median/corner/ff_n40C_1v95/spice/cap | 1 | met | 18.9 |
| median/corner/ff_n40C_1v95/spice/delay | 1 | met | 12.5 |
| median/corner/ff_n40C_1v95/spice/slew | 1 | met | 12.8 |
| median/corner/ss_100C_1v40/spice/cap | 1 | met | 24.5 |
| median/corner/ss_100C_1v40/spice/delay | 0 | listed | 28.5 |
| median/corner/ss_100C_1v40/spice/slew | 0 | listed | 26.9 |
| median/corner/ss_100C_1v60/spice/cap | 1 | met | 24.2 |
| median/corner/ss_100C_1v60/spice/delay | 0 | listed | 28.4 |
| median/corner/ss_100C_1v60/spice/slew | 1 | met | 24.2 |
| median/corner/ss_n40C_1v28/spice/cap | 1 | met | 23.7 |
| median/corner/ss_n40C_1v28/spice/delay | 0 | UNLISTED | 27.8 |
| median/corner/ss_n40C_1v28/spice/slew | 0 | UNLISTED | 32.0 |
| median/corner/ss_n40C_1v40/spice/cap | 1 | met | 24.5 |
| median/corner/ss_n40C_1v40/spice/delay | 0 | listed | 25.7 |
| median/corner/ss_n40C_1v40/spice/slew | 0 | listed | 25.4 |
| median/corner/ss_n40C_1v44/spice/cap | 1 | met | 24.3 |
| median/corner/ss_n40C_1v44/spice/delay | 0 | listed | 27.1 |
| median/corner/ss_n40C_1v44/spice/slew | 0 | listed | 26.5 |
| median/corner/ss_n40C_1v76/spice/cap | 1 | met | 24.5 |
| median/corner/ss_n40C_1v76/spice/delay | 0 | listed | 27.8 |
| median/corner/ss_n40C_1v76/spice/slew | 1 | met | 24.5 |
| median/corner/tt_025C_1v80/spice/cap | 1 | met | 22.5 |
| median/corner/tt_025C_1v80/spice/delay | 1 | met | 17.2 |
| median/corner/tt_025C_1v80/spice/slew | 1 | met | 14.4 |
| median/corner/tt_100C_1v80/spice/cap | 1 | met | 21.8 |
| median/corner/tt_100C_1v80/spice/delay | 1 | met | 18.1 |
| median/corner/tt_100C_1v80/spice/slew | 1 | met | 14.7 |
| median/corner/ff_100C_1v95/magic/cap | 1 | met | 2.2 |
| median/corner/ff_100C_1v95/magic/delay | 0 | listed | 21.5 |
| median/corner/ff_100C_1v95/magic/slew | 0 | listed | 14.4 |
| median/corner/ff_n40C_1v56/magic/cap | 1 | met | 2.3 |
| median/corner/ff_n40C_1v56/magic/delay | 0 | listed | 22.5 |
| median/corner/ff_n40C_1v56/magic/slew | 0 | listed | 14.1 |
| median/corner/ff_n40C_1v65/magic/cap | 1 | met | 2.2 |
| median/corner/ff_n40C_1v65/magic/delay | 0 | listed | 21.7 |
| median/corner/ff_n40C_1v65/magic/slew | 0 | listed | 13.6 |
| median/corner/ff_n40C_1v76/magic/cap | 1 | met | 2.0 |
| median/corner/ff_n40C_1v76/magic/delay | 0 | listed | 20.9 |
| median/corner/ff_n40C_1v76/magic/slew | 0 | listed | 13.3 |
| median/corner/ff_n40C_1v95/magic/cap | 1 | met | 1.9 |
| median/corner/ff_n40C_1v95/magic/delay | 0 | listed | 19.6 |
| median/corner/ff_n40C_1v95/magic/slew | 0 | listed | 14.3 |
| median/corner/ss_100C_1v40/magic/cap | 1 | met | 4.5 |
| median/corner/ss_100C_1v40/magic/delay | 0 | listed | 14.1 |
| median/corner/ss_100C_1v40/magic/slew | 0 | listed | 12.0 |
| median/corner/ss_n40C_1v44/magic/cap | 1 | met | 4.0 |
| median/corner/ss_n40C_1v44/magic/delay | 0 | UNLISTED | 12.7 |
| median/corner/ss_n40C_1v44/magic/slew | 0 | UNLISTED | 12.4 |
| median/corner/ss_n40C_1v60/magic/cap | 1 | met | 4.3 |
| median/corner/ss_n40C_1v60/magic/delay | 0 | listed | 11.4 |
| median/corner/ss_n40C_1v60/magic/slew | 1 | met | 9.2 |
| median/corner/ss_n40C_1v76/magic/cap | 1 | met | 4.3 |
| median/corner/ss_n40C_1v76/magic/delay | 1 | met | 10.0 |
| median/corner/ss_n40C_1v76/magic/slew | 1 | met | 6.9 |
| median/corner/tt_025C_1v80/magic/cap | 1 | met | 3.0 |
| median/corner/tt_025C_1v80/magic/delay | 1 | met | 6.8 |
| median/corner/tt_025C_1v80/magic/slew | 1 | met | 7.4 |
| median/corner/tt_100C_1v80/magic/cap | 1 | met | 3.0 |
| median/corner/tt_100C_1v80/magic/delay | 1 | met | 6.1 |
| median/corner/tt_100C_1v80/magic/slew | 1 | met | 6.6 |
| path/corner/ff_n40C_1v95/rise | 1 | met | 4.4 |
| path/corner/ff_n40C_1v95/fall | 1 | met | 5.1 |

## The eight pairs written after the first-step guard

`tclsh scripts/corners.tcl -corners {ff_n40C_1v65 ss_n40C_1v35 ss_n40C_1v60} -netlists spice -path 1` (2642 s wall, pool 4, beside the first run), and `tclsh scripts/corners.tcl -corners {ff_100C_1v65 ss_100C_1v60 ss_n40C_1v28 ss_n40C_1v35 ss_n40C_1v40} -netlists magic -path 0` (2255 s wall, pool 5, beside the hdll run). The libraries went to `out/corners_guard/lib`.

### Plain netlists

Median and 90th percentile of |error| (%), (ours - kit) / kit; gate on every median: 25 % plain, 10 % Magic.

| corner | netlist | cap median | cap p90 | delay median | delay p90 | slew median | slew p90 | gate |
|---|---|---:|---:|---:|---:|---:|---:|---|
| ff_n40C_1v65 | spice | 20.1 | 41.7 | 11.4 | 29.4 | 11.7 | 27.8 | pass |
| ss_n40C_1v35 | spice | 24.2 | 43.9 | 25.6 | 45.5 | 27.0 | 45.9 | miss (GAPS.md) |
| ss_n40C_1v60 | spice | 24.6 | 42.4 | 25.5 | 43.3 | 22.6 | 42.9 | miss (GAPS.md) |

Per corner reports: `out/reports/corners/compare_<corner>_<netlist>.md`; histograms: `out/reports/hist_corners/`.


### Magic netlists

Median and 90th percentile of |error| (%), (ours - kit) / kit; gate on every median: 25 % plain, 10 % Magic.

| corner | netlist | cap median | cap p90 | delay median | delay p90 | slew median | slew p90 | gate |
|---|---|---:|---:|---:|---:|---:|---:|---|
| ff_100C_1v65 | magic | 2.7 | 5.0 | 22.8 | 66.6 | 17.2 | 39.0 | miss (GAPS.md) |
| ss_100C_1v60 | magic | 4.3 | 9.1 | 13.5 | 28.6 | 10.7 | 24.7 | miss (GAPS.md) |
| ss_n40C_1v28 | magic | 4.2 | 7.4 | 14.2 | 28.6 | 19.5 | 36.5 | miss (GAPS.md) |
| ss_n40C_1v35 | magic | 3.9 | 7.2 | 13.2 | 25.5 | 17.9 | 27.9 | miss (GAPS.md) |
| ss_n40C_1v40 | magic | 4.0 | 7.3 | 12.4 | 25.3 | 14.3 | 25.6 | miss (GAPS.md) |

Per corner reports: `out/reports/corners/compare_<corner>_<netlist>.md`; histograms: `out/reports/hist_corners/`.


### Path at ss_n40C_1v60 (plain), OpenSTA and the ngspice chain

`tests/cases/path5s.v` a -> z, input transition 0.05 ns, load 5 fF; one OpenSTA run per set of
libraries (templates/sta_corners.tcl), max arrival (ns) and its ratio to tt_025C_1v80.

| corner | spice max (ns) | spice / tt_025C_1v80 | kit max (ns) | kit / tt_025C_1v80 |
|---|---:|---:|---:|---:|
| ff_n40C_1v65 | 0.5622 | - | 0.6250 | - |
| ss_n40C_1v35 | 2.3007 | - | 3.6976 | - |
| ss_n40C_1v60 | 0.9982 | - | 1.6034 | - |

#### The same path in ngspice (one transistor-level netlist, plain netlists)

Worst |error| of OpenSTA under our corner library against the chain, over the four paths of each launch edge (gate 10 %).

| corner | rising launch | falling launch | edges as reported | SPICE max path (ns) | SPICE / tt_025C_1v80 |
|---|---:|---:|---|---:|---:|
| ss_n40C_1v60 | 4.1 % | 4.5 % | yes | 0.9961 | - |


The ratio ss/tt of the path under our plain libraries is 0.9982 / 0.5341 = 1.87. The kit's is 1.6034 / 0.6967 = 2.30, the same figures as the previous run of this report.

### Gated figures of these runs

| id | met | judged | median or worst (%) |
|---|---|---|---:|
| median/corner/ff_n40C_1v65/spice/cap | 1 | met | 20.1 |
| median/corner/ff_n40C_1v65/spice/delay | 1 | met | 11.4 |
| median/corner/ff_n40C_1v65/spice/slew | 1 | met | 11.7 |
| median/corner/ss_n40C_1v35/spice/cap | 1 | met | 24.2 |
| median/corner/ss_n40C_1v35/spice/delay | 0 | listed | 25.6 |
| median/corner/ss_n40C_1v35/spice/slew | 0 | listed | 27.0 |
| median/corner/ss_n40C_1v60/spice/cap | 1 | met | 24.6 |
| median/corner/ss_n40C_1v60/spice/delay | 0 | listed | 25.5 |
| median/corner/ss_n40C_1v60/spice/slew | 1 | met | 22.6 |
| path/corner/ss_n40C_1v60/rise | 1 | met | 4.1 |
| path/corner/ss_n40C_1v60/fall | 1 | met | 4.5 |


| id | met | judged | median or worst (%) |
|---|---|---|---:|
| median/corner/ff_100C_1v65/magic/cap | 1 | met | 2.7 |
| median/corner/ff_100C_1v65/magic/delay | 0 | listed | 22.8 |
| median/corner/ff_100C_1v65/magic/slew | 0 | listed | 17.2 |
| median/corner/ss_100C_1v60/magic/cap | 1 | met | 4.3 |
| median/corner/ss_100C_1v60/magic/delay | 0 | listed | 13.5 |
| median/corner/ss_100C_1v60/magic/slew | 0 | listed | 10.7 |
| median/corner/ss_n40C_1v28/magic/cap | 1 | met | 4.2 |
| median/corner/ss_n40C_1v28/magic/delay | 0 | UNLISTED | 14.2 |
| median/corner/ss_n40C_1v28/magic/slew | 0 | UNLISTED | 19.5 |
| median/corner/ss_n40C_1v35/magic/cap | 1 | met | 3.9 |
| median/corner/ss_n40C_1v35/magic/delay | 0 | listed | 13.2 |
| median/corner/ss_n40C_1v35/magic/slew | 0 | listed | 17.9 |
| median/corner/ss_n40C_1v40/magic/cap | 1 | met | 4.0 |
| median/corner/ss_n40C_1v40/magic/delay | 0 | UNLISTED | 12.4 |
| median/corner/ss_n40C_1v40/magic/slew | 0 | UNLISTED | 14.3 |
