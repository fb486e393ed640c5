{{HEAD}}
* Does an output keep its previous value? Inputs are ideal sources at the
* rails, altered per vector by the control block. One node of every
* feedback loop is held by .ic in the operating point that starts each
* transient, then released: a combinational cell forgets the held level,
* a cell that holds state keeps it at its outputs. Outputs are pulled
* weakly to mid-rail (a floating one reads the same in both decks).
{{INPUTS}}
{{IC}}
.control
set noaskquit
{{BODY}}
.endc
.end
