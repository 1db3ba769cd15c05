"""The logic gates' sizing study (char.gate_sizing): the choice functions on unequal tables in both orders, ties
and near-ties (undecided), the delay-ratio limit just past it on each side, missing and garbled figures; the
post-processing of a run's results (levels, worst over arcs, mean / least / greatest over states); the gate's
verdict on the spec's lengths and widths, run in-process with the simulation replaced by made-up figures (the
simulation itself runs in `make all`, step gate-sizing-check): the spec's point passes, neighbouring points
fail; removed spec keys fail; and the committed report tied to the spec's values. Run time: a few seconds (no
ngspice)."""
import copy
import math
import re
from pathlib import Path

import pytest

from char import gate_sizing as gs
from char.run import CharError

NL, PL = gs.NL_POINTS, gs.PL_POINTS
GATES = list(gs.GATES)
WPTS = [(wn, wp) for wn in gs.NW_GRID for wp in gs.PW_GRID]
ROOT = Path(__file__).resolve().parents[1]


# ---------------------------------------------------------------- stage 1: the pfet L at each nfet L


def table1(best_p=0.30):
    """Made-up stage-1 tables: mean leakage falling with pfet L; worst delays such that the summed product is
    least at best_p (10% more per step away), at every nfet L."""
    leak, delay = {}, {}
    for k, c in enumerate(GATES):
        leak[c], delay[c] = {}, {}
        for a in NL:
            for i, b in enumerate(PL):
                leak[c][(a, b)] = (100.0 - 10 * i) * (1 + k) * (1 + NL.index(a))
                prod = 1000.0 * (1.0 + 0.1 * abs(i - PL.index(best_p)))
                delay[c][(a, b)] = {"rise": prod / leak[c][(a, b)], "fall": 0.5 * prod / leak[c][(a, b)]}
    return leak, delay


@pytest.mark.parametrize("best_p", [0.15, 0.30, 0.50])
def test_pfet_follows_the_least_at_every_nfet_point(best_p):
    leak, delay = table1(best_p)
    for ln in NL:
        lp, fig = gs.choose_pfet(leak, delay, GATES, ln)
        assert lp == best_p and fig[lp] == min(fig.values()) and max(fig, key=fig.get) != lp


@pytest.mark.parametrize("order", [0, 1])
def test_pfet_product_both_orders(order):
    slow, fast = (0.30, 0.35) if order else (0.35, 0.30)
    leak = {c: {(0.18, slow): 30.0, (0.18, fast): 40.0} for c in GATES}
    delay = {c: {(0.18, slow): {"rise": 1.2, "fall": 0.3}, (0.18, fast): {"rise": 1.0, "fall": 0.3}} for c in GATES}
    lp, fig = gs.choose_pfet(leak, delay, GATES, 0.18, pl=[0.30, 0.35])
    assert lp == slow and fig[slow] == pytest.approx(len(GATES) * 36.0)
    for c in GATES:
        delay[c][(0.18, slow)]["rise"] = 1.5             # product 45 against 40: the faster point wins
    assert gs.choose_pfet(leak, delay, GATES, 0.18, pl=[0.30, 0.35])[0] == fast


@pytest.mark.parametrize("order", [0, 1])
def test_worst_delay_is_the_greater_of_rise_and_fall(order):
    """The product takes the greater of worst rise and worst fall, in either order."""
    a, b = (1.0, 3.0) if order else (3.0, 1.0)
    assert gs.worst({"rise": a, "fall": b}, "x") == 3.0
    leak = {c: {(0.18, 0.30): 10.0, (0.18, 0.35): 10.0} for c in GATES}
    delay = {c: {(0.18, 0.30): {"rise": a, "fall": b}, (0.18, 0.35): {"rise": 2.0, "fall": 2.0}} for c in GATES}
    # 0.30's product uses 3.0 (> 2.0): 0.35 wins; a choice that took the lesser (1.0) would pick 0.30
    assert gs.choose_pfet(leak, delay, GATES, 0.18, pl=[0.30, 0.35])[0] == 0.35


def test_pfet_tie_is_undecided():
    leak = {c: {(0.18, 0.30): 10.0, (0.18, 0.35): 10.0 * 1.009} for c in GATES}
    delay = {c: {p: {"rise": 1.0, "fall": 1.0} for p in leak[c]} for c in GATES}
    with pytest.raises(gs.ChoiceError, match="undecided"):
        gs.choose_pfet(leak, delay, GATES, 0.18, pl=[0.30, 0.35])


def test_pfet_just_past_tie_decides():
    leak = {c: {(0.18, 0.30): 10.0, (0.18, 0.35): 10.0 * 1.0101} for c in GATES}
    delay = {c: {p: {"rise": 1.0, "fall": 1.0} for p in leak[c]} for c in GATES}
    assert gs.choose_pfet(leak, delay, GATES, 0.18, pl=[0.30, 0.35])[0] == 0.30


@pytest.mark.parametrize("bad", [None, "12", math.nan, math.inf, -1.0, 0.0, True])
@pytest.mark.parametrize("where", ["leak", "rise", "fall"])
def test_garbled_length_figure_fails(bad, where):
    leak, delay = table1()
    c, p = GATES[1], (0.18, 0.30)
    t, k = (leak[c], p) if where == "leak" else (delay[c][p], where)
    if bad is None:
        del t[k]
    else:
        t[k] = bad
    with pytest.raises(gs.ChoiceError):
        gs.choose_pfet(leak, delay, GATES, 0.18)


# ---------------------------------------------------------------- step 3: the nfet L with the widths


@pytest.mark.parametrize("order", [0, 1])
def test_nfet_joint_two_points_both_orders(order):
    lo, hi = (50.0, 90.0) if order else (90.0, 50.0)
    sums = {0.18: lo, 0.25: hi}
    assert gs.choose_nfet_joint(sums, nl=[0.18, 0.25]) == (0.18 if order else 0.25)


def test_nfet_joint_least_of_three():
    sums = {0.15: 300.0, 0.18: 60.0, 0.25: 81.0}
    assert gs.choose_nfet_joint(sums) == 0.18
    # the greatest is never taken: with least and greatest swapped the choice follows
    sums = {0.15: 60.0, 0.18: 300.0, 0.25: 81.0}
    assert gs.choose_nfet_joint(sums) == 0.15


