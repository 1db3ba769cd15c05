"""The one place that names the cells and library files the block flow uses.

Two cell sets:
  llsc    - the project's own cells: LEF cells/<cell>/<cell>.lef, GDS build/gds/<cell>.gds,
            merged Liberty build/lib/llsc__<corner>.lib, schematic cells/<cell>/<cell>.cdl.
  standin - sky130hs kit cells from the OpenROAD-flow-scripts sky130hs platform, copied into
            build/block/standin/ only (never committed), with the SITE of their LEF copy renamed to
            the spec's site. Used to develop the flow until the llsc cells exist. The cells keep
            their kit names (no kit cell is renamed). The latch llsc__dlxz_1 is stood in for by a
            pair: sky130_fd_sc_hs__dlxtp_1 (storage) driving sky130_fd_sc_hs__einvp_1 (3-state
            driver, inverting: the stand-in reads back the complement, which does not matter for
            place, route, DRC and LVS).

The cell set is chosen by CELL_SET below; the environment variable LLSC_BLOCK_CELLS overrides it.
Switching to the llsc cells = set CELL_SET = "llsc" once the cells' files exist.
"""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import yaml

ROOT = Path(__file__).resolve().parents[1]
SPEC_FILE = ROOT / "spec" / "library.yaml"
BUILD = ROOT / "build"
BLOCK_BUILD = BUILD / "block"
BLOCK_SRC = ROOT / "block" / "src"

CELL_SET = "standin"   # "llsc" once the project's cells are built


def cell_set():
    cs = os.environ.get("LLSC_BLOCK_CELLS", CELL_SET)
    if cs not in ("llsc", "standin"):
        raise SystemExit(f"FAIL: LLSC_BLOCK_CELLS={cs!r}: must be 'llsc' or 'standin'")
    return cs


def load_spec(path=SPEC_FILE):
    with open(path) as f:
        return yaml.safe_load(f)


def env_path(name):
    v = os.environ.get(name)
    if not v:
        raise SystemExit(f"FAIL: environment variable {name} is not set")
    p = Path(v)
    if not p.is_dir():
        raise SystemExit(f"FAIL: {name}={v} is not a folder")
    return p


# ---- roles of the cells the block uses (names as in spec/library.yaml cells) ----
LLSC_ROLES = {
    "latch": "llsc__dlxz_1",
    "buf": "llsc__buf_2",
    "tie": "llsc__conb_1",
    "tap": "llsc__tap_1",
    "fill": ["llsc__fill_1", "llsc__fill_2"],
}
# port names of the role cells (llsc names)
LLSC_PORTS = {
    "llsc__dlxz_1": {"in": ["D", "GATE", "TE"], "out": ["Z"]},
    "llsc__buf_2": {"in": ["A"], "out": ["X"]},
    "llsc__conb_1": {"in": [], "out": ["HI", "LO"]},
}
SUPPLY_PINS = {"VPWR": "power", "VPB": "power", "VGND": "ground", "VNB": "ground"}
# Net names of the block's supplies (the PDN script creates these nets; v2spice uses them).
POWER_NET = "VPWR"
GROUND_NET = "VGND"

# ---- stand-in: kit cells that play each llsc cell (kit names kept) ----
KIT_PLATFORM = "sky130hs"
STANDIN_MAP = {
    # llsc cell: list of (kit cell, instance-name suffix, {kit pin: llsc pin or '<q>' internal net})
    "llsc__dlxz_1": [("sky130_fd_sc_hs__dlxtp_1", "_s", {"D": "D", "GATE": "GATE", "Q": "<q>"}),
                     ("sky130_fd_sc_hs__einvp_1", "", {"A": "<q>", "TE": "TE", "Z": "Z"})],
    "llsc__buf_2": [("sky130_fd_sc_hs__buf_2", "", {"A": "A", "X": "X"})],
    "llsc__conb_1": [("sky130_fd_sc_hs__conb_1", "", {"HI": "HI", "LO": "LO"})],
    "llsc__tap_1": [("sky130_fd_sc_hs__tapvpwrvgnd_1", "", {})],
    "llsc__fill_1": [("sky130_fd_sc_hs__fill_1", "", {})],
    "llsc__fill_2": [("sky130_fd_sc_hs__fill_2", "", {})],
}
STANDIN_DIR = BLOCK_BUILD / "standin"


