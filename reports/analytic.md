# The closed forms against SPICE

All figures from `tclsh scripts/analytic_report.tcl` after `./run main` (tt, plain netlists unless said).

## Kurnaz et al., worked example

| quantity | ours | paper |
|---|---:|---:|
| arctanh(1/sqrt 2) | 0.8814 | 0.8814 |
| tau_PLH, C = 274.223 fF, beta = 737.389 uA/V2, I = 50 uA | 1.2587 ns | 1.26 ns |
| tau_PLH with r_o = 100 kohm, eq. 15/16 as coded: transistor current with the leak through r_o, beta(v-VT)^2 + v/r_o, reaches I/2 | 1.1411 ns | 1.4 ns |
| the same, square-law current beta(v-VT)^2 at half its final value | 1.3413 ns | 1.4 ns |
| the same, square-law current beta(v-VT)^2 at I/2 | 1.6151 ns | 1.4 ns |
| C of eq. 17: 3x64.22 + 14.11 + 7x9.6 fF | 273.970 fF | 274.223 fF (stated) |

The printed components sum to 273.970 fF, 0.253 fF short of the stated total. The r_o rows solve eq. 13 (C dv/dt = I - beta(v-VT)^2 - v/r_o, v(0) = VT) in real form; they differ only in what "half" means. Eq. 15/16 as printed and coded counts the leak through r_o as output current and gives 1.141 ns; the paper's 1.4 ns lies between the two square-law-current criteria (1.341 and 1.615 ns) and matches none of the three. Each closed form agrees with an RK4 solution of eq. 13 to 1e-3 (`tests/analytic.test`, analytic-1.4 and 1.5).

## idsat: n fitted to our own runs

tpd = CL*Vdd/n*(1/Idsatn + 1/Idsatp), least squares over our transient delays of inv_1 at every grid load: **n = 3.648** (rms residual 6.87 ps, relative rms 27.1 %); the paper's n = 3.7 is only compared.

## Side by side

```
mux2i_1 S          held    switching       miller
spice           0.00386      0.00391         4e-5
overlap          0.0039      0.00408      0.00018
junction         0.0039      0.00408      0.00018
(pF, rise, slew 0.1225 ns)

fa_1 CIN->COUT  cell_rise  cell_fall    rise_tr    fall_tr
spice          0.1839     0.3183     0.1036     0.0862
sqlaw          0.2097     0.4005     0.2111      0.017
idsat          0.1112      0.167     0.0849     0.0384
(ns, slew 0.1225 ns, load 8.85 fF)
```

## junction against overlap

