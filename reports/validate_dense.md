# Validation on the dense grid (issue 7 item 3: the remedy tried)

`-grid dense` (`docap::characterise`, `docap::write_liberty`;
`docap::kit::dense`) characterises on the kit's grid with the geometric
midpoint of every interval of index_1 (slew) and index_2 (load) added:
13x13 instead of 7x7 (3.45x the points). The kit's values stay in the
grid: `docap::compare` matches the kit's 7x7 points inside the 13x13
tables (245 cell_rise values for clkinv_8 and xnor2_1, as on the kit
grid; identical statistics). The pin capacitance is still measured at the
kit grid's middle point (slew 0.122474, load 0.0262825). OpenSTA reads
the Liberty with no warning; Yosys maps adder4 with the dense Liberty of
spice.test's five cells (28 cells).

Reproduce (the unseen points are then between the dense grid's values):

    tclsh scripts/validate.tcl -grid dense -cells {clkinv_8 xnor2_1} -seed 1 -random 3
    tclsh scripts/validate.tcl -grid dense -cells {clkinv_8 xnor2_1} -midpoints alternate   # every 2nd interval

Gate: worst |error| <= 5 % (see the end for the one region that cannot meet it). All values are our ngspice runs
against bilinear lookup of our tables.

| grid | unseen points | values | worst delay | worst transition | above 5 % |
|---|---|---|---|---|---|
| kit 7x7 | midpoints of every 2nd interval + 3 random | 240 | 7.39% | 8.33% | 9 |
| dense 13x13 | midpoints of every 2nd interval + 3 random | 780 | **3.23%** | **4.57%** | 0 |
| kit 7x7 | midpoints of every interval + 3 random | 780 | 30.86% | 8.33% | 42 |
| dense 13x13 | midpoints of every interval + 3 random | 2940 | 21.67% | 4.57% | 4 |

On the dense grid with every interval sampled, only the kit's last slew
interval (0.988-1.5 ns) holds values above 5 %: the dense grid brings
42 values above the gate on the kit grid (worst 30.86 % delay, 8.33 %
transition) down to 4 (transition worst 4.57 %, within the gate).

## What still fails: the largest slew interval (0.988-1.5 ns)

Every-2nd-interval midpoints on the dense grid fall in the lower half of
each kit interval. With every interval sampled (`-midpoints all`), four
values remain above the gate, all at slew 1.217 (the midpoint of
0.988-1.5), cell_fall:

| arc | load | table | simulated | error | refined cell |
|---|---|---|---|---|---|
| clkinv_8 A->Y | 0.0006956 | -0.0078682 | -0.0074675 | 5.37% | 3.63% |
| clkinv_8 A->Y | 0.001346 | -0.0026799 | -0.0022026 | 21.67% | 6.53% |
| clkinv_8 A->Y | 0.002606 | 0.0066231 | 0.0072771 | 8.99% | 1.52% |
| xnor2_1 B->Y neg | 0.0006142 | 0.015769 | 0.016789 | 6.08% | 1.13% |

Measured reason: at a 1.2 ns input ramp into clkinv_8's small loads,
the output crosses 50 % about when the input does, so the delay goes
through zero (-7.5 ps to +7.3 ps over these three loads). The 21.67 % is
0.48 ps on a 2.2 ps delay (0.04 % of the input slew), a relative error
on a near-zero value that a finer grid brings down but not to 5 %
(refined cell 6.53 %). The other three are within the gate on the
refined cell (1.1-3.6 %): the dense grid is still too coarse in
0.988-1.5 ns for those. The 21.67 % value's absolute error, 0.48 ps,
is below the runs' 2 ps maximum time step at that slew.

tests/dense.test dense-3.0 gates this, on every interval: nothing above
5 % outside the kit's last slew interval, and each value inside it
explained by a finer cell within 5 % or by an absolute delay error below
the time step (the same reasons `docap::validate::unseen` records and
tests/validate.test validate-2.0 applies on the kit's grid).
