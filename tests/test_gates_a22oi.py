"""llsc__a22oi_1: its CDL against the spec's sizes, its parametric layout at corners of the gates' sizing ranges,
and the characteriser's delay bench for combinational cells (each edge from its own operating point).

- The CDL (cells/llsc__a22oi_1/llsc__a22oi_1.cdl) is written as source with literal w and l; cdl_faults() reads
  it and fails unless it holds exactly four nfets (sky130_fd_pr__nfet_01v8) at spec devices.gates.l_nfet and
  devices.gate_widths.llsc__a22oi_1.nfet and four pfets (sky130_fd_pr__pfet_01v8_hvt) at l_pfet and the pfet
  width, with nothing it cannot read. A sizing change of the spec that leaves the CDL behind fails here (LVS
  alone would let a change within its 1% tolerance through). Damaged texts, each of which must fail: one
  device's w and one device's l 0.005 um (one grid step) above and below the spec's, a device removed, an
  unknown model, a garbled device line, the file removed.
- Corners (the ranges the sizing study may choose from: nfet L 0.15 and 0.18, pfet L 0.15 to 0.35, nfet W 0.42
  to 0.84, pfet W 0.42 to 1.0): a copy of the repository whose spec holds the corner's sizes and whose CDL is
  rewritten to them; the cell is built there and must pass both DRC decks (between taps and in the abutment
  array) and LVS. CORNERS lists the corners run.
- The delay bench of a combinational cell (char.arcs.delay.build with from_op, as char.characterise plans it):
  every table point is two transients, the input's rise from the operating point with the input low and its
  fall from the one with the input high.
- Pin access: each signal pin's li1 pin shape holds a crossing of an li1 x track and a usable met1 y track
  (template.pin_tracks) where an mcon with 0.02 um of li1 around it fits (the template's pin rule); the check
  fails on a pin moved half a track, cut 5 nm into its margin, or removed, and passes on one cut to exactly
  the margin.
Needs build/gds and build/pex of the cell (make cells, make pex). Run time: about 15 s per corner.
"""
from __future__ import annotations

import re
from pathlib import Path

import pytest
import yaml

from conftest import PY, ROOT, make_copy, record_damage, run

CELL = "llsc__a22oi_1"
CDL = ROOT / "cells" / CELL / f"{CELL}.cdl"
SPEC = ROOT / "spec" / "library.yaml"
MODELS = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8_hvt"}
DEVICE = re.compile(r"^X\S+\s+\S+\s+\S+\s+\S+\s+\S+\s+(\S+)\s+w=([0-9.]+)\s+l=([0-9.]+)\s*$", re.I)


def spec_sizes(spec: dict) -> dict:
    d = spec["devices"]
    w = d["gate_widths"][CELL]
    return {"nfet": (float(w["nfet"]), float(d["gates"]["l_nfet"])),
            "pfet": (float(w["pfet"]), float(d["gates"]["l_pfet"]))}


def cdl_faults(path: Path, spec: dict) -> list[str]:
    """What is wrong with the CDL's devices against the spec's sizes (empty: nothing)."""
    if not path.is_file():
        return [f"CDL missing: {path}"]
    want = spec_sizes(spec)
    kinds = {v: k for k, v in MODELS.items()}
    faults, count = [], {"nfet": 0, "pfet": 0}
    inside = False
    for n, line in enumerate(path.read_text().splitlines(), 1):
        s = line.strip()
        if not s or s.startswith("*"):
            continue
        low = s.lower()
        if low.startswith(".subckt"):
            inside = True
            continue
        if low.startswith(".ends"):
            inside = False
            continue
        m = DEVICE.match(s)
        if not inside or not m:
            faults.append(f"line {n} not read: {s!r}")
            continue
        model, w, l = m.group(1), float(m.group(2)), float(m.group(3))
        if model not in kinds:
            faults.append(f"line {n}: model {model} is neither {MODELS['nfet']} nor {MODELS['pfet']}")
            continue
        k = kinds[model]
        count[k] += 1
        ww, wl = want[k]
        if abs(w - ww) > 1e-9 or abs(l - wl) > 1e-9:
            faults.append(f"line {n}: {k} w={w:g} l={l:g}, the spec says w={ww:g} l={wl:g}")
    for k in ("nfet", "pfet"):
        if count[k] != 4:
            faults.append(f"{count[k]} {k}s, expected 4")
    return faults


def load_spec() -> dict:
    return yaml.safe_load(SPEC.read_text())


