"""KLayout DRC gate (signoff/klayout_drc.py): kit deck sky130A_mr.drc, feol+beol+offgrid, on the two test
layouts of signoff/place.py (checked together in one deck run).

Cells: the project's own (OUR_DRC_CASE: llsc__dlxz_1 between llsc__tap_1 cells, llsc__fill_1/_2), GDS from
build/gds/ (made by `make cells`; a missing GDS fails). The cut-geometry cells are copies made under pytest's
tmp folder: for the spacing tests the latch GDS with one li1 gap set by signoff_helpers.cut_spacing; for the
single bad cell in the array, the latch rebuilt from tests/cases/dmg_spacing_cut.patch in a damaged
repository copy (tests/damage_helpers.py), renamed llsc__dlxz_1_cut.
Development stand-in (before our cells existed): CASE = HS_DRC_CASE and LIB = [hs_lib()] (sky130hs kit
cells read from the sky130hs platform GDS).
Run time: about 55 s (each deck run takes about 7 s, 6 s of it start-up; the damaged latch build about 6 s,
shared with the other damage tests of the session).
"""
import xml.etree.ElementTree as ET

import pytest

from conftest import record_damage
from damage_helpers import gate_verdict
from signoff_helpers import (HS_DRC_CASE, OUR_DRC_CASE, DrcCells, drc_args, failed, fake_tool, gate,  # noqa: F401
                             hs_lib, passed, path_with)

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
