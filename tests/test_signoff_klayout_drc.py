"""KLayout DRC gate (signoff/klayout_drc.py): kit deck sky130A_mr.drc, feol+beol+offgrid, on the two test
layouts of signoff/place.py (checked together in one deck run).

Cells: the project's own (OUR_DRC_CASE: llsc__dlxz_1 between llsc__tap_1 cells, llsc__fill_1/_2), GDS from
build/gds/ (made by `make cells`; a missing GDS fails). The cut-geometry cells are copies made under pytest's
tmp folder: for the spacing tests the latch GDS with one li1 gap set by signoff_helpers.cut_spacing; for the
single bad cell in the array, the latch rebuilt from tests/cases/dmg_spacing_cut.patch in a damaged
repository copy (tests/damage_helpers.py), renamed llsc__dlxz_1_cut.
Development stand-in (before our cells existed): CASE = HS_DRC_CASE and LIB = [hs_lib()] (sky130hs kit
cells read from the sky130hs platform GDS).
The pairs tests (--pairs) run on the four logic cells drawn before the three new gates, on
the tie cell rebuilt from tests/cases/dmg_pairs_conb_past_edge.patch (its LO li1 0.04 um past its right edge) and
on the damaged latch above; about 15 s more.
Run time: about 55 s (each deck run takes about 7 s, 6 s of it start-up; the damaged latch build about 6 s,
shared with the other damage tests of the session).
"""
import xml.etree.ElementTree as ET

import pytest

from conftest import record_damage
from damage_helpers import gate_verdict
from signoff_helpers import (HS_DRC_CASE, OUR_DRC_CASE, PAIRS3, PAIRS_CELLS, DrcCells, drc_args,  # noqa: F401
                             failed, fake_tool, gate, hs_lib, pairs_args, pairs_bad_latch_run,
                             pairs_missing_gds_fails, pairs_missing_meeting_run, pairs_named,
                             pairs_past_edge_run, pairs_repo, passed, past_edge_named_right, path_with)

CASE = OUR_DRC_CASE         # development stand-in: HS_DRC_CASE
LIB = []                    # development stand-in: [hs_lib()]
CELLS = DrcCells(CASE, LIB)


@pytest.fixture(scope="module")
def repo(tmp_path_factory):
    return CELLS.repo(tmp_path_factory, "klayout_drc")


def test_pass_on_clean_cell(repo):
    rc, out = gate("klayout_drc", drc_args(CASE, LIB), repo)
    assert passed(rc, out), out
    rep = repo / "build" / "signoff" / "klayout_drc" / CASE["cell"] / "both.lyrdb"
    root = ET.parse(rep).getroot()
    assert root.find("items") is not None and len(root.find("items")) == 0
    # the combined layout holds both test layouts
    assert "thr=1" in out


def test_fail_missing_cell_gds(repo, tmp_path):
    rc, out = gate("klayout_drc", drc_args(CASE, [], gds_dir=tmp_path / "nothing"), repo)
    assert failed(rc, out, "no GDS found", f"{CASE['cell']}.gds missing"), out


def test_fail_truncated_gds(repo, tmp_path):
    rc, out = gate("klayout_drc", drc_args(CASE, LIB, gds_dir=CELLS.truncated_gds_dir(tmp_path)), repo)
    assert failed(rc, out, "GDS file does not read", "Unexpected end-of-file"), out


def test_fail_spacing_just_below_rule(repo, tmp_path):
    name, gdir = CELLS.cut_cell(tmp_path, -0.005)
    rc, out = gate("klayout_drc", drc_args(CASE, LIB, gds_dir=gdir, cell=name,
                                           array=f"{name},{name},{name};{name},{name},{name}"), repo)
    caught = failed(rc, out, "li.3")
    if not LIB:
        record_damage("gds cut: first li1 gap at li.3 -> -0.005 um", "signoff.klayout_drc", caught,
                      gate_verdict(out))
    assert caught, out


def test_pass_spacing_at_rule(repo, tmp_path):
    name, gdir = CELLS.cut_cell(tmp_path, 0.0)
    rc, out = gate("klayout_drc", drc_args(CASE, LIB, gds_dir=gdir, cell=name,
                                           array=f"{name},{name},{name};{name},{name},{name}"), repo)
    assert passed(rc, out), out


