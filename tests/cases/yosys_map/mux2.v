module mux2(input a, b, s, output y);
  assign y = s ? b : a;
endmodule
