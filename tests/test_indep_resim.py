"""Gate j, the re-simulation gate (char/indep/resim.py), on the committed Liberty files and on damaged copies.

- Each committed Liberty (llsc__dlxz_1, llsc__buf_2, llsc__conb_1, llsc__nand2_1, llsc__o21ai_1,
  llsc__a22oi_1, llsc__inv_1 at tt, ss and ffhot, every Liberty corner) must pass, re-simulated on a copy of the repository that holds
  build/pex/<cell>.spice. A missing Liberty or netlist is a failure, not a skip.
- Every table of the latch's tt file is checked at its fixed list of points (four corners, two ends of a
  one-axis table, and one interior point half-way between grid points, interpolated), the named arc too.
- On the results of those runs: every checked value's band rejects the value doubled and halved, the other
  edge's value (where the two edges differ by more than the band; the few entry types whose two edges are
  physically equal are listed in INSEPARABLE and must be reported so), the other sense (for unate arcs the
  flipped sense has no stimulus at all) and, for the leakage figures, the least for the greatest over states.
  The values listed in LISTED_MISSES are each a case of their own, a strict expected failure; every other value
  of that cell and corner is in the main case and must pass.
- Damaged copies of the latch's tt Liberty, each of which must fail (patches tests/cases/indep_resim_*.patch,
  written by tests/cases/make_indep_patches.py, and tests/cases/dmg_liberty_delay_halved.patch): timing_sense
  flipped, cell_rise and cell_fall swapped, one delay halved, the least leakage state given the greatest value,
  cell_leakage_power given the greatest state value, the file truncated, one corner entry of a setup table
  raised by 20% (an entry off the table's centre, which the gate's earlier centre-only check of constraint
  tables did not read); also a missing Liberty, a missing and a garbled netlist, and an entry type the gate
  does not know. Each writes its line to build/reports/damage.txt.
- Just past and just inside the band (edits of the copy): the named arc's cell_rise at 1.02 and 0.98 times the
  relative band on each side, and a short disable delay at 1.02 and 0.98 times the 2 ps absolute floor.

ngspice runs are kept by deck hash in build/indep/cache ($LLSC_INDEP_CACHE): a damaged copy re-runs only the
decks its damage changes. Run time: about 9 minutes on 2 cores with an empty cache (the 21 committed runs),
under a minute when the cache holds them (`make all`'s re-simulation steps fill it).
"""
from __future__ import annotations

import json
import os
import re
from pathlib import Path

import pytest
import yaml

from conftest import PY, ROOT, apply_patch, make_copy, record_damage, run

CACHE = ROOT / "build" / "indep" / "cache"
ENV = {"LLSC_INDEP_CACHE": str(CACHE)}
JOBS = os.environ.get("LLSC_CHAR_JOBS") or "2"
TIMEOUT_S = 3600                         # safety net for one gate run; a time-out is a failure
LATCH = "llsc__dlxz_1"
COMMITTED = [(c, k) for c in ("llsc__dlxz_1", "llsc__buf_2", "llsc__conb_1", "llsc__nand2_1", "llsc__o21ai_1",
                              "llsc__a22oi_1", "llsc__inv_1") for k in ("tt", "ss", "ffhot")]
INSEPARABLE = {"capacitance", "rise_capacitance", "fall_capacitance"}   # rise and fall charge are nearly equal
EXACT = {"area", "max_transition", "max_capacitance"}                  # compared with the LEF / spec exactly

_RUNS: dict = {}


def repo_copy(dest: Path, cells, with_pex=True) -> Path:
    pex = [f"pex/{c}.spice" for c in cells]
    if with_pex:
        missing = [p for p in pex if not (ROOT / "build" / p).is_file()]
        assert not missing, f"missing input build/{missing[0]} (run `make pex`)"
    return make_copy(dest, with_build=tuple(pex) if with_pex else ())


def resim(repo: Path, cell: str, corner: str):
    """Run the gate in the copy; return (rc, output, results dict or None)."""
    rc, out = run([PY, "-m", "char.indep.resim", "--cell", cell, "--corner", corner, "--jobs", JOBS],
                  cwd=repo, timeout=TIMEOUT_S, env=ENV)
    p = repo / "build" / "indep" / "resim" / cell / corner / "results.json"
    return rc, out, (json.loads(p.read_text()) if p.is_file() else None)


def verdicts(out: str) -> list[str]:
    return [l for l in out.splitlines() if l.startswith(("PASS", "FAIL"))]


def committed(tmp_path_factory, cell, corner):
    key = (cell, corner)
    if key not in _RUNS:
        repo = repo_copy(tmp_path_factory.mktemp(f"{cell}_{corner}") / "repo", [cell])
        _RUNS[key] = resim(repo, cell, corner)
    return _RUNS[key]


def check(res, etype, where_start):
    hits = [c for c in res["checks"] if c["etype"] == etype and c["where"].startswith(where_start)]
    assert len(hits) == 1, f"{len(hits)} checks {etype} at {where_start!r}"
    return hits[0]


def failing(res):
    return sorted((c["etype"], c["where"]) for c in res["checks"] if not c["ok"])


# ------------------------------------------------------------------------------------------ the product
@pytest.mark.parametrize("cell,corner", COMMITTED, ids=[f"{c}-{k}" for c, k in COMMITTED])
def test_committed_liberty_passes(tmp_path_factory, cell, corner):
    rc, out, res = committed(tmp_path_factory, cell, corner)
    assert rc == 0 and [l[:4] for l in verdicts(out)] == ["PASS"], out[-3000:]


