"""The datasheet (char/datasheet.py, reports/datasheet.md): each latch of the library (llsc__dlxz_1, llsc__dlxz_4)
beside the kit's latch and the kit 3-state inverter nearest in drive, simulated by the independent bench.

- The committed report names, for every figure row, a run that is listed with its command and date; it has a
  section per latch (area, delays, leakage, leakage per state) and the table of the kit cell chosen per latch.
- The committed report is current: a fresh run (into a temporary folder) gives every delay within 1% and every
  leakage, drive-current and capacitance figure within 2% of the committed ones (the runs are deterministic; a
  difference means the netlists changed and the report must be made again with `python -m char.datasheet`).
- The comparison behind `python -m char.datasheet --step-check` (char.datasheet.step_offs: every delay within
  0.2% and every transition within 1% of runs with a 5 ps step limit) at its limits on made-up figures. The
  step-limited runs themselves are made by `make datasheet`, not here.
- A removed netlist of either latch and a garbled one (ports changed) each fail the datasheet run.
- The leakage summary's least and greatest (char.datasheet.leak_row and the report's table), the choice of the
  nearest kit cell (char.datasheet.nearest_kit) and the greatest Z capacitance behind the 128-driver bit-line
  (char.datasheet.bitline_pf) on unequal inputs in rising, falling and mixed order (no simulation); the choice
  just on each side of a tie, and its check against the spec's nearest_kit.
- A kit device whose model files the kit's corner file does not name fails (char.datasheet.kit_device_models).

Combinational rows (each spec cell with a function and a nearest_kit, beside that kit cell):
- Every row of the committed report names a run of its own row group, whose command is the one the table "Rows
  and their runs" gives for that group and whose date is not after that line's date.
- Each combinational cell's list "Worse than the kit" holds exactly the figures of its tables where ours is
  worse, and NOT_MET.md's datasheet entry under "Figures not reached" has a line for each cell with such figures
  naming each kind (area, delay, transition, leakage), and none for a cell without.
- The fresh run makes the rows the committed report holds (`--cells` with every group it names) and compares
  the combinational figures the same way as the latches'.
- A report to keep rows from that is missing, lacks "Rows and their runs" or "Runs", lacks a named group's
  sections or runs, has a row naming an unlisted run or an unknown section fails (char.datasheet.read_groups,
  and one command-line run); a missing or garbled combinational netlist fails the run.
- The leakage least and greatest of a combinational cell (leak_row with its state count, the report's table,
  and the worse-than-kit list) on unequal inputs in rising, falling and mixed order.

Needs build/pex/llsc__dlxz_1.spice, build/pex/llsc__dlxz_4.spice, the netlists of the combinational cells with rows
in the committed report, and their GDS in build/gds (make pex). Run time: the whole file took 246 s (2026-12-18
00:50 UTC, the fresh run's two ngspice jobs at once on a shared 8-core machine with a load average near 15); with
the combinational rows of llsc__buf_2, llsc__nand2_1, llsc__a22oi_1 and llsc__o21ai_1 and their tests, 84 s
under `taskset -c 0,1` (2026-12-18 04:02 UTC, load average near 5), then the file without them 93 s on the
same two cores (04:04 UTC); run at once on two other core pairs (03:50 UTC, load average near 10) 190 s
against 173 s. The four cells' rows alone take 14.2 s on 2 cores; in the fresh run they fill the tail of the
latches' runs.
"""
from __future__ import annotations

import math
import re

import pytest

from char.datasheet import STEP_REL, STEP_REL_TR, step_offs
from conftest import PY, ROOT, run

REPORT = ROOT / "reports" / "datasheet.md"
NET = ROOT / "build" / "pex" / "llsc__dlxz_1.spice"
NET4 = ROOT / "build" / "pex" / "llsc__dlxz_4.spice"
LATCHES = ("llsc__dlxz_1", "llsc__dlxz_4")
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


