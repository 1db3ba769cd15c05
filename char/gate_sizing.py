"""The logic gates' channel lengths and widths (NAND2, AOI22, OAI21, INV, drive 1): the sizing study.

What runs: subcircuits of the four topologies the study writes itself (the cells' CDL is not read), every
nfet a sky130_fd_pr__nfet_01v8 and every pull-up a sky130_fd_pr__pfet_01v8_hvt, W and L per point:
  NAND2 Y = !(A & B):               pull-down A series B; pull-up A || B.
  AOI22 Y = !((A1 & A2) | (B1 & B2)): pull-down (A1 series A2) || (B1 series B2); pull-up (A1 || A2) series
                                      (B1 || B2).
  OAI21 Y = !((A1 | A2) & B1):       pull-down (A1 || A2) series B1; pull-up (A1 series A2) || B1.
  INV   Y = !A:                      pull-down A; pull-up A.
No layout parasitics and no junction areas (none are given: the source/drain areas stay at the models'
defaults), and the same for the kit cells of the comparison (the kit's spice netlists carry none either).

- Leakage: operating points at ffhot (ff 1.95 V 125 C), tt 1.80 V 125 C and tt (1.80 V 27 C), every (point,
  input state) its own instance on its own VPWR/VPB source, the inputs from two shared level sources; gmin =
  spec characterisation.gmin_leakage. Every input state of the gate (4, 16 and 8); Y must lie within LEVEL_FRAC
  of VDD of the gate's logic level. Power = |I(VPWR and VPB)| x VDD in pW; mean, least and greatest over the
  states.
- Delays: one transient per gate and corner (tt; ss in the full run, reported only) with every point as an
  instance driven by the same inputs: every arc (an input pin and each setting of the other inputs under which
  Y follows it), the pin rising and falling, 50% to 50%, input slew and load at the spec's Verilog delay point
  (views.verilog_delay_point). Y must reach within LEVEL_FRAC of VDD of its level before each input step.
  Worst rise and worst fall = the greatest Y-rise and Y-fall delay over the arcs.
- The kit cells nearest to the gates (spec cells.<cell>.nearest_kit: sky130_fd_sc_hd__nand2_1, a22oi_1,
  o21ai_1, inv_1, from the kit's spice netlists) run in the same decks and bench; any kit device outside the spec's
  model subset gets its model files as char/datasheet.py includes them.

The rule (one pair of lengths for all gates, one nfet and one pfet width per gate):
1. Stage 1, at REF_W: at each nfet L, the pfet L of least SUM over the gates of (mean ffhot leakage x worst tt
   delay, the greater of worst rise and worst fall) (choose_pfet; the latch's pfet rule).
2. Stage 2, at each nfet L with its pfet L, per gate: of the (nfet W, pfet W) points whose worst tt rise and
   worst tt fall are each at most RATIO (spec devices.gate_sizing.delay_ratio) times the kit cell's, the one of
   least mean ffhot leakage; when none is, the fastest (least of the greater of the two ratios), listed as not
   reached (choose_widths).
3. The nfet L of least SUM over the gates of the chosen widths' mean ffhot leakage (choose_nfet_joint; the
   latches' rule: whether a gate is within the ratio does not enter, it is reported). The nfet L is chosen
   with the widths, not at REF_W as the latch's was: the models are binned in W as in L, and the nfet L of least leakage changes with W (0.25 um at
   0.64 um wide, 0.18 um at 0.42 um).
A missing or garbled figure, or a second-best within TIE_REL of the best: undecided, a failure.

Usage:  python -m char.gate_sizing [--report reports/gate_sizing.md] [--check] [--jobs N]
  --check  (without --report) runs only what the choice needs (check_run): stage 1 at ffhot and tt; the ffhot
           leakage of every width point at each nfet L with its pfet L; the tt delays of every width point at the
           spec's lengths and of the kit cells; those of another nfet L only when the least-leaking width points
           there could bring its sum within TIE_REL of the spec's. Spec widths off the width points fail before
           any run. Fails unless spec devices.gates and devices.gate_widths equal the choice.
Prints one line starting PASS or FAIL; nonzero exit on failure.
"""
import argparse
import datetime
import itertools
import math
import os
import re
import sys
import time
from pathlib import Path

from char import netlist
from char.run import CharError, echo_lines, run_parallel
from signoff import provenance

NL_POINTS = [0.15, 0.18, 0.25]
PL_POINTS = [0.15, 0.18, 0.25, 0.30, 0.35, 0.50]
NW_GRID = [0.42, 0.52, 0.64, 0.75, 0.84]
PW_GRID = [0.42, 0.52, 0.64, 0.84, 1.0, 1.26]
# the width points simulated: the grid's points up to spec devices.gate_sizing.w_max_nfet / w_max_pfet, the widths
# the gates' layout template draws in one finger (grid(sp))
REF_W = {"nfet": 0.64, "pfet": 1.0}       # stage 1's fixed widths: the sweep points nearest the kit cells' widths
                                          # (nfets 0.65 um, pfets 1.0 um; o21ai_1's B1 pfet 0.7 um)
LEAK_RUNS = [("ffhot", "ffhot", None), ("tt125", "tt", 125), ("tt27", "tt", None)]
CHOICE_LEAK = "ffhot"
DELAY_CORNER = "tt"
REPORT_CORNERS = ["tt", "ss"]
STEP_NS = {"tt": 3.0, "ss": 6.0}   # time between input steps of the delay run, per corner (Y settles within it)
TRAN_STEP_PS = 20          # transient print step and largest internal step (stage 2 at tt, every arc of the three
                           # gates' 30 width points and kit cells: within 0.07% of a run at 10 ps, 2026-12-18)
LEVEL_FRAC = 0.1
TIE_REL = 0.01
ALT_RATIOS = [1.25, 2.0]   # the width rule at these ratios too, reported beside the spec's (not chosen on)
ROOT = netlist.ROOT

# topology: cell -> (kind, inputs, function, devices (name, type, drain, gate, source))
# internal nodes: n*, p*; the bulk of every nfet is VNB, of every pfet VPB
GATES = {
    "llsc__nand2_1": ("NAND2", ["A", "B"], lambda v: 1 - (v["A"] & v["B"]), [
        ("XN0", "n", "Y", "A", "n1"), ("XN1", "n", "n1", "B", "VGND"),
        ("XP0", "p", "Y", "A", "VPWR"), ("XP1", "p", "Y", "B", "VPWR")]),
    "llsc__a22oi_1": ("AOI22", ["A1", "A2", "B1", "B2"],
                      lambda v: 1 - ((v["A1"] & v["A2"]) | (v["B1"] & v["B2"])), [
        ("XN0", "n", "Y", "A1", "na"), ("XN1", "n", "na", "A2", "VGND"),
        ("XN2", "n", "Y", "B1", "nb"), ("XN3", "n", "nb", "B2", "VGND"),
        ("XP0", "p", "pa", "A1", "VPWR"), ("XP1", "p", "pa", "A2", "VPWR"),
        ("XP2", "p", "Y", "B1", "pa"), ("XP3", "p", "Y", "B2", "pa")]),
    "llsc__o21ai_1": ("OAI21", ["A1", "A2", "B1"], lambda v: 1 - ((v["A1"] | v["A2"]) & v["B1"]), [
        ("XN0", "n", "Y", "B1", "n1"), ("XN1", "n", "n1", "A1", "VGND"), ("XN2", "n", "n1", "A2", "VGND"),
        ("XP0", "p", "pa", "A1", "VPWR"), ("XP1", "p", "Y", "A2", "pa"), ("XP2", "p", "Y", "B1", "VPWR")]),
    "llsc__inv_1": ("INV", ["A"], lambda v: 1 - v["A"], [
        ("XN0", "n", "Y", "A", "VGND"), ("XP0", "p", "Y", "A", "VPWR")]),
}
SUPPLIES = ["VGND", "VNB", "VPB", "VPWR"]


