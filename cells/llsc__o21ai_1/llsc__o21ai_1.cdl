* llsc__o21ai_1: 2-1 OR-AND-invert Y = !((A1 | A2) & B1), drive 1. Schematic written as source (not derived
* from the layout). Pull-down: MN1 (A1) and MN2 (A2) in parallel from n1 to VGND, MN3 (B1) from Y to n1.
* Pull-up: MP1 (A1) from Y to p1 and MP2 (A2) from p1 to VPWR in series, MP3 (B1) from Y to VPWR.
* Pull-ups sky130_fd_pr__pfet_01v8_hvt, pull-downs sky130_fd_pr__nfet_01v8; w and l in um, stated literally:
* they must equal spec/library.yaml devices.gates (l_nfet, l_pfet) and devices.gate_widths.llsc__o21ai_1
* (nfet, pfet), which tests/test_gates_cdl.py checks. Pin order as the spec's cells.llsc__o21ai_1.pins.
* Chosen sizes: nfets W 0.42 at L 0.18, hvt pfets W 1.0 at L 0.25, by the gates' sizing study ("The logic gates'
* channel lengths and widths"): the nfet L of least summed hot-corner (ffhot) leakage over the three gates, each
* with the pfet L of least leakage times delay; no width point in the one-finger range keeps the worst tt rise and
* fall within 1.5 times sky130_fd_sc_hd__o21ai_1's, so the fastest point is taken (1.53 / 1.50 times, not reached;
* mean ffhot leakage 16.3 pW against 942 pW).
.SUBCKT llsc__o21ai_1 A1 A2 B1 VGND VNB VPB VPWR Y
XMN1 n1 A1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XMN2 n1 A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XMN3 Y B1 n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XMP1 Y A1 p1 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.25
XMP2 p1 A2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.25
XMP3 Y B1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.25
.ENDS