def row_cells(text: str) -> list[str]:
    """The cells with rows in a report: the latches and every cell with a 'Delays: <cell>' section."""
    return [h.split(": ", 1)[1] for h in tables(text) if h.startswith("Delays: ")]


def gate_cells_of(text: str) -> list[str]:
    return [c for c in row_cells(text) if c not in LATCHES]


def figures(text: str) -> dict[tuple, float]:
    t = tables(text)
    figs = {}
    for cell in row_cells(text):
        rows = t.get(f"Delays: {cell}", [[]])[0]
        loads = sorted({float(r[1]) for r in rows})          # keyed by rank: the 128-driver line is computed
        for r in rows:
            for k, col in ((4, "ours"), (5, "kit"), (7, "ours_tr"), (8, "kit_tr")):
                figs[("delay", cell, r[0], f"load {loads.index(float(r[1]))}", r[2], r[3], col)] = float(r[k])
        for r in t.get(f"Leakage: {cell}", [[]])[0]:
            for k, col in enumerate(("ours_mean", "ours_min", "ours_max", "kit_mean", "kit_min", "kit_max"), start=2):
                figs[("leak", cell, r[0], r[1], col)] = float(r[k])
        for r in t.get(f"Area: {cell}", [[]])[0]:
            figs[("area", cell, r[0], r[1])] = float(r[3])
    choice = [h for h in t if h.startswith("Choice of the kit")]
    if choice:
        for r in t[choice[0]][0]:
            figs[("drive", r[0], "down")] = float(r[1])
            figs[("drive", r[0], "up")] = float(r[2])
    line = [h for h in t if h.startswith("Read bit-line of")]
    if line:
        for r in t[line[0]][0]:
            figs[("zcap", r[0], r[1])] = float(r[2])
    m = re.search(r"= \*\*([0-9.]+) pF\*\*", text)
    if m:
        figs[("bitline",)] = float(m.group(1))
    return figs


def test_committed_report_names_its_runs():
    assert REPORT.is_file(), f"{REPORT} missing (python -m char.datasheet)"
    text = REPORT.read_text()
    t = tables(text)
    runs = {r[0]: r for r in t["Runs"][0]}
    assert runs, "no runs listed"
    for rid, r in runs.items():
        assert r[2].startswith("`python -m char.datasheet"), r
        assert re.fullmatch(r"\d{4}-\d\d-\d\d \d\d:\d\d UTC", r[3]), r
    heads = [f"{h}: {c}" for c in LATCHES for h in ("Area", "Delays", "Leakage")]
    heads += [h for h in t if h.startswith(("Choice of the kit", "Read bit-line of"))]
    assert len(heads) == 3 * len(LATCHES) + 2, heads
    for head in heads:
        for rows in t[head]:
            assert rows, head
            for r in rows:
                assert r[-1] in runs, f"{head}: row {r} names no listed run"
    per_state = [l for l in text.splitlines() if l.startswith("| design | stored |")]
    assert len(per_state) == len(LATCHES)
    for line in per_state:
        cols = [c.strip() for c in line.strip("|").split("|")][4:]
        assert len(cols) == 3 and all(re.search(r"\((R\d+)\)$", c) and re.search(r"\((R\d+)\)$", c).group(1)
                                      in runs for c in cols), cols
    choice = t[[h for h in t if h.startswith("Choice")][0]]
    assert len(choice) == 2, "drive-current table and choice table expected"
    for cell in LATCHES:
        rows = [r for r in choice[1] if r[0] == cell]
        assert len(rows) == 1 and rows[0][-3] == rows[0][-2], f"choice of {cell}: {rows}"
    # the 128-driver bit-line load appears in the strong latch's delay table at both corners
    line = figures(text)[("bitline",)]
    loads = {float(r[1]) for r in t["Delays: llsc__dlxz_4"][0]}
    assert any(abs(x - line) < 1e-4 for x in loads), (line, loads)
    assert "## Not measured" in text


