{{HEAD}}
* Independent check of a clock gate's or a latch's setup at one skew, its
* own deck: every input an ideal source with the kit's driver ramps
* (placed by their input-threshold crossing), a stated history of the
* pins before the constrained edge, then the constrained edge and the
* related (capturing) edge; one fixed-step transient. Echoed: the
* output's highest and lowest voltage over the window, its voltage at
* the end, and the time of its last crossing of the output threshold in
* the expected direction (0 when it never crosses there: the flag after
* it is 0).
{{SOURCES}}
CLOAD {{OUT}} 0 {{LOAD}}
.control
set noaskquit
tran {{TSTEP}} {{TSTOP}} 0 {{TSTEP}}
meas tran vmax max v({{OUT}}) from={{FROM}} to={{TSTOP}}
meas tran vmin min v({{OUT}}) from={{FROM}} to={{TSTOP}}
meas tran vend find v({{OUT}}) at={{TEND}}
let tx = -1e30
meas tran tx when v({{OUT}})={{VOUT}} {{OUTEDGE}}=LAST from={{FROM}} to={{TSTOP}}
let tout = 0
let found = 0
if tx > -1e29
  let tout = tx
  let found = 1
end
echo "DOCAP check $&vmax $&vmin $&vend $&tout $&found"
.endc
.end
