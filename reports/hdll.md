# sky130_fd_sc_hdll beside its hd twins

Reproduce: `tclsh scripts/hdll.tcl` (1450 s for this run,  pool 3). Every value of ours is an ngspice run of docap; the kits' Liberty values are the reference only. hdll's views on this machine:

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

At tt_025C_1v80, Magic netlists, the 8 twins: hdll cells take 1.08-1.33 x the area of their hd twins (LEF); their input pins 1.01-1.08 x the capacitance by our runs, 1.01-1.02 x by the kits' tables; the five-cell path (same input slew and load, OpenSTA under our Liberty) is 1.166 x as slow under hdll. The delay and transition ratios below are taken at each library's own grid points (hdll's largest load is smaller than hd's on most arcs), ours against the kits' at the same points.


## Mission cells without a twin

- **fa_1**: none in hdll (`docap: unknown cell "fa_1" in sky130_fd_sc_hdll; near names: tap_1, buf_1, fill_1, inv_1, o21a_1, o22a_1`). Nearest: xor3_1 (its SUM function A⊕B⊕CIN); hdll has no majority or adder cell for COUT (nearest: a21o/o21a pairs).
- **o311ai_2**: none in hdll (`docap: unknown cell "o311ai_2" in sky130_fd_sc_hdll; near names: o211ai_2, o31ai_2, o211a_2, o211ai_1, o211ai_4, o21ai_2`). Nearest: o31ai_2 (!((A1|A2|A3)&B1), one AND input fewer) and o211ai_2 (!((A1|A2)&B1&C1)).

## Gates against the hdll kit's tables (median |error|, spice view)

| corner | netlist | class | median | gate | result |
|---|---|---|---:|---:|---|
| tt_025C_1v80 | spice | cap | 19.1 % | 25.0 % | met |
| tt_025C_1v80 | spice | delay | 15.1 % | 25.0 % | met |
| tt_025C_1v80 | spice | slew | 14.5 % | 25.0 % | met |
| tt_025C_1v80 | magic | cap | 3.4 % | 10.0 % | met |
| tt_025C_1v80 | magic | delay | 7.7 % | 10.0 % | met |
| tt_025C_1v80 | magic | slew | 5.2 % | 10.0 % | met |
| ss_n40C_1v44 | spice | cap | 21.2 % | 25.0 % | met |
| ss_n40C_1v44 | spice | delay | 23.9 % | 25.0 % | met |
| ss_n40C_1v44 | spice | slew | 25.4 % | 25.0 % | missed, listed in GAPS.md |
| ss_n40C_1v44 | magic | cap | 3.3 % | 10.0 % | met |
| ss_n40C_1v44 | magic | delay | 9.0 % | 10.0 % | met |
| ss_n40C_1v44 | magic | slew | 16.1 % | 10.0 % | MISSED, not in GAPS.md |
| ff_100C_1v95 | spice | cap | 15.5 % | 25.0 % | met |
| ff_100C_1v95 | spice | delay | 9.6 % | 25.0 % | met |
| ff_100C_1v95 | spice | slew | 12.2 % | 25.0 % | met |
| ff_100C_1v95 | magic | cap | 4.1 % | 10.0 % | met |
| ff_100C_1v95 | magic | delay | 16.5 % | 10.0 % | missed, listed in GAPS.md |
| ff_100C_1v95 | magic | slew | 9.4 % | 10.0 % | met |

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
| tt_025C_1v80 | spice | 0.5341 | 0.4091 | 0.6256 | 0.4569 | 1.171 |
| tt_025C_1v80 | magic | 0.7144 | 0.5493 | 0.8333 | 0.6150 | 1.166 |
| ss_n40C_1v44 | spice | 1.5797 | 0.9959 | 1.9210 | 1.1312 | 1.216 |
| ss_n40C_1v44 | magic | 2.1679 | 1.4017 | 2.6377 | 1.6140 | 1.217 |
| ff_100C_1v95 | spice | 0.3986 | 0.3178 | 0.4577 | 0.3593 | 1.148 |
| ff_100C_1v95 | magic | 0.5200 | 0.4095 | 0.5989 | 0.4658 | 1.152 |

## Twins at tt_025C_1v80, plain netlists

Ratios are hdll/hd. Delay and transition ratios: median over the three reference points of the rise and fall tables. Points: smallest, middle and largest index of each library's own grid for the arc (the grids of the two kits differ; each point is named in the detail tables, given for the first corner only).

| twin | arc | area hd / hdll (µm²) | area ratio | cap ratio ours | cap ratio kits | delay ratio ours (median of 6) | delay ratio kits | transition ratio ours | transition ratio kits |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|
| a2bb2o_1 | A1_N→X (negative_unate) | 10.01 / 11.26 | 1.125 | 1.047 | 1.009 | 1.029 | 1.032 | 1.231 | 1.28 |
| mux2i_1 | S→Y (negative_unate) | 10.01 / 11.26 | 1.125 | 1.062 | 1.015 | 0.911 | 0.911 | 1.197 | 1.224 |
| ebufn_2 | A→Z (positive_unate) | 11.26 / 12.51 | 1.111 | 1.040 | 1.017 | 0.992 | 0.967 | 1.263 | 1.274 |
| nor3_4 | A→Y (negative_unate) | 16.27 / 17.52 | 1.077 | 1.077 | 1.016 | 0.893 | 0.916 | 1.205 | 1.248 |
| xnor2_1 | A→Y (negative_unate) | 8.758 / 10.01 | 1.143 | 1.077 | 1.022 | 0.911 | 0.921 | 1.196 | 1.239 |
| clkinv_8 | A→Y (negative_unate) | 16.27 / 17.52 | 1.077 | 1.079 | 1.022 | 0.866 | 0.875 | 1.029 | 1.083 |
| nand2_1 | A→Y (negative_unate) | 3.754 / 5.005 | 1.333 | 1.072 | 1.013 | 0.85 | 0.858 | 1.137 | 1.174 |
| buf_1 | A→X (positive_unate) | 3.754 / 5.005 | 1.333 | 1.036 | 1.009 | 0.949 | 0.939 | 1.184 | 1.222 |


### a2bb2o_1: A1_N → X (negative_unate)

Area (LEF): hd 10.01 µm², hdll 11.26 µm² (hdll/hd 1.125).

| quantity | point: hd (slew ns, load pf) | point: hdll | hd ours | hd kit | hdll ours | hdll kit | hdll/hd ours | hdll/hd kit |
|---|---|---|---:|---:|---:|---:|---:|---:|
| A1_N capacitance (pf) | — | — | 0.001018 | 0.001383 | 0.001066 | 0.001396 | 1.047 | 1.009 |
| cell_rise (ns), smallest | 0.01, 0.0005 | 0.01, 0.0005 | 0.1547 | 0.2153 | 0.1735 | 0.2379 | 1.121 | 1.105 |
| cell_rise (ns), middle | 0.1225, 0.008899 | 0.1225, 0.007365 | 0.2638 | 0.3195 | 0.2664 | 0.3255 | 1.010 | 1.019 |
| cell_rise (ns), largest | 1.5, 0.1584 | 1.5, 0.1085 | 1.691 | 1.675 | 1.373 | 1.378 | 0.812 | 0.823 |
| cell_fall (ns), smallest | 0.01, 0.0005 | 0.01, 0.0005 | 0.183 | 0.2402 | 0.2045 | 0.2674 | 1.118 | 1.113 |
| cell_fall (ns), middle | 0.1225, 0.008899 | 0.1225, 0.007365 | 0.2682 | 0.3339 | 0.2811 | 0.3488 | 1.048 | 1.045 |
| cell_fall (ns), largest | 1.5, 0.1584 | 1.5, 0.1085 | 0.7797 | 0.9178 | 0.663 | 0.7893 | 0.850 | 0.860 |
| rise_transition (ns), smallest | 0.01, 0.0005 | 0.01, 0.0005 | 0.01663 | 0.02535 | 0.02298 | 0.03688 | 1.381 | 1.455 |
| rise_transition (ns), middle | 0.1225, 0.008899 | 0.1225, 0.007365 | 0.1007 | 0.09881 | 0.121 | 0.1238 | 1.201 | 1.253 |
| rise_transition (ns), largest | 1.5, 0.1584 | 1.5, 0.1085 | 1.668 | 1.499 | 1.628 | 1.489 | 0.976 | 0.993 |
| fall_transition (ns), smallest | 0.01, 0.0005 | 0.01, 0.0005 | 0.02668 | 0.037 | 0.03823 | 0.05577 | 1.433 | 1.507 |
| fall_transition (ns), middle | 0.1225, 0.008899 | 0.1225, 0.007365 | 0.06649 | 0.08109 | 0.08385 | 0.1059 | 1.261 | 1.306 |
| fall_transition (ns), largest | 1.5, 0.1584 | 1.5, 0.1085 | 0.679 | 0.7115 | 0.6279 | 0.6617 | 0.925 | 0.930 |

