"""Loads the project specification spec/library.yaml (path relative to the repository root) for the cell
builder, through the same checked reader as the gates (signoff.common.read_spec): a missing file, a parse
error, a file that is not a mapping, or a missing key the builder reads is a SpecError whose text names the
file and the fault."""
from functools import lru_cache
from pathlib import Path

from signoff.common import read_spec

ROOT = Path(__file__).resolve().parents[1]
SPEC_PATH = ROOT / "spec" / "library.yaml"

# Top-level keys the cell builder reads, and the keys under them that the template (tech/template.py), the
# transistor primitive (tech/prims.py) and the cell sources read, as dotted paths.
TOP_KEYS = ("template", "cells", "devices")
BUILD_KEYS = (
    "template.height", "template.site.width",
    "template.rails.met1_width", "template.rails.li1_width", "template.rails.mcon_pitch",
    "template.pin_tracks.li1_x.offset", "template.pin_tracks.li1_x.pitch",
    "template.pin_tracks.met1_y.offset", "template.pin_tracks.met1_y.pitch",
    "template.nwell.y_bottom", "template.nwell.y_top", "template.nsdm.y_bottom", "template.nsdm.y_top",
    "template.psdm.y_bottom", "template.psdm.y_top", "template.hvtp.y_bottom", "template.hvtp.y_top",
    "template.areaid_sc.y_bottom", "template.areaid_sc.y_top", "template.tap_spacing_max",
    "devices.nfet", "devices.pfet", "devices.l_min", "devices.w_min_long",
    "devices.latch_weak.l_nfet", "devices.latch_weak.l_pfet", "devices.latch_weak.w_nfet",
    "devices.latch_weak.w_pfet",
    "devices.latch_strong.l_nfet", "devices.latch_strong.l_pfet", "devices.latch_strong.w",
    "devices.latch_strong.out_fingers", "devices.latch_strong.l_out_nfet", "devices.latch_strong.l_out_pfet",
    "devices.latch_strong.w_out",
    "devices.gates.l_nfet", "devices.gates.l_pfet",
    "devices.gate_widths.llsc__nand2_1.nfet", "devices.gate_widths.llsc__nand2_1.pfet",
)


class SpecError(ValueError):
    """The specification file is missing, does not parse, or lacks a key the cell builder reads."""


def check_keys(data: dict, path: Path = SPEC_PATH, keys=BUILD_KEYS) -> None:
    """Raise SpecError naming the file and the first key of `keys` that data does not hold (the dotted path
    down to the first missing part: 'devices.latch_weak' when the whole latch_weak entry is gone)."""
    for dotted in keys:
        node = data
        parts = dotted.split(".")
        for i, part in enumerate(parts):
            if not isinstance(node, dict) or node.get(part) is None:
                raise SpecError(f"spec file {path} lacks the key '{'.'.join(parts[:i + 1])}'")
            node = node[part]


@lru_cache(maxsize=1)
def load() -> dict:
    """The parsed specification, checked (SpecError names the file and the fault)."""
    data = read_spec(SPEC_PATH, TOP_KEYS, SpecError)
    check_keys(data)
    return data
