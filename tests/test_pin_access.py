"""The template's pin rule (specification, section "Template"): every signal pin is an li1 shape that holds at
least one crossing of an li1 x track (template.pin_tracks.li1_x) and a met1 y track (template.pin_tracks.met1_y,
k from first_usable to last_usable) where an mcon fits: the mcon (0.17 um square centred on the crossing) lies
inside both the labelled li1 pin shape and the drawn li1.
Checked on build/gds/<cell>.gds for every cell of the spec with signal pins (a missing GDS, or a pin without a
labelled li1 pin shape, fails; the committed LEF's ports are those shapes, which views.lef_gate compares with
the GDS). The cells of MARGIN_CELLS are drawn with 0.02 um of li1 to spare around the mcon at every access
point (ACCESS_MARGIN of the latch and of the OAI21's layout source; the AOI22's test held it so) and are held
to that as well; the NAND2, the buffer and the tie cell draw 0.17 um li1 pins, where the mcon fits exactly.
Cases on small layouts made here, with no margin and with the margin: the pin shape 5 nm short of the mcon
(and margin) on each of its four sides, the drawn li1 5 nm short under a whole pin shape, the crossing on met1
track first_usable - 1 and last_usable + 1, the label on another pin, and a missing GDS must fail; the mcon
(and margin) exactly fitting, and crossings on the first and last usable met1 tracks, must pass.
Cases on each logic gate's built pins (with the cell's margin): the pin cut down to exactly one access point's
mcon and margin passes;
that piece moved 5 nm along x or y either way, or half a track (0.24 um) along x, fails; the whole pin with
5 nm cut into the margin on both x sides of every access point fails, and so does the pin removed; the
AOI22's A1 (a pin bar only a little wider than its access point needs) moved half a track fails.
Run time: about 2 s.
"""
import klayout.db as kdb
import pytest
import yaml

from conftest import ROOT, record_damage
from tech.latch import ACCESS_MARGIN
from tech.layer_numbers import pair
from tech.rules import MCON_W

SPEC = yaml.safe_load((ROOT / "spec" / "library.yaml").read_text())
TRACKS = SPEC["template"]["pin_tracks"]
MCON_HALF_NM = round(float(MCON_W) * 1000 / 2)
MARGIN_NM = round(ACCESS_MARGIN * 1000)
MARGIN_CELLS = ["llsc__dlxz_1", "llsc__dlxz_4", "llsc__o21ai_1", "llsc__a22oi_1"]
GATES = [c for c in SPEC["devices"]["gate_widths"] if (ROOT / "cells" / c / f"{c}.py").is_file()]
SIGNAL = [c for c, v in SPEC["cells"].items() if v["inputs"] or v["outputs"]]


def _nm(um):
    return int(round(um * 1000))


def signal_pins(cell):
    c = SPEC["cells"][cell]
    return [str(p) for p in c["inputs"]] + [str(p) for p in c["outputs"]]


def read_pins(gds, cell, pins):
    """({pin: region (nm) of the li1 pin shapes under that pin's label, on drawn li1}, cell width in nm from
    the prBoundary). AssertionError on a missing file, cell or boundary, or a pin without a labelled shape."""
    assert gds.is_file(), f"GDS missing: {gds}"
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    assert top is not None, f"{gds}: no cell {cell}"

    def rec(name):
        return top.begin_shapes_rec(ly.layer(*pair(name)))
    li = kdb.Region(rec("li1")).merged()
    shapes = kdb.Region(rec("li1_pin")).merged()
    texts = kdb.Texts(rec("li1_label"))
    box = kdb.Region(rec("prBoundary")).bbox()
    assert not box.empty(), f"{gds}: no prBoundary"
    out = {}
    for p in pins:
        sel = kdb.Texts([t for t in texts.each() if t.string == p])
        mine = shapes.interacting(sel.polygons(1))
        assert not mine.is_empty(), f"pin {p}: no li1 pin shape under its label"
        out[p] = mine & li
    return out, box.right


