"""Test layouts of signoff/place.py: cell between two taps, and the 2 x 3 abutment array (upper row flipped
about the shared rail, middle column mirrored, taps at both row ends and wherever the spec's
template.tap_spacing_max needs one).

Development stand-in: uses sky130hs kit cells (HS_DRC_CASE, plus sky130_fd_sc_hs__dlxtp_1 as a wide cell)
from the sky130hs platform GDS, and a sky130_fd_sc_hd cell as a wrong-height cell. Synthetic cells are made
under pytest's tmp folder. To switch to our cells, set CASE = OUR_DRC_CASE and LIB = [].
The pairs array (--pairs, signoff/pairs.py) runs on our logic cells from build/gds/ (a missing GDS fails), on
synthetic outline-only cells at the tap limit, and its reader on arrays the test itself writes (without the placer); the
deliberate-bug patches tests/cases/dmg_pairs_missing_*.patch each leave one meeting out of the placer.
Run time: about 10 s.
"""
import klayout.db as db
import pytest
import yaml

from conftest import ROOT, apply_patch, make_copy, record_damage
from damage_helpers import gate_verdict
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


# ---- the pairs array (signoff/pairs.py, --pairs): every side of every listed cell against every side of every
# listed cell, each meeting in an unflipped and in a flipped row, segments of two cells between taps
PAIRS4 = ["llsc__dlxz_1", "llsc__dlxz_4", "llsc__buf_2", "llsc__conb_1"]
PAIRS3 = ["llsc__dlxz_1", "llsc__buf_2", "llsc__conb_1"]
TAP = "llsc__tap_1"


@pytest.fixture(scope="module")
def pairs_repo(tmp_path_factory):
    names = PAIRS4 + [TAP]
    missing = [n for n in names if not (ROOT / "build" / "gds" / f"{n}.gds").is_file()]
    assert not missing, f"missing build/gds/<cell>.gds for {missing} (run the cell build first)"
    return make_copy(tmp_path_factory.mktemp("place_pairs") / "repo",
                     with_build=tuple(f"gds/{n}.gds" for n in names))


def pairs_args(cells, *more):
    return ["--pairs", ",".join(cells), "--tap", TAP, *more]


def placed_rows(ly, top):
    """{row: [(name, mirrored about its vertical axis, x0, x1)]} read with this test's own code: the row from the
    instance's outline bottom, flipped rows from the transformation (KLayout: M0 = (0, mirror), R180 = (2, no
    mirror)), MY = M90 (2, mirror) or R180."""
    rows = {}
    for i in top.each_inst():
        t = i.dtrans
        b = i.cell.dbbox_per_layer(ly.layer(81, 4)).transformed(t)
        k = round(b.bottom / H)
        assert abs(b.bottom - k * H) < 1e-6, (i.cell.name, b)
        flipped = (t.angle == 0 and t.is_mirror()) or (t.angle == 2 and not t.is_mirror())
        assert flipped == (k % 2 == 1), (i.cell.name, k, str(t))
        rows.setdefault(k, []).append((i.cell.name, t.angle == 2, round(b.left, 4), round(b.right, 4)))
    return {k: sorted(v, key=lambda r: r[2]) for k, v in rows.items()}


def expected_meetings(cells, widths, tap_w):
    """Every pair of sides (cell, L/R) of the list, itself included, whose two cells and a tap fit the tap
    spacing, as sorted 'A.s|B.t' texts."""
    sides = [(c, s) for c in cells for s in "LR"]
    out = set()
    for a in sides:
        for b in sides:
            if widths[a[0]] + widths[b[0]] + tap_w <= PITCH + 1e-9:
                x, y = sorted([a, b])
                out.add(f"{x[0]}.{x[1]}|{y[0]}.{y[1]}")
    return out


