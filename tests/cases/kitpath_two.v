// kitpath_two: two end ports from one input for tests/kitpath.test:
// a -> clkinv_8 -> xnor2_1 (A, B held) -> z1, and the same net ->
// ebufn_2 (A, TE_B held low: driving) -> z2; the cells of
// samples/docap_sky130_fd_sc_hd__tt_025C_1v80_spice_magic_sample.lib.
module kitpath_two (input a, input b, input te_b, output z1, output z2);
  wire n1;
  sky130_fd_sc_hd__clkinv_8 u1 (.A(a), .Y(n1));
  sky130_fd_sc_hd__xnor2_1 u2 (.A(n1), .B(b), .Y(z1));
  sky130_fd_sc_hd__ebufn_2 u3 (.A(n1), .TE_B(te_b), .Z(z2));
endmodule
