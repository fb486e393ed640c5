# gcd_path.sdc: no clock; arrivals from the input ports at time 0 (ns, pF).
# Start ports: the launching flop's Q slew in the full routed gcd under the
# kit's tt Liberty (OpenSTA get_property slew_max_rise/fall of the Q pin;
# min equals max there).
# _034_: dpath.a_reg.out[0]$_DFFE_PP_/Q (sky130_fd_sc_hd__edfxtp_1)
set_input_transition -rise 0.142924 [get_ports _034_]
set_input_transition -fall 0.121148 [get_ports _034_]
# net38: ctrl.state.out[0]$_DFF_P_/Q (sky130_fd_sc_hd__dfxtp_4)
set_input_transition -rise 0.060623 [get_ports net38]
set_input_transition -fall 0.043415 [get_ports net38]
# End ports: the capturing flop's D pin capacitance, a fixture input taken
# from the kit's tt Liberty (sky130_fd_sc_hd__tt_025C_1v80.lib),
# sky130_fd_sc_hd__edfxtp_1 pin D: rise_capacitance 0.00189, fall_capacitance 0.001718 pF
# (capacitance 0.001804); the same values under any Liberty.
# _044_: dpath.a_reg.out[0]$_DFFE_PP_/D
set_load -rise 0.00189 [get_ports _044_]
set_load -fall 0.001718 [get_ports _044_]
# _053_: dpath.a_reg.out[3]$_DFFE_PP_/D
set_load -rise 0.00189 [get_ports _053_]
set_load -fall 0.001718 [get_ports _053_]
# _080_: dpath.a_reg.out[12]$_DFFE_PP_/D
set_load -rise 0.00189 [get_ports _080_]
set_load -fall 0.001718 [get_ports _080_]
# _088_: dpath.b_reg.out[1]$_DFFE_PP_/D
set_load -rise 0.00189 [get_ports _088_]
set_load -fall 0.001718 [get_ports _088_]
# _101_: dpath.b_reg.out[14]$_DFFE_PP_/D
set_load -rise 0.00189 [get_ports _101_]
set_load -fall 0.001718 [get_ports _101_]
# Side inputs of the path cells: the levels that sensitise each arc with the
# sense OpenSTA reported in the full design (non-controlling values; for the
# mux selects the data levels giving the reported sense). Side inputs of the
# other loads are left unconstrained.
set_case_analysis 0 [get_ports _119___085_]
set_case_analysis 1 [get_ports _119___029_]
set_case_analysis 0 [get_ports _119___032_]
set_case_analysis 1 [get_ports _119___028_]
set_case_analysis 1 [get_ports _119___026_]
set_case_analysis 0 [get_ports _119___036_]
set_case_analysis 0 [get_ports _119___018_]
set_case_analysis 1 [get_ports _119___015_]
set_case_analysis 1 [get_ports _119___068_]
set_case_analysis 0 [get_ports _119___075_]
set_case_analysis 1 [get_ports net224]
set_case_analysis 0 [get_ports net293]
set_case_analysis 0 [get_ports net195]
set_case_analysis 1 [get_ports _043_]
set_case_analysis 1 [get_ports net214]
set_case_analysis 0 [get_ports net48]
set_case_analysis 1 [get_ports _052_]
set_case_analysis 1 [get_ports net221]
set_case_analysis 0 [get_ports net42]
set_case_analysis 1 [get_ports _079_]
set_case_analysis 0 [get_ports net234]
set_case_analysis 1 [get_ports net14]
set_case_analysis 0 [get_ports _019_]
set_case_analysis 1 [get_ports net8]