def group_of(rid: str, gates: list[str]) -> str:
    for c in gates:
        if rid.startswith(c.split("__", 1)[1] + "-"):
            return c
    assert re.fullmatch(r"A1|R\d+|X-\w+", rid), rid
    return "latches"


def test_rows_tied_to_their_groups_runs():
    """Every figure row names a run of its own group; the run's command is that group's command in "Rows and
    their runs" (kit extractions: that command and the note of the call) and its date is not after the
    group's date; every group of that table has its sections, and every cell with rows is in it."""
    text = REPORT.read_text()
    t = tables(text)
    gates = gate_cells_of(text)
    made = {}
    for r in t["Rows and their runs"][0]:
        key = "latches" if r[0] == "latches (llsc__dlxz_1, llsc__dlxz_4)" else r[0]
        assert key == "latches" or key in gates, r
        assert re.fullmatch(r"`python -m char\.datasheet[^`]*`", r[1]) and re.fullmatch(
            r"\d{4}-\d\d-\d\d \d\d:\d\d UTC", r[2]), r
        made[key] = r
    assert set(made) == {"latches", *gates}, (sorted(made), gates)
    runs = {r[0]: r for r in t["Runs"][0]}
    for rid, r in runs.items():
        g = made[group_of(rid, gates)]
        assert r[2] in (g[1], g[1][:-1] + " (calls signoff.extract, mode pex)`"), (rid, r[2], g[1])
        assert r[3] <= g[2], (rid, r[3], g[2])
    for cell in gates:
        heads = [f"{h}: {cell}" for h in ("Area", "Delays", "Leakage", "Leakage per state")]
        for head in heads[:3]:
            assert t.get(head) and t[head][0], f"section {head} missing or empty"
            for r in t[head][0]:
                assert r[-1] in runs and group_of(r[-1], gates) == cell, (head, r)
        per_state = t[heads[3]][0]
        n_in = len(per_state[0][1].split())
        assert len(per_state) == 2 * 2 ** n_in, (cell, len(per_state))
        for rows in t.get(f"Worse than the kit: {cell}", []):
            for r in rows:
                assert r[-1] in runs and group_of(r[-1], gates) == cell, r


WORSE_KINDS = ("area", "delay", "transition", "leakage mean", "leakage min", "leakage max")


def worse_from_tables(t: dict, cell: str) -> tuple[set, set]:
    """(figure, point) of every figure of a cell's tables where ours is greater than the kit's, and of those
    where the two print equal (a tie within the printed digits, which the unrounded list may hold either way)."""
    worse, ties = set(), set()

    def judge(kind, pt, ours, kit):
        if float(ours) > float(kit):
            worse.add((kind, pt))
        elif float(ours) == float(kit):
            ties.add((kind, pt))
    area = t[f"Area: {cell}"][0]
    judge("area", "-", area[0][3], area[-1][3])
    for r in t[f"Delays: {cell}"][0]:
        pt = f"{r[0].split()[0]}, {r[1]} pF, {r[2]} {r[3]}"
        judge("delay", pt, r[4], r[5])
        judge("transition", pt, r[7], r[8])
    for r in t[f"Leakage: {cell}"][0]:
        for k, col in ((2, "mean"), (3, "min"), (4, "max")):
            judge(f"leakage {col}", f"{r[0]}, {r[1]} C", r[k], r[k + 3])
    return worse, ties


def not_met_datasheet_items() -> list[str]:
    """The sub-items of NOT_MET.md's datasheet entry under 'Figures not reached', each as one line of text."""
    text = (ROOT / "NOT_MET.md").read_text()
    assert "## Figures not reached" in text, "NOT_MET.md: section 'Figures not reached' missing"
    sec = text.split("## Figures not reached", 1)[1].split("\n## ", 1)[0].splitlines()
    start = [k for k, ln in enumerate(sec) if ln.startswith("- Datasheet figures where ours is worse")]
    assert len(start) == 1, "NOT_MET.md: no datasheet entry under 'Figures not reached'"
    items = []
    for ln in sec[start[0] + 1:]:
        if ln.startswith("  - "):
            items.append(ln[4:].strip())
        elif ln.startswith("    ") and items:
            items[-1] += " " + ln.strip()
        elif ln.startswith("  ") and not items:            # the entry's own continuation lines
            continue
        else:
            break
    return items


