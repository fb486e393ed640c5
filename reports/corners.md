# Every corner: sky130_fd_sc_hd at its shipped PVT corners and beyond

Cells: a2bb2o_1, mux2i_1, fa_1, ebufn_2, nor3_4, xnor2_1, clkinv_8, o311ai_2, nand2_1, buf_1. Each corner characterised from the model library's own
section (tt, ss, ff) at the corner's temperature and supply, with the header, thresholds, grids and
`normalized_driver_waveform` of that corner's shipped Liberty; corners without one (tt_n40C_1v80,
tt_125C_1v80) take them from the nearest shipped corner of their section (nearest supply, then
temperature: tt_025C_1v80 and tt_100C_1v80), said in each file's comment, and are compared with nothing.

**This report covers six corners** (tt_025C_1v80, ss_n40C_1v60, ff_n40C_1v95, tt_100C_1v80 shipped;
tt_n40C_1v80, tt_125C_1v80 without a shipped table): the run of all eighteen on both netlists with
three ngspice processes on the shared machine needs several hours and had not finished when this
report was committed. Reproduce this one:
`DOCAP_JOBS=3 tclsh scripts/corners.tcl -corners "tt_025C_1v80 ss_n40C_1v60 ff_n40C_1v95 tt_n40C_1v80 tt_100C_1v80 tt_125C_1v80"`;
all corners: `./run main -corners all`. Wall time: the run that made these libraries took 101 min 41 s
with a pool of 3 on the shared machine (load 10 to 17 on 8 cores): plain netlists 1614 s wall, 3529 s
ngspice CPU for the 411 runs an earlier interrupted run had not left in the cache; Magic netlists 4414 s
wall, 9367 s CPU for 1659 runs. This report's warm rerun: 55 s, no ngspice run.

- Every library written read by OpenSTA with no warning and mapped by Yosys (tests/cases/adder4.v): 6 spice, 4 magic.


**Corners not written** (characterisation failed; each a GAPS.md row `written/corner/<corner>/<netlist>`):

- ff_n40C_1v95, magic netlists: docap: leakage of sky130_fd_sc_hd__mux2i_1: ngspice found no operating point in deck out/cache/4a/4acfb66c966cf52a7d988c97afcf62bfb356fe0e715a85f19198bec7ca2cd362/deck.sp: Warning: source stepping failed
- tt_n40C_1v80, magic netlists: docap: leakage of sky130_fd_sc_hd__a2bb2o_1: ngspice found no operating point in deck out/cache/65/65bb2bc342dc7fa9c2f30c51b5fcd6ce5d4a3ba697ba0db719a75021ccb6e754/deck.sp: Warning: source stepping failed

## Against each corner's own shipped tables

Median and 90th percentile of |error| (%), (ours - kit) / kit; gate on every median: 25 % plain, 10 % Magic.

| corner | netlist | cap median | cap p90 | delay median | delay p90 | slew median | slew p90 | gate |
|---|---|---:|---:|---:|---:|---:|---:|---|
| ff_n40C_1v95 | spice | 18.9 | 41.1 | 12.2 | 34.8 | 12.9 | 28.8 | pass |
| ss_n40C_1v60 | spice | 24.6 | 42.4 | 24.8 | 43.4 | 21.3 | 43.0 | pass |
| ss_n40C_1v60 | magic | 4.3 | 8.0 | 11.1 | 24.8 | 9.2 | 23.9 | miss (GAPS.md) |
| tt_025C_1v80 | spice | 22.5 | 41.5 | 16.7 | 30.6 | 13.7 | 31.7 | pass |
| tt_025C_1v80 | magic | 3.0 | 6.6 | 6.8 | 14.9 | 7.8 | 16.2 | pass |
| tt_100C_1v80 | spice | 21.8 | 41.2 | 17.6 | 31.1 | 14.0 | 32.1 | pass |
| tt_100C_1v80 | magic | 3.0 | 6.5 | 6.1 | 13.6 | 6.9 | 14.6 | pass |