@pytest.mark.parametrize("order", [0, 1])
def test_nfet_joint_least_leakage_whatever_the_ratio(monkeypatch, order):
    """The latches' rule: an nfet L whose gates' widths lie outside the ratio still wins on a lesser sum (the
    project's figures of the three gates: 49.0 pW at 0.18 um with two gates outside, 273.6 pW at 0.15 um with none); both orders,
    and through joint() with the gates' widths chosen as in stage 2."""
    a, b = (0.18, 0.15) if order else (0.15, 0.18)
    assert gs.choose_nfet_joint({a: 49.04, b: 273.6, 0.25: 271.1}) == a
    sp = {"devices": {"gate_sizing": {"w_max_nfet": 0.84, "w_max_pfet": 1.0}}}
    cands = {x: 0.25 for x in NL}
    pts = [(wn, wp) for wn in gs.NW_GRID[:2] for wp in gs.PW_GRID[:2]]
    res = {}
    for c in GATES:
        lk, dl = {}, {}
        for x in NL:
            for k, p in enumerate(pts):
                out = x == a and c in ("llsc__a22oi_1", "llsc__o21ai_1")   # at a, two gates have no point within
                lk[(x, 0.25) + p] = [{a: 10.0, b: 100.0}.get(x, 200.0) * (1 + 0.1 * k), 1.0, 1.0, 1.0]
                dl[(x, 0.25) + p] = {"rise": (1.6 if out else 1.2) + 0.05 * k, "fall": 1.0}
        res[("leak", c, gs.CHOICE_LEAK)] = lk
        dl[("kit",)] = {"rise": 1.0, "fall": 1.0}
        res[("delay", c, gs.DELAY_CORNER)] = dl
    monkeypatch.setattr(gs, "wpoints", lambda sp_, ln, lp: [(ln, lp) + p for p in pts])
    ln, per = gs.joint(sp, res, cands, 1.5)
    assert ln == a and per[a]["unmet"] == 2 and per[b]["unmet"] == 0
    assert per[a]["sum"] == pytest.approx(10.0 * len(GATES)) and per[b]["sum"] == pytest.approx(100.0 * len(GATES))
    # the rule before (fewest gates outside the ratio first) took the other, reported only
    assert gs.prev_rule(per) == b


@pytest.mark.parametrize("rel", [0.0, 0.005, 0.0099])
def test_nfet_joint_tie_is_undecided(rel):
    with pytest.raises(gs.ChoiceError, match="undecided"):
        gs.choose_nfet_joint({0.18: 60.0, 0.25: 60.0 * (1 + rel), 0.15: 90.0})
    with pytest.raises(gs.ChoiceError, match="undecided"):
        gs.choose_nfet_joint({0.25: 60.0, 0.18: 60.0 * (1 + rel), 0.15: 90.0})


def test_nfet_joint_just_past_tie_decides():
    assert gs.choose_nfet_joint({0.18: 60.0, 0.25: 60.0 * 1.0101, 0.15: 90.0}) == 0.18
    assert gs.choose_nfet_joint({0.25: 60.0, 0.18: 60.0 * 1.0101, 0.15: 90.0}) == 0.25


@pytest.mark.parametrize("bad", [None, "12", math.nan, math.inf, -1.0, 0.0, True])
def test_nfet_joint_garbled_fails(bad):
    sums = {0.15: 90.0, 0.18: 60.0, 0.25: 81.0}
    if bad is None:
        del sums[0.25]
    else:
        sums[0.25] = bad
    with pytest.raises(gs.ChoiceError):
        gs.choose_nfet_joint(sums)


def test_nfet_joint_not_a_table_fails():
    with pytest.raises(gs.ChoiceError):
        gs.choose_nfet_joint([60.0, 90.0])
    with pytest.raises(gs.ChoiceError):
        gs.choose_nfet_joint({}, nl=[])


def test_missing_gate_fails():
    leak, delay = table1()
    del delay[GATES[2]]
    with pytest.raises(gs.ChoiceError):
        gs.choose_pfet(leak, delay, GATES, 0.18)


# ---------------------------------------------------------------- stage 2


def table2(kit=None):
    """Made-up stage-2 tables: leakage grows with both widths (the pfet's weight 2), rise delay 1/wp, fall
    0.5/wn. kit: the kit cell's worst delays."""
    leak = {(wn, wp): 10.0 * wn + 20.0 * wp + 0.001 * wn * wp for wn, wp in WPTS}
    delay = {(wn, wp): {"rise": 1.0 / wp, "fall": 0.5 / wn} for wn, wp in WPTS}
    # the kit's delays put the (0.64, 0.84) point 1e-9 inside the 1.5 limit on both edges
    return leak, delay, dict(kit or {"rise": 1.0 / 1.5 / 0.84 * (1 + 1e-9), "fall": 0.5 / 1.5 / 0.64 * (1 + 1e-9)})


def test_widths_least_leakage_within_ratio():
    """With the kit at 1/1.5 of the (0.64, 0.84) point's delays, the points within 1.5 are wn >= 0.64 and
    wp >= 0.84; the least leaking of them is (0.64, 0.84)."""
    leak, delay, kit = table2()
    w, met, info = gs.choose_widths(leak, delay, kit, 1.5, WPTS)
    assert met and w == (0.64, 0.84)
    assert all(wn >= 0.64 and wp >= 0.84 for wn, wp in info["meet"])


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("side", [-1, 1])
def test_ratio_just_past_the_limit(edge, side):
    """A point whose rise (or fall) ratio lies just above the limit is out, just below is in: with the kit's
    figure moved by 1e-6 either way, the (0.64, 0.84) point is in or the next point is chosen."""
    leak, delay, kit = table2()
    kit[edge] *= (1 + side * 1e-6)
    w, met, _ = gs.choose_widths(leak, delay, kit, 1.5, WPTS)
    assert met
    if side > 0:
        assert w == (0.64, 0.84)
    else:
        assert w != (0.64, 0.84) and (w[0] > 0.64 if edge == "fall" else w[1] > 0.84)


@pytest.mark.parametrize("order", [0, 1])
def test_widths_two_points_both_orders(order):
    """Two points within the ratio: the one of less leakage, in either order of the table."""
    a, b = ((0.42, 0.42), (0.84, 1.26)) if order else ((0.84, 1.26), (0.42, 0.42))
    leak = {a: 5.0, b: 9.0}
    delay = {a: {"rise": 1.0, "fall": 1.0}, b: {"rise": 1.0, "fall": 1.0}}
    w, met, _ = gs.choose_widths(leak, delay, {"rise": 1.0, "fall": 1.0}, 1.5, [a, b])
    assert met and w == a


