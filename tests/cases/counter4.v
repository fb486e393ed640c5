// A 4-bit counter with an active-low asynchronous reset and an enable:
// Yosys maps its flip-flops with dfflibmap and its logic with abc, from
// docap's library alone.
module counter4 (input clk, input rst_n, input en, output reg [3:0] q);
  always @(posedge clk or negedge rst_n)
    if (!rst_n) q <= 4'd0;
    else if (en) q <= q + 4'd1;
endmodule
