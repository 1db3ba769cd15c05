* llsc__tap_1: well and substrate tap (n+ tap in nwell to VPWR, p+ tap to VGND).
* Schematic written as source (not derived from the layout). No devices: the taps tie the nwell to
* VPWR and the substrate to VGND, so the cell has only the two supply pins (spec/library.yaml pin order).
.SUBCKT llsc__tap_1 VGND VPWR
.ENDS