def test_worse_than_kit_listed():
    """Each combinational cell's 'Worse than the kit' table holds the figures of its tables where ours is worse
    and no other (beyond those, only figures that print equal: the list judges unrounded values), and NOT_MET.md's
    datasheet entry has one item '<cell> against <kit>' naming every kind of worse figure (area, delay,
    transition, leakage) for each such cell, and none for a cell without."""
    text = REPORT.read_text()
    t = tables(text)
    items = not_met_datasheet_items()
    for cell in gate_cells_of(text):
        kit = t[f"Area: {cell}"][0][-1][1]
        listed = {(r[0], r[1]) for rows in t.get(f"Worse than the kit: {cell}", []) for r in rows}
        worse, ties = worse_from_tables(t, cell)
        assert worse <= listed, f"{cell}: worse in the tables, not listed: {sorted(worse - listed)}"
        assert listed <= worse | ties, f"{cell}: listed, not worse in the tables: {sorted(listed - worse - ties)}"
        m = re.search(rf"### Worse than the kit: {re.escape(cell)}\n\nSummary: (.*)\.\n", text)
        assert m, f"{cell}: worse-than-kit summary missing"
        assert (m.group(1) == "none") == (not listed), (cell, m.group(1))
        mine = [it for it in items if it.startswith(f"{cell} against {kit}")]
        if listed:
            assert len(mine) == 1, f"NOT_MET.md: {len(mine)} datasheet items '{cell} against {kit}', expected 1"
            for word in sorted({f.split()[0] for f, _ in listed}):
                assert word in mine[0], f"NOT_MET.md item of {cell} names no {word} figure: {mine[0]}"
        else:
            assert not mine, f"NOT_MET.md lists {cell}, which has no figure worse than the kit's"


def _keep_case(tmp_path, edit):
    """A copy of the committed report changed by edit(text); read_groups on it."""
    from char import datasheet as DS
    bad = tmp_path / "r.md"
    text = REPORT.read_text()
    new = edit(text)
    assert new != text
    bad.write_text(new)
    return DS.read_groups(bad, ["llsc__buf_2", "llsc__nand2_1", "llsc__a22oi_1", "llsc__o21ai_1", "llsc__inv_1"])


def test_keep_report_garbled_or_missing_fails(tmp_path):
    """The report a run with --cells keeps rows from: each garbled or missing part fails read_groups; the
    committed one reads whole (every group of its rows-and-runs table with sections and runs)."""
    from char import datasheet as DS
    whole = DS.read_groups(REPORT, ["llsc__buf_2", "llsc__nand2_1", "llsc__a22oi_1", "llsc__o21ai_1",
                                     "llsc__inv_1"])
    assert "latches" in whole and all(v["lines"] and v["runs"] and v["made"] for v in whole.values())
    text = REPORT.read_text()
    first_run = [ln for ln in text.splitlines() if ln.startswith("| R1 |")][0]
    cases = [  # (what is changed, the words of the failure)
        (lambda x: re.sub(r"\n## Rows and their runs\n.*?(?=\n## )", "\n", x, flags=re.S),
         "'## Rows and their runs' missing"),
        (lambda x: x.replace("## Rows and their runs", "## Rows and runs"), "'## Rows and runs' is not one"),
        (lambda x: x.replace("\n## Runs\n", "\n## Run list\n"), "'## Run list' is not one this datasheet writes"),
        (lambda x: re.sub(r"\n## Runs\n.*", "\n", x, flags=re.S), "'## Runs' missing"),
        (lambda x: re.sub(r"\n## Choice of the kit.*?(?=\n## llsc__)", "\n", x, flags=re.S)
         .replace("\n## llsc__dlxz_1 ", "\n## llsc__dlxz_1x ", 1), "'## llsc__dlxz_1x"),
        (lambda x: re.sub(r"\n## Choice of the kit.*?(?=\n## (llsc__buf_2|Not measured))", "\n", x, flags=re.S),
         "rows of latches (llsc__dlxz_1, llsc__dlxz_4) incomplete (sections False"),
        (lambda x: "\n".join(ln for ln in x.splitlines() if not re.match(r"\| (A1|R\d+|X-\w+) \|", ln)),
         "rows of latches (llsc__dlxz_1, llsc__dlxz_4) incomplete (sections True, line in 'Rows and their runs' "
         "True, runs False)"),
        (lambda x: x.replace(first_run + "\n", ""), "row names run R1, not listed among the runs of latches"),
        (lambda x: x.replace("## Not measured", "## Notes\n\n## Not measured"), "'## Notes' is not one"),
    ]
    for edit, want in cases:
        with pytest.raises(DS.DatasheetError) as e:
            _keep_case(tmp_path, edit)
        assert want in str(e.value), (want, str(e.value))
    with pytest.raises(DS.DatasheetError, match="missing: nothing to keep"):
        DS.read_groups(tmp_path / "none.md", [])


