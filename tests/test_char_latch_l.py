"""The weak latch's length choice (char.latch_l_sweep): the choice function on unequal tables in both orders, a
table whose least and greatest points would give another answer if they changed places, ties (undecided),
missing and garbled figures; and the gate's verdict on the spec's lengths, run in-process with the simulation
replaced by a made-up table (the simulation itself runs in `make all`, step latch-l-check): the spec's point
passes, the sweep points next to it on each side, for each device, fail. Run time: under 2 s (no ngspice)."""
import math

import pytest

from char import latch_l_sweep as ls

NL, PL = ls.NL_POINTS, ls.PL_POINTS


def table(best_n=0.18, best_p=0.30):
    """A made-up table: leakage falls with the pfet L (as the hvt pfet's does), has its least over nfet L at
    best_n at every pfet point; the TE-to-Z rise delay grows with the pfet L so that the product of the two has
    its least at best_p (products 10% apart per sweep step away from it)."""
    leak, te = {}, {}
    for a in NL:
        for i, b in enumerate(PL):
            leak[(a, b)] = (100.0 - 10 * i) * (1.0 + 0.2 * abs(NL.index(a) - NL.index(best_n)))
            prod = 1000.0 * (1.0 + 0.1 * abs(i - PL.index(best_p)))
            te[(a, b)] = prod / leak[(a, b)]
    return leak, te


@pytest.mark.parametrize("best_n", [0.15, 0.18, 0.30])
@pytest.mark.parametrize("best_p", [0.18, 0.30, 0.50])
def test_choice_follows_the_least(best_n, best_p):
    leak, te = table(best_n, best_p)
    ln, lp, prod = ls.choose(leak, te)
    assert (ln, lp) == (best_n, best_p)
    assert prod[lp] == min(prod.values())


@pytest.mark.parametrize("order", [0, 1])
def test_nfet_two_points_both_orders(order):
    """Two nfet points with unequal leakage: the choice is the smaller one, in either order."""
    lo, hi = (5.0, 9.0) if order else (9.0, 5.0)
    leak = {(a, b): v for b in PL for a, v in ((0.18, lo), (0.25, hi))}
    assert ls.choose_nfet(leak, nl=[0.18, 0.25]) == (0.18 if order else 0.25)


def test_min_and_max_not_swapped():
    """Least leakage and least product at one end, greatest at the other: a choice that took the greatest would
    land on the far end and fail this test."""
    leak, te = table(0.15, 0.18)
    ln, lp, prod = ls.choose(leak, te)
    assert ln == 0.15 and lp == 0.18
    assert max(prod, key=prod.get) == 0.50 and lp != 0.50


@pytest.mark.parametrize("order", [0, 1])
def test_pfet_product_both_orders(order):
    """Two pfet points: one leaks less but is slower; the product decides, in either order."""
    slow, fast = (0.30, 0.35) if order else (0.35, 0.30)
    leak = {(0.18, slow): 30.0, (0.18, fast): 40.0}
    te = {(0.18, slow): 1.2, (0.18, fast): 1.0}            # products 36 (slow) and 40 (fast)
    lp, prod = ls.choose_pfet(leak, te, 0.18, pl=[0.30, 0.35])
    assert lp == slow and prod[slow] == pytest.approx(36.0)
    te[(0.18, slow)] = 1.5                                  # product 45: now the faster point wins
    lp, _ = ls.choose_pfet(leak, te, 0.18, pl=[0.30, 0.35])
    assert lp == fast


@pytest.mark.parametrize("rel", [0.0, 0.005, 0.0099])
def test_tie_is_undecided(rel):
    leak = {(0.18, 0.30): 10.0, (0.18, 0.35): 10.0 * (1 + rel)}
    te = {(0.18, 0.30): 1.0, (0.18, 0.35): 1.0}
    with pytest.raises(ls.ChoiceError, match="undecided"):
        ls.choose_pfet(leak, te, 0.18, pl=[0.30, 0.35])