# Listed misses (NOT_MET.md, "Listed misses"): single checked values whose band cannot reject a wrong value
# (halved, doubled or the other edge's value), each its own case, marked strict: it fails CI the day it passes, so the mark must then
# come off. Every other value of the same cell and corner runs in test_bands_reject_wrong_values and must pass.
# (cell, corner, etype, start of the check's "where", why)
_ENABLE_FALL = "TE->Z enable-fall internal energy (a small negative value) within twice the band's floor"
_SLOW_SETUP = ("at the slowest GATE and D slews (0.8 ns) the rise and fall {0} differ by 13 to 22 ps, under the 5% "
               "band (23 to 24 ps): the band does not reject the other edge's value")
_SLOW_SETUP_FFHOT = ("at ffhot and the slowest GATE and D slews (0.8 ns) the rise and fall {0} differ by 12.7 ps, "
                     "under the 5% band (15 ps): the band does not reject the other edge's value")
_DIS_TR = ("at ss and 0.25 ns the 0-to-Z and 1-to-Z disable transitions differ by 2.5 ps, under the 5% band (8 ps): "
           "the band does not reject the other edge's value")
# The three gates at their chosen sizes (nfet W 0.42 um at L 0.18 um, hvt pfet W 1.0 um at L 0.25 um; their
# committed Liberty re-simulated by `python -m char.indep.resim --cell <gate> --corner tt|ss --jobs 6` on
# 2026-12-18 04:45 UTC): (cell, corner, etype, where, kind, wrong values not rejected), kinds in _GATE_WHY
_GATE_WHY = {
    "edge": "at this point the rise and fall values differ by less than the band: the band does not reject the "
            "other edge's value",
    "energy": "Y fall internal energy (a small value, under 1.4 fJ in magnitude) within twice the band's floor (0.2 "
              "fJ, or 0.5% of C*VDD^2 at the point's load): {0} not rejected",
    "leak": "leakage in this state (under 20 fW) within twice the band's 1e-5 nW (10 fW) floor, where the "
            "simulator's gmin currents are of the same size: {0} not rejected",
    "mean": "cell_leakage_power, the mean of states of a few fW, within twice the band's floor: {0} not rejected",
}
_GATE_MISSES = [
    ("llsc__nand2_1", "tt", "rise_transition", "Y from A, combinational, point (4, 0)", "edge", ""),
    ("llsc__nand2_1", "tt", "fall_transition", "Y from A, combinational, point (4, 0)", "edge", ""),
    ("llsc__nand2_1", "tt", "internal_power fall_power", "Y from A, combinational, point (0, 4)", "energy", "halved"),
    ("llsc__nand2_1", "tt", "internal_power fall_power", "Y from B, combinational, point (0, 4)", "energy", "halved"),
    ("llsc__nand2_1", "tt", "internal_power fall_power", "Y from B, combinational, point (4, 4)", "energy", "halved"),
    ("llsc__nand2_1", "tt", "leakage_power", "when !A&!B", "leak", "doubled, halved"),
    ("llsc__nand2_1", "tt", "leakage_power", "when !A&B", "leak", "doubled, halved"),
    ("llsc__nand2_1", "tt", "leakage_power", "when A&!B", "leak", "halved"),
    ("llsc__nand2_1", "ss", "rise_transition", "Y from A, combinational, point (4, 0)", "edge", ""),
    ("llsc__nand2_1", "ss", "fall_transition", "Y from A, combinational, point (4, 0)", "edge", ""),
    ("llsc__nand2_1", "ss", "internal_power fall_power", "Y from A, combinational, point (0, 4)", "energy", "doubled, halved"),
    ("llsc__nand2_1", "ss", "internal_power fall_power", "Y from A, combinational, point (4, 4)", "energy", "halved"),
    ("llsc__nand2_1", "ss", "internal_power fall_power", "Y from B, combinational, point (0, 4)", "energy", "doubled, halved"),
    ("llsc__nand2_1", "ss", "internal_power fall_power", "Y from B, combinational, point (4, 4)", "energy", "halved"),
    ("llsc__nand2_1", "ss", "leakage_power", "when !A&!B", "leak", "doubled, halved"),
    ("llsc__nand2_1", "ss", "leakage_power", "when !A&B", "leak", "doubled, halved"),
    ("llsc__nand2_1", "ss", "leakage_power", "when A&!B", "leak", "doubled, halved"),
    ("llsc__nand2_1", "ss", "leakage_power", "when A&B", "leak", "halved"),
    ("llsc__nand2_1", "ss", "cell_leakage_power", "mean over the 4 leakage_power states", "mean", "doubled, halved, the least or greatest state value"),
    ("llsc__a22oi_1", "tt", "rise_transition", "Y from A1, combinational, point (4, 0)", "edge", ""),
    ("llsc__a22oi_1", "tt", "fall_transition", "Y from A1, combinational, point (4, 0)", "edge", ""),
    ("llsc__a22oi_1", "tt", "internal_power fall_power", "Y from B1, combinational, point (0, 4)", "energy", "halved"),
    ("llsc__a22oi_1", "tt", "internal_power fall_power", "Y from B1, combinational, point (4, 4)", "energy", "halved"),
    ("llsc__a22oi_1", "tt", "internal_power fall_power", "Y from B2, combinational, point (0, 4)", "energy", "halved"),
    ("llsc__a22oi_1", "tt", "internal_power fall_power", "Y from B2, combinational, point (4, 4)", "energy", "halved"),
    ("llsc__a22oi_1", "tt", "leakage_power", "when !A1&!A2&!B1&!B2", "leak", "halved"),
    ("llsc__a22oi_1", "tt", "leakage_power", "when !A1&!A2&!B1&B2", "leak", "halved"),
    ("llsc__a22oi_1", "tt", "leakage_power", "when !A1&A2&!B1&!B2", "leak", "halved"),
    ("llsc__a22oi_1", "tt", "leakage_power", "when !A1&A2&!B1&B2", "leak", "halved"),
    ("llsc__a22oi_1", "ss", "internal_power fall_power", "Y from B1, combinational, point (0, 4)", "energy", "doubled, halved"),
    ("llsc__a22oi_1", "ss", "internal_power fall_power", "Y from B1, combinational, point (4, 4)", "energy", "halved"),
    ("llsc__a22oi_1", "ss", "internal_power fall_power", "Y from B2, combinational, point (0, 4)", "energy", "doubled, halved"),
    ("llsc__a22oi_1", "ss", "internal_power fall_power", "Y from B2, combinational, point (4, 4)", "energy", "halved"),
    ("llsc__a22oi_1", "ss", "leakage_power", "when !A1&!A2&!B1&!B2", "leak", "doubled, halved"),
    ("llsc__a22oi_1", "ss", "leakage_power", "when !A1&!A2&!B1&B2", "leak", "doubled, halved"),
    ("llsc__a22oi_1", "ss", "leakage_power", "when !A1&!A2&B1&!B2", "leak", "doubled, halved"),
    ("llsc__a22oi_1", "ss", "leakage_power", "when !A1&!A2&B1&B2", "leak", "halved"),
    ("llsc__a22oi_1", "ss", "leakage_power", "when !A1&A2&!B1&!B2", "leak", "doubled, halved"),
    ("llsc__a22oi_1", "ss", "leakage_power", "when !A1&A2&!B1&B2", "leak", "doubled, halved"),
    ("llsc__a22oi_1", "ss", "leakage_power", "when !A1&A2&B1&!B2", "leak", "doubled, halved"),
    ("llsc__a22oi_1", "ss", "leakage_power", "when !A1&A2&B1&B2", "leak", "halved"),
    ("llsc__a22oi_1", "ss", "leakage_power", "when A1&!A2&!B1&!B2", "leak", "doubled, halved"),
    ("llsc__a22oi_1", "ss", "leakage_power", "when A1&!A2&!B1&B2", "leak", "doubled, halved"),
    ("llsc__a22oi_1", "ss", "leakage_power", "when A1&!A2&B1&!B2", "leak", "halved, the opposite extreme over states"),
    ("llsc__a22oi_1", "ss", "leakage_power", "when A1&!A2&B1&B2", "leak", "halved"),
    ("llsc__a22oi_1", "ss", "leakage_power", "when A1&A2&!B1&!B2", "leak", "halved, the opposite extreme over states"),
    ("llsc__a22oi_1", "ss", "leakage_power", "when A1&A2&!B1&B2", "leak", "halved"),
    ("llsc__a22oi_1", "ss", "leakage_power", "when A1&A2&B1&!B2", "leak", "halved"),
    ("llsc__a22oi_1", "ss", "leakage_power", "when A1&A2&B1&B2", "leak", "halved"),
    ("llsc__a22oi_1", "ss", "cell_leakage_power", "mean over the 16 leakage_power states", "mean", "halved, the opposite extreme over states, the least or greatest state value"),
    ("llsc__o21ai_1", "tt", "cell_rise", "Y from B1, combinational, point (0, 0)", "edge", ""),
    ("llsc__o21ai_1", "tt", "cell_fall", "Y from B1, combinational, point (0, 0)", "edge", ""),
    ("llsc__o21ai_1", "tt", "internal_power fall_power", "Y from A1, combinational, point (0, 4)", "energy", "halved"),
    ("llsc__o21ai_1", "tt", "internal_power fall_power", "Y from A1, combinational, point (4, 0)", "energy", "halved"),
    ("llsc__o21ai_1", "tt", "internal_power fall_power", "Y from A1, combinational, point (4, 4)", "energy", "halved"),
    ("llsc__o21ai_1", "tt", "leakage_power", "when !A1&!A2&!B1", "leak", "doubled, halved"),
    ("llsc__o21ai_1", "tt", "leakage_power", "when !A1&A2&!B1", "leak", "halved"),
    ("llsc__o21ai_1", "tt", "leakage_power", "when A1&!A2&!B1", "leak", "halved"),
    ("llsc__o21ai_1", "tt", "leakage_power", "when A1&A2&!B1", "leak", "halved"),
    ("llsc__o21ai_1", "ss", "internal_power fall_power", "Y from A1, combinational, point (4, 4)", "energy", "halved"),
    ("llsc__o21ai_1", "ss", "leakage_power", "when !A1&!A2&!B1", "leak", "doubled, halved"),
    ("llsc__o21ai_1", "ss", "leakage_power", "when !A1&!A2&B1", "leak", "doubled, halved"),
    ("llsc__o21ai_1", "ss", "leakage_power", "when !A1&A2&!B1", "leak", "doubled, halved"),
    ("llsc__o21ai_1", "ss", "leakage_power", "when !A1&A2&B1", "leak", "halved"),
    ("llsc__o21ai_1", "ss", "leakage_power", "when A1&!A2&!B1", "leak", "doubled, halved"),
    ("llsc__o21ai_1", "ss", "leakage_power", "when A1&!A2&B1", "leak", "halved"),
    ("llsc__o21ai_1", "ss", "leakage_power", "when A1&A2&!B1", "leak", "doubled, halved"),
    ("llsc__o21ai_1", "ss", "leakage_power", "when A1&A2&B1", "leak", "halved"),
    ("llsc__o21ai_1", "ss", "cell_leakage_power", "mean over the 8 leakage_power states", "mean", "doubled, halved, the opposite extreme over states, the least or greatest state value"),
    # the inverter at its chosen sizes (nfet W 0.42 um at L 0.18 um, hvt pfet W 1.0 um at L 0.25 um; its committed
    # Liberty re-simulated by `python -m char.indep.resim --cell llsc__inv_1 --corner tt|ss --jobs 2` on
    # 2026-12-18 10:52 UTC)
    ("llsc__inv_1", "tt", "leakage_power", "when !A", "leak", "halved"),
    ("llsc__inv_1", "ss", "internal_power fall_power", "Y from A, combinational, point (0, 4)", "energy", "halved"),
    ("llsc__inv_1", "ss", "internal_power fall_power", "Y from A, combinational, point (4, 4)", "energy", "halved"),
    ("llsc__inv_1", "ss", "leakage_power", "when !A", "leak", "doubled, halved, the opposite extreme over states"),
    ("llsc__inv_1", "ss", "leakage_power", "when A", "leak", "doubled, halved, the opposite extreme over states"),
    ("llsc__inv_1", "ss", "cell_leakage_power", "mean over the 2 leakage_power states", "mean", "doubled, halved, the opposite extreme over states, the least or greatest state value"),
    # every gate at ffhot (ff, 1.95 V, 125 C; the committed Liberty re-simulated by `python -m char.indep.resim
    # --cell <gate> --corner all --jobs 6`, step resim-gates of `make all`, 2026-12-19 01:33 UTC): the hvt
    # pull-ups at 1.95 V bring rise and fall within 5% of each other at many points, and the fall energies are
    # small
    ("llsc__nand2_1", "ffhot", "cell_rise", "Y from A, combinational, point (0, 0)", "edge", ""),
    ("llsc__nand2_1", "ffhot", "cell_rise", "Y from A, combinational, point (0, 4)", "edge", ""),
    ("llsc__nand2_1", "ffhot", "rise_transition", "Y from A, combinational, point (0, 0)", "edge", ""),
    ("llsc__nand2_1", "ffhot", "rise_transition", "Y from A, combinational, point (0, 4)", "edge", ""),
    ("llsc__nand2_1", "ffhot", "rise_transition", "Y from A, combinational, point (4, 0)", "edge", ""),
    ("llsc__nand2_1", "ffhot", "rise_transition", "Y from A, combinational, point (2.5, 2.5)", "edge", ""),
    ("llsc__nand2_1", "ffhot", "cell_fall", "Y from A, combinational, point (0, 0)", "edge", ""),
    ("llsc__nand2_1", "ffhot", "cell_fall", "Y from A, combinational, point (0, 4)", "edge", ""),
    ("llsc__nand2_1", "ffhot", "fall_transition", "Y from A, combinational, point (0, 0)", "edge", ""),
    ("llsc__nand2_1", "ffhot", "fall_transition", "Y from A, combinational, point (0, 4)", "edge", ""),
    ("llsc__nand2_1", "ffhot", "fall_transition", "Y from A, combinational, point (4, 0)", "edge", ""),
    ("llsc__nand2_1", "ffhot", "fall_transition", "Y from A, combinational, point (4, 4)", "edge", ""),
    ("llsc__nand2_1", "ffhot", "fall_transition", "Y from A, combinational, point (2.5, 2.5)", "edge", ""),
    ("llsc__nand2_1", "ffhot", "cell_rise", "Y from B, combinational, point (0, 4)", "edge", ""),
    ("llsc__nand2_1", "ffhot", "rise_transition", "Y from B, combinational, point (0, 4)", "edge", ""),
    ("llsc__nand2_1", "ffhot", "rise_transition", "Y from B, combinational, point (4, 4)", "edge", ""),
    ("llsc__nand2_1", "ffhot", "rise_transition", "Y from B, combinational, point (2.5, 2.5)", "edge", ""),
    ("llsc__nand2_1", "ffhot", "cell_fall", "Y from B, combinational, point (0, 4)", "edge", ""),
    ("llsc__nand2_1", "ffhot", "fall_transition", "Y from B, combinational, point (0, 4)", "edge", ""),
    ("llsc__nand2_1", "ffhot", "fall_transition", "Y from B, combinational, point (4, 4)", "edge", ""),
    ("llsc__nand2_1", "ffhot", "fall_transition", "Y from B, combinational, point (2.5, 2.5)", "edge", ""),
    ("llsc__nand2_1", "ffhot", "internal_power fall_power", "Y from A, combinational, point (0, 4)", "energy", "halved"),
    ("llsc__nand2_1", "ffhot", "internal_power fall_power", "Y from A, combinational, point (4, 4)", "energy", "halved"),
    ("llsc__nand2_1", "ffhot", "internal_power fall_power", "Y from B, combinational, point (0, 4)", "energy", "halved"),
    ("llsc__nand2_1", "ffhot", "internal_power fall_power", "Y from B, combinational, point (4, 0)", "energy", "doubled and halved"),
    ("llsc__nand2_1", "ffhot", "internal_power fall_power", "Y from B, combinational, point (4, 4)", "energy", "halved"),
    ("llsc__o21ai_1", "ffhot", "cell_rise", "Y from B1, combinational, point (0, 4)", "edge", ""),
    ("llsc__o21ai_1", "ffhot", "rise_transition", "Y from B1, combinational, point (4, 4)", "edge", ""),
    ("llsc__o21ai_1", "ffhot", "cell_fall", "Y from B1, combinational, point (0, 4)", "edge", ""),
    ("llsc__o21ai_1", "ffhot", "fall_transition", "Y from B1, combinational, point (4, 4)", "edge", ""),
    ("llsc__o21ai_1", "ffhot", "internal_power fall_power", "Y from A1, combinational, point (0, 0)", "energy", "halved"),
    ("llsc__o21ai_1", "ffhot", "internal_power fall_power", "Y from A1, combinational, point (0, 4)", "energy", "halved"),
    ("llsc__o21ai_1", "ffhot", "internal_power fall_power", "Y from A1, combinational, point (4, 4)", "energy", "halved"),
    ("llsc__o21ai_1", "ffhot", "internal_power fall_power", "Y from A1, combinational, point (2.5, 2.5)", "energy", "halved"),
    ("llsc__a22oi_1", "ffhot", "rise_transition", "Y from A1, combinational, point (4, 0)", "edge", ""),
    ("llsc__a22oi_1", "ffhot", "fall_transition", "Y from A1, combinational, point (4, 0)", "edge", ""),
    ("llsc__a22oi_1", "ffhot", "internal_power fall_power", "Y from B1, combinational, point (0, 4)", "energy", "halved"),
    ("llsc__a22oi_1", "ffhot", "internal_power fall_power", "Y from B1, combinational, point (4, 0)", "energy", "doubled and halved"),
    ("llsc__a22oi_1", "ffhot", "internal_power fall_power", "Y from B1, combinational, point (4, 4)", "energy", "halved"),
    ("llsc__a22oi_1", "ffhot", "internal_power fall_power", "Y from B2, combinational, point (0, 4)", "energy", "halved"),
    ("llsc__a22oi_1", "ffhot", "internal_power fall_power", "Y from B2, combinational, point (4, 0)", "energy", "halved"),
    ("llsc__a22oi_1", "ffhot", "internal_power fall_power", "Y from B2, combinational, point (4, 4)", "energy", "halved"),
    ("llsc__inv_1", "ffhot", "internal_power fall_power", "Y from A, combinational, point (4, 4)", "energy", "halved"),
]

