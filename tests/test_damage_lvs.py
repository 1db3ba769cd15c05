"""Damaged copies of our latch's layout against LVS, both DRC gates and the functional simulation (the design
request, paragraph "the CI check": "the only contact of a node removed" and "an inner node cut").

- tests/cases/dmg_contact_removed.patch: the licon of the poly contact on column a3 is erased. It is the only
  contact of net D (it joins the D pin's li1 to the gates of P3A and N3A), so D is open: signoff.lvs must
  fail. A missing contact breaks no design rule: signoff.magic_drc and signoff.klayout_drc (the latch between
  tap cells and in an array) run on the same copy and must pass.
- tests/cases/dmg_feedback_cut.patch: the li1 q route that carries q from the q strap to the poly contact of
  the feedback 3-state inverter (column a6, gates of P5A and N5A) is drawn in two pieces, li.3 + 0.03 um
  (0.2 um) apart: signoff.lvs must fail; the pex netlist extracted from the damaged layout (signoff.extract
  --mode pex, which must itself pass: it is an extraction, not a check) must fail char.functional --pex at
  the spec's functional corners (one verdict line, a FAIL of the functional gate, and the decks it ran must
  have read the damaged netlist). The gap between the two pieces is above li.3: both DRC gates run on the
  same copy and must pass.
- tests/cases/dmg_dlxz_4_feedback_cut.patch: the same cut in the strong latch llsc__dlxz_4 (the latch plan
  tech/latch.py draws both drives; the patch cuts the q route of the strong latch only and the copy rebuilds
  the strong latch): the same gates, on llsc__dlxz_4, with the same verdicts.
Each gate's result on each copy writes one line to build/reports/damage.txt (conftest.record_damage for the
gates that must catch the damage, conftest.record_pass for the DRC gates that must pass).

Needs build/gds/ tap and fill GDS (make cells). Run time: about 130 s (three copies with a latch build each,
about 6 s; LVS about 1 s; pex 1 s; the functional gate about 20 s, two corners run side by side; Magic DRC
about 4 s and the KLayout deck about 7 s per copy).
"""
import pytest

from conftest import PY, record_damage, record_pass, run
from damage_helpers import LATCH, PLACE_ARGS, damaged_copy, gate_verdict
from signoff_helpers import failed, gate, passed

FUNCTIONAL_TIMEOUT_S = 1800      # safety net; a time-out fails the test (conftest.run)


@pytest.fixture(scope="module")
def contact_removed(tmp_path_factory):
    return damaged_copy(tmp_path_factory, "dmg_contact_removed.patch")


@pytest.fixture(scope="module")
def feedback_cut(tmp_path_factory):
    return damaged_copy(tmp_path_factory, "dmg_feedback_cut.patch")


STRONG = "llsc__dlxz_4"


@pytest.fixture(scope="module")
def strong_feedback_cut(tmp_path_factory):
    return damaged_copy(tmp_path_factory, "dmg_dlxz_4_feedback_cut.patch", STRONG)


COPIES = {"contact_removed": "dmg_contact_removed: only licon of D", "feedback_cut": "dmg_feedback_cut: q route cut",
          "strong_feedback_cut": "dmg_dlxz_4_feedback_cut: q route cut"}
CELL_OF = {"contact_removed": LATCH, "feedback_cut": LATCH, "strong_feedback_cut": STRONG}
CUTS = ["feedback_cut", "strong_feedback_cut"]


@pytest.mark.parametrize("module", ["magic_drc", "klayout_drc"])
@pytest.mark.parametrize("copy", list(COPIES))
def test_drc_passes_on_damaged_copy(request, copy, module):
    """No damage breaks a design rule: both DRC gates pass on each damaged copy (shown here, in CI)."""
    repo = request.getfixturevalue(copy)
    rc, out = gate(module, ["--cell", CELL_OF[copy], *PLACE_ARGS], repo)
    record_pass(COPIES[copy], f"signoff.{module}", passed(rc, out), gate_verdict(out))
    assert passed(rc, out), out


def test_contact_removed_fails_lvs(contact_removed):
    rc, out = gate("lvs", ["--cell", LATCH], contact_removed)
    caught = failed(rc, out) and "netgen" in out
    record_damage(COPIES["contact_removed"], "signoff.lvs", caught, gate_verdict(out))
    assert caught, out


@pytest.mark.parametrize("copy", CUTS)
def test_feedback_cut_fails_lvs(request, copy):
    repo, cell = request.getfixturevalue(copy), CELL_OF[copy]
    rc, out = gate("lvs", ["--cell", cell], repo)
    caught = failed(rc, out) and "netgen" in out
    record_damage(COPIES[copy], "signoff.lvs", caught, gate_verdict(out))
    assert caught, out


@pytest.mark.parametrize("copy", CUTS)
def test_feedback_cut_fails_functional_on_pex(request, copy):
    feedback_cut, cell = request.getfixturevalue(copy), CELL_OF[copy]
    rc, out = gate("extract", ["--cell", cell, "--mode", "pex"], feedback_cut)
    assert passed(rc, out), f"the pex extraction of the damaged layout did not run:\n{out}"
    pex = feedback_cut / "build" / "pex" / f"{cell}.spice"
    assert pex.is_file(), f"no pex netlist {pex}"
    rc, out = run([PY, "-m", "char.functional", "--cell", cell, "--pex"], cwd=feedback_cut,
                  timeout=FUNCTIONAL_TIMEOUT_S)
    # the decks it ran must have read the damaged pex netlist (one run folder per functional corner)
    decks = sorted((feedback_cut / "build" / "char" / cell).glob("*/functional/deck.sp"))
    assert decks, f"char.functional wrote no deck:\n{out}"
    for d in decks:
        assert f".include {pex}" in d.read_text(), f"{d} does not include the damaged pex netlist {pex}"
    lines = [l for l in out.splitlines() if l.startswith(("PASS", "FAIL"))]
    caught = rc not in (0, 124) and len(lines) == 1 and lines[0].startswith("FAIL functional")
    record_damage(COPIES[copy], "char.functional --pex", caught, gate_verdict(out))
    assert caught, out