def test_pairs_array(pairs_repo):
    """The four cells that exist: every meeting once in an unflipped and once in a flipped row, two cells per
    segment with taps around it, tap centres within the limit; the three meetings of the strong latch with
    itself (20.16 um + a tap) are named as not placeable."""
    rc, out = gate("place", pairs_args(PAIRS4), pairs_repo)
    assert passed(rc, out), out
    assert "every required meeting present unflipped and flipped" in out
    for m in ("llsc__dlxz_4.L|llsc__dlxz_4.L", "llsc__dlxz_4.L|llsc__dlxz_4.R", "llsc__dlxz_4.R|llsc__dlxz_4.R"):
        assert m in out.split("not placed:", 1)[1], out
    ly, top = read(pairs_repo, "pairs", "pairs")
    rows = placed_rows(ly, top)
    widths = {n: ly.cell(n).dbbox_per_layer(ly.layer(81, 4)).width() for n in PAIRS4 + [TAP]}
    seen = []
    for k, row in rows.items():
        assert row[0][0] == TAP and row[-1][0] == TAP
        for a, b in zip(row, row[1:]):
            assert abs(a[3] - b[2]) < 1e-6, (k, a, b)                   # abutting, no gap
        taps = [(r[2] + r[3]) / 2 for r in row if r[0] == TAP]
        assert all(b - a <= PITCH + 1e-9 for a, b in zip(taps, taps[1:])), (k, taps)
        # runs of non-tap cells: exactly two each
        names = [r[0] for r in row]
        runs = "".join("T" if n == TAP else "c" for n in names).split("T")
        assert all(len(r) in (0, 2) for r in runs), (k, names)
        for a, b in zip(row, row[1:]):
            if a[0] != TAP and b[0] != TAP:
                sa = "L" if a[1] else "R"
                sb = "R" if b[1] else "L"
                x, y = sorted([(a[0], sa), (b[0], sb)])
                seen.append((f"{x[0]}.{x[1]}|{y[0]}.{y[1]}", k % 2 == 1))
    want = expected_meetings(PAIRS4, widths, widths[TAP])
    assert len(want) == 36 - 3
    assert sorted(seen) == sorted((m, f) for m in want for f in (False, True))      # each exactly once per row kind
    lines = (pairs_repo / "build" / "signoff" / "place" / "pairs" / "pairs_segments.txt").read_text().splitlines()
    assert len([ln for ln in lines if ln.startswith("row ")]) == 2 * len(want)
    assert len([ln for ln in lines if ln.startswith("unplaceable ")]) == 3


def test_pairs_missing_gds(pairs_repo, tmp_path):
    rc, out = gate("place", pairs_args(["llsc__dlxz_1", "llsc__nand2_1"], "--gds-dir", str(tmp_path)), pairs_repo)
    assert failed(rc, out, "no GDS found"), out
    rc, out = gate("place", pairs_args(["llsc__buf_2", "llsc__nand2_1"]), pairs_repo)
    assert failed(rc, out, "cell llsc__nand2_1: no GDS found", "llsc__nand2_1.gds missing"), out


@pytest.mark.parametrize("text, why", [("llsc__buf_2,,llsc__conb_1", "comma-separated list"),
                                       ("llsc__buf_2,llsc__conb_1,llsc__buf_2", "names llsc__buf_2 more than once"),
                                       ("llsc__buf_2,llsc__tap_1", "lists the tap cell")])
def test_pairs_bad_list(pairs_repo, text, why):
    rc, out = gate("place", ["--pairs", text, "--tap", TAP], pairs_repo)
    assert failed(rc, out, why), out


def test_pairs_truncated_gds(pairs_repo, tmp_path):
    for n in ("llsc__buf_2", TAP):
        (tmp_path / f"{n}.gds").write_bytes((ROOT / "build" / "gds" / f"{n}.gds").read_bytes())
    g = tmp_path / "llsc__conb_1.gds"
    g.write_bytes((ROOT / "build" / "gds" / "llsc__conb_1.gds").read_bytes()[:600])
    rc, out = gate("place", pairs_args(["llsc__buf_2", "llsc__conb_1"], "--gds-dir", str(tmp_path)), pairs_repo)
    assert failed(rc, out, "GDS file does not read", "llsc__conb_1.gds"), out


