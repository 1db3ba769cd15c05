"""LEF MACRO of a cell, generated from its GDS with klayout.db; and a reader for the LEF this writes.

What the GDS must hold (sky130A GDS layer numbers):
- prBoundary 235/4: one rectangle with its lower-left corner at (0, 0); it gives SIZE.
- signal pins: shapes on li1 pin 67/16 or met1 pin 68/16, each touched by a text label (li1 label 67/5,
  met1 label 68/5) whose string is the pin name. PORT = the merged pin-layer shapes under the labels of that
  pin, cut into rectangles.
- VPWR, VGND: a met1 label (68/5) on the rail; PORT = the merged met1 drawing (68/20) polygons under the label
  (the whole rail, as far as it is drawn), SHAPE ABUTMENT.
- VPB: a label on nwell label 64/5; PORT on LEF layer nwell = the nwell drawing (64/20) polygons under it.
- VNB: a label on pwell label 64/59 (or 122/5); PORT on LEF layer pwell = the pwell pin shapes (122/16) under
  it, or, where none is drawn, the pwell drawing (64/44) under it.
  (This follows the sky130A cell LEFs, whose VPB and VNB ports are on nwell and pwell. A technology LEF must
  define those two MASTERSLICE layers; views/techlef_site.py emits them.)
- OBS: li1 drawing (67/20) and met1 drawing (68/20) minus every PORT shape on that layer.

Every label must name a pin of the spec and sit on a shape; every pin shape must carry labels of exactly one
pin; every spec pin must be found; every shape must be Manhattan and on the 1 nm grid. Any other case raises
ViewError. DIRECTION comes from the spec (inputs INPUT, outputs OUTPUT, the spec's three_state pin OUTPUT
TRISTATE, supplies INOUT); pins are written in the spec's pin order; rectangles sorted by (x1, y1, x2, y2);
coordinates with three decimals (1 nm).

Usage: python -m views.lef CELL... [--gds FILE] [--out FILE] [--spec FILE]
  writes cells/<cell>/<cell>.lef from build/gds/<cell>.gds.
"""
from __future__ import annotations

import argparse
import importlib.util
import re
import sys
from pathlib import Path

import klayout.db as db

from views.common import (ROOT, SUPPLY_USE, ViewError, cell_spec, exit_with, gds_path, lef_path,
                          load_spec, run_verdict)


def _layer_numbers():
    """The project's layer numbers, tech/layer_numbers.py, read by file path (a module that imports nothing):
    the LEF code takes these numbers and nothing else of the tech package."""
    name = "llsc_tech_layer_numbers"
    if name not in sys.modules:
        spec = importlib.util.spec_from_file_location(name, Path(__file__).resolve().parents[1] / "tech"
                                                      / "layer_numbers.py")
        mod = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(mod)
        sys.modules[name] = mod
    return sys.modules[name]


pair = _layer_numbers().pair
# sky130A GDS layer numbers (layer, datatype): those of the project's layer map, plus two kit pairs that the
# map leaves out and the template never draws (pwell drawing 64/44, pwell label 122/5), read so that a VNB
# drawn that way is still found
PR_BOUNDARY = pair("prBoundary")
LI1 = {"draw": pair("li1"), "pin": pair("li1_pin"), "label": [pair("li1_label")]}
MET1 = {"draw": pair("met1"), "pin": pair("met1_pin"), "label": [pair("met1_label")]}
NWELL = {"draw": pair("nwell"), "label": [pair("nwell_label")]}
PWELL = {"pin": pair("pwell_pin"), "draw": (64, 44), "label": [pair("pwell_label"), (122, 5)]}
LEF_LAYER = {"li1": LI1, "met1": MET1}
WELL_PINS = {"VPB": "nwell", "VNB": "pwell"}
RAIL_PINS = ("VGND", "VPWR")

HEADER = 'VERSION 5.7 ;\nBUSBITCHARS "[]" ;\nDIVIDERCHAR "/" ;\n'