def test_keep_report_missing_fails_the_run(tmp_path):
    """--cells with no report to keep the other rows from fails and writes nothing."""
    rc, out = run([PY, "-m", "char.datasheet", "--cells", "llsc__buf_2", "--report", str(tmp_path / "r.md"),
                   "--build", str(tmp_path / "build")], timeout=600)
    assert rc != 0 and "FAIL datasheet: report " in out and "missing: nothing to keep" in out, out
    assert not (tmp_path / "r.md").exists()


def test_gate_netlist_missing_or_garbled_fails(tmp_path):
    """A combinational cell's netlist missing, or with its ports changed, fails the run; the report is kept."""
    src = ROOT / "build" / "pex" / "llsc__buf_2.spice"
    assert src.is_file(), "build/pex/llsc__buf_2.spice missing (make pex)"
    rep = tmp_path / "r.md"
    rep.write_text(REPORT.read_text())
    rc, out = run([PY, "-m", "char.datasheet", "--cells", "llsc__buf_2", "--pex-dir", str(tmp_path / "none"),
                   "--report", str(rep), "--build", str(tmp_path / "build")], timeout=600)
    assert rc != 0 and "FAIL datasheet: netlist of llsc__buf_2 missing: " in out, out
    bad = tmp_path / "pex" / "llsc__buf_2.spice"
    bad.parent.mkdir()
    bad.write_text(re.sub(r"(\.subckt llsc__buf_2) A ", r"\1 AX ", src.read_text(), flags=re.I))
    assert bad.read_text() != src.read_text()
    rc, out = run([PY, "-m", "char.datasheet", "--cells", "llsc__buf_2", "--pex-dir", str(bad.parent),
                   "--report", str(rep), "--build", str(tmp_path / "build")], timeout=600)
    assert rc != 0 and "FAIL datasheet: " in out and "'AX'" in out, out
    assert rep.read_text() == REPORT.read_text()


@pytest.fixture(scope="module")
def fresh(tmp_path_factory):
    """One fresh datasheet run into a temporary folder: (exit code, output, report, build folder)."""
    assert REPORT.is_file() and NET.is_file() and NET4.is_file(), "committed report or a build/pex netlist missing"
    d = tmp_path_factory.mktemp("datasheet")
    new, build = d / "datasheet.md", d / "build"
    # every row group the committed report holds is made again (the copy only gives --cells something to keep
    # of groups the report does not hold: none, so every figure compared is fresh)
    new.write_text(REPORT.read_text())
    groups = ["latches"] + gate_cells_of(REPORT.read_text())
    rc, out = run([PY, "-m", "char.datasheet", "--report", str(new), "--build", str(build), "--cells", *groups],
                  timeout=TIMEOUT_S)
    return rc, out, new, build


