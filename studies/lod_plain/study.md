# The plain netlist with a length of diffusion

Question: should the kit's plain SPICE netlist (`-netlist spice`) carry
`sa`/`sb`/`sd`, as the Magic netlists do since `docap::lod`? The kit's
plain hd netlist has none (nor drain/source areas); the kit's CDL gives
every device of sky130_fd_sc_hd `sa = sb = 0.265 um`, `sd = 0.28 um`.

`studies/lod_plain/study.tcl` characterises ten cells at tt on the kit's
grid with the plain subcircuit as shipped, with the CDL's one value on
every device (`plain+cdl`), with the per-finger values of docap's Magic
extraction on the matching devices (`plain+layout`), and the Magic
extraction itself (C only), each compared with the kit's tt tables at the
kit's grid points.

tt_025C_1v80 against the kit's tables at its grid points: delay / slew median |error| %; cell_rise / cell_fall signed median %.
Made by `tclsh studies/lod_plain/study.tcl -jobs 3` at commit e50f696.

| cell | plain | plain+cdl | plain+layout | magic |
|---|---|---|---|---|
| inv_1 | 15.5 / 13.6 (+12.6 / -19.5) | 10.3 / 12.3 (-2.1 / -12.9) | 10.2 / 12.3 (-2.4 / -12.8) | 6.0 / 3.0 (+1.7 / -7.6) |
| inv_2 | 11.0 / 8.3 (+4.9 / -14.8) | 8.9 / 9.7 (-9.9 / -7.5) | 8.4 / 9.7 (-4.0 / -10.5) | 5.2 / 3.9 (-1.1 / -7.1) |
| clkinv_1 | 14.6 / 14.0 (+2.5 / -18.3) | 13.2 / 13.4 (-12.6 / -13.5) | 11.4 / 13.0 (-6.9 / -13.8) | 6.0 / 5.7 (-2.2 / -8.5) |
| nand2_1 | 11.2 / 11.2 (+4.4 / -16.5) | 9.8 / 10.4 (-10.2 / -9.2) | 9.3 / 10.7 (-4.9 / -12.0) | 3.1 / 2.6 (+0.7 / -5.2) |
| nor2_1 | 11.7 / 11.5 (+6.6 / -18.2) | 10.0 / 10.7 (-9.8 / -10.1) | 10.2 / 11.0 (-4.7 / -13.2) | 4.7 / 3.7 (+2.9 / -6.1) |
| buf_1 | 14.2 / 16.8 (-18.7 / -13.9) | 19.0 / 16.6 (-19.1 / -18.9) | 16.1 / 17.1 (-19.4 / -15.3) | 2.1 / 3.5 (-2.0 / -0.1) |
| inv_4 | 15.3 / 15.4 (-9.5 / -18.3) | 19.6 / 18.2 (-22.3 / -12.5) | 15.1 / 16.7 (-13.0 / -16.6) | 10.0 / 9.7 (-6.4 / -10.7) |
| xnor2_1 | 20.9 / 21.5 (-20.3 / -21.5) | 25.5 / 25.4 (-26.9 / -22.7) | 20.3 / 20.6 (-20.4 / -20.3) | 7.0 / 12.0 (-5.7 / -8.3) |
| clkinv_8 | 23.4 / 23.9 (-23.7 / -22.0) | 27.2 / 23.4 (-35.0 / -14.5) | 22.3 / 23.9 (-22.3 / -22.3) | 11.8 / 14.4 (-11.5 / -11.8) |
| nor3_4 | 24.2 / 27.2 (-24.4 / -23.2) | 29.3 / 30.5 (-36.6 / -13.9) | 23.6 / 27.2 (-22.9 / -24.0) | 13.0 / 17.7 (-12.6 / -13.0) |

(The run was made with the script's library at commit e50f696; the script is
the one committed beside this file.)

What it shows:
- The CDL's one value brings the x1 cells closer (inv_1 delay 15.5 to 10.3 %,
  cell_rise +12.6 to -2.1 %) and sends every multi-finger cell further away:
  its inner fingers sit 0.68 to 3.2 um from the end of their diffusion, not
  0.265 um, so their pfets come out too strong (cell_rise: inv_4 -9.5 to
  -22.3 %, clkinv_8 -23.7 to -35.0 %, nor3_4 -24.4 to -36.6 %; nor3_4's delay
  median 24.2 to 29.3 %, past gate (a)'s 25 % for a plain netlist).
- The layout's per-finger values move the plain cells' delay median by 5.3
  points at most (inv_1), 0.2 to 1.1 on the drives of 4 and 8: what the plain netlist lacks against the kit is mostly the layout's
  capacitance (wiring, drain and source junctions), which the Magic
  extraction has (its column).
- So the plain netlist stays as the kit ships it: the kit's own device list,
  judged by gate (a)'s 25 % bound. Giving it values from the CDL would make it
  neither the kit's netlist nor the layout's, and worse on the large drives.
