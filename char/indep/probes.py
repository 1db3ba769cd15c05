"""Probe kinds of the re-simulation gate: what each one drives, and how its figures are measured.

Every probe starts from an input vector whose power-up state is known (latches transparent, outputs driven),
walks to the wanted state by single-pin changes GAP_NS apart (ramps of PREP_SLEW_NS), and then makes its
measured event(s). Before the measured event the output must sit where the cell's logic (as the Liberty
states it) says it is; after it, it must end where the logic says. Any mismatch is a failure of the probe.

Kinds:
- edge: one input edge with a table slew, one output edge into a table load: delay (input 50% to output
  50%), transition (20%-80%), internal energy = supply energy (VPWR + VPB) from the edge to the end of the
  run, less C_load*VDD^2 when the output rises (that part is the load's switching energy).
- disable: the output is held at VDD/2 by a source; the enable falls (or rises, per the timing_sense) and
  the figure is the time from the input's 50% point to the last time the current the cell drives into the
  output falls through DISABLE_FRAC of its enabled value; the transition is the time from the last crossing
  of (1 - DISABLE_FRAC) to the last crossing of DISABLE_FRAC of that current.
- toggle: one input rises at T1 and falls TOGGLE_NS later (the middle table slew): charge drawn from its own
  source per edge (pin capacitance = |Q| / VDD, the greatest over every consistent state of the other inputs
  and the latches) and supply energy per edge (input internal power, the mean over the quiet states: those in
  which the toggle changes no latch and no output level; a 3-state output that turns off keeps its level).
- constraint: a data edge placed x before (setup) or after (hold) the enable's closing edge; pass when,
  CHECK_NS after the enable's 50% point, the output lies beyond the spec's swing fraction towards the value
  that must be captured (setup) or kept (hold).
- leak: the state is written, then held LEAK_END_NS; supply current at the end, settled (see measure).
"""
from __future__ import annotations

from dataclasses import dataclass

from char.indep import measure, spice
from char.indep.bench import Probe
from char.indep.logic import CellLogic, LogicError

GAP_NS = 15.0
PREP_SLEW_NS = 0.05
AFTER_NS = 40.0
TOGGLE_NS = 15.0
CHECK_NS = 5.0
DISABLE_FRAC = 0.1
DISABLE_TMAX_NS = 0.002    # largest time step of the disable runs (their figure is read off a current)
DISABLE_AFTER_NS = 5.0
LEAK_END_NS = 32.0e9       # 32 s: at ss (-40 C) the stack nodes of the strong latch had not settled within 1 %
                           # between half of a 1 s hold and its end (7.797e-13 A against 7.607e-13 A); with a 16 s
                           # hold the weak latch's 12 states still moved by 0.8% to 2.4% between 8 s and 16 s (a
                           # re-extraction that only reordered the netlist's elements then failed the 1% / 10 fA
                           # check), with 32 s by at most 0.22% (the same deck at 16, 32 and 64 s, 2026-12-18)
LEAK_OPTIONS = "method=gear gmin={gmin:g} abstol=1e-16 reltol=1e-4 vntol=1e-9"   # ngspice options of a leakage
                           # run (the datasheet's too), gmin the spec's characterisation.gmin_leakage
PRE_TOL = 0.05             # driven output before an edge: within 5% of VDD of its rail
FLOAT_TOL = 0.15           # floating (3-state) output before an enable: within 15% of VDD of its level
END_TOL = 0.05


class ProbeError(RuntimeError):
    pass


@dataclass
class Ctx:
    logic: CellLogic
    cell: str
    ports: list
    vdd: float
    lo: float          # slew thresholds (fractions)
    hi: float
    thr: float         # delay threshold (fraction)
    swing: float

    def ramp(self, slew_ns: float) -> float:
        return slew_ns / (self.hi - self.lo)


def _lvl(s: str) -> int:
    return 1 if s.endswith("1") else 0


def plan(logic: CellLogic, goal, what: str):
    try:
        return logic.path(goal)
    except LogicError:
        raise ProbeError(f"{what}: no input sequence reaches the needed state (by the Liberty's own function, "
                         f"latch and three_state)")


def _probe(ctx: Ctx, name: str, start_state, moves, t_first: float, extra_events, loads, **kw) -> Probe:
    ins = dict(zip(ctx.logic.inputs, [int(b) for b in start_state[0]]))
    ev = []
    n = len(moves)
    for k, (pin, val) in enumerate(moves):
        ev.append((t_first - (n - k) * GAP_NS, pin, int(val), ctx.ramp(PREP_SLEW_NS)))
    ev += extra_events
    return Probe(name, ctx.cell, ctx.ports, ins, ev, dict(loads), **kw)


