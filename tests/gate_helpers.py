"""Helpers for the logic gates' tests (tests/test_gates_cdl.py, tests/test_gates_layout_corners.py).

The gates are the cells of spec devices.gate_widths that have a layout source (cells/<cell>/<cell>.py). Their
CDL schematics state w and l literally; cdl_faults() holds them to the spec: every device line of the cell's
subcircuit must read (instance, drain, gate, source, bulk, model, w=, l=), its model must be the spec's
devices.nfet or devices.pfet, its w and l the spec's (nfet: devices.gate_widths.<cell>.nfet at
devices.gates.l_nfet; pfet: .pfet at l_pfet), and each input of the spec's cells.<cell>.inputs must gate
exactly one nfet and one pfet, with as many nfets and pfets as inputs (the gates are static CMOS of drive 1),
so a removed or an added device fails too.
sized_copy() makes a repository copy whose spec and CDL hold other sizes (the layout corners).
"""
from __future__ import annotations

import re
from pathlib import Path

import yaml

from conftest import PY, ROOT, make_copy, run

SPEC = yaml.safe_load((ROOT / "spec" / "library.yaml").read_text())
GATES = [c for c in SPEC["devices"]["gate_widths"] if (ROOT / "cells" / c / f"{c}.py").is_file()]
KINDS = ("nfet", "pfet")
DEVICE = re.compile(r"^([XM]\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+w=(\S+)\s+l=(\S+)\s*$", re.I)
FRAME = ("llsc__tap_1", "llsc__fill_1", "llsc__fill_2")


def cdl_path(root: Path, cell: str) -> Path:
    return root / "cells" / cell / f"{cell}.cdl"


def _logical_lines(text: str) -> list[tuple[int, str]]:
    """(line number, text) of each line that is not blank or a comment, '+' continuations joined."""
    out = []
    for n, raw in enumerate(text.splitlines(), 1):
        s = raw.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+") and out:
            out[-1] = (out[-1][0], out[-1][1] + " " + s[1:].strip())
            continue
        out.append((n, s))
    return out


def cdl_devices(text: str, cell: str) -> list[tuple]:
    """(instance, gate node, model, w, l) of every device of subcircuit `cell`. ValueError on a missing
    subcircuit, one with no device, or a line in it that does not read as a device with w= and l=."""
    out, inside, seen = [], False, False
    for n, line in _logical_lines(text):
        tok = line.split()
        low = tok[0].lower()
        if low == ".subckt":
            inside = len(tok) > 1 and tok[1] == cell
            seen = seen or inside
            continue
        if low == ".ends":
            inside = False
            continue
        if not inside:
            continue
        m = DEVICE.match(line)
        try:
            if not m:
                raise ValueError
            out.append((m.group(1), m.group(3), m.group(6), float(m.group(7)), float(m.group(8))))
        except ValueError:
            raise ValueError(f"line {n} of the CDL does not read as a device with w= and l=: {line!r}") from None
    if not seen:
        raise ValueError(f"no .SUBCKT {cell} in the CDL")
    if not out:
        raise ValueError(f".SUBCKT {cell} holds no device")
    return out


def spec_sizes(spec: dict, cell: str) -> dict:
    """{model: (kind, w, l)} from the spec; KeyError/TypeError/ValueError when a key is missing."""
    d = spec["devices"]
    return {d[k]: (k, float(d["gate_widths"][cell][k]), float(d["gates"][f"l_{k}"])) for k in KINDS}


def cdl_faults(text: str, spec: dict, cell: str) -> list[str]:
    """Every difference between the CDL text's devices of `cell` and the spec (empty when they agree)."""
    try:
        want = spec_sizes(spec, cell)
        inputs = [str(p) for p in spec["cells"][cell]["inputs"]]
    except (KeyError, TypeError, ValueError) as e:
        return [f"spec lacks the sizes or inputs of {cell}: {e!r}"]
    try:
        devs = cdl_devices(text, cell)
    except ValueError as e:
        return [str(e)]
    faults = []
    gated = {(p, k): 0 for p in inputs for k in KINDS}
    for inst, g, model, w, l in devs:
        if model not in want:
            faults.append(f"{inst}: model {model} is neither spec devices.nfet nor devices.pfet")
            continue
        kind, ws, ls = want[model]
        if abs(w - ws) > 1e-9:
            faults.append(f"{inst}: {kind} w={w:g} but spec {ws:g}")
        if abs(l - ls) > 1e-9:
            faults.append(f"{inst}: {kind} l={l:g} but spec {ls:g}")
        if (g, kind) in gated:
            gated[(g, kind)] += 1
    for (p, kind), n in gated.items():
        if n != 1:
            faults.append(f"input {p} gates {n} {kind}s, expected 1")
    for kind in KINDS:
        n = sum(1 for d in devs if d[2] == spec["devices"][kind])
        if n != len(inputs):
            faults.append(f"{n} {kind}s, expected {len(inputs)} (one per input)")
    return faults


def cell_faults(root: Path, spec: dict, cell: str) -> list[str]:
    """Faults of cells/<cell>/<cell>.cdl under root against the spec; a missing file is one."""
    p = cdl_path(root, cell)
    if not p.is_file():
        return [f"CDL missing: {p}"]
    return cdl_faults(p.read_text(), spec, cell)


def sized_copy(dest: Path, cell: str, ln: float, lp: float, wn: float, wp: float) -> Path:
    """A repository copy whose spec holds the lengths (devices.gates) and the cell's widths
    (devices.gate_widths.<cell>) given, with the cell's CDL rewritten to them and the tap and fills built."""
    repo = make_copy(dest)
    y = repo / "spec" / "library.yaml"
    text = y.read_text()
    new, n1 = re.subn(r"^(  gates: )\{[^}]*\}", rf"\1{{l_nfet: {ln}, l_pfet: {lp}}}", text, count=1, flags=re.M)
    new, n2 = re.subn(rf"^(    {cell}: )\{{[^}}]*\}}", rf"\1{{nfet: {wn}, pfet: {wp}}}", new, count=1, flags=re.M)
    assert n1 == n2 == 1, f"spec devices.gates or devices.gate_widths.{cell} line not found"
    y.write_text(new)
    spec = yaml.safe_load(new)
    cdl = cdl_path(repo, cell)
    t = cdl.read_text()
    for kind, w, l in (("nfet", wn, ln), ("pfet", wp, lp)):
        t, k = re.subn(rf"( {re.escape(spec['devices'][kind])}) w=\S+ l=\S+", rf"\1 w={w} l={l}", t)
        assert k >= 1, f"no {kind} line in the CDL of {cell}"
    cdl.write_text(t)
    assert cdl_faults(t, spec, cell) == [], "the rewritten CDL does not match the rewritten spec"
    rc, out = run([PY, "-m", "tech.build", *FRAME], cwd=repo, timeout=600)
    assert rc == 0, out
    return repo
