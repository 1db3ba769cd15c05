"""Gate: each committed cell Verilog against the cell's Liberty (typical corner), read independently of the
writer (views/verilog.py): this file has its own specify-line reader and its own table look-up.

Checks per cell (cells/<cell>/<cell>.v against cells/<cell>/<cell>__<typical>.lib):
- the module's port list, read with and without USE_POWER_PINS, is the spec's pin order (with the supplies
  left out in the second case);
- every line of the specify block is one of the forms the writer uses; any other line fails;
- every number equals the Liberty table entry at the delay point (spec views.verilog_delay_point, else the
  middle entries of characterisation.input_slews_ns and loads_pf), compared as numbers, exactly;
- the polarity of each path matches the arc's timing_sense; each Liberty arc appears in the specify block
  and each path or check comes from a Liberty arc;
- iverilog compiles the file with -gspecify, with and without -DUSE_POWER_PINS; the only warnings allowed
  are its "Timing checks are not supported" notes.
A cell with no signal pins needs no Liberty; its specify block must be absent.

Usage: python -m views.verilog_gate CELL...
"""
from __future__ import annotations

import argparse
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

from signoff.common import cell_loads_pf
from views import liberty as LB
from views.common import (ROOT, SUPPLY_USE, ViewError, cell_spec, exit_with, lib_path, load_spec,
                          typical_corner, verilog_path)

NUM = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"
RE_COMB = re.compile(rf"^\((\w+) ([+-]?)=> (\w+)\) = \({NUM}, {NUM}\);$")
RE_EDGE = re.compile(rf"^\((posedge|negedge) (\w+) => \((\w+) ([+-]?): (\w+)\)\) = \({NUM}, {NUM}\);$")
RE_TRI = re.compile(rf"^\((\w+) => (\w+)\) = \({NUM}, {NUM}, {NUM}, {NUM}, {NUM}, {NUM}\);$")
RE_SH = re.compile(rf"^\$setuphold \((posedge|negedge) (\w+), (posedge|negedge) (\w+), {NUM}, {NUM}\);$")
RE_W = re.compile(rf"^\$width \((posedge|negedge) (\w+), {NUM}\);$")
ALLOWED_IVERILOG_WARNING = "Timing checks are not supported"


