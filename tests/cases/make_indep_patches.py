"""Writes the deliberate-bug patches tests/cases/indep_*.patch of the re-simulation gate (char/indep/resim.py)
from the committed Liberty of our latch, cells/llsc__dlxz_1/llsc__dlxz_1__tt.lib.

Each patch damages that file in one way that tests/test_indep_resim.py applies to a copy of the repository;
the gate must fail on each. The edits are found by reading the file (the D->Z arc: pin Z, related_pin D,
timing_type combinational; the leakage_power groups), so a new characterisation only needs this script re-run:

    .venv/bin/python tests/cases/make_indep_patches.py            # rewrite the patches
    .venv/bin/python tests/cases/make_indep_patches.py --check    # exit 1 if a written patch is not current

Patches are unified diffs made with `diff -u` (labels a/<path>, b/<path>), applied with `patch -p1`.
"""
from __future__ import annotations

import argparse
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from char.indep import libread  # noqa: E402

CASES = ROOT / "tests" / "cases"
LIB = "cells/llsc__dlxz_1/llsc__dlxz_1__tt.lib"
CELL = "llsc__dlxz_1"


def d_arc(lib):
    cell = [c for c in lib.sub("cell") if c.arg == CELL][0]
    z = [p for p in cell.sub("pin") if p.arg == "Z"][0]
    arcs = [t for t in z.sub("timing") if t.attr("related_pin") == "D"
            and t.attr("timing_type", "combinational") == "combinational"]
    if len(arcs) != 1:
        raise SystemExit(f"{LIB}: {len(arcs)} D->Z combinational arcs, expected 1")
    return cell, arcs[0]


def attr_line(g, name):
    hits = [a for a in g.attrs if a.name == name]
    if len(hits) != 1:
        raise SystemExit(f"{LIB}: {len(hits)} attributes {name} in the group of line {g.line}")
    return hits[0].line


def edit_sense(lines, lib):
    _, arc = d_arc(lib)
    k = attr_line(arc, "timing_sense") - 1
    assert "positive_unate" in lines[k], lines[k]
    lines[k] = lines[k].replace("positive_unate", "negative_unate")
    return ("the D->Z arc of Z (related_pin D, combinational) says timing_sense negative_unate instead of "
            "positive_unate")


def edit_swap(lines, lib):
    _, arc = d_arc(lib)
    r = [g for g in arc.groups if g.name == "cell_rise"]
    f = [g for g in arc.groups if g.name == "cell_fall"]
    assert len(r) == 1 and len(f) == 1
    a, b = r[0].line - 1, f[0].line - 1
    assert lines[a].lstrip().startswith("cell_rise") and lines[b].lstrip().startswith("cell_fall")
    lines[a] = lines[a].replace("cell_rise", "cell_fall", 1)
    lines[b] = lines[b].replace("cell_fall", "cell_rise", 1)
    return "the D->Z arc's cell_rise and cell_fall tables have swapped names (each edge carries the other's delays)"


def _leak(lib):
    cell, _ = d_arc(lib)
    groups = cell.sub("leakage_power")
    vals = [(float(g.attr("value")), g) for g in groups]
    lo = min(vals, key=lambda v: v[0])
    hi = max(vals, key=lambda v: v[0])
    if lo[0] == hi[0]:
        raise SystemExit(f"{LIB}: every leakage state has the same value")
    return cell, lo, hi


def edit_leak_min_for_max(lines, lib):
    _, lo, hi = _leak(lib)
    k = attr_line(lo[1], "value") - 1
    old = lo[1].attr("value")
    assert old in lines[k]
    lines[k] = lines[k].replace(old, hi[1].attr("value"))
    return (f"the leakage_power state with the least value (when {lo[1].attr('when')}, {old}) carries the "
            f"greatest over the states ({hi[1].attr('value')}, when {hi[1].attr('when')})")


def edit_cell_leak_max(lines, lib):
    cell, lo, hi = _leak(lib)
    k = attr_line(cell, "cell_leakage_power") - 1
    old = cell.attr("cell_leakage_power")
    assert old in lines[k]
    lines[k] = lines[k].replace(old, hi[1].attr("value"))
    return (f"cell_leakage_power (the mean over the leakage states, {old}) carries the greatest over the "
            f"states ({hi[1].attr('value')})")


