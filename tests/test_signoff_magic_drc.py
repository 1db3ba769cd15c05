"""Magic DRC gate (signoff/magic_drc.py), full style, on the two test layouts of signoff/place.py.

Cells: the project's own (OUR_DRC_CASE: llsc__dlxz_1 between llsc__tap_1 cells, llsc__fill_1/_2), GDS from
build/gds/ (made by `make cells`; a missing GDS fails). The cut-geometry cells are copies made under pytest's
tmp folder: for the spacing tests the latch GDS with one li1 gap set by signoff_helpers.cut_spacing; for the
single bad cell in the array, the latch rebuilt from tests/cases/dmg_spacing_cut.patch in a damaged
repository copy (tests/damage_helpers.py), renamed llsc__dlxz_1_cut.
Development stand-in (before our cells existed): CASE = HS_DRC_CASE and LIB = [hs_lib()] (sky130hs kit
cells read from the sky130hs platform GDS).
Run time: about 45 s (each Magic run on a small layout takes about 2 s; the damaged latch build about 6 s,
shared with the other damage tests of the session).
"""
import pytest

from conftest import ROOT, make_copy, record_damage
from damage_helpers import LATCH, damaged_copy, gate_verdict
from signoff_helpers import (HS_DRC_CASE, OUR_DRC_CASE, copy_kit_cell, cut_spacing, deck_rule_value,  # noqa: F401
                             drc_args, failed, fake_tool, gate, hs_lib, passed, path_with)

CASE = OUR_DRC_CASE         # development stand-in: HS_DRC_CASE
LIB = []                    # development stand-in: [hs_lib()]
CUT_LAYER = (67, 20)        # li1
CUT_RULE = "li.3"           # li1 spacing; its value is read from the kit's KLayout deck
OWN = [CASE["cell"], CASE["tap"], *CASE["fill"]]


def src_gds(name):
    """The GDS a clean cell is read from: the library GDS (stand-ins) or build/gds/<name>.gds (ours)."""
    if LIB:
        return LIB[0]
    p = ROOT / "build" / "gds" / f"{name}.gds"
    assert p.is_file(), f"missing input build/gds/{name}.gds (run the cell build first: make cells)"
    return p


def gds_dir_with(tmp):
    """tmp/gds holding copies of the clean cells (ours only; stand-ins come from LIB)."""
    d = tmp / "gds"
    if not LIB:
        for n in OWN:
            copy_kit_cell(src_gds(n), n, d / f"{n}.gds")
    return d


@pytest.fixture(scope="module")
def repo(tmp_path_factory):
    if LIB:
        return make_copy(tmp_path_factory.mktemp("magic_drc") / "repo")
    for n in OWN:
        src_gds(n)
    return make_copy(tmp_path_factory.mktemp("magic_drc") / "repo", with_build=tuple(f"gds/{n}.gds" for n in OWN))


def cut_cell(tmp, gap_delta_um):
    """Copy of CASE's cell named <cell>_cut with one li1 gap set to rule + gap_delta_um (tmp only)."""
    rule = deck_rule_value(CUT_RULE)
    name = CASE["cell"] + "_cut"
    g = copy_kit_cell(src_gds(CASE["cell"]), CASE["cell"], gds_dir_with(tmp) / f"{name}.gds", new_name=name)
    cut_spacing(g, name, CUT_LAYER, rule, round(rule + gap_delta_um, 3))
    return name, tmp / "gds"


def bad_cell(tmp, tmp_path_factory):
    """The one bad cell for the array test: our latch damaged by tests/cases/dmg_spacing_cut.patch (li1 gap
    li.3 - 0.005 um), renamed <cell>_cut; with stand-ins, the kit cell cut as in cut_cell."""
    if LIB:
        return cut_cell(tmp, -0.005)
    assert CASE["cell"] == LATCH, "the damaged-latch patch is made for llsc__dlxz_1"
    dmg = damaged_copy(tmp_path_factory, "dmg_spacing_cut.patch") / "build" / "gds" / f"{LATCH}.gds"
    name = LATCH + "_cut"
    copy_kit_cell(dmg, LATCH, gds_dir_with(tmp) / f"{name}.gds", new_name=name)
    return name, tmp / "gds"


def test_pass_on_clean_cell(repo):
    rc, out = gate("magic_drc", drc_args(CASE, LIB), repo)
    assert passed(rc, out), out
    assert "between_taps 0 error boxes" in out and "array 0 error boxes" in out


def test_fail_missing_cell_gds(repo, tmp_path):
    rc, out = gate("magic_drc", drc_args(CASE, [], gds_dir=tmp_path / "nothing"), repo)
    assert failed(rc, out), out


def test_fail_truncated_gds(repo, tmp_path):
    g = copy_kit_cell(src_gds(CASE["cell"]), CASE["cell"], gds_dir_with(tmp_path) / f"{CASE['cell']}.gds")
    data = g.read_bytes()
    g.write_bytes(data[: len(data) // 2])
    rc, out = gate("magic_drc", drc_args(CASE, LIB, gds_dir=tmp_path / "gds"), repo)
    assert failed(rc, out), out


def test_fail_spacing_just_below_rule(repo, tmp_path):
    """li1 gap at rule - 0.005 um in the cell: both layouts fail."""
    name, gdir = cut_cell(tmp_path, -0.005)
    rc, out = gate("magic_drc", drc_args(CASE, LIB, gds_dir=gdir, cell=name,
                                         array=f"{name},{name},{name};{name},{name},{name}"), repo)
    caught = failed(rc, out) and "li.3" in out and "between_taps:" in out and "array:" in out
    if not LIB:
        record_damage("gds cut: first li1 gap at li.3 -> -0.005 um", "signoff.magic_drc", caught, gate_verdict(out))
    assert caught, out


def test_pass_spacing_at_rule(repo, tmp_path):
    """The same gap exactly at the rule (the copy is unchanged there) passes."""
    name, gdir = cut_cell(tmp_path, 0.0)
    rc, out = gate("magic_drc", drc_args(CASE, LIB, gds_dir=gdir, cell=name,
                                         array=f"{name},{name},{name};{name},{name},{name}"), repo)
    assert passed(rc, out), out


def test_fail_single_bad_cell_in_array(repo, tmp_path, tmp_path_factory):
    """Five clean placements and one damaged latch (upper row, mirrored column): the array fails, the
    between-taps layout of the clean cell stays clean."""
    name, gdir = bad_cell(tmp_path, tmp_path_factory)
    c = CASE["cell"]
    rc, out = gate("magic_drc", drc_args(CASE, LIB, gds_dir=gdir, array=f"{c},{c},{c};{c},{name},{c}"), repo)
    caught = failed(rc, out) and "array:" in out and "li.3" in out and "between_taps:" not in out
    if not LIB:
        record_damage("dmg_spacing_cut: 1 bad latch in clean array", "signoff.magic_drc", caught, gate_verdict(out))
    assert caught, out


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
