{{HEAD}}
* Capacitance of a disabled three-state output, measured as an input's:
* the output is driven by the kit's normalized driver waveform (a PWL
* ramp altered per point), the inputs held at a vector that disables it;
* the charge the source delivers over the ramp, over the swing, is the
* capacitance.
{{INPUTS}}
VOUT_{{OUT}} {{OUT}} 0 pwl(0 0 1 0)
.control
set noaskquit
{{BODY}}
.endc
.end
