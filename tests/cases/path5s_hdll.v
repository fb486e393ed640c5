// tests/cases/path5s.v with the sky130_fd_sc_hdll twins of its five cells
// (clkinv_8, xnor2_1, mux2i_1, nor3_4, ebufn_2: every one has an hdll twin,
// same pin names; no substitution needed).
module path5s_hdll (input a, input b, input c, input d, input e, input f, input te_b, output z);
  wire n1, n2, n3, n4;
  sky130_fd_sc_hdll__clkinv_8 u1 (.A(a), .Y(n1));
  sky130_fd_sc_hdll__xnor2_1  u2 (.A(n1), .B(b), .Y(n2));
  sky130_fd_sc_hdll__mux2i_1  u3 (.A0(c), .A1(d), .S(n2), .Y(n3));
  sky130_fd_sc_hdll__nor3_4   u4 (.A(n3), .B(e), .C(f), .Y(n4));
  sky130_fd_sc_hdll__ebufn_2  u5 (.A(n4), .TE_B(te_b), .Z(z));
endmodule