class ChoiceError(RuntimeError):
    """The tables do not decide the sizing (missing or garbled figure, tie): always a failure."""


def fk(x):
    return f"{x:.3f}".replace(".", "p")


def ptag(p):
    """A point's name: (ln, lp, wn, wp) or the kit cell ("kit",)."""
    return "kit" if p == ("kit",) else "n{}_p{}_wn{}_wp{}".format(*map(fk, p))


def short(cell):
    return GATES[cell][0].lower()


# ---------------------------------------------------------------- netlists


def pins(cell):
    return GATES[cell][1] + SUPPLIES + ["Y"]


def subckt(sp, cell, p):
    """The topology at point p = (nfet L, pfet L, nfet W, pfet W), as subckt <short>_<point>."""
    ln, lp, wn, wp = p
    nf, pf = sp["devices"]["nfet"], sp["devices"]["pfet"]
    out = [f".subckt {short(cell)}_{ptag(p)} {' '.join(pins(cell))}"]
    for name, typ, d, g, s in GATES[cell][3]:
        model, b, w, l = (nf, "VNB", wn, ln) if typ == "n" else (pf, "VPB", wp, lp)
        out.append(f"{name} {d} {g} {s} {b} {model} w={w:g} l={l:g}")
    out.append(".ends")
    return out


def kit_cell(sp, cell):
    return (sp["cells"][cell].get("nearest_kit") or [None])[0]


def kit_spice(sp):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise CharError("PDK_ROOT is not set")
    return Path(pdk) / sp["library"]["process"] / "libs.ref" / "sky130_fd_sc_hd" / "spice" / \
        "sky130_fd_sc_hd.spice"


def kit_subckt(sp, cell):
    """The nearest kit cell's subckt from the kit's spice netlists, renamed kit_<short>; its pins must be the
    gate's. Returns (lines, kit devices outside the spec's two)."""
    kc = kit_cell(sp, cell)
    if not kc:
        raise CharError(f"spec cells.{cell} has no nearest_kit")
    path = kit_spice(sp)
    if not path.is_file():
        raise CharError(f"kit spice netlists missing: $PDK_ROOT/.../libs.ref/sky130_fd_sc_hd/spice/{path.name}")
    lines = netlist.join_continuations(path.read_text())
    provenance.note_file(path)
    try:
        a = next(i for i, l in enumerate(lines) if l.split()[:2] == [".subckt", kc])
        b = next(i for i in range(a + 1, len(lines)) if lines[i].split()[:1] and
                 lines[i].split()[0].lower() == ".ends")
    except StopIteration:
        raise CharError(f"{kc} not found (complete) in the kit's spice netlists")
    head = lines[a].split()
    if head[2:] != pins(cell):
        raise CharError(f"{kc}: pins {head[2:]} differ from {cell}'s {pins(cell)}")
    body = [l for l in lines[a + 1:b] if l.strip() and not l.startswith("*")]
    if not body:
        raise CharError(f"{kc}: no devices")
    devs = set(re.findall(r"\b(sky130_fd_pr__\w+)", "\n".join(body)))
    other = sorted(devs - {sp["devices"]["nfet"], sp["devices"]["pfet"]})
    return [f".subckt kit_{short(cell)} {' '.join(head[2:])}"] + body + [".ends"], other


def models_of(sp, corner_name, other):
    """.include lines for kit devices outside the model subset (as char/datasheet.py includes them)."""
    if not other:
        return []
    from char import datasheet
    proc = netlist.corner(sp, corner_name)["process"]
    try:
        files = datasheet.kit_device_models(sp, proc, other)
    except datasheet.DatasheetError as e:
        raise CharError(str(e))
    return [f".include {f}" for f in files]


def cell_lines(sp, cell, pts, corner_name):
    out = []
    for p in pts:
        if p == ("kit",):
            lines, other = kit_subckt(sp, cell)
            out += models_of(sp, corner_name, other) + lines
        else:
            out += subckt(sp, cell, p)
    return out


def inst_name(cell, p):
    return f"{short(cell)}_{ptag(p)}" if p != ("kit",) else f"kit_{short(cell)}"


# ---------------------------------------------------------------- leakage


def states(cell):
    ins = GATES[cell][1]
    return [dict(zip(ins, bits)) for bits in itertools.product((0, 1), repeat=len(ins))]


def leak_deck(sp, cell, corner_name, temp, pts):
    """One instance per point on its own VPWR/VPB source, the inputs from one source per pin shared by every
    instance; the control block sets the sources to each input state in turn (alter) and solves an operating
    point for each (an instance per point and state cost 16 times the instances: the kit models' parameter
    setup, not the solution, takes the time; AOI22's 31 points at ffhot gave the same means within 1e-6 both
    ways)."""
    vdd = netlist.corner(sp, corner_name)["vdd"]
    lines = [netlist.header(sp, corner_name, f"{cell} leakage against W and L", leakage=True, temp=temp).rstrip(),
             ".option klu"]
    lines += cell_lines(sp, cell, pts, corner_name)
    ins = GATES[cell][1]
    lines += [f"vin_{i.lower()} in_{i.lower()} 0 0" for i in ins]
    for pi, p in enumerate(pts):
        lines += [f"vs_q{pi} p_q{pi} 0 {vdd}",
                  f"x_q{pi} {' '.join('in_' + i.lower() for i in ins)} 0 0 p_q{pi} p_q{pi} y_q{pi} "
                  f"{inst_name(cell, p)}"]
    ctl, keys = [".control"], []
    for si, st in enumerate(states(cell)):
        ctl += [f"alter vin_{i.lower()} dc = {st[i] * vdd:g}" for i in ins] + ["op"]
        meas = []
        for pi, _ in enumerate(pts):
            k = f"q{pi}_s{si}"
            meas += [(f"i_{k}", f"i(vs_q{pi})"), (f"y_{k}", f"v(y_q{pi})")]
            # the inputs' levels as solved: a source the alter did not set would show here
        meas += [(f"in_{i.lower()}_s{si}", f"v(in_{i.lower()})") for i in ins]
        ctl.append(echo_lines(meas))
        keys += [m[0] for m in meas]
    ctl += [".endc", ".end", ""]
    return "\n".join(lines + ctl), keys, vdd


def leak_post(r, cell, pts, vdd, corner):
    """{point: (mean, least, greatest, mean over the states with the pull-down off (Y high), mean over the states
    with the pull-up off (Y low)) power in pW}."""
    out = {}
    f = GATES[cell][2]
    for si, st in enumerate(states(cell)):
        for i in GATES[cell][1]:
            v = r[f"in_{i.lower()}_s{si}"]
            if abs(v - vdd * st[i]) > 1e-6:
                raise CharError(f"{corner} {cell} state {si}: input {i} at {v:.4g} V, not {vdd * st[i]:g} V")
    for pi, p in enumerate(pts):
        pw = []
        for si, st in enumerate(states(cell)):
            k = f"q{pi}_s{si}"
            y = r[f"y_{k}"]
            if abs(y - vdd * f(st)) > LEVEL_FRAC * vdd:
                raise CharError(f"{corner} {cell} {ptag(p)} inputs {st}: Y = {y:.3g} V, not {f(st)}")
            i = r[f"i_{k}"]
            if i > 0:
                raise CharError(f"{corner} {cell} {ptag(p)} inputs {st}: current {i:.3g} A flows into the supply")
            pw.append(-i * vdd * 1e12)
        off = [x for x, st in zip(pw, states(cell)) if f(st) == 1]
        up = [x for x, st in zip(pw, states(cell)) if f(st) == 0]
        out[p] = (sum(pw) / len(pw), min(pw), max(pw), sum(off) / len(off), sum(up) / len(up))
    return out