def test_cdl_sizes_are_the_specs():
    assert cdl_faults(CDL, load_spec()) == []


def _bump(text: str, model: str, key: str, delta: float) -> str:
    """The text with the first device of `model` given key (w or l) + delta."""
    lines = text.splitlines()
    for i, line in enumerate(lines):
        if f" {model} " in line:
            v = float(re.search(rf"\b{key}=([0-9.]+)", line).group(1))
            lines[i] = re.sub(rf"\b{key}=[0-9.]+", f"{key}={round(v + delta, 3):g}", line)
            return "\n".join(lines) + "\n"
    raise AssertionError(f"no {model} device line")


DAMAGES = {
    "nfet_w_up": lambda t: _bump(t, MODELS["nfet"], "w", 0.005),
    "nfet_w_down": lambda t: _bump(t, MODELS["nfet"], "w", -0.005),
    "nfet_l_up": lambda t: _bump(t, MODELS["nfet"], "l", 0.005),
    "nfet_l_down": lambda t: _bump(t, MODELS["nfet"], "l", -0.005),
    "pfet_w_up": lambda t: _bump(t, MODELS["pfet"], "w", 0.005),
    "pfet_w_down": lambda t: _bump(t, MODELS["pfet"], "w", -0.005),
    "pfet_l_up": lambda t: _bump(t, MODELS["pfet"], "l", 0.005),
    "pfet_l_down": lambda t: _bump(t, MODELS["pfet"], "l", -0.005),
    "device_removed": lambda t: re.sub(r"^XMPB2 .*\n", "", t, flags=re.M),
    "unknown_model": lambda t: t.replace("sky130_fd_pr__pfet_01v8_hvt w=", "nokit_pfet w=", 1),
    "garbled_line": lambda t: re.sub(r"^(XMNA2 .*?) w=", r"\1 w:", t, count=1, flags=re.M),
    "removed": None,
}


@pytest.mark.parametrize("damage", sorted(DAMAGES))
def test_cdl_check_fails_on_damage(tmp_path, damage):
    p = tmp_path / CDL.name
    if DAMAGES[damage] is not None:
        p.write_text(DAMAGES[damage](CDL.read_text()))
        assert p.read_text() != CDL.read_text()
    faults = cdl_faults(p, load_spec())
    record_damage(f"a22oi_cdl_{damage}", "test_gates_a22oi.cdl_faults", bool(faults), "; ".join(faults)[:120])
    assert faults


# ------------------------------------------------------------------------------------------------ corners
# (l_nfet, l_pfet, w_nfet, w_pfet): both ends of every range, mixed
CORNERS = [
    (0.15, 0.15, 0.42, 0.42),
    (0.15, 0.35, 0.84, 1.0),
    (0.18, 0.18, 0.84, 1.0),
    (0.18, 0.25, 0.42, 1.0),
    (0.18, 0.30, 0.64, 0.84),
    (0.18, 0.35, 0.84, 0.42),
    (0.15, 0.30, 0.55, 0.70),
]


def corner_copy(dest: Path, ln, lp, wn, wp) -> Path:
    d = make_copy(dest)
    sp = d / "spec" / "library.yaml"
    text = sp.read_text()
    text, n1 = re.subn(r"^(  gates: )\{l_nfet: [0-9.]+, l_pfet: [0-9.]+\}", rf"\1{{l_nfet: {ln}, l_pfet: {lp}}}",
                       text, count=1, flags=re.M)
    text, n2 = re.subn(rf"^(    {CELL}: )\{{nfet: [0-9.]+, pfet: [0-9.]+\}}", rf"\1{{nfet: {wn}, pfet: {wp}}}",
                       text, count=1, flags=re.M)
    assert n1 == 1 and n2 == 1, "spec lines devices.gates / gate_widths not found"
    sp.write_text(text)
    cdl = d / "cells" / CELL / f"{CELL}.cdl"
    c = cdl.read_text()
    c = re.sub(rf"({MODELS['nfet']}) w=[0-9.]+ l=[0-9.]+", rf"\1 w={wn} l={ln}", c)
    c = re.sub(rf"({MODELS['pfet']}) w=[0-9.]+ l=[0-9.]+", rf"\1 w={wp} l={lp}", c)
    cdl.write_text(c)
    assert cdl_faults(cdl, yaml.safe_load(text)) == []
    return d


