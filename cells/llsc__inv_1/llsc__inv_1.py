"""llsc__inv_1: inverter Y = !A, drive 1.

Circuit (the same as llsc__inv_1.cdl): one pull-down sky130_fd_pr__nfet_01v8 MN from Y to VGND and one pull-up
sky130_fd_pr__pfet_01v8_hvt MP (under the template's hvtp) from VPWR to Y, both gates on A.

Sizes, and why: read from the specification, devices.gates.l_nfet / l_pfet (0.18 / 0.25 um, the logic gates'
lengths) and devices.gate_widths.llsc__inv_1 (nfet W 0.42, pfet W 1.0 um), chosen by the gates' sizing study
("The logic gates' channel lengths and widths", the rule's stage 2 at the gates' lengths): the least mean ffhot
leakage among the widths whose worst tt rise and fall are within 1.5 times sky130_fd_sc_hd__inv_1's (here 1.36
/ 1.42; 13.2 pW mean ffhot leakage against 985 pW). The CDL states them literally (tests/test_gates_cdl.py fails
when the two differ).

Why the library has it: the decoder's complements and selects, and Yosys's ABC mappers, which refuse a library
without an inverter (the README, section "Use the library in your flow").

Floor plan: tech.inverter, one finger: [VGND | A | Y] over [VPWR | A | Y]; the cell's width is the fewest sites
that hold it (3 sites at these sizes). This file holds only the name.
"""
import tech  # noqa: F401
from tech.inverter import draw
from tech.template import llsc_cell

NAME = "llsc__inv_1"


@llsc_cell(NAME)
def cell():
    return draw(NAME)


if __name__ == "__main__":
    cell().show()
