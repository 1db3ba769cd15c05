"""Interpolation study: every table of the committed Liberty files at every midpoint, against the independent bench.

    python -m char.indep.midpoints [--cells C ...] [--corners C ...] [--jobs 2] [--report reports/midpoints.md]
    python -m char.indep.midpoints --write-only      # the report from the results already under build/

A Liberty table is read by linear interpolation between its index points. For every logic cell (a spec cell
with inputs and outputs) and each corner (default: every corner of the spec's corners.liberty_corners, the
Liberty files the library ships) this runs the re-simulation gate with `--points midpoints`
(char/indep/resim.py: the same bench, decks and bands as the gate in CI) and so simulates every point half-way
between neighbouring index points of every timing, constraint and internal-power table, and compares the
table's interpolated value with the simulation within the gate's band. Its results go to
build/indep/midpoints/<cell>/<corner>/results.json; this script then writes reports/midpoints.md: per table the
number of midpoints, how many lie within the band and the worst one (|interpolated - simulated| over the
band's width), and the run (command, date, the sha256 of every Liberty file and netlist read).
tests/test_indep_midpoints.py fails when a committed Liberty file differs from the one the report studied, or
when the report shows a midpoint outside its band that is not a listed miss.
Prints one line PASS or FAIL at the end (FAIL when a run failed to complete or a midpoint lies outside its band).
"""
from __future__ import annotations

import argparse
import datetime
import json
import subprocess
import sys
from pathlib import Path

from char.indep import spice
from signoff import provenance

ROOT = Path(__file__).resolve().parents[2]
REPORT = ROOT / "reports" / "midpoints.md"


def logic_cells(sp: dict) -> list[str]:
    return [c for c, v in sp["cells"].items() if v.get("inputs") and v.get("outputs")]


def results_path(cell: str, corner: str) -> Path:
    return ROOT / "build" / "indep" / "midpoints" / cell / corner / "results.json"


def run_one(cell: str, corner: str, jobs: int) -> int:
    cmd = [sys.executable, "-m", "char.indep.resim", "--cell", cell, "--corner", corner, "--points", "midpoints",
           "--jobs", str(jobs)]
    print(f"  midpoints: {' '.join(cmd[1:])}", flush=True)
    return subprocess.run(cmd, cwd=ROOT).returncode


def width(c: dict) -> float:
    rel, ab = c["band"]
    return max(rel * abs(c["mine"]), ab)


def summarise(res: dict) -> list[dict]:
    rows = []
    for t in res.get("tables", []):
        cs = [c for c in res["checks"] if c.get("table") == t["table"]]
        worst = None
        for c in cs:
            if c["mine"] is None:
                q = float("inf")
            else:
                q = abs(c["lib"] - c["mine"]) / width(c)
            if worst is None or q > worst[0]:
                worst = (q, c)
        rows.append({"table": t["table"], "points": t["points"], "checked": len(cs),
                     "within": sum(1 for c in cs if c["ok"]), "worst": worst})
    return rows


def fmt_worst(w) -> str:
    if w is None:
        return "-"
    q, c = w
    pt = c["where"].split("point ", 1)[-1].split(")", 1)[0] + ")" if "point " in c["where"] else c["where"][:40]
    mine = "none" if c["mine"] is None else f"{c['mine']:.5g}"
    return f"{q:.2f} at point {pt}: table {c['lib']:.5g}, bench {mine}"