LISTED_MISSES = [
    ("llsc__dlxz_1", "tt", "internal_power fall_power", "Z from TE, three_state_enable, point (0, 4)",
     _ENABLE_FALL + " (0.5% of C*VDD^2 = 0.65 fJ at 40 fF): halved is not rejected"),
    ("llsc__dlxz_1", "tt", "setup_falling rise_constraint", "D against GATE, setup_falling, point (4, 4)",
     _SLOW_SETUP.format("setup")),
    ("llsc__dlxz_1", "tt", "setup_falling fall_constraint", "D against GATE, setup_falling, point (4, 4)",
     _SLOW_SETUP.format("setup")),
    ("llsc__dlxz_1", "tt", "hold_falling rise_constraint", "D against GATE, hold_falling, point (4, 4)",
     _SLOW_SETUP.format("hold")),
    ("llsc__dlxz_1", "tt", "hold_falling fall_constraint", "D against GATE, hold_falling, point (4, 4)",
     _SLOW_SETUP.format("hold")),
    ("llsc__dlxz_1", "ss", "three_state_disable rise_transition", "Z from TE, three_state_disable, point (5.5,)",
     _DIS_TR),
    ("llsc__dlxz_1", "ss", "three_state_disable fall_transition", "Z from TE, three_state_disable, point (5.5,)",
     _DIS_TR),
    ("llsc__dlxz_1", "ss", "internal_power fall_power", "Z from TE, three_state_enable, point (0, 0)",
     _ENABLE_FALL + " (0.2 fJ at 2 fF): halved is not rejected"),
    ("llsc__dlxz_1", "ss", "internal_power fall_power", "Z from TE, three_state_enable, point (0, 4)",
     _ENABLE_FALL + " (0.5% of C*VDD^2 = 0.51 fJ at 40 fF): doubled and halved are not rejected"),
    ("llsc__dlxz_1", "ss", "internal_power fall_power", "Z from TE, three_state_enable, point (4, 4)",
     _ENABLE_FALL + " (0.51 fJ at 40 fF): halved is not rejected"),
    ("llsc__dlxz_1", "ss", "three_state_disable cell_rise", "Z from TE, three_state_disable, point (0,)",
     "at ss and 0.05 ns the disable delay is 3.5 ps, under twice the band's 2 ps floor: halved (1.8 ps) is not "
     "rejected"),
    ("llsc__dlxz_1", "ffhot", "internal_power fall_power", "Z from TE, three_state_enable, point (0, 4)",
     _ENABLE_FALL + " (0.5% of C*VDD^2 = 0.76 fJ at 40 fF and 1.95 V): halved is not rejected"),
    ("llsc__dlxz_1", "ffhot", "internal_power fall_power", "Z from TE, three_state_enable, point (4, 4)",
     _ENABLE_FALL + " (0.76 fJ at 40 fF): halved is not rejected"),
    ("llsc__dlxz_1", "ffhot", "setup_falling rise_constraint", "D against GATE, setup_falling, point (4, 4)",
     _SLOW_SETUP_FFHOT.format("setup")),
    ("llsc__dlxz_1", "ffhot", "setup_falling fall_constraint", "D against GATE, setup_falling, point (4, 4)",
     _SLOW_SETUP_FFHOT.format("setup")),
    ("llsc__dlxz_1", "ffhot", "hold_falling rise_constraint", "D against GATE, hold_falling, point (4, 4)",
     _SLOW_SETUP_FFHOT.format("hold")),
    ("llsc__dlxz_1", "ffhot", "hold_falling fall_constraint", "D against GATE, hold_falling, point (4, 4)",
     _SLOW_SETUP_FFHOT.format("hold")),
] + [(c, k, e, w, _GATE_WHY[kind].format(what)) for c, k, e, w, kind, what in _GATE_MISSES]


