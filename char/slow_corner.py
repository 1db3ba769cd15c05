"""Which temperature makes the ss corner slow: the latch's D->Z delay (TE=1, GATE=1) at ss, VDD of the spec's
ss corner, at -40 C and at 125 C, both D edges, input slews and loads from the spec (plus the bit-line load).

Usage: python -m char.slow_corner [--netlist cells/llsc__dlxz_1/llsc__dlxz_1.cdl] [--report reports/slow_corner.md]
Prints PASS with the slower temperature (the verdict is that both runs completed and parsed).
"""
import argparse
import datetime
import sys
import time
from pathlib import Path

from char import netlist, stim
from char.run import CharError, run_parallel

CELL = "llsc__dlxz_1"
TEMPS = [-40, 125]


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
    ctl_lines = [".control", f"tran 5p {t_end}n", *ctl]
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


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("--netlist", default=str(netlist.default_netlist(CELL)))
    ap.add_argument("--report", default=None)
    a = ap.parse_args(argv)
    try:
        sp = netlist.spec()
        netlist.read_subckt(a.netlist, CELL, sp)
        ch = sp["characterisation"]
        slews = ch["input_slews_ns"]
        loads = ch["loads_pf"] + [ch["bitline_load_pf"]]
        jobs = []
        for t in TEMPS:
            d, keys = deck(sp, a.netlist, t, slews, loads)
            jobs.append(dict(folder=netlist.run_dir(CELL, "slow_corner", f"T{t}"), deck=d, keys=keys, timeout=600))
        t0 = time.monotonic()
        res = run_parallel(jobs)
        secs = time.monotonic() - t0
    except (CharError, netlist.NetlistError, KeyError) as e:
        print(f"FAIL slow_corner: {e}")
        return 1
    delay = {}
    for t, r in zip(TEMPS, res):
        for i in range(len(slews)):
            for j in range(len(loads)):
                k = f"s{i}c{j}"
                for e in "rf":
                    delay[(t, e, i, j)] = (r[f"to_{e}_{k}"] - r[f"ti_{e}_{k}"]) * 1e9
    slower, worst, slower_cnt = pick_slower(delay, TEMPS)
    vdd = sp["corners"]["ss"]["vdd"]
    cmd = "python -m char.slow_corner" + (f" --netlist {a.netlist}" if a.netlist != str(netlist.default_netlist(CELL)) else "") + (f" --report {a.report}" if a.report else "")
    rows = ["# Slow corner temperature", "",
            f"Run: `{cmd}` on {datetime.date.today().isoformat()}; 2 ngspice runs (one thread each), {secs:.0f} s wall time.",
            f"Bench: char/slow_corner.py on the CDL netlist of {CELL} (schematic, no parasitics), models ss, VDD {vdd} V "
            f"(spec corners.ss.vdd), TE = 1, GATE = 1 (transparent), D ramps with the spec's input slews, Z loaded "
            f"with the spec's loads and the bit-line load. Delay = D crossing {sp['characterisation']['delay_threshold']:g} VDD "
            "to Z crossing the same level.", "",
            "| D slew (ns) | load (pF) | rise -40 C (ns) | rise 125 C (ns) | fall -40 C (ns) | fall 125 C (ns) |",
            "|---|---|---|---|---|---|"]
    for i, s in enumerate(slews):
        for j, c in enumerate(loads):
            rows.append(f"| {s:g} | {c:g} | {delay[(-40,'r',i,j)]:.4g} | {delay[(125,'r',i,j)]:.4g} | "
                        f"{delay[(-40,'f',i,j)]:.4g} | {delay[(125,'f',i,j)]:.4g} |")
    rows += ["", f"Largest delay: -40 C {worst[-40]:.4g} ns, 125 C {worst[125]:.4g} ns. "
             f"Points where -40 C is slower: {slower_cnt[-40]} of {len(delay)//2}; where 125 C is slower: {slower_cnt[125]} of {len(delay)//2}.",
             f"Slower temperature (by the largest delay): **{slower} C**.",
             (f"The spec's ss temperature (corners.ss.temp = {sp['corners']['ss']['temp']} C) is the slower one and stays."
              if slower == sp["corners"]["ss"]["temp"] else
              f"The spec's ss temperature (corners.ss.temp = {sp['corners']['ss']['temp']} C) is not the slower one; "
              f"it is to become {slower} C."),
             f"Device sizes in the netlist: spec devices.latch_weak = {sp['devices']['latch_weak']}.", ""]
    text = "\n".join(rows)
    if a.report:
        Path(a.report).write_text(text)
    else:
        print(text)
    print(f"PASS slow_corner: slower temperature {slower} C (largest D->Z delay {worst[slower]:.4g} ns)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
