* llsc__fill_1: filler, 1 site(s). Schematic written as source (not derived from the layout).
* No devices; pins in the order of spec/library.yaml.
.SUBCKT llsc__fill_1 VGND VNB VPB VPWR
.ENDS
