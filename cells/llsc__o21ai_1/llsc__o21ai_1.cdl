* llsc__o21ai_1: 2-1 OR-AND-invert Y = !((A1 | A2) & B1), drive 1. Schematic written as source (not derived
* from the layout). Pull-down: MN1 (A1) and MN2 (A2) in parallel from n1 to VGND, MN3 (B1) from Y to n1.
* Pull-up: MP1 (A1) from Y to p1 and MP2 (A2) from p1 to VPWR in series, MP3 (B1) from Y to VPWR.
* Pull-ups sky130_fd_pr__pfet_01v8_hvt, pull-downs sky130_fd_pr__nfet_01v8; w and l in um, stated literally:
* they must equal spec/library.yaml devices.gates (l_nfet, l_pfet) and devices.gate_widths.llsc__o21ai_1
* (nfet, pfet), which tests/test_gates_cdl.py checks. Pin order as the spec's cells.llsc__o21ai_1.pins.
.SUBCKT llsc__o21ai_1 A1 A2 B1 VGND VNB VPB VPWR Y
XMN1 n1 A1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XMN2 n1 A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XMN3 Y B1 n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XMP1 Y A1 p1 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.25
XMP2 p1 A2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.25
XMP3 Y B1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.25
.ENDS