def access_points(region, width_nm, margin_nm=0):
    """Crossings (x, y) in um of li1 x tracks and usable met1 y tracks where the mcon with margin_nm around it
    lies inside the region."""
    h = MCON_HALF_NM + margin_nm
    xt, mt = TRACKS["li1_x"], TRACKS["met1_y"]
    ys = [_nm(mt["offset"] + k * mt["pitch"]) for k in range(int(mt["first_usable"]), int(mt["last_usable"]) + 1)]
    pts, k = [], 0
    while _nm(xt["offset"] + k * xt["pitch"]) < width_nm:
        x = _nm(xt["offset"] + k * xt["pitch"])
        for y in ys:
            sq = kdb.Region(kdb.Box(x - h, y - h, x + h, y + h))
            if (sq - region).is_empty():
                pts.append((x / 1000, y / 1000))
        k += 1
    return pts


def cell_access(gds, cell, pins, margin_nm=0):
    """{pin: access points} of the pins of the cell in gds."""
    regs, width = read_pins(gds, cell, pins)
    return {p: access_points(r, width, margin_nm) for p, r in regs.items()}


def margin_of(cell):
    return MARGIN_NM if cell in MARGIN_CELLS else 0


def test_margin_cells_are_signal_cells():
    assert set(MARGIN_CELLS) <= set(SIGNAL)


@pytest.mark.parametrize("cell", SIGNAL)
def test_every_signal_pin_has_an_access_point(cell):
    for margin in sorted({0, margin_of(cell)}):
        pts = cell_access(ROOT / "build" / "gds" / f"{cell}.gds", cell, signal_pins(cell), margin)
        assert set(pts) == set(signal_pins(cell))
        assert all(pts.values()), (margin, {p: v for p, v in pts.items() if not v})


# ---------------------------------------------------------------- the check on layouts made here
def _layout(tmp_path, pin_box, label="P", li_box=None):
    """A 3-site cell 't' with one li1 pin shape (um box) labelled at its centre; li_box: the drawn li1 (default
    the pin shape)."""
    ly = kdb.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("t")
    top.shapes(ly.layer(*pair("prBoundary"))).insert(kdb.Box(0, 0, 3 * 480, _nm(SPEC["template"]["height"])))
    top.shapes(ly.layer(*pair("li1"))).insert(kdb.Box(*[_nm(v) for v in (li_box or pin_box)]))
    top.shapes(ly.layer(*pair("li1_pin"))).insert(kdb.Box(*[_nm(v) for v in pin_box]))
    x, y = (pin_box[0] + pin_box[2]) / 2, (pin_box[1] + pin_box[3]) / 2
    top.shapes(ly.layer(*pair("li1_label"))).insert(kdb.Text(label, kdb.Trans(_nm(x), _nm(y))))
    p = tmp_path / "t.gds"
    ly.write(str(p))
    return p


def _track(k):
    return TRACKS["met1_y"]["offset"] + k * TRACKS["met1_y"]["pitch"]


X = TRACKS["li1_x"]["offset"] + TRACKS["li1_x"]["pitch"]          # li1 track 1
Y = round(_track(TRACKS["met1_y"]["first_usable"] + 1), 3)
MARGINS = pytest.mark.parametrize("margin", [0, MARGIN_NM])


def _exact(margin):
    h = (MCON_HALF_NM + margin) / 1000
    return (X - h, Y - h, X + h, Y + h)


@MARGINS
def test_mcon_exactly_fitting_passes(tmp_path, margin):
    assert cell_access(_layout(tmp_path, _exact(margin)), "t", ["P"], margin) == {"P": [(X, Y)]}


@MARGINS
@pytest.mark.parametrize("side", range(4))
def test_pin_shape_5nm_short_fails(tmp_path, side, margin):
    box = list(_exact(margin))
    box[side] += 0.005 if side < 2 else -0.005
    assert cell_access(_layout(tmp_path, tuple(box)), "t", ["P"], margin) == {"P": []}


@MARGINS
def test_drawn_li1_short_fails(tmp_path, margin):
    ex = _exact(margin)
    li = (ex[0], ex[1], ex[2] - 0.005, ex[3])
    assert cell_access(_layout(tmp_path, ex, li_box=li), "t", ["P"], margin) == {"P": []}


@MARGINS
@pytest.mark.parametrize("k", [TRACKS["met1_y"]["first_usable"] - 1, TRACKS["met1_y"]["last_usable"] + 1])
def test_crossing_on_an_unusable_met1_track_fails(tmp_path, k, margin):
    box = (X - 0.15, _track(k) - 0.15, X + 0.15, _track(k) + 0.15)
    assert cell_access(_layout(tmp_path, box), "t", ["P"], margin) == {"P": []}