@pytest.mark.parametrize("corner", CORNERS, ids=["-".join(f"{v:g}" for v in c) for c in CORNERS])
def test_corner_builds_and_passes_drc_and_lvs(tmp_path, corner):
    d = corner_copy(tmp_path / "repo", *corner)
    place = ["--tap", "llsc__tap_1", "--fill", "llsc__fill_1", "llsc__fill_2"]
    steps = [
        ["tech.build", CELL, "llsc__tap_1", "llsc__fill_1", "llsc__fill_2"],
        ["signoff.magic_drc", "--cell", CELL, *place],
        ["signoff.klayout_drc", "--cell", CELL, *place],
        ["signoff.lvs", "--cell", CELL],
    ]
    for s in steps:
        rc, out = run([PY, "-m", *s], cwd=d, timeout=900)
        fails = [l for l in out.splitlines() if l.startswith("FAIL")]
        assert rc == 0 and not fails, f"{' '.join(s)} at {corner}: {out[-2000:]}"


# --------------------------------------------------------------------------------------- the delay bench
@pytest.mark.parametrize("cell", [CELL, "llsc__buf_2"])
def test_combinational_delay_points_start_from_their_operating_points(cell):
    """The characteriser's plan for a combinational cell (char.characterise.plan): every delay job holds two
    transients per table point, the input's rise from the operating point with it low and its fall from the
    one with it high, each at least the 25 ns window long. (With the fall one window after the rise, the AOI22's
    pull-up middle node had not settled, and the Liberty's A1->Y rise at 0.05 ns / 2 fF came out 3.7% below
    the independent bench at tt, 4.7% at ss.)"""
    from char import characterise, netlist
    from char.arcs.common import T_FIRST, WINDOW_NS
    from signoff.common import spec_for_cell

    net = ROOT / "build" / "pex" / f"{cell}.spice"
    if not net.is_file():
        pytest.fail(f"{net} missing: run make pex first")
    sp = spec_for_cell(netlist.spec(), cell, netlist.NetlistError)
    prof, jobs = characterise.plan(sp, cell, "tt", net)
    delays = [j for j in jobs if j.name.startswith("delay_")]
    assert len(delays) == len(prof["inputs"]) * len(prof["outputs"])
    n_pts = len(sp["characterisation"]["input_slews_ns"]) * len(sp["characterisation"]["loads_pf"])
    vdd = float(netlist.corner(sp, "tt")["vdd"])
    for job in delays:
        pin = job.name.split("_")[1]
        ctl = job.deck.splitlines()
        trans = [l for l in ctl if l.startswith("tran ")]
        assert len(trans) == 2 * n_pts, job.name
        pwl = [l for l in ctl if l.startswith(f"alter @v{pin.lower()}[pwl]")]
        assert len(pwl) == 2 * n_pts, job.name
        for k, line in enumerate(pwl):
            vals = [float(v) for v in line.split("[", 2)[2].split("]")[0].split()]
            pts = list(zip(vals[0::2], vals[1::2]))
            assert len(pts) == 3, line                          # one edge per transient
            assert pts[0][0] == 0.0 and abs(pts[1][0] * 1e9 - T_FIRST) < 1e-6, line
            want = (0.0, vdd) if k % 2 == 0 else (vdd, 0.0)     # rise from low, then fall from high
            assert (pts[0][1], pts[-1][1]) == want, line
        for line in trans:
            assert float(line.split()[2].rstrip("n")) >= T_FIRST + WINDOW_NS, line


# ------------------------------------------------------------------------------------------- pin access
MARGIN_NM = 20        # li1 past the mcon at an access point on each side (the latch's ACCESS_MARGIN)


def pin_regions(gds: Path, cell: str, pins) -> dict:
    """Pin name -> merged li1_pin region (nm) under the li1_label texts of that name, on drawn li1."""
    import klayout.db as kdb

    from tech.layers import pair
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    assert top is not None, f"{gds}: no cell {cell}"
    li_pin = kdb.Region(top.begin_shapes_rec(ly.layer(*pair("li1_pin"))))
    li = kdb.Region(top.begin_shapes_rec(ly.layer(*pair("li1"))))
    texts = kdb.Texts(top.begin_shapes_rec(ly.layer(*pair("li1_label"))))
    out = {}
    for p in pins:
        sel = kdb.Texts([t for t in texts.each() if t.string == p])
        out[p] = li_pin.merged().interacting(sel.polygons(1)) & li
    return out