def miss_id(m) -> str:
    return f"{m[0]}-{m[1]}: {m[2]} {m[3]}"


def is_listed(cell, corner, c) -> bool:
    return any(m[0] == cell and m[1] == corner and c["etype"] == m[2] and c["where"].startswith(m[3])
               for m in LISTED_MISSES)


def band_problems(c) -> list[str]:
    """What wrong values the band of one checked value fails to reject (empty when it rejects them all)."""
    problems = []
    if c["mine"] is None or c["lib"] == 0 or "alts" not in c:
        return problems
    a = c["alts"]
    tag = f"{c['etype']} {c['where'][:70]}"
    if c["etype"] in EXACT or c["note"].startswith("equals"):
        return problems
    for k in ("doubled", "halved"):
        if k not in a or not a[k][1]:
            problems.append(f"{tag}: band does not reject the value {k}")
    if "other_edge" in a and not a["other_edge"][1] and c["etype"] not in INSEPARABLE:
        problems.append(f"{tag}: band does not reject the other edge's value {a['other_edge'][0]}")
    if c["etype"] in INSEPARABLE and "other_edge" in a and a["other_edge"][1]:
        problems.append(f"{tag}: listed as inseparable but the band rejects the other edge: update INSEPARABLE")
    if "other_sense" in a and a["other_sense"][0] is not None and not a["other_sense"][1]:
        problems.append(f"{tag}: band does not reject the other sense's value")
    if c["etype"] in ("leakage_power", "cell_leakage_power"):
        lo, hi = a.get("least over states"), a.get("greatest over states")
        if not (lo and hi):
            problems.append(f"{tag}: least and greatest over states not recorded")
        elif lo[0] != hi[0]:
            far = lo if abs(lo[0] - c["mine"]) > abs(hi[0] - c["mine"]) else hi
            if not far[1]:
                problems.append(f"{tag}: band does not reject the opposite extreme over states {far[0]}")
            if c["etype"] == "cell_leakage_power" and not (lo[1] and hi[1]):
                problems.append(f"{tag}: band does not reject the least or the greatest state value")
    return problems


