"""The weak latch's leakage and delays against its channel lengths (the cell-level choice of L).

What runs: the weak latch's CDL (cells/llsc__dlxz_1/llsc__dlxz_1.cdl) with every nfet's L replaced by each
point of NL_POINTS and every hvt pfet's L by each point of PL_POINTS (W as in the CDL). It is the CDL: no layout
parasitics, no junction areas (the CDL carries none), so the figures compare lengths, not the drawn cell.

- Leakage: operating points at ffhot (ff 1.95 V 125 C), tt 1.80 V 125 C and tt (1.80 V 27 C), every
  (nfet L, pfet L, state) its own instance on its own VPWR/VPB source, one deck per corner and nfet L (each
  instance expands the kit's device subcircuits, about 16 MB each); gmin = spec
  characterisation.gmin_leakage, KLU solver. The states are the Liberty's twelve: GATE high with D 0/1 x TE
  0/1, and GATE low holding 0 or 1 with D 0/1 x TE 0/1. The latch node m of each instance is held at the
  state's level by a source of its own (the held latch is bistable, and an operating point alone may land on
  either state): that source must carry at most HOLD_MAX_A and q must lie within 10% of VDD of its level, else
  the run fails (the latch holds the state by itself). Power = |I(VPWR and VPB)| x VDD, with the holding
  source's current added while it holds m high (there it carries what the supply would); mean, least and
  greatest over the twelve states.
- Delays at tt: one transient with every (nfet L, pfet L) point as an instance driven by the same inputs
  (20%-80% slew SLEW_NS), Z into the spec's bit-line load (characterisation.bitline_load_pf) to ground:
  D-to-Z rise and fall (GATE and TE high), TE-to-Z rise and fall (Z enabled onto a load left at the other
  level); 50% to 50%. Z must reach within 10% of VDD of each level it is driven to, and hold the level
  while disabled.

The choice (choose()): nfet L = the nfet point of least mean ffhot leakage, the same at every pfet point of
the sweep; pfet L = at that nfet L, the pfet point of least (mean ffhot leakage) x (TE-to-Z rise delay at tt).
A second-best within TIE_REL of the best is undecided: a failure.

Usage:  python -m char.latch_l_sweep [--report reports/latch_l_sweep.md] [--check] [--jobs N]
  --check  (without --report) runs only what the choice needs at the spec's point: ffhot leakage of the nfet
           points at the spec's pfet L and of the pfet points at the spec's nfet L, and the tt transient up to
           TE-to-Z rise of the pfet points at the spec's nfet L; fails unless spec devices.latch_weak
           l_nfet/l_pfet equal the choice (nfet rule at the spec's pfet L, then the pfet rule). The full run
           (--report) checks the nfet rule at every pfet point.
Prints one line starting PASS or FAIL; nonzero exit on failure.
"""
import argparse
import datetime
import math
import re
import sys
import time
from pathlib import Path

from char import netlist
from char.run import CharError, echo_lines, run_parallel
from signoff import provenance

CELL = "llsc__dlxz_1"
NL_POINTS = [0.15, 0.18, 0.20, 0.225, 0.25, 0.30]
PL_POINTS = [0.18, 0.20, 0.25, 0.30, 0.35, 0.40, 0.50]
# leakage runs: (name, spec corner, temperature override or None)
LEAK_RUNS = [("ffhot", "ffhot", None), ("tt125", "tt", 125), ("tt27", "tt", None)]
CHOICE_LEAK = "ffhot"
DELAY_CORNER = "tt"
TRAN_STEP_PS = 20          # transient print step and largest internal step (against 10 ps: delays within 0.2%)
SLEW_NS = 0.1              # 20%-80% input slew of the delay run (spec characterisation.input_slews_ns has it)
LEVEL_FRAC = 0.1           # nodes and outputs at a level: within this fraction of VDD of the rail
HOLD_MAX_A = 1e-9          # the source that holds m: at most this current (the whole latch leaks well under 1 nA
                           # at ffhot; a device fighting the source would draw microamperes)
TIE_REL = 0.01             # second-best within 1% of the best: undecided
# the twelve held states (GATE, TE, D, stored value while GATE is low; for GATE high the stored value is D)
STATES = [(g, t, d, (d if g else iq)) for g in (1, 0) for t in (0, 1) for d in (0, 1)
          for iq in ((d,) if g else (0, 1))]
