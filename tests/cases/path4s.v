// A path of the small cells ./run main adds to the mission's eight
// (inv_1 -> nand2_1 A -> mux2i_1 S -> buf_1 A, a -> z), each other pin
// a side input of its own. ./run main times it under a netlist's spice
// view when gate (a) leaves out a cell of path5s.v there.
module path4s (input a, input b, input c, input d, output z);
  wire n1, n2, n3;
  sky130_fd_sc_hd__inv_1    u1 (.A(a), .Y(n1));
  sky130_fd_sc_hd__nand2_1  u2 (.A(n1), .B(b), .Y(n2));
  sky130_fd_sc_hd__mux2i_1  u3 (.A0(c), .A1(d), .S(n2), .Y(n3));
  sky130_fd_sc_hd__buf_1    u4 (.A(n3), .X(z));
endmodule
