# A whole timed path: OpenSTA against one transistor-level netlist

The path of `tests/cases/path5s.v`: clkinv_8 -> xnor2_1 A -> mux2i_1 S -> nor3_4 A -> ebufn_2 A (enabled), `a` -> `z`,
input transition 0.05 ns, load 5 fF, tt, spice netlists. OpenSTA times it under the spice-view Liberty docap wrote
for these five cells; ngspice simulates the whole design as one netlist (the kit's subcircuits, real fan-out, `a` driven
by the kit's normalized driver waveform, side inputs at the levels that sensitise the path OpenSTA reported, 5 fF on `z`,
the SPEF's wire capacitance on every net). Delays at the kit's thresholds (50 %), error = (OpenSTA - SPICE) / SPICE.

Reproduce: `tclsh scripts/path_chain.tcl -report reports/path_chain.md` (test: `tclsh tests/path.test`).

## Gate: worst |error| of the path delay <= 10 %

| wire cap per net | rising launch: worst | falling launch: worst | every node's edge as reported | gate |
|---|---:|---:|---|---|
| 0 fF | 4.27% | 4.89% | yes | pass |
| 2.0 fF | 4.20% | 4.73% | yes | pass |

### Paths, wire cap 0 fF per net

| launch a | end z | OpenSTA path | side inputs | OpenSTA (ns) | SPICE (ns) | error |
|---|---|---|---|---:|---:|---:|
| rise | rise | max | b=0 c=0 d=1 e=0 f=0 te_b=0 | 0.4671 | 0.4795 | -2.59% |
| rise | rise | min | b=1 c=1 d=0 e=0 f=0 te_b=0 | 0.4409 | 0.4526 | -2.60% |
| rise | fall | max | b=0 c=1 d=0 e=0 f=0 te_b=0 | 0.5341 | 0.5386 | -0.83% |
| rise | fall | min | b=1 c=0 d=1 e=0 f=0 te_b=0 | 0.4530 | 0.4732 | -4.27% |
| fall | rise | max | b=1 c=0 d=1 e=0 f=0 te_b=0 | 0.4320 | 0.4219 | +2.38% |
| fall | rise | min | b=1 c=0 d=1 e=0 f=0 te_b=0 | 0.4089 | 0.4219 | -3.09% |
| fall | fall | max | b=1 c=1 d=0 e=0 f=0 te_b=0 | 0.4989 | 0.4917 | +1.46% |
| fall | fall | min | b=0 c=0 d=1 e=0 f=0 te_b=0 | 0.4218 | 0.4435 | -4.89% |

### Paths, wire cap 2.0 fF per net

| launch a | end z | OpenSTA path | side inputs | OpenSTA (ns) | SPICE (ns) | error |
|---|---|---|---|---:|---:|---:|
| rise | rise | max | b=0 c=0 d=1 e=0 f=0 te_b=0 | 0.5630 | 0.5775 | -2.50% |
| rise | rise | min | b=1 c=1 d=0 e=0 f=0 te_b=0 | 0.5124 | 0.5247 | -2.33% |
| rise | fall | max | b=0 c=1 d=0 e=0 f=0 te_b=0 | 0.6234 | 0.6283 | -0.79% |
| rise | fall | min | b=1 c=0 d=1 e=0 f=0 te_b=0 | 0.5219 | 0.5448 | -4.20% |
| fall | rise | max | b=1 c=0 d=1 e=0 f=0 te_b=0 | 0.5121 | 0.4981 | +2.81% |
| fall | rise | min | b=0 c=1 d=0 e=0 f=0 te_b=0 | 0.4804 | 0.4941 | -2.77% |
| fall | fall | max | b=1 c=1 d=0 e=0 f=0 te_b=0 | 0.5724 | 0.5647 | +1.37% |
| fall | fall | min | b=0 c=0 d=1 e=0 f=0 te_b=0 | 0.4899 | 0.5142 | -4.73% |

### Node by node (wire cap 0 fF): the latest rise-rise path and the path furthest off

rise at a -> rise at z, max path:

| net | edge | OpenSTA arrival | SPICE | OpenSTA slew | SPICE slew (20-80) |
|---|---|---:|---:|---:|---:|
| n1 | fall | 0.0237 | 0.0235 | 0.0127 | 0.0129 |
| n2 | rise | 0.1454 | 0.1467 | 0.1204 | 0.1291 |
| n3 | fall | 0.2432 | 0.2446 | 0.0704 | 0.0760 |
| n4 | rise | 0.3508 | 0.3559 | 0.0584 | 0.0611 |
| z | rise | 0.4671 | 0.4795 | 0.0817 | 0.0729 |

fall at a -> fall at z, min path:

| net | edge | OpenSTA arrival | SPICE | OpenSTA slew | SPICE slew (20-80) |
|---|---|---:|---:|---:|---:|
| n1 | rise | 0.0280 | 0.0283 | 0.0145 | 0.0149 |
| n2 | fall | 0.0764 | 0.0749 | 0.0358 | 0.0399 |
| n3 | rise | 0.2667 | 0.2736 | 0.2011 | 0.2252 |
| n4 | fall | 0.3165 | 0.3278 | 0.0120 | 0.0406 |
| z | fall | 0.4218 | 0.4435 | 0.0000 | 0.0328 |

Where the errors come from: OpenSTA's slew merging. At a pin OpenSTA keeps one slew per
edge, the worst (max paths) or the best (min paths) over every arc into it from any launch,
not the slew of the arc the path takes, and the next stage's delay is looked up at that slew.
On the latest fall-launched paths the rising slew at xnor2_1 Y (n2) is that of the arc the
rising launch takes (A fall -> Y rise, B = 0): 0.120 ns while the path (B = 1) rises in 0.054 ns in SPICE; the mux2i_1 stage after
it is 19.3 ps longer in OpenSTA than in SPICE on the fall -> rise max path.
On the earliest paths the falling slew at nor3_4 Y (n4) is that of its fast B/C arcs
(0.012 ns against 0.041 ns in SPICE, rise -> fall min path) and the ebufn_2 stage after it is 10.3 ps shorter in OpenSTA.
OpenSTA's slew at `z` on min paths is 0: the three-state disable arc of ebufn_2
writes its transition as 0 (a disabled output drives nothing); it moves no delay on this path.
Side inputs: the levels come from the edges OpenSTA reports at each cell and the cell's truth
table (one vector per edge pair for these cells); the chain's nodes switch in those edges.

## Why path5s.v and not path5.v

In `tests/cases/path5.v` the ports c and d feed both the mux2i_1 data inputs and the nor3_4 side
inputs: the mux select moves its output only when c != d, the nor3 passes its A input only when
c = d = 0, so no input vector sensitises the whole path (OpenSTA times it anyway: it does no logic
sensitisation). `path5s.v` is the same chain of cells and pins with a port of its own on every side
input; `docap::path::sides` on path5.v reports the conflict (tests/path.test, path-1.0).

## SPEF

`docap::path::spef` writes every net of the design as a lumped capacitance on its driver, each load
joined to the driver by a 0 ohm resistor (one node in the chain). Without the resistors OpenSTA
reads the file without a warning but reports the nets "partially unannotated" and drops the load
pins' capacitance (measured while writing this: 2 fF per net moved OpenSTA's latest rise-rise
arrival by 6 ps where SPICE moved by 98 ps, -18 % error); `docap::path::check` requires report_parasitic_annotation
to find 0 unannotated and 0 partially unannotated drivers.

