# Pin capacitance: which measurement matches the kit

Cells: a2bb2o_1, mux2i_1, fa_1, ebufn_2, nor3_4, xnor2_1, clkinv_8, o311ai_2 (23 pins, rise and fall), netlist magic, tt, switching load 0.00890 pF.
Held = a side vector for which the pin moves no output (switching where none exists); switching = the mean over sensitising vectors.
Window ramp = charge from the source over the input ramp only; full = ramp plus settling.

| slew (ns) | window | kind | median abs error | worst abs error |
|---|---|---|---|---|
| 0.0231 | ramp | held | 9.5 % | 32.7 % |
| 0.0231 | ramp | switching | 8.0 % | 13.8 % |
| 0.0231 | full | held | 7.8 % | 32.3 % |
| 0.0231 | full | switching | 7.3 % | 19.6 % |
| 0.1225 | ramp | held | 5.3 % | 32.4 % |
| 0.1225 | ramp | switching | 4.0 % | 13.2 % |
| 0.1225 | full | held | 7.8 % | 32.3 % |
| 0.1225 | full | switching | 7.3 % | 20.5 % |
| 0.6507 | ramp | held | 9.2 % | 32.3 % |
| 0.6507 | ramp | switching | 8.0 % | 26.6 % |
| 0.6507 | full | held | 9.5 % | 32.3 % |
| 0.6507 | full | switching | 9.5 % | 26.6 % |

Reproduce: `tclsh scripts/pincap_study.tcl -netlist magic`

Cells: a2bb2o_1, mux2i_1, fa_1, ebufn_2, nor3_4, xnor2_1, clkinv_8, o311ai_2 (23 pins, rise and fall), netlist spice, tt, switching load 0.00890 pF.
Held = a side vector for which the pin moves no output (switching where none exists); switching = the mean over sensitising vectors.
Window ramp = charge from the source over the input ramp only; full = ramp plus settling.

| slew (ns) | window | kind | median abs error | worst abs error |
|---|---|---|---|---|
| 0.0231 | ramp | held | 33.6 % | 49.6 % |
| 0.0231 | ramp | switching | 27.0 % | 46.4 % |
| 0.0231 | full | held | 29.7 % | 50.0 % |
| 0.0231 | full | switching | 17.3 % | 43.5 % |
| 0.1225 | ramp | held | 29.8 % | 49.3 % |
| 0.1225 | ramp | switching | 24.5 % | 44.3 % |
| 0.1225 | full | held | 29.7 % | 49.9 % |
| 0.1225 | full | switching | 19.0 % | 43.4 % |
| 0.6507 | ramp | held | 32.2 % | 50.7 % |
| 0.6507 | ramp | switching | 31.5 % | 50.7 % |
| 0.6507 | full | held | 32.8 % | 50.7 % |
| 0.6507 | full | switching | 30.9 % | 50.7 % |

Reproduce: `tclsh scripts/pincap_study.tcl -netlist spice`

**Choice:** charge over the input ramp only, at the grid's middle slew (index 3, 0.1225 ns), switching runs (mean over sensitising vectors): 4.0 % median error against the kit with Magic netlists, the best of the twelve. The plain netlists lack wiring capacitance and sit 17–34 % low whatever the window; their best (full window, fast slew) is not used, since it fits the wrong netlist.
