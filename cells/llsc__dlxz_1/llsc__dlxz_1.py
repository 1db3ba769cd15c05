"""llsc__dlxz_1: weak low-leakage transparent-high D latch with a stacked 3-state output inverter.

Schematic: cells/llsc__dlxz_1/llsc__dlxz_1.cdl (24 devices, six stacks of two series transistors in each
row; written as source, not derived from this layout). Channel lengths and widths are read from
spec/library.yaml, devices.latch_weak (l_nfet, l_pfet, w_nfet, w_pfet; the CDL holds the same numbers); the
output stack is one finger at the core's lengths. The floor plan is the one both latch drives share, drawn by
tech/latch.py (its docstring gives the plan, with this cell's numbers: 16 sites = 7.68 um wide).
"""
import tech  # noqa: F401
from tech import latch
from tech.spec import load as load_spec
from tech.template import llsc_cell

NAME = "llsc__dlxz_1"
FINGERS = 1              # the weak drive: one output finger


def sizes() -> dict:
    """Channel lengths and widths of the weak latch from the spec (devices.latch_weak); the output stack
    takes the core's sizes."""
    d = load_spec()["devices"]["latch_weak"]
    ln, lp, wn, wp = (float(d[k]) for k in ("l_nfet", "l_pfet", "w_nfet", "w_pfet"))
    return {"ln": ln, "lp": lp, "wn": wn, "wp": wp, "lon": ln, "lop": lp, "wo": wn}


@llsc_cell(NAME)
def cell():
    return latch.draw(NAME, sizes(), FINGERS)


if __name__ == "__main__":
    cell().show()
