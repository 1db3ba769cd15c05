module wires_only(input a, b, output z, output z2, output w);
  assign z = a;
  assign z2 = a;
  assign w = b;
endmodule
