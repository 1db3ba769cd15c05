"""Datasheet: the library's cells beside their nearest kit cells, one bench for all.

Rows: the two latches (below) and every combinational cell of the spec that names a nearest_kit (see
"combinational rows": area, delay and transition of every arc into two of the spec's loads at the typical and
the slow corner, leakage mean, least and greatest over every input state at the three leakage points, and the
list of figures where ours is worse than the kit's).

One section per latch of the library (the spec's cells with a three_state entry): the weak latch llsc__dlxz_1
and the strong latch llsc__dlxz_4, each beside sky130_fd_sc_hd__dlxtp_1 whose Q drives one of the kit's 3-state
inverters sky130_fd_sc_hd__einvp_1/2/4/8 (A), TE of the pair being einvp's TE. The pair's Z is the inverse of
the stored bit (einvp inverts), ours is the stored bit; each figure is given per Z edge, so the polarity does
not bias the comparison.

Which einvp: the one nearest in drive, from a simulation made here (run "pre" at the typical corner): the
enabled output's pull-down current (Z held at VDD by a source while the cell drives 0) and pull-up current
(Z held at 0 while it drives 1) of ours and of each pair; the kit cell with the least sum over the two of
|ln(kit current / our current)| is the nearest. The run fails unless it is the spec's nearest_kit of the latch.

Netlists: ours are build/pex/<cell>.spice (Magic extraction with parasitics, `make pex`). Each kit cell is
copied from the kit's library GDS into a GDS of its own under build/indep/datasheet/kit/ and extracted the
same way as ours, by signoff.extract in pex mode (the kit's SPICE netlists carry no junction areas).

Figures, all from the independent bench (char/indep), one ngspice, the spec's corners:
- area: ours from the areaid.sc box of build/gds/<cell>.gds, the kit cells from their LEF SIZE.
- write delay GATE->Z (TE=1, D opposite to the stored bit, GATE rises), and the transparent path D->Z
  (GATE=1, TE=1), input slew = the middle of the spec's input slews, at the typical and the slow corner, into
  the spec's bit-line load; the strong latch (and its pair) also into a read bit-line of BITLINE_DRIVERS
  disabled copies of its own kind plus the wire (see bitline_pf).
- read delay TE->Z (the 3-state enable: Z starts at the opposite level, left there by an earlier read of
  the opposite bit) into the same loads, same corners.
- leakage of the whole cell (VPWR + VPB current times VDD, gmin = spec characterisation.gmin_leakage) at
  tt 27 C, tt 125 C and the leaky-hot corner (ff 1.95 V 125 C), over 12 states: stored bit 0/1, D 0/1, GATE=0,
  and either TE=1 (Z drives the bit-line load) or TE=0 with the bit-line held at 0 or at VDD by a source (its
  current into Z is the line driver's, not counted).

Run: python -m char.datasheet [--report reports/datasheet.md] [--jobs 2] [--step-check] [--cells ROW ...]
--cells makes only the named rows ('latches' or a combinational cell) and keeps every other row of the existing
report as it is, with its runs; the report's table "Rows and their runs" says which invocation made which rows.
A report that lacks that table or the runs table, or a group it names without its sections or runs, fails.
Prints one line starting PASS or FAIL; nonzero exit when any figure could not be made.
"""
from __future__ import annotations

import argparse
import datetime
import json
import math
import os
import re
import shlex
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from char.indep import bench, measure, spice
from char.indep.probes import LEAK_END_NS, LEAK_OPTIONS
from signoff import provenance

ROOT = Path(__file__).resolve().parents[1]
OURS = "llsc__dlxz_1"              # the weak latch (--netlist)
STRONG = "llsc__dlxz_4"            # the strong latch (--netlist-strong)
KIT_LATCH = "sky130_fd_sc_hd__dlxtp_1"
KIT_EINV = [f"sky130_fd_sc_hd__einvp_{n}" for n in (1, 2, 4, 8)]   # the candidates for the 3-state stage
PINS = ["D", "GATE", "TE", "VGND", "VNB", "VPB", "VPWR", "Z"]
GAP_NS = 10.0                      # time between the set-up steps of a delay probe
T_EDGE_NS = 40.0                   # the measured edge
T_AFTER_NS = 20.0                  # simulated time after it (delay runs into the bit-line load)
T_AFTER_LONG_NS = 40.0             # simulated time after it when a load is larger than 0.05 pF
HOLD_NS = LEAK_END_NS              # leakage: the independent bench's hold (32 s) after the state is written,
                                   # time steps chosen by ngspice (no limit, printed every 1/50 of the hold).
                                   # A 2 ms hold with steps of at most 10 us failed its settle check on the
                                   # strong latch at tt 27 C in two clean-clone runs of 2026-12-18 (state 2:
                                   # 1.459 pA at 1 ms, 1.478 pA at 2 ms, 1.3%, 19 fA): the current read at one
                                   # instant of that hold moved with ngspice's steps and the netlist's element
                                   # order. On the decks of the second such run, the 32 s hold: every state of
                                   # both latches at tt 27 C, tt 125 C (and ffhot, weak latch) within 0.4% of its
                                   # value at half the hold, and within 0.7% of a 64 s hold's. With each latch's
                                   # extracted elements in 12 shuffled orders (seeds 1 to 12) at tt 27 C, the
                                   # 2 ms hold failed the check in 5 orders of the weak and 2 of the strong latch;
                                   # the 32 s hold in none (largest difference 0.56 of the check's limit).
HOLD_TEXT = f"a hold of {HOLD_NS / 1e9:g} s with the state written, time steps chosen by ngspice"
# Transient accuracy of the delay runs: gear, reltol 1e-5 and trtol 1, no step limit (at reltol 1e-4 five
# figures of the strong latch into the spec's bit-line load were off the 5 ps runs by up to 0.24% (delays) and
# 1.6% (transitions)). `--step-check` (what
# `make datasheet` runs; CI does not, for its time budget) runs the delay probes of every delay run again with a
# 5 ps step limit (STEP_OPTIONS) and fails unless every delay lies within STEP_REL (0.2%) and every transition
# within STEP_REL_TR (1%) of those runs. CI tests the comparison (step_offs) at its limits on made-up figures.
TRAN_OPTIONS = "method=gear reltol=1e-5 trtol=1"
STEP_T_MAX_NS = 0.005
STEP_OPTIONS = "method=gear reltol=1e-4"
STEP_REL = 0.002
STEP_REL_TR = 0.01
# Leakage corners: (corner role, temperature C)
LEAK_POINTS = (("typical", 27.0), ("typical", 125.0), ("leaky-hot", 125.0))
# Drive currents: Z held at the opposite rail this long after GATE closed (TE=1 from the start)
DRIVE_NS = 10.0
# Disabled Z capacitance: Z ramps 0 -> VDD from ZCAP_T0_NS over ZCAP_RAMP_NS; the charge its source delivers
# up to ZCAP_SETTLE_NS after the ramp's end, over VDD
ZCAP_T0_NS = 5.0
ZCAP_RAMP_NS = 1.0
ZCAP_SETTLE_NS = 4.0
# The strong latch's read bit-line: BITLINE_DRIVERS disabled copies plus BITLINE_DRIVERS x BITLINE_UM_PER_DRIVER
# of met2 at BITLINE_AF_PER_UM: minimum-width met2 (0.14 um) over local interconnect, with the nominal figures
# of the ngspice extraction style of Magic's sky130A technology file (metal2 over locali: overlap 37.56
# aF/um^2, side overlap 46.28 aF/um per edge): 0.14 x 37.56 + 2 x 46.28 = 97.8 aF/um. The spec's
# characterisation.bitline_wire, where it exists, takes their place.
BITLINE_DRIVERS = 128
BITLINE_UM_PER_DRIVER = 3.33
BITLINE_AF_PER_UM = 97.8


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
    provenance.note_file(lef)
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
    provenance.note_file(gds)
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
        provenance.note_file(p)
    gds_dir = spice.fresh_dir(folder / "gds")
    src = db.Layout()
    src.read(str(gds_lib))
    sp2 = provenance.spec_copy(sp)       # a copy to add the kit cell to; what is read from it is noted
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


def pair_name(einv: str) -> str:
    """The wrapper subcircuit of dlxtp_1 and one einvp (written in the run folder)."""
    return "pair_dlxtp_" + einv.split("__")[1]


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
            f".subckt {pair_name(einv)} {' '.join(PINS)}\n"
            f"xlatch {' '.join(lmap[p] for p in lp)} {latch}\n"
            f"xeinv {' '.join(emap[p] for p in ep)} {einv}\n"
            f".ends\n")
    folder.mkdir(parents=True, exist_ok=True)
    p = folder / f"{pair_name(einv)}.sp"
    p.write_text(text)
    return p


# ------------------------------------------------------------------------------------------ probes
def z_level(design: str, stored: int) -> int:
    return stored if design == "ours" else 1 - stored


def short(cell: str) -> str:
    """A short tag of a cell for probe names: llsc__dlxz_4 -> x4, pair_dlxtp_einvp_2 -> e2."""
    return ("e" if cell.startswith("pair_") else "x") + cell.rsplit("_", 1)[1]


def delay_probes(design: str, cell: str, ports: list[str], slew: float, ramp: float, load: float,
                 latch: str = OURS, tag: str = ""):
    """The six delay probes (write, transparent, read; each Z edge) of one design into one load."""
    probes = []
    g = GAP_NS
    tag = tag or design
    base = {"design": design, "latch": latch, "load_pf": load}
    for s in (0, 1):
        n = 1 - s
        # write: store s, close, present !s, open GATE (the measured edge)
        p = bench.Probe(f"{tag}_w{s}", cell, ports, {"D": s, "GATE": 1, "TE": 1},
                        [(g, "GATE", 0, ramp), (2 * g, "D", n, ramp), (T_EDGE_NS, "GATE", 1, ramp)],
                        {"Z": load})
        p.info = {**base, "kind": "write GATE->Z", "in": "GATE", "in_rising": True,
                  "z0": z_level(design, s), "z1": z_level(design, n)}
        probes.append(p)
        # transparent: GATE=1, D changes
        p = bench.Probe(f"{tag}_t{s}", cell, ports, {"D": s, "GATE": 1, "TE": 1},
                        [(T_EDGE_NS, "D", n, ramp)], {"Z": load})
        p.info = {**base, "kind": "transparent D->Z", "in": "D", "in_rising": n == 1,
                  "z0": z_level(design, s), "z1": z_level(design, n)}
        probes.append(p)
        # read: the line is left at the level of the opposite bit, then TE rises on stored bit s
        p = bench.Probe(f"{tag}_r{s}", cell, ports, {"D": n, "GATE": 1, "TE": 1},
                        [(g, "TE", 0, ramp), (2 * g, "D", s, ramp), (3 * g, "GATE", 0, ramp),
                         (T_EDGE_NS, "TE", 1, ramp)], {"Z": load})
        p.info = {**base, "kind": "read TE->Z", "in": "TE", "in_rising": True,
                  "z0": z_level(design, n), "z1": z_level(design, s)}
        probes.append(p)
    return probes


