"""State-dependent leakage: current of VPWR and VPB together, per state, with gmin = spec
characterisation.gmin_leakage and the leakage tolerances (netlist.OPTIONS_LEAK, gear integration).

Each state is one transient point. The inputs first write the state (events common.PREP_GAP_NS apart; for a
latch: GATE high with D at the value to store, then GATE low, then D to its final level); at each event the
cell must have settled from the one before (common.check_settled: state nodes at their rails, and the outputs
`driven` names at that instant's levels), so that D's last change cannot reach a latch that is still
closing. Then the transient runs on with
growing time steps to T_END_S so that every internal node settles; the current is averaged over
[T_END_S/4, T_END_S/2] and over [T_END_S/2, 0.9*T_END_S]; the two must agree within SETTLE_REL (or SETTLE_ABS),
else the run fails, and the second is the figure. Power = |I| * VDD (nW);
a current below SETTLE_ABS (the simulator's abstol floor) is recorded in the JSON and its power written as 0.
"""
from char.arcs.common import PREP_GAP_NS, PREP_SLEW_NS, Job, check_settled, level_at, ramp
from char.bench import Bench
from char.run import CharError

T_END_S = 16.0         # at ss (-40 C) the stack nodes settle over seconds: the buffer's two states gave 0.814 and
                       # 0.577 pW with a 1 s run, 0.791 and 0.5485 pW with 4 s and 0.7968 and 0.5485 pW with 16 s
                       # (the weak latch's 12 states moved by 0.5% to 1% from 1 s to 16 s), and the independent
                       # bench's settle check failed the strong latch's states after a 1 s hold
SETTLE_REL = 0.02
SETTLE_ABS = 1e-16


def build(sp, corner, cell, net, states, driven=None):
    """states: list of (when, {pin: [(t_ns, level), ...] events}, {pin: initial level}).
    driven(levels) -> the outputs the cell drives at those input levels (default: every output)."""
    b = Bench(sp, corner, cell, net, f"{cell} leakage {corner}", leakage=True)
    prep = ramp(sp, PREP_SLEW_NS)
    for o in b.outputs:
        b.load(o, sp["characterisation"]["loads_pf"][0])
    driven = driven or (lambda lv: b.outputs)
    settles = 0
    for n, (when, events, init) in enumerate(states):
        for p in b.inputs:
            b.drive(p, (init[p], events.get(p, [])), prep)
        b.tran_raw(f"tran {T_END_S / 100:.6g} {T_END_S:.6g} 0 {T_END_S / 100:.6g}")
        times = sorted({t for ev in events.values() for t, _ in ev})
        for m, t in enumerate(times + ([times[-1] + PREP_GAP_NS] if times else [])):
            lv = {p: level_at((init[p], events.get(p, [])), t) for p in b.inputs}
            b.settle(f"s{n}_{m}", t, driven(lv))
            settles += 1
        # averages over two spans; the last time point is left out (its short closing step gives a noisy current)
        b.meas(f"i1_{n}", f"avg i(vp0) from={T_END_S / 4:.6g} to={T_END_S / 2:.6g}")
        b.meas(f"i2_{n}", f"avg i(vp0) from={T_END_S / 2:.6g} to={0.9 * T_END_S:.6g}")
        b.end_point()
    deck = b.deck()

    def post(r):
        if settles:
            check_settled(b, r)
        out = []
        for n, (when, events, init) in enumerate(states):
            i1, i2 = r[f"i1_{n}"], r[f"i2_{n}"]
            if abs(i1 - i2) > max(SETTLE_REL * abs(i2), SETTLE_ABS):
                raise CharError(f"leakage state {when}: supply current not settled ({i1:.4g} A, {i2:.4g} A)")
            if i2 > SETTLE_ABS:
                raise CharError(f"leakage state {when}: supply current {i2:.4g} A flows into the supply")
            if abs(i2) < SETTLE_ABS:
                # below the floor of the simulator's tolerances (abstol 1e-16 A): recorded, written as zero
                out.append({"when": when, "current_a": -i2, "power_nw": 0.0, "below_floor": True})
            else:
                out.append({"when": when, "current_a": -i2, "power_nw": -i2 * b.vdd * 1e9})
        return {"kind": "leakage", "states": out}

    return Job(name="leakage", deck=deck, keys=b.keys, post=post)
