// llsc_blk: 4 words x 2 bits of llsc__dlxz_1 latches; the latches of each bit share one read bit-line in segments of 2 words, each joined to it by a repeater llsc__dlxz_4.
// Word and segment selects and write enables decoded from raddr[1:0] / re and waddr[1:0] / we by llsc__nand2_1, llsc__a22oi_1 and llsc__o21ai_1 (block/gen.py).
// Write: waddr stable while we is high; with we low no write enable rises; a glitch on a decoded GATE while we is high writes.
// Read: q valid a read delay after raddr / re settle, while re is high; with re low the bit-lines float.
// Written by block/gen.py from spec/library.yaml (block); do not edit, regenerate.
module llsc_blk (clk, d, we, waddr, re, raddr, q, hi, lo);
  input clk;
  input [1:0] d;
  input we;
  input [1:0] waddr;
  input re;
  input [1:0] raddr;
  output [1:0] q;
  output hi;
  output lo;
  wire bl0_s0, bl0_s1, bl0, bl1_s0, bl1_s1, bl1;
  wire ra0_n, nand_ra0_n_re, te_w0, nand_ra0_re, te_w1, ra1_n, te_w2, te_w3, re_n, ts_s0, ts_s1, wa0_n, nand_wa0_n_we, gate_w0, nand_wa0_we, gate_w1, wa1_n, gate_w2, gate_w3;
  llsc__nand2_1 inv_ra0 (.A(raddr[0]), .B(raddr[0]), .Y(ra0_n));
  llsc__nand2_1 dec_nand_ra0_n_re (.A(ra0_n), .B(re), .Y(nand_ra0_n_re));
  llsc__a22oi_1 dec_te_w0 (.A1(raddr[1]), .A2(hi), .B1(nand_ra0_n_re), .B2(hi), .Y(te_w0));
  llsc__nand2_1 dec_nand_ra0_re (.A(raddr[0]), .B(re), .Y(nand_ra0_re));
  llsc__a22oi_1 dec_te_w1 (.A1(raddr[1]), .A2(hi), .B1(nand_ra0_re), .B2(hi), .Y(te_w1));
  llsc__nand2_1 inv_ra1 (.A(raddr[1]), .B(raddr[1]), .Y(ra1_n));
  llsc__a22oi_1 dec_te_w2 (.A1(ra1_n), .A2(hi), .B1(nand_ra0_n_re), .B2(hi), .Y(te_w2));
  llsc__a22oi_1 dec_te_w3 (.A1(ra1_n), .A2(hi), .B1(nand_ra0_re), .B2(hi), .Y(te_w3));
  llsc__nand2_1 inv_re (.A(re), .B(re), .Y(re_n));
  llsc__o21ai_1 dec_ts_s0 (.A1(raddr[1]), .A2(re_n), .B1(hi), .Y(ts_s0));
  llsc__o21ai_1 dec_ts_s1 (.A1(ra1_n), .A2(re_n), .B1(hi), .Y(ts_s1));
  llsc__nand2_1 inv_wa0 (.A(waddr[0]), .B(waddr[0]), .Y(wa0_n));
  llsc__nand2_1 dec_nand_wa0_n_we (.A(wa0_n), .B(we), .Y(nand_wa0_n_we));
  llsc__o21ai_1 dec_gate_w0 (.A1(waddr[1]), .A2(nand_wa0_n_we), .B1(hi), .Y(gate_w0));
  llsc__nand2_1 dec_nand_wa0_we (.A(waddr[0]), .B(we), .Y(nand_wa0_we));
  llsc__o21ai_1 dec_gate_w1 (.A1(waddr[1]), .A2(nand_wa0_we), .B1(hi), .Y(gate_w1));
  llsc__nand2_1 inv_wa1 (.A(waddr[1]), .B(waddr[1]), .Y(wa1_n));
  llsc__o21ai_1 dec_gate_w2 (.A1(wa1_n), .A2(nand_wa0_n_we), .B1(hi), .Y(gate_w2));
  llsc__o21ai_1 dec_gate_w3 (.A1(wa1_n), .A2(nand_wa0_we), .B1(hi), .Y(gate_w3));
  llsc__dlxz_1 lat_w0_b0 (.D(d[0]), .GATE(gate_w0), .TE(te_w0), .Z(bl0_s0));
  llsc__dlxz_1 lat_w0_b1 (.D(d[1]), .GATE(gate_w0), .TE(te_w0), .Z(bl1_s0));
  llsc__dlxz_1 lat_w1_b0 (.D(d[0]), .GATE(gate_w1), .TE(te_w1), .Z(bl0_s0));
  llsc__dlxz_1 lat_w1_b1 (.D(d[1]), .GATE(gate_w1), .TE(te_w1), .Z(bl1_s0));
  llsc__dlxz_1 lat_w2_b0 (.D(d[0]), .GATE(gate_w2), .TE(te_w2), .Z(bl0_s1));
  llsc__dlxz_1 lat_w2_b1 (.D(d[1]), .GATE(gate_w2), .TE(te_w2), .Z(bl1_s1));
  llsc__dlxz_1 lat_w3_b0 (.D(d[0]), .GATE(gate_w3), .TE(te_w3), .Z(bl0_s1));
  llsc__dlxz_1 lat_w3_b1 (.D(d[1]), .GATE(gate_w3), .TE(te_w3), .Z(bl1_s1));
  llsc__dlxz_4 rep_s0_b0 (.D(bl0_s0), .GATE(hi), .TE(ts_s0), .Z(bl0));
  llsc__dlxz_4 rep_s0_b1 (.D(bl1_s0), .GATE(hi), .TE(ts_s0), .Z(bl1));
  llsc__dlxz_4 rep_s1_b0 (.D(bl0_s1), .GATE(hi), .TE(ts_s1), .Z(bl0));
  llsc__dlxz_4 rep_s1_b1 (.D(bl1_s1), .GATE(hi), .TE(ts_s1), .Z(bl1));
  llsc__buf_2 rbuf_b0 (.A(bl0), .X(q[0]));
  llsc__buf_2 rbuf_b1 (.A(bl1), .X(q[1]));
  llsc__conb_1 tie0 (.HI(hi), .LO(lo));
endmodule
