module const_out(input a, b, output y, output one, output zero, output taut);
  assign y = a & ~b;
  assign one = 1'b1;
  assign zero = 1'b0;
  assign taut = a | ~a;
endmodule