@pytest.mark.parametrize("cell,corner", COMMITTED, ids=[f"{c}-{k}" for c, k in COMMITTED])
def test_bands_reject_wrong_values(tmp_path_factory, cell, corner):
    """Every checked value but the listed misses: its band rejects the wrong values (doubled, halved, other
    edge, other sense, the opposite extreme over states)."""
    rc, out, res = committed(tmp_path_factory, cell, corner)
    assert res is not None, out[-3000:]
    for m in LISTED_MISSES:
        if (m[0], m[1]) == (cell, corner):
            hits = [c for c in res["checks"] if c["etype"] == m[2] and c["where"].startswith(m[3])]
            assert len(hits) == 1, f"listed miss {miss_id(m)} matches {len(hits)} checked values"
    problems = [p for c in res["checks"] if not is_listed(cell, corner, c) for p in band_problems(c)]
    assert not problems, "\n".join(problems)


@pytest.mark.parametrize("miss", [pytest.param(m, marks=pytest.mark.xfail(strict=True, reason=m[4]))
                                  for m in LISTED_MISSES], ids=[miss_id(m) for m in LISTED_MISSES])
def test_listed_band_miss(tmp_path_factory, miss):
    """One listed miss: the band of this one value must reject its wrong values (it does not: strict xfail)."""
    rc, out, res = committed(tmp_path_factory, miss[0], miss[1])
    assert res is not None, out[-3000:]
    hits = [c for c in res["checks"] if c["etype"] == miss[2] and c["where"].startswith(miss[3])]
    assert len(hits) == 1, f"{miss_id(miss)} matches {len(hits)} checked values"
    problems = band_problems(hits[0])
    assert not problems, "\n".join(problems)