# ---------------------------------------------------------------- delays


def arcs(cell):
    """(pin, side setting) pairs under which Y follows pin, in the order of the inputs then the settings."""
    ins, f = GATES[cell][1], GATES[cell][2]
    out = []
    for pin in ins:
        rest = [i for i in ins if i != pin]
        for bits in itertools.product((0, 1), repeat=len(rest)):
            side = dict(zip(rest, bits))
            if f({**side, pin: 0}) != f({**side, pin: 1}):
                out.append((pin, side))
    return out


def sequence(cell):
    """The input vectors of the delay run, one step each, each differing from the one before in one input; and
    the measured steps (step index, pin, pin edge, Y edge, arc name). Every arc's pin rises then falls; the
    steps in between walk the side inputs one at a time."""
    ins, f = GATES[cell][1], GATES[cell][2]
    cur = {i: 0 for i in ins}
    vecs, meas = [dict(cur)], []
    for pin, side in arcs(cell):
        target = {**side, pin: 0}
        for i in ins:
            if cur[i] != target[i]:
                cur = {**cur, i: target[i]}
                vecs.append(dict(cur))
        name = pin + "_" + "".join(f"{k}{v}" for k, v in side.items())
        for new, edge in ((1, "rise"), (0, "fall")):
            cur = {**cur, pin: new}
            vecs.append(dict(cur))
            yedge = "rise" if f(cur) == 1 else "fall"
            meas.append((len(vecs) - 1, pin, edge, yedge, f"{name}_{edge}"))
    return vecs, meas


def delay_deck(sp, cell, corner_name, pts):
    c = netlist.corner(sp, corner_name)
    vdd = c["vdd"]
    vp = sp["views"]["verilog_delay_point"]
    slew, load = float(vp["input_slew_ns"]), float(vp["load_pf"])
    lo, hi = sp["characterisation"]["slew_thresholds"]
    full = slew / (hi - lo)
    half = vdd * sp["characterisation"]["delay_threshold"]
    ins = GATES[cell][1]
    vecs, ms = sequence(cell)
    step = STEP_NS[corner_name]
    lines = [netlist.header(sp, corner_name, f"{cell} delays against W and L").rstrip()]
    lines += cell_lines(sp, cell, pts, corner_name)
    for pin in ins:
        pw = [f"0 {vecs[0][pin] * vdd:g}"]
        for s in range(1, len(vecs)):
            if vecs[s][pin] != vecs[s - 1][pin]:
                t = s * step
                pw += [f"{t:g}n {vecs[s - 1][pin] * vdd:g}", f"{t + full:.6g}n {vecs[s][pin] * vdd:g}"]
        lines.append(f"v{pin.lower()} in_{pin.lower()} 0 pwl({' '.join(pw)})")
    lines.append(f"vdd vdd 0 {vdd}")
    for pi, p in enumerate(pts):
        lines += [f"x{pi} {' '.join('in_' + i.lower() for i in ins)} 0 0 vdd vdd y{pi} {inst_name(cell, p)}",
                  f"c{pi} y{pi} 0 {load}p"]
    t_end = len(vecs) * step
    ctl = [".control", f"tran {TRAN_STEP_PS}p {t_end:g}n 0 {TRAN_STEP_PS}p"]
    keys = []
    for pi, _ in enumerate(pts):
        for s, pin, ie, oe, name in ms:
            t0 = s * step - 0.05
            k = f"d{pi}_{name}"
            ctl.append(f"meas tran {k} trig v(in_{pin.lower()}) val={half:g} td={t0:g}n {ie}=1 "
                       f"targ v(y{pi}) val={half:g} td={t0:g}n {oe}=1")
            keys.append(k)
        for s in range(len(vecs)):
            k = f"lv{pi}_{s}"
            ctl.append(f"meas tran {k} find v(y{pi}) at={(s + 1) * step - 0.1:g}n")
            keys.append(k)
    ctl += [echo_lines([(k, k) for k in keys]), ".endc", ".end", ""]
    return "\n".join(lines + ctl), keys, vdd


def delay_post(r, cell, pts, vdd, corner):
    """{point: {"rise": worst Y-rise delay ns, "fall": worst Y-fall, "arcs": {name: ns}}}."""
    f = GATES[cell][2]
    vecs, ms = sequence(cell)
    out = {}
    for pi, p in enumerate(pts):
        for s, v in enumerate(vecs):
            y = r[f"lv{pi}_{s}"]
            if abs(y - vdd * f(v)) > LEVEL_FRAC * vdd:
                raise CharError(f"{corner} {cell} {ptag(p)}: Y = {y:.3g} V at the end of step {s} (inputs {v}), "
                                f"not {f(v)}")
        d = {}
        for s, pin, ie, oe, name in ms:
            x = r[f"d{pi}_{name}"] * 1e9
            if not x > 0 or x > STEP_NS[corner]:
                raise CharError(f"{corner} {cell} {ptag(p)}: delay {name} {x:.3g} ns is not in (0, "
                                f"{STEP_NS[corner]:g}) ns")
            d[name] = x
        rise = [d[m[4]] for m in ms if m[3] == "rise"]
        fall = [d[m[4]] for m in ms if m[3] == "fall"]
        out[p] = {"rise": max(rise), "fall": max(fall), "arcs": d}
    return out


# ---------------------------------------------------------------- runs


def run_points(sp, want, jobs=3, tag="run"):
    """want: list of (kind, cell, run name, points); kind "leak" (run name of LEAK_RUNS) or "delay" (corner).
    Returns {(kind, cell, run name): {point: figures}}."""
    base = Path(ROOT) / "build" / "char" / "gate_sizing" / tag
    specs = []
    for kind, cell, name, pts in want:
        pts = list(pts)
        if kind == "leak":
            corner, temp = next((c, t) for n, c, t in LEAK_RUNS if n == name)
            deck, keys, vdd = leak_deck(sp, cell, corner, temp, pts)
        else:
            deck, keys, vdd = delay_deck(sp, cell, name, pts)
        folder = base / f"{kind}_{short(cell)}_{name}_{len(specs)}"
        specs.append((kind, cell, name, pts, vdd, dict(folder=folder, deck=deck, keys=keys, timeout=1800)))
    # the longest runs (the transients) first
    order = sorted(range(len(specs)), key=lambda i: (specs[i][0] != "delay", -len(specs[i][3])))
    res = run_parallel([specs[i][5] for i in order], workers=jobs)
    out = {}
    for i, r in zip(order, res):
        kind, cell, name, pts, vdd, _ = specs[i]
        post = leak_post(r, cell, pts, vdd, name) if kind == "leak" else delay_post(r, cell, pts, vdd, name)
        out.setdefault((kind, cell, name), {}).update(post)
    return out


def stage1_points():
    """(ln, lp) points of stage 1."""
    return [(a, b) for a in NL_POINTS for b in PL_POINTS]


def full1(lpts):
    return [(a, b, REF_W["nfet"], REF_W["pfet"]) for a, b in lpts]