### mux2i_1: S → Y (negative_unate)

Area (LEF): hd 10.01 µm², hdll 11.26 µm² (hdll/hd 1.125).

| quantity | point: hd (slew ns, load pf) | point: hdll | hd ours | hd kit | hdll ours | hdll kit | hdll/hd ours | hdll/hd kit |
|---|---|---|---:|---:|---:|---:|---:|---:|
| S capacitance (pf) | — | — | 0.003827 | 0.004653 | 0.004065 | 0.004722 | 1.062 | 1.015 |
| cell_rise (ns), smallest | 0.01, 0.0005 | 0.01, 0.0005 | 0.06903 | 0.0885 | 0.07931 | 0.0984 | 1.149 | 1.112 |
| cell_rise (ns), middle | 0.1225, 0.00586 | 0.1225, 0.004761 | 0.1966 | 0.2114 | 0.1906 | 0.2035 | 0.970 | 0.963 |
| cell_rise (ns), largest | 1.5, 0.06867 | 1.5, 0.04533 | 1.678 | 1.597 | 1.303 | 1.234 | 0.776 | 0.773 |
| cell_fall (ns), smallest | 0.01, 0.0005 | 0.01, 0.0005 | 0.02722 | 0.03838 | 0.02748 | 0.03813 | 1.010 | 0.993 |
| cell_fall (ns), middle | 0.1225, 0.00586 | 0.1225, 0.004761 | 0.09094 | 0.1057 | 0.07751 | 0.09069 | 0.852 | 0.858 |
| cell_fall (ns), largest | 1.5, 0.06867 | 1.5, 0.04533 | 0.8049 | 0.8482 | 0.5711 | 0.6032 | 0.709 | 0.711 |
| rise_transition (ns), smallest | 0.01, 0.0005 | 0.01, 0.0005 | 0.05147 | 0.06607 | 0.07723 | 0.09903 | 1.500 | 1.499 |
| rise_transition (ns), middle | 0.1225, 0.00586 | 0.1225, 0.004761 | 0.1634 | 0.1712 | 0.209 | 0.2224 | 1.280 | 1.299 |
| rise_transition (ns), largest | 1.5, 0.06867 | 1.5, 0.04533 | 1.484 | 1.412 | 1.47 | 1.39 | 0.991 | 0.985 |
| fall_transition (ns), smallest | 0.01, 0.0005 | 0.01, 0.0005 | 0.01803 | 0.02751 | 0.02459 | 0.03723 | 1.364 | 1.354 |
| fall_transition (ns), middle | 0.1225, 0.00586 | 0.1225, 0.004761 | 0.06159 | 0.07279 | 0.06861 | 0.08361 | 1.114 | 1.149 |
| fall_transition (ns), largest | 1.5, 0.06867 | 1.5, 0.04533 | 0.6398 | 0.6801 | 0.5937 | 0.6329 | 0.928 | 0.931 |

### ebufn_2: A → Z (positive_unate)

Area (LEF): hd 11.26 µm², hdll 12.51 µm² (hdll/hd 1.111).

| quantity | point: hd (slew ns, load pf) | point: hdll | hd ours | hd kit | hdll ours | hdll kit | hdll/hd ours | hdll/hd kit |
|---|---|---|---:|---:|---:|---:|---:|---:|
| A capacitance (pf) | — | — | 0.001244 | 0.001818 | 0.001294 | 0.001848 | 1.040 | 1.017 |
| cell_rise (ns), smallest | 0.01, 0.0005 | 0.01, 0.0005 | 0.05858 | 0.08775 | 0.0647 | 0.0954 | 1.105 | 1.087 |
| cell_rise (ns), middle | 0.1225, 0.00792 | 0.1225, 0.006525 | 0.1603 | 0.1976 | 0.1553 | 0.1886 | 0.969 | 0.955 |
| cell_rise (ns), largest | 1.5, 0.1254 | 1.5, 0.08515 | 1.179 | 1.369 | 0.9647 | 1.087 | 0.818 | 0.794 |
| cell_fall (ns), smallest | 0.01, 0.0005 | 0.01, 0.0005 | 0.08247 | 0.1023 | 0.09859 | 0.1157 | 1.195 | 1.131 |
| cell_fall (ns), middle | 0.1225, 0.00792 | 0.1225, 0.006525 | 0.1652 | 0.1852 | 0.1676 | 0.1815 | 1.015 | 0.980 |
| cell_fall (ns), largest | 1.5, 0.1254 | 1.5, 0.08515 | 0.8762 | 0.9108 | 0.7812 | 0.7788 | 0.892 | 0.855 |
| rise_transition (ns), smallest | 0.01, 0.0005 | 0.01, 0.0005 | 0.02393 | 0.0385 | 0.03558 | 0.05842 | 1.487 | 1.517 |
| rise_transition (ns), middle | 0.1225, 0.00792 | 0.1225, 0.006525 | 0.1043 | 0.1267 | 0.133 | 0.1626 | 1.276 | 1.283 |
| rise_transition (ns), largest | 1.5, 0.1254 | 1.5, 0.08515 | 1.367 | 1.495 | 1.389 | 1.491 | 1.016 | 0.998 |
| fall_transition (ns), smallest | 0.01, 0.0005 | 0.01, 0.0005 | 0.0166 | 0.02321 | 0.02472 | 0.03526 | 1.489 | 1.519 |
| fall_transition (ns), middle | 0.1225, 0.00792 | 0.1225, 0.006525 | 0.04264 | 0.05196 | 0.05328 | 0.06572 | 1.250 | 1.265 |
| fall_transition (ns), largest | 1.5, 0.1254 | 1.5, 0.08515 | 0.4613 | 0.4974 | 0.4242 | 0.4611 | 0.920 | 0.927 |

### nor3_4: A → Y (negative_unate)

Area (LEF): hd 16.27 µm², hdll 17.52 µm² (hdll/hd 1.077).

