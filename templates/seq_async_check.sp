{{HEAD}}
* Independent check of a sequential cell's async (clear/preset) arc, its
* own deck: every input an ideal source with the kit's driver ramps, the
* state loaded by a clock pulse, the clock left at a stated level, then
* the async pin's edge; the delay is from the async pin's input-threshold
* crossing to the output's last output-threshold crossing, by .meas on
* one fixed-step transient.
{{SOURCES}}
CLOAD {{OUT}} 0 {{LOAD}}
.control
set noaskquit
tran {{TSTEP}} {{TSTOP}} 0 {{TSTEP}}
meas tran t_in when v({{PIN}})={{VIN}} {{INEDGE}}=LAST
meas tran t_out when v({{OUT}})={{VOUT}} {{OUTEDGE}}=LAST
let d = t_out - t_in
echo "DOCAP check $&d"
.endc
.end
