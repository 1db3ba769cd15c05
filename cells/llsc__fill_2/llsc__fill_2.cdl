* llsc__fill_2: filler, 2 site(s). Schematic written as source (not derived from the layout).
* No devices; pins in the order of spec/library.yaml.
.SUBCKT llsc__fill_2 VGND VNB VPB VPWR
.ENDS
