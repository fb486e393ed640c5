# Every corner: sky130_fd_sc_hd at its shipped PVT corners and beyond

Cells: a2bb2o_1, mux2i_1, fa_1, ebufn_2, nor3_4, xnor2_1, clkinv_8, o311ai_2, nand2_1, buf_1. Each corner characterised from the model library's own
section (tt, ss, ff) at the corner's temperature and supply, with the header, thresholds, grids and
`normalized_driver_waveform` of that corner's shipped Liberty; corners without one (tt_n40C_1v80,
tt_125C_1v80) take them from the nearest shipped corner of their section (nearest supply, then
temperature: tt_025C_1v80 and tt_100C_1v80), said in each file's comment, and are compared with nothing.

Reproduce: `./run main -corners all` (or `tclsh scripts/corners.tcl`); wall time of this run 4 min 5 s
(all corners, pool of 2).

- spice netlists: 16 corners characterised in one pool, 105 s wall; 4 ngspice runs in this run (25 s CPU), 10958 results taken from the cache, whose runs had cost 65358 s CPU (a cold run's ngspice CPU: 65383 s).
- magic netlists: 13 corners characterised in one pool, 68 s wall; 0 ngspice runs in this run (0 s CPU), 7773 results taken from the cache, whose runs had cost 39843 s CPU (a cold run's ngspice CPU: 39843 s).
- Every library written read by OpenSTA with no warning and mapped by Yosys (tests/cases/adder4.v): 16 spice, 13 magic.


**Corners not written** (characterisation failed; each a GAPS.md row `written/corner/<corner>/<netlist>`):

- ff_n40C_1v65, spice netlists: ngspice failed on /tmp/cache-corners-full/ae/ae78f892f54c059c63cee8b2525841781750aa7f9b79f387c80b0e5cd30aca55/deck.sp: a transient stopped at its first step (its abort guard failed: Error: Can't evaluate "time[dcp_n]") (log: /tmp/cache-corners-full/ae/ae78f892f54c059c63cee8b2525841781750aa7f9b79f387c80b0e5cd30aca55/ngspice.failed.log)
- ss_n40C_1v28, spice netlists: docap: measure dcp_s of point p4 failed in deck /tmp/cache-corners-full/6d/6d0fec6b3dca7c5f30113d399789c4744bf98296a4a025cd2272002eb0779f76/deck.sp: value "2.68087E-10 -1E+30 -3.00711E-13 3.75892E-13 3.30667E-08" is not a measured number (the -1e30 placeholder of a failed measure, or not finite): Error: measure  dcp_s  trig(TARG) : out of interval; meas tran dcp_s trig v(z) val=0.256 rise=last targ
- ss_n40C_1v28, magic netlists: docap: measure dcp_s of point p0 failed in deck /tmp/cache-corners-full/e5/e55c5a646ef011cf1d49e04ffcc1bfc0ed3b5676d42be6e28face8bd60eca449/deck.sp: value "4.14642E-10 -1E+30 -3.02028E-13 3.73976E-13 3.30667E-08" is not a measured number (the -1e30 placeholder of a failed measure, or not finite): Error: measure  dcp_s  trig(TARG) : out of interval; meas tran dcp_s trig v(z) val=0.256 rise=last targ
- ss_n40C_1v40, magic netlists: docap: leakage of sky130_fd_sc_hd__clkinv_8 at !A in deck /tmp/cache-corners-full/84/8457fcfefbe578a98d127bc39b3e31109665fe8d50d9d4e3e1edec213529974d/deck.sp: the supplies deliver -2.718e-16 W, not a positive power
- ss_n40C_1v44, magic netlists: docap: leakage of sky130_fd_sc_hd__clkinv_8 at !A in deck /tmp/cache-corners-full/15/150cfef319323fc81df175f9f109cabab9fe26b48f9dd587bcd24920a56a6ebf/deck.sp: the supplies deliver -4.459e-16 W, not a positive power
- ss_n40C_1v76, magic netlists: docap: leakage of sky130_fd_sc_hd__nor3_4 at !A&!B&!C in deck /tmp/cache-corners-full/da/da868cc4990815079a39dc63d2d3607154075cd721d995ff682029d83f9eb140/deck.sp: the supplies deliver -1.502e-16 W, not a positive power
- tt_n40C_1v80, magic netlists: docap: leakage of sky130_fd_sc_hd__o311ai_2 at !A1&!A2&!A3&!B1&!C1 in deck /tmp/cache-corners-full/2c/2cb2f659b955f8790a89d6be2db8736ca3456d48e5e42dd79c1ba759a2acb649/deck.sp: the supplies deliver -2.31e-16 W, not a positive power

## Against each corner's own shipped tables

Median and 90th percentile of |error| (%), (ours - kit) / kit; gate on every median: 25 % plain, 10 % Magic.

| corner | netlist | cap median | cap p90 | delay median | delay p90 | slew median | slew p90 | gate |
|---|---|---:|---:|---:|---:|---:|---:|---|
| ff_100C_1v65 | spice | 19.3 | 40.9 | 12.7 | 34.0 | 11.9 | 30.4 | pass |
| ff_100C_1v65 | magic | 2.7 | 5.0 | 22.9 | 66.8 | 17.3 | 39.1 | miss (GAPS.md) |
| ff_100C_1v95 | spice | 18.5 | 40.1 | 13.4 | 37.6 | 12.9 | 31.6 | pass |
| ff_100C_1v95 | magic | 2.2 | 4.6 | 21.6 | 66.3 | 14.6 | 35.8 | miss (GAPS.md) |
| ff_n40C_1v56 | spice | 20.7 | 42.3 | 11.0 | 28.2 | 11.8 | 28.4 | pass |
| ff_n40C_1v56 | magic | 2.3 | 5.0 | 22.6 | 62.5 | 14.9 | 35.2 | miss (GAPS.md) |
| ff_n40C_1v65 | magic | 2.2 | 4.9 | 21.8 | 64.8 | 14.3 | 33.9 | miss (GAPS.md) |
| ff_n40C_1v76 | spice | 19.5 | 41.3 | 11.6 | 30.7 | 12.0 | 27.3 | pass |
| ff_n40C_1v76 | magic | 2.0 | 5.0 | 20.9 | 67.8 | 13.7 | 33.1 | miss (GAPS.md) |
| ff_n40C_1v95 | spice | 18.9 | 41.1 | 12.5 | 34.8 | 12.8 | 28.4 | pass |
| ff_n40C_1v95 | magic | 1.9 | 5.0 | 19.6 | 71.1 | 14.5 | 33.0 | miss (GAPS.md) |
| ss_100C_1v40 | spice | 24.5 | 42.9 | 28.5 | 45.5 | 26.5 | 45.2 | miss (GAPS.md) |
| ss_100C_1v40 | magic | 4.5 | 9.9 | 14.0 | 30.8 | 11.8 | 28.4 | miss (GAPS.md) |
| ss_100C_1v60 | spice | 24.2 | 42.2 | 28.4 | 44.9 | 24.0 | 43.5 | miss (GAPS.md) |
| ss_100C_1v60 | magic | 4.3 | 9.1 | 13.3 | 28.6 | 10.4 | 24.3 | miss (GAPS.md) |
| ss_n40C_1v35 | spice | 24.2 | 43.9 | 25.6 | 45.5 | 27.1 | 47.0 | miss (GAPS.md) |
| ss_n40C_1v35 | magic | 3.9 | 7.2 | 13.2 | 25.5 | 18.4 | 28.3 | miss (GAPS.md) |
| ss_n40C_1v40 | spice | 24.5 | 43.4 | 25.7 | 44.5 | 25.5 | 45.0 | miss (GAPS.md) |
| ss_n40C_1v44 | spice | 24.3 | 43.5 | 27.0 | 45.1 | 26.3 | 45.8 | miss (GAPS.md) |
| ss_n40C_1v60 | spice | 24.6 | 42.4 | 25.5 | 43.3 | 22.3 | 42.9 | miss (GAPS.md) |
| ss_n40C_1v60 | magic | 4.3 | 8.0 | 11.3 | 24.7 | 9.0 | 22.7 | miss (GAPS.md) |
| ss_n40C_1v76 | spice | 24.5 | 42.2 | 27.7 | 42.1 | 24.3 | 42.1 | miss (GAPS.md) |
| tt_025C_1v80 | spice | 22.5 | 41.5 | 17.1 | 30.9 | 14.2 | 31.5 | pass |
| tt_025C_1v80 | magic | 3.0 | 6.6 | 6.7 | 14.0 | 7.2 | 15.4 | pass |
| tt_100C_1v80 | spice | 21.8 | 41.2 | 18.0 | 31.3 | 14.5 | 32.1 | pass |
| tt_100C_1v80 | magic | 3.0 | 6.5 | 6.1 | 12.9 | 6.4 | 13.7 | pass |

Per corner reports: `out/reports/corners/compare_<corner>_<netlist>.md`; histograms: `out/reports/hist_corners/`.

## Derating against tt_025C_1v80 (ours)

Median ratio corner / tt_025C_1v80 per arc kind over the corner's grid points inside the reference's grid
(reference interpolated bilinearly); pin capacitance over every input pin.

### spice netlists

| corner | combinational delay | combinational slew | pin cap | three_state_disable delay | three_state_enable delay | three_state_enable slew |
|---|---:|---:|---:|---:|---:|---:|
| ff_100C_1v65 | 0.934 | 1.052 | 1.048 | 0.966 | 0.897 | 1.048 |
| ff_100C_1v95 | 0.726 | 0.890 | 1.091 | 0.962 | 0.715 | 0.875 |
| ff_n40C_1v56 | 1.182 | 1.032 | 0.960 | 1.020 | 1.314 | 1.067 |
| ff_n40C_1v76 | 0.874 | 0.922 | 1.003 | 0.981 | 0.982 | 0.969 |
| ff_n40C_1v95 | 0.734 | 0.829 | 1.035 | 1.020 | 0.799 | 0.810 |
| ss_100C_1v40 | 2.063 | 1.930 | 0.933 | 0.958 | 1.954 | 2.213 |
| ss_100C_1v60 | 1.522 | 1.436 | 0.972 | 0.930 | 1.433 | 1.497 |
| ss_n40C_1v35 | 3.335 | 2.789 | 0.837 | 1.263 | 3.538 | 3.114 |
| ss_n40C_1v40 | 2.816 | 2.290 | 0.853 | 1.276 | 2.911 | 2.543 |
| ss_n40C_1v44 | 2.468 | 2.067 | 0.861 | 1.005 | 2.596 | 2.312 |
| ss_n40C_1v60 | 1.749 | 1.401 | 0.904 | 1.013 | 1.817 | 1.470 |
| ss_n40C_1v76 | 1.372 | 1.113 | 0.931 | 1.024 | 1.429 | 1.144 |
| tt_025C_1v80 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 |
| tt_100C_1v80 | 0.960 | 1.049 | 1.031 | 0.995 | 0.902 | 1.058 |
| tt_n40C_1v80 (no shipped table) | 1.050 | 0.940 | 0.973 | 1.009 | 1.114 | 0.944 |
| tt_125C_1v80 (no shipped table) | 0.950 | 1.067 | 1.041 | 0.994 | 0.874 | 1.081 |

### magic netlists

| corner | combinational delay | combinational slew | pin cap | three_state_disable delay | three_state_enable delay | three_state_enable slew |
|---|---:|---:|---:|---:|---:|---:|
| ff_100C_1v65 | 0.928 | 1.042 | 1.038 | 0.976 | 0.907 | 1.043 |
| ff_100C_1v95 | 0.717 | 0.882 | 1.076 | 0.974 | 0.712 | 0.867 |
| ff_n40C_1v56 | 1.167 | 1.034 | 0.966 | 1.012 | 1.297 | 1.095 |
| ff_n40C_1v65 | 1.016 | 0.961 | 0.983 | 0.989 | 1.136 | 1.015 |
| ff_n40C_1v76 | 0.862 | 0.907 | 1.004 | 0.975 | 0.980 | 0.972 |
| ff_n40C_1v95 | 0.725 | 0.817 | 1.031 | 1.013 | 0.797 | 0.813 |
| ss_100C_1v40 | 2.103 | 1.975 | 0.951 | 1.002 | 1.947 | 2.180 |
| ss_100C_1v60 | 1.538 | 1.466 | 0.979 | 0.939 | 1.439 | 1.493 |
| ss_n40C_1v35 | 3.449 | 3.114 | 0.871 | 1.306 | 3.701 | 3.206 |
| ss_n40C_1v60 | 1.757 | 1.498 | 0.926 | 1.016 | 1.815 | 1.559 |
| tt_025C_1v80 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 |
| tt_100C_1v80 | 0.959 | 1.047 | 1.025 | 0.997 | 0.905 | 1.050 |
| tt_125C_1v80 (no shipped table) | 0.949 | 1.061 | 1.033 | 0.997 | 0.877 | 1.075 |

## Temperature dependence

Median ratio against the coldest corner of each section and supply; "falling" is temperature inversion
(delay shorter when hot).

### spice netlists

| section, supply | temperatures (C) | kind | ratios | trend |
|---|---|---|---|---|
| ff, 1.95 V | -40, 100 | combinational delay | 1.000, 0.994 | falling (inversion) |
| ff, 1.95 V | -40, 100 | combinational slew | 1.000, 1.128 | rising |
| ff, 1.95 V | -40, 100 | three_state_disable delay | 1.000, 1.047 | rising |
| ff, 1.95 V | -40, 100 | three_state_enable delay | 1.000, 0.889 | falling (inversion) |
| ff, 1.95 V | -40, 100 | three_state_enable slew | 1.000, 1.138 | rising |
| ss, 1.40 V | -40, 100 | combinational delay | 1.000, 0.705 | falling (inversion) |
| ss, 1.40 V | -40, 100 | combinational slew | 1.000, 0.955 | falling (inversion) |
| ss, 1.40 V | -40, 100 | three_state_disable delay | 1.000, 0.697 | falling (inversion) |
| ss, 1.40 V | -40, 100 | three_state_enable delay | 1.000, 0.597 | falling (inversion) |
| ss, 1.40 V | -40, 100 | three_state_enable slew | 1.000, 0.945 | falling (inversion) |
| ss, 1.60 V | -40, 100 | combinational delay | 1.000, 0.825 | falling (inversion) |
| ss, 1.60 V | -40, 100 | combinational slew | 1.000, 1.100 | rising |
| ss, 1.60 V | -40, 100 | three_state_disable delay | 1.000, 0.964 | falling (inversion) |
| ss, 1.60 V | -40, 100 | three_state_enable delay | 1.000, 0.709 | falling (inversion) |
| ss, 1.60 V | -40, 100 | three_state_enable slew | 1.000, 1.134 | rising |
| tt, 1.80 V | -40, 25, 100, 125 | combinational delay | 1.000, 0.952, 0.913, 0.904 | falling (inversion) |
| tt, 1.80 V | -40, 25, 100, 125 | combinational slew | 1.000, 1.063, 1.114, 1.132 | rising |
| tt, 1.80 V | -40, 25, 100, 125 | three_state_disable delay | 1.000, 0.992, 0.980, 0.971 | falling (inversion) |
| tt, 1.80 V | -40, 25, 100, 125 | three_state_enable delay | 1.000, 0.898, 0.808, 0.784 | falling (inversion) |
| tt, 1.80 V | -40, 25, 100, 125 | three_state_enable slew | 1.000, 1.063, 1.117, 1.139 | rising |

### magic netlists

| section, supply | temperatures (C) | kind | ratios | trend |
|---|---|---|---|---|
| ff, 1.65 V | -40, 100 | combinational delay | 1.000, 0.900 | falling (inversion) |
| ff, 1.65 V | -40, 100 | combinational slew | 1.000, 1.095 | rising |
| ff, 1.65 V | -40, 100 | three_state_disable delay | 1.000, 0.980 | falling (inversion) |
| ff, 1.65 V | -40, 100 | three_state_enable delay | 1.000, 0.804 | falling (inversion) |
| ff, 1.65 V | -40, 100 | three_state_enable slew | 1.000, 1.084 | rising |
| ff, 1.95 V | -40, 100 | combinational delay | 1.000, 0.993 | falling (inversion) |
| ff, 1.95 V | -40, 100 | combinational slew | 1.000, 1.120 | rising |
| ff, 1.95 V | -40, 100 | three_state_disable delay | 1.000, 1.043 | rising |
| ff, 1.95 V | -40, 100 | three_state_enable delay | 1.000, 0.893 | falling (inversion) |
| ff, 1.95 V | -40, 100 | three_state_enable slew | 1.000, 1.115 | rising |
| ss, 1.60 V | -40, 100 | combinational delay | 1.000, 0.840 | falling (inversion) |
| ss, 1.60 V | -40, 100 | combinational slew | 1.000, 1.074 | rising |
| ss, 1.60 V | -40, 100 | three_state_disable delay | 1.000, 0.972 | falling (inversion) |
| ss, 1.60 V | -40, 100 | three_state_enable delay | 1.000, 0.720 | falling (inversion) |
| ss, 1.60 V | -40, 100 | three_state_enable slew | 1.000, 1.035 | rising |
| tt, 1.80 V | 25, 100, 125 | combinational delay | 1.000, 0.959, 0.949 | falling (inversion) |
| tt, 1.80 V | 25, 100, 125 | combinational slew | 1.000, 1.047, 1.061 | rising |
| tt, 1.80 V | 25, 100, 125 | three_state_disable delay | 1.000, 0.997, 0.997 | mixed |
| tt, 1.80 V | 25, 100, 125 | three_state_enable delay | 1.000, 0.905, 0.877 | falling (inversion) |
| tt, 1.80 V | 25, 100, 125 | three_state_enable slew | 1.000, 1.050, 1.075 | rising |

## Path at every corner: OpenSTA, define_corners

`tests/cases/path5s.v` a -> z, input transition 0.05 ns, load 5 fF; one OpenSTA run per set of
libraries (templates/sta_corners.tcl), max arrival (ns) and its ratio to tt_025C_1v80.

| corner | spice max (ns) | spice / tt_025C_1v80 | magic max (ns) | magic / tt_025C_1v80 | kit max (ns) | kit / tt_025C_1v80 |
|---|---:|---:|---:|---:|---:|---:|
| ff_100C_1v65 | 0.5168 | 0.968 | 0.6848 | 0.959 | 0.5539 | 0.795 |
| ff_100C_1v95 | 0.3986 | 0.746 | 0.5200 | 0.728 | 0.4270 | 0.613 |
| ff_n40C_1v56 | 0.6537 | 1.224 | 0.8647 | 1.210 | 0.7244 | 1.040 |
| ff_n40C_1v76 | 0.4832 | 0.905 | 0.6389 | 0.894 | 0.5373 | 0.771 |
| ff_n40C_1v95 | 0.3951 | 0.740 | 0.5208 | 0.729 | 0.4378 | 0.628 |
| ss_100C_1v40 | 1.1623 | 2.176 | 1.5857 | 2.220 | 1.8949 | 2.720 |
| ss_100C_1v60 | 0.8114 | 1.519 | 1.1072 | 1.550 | 1.3122 | 1.883 |
| ss_n40C_1v35 | 2.3007 | 4.308 | 3.1750 | 4.444 | 3.6976 | 5.307 |
| ss_n40C_1v40 | 1.8400 | 3.445 | - | - | 2.9778 | 4.274 |
| ss_n40C_1v44 | 1.5797 | 2.958 | - | - | 2.5711 | 3.690 |
| ss_n40C_1v60 | 0.9982 | 1.869 | 1.3506 | 1.891 | 1.6034 | 2.301 |
| ss_n40C_1v76 | 0.7376 | 1.381 | - | - | 1.1569 | 1.661 |
| tt_025C_1v80 | 0.5341 | 1.000 | 0.7144 | 1.000 | 0.6967 | 1.000 |
| tt_100C_1v80 | 0.5159 | 0.966 | 0.6907 | 0.967 | 0.6773 | 0.972 |
| tt_n40C_1v80 | 0.5594 | 1.047 | - | - | - | - |
| tt_125C_1v80 | 0.5131 | 0.961 | 0.6837 | 0.957 | - | - |

## The same path in ngspice (one transistor-level netlist, plain netlists)

Worst |error| of OpenSTA under our corner library against the chain, over the four paths of each launch edge (gate 10 %).

| corner | rising launch | falling launch | edges as reported | SPICE max path (ns) | SPICE / tt_025C_1v80 |
|---|---:|---:|---|---:|---:|
| ss_n40C_1v60 | 4.1 % | 4.5 % | yes | 0.9961 | 1.850 |
| ff_n40C_1v95 | 4.4 % | 5.1 % | yes | 0.4029 | 0.748 |
| tt_025C_1v80 | 4.3 % | 4.9 % | yes | 0.5386 | 1.000 |

## Gated figures (tied to GAPS.md)

| id | met | judged | median or worst (%) |
|---|---|---|---:|
| written/corner/ff_n40C_1v65/spice | 0 | listed | - |
| written/corner/ss_n40C_1v28/spice | 0 | listed | - |
| written/corner/ss_n40C_1v28/magic | 0 | listed | - |
| written/corner/ss_n40C_1v40/magic | 0 | listed | - |
| written/corner/ss_n40C_1v44/magic | 0 | listed | - |
| written/corner/ss_n40C_1v76/magic | 0 | listed | - |
| written/corner/tt_n40C_1v80/magic | 0 | listed | - |
| median/corner/ff_100C_1v65/spice/cap | 1 | met | 19.3 |
| median/corner/ff_100C_1v65/spice/delay | 1 | met | 12.7 |
| median/corner/ff_100C_1v65/spice/slew | 1 | met | 11.9 |
| median/corner/ff_100C_1v95/spice/cap | 1 | met | 18.5 |
| median/corner/ff_100C_1v95/spice/delay | 1 | met | 13.4 |
| median/corner/ff_100C_1v95/spice/slew | 1 | met | 12.9 |
| median/corner/ff_n40C_1v56/spice/cap | 1 | met | 20.7 |
| median/corner/ff_n40C_1v56/spice/delay | 1 | met | 11.0 |
| median/corner/ff_n40C_1v56/spice/slew | 1 | met | 11.8 |
| median/corner/ff_n40C_1v76/spice/cap | 1 | met | 19.5 |
| median/corner/ff_n40C_1v76/spice/delay | 1 | met | 11.6 |
| median/corner/ff_n40C_1v76/spice/slew | 1 | met | 12.0 |
| median/corner/ff_n40C_1v95/spice/cap | 1 | met | 18.9 |
| median/corner/ff_n40C_1v95/spice/delay | 1 | met | 12.5 |
| median/corner/ff_n40C_1v95/spice/slew | 1 | met | 12.8 |
| median/corner/ss_100C_1v40/spice/cap | 1 | met | 24.5 |
| median/corner/ss_100C_1v40/spice/delay | 0 | listed | 28.5 |
| median/corner/ss_100C_1v40/spice/slew | 0 | listed | 26.5 |
| median/corner/ss_100C_1v60/spice/cap | 1 | met | 24.2 |
| median/corner/ss_100C_1v60/spice/delay | 0 | listed | 28.4 |
| median/corner/ss_100C_1v60/spice/slew | 1 | met | 24.0 |
| median/corner/ss_n40C_1v35/spice/cap | 1 | met | 24.2 |
| median/corner/ss_n40C_1v35/spice/delay | 0 | listed | 25.6 |
| median/corner/ss_n40C_1v35/spice/slew | 0 | listed | 27.1 |
| median/corner/ss_n40C_1v40/spice/cap | 1 | met | 24.5 |
| median/corner/ss_n40C_1v40/spice/delay | 0 | listed | 25.7 |
| median/corner/ss_n40C_1v40/spice/slew | 0 | listed | 25.5 |
| median/corner/ss_n40C_1v44/spice/cap | 1 | met | 24.3 |
| median/corner/ss_n40C_1v44/spice/delay | 0 | listed | 27.0 |
| median/corner/ss_n40C_1v44/spice/slew | 0 | listed | 26.3 |
| median/corner/ss_n40C_1v60/spice/cap | 1 | met | 24.6 |
| median/corner/ss_n40C_1v60/spice/delay | 0 | listed | 25.5 |
| median/corner/ss_n40C_1v60/spice/slew | 1 | met | 22.3 |
| median/corner/ss_n40C_1v76/spice/cap | 1 | met | 24.5 |
| median/corner/ss_n40C_1v76/spice/delay | 0 | listed | 27.7 |
| median/corner/ss_n40C_1v76/spice/slew | 1 | met | 24.3 |
| median/corner/tt_025C_1v80/spice/cap | 1 | met | 22.5 |
| median/corner/tt_025C_1v80/spice/delay | 1 | met | 17.1 |
| median/corner/tt_025C_1v80/spice/slew | 1 | met | 14.2 |
| median/corner/tt_100C_1v80/spice/cap | 1 | met | 21.8 |
| median/corner/tt_100C_1v80/spice/delay | 1 | met | 18.0 |
| median/corner/tt_100C_1v80/spice/slew | 1 | met | 14.5 |
| median/corner/ff_100C_1v65/magic/cap | 1 | met | 2.7 |
| median/corner/ff_100C_1v65/magic/delay | 0 | listed | 22.9 |
| median/corner/ff_100C_1v65/magic/slew | 0 | listed | 17.3 |
| median/corner/ff_100C_1v95/magic/cap | 1 | met | 2.2 |
| median/corner/ff_100C_1v95/magic/delay | 0 | listed | 21.6 |
| median/corner/ff_100C_1v95/magic/slew | 0 | listed | 14.6 |
| median/corner/ff_n40C_1v56/magic/cap | 1 | met | 2.3 |
| median/corner/ff_n40C_1v56/magic/delay | 0 | listed | 22.6 |
| median/corner/ff_n40C_1v56/magic/slew | 0 | listed | 14.9 |
| median/corner/ff_n40C_1v65/magic/cap | 1 | met | 2.2 |
| median/corner/ff_n40C_1v65/magic/delay | 0 | listed | 21.8 |
| median/corner/ff_n40C_1v65/magic/slew | 0 | listed | 14.3 |
| median/corner/ff_n40C_1v76/magic/cap | 1 | met | 2.0 |
| median/corner/ff_n40C_1v76/magic/delay | 0 | listed | 20.9 |
| median/corner/ff_n40C_1v76/magic/slew | 0 | listed | 13.7 |
| median/corner/ff_n40C_1v95/magic/cap | 1 | met | 1.9 |
| median/corner/ff_n40C_1v95/magic/delay | 0 | listed | 19.6 |
| median/corner/ff_n40C_1v95/magic/slew | 0 | listed | 14.5 |
| median/corner/ss_100C_1v40/magic/cap | 1 | met | 4.5 |
| median/corner/ss_100C_1v40/magic/delay | 0 | listed | 14.0 |
| median/corner/ss_100C_1v40/magic/slew | 0 | listed | 11.8 |
| median/corner/ss_100C_1v60/magic/cap | 1 | met | 4.3 |
| median/corner/ss_100C_1v60/magic/delay | 0 | listed | 13.3 |
| median/corner/ss_100C_1v60/magic/slew | 0 | listed | 10.4 |
| median/corner/ss_n40C_1v35/magic/cap | 1 | met | 3.9 |
| median/corner/ss_n40C_1v35/magic/delay | 0 | listed | 13.2 |
| median/corner/ss_n40C_1v35/magic/slew | 0 | listed | 18.4 |
| median/corner/ss_n40C_1v60/magic/cap | 1 | met | 4.3 |
| median/corner/ss_n40C_1v60/magic/delay | 0 | listed | 11.3 |
| median/corner/ss_n40C_1v60/magic/slew | 1 | met | 9.0 |
| median/corner/tt_025C_1v80/magic/cap | 1 | met | 3.0 |
| median/corner/tt_025C_1v80/magic/delay | 1 | met | 6.7 |
| median/corner/tt_025C_1v80/magic/slew | 1 | met | 7.2 |
| median/corner/tt_100C_1v80/magic/cap | 1 | met | 3.0 |
| median/corner/tt_100C_1v80/magic/delay | 1 | met | 6.1 |
| median/corner/tt_100C_1v80/magic/slew | 1 | met | 6.4 |
| path/corner/ss_n40C_1v60/rise | 1 | met | 4.1 |
| path/corner/ss_n40C_1v60/fall | 1 | met | 4.5 |
| path/corner/ff_n40C_1v95/rise | 1 | met | 4.4 |
| path/corner/ff_n40C_1v95/fall | 1 | met | 5.1 |
