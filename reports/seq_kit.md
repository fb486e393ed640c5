# What the kit's Liberty has and docap dropped (issue 24, items 4 and 5)

Every number is from docap's own ngspice runs (tt, magic netlists); the kit's Liberty
is read for its grids, thresholds, driver waveform and constraint criterion, and as the reference
of the comparison. The written Liberty (docap_sky130_fd_sc_hd__tt_025C_1v80_spice_magic.lib, cells dfbbn_1, sdlclkp_1, lpflow_inputisolatch_1, lpflow_inputiso0p_1, conb_1, nand2_1, buf_1, inv_1)
reads in OpenSTA with no warning.

Reproduce: `DOCAP_JOBS=2 tclsh scripts/seq_kit.tcl -netlist magic`; CI: `tests/seq_kit.test`
(the same checks on two related slews and one constrained slew of each table).

## Tie cell (conb_1)

docap::cells, docap::characterise, write_liberty and write_liberty -corners take conb_1 as the
whole-library run does (docap::library::constcell: outputs tied to the rails through resistors,
levels from a DC run with the output pulled weakly both ways): HI function "1", LO "0".
OpenSTA on tests/cases/tie2.v reads them as constants: logic values u1/B u2/B u2/Y = 1 0 1,
a path a -> y1 found, to y2 none (held by LO = 0); disabled edges:

    t/HI u1/B constant HI=1 B=1
    t/LO u2/B constant LO=0 B=0
    u1 B Y constant B=1
    u2 A Y constant B=0
    u2 B Y constant B=0
    u2/Y y2 constant Y=1 y2=1

## Isolation cells

The enable is the port named SLEEP (active high) or SLEEP_B (active low) on the netlist's
.subckt line, confirmed by our truth table (its active level forces every output to one
constant, its other level lets the data through) or, for the latch, by its function (closed
while SLEEP_B is low). lpflow_inputiso0p_1's devices are and2b_1's, so only the port name tells
them apart (docap::isolation).

| cell | enable (active) | data | kit's enable / data |
|---|---|---|---|
| lpflow_inputiso0p_1 | SLEEP (1) | A | SLEEP / A |
| lpflow_inputiso0n_1 | SLEEP_B (0) | A | SLEEP_B / A |
| lpflow_inputiso1p_1 | SLEEP (1) | A | SLEEP / A |
| lpflow_inputiso1n_1 | SLEEP_B (0) | A | SLEEP_B / A |
| lpflow_isobufsrc_1 | SLEEP (1) | A | SLEEP / A |
| lpflow_isobufsrc_2 | SLEEP (1) | A | SLEEP / A |
| lpflow_isobufsrc_4 | SLEEP (1) | A | SLEEP / A |
| lpflow_isobufsrc_8 | SLEEP (1) | A | SLEEP / A |
| lpflow_isobufsrc_16 | SLEEP (1) | A | SLEEP / A |
| lpflow_inputisolatch_1 | SLEEP_B (0) | D | SLEEP_B / D |
| and2b_1 | - | - | - / - |

Yosys (abc -liberty) on tests/cases/andb.v (y = a & !b, z = a & b) with our Liberty maps to
sky130_fd_sc_hd__inv_1, sky130_fd_sc_hd__lpflow_inputiso0p_1, sky130_fd_sc_hd__nand2_1; with the kit's own Liberty of the same cells to sky130_fd_sc_hd__inv_1, sky130_fd_sc_hd__lpflow_inputiso0p_1, sky130_fd_sc_hd__nand2_1.
ABC does not read is_isolation_cell: under both files it takes lpflow_inputiso0p_1 for a & !b. A
flow keeps isolation cells out of synthesis with `abc -dont_use` (or its dont_use list), as with
the kit's Liberty.

## Clock gate with a test pin (sdlclkp_1)

The walk gives data_in (GATE) | (SCE): both pins enter the latch (precontrol). Which is the
test pin the function cannot say; the netlist's port name can (SCE, the kit's scan enable).
Written: clock_gating_integrated_cell "latch_posedge_precontrol" (kit: "latch_posedge_precontrol").

