"""Shared pieces of the arc benches: timing plan, the edge measurement (input 50% to output 50% delay, output
20%-80% transition, supply energy over the edge's window), the settled-output and settled-state checks."""
import math
from dataclasses import dataclass, field

from char import stim
from char.run import CharError

# Timing plan (ns). A transient starts from the operating point of its initial input levels (settled by
# definition). Every later event, preparatory or measured, starts only when the cell has settled from the one
# before: preparatory events are PREP_GAP_NS apart, a measured edge gets a window of WINDOW_NS before the next
# event. These spans are not trusted by themselves: at each event instant every state node of the cell (each node
# that drives a transistor gate; Bench.state_nodes) and each output the cell drives there must lie within
# SETTLE_NODE_FRAC of VDD of a rail (its final value in a static CMOS cell), else the run fails
# (check_settled). A corner at which a span is too short therefore fails instead of measuring an unsettled cell.
T_FIRST = 2.0              # first event after the operating point
WINDOW_NS = 25.0           # longest span after a measured edge (its output must also end within SETTLE_FRAC of
                           # its rail); window_ns() gives each point's span
WINDOW_MIN_NS = 3.0        # window_ns(): the span of a point with no load and a step input ...
WINDOW_NS_PER_PF = 550.0   # ... plus the input ramp, plus this much per pF of load (the weak latch at ss: 20%-80%
                           # transition about 160 ns/pF, so 1% of VDD is reached about 4.5 time constants, near
                           # 520 ns/pF, after the output's 50% point)
WINDOW_NS_PER_PF_PAST_GRID = 80.0  # loads past the last point of the library's grid (characterisation.loads_pf),
                           # which only a cell with its own load index reaches (cell_loads_pf: the strong latch, up
                           # to 0.5 pF): every measured edge's span grows by this much per pF past that point
                           # (window_ns, past_grid_ns). The strong latch at ss into 0.5 pF was still 3% of VDD from
                           # its rail 25 ns after its edge, and within 1% at 0.2 pF
PREP_GAP_NS = 10.0         # span after a preparatory event
OPENER_PREP_NS = 5.0       # span after each of the two preparatory events of an opener point (common.opener_point)
ENABLE_PREP_NS = 15.0      # the same for the three-state enable (opener TE), whose edge also takes a full WINDOW_NS:
                           # its internal energy depends on how long ago the output was turned off and the latch
                           # took D (the output stack's floating nodes still settle) and its supply current keeps
                           # a tail of about 1 nA for tens of ns after the edge. At tt, 0.05 ns and 2 fF: 3.36 fJ
                           # with 5 ns gaps and window_ns, 3.45 fJ with these, 3.49 fJ in a run of the
                           # independent bench with a 10 ps step.
DISABLE_WINDOW_NS = 8.0    # span after TE's fall of a three_state_disable point (arcs/tristate.py)
SETTLE_FRAC = 0.02
SETTLE_NODE_FRAC = 0.01    # state nodes and driven outputs at an event: within 1% of VDD of a rail
PREP_SLEW_NS = 0.05        # 20%-80% slew of preparatory (unmeasured) input events
TRAN_STEP_PS = 10          # transient print step
TRAN_MAX_STEP_PS = 200     # largest internal step of the characterisation transients (with the trtol and chgtol of
                           # char.netlist.OPTIONS_TRAN; the step study, reports/char_step.md, holds every value against
                           # runs with a 5 ps step limit) ...
ENABLE_MAX_STEP_PS = 40    # ... but of the three-state enable bench: its internal energy integrates a supply current
                           # with a long tail over WINDOW_NS, which at 200 ps (and at 100 ps) came out up to 3.8%
                           # (2.4%) below the 5 ps runs, at 40 ps within 0.8% (reports/char_step.md)
PINCAP_MAX_STEP_PS = 100   # ... and of the pin-capacitance bench (one value 1.0% off at 200 ps, within 0.07% at 100 ps)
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