def fixed_points(n: int, m: int) -> list[str]:
    """The gate's fixed list for an n x m table, written out here: the four corners, then the interior point
    half-way between grid points in the middle cell."""
    mid = lambda k: f"{(k - 1) // 2 + 0.5:g}"
    return ["(0, 0)", f"(0, {m - 1})", f"({n - 1}, 0)", f"({n - 1}, {m - 1})", f"({mid(n)}, {mid(m)})"]


def test_named_arc_at_the_fixed_points_in_spec_band(tmp_path_factory):
    rc, out, res = committed(tmp_path_factory, LATCH, "tt")
    assert res is not None, out[-3000:]
    import yaml
    sp = yaml.safe_load((ROOT / "spec" / "library.yaml").read_text())
    n, m = len(sp["characterisation"]["input_slews_ns"]), len(sp["characterisation"]["loads_pf"])
    named = [c for c in res["checks"] if c["note"] == "named arc (a)"]
    assert [c["where"].split(" (slew")[0] for c in named] == [
        f"Z from D, combinational, point {p}" for p in fixed_points(n, m)]
    tol = sp["tolerances"]["arc_resim"]
    for c in named:
        assert c["band"] == [tol["rel"], tol["abs_ns"]]
        assert c["ok"], c


def test_every_table_checked_at_its_fixed_points(tmp_path_factory):
    """Every table of the latch's tt Liberty (timing, constraint, internal power) is checked at its corners
    and one interior point; the interior point's Liberty value is the table interpolated there."""
    rc, out, res = committed(tmp_path_factory, LATCH, "tt")
    assert res is not None, out[-3000:]
    from char.indep import libread
    lib = libread.parse(ROOT / "cells" / LATCH / f"{LATCH}__tt.lib")
    n_tables = sum(len(g.groups) for c in lib.sub("cell") for p in c.sub("pin")
                   for g in p.sub("timing") + p.sub("internal_power"))
    assert len(res["tables"]) == n_tables, (len(res["tables"]), n_tables)
    for t in res["tables"]:
        cs = [c for c in res["checks"] if c["table"] == t["table"]]
        pts = [c["where"].split("point ", 1)[1].split(")", 1)[0] + ")" for c in cs]
        coords = [[float(x) for x in re.findall(r"[0-9.]+", p)] for p in pts]
        dims = [int(max(c[k] for c in coords)) for k in range(len(coords[0]))]
        want = fixed_points(dims[0] + 1, dims[1] + 1) if len(dims) == 2 else \
            ["(0,)", f"({dims[0]},)", f"({dims[0] // 2 + 0.5:g},)"]
        assert sorted(pts) == sorted(want), (t["table"], pts, want)
        assert t["checked"] == t["points"] == len(want), t


