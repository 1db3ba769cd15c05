// Test model of llsc__a22oi_1 for tests/test_char_functional.py: its truth table written out row by row (an
// independent form of Y = !((A1 & A2) | (B1 & B2))), so one row can be changed by a deliberate test patch.
`timescale 1ns / 1ps
module llsc__a22oi_1 (A1, A2, B1, B2, Y);
  input A1, A2, B1, B2;
  output Y;
  reg y;
  always @(A1 or A2 or B1 or B2)
    case ({A1, A2, B1, B2})
      4'b0000: y = 1'b1;
      4'b0001: y = 1'b1;
      4'b0010: y = 1'b1;
      4'b0011: y = 1'b0;
      4'b0100: y = 1'b1;
      4'b0101: y = 1'b1;
      4'b0110: y = 1'b1;
      4'b0111: y = 1'b0;
      4'b1000: y = 1'b1;
      4'b1001: y = 1'b1;
      4'b1010: y = 1'b1;
      4'b1011: y = 1'b0;
      4'b1100: y = 1'b0;
      4'b1101: y = 1'b0;
      4'b1110: y = 1'b0;
      4'b1111: y = 1'b0;
      default: y = 1'bx;
    endcase
  assign Y = y;
endmodule
