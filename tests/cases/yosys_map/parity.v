module parity(input a, b, c, d, output odd, output even, output xn);
  assign odd = a ^ b ^ c ^ d;
  assign even = ~(a ^ b ^ c ^ d);
  assign xn = a ~^ b;
endmodule
