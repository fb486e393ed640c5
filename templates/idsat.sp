{{HEAD}}
* Saturation current of each distinct device of the cell (model, w, l):
* a lone instance of the kit's device with |Vgs| = |Vds| = Vdd and
* Vbs = 0. The drain current and the output conductance gds at that
* point are echoed. The cell instance above has its inputs tied low.
{{INPUTS}}
{{DEVICES}}
.control
set noaskquit
op
{{BODY}}
.endc
.end
