// A 4-bit ripple adder: the small design Yosys maps with each written library.
module adder4 (input [3:0] a, input [3:0] b, input ci, output [3:0] s, output co);
  assign {co, s} = a + b + ci;
endmodule
