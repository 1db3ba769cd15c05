"""Magic DRC gate (signoff/magic_drc.py), full style, on the two test layouts of signoff/place.py.

Development stand-in: every test here uses sky130hs kit cells (HS_DRC_CASE: nand2_1 between
tapvpwrvgnd_1 cells, fill_1/fill_2) read from the sky130hs platform GDS; the cut-geometry cells are
copies made under pytest's tmp folder. To switch to our cells, set CASE = OUR_DRC_CASE and LIB = [].
Run time: about 40 s (each Magic run on a small layout takes about 2 s).
"""
import pytest

from conftest import make_copy
from signoff_helpers import (HS_DRC_CASE, copy_kit_cell, cut_spacing, deck_rule_value, drc_args, failed,
                             fake_tool, gate, hs_lib, passed, path_with)

CASE = HS_DRC_CASE          # development stand-in (sky130hs kit cells)
LIB = [hs_lib()]            # our cells: []
CUT_LAYER = (67, 20)        # li1
CUT_RULE = "li.3"           # li1 spacing; its value is read from the kit's KLayout deck


@pytest.fixture(scope="module")
def repo(tmp_path_factory):
    return make_copy(tmp_path_factory.mktemp("magic_drc") / "repo")


def cut_cell(tmp, gap_delta_um):
    """Copy of CASE's cell named <cell>_cut with one li1 gap set to rule + gap_delta_um (tmp only)."""
    rule = deck_rule_value(CUT_RULE)
    name = CASE["cell"] + "_cut"
    g = copy_kit_cell(LIB[0], CASE["cell"], tmp / "gds" / f"{name}.gds", new_name=name)
    cut_spacing(g, name, CUT_LAYER, rule, round(rule + gap_delta_um, 3))
    return name, tmp / "gds"


def test_pass_on_clean_cell(repo):
    rc, out = gate("magic_drc", drc_args(CASE, LIB), repo)
    assert passed(rc, out), out
    assert "between_taps 0 error boxes" in out and "array 0 error boxes" in out


def test_fail_missing_cell_gds(repo, tmp_path):
    rc, out = gate("magic_drc", drc_args(CASE, [], gds_dir=tmp_path / "nothing"), repo)
    assert failed(rc, out), out


def test_fail_truncated_gds(repo, tmp_path):
    g = copy_kit_cell(LIB[0], CASE["cell"], tmp_path / "gds" / f"{CASE['cell']}.gds")
    data = g.read_bytes()
    g.write_bytes(data[: len(data) // 2])
    rc, out = gate("magic_drc", drc_args(CASE, LIB, gds_dir=tmp_path / "gds"), repo)
    assert failed(rc, out), out


def test_fail_spacing_just_below_rule(repo, tmp_path):
    """li1 gap at rule - 0.005 um in the cell: both layouts fail."""
    name, gdir = cut_cell(tmp_path, -0.005)
    rc, out = gate("magic_drc", drc_args(CASE, LIB, gds_dir=gdir, cell=name,
                                         array=f"{name},{name},{name};{name},{name},{name}"), repo)
    assert failed(rc, out), out
    assert "li.3" in out and "between_taps:" in out and "array:" in out


def test_pass_spacing_at_rule(repo, tmp_path):
    """The same gap exactly at the rule (the copy is unchanged there) passes."""
    name, gdir = cut_cell(tmp_path, 0.0)
    rc, out = gate("magic_drc", drc_args(CASE, LIB, gds_dir=gdir, cell=name,
                                         array=f"{name},{name},{name};{name},{name},{name}"), repo)
    assert passed(rc, out), out


def test_fail_single_bad_cell_in_array(repo, tmp_path):
    """Five clean placements and one cut cell (upper row, mirrored column): the array fails, the
    between-taps layout of the clean cell stays clean."""
    name, gdir = cut_cell(tmp_path, -0.005)
    c = CASE["cell"]
    rc, out = gate("magic_drc", drc_args(CASE, LIB, gds_dir=gdir, array=f"{c},{c},{c};{c},{name},{c}"), repo)
    assert failed(rc, out), out
    assert "array:" in out and "li.3" in out and "between_taps:" not in out


def test_fail_without_taps(repo):
    """With fill cells in place of the taps the full style's tap rules fire (nwell.4, LU.2, LU.3):
    this fails only if the full style, not drc(fast), is in effect."""
    rc, out = gate("magic_drc", drc_args(CASE, LIB, tap=CASE["fill"][0]), repo)
    assert failed(rc, out), out
    assert "nwell.4" in out and "LU." in out


def test_fail_listing_without_end_marker(repo, tmp_path):
    """A Magic that writes part of the listing and stops (exit 0) must fail the gate."""
    script = r'''
import re, sys
tcl = open(sys.argv[-1]).read()
path = re.search(r"open \{([^}]*)\} w", tcl).group(1)
top = re.search(r"load (\S+)", tcl).group(1)
open(path, "w").write(f"MAGIC_DRC_LISTING top={top}\nSTYLE drc(full)\n")
'''
    b = tmp_path / "bin"
    fake_tool(b, "magic", script)
    rc, out = gate("magic_drc", drc_args(CASE, LIB), repo, env=path_with(b))
    assert failed(rc, out), out
    assert "end marker missing" in out


def test_fail_empty_listing(repo, tmp_path):
    script = r'''
import re, sys
tcl = open(sys.argv[-1]).read()
open(re.search(r"open \{([^}]*)\} w", tcl).group(1), "w").close()
'''
    b = tmp_path / "bin"
    fake_tool(b, "magic", script)
    rc, out = gate("magic_drc", drc_args(CASE, LIB), repo, env=path_with(b))
    assert failed(rc, out), out


def test_fail_missing_tool(repo, tmp_path):
    empty = tmp_path / "emptybin"
    empty.mkdir()
    rc, out = gate("magic_drc", drc_args(CASE, LIB), repo, env={"PATH": str(empty)})
    assert failed(rc, out), out
    assert "not found on PATH" in out