# ------------------------------------------------------------------------------------------ damaged copies
PATCH_CASES = [
    ("indep_resim_sense_flipped.patch", "D->Z timing_sense flipped"),
    ("indep_resim_rise_fall_swapped.patch", "D->Z cell_rise/cell_fall swapped"),
    ("dmg_liberty_delay_halved.patch", "D->Z cell_rise/2"),
    ("indep_resim_leak_min_for_max.patch", "least leakage state = greatest"),
    ("indep_resim_cell_leak_max.patch", "cell_leakage_power = greatest state"),
    ("indep_resim_truncated.patch", "Liberty truncated"),
    ("indep_resim_constraint_corner.patch", "one corner entry of a setup table +20%"),
]


# the entry indep_resim_constraint_corner changes: the last row and column of the setup table
_NC = len(yaml.safe_load((ROOT / "spec" / "library.yaml").read_text())["characterisation"]["constraint_slews_ns"])
CONSTRAINT_CORNER = f"D against GATE, setup_falling, point ({_NC - 1}, {_NC - 1})"


def _caught_for_the_reason(patch, out, res):
    """(caught, detail): the failure must come from the damaged entry (not from anything else)."""
    v = verdicts(out)
    if patch == "indep_resim_sense_flipped.patch":
        hit = [l for l in v if "negative_unate" in l and "contradicts" in l]
        return bool(hit), (hit or v or ["no verdict"])[0][:200]
    if patch == "indep_resim_truncated.patch":
        hit = [l for l in v if "truncated" in l]
        return bool(hit), (hit or v or ["no verdict"])[0][:200]
    if res is None:
        return False, "no results.json"
    if patch in ("indep_resim_rise_fall_swapped.patch", "dmg_liberty_delay_halved.patch"):
        bad = [check(res, "cell_rise", "Z from D, combinational, point (0, 0)")]
    elif patch == "indep_resim_constraint_corner.patch":
        # the damaged entry is a corner of the table: its own check fails, and nothing outside that table
        corner = check(res, "setup_falling rise_constraint", CONSTRAINT_CORNER)
        others = [c for c in res["checks"] if not c["ok"] and c["table"] != corner["table"]]
        if others:
            return False, f"{len(others)} values of other tables outside their band, first {others[0]['where'][:80]}"
        bad = [corner]
    elif patch == "indep_resim_leak_min_for_max.patch":
        bad = [c for c in res["checks"] if c["etype"] == "leakage_power" and not c["ok"]]
        if len(bad) != 1:
            return False, f"{len(bad)} leakage states outside their band"
    elif patch == "indep_resim_cell_leak_max.patch":
        bad = [check(res, "cell_leakage_power", "mean")]
    else:
        return False, "unknown case"
    c = bad[0]
    return not c["ok"], (f"{c['etype']} {c['where'][:60]}: Liberty {c['lib']:.6g}, bench {c['mine']:.6g}, "
                         f"band rel {c['band'][0]} abs {c['band'][1]} -> {'outside' if not c['ok'] else 'inside'}")


@pytest.mark.parametrize("patch,fault", PATCH_CASES, ids=[p[0].replace(".patch", "") for p in PATCH_CASES])
def test_damaged_liberty_fails(tmp_path, patch, fault):
    repo = repo_copy(tmp_path / "repo", [LATCH])
    apply_patch(repo, patch)
    rc, out, res = resim(repo, LATCH, "tt")
    why, detail = _caught_for_the_reason(patch, out, res)
    caught = rc not in (0, 124) and [l[:4] for l in verdicts(out)] == ["FAIL"] and why
    record_damage(f"{patch.replace('.patch', '')}: {fault}", "char.indep.resim", caught, detail)
    assert caught, out[-3000:]


def test_missing_liberty_fails(tmp_path):
    repo = repo_copy(tmp_path / "repo", [LATCH])
    (repo / "cells" / LATCH / f"{LATCH}__tt.lib").unlink()
    rc, out, _ = resim(repo, LATCH, "tt")
    caught = rc != 0 and any("Liberty file missing" in l for l in verdicts(out))
    record_damage("indep: Liberty removed", "char.indep.resim", caught, (verdicts(out) or ["no verdict"])[0][:200])
    assert caught, out


def test_missing_netlist_fails(tmp_path):
    repo = repo_copy(tmp_path / "repo", [LATCH], with_pex=False)
    rc, out, _ = resim(repo, LATCH, "tt")
    caught = rc != 0 and any("netlist missing" in l for l in verdicts(out))
    record_damage("indep: pex netlist removed", "char.indep.resim", caught, (verdicts(out) or ["no verdict"])[0][:200])
    assert caught, out


