"""The one place that names the cells and library files the block flow uses: the project's own cells.

  roles      latch llsc__dlxz_1 (strong latch llsc__dlxz_4 in the words of spec block.strong_words), repeater
             llsc__dlxz_4, buffer llsc__buf_2, tie llsc__conb_1, decoder gates llsc__inv_1, llsc__nand2_1,
             llsc__a22oi_1, llsc__o21ai_1, tap llsc__tap_1, fill llsc__fill_1/2
             (the tap and fill names must equal spec template.tap_cell and template.fill_cells, and every
             role cell must be a cell of the spec)
  LEF        cells/<cell>/<cell>.lef                     (committed per-cell view)
  GDS        build/gds/<cell>.gds                        (python -m tech.build <cells>)
  schematic  cells/<cell>/<cell>.cdl                     (the LVS source, written as source)
  Liberty    build/lib/<library>__<corner>.lib per spec liberty corner   (python -m views.merge)

Run: python -m block.library   (lists the files; FAIL if any is missing or empty)
"""
import os
import sys
from pathlib import Path

from signoff.common import read_spec

ROOT = Path(__file__).resolve().parents[1]
SPEC_FILE = ROOT / "spec" / "library.yaml"
BUILD = ROOT / "build"
BLOCK_BUILD = BUILD / "block"

# the OpenROAD-flow-scripts platform the block's platform folder is made from (block/platform.py)
KIT_PLATFORM = "sky130hs"

ROLES = {
    "latch": "llsc__dlxz_1",
    # the strong latch, for the words spec block.strong_words names (none until its views are in the library)
    "latch_strong": "llsc__dlxz_4",
    # the 3-state repeater that joins a bit-line segment to the bit-line (block/gen.py): the strong latch held
    # transparent, so that the bit-line itself is driven by the strong drive
    "repeater": "llsc__dlxz_4",
    "buf": "llsc__buf_2",
    "tie": "llsc__conb_1",
    # the select logic (block/gen.py decoder): the inverter (complements and each select's last stage), NAND2,
    # AOI22 as the read word selects' NOR2, OAI21 as the segment selects' and write enables' NOR2
    "inv": "llsc__inv_1",
    "nand2": "llsc__nand2_1",
    "aoi22": "llsc__a22oi_1",
    "oai21": "llsc__o21ai_1",
    "tap": "llsc__tap_1",
    "fill": ["llsc__fill_1", "llsc__fill_2"],
}
SUPPLY_PINS = {"VPWR": "power", "VPB": "power", "VGND": "ground", "VNB": "ground"}
# Net names of the block's supplies (the PDN script creates these nets; v2spice uses them).
POWER_NET = "VPWR"
GROUND_NET = "VGND"


def _fail(text):
    return SystemExit(f"FAIL: {text}")


def load_spec(path=SPEC_FILE):
    return read_spec(Path(path), ("template", "cells", "corners", "rc_corners", "block", "tolerances"), _fail)


def env_path(name):
    v = os.environ.get(name)
    if not v:
        raise SystemExit(f"FAIL: environment variable {name} is not set")
    p = Path(v)
    if not p.is_dir():
        raise SystemExit(f"FAIL: {name}={v} is not a folder")
    return p


def role_cells(spec=None):
    """ROLES, after checking them against the spec: the tap and fill cells are the ones the spec names
    (template.tap_cell, template.fill_cells) and every role cell is a cell of the spec."""
    spec = spec or load_spec()
    t = spec["template"]
    for key, role in (("tap_cell", "tap"), ("fill_cells", "fill")):
        if t.get(key) != ROLES[role]:
            raise SystemExit(f"FAIL: spec template.{key} = {t.get(key)}, block/library.py has {ROLES[role]}")
    unknown = [c for c in used_cells(spec) if c not in spec["cells"]]
    if unknown:
        raise SystemExit(f"FAIL: block/library.py names cells the spec does not have: {unknown}")
    return dict(ROLES)


def strong_words(spec):
    """The words whose latches are the strong latch (spec block.strong_words, a list of word numbers; none
    when absent)."""
    b = spec["block"]
    ws = b.get("strong_words") or []
    n = int(b["words"])
    if not isinstance(ws, list) or any(not isinstance(w, int) or isinstance(w, bool) or not 0 <= w < n for w in ws) \
            or len(set(ws)) != len(ws):
        raise SystemExit(f"FAIL: spec block.strong_words {ws!r}: expected distinct word numbers 0 to {n - 1}")
    return sorted(ws)


def word_latch(spec, w):
    """The latch cell of word w: the strong latch in spec block.strong_words, else the weak latch."""
    return ROLES["latch_strong"] if w in strong_words(spec) else ROLES["latch"]


def used_cells(spec=None):
    """Every cell (master) the block flow may place; the strong latch only when a word uses it."""
    out = []
    for role, v in ROLES.items():
        if role == "latch_strong" and not (spec and strong_words(spec)):
            continue
        out += [c for c in (v if isinstance(v, list) else [v]) if c not in out]
    return out


def kit_platform_dir():
    return env_path("FLOW_HOME") / "platforms" / KIT_PLATFORM


def liberty_corners(spec):
    return list(spec["corners"]["liberty_corners"])


def typical_corner(spec):
    typ = [c for c in liberty_corners(spec) if spec["corners"][c].get("role") == "typical"]
    if len(typ) != 1:
        raise SystemExit(f"FAIL: spec corners: expected one liberty corner with role typical, found {typ}")
    return typ[0]


def paths(spec=None):
    """File paths of the block's cells. Files may not exist yet; check_inputs() says which are missing."""
    spec = spec or load_spec()
    cells = used_cells(spec)
    lib = spec["library"]["name"]
    return {
        "lef": [ROOT / "cells" / c / f"{c}.lef" for c in cells],
        "gds": [BUILD / "gds" / f"{c}.gds" for c in cells],
        "cdl": [ROOT / "cells" / c / f"{c}.cdl" for c in cells],
        "lib": {k: BUILD / "lib" / f"{lib}__{k}.lib" for k in liberty_corners(spec)},
    }


def check_inputs(p):
    """Paths of p (paths()) that are missing or empty."""
    files = p["lef"] + p["gds"] + p["cdl"] + list(p["lib"].values())
    return [str(x) for x in files if not Path(x).is_file() or Path(x).stat().st_size == 0]


def main(argv=None):
    spec = load_spec()
    role_cells(spec)
    p = paths(spec)
    for k, v in p.items():
        print(k, v)
    miss = check_inputs(p)
    if miss:
        print("FAIL: missing inputs:\n  " + "\n  ".join(miss))
        return 1
    print("PASS: block library inputs present")
    return 0


if __name__ == "__main__":
    sys.exit(main())