def moves_len(p) -> int:
    return len(p[1])


def first_time(path) -> float:
    """Time of the first measured event after a path's set-up moves (the first move at 1 ns)."""
    return 1.0 + GAP_NS * moves_len(path)


# ------------------------------------------------------------------------------------------ edge / disable
def edge_goal(ctx: Ctx, out: str, rel: str, in_rise: bool, out_rise: bool, kind: str, when_fn):
    """Goal for a state from which rel's edge (in_rise) gives out's edge of the arc kind."""
    lg = ctx.logic
    k = lg.inputs.index(rel)

    def goal(s):
        if s[0][k] == in_rise:
            return False
        if when_fn is not None and not when_fn(lg.env(s[0], s[1])):
            return False
        pre = lg.level(s, out)
        post = lg.level(lg.step(s, rel, in_rise), out)
        if kind == "enable":
            return pre == ("Z0" if out_rise else "Z1") and post == ("1" if out_rise else "0")
        if kind == "disable":
            return pre == ("0" if out_rise else "1") and post.startswith("Z")
        return pre == ("0" if out_rise else "1") and post == ("1" if out_rise else "0")
    return goal


def edge_probe(ctx: Ctx, name, out, rel, in_rise, out_rise, kind, when_fn, slew, load, t_edge, path):
    start, moves = path
    r = ctx.ramp(slew)
    ev = [(t_edge, rel, int(in_rise), r)]
    if kind == "disable":
        p = _probe(ctx, name, start, moves, t_edge, ev, {}, holds={out: 0.5})
    else:
        p = _probe(ctx, name, start, moves, t_edge, ev, {out: load})
    p.info = {"kind": kind, "out": out, "rel": rel, "in_rise": in_rise, "out_rise": out_rise, "slew": slew,
              "load": load, "t_edge": t_edge, "ramp": r}
    return p


def measure_edge(ctx: Ctx, raw, p: Probe, t_end: float) -> dict:
    i = p.info
    v = ctx.vdd
    pre = measure.level(raw, p, i["out"], i["t_edge"] - 0.01)
    want0 = 0.0 if i["out_rise"] else v
    tol = FLOAT_TOL if i["kind"] == "enable" else PRE_TOL
    if abs(pre - want0) > tol * v:
        raise ProbeError(f"{p.name}: {i['out']} at {pre:.3f} V before the edge, the Liberty's logic says "
                         f"{want0:.2f} V")
    end = measure.level(raw, p, i["out"], t_end)
    want1 = v if i["out_rise"] else 0.0
    if abs(end - want1) > END_TOL * v:
        raise ProbeError(f"{p.name}: {i['out']} ends at {end:.3f} V, the Liberty's logic says {want1:.2f} V")
    d = measure.delay(raw, p, i["t_edge"], i["ramp"], i["in_rise"], i["out"], i["out_rise"], v, ctx.thr)
    tr = measure.transition(raw, p, i["t_edge"], i["out"], i["out_rise"], v, ctx.lo, ctx.hi)
    q = measure.supply_charge(raw, p, i["t_edge"] - 0.001, t_end)
    e_pj = q * v * 1e12
    if i["out_rise"]:
        e_pj -= i["load"] * v * v
    return {"delay": d, "transition": tr, "energy": e_pj, "switching_pj": i["load"] * v * v}


def measure_disable(ctx: Ctx, raw, p: Probe, t_end: float) -> dict:
    i = p.info
    t = raw.time
    cur = raw[f"i(vh_{p.name}_{i['out'].lower()})"]
    i_on = spice.value_at(t, cur, (i["t_edge"] - 0.01) * measure.NS)
    i_on2 = spice.value_at(t, cur, (i["t_edge"] - 1.0) * measure.NS)
    if abs(i_on) < 1e-9 or abs(i_on - i_on2) > 0.02 * abs(i_on):
        raise ProbeError(f"{p.name}: output current before the disable edge not steady or too small "
                         f"({i_on2:.3g} A, {i_on:.3g} A)")
    mag = [abs(x) for x in cur]
    if mag[-1] > DISABLE_FRAC * abs(i_on):
        raise ProbeError(f"{p.name}: output current still {mag[-1]:.3g} A at the end (enabled {i_on:.3g} A)")
    t0 = i["t_edge"] * measure.NS
    t10 = last_fall_through(t, mag, DISABLE_FRAC * abs(i_on), t0)
    t90 = last_fall_through(t, mag, (1.0 - DISABLE_FRAC) * abs(i_on), t0)
    if t10 is None or t90 is None:
        raise ProbeError(f"{p.name}: output current never falls through {DISABLE_FRAC:.0%} / "
                         f"{1 - DISABLE_FRAC:.0%} of its enabled value")
    t10, t90 = t10 / measure.NS, t90 / measure.NS
    t_in = measure.input_cross(i["t_edge"], i["ramp"], i["in_rise"], ctx.thr)
    return {"delay": t10 - t_in, "transition": t10 - t90, "i_on": i_on}


