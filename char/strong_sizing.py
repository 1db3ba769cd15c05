"""The strong latch's output driver: number of fingers and output channel length (the sizing study).

What runs: the strong latch's core (stacks 1 to 5 of cells/llsc__dlxz_4/llsc__dlxz_4.cdl, the weak latch's
core) driving an output 3-state inverter of FINGERS parallel fingers of the stacked pair (W = w_out of
spec devices.latch_strong each; nfet and hvt pfet both at the output length of the point, L_OUT points) onto a
read bit-line. The bit-line holds the driver under test, the other (n - 1) drivers of the same kind disabled
(TE low; half of them storing 0, half 1), and wire of WIRE_FF_PER_UM fF/um over the cell height (spec
template.height) per driver, for n in BITLINES. The k disabled drivers that store the same value are identical
and in parallel: one replica driver stands for them, its Z following the bit-line through a voltage-controlled
voltage source of gain 1, and the bit-line gives up k times the replica's Z current through a current-
controlled current source. (The kit's device subcircuits drop an instance multiplier m: a run with m=3 drew
the current of one stage. Against three stages and one explicit stage, the replica with gain 3 gave the same
50% times of a 10 kOhm ramp, to 1e-15 s, at ffhot and ss.) It is the CDL with estimated junction areas: the
output devices' source/drain areas and perimeters are those the weak latch's extraction gives for the same
terminals (JUNCTION): ceil(f/2) Z contacts (shared between neighbouring fingers) and floor(f/2) + 1 rail
contacts for f fingers, one stack-internal node per finger; the core devices have none (CDL).

- Delays and transitions at tt (1.80 V 27 C) and ss (1.60 V -40 C), one transient per corner with every
  (fingers, L, n) point as its own bit-line driven by the same inputs (20%-80% slew SLEW_NS): D-to-Z and
  m-to-Z (the latch node m to Z) rise and fall with GATE and TE high; TE-to-Z rise and fall (Z enabled onto a
  bit-line left at the other level); delay 50%-50%, transition 20%-80% (spec characterisation thresholds).
- Leakage of the output stage alone at ffhot (ff 1.95 V 125 C), operating point, gmin as the spec's
  characterisation: enabled (TE high, m 0/1, Z open) and disabled (TE low, m 0/1 x Z held at 0/VDD by a
  source, as another driver on the bit-line holds it); power = the sum of VDD x current out of every source
  at VDD (VPWR with VPB, the input level sources, the Z source), in pW.

The choice (choose()), the strong pole of the pair as the fast driver (the paper "A 500 fW/bit 14 fJ/bit-access
4kb Standard-Cell Based Sub-VT Memory in 65nm CMOS", section III, Table I: the strong driver, W/Wmin 15 at L/Lmin
1, reads the bit-line in half the weak driver's time at nominal VDD). T(f, L) is the worst 20%-80% transition
(D-to-Z and TE-to-Z, rise and fall) at RULE_CORNER on the bit-line of RULE_BITLINE drivers.
1. Fingers: the finger count f whose least T(f, L) over the output lengths is least.
2. Output L: at that f, of the lengths with T(f, L) at most WINDOW times the least T at f, the one of least mean
   disabled output-stage leakage at ffhot (on a bit-line all but one driver are disabled).
A missing or garbled figure, or a second-best finger count or length within TIE_REL of the best: a failure.
The limit spec block.max_transition_ns is not chosen on: the report states whether the chosen point meets it on
the RULE_BITLINE- and the 16-driver bit-lines at RULE_CORNER, with the other points' figures beside it. Every
finger also loads the bit-line through the disabled drivers of its own kind (self-loading), so on the 128-driver
line no finger count of 1..4 meets it.

Usage:  python -m char.strong_sizing [--report reports/strong_latch_sizing.md] [--check] [--jobs N]
  --check  runs only what the choice needs (ss transient of the RULE_BITLINE points, ffhot leakage) and fails
           unless spec devices.latch_strong out_fingers / l_out_nfet / l_out_pfet equal the choice; its PASS line
           also states the chosen point's transition against the limit (reported, not chosen on).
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

CELL = "llsc__dlxz_4"
FINGERS = [1, 2, 3, 4]
L_OUT = [0.15, 0.18]
BITLINES = [16, 128]
RULE_BITLINE = 128
RULE_CORNER = "ss"
DELAY_CORNERS = ["tt", "ss"]
LEAK_CORNER = "ffhot"
WIRE_FF_PER_UM = 0.1       # bit-line wire capacitance estimate per um (met2 at minimum width over the cells)
SLEW_NS = 0.1
LEVEL_FRAC = 0.1
TIE_REL = 0.01
WINDOW = 1.10              # output lengths within this factor of the least transition at the chosen count
# Junction areas (um2) and perimeters (um) of the output stage's terminals, from the Magic extraction of the
# weak latch (llsc__dlxz_1) with its nfets at 0.18 um: Z contact, stack-internal node, rail contact.
JUNCTION = {"n": {"z": (0.1365, 1.49), "int": (0.0693, 0.75), "rail": (0.084, 0.82)},
            "p": {"z": (0.1113, 1.37), "int": (0.0441, 0.63), "rail": (0.0588, 0.70)}}
OUT_STACK = re.compile(r"^X[PN]6", re.I)      # the output stack's cards in the strong latch's CDL
# delay run: events (ns, pin, level), starting with GATE=1, TE=1, D=0 (Z low)
EVENTS = [(5, "D", 1), (35, "D", 0), (65, "TE", 0), (70, "D", 1), (80, "TE", 1), (110, "TE", 0), (115, "D", 0),
          (125, "TE", 1)]
T_END_NS = 155
# measured edges: key, trigger node, trigger edge, Z edge, start (ns)
EDGES = [("d_z_rise", "d", "rise", "rise", 5), ("d_z_fall", "d", "fall", "fall", 35),
         ("m_z_rise", "m", "fall", "rise", 5), ("m_z_fall", "m", "rise", "fall", 35),
         ("te_z_rise", "te", "rise", "rise", 80), ("te_z_fall", "te", "rise", "fall", 125)]
TRANS = [("d_z_rise", "rise", 5), ("d_z_fall", "fall", 35), ("te_z_rise", "rise", 80), ("te_z_fall", "fall", 125)]
Z_LEVELS = [("z33", 33, 1), ("z63", 63, 0), ("z78", 78, 0), ("z108", 108, 1), ("z123", 123, 1), ("z153", 153, 0)]
ROOT = netlist.ROOT


class ChoiceError(RuntimeError):
    """The table does not decide the sizing (missing or garbled figure, no candidate, tie): a failure."""


def lk(x):
    return f"{x:.3f}".replace(".", "p")


def ptag(f, l, n=None):
    return f"f{f}_l{lk(l)}" + (f"_b{n}" if n is not None else "")


# ---------------------------------------------------------------- netlist


_DEV_RE = re.compile(r"^(X\S+)\s+(\S+\s+\S+\s+\S+\s+\S+)\s+(\S+)\s+w=([0-9.]+)\s+l=([0-9.]+)\s*$", re.I)


def core_subckt(sp, root=ROOT):
    """The strong latch's CDL without its output stack, as subckt core with pins D GATE TE VGND VNB VPB VPWR m ten."""
    path = netlist.default_netlist(CELL, root)
    netlist.read_subckt(path, CELL, sp)
    provenance.note_netlist(path, root)
    lines = netlist.join_continuations(path.read_text())
    start = next(i for i, l in enumerate(lines) if l.lower().split()[:2] == [".subckt", CELL.lower()])
    body, nout = [], 0
    for l in lines[start + 1:]:
        s = l.strip()
        if not s or s.startswith("*"):
            continue
        if s.lower().startswith(".ends"):
            break
        m = _DEV_RE.match(s)
        if not m or m.group(3) not in (sp["devices"]["nfet"], sp["devices"]["pfet"]):
            raise netlist.NetlistError(f"{path}: card not understood by the study: {s!r}")
        if OUT_STACK.match(s):
            nout += 1
            continue
        body.append(s)
    if len(body) != 20 or not nout:
        raise netlist.NetlistError(f"{path}: expected the 20 core devices and an output stack, found {len(body)} "
                                   f"and {nout}")
    if not any(" m " in f" {b} " for b in body) or not any(" ten " in f" {b} " for b in body):
        raise netlist.NetlistError(f"{path}: the core has no node m or ten")
    return [".subckt core D GATE TE VGND VNB VPB VPWR m ten"] + body + [".ends"]


