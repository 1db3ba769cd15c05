module rand_sop_1(input a, b, c, d, e, f, output y0, output y1, output y2);
  assign y0 = (~d & c & b & e) | (c & ~d & ~a & ~f) | (~a & ~e) | (~a & d);
  assign y1 = (f & b & c) | (b & ~d) | (~f & a) | (e & ~c & ~a) | (~a & ~b & f & d);
  assign y2 = (~b & ~a & ~c) | (f & d) | (b & e & ~d) | (~b & d) | (~d & f & a & b);
endmodule