def grid(sp):
    """(nfet W points, pfet W points): the grid's points up to the spec's one-finger limits
    (devices.gate_sizing.w_max_nfet, w_max_pfet). A limit that leaves out stage 1's fixed width fails."""
    gz = sp["devices"]["gate_sizing"]
    out = []
    for typ, g in (("nfet", NW_GRID), ("pfet", PW_GRID)):
        lim = gz[f"w_max_{typ}"]
        pts = [w for w in g if w <= lim + 1e-9]
        if REF_W[typ] not in pts:
            raise ChoiceError(f"spec devices.gate_sizing.w_max_{typ} = {lim:g} um leaves out stage 1's {typ} W "
                              f"{REF_W[typ]:g} um (grid {', '.join(f'{w:g}' for w in g)} um)")
        out.append(pts)
    return tuple(out)


def wpoints(sp, ln, lp):
    nw, pw = grid(sp)
    return [(ln, lp, wn, wp) for wn in nw for wp in pw]


# ---------------------------------------------------------------- the choice


def _num(x, what):
    if isinstance(x, bool) or not isinstance(x, (int, float)) or not math.isfinite(x) or x <= 0:
        raise ChoiceError(f"{what}: {x!r} is not a positive number")
    return float(x)


def _fmt(p):
    return f"{p:g}" if isinstance(p, (int, float)) else "(" + ", ".join(f"{x:g}" for x in p) + ")"


def _argmin(vals, what):
    """vals: {point: figure}. The point of the least figure; undecided (ChoiceError) when the second least lies
    within TIE_REL of the least."""
    if not isinstance(vals, dict) or not vals:
        raise ChoiceError(f"{what}: no points to choose from")
    order = sorted(vals, key=lambda p: vals[p])
    if len(order) > 1:
        best, second = vals[order[0]], vals[order[1]]
        if second - best <= TIE_REL * best:
            raise ChoiceError(f"{what}: undecided, {_fmt(order[0])} ({best:.4g}) and {_fmt(order[1])} "
                              f"({second:.4g}) lie within {TIE_REL:.0%} of each other")
    return order[0]


def _get(tab, key, what):
    if not isinstance(tab, dict):
        raise ChoiceError(f"{what}: the table is not a mapping")
    if key not in tab:
        raise ChoiceError(f"{what}: no figure")
    return _num(tab[key], what)


def choose_nfet_joint(sums, nl=None):
    """sums: {nfet L: sum over the gates of the mean ffhot leakage of each gate's chosen widths (at that nfet L
    with its pfet L; a gate's widths are the least-leakage point within the ratio, or the fastest point when
    none is)}. The nfet L of least sum (the latches' rule); a second-best within TIE_REL: undecided. Whether a
    gate's widths are within the ratio does not enter here (it is reported)."""
    nl = list(nl or NL_POINTS)
    if not isinstance(sums, dict):
        raise ChoiceError("the summed leakage table must be a mapping")
    if not nl:
        raise ChoiceError("no nfet L to choose from")
    vals = {a: _get(sums, a, f"summed leakage at nfet L {a:g}") for a in nl}
    return _argmin(vals, "nfet L (with its pfet L and each gate's widths)")


def worst(d, what):
    """The greater of the worst rise and the worst fall delay; both must be positive numbers."""
    if not isinstance(d, dict):
        raise ChoiceError(f"{what}: no delay figures")
    return max(_num(d.get("rise"), f"{what} worst rise"), _num(d.get("fall"), f"{what} worst fall"))


def choose_pfet(leak, delay, gates, ln, pl=None):
    """At nfet L ln, the pfet L of least sum over the gates of (mean ffhot leakage x worst tt delay).
    Returns (lp, {lp: sum})."""
    fig = {}
    for b in list(pl or PL_POINTS):
        s = 0.0
        for c in gates:
            lk = _get(leak.get(c), (ln, b), f"{c} leakage at nfet L {ln:g}, pfet L {b:g}")
            dl = (delay.get(c) or {}) if isinstance(delay, dict) else None
            if not isinstance(dl, dict) or (ln, b) not in dl:
                raise ChoiceError(f"{c}: no tt delays at nfet L {ln:g}, pfet L {b:g}")
            s += lk * worst(dl[(ln, b)], f"{c} at nfet L {ln:g}, pfet L {b:g}")
        fig[b] = s
    return _argmin(fig, f"pfet L at nfet L {ln:g}"), fig


def ratios(d, kit, what):
    """(rise ratio, fall ratio) of a point's worst delays to the kit cell's."""
    if not isinstance(kit, dict):
        raise ChoiceError(f"{what}: no kit cell delays")
    return (_num(d.get("rise") if isinstance(d, dict) else None, f"{what} worst rise") /
            _num(kit.get("rise"), f"{what} kit worst rise"),
            _num(d.get("fall") if isinstance(d, dict) else None, f"{what} worst fall") /
            _num(kit.get("fall"), f"{what} kit worst fall"))


def choose_widths(leak, delay, kit, ratio, pts):
    """leak: {point: mean ffhot leakage}; delay: {point: {"rise", "fall"}} (a point missing here is treated as
    not measured, which is a failure only when the rule needs it); kit: {"rise", "fall"} of the kit cell; ratio:
    the limit; pts: the (wn, wp) points. Returns (point, met, info) with met False when no point is within the
    ratio (then the point is the fastest). info: {"meet": [points within], "leak": {...}, "ratio": {...}}."""
    ratio = _num(ratio, "delay ratio")
    if not isinstance(leak, dict) or not isinstance(delay, dict):
        raise ChoiceError("the leakage and delay tables must be mappings")
    lk = {p: _get(leak, p, f"leakage at widths {_fmt(p)}") for p in pts}
    # the rule needs delays of every point up to (and just past) the least-leakage point within the ratio
    order = sorted(pts, key=lambda p: lk[p])
    rt, meet = {}, []
    for p in order:
        if meet and lk[p] - lk[meet[0]] > TIE_REL * lk[meet[0]]:
            break
        if p not in delay:
            raise ChoiceError(f"no tt delays at widths {_fmt(p)}")
        rt[p] = ratios(delay[p], kit, f"widths {_fmt(p)}")
        if max(rt[p]) <= ratio:
            meet.append(p)
    if meet:
        best = _argmin({p: lk[p] for p in meet}, "widths of least leakage within the ratio")
        return best, True, {"meet": meet, "leak": lk, "ratio": rt}
    fast = {p: max(rt[p]) for p in pts}
    return _argmin(fast, "fastest widths (none within the ratio)"), False, {"meet": [], "leak": lk, "ratio": rt}


# ---------------------------------------------------------------- report


def _g(x):
    return f"{x:.3g}"


