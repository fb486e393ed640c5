{{HEAD}}
* Leakage per state of a sequential cell. A state of a flip-flop, latch
* or clock gate cannot be set by an operating point (its loops are
* bistable): each state is loaded by the cell's own inputs (PWL sources,
* fast edges), the inputs are then held and the transient runs on to
* {{TSTOP}} s with the step left to grow (Gear integration: the
* trapezoidal rule rings on the capacitors' currents at long steps), so
* that weakly driven internal nodes settle. The currents of every source
* are read at the end, at two gmins, and extrapolated to gmin 0 inside
* ngspice; the outputs' voltages are echoed to check the state.
{{INPUTS}}
* outputs: a small load each
{{LOADS}}
.option {{OPTIONS}}
.control
set noaskquit
{{BODY}}
.endc
.end
