* Reference transistor netlist of llsc__nand2_1 for tests/test_char_functional.py only (the functional gate's
* combinational path on a 2-input cell, apart from the cell's own layout and CDL).
* Y = !(A & B): nfet stack A-B (series node nm) from Y to VGND; pfets A and B in parallel from VPWR to Y.
* Widths and lengths from spec/library.yaml devices.gates and devices.gate_widths (w in um).
.SUBCKT llsc__nand2_1 A B VGND VNB VPB VPWR Y
XNA Y A nm VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.18
XNB nm B VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.18
XPA Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.30
XPB Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.30
.ENDS