def test_pairs_cell_or_pairs(pairs_repo):
    """--cell and --pairs exclude each other; one of them is needed; --pairs refuses the array's options."""
    rc, out = gate("place", ["--tap", TAP], pairs_repo)
    assert rc != 0 and "give either --cell or --pairs" in out, out
    rc, out = gate("place", ["--cell", "llsc__buf_2", *pairs_args(PAIRS3)], pairs_repo)
    assert rc != 0 and "give either --cell or --pairs" in out, out
    rc, out = gate("place", [*pairs_args(PAIRS3), "--fill", "llsc__fill_1"], pairs_repo)
    assert rc != 0 and "--fill go with --cell, not with --pairs" in out, out


# One meeting left out by a deliberate bug in the placer (tests/cases/dmg_pairs_missing_*.patch); the gate reads
# the meetings back from the GDS and names the missing one. The list is PAIRS3, its first pair {dlxz_1, buf_2}; the
# flipped case drops segment 10 of 21 (half the list) from the flipped rows: [dlxz_1(MY)][conb_1].
MISSING = {"dmg_pairs_missing_rl.patch": ["llsc__buf_2.R|llsc__dlxz_1.L (unflipped row)", "llsc__buf_2.R|llsc__dlxz_1.L (flipped row)"],
           "dmg_pairs_missing_rr.patch": ["llsc__buf_2.R|llsc__dlxz_1.R (unflipped row)", "llsc__buf_2.R|llsc__dlxz_1.R (flipped row)"],
           "dmg_pairs_missing_ll.patch": ["llsc__buf_2.L|llsc__dlxz_1.L (unflipped row)", "llsc__buf_2.L|llsc__dlxz_1.L (flipped row)"],
           "dmg_pairs_missing_flipped.patch": ["llsc__conb_1.L|llsc__dlxz_1.L (flipped row)"]}


@pytest.mark.parametrize("patch", sorted(MISSING))
def test_pairs_missing_meeting(tmp_path, patch):
    names = PAIRS3 + [TAP]
    repo = make_copy(tmp_path / "repo", with_build=tuple(f"gds/{n}.gds" for n in names))
    apply_patch(repo, patch)
    rc, out = gate("place", pairs_args(PAIRS3), repo)
    want = MISSING[patch]
    caught = failed(rc, out, f"lacks {len(want)} required meeting(s): " + "; ".join(want))
    record_damage(f"{patch.removesuffix('.patch')}: one meeting left out", "signoff.place --pairs", caught,
                  gate_verdict(out))
    assert caught, out


def test_pairs_unpatched_holds_the_dropped_meetings(pairs_repo):
    """The meetings the patches leave out are there without them (the cases above fail for the patch alone)."""
    rc, out = gate("place", pairs_args(PAIRS3, "--run-name", "pairs3"), pairs_repo)
    assert passed(rc, out), out
    text = (pairs_repo / "build" / "signoff" / "place" / "pairs3" / "pairs_segments.txt").read_text()
    for ms in MISSING.values():
        for m in ms:
            meet, kind = m.split(" (")
            row_kind = kind.split()[0]
            assert any(ln.endswith(f"meets {meet}") and f" {row_kind} " in ln for ln in text.splitlines()), m


# Segment widths at the tap limit: tap 0.48 um, tap_spacing_max 20 um, so two cells of 19.52 um together are the
# widest segment (tap centres exactly 20 um apart). Synthetic cells (outline only) of 9.755, 9.76 and 9.765 um:
# under 9.755+9.76 = 19.515 and at 9.76+9.76 = 19.52 are placed; just over 9.76+9.765 = 19.525 is not, in either
# order of the list, and is named.
def synthetic_pairs_dir(tmp_path, cells):
    for n, w in cells.items():
        synthetic(tmp_path, n, w)
    (tmp_path / f"{TAP}.gds").write_bytes((ROOT / "build" / "gds" / f"{TAP}.gds").read_bytes())
    return tmp_path


