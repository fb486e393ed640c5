# The balance of the leakage decks against the solve's resolution

docap reads a state's leakage at the 0 V sources and keeps the supplies'
own reading as a check (`lib/docap/char/power_leak.tcl`, `Judge`): the
two sides must agree within 10 % of the leakage plus an absolute part.
The absolute part was a fixed 1e-15 A. At cold slow corners on the Magic
netlist it refused cells whose operating points are sound: o311ai_4 at
ss_n40C_1v60 read +1.24e-15 A at the n-well (VPB) in a state whose 0 V
side takes 1.373e-17 A.

What the mismatch is (o311ai_4, Magic, ss_n40C_1v60, !A1&!A2&!A3&!B1&!C1,
the deck's own operating point, the sum of every source's current):

| setting | sum of the sources' currents (A) |
|---|---|
| gmin 1e-12, 1e-13, 1e-14, 1e-15, 1e-16, 1e-18 (abstol 1e-16, reltol 1e-5) | 1.110e-15, 1.225e-15, 1.110e-15, 1.090e-15, 1.086e-15, 1.100e-15 |
| the same at reltol 1e-7 | identical |
| the same at abstol 1e-20 | 1.110e-15, 1.225e-15, 1.110e-15, 1.089e-15, 1.086e-15, 1.101e-15 |
| body resistors (rbpb rbpd rbps rbdb rbsb) 5 ohm instead of 50 (gmin 1e-12 .. 1e-14) | 7.71e-15, 7.77e-15, 7.11e-15 |
| rbodymod = 0 (no body network; gmin 1e-12 .. 1e-14) | -1.6e-18, -1.0e-18, -0.7e-18 |

It does not move with gmin, abstol or reltol, it scales with the body
networks' conductance and vanishes without them: it is the rounding of
the solve where those networks sit, at Vdd (ulp(Vdd) = 2.2e-16 V). The
absolute part of the check is now that resolution
(`docap::power::leakage::Resolution`): 2 x `ulps` (4) x ulp(Vdd) x G x
(g_a + g_b) / (g_a - g_b), G the conductance of the body networks of the
devices whose bulk is a supply at Vdd (five resistors of the model
file's smallest body resistance, 50 ohm, each), the last factor the
extrapolation to gmin 0 (11/9 for a decade). For o311ai_4 (20 pfets on
VPB): 4.34e-15 A; for one pfet 2.2e-16 A.

The survey below ran `survey.tcl` (beside this file) on every
combinational cell of sky130_fd_sc_hd the corner takes, in two sets:
drive 4 and more (110 cells, `big`), and the others (198 cells, `small`).
Each deck at both gmin pairs (1e-13/1e-14 and the fallback 1e-12/1e-13).
"beyond 10 %": the largest mismatch less 10 % of the take, in units of
ulp(Vdd) x G (what the absolute part must cover); "rounding": the largest
in a state whose 0 V side takes under 1e-16 A; "old"/"new": cells refused
(every state of both pairs judged; refused when a state fails at both
pairs) by 1e-15 A + 10 % and by the resolution + 10 %.

| corner | netlist | set | decks | states | old | new | beyond 10 % | rounding |
|---|---|---|---|---|---|---|---|---|
| ss_n40C_1v60 | magic | big | 220 | 2924 | 11 | 0 | 3.22 (a2111oi_4) | 3.23 (a2111oi_4) |
| ss_n40C_1v60 | magic | small | 396 | 5992 | 0 | 0 | 3.09 (a32oi_2) | 3.09 (a32oi_2) |
| ss_n40C_1v60 | spice | big | 220 | 2924 | 0 | 0 | 0.36 (einvp_8) | none |
| ss_n40C_1v60 | spice | small | 396 | 5992 | 0 | 0 | 0 | none |
| ss_n40C_1v28 | magic | big | 216 | 2892 | 4 | 0 | 4.08 (clkinv_16) | 4.08 (clkinv_16) |
| ss_n40C_1v28 | spice | big | 216 | 2892 | 0 | 0 | 0 | none |
| ss_n40C_1v40 | magic | big | 216 | 2892 | 0 | 0 | 2.88 (a41oi_4) | 2.38 (o22ai_4) |
| ff_n40C_1v95 | spice | big | 220 | 2924 | 0 | 0 | 0 | none |
| ff_n40C_1v95 | spice | small | 396 | 5992 | 0 | 0 | 0 | none |
| tt_025C_1v80 | spice | small | 396 | 5992 | 0 | 0 | 0 | none |

Refused by the fixed 1e-15 A at ss_n40C_1v60 (Magic): o311ai_4,
o2111ai_4, o41ai_4, o221ai_4, o32ai_4, a41oi_4, a32oi_4, a311oi_4,
a221oi_4, a2111oi_4, clkinv_16; at ss_n40C_1v28 (Magic): o311ai_4,
o2111ai_4, a41oi_4, clkinv_16. xor3_4 and xnor3_4 are sequential at
ss_n40C_1v28 and ss_n40C_1v40 (topology check) and were skipped there.

The worst rounding, 4.08 ulp(Vdd) x G, is a node error of 4.08 / (2 x
11/9) = 1.7 ulp; the bound takes 4 ulp (9.78 ulp(Vdd) x G). A leak the
supplies' accounting misses is still caught: the o311ai_4 deck with 1e-14
A drawn from Y to node 0 fails the check (`tests/power.test`,
power-6.4).

Commands (the cache keeps every run; DOCAP_JOBS=2 on two cores):

    tclsh studies/leakage_balance/survey.tcl ss_n40C_1v60 magic "a2bb2o_4 a2bb2oi_4 ..."

with the `big` set: every cell of the kit's netlist ending in _4, _8, _12
or _16, and `small`: ending in _0, _1, _2, _3, _lp or _lp2, neither
counting the sequential, physical, lpflow, probe, conb, diode or macro
cells (df, dl, sdf, edf, sdl, dfb, dfr, dfs, dfx, dlx, dlr, sdlclk, dlclk,
sed, lpflow, fill, decap, tap, probe, macro, conb, diode, bleeder).
