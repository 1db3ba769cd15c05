module rand_sop_7(input a, b, c, d, output y0, output y1);
  assign y0 = (b & d & ~a & c) | (~a & ~c & d & b) | (~a & ~c & d & ~b);
  assign y1 = (~a & d & b) | (~d & b & ~c) | (~a & d & b);
endmodule
