"""llsc__fill_1: filler, 1 site(s): the template frame only (rails, rail mcons, wells, implants, hvtp,
areaid.sc, prBoundary) with pins VGND VNB VPB VPWR."""
import tech  # noqa: F401
from tech.template import llsc_cell, new_cell

NAME = "llsc__fill_1"


@llsc_cell(NAME)
def cell():
    c, _ = new_cell(NAME, 1)
    return c


if __name__ == "__main__":
    cell().show()
