"""The datasheet (char/datasheet.py, reports/datasheet.md): llsc__dlxz_1 beside the kit's latch and 3-state
inverter, simulated by the independent bench.

- The committed report names, for every figure row, a run that is listed with its command and date.
- The committed report is current: a fresh run (into a temporary folder) gives every delay within 1% and every
  leakage figure within 2% of the committed ones (the runs are deterministic; a difference means the netlists
  changed and the report must be made again with `python -m char.datasheet`).
- The comparison behind `python -m char.datasheet --step-check` (char.datasheet.step_offs: every delay within
  0.2% and every transition within 1% of runs with a 5 ps step limit) at its limits on made-up figures. The
  step-limited runs themselves are made by `make datasheet`, not here (about 4 minutes on 2 cores).
- A removed netlist of ours and a garbled one (ports changed) each fail the datasheet run.
- The leakage summary's least and greatest (char.datasheet.leak_row and the report's table) on unequal states
  in rising, falling and mixed order (under a second, no simulation).

Needs build/pex/llsc__dlxz_1.spice and build/gds/llsc__dlxz_1.gds (make pex). Run time: about 2 minutes on
2 cores for the fresh run, the failing cases a few seconds.
"""
from __future__ import annotations

import re

import pytest

from char.datasheet import STEP_REL, STEP_REL_TR, step_offs
from conftest import PY, ROOT, run

REPORT = ROOT / "reports" / "datasheet.md"
NET = ROOT / "build" / "pex" / "llsc__dlxz_1.spice"
TIMEOUT_S = 3600


def tables(text: str) -> dict[str, list[list[str]]]:
    """Markdown tables by the heading above them: rows of cells (header and rule rows left out)."""
    out, head, rows = {}, None, None
    for line in text.splitlines():
        if line.startswith("#"):
            head = line.lstrip("# ").strip()
            continue
        if line.startswith("|"):
            cells = [c.strip() for c in line.strip("|").split("|")]
            if rows is None:
                rows = []
                out.setdefault(head, []).append(rows)
                continue                     # header row
            if all(set(c) <= set("-: ") for c in cells):
                continue
            rows.append(cells)
        else:
            rows = None
    return out


def figures(text: str) -> dict[tuple, float]:
    t = tables(text)
    figs = {}
    for rows in t.get("Delays", [[]])[0:1]:
        for r in rows:
            for k, col in ((3, "ours"), (4, "kit"), (6, "ours_tr"), (7, "kit_tr")):
                figs[("delay", r[0], r[1], r[2], col)] = float(r[k])
    for rows in t.get("Leakage of the whole cell", [[]])[0:1]:
        for r in rows:
            for k, col in enumerate(("ours_mean", "ours_min", "ours_max", "kit_mean", "kit_min", "kit_max"), start=2):
                figs[("leak", r[0], r[1], col)] = float(r[k])
    return figs


def test_committed_report_names_its_runs():
    assert REPORT.is_file(), f"{REPORT} missing (python -m char.datasheet)"
    t = tables(REPORT.read_text())
    runs = {r[0]: r for r in t["Runs"][0]}
    assert runs, "no runs listed"
    for rid, r in runs.items():
        assert r[2].startswith("`python -m char.datasheet"), r
        assert re.fullmatch(r"\d{4}-\d\d-\d\d \d\d:\d\d UTC", r[3]), r
    for head in ("Area", "Delays", "Leakage of the whole cell"):
        rows = t[head][0]
        assert rows, head
        for r in rows:
            assert r[-1] in runs, f"{head}: row {r} names no listed run"
    per_state = [l for l in REPORT.read_text().splitlines() if l.startswith("| design | stored |")]
    assert len(per_state) == 1
    cols = [c.strip() for c in per_state[0].strip("|").split("|")][4:]
    assert cols and all(re.search(r"\((R\d+)\)$", c) and re.search(r"\((R\d+)\)$", c).group(1) in runs
                        for c in cols), cols
    assert "## Not measured" in REPORT.read_text()


@pytest.fixture(scope="module")
def fresh(tmp_path_factory):
    """One fresh datasheet run into a temporary folder: (exit code, output, report, build folder)."""
    assert REPORT.is_file() and NET.is_file(), "committed report or build/pex/llsc__dlxz_1.spice missing"
    d = tmp_path_factory.mktemp("datasheet")
    new, build = d / "datasheet.md", d / "build"
    rc, out = run([PY, "-m", "char.datasheet", "--report", str(new), "--build", str(build)], timeout=TIMEOUT_S)
    return rc, out, new, build


def test_committed_report_is_current(fresh):
    rc, out, new, _ = fresh
    assert rc == 0 and out.strip().splitlines()[-1].startswith("PASS"), out[-3000:]
    old_f, new_f = figures(REPORT.read_text()), figures(new.read_text())
    assert old_f.keys() == new_f.keys() and old_f
    off = []
    for k, v in old_f.items():
        tol = 0.01 if k[0] == "delay" else 0.02
        if abs(new_f[k] - v) > tol * abs(v) + 0.05:          # + half a unit of the printed last digit
            off.append(f"{k}: committed {v}, now {new_f[k]}")
    assert not off, "the committed datasheet is not current:\n" + "\n".join(off)