def llsc_roles(spec=None):
    """LLSC_ROLES with the tap and fill cells the spec names (template.tap_cell, template.fill_cells) when
    it names them; a spec tap/fill name that differs from LLSC_ROLES is an error."""
    spec = spec or load_spec()
    t = spec.get("template", {})
    roles = dict(LLSC_ROLES)
    for key, role in (("tap_cell", "tap"), ("fill_cells", "fill")):
        if key in t and t[key] != roles[role]:
            raise SystemExit(f"FAIL: spec template.{key} = {t[key]}, block/library.py has {roles[role]}")
    return roles


def role_cells(cs=None):
    """Cell names per role for the chosen cell set."""
    cs = cs or cell_set()
    if cs == "llsc":
        return llsc_roles()
    def named(llsc):   # the stand-in part that keeps the instance name (the latch's 3-state driver)
        return [k for k, suffix, _ in STANDIN_MAP[llsc] if suffix == ""][0]
    return {k: named(v) if isinstance(v, str) else [named(x) for x in v] for k, v in LLSC_ROLES.items()}


def used_cells(cs=None):
    """Every cell (master) of the chosen set the block flow may place."""
    cs = cs or cell_set()
    if cs == "llsc":
        names = []
        for v in LLSC_ROLES.values():
            names += v if isinstance(v, list) else [v]
        return names
    out = []
    for parts in STANDIN_MAP.values():
        for kit, _, _ in parts:
            if kit not in out:
                out.append(kit)
    return out


def liberty_cells(cs=None):
    """Cells that must have Liberty timing (tap and fill cells need only LEF and GDS)."""
    rc = role_cells(cs)
    out = [rc["latch"], rc["buf"], rc["tie"]]
    if (cs or cell_set()) == "standin":
        out = [k for parts in STANDIN_MAP.values() for k, _, _ in parts if k not in (rc["tap"], *rc["fill"])]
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


def _kit_lib_temps(kit_dir):
    libs = {}
    for p in sorted((kit_dir / "lib").glob("*.lib")):
        m = re.search(r"__(\w\w)_(n?)(\d+)C_(\d)v(\d\d)\.lib$", p.name)
        if m:
            t = int(m.group(3)) * (-1 if m.group(2) else 1)
            libs[p.name] = t
    return libs


def standin_lib_choice(spec):
    """For each liberty corner, the kit Liberty nearest in temperature (the kit platform ships only tt
    files, so process and supply are NOT the corner's: a stand-in only)."""
    kit = kit_platform_dir()
    libs = _kit_lib_temps(kit)
    if not libs:
        raise SystemExit(f"FAIL: no Liberty file in {kit}/lib")
    out = {}
    for c in liberty_corners(spec):
        t = spec["corners"][c]["temp"]
        out[c] = min(sorted(libs), key=lambda n: (abs(libs[n] - t), n))
    return out


def paths(spec=None, cs=None):
    """File paths of the chosen cell set. Files may not exist yet; check_inputs() says which are missing."""
    spec = spec or load_spec()
    cs = cs or cell_set()
    corners = liberty_corners(spec)
    if cs == "llsc":
        cells = used_cells("llsc")
        return {
            "cell_set": cs,
            "lef": [ROOT / "cells" / c / f"{c}.lef" for c in cells],
            "gds": [BUILD / "gds" / f"{c}.gds" for c in cells],
            "cdl": [ROOT / "cells" / c / f"{c}.cdl" for c in cells],
            "lib": {k: BUILD / "lib" / f"llsc__{k}.lib" for k in corners},
        }
    d = STANDIN_DIR
    return {
        "cell_set": cs,
        "lef": [d / "lef" / "standin.lef"],
        "gds": [d / "gds" / "standin.gds"],
        "cdl": [d / "cdl" / f"{c}.spice" for c in used_cells("standin")],
        "lib": {k: d / "lib" / f"{k}.lib" for k in corners},
    }