def report(sp, r1, r2, cands, psums, ln, per, cmd, secs, jobs, nruns):
    today = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    nf, pf = sp["devices"]["nfet"], sp["devices"]["pfet"]
    hot, tt, ss = (netlist.corner(sp, c) for c in ("ffhot", "tt", "ss"))
    vp = sp["views"]["verilog_delay_point"]
    gates = list(GATES)
    lp = per[ln]["lp"]
    ratio = sp["devices"]["gate_sizing"]["delay_ratio"]
    s1sum = {a: sum(r1[("leak", c, CHOICE_LEAK)][full1([(a, cands[a])])[0]][0] for c in gates) for a in NL_POINTS}
    r = ["# The logic gates' channel lengths and widths (NAND2, AOI22, OAI21, INV)", "",
         f"Run: `{cmd}` on {today}; {nruns} ngspice runs ({jobs} at a time, one thread each) in {secs:.0f} s wall "
         "time. Bench: char/gate_sizing.py.",
         f"Netlists: the study's own subcircuits of the four topologies, every nfet a {nf}, every pull-up a {pf}, "
         "one W and L per device type and point. NAND2: pull-down A series B, pull-up A || B. AOI22: pull-down "
         "(A1 series A2) || (B1 series B2), pull-up (A1 || A2) series (B1 || B2). OAI21: pull-down (A1 || A2) "
         "series B1, pull-up (A1 series A2) || B1. INV: pull-down A, pull-up A. No layout parasitics and no junction areas (none given: the "
         "models' defaults); the kit cells (their spice netlists, which carry none either) run in the same decks. "
         "So the figures compare sizes, not drawn cells.",
         f"Leakage: operating point, gmin {sp['characterisation']['gmin_leakage']:g} S; power = |I(VPWR and VPB)| "
         "x VDD in pW; every input state (NAND2 4, AOI22 16, OAI21 8, INV 2), Y checked at its logic level; mean / least "
         f"/ greatest over the states. Corners: ffhot (ff {hot['vdd']:.2f} V {hot['temp']} C), tt "
         f"{tt['vdd']:.2f} V 125 C, tt ({tt['vdd']:.2f} V {tt['temp']} C).",
         f"Delays: at the spec's Verilog delay point (input slew {vp['input_slew_ns']:g} ns 20%-80%, load "
         f"{vp['load_pf'] * 1000:g} fF), 50% to 50%, every arc (each input and each setting of the other inputs "
         "under which Y follows it), the input rising and falling; worst rise / worst fall = the greatest Y-rise / "
         f"Y-fall delay over the arcs. tt ({tt['vdd']:.2f} V {tt['temp']} C); ss ({ss['vdd']:.2f} V {ss['temp']} "
         "C) for stage 2, reported only.", "",
         "## The rule", "",
         "One pair of lengths for all gates, one nfet and one pfet width per gate. A second-best within "
         f"{TIE_REL:.0%} of the best is undecided at every step, a failure; so is a missing or garbled figure.",
         "1. Stage 1, the pfet L at each nfet L (choose_pfet): at fixed widths (nfet "
         f"{REF_W['nfet']:g} um, pfet {REF_W['pfet']:g} um, the sweep points nearest the kit cells' widths: nfets "
         "0.65 um, pfets 1.0 um, o21ai_1's B1 pfet 0.7 um), the pfet L of least sum over the four gates of (mean "
         "ffhot leakage x worst tt delay, the greater of worst rise and worst fall): the latch's pfet rule.",
         "2. Stage 2, each gate's widths at each nfet L with its pfet L (choose_widths): of the width points whose "
         f"worst tt rise and worst tt fall are each at most {ratio:g} times the nearest kit cell's (spec "
         "devices.gate_sizing.delay_ratio), the one of least mean ffhot leakage; when none is, the fastest (least "
         "greater ratio), listed as not reached.",
         "3. The nfet L (choose_nfet_joint): the one of least sum over the gates of the chosen widths' mean ffhot "
         "leakage (each gate's widths chosen as in stage 2, within the ratio or, when none is, the fastest): the "
         "latches' rule. Whether a gate is within the ratio does not enter; a gate outside it is listed as not "
         "reached.",
         "Why the leakage alone: the library's purpose is leakage at the hot end, and the gates sit in the macro's "
         "decoders and read logic, so their leakage adds to every word's. The rule before (fewest gates outside "
         "the ratio, then least summed leakage) chose " + _prev_note(per, ln) + ".",
         "Why the nfet L is chosen with the widths and not at stage 1's fixed widths as the latch's was: the "
         "models' parameters are binned in W as in L, and the nfet L of least leakage changes with W. At stage 1's "
         "0.64 um nfets 0.25 um leaks least (see the stage-1 tables); at 0.42 um, the weak latch's width, 0.18 um "
         "does (the latch's length study), and the stage-2 tables below show how it goes for the gates. At stage "
         "1's widths the summed mean ffhot leakage, each nfet L with its pfet L, is " + ", ".join(
             f"{a:g} um {s1sum[a]:.4g} pW" for a in NL_POINTS) + f" (least at {min(s1sum, key=s1sum.get):g} um); "
         "the table 'Choice of the nfet L' gives the sums at each gate's chosen widths, on which the rule "
         "chooses.",
         f"Why {ratio:g}: the gates give up speed for leakage, as the latches do, but they stand in series on the "
         "read path (decoder, read mux tree) that the request compares with the synthesised macro on the "
         f"platform's cells; a gate may take up to {ratio:g} times the kit cell's delay, half again, at the "
         "Verilog delay point. The number was set before the widths were measured (the issue's proposal); the "
         "rule's result at other ratios is listed under each gate.", "",
         "## Stage 1: the pfet L at each nfet L", "",
         "nfet L points " + ", ".join(f"{a:g}" for a in NL_POINTS) + " um (the nfet's model bin edges 0.15 / 0.18 "
         "/ 0.25 / 0.50 um); hvt pfet L points " + ", ".join(f"{b:g}" for b in PL_POINTS) + " um; widths nfet "
         f"{REF_W['nfet']:g} um, pfet {REF_W['pfet']:g} um. The column 'pull-down off' is the mean over the "
         "states with Y high, where the off nfets carry the leakage (reported, not chosen on).", ""]
    for c in gates:
        r += [f"### {GATES[c][0]} ({c})", "",
              "| nfet L | pfet L | ffhot mean / least / greatest (pW) | ffhot mean, pull-down off (pW) | "
              "tt 125 C mean / least / greatest (pW) | tt 27 C mean / least / greatest (pW) | "
              "tt worst rise / fall (ns) |", "|---|---|---|---|---|---|---|"]
        for a in NL_POINTS:
            for b in PL_POINTS:
                q = full1([(a, b)])[0]
                cells = [" / ".join(_g(x) for x in r1[("leak", c, n)][q][:3]) for n, _, _ in LEAK_RUNS]
                cells.insert(1, _g(r1[("leak", c, CHOICE_LEAK)][q][3]))
                d = r1[("delay", c, DELAY_CORNER)][q]
                mark = " **(chosen)**" if (a, b) == (ln, lp) else (" (stage 2)" if cands[a] == b else "")
                r.append(f"| {a:g} | {b:g}{mark} | " + " | ".join(cells) + f" | {_g(d['rise'])} / {_g(d['fall'])} |")
        r.append("")
    r += ["### The pfet L at each nfet L", ""]
    for a in NL_POINTS:
        r.append(f"- nfet L {a:g} um: pfet L {cands[a]:g} um. Summed leakage x worst delay (pW ns): " +
                 ", ".join(f"{b:g} -> {psums[a][b]:.4g}" for b in PL_POINTS) + ".")
    r += ["", "## Stage 2: each gate's widths at each nfet L with its pfet L", "",
          "nfet W " + ", ".join(f"{w:g}" for w in grid(sp)[0]) + " um, pfet W " + ", ".join(f"{w:g}" for w in grid(sp)[1])
          + f" um: the grid's points up to the spec's one-finger limits (devices.gate_sizing.w_max_nfet "
          f"{sp['devices']['gate_sizing']['w_max_nfet']:g} um, w_max_pfet {sp['devices']['gate_sizing']['w_max_pfet']:g}"
          " um; grid nfet " + ", ".join(f"{w:g}" for w in NW_GRID) + " um, pfet " + ", ".join(f"{w:g}" for w in PW_GRID)
          + " um). Why the limits: the gates' layout template draws each device in one finger with the input poly "
          "contacts between the n and p rows, under the p diffusion; the drawn NAND2, AOI22, OAI21 and INV refuse a "
          "pfet wider than about 1.0 um (NAND2 at 1.05 um: licon.9 and psdm.5a; OAI21 above 1.06 um: too close to "
          "the input contacts; INV above 1.005 um: its A contact's li1 under the first VPWR column, li.3) and an nfet wider than 0.96 um (too close to the nwell); folded (two-finger) devices are "
          "not drawn. The leakage does not grow with W here: the models' parameters are binned in W as in L. " +
          bins_note(sp, r2, ln, lp), ""]
    for a in NL_POINTS:
        b = cands[a]
        r += [f"### nfet L {a:g} um, pfet L {b:g} um" + (" (chosen)" if a == ln else ""), ""]
        for c in gates:
            r += gate_table(sp, r2, c, a, b, per[a]["widths"][c], ratio)
    r += ["## Choice of the nfet L", "",
          "| nfet L | pfet L | " + " | ".join(f"{GATES[c][0]} widths nfet / pfet (um), mean ffhot (pW)" for c in gates)
          + " | sum (pW) | gates outside the ratio |", "|---" * (len(gates) + 4) + "|"]
    for a in NL_POINTS:
        v = per[a]
        mark = " **(chosen)**" if a == ln else ""
        r.append(f"| {a:g}{mark} | {v['lp']:g} | " + " | ".join(
            f"{v['widths'][c]['w'][0]:g} / {v['widths'][c]['w'][1]:g}, {v['widths'][c]['leak']:.4g}"
            + ("" if v["widths"][c]["met"] else " (not within)") for c in gates) +
            f" | {v['sum']:.4g} | {v['unmet']} |")
    r += ["", f"- Chosen: nfet L {ln:g} um with pfet L {lp:g} um: summed leakage {per[ln]['sum']:.4g} pW; the others "
          + ", ".join(f"{a:g} um {per[a]['sum']:.4g} pW ({per[a]['sum'] / per[ln]['sum']:.2f} times)"
                      for a in NL_POINTS if a != ln) + ".", "",
          "## The choice and the spec", ""]
    g = sp["devices"]["gates"]
    gw = sp["devices"]["gate_widths"]
    widths = per[ln]["widths"]
    nw, pw = grid(sp)
    r.append(f"- Lengths: nfet {ln:g} um, pfet {lp:g} um; the spec's devices.gates: l_nfet {g['l_nfet']:g}, l_pfet "
             f"{g['l_pfet']:g} ({'equal to' if _same_l(sp, ln, lp) else 'NOT equal to'} the choice).")
    for c in gates:
        w = widths[c]["w"]
        r.append(f"- {c}: nfet W {w[0]:g} um, pfet W {w[1]:g} um; the spec's devices.gate_widths: nfet "
                 f"{gw[c]['nfet']:g}, pfet {gw[c]['pfet']:g} "
                 f"({'equal to' if _same_w(sp, c, w) else 'NOT equal to'} the choice)" +
                 ("" if widths[c]["met"] else f"; the {ratio:g} times ratio is NOT reached") + ".")
    r += ["", "## What the study does not model", "",
          "- Layout parasitics and junction areas (of ours and of the kit cells): the drawn cells' extracted "
          "figures come from the characterisation, not from here.",
          "- Gate leakage current through the inputs: the power counts the VPWR/VPB supply only (as the latch "
          "study).",
          "- Input capacitance and the load a gate puts on its driver: the delays use ideal input ramps.",
          "- Corners other than tt and ss for delays, and ffhot / tt 125 C / tt 27 C for leakage.",
          "- The pfet L is chosen at stage 1's fixed widths, per nfet L; other pfet lengths are not simulated at "
          "the stage-2 widths.",
          "- Cell area: wider devices make a wider cell; the study does not weigh area.",
          f"- Widths past the one-finger limits (nfet {nw[-1]:g} um, pfet {pw[-1]:g} um) and folded (two-finger) "
          "devices are not simulated; the chosen widths at a limit: " + (", ".join(
              f"{GATES[c][0]} {t}" for c in gates for t, i, lim in (("nfet", 0, nw[-1]), ("pfet", 1, pw[-1]))
              if widths[c]["w"][i] == lim) or "none") + ".", ""]
    return "\n".join(r)


