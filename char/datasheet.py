"""Datasheet: the weak latch llsc__dlxz_1 beside the kit's nearest equivalent, one bench for both.

The kit's nearest equivalent (spec cells.llsc__dlxz_1.nearest_kit) is its D latch followed by its 3-state
inverter: sky130_fd_sc_hd__dlxtp_1 Q drives sky130_fd_sc_hd__einvp_1 A, and TE of the pair is einvp's TE.
The pair's Z is the inverse of the stored bit (einvp inverts), ours is the stored bit; each figure below is
given per Z edge, so the polarity does not bias the comparison.

Netlists: ours is build/pex/llsc__dlxz_1.spice (Magic extraction with parasitics, `make pex`). Each kit cell
is copied from the kit's library GDS into a GDS of its own under build/indep/datasheet/kit/ and extracted
the same way as ours, by signoff.extract in pex mode (the kit's SPICE netlists carry no junction areas).

Figures, all from the independent bench (char/indep), one ngspice, the spec's corners:
- area: ours from the areaid.sc box of build/gds/llsc__dlxz_1.gds, the kit cells from their LEF SIZE.
- write delay GATE->Z (TE=1, D opposite to the stored bit, GATE rises), and the transparent path D->Z
  (GATE=1, TE=1), both into the spec's bit-line load, input slew = the middle of the spec's input slews,
  at the typical and the slow corner.
- read delay TE->Z (the 3-state enable: Z starts at the opposite level, left there by an earlier read of
  the opposite bit) into the same load, same corners.
- leakage of the whole cell (VPWR + VPB current times VDD, gmin = spec characterisation.gmin_leakage) at
  27 C and 125 C at the typical and the leaky-hot corner's process and VDD, over 12 states: stored bit 0/1,
  D 0/1, GATE=0, and either TE=1 (Z drives the bit-line load) or TE=0 with the bit-line held at 0 or at VDD
  by a source (its current into Z is the line driver's, not counted).

Run: python -m char.datasheet [--report reports/datasheet.md] [--jobs 2]
Prints one line starting PASS or FAIL; nonzero exit when any figure could not be made.
"""
from __future__ import annotations

import argparse
import datetime
import json
import os
import shlex
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from char.indep import bench, measure, spice

ROOT = Path(__file__).resolve().parents[1]
OURS = "llsc__dlxz_1"
PAIR = "pair_dlxtp_einvp"          # the wrapper subcircuit of the two kit cells, written in the run folder
PINS = ["D", "GATE", "TE", "VGND", "VNB", "VPB", "VPWR", "Z"]
GAP_NS = 10.0                      # time between the set-up steps of a delay probe
T_EDGE_NS = 40.0                   # the measured edge
T_AFTER_NS = 20.0                  # simulated time after it
HOLD_NS = 1.0e6                    # leakage: hold time after the state is written (1 ms)
# Transient accuracy of the delay runs: gear, reltol 1e-4 and trtol 1, no step limit. `--step-check` (what
# `make datasheet` runs; CI does not, for its time budget) runs the delay probes of both delay corners, ours and
# the kit pair, again with a 5 ps step limit (STEP_OPTIONS) and fails unless every delay lies within STEP_REL
# (0.2%) and every transition within STEP_REL_TR (1%) of those runs; the step-limited runs take about seven
# times as long. CI tests the comparison (step_offs) at its limits on made-up figures.
TRAN_OPTIONS = "method=gear reltol=1e-4 trtol=1"
STEP_T_MAX_NS = 0.005
STEP_OPTIONS = "method=gear reltol=1e-4"
STEP_REL = 0.002
STEP_REL_TR = 0.01
LEAK_TEMPS = (27.0, 125.0)


class DatasheetError(RuntimeError):
    pass


def rel(p: Path) -> str:
    p = Path(p).resolve()
    return str(p.relative_to(ROOT)) if p.is_relative_to(ROOT) else str(p)


def now() -> str:
    return datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")


# ------------------------------------------------------------------------------------------ inputs
def kit_root() -> Path:
    v = os.environ.get("PDK_ROOT")
    if not v:
        raise DatasheetError("environment variable PDK_ROOT is not set")
    return Path(v) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"