@pytest.mark.parametrize("order", [0, 1])
def test_widths_fastest_when_none_within(order):
    """No point within the ratio: the fastest (least greater ratio), in either order; never the slowest."""
    a, b = ((0.42, 0.42), (0.84, 1.26)) if order else ((0.84, 1.26), (0.42, 0.42))
    leak = {a: 5.0, b: 9.0}
    delay = {a: {"rise": 3.0, "fall": 1.0}, b: {"rise": 2.0, "fall": 2.5}}
    w, met, info = gs.choose_widths(leak, delay, {"rise": 1.0, "fall": 1.0}, 1.5, [a, b])
    assert not met and w == b and info["meet"] == []


@pytest.mark.parametrize("rel", [0.0, 0.005, 0.0099])
def test_widths_tie_is_undecided(rel):
    a, b = (0.42, 0.52), (0.52, 0.42)
    leak = {a: 5.0, b: 5.0 * (1 + rel)}
    delay = {p: {"rise": 1.0, "fall": 1.0} for p in (a, b)}
    with pytest.raises(gs.ChoiceError, match="undecided"):
        gs.choose_widths(leak, delay, {"rise": 1.0, "fall": 1.0}, 1.5, [a, b])


def test_widths_just_past_tie_decides():
    a, b = (0.42, 0.52), (0.52, 0.42)
    leak = {a: 5.0, b: 5.0 * 1.0101}
    delay = {p: {"rise": 1.0, "fall": 1.0} for p in (a, b)}
    assert gs.choose_widths(leak, delay, {"rise": 1.0, "fall": 1.0}, 1.5, [a, b])[0] == a


def test_widths_fastest_tie_is_undecided():
    a, b = (0.42, 0.52), (0.52, 0.42)
    leak = {a: 5.0, b: 9.0}
    delay = {a: {"rise": 3.0, "fall": 1.0}, b: {"rise": 3.0 * 1.005, "fall": 1.0}}
    with pytest.raises(gs.ChoiceError, match="undecided"):
        gs.choose_widths(leak, delay, {"rise": 1.0, "fall": 1.0}, 1.5, [a, b])


@pytest.mark.parametrize("bad", [None, "12", math.nan, math.inf, -1.0, 0.0, True])
@pytest.mark.parametrize("where", ["leak", "rise", "fall", "kit_rise", "kit_fall", "ratio"])
def test_garbled_width_figure_fails(bad, where):
    leak, delay, kit = table2()
    ratio = 1.5
    p = (0.42, 0.42)                      # the least leaking point: its figures are always needed
    if where == "ratio":
        ratio = bad
    else:
        t, k = {"leak": (leak, p), "rise": (delay[p], "rise"), "fall": (delay[p], "fall"),
                "kit_rise": (kit, "rise"), "kit_fall": (kit, "fall")}[where]
        if bad is None:
            del t[k]
        else:
            t[k] = bad
    with pytest.raises(gs.ChoiceError):
        gs.choose_widths(leak, delay, kit, ratio, WPTS)


def test_widths_missing_point_fails():
    leak, delay, kit = table2()
    del delay[(0.42, 0.42)]
    with pytest.raises(gs.ChoiceError, match="no tt delays"):
        gs.choose_widths(leak, delay, kit, 1.5, WPTS)
    leak, delay, kit = table2()
    del leak[(0.84, 1.26)]
    with pytest.raises(gs.ChoiceError, match="no figure"):
        gs.choose_widths(leak, delay, kit, 1.5, WPTS)


# ---------------------------------------------------------------- post-processing of the runs


def _leak_results(cell, pts, vdd, cur):
    """Results of a leakage run: cur(point index, state index) the supply current (negative: out of it)."""
    f = gs.GATES[cell][2]
    r = {}
    for si, st in enumerate(gs.states(cell)):
        for i in gs.GATES[cell][1]:
            r[f"in_{i.lower()}_s{si}"] = st[i] * vdd
        for pi, _ in enumerate(pts):
            r[f"i_q{pi}_s{si}"] = cur(pi, si)
            r[f"y_q{pi}_s{si}"] = f(st) * vdd
    return r


@pytest.mark.parametrize("order", [0, 1])
def test_leak_post_mean_least_greatest(order):
    """Unequal state currents in both orders: least, greatest and the means come out in their places."""
    cell, vdd = "llsc__nand2_1", 1.8
    cur = [-1e-12, -2e-12, -3e-12, -10e-12]
    if order:
        cur = cur[::-1]
    r = _leak_results(cell, [(0.18, 0.3, 0.42, 0.42)], vdd, lambda pi, si: cur[si])
    m, lo, hi, off, up = gs.leak_post(r, cell, [(0.18, 0.3, 0.42, 0.42)], vdd, "ffhot")[(0.18, 0.3, 0.42, 0.42)]
    pw = [-c * vdd * 1e12 for c in cur]
    assert lo == pytest.approx(min(pw)) and hi == pytest.approx(max(pw)) and lo < hi
    assert m == pytest.approx(sum(pw) / 4)
    assert off == pytest.approx(sum(pw[:3]) / 3)        # states 0..2 have Y high (A & B = 0)
    assert up == pytest.approx(pw[3])                     # state 3 (A = B = 1) has Y low


def test_leak_post_wrong_level_or_input_fails():
    cell, vdd, pts = "llsc__nand2_1", 1.8, [(0.18, 0.3, 0.42, 0.42)]
    r = _leak_results(cell, pts, vdd, lambda pi, si: -1e-12)
    r["y_q0_s3"] = 0.5                                   # A = B = 1 must give Y low
    with pytest.raises(CharError, match="Y ="):
        gs.leak_post(r, cell, pts, vdd, "ffhot")
    r = _leak_results(cell, pts, vdd, lambda pi, si: -1e-12)
    r["in_a_s1"] = 0.9
    with pytest.raises(CharError, match="input A"):
        gs.leak_post(r, cell, pts, vdd, "ffhot")
    r = _leak_results(cell, pts, vdd, lambda pi, si: 1e-12)
    with pytest.raises(CharError, match="into the supply"):
        gs.leak_post(r, cell, pts, vdd, "ffhot")


