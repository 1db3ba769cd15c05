"""KLayout DRC gate (signoff/klayout_drc.py): kit deck sky130A_mr.drc, feol+beol+offgrid, on the two test
layouts of signoff/place.py (checked together in one deck run).

Development stand-in: every test here uses sky130hs kit cells (HS_DRC_CASE) from the sky130hs platform GDS;
the cut-geometry cells are copies made under pytest's tmp folder. To switch to our cells, set
CASE = OUR_DRC_CASE and LIB = [].
Run time: about 50 s (each deck run takes about 7 s, 6 s of it start-up).
"""
import xml.etree.ElementTree as ET

import pytest

from conftest import make_copy
from signoff_helpers import (HS_DRC_CASE, copy_kit_cell, cut_spacing, deck_rule_value, drc_args, failed,
                             fake_tool, gate, hs_lib, passed, path_with)

CASE = HS_DRC_CASE          # development stand-in (sky130hs kit cells)
LIB = [hs_lib()]            # our cells: []
CUT_LAYER = (67, 20)
CUT_RULE = "li.3"


@pytest.fixture(scope="module")
def repo(tmp_path_factory):
    return make_copy(tmp_path_factory.mktemp("klayout_drc") / "repo")


def cut_cell(tmp, gap_delta_um):
    rule = deck_rule_value(CUT_RULE)
    name = CASE["cell"] + "_cut"
    g = copy_kit_cell(LIB[0], CASE["cell"], tmp / "gds" / f"{name}.gds", new_name=name)
    cut_spacing(g, name, CUT_LAYER, rule, round(rule + gap_delta_um, 3))
    return name, tmp / "gds"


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
    assert failed(rc, out), out


def test_fail_truncated_gds(repo, tmp_path):
    g = copy_kit_cell(LIB[0], CASE["cell"], tmp_path / "gds" / f"{CASE['cell']}.gds")
    data = g.read_bytes()
    g.write_bytes(data[: len(data) // 2])
    rc, out = gate("klayout_drc", drc_args(CASE, LIB, gds_dir=tmp_path / "gds"), repo)
    assert failed(rc, out), out


def test_fail_spacing_just_below_rule(repo, tmp_path):
    name, gdir = cut_cell(tmp_path, -0.005)
    rc, out = gate("klayout_drc", drc_args(CASE, LIB, gds_dir=gdir, cell=name,
                                           array=f"{name},{name},{name};{name},{name},{name}"), repo)
    assert failed(rc, out), out
    assert "li.3" in out


def test_pass_spacing_at_rule(repo, tmp_path):
    name, gdir = cut_cell(tmp_path, 0.0)
    rc, out = gate("klayout_drc", drc_args(CASE, LIB, gds_dir=gdir, cell=name,
                                           array=f"{name},{name},{name};{name},{name},{name}"), repo)
    assert passed(rc, out), out


def test_fail_single_bad_cell_in_array(repo, tmp_path):
    """Five clean placements and one cut cell in the array, the between-taps cell clean: fails; the report
    names the cut cell (and may name the array top, where the deck also sees the cut in context), never the
    clean cell."""
    name, gdir = cut_cell(tmp_path, -0.005)
    c = CASE["cell"]
    rc, out = gate("klayout_drc", drc_args(CASE, LIB, gds_dir=gdir, array=f"{c},{c},{c};{c},{name},{c}"), repo)
    assert failed(rc, out), out
    cells = out.split("in cells ", 1)[1].split(" (report", 1)[0].split(", ")
    assert name in cells and c not in cells, cells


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
    assert failed(rc, out), out
    assert "empty" in out


def test_fail_no_report(repo, tmp_path):
    """The deck without its rule groups exits 0 and writes no report: a missing report fails."""
    b = tmp_path / "bin"
    fake_tool(b, "klayout", "print('FEOL section BEOL section OFFGRID-ANGLES section')\n")
    rc, out = gate("klayout_drc", drc_args(CASE, LIB), repo, env=path_with(b))
    assert failed(rc, out), out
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
    assert failed(rc, out), out
    assert "BEOL section" in out


def test_fail_missing_tool(repo, tmp_path):
    empty = tmp_path / "emptybin"
    empty.mkdir()
    rc, out = gate("klayout_drc", drc_args(CASE, LIB), repo, env={"PATH": str(empty)})
    assert failed(rc, out), out