def delay_point(spec, cell=None):
    v = (spec.get("views") or {}).get("verilog_delay_point")
    if v:
        return float(v["input_slew_ns"]), float(v["load_pf"])
    ch = spec["characterisation"]
    # the cell's own load index (spec characterisation.cell_loads_pf) when the spec gives one
    s, c = list(ch["input_slews_ns"]), list(cell_loads_pf(spec, cell, ViewError) if cell else ch["loads_pf"])
    return float(s[len(s) // 2]), float(c[len(c) // 2])


def _entry(tbl: LB.Group, tmpls: dict, slew: float, load: float) -> float:
    """Table entry at the point, found by this checker's own index search."""
    t = LB.read_table(tbl, tmpls)
    if t["shape"] == ():
        return t["values"][0][0]
    tm = tmpls[tbl.name]
    sel = []
    for n in (1, 2):
        key = f"index_{n}"
        if key not in t:
            continue
        var = tm.get(f"variable_{n}")
        x = load if var == "total_output_net_capacitance" else slew
        k = min(range(len(t[key])), key=lambda i: abs(t[key][i] - x))
        if abs(t[key][k] - x) > 1e-9 * max(1.0, abs(x)):
            raise ViewError(f"Liberty line {tbl.line}: {key} {t[key]} lacks {x:g}")
        sel.append(k)
    return t["values"][0][sel[0]] if len(sel) == 1 else t["values"][sel[0]][sel[1]]


def _ports(text: str, power: bool) -> list[str]:
    m = re.search(r"module\s+\w+\s*\((.*?)\);", text, re.S)
    if not m:
        raise ViewError("no module port list")
    keep, lines = True, []
    for ln in m.group(1).splitlines():
        s = ln.strip()
        if s == "`ifdef USE_POWER_PINS":
            keep = power
        elif s == "`else":
            keep = not keep
        elif s == "`endif":
            keep = True
        elif keep:
            lines.append(s)
    return [p.strip() for p in " ".join(lines).split(",") if p.strip()]


def check_cell(cell: str, spec: dict, root: Path, vfile: Path | None = None,
               lfile: Path | None = None) -> tuple[list[str], int]:
    """(failures, number of figures compared)."""
    cs = cell_spec(spec, cell)
    vfile = Path(vfile) if vfile else verilog_path(root, cell)
    if not vfile.is_file():
        raise ViewError(f"Verilog file missing: {vfile}")
    text = vfile.read_text()
    fails = []
    pins = [str(p) for p in cs["pins"]]
    if _ports(text, True) != pins:
        fails.append(f"ports with USE_POWER_PINS {_ports(text, True)} differ from the spec's {pins}")
    nopower = [p for p in pins if p not in SUPPLY_USE]
    if _ports(text, False) != nopower:
        fails.append(f"ports without USE_POWER_PINS {_ports(text, False)} differ from {nopower}")
    m = re.search(r"^\s*specify\s*$(.*?)^\s*endspecify\s*$", text, re.S | re.M)
    lines = [ln.strip() for ln in m.group(1).splitlines() if ln.strip()] if m else []
    has_logic = bool(cs["inputs"] or cs["outputs"])
    if not has_logic:
        if lines:
            fails.append("a cell without signal pins has a specify block")
        return fails + _iverilog(vfile), 0
    lfile = Path(lfile) if lfile else lib_path(root, cell, typical_corner(spec))
    try:
        lib = LB.read(lfile)
        cg = lib.group("cell", cell)
    except LB.LibertyError as e:
        raise ViewError(str(e))
    if lib.get("time_unit") != "1ns":
        raise ViewError(f"{lfile}: time_unit {lib.get('time_unit')!r}, expected \"1ns\"")
    tmpls = LB.templates(lib)
    slew, load = delay_point(spec, cell)
    arcs = {}
    for pg in cg.groups("pin"):
        for t in pg.groups("timing"):
            key = (pg.name, t.get("related_pin"), t.get("timing_type", "combinational"))
            if key in arcs:
                raise ViewError(f"{lfile}: two {key[2]} arcs {key[1]} -> {key[0]}")
            arcs[key] = t
    used = set()
    n = 0

    def val(key, table):
        t = arcs.get(key)
        if t is None:
            raise KeyError(key)
        used.add(key)
        g = t.groups(table)
        if len(g) != 1:
            raise ViewError(f"{lfile}: arc {key} has {len(g)} {table} tables")
        return _entry(g[0], tmpls, slew, load)

    def cmp(line, got, want):
        nonlocal n
        for (what, g), w in zip(got, want):
            n += 1
            if float(g) != w:
                fails.append(f"{line!r}: {what} is {g}, the Liberty says {w:g}")

    sense_op = {"positive_unate": "+", "negative_unate": "-", "non_unate": ""}
    for ln in lines:
        try:
            if mm := RE_COMB.match(ln):
                a, pol, o, r, f = mm.groups()
                key = (o, a, "combinational")
                cmp(ln, [("rise", r), ("fall", f)], [val(key, "cell_rise"), val(key, "cell_fall")])
                if sense_op.get(arcs[key].get("timing_sense")) != pol:
                    fails.append(f"{ln!r}: polarity '{pol}' against timing_sense {arcs[key].get('timing_sense')}")
            elif mm := RE_EDGE.match(ln):
                edge, c, o, pol, _d, r, f = mm.groups()
                key = (o, c, "rising_edge" if edge == "posedge" else "falling_edge")
                cmp(ln, [("rise", r), ("fall", f)], [val(key, "cell_rise"), val(key, "cell_fall")])
            elif mm := RE_TRI.match(ln):
                e, o, *six = mm.groups()
                en, dis = (o, e, "three_state_enable"), (o, e, "three_state_disable")
                want = [val(en, "cell_rise"), val(en, "cell_fall"), val(dis, "cell_rise"),
                        val(en, "cell_rise"), val(dis, "cell_fall"), val(en, "cell_fall")]
                cmp(ln, list(zip(("t01", "t10", "t0z", "tz1", "t1z", "tz0"), six)), want)
            elif mm := RE_SH.match(ln):
                redge, c, dedge, d, s, h = mm.groups()
                suffix = "rising" if redge == "posedge" else "falling"
                tbl = "rise_constraint" if dedge == "posedge" else "fall_constraint"
                cmp(ln, [("setup", s), ("hold", h)],
                    [val((d, c, f"setup_{suffix}"), tbl), val((d, c, f"hold_{suffix}"), tbl)])
            elif mm := RE_W.match(ln):
                edge, c, w = mm.groups()
                key = next((k for k in arcs if k[1] == c and k[2] == "min_pulse_width"), None)
                if key is None:
                    raise KeyError((c, "min_pulse_width"))
                cmp(ln, [("width", w)], [val(key, "rise_constraint" if edge == "posedge" else "fall_constraint")])
            else:
                fails.append(f"specify line not understood: {ln!r}")
        except KeyError as e:
            fails.append(f"{ln!r}: no Liberty arc {e.args[0]}")
    for key in sorted(set(arcs) - used):
        fails.append(f"Liberty arc {key[1]} -> {key[0]} ({key[2]}) has no specify entry")
    return fails + _iverilog(vfile), n


def _iverilog(vfile: Path) -> list[str]:
    iv = shutil.which("iverilog")
    if not iv:
        raise ViewError("iverilog not on PATH")
    fails = []
    with tempfile.TemporaryDirectory() as td:
        for defs in ([], ["-DUSE_POWER_PINS"]):
            try:
                r = subprocess.run([iv, "-gspecify", *defs, "-o", str(Path(td) / "a.out"), str(vfile)],
                                   capture_output=True, text=True, timeout=120)
            except subprocess.TimeoutExpired:
                fails.append(f"iverilog {' '.join(defs)} timed out")
                continue
            out = r.stdout + r.stderr
            if r.returncode != 0:
                fails.append(f"iverilog {' '.join(defs)} failed: {out.strip()[:300]}")
            for ln in out.splitlines():
                if ln.strip() and ALLOWED_IVERILOG_WARNING not in ln:
                    fails.append(f"iverilog {' '.join(defs)}: {ln.strip()}")
    return fails


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="Committed Verilog against the Liberty")
    ap.add_argument("cells", nargs="+")
    ap.add_argument("--spec")
    ap.add_argument("--root", default=str(ROOT))
    a = ap.parse_args(argv)
    root = Path(a.root)
    try:
        spec = load_spec(root, a.spec)
    except ViewError as e:
        print(f"FAIL verilog-gate: {e}")
        return 1
    bad, total = [], 0
    for cell in a.cells:
        try:
            fails, n = check_cell(cell, spec, root)
        except ViewError as e:
            fails, n = [f"could not check: {e}"], 0
        except Exception as e:  # a crash is a failure
            fails, n = [f"crashed: {type(e).__name__}: {e}"], 0
        total += n
        if fails:
            bad.append(cell)
            for f in fails[:20]:
                print(f"  {cell}: {f}")
        else:
            what = f"{n} specify figures equal the Liberty's" if n else "no specify figure"
            print(f"  {cell}: {what}; ports as spec; iverilog compiles it")
    if bad:
        print(f"FAIL verilog-gate: {len(bad)} of {len(a.cells)} cells failed: {' '.join(bad)}")
        return 1
    print(f"PASS verilog-gate: {len(a.cells)} cells, {total} figures")
    return 0


if __name__ == "__main__":
    exit_with(main())
