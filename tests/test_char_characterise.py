"""Characteriser (char.characterise): input failures (fast), consistency of the measured JSON that
`python -m char.characterise --cell <cell>` wrote into build/char (a missing JSON is a failure), and the delay
plan of a combinational cell (the AOI22 and the buffer; needs build/pex of both, make pex).
Run time: about 15 s (no characterisation is run here)."""
import json

import pytest

from char import netlist
from char.arcs import constraint
from conftest import PY, ROOT, make_copy, run

LATCH = "llsc__dlxz_1"
CORNERS = ["tt", "ss", "ffhot"]


def load(cell, corner):
    p = ROOT / "build" / "char" / cell / f"{corner}.json"
    assert p.is_file(), f"{p} missing: run python -m char.characterise --cell {cell} first"
    return json.loads(p.read_text())


def test_fails_on_missing_netlist(tmp_path):
    rc, out = run([PY, "-m", "char.characterise", "--cell", LATCH, "--netlist", str(tmp_path / "none.spice")],
                  timeout=120)
    assert rc != 0 and out.strip().splitlines()[-1].startswith("FAIL") and \
        f"netlist not found: {tmp_path / 'none.spice'}" in out, out


def test_fails_on_truncated_netlist(tmp_path):
    src = netlist.default_netlist(LATCH).read_text().splitlines()
    p = tmp_path / "t.spice"
    p.write_text("\n".join(src[:-3]) + "\n")
    rc, out = run([PY, "-m", "char.characterise", "--cell", LATCH, "--netlist", str(p)], timeout=120)
    assert rc != 0 and "truncated" in out, out


def test_o21ai_json():
    """The OAI21 (three inputs, an OR-AND-invert): one negative-unate arc per input, each held in a state where
    that input alone turns Y (A1: A2=0, B1=1; A2: A1=0, B1=1; B1: A1 or A2 high), the leakage of all eight input
    states, every delay slower at ss than at tt and every state leakier at ffhot than at tt."""
    res = {c: load("llsc__o21ai_1", c)["results"] for c in CORNERS}
    for c, d in res.items():
        assert set(d) == {"delay_A1_Y", "delay_A2_Y", "delay_B1_Y", "pin_capacitance", "leakage"}, (c, set(d))
        for pin in ("A1", "A2", "B1"):
            arc = d[f"delay_{pin}_Y"]
            assert arc["timing_sense"] == "negative_unate", (c, pin)
            held = arc["held"]
            assert held["B1" if pin != "B1" else "A1"] in (0, 1)
            if pin != "B1":
                assert held["B1"] == 1 and held["A2" if pin == "A1" else "A1"] == 0, (c, pin, held)
            else:
                assert held["A1"] or held["A2"], (c, pin, held)
        assert len({s["when"] for s in d["leakage"]["states"]}) == 8, c
    for pin in ("A1", "A2", "B1"):
        for q in ("cell_rise", "cell_fall"):
            tt = sum(res["tt"][f"delay_{pin}_Y"][q], [])
            ss = sum(res["ss"][f"delay_{pin}_Y"][q], [])
            assert all(b > a for a, b in zip(tt, ss)), (pin, q)
    lt = {s["when"]: s["power_nw"] for s in res["tt"]["leakage"]["states"]}
    lf = {s["when"]: s["power_nw"] for s in res["ffhot"]["leakage"]["states"]}
    assert set(lt) == set(lf) and all(lf[k] > lt[k] for k in lt)


def test_nand2_json():
    """Two arcs, one per input, each negative unate; leakage in all four input states."""
    for c in CORNERS:
        d = load("llsc__nand2_1", c)["results"]
        assert set(d) == {"delay_A_Y", "delay_B_Y", "pin_capacitance", "leakage"}
        assert d["delay_A_Y"]["timing_sense"] == d["delay_B_Y"]["timing_sense"] == "negative_unate"
        assert sorted(s["when"] for s in d["leakage"]["states"]) == ["!A&!B", "!A&B", "A&!B", "A&B"]


