"""Each least or greatest value that char/ judges, reports or writes, on unequal inputs in both orders: the
pin capacitance (largest over states), the bisection result (least passing separation), the Ioff choice
(least Ioff over the sweep), the slower temperature (largest delay) and the Liberty max_capacitance (least
load, over the transition tables, their rise and fall and their input slews, at which the transition reaches the
spec's max_transition). Run time: about 5 s."""
import pytest

from char import cells, ioff_sweep, netlist, slow_corner
from char.arcs import constraint, pincap

SP = netlist.spec()
CELL = "llsc__dlxz_1"
CDL = netlist.default_netlist(CELL)


@pytest.mark.parametrize("q0,q1", [(1e-15, 3e-15), (3e-15, 1e-15)])
def test_pin_capacitance_takes_largest_state(q0, q1):
    job = pincap.build(SP, "tt", CELL, CDL, [("D", {"GATE": 1, "TE": 1}, 0), ("D", {"GATE": 0, "TE": 1}, 0)])
    vdd = SP["corners"]["tt"]["vdd"]
    r = {"qr_0": q0, "qf_0": -q1, "qr_1": q1, "qf_1": -q0}
    r.update({k: 0.0 for k in job.keys if k not in r})      # settle measurements: every node at a rail
    res = job.post(r)["pins"]["D"]
    big = max(q0, q1) / vdd * 1e12
    assert res["rise_capacitance"] == pytest.approx(big) and res["fall_capacitance"] == pytest.approx(big)


@pytest.mark.parametrize("lo,hi", [(0.1, 0.1 + 0.004), (-0.3, -0.3 + 0.004)])
def test_constraint_reports_least_passing(lo, hi):
    job = constraint.build(SP, "tt", cells.profile(SP, CELL), CDL, "setup", "rise")
    r = {}
    for k in job.keys:
        kind, pt = k.split("_")
        r[k] = {"plo": 0.0, "phi": 1.0, "lo": lo, "hi": hi}[kind]
    tab = job.post(r)["rise_constraint"]
    assert all(v == hi for row in tab for v in row)
    r2 = dict(r)
    r2[job.keys[0]] = 1.0            # plo of the first point passes: the interval does not bracket
    with pytest.raises(Exception, match="bracket"):
        job.post(r2)


@pytest.mark.parametrize("order", [0, 1])
def test_ioff_choice_is_least_over_the_sweep(order):
    """Least Ioff at ff 125 C over the whole sweep, on unequal inputs in both orders (the least at the first or
    the last point, the greatest at the other end); a shared least is undecided."""
    data = {}
    lo, hi = ioff_sweep.L_POINTS[0], ioff_sweep.L_POINTS[-1]
    vals = {lo: 5.0, hi: 1.0} if order else {lo: 1.0, hi: 5.0}
    for dev in ("n", "p"):
        for proc, _, temp in ioff_sweep.RUNS:
            for l in ioff_sweep.L_POINTS:
                data[(dev, proc, temp, l)] = (vals.get(l, 3.0), 1e-4)
    choice, window = ioff_sweep.choose(SP, data)
    want = hi if order else lo
    assert choice == {"n": want, "p": want} and window == (0.225, 0.3)
    for dev in ("n", "p"):
        for proc, _, temp in ioff_sweep.RUNS:
            data[(dev, proc, temp, 0.2)] = (min(vals.values()), 1e-4)
    with pytest.raises(Exception, match="shared"):
        ioff_sweep.choose(SP, data)


@pytest.mark.parametrize("cold,hot", [(2.0, 1.0), (1.0, 2.0)])
def test_slower_temperature_is_largest_delay(cold, hot):
    delay = {(-40, "r", 0, 0): cold, (125, "r", 0, 0): hot, (-40, "f", 0, 0): 0.5, (125, "f", 0, 0): 0.5}
    slower, worst, cnt = slow_corner.pick_slower(delay, [-40, 125])
    assert slower == (-40 if cold > hot else 125)
    assert worst == {-40: cold, 125: hot}


