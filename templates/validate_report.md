# Validation: unseen points and planted faults

Every value here comes from our own ngspice runs: the written Liberty's
tables, interpolated bilinearly (OpenSTA's 2-D table model), against
transistor-level runs at points the tables never saw (geometric midpoints
of every grid interval in slew and load, and random points), each
the worst over the arc's sensitising vectors as the plain timing group is.

Reproduce:

    {{COMMAND}}

## Unseen points: {{VERDICT}} (gate: worst |error| <= {{GATE}})

Worst |error| over {{NPOINTS}} compared values: delay {{WORST_DELAY}}, transition {{WORST_TRANSITION}}.

{{BYTYPE}}

Values above the gate, and the same bilinear model on the grid cell
refined down to the point (the cell [s0, s] x [c0, c] from the grid's
lower corner, its two new corners and its centre simulated): within the
gate once refined means the error is the curvature of the simulated
delay between the kit's grid values (the grid is too coarse there for
bilinear lookup), not a wrong table value. A delay whose absolute error
is below the runs' maximum time step at that slew is a near-zero delay
(the output crosses 50 % about when a slow input does): its relative
error says nothing about the table. Anything else is a failure. The
remedy, a denser grid, is measured in `reports/validate_dense.md`.

{{FAILURES}}

Per arc:

{{BYARC}}

## Planted faults: {{CAUGHT}} caught

Each fault is planted in a copy of the Liberty and caught by a value
outside its tolerance (the same check on the unfaulted Liberty shown last).

{{FAULTS}}