def kit_lef_size(cell: str) -> tuple[float, float]:
    lef = kit_root() / "lef" / "sky130_fd_sc_hd.lef"
    if not lef.is_file():
        raise DatasheetError(f"kit LEF missing: {lef}")
    inside = False
    for ln in lef.read_text().splitlines():
        tok = ln.split()
        if tok[:2] == ["MACRO", cell]:
            inside = True
        elif inside and tok[:1] == ["SIZE"]:
            return float(tok[1]), float(tok[3])
        elif inside and tok[:2] == ["END", cell]:
            break
    raise DatasheetError(f"no SIZE for {cell} in the kit LEF")


def our_area(sp: dict, cell: str) -> tuple[float, float, str]:
    import klayout.db as db
    gds = ROOT / "build" / "gds" / f"{cell}.gds"
    if not gds.is_file():
        raise DatasheetError(f"{gds} missing (run `make cells`)")
    ly = db.Layout()
    ly.read(str(gds))
    if not ly.has_cell(cell):
        raise DatasheetError(f"{gds} holds no cell {cell}")
    li = ly.find_layer(81, 4)
    if li is None:
        raise DatasheetError(f"{gds} has no areaid.sc (81/4) shape")
    box = ly.cell(cell).dbbox_per_layer(li)
    w, h = box.width(), box.height()
    if abs(h - float(sp["template"]["height"])) > 1e-6:
        raise DatasheetError(f"{cell}: areaid.sc box height {h} differs from the template height")
    return w, h, f"areaid.sc box of build/gds/{cell}.gds"


def kit_netlists(sp: dict, cells: list[str], folder: Path, command: str) -> tuple[dict, list[dict]]:
    """Extract each kit cell from a GDS of its own with signoff.extract (pex mode); return paths, run records."""
    import klayout.db as db
    from signoff import extract as sx
    from signoff.common import GateError
    gds_lib = kit_root() / "gds" / "sky130_fd_sc_hd.gds"
    cdl = kit_root() / "cdl" / "sky130_fd_sc_hd.cdl"
    for p in (gds_lib, cdl):
        if not p.is_file():
            raise DatasheetError(f"kit file missing: {p}")
    gds_dir = spice.fresh_dir(folder / "gds")
    src = db.Layout()
    src.read(str(gds_lib))
    sp2 = json.loads(json.dumps(sp))
    out, runs = {}, []
    for cell in cells:
        if not src.has_cell(cell):
            raise DatasheetError(f"{cell} is not in the kit GDS")
        ly = db.Layout()
        ly.dbu = src.dbu
        top = ly.create_cell(cell)
        top.copy_tree(src.cell(cell))
        opt = db.SaveLayoutOptions()
        opt.write_context_info = False
        ly.write(str(gds_dir / f"{cell}.gds"), opt)
        sp2["cells"][cell] = {"pins": spice.subckt_ports(cdl, cell)}
        t0 = time.monotonic()
        date = now()
        try:
            path, summary = sx.extract(cell, "pex", gds_dir, [], cdl, sp2, build=folder / "extract")
        except GateError as e:
            raise DatasheetError(f"extraction of {cell} failed: {e}")
        runs.append({"id": f"X-{cell.split('__')[1]}", "what": f"Magic pex extraction of {cell}",
                     "command": f"{command} (calls signoff.extract, mode pex)",
                     "date": date, "folder": rel(Path(path).parent),
                     "seconds": round(time.monotonic() - t0, 1), "summary": summary})
        out[cell] = Path(path)
    return out, runs


