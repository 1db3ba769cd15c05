module rand_sop_4(input a, b, c, d, e, output y0, output y1);
  assign y0 = (c & a & ~b & e) | (b & c) | (e & d & ~a & ~c) | (e & a);
  assign y1 = (~b & a) | (~c & ~d & b & ~e) | (~b & a & ~e & d) | (~c & d) | (~b & e & c & ~d);
endmodule