# delay run: (event time ns, pin, level); starts with GATE=1, TE=1, D=0 (Z low)
# (the first edge measured is TE-to-Z rise, which the choice needs: --check stops the run after it, at
# T_CHECK_NS; up to there the two runs are the same)
EVENTS = [(2, "TE", 0), (4, "D", 1), (10, "TE", 1), (20, "TE", 0), (22, "D", 0), (30, "TE", 1), (40, "D", 1),
          (52, "D", 0)]
T_END_NS = 63
T_CHECK_NS = 18.5
# measured edges: key, input pin, input edge, output edge, start (ns)
EDGES = [("te_z_rise", "TE", "rise", "rise", 10), ("te_z_fall", "TE", "rise", "fall", 30),
         ("d_z_rise", "D", "rise", "rise", 40), ("d_z_fall", "D", "fall", "fall", 52)]
# Z levels: (key, time ns, 1 = high): after each measured edge, and while disabled before the enable
Z_LEVELS = [("z8", 8, 0), ("z18", 18, 1), ("z28", 28, 1), ("z38", 38, 0), ("z50", 50, 1), ("z62", 62, 0)]
ROOT = netlist.ROOT


class ChoiceError(RuntimeError):
    """The table does not decide the lengths (missing or garbled figure, tie): always a failure."""


def lkey(x):
    return f"{x:.3f}".replace(".", "p")


def pkey(ln, lp):
    return f"n{lkey(ln)}_p{lkey(lp)}"


# ---------------------------------------------------------------- netlist


_DEV_RE = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+w=([0-9.]+)\s+l=([0-9.]+)\s*$", re.I)


def cdl_devices(sp, root=ROOT):
    """The CDL's subckt body as device tuples (name, d, g, s, b, model, w); every card must be a 4-terminal X
    card of the spec's nfet or pfet with w= and l=, else NetlistError."""
    path = netlist.default_netlist(CELL, root)
    pins = netlist.read_subckt(path, CELL, sp)
    provenance.note_netlist(path, root)
    lines = netlist.join_continuations(path.read_text())
    start = next(i for i, l in enumerate(lines) if l.lower().split()[:2] == [".subckt", CELL.lower()])
    devs = []
    for l in lines[start + 1:]:
        s = l.strip()
        if not s or s.startswith("*"):
            continue
        if s.lower().startswith(".ends"):
            break
        m = _DEV_RE.match(s)
        if not m or m.group(6) not in (sp["devices"]["nfet"], sp["devices"]["pfet"]):
            raise netlist.NetlistError(f"{path}: card not understood by the sweep: {s!r}")
        devs.append((m.group(1), *m.group(2, 3, 4, 5), m.group(6), float(m.group(7))))
    if not devs:
        raise netlist.NetlistError(f"{path}: no devices")
    return pins, devs


def subckt(sp, pins, devs, ln, lp, probe=False):
    """The CDL with the sweep's lengths, as subckt sw_<point>; probe=True adds the latch node m as a last pin."""
    out = [f".subckt sw_{pkey(ln, lp)} {' '.join(pins + (['m'] if probe else []))}"]
    for name, d, g, s, b, model, w in devs:
        l = ln if model == sp["devices"]["nfet"] else lp
        out.append(f"{name} {d} {g} {s} {b} {model} w={w:g} l={l:g}")
    out.append(".ends")
    return out


def points(nl=None, pl=None):
    return [(a, b) for a in (nl or NL_POINTS) for b in (pl or PL_POINTS)]


def subckts(sp, pts, root=ROOT, probe=False):
    pins, devs = cdl_devices(sp, root)
    if pins != ["D", "GATE", "TE", "VGND", "VNB", "VPB", "VPWR", "Z"]:
        raise netlist.NetlistError(f"{CELL}: pin order {pins} is not the one the sweep drives")
    for node in ("m", "q"):
        if not any(node in (d, g, s) for _, d, g, s, _, _, _ in devs):
            raise netlist.NetlistError(f"{CELL}: the CDL has no latch node {node!r}, which the sweep holds and reads")
    out = []
    for ln, lp in pts:
        out += subckt(sp, pins, devs, ln, lp, probe)
    return out


