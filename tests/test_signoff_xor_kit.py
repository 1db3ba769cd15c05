"""XOR gate against the kit's sky130_fd_sc_hd cells (signoff/xor_kit.py): diff 65/20, poly 66/20, met1 68/20.

Development stand-in: the passing case uses a sky130hs kit cell (HS_DRC_CASE's cell, which is not a
sky130_fd_sc_hd cell); to switch to our cells set CELL = OUR_LVS_CELL and LIB = [].
The failing cases are copies of the kit cell sky130_fd_sc_hd__a21oi_1 written under pytest's tmp folder only:
renamed, moved, mirrored, and wrapped in an extra level of hierarchy.
Run time: about 10 s (one gate run takes under 1 s).
"""
import klayout.db as db
import pytest

from conftest import make_copy
from signoff_helpers import HS_DRC_CASE, copy_kit_cell, failed, gate, hd_gds, hs_lib, passed

CELL = HS_DRC_CASE["cell"]      # development stand-in (sky130hs kit cell)
LIB = [hs_lib()]                # our cells: []
KIT_CELL = "sky130_fd_sc_hd__a21oi_1"
FAKE = "llsc__copy_under_test"


@pytest.fixture(scope="module")
def repo(tmp_path_factory):
    return make_copy(tmp_path_factory.mktemp("xor") / "repo")


def xor(repo, cell, gds_dir=None, lib=(), kit=None):
    a = ["--cell", cell]
    if gds_dir:
        a += ["--gds-dir", str(gds_dir)]
    for p in lib:
        a += ["--lib-gds", str(p)]
    if kit:
        a += ["--kit-gds", str(kit)]
    return gate("xor_kit", a, repo)


def kit_copy(tmp_path, trans=None, edit=None):
    """FAKE = the kit cell under a new name, optionally placed with trans inside FAKE, optionally edited."""
    src = db.Layout()
    src.read(str(hd_gds()))
    ly = db.Layout()
    ly.dbu = src.dbu
    top = ly.create_cell(FAKE)
    if trans is None:
        top.copy_tree(src.cell(KIT_CELL))
    else:
        inner = ly.create_cell("inner")
        inner.copy_tree(src.cell(KIT_CELL))
        top.insert(db.DCellInstArray(inner.cell_index(), trans))
    if edit:
        edit(ly, top)
    ly.write(str(tmp_path / f"{FAKE}.gds"))
    return tmp_path


def test_pass_on_stand_in(repo):
    rc, out = xor(repo, CELL, lib=LIB)
    assert passed(rc, out), out


def test_fail_renamed_kit_cell(repo, tmp_path):
    rc, out = xor(repo, FAKE, gds_dir=kit_copy(tmp_path))
    assert failed(rc, out, "equals kit cell(s): sky130_fd_sc_hd__a21oi_1", "at the same origin"), out
    assert f"{KIT_CELL} (sky130_fd_sc_hd.gds) at the same origin" in out


@pytest.mark.parametrize("trans,orient", [
    (db.DTrans(db.DVector(1.23, -0.46)), "R0"),
    (db.DTrans(db.DTrans.M90, db.DVector(5.0, 0.0)), "MY"),
    (db.DTrans(db.DTrans.M0, db.DVector(0.0, 2.72)), "MX"),
    (db.DTrans(db.DTrans.R180, db.DVector(3.0, 3.0)), "R180"),
])
def test_fail_moved_or_mirrored_kit_cell(repo, tmp_path, trans, orient):
    """The same kit cell moved and/or mirrored, one level down in the hierarchy: the bbox alignment finds it."""
    rc, out = xor(repo, FAKE, gds_dir=kit_copy(tmp_path, trans))
    assert failed(rc, out, "equals kit cell(s): sky130_fd_sc_hd__a21oi_1", f"orientation {orient}"), out
    assert f"{KIT_CELL} (sky130_fd_sc_hd.gds) with bounding boxes aligned, orientation {orient}" in out


@pytest.mark.parametrize("layer", [(65, 20), (66, 20), (68, 20)])
def test_pass_when_one_layer_differs(repo, tmp_path, layer):
    """Equality needs all three layers: a kit copy with one small extra shape on one layer is not 'equal'.
    (The gate catches copies, not near-copies; this case pins down that definition.)"""
    def edit(ly, top):
        top.shapes(ly.layer(*layer)).insert(db.DBox(10.0, 10.0, 10.5, 10.5))
    rc, out = xor(repo, FAKE, gds_dir=kit_copy(tmp_path, edit=edit))
    assert passed(rc, out), out


def test_fail_missing_gds(repo, tmp_path):
    rc, out = xor(repo, CELL, gds_dir=tmp_path)
    assert failed(rc, out, "no GDS found", f"{CELL}.gds missing"), out


def test_fail_truncated_gds(repo, tmp_path):
    g = copy_kit_cell(LIB[0], CELL, tmp_path / f"{CELL}.gds")
    g.write_bytes(g.read_bytes()[:900])
    rc, out = xor(repo, CELL, gds_dir=tmp_path)
    assert failed(rc, out, "GDS file does not read", "Unexpected end-of-file"), out


def test_fail_missing_kit_gds(repo, tmp_path):
    rc, out = xor(repo, CELL, lib=LIB, kit=tmp_path / "nokit.gds")
    assert failed(rc, out, "kit GDS missing", "nokit.gds"), out


def test_fail_truncated_kit_gds(repo, tmp_path):
    k = tmp_path / "kit.gds"
    k.write_bytes(hd_gds().read_bytes()[:5000])
    rc, out = xor(repo, CELL, lib=LIB, kit=k)
    assert failed(rc, out, "kit GDS does not read", "Unexpected end-of-file"), out