def prev_rule(per):
    """The rule stage 3 had before (reported only): the nfet L of fewest gates outside the ratio, then of least
    summed leakage. None when that is undecided."""
    fewest = min(v["unmet"] for v in per.values())
    try:
        return _argmin({a: v["sum"] for a, v in per.items() if v["unmet"] == fewest}, "the former rule's nfet L")
    except ChoiceError:
        return None


def _prev_note(per, ln):
    a = prev_rule(per)
    if a is None:
        return "no nfet L (undecided)"
    v = per[a]
    return (f"nfet L {a:g} um with pfet L {v['lp']:g} um, {v['unmet']} gate(s) outside the ratio, summed leakage "
            f"{v['sum']:.4g} pW, {v['sum'] / per[ln]['sum']:.1f} times the {per[ln]['sum']:.4g} pW of nfet L "
            f"{ln:g} um ({per[ln]['unmet']} gate(s) outside the ratio)")


def gate_table(sp, r2, c, ln, lp, ch, ratio):
    """One gate's stage-2 table at (ln, lp) and its lines."""
    kc = kit_cell(sp, c)
    kt = {cn: r2[("delay", c, cn)][("kit",)] for cn in REPORT_CORNERS}
    kl = [r2[("leak", c, n)][("kit",)][:3] for n, _, _ in LEAK_RUNS]
    r = [f"#### {GATES[c][0]} ({c}) against {kc}", "",
         f"The kit cell ({kc}, L 0.15 um, its own widths): ffhot {' / '.join(_g(x) for x in kl[0])} pW, tt "
         f"125 C {' / '.join(_g(x) for x in kl[1])} pW, tt 27 C {' / '.join(_g(x) for x in kl[2])} pW; worst "
         f"rise / fall tt {_g(kt['tt']['rise'])} / {_g(kt['tt']['fall'])} ns, ss {_g(kt['ss']['rise'])} / "
         f"{_g(kt['ss']['fall'])} ns.", "",
         "| nfet W | pfet W | ffhot mean / least / greatest (pW) | tt 125 C (pW) | tt 27 C (pW) | "
         "tt worst rise / fall (ns) | ratio to kit rise / fall | ss worst rise / fall (ns) |",
         "|---|---|---|---|---|---|---|---|"]
    for p in wpoints(sp, ln, lp):
        wn, wp = p[2], p[3]
        cells = [" / ".join(_g(x) for x in r2[("leak", c, n)][p][:3]) for n, _, _ in LEAK_RUNS]
        d, s = r2[("delay", c, "tt")][p], r2[("delay", c, "ss")][p]
        ra = (d["rise"] / kt["tt"]["rise"], d["fall"] / kt["tt"]["fall"])
        mark = " **(chosen)**" if (wn, wp) == ch["w"] else ""
        r.append(f"| {wn:g} | {wp:g}{mark} | " + " | ".join(cells) + f" | {_g(d['rise'])} / {_g(d['fall'])}"
                 f" | {ra[0]:.2f} / {ra[1]:.2f} | {_g(s['rise'])} / {_g(s['fall'])} |")
    lk = {(q[2], q[3]): v[0] for q, v in r2[("leak", c, CHOICE_LEAK)].items() if q != ("kit",) and q[:2] == (ln, lp)}
    dt = {(q[2], q[3]): v for q, v in r2[("delay", c, DELAY_CORNER)].items() if q != ("kit",) and q[:2] == (ln, lp)}
    rt = {q: max(ratios(dt[q], kt["tt"], f"widths {_fmt(q)}")) for q in dt}
    least = min(lk, key=lk.get)
    fast = min(rt, key=rt.get)
    within = sorted((q for q in rt if rt[q] <= ratio), key=lk.get)
    r += ["", f"- Within {ratio:g} times the kit cell's worst rise and fall: {len(within)} of {len(rt)} width "
          f"points. Least leaking point of the sweep: ({least[0]:g}, {least[1]:g}), {lk[least]:.4g} pW, greater "
          f"ratio {rt[least]:.3f}. Fastest point: ({fast[0]:g}, {fast[1]:g}), greater ratio {rt[fast]:.3f}, "
          f"{lk[fast]:.4g} pW."]
    if ch["met"]:
        near = within[1:3]
        r.append(f"- Widths: nfet W {ch['w'][0]:g} um, pfet W {ch['w'][1]:g} um, the least leaking point within "
                 f"the ratio: mean ffhot leakage {lk[ch['w']]:.4g} pW, ratios to the kit rise / fall "
                 f"{dt[ch['w']]['rise'] / kt['tt']['rise']:.3f} / {dt[ch['w']]['fall'] / kt['tt']['fall']:.3f}" +
                 ("; the next within the ratio: " + ", ".join(f"({q[0]:g}, {q[1]:g}) {lk[q]:.4g} pW"
                                                               for q in near) if near else "") + ".")
    else:
        r.append(f"- No width point is within {ratio:g} times the kit cell's delays; the fastest: nfet W "
                 f"{ch['w'][0]:g} um, pfet W {ch['w'][1]:g} um (NOT REACHED).")
    alt = []
    for x in ALT_RATIOS:
        try:
            w, met, _ = choose_widths(lk, dt, kt["tt"], x, list(dt))
            alt.append(f"{x:g}: ({w[0]:g}, {w[1]:g})" + ("" if met else " (none within: the fastest)"))
        except ChoiceError:
            alt.append(f"{x:g}: undecided")
    r += ["- The same rule at other ratios (for comparison, not chosen on): " + "; ".join(alt) + ".", ""]
    return r