# ------------------------------------------------------------------------------------------- geometry
class _Gds:
    def __init__(self, path: Path, cell: str):
        path = Path(path)
        if not path.is_file():
            raise ViewError(f"GDS file missing: {path}")
        self.ly = db.Layout()
        try:
            self.ly.read(str(path))
        except Exception as e:
            raise ViewError(f"GDS file {path} does not read: {e}")
        if not self.ly.has_cell(cell):
            raise ViewError(f"GDS file {path} has no cell named {cell}")
        self.top = self.ly.cell(cell)
        nm = self.ly.dbu * 1000.0
        self.nm_per_dbu = round(nm)
        if self.nm_per_dbu < 1 or abs(nm - self.nm_per_dbu) > 1e-9:
            raise ViewError(f"GDS database unit {self.ly.dbu} um is not a whole number of nm")
        self.path = path

    def region(self, ld) -> db.Region:
        li = self.ly.find_layer(ld[0], ld[1])
        if li is None:
            return db.Region()
        r = db.Region(self.top.begin_shapes_rec(li))
        r.merge()
        return r

    def texts(self, ld) -> list:
        li = self.ly.find_layer(ld[0], ld[1])
        if li is None:
            return []
        out = []
        it = self.top.begin_shapes_rec(li)
        while not it.at_end():
            s = it.shape()
            if s.is_text():
                t = s.text.transformed(it.trans())
                out.append((t.string, t.x, t.y))
            it.next()
        return out

    def um(self, v: int) -> int:
        """dbu -> integer nm"""
        return v * self.nm_per_dbu


def fmt(nm: int) -> str:
    """Integer nm as um with three decimals, exact."""
    s = "-" if nm < 0 else ""
    a = abs(nm)
    return f"{s}{a // 1000}.{a % 1000:03d}"


def _rects(region: db.Region, g: _Gds, what: str) -> list:
    """Merged region cut into rectangles (integer nm), sorted; ViewError on a non-Manhattan shape."""
    if region.is_empty():
        return []
    r = region.merged()
    if not r.non_rectilinear().is_empty():
        raise ViewError(f"{what}: non-Manhattan shape in {g.path.name}")
    boxes = []
    for poly in r.each():
        for tz in poly.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            b = tz.bbox()
            if tz.area() != b.area():
                raise ViewError(f"{what}: shape that does not cut into rectangles near {b}")
            boxes.append((b.left, b.bottom, b.right, b.top))
    # join slabs of equal x-extent that abut in y, so each rectangle is as tall as it can be
    boxes.sort(key=lambda b: (b[0], b[2], b[1]))
    joined = []
    for b in boxes:
        if joined and joined[-1][0] == b[0] and joined[-1][2] == b[2] and joined[-1][3] == b[1]:
            joined[-1] = (b[0], joined[-1][1], b[2], b[3])
        else:
            joined.append(b)
    return sorted(tuple(g.um(v) for v in b) for b in joined)


def _polys_at(region: db.Region, x: int, y: int) -> list:
    p = db.Point(x, y)
    return [poly for poly in region.each() if poly.inside(p)]


def _region_of(polys) -> db.Region:
    r = db.Region()
    for p in polys:
        r.insert(p)
    r.merge()
    return r


