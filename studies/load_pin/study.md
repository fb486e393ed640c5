# Load: next-stage input pins versus a capacitor

Question: does the difference between docap's NLDM tables and the kit's
(sky130_fd_sc_hd, tt_025C_1v80) come from the load, i.e. from the kit
characterising against real next-stage input pins where docap uses a
plain capacitor? And would pin loads be the right thing to build a Liberty
table with?

## What was run

These are standalone decks (`load.sp`, filled and run by `run.tcl`), not docap's
engine. docap supplies only:
- the kit header: thresholds 50 % delay, 20-80 % slew, `slew_derate_from_library` 1.0,
  and the shipped `normalized_driver_waveform`;
- the Magic-extracted netlists with wiring resistance (`-netlist magic_rc`);
- the model file, the kit's `sky130.lib.spice` section `tt` (the discrete set) with
  its includes inlined and every model kept (`docap::deck::models section`);
- the deck head (`docap::deck::head`: 25 C, 1.8 V, `.option scale=1e-6`);
- docap's `.spiceinit`.

Arcs: nor3_4 A→Y, clkinv_8 A→Y, o311ai_2 A1→Y, xnor2_1 A→Y (B=0, the
kit's negative_unate group), mux2i_1 A0→Y, nand2_1 A→Y, a2bb2o_1 A1_N→X,
fa_1 A→COUT, buf_1 A→X. The side inputs use the first sensitising vector that
`docap::arcs::arcs` finds (listed in `run.tcl`). Each cell uses its own kit
index_1/index_2, at input slew indices 0, 3 and 6 (0.01, 0.1225 and 1.5 ns) and
load indices 0, 3 and 6. Load index 2 was added, and the reason is given below.
Both input edges are run, so every point has cell_rise, cell_fall,
rise_transition and fall_transition.

- **(i)** capacitor: `C = index_2` on the output.
- **(ii)** pins: N × `sky130_fd_sc_hd__inv_1` (for C ≤ 46 fF) or N × `inv_4` (above
  46 fF), all on the output. Each instance drives its own 2 fF capacitor, and a
  top-up capacitor is added. N = floor(C / C_pin). The top-up per edge is
  C − N·C_pin(edge).
  - C_pin comes from a calibration deck: 10 pins driven by the kit's ramp at slew
    indices 0, 3 and 6. It is the charge drawn over the full swing (run until
    settled) divided by 1.8 V, for rise and fall separately.
  - Result: **inv_1 2.5762 fF rise / 2.5759 fF fall; inv_4 10.1228 / 10.1221
    fF**. The spread over the three slews is ≤ 0.0012 fF: over a full swing
    the charge is a state function. For comparison, the kit Liberty lists inv_1
    A as 2.39 fF rise / 2.21 fF fall.
- Both loads sit behind a 0 V source. Every run measures the charge through it
  again, so the table reports the total C actually realised (the pins'
  charge measured in situ plus the top-up). It is within ±0.05 % of the
  target at every point.
- Each run continues until the output has settled to within 0.2 % of its rail
  (it is rerun ×3 if not).
- Maximum step: the ramp / 50, clamped to 0.5-2 ps, or the kit's
  transition / 100 (at most 20 ps) when that is larger. (i) and (ii) use the
  same step.
- Step check: `-cells "buf_1 nand2_1" -loads "3 6" -stepscale 0.25` changed
  (ii)−(i) by at most 0.03 points.

Commands (commit `fe509ad` of /work/main):
- The working tree then held uncommitted changes; the only library change,
  in `lib/docap/commands.tcl`, changes the default `-netlist`, which `run.tcl`
  sets explicitly (committed later with this study).
- One core, one ngspice at a time. Wall time: about 7 min for the main run
  (clkinv_8 with 136 × inv_4 takes 130 s); docap's values take about 1 min more.

    taskset -c 3 tclsh studies/load_pin/run.tcl -dir /tmp/h_load/final
    # controls
    taskset -c 3 tclsh studies/load_pin/run.tcl -dir /tmp/h_load/step -cells "buf_1 nand2_1" -loads "3 6" -docap 0 -stepscale 0.25
    taskset -c 3 tclsh studies/load_pin/run.tcl -dir /tmp/h_load/allinv1 -cells "buf_1 nand2_1 clkinv_8" -loads 6 -docap 0 -switch 1

docap's own values at these points:
- They come from `docap::measure::arctables` for the same arc, with the
  entry-wise worst over the sensitising vectors, as docap writes its tables.
  This is docap's engine, with capacitor loads.
- The "(i) vs kit" and "docap vs kit" columns agree to ≤ 0.1 % on the
  single-vector cells. So these decks reproduce docap's conventions.
- On mux2i_1, a2bb2o_1 and fa_1, docap takes the worst over 2-3 vectors, whereas
  (i) uses only the first vector. That explains the differences there (for
  example mux2i_1 cell_rise, a2bb2o_1 cell_fall).

## Results

The per-point table below gives (ii) − (i) as a signed percentage of (i), and in
ps for delay.
- "pins' charge by 50 %" is the share of the pins' full-swing charge already
  drawn when the output crosses 50 %. For a capacitor this is exactly 0.5.
- "(i) vs kit" and "docap vs kit" are signed errors against the kit, in %, in the
  order cell_rise/cell_fall/rise_transition/fall_transition.
- Load index 0 (0.5 fF) is below one pin (2.58 fF), so it cannot be made from
  pins. Only (i) is given there.

| cell | slew i | load i | C fF | pins | realised C % | pins' charge by 50 % rise/fall | cell_rise (ii-i) % | cell_fall % | rise_tr % | fall_tr % | (ii-i) ps rise/fall delay | (i) vs kit % cr/cf/rt/ft | docap vs kit % cr/cf/rt/ft |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| nor3_4 | 0 | 0 | 0.5 | none (below one pin) |  |  | - | - | - | - | -/- | -7.6/-3.4/-7.0/-5.2 | -7.5/-3.4/-7.0/-5.2 |
| nor3_4 | 3 | 0 | 0.5 | none (below one pin) |  |  | - | - | - | - | -/- | -4.0/-0.1/-7.1/+1.2 | -4.0/-0.1/-7.1/+1.2 |
| nor3_4 | 6 | 0 | 0.5 | none (below one pin) |  |  | - | - | - | - | -/- | +1.4/+15.5/-1.6/+0.9 | +1.4/+15.5/-1.6/+0.9 |
| nor3_4 | 0 | 2 | 3.38 | 1 x inv_1 | -0.02/-0.04 | 0.451/0.389 | -1.17 | -2.87 | +2.96 | -1.61 | -1.62/-0.58 | -7.7/-3.3/-8.4/-4.6 | -7.7/-3.3/-8.5/-4.6 |
| nor3_4 | 3 | 2 | 3.38 | 1 x inv_1 | -0.00/-0.02 | 0.452/0.401 | -0.81 | -1.52 | +2.93 | -0.43 | -1.48/-0.82 | -4.5/-0.3/-8.5/+1.0 | -4.5/-0.3/-8.5/+1.0 |
| nor3_4 | 6 | 2 | 3.38 | 1 x inv_1 | -0.00/-0.00 | 0.466/0.413 | -0.39 | -3.15 | +2.01 | +0.12 | -1.95/-2.43 | +0.8/+11.3/-2.9/-1.1 | +0.8/+11.3/-2.9/-1.1 |
| nor3_4 | 0 | 3 | 8.77 | 3 x inv_1 | -0.02/-0.03 | 0.459/0.395 | -2.24 | -6.11 | +5.91 | -3.53 | -3.85/-1.59 | -8.3/-3.1/-10.1/-4.1 | -8.3/-3.1/-10.1/-4.1 |
| nor3_4 | 3 | 3 | 8.77 | 3 x inv_1 | -0.00/-0.02 | 0.459/0.403 | -1.69 | -3.36 | +5.90 | -0.80 | -3.65/-2.12 | -5.6/-0.6/-9.5/-0.4 | -5.6/-0.6/-9.5/-0.4 |
| nor3_4 | 6 | 3 | 8.77 | 3 x inv_1 | -0.00/-0.00 | 0.471/0.414 | -0.76 | -5.93 | +4.10 | +0.72 | -4.23/-6.36 | +0.2/+6.8/-4.0/-1.5 | +0.2/+6.8/-4.0/-1.5 |
| nor3_4 | 0 | 6 | 154 | 15 x inv_4 | +0.01/-0.02 | 0.582/0.4 | +15.05 | -16.33 | +8.15 | +14.76 | +152.17/-25.64 | -11.8/-2.4/-12.9/-3.8 | -11.8/-2.4/-12.9/-3.8 |
| nor3_4 | 3 | 6 | 154 | 15 x inv_4 | -0.00/-0.01 | 0.582/0.4 | +14.35 | -12.92 | +8.15 | +14.88 | +152.01/-25.57 | -11.3/-1.3/-12.7/-3.8 | -11.3/-1.3/-12.7/-3.8 |
| nor3_4 | 6 | 6 | 154 | 15 x inv_4 | -0.01/-0.00 | 0.582/0.404 | +10.04 | -10.86 | +8.42 | +14.19 | +151.81/-55.42 | -6.7/-0.3/-12.4/-2.4 | -6.7/-0.3/-12.4/-2.4 |
| clkinv_8 | 0 | 0 | 0.5 | none (below one pin) |  |  | - | - | - | - | -/- | -11.0/-12.1/-10.4/-4.3 | -11.0/-12.1/-10.4/-4.3 |
| clkinv_8 | 3 | 0 | 0.5 | none (below one pin) |  |  | - | - | - | - | -/- | -0.4/-1.7/+3.1/+8.5 | -0.4/-1.7/+3.1/+8.5 |
| clkinv_8 | 6 | 0 | 0.5 | none (below one pin) |  |  | - | - | - | - | -/- | +5.2/+54.5/+3.8/+7.5 | +5.2/+54.7/+3.8/+7.5 |
| clkinv_8 | 0 | 2 | 7.02 | 2 x inv_1 | -0.01/-0.01 | 0.401/0.38 | -3.47 | -4.35 | -1.02 | -3.92 | -0.73/-0.98 | -11.1/-11.4/-7.9/-4.3 | -11.1/-11.4/-7.9/-4.3 |
| clkinv_8 | 3 | 2 | 7.02 | 2 x inv_1 | -0.01/+0.00 | 0.434/0.399 | -1.60 | -3.19 | +0.14 | -0.90 | -1.00/-1.57 | -1.8/-2.8/-0.2/+3.4 | -1.8/-2.8/-0.2/+3.4 |
| clkinv_8 | 6 | 2 | 7.02 | 2 x inv_1 | -0.00/+0.00 | 0.466/0.413 | -0.61 | -6.99 | +2.98 | +0.76 | -1.49/-4.45 | +2.5/+8.3/+2.0/+3.0 | +2.5/+8.3/+2.0/+3.0 |
| clkinv_8 | 0 | 3 | 26.3 | 10 x inv_1 | -0.00/-0.00 | 0.426/0.397 | -7.41 | -10.35 | -1.61 | -8.17 | -2.59/-3.80 | -10.1/-9.7/-6.5/-4.8 | -10.1/-9.7/-6.5/-4.8 |
| clkinv_8 | 3 | 3 | 26.3 | 10 x inv_1 | +0.00/+0.01 | 0.441/0.404 | -3.36 | -7.07 | +1.20 | -1.88 | -2.86/-5.17 | -2.6/-3.7/-2.6/-1.2 | -2.6/-3.7/-2.6/-1.2 |
| clkinv_8 | 6 | 3 | 26.3 | 10 x inv_1 | -0.00/+0.01 | 0.473/0.415 | -1.26 | -10.60 | +7.37 | +3.29 | -4.17/-15.76 | -0.1/-0.2/-1.1/-0.3 | -0.1/-0.2/-1.1/-0.3 |
| clkinv_8 | 0 | 6 | 1.38e+03 | 136 x inv_4 | -0.01/-0.00 | 0.585/0.407 | +18.81 | -17.98 | +7.89 | +11.06 | +178.12/-173.59 | -7.9/-7.7/-7.9/-7.6 | -7.9/-7.7/-7.9/-7.6 |
| clkinv_8 | 3 | 6 | 1.38e+03 | 136 x inv_4 | -0.01/-0.00 | 0.585/0.407 | +17.84 | -17.22 | +7.89 | +11.06 | +178.50/-173.66 | -7.5/-6.8/-8.0/-7.6 | -7.5/-6.8/-8.0/-7.6 |
| clkinv_8 | 6 | 6 | 1.38e+03 | 136 x inv_4 | -0.01/+0.00 | 0.585/0.407 | +10.79 | -11.28 | +8.50 | +13.69 | +178.22/-172.78 | -4.0/-4.4/-7.5/-6.9 | -4.0/-4.4/-7.4/-6.9 |
| o311ai_2 | 0 | 0 | 0.5 | none (below one pin) |  |  | - | - | - | - | -/- | -4.7/-15.5/-1.5/-15.5 | -4.7/-15.5/-1.5/-15.5 |
| o311ai_2 | 3 | 0 | 0.5 | none (below one pin) |  |  | - | - | - | - | -/- | -3.7/-8.6/-1.8/-14.9 | -3.7/-8.6/-1.8/-14.9 |
| o311ai_2 | 6 | 0 | 0.5 | none (below one pin) |  |  | - | - | - | - | -/- | +1.6/-0.5/+1.2/-2.5 | +1.7/-0.5/+1.2/-2.5 |
| o311ai_2 | 0 | 2 | 2.74 | 1 x inv_1 | -0.05/-0.03 | 0.468/0.406 | -0.71 | -2.73 | +2.67 | -1.49 | -1.66/-2.03 | -4.9/-15.3/-2.8/-16.0 | -4.9/-15.3/-2.8/-16.0 |
| o311ai_2 | 3 | 2 | 2.74 | 1 x inv_1 | -0.04/-0.04 | 0.468/0.406 | -0.60 | -1.90 | +2.67 | -1.36 | -1.66/-2.02 | -3.7/-9.1/-2.7/-15.9 | -3.7/-9.1/-2.7/-15.9 |
| o311ai_2 | 6 | 2 | 2.74 | 1 x inv_1 | -0.02/-0.01 | 0.475/0.413 | -0.25 | -2.19 | +2.01 | +0.54 | -1.60/-4.71 | +1.6/-0.5/-0.0/-3.0 | +1.6/-0.5/+0.0/-3.0 |
| o311ai_2 | 0 | 3 | 6.42 | 2 x inv_1 | -0.03/-0.03 | 0.473/0.408 | -0.95 | -4.16 | +3.53 | -2.03 | -2.63/-3.75 | -4.8/-15.4/-3.9/-17.2 | -4.8/-15.4/-3.9/-17.2 |
| o311ai_2 | 3 | 3 | 6.42 | 2 x inv_1 | -0.03/-0.02 | 0.473/0.408 | -0.83 | -3.05 | +3.52 | -1.91 | -2.65/-3.73 | -4.0/-10.0/-3.9/-17.2 | -4.0/-10.0/-3.9/-17.2 |
| o311ai_2 | 6 | 3 | 6.42 | 2 x inv_1 | -0.02/-0.01 | 0.479/0.414 | -0.36 | -3.27 | +3.00 | +1.05 | -2.50/-8.26 | +1.2/-0.7/-1.5/-3.2 | +1.2/-0.7/-1.5/-3.2 |
| o311ai_2 | 0 | 6 | 82.4 | 8 x inv_4 | +0.00/+0.05 | 0.583/0.404 | +14.11 | -14.78 | +7.74 | +10.85 | +156.68/-54.23 | -6.8/-18.3/-7.8/-21.0 | -6.8/-18.4/-7.8/-21.0 |
| o311ai_2 | 3 | 6 | 82.4 | 8 x inv_4 | -0.03/+0.00 | 0.583/0.404 | +13.54 | -13.61 | +7.74 | +10.85 | +156.58/-54.25 | -6.5/-16.7/-7.7/-21.2 | -6.5/-16.7/-7.7/-21.2 |
| o311ai_2 | 6 | 6 | 82.4 | 8 x inv_4 | -0.01/-0.01 | 0.583/0.405 | +9.83 | -9.92 | +7.97 | +12.73 | +156.64/-68.42 | -3.4/-5.2/-7.6/-13.7 | -3.4/-5.2/-7.6/-13.7 |
| xnor2_1 | 0 | 0 | 0.5 | none (below one pin) |  |  | - | - | - | - | -/- | -0.8/-6.9/+4.3/-5.7 | -0.8/-6.9/+4.3/-5.7 |
| xnor2_1 | 3 | 0 | 0.5 | none (below one pin) |  |  | - | - | - | - | -/- | -0.1/-2.1/+3.5/-4.3 | -0.1/-2.1/+3.5/-4.3 |
| xnor2_1 | 6 | 0 | 0.5 | none (below one pin) |  |  | - | - | - | - | -/- | +0.8/-3.0/+0.4/-0.6 | +0.8/-3.0/+0.4/-0.5 |
| xnor2_1 | 0 | 2 | 2.59 | 1 x inv_1 | -0.03/-0.00 | 0.457/0.4 | -2.56 | -5.73 | +5.46 | -4.61 | -3.23/-2.67 | -0.2/-6.9/+2.1/-7.9 | -0.2/-6.9/+2.2/-7.9 |
| xnor2_1 | 3 | 2 | 2.59 | 1 x inv_1 | -0.02/+0.00 | 0.457/0.402 | -1.83 | -3.85 | +5.40 | -2.91 | -3.16/-3.12 | +0.1/-2.5/+1.8/-6.3 | +0.1/-2.5/+1.8/-6.3 |
| xnor2_1 | 6 | 2 | 2.59 | 1 x inv_1 | -0.01/+0.00 | 0.474/0.413 | -0.69 | -6.51 | +4.50 | +1.22 | -3.81/-10.26 | +0.5/-3.1/-0.4/-1.2 | +0.5/-3.1/-0.4/-1.2 |
| xnor2_1 | 0 | 3 | 5.9 | 2 x inv_1 | -0.04/-0.00 | 0.466/0.405 | -2.76 | -7.58 | +7.20 | -5.35 | -4.86/-4.85 | -0.1/-7.3/+0.8/-9.3 | -0.1/-7.3/+0.8/-9.3 |
| xnor2_1 | 3 | 3 | 5.9 | 2 x inv_1 | -0.01/-0.00 | 0.466/0.406 | -2.18 | -5.18 | +7.18 | -3.97 | -4.85/-5.19 | -0.0/-3.4/+0.7/-8.1 | -0.0/-3.4/+0.7/-8.1 |
| xnor2_1 | 6 | 3 | 5.9 | 2 x inv_1 | -0.01/+0.00 | 0.479/0.414 | -0.78 | -7.17 | +5.60 | +2.34 | -5.09/-16.06 | +0.3/-2.8/-0.6/-2.0 | +0.3/-2.8/-0.6/-2.0 |
| xnor2_1 | 0 | 6 | 69.6 | 6 x inv_4 | -0.01/+0.01 | 0.585/0.404 | +14.64 | -14.91 | +7.36 | +10.00 | +162.75/-55.90 | -0.7/-9.6/-1.0/-10.8 | -0.7/-9.5/-1.0/-10.8 |
| xnor2_1 | 3 | 6 | 69.6 | 6 x inv_4 | -0.03/-0.00 | 0.584/0.404 | +14.00 | -13.56 | +7.36 | +10.00 | +162.50/-55.95 | -0.7/-8.4/-0.8/-10.7 | -0.7/-8.4/-0.8/-10.7 |
| xnor2_1 | 6 | 6 | 69.6 | 6 x inv_4 | -0.01/+0.00 | 0.585/0.405 | +9.54 | -9.20 | +7.63 | +12.32 | +162.63/-73.83 | -0.7/-3.0/-0.8/-6.3 | -0.7/-3.0/-0.8/-6.3 |
| mux2i_1 | 0 | 0 | 0.5 | none (below one pin) |  |  | - | - | - | - | -/- | -36.5/-4.9/+16.2/-7.0 | -0.6/-4.9/+16.2/+5.1 |
| mux2i_1 | 3 | 0 | 0.5 | none (below one pin) |  |  | - | - | - | - | -/- | -21.7/-3.5/+25.3/-3.8 | +0.6/-3.5/+25.3/+28.0 |
| mux2i_1 | 6 | 0 | 0.5 | none (below one pin) |  |  | - | - | - | - | -/- | -18.9/-10.2/+28.2/-2.4 | +3.1/-10.2/+28.2/+36.6 |
| mux2i_1 | 0 | 2 | 2.58 | 1 x inv_1 | -0.03/-0.02 | 0.45/0.4 | -5.01 | -6.64 | +6.05 | -4.94 | -3.88/-2.76 | -25.8/-6.6/+10.2/-8.8 | -0.7/-6.6/+10.2/-0.1 |
| mux2i_1 | 3 | 2 | 2.58 | 1 x inv_1 | -0.01/-0.01 | 0.451/0.403 | -2.87 | -4.26 | +6.26 | -2.22 | -3.40/-3.35 | -17.6/-4.5/+12.3/-6.3 | +0.3/-4.5/+12.3/+11.7 |
| mux2i_1 | 6 | 2 | 2.58 | 1 x inv_1 | -0.01/+0.00 | 0.478/0.414 | -0.87 | -7.00 | +4.30 | +1.02 | -3.70/-10.30 | -13.1/-9.1/+15.2/-4.2 | +1.8/-9.1/+15.2/+18.4 |
| mux2i_1 | 0 | 3 | 5.86 | 2 x inv_1 | -0.04/-0.01 | 0.461/0.405 | -4.53 | -8.48 | +6.37 | -5.61 | -5.62/-4.99 | -18.3/-7.6/+5.6/-9.7 | -1.0/-7.6/+5.6/-3.5 |
| mux2i_1 | 3 | 3 | 5.86 | 2 x inv_1 | -0.01/-0.01 | 0.461/0.406 | -3.30 | -5.35 | +6.37 | -2.90 | -5.43/-5.26 | -13.7/-4.9/+5.5/-7.7 | +0.2/-4.9/+5.5/+3.2 |
| mux2i_1 | 6 | 3 | 5.86 | 2 x inv_1 | -0.00/+0.00 | 0.483/0.415 | -0.81 | -7.58 | +5.42 | +2.65 | -4.41/-16.55 | -8.8/-8.2/+8.7/-5.2 | +1.1/-8.2/+8.7/+8.4 |
| mux2i_1 | 0 | 6 | 68.7 | 6 x inv_4 | -0.01/-0.00 | 0.582/0.404 | +15.00 | -15.37 | +7.43 | +10.10 | +148.28/-57.54 | -4.4/-10.2/-1.3/-11.4 | -1.8/-10.2/-1.3/-10.5 |
| mux2i_1 | 3 | 6 | 68.7 | 6 x inv_4 | -0.01/-0.00 | 0.582/0.404 | +14.33 | -13.90 | +7.43 | +10.10 | +148.02/-57.59 | -4.1/-9.3/-1.4/-11.4 | -1.5/-9.3/-1.4/-10.5 |
| mux2i_1 | 6 | 6 | 68.7 | 6 x inv_4 | -0.00/+0.00 | 0.582/0.405 | +9.25 | -9.41 | +7.97 | +12.82 | +148.56/-80.50 | -2.3/-6.7/-1.4/-6.9 | -0.6/-6.7/-1.4/-5.4 |
| nand2_1 | 0 | 0 | 0.5 | none (below one pin) |  |  | - | - | - | - | -/- | +11.2/+2.2/+21.5/+8.3 | +11.2/+2.2/+21.5/+8.3 |
| nand2_1 | 3 | 0 | 0.5 | none (below one pin) |  |  | - | - | - | - | -/- | +8.7/+3.8/+7.8/+4.1 | +8.7/+3.8/+7.8/+4.1 |
| nand2_1 | 6 | 0 | 0.5 | none (below one pin) |  |  | - | - | - | - | -/- | +11.0/+0.3/+5.2/+3.1 | +11.0/+0.3/+5.2/+3.1 |
| nand2_1 | 0 | 2 | 3.47 | 1 x inv_1 | -0.00/-0.00 | 0.436/0.398 | -4.70 | -7.20 | -0.27 | -5.35 | -2.24/-2.61 | +8.6/-0.1/+11.8/+1.4 | +8.6/-0.1/+11.8/+1.4 |
| nand2_1 | 3 | 2 | 3.47 | 1 x inv_1 | -0.02/+0.01 | 0.444/0.404 | -2.24 | -5.08 | +0.85 | -1.56 | -2.16/-3.56 | +5.5/+0.2/+5.9/+0.0 | +5.5/+0.2/+5.9/+0.0 |
| nand2_1 | 6 | 2 | 3.47 | 1 x inv_1 | -0.00/+0.00 | 0.474/0.414 | -0.88 | -8.58 | +5.11 | +1.99 | -3.21/-10.56 | +7.6/-3.2/+3.2/-1.2 | +7.6/-3.2/+3.2/-1.2 |
| nand2_1 | 0 | 3 | 9.13 | 3 x inv_1 | -0.01/-0.00 | 0.453/0.407 | -5.51 | -10.91 | +8.87 | -6.34 | -4.70/-7.00 | +7.2/-1.6/+8.3/-1.6 | +7.2/-1.6/+8.3/-1.6 |
| nand2_1 | 3 | 3 | 9.13 | 3 x inv_1 | -0.00/+0.00 | 0.454/0.408 | -3.41 | -7.04 | +9.09 | -3.01 | -4.60/-7.25 | +5.1/-0.9/+7.3/-1.7 | +5.1/-0.9/+7.3/-1.7 |
| nand2_1 | 6 | 3 | 9.13 | 3 x inv_1 | -0.00/+0.00 | 0.481/0.416 | -0.93 | -9.32 | +7.01 | +4.90 | -4.69/-22.43 | +5.2/-2.7/+2.5/-1.3 | +5.2/-2.7/+2.5/-1.3 |
| nand2_1 | 0 | 6 | 167 | 16 x inv_4 | -0.01/-0.00 | 0.587/0.406 | +18.64 | -17.59 | +8.13 | +10.77 | +207.43/-145.90 | +6.0/-3.9/+5.5/-4.5 | +6.0/-3.9/+5.5/-4.5 |
| nand2_1 | 3 | 6 | 167 | 16 x inv_4 | -0.01/-0.00 | 0.587/0.406 | +17.84 | -16.79 | +8.13 | +10.77 | +207.68/-145.95 | +6.7/-3.1/+6.5/-4.7 | +6.8/-3.1/+6.5/-4.7 |
| nand2_1 | 6 | 6 | 167 | 16 x inv_4 | -0.01/+0.00 | 0.587/0.406 | +11.53 | -10.63 | +8.58 | +13.79 | +207.34/-144.66 | +4.7/-1.7/+5.2/-3.9 | +4.7/-1.7/+5.2/-3.9 |
| a2bb2o_1 | 0 | 0 | 0.5 | none (below one pin) |  |  | - | - | - | - | -/- | +6.2/-25.4/+1.1/-18.3 | +8.8/+3.6/+11.3/+5.4 |
| a2bb2o_1 | 3 | 0 | 0.5 | none (below one pin) |  |  | - | - | - | - | -/- | +5.0/-21.4/+1.4/-18.3 | +7.3/+3.7/+11.5/+5.3 |
| a2bb2o_1 | 6 | 0 | 0.5 | none (below one pin) |  |  | - | - | - | - | -/- | +3.6/-13.0/-3.3/-17.1 | +4.8/+6.2/+8.4/+6.3 |
| a2bb2o_1 | 0 | 2 | 3.41 | 1 x inv_1 | -0.00/+0.00 | 0.439/0.403 | -0.91 | -1.58 | +0.29 | -1.40 | -2.31/-3.20 | +5.5/-24.5/+6.2/-16.4 | +8.5/+3.1/+9.4/+2.5 |
| a2bb2o_1 | 3 | 2 | 3.41 | 1 x inv_1 | +0.00/+0.01 | 0.439/0.403 | -0.78 | -1.35 | +0.31 | -1.42 | -2.30/-3.19 | +4.6/-20.9/+6.1/-17.5 | +7.1/+3.2/+9.4/+1.2 |
| a2bb2o_1 | 6 | 2 | 3.41 | 1 x inv_1 | -0.02/+0.01 | 0.441/0.403 | -0.34 | -1.03 | +0.57 | -1.40 | -2.27/-3.18 | +3.4/-13.3/+3.5/-15.8 | +4.8/+5.5/+8.0/+2.7 |
| a2bb2o_1 | 0 | 3 | 8.9 | 3 x inv_1 | -0.00/+0.00 | 0.454/0.407 | -1.70 | -2.92 | +10.19 | -2.55 | -4.98/-6.78 | +5.6/-23.2/+7.9/-15.3 | +8.3/+2.7/+8.4/-1.0 |
| a2bb2o_1 | 3 | 3 | 8.9 | 3 x inv_1 | -0.01/+0.01 | 0.454/0.407 | -1.49 | -2.54 | +10.18 | -2.54 | -4.98/-6.77 | +4.8/-20.2/+7.6/-14.0 | +7.1/+2.7/+8.2/+0.5 |
| a2bb2o_1 | 6 | 3 | 8.9 | 3 x inv_1 | -0.00/+0.00 | 0.454/0.407 | -0.69 | -1.99 | +10.26 | -2.53 | -4.93/-6.76 | +3.5/-13.4/+7.1/-13.7 | +4.9/+5.0/+8.0/+0.6 |
| a2bb2o_1 | 0 | 6 | 158 | 15 x inv_4 | -0.01/+0.00 | 0.587/0.405 | +15.53 | -12.51 | +7.89 | +11.11 | +208.75/-91.92 | +6.4/-11.5/+6.7/-4.3 | +7.0/-0.3/+6.7/-3.7 |
| a2bb2o_1 | 3 | 6 | 158 | 15 x inv_4 | -0.01/+0.00 | 0.587/0.405 | +15.07 | -11.95 | +7.89 | +11.11 | +208.94/-91.92 | +6.4/-10.7/+6.6/-3.8 | +7.0/-0.1/+6.6/-3.2 |
| a2bb2o_1 | 6 | 6 | 158 | 15 x inv_4 | -0.01/+0.00 | 0.588/0.405 | +11.83 | -10.91 | +7.89 | +11.11 | +209.03/-91.83 | +5.5/-8.3/+6.9/-3.2 | +6.1/+1.0/+6.9/-2.6 |
| fa_1 | 0 | 0 | 0.5 | none (below one pin) |  |  | - | - | - | - | -/- | +8.0/+6.0/+11.1/+9.6 | +8.0/+6.0/+12.9/+9.6 |
| fa_1 | 3 | 0 | 0.5 | none (below one pin) |  |  | - | - | - | - | -/- | +6.5/+5.5/+10.7/+8.7 | +6.5/+5.5/+12.3/+8.7 |
| fa_1 | 6 | 0 | 0.5 | none (below one pin) |  |  | - | - | - | - | -/- | +7.4/+3.2/+7.5/+8.5 | +7.4/+3.2/+7.5/+8.5 |
| fa_1 | 0 | 2 | 3.4 | 1 x inv_1 | -0.01/+0.00 | 0.443/0.409 | -1.52 | -1.08 | +0.88 | -0.03 | -2.46/-4.62 | +7.3/+5.4/+8.7/+5.5 | +7.4/+5.4/+9.7/+5.5 |
| fa_1 | 3 | 2 | 3.4 | 1 x inv_1 | -0.02/+0.01 | 0.443/0.408 | -1.24 | -1.01 | +0.90 | -0.04 | -2.45/-4.62 | +6.2/+5.0/+8.8/+5.4 | +6.2/+5.0/+9.8/+5.4 |
| fa_1 | 6 | 2 | 3.4 | 1 x inv_1 | -0.00/+0.00 | 0.451/0.41 | -0.70 | -0.55 | +2.19 | +0.55 | -2.71/-5.10 | +6.7/+3.1/+4.7/+4.8 | +6.7/+3.1/+4.7/+4.8 |
| fa_1 | 0 | 3 | 8.85 | 3 x inv_1 | -0.01/+0.00 | 0.455/0.411 | -2.46 | -2.00 | +10.23 | +0.18 | -5.03/-9.46 | +7.1/+5.1/+8.1/+3.9 | +7.1/+5.1/+8.7/+3.9 |
| fa_1 | 3 | 3 | 8.85 | 3 x inv_1 | -0.01/+0.00 | 0.455/0.411 | -2.08 | -1.88 | +10.21 | +0.18 | -5.01/-9.46 | +6.3/+4.7/+8.1/+3.9 | +6.3/+4.7/+8.6/+3.9 |
| fa_1 | 6 | 3 | 8.85 | 3 x inv_1 | -0.01/+0.00 | 0.459/0.412 | -1.14 | -1.06 | +10.00 | +1.18 | -5.00/-10.34 | +6.5/+3.0/+4.5/+3.2 | +6.5/+3.0/+4.5/+3.2 |
| fa_1 | 0 | 6 | 157 | 15 x inv_4 | -0.00/-0.00 | 0.588/0.405 | +16.79 | -9.02 | +8.00 | +11.98 | +210.51/-92.61 | +6.8/+1.8/+7.0/-2.6 | +6.8/+1.8/+7.0/-2.6 |
| fa_1 | 3 | 6 | 157 | 15 x inv_4 | +0.00/+0.00 | 0.587/0.405 | +16.29 | -8.76 | +8.00 | +11.98 | +210.14/-92.64 | +6.6/+1.7/+7.0/-2.8 | +6.6/+1.7/+7.0/-2.8 |
| fa_1 | 6 | 6 | 157 | 15 x inv_4 | -0.00/+0.00 | 0.587/0.405 | +14.05 | -5.99 | +8.00 | +12.20 | +210.32/-92.81 | +6.6/+1.5/+7.0/-2.6 | +6.6/+1.5/+7.0/-2.6 |
| buf_1 | 0 | 0 | 0.5 | none (below one pin) |  |  | - | - | - | - | -/- | +5.0/+8.5/+11.8/+6.8 | +5.0/+8.5/+11.8/+6.8 |
| buf_1 | 3 | 0 | 0.5 | none (below one pin) |  |  | - | - | - | - | -/- | +3.9/+5.5/+10.0/+4.2 | +3.9/+5.5/+10.0/+4.2 |
| buf_1 | 6 | 0 | 0.5 | none (below one pin) |  |  | - | - | - | - | -/- | +3.5/+7.6/+4.9/+3.5 | +3.5/+7.6/+4.9/+3.5 |
| buf_1 | 0 | 2 | 3.19 | 1 x inv_1 | -0.00/-0.00 | 0.439/0.397 | -3.56 | -3.33 | +0.46 | -4.31 | -2.69/-2.67 | +5.2/+6.9/+8.4/+2.3 | +5.2/+6.9/+8.4/+2.3 |
| buf_1 | 3 | 2 | 3.19 | 1 x inv_1 | +0.01/+0.00 | 0.439/0.397 | -2.41 | -2.07 | +0.51 | -4.03 | -2.63/-2.69 | +4.1/+4.7/+8.1/+1.1 | +4.1/+4.7/+8.1/+1.1 |
| buf_1 | 6 | 2 | 3.19 | 1 x inv_1 | -0.01/+0.01 | 0.448/0.407 | -1.56 | -1.00 | +2.23 | +0.03 | -2.63/-4.15 | +3.1/+7.0/+2.7/+2.7 | +3.1/+7.0/+2.7/+2.7 |
| buf_1 | 0 | 3 | 8.06 | 3 x inv_1 | -0.00/+0.00 | 0.455/0.404 | -4.83 | -6.19 | +12.17 | -6.69 | -5.62/-6.34 | +5.4/+5.2/+7.2/-0.3 | +5.4/+5.2/+7.2/-0.2 |
| buf_1 | 3 | 3 | 8.06 | 3 x inv_1 | -0.01/+0.00 | 0.455/0.405 | -3.75 | -4.20 | +12.18 | -6.56 | -5.65/-6.39 | +4.7/+3.8/+7.3/-0.5 | +4.7/+3.8/+7.3/-0.5 |
| buf_1 | 6 | 3 | 8.06 | 3 x inv_1 | -0.01/+0.01 | 0.457/0.409 | -2.51 | -1.85 | +12.14 | -0.24 | -5.34/-8.26 | +3.1/+6.6/+5.2/+0.9 | +3.1/+6.6/+5.2/+0.9 |
| buf_1 | 0 | 6 | 130 | 12 x inv_4 | +0.05/+0.00 | 0.587/0.405 | +17.72 | -15.40 | +7.57 | +10.74 | +201.14/-92.40 | +6.2/-1.0/+5.9/-3.1 | +6.2/-1.0/+5.9/-3.1 |
| buf_1 | 3 | 6 | 130 | 12 x inv_4 | -0.00/-0.00 | 0.587/0.405 | +17.16 | -14.22 | +7.57 | +10.74 | +200.83/-92.41 | +6.0/-1.0/+5.9/-3.1 | +6.1/-1.0/+5.9/-3.1 |
| buf_1 | 6 | 6 | 130 | 12 x inv_4 | -0.00/+0.00 | 0.587/0.405 | +16.29 | -9.67 | +7.57 | +10.78 | +200.96/-92.54 | +5.7/+2.0/+6.3/-2.4 | +5.7/+2.0/+6.3/-2.4 |

Medians (%):

|---|---|---|---|---|---|
| cell_rise | -0.81 (n 81, |max| 18.81) | -1.54 (n 54, |max| 7.41) | +14.64 (n 27, |max| 18.81) | +1.00 (n 108, |max| 36.49) | +1.48 (n 108, |max| 11.82) |
| cell_fall | -6.64 (n 81, |max| 17.98) | -4.00 (n 54, |max| 10.91) | -12.92 (n 27, |max| 17.98) | -2.98 (n 108, |max| 54.46) | -1.00 (n 108, |max| 54.71) |
| rise_transition | +7.18 (n 81, |max| 12.18) | +4.40 (n 54, |max| 12.18) | +7.89 (n 27, |max| 8.58) | +3.35 (n 108, |max| 28.24) | +4.40 (n 108, |max| 28.24) |
| fall_transition | +0.18 (n 81, |max| 14.88) | -1.45 (n 54, |max| 8.17) | +11.11 (n 27, |max| 14.88) | -3.49 (n 108, |max| 21.15) | -1.24 (n 108, |max| 36.60) |

Against the kit, realised points (median |error| %, and the points where (ii) is closer to the kit than (i)):
| table | points | (i) | (ii) | (ii) closer |
|---|---|---|---|---|
| cell_rise | all | 5.52 | 5.63 | 34 / 81 |
| cell_rise | smaller loads | 5.05 | 3.79 | 29 / 54 |
| cell_rise | largest load index | 6.24 | 13.19 | 5 / 27 |
| cell_fall | all | 5.03 | 11.81 | 15 / 81 |
| cell_fall | smaller loads | 5.07 | 8.79 | 15 / 54 |
| cell_fall | largest load index | 4.36 | 18.31 | 0 / 27 |
| rise_transition | all | 6.29 | 7.71 | 23 / 81 |
| rise_transition | smaller loads | 5.77 | 7.95 | 14 / 54 |
| rise_transition | largest load index | 6.72 | 6.45 | 9 / 27 |
| fall_transition | all | 4.15 | 5.80 | 27 / 81 |
| fall_transition | smaller loads | 4.00 | 5.34 | 15 / 54 |
| fall_transition | largest load index | 4.49 | 6.94 | 12 / 27 |

Control, with the same total C made of inv_1 pins (2.58 fF each) instead
of inv_4 at load index 6:

| cell (load 6) | pins | charge by 50 % rise/fall | cell_rise (ii-i) % | cell_fall % | rise_tr % | fall_tr % |
|---|---|---|---|---|---|---|
| buf_1 (130 fF) | 50 x inv_1 (12 x inv_4) | 0.518/0.419 (0.587/0.405) | +4.0..+4.4 (+16.3..+17.7) | -8.8..-13.9 (-9.7..-15.4) | +8.0 (+7.6) | +10.9 (+10.8) |
| nand2_1 (167 fF) | 64 x inv_1 (16 x inv_4) | 0.517/0.420 (0.587/0.406) | +2.7..+4.3 (+11.5..+18.6) | -9.2..-15.2 (-10.6..-17.6) | +8.2..+8.6 (+8.1..+8.6) | +10.3..+13.2 (+10.8..+13.8) |
| clkinv_8 (1381 fF) | 536 x inv_1 (136 x inv_4) | 0.511/0.421 (0.585/0.407) | +1.8..+3.2 (+10.8..+18.8) | -9.6..-15.2 (-11.3..-18.0) | +8.0..+8.5 (+7.9..+8.5) | +10.4..+12.8 (+11.1..+13.7) |

Side check (a DC sweep run once, not in `run.tcl`): the switching threshold
v(Y) = v(A) is 0.839 V for inv_1 and 0.803 V for inv_4. Both are below Vdd/2.

## What it shows

- **The effect is real and not numerical.** At equal total charge, a pin
  load draws its charge on a different schedule from a capacitor:
  - When the output rises, inv_4 pins have drawn about 0.585 of their charge
    by the 50 % point; inv_1 pins 0.44-0.52.
  - When the output falls, both have drawn about 0.40.
  - The cause: the receiver's channel charge and Miller charge move when its input
    crosses the switching threshold, which is below Vdd/2, and the receiver's
    own gate capacitance depends on voltage.
  - Consequences at the largest load (inv_4 pins): cell_rise is slower by a
    median of +14.6 % and cell_fall faster by −12.9 %, while both transitions
    grow (+7.9 % / +11.1 %). The maxima are +18.8 % and −18.0 % (clkinv_8).
  - At loads of 2-11 inv_1 pins, both delays come out slightly faster (medians
    −1.5 % rise, −4.0 % fall). At fast edges the receivers lag, and their charge
    comes after the 50 % point. rise_transition is up to +12 %.
  - Medians over all 81 realised points: **cell_rise −0.8 %, cell_fall −6.6 %,
    rise_transition +7.2 %, fall_transition +0.2 %**.
- **It depends on the receiver, not only on C.** At the same 130-1381 fF:
  - inv_1 pins move cell_rise by +2 to +4 %.
  - inv_4 pins move it by +11 to +19 %, because of its lower switching
    threshold (0.80 V against 0.84 V).
  - A table built with pins would describe one particular fanout, not a
    function of the load capacitance.
- **It is not the cause of the kit gap.** Against the kit, at the 81 points
  where a pin load exists:
  - Pins bring the value closer to the kit at 34/81 points for cell_rise,
    15/81 for cell_fall, 23/81 for rise_transition and 27/81 for
    fall_transition.
  - The median |error| grows from 5.5 to 5.6 % (cell_rise), 5.0 to 11.8 %
    (cell_fall), 6.3 to 7.7 % (rise_transition) and 4.2 to 5.8 %
    (fall_transition).
  - At the largest load, cell_fall moves away from the kit at 27/27 points and
    cell_rise at 22/27.
  - The only improvement is cell_rise at small loads (5.1 to 3.8 %, 29/54
    points), which is not enough to explain the gap.
  - docap's error at these points is small in the median: cell_rise +1.5 %,
    cell_fall −1.0 %, rise_transition +4.4 %, fall_transition −1.2 %. Its
    largest errors are at load index 0, where no pin load can exist at all:
    clkinv_8 at slow slew, cell_fall +54.7 %; mux2i_1 fall_transition
    +28..+37 %.
- **Pin loads are not the physics of a Liberty table.**
  - An NLDM table is indexed by the total output capacitance: a linear, lumped
    capacitor, which is what the STA tool sums from the receivers'
    `capacitance` / `rise_capacitance` / `fall_capacitance` plus the wire.
  - The receivers' nonlinearity (the 0.585 / 0.40 charge split) belongs to the
    receiving pin's model: its rise/fall capacitance measured over the
    transition window, or CCS `receiver_capacitance1/2`, which split at the
    delay threshold.
  - Characterising the driver against pins would put that nonlinearity into the
    driver's table as well. The STA tool would then count it twice, and only
    for the fanout that was used.
  - docap's capacitor load is the Liberty definition and should stay.

## Not run, and why

- Load index 0 (0.5 fF) with pins: it is smaller than one inv_1 pin (2.58 fF).
  Load index 2 (2.6-7.0 fF, 1-2 pins) was added as the smallest load that pins
  can make.
- The other sensitising vectors of mux2i_1, a2bb2o_1 and fa_1 were not run with
  pins. The effect is a load property: it is the same on every cell at a given
  load size and pin type.
- Other receiver types (NAND inputs, larger inverters, mixed fanout), wire
  resistance between driver and pins, and other corners were not run.
- docap's full characterisation (`docap::Characterised`) was not run. The same
  engine call at only these points (`arctables`) gives its values cheaply.
- Housekeeping: the docap calls (truth tables, `arctables`) wrote docap's usual
  run cache under `/work/main/out/cache`. It is git-ignored and was left in place.
  To keep it out of the repository, set `DOCAP_CACHE=/tmp/h_load/cache` when
  running.
