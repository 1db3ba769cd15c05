"""Helpers for the sign-off tests (tests/test_signoff_*.py).

Kit cells as test inputs: the place and XOR tests use sky130hs kit cells (HS_DRC_CASE; same 3.33 um height
as our template), and the extraction and LVS tests use one sky130_fd_sc_hd cell with a CDL converted from the
kit's CDL (M cards -> X cards with full sky130_fd_pr__ names), a schematic independent of our code. The DRC
tests run on the project's own cells (OUR_DRC_CASE). Every file made from a kit cell is written under
pytest's tmp folder only.
"""
from __future__ import annotations

import os
import re
import shutil
import sys
from pathlib import Path

import klayout.db as db
import yaml

from conftest import PY, ROOT, apply_patch, make_copy, run
from damage_helpers import LATCH, damaged_copy

if str(ROOT) not in sys.path:          # the tests import signoff.* parsers directly
    sys.path.insert(0, str(ROOT))


def env_path(var: str) -> Path:
    v = os.environ.get(var)
    assert v, f"environment variable {var} is not set (the test needs it; a missing input is a failure)"
    return Path(v)


def file_under(var: str, *parts: str) -> Path:
    """The file $var/<parts>; a missing file fails the test."""
    p = env_path(var).joinpath(*parts)
    assert p.is_file(), f"missing {p}"
    return p


def hs_lib() -> Path:
    return file_under("FLOW_HOME", "platforms", "sky130hs", "gds", "sky130_fd_sc_hs.gds")


def hd_gds() -> Path:
    return file_under("PDK_ROOT", "sky130A", "libs.ref", "sky130_fd_sc_hd", "gds", "sky130_fd_sc_hd.gds")


def hd_cdl() -> Path:
    return file_under("PDK_ROOT", "sky130A", "libs.ref", "sky130_fd_sc_hd", "cdl", "sky130_fd_sc_hd.cdl")


def klayout_deck() -> Path:
    return file_under("PDK_ROOT", "sky130A", "libs.tech", "klayout", "drc", "sky130A_mr.drc")


# Development stand-in for the DRC gates (sky130hs kit cells, 3.33 um high).
HS_DRC_CASE = dict(cell="sky130_fd_sc_hs__nand2_1", tap="sky130_fd_sc_hs__tapvpwrvgnd_1",
                   fill=["sky130_fd_sc_hs__fill_1", "sky130_fd_sc_hs__fill_2"])
# The project's own cells (GDS from build/gds/), which the DRC test modules use.
OUR_DRC_CASE = dict(cell="llsc__dlxz_1", tap="llsc__tap_1", fill=["llsc__fill_1", "llsc__fill_2"])
OUR_LVS_CELL = "llsc__dlxz_1"
# Development stand-in for the extraction and LVS gates (a sky130_fd_sc_hd kit cell; inputs under tmp only).
HD_CELL = "sky130_fd_sc_hd__a21oi_1"
HD_PINS = ["A1", "A2", "B1", "VGND", "VNB", "VPB", "VPWR", "Y"]


# The cut-geometry cell of the DRC gate tests: one li1 gap set against the li.3 spacing rule.
CUT_LAYER = (67, 20)        # li1
CUT_RULE = "li.3"           # li1 spacing; its value is read from the kit's KLayout deck


