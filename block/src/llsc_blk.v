// llsc_blk: 4 words x 2 bits of llsc__dlxz_1 latches; the latches of each bit share one read bit-line in segments of 2 words, each joined to it by a repeater llsc__dlxz_4.
// Written by block/gen.py from spec/library.yaml (block); do not edit, regenerate.
module llsc_blk (clk, d, gate, te, ts, q, hi, lo);
  input clk;
  input [1:0] d;
  input [3:0] gate;
  input [3:0] te;
  input [1:0] ts;
  output [1:0] q;
  output hi;
  output lo;
  wire bl0_s0, bl0_s1, bl0, bl1_s0, bl1_s1, bl1;
  llsc__dlxz_1 lat_w0_b0 (.D(d[0]), .GATE(gate[0]), .TE(te[0]), .Z(bl0_s0));
  llsc__dlxz_1 lat_w0_b1 (.D(d[1]), .GATE(gate[0]), .TE(te[0]), .Z(bl1_s0));
  llsc__dlxz_1 lat_w1_b0 (.D(d[0]), .GATE(gate[1]), .TE(te[1]), .Z(bl0_s0));
  llsc__dlxz_1 lat_w1_b1 (.D(d[1]), .GATE(gate[1]), .TE(te[1]), .Z(bl1_s0));
  llsc__dlxz_1 lat_w2_b0 (.D(d[0]), .GATE(gate[2]), .TE(te[2]), .Z(bl0_s1));
  llsc__dlxz_1 lat_w2_b1 (.D(d[1]), .GATE(gate[2]), .TE(te[2]), .Z(bl1_s1));
  llsc__dlxz_1 lat_w3_b0 (.D(d[0]), .GATE(gate[3]), .TE(te[3]), .Z(bl0_s1));
  llsc__dlxz_1 lat_w3_b1 (.D(d[1]), .GATE(gate[3]), .TE(te[3]), .Z(bl1_s1));
  llsc__dlxz_4 rep_s0_b0 (.D(bl0_s0), .GATE(hi), .TE(ts[0]), .Z(bl0));
  llsc__dlxz_4 rep_s0_b1 (.D(bl1_s0), .GATE(hi), .TE(ts[0]), .Z(bl1));
  llsc__dlxz_4 rep_s1_b0 (.D(bl0_s1), .GATE(hi), .TE(ts[1]), .Z(bl0));
  llsc__dlxz_4 rep_s1_b1 (.D(bl1_s1), .GATE(hi), .TE(ts[1]), .Z(bl1));
  llsc__buf_2 rbuf_b0 (.A(bl0), .X(q[0]));
  llsc__buf_2 rbuf_b1 (.A(bl1), .X(q[1]));
  llsc__conb_1 tie0 (.HI(hi), .LO(lo));
endmodule
