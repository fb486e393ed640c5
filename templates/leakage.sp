{{HEAD}}
* Leakage per input state by DC operating points: the inputs are ideal
* sources at the rails, altered per vector by the control block; outputs
* carry nothing (a three-state output that is disabled floats where the
* leakages of its off drivers put it). Each state echoes the current
* through every supply source (positive into the source's + node).
* Tolerances tightened so that pA currents are resolved: abstol below
* the leakage, gmin below the devices' own conductances.
{{INPUTS}}
.option {{OPTIONS}}
.control
set noaskquit
{{BODY}}
.endc
.end
