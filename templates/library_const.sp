{{HEAD}}
* Constant outputs (a tie cell): no input. Each output is pulled weakly
* (RPULL) toward VPULL, the operating point taken once at 0 V and once at
* Vdd: an output tied to a rail stays there both times.
{{PULLS}}
VPULL pull 0 0
.control
set noaskquit
{{BODY}}
.endc
.end