| pin | constraint | table | ours (ns) | kit (ns) | worst abs diff (ps) |
|---|---|---|---|---|---|
| GATE | setup_rising | rise_constraint | 0.1529 0.2719 0.3576; 0.1063 0.2223 0.3014; 0.2012 0.3152 0.3916 | 0.0972 0.2174 0.2996; 0.0405 0.1521 0.2270; 0.0864 0.1993 0.2693 | 122.2 |
| GATE | setup_rising | fall_constraint | 0.2130 0.4109 0.7108; 0.1627 0.3615 0.6633; 0.1552 0.3528 0.6569 | 0.1741 0.3725 0.6634; 0.0807 0.2779 0.5688; 0.0278 0.2213 0.5098 | 147.1 |
| GATE | hold_rising | rise_constraint | -0.0566 -0.1704 -0.2397; -0.0186 -0.1265 -0.1904; -0.0366 -0.1440 -0.2056 | -0.0493 -0.1622 -0.2285; -0.0011 -0.1079 -0.1705; 0.0055 -0.1001 -0.1628 | 43.9 |
| GATE | hold_rising | fall_constraint | -0.1846 -0.3799 -0.6553; -0.1152 -0.3149 -0.6260; -0.0820 -0.2783 -0.5869 | -0.1677 -0.3636 -0.6411; -0.0767 -0.2739 -0.5636; -0.0238 -0.2173 -0.5058 | 81.1 |
| SCE | setup_rising | rise_constraint | 0.1580 0.2835 0.3792; 0.1122 0.2343 0.3236; 0.2079 0.3275 0.4143 | 0.1094 0.2394 0.3472; 0.0539 0.1766 0.2746; 0.1011 0.2238 0.3206 | 106.8 |
| SCE | setup_rising | fall_constraint | 0.2225 0.3986 0.6681; 0.1717 0.3489 0.6218; 0.1630 0.3407 0.6164 | 0.1851 0.3578 0.6073; 0.0905 0.2645 0.5163; 0.0339 0.2067 0.4598 | 156.7 |
| SCE | hold_rising | rise_constraint | -0.0620 -0.1826 -0.2632; -0.0283 -0.1406 -0.2144; -0.0503 -0.1602 -0.2305 | -0.0590 -0.1841 -0.2786; -0.0157 -0.1323 -0.2194; -0.0141 -0.1282 -0.2116 | 36.2 |
| SCE | hold_rising | fall_constraint | -0.1934 -0.3672 -0.6206; -0.1230 -0.3018 -0.5825; -0.0859 -0.2646 -0.5459 | -0.1787 -0.3502 -0.5898; -0.0865 -0.2605 -0.5111; -0.0299 -0.2027 -0.4558 | 90.1 |

## Cells with a clear and a preset