def pair_wrapper(folder: Path, latch: str, latch_nl: Path, einv: str, einv_nl: Path) -> Path:
    """The two kit cells as one subcircuit with our pin list: latch Q drives the 3-state inverter's A."""
    lp = spice.subckt_ports(latch_nl, latch)
    ep = spice.subckt_ports(einv_nl, einv)
    lmap = {"D": "D", "GATE": "GATE", "Q": "q", "VGND": "VGND", "VNB": "VNB", "VPB": "VPB", "VPWR": "VPWR"}
    emap = {"A": "q", "TE": "TE", "Z": "Z", "VGND": "VGND", "VNB": "VNB", "VPB": "VPB", "VPWR": "VPWR"}
    for ports, m, c in ((lp, lmap, latch), (ep, emap, einv)):
        if sorted(ports) != sorted(m):
            raise DatasheetError(f"{c}: extracted ports {ports} are not {sorted(m)}")
    text = (f"* The kit's latch followed by its 3-state inverter, for the datasheet bench.\n"
            f".subckt {PAIR} {' '.join(PINS)}\n"
            f"xlatch {' '.join(lmap[p] for p in lp)} {latch}\n"
            f"xeinv {' '.join(emap[p] for p in ep)} {einv}\n"
            f".ends\n")
    folder.mkdir(parents=True, exist_ok=True)
    p = folder / f"{PAIR}.sp"
    p.write_text(text)
    return p


# ------------------------------------------------------------------------------------------ probes
def z_level(design: str, stored: int) -> int:
    return stored if design == "ours" else 1 - stored


def delay_probes(design: str, cell: str, ports: list[str], slew: float, ramp: float, load: float):
    probes = []
    g = GAP_NS
    for s in (0, 1):
        n = 1 - s
        # write: store s, close, present !s, open GATE (the measured edge)
        p = bench.Probe(f"{design}_w{s}", cell, ports, {"D": s, "GATE": 1, "TE": 1},
                        [(g, "GATE", 0, ramp), (2 * g, "D", n, ramp), (T_EDGE_NS, "GATE", 1, ramp)],
                        {"Z": load})
        p.info = {"kind": "write GATE->Z", "design": design, "in": "GATE", "in_rising": True,
                  "z0": z_level(design, s), "z1": z_level(design, n)}
        probes.append(p)
        # transparent: GATE=1, D changes
        p = bench.Probe(f"{design}_t{s}", cell, ports, {"D": s, "GATE": 1, "TE": 1},
                        [(T_EDGE_NS, "D", n, ramp)], {"Z": load})
        p.info = {"kind": "transparent D->Z", "design": design, "in": "D", "in_rising": n == 1,
                  "z0": z_level(design, s), "z1": z_level(design, n)}
        probes.append(p)
        # read: the line is left at the level of the opposite bit, then TE rises on stored bit s
        p = bench.Probe(f"{design}_r{s}", cell, ports, {"D": n, "GATE": 1, "TE": 1},
                        [(g, "TE", 0, ramp), (2 * g, "D", s, ramp), (3 * g, "GATE", 0, ramp),
                         (T_EDGE_NS, "TE", 1, ramp)], {"Z": load})
        p.info = {"kind": "read TE->Z", "design": design, "in": "TE", "in_rising": True,
                  "z0": z_level(design, n), "z1": z_level(design, s)}
        probes.append(p)
    return probes


LEAK_MODES = ("TE=1", "TE=0, line at 0", "TE=0, line at VDD")


def leak_probes(design: str, cell: str, ports: list[str], load: float):
    probes = []
    for s in (0, 1):
        for d in (0, 1):
            for k, mode in enumerate(LEAK_MODES):
                te = 1 if k == 0 else 0
                p = bench.Probe(f"{design}_l{s}{d}{k}", cell, ports, {"D": s, "GATE": 1, "TE": te},
                                [(1.0, "GATE", 0, 0.1), (2.0, "D", d, 0.1)])
                if te:
                    p.loads = {"Z": load}
                else:
                    p.holds = {"Z": k - 1}
                p.info = {"design": design, "stored": s, "D": d, "mode": mode}
                probes.append(p)
    return probes