def test_fail_single_bad_cell_in_array(repo, tmp_path, tmp_path_factory):
    """Five clean placements and one damaged latch in the array, the between-taps cell clean: fails; the
    report names the damaged cell (and may name the array top, where the deck also sees the cut in context),
    never the clean cell."""
    name, gdir = CELLS.bad_cell(tmp_path, tmp_path_factory)
    c = CASE["cell"]
    rc, out = gate("klayout_drc", drc_args(CASE, LIB, gds_dir=gdir, array=f"{c},{c},{c};{c},{name},{c}"), repo)
    cells = out.split("in cells ", 1)[1].split(" (report", 1)[0].split(", ") if "in cells " in out else []
    caught = failed(rc, out, "li.3") and name in cells and c not in cells
    if not LIB:
        record_damage("dmg_spacing_cut: 1 bad latch in clean array", "signoff.klayout_drc", caught,
                      gate_verdict(out))
    assert caught, (cells, out)


def test_fail_empty_report(repo, tmp_path):
    """A KLayout that exits 0 and leaves an empty report must fail the gate."""
    script = r'''
import sys
a = sys.argv
rep = [x.split("=", 1)[1] for x in a if x.startswith("report=")][0]
open(rep, "w").close()
print("FEOL section\nBEOL section\nOFFGRID-ANGLES section")
'''
    b = tmp_path / "bin"
    fake_tool(b, "klayout", script)
    rc, out = gate("klayout_drc", drc_args(CASE, LIB), repo, env=path_with(b))
    assert failed(rc, out, "both.lyrdb is empty"), out
    assert "empty" in out


def test_fail_no_report(repo, tmp_path):
    """The deck without its rule groups exits 0 and writes no report: a missing report fails."""
    b = tmp_path / "bin"
    fake_tool(b, "klayout", "print('FEOL section BEOL section OFFGRID-ANGLES section')\n")
    rc, out = gate("klayout_drc", drc_args(CASE, LIB), repo, env=path_with(b))
    assert failed(rc, out, "KLayout wrote no report"), out
    assert "no report" in out


def test_fail_groups_not_run(repo, tmp_path):
    """A clean-looking report from a run whose log shows no BEOL section fails."""
    script = r'''
import sys
rep = [x.split("=", 1)[1] for x in sys.argv if x.startswith("report=")][0]
top = [x.split("=", 1)[1] for x in sys.argv if x.startswith("top_cell=")][0]
open(rep, "w").write(f"<report-database><top-cell>{top}</top-cell><categories><category><name>x</name>"
                     "</category></categories><items/></report-database>")
print("FEOL section\nOFFGRID-ANGLES section")
'''
    b = tmp_path / "bin"
    fake_tool(b, "klayout", script)
    rc, out = gate("klayout_drc", drc_args(CASE, LIB), repo, env=path_with(b))
    assert failed(rc, out, "the deck did not log ['BEOL section']"), out
    assert "BEOL section" in out


def test_fail_missing_tool(repo, tmp_path):
    empty = tmp_path / "emptybin"
    empty.mkdir()
    rc, out = gate("klayout_drc", drc_args(CASE, LIB), repo, env={"PATH": str(empty)})
    assert failed(rc, out, "tool 'klayout' not found on PATH"), out


# ---- the pairs array (--pairs, signoff/pairs.py): the logic cells drawn so far, every side against every side
@pytest.fixture(scope="module")
def prepo(tmp_path_factory):
    return pairs_repo(tmp_path_factory, "klayout_pairs")


def test_pairs_pass_on_our_cells(prepo):
    rc, out = gate("klayout_drc", pairs_args(PAIRS_CELLS), prepo)
    assert passed(rc, out), out
    assert "pairs 0 items" in out and "every required meeting present unflipped and flipped" in out
    assert "not placed: llsc__dlxz_4.L|llsc__dlxz_4.L" in out        # two strong latches exceed the tap spacing
    root = ET.parse(prepo / "build" / "signoff" / "klayout_drc" / "pairs" / "pairs.lyrdb").getroot()
    assert root.findtext("top-cell") == "llsc_pairs" and len(root.find("items")) == 0


def test_pairs_shape_past_edge(tmp_path_factory):
    """The tie cell's LO li1 drawn 0.04 um past its right edge: the deck sees it where two placements interact
    (items in the top cell); the gate names only segments that hold the tie cell, and not the one where its right
    side meets the weak latch's right side (which passes)."""
    rc, out, named = pairs_past_edge_run(tmp_path_factory, "klayout_drc")
    caught = failed(rc, out, "li.3", "by segment") and "inside cell" not in out and past_edge_named_right(named)
    record_damage("dmg_pairs_conb_past_edge: li1 past the tie cell's edge", "signoff.klayout_drc --pairs", caught,
                  gate_verdict(out))
    assert caught, (named, out)


