"""Step study: the characteriser's transient settings against runs with a 5 ps step limit.

Every characterisation transient runs with char.netlist.OPTIONS_TRAN (gear, reltol 1e-4, trtol 1, chgtol
1e-16 C: tighter than ngspice's defaults of trtol 7 and chgtol 1e-14 C, which is larger than the charge of a
latch node) and a largest internal step of char.arcs.common.TRAN_MAX_STEP_PS. This study runs each transient
job of one cell at one corner twice, the production deck and a reference deck that differs only in the largest
internal step, REF_STEP_PS (the print step set to it too), and compares every value the two runs give (delays,
transitions, internal energies, pin capacitances, setup and hold times, three-state disable delays), each
against its limit in LIMITS.
The leakage job is left out: its bench is a settled state read with the leakage options (OPTIONS_LEAK), which
this change does not touch.

Usage: python -m char.step_study --cell llsc__dlxz_1 [--pex] [--corner tt] [--jobs N] [--report PATH]
Prints one line per job, then one line starting PASS or FAIL; nonzero exit on failure (a failed run, a value
outside its limit, a value present in one run and not in the other).
"""
import argparse
import datetime
import math
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from char import netlist
from char.arcs.common import TRAN_MAX_STEP_PS
from char.characterise import plan
from char.run import FAIL_PATTERNS, CharError, parse_results, run_deck
from signoff import provenance

REF_STEP_PS = 5
# Limits per value kind: |production - reference| <= max(rel * |reference|, abs). Delays and transitions take
# the datasheet step check's limits (0.2% and 1%); energies and pin capacitances 1%; setup and hold times one
# bisection step of the constraint bench (char.arcs.constraint: 6.5 ns / 2**11 = 3.2 ps) on each side.
LIMITS = {
    "delay": {"rel": 0.002, "abs": 0.0005},
    "transition": {"rel": 0.01, "abs": 0.0005},
    "energy": {"rel": 0.01, "abs": 1e-6},
    "capacitance": {"rel": 0.01, "abs": 1e-6},
    "constraint": {"rel": 0.0, "abs": 0.0032},
}
_TRAN_RE = re.compile(r"^tran (\S+) (\S+) 0 (\S+)$", re.M)


def reference_deck(deck: str) -> str:
    """The production deck with a REF_STEP_PS step limit on every transient. CharError when the deck does not
    hold the production options or no transient with the production step limit (nothing would be compared)."""
    if netlist.OPTIONS_TRAN not in deck:
        raise CharError("deck does not hold the production options char.netlist.OPTIONS_TRAN")
    d = deck
    d, n_tran = _TRAN_RE.subn(lambda m: f"tran {REF_STEP_PS}p {m.group(2)} 0 {REF_STEP_PS}p", d)
    if n_tran == 0 or f"0 {TRAN_MAX_STEP_PS}p" in d:
        raise CharError("deck holds no transient with the production step limit")
    return d


def kind_of(path: tuple) -> str | None:
    """Value kind of a result leaf from its path of keys (job name first), or None for what is not a
    characterised value (index points, held levels and events of the stimulus)."""
    keys = [str(k) for k in path if not isinstance(k, int)]
    if not keys or "held" in keys or "events_ns" in keys:
        return None
    last = keys[-1]
    if last.startswith("cell_"):
        return "delay"
    if last.endswith("_transition"):
        return "transition"
    if last.endswith("_energy") or last.endswith("_power"):
        return "energy"
    if last.endswith("_constraint"):
        return "constraint"
    if last.endswith("capacitance") or (keys[0] == "pin_capacitance" and last in ("rise", "fall")):
        return "capacitance"
    return None


def leaves(obj, path=()):
    if isinstance(obj, dict):
        for k in sorted(obj):
            yield from leaves(obj[k], path + (k,))
    elif isinstance(obj, (list, tuple)):
        for i, v in enumerate(obj):
            yield from leaves(v, path + (i,))
    elif isinstance(obj, (int, float)) and not isinstance(obj, bool):
        yield path, float(obj)