def _delay_results(cell, n, vdd, d=None):
    f = gs.GATES[cell][2]
    vecs, ms = gs.sequence(cell)
    r = {}
    for pi in range(n):
        for s, v in enumerate(vecs):
            r[f"lv{pi}_{s}"] = f(v) * vdd
        for k, m in enumerate(ms):
            r[f"d{pi}_{m[4]}"] = (d or {}).get(m[4], 1e-10 * (1 + 0.01 * k))
    return r


@pytest.mark.parametrize("order", [0, 1])
def test_delay_post_worst_over_arcs(order):
    """The worst rise and fall are the greatest over the arcs, with the slow arc first or last."""
    cell = "llsc__a22oi_1"
    _, ms = gs.sequence(cell)
    rises = [m[4] for m in ms if m[3] == "rise"]
    slow = rises[0] if order else rises[-1]
    r = _delay_results(cell, 1, 1.8, {slow: 9e-10})
    out = gs.delay_post(r, cell, [(0.18, 0.3, 0.42, 0.42)], 1.8, "tt")[(0.18, 0.3, 0.42, 0.42)]
    assert out["rise"] == pytest.approx(0.9)
    assert out["fall"] < out["rise"]


def test_delay_post_level_and_delay_faults():
    cell, pts = "llsc__o21ai_1", [(0.18, 0.3, 0.42, 0.42)]
    r = _delay_results(cell, 1, 1.8)
    r["lv0_3"] = 0.9
    with pytest.raises(CharError, match="end of step 3"):
        gs.delay_post(r, cell, pts, 1.8, "tt")
    _, ms = gs.sequence(cell)
    for bad in (-1e-11, 0.0, gs.STEP_NS["tt"] * 1.001e-9):
        r = _delay_results(cell, 1, 1.8, {ms[0][4]: bad})
        with pytest.raises(CharError, match="delay"):
            gs.delay_post(r, cell, pts, 1.8, "tt")


def test_arcs_cover_every_sensitised_input():
    """NAND2 2 arcs, AOI22 12 (each input under 3 settings of the other pair), OAI21 5, INV 1; the sequence
    measures each arc rising and falling, and each step changes one input."""
    assert [len(gs.arcs(c)) for c in GATES] == [2, 12, 5, 1]
    for c in GATES:
        vecs, ms = gs.sequence(c)
        assert len(ms) == 2 * len(gs.arcs(c))
        for a, b in zip(vecs, vecs[1:]):
            assert sum(a[k] != b[k] for k in a) == 1
        f = gs.GATES[c][2]
        for s, pin, ie, oe, _ in ms:
            assert vecs[s][pin] == (1 if ie == "rise" else 0)
            assert f(vecs[s]) == (1 if oe == "rise" else 0) and f(vecs[s - 1]) != f(vecs[s])


def test_topologies_compute_their_functions():
    """Each topology's pull-down conducts exactly when Y is low (the function), found by path search."""
    for c in GATES:
        devs = gs.GATES[c][3]
        for st in gs.states(c):
            on = [(d, s) for _, t, d, g, s in devs if (st[g] == 1) == (t == "n")]

            def reach(a, b, typ):
                seen, todo = {a}, [a]
                while todo:
                    x = todo.pop()
                    for _, t, d, g, s in devs:
                        if t == typ and (st[g] == 1) == (typ == "n"):
                            for u, v in ((d, s), (s, d)):
                                if u == x and v not in seen:
                                    seen.add(v)
                                    todo.append(v)
                return b in seen
            assert on
            assert reach("Y", "VGND", "n") == (gs.GATES[c][2](st) == 0), (c, st)
            assert reach("Y", "VPWR", "p") == (gs.GATES[c][2](st) == 1), (c, st)


# ---------------------------------------------------------------- the gate's verdict (in-process)


def fake_model(ln_best=0.18, lp_best=0.30, w_best=None, off=None, slow=None, slow_cells=None):
    """Made-up figures for any point. Leakage = base(pfet L) + off(nfet L) + 10 wn + 20 wp, off least at
    ln_best (or as given); rise delay h(pfet L) / wp with h such that the summed leakage x delay at stage 1's
    widths is least at lp_best at every nfet L; fall 0.5 / wn; the kit's delays put the widths w_best[cell]
    just within 1.5 times (so each gate's widths are w_best, at every nfet L, and the nfet L is the one of
    least off). slow: {nfet L: factor} on every width point's delays there (not the kit's), of the gates in
    slow_cells (default all)."""
    slow = slow or {}
    w_best = w_best or {c: (0.52, 0.84) for c in GATES}
    off = off or {a: 10.0 * (1 + 0.2 * abs(NL.index(a) - NL.index(ln_best))) for a in NL}

    def base(lp):
        return 100.0 - 10 * PL.index(lp)

    def h(lp):
        return 1000.0 * (1.0 + 0.5 * abs(PL.index(lp) - PL.index(lp_best))) / base(lp)

    def leak(cell, p):
        if p == ("kit",):
            return (1000.0, 10.0, 3000.0, 1000.0, 1000.0)
        ln, lp, wn, wp = p
        m = base(lp) + off[ln] + 10 * wn + 20 * wp
        return (m, m / 2, 2 * m, off[ln], m)

    def delay(cell, p):
        wb = w_best[cell]
        if p == ("kit",):
            return {"rise": h(lp_best) / wb[1] / 1.5 * (1 + 1e-9), "fall": 0.5 / wb[0] / 1.5 * (1 + 1e-9),
                    "arcs": {}}
        ln, lp, wn, wp = p
        k = slow.get(ln, 1.0) if slow_cells is None or cell in slow_cells else 1.0
        return {"rise": k * h(lp) / wp, "fall": k * 0.5 / wn, "arcs": {}}

    calls = []

    def run_points(sp, want, jobs=3, tag="run"):
        calls.append((tag, [(k, c, n, len(p)) for k, c, n, p in want]))
        out = {}
        for kind, cell, name, pts in want:
            fn = leak if kind == "leak" else delay
            out.setdefault((kind, cell, name), {}).update({p: fn(cell, p) for p in pts})
        return out
    return run_points, calls