def test_garbled_netlist_fails(tmp_path):
    repo = repo_copy(tmp_path / "repo", [LATCH])
    net = repo / "build" / "pex" / f"{LATCH}.spice"
    lines = net.read_text().splitlines()
    k = next(i for i, l in enumerate(lines) if l.startswith("X"))
    lines[k] = lines[k].replace("sky130_fd_pr__", "sky130_fd_pr_garbled__", 1)
    net.write_text("\n".join(lines) + "\n")
    rc, out, _ = resim(repo, LATCH, "tt")
    caught = rc != 0 and [l[:4] for l in verdicts(out)] == ["FAIL"] and "ngspice" in out
    record_damage("indep: pex netlist garbled (unknown device)", "char.indep.resim", caught,
                  (verdicts(out) or ["no verdict"])[0][:200])
    assert caught, out[-3000:]


def test_unknown_entry_type_fails(tmp_path):
    repo = repo_copy(tmp_path / "repo", [LATCH])
    lib = repo / "cells" / LATCH / f"{LATCH}__tt.lib"
    text = lib.read_text()
    new = re.sub(r"(\n(\s*)area : [^\n]*\n)", r"\1\2dont_touch : true;\n", text, count=1)
    assert new != text
    lib.write_text(new)
    rc, out, _ = resim(repo, LATCH, "tt")
    caught = rc != 0 and any("does not know" in l and "dont_touch" in l for l in verdicts(out))
    record_damage("indep: Liberty entry type the bench does not know", "char.indep.resim", caught,
                  (verdicts(out) or ["no verdict"])[0][:200])
    assert caught, out


# ------------------------------------------------------------------------------------------ limits
def set_table_value(text: str, pin: str, related: str, ttype: str, table: str, pt: tuple, value: float) -> str:
    """The Liberty text with one table value replaced (located with the bench's own reader)."""
    from char.indep import libread
    lib = libread.parse_text(text)
    grp = None
    for c in lib.sub("cell"):
        for p in c.sub("pin"):
            if p.arg != pin:
                continue
            for t in p.sub("timing"):
                if t.attr("related_pin") == related and t.attr("timing_type", "combinational") == ttype:
                    grp = [g for g in t.groups if g.name == table][0]
    assert grp is not None
    vline = [a for a in grp.attrs if a.name == "values"][0].line
    lines = text.split("\n")
    row = pt[0] if len(pt) == 2 else 0
    col = pt[1] if len(pt) == 2 else pt[0]
    k = vline - 1 + row
    q = lines[k].index('"')
    head, body = lines[k][:q + 1], lines[k][q + 1:]
    inner, tail = body.split('"', 1)
    nums = [x.strip() for x in inner.split(",")]
    nums[col] = f"{value:.9g}"
    lines[k] = head + ", ".join(nums) + '"' + tail
    out = "\n".join(lines)
    rows = libread.table([g for g in [grp] if g][0])[2]
    new_rows = None
    for c in libread.parse_text(out).sub("cell"):
        for p in c.sub("pin"):
            for t in p.sub("timing"):
                if p.arg == pin and t.attr("related_pin") == related and \
                        t.attr("timing_type", "combinational") == ttype:
                    new_rows = libread.table([g for g in t.groups if g.name == table][0])[2]
    changed = [(i, j) for i in range(len(rows)) for j in range(len(rows[i])) if rows[i][j] != new_rows[i][j]]
    assert changed == [(row, col)], changed
    return out


LIMIT_CASES = [
    # (id, entry, side, factor of the band, must the check pass)
    ("named-rel-above-past", "named", +1, 1.02, False),
    ("named-rel-above-inside", "named", +1, 0.98, True),
    ("named-rel-below-past", "named", -1, 1.02, False),
    ("named-rel-below-inside", "named", -1, 0.98, True),
    ("disable-abs-above-past", "disable", +1, 1.02, False),
    ("disable-abs-above-inside", "disable", +1, 0.98, True),
    ("disable-abs-below-past", "disable", -1, 1.02, False),
    ("disable-abs-below-inside", "disable", -1, 0.98, True),
]
ENTRIES = {
    "named": ("Z", "D", "combinational", "cell_rise", (0, 0), "Z from D, combinational, point (0, 0)", "cell_rise"),
    "disable": ("Z", "TE", "three_state_disable", "cell_rise", (0,), "Z from TE, three_state_disable, point (0,)",
                "three_state_disable cell_rise"),
}


@pytest.mark.parametrize("cid,entry,side,factor,ok", LIMIT_CASES, ids=[c[0] for c in LIMIT_CASES])
def test_band_edges(tmp_path_factory, cid, entry, side, factor, ok):
    rc0, out0, base = committed(tmp_path_factory, LATCH, "tt")
    assert base is not None, out0[-3000:]
    pin, rel, tt, table, pt, where, etype = ENTRIES[entry]
    c = check(base, etype, where)
    mine, (brel, babs) = c["mine"], c["band"]
    width = max(brel * abs(mine), babs)
    if entry == "named":
        assert brel * abs(mine) > babs, "the named arc's band should be the relative one here"
    else:
        assert babs > brel * abs(mine), "the disable delay's band should be the absolute floor here"
    value = mine + side * factor * width
    repo = repo_copy(tmp_path_factory.mktemp(cid) / "repo", [LATCH])
    lib = repo / "cells" / LATCH / f"{LATCH}__tt.lib"
    lib.write_text(set_table_value(lib.read_text(), pin, rel, tt, table, pt, value))
    rc, out, res = resim(repo, LATCH, "tt")
    assert res is not None, out[-3000:]
    got = check(res, etype, where)
    assert abs(got["mine"] - mine) < 1e-12, "the simulation changed between runs"
    assert got["ok"] == ok, got
    others = [f for f in failing(res) if f != (etype, got["where"])]
    assert others == [f for f in failing(base) if f != (etype, c["where"])], "other checks changed"
    if not ok:
        assert rc != 0 and [l[:4] for l in verdicts(out)] == ["FAIL"], out[-2000:]
