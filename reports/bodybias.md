# Body bias: Ryeo's threshold-shift claim against ngspice

Produced by one command (tt, `-netlist spice`, the discrete model set, every figure from our own ngspice runs):

    tclsh scripts/bodybias.tcl

Ryeo (seeds/001, Table 2) claims that a substrate reverse bias raises the threshold and slows the gate, and that tpd = CL*Vdd/n*(1/Idsatn + 1/Idsatp) predicts it: 0.80 ns at 0 V to 1.01 ns at 3 V, a ratio of 1.262, in a 0.3 um process at Vdd = 3.3 V. Here the well supplies of sky130_fd_sc_hd cells are moved off their rails (VNB below VGND for the NMOS, VPB above VPWR for the PMOS, each swept with the other on its rail) and, at each bias, `docap::bodybias` (lib/docap/models/bodybias.tcl) measures with ngspice:

- the delay of the arc, rise and fall, as the tables measure it (the kit's driver waveform, its thresholds, the same step and stop), at the kit grid's 4th slew and load of the arc (as `docap::delay`); tpd = (tplh + tphl)/2 as in eq. 3;
- Vth: BSIM4's `@m...[vth]` of the switching device of the output stage, at the operating point of the vector the edge ends in;
- Idsat: a lone device of each geometry at |Vgs| = |Vds| = Vdd with its bulk on the biased well, composed over the output stage's path as the idsat form composes it (parallel fingers add, series devices add as 1/I);
- the idsat form: n fitted once at zero bias by the project's fit (inv_1, `docap::analytic::fitted_n`): **n = 3.6614**; the stage capacitances of `docap::analytic` at zero bias; the path currents measured at the bias. The form's change with bias comes from the measured Idsat alone.

## Validity range of the models

The installed kit (/opt/pdk/sky130A) states no body-bias range: its model cards carry only BSIM4's `vbm` (the body bias the Vth calculation is bounded by), read back from ngspice as -3 V (nfet_01v8) and -3 V (pfet_01v8_hvt). SkyWater's device documentation (SkyWater PDK docs, docs/rules/device-details/{nfet_01v8,pfet_01v8_hvt}/index.rst: Operating Voltages where SPICE models are valid; not installed under /opt/pdk) states the models valid for V_BS = 0.3 to -1.95 V (NMOS) and -0.1 to +1.95 V (PMOS). The default sweep, VNB - VGND = 0 to -1.8 V and VPB - VPWR = 0 to +1.8 V, lies inside it; points beyond it are run only on request (`-outside 1`) and reported apart below, marked.

## NMOS bulk (VNB) sweep

### clkinv_8 A->Y

slew 0.122474 ns, load 0.0262825 pF; Vth of X1 (the switching NMOS of the pull-down); Idsat of the pull-down path.

| VNB-VGND (V) | Vth (V) | dVth (V) | Idsat (mA) | tphl ngspice (ps) | tpd ngspice (ps) | tphl form (ps) | tpd form (ps) | error of form | tpd/tpd0 ngspice | tpd/tpd0 form |
|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| 0.00 | 0.7760 | +0.0000 | 1.5766 | 62.18 | 67.85 | 20.30 | 19.14 | -71.8 % | 1.0000 | 1.0000 |
| -0.30 | 0.8362 | +0.0601 | 1.4923 | 67.99 | 70.75 | 21.45 | 19.71 | -72.1 % | 1.0427 | 1.0299 |
| -0.60 | 0.8817 | +0.1057 | 1.4340 | 72.24 | 72.89 | 22.32 | 20.15 | -72.4 % | 1.0742 | 1.0527 |
| -0.90 | 0.9170 | +0.1410 | 1.3946 | 75.33 | 74.45 | 22.95 | 20.47 | -72.5 % | 1.0972 | 1.0692 |
| -1.20 | 0.9446 | +0.1685 | 1.3696 | 77.51 | 75.55 | 23.37 | 20.68 | -72.6 % | 1.1135 | 1.0801 |
| -1.50 | 0.9659 | +0.1899 | 1.3562 | 78.96 | 76.29 | 23.60 | 20.79 | -72.7 % | 1.1244 | 1.0862 |
| -1.80 | 0.9822 | +0.2062 | 1.3524 | 79.81 | 76.72 | 23.66 | 20.82 | -72.9 % | 1.1308 | 1.0879 |

Bias 0 against the spice view at the same point (`docap::delay clkinv_8 A Y -method spice -slew 0.122474 -load 0.0262825`): cell_rise 0.0000%, cell_fall 0.0000%. tplh moves from 73.52 ps to 73.63 ps at -1.8 V (the pull-up devices do not see VNB).

### nor3_4 A->Y

slew 0.122474 ns, load 0.00876979 pF; Vth of X1 (the switching NMOS of the pull-down); Idsat of the pull-down path.

| VNB-VGND (V) | Vth (V) | dVth (V) | Idsat (mA) | tphl ngspice (ps) | tpd ngspice (ps) | tphl form (ps) | tpd form (ps) | error of form | tpd/tpd0 ngspice | tpd/tpd0 form |
|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| 0.00 | 0.7594 | +0.0000 | 1.3427 | 52.25 | 109.16 | 9.92 | 38.65 | -64.6 % | 1.0000 | 1.0000 |
| -0.30 | 0.8142 | +0.0548 | 1.2844 | 57.19 | 111.17 | 10.37 | 38.88 | -65.0 % | 1.0184 | 1.0058 |
| -0.60 | 0.8566 | +0.0973 | 1.2432 | 60.83 | 112.66 | 10.72 | 39.05 | -65.3 % | 1.0321 | 1.0103 |
| -0.90 | 0.8904 | +0.1311 | 1.2145 | 63.52 | 113.76 | 10.97 | 39.17 | -65.6 % | 1.0422 | 1.0136 |
| -1.20 | 0.9177 | +0.1584 | 1.1955 | 65.48 | 114.56 | 11.14 | 39.26 | -65.7 % | 1.0494 | 1.0158 |
| -1.50 | 0.9398 | +0.1805 | 1.1843 | 66.87 | 115.09 | 11.25 | 39.31 | -65.8 % | 1.0543 | 1.0172 |
| -1.80 | 0.9577 | +0.1984 | 1.1796 | 67.76 | 115.41 | 11.29 | 39.34 | -65.9 % | 1.0572 | 1.0178 |

Bias 0 against the spice view at the same point (`docap::delay nor3_4 A Y -method spice -slew 0.122474 -load 0.00876979`): cell_rise 0.0000%, cell_fall 0.0000%. tplh moves from 166.07 ps to 163.06 ps at -1.8 V (the pull-up devices do not see VNB).

### nand2_1 A->Y

slew 0.122474 ns, load 0.00912787 pF; Vth of X3 (the switching NMOS of the pull-down); Idsat of the pull-down path.

| VNB-VGND (V) | Vth (V) | dVth (V) | Idsat (mA) | tphl ngspice (ps) | tpd ngspice (ps) | tphl form (ps) | tpd form (ps) | error of form | tpd/tpd0 ngspice | tpd/tpd0 form |
|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| 0.00 | 0.7594 | +0.0000 | 0.1678 | 91.61 | 110.70 | 59.47 | 63.39 | -42.7 % | 1.0000 | 1.0000 |
| -0.30 | 0.8142 | +0.0548 | 0.1605 | 97.15 | 113.45 | 62.17 | 64.74 | -42.9 % | 1.0249 | 1.0213 |
| -0.60 | 0.8566 | +0.0973 | 0.1554 | 101.31 | 115.53 | 64.23 | 65.77 | -43.1 % | 1.0437 | 1.0376 |
| -0.90 | 0.8904 | +0.1311 | 0.1518 | 104.43 | 117.09 | 65.75 | 66.53 | -43.2 % | 1.0578 | 1.0495 |
| -1.20 | 0.9177 | +0.1584 | 0.1494 | 106.77 | 118.27 | 66.79 | 67.05 | -43.3 % | 1.0684 | 1.0578 |
| -1.50 | 0.9398 | +0.1805 | 0.1480 | 108.46 | 119.12 | 67.42 | 67.36 | -43.4 % | 1.0760 | 1.0627 |
| -1.80 | 0.9577 | +0.1984 | 0.1474 | 109.58 | 119.67 | 67.69 | 67.50 | -43.6 % | 1.0811 | 1.0649 |

Bias 0 against the spice view at the same point (`docap::delay nand2_1 A Y -method spice -slew 0.122474 -load 0.00912787`): cell_rise 0.0000%, cell_fall 0.0000%. tplh moves from 129.79 ps to 129.77 ps at -1.8 V (the pull-up devices do not see VNB).

nand2_1 has two NMOS in series (X3 gate A at the output, X2 gate B at VGND); their Vth at the final vector, 0 V and -1.8 V: X3 0.7594 / 0.9577 V, X2 0.7594 / 0.9577 V (both sources sit near VGND once the output is low; during the edge the stacked X3's source rises, which this DC Vth does not capture).

## PMOS bulk (VPB) sweep

VNB on VGND; Vth of the switching PMOS of the pull-up, Idsat of the pull-up path, tplh the edge it drives.

### clkinv_8 A->Y, VPB

| VPB-VPWR (V) | abs(Vth) (V) | dVth (V) | Idsat (mA) | tplh ngspice (ps) | tpd ngspice (ps) | tplh form (ps) | tpd form (ps) | error of form | tpd/tpd0 ngspice | tpd/tpd0 form |
|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| +0.00 | 0.8630 | +0.0000 | 1.7795 | 73.52 | 67.85 | 17.98 | 19.14 | -71.8 % | 1.0000 | 1.0000 |
| +0.30 | 0.9290 | +0.0660 | 1.6408 | 79.30 | 70.55 | 19.50 | 19.90 | -71.8 % | 1.0398 | 1.0397 |
| +0.60 | 0.9800 | +0.1169 | 1.5321 | 83.93 | 72.73 | 20.89 | 20.59 | -71.7 % | 1.0719 | 1.0759 |
| +0.90 | 1.0206 | +0.1576 | 1.4454 | 87.71 | 74.52 | 22.14 | 21.22 | -71.5 % | 1.0984 | 1.1086 |
| +1.20 | 1.0537 | +0.1907 | 1.3757 | 90.81 | 76.01 | 23.26 | 21.78 | -71.3 % | 1.1202 | 1.1379 |
| +1.50 | 1.0810 | +0.2179 | 1.3195 | 93.36 | 77.23 | 24.25 | 22.28 | -71.2 % | 1.1382 | 1.1638 |
| +1.80 | 1.1036 | +0.2406 | 1.2743 | 95.46 | 78.23 | 25.11 | 22.71 | -71.0 % | 1.1530 | 1.1863 |

### nor3_4 A->Y, VPB

| VPB-VPWR (V) | abs(Vth) (V) | dVth (V) | Idsat (mA) | tplh ngspice (ps) | tpd ngspice (ps) | tplh form (ps) | tpd form (ps) | error of form | tpd/tpd0 ngspice | tpd/tpd0 form |
|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| +0.00 | 0.8630 | +0.0000 | 0.1977 | 166.07 | 109.16 | 67.38 | 38.65 | -64.6 % | 1.0000 | 1.0000 |
| +0.30 | 0.9290 | +0.0660 | 0.1823 | 177.36 | 114.30 | 73.08 | 41.50 | -63.7 % | 1.0470 | 1.0737 |
| +0.60 | 0.9800 | +0.1169 | 0.1702 | 187.39 | 118.89 | 78.26 | 44.09 | -62.9 % | 1.0891 | 1.1408 |
| +0.90 | 1.0206 | +0.1576 | 0.1606 | 196.33 | 123.02 | 82.96 | 46.44 | -62.3 % | 1.1270 | 1.2015 |
| +1.20 | 1.0537 | +0.1907 | 0.1529 | 204.29 | 126.72 | 87.16 | 48.54 | -61.7 % | 1.1609 | 1.2558 |
| +1.50 | 1.0810 | +0.2179 | 0.1466 | 211.30 | 130.00 | 90.87 | 50.40 | -61.2 % | 1.1909 | 1.3039 |
| +1.80 | 1.1036 | +0.2406 | 0.1416 | 217.40 | 132.85 | 94.09 | 52.01 | -60.9 % | 1.2170 | 1.3456 |

### nand2_1 A->Y, VPB

| VPB-VPWR (V) | abs(Vth) (V) | dVth (V) | Idsat (mA) | tplh ngspice (ps) | tpd ngspice (ps) | tplh form (ps) | tpd form (ps) | error of form | tpd/tpd0 ngspice | tpd/tpd0 form |
|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| +0.00 | 0.8630 | +0.0000 | 0.1483 | 129.79 | 110.70 | 67.31 | 63.39 | -42.7 % | 1.0000 | 1.0000 |
| +0.30 | 0.9290 | +0.0660 | 0.1367 | 137.96 | 114.65 | 73.00 | 66.23 | -42.2 % | 1.0357 | 1.0449 |
| +0.60 | 0.9800 | +0.1169 | 0.1277 | 145.19 | 118.16 | 78.18 | 68.82 | -41.8 % | 1.0674 | 1.0858 |
| +0.90 | 1.0206 | +0.1576 | 0.1205 | 151.60 | 121.29 | 82.86 | 71.17 | -41.3 % | 1.0957 | 1.1227 |
| +1.20 | 1.0537 | +0.1907 | 0.1146 | 157.26 | 124.05 | 87.06 | 73.26 | -40.9 % | 1.1206 | 1.1558 |
| +1.50 | 1.0810 | +0.2179 | 0.1100 | 162.22 | 126.47 | 90.77 | 75.12 | -40.6 % | 1.1425 | 1.1851 |
| +1.80 | 1.1036 | +0.2406 | 0.1062 | 166.51 | 128.57 | 93.99 | 76.73 | -40.3 % | 1.1614 | 1.2105 |

## OUTSIDE the stated validity range (run on request, `-outside 1`)

**These points lie beyond V_BS = -1.95 V, where SkyWater states the NMOS model valid; they show what the model cards compute, not what the silicon would do.**

| cell | VNB-VGND (V) | Vth (V) | dVth (V) | Idsat (mA) | tpd ngspice (ps) | tpd form (ps) | error of form | tpd/tpd0 ngspice | tpd/tpd0 form | marked |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| clkinv_8 | -2.40 | 1.0029 | +0.2268 | 1.3680 | 76.86 | 20.69 | -73.1 % | 1.1328 | 1.0808 | OUTSIDE |
| clkinv_8 | -3.00 | 1.0111 | +0.2350 | 1.4083 | 76.25 | 20.35 | -73.3 % | 1.1237 | 1.0634 | OUTSIDE |
| nor3_4 | -2.40 | 0.9836 | +0.2242 | 1.1859 | 115.52 | 39.31 | -66.0 % | 1.0582 | 1.0170 | OUTSIDE |
| nor3_4 | -3.00 | 0.9990 | +0.2397 | 1.2088 | 115.07 | 39.20 | -65.9 % | 1.0541 | 1.0142 | OUTSIDE |
| nand2_1 | -2.40 | 0.9836 | +0.2242 | 0.1482 | 120.06 | 67.32 | -43.9 % | 1.0845 | 1.0621 | OUTSIDE |
| nand2_1 | -3.00 | 0.9990 | +0.2397 | 0.1511 | 119.65 | 66.68 | -44.3 % | 1.0808 | 1.0520 | OUTSIDE |

## Does the claim hold on sky130?

At the edge of the stated range (VNB - VGND = -1.8 V) against Ryeo's 3 V (ratio 1.262 at Vdd = 3.3 V):

| cell | dVth (V) | Idsat/Idsat0 | tpd/tpd0 ngspice | tpd/tpd0 form | Ryeo 3 V | tphl/tphl0 ngspice | tphl/tphl0 form | form error at 0 V | at -1.8 V |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| clkinv_8 | +0.2062 | 0.8578 | 1.1308 | 1.0879 | 1.262 | 1.2836 | 1.1658 | -71.8 % | -72.9 % |
| nor3_4 | +0.1984 | 0.8785 | 1.0572 | 1.0178 | 1.262 | 1.2968 | 1.1383 | -64.6 % | -65.9 % |
| nand2_1 | +0.1984 | 0.8785 | 1.0811 | 1.0649 | 1.262 | 1.1962 | 1.1383 | -42.7 % | -43.6 % |

- **Direction: holds.** A reverse bias of the NMOS bulk raises its Vth and slows every cell here; ngspice and the model cards agree with Ryeo on the sign.
- **Size: smaller than Ryeo's on the mean delay.** At -1.8 V the mean delay tpd of eq. 3 rises by 5.7 to 13.1 %, against Ryeo's 26 % at 3 V (his Vdd 3.3 V, ours 1.8 V). Only the edge the biased devices drive moves (tphl for VNB: +19.6 to +29.7 %; tplh by at most 1.8 %), and eq. 3's mean of the two edges dilutes it.
- **The form's drift.** With n fitted at zero bias and the measured Idsat, the form's ratio tpd/tpd0 misses ngspice's by up to 0.043 at -1.8 V, always short: it follows the direction but under-predicts the slowdown for every cell. Idsat at |Vgs| = |Vds| = Vdd falls by 12.1 to 14.2 %, less than tphl rises: the measured delay is more sensitive to the threshold shift than the saturation current at full gate drive that the form uses. In absolute terms the form is -71.8 % to -42.7 % off ngspice already at zero bias (n fitted on inv_1 at the grid's smallest slew, here the 4th; reports/analytic.md), and that offset moves by at most 1.3 points over the sweep.
- **At -3 V (outside the range, marked):** tpd/tpd0 = clkinv_8 1.1237 (form 1.0634), nor3_4 1.0541 (form 1.0142), nand2_1 1.0808 (form 1.0520). Beyond -1.95 V the model cards' Idsat rises again with the bias for 3 of 3 cells (Idsat at -3 V above Idsat at -1.8 V) and the delay falls: the cards compute something no longer monotonic outside the range SkyWater states, so Ryeo's 3 V point cannot be checked on sky130 with these models.

![delay against body bias](bodybias.png)