# ------------------------------------------------------------------------------------------ runs
def run_delay(sp, corner, includes, probes, folder, slew, ramp, t_max_ns=None, options=TRAN_OPTIONS):
    """Delays and transitions of the delay probes in one ngspice run. t_max_ns and options: the step limit
    and the transient options (the datasheet uses no limit and TRAN_OPTIONS; tests/test_indep_datasheet.py
    compares them with a run under a step limit)."""
    vdd = corner["vdd"]
    d = bench.deck(sp, corner, includes, probes, T_EDGE_NS + T_AFTER_NS, t_max_ns, options=options,
                   title="datasheet delays")
    date = now()
    raw, log, dt = spice.run(folder, d)
    res = []
    for p in probes:
        i = p.info
        lvl = measure.level(raw, p, "Z", T_EDGE_NS - 0.01)
        if abs(lvl - vdd * i["z0"]) > 0.1 * vdd:
            raise DatasheetError(f"{folder.name}/{p.name}: Z at {lvl:.3f} V before the edge, expected "
                                 f"{vdd * i['z0']:.2f} V (the state was not set up)")
        rising = i["z1"] == 1
        dly = measure.delay(raw, p, T_EDGE_NS, ramp, i["in_rising"], "Z", rising, vdd,
                            sp["characterisation"]["delay_threshold"])
        lo, hi = sp["characterisation"]["slew_thresholds"]
        tr = measure.transition(raw, p, T_EDGE_NS, "Z", rising, vdd, lo, hi)
        res.append({**i, "probe": p.name, "z_edge": "rise" if rising else "fall", "delay_ns": dly,
                    "transition_ns": tr})
    return res, {"date": date, "seconds": round(dt, 1), "folder": rel(folder)}


def run_leak(sp, corner, includes, probes, folder):
    vdd = corner["vdd"]
    g = sp["characterisation"]["gmin_leakage"]
    d = bench.deck(sp, corner, includes, probes, HOLD_NS, None,
                   options=f"method=gear gmin={g:g} abstol=1e-16 reltol=1e-4 vntol=1e-9",
                   title="datasheet leakage")
    date = now()
    raw, log, dt = spice.run(folder, d)
    res = []
    for p in probes:
        i = p.info
        if i["mode"] == "TE=1":
            want = z_level(i["design"], i["stored"])
            lvl = measure.level(raw, p, "Z", HOLD_NS)
            if abs(lvl - vdd * want) > 0.1 * vdd:
                raise DatasheetError(f"{folder.name}/{p.name}: Z at {lvl:.3f} V, expected {vdd * want:.2f} V "
                                     f"(stored bit not held)")
        cur = measure.settled_leakage(raw, p, HOLD_NS)
        res.append({**i, "probe": p.name, "current_a": cur, "power_w": cur * vdd})
    return res, {"date": date, "seconds": round(dt, 1), "folder": rel(folder)}


def leak_row(res: list[dict], c: dict, rid: str) -> dict:
    """One row of the leakage summary: per design the mean, least and greatest power of its 12 states."""
    row = {"label": f"{c['process']}, {c['vdd']:g} V", "temp": c["temp"], "run": rid}
    for des in ("ours", "kit"):
        v = [r["power_w"] for r in res if r["design"] == des]
        if len(v) != 12:
            raise DatasheetError(f"{rid}: {len(v)} leakage states for {des}, expected 12")
        row[f"{des}_mean"] = sum(v) / len(v)
        row[f"{des}_min"] = min(v)
        row[f"{des}_max"] = max(v)
    return row


def corner_by_role(sp, role):
    for name, c in sp["corners"].items():
        if isinstance(c, dict) and c.get("role") == role:
            return name
    raise DatasheetError(f"the spec names no corner with role {role}")


# ------------------------------------------------------------------------------------------ report
def fmt_ps(ns):
    return f"{ns * 1000:.1f}"


