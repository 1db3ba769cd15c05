"""Gate g: the committed LEF of each cell against its GDS.

For each cell (cells/<cell>/<cell>.lef against build/gds/<cell>.gds):
1. the committed LEF reads (views.lef.parse_lef, strict) and holds one MACRO, named after the cell;
2. its pins are the spec's pins in the spec's order; DIRECTION and USE are the spec's; SITE is the spec's
   site; SIZE is the GDS prBoundary;
3. geometry, read from the committed file (not from its text): on every layer, each pin's PORT rectangles
   lie on the drawn pin shapes of that pin in the GDS and cover them (LEF minus GDS and GDS minus LEF both
   empty); OBS rectangles lie on drawn li1/met1;
4. the LEF regenerated from the GDS by views.lef equals the committed file, character for character.
Every check runs for every cell; the verdict is PASS only if all passed for all cells.

Usage: python -m views.lef_gate CELL... [--spec FILE]
"""
from __future__ import annotations

import argparse
import difflib
from pathlib import Path

import klayout.db as db

from views import lef as L
from views.common import ROOT, ViewError, cell_spec, exit_with, gds_path, lef_path, load_spec


def _region(rects) -> db.Region:
    r = db.Region()
    for a, b, c, d in rects:
        r.insert(db.Box(a, b, c, d))
    r.merge()
    return r


def _nm_region(region: db.Region, nm_per_dbu: int) -> db.Region:
    """A GDS region (dbu) scaled to integer nm, to compare with LEF rectangles."""
    if nm_per_dbu == 1:
        return region.dup()
    return region.transformed(db.ICplxTrans(float(nm_per_dbu)))


def _where(region: db.Region) -> str:
    b = region.bbox()
    return f"({L.fmt(b.left)} {L.fmt(b.bottom)} {L.fmt(b.right)} {L.fmt(b.top)})"


def check_cell(cell: str, spec: dict, root: Path, lef_file: Path | None = None,
               gds_file: Path | None = None) -> list[str]:
    """All failures found for one cell (empty list = pass). Raises ViewError only if a check cannot run."""
    cs = cell_spec(spec, cell)
    lef_file = Path(lef_file) if lef_file else lef_path(root, cell)
    gds_file = Path(gds_file) if gds_file else gds_path(root, cell)
    committed_text = lef_file.read_text() if lef_file.is_file() else None
    if committed_text is None:
        raise ViewError(f"committed LEF missing: {lef_file}")
    parsed = L.read_lef(lef_file)
    if parsed["order"] != [cell]:
        raise ViewError(f"{lef_file} holds MACRO(s) {parsed['order']}, expected exactly {cell}")
    m = parsed["macros"][cell]
    fails: list[str] = []

    # 2. pins, directions, site, size (from the committed file)
    spec_pins = [str(p) for p in cs["pins"]]
    if m["pin_order"] != spec_pins:
        fails.append(f"pin order {' '.join(m['pin_order'])} differs from the spec's {' '.join(spec_pins)}")
    for p in spec_pins:
        if p not in m["pins"]:
            continue
        want_dir, want_use = L.pin_direction(cs, p), L.pin_use(p)
        if m["pins"][p].get("direction") != want_dir:
            fails.append(f"pin {p}: DIRECTION {m['pins'][p].get('direction')} (spec: {want_dir})")
        if m["pins"][p].get("use") != want_use:
            fails.append(f"pin {p}: USE {m['pins'][p].get('use')} (spec: {want_use})")
    site = spec["template"]["site"]["name"]
    if m.get("site") != site:
        fails.append(f"SITE {m.get('site')} (spec: {site})")
    if m.get("class") != "CORE":
        fails.append(f"CLASS {m.get('class')} (expected CORE)")
    if m.get("origin") != (0, 0):
        fails.append(f"ORIGIN {m.get('origin')} (expected 0 0)")

    # 3. geometry against the GDS
    info = L.extract_pins(gds_file, cell, cs)
    g = info["gds"]
    if m.get("size") != tuple(info["size"]):
        fails.append(f"SIZE {L.fmt(m['size'][0])} BY {L.fmt(m['size'][1])} differs from the prBoundary "
                     f"{L.fmt(info['size'][0])} BY {L.fmt(info['size'][1])}")
    for p in spec_pins:
        if p not in m["pins"]:
            continue
        lef_ports = m["pins"][p]["ports"]
        gds_ports = {k: _nm_region(v, g.nm_per_dbu) for k, v in info["pins"][p].items()}
        for layer in sorted(set(lef_ports) | set(gds_ports)):
            lr = _region(lef_ports.get(layer, []))
            gr = gds_ports.get(layer, db.Region())
            off = lr - gr
            if not off.is_empty():
                fails.append(f"pin {p}: LEF PORT on {layer} lies off the drawn {p} shapes at {_where(off)}")
            uncovered = gr - lr
            if not uncovered.is_empty():
                fails.append(f"pin {p}: drawn {p} shape on {layer} not covered by the LEF PORT at "
                             f"{_where(uncovered)}")
    for layer, rects in m["obs"].items():
        if layer not in L.LEF_LAYER:
            fails.append(f"OBS on layer {layer}, expected only li1 and met1")
            continue
        drawn = _nm_region(g.region(L.LEF_LAYER[layer]["draw"]), g.nm_per_dbu)
        off = _region(rects) - drawn
        if not off.is_empty():
            fails.append(f"OBS on {layer} lies off drawn {layer} at {_where(off)}")

    # 4. regenerated text
    regen = L.generate(cell, gds_file, spec)
    if regen != committed_text:
        diff = list(difflib.unified_diff(committed_text.splitlines(), regen.splitlines(),
                                         "committed", "regenerated", n=0, lineterm=""))
        shown = [d for d in diff if not d.startswith(("---", "+++", "@@"))][:6]
        fails.append(f"committed LEF differs from the regenerated one ({len(diff)} diff lines): "
                     + " | ".join(shown))
    return fails


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("cells", nargs="+")
    ap.add_argument("--spec")
    ap.add_argument("--root", default=str(ROOT))
    a = ap.parse_args(argv)
    root = Path(a.root)
    bad = []
    try:
        spec = load_spec(root, a.spec)
    except ViewError as e:
        print(f"FAIL lef-gate: {e}")
        return 1
    for cell in a.cells:
        try:
            fails = check_cell(cell, spec, root)
        except ViewError as e:
            fails = [f"could not check: {e}"]
        except Exception as e:  # a crash is a failure
            fails = [f"crashed: {type(e).__name__}: {e}"]
        if fails:
            bad.append(cell)
            for f in fails:
                print(f"  {cell}: {f}")
        else:
            print(f"  {cell}: LEF equals the regenerated one; pins on their drawn shapes; pin order as spec")
    if bad:
        print(f"FAIL lef-gate: {len(bad)} of {len(a.cells)} cells failed: {' '.join(bad)}")
        return 1
    print(f"PASS lef-gate: {len(a.cells)} cells: {' '.join(a.cells)}")
    return 0


if __name__ == "__main__":
    exit_with(main())