# ---------------------------------------------------------------- decks


def leak_deck(sp, corner, temp, pts, root=ROOT):
    vdd = netlist.corner(sp, corner)["vdd"]
    lines = [netlist.header(sp, corner, f"{CELL} leakage against L", leakage=True, temp=temp).rstrip(),
             # the KLU solver: the currents of a 7-point run agreed within 2e-5 with the default solver's
             ".option klu"]
    lines += subckts(sp, pts, root, probe=True)
    lines += ["vg0 l0 0 0", f"vg1 l1 0 {vdd}"]
    meas = []
    for ln, lp in pts:
        k = pkey(ln, lp)
        for si, (g, t, d, iq) in enumerate(STATES):
            x = f"x{k}_s{si}"
            # m = !stored value, held by a source of its own (not the supply): the held latch is bistable, and an
            # operating point alone may land on either state
            lines += [f"vs_{k}_s{si} p_{k}_s{si} 0 {vdd}", f"vm_{k}_s{si} m_{k}_s{si} 0 {vdd * (1 - iq):g}",
                      f"{x} l{d} l{g} l{t} 0 0 p_{k}_s{si} p_{k}_s{si} z_{k}_s{si} m_{k}_s{si} sw_{k}"]
            meas += [(f"i_{k}_s{si}", f"i(vs_{k}_s{si})"), (f"im_{k}_s{si}", f"i(vm_{k}_s{si})"),
                     (f"q_{k}_s{si}", f"v({x}.q)")]
    lines += [".control", "op", echo_lines(meas), ".endc", ".end", ""]
    return "\n".join(lines), [m[0] for m in meas], vdd


def leak_post(r, pts, vdd, corner):
    """{(ln, lp): (mean, least, greatest) power in pW} from one leakage run's results."""
    out = {}
    for ln, lp in pts:
        k = pkey(ln, lp)
        pw = []
        for si, (g, t, d, iq) in enumerate(STATES):
            im, q = r[f"im_{k}_s{si}"], r[f"q_{k}_s{si}"]
            if abs(q - vdd * iq) > LEVEL_FRAC * vdd or abs(im) > HOLD_MAX_A:
                raise CharError(f"{corner} L n {ln} p {lp} state {si} (GATE={g} TE={t} D={d} stored {iq}): with m "
                                f"held at {vdd * (1 - iq):g} V, q = {q:.3g} V and the source holding m carries "
                                f"{im:.3g} A: the latch does not hold this state by itself")
            # the source holding m high stands in for the supply path that would hold it (its current is the
            # supply's); holding m low, it stands in for the path to ground
            i = r[f"i_{k}_s{si}"] + (im if iq == 0 else 0.0)
            if i > 0:
                raise CharError(f"{corner} L n {ln} p {lp} state {si}: current {i:.3g} A flows into the supply")
            pw.append(-i * vdd * 1e12)
        out[(ln, lp)] = (sum(pw) / len(pw), min(pw), max(pw))
    return out


def ramp_ns(sp):
    lo, hi = sp["characterisation"]["slew_thresholds"]
    return SLEW_NS / (hi - lo)