def edit_constraint_corner(lines, lib):
    """One corner entry of one table: the setup_falling rise_constraint of D against GATE at its last row and
    column (largest GATE and D transitions), raised by 20%. Only that entry changes."""
    cell, _ = d_arc(lib)
    d = [p for p in cell.sub("pin") if p.arg == "D"][0]
    tgs = [t for t in d.sub("timing") if t.attr("related_pin") == "GATE" and t.attr("timing_type") == "setup_falling"]
    if len(tgs) != 1:
        raise SystemExit(f"{LIB}: {len(tgs)} setup_falling groups of D against GATE, expected 1")
    tab = [g for g in tgs[0].groups if g.name == "rise_constraint"][0]
    i1, i2, rows = libread.table(tab)
    r, c = len(rows) - 1, len(rows[-1]) - 1
    k = attr_line(tab, "values") - 1 + r
    q = lines[k].index('"')
    inner, tail = lines[k][q + 1:].split('"', 1)
    nums = [x.strip() for x in inner.split(",")]
    old = nums[c]
    nums[c] = f"{float(old) * 1.2:.6g}"
    lines[k] = lines[k][:q + 1] + ", ".join(nums) + '"' + tail
    return (f"the setup_falling rise_constraint table of pin D (related_pin GATE) has its corner entry at the "
            f"largest GATE and D transitions (row {r}, column {c}) raised by 20%, {old} -> {nums[c]} ns; "
            f"every other entry is unchanged")


def edit_truncated(lines, lib):
    total = len(lines)
    n = total // 2
    del lines[n:]
    return f"the file is cut after its line {n} of {total}"


PATCHES = {
    "indep_resim_sense_flipped.patch": edit_sense,
    "indep_resim_rise_fall_swapped.patch": edit_swap,
    "indep_resim_leak_min_for_max.patch": edit_leak_min_for_max,
    "indep_resim_cell_leak_max.patch": edit_cell_leak_max,
    "indep_resim_truncated.patch": edit_truncated,
    "indep_resim_constraint_corner.patch": edit_constraint_corner,
}


def make(name: str) -> str:
    text = (ROOT / LIB).read_text()
    lib = libread.parse_text(text)
    lines = text.splitlines(keepends=True)
    what = PATCHES[name](lines, lib)
    with tempfile.TemporaryDirectory() as tmp:
        a = Path(tmp) / "a" / LIB
        b = Path(tmp) / "b" / LIB
        a.parent.mkdir(parents=True)
        b.parent.mkdir(parents=True)
        a.write_text(text)
        b.write_text("".join(lines))
        r = subprocess.run(["diff", "-u", f"a/{LIB}", f"b/{LIB}"], cwd=tmp, capture_output=True, text=True)
        if r.returncode != 1:
            raise SystemExit(f"diff for {name} gave exit {r.returncode}: {r.stderr}")
        body = "\n".join(l if not l.startswith(("--- ", "+++ ")) else l.split("\t")[0]
                         for l in r.stdout.splitlines()) + "\n"
    head = (f"# Deliberate test bug (tests/test_indep_resim.py): in the committed tt Liberty of {CELL}, {what}.\n"
            f"# The re-simulation gate (char.indep.resim) must fail on it. Applied by the test to a copy of the\n"
            f"# repository, never to the project itself. Made by tests/cases/make_indep_patches.py from the current\n"
            f"# file (re-run it after a new characterisation).\n")
    return head + body


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--check", action="store_true", help="exit 1 if a written patch differs from a fresh one")
    a = ap.parse_args(argv)
    stale = []
    for name in PATCHES:
        new = make(name)
        p = CASES / name
        if a.check:
            if not p.is_file() or p.read_text() != new:
                stale.append(name)
        else:
            p.write_text(new)
            print(f"wrote {p.relative_to(ROOT)}")
    if stale:
        print("not current: " + ", ".join(stale))
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
