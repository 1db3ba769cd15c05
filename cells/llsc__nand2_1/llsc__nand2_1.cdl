* llsc__nand2_1: two-input NAND Y = !(A & B), drive 1. Schematic written as source (not derived from the layout).
* Pull-downs in series from Y to VGND: MNA (gate A, next to Y), MNB (gate B, next to VGND), joined at N1.
* Pull-ups in parallel from VPWR to Y: MPA (gate A), MPB (gate B).
* Pull-ups sky130_fd_pr__pfet_01v8_hvt, pull-downs sky130_fd_pr__nfet_01v8; w and l in um, the values of spec
* devices.gates (l_nfet, l_pfet) and devices.gate_widths.llsc__nand2_1 (nfet, pfet); a test compares them.
* Chosen sizes: nfets W 0.42 at L 0.18, hvt pfets W 1.0 at L 0.25, by the gates' sizing study ("The logic gates'
* channel lengths and widths"): the nfet L of least summed hot-corner (ffhot) leakage over the three gates, each
* with the pfet L of least leakage times delay; the least-leaking widths whose worst tt rise and fall are within
* 1.5 times sky130_fd_sc_hd__nand2_1's (here 1.36 / 1.44; mean ffhot leakage 13.1 pW against 979 pW). Pin order as
* spec/library.yaml cells.llsc__nand2_1.pins.
.SUBCKT llsc__nand2_1 A B VGND VNB VPB VPWR Y
XMNA Y A N1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XMNB N1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XMPA Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.25
XMPB Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.25
.ENDS
