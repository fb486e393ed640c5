# Body bias: Ryeo's threshold-shift claim against ngspice

Produced by one command (tt, `-netlist spice`, every figure from our own ngspice runs):

    tclsh scripts/bodybias.tcl

Ryeo (seeds/001, Table 2) claims that a substrate reverse bias raises the threshold and slows the gate, and that tpd = CL*Vdd/n*(1/Idsatn + 1/Idsatp) predicts it: 0.80 ns at 0 V to 1.01 ns at 3 V, a ratio of 1.262, in a 0.3 um process at Vdd = 3.3 V. Here the well supplies of sky130_fd_sc_hd cells are moved off their rails (VNB below VGND for the NMOS, VPB above VPWR for the PMOS, each swept with the other on its rail) and, at each bias, `docap::bodybias` (lib/docap/bodybias.tcl) measures with ngspice:

- the delay of the arc, rise and fall, as the tables measure it (the kit's driver waveform, its thresholds, the same step and stop), at the kit grid's 4th slew and load of the arc (as `docap::delay`); tpd = (tplh + tphl)/2 as in eq. 3;
- Vth: BSIM4's `@m...[vth]` of the switching device of the output stage, at the operating point of the vector the edge ends in;
- Idsat: a lone device of each geometry at |Vgs| = |Vds| = Vdd with its bulk on the biased well, composed over the output stage's path as the idsat form composes it (parallel fingers add, series devices add as 1/I);
- the idsat form: n fitted once at zero bias by the project's fit (inv_1, `docap::analytic::fitted_n`): **n = 3.6477**; the stage capacitances of `docap::analytic` at zero bias; the path currents measured at the bias. The form's change with bias comes from the measured Idsat alone.

## Validity range of the models

The installed kit (/opt/pdk/sky130A) states no body-bias range: its model cards carry only BSIM4's `vbm` (the body bias the Vth calculation is bounded by), read back from ngspice as -3 V (nfet_01v8) and -3 V (pfet_01v8_hvt). SkyWater's device documentation (SkyWater PDK docs, docs/rules/device-details/{nfet_01v8,pfet_01v8_hvt}/index.rst: Operating Voltages where SPICE models are valid; not installed under /opt/pdk) states the models valid for V_BS = 0.3 to -1.95 V (NMOS) and -0.1 to +1.95 V (PMOS). The default sweep, VNB - VGND = 0 to -1.8 V and VPB - VPWR = 0 to +1.8 V, lies inside it; points beyond it are run only on request (`-outside 1`) and reported apart below, marked.

## NMOS bulk (VNB) sweep

### clkinv_8 A->Y

slew 0.122474 ns, load 0.0262825 pF; Vth of X1 (the switching NMOS of the pull-down); Idsat of the pull-down path.

| VNB-VGND (V) | Vth (V) | dVth (V) | Idsat (mA) | tphl ngspice (ps) | tpd ngspice (ps) | tphl form (ps) | tpd form (ps) | error of form | tpd/tpd0 ngspice | tpd/tpd0 form |
|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| 0.00 | 0.7760 | +0.0000 | 1.4830 | 63.89 | 69.50 | 21.63 | 20.80 | -70.1 % | 1.0000 | 1.0000 |
| -0.30 | 0.8362 | +0.0601 | 1.4070 | 69.65 | 72.37 | 22.79 | 21.39 | -70.4 % | 1.0412 | 1.0281 |
| -0.60 | 0.8817 | +0.1057 | 1.3541 | 73.86 | 74.48 | 23.68 | 21.83 | -70.7 % | 1.0716 | 1.0495 |
| -0.90 | 0.9170 | +0.1410 | 1.3180 | 76.93 | 76.02 | 24.33 | 22.16 | -70.9 % | 1.0939 | 1.0651 |
| -1.20 | 0.9446 | +0.1685 | 1.2951 | 79.09 | 77.12 | 24.76 | 22.37 | -71.0 % | 1.1096 | 1.0754 |
| -1.50 | 0.9659 | +0.1899 | 1.2828 | 80.53 | 77.85 | 25.00 | 22.49 | -71.1 % | 1.1201 | 1.0811 |
| -1.80 | 0.9822 | +0.2062 | 1.2793 | 81.38 | 78.27 | 25.07 | 22.53 | -71.2 % | 1.1262 | 1.0827 |

Bias 0 against the spice view at the same point (`docap::delay clkinv_8 A Y -method spice -slew 0.122474 -load 0.0262825`): cell_rise 0.0000%, cell_fall 0.0000%. tplh moves from 75.11 ps to 75.17 ps at -1.8 V (the pull-up devices do not see VNB).

### nor3_4 A->Y

slew 0.122474 ns, load 0.00876979 pF; Vth of X1 (the switching NMOS of the pull-down); Idsat of the pull-down path.

| VNB-VGND (V) | Vth (V) | dVth (V) | Idsat (mA) | tphl ngspice (ps) | tpd ngspice (ps) | tphl form (ps) | tpd form (ps) | error of form | tpd/tpd0 ngspice | tpd/tpd0 form |
|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| 0.00 | 0.7660 | +0.0000 | 1.1846 | 56.58 | 114.13 | 11.27 | 43.08 | -62.2 % | 1.0000 | 1.0000 |
| -0.30 | 0.8204 | +0.0544 | 1.1331 | 61.45 | 116.06 | 11.79 | 43.34 | -62.7 % | 1.0169 | 1.0059 |
| -0.60 | 0.8624 | +0.0964 | 1.0966 | 65.06 | 117.50 | 12.18 | 43.54 | -62.9 % | 1.0295 | 1.0105 |
| -0.90 | 0.8957 | +0.1298 | 1.0712 | 67.70 | 118.55 | 12.47 | 43.68 | -63.2 % | 1.0388 | 1.0139 |
| -1.20 | 0.9226 | +0.1566 | 1.0545 | 69.62 | 119.30 | 12.67 | 43.78 | -63.3 % | 1.0453 | 1.0161 |
| -1.50 | 0.9442 | +0.1782 | 1.0448 | 70.97 | 119.80 | 12.78 | 43.84 | -63.4 % | 1.0497 | 1.0175 |
| -1.80 | 0.9617 | +0.1957 | 1.0410 | 71.80 | 120.08 | 12.83 | 43.86 | -63.5 % | 1.0521 | 1.0180 |

Bias 0 against the spice view at the same point (`docap::delay nor3_4 A Y -method spice -slew 0.122474 -load 0.00876979`): cell_rise 0.0000%, cell_fall 0.0000%. tplh moves from 171.68 ps to 168.35 ps at -1.8 V (the pull-up devices do not see VNB).

### nand2_1 A->Y

slew 0.122474 ns, load 0.00912787 pF; Vth of X3 (the switching NMOS of the pull-down); Idsat of the pull-down path.

| VNB-VGND (V) | Vth (V) | dVth (V) | Idsat (mA) | tphl ngspice (ps) | tpd ngspice (ps) | tphl form (ps) | tpd form (ps) | error of form | tpd/tpd0 ngspice | tpd/tpd0 form |
|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| 0.00 | 0.7660 | +0.0000 | 0.1481 | 102.53 | 119.49 | 67.60 | 71.22 | -40.4 % | 1.0000 | 1.0000 |
| -0.30 | 0.8204 | +0.0544 | 0.1416 | 108.04 | 122.23 | 70.67 | 72.76 | -40.5 % | 1.0229 | 1.0216 |
| -0.60 | 0.8624 | +0.0964 | 0.1371 | 112.37 | 124.38 | 73.02 | 73.94 | -40.6 % | 1.0409 | 1.0381 |
| -0.90 | 0.8957 | +0.1298 | 0.1339 | 115.73 | 126.05 | 74.76 | 74.80 | -40.7 % | 1.0549 | 1.0503 |
| -1.20 | 0.9226 | +0.1566 | 0.1318 | 118.25 | 127.31 | 75.94 | 75.39 | -40.8 % | 1.0654 | 1.0586 |
| -1.50 | 0.9442 | +0.1782 | 0.1306 | 120.04 | 128.20 | 76.64 | 75.74 | -40.9 % | 1.0729 | 1.0635 |
| -1.80 | 0.9617 | +0.1957 | 0.1301 | 121.19 | 128.77 | 76.92 | 75.88 | -41.1 % | 1.0777 | 1.0655 |

Bias 0 against the spice view at the same point (`docap::delay nand2_1 A Y -method spice -slew 0.122474 -load 0.00912787`): cell_rise 0.0000%, cell_fall 0.0000%. tplh moves from 136.45 ps to 136.35 ps at -1.8 V (the pull-up devices do not see VNB).

nand2_1 has two NMOS in series (X3 gate A at the output, X2 gate B at VGND); their Vth at the final vector, 0 V and -1.8 V: X3 0.7660 / 0.9617 V, X2 0.7660 / 0.9617 V (both sources sit near VGND once the output is low; during the edge the stacked X3's source rises, which this DC Vth does not capture).

## PMOS bulk (VPB) sweep

VNB on VGND; Vth of the switching PMOS of the pull-up, Idsat of the pull-up path, tplh the edge it drives.

### clkinv_8 A->Y, VPB

| VPB-VPWR (V) | abs(Vth) (V) | dVth (V) | Idsat (mA) | tplh ngspice (ps) | tpd ngspice (ps) | tplh form (ps) | tpd form (ps) | error of form | tpd/tpd0 ngspice | tpd/tpd0 form |
|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| +0.00 | 0.8601 | +0.0000 | 1.6048 | 75.11 | 69.50 | 19.98 | 20.80 | -70.1 % | 1.0000 | 1.0000 |
| +0.30 | 0.9176 | +0.0575 | 1.5065 | 79.62 | 71.57 | 21.29 | 21.46 | -70.0 % | 1.0298 | 1.0314 |
| +0.60 | 0.9657 | +0.1056 | 1.4199 | 83.68 | 73.46 | 22.59 | 22.11 | -69.9 % | 1.0570 | 1.0625 |
| +0.90 | 1.0075 | +0.1474 | 1.3426 | 87.40 | 75.22 | 23.89 | 22.76 | -69.7 % | 1.0822 | 1.0938 |
| +1.20 | 1.0448 | +0.1847 | 1.2727 | 90.85 | 76.86 | 25.20 | 23.41 | -69.5 % | 1.1059 | 1.1253 |
| +1.50 | 1.0786 | +0.2185 | 1.2090 | 94.08 | 78.42 | 26.53 | 24.08 | -69.3 % | 1.1283 | 1.1573 |
| +1.80 | 1.1097 | +0.2496 | 1.1503 | 97.13 | 79.90 | 27.88 | 24.75 | -69.0 % | 1.1496 | 1.1898 |

### nor3_4 A->Y, VPB

| VPB-VPWR (V) | abs(Vth) (V) | dVth (V) | Idsat (mA) | tplh ngspice (ps) | tpd ngspice (ps) | tplh form (ps) | tpd form (ps) | error of form | tpd/tpd0 ngspice | tpd/tpd0 form |
|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| +0.00 | 0.8601 | +0.0000 | 0.1783 | 171.68 | 114.13 | 74.90 | 43.08 | -62.2 % | 1.0000 | 1.0000 |
| +0.30 | 0.9176 | +0.0575 | 0.1674 | 181.19 | 118.44 | 79.79 | 45.53 | -61.6 % | 1.0377 | 1.0567 |
| +0.60 | 0.9657 | +0.1056 | 0.1578 | 190.68 | 122.79 | 84.65 | 47.96 | -60.9 % | 1.0759 | 1.1132 |
| +0.90 | 1.0075 | +0.1474 | 0.1492 | 200.28 | 127.24 | 89.52 | 50.40 | -60.4 % | 1.1149 | 1.1698 |
| +1.20 | 1.0448 | +0.1847 | 0.1414 | 210.07 | 131.84 | 94.44 | 52.86 | -59.9 % | 1.1551 | 1.2268 |
| +1.50 | 1.0786 | +0.2185 | 0.1343 | 220.11 | 136.59 | 99.42 | 55.35 | -59.5 % | 1.1968 | 1.2846 |
| +1.80 | 1.1097 | +0.2496 | 0.1278 | 230.49 | 141.52 | 104.49 | 57.88 | -59.1 % | 1.2400 | 1.3434 |

### nand2_1 A->Y, VPB

| VPB-VPWR (V) | abs(Vth) (V) | dVth (V) | Idsat (mA) | tplh ngspice (ps) | tpd ngspice (ps) | tplh form (ps) | tpd form (ps) | error of form | tpd/tpd0 ngspice | tpd/tpd0 form |
|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| +0.00 | 0.8601 | +0.0000 | 0.1337 | 136.45 | 119.49 | 74.85 | 71.22 | -40.4 % | 1.0000 | 1.0000 |
| +0.30 | 0.9176 | +0.0575 | 0.1255 | 143.38 | 122.81 | 79.73 | 73.66 | -40.0 % | 1.0278 | 1.0343 |
| +0.60 | 0.9657 | +0.1056 | 0.1183 | 150.12 | 126.08 | 84.59 | 76.10 | -39.6 % | 1.0551 | 1.0684 |
| +0.90 | 1.0075 | +0.1474 | 0.1119 | 156.77 | 129.31 | 89.46 | 78.53 | -39.3 % | 1.0822 | 1.1026 |
| +1.20 | 1.0448 | +0.1847 | 0.1061 | 163.40 | 132.55 | 94.38 | 80.99 | -38.9 % | 1.1093 | 1.1371 |
| +1.50 | 1.0786 | +0.2185 | 0.1007 | 170.04 | 135.81 | 99.35 | 83.48 | -38.5 % | 1.1366 | 1.1720 |
| +1.80 | 1.1097 | +0.2496 | 0.0959 | 176.74 | 139.11 | 104.42 | 86.01 | -38.2 % | 1.1642 | 1.2076 |

## OUTSIDE the stated validity range (run on request, `-outside 1`)

**These points lie beyond V_BS = -1.95 V, where SkyWater states the NMOS model valid; they show what the model cards compute, not what the silicon would do.**

| cell | VNB-VGND (V) | Vth (V) | dVth (V) | Idsat (mA) | tpd ngspice (ps) | tpd form (ps) | error of form | tpd/tpd0 ngspice | tpd/tpd0 form | marked |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| clkinv_8 | -2.40 | 1.0029 | +0.2268 | 1.2937 | 78.41 | 22.39 | -71.4 % | 1.1282 | 1.0760 | OUTSIDE |
| clkinv_8 | -3.00 | 1.0111 | +0.2350 | 1.3309 | 77.80 | 22.04 | -71.7 % | 1.1194 | 1.0594 | OUTSIDE |
| nor3_4 | -2.40 | 0.9866 | +0.2207 | 1.0477 | 120.11 | 43.82 | -63.5 % | 1.0524 | 1.0171 | OUTSIDE |
| nor3_4 | -3.00 | 1.0012 | +0.2352 | 1.0698 | 119.58 | 43.69 | -63.5 % | 1.0477 | 1.0140 | OUTSIDE |
| nand2_1 | -2.40 | 0.9866 | +0.2207 | 0.1310 | 129.09 | 75.64 | -41.4 % | 1.0803 | 1.0620 | OUTSIDE |
| nand2_1 | -3.00 | 1.0012 | +0.2352 | 0.1337 | 128.52 | 74.85 | -41.8 % | 1.0755 | 1.0509 | OUTSIDE |

## Does the claim hold on sky130?

At the edge of the stated range (VNB - VGND = -1.8 V) against Ryeo's 3 V (ratio 1.262 at Vdd = 3.3 V):

| cell | dVth (V) | Idsat/Idsat0 | tpd/tpd0 ngspice | tpd/tpd0 form | Ryeo 3 V | tphl/tphl0 ngspice | tphl/tphl0 form | form error at 0 V | at -1.8 V |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| clkinv_8 | +0.2062 | 0.8627 | 1.1262 | 1.0827 | 1.262 | 1.2738 | 1.1592 | -70.1 % | -71.2 % |
| nor3_4 | +0.1957 | 0.8788 | 1.0521 | 1.0180 | 1.262 | 1.2691 | 1.1380 | -62.2 % | -63.5 % |
| nand2_1 | +0.1957 | 0.8788 | 1.0777 | 1.0655 | 1.262 | 1.1821 | 1.1380 | -40.4 % | -41.1 % |

- **Direction: holds.** A reverse bias of the NMOS bulk raises its Vth and slows every cell here; ngspice and the model cards agree with Ryeo on the sign.
- **Size: smaller than Ryeo's on the mean delay.** At -1.8 V the mean delay tpd of eq. 3 rises by 5.2 to 12.6 %, against Ryeo's 26 % at 3 V (his Vdd 3.3 V, ours 1.8 V). Only the edge the biased devices drive moves (tphl for VNB: +18.2 to +27.4 %; tplh by at most 1.9 %), and eq. 3's mean of the two edges dilutes it.
- **The form's drift.** With n fitted at zero bias and the measured Idsat, the form's ratio tpd/tpd0 misses ngspice's by up to 0.043 at -1.8 V, always short: it follows the direction but under-predicts the slowdown for every cell. Idsat at |Vgs| = |Vds| = Vdd falls by 12.1 to 13.7 %, less than tphl rises: the measured delay is more sensitive to the threshold shift than the saturation current at full gate drive that the form uses. In absolute terms the form is -70.1 % to -40.4 % off ngspice already at zero bias (n fitted on inv_1 at the grid's smallest slew, here the 4th; reports/analytic.md), and that offset moves by at most 1.2 points over the sweep.
- **At -3 V (outside the range, marked):** tpd/tpd0 = clkinv_8 1.1194 (form 1.0594), nor3_4 1.0477 (form 1.0140), nand2_1 1.0755 (form 1.0509). Beyond -1.95 V the model cards' Idsat rises again with the bias for 3 of 3 cells (Idsat at -3 V above Idsat at -1.8 V) and the delay falls: the cards compute something no longer monotonic outside the range SkyWater states, so Ryeo's 3 V point cannot be checked on sky130 with these models.

![delay against body bias](bodybias.png)
