"""Characterise one cell at the spec's Liberty corners; measurements go to build/char/<cell>/<corner>.json.

Usage: python -m char.characterise --cell llsc__dlxz_1 [--netlist PATH] [--corners tt ss ffhot] [--jobs N]
  --netlist  the cell's netlist: the CDL (default cells/<cell>/<cell>.cdl) or a Magic-extracted netlist with
             parasitics (build/pex/<cell>.spice, same .subckt pin order; --pex picks it).
Each arc kind is one ngspice run (single-threaded) in its own folder build/char/<cell>/<corner>/<job>/; all
runs of all corners go to a pool of --jobs processes (default: LLSC_CHAR_JOBS or the number of cores).
Prints a progress line for every finished run ("  characterise <cell>: k/N <corner> <job> (s)"; --quiet: none)
and then one line starting PASS or FAIL; nonzero exit on failure (any failed run, unparsed or missing result).
"""
import argparse
import datetime
import itertools
import json
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from char import bitline, cells, netlist
from char.arcs import constraint, delay, edge, leakage, pincap, power, tristate
from char.arcs.common import PREP_GAP_NS, T_FIRST, WINDOW_NS
from char.run import CharError, parse_results, run_deck
from signoff.common import spec_for_cell

SCHEMA = 1


def latch_jobs(sp, corner, prof, net):
    D, G, T, Z = prof["data"], prof["enable"], prof["te"], prof["out"]
    jobs = [
        delay.build(sp, corner, prof["cell"], net, D, Z, {G: 1, T: 1}, True, "combinational", "positive_unate"),
        edge.build(sp, corner, prof, net),
        tristate.build_enable(sp, corner, prof, net),
        tristate.build_disable(sp, corner, prof, net),
    ]
    for check in ("setup", "hold"):
        for e in ("rise", "fall"):
            jobs.append(constraint.build(sp, corner, prof, net, check, e))
    g_closed = (1, [(T_FIRST, 0)])        # GATE high (D written), then low before the measured events

    def driven(lv):                       # Z is driven while TE is high
        return [Z] if lv[T] else []
    jobs.append(pincap.build(sp, corner, prof["cell"], net, [
        (D, {G: 1, T: 1}, 0), (D, {G: g_closed, T: 1}, 0),
        (G, {D: 0, T: 1}, 1), (G, {D: 1, T: 1}, 1),
        (T, {D: 0, G: 1}, 1), (T, {D: 1, G: 1}, 1)], driven))
    jobs.append(power.build_inputs(sp, corner, prof["cell"], net, [
        (D, f"!{G}", [({G: g_closed, T: 1}, 0), ({G: g_closed, T: 1}, 1)]),
        (G, None, [({D: 0, T: 1}, 1), ({D: 1, T: 1}, 1)]),
        (T, None, [({D: 0, G: 1}, 1), ({D: 1, G: 1}, 1)])], driven))
    states = []
    for g in (1, 0):
        for t in (0, 1):
            for d in (0, 1):
                for iq in ((d,) if g else (0, 1)):
                    when = "&".join([D if d else f"!{D}", G if g else f"!{G}", T if t else f"!{T}",
                                     "IQ" if iq else "!IQ"])
                    if g:
                        states.append((when, {}, {D: d, G: 1, T: t}))
                    else:
                        states.append((when, {G: [(T_FIRST, 0)], D: [(T_FIRST + PREP_GAP_NS, d)]},
                                       {D: iq, G: 1, T: t}))
    jobs.append(leakage.build(sp, corner, prof["cell"], net, states, driven))
    return jobs


def comb_jobs(sp, corner, prof, net):
    jobs, caps = [], []
    for out, expr in prof["functions"].items():
        for pin in prof["inputs"]:
            held, positive, sense = cells.sensitise(expr, prof["inputs"], pin)
            jobs.append(delay.build(sp, corner, prof["cell"], net, pin, out, held, positive, "combinational", sense,
                                    min_window_ns=WINDOW_NS, from_op=True))
    for pin in prof["inputs"]:
        expr = next(iter(prof["functions"].values()))
        held, _, _ = cells.sensitise(expr, prof["inputs"], pin)
        caps.append((pin, held, 0))
    jobs.append(pincap.build(sp, corner, prof["cell"], net, caps))
    states = []
    for bits in itertools.product((0, 1), repeat=len(prof["inputs"])):
        v = dict(zip(prof["inputs"], bits))
        states.append(("&".join(p if v[p] else f"!{p}" for p in prof["inputs"]), {}, v))
    jobs.append(leakage.build(sp, corner, prof["cell"], net, states))
    return jobs


def tie_jobs(sp, corner, prof, net):
    return [leakage.build(sp, corner, prof["cell"], net, [("", {}, {})])]


def plan(sp, cell, corner, net):
    prof = cells.profile(sp, cell)
    fn = {"latch_tristate": latch_jobs, "combinational": comb_jobs, "tie": tie_jobs}[prof["kind"]]
    return prof, fn(sp, corner, prof, net)


def ngspice_version():
    try:
        r = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60)
    except (OSError, subprocess.TimeoutExpired) as e:
        raise CharError(f"ngspice not runnable: {e}")
    for l in (r.stdout + r.stderr).splitlines():
        if "ngspice-" in l:
            return l.strip(" *")
    raise CharError("ngspice -v printed no version")


