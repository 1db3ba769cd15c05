"""Ioff and Ion against channel length for the latch's two device types.

Ioff = |Id| at Vgs=0, |Vds|=VDD (source and bulk at their rail); Ion = |Id| at |Vgs|=|Vds|=VDD.
Devices: spec devices.nfet and devices.pfet at W = devices.w_min_long, L from l_min to 0.50 um (the model bin
edges 0.15 0.18 0.25 0.50 included), corners tt (1.80 V) and ff (1.95 V), at 27 C and 125 C.
Drain and source areas are left at zero, so the figures are channel plus gate-edge leakage only
(junction leakage depends on the layout, not on L). gmin = spec characterisation.gmin_leakage.

What it decides: nothing for the pfet, and only the nfet's candidate: the device-level figures are read
beside the cell-level choice of char/latch_l_sweep.py (reports/latch_l_sweep.md), which sets both lengths.
choose() gives, per device type, the sweep point of least Ioff at ff, 125 C (the spec's leaky-hot corner
process at the hot end) over the whole sweep. For the nfet that point is where the cell-level sweep's choice
must lie (the nfet's Ioff is not monotonic in L across the model bins); the hvt pfet's Ioff keeps falling
up to the longest point, so the pfet's length is a trade against speed that only the cell-level sweep makes.

Usage:  python -m char.ioff_sweep [--report reports/ioff_sweep.md] [--check]
  --check  also fail unless spec devices.latch_weak l_nfet equals the nfet's device-level Ioff minimum.
Prints one line starting PASS or FAIL; nonzero exit on failure.
"""
import argparse
import datetime
import sys
import time
from pathlib import Path

from char import netlist
from char.run import CharError, echo_lines, run_parallel
from signoff import provenance

L_POINTS = [0.15, 0.18, 0.20, 0.225, 0.25, 0.27, 0.30, 0.35, 0.40, 0.50]
RUNS = [("tt", 1.80, 27), ("tt", 1.80, 125), ("ff", 1.95, 27), ("ff", 1.95, 125)]
CHOICE_RUN = ("ff", 125)


def lkey(l):
    return f"{l:.3f}".replace(".", "p")


def deck(sp, proc, vdd, temp, w):
    nf, pf = sp["devices"]["nfet"], sp["devices"]["pfet"]
    lines = [f"* Ioff/Ion sweep {proc} {vdd} V {temp} C",
             f".lib {netlist.model_lib(sp)} {proc}",
             f".temp {temp}",
             netlist.OPTIONS_LEAK.format(gmin=sp["characterisation"]["gmin_leakage"]),
             f"vdd vdd 0 {vdd}"]
    meas = []
    for l in L_POINTS:
        k = lkey(l)
        # nfet off: gate 0, drain VDD; nfet on: gate VDD, drain VDD
        lines += [f"vnoff_{k} dnoff_{k} 0 {vdd}", f"xnoff_{k} dnoff_{k} 0 0 0 {nf} w={w} l={l}",
                  f"vnon_{k} dnon_{k} 0 {vdd}", f"xnon_{k} dnon_{k} vdd 0 0 {nf} w={w} l={l}",
                  # pfet off: source/bulk VDD, gate VDD, drain 0; pfet on: gate 0
                  f"vpoff_{k} dpoff_{k} 0 0", f"xpoff_{k} dpoff_{k} vdd vdd vdd {pf} w={w} l={l}",
                  f"vpon_{k} dpon_{k} 0 0", f"xpon_{k} dpon_{k} 0 vdd vdd {pf} w={w} l={l}"]
        meas += [(f"n_off_{k}", f"abs(i(vnoff_{k}))"), (f"n_on_{k}", f"abs(i(vnon_{k}))"),
                 (f"p_off_{k}", f"abs(i(vpoff_{k}))"), (f"p_on_{k}", f"abs(i(vpon_{k}))")]
    lines += [".control", "op", echo_lines(meas), ".endc", ".end", ""]
    return "\n".join(lines), [m[0] for m in meas]


def sweep(sp, root=netlist.ROOT):
    w = sp["devices"]["w_min_long"]
    jobs = []
    for proc, vdd, temp in RUNS:
        d, keys = deck(sp, proc, vdd, temp, w)
        folder = Path(root) / "build" / "char" / "ioff_sweep" / f"{proc}_{temp}C"
        jobs.append(dict(folder=folder, deck=d, keys=keys, timeout=600))
    res = run_parallel(jobs)
    data = {}
    for (proc, vdd, temp), r in zip(RUNS, res):
        for dev in ("n", "p"):
            for l in L_POINTS:
                data[(dev, proc, temp, l)] = (r[f"{dev}_off_{lkey(l)}"], r[f"{dev}_on_{lkey(l)}"])
    return data, w


