"""The template's pin rule (specification, section "Template"): every signal pin is an li1 shape that holds at
least one crossing of an li1 x track (x = 0.24 + k*0.48) and a met1 y track (y = 0.185 + k*0.37, k from
template.pin_tracks.met1_y.first_usable to last_usable) where an mcon (0.17 um square, centred on the crossing)
fits inside both the pin shape and the drawn li1. Checked on build/gds/<cell>.gds for every cell of the spec
with signal pins (a missing GDS or a pin without a labelled li1 pin shape fails; the committed LEF's ports are
those shapes, which views.lef_gate compares with the GDS). Damaged cases, on small layouts made here: the pin
shape 5 nm short of the mcon on each of its four sides, the crossing on met1 track first_usable - 1 and
last_usable + 1, the label on the wrong pin, drawn li1 under only part of the pin shape, and a missing GDS, each
must fail; the mcon exactly fitting must pass. Run time: about 1 s."""
import klayout.db as db
import pytest
import yaml

from conftest import ROOT

SPEC = yaml.safe_load((ROOT / "spec" / "library.yaml").read_text())
TRACKS = SPEC["template"]["pin_tracks"]
LI1, LI1_PIN, LI1_LABEL = (67, 20), (67, 16), (67, 5)
MCON_HALF_NM = 85


def _nm(um):
    return int(round(um * 1000))


def access_points(gds, pins):
    """{pin: [(x, y) in um of each crossing where an mcon fits]} for the pins of the cell in gds; raises
    AssertionError when the file or a pin's labelled shape is missing."""
    assert gds.is_file(), f"GDS missing: {gds}"
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.top_cell()
    li = db.Region(top.begin_shapes_rec(ly.layer(*LI1))).merged()
    pin_shapes = db.Region(top.begin_shapes_rec(ly.layer(*LI1_PIN))).merged()
    labels = [s.text for s in top.shapes(ly.layer(*LI1_LABEL)).each() if s.is_text()]
    width = top.bbox().right
    mt, xt = TRACKS["met1_y"], TRACKS["li1_x"]
    ys = [_nm(mt["offset"] + k * mt["pitch"]) for k in range(mt["first_usable"], mt["last_usable"] + 1)]
    xs = []
    k = 0
    while _nm(xt["offset"] + k * xt["pitch"]) < width:
        xs.append(_nm(xt["offset"] + k * xt["pitch"]))
        k += 1
    out = {}
    for p in pins:
        pts = [db.Point(t.x, t.y) for t in labels if t.string == p]
        shapes = [s for s in pin_shapes.each() if any(s.inside(q) for q in pts)]
        assert shapes, f"pin {p}: no li1 pin shape under its label"
        found = []
        for x in xs:
            for y in ys:
                sq = db.Region(db.Box(x - MCON_HALF_NM, y - MCON_HALF_NM, x + MCON_HALF_NM, y + MCON_HALF_NM))
                if (sq - li).is_empty() and any((sq - db.Region(s)).is_empty() for s in shapes):
                    found.append((x / 1000, y / 1000))
        out[p] = found
    return out


SIGNAL = [c for c, v in SPEC["cells"].items() if v["inputs"] or v["outputs"]]


@pytest.mark.parametrize("cell", SIGNAL)
def test_every_signal_pin_has_an_access_point(cell):
    c = SPEC["cells"][cell]
    pts = access_points(ROOT / "build" / "gds" / f"{cell}.gds", c["inputs"] + c["outputs"])
    assert all(pts[p] for p in pts), {p: v for p, v in pts.items() if not v}


# ---------------------------------------------------------------- the check on layouts made here
def _layout(tmp_path, pin_box, label_xy=None, label="P", li_box=None):
    """A 3-site cell with one li1 pin shape (um box) and its label; li_box: the drawn li1 (default the pin)."""
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("t")
    top.shapes(ly.layer(235, 4)).insert(db.Box(0, 0, 1440, 3330))       # prBoundary: the cell's width
    top.shapes(ly.layer(*LI1)).insert(db.Box(*[_nm(v) for v in (li_box or pin_box)]))
    top.shapes(ly.layer(*LI1_PIN)).insert(db.Box(*[_nm(v) for v in pin_box]))
    x, y = label_xy or ((pin_box[0] + pin_box[2]) / 2, (pin_box[1] + pin_box[3]) / 2)
    top.shapes(ly.layer(*LI1_LABEL)).insert(db.Text(label, db.Trans(_nm(x), _nm(y))))
    p = tmp_path / "t.gds"
    ly.write(str(p))
    return p


X, Y = 0.72, 0.185 + 3 * 0.37          # li1 track 1, met1 track 3
EXACT = (X - 0.085, Y - 0.085, X + 0.085, Y + 0.085)


def test_mcon_exactly_fitting_passes(tmp_path):
    assert access_points(_layout(tmp_path, EXACT), ["P"]) == {"P": [(X, round(Y, 3))]}


@pytest.mark.parametrize("side", range(4))
def test_pin_shape_5nm_short_fails(tmp_path, side):
    box = list(EXACT)
    box[side] += 0.005 if side < 2 else -0.005
    assert access_points(_layout(tmp_path, tuple(box)), ["P"]) == {"P": []}


def test_drawn_li1_short_fails(tmp_path):
    li = (EXACT[0], EXACT[1], EXACT[2] - 0.005, EXACT[3])
    assert access_points(_layout(tmp_path, EXACT, li_box=li), ["P"]) == {"P": []}


@pytest.mark.parametrize("k", [TRACKS["met1_y"]["first_usable"] - 1, TRACKS["met1_y"]["last_usable"] + 1])
def test_crossing_on_an_unusable_met1_track_fails(tmp_path, k):
    y = TRACKS["met1_y"]["offset"] + k * TRACKS["met1_y"]["pitch"]
    box = (X - 0.1, y - 0.1, X + 0.1, y + 0.1)
    assert access_points(_layout(tmp_path, box), ["P"]) == {"P": []}


def test_crossing_on_the_usable_met1_track_ends_passes(tmp_path):
    for k in (TRACKS["met1_y"]["first_usable"], TRACKS["met1_y"]["last_usable"]):
        y = TRACKS["met1_y"]["offset"] + k * TRACKS["met1_y"]["pitch"]
        box = (X - 0.1, y - 0.1, X + 0.1, y + 0.1)
        assert access_points(_layout(tmp_path, box), ["P"])["P"], k


def test_label_on_another_pin_fails(tmp_path):
    with pytest.raises(AssertionError, match="pin P: no li1 pin shape under its label"):
        access_points(_layout(tmp_path, EXACT, label="Q"), ["P"])


def test_missing_gds_fails(tmp_path):
    with pytest.raises(AssertionError, match="GDS missing"):
        access_points(tmp_path / "none.gds", ["P"])
