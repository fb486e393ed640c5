// The path of path5.v (clkinv_8 -> xnor2_1 A -> mux2i_1 S -> nor3_4 A ->
// ebufn_2 A, a -> z) with a side input of its own on every other pin. In
// path5.v c and d feed both the mux data inputs and the nor3 side inputs:
// the mux select moves its output only when c != d, the nor3 passes A
// only when c = d = 0, so no input vector sensitises the whole path there.
module path5s (input a, input b, input c, input d, input e, input f, input te_b, output z);
  wire n1, n2, n3, n4;
  sky130_fd_sc_hd__clkinv_8 u1 (.A(a), .Y(n1));
  sky130_fd_sc_hd__xnor2_1  u2 (.A(n1), .B(b), .Y(n2));
  sky130_fd_sc_hd__mux2i_1  u3 (.A0(c), .A1(d), .S(n2), .Y(n3));
  sky130_fd_sc_hd__nor3_4   u4 (.A(n3), .B(e), .C(f), .Y(n4));
  sky130_fd_sc_hd__ebufn_2  u5 (.A(n4), .TE_B(te_b), .Z(z));
endmodule
