// A path through five of the mission cells (an inverter, a binate xnor2,
// a mux select, a nor3 and the three-state buffer) for OpenSTA reports.
module path5 (input a, input b, input c, input d, input te_b, output z);
  wire n1, n2, n3, n4;
  sky130_fd_sc_hd__clkinv_8 u1 (.A(a), .Y(n1));
  sky130_fd_sc_hd__xnor2_1  u2 (.A(n1), .B(b), .Y(n2));
  sky130_fd_sc_hd__mux2i_1  u3 (.A0(c), .A1(d), .S(n2), .Y(n3));
  sky130_fd_sc_hd__nor3_4   u4 (.A(n3), .B(c), .C(d), .Y(n4));
  sky130_fd_sc_hd__ebufn_2  u5 (.A(n4), .TE_B(te_b), .Z(z));
endmodule