def write_report(path: Path, data: dict):
    d = data
    L = []
    L.append("# Datasheet: llsc__dlxz_1 beside the kit's latch and 3-state inverter")
    L.append("")
    L.append(f"Made by `{d['command']}` on {d['date']}. Every figure names its run (R... / X...), listed at the "
             f"end with its command, date and run folder. All simulations: ngspice "
             f"({d['ngspice']}), models of the kit's combined library, one thread per run, the independent "
             f"bench of char/indep (its own decks, stimuli and measurements).")
    L.append("")
    L.append("Compared: ours, `llsc__dlxz_1` (one cell: latch and stacked 3-state output), against the kit's "
             "nearest equivalent, `sky130_fd_sc_hd__dlxtp_1` followed by `sky130_fd_sc_hd__einvp_1` "
             "(latch Q into the 3-state inverter's A). Ours drives Z with the stored bit, the kit pair with "
             "its inverse; figures are given per Z edge. Both are simulated from Magic extractions with "
             "parasitics made the same way (signoff.extract, pex mode): ours from its own GDS, the kit cells "
             "from GDS copies of their layouts in the kit library.")
    L.append("")
    L.append("## Area")
    L.append("")
    L.append("| design | cells | width x height (um) | area (um2) | source | run |")
    L.append("|---|---|---|---|---|---|")
    for row in d["area"]:
        L.append(f"| {row['design']} | {row['cells']} | {row['size']} | {row['area']:.3f} | {row['source']} | "
                 f"{row['run']} |")
    L.append("")
    a_o = d["area"][0]["area"]
    a_k = d["area"][-1]["area"]
    L.append(f"Ours is {a_o / a_k:.2f} times the kit pair's area. The kit cells are 2.72 um high, ours "
             f"{d['height']} um (the project's template).")
    L.append("")
    L.append("## Delays")
    L.append("")
    L.append(f"Input slew {d['slew_ns']} ns (20%-80%, linear ramp), load {d['load_pf']} pF (the spec's "
             f"bit-line load) on Z, delays from 50% of the input to 50% of Z, transitions 20%-80% of Z. "
             f"Values in ps.")
    L.append("")
    L.append("| corner | path | Z edge | ours delay | kit pair delay | ours / kit | ours transition | "
             "kit transition | run |")
    L.append("|---|---|---|---|---|---|---|---|---|")
    for row in d["delays"]:
        L.append(f"| {row['corner']} | {row['kind']} | {row['z_edge']} | {fmt_ps(row['ours'])} | "
                 f"{fmt_ps(row['kit'])} | {row['ours'] / row['kit']:.2f} | {fmt_ps(row['ours_tr'])} | "
                 f"{fmt_ps(row['kit_tr'])} | {row['run']} |")
    L.append("")
    L.append("## Leakage of the whole cell")
    L.append("")
    L.append("VPWR + VPB current times VDD, after a hold of "
             f"{HOLD_NS / 1000:.0f} us with the state written (the current at the end of the hold agrees within "
             f"1% with the current at half of it). gmin {d['gmin']:g} S. 12 states per design: stored bit 0/1, "
             "D 0/1, GATE=0, and TE=1 (Z drives the load) or TE=0 with the bit-line held at 0 or at VDD. "
             "Values in pW.")
    L.append("")
    L.append("| process, VDD | T (C) | ours mean | ours min | ours max | kit mean | kit min | kit max | "
             "kit mean / ours mean | run |")
    L.append("|---|---|---|---|---|---|---|---|---|---|")
    for row in d["leak_summary"]:
        L.append(f"| {row['label']} | {row['temp']:g} | {row['ours_mean'] * 1e12:.2f} | "
                 f"{row['ours_min'] * 1e12:.2f} | {row['ours_max'] * 1e12:.2f} | "
                 f"{row['kit_mean'] * 1e12:.2f} | {row['kit_min'] * 1e12:.2f} | {row['kit_max'] * 1e12:.2f} | "
                 f"{row['kit_mean'] / row['ours_mean']:.2f} | {row['run']} |")
    L.append("")
    L.append("Per state (pW):")
    L.append("")
    cols = [f"{r['label']} {r['temp']:g} C ({r['run']})" for r in d["leak_summary"]]
    L.append("| design | stored | D | TE / line | " + " | ".join(cols) + " |")
    L.append("|---|---|---|---|" + "---|" * len(cols))
    for key, vals in d["leak_states"]:
        L.append(f"| {key[0]} | {key[1]} | {key[2]} | {key[3]} | " + " | ".join(f"{v * 1e12:.2f}" for v in vals)
                 + " |")
    L.append("")
    L.append("## Not measured")
    L.append("")
    for n in d["not_measured"]:
        L.append(f"- {n}")
    L.append("")
    L.append("## Runs")
    L.append("")
    L.append("| run | what | command | date | folder | seconds |")
    L.append("|---|---|---|---|---|---|")
    for r in d["runs"]:
        L.append(f"| {r['id']} | {r['what']} | `{r['command']}` | {r['date']} | {r['folder']} | {r['seconds']} |")
    L.append("")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(L))


