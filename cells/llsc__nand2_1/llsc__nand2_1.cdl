* llsc__nand2_1: two-input NAND Y = !(A & B), drive 1. Schematic written as source (not derived from the layout).
* Pull-downs in series from Y to VGND: MNA (gate A, next to Y), MNB (gate B, next to VGND), joined at N1.
* Pull-ups in parallel from VPWR to Y: MPA (gate A), MPB (gate B).
* Pull-ups sky130_fd_pr__pfet_01v8_hvt, pull-downs sky130_fd_pr__nfet_01v8; w and l in um, the values of spec
* devices.gates (l_nfet, l_pfet) and devices.gate_widths.llsc__nand2_1 (nfet, pfet); a test compares them.
* Sizes and their reasons are stated in llsc__nand2_1.py. Pin order as spec/library.yaml cells.llsc__nand2_1.pins.
.SUBCKT llsc__nand2_1 A B VGND VNB VPB VPWR Y
XMNA Y A N1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XMNB N1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XMPA Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.25
XMPB Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.25
.ENDS