## SDF round trip

OpenSTA's computed arc delays written as SDF (6 decimals, ns), read back into a fresh OpenSTA
without the SPEF, so that every delay comes from the SDF (wire cap 2.0 fF per net):

| writer | worst \|annotated - computed\| over the 8 paths | tolerance |
|---|---:|---:|
| docap (`templates/sta_sdf.tcl`, IOPATH per input edge) | 0 ns | 6.5e-06 ns |
| OpenSTA write_sdf | 0.0711 ns | - |

The tolerance is half a unit of the last decimal per annotated delay on the path (5 cell
arcs and 6 wires) plus two for the printed arrivals. OpenSTA's write_sdf writes one `(IOPATH A Y (rise)
(fall))` per timing group without an input edge; xnor2_1 (A and B) and mux2i_1 (S) have two
timing groups between the same pins (positive and negative unate) and read back each line
annotates both groups, the last one winning, so half the non-unate arcs take the other arc's
delay. docap's writer puts the input edge in every IOPATH (`(posedge A)`, `(negedge A)`), which
keeps the four delays of a non-unate pin pair, and writes the three-state disable arcs that
write_sdf leaves out: read back, 29 of 29 cell arcs are annotated from docap's file,
25 of 29 from OpenSTA's.

## Step

The chain runs at a maximum step of 0.5 ps; at 0.1 ps the eight SPICE
delays (wire cap 0 fF) move by at most 0.007%.

## Cost

One chain deck (8 paths, one model load) took 12.1 s and 13.5 s of ngspice CPU
(wire cap 0 and 2.0 fF); the OpenSTA runs (SPEF, 3 for the SDF) well under a second each.