def bins_note(sp, r2, ln, lp):
    """What the NAND2's stage-2 table shows of the leakage against W (figures from the run)."""
    c = "llsc__nand2_1"
    t = r2[("leak", c, CHOICE_LEAK)]
    wn, wp = grid(sp)
    down = {w: t[(ln, lp, w, wp[-1])][3] for w in wn}
    up = {w: t[(ln, lp, wn[0], w)][4] for w in wp}
    return (f"NAND2 at these lengths: mean ffhot leakage of the states with the pull-down off (pfet W {wp[-1]:g} um) "
            + ", ".join(f"{down[w]:.3g}" for w in wn) + " pW at nfet W " + ", ".join(f"{w:g}" for w in wn) +
            " um; of the state with the pull-up off (nfet W " + f"{wn[0]:g} um) " +
            ", ".join(f"{up[w]:.3g}" for w in wp) + " pW at pfet W " + ", ".join(f"{w:g}" for w in wp) + " um. "
            "The least leaking widths are where the bins put them (not always the narrowest); the ratio then decides "
            "among them.")


def _same_l(sp, ln, lp):
    g = sp["devices"]["gates"]
    return abs(g["l_nfet"] - ln) < 1e-9 and abs(g["l_pfet"] - lp) < 1e-9


def _same_w(sp, cell, w):
    g = sp["devices"]["gate_widths"].get(cell) or {}
    return abs(g.get("nfet", -1) - w[0]) < 1e-9 and abs(g.get("pfet", -1) - w[1]) < 1e-9


def spec_values(sp):
    """Check the spec's keys the study reads and compares; NetlistError names the first missing one."""
    dv = sp.get("devices") or {}
    where = netlist.ROOT / "spec" / "library.yaml"

    def num(d, k, key):
        if not isinstance(d, dict) or isinstance(d.get(k), bool) or not isinstance(d.get(k), (int, float)):
            raise netlist.NetlistError(f"spec file {where} lacks the key '{key}' (a number), which the study reads")
        return float(d[k])
    num(dv.get("gates"), "l_nfet", "devices.gates.l_nfet")
    num(dv.get("gates"), "l_pfet", "devices.gates.l_pfet")
    num(dv.get("gate_sizing"), "delay_ratio", "devices.gate_sizing.delay_ratio")
    num(dv.get("gate_sizing"), "w_max_nfet", "devices.gate_sizing.w_max_nfet")
    num(dv.get("gate_sizing"), "w_max_pfet", "devices.gate_sizing.w_max_pfet")
    for c in GATES:
        if c not in sp.get("cells", {}):
            raise netlist.NetlistError(f"spec file {where} has no cell {c}")
        for t in ("nfet", "pfet"):
            num((dv.get("gate_widths") or {}).get(c), t, f"devices.gate_widths.{c}.{t}")
    vp = (sp.get("views") or {}).get("verilog_delay_point")
    num(vp, "input_slew_ns", "views.verilog_delay_point.input_slew_ns")
    num(vp, "load_pf", "views.verilog_delay_point.load_pf")


def _mean(tab):
    return {p: v[0] for p, v in tab.items()}


def _mean_off(tab):
    """The mean over the states with the pull-down off (Y high), where the nfets carry the leakage."""
    return {p: v[3] for p, v in tab.items()}


def stage1(sp, jobs, full=True):
    """Every (nfet L, pfet L) point at REF_W: leakage (the three corners, or ffhot only) and tt delays."""
    pts = full1(stage1_points())
    want = []
    for c in GATES:
        for n, _, _ in (LEAK_RUNS if full else [r for r in LEAK_RUNS if r[0] == CHOICE_LEAK]):
            want.append(("leak", c, n, pts))
        want.append(("delay", c, DELAY_CORNER, pts))
    return run_points(sp, want, jobs, tag="stage1" + ("" if full else "_check")), len(want)


def pfet_per_nfet(r1):
    """{nfet L: the pfet L of least summed leakage x worst delay there}, {nfet L: {pfet L: that sum}}."""
    leak = {c: {(p[0], p[1]): v for p, v in _mean(r1[("leak", c, CHOICE_LEAK)]).items()} for c in GATES}
    delay = {c: {(p[0], p[1]): v for p, v in r1[("delay", c, DELAY_CORNER)].items()} for c in GATES}
    cands, psums = {}, {}
    for a in NL_POINTS:
        cands[a], psums[a] = choose_pfet(leak, delay, list(GATES), a)
    return cands, psums


def widths_of(sp, res, c, ln, lp, ratio):
    """The width rule for gate c at (ln, lp) on the figures of res, over the width points of grid(sp)."""
    pts = [(q[2], q[3]) for q in wpoints(sp, ln, lp)]
    leak = {(p[2], p[3]): v for p, v in _mean(res[("leak", c, CHOICE_LEAK)]).items()
            if p != ("kit",) and p[:2] == (ln, lp)}
    delay = {(p[2], p[3]): v for p, v in res[("delay", c, DELAY_CORNER)].items()
             if p != ("kit",) and p[:2] == (ln, lp)}
    kit = res[("delay", c, DELAY_CORNER)].get(("kit",))
    w, met, info = choose_widths(leak, delay, kit, ratio, pts)
    return {"w": w, "met": met, "info": info, "leak": leak[w]}


def joint(sp, res, cands, ratio, nl=None):
    """Per nfet L of nl (default all): each gate's widths at (nfet L, its pfet L); then the nfet L choice.
    Returns (ln, {nfet L: {"lp", "widths", "sum", "unmet"}})."""
    per = {}
    for a in list(nl or NL_POINTS):
        ws = {c: widths_of(sp, res, c, a, cands[a], ratio) for c in GATES}
        per[a] = {"lp": cands[a], "widths": ws, "sum": sum(w["leak"] for w in ws.values()),
                  "unmet": sum(not w["met"] for w in ws.values())}
    ln = choose_nfet_joint({a: v["sum"] for a, v in per.items()}, list(per))
    return ln, per