def compare(prod: dict, ref: dict, limits=LIMITS) -> tuple[list, list, dict]:
    """Compare two result dicts of one job. Returns (failures, unclassified paths, {kind: (worst relative
    deviation, its path, prod, ref)}). A numeric value in one and not in the other is a failure."""
    a, b = dict(leaves(prod)), dict(leaves(ref))
    fails, unknown, worst = [], [], {}
    for p in sorted(set(a) | set(b), key=str):
        if p not in a or p not in b:
            fails.append(f"{'/'.join(map(str, p))}: present in {'production' if p in a else 'reference'} run only")
            continue
        k = kind_of(p)
        if k is None:
            if a[p] != b[p] and not str(p[-1]).startswith("index"):
                unknown.append("/".join(map(str, p)))
            continue
        lim = limits[k]
        dev = abs(a[p] - b[p])
        allowed = max(lim["rel"] * abs(b[p]), lim["abs"])
        rel = dev / abs(b[p]) if b[p] else (0.0 if dev == 0 else math.inf)
        if k not in worst or rel > worst[k][0]:
            worst[k] = (rel, "/".join(map(str, p)), a[p], b[p])
        if dev > allowed:
            fails.append(f"{'/'.join(map(str, p))} ({k}): {a[p]:.6g} against {b[p]:.6g} at {REF_STEP_PS} ps "
                         f"(limit {allowed:.3g})")
    return fails, unknown, worst


def study(cell, corner, net, jobs_n=2, root=netlist.ROOT, only=None, reuse=False):
    sp = netlist.spec(root)
    netlist.read_subckt(net, cell, sp)
    provenance.note_netlist(net, root)
    # the deck names the netlist by its path only: a run is reused only when it was made from this netlist
    net_sha = provenance.canonical_sha256(net)
    _, jobs = plan(sp, cell, corner, net)
    jobs = [j for j in jobs if j.name != "leakage" and (not only or j.name in only)]
    if not jobs:
        raise CharError(f"no job to run (--only {only})")
    work = []
    for j in jobs:
        base = Path(root) / "build" / "char" / "step_study" / cell / corner / j.name
        work.append((j, "production", base / "production", j.deck))
        work.append((j, "reference", base / "reference", reference_deck(j.deck)))

    def one(item):
        j, tag, folder, deck = item
        t0 = time.monotonic()
        log, secs, made_from = folder / "deck.log", folder / "deck.seconds", folder / "deck.netlist_sha256"
        if reuse and (folder / "deck.sp").is_file() and (folder / "deck.sp").read_text() == deck and log.is_file() \
                and secs.is_file() and made_from.is_file() and made_from.read_text().strip() == net_sha:
            # --reuse: the run folder holds a finished run of this very deck (its log passed run_deck's checks
            # when it was written; they are applied again here)
            text = log.read_text()
            bad = [l for l in text.splitlines() if not l.startswith("@@") and any(p.search(l) for p in FAIL_PATTERNS)]
            if bad:
                raise CharError(f"{folder}: reused log reports a failure: {bad[:3]}")
            return j.name, tag, j.post(parse_results(text, j.keys)), float(secs.read_text())
        res = j.post(parse_results(run_deck(folder, deck, timeout=4 * j.timeout), j.keys))
        made_from.write_text(net_sha + "\n")
        return j.name, tag, res, time.monotonic() - t0

    with ThreadPoolExecutor(max_workers=max(1, jobs_n)) as ex:
        done = list(ex.map(one, work))
    by = {}
    for name, tag, res, secs in done:
        by.setdefault(name, {})[tag] = (res, secs)
    rows, fails = [], []
    for j in jobs:
        (pr, ps), (rr, rs) = by[j.name]["production"], by[j.name]["reference"]
        f, unknown, worst = compare({j.name: pr}, {j.name: rr})
        if unknown:
            f.append(f"values of no known kind differ: {unknown[:3]}")
        fails += [f"{j.name}: {x}" for x in f]
        steps = sorted({m.group(3) for m in _TRAN_RE.finditer(j.deck)})
        rows.append((j.name, ps, rs, worst, len(f), steps))
    return rows, fails