| quantity | point: hd (slew ns, load pf) | point: hdll | hd ours | hd kit | hdll ours | hdll kit | hdll/hd ours | hdll/hd kit |
|---|---|---|---:|---:|---:|---:|---:|---:|
| A capacitance (pf) | — | — | 0.007466 | 0.008674 | 0.008044 | 0.008814 | 1.077 | 1.016 |
| cell_rise (ns), smallest | 0.01, 0.0005 | 0.01, 0.0005 | 0.0792 | 0.1298 | 0.09434 | 0.1493 | 1.191 | 1.150 |
| cell_rise (ns), middle | 0.1225, 0.00877 | 0.1225, 0.007104 | 0.1717 | 0.229 | 0.1748 | 0.233 | 1.018 | 1.018 |
| cell_rise (ns), largest | 1.5, 0.1538 | 1.5, 0.1009 | 1.451 | 1.622 | 1.155 | 1.283 | 0.796 | 0.791 |
| cell_fall (ns), smallest | 0.01, 0.0005 | 0.01, 0.0005 | 0.0128 | 0.01749 | 0.01196 | 0.01698 | 0.934 | 0.971 |
| cell_fall (ns), middle | 0.1225, 0.00877 | 0.1225, 0.007104 | 0.05658 | 0.06342 | 0.04824 | 0.05459 | 0.853 | 0.861 |
| cell_fall (ns), largest | 1.5, 0.1538 | 1.5, 0.1009 | 0.5081 | 0.5115 | 0.364 | 0.3685 | 0.716 | 0.720 |
| rise_transition (ns), smallest | 0.01, 0.0005 | 0.01, 0.0005 | 0.05155 | 0.0879 | 0.07782 | 0.136 | 1.510 | 1.547 |
| rise_transition (ns), middle | 0.1225, 0.00877 | 0.1225, 0.007104 | 0.1165 | 0.1626 | 0.1559 | 0.2243 | 1.338 | 1.379 |
| rise_transition (ns), largest | 1.5, 0.1538 | 1.5, 0.1009 | 1.272 | 1.488 | 1.275 | 1.49 | 1.002 | 1.002 |
| fall_transition (ns), smallest | 0.01, 0.0005 | 0.01, 0.0005 | 0.009208 | 0.01776 | 0.01269 | 0.02472 | 1.378 | 1.392 |
| fall_transition (ns), middle | 0.1225, 0.00877 | 0.1225, 0.007104 | 0.03728 | 0.04685 | 0.03998 | 0.0523 | 1.073 | 1.116 |
| fall_transition (ns), largest | 1.5, 0.1538 | 1.5, 0.1009 | 0.4399 | 0.472 | 0.4172 | 0.4537 | 0.948 | 0.961 |

### xnor2_1: A → Y (negative_unate)

Area (LEF): hd 8.758 µm², hdll 10.01 µm² (hdll/hd 1.143).

| quantity | point: hd (slew ns, load pf) | point: hdll | hd ours | hd kit | hdll ours | hdll kit | hdll/hd ours | hdll/hd kit |
|---|---|---|---:|---:|---:|---:|---:|---:|
| A capacitance (pf) | — | — | 0.003698 | 0.004508 | 0.003982 | 0.004608 | 1.077 | 1.022 |
| cell_rise (ns), smallest | 0.01, 0.0005 | 0.01, 0.0005 | 0.06729 | 0.09412 | 0.07732 | 0.107 | 1.149 | 1.137 |
| cell_rise (ns), middle | 0.1225, 0.005899 | 0.1225, 0.004797 | 0.1963 | 0.2226 | 0.19 | 0.2171 | 0.968 | 0.975 |
| cell_rise (ns), largest | 1.5, 0.06959 | 1.5, 0.04602 | 1.692 | 1.716 | 1.314 | 1.331 | 0.777 | 0.776 |
| cell_fall (ns), smallest | 0.01, 0.0005 | 0.01, 0.0005 | 0.02766 | 0.03741 | 0.02753 | 0.03716 | 0.995 | 0.993 |
| cell_fall (ns), middle | 0.1225, 0.005899 | 0.1225, 0.004797 | 0.09185 | 0.1038 | 0.07853 | 0.08989 | 0.855 | 0.866 |
| cell_fall (ns), largest | 1.5, 0.06959 | 1.5, 0.04602 | 0.8114 | 0.827 | 0.5762 | 0.5908 | 0.710 | 0.714 |
| rise_transition (ns), smallest | 0.01, 0.0005 | 0.01, 0.0005 | 0.0497 | 0.07146 | 0.07448 | 0.1096 | 1.499 | 1.534 |
| rise_transition (ns), middle | 0.1225, 0.005899 | 0.1225, 0.004797 | 0.1622 | 0.1814 | 0.2074 | 0.24 | 1.279 | 1.323 |
| rise_transition (ns), largest | 1.5, 0.06959 | 1.5, 0.04602 | 1.5 | 1.484 | 1.487 | 1.491 | 0.991 | 1.004 |
| fall_transition (ns), smallest | 0.01, 0.0005 | 0.01, 0.0005 | 0.0168 | 0.02551 | 0.02277 | 0.03473 | 1.355 | 1.361 |
| fall_transition (ns), middle | 0.1225, 0.005899 | 0.1225, 0.004797 | 0.0609 | 0.06839 | 0.06786 | 0.07893 | 1.114 | 1.154 |
| fall_transition (ns), largest | 1.5, 0.06959 | 1.5, 0.04602 | 0.644 | 0.657 | 0.5976 | 0.6135 | 0.928 | 0.934 |

### clkinv_8: A → Y (negative_unate)

Area (LEF): hd 16.27 µm², hdll 17.52 µm² (hdll/hd 1.077).

| quantity | point: hd (slew ns, load pf) | point: hdll | hd ours | hd kit | hdll ours | hdll kit | hdll/hd ours | hdll/hd kit |
|---|---|---|---:|---:|---:|---:|---:|---:|
| A capacitance (pf) | — | — | 0.0173 | 0.02021 | 0.01866 | 0.02065 | 1.079 | 1.022 |
| cell_rise (ns), smallest | 0.01, 0.0005 | 0.01, 0.0005 | 0.01107 | 0.01776 | 0.01108 | 0.01945 | 1.001 | 1.095 |
| cell_rise (ns), middle | 0.1225, 0.02628 | 0.1225, 0.02189 | 0.07511 | 0.08733 | 0.06725 | 0.07813 | 0.895 | 0.895 |
| cell_rise (ns), largest | 1.5, 1.382 | 1.5, 0.9586 | 1.559 | 1.722 | 1.215 | 1.332 | 0.780 | 0.773 |
| cell_fall (ns), smallest | 0.01, 0.0005 | 0.01, 0.0005 | 0.01162 | 0.01924 | 0.01156 | 0.02021 | 0.994 | 1.050 |
| cell_fall (ns), middle | 0.1225, 0.02628 | 0.1225, 0.02189 | 0.06389 | 0.07592 | 0.0534 | 0.06489 | 0.836 | 0.855 |
| cell_fall (ns), largest | 1.5, 1.382 | 1.5, 0.9586 | 1.469 | 1.601 | 1.055 | 1.148 | 0.718 | 0.717 |
| rise_transition (ns), smallest | 0.01, 0.0005 | 0.01, 0.0005 | 0.00497 | 0.009953 | 0.007403 | 0.01577 | 1.490 | 1.584 |
| rise_transition (ns), middle | 0.1225, 0.02628 | 0.1225, 0.02189 | 0.0441 | 0.05113 | 0.0453 | 0.05605 | 1.027 | 1.096 |
| rise_transition (ns), largest | 1.5, 1.382 | 1.5, 0.9586 | 1.244 | 1.5 | 1.217 | 1.497 | 0.978 | 0.998 |
| fall_transition (ns), smallest | 0.01, 0.0005 | 0.01, 0.0005 | 0.004331 | 0.009022 | 0.005773 | 0.013 | 1.333 | 1.441 |
| fall_transition (ns), middle | 0.1225, 0.02628 | 0.1225, 0.02189 | 0.0437 | 0.0504 | 0.04508 | 0.05392 | 1.031 | 1.070 |
| fall_transition (ns), largest | 1.5, 1.382 | 1.5, 0.9586 | 1.23 | 1.46 | 1.154 | 1.379 | 0.938 | 0.945 |

