{{HEAD}}
* Timing of a sequential cell: every input is a PWL source altered per
* point (precondition edges that load a known state, then the measured
* edges with the kit's normalized driver waveform). A constraint point
* moves one pin's edges by a skew x and finds by bisection, within this
* one ngspice process, the smallest x that still passes; the criterion
* is named in the point's comment.
{{INPUTS}}
* loads: the measured output carries the point's load, others 1 aF
{{LOADS}}
.control
set noaskquit
{{BODY}}
.endc
.end
