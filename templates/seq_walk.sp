{{HEAD}}
* Function of a sequential cell from a transient walk: every input is a
* PWL source that toggles one pin at a time (one pin per step, steps of
* {{STEP}} s, edges of {{EDGE}} s), so that each input vector is reached by
* each pin from both output states. The outputs are sampled at the end
* of every step; docap reads the next-state behaviour from the samples.
{{INPUTS}}
* outputs: a small load each
{{LOADS}}
.control
set noaskquit
tran {{TMAX}} {{TSTOP}} 0 {{TMAX}}
{{BODY}}
.endc
.end