def window_ns(sp, slew_ns, load_pf):
    """Span after a measured edge of input slew slew_ns into load_pf: WINDOW_MIN_NS + the input's full ramp +
    WINDOW_NS_PER_PF * load, rounded up to a multiple of 0.5 ns, at most WINDOW_NS. The span is not trusted by
    itself: the output must end within SETTLE_FRAC of its rail and every state node and driven output within
    SETTLE_NODE_FRAC of a rail at the next event (check_settled), else the run fails. The internal energy is
    integrated over the span: against the 25 ns span of every point before, the latch's D->Z internal energy
    at the smallest load came out up to 0.8% lower (the supply current's tail after the span), inside the
    re-simulation band of 5%."""
    w = WINDOW_MIN_NS + ramp(sp, slew_ns) + WINDOW_NS_PER_PF * load_pf
    # on a 0.5 ns grid: event times print exactly
    return min(WINDOW_NS, math.ceil(2 * w) / 2) + past_grid_ns(sp, load_pf)


def past_grid_ns(sp, load_pf):
    """Extra span of a measured edge into a load past the library grid's last point (WINDOW_NS_PER_PF_PAST_GRID
    per pF past it, on a 0.5 ns grid); 0 for every load of the library grid. The library grid is
    characterisation.library_loads_pf when the spec was made for one cell (signoff.common.spec_for_cell), else
    characterisation.loads_pf."""
    ch = sp["characterisation"]
    top = max(float(v) for v in (ch.get("library_loads_pf") or ch["loads_pf"]))
    return math.ceil(2 * WINDOW_NS_PER_PF_PAST_GRID * max(0.0, float(load_pf) - top)) / 2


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
    falls (prep slew), OPENER_PREP_NS later D changes, OPENER_PREP_NS later opener rises with slew_ns and the
    output edge is measured over one window (window_ns); for the TE opener (three_state_enable) ENABLE_PREP_NS
    and WINDOW_NS (plus past_grid_ns) instead. Before each of these three events the cell must have settled (b.settle;
    Z counts as driven while TE is high). `const`: {pin: level} of the inputs held.
    Returns [(edge tag, out_edge)] and appends the old-level checks to b.checks."""
    sp = b.sp
    prep = ramp(sp, PREP_SLEW_NS)
    out = prof["out"]
    drives_when_closed = opener != prof["te"]     # GATE closed: Z still driven; TE low: Z floats
    enable = opener == prof["te"]
    prep_ns = ENABLE_PREP_NS if enable else OPENER_PREP_NS
    edges, d_ev, pts = [], [], [(0.0, b.vdd)]
    t = T_FIRST
    d_level = 0
    spans = []
    for out_edge in ("rise", "fall"):
        d_level = 1 - d_level
        t_d = t + prep_ns
        t_open = t_d + prep_ns
        d_ev.append((t_d, d_level))
        pts += [(t, b.vdd), (t + prep, 0.0), (t_open, 0.0), (t_open + ramp(sp, slew_ns), b.vdd)]
        win = WINDOW_NS + past_grid_ns(sp, load_pf) if enable else window_ns(sp, slew_ns, load_pf)
        spans.append((out_edge, t, t_d, t_open, t_open + win))
        t = t_open + win
    for p, v in const.items():
        b.drive(p, v, prep)
    b.pwl(opener, pts)
    b.drive(prof["data"], (0, d_ev), prep)
    b.load(out, load_pf)
    b.tran(t, TRAN_STEP_PS, ENABLE_MAX_STEP_PS if enable else TRAN_MAX_STEP_PS)
    for out_edge, t_close, t_d, ts, te in spans:
        et = f"{tag}{out_edge[0]}"
        b.settle(f"{et}c", t_close, [out])
        b.settle(f"{et}d", t_d, [out] if drives_when_closed else [])
        b.settle(f"{et}o", ts, [out] if drives_when_closed else [])
        b.find(f"{et}_vpre", b.v(out), ts)
        edge_meas(b, et, opener, "rise", out, out_edge, ts, te)
        b.checks.append((f"{et}_vpre", out_edge))
        edges.append((et, out_edge))
    b.settle(f"{tag}end", t, [out])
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


def check_settled(b, r, frac=SETTLE_NODE_FRAC):
    """Every settle measurement of the bench (Bench.settle) within frac*VDD of 0 or of VDD; else CharError
    naming the node, the instant and its voltage."""
    if not b.settles:
        raise CharError("no settle measurement in this bench")
    bad = []
    for key, expr, t_ns, tag in b.settles:
        v = r[key]
        if min(abs(v), abs(v - b.vdd)) > frac * b.vdd:
            bad.append(f"{expr} at {v:.4g} V at {t_ns:g} ns ({tag})")
    if bad:
        raise CharError(f"cell not settled before an event (state node or driven output not within "
                        f"{frac:.0%} of VDD of a rail): {'; '.join(bad[:4])}{' ...' if len(bad) > 4 else ''} "
                        f"({len(bad)} in all)")


def level_at(how, t_ns):
    """Level (0/1) at t_ns of a held input: a level, or (initial level, [(t_ns, level), ...]) whose changes
    start at their times (a change starting exactly at t_ns has not moved the level yet)."""
    if not isinstance(how, (tuple, list)):
        return how
    lv = how[0]
    for t, v in sorted(how[1]):
        if t < t_ns:
            lv = v
    return lv


def first_measured(helds):
    """First measured event of a bench whose points hold inputs with preparatory events (held dicts as in
    level_at): PREP_GAP_NS after the last of them, and not before T_FIRST."""
    last = [t for h in helds for how in h.values() if isinstance(how, (tuple, list)) for t, _ in how[1]]
    return max([T_FIRST] + [t + PREP_GAP_NS for t in last])


def prep_times(held):
    """The instants of the preparatory events of one point (held dict as in level_at)."""
    return sorted({t for how in held.values() if isinstance(how, (tuple, list)) for t, _ in how[1]})


def describe(held):
    """A JSON-friendly description of held input levels (a level, or initial level and events)."""
    out = {}
    for p, v in sorted(held.items()):
        out[p] = v if not isinstance(v, (tuple, list)) else {"initial": v[0], "events_ns": [list(e) for e in v[1]]}
    return out


def opener_job(sp, corner, prof, net, opener, held, timing_type, timing_sense, title, name):
    """Job of an arc opened by an edge of `opener` (GATE rising for rising_edge, TE rising for
    three_state_enable) over the grid of input slews and loads, with the pins in `held` held: one
    opener_point per grid point, both output edges measured (delay, transition, energy)."""
    from char.bench import Bench
    ch = sp["characterisation"]
    slews, loads = ch["input_slews_ns"], ch["loads_pf"]
    b = Bench(sp, corner, prof["cell"], net, f"{prof['cell']} {opener}->{prof['out']} {title}{corner}")
    for i, s in enumerate(slews):
        for j, c in enumerate(loads):
            opener_point(b, f"p{i}{j}", prof, opener, s, c, held)
    deck = b.deck()

    def post(r):
        check_settled(b, r)
        check_pre(b, r)
        tab = grid_tables(len(slews), len(loads))
        for i in range(len(slews)):
            for j, c in enumerate(loads):
                for oe in ("rise", "fall"):
                    e = edge_result(b.vdd, r, f"p{i}{j}{oe[0]}", oe, load_pf=c)
                    tab[f"cell_{oe}"][i][j] = e["delay"]
                    tab[f"{oe}_transition"][i][j] = e["transition"]
                    tab[f"{oe}_energy"][i][j] = e["energy"]
        return {"kind": "timing", "pin": prof["out"], "related_pin": opener, "timing_type": timing_type,
                "timing_sense": timing_sense, "held": held, "index_1": slews, "index_2": loads, **tab}

    return Job(name=name, deck=deck, keys=b.keys, post=post)