def test_fails_on_missing_pex(tmp_path):
    repo = make_copy(tmp_path / "repo")
    rc, out = run([PY, "-m", "char.characterise", "--cell", LATCH, "--pex"], cwd=repo, timeout=120)
    assert rc != 0 and "not found" in out, out


def test_fails_on_unknown_corner():
    rc, out = run([PY, "-m", "char.characterise", "--cell", LATCH, "--corners", "nocorner"], timeout=120)
    assert rc != 0 and "nocorner" in out, out


@pytest.mark.parametrize("corner", CORNERS)
def test_json_complete_and_on_spec_grid(corner):
    d = load(LATCH, corner)
    sp = netlist.spec()
    assert d["characterisation"]["input_slews_ns"] == sp["characterisation"]["input_slews_ns"]
    assert d["characterisation"]["loads_pf"] == sp["characterisation"]["loads_pf"]
    assert d["vdd"] == sp["corners"][corner]["vdd"] and d["temp"] == sp["corners"][corner]["temp"]
    assert len(d["results"]) == 11


@pytest.mark.parametrize("corner", CORNERS)
def test_delays_grow_with_load(corner):
    d = load(LATCH, corner)
    for name in ("delay_D_Z", "edge_GATE_Z", "tristate_enable_TE_Z"):
        r = d["results"][name]
        for q in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            for row in r[q]:
                assert all(a < b for a, b in zip(row, row[1:])), (name, q, row)


@pytest.mark.parametrize("corner", CORNERS)
def test_setup_and_hold_meet(corner):
    """Setup of one D edge and hold of the same D edge are one experiment seen from two sides: D makes the same
    transition at GATE_50 - setup or GATE_50 + hold. So setup + hold lies between 0 and a few search steps (an
    unresolved output fails both). A setup written for a hold, or a sign slip, breaks this."""
    d = load(LATCH, corner)["results"]
    step = (constraint.X_HI - constraint.X_LO) / 2 ** constraint.STEPS
    for e_setup, e_hold in (("rise", "rise"), ("fall", "fall")):
        s = d[f"setup_{e_setup}_D_GATE"][f"{e_setup}_constraint"]
        h = d[f"hold_{e_hold}_D_GATE"][f"{e_hold}_constraint"]
        for rs, rh in zip(s, h):
            for a, b in zip(rs, rh):
                assert -2 * step <= a + b <= 0.05, (corner, e_setup, a, b)


def test_ss_slower_than_tt_and_ffhot_leakier():
    tt, ss, ff = (load(LATCH, c)["results"] for c in CORNERS)
    for name in ("delay_D_Z", "edge_GATE_Z", "tristate_enable_TE_Z"):
        for q in ("cell_rise", "cell_fall"):
            for a, b in zip(sum(tt[name][q], []), sum(ss[name][q], [])):
                assert b > a, (name, q, a, b)
    lt = {s["when"]: s["power_nw"] for s in tt["leakage"]["states"]}
    lf = {s["when"]: s["power_nw"] for s in ff["leakage"]["states"]}
    assert set(lt) == set(lf) and all(lf[k] > 10 * lt[k] for k in lt)


def test_buffer_json():
    for c in CORNERS:
        d = load("llsc__buf_2", c)["results"]
        assert set(d) == {"delay_A_X", "pin_capacitance", "leakage"}
        assert d["delay_A_X"]["timing_sense"] == "positive_unate"


@pytest.mark.parametrize("cell", ["llsc__a22oi_1", "llsc__buf_2"])
def test_combinational_delay_points_start_from_their_operating_points(cell):
    """The characteriser's plan for a combinational cell (char.characterise.plan): every delay job holds two
    transients per table point, the input's rise from the operating point with it low and its fall from the
    one with it high, each at least the 25 ns window long. (With the fall one window after the rise, the AOI22's
    pull-up middle node had not settled, and the Liberty's A1->Y rise at 0.05 ns / 2 fF came out 3.7% below
    the independent bench at tt, 4.7% at ss.)"""
    from char import characterise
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
