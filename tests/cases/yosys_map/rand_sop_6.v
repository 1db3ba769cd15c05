module rand_sop_6(input a, b, c, d, e, f, output y0, output y1);
  assign y0 = (d & b & ~f & ~a) | (~a & ~f & c & e) | (~a & c & ~d) | (f & ~e & ~b & ~c) | (d & e & ~a & ~f);
  assign y1 = (~f & c) | (e & ~d & ~c) | (e & ~a & f) | (b & d) | (~f & ~b & ~c & ~d);
endmodule