NOT_MEASURED = [
    "Ours has no pin on its stored node, so its write delay is given as GATE->Z (and D->Z with GATE=1) at the "
    "3-state output, not to an internal Q; the kit pair is measured at the same pin Z for the same reason.",
    "Switching energy and input capacitance are not in this datasheet (the Liberty files carry them; this "
    "report does not compare them).",
    "Leakage at the slow corner and at -40 C is not reported here (the request asks for 27 C and 125 C).",
    "The bit-line current into Z with TE=0 is not counted in the cell's leakage (it is drawn from the line's "
    "driver); the 3-state output's off leakage as seen by a shared bit-line is a macro figure, not made here.",
    "Only the nominal RC extraction exists (no min/max RC corners).",
    "The other cells the request places beside kit cells (the strong latch, NAND2, AOI22, OAI21) are not drawn "
    "yet and are not in this datasheet.",
]


def step_offs(base: dict, fine: dict) -> list[str]:
    """Figures of the datasheet's delay runs (base) off those of the step-limited runs (fine) by more than
    STEP_REL (delays) or STEP_REL_TR (transitions), relative to the step-limited value; keys must agree."""
    if base.keys() != fine.keys() or not base:
        return [f"keys differ: {sorted(set(base) ^ set(fine))[:6]} (or none)"]
    off = []
    for k, (d, tr) in base.items():
        fd, ftr = fine[k]
        if abs(d - fd) > STEP_REL * abs(fd):
            off.append(f"{k}: delay {d * 1000:.2f} ps, with the step limit {fd * 1000:.2f} ps")
        if abs(tr - ftr) > STEP_REL_TR * abs(ftr):
            off.append(f"{k}: transition {tr * 1000:.2f} ps, with the step limit {ftr * 1000:.2f} ps")
    return off


def step_check(a, p: dict) -> str:
    """The delay probes of both delay corners again with a 5 ps step limit (two ngspice runs at once, on the
    same prepared inputs p), compared with the datasheet run just made in a.build (its results.json). Returns a
    summary; raises on a miss."""
    data = json.loads((Path(a.build) / "results.json").read_text())
    runs = {r["id"]: r for r in data["runs"]}
    base = {}
    for r in data["delays"]:
        cn = r["corner"].split()[0]
        if not runs[r["run"]]["folder"].endswith(f"delay_{cn}"):
            raise DatasheetError(f"results.json: delay row {r} does not come from a delay_{cn} run")
        base[(cn, r["kind"], r["z_edge"], "ours")] = (r["ours"], r["ours_tr"])
        base[(cn, r["kind"], r["z_edge"], "kit")] = (r["kit"], r["kit_tr"])
    corners = sorted({k[0] for k in base})

    def go(cn):
        c = spice.corner(p["sp"], cn)
        res, _ = run_delay(p["sp"], c, p["includes"], both_delay_probes(p), p["build"] / f"step_{cn}",
                           p["slew"], p["ramp"], t_max_ns=STEP_T_MAX_NS, options=STEP_OPTIONS)
        return cn, res

    with ThreadPoolExecutor(max_workers=max(1, min(2, a.jobs))) as ex:
        outs = list(ex.map(go, corners))
    fine = {(cn, r["kind"], r["z_edge"], r["design"]): (r["delay_ns"], r["transition_ns"])
            for cn, res in outs for r in res}
    off = step_offs(base, fine)
    if off:
        raise DatasheetError("delays of the datasheet's runs off the 5 ps step runs: " + "; ".join(off))
    dmax = max(abs(base[k][0] - fine[k][0]) / abs(fine[k][0]) for k in base)
    tmax = max(abs(base[k][1] - fine[k][1]) / abs(fine[k][1]) for k in base)
    return (f"step check at {', '.join(corners)}: delays within {dmax * 100:.2f}% (limit {STEP_REL * 100:g}%), "
            f"transitions within {tmax * 100:.2f}% (limit {STEP_REL_TR * 100:g}%) of 5 ps step runs")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--step-check", action="store_true",
                    help="also run the delay probes with a 5 ps step limit and fail unless the figures agree")
    ap.add_argument("--report", type=Path, default=ROOT / "reports" / "datasheet.md")
    ap.add_argument("--jobs", type=int, default=2, help="ngspice runs at once (each on one thread)")
    ap.add_argument("--netlist", type=Path, default=ROOT / "build" / "pex" / f"{OURS}.spice",
                    help="netlist of llsc__dlxz_1 (default the pex extraction)")
    ap.add_argument("--build", type=Path, default=ROOT / "build" / "indep" / "datasheet")
    a = ap.parse_args(argv)
    command = "python -m char.datasheet" + ("" if argv is None and len(sys.argv) <= 1 else
                                            " " + " ".join(shlex.quote(x) for x in (argv or sys.argv[1:])))
    t0 = time.monotonic()
    try:
        p = prepare(a, command)
        n = make(a, command, p)
        step = ("; " + step_check(a, p)) if a.step_check else ""
    except (DatasheetError, spice.SpiceError) as e:
        print(f"FAIL datasheet: {e} ({time.monotonic() - t0:.1f} s)")
        return 1
    except Exception as e:  # a crash is a failure
        print(f"FAIL datasheet: crashed: {type(e).__name__}: {e} ({time.monotonic() - t0:.1f} s)")
        return 2
    print(f"PASS datasheet: {n} figures written to {a.report}{step} ({time.monotonic() - t0:.1f} s)")
    return 0