LEAK_MODES = ("TE=1", "TE=0, line at 0", "TE=0, line at VDD")


def leak_probes(design: str, cell: str, ports: list[str], load: float, latch: str = OURS, tag: str = ""):
    probes = []
    tag = tag or design
    for s in (0, 1):
        for d in (0, 1):
            for k, mode in enumerate(LEAK_MODES):
                te = 1 if k == 0 else 0
                p = bench.Probe(f"{tag}_l{s}{d}{k}", cell, ports, {"D": s, "GATE": 1, "TE": te},
                                [(1.0, "GATE", 0, 0.1), (2.0, "D", d, 0.1)])
                if te:
                    p.loads = {"Z": load}
                else:
                    p.holds = {"Z": k - 1}
                p.info = {"design": design, "latch": latch, "stored": s, "D": d, "mode": mode}
                probes.append(p)
    return probes


def drive_probes(design: str, cell: str, ports: list[str], what: str):
    """The enabled output's pull-down current (Z held at VDD while the cell drives 0) and pull-up current (Z held
    at 0 while it drives 1); TE=1 throughout, the bit written while GATE=1 and held after GATE falls."""
    probes = []
    for drives in (0, 1):
        s = drives if design == "ours" else 1 - drives
        p = bench.Probe(f"{short(cell)}_i{drives}", cell, ports, {"D": s, "GATE": 1, "TE": 1},
                        [(1.0, "GATE", 0, 0.1)])
        p.holds = {"Z": 1 - drives}
        p.info = {"design": design, "cell": what, "drives": drives}
        probes.append(p)
    return probes


def zcap_probes(cell: str, ports: list[str]):
    """Z of a disabled copy (TE=0, bit 0 or 1 held with GATE=0) driven by a source ramping 0 -> VDD."""
    probes = []
    for s in (0, 1):
        p = bench.Probe(f"{short(cell)}_c{s}", cell, ports, {"D": s, "GATE": 1, "TE": 0, "Z": 0},
                        [(1.0, "GATE", 0, 0.1), (ZCAP_T0_NS, "Z", 1, ZCAP_RAMP_NS)])
        p.save_inputs = ("Z",)
        p.info = {"cell": cell, "stored": s}
        probes.append(p)
    return probes


# ------------------------------------------------------------------------------------------ judgements
def nearest_kit(ours: dict, kits: dict) -> tuple[str, dict]:
    """The kit cell nearest ours in drive: ours {edge: A}, kits {cell: {edge: A}} (edges 0 pull-down, 1
    pull-up). Score = sum over the edges of |ln(kit / ours)|; the least wins. Returns (cell, {cell: score})."""
    if not kits:
        raise DatasheetError("no kit 3-state cells to choose from")
    score = {}
    for cell, cur in kits.items():
        if sorted(cur) != sorted(ours) or not ours:
            raise DatasheetError(f"{cell}: drive edges {sorted(cur)} differ from ours {sorted(ours)}")
        for e in ours:
            if not (ours[e] > 0 and cur[e] > 0):
                raise DatasheetError(f"{cell}: drive current not positive (ours {ours[e]}, kit {cur[e]}, edge {e})")
        score[cell] = sum(abs(math.log(cur[e] / ours[e])) for e in ours)
    best = min(score, key=lambda c: score[c])
    return best, score


def check_choice(latch: str, best: str, score: dict, spec_einv: str):
    """DatasheetError unless the simulated nearest kit cell is the one the spec's nearest_kit names."""
    if best != spec_einv:
        raise DatasheetError(f"{latch}: the kit 3-state cell nearest in drive is {best} (scores "
                             + ", ".join(f"{k} {v:.3f}" for k, v in score.items())
                             + f"), the spec's nearest_kit names {spec_einv}")


def bitline_pf(z_caps_pf: list[float], drivers: int, um_per_driver: float, af_per_um: float) -> float:
    """Capacitance (pF) of a read bit-line: drivers x the greatest one-copy Z capacitance, plus the wire."""
    if not z_caps_pf:
        raise DatasheetError("no Z capacitance measured")
    if any(not c > 0 for c in z_caps_pf):
        raise DatasheetError(f"Z capacitance not positive: {z_caps_pf}")
    return drivers * max(z_caps_pf) + drivers * um_per_driver * af_per_um * 1e-6


def bitline_wire(sp: dict) -> tuple[float, float, str]:
    """(um per driver, aF per um, source) of the bit-line wire: the spec's characterisation.bitline_wire if it
    has one, else this module's figures (BITLINE_UM_PER_DRIVER, BITLINE_AF_PER_UM)."""
    w = sp["characterisation"].get("bitline_wire")
    if w is not None:
        try:
            return float(w["um_per_driver"]), float(w["af_per_um"]), "spec characterisation.bitline_wire"
        except (KeyError, TypeError, ValueError):
            raise DatasheetError(f"spec characterisation.bitline_wire unreadable: {w}")
    return BITLINE_UM_PER_DRIVER, BITLINE_AF_PER_UM, "char/datasheet.py (BITLINE_AF_PER_UM)"


# ------------------------------------------------------------------------------------------ runs
def run_delay(sp, corner, includes, probes, folder, slew, ramp, t_max_ns=None, options=TRAN_OPTIONS):
    """Delays and transitions of the delay probes in one ngspice run. t_max_ns and options: the step limit
    and the transient options (the datasheet uses no limit and TRAN_OPTIONS; --step-check compares them with
    a run under a step limit)."""
    after = T_AFTER_LONG_NS if max(p.info["load_pf"] for p in probes) > 0.05 else T_AFTER_NS

    def state_set(raw, p, vdd):
        i = p.info
        lvl = measure.level(raw, p, "Z", T_EDGE_NS - 0.01)
        if abs(lvl - vdd * i["z0"]) > 0.1 * vdd:
            raise DatasheetError(f"{folder.name}/{p.name}: Z at {lvl:.3f} V before the edge, expected "
                                 f"{vdd * i['z0']:.2f} V (the state was not set up)")
        return "Z"

    return delays_run(sp, corner, includes, probes, folder, ramp, T_EDGE_NS, T_EDGE_NS + after, t_max_ns, options,
                      "datasheet delays", state_set)


def delays_run(sp, corner, includes, probes, folder, ramp, t_edge, t_end, t_max_ns, options, title, check):
    """One ngspice run of delay probes whose input edge is at t_edge ns, simulated to t_end ns: for each probe
    check(raw, probe, vdd) checks the output's levels (raising DatasheetError) and names the output net, then its
    delay and transition are measured. Returns the rows and the run's date, seconds and folder."""
    vdd = corner["vdd"]
    d = bench.deck(sp, corner, includes, probes, t_end, t_max_ns, options=options, title=title)
    date = now()
    raw, log, dt = spice.run(folder, d)
    cs = sp["characterisation"]
    res = []
    for p in probes:
        i = p.info
        out = check(raw, p, vdd)
        rising = i["z1"] == 1
        dly = measure.delay(raw, p, t_edge, ramp, i["in_rising"], out, rising, vdd, cs["delay_threshold"])
        lo, hi = cs["slew_thresholds"]
        tr = measure.transition(raw, p, t_edge, out, rising, vdd, lo, hi)
        res.append({**i, "probe": p.name, "z_edge": "rise" if rising else "fall", "delay_ns": dly,
                    "transition_ns": tr})
    return res, {"date": date, "seconds": round(dt, 1), "folder": rel(folder)}


def run_leak(sp, corner, includes, probes, folder):
    def held(raw, p, vdd):
        i = p.info
        if i["mode"] == "TE=1":
            want = z_level(i["design"], i["stored"])
            lvl = measure.level(raw, p, "Z", HOLD_NS)
            if abs(lvl - vdd * want) > 0.1 * vdd:
                raise DatasheetError(f"{folder.name}/{p.name}: Z at {lvl:.3f} V, expected {vdd * want:.2f} V "
                                     f"(stored bit not held)")

    return leakages_run(sp, corner, includes, probes, folder, "datasheet leakage", held)


def leakages_run(sp, corner, includes, probes, folder, title, check):
    """One ngspice run of leakage probes held for HOLD_NS: for each probe check(raw, probe, vdd) checks the
    outputs' levels (raising DatasheetError), then the settled supply current and its power are measured.
    Returns the rows and the run's date, seconds and folder."""
    vdd = corner["vdd"]
    g = sp["characterisation"]["gmin_leakage"]
    d = bench.deck(sp, corner, includes, probes, HOLD_NS, None, options=LEAK_OPTIONS.format(gmin=g), title=title)
    date = now()
    raw, log, dt = spice.run(folder, d)
    res = []
    for p in probes:
        check(raw, p, vdd)
        cur = measure.settled_leakage(raw, p, HOLD_NS)
        res.append({**p.info, "probe": p.name, "current_a": cur, "power_w": cur * vdd})
    return res, {"date": date, "seconds": round(dt, 1), "folder": rel(folder)}


def run_pre(sp, corner, includes, probes, folder, t_max_ns=None, options=TRAN_OPTIONS):
    """Drive currents (probes with info 'drives') and disabled Z capacitances (info 'stored') in one run."""
    vdd = corner["vdd"]
    t_end = max(DRIVE_NS + 1.0, ZCAP_T0_NS + ZCAP_RAMP_NS + ZCAP_SETTLE_NS)
    d = bench.deck(sp, corner, includes, probes, t_end, t_max_ns, options=options,
                   title="datasheet drive currents and disabled Z capacitance")
    date = now()
    raw, log, dt = spice.run(folder, d)
    drive, zcap = [], []
    for p in probes:
        i = p.info
        if "drives" in i:
            # the hold source's current is positive into its + terminal: the cell pulling Z down draws current
            # out of the source (negative), the cell pulling Z up pushes current into it (positive)
            cur = spice.value_at(raw.time, raw[f"i(vh_{p.name}_z)"], DRIVE_NS * measure.NS)
            sign = 1.0 if i["drives"] else -1.0
            if not sign * cur > 0:
                raise DatasheetError(f"{folder.name}/{p.name}: Z source current {cur:.4g} A has the wrong sign "
                                     f"(the cell does not drive {i['drives']})")
            drive.append({**i, "current_a": sign * cur})
        else:
            q = measure.input_charge(raw, p, "Z", ZCAP_T0_NS, ZCAP_T0_NS + ZCAP_RAMP_NS + ZCAP_SETTLE_NS)
            zcap.append({**i, "corner": corner["name"], "cap_pf": q / vdd * 1e12})
    return (drive, zcap), {"date": date, "seconds": round(dt, 1), "folder": rel(folder)}