def access_points(region, width_um: float, spec: dict) -> list[tuple]:
    """Crossings (x, y) of li1 x tracks and usable met1 y tracks (template.pin_tracks) where an mcon with
    MARGIN_NM of li1 around it lies inside the region."""
    import klayout.db as kdb
    t = spec["template"]["pin_tracks"]
    xo, xp = round(t["li1_x"]["offset"] * 1000), round(t["li1_x"]["pitch"] * 1000)
    yo, yp = round(t["met1_y"]["offset"] * 1000), round(t["met1_y"]["pitch"] * 1000)
    h = 85 + MARGIN_NM
    pts = []
    for k in range(0, 64):
        x = xo + k * xp
        if x > round(width_um * 1000):
            break
        for j in range(int(t["met1_y"]["first_usable"]), int(t["met1_y"]["last_usable"]) + 1):
            y = yo + j * yp
            if (kdb.Region(kdb.Box(x - h, y - h, x + h, y + h)) - region).is_empty():
                pts.append((x / 1000, y / 1000))
    return pts


def _signal_pins(spec):
    c = spec["cells"][CELL]
    return [str(p) for p in c["inputs"]] + [str(p) for p in c["outputs"]]


def test_every_signal_pin_has_an_access_point():
    gds = ROOT / "build" / "gds" / f"{CELL}.gds"
    if not gds.is_file():
        pytest.fail(f"{gds} missing: run python -m tech.build {CELL} first")
    spec = load_spec()
    n = spec["cells"][CELL]
    regs = pin_regions(gds, CELL, _signal_pins(spec))
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(gds))
    width = ly.cell(CELL).dbbox().width()
    missing = [p for p in _signal_pins(spec) if not access_points(regs[p], width, spec)]
    assert not missing, f"pins without an access point: {missing}"
    assert set(regs) == set(n["inputs"]) | set(n["outputs"])


@pytest.mark.parametrize("case", ["moved_half_track", "shrunk_past_margin", "removed"])
def test_access_check_fails_on_damage(case):
    """The check on one pin (A1) just past its limit: its shape moved half a track (0.24 um) along x, cut back 5 nm
    on the side of its access point's margin, or removed. Each must leave that pin without an access point
    while the undamaged shape keeps one."""
    import klayout.db as kdb
    gds = ROOT / "build" / "gds" / f"{CELL}.gds"
    if not gds.is_file():
        pytest.fail(f"{gds} missing: run python -m tech.build {CELL} first")
    spec = load_spec()
    regs = pin_regions(gds, CELL, _signal_pins(spec))
    ly = kdb.Layout()
    ly.read(str(gds))
    width = ly.cell(CELL).dbbox().width()
    reg = regs["A1"]                   # a pin bar only a little wider than its access point needs
    good = access_points(reg, width, spec)
    assert len(good) >= 1
    if case == "moved_half_track":
        bad = reg.moved(240, 0)
    elif case == "shrunk_past_margin":
        # cut 5 nm off every access point's margin (both x sides of each point)
        bad = reg.dup()
        for x, y in good:
            xn, yn = round(x * 1000), round(y * 1000)
            for sx in (-1, 1):
                edge = xn + sx * (85 + MARGIN_NM)
                cut = kdb.Box(min(edge, edge - sx * 5), yn - 200, max(edge, edge - sx * 5), yn + 200)
                bad -= kdb.Region(cut)
    else:
        bad = kdb.Region()
    pts = access_points(bad, width, spec)
    record_damage(f"a22oi_pin_access_{case}", "test_gates_a22oi.access_points", not pts, f"{len(pts)} left")
    assert not pts


def test_access_check_passes_just_inside():
    """A1's shape cut down to exactly the mcon and its margin around its first access point still has it."""
    import klayout.db as kdb
    gds = ROOT / "build" / "gds" / f"{CELL}.gds"
    if not gds.is_file():
        pytest.fail(f"{gds} missing: run python -m tech.build {CELL} first")
    spec = load_spec()
    reg = pin_regions(gds, CELL, ["A1"])["A1"]
    ly = kdb.Layout()
    ly.read(str(gds))
    width = ly.cell(CELL).dbbox().width()
    x, y = access_points(reg, width, spec)[0]
    h = 85 + MARGIN_NM
    tight = reg & kdb.Region(kdb.Box(round(x * 1000) - h, round(y * 1000) - h, round(x * 1000) + h,
                                     round(y * 1000) + h))
    assert access_points(tight, width, spec) == [(x, y)]