def check_inputs(p):
    missing = []
    for key in ("lef", "gds", "cdl"):
        missing += [str(x) for x in p[key] if not Path(x).is_file() or Path(x).stat().st_size == 0]
    missing += [str(x) for x in p["lib"].values() if not Path(x).is_file() or Path(x).stat().st_size == 0]
    return missing


# ---------------------------------------------------------------- stand-in preparation
def _lef_macros(text):
    """{name: text of 'MACRO name ... END name'}"""
    out = {}
    for m in re.finditer(r"^MACRO\s+(\S+)\s*$.*?^END\s+\1\s*$", text, re.M | re.S):
        out[m.group(1)] = m.group(0)
    return out


def prepare_standin(spec=None, log=print):
    """Copy the stand-in kit cells into build/block/standin/ (LEF with the site renamed, GDS, Liberty
    per corner, and a schematic per cell obtained by Magic extraction of the kit GDS cell)."""
    spec = spec or load_spec()
    site = spec["template"]["site"]["name"]
    kit = kit_platform_dir()
    d = STANDIN_DIR
    for sub in ("lef", "gds", "lib", "cdl"):
        (d / sub).mkdir(parents=True, exist_ok=True)
    cells = used_cells("standin")
    # LEF: only the used macros, SITE renamed
    lefs = sorted((kit / "lef").glob("*_merged.lef"))
    if len(lefs) != 1:
        raise SystemExit(f"FAIL: expected one merged cell LEF in {kit}/lef, found {lefs}")
    macros = _lef_macros(lefs[0].read_text())
    out = ["# Stand-in cells copied from the sky130hs platform LEF (build only, never committed);",
           f"# SITE renamed to {site}.", "VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', ""]
    for c in cells:
        if c not in macros:
            raise SystemExit(f"FAIL: kit LEF {lefs[0]} has no MACRO {c}")
        txt, n = re.subn(r"^(\s*SITE\s+)\S+(\s*;)", rf"\g<1>{site}\g<2>", macros[c], flags=re.M)
        if n != 1:
            raise SystemExit(f"FAIL: MACRO {c}: expected one SITE line, found {n}")
        out += [txt, ""]
    out.append("END LIBRARY")
    (d / "lef" / "standin.lef").write_text("\n".join(out) + "\n")
    # GDS: only the used cells and their children
    gdss = sorted((kit / "gds").glob("*.gds"))
    if len(gdss) != 1:
        raise SystemExit(f"FAIL: expected one GDS in {kit}/gds, found {gdss}")
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(gdss[0]))
    keep = set()
    for c in cells:
        cell = ly.cell(c)
        if cell is None:
            raise SystemExit(f"FAIL: kit GDS has no cell {c}")
        keep.add(cell.cell_index())
        keep.update(cell.called_cells())
    for ci in [c.cell_index() for c in ly.each_cell()]:
        if ci not in keep:
            ly.delete_cell(ci)
    opt = kdb.SaveLayoutOptions()
    opt.write_context_info = False
    ly.write(str(d / "gds" / "standin.gds"), opt)
    # Liberty per corner
    choice = standin_lib_choice(spec)
    notes = []
    for corner, name in choice.items():
        text = (kit / "lib" / name).read_text()
        (d / "lib" / f"{corner}.lib").write_text(liberty_keep_cells(text, cells, liberty_cells("standin")))
        notes.append(f"{corner}: {name}")
    (d / "lib" / "CHOICE.txt").write_text(
        "Stand-in Liberty per spec corner (nearest temperature among the kit platform's files; process and\n"
        "supply are not the corner's):\n" + "\n".join(notes) + "\n")
    # schematics: Magic extraction of each kit cell (layout-derived: a stand-in, not a source schematic)
    extract_cells_spice(d / "gds" / "standin.gds", cells, d / "cdl", log=log)
    return paths(spec, "standin")


