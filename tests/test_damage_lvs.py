"""Damaged copies of our latch's layout against LVS and the functional simulation (issue item 6, faults 2, 3).

- tests/cases/dmg_contact_removed.patch: the licon of the poly contact on column a3 is erased. It is the only
  contact of net D (it joins the D pin's li1 to the gates of P3A and N3A), so D is open: signoff.lvs must fail.
- tests/cases/dmg_feedback_cut.patch: the li1 q route that carries q from the q strap to the poly contact of
  the feedback 3-state inverter (column a6, gates of P5A and N5A) is drawn in two pieces, 0.2 um apart:
  signoff.lvs must fail; and the pex netlist extracted from the damaged layout (signoff.extract --mode pex,
  which must itself pass: it is an extraction, not a check) must fail char.functional --pex at the spec's
  functional corners. When this was written the functional gate failed on ngspice's "singular matrix"
  warnings at the now floating feedback input (its log check comes first); the Z values in the same ngspice
  logs were wrong too (tt, retention of a 1: Z about 0 V right after the gate closed; ss, the gate closing
  after a written 0: Z 1.58 V).
Neither damage breaks a design rule (Magic DRC and the KLayout deck both passed on both damaged copies when
this was written, run outside this test): only LVS and simulation see them.

Needs build/gds/ tap and fill GDS (make cells). Run time: about 40 s (two copies with a latch build each,
about 6 s; LVS about 1 s; pex 1 s; the functional gate about 20 s, two corners run side by side).
"""
import pytest

from conftest import PY, record_damage, run
from damage_helpers import LATCH, damaged_copy, gate_verdict
from signoff_helpers import failed, gate, passed

FUNCTIONAL_TIMEOUT_S = 1800      # safety net; a time-out is rc 124, a failure that would not count as caught


@pytest.fixture(scope="module")
def contact_removed(tmp_path_factory):
    return damaged_copy(tmp_path_factory, "dmg_contact_removed.patch")


@pytest.fixture(scope="module")
def feedback_cut(tmp_path_factory):
    return damaged_copy(tmp_path_factory, "dmg_feedback_cut.patch")


def test_contact_removed_fails_lvs(contact_removed):
    rc, out = gate("lvs", ["--cell", LATCH], contact_removed)
    caught = failed(rc, out) and "netgen" in out
    record_damage("dmg_contact_removed: only licon of D", "signoff.lvs", caught, gate_verdict(out))
    assert caught, out


def test_feedback_cut_fails_lvs(feedback_cut):
    rc, out = gate("lvs", ["--cell", LATCH], feedback_cut)
    caught = failed(rc, out) and "netgen" in out
    record_damage("dmg_feedback_cut: q route cut", "signoff.lvs", caught, gate_verdict(out))
    assert caught, out


def test_feedback_cut_fails_functional_on_pex(feedback_cut):
    rc, out = gate("extract", ["--cell", LATCH, "--mode", "pex"], feedback_cut)
    assert passed(rc, out), f"the pex extraction of the damaged layout did not run:\n{out}"
    pex = feedback_cut / "build" / "pex" / f"{LATCH}.spice"
    assert pex.is_file(), f"no pex netlist {pex}"
    rc, out = run([PY, "-m", "char.functional", "--cell", LATCH, "--pex"], cwd=feedback_cut,
                  timeout=FUNCTIONAL_TIMEOUT_S)
    # the decks it ran must have read the damaged pex netlist (one run folder per functional corner)
    decks = sorted((feedback_cut / "build" / "char" / LATCH).glob("*/functional/deck.sp"))
    assert decks, f"char.functional wrote no deck:\n{out}"
    for d in decks:
        assert f".include {pex}" in d.read_text(), f"{d} does not include the damaged pex netlist {pex}"
    lines = [l for l in out.splitlines() if l.startswith(("PASS", "FAIL"))]
    caught = rc not in (0, 124) and len(lines) == 1 and lines[0].startswith("FAIL functional")
    record_damage("dmg_feedback_cut: q route cut", "char.functional --pex", caught, gate_verdict(out))
    assert caught, out