# Start order of the runs: the longest kinds first, so that the pool's last minutes are not one long run beside
# idle cores (the results do not depend on the order: every run is its own process and folder).
LONG_FIRST = ("tristate_enable", "setup", "hold", "edge", "delay", "input_power")


def _order(name):
    return next((i for i, p in enumerate(LONG_FIRST) if name.startswith(p)), len(LONG_FIRST))


def characterise(cell, corners, net, jobs_n=None, root=netlist.ROOT, progress=False):
    # the cell's own load index (spec characterisation.cell_loads_pf) stands for loads_pf in every arc
    sp = spec_for_cell(netlist.spec(root), cell, netlist.NetlistError)
    netlist.read_subckt(net, cell, sp)
    version = ngspice_version()
    reach = None
    if cell in (sp["characterisation"].get("bitline_reach") or {}):
        # the load index must reach the cell's read bit-line (char/bitline.py): checked before any arc runs
        ok, msg, cap = bitline.check(sp, cell, net, corners, jobs_n or 2, root)
        if progress:
            print(f"  characterise {cell}: {msg}", flush=True)
        if not ok:
            raise CharError(f"load index does not reach the bit-line: {msg}")
        reach = {"bitline_pf": cap, "check": msg}
    work = []
    profs = {}
    for c in corners:
        netlist.corner(sp, c)
        prof, jobs = plan(sp, cell, c, net)
        profs[c] = prof
        for j in jobs:
            work.append((c, j, netlist.run_dir(cell, c, j.name, root)))
    n = jobs_n or int(os.environ.get("LLSC_CHAR_JOBS", os.cpu_count() or 1))
    finished = []
    if progress:
        print(f"  characterise {cell}: {len(work)} ngspice runs (one per arc kind and corner), {max(1, n)} at once",
              flush=True)

    def one(item):
        c, j, folder = item
        t0 = time.monotonic()
        try:
            log = run_deck(folder, j.deck, timeout=j.timeout)
            res = j.post(parse_results(log, j.keys))
        finally:
            finished.append(j.name)
            if progress:
                print(f"  characterise {cell}: {len(finished)}/{len(work)} {c} {j.name} "
                      f"({time.monotonic() - t0:.0f} s)", flush=True)
        return c, j.name, res, time.monotonic() - t0

    t0 = time.monotonic()
    with ThreadPoolExecutor(max_workers=max(1, n)) as ex:
        order = sorted(work, key=lambda w: _order(w[1].name))
        futs = [ex.submit(one, w) for w in order]
        done, errors = [], []
        for f, w in zip(futs, order):
            try:
                done.append(f.result())
            except (CharError, netlist.NetlistError) as e:
                errors.append(f"{w[0]}/{w[1].name}: {e}")
    if errors:
        raise CharError("; ".join(errors))
    wall = time.monotonic() - t0
    out = {}
    for c in corners:
        cc = netlist.corner(sp, c)
        results = [(name, res, secs) for (cn, name, res, secs) in done if cn == c]
        data = {"schema": SCHEMA, "cell": cell, "corner": c, "process": cc["process"], "vdd": cc["vdd"],
                "temp": cc["temp"], "kind": profs[c]["kind"], "profile": {k: v for k, v in profs[c].items()
                                                                       if k not in ("pins",)},
                "pins": sp["cells"][cell]["pins"],
                "netlist": os.path.relpath(Path(net).resolve(), Path(root).resolve()),
                "netlist_canonical_sha256": netlist.canonical_sha256(net), "simulator": version,
                "date": datetime.date.today().isoformat(),
                "characterisation": sp["characterisation"],
                "bitline_reach": reach,
                "jobs": {name: {"seconds": round(secs, 1)} for name, _, secs in results},
                "results": {name: res for name, res, _ in results}}
        p = Path(root) / "build" / "char" / cell / f"{c}.json"
        p.parent.mkdir(parents=True, exist_ok=True)
        p.write_text(json.dumps(data, indent=1, sort_keys=True) + "\n")
        out[c] = p
    return out, wall


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--cell", required=True)
    ap.add_argument("--netlist", default=None)
    ap.add_argument("--pex", action="store_true", help="use build/pex/<cell>.spice")
    ap.add_argument("--corners", nargs="*", default=None)
    ap.add_argument("--jobs", type=int, default=None)
    ap.add_argument("--quiet", action="store_true", help="no progress lines (one per finished run), the verdict only")
    a = ap.parse_args(argv)
    try:
        sp = netlist.spec()
        net = Path(a.netlist) if a.netlist else (netlist.pex_netlist(a.cell) if a.pex else netlist.default_netlist(a.cell))
        corners = a.corners or sp["corners"]["liberty_corners"]
        paths, wall = characterise(a.cell, corners, net, a.jobs, progress=not a.quiet)
    except (CharError, netlist.NetlistError, KeyError, OSError) as e:
        print(f"FAIL characterise {a.cell}: {e}")
        return 1
    print(f"PASS characterise {a.cell}: {' '.join(str(p) for p in paths.values())} ({wall:.0f} s)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
