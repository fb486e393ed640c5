# The ss residual of the pull-up (pfet_01v8_hvt), both model sets

Measured: the ss-corner residual of inv_1 (A->Y), nand2_1 (A->Y) and buf_1 (A->X) on the plain netlists (`-netlist spice`) under the kit's two model sets (`docap::kit -models continuous|discrete`), every shipped ss corner; at ss_n40C_1v60 and ss_n40C_1v28 the readings that might remove it (model sections, temperature, supply, another section's pfet card); delvto and mulu0 on the ss pfet_01v8_hvt at every ss corner; the devices as ngspice evaluates them; the bins of the cells' widths.

Command: `tclsh scripts/sspfet.tcl -jobs 2` (ngspice runs cached under $DOCAP_CACHE; `-steps report` writes the reports again from its data file (out/sspfet/sspfet.data)); commit d0276b1.

Points: the kit's grid at slew index 1, 3, 5 × load index 1, 3, 5 (0-based) of each corner's own Liberty. For each point dev = (ours / ours at tt_025C_1v80) / (kit / kit at tt_025C_1v80) − 1, ours in the same model set (the plain netlist's missing wiring cancels). An entry is the median over 27 points (3 cells × 9) in %; **ok**: cell_rise, rise_transition and cell_fall all within 5 %. Per-cell values, ours against the kit, the bin-below readings, the model cards and every device: `reports/models_sspfet_tables.md`.

## 1. Residual per ss corner

| corner | discrete: cell_rise | rise_tr | cell_fall | fall_tr | ok | continuous: cell_rise | rise_tr | cell_fall | fall_tr | ok |
|---|---:|---:|---:|---:|:-:|---:|---:|---:|---:|:-:|
| ss_100C_1v40 | +11.2 | +10.9 | +1.4 | -0.7 | no | -5.9 | -9.3 | -20.3 | -23.2 | no |
| ss_100C_1v60 | +5.9 | +5.2 | -0.1 | -0.3 | no | -7.7 | -11.2 | -17.7 | -18.1 | no |
| ss_n40C_1v28 | +27.3 | +34.4 | +2.4 | -5.7 | no | +2.6 | +4.9 | -20.1 | -29.6 | no |
| ss_n40C_1v35 | +24.1 | +28.0 | +4.1 | -2.8 | no | -0.0 | -2.5 | -19.5 | -24.0 | no |
| ss_n40C_1v40 | +20.4 | +23.7 | +3.8 | -1.8 | no | -3.5 | -4.8 | -16.9 | -20.6 | no |
| ss_n40C_1v44 | +16.4 | +19.2 | +2.3 | -2.7 | no | -5.5 | -9.1 | -17.8 | -21.6 | no |
| ss_n40C_1v60 | +11.2 | +11.8 | +2.5 | -0.6 | no | -6.5 | -10.2 | -12.2 | -15.3 | no |
| ss_n40C_1v76 | +4.7 | +4.0 | +1.1 | -3.0 | yes | -10.2 | -12.1 | -12.7 | -12.4 | no |

## 2. Readings at ss_n40C_1v60 and ss_n40C_1v28 (discrete set, against the kit's tables of the corner)

Entries: cell_rise / rise_transition / cell_fall / fall_transition. Sections are those of the discrete library (`sf` has the pfet slow, `fs` the nfet); the `_mm` sections are one mismatch draw each; the hybrid is the ss section whose `pfet_01v8_hvt__ss.pm3` is replaced by `__sf.pm3` (made under /work/runs/sspfet2/models).

### (a) model sections

| reading | ss_n40C_1v60 | ok | ss_n40C_1v28 | ok |
|---|---|:-:|---|:-:|
| ss (the corner) | +11.2 / +11.8 / +2.5 / -0.6 | no | +27.3 / +34.4 / +2.4 / -5.7 | no |
| section sf | +8.4 / +17.9 / -46.2 / -28.3 | no | +34.5 / +67.3 / -54.1 / -37.9 | no |
| section fs | -41.0 / -44.9 / +6.4 / +2.1 | no | -46.6 / -62.1 / +5.2 / +2.2 | no |
| section tt, section ll, section hh, section hl, section lh | -25.4 / -26.6 / -24.8 / -24.9 | no | -26.0 / -31.5 / -32.9 / -46.4 | no |
| section ff | -44.3 / -43.5 / -46.8 / -29.5 | no | -53.9 / -58.2 / -53.5 / -60.8 | no |
| section ss_mm | +13.5 / +12.4 / +2.7 / -2.5 | no | +23.6 / +36.6 / +5.4 / -3.5 | no |
| section sf_mm | +13.7 / +22.0 / -45.0 / -28.0 | no | +32.1 / +61.5 / -50.7 / -38.7 | no |
| section fs_mm | -40.9 / -45.2 / +5.7 / +1.9 | no | -46.3 / -59.8 / +5.8 / +2.9 | no |
| ss nfet + sf pfet_01v8_hvt (hybrid) | +14.6 / +17.9 / +5.0 / -0.3 | no | +48.9 / +68.1 / +11.7 / -4.8 | no |

### (b) temperature (`-corner ss -temp T`)

| reading | ss_n40C_1v60 | ok | ss_n40C_1v28 | ok |
|---|---|:-:|---|:-:|
| -40 C (the corner) | +11.2 / +11.8 / +2.5 / -0.6 | no | +27.3 / +34.4 / +2.4 / -5.7 | no |
| -30 C | +8.0 / +8.2 / +2.8 / +2.0 | no | +17.1 / +21.3 / -0.2 / -4.5 | no |
| -25 C | +6.4 / +6.6 / +3.3 / +2.9 | no | +13.3 / +15.6 / -1.0 / -3.9 | no |
| -20 C | +4.7 / +5.1 / +4.0 / +4.3 | no | +8.5 / +10.3 / -2.0 / -3.8 | no |
| -15 C | +3.5 / +3.8 / +5.2 / +5.1 | no | +4.3 / +5.5 / -1.5 / -3.8 | no |
| -10 C | +2.1 / +2.9 / +5.8 / +5.8 | no | +1.0 / +2.8 / -1.9 / -3.4 | yes |
| -5 C | +0.7 / +1.9 / +7.0 / +6.8 | no | -2.7 / -1.1 / -1.6 / -3.0 | yes |
| 0 C | -0.7 / +0.7 / +7.1 / +7.9 | no | -5.6 / -4.9 / -2.6 / -2.5 | no |
| 25 C | -6.9 / -5.3 / +9.8 / +13.3 | no | -15.4 / -20.5 / -0.2 / -0.4 | no |

### (c) supply (`-corner ss -vdd V`)

| ss_n40C_1v60 | | ok | ss_n40C_1v28 | | ok |
|---|---|:-:|---|---|:-:|
| 1.50 V | +40.0 / +48.4 / +17.5 / +12.4 | no | 1.20 V | +102.3 / +144.9 / +27.5 / +23.1 | no |
| 1.55 V | +24.0 / +27.9 / +9.7 / +5.0 | no | 1.24 V | +57.4 / +76.6 / +13.6 / +3.6 | no |
| 1.60 V (the corner) | +11.2 / +11.8 / +2.5 / -0.6 | no | 1.28 V (the corner) | +27.3 / +34.4 / +2.4 / -5.7 | no |
| 1.65 V | -0.7 / -0.4 / -3.4 / -5.6 | yes | 1.32 V | +4.1 / +6.3 / -9.2 / -15.6 | no |
| 1.70 V | -8.4 / -8.9 / -8.4 / -11.2 | no | 1.36 V | -10.3 / -12.1 / -18.8 / -25.0 | no |

## 3. delvto and mulu0 on the discrete ss pfet_01v8_hvt, every ss corner

The ss corner file with `delvto = D` (BSIM4 adds D to vth0; D > 0 lowers the pfet's |Vth| by D) or `mulu0 = M` added to the `msky130_fd_pr__pfet_01v8_hvt` line of `pfet_01v8_hvt__ss.pm3`, nothing else changed. Entries: cell_rise / rise_transition / cell_fall.

| corner | D = 0 V | D = 0.01 V | D = 0.02 V | D = 0.03 V | D = 0.04 V | D = 0.045 V | D = 0.05 V |
|---|---:|---:|---:|---:|---:|---:|---:|
| ss_100C_1v40 | +11.2 / +10.9 / +1.4 | +8.7 / +8.8 / +0.1 | +6.2 / +6.2 / -0.3 | +3.8 / +3.7 / -1.0 | +1.5 / +1.9 / -1.4 | +0.4 / +1.0 / -1.7 | -0.7 / +0.2 / -1.7 |
| ss_100C_1v60 | +5.9 / +5.2 / -0.1 | +3.9 / +3.4 / -0.1 | +2.0 / +2.0 / -0.5 | +0.1 / +0.5 / -0.5 | -1.8 / -1.0 / -0.5 | -2.8 / -1.5 / -0.5 | -3.5 / -2.0 / -0.5 |
| ss_n40C_1v28 | +27.3 / +34.4 / +2.4 | +19.9 / +25.9 / +1.6 | +15.5 / +18.2 / -0.4 | +9.2 / +11.2 / -2.9 | +4.1 / +4.9 / -4.7 | +1.5 / +2.0 / -4.7 | -1.0 / -0.2 / -4.7 |
| ss_n40C_1v35 | +24.1 / +28.0 / +4.1 | +18.7 / +21.5 / +2.4 | +14.0 / +15.5 / +0.3 | +9.1 / +10.0 / -0.3 | +4.3 / +5.0 / -0.2 | +2.0 / +2.8 / -0.2 | -0.2 / +1.0 / -0.8 |
| ss_n40C_1v40 | +20.4 / +23.7 / +3.8 | +16.4 / +18.3 / +2.1 | +11.9 / +13.3 / +0.8 | +7.9 / +8.7 / +0.8 | +3.6 / +4.4 / +0.7 | +1.7 / +2.3 / -0.2 | -0.2 / +0.4 / -1.0 |
| ss_n40C_1v44 | +16.4 / +19.2 / +2.3 | +12.5 / +14.4 / +0.4 | +9.3 / +10.0 / -0.4 | +5.5 / +5.8 / -1.2 | +1.7 / +1.9 / -1.1 | -0.1 / +0.4 / -1.4 | -1.9 / -1.3 / -2.3 |
| ss_n40C_1v60 | +11.2 / +11.8 / +2.5 | +8.7 / +8.6 / +1.9 | +5.6 / +5.6 / +1.7 | +2.8 / +2.8 / +0.7 | +0.2 / +0.7 / +0.0 | -0.7 / -0.6 / +0.0 | -1.5 / -1.6 / +0.0 |
| ss_n40C_1v76 | +4.7 / +4.0 / +1.1 | +2.8 / +2.0 / +0.2 | +0.7 / +0.0 / +0.2 | -1.4 / -1.6 / +0.2 | -3.2 / -3.6 / +0.2 | -3.9 / -4.0 / +0.2 | -4.6 / -4.4 / +0.2 |

Every ss corner is ok at D = 0.045, 0.05 V. Worst at D = 0.045 V: cell_rise -3.9 % (ss_n40C_1v76), rise_transition -4.0 % (ss_n40C_1v76), cell_fall -4.7 % (ss_n40C_1v28), fall_transition -6.6 % (ss_n40C_1v28).

| corner | M = 1 | M = 1.1 | M = 1.2 |
|---|---:|---:|---:|
| ss_100C_1v40 | +11.2 / +10.9 / +1.4 | +3.5 / +2.3 / -0.4 | +0.1 / -4.8 / -1.4 |
| ss_100C_1v60 | +5.9 / +5.2 / -0.1 | +0.1 / -2.3 / -0.4 | -3.8 / -8.5 / -0.6 |
| ss_n40C_1v28 | +27.3 / +34.4 / +2.4 | +17.1 / +22.1 / -0.4 | +9.0 / +11.9 / -3.0 |
| ss_n40C_1v35 | +24.1 / +28.0 / +4.1 | +14.9 / +16.4 / +0.3 | +6.1 / +7.0 / -0.6 |
| ss_n40C_1v40 | +20.4 / +23.7 / +3.8 | +11.6 / +13.1 / +0.8 | +3.5 / +3.8 / +0.8 |
| ss_n40C_1v44 | +16.4 / +19.2 / +2.3 | +8.1 / +8.6 / -0.8 | +0.3 / -0.2 / -1.5 |
| ss_n40C_1v60 | +11.2 / +11.8 / +2.5 | +3.0 / +2.6 / +1.7 | -2.5 / -4.6 / +1.2 |
| ss_n40C_1v76 | +4.7 / +4.0 / +1.1 | -2.1 / -3.4 / +0.1 | -6.7 / -8.9 / +0.1 |

No M tried brings every ss corner within 5 %.

## 4. The devices as ngspice evaluates them

docap::analytic::modelcards (op point: show/showmod) and docap::analytic::idsat (a lone device at |Vgs| = |Vds| = Vdd, Vbs = 0): pfet_01v8_hvt W 1.0 um (inv_1, nand2_1), nfet_01v8 W 0.65 um, L 0.15 um. vth is |vth|; Idsat in µA; / tt: against the same set's tt_025C_1v80. Other widths: the detail tables.

| set | reading | pfet toxe nm | pfet vth V | pfet leff um | pfet Idsat | pfet / tt | nfet Idsat | nfet / tt |
|---|---|---:|---:|---:|---:|---:|---:|---:|
| discrete | tt_025C_1v80 | 4.230 | 0.8630 | 0.1905 | 148.3 | 1.000 | 335.7 | 1.000 |
| discrete | ss_n40C_1v60 section tt | 4.230 | 0.9845 | 0.1905 | 87.0 | 0.586 | 286.7 | 0.854 |
| discrete | ss_n40C_1v60 | 4.384 | 1.0491 | 0.2148 | 55.0 | 0.371 | 212.7 | 0.634 |
| discrete | ss_n40C_1v60 dvt 0.045 | 4.384 | 1.0041 | 0.2148 | 62.1 | 0.419 | 212.7 | 0.634 |
| discrete | ss_n40C_1v28 section tt | 4.230 | 0.9845 | 0.1905 | 26.6 | 0.180 | 152.6 | 0.455 |
| discrete | ss_n40C_1v28 | 4.384 | 1.0491 | 0.2148 | 13.2 | 0.089 | 90.0 | 0.268 |
| discrete | ss_n40C_1v28 dvt 0.045 | 4.384 | 1.0041 | 0.2148 | 17.0 | 0.115 | 90.0 | 0.268 |
| continuous | tt_025C_1v80 | 4.230 | 0.8601 | 0.1735 | 133.7 | 1.000 | 296.2 | 1.000 |
| continuous | ss_n40C_1v60 section tt | 4.230 | 0.9954 | 0.1735 | 81.0 | 0.606 | 249.9 | 0.844 |
| continuous | ss_n40C_1v60 | 4.230 | 1.0577 | 0.1845 | 62.0 | 0.464 | 209.3 | 0.707 |
| continuous | ss_n40C_1v28 section tt | 4.230 | 0.9954 | 0.1735 | 24.9 | 0.187 | 130.5 | 0.440 |
| continuous | ss_n40C_1v28 | 4.230 | 1.0577 | 0.1845 | 14.5 | 0.108 | 103.5 | 0.350 |

The ss card against the tt card at the same temperature and supply (reading `section tt`), pfet W 1.0:

| set | corner | \|Vth\| ss − tt (mV) | toxe ss / tt | Leff ss − tt (nm) | Idsat ss / tt | delvto 0.045 V: \|Vth\| − tt (mV) | Idsat / tt |
|---|---|---:|---:|---:|---:|---:|---:|
| discrete | ss_n40C_1v60 | +64.6 | 1.0365 | +24.3 | 0.633 | +19.6 | 0.714 |
| discrete | ss_n40C_1v28 | +64.6 | 1.0365 | +24.3 | 0.495 | +19.6 | 0.638 |
| continuous | ss_n40C_1v60 | +62.3 | 1.0000 | +11.0 | 0.765 | - | - |
| continuous | ss_n40C_1v28 | +62.3 | 1.0000 | +11.0 | 0.580 | - | - |

The continuous set's pfet_01v8_hvt instance (`continuous/models_fet.spice`): in force delvto; commented out deltox, mulu0, mulvsat.

## 5. Bins

- pfet_01v8_hvt W 1.0: by the file's ranges model.80 (W 1-1.12, L 0.15-0.18); the bin whose vth0 is ngspice's showmod vth0: tt model.80; ss model.80.
- pfet_01v8_hvt W 0.79: by the file's ranges model.125 (W 0.79-0.82, L 0.15-0.18); the bin whose vth0 is ngspice's showmod vth0: tt model.125; ss model.125.
- nfet_01v8 W 0.65: by the file's ranges model.89 (W 0.65-0.74, L 0.15-0.18); the bin whose vth0 is ngspice's showmod vth0: tt model.98; ss model.98.
- nfet_01v8 W 0.52: by the file's ranges model.152 (W 0.52-0.54, L 0.15-0.18); the bin whose vth0 is ngspice's showmod vth0: tt model.161; ss model.161.
- The pfet width × 0.99999 (at ss only, and at ss and tt): 16 readings, every median moves by less than 0.01 points. 6 readings with × 0.999 or × 0.99 failed in docap's decks (failed: ngspice failed on deck.sp: Error on line 488 or its substitute:).

A lone pfet_01v8_hvt in plain ngspice (default mode), Idsat in µA at each width and 0.1 % below, L 0.15 um:

| section, T, Vdd | W 1.0 | W 0.999 | step % | W 0.84 | W 0.839 | step % | W 0.79 | W 0.789 | step % |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| tt, 25, 1.8 | 148.29 | 148.39 | +0.06 | 124.62 | 124.72 | +0.08 | 117.91 | 117.78 | -0.11 |
| ss, -40, 1.6 | 55.02 | 55.32 | +0.55 | 44.72 | 45.24 | +1.17 | 40.13 | 40.13 | -0.00 |
| ss, -40, 1.28 | 13.17 | 13.15 | -0.11 | 11.03 | 10.99 | -0.37 | 9.25 | 9.25 | +0.01 |

## Conclusion

- discrete set, over the 8 ss corners: cell_rise +4.7..+27.3 %, rise_transition +4.0..+34.4 %, cell_fall -0.1..+4.1 %, fall_transition -5.7..-0.3 %.
- continuous set, over the 8 ss corners: cell_rise -10.2..+2.6 %, rise_transition -12.1..+4.9 %, cell_fall -20.3..-12.2 %, fall_transition -29.6..-12.4 %.
- At ss_n40C_1v60 and ss_n40C_1v28, ok with a model section (or the hybrid): none; a temperature: -10 C at ss_n40C_1v28, -5 C at ss_n40C_1v28; a supply: 1.65 V at ss_n40C_1v60.
- On the ss pfet_01v8_hvt: every ss corner is ok with delvto D = 0.045, 0.05 V; no mulu0 M tried makes every ss corner ok.
- The ss pfet_01v8_hvt card against the tt card, same temperature and supply: discrete at ss_n40C_1v60: |Vth| +64.6 mV, toxe ×1.0365, Leff +24.3 nm, Idsat ×0.633 (×0.714 with delvto 0.045 V); discrete at ss_n40C_1v28: |Vth| +64.6 mV, toxe ×1.0365, Leff +24.3 nm, Idsat ×0.495 (×0.638 with delvto 0.045 V); continuous at ss_n40C_1v60: |Vth| +62.3 mV, toxe ×1.0000, Leff +11.0 nm, Idsat ×0.765; continuous at ss_n40C_1v28: |Vth| +62.3 mV, toxe ×1.0000, Leff +11.0 nm, Idsat ×0.580.
- Bins: a lone pfet's Idsat steps by at most 1.17 % across a bin edge; the width × 0.99999 moves every median by less than 0.01 points.

