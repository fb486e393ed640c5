// A path of cells that the Magic-netlist library at tt holds after gate
// (a) (reports/qualified.md; of the others there, a2bb2o_1 A1_N -> X and
// fa_1 A -> SUM are sensitised by more than one side vector, which
// docap::path::sides does not choose between): nand2_1 A -> buf_1 A ->
// nand2_1 A -> buf_1 A, a -> z, each nand's B a side input of its own.
module path4m (input a, input b, input c, output z);
  wire n1, n2, n3;
  sky130_fd_sc_hd__nand2_1 u1 (.A(a), .B(b), .Y(n1));
  sky130_fd_sc_hd__buf_1   u2 (.A(n1), .X(n2));
  sky130_fd_sc_hd__nand2_1 u3 (.A(n2), .B(c), .Y(n3));
  sky130_fd_sc_hd__buf_1   u4 (.A(n3), .X(z));
endmodule