def delay_deck(sp, pts, root=ROOT, check=False):
    """The tt transient over pts; check=True stops at T_CHECK_NS and measures TE-to-Z rise only."""
    c = netlist.corner(sp, DELAY_CORNER)
    vdd = c["vdd"]
    load = sp["characterisation"]["bitline_load_pf"]
    full = ramp_ns(sp)
    lines = [netlist.header(sp, DELAY_CORNER, f"{CELL} delays against L").rstrip()]
    lines += subckts(sp, pts, root)
    init = {"D": 0, "GATE": 1, "TE": 1}
    for pin in ("D", "GATE", "TE"):
        lv = init[pin]
        pw = [f"0 {lv * vdd:g}"]
        for t, p, new in EVENTS:
            if p == pin:
                pw += [f"{t}n {lv * vdd:g}", f"{t + full:.6g}n {new * vdd:g}"]
                lv = new
        lines.append(f"v{pin.lower()} {pin.lower()} 0 pwl({' '.join(pw)})")
    lines.append(f"vdd vdd 0 {vdd}")
    meas = []
    for ln, lp in pts:
        k = pkey(ln, lp)
        lines += [f"x{k} d gate te 0 0 vdd vdd z_{k} sw_{k}", f"c{k} z_{k} 0 {load}p"]
    t_end = T_CHECK_NS if check else T_END_NS
    ctl = [".control", f"tran {TRAN_STEP_PS}p {t_end}n 0 {TRAN_STEP_PS}p"]
    half = vdd * sp["characterisation"]["delay_threshold"]
    for ln, lp in pts:
        k = pkey(ln, lp)
        for key, pin, ie, oe, t0 in EDGES:
            if t0 > t_end:
                continue
            name = f"{key}_{k}"
            ctl.append(f"meas tran {name} trig v({pin.lower()}) val={half:g} td={t0 - 1}n {ie}=1 "
                       f"targ v(z_{k}) val={half:g} td={t0 - 1}n {oe}=1")
            meas.append((name, name))
        for key, t, _ in Z_LEVELS:
            if t > t_end:
                continue
            name = f"{key}_{k}"
            ctl.append(f"meas tran {name} find v(z_{k}) at={t}n")
            meas.append((name, name))
    ctl += [echo_lines(meas), ".endc", ".end", ""]
    return "\n".join(lines + ctl), [m[0] for m in meas], vdd


def delay_post(r, pts, vdd, check=False):
    t_end = T_CHECK_NS if check else T_END_NS
    out = {}
    for ln, lp in pts:
        k = pkey(ln, lp)
        for key, t, hi in Z_LEVELS:
            if t > t_end:
                continue
            v = r[f"{key}_{k}"]
            if abs(v - hi * vdd) > LEVEL_FRAC * vdd:
                raise CharError(f"delay run L n {ln} p {lp}: Z = {v:.3g} V at {t} ns, not at {'VDD' if hi else '0'}")
        d = {}
        for key, _, _, _, t0 in EDGES:
            if t0 > t_end:
                continue
            x = r[f"{key}_{k}"] * 1e9
            if not x > 0:
                raise CharError(f"delay run L n {ln} p {lp}: {key} {x:.3g} ns is not positive")
            d[key] = x
        out[(ln, lp)] = d
    return out


# ---------------------------------------------------------------- runs


def run_sweep(sp, leak_runs, jobs=2, root=ROOT, cross=None):
    """Leakage runs (one deck per nfet L and corner: each instance expands the kit's device subcircuits, about
    16 MB each, so the points are split) and the tt transient. cross=(ln, lp): only the points --check needs,
    the nfet points at pfet L lp and the pfet points at nfet L ln, and the transient up to TE-to-Z rise of the
    pfet points at ln. Returns ({run: {(ln, lp): (mean, least, greatest)}}, {(ln, lp): delays})."""
    base = Path(root) / "build" / "char" / "latch_l_sweep"
    if cross:
        ln0, lp0 = cross
        groups = [[(a, lp0) for a in NL_POINTS], [(ln0, b) for b in PL_POINTS if b != lp0]]
        dpts = [(ln0, b) for b in PL_POINTS]
    else:
        groups = [[(a, b) for b in PL_POINTS] for a in NL_POINTS]
        dpts = points()
    spec_jobs = []
    for name, corner, temp in leak_runs:
        for gi, pts in enumerate(groups):
            deck, keys, vdd = leak_deck(sp, corner, temp, pts, root)
            folder = base / f"{name}_{'cross' if cross else 'n'}{gi}"
            spec_jobs.append(("leak", name, pts, vdd, dict(folder=folder, deck=deck, keys=keys, timeout=1200)))
    deck, keys, vdd = delay_deck(sp, dpts, root, check=bool(cross))
    spec_jobs.insert(0, ("delay", DELAY_CORNER, dpts, vdd, dict(folder=base / ("delay_tt_check" if cross else
                                                                                 "delay_tt"),
                                                                 deck=deck, keys=keys, timeout=1200)))
    res = run_parallel([j[4] for j in spec_jobs], workers=jobs)
    leak, delay = {name: {} for name, _, _ in leak_runs}, None
    for (kind, name, pts, vdd, _), r in zip(spec_jobs, res):
        if kind == "leak":
            leak[name].update(leak_post(r, pts, vdd, name))
        else:
            delay = delay_post(r, pts, vdd, check=bool(cross))
    return leak, delay


