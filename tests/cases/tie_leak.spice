* Planted fault for the leakage of a tie cell (docap::power::leakage on a
* netlist with no junction): docap_tie_leak is conb_1's two poly
* resistors (the kit's netlist) and a planted 1e12 ohm resistor from VPWR
* to VGND, whose leakage is Vdd^2 / 1e12 ohm (3.24e-12 W at 1.80 V).
.subckt docap_tie_leak VGND VNB VPB VPWR HI LO
XR0 VGND LO sky130_fd_pr__res_generic_po w=480000u l=45000u
XR1 HI VPWR sky130_fd_pr__res_generic_po w=480000u l=45000u
RLEAK VPWR VGND 1e12
.ends