Decision: **junction = overlap + the drain-bulk junctions of diffusions on the pin's own node**, at the operating biases (eq. 19), from the netlist's ad/as/pd/ps (zero on the plain netlists, so only BSIM4's gate-edge sidewall term cjswg*W is left; Magic gives the drawn values). On the hd library no input pin touches a diffusion: 0 of 23 input pins of the eight mission cells have one, so junction equals overlap there, on both netlists. The other reading, the junctions of the diffusion nodes the pin's transistors drive (`-drains 1`), loads those nodes and not the pin; it is available for study, not the default:

| pin | junction (fF, switching, rise) | with -drains 1 (fF) |
|---|---:|---:|
| mux2i_1/A0 | 2.068 | 3.428 |
| mux2i_1/A1 | 2.068 | 3.428 |
| mux2i_1/S | 4.080 | 4.952 |
| fa_1/A | 3.764 | 5.868 |
| fa_1/B | 3.775 | 6.548 |
| fa_1/CIN | 2.883 | 5.068 |

## Planted fault: the Miller doubling dropped

Judged against SPICE, not against the model: on the pin of the eight mission cells where overlap is the largest share of the overlap method's capacitance, a2bb2o_1/A2_N capacitance, overlap view (overlap 38.9 % of it), farads, against fresh SPICE switching 0.9911 fF: unfaulted 1.052 fF (+6.14 %), Miller dropped 0.9155 fF (-7.63 %), a move of -0.137 fF (-13.78 % of SPICE); the view's own spread over 23 pins: 21.48% (mux2i_1/A1). Caught needs the faulty value beyond 10 % of fresh SPICE (the capacitance gate of the spice comparison on the Magic netlist) and beyond the view's own spread: **NOT caught, a row of GAPS.md (fault/miller/mission)** (|error| 7.63 %; tests/analytic.test analytic-3.6). The fault moves the pin by more than the tolerance, but the unfaulted view already sits above SPICE, so the faulty value lands on the other side of it, within the tolerance; and the view's error on other pins is larger than the move: by capacitance against SPICE this fault is not separable from the model's own error.

## Each analytic view against our spice view

| view | cap median | delay median | slew median | histograms |
|---|---:|---:|---:|---|
| docap_sky130_fd_sc_hd__tt_025C_1v80_overlap | 10.7% | 0.0% | 0.0% | docap_sky130_fd_sc_hd__tt_025C_1v80_overlap_cap.png, docap_sky130_fd_sc_hd__tt_025C_1v80_overlap_delay.png, docap_sky130_fd_sc_hd__tt_025C_1v80_overlap_slew.png |
| docap_sky130_fd_sc_hd__tt_025C_1v80_junction | 10.7% | 0.0% | 0.0% | docap_sky130_fd_sc_hd__tt_025C_1v80_junction_cap.png, docap_sky130_fd_sc_hd__tt_025C_1v80_junction_delay.png, docap_sky130_fd_sc_hd__tt_025C_1v80_junction_slew.png |
| docap_sky130_fd_sc_hd__tt_025C_1v80_sqlaw | 10.7% | 48.3% | 73.0% | docap_sky130_fd_sc_hd__tt_025C_1v80_sqlaw_cap.png, docap_sky130_fd_sc_hd__tt_025C_1v80_sqlaw_delay.png, docap_sky130_fd_sc_hd__tt_025C_1v80_sqlaw_slew.png |
| docap_sky130_fd_sc_hd__tt_025C_1v80_idsat | 10.7% | 44.1% | 22.0% | docap_sky130_fd_sc_hd__tt_025C_1v80_idsat_cap.png, docap_sky130_fd_sc_hd__tt_025C_1v80_idsat_delay.png, docap_sky130_fd_sc_hd__tt_025C_1v80_idsat_slew.png |

The overlap and junction views keep the spice view's timing tables (their delay error is 0 by construction); sqlaw and idsat keep the spice view's three-state tables. Neither delay form depends on the input slew (both are step-input models). Both count the fingers in parallel with each device of the conducting path (clkinv_8 has 8 per side); the square-law equivalent circuit played back in ngspice against the cell is in reports/playback.md.

Committed histograms of delay against our spice view: [sqlaw](hist/docap_sky130_fd_sc_hd__tt_025C_1v80_sqlaw_delay.png), [idsat](hist/docap_sky130_fd_sc_hd__tt_025C_1v80_idsat_delay.png) (the spike at 0 is the three-state tables both keep; the others are written to the folder given by -hist).

## Each analytic view against the kit

| view | cap median | delay median | slew median |
|---|---:|---:|---:|
| docap_sky130_fd_sc_hd__tt_025C_1v80_overlap | 14.0% | 16.7% | 13.7% |
| docap_sky130_fd_sc_hd__tt_025C_1v80_junction | 14.0% | 16.7% | 13.7% |
| docap_sky130_fd_sc_hd__tt_025C_1v80_sqlaw | 14.0% | 57.1% | 72.1% |
| docap_sky130_fd_sc_hd__tt_025C_1v80_idsat | 14.0% | 59.5% | 36.1% |

Reproduce: `./run main && tclsh scripts/analytic_report.tcl`.