def test_committed_report_is_current(fresh):
    rc, out, new, _ = fresh
    assert rc == 0 and out.strip().splitlines()[-1].startswith("PASS"), out[-3000:]
    made = {r[0]: r for r in tables(new.read_text())["Rows and their runs"][0]}
    assert all(r[1].startswith("`python -m char.datasheet --report ") for r in made.values()), made
    old_f, new_f = figures(REPORT.read_text()), figures(new.read_text())
    assert old_f.keys() == new_f.keys() and old_f
    off = []
    half_digit = {"delay": 0.05, "leak": 0.005, "drive": 0.005, "zcap": 0.0005, "bitline": 0.00005, "area": 0.0005}
    for k, v in old_f.items():
        tol = 0.01 if k[0] == "delay" else 0.02
        if abs(new_f[k] - v) > tol * abs(v) + half_digit[k[0]]:   # + half a unit of the printed last digit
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


def test_missing_strong_netlist_fails(tmp_path):
    rc, out = run([PY, "-m", "char.datasheet", "--netlist-strong", str(tmp_path / "none4.spice"),
                   "--report", str(tmp_path / "r.md"), "--build", str(tmp_path / "build")], timeout=600)
    assert rc != 0 and ("FAIL datasheet: netlist of llsc__dlxz_4 missing: " + str(tmp_path / "none4.spice")) in out, out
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
    """The least data the latches' sections need, with the given leakage rows (for both latches)."""
    from char import datasheet as DS
    sec = {"role": "r", "einv": "e", "delays": [], "leak_summary": leak_summary, "leak_states": [],
           "area": [{"design": "ours", "cells": "a", "size": "1 x 1", "area": 1.0, "source": "-", "run": "A1"}]}
    return {"command": "python -m char.datasheet", "date": "2026-01-01 00:00 UTC", "ngspice": "ngspice-45",
            "height": 3.33, "slew_ns": 0.2, "load_pf": 0.02, "gmin": 1e-15, "drive": [], "choice": [],
            "drive_corner": "tt", "bitline": {"drivers": 128, "um": 3.33, "af": 97.8, "wire_source": "-",
                                              "caps": [], "zmax_pf": 0.003, "pf": 0.4, "runs": "R1"},
            "latches": [{**sec, "latch": c} for c in (DS.OURS, DS.STRONG)], "not_measured": [], "runs": []}


def _write(path, groups):
    """write_report with the given groups [(key, section lines)] and one made-up row of inputs."""
    from char import datasheet as DS
    DS.write_report(path, [{"key": k, "lines": lines, "runs": [],
                            "made": DS.made_line(k, "python -m char.datasheet", "2026-01-01 00:00 UTC", 2, "1.0")}
                           for k, lines in groups], "ngspice-45", [],
                    [("spec", "spec/library.yaml characterisation.loads_pf", "0" * 64, "latches")])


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
        _write(rep, [("latches", DS.latch_lines(_report_data([row])))])
        f = figures(rep.read_text())
        for cell in LATCHES:
            key = ("leak", cell, "tt, 1.8 V", "27")
            got = {col: f[key + (col,)] for col in ("ours_mean", "ours_min", "ours_max", "kit_mean", "kit_min",
                                                     "kit_max")}
            assert got == {"ours_mean": 6.5, "ours_min": 1.0, "ours_max": 12.0, "kit_mean": 36.5, "kit_min": 20.0,
                           "kit_max": 53.0}, (name, cell, got)
    with pytest.raises(DS.DatasheetError, match="11 leakage states for ours"):
        DS.leak_row([{"design": "ours", "power_w": 1e-12}] * 11 + [{"design": "kit", "power_w": 1e-12}] * 12,
                    c, "R9")