Per corner reports: `out/reports/corners/compare_<corner>_<netlist>.md`; histograms: `out/reports/hist_corners/`.

## Derating against tt_025C_1v80 (ours)

Median ratio corner / tt_025C_1v80 per arc kind over the corner's grid points inside the reference's grid
(reference interpolated bilinearly); pin capacitance over every input pin.

### spice netlists

| corner | combinational delay | combinational slew | pin cap | three_state_disable delay | three_state_enable delay | three_state_enable slew |
|---|---:|---:|---:|---:|---:|---:|
| tt_025C_1v80 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 |
| ss_n40C_1v60 | 1.750 | 1.401 | 0.904 | 1.005 | 1.785 | 1.379 |
| ff_n40C_1v95 | 0.735 | 0.829 | 1.035 | 1.022 | 0.800 | 0.804 |
| tt_n40C_1v80 (no shipped table) | 1.050 | 0.940 | 0.973 | 0.997 | 1.107 | 0.924 |
| tt_100C_1v80 | 0.960 | 1.051 | 1.031 | 1.002 | 0.908 | 1.085 |
| tt_125C_1v80 (no shipped table) | 0.951 | 1.068 | 1.041 | 1.001 | 0.882 | 1.116 |

### magic netlists

| corner | combinational delay | combinational slew | pin cap | three_state_disable delay | three_state_enable delay | three_state_enable slew |
|---|---:|---:|---:|---:|---:|---:|
| tt_025C_1v80 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 |
| ss_n40C_1v60 | 1.757 | 1.496 | 0.926 | 1.008 | 1.794 | 1.409 |
| tt_100C_1v80 | 0.960 | 1.048 | 1.025 | 1.006 | 0.914 | 1.086 |
| tt_125C_1v80 (no shipped table) | 0.949 | 1.064 | 1.033 | 1.007 | 0.889 | 1.121 |

## Temperature dependence

Median ratio against the coldest corner of each section and supply; "falling" is temperature inversion
(delay shorter when hot).

### spice netlists

| section, supply | temperatures (C) | kind | ratios | trend |
|---|---|---|---|---|
| tt, 1.80 V | -40, 25, 100, 125 | combinational delay | 1.000, 0.953, 0.914, 0.904 | falling (inversion) |
| tt, 1.80 V | -40, 25, 100, 125 | combinational slew | 1.000, 1.064, 1.118, 1.134 | rising |
| tt, 1.80 V | -40, 25, 100, 125 | three_state_disable delay | 1.000, 1.003, 0.994, 0.990 | mixed |
| tt, 1.80 V | -40, 25, 100, 125 | three_state_enable delay | 1.000, 0.903, 0.819, 0.796 | falling (inversion) |
| tt, 1.80 V | -40, 25, 100, 125 | three_state_enable slew | 1.000, 1.082, 1.172, 1.204 | rising |

### magic netlists

| section, supply | temperatures (C) | kind | ratios | trend |
|---|---|---|---|---|
| tt, 1.80 V | 25, 100, 125 | combinational delay | 1.000, 0.960, 0.949 | falling (inversion) |
| tt, 1.80 V | 25, 100, 125 | combinational slew | 1.000, 1.048, 1.064 | rising |
| tt, 1.80 V | 25, 100, 125 | three_state_disable delay | 1.000, 1.006, 1.007 | rising |
| tt, 1.80 V | 25, 100, 125 | three_state_enable delay | 1.000, 0.914, 0.889 | falling (inversion) |
| tt, 1.80 V | 25, 100, 125 | three_state_enable slew | 1.000, 1.086, 1.121 | rising |

## Path at every corner: OpenSTA, define_corners

`tests/cases/path5s.v` a -> z, input transition 0.05 ns, load 5 fF; one OpenSTA run per set of
libraries (templates/sta_corners.tcl), max arrival (ns) and its ratio to tt_025C_1v80.