# ---------------------------------------------------------------- the choice


def _num(x, what):
    if isinstance(x, bool) or not isinstance(x, (int, float)) or not math.isfinite(x) or x <= 0:
        raise ChoiceError(f"{what}: {x!r} is not a positive number")
    return float(x)


def _argmin(vals, what):
    """vals: {point: figure}. The point of the least figure; undecided (ChoiceError) when the second least is
    within TIE_REL of the least."""
    if len(vals) < 2:
        raise ChoiceError(f"{what}: fewer than two points to choose from")
    order = sorted(vals, key=lambda p: vals[p])
    best, second = vals[order[0]], vals[order[1]]
    if second - best <= TIE_REL * best:
        raise ChoiceError(f"{what}: undecided, {order[0]:g} ({best:.4g}) and {order[1]:g} ({second:.4g}) lie "
                          f"within {TIE_REL:.0%} of each other")
    return order[0]


def _tables(leak, te_rise):
    if not isinstance(leak, dict) or not isinstance(te_rise, dict):
        raise ChoiceError("the leakage and delay tables must be mappings")


def choose_nfet(leak, nl=None, at=None):
    """The nfet point of least leakage at each pfet point of `at` (default: every pfet point); they must agree."""
    nl, at = list(nl or NL_POINTS), list(at or PL_POINTS)
    _tables(leak, {})
    picks = {}
    for b in at:
        vals = {}
        for a in nl:
            if (a, b) not in leak:
                raise ChoiceError(f"no leakage figure for nfet L {a:g}, pfet L {b:g}")
            vals[a] = _num(leak[(a, b)], f"leakage at nfet L {a:g}, pfet L {b:g}")
        picks[b] = _argmin(vals, f"nfet L at pfet L {b:g}")
    if len(set(picks.values())) != 1:
        raise ChoiceError(f"the nfet L of least leakage differs between pfet points: {picks}")
    return picks[at[0]]


def choose_pfet(leak, te_rise, ln, pl=None):
    """At nfet L ln, the pfet point of least leakage x TE-to-Z rise. Returns (lp, {lp: product})."""
    _tables(leak, te_rise)
    prod = {}
    for b in list(pl or PL_POINTS):
        if (ln, b) not in leak:
            raise ChoiceError(f"no leakage figure for nfet L {ln:g}, pfet L {b:g}")
        if (ln, b) not in te_rise:
            raise ChoiceError(f"no TE-to-Z rise delay for nfet L {ln:g}, pfet L {b:g}")
        prod[b] = (_num(leak[(ln, b)], f"leakage at nfet L {ln:g}, pfet L {b:g}") *
                   _num(te_rise[(ln, b)], f"TE-to-Z rise at nfet L {ln:g}, pfet L {b:g}"))
    return _argmin(prod, f"pfet L at nfet L {ln:g}"), prod


def choose(leak, te_rise, nl=None, pl=None):
    """leak: {(ln, lp): mean ffhot leakage}, te_rise: {(ln, lp): TE-to-Z rise delay at tt}, over every point of
    nl x pl. Returns (ln, lp, products) where products = {lp: leakage x delay at ln}.
    Raises ChoiceError for a missing or garbled figure, a tie, or nfet choices that differ between pfet points."""
    ln = choose_nfet(leak, nl, pl)
    lp, prod = choose_pfet(leak, te_rise, ln, pl)
    return ln, lp, prod


# ---------------------------------------------------------------- report


