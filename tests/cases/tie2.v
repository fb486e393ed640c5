// A tie cell's two levels as side inputs: conb_1 HI holds nand2_1 u1's B
// at 1 (a -> y1 passes), LO holds u2's B at 0 (y2 is constant 1, a -> y2
// blocked). A timer that reads conb_1's outputs as the constants "1" and
// "0" finds a path to y1 and none to y2; a black box gives neither.
module tie2 (input a, output y1, output y2);
  wire hi, lo;
  sky130_fd_sc_hd__conb_1  t  (.HI(hi), .LO(lo));
  sky130_fd_sc_hd__nand2_1 u1 (.A(a), .B(hi), .Y(y1));
  sky130_fd_sc_hd__nand2_1 u2 (.A(a), .B(lo), .Y(y2));
endmodule