def test_slower_temperature_tie_fails():
    with pytest.raises(Exception):
        slow_corner.pick_slower({(-40, "r", 0, 0): 1.0, (125, "r", 0, 0): 1.0}, [-40, 125])


# ---------------------------------------------------------------- max_capacitance (char.liberty): a least value
LOADS = [0.002, 0.01, 0.04]
LIMIT = 1.5


def _arc(rel, rise_rows, fall_rows, timing_type="combinational", index_2=LOADS):
    return {"kind": "timing", "pin": "Z", "related_pin": rel, "timing_type": timing_type,
            "index_1": [0.05, 0.2, 0.8][:len(rise_rows)], "index_2": index_2,
            "rise_transition": rise_rows, "fall_transition": fall_rows}


# one arc reaches the limit at 0.01 + (1.5-1.0)/(2.0-1.0)*0.03 = 0.025 pF, the other at
# 0.002 + (1.5-0.5)/(2.5-0.5)*0.008 = 0.006 pF; a third never reaches it (0.04 pF, the largest load)
_NEAR = [[0.5, 2.5, 6.0]]
_FAR = [[0.5, 1.0, 2.0]]
_NEVER = [[0.1, 0.2, 0.4]]


@pytest.mark.parametrize("order", [0, 1])
def test_max_capacitance_is_least_over_arcs(order):
    from char import liberty
    arcs = [_arc("A", _FAR, _NEVER), _arc("B", _NEAR, _NEVER)]
    if order:
        arcs.reverse()
    val, where = liberty.max_capacitance(arcs, LIMIT)
    assert val == pytest.approx(0.006) and where.startswith("B ")


@pytest.mark.parametrize("order", [0, 1])
def test_max_capacitance_is_least_over_slews(order):
    from char import liberty
    rows = [_NEVER[0], _NEAR[0], _FAR[0]]
    if order:
        rows.reverse()
    val, where = liberty.max_capacitance([_arc("A", rows, _NEVER * 3)], LIMIT)
    assert val == pytest.approx(0.006) and "slew 0.2" in where


@pytest.mark.parametrize("order", [0, 1])
def test_max_capacitance_is_least_over_rise_and_fall(order):
    from char import liberty
    rise, fall = (_FAR, _NEAR) if order else (_NEAR, _FAR)
    val, where = liberty.max_capacitance([_arc("A", rise, fall)], LIMIT)
    assert val == pytest.approx(0.006) and ("fall_transition" if order else "rise_transition") in where


def test_max_capacitance_capped_at_largest_load_and_disable_left_out():
    from char import liberty
    dis = _arc("TE", [9.0, 9.0, 9.0], [9.0, 9.0, 9.0], "three_state_disable", None)
    val, _ = liberty.max_capacitance([_arc("A", _NEVER, _NEVER), dis], LIMIT)
    assert val == 0.04


@pytest.mark.parametrize("first,ok", [(LIMIT * 0.999, True), (LIMIT * 1.001, False)])
def test_max_capacitance_fails_when_smallest_load_exceeds(first, ok):
    from char import liberty
    arcs = [_arc("A", [[first, 2.0, 3.0]], _NEVER)]
    if ok:
        assert liberty.max_capacitance(arcs, LIMIT)[0] == pytest.approx(
            0.002 + (LIMIT - first) / (2.0 - first) * 0.008)
    else:
        with pytest.raises(liberty.LibertyError, match="smallest load"):
            liberty.max_capacitance(arcs, LIMIT)


def test_max_capacitance_at_the_limit_exactly():
    """A row that equals the limit at a grid load and exceeds it after gives that load."""
    from char import liberty
    assert liberty.max_capacitance([_arc("A", [[0.5, LIMIT, 3.0]], _NEVER)], LIMIT)[0] == pytest.approx(0.01)
    assert liberty.max_capacitance([_arc("A", [[0.5, 1.0, LIMIT]], _NEVER)], LIMIT)[0] == pytest.approx(0.04)