non_seq_setup (X before Y: the output ends at Y's level) and non_seq_hold (X after Y: X's level),
bisected to 0.5 ps with docap's criterion (10 % push-out of the output's delay from the first
release, or a glitch below 10 % of Vdd where the output keeps the both-active level); the clear
pin's tables simulated, the preset pin's the same events transposed. Probe: a fresh run at the
written value + 5 ps must pass and at - 5 ps fail, each table with its own stimulus (the preset
pin's too).

| cell | pin | related | type | ours (ns, rows: related slew 0.01 0.5 1.5) | kit (ns) | ours - kit (ps), worst | probe +-5 ps |
|---|---|---|---|---|---|---|---|
| dfbbn_1 | RESET_B | SET_B | non_seq_setup_rising | -0.0996 -0.0883 -0.1392; -0.2340 -0.2010 -0.2461; -0.3556 -0.3014 -0.3300 | -0.1030 -0.0609 -0.0739; -0.2269 -0.1665 -0.1758; -0.3310 -0.2523 -0.2470 | -82.9 | 9/9 right |
| dfbbn_1 | RESET_B | SET_B | non_seq_hold_rising | 0.1304 0.1359 0.2952; 0.2662 0.2278 0.3127; 0.4006 0.3406 0.3680 | 0.1375 0.1027 0.1865; 0.2699 0.2156 0.2494; 0.4010 0.3259 0.3279 | +108.6 | 9/9 right |
| dfbbn_1 | SET_B | RESET_B | non_seq_hold_rising | -0.0996 -0.2340 -0.3556; -0.0883 -0.2010 -0.3014; -0.1392 -0.2461 -0.3300 | -0.1030 -0.2269 -0.3310; -0.0609 -0.1665 -0.2523; -0.0739 -0.1758 -0.2470 | -82.9 | 9/9 right |
| dfbbn_1 | SET_B | RESET_B | non_seq_setup_rising | 0.1304 0.2662 0.4006; 0.1359 0.2278 0.3406; 0.2952 0.3127 0.3680 | 0.1375 0.2699 0.4010; 0.1027 0.2156 0.3259; 0.1865 0.2494 0.3279 | +108.6 | 9/9 right |
| dfbbp_1 | RESET_B | SET_B | non_seq_setup_rising | -0.0996 -0.0886 -0.1399; -0.2340 -0.2010 -0.2465; -0.3552 -0.3010 -0.3300 | -0.1042 -0.0609 -0.0751; -0.2269 -0.1677 -0.1758; -0.3310 -0.2535 -0.2482 | -81.7 | 9/9 right |
| dfbbp_1 | RESET_B | SET_B | non_seq_hold_rising | 0.1307 0.1366 0.2974; 0.2666 0.2281 0.3131; 0.4010 0.3409 0.3684 | 0.1375 0.1039 0.1865; 0.2687 0.2144 0.2482; 0.3985 0.3247 0.3267 | +110.8 | 9/9 right |
| dfbbp_1 | SET_B | RESET_B | non_seq_hold_rising | -0.0996 -0.2340 -0.3552; -0.0886 -0.2010 -0.3010; -0.1399 -0.2465 -0.3300 | -0.1042 -0.2269 -0.3310; -0.0609 -0.1677 -0.2535; -0.0751 -0.1758 -0.2482 | -81.7 | 9/9 right |
| dfbbp_1 | SET_B | RESET_B | non_seq_setup_rising | 0.1307 0.2666 0.4010; 0.1366 0.2281 0.3409; 0.2974 0.3131 0.3684 | 0.1375 0.2687 0.3985; 0.1039 0.2144 0.3247; 0.1865 0.2482 0.3267 | +110.8 | 9/9 right |
| sdfbbn_1 | RESET_B | SET_B | non_seq_setup_rising | -0.0989 -0.0879 -0.1388; -0.2336 -0.2003 -0.2454; -0.3545 -0.3003 -0.3289 | -0.1066 -0.0633 -0.0763; -0.2305 -0.1689 -0.1783; -0.3347 -0.2560 -0.2507 | -78.2 | 9/9 right |
| sdfbbn_1 | RESET_B | SET_B | non_seq_hold_rising | 0.1304 0.1355 0.2952; 0.2662 0.2274 0.3120; 0.4003 0.3398 0.3673 | 0.1375 0.1027 0.1853; 0.2699 0.2156 0.2494; 0.3997 0.3259 0.3279 | +109.8 | 9/9 right |
| sdfbbn_1 | SET_B | RESET_B | non_seq_hold_rising | -0.0989 -0.2336 -0.3545; -0.0879 -0.2003 -0.3003; -0.1388 -0.2454 -0.3289 | -0.1066 -0.2305 -0.3347; -0.0633 -0.1689 -0.2560; -0.0763 -0.1783 -0.2507 | -78.2 | 9/9 right |
| sdfbbn_1 | SET_B | RESET_B | non_seq_setup_rising | 0.1304 0.2662 0.4003; 0.1355 0.2274 0.3398; 0.2952 0.3120 0.3673 | 0.1375 0.2699 0.3997; 0.1027 0.2156 0.3259; 0.1853 0.2494 0.3279 | +109.8 | 9/9 right |

Over the 108 entries: median |ours - kit| 31.4 ps, worst 110.8 ps;
probes 108 of 108 right.

### dfbbn_1 RESET_B against SET_B, skew by skew

SET_B at 0.01 ns; each column a run at that skew (ns) with what the criterion reads.

| non_seq_hold, RESET_B 0.01 ns | 0.05 | 0.10 | 0.13 | 0.16 | 0.19 | 0.22 | 0.25 | 0.28 | 0.30 | 0.35 | 0.50 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| passes | no | no | no | yes | yes | yes | yes | yes | yes | yes | yes |
| Q fall delay from SET_B (ps; at the pass end 203.3) | - | - | 203.3 | 203.2 | 203.4 | 203.3 | 203.3 | 203.3 | 203.3 | 203.3 | 203.3 |
| Q at the end (V) | 1.800 | 1.800 | 1.800 | 0.000 | -0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 |

| non_seq_hold, RESET_B 1.5 ns | 0.05 | 0.10 | 0.13 | 0.16 | 0.19 | 0.22 | 0.25 | 0.28 | 0.30 | 0.35 | 0.50 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| passes | no | no | no | no | no | no | no | no | yes | yes | yes |
| Q fall delay from SET_B (ps; at the pass end 203.3) | - | - | - | 313.1 | 266.6 | 245.0 | 233.2 | 226.2 | 222.9 | 217.5 | 210.9 |
| Q at the end (V) | 1.800 | 1.800 | 1.800 | 1.800 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 |

| non_seq_setup, RESET_B 0.01 ns | -0.30 | -0.20 | -0.15 | -0.12 | -0.10 | -0.07 | -0.05 | 0.00 | 0.10 |
|---|---|---|---|---|---|---|---|---|---|
| passes | no | no | no | no | no | yes | yes | yes | yes |
| lowest Q (V) | -0.000 | -0.000 | -0.000 | -0.023 | 1.585 | 1.796 | 1.797 | 1.798 | 1.799 |

| non_seq_setup, RESET_B 1.5 ns | -0.30 | -0.20 | -0.15 | -0.12 | -0.10 | -0.07 | -0.05 | 0.00 | 0.10 |
|---|---|---|---|---|---|---|---|---|---|
| passes | no | no | no | yes | yes | yes | yes | yes | yes |
| lowest Q (V) | -0.000 | -0.000 | 0.006 | 1.779 | 1.797 | 1.798 | 1.798 | 1.798 | 1.799 |

### Secondary clear/preset tables

An async pin released while the other stays active: the output moves where the other pin alone
gives another level than both (dfbbn_1: SET_B rising while RESET_B is low, Q falls and Q_N rises).
Written in the released pin's own group beside its primary edge, on the kit's 7x7 grid.

| cell | arc | table | median abs error | worst |
|---|---|---|---|---|
| dfbbn_1 | SET_B->Q preset | cell_fall | 1.5 % | 2.8 % |
| dfbbn_1 | SET_B->Q preset | fall_transition | 5.1 % | 11.3 % |
| dfbbn_1 | SET_B->Q_N clear | cell_rise | 2.4 % | 7.7 % |
| dfbbn_1 | SET_B->Q_N clear | rise_transition | 5.0 % | 10.0 % |
| dfbbp_1 | SET_B->Q preset | cell_fall | 1.6 % | 3.0 % |
| dfbbp_1 | SET_B->Q preset | fall_transition | 5.0 % | 11.7 % |
| dfbbp_1 | SET_B->Q_N clear | cell_rise | 2.6 % | 7.8 % |
| dfbbp_1 | SET_B->Q_N clear | rise_transition | 5.0 % | 10.1 % |
| sdfbbn_1 | SET_B->Q preset | cell_fall | 1.2 % | 2.7 % |
| sdfbbn_1 | SET_B->Q preset | fall_transition | 5.1 % | 11.2 % |
| sdfbbn_1 | SET_B->Q_N clear | cell_rise | 2.3 % | 7.6 % |
| sdfbbn_1 | SET_B->Q_N clear | rise_transition | 4.6 % | 10.0 % |

Wall time 54 s (ngspice pool 2).