def _spec_with(monkeypatch, gates=None, widths=None, drop=None, limits=None):
    import char.netlist as nl
    sp = copy.deepcopy(nl.spec())
    sp["devices"]["gates"] = dict(gates or {"l_nfet": 0.18, "l_pfet": 0.30})
    sp["devices"]["gate_widths"] = {c: {"nfet": 0.52, "pfet": 0.84} for c in GATES}
    sp["devices"]["gate_sizing"] = {"delay_ratio": 1.5, "w_max_nfet": 0.84, "w_max_pfet": 1.0, **(limits or {})}
    for c, w in (widths or {}).items():
        sp["devices"]["gate_widths"][c] = w
    if drop:
        d = sp
        for k in drop[:-1]:
            d = d[k]
        del d[drop[-1]]
    monkeypatch.setattr(gs.netlist, "spec", lambda *a, **k: sp)
    return sp


def _gate(monkeypatch, capsys, argv=("--check",), model=None, **kw):
    _spec_with(monkeypatch, **kw)
    fake, calls = fake_model(**(model or {}))
    monkeypatch.setattr(gs, "run_points", fake)
    rc = gs.main(list(argv))
    return rc, capsys.readouterr().out.strip().splitlines(), calls


def test_gate_passes_on_the_choice(monkeypatch, capsys):
    rc, lines, calls = _gate(monkeypatch, capsys)
    assert rc == 0 and len(lines) == 1 and lines[0].startswith(
        "PASS gate_sizing: L nfet 0.18 um, pfet 0.3 um; widths nand2 0.52/0.84, aoi22 0.52/0.84, oai21 0.52/0.84"), \
        lines
    # --check asks only for ffhot leakage (no tt 125 C, tt 27 C, ss runs)
    names = {n for _, w in calls for _, _, n, _ in w}
    assert names == {"ffhot", "tt"}


@pytest.mark.parametrize("l_nfet,l_pfet", [(0.15, 0.30), (0.25, 0.30), (0.18, 0.25), (0.18, 0.35), (0.19, 0.30)])
def test_gate_fails_next_to_the_lengths(monkeypatch, capsys, l_nfet, l_pfet):
    rc, lines, _ = _gate(monkeypatch, capsys, gates={"l_nfet": l_nfet, "l_pfet": l_pfet})
    assert rc != 0 and len(lines) == 1 and lines[0].startswith(
        f"FAIL gate_sizing: spec gates l_nfet={l_nfet} l_pfet={l_pfet} differ from the study's choice"), lines


@pytest.mark.parametrize("ln_best", NL)
def test_gate_follows_the_best_nfet_length(monkeypatch, capsys, ln_best):
    """Whichever nfet L leaks least with its gates' widths, --check passes on it and fails on the others."""
    for a in NL:
        rc, lines, _ = _gate(monkeypatch, capsys, gates={"l_nfet": a, "l_pfet": 0.30}, model={"ln_best": ln_best})
        assert (rc == 0) == (a == ln_best), (a, lines)


@pytest.mark.parametrize("rel,passes", [(0.015, True), (0.0105, True), (0.0095, False), (0.0, False)])
def test_gate_near_tie_between_nfet_lengths(monkeypatch, capsys, rel, passes):
    """Another nfet L whose summed leakage lies rel above the spec's: just past 1% the check decides (and must
    have simulated that nfet L's points to know), within 1% it is undecided and fails."""
    # summed leakage at nfet L a: 3 (70 + off[a] + 10 x 0.52 + 20 x 0.84) = 3 (92 + off[a])
    off = {0.15: 30.0, 0.18: 10.0, 0.25: (92 + 10.0) * (1 + rel) - 92}
    rc, lines, calls = _gate(monkeypatch, capsys, model={"off": off})
    assert (rc == 0) == passes, lines
    if not passes:
        assert "undecided" in lines[0], lines


@pytest.mark.parametrize("cell", GATES)
@pytest.mark.parametrize("w", [(0.42, 0.84), (0.64, 0.84), (0.52, 0.64), (0.52, 1.0), (0.55, 0.84)])
def test_gate_fails_next_to_the_widths(monkeypatch, capsys, cell, w):
    """One gate's widths moved to a neighbouring sweep point (or off the sweep) while the others stay: FAIL
    naming that gate only."""
    rc, lines, _ = _gate(monkeypatch, capsys, widths={cell: {"nfet": w[0], "pfet": w[1]}})
    assert rc != 0 and len(lines) == 1 and lines[0].startswith(
        "FAIL gate_sizing: spec gate_widths differ from the study's choice"), lines
    assert cell in lines[0] and all(c not in lines[0] for c in GATES if c != cell), lines


@pytest.mark.parametrize("drop", [("devices", "gates"), ("devices", "gates", "l_pfet"), ("devices", "gate_widths"),
                                  ("devices", "gate_widths", "llsc__a22oi_1"), ("devices", "gate_sizing"),
                                  ("devices", "gate_sizing", "delay_ratio"),
                                  ("devices", "gate_sizing", "w_max_nfet"), ("devices", "gate_sizing", "w_max_pfet"),
                                  ("views", "verilog_delay_point")])
def test_gate_fails_without_its_spec_keys(monkeypatch, capsys, drop):
    rc, lines, calls = _gate(monkeypatch, capsys, drop=drop)
    assert rc != 0 and len(lines) == 1 and lines[0].startswith("FAIL gate_sizing:") and "lacks the key" in lines[0]
    assert not calls


def test_gate_fails_on_garbled_spec_value(monkeypatch, capsys):
    rc, lines, _ = _gate(monkeypatch, capsys, gates={"l_nfet": "0.18", "l_pfet": 0.30})
    assert rc != 0 and lines[0].startswith("FAIL gate_sizing:") and "devices.gates.l_nfet" in lines[0]


def test_gate_fails_when_a_run_fails(monkeypatch, capsys):
    _spec_with(monkeypatch)

    def broken(*a, **k):
        raise CharError("ngspice not found on PATH")
    monkeypatch.setattr(gs, "run_points", broken)
    assert gs.main(["--check"]) != 0
    assert capsys.readouterr().out.startswith("FAIL gate_sizing: ngspice not found")


def test_gate_fails_on_a_missing_figure(monkeypatch, capsys):
    """A run that returns no figure for one point: FAIL, never a pass."""
    _spec_with(monkeypatch)
    fake, _ = fake_model()

    def holed(sp, want, jobs=3, tag="run"):
        out = fake(sp, want, jobs, tag)
        for (kind, cell, name), tab in out.items():
            if kind == "leak" and cell == "llsc__o21ai_1":
                tab.pop((0.18, 0.30, 0.42, 0.42), None)
                tab.pop((0.15, 0.30, gs.REF_W["nfet"], gs.REF_W["pfet"]), None)
        return out
    monkeypatch.setattr(gs, "run_points", holed)
    assert gs.main(["--check"]) != 0
    assert capsys.readouterr().out.startswith("FAIL gate_sizing:")


