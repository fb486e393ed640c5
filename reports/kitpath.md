# gcd_path under docap's Liberty against the kit's

The design `tests/cases/gcd_path/gcd_path.v` (its wires from `gcd_path.spef`, its conditions from `gcd_path.sdc`; `tests/cases/gcd_path/README.md` says where it comes from) timed by OpenSTA under docap's Liberty of its 21 cell types and under the kit's shipped Liberty of the same corner: each end port's latest and earliest arrival, rising and falling; error = (docap - kit) / kit, judged by gate (c)'s bound of 10.0 % (`docap::path::kitpaths`, `docap::qualify::paths`). docap's cells on the magic_rc netlist on the kit's grid.

Cells: a21o_4, a21oi_4, a221oi_2, buf_12, buf_4, buf_6, buf_8, clkinv_1, maj3_2, mux2_4, mux2i_1, mux2i_4, nand2b_1, nor2b_1, o211ai_1, o21ai_1, o21ai_2, o21ai_4, o21bai_4, or2_4, xnor2_4.

## tt_025C_1v80

Under docap's Liberty (gate (a) applied): gate (c) met, worst 3.94 % over 20 end arrivals.

| end | edge | kit (ns) | docap (ns) | error |
|---|---|---:|---:|---:|
| _044_ | fall max | 2.0858 | 2.1232 | +1.79 % |
| _044_ | fall min | 2.0250 | 2.0407 | +0.77 % |
| _044_ | rise max | 1.9362 | 2.0028 | +3.44 % |
| _044_ | rise min | 1.9272 | 1.9652 | +1.97 % |
| _053_ | fall max | 2.0138 | 2.0586 | +2.22 % |
| _053_ | fall min | 1.9528 | 1.9761 | +1.19 % |
| _053_ | rise max | 1.7725 | 1.8401 | +3.82 % |
| _053_ | rise min | 1.7644 | 1.8040 | +2.25 % |
| _080_ | fall max | 1.9897 | 2.0295 | +2.00 % |
| _080_ | fall min | 1.9292 | 1.9483 | +0.99 % |
| _080_ | rise max | 1.7460 | 1.8067 | +3.48 % |
| _080_ | rise min | 1.7381 | 1.7707 | +1.88 % |
| _088_ | fall max | 0.6910 | 0.7127 | +3.14 % |
| _088_ | fall min | 0.6910 | 0.7127 | +3.14 % |
| _088_ | rise max | 0.5190 | 0.5164 | -0.52 % |
| _088_ | rise min | 0.5191 | 0.5163 | -0.53 % |
| _101_ | fall max | 0.6666 | 0.6929 | +3.94 % |
| _101_ | fall min | 0.6667 | 0.6929 | +3.93 % |
| _101_ | rise max | 0.4809 | 0.4822 | +0.28 % |
| _101_ | rise min | 0.4809 | 0.4823 | +0.28 % |

Under every cell written (no gate): gate (c) met, worst 3.94 % over 20 end arrivals.

| end | edge | kit (ns) | docap (ns) | error |
|---|---|---:|---:|---:|
| _044_ | fall max | 2.0858 | 2.1232 | +1.79 % |
| _044_ | fall min | 2.0250 | 2.0407 | +0.77 % |
| _044_ | rise max | 1.9362 | 2.0028 | +3.44 % |
| _044_ | rise min | 1.9272 | 1.9652 | +1.97 % |
| _053_ | fall max | 2.0138 | 2.0586 | +2.22 % |
| _053_ | fall min | 1.9528 | 1.9761 | +1.19 % |
| _053_ | rise max | 1.7725 | 1.8401 | +3.82 % |
| _053_ | rise min | 1.7644 | 1.8040 | +2.25 % |
| _080_ | fall max | 1.9897 | 2.0295 | +2.00 % |
| _080_ | fall min | 1.9292 | 1.9483 | +0.99 % |
| _080_ | rise max | 1.7460 | 1.8067 | +3.48 % |
| _080_ | rise min | 1.7381 | 1.7707 | +1.88 % |
| _088_ | fall max | 0.6910 | 0.7127 | +3.14 % |
| _088_ | fall min | 0.6910 | 0.7127 | +3.14 % |
| _088_ | rise max | 0.5190 | 0.5164 | -0.52 % |
| _088_ | rise min | 0.5191 | 0.5163 | -0.53 % |
| _101_ | fall max | 0.6666 | 0.6929 | +3.94 % |
| _101_ | fall min | 0.6667 | 0.6929 | +3.93 % |
| _101_ | rise max | 0.4809 | 0.4822 | +0.28 % |
| _101_ | rise min | 0.4809 | 0.4823 | +0.28 % |

## ff_n40C_1v95

Left out by gate (a): a221oi_2 (their errors in the file's header).

Under docap's Liberty (gate (a) applied): not timed: docap: OpenSTA on gcd_path under /tmp/s35/kitpath/ff_n40C_1v95/gated/docap_sky130_fd_sc_hd__ff_n40C_1v95_spice_magic_rc.lib: Warning 198: /work/main/tests/cases/gcd_path/gcd_path.v line 69, module sky130_fd_sc_hd__a221oi_2 not found. Creating black box for _119___222_.

Under every cell written (no gate): gate (c) met, worst 3.94 % over 20 end arrivals.

| end | edge | kit (ns) | docap (ns) | error |
|---|---|---:|---:|---:|
| _044_ | fall max | 1.3684 | 1.3908 | +1.64 % |
| _044_ | fall min | 1.3345 | 1.3525 | +1.35 % |
| _044_ | rise max | 1.2970 | 1.3409 | +3.38 % |
| _044_ | rise min | 1.2745 | 1.3166 | +3.30 % |
| _053_ | fall max | 1.3113 | 1.3380 | +2.03 % |
| _053_ | fall min | 1.2793 | 1.3012 | +1.71 % |
| _053_ | rise max | 1.1801 | 1.2262 | +3.91 % |
| _053_ | rise min | 1.1589 | 1.2039 | +3.88 % |
| _080_ | fall max | 1.2970 | 1.3202 | +1.79 % |
| _080_ | fall min | 1.2637 | 1.2825 | +1.49 % |
| _080_ | rise max | 1.1642 | 1.2056 | +3.55 % |
| _080_ | rise min | 1.1433 | 1.1832 | +3.50 % |
| _088_ | fall max | 0.4594 | 0.4734 | +3.06 % |
| _088_ | fall min | 0.4594 | 0.4735 | +3.07 % |
| _088_ | rise max | 0.3493 | 0.3461 | -0.91 % |
| _088_ | rise min | 0.3494 | 0.3461 | -0.93 % |
| _101_ | fall max | 0.4419 | 0.4593 | +3.94 % |
| _101_ | fall min | 0.4419 | 0.4592 | +3.93 % |
| _101_ | rise max | 0.3228 | 0.3231 | +0.08 % |
| _101_ | rise min | 0.3228 | 0.3231 | +0.08 % |

Made by `tclsh scripts/kitpath.tcl -jobs 4 -out /tmp/s35/kitpath` on the `lib/` of e5fddb0 (run from a working tree at 61879a7 that held those changes uncommitted; 4 jobs, 1905 s wall).
