# Hypotheses of issue 35, one at a time

The files here test causes of the Magic netlists' error against the kit's
tables on nine cells (nor3_4 clkinv_8 o311ai_2 xnor2_1 mux2i_1 nand2_1
a2bb2o_1 fa_1 buf_1). Results and verdicts: `reports/fidelity.md`,
sections 3 to 7.

- Netlist variants, each a `-setup` file of `scripts/fidelity.tcl`
  (`devices.tcl` rewrites a Magic netlist's device lines and puts the
  variant in place of the extraction):
  - `nojunction.tcl`: every `ad`, `as`, `pd`, `ps` set to 0;
  - `tolerance.tcl`: extresist's tolerance from `FIDELITY_TOLERANCE`.

  Run as, for example,
  `tclsh scripts/fidelity.tcl -cells '<nine>' -netlists 'magic magic_rc' -corners 'tt ff_n40C_1v95' -jobs 3 -out /tmp/hyp/nojunction -tsv /tmp/hyp/nojunction.tsv -setup studies/fidelity_hyp/nojunction.tcl`,
  and compared with the run without `-setup` by
  `tclsh scripts/fidelity.tcl -join 'base.tsv nojunction.tsv' -report FILE`.
  The TSVs are not committed.
- `areas.tcl`: each diffusion node's area and perimeter in Magic's `.ext`
  against the sum of its devices' `ad`/`as`/`pd`/`ps` (C-only extraction).
- `device.tcl`: one device deck: the saturation current of each width the
  cells use, 0.01 % either side of it (the model bins) and with `nrs`/`nrd`
  of the layout's diffusion (the source/drain resistance).

Tried and dropped: `nrs`/`nrd` on every device of the cells' Magic netlists
(the leakage deck of nand2_1 found no operating point with these sub-ohm
resistors); the device deck bounds that effect instead.
