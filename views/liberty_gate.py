"""Gate i: each committed Liberty file against the one regenerated from the same sources.

Structure must be identical: the same groups (matched by type, name and, for timing / internal_power /
leakage_power groups, by related_pin, related_pg_pin, timing_type, timing_sense and when), the same
attributes, the same non-numeric values (when conditions, functions, units, names), and the same table
indices (index_1/2/3 equal as numbers) and table shapes. A group or attribute missing on either side fails.

Numbers must agree within spec tolerances.liberty_regen {rel, abs_ns}. The reference is the regenerated value
r; the committed value c passes when
    time quantities:     |c - r| <= max(rel * |r|, abs)   with abs = abs_ns in the library's time_unit
    non-time tables:     |c - r| <= max(rel * |r|, rel * F) with F = max |x| over that regenerated table
                         (power tables cross zero; a 1% of full-scale floor keeps their near-zero entries
                         from failing on the last digits while a halved or doubled entry still fails)
    non-time scalars:    |c - r| <= rel * |r|                (capacitance, leakage, area, voltages, ...)
Time quantities: the values of cell_rise, cell_fall, rise_transition, fall_transition, rise_constraint,
fall_constraint, retaining_rise/fall, and the attributes max_transition, min_transition,
default_max_transition, min_pulse_width_high/low, min_period.

The gate prints, per file pair, the number of figures compared and the worst figure as the largest ratio
|c - r| / allowed (a ratio above 1 fails).

Usage: python -m views.liberty_gate CELL... [--regen-dir DIR] [--corners tt ss ...]
         committed cells/<cell>/<cell>__<corner>.lib, regenerated DIR/<cell>/<cell>__<corner>.lib
         (DIR defaults to build/char); corners default to spec corners.liberty_corners
       python -m views.liberty_gate --committed A.lib --regen B.lib
"""
from __future__ import annotations

import argparse
from pathlib import Path

from views import liberty as LB
from views.common import ROOT, ViewError, exit_with, lib_path, liberty_corners, load_spec

REGEN_DIR = Path("build") / "char"
TIME_TABLES = {"cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_constraint",
               "fall_constraint", "retaining_rise", "retaining_fall"}
TIME_ATTRS = {"max_transition", "min_transition", "default_max_transition", "min_pulse_width_high",
              "min_pulse_width_low", "min_period"}
INDEX_ATTRS = {"index_1", "index_2", "index_3"}
KEY_ATTRS = ("related_pin", "related_pg_pin", "timing_type", "timing_sense", "when")
TIME_UNITS_NS = {"1ns": 1.0, "100ps": 0.1, "10ps": 0.01, "1ps": 0.001}


def tolerances(spec: dict) -> tuple[float, float]:
    t = (spec.get("tolerances") or {}).get("liberty_regen")
    if not t or "rel" not in t or "abs_ns" not in t:
        raise ViewError("spec tolerances.liberty_regen {rel, abs_ns} missing")
    return float(t["rel"]), float(t["abs_ns"])


def full_scale(values: list) -> float:
    """Largest magnitude in a (nested) list of numbers."""
    m = 0.0
    for v in values:
        m = max(m, full_scale(v) if isinstance(v, list) else abs(v))
    return m


def allowed(r: float, rel: float, abs_: float, fs: float | None, is_time: bool) -> float:
    """Largest |c - r| that passes for one figure (see the module text)."""
    if is_time:
        return max(rel * abs(r), abs_)
    if fs is not None:
        return max(rel * abs(r), rel * fs)
    return rel * abs(r)


class _Cmp:
    def __init__(self, rel, abs_lib):
        self.rel, self.abs = rel, abs_lib
        self.fails: list[str] = []
        self.count = 0
        self.worst = (0.0, "")

    def fail(self, path, msg):
        self.fails.append(f"{path}: {msg}")

    def number(self, path, c, r, fs, is_time):
        self.count += 1
        lim = allowed(r, self.rel, self.abs, fs, is_time)
        d = abs(c - r)
        ratio = (d / lim) if lim > 0 else (0.0 if d == 0 else float("inf"))
        if ratio > self.worst[0] or not self.worst[1]:
            self.worst = (ratio, f"{path}: committed {c:g}, regenerated {r:g}")
        if d > lim:
            self.fail(path, f"committed {c:g}, regenerated {r:g}: off by {d:.3g}, allowed {lim:.3g}")


