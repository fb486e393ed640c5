// tbuf_index.v -- one three-state buffer driving the port z (tests/three_state.test ts-5)
module top (a, te, z);
  input a, te; output z;
  tbuf u1 (.A(a), .TE_B(te), .Z(z));
endmodule