@pytest.mark.parametrize("jobs", ["0", "4"])
def test_gate_refuses_more_than_three_jobs(monkeypatch, capsys, jobs):
    rc, lines, calls = _gate(monkeypatch, capsys, argv=("--check", "--jobs", jobs))
    assert rc != 0 and lines[0].startswith("FAIL gate_sizing: --jobs") and not calls


def test_kit_cell_of_a_wrong_kit_fails(monkeypatch, tmp_path):
    """The kit's spice netlists looked up under a made-up process name: a failure naming the missing file."""
    import char.netlist as nl
    sp = copy.deepcopy(nl.spec())
    sp["library"]["process"] = "nokit"
    with pytest.raises(CharError, match="kit spice netlists missing"):
        gs.kit_subckt(sp, "llsc__nand2_1")


def test_kit_cell_pins_must_match(monkeypatch, tmp_path):
    """A kit netlist whose cell lists its pins in another order is refused (a wrong pin order would measure the
    wrong arcs)."""
    import char.netlist as nl
    sp = copy.deepcopy(nl.spec())
    f = tmp_path / "sky130_fd_sc_hd.spice"
    f.write_text(".subckt sky130_fd_sc_hd__nand2_1 B A VGND VNB VPB VPWR Y\n"
                 "X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n.ends\n")
    monkeypatch.setattr(gs, "kit_spice", lambda sp: f)
    with pytest.raises(CharError, match="pins"):
        gs.kit_subckt(sp, "llsc__nand2_1")
    f.write_text(".subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y\n"
                 "X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n")
    with pytest.raises(CharError, match="not found"):
        gs.kit_subckt(sp, "llsc__nand2_1")


# ---------------------------------------------------------------- the committed report and the spec


REPORT = ROOT / "reports" / "gate_sizing.md"


def _report_choice(text):
    m = re.search(r"^- Lengths: nfet ([0-9.]+) um, pfet ([0-9.]+) um; the spec's devices\.gates: l_nfet ([0-9.]+), "
                  r"l_pfet ([0-9.]+) \((equal to|NOT equal to) the choice\)", text, re.M)
    assert m, "the report's choice line of the lengths is missing or garbled"
    widths = {}
    for c in GATES:
        mw = re.search(rf"^- {c}: nfet W ([0-9.]+) um, pfet W ([0-9.]+) um; the spec's devices\.gate_widths: "
                       rf"nfet ([0-9.]+), pfet ([0-9.]+) \((equal to|NOT equal to) the choice\)", text, re.M)
        assert mw, f"the report's choice line of {c} is missing or garbled"
        widths[c] = mw
    return m, widths


def test_report_tied_to_the_spec():
    """The committed report's choice equals the spec's devices.gates and devices.gate_widths, its stated ratio
    the spec's devices.gate_sizing.delay_ratio, and it names the run that made it."""
    import char.netlist as nl
    sp = nl.spec()
    text = REPORT.read_text()
    m, widths = _report_choice(text)
    g = sp["devices"]["gates"]
    assert (float(m.group(1)), float(m.group(2))) == (g["l_nfet"], g["l_pfet"]) and m.group(5) == "equal to"
    for c, mw in widths.items():
        w = sp["devices"]["gate_widths"][c]
        assert (float(mw.group(1)), float(mw.group(2))) == (w["nfet"], w["pfet"]) and mw.group(5) == "equal to", c
    ratio = sp["devices"]["gate_sizing"]["delay_ratio"]
    assert f"each at most {ratio:g} times the nearest kit cell's" in text
    assert re.search(r"^Run: `python -m char\.gate_sizing --report reports/gate_sizing\.md --jobs \d` on "
                     r"\d{4}-\d\d-\d\d \d\d:\d\d UTC", text, re.M)


@pytest.mark.parametrize("what", ["lengths", "widths", "ratio"])
def test_report_tie_catches_a_changed_spec(monkeypatch, what):
    """The tie test above fails when the spec moves away from the report: lengths, one gate's widths, or the
    ratio."""
    import char.netlist as nl
    sp = copy.deepcopy(nl.spec())
    if what == "lengths":
        sp["devices"]["gates"]["l_pfet"] += 0.05
    elif what == "widths":
        sp["devices"]["gate_widths"]["llsc__o21ai_1"]["nfet"] += 0.1
    else:
        sp["devices"]["gate_sizing"]["delay_ratio"] += 0.1
    monkeypatch.setattr(nl, "spec", lambda *a, **k: sp)
    with pytest.raises(AssertionError):
        test_report_tied_to_the_spec()


@pytest.mark.parametrize("log,why", [("@@ {k} abc\n", "unparsed value"), ("", "missing results"),
                                     ("@@ {k} nan\n", "non-finite"),
                                     ("Error: no such vector y_q0\n", "reports a failure")])
def test_gate_fails_on_a_garbled_simulator_log(monkeypatch, capsys, tmp_path, log, why):
    """The real decks of --check, with ngspice replaced by a log that is garbled, empty, holds a NaN or a
    failure line: FAIL naming the fault, never a pass."""
    import char.run as run
    _spec_with(monkeypatch)
    monkeypatch.setattr(gs, "ROOT", tmp_path)
    seen = []

    def fake_run_deck(folder, deck, name="deck.sp", timeout=900.0):
        seen.append(deck)
        bad = [line for line in log.splitlines() if not line.startswith("@@") and
               any(p.search(line) for p in run.FAIL_PATTERNS)]
        if bad:
            raise CharError(f"{folder}/{name}: ngspice log reports a failure: {bad}")
        # the deck's first result key, its value garbled
        return log.format(k=re.search(r'echo "@@ (\S+) ', deck).group(1))
    monkeypatch.setattr(run, "run_deck", fake_run_deck)
    assert gs.main(["--check", "--jobs", "1"]) != 0
    out = capsys.readouterr().out.strip().splitlines()
    assert len(out) == 1 and out[0].startswith("FAIL gate_sizing:") and why in out[0], out
    assert seen and all(".subckt" in d and ".control" in d for d in seen)