| corner | spice max (ns) | spice / tt_025C_1v80 | magic max (ns) | magic / tt_025C_1v80 | kit max (ns) | kit / tt_025C_1v80 |
|---|---:|---:|---:|---:|---:|---:|
| tt_025C_1v80 | 0.5441 | 1.000 | 0.7316 | 1.000 | 0.6967 | 1.000 |
| ss_n40C_1v60 | 1.0104 | 1.857 | 1.3722 | 1.876 | 1.6034 | 2.301 |
| ff_n40C_1v95 | 0.4021 | 0.739 | - | - | 0.4378 | 0.628 |
| tt_n40C_1v80 | 0.5680 | 1.044 | - | - | - | - |
| tt_100C_1v80 | 0.5275 | 0.969 | 0.7105 | 0.971 | 0.6773 | 0.972 |
| tt_125C_1v80 | 0.5252 | 0.965 | 0.7043 | 0.963 | - | - |

## The same path in ngspice (one transistor-level netlist, plain netlists)

Worst |error| of OpenSTA under our corner library against the chain, over the four paths of each launch edge (gate 10 %).

| corner | rising launch | falling launch | edges as reported | SPICE max path (ns) | SPICE / tt_025C_1v80 |
|---|---:|---:|---|---:|---:|
| ss_n40C_1v60 | 2.6 % | 9.5 % | yes | 0.9961 | 1.850 |
| ff_n40C_1v95 | 4.6 % | 9.1 % | yes | 0.4029 | 0.748 |
| tt_025C_1v80 | 2.5 % | 7.9 % | yes | 0.5386 | 1.000 |

## Gated figures (tied to GAPS.md)

| id | met | judged | median or worst (%) |
|---|---|---|---:|
| written/corner/ff_n40C_1v95/magic | 0 | listed | - |
| written/corner/tt_n40C_1v80/magic | 0 | listed | - |
| median/corner/tt_025C_1v80/spice/cap | 1 | met | 22.5 |
| median/corner/tt_025C_1v80/spice/delay | 1 | met | 16.7 |
| median/corner/tt_025C_1v80/spice/slew | 1 | met | 13.7 |
| median/corner/ss_n40C_1v60/spice/cap | 1 | met | 24.6 |
| median/corner/ss_n40C_1v60/spice/delay | 1 | met | 24.8 |
| median/corner/ss_n40C_1v60/spice/slew | 1 | met | 21.3 |
| median/corner/ff_n40C_1v95/spice/cap | 1 | met | 18.9 |
| median/corner/ff_n40C_1v95/spice/delay | 1 | met | 12.2 |
| median/corner/ff_n40C_1v95/spice/slew | 1 | met | 12.9 |
| median/corner/tt_100C_1v80/spice/cap | 1 | met | 21.8 |
| median/corner/tt_100C_1v80/spice/delay | 1 | met | 17.6 |
| median/corner/tt_100C_1v80/spice/slew | 1 | met | 14.0 |
| median/corner/tt_025C_1v80/magic/cap | 1 | met | 3.0 |
| median/corner/tt_025C_1v80/magic/delay | 1 | met | 6.8 |
| median/corner/tt_025C_1v80/magic/slew | 1 | met | 7.8 |
| median/corner/ss_n40C_1v60/magic/cap | 1 | met | 4.3 |
| median/corner/ss_n40C_1v60/magic/delay | 0 | listed | 11.1 |
| median/corner/ss_n40C_1v60/magic/slew | 1 | met | 9.2 |
| median/corner/tt_100C_1v80/magic/cap | 1 | met | 3.0 |
| median/corner/tt_100C_1v80/magic/delay | 1 | met | 6.1 |
| median/corner/tt_100C_1v80/magic/slew | 1 | met | 6.9 |
| path/corner/ss_n40C_1v60/rise | 1 | met | 2.6 |
| path/corner/ss_n40C_1v60/fall | 1 | met | 9.5 |
| path/corner/ff_n40C_1v95/rise | 1 | met | 4.6 |
| path/corner/ff_n40C_1v95/fall | 1 | met | 9.1 |