### nand2_1: A → Y (negative_unate)

Area (LEF): hd 3.754 µm², hdll 5.005 µm² (hdll/hd 1.333).

| quantity | point: hd (slew ns, load pf) | point: hdll | hd ours | hd kit | hdll ours | hdll kit | hdll/hd ours | hdll/hd kit |
|---|---|---|---:|---:|---:|---:|---:|---:|
| A capacitance (pf) | — | — | 0.001768 | 0.002315 | 0.001895 | 0.002344 | 1.072 | 1.013 |
| cell_rise (ns), smallest | 0.01, 0.0005 | 0.01, 0.0005 | 0.01977 | 0.02401 | 0.02105 | 0.02682 | 1.065 | 1.117 |
| cell_rise (ns), middle | 0.1225, 0.009128 | 0.1225, 0.007572 | 0.1365 | 0.128 | 0.1205 | 0.1139 | 0.883 | 0.890 |
| cell_rise (ns), largest | 1.5, 0.1666 | 1.5, 0.1147 | 1.943 | 1.718 | 1.5 | 1.334 | 0.772 | 0.776 |
| cell_fall (ns), smallest | 0.01, 0.0005 | 0.01, 0.0005 | 0.01597 | 0.02063 | 0.01585 | 0.02115 | 0.993 | 1.025 |
| cell_fall (ns), middle | 0.1225, 0.009128 | 0.1225, 0.007572 | 0.1025 | 0.1039 | 0.08378 | 0.08573 | 0.817 | 0.825 |
| cell_fall (ns), largest | 1.5, 0.1666 | 1.5, 0.1147 | 1.439 | 1.385 | 1.027 | 0.9892 | 0.714 | 0.714 |
| rise_transition (ns), smallest | 0.01, 0.0005 | 0.01, 0.0005 | 0.01396 | 0.01777 | 0.0202 | 0.02865 | 1.446 | 1.612 |
| rise_transition (ns), middle | 0.1225, 0.009128 | 0.1225, 0.007572 | 0.1059 | 0.09636 | 0.1257 | 0.1194 | 1.187 | 1.239 |
| rise_transition (ns), largest | 1.5, 0.1666 | 1.5, 0.1147 | 1.76 | 1.496 | 1.723 | 1.497 | 0.979 | 1.001 |
| fall_transition (ns), smallest | 0.01, 0.0005 | 0.01, 0.0005 | 0.01037 | 0.01438 | 0.01383 | 0.02073 | 1.334 | 1.442 |
| fall_transition (ns), middle | 0.1225, 0.009128 | 0.1225, 0.007572 | 0.07968 | 0.07981 | 0.08659 | 0.08846 | 1.087 | 1.108 |
| fall_transition (ns), largest | 1.5, 0.1666 | 1.5, 0.1147 | 1.262 | 1.207 | 1.178 | 1.121 | 0.934 | 0.929 |

### buf_1: A → X (positive_unate)

Area (LEF): hd 3.754 µm², hdll 5.005 µm² (hdll/hd 1.333).

| quantity | point: hd (slew ns, load pf) | point: hdll | hd ours | hd kit | hdll ours | hdll kit | hdll/hd ours | hdll/hd kit |
|---|---|---|---:|---:|---:|---:|---:|---:|
| A capacitance (pf) | — | — | 0.001602 | 0.002103 | 0.00166 | 0.002121 | 1.036 | 1.009 |
| cell_rise (ns), smallest | 0.01, 0.0005 | 0.01, 0.0005 | 0.03485 | 0.04906 | 0.03796 | 0.05312 | 1.089 | 1.083 |
| cell_rise (ns), middle | 0.1225, 0.008063 | 0.1225, 0.006655 | 0.1356 | 0.144 | 0.1299 | 0.1364 | 0.958 | 0.948 |
| cell_rise (ns), largest | 1.5, 0.13 | 1.5, 0.08859 | 1.282 | 1.167 | 1.016 | 0.9195 | 0.792 | 0.788 |
| cell_fall (ns), smallest | 0.01, 0.0005 | 0.01, 0.0005 | 0.04461 | 0.05934 | 0.05056 | 0.06659 | 1.133 | 1.122 |
| cell_fall (ns), middle | 0.1225, 0.008063 | 0.1225, 0.006655 | 0.1309 | 0.1465 | 0.1231 | 0.1364 | 0.940 | 0.931 |
| cell_fall (ns), largest | 1.5, 0.13 | 1.5, 0.08859 | 0.9224 | 0.9386 | 0.7627 | 0.7548 | 0.827 | 0.804 |
| rise_transition (ns), smallest | 0.01, 0.0005 | 0.01, 0.0005 | 0.01358 | 0.01998 | 0.02001 | 0.0304 | 1.473 | 1.521 |
| rise_transition (ns), middle | 0.1225, 0.008063 | 0.1225, 0.006655 | 0.1134 | 0.1055 | 0.1388 | 0.1324 | 1.224 | 1.255 |
| rise_transition (ns), largest | 1.5, 0.13 | 1.5, 0.08859 | 1.724 | 1.494 | 1.724 | 1.497 | 1.000 | 1.002 |
| fall_transition (ns), smallest | 0.01, 0.0005 | 0.01, 0.0005 | 0.00934 | 0.01489 | 0.01312 | 0.02166 | 1.404 | 1.455 |
| fall_transition (ns), middle | 0.1225, 0.008063 | 0.1225, 0.006655 | 0.04968 | 0.05538 | 0.05678 | 0.06588 | 1.143 | 1.190 |
| fall_transition (ns), largest | 1.5, 0.13 | 1.5, 0.08859 | 0.7192 | 0.7279 | 0.6562 | 0.6686 | 0.912 | 0.919 |

## Twins at tt_025C_1v80, Magic netlists

Ratios are hdll/hd. Delay and transition ratios: median over the three reference points of the rise and fall tables. Points: smallest, middle and largest index of each library's own grid for the arc (the grids of the two kits differ; each point is named in the detail tables, given for the first corner only).

| twin | arc | area hd / hdll (µm²) | area ratio | cap ratio ours | cap ratio kits | delay ratio ours (median of 6) | delay ratio kits | transition ratio ours | transition ratio kits |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|
| a2bb2o_1 | A1_N→X (negative_unate) | 10.01 / 11.26 | 1.125 | 1.036 | 1.009 | 1.038 | 1.032 | 1.257 | 1.28 |
| mux2i_1 | S→Y (negative_unate) | 10.01 / 11.26 | 1.125 | 1.053 | 1.015 | 0.922 | 0.911 | 1.221 | 1.224 |
| ebufn_2 | A→Z (positive_unate) | 11.26 / 12.51 | 1.111 | 1.011 | 1.017 | 1.013 | 0.967 | 1.311 | 1.274 |
| nor3_4 | A→Y (negative_unate) | 16.27 / 17.52 | 1.077 | 1.082 | 1.016 | 0.911 | 0.916 | 1.238 | 1.248 |
| xnor2_1 | A→Y (negative_unate) | 8.758 / 10.01 | 1.143 | 1.077 | 1.022 | 0.933 | 0.921 | 1.235 | 1.239 |
| clkinv_8 | A→Y (negative_unate) | 16.27 / 17.52 | 1.077 | 1.076 | 1.022 | 0.879 | 0.875 | 1.051 | 1.083 |
| nand2_1 | A→Y (negative_unate) | 3.754 / 5.005 | 1.333 | 1.067 | 1.013 | 0.865 | 0.858 | 1.167 | 1.174 |
| buf_1 | A→X (positive_unate) | 3.754 / 5.005 | 1.333 | 1.024 | 1.009 | 0.963 | 0.939 | 1.22 | 1.222 |