@pytest.mark.parametrize("moved", [False, True])
def test_full_run_writes_a_report_tied_to_its_choice(monkeypatch, capsys, tmp_path, moved):
    """The full run (--report) on made-up figures writes a report whose choice lines carry the choice and say
    whether the spec equals it; with one gate's widths moved in the spec, that line says NOT equal."""
    _spec_with(monkeypatch, widths={"llsc__o21ai_1": {"nfet": 0.64, "pfet": 0.84}} if moved else None)
    fake, calls = fake_model()
    monkeypatch.setattr(gs, "run_points", fake)
    monkeypatch.setattr(gs, "ROOT", tmp_path)
    rep = tmp_path / "gate_sizing.md"
    assert gs.main(["--report", str(rep)]) == 0
    assert capsys.readouterr().out.startswith("PASS gate_sizing: L nfet 0.18 um, pfet 0.3 um")
    m, widths = _report_choice(rep.read_text())
    assert (float(m.group(1)), float(m.group(2)), m.group(5)) == (0.18, 0.30, "equal to")
    for c, mw in widths.items():
        assert (float(mw.group(1)), float(mw.group(2))) == (0.52, 0.84)
        assert mw.group(5) == ("NOT equal to" if moved and c == "llsc__o21ai_1" else "equal to"), c
    # the full run asks for every leakage corner and ss delays too
    assert {n for _, w in calls for _, _, n, _ in w} == {"ffhot", "tt125", "tt27", "tt", "ss"}


def test_spec_page_states_the_spec_values():
    """spec/SPEC.md's Devices section states the gates' lengths, each gate's widths and the ratio as the spec
    holds them."""
    import char.netlist as nl
    sp = nl.spec()
    text = (ROOT / "spec" / "SPEC.md").read_text()
    sec = text[text.index("## Devices"):]
    sec = sec[:sec.index("\n## ", 5)]
    g = sp["devices"]["gates"]
    assert f"nfet L = {g['l_nfet']:g} um" in sec and f"hvt pfet L = {g['l_pfet']:g} um" in sec
    assert f"`devices.gate_sizing.delay_ratio` = {sp['devices']['gate_sizing']['delay_ratio']:g}" in sec
    for c in GATES:
        w = sp["devices"]["gate_widths"][c]
        name = gs.GATES[c][0]
        assert re.search(rf"{name}\s+(nfet\s+)?{w['nfet']:g} /\s+(pfet\s+)?{w['pfet']:g} um", sec), (c, w)


# ---------------------------------------------------------------- the width grid: one-finger limits


def test_grid_holds_the_spec_one_finger_widths():
    """The spec's limits (nfet 0.84, pfet 1.0 um): the grid's points up to them, the pfet's 1.26 um left out."""
    import char.netlist as nl
    sp = nl.spec()
    nw, pw = gs.grid(sp)
    gz = sp["devices"]["gate_sizing"]
    assert nw == [w for w in gs.NW_GRID if w <= gz["w_max_nfet"]] and max(nw) <= gz["w_max_nfet"]
    assert pw == [w for w in gs.PW_GRID if w <= gz["w_max_pfet"]] and max(pw) <= gz["w_max_pfet"]
    assert 1.26 in gs.PW_GRID and 1.26 not in pw


@pytest.mark.parametrize("typ,lim,last", [("nfet", 0.8399, 0.75), ("nfet", 0.8401, 0.84), ("nfet", 0.96, 0.84),
                                          ("pfet", 1.2599, 1.0), ("pfet", 1.2601, 1.26), ("pfet", 1.0001, 1.0),
                                          ("pfet", 0.9999, None), ("nfet", 0.6399, None), ("nfet", 0.6401, 0.64)])
def test_grid_limit_just_past_each_side(monkeypatch, capsys, typ, lim, last):
    """A limit just under a grid point leaves it out, just over keeps it; one that leaves out stage 1's fixed
    width (pfet 1.0, nfet 0.64 um) fails before any run."""
    sp = _spec_with(monkeypatch, limits={f"w_max_{typ}": lim})
    if last is None:
        with pytest.raises(gs.ChoiceError, match=f"w_max_{typ}"):
            gs.grid(sp)
        rc, lines, calls = _gate(monkeypatch, capsys, limits={f"w_max_{typ}": lim})
        assert rc != 0 and lines[0].startswith("FAIL gate_sizing:") and f"w_max_{typ}" in lines[0], lines
        assert not calls
    else:
        assert gs.grid(sp)[0 if typ == "nfet" else 1][-1] == last


@pytest.mark.parametrize("argv", [("--check",), ("--report", "REP")])
def test_no_point_past_the_limits_is_simulated(monkeypatch, capsys, tmp_path, argv):
    """Neither the check nor the full run asks for a width past the spec's limits (nor at a smaller limit)."""
    _spec_with(monkeypatch, limits={"w_max_nfet": 0.75, "w_max_pfet": 1.0})
    fake, _ = fake_model()
    seen = []

    def rec(sp, want, jobs=3, tag="run"):
        seen.extend(p for _, _, _, pts in want for p in pts if p != ("kit",))
        return fake(sp, want, jobs, tag)
    monkeypatch.setattr(gs, "run_points", rec)
    monkeypatch.setattr(gs, "ROOT", tmp_path)
    argv = [str(tmp_path / "r.md") if a == "REP" else a for a in argv]
    assert gs.main(argv) == 0, capsys.readouterr().out
    assert seen and max(p[2] for p in seen) == 0.75 and max(p[3] for p in seen) == 1.0


@pytest.mark.parametrize("w", [(0.52, 1.26), (0.96, 0.84)])
def test_gate_fails_on_widths_past_the_limits(monkeypatch, capsys, w):
    """A spec width past the one-finger limit is never the choice: FAIL."""
    rc, lines, _ = _gate(monkeypatch, capsys, widths={"llsc__nand2_1": {"nfet": w[0], "pfet": w[1]}})
    assert rc != 0 and lines[0].startswith("FAIL gate_sizing: spec gate_widths differ"), lines


def test_gate_fails_on_garbled_limit(monkeypatch, capsys):
    rc, lines, calls = _gate(monkeypatch, capsys, limits={"w_max_pfet": "1.0"})
    assert rc != 0 and lines[0].startswith("FAIL gate_sizing:") and "w_max_pfet" in lines[0] and not calls


