"""Each least or greatest value that char/ judges, reports or writes, on unequal inputs in both orders: the
pin capacitance (largest over states), the bisection result (least passing separation), the Ioff choice
(least Ioff in the stretch range) and the slower temperature (largest delay). Run time: about 5 s."""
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
def test_ioff_choice_is_least_in_range(order):
    data = {}
    vals = {0.225: 5.0, 0.25: 7.0, 0.27: 9.0, 0.30: 3.0} if order else {0.225: 3.0, 0.25: 7.0, 0.27: 9.0, 0.30: 5.0}
    for dev in ("n", "p"):
        for proc, _, temp in ioff_sweep.RUNS:
            for l in ioff_sweep.L_POINTS:
                data[(dev, proc, temp, l)] = (vals.get(l, 0.1), 1e-4)      # outside the range: smaller still
    choice, window = ioff_sweep.choose(SP, data)
    want = 0.30 if order else 0.225
    assert choice == {"n": want, "p": want} and window == (0.225, 0.3)


@pytest.mark.parametrize("cold,hot", [(2.0, 1.0), (1.0, 2.0)])
def test_slower_temperature_is_largest_delay(cold, hot):
    delay = {(-40, "r", 0, 0): cold, (125, "r", 0, 0): hot, (-40, "f", 0, 0): 0.5, (125, "f", 0, 0): 0.5}
    slower, worst, cnt = slow_corner.pick_slower(delay, [-40, 125])
    assert slower == (-40 if cold > hot else 125)
    assert worst == {-40: cold, 125: hot}


def test_slower_temperature_tie_fails():
    with pytest.raises(Exception):
        slow_corner.pick_slower({(-40, "r", 0, 0): 1.0, (125, "r", 0, 0): 1.0}, [-40, 125])
