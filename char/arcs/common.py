"""Shared pieces of the arc benches: timing plan, the edge measurement (input 50% to output 50% delay, output
20%-80% transition, supply energy over the edge's window) and the settled-output checks."""
from dataclasses import dataclass, field

from char import stim
from char.run import CharError

# Timing plan (ns). Every measured edge gets a window of WINDOW_NS before the next event; the output must have
# settled (within SETTLE_FRAC of VDD of its rail) at the end of each window, else the run is a failure.
T_FIRST = 2.0              # first measured event; preparatory events come before it
WINDOW_NS = 25.0
SETUP_GAP = 1.0            # gap between preparatory events
SETTLE_FRAC = 0.02
PREP_SLEW_NS = 0.05        # 20%-80% slew of preparatory (unmeasured) input events
TRAN_STEP_PS = 10          # transient print step and largest internal step
DISABLE_CURRENT_FRAC = 0.1 # three_state_disable: output current down to this fraction of its enabled value


@dataclass
class Job:
    name: str
    deck: str
    keys: list
    post: object
    timeout: float = 900.0
    meta: dict = field(default_factory=dict)


def thresholds(sp):
    ch = sp["characterisation"]
    lo, hi = ch["slew_thresholds"]
    return ch["delay_threshold"], lo, hi


def ramp(sp, slew_ns):
    return stim.full_ramp(slew_ns, sp)


def edge_meas(b, tag, in_pin, in_edge, out_pin, out_edge, t0, t1, energy=True):
    """Measurements for one input edge starting at t0 (ns) whose output edge must finish before t1."""
    d, lo, hi = thresholds(b.sp)
    b.when(f"{tag}_ti", in_pin, d, in_edge, t0 - 0.001)
    b.when(f"{tag}_to", out_pin, d, out_edge, t0 - 0.001)
    first, second = (lo, hi) if out_edge == "rise" else (hi, lo)
    b.when(f"{tag}_ta", out_pin, first, out_edge, t0 - 0.001)
    b.when(f"{tag}_tb", out_pin, second, out_edge, t0 - 0.001)
    b.find(f"{tag}_vend", b.v(out_pin), t1)
    if energy:
        b.integ(f"{tag}_q", "i(vp0)", t0, t1)


def edge_result(vdd, r, tag, out_edge, load_pf=None):
    """Delay (ns), transition (ns), internal energy (pJ) of one measured edge; checks the output settled."""
    ti, to, ta, tb = (r[f"{tag}_{s}"] for s in ("ti", "to", "ta", "tb"))
    vend = r[f"{tag}_vend"]
    target = vdd if out_edge == "rise" else 0.0
    if abs(vend - target) > SETTLE_FRAC * vdd:
        raise CharError(f"{tag}: output at {vend:.4g} V at the end of its window, not settled at {target:.3g} V")
    out = {"delay": (to - ti) * 1e9, "transition": (tb - ta) * 1e9}
    if out["transition"] <= 0:
        raise CharError(f"{tag}: non-positive transition {out['transition']}")
    if f"{tag}_q" in r:
        e_supply = -r[f"{tag}_q"] * vdd * 1e12            # pJ drawn from VPWR+VPB over the window
        if out_edge == "rise" and load_pf is not None:
            e_supply -= load_pf * vdd * vdd                # energy that charges the load: switching, not internal
        out["energy"] = e_supply
    return out


def grid_tables(n1, n2):
    return {q: [[None] * n2 for _ in range(n1)] for q in
            ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_energy", "fall_energy")}


def opener_point(b, tag, prof, opener, slew_ns, load_pf, const):
    """One point for an arc whose output edge is caused by `opener` rising (GATE: rising_edge; TE:
    three_state_enable) while D already holds the new value. For each output edge (rise, then fall): opener
    falls (prep slew), D changes, the output must still sit at its old level, opener rises with slew_ns and the
    output edge is measured over one window. `const`: {pin: level} of the inputs held.
    Returns [(edge tag, out_edge)] and appends the old-level checks to b.checks."""
    sp = b.sp
    prep = ramp(sp, PREP_SLEW_NS)
    edges, d_ev, pts = [], [], [(0.0, b.vdd)]
    t = T_FIRST - 1.5 * SETUP_GAP
    d_level = 0
    spans = []
    for out_edge in ("rise", "fall"):
        d_level = 1 - d_level
        d_ev.append((t + SETUP_GAP, d_level))
        t_open = t + 2 * SETUP_GAP
        pts += [(t, b.vdd), (t + prep, 0.0), (t_open, 0.0), (t_open + ramp(sp, slew_ns), b.vdd)]
        spans.append((out_edge, t_open, t_open + WINDOW_NS))
        t = t_open + WINDOW_NS
    for p, v in const.items():
        b.drive(p, v, prep)
    b.pwl(opener, pts)
    b.drive(prof["data"], (0, d_ev), prep)
    b.load(prof["out"], load_pf)
    b.tran(t, TRAN_STEP_PS)
    for out_edge, ts, te in spans:
        et = f"{tag}{out_edge[0]}"
        b.find(f"{et}_vpre", b.v(prof["out"]), ts)
        edge_meas(b, et, opener, "rise", prof["out"], out_edge, ts, te)
        b.checks.append((f"{et}_vpre", out_edge))
        edges.append((et, out_edge))
    b.end_point()
    return edges


def check_pre(b, r, tol_frac=0.2):
    """Before the opener edge the output must not have moved more than tol_frac*VDD from its old level towards
    the new one (a closed latch or a disabled output; a floating output may be pushed past its rail by coupling)."""
    for key, out_edge in b.checks:
        v = r[key]
        bad = v > tol_frac * b.vdd if out_edge == "rise" else v < (1 - tol_frac) * b.vdd
        if bad:
            raise CharError(f"{key}: output at {v:.4g} V before the opening edge: it left its old level")


def describe(held):
    """A JSON-friendly description of held input levels (a level, or initial level and events)."""
    out = {}
    for p, v in sorted(held.items()):
        out[p] = v if not isinstance(v, (tuple, list)) else {"initial": v[0], "events_ns": [list(e) for e in v[1]]}
    return out