def test_spec_widths_within_the_limits():
    """The spec's chosen widths lie within its own one-finger limits, and the report states those limits."""
    import char.netlist as nl
    sp = nl.spec()
    gz = sp["devices"]["gate_sizing"]
    for c in GATES:
        w = sp["devices"]["gate_widths"][c]
        assert w["nfet"] <= gz["w_max_nfet"] and w["pfet"] <= gz["w_max_pfet"], c
    assert (f"devices.gate_sizing.w_max_nfet {gz['w_max_nfet']:g} um, w_max_pfet {gz['w_max_pfet']:g} um"
            in REPORT.read_text())


# ---------------------------------------------------------------- --check: a spec point outside the ratio


def _tags(calls):
    return [t for t, _ in calls]


# the kit's delays put (0.75, 0.84) just within 1.5x: the greater ratio of (wn, wp) is then 1.5 x max(0.84 / wp,
# 0.75 / wn), least at (0.84, 1.0), 1.5 x 0.893 = 1.339, a single fastest point; (0.75, 1.0) is at 1.5
W_FAST = {c: (0.75, 0.84) for c in GATES}
F_EDGE = 1.5 / (1.5 * 0.75 / 0.84)     # a delay factor that puts (0.84, 1.0) on the ratio


def test_check_takes_least_leakage_lengths_with_gates_outside_the_ratio(monkeypatch, capsys):
    """The latches' rule in the check: at nfet L 0.25 um every gate is outside the ratio (its widths the fastest
    there, (0.84, 1.0)) but the gates leak least there; spec 0.25 um passes, listed as not reached; spec 0.18 um,
    where every gate is within the ratio, fails on the lengths. The kit's delays put (0.84, 1.0) on the ratio,
    rise and fall alike, so it is the single point within (0.18 um) and the single fastest (0.25 um)."""
    model = {"slow": {0.25: 2.0}, "w_best": {c: (0.84, 1.0) for c in GATES},
             "off": {0.15: 40.0, 0.18: 40.0, 0.25: 10.0}}
    rc, lines, calls = _gate(monkeypatch, capsys, gates={"l_nfet": 0.25, "l_pfet": 0.30},
                             widths={c: {"nfet": 0.84, "pfet": 1.0} for c in GATES}, model=model)
    assert rc == 0 and lines[0].startswith("PASS gate_sizing: L nfet 0.25 um") and "not reached by" in lines[0], lines
    rc, lines, calls = _gate(monkeypatch, capsys, gates={"l_nfet": 0.18, "l_pfet": 0.30},
                             widths={c: {"nfet": 0.84, "pfet": 1.0} for c in GATES}, model=model)
    assert rc != 0 and lines[0].startswith("FAIL gate_sizing: spec gates l_nfet=0.18 l_pfet=0.3 differ from the "
                                           "study's choice nfet 0.25 pfet 0.3"), lines


def _off_for(rel, widths=(0.52, 0.84)):
    """off[] of the fake model (lp 0.30 at every nfet L) that puts the other nfet Ls' least possible sum (their
    least-leaking widths, (0.42, 0.42)) at (1 + TIE_REL) x rel times the spec's lengths' sum at widths."""
    base = 100.0 - 10 * PL.index(0.30)
    total = base + 10.0 + 10 * widths[0] + 20 * widths[1]
    other = total * (1 + gs.TIE_REL) * rel - (base + 10 * 0.42 + 20 * 0.42)
    return {a: (10.0 if a == 0.18 else other) for a in NL}


@pytest.mark.parametrize("rel,runs_other", [(1.001, False), (0.999, True)])
def test_check_leaves_out_lengths_that_cannot_come_near(monkeypatch, capsys, rel, runs_other):
    """Another nfet L whose least possible summed leakage is just over (1 + TIE_REL) times the spec's lengths' sum
    is left out without its delays; just under, its delays run and it enters the choice (the spec still wins:
    its chosen widths leak more than its least). Both pass."""
    rc, lines, calls = _gate(monkeypatch, capsys, model={"off": _off_for(rel)})
    assert rc == 0 and lines[0].startswith("PASS gate_sizing: L nfet 0.18 um"), lines
    assert ("stage2_check_other" in _tags(calls)) == runs_other, _tags(calls)
    first = [n for t, w in calls if t == "stage2_check_delay" for k, _, _, n in w]
    other = [n for t, w in calls if t == "stage2_check_other" for k, _, _, n in w]
    assert first == [26] * len(GATES) and other == ([51] * len(GATES) if runs_other else []), calls


@pytest.mark.parametrize("cell", GATES)
@pytest.mark.parametrize("w,edge,verdict", [((0.84, 1.0), 1.001, "pass unmet"), ((0.84, 1.0), 0.999, "pass"),
                                            ((0.75, 1.0), 0.999, "fail"), ((0.75, 1.0), 1.001, "fail")])
def test_check_outside_the_ratio_just_past_each_side(monkeypatch, capsys, cell, w, edge, verdict):
    """One gate's delays a factor just over (edge 1.001) or just under (0.999) the one that puts its fastest
    point (0.84, 1.0) on the ratio, at every nfet L; the other gates at their least-leakage point within it,
    (0.75, 0.84). Spec (0.84, 1.0): just over, no point of the gate is within and the fastest is its choice,
    listed as not reached; just under, it is the only point within, the choice. Spec (0.75, 1.0), outside the
    ratio either way, fails on the widths. The other gates at (0.52, 0.84), their least-leakage point within."""
    widths = {c: {"nfet": 0.52, "pfet": 0.84} for c in GATES}
    widths[cell] = {"nfet": w[0], "pfet": w[1]}
    w_best = {c: (0.52, 0.84) for c in GATES}
    w_best[cell] = W_FAST[cell]
    rc, lines, calls = _gate(monkeypatch, capsys, widths=widths,
                             model={"slow": {a: F_EDGE * edge for a in NL}, "w_best": w_best, "slow_cells": [cell]})
    assert (rc == 0) == verdict.startswith("pass"), lines
    if verdict == "pass unmet":
        assert lines[0].endswith(f"not reached by {cell} (0 s)"), lines
    elif verdict == "pass":
        assert "not reached" not in lines[0], lines
    else:
        assert lines[0].startswith("FAIL gate_sizing: spec gate_widths differ from the study's choice: " + cell), lines


def test_check_fails_on_off_grid_widths_before_any_run(monkeypatch, capsys):
    rc, lines, calls = _gate(monkeypatch, capsys, widths={"llsc__o21ai_1": {"nfet": 0.52, "pfet": 1.26}})
    assert rc != 0 and "no width point of the study" in lines[0] and "llsc__o21ai_1" in lines[0] and not calls
