* llsc__dlxz_1: weak low-leakage D-latch with a stacked 3-state output inverter.
* Schematic written as source (not derived from the layout). Every VDD-to-VGND path holds two
* series devices (stacking factor 2), following "A 500 fW/bit 14 fJ/bit-access 4kb Standard-Cell
* Based Sub-VT Memory in 65nm CMOS", section II. Sizes: W and L from spec/library.yaml
* devices.latch_weak, chosen by the latch's leakage-against-L sweep (reports/latch_l_sweep.md).
* Nodes: gn = !GATE, ten = !TE, m = latch node (!D while transparent), q = !m, Z = !m when TE=1.
.SUBCKT llsc__dlxz_1 D GATE TE VGND VNB VPB VPWR Z
* GATE inverter, stacked
XP1A gp1 GATE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.30
XP1B gn GATE gp1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.30
XN1B gn GATE gn1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XN1A gn1 GATE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
* TE inverter, stacked
XP2A tp1 TE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.30
XP2B ten TE tp1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.30
XN2B ten TE tn1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XN2A tn1 TE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
* input 3-state inverter D -> m, conducting while GATE=1
XP3A ip1 D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.30
XP3B m gn ip1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.30
XN3B m GATE in1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XN3A in1 D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
* forward inverter m -> q, stacked
XP4A fp1 m VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.30
XP4B q m fp1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.30
XN4B q m fn1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XN4A fn1 m VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
* feedback 3-state inverter q -> m, conducting while GATE=0
XP5A kp1 q VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.30
XP5B m GATE kp1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.30
XN5B m gn kn1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XN5A kn1 q VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
* output 3-state inverter m -> Z (the read bit-line driver), conducting while TE=1
XP6A op1 m VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.30
XP6B Z ten op1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.30
XN6B Z TE on1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XN6A on1 m VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
.ENDS