@pytest.mark.parametrize("order", [("w_under", "w_at"), ("w_at", "w_under")])
def test_pairs_widths_just_under_the_tap_limit(pairs_repo, tmp_path, order):
    d = synthetic_pairs_dir(tmp_path, {"w_under": 9.755, "w_at": 9.76})
    rc, out = gate("place", pairs_args(list(order), "--gds-dir", str(d), "--run-name", "under"), pairs_repo)
    assert passed(rc, out) and "not placed" not in out, out
    ly, top = read(pairs_repo, "under", "pairs")
    gaps = []
    for row in placed_rows(ly, top).values():
        taps = [(r[2] + r[3]) / 2 for r in row if r[0] == TAP]
        gaps += [round(b - a, 4) for a, b in zip(taps, taps[1:])]
    assert max(gaps) == PITCH and gaps.count(PITCH) == 6, gaps       # the 3 segments of w_at with itself, twice


@pytest.mark.parametrize("order", [("w_at", "w_over"), ("w_over", "w_at")])
def test_pairs_widths_just_over_the_tap_limit(pairs_repo, tmp_path, order):
    d = synthetic_pairs_dir(tmp_path, {"w_at": 9.76, "w_over": 9.765})
    rc, out = gate("place", pairs_args(list(order), "--gds-dir", str(d), "--run-name", "over"), pairs_repo)
    assert passed(rc, out), out
    not_placed = out.split("not placed:", 1)[1]
    for m in ("w_at.L|w_over.L", "w_at.L|w_over.R", "w_at.R|w_over.L", "w_at.R|w_over.R",
              "w_over.L|w_over.L", "w_over.L|w_over.R", "w_over.R|w_over.R"):
        assert m in not_placed, (m, out)
    assert "w_at.L|w_at.R" not in not_placed and "(19.525 um + tap 0.480 um > 20 um)" in not_placed, out
    ly, top = read(pairs_repo, "over", "pairs")
    assert {r[0] for row in placed_rows(ly, top).values() for r in row} == {"w_at", TAP}


def test_pairs_too_wide_segment_fails_loudly(tmp_path):
    """The row builder itself, handed a segment 0.005 um past the limit, fails naming it and the spec key."""
    from signoff.common import GateError
    from signoff.pairs import Segment, place_row
    from signoff.place import CellSources, Placer
    d = synthetic_pairs_dir(tmp_path, {"w_at": 9.76, "w_over": 9.765})
    p = Placer(SPEC, CellSources(d, []), [TAP, "w_at", "w_over"])
    top = p.out.create_cell("t")
    place_row(p, top, [Segment("w_at", False, "w_at", True)], TAP, 0)               # at the limit: placed
    with pytest.raises(GateError, match=r"segment w_at w_over\(MY\) .* is 19.525 um wide: the taps around it would "
                                        r"be 20.005 um apart .* more than 20.0 um \(spec template.tap_spacing_max\)"):
        place_row(p, top, [Segment("w_at", False, "w_over", True)], TAP, 1)