def last_fall_through(t: list, y: list, level: float, t0: float):
    """The last time after t0 at which y falls through level (from >= level to < level), interpolated;
    None when it never does."""
    for k in range(len(t) - 1, 0, -1):
        if t[k - 1] < t0:
            break
        if y[k - 1] >= level > y[k]:
            return t[k - 1] + (t[k] - t[k - 1]) * (y[k - 1] - level) / (y[k - 1] - y[k])
    return None


# ------------------------------------------------------------------------------------------ toggle
def _known_outs(lg: CellLogic, ins, lat):
    """Settled outputs; a 3-state output that is off holds the level it would drive (the last read of the
    same bit left its load there)."""
    _, outs = lg.settle(ins, lat, None)
    e = lg.env(ins, lat)
    fixed = []
    for pin, o in zip(lg.out_names, outs):
        fixed.append("Z" + ("1" if lg.outputs[pin][0](e) else "0") if o == "Z?" else o)
    return tuple(fixed)


def toggle_states(ctx: Ctx, pin: str, when_fn, quiet: bool):
    """States with pin at 0 (every consistent input/latch combination) from which the pin's rise, and its
    fall back, are measured. quiet: only those in which the toggle leaves every latch and every output's
    level unchanged."""
    lg = ctx.logic
    k = lg.inputs.index(pin)
    seen = []
    import itertools
    for ins in itertools.product([False, True], repeat=len(lg.inputs)):
        if ins[k]:
            continue
        for lat in itertools.product([False, True], repeat=len(lg.latches)):
            lat2, _ = lg.settle(ins, lat, None)
            if lat2 != tuple(lat):
                continue
            s = (tuple(ins), tuple(lat), _known_outs(lg, ins, lat))
            s1 = lg.step(s, pin, True)
            if when_fn is not None:
                if not when_fn(lg.env(ins, lat)) or not when_fn(lg.env(s1[0], s1[1])):
                    continue
            if quiet:
                s2 = lg.step(s1, pin, False)
                # quiet: no latch changes and every output keeps its level (a 3-state output that turns
                # off keeps its level on its load)
                if s1[1] != s[1] or s2[1] != s[1] or [o[-1] for o in s1[2]] != [o[-1] for o in s[2]]:
                    continue
            seen.append(s)
    return seen


def toggle_goal(ctx: Ctx, state):
    def goal(s):
        return s == state
    return goal


def cap_figures(results: list[dict]) -> dict:
    """Pin capacitance from toggle results over states (pF): rise/fall_capacitance = the greatest over the
    states of |Q|/VDD per edge, capacitance = their mean; 'least' = the least of either edge over the states."""
    if not results:
        raise ProbeError("no toggle results")
    rise = max(r["cap_rise"] for r in results)
    fall = max(r["cap_fall"] for r in results)
    least = min(min(r["cap_rise"], r["cap_fall"]) for r in results)
    return {"rise_capacitance": rise, "fall_capacitance": fall, "capacitance": (rise + fall) / 2, "least": least}


def boundary(xs: list, passes: list) -> int:
    """Index of the least passing separation of a sweep (xs increasing) that fails below it and passes from
    it on; ProbeError when the sweep does not look like that."""
    if len(xs) != len(passes) or len(xs) < 2 or any(b <= a for a, b in zip(xs, xs[1:])):
        raise ProbeError("sweep separations not increasing")
    if passes[0] or not passes[-1]:
        raise ProbeError(f"sweep {xs[0]:.4g}..{xs[-1]:.4g} ns does not hold the boundary "
                         f"({'passes' if passes[0] else 'fails'} at the low end, "
                         f"{'passes' if passes[-1] else 'fails'} at the high end)")
    k = passes.index(True)
    if not all(passes[k:]):
        raise ProbeError("pass/fail not monotone in the separation: "
                         + "".join("P" if r else "f" for r in passes))
    return k