def _liberty_groups(text, start, end):
    """Top-level groups 'name (args) { ... }' between start and end: [(name, arg, s, e)].
    Strings and comments are blanked (same length) before the braces are counted."""
    blank = re.sub(r'"[^"\\\n]*(?:\\.[^"\\\n]*)*"|/\*.*?\*/', lambda m: " " * len(m.group(0)), text, flags=re.S)
    head = re.compile(r"\s*([A-Za-z_]\w*)\s*\(([^)]*)\)\s*\{")
    brace = re.compile(r"[{}]")
    out = []
    i = start
    while i < end:
        if blank[i:i + 1].isspace():
            k = i
            while k < end and blank[k].isspace():
                k += 1
            i = k
            if i >= end:
                break
        m = head.match(blank, i)
        if not m:
            # a simple or complex attribute up to ';'
            j = blank.find(";", i, end)
            k = blank.find("{", i, end)
            if j < 0 or (0 <= k < j):
                raise SystemExit(f"FAIL: Liberty structure not understood near offset {i}")
            i = j + 1
            continue
        depth = 1
        j = m.end()
        for t in brace.finditer(blank, j, end):
            depth += 1 if t.group(0) == "{" else -1
            if depth == 0:
                j = t.end()
                break
        if depth:
            raise SystemExit("FAIL: Liberty group not closed")
        arg = text[m.start(2):m.end(2)].strip().strip('"')
        out.append((m.group(1), arg, i, j))
        i = j
    return out


def liberty_keep_cells(text, cells, required=()):
    """The Liberty text with only the named cells' groups left (library header and templates kept);
    every cell in required must be there."""
    m = re.search(r"library\s*\([^)]*\)\s*\{", text)
    if not m:
        raise SystemExit("FAIL: no library group in Liberty")
    close = text.rstrip().rfind("}")
    groups = _liberty_groups(text, m.end(), close)
    found = {g[1] for g in groups if g[0] == "cell"}
    missing = [c for c in required if c not in found]
    if missing:
        raise SystemExit(f"FAIL: Liberty has no cell {missing}")
    out = [text[:m.end()]]
    prev = m.end()
    for name, arg, s, e in groups:
        if name == "cell" and arg not in cells:
            out.append(text[prev:s])
            prev = e
    out.append(text[prev:])
    return "".join(out)


def magic_cmd(script):
    pdk_root = env_path("PDK_ROOT")
    pdk = os.environ.get("PDK", "sky130A")
    rc = pdk_root / pdk / "libs.tech" / "magic" / f"{pdk}.magicrc"
    if not rc.is_file():
        raise SystemExit(f"FAIL: Magic rc file {rc} missing")
    if shutil.which("magic") is None:
        raise SystemExit("FAIL: magic not on PATH")
    return ["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(script)]


def extract_cells_spice(gds, cells, outdir, log=print):
    outdir = Path(outdir)
    work = outdir / "work"
    work.mkdir(parents=True, exist_ok=True)
    lines = ["gds readonly true", "gds rescale false", f"gds read {Path(gds).resolve()}"]
    for c in cells:
        lines += [f"load {c}", "select top cell", "extract path .", "extract all",
                  "ext2spice lvs", f"ext2spice -o {(outdir / (c + '.spice')).resolve()}"]
    lines.append("quit -noprompt")
    tcl = work / "extract_cells.tcl"
    tcl.write_text("\n".join(lines) + "\n")
    r = subprocess.run(magic_cmd(tcl), cwd=work, capture_output=True, text=True, timeout=600)
    (work / "extract_cells.log").write_text(r.stdout + r.stderr)
    for c in cells:
        f = outdir / f"{c}.spice"
        if not f.is_file() or f".subckt {c}" not in f.read_text():
            raise SystemExit(f"FAIL: Magic extraction of stand-in cell {c} wrote no subcircuit "
                             f"(log {work / 'extract_cells.log'})")


def main(argv=None):
    spec = load_spec()
    cs = cell_set()
    if cs == "standin":
        prepare_standin(spec)
    p = paths(spec, cs)
    miss = check_inputs(p)
    for k, v in p.items():
        print(k, v)
    if miss:
        print("FAIL: missing inputs:\n  " + "\n  ".join(miss))
        return 1
    print(f"PASS: block library inputs present (cell set {cs})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