# The pairs gate's reader (signoff.pairs.read_array and its checks) on arrays this file writes itself, without the
# placer: two outline-only cells A (1.44 um) and B (0.96 um) and a tap (0.48 um).
def hand_array(tmp_path, rows, name="hand.gds"):
    """rows: [[(cell, transformation code, x0)]] bottom-up; codes as KLayout's DTrans: R0, M0 (flipped row),
    M90 (mirrored about its vertical axis), R180 (both). Returns the GDS path (top cell 'top')."""
    ly = db.Layout()
    ly.dbu = 0.001
    widths = {"A": 1.44, "B": 0.96, "T": 0.48}
    cells = {}
    for n, w in widths.items():
        c = ly.create_cell(n)
        c.shapes(ly.layer(81, 4)).insert(db.DBox(0, 0, w, H))
        cells[n] = c
    top = ly.create_cell("top")
    for k, row in enumerate(rows):
        for n, code, x in row:
            w = widths[n]
            t = {"R0": db.DTrans(db.DTrans.R0, db.DVector(x, k * H)),
                 "M0": db.DTrans(db.DTrans.M0, db.DVector(x, (k + 1) * H)),
                 "M90": db.DTrans(db.DTrans.M90, db.DVector(x + w, k * H)),
                 "R180": db.DTrans(db.DTrans.R180, db.DVector(x + w, (k + 1) * H))}[code]
            top.insert(db.DCellInstArray(cells[n].cell_index(), t))
    p = tmp_path / name
    ly.write(str(p))
    return p


def test_reader_sides_and_rows(tmp_path):
    """Row 0: T A B(MY) T: A's right side meets B's right side, unflipped. Row 1 (flipped): T A(MY) B T: A's left
    side meets B's left side, flipped. Row 2: T B A T: B.R|A.L. Row 3 (flipped, both MY): T A(MY) B(MY) T:
    A.L|B.R. A count alone would not tell these apart."""
    from signoff.pairs import read_array
    g = hand_array(tmp_path, [[("T", "R0", 0), ("A", "R0", 0.48), ("B", "M90", 1.92), ("T", "R0", 2.88)],
                              [("T", "M0", 0), ("A", "R180", 0.48), ("B", "M0", 1.92), ("T", "M0", 2.88)],
                              [("T", "R0", 0), ("B", "R0", 0.48), ("A", "R0", 1.44), ("T", "R0", 2.88)],
                              [("T", "M0", 0), ("A", "R180", 0.48), ("B", "R180", 1.92), ("T", "M0", 2.88)]])
    f = read_array(g, "top", "T", H)
    assert f.meetings == {((("A", "R"), ("B", "R")), False), ((("A", "L"), ("B", "L")), True),
                          ((("A", "L"), ("B", "R")), False), ((("A", "L"), ("B", "R")), True)}
    assert [s.meets for s in f.segments] == ["A.R|B.R", "A.L|B.L", "A.L|B.R", "A.L|B.R"]


def test_reader_missing_meetings_named(tmp_path):
    """With list [A, B], the hand array above lacks every other meeting; each is named with its row kind."""
    from signoff.common import GateError
    from signoff.pairs import check_meetings, read_array
    g = hand_array(tmp_path, [[("T", "R0", 0), ("A", "R0", 0.48), ("B", "M90", 1.92), ("T", "R0", 2.88)],
                              [("T", "M0", 0), ("A", "R180", 0.48), ("B", "M0", 1.92), ("T", "M0", 2.88)]])
    f = read_array(g, "top", "T", H)
    with pytest.raises(GateError) as e:
        check_meetings(["A", "B"], "T", f, {"A": 1.44, "B": 0.96}, 0.48, PITCH)
    msg = str(e.value)
    assert "lacks 18 required meeting(s)" in msg                  # 10 meetings x 2 row kinds, 2 present
    assert "A.R|B.R (flipped row)" in msg and "A.L|B.L (unflipped row)" in msg
    assert "A.R|B.R (unflipped row)" not in msg and "A.L|B.L (flipped row)" not in msg


@pytest.mark.parametrize("rows, why", [
    ([[("T", "R0", 0), ("A", "R0", 0.48), ("B", "R0", 1.925), ("T", "R0", 2.885)]], "placements must abut"),
    ([[("T", "R0", 0), ("A", "M0", 0.48), ("T", "R0", 1.92)]], "odd rows are the flipped ones"),
    ([[("T", "R0", 0), ("A", "R0", 0.48), ("T", "R0", 1.92)], [("T", "R0", 0)]], "odd rows are the flipped ones"),
])
def test_reader_faults(tmp_path, rows, why):
    from signoff.common import GateError
    from signoff.pairs import read_array
    with pytest.raises(GateError, match=why):
        read_array(hand_array(tmp_path, rows), "top", "T", H)


