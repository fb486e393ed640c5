# Power and limits (issue 14)

Reproduce: `tclsh scripts/power.tcl` (873 s on this run; DOCAP_JOBS=2). Every number below is from our own ngspice runs; the kit's Liberty is the reference only.

## Convention

- **Output internal_power** (rise_power/fall_power per related pin; per side vector under `when` where a pin pair has several, with the plain group their mean, since OpenSTA weighs the groups of one related pin alike): the energy drawn from the supplies at Vdd (VPWR and the n-well VPB) over the whole delay run, minus 1/2 C_load Vdd^2, the switching energy OpenSTA adds for the output net. A falling output takes almost nothing from the supply, so fall_power is about -1/2 C Vdd^2 at large loads, as in the kit. Three-state points: the supply's energy into the 100 kohm pull (Vdd x its charge while the output is driven high) is taken out too.
- **Window**: a delay point with a driven output edge runs until its output is within 0.2 % of its rail and its input ramp is over (the delay points stopped at 95 % before); a three-state point stops as before (95 % of the swing, a 30 % move for disable) but not before 0.5 ns past its ramp; a held input's charge point runs 0.3 ns past its ramp. Error against a long window (no early stop, 4 x the end time), 720 output entries of nand2_1, ebufn_2, fa_1, o311ai_2 at slews/loads 0, 3, 6 of the grid, relative to the event's energy as OpenSTA books it (|internal| + 1/2 C Vdd^2): combinational arcs worst -41.37% (sky130_fd_sc_hd__o311ai_2/Y/C1(combinational) v5 fall_power[1,0], -0.352 fJ); three-state arcs worst 8.89% (sky130_fd_sc_hd__ebufn_2/Z/TE_B(three_state_disable) v0 rise_power[0,0], 2.01 fJ: after a disable the pull moves the floating output for nanoseconds, and its coupling to the cell's nodes still moves charge through the supply); input-pin energies, relative to |long| + 1/2 C_in Vdd^2 (the edge's own switching energy), worst -10.54% (sky130_fd_sc_hd__o311ai_2/C1 when !A1&!A2&!A3&B1 rise_power, -0.518 fJ).
- **Input-pin internal_power**: the supply energy of an input edge for a side vector that moves no output, one group per such vector under `when` (OpenSTA weighs it by that vector's probability, so an edge that moves the output, already in the output's tables, is not counted twice). Nothing subtracted. Pins with no such vector (an inverter's input, a three-state enable) have none.
- **Units**: energy in capacitive_load_unit x voltage_unit^2 = 1 pJ; leakage in leakage_power_unit (1nW).
- **Leakage**: Vdd x DC current from VPWR and VPB per input state (operating points with gmin 1e-15, abstol 1e-16, reltol 1e-5; against gmin 1e-17, abstol 1e-18, reltol 1e-6 the worst state moves 7.10%, sky130_fd_sc_hd__o311ai_2 !A1&!A2&!A3&!B1&C1); a disabled three-state output held at 0 V and at Vdd in turn, the mean kept. cell_leakage_power is the mean over the states: the kit's own convention (its mean over states against its cell_leakage_power, worst over the mission cells: 0.00%).
- **Limits**: max_transition 1.5 (the header's default_max_transition) on every pin; max_capacitance the load where our worst output transition over the output's arcs, vectors and slews reaches it (linear in load between grid loads), confirmed by a fresh run.

## Against the kit

| netlist | output internal power median abs error | p90 | entries | input-pin power median | entries | output, the related input's held energy moved out (the kit's convention; not gated) | leakage ratio ours/kit per state: median (min–max) | gate (median, each) | verdict |
|---|---:|---:|---:|---:|---:|---:|---|---|---|
| spice | 27.14% | 248.05% | 7938 | 21.45% | 1414 | 22.73% (4508) | 1.01 (0.14–46.6) | 25.00% | output not met (GAPS.md), input met |
| magic | 30.41% | 229.32% | 7938 | 10.03% | 1414 | 9.45% (4508) | 0.777 (0.107–46.2) | 10.00% | output not met (GAPS.md), input not met (GAPS.md) |

Leakage per cell (cell_leakage_power, ours/kit):

| cell | spice | magic |
|---|---:|---:|
| a2bb2o_1 | 0.97 | 0.952 |
| mux2i_1 | 0.636 | 0.624 |
| fa_1 | 1.22 | 1.2 |
| ebufn_2 | 1.45 | 1.43 |
| nor3_4 | 1.41 | 1.38 |
| xnor2_1 | 1.81 | 1.77 |
| clkinv_8 | 2.42 | 2.39 |
| o311ai_2 | 2.14 | 2.08 |
| nand2_1 | 0.703 | 0.686 |
| buf_1 | 2.36 | 2.33 |

Signed error of output internal power against the kit (spice netlists, clamped to +-100 %):

![spice](power_internal_spice.png)

Signed error of output internal power against the kit (magic netlists, clamped to +-100 %):

![magic](power_internal_magic.png)

## max_capacitance

| cell/pin | ours (pF) | kit (pF) | from | fresh run's transition at it (ns) | error |
|---|---:|---:|---|---:|---:|
| a2bb2o_1/X | 0.1421 | 0.1584 | B2 rise_transition at slew 1.5 ns | 1.5 | 0.01% |
| mux2i_1/Y | 0.06867 | 0.06867 | the grid's last load: our worst transition there stays below the limit | 1.479 (worst arc at that load) | n/a |
| fa_1/COUT | 0.142 | 0.1566 | B rise_transition at slew 1.5 ns | 1.5 | -0.01% |
| fa_1/SUM | 0.1419 | 0.1557 | CIN rise_transition at slew 1.5 ns | 1.5 | 0.01% |
| ebufn_2/Z | 0.1214 | 0.1254 | TE_B rise_transition at slew 1.5 ns | 1.496 | -0.25% |
| nor3_4/Y | 0.1538 | 0.1538 | the grid's last load: our worst transition there stays below the limit | 1.247 (worst arc at that load) | n/a |
| xnor2_1/Y | 0.06948 | 0.06959 | B rise_transition at slew 1.5 ns | 1.5 | -0.01% |
| clkinv_8/Y | 1.382 | 1.382 | the grid's last load: our worst transition there stays below the limit | 1.212 (worst arc at that load) | n/a |
| o311ai_2/Y | 0.08241 | 0.08241 | the grid's last load: our worst transition there stays below the limit | 1.386 (worst arc at that load) | n/a |
| nand2_1/Y | 0.1384 | 0.1666 | B rise_transition at slew 1.5 ns | 1.482 | -1.21% |
| buf_1/X | 0.113 | 0.13 | A rise_transition at slew 1.5 ns | 1.5 | -0.00% |

## The five-cell path: report_power against ngspice

`tests/cases/path5s.v`, input a toggling at 100 MHz (a square wave of the kit's driver ramps, 0.05 ns slew; OpenSTA: set_power_activity -density 0.2 per ns, duty 0.5), side inputs held at the path's sensitising levels (b=0, c=0, d=1, e=0, f=0, te_b=0; OpenSTA: set_power_activity -density 0 -duty at the level, as its power analysis does not read case analysis), z loaded with 5 fF; ngspice: each instance on its own VPWR/VPB sources, energy over periods 2..3 over their time (period energies 187.18 and 187.18 fJ); static: operating points with a held at 0 and at 1 against OpenSTA with every input held.

| component | instance | OpenSTA (W) | ngspice (W) | error |
|---|---|---:|---:|---:|
| total at f | u1 | 3.249e-06 | 3.232e-06 | 0.51% |
| total at f | u2 | 2.694e-06 | 2.393e-06 | 12.60% |
| total at f | u3 | 4.452e-06 | 4.531e-06 | -1.75% |
| total at f | u4 | 4.671e-06 | 4.736e-06 | -1.36% |
| total at f | u5 | 4.757e-06 | 3.825e-06 | 24.36% |
| total at f | total | 1.982e-05 | 1.872e-05 | 5.91% |
| leakage, a=0 | u1 | 6.053e-13 | 6.053e-13 | 0.00% |
| leakage, a=0 | u2 | 3.132e-12 | 3.132e-12 | -0.00% |
| leakage, a=0 | u3 | 6.669e-13 | 6.669e-13 | 0.00% |
| leakage, a=0 | u4 | 7.658e-13 | 7.659e-13 | -0.01% |
| leakage, a=0 | u5 | 5.607e-12 | 5.607e-12 | 0.00% |
| leakage, a=0 | total | 1.078e-11 | 1.078e-11 | -0.00% |
| leakage, a=1 | u1 | 3.273e-11 | 3.273e-11 | 0.00% |
| leakage, a=1 | u2 | 4.486e-13 | 4.486e-13 | 0.00% |
| leakage, a=1 | u3 | 5.634e-12 | 5.634e-12 | -0.00% |
| leakage, a=1 | u4 | 2.7e-12 | 2.7e-12 | -0.00% |
| leakage, a=1 | u5 | 3.128e-12 | 3.128e-12 | 0.01% |
| leakage, a=1 | total | 4.464e-11 | 4.464e-11 | 0.00% |

Worst error on the totals: **5.91%** (bound 10 %: met).

OpenSTA's parts at f: internal 1.192e-05 W, switching 7.907e-06 W, leakage 2.771e-11 W (non-zero internal and leakage power).

## Readers

- OpenSTA reads the spice view of both netlists with no warning (docap::sta::check_liberty).
- `report_check_types -max_slew -max_capacitance -violators` on path5s with 0.2 pF on z and 2 ns input transitions (beyond the limits) reports:

```
max slew

Pin                                    Limit    Slew   Slack
------------------------------------------------------------
u5/Z                                    1.50    2.35   -0.85 (VIOLATED)
u1/A                                    1.50    2.00   -0.50 (VIOLATED)
u2/B                                    1.50    2.00   -0.50 (VIOLATED)
u3/A0                                   1.50    2.00   -0.50 (VIOLATED)
u3/A1                                   1.50    2.00   -0.50 (VIOLATED)
u4/B                                    1.50    2.00   -0.50 (VIOLATED)
u4/C                                    1.50    2.00   -0.50 (VIOLATED)
u5/TE_B                                 1.50    2.00   -0.50 (VIOLATED)

max capacitance

Pin                                    Limit     Cap   Slack
------------------------------------------------------------
u5/Z                                    0.12    0.20   -0.08 (VIOLATED)
```

- OpenROAD (`openroad -no_init -exit`, read_liberty): read with no warning.