def test_nearest_kit_both_orders_and_just_past_a_tie():
    """char.datasheet.nearest_kit on unequal candidates given in rising, falling and mixed order picks the one
    whose currents are nearest ours every time; moving one candidate just past a tie flips the choice each way;
    check_choice fails when the spec names another cell and passes when it names the nearest."""
    from char import datasheet as DS
    ours = {0: 300e-6, 1: 90e-6}
    cand = {"k1": {0: 150e-6, 1: 60e-6}, "k2": {0: 280e-6, 1: 110e-6}, "k4": {0: 530e-6, 1: 200e-6},
            "k8": {0: 900e-6, 1: 380e-6}}
    for order in (["k1", "k2", "k4", "k8"], ["k8", "k4", "k2", "k1"], ["k4", "k1", "k8", "k2"]):
        best, score = DS.nearest_kit(ours, {k: cand[k] for k in order})
        assert best == "k2", (order, score)
        assert score["k2"] == pytest.approx(abs(math.log(280 / 300)) + abs(math.log(110 / 90)))
    # a tie between a (scaled by f) and b (scaled by 1/f) around ours: a little nearer either way wins
    for eps, want in ((1e-4, "b"), (-1e-4, "a")):
        for order in (("a", "b"), ("b", "a")):
            f = 1.5
            kits = {"a": {0: 300e-6 * (f + eps), 1: 90e-6 * (f + eps)}, "b": {0: 300e-6 / f, 1: 90e-6 / f}}
            best, _ = DS.nearest_kit(ours, {k: kits[k] for k in order})
            assert best == want, (eps, order)
    with pytest.raises(DS.DatasheetError, match="not positive"):
        DS.nearest_kit(ours, {"k1": {0: 0.0, 1: 60e-6}})
    with pytest.raises(DS.DatasheetError, match="nearest in drive is k2"):
        DS.check_choice("llsc__dlxz_4", "k2", {"k2": 0.4, "k4": 1.2}, "k4")
    DS.check_choice("llsc__dlxz_4", "k2", {"k2": 0.4, "k4": 1.2}, "k2")


def test_bitline_greatest_z_cap_both_orders():
    """char.datasheet.bitline_pf takes the greatest Z capacitance of its inputs in any order: 128 x 3 fF plus
    128 x 3.33 um x 97.8 aF/um; a zero or missing capacitance fails."""
    from char import datasheet as DS
    caps = [0.0029, 0.0030, 0.0028, 0.00295]
    want = 128 * 0.0030 + 128 * 3.33 * 97.8e-6
    for order in (sorted(caps), sorted(caps, reverse=True), caps):
        assert DS.bitline_pf(order, 128, 3.33, 97.8) == pytest.approx(want), order
    for bad in ([], [0.003, 0.0]):
        with pytest.raises(DS.DatasheetError):
            DS.bitline_pf(bad, 128, 3.33, 97.8)


def test_unknown_kit_device_fails():
    """A device the kit's corner file does not name (made-up name) fails: its models cannot be read."""
    from char import datasheet as DS
    from char.indep import spice
    sp = spice.load_spec()
    got = DS.kit_device_models(sp, "tt", ["sky130_fd_pr__special_nfet_01v8"])
    assert len(got) == 2 and all(p.is_file() for p in got)
    with pytest.raises(DS.DatasheetError, match="expected 2"):
        DS.kit_device_models(sp, "tt", ["sky130_fd_pr__nokit_nfet"])


def _gate_section(leak_summary, area=(2.0, 3.0)):
    return {"cell": "llsc__nand2_1", "kit": "sky130_fd_sc_hd__nand2_1", "function": "Y = !(A & B)",
            "area": [{"design": "ours", "cells": "llsc__nand2_1", "size": "-", "area": area[0], "source": "-",
                      "run": "nand2_1-A"},
                     {"design": "kit", "cells": "sky130_fd_sc_hd__nand2_1", "size": "-", "area": area[1],
                      "source": "-", "run": "nand2_1-A"}],
            "delays": [], "leak_summary": leak_summary, "leak_states": [], "loads": [0.01, 0.04], "slew_ns": 0.2,
            "extra_devices": []}


