// llsc_blk: 4 words x 2 bits of llsc__dlxz_1 latches; the latches of each bit share one read bit-line in segments of 2 words, each joined to it by a repeater llsc__dlxz_4.
// Word and segment selects and write enables decoded from raddr[1:0] / re and waddr[1:0] / we by llsc__inv_1, llsc__nand2_1, llsc__a22oi_1 and llsc__o21ai_1 (block/gen.py).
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
  wire ra1_n, re_n, and_ra0_n_re_to_nand_ra1_n_ra0_n_re, nand_ra1_n_ra0_n_re, te_w0, ra0_n, and_ra0_re_to_nand_ra1_n_ra0_re, nand_ra1_n_ra0_re, te_w1, and_ra0_n_re_to_nand_ra1_ra0_n_re, nand_ra1_ra0_n_re, te_w2, and_ra0_re_to_nand_ra1_ra0_re, nand_ra1_ra0_re, te_w3, nand_ra1_n_re, ts_s0, nand_ra1_re, ts_s1, wa1_n, we_n, and_wa0_n_we_to_nand_wa1_n_wa0_n_we, nand_wa1_n_wa0_n_we, gate_w0, wa0_n, and_wa0_we_to_nand_wa1_n_wa0_we, nand_wa1_n_wa0_we, gate_w1, and_wa0_n_we_to_nand_wa1_wa0_n_we, nand_wa1_wa0_n_we, gate_w2, and_wa0_we_to_nand_wa1_wa0_we, nand_wa1_wa0_we, gate_w3;
  llsc__inv_1 inv_ra1 (.A(raddr[1]), .Y(ra1_n));
  llsc__inv_1 inv_re (.A(re), .Y(re_n));
  llsc__a22oi_1 dec_and_ra0_n_re_to_nand_ra1_n_ra0_n_re (.A1(raddr[0]), .A2(hi), .B1(re_n), .B2(hi), .Y(and_ra0_n_re_to_nand_ra1_n_ra0_n_re));
  llsc__nand2_1 dec_nand_ra1_n_ra0_n_re (.A(ra1_n), .B(and_ra0_n_re_to_nand_ra1_n_ra0_n_re), .Y(nand_ra1_n_ra0_n_re));
  llsc__inv_1 dec_te_w0 (.A(nand_ra1_n_ra0_n_re), .Y(te_w0));
  llsc__inv_1 inv_ra0 (.A(raddr[0]), .Y(ra0_n));
  llsc__a22oi_1 dec_and_ra0_re_to_nand_ra1_n_ra0_re (.A1(ra0_n), .A2(hi), .B1(re_n), .B2(hi), .Y(and_ra0_re_to_nand_ra1_n_ra0_re));
  llsc__nand2_1 dec_nand_ra1_n_ra0_re (.A(ra1_n), .B(and_ra0_re_to_nand_ra1_n_ra0_re), .Y(nand_ra1_n_ra0_re));
  llsc__inv_1 dec_te_w1 (.A(nand_ra1_n_ra0_re), .Y(te_w1));
  llsc__a22oi_1 dec_and_ra0_n_re_to_nand_ra1_ra0_n_re (.A1(raddr[0]), .A2(hi), .B1(re_n), .B2(hi), .Y(and_ra0_n_re_to_nand_ra1_ra0_n_re));
  llsc__nand2_1 dec_nand_ra1_ra0_n_re (.A(raddr[1]), .B(and_ra0_n_re_to_nand_ra1_ra0_n_re), .Y(nand_ra1_ra0_n_re));
  llsc__inv_1 dec_te_w2 (.A(nand_ra1_ra0_n_re), .Y(te_w2));
  llsc__a22oi_1 dec_and_ra0_re_to_nand_ra1_ra0_re (.A1(ra0_n), .A2(hi), .B1(re_n), .B2(hi), .Y(and_ra0_re_to_nand_ra1_ra0_re));
  llsc__nand2_1 dec_nand_ra1_ra0_re (.A(raddr[1]), .B(and_ra0_re_to_nand_ra1_ra0_re), .Y(nand_ra1_ra0_re));
  llsc__inv_1 dec_te_w3 (.A(nand_ra1_ra0_re), .Y(te_w3));
  llsc__nand2_1 dec_nand_ra1_n_re (.A(ra1_n), .B(re), .Y(nand_ra1_n_re));
  llsc__inv_1 dec_ts_s0 (.A(nand_ra1_n_re), .Y(ts_s0));
  llsc__nand2_1 dec_nand_ra1_re (.A(raddr[1]), .B(re), .Y(nand_ra1_re));
  llsc__inv_1 dec_ts_s1 (.A(nand_ra1_re), .Y(ts_s1));
  llsc__inv_1 inv_wa1 (.A(waddr[1]), .Y(wa1_n));
  llsc__inv_1 inv_we (.A(we), .Y(we_n));
  llsc__o21ai_1 dec_and_wa0_n_we_to_nand_wa1_n_wa0_n_we (.A1(waddr[0]), .A2(we_n), .B1(hi), .Y(and_wa0_n_we_to_nand_wa1_n_wa0_n_we));
  llsc__nand2_1 dec_nand_wa1_n_wa0_n_we (.A(wa1_n), .B(and_wa0_n_we_to_nand_wa1_n_wa0_n_we), .Y(nand_wa1_n_wa0_n_we));
  llsc__inv_1 dec_gate_w0 (.A(nand_wa1_n_wa0_n_we), .Y(gate_w0));
  llsc__inv_1 inv_wa0 (.A(waddr[0]), .Y(wa0_n));
  llsc__o21ai_1 dec_and_wa0_we_to_nand_wa1_n_wa0_we (.A1(wa0_n), .A2(we_n), .B1(hi), .Y(and_wa0_we_to_nand_wa1_n_wa0_we));
  llsc__nand2_1 dec_nand_wa1_n_wa0_we (.A(wa1_n), .B(and_wa0_we_to_nand_wa1_n_wa0_we), .Y(nand_wa1_n_wa0_we));
  llsc__inv_1 dec_gate_w1 (.A(nand_wa1_n_wa0_we), .Y(gate_w1));
  llsc__o21ai_1 dec_and_wa0_n_we_to_nand_wa1_wa0_n_we (.A1(waddr[0]), .A2(we_n), .B1(hi), .Y(and_wa0_n_we_to_nand_wa1_wa0_n_we));
  llsc__nand2_1 dec_nand_wa1_wa0_n_we (.A(waddr[1]), .B(and_wa0_n_we_to_nand_wa1_wa0_n_we), .Y(nand_wa1_wa0_n_we));
  llsc__inv_1 dec_gate_w2 (.A(nand_wa1_wa0_n_we), .Y(gate_w2));
  llsc__o21ai_1 dec_and_wa0_we_to_nand_wa1_wa0_we (.A1(wa0_n), .A2(we_n), .B1(hi), .Y(and_wa0_we_to_nand_wa1_wa0_we));
  llsc__nand2_1 dec_nand_wa1_wa0_we (.A(waddr[1]), .B(and_wa0_we_to_nand_wa1_wa0_we), .Y(nand_wa1_wa0_we));
  llsc__inv_1 dec_gate_w3 (.A(nand_wa1_wa0_we), .Y(gate_w3));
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
