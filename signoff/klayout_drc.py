"""KLayout DRC gate with the kit deck sky130A_mr.drc (feol, beol and offgrid groups) on the two test layouts
of signoff.place (cell between taps; abutment array). Both layouts are checked in one deck run on both.gds,
which holds them 20 um apart (the deck's start-up takes about 6 s of a 7 s run).

The deck runs no rule group unless told, and then exits 0 without a report; so the gate passes the three
groups explicitly, gives an absolute report path, requires the log to show each group's section, and
requires the report to exist and parse as a KLayout report database (lyrdb XML) whose top cell is the
layout's. Every <item> is one violation; PASS only at zero items in both reports.

With --pairs CELL,CELL,... the gate checks the pairs array of signoff/pairs.py instead (every side of every
listed cell against every side of every listed cell, unflipped and flipped): it first reads the array back and
fails naming any required meeting it lacks, then runs the deck on it. The deck runs in deep (hierarchical)
mode: an item in a placed cell is inside that cell, in every placement; an item in the top cell lies where
placements interact and is placed in its segment by its coordinates (all such segments in
pairs_by_segment.txt).

Run: python -m signoff.klayout_drc --cell llsc__dlxz_1 --tap llsc__tap_1 --fill llsc__fill_1 llsc__fill_2
     python -m signoff.klayout_drc --pairs llsc__dlxz_1,llsc__buf_2,llsc__conb_1 --tap llsc__tap_1
Output: build/signoff/klayout_drc/<cell>/{between_taps,array,both}.gds, both.log, both.lyrdb; with --pairs
build/signoff/klayout_drc/pairs/ (or the --run-name): pairs.gds, pairs_segments.txt, pairs.log, pairs.lyrdb
"""
from __future__ import annotations

import argparse
import re
import xml.etree.ElementTree as ET
from pathlib import Path

from signoff.common import GateError, load_spec, main_exit, pdk_file, require_tool, run_dir, run_tool, verdict
from signoff.pairs import pairs_from_args, violations_text
from signoff.place import add_common_args, build_layouts, check_abutments, check_mode, run_label

GROUPS = ("feol", "beol", "offgrid")
# Section headers the deck logs when a group runs (read from the deck's log() calls).
SECTIONS = ("FEOL section", "BEOL section", "OFFGRID-ANGLES section")


def parse_lyrdb(path: Path, top: str, items_out: list | None = None) -> tuple[int, dict[str, int], set[str]]:
    """(number of items, items per category, cells named by the items); with items_out, append each item to it
    as (category, cell, [value texts]). Raises GateError on a report that is missing, empty or malformed."""
    if not path.is_file():
        raise GateError(f"KLayout wrote no report {path}")
    if path.stat().st_size == 0:
        raise GateError(f"report {path} is empty")
    try:
        root = ET.parse(path).getroot()
    except ET.ParseError as e:
        raise GateError(f"report {path} does not parse: {e}")
    if root.tag != "report-database":
        raise GateError(f"report {path}: root element {root.tag!r}, not report-database")
    tc = root.findtext("top-cell")
    if tc != top:
        raise GateError(f"report {path}: top cell {tc!r}, expected {top!r}")
    cats = root.find("categories")
    items = root.find("items")
    if cats is None or len(cats) == 0 or items is None:
        raise GateError(f"report {path}: no <categories> list or no <items> section")
    per: dict[str, int] = {}
    cells: set[str] = set()
    n = 0
    for it in items:
        if it.tag != "item":
            raise GateError(f"report {path}: unexpected element <{it.tag}> in <items>")
        cat = (it.findtext("category") or "").strip("'")
        if not cat:
            raise GateError(f"report {path}: item without a category")
        n += 1
        per[cat] = per.get(cat, 0) + 1
        cells.add(it.findtext("cell") or "?")
        if items_out is not None:
            vals = it.find("values")
            items_out.append((cat, it.findtext("cell") or "?",
                              [v.text or "" for v in vals] if vals is not None else []))
    return n, per, cells