def test_reader_rotated_and_off_row(tmp_path):
    from signoff.common import GateError
    from signoff.pairs import read_array
    ly = db.Layout()
    ly.dbu = 0.001
    a = ly.create_cell("A")
    a.shapes(ly.layer(81, 4)).insert(db.DBox(0, 0, 1.44, H))
    top = ly.create_cell("top")
    top.insert(db.DCellInstArray(a.cell_index(), db.DTrans(db.DTrans.R90, db.DVector(0, 0))))
    ly.write(str(tmp_path / "r.gds"))
    with pytest.raises(GateError, match="placed rotated"):
        read_array(tmp_path / "r.gds", "top", "T", H)
    top.clear_insts()
    top.insert(db.DCellInstArray(a.cell_index(), db.DTrans(db.DVector(0, 0.37))))
    ly.write(str(tmp_path / "o.gds"))
    with pytest.raises(GateError, match="is not on a row"):
        read_array(tmp_path / "o.gds", "top", "T", H)
    with pytest.raises(GateError, match="holds no top cell"):
        read_array(tmp_path / "o.gds", "nokit_top", "T", H)


@pytest.mark.parametrize("k, gap", [(0, 20.0), (1, 20.005)])
def test_reader_tap_spacing(tmp_path, k, gap):
    """Tap centres read from the GDS: exactly tap_spacing_max apart passes, 0.005 um more fails; a row that does
    not end with a tap fails."""
    from signoff.common import GateError
    from signoff.pairs import check_taps, read_array
    code = "M0" if k else "R0"
    pad = round(gap - 0.48 - 1.44, 3)             # a run of A then B stretched to set the gap: A + filler B's
    row = [("T", code, 0), ("A", code, 0.48)]
    x = 1.92
    while pad > 0.96 + 1e-9:
        row.append(("B", code, x))
        x = round(x + 0.96, 3)
        pad = round(pad - 0.96, 3)
    # the last piece is an outline-only cell of the remaining width
    ly_rows = [[] for _ in range(k)] + [row]
    g = hand_array(tmp_path, ly_rows)
    lay = db.Layout()
    lay.read(str(g))
    rest = lay.create_cell("C")
    rest.shapes(lay.layer(81, 4)).insert(db.DBox(0, 0, pad, H))
    t = db.DTrans(db.DTrans.M0, db.DVector(x, (k + 1) * H)) if k else db.DTrans(db.DVector(x, 0))
    lay.cell("top").insert(db.DCellInstArray(rest.cell_index(), t))
    tap_x = round(x + pad, 3)
    lay.write(str(g))
    f = read_array(g, "top", "T", H)
    with pytest.raises(GateError, match=f"row {k} does not start and end with the tap"):
        check_taps(f, "T", PITCH)
    t2 = db.DTrans(db.DTrans.M0, db.DVector(tap_x, (k + 1) * H)) if k else db.DTrans(db.DVector(tap_x, 0))
    lay.cell("top").insert(db.DCellInstArray(lay.cell("T").cell_index(), t2))
    lay.write(str(g))
    f = read_array(g, "top", "T", H)
    if gap <= PITCH:
        check_taps(f, "T", PITCH)
    else:
        with pytest.raises(GateError, match=r"20.005 um apart, more than 20 um \(spec template.tap_spacing_max\)"):
            check_taps(f, "T", PITCH)


