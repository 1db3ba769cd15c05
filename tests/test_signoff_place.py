"""Test layouts of signoff/place.py: cell between two taps, and the 2 x 3 abutment array (upper row flipped
about the shared rail, middle column mirrored, taps at both row ends and wherever the spec's
template.tap_spacing_max needs one).

Development stand-in: uses sky130hs kit cells (HS_DRC_CASE, plus sky130_fd_sc_hs__dlxtp_1 as a wide cell)
from the sky130hs platform GDS, and a sky130_fd_sc_hd cell as a wrong-height cell. Synthetic cells are made
under pytest's tmp folder. To switch to our cells, set CASE = OUR_DRC_CASE and LIB = [].
Run time: about 5 s.
"""
import klayout.db as db
import pytest
import yaml

from conftest import ROOT, make_copy
from signoff_helpers import HS_DRC_CASE, copy_kit_cell, drc_args, failed, gate, hd_gds, hs_lib, passed

CASE = HS_DRC_CASE          # development stand-in (sky130hs kit cells)
LIB = [hs_lib()]            # our cells: []
WIDE = "sky130_fd_sc_hs__dlxtp_1"
SPEC = yaml.safe_load((ROOT / "spec" / "library.yaml").read_text())
H = SPEC["template"]["height"]
PITCH = SPEC["template"]["tap_spacing_max"]


@pytest.fixture(scope="module")
def repo(tmp_path_factory):
    return make_copy(tmp_path_factory.mktemp("place") / "repo")


def read(repo, cell, kind):
    ly = db.Layout()
    ly.read(str(repo / "build" / "signoff" / "place" / cell / f"{kind}.gds"))
    tops = ly.top_cells()
    assert len(tops) == 1
    return ly, tops[0]


def insts(top):
    return sorted(((i.cell.name, i.dtrans.angle, i.dtrans.is_mirror(), round(i.dtrans.disp.x, 4),
                    round(i.dtrans.disp.y, 4)) for i in top.each_inst()), key=lambda t: (t[4], t[3]))


def tap_centres(rows, tap, width):
    out = {}
    for name, _, _, x, y in rows:
        if name == tap:
            out.setdefault(y, []).append(x + width / 2)
    return {y: sorted(v) for y, v in out.items()}


@pytest.mark.parametrize("cell", [CASE["cell"], WIDE])
def test_layouts(repo, cell):
    rc, out = gate("place", drc_args(CASE, LIB, cell=cell), repo)
    assert passed(rc, out), out
    tap = CASE["tap"]
    # between taps: tap | cell | tap, all in the lower row, nothing flattened into the top cell
    ly, top = read(repo, cell, "between_taps")
    rows = insts(top)
    assert [r[0] for r in rows] == [tap, cell, tap]
    assert all(not r[2] and r[4] == 0 for r in rows)
    assert all(top.shapes(li).is_empty() for li in ly.layer_indexes())
    # array: 3 placements of the cell per row; upper row flipped about y = H (mirror, y displacement 2H)
    ly, top = read(repo, cell, "array")
    rows = insts(top)
    lower = [r for r in rows if r[4] == 0]
    upper = [r for r in rows if abs(r[4] - 2 * H) < 1e-6]
    assert len(lower) + len(upper) == len(rows)
    for row, is_upper in ((lower, False), (upper, True)):
        cells = [r for r in row if r[0] == cell]
        assert len(cells) == 3
        assert row[0][0] == tap and row[-1][0] == tap           # taps at both row ends
        assert [r[0] for r in row[1:2]] == [CASE["fill"][0]]    # first fill next to the left tap
        # (angle, mirror) in KLayout's terms: mirror about the x axis first, then rotate by angle.
        # Middle column mirrored about its vertical axis: MY below (= mirror + 180), R180 above;
        # outer columns R0 below, MX above.
        kinds = [(r[1], r[2]) for r in cells]
        if is_upper:
            assert kinds == [(0, True), (2, False), (0, True)], kinds
        else:
            assert kinds == [(0, False), (2, True), (0, False)], kinds
    w = ly.cell(tap).dbbox_per_layer(ly.layer(81, 4)).width()
    for y, cs in tap_centres(rows, tap, w).items():
        assert all(b - a <= PITCH + 1e-9 for a, b in zip(cs, cs[1:])), (y, cs)


def test_narrow_cells_abut(repo):
    """For a cell narrow enough, the three columns abut each other (no tap between them)."""
    rc, out = gate("place", drc_args(CASE, LIB), repo)
    assert passed(rc, out), out
    ly, top = read(repo, CASE["cell"], "array")
    lower = [r for r in insts(top) if r[4] == 0]
    names = [r[0] for r in lower]
    i = names.index(CASE["cell"])
    assert names[i:i + 3] == [CASE["cell"]] * 3, names


def test_fail_missing_gds(repo, tmp_path):
    rc, out = gate("place", drc_args(CASE, [], gds_dir=tmp_path), repo)
    assert failed(rc, out, "no GDS found", f"{CASE['cell']}.gds missing"), out


