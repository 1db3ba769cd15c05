"""Damaged copies of the logic gates' layouts against LVS and the functional simulation (issue 7, item 4: "AOI22
with A1 and B1 exchanged in the layout, OAI21 with A1 and B1 exchanged (LVS and the functional simulation must
each catch both), and AOI22's series node between its two nfets cut (LVS and the functional simulation)").

- tests/cases/dmg_a22oi_a1_b1_exchanged.patch, dmg_o21ai_a1_b1_exchanged.patch: the layout source names the pin
  shape and label on A1's poly contact B1 and the other way round; the layout is then a whole gate of the
  function with A1 and B1 exchanged (every output driven).
- tests/cases/dmg_a22oi_series_cut.patch: the AOI22's n diffusion strip is drawn in two pieces 0.1 um apart in
  the middle of the series node between the A2 and A1 gates: the A1-A2 pull-down is open, and Y floats at
  A1 = A2 = 1 with B1, B2 not both 1.
(All three written by tests/cases/make_dmg_patches.py.) On each copy (damage_helpers.damaged_copy: the patch
applied, the cell's GDS rebuilt in the copy):
  - signoff.lvs must fail (netgen's verdict);
  - signoff.extract --mode pex must pass (an extraction, not a check) and char.functional --pex must fail at tt
    and at ss, on the damaged pex netlist (the decks it ran include it). The vectors it fails on: for the
    exchanged pins, exactly those where the exchanged function differs from the spec's (at both corners, every
    time such a vector is applied); for the series cut, only vectors with A1 = A2 = 1, and each of the three
    floating vectors in the toggle pass (entered from Y = 1), at both corners.
Each gate's result on each copy writes one line to build/reports/damage.txt (conftest.record_damage).

Needs build/gds/ tap and fill GDS (make cells). Run time: about 40 s (three copies with a gate build each, LVS
and extraction about 1 s each, the functional gate a few seconds with its two corners side by side).
"""
import re

import pytest

from char import cells
from conftest import PY, record_damage, run
from damage_helpers import damaged_copy, gate_verdict
from signoff_helpers import failed, gate, passed

A22OI, O21AI = "llsc__a22oi_1", "llsc__o21ai_1"
FUNCTIONAL_TIMEOUT_S = 1800      # safety net; a time-out fails the test (conftest.run)

# id -> (patch, cell, fault text for the damage list)
COPIES = {
    "a22oi_a1_b1": ("dmg_a22oi_a1_b1_exchanged.patch", A22OI, "dmg_a22oi_a1_b1_exchanged: layout pins A1<->B1"),
    "o21ai_a1_b1": ("dmg_o21ai_a1_b1_exchanged.patch", O21AI, "dmg_o21ai_a1_b1_exchanged: layout pins A1<->B1"),
    "a22oi_series_cut": ("dmg_a22oi_series_cut.patch", A22OI, "dmg_a22oi_series_cut: n diffusion cut in na"),
}
_REPOS = {}


def copy_of(tmp_path_factory, key):
    if key not in _REPOS:
        patch, cell, _ = COPIES[key]
        _REPOS[key] = damaged_copy(tmp_path_factory, patch, cell)
    return _REPOS[key]


def spec_profile(cell):
    from char import netlist
    return cells.profile(netlist.spec(), cell)


def exchanged_vectors(cell):
    """Vectors (as 'A1=.. A2=..' text) where the spec's function with A1 and B1 exchanged differs from it."""
    prof = spec_profile(cell)
    ins, f = prof["inputs"], prof["functions"]["Y"]
    out = set()
    for code in range(2 ** len(ins)):
        v = {p: (code >> (len(ins) - 1 - k)) & 1 for k, p in enumerate(ins)}
        w = {**v, "A1": v["B1"], "B1": v["A1"]}
        if cells.evaluate(f, v) != cells.evaluate(f, w):
            out.add(" ".join(f"{p}={v[p]}" for p in ins))
    return out


ROW = re.compile(r"^\s*\d+ (gray|toggle Y): (.*?) -> Y \(after (\S+)\)\s+expect ([01])\s+V = \S+ V\s+(ok|FAIL)$")


def rows_by_corner(out):
    """{corner: [(pass, vector text, previous, expected, verdict)]} from the gate's tables."""
    res, cur = {}, None
    for l in out.splitlines():
        m = re.match(r"^corner (\w+) \(", l)
        if m:
            cur = res.setdefault(m.group(1), [])
            continue
        m = ROW.match(l)
        if m and cur is not None:
            cur.append(m.groups())
    return res


@pytest.mark.parametrize("key", list(COPIES))
def test_lvs_fails(tmp_path_factory, key):
    repo, (_, cell, fault) = copy_of(tmp_path_factory, key), COPIES[key]
    rc, out = gate("lvs", ["--cell", cell], repo)
    caught = failed(rc, out) and "netgen" in out
    record_damage(fault, "signoff.lvs", caught, gate_verdict(out))
    assert caught, out


@pytest.mark.parametrize("key", list(COPIES))
def test_functional_fails_on_pex(tmp_path_factory, key):
    repo, (_, cell, fault) = copy_of(tmp_path_factory, key), COPIES[key]
    rc, out = gate("extract", ["--cell", cell, "--mode", "pex"], repo)
    assert passed(rc, out), f"the pex extraction of the damaged layout did not run:\n{out}"
    pex = repo / "build" / "pex" / f"{cell}.spice"
    assert pex.is_file(), f"no pex netlist {pex}"
    rc, out = run([PY, "-m", "char.functional", "--cell", cell, "--pex"], cwd=repo, timeout=FUNCTIONAL_TIMEOUT_S)
    decks = sorted((repo / "build" / "char" / cell).glob("*/functional/deck.sp"))
    assert len(decks) == 2, f"char.functional wrote {len(decks)} decks, not one per corner:\n{out}"
    for d in decks:
        assert f".include {pex}" in d.read_text(), f"{d} does not include the damaged pex netlist {pex}"
    lines = [l for l in out.splitlines() if l.startswith(("PASS", "FAIL"))]
    rows = rows_by_corner(out)
    ok = rc not in (0, 124) and len(lines) == 1 and lines[0].startswith("FAIL functional") and \
        "corner(s) tt ss failed of tt ss" in lines[0] and sorted(rows) == ["ss", "tt"]
    for corner, rs in rows.items():
        bad = {r[1] for r in rs if r[4] == "FAIL"}
        if key.endswith("a1_b1"):
            want = exchanged_vectors(cell)
            # every application of a differing vector fails, and nothing else
            ok = ok and bool(want) and bad == want and all((r[4] == "FAIL") == (r[1] in want) for r in rs)
        else:
            floating = {f"A1=1 A2=1 {b}" for b in ("B1=0 B2=0", "B1=0 B2=1", "B1=1 B2=0")}
            toggled = {r[1] for r in rs if r[0] == "toggle Y" and r[4] == "FAIL"}
            ok = ok and bad <= floating and toggled == floating
    record_damage(fault, "char.functional --pex", ok, gate_verdict(out))
    assert ok, out