def prepare(a, command) -> dict:
    """The inputs of every simulation: the spec, the netlists (ours, the two kit cells extracted into
    a.build, their wrapper), the input slew, its ramp and the load; the kit extractions' run records."""
    sp = spice.load_spec()
    cs = sp["characterisation"]
    kit = list(sp["cells"][OURS]["nearest_kit"])
    if len(kit) != 2:
        raise DatasheetError(f"spec nearest_kit of {OURS} is {kit}, expected the latch and the 3-state inverter")
    latch, einv = kit
    if not a.netlist.is_file():
        raise DatasheetError(f"netlist of {OURS} missing: {a.netlist} (run `make pex`)")
    our_ports = spice.subckt_ports(a.netlist, OURS)
    if our_ports != PINS:
        raise DatasheetError(f"{a.netlist}: ports {our_ports}, expected {PINS}")
    build = Path(a.build).resolve()
    build.mkdir(parents=True, exist_ok=True)
    runs = []
    nets, xruns = kit_netlists(sp, kit, build / "kit", command)
    runs += xruns
    wrapper = pair_wrapper(build / "kit", latch, nets[latch], einv, nets[einv])
    includes = [a.netlist, nets[latch], nets[einv], wrapper]
    slews = cs["input_slews_ns"]
    slew = sorted(slews)[len(slews) // 2]
    lo, hi = cs["slew_thresholds"]
    return {"sp": sp, "kit": kit, "build": build, "runs": runs, "includes": includes, "slew": slew,
            "ramp": slew / (hi - lo), "load": float(cs["bitline_load_pf"])}


def both_delay_probes(p: dict) -> list:
    """The delay probes of ours and of the kit pair, for one ngspice run."""
    return (delay_probes("ours", OURS, PINS, p["slew"], p["ramp"], p["load"])
            + delay_probes("kit", PAIR, PINS, p["slew"], p["ramp"], p["load"]))


def make(a, command, p: dict) -> int:
    """Runs every simulation of the datasheet on the prepared inputs p (prepare) and writes the report."""
    sp, kit, build, runs, includes = p["sp"], p["kit"], p["build"], p["runs"], p["includes"]
    cs = sp["characterisation"]
    latch, einv = kit
    slew, ramp, load = p["slew"], p["ramp"], p["load"]

    jobs = []
    delay_corners = [corner_by_role(sp, "typical"), corner_by_role(sp, "slow")]
    for cn in delay_corners:
        c = spice.corner(sp, cn)
        jobs.append(("delay", cn, c, both_delay_probes(p), build / f"delay_{cn}"))
    leak_corners = [corner_by_role(sp, "typical"), corner_by_role(sp, "leaky-hot")]
    for cn in leak_corners:
        for temp in LEAK_TEMPS:
            c = dict(spice.corner(sp, cn))
            c["temp"] = temp
            probes = leak_probes("ours", OURS, PINS, load) + leak_probes("kit", PAIR, PINS, load)
            jobs.append(("leak", cn, c, probes, build / f"leak_{cn}_{temp:g}C"))

    def go(job):
        kind, cn, c, probes, folder = job
        if kind == "delay":
            return run_delay(sp, c, includes, probes, folder, slew, ramp)
        return run_leak(sp, c, includes, probes, folder)

    with ThreadPoolExecutor(max_workers=max(1, a.jobs)) as ex:
        outs = list(ex.map(go, jobs))

    data = {"command": command, "date": now(), "slew_ns": slew, "load_pf": load, "gmin": cs["gmin_leakage"],
            "height": sp["template"]["height"], "not_measured": NOT_MEASURED}
    data["ngspice"] = spice.version()
    # area
    t0 = time.monotonic()
    adate = now()
    w, h, src = our_area(sp, OURS)
    kw = [kit_lef_size(c) for c in kit]
    data["area"] = [
        {"design": "ours", "cells": OURS, "size": f"{w:.2f} x {h:.2f}", "area": w * h, "source": src},
        {"design": "kit", "cells": latch, "size": f"{kw[0][0]:.2f} x {kw[0][1]:.2f}",
         "area": kw[0][0] * kw[0][1], "source": "kit LEF SIZE"},
        {"design": "kit", "cells": einv, "size": f"{kw[1][0]:.2f} x {kw[1][1]:.2f}",
         "area": kw[1][0] * kw[1][1], "source": "kit LEF SIZE"},
        {"design": "kit pair", "cells": f"{latch} + {einv}", "size": "-",
         "area": sum(x * y for x, y in kw), "source": "sum of the two"},
    ]
    for row in data["area"]:
        row["run"] = "A1"
    runs.insert(0, {"id": "A1", "what": "cell sizes read (our GDS, the kit LEF); no simulation", "command": command,
                    "date": adate, "folder": "-", "seconds": round(time.monotonic() - t0, 1)})
    nfig = 4
    delays, leak_summary, states = [], [], {}
    for k, (job, (res, rinfo)) in enumerate(zip(jobs, outs), start=1):
        kind, cn, c, probes, folder = job
        rid = f"R{k}"
        what = (f"delays at {cn} ({c['process']}, {c['vdd']:g} V, {c['temp']:g} C)" if kind == "delay" else
                f"leakage at {c['process']}, {c['vdd']:g} V, {c['temp']:g} C")
        runs.append({"id": rid, "what": what, "command": command, **rinfo})
        if kind == "delay":
            for kname in ("write GATE->Z", "transparent D->Z", "read TE->Z"):
                for edge in ("rise", "fall"):
                    o = [r for r in res if r["design"] == "ours" and r["kind"] == kname and r["z_edge"] == edge]
                    q = [r for r in res if r["design"] == "kit" and r["kind"] == kname and r["z_edge"] == edge]
                    if len(o) != 1 or len(q) != 1:
                        raise DatasheetError(f"{rid}: {kname} {edge}: {len(o)} / {len(q)} results")
                    delays.append({"corner": f"{cn} ({c['process']}, {c['vdd']:g} V, {c['temp']:g} C)",
                                   "kind": kname, "z_edge": edge, "ours": o[0]["delay_ns"],
                                   "kit": q[0]["delay_ns"], "ours_tr": o[0]["transition_ns"],
                                   "kit_tr": q[0]["transition_ns"], "run": rid})
                    nfig += 4
        else:
            leak_summary.append(leak_row(res, c, rid))
            nfig += 6
            for r in res:
                key = (r["design"], r["stored"], r["D"], r["mode"])
                states.setdefault(key, []).append(r["power_w"])
    data["delays"] = delays
    data["leak_summary"] = leak_summary
    data["leak_states"] = sorted(states.items())
    data["runs"] = runs
    (build / "results.json").write_text(json.dumps(data, indent=1, default=str))
    write_report(a.report, data)
    return nfig


if __name__ == "__main__":
    sys.exit(main())