def extract_pins(gds_file: Path, cell: str, cspec: dict) -> dict:
    """Read the GDS; return {'size': (w, h) nm, 'pins': {name: {layer: region}}, 'gds': _Gds,
    'obs': {layer: region}}. Raises ViewError on any of the cases listed in the module text."""
    g = _Gds(gds_file, cell)
    bnd = g.region(PR_BOUNDARY)
    if bnd.count() != 1 or not bnd.is_box():
        raise ViewError(f"{cell}: prBoundary {PR_BOUNDARY[0]}/{PR_BOUNDARY[1]} must be one rectangle, "
                        f"found {bnd.count()} shapes")
    bb = bnd.bbox()
    if bb.left != 0 or bb.bottom != 0:
        raise ViewError(f"{cell}: prBoundary lower-left corner is at ({fmt(g.um(bb.left))}, "
                        f"{fmt(g.um(bb.bottom))}), not at the origin")
    size = (g.um(bb.width()), g.um(bb.height()))

    spec_pins = [str(p) for p in cspec["pins"]]
    pins: dict = {p: {} for p in spec_pins}
    found = {p: False for p in spec_pins}

    # signal pins (and pin-layer shapes of the rails) on li1 and met1
    for lname, L in LEF_LAYER.items():
        pin_reg = g.region(L["pin"])
        draw_reg = g.region(L["draw"])
        owner: dict = {}          # pin polygon index -> set of names
        polys = list(pin_reg.each())
        for ld in L["label"]:
            for name, x, y in g.texts(ld):
                if name not in spec_pins:
                    raise ViewError(f"{cell}: label {name!r} on {ld[0]}/{ld[1]} at ({fmt(g.um(x))}, "
                                    f"{fmt(g.um(y))}) is not a pin of the spec ({' '.join(spec_pins)})")
                if name in WELL_PINS:
                    raise ViewError(f"{cell}: {name} is labelled on {lname}; it belongs on its well")
                hit = [i for i, p in enumerate(polys) if p.inside(db.Point(x, y))]
                if name in RAIL_PINS:
                    if lname != "met1":
                        raise ViewError(f"{cell}: {name} must be labelled on met1 (68/5), found on {lname}")
                    rail = _polys_at(draw_reg, x, y)
                    if not rail:
                        raise ViewError(f"{cell}: {name} label at ({fmt(g.um(x))}, {fmt(g.um(y))}) lies on "
                                        f"no met1 drawing (68/20) shape")
                    prev = pins[name].get("met1", db.Region())
                    pins[name]["met1"] = _region_of(list(prev.each()) + rail)
                    for i in hit:
                        owner.setdefault(i, set()).add(name)
                    found[name] = True
                    continue
                if not hit:
                    raise ViewError(f"{cell}: label {name!r} at ({fmt(g.um(x))}, {fmt(g.um(y))}) lies on no "
                                    f"{lname} pin shape ({L['pin'][0]}/{L['pin'][1]})")
                for i in hit:
                    owner.setdefault(i, set()).add(name)
                found[name] = True
        for i, p in enumerate(polys):
            names = owner.get(i, set())
            if not names:
                raise ViewError(f"{cell}: {lname} pin shape at {_box_text(p.bbox(), g)} carries no pin label")
            if len(names) > 1:
                raise ViewError(f"{cell}: one {lname} pin shape at {_box_text(p.bbox(), g)} carries labels "
                                f"of several pins: {' '.join(sorted(names))}")
            (name,) = names
            if name in RAIL_PINS:
                if not (_region_of([p]) - pins[name]["met1"]).is_empty():
                    raise ViewError(f"{cell}: {name} pin shape at {_box_text(p.bbox(), g)} reaches outside "
                                    f"its met1 rail")
                continue
            prev = pins[name].get(lname, db.Region())
            pins[name][lname] = _region_of(list(prev.each()) + [p])

    # well pins
    for name, well in WELL_PINS.items():
        L = NWELL if well == "nwell" else PWELL
        labels = [(n, x, y) for ld in L["label"] for (n, x, y) in g.texts(ld)]
        for n, x, y in labels:
            if n != name:
                raise ViewError(f"{cell}: label {n!r} on the {well} label layer; only {name} belongs there")
            if name not in spec_pins:
                raise ViewError(f"{cell}: label {name} found, but {name} is not a pin of the spec")
            cands = []
            if well == "pwell":
                cands = _polys_at(g.region(PWELL["pin"]), x, y) or _polys_at(g.region(PWELL["draw"]), x, y)
                where = "pwell pin (122/16) or pwell (64/44)"
            else:
                cands = _polys_at(g.region(NWELL["draw"]), x, y)
                where = "nwell (64/20)"
            if not cands:
                raise ViewError(f"{cell}: {name} label at ({fmt(g.um(x))}, {fmt(g.um(y))}) lies on no {where} "
                                f"shape")
            prev = pins[name].get(well, db.Region())
            pins[name][well] = _region_of(list(prev.each()) + cands)
            found[name] = True

    missing = [p for p in spec_pins if not found[p]]
    if missing:
        raise ViewError(f"{cell}: no labelled shape for spec pin(s) {' '.join(missing)} in {g.path.name}")

    obs = {}
    for lname, L in LEF_LAYER.items():
        r = g.region(L["draw"])
        for p in spec_pins:
            if lname in pins[p]:
                r = r - pins[p][lname]
        obs[lname] = r
    return {"size": size, "pins": pins, "obs": obs, "gds": g}


