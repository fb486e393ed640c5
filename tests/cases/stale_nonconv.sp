* A stale non-convergence (tests/faults.test): two points of o2111a_1's D1
* deck on the Magic netlist at tt. The first (p21, A1=0 A2=0 B1=1 C1=0
* D1 falling) finds its operating point only by gmin stepping; ngspice
* keeps the message and prints it at the stop of the second (p32, D1
* rising into 0.5 fF, A1=0 A2=B1=C1=1). The line below is docap's deck head.
@HEAD@
* Stimulus: the related pin is driven by the kit's normalized driver
* waveform (a PWL ramp altered per point); side inputs are ideal sources
* at the levels of the point's sensitising vector.
VIN_A1 A1 0 pwl(0 0 1 0)
VIN_A2 A2 0 pwl(0 0 1 0)
VIN_B1 B1 0 pwl(0 0 1 0)
VIN_C1 C1 0 pwl(0 0 1 0)
VIN_D1 D1 0 pwl(0 0 1 0)
* Loads: the measured output carries the grid load (altered per point);
* other outputs carry a token 1 aF so that every node has a capacitor.
CLOAD_X X 0 1e-18
BZ_X X zpull_X I = v(X, zpull_X) * v(gz_X)
VZ_X zpull_X 0 0
VGZ_X gz_X 0 pwl(0 0 1 0)

.control
set noaskquit
alter @VIN_A1[pwl] = [ 0 0.0 1 0.0 ]
alter @VIN_A2[pwl] = [ 0 0.0 1 0.0 ]
alter @VIN_B1[pwl] = [ 0 1.8 1 1.8 ]
alter @VIN_C1[pwl] = [ 0 0.0 1 0.0 ]
alter @VIN_D1[pwl] = [ 0 1.8 1e-11 1.8 1.1206165333359774e-10 0.9 2.1412331666713058e-10 0.0 ]
alter CLOAD_X = 1e-18
alter @VGZ_X[pwl] = [ 0 0 1 0 ]
alter VZ_X = 0.0
* point p21
let dcp_tstop = 6.936465166671306e-10
let dcp_tmax = 2e-12
let dcp_tries = 0
let dcp_qr = -1e30
let dcp_qa = -1e30
let dcp_e = -1e30
delete all
while (dcp_qr < -1e29 or dcp_qa < -1e29 or dcp_e < -1e29) and (dcp_tries < 3)
let dcp_tlast = dcp_tstop
tran $&dcp_tmax $&dcp_tstop 0 $&dcp_tmax
meas tran dcp_qr integ i(VIN_D1) from=1e-11 to=2.1412331666713058e-10
meas tran dcp_qa integ i(VIN_D1) from=1e-11 to=$&dcp_tstop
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
end
if dcp_ab > 0
let dcp_qr = -1e30
let dcp_qa = -1e30
let dcp_e = -1e30
let dcp_tmax = dcp_tmax * 0.9
echo "DOCAP_ABORTED run of this point cut short: tried again"
end
let dcp_tstop = dcp_tstop * 4
let dcp_tries = dcp_tries + 1
end
echo "DOCAP p21 $&dcp_qr $&dcp_qa $&dcp_e $&dcp_tlast"
destroy all
* -- the point that stops: p32 --
alter @VIN_A1[pwl] = [ 0 0.0 1 0.0 ]
alter @VIN_A2[pwl] = [ 0 1.8 1 1.8 ]
alter @VIN_B1[pwl] = [ 0 1.8 1 1.8 ]
alter @VIN_C1[pwl] = [ 0 1.8 1 1.8 ]
alter @VIN_D1[pwl] = [ 0 0.0 1e-11 0.0 1.83333333e-11 0.9 2.6666667e-11 1.8 ]
alter CLOAD_X = 5e-16
alter @VGZ_X[pwl] = [ 0 0 1 0 ]
alter VZ_X = 0.0
* point p32
let dcp_tstop = 2.066666667e-9
let dcp_tmax = 5e-13
let dcp_tries = 0
let dcp_d = -1e30
let dcp_s = -1e30
let dcp_e = -1e30
delete all
stop when v(X) > 1.7964 when v(D1) > 1.7964
while (dcp_d < -1e29 or dcp_s < -1e29 or dcp_e < -1e29) and (dcp_tries < 3)
let dcp_tlast = dcp_tstop
tran $&dcp_tmax $&dcp_tstop 0 $&dcp_tmax
meas tran dcp_d trig v(D1) val=0.9 rise=1 targ v(X) val=0.9 rise=LAST
meas tran dcp_s trig v(X) val=0.36000000000000004 rise=LAST targ v(X) val=1.4400000000000002 rise=LAST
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
let dcp_c0 = v(X)[dcp_n]
let dcp_c1 = v(D1)[dcp_n]
if (dcp_c0 > 1.7964) and (dcp_c1 > 1.7964)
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
echo "DOCAP p32 $&dcp_d $&dcp_s $&dcp_e $&dcp_tlast"
destroy all
.endc
.end