def report(sp, leak, delay, ln, lp, prod, cmd, seconds, jobs):
    load = sp["characterisation"]["bitline_load_pf"]
    today = datetime.date.today().isoformat()
    nf, pf = sp["devices"]["nfet"], sp["devices"]["pfet"]
    hot = netlist.corner(sp, "ffhot")
    tt = netlist.corner(sp, "tt")
    r = ["# The weak latch's leakage and delays against its channel lengths", "",
         f"Run: `{cmd}` on {today}; {len(leak) * len(NL_POINTS) + 1} ngspice runs (one per corner and nfet L, and "
         f"the transient; {jobs} at a time, one thread each) in "
         f"{seconds:.0f} s wall time. Bench: char/latch_l_sweep.py.",
         f"Netlist: the weak latch's CDL ({CELL}) with every {nf} at the nfet L and every {pf} at the pfet L of "
         "the point, W as in the CDL. It is the CDL: no layout parasitics and no junction areas (the CDL carries "
         "none), so the figures compare lengths, not the drawn cell.",
         f"Leakage: operating point, gmin {sp['characterisation']['gmin_leakage']:g} S (abstol 1e-16, reltol 1e-4, "
         "vntol 1e-9); power = |I(VPWR and VPB)| x VDD, in pW, with the current of the source that holds m added "
         "while it holds m high. States: the Liberty's twelve, GATE high with "
         "D 0/1 x TE 0/1, and GATE low holding 0 or 1 with D 0/1 x TE 0/1. The latch node m is held at the "
         "state's level by a source of its own, not the supply (the held latch is bistable); every instance's "
         f"holding source carried at most {HOLD_MAX_A:g} A and its q lay at the state's level. Corners: ffhot "
         f"(ff {hot['vdd']:.2f} V {hot['temp']} C), tt {tt['vdd']:.2f} V 125 C, tt ({tt['vdd']:.2f} V "
         f"{tt['temp']} C). Mean / least / greatest over the states.",
         f"Delays: tt ({tt['vdd']:.2f} V {tt['temp']} C), input slew {SLEW_NS:g} ns (20%-80%), Z into "
         f"{load * 1000:g} fF to ground (spec characterisation.bitline_load_pf), 50% to 50%. D-to-Z with GATE and "
         "TE high; TE-to-Z: TE rises with Z left at the other level on the load by the disabled output.", ""]
    for a in NL_POINTS:
        r += [f"## nfet L {a:g} um", "",
              "| pfet L (um) | ffhot mean / least / greatest (pW) | tt 125 C mean / least / greatest (pW) | "
              "tt 27 C mean / least / greatest (pW) | D-to-Z rise / fall (ns) | TE-to-Z rise / fall (ns) | "
              "ffhot mean x TE-to-Z rise (pW ns) |",
              "|---|---|---|---|---|---|---|"]
        for b in PL_POINTS:
            cells = []
            for name, _, _ in LEAK_RUNS:
                m, lo, hi = leak[name][(a, b)]
                cells.append(f"{m:.3g} / {lo:.3g} / {hi:.3g}")
            d = delay[(a, b)]
            mark = " **(chosen)**" if (a, b) == (ln, lp) else ""
            r.append(f"| {b:g}{mark} | " + " | ".join(cells) +
                     f" | {d['d_z_rise']:.3g} / {d['d_z_fall']:.3g} | {d['te_z_rise']:.3g} / {d['te_z_fall']:.3g} | "
                     f"{leak['ffhot'][(a, b)][0] * d['te_z_rise']:.3g} |")
        r.append("")
    worst = {a: max(delay[(a, lp)].values()) for a in NL_POINTS}
    r += ["## Choice", "",
          "Rule (char/latch_l_sweep.py, choose()): the nfet L is the nfet point of least mean ffhot leakage, the "
          "same at every pfet point of the sweep; the pfet L is, at that nfet L, the pfet point of least product "
          "of mean ffhot leakage and TE-to-Z rise delay at tt (the hvt pfet's leakage keeps falling up to "
          "0.50 um, but its pull-up slows in proportion). A second-best within "
          f"{TIE_REL:.0%} of the best is undecided, a failure.", "",
          f"- nfet L = {ln:g} um: mean ffhot leakage at each pfet point, least at this nfet L at every one: " +
          "; ".join(f"pfet {b:g}: " + ", ".join(f"{a:g} -> {leak['ffhot'][(a, b)][0]:.3g}" for a in NL_POINTS)
                    for b in (PL_POINTS[0], lp, PL_POINTS[-1])) + " pW.",
          f"- Speed at nfet L {ln:g} um (pfet {lp:g} um): worst of the four delays {worst[ln]:.3g} ns; at the other "
          "nfet points " + ", ".join(f"{a:g}: {worst[a]:.3g} ns" for a in NL_POINTS if a != ln) + ".",
          f"- pfet L = {lp:g} um: leakage x TE-to-Z rise at nfet L {ln:g} um: " +
          ", ".join(f"{b:g} -> {prod[b]:.4g}" for b in PL_POINTS) + " pW ns.",
          f"- The spec's devices.latch_weak: l_nfet {sp['devices']['latch_weak']['l_nfet']:g}, "
          f"l_pfet {sp['devices']['latch_weak']['l_pfet']:g}"
          f" ({'equal to' if _same(sp, ln, lp) else 'NOT equal to'} the choice).", ""]
    return "\n".join(r)