def test_just_past_tie_decides():
    leak = {(0.18, 0.30): 10.0, (0.18, 0.35): 10.0 * 1.0101}
    te = {(0.18, 0.30): 1.0, (0.18, 0.35): 1.0}
    assert ls.choose_pfet(leak, te, 0.18, pl=[0.30, 0.35])[0] == 0.30


def test_nfet_tie_is_undecided():
    leak, te = table()
    for b in PL:
        leak[(0.20, b)] = leak[(0.18, b)]
    with pytest.raises(ls.ChoiceError, match="undecided"):
        ls.choose(leak, te)


def test_nfet_choice_must_agree_between_pfet_points():
    leak, te = table(0.18)
    b = PL[-1]
    leak[(0.225, b)] = leak[(0.18, b)] / 2                  # at one pfet point another nfet L leaks least
    with pytest.raises(ls.ChoiceError, match="differs between pfet points"):
        ls.choose(leak, te)


@pytest.mark.parametrize("bad", [None, "12", math.nan, math.inf, -1.0, 0.0, True])
@pytest.mark.parametrize("where", ["leak", "te"])
def test_garbled_figure_fails(bad, where):
    leak, te = table()
    t = leak if where == "leak" else te
    if bad is None:
        del t[(0.18, 0.30)]
    else:
        t[(0.18, 0.30)] = bad
    with pytest.raises(ls.ChoiceError):
        ls.choose(leak, te)


def test_tables_not_mappings_fail():
    with pytest.raises(ls.ChoiceError):
        ls.choose([], {})


# ---------------------------------------------------------------- the gate's verdict (in-process)


def _fake_run(best_n=0.18, best_p=0.30):
    leak, te = table(best_n, best_p)

    def run_sweep(sp, leak_runs, jobs=2, root=ls.ROOT, cross=None):
        if cross:
            ln0, lp0 = cross
            pts = [(a, lp0) for a in NL] + [(ln0, b) for b in PL]
            dpts = [(ln0, b) for b in PL]
        else:
            pts = dpts = ls.points()
        lk = {name: {p: (leak[p], leak[p], leak[p]) for p in pts if p in leak} for name, _, _ in leak_runs}
        dl = {p: {"te_z_rise": te[p], "te_z_fall": 0.1, "d_z_rise": 1.0, "d_z_fall": 1.0} for p in dpts if p in te}
        return lk, dl
    return run_sweep


def _gate(monkeypatch, capsys, l_nfet, l_pfet):
    import char.netlist as nl
    sp = nl.spec()
    sp["devices"]["latch_weak"] = dict(sp["devices"]["latch_weak"], l_nfet=l_nfet, l_pfet=l_pfet)
    monkeypatch.setattr(ls.netlist, "spec", lambda *a, **k: sp)
    monkeypatch.setattr(ls, "run_sweep", _fake_run())
    rc = ls.main(["--check"])
    lines = capsys.readouterr().out.strip().splitlines()
    return rc, lines


def test_gate_passes_on_the_choice(monkeypatch, capsys):
    rc, lines = _gate(monkeypatch, capsys, 0.18, 0.30)
    assert rc == 0 and lines[-1].startswith("PASS latch_l_sweep: chosen L nfet 0.18 um, pfet 0.3 um"), lines


@pytest.mark.parametrize("l_nfet,l_pfet", [(0.15, 0.30), (0.20, 0.30), (0.18, 0.25), (0.18, 0.35),
                                           (0.19, 0.30)])
def test_gate_fails_next_to_the_choice(monkeypatch, capsys, l_nfet, l_pfet):
    """The sweep points on each side of the choice, for each device, and a spec length between sweep points."""
    rc, lines = _gate(monkeypatch, capsys, l_nfet, l_pfet)
    assert rc != 0 and len(lines) == 1 and lines[0].startswith(
        f"FAIL latch_l_sweep: spec latch_weak l_nfet={l_nfet} l_pfet={l_pfet} differ from the sweep's choice nfet "
        "0.18"), lines