def leak_row(res: list[dict], c: dict, rid: str, n_states: int = 12) -> dict:
    """One row of the leakage summary: per design the mean, least and greatest power of its n_states states
    (12 for a latch)."""
    row = {"label": f"{c['process']}, {c['vdd']:g} V", "temp": c["temp"], "run": rid}
    for des in ("ours", "kit"):
        v = [r["power_w"] for r in res if r["design"] == des]
        if len(v) != n_states:
            raise DatasheetError(f"{rid}: {len(v)} leakage states for {des}, expected {n_states}")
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


def fmt_pf(pf):
    return f"{pf:.4f}"


def latch_lines(data: dict) -> list[str]:
    """The latches' sections of the report (the kit-inverter choice, the bit-line, one section per latch)."""
    d = data
    L = []
    L.append("## Choice of the kit's 3-state inverter")
    L.append("")
    L.append(f"Each latch is set beside the pair whose 3-state inverter is nearest in drive: the enabled output's "
             f"pull-down current (Z held at VDD by a source while the cell drives 0) and pull-up current (Z held "
             f"at 0 while it drives 1), {DRIVE_NS:g} ns after GATE closed, at {d['drive_corner']}. Score of a kit "
             f"cell: the sum over the two currents of |ln(kit / ours)|; the least score is the nearest. Drive "
             f"current is chosen as the figure because the read delay into a bit-line is set by it, at any load. "
             f"Currents in uA.")
    L.append("")
    L.append("| cell | pull-down (uA) | pull-up (uA) | run |")
    L.append("|---|---|---|---|")
    for row in d["drive"]:
        L.append(f"| {row['cell']} | {row['down'] * 1e6:.2f} | {row['up'] * 1e6:.2f} | {row['run']} |")
    L.append("")
    L.append("| latch | " + " | ".join(f"score {c.split('__')[1]}" for c in KIT_EINV) + " | nearest | spec "
             "nearest_kit | run |")
    L.append("|---|" + "---|" * len(KIT_EINV) + "---|---|---|")
    for row in d["choice"]:
        L.append(f"| {row['latch']} | " + " | ".join(f"{row['score'][c]:.3f}" for c in KIT_EINV)
                 + f" | {row['nearest']} | {row['spec']} | {row['run']} |")
    L.append("")
    b = d["bitline"]
    L.append(f"## Read bit-line of {b['drivers']} strong latches")
    L.append("")
    L.append(f"Z's capacitance to ground of one disabled `{STRONG}` (TE=0, bit 0 or 1 held): Z driven by a source "
             f"ramping 0 to VDD in {ZCAP_RAMP_NS:g} ns, the charge it delivers until {ZCAP_SETTLE_NS:g} ns after "
             f"the ramp's end over VDD, at each delay corner; the greatest is taken. The wire: "
             f"{b['drivers']} x {b['um']:g} um (one row height per driver) of minimum-width met2 (0.14 um) over "
             f"local interconnect at {b['af']:g} aF/um, from the nominal figures of the ngspice extraction style "
             f"of Magic's sky130A technology file (metal2 over locali: overlap 37.56 aF/um2, side overlap "
             f"46.28 aF/um per edge; 0.14 x 37.56 + 2 x 46.28 = 97.8) (figure from {b['wire_source']}). The "
             f"line's neighbours and any metal1 under it are not counted.")
    L.append("")
    L.append("| corner | stored | Z capacitance (fF) | run |")
    L.append("|---|---|---|---|")
    for row in b["caps"]:
        L.append(f"| {row['corner']} | {row['stored']} | {row['cap_pf'] * 1e3:.3f} | {row['run']} |")
    L.append("")
    L.append(f"Bit-line: {b['drivers']} x {b['zmax_pf'] * 1e3:.3f} fF + {b['drivers']} x {b['um']:g} um x "
             f"{b['af']:g} aF/um = **{fmt_pf(b['pf'])} pF** (runs {b['runs']}).")
    L.append("")
    for sec in d["latches"]:
        cell, einv = sec["latch"], sec["einv"]
        L.append(f"## {cell} ({sec['role']}) beside {KIT_LATCH} + {einv}")
        L.append("")
        L.append(f"### Area: {cell}")
        L.append("")
        L.append("| design | cells | width x height (um) | area (um2) | source | run |")
        L.append("|---|---|---|---|---|---|")
        for row in sec["area"]:
            L.append(f"| {row['design']} | {row['cells']} | {row['size']} | {row['area']:.3f} | {row['source']} | "
                     f"{row['run']} |")
        L.append("")
        a_o = sec["area"][0]["area"]
        a_k = sec["area"][-1]["area"]
        L.append(f"Ours is {a_o / a_k:.2f} times the kit pair's area. The kit cells are 2.72 um high, ours "
                 f"{d['height']} um (the project's template).")
        L.append("")
        L.append(f"### Delays: {cell}")
        L.append("")
        loads = sorted({r["load_pf"] for r in sec["delays"]})
        L.append(f"Input slew {d['slew_ns']} ns (20%-80%, linear ramp), loads on Z: "
                 + ", ".join(f"{fmt_pf(x)} pF" + (" (the spec's bit-line load)" if x == d["load_pf"] else
                                                   f" (the read bit-line of {b['drivers']} strong latches)")
                             for x in loads)
                 + ". Delays from 50% of the input to 50% of Z, transitions 20%-80% of Z. Values in ps.")
        L.append("")
        L.append("| corner | load (pF) | path | Z edge | ours delay | kit pair delay | ours / kit | ours transition | "
                 "kit transition | run |")
        L.append("|---|---|---|---|---|---|---|---|---|---|")
        for row in sec["delays"]:
            L.append(f"| {row['corner']} | {fmt_pf(row['load_pf'])} | {row['kind']} | {row['z_edge']} | "
                     f"{fmt_ps(row['ours'])} | {fmt_ps(row['kit'])} | {row['ours'] / row['kit']:.2f} | "
                     f"{fmt_ps(row['ours_tr'])} | {fmt_ps(row['kit_tr'])} | {row['run']} |")
        L.append("")
        L.append(f"### Leakage: {cell}")
        L.append("")
        L.append("Whole cell (kit: both cells of the pair): VPWR + VPB current times VDD, after "
                 f"{HOLD_TEXT} (the current at the end of the hold agrees within 1% or 10 fA with the current at half of it; a "
                 f"run where it does not fails). gmin {d['gmin']:g} S. 12 states per design: stored "
                 "bit 0/1, D 0/1, GATE=0, and TE=1 (Z drives the spec's bit-line load) or TE=0 with the bit-line "
                 "held at 0 or at VDD. Values in pW.")
        L.append("")
        L.append("| process, VDD | T (C) | ours mean | ours min | ours max | kit mean | kit min | kit max | "
                 "kit mean / ours mean | run |")
        L.append("|---|---|---|---|---|---|---|---|---|---|")
        for row in sec["leak_summary"]:
            L.append(f"| {row['label']} | {row['temp']:g} | {row['ours_mean'] * 1e12:.2f} | "
                     f"{row['ours_min'] * 1e12:.2f} | {row['ours_max'] * 1e12:.2f} | "
                     f"{row['kit_mean'] * 1e12:.2f} | {row['kit_min'] * 1e12:.2f} | {row['kit_max'] * 1e12:.2f} | "
                     f"{row['kit_mean'] / row['ours_mean']:.2f} | {row['run']} |")
        L.append("")
        L.append(f"### Leakage per state: {cell}")
        L.append("")
        cols = [f"{r['label']} {r['temp']:g} C ({r['run']})" for r in sec["leak_summary"]]
        L.append("| design | stored | D | TE / line | " + " | ".join(cols) + " |")
        L.append("|---|---|---|---|" + "---|" * len(cols))
        for key, vals in sec["leak_states"]:
            L.append(f"| {key[0]} | {key[1]} | {key[2]} | {key[3]} | "
                     + " | ".join(f"{v * 1e12:.2f}" for v in vals) + " |")
        L.append("")
    return L


def run_line(r: dict) -> str:
    return f"| {r['id']} | {r['what']} | `{r['command']}` | {r['date']} | {r['folder']} | {r['seconds']} |"


ROWS_HEAD = "Rows and their runs"
LATCH_LABEL = f"latches ({OURS}, {STRONG})"


def group_label(key: str) -> str:
    return LATCH_LABEL if key == "latches" else key


def made_line(key: str, command: str, date: str, jobs, wall) -> str:
    return f"| {group_label(key)} | `{command}` | {date} | {jobs} | {wall} |"


def write_report(path: Path, groups: list[dict], ngspice: str, not_measured: list[str], inputs: list):
    """The whole report from its row groups, in the given order. Each group: key ('latches' or a combinational
    cell), lines (its sections), runs (lines of the runs table), made (its line of the rows-and-runs table).
    inputs: the Inputs section's rows (signoff/provenance.py), the last column naming the row groups."""
    L = ["# Datasheet: the library's cells beside their nearest kit cells", ""]
    L.append("Every figure names its run (an id in its row's last column, listed at the end with its command, date "
             "and run folder). The rows of each cell (the two latches together) are made by one invocation of "
             "`python -m char.datasheet`; a run with `--cells` makes only the rows it names and keeps the others "
             f"as they were, with their own runs. The table \"{ROWS_HEAD}\" says which invocation made which rows. "
             f"All simulations: ngspice ({ngspice}), one thread per run, the independent bench of char/indep (its "
             "own decks, stimuli and measurements). Models: the kit's models of the two device types of the "
             "library (sky130_fd_pr__nfet_01v8, sky130_fd_pr__pfet_01v8_hvt), read from the subset library that "
             "char/models.py writes from the kit's combined library (each corner's parameters and the two "
             "devices' model blocks, copied line for line; its gate `python -m char.models --check` holds every "
             "value it gives identical to the combined library's); any other kit device a kit cell uses (the "
             "latch dlxtp_1's sky130_fd_pr__special_nfet_01v8) from the files the kit's corner file of that "
             "process includes for it.")
    L.append("")
    L.append("Compared: each latch of the library (one cell: latch and stacked 3-state output) against "
             f"`{KIT_LATCH}` followed by one of the kit's 3-state inverters (latch Q into the inverter's A); ours drives Z "
             "with the stored bit, the kit pair with its inverse, so the latches' figures are given per Z edge. Each "
             "combinational cell is set against the kit cell the spec names as its nearest_kit. All are simulated from "
             "Magic extractions with parasitics made the same way (signoff.extract, pex mode): ours from their "
             "own GDS, the kit cells from GDS copies of their layouts in the kit library.")
    L += ["", f"## {ROWS_HEAD}", "", "| rows | command | date | ngspice jobs at once | wall time of the command (s) |",
          "|---|---|---|---|---|"]
    L += [g["made"] for g in groups]
    L.append("")
    for g in groups:
        L += g["lines"]
    L += ["## Not measured", ""]
    L += [f"- {n}" for n in not_measured]
    L += ["", "## Runs", "", "| run | what | command | date | folder | seconds |", "|---|---|---|---|---|---|"]
    for g in groups:
        L += g["runs"]
    L.append("")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(provenance.append_section("\n".join(L), inputs))