def _box_text(b: db.Box, g: _Gds) -> str:
    return f"({fmt(g.um(b.left))} {fmt(g.um(b.bottom))} {fmt(g.um(b.right))} {fmt(g.um(b.top))})"


# ------------------------------------------------------------------------------------------- writing
def pin_direction(cspec: dict, pin: str) -> str:
    ts = cspec.get("three_state") or {}
    if pin in SUPPLY_USE:
        return "INOUT"
    if pin in cspec["outputs"]:
        return "OUTPUT TRISTATE" if ts.get("pin") == pin else "OUTPUT"
    if pin in cspec["inputs"]:
        return "INPUT"
    raise ViewError(f"pin {pin} is neither an input, an output nor a supply in the spec")


def pin_use(pin: str) -> str:
    return SUPPLY_USE.get(pin, "SIGNAL")


def macro_text(cell: str, info: dict, cspec: dict, site: str) -> str:
    g = info["gds"]
    w, h = info["size"]
    out = [f"MACRO {cell}",
           "  CLASS CORE ;",
           "  ORIGIN 0.000 0.000 ;",
           f"  FOREIGN {cell} 0.000 0.000 ;",
           f"  SIZE {fmt(w)} BY {fmt(h)} ;",
           "  SYMMETRY X Y ;",
           f"  SITE {site} ;"]
    for pin in cspec["pins"]:
        out.append(f"  PIN {pin}")
        out.append(f"    DIRECTION {pin_direction(cspec, pin)} ;")
        out.append(f"    USE {pin_use(pin)} ;")
        if pin in RAIL_PINS:
            out.append("    SHAPE ABUTMENT ;")
        out.append("    PORT")
        for layer in sorted(info["pins"][pin]):
            rects = _rects(info["pins"][pin][layer], g, f"{cell} pin {pin} on {layer}")
            if not rects:
                continue
            out.append(f"      LAYER {layer} ;")
            out += [f"        RECT {fmt(a)} {fmt(b)} {fmt(c)} {fmt(d)} ;" for a, b, c, d in rects]
        out.append("    END")
        out.append(f"  END {pin}")
    obs_lines = []
    for layer in ("li1", "met1"):
        rects = _rects(info["obs"][layer], g, f"{cell} obstruction on {layer}")
        if rects:
            obs_lines.append(f"    LAYER {layer} ;")
            obs_lines += [f"      RECT {fmt(a)} {fmt(b)} {fmt(c)} {fmt(d)} ;" for a, b, c, d in rects]
    if obs_lines:
        out += ["  OBS"] + obs_lines + ["  END"]
    out.append(f"END {cell}")
    return "\n".join(out) + "\n"


def check_size(cell: str, size, spec: dict):
    site = spec["template"]["site"]
    sw, sh = round(float(site["width"]) * 1000), round(float(site["height"]) * 1000)
    w, h = size
    if h != sh or w <= 0 or w % sw:
        raise ViewError(f"{cell}: prBoundary {fmt(w)} x {fmt(h)} is not a whole number of "
                        f"{fmt(sw)} x {fmt(sh)} sites")


def generate(cell: str, gds_file: Path, spec: dict) -> str:
    """Whole LEF file text for one cell."""
    cspec = cell_spec(spec, cell)
    info = extract_pins(Path(gds_file), cell, cspec)
    check_size(cell, info["size"], spec)
    site = spec["template"]["site"]["name"]
    return (f"# LEF of {cell}, written by views/lef.py from the cell's GDS\n" + HEADER + "\n"
            + macro_text(cell, info, cspec, site) + "\nEND LIBRARY\n")


# ------------------------------------------------------------------------------------------- reading
class LefError(ViewError):
    pass


_NUM = re.compile(r"^-?\d+(\.\d+)?$")


