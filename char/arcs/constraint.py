"""Setup and hold of D against the falling GATE (timing_type setup_falling / hold_falling), by bisection.

Per (GATE slew, D slew) of the spec's characterisation.constraint_slews_ns one search, TE=1, the smallest grid load on Z. GATE falls with its slew; D makes one
transition whose 50% point lies x ns before (setup) or after (hold) GATE's 50% point.
- setup, rise_constraint: D rises 0->1 x ns before GATE falls; the latch must capture 1.
- setup, fall_constraint: D falls 1->0; must capture 0.
- hold, rise_constraint: D holds 0 through GATE's fall and rises x ns after it; the latch must keep 0.
- hold, fall_constraint: D holds 1 and falls x ns after; must keep 1.
Pass criterion: CHECK_NS after GATE's 50% point, Z lies beyond the spec's swing_fraction towards the value to be
captured or kept (>= swing*VDD for 1, <= (1-swing)*VDD for 0). A larger x eases the check, so the search keeps
lo failing and hi passing: both ends are simulated first (lo must fail and hi must pass, else the run fails),
then STEPS bisection steps; the figure is hi, the least passing separation found (resolution
(X_HI-X_LO)/2**STEPS). The whole search runs inside one ngspice process (control-block loop, `alter` of D's PWL).
No preparatory event precedes the two measured edges: every transient starts from the operating point of GATE=1,
TE=1 and D at its first level (the latch transparent, so that state is unique and settled), and D's and GATE's
edges are the experiment itself.
"""
from char.arcs.common import TRAN_MAX_STEP_PS, Job, ramp
from char.bench import Bench
from char.run import CharError

X_LO, X_HI = -2.5, 4.0       # ns, search interval for the separation
STEPS = 11                   # bisection steps: resolution 6.5 ns / 2**11 = 3.2 ps
G50_NS = 5.0                 # GATE's 50% point
CHECK_NS = 5.0               # check instant after G50
STEP_PS = 20                 # print step (the largest internal step is TRAN_MAX_STEP_PS)


def build(sp, corner, prof, net, check, edge):
    """check: 'setup' or 'hold'; edge: 'rise' or 'fall' (the constrained D transition)."""
    ch = sp["characterisation"]
    slews = ch["constraint_slews_ns"]
    load = ch["loads_pf"][0]
    swing = ch["swing_fraction"]
    name = f"{check}_{edge}_{prof['data']}_{prof['enable']}"
    b = Bench(sp, corner, prof["cell"], net, f"{prof['cell']} {name} {corner}")
    vdd = b.vdd
    v1, v2 = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
    if check == "setup":
        keep, sign = (1 if edge == "rise" else 0), -1          # D's 50% point at G50 - x
    else:
        keep, sign = (0 if edge == "rise" else 1), +1          # D's 50% point at G50 + x
    thr = swing * vdd if keep else (1 - swing) * vdd
    cmp = ">" if keep else "<"
    t_end = G50_NS + CHECK_NS + 0.5
    t_chk = G50_NS + CHECK_NS
    tran = f"tran {STEP_PS}p {t_end:.6g}n 0 {TRAN_MAX_STEP_PS}p"
    c = [f"alter c{prof['out'].lower()} = {load * 1e-12:.6g}",
         f"alter @v{prof['te'].lower()}[pwl] = [ 0 {vdd:.6g} 1e-9 {vdd:.6g} ]"]
    keys = []
    zv = b.v(prof["out"])
    for gi, sg in enumerate(slews):          # index_1: related pin (GATE) transition
        for di, sd in enumerate(slews):      # index_2: constrained pin (D) transition
            k = f"{gi}{di}"
            rg, rd = ramp(sp, sg), ramp(sp, sd)
            tg = G50_NS - rg / 2
            c.append(f"alter @v{prof['enable'].lower()}[pwl] = [ 0 {vdd:.6g} {tg * 1e-9:.6g} {vdd:.6g} "
                     f"{(tg + rg) * 1e-9:.6g} 0 ]")
            base = G50_NS - rd / 2           # D ramp start for x = 0

            def set_d(expr):
                return [f"let const.ta_{k} = ({base:.6g} + {sign}*({expr}))*1e-9",
                        f"let const.tb_{k} = const.ta_{k} + {rd * 1e-9:.6g}",
                        f"alter @v{prof['data'].lower()}[pwl] = [ 0 {v1:.6g} $&const.ta_{k} {v1:.6g} "
                        f"$&const.tb_{k} {v2:.6g} ]"]

            c += ["setplot const", f"let lo_{k} = {X_LO}", f"let hi_{k} = {X_HI}", f"let mid_{k} = 0",
                  f"let ta_{k} = 0", f"let tb_{k} = 0", f"let plo_{k} = 0", f"let phi_{k} = 0"]
            for end, var in ((f"const.lo_{k}", "plo"), (f"const.hi_{k}", "phi")):
                c += set_d(end)
                c += [tran, f"meas tran vz_{k} find {zv} at={t_chk:.6g}n",
                      f"if vz_{k} {cmp} {thr:.6g}", f"let const.{var}_{k} = 1", "end", "destroy"]
            c += [f"repeat {STEPS}", f"let const.mid_{k} = (const.lo_{k} + const.hi_{k})/2"]
            c += set_d(f"const.mid_{k}")
            c += [tran, f"meas tran vz_{k} find {zv} at={t_chk:.6g}n",
                  f"if vz_{k} {cmp} {thr:.6g}", f"let const.hi_{k} = const.mid_{k}", "else",
                  f"let const.lo_{k} = const.mid_{k}", "end", "destroy", "end"]
            for v in ("plo", "phi", "lo", "hi"):
                c.append(f'echo "@@ {v}_{k} $&const.{v}_{k}"')
                keys.append(f"{v}_{k}")
    deck = b.deck(control=c)

    def post(r):
        tab = [[None] * len(slews) for _ in slews]
        for gi in range(len(slews)):
            for di in range(len(slews)):
                k = f"{gi}{di}"
                if r[f"plo_{k}"] != 0:
                    raise CharError(f"{name} {k}: passes at the low end {X_LO} ns: the interval does not bracket")
                if r[f"phi_{k}"] != 1:
                    raise CharError(f"{name} {k}: fails at the high end {X_HI} ns: the interval does not bracket")
                if not r[f"lo_{k}"] < r[f"hi_{k}"]:
                    raise CharError(f"{name} {k}: bisection ended with lo >= hi")
                tab[gi][di] = r[f"hi_{k}"]
        return {"kind": "constraint", "pin": prof["data"], "related_pin": prof["enable"],
                "timing_type": f"{check}_falling", "edge": edge, "index_1": slews, "index_2": slews,
                f"{edge}_constraint": tab,
                "criterion": f"Z beyond {swing:g} of the swing towards the captured value {CHECK_NS:g} ns after "
                             f"GATE's 50% point; {STEPS} bisection steps from [{X_LO:g}, {X_HI:g}] ns"}

    return Job(name=name, deck=deck, keys=keys, post=post, timeout=1800.0)
