*SPEF "IEEE 1481-1998"
*DESIGN "kitpath_two"
*DATE ""
*VENDOR "docap"
*PROGRAM "docap::path::spef"
*VERSION "0.1"
*DESIGN_FLOW "NETLIST_TYPE_VERILOG"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*PORTS
a I
b I
te_b I
z1 O
z2 O

*D_NET a 0
*CONN
*P a I
*I u1:A I *D sky130_fd_sc_hd__clkinv_8
*CAP
1 a 0
*RES
1 a u1:A 0
*END

*D_NET b 0
*CONN
*P b I
*I u2:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 b 0
*RES
1 b u2:B 0
*END

*D_NET te_b 0
*CONN
*P te_b I
*I u3:TE_B I *D sky130_fd_sc_hd__ebufn_2
*CAP
1 te_b 0
*RES
1 te_b u3:TE_B 0
*END

*D_NET z1 0
*CONN
*I u2:Y O *D sky130_fd_sc_hd__xnor2_1
*P z1 O
*CAP
1 u2:Y 0
*RES
1 u2:Y z1 0
*END

*D_NET z2 0
*CONN
*I u3:Z O *D sky130_fd_sc_hd__ebufn_2
*P z2 O
*CAP
1 u3:Z 0
*RES
1 u3:Z z2 0
*END

*D_NET n1 0
*CONN
*I u1:Y O *D sky130_fd_sc_hd__clkinv_8
*I u2:A I *D sky130_fd_sc_hd__xnor2_1
*I u3:A I *D sky130_fd_sc_hd__ebufn_2
*CAP
1 u1:Y 0
*RES
1 u1:Y u2:A 0
2 u1:Y u3:A 0
*END