def run_klayout_drc(gds: Path, top: str, folder: Path, tag: str, threads: int, timeout: int,
                    items_out: list | None = None):
    klayout = require_tool("klayout")
    deck = pdk_file("libs.tech", "klayout", "drc", "sky130A_mr.drc")
    report = (folder / f"{tag}.lyrdb").resolve()
    cmd = [klayout, "-b", "-zz", "-rd", f"input={gds}", "-rd", f"top_cell={top}", "-rd", f"report={report}",
           "-rd", f"thr={threads}"]
    for g in GROUPS:
        cmd += ["-rd", f"{g}=1"]
    cmd += ["-r", str(deck)]
    log = folder / f"{tag}.log"
    rc, out, dt = run_tool(cmd, cwd=folder, log=log, timeout=timeout)
    if rc != 0:
        raise GateError(f"klayout exited {rc} on {tag} (log {log})")
    missing = [s for s in SECTIONS if s not in out]
    if missing:
        raise GateError(f"{tag}: the deck did not log {missing} (log {log})")
    n, per, cells = parse_lyrdb(report, top, items_out)
    return n, per, cells, dt


NUM = re.compile(r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?")


def item_centre(values: list[str]) -> tuple[float, float] | None:
    """The centre of the bounding box of every coordinate pair in an item's values (um); None without any."""
    xs, ys = [], []
    for v in values:
        body = v.split(":", 1)[1] if ":" in v else v
        nums = [float(t) for t in NUM.findall(body)]
        xs += nums[0::2]
        ys += nums[1::2]
    if not xs or len(xs) != len(ys):
        return None
    return (min(xs) + max(xs)) / 2, (min(ys) + max(ys)) / 2


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    add_common_args(ap)
    ap.add_argument("--threads", type=int, default=1, help="deck threads (rd thr), default 1")
    ap.add_argument("--timeout", type=int, default=900, help="safety net per KLayout run, seconds (a time-out fails)")
    a = ap.parse_args(argv)
    check_mode(ap, a)

    def pairs():
        folder, gds, top, found, summary = pairs_from_args("klayout_drc", a)
        items: list = []
        n, per, cells, dt = run_klayout_drc(gds, top, folder, "pairs", a.threads, a.timeout, items)
        if n:
            # an item in the top cell lies where two placements interact: placed by its coordinates; an item in a
            # placed cell is inside that cell, in every placement of it
            pts, inside = [], {}
            for cat, cell, vals in items:
                c = item_centre(vals) if cell == top else None
                if cell == top and c is None:
                    raise GateError(f"report {folder / 'pairs.lyrdb'}: item {cat} in {top} without coordinates")
                if c is not None:
                    pts.append((c[0], c[1], cat))
                else:
                    inside.setdefault(cell, {}).setdefault(cat, 0)
                    inside[cell][cat] += 1
            where = []
            if pts:
                where.append("by segment: " + violations_text(found, pts, folder))
            for cell, rules in sorted(inside.items()):
                where.append(f"inside cell {cell} (every placement): "
                             + ", ".join(f"{r} x{k}" for r, k in sorted(rules.items())))
            raise GateError(f"pairs: {n} items: " + "; ".join(f"{k} x{v}" for k, v in sorted(per.items()))
                            + "; " + " | ".join(where) + f" (report {folder / 'pairs.lyrdb'})")
        return f"sky130A_mr.drc {'+'.join(GROUPS)}, thr={a.threads}: pairs 0 items ({dt:.1f} s); {summary}"

    def go():
        spec = load_spec(a.spec)
        folder = run_dir("klayout_drc", run_label(a))
        lay, info = build_layouts(a.cell, a.tap, a.fill, folder, a.gds_dir, a.lib_gds, spec, a.array)
        check_abutments(info, a.min_abutments)
        gds, top = lay["both"]
        n, per, cells, dt = run_klayout_drc(gds, top, folder, "both", a.threads, a.timeout)
        if n:
            raise GateError(f"{n} items: " + "; ".join(f"{k} x{v}" for k, v in sorted(per.items()))
                            + f"; in cells {', '.join(sorted(cells))} (report {folder / 'both.lyrdb'})")
        return (f"sky130A_mr.drc {'+'.join(GROUPS)}, thr={a.threads}: 0 items on {top} "
                f"(between_taps and array; column-to-column abutments in the array: {info['abutments']} of 4) "
                f"({dt:.1f} s)")

    main_exit(verdict("klayout_drc", run_label(a) if a.pairs else a.cell, pairs if a.pairs else go))


if __name__ == "__main__":
    main()