def stage_subckt(sp, f, l):
    """The output 3-state inverter of f fingers at L = l, W = devices.latch_strong.w_out, with junctions."""
    w = sp["devices"]["latch_strong"]["w_out"]
    nf, pf = sp["devices"]["nfet"], sp["devices"]["pfet"]
    zc, rc = math.ceil(f / 2) / f, (f // 2 + 1) / f          # contacts per finger
    wk = f"w={w:g}"
    out = [f".subckt st_{ptag(f, l)} m ten TE Z VGND VNB VPB VPWR"]
    for i in range(f):
        for typ, model, rail, g_out, bulk, x in (("p", pf, "VPWR", "ten", "VPB", "P"),
                                                ("n", nf, "VGND", "TE", "VNB", "N")):
            j = JUNCTION[typ]
            az, pz = j["z"][0] * zc, j["z"][1] * zc
            ai, pi = j["int"]
            ar, pr = j["rail"][0] * rc, j["rail"][1] * rc
            k = f"{typ}{i}"
            # stack: rail - A (gate m) - int - B (gate ten/TE) - Z
            out.append(f"X{x}A{i} {k} m {rail} {bulk} {model} {wk} l={l:g} ad={ai:.5g} pd={pi:.5g} "
                       f"as={ar:.5g} ps={pr:.5g}")
            out.append(f"X{x}B{i} Z {g_out} {k} {bulk} {model} {wk} l={l:g} ad={az:.5g} pd={pz:.5g} "
                       f"as={ai:.5g} ps={pi:.5g}")
    out.append(".ends")
    return out


def off_counts(n):
    """The n - 1 disabled drivers of a bit-line of n: (storing 0, storing 1)."""
    return (n - 1) // 2, (n - 1) - (n - 1) // 2


def wire_ff(sp, n):
    return WIRE_FF_PER_UM * sp["template"]["height"] * n


# ---------------------------------------------------------------- decks


def delay_deck(sp, corner, pts, root=ROOT):
    """pts: list of (fingers, L, bit-line drivers)."""
    vdd = netlist.corner(sp, corner)["vdd"]
    lo, hi = sp["characterisation"]["slew_thresholds"]
    full = SLEW_NS / (hi - lo)
    lines = [netlist.header(sp, corner, f"{CELL} output sizing {corner}").rstrip()]
    lines += core_subckt(sp, root)
    for f, l in sorted({(f, l) for f, l, _ in pts}):
        lines += stage_subckt(sp, f, l)
    init = {"D": 0, "GATE": 1, "TE": 1}
    for pin in ("D", "GATE", "TE"):
        lv = init[pin]
        pw = [f"0 {lv * vdd:g}"]
        for t, p, new in EVENTS:
            if p == pin:
                pw += [f"{t}n {lv * vdd:g}", f"{t + full:.6g}n {new * vdd:g}"]
                lv = new
        lines.append(f"v{pin.lower()} {pin.lower()} 0 pwl({' '.join(pw)})")
    lines += [f"vdd vdd 0 {vdd}", "vlo lo 0 0", f"vhi hi 0 {vdd}"]
    for f, l, n in pts:
        k = ptag(f, l, n)
        lines += [f"xc_{k} d gate te 0 0 vdd vdd m_{k} ten_{k} core",
                  f"xs_{k} m_{k} ten_{k} te z_{k} 0 0 vdd vdd st_{ptag(f, l)}"]
        off0, off1 = off_counts(n)          # disabled drivers storing 0 (m high) and 1 (m low)
        for tag, mm, cnt in (("o0", "hi", off0), ("o1", "lo", off1)):
            if cnt:
                # one replica driver whose Z follows the bit-line (a VCVS of gain 1, through a 0 V sense
                # source); the bit-line gives up cnt times the replica's Z current (a CCCS)
                lines += [f"e{tag}_{k} zc{tag}_{k} 0 z_{k} 0 1", f"v{tag}_{k} zc{tag}_{k} zr{tag}_{k} 0",
                          f"x{tag}_{k} {mm} hi lo zr{tag}_{k} 0 0 vdd vdd st_{ptag(f, l)}",
                          f"f{tag}_{k} z_{k} 0 v{tag}_{k} {cnt}"]
        lines.append(f"cw_{k} z_{k} 0 {wire_ff(sp, n):.6g}f")
    d, tlo, thi = sp["characterisation"]["delay_threshold"], lo, hi
    ctl = [".control", f"tran 10p {T_END_NS}n 0 20p"]
    meas = []
    for f, l, n in pts:
        k = ptag(f, l, n)
        for key, trig, ie, oe, t0 in EDGES:
            tn = trig if trig != "m" else f"m_{k}"
            ctl.append(f"meas tran {key}_{k} trig v({tn}) val={d * vdd:g} td={t0 - 1}n {ie}=1 "
                       f"targ v(z_{k}) val={d * vdd:g} td={t0 - 1}n {oe}=1")
            meas.append(f"{key}_{k}")
        for key, oe, t0 in TRANS:
            a, b = (tlo, thi) if oe == "rise" else (thi, tlo)
            ctl.append(f"meas tran tr_{key}_{k} trig v(z_{k}) val={a * vdd:g} td={t0 - 1}n {oe}=1 "
                       f"targ v(z_{k}) val={b * vdd:g} td={t0 - 1}n {oe}=1")
            meas.append(f"tr_{key}_{k}")
        for key, t, _ in Z_LEVELS:
            ctl.append(f"meas tran {key}_{k} find v(z_{k}) at={t}n")
            meas.append(f"{key}_{k}")
    ctl += [echo_lines([(m, m) for m in meas]), ".endc", ".end", ""]
    return "\n".join(lines + ctl), meas, vdd


def delay_post(r, pts, vdd, corner):
    out = {}
    for f, l, n in pts:
        k = ptag(f, l, n)
        for key, t, hi in Z_LEVELS:
            v = r[f"{key}_{k}"]
            if abs(v - hi * vdd) > LEVEL_FRAC * vdd:
                raise CharError(f"{corner} fingers {f} L {l} bit-line {n}: Z = {v:.3g} V at {t} ns, not at "
                                f"{'VDD' if hi else '0'}")
        d = {}
        for key in [e[0] for e in EDGES] + [f"tr_{t[0]}" for t in TRANS]:
            x = r[f"{key}_{k}"] * 1e9
            if not x > 0 and not key.startswith("m_z"):     # m-to-Z (from the slow node m) is reported as read
                raise CharError(f"{corner} fingers {f} L {l} bit-line {n}: {key} {x:.3g} ns is not positive")
            d[key] = x
        out[(f, l, n)] = d
    return out


# leakage states of the output stage: (name, TE, m, Z level or None for open)
LEAK_STATES = [("en_m0", 1, 0, None), ("en_m1", 1, 1, None),
               ("dis_m0_z0", 0, 0, 0), ("dis_m0_z1", 0, 0, 1), ("dis_m1_z0", 0, 1, 0), ("dis_m1_z1", 0, 1, 1)]


def leak_deck(sp, pts):
    vdd = netlist.corner(sp, LEAK_CORNER)["vdd"]
    lines = [netlist.header(sp, LEAK_CORNER, f"{CELL} output stage leakage", leakage=True).rstrip()]
    for f, l in pts:
        lines += stage_subckt(sp, f, l)
    meas = []
    for f, l in pts:
        for s, te, m, z in LEAK_STATES:
            k = f"{ptag(f, l)}_{s}"
            # own sources per instance: m, ten, TE, Z (if held), VPWR with VPB
            lines += [f"vm_{k} m_{k} 0 {m * vdd:g}", f"vn_{k} n_{k} 0 {(1 - te) * vdd:g}",
                      f"vt_{k} t_{k} 0 {te * vdd:g}", f"vp_{k} p_{k} 0 {vdd:g}"]
            zn = f"z_{k}"
            srcs = [f"vp_{k}"] + [f"{v}_{k}" for v, lv in (("vm", m), ("vn", 1 - te), ("vt", te)) if lv]
            if z is not None:
                lines.append(f"vz_{k} z_{k} 0 {z * vdd:g}")
                if z:
                    srcs.append(f"vz_{k}")
            lines.append(f"x_{k} m_{k} n_{k} t_{k} {zn} 0 0 p_{k} p_{k} st_{ptag(f, l)}")
            meas.append((f"i_{k}", " + ".join(f"i({v})" for v in srcs)))
            if z is None:
                meas.append((f"z_{k}", f"v({zn})"))
    lines += [".control", "op", echo_lines(meas), ".endc", ".end", ""]
    return "\n".join(lines), [m[0] for m in meas], vdd


def leak_post(r, pts, vdd):
    out = {}
    for f, l in pts:
        d = {}
        for s, te, m, z in LEAK_STATES:
            k = f"{ptag(f, l)}_{s}"
            if z is None and abs(r[f"z_{k}"] - (1 - m) * vdd) > LEVEL_FRAC * vdd:
                raise CharError(f"leakage fingers {f} L {l} {s}: enabled Z = {r[f'z_{k}']:.3g} V, not !m")
            i = r[f"i_{k}"]
            if i > 0:
                raise CharError(f"leakage fingers {f} L {l} {s}: net current {i:.3g} A flows into the sources")
            d[s] = -i * vdd * 1e12
        dis = [d[s[0]] for s in LEAK_STATES if not s[1]]
        en = [d[s[0]] for s in LEAK_STATES if s[1]]
        out[(f, l)] = {"states": d, "disabled": sum(dis) / len(dis), "enabled": sum(en) / len(en)}
    return out


# ---------------------------------------------------------------- runs


def run_study(sp, corners, bitlines, jobs=2, root=ROOT):
    pts = [(f, l, n) for f in FINGERS for l in L_OUT for n in bitlines]
    specs = []
    for c in corners:
        deck, keys, vdd = delay_deck(sp, c, pts, root)
        specs.append(("delay", c, vdd, dict(folder=Path(root) / "build" / "char" / "strong_sizing" / c, deck=deck,
                                             keys=keys, timeout=1800)))
    lp = [(f, l) for f in FINGERS for l in L_OUT]
    deck, keys, vdd = leak_deck(sp, lp)
    specs.append(("leak", LEAK_CORNER, vdd, dict(folder=Path(root) / "build" / "char" / "strong_sizing" / "leak",
                                                 deck=deck, keys=keys, timeout=1800)))
    res = run_parallel([s[3] for s in specs], workers=jobs)
    delay, leak = {}, None
    for (kind, c, vdd, _), r in zip(specs, res):
        if kind == "delay":
            delay[c] = delay_post(r, pts, vdd, c)
        else:
            leak = leak_post(r, lp, vdd)
    return delay, leak


# ---------------------------------------------------------------- the choice


def _num(x, what):
    if isinstance(x, bool) or not isinstance(x, (int, float)) or not math.isfinite(x) or x <= 0:
        raise ChoiceError(f"{what}: {x!r} is not a positive number")
    return float(x)


def _decided(order, fig, what):
    """order: keys sorted by fig, least first; fails when the second lies within TIE_REL of the first."""
    if len(order) > 1 and fig[order[1]] - fig[order[0]] <= TIE_REL * fig[order[0]]:
        raise ChoiceError(f"undecided {what}: {order[0]:g} ({fig[order[0]]:.4g}) and {order[1]:g} "
                          f"({fig[order[1]]:.4g}) lie within {TIE_REL:.0%} of each other")


def choose(trans, leak, fingers=None, lengths=None):
    """trans: {(fingers, L): worst 20%-80% transition (ns) at the rule's corner and bit-line};
    leak: {(fingers, L): mean disabled output-stage leakage at ffhot}; every (finger count, L) point must be in
    both. Returns (fingers, L, info) with info = {"least": {f: least transition over L at f},
    "window": [lengths within WINDOW of the least transition at the chosen f], "limit": WINDOW x that least}."""
    fingers = list(FINGERS if fingers is None else fingers)
    lengths = list(L_OUT if lengths is None else lengths)
    if not fingers or not lengths:
        raise ChoiceError("no finger counts or no output lengths to choose from")
    if not isinstance(trans, dict) or not isinstance(leak, dict):
        raise ChoiceError("the transition and leakage tables must be mappings")
    t, lk_ = {}, {}
    for f in fingers:
        for l in lengths:
            for tab, out, what in ((trans, t, "transition"), (leak, lk_, "leakage")):
                if (f, l) not in tab:
                    raise ChoiceError(f"no {what} figure for {f} fingers at L {l:g}")
                out[(f, l)] = _num(tab[(f, l)], f"{what} at {f} fingers, L {l:g}")
    least = {f: min(t[(f, l)] for l in lengths) for f in fingers}
    order = sorted(fingers, key=least.get)
    _decided(order, least, "finger count")
    f = order[0]
    lim = WINDOW * least[f]
    window = [l for l in lengths if t[(f, l)] <= lim]
    fig = {l: lk_[(f, l)] for l in window}
    lorder = sorted(window, key=fig.get)
    _decided(lorder, fig, f"output L at {f} fingers")
    return f, lorder[0], {"least": least, "window": window, "limit": lim}


def worst_trans(d, where=""):
    """The largest of the four 20%-80% transitions; each must be present and a positive number (a NaN would
    vanish in max())."""
    for t in TRANS:
        if f"tr_{t[0]}" not in d:
            raise ChoiceError(f"no transition figure tr_{t[0]}{where}")
    return max(_num(d[f"tr_{t[0]}"], f"transition tr_{t[0]}{where}") for t in TRANS)


# ---------------------------------------------------------------- report


def report(sp, delay, leak, f_ch, l_ch, info, limit, cmd, secs, jobs, why=None):
    today = datetime.date.today().isoformat()
    st = sp["devices"]["latch_strong"]
    r = ["# The strong latch's output driver: fingers and output length", "",
         f"Run: `{cmd}` on {today}; {len(delay) + 1} ngspice runs ({jobs} at a time, one thread each) in "
         f"{secs:.0f} s wall time. Bench: char/strong_sizing.py.",
         f"Netlist: the core of {CELL}'s CDL (the weak latch's core) and an output 3-state inverter of 1 to 4 "
         f"fingers of the stacked pair, W {st['w_out']:g} um each, nfet and hvt pfet at the output L of the point. "
         "Junction areas of the output devices estimated from the weak latch's Magic extraction (Z contact "
         f"{JUNCTION['n']['z'][0]:g} / {JUNCTION['p']['z'][0]:g} um2 nfet / pfet, shared between neighbouring "
         "fingers; stack-internal and rail contacts likewise); the core devices carry none (CDL).",
         f"Bit-line: the driver under test, n - 1 drivers of the same kind disabled (TE low, half storing 0, half "
         f"1), and wire {WIRE_FF_PER_UM:g} fF/um x {sp['template']['height']:g} um per driver "
         f"(an estimate, not an extraction); n = {', '.join(map(str, BITLINES))}. The disabled drivers storing "
         "the same value are one replica driver whose Z follows the bit-line (a VCVS of gain 1), the bit-line "
         "giving up their count times its Z current (a CCCS).",
         f"Delays 50%-50%, transitions 20%-80%, input slew {SLEW_NS:g} ns. D-to-Z and m-to-Z (from the latch "
         "node m) with GATE and TE high; TE-to-Z with Z left at the other level by the disabled driver. "
         "Leakage of the output stage alone at ffhot: operating point, enabled (m 0/1, Z open) and disabled "
         "(m 0/1 x Z held at 0/VDD); power out of every source at VDD, pW.", ""]
    for c in DELAY_CORNERS:
        if c not in delay:
            continue
        cc = netlist.corner(sp, c)
        r += [f"## Delays and transitions at {c} ({cc['vdd']:.2f} V {cc['temp']} C)", "",
              "| fingers | L out (um) | bit-line drivers | D-to-Z rise / fall (ns) | m-to-Z rise / fall (ns) | "
              "TE-to-Z rise / fall (ns) | transition D-to-Z rise / fall (ns) | transition TE-to-Z rise / fall (ns) |",
              "|---|---|---|---|---|---|---|---|"]
        for (f, l, n), d in sorted(delay[c].items(), key=lambda kv: (kv[0][2], kv[0][1], kv[0][0])):
            r.append(f"| {f} | {l:g} | {n} | {d['d_z_rise']:.3g} / {d['d_z_fall']:.3g} | {d['m_z_rise']:.3g} / "
                     f"{d['m_z_fall']:.3g} | {d['te_z_rise']:.3g} / {d['te_z_fall']:.3g} | {d['tr_d_z_rise']:.3g} / "
                     f"{d['tr_d_z_fall']:.3g} | {d['tr_te_z_rise']:.3g} / {d['tr_te_z_fall']:.3g} |")
        r.append("")
    r += ["## Output-stage leakage at ffhot", "",
          "| fingers | L out (um) | enabled mean (pW) | disabled mean (pW) | disabled least / greatest (pW) |",
          "|---|---|---|---|---|"]
    for (f, l), x in sorted(leak.items(), key=lambda kv: (kv[0][1], kv[0][0])):
        dis = [v for s, v in x["states"].items() if s.startswith("dis")]
        r.append(f"| {f} | {l:g} | {x['enabled']:.3g} | {x['disabled']:.3g} | {min(dis):.3g} / {max(dis):.3g} |")
    r.append("")
    ss = delay[RULE_CORNER]
    pts = sorted({(f, l) for f, l, _ in ss})
    r += ["## Choice", "",
          f"Rule (char/strong_sizing.py, choose()): the strong pole is the fast driver of the pair (the paper \"A "
          "500 fW/bit 14 fJ/bit-access 4kb Standard-Cell Based Sub-VT Memory in 65nm CMOS\", section III, Table I: "
          "the strong driver, W/Wmin 15 at L/Lmin 1, reads the bit-line in half the weak driver's time at nominal "
          f"VDD). With T the worst 20%-80% transition at {RULE_CORNER} (D-to-Z and TE-to-Z, rise and fall) on the "
          f"bit-line of {RULE_BITLINE} drivers: (1) the finger count whose least T over the output lengths is "
          f"least; (2) at that count, of the lengths whose T is at most {WINDOW:.2f} times the least one, the one of "
          "least mean disabled output-stage leakage at ffhot. A second-best finger count or length within "
          f"{TIE_REL:.0%} of the best is undecided, a failure. The {limit:g} ns limit (spec "
          "block.max_transition_ns) is reported below, not chosen on.", ""]
    for fc in FINGERS:
        row = [(l, worst_trans(ss[(fc, l, RULE_BITLINE)])) for l in L_OUT if (fc, l, RULE_BITLINE) in ss]
        if row:
            r.append(f"- {fc} finger{'s' if fc > 1 else ''}: T " +
                     ", ".join(f"{x:.3g} ns at L {l:g}" for l, x in row) + f"; least {min(x for _, x in row):.3g} ns.")
    if why:
        r += [f"- No choice: {why}. The study FAILS, and so does its --check.",
              f"- The spec's devices.latch_strong: out_fingers {st['out_fingers']}, l_out_nfet {st['l_out_nfet']:g}, "
              f"l_out_pfet {st['l_out_pfet']:g}: not supported by this study.", ""]
        return "\n".join(r)
    least = info["least"]
    second = sorted(least, key=least.get)[1:2]
    r += [f"- Fingers: {f_ch}, least T {least[f_ch]:.3g} ns" +
          (f"; the next, {second[0]} fingers, {least[second[0]]:.3g} ns "
           f"({(least[second[0]] / least[f_ch] - 1):.1%} more)." if second else "."),
          f"- Output L at {f_ch} fingers: within {WINDOW:.2f} x {least[f_ch]:.3g} = {info['limit']:.3g} ns: " +
          ", ".join(f"L {l:g} (T {worst_trans(ss[(f_ch, l, RULE_BITLINE)]):.3g} ns, disabled leakage "
                    f"{leak[(f_ch, l)]['disabled']:.3g} pW)" for l in info["window"]) +
          "; outside: " + (", ".join(f"L {l:g} (T {worst_trans(ss[(f_ch, l, RULE_BITLINE)]):.3g} ns)"
                                    for l in L_OUT if l not in info["window"]) or "none") + ".",
          f"- Chosen: {f_ch} fingers at L {l_ch:g} um.",
          f"- The spec's devices.latch_strong: out_fingers {st['out_fingers']}, l_out_nfet {st['l_out_nfet']:g}, "
          f"l_out_pfet {st['l_out_pfet']:g} ({'equal to' if _same(sp, f_ch, l_ch) else 'NOT equal to'} the "
          "choice).", ""]
    r += [f"## The {limit:g} ns max transition (reported, not chosen on)", ""]
    for n in sorted({n for _, _, n in ss}, reverse=True):
        if (f_ch, l_ch, n) in ss:
            x = worst_trans(ss[(f_ch, l_ch, n)])
            r.append(f"- The chosen point ({f_ch} fingers, L {l_ch:g} um) on the bit-line of {n} drivers at "
                     f"{RULE_CORNER}: worst transition {x:.3g} ns, {'within' if x <= limit else 'NOT within'} "
                     f"{limit:g} ns.")
    one = {l: worst_trans(ss[(1, l, RULE_BITLINE)]) for l in L_OUT if (1, l, RULE_BITLINE) in ss}
    meet = [(fc, l) for fc, l in pts if worst_trans(ss[(fc, l, RULE_BITLINE)]) <= limit]
    if meet:
        r.append(f"- Points within {limit:g} ns on the {RULE_BITLINE}-driver bit-line: " +
                 ", ".join(f"{fc} fingers at L {l:g}" for fc, l in meet) + ".")
    else:
        r.append(f"- No point of the study (1 to {max(FINGERS)} fingers, L " + ", ".join(f"{l:g}" for l in L_OUT) +
                 f" um) is within {limit:g} ns on the {RULE_BITLINE}-driver bit-line. Every bit-line driver is of "
                 f"the same kind, so each finger added to the driver under test is added to each of the "
                 f"{RULE_BITLINE - 1} disabled drivers too, whose Z-side junction and overlap capacitance load the "
                 "line (self-loading): the drive and the load grow together." +
                 (f" From 1 to {f_ch} fingers at L {l_ch:g} um T falls only from {one[l_ch]:.3g} to "
                  f"{worst_trans(ss[(f_ch, l_ch, RULE_BITLINE)]):.3g} ns." if l_ch in one and f_ch != 1 else ""))
    r += ["",
          f"| fingers | L out (um) | T {RULE_CORNER} {RULE_BITLINE} drivers (ns) | T {RULE_CORNER} 16 drivers (ns) | "
          f"within {limit:g} ns at {RULE_BITLINE} / 16 | disabled leakage ffhot (pW) |",
          "|---|---|---|---|---|---|"]
    for fc, l in pts:
        tb = worst_trans(ss[(fc, l, RULE_BITLINE)])
        ts = worst_trans(ss[(fc, l, 16)]) if (fc, l, 16) in ss else None
        mark = " (chosen)" if (fc, l) == (f_ch, l_ch) else ""
        r.append(f"| {fc}{mark} | {l:g} | {tb:.3g} | {'-' if ts is None else f'{ts:.3g}'} | "
                 f"{'yes' if tb <= limit else 'no'} / {'-' if ts is None else ('yes' if ts <= limit else 'no')} | "
                 f"{leak[(fc, l)]['disabled']:.3g} |")
    r.append("")
    return "\n".join(r)


def _same(sp, f, l):
    st = sp["devices"]["latch_strong"]
    return st["out_fingers"] == f and abs(st["l_out_nfet"] - l) < 1e-9 and abs(st["l_out_pfet"] - l) < 1e-9


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--report", default=None, help="write the Markdown report here")
    ap.add_argument("--check", action="store_true", help="fail unless spec devices.latch_strong matches the choice")
    ap.add_argument("--jobs", type=int, default=2, help="parallel ngspice runs (at most 2)")
    a = ap.parse_args(argv)
    cmd = ("python -m char.strong_sizing" + (f" --report {a.report}" if a.report else "") +
           (" --check" if a.check else "") + f" --jobs {a.jobs}")
    try:
        if not 1 <= a.jobs <= 2:
            raise CharError(f"--jobs {a.jobs}: 1 or 2 parallel runs")
        sp = netlist.spec()
        st = (sp.get("devices") or {}).get("latch_strong")
        for k in ("out_fingers", "l_out_nfet", "l_out_pfet", "w_out"):
            if not isinstance(st, dict) or isinstance(st.get(k), bool) or not isinstance(st.get(k), (int, float)):
                key = f"devices.latch_strong.{k}" if isinstance(st, dict) else "devices.latch_strong"
                raise netlist.NetlistError(f"spec file {netlist.ROOT / 'spec' / 'library.yaml'} lacks the key "
                                           f"'{key}' (a number), which the study reads")
        limit = _num((sp.get("block") or {}).get("max_transition_ns"), "spec block.max_transition_ns")
        t0 = time.monotonic()
        full = bool(a.report) or not a.check
        delay, leak = run_study(sp, DELAY_CORNERS if full else [RULE_CORNER],
                                BITLINES if full else [RULE_BITLINE], a.jobs)
        secs = time.monotonic() - t0
        ss = delay[RULE_CORNER]
        trans = {(f, l): worst_trans(d, f" at {f} fingers, L {l:g}, {n} drivers")
                 for (f, l, n), d in ss.items() if n == RULE_BITLINE}
        try:
            f, l, info = choose(trans, {p: x["disabled"] for p, x in leak.items()})
        except ChoiceError as e:
            if a.report:         # the figures are written even when they decide nothing
                Path(a.report).write_text(provenance.append_section(
                    report(sp, delay, leak, None, None, None, limit, cmd, secs, a.jobs, why=str(e))))
            raise
        if a.report:
            Path(a.report).write_text(provenance.append_section(
                report(sp, delay, leak, f, l, info, limit, cmd, secs, a.jobs)))
        if a.check and not _same(sp, f, l):
            print(f"FAIL strong_sizing: spec latch_strong out_fingers={st['out_fingers']} l_out_nfet="
                  f"{st['l_out_nfet']} l_out_pfet={st['l_out_pfet']} differ from the study's choice {f} fingers at "
                  f"L {l:g}")
            return 1
    except (CharError, ChoiceError, netlist.NetlistError, provenance.ProvenanceError, KeyError, OSError) as e:
        print(f"FAIL strong_sizing: {e}")
        return 1
    x = trans[(f, l)]
    print(f"PASS strong_sizing: {f} fingers at output L {l:g} um ({secs:.0f} s); its worst transition at "
          f"{RULE_CORNER} on the {RULE_BITLINE}-driver bit-line {x:.3g} ns, {'within' if x <= limit else 'NOT within'} "
          f"the {limit:g} ns limit (reported, not chosen on)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
