# The closed forms against SPICE

All figures from `tclsh scripts/analytic_report.tcl` after `./run main` (tt, plain netlists unless said).

## Kurnaz et al., worked example

| quantity | ours | paper |
|---|---:|---:|
| arctanh(1/sqrt 2) | 0.8814 | 0.8814 |
| tau_PLH, C = 274.223 fF, beta = 737.389 uA/V2, I = 50 uA | 1.2587 ns | 1.26 ns |
| tau_PLH with r_o = 100 kohm (eqs. 13-16) | 1.1411 ns | 1.4 ns |
| C of eq. 17: 3x64.22 + 14.11 + 7x9.6 fF | 273.970 fF | 274.223 fF (stated) |

The printed components sum to 273.970 fF, 0.253 fF short of the stated total. Our r_o result solves eq. 13 in real form with the condition of eq. 16 (capacitor current I/2); the printed eq. 15 (ArcTan of imaginary arguments) does not reproduce 1.4 ns under either reading we tried; we report, not gate, the difference.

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

## Each analytic view against our spice view

| view | cap median | delay median | slew median | histograms |
|---|---:|---:|---:|---|
| docap_sky130_fd_sc_hd__tt_025C_1v80_overlap | 10.7% | 0.0% | 0.0% | docap_sky130_fd_sc_hd__tt_025C_1v80_overlap_cap.png, docap_sky130_fd_sc_hd__tt_025C_1v80_overlap_delay.png, docap_sky130_fd_sc_hd__tt_025C_1v80_overlap_slew.png |
| docap_sky130_fd_sc_hd__tt_025C_1v80_junction | 10.7% | 0.0% | 0.0% | docap_sky130_fd_sc_hd__tt_025C_1v80_junction_cap.png, docap_sky130_fd_sc_hd__tt_025C_1v80_junction_delay.png, docap_sky130_fd_sc_hd__tt_025C_1v80_junction_slew.png |
| docap_sky130_fd_sc_hd__tt_025C_1v80_sqlaw | 10.7% | 49.9% | 77.4% | docap_sky130_fd_sc_hd__tt_025C_1v80_sqlaw_cap.png, docap_sky130_fd_sc_hd__tt_025C_1v80_sqlaw_delay.png, docap_sky130_fd_sc_hd__tt_025C_1v80_sqlaw_slew.png |
| docap_sky130_fd_sc_hd__tt_025C_1v80_idsat | 10.7% | 45.4% | 31.8% | docap_sky130_fd_sc_hd__tt_025C_1v80_idsat_cap.png, docap_sky130_fd_sc_hd__tt_025C_1v80_idsat_delay.png, docap_sky130_fd_sc_hd__tt_025C_1v80_idsat_slew.png |

The overlap and junction views keep the spice view's timing tables (their delay error is 0 by construction); sqlaw and idsat keep the spice view's three-state tables. Neither delay form depends on the input slew (both are step-input models).

## Each analytic view against the kit

| view | cap median | delay median | slew median |
|---|---:|---:|---:|
| docap_sky130_fd_sc_hd__tt_025C_1v80_overlap | 14.0% | 16.7% | 13.7% |
| docap_sky130_fd_sc_hd__tt_025C_1v80_junction | 14.0% | 16.7% | 13.7% |
| docap_sky130_fd_sc_hd__tt_025C_1v80_sqlaw | 14.0% | 55.3% | 75.3% |
| docap_sky130_fd_sc_hd__tt_025C_1v80_idsat | 14.0% | 57.4% | 38.9% |

Reproduce: `./run main && tclsh scripts/analytic_report.tcl`.