def parse_lef(text: str) -> dict:
    """Read the subset of LEF this module writes (and the library header). Returns
    {'macros': {name: {'class','origin','foreign','size','symmetry','site','pins': {name: {...}},
    'pin_order': [...], 'obs': {layer: [rects]}}}, 'order': [...]}; rects in integer nm.
    Raises LefError on any statement outside that subset or out of place."""
    lines = []
    for n, raw in enumerate(text.splitlines(), 1):
        s = raw.split("#", 1)[0].strip()
        if s:
            lines.append((n, s))
    i = 0

    def err(n, msg):
        raise LefError(f"LEF line {n}: {msg}")

    def stmt(n, s, *head):
        if not s.endswith(";"):
            err(n, f"statement without ';': {s!r}")
        t = s[:-1].split()
        if list(t[:len(head)]) != list(head):
            err(n, f"expected {' '.join(head)}, found {s!r}")
        return t[len(head):]

    def num(n, v):
        if not _NUM.match(v):
            err(n, f"not a number: {v!r}")
        whole, _, frac = v.lstrip("-").partition(".")
        if len(frac) > 3 and frac[3:].strip("0"):
            err(n, f"finer than 1 nm: {v!r}")
        val = int(whole) * 1000 + int((frac + "000")[:3])
        return -val if v.startswith("-") else val

    def rect(n, s):
        t = stmt(n, s, "RECT")
        if len(t) != 4:
            err(n, f"RECT needs four numbers: {s!r}")
        r = tuple(num(n, v) for v in t)
        if r[0] >= r[2] or r[1] >= r[3]:
            err(n, f"empty or inverted RECT: {s!r}")
        return r

    out = {"macros": {}, "order": [], "ended": False}
    while i < len(lines):
        n, s = lines[i]
        w = s.split()
        if w[0] in ("VERSION", "BUSBITCHARS", "DIVIDERCHAR"):
            stmt(n, s, w[0])
            i += 1
            continue
        if s == "END LIBRARY":
            out["ended"] = True
            i += 1
            if i != len(lines):
                err(lines[i][0], f"text after END LIBRARY: {lines[i][1]!r}")
            break
        if w[0] != "MACRO" or len(w) != 2:
            err(n, f"expected MACRO <name> or END LIBRARY, found {s!r}")
        name = w[1]
        if name in out["macros"]:
            err(n, f"MACRO {name} appears twice")
        m = {"pins": {}, "pin_order": [], "obs": {}}
        i += 1
        while True:
            if i >= len(lines):
                err(n, f"MACRO {name} has no END")
            n2, s2 = lines[i]
            w2 = s2.split()
            if s2 == f"END {name}":
                i += 1
                break
            if w2[0] == "CLASS":
                m["class"] = " ".join(stmt(n2, s2, "CLASS"))
            elif w2[0] == "ORIGIN":
                t = stmt(n2, s2, "ORIGIN")
                if len(t) != 2:
                    err(n2, "ORIGIN needs two numbers")
                m["origin"] = tuple(num(n2, v) for v in t)
            elif w2[0] == "FOREIGN":
                t = stmt(n2, s2, "FOREIGN")
                if len(t) not in (1, 3):
                    err(n2, "FOREIGN needs a name and optionally two numbers")
                m["foreign"] = (t[0],) + tuple(num(n2, v) for v in t[1:])
            elif w2[0] == "SIZE":
                t = stmt(n2, s2, "SIZE")
                if len(t) != 3 or t[1] != "BY":
                    err(n2, f"SIZE <w> BY <h> expected: {s2!r}")
                m["size"] = (num(n2, t[0]), num(n2, t[2]))
            elif w2[0] == "SYMMETRY":
                m["symmetry"] = " ".join(stmt(n2, s2, "SYMMETRY"))
            elif w2[0] == "SITE":
                t = stmt(n2, s2, "SITE")
                if len(t) != 1:
                    err(n2, "SITE needs one name")
                m["site"] = t[0]
            elif w2[0] == "PIN":
                if len(w2) != 2:
                    err(n2, f"PIN <name> expected: {s2!r}")
                pname = w2[1]
                if pname in m["pins"]:
                    err(n2, f"PIN {pname} appears twice in {name}")
                p = {"ports": {}}
                i += 1
                while True:
                    if i >= len(lines):
                        err(n2, f"PIN {pname} has no END")
                    n3, s3 = lines[i]
                    w3 = s3.split()
                    if s3 == f"END {pname}":
                        break
                    if w3[0] == "DIRECTION":
                        p["direction"] = " ".join(stmt(n3, s3, "DIRECTION"))
                    elif w3[0] == "USE":
                        p["use"] = " ".join(stmt(n3, s3, "USE"))
                    elif w3[0] == "SHAPE":
                        p["shape"] = " ".join(stmt(n3, s3, "SHAPE"))
                    elif s3 == "PORT":
                        layer = None
                        i += 1
                        while True:
                            if i >= len(lines):
                                err(n3, "PORT has no END")
                            n4, s4 = lines[i]
                            if s4 == "END":
                                break
                            if s4.startswith("LAYER"):
                                t = stmt(n4, s4, "LAYER")
                                if len(t) != 1:
                                    err(n4, "LAYER needs one name")
                                layer = t[0]
                                p["ports"].setdefault(layer, [])
                            elif s4.startswith("RECT"):
                                if layer is None:
                                    err(n4, "RECT before any LAYER")
                                p["ports"][layer].append(rect(n4, s4))
                            else:
                                err(n4, f"unexpected statement in PORT: {s4!r}")
                            i += 1
                    else:
                        err(n3, f"unexpected statement in PIN {pname}: {s3!r}")
                    i += 1
                m["pins"][pname] = p
                m["pin_order"].append(pname)
            elif s2 == "OBS":
                layer = None
                i += 1
                while True:
                    if i >= len(lines):
                        err(n2, "OBS has no END")
                    n3, s3 = lines[i]
                    if s3 == "END":
                        break
                    if s3.startswith("LAYER"):
                        t = stmt(n3, s3, "LAYER")
                        if len(t) != 1:
                            err(n3, "LAYER needs one name")
                        layer = t[0]
                        m["obs"].setdefault(layer, [])
                    elif s3.startswith("RECT"):
                        if layer is None:
                            err(n3, "RECT before any LAYER")
                        m["obs"][layer].append(rect(n3, s3))
                    else:
                        err(n3, f"unexpected statement in OBS: {s3!r}")
                    i += 1
            else:
                err(n2, f"unexpected statement in MACRO {name}: {s2!r}")
            i += 1
        for k in ("class", "origin", "size", "site", "symmetry"):
            if k not in m:
                raise LefError(f"MACRO {name} lacks {k.upper()}")
        out["macros"][name] = m
        out["order"].append(name)
    if not out["ended"]:
        raise LefError("LEF text does not end with END LIBRARY (truncated?)")
    return out