def section_key(head: str, gates: list[str]) -> str | None:
    """The row group a section heading of the report belongs to ('latches' or a combinational cell), None for the
    generated sections; DatasheetError for a heading this report does not write."""
    if head in (ROWS_HEAD, "Not measured", "Runs", provenance.HEADING[3:]):
        return None
    if head.startswith(("Choice of the kit's 3-state inverter", "Read bit-line of ", f"{OURS} ", f"{STRONG} ")):
        return "latches"
    m = re.fullmatch(r"(\S+) beside (\S+)", head)
    if m and m.group(1) in gates:
        return m.group(1)
    raise DatasheetError(f"section '## {head}' is not one this datasheet writes")


def run_key(rid: str, gates: list[str]) -> str:
    for c in gates:
        if rid.startswith(gate_tag(c) + "-"):
            return c
    if re.fullmatch(r"A1|R\d+|X-\w+", rid):
        return "latches"
    raise DatasheetError(f"run id {rid!r} belongs to no row group")


def read_groups(path: Path, gates: list[str]) -> dict[str, dict]:
    """The row groups of an existing report, to keep those a run with --cells does not make again: per key its
    section lines, its lines of the runs table and its line of the rows-and-runs table. DatasheetError when the
    report is missing, lacks the rows-and-runs table or the runs table, or a group that table names lacks its
    sections or runs, or a row of its figures names a run it does not list."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"report {path} missing: nothing to keep (run without --cells)")
    lines = path.read_text().splitlines()
    heads = [k for k, ln in enumerate(lines) if ln.startswith("## ")]
    if not heads:
        raise DatasheetError(f"{path}: no sections")
    out: dict[str, dict] = {}
    made, runs = {}, {}
    seen = set()
    for n, k in enumerate(heads):
        head = lines[k][3:].strip()
        body = lines[k:heads[n + 1] if n + 1 < len(heads) else len(lines)]
        seen.add(head)
        key = section_key(head, gates)
        if key is not None:
            out.setdefault(key, {"lines": [], "runs": [], "made": None})["lines"] += body
            continue
        rows = [ln for ln in body if ln.startswith("| ") and not ln.startswith(("| rows |", "| run |"))]
        if head == ROWS_HEAD:
            for ln in rows:
                label = ln.split("|")[1].strip()
                key = "latches" if label == LATCH_LABEL else label
                if key != "latches" and key not in gates:
                    raise DatasheetError(f"{path}: rows-and-runs line of an unknown group: {ln}")
                made[key] = ln
        elif head == "Runs":
            for ln in rows:
                rid = ln.split("|")[1].strip()
                runs.setdefault(run_key(rid, gates), []).append(ln)
    for need in (ROWS_HEAD, "Runs"):
        if need not in seen:
            raise DatasheetError(f"{path}: section '## {need}' missing")
    for key in set(out) | set(made) | set(runs):
        if key not in made or key not in out or key not in runs:
            raise DatasheetError(f"{path}: rows of {group_label(key)} incomplete (sections {key in out}, line in "
                                 f"'{ROWS_HEAD}' {key in made}, runs {key in runs})")
        out[key]["made"], out[key]["runs"] = made[key], runs[key]
        ids = {ln.split("|")[1].strip() for ln in runs[key]}
        for ln in out[key]["lines"]:
            if ln.startswith("| ") and not ln.startswith("| design |"):
                last = ln.rstrip().rstrip("|").rsplit("|", 1)[-1].strip()
                if re.fullmatch(r"A1|R\d+|X-\w+|\w+-(A|X|R\d+)", last) and last not in ids:
                    raise DatasheetError(f"{path}: row names run {last}, not listed among the runs of "
                                         f"{group_label(key)}: {ln}")
    return out


NOT_MEASURED = [
    "Ours has no pin on its stored node, so its write delay is given as GATE->Z (and D->Z with GATE=1) at the "
    "3-state output, not to an internal Q; the kit pair is measured at the same pin Z for the same reason.",
    "Switching energy and input capacitance are not in this datasheet (the Liberty files carry them; this "
    "report does not compare them).",
    "Leakage at the slow corner, at -40 C and at ff 1.95 V 27 C is not reported here (the request asks for "
    "tt 27 C, tt 125 C and ff 1.95 V 125 C).",
    "The bit-line current into Z with TE=0 is not counted in the cell's leakage (it is drawn from the line's "
    "driver); the 3-state output's off leakage as seen by a shared bit-line is a macro figure, not made here.",
    "The read bit-line of 128 strong latches is a lumped capacitance (its wire resistance and the other "
    "drivers' off currents are not in the delay runs).",
    "Only the nominal RC extraction exists (no min/max RC corners).",
    "Combinational cells: one assignment of the other inputs per arc (the first in binary order under which "
    "the input toggles the output, as the Liberty arcs take it); other assignments (e.g. AOI22's A1 with B1=1, "
    "B2=0) are not measured.",
]


# ------------------------------------------------------------------------------------------ combinational rows
# Each combinational cell of the spec (a `function`, no three_state entry, a nearest_kit) beside its one kit
# cell: every arc (each input, the other inputs at the first assignment in binary order under which it toggles
# the output, as char/cells.py sensitise() picks it), input rising and falling, into GATE_LOAD_PICKS of the
# spec's loads_pf, at the typical and the slow corner; leakage over every input state at LEAK_POINTS.
GATE_LOAD_PICKS = ("middle", "last")   # of characterisation.loads_pf: 0.01 and 0.04 pF in the spec
GATE_T_EDGE_NS = 5.0                   # the measured input edge (the state is the operating point before it)
GATE_T_AFTER_NS = 20.0                 # simulated time after it


def gate_cells(sp: dict) -> list[str]:
    """The combinational cells of the spec with a nearest_kit, in the spec's order."""
    from char.cells import profile
    from char.netlist import NetlistError
    out = []
    for c, v in sp["cells"].items():
        if not (isinstance(v, dict) and v.get("function") and v.get("inputs") and "three_state" not in v):
            continue
        try:
            prof = profile(sp, c)
        except NetlistError as e:
            raise DatasheetError(f"spec cells.{c}: {e}")
        if prof["kind"] == "combinational" and v.get("nearest_kit"):
            out.append(c)
    return out


def gate_tag(cell: str) -> str:
    """Run ids of a combinational cell's rows start with this: llsc__nand2_1 -> nand2_1."""
    return cell.split("__", 1)[1]


