"""llsc__dlxz_4: strong low-leakage transparent-high D latch with a stacked 3-state output inverter of four
fingers.

Schematic: cells/llsc__dlxz_4/llsc__dlxz_4.cdl (36 devices; written as source, not derived from this layout).
The core (stacks 1 to 5) is the weak latch's; the output 3-state inverter is out_fingers parallel fingers of
the stacked pair. Sizes are read from spec/library.yaml, devices.latch_strong (l_nfet, l_pfet, w for the core;
out_fingers, l_out_nfet, l_out_pfet, w_out for the output stage; the CDL holds the same numbers). The floor
plan is the one both latch drives share, drawn by tech/latch.py (its docstring gives the plan): with four
fingers the output strip is  [VDD/VSS] 6A 6B [Z] 6B 6A [VDD/VSS] 6A 6B [Z] 6B 6A [VDD/VSS] 2A 2B [ten],
two Z contacts in each row; the ten gates ride a top poly bar and m reaches the output gates through a poly
jog in the band.
"""
import tech  # noqa: F401
from tech import latch
from tech.spec import load as load_spec
from tech.template import llsc_cell

NAME = "llsc__dlxz_4"


def sizes() -> dict:
    """Channel lengths and widths of the strong latch from the spec (devices.latch_strong)."""
    d = load_spec()["devices"]["latch_strong"]
    return {"ln": float(d["l_nfet"]), "lp": float(d["l_pfet"]), "wn": float(d["w"]), "wp": float(d["w"]),
            "lon": float(d["l_out_nfet"]), "lop": float(d["l_out_pfet"]), "wo": float(d["w_out"])}


def fingers() -> int:
    """Number of output fingers (spec devices.latch_strong.out_fingers)."""
    return int(load_spec()["devices"]["latch_strong"]["out_fingers"])


@llsc_cell(NAME)
def cell():
    return latch.draw(NAME, sizes(), fingers())


if __name__ == "__main__":
    cell().show()
