// A path of cells that the plain-netlist library at tt holds after gate
// (a) (reports/qualified.md): clkinv_8 -> xnor2_1 A -> mux2i_1 S ->
// nand2_1 A -> buf_1 A, a -> z, each other pin a side input of its own
// (the mux's data inputs c and d, the xnor's B, the nand's B).
module path5w (input a, input b, input c, input d, input e, output z);
  wire n1, n2, n3, n4;
  sky130_fd_sc_hd__clkinv_8 u1 (.A(a), .Y(n1));
  sky130_fd_sc_hd__xnor2_1  u2 (.A(n1), .B(b), .Y(n2));
  sky130_fd_sc_hd__mux2i_1  u3 (.A0(c), .A1(d), .S(n2), .Y(n3));
  sky130_fd_sc_hd__nand2_1  u4 (.A(n3), .B(e), .Y(n4));
  sky130_fd_sc_hd__buf_1    u5 (.A(n4), .X(z));
endmodule
