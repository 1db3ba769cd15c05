module rand_sop_5(input a, b, c, d, output y0, output y1, output y2);
  assign y0 = (d & b & ~a) | (~b & ~d & a) | (b & c & ~a) | (d & ~b) | (d & ~c & ~a);
  assign y1 = (~b & a & d) | (a & ~b & d) | (~b & c & d & a);
  assign y2 = (~a & ~c) | (~d & a) | (c & a) | (d & ~a & c) | (d & b & a);
endmodule