def _key(g: LB.Group) -> tuple:
    return (g.type, tuple(a.text for a in g.args)) + tuple(g.get(k, "") or "" for k in KEY_ATTRS
                                                              if g.attr(k) is not None)


def _label(g: LB.Group) -> str:
    s = f"{g.type}({', '.join(a.text for a in g.args)})"
    extra = [f"{k}={g.get(k)}" for k in KEY_ATTRS if g.attr(k) is not None]
    return s + (f"[{' '.join(extra)}]" if extra else "")


def _children(g: LB.Group):
    """(groups by key, attrs by key) with an occurrence number for repeated keys."""
    gs, ats = {}, {}
    seen: dict = {}
    for it in g.items:
        if isinstance(it, LB.Group):
            k = _key(it)
            n = seen.get(("g",) + k, 0)
            seen[("g",) + k] = n + 1
            gs[k + (n,)] = it
        else:
            n = seen.get(("a", it.name), 0)
            seen[("a", it.name)] = n + 1
            ats[(it.name, n)] = it
    return gs, ats


def _is_table(g: LB.Group) -> bool:
    return g.attr("values") is not None


def compare_groups(c: LB.Group, r: LB.Group, cmp: _Cmp, path: str):
    cg, ca = _children(c)
    rg, ra = _children(r)
    for k in sorted(set(ca) | set(ra), key=str):
        if k not in ca:
            cmp.fail(path, f"attribute {k[0]} missing in the committed file")
            continue
        if k not in ra:
            cmp.fail(path, f"attribute {k[0]} missing in the regenerated file")
            continue
        _compare_attr(ca[k], ra[k], cmp, path, k[1], table=(_is_table(c) and _is_table(r)), group=r)
    for k in sorted(set(cg) | set(rg), key=str):
        if k not in cg:
            cmp.fail(path, f"group {_label(rg[k])} missing in the committed file")
            continue
        if k not in rg:
            cmp.fail(path, f"group {_label(cg[k])} missing in the regenerated file")
            continue
        compare_groups(cg[k], rg[k], cmp, f"{path}/{_label(rg[k])}")


def _compare_attr(a: LB.Attr, b: LB.Attr, cmp: _Cmp, path: str, occ: int, table: bool, group: LB.Group):
    """occ: 0 for the first attribute of this name in its group, 1 for the second, ..."""
    p = f"{path}/{a.name}" + (f"#{occ}" if occ else "")
    if a.complex != b.complex or len(a.values) != len(b.values):
        cmp.fail(p, f"form differs: {LB.dumps(a).strip()} against {LB.dumps(b).strip()}")
        return
    if table and a.name == "values":
        try:
            cv = [LB.numbers(v) for v in a.values]
            rv = [LB.numbers(v) for v in b.values]
        except LB.LibertyError as e:
            cmp.fail(p, f"table values do not read: {e}")
            return
        if [len(x) for x in cv] != [len(x) for x in rv]:
            cmp.fail(p, f"table shape differs: {[len(x) for x in cv]} against {[len(x) for x in rv]}")
            return
        is_time = group.type in TIME_TABLES
        fs = None if is_time else full_scale(rv)
        for i, (crow, rrow) in enumerate(zip(cv, rv)):
            for j, (x, y) in enumerate(zip(crow, rrow)):
                cmp.number(f"{p}[{i}][{j}]", x, y, fs, is_time)
        return
    for k, (x, y) in enumerate(zip(a.values, b.values)):
        pk = p if len(a.values) == 1 else f"{p}[{k}]"
        xnum = _nums(x)
        ynum = _nums(y)
        if xnum is None or ynum is None:
            if x != y:
                cmp.fail(pk, f"{x} against {y}")
            continue
        if len(xnum) != len(ynum) or x.quoted != y.quoted:
            cmp.fail(pk, f"{x} against {y}")
            continue
        if a.name in INDEX_ATTRS:
            if xnum != ynum:
                cmp.fail(pk, f"table index differs: {x} against {y}")
            continue
        is_time = a.name in TIME_ATTRS
        for j, (u, v) in enumerate(zip(xnum, ynum)):
            cmp.number(pk if len(xnum) == 1 else f"{pk}[{j}]", u, v, None, is_time)