class DrcCells:
    """The cells a DRC gate test (tests/test_signoff_{magic,klayout}_drc.py) places: case (cell, tap and
    fill names) read from lib, the library GDS of the development stand-ins ([hs_lib()]), or, with lib
    empty, the project's own cells from build/gds/<name>.gds (a missing GDS fails)."""

    def __init__(self, case: dict, lib: list):
        self.case, self.lib = case, lib
        self.own = [case["cell"], case["tap"], *case["fill"]]

    def src_gds(self, name: str) -> Path:
        """The GDS a clean cell is read from: the library GDS (stand-ins) or build/gds/<name>.gds (ours)."""
        if self.lib:
            return self.lib[0]
        p = ROOT / "build" / "gds" / f"{name}.gds"
        assert p.is_file(), f"missing input build/gds/{name}.gds (run the cell build first: make cells)"
        return p

    def gds_dir_with(self, tmp: Path) -> Path:
        """tmp/gds holding copies of the clean cells (ours only; stand-ins come from lib)."""
        d = tmp / "gds"
        if not self.lib:
            for n in self.own:
                copy_kit_cell(self.src_gds(n), n, d / f"{n}.gds")
        return d

    def repo(self, tmp_path_factory, tag: str) -> Path:
        """A repository copy for the gate, with our cells' GDS under build/gds/ (not with stand-ins)."""
        if self.lib:
            return make_copy(tmp_path_factory.mktemp(tag) / "repo")
        for n in self.own:
            self.src_gds(n)
        return make_copy(tmp_path_factory.mktemp(tag) / "repo", with_build=tuple(f"gds/{n}.gds" for n in self.own))

    def truncated_gds_dir(self, tmp: Path) -> Path:
        """tmp/gds with the clean cells, the case's cell GDS cut to its first half."""
        c = self.case["cell"]
        g = copy_kit_cell(self.src_gds(c), c, self.gds_dir_with(tmp) / f"{c}.gds")
        data = g.read_bytes()
        g.write_bytes(data[: len(data) // 2])
        return tmp / "gds"

    def cut_cell(self, tmp: Path, gap_delta_um: float) -> tuple[str, Path]:
        """Copy of the case's cell named <cell>_cut with one li1 gap set to rule + gap_delta_um (tmp only)."""
        rule = deck_rule_value(CUT_RULE)
        c = self.case["cell"]
        name = c + "_cut"
        g = copy_kit_cell(self.src_gds(c), c, self.gds_dir_with(tmp) / f"{name}.gds", new_name=name)
        cut_spacing(g, name, CUT_LAYER, rule, round(rule + gap_delta_um, 3))
        return name, tmp / "gds"

    def bad_cell(self, tmp: Path, tmp_path_factory) -> tuple[str, Path]:
        """The one bad cell for the array tests: our latch damaged by tests/cases/dmg_spacing_cut.patch (li1 gap
        li.3 - 0.005 um), renamed <cell>_cut; with stand-ins, the kit cell cut as in cut_cell."""
        if self.lib:
            return self.cut_cell(tmp, -0.005)
        assert self.case["cell"] == LATCH, "the damaged-latch patch is made for llsc__dlxz_1"
        dmg = damaged_copy(tmp_path_factory, "dmg_spacing_cut.patch") / "build" / "gds" / f"{LATCH}.gds"
        name = LATCH + "_cut"
        copy_kit_cell(dmg, LATCH, self.gds_dir_with(tmp) / f"{name}.gds", new_name=name)
        return name, tmp / "gds"


# ---- the pairs array of the DRC gates (signoff/pairs.py, --pairs) ----
# The logic cells drawn before the three new gates; the Makefile's PAIRS names all seven.
PAIRS_CELLS = ["llsc__dlxz_1", "llsc__dlxz_4", "llsc__buf_2", "llsc__conb_1"]
PAIRS3 = ["llsc__dlxz_1", "llsc__buf_2", "llsc__conb_1"]      # a smaller list for the damaged copies
PAIRS_TAP = "llsc__tap_1"
PAST_EDGE_UM = 0.04          # how far the patch draws the tie cell's LO li1 past its right edge
PAST_EDGE_Y = (0.31, 2.0)    # the height of that li1 (the LO column, nfet drain to the p gate contact)


def pairs_args(cells: list[str], *more: str) -> list[str]:
    return ["--pairs", ",".join(cells), "--tap", PAIRS_TAP, *more]


def pairs_repo(tmp_path_factory, tag: str) -> Path:
    """A repository copy with build/gds/ of PAIRS_CELLS and the tap (a missing GDS fails)."""
    names = PAIRS_CELLS + [PAIRS_TAP]
    missing = [n for n in names if not (ROOT / "build" / "gds" / f"{n}.gds").is_file()]
    assert not missing, f"missing build/gds/<cell>.gds for {missing} (run the cell build first: make cells)"
    return make_copy(tmp_path_factory.mktemp(tag) / "repo", with_build=tuple(f"gds/{n}.gds" for n in names))


def past_edge_copy(tmp_path_factory, patch: str) -> Path:
    """The damaged copy of the patch (tests/cases/dmg_pairs_conb_past_edge.patch: llsc__conb_1 rebuilt with its LO
    li1 past its right edge), with the clean weak latch and buffer GDS copied in beside it."""
    repo = damaged_copy(tmp_path_factory, patch, cell="llsc__conb_1")
    for n in ("llsc__dlxz_1", "llsc__buf_2"):
        shutil.copy2(ROOT / "build" / "gds" / f"{n}.gds", repo / "build" / "gds" / f"{n}.gds")
    return repo


def li1_distance_from_side(gds: Path, cell: str, side: str, y0: float, y1: float) -> float:
    """The least distance (um) from the cell's left or right outline edge to its li1 within the height y0..y1."""
    ly = db.Layout()
    ly.read(str(gds))
    c = ly.cell(cell)
    w = c.dbbox_per_layer(ly.layer(81, 4)).width()
    band = db.Region(db.DBox(0, y0, w, y1).to_itype(ly.dbu))
    li = (db.Region(c.begin_shapes_rec(ly.layer(67, 20))) & band).merged()
    assert not li.is_empty(), f"{cell} has no li1 at {y0}..{y1}"
    b = li.bbox().to_dtype(ly.dbu)
    return round(b.left if side == "L" else w - b.right, 4)


def pairs_named(repo: Path, gate_dir: str, run: str) -> list[str]:
    """The segments a pairs gate named in its run folder's pairs_by_segment.txt (one line each)."""
    p = repo / "build" / "signoff" / gate_dir / run / "pairs_by_segment.txt"
    assert p.is_file(), f"the gate wrote no {p}"
    return p.read_text().splitlines()


def past_edge_named_right(named: list[str]) -> bool:
    """What the past-edge tie cell must give: every named segment holds the tie cell; its right side against the
    weak latch's left side (li1 0.175 um inside the latch: 0.135 um from the protrusion) is named in an unflipped
    and a flipped row; its right side against the latch's right side (0.275 um: 0.235 um) is named in neither:
    the segment that holds the damaged cell and passes."""
    hit = "meets llsc__conb_1.R|llsc__dlxz_1.L"
    clean = "meets llsc__conb_1.R|llsc__dlxz_1.R"
    return (bool(named) and all("llsc__conb_1" in ln.split(": ", 2)[1] for ln in named)
            and any(" unflipped " in ln and hit + ":" in ln for ln in named)
            and any(" flipped " in ln and hit + ":" in ln for ln in named)
            and not any(clean + ":" in ln for ln in named))


def pairs_past_edge_run(tmp_path_factory, module: str) -> tuple[int, str, list[str]]:
    """The DRC gate signoff.<module> --pairs on PAIRS3 with the past-edge tie cell (past_edge_copy), after checking
    that the weak latch's li1 lies within li.3 + PAST_EDGE_UM of its left side and not of its right side.
    Returns the gate's rc, its output and the segments it named (none when it passed)."""
    latch = ROOT / "build" / "gds" / "llsc__dlxz_1.gds"
    assert li1_distance_from_side(latch, "llsc__dlxz_1", "L", *PAST_EDGE_Y) < 0.17 + PAST_EDGE_UM
    assert li1_distance_from_side(latch, "llsc__dlxz_1", "R", *PAST_EDGE_Y) >= 0.17 + PAST_EDGE_UM
    repo = past_edge_copy(tmp_path_factory, "dmg_pairs_conb_past_edge.patch")
    rc, out = gate(module, pairs_args(PAIRS3, "--run-name", "past_edge"), repo)
    return rc, out, pairs_named(repo, module, "past_edge") if rc else []


def pairs_bad_latch_run(cells: DrcCells, module: str, prepo: Path, tmp_path, tmp_path_factory) -> tuple[str, int, str]:
    """The DRC gate signoff.<module> --pairs (run 'cut', in prepo) on the damaged latch of cells.bad_cell with the
    buffer (and the tap) copied beside it. Returns the damaged latch's name, the gate's rc and its output."""
    name, gdir = cells.bad_cell(tmp_path, tmp_path_factory)
    for n in ("llsc__buf_2", "llsc__tap_1"):
        (gdir / f"{n}.gds").write_bytes((ROOT / "build" / "gds" / f"{n}.gds").read_bytes())
    rc, out = gate(module, pairs_args([name, "llsc__buf_2"], "--gds-dir", str(gdir), "--run-name", "cut"), prepo)
    return name, rc, out


def pairs_missing_gds_fails(module: str, prepo: Path) -> tuple[bool, str]:
    """Whether signoff.<module> --pairs fails on a cell with no GDS (the nand2 is not in prepo), and its output."""
    rc, out = gate(module, pairs_args(["llsc__dlxz_1", "llsc__nand2_1"]), prepo)
    return failed(rc, out, "cell llsc__nand2_1: no GDS found", "llsc__nand2_1.gds missing"), out


def pairs_missing_meeting_run(tmp_path: Path, module: str, patch: str) -> tuple[int, str]:
    """signoff.<module> --pairs on PAIRS3 in a repository copy with the placer damaged by tests/cases/<patch>."""
    names = PAIRS3 + [PAIRS_TAP]
    repo = make_copy(tmp_path / "repo", with_build=tuple(f"gds/{n}.gds" for n in names))
    apply_patch(repo, patch)
    return gate(module, pairs_args(PAIRS3), repo)


def drc_args(case: dict, lib_gds: list[Path] = (), gds_dir: Path | None = None, array: str | None = None,
             cell: str | None = None, tap: str | None = None) -> list[str]:
    a = ["--cell", cell or case["cell"], "--tap", tap or case["tap"]]
    if case.get("fill"):
        a += ["--fill", *case["fill"]]
    for p in lib_gds:
        a += ["--lib-gds", str(p)]
    if gds_dir:
        a += ["--gds-dir", str(gds_dir)]
    if array:
        a += ["--array", array]
    return a


def cell_args(cell: str, cdl: Path, spec: Path, lib_gds=(), gds_dir: Path | None = None) -> list[str]:
    """Arguments of the extraction and LVS gates: the cell, its CDL, the spec, the GDS read."""
    a = ["--cell", cell, "--cdl", str(cdl), "--spec", str(spec)]
    a += [x for p in lib_gds for x in ("--lib-gds", str(p))]
    if gds_dir:
        a += ["--gds-dir", str(gds_dir)]
    return a


def gate(module: str, args: list[str], cwd: Path, timeout: int = 900, env: dict | None = None):
    """Run python -m signoff.<module> in cwd (a repository copy). Returns (rc, output)."""
    return run([PY, "-m", f"signoff.{module}", *args], cwd=cwd, timeout=timeout, env=env)


def passed(rc: int, out: str) -> bool:
    lines = [l for l in out.splitlines() if l.startswith(("PASS", "FAIL"))]
    return rc == 0 and len(lines) == 1 and lines[0].startswith("PASS")


def failed(rc: int, out: str, *why: str) -> bool:
    """Nonzero exit, no PASS line, and one FAIL line that holds every text of why: the fault the case planted
    (a FAIL on anything else, e.g. an input the case forgot, does not count). Every damage case of the sign-off
    tests passes the words that name its fault."""
    lines = out.splitlines()
    return rc != 0 and not any(l.startswith("PASS") for l in lines) and \
        any(l.startswith("FAIL") and all(w in l for w in why) for l in lines)


def copy_kit_cell(src_gds: Path, name: str, dest: Path, new_name: str | None = None) -> Path:
    """Write one kit cell (with its hierarchy) into its own GDS under dest (a tmp folder), optionally renamed."""
    src = db.Layout()
    src.read(str(src_gds))
    ly = db.Layout()
    ly.dbu = src.dbu
    top = ly.create_cell(new_name or name)
    top.copy_tree(src.cell(name))
    opt = db.SaveLayoutOptions()
    opt.write_context_info = False
    dest.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(dest), opt)
    return dest


def deck_rule_value(rule: str) -> float:
    """The number the kit's KLayout deck uses for a spacing rule, read from the deck itself."""
    text = klayout_deck().read_text()
    m = re.search(r"\.space\(\s*([0-9.]+)[^\n]*\.output\(\s*\"" + re.escape(rule) + r"\"", text)
    assert m, f"rule {rule} not found in the deck"
    return float(m.group(1))


def cut_spacing(gds: Path, cell: str, layer: tuple[int, int], rule_um: float, gap_um: float) -> tuple:
    """In the GDS copy, widen one shape toward a neighbour that sits exactly at rule_um, so the gap becomes
    gap_um. Picks the first axis-parallel facing edge pair at exactly the rule with at least 0.3 um overlap.
    Returns the edge pair used (um)."""
    ly = db.Layout()
    ly.read(str(gds))
    c = ly.cell(cell)
    li = ly.layer(*layer)
    reg = db.Region(c.begin_shapes_rec(li)).merged()
    rule = round(rule_um / ly.dbu)
    gap = round(gap_um / ly.dbu)
    for ep in reg.space_check(rule + 1).each():
        if ep.distance() != rule:
            continue
        e1, e2 = ep.first, ep.second
        if e1.dx() == 0 and e2.dx() == 0:          # vertical edges facing in x
            lo = max(min(e1.p1.y, e1.p2.y), min(e2.p1.y, e2.p2.y))
            hi = min(max(e1.p1.y, e1.p2.y), max(e2.p1.y, e2.p2.y))
            if hi - lo < round(0.3 / ly.dbu):
                continue
            step = rule - gap
            x = e1.p1.x
            box = db.Box(x, lo, x + step, hi) if e2.p1.x > x else db.Box(x - step, lo, x, hi)
        elif e1.dy() == 0 and e2.dy() == 0:        # horizontal edges facing in y
            lo = max(min(e1.p1.x, e1.p2.x), min(e2.p1.x, e2.p2.x))
            hi = min(max(e1.p1.x, e1.p2.x), max(e2.p1.x, e2.p2.x))
            if hi - lo < round(0.3 / ly.dbu):
                continue
            step = rule - gap
            y = e1.p1.y
            box = db.Box(lo, y, hi, y + step) if e2.p1.y > y else db.Box(lo, y - step, hi, y)
        else:
            continue
        if step:
            c.shapes(li).insert(box)
        opt = db.SaveLayoutOptions()
        opt.write_context_info = False
        ly.write(str(gds), opt)
        return ep.to_dtype(ly.dbu), box.to_dtype(ly.dbu)
    raise AssertionError(f"no edge pair at exactly {rule_um} um with 0.3 um overlap in {cell}")


def kit_cdl_as_x_cards(cell: str, dest: Path) -> Path:
    """Write the kit CDL subcircuit of `cell` as X cards with full sky130_fd_pr__ model names and w/l only
    (netgen cannot match the kit's short-name M cards against Magic's netlist). Stand-in input, tmp only."""
    lines: list[str] = []
    for raw in hd_cdl().read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    out, on = [], False
    for ln in lines:
        t = ln.split()
        if not t:
            continue
        if t[0].upper() == ".SUBCKT" and len(t) > 1 and t[1] == cell:
            on = True
            out.append(" ".join(t))
            continue
        if on:
            if t[0].upper() == ".ENDS":
                out.append(".ENDS")
                break
            if t[0].startswith("*"):
                continue
            assert t[0][0].upper() == "M", f"unexpected card {ln!r}"
            kv = dict(x.split("=", 1) for x in t[6:])
            assert kv.get("m", "1") == "1" and kv.get("mult", "1") == "1", f"multiplier in {ln!r}"
            out.append(f"X{t[0][1:]} {' '.join(t[1:5])} sky130_fd_pr__{t[5]} w={kv['w']} l={kv['l']}")
    assert on and out[-1] == ".ENDS", f"{cell} not found whole in the kit CDL"
    dest.parent.mkdir(parents=True, exist_ok=True)
    dest.write_text("* development stand-in: kit CDL converted to X cards (test input, not committed)\n"
                    + "\n".join(out) + "\n")
    return dest


def hd_inputs(d: Path) -> dict:
    """The HD_CELL stand-in's CDL (kit CDL as X cards) and a spec copy with its pin list, written under d."""
    return {"cdl": kit_cdl_as_x_cards(HD_CELL, d / f"{HD_CELL}.cdl"),
            "spec": spec_with_cell(d / "spec.yaml", HD_CELL, HD_PINS), "dir": d}


def spec_with_cell(dest: Path, cell: str, pins: list[str]) -> Path:
    """A copy of spec/library.yaml with one more cell entry (for kit stand-ins), under tmp."""
    spec = yaml.safe_load((ROOT / "spec" / "library.yaml").read_text())
    spec["cells"][cell] = {"role": "development stand-in (kit cell)", "pins": pins}
    dest.write_text(yaml.safe_dump(spec, sort_keys=False))
    return dest


def scale_device_param(cdl_text: str, device: str, param: str, factor: float) -> str:
    """Return the CDL text with one device's w or l multiplied by factor (5 significant decimals)."""
    pat = re.compile(rf"^({re.escape(device)}\s.*\b{param}=)([0-9.eE+-]+)", re.MULTILINE)
    m = pat.search(cdl_text)
    assert m, f"{device} {param} not found"
    new = f"{float(m.group(2)) * factor:.6g}"
    return cdl_text[:m.start(2)] + new + cdl_text[m.end(2):]


def fake_tool(bin_dir: Path, name: str, script: str) -> Path:
    """A stand-in executable on PATH (tests only) to make a tool crash or write a garbled report."""
    bin_dir.mkdir(parents=True, exist_ok=True)
    p = bin_dir / name
    p.write_text(f"#!{PY}\n" + script)
    p.chmod(0o755)
    return p


def path_with(bin_dir: Path) -> dict:
    return {"PATH": f"{bin_dir}{os.pathsep}{os.environ.get('PATH', '')}"}


# ---- deliberate-bug patches on our own cell's CDL (tests/cases/lvs_<cell>_*.patch) ----
# When a CDL's sizes change, its patches no longer apply (the tests then fail loudly in apply_patch).
# Regenerate them from the current CDL with:
#     .venv/bin/python tests/signoff_helpers.py
LVS_PATCH_DEVICE = "XN6A"      # an nfet of the output stack of llsc__dlxz_1
STRONG_LVS_CELL = "llsc__dlxz_4"
STRONG_LVS_DEVICE = "XN6AA"    # an nfet of the first output finger of llsc__dlxz_4
# the test that applies the deliberate bugs of each cell's patches
# the logic gates: the device whose W and L the copies change (the pull-down next to Y)
GATE_LVS_DEVICES = {"llsc__nand2_1": "XMNA", "llsc__a22oi_1": "XMNA1", "llsc__o21ai_1": "XMN3",
                    "llsc__inv_1": "XMN"}
# every cell whose copies only LVS runs on (tests/test_signoff_lvs_llsc.py), with its device
ALONE_LVS_DEVICES = {STRONG_LVS_CELL: STRONG_LVS_DEVICE, **GATE_LVS_DEVICES}
LVS_BUG_TEST = {OUR_LVS_CELL: "tests/test_damage_lvs_alone.py",
                **{c: "tests/test_signoff_lvs_llsc.py" for c in ALONE_LVS_DEVICES}}
LVS_PATCH_CASES = [            # (suffix, parameter or 'ports', factor, must LVS pass?)
    ("w_plus_1p1", "w", 1.011, False),
    ("w_minus_1p1", "w", 0.989, False),
    ("l_plus_1p1", "l", 1.011, False),
    ("l_minus_1p1", "l", 0.989, False),
    ("w_plus_0p5", "w", 1.005, True),
    ("l_minus_0p5", "l", 0.995, True),
    ("ports_swapped", "ports", None, False),
]


def lvs_patch_name(cell: str, suffix: str) -> str:
    return f"lvs_{cell.replace('llsc__', '')}_{suffix}.patch"


def make_lvs_patches(cell: str = OUR_LVS_CELL, device: str = LVS_PATCH_DEVICE) -> list[Path]:
    """Write tests/cases/lvs_<cell>_<suffix>.patch for every LVS_PATCH_CASES entry from the current CDL. Each
    changes the CDL only (the layout source takes its sizes from the spec). The cases past the tolerance and
    the swapped ports are deliberate test bugs (applied by tests/test_damage_lvs_alone.py); the cases inside
    the tolerance are deliberate test changes that must pass (tests/test_signoff_lvs_llsc.py). For the strong
    latch and the logic gates (ALONE_LVS_DEVICES) every case is applied by tests/test_signoff_lvs_llsc.py (LVS
    alone)."""
    import difflib
    rel = f"cells/{cell}/{cell}.cdl"
    old = (ROOT / rel).read_text()
    made = []
    for suffix, param, factor, ok in LVS_PATCH_CASES:
        if param == "ports":
            m = re.search(rf"^\.SUBCKT {re.escape(cell)} (\S+) (\S+) ", old, re.MULTILINE | re.IGNORECASE)
            assert m, f"no .SUBCKT {cell} line"
            a, b = m.group(1), m.group(2)
            new = old[:m.start(1)] + f"{b} {a}" + old[m.end(2):]
            desc = (f"ports {a} and {b} exchanged in the .SUBCKT line of {cell}'s CDL; the layout is not "
                    "changed. Netgen matches pins by name, so within the LVS gate only its port-order check "
                    "sees this; LVS must fail.")
        else:
            new = scale_device_param(old, device, param, factor)
            mo = re.search(rf"^{device}\s.*\b{param}=([0-9.eE+-]+)", old, re.MULTILINE)
            mn = re.search(rf"^{device}\s.*\b{param}=([0-9.eE+-]+)", new, re.MULTILINE)
            pct = (factor - 1) * 100
            desc = (f"device {device} of {cell}: {param.upper()} {mo.group(1)} -> {mn.group(1)} um ({pct:+.1f}%) "
                    f"in the CDL; the layout is not changed. The netgen setup's tolerance is 1% (spec "
                    f"tolerances.lvs_wl), so LVS must {'still pass' if ok else 'fail'}.")
        diff = difflib.unified_diff(old.splitlines(keepends=True), new.splitlines(keepends=True),
                                    fromfile=f"a/{rel}", tofile=f"b/{rel}")
        head = ("Deliberate test change that must pass (tests/test_signoff_lvs_llsc.py)" if ok else
                f"Deliberate test bug ({LVS_BUG_TEST[cell]})")
        p = ROOT / "tests" / "cases" / lvs_patch_name(cell, suffix)
        p.write_text(f"# {head}: {desc}\n"
                     "# Applied by the test to a copy of the repository, never to the project itself.\n"
                     + "".join(diff))
        made.append(p)
    return made


if __name__ == "__main__":
    for c, d in ((OUR_LVS_CELL, LVS_PATCH_DEVICE), *ALONE_LVS_DEVICES.items()):
        for p in make_lvs_patches(c, d):
            print(p)