def test_step_offs_just_past_each_side():
    """step_offs: a delay 0.2% + 0.01% off the step-limited one on either side is named, 0.2% - 0.01% is not;
    a transition likewise at 1%; a key missing on one side is named."""
    fine = {("tt", "read TE->Z", "rise", "ours"): (1.0, 2.0), ("tt", "read TE->Z", "fall", "ours"): (0.3, 0.4)}
    k = ("tt", "read TE->Z", "rise", "ours")
    for side in (+1, -1):
        for rel, ok in ((STEP_REL - 1e-4, True), (STEP_REL + 1e-4, False)):
            base = dict(fine)
            base[k] = (1.0 * (1 + side * rel), 2.0)
            got = step_offs(base, fine)
            assert got == [] if ok else (len(got) == 1 and "delay" in got[0] and "'rise'" in got[0]), (side, rel)
        for rel, ok in ((STEP_REL_TR - 1e-4, True), (STEP_REL_TR + 1e-4, False)):
            base = dict(fine)
            base[k] = (1.0, 2.0 * (1 + side * rel))
            got = step_offs(base, fine)
            assert got == [] if ok else (len(got) == 1 and "transition" in got[0]), (side, rel)
    less = dict(fine)
    del less[k]
    assert step_offs(less, fine) and step_offs(fine, less)


def test_missing_netlist_fails(tmp_path):
    rc, out = run([PY, "-m", "char.datasheet", "--netlist", str(tmp_path / "none.spice"),
                   "--report", str(tmp_path / "r.md"), "--build", str(tmp_path / "build")], timeout=600)
    assert rc != 0 and "FAIL datasheet: netlist of llsc__dlxz_1 missing: " + str(tmp_path / "none.spice") in out, out
    assert not (tmp_path / "r.md").exists()


def test_garbled_netlist_fails(tmp_path):
    assert NET.is_file(), "build/pex/llsc__dlxz_1.spice missing (make pex)"
    bad = tmp_path / "bad.spice"
    bad.write_text(re.sub(r"(\.subckt llsc__dlxz_1 D GATE) TE", r"\1 TEX", NET.read_text(), flags=re.I))
    assert bad.read_text() != NET.read_text()
    rc, out = run([PY, "-m", "char.datasheet", "--netlist", str(bad), "--report", str(tmp_path / "r.md"),
                   "--build", str(tmp_path / "build")], timeout=600)
    assert rc != 0 and f"FAIL datasheet: {bad}: ports " in out and "'TEX'" in out, out
    assert not (tmp_path / "r.md").exists()


def _report_data(leak_summary):
    """The least data write_report needs, with the given leakage rows."""
    return {"command": "python -m char.datasheet", "date": "2026-01-01 00:00 UTC", "ngspice": "ngspice-45",
            "area": [{"design": "ours", "cells": "a", "size": "1 x 1", "area": 1.0, "source": "-", "run": "A1"}],
            "height": 3.33, "slew_ns": 0.2, "load_pf": 0.02, "delays": [], "gmin": 1e-15,
            "leak_summary": leak_summary, "leak_states": [], "not_measured": [], "runs": []}


def test_leak_least_and_greatest_both_orders(tmp_path):
    """char.datasheet.leak_row and the report's leakage table on unequal states (ours 1 to 12 pW, the kit 20 to
    53 pW) given in rising, falling and mixed order: the least is in the min column and the greatest in the
    max column every time; 11 states fail."""
    from char import datasheet as DS
    ours = [(i + 1) * 1e-12 for i in range(12)]
    kit = [(20 + 3 * i) * 1e-12 for i in range(12)]
    mixed = [5, 11, 0, 7, 2, 9, 4, 10, 1, 8, 3, 6]
    c = {"process": "tt", "vdd": 1.8, "temp": 27.0}
    for name, order in (("rising", list(range(12))), ("falling", list(range(11, -1, -1))), ("mixed", mixed)):
        res = ([{"design": "ours", "power_w": ours[i]} for i in order]
               + [{"design": "kit", "power_w": kit[i]} for i in order])
        row = DS.leak_row(res, c, "R9")
        assert (row["ours_min"], row["ours_max"], row["kit_min"], row["kit_max"]) == (1e-12, 12e-12, 20e-12,
                                                                                      53e-12), name
        assert row["ours_mean"] == pytest.approx(6.5e-12) and row["kit_mean"] == pytest.approx(36.5e-12)
        rep = tmp_path / f"{name}.md"
        DS.write_report(rep, _report_data([row]))
        f = figures(rep.read_text())
        key = ("leak", "tt, 1.8 V", "27")
        got = {col: f[key + (col,)] for col in ("ours_mean", "ours_min", "ours_max", "kit_mean", "kit_min",
                                                 "kit_max")}
        assert got == {"ours_mean": 6.5, "ours_min": 1.0, "ours_max": 12.0, "kit_mean": 36.5, "kit_min": 20.0,
                       "kit_max": 53.0}, (name, got)
    with pytest.raises(DS.DatasheetError, match="11 leakage states for ours"):
        DS.leak_row([{"design": "ours", "power_w": 1e-12}] * 11 + [{"design": "kit", "power_w": 1e-12}] * 12,
                    c, "R9")
