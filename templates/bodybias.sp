{{HEAD}}
* Body bias: the wells are supplies of their own. VNB = {{VNB}} V against
* VGND = 0 (negative: reverse bias of every NMOS bulk), VPB = {{VPB}} V
* against VPWR = {{VDD}} V (above VPWR: reverse bias of every PMOS bulk).
* Stimulus as in tran.sp: the related pin is driven by the kit's
* normalized driver waveform (a PWL ramp altered per point), side inputs
* are ideal sources at the arc's sensitising vector.
{{INPUTS}}
* Load on the measured output; other outputs carry a token 1 aF.
{{LOADS}}
.control
set noaskquit
* Threshold voltages: for each output edge the inputs are held at the
* vector the edge ends in, `op`, and every device's BSIM4 vth (the
* operating-point quantity at its own Vgs, Vds and Vbs) is echoed.
{{OP}}
* Delay points: as the tables (tran.sp) measure them, at the kit's
* thresholds, with the same bounded maximum step, early stop and
* retries (tstop x4, at most {{RETRIES}} times); a measure that still
* fails echoes the -1e30 sentinel and docap raises an error.
{{BODY}}
.endc
.end
