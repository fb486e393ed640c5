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

Per arc, with each figure's standing in GAPS.md (a figure not met is a
row there; nothing is excused):

{{BYARC}}

Values above the gate. The last column is a diagnostic only, never a
pass: the same bilinear model on the grid cell refined down to the point
(the cell [s0, s] x [c0, c] from the grid's lower corner, its two new
corners and its centre simulated). Within the gate once refined says
the error is the curvature of the simulated curve between the grid's
values, which a finer grid removes (`-grid dense`, `-grid auto`).

{{FAILURES}}

## Planted faults: {{CAUGHT}} caught

Each fault is planted in a copy of the Liberty and caught by a value
outside its tolerance (the same check on the unfaulted Liberty shown last).

{{FAULTS}}