def toggle_probe(ctx: Ctx, name, pin, slew, loads, t1, path):
    start, moves = path
    r = ctx.ramp(slew)
    ev = [(t1, pin, 1, r), (t1 + TOGGLE_NS, pin, 0, r)]
    p = _probe(ctx, name, start, moves, t1, ev, loads, save_inputs=(pin,))
    p.info = {"kind": "toggle", "pin": pin, "slew": slew, "t1": t1, "ramp": r}
    return p


def measure_toggle(ctx: Ctx, raw, p: Probe) -> dict:
    i = p.info
    t1, t2 = i["t1"], i["t1"] + TOGGLE_NS
    q_r = measure.input_charge(raw, p, i["pin"], t1 - 0.001, t2 - 0.001)
    q_f = measure.input_charge(raw, p, i["pin"], t2 - 0.001, t2 + TOGGLE_NS - 0.001)
    e_r = measure.supply_charge(raw, p, t1 - 0.001, t2 - 0.001) * ctx.vdd * 1e12
    e_f = measure.supply_charge(raw, p, t2 - 0.001, t2 + TOGGLE_NS - 0.001) * ctx.vdd * 1e12
    return {"cap_rise": abs(q_r) / ctx.vdd * 1e12, "cap_fall": abs(q_f) / ctx.vdd * 1e12,
            "energy_rise": e_r, "energy_fall": e_f}


# ------------------------------------------------------------------------------------------ constraint
def constraint_goal(ctx: Ctx, dpin: str, dold: bool, rel: str, rel_pre: bool, out: str, when_fn):
    lg = ctx.logic
    kd, kr = lg.inputs.index(dpin), lg.inputs.index(rel)

    def goal(s):
        if s[0][kd] != dold or s[0][kr] != rel_pre:
            return False
        if when_fn is not None and not when_fn(lg.env(s[0], s[1])):
            return False
        return not lg.level(s, out).startswith("Z")
    return goal


def constraint_outcomes(ctx: Ctx, s, dpin, dnew, rel, rel_post, out, check):
    """(level that passes, level that fails) of out for a setup or hold check from state s."""
    lg = ctx.logic
    d_first = lg.level(lg.step(lg.step(s, dpin, dnew), rel, rel_post), out)
    r_first = lg.level(lg.step(lg.step(s, rel, rel_post), dpin, dnew), out)
    good, bad = (d_first, r_first) if check == "setup" else (r_first, d_first)
    if good.startswith("Z") or bad.startswith("Z") or good == bad:
        raise ProbeError(f"{check} of {dpin} against {rel}: output {out} does not tell the outcomes apart "
                         f"({good} / {bad})")
    return good, bad


def constraint_probe(ctx: Ctx, name, dpin, dnew, rel, rel_post, check, x, d_slew, r_slew, t_r50, load, out,
                     good, path):
    start, moves = path
    rd, rr = ctx.ramp(d_slew), ctx.ramp(r_slew)
    t_d50 = t_r50 - x if check == "setup" else t_r50 + x
    ev = [(t_r50 - rr * 0.5, rel, int(rel_post), rr), (t_d50 - rd * 0.5, dpin, int(dnew), rd)]
    p = _probe(ctx, name, start, moves, min(e[0] for e in ev), ev, {out: load})
    p.info = {"kind": "constraint", "x": x, "t_check": t_r50 + CHECK_NS, "out": out, "good": good}
    return p


def constraint_pass(ctx: Ctx, raw, p: Probe) -> bool:
    i = p.info
    v = measure.level(raw, p, i["out"], i["t_check"])
    return v >= ctx.swing * ctx.vdd if i["good"] == "1" else v <= (1.0 - ctx.swing) * ctx.vdd


# ------------------------------------------------------------------------------------------ leakage
def leak_states(ctx: Ctx, when_fn):
    """Every consistent state (inputs, latches; a 3-state output that is off holds the level it would drive)
    for which when_fn is true."""
    lg = ctx.logic
    import itertools
    out = []
    for ins in itertools.product([False, True], repeat=len(lg.inputs)):
        for lat in itertools.product([False, True], repeat=len(lg.latches)):
            lat2, _ = lg.settle(ins, lat, None)
            if lat2 != tuple(lat):
                continue
            if when_fn is None or when_fn(lg.env(ins, lat)):
                out.append((tuple(ins), tuple(lat), _known_outs(lg, ins, lat)))
    return out


def leak_probe(ctx: Ctx, name, load_pins, load, path, t_first):
    start, moves = path
    p = _probe(ctx, name, start, moves, t_first, [], {o: load for o in load_pins})
    p.info = {"kind": "leak"}
    return p
