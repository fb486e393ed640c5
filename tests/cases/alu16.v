// A combinational 16-bit ALU slice (a few hundred gates): sum with carry,
// difference, unsigned and signed comparison, bitwise ops and a result
// multiplexer. Mapped by Yosys with a whole-library Liberty alone
// (scripts/library.tcl, tests/library.test).
module alu16 (input [15:0] a, input [15:0] b, input ci, input [1:0] op,
              output [15:0] y, output co, output lt, output slt, output eq);
  wire [16:0] sum = {1'b0, a} + {1'b0, b} + ci;
  wire [15:0] diff = a - b;
  assign co = sum[16];
  assign lt = a < b;
  assign slt = $signed(a) < $signed(b);
  assign eq = a == b;
  assign y = op == 2'd0 ? sum[15:0] : op == 2'd1 ? diff : op == 2'd2 ? (a & b) | {16{eq}} : a ^ ~b;
endmodule
