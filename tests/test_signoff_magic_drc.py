"""Magic DRC gate (signoff/magic_drc.py), full style, on the two test layouts of signoff/place.py.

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
Run time: about 45 s (each Magic run on a small layout takes about 2 s; the damaged latch build about 6 s,
shared with the other damage tests of the session).
"""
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
    return CELLS.repo(tmp_path_factory, "magic_drc")


def test_pass_on_clean_cell(repo):
    rc, out = gate("magic_drc", drc_args(CASE, LIB), repo)
    assert passed(rc, out), out
    assert "between_taps 0 error boxes" in out and "array 0 error boxes" in out


def test_fail_missing_cell_gds(repo, tmp_path):
    rc, out = gate("magic_drc", drc_args(CASE, [], gds_dir=tmp_path / "nothing"), repo)
    assert failed(rc, out, "no GDS found", f"{CASE['cell']}.gds missing"), out


def test_fail_truncated_gds(repo, tmp_path):
    rc, out = gate("magic_drc", drc_args(CASE, LIB, gds_dir=CELLS.truncated_gds_dir(tmp_path)), repo)
    assert failed(rc, out, "GDS file does not read", "Unexpected end-of-file"), out


def test_fail_spacing_just_below_rule(repo, tmp_path):
    """li1 gap at rule - 0.005 um in the cell: both layouts fail."""
    name, gdir = CELLS.cut_cell(tmp_path, -0.005)
    rc, out = gate("magic_drc", drc_args(CASE, LIB, gds_dir=gdir, cell=name,
                                         array=f"{name},{name},{name};{name},{name},{name}"), repo)
    caught = failed(rc, out, "li.3", "between_taps:", "array:")
    if not LIB:
        record_damage("gds cut: first li1 gap at li.3 -> -0.005 um", "signoff.magic_drc", caught, gate_verdict(out))
    assert caught, out


def test_pass_spacing_at_rule(repo, tmp_path):
    """The same gap exactly at the rule (the copy is unchanged there) passes."""
    name, gdir = CELLS.cut_cell(tmp_path, 0.0)
    rc, out = gate("magic_drc", drc_args(CASE, LIB, gds_dir=gdir, cell=name,
                                         array=f"{name},{name},{name};{name},{name},{name}"), repo)
    assert passed(rc, out), out


def test_fail_single_bad_cell_in_array(repo, tmp_path, tmp_path_factory):
    """Five clean placements and one damaged latch (upper row, mirrored column): the array fails, the
    between-taps layout of the clean cell stays clean."""
    name, gdir = CELLS.bad_cell(tmp_path, tmp_path_factory)
    c = CASE["cell"]
    rc, out = gate("magic_drc", drc_args(CASE, LIB, gds_dir=gdir, array=f"{c},{c},{c};{c},{name},{c}"), repo)
    caught = failed(rc, out, "array:", "li.3") and "between_taps:" not in out
    if not LIB:
        record_damage("dmg_spacing_cut: 1 bad latch in clean array", "signoff.magic_drc", caught, gate_verdict(out))
    assert caught, out


def test_fail_without_taps(repo):
    """With fill cells in place of the taps the full style's tap rules fire (nwell.4, LU.2, LU.3):
    this fails only if the full style, not drc(fast), is in effect."""
    rc, out = gate("magic_drc", drc_args(CASE, LIB, tap=CASE["fill"][0]), repo)
    assert failed(rc, out, "(LU.2)", "(LU.3)"), out
    assert "nwell.4" in out and "LU." in out


# A fake Magic (fake_tool) reads the listing path and the top cell from the Tcl script the gate hands it
MAGIC_LISTING_HEAD = r'''
import re, sys
tcl = open(sys.argv[-1]).read()
path = re.search(r"open \{([^}]*)\} w", tcl).group(1)
top = re.search(r"load (\S+)", tcl).group(1)
'''
# ... and writes a listing that stops before its end marker
NO_END_MARKER = MAGIC_LISTING_HEAD + r'''
open(path, "w").write(f"MAGIC_DRC_LISTING top={top}\nSTYLE drc(full)\n")
'''


def test_fail_listing_without_end_marker(repo, tmp_path):
    """A Magic that writes part of the listing and stops (exit 0) must fail the gate."""
    script = NO_END_MARKER
    b = tmp_path / "bin"
    fake_tool(b, "magic", script)
    rc, out = gate("magic_drc", drc_args(CASE, LIB), repo, env=path_with(b))
    assert failed(rc, out, "end marker missing"), out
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
    assert failed(rc, out, "listing header missing or wrong"), out