### a2bb2o_1: A1_N → X (negative_unate)

Area (LEF): hd 10.01 µm², hdll 11.26 µm² (hdll/hd 1.125).

| quantity | point: hd (slew ns, load pf) | point: hdll | hd ours | hd kit | hdll ours | hdll kit | hdll/hd ours | hdll/hd kit |
|---|---|---|---:|---:|---:|---:|---:|---:|
| A1_N capacitance (pf) | — | — | 0.001422 | 0.001383 | 0.001473 | 0.001396 | 1.036 | 1.009 |
| cell_rise (ns), smallest | 0.01, 0.0005 | 0.01, 0.0005 | 0.2485 | 0.2153 | 0.2743 | 0.2379 | 1.104 | 1.105 |
| cell_rise (ns), middle | 0.1225, 0.008899 | 0.1225, 0.007365 | 0.3569 | 0.3195 | 0.3664 | 0.3255 | 1.027 | 1.019 |
| cell_rise (ns), largest | 1.5, 0.1584 | 1.5, 0.1085 | 1.844 | 1.675 | 1.516 | 1.378 | 0.822 | 0.823 |
| cell_fall (ns), smallest | 0.01, 0.0005 | 0.01, 0.0005 | 0.2683 | 0.2402 | 0.2984 | 0.2674 | 1.112 | 1.113 |
| cell_fall (ns), middle | 0.1225, 0.008899 | 0.1225, 0.007365 | 0.3651 | 0.3339 | 0.3834 | 0.3488 | 1.050 | 1.045 |
| cell_fall (ns), largest | 1.5, 0.1584 | 1.5, 0.1085 | 0.9474 | 0.9178 | 0.8296 | 0.7893 | 0.876 | 0.860 |
| rise_transition (ns), smallest | 0.01, 0.0005 | 0.01, 0.0005 | 0.02834 | 0.02535 | 0.03935 | 0.03688 | 1.388 | 1.455 |
| rise_transition (ns), middle | 0.1225, 0.008899 | 0.1225, 0.007365 | 0.1105 | 0.09881 | 0.1352 | 0.1238 | 1.224 | 1.253 |
| rise_transition (ns), largest | 1.5, 0.1584 | 1.5, 0.1085 | 1.677 | 1.499 | 1.641 | 1.489 | 0.979 | 0.993 |
| fall_transition (ns), smallest | 0.01, 0.0005 | 0.01, 0.0005 | 0.04289 | 0.037 | 0.06154 | 0.05577 | 1.435 | 1.507 |
| fall_transition (ns), middle | 0.1225, 0.008899 | 0.1225, 0.007365 | 0.08533 | 0.08109 | 0.1101 | 0.1059 | 1.291 | 1.306 |
| fall_transition (ns), largest | 1.5, 0.1584 | 1.5, 0.1085 | 0.6869 | 0.7115 | 0.6451 | 0.6617 | 0.939 | 0.930 |

### mux2i_1: S → Y (negative_unate)

Area (LEF): hd 10.01 µm², hdll 11.26 µm² (hdll/hd 1.125).

| quantity | point: hd (slew ns, load pf) | point: hdll | hd ours | hd kit | hdll ours | hdll kit | hdll/hd ours | hdll/hd kit |
|---|---|---|---:|---:|---:|---:|---:|---:|
| S capacitance (pf) | — | — | 0.004646 | 0.004653 | 0.004893 | 0.004722 | 1.053 | 1.015 |
| cell_rise (ns), smallest | 0.01, 0.0005 | 0.01, 0.0005 | 0.09579 | 0.0885 | 0.1097 | 0.0984 | 1.145 | 1.112 |
| cell_rise (ns), middle | 0.1225, 0.00586 | 0.1225, 0.004761 | 0.2264 | 0.2114 | 0.2231 | 0.2035 | 0.986 | 0.963 |
| cell_rise (ns), largest | 1.5, 0.06867 | 1.5, 0.04533 | 1.71 | 1.597 | 1.341 | 1.234 | 0.784 | 0.773 |
| cell_fall (ns), smallest | 0.01, 0.0005 | 0.01, 0.0005 | 0.03428 | 0.03838 | 0.03434 | 0.03813 | 1.002 | 0.993 |
| cell_fall (ns), middle | 0.1225, 0.00586 | 0.1225, 0.004761 | 0.1001 | 0.1057 | 0.08602 | 0.09069 | 0.859 | 0.858 |
| cell_fall (ns), largest | 1.5, 0.06867 | 1.5, 0.04533 | 0.8176 | 0.8482 | 0.5838 | 0.6032 | 0.714 | 0.711 |
| rise_transition (ns), smallest | 0.01, 0.0005 | 0.01, 0.0005 | 0.07374 | 0.06607 | 0.11 | 0.09903 | 1.492 | 1.499 |
| rise_transition (ns), middle | 0.1225, 0.00586 | 0.1225, 0.004761 | 0.1878 | 0.1712 | 0.2448 | 0.2224 | 1.304 | 1.299 |
| rise_transition (ns), largest | 1.5, 0.06867 | 1.5, 0.04533 | 1.508 | 1.412 | 1.505 | 1.39 | 0.998 | 0.985 |
| fall_transition (ns), smallest | 0.01, 0.0005 | 0.01, 0.0005 | 0.02565 | 0.02751 | 0.03449 | 0.03723 | 1.344 | 1.354 |
| fall_transition (ns), middle | 0.1225, 0.00586 | 0.1225, 0.004761 | 0.06873 | 0.07279 | 0.07823 | 0.08361 | 1.138 | 1.149 |
| fall_transition (ns), largest | 1.5, 0.06867 | 1.5, 0.04533 | 0.647 | 0.6801 | 0.603 | 0.6329 | 0.932 | 0.931 |

### ebufn_2: A → Z (positive_unate)

Area (LEF): hd 11.26 µm², hdll 12.51 µm² (hdll/hd 1.111).

| quantity | point: hd (slew ns, load pf) | point: hdll | hd ours | hd kit | hdll ours | hdll kit | hdll/hd ours | hdll/hd kit |
|---|---|---|---:|---:|---:|---:|---:|---:|
| A capacitance (pf) | — | — | 0.001832 | 0.001818 | 0.001852 | 0.001848 | 1.011 | 1.017 |
| cell_rise (ns), smallest | 0.01, 0.0005 | 0.01, 0.0005 | 0.084 | 0.08775 | 0.09456 | 0.0954 | 1.126 | 1.087 |
| cell_rise (ns), middle | 0.1225, 0.007919 | 0.1225, 0.006525 | 0.1875 | 0.1976 | 0.1845 | 0.1886 | 0.984 | 0.955 |
| cell_rise (ns), largest | 1.5, 0.1254 | 1.5, 0.08515 | 1.254 | 1.369 | 1.036 | 1.087 | 0.826 | 0.794 |
| cell_fall (ns), smallest | 0.01, 0.0005 | 0.01, 0.0005 | 0.1159 | 0.1023 | 0.1385 | 0.1157 | 1.195 | 1.131 |
| cell_fall (ns), middle | 0.1225, 0.007919 | 0.1225, 0.006525 | 0.1993 | 0.1852 | 0.2075 | 0.1815 | 1.041 | 0.980 |
| cell_fall (ns), largest | 1.5, 0.1254 | 1.5, 0.08515 | 0.9676 | 0.9108 | 0.8639 | 0.7788 | 0.893 | 0.855 |
| rise_transition (ns), smallest | 0.01, 0.0005 | 0.01, 0.0005 | 0.03634 | 0.0385 | 0.05603 | 0.05842 | 1.542 | 1.517 |
| rise_transition (ns), middle | 0.1225, 0.007919 | 0.1225, 0.006525 | 0.1166 | 0.1267 | 0.1535 | 0.1626 | 1.316 | 1.283 |
| rise_transition (ns), largest | 1.5, 0.1254 | 1.5, 0.08515 | 1.38 | 1.495 | 1.41 | 1.491 | 1.022 | 0.998 |
| fall_transition (ns), smallest | 0.01, 0.0005 | 0.01, 0.0005 | 0.02607 | 0.02321 | 0.03957 | 0.03526 | 1.518 | 1.519 |
| fall_transition (ns), middle | 0.1225, 0.007919 | 0.1225, 0.006525 | 0.05254 | 0.05196 | 0.06863 | 0.06572 | 1.306 | 1.265 |
| fall_transition (ns), largest | 1.5, 0.1254 | 1.5, 0.08515 | 0.4688 | 0.4974 | 0.4362 | 0.4611 | 0.931 | 0.927 |

