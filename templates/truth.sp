{{HEAD}}
* Truth table by DC operating points. Inputs are ideal sources at the
* rails, altered per vector by the control block. Each output is pulled
* weakly (RPULL) toward VPULL, run once at 0 V and once at Vdd: a driven
* output stays at its rail both times, a high-impedance one follows the
* pull.
{{INPUTS}}
{{PULLS}}
VPULL pull 0 0
.control
set noaskquit
{{BODY}}
.endc
.end
