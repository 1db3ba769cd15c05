module pass_through(input a, b, c, output z, output w, output n, output x);
  assign z = a;
  assign w = b;
  assign n = ~c;
  assign x = b & c;
endmodule
