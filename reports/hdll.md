# sky130_fd_sc_hdll beside its hd twins

Models: the discrete set (/opt/pdk/sky130A/libs.tech/ngspice/sky130.lib.spice, reports/models.md); grid: the kits' at every other point (`-grid sample`: 9 of 49 points a table), compared with the kits there; the twins' reference points below are the sample's smallest, middle and largest.

Reproduce: `tclsh scripts/hdll.tcl -models discrete -grid sample` at commit 6770d0b (22 s for this run,  pool 2). Every value of ours is an ngspice run of docap; the kits' Liberty values are the reference only. hdll's views on this machine:

- found netlist: /opt/pdk/sky130_fd_sc_hdll/cdl/sky130_fd_sc_hdll.cdl (translated: <cache>/cdl/5063d8273c4f7039/sky130_fd_sc_hdll.spice)
- found liberty: /opt/pdk/sky130_fd_sc_hdll/nldm
- found gds: /opt/pdk/sky130_fd_sc_hdll/gds/sky130_fd_sc_hdll.gds
- found lef: /opt/pdk/sky130_fd_sc_hdll/lef/sky130_fd_sc_hdll_merged.lef
- found verilog: /opt/pdk/sky130_fd_sc_hdll/verilog/sky130_fd_sc_hdll.v
- missing spice (looked for /opt/pdk/sky130_fd_sc_hdll/spice/sky130_fd_sc_hdll.spice)
- missing mag (looked for /opt/pdk/sky130_fd_sc_hdll/mag)

hdll ships no `normalized_driver_waveform` (its header names `driver_model : snps_predriver`):
the input is the linear ramp of its own header (20–80 % thresholds, `slew_derate_from_library`
0.75: rail to rail in 1.25 × the table slew; hd's shipped waveform is the same construction with
derate 1). The hdll kit writes only state-dependent timing groups (`when`): our plain group (the
worst over the sensitising vectors) is compared with the entry-wise worst of the kit's groups of
the same pin, sense and type (`lib/docap/checks/compare_when.tcl`).

