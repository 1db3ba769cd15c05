* llsc__conb_1: tie cell, HI = 1, LO = 0. Schematic written as source (not derived from the layout).
* Cross-coupled pair: MP pulls HI up to VPWR with its gate on LO; MN pulls LO down to VGND with its gate on HI.
* No pin is joined to a rail directly. w and l in um; sizes and their reasons are stated in llsc__conb_1.py.
* Pin order as spec/library.yaml cells.llsc__conb_1.pins.
.SUBCKT llsc__conb_1 VGND VNB VPB VPWR HI LO
XMP HI LO VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN LO HI VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ENDS
