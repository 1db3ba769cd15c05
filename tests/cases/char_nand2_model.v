// Test model of llsc__nand2_1 for tests/test_char_functional.py (Y = !(A & B)).
`timescale 1ns / 1ps
module llsc__nand2_1 (A, B, Y);
  input A, B;
  output Y;
  assign Y = ~(A & B);
endmodule