### nor3_4: A → Y (negative_unate)

Area (LEF): hd 16.27 µm², hdll 17.52 µm² (hdll/hd 1.077).

| quantity | point: hd (slew ns, load pf) | point: hdll | hd ours | hd kit | hdll ours | hdll kit | hdll/hd ours | hdll/hd kit |
|---|---|---|---:|---:|---:|---:|---:|---:|
| A capacitance (pf) | — | — | 0.008636 | 0.008674 | 0.009346 | 0.008814 | 1.082 | 1.016 |
| cell_rise (ns), smallest | 0.01, 0.0005 | 0.01, 0.0005 | 0.1152 | 0.1298 | 0.1381 | 0.1493 | 1.199 | 1.150 |
| cell_rise (ns), middle | 0.1225, 0.00877 | 0.1225, 0.007104 | 0.2081 | 0.229 | 0.2175 | 0.233 | 1.045 | 1.018 |
| cell_rise (ns), largest | 1.5, 0.1538 | 1.5, 0.1009 | 1.494 | 1.622 | 1.207 | 1.283 | 0.808 | 0.791 |
| cell_fall (ns), smallest | 0.01, 0.0005 | 0.01, 0.0005 | 0.01672 | 0.01749 | 0.01613 | 0.01698 | 0.965 | 0.971 |
| cell_fall (ns), middle | 0.1225, 0.00877 | 0.1225, 0.007104 | 0.06329 | 0.06342 | 0.05427 | 0.05459 | 0.857 | 0.861 |
| cell_fall (ns), largest | 1.5, 0.1538 | 1.5, 0.1009 | 0.5196 | 0.5115 | 0.3761 | 0.3685 | 0.724 | 0.720 |
| rise_transition (ns), smallest | 0.01, 0.0005 | 0.01, 0.0005 | 0.08039 | 0.0879 | 0.1233 | 0.136 | 1.534 | 1.547 |
| rise_transition (ns), middle | 0.1225, 0.00877 | 0.1225, 0.007104 | 0.1454 | 0.1626 | 0.2016 | 0.2243 | 1.386 | 1.379 |
| rise_transition (ns), largest | 1.5, 0.1538 | 1.5, 0.1009 | 1.298 | 1.488 | 1.316 | 1.49 | 1.014 | 1.002 |
| fall_transition (ns), smallest | 0.01, 0.0005 | 0.01, 0.0005 | 0.01443 | 0.01776 | 0.01992 | 0.02472 | 1.381 | 1.392 |
| fall_transition (ns), middle | 0.1225, 0.00877 | 0.1225, 0.007104 | 0.0418 | 0.04685 | 0.04575 | 0.0523 | 1.095 | 1.116 |
| fall_transition (ns), largest | 1.5, 0.1538 | 1.5, 0.1009 | 0.4443 | 0.472 | 0.4237 | 0.4537 | 0.954 | 0.961 |

### xnor2_1: A → Y (negative_unate)

Area (LEF): hd 8.758 µm², hdll 10.01 µm² (hdll/hd 1.143).

| quantity | point: hd (slew ns, load pf) | point: hdll | hd ours | hd kit | hdll ours | hdll kit | hdll/hd ours | hdll/hd kit |
|---|---|---|---:|---:|---:|---:|---:|---:|
| A capacitance (pf) | — | — | 0.004341 | 0.004508 | 0.004676 | 0.004608 | 1.077 | 1.022 |
| cell_rise (ns), smallest | 0.01, 0.0005 | 0.01, 0.0005 | 0.09415 | 0.09412 | 0.1096 | 0.107 | 1.164 | 1.137 |
| cell_rise (ns), middle | 0.1225, 0.005899 | 0.1225, 0.004797 | 0.2231 | 0.2226 | 0.2221 | 0.2171 | 0.995 | 0.975 |
| cell_rise (ns), largest | 1.5, 0.06959 | 1.5, 0.04602 | 1.719 | 1.716 | 1.348 | 1.331 | 0.784 | 0.776 |
| cell_fall (ns), smallest | 0.01, 0.0005 | 0.01, 0.0005 | 0.03639 | 0.03741 | 0.03667 | 0.03716 | 1.008 | 0.993 |
| cell_fall (ns), middle | 0.1225, 0.005899 | 0.1225, 0.004797 | 0.1024 | 0.1038 | 0.08917 | 0.08989 | 0.871 | 0.866 |
| cell_fall (ns), largest | 1.5, 0.06959 | 1.5, 0.04602 | 0.8233 | 0.827 | 0.5891 | 0.5908 | 0.716 | 0.714 |
| rise_transition (ns), smallest | 0.01, 0.0005 | 0.01, 0.0005 | 0.07616 | 0.07146 | 0.1158 | 0.1096 | 1.521 | 1.534 |
| rise_transition (ns), middle | 0.1225, 0.005899 | 0.1225, 0.004797 | 0.1888 | 0.1814 | 0.249 | 0.24 | 1.318 | 1.323 |
| rise_transition (ns), largest | 1.5, 0.06959 | 1.5, 0.04602 | 1.526 | 1.484 | 1.528 | 1.491 | 1.001 | 1.004 |
| fall_transition (ns), smallest | 0.01, 0.0005 | 0.01, 0.0005 | 0.0243 | 0.02551 | 0.03318 | 0.03473 | 1.366 | 1.361 |
| fall_transition (ns), middle | 0.1225, 0.005899 | 0.1225, 0.004797 | 0.06696 | 0.06839 | 0.07709 | 0.07893 | 1.151 | 1.154 |
| fall_transition (ns), largest | 1.5, 0.06959 | 1.5, 0.04602 | 0.6482 | 0.657 | 0.6032 | 0.6135 | 0.931 | 0.934 |

### clkinv_8: A → Y (negative_unate)

Area (LEF): hd 16.27 µm², hdll 17.52 µm² (hdll/hd 1.077).

