* llsc__buf_2: non-inverting buffer X = A, drive 2. Schematic written as source (not derived from the layout).
* Input inverter A -> B: MN1/MP1. Output inverter B -> X: two fingers MN2A/MN2B, MP2A/MP2B.
* Pull-ups sky130_fd_pr__pfet_01v8_hvt, pull-downs sky130_fd_pr__nfet_01v8; w and l in um, L = 0.15 (minimum).
* Sizes and their reasons are stated in llsc__buf_2.py. Pin order as spec/library.yaml cells.llsc__buf_2.pins.
.SUBCKT llsc__buf_2 A VGND VNB VPB VPWR X
XMN1 B A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 B A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMN2A X B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN2B X B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP2A X B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMP2B X B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ENDS
