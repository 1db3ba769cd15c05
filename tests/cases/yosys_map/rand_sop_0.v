module rand_sop_0(input a, b, c, d, e, output y0, output y1);
  assign y0 = (a & c & ~b) | (d & ~e & ~a) | (~c & d) | (c & ~b & a & ~e);
  assign y1 = (~c & b & ~d & ~a) | (d & a) | (a & ~b & c & ~d) | (c & ~a);
endmodule
