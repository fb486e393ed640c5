// A three-cell chain of the corner test's sample (nand2_1 -> buf_1 ->
// ebufn_2, a -> z) for OpenSTA's multi-corner run (define_corners):
// b holds the nand2 open, te_b enables the buffer.
module chain3c (input a, input b, input te_b, output z);
  wire n1, n2;
  sky130_fd_sc_hd__nand2_1 u1 (.A(a), .B(b), .Y(n1));
  sky130_fd_sc_hd__buf_1   u2 (.A(n1), .X(n2));
  sky130_fd_sc_hd__ebufn_2 u3 (.A(n2), .TE_B(te_b), .Z(z));
endmodule