def read_lef(path) -> dict:
    p = Path(path)
    if not p.is_file():
        raise LefError(f"LEF file missing: {p}")
    try:
        return parse_lef(p.read_text())
    except LefError as e:
        raise LefError(f"{p}: {e}") from None


def macro_block(text: str, cell: str) -> str:
    """The MACRO ... END <cell> lines of a LEF text (for merging)."""
    lines = text.splitlines()
    try:
        a = lines.index(f"MACRO {cell}")
        b = lines.index(f"END {cell}", a)
    except ValueError:
        raise LefError(f"no MACRO {cell} ... END {cell} block")
    return "\n".join(lines[a:b + 1]) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="Write cells/<cell>/<cell>.lef from build/gds/<cell>.gds")
    ap.add_argument("cells", nargs="+")
    ap.add_argument("--gds", help="GDS file (one cell only); default build/gds/<cell>.gds")
    ap.add_argument("--out", help="output LEF (one cell only); default cells/<cell>/<cell>.lef")
    ap.add_argument("--spec", help="spec file; default spec/library.yaml")
    ap.add_argument("--root", default=str(ROOT))
    a = ap.parse_args(argv)
    root = Path(a.root)
    if (a.gds or a.out) and len(a.cells) != 1:
        print("FAIL lef: --gds and --out take one cell")
        return 2
    rc = 0
    for cell in a.cells:
        def job(cell=cell):
            spec = load_spec(root, a.spec)
            text = generate(cell, Path(a.gds) if a.gds else gds_path(root, cell), spec)
            out = Path(a.out) if a.out else lef_path(root, cell)
            out.parent.mkdir(parents=True, exist_ok=True)
            out.write_text(text)
            return f"wrote {out}"
        rc = max(rc, run_verdict("lef", cell, job))
    return rc


if __name__ == "__main__":
    exit_with(main())