def test_gate_leak_least_and_greatest_both_orders(tmp_path):
    """A combinational cell's leakage row (leak_row with its 4 states), the report's table and the worse-than-kit
    list on unequal states given in rising, falling and mixed order: ours 1, 2, 7, 30 pW (mean 10), the kit 3, 4,
    5, 20 pW (mean 8): our least is below the kit's and our greatest above it, so the list holds 'leakage max' and
    'leakage mean' and not 'leakage min' every time; swapping the designs turns that round; 3 or 5 states fail."""
    from char import datasheet as DS
    ours = [1e-12, 2e-12, 7e-12, 30e-12]
    kit = [3e-12, 4e-12, 5e-12, 20e-12]
    c = {"process": "tt", "vdd": 1.8, "temp": 27.0}
    for name, order in (("rising", [0, 1, 2, 3]), ("falling", [3, 2, 1, 0]), ("mixed", [2, 0, 3, 1])):
        for swap in (False, True):
            o, k = (kit, ours) if swap else (ours, kit)
            res = ([{"design": "ours", "power_w": o[i]} for i in order]
                   + [{"design": "kit", "power_w": k[i]} for i in order])
            row = DS.leak_row(res, c, "nand2_1-R3", n_states=4)
            assert (row["ours_min"], row["ours_max"], row["kit_min"], row["kit_max"]) == (
                min(o), max(o), min(k), max(k)), (name, swap)
            sec = _gate_section([row])
            sec["worse"] = DS.worse_than_kit(sec)
            kinds = {w["figure"] for w in sec["worse"]} - {"area"}
            assert kinds == ({"leakage min"} if swap else {"leakage mean", "leakage max"}), (name, swap, kinds)
            rep = tmp_path / f"{name}{swap}.md"
            _write(rep, [("llsc__nand2_1", DS.gate_lines(sec))])
            f = figures(rep.read_text())
            key = ("leak", "llsc__nand2_1", "tt, 1.8 V", "27")
            got = [f[key + (col,)] for col in ("ours_mean", "ours_min", "ours_max", "kit_mean", "kit_min", "kit_max")]
            want = [sum(o) * 1e12 / 4, min(o) * 1e12, max(o) * 1e12, sum(k) * 1e12 / 4, min(k) * 1e12, max(k) * 1e12]
            assert got == pytest.approx(want), (name, swap, got)
            t = tables(rep.read_text())
            listed = {(r[0], r[1]) for rows in t.get("Worse than the kit: llsc__nand2_1", []) for r in rows}
            assert {x for x, _ in listed} == kinds, (name, swap, listed)
    for n in (3, 5):
        res = [{"design": d, "power_w": 1e-12} for d in ("ours", "kit") for _ in range(n)]
        with pytest.raises(DS.DatasheetError, match=f"{n} leakage states for ours, expected 4"):
            DS.leak_row(res, c, "nand2_1-R3", n_states=4)


def test_gate_worse_area_and_delay_each_side():
    """worse_than_kit lists a figure just greater than the kit's and not one just less, for the area, a delay and
    a transition (each side of equality)."""
    from char import datasheet as DS
    for eps, listed in ((1e-6, True), (-1e-6, False)):
        sec = _gate_section([], area=(3.0 + eps, 3.0))
        sec["delays"] = [{"corner": "tt (tt, 1.8 V, 27 C)", "load_pf": 0.01, "kind": "A rise (B=1) -> Y",
                          "z_edge": "fall", "ours": 0.05 + eps, "kit": 0.05, "ours_tr": 0.04 + eps, "kit_tr": 0.04,
                          "run": "nand2_1-R1"}]
        kinds = sorted(w["figure"] for w in DS.worse_than_kit(sec))
        assert kinds == (["area", "delay", "transition"] if listed else []), (eps, kinds)
