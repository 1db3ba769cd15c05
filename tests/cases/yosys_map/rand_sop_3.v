module rand_sop_3(input a, b, c, d, output y0, output y1, output y2);
  assign y0 = (c & d) | (~a & b & ~c & d);
  assign y1 = (~c & ~a & b) | (~a & ~b & c & ~d) | (~b & ~d & c & a) | (~d & ~a & b & ~c);
  assign y2 = (d & ~c & ~b) | (~b & a) | (b & a & d);
endmodule
