"""Gate g: the committed LEF of each cell against its GDS.

For each cell (cells/<cell>/<cell>.lef against build/gds/<cell>.gds):
1. the committed LEF reads (views.lef.parse_lef, strict) and holds one MACRO, named after the cell;
2. its pins are the spec's pins in the spec's order; SITE is the spec's site; SIZE is the GDS prBoundary;
   each pin's DIRECTION and USE are what each of three other views of the cell says of that pin, read by
   views/pin_roles.py without the LEF writer: the Verilog model (input, output, a 3-state primitive on the
   output, supply0/supply1), the Liberty file of every Liberty corner (direction, three_state, pg_type) and
   the CDL schematic (which device terminals the pin reaches), so that a fault in the writer's own direction
   or use function, which the regenerated LEF repeats, fails here (tests/test_views_lef_gate.py plants one);
3. geometry, read from the committed file (not from its text): on every layer, each pin's PORT rectangles
   lie on the drawn pin shapes of that pin in the GDS and cover them (LEF minus GDS and GDS minus LEF both
   empty); OBS rectangles lie on drawn li1/met1. The GDS side of this check is read here, by this module's
   own code (read_gds_pins below, klayout.db), never by the LEF writer's functions, so that a fault in the
   writer's reading of the GDS (views.lef.extract_pins) fails this check even when the LEF is regenerated
   with that writer (tests/test_views_lef_gate.py plants such a fault);
4. the LEF regenerated from the GDS by views.lef equals the committed file, character for character.
Every check runs for every cell; the verdict is PASS only if all passed for all cells.

The pin shapes the gate expects in the GDS (the project's pin convention; layer numbers read from the
project's layer map tech/layer_numbers.py by name):
- a signal pin on li1 or met1: the shapes of the pin layer (li1_pin, met1_pin) that a text of the label layer
  (li1_label, met1_label) naming the pin touches;
- VGND and VPWR: the met1 drawing shapes that a met1_label text naming the rail touches;
- VPB: the nwell drawing shapes that an nwell_label text "VPB" touches (LEF layer nwell);
- VNB: the pwell_pin shapes that a pwell_label text "VNB" touches (LEF layer pwell).
Shapes are merged per layer first; a spec pin with no such shape fails the cell. The writer also takes VNB
from two kit layer pairs that the project's map leaves out (pwell drawing 64/44, label 122/5); this gate does
not, so a VNB drawn that way fails it. The committed LEF itself is still read with views.lef.read_lef.

Usage: python -m views.lef_gate CELL... [--spec FILE]
"""
from __future__ import annotations

import argparse
import difflib
import importlib.util
from pathlib import Path

import klayout.db as db

from views import lef as L
from views import pin_roles
from views.common import ROOT, ViewError, cell_spec, exit_with, gds_path, lef_path, load_spec


RAILS = ("VGND", "VPWR")
WELLS = {"VPB": ("nwell", "nwell", "nwell_label"), "VNB": ("pwell", "pwell_pin", "pwell_label")}
SIGNAL_LAYERS = {"li1": ("li1_pin", "li1_label"), "met1": ("met1_pin", "met1_label")}
DRAWN = ("li1", "met1")          # LEF layers whose OBS must lie on the drawn shapes


def _layer_map() -> dict:
    """The project's layer map (tech/layer_numbers.py, NUMBERS: name -> (layer, datatype)), read by file
    path: importing the tech package would start gdsfactory."""
    src = ROOT / "tech" / "layer_numbers.py"
    spec = importlib.util.spec_from_file_location("llsc_lef_gate_layer_numbers", src)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return dict(mod.NUMBERS)


def _um(nm: int) -> str:
    """Integer nm as um, three decimals (for messages)."""
    return f"{nm / 1000:.3f}"


class GdsPins:
    """The GDS of one cell as this gate reads it: size (w, h) in nm from the prBoundary, ports
    {pin: {LEF layer: Region in nm}}, drawn {li1/met1: Region in nm}."""

    def __init__(self, size, ports, drawn):
        self.size, self.ports, self.drawn = size, ports, drawn


