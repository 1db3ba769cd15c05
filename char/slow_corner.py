"""Gate: the specification's ss temperature is the one that makes the latch slower. The latch's D->Z delay
(TE=1, GATE=1, transparent) at ss process and the VDD of the spec's ss corner, at -40 C and at 125 C, both D
edges, at every other index point of the spec's input slews and loads, the first and the last always among
them (grid_subset; with the 5-point grids: 3 slews x 3 loads), plus the bit-line load; the slower temperature
is the one with the largest delay over all those points.

Usage: python -m char.slow_corner [--pex | --netlist PATH] [--report PATH] [--jobs N]
  --pex: the extracted netlist build/pex/llsc__dlxz_1.spice (what CI gates); default: the CDL netlist.
  --report: also write the table and the verdict as Markdown (reports/slow_corner.md is written this way).
PASS when the spec's corners.ss.temp is the slower temperature; FAIL when it is the other one (or neither),
when both give the same largest delay, and when an input (spec, netlist, model library) is missing or does
not read, or a run fails. One verdict line, nonzero exit on FAIL.
"""
import argparse
import datetime
import numbers
import sys
import time
from pathlib import Path

from char import netlist, stim
from char.arcs.common import TRAN_MAX_STEP_PS, TRAN_STEP_PS
from char.run import CharError, run_parallel
from signoff import provenance
from signoff.common import GateError
from signoff.netlist import parse_subckt

CELL = "llsc__dlxz_1"
TEMPS = [-40, 125]


def grid_subset(xs):
    """Every other index point of a grid, the first and the last always among them."""
    xs = list(xs)
    sub = xs[::2]
    if xs and sub[-1] != xs[-1]:
        sub.append(xs[-1])
    return sub


def deck(sp, net, temp, slews, loads):
    vdd = sp["corners"]["ss"]["vdd"]
    dth = sp["characterisation"]["delay_threshold"] * vdd
    lines = [netlist.header(sp, "ss", f"slow-corner D->Z {temp} C", temp=temp).rstrip(),
             f".include {Path(net).resolve()}",
             f"vpwr vpwr 0 {vdd}", "vgnd vgnd 0 0", f"vte te 0 {vdd}", f"vg g 0 {vdd}"]
    ctl, keys = [], []
    t_r, t_f, t_end = 5.0, 25.0, 45.0
    for i, s in enumerate(slews):
        ramp = stim.full_ramp(s, sp)
        for j, c in enumerate(loads):
            k = f"s{i}c{j}"
            lines.append(f"vd_{k} d_{k} 0 {stim.steps([(t_r, 1), (t_f, 0)], 0, ramp, vdd)}")
            lines.append(f"x_{k} d_{k} g te vgnd vgnd vpwr vpwr z_{k} {CELL}")
            lines.append(f"c_{k} z_{k} 0 {c}p")
            for e, t0, ed in (("r", t_r, "rise"), ("f", t_f, "fall")):
                ctl += [stim.when(f"ti_{e}_{k}", f"d_{k}", dth, ed, t0 - 0.1),
                        stim.when(f"to_{e}_{k}", f"z_{k}", dth, ed, t0 - 0.1)]
                keys += [f"ti_{e}_{k}", f"to_{e}_{k}"]
    # print step and largest internal step: the characteriser's (char.arcs.common.TRAN_STEP_PS and
    # TRAN_MAX_STEP_PS, with the options of char.netlist.OPTIONS_TRAN; see reports/char_step.md)
    ctl_lines = [".control", f"tran {TRAN_STEP_PS}p {t_end}n 0 {TRAN_MAX_STEP_PS}p", *ctl]
    for k in keys:
        ctl_lines.append(f'echo "@@ {k} $&{k}"')
    ctl_lines += [".endc", ".end", ""]
    return "\n".join(lines + ctl_lines), keys


def pick_slower(delay, temps):
    """delay: {(temp, edge, i, j): ns}. Returns the temperature with the largest delay, the largest delay per
    temperature and, per temperature, the number of points where it is the slower of the two."""
    a, b = temps
    worst = {t: max(v for (tt, *_), v in delay.items() if tt == t) for t in temps}
    cnt = {t: sum(1 for (tt, *k), v in delay.items() if tt == t and v > delay[(b if t == a else a, *k)])
           for t in temps}
    if worst[a] == worst[b]:
        raise CharError("both temperatures give the same largest delay: no slower one")
    return max(temps, key=lambda t: worst[t]), worst, cnt


def spec_ss_temp(sp):
    """The spec's corners.ss.temp, checked: a number (a missing corner or key is a NetlistError)."""
    t = netlist.corner(sp, "ss")["temp"]
    if isinstance(t, bool) or not isinstance(t, numbers.Real):
        raise netlist.NetlistError(f"spec corners.ss.temp is not a number: {t!r}")
    return t


def judge(slower, spec_temp):
    """(ok, sentence): ok when the spec's ss temperature is the slower one."""
    if slower == spec_temp:
        return True, f"The spec's ss temperature (corners.ss.temp = {spec_temp:g} C) is the slower one."
    return False, (f"The spec's ss temperature (corners.ss.temp = {spec_temp:g} C) is not the slower one "
                   f"({slower:g} C is).")


def device_sizes(path, cell=CELL) -> str:
    """The devices of the netlist's subcircuit as it holds them: count, model, W and L (um) of each size."""
    n = {}
    for d in parse_subckt(Path(path), cell).devices:
        key = (d["model"], d["params"].get("w", "?"), d["params"].get("l", "?"))
        n[key] = n.get(key, 0) + 1
    return "; ".join(f"{c} x {m} W {w} L {ln}" for (m, w, ln), c in sorted(n.items()))


