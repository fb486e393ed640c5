* docap truth table of sky130_fd_sc_hd__inv_1
.lib "/work/main/engine/unreach/models/f7d78525c202df749ca32e23d218d3631653017a8ecdff4f9ce11243a8c8076d.lib" tt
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

* Truth table by DC operating points. Inputs are ideal sources at the
* rails, altered per vector by the control block. Each output is pulled
* weakly (RPULL) toward VPULL, run once at 0 V and once at Vdd: a driven
* output stays at its rail both times, a high-impedance one follows the
* pull.
VIN_A A 0 0
RPULL_Y Y pull 1meg
VPULL pull 0 0
.control
set noaskquit
alter VIN_A = 0.0
alter VPULL = 0.0
op
let docap_o0 = v(Y)
echo "DOCAP t0_lo $&docap_o0"
alter VPULL = 1.8
op
let docap_o0 = v(Y)
echo "DOCAP t0_hi $&docap_o0"
alter VIN_A = 1.8
alter VPULL = 0.0
op
let docap_o0 = v(Y)
echo "DOCAP t1_lo $&docap_o0"
alter VPULL = 1.8
op
let docap_o0 = v(Y)
echo "DOCAP t1_hi $&docap_o0"
echo "DOCAP_END"
.endc
.end
