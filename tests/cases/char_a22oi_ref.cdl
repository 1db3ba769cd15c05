* Reference transistor netlist of llsc__a22oi_1 for tests/test_char_functional.py only (the functional gate's
* combinational path on a 4-input cell before, and apart from, the cell's own layout and CDL).
* Y = !((A1 & A2) | (B1 & B2)): nfet stacks A1-A2 (series node na) and B1-B2 (series node nb) from Y to VGND;
* pfet pairs A1||A2 (from VPWR to node pm) and B1||B2 (from pm to Y). Widths and lengths from spec/library.yaml
* devices.gates and devices.gate_widths (w in um).
.SUBCKT llsc__a22oi_1 A1 A2 B1 B2 VGND VNB VPB VPWR Y
XNA1 Y A1 na VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.18
XNA2 na A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.18
XNB1 Y B1 nb VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.18
XNB2 nb B2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.18
XPA1 pm A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.30
XPA2 pm A2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.30
XPB1 Y B1 pm VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.30
XPB2 Y B2 pm VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.30
.ENDS