def gate_loads(sp: dict) -> list[float]:
    ls = [float(x) for x in sp["characterisation"]["loads_pf"]]
    if not ls:
        raise DatasheetError("spec characterisation.loads_pf is empty")
    pick = {"middle": ls[len(ls) // 2], "last": ls[-1]}
    return sorted({pick[k] for k in GATE_LOAD_PICKS})


def gate_arcs(sp: dict, cell: str) -> list[dict]:
    """Every arc of a combinational cell: (output, input, the other inputs' values, input edge, the output's
    level before and after the edge), both input edges per input, from the spec's function."""
    from char.cells import evaluate, profile, sensitise
    from char.netlist import NetlistError
    try:
        prof = profile(sp, cell)
        arcs = []
        for out, f in prof["functions"].items():
            for pin in prof["inputs"]:
                side, _, _ = sensitise(f, prof["inputs"], pin)
                for rising in (True, False):
                    v0 = {**side, pin: 0 if rising else 1}
                    v1 = {**side, pin: 1 if rising else 0}
                    arcs.append({"out": out, "pin": pin, "side": dict(side), "in_rising": rising,
                                 "start": v0, "z0": evaluate(f, v0), "z1": evaluate(f, v1)})
    except NetlistError as e:
        raise DatasheetError(f"{cell}: {e}")
    for a in arcs:
        if a["z0"] == a["z1"]:
            raise DatasheetError(f"{cell}: arc {a['pin']} -> {a['out']} does not toggle the output")
    return arcs


def arc_label(a: dict) -> str:
    side = " ".join(f"{k}={v}" for k, v in sorted(a["side"].items()))
    return f"{a['pin']} {'rise' if a['in_rising'] else 'fall'}" + (f" ({side})" if side else "") + f" -> {a['out']}"


def gate_delay_probes(sp: dict, cell: str, design: str, subckt: str, ports: list[str], loads: list[float],
                      ramp: float) -> list:
    probes = []
    outs = sp["cells"][cell]["outputs"]
    for a in gate_arcs(sp, cell):
        for k, load in enumerate(loads):
            name = f"{design[0]}{k}_{a['out']}_{a['pin']}{'r' if a['in_rising'] else 'f'}"
            p = bench.Probe(name, subckt, ports, dict(a["start"]),
                            [(GATE_T_EDGE_NS, a["pin"], 1 - a["start"][a["pin"]], ramp)],
                            {o: load for o in outs})
            p.info = {"design": design, "cell": cell, "load_pf": load, "arc": arc_label(a), "out": a["out"],
                      "in": a["pin"], "in_rising": a["in_rising"], "z0": a["z0"], "z1": a["z1"]}
            probes.append(p)
    return probes


def gate_states(sp: dict, cell: str) -> list[dict]:
    """Every input state of the cell, in binary order of the spec's inputs, with each output's level."""
    import itertools

    from char.cells import evaluate, profile
    prof = profile(sp, cell)
    out = []
    for bits in itertools.product((0, 1), repeat=len(prof["inputs"])):
        v = dict(zip(prof["inputs"], bits))
        out.append({"inputs": v, "outs": {o: evaluate(f, v) for o, f in prof["functions"].items()}})
    return out


def gate_leak_probes(sp: dict, cell: str, design: str, subckt: str, ports: list[str], load: float) -> list:
    probes = []
    outs = sp["cells"][cell]["outputs"]
    for k, s in enumerate(gate_states(sp, cell)):
        p = bench.Probe(f"{design[0]}l{k}", subckt, ports, dict(s["inputs"]), [], {o: load for o in outs})
        p.info = {"design": design, "cell": cell, "state": " ".join(f"{q}={b}" for q, b in s["inputs"].items()),
                  "outs": s["outs"]}
        probes.append(p)
    return probes


def run_gate_delay(sp, corner, includes, probes, folder, ramp, t_max_ns=None, options=TRAN_OPTIONS):
    """Delays and transitions of a combinational cell's delay probes in one ngspice run; the output must sit at
    the function's level before the edge and reach the other level after it."""
    t_end = GATE_T_EDGE_NS + GATE_T_AFTER_NS

    def levels(raw, p, vdd):
        i = p.info
        for when, want in ((GATE_T_EDGE_NS - 0.01, i["z0"]), (t_end, i["z1"])):
            lvl = measure.level(raw, p, i["out"], when)
            if abs(lvl - vdd * want) > 0.1 * vdd:
                raise DatasheetError(f"{folder.name}/{p.name}: {i['out']} at {lvl:.3f} V at {when:g} ns, expected "
                                     f"{vdd * want:.2f} V ({i['design']} cell {p.cell}, arc {i['arc']})")
        return i["out"]

    return delays_run(sp, corner, includes, probes, folder, ramp, GATE_T_EDGE_NS, t_end, t_max_ns, options,
                      "datasheet gate delays", levels)


def run_gate_leak(sp, corner, includes, probes, folder):
    """Leakage power of every input state of a combinational cell (both designs) in one ngspice run; every
    output must hold the function's level at the end of the hold."""
    def held(raw, p, vdd):
        i = p.info
        for o, want in i["outs"].items():
            lvl = measure.level(raw, p, o, HOLD_NS)
            if abs(lvl - vdd * want) > 0.1 * vdd:
                raise DatasheetError(f"{folder.name}/{p.name}: {o} at {lvl:.3f} V with {i['state']}, expected "
                                     f"{vdd * want:.2f} V ({i['design']} cell {p.cell})")

    return leakages_run(sp, corner, includes, probes, folder, "datasheet gate leakage", held)


def prepare_gate(a, command, sp: dict, cell: str, net: Path) -> dict:
    """Inputs of one combinational cell's rows: our netlist (checked against the spec's pins), the kit cell
    extracted from its GDS copy (checked to have the same pins), the models of any other kit device."""
    v = sp["cells"][cell]
    kit = list(v.get("nearest_kit") or [])
    if len(kit) != 1 or not str(kit[0]).startswith("sky130_fd_sc_hd__"):
        raise DatasheetError(f"spec nearest_kit of {cell} is {kit}, expected one sky130_fd_sc_hd cell")
    kit = kit[0]
    if not net.is_file():
        raise DatasheetError(f"netlist of {cell} missing: {net} (run `make pex`)")
    provenance.note_netlist(net)
    ports = spice.subckt_ports(net, cell)
    if ports != list(v["pins"]):
        raise DatasheetError(f"{net}: ports {ports}, expected {list(v['pins'])}")
    build = Path(a.build).resolve() / gate_tag(cell)
    build.mkdir(parents=True, exist_ok=True)
    nets, runs = kit_netlists(sp, [kit], build / "kit", command)
    kports = spice.subckt_ports(nets[kit], kit)
    if sorted(kports) != sorted(ports):
        raise DatasheetError(f"{kit}: extracted ports {kports} are not {cell}'s {ports}")
    for r in runs:
        r["id"] = f"{gate_tag(cell)}-X"
    procs = sorted({str(c["process"]) for c in sp["corners"].values() if isinstance(c, dict) and "process" in c})
    extra = other_devices(sp, [nets[kit], net])
    cs = sp["characterisation"]
    slews = cs["input_slews_ns"]
    slew = sorted(slews)[len(slews) // 2]
    lo, hi = cs["slew_thresholds"]
    return {"sp": sp, "cell": cell, "kit": kit, "build": build, "runs": runs, "ports": ports, "kports": kports,
            "includes": [net, nets[kit]], "extra_devices": extra,
            "extra_models": {proc: kit_device_models(sp, proc, extra) for proc in procs},
            "slew": slew, "ramp": slew / (hi - lo), "loads": gate_loads(sp)}


def gate_delay_jobs(g: dict) -> list[tuple]:
    """(corner name, corner, probes, folder tag) of a combinational cell's delay runs: one per delay corner,
    ours and the kit cell at every load in it."""
    sp = g["sp"]
    out = []
    for cn in (corner_by_role(sp, "typical"), corner_by_role(sp, "slow")):
        probes = (gate_delay_probes(sp, g["cell"], "ours", g["cell"], g["ports"], g["loads"], g["ramp"])
                  + gate_delay_probes(sp, g["cell"], "kit", g["kit"], g["kports"], g["loads"], g["ramp"]))
        out.append((cn, spice.corner(sp, cn), probes, f"delay_{cn}"))
    return out


def gate_jobs(g: dict) -> list[tuple]:
    """Every ngspice run of one combinational cell's rows: (cost, kind, corner name, corner, probes, folder)."""
    sp = g["sp"]
    jobs = [(1, "delay", cn, c, probes, g["build"] / tag) for cn, c, probes, tag in gate_delay_jobs(g)]
    for role, temp in LEAK_POINTS:
        cn = corner_by_role(sp, role)
        c = dict(spice.corner(sp, cn))
        c["temp"] = temp
        probes = (gate_leak_probes(sp, g["cell"], "ours", g["cell"], g["ports"], g["loads"][0])
                  + gate_leak_probes(sp, g["cell"], "kit", g["kit"], g["kports"], g["loads"][0]))
        jobs.append((1, "leak", cn, c, probes, g["build"] / f"leak_{cn}_{temp:g}C"))
    return jobs


def gate_run(g: dict, job: tuple):
    _, kind, cn, c, probes, folder = job
    incs = list(g["includes"]) + g["extra_models"][c["process"]]
    if kind == "delay":
        return run_gate_delay(g["sp"], c, incs, probes, folder, g["ramp"])
    return run_gate_leak(g["sp"], c, incs, probes, folder)


def gate_rows(a, command, g: dict, jobs: list[tuple], outs: list) -> dict:
    """The rows of one combinational cell from its runs (outs in the order of jobs): area, delays, leakage
    summary and per state, and the list of figures where ours is worse than the kit's."""
    sp, cell, kit, tag = g["sp"], g["cell"], g["kit"], gate_tag(g["cell"])
    runs = list(g["runs"])
    t0 = time.monotonic()
    adate = now()
    w, h, src = our_area(sp, cell)
    kw, kh = kit_lef_size(kit)
    area = [{"design": "ours", "cells": cell, "size": f"{w:.2f} x {h:.2f}", "area": w * h, "source": src,
             "run": f"{tag}-A"},
            {"design": "kit", "cells": kit, "size": f"{kw:.2f} x {kh:.2f}", "area": kw * kh,
             "source": "kit LEF SIZE", "run": f"{tag}-A"}]
    runs.insert(0, {"id": f"{tag}-A", "what": f"cell sizes of {cell} and {kit} read (our GDS, the kit LEF); no "
                    "simulation", "command": command, "date": adate, "folder": "-",
                    "seconds": round(time.monotonic() - t0, 1)})
    delays, leak_summary, leak_states = [], [], {}
    for n, (job, (res, rinfo)) in enumerate(zip(jobs, outs), start=1):
        _, kind, cn, c, probes, _ = job
        r = f"{tag}-R{n}"
        what = (f"delays of {cell} and {kit} at {cn} ({c['process']}, {c['vdd']:g} V, {c['temp']:g} C)"
                if kind == "delay" else
                f"leakage of {cell} and {kit} at {c['process']}, {c['vdd']:g} V, {c['temp']:g} C")
        runs.append({"id": r, "what": what, "command": command, **rinfo})
        if kind == "delay":
            keyed = {}
            for x in res:
                keyed.setdefault((x["load_pf"], x["arc"]), {})[x["design"]] = x
            for (ld, arc), both in keyed.items():
                if sorted(both) != ["kit", "ours"] or both["kit"]["z_edge"] != both["ours"]["z_edge"]:
                    raise DatasheetError(f"{r}: {cell} {arc} {ld} pF: results {sorted(both)}")
                o, q = both["ours"], both["kit"]
                delays.append({"cell": cell, "corner": f"{cn} ({c['process']}, {c['vdd']:g} V, {c['temp']:g} C)",
                               "load_pf": ld, "kind": arc, "z_edge": o["z_edge"], "ours": o["delay_ns"],
                               "kit": q["delay_ns"], "ours_tr": o["transition_ns"], "kit_tr": q["transition_ns"],
                               "run": r})
        else:
            leak_summary.append(leak_row(res, c, r, n_states=len(gate_states(sp, cell))))
            for x in res:
                leak_states.setdefault((x["design"], x["state"]), []).append(x["power_w"])
    order = {s: k for k, s in enumerate(" ".join(f"{q}={b}" for q, b in st["inputs"].items())
                                        for st in gate_states(sp, cell))}
    states = sorted(leak_states.items(), key=lambda kv: (kv[0][0] != "ours", order[kv[0][1]]))
    sec = {"cell": cell, "kit": kit, "function": sp["cells"][cell]["function"], "area": area, "delays": delays,
           "leak_summary": leak_summary, "leak_states": states, "loads": g["loads"], "slew_ns": g["slew"],
           "extra_devices": g["extra_devices"]}
    sec["worse"] = worse_than_kit(sec)
    return {"key": cell, "section": sec, "runs": runs, "command": command}


def worse_than_kit(sec: dict) -> list[dict]:
    """Every figure of a cell's rows where ours is worse than the kit's: a greater area, delay, transition or
    leakage (mean, least or greatest). Each: {figure, point, ours, kit, unit, run}."""
    out = []
    o, k = sec["area"][0], sec["area"][-1]
    if o["area"] > k["area"]:
        out.append({"figure": "area", "point": "-", "ours": o["area"], "kit": k["area"], "unit": "um2",
                    "run": o["run"]})
    for r in sec["delays"]:
        pt = f"{r['corner'].split()[0]}, {fmt_pf(r['load_pf'])} pF, {r['kind']} {r['z_edge']}"
        if r["ours"] > r["kit"]:
            out.append({"figure": "delay", "point": pt, "ours": r["ours"] * 1e3, "kit": r["kit"] * 1e3,
                        "unit": "ps", "run": r["run"]})
        if r["ours_tr"] > r["kit_tr"]:
            out.append({"figure": "transition", "point": pt, "ours": r["ours_tr"] * 1e3, "kit": r["kit_tr"] * 1e3,
                        "unit": "ps", "run": r["run"]})
    for r in sec["leak_summary"]:
        for col in ("mean", "min", "max"):
            if r[f"ours_{col}"] > r[f"kit_{col}"]:
                out.append({"figure": f"leakage {col}", "point": f"{r['label']}, {r['temp']:g} C",
                            "ours": r[f"ours_{col}"] * 1e12, "kit": r[f"kit_{col}"] * 1e12, "unit": "pW",
                            "run": r["run"]})
    return out


def worse_summary(worse: list[dict]) -> str:
    """One line: per kind of figure, how many are worse and the range of ours / kit."""
    if not worse:
        return "none"
    parts = []
    for kind in ("area", "delay", "transition", "leakage mean", "leakage min", "leakage max"):
        w = [x for x in worse if x["figure"] == kind]
        if w:
            q = [x["ours"] / x["kit"] for x in w]
            parts.append(f"{kind}: {len(w)} figure{'s' if len(w) > 1 else ''}, {min(q):.2f} to {max(q):.2f} times"
                         if len(w) > 1 else f"{kind}: 1 figure, {q[0]:.2f} times")
    return "; ".join(parts)


def gate_lines(sec: dict) -> list[str]:
    cell, kit = sec["cell"], sec["kit"]
    L = [f"## {cell} beside {kit}", ""]
    L.append(f"Function `{sec['function']}` (the spec's). Ours from its Magic extraction with parasitics "
             f"(build/pex/{cell}.spice), the kit cell extracted the same way from a GDS copy of its layout in the "
             "kit library" + (f" (it uses {', '.join(sec['extra_devices'])}, read from the kit's corner files)"
                               if sec["extra_devices"] else "") + ".")
    L += ["", f"### Area: {cell}", "", "| design | cells | width x height (um) | area (um2) | source | run |",
          "|---|---|---|---|---|---|"]
    for row in sec["area"]:
        L.append(f"| {row['design']} | {row['cells']} | {row['size']} | {row['area']:.3f} | {row['source']} | "
                 f"{row['run']} |")
    L += ["", f"Ours is {sec['area'][0]['area'] / sec['area'][-1]['area']:.2f} times the kit cell's area.", ""]
    L += [f"### Delays: {cell}", ""]
    L.append(f"Every arc: each input toggled with the other inputs at the first assignment (binary order of the "
             f"spec's inputs) under which it toggles the output (char/cells.py sensitise), input rising and "
             f"falling. Input slew {sec['slew_ns']} ns (20%-80%, linear ramp), loads on the output: "
             + ", ".join(f"{fmt_pf(x)} pF" for x in sec["loads"])
             + " (the middle and the last of the spec's loads_pf). Delays from 50% of the input to 50% of the "
             "output, transitions 20%-80% of the output. Values in ps.")
    L += ["", "| corner | load (pF) | arc | output edge | ours delay | kit delay | ours / kit | ours transition | "
          "kit transition | run |", "|---|---|---|---|---|---|---|---|---|---|"]
    for row in sec["delays"]:
        L.append(f"| {row['corner']} | {fmt_pf(row['load_pf'])} | {row['kind']} | {row['z_edge']} | "
                 f"{fmt_ps(row['ours'])} | {fmt_ps(row['kit'])} | {row['ours'] / row['kit']:.2f} | "
                 f"{fmt_ps(row['ours_tr'])} | {fmt_ps(row['kit_tr'])} | {row['run']} |")
    n = len(sec["leak_states"]) // 2
    L += ["", f"### Leakage: {cell}", ""]
    L.append(f"Whole cell: VPWR + VPB current times VDD, after {HOLD_TEXT} (the current at the end of the hold agrees within 1% or "
             f"10 fA with the current at half of it; a run where it does not fails). {n} states per design: every "
             f"input state, the output at the function's level (checked) into {fmt_pf(sec['loads'][0])} pF. "
             "Values in pW.")
    L += ["", "| process, VDD | T (C) | ours mean | ours min | ours max | kit mean | kit min | kit max | "
          "kit mean / ours mean | run |", "|---|---|---|---|---|---|---|---|---|---|"]
    for row in sec["leak_summary"]:
        L.append(f"| {row['label']} | {row['temp']:g} | {row['ours_mean'] * 1e12:.2f} | "
                 f"{row['ours_min'] * 1e12:.2f} | {row['ours_max'] * 1e12:.2f} | "
                 f"{row['kit_mean'] * 1e12:.2f} | {row['kit_min'] * 1e12:.2f} | {row['kit_max'] * 1e12:.2f} | "
                 f"{row['kit_mean'] / row['ours_mean']:.2f} | {row['run']} |")
    L += ["", f"### Leakage per state: {cell}", ""]
    cols = [f"{r['label']} {r['temp']:g} C ({r['run']})" for r in sec["leak_summary"]]
    L.append("| design | inputs | " + " | ".join(cols) + " |")
    L.append("|---|---|" + "---|" * len(cols))
    for key, vals in sec["leak_states"]:
        L.append(f"| {key[0]} | {key[1]} | " + " | ".join(f"{v * 1e12:.2f}" for v in vals) + " |")
    L += ["", f"### Worse than the kit: {cell}", ""]
    L.append(f"Summary: {worse_summary(sec['worse'])}.")
    if sec["worse"]:
        L += ["", "| figure | point | ours | kit | ours / kit | unit | run |", "|---|---|---|---|---|---|---|"]
        for x in sec["worse"]:
            L.append(f"| {x['figure']} | {x['point']} | {x['ours']:.3f} | {x['kit']:.3f} | "
                     f"{x['ours'] / x['kit']:.2f} | {x['unit']} | {x['run']} |")
    L.append("")
    return L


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


def delay_key(r: dict, design: str) -> tuple:
    return (r["latch"], r["corner"].split()[0], round(r["load_pf"], 6), r["kind"], r["z_edge"], design)


def step_check(a, p: dict | None, gs: list[dict], made: dict) -> str:
    """Every delay run of the rows just made (latches: p; combinational cells: gs, their rows in made) again
    with a 5 ps step limit (a.jobs ngspice runs at once, at most 2, on the same prepared inputs), compared with
    the datasheet's runs. Returns a summary; raises on a miss."""
    base, jobs = {}, []
    if p is not None:
        b, j = latch_step_jobs(a, p)
        base.update(b)
        jobs += j
    for g in gs:
        for r in made[g["cell"]]["section"]["delays"]:
            for des in ("ours", "kit"):
                base[(g["cell"], r["corner"].split()[0], round(r["load_pf"], 6), r["kind"], r["z_edge"], des)] = (
                    r[des], r[f"{des}_tr"])
        for cn, c, probes, tag in gate_delay_jobs(g):
            jobs.append(lambda g=g, cn=cn, c=c, probes=probes, tag=tag: (cn, run_gate_delay(
                g["sp"], c, list(g["includes"]) + g["extra_models"][c["process"]], probes,
                g["build"] / f"step_{tag}", g["ramp"], t_max_ns=STEP_T_MAX_NS, options=STEP_OPTIONS)[0]))
    outs = pool([(1, f) for f in jobs], min(2, a.jobs))
    fine = {}
    for cn, res in outs:
        for r in res:
            who = r["cell"] if "cell" in r and "latch" not in r else r["latch"]
            kind = r["arc"] if "arc" in r else r["kind"]
            fine[(who, cn, round(r["load_pf"], 6), kind, r["z_edge"], r["design"])] = (r["delay_ns"],
                                                                                       r["transition_ns"])
    off = step_offs(base, fine)
    if off:
        raise DatasheetError("delays of the datasheet's runs off the 5 ps step runs: " + "; ".join(off))
    dmax = max(abs(base[k][0] - fine[k][0]) / abs(fine[k][0]) for k in base)
    tmax = max(abs(base[k][1] - fine[k][1]) / abs(fine[k][1]) for k in base)
    corners = sorted({k[1] for k in base})
    return (f"step check of {len(jobs)} delay runs at {', '.join(corners)}: delays within {dmax * 100:.2f}% "
            f"(limit {STEP_REL * 100:g}%), transitions within {tmax * 100:.2f}% (limit {STEP_REL_TR * 100:g}%) "
            f"of 5 ps step runs")


def latch_step_jobs(a, p: dict) -> tuple[dict, list]:
    """The latches' delay figures of the run just made in a.build (its results.json) and the callables of
    their step-limited runs."""
    data = json.loads((Path(a.build) / "results.json").read_text())
    runs = {r["id"]: r for r in data["runs"]}
    base = {}
    for r in data["delays"]:
        cn = r["corner"].split()[0]
        if f"/delay_{short(r['latch'])}_{cn}_" not in runs[r["run"]]["folder"] + "/":
            raise DatasheetError(f"results.json: delay row {r} does not come from a delay_{short(r['latch'])}_{cn} "
                                 f"run")
        base[delay_key(r, "ours")] = (r["ours"], r["ours_tr"])
        base[delay_key(r, "kit")] = (r["kit"], r["kit_tr"])
    jobs = [j for j in delay_jobs(p, data["bitline"]["pf"])]

    def go(job):
        latch, cn, c, probes, tag = job
        res, _ = run_delay(p["sp"], c, inc(p, c), probes, p["build"] / f"step_{tag}",
                           p["slew"], p["ramp"], t_max_ns=STEP_T_MAX_NS, options=STEP_OPTIONS)
        return cn, res

    return base, [(lambda j=j: go(j)) for j in jobs]


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--step-check", action="store_true",
                    help="also run the delay probes with a 5 ps step limit and fail unless the figures agree")
    ap.add_argument("--report", type=Path, default=ROOT / "reports" / "datasheet.md")
    ap.add_argument("--cells", nargs="+", default=None,
                    help="rows to make: 'latches' (both latches' rows; a latch's name means the same) and/or "
                         "combinational cells; the other rows are kept from the existing --report as they are "
                         "(default: every row, nothing kept)")
    ap.add_argument("--jobs", type=int, default=2, help="ngspice runs at once (each on one thread)")
    ap.add_argument("--netlist", type=Path, default=ROOT / "build" / "pex" / f"{OURS}.spice",
                    help=f"netlist of {OURS} (default the pex extraction)")
    ap.add_argument("--netlist-strong", type=Path, default=ROOT / "build" / "pex" / f"{STRONG}.spice",
                    help=f"netlist of {STRONG} (default the pex extraction)")
    ap.add_argument("--pex-dir", type=Path, default=ROOT / "build" / "pex",
                    help="folder of the combinational cells' netlists <cell>.spice (default the pex extractions)")
    ap.add_argument("--build", type=Path, default=ROOT / "build" / "indep" / "datasheet")
    a = ap.parse_args(argv)
    command = "python -m char.datasheet" + ("" if argv is None and len(sys.argv) <= 1 else
                                            " " + " ".join(shlex.quote(x) for x in (argv or sys.argv[1:])))
    t0 = time.monotonic()
    try:
        n, step = run(a, command, t0)
    except (DatasheetError, spice.SpiceError, provenance.ProvenanceError) as e:
        print(f"FAIL datasheet: {e} ({time.monotonic() - t0:.1f} s)")
        return 1
    except Exception as e:  # a crash is a failure
        print(f"FAIL datasheet: crashed: {type(e).__name__}: {e} ({time.monotonic() - t0:.1f} s)")
        return 2
    print(f"PASS datasheet: {n} figures written to {a.report}{step} ({time.monotonic() - t0:.1f} s)")
    return 0


def selection(sp: dict, cells) -> tuple[list[str], list[str]]:
    """(every row group of the datasheet in report order, the groups this run makes): 'latches' and the spec's
    combinational cells with a nearest_kit; cells None means all of them."""
    latches(sp)
    gates = gate_cells(sp)
    keys = ["latches"] + gates
    if cells is None:
        return keys, keys
    sel = set()
    for c in cells:
        if c in ("latches", OURS, STRONG):
            sel.add("latches")
        elif c in gates:
            sel.add(c)
        else:
            raise DatasheetError(f"--cells {c}: not a row of this datasheet (rows: latches, {', '.join(gates)})")
    return keys, [k for k in keys if k in sel]


def run(a, command: str, t0: float) -> tuple[int, str]:
    """Makes the selected rows, keeps the others from the existing report, writes the report; returns (figures
    made, the step check's summary or '')."""
    sp = spice.load_spec()
    keys, sel = selection(sp, a.cells)
    kept = read_groups(a.report, keys[1:]) if a.cells is not None else {}
    old_text = Path(a.report).read_text() if kept else None
    p = prepare(a, command) if "latches" in sel else None
    gs = [prepare_gate(a, command, sp, c, a.pex_dir / f"{c}.spice") for c in sel if c != "latches"]
    gjobs = [gate_jobs(g) for g in gs]
    extra = [(job[0], (lambda g=g, job=job: gate_run(g, job))) for g, js in zip(gs, gjobs) for job in js]
    if p is not None:
        n, ldata, outs = make(a, command, p, extra)
    else:
        n, ldata, outs = 0, None, pool(extra, a.jobs)
    made = {}
    k = 0
    for g, js in zip(gs, gjobs):
        made[g["cell"]] = gate_rows(a, command, g, js, outs[k:k + len(js)])
        k += len(js)
        sec = made[g["cell"]]["section"]
        n += len(sec["area"]) + 4 * len(sec["delays"]) + 6 * len(sec["leak_summary"])
    step = ""
    if a.step_check:
        step = "; " + step_check(a, p, gs, made)
    date = now()
    wall = f"{time.monotonic() - t0:.1f}"
    groups = []
    for key in keys:
        if key in sel:
            if key == "latches":
                lines, runs = latch_lines(ldata), ldata["runs"]
            else:
                lines, runs = gate_lines(made[key]["section"]), made[key]["runs"]
            groups.append({"key": key, "lines": lines, "runs": [run_line(r) for r in runs],
                           "made": made_line(key, command, date, a.jobs, wall)})
        elif key in kept:
            groups.append({"key": key, **kept[key]})
    missing = [k for k in keys if k not in {g["key"] for g in groups}]
    if "latches" in missing:
        raise DatasheetError(f"the latches' rows are neither made by this run nor in {a.report} to keep")
    nm = list(NOT_MEASURED) + [
        f"{c} beside {sp['cells'][c]['nearest_kit'][0]}: no rows yet (no run of char.datasheet has made them; "
        f"they need build/pex/{c}.spice and build/gds/{c}.gds)" for c in missing]
    if kept:
        nm.append("Rows kept from the report's earlier runs (see the table \"" + ROWS_HEAD + "\") were not "
                  "simulated again by the latest run; its wall time covers only the rows it made.")
    # the inputs of the rows made now (every record of this run) and those of the kept rows, from the report
    inputs = provenance.merged_rows(old_text, provenance.recorded_rows(used_by=", ".join(sel)), sel)
    write_report(a.report, groups, spice.version(), nm, inputs)
    return n, step


def latches(sp: dict) -> list[str]:
    """The latches of the library: the spec's cells with a three_state entry, in the spec's order."""
    out = [c for c, v in sp["cells"].items() if isinstance(v, dict) and "three_state" in v]
    if out != [OURS, STRONG]:
        raise DatasheetError(f"the spec's latches are {out}, this datasheet makes {[OURS, STRONG]}")
    return out


def prepare(a, command) -> dict:
    """The inputs of every simulation: the spec, the netlists (ours, the kit cells extracted into a.build, the
    pair wrappers), the input slew, its ramp and the load; the kit extractions' run records."""
    sp = spice.load_spec()
    cs = sp["characterisation"]
    nets_ours = {OURS: a.netlist, STRONG: a.netlist_strong}
    spec_kit = {}
    for cell in latches(sp):
        kit = list(sp["cells"][cell].get("nearest_kit") or [])
        if len(kit) != 2 or kit[0] != KIT_LATCH or kit[1] not in KIT_EINV:
            raise DatasheetError(f"spec nearest_kit of {cell} is {kit}, expected {KIT_LATCH} and one of {KIT_EINV}")
        spec_kit[cell] = kit[1]
        net = nets_ours[cell]
        if not net.is_file():
            raise DatasheetError(f"netlist of {cell} missing: {net} (run `make pex`)")
        provenance.note_netlist(net)
        ports = spice.subckt_ports(net, cell)
        if ports != PINS:
            raise DatasheetError(f"{net}: ports {ports}, expected {PINS}")
    build = Path(a.build).resolve()
    build.mkdir(parents=True, exist_ok=True)
    nets, runs = kit_netlists(sp, [KIT_LATCH] + KIT_EINV, build / "kit", command)
    wrappers = [pair_wrapper(build / "kit", KIT_LATCH, nets[KIT_LATCH], e, nets[e]) for e in KIT_EINV]
    includes = [nets_ours[OURS], nets_ours[STRONG]] + [nets[c] for c in [KIT_LATCH] + KIT_EINV] + wrappers
    procs = sorted({str(c["process"]) for c in sp["corners"].values() if isinstance(c, dict) and "process" in c})
    extra = other_devices(sp, [nets[c] for c in [KIT_LATCH] + KIT_EINV] + list(nets_ours.values()))
    extra_models = {proc: kit_device_models(sp, proc, extra) for proc in procs}
    slews = cs["input_slews_ns"]
    slew = sorted(slews)[len(slews) // 2]
    lo, hi = cs["slew_thresholds"]
    return {"sp": sp, "spec_kit": spec_kit, "build": build, "runs": runs, "includes": includes,
            "extra_models": extra_models, "extra_devices": extra, "slew": slew,
            "ramp": slew / (hi - lo), "load": float(cs["bitline_load_pf"])}


def inc(p: dict, corner: dict) -> list:
    """Files every deck of the corner includes: the netlists, then the models of the kit's devices that the
    spec's model subset does not hold (kit_device_models)."""
    return list(p["includes"]) + p["extra_models"][corner["process"]]


def other_devices(sp: dict, netlists: list) -> list[str]:
    """The kit device types the netlists instantiate other than the spec's two (devices.nfet, devices.pfet)."""
    found = set()
    for n in netlists:
        found |= set(re.findall(r"\b(sky130_fd_pr__\w+)", Path(n).read_text()))
    return sorted(found - {sp["devices"]["nfet"], sp["devices"]["pfet"]})


def kit_device_models(sp: dict, proc: str, devices: list[str]) -> list[Path]:
    """The model files of devices outside the spec's model subset, as the kit's combined library reads them in
    its section of process proc: the `.include` lines of its corners/<proc>.spice whose file is named
    <device>__<anything>.spice (the device's model of that corner and its mismatch parameters). The kit's
    sky130_fd_sc_hd__dlxtp_1 uses sky130_fd_pr__special_nfet_01v8 (three 0.36 um devices in its CDL)."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise DatasheetError("environment variable PDK_ROOT is not set")
    base = Path(pdk) / sp["library"]["process"] / "libs.tech" / "combined"
    corner_file = base / "corners" / f"{proc}.spice"
    if devices and not corner_file.is_file():
        raise DatasheetError(f"kit file missing: $PDK_ROOT/{sp['library']['process']}/libs.tech/combined/corners/"
                             f"{proc}.spice")
    out = []
    for dev in devices:
        hits = []
        for line in corner_file.read_text().splitlines():
            t = line.split()
            if t[:1] and t[0].lower() == ".include" and len(t) > 1:
                f = t[1].strip('"')
                if re.fullmatch(re.escape(dev) + r"__\w+(\.\w+)*\.spice", Path(f).name):
                    hits.append((corner_file.parent / f).resolve())
        if len(hits) != 2 or not all(h.is_file() for h in hits):
            raise DatasheetError(f"{dev}: the kit's corners/{proc}.spice includes {len(hits)} model files of it "
                                 f"({[h.name for h in hits]}), expected 2 (its model and its mismatch parameters)")
        out += hits
    return out


def delay_jobs(p: dict, bitline: float) -> list[tuple]:
    """(latch, corner name, corner, probes, folder tag) of every delay run: per latch, delay corner and load one
    run holding ours and the kit pair; the loads are the spec's bit-line load and, for the strong latch, the
    128-driver line."""
    sp = p["sp"]
    out = []
    for cn in (corner_by_role(sp, "typical"), corner_by_role(sp, "slow")):
        c = spice.corner(sp, cn)
        for latch in (OURS, STRONG):
            loads = [p["load"]] + ([bitline] if latch == STRONG else [])
            pair = pair_name(p["spec_kit"][latch])
            for k, load in enumerate(loads):
                probes = (delay_probes("ours", latch, PINS, p["slew"], p["ramp"], load, latch, f"{short(latch)}o{k}")
                          + delay_probes("kit", pair, PINS, p["slew"], p["ramp"], load, latch, f"{short(latch)}k{k}"))
                out.append((latch, cn, c, probes, f"{short(latch)}_{cn}_l{k}"))
    return out


def make(a, command, p: dict, extra=()) -> tuple[int, dict, list]:
    """Runs every simulation of the latches' rows on the prepared inputs p (prepare); extra: (cost, callable)
    of other runs (the combinational cells') to run in the same pool after the latches' longer runs. Returns
    (figure count, the latches' data, the results of extra in its order)."""
    sp, build, runs = p["sp"], p["build"], p["runs"]
    cs = sp["characterisation"]
    slew, ramp, load = p["slew"], p["ramp"], p["load"]
    nfig = 0
    rid_n = [0]

    def rid():
        rid_n[0] += 1
        return f"R{rid_n[0]}"

    # 1. drive currents (typical corner) and the strong latch's disabled Z capacitance (each delay corner)
    tt, ss = corner_by_role(sp, "typical"), corner_by_role(sp, "slow")
    pre = []
    for cn in (tt, ss):
        probes = zcap_probes(STRONG, PINS)
        if cn == tt:
            probes += drive_probes("ours", OURS, PINS, OURS) + drive_probes("ours", STRONG, PINS, STRONG)
            for e in KIT_EINV:
                probes += drive_probes("kit", pair_name(e), PINS, e)
        pre.append((cn, spice.corner(sp, cn), probes))
    with ThreadPoolExecutor(max_workers=max(1, a.jobs)) as ex:
        pre_out = list(ex.map(lambda j: run_pre(sp, j[1], inc(p, j[1]), j[2], build / f"pre_{j[0]}"), pre))
    drive, caps, cap_runs = [], [], []
    for (cn, c, _), ((dr, zc), info) in zip(pre, pre_out):
        r = rid()
        what = (f"drive currents and Z capacitance of the disabled strong latch at {cn} "
                f"({c['process']}, {c['vdd']:g} V, {c['temp']:g} C)" if dr else
                f"Z capacitance of the disabled strong latch at {cn} ({c['process']}, {c['vdd']:g} V, "
                f"{c['temp']:g} C)")
        runs.append({"id": r, "what": what, "command": command, **info})
        if dr:
            drive_run = r
        drive += [{**x, "run": r} for x in dr]
        caps += [{**x, "run": r} for x in zc]
        cap_runs.append(r)
    cur = {}
    for x in drive:
        cur.setdefault(x["cell"], {})[x["drives"]] = x["current_a"]
    for cell in [OURS, STRONG] + KIT_EINV:
        if sorted(cur.get(cell, {})) != [0, 1]:
            raise DatasheetError(f"drive currents of {cell}: {cur.get(cell)}")
    drive_rows = [{"cell": cell, "down": cur[cell][0], "up": cur[cell][1], "run": drive_run}
                  for cell in [OURS, STRONG] + KIT_EINV]
    nfig += 2 * len(drive_rows)
    choice = []
    for latch in (OURS, STRONG):
        best, score = nearest_kit(cur[latch], {e: cur[e] for e in KIT_EINV})
        check_choice(latch, best, score, p["spec_kit"][latch])
        choice.append({"latch": latch, "score": score, "nearest": best, "spec": p["spec_kit"][latch],
                       "run": drive_run})
    um, af, wsrc = bitline_wire(sp)
    if len(caps) != 4:
        raise DatasheetError(f"{len(caps)} Z capacitances of the strong latch, expected 4 (2 corners x 2 bits)")
    line = bitline_pf([x["cap_pf"] for x in caps], BITLINE_DRIVERS, um, af)
    bitline = {"drivers": BITLINE_DRIVERS, "um": um, "af": af, "wire_source": wsrc, "caps": caps,
               "zmax_pf": max(x["cap_pf"] for x in caps), "pf": line, "runs": ", ".join(cap_runs)}
    nfig += len(caps) + 1

    # 2. delays (per latch and corner) and leakage (per leakage point, both latches and their pairs)
    jobs = [("delay",) + j for j in delay_jobs(p, line)]
    for role, temp in LEAK_POINTS:
        cn = corner_by_role(sp, role)
        c = dict(spice.corner(sp, cn))
        c["temp"] = temp
        for latch in (OURS, STRONG):
            probes = (leak_probes("ours", latch, PINS, load, latch, f"{short(latch)}o")
                      + leak_probes("kit", pair_name(p["spec_kit"][latch]), PINS, load, latch, f"{short(latch)}k"))
            jobs.append(("leak", latch, cn, c, probes, f"{short(latch)}_{cn}_{temp:g}C"))

    def go(job):
        kind, latch, cn, c, probes, tag = job
        if kind == "delay":
            return run_delay(sp, c, inc(p, c), probes, build / f"delay_{tag}", slew, ramp)
        return run_leak(sp, c, inc(p, c), probes, build / f"leak_{tag}")

    # the longest runs first (into the 128-driver line, then leakage), results kept in the order of jobs
    def cost(job):
        return 3 if job[0] == "delay" and max(x.info["load_pf"] for x in job[4]) > 0.05 else (
            2 if job[0] == "leak" else 1)
    # the combinational cells' runs (short) after them, filling the tail of the pool
    work = [(cost(j), (lambda j=j: go(j))) for j in jobs] + [(0.5 * c, f) for c, f in extra]
    done = pool(work, a.jobs)
    outs, extra_outs = done[:len(jobs)], done[len(jobs):]

    data = {"command": command, "date": now(), "slew_ns": slew, "load_pf": load, "gmin": cs["gmin_leakage"],
            "height": sp["template"]["height"], "not_measured": NOT_MEASURED, "drive": drive_rows,
            "choice": choice, "bitline": bitline,
            "drive_corner": f"{tt} ({spice.corner(sp, tt)['process']}, {spice.corner(sp, tt)['vdd']:g} V, "
                            f"{spice.corner(sp, tt)['temp']:g} C)"}
    data["ngspice"] = spice.version()
    t0 = time.monotonic()
    adate = now()
    secs = {}
    for latch, role in ((OURS, "weak latch"), (STRONG, "strong latch")):
        einv = p["spec_kit"][latch]
        w, h, src = our_area(sp, latch)
        kw = [kit_lef_size(c) for c in (KIT_LATCH, einv)]
        area = [
            {"design": "ours", "cells": latch, "size": f"{w:.2f} x {h:.2f}", "area": w * h, "source": src},
            {"design": "kit", "cells": KIT_LATCH, "size": f"{kw[0][0]:.2f} x {kw[0][1]:.2f}",
             "area": kw[0][0] * kw[0][1], "source": "kit LEF SIZE"},
            {"design": "kit", "cells": einv, "size": f"{kw[1][0]:.2f} x {kw[1][1]:.2f}",
             "area": kw[1][0] * kw[1][1], "source": "kit LEF SIZE"},
            {"design": "kit pair", "cells": f"{KIT_LATCH} + {einv}", "size": "-",
             "area": sum(x * y for x, y in kw), "source": "sum of the two"},
        ]
        for row in area:
            row["run"] = "A1"
        nfig += 4
        secs[latch] = {"latch": latch, "role": role, "einv": einv, "area": area, "delays": [],
                       "leak_summary": [], "leak_states": {}}
    runs.insert(0, {"id": "A1", "what": "cell sizes read (our GDS, the kit LEF); no simulation", "command": command,
                    "date": adate, "folder": "-", "seconds": round(time.monotonic() - t0, 1)})
    for job, (res, rinfo) in zip(jobs, outs):
        kind, latch, cn, c, probes, _ = job
        r = rid()
        what = (f"delays of {latch} and its kit pair into {fmt_pf(probes[0].info['load_pf'])} pF at {cn} "
                f"({c['process']}, {c['vdd']:g} V, {c['temp']:g} C)" if kind == "delay" else
                f"leakage of {latch} and its kit pair at {c['process']}, {c['vdd']:g} V, {c['temp']:g} C")
        runs.append({"id": r, "what": what, "command": command, **rinfo})
        if kind == "delay":
            sec = secs[latch]
            for ld in sorted({x["load_pf"] for x in res}):
                for kname in ("write GATE->Z", "transparent D->Z", "read TE->Z"):
                    for edge in ("rise", "fall"):
                        sel = [x for x in res if x["load_pf"] == ld and x["kind"] == kname and x["z_edge"] == edge]
                        o = [x for x in sel if x["design"] == "ours"]
                        q = [x for x in sel if x["design"] == "kit"]
                        if len(o) != 1 or len(q) != 1:
                            raise DatasheetError(f"{r}: {latch} {kname} {edge} {ld} pF: {len(o)} / {len(q)} results")
                        sec["delays"].append({"latch": latch,
                                              "corner": f"{cn} ({c['process']}, {c['vdd']:g} V, {c['temp']:g} C)",
                                              "load_pf": ld, "kind": kname, "z_edge": edge,
                                              "ours": o[0]["delay_ns"], "kit": q[0]["delay_ns"],
                                              "ours_tr": o[0]["transition_ns"], "kit_tr": q[0]["transition_ns"],
                                              "run": r})
                        nfig += 4
        else:
            sec = secs[latch]
            sec["leak_summary"].append(leak_row(res, c, r))
            nfig += 6
            for x in res:
                key = (x["design"], x["stored"], x["D"], x["mode"])
                sec["leak_states"].setdefault(key, []).append(x["power_w"])
    for sec in secs.values():
        sec["leak_states"] = sorted(sec["leak_states"].items())
    data["latches"] = [secs[OURS], secs[STRONG]]
    data["delays"] = secs[OURS]["delays"] + secs[STRONG]["delays"]
    data["runs"] = runs
    (build / "results.json").write_text(json.dumps(data, indent=1, default=str))
    return nfig, data, extra_outs


def pool(work: list[tuple], jobs: int) -> list:
    """Runs the callables of work [(cost, callable)] with `jobs` at once, the costliest first; the results in
    the order of work."""
    order = sorted(range(len(work)), key=lambda k: -work[k][0])
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
        done = dict(zip(order, ex.map(lambda k: work[k][1](), order)))
    return [done[k] for k in range(len(work))]


if __name__ == "__main__":
    sys.exit(main())