def read_gds_pins(gds_file: Path, cell: str, pins: list[str]) -> GdsPins:
    """Read the pin shapes of `cell` from its GDS (the convention of the module text). ViewError when the
    file is missing or unreadable, the cell is absent, the database unit is not whole nm, or the prBoundary
    is not one rectangle."""
    gds_file = Path(gds_file)
    if not gds_file.is_file():
        raise ViewError(f"GDS file missing: {gds_file}")
    ly = db.Layout()
    try:
        ly.read(str(gds_file))
    except Exception as e:
        raise ViewError(f"GDS file {gds_file} does not read: {e}")
    if not ly.has_cell(cell):
        raise ViewError(f"GDS file {gds_file} has no cell named {cell}")
    top = ly.cell(cell)
    nm = ly.dbu * 1000.0
    if round(nm) < 1 or abs(nm - round(nm)) > 1e-9:
        raise ViewError(f"GDS database unit {ly.dbu} um is not a whole number of nm")
    to_nm = db.ICplxTrans(float(round(nm)))
    lmap = _layer_map()

    def shapes(name: str) -> db.Region:
        ld = lmap[name]
        li = ly.find_layer(ld[0], ld[1])
        if li is None:
            return db.Region()
        return db.Region(top.begin_shapes_rec(li)).merged().transformed(to_nm)

    def labels(name: str) -> db.Texts:
        ld = lmap[name]
        li = ly.find_layer(ld[0], ld[1])
        if li is None:
            return db.Texts()
        return db.Texts(top.begin_shapes_rec(li)).transformed(to_nm)

    bnd = shapes("prBoundary")
    if bnd.count() != 1 or not bnd.is_box():
        raise ViewError(f"{cell}: the prBoundary is not one rectangle ({bnd.count()} shapes)")
    size = (bnd.bbox().width(), bnd.bbox().height())
    drawn = {k: shapes(k) for k in DRAWN}
    ports: dict = {}
    for p in pins:
        got: dict = {}
        if p in RAILS:
            got["met1"] = drawn["met1"].interacting(labels("met1_label").with_text(p, False))
        elif p in WELLS:
            lef_layer, shape_layer, label_layer = WELLS[p]
            got[lef_layer] = shapes(shape_layer).interacting(labels(label_layer).with_text(p, False))
        else:
            for lef_layer, (pin_layer, label_layer) in SIGNAL_LAYERS.items():
                got[lef_layer] = shapes(pin_layer).interacting(labels(label_layer).with_text(p, False))
        ports[p] = {k: v for k, v in got.items() if not v.is_empty()}
    return GdsPins(size, ports, drawn)


def _region(rects) -> db.Region:
    r = db.Region()
    for a, b, c, d in rects:
        r.insert(db.Box(a, b, c, d))
    r.merge()
    return r


def _where(region: db.Region) -> str:
    b = region.bbox()
    return f"({_um(b.left)} {_um(b.bottom)} {_um(b.right)} {_um(b.top)})"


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
    fails += pin_roles.check(cell, spec, root, {p: (v.get("direction"), v.get("use")) for p, v in m["pins"].items()})
    site = spec["template"]["site"]["name"]
    if m.get("site") != site:
        fails.append(f"SITE {m.get('site')} (spec: {site})")
    if m.get("class") != "CORE":
        fails.append(f"CLASS {m.get('class')} (expected CORE)")
    if m.get("origin") != (0, 0):
        fails.append(f"ORIGIN {m.get('origin')} (expected 0 0)")

    # 3. geometry against the GDS, read by this gate's own code (read_gds_pins)
    g = read_gds_pins(gds_file, cell, spec_pins)
    if m.get("size") != tuple(g.size):
        fails.append(f"SIZE {_um(m['size'][0])} BY {_um(m['size'][1])} differs from the prBoundary "
                     f"{_um(g.size[0])} BY {_um(g.size[1])}")
    for p in spec_pins:
        if not g.ports[p]:
            fails.append(f"pin {p}: no drawn {p} shape in the GDS (no pin shape under a label {p})")
        if p not in m["pins"]:
            continue
        lef_ports = m["pins"][p]["ports"]
        gds_ports = g.ports[p]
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
        if layer not in DRAWN:
            fails.append(f"OBS on layer {layer}, expected only li1 and met1")
            continue
        off = _region(rects) - g.drawn[layer]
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
            print(f"  {cell}: LEF equals the regenerated one; pins on their drawn shapes; pin order as spec; "
                  "DIRECTION and USE as the Verilog model, the Liberty and the schematic say")
    if bad:
        print(f"FAIL lef-gate: {len(bad)} of {len(a.cells)} cells failed: {' '.join(bad)}")
        return 1
    print(f"PASS lef-gate: {len(a.cells)} cells: {' '.join(a.cells)}")
    return 0


if __name__ == "__main__":
    exit_with(main())