def test_reader_list_file(tmp_path):
    """The placer's list must say what the GDS holds: a garbled line, a line left out or a meeting changed fail."""
    from signoff.common import GateError
    from signoff.pairs import check_list_file, read_array
    g = hand_array(tmp_path, [[("T", "R0", 0), ("A", "R0", 0.48), ("B", "M90", 1.92), ("T", "R0", 2.88)]])
    f = read_array(g, "top", "T", H)
    good = "# head\nrow 0 unflipped x 0.480 2.880 A B(MY) meets A.R|B.R\n"
    lst = tmp_path / "list.txt"
    lst.write_text(good)
    check_list_file(lst, f)
    for text, why in ((good + "row 0 garbled\n", "unparsed line"), ("# head\n", "does not match the GDS"),
                      (good.replace("A.R|B.R", "A.L|B.L"), "does not match the GDS")):
        lst.write_text(text)
        with pytest.raises(GateError, match=why):
            check_list_file(lst, f)
    with pytest.raises(GateError, match="wrote no segment list"):
        check_list_file(tmp_path / "none.txt", f)


def test_violation_placed_by_segment(tmp_path):
    """A point goes to the segment whose zone (middle of the tap before to the middle of the tap after; a row's
    end tap wholly) and row band hold it; the order of the report is row, then x, whatever the order of the
    points."""
    from signoff.pairs import attribute, read_array
    g = hand_array(tmp_path, [[("T", "R0", 0), ("A", "R0", 0.48), ("B", "M90", 1.92), ("T", "R0", 2.88),
                               ("B", "R0", 3.36), ("A", "R0", 4.32), ("T", "R0", 5.76)],
                              [("T", "M0", 0), ("A", "R180", 0.48), ("B", "M0", 1.92), ("T", "M0", 2.88)]])
    f = read_array(g, "top", "T", H)
    pts = [(3.1, 1.0, "r1"), (2.9, 1.0, "r1"), (0.1, 4.0, "r3"), (3.2, 0.2, "r2"), (6.2, 0.5, "r2")]
    for order in (pts, pts[::-1]):
        got = attribute(f, order)
        assert list(got) == ["row 0 unflipped x 0.480: A B(MY) meets A.R|B.R",
                             "row 0 unflipped x 3.360: B A meets A.L|B.R",
                             "row 1 flipped x 0.480: A(MY) B meets A.L|B.L"], got
        assert list(got.values()) == [{"r1": 2}, {"r2": 2}, {"r3": 1}]
    assert list(attribute(f, [(6.3, 1.0, "x"), (1.0, 7.0, "y")])) == ["outside every segment (row 0, x 6.300)",
                                                                       "outside every segment (row 2, x 1.000)"]


def test_makefile_pairs_names_every_logic_cell(tmp_path):
    """The Makefile's pairs steps run on every logic cell of the spec (its cells less the tap and fill cells),
    in the gates step group after the gates' own sign-off, with both decks."""
    import subprocess
    extra = tmp_path / "show.mk"
    extra.write_text("show-pairs:\n\t@echo $(PAIRS_ARG)\n")
    r = subprocess.run(["make", "-s", "-f", "Makefile", "-f", str(extra), "show-pairs"], cwd=ROOT,
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    words = r.stdout.split()
    assert words[0] == "--pairs" and words[2:] == ["--tap", SPEC["template"]["tap_cell"]], words
    logic = [c for c in SPEC["cells"] if c != SPEC["template"]["tap_cell"] and c not in SPEC["template"]["fill_cells"]]
    assert sorted(words[1].split(",")) == sorted(logic) and len(logic) == 8, (words, logic)
    r = subprocess.run(["make", "-n", "gates"], cwd=ROOT, capture_output=True, text=True)
    steps = [ln.split()[1] for ln in r.stdout.splitlines() if ln.startswith("scripts/timed ")]
    assert "drc-magic-pairs" in steps and "drc-klayout-pairs" in steps, steps
    assert steps.index("xor-kit-gates") < steps.index("drc-magic-pairs") < steps.index("pex-gates"), steps