def _nums(v: LB.Value):
    try:
        return LB.numbers(v)
    except LB.LibertyError:
        return None


def compare_files(committed: Path, regen: Path, spec: dict) -> _Cmp:
    rel, abs_ns = tolerances(spec)
    try:
        c = LB.read(committed)
        r = LB.read(regen)
    except LB.LibertyError as e:
        raise ViewError(str(e))
    tu_c, tu_r = c.get("time_unit"), r.get("time_unit")
    if tu_c != tu_r:
        raise ViewError(f"time_unit {tu_c!r} (committed) against {tu_r!r} (regenerated)")
    if tu_c not in TIME_UNITS_NS:
        raise ViewError(f"time_unit {tu_c!r} is not one of {sorted(TIME_UNITS_NS)}")
    cmp = _Cmp(rel, abs_ns / TIME_UNITS_NS[tu_c])
    if _label(c) != _label(r):
        cmp.fail("library", f"{_label(c)} against {_label(r)}")
    compare_groups(c, r, cmp, _label(r))
    if cmp.count == 0:
        cmp.fail("library", "no number was compared")
    return cmp


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="Committed Liberty against regenerated (gate i)")
    ap.add_argument("cells", nargs="*")
    ap.add_argument("--regen-dir", help=f"default {REGEN_DIR}/ under the repository")
    ap.add_argument("--corners", nargs="+")
    ap.add_argument("--committed")
    ap.add_argument("--regen")
    ap.add_argument("--spec")
    ap.add_argument("--root", default=str(ROOT))
    a = ap.parse_args(argv)
    root = Path(a.root)
    try:
        spec = load_spec(root, a.spec)
        tolerances(spec)
        pairs = []
        if a.committed or a.regen:
            if not (a.committed and a.regen) or a.cells:
                raise ViewError("give both --committed and --regen, and no cell")
            pairs.append((Path(a.committed), Path(a.regen)))
        else:
            if not a.cells:
                raise ViewError("no cell given")
            corners = a.corners or liberty_corners(spec)
            rdir = Path(a.regen_dir) if a.regen_dir else root / REGEN_DIR
            for cell in a.cells:
                if cell not in spec["cells"]:
                    raise ViewError(f"cell {cell} is not in the spec")
                for k in corners:
                    pairs.append((lib_path(root, cell, k), rdir / cell / f"{cell}__{k}.lib"))
    except ViewError as e:
        print(f"FAIL liberty-gate: {e}")
        return 1
    bad = 0
    total = 0
    for cf, rf in pairs:
        try:
            cmp = compare_files(cf, rf, spec)
        except (ViewError, LB.LibertyError) as e:
            print(f"  {cf}: could not compare: {e}")
            bad += 1
            continue
        except Exception as e:  # a crash is a failure
            print(f"  {cf}: crashed: {type(e).__name__}: {e}")
            bad += 1
            continue
        total += cmp.count
        w = f"worst {cmp.worst[0]:.3f} of allowed at {cmp.worst[1]}" if cmp.worst[1] else "no figure"
        if cmp.fails:
            bad += 1
            print(f"  {cf}: {len(cmp.fails)} failures among {cmp.count} figures; {w}")
            for f in cmp.fails[:20]:
                print(f"    {f}")
            if len(cmp.fails) > 20:
                print(f"    ... {len(cmp.fails) - 20} more")
        else:
            print(f"  {cf}: {cmp.count} figures within tolerance; {w}")
    if bad:
        print(f"FAIL liberty-gate: {bad} of {len(pairs)} files failed")
        return 1
    print(f"PASS liberty-gate: {len(pairs)} files, {total} figures within spec tolerances.liberty_regen")
    return 0


if __name__ == "__main__":
    exit_with(main())
