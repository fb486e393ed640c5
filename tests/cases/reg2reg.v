// Register to register: dfxtp_1 -> clkinv_8 -> xnor2_1 A (B=1) ->
// mux2i_1 S (A0=0, A1=1) -> nor3_4 A (B=C=0) -> dfxtp_1. With those side
// levels every stage passes the launching flop's edge: d2 = !q1.
module reg2reg (input clk, input d, input b, input a0, input a1, input e, input f, output q);
  wire q1, n0, n1, n2, n3;
  sky130_fd_sc_hd__dfxtp_1  ff1 (.CLK(clk), .D(d), .Q(q1));
  sky130_fd_sc_hd__clkinv_8 u1 (.A(q1), .Y(n0));
  sky130_fd_sc_hd__xnor2_1  u2 (.A(n0), .B(b), .Y(n1));
  sky130_fd_sc_hd__mux2i_1  u3 (.A0(a0), .A1(a1), .S(n1), .Y(n2));
  sky130_fd_sc_hd__nor3_4   u4 (.A(n2), .B(e), .C(f), .Y(n3));
  sky130_fd_sc_hd__dfxtp_1  ff2 (.CLK(clk), .D(n3), .Q(q));
endmodule
