"""Internal power.

Output arcs: the energy of an output edge (supply energy of VPWR+VPB over the edge's window, less C_load*VDD^2
on a rising output, which is switching energy) is measured by the arc's own bench (common.edge_result) and
written as the arc's internal_power (rise_power/fall_power tables, pJ).

Input pins (this module): energy drawn from VPWR+VPB when one input toggles and the output does not cross
VDD/2, per input slew of the grid (rise_power for the input's rise, fall_power for its fall), averaged over the
states given for the pin; written as the pin's internal_power with the stated `when`. The first toggle lies
PREP_GAP_NS after the last preparatory event of the bench (common.first_measured), and at every event the cell
must have settled (common.check_settled: state nodes and the outputs `driven` names at that instant's levels).
"""
from char.arcs.common import (PREP_SLEW_NS, TRAN_STEP_PS, WINDOW_NS, Job, check_settled, describe, first_measured,
                              level_at, prep_times, ramp)
from char.bench import Bench
from char.run import CharError


def build_inputs(sp, corner, cell, net, groups, driven=None):
    """groups: list of (pin, when, [(held, first), ...]); held gives the other inputs (level or (initial,
    events)); the pin starts at level first, toggles at t0 (common.first_measured) and returns one window later.
    driven(levels) -> the outputs the cell drives at those input levels (default: every output)."""
    ch = sp["characterisation"]
    slews, load = ch["input_slews_ns"], ch["loads_pf"][0]
    b = Bench(sp, corner, cell, net, f"{cell} input internal power {corner}")
    t0 = first_measured([h for _, _, sts in groups for h, _ in sts])
    t1, t2 = t0 + WINDOW_NS, t0 + 2 * WINDOW_NS
    prep = ramp(sp, PREP_SLEW_NS)
    driven = driven or (lambda lv: b.outputs)
    for o in b.outputs:
        b.load(o, load)
    for g, (pin, when, states) in enumerate(groups):
        for s_i, (held, first) in enumerate(states):
            for i, s in enumerate(slews):
                k = f"{g}_{s_i}_{i}"
                for p, v in held.items():
                    b.drive(p, v, prep)
                toggle = (first, [(t0, 1 - first), (t1, first)])
                b.drive(pin, toggle, ramp(sp, s))
                b.tran(t2, TRAN_STEP_PS)
                for m, t in enumerate(prep_times(held) + [t0, t1, t2]):
                    lv = {p: level_at(v, t) for p, v in held.items()}
                    lv[pin] = level_at(toggle, t)
                    b.settle(f"s{k}_{m}", t, driven(lv))
                for o in b.outputs:
                    for n, t in enumerate((t0, t1, t2)):
                        b.find(f"o{n}_{o}_{k}", b.v(o), t)
                b.integ(f"e1_{k}", "i(vp0)", t0, t1)
                b.integ(f"e2_{k}", "i(vp0)", t1, t2)
                b.end_point()
    deck = b.deck()

    def post(r):
        check_settled(b, r)
        res = {}
        for g, (pin, when, states) in enumerate(groups):
            rise = [0.0] * len(slews)
            fall = [0.0] * len(slews)
            for s_i, (held, first) in enumerate(states):
                for i in range(len(slews)):
                    k = f"{g}_{s_i}_{i}"
                    for o in b.outputs:
                        v = [r[f"o{n}_{o}_{k}"] for n in range(3)]
                        if len({x > b.vdd / 2 for x in v}) != 1:
                            raise CharError(f"input power {pin} state {describe(held)}: output {o} switched "
                                            f"({v}); the state must leave the output unswitched")
                    e1 = -r[f"e1_{k}"] * b.vdd * 1e12
                    e2 = -r[f"e2_{k}"] * b.vdd * 1e12
                    er, ef = (e1, e2) if first == 0 else (e2, e1)
                    rise[i] += er / len(states)
                    fall[i] += ef / len(states)
            res[pin] = {"when": when, "index_1": slews, "rise_power": rise, "fall_power": fall,
                        "states": [describe(h) for h, _ in states]}
        return {"kind": "input_power", "pins": res}

    return Job(name="input_power", deck=deck, keys=b.keys, post=post)
