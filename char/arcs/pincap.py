"""Input pin capacitance: charge drawn from the input's own source over a full input edge, divided by VDD.

For each (pin, state) one transient point; the pin toggles (middle slew of the grid) at t0 and back one window
later; the other inputs are held at the state's levels (a level, or a level with preparatory events). t0 lies
PREP_GAP_NS after the last preparatory event of the bench (common.first_measured), and at every event the cell
must have settled (common.check_settled: state nodes and the outputs `driven` names at the levels of that
instant).
rise_capacitance = |Q_rise|/VDD and fall_capacitance = |Q_fall|/VDD, each the largest over the states measured
for the pin; capacitance = their mean. Outputs carry the smallest grid load.
"""
from char.arcs.common import (PINCAP_MAX_STEP_PS, PREP_SLEW_NS, TRAN_STEP_PS, WINDOW_NS, Job, check_settled, describe,
                              first_measured,
                              level_at, prep_times, ramp)
from char.bench import Bench
from char.run import CharError


def build(sp, corner, cell, net, states, driven=None):
    """states: list of (pin, held, first): held {other input: level or (initial, events)}; the pin starts at
    level first. driven(levels) -> the outputs the cell drives at those input levels (default: every output)."""
    ch = sp["characterisation"]
    slew = ch["input_slews_ns"][len(ch["input_slews_ns"]) // 2]
    load = ch["loads_pf"][0]
    b = Bench(sp, corner, cell, net, f"{cell} pin capacitance {corner}")
    t0 = first_measured([h for _, h, _ in states])
    t1, t2 = t0 + WINDOW_NS, t0 + 2 * WINDOW_NS
    prep = ramp(sp, PREP_SLEW_NS)
    driven = driven or (lambda lv: b.outputs)
    for o in b.outputs:
        b.load(o, load)
    for n, (pin, held, first) in enumerate(states):
        for p, v in held.items():
            b.drive(p, v, prep)
        toggle = (first, [(t0, 1 - first), (t1, first)])
        b.drive(pin, toggle, ramp(sp, slew))
        b.tran(t2, TRAN_STEP_PS, PINCAP_MAX_STEP_PS)
        for m, t in enumerate(prep_times(held) + [t0, t1, t2]):
            lv = {p: level_at(v, t) for p, v in held.items()}
            lv[pin] = level_at(toggle, t)
            b.settle(f"s{n}_{m}", t, driven(lv))
        qa, qb = ("qr", "qf") if first == 0 else ("qf", "qr")
        b.integ(f"{qa}_{n}", f"i(v{pin.lower()})", t0, t1)
        b.integ(f"{qb}_{n}", f"i(v{pin.lower()})", t1, t2)
        b.end_point()
    deck = b.deck()

    def post(r):
        check_settled(b, r)
        res = {}
        for n, (pin, held, first) in enumerate(states):
            cr = abs(r[f"qr_{n}"]) / b.vdd * 1e12
            cf = abs(r[f"qf_{n}"]) / b.vdd * 1e12
            if cr <= 0 or cf <= 0:
                raise CharError(f"pin {pin}: zero input charge")
            e = res.setdefault(pin, {"rise_capacitance": 0.0, "fall_capacitance": 0.0, "states": []})
            e["rise_capacitance"] = max(e["rise_capacitance"], cr)
            e["fall_capacitance"] = max(e["fall_capacitance"], cf)
            e["states"].append({"held": describe(held), "first": first, "rise": cr, "fall": cf})
        for e in res.values():
            e["capacitance"] = (e["rise_capacitance"] + e["fall_capacitance"]) / 2
        return {"kind": "pin_capacitance", "slew_ns": slew, "pins": res}

    return Job(name="pin_capacitance", deck=deck, keys=b.keys, post=post)