def test_fail_truncated_gds(repo, tmp_path):
    g = copy_kit_cell(LIB[0], CASE["cell"], tmp_path / f"{CASE['cell']}.gds")
    g.write_bytes(g.read_bytes()[:1000])
    rc, out = gate("place", drc_args(CASE, LIB, gds_dir=tmp_path), repo)
    assert failed(rc, out, "GDS file does not read", "Unexpected end-of-file"), out


def test_fail_wrong_height(repo, tmp_path):
    """A 2.72 um sky130_fd_sc_hd cell is not of the spec's template height."""
    rc, out = gate("place", drc_args(CASE, LIB + [hd_gds()], cell="sky130_fd_sc_hd__nand2_1"), repo)
    assert failed(rc, out, "sky130_fd_sc_hd__nand2_1: outline", "is not 0..3.33 um high"), out
    assert "template.height" in out


def synthetic(tmp_path, name, width):
    ly = db.Layout()
    ly.dbu = 0.001
    c = ly.create_cell(name)
    c.shapes(ly.layer(81, 4)).insert(db.DBox(0, 0, width, H))
    ly.write(str(tmp_path / f"{name}.gds"))


def tap_width():
    lib = db.Layout()
    lib.read(str(LIB[0]))
    return lib.cell(CASE["tap"]).dbbox_per_layer(lib.layer(81, 4)).width()


def test_fail_wider_than_tap_spacing(repo, tmp_path):
    """One site wider than the widest cell that fits: the two taps around it are farther apart than
    tap_spacing_max, so the gate fails (just past the limit; the next test is just inside it)."""
    synthetic(tmp_path, "wide_cell", round(PITCH - tap_width() + SPEC["template"]["site"]["width"], 3))
    rc, out = gate("place", drc_args(CASE, LIB, gds_dir=tmp_path, cell="wide_cell"), repo)
    assert failed(rc, out, "cannot keep tap centres within", "around wide_cell"), out
    assert "tap_spacing_max" in out


def test_pass_widest_within_tap_spacing(repo, tmp_path):
    """The widest cell that still fits: tap centre to tap centre exactly tap_spacing_max."""
    synthetic(tmp_path, "fit_cell", round(PITCH - tap_width(), 3))
    rc, out = gate("place", drc_args(CASE, LIB, gds_dir=tmp_path, cell="fit_cell"), repo)
    assert passed(rc, out), out


def test_fail_off_grid_width(repo, tmp_path):
    synthetic(tmp_path, "odd_cell", 1.442)
    rc, out = gate("place", drc_args(CASE, LIB, gds_dir=tmp_path, cell="odd_cell"), repo)
    assert failed(rc, out, "odd_cell: outline", "off the 0.005 um grid"), out


# The two latch drives abutting in one array (Makefile MIXED_RR, MIXED_LL): the strong latch's right edge
# against the weak latch's right edge in both orders (2 abutments; the third column needs a tap), and their left
# edges with a one-site fill in column 0 (4 abutments). --min-abutments at the count passes, one more fails.
MIXED = {"rr": ("llsc__dlxz_4,llsc__dlxz_1,llsc__dlxz_4;llsc__dlxz_1,llsc__dlxz_4,llsc__dlxz_1", 2),
         "ll": ("llsc__fill_1,llsc__dlxz_1,llsc__dlxz_4;llsc__fill_1,llsc__dlxz_4,llsc__dlxz_1", 4)}
OUR = {"cell": "llsc__dlxz_4", "tap": "llsc__tap_1", "fill": ["llsc__fill_1", "llsc__fill_2"]}


@pytest.fixture(scope="module")
def our_repo(tmp_path_factory):
    names = ["llsc__dlxz_1", "llsc__dlxz_4", "llsc__tap_1", "llsc__fill_1", "llsc__fill_2"]
    missing = [n for n in names if not (ROOT / "build" / "gds" / f"{n}.gds").is_file()]
    assert not missing, f"missing build/gds/<cell>.gds for {missing} (run the cell build first)"
    return make_copy(tmp_path_factory.mktemp("place_mixed") / "repo",
                     with_build=tuple(f"gds/{n}.gds" for n in names))


@pytest.mark.parametrize("kind", sorted(MIXED))
def test_mixed_latch_array_abutments(our_repo, kind):
    array, count = MIXED[kind]
    args = drc_args(OUR, array=array) + ["--run-name", f"mixed_{kind}"]
    rc, out = gate("place", args + ["--min-abutments", str(count)], our_repo)
    assert passed(rc, out) and f"abutments in the array: {count} of 4" in out, out
    ly, top = read(our_repo, f"mixed_{kind}", "array")
    rows = insts(top)
    # both latches are placed in both rows, the upper row flipped
    for y in (0.0, 2 * H):
        assert {r[0] for r in rows if r[4] == y} >= {"llsc__dlxz_1", "llsc__dlxz_4"}, rows
    rc, out = gate("place", args + ["--min-abutments", str(count + 1)], our_repo)
    assert failed(rc, out, f"holds {count} column-to-column abutments", f"fewer than the {count + 1}"), out