def report(path, cell, corner, net, rows, fails, wall, reuse=False):
    lines = ["# Step study: the characteriser's transient settings against a 5 ps step limit", "",
             f"Run: `python -m char.step_study --cell {cell} --corner {corner}"
             f"{' --pex' if 'pex' in str(net) else ''}{' --reuse' if reuse else ''} --report {path}` on "
             f"{datetime.date.today().isoformat()} ({wall:.0f} s wall time"
             f"{'; the runs were taken from the run folders of an earlier run of the same decks' if reuse else ''}"
             f"; the seconds below are each run's own). Netlist: "
             f"{Path(net).resolve().relative_to(netlist.ROOT.resolve())}.",
             "",
             f"Production: `{netlist.OPTIONS_TRAN}`, largest internal step {TRAN_MAX_STEP_PS} ps unless named below. Reference: the "
             f"same deck with a {REF_STEP_PS} ps step limit (print step {REF_STEP_PS} ps). The leakage job is not "
             f"run (a settled state read with other options).", "",
             "Limits: " + "; ".join(f"{k} max({v['rel']:.3g} x reference, {v['abs']:g})" for k, v in LIMITS.items())
             + " (ns, pJ, pF).", "",
             "Largest internal step of each job's production deck: "
             + "; ".join(f"{name}: {', '.join(s.removesuffix('p') + ' ps' for s in steps)}"
                         for name, _, _, _, _, steps in rows) + ".", "",
             "| job | production (s) | reference (s) | worst deviation per kind (relative, at) | outside |",
             "|---|---|---|---|---|"]
    for name, ps, rs, worst, nf, _ in rows:
        w = "; ".join(f"{k} {v[0] * 100:.3f}% ({v[1]}: {v[2]:.5g} / {v[3]:.5g})" for k, v in sorted(worst.items()))
        lines.append(f"| {name} | {ps:.0f} | {rs:.0f} | {w} | {nf} |")
    lines += ["", f"Verdict: {'PASS' if not fails else 'FAIL'}; {len(fails)} values outside their limits."]
    lines += [f"- {f}" for f in fails[:20]]
    Path(path).write_text(provenance.append_section("\n".join(lines) + "\n"))


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--cell", required=True)
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--pex", action="store_true")
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--report", default=None)
    ap.add_argument("--only", nargs="*", default=None, help="run only these jobs (names as in the report)")
    ap.add_argument("--reuse", action="store_true",
                    help="take a run folder's log instead of running when its deck is the same text")
    a = ap.parse_args(argv)
    t0 = time.monotonic()
    try:
        net = netlist.pex_netlist(a.cell) if a.pex else netlist.default_netlist(a.cell)
        rows, fails = study(a.cell, a.corner, net, a.jobs, only=a.only, reuse=a.reuse)
    except (CharError, netlist.NetlistError, provenance.ProvenanceError, KeyError, OSError) as e:
        print(f"FAIL step_study {a.cell}: {e}")
        return 1
    wall = time.monotonic() - t0
    for name, ps, rs, worst, nf, _ in rows:
        print(f"  {name}: production {ps:.0f} s, reference {rs:.0f} s, "
              + ", ".join(f"{k} {v[0] * 100:.3f}%" for k, v in sorted(worst.items())) + f"; {nf} outside")
    if a.report:
        report(a.report, a.cell, a.corner, net, rows, fails, wall, a.reuse)
    if fails:
        print(f"FAIL step_study {a.cell} {a.corner}: {len(fails)} values outside their limits: {fails[:3]}")
        return 1
    print(f"PASS step_study {a.cell} {a.corner}: every value within its limit ({wall:.0f} s)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
