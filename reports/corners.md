# Every corner: sky130_fd_sc_hd at its shipped PVT corners and beyond

Measured before gate (a) decided what is written (lib/docap/checks/qualify.tcl): every characterised cell was written then, and the medians below are over all of them; the "listed" rows of the table at the end were GAPS.md rows, which an accuracy gate no longer has. What each corner's library now holds: reports/qualified.md.

Models: the discrete set (/opt/pdk/sky130A/libs.tech/ngspice/sky130.lib.spice, reports/models.md); grid: the kit's at every other point (`-grid sample`: 9 of its 49 points a table), compared with the kit at those points.

Cells: a2bb2o_1, mux2i_1, fa_1, ebufn_2, nor3_4, xnor2_1, clkinv_8, o311ai_2, nand2_1, buf_1. Each corner characterised from the model library's own
section (tt, ss, ff) at the corner's temperature and supply, with the header, thresholds, grids and
`normalized_driver_waveform` of that corner's shipped Liberty; corners without one (tt_n40C_1v80,
tt_125C_1v80) take them from the nearest shipped corner of their section (nearest supply, then
temperature: tt_025C_1v80 and tt_100C_1v80), said in each file's comment, and are compared with nothing.

Reproduce: `tclsh scripts/corners.tcl -models discrete -grid sample` at commit edd9abf (`./run main -corners all` writes the kit's grid); wall time of this run 7 min 23 s
(all corners, pool of 6).

- spice netlists: 18 corners characterised in one pool, 26 s wall; 0 ngspice runs in this run (0 s CPU), 2242 results taken from the cache, whose runs had cost 5824 s CPU (a cold run's ngspice CPU: 5824 s).
- magic netlists: 18 corners characterised in one pool, 25 s wall; 0 ngspice runs in this run (0 s CPU), 2689 results taken from the cache, whose runs had cost 6862 s CPU (a cold run's ngspice CPU: 6862 s).
- Every library written read by OpenSTA with no warning and mapped by Yosys (tests/cases/adder4.v): 18 spice, 18 magic.

## Against each corner's own shipped tables

Median and 90th percentile of |error| (%), (ours - kit) / kit; gate on every median: 25 % plain, 10 % Magic.

| corner | netlist | cap median | cap p90 | delay median | delay p90 | slew median | slew p90 | gate |
|---|---|---:|---:|---:|---:|---:|---:|---|
| ff_100C_1v65 | spice | 15.5 | 38.0 | 20.3 | 35.1 | 20.3 | 36.2 | pass |
| ff_100C_1v65 | magic | 4.7 | 7.2 | 9.3 | 26.1 | 9.7 | 23.1 | pass |
| ff_100C_1v95 | spice | 15.0 | 37.2 | 21.6 | 40.3 | 21.0 | 36.4 | pass |
| ff_100C_1v95 | magic | 4.5 | 8.0 | 9.6 | 28.8 | 10.6 | 24.7 | miss (GAPS.md) |
| ff_n40C_1v56 | spice | 15.8 | 38.7 | 17.9 | 33.1 | 21.0 | 35.4 | pass |
| ff_n40C_1v56 | magic | 5.1 | 8.6 | 8.3 | 24.3 | 8.4 | 22.2 | pass |
| ff_n40C_1v65 | spice | 15.5 | 38.5 | 18.7 | 34.1 | 20.7 | 35.3 | pass |
| ff_n40C_1v65 | magic | 4.8 | 8.2 | 8.7 | 26.2 | 8.8 | 22.6 | pass |
| ff_n40C_1v76 | spice | 15.7 | 38.4 | 19.4 | 37.1 | 20.2 | 34.9 | pass |
| ff_n40C_1v76 | magic | 4.5 | 8.0 | 8.9 | 27.1 | 9.2 | 23.5 | pass |
| ff_n40C_1v95 | spice | 16.3 | 38.2 | 20.7 | 42.4 | 20.2 | 34.5 | pass |
| ff_n40C_1v95 | magic | 4.1 | 8.1 | 9.2 | 31.1 | 9.4 | 24.7 | pass |
| ss_100C_1v40 | spice | 17.1 | 40.9 | 16.8 | 31.4 | 18.0 | 33.6 | pass |
| ss_100C_1v40 | magic | 4.7 | 7.8 | 7.0 | 14.4 | 9.9 | 16.4 | pass |
| ss_100C_1v60 | spice | 16.6 | 40.2 | 19.2 | 32.1 | 18.9 | 34.9 | pass |
| ss_100C_1v60 | magic | 4.8 | 8.7 | 6.1 | 14.3 | 6.5 | 17.1 | pass |
| ss_n40C_1v28 | spice | 15.6 | 42.6 | 18.0 | 37.5 | 26.1 | 45.0 | miss (GAPS.md) |
| ss_n40C_1v28 | magic | 6.8 | 10.5 | 9.9 | 29.3 | 13.3 | 50.5 | miss (GAPS.md) |
| ss_n40C_1v35 | spice | 15.9 | 42.0 | 16.1 | 34.9 | 22.5 | 37.4 | pass |
| ss_n40C_1v35 | magic | 7.1 | 11.7 | 8.2 | 23.1 | 12.9 | 36.5 | miss (GAPS.md) |
| ss_n40C_1v40 | spice | 16.2 | 41.6 | 16.1 | 33.8 | 21.4 | 36.7 | pass |
| ss_n40C_1v40 | magic | 6.9 | 10.1 | 7.8 | 21.0 | 12.5 | 30.2 | miss (GAPS.md) |
| ss_n40C_1v44 | spice | 16.0 | 41.6 | 17.7 | 34.8 | 22.4 | 37.2 | pass |
| ss_n40C_1v44 | magic | 6.2 | 10.9 | 7.5 | 19.7 | 12.4 | 25.9 | miss (GAPS.md) |
| ss_n40C_1v60 | spice | 16.0 | 40.6 | 17.1 | 33.3 | 20.2 | 37.3 | pass |
| ss_n40C_1v60 | magic | 6.2 | 8.6 | 6.6 | 15.5 | 10.2 | 19.5 | miss (GAPS.md) |
| ss_n40C_1v76 | spice | 15.4 | 40.3 | 21.0 | 34.2 | 24.5 | 38.4 | pass |
| ss_n40C_1v76 | magic | 5.7 | 8.9 | 5.7 | 15.6 | 8.2 | 19.6 | pass |
| tt_025C_1v80 | spice | 15.6 | 38.7 | 23.2 | 35.1 | 23.4 | 37.5 | pass |
| tt_025C_1v80 | magic | 4.5 | 7.6 | 6.1 | 18.1 | 8.5 | 21.7 | pass |
| tt_100C_1v80 | spice | 15.9 | 38.4 | 23.7 | 34.9 | 23.0 | 37.3 | pass |
| tt_100C_1v80 | magic | 4.3 | 7.3 | 6.3 | 18.2 | 8.8 | 21.2 | pass |

Per corner reports: `out/reports/corners/compare_<corner>_<netlist>.md`; histograms: `out/reports/hist_corners/`.

## Derating against tt_025C_1v80 (ours)

Median ratio corner / tt_025C_1v80 per arc kind over the corner's grid points inside the reference's grid
(reference interpolated bilinearly); pin capacitance over every input pin.

### spice netlists

| corner | combinational delay | combinational slew | pin cap | three_state_disable delay | three_state_enable delay | three_state_enable slew |
|---|---:|---:|---:|---:|---:|---:|
| ff_100C_1v65 | 0.783 | 0.944 | 1.006 | 0.957 | 0.782 | 0.966 |
| ff_100C_1v95 | 0.627 | 0.802 | 1.054 | 0.936 | 0.610 | 0.831 |
| ff_n40C_1v56 | 1.024 | 0.958 | 0.930 | 1.002 | 1.181 | 0.973 |
| ff_n40C_1v65 | 0.888 | 0.907 | 0.948 | 0.991 | 1.011 | 0.927 |
| ff_n40C_1v76 | 0.774 | 0.853 | 0.968 | 0.963 | 0.885 | 0.852 |
| ff_n40C_1v95 | 0.653 | 0.727 | 1.001 | 0.970 | 0.722 | 0.733 |
| ss_100C_1v40 | 2.641 | 2.382 | 0.947 | 1.054 | 2.281 | 2.510 |
| ss_100C_1v60 | 1.927 | 1.733 | 0.992 | 0.943 | 1.675 | 1.766 |
| ss_n40C_1v28 | 6.155 | 5.230 | 0.826 | 1.442 | 5.820 | 6.426 |
| ss_n40C_1v35 | 4.117 | 3.864 | 0.853 | 1.249 | 4.009 | 4.199 |
| ss_n40C_1v40 | 3.477 | 3.109 | 0.870 | 1.244 | 3.355 | 3.421 |
| ss_n40C_1v44 | 3.120 | 2.853 | 0.878 | 1.243 | 3.024 | 3.090 |
| ss_n40C_1v60 | 2.091 | 1.776 | 0.926 | 1.038 | 2.034 | 1.970 |
| ss_n40C_1v76 | 1.588 | 1.312 | 0.956 | 1.023 | 1.606 | 1.359 |
| tt_025C_1v80 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 |
| tt_100C_1v80 | 0.970 | 1.060 | 1.027 | 0.991 | 0.911 | 1.073 |
| tt_n40C_1v80 (no shipped table) | 1.042 | 0.938 | 0.976 | 1.006 | 1.089 | 0.935 |
| tt_125C_1v80 (no shipped table) | 0.963 | 1.079 | 1.035 | 0.989 | 0.883 | 1.099 |

### magic netlists

| corner | combinational delay | combinational slew | pin cap | three_state_disable delay | three_state_enable delay | three_state_enable slew |
|---|---:|---:|---:|---:|---:|---:|
| ff_100C_1v65 | 0.784 | 0.922 | 1.010 | 0.976 | 0.782 | 0.944 |
| ff_100C_1v95 | 0.617 | 0.780 | 1.050 | 0.955 | 0.603 | 0.828 |
| ff_n40C_1v56 | 1.011 | 0.951 | 0.948 | 0.995 | 1.175 | 0.980 |
| ff_n40C_1v65 | 0.875 | 0.898 | 0.967 | 0.985 | 1.012 | 0.936 |
| ff_n40C_1v76 | 0.758 | 0.837 | 0.984 | 0.970 | 0.873 | 0.859 |
| ff_n40C_1v95 | 0.640 | 0.714 | 1.009 | 1.001 | 0.725 | 0.700 |
| ss_100C_1v40 | 2.729 | 2.453 | 0.955 | 1.073 | 2.305 | 2.525 |
| ss_100C_1v60 | 1.995 | 1.803 | 0.989 | 0.916 | 1.680 | 1.797 |
| ss_n40C_1v28 | 6.553 | 5.846 | 0.855 | 1.666 | 6.465 | 6.910 |
| ss_n40C_1v35 | 4.180 | 4.174 | 0.881 | 1.297 | 4.310 | 4.434 |
| ss_n40C_1v40 | 3.485 | 3.367 | 0.895 | 1.269 | 3.565 | 3.588 |
| ss_n40C_1v44 | 3.173 | 2.980 | 0.900 | 1.334 | 3.196 | 3.238 |
| ss_n40C_1v60 | 2.115 | 1.880 | 0.942 | 0.821 | 2.102 | 2.030 |
| ss_n40C_1v76 | 1.599 | 1.354 | 0.957 | 1.030 | 1.579 | 1.384 |
| tt_025C_1v80 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 |
| tt_100C_1v80 | 0.968 | 1.057 | 1.020 | 0.999 | 0.913 | 1.067 |
| tt_n40C_1v80 (no shipped table) | 1.037 | 0.946 | 0.982 | 1.007 | 1.088 | 0.940 |
| tt_125C_1v80 (no shipped table) | 0.961 | 1.075 | 1.027 | 0.999 | 0.885 | 1.091 |

## Temperature dependence

Median ratio against the coldest corner of each section and supply; "falling" is temperature inversion
(delay shorter when hot).

### spice netlists

| section, supply | temperatures (C) | kind | ratios | trend |
|---|---|---|---|---|
| ff, 1.65 V | -40, 100 | combinational delay | 1.000, 0.878 | falling (inversion) |
| ff, 1.65 V | -40, 100 | combinational slew | 1.000, 1.067 | rising |
| ff, 1.65 V | -40, 100 | three_state_disable delay | 1.000, 0.987 | falling (inversion) |
| ff, 1.65 V | -40, 100 | three_state_enable delay | 1.000, 0.762 | falling (inversion) |
| ff, 1.65 V | -40, 100 | three_state_enable slew | 1.000, 1.081 | rising |
| ff, 1.95 V | -40, 100 | combinational delay | 1.000, 0.971 | falling (inversion) |
| ff, 1.95 V | -40, 100 | combinational slew | 1.000, 1.084 | rising |
| ff, 1.95 V | -40, 100 | three_state_disable delay | 1.000, 1.043 | rising |
| ff, 1.95 V | -40, 100 | three_state_enable delay | 1.000, 0.855 | falling (inversion) |
| ff, 1.95 V | -40, 100 | three_state_enable slew | 1.000, 1.111 | rising |
| ss, 1.40 V | -40, 100 | combinational delay | 1.000, 0.732 | falling (inversion) |
| ss, 1.40 V | -40, 100 | combinational slew | 1.000, 0.916 | falling (inversion) |
| ss, 1.40 V | -40, 100 | three_state_disable delay | 1.000, 0.797 | falling (inversion) |
| ss, 1.40 V | -40, 100 | three_state_enable delay | 1.000, 0.611 | falling (inversion) |
| ss, 1.40 V | -40, 100 | three_state_enable slew | 1.000, 1.011 | rising |
| ss, 1.60 V | -40, 100 | combinational delay | 1.000, 0.864 | falling (inversion) |
| ss, 1.60 V | -40, 100 | combinational slew | 1.000, 1.099 | rising |
| ss, 1.60 V | -40, 100 | three_state_disable delay | 1.000, 0.953 | falling (inversion) |
| ss, 1.60 V | -40, 100 | three_state_enable delay | 1.000, 0.713 | falling (inversion) |
| ss, 1.60 V | -40, 100 | three_state_enable slew | 1.000, 1.189 | rising |
| tt, 1.80 V | -40, 25, 100, 125 | combinational delay | 1.000, 0.961, 0.934, 0.928 | falling (inversion) |
| tt, 1.80 V | -40, 25, 100, 125 | combinational slew | 1.000, 1.066, 1.124, 1.142 | rising |
| tt, 1.80 V | -40, 25, 100, 125 | three_state_disable delay | 1.000, 1.000, 0.983, 0.980 | mixed |
| tt, 1.80 V | -40, 25, 100, 125 | three_state_enable delay | 1.000, 0.917, 0.835, 0.809 | falling (inversion) |
| tt, 1.80 V | -40, 25, 100, 125 | three_state_enable slew | 1.000, 1.077, 1.141, 1.169 | rising |

### magic netlists

| section, supply | temperatures (C) | kind | ratios | trend |
|---|---|---|---|---|
| ff, 1.65 V | -40, 100 | combinational delay | 1.000, 0.876 | falling (inversion) |
| ff, 1.65 V | -40, 100 | combinational slew | 1.000, 1.068 | rising |
| ff, 1.65 V | -40, 100 | three_state_disable delay | 1.000, 0.991 | falling (inversion) |
| ff, 1.65 V | -40, 100 | three_state_enable delay | 1.000, 0.764 | falling (inversion) |
| ff, 1.65 V | -40, 100 | three_state_enable slew | 1.000, 1.059 | rising |
| ff, 1.95 V | -40, 100 | combinational delay | 1.000, 0.963 | falling (inversion) |
| ff, 1.95 V | -40, 100 | combinational slew | 1.000, 1.078 | rising |
| ff, 1.95 V | -40, 100 | three_state_disable delay | 1.000, 1.071 | rising |
| ff, 1.95 V | -40, 100 | three_state_enable delay | 1.000, 0.858 | falling (inversion) |
| ff, 1.95 V | -40, 100 | three_state_enable slew | 1.000, 1.100 | rising |
| ss, 1.40 V | -40, 100 | combinational delay | 1.000, 0.733 | falling (inversion) |
| ss, 1.40 V | -40, 100 | combinational slew | 1.000, 0.858 | falling (inversion) |
| ss, 1.40 V | -40, 100 | three_state_disable delay | 1.000, 0.834 | falling (inversion) |
| ss, 1.40 V | -40, 100 | three_state_enable delay | 1.000, 0.644 | falling (inversion) |
| ss, 1.40 V | -40, 100 | three_state_enable slew | 1.000, 0.973 | falling (inversion) |
| ss, 1.60 V | -40, 100 | combinational delay | 1.000, 0.867 | falling (inversion) |
| ss, 1.60 V | -40, 100 | combinational slew | 1.000, 1.074 | rising |
| ss, 1.60 V | -40, 100 | three_state_disable delay | 1.000, 0.964 | falling (inversion) |
| ss, 1.60 V | -40, 100 | three_state_enable delay | 1.000, 0.717 | falling (inversion) |
| ss, 1.60 V | -40, 100 | three_state_enable slew | 1.000, 1.138 | rising |
| tt, 1.80 V | -40, 25, 100, 125 | combinational delay | 1.000, 0.965, 0.935, 0.927 | falling (inversion) |
| tt, 1.80 V | -40, 25, 100, 125 | combinational slew | 1.000, 1.057, 1.117, 1.139 | rising |
| tt, 1.80 V | -40, 25, 100, 125 | three_state_disable delay | 1.000, 0.996, 0.993, 0.991 | falling (inversion) |
| tt, 1.80 V | -40, 25, 100, 125 | three_state_enable delay | 1.000, 0.919, 0.839, 0.814 | falling (inversion) |
| tt, 1.80 V | -40, 25, 100, 125 | three_state_enable slew | 1.000, 1.064, 1.150, 1.176 | rising |

## Path at every corner: OpenSTA, define_corners

`tests/cases/path5s.v` a -> z, input transition 0.05 ns, load 5 fF; one OpenSTA run per set of
libraries (templates/sta_corners.tcl), max arrival (ns) and its ratio to tt_025C_1v80.

| corner | spice max (ns) | spice / tt_025C_1v80 | magic max (ns) | magic / tt_025C_1v80 | kit max (ns) | kit / tt_025C_1v80 |
|---|---:|---:|---:|---:|---:|---:|
| ff_100C_1v65 | 0.3842 | 0.781 | 0.5033 | 0.780 | 0.5539 | 0.795 |
| ff_100C_1v95 | 0.2935 | 0.596 | 0.3814 | 0.591 | 0.4270 | 0.613 |
| ff_n40C_1v56 | 0.5096 | 1.035 | 0.6689 | 1.037 | 0.7244 | 1.040 |
| ff_n40C_1v65 | 0.4352 | 0.884 | 0.5719 | 0.887 | 0.6250 | 0.897 |
| ff_n40C_1v76 | 0.3702 | 0.752 | 0.4876 | 0.756 | 0.5373 | 0.771 |
| ff_n40C_1v95 | 0.2974 | 0.604 | 0.3909 | 0.606 | 0.4378 | 0.628 |
| ss_100C_1v40 | 1.4244 | 2.894 | 1.8801 | 2.915 | 1.8949 | 2.720 |
| ss_100C_1v60 | 0.9784 | 1.988 | 1.2861 | 1.994 | 1.3122 | 1.883 |
| ss_n40C_1v28 | 4.2135 | 8.561 | 5.6526 | 8.765 | 5.4160 | 7.774 |
| ss_n40C_1v35 | 2.8058 | 5.701 | 3.7886 | 5.875 | 3.6976 | 5.307 |
| ss_n40C_1v40 | 2.2321 | 4.535 | 3.0128 | 4.672 | 2.9778 | 4.274 |
| ss_n40C_1v44 | 1.9192 | 3.899 | 2.5837 | 4.006 | 2.5711 | 3.690 |
| ss_n40C_1v60 | 1.1860 | 2.410 | 1.5694 | 2.434 | 1.6034 | 2.301 |
| ss_n40C_1v76 | 0.8501 | 1.727 | 1.1342 | 1.759 | 1.1569 | 1.661 |
| tt_025C_1v80 | 0.4922 | 1.000 | 0.6449 | 1.000 | 0.6967 | 1.000 |
| tt_100C_1v80 | 0.4786 | 0.972 | 0.6274 | 0.973 | 0.6773 | 0.972 |
| tt_n40C_1v80 | 0.5109 | 1.038 | 0.6699 | 1.039 | - | - |
| tt_125C_1v80 | 0.4755 | 0.966 | 0.6235 | 0.967 | - | - |

## The same path in ngspice (one transistor-level netlist, plain netlists)

OpenSTA with the path's five cells characterised on the kit's grid at these corners. 
Worst |error| of OpenSTA under our corner library against the chain, over the four paths of each launch edge (gate 10 %).

| corner | rising launch | falling launch | edges as reported | SPICE max path (ns) | SPICE / tt_025C_1v80 |
|---|---:|---:|---|---:|---:|
| ss_n40C_1v60 | 4.4 % | 5.0 % | yes | 1.2078 | 2.386 |
| ff_n40C_1v95 | 4.0 % | 4.6 % | yes | 0.3092 | 0.611 |
| tt_025C_1v80 | 4.4 % | 5.0 % | yes | 0.5061 | 1.000 |

## Gated figures (tied to GAPS.md)

| id | met | judged | median or worst (%) |
|---|---|---|---:|
| median/corner/ff_100C_1v65/spice/cap | 1 | met | 15.5 |
| median/corner/ff_100C_1v65/spice/delay | 1 | met | 20.3 |
| median/corner/ff_100C_1v65/spice/slew | 1 | met | 20.3 |
| median/corner/ff_100C_1v95/spice/cap | 1 | met | 15.0 |
| median/corner/ff_100C_1v95/spice/delay | 1 | met | 21.6 |
| median/corner/ff_100C_1v95/spice/slew | 1 | met | 21.0 |
| median/corner/ff_n40C_1v56/spice/cap | 1 | met | 15.8 |
| median/corner/ff_n40C_1v56/spice/delay | 1 | met | 17.9 |
| median/corner/ff_n40C_1v56/spice/slew | 1 | met | 21.0 |
| median/corner/ff_n40C_1v65/spice/cap | 1 | met | 15.5 |
| median/corner/ff_n40C_1v65/spice/delay | 1 | met | 18.7 |
| median/corner/ff_n40C_1v65/spice/slew | 1 | met | 20.7 |
| median/corner/ff_n40C_1v76/spice/cap | 1 | met | 15.7 |
| median/corner/ff_n40C_1v76/spice/delay | 1 | met | 19.4 |
| median/corner/ff_n40C_1v76/spice/slew | 1 | met | 20.2 |
| median/corner/ff_n40C_1v95/spice/cap | 1 | met | 16.3 |
| median/corner/ff_n40C_1v95/spice/delay | 1 | met | 20.7 |
| median/corner/ff_n40C_1v95/spice/slew | 1 | met | 20.2 |
| median/corner/ss_100C_1v40/spice/cap | 1 | met | 17.1 |
| median/corner/ss_100C_1v40/spice/delay | 1 | met | 16.8 |
| median/corner/ss_100C_1v40/spice/slew | 1 | met | 18.0 |
| median/corner/ss_100C_1v60/spice/cap | 1 | met | 16.6 |
| median/corner/ss_100C_1v60/spice/delay | 1 | met | 19.2 |
| median/corner/ss_100C_1v60/spice/slew | 1 | met | 18.9 |
| median/corner/ss_n40C_1v28/spice/cap | 1 | met | 15.6 |
| median/corner/ss_n40C_1v28/spice/delay | 1 | met | 18.0 |
| median/corner/ss_n40C_1v28/spice/slew | 0 | listed | 26.1 |
| median/corner/ss_n40C_1v35/spice/cap | 1 | met | 15.9 |
| median/corner/ss_n40C_1v35/spice/delay | 1 | met | 16.1 |
| median/corner/ss_n40C_1v35/spice/slew | 1 | met | 22.5 |
| median/corner/ss_n40C_1v40/spice/cap | 1 | met | 16.2 |
| median/corner/ss_n40C_1v40/spice/delay | 1 | met | 16.1 |
| median/corner/ss_n40C_1v40/spice/slew | 1 | met | 21.4 |
| median/corner/ss_n40C_1v44/spice/cap | 1 | met | 16.0 |
| median/corner/ss_n40C_1v44/spice/delay | 1 | met | 17.7 |
| median/corner/ss_n40C_1v44/spice/slew | 1 | met | 22.4 |
| median/corner/ss_n40C_1v60/spice/cap | 1 | met | 16.0 |
| median/corner/ss_n40C_1v60/spice/delay | 1 | met | 17.1 |
| median/corner/ss_n40C_1v60/spice/slew | 1 | met | 20.2 |
| median/corner/ss_n40C_1v76/spice/cap | 1 | met | 15.4 |
| median/corner/ss_n40C_1v76/spice/delay | 1 | met | 21.0 |
| median/corner/ss_n40C_1v76/spice/slew | 1 | met | 24.5 |
| median/corner/tt_025C_1v80/spice/cap | 1 | met | 15.6 |
| median/corner/tt_025C_1v80/spice/delay | 1 | met | 23.2 |
| median/corner/tt_025C_1v80/spice/slew | 1 | met | 23.4 |
| median/corner/tt_100C_1v80/spice/cap | 1 | met | 15.9 |
| median/corner/tt_100C_1v80/spice/delay | 1 | met | 23.7 |
| median/corner/tt_100C_1v80/spice/slew | 1 | met | 23.0 |
| median/corner/ff_100C_1v65/magic/cap | 1 | met | 4.7 |
| median/corner/ff_100C_1v65/magic/delay | 1 | met | 9.3 |
| median/corner/ff_100C_1v65/magic/slew | 1 | met | 9.7 |
| median/corner/ff_100C_1v95/magic/cap | 1 | met | 4.5 |
| median/corner/ff_100C_1v95/magic/delay | 1 | met | 9.6 |
| median/corner/ff_100C_1v95/magic/slew | 0 | listed | 10.6 |
| median/corner/ff_n40C_1v56/magic/cap | 1 | met | 5.1 |
| median/corner/ff_n40C_1v56/magic/delay | 1 | met | 8.3 |
| median/corner/ff_n40C_1v56/magic/slew | 1 | met | 8.4 |
| median/corner/ff_n40C_1v65/magic/cap | 1 | met | 4.8 |
| median/corner/ff_n40C_1v65/magic/delay | 1 | met | 8.7 |
| median/corner/ff_n40C_1v65/magic/slew | 1 | met | 8.8 |
| median/corner/ff_n40C_1v76/magic/cap | 1 | met | 4.5 |
| median/corner/ff_n40C_1v76/magic/delay | 1 | met | 8.9 |
| median/corner/ff_n40C_1v76/magic/slew | 1 | met | 9.2 |
| median/corner/ff_n40C_1v95/magic/cap | 1 | met | 4.1 |
| median/corner/ff_n40C_1v95/magic/delay | 1 | met | 9.2 |
| median/corner/ff_n40C_1v95/magic/slew | 1 | met | 9.4 |
| median/corner/ss_100C_1v40/magic/cap | 1 | met | 4.7 |
| median/corner/ss_100C_1v40/magic/delay | 1 | met | 7.0 |
| median/corner/ss_100C_1v40/magic/slew | 1 | met | 9.9 |
| median/corner/ss_100C_1v60/magic/cap | 1 | met | 4.8 |
| median/corner/ss_100C_1v60/magic/delay | 1 | met | 6.1 |
| median/corner/ss_100C_1v60/magic/slew | 1 | met | 6.5 |
| median/corner/ss_n40C_1v28/magic/cap | 1 | met | 6.8 |
| median/corner/ss_n40C_1v28/magic/delay | 1 | met | 9.9 |
| median/corner/ss_n40C_1v28/magic/slew | 0 | listed | 13.3 |
| median/corner/ss_n40C_1v35/magic/cap | 1 | met | 7.1 |
| median/corner/ss_n40C_1v35/magic/delay | 1 | met | 8.2 |
| median/corner/ss_n40C_1v35/magic/slew | 0 | listed | 12.9 |
| median/corner/ss_n40C_1v40/magic/cap | 1 | met | 6.9 |
| median/corner/ss_n40C_1v40/magic/delay | 1 | met | 7.8 |
| median/corner/ss_n40C_1v40/magic/slew | 0 | listed | 12.5 |
| median/corner/ss_n40C_1v44/magic/cap | 1 | met | 6.2 |
| median/corner/ss_n40C_1v44/magic/delay | 1 | met | 7.5 |
| median/corner/ss_n40C_1v44/magic/slew | 0 | listed | 12.4 |
| median/corner/ss_n40C_1v60/magic/cap | 1 | met | 6.2 |
| median/corner/ss_n40C_1v60/magic/delay | 1 | met | 6.6 |
| median/corner/ss_n40C_1v60/magic/slew | 0 | UNLISTED | 10.2 |
| median/corner/ss_n40C_1v76/magic/cap | 1 | met | 5.7 |
| median/corner/ss_n40C_1v76/magic/delay | 1 | met | 5.7 |
| median/corner/ss_n40C_1v76/magic/slew | 1 | met | 8.2 |
| median/corner/tt_025C_1v80/magic/cap | 1 | met | 4.5 |
| median/corner/tt_025C_1v80/magic/delay | 1 | met | 6.1 |
| median/corner/tt_025C_1v80/magic/slew | 1 | met | 8.5 |
| median/corner/tt_100C_1v80/magic/cap | 1 | met | 4.3 |
| median/corner/tt_100C_1v80/magic/delay | 1 | met | 6.3 |
| median/corner/tt_100C_1v80/magic/slew | 1 | met | 8.8 |
| path/corner/ss_n40C_1v60/rise | 1 | met | 4.4 |
| path/corner/ss_n40C_1v60/fall | 1 | met | 5.0 |
| path/corner/ff_n40C_1v95/rise | 1 | met | 4.0 |
| path/corner/ff_n40C_1v95/fall | 1 | met | 4.6 |
