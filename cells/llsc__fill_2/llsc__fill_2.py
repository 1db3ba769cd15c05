"""llsc__fill_2: filler, 2 site(s): the template frame only (rails, rail mcons, wells, implants, hvtp,
areaid.sc, prBoundary) with pins VGND VNB VPB VPWR."""
import tech  # noqa: F401
from tech.template import llsc_cell, new_cell

NAME = "llsc__fill_2"


@llsc_cell(NAME)
def cell():
    c, _ = new_cell(NAME, 2)
    return c


if __name__ == "__main__":
    cell().show()