Plain netlist: the CDL's M devices as the kit's model subcircuits, W/L/m kept (m expanded into
instances), nf=1, no sa/sb/sd (as the hd plain netlists and Magic's extraction), ad/as/pd/ps 0
(`lib/docap/kit/cdl.tcl`). Magic: the cell read from the GDS, its labels made ports, extracted with
hd's settings and checked against the CDL (ports, devices).

## At a glance

At tt_025C_1v80, Magic netlists, the 8 twins: hdll cells take 1.08-1.33 x the area of their hd twins (LEF); their input pins 0.99-1.04 x the capacitance by our runs, 1.01-1.02 x by the kits' tables; the five-cell path (same input slew and load, OpenSTA under our Liberty) is 1.126 x as slow under hdll. The delay and transition ratios below are taken at each library's own grid points (hdll's largest load is smaller than hd's on most arcs), ours against the kits' at the same points.


## Mission cells without a twin

- **fa_1**: none in hdll (`docap: unknown cell "fa_1" in sky130_fd_sc_hdll; near names: tap_1, buf_1, fill_1, inv_1, o21a_1, o22a_1`). Nearest: xor3_1 (its SUM function A⊕B⊕CIN); hdll has no majority or adder cell for COUT (nearest: a21o/o21a pairs).
- **o311ai_2**: none in hdll (`docap: unknown cell "o311ai_2" in sky130_fd_sc_hdll; near names: o211ai_2, o31ai_2, o211a_2, o211ai_1, o211ai_4, o21ai_2`). Nearest: o31ai_2 (!((A1|A2|A3)&B1), one AND input fewer) and o211ai_2 (!((A1|A2)&B1&C1)).

## Gates against the hdll kit's tables (median |error|, spice view)

| corner | netlist | class | median | gate | result |
|---|---|---|---:|---:|---|
| tt_025C_1v80 | spice | cap | 17.7 % | 25.0 % | met |
| tt_025C_1v80 | spice | delay | 23.7 % | 25.0 % | met |
| tt_025C_1v80 | spice | slew | 24.8 % | 25.0 % | met |
| tt_025C_1v80 | magic | cap | 4.1 % | 10.0 % | met |
| tt_025C_1v80 | magic | delay | 5.1 % | 10.0 % | met |
| tt_025C_1v80 | magic | slew | 8.1 % | 10.0 % | met |
| ss_n40C_1v44 | spice | cap | 17.0 % | 25.0 % | met |
| ss_n40C_1v44 | spice | delay | 17.2 % | 25.0 % | met |
| ss_n40C_1v44 | spice | slew | 21.1 % | 25.0 % | met |
| ss_n40C_1v44 | magic | cap | 5.7 % | 10.0 % | met |
| ss_n40C_1v44 | magic | delay | 7.9 % | 10.0 % | met |
| ss_n40C_1v44 | magic | slew | 12.3 % | 10.0 % | missed, listed in GAPS.md |
| ff_100C_1v95 | spice | cap | 16.1 % | 25.0 % | met |
| ff_100C_1v95 | spice | delay | 24.0 % | 25.0 % | met |
| ff_100C_1v95 | spice | slew | 24.1 % | 25.0 % | met |
| ff_100C_1v95 | magic | cap | 3.8 % | 10.0 % | met |
| ff_100C_1v95 | magic | delay | 7.1 % | 10.0 % | met |
| ff_100C_1v95 | magic | slew | 9.2 % | 10.0 % | met |

## OpenSTA and Yosys

Every hdll Liberty written above read by OpenSTA with no warning and mapped by Yosys (tests/cases/adder4.v, cells in the mapped design):

| corner | netlist | library | OpenSTA | Yosys cells |
|---|---|---|---|---:|
| tt_025C_1v80 | spice | docap_sky130_fd_sc_hdll__tt_025C_1v80_spice.lib | read | 28 |
| tt_025C_1v80 | magic | docap_sky130_fd_sc_hdll__tt_025C_1v80_spice_magic.lib | read | 28 |
| ss_n40C_1v44 | spice | docap_sky130_fd_sc_hdll__ss_n40C_1v44_spice.lib | read | 28 |
| ss_n40C_1v44 | magic | docap_sky130_fd_sc_hdll__ss_n40C_1v44_spice_magic.lib | read | 28 |
| ff_100C_1v95 | spice | docap_sky130_fd_sc_hdll__ff_100C_1v95_spice.lib | read | 28 |
| ff_100C_1v95 | magic | docap_sky130_fd_sc_hdll__ff_100C_1v95_spice_magic.lib | read | 28 |

## The five-cell path under hd and hdll

OpenSTA, a → z of `tests/cases/path5s.v` (hd) and `tests/cases/path5s_hdll.v` (the same five cells of hdll: all have twins, none substituted), input transition 0.05 ns, load 5 fF, under our Liberty of each library.

| corner | netlist | hd max (ns) | hd min (ns) | hdll max (ns) | hdll min (ns) | hdll/hd max |
|---|---|---:|---:|---:|---:|---:|
| tt_025C_1v80 | spice | 0.4922 | 0.3786 | 0.5430 | 0.4051 | 1.103 |
| tt_025C_1v80 | magic | 0.6449 | 0.4920 | 0.7261 | 0.5465 | 1.126 |
| ss_n40C_1v44 | spice | 1.9192 | 1.1989 | 1.9815 | 1.1786 | 1.032 |
| ss_n40C_1v44 | magic | 2.5837 | 1.6627 | 2.6642 | 1.6613 | 1.031 |
| ff_100C_1v95 | spice | 0.2935 | 0.2389 | 0.3358 | 0.2652 | 1.144 |
| ff_100C_1v95 | magic | 0.3814 | 0.3048 | 0.4375 | 0.3408 | 1.147 |

## Twins at tt_025C_1v80, plain netlists

Ratios are hdll/hd. Delay and transition ratios: median over the three reference points of the rise and fall tables. Points: smallest, middle and largest index of each library's own grid for the arc (the grids of the two kits differ; each point is named in the detail tables, given for the first corner only).

| twin | arc | area hd / hdll (µm²) | area ratio | cap ratio ours | cap ratio kits | delay ratio ours (median of 6) | delay ratio kits | transition ratio ours | transition ratio kits |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|
| a2bb2o_1 | A1_N→X (negative_unate) | 10.01 / 11.26 | 1.125 | 1.010 | 1.009 | 0.999 | 1.032 | 1.241 | 1.28 |
| mux2i_1 | S→Y (negative_unate) | 10.01 / 11.26 | 1.125 | 1.005 | 1.015 | 0.891 | 0.909 | 1.19 | 1.224 |
| ebufn_2 | A→Z (positive_unate) | 11.26 / 12.51 | 1.111 | 1.008 | 1.017 | 0.942 | 0.967 | 1.242 | 1.274 |
| nor3_4 | A→Y (negative_unate) | 16.27 / 17.52 | 1.077 | 1.008 | 1.016 | 0.852 | 0.889 | 1.145 | 1.225 |
| xnor2_1 | A→Y (negative_unate) | 8.758 / 10.01 | 1.143 | 1.016 | 1.022 | 0.892 | 0.914 | 1.19 | 1.239 |
| clkinv_8 | A→Y (negative_unate) | 16.27 / 17.52 | 1.077 | 1.011 | 1.022 | 0.855 | 0.875 | 1.036 | 1.083 |
| nand2_1 | A→Y (negative_unate) | 3.754 / 5.005 | 1.333 | 1.007 | 1.013 | 0.845 | 0.858 | 1.143 | 1.174 |
| buf_1 | A→X (positive_unate) | 3.754 / 5.005 | 1.333 | 1.003 | 1.009 | 0.916 | 0.939 | 1.178 | 1.222 |


### a2bb2o_1: A1_N → X (negative_unate)

Area (LEF): hd 10.01 µm², hdll 11.26 µm² (hdll/hd 1.125).

| quantity | point: hd (slew ns, load pf) | point: hdll | hd ours | hd kit | hdll ours | hdll kit | hdll/hd ours | hdll/hd kit |
|---|---|---|---:|---:|---:|---:|---:|---:|
| A1_N capacitance (pf) | — | — | 0.001062 | 0.001383 | 0.001072 | 0.001396 | 1.010 | 1.009 |
| cell_rise (ns), smallest | 0.02305, 0.001305 | 0.02305, 0.001226 | 0.1572 | 0.2266 | 0.1668 | 0.2473 | 1.061 | 1.091 |
| cell_rise (ns), middle | 0.1225, 0.008899 | 0.1225, 0.007365 | 0.2496 | 0.3195 | 0.2454 | 0.3255 | 0.983 | 1.019 |
| cell_rise (ns), largest | 0.6507, 0.06067 | 0.6507, 0.04426 | 0.7482 | 0.8356 | 0.6519 | 0.7392 | 0.871 | 0.885 |
| cell_fall (ns), smallest | 0.02305, 0.001305 | 0.02305, 0.001226 | 0.1823 | 0.2539 | 0.194 | 0.2797 | 1.064 | 1.101 |
| cell_fall (ns), middle | 0.1225, 0.008899 | 0.1225, 0.007365 | 0.2487 | 0.3339 | 0.2524 | 0.3488 | 1.015 | 1.045 |
| cell_fall (ns), largest | 0.6507, 0.06067 | 0.6507, 0.04426 | 0.4412 | 0.5835 | 0.4092 | 0.5524 | 0.927 | 0.947 |
| rise_transition (ns), smallest | 0.02305, 0.001305 | 0.02305, 0.001226 | 0.02133 | 0.03185 | 0.02954 | 0.0455 | 1.385 | 1.429 |
| rise_transition (ns), middle | 0.1225, 0.008899 | 0.1225, 0.007365 | 0.08883 | 0.09881 | 0.1095 | 0.1238 | 1.233 | 1.253 |
| rise_transition (ns), largest | 0.6507, 0.06067 | 0.6507, 0.04426 | 0.5676 | 0.5813 | 0.6086 | 0.6199 | 1.072 | 1.066 |
| fall_transition (ns), smallest | 0.02305, 0.001305 | 0.02305, 0.001226 | 0.02871 | 0.04245 | 0.0401 | 0.06361 | 1.397 | 1.498 |
| fall_transition (ns), middle | 0.1225, 0.008899 | 0.1225, 0.007365 | 0.05912 | 0.08109 | 0.07383 | 0.1059 | 1.249 | 1.306 |
| fall_transition (ns), largest | 0.6507, 0.06067 | 0.6507, 0.04426 | 0.2373 | 0.294 | 0.2422 | 0.3085 | 1.021 | 1.050 |

### mux2i_1: S → Y (negative_unate)

Area (LEF): hd 10.01 µm², hdll 11.26 µm² (hdll/hd 1.125).

| quantity | point: hd (slew ns, load pf) | point: hdll | hd ours | hd kit | hdll ours | hdll kit | hdll/hd ours | hdll/hd kit |
|---|---|---|---:|---:|---:|---:|---:|---:|
| S capacitance (pf) | — | — | 0.004081 | 0.004653 | 0.0041 | 0.004722 | 1.005 | 1.015 |
| cell_rise (ns), smallest | 0.02305, 0.001136 | 0.02305, 0.00106 | 0.07952 | 0.1028 | 0.08522 | 0.1111 | 1.072 | 1.081 |
| cell_rise (ns), middle | 0.1225, 0.00586 | 0.1225, 0.004761 | 0.1864 | 0.2114 | 0.1765 | 0.2035 | 0.947 | 0.963 |
| cell_rise (ns), largest | 0.6507, 0.03023 | 0.6507, 0.02139 | 0.7299 | 0.7474 | 0.5959 | 0.6184 | 0.816 | 0.827 |
| cell_fall (ns), smallest | 0.02305, 0.001136 | 0.02305, 0.00106 | 0.03139 | 0.04695 | 0.02954 | 0.04511 | 0.941 | 0.961 |
| cell_fall (ns), middle | 0.1225, 0.00586 | 0.1225, 0.004761 | 0.08307 | 0.1057 | 0.06986 | 0.09069 | 0.841 | 0.858 |
| cell_fall (ns), largest | 0.6507, 0.03023 | 0.6507, 0.02139 | 0.3359 | 0.3945 | 0.2514 | 0.2974 | 0.748 | 0.754 |
| rise_transition (ns), smallest | 0.02305, 0.001136 | 0.02305, 0.00106 | 0.05796 | 0.0786 | 0.08528 | 0.1154 | 1.471 | 1.469 |
| rise_transition (ns), middle | 0.1225, 0.00586 | 0.1225, 0.004761 | 0.1464 | 0.1712 | 0.1884 | 0.2224 | 1.287 | 1.299 |
| rise_transition (ns), largest | 0.6507, 0.03023 | 0.6507, 0.02139 | 0.6075 | 0.6484 | 0.6534 | 0.6981 | 1.076 | 1.077 |
| fall_transition (ns), smallest | 0.02305, 0.001136 | 0.02305, 0.00106 | 0.01842 | 0.03256 | 0.02418 | 0.04312 | 1.313 | 1.324 |
| fall_transition (ns), middle | 0.1225, 0.00586 | 0.1225, 0.004761 | 0.05334 | 0.07279 | 0.05831 | 0.08361 | 1.093 | 1.149 |
| fall_transition (ns), largest | 0.6507, 0.03023 | 0.6507, 0.02139 | 0.254 | 0.3055 | 0.2471 | 0.2998 | 0.973 | 0.981 |

### ebufn_2: A → Z (positive_unate)

Area (LEF): hd 11.26 µm², hdll 12.51 µm² (hdll/hd 1.111).

| quantity | point: hd (slew ns, load pf) | point: hdll | hd ours | hd kit | hdll ours | hdll kit | hdll/hd ours | hdll/hd kit |
|---|---|---|---:|---:|---:|---:|---:|---:|
| A capacitance (pf) | — | — | 0.001321 | 0.001818 | 0.001332 | 0.001848 | 1.008 | 1.017 |
| cell_rise (ns), smallest | 0.02305, 0.001256 | 0.02305, 0.001177 | 0.06868 | 0.1002 | 0.06992 | 0.1062 | 1.018 | 1.060 |
| cell_rise (ns), middle | 0.1225, 0.007919 | 0.1225, 0.006525 | 0.1543 | 0.1976 | 0.1435 | 0.1886 | 0.930 | 0.955 |
| cell_rise (ns), largest | 0.6507, 0.04995 | 0.6507, 0.03617 | 0.5326 | 0.6591 | 0.4509 | 0.5628 | 0.847 | 0.854 |
| cell_fall (ns), smallest | 0.02305, 0.001256 | 0.02305, 0.001177 | 0.0855 | 0.112 | 0.09238 | 0.1238 | 1.080 | 1.105 |
| cell_fall (ns), middle | 0.1225, 0.007919 | 0.1225, 0.006525 | 0.1557 | 0.1852 | 0.1484 | 0.1815 | 0.953 | 0.980 |
| cell_fall (ns), largest | 0.6507, 0.04995 | 0.6507, 0.03617 | 0.4499 | 0.5047 | 0.3947 | 0.4466 | 0.877 | 0.885 |
| rise_transition (ns), smallest | 0.02305, 0.001256 | 0.02305, 0.001177 | 0.02913 | 0.04752 | 0.04158 | 0.07027 | 1.428 | 1.479 |
| rise_transition (ns), middle | 0.1225, 0.007919 | 0.1225, 0.006525 | 0.09526 | 0.1267 | 0.119 | 0.1626 | 1.249 | 1.283 |
| rise_transition (ns), largest | 0.6507, 0.04995 | 0.6507, 0.03617 | 0.51 | 0.6174 | 0.5444 | 0.664 | 1.068 | 1.075 |
| fall_transition (ns), smallest | 0.02305, 0.001256 | 0.02305, 0.001177 | 0.01707 | 0.02668 | 0.02424 | 0.03856 | 1.420 | 1.445 |
| fall_transition (ns), middle | 0.1225, 0.007919 | 0.1225, 0.006525 | 0.036 | 0.05196 | 0.04446 | 0.06572 | 1.235 | 1.265 |
| fall_transition (ns), largest | 0.6507, 0.04995 | 0.6507, 0.03617 | 0.1586 | 0.2101 | 0.1581 | 0.2131 | 0.997 | 1.014 |

### nor3_4: A → Y (negative_unate)

Area (LEF): hd 16.27 µm², hdll 17.52 µm² (hdll/hd 1.077).

| quantity | point: hd (slew ns, load pf) | point: hdll | hd ours | hd kit | hdll ours | hdll kit | hdll/hd ours | hdll/hd kit |
|---|---|---|---:|---:|---:|---:|---:|---:|
| A capacitance (pf) | — | — | 0.007961 | 0.008674 | 0.008023 | 0.008814 | 1.008 | 1.016 |
| cell_rise (ns), smallest | 0.02305, 0.001299 | 0.02305, 0.001211 | 0.08557 | 0.1391 | 0.09353 | 0.157 | 1.093 | 1.129 |
| cell_rise (ns), middle | 0.1225, 0.00877 | 0.1225, 0.007104 | 0.1661 | 0.229 | 0.1624 | 0.233 | 0.978 | 1.018 |
| cell_rise (ns), largest | 0.6507, 0.0592 | 0.6507, 0.04168 | 0.6097 | 0.7365 | 0.5137 | 0.6362 | 0.842 | 0.864 |
| cell_fall (ns), smallest | 0.02305, 0.001299 | 0.02305, 0.001211 | 0.01829 | 0.02373 | 0.0157 | 0.02171 | 0.858 | 0.915 |
| cell_fall (ns), middle | 0.1225, 0.00877 | 0.1225, 0.007104 | 0.05225 | 0.06342 | 0.04414 | 0.05459 | 0.845 | 0.861 |
| cell_fall (ns), largest | 0.6507, 0.0592 | 0.6507, 0.04168 | 0.2026 | 0.231 | 0.1549 | 0.1797 | 0.765 | 0.778 |
| rise_transition (ns), smallest | 0.02305, 0.001299 | 0.02305, 0.001211 | 0.0517 | 0.09525 | 0.07759 | 0.1451 | 1.501 | 1.523 |
| rise_transition (ns), middle | 0.1225, 0.00877 | 0.1225, 0.007104 | 0.1046 | 0.1626 | 0.1401 | 0.2243 | 1.339 | 1.379 |
| rise_transition (ns), largest | 0.6507, 0.0592 | 0.6507, 0.04168 | 0.4721 | 0.6253 | 0.5122 | 0.689 | 1.085 | 1.102 |
| fall_transition (ns), smallest | 0.02305, 0.001299 | 0.02305, 0.001211 | 0.009986 | 0.01917 | 0.01204 | 0.02556 | 1.205 | 1.334 |
| fall_transition (ns), middle | 0.1225, 0.00877 | 0.1225, 0.007104 | 0.035 | 0.04685 | 0.03753 | 0.0523 | 1.072 | 1.116 |
| fall_transition (ns), largest | 0.6507, 0.0592 | 0.6507, 0.04168 | 0.1749 | 0.2027 | 0.172 | 0.203 | 0.984 | 1.002 |

### xnor2_1: A → Y (negative_unate)

Area (LEF): hd 8.758 µm², hdll 10.01 µm² (hdll/hd 1.143).

| quantity | point: hd (slew ns, load pf) | point: hdll | hd ours | hd kit | hdll ours | hdll kit | hdll/hd ours | hdll/hd kit |
|---|---|---|---:|---:|---:|---:|---:|---:|
| A capacitance (pf) | — | — | 0.003951 | 0.004508 | 0.004014 | 0.004608 | 1.016 | 1.022 |
| cell_rise (ns), smallest | 0.02305, 0.001138 | 0.02305, 0.001062 | 0.07789 | 0.109 | 0.08348 | 0.1203 | 1.072 | 1.103 |
| cell_rise (ns), middle | 0.1225, 0.005899 | 0.1225, 0.004797 | 0.186 | 0.2226 | 0.176 | 0.2171 | 0.946 | 0.975 |
| cell_rise (ns), largest | 0.6507, 0.03057 | 0.6507, 0.02166 | 0.7342 | 0.8002 | 0.5997 | 0.6628 | 0.817 | 0.828 |
| cell_fall (ns), smallest | 0.02305, 0.001138 | 0.02305, 0.001062 | 0.03209 | 0.04632 | 0.03019 | 0.04451 | 0.941 | 0.961 |
| cell_fall (ns), middle | 0.1225, 0.005899 | 0.1225, 0.004797 | 0.08375 | 0.1038 | 0.07065 | 0.08989 | 0.844 | 0.866 |
| cell_fall (ns), largest | 0.6507, 0.03057 | 0.6507, 0.02166 | 0.3382 | 0.3847 | 0.2533 | 0.2929 | 0.749 | 0.761 |
| rise_transition (ns), smallest | 0.02305, 0.001138 | 0.02305, 0.001062 | 0.05639 | 0.08456 | 0.08283 | 0.1267 | 1.469 | 1.499 |
| rise_transition (ns), middle | 0.1225, 0.005899 | 0.1225, 0.004797 | 0.1454 | 0.1814 | 0.1869 | 0.24 | 1.285 | 1.323 |
| rise_transition (ns), largest | 0.6507, 0.03057 | 0.6507, 0.02166 | 0.6118 | 0.6859 | 0.658 | 0.749 | 1.076 | 1.092 |
| fall_transition (ns), smallest | 0.02305, 0.001138 | 0.02305, 0.001062 | 0.01767 | 0.03042 | 0.02316 | 0.04057 | 1.311 | 1.334 |
| fall_transition (ns), middle | 0.1225, 0.005899 | 0.1225, 0.004797 | 0.05265 | 0.06839 | 0.05762 | 0.07893 | 1.094 | 1.154 |
| fall_transition (ns), largest | 0.6507, 0.03057 | 0.6507, 0.02166 | 0.2546 | 0.2945 | 0.2475 | 0.289 | 0.972 | 0.982 |

### clkinv_8: A → Y (negative_unate)

Area (LEF): hd 16.27 µm², hdll 17.52 µm² (hdll/hd 1.077).

| quantity | point: hd (slew ns, load pf) | point: hdll | hd ours | hd kit | hdll ours | hdll kit | hdll/hd ours | hdll/hd kit |
|---|---|---|---:|---:|---:|---:|---:|---:|
| A capacitance (pf) | — | — | 0.01873 | 0.02021 | 0.01894 | 0.02065 | 1.011 | 1.022 |
| cell_rise (ns), smallest | 0.02305, 0.001873 | 0.02305, 0.001762 | 0.01746 | 0.02469 | 0.01623 | 0.02484 | 0.930 | 1.006 |
| cell_rise (ns), middle | 0.1225, 0.02628 | 0.1225, 0.02189 | 0.07352 | 0.08733 | 0.06468 | 0.07813 | 0.880 | 0.895 |
| cell_rise (ns), largest | 0.6507, 0.3688 | 0.6507, 0.272 | 0.5233 | 0.5872 | 0.4191 | 0.472 | 0.801 | 0.804 |
| cell_fall (ns), smallest | 0.02305, 0.001873 | 0.02305, 0.001762 | 0.01645 | 0.02424 | 0.01502 | 0.02377 | 0.913 | 0.981 |
| cell_fall (ns), middle | 0.1225, 0.02628 | 0.1225, 0.02189 | 0.06218 | 0.07592 | 0.05166 | 0.06489 | 0.831 | 0.855 |
| cell_fall (ns), largest | 0.6507, 0.3688 | 0.6507, 0.272 | 0.4779 | 0.5344 | 0.3577 | 0.4018 | 0.749 | 0.752 |
| rise_transition (ns), smallest | 0.02305, 0.001873 | 0.02305, 0.001762 | 0.007512 | 0.01156 | 0.008419 | 0.01768 | 1.121 | 1.529 |
| rise_transition (ns), middle | 0.1225, 0.02628 | 0.1225, 0.02189 | 0.04197 | 0.05113 | 0.04345 | 0.05605 | 1.035 | 1.096 |
| rise_transition (ns), largest | 0.6507, 0.3688 | 0.6507, 0.272 | 0.3366 | 0.4346 | 0.3465 | 0.4533 | 1.029 | 1.043 |
| fall_transition (ns), smallest | 0.02305, 0.001873 | 0.02305, 0.001762 | 0.00666 | 0.01046 | 0.007207 | 0.01464 | 1.082 | 1.401 |
| fall_transition (ns), middle | 0.1225, 0.02628 | 0.1225, 0.02189 | 0.04211 | 0.0504 | 0.04364 | 0.05392 | 1.036 | 1.070 |
| fall_transition (ns), largest | 0.6507, 0.3688 | 0.6507, 0.272 | 0.3561 | 0.4324 | 0.3521 | 0.4314 | 0.989 | 0.998 |

### nand2_1: A → Y (negative_unate)

Area (LEF): hd 3.754 µm², hdll 5.005 µm² (hdll/hd 1.333).

| quantity | point: hd (slew ns, load pf) | point: hdll | hd ours | hd kit | hdll ours | hdll kit | hdll/hd ours | hdll/hd kit |
|---|---|---|---:|---:|---:|---:|---:|---:|
| A capacitance (pf) | — | — | 0.00192 | 0.002315 | 0.001933 | 0.002344 | 1.007 | 1.013 |
| cell_rise (ns), smallest | 0.02305, 0.001317 | 0.02305, 0.001237 | 0.02994 | 0.03465 | 0.02948 | 0.03606 | 0.984 | 1.041 |
| cell_rise (ns), middle | 0.1225, 0.009128 | 0.1225, 0.007572 | 0.1298 | 0.128 | 0.1135 | 0.1139 | 0.875 | 0.890 |
| cell_rise (ns), largest | 0.6507, 0.06329 | 0.6507, 0.04635 | 0.7423 | 0.701 | 0.5967 | 0.5666 | 0.804 | 0.808 |
| cell_fall (ns), smallest | 0.02305, 0.001317 | 0.02305, 0.001237 | 0.02214 | 0.02893 | 0.02016 | 0.02782 | 0.911 | 0.962 |
| cell_fall (ns), middle | 0.1225, 0.009128 | 0.1225, 0.007572 | 0.09161 | 0.1039 | 0.07467 | 0.08573 | 0.815 | 0.825 |
| cell_fall (ns), largest | 0.6507, 0.06329 | 0.6507, 0.04635 | 0.5196 | 0.5653 | 0.3869 | 0.4213 | 0.745 | 0.745 |
| rise_transition (ns), smallest | 0.02305, 0.001317 | 0.02305, 0.001237 | 0.01994 | 0.02498 | 0.02833 | 0.03812 | 1.421 | 1.526 |
| rise_transition (ns), middle | 0.1225, 0.009128 | 0.1225, 0.007572 | 0.09426 | 0.09636 | 0.1142 | 0.1194 | 1.212 | 1.239 |
| rise_transition (ns), largest | 0.6507, 0.06329 | 0.6507, 0.04635 | 0.6 | 0.5788 | 0.641 | 0.6176 | 1.068 | 1.067 |
| fall_transition (ns), smallest | 0.02305, 0.001317 | 0.02305, 0.001237 | 0.0137 | 0.01984 | 0.01695 | 0.02742 | 1.237 | 1.382 |
| fall_transition (ns), middle | 0.1225, 0.009128 | 0.1225, 0.007572 | 0.06921 | 0.07981 | 0.07437 | 0.08846 | 1.075 | 1.108 |
| fall_transition (ns), largest | 0.6507, 0.06329 | 0.6507, 0.04635 | 0.4253 | 0.4747 | 0.419 | 0.4668 | 0.985 | 0.983 |

### buf_1: A → X (positive_unate)

Area (LEF): hd 3.754 µm², hdll 5.005 µm² (hdll/hd 1.333).

| quantity | point: hd (slew ns, load pf) | point: hdll | hd ours | hd kit | hdll ours | hdll kit | hdll/hd ours | hdll/hd kit |
|---|---|---|---:|---:|---:|---:|---:|---:|
| A capacitance (pf) | — | — | 0.001703 | 0.002103 | 0.001708 | 0.002121 | 1.003 | 1.009 |
| cell_rise (ns), smallest | 0.02305, 0.001263 | 0.02305, 0.001185 | 0.04392 | 0.06035 | 0.04404 | 0.06302 | 1.003 | 1.044 |
| cell_rise (ns), middle | 0.1225, 0.008063 | 0.1225, 0.006655 | 0.1237 | 0.144 | 0.1156 | 0.1364 | 0.934 | 0.948 |
| cell_rise (ns), largest | 0.6507, 0.05146 | 0.6507, 0.03738 | 0.5053 | 0.5344 | 0.4242 | 0.4538 | 0.840 | 0.849 |
| cell_fall (ns), smallest | 0.02305, 0.001263 | 0.02305, 0.001185 | 0.05197 | 0.06929 | 0.05322 | 0.0747 | 1.024 | 1.078 |
| cell_fall (ns), middle | 0.1225, 0.008063 | 0.1225, 0.006655 | 0.1257 | 0.1465 | 0.113 | 0.1364 | 0.898 | 0.931 |
| cell_fall (ns), largest | 0.6507, 0.05146 | 0.6507, 0.03738 | 0.4268 | 0.47 | 0.3579 | 0.4041 | 0.838 | 0.860 |
| rise_transition (ns), smallest | 0.02305, 0.001263 | 0.02305, 0.001185 | 0.021 | 0.02841 | 0.02928 | 0.04147 | 1.394 | 1.460 |
| rise_transition (ns), middle | 0.1225, 0.008063 | 0.1225, 0.006655 | 0.1021 | 0.1055 | 0.1245 | 0.1324 | 1.219 | 1.255 |
| rise_transition (ns), largest | 0.6507, 0.05146 | 0.6507, 0.03738 | 0.6191 | 0.5993 | 0.6595 | 0.6445 | 1.065 | 1.076 |
| fall_transition (ns), smallest | 0.02305, 0.001263 | 0.02305, 0.001185 | 0.01213 | 0.0193 | 0.01624 | 0.02711 | 1.339 | 1.405 |
| fall_transition (ns), middle | 0.1225, 0.008063 | 0.1225, 0.006655 | 0.04346 | 0.05538 | 0.04947 | 0.06588 | 1.138 | 1.190 |
| fall_transition (ns), largest | 0.6507, 0.05146 | 0.6507, 0.03738 | 0.2493 | 0.2944 | 0.2436 | 0.2903 | 0.977 | 0.986 |

## Twins at tt_025C_1v80, Magic netlists

Ratios are hdll/hd. Delay and transition ratios: median over the three reference points of the rise and fall tables. Points: smallest, middle and largest index of each library's own grid for the arc (the grids of the two kits differ; each point is named in the detail tables, given for the first corner only).

| twin | arc | area hd / hdll (µm²) | area ratio | cap ratio ours | cap ratio kits | delay ratio ours (median of 6) | delay ratio kits | transition ratio ours | transition ratio kits |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|
| a2bb2o_1 | A1_N→X (negative_unate) | 10.01 / 11.26 | 1.125 | 1.011 | 1.009 | 1.015 | 1.032 | 1.27 | 1.28 |
| mux2i_1 | S→Y (negative_unate) | 10.01 / 11.26 | 1.125 | 1.007 | 1.015 | 0.896 | 0.909 | 1.215 | 1.224 |
| ebufn_2 | A→Z (positive_unate) | 11.26 / 12.51 | 1.111 | 0.990 | 1.017 | 0.966 | 0.967 | 1.291 | 1.274 |
| nor3_4 | A→Y (negative_unate) | 16.27 / 17.52 | 1.077 | 1.037 | 1.016 | 0.875 | 0.889 | 1.201 | 1.225 |
| xnor2_1 | A→Y (negative_unate) | 8.758 / 10.01 | 1.143 | 1.025 | 1.022 | 0.907 | 0.914 | 1.228 | 1.239 |
| clkinv_8 | A→Y (negative_unate) | 16.27 / 17.52 | 1.077 | 1.014 | 1.022 | 0.869 | 0.875 | 1.055 | 1.083 |
| nand2_1 | A→Y (negative_unate) | 3.754 / 5.005 | 1.333 | 1.012 | 1.013 | 0.858 | 0.858 | 1.174 | 1.174 |
| buf_1 | A→X (positive_unate) | 3.754 / 5.005 | 1.333 | 1.002 | 1.009 | 0.932 | 0.939 | 1.215 | 1.222 |


### a2bb2o_1: A1_N → X (negative_unate)

Area (LEF): hd 10.01 µm², hdll 11.26 µm² (hdll/hd 1.125).

| quantity | point: hd (slew ns, load pf) | point: hdll | hd ours | hd kit | hdll ours | hdll kit | hdll/hd ours | hdll/hd kit |
|---|---|---|---:|---:|---:|---:|---:|---:|
| A1_N capacitance (pf) | — | — | 0.001465 | 0.001383 | 0.001481 | 0.001396 | 1.011 | 1.009 |
| cell_rise (ns), smallest | 0.02305, 0.001305 | 0.02305, 0.001226 | 0.2414 | 0.2266 | 0.2572 | 0.2473 | 1.066 | 1.091 |
| cell_rise (ns), middle | 0.1225, 0.008899 | 0.1225, 0.007365 | 0.334 | 0.3195 | 0.3356 | 0.3255 | 1.005 | 1.019 |
| cell_rise (ns), largest | 0.6507, 0.06067 | 0.6507, 0.04426 | 0.8574 | 0.8356 | 0.7563 | 0.7392 | 0.882 | 0.885 |
| cell_fall (ns), smallest | 0.02305, 0.001305 | 0.02305, 0.001226 | 0.2585 | 0.2539 | 0.2774 | 0.2797 | 1.073 | 1.101 |
| cell_fall (ns), middle | 0.1225, 0.008899 | 0.1225, 0.007365 | 0.3351 | 0.3339 | 0.3433 | 0.3488 | 1.025 | 1.045 |
| cell_fall (ns), largest | 0.6507, 0.06067 | 0.6507, 0.04426 | 0.5655 | 0.5835 | 0.5334 | 0.5524 | 0.943 | 0.947 |
| rise_transition (ns), smallest | 0.02305, 0.001305 | 0.02305, 0.001226 | 0.03165 | 0.03185 | 0.04421 | 0.0455 | 1.397 | 1.429 |
| rise_transition (ns), middle | 0.1225, 0.008899 | 0.1225, 0.007365 | 0.0975 | 0.09881 | 0.1224 | 0.1238 | 1.255 | 1.253 |
| rise_transition (ns), largest | 0.6507, 0.06067 | 0.6507, 0.04426 | 0.5755 | 0.5813 | 0.6204 | 0.6199 | 1.078 | 1.066 |
| fall_transition (ns), smallest | 0.02305, 0.001305 | 0.02305, 0.001226 | 0.04303 | 0.04245 | 0.06073 | 0.06361 | 1.411 | 1.498 |
| fall_transition (ns), middle | 0.1225, 0.008899 | 0.1225, 0.007365 | 0.07567 | 0.08109 | 0.09723 | 0.1059 | 1.285 | 1.306 |
| fall_transition (ns), largest | 0.6507, 0.06067 | 0.6507, 0.04426 | 0.2515 | 0.294 | 0.2664 | 0.3085 | 1.059 | 1.050 |

### mux2i_1: S → Y (negative_unate)

Area (LEF): hd 10.01 µm², hdll 11.26 µm² (hdll/hd 1.125).

| quantity | point: hd (slew ns, load pf) | point: hdll | hd ours | hd kit | hdll ours | hdll kit | hdll/hd ours | hdll/hd kit |
|---|---|---|---:|---:|---:|---:|---:|---:|
| S capacitance (pf) | — | — | 0.004904 | 0.004653 | 0.004938 | 0.004722 | 1.007 | 1.015 |
| cell_rise (ns), smallest | 0.02305, 0.001136 | 0.02305, 0.00106 | 0.1037 | 0.1028 | 0.1127 | 0.1111 | 1.086 | 1.081 |
| cell_rise (ns), middle | 0.1225, 0.00586 | 0.1225, 0.004761 | 0.2141 | 0.2114 | 0.2063 | 0.2035 | 0.964 | 0.963 |
| cell_rise (ns), largest | 0.6507, 0.03023 | 0.6507, 0.02139 | 0.7597 | 0.7474 | 0.6302 | 0.6184 | 0.830 | 0.827 |
| cell_fall (ns), smallest | 0.02305, 0.001136 | 0.02305, 0.00106 | 0.03776 | 0.04695 | 0.03564 | 0.04511 | 0.944 | 0.961 |
| cell_fall (ns), middle | 0.1225, 0.00586 | 0.1225, 0.004761 | 0.09086 | 0.1057 | 0.07713 | 0.09069 | 0.849 | 0.858 |
| cell_fall (ns), largest | 0.6507, 0.03023 | 0.6507, 0.02139 | 0.3464 | 0.3945 | 0.2616 | 0.2974 | 0.755 | 0.754 |
| rise_transition (ns), smallest | 0.02305, 0.001136 | 0.02305, 0.00106 | 0.07824 | 0.0786 | 0.1153 | 0.1154 | 1.473 | 1.469 |
| rise_transition (ns), middle | 0.1225, 0.00586 | 0.1225, 0.004761 | 0.1682 | 0.1712 | 0.2206 | 0.2224 | 1.312 | 1.299 |
| rise_transition (ns), largest | 0.6507, 0.03023 | 0.6507, 0.02139 | 0.6287 | 0.6484 | 0.6857 | 0.6981 | 1.091 | 1.077 |
| fall_transition (ns), smallest | 0.02305, 0.001136 | 0.02305, 0.00106 | 0.02438 | 0.03256 | 0.03203 | 0.04312 | 1.314 | 1.324 |
| fall_transition (ns), middle | 0.1225, 0.00586 | 0.1225, 0.004761 | 0.05845 | 0.07279 | 0.06542 | 0.08361 | 1.119 | 1.149 |
| fall_transition (ns), largest | 0.6507, 0.03023 | 0.6507, 0.02139 | 0.2598 | 0.3055 | 0.2548 | 0.2998 | 0.981 | 0.981 |

### ebufn_2: A → Z (positive_unate)

Area (LEF): hd 11.26 µm², hdll 12.51 µm² (hdll/hd 1.111).

| quantity | point: hd (slew ns, load pf) | point: hdll | hd ours | hd kit | hdll ours | hdll kit | hdll/hd ours | hdll/hd kit |
|---|---|---|---:|---:|---:|---:|---:|---:|
| A capacitance (pf) | — | — | 0.001915 | 0.001818 | 0.001895 | 0.001848 | 0.990 | 1.017 |
| cell_rise (ns), smallest | 0.02305, 0.001256 | 0.02305, 0.001177 | 0.09196 | 0.1002 | 0.09665 | 0.1062 | 1.051 | 1.060 |
| cell_rise (ns), middle | 0.1225, 0.007919 | 0.1225, 0.006525 | 0.1796 | 0.1976 | 0.1704 | 0.1886 | 0.949 | 0.955 |
| cell_rise (ns), largest | 0.6507, 0.04995 | 0.6507, 0.03617 | 0.5808 | 0.6591 | 0.4977 | 0.5628 | 0.857 | 0.854 |
| cell_fall (ns), smallest | 0.02305, 0.001256 | 0.02305, 0.001177 | 0.1141 | 0.112 | 0.1257 | 0.1238 | 1.102 | 1.105 |
| cell_fall (ns), middle | 0.1225, 0.007919 | 0.1225, 0.006525 | 0.1851 | 0.1852 | 0.182 | 0.1815 | 0.984 | 0.980 |
| cell_fall (ns), largest | 0.6507, 0.04995 | 0.6507, 0.03617 | 0.5038 | 0.5047 | 0.4438 | 0.4466 | 0.881 | 0.885 |
| rise_transition (ns), smallest | 0.02305, 0.001256 | 0.02305, 0.001177 | 0.04037 | 0.04752 | 0.0598 | 0.07027 | 1.481 | 1.479 |
| rise_transition (ns), middle | 0.1225, 0.007919 | 0.1225, 0.006525 | 0.1065 | 0.1267 | 0.1373 | 0.1626 | 1.289 | 1.283 |
| rise_transition (ns), largest | 0.6507, 0.04995 | 0.6507, 0.03617 | 0.5215 | 0.6174 | 0.5631 | 0.664 | 1.080 | 1.075 |
| fall_transition (ns), smallest | 0.02305, 0.001256 | 0.02305, 0.001177 | 0.02511 | 0.02668 | 0.03666 | 0.03856 | 1.460 | 1.445 |
| fall_transition (ns), middle | 0.1225, 0.007919 | 0.1225, 0.006525 | 0.04443 | 0.05196 | 0.05745 | 0.06572 | 1.293 | 1.265 |
| fall_transition (ns), largest | 0.6507, 0.04995 | 0.6507, 0.03617 | 0.1659 | 0.2101 | 0.1688 | 0.2131 | 1.018 | 1.014 |

### nor3_4: A → Y (negative_unate)

Area (LEF): hd 16.27 µm², hdll 17.52 µm² (hdll/hd 1.077).

| quantity | point: hd (slew ns, load pf) | point: hdll | hd ours | hd kit | hdll ours | hdll kit | hdll/hd ours | hdll/hd kit |
|---|---|---|---:|---:|---:|---:|---:|---:|
| A capacitance (pf) | — | — | 0.00907 | 0.008674 | 0.009407 | 0.008814 | 1.037 | 1.016 |
| cell_rise (ns), smallest | 0.02305, 0.001299 | 0.02305, 0.001211 | 0.1175 | 0.1391 | 0.132 | 0.157 | 1.124 | 1.129 |
| cell_rise (ns), middle | 0.1225, 0.00877 | 0.1225, 0.007104 | 0.1996 | 0.229 | 0.2012 | 0.233 | 1.008 | 1.018 |
| cell_rise (ns), largest | 0.6507, 0.0592 | 0.6507, 0.04168 | 0.6483 | 0.7365 | 0.5588 | 0.6362 | 0.862 | 0.864 |
| cell_fall (ns), smallest | 0.02305, 0.001299 | 0.02305, 0.001211 | 0.02155 | 0.02373 | 0.01914 | 0.02171 | 0.888 | 0.915 |
| cell_fall (ns), middle | 0.1225, 0.00877 | 0.1225, 0.007104 | 0.0585 | 0.06342 | 0.04985 | 0.05459 | 0.852 | 0.861 |
| cell_fall (ns), largest | 0.6507, 0.0592 | 0.6507, 0.04168 | 0.2124 | 0.231 | 0.1646 | 0.1797 | 0.775 | 0.778 |
| rise_transition (ns), smallest | 0.02305, 0.001299 | 0.02305, 0.001211 | 0.07754 | 0.09525 | 0.1184 | 0.1451 | 1.527 | 1.523 |
| rise_transition (ns), middle | 0.1225, 0.00877 | 0.1225, 0.007104 | 0.1304 | 0.1626 | 0.181 | 0.2243 | 1.388 | 1.379 |
| rise_transition (ns), largest | 0.6507, 0.0592 | 0.6507, 0.04168 | 0.4946 | 0.6253 | 0.5498 | 0.689 | 1.112 | 1.102 |
| fall_transition (ns), smallest | 0.02305, 0.001299 | 0.02305, 0.001211 | 0.01368 | 0.01917 | 0.01766 | 0.02556 | 1.291 | 1.334 |
| fall_transition (ns), middle | 0.1225, 0.00877 | 0.1225, 0.007104 | 0.03915 | 0.04685 | 0.04284 | 0.0523 | 1.094 | 1.116 |
| fall_transition (ns), largest | 0.6507, 0.0592 | 0.6507, 0.04168 | 0.1794 | 0.2027 | 0.1785 | 0.203 | 0.995 | 1.002 |

### xnor2_1: A → Y (negative_unate)

Area (LEF): hd 8.758 µm², hdll 10.01 µm² (hdll/hd 1.143).

| quantity | point: hd (slew ns, load pf) | point: hdll | hd ours | hd kit | hdll ours | hdll kit | hdll/hd ours | hdll/hd kit |
|---|---|---|---:|---:|---:|---:|---:|---:|
| A capacitance (pf) | — | — | 0.004597 | 0.004508 | 0.004713 | 0.004608 | 1.025 | 1.022 |
| cell_rise (ns), smallest | 0.02305, 0.001138 | 0.02305, 0.001062 | 0.1021 | 0.109 | 0.1124 | 0.1203 | 1.101 | 1.103 |
| cell_rise (ns), middle | 0.1225, 0.005899 | 0.1225, 0.004797 | 0.2105 | 0.2226 | 0.2049 | 0.2171 | 0.974 | 0.975 |
| cell_rise (ns), largest | 0.6507, 0.03057 | 0.6507, 0.02166 | 0.7593 | 0.8002 | 0.6295 | 0.6628 | 0.829 | 0.828 |
| cell_fall (ns), smallest | 0.02305, 0.001138 | 0.02305, 0.001062 | 0.03997 | 0.04632 | 0.03813 | 0.04451 | 0.954 | 0.961 |
| cell_fall (ns), middle | 0.1225, 0.005899 | 0.1225, 0.004797 | 0.09286 | 0.1038 | 0.0798 | 0.08989 | 0.859 | 0.866 |
| cell_fall (ns), largest | 0.6507, 0.03057 | 0.6507, 0.02166 | 0.3486 | 0.3847 | 0.2643 | 0.2929 | 0.758 | 0.761 |
| rise_transition (ns), smallest | 0.02305, 0.001138 | 0.02305, 0.001062 | 0.08009 | 0.08456 | 0.12 | 0.1267 | 1.498 | 1.499 |
| rise_transition (ns), middle | 0.1225, 0.005899 | 0.1225, 0.004797 | 0.1693 | 0.1814 | 0.2243 | 0.24 | 1.325 | 1.323 |
| rise_transition (ns), largest | 0.6507, 0.03057 | 0.6507, 0.02166 | 0.6346 | 0.6859 | 0.6947 | 0.749 | 1.095 | 1.092 |
| fall_transition (ns), smallest | 0.02305, 0.001138 | 0.02305, 0.001062 | 0.02383 | 0.03042 | 0.03166 | 0.04057 | 1.329 | 1.334 |
| fall_transition (ns), middle | 0.1225, 0.005899 | 0.1225, 0.004797 | 0.05703 | 0.06839 | 0.06451 | 0.07893 | 1.131 | 1.154 |
| fall_transition (ns), largest | 0.6507, 0.03057 | 0.6507, 0.02166 | 0.2578 | 0.2945 | 0.2521 | 0.289 | 0.978 | 0.982 |

### clkinv_8: A → Y (negative_unate)

Area (LEF): hd 16.27 µm², hdll 17.52 µm² (hdll/hd 1.077).

| quantity | point: hd (slew ns, load pf) | point: hdll | hd ours | hd kit | hdll ours | hdll kit | hdll/hd ours | hdll/hd kit |
|---|---|---|---:|---:|---:|---:|---:|---:|
| A capacitance (pf) | — | — | 0.02268 | 0.02021 | 0.023 | 0.02065 | 1.014 | 1.022 |
| cell_rise (ns), smallest | 0.02305, 0.001873 | 0.02305, 0.001762 | 0.0214 | 0.02469 | 0.02072 | 0.02484 | 0.968 | 1.006 |
| cell_rise (ns), middle | 0.1225, 0.02628 | 0.1225, 0.02189 | 0.07866 | 0.08733 | 0.06997 | 0.07813 | 0.890 | 0.895 |
| cell_rise (ns), largest | 0.6507, 0.3688 | 0.6507, 0.272 | 0.5269 | 0.5872 | 0.4234 | 0.472 | 0.803 | 0.804 |
| cell_fall (ns), smallest | 0.02305, 0.001873 | 0.02305, 0.001762 | 0.02134 | 0.02424 | 0.02013 | 0.02377 | 0.943 | 0.981 |
| cell_fall (ns), middle | 0.1225, 0.02628 | 0.1225, 0.02189 | 0.06807 | 0.07592 | 0.05777 | 0.06489 | 0.849 | 0.855 |
| cell_fall (ns), largest | 0.6507, 0.3688 | 0.6507, 0.272 | 0.4823 | 0.5344 | 0.3626 | 0.4018 | 0.752 | 0.752 |
| rise_transition (ns), smallest | 0.02305, 0.001873 | 0.02305, 0.001762 | 0.009748 | 0.01156 | 0.01404 | 0.01768 | 1.440 | 1.529 |
| rise_transition (ns), middle | 0.1225, 0.02628 | 0.1225, 0.02189 | 0.04431 | 0.05113 | 0.04666 | 0.05605 | 1.053 | 1.096 |
| rise_transition (ns), largest | 0.6507, 0.3688 | 0.6507, 0.272 | 0.3391 | 0.4346 | 0.3508 | 0.4533 | 1.035 | 1.043 |
| fall_transition (ns), smallest | 0.02305, 0.001873 | 0.02305, 0.001762 | 0.009315 | 0.01046 | 0.01215 | 0.01464 | 1.305 | 1.401 |
| fall_transition (ns), middle | 0.1225, 0.02628 | 0.1225, 0.02189 | 0.0449 | 0.0504 | 0.04744 | 0.05392 | 1.056 | 1.070 |
| fall_transition (ns), largest | 0.6507, 0.3688 | 0.6507, 0.272 | 0.3586 | 0.4324 | 0.3557 | 0.4314 | 0.992 | 0.998 |

### nand2_1: A → Y (negative_unate)

Area (LEF): hd 3.754 µm², hdll 5.005 µm² (hdll/hd 1.333).

| quantity | point: hd (slew ns, load pf) | point: hdll | hd ours | hd kit | hdll ours | hdll kit | hdll/hd ours | hdll/hd kit |
|---|---|---|---:|---:|---:|---:|---:|---:|
| A capacitance (pf) | — | — | 0.002286 | 0.002315 | 0.002314 | 0.002344 | 1.012 | 1.013 |
| cell_rise (ns), smallest | 0.02305, 0.001317 | 0.02305, 0.001237 | 0.0375 | 0.03465 | 0.03854 | 0.03606 | 1.028 | 1.041 |
| cell_rise (ns), middle | 0.1225, 0.009128 | 0.1225, 0.007572 | 0.1369 | 0.128 | 0.1219 | 0.1139 | 0.891 | 0.890 |
| cell_rise (ns), largest | 0.6507, 0.06329 | 0.6507, 0.04635 | 0.7493 | 0.701 | 0.605 | 0.5666 | 0.807 | 0.808 |
| cell_fall (ns), smallest | 0.02305, 0.001317 | 0.02305, 0.001237 | 0.02728 | 0.02893 | 0.02565 | 0.02782 | 0.940 | 0.962 |
| cell_fall (ns), middle | 0.1225, 0.009128 | 0.1225, 0.007572 | 0.09681 | 0.1039 | 0.07986 | 0.08573 | 0.825 | 0.825 |
| cell_fall (ns), largest | 0.6507, 0.06329 | 0.6507, 0.04635 | 0.5245 | 0.5653 | 0.3922 | 0.4213 | 0.748 | 0.745 |
| rise_transition (ns), smallest | 0.02305, 0.001317 | 0.02305, 0.001237 | 0.02874 | 0.02498 | 0.04199 | 0.03812 | 1.461 | 1.526 |
| rise_transition (ns), middle | 0.1225, 0.009128 | 0.1225, 0.007572 | 0.1023 | 0.09636 | 0.1278 | 0.1194 | 1.249 | 1.239 |
| rise_transition (ns), largest | 0.6507, 0.06329 | 0.6507, 0.04635 | 0.6082 | 0.5788 | 0.6542 | 0.6176 | 1.076 | 1.067 |
| fall_transition (ns), smallest | 0.02305, 0.001317 | 0.02305, 0.001237 | 0.01881 | 0.01984 | 0.02488 | 0.02742 | 1.323 | 1.382 |
| fall_transition (ns), middle | 0.1225, 0.009128 | 0.1225, 0.007572 | 0.07345 | 0.07981 | 0.08076 | 0.08846 | 1.099 | 1.108 |
| fall_transition (ns), largest | 0.6507, 0.06329 | 0.6507, 0.04635 | 0.4297 | 0.4747 | 0.4252 | 0.4668 | 0.990 | 0.983 |

### buf_1: A → X (positive_unate)

Area (LEF): hd 3.754 µm², hdll 5.005 µm² (hdll/hd 1.333).

| quantity | point: hd (slew ns, load pf) | point: hdll | hd ours | hd kit | hdll ours | hdll kit | hdll/hd ours | hdll/hd kit |
|---|---|---|---:|---:|---:|---:|---:|---:|
| A capacitance (pf) | — | — | 0.002224 | 0.002103 | 0.002229 | 0.002121 | 1.002 | 1.009 |
| cell_rise (ns), smallest | 0.02305, 0.001263 | 0.02305, 0.001185 | 0.06039 | 0.06035 | 0.06216 | 0.06302 | 1.029 | 1.044 |
| cell_rise (ns), middle | 0.1225, 0.008063 | 0.1225, 0.006655 | 0.1463 | 0.144 | 0.138 | 0.1364 | 0.943 | 0.948 |
| cell_rise (ns), largest | 0.6507, 0.05146 | 0.6507, 0.03738 | 0.5484 | 0.5344 | 0.4654 | 0.4538 | 0.849 | 0.849 |
| cell_fall (ns), smallest | 0.02305, 0.001263 | 0.02305, 0.001185 | 0.07249 | 0.06929 | 0.07674 | 0.0747 | 1.059 | 1.078 |
| cell_fall (ns), middle | 0.1225, 0.008063 | 0.1225, 0.006655 | 0.1491 | 0.1465 | 0.1373 | 0.1364 | 0.921 | 0.931 |
| cell_fall (ns), largest | 0.6507, 0.05146 | 0.6507, 0.03738 | 0.4789 | 0.47 | 0.4064 | 0.4041 | 0.849 | 0.860 |
| rise_transition (ns), smallest | 0.02305, 0.001263 | 0.02305, 0.001185 | 0.03024 | 0.02841 | 0.04314 | 0.04147 | 1.427 | 1.460 |
| rise_transition (ns), middle | 0.1225, 0.008063 | 0.1225, 0.006655 | 0.1111 | 0.1055 | 0.1381 | 0.1324 | 1.242 | 1.255 |
| rise_transition (ns), largest | 0.6507, 0.05146 | 0.6507, 0.03738 | 0.6283 | 0.5993 | 0.6733 | 0.6445 | 1.071 | 1.076 |
| fall_transition (ns), smallest | 0.02305, 0.001263 | 0.02305, 0.001185 | 0.0184 | 0.0193 | 0.0253 | 0.02711 | 1.375 | 1.405 |
| fall_transition (ns), middle | 0.1225, 0.008063 | 0.1225, 0.006655 | 0.04917 | 0.05538 | 0.05841 | 0.06588 | 1.188 | 1.190 |
| fall_transition (ns), largest | 0.6507, 0.05146 | 0.6507, 0.03738 | 0.254 | 0.2944 | 0.2502 | 0.2903 | 0.985 | 0.986 |

## Twins at ss_n40C_1v44, plain netlists

Ratios are hdll/hd. Delay and transition ratios: median over the three reference points of the rise and fall tables. Points: smallest, middle and largest index of each library's own grid for the arc (the grids of the two kits differ; each point is named in the detail tables, given for the first corner only).

| twin | arc | area hd / hdll (µm²) | area ratio | cap ratio ours | cap ratio kits | delay ratio ours (median of 6) | delay ratio kits | transition ratio ours | transition ratio kits |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|
| a2bb2o_1 | A1_N→X (negative_unate) | 10.01 / 11.26 | 1.125 | 1.015 | 1.012 | 0.913 | 0.959 | 1.169 | 1.247 |
| mux2i_1 | S→Y (negative_unate) | 10.01 / 11.26 | 1.125 | 1.008 | 1.014 | 0.857 | 0.88 | 1.179 | 1.215 |
| ebufn_2 | A→Z (positive_unate) | 11.26 / 12.51 | 1.111 | 1.006 | 1.023 | 0.908 | 0.963 | 1.172 | 1.259 |
| nor3_4 | A→Y (negative_unate) | 16.27 / 17.52 | 1.077 | 1.020 | 1.021 | 0.836 | 0.873 | 1.133 | 1.188 |
| xnor2_1 | A→Y (negative_unate) | 8.758 / 10.01 | 1.143 | 1.010 | 1.025 | 0.858 | 0.882 | 1.178 | 1.214 |
| clkinv_8 | A→Y (negative_unate) | 16.27 / 17.52 | 1.077 | 1.004 | 1.021 | 0.809 | 0.834 | 1.118 | 1.178 |
| nand2_1 | A→Y (negative_unate) | 3.754 / 5.005 | 1.333 | 1.006 | 1.012 | 0.83 | 0.847 | 1.145 | 1.19 |
| buf_1 | A→X (positive_unate) | 3.754 / 5.005 | 1.333 | 1.017 | 1.011 | 0.919 | 0.957 | 1.197 | 1.241 |



## Twins at ss_n40C_1v44, Magic netlists

Ratios are hdll/hd. Delay and transition ratios: median over the three reference points of the rise and fall tables. Points: smallest, middle and largest index of each library's own grid for the arc (the grids of the two kits differ; each point is named in the detail tables, given for the first corner only).

| twin | arc | area hd / hdll (µm²) | area ratio | cap ratio ours | cap ratio kits | delay ratio ours (median of 6) | delay ratio kits | transition ratio ours | transition ratio kits |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|
| a2bb2o_1 | A1_N→X (negative_unate) | 10.01 / 11.26 | 1.125 | 0.996 | 1.012 | 0.926 | 0.959 | 1.185 | 1.247 |
| mux2i_1 | S→Y (negative_unate) | 10.01 / 11.26 | 1.125 | 1.004 | 1.014 | 0.868 | 0.88 | 1.197 | 1.215 |
| ebufn_2 | A→Z (positive_unate) | 11.26 / 12.51 | 1.111 | 0.999 | 1.023 | 0.939 | 0.963 | 1.218 | 1.259 |
| nor3_4 | A→Y (negative_unate) | 16.27 / 17.52 | 1.077 | 1.009 | 1.021 | 0.858 | 0.873 | 1.165 | 1.188 |
| xnor2_1 | A→Y (negative_unate) | 8.758 / 10.01 | 1.143 | 1.023 | 1.025 | 0.877 | 0.882 | 1.21 | 1.214 |
| clkinv_8 | A→Y (negative_unate) | 16.27 / 17.52 | 1.077 | 1.018 | 1.021 | 0.823 | 0.834 | 1.162 | 1.178 |
| nand2_1 | A→Y (negative_unate) | 3.754 / 5.005 | 1.333 | 1.014 | 1.012 | 0.843 | 0.847 | 1.169 | 1.19 |
| buf_1 | A→X (positive_unate) | 3.754 / 5.005 | 1.333 | 0.994 | 1.011 | 0.955 | 0.957 | 1.241 | 1.241 |



## Twins at ff_100C_1v95, plain netlists

Ratios are hdll/hd. Delay and transition ratios: median over the three reference points of the rise and fall tables. Points: smallest, middle and largest index of each library's own grid for the arc (the grids of the two kits differ; each point is named in the detail tables, given for the first corner only).

| twin | arc | area hd / hdll (µm²) | area ratio | cap ratio ours | cap ratio kits | delay ratio ours (median of 6) | delay ratio kits | transition ratio ours | transition ratio kits |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|
| a2bb2o_1 | A1_N→X (negative_unate) | 10.01 / 11.26 | 1.125 | 1.003 | 1.014 | 1.033 | 1.119 | 1.275 | 1.399 |
| mux2i_1 | S→Y (negative_unate) | 10.01 / 11.26 | 1.125 | 1.018 | 1.021 | 0.899 | 0.916 | 1.179 | 1.206 |
| ebufn_2 | A→Z (positive_unate) | 11.26 / 12.51 | 1.111 | 1.010 | 1.020 | 0.962 | 0.976 | 1.25 | 1.269 |
| nor3_4 | A→Y (negative_unate) | 16.27 / 17.52 | 1.077 | 1.009 | 1.021 | 0.885 | 0.906 | 1.124 | 1.2 |
| xnor2_1 | A→Y (negative_unate) | 8.758 / 10.01 | 1.143 | 1.020 | 1.026 | 0.903 | 0.923 | 1.189 | 1.219 |
| clkinv_8 | A→Y (negative_unate) | 16.27 / 17.52 | 1.077 | 1.051 | 1.030 | 0.919 | 0.935 | 1.083 | 1.134 |
| nand2_1 | A→Y (negative_unate) | 3.754 / 5.005 | 1.333 | 1.006 | 1.021 | 0.852 | 0.861 | 1.116 | 1.133 |
| buf_1 | A→X (positive_unate) | 3.754 / 5.005 | 1.333 | 1.026 | 1.013 | 0.936 | 0.959 | 1.17 | 1.196 |



## Twins at ff_100C_1v95, Magic netlists

Ratios are hdll/hd. Delay and transition ratios: median over the three reference points of the rise and fall tables. Points: smallest, middle and largest index of each library's own grid for the arc (the grids of the two kits differ; each point is named in the detail tables, given for the first corner only).

| twin | arc | area hd / hdll (µm²) | area ratio | cap ratio ours | cap ratio kits | delay ratio ours (median of 6) | delay ratio kits | transition ratio ours | transition ratio kits |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|
| a2bb2o_1 | A1_N→X (negative_unate) | 10.01 / 11.26 | 1.125 | 1.016 | 1.014 | 1.044 | 1.119 | 1.303 | 1.399 |
| mux2i_1 | S→Y (negative_unate) | 10.01 / 11.26 | 1.125 | 1.008 | 1.021 | 0.903 | 0.916 | 1.199 | 1.206 |
| ebufn_2 | A→Z (positive_unate) | 11.26 / 12.51 | 1.111 | 0.997 | 1.020 | 0.976 | 0.976 | 1.304 | 1.269 |
| nor3_4 | A→Y (negative_unate) | 16.27 / 17.52 | 1.077 | 1.018 | 1.021 | 0.889 | 0.906 | 1.174 | 1.2 |
| xnor2_1 | A→Y (negative_unate) | 8.758 / 10.01 | 1.143 | 1.026 | 1.026 | 0.918 | 0.923 | 1.218 | 1.219 |
| clkinv_8 | A→Y (negative_unate) | 16.27 / 17.52 | 1.077 | 1.076 | 1.030 | 0.921 | 0.935 | 1.115 | 1.134 |
| nand2_1 | A→Y (negative_unate) | 3.754 / 5.005 | 1.333 | 1.012 | 1.021 | 0.864 | 0.861 | 1.155 | 1.133 |
| buf_1 | A→X (positive_unate) | 3.754 / 5.005 | 1.333 | 1.005 | 1.013 | 0.946 | 0.959 | 1.188 | 1.196 |


