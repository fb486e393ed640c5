# gcd_path under docap's Liberty against the kit's

The design `tests/cases/gcd_path/gcd_path.v` (its wires from `gcd_path.spef`, its conditions from `gcd_path.sdc`; `tests/cases/gcd_path/README.md` says where it comes from) timed by OpenSTA under docap's Liberty of its 21 cell types and under the kit's shipped Liberty of the same corner: each end port's latest and earliest arrival, rising and falling; error = (docap - kit) / kit, judged by gate (c)'s bound of 10.0 % (`docap::path::kitpaths`, `docap::qualify::paths`). docap's cells on the magic_rc netlist on the kit's grid.

Cells: a21o_4, a21oi_4, a221oi_2, buf_12, buf_4, buf_6, buf_8, clkinv_1, maj3_2, mux2_4, mux2i_1, mux2i_4, nand2b_1, nor2b_1, o211ai_1, o21ai_1, o21ai_2, o21ai_4, o21bai_4, or2_4, xnor2_4.

## tt_025C_1v80

Left out by gate (a): buf_12, mux2i_4, xnor2_4 (their errors in the file's header).

Under docap's Liberty (gate (a) applied): not timed: docap: OpenSTA on gcd_path under /tmp/kp/out2/tt/gated/docap_sky130_fd_sc_hd__tt_025C_1v80_spice_magic_rc.lib: Warning 198: /work/main/tests/cases/gcd_path/gcd_path.v line 44, module sky130_fd_sc_hd__buf_12 not found. Creating black box for place139.; Warning 198: /work/main/tests/cases/gcd_path/gcd_path.v line 45, module sky130_fd_sc_hd__mux2i_4 not found. Creating black box for _127_.; Warning 198: /work/main/tests/cases/gcd_path/gcd_path.v line 65, module sky130_fd_sc_hd__xnor2_4 not found. Creating black box for _119___159_.

Under every cell written (no gate): gate (c) met, worst 5.74 % over 20 end arrivals.

| end | edge | kit (ns) | docap (ns) | error |
|---|---|---:|---:|---:|
| _044_ | fall max | 2.0858 | 2.0393 | -2.23 % |
| _044_ | fall min | 2.0250 | 1.9630 | -3.06 % |
| _044_ | rise max | 1.9362 | 1.9439 | +0.40 % |
| _044_ | rise min | 1.9272 | 1.9050 | -1.15 % |
| _053_ | fall max | 2.0138 | 2.0140 | +0.01 % |
| _053_ | fall min | 1.9528 | 1.9346 | -0.93 % |
| _053_ | rise max | 1.7725 | 1.7826 | +0.57 % |
| _053_ | rise min | 1.7644 | 1.7466 | -1.01 % |
| _080_ | fall max | 1.9897 | 1.9821 | -0.38 % |
| _080_ | fall min | 1.9292 | 1.9045 | -1.28 % |
| _080_ | rise max | 1.7460 | 1.7501 | +0.23 % |
| _080_ | rise min | 1.7381 | 1.7142 | -1.38 % |
| _088_ | fall max | 0.6910 | 0.6689 | -3.20 % |
| _088_ | fall min | 0.6910 | 0.6690 | -3.18 % |
| _088_ | rise max | 0.5190 | 0.4893 | -5.74 % |
| _088_ | rise min | 0.5191 | 0.4894 | -5.73 % |
| _101_ | fall max | 0.6666 | 0.6484 | -2.73 % |
| _101_ | fall min | 0.6667 | 0.6485 | -2.74 % |
| _101_ | rise max | 0.4809 | 0.4551 | -5.37 % |
| _101_ | rise min | 0.4809 | 0.4550 | -5.38 % |

## ff_n40C_1v95

Left out by gate (a): a21oi_4, a221oi_2, mux2i_4, o21ai_4, xnor2_4 (their errors in the file's header).

Under docap's Liberty (gate (a) applied): not timed: docap: OpenSTA on gcd_path under /tmp/kp/out2/ff_n40C_1v95/gated/docap_sky130_fd_sc_hd__ff_n40C_1v95_spice_magic_rc.lib: Warning 198: /work/main/tests/cases/gcd_path/gcd_path.v line 38, module sky130_fd_sc_hd__o21ai_4 not found. Creating black box for _119___163_.; Warning 198: /work/main/tests/cases/gcd_path/gcd_path.v line 40, module sky130_fd_sc_hd__a21oi_4 not found. Creating black box for _119___166_.; Warning 198: /work/main/tests/cases/gcd_path/gcd_path.v line 45, module sky130_fd_sc_hd__mux2i_4 not found. Creating black box for _127_.; Warning 198: /work/main/tests/cases/gcd_path/gcd_path.v line 65, module sky130_fd_sc_hd__xnor2_4 not found. Creating black box for _119___159_.; Warning 198: /work/main/tests/cases/gcd_path/gcd_path.v line 69, module sky130_fd_sc_hd__a221oi_2 not found. Creating black box for _119___222_.

Under every cell written (no gate): gate (c) met, worst 7.24 % over 20 end arrivals.

| end | edge | kit (ns) | docap (ns) | error |
|---|---|---:|---:|---:|
| _044_ | fall max | 1.3684 | 1.3225 | -3.35 % |
| _044_ | fall min | 1.3345 | 1.2870 | -3.55 % |
| _044_ | rise max | 1.2970 | 1.2924 | -0.36 % |
| _044_ | rise min | 1.2745 | 1.2674 | -0.55 % |
| _053_ | fall max | 1.3113 | 1.3015 | -0.75 % |
| _053_ | fall min | 1.2793 | 1.2676 | -0.92 % |
| _053_ | rise max | 1.1801 | 1.1793 | -0.07 % |
| _053_ | rise min | 1.1589 | 1.1578 | -0.09 % |
| _080_ | fall max | 1.2970 | 1.2809 | -1.24 % |
| _080_ | fall min | 1.2637 | 1.2456 | -1.43 % |
| _080_ | rise max | 1.1642 | 1.1591 | -0.44 % |
| _080_ | rise min | 1.1433 | 1.1375 | -0.50 % |
| _088_ | fall max | 0.4594 | 0.4386 | -4.53 % |
| _088_ | fall min | 0.4594 | 0.4387 | -4.52 % |
| _088_ | rise max | 0.3493 | 0.3241 | -7.22 % |
| _088_ | rise min | 0.3494 | 0.3241 | -7.24 % |
| _101_ | fall max | 0.4419 | 0.4236 | -4.14 % |
| _101_ | fall min | 0.4419 | 0.4236 | -4.13 % |
| _101_ | rise max | 0.3228 | 0.3005 | -6.90 % |
| _101_ | rise min | 0.3228 | 0.3006 | -6.89 % |

Made by `tclsh scripts/kitpath.tcl -jobs 3 -out /tmp/kp/out2 -report reports/kitpath.md` at commit cc137e7 (3 jobs, 14 s wall).
