* llsc__a22oi_1: 2-2 AND-OR-invert Y = !((A1 & A2) | (B1 & B2)), drive 1. Schematic written as source (not
* derived from the layout). Pull-down: Y - A1 - NA - A2 - VGND (MNA1, MNA2) in parallel with Y - B1 - NB - B2 -
* VGND (MNB1, MNB2). Pull-up: A1 || A2 from VPWR to P (MPA1, MPA2) in series with B1 || B2 from P to Y (MPB1,
* MPB2). Pull-ups sky130_fd_pr__pfet_01v8_hvt, pull-downs sky130_fd_pr__nfet_01v8; w and l in um, the numbers of
* spec/library.yaml devices.gates (l_nfet, l_pfet) and devices.gate_widths.llsc__a22oi_1 (nfet, pfet);
* tests/test_gates_cdl.py fails when they differ. Pin order as spec/library.yaml cells.llsc__a22oi_1.pins.
* Chosen sizes: nfets W 0.42 at L 0.18, hvt pfets W 1.0 at L 0.25, by the gates' sizing study ("The logic gates'
* channel lengths and widths"): the nfet L of least summed hot-corner (ffhot) leakage over the three gates, each
* with the pfet L of least leakage times delay; no width point in the one-finger range keeps the worst tt rise and
* fall within 1.5 times sky130_fd_sc_hd__a22oi_1's, so the fastest point is taken (1.50 / 1.52 times, not reached;
* mean ffhot leakage 19.6 pW against 1.23e+03 pW).
.SUBCKT llsc__a22oi_1 A1 A2 B1 B2 VGND VNB VPB VPWR Y
XMNA1 Y A1 NA VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XMNA2 NA A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XMNB1 Y B1 NB VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XMNB2 NB B2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XMPA1 P A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.25
XMPA2 P A2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.25
XMPB1 Y B1 P VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.25
XMPB2 Y B2 P VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.25
.ENDS
