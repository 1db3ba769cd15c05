"""Stimulus helpers shared by the benches: input ramps with a stated 20%-80% slew, measurement lines.
All levels are numbers (the corner's VDD), so control-block lines need no parameters."""


def full_ramp(slew_ns, sp):
    """Full 0-100% ramp time (ns) for a 20%-80% input slew (spec characterisation.slew_thresholds)."""
    lo, hi = sp["characterisation"]["slew_thresholds"]
    return slew_ns / (hi - lo)


def pwl(points):
    """points: list of (time_ns, volts) -> a PWL argument string."""
    return "pwl(" + " ".join(f"{t:.6g}n {v:.6g}" for t, v in points) + ")"


def steps_points(events, v0, ramp_ns, vdd):
    """(t_ns, volts) points from (t_ns, level 0/1) events starting at level v0; each change starts at t and
    lasts ramp_ns. Events at the present level are ignored."""
    lv = lambda b: vdd if b else 0.0
    pts = [(0.0, lv(v0))]
    cur = v0
    for t, b in sorted(events):
        if b == cur:
            continue
        if t < pts[-1][0]:
            raise ValueError(f"overlapping events at {t} ns")
        pts.append((t, lv(cur)))
        pts.append((t + ramp_ns, lv(b)))
        cur = b
    return pts


def steps(events, v0, ramp_ns, vdd):
    """PWL from a list of (t_ns, level 0/1) events, starting at level v0; each change starts at t and
    lasts ramp_ns. Events at a level equal to the present one are ignored."""
    lv = lambda b: vdd if b else 0.0
    pts = [(0.0, lv(v0))]
    cur = v0
    for t, b in sorted(events):
        if b == cur:
            continue
        if t < pts[-1][0]:
            raise ValueError(f"overlapping events at {t} ns")
        pts.append((t, lv(cur)))
        pts.append((t + ramp_ns, lv(b)))
        cur = b
    return pwl(pts)


def when(name, node, volts, edge, after_ns, n=1):
    """Control-block line: the time v(node) crosses volts on edge (rise/fall/cross), n-th crossing after after_ns."""
    return f"meas tran {name} when v({node})={volts:.6g} {edge}={n} td={after_ns:.6g}n"


def at(name, expr, t_ns):
    """Control-block line: the value of expr at t_ns."""
    return f"meas tran {name} find {expr} at={t_ns:.6g}n"
