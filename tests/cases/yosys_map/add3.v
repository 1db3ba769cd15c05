module add3(input [2:0] a, input [2:0] b, output [3:0] s);
  assign s = a + b;
endmodule