def test_fail_missing_tool(repo, tmp_path):
    empty = tmp_path / "emptybin"
    empty.mkdir()
    rc, out = gate("magic_drc", drc_args(CASE, LIB), repo, env={"PATH": str(empty)})
    assert failed(rc, out, "tool 'magic' not found on PATH"), out
    assert "not found on PATH" in out


# ---- the pairs array (--pairs, signoff/pairs.py): the logic cells drawn so far, every side against every side
@pytest.fixture(scope="module")
def prepo(tmp_path_factory):
    return pairs_repo(tmp_path_factory, "magic_pairs")


def test_pairs_pass_on_our_cells(prepo):
    rc, out = gate("magic_drc", pairs_args(PAIRS_CELLS), prepo)
    assert passed(rc, out), out
    assert "pairs 0 error boxes" in out and "every required meeting present unflipped and flipped" in out
    assert "not placed: llsc__dlxz_4.L|llsc__dlxz_4.L" in out        # two strong latches exceed the tap spacing


def test_pairs_shape_past_edge(tmp_path_factory):
    """The tie cell's LO li1 drawn 0.04 um past its right edge: the gate fails, naming only segments that hold the
    tie cell, and not the one where its right side meets the weak latch's right side (which passes)."""
    rc, out, named = pairs_past_edge_run(tmp_path_factory, "magic_drc")
    caught = failed(rc, out, "(li.3)", "by segment") and past_edge_named_right(named)
    record_damage("dmg_pairs_conb_past_edge: li1 past the tie cell's edge", "signoff.magic_drc --pairs", caught,
                  gate_verdict(out))
    assert caught, (named, out)


def test_pairs_bad_latch_inside(prepo, tmp_path, tmp_path_factory):
    """The damaged latch of dmg_spacing_cut.patch (a violation inside the cell) in the pairs array with the buffer:
    every segment that holds it is named, no other."""
    name, rc, out = pairs_bad_latch_run(CELLS, "magic_drc", prepo, tmp_path, tmp_path_factory)
    named = pairs_named(prepo, "magic_drc", "cut") if rc else []
    segs = [ln for ln in (prepo / "build" / "signoff" / "magic_drc" / "cut" / "pairs_segments.txt").read_text()
            .splitlines() if ln.startswith("row ") and name in ln]
    caught = (failed(rc, out, "(li.3)") and len(named) == len(segs) == 14
              and all(name in ln.split(": ", 2)[1] for ln in named))
    record_damage("dmg_spacing_cut: bad latch in the pairs array", "signoff.magic_drc --pairs", caught,
                  gate_verdict(out))
    assert caught, (named, out)


def test_pairs_missing_gds(prepo):
    caught, out = pairs_missing_gds_fails("magic_drc", prepo)
    assert caught, out


def test_pairs_missing_meeting(tmp_path):
    """A placer that leaves one meeting out (tests/cases/dmg_pairs_missing_rr.patch) fails the gate before Magic."""
    rc, out = pairs_missing_meeting_run(tmp_path, "magic_drc", "dmg_pairs_missing_rr.patch")
    caught = failed(rc, out, "lacks 2 required meeting(s): llsc__buf_2.R|llsc__dlxz_1.R (unflipped row); "
                             "llsc__buf_2.R|llsc__dlxz_1.R (flipped row)")
    record_damage("dmg_pairs_missing_rr: one meeting left out", "signoff.magic_drc --pairs", caught, gate_verdict(out))
    assert caught, out


def test_pairs_listing_without_end_marker(prepo, tmp_path):
    script = NO_END_MARKER
    b = tmp_path / "bin"
    fake_tool(b, "magic", script)
    rc, out = gate("magic_drc", pairs_args(PAIRS3), prepo, env=path_with(b))
    assert failed(rc, out, "pairs.drc.txt: end marker missing"), out


def test_pairs_garbled_box(prepo, tmp_path):
    script = MAGIC_LISTING_HEAD + r'''
open(path, "w").write(f"MAGIC_DRC_LISTING top={top}\nSTYLE drc(full)\nBOX\t1.0 2.0 x 3.0\tsome rule\n"
                      "END_OF_MAGIC_DRC_LISTING rules=1 boxes=1\n")
'''
    b = tmp_path / "bin"
    fake_tool(b, "magic", script)
    rc, out = gate("magic_drc", pairs_args(PAIRS3), prepo, env=path_with(b))
    assert failed(rc, out, "unparsed box line"), out