def stage2_want(sp, cands, corners, leak_runs):
    """One run per gate, nfet L (with its pfet L) and corner, the kit cell in each (its figures are the same)."""
    want = []
    for a in NL_POINTS:
        pts = wpoints(sp, a, cands[a]) + [("kit",)]
        want += [("leak", c, n, pts) for c in GATES for n in leak_runs]
        want += [("delay", c, cn, pts) for c in GATES for cn in corners]
    return want


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--report", default=None, help="write the Markdown report here")
    ap.add_argument("--check", action="store_true", help="fail unless the spec's gate sizes match the choice")
    ap.add_argument("--jobs", type=int, default=3, help="parallel ngspice runs (at most 3)")
    a = ap.parse_args(argv)
    cmd = ("python -m char.gate_sizing" + (f" --report {a.report}" if a.report else "") +
           (" --check" if a.check else "") + f" --jobs {a.jobs}")
    try:
        if not 1 <= a.jobs <= 3:
            raise CharError(f"--jobs {a.jobs}: 1 to 3 parallel runs")
        sp = netlist.spec()
        spec_values(sp)
        grid(sp)
        ratio = sp["devices"]["gate_sizing"]["delay_ratio"]
        g = sp["devices"]["gates"]
        t0 = time.monotonic()
        if a.report or not a.check:
            # the figures as measured are kept for a look after the run, also when the choice fails (build/ only)
            fig = Path(ROOT) / "build" / "char" / "gate_sizing" / "figures.txt"
            fig.parent.mkdir(parents=True, exist_ok=True)
            r1, n1 = stage1(sp, a.jobs)
            fig.write_text(repr({"stage1": r1}))
            cands, psums = pfet_per_nfet(r1)
            want = stage2_want(sp, cands, REPORT_CORNERS, [n for n, _, _ in LEAK_RUNS])
            r2 = run_points(sp, want, a.jobs, tag="stage2")
            fig.write_text(repr({"stage1": r1, "stage2": r2}))
            ln, per = joint(sp, r2, cands, ratio)
            secs = time.monotonic() - t0
            if a.report:
                Path(a.report).write_text(provenance.append_section(
                    report(sp, r1, r2, cands, psums, ln, per, cmd, secs, a.jobs, n1 + len(want))))
        else:
            ln, per = check_run(sp, a.jobs, ratio)
            secs = time.monotonic() - t0
        lp, widths = per[ln]["lp"], per[ln]["widths"]
        if a.check and not _same_l(sp, ln, lp):
            print(f"FAIL gate_sizing: spec gates l_nfet={g['l_nfet']} l_pfet={g['l_pfet']} differ from the study's "
                  f"choice nfet {ln:g} pfet {lp:g}")
            return 1
        if a.check:
            bad = [c for c in GATES if not _same_w(sp, c, widths[c]["w"])]
            if bad:
                gw = sp["devices"]["gate_widths"]
                print("FAIL gate_sizing: spec gate_widths differ from the study's choice: " + "; ".join(
                    f"{c} nfet={gw[c]['nfet']} pfet={gw[c]['pfet']} against nfet {widths[c]['w'][0]:g} pfet "
                    f"{widths[c]['w'][1]:g}" for c in bad))
                return 1
    except (CharError, ChoiceError, netlist.NetlistError, provenance.ProvenanceError, KeyError, OSError) as e:
        print(f"FAIL gate_sizing: {e}")
        return 1
    unmet = [c for c in GATES if not widths[c]["met"]]
    print(f"PASS gate_sizing: L nfet {ln:g} um, pfet {lp:g} um; widths " +
          ", ".join(f"{short(c)} {widths[c]['w'][0]:g}/{widths[c]['w'][1]:g}" for c in GATES) +
          (f"; the delay ratio {ratio:g} not reached by " + ", ".join(unmet) if unmet else "") + f" ({secs:.0f} s)")
    return 0


def check_run(sp, jobs, ratio):
    """--check: the choice from the runs it needs. Spec widths that are no point of grid(sp) fail before any run.
    Stage 1 at ffhot and tt (the pfet L at each nfet L; a spec pfet L that is not the one at the spec's nfet L
    fails here); the ffhot leakage of every width point at each (nfet L, its pfet L); the tt delays of every
    width point at the spec's lengths and the kit cells' (each gate's widths there: the least-leakage point within
    the ratio, or the fastest when none is, which needs every point). Another nfet L whose summed leakage cannot
    come within TIE_REL of the spec's lengths' sum (the sum over the gates of its least-leaking width point there
    is above it by more) is left out: it can be neither the least nor a tie. Every other nfet L gets the tt delays
    of all its points and enters the choice. Returns joint()'s (ln, per) over the nfet L kept."""
    g, gw = sp["devices"]["gates"], sp["devices"]["gate_widths"]
    nw, pw = grid(sp)
    off = [c for c in GATES if not any(abs(gw[c]["nfet"] - a) < 1e-9 for a in nw) or
           not any(abs(gw[c]["pfet"] - b) < 1e-9 for b in pw)]
    if off:
        raise ChoiceError("spec gate_widths differ from the study's choice: " + "; ".join(
            f"{c} nfet={gw[c]['nfet']} pfet={gw[c]['pfet']} is no width point of the study (nfet "
            f"{', '.join(f'{w:g}' for w in nw)}; pfet {', '.join(f'{w:g}' for w in pw)} um)" for c in off))
    r1, _ = stage1(sp, jobs, full=False)
    cands, _ = pfet_per_nfet(r1)
    s_ln = next((a for a in NL_POINTS if abs(a - g["l_nfet"]) < 1e-9), None)
    if s_ln is None or abs(cands[s_ln] - g["l_pfet"]) > 1e-9:
        raise ChoiceError(f"spec gates l_nfet={g['l_nfet']} l_pfet={g['l_pfet']} differ from the study's choice: "
                          "the pfet L of least summed leakage x delay at each nfet L is " +
                          ", ".join(f"{cands[a]:g} at {a:g}" for a in NL_POINTS))
    r = run_points(sp, stage2_want(sp, cands, [], [CHOICE_LEAK]), jobs, tag="stage2_check")
    lk = {c: _mean(r[("leak", c, CHOICE_LEAK)]) for c in GATES}
    r.update(run_points(sp, [("delay", c, DELAY_CORNER, wpoints(sp, s_ln, cands[s_ln]) + [("kit",)])
                             for c in GATES], jobs, tag="stage2_check_delay"))
    total = joint(sp, r, cands, ratio, [s_ln])[1][s_ln]["sum"]
    kept = [s_ln] + [a for a in NL_POINTS if a != s_ln and least_sum(sp, lk, cands, a) <= total * (1 + TIE_REL)]
    if len(kept) > 1:
        got = run_points(sp, [("delay", c, DELAY_CORNER, [p for a in kept[1:] for p in wpoints(sp, a, cands[a])]
                               + [("kit",)]) for c in GATES], jobs, tag="stage2_check_other")
        for k, v in got.items():
            r[k].update(v)
    return joint(sp, r, cands, ratio, kept)


def least_sum(sp, lk, cands, a):
    """The least the summed leakage at nfet L a (with its pfet L) can be, whatever the widths: the sum over the
    gates of the least mean ffhot leakage of a width point there. lk: {gate: {point: mean leakage}}."""
    return sum(_num(min(_get(lk[c], p, f"{c} leakage at {_fmt(p)}") for p in wpoints(sp, a, cands[a])),
                    f"{c} least leakage at nfet L {a:g}") for c in GATES)


if __name__ == "__main__":
    sys.exit(main())
