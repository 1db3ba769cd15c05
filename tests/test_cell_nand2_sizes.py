"""llsc__nand2_1 is drawn from the spec's sizes (devices.gates, devices.gate_widths.llsc__nand2_1): on copies
whose spec holds other sizes inside the range its layout source states (nfet L 0.15 to 0.18, pfet L 0.15 to
0.35, nfet W 0.42 to 0.84, pfet W 0.42 to 1.00), with the CDL's w and l set to the same numbers, the cell
builds at the width the source computes, and both DRC decks (between taps and in the abutment array) and LVS
pass. Corners: the smallest devices; the largest at the longest lengths that still fit three sites; the
longest pull-ups at the largest widths; an nfet longer than the pfet. Just past the range (pfet W 1.05 um) the
builder refuses the size with a FAIL line naming the rule its poly contact would break (licon.9 + psdm.5a),
and writes no GDS. The sizing study's own choice is tested by the committed cell (make all).
Run time: about 60 s (four builds with two DRC decks and LVS each, and one refused build)."""
import re

import klayout.db as kdb
import pytest

from conftest import PY, make_copy, run
from signoff_helpers import gate, passed

CELL = "llsc__nand2_1"
PLACE = ["--tap", "llsc__tap_1", "--fill", "llsc__fill_1", "llsc__fill_2"]
FRAME = ("llsc__tap_1", "llsc__fill_1", "llsc__fill_2")
# (nfet L, pfet L, nfet W, pfet W, sites)
CORNERS = [(0.15, 0.15, 0.42, 0.42, 3), (0.18, 0.18, 0.84, 1.0, 3), (0.18, 0.35, 0.84, 1.0, 4),
           (0.18, 0.15, 0.63, 0.97, 3)]


def sized_copy(dest, ln, lp, wn, wp):
    """A repository copy whose spec and NAND2 CDL hold the given sizes (the tap and fill GDS built in it)."""
    repo = make_copy(dest)
    y = repo / "spec" / "library.yaml"
    text = y.read_text()
    new, n1 = re.subn(r"^(  gates: )\{[^}]*\}", rf"\1{{l_nfet: {ln}, l_pfet: {lp}}}", text, count=1, flags=re.M)
    new, n2 = re.subn(rf"^(    {CELL}: )\{{[^}}]*\}}", rf"\1{{nfet: {wn}, pfet: {wp}}}", new, count=1, flags=re.M)
    assert n1 == n2 == 1, "spec devices.gates or devices.gate_widths.llsc__nand2_1 line not found"
    y.write_text(new)
    cdl = repo / "cells" / CELL / f"{CELL}.cdl"
    t, k1 = re.subn(r"(sky130_fd_pr__nfet_01v8) w=\S+ l=\S+", rf"\1 w={wn} l={ln}", cdl.read_text())
    t, k2 = re.subn(r"(sky130_fd_pr__pfet_01v8_hvt) w=\S+ l=\S+", rf"\1 w={wp} l={lp}", t)
    assert k1 == k2 == 2, "CDL device lines not found"
    cdl.write_text(t)
    rc, out = run([PY, "-m", "tech.build", *FRAME], cwd=repo, timeout=600)
    assert rc == 0, out
    return repo


@pytest.mark.parametrize("ln,lp,wn,wp,sites", CORNERS, ids=[f"ln{c[0]}-lp{c[1]}-wn{c[2]}-wp{c[3]}" for c in CORNERS])
def test_sizes_build_and_pass(tmp_path, ln, lp, wn, wp, sites):
    repo = sized_copy(tmp_path / "repo", ln, lp, wn, wp)
    rc, out = run([PY, "-m", "tech.build", CELL], cwd=repo, timeout=600)
    assert rc == 0 and "FAIL" not in out, out
    ly = kdb.Layout()
    ly.read(str(repo / "build" / "gds" / f"{CELL}.gds"))
    bnd = kdb.Region(ly.top_cell().begin_shapes_rec(ly.find_layer(235, 4)))
    assert bnd.bbox().width() * ly.dbu == pytest.approx(sites * 0.48), "cell width"
    for mod, args in (("magic_drc", ["--cell", CELL, *PLACE]), ("klayout_drc", ["--cell", CELL, *PLACE]),
                      ("lvs", ["--cell", CELL])):
        rc, out = gate(mod, args, repo)
        assert passed(rc, out), f"{mod}: {out[-2000:]}"


def test_pfet_width_past_range_is_refused(tmp_path):
    repo = sized_copy(tmp_path / "repo", 0.18, 0.30, 0.64, 1.05)
    rc, out = run([PY, "-m", "tech.build", CELL], cwd=repo, timeout=600)
    fails = [l for l in out.splitlines() if l.startswith("FAIL")]
    assert rc != 0 and len(fails) == 1 and "A contact too near the p row (licon.9 + psdm.5a)" in fails[0], out
    assert not (repo / "build" / "gds" / f"{CELL}.gds").exists()
