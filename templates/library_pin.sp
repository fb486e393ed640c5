{{HEAD}}
* Capacitance of a pin with no timing (the antenna diode): the pin is
* driven by a ramp from 0 to Vdd and back; the charge drawn from the
* source over each ramp and its settling, divided by the swing, is the
* pin's capacitance for that edge.
VIN {{PIN}} 0 PWL(0 0 {{T0}} 0 {{T1}} {{VDD}} {{T2}} {{VDD}} {{T3}} 0 {{TSTOP}} 0)
.control
set noaskquit
tran {{STEP}} {{TSTOP}}
meas tran docap_qr integ i(VIN) from={{T0}} to={{T2}}
meas tran docap_qf integ i(VIN) from={{T2}} to={{TSTOP}}
echo "DOCAP q $&docap_qr $&docap_qf"
.endc
.end