def write_report(cells: list[str], corners: list[str], cmd: str, path: Path) -> tuple[bool, list[str]]:
    sp = spice.load_spec()
    lines = ["# Interpolation study: every midpoint of every table", "",
             f"Run: `{cmd}` on {datetime.date.today().isoformat()} (results under build/indep/midpoints/). Each "
             "cell and corner is one run of the re-simulation gate with `--points midpoints`: every point half-way "
             "between neighbouring index points of every table (on one axis or both, the other axis on its grid "
             "points) is simulated by the independent bench and compared with the table's value interpolated "
             "linearly on each axis, within the gate's band (spec tolerances.arc_resim for delays and "
             "transitions, tolerances.resim_bands for the others). 'worst' is |interpolated - simulated| over "
             "the band's width (at most 1 inside the band); a constraint point's search stops at an eighth of its "
             "band (resim STUDY_PLAN), so its 'worst' is known to that step.", "",
             f"Grid of the spec: input_slews_ns {sp['characterisation']['input_slews_ns']}, loads_pf "
             f"{sp['characterisation']['loads_pf']}, constraint_slews_ns "
             f"{sp['characterisation']['constraint_slews_ns']}, disable_slews_ns "
             f"{sp['characterisation']['disable_slews_ns']}." +
             "".join(f" {c}'s own load index (cell_loads_pf): {v}." for c, v in
                     sorted((sp['characterisation'].get('cell_loads_pf') or {}).items())), ""]
    ok_all, outside = True, []
    inputs, made_from = [], []
    for cell in cells:
        for corner in corners:
            p = results_path(cell, corner)
            lib = ROOT / "cells" / cell / f"{cell}__{corner}.lib"
            if not p.is_file():
                ok_all = False
                lines += [f"## {cell} at {corner}", "", "No results: the run did not complete.", ""]
                continue
            res = json.loads(p.read_text())
            if Path(res["liberty"]).resolve() != lib.resolve():
                ok_all = False
                lines += [f"## {cell} at {corner}", "", f"Results are for {res['liberty']}, not {lib}.", ""]
                continue
            inputs.append((str(lib.relative_to(ROOT)), provenance.file_sha256(lib)))
            if not isinstance(res.get("inputs"), list):
                raise provenance.ProvenanceError(f"{p}: the run's inputs are not recorded ({res.get('inputs')!r}): "
                                                 "run the study again")
            made_from += [tuple(r) for r in res["inputs"]]
            net = Path(res["netlist"])
            rows = summarise(res)
            n_pts = sum(r["checked"] for r in rows)
            n_in = sum(r["within"] for r in rows)
            complete = res["points"] == "midpoints" and not res["errors"] and all(
                r["checked"] == r["points"] for r in rows)
            if not complete:
                ok_all = False
            lines += [f"## {cell} at {corner}", "",
                      f"{n_in} of {n_pts} midpoints of {len(rows)} tables within their band"
                      f"{'' if complete else '; the run did not complete: ' + '; '.join(res['errors'][:3])}. "
                      f"Netlist {net.name} (canonical sha256 "
                      f"{provenance.canonical_sha256(net)[:16] if net.is_file() else 'missing'}); "
                      f"{len(res['runs'])} ngspice runs ({sum(1 for r in res['runs'] if r.get('cached'))} of them "
                      "the results of earlier runs of the same decks, from the run cache), "
                      f"{sum(r['seconds'] for r in res['runs']):.0f} s of ngspice time in all.", "",
                      "| table | midpoints | within band | worst |", "|---|---|---|---|"]
            for r in rows:
                lines.append(f"| {r['table']} | {r['checked']} | {r['within']} | {fmt_worst(r['worst'])} |")
                if r["within"] != r["checked"]:
                    ok_all = False
                    for c in res["checks"]:
                        if c.get("table") == r["table"] and not c["ok"]:
                            outside.append(f"{cell} {corner} {c['etype']} {c['where']}")
            lines.append("")
    lines += ["## Liberty files studied (sha256)", ""]
    lines += [f"- `{p}` {h}" for p, h in inputs]
    lines += ["", "## Midpoints outside their band", ""]
    lines += [f"- {o}" for o in outside] or ["None."]
    # the inputs of every cell's and corner's run (each a re-simulation run of its own) and of this writer
    rows = sorted(set(made_from) | set(provenance.recorded_rows()))
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(provenance.append_section("\n".join(lines) + "\n", rows))
    return ok_all, outside


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--cells", nargs="*", default=None)
    ap.add_argument("--corners", nargs="*", default=None, help="default: the spec's corners.liberty_corners")
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--report", type=Path, default=REPORT)
    ap.add_argument("--write-only", action="store_true", help="write the report from existing results only")
    a = ap.parse_args(argv)
    sp = spice.load_spec()
    cells = a.cells or logic_cells(sp)
    every = list((sp.get("corners") or {}).get("liberty_corners") or [])
    if not every:
        print("FAIL midpoints: spec corners.liberty_corners is missing or empty")
        return 1
    a.corners = a.corners or every
    if not a.write_only:
        for cell in cells:
            for corner in a.corners:
                run_one(cell, corner, a.jobs)
    cmd = "python -m char.indep.midpoints" + (f" --cells {' '.join(a.cells)}" if a.cells else "") + \
        (f" --corners {' '.join(a.corners)}" if a.corners != every else "")
    try:
        ok, outside = write_report(cells, a.corners, cmd, a.report)
    except provenance.ProvenanceError as e:
        print(f"FAIL midpoints: the report is not written: {e}")
        return 1
    print(f"{'PASS' if ok else 'FAIL'} midpoints: {len(outside)} midpoints outside their band; report {a.report}")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