def test_pairs_bad_latch_inside(prepo, tmp_path, tmp_path_factory):
    """The damaged latch of dmg_spacing_cut.patch (a violation inside the cell) in the pairs array with the buffer:
    the deck reports it inside that cell (and, in deep mode, where the hierarchy puts it in the top cell); every
    segment named holds the damaged latch."""
    name, rc, out = pairs_bad_latch_run(CELLS, "klayout_drc", prepo, tmp_path, tmp_path_factory)
    named = pairs_named(prepo, "klayout_drc", "cut") if rc and "by segment" in out else []
    caught = (failed(rc, out, "li.3", f"inside cell {name} (every placement): li.3")
              and all(name in ln.split(": ", 2)[1] for ln in named))
    record_damage("dmg_spacing_cut: bad latch in the pairs array", "signoff.klayout_drc --pairs", caught,
                  gate_verdict(out))
    assert caught, (named, out)


def test_pairs_missing_gds(prepo):
    caught, out = pairs_missing_gds_fails("klayout_drc", prepo)
    assert caught, out


def test_pairs_missing_meeting(tmp_path):
    """A placer that leaves one meeting out (tests/cases/dmg_pairs_missing_ll.patch) fails the gate before the deck."""
    rc, out = pairs_missing_meeting_run(tmp_path, "klayout_drc", "dmg_pairs_missing_ll.patch")
    caught = failed(rc, out, "lacks 2 required meeting(s): llsc__buf_2.L|llsc__dlxz_1.L (unflipped row); "
                             "llsc__buf_2.L|llsc__dlxz_1.L (flipped row)")
    record_damage("dmg_pairs_missing_ll: one meeting left out", "signoff.klayout_drc --pairs", caught,
                  gate_verdict(out))
    assert caught, out


FAKE_REPORT = r'''
import sys
rep = [x.split("=", 1)[1] for x in sys.argv if x.startswith("report=")][0]
top = [x.split("=", 1)[1] for x in sys.argv if x.startswith("top_cell=")][0]
open(rep, "w").write(f"<report-database><top-cell>{top}</top-cell><categories><category><name>li.3</name>"
                     f"</category></categories><items><item><category>'li.3'</category><cell>{top}</cell>"
                     "VALUES</item></items></report-database>")
print("FEOL section\nBEOL section\nOFFGRID-ANGLES section")
'''


def test_pairs_item_without_coordinates(prepo, tmp_path):
    """An item in the top cell that gives no coordinates cannot be placed in a segment: the gate fails on it."""
    b = tmp_path / "bin"
    fake_tool(b, "klayout", FAKE_REPORT.replace("VALUES", "<values><value>text: nothing</value></values>"))
    rc, out = gate("klayout_drc", pairs_args(PAIRS3), prepo, env=path_with(b))
    assert failed(rc, out, "item li.3 in llsc_pairs without coordinates"), out


def test_pairs_item_placed(prepo, tmp_path):
    """A made-up item in the top cell at the first segment of row 0 (x 0.48 to 15.84, the weak latch with itself)
    is named there."""
    b = tmp_path / "bin"
    fake_tool(b, "klayout", FAKE_REPORT.replace(
        "VALUES", "<values><value>edge-pair: (7.9,1.2;7.9,1.5)|(8.0,1.5;8.0,1.2)</value></values>"))
    rc, out = gate("klayout_drc", pairs_args(PAIRS3), prepo, env=path_with(b))
    assert failed(rc, out, "1 segment(s)", "row 0 unflipped x 0.480: llsc__dlxz_1 llsc__dlxz_1 meets "
                  "llsc__dlxz_1.L|llsc__dlxz_1.R: li.3 x1"), out


@pytest.mark.parametrize("value", ["edge-pair: (1,2;3,4)|(0.5,5;2,1)", "edge-pair: (0.5,5;2,1)|(3,4;1,2)",
                                   "polygon: (3,1;0.5,1;0.5,5;3,5)", "box: (0.5,1;3,5)"])
def test_item_centre(value):
    """The centre of every coordinate of an item's values, whatever their order: x 0.5..3, y 1..5."""
    from signoff.klayout_drc import item_centre
    assert item_centre([value]) == (1.75, 3.0)
    assert item_centre(["text: none"]) is None
