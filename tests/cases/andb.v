// a & b and a & !b: what a mapper makes of an AND with and without an
// inverted input, where the library has an isolation cell of that function
module andb(input a, input b, output y, output z);
  assign y = a & ~b;
  assign z = a & b;
endmodule
