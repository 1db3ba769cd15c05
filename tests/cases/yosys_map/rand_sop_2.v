module rand_sop_2(input a, b, c, d, e, f, output y0, output y1);
  assign y0 = (c & e & ~f & d) | (d & c) | (~d & ~a & ~c & b);
  assign y1 = (c & f & ~d) | (~d & b & ~e) | (a & ~c);
endmodule