def _same(sp, ln, lp):
    lw = sp["devices"]["latch_weak"]
    return abs(lw["l_nfet"] - ln) < 1e-9 and abs(lw["l_pfet"] - lp) < 1e-9


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--report", default=None, help="write the Markdown report here")
    ap.add_argument("--check", action="store_true", help="fail unless spec devices.latch_weak matches the choice")
    ap.add_argument("--jobs", type=int, default=2, help="parallel ngspice runs (at most 2)")
    a = ap.parse_args(argv)
    cmd = ("python -m char.latch_l_sweep" + (f" --report {a.report}" if a.report else "") +
           (" --check" if a.check else "") + f" --jobs {a.jobs}")
    try:
        if not 1 <= a.jobs <= 2:
            raise CharError(f"--jobs {a.jobs}: 1 or 2 parallel runs")
        sp = netlist.spec()
        lw = (sp.get("devices") or {}).get("latch_weak")
        for k in ("l_nfet", "l_pfet"):
            if not isinstance(lw, dict) or isinstance(lw.get(k), bool) or not isinstance(lw.get(k), (int, float)):
                key = f"devices.latch_weak.{k}" if isinstance(lw, dict) else "devices.latch_weak"
                raise netlist.NetlistError(f"spec file {netlist.ROOT / 'spec' / 'library.yaml'} lacks the key "
                                           f"'{key}' (l_nfet and l_pfet, numbers), which the sweep compares")
        t0 = time.monotonic()
        if a.report or not a.check:
            leak, delay = run_sweep(sp, LEAK_RUNS, a.jobs)
            secs = time.monotonic() - t0
            ln, lp, prod = choose({p: v[0] for p, v in leak[CHOICE_LEAK].items()},
                                  {p: v["te_z_rise"] for p, v in delay.items()})
            if a.report:
                Path(a.report).write_text(provenance.append_section(
                    report(sp, leak, delay, ln, lp, prod, cmd, secs, a.jobs)))
        else:
            # the cross through the spec's point: the nfet rule at the spec's pfet L, the pfet rule at the spec's
            # nfet L (the full run checks the nfet rule at every pfet point)
            leak, delay = run_sweep(sp, [r for r in LEAK_RUNS if r[0] == CHOICE_LEAK], a.jobs,
                                    cross=(lw["l_nfet"], lw["l_pfet"]))
            secs = time.monotonic() - t0
            lk = {p: v[0] for p, v in leak[CHOICE_LEAK].items()}
            ln = choose_nfet(lk, at=[lw["l_pfet"]])
            if abs(ln - lw["l_nfet"]) > 1e-9:
                print(f"FAIL latch_l_sweep: spec latch_weak l_nfet={lw['l_nfet']} l_pfet={lw['l_pfet']} differ from "
                      f"the sweep's choice nfet {ln:g} (at pfet L {lw['l_pfet']:g})")
                return 1
            lp, prod = choose_pfet(lk, {p: v["te_z_rise"] for p, v in delay.items()}, ln)
        if a.check and not _same(sp, ln, lp):
            print(f"FAIL latch_l_sweep: spec latch_weak l_nfet={lw['l_nfet']} l_pfet={lw['l_pfet']} differ from "
                  f"the sweep's choice nfet {ln:g} pfet {lp:g}")
            return 1
    except (CharError, ChoiceError, netlist.NetlistError, provenance.ProvenanceError, KeyError, OSError) as e:
        print(f"FAIL latch_l_sweep: {e}")
        return 1
    print(f"PASS latch_l_sweep: chosen L nfet {ln:g} um, pfet {lp:g} um ({secs:.0f} s)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
