* llsc__inv_1: inverter Y = !A, drive 1. Schematic written as source (not derived from the layout).
* Pull-down MN from Y to VGND, pull-up MP from VPWR to Y, both gates on A.
* Pull-up sky130_fd_pr__pfet_01v8_hvt, pull-down sky130_fd_pr__nfet_01v8; w and l in um, the values of spec
* devices.gates (l_nfet, l_pfet) and devices.gate_widths.llsc__inv_1 (nfet, pfet); a test compares them.
* Chosen sizes: nfet W 0.42 at L 0.18, hvt pfet W 1.0 at L 0.25, by the gates' sizing study ("The logic gates'
* channel lengths and widths"): the least-leaking widths whose worst tt rise and fall are within 1.5 times
* sky130_fd_sc_hd__inv_1's (here 1.36 / 1.42; mean ffhot leakage 13.2 pW against 985 pW). Pin order as
* spec/library.yaml cells.llsc__inv_1.pins.
.SUBCKT llsc__inv_1 A VGND VNB VPB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.25
.ENDS
