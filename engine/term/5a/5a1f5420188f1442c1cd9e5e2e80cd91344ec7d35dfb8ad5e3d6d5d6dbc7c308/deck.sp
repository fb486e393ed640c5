* docap sky130_fd_sc_hd__inv_1 pin A
* docap cost: 0.05205 s (CPU estimated from its device-steps)
.lib "/work/main/engine/term/models/f7d78525c202df749ca32e23d218d3631653017a8ecdff4f9ce11243a8c8076d.lib" tt
.include "/opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.temp 25.0
.option scale=1e-6
* supplies
VVPWR VPWR 0 1.8
VVGND VGND 0 0.0
VVNB VNB 0 0.0
VVPB VPB 0 1.8
* device under test
Xdut A VGND VNB VPB VPWR Y sky130_fd_sc_hd__inv_1

* Stimulus: the related pin is driven by the kit's normalized driver
* waveform (a PWL ramp altered per point); side inputs are ideal sources
* at the levels of the point's sensitising vector.
VIN_A A 0 pwl(0 0 1 0)
* Loads: the measured output carries the grid load (altered per point);
* other outputs carry a token 1 aF so that every node has a capacitor.
CLOAD_Y Y 0 1e-18
BZ_Y Y zpull_Y I = v(Y, zpull_Y) * v(gz_Y)
VZ_Y zpull_Y 0 0
VGZ_Y gz_Y 0 pwl(0 0 1 0)

.control
set noaskquit
* Each point: alter the ramp and load, run tran with a bounded maximum
* step, measure at the kit's thresholds; when a crossing lies past
* tstop, run again with tstop x4 (at most 3 times). A measure
* that still fails echoes an empty value and docap raises an error.
alter @VIN_A[pwl] = [ 0 0.0 1e-11 0.0 1.26e-9 0.9 2.5100000000000002e-9 1.8 ]
alter CLOAD_Y = 5e-16
alter @VGZ_Y[pwl] = [ 0 0 1 0 ]
alter VZ_Y = 0.0
* point p0
let dcp_tstop = 4.55e-9
let dcp_tmax = 2e-12
let dcp_tries = 0
let dcp_d = -1e30
let dcp_s = -1e30
let dcp_e = -1e30
delete all
stop when v(Y) < 0.0036000000000000034 when v(A) > 1.7964
while (dcp_d < -1e29 or dcp_s < -1e29 or dcp_e < -1e29) and (dcp_tries < 3)
let dcp_tlast = dcp_tstop
tran $&dcp_tmax $&dcp_tstop 0 $&dcp_tmax
meas tran dcp_d trig v(A) val=0.9 rise=1 targ v(Y) val=0.9 fall=LAST
meas tran dcp_s trig v(Y) val=1.4400000000000002 fall=LAST targ v(Y) val=0.36000000000000004 fall=LAST
let dcp_is = i(VVPWR)+i(VVPB)
meas tran dcp_e integ dcp_is
let dcp_n = length(time) - 1
let dcp_ab = 1
if dcp_n > 0
let dcp_tend = time[dcp_n]
let dcp_ab = 0
if dcp_tend < dcp_tlast * 0.999
let dcp_ab = 1
end
let dcp_c0 = v(Y)[dcp_n]
let dcp_c1 = v(A)[dcp_n]
if (dcp_c0 < 0.0036000000000000034) and (dcp_c1 > 1.7964)
let dcp_ab = 0
end
end
if dcp_ab > 0
let dcp_d = -1e30
let dcp_s = -1e30
let dcp_e = -1e30
let dcp_tmax = dcp_tmax * 0.9
echo "DOCAP_ABORTED run of this point cut short: tried again"
end
let dcp_tstop = dcp_tstop * 4
let dcp_tries = dcp_tries + 1
end
echo "DOCAP p0 $&dcp_d $&dcp_s $&dcp_e $&dcp_tlast"
destroy all
alter @VIN_A[pwl] = [ 0 1.8 1e-11 1.8 1.26e-9 0.9 2.5100000000000002e-9 0.0 ]
alter CLOAD_Y = 5e-16
alter @VGZ_Y[pwl] = [ 0 0 1 0 ]
alter VZ_Y = 0.0
* point p1
let dcp_tstop = 4.55e-9
let dcp_tmax = 2e-12
let dcp_tries = 0
let dcp_d = -1e30
let dcp_s = -1e30
let dcp_e = -1e30
delete all
stop when v(Y) > 1.7964 when v(A) < 0.0036000000000000034
while (dcp_d < -1e29 or dcp_s < -1e29 or dcp_e < -1e29) and (dcp_tries < 3)
let dcp_tlast = dcp_tstop
tran $&dcp_tmax $&dcp_tstop 0 $&dcp_tmax
meas tran dcp_d trig v(A) val=0.9 fall=1 targ v(Y) val=0.9 rise=LAST
meas tran dcp_s trig v(Y) val=0.36000000000000004 rise=LAST targ v(Y) val=1.4400000000000002 rise=LAST
let dcp_is = i(VVPWR)+i(VVPB)
meas tran dcp_e integ dcp_is
let dcp_n = length(time) - 1
let dcp_ab = 1
if dcp_n > 0
let dcp_tend = time[dcp_n]
let dcp_ab = 0
if dcp_tend < dcp_tlast * 0.999
let dcp_ab = 1
end
let dcp_c0 = v(Y)[dcp_n]
let dcp_c1 = v(A)[dcp_n]
if (dcp_c0 > 1.7964) and (dcp_c1 < 0.0036000000000000034)
let dcp_ab = 0
end
end
if dcp_ab > 0
let dcp_d = -1e30
let dcp_s = -1e30
let dcp_e = -1e30
let dcp_tmax = dcp_tmax * 0.9
echo "DOCAP_ABORTED run of this point cut short: tried again"
end
let dcp_tstop = dcp_tstop * 4
let dcp_tries = dcp_tries + 1
end
echo "DOCAP p1 $&dcp_d $&dcp_s $&dcp_e $&dcp_tlast"
destroy all
echo "DOCAP_END"
.endc
.end