def stretch_range(sp):
    lmin = sp["devices"]["l_min"]
    lo, hi = (round(s * lmin, 4) for s in sp["devices"]["stretch"])
    return lo, hi


def choose(sp, data):
    """Per device type, the sweep point of least Ioff at ff, 125 C over the whole sweep; a tie (two points of
    equal least Ioff) is undecided, a CharError."""
    proc, temp = CHOICE_RUN
    out = {}
    for dev in ("n", "p"):
        order = sorted(L_POINTS, key=lambda l: data[(dev, proc, temp, l)][0])
        if data[(dev, proc, temp, order[0])][0] == data[(dev, proc, temp, order[1])][0]:
            raise CharError(f"{dev}fet: least Ioff at {proc} {temp} C shared by L {order[0]:g} and {order[1]:g}")
        out[dev] = order[0]
    return out, stretch_range(sp)


def fmt(x):
    return f"{x:.3g}"


def report(sp, data, w, choice, window, cmd, seconds):
    lo, hi = window
    nf, pf = sp["devices"]["nfet"], sp["devices"]["pfet"]
    today = datetime.date.today().isoformat()
    r = ["# Ioff against channel length (latch devices)", "",
         f"Run: `{cmd}` on {today}; {len(RUNS)} ngspice runs (one thread each) in {seconds:.0f} s wall time.",
         f"Bench: char/ioff_sweep.py. W = {w} um, drain/source areas zero (channel and gate-edge leakage only; "
         f"junction leakage depends on the layout, not on L). gmin = {sp['characterisation']['gmin_leakage']:g} S, "
         "abstol 1e-16, reltol 1e-4, vntol 1e-9; the log was read for `failed` / `Transient op` (none).",
         "Ioff = |Id| at Vgs = 0, |Vds| = VDD; Ion = |Id| at |Vgs| = |Vds| = VDD. Supplies: tt 1.80 V, ff 1.95 V.", ""]
    for dev, name in (("n", nf), ("p", pf)):
        r += [f"## {name}", "",
              "| L (um) | Ioff tt 27 C (pA) | Ioff ff 27 C (pA) | Ioff tt 125 C (pA) | Ioff ff 125 C (pA) | Ion tt 27 C (uA) | Ion ff 125 C (uA) |",
              "|---|---|---|---|---|---|---|"]
        for l in L_POINTS:
            mark = (" **(least ff 125 C)**" if l == choice[dev] else "") + \
                (" (in the stretch range)" if lo - 1e-9 <= l <= hi + 1e-9 else "")
            r.append(f"| {l:g}{mark} | {fmt(data[(dev,'tt',27,l)][0]*1e12)} | {fmt(data[(dev,'ff',27,l)][0]*1e12)} | "
                     f"{fmt(data[(dev,'tt',125,l)][0]*1e12)} | {fmt(data[(dev,'ff',125,l)][0]*1e12)} | "
                     f"{fmt(data[(dev,'tt',27,l)][1]*1e6)} | {fmt(data[(dev,'ff',125,l)][1]*1e6)} |")
        r.append("")
    lw = sp["devices"]["latch_weak"]
    r += ["## Reading", "",
          "The lengths of the weak latch are chosen at cell level, by the leakage of the whole latch against its "
          "nfet and pfet lengths (reports/latch_l_sweep.md, char/latch_l_sweep.py); this device-level sweep shows "
          "why. The design request (first paragraph) asks for channel lengths stretched to 1.5x to 2x the "
          f"minimum ({lo:g} to {hi:g} um here, spec devices.stretch times devices.l_min), after \"A 500 fW/bit "
          "14 fJ/bit-access 4kb Standard-Cell Based Sub-VT Memory in 65nm CMOS\", section II, on its 65 nm "
          "process. On SKY130's model bins the nfet's Ioff is not monotonic in L, and its least is below that range.", ""]
    for dev, name in (("n", nf), ("p", pf)):
        l = choice[dev]
        l0 = sp["devices"]["l_min"]
        a = data[(dev, "ff", 125, l)]
        b = data[(dev, "ff", 125, l0)]
        inr = [x for x in L_POINTS if lo - 1e-9 <= x <= hi + 1e-9]
        best_in = min(inr, key=lambda x: data[(dev, "ff", 125, x)][0])
        r.append(f"- {name}: least Ioff at ff 125 C over the whole sweep at L = {l:g} um: {fmt(a[0]*1e12)} pA "
                 f"against {fmt(b[0]*1e12)} pA at L = {l0:g} um (x{a[0]/b[0]:.2g}); Ion ff 125 C {fmt(a[1]*1e6)} uA "
                 f"against {fmt(b[1]*1e6)} uA (x{a[1]/b[1]:.2g}). The least inside the stretch range: L = "
                 f"{best_in:g} um, {fmt(data[(dev, 'ff', 125, best_in)][0]*1e12)} pA.")
    r.append(f"- The spec's weak latch: devices.latch_weak l_nfet {lw['l_nfet']:g} um, l_pfet {lw['l_pfet']:g} um. "
             "--check requires l_nfet to equal the nfet's device-level minimum above; the pfet's Ioff keeps "
             "falling with L while its drive falls too, so its length is left to the cell-level sweep "
             "(leakage times TE-to-Z delay).")
    floor_pts = [l for l in L_POINTS if 0.18 - 1e-9 <= l <= 0.25 + 1e-9]
    fl = [data[("p", "tt", 27, l)][0] * 1e12 for l in floor_pts]
    best_all = min(L_POINTS, key=lambda l: data[("n", "ff", 125, l)][0])
    r += ["",
          "Notes:",
          f"- hvt floor: at tt 27 C the hvt pfet's Ioff stays between {min(fl):.3g} and {max(fl):.3g} pA for L "
          f"{floor_pts[0]:g} to {floor_pts[-1]:g} um (the floor of about 1.8 pA named in the shared note "
          '"Toolchain facts measured on this kind of machine", section "ngspice 45 with the sky130A models") '
          "and falls only beyond 0.25 um; at 27 C the pfet's L choice hardly matters, so the hot figures decide.",
          "- The nfet's Ioff is not monotonic in L across the model bins (edges 0.15, 0.18, 0.25, 0.50 um): read "
          "the table, not a trend.",
          f"- Over the whole sweep the nfet's least ff 125 C Ioff is at L = {best_all:g} um "
          f"({fmt(data[('n', 'ff', 125, best_all)][0]*1e12)} pA).",
          ""]
    return "\n".join(r)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--report", default=None, help="write the Markdown report here (default: print only)")
    ap.add_argument("--check", action="store_true",
                    help="fail unless spec devices.latch_weak l_nfet equals the nfet's device-level Ioff minimum")
    a = ap.parse_args(argv)
    cmd = "python -m char.ioff_sweep" + (f" --report {a.report}" if a.report else "") + (" --check" if a.check else "")
    try:
        sp = netlist.spec()
        if a.check:                # the spec values --check compares are read before the sweep runs
            lw = (sp.get("devices") or {}).get("latch_weak")
            for k in ("l_nfet", "l_pfet"):
                if not isinstance(lw, dict) or not isinstance(lw.get(k), (int, float)):
                    key = f"devices.latch_weak.{k}" if isinstance(lw, dict) else "devices.latch_weak"
                    raise netlist.NetlistError(f"spec file {netlist.ROOT / 'spec' / 'library.yaml'} lacks the key "
                                               f"'{key}' (l_nfet and l_pfet, numbers), which the report and "
                                               "--check read")
        t0 = time.monotonic()
        data, w = sweep(sp)
        secs = time.monotonic() - t0
        choice, window = choose(sp, data)
        text = provenance.append_section(report(sp, data, w, choice, window, cmd, secs))
        if a.report:
            Path(a.report).write_text(text)
        else:
            print(text)
        if a.check:
            if abs(lw["l_nfet"] - choice["n"]) > 1e-9:
                print(f"FAIL ioff_sweep: spec latch_weak l_nfet={lw['l_nfet']} differs from the nfet's device-level "
                      f"Ioff minimum at ff 125 C, L {choice['n']:g} um")
                return 1
    except (CharError, netlist.NetlistError, provenance.ProvenanceError, KeyError, OSError) as e:
        print(f"FAIL ioff_sweep: {e}")
        return 1
    print(f"PASS ioff_sweep: least ff 125 C Ioff at L nfet {choice['n']:g} um, pfet {choice['p']:g} um"
          + (f"; spec l_nfet {lw['l_nfet']:g} um equals the nfet's" if a.check else "") + f" ({secs:.0f} s)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