| quantity | point: hd (slew ns, load pf) | point: hdll | hd ours | hd kit | hdll ours | hdll kit | hdll/hd ours | hdll/hd kit |
|---|---|---|---:|---:|---:|---:|---:|---:|
| A capacitance (pf) | — | — | 0.02104 | 0.02021 | 0.02264 | 0.02065 | 1.076 | 1.022 |
| cell_rise (ns), smallest | 0.01, 0.0005 | 0.01, 0.0005 | 0.01537 | 0.01776 | 0.01656 | 0.01945 | 1.077 | 1.095 |
| cell_rise (ns), middle | 0.1225, 0.02628 | 0.1225, 0.02189 | 0.08049 | 0.08733 | 0.07282 | 0.07813 | 0.905 | 0.895 |
| cell_rise (ns), largest | 1.5, 1.382 | 1.5, 0.9586 | 1.563 | 1.722 | 1.22 | 1.332 | 0.781 | 0.773 |
| cell_fall (ns), smallest | 0.01, 0.0005 | 0.01, 0.0005 | 0.0168 | 0.01924 | 0.01739 | 0.02021 | 1.035 | 1.050 |
| cell_fall (ns), middle | 0.1225, 0.02628 | 0.1225, 0.02189 | 0.07004 | 0.07592 | 0.05977 | 0.06489 | 0.853 | 0.855 |
| cell_fall (ns), largest | 1.5, 1.382 | 1.5, 0.9586 | 1.473 | 1.601 | 1.06 | 1.148 | 0.719 | 0.717 |
| rise_transition (ns), smallest | 0.01, 0.0005 | 0.01, 0.0005 | 0.00912 | 0.009953 | 0.01387 | 0.01577 | 1.521 | 1.584 |
| rise_transition (ns), middle | 0.1225, 0.02628 | 0.1225, 0.02189 | 0.04682 | 0.05113 | 0.04911 | 0.05605 | 1.049 | 1.096 |
| rise_transition (ns), largest | 1.5, 1.382 | 1.5, 0.9586 | 1.248 | 1.5 | 1.223 | 1.497 | 0.980 | 0.998 |
| fall_transition (ns), smallest | 0.01, 0.0005 | 0.01, 0.0005 | 0.008345 | 0.009022 | 0.01164 | 0.013 | 1.394 | 1.441 |
| fall_transition (ns), middle | 0.1225, 0.02628 | 0.1225, 0.02189 | 0.04663 | 0.0504 | 0.04912 | 0.05392 | 1.053 | 1.070 |
| fall_transition (ns), largest | 1.5, 1.382 | 1.5, 0.9586 | 1.233 | 1.46 | 1.159 | 1.379 | 0.940 | 0.945 |

### nand2_1: A → Y (negative_unate)

Area (LEF): hd 3.754 µm², hdll 5.005 µm² (hdll/hd 1.333).

| quantity | point: hd (slew ns, load pf) | point: hdll | hd ours | hd kit | hdll ours | hdll kit | hdll/hd ours | hdll/hd kit |
|---|---|---|---:|---:|---:|---:|---:|---:|
| A capacitance (pf) | — | — | 0.00213 | 0.002315 | 0.002273 | 0.002344 | 1.067 | 1.013 |
| cell_rise (ns), smallest | 0.01, 0.0005 | 0.01, 0.0005 | 0.02879 | 0.02401 | 0.03171 | 0.02682 | 1.101 | 1.117 |
| cell_rise (ns), middle | 0.1225, 0.009128 | 0.1225, 0.007572 | 0.1444 | 0.128 | 0.1298 | 0.1139 | 0.899 | 0.890 |
| cell_rise (ns), largest | 1.5, 0.1666 | 1.5, 0.1147 | 1.95 | 1.718 | 1.509 | 1.334 | 0.774 | 0.776 |
| cell_fall (ns), smallest | 0.01, 0.0005 | 0.01, 0.0005 | 0.02236 | 0.02063 | 0.02263 | 0.02115 | 1.012 | 1.025 |
| cell_fall (ns), middle | 0.1225, 0.009128 | 0.1225, 0.007572 | 0.1083 | 0.1039 | 0.08997 | 0.08573 | 0.831 | 0.825 |
| cell_fall (ns), largest | 1.5, 0.1666 | 1.5, 0.1147 | 1.445 | 1.385 | 1.034 | 0.9892 | 0.715 | 0.714 |
| rise_transition (ns), smallest | 0.01, 0.0005 | 0.01, 0.0005 | 0.02394 | 0.01777 | 0.03524 | 0.02865 | 1.472 | 1.612 |
| rise_transition (ns), middle | 0.1225, 0.009128 | 0.1225, 0.007572 | 0.1152 | 0.09636 | 0.1407 | 0.1194 | 1.221 | 1.239 |
| rise_transition (ns), largest | 1.5, 0.1666 | 1.5, 0.1147 | 1.769 | 1.496 | 1.738 | 1.497 | 0.982 | 1.001 |
| fall_transition (ns), smallest | 0.01, 0.0005 | 0.01, 0.0005 | 0.01723 | 0.01438 | 0.02353 | 0.02073 | 1.366 | 1.442 |
| fall_transition (ns), middle | 0.1225, 0.009128 | 0.1225, 0.007572 | 0.08525 | 0.07981 | 0.0949 | 0.08846 | 1.113 | 1.108 |
| fall_transition (ns), largest | 1.5, 0.1666 | 1.5, 0.1147 | 1.268 | 1.207 | 1.186 | 1.121 | 0.936 | 0.929 |

### buf_1: A → X (positive_unate)

Area (LEF): hd 3.754 µm², hdll 5.005 µm² (hdll/hd 1.333).

| quantity | point: hd (slew ns, load pf) | point: hdll | hd ours | hd kit | hdll ours | hdll kit | hdll/hd ours | hdll/hd kit |
|---|---|---|---:|---:|---:|---:|---:|---:|
| A capacitance (pf) | — | — | 0.002116 | 0.002103 | 0.002168 | 0.002121 | 1.024 | 1.009 |
| cell_rise (ns), smallest | 0.01, 0.0005 | 0.01, 0.0005 | 0.05367 | 0.04906 | 0.05924 | 0.05312 | 1.104 | 1.083 |
| cell_rise (ns), middle | 0.1225, 0.008063 | 0.1225, 0.006655 | 0.1605 | 0.144 | 0.1549 | 0.1364 | 0.965 | 0.948 |
| cell_rise (ns), largest | 1.5, 0.13 | 1.5, 0.08859 | 1.35 | 1.167 | 1.082 | 0.9195 | 0.802 | 0.788 |
| cell_fall (ns), smallest | 0.01, 0.0005 | 0.01, 0.0005 | 0.06836 | 0.05934 | 0.07803 | 0.06659 | 1.142 | 1.122 |
| cell_fall (ns), middle | 0.1225, 0.008063 | 0.1225, 0.006655 | 0.157 | 0.1465 | 0.1508 | 0.1364 | 0.960 | 0.931 |
| cell_fall (ns), largest | 1.5, 0.13 | 1.5, 0.08859 | 1.003 | 0.9386 | 0.8416 | 0.7548 | 0.839 | 0.804 |
| rise_transition (ns), smallest | 0.01, 0.0005 | 0.01, 0.0005 | 0.02387 | 0.01998 | 0.03549 | 0.0304 | 1.487 | 1.521 |
| rise_transition (ns), middle | 0.1225, 0.008063 | 0.1225, 0.006655 | 0.1232 | 0.1055 | 0.154 | 0.1324 | 1.250 | 1.255 |
| rise_transition (ns), largest | 1.5, 0.13 | 1.5, 0.08859 | 1.734 | 1.494 | 1.739 | 1.497 | 1.003 | 1.002 |
| fall_transition (ns), smallest | 0.01, 0.0005 | 0.01, 0.0005 | 0.01644 | 0.01489 | 0.02332 | 0.02166 | 1.419 | 1.455 |
| fall_transition (ns), middle | 0.1225, 0.008063 | 0.1225, 0.006655 | 0.05613 | 0.05538 | 0.06685 | 0.06588 | 1.191 | 1.190 |
| fall_transition (ns), largest | 1.5, 0.13 | 1.5, 0.08859 | 0.7243 | 0.7279 | 0.6631 | 0.6686 | 0.916 | 0.919 |

## Twins at ss_n40C_1v44, plain netlists

Ratios are hdll/hd. Delay and transition ratios: median over the three reference points of the rise and fall tables. Points: smallest, middle and largest index of each library's own grid for the arc (the grids of the two kits differ; each point is named in the detail tables, given for the first corner only).

