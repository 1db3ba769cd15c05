"""Damaged copies of our latch against both DRC gates (the "spacing cut below the rule" of the design request,
paragraph "the CI check").

tests/cases/dmg_spacing_cut.patch widens the latch's li1 q route downwards until its gap to the li1 of the
supply column below it is li.3 - 0.005 um (0.165 um): signoff.magic_drc and signoff.klayout_drc must both
fail, each reporting li.3 (one record_damage line per gate). tests/cases/dmg_spacing_at_rule.patch draws the
same shapes with the gap exactly at li.3: both gates must pass (the just-inside case; one record_pass line
per gate). The gap each patch drew is measured in its rebuilt GDS (the one li1 gap facing in y below
0.2 um: 0.165 and 0.17 um).
The planted single bad cell in an otherwise clean array is in tests/test_signoff_magic_drc.py and
tests/test_signoff_klayout_drc.py (test_fail_single_bad_cell_in_array), with the same damaged latch.

Needs build/gds/ latch, tap and fill GDS (make cells). Run time: about 35 s (two copies with a latch build each,
about 6 s; Magic DRC about 4 s and the KLayout deck about 7 s per copy).
"""
import klayout.db as db
import pytest

from conftest import ROOT, record_damage, record_pass
from damage_helpers import LATCH, PLACE_ARGS, damaged_copy, gate_verdict, require_build, rules
from signoff_helpers import deck_rule_value, failed, gate, passed

R = rules()

CUT, AT_RULE = "dmg_spacing_cut.patch", "dmg_spacing_at_rule.patch"
LI1 = (67, 20)
FAULT = "dmg_spacing_cut: li1 gap li.3-0.005 um"


def li1_y_gaps_um(gds) -> list[float]:
    """li1 gaps between horizontal edges facing each other in y, below 0.2 um, in the latch GDS (um).
    The product had none when this was written; each spacing patch adds one, between the q route and the
    supply column below it."""
    ly = db.Layout()
    ly.read(str(gds))
    reg = db.Region(ly.cell(LATCH).begin_shapes_rec(ly.layer(*LI1))).merged()
    eps = reg.space_check(round(0.2 / ly.dbu), False, db.Metrics.Projection).each()
    return sorted(round(ep.distance() * ly.dbu, 4) for ep in eps if ep.first.dy() == 0 and ep.second.dy() == 0)


@pytest.fixture(scope="module")
def cut(tmp_path_factory):
    return damaged_copy(tmp_path_factory, CUT)


@pytest.fixture(scope="module")
def at_rule(tmp_path_factory):
    return damaged_copy(tmp_path_factory, AT_RULE)


def test_rule_numbers_agree():
    """The patches compute the gap from tech/rules.py LI_S; the KLayout deck's li.3 has the same value."""
    assert R.LI_S.rule == "li.3"
    assert abs(float(R.LI_S) - deck_rule_value("li.3")) < 1e-9


def test_gaps_as_the_patches_say(cut, at_rule):
    """Each patch adds exactly one y-facing li1 gap below 0.2 um to the product's (build/gds/), of the
    size it names."""
    require_build([f"gds/{LATCH}.gds"])
    product = li1_y_gaps_um(ROOT / "build" / "gds" / f"{LATCH}.gds")
    for repo, gap in ((cut, float(R.LI_S) - 0.005), (at_rule, float(R.LI_S))):
        assert li1_y_gaps_um(repo / "build" / "gds" / f"{LATCH}.gds") == sorted(product + [round(gap, 4)])


def test_spacing_cut_fails_magic_drc(cut):
    rc, out = gate("magic_drc", ["--cell", LATCH, *PLACE_ARGS], cut)
    caught = failed(rc, out, "li.3", "between_taps:", "array:")
    record_damage(FAULT, "signoff.magic_drc", caught, gate_verdict(out))
    assert caught, out


def test_spacing_cut_fails_klayout_drc(cut):
    rc, out = gate("klayout_drc", ["--cell", LATCH, *PLACE_ARGS], cut)
    caught = failed(rc, out, "li.3")
    record_damage(FAULT, "signoff.klayout_drc", caught, gate_verdict(out))
    assert caught, out


AT_RULE_CASE = "dmg_spacing_at_rule: li1 gap exactly li.3"


def test_spacing_at_rule_passes_magic_drc(at_rule):
    rc, out = gate("magic_drc", ["--cell", LATCH, *PLACE_ARGS], at_rule)
    record_pass(AT_RULE_CASE, "signoff.magic_drc", passed(rc, out), gate_verdict(out))
    assert passed(rc, out), out


def test_spacing_at_rule_passes_klayout_drc(at_rule):
    rc, out = gate("klayout_drc", ["--cell", LATCH, *PLACE_ARGS], at_rule)
    record_pass(AT_RULE_CASE, "signoff.klayout_drc", passed(rc, out), gate_verdict(out))
    assert passed(rc, out), out
