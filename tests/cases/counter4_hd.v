// counter4 (tests/cases/counter4.v) mapped by Yosys 0.69 (synth, dfflibmap, abc
// with -dont_use *lpflow* -dont_use *probe*) onto sky130_fd_sc_hd at tt, its bus
// q[3:0] written as the scalar ports q0..q3: the design of the sequential
// power check (docap::power::design, tests/design_power.test).

module counter4_hd (input clk, input rst_n, input en, output q0, output q1, output q2, output q3);
  wire _00_;
  wire _01_;
  wire _02_;
  wire _03_;
  wire _04_;
  wire _05_;
  wire _06_;
  sky130_fd_sc_hd__nand2_1 _07_ (
    .A(q0),
    .B(en),
    .Y(_04_)
  );
  sky130_fd_sc_hd__xor2_1 _08_ (
    .A(q0),
    .B(en),
    .X(_00_)
  );
  sky130_fd_sc_hd__nand3_1 _09_ (
    .A(q0),
    .B(q1),
    .C(en),
    .Y(_05_)
  );
  sky130_fd_sc_hd__xnor2_1 _10_ (
    .A(q1),
    .B(_04_),
    .Y(_01_)
  );
  sky130_fd_sc_hd__nand4_1 _11_ (
    .A(q0),
    .B(q1),
    .C(q2),
    .D(en),
    .Y(_06_)
  );
  sky130_fd_sc_hd__xnor2_1 _12_ (
    .A(q2),
    .B(_05_),
    .Y(_02_)
  );
  sky130_fd_sc_hd__xnor2_1 _13_ (
    .A(q3),
    .B(_06_),
    .Y(_03_)
  );
  sky130_fd_sc_hd__dfrtp_1 _14_ (
    .CLK(clk),
    .D(_00_),
    .Q(q0),
    .RESET_B(rst_n)
  );
  sky130_fd_sc_hd__dfrtp_1 _15_ (
    .CLK(clk),
    .D(_01_),
    .Q(q1),
    .RESET_B(rst_n)
  );
  sky130_fd_sc_hd__dfrtp_1 _16_ (
    .CLK(clk),
    .D(_02_),
    .Q(q2),
    .RESET_B(rst_n)
  );
  sky130_fd_sc_hd__dfrtp_1 _17_ (
    .CLK(clk),
    .D(_03_),
    .Q(q3),
    .RESET_B(rst_n)
  );
endmodule