def rel(p):
    p = Path(p).resolve()
    return str(p.relative_to(netlist.ROOT)) if p.is_relative_to(netlist.ROOT) else str(p)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    src = ap.add_mutually_exclusive_group()
    src.add_argument("--netlist", default=None)
    src.add_argument("--pex", action="store_true", help=f"use build/pex/{CELL}.spice")
    ap.add_argument("--report", default=None)
    ap.add_argument("--jobs", type=int, default=2, help="ngspice runs at once (one thread each)")
    a = ap.parse_args(argv)
    net = Path(a.netlist) if a.netlist else (netlist.pex_netlist(CELL) if a.pex else netlist.default_netlist(CELL))
    try:
        sp = netlist.spec()
        spec_temp = spec_ss_temp(sp)
        vdd = sp["corners"]["ss"]["vdd"]
        netlist.read_subckt(net, CELL, sp)
        provenance.note_netlist(net)
        ch = sp["characterisation"]
        slews = grid_subset(ch["input_slews_ns"])
        loads = grid_subset(ch["loads_pf"]) + [ch["bitline_load_pf"]]
        jobs = []
        for t in TEMPS:
            d, keys = deck(sp, net, t, slews, loads)
            jobs.append(dict(folder=netlist.run_dir(CELL, "slow_corner", f"T{t}"), deck=d, keys=keys, timeout=900))
        t0 = time.monotonic()
        res = run_parallel(jobs, workers=max(1, a.jobs))
        secs = time.monotonic() - t0
        delay = {}
        for t, r in zip(TEMPS, res):
            for i in range(len(slews)):
                for j in range(len(loads)):
                    k = f"s{i}c{j}"
                    for e in "rf":
                        delay[(t, e, i, j)] = (r[f"to_{e}_{k}"] - r[f"ti_{e}_{k}"]) * 1e9
        slower, worst, slower_cnt = pick_slower(delay, TEMPS)
        ok, sentence = judge(slower, spec_temp)
        kind = ("extracted netlist (Magic's sky130A extraction with coupling capacitance and resistance)"
                if a.pex else "netlist")
        cmd = "python -m char.slow_corner" + (" --pex" if a.pex else "") + \
            (f" --netlist {a.netlist}" if a.netlist else "") + (f" --report {a.report}" if a.report else "")
        when = datetime.datetime.now(datetime.UTC).strftime("%Y-%m-%d %H:%M UTC")
        rows = ["# Slow corner temperature", "",
                f"Run: `{cmd}` on {when}; 2 ngspice runs (one thread each), {secs:.0f} s wall time. "
                "CI runs the same gate on the extracted netlist (Makefile step `slow-corner`).",
                f"Bench: char/slow_corner.py on the {kind} of {CELL}: `{rel(net)}`, canonical sha256 "
                f"{netlist.canonical_sha256(net)[:16]}. Models ss, VDD {vdd} V (spec corners.ss.vdd), TE = 1, "
                "GATE = 1 (transparent), D ramps with every other of the spec's input slews (first and last included), Z "
                "loaded with every other of the spec's loads (first and last included) and "
                f"the bit-line load. Delay = D crossing {ch['delay_threshold']:g} VDD to Z crossing the same level.",
                "",
                "| D slew (ns) | load (pF) | rise -40 C (ns) | rise 125 C (ns) | fall -40 C (ns) | fall 125 C (ns) |",
                "|---|---|---|---|---|---|"]
        for i, s in enumerate(slews):
            for j, c in enumerate(loads):
                rows.append(f"| {s:g} | {c:g} | {delay[(-40, 'r', i, j)]:.4g} | {delay[(125, 'r', i, j)]:.4g} | "
                            f"{delay[(-40, 'f', i, j)]:.4g} | {delay[(125, 'f', i, j)]:.4g} |")
        n = len(delay) // 2
        rows += ["", f"Largest delay: -40 C {worst[-40]:.4g} ns, 125 C {worst[125]:.4g} ns. "
                 f"Points where -40 C is slower: {slower_cnt[-40]} of {n}; where 125 C is slower: "
                 f"{slower_cnt[125]} of {n}.",
                 f"Slower temperature (by the largest delay): **{slower} C**.",
                 f"Verdict: {'PASS' if ok else 'FAIL'}. {sentence}",
                 f"Devices in the netlist (read from it): {device_sizes(net)}.", ""]
        if a.report:          # the report names what it was made from (the gate's own run needs no layout)
            rows += provenance.section(provenance.recorded_rows()) + [""]
        text = "\n".join(rows)
        print(text)
        if a.report:
            Path(a.report).parent.mkdir(parents=True, exist_ok=True)
            Path(a.report).write_text(text)
    except KeyError as e:
        print(f"FAIL slow_corner: key {e} missing (spec/library.yaml or a run's results)")
        return 1
    except (CharError, netlist.NetlistError, provenance.ProvenanceError, GateError, AttributeError, TypeError,
            ValueError, OSError) as e:
        print(f"FAIL slow_corner: {e}")
        return 1
    verdict = "PASS" if ok else "FAIL"
    print(f"{verdict} slow_corner: {sentence} Largest D->Z delay at ss on {rel(net)}: -40 C {worst[-40]:.4g} ns, "
          f"125 C {worst[125]:.4g} ns.")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