@MARGINS
@pytest.mark.parametrize("k", [TRACKS["met1_y"]["first_usable"], TRACKS["met1_y"]["last_usable"]])
def test_crossing_on_the_usable_met1_track_ends_passes(tmp_path, k, margin):
    box = (X - 0.15, _track(k) - 0.15, X + 0.15, _track(k) + 0.15)
    assert cell_access(_layout(tmp_path, box), "t", ["P"], margin) == {"P": [(X, round(_track(k), 3))]}


def test_label_on_another_pin_fails(tmp_path):
    with pytest.raises(AssertionError, match="pin P: no li1 pin shape under its label"):
        cell_access(_layout(tmp_path, _exact(0), label="Q"), "t", ["P"])


def test_missing_gds_fails(tmp_path):
    with pytest.raises(AssertionError, match="GDS missing"):
        cell_access(tmp_path / "none.gds", "t", ["P"])


# ---------------------------------------------------------------- the check on the gates' built pins
GATE_PINS = [(c, p) for c in GATES for p in signal_pins(c)]


def _built(cell, pin):
    """(the pin's region, the cell width, the mcon half-width plus the cell's margin, in nm)."""
    regs, width = read_pins(ROOT / "build" / "gds" / f"{cell}.gds", cell, [pin])
    return regs[pin], width, MCON_HALF_NM + margin_of(cell)


def _tight(reg, x, y, h):
    """The region cut down to the mcon and its margin (h: half of the square) around the access point (x, y)."""
    return reg & kdb.Region(kdb.Box(_nm(x) - h, _nm(y) - h, _nm(x) + h, _nm(y) + h))


@pytest.mark.parametrize("cell,pin", GATE_PINS, ids=[f"{c.split('__')[1]}-{p}" for c, p in GATE_PINS])
def test_gate_pin_cut_to_exactly_one_access_point_passes(cell, pin):
    reg, width, h = _built(cell, pin)
    x, y = access_points(reg, width, margin_of(cell))[0]
    assert access_points(_tight(reg, x, y, h), width, margin_of(cell)) == [(x, y)]


MOVES = {"x+5nm": (5, 0), "x-5nm": (-5, 0), "y+5nm": (0, 5), "y-5nm": (0, -5), "x+half_track": (240, 0)}


@pytest.mark.parametrize("move", sorted(MOVES))
@pytest.mark.parametrize("cell,pin", GATE_PINS, ids=[f"{c.split('__')[1]}-{p}" for c, p in GATE_PINS])
def test_gate_pin_piece_moved_fails(cell, pin, move):
    reg, width, h = _built(cell, pin)
    x, y = access_points(reg, width, margin_of(cell))[0]
    pts = access_points(_tight(reg, x, y, h).moved(*MOVES[move]), width, margin_of(cell))
    record_damage(f"pin_access_{cell}_{pin}_{move}", "test_pin_access.access_points", not pts, f"{len(pts)} left")
    assert not pts


@pytest.mark.parametrize("case", ["margin_cut_5nm", "removed"])
@pytest.mark.parametrize("cell,pin", GATE_PINS, ids=[f"{c.split('__')[1]}-{p}" for c, p in GATE_PINS])
def test_gate_pin_damaged_fails(cell, pin, case):
    reg, width, h = _built(cell, pin)
    good = access_points(reg, width, margin_of(cell))
    assert good
    if case == "removed":
        bad = kdb.Region()
    else:                      # 5 nm cut into the margin on both x sides of every access point
        bad = reg.dup()
        for x, y in good:
            for sx in (-1, 1):
                edge = _nm(x) + sx * h
                bad -= kdb.Region(kdb.Box(min(edge, edge - sx * 5), _nm(y) - 200, max(edge, edge - sx * 5),
                                          _nm(y) + 200))
    pts = access_points(bad, width, margin_of(cell))
    record_damage(f"pin_access_{cell}_{pin}_{case}", "test_pin_access.access_points", not pts, f"{len(pts)} left")
    assert not pts


def test_a22oi_a1_moved_half_a_track_fails():
    reg, width, _ = _built("llsc__a22oi_1", "A1")
    assert access_points(reg, width, MARGIN_NM)
    pts = access_points(reg.moved(240, 0), width, MARGIN_NM)
    record_damage("pin_access_llsc__a22oi_1_A1_whole_pin_half_track", "test_pin_access.access_points", not pts,
                  f"{len(pts)} left")
    assert not pts
