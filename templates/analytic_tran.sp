{{HEAD}}
* Reference transient for fitting the idsat delay constant n: the related
* input is a linear ramp up then down, side inputs are held, the output
* drives an ideal capacitor.
{{INPUTS}}
{{LOAD}}
.control
set noaskquit
tran {{TSTEP}} {{TSTOP}}
{{MEASURES}}
.endc
.end