| twin | arc | area hd / hdll (µm²) | area ratio | cap ratio ours | cap ratio kits | delay ratio ours (median of 6) | delay ratio kits | transition ratio ours | transition ratio kits |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|
| a2bb2o_1 | A1_N→X (negative_unate) | 10.01 / 11.26 | 1.125 | 1.055 | 1.012 | 0.981 | 0.959 | 1.273 | 1.247 |
| mux2i_1 | S→Y (negative_unate) | 10.01 / 11.26 | 1.125 | 1.059 | 1.014 | 0.911 | 0.88 | 1.265 | 1.215 |
| ebufn_2 | A→Z (positive_unate) | 11.26 / 12.51 | 1.111 | 1.034 | 1.023 | 1.051 | 0.973 | 1.399 | 1.261 |
| nor3_4 | A→Y (negative_unate) | 16.27 / 17.52 | 1.077 | 1.070 | 1.021 | 0.873 | 0.876 | 1.25 | 1.188 |
| xnor2_1 | A→Y (negative_unate) | 8.758 / 10.01 | 1.143 | 1.065 | 1.025 | 0.904 | 0.882 | 1.257 | 1.214 |
| clkinv_8 | A→Y (negative_unate) | 16.27 / 17.52 | 1.077 | 1.077 | 1.021 | 0.841 | 0.834 | 1.252 | 1.178 |
| nand2_1 | A→Y (negative_unate) | 3.754 / 5.005 | 1.333 | 1.065 | 1.012 | 0.879 | 0.847 | 1.238 | 1.19 |
| buf_1 | A→X (positive_unate) | 3.754 / 5.005 | 1.333 | 1.049 | 1.011 | 0.973 | 0.957 | 1.246 | 1.241 |



## Twins at ss_n40C_1v44, Magic netlists

Ratios are hdll/hd. Delay and transition ratios: median over the three reference points of the rise and fall tables. Points: smallest, middle and largest index of each library's own grid for the arc (the grids of the two kits differ; each point is named in the detail tables, given for the first corner only).

| twin | arc | area hd / hdll (µm²) | area ratio | cap ratio ours | cap ratio kits | delay ratio ours (median of 6) | delay ratio kits | transition ratio ours | transition ratio kits |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|
| a2bb2o_1 | A1_N→X (negative_unate) | 10.01 / 11.26 | 1.125 | 1.025 | 1.012 | 0.986 | 0.959 | 1.29 | 1.247 |
| mux2i_1 | S→Y (negative_unate) | 10.01 / 11.26 | 1.125 | 1.050 | 1.014 | 0.914 | 0.88 | 1.264 | 1.215 |
| ebufn_2 | A→Z (positive_unate) | 11.26 / 12.51 | 1.111 | 1.019 | 1.023 | 1.085 | 0.973 | 1.455 | 1.261 |
| nor3_4 | A→Y (negative_unate) | 16.27 / 17.52 | 1.077 | 1.074 | 1.021 | 0.897 | 0.876 | 1.271 | 1.188 |
| xnor2_1 | A→Y (negative_unate) | 8.758 / 10.01 | 1.143 | 1.068 | 1.025 | 0.923 | 0.882 | 1.283 | 1.214 |
| clkinv_8 | A→Y (negative_unate) | 16.27 / 17.52 | 1.077 | 1.078 | 1.021 | 0.853 | 0.834 | 1.285 | 1.178 |
| nand2_1 | A→Y (negative_unate) | 3.754 / 5.005 | 1.333 | 1.063 | 1.012 | 0.892 | 0.847 | 1.264 | 1.19 |
| buf_1 | A→X (positive_unate) | 3.754 / 5.005 | 1.333 | 1.027 | 1.011 | 1.011 | 0.957 | 1.295 | 1.241 |



## Twins at ff_100C_1v95, plain netlists

Ratios are hdll/hd. Delay and transition ratios: median over the three reference points of the rise and fall tables. Points: smallest, middle and largest index of each library's own grid for the arc (the grids of the two kits differ; each point is named in the detail tables, given for the first corner only).

| twin | arc | area hd / hdll (µm²) | area ratio | cap ratio ours | cap ratio kits | delay ratio ours (median of 6) | delay ratio kits | transition ratio ours | transition ratio kits |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|
| a2bb2o_1 | A1_N→X (negative_unate) | 10.01 / 11.26 | 1.125 | 1.038 | 1.014 | 1.028 | 1.127 | 1.175 | 1.399 |
| mux2i_1 | S→Y (negative_unate) | 10.01 / 11.26 | 1.125 | 1.067 | 1.021 | 0.909 | 0.929 | 1.167 | 1.206 |
| ebufn_2 | A→Z (positive_unate) | 11.26 / 12.51 | 1.111 | 1.047 | 1.020 | 0.991 | 0.976 | 1.248 | 1.269 |
| nor3_4 | A→Y (negative_unate) | 16.27 / 17.52 | 1.077 | 1.063 | 1.021 | 0.912 | 0.934 | 1.221 | 1.239 |
| xnor2_1 | A→Y (negative_unate) | 8.758 / 10.01 | 1.143 | 1.074 | 1.026 | 0.912 | 0.936 | 1.173 | 1.233 |
| clkinv_8 | A→Y (negative_unate) | 16.27 / 17.52 | 1.077 | 1.113 | 1.030 | 0.904 | 0.941 | 1.038 | 1.134 |
| nand2_1 | A→Y (negative_unate) | 3.754 / 5.005 | 1.333 | 1.071 | 1.021 | 0.823 | 0.861 | 1.047 | 1.133 |
| buf_1 | A→X (positive_unate) | 3.754 / 5.005 | 1.333 | 1.051 | 1.013 | 0.954 | 0.959 | 1.158 | 1.196 |



## Twins at ff_100C_1v95, Magic netlists

Ratios are hdll/hd. Delay and transition ratios: median over the three reference points of the rise and fall tables. Points: smallest, middle and largest index of each library's own grid for the arc (the grids of the two kits differ; each point is named in the detail tables, given for the first corner only).

| twin | arc | area hd / hdll (µm²) | area ratio | cap ratio ours | cap ratio kits | delay ratio ours (median of 6) | delay ratio kits | transition ratio ours | transition ratio kits |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|
| a2bb2o_1 | A1_N→X (negative_unate) | 10.01 / 11.26 | 1.125 | 1.037 | 1.014 | 1.041 | 1.127 | 1.198 | 1.399 |
| mux2i_1 | S→Y (negative_unate) | 10.01 / 11.26 | 1.125 | 1.052 | 1.021 | 0.921 | 0.929 | 1.197 | 1.206 |
| ebufn_2 | A→Z (positive_unate) | 11.26 / 12.51 | 1.111 | 1.016 | 1.020 | 1.001 | 0.976 | 1.294 | 1.269 |
| nor3_4 | A→Y (negative_unate) | 16.27 / 17.52 | 1.077 | 1.088 | 1.021 | 0.927 | 0.934 | 1.265 | 1.239 |
| xnor2_1 | A→Y (negative_unate) | 8.758 / 10.01 | 1.143 | 1.077 | 1.026 | 0.931 | 0.936 | 1.21 | 1.233 |
| clkinv_8 | A→Y (negative_unate) | 16.27 / 17.52 | 1.077 | 1.098 | 1.030 | 0.934 | 0.941 | 1.054 | 1.134 |
| nand2_1 | A→Y (negative_unate) | 3.754 / 5.005 | 1.333 | 1.067 | 1.021 | 0.832 | 0.861 | 1.07 | 1.133 |
| buf_1 | A→X (positive_unate) | 3.754 / 5.005 | 1.333 | 1.020 | 1.013 | 0.959 | 0.959 | 1.185 | 1.196 |


