"""Gate j: re-simulate a committed Liberty file with the independent bench.

    python -m char.indep.resim --cell llsc__dlxz_1 --corner tt|ss|ffhot|all [--lib PATH] [--netlist PATH]
                               [--jobs N] [--points fixed|midpoints] [--quiet]

`--corner all` runs every corner of the spec's corners.liberty_corners in turn (every Liberty file the library
ships; `make all` runs it so for every logic cell), prints each corner's verdict line and then one line over
all of them: PASS only when every corner passed; an empty or missing corner list fails.

Reads cells/<cell>/<cell>__<corner>.lib with a reader of this bench's own (char/indep/libread.py) and the
cell's extracted netlist build/pex/<cell>.spice (a missing file of either is a failure), simulates with its own
decks, stimuli and measurements (char/indep: bench.py, probes.py, measure.py, spice.py; nothing of the
characteriser is imported) and compares every table of every arc (timing, constraint and internal-power
tables) at a fixed list of points (table_points, "fixed"): its four corners (the two ends of a one-axis table)
and one interior point half-way between grid points on every axis (index (n - 1) // 2 + 0.5 of an axis of n
points), whose Liberty value is interpolated from the table (linear on each axis, as a table_lookup reader
does). Every point is a simulation of its own, one cell instance in an ngspice run of its own (PROBES_PER_DECK
probes per deck). With --points midpoints the same comparison runs at every point half-way between
neighbouring grid points instead (the interpolation study, char/indep/midpoints.py; results under
build/indep/midpoints/). In detail:
(a) the named arc: the first combinational arc of the file (D->Z of the latch, A->X of the buffer), cell_rise at
    every point of the list, each within the spec's tolerances.arc_resim (5% or 2 ps, whichever is larger);
(b) every entry type the file holds:

  entry type                         | how this bench makes it                         | band (rel / abs)
  cell_rise, cell_fall,              | every timing table at every point of the list;  | arc_resim: 5% / 2 ps
  rise/fall_transition               | input ramp with the point's                     |
  (combinational, rising_edge,       | 20-80% slew, state reached from power-up by     |
  three_state_enable)                | single-pin steps 15 ns apart (probes.py)        |
  three_state_disable cell_rise/fall | output held at VDD/2; last fall of its current  | arc_resim
  and transitions                    | through 10% (90%->10% for the transition)       |
  rise/fall_constraint (setup, hold) | 4-stage sweep of the separation per point,      | 5% / 6 ps
                                     | output beyond the swing fraction 5 ns after the |
                                     | enable's 50%                                    |
  internal_power of outputs          | supply energy of the edge less C_load*VDD^2 on  | 5% / max(0.2 fJ, 0.5% C*VDD^2)
                                     | a rising output, every point of the list        |
  internal_power of inputs           | supply energy of the pin's edge, mean over the  | 10% / 0.2 fJ
                                     | quiet states (nothing else changes), every      |
                                     | slew of the list                                |
  capacitance, rise/fall_capacitance | |charge of the pin's source| / VDD, greatest    | 10% / 0.1 fF
                                     | over every state; capacitance = their mean      |
  leakage_power (per when)           | VPWR+VPB current x VDD after a 32 s hold        | 5% / 0.01 pW
  cell_leakage_power                 | mean of the per-state values                    | 5% / 0.01 pW
  area                               | LEF SIZE of cells/<cell>/<cell>.lef             | equal
  max_transition, default_max_trans. | spec block.max_transition_ns                    | equal
  max_capacitance                    | least over the pin's transition tables with a   | 1e-5 rel (the
                                     | load axis and their rows of the load where the  | writer's 6 digits)
                                     | row reaches the spec's max_transition (linear,  |
                                     | largest load if never)                          |
  units, thresholds, nom_*, voltage_ | the spec and the corner                         | equal
  map, operating_conditions          |                                                 |

  (the non-delay bands come from the spec's tolerances.resim_bands when it has that key, else from
  RESIM_BANDS below; results.json names the source.) For every checked value results.json records whether the
  band rejects the value doubled, halved, the other edge's value, the other sense's value (for a unate arc
  the flipped sense has no stimulus at all: the gate fails on it before simulating) and, for leakage, the least
  and the greatest over the states.
Every attribute and group of the file must be one this gate knows (the *_ATTRS / *_GROUPS sets); any other
is a failure, never a silent skip. The cell's function, three_state and latch groups set up every stimulus,
and every probe checks that the output sits where they say before and after its edge. A table with another
number of checked values than its list has points is an error.
Progress lines ("  resim <cell> <corner>: ...") name each finished ngspice run and then each table's result;
the last line is the one verdict, PASS only when every check ran and passed; nonzero exit otherwise.
Results: build/indep/resim/<cell>/<corner>/results.json; one ngspice run folder per deck in the same folder.
ngspice runs are kept by deck hash in build/indep/cache ($LLSC_INDEP_CACHE, --cache; --no-cache runs all): a
deck identical to an earlier one (same text, same netlist contents, same ngspice and initialisation) is not
run again.
"""
from __future__ import annotations

import argparse
import itertools
import json
import math
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from char.indep import libread, measure, probes, spice
from char.indep.libread import Group, LibertyError
from char.indep.logic import CellLogic, LogicError, expr
from char.indep.probes import ProbeError
from signoff.common import spec_for_cell
from signoff import provenance

ROOT = Path(__file__).resolve().parents[2]
# Transient options: chgtol 1e-16 C (ngspice's default, 1e-14 C, is larger than a latch node's charge). With one
# probe per run and the default chgtol, the time steps of a run followed its own events so loosely that a hold
# search of the weak latch at ss found pass/fail not monotone in the separation (ffffPffPP over -4..4 ns),
# where runs of 12 probes (finer steps, forced by the other probes' events) and runs with this chgtol did not.
TRAN_OPTIONS = "method=gear reltol=1e-4 trtol=1 chgtol=1e-16"
PROBES_PER_DECK = 1          # probes per ngspice run of the edge, toggle and constraint decks: one. With the model
                             # subset (char/models.py) a run starts in about 0.1 s, and a run of one probe takes
                             # time steps at its own events only: the weak latch at tt took 170 s on 2 cores with one
                             # probe per run against 438 s with 12
LEAK_PROBES_PER_DECK = 12    # leakage states per run (one run). With one state per run the weak latch at ss showed
                             # 1 to 3 of its 12 states drifting 1.4% to 3% between half the hold and its end (the
                             # settle check allows 1%), also with a 10 s hold; 12 per run settle within 1% (the list
                             # of what is not met says so)
# Largest time step of the edge and toggle decks. Their energies integrate the supply current over the raw file's
# time points; with ngspice's default largest step (a fiftieth of the run, 311 points for a 71 ns run of 12
# probes) the TE->Z enable energy at 0.05 ns and 2 fF at tt came out 3.685 fJ against 3.494 fJ with a 10 ps
# step; with 50 ps, 3.477 fJ.
TRANSIENT_TMAX_NS = 0.05
# Constraint searches (run_constraints): points per stage, the bracket's two ends included (after the first
# stage they are known and not simulated again). A search starts over the Liberty value +- NARROW_BANDS bands
# (at least 6 ps each side) with NARROW_PLAN: 5 points, then 9 inside the interval found (resolution a band /
# 8, at most 0.75 ps for a 6 ps band); a bracket that does not hold the boundary sends the search to WIDE_PLAN
# over -SWEEP_SPAN_NS .. +SWEEP_SPAN_NS (8 ns / 8**4: resolution 2 ps).
NARROW_BANDS = 2.0
NARROW_PLAN = (5, 9)
WIDE_PLAN = (9, 9, 9, 9)
SWEEP_SPAN_NS = 4.0
# The interpolation study (--points midpoints) uses a cheaper search of the same kind: 5 points over the value
# +- 1 band, then 5 inside the interval found (resolution an eighth of a band); a boundary more than a band away
# leaves that bracket and sends the search to WIDE_PLAN, which measures it.
STUDY_BANDS = 1.0
STUDY_PLAN = (5, 5)


class ResimError(RuntimeError):
    pass


# ------------------------------------------------------------------------------------------ bands
# A value is accepted when |lib - mine| <= max(rel * |mine|, abs). Delays and transitions (all arcs, three-state
# enable and disable included) take the spec's tolerances.arc_resim. The other entry types take
# tolerances.resim_bands of the spec when it has that key, else the table below (RESIM_BANDS, same layout);
# results.json says which. For output internal power, abs is also at least abs_frac_cv2 times the point's
# switching energy C_load*VDD^2 (internal energy is what is left of the supply energy after that is taken off).
RESIM_BANDS = {
    "constraint": {"rel": 0.05, "abs_ns": 0.006},          # both searches resolve to a few ps
    "output_internal_power": {"rel": 0.05, "abs_pj": 2e-4, "abs_frac_cv2": 0.005},
    # input pins: the charge left on the stack nodes between series devices depends on how long the input
    # held its level before the edge (this bench: 15 ns or more; a bench may start an edge from the DC
    # state); 10% still rejects the value doubled, halved and the other edge's value
    "input_internal_power": {"rel": 0.10, "abs_pj": 2e-4},
    "pin_capacitance": {"rel": 0.10, "abs_pf": 1e-4},
    "leakage": {"rel": 0.05, "abs_nw": 1e-5},
}
KIND = {"rise_constraint": "constraint", "fall_constraint": "constraint",
        "rise_power": "output_internal_power", "fall_power": "output_internal_power",
        "input_power": "input_internal_power",
        "capacitance": "pin_capacitance", "rise_capacitance": "pin_capacitance", "fall_capacitance": "pin_capacitance",
        "leakage_power": "leakage", "cell_leakage_power": "leakage"}
EXACT = (1e-6, 1e-9)        # figures that must equal the spec, the LEF or the grid


def bands_source(sp: dict) -> str:
    return "spec tolerances.resim_bands" if "resim_bands" in (sp.get("tolerances") or {}) else \
        "built-in table of char/indep/resim.py (the spec has no tolerances.resim_bands)"


def band(etype: str, sp: dict, switching_pj: float = 0.0) -> tuple[float, float]:
    if etype == "exact":
        return EXACT
    if etype in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        t = sp["tolerances"]["arc_resim"]
        return float(t["rel"]), float(t["abs_ns"])
    table = (sp.get("tolerances") or {}).get("resim_bands") or RESIM_BANDS
    kind = KIND[etype]
    if kind not in table:
        raise ResimError(f"no band for {kind} in {bands_source(sp)}")
    b = table[kind]
    ab = [v for k, v in b.items() if k.startswith("abs_") and k != "abs_frac_cv2"]
    if "rel" not in b or len(ab) != 1:
        raise ResimError(f"band {kind} of {bands_source(sp)} needs rel and one abs_<unit>")
    rel, ab = float(b["rel"]), float(ab[0])
    if "abs_frac_cv2" in b:
        ab = max(ab, float(b["abs_frac_cv2"]) * switching_pj)
    return rel, ab


def accepts(lib: float, mine: float, b: tuple[float, float]) -> bool:
    return abs(lib - mine) <= max(b[0] * abs(mine), b[1])


# ------------------------------------------------------------------------------------------ known entries
LIB_ATTRS = {"technology", "delay_model", "time_unit", "voltage_unit", "current_unit", "leakage_power_unit",
             "pulling_resistance_unit", "capacitive_load_unit", "input_threshold_pct_rise",
             "output_threshold_pct_rise", "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise",
             "input_threshold_pct_fall", "output_threshold_pct_fall", "slew_lower_threshold_pct_fall",
             "slew_upper_threshold_pct_fall", "slew_derate_from_library", "nom_process", "nom_voltage",
             "nom_temperature", "default_max_transition", "default_operating_conditions", "voltage_map"}
LIB_GROUPS = {"operating_conditions", "lu_table_template", "power_lut_template", "cell"}
OPCOND_ATTRS = {"process", "voltage", "temperature"}
TEMPLATE_ATTRS = {"variable_1", "variable_2", "index_1", "index_2"}
CELL_ATTRS = {"area", "cell_leakage_power"}
CELL_GROUPS = {"leakage_power", "pg_pin", "latch", "pin"}
LEAK_ATTRS = {"when", "value", "related_pg_pin"}
PG_ATTRS = {"pg_type", "voltage_name", "related_bias_pin", "physical_connection"}
LATCH_ATTRS = {"enable", "data_in"}
PIN_ATTRS = {"direction", "related_power_pin", "related_ground_pin", "capacitance", "rise_capacitance",
             "fall_capacitance", "max_transition", "clock", "function", "three_state", "max_capacitance"}
PIN_GROUPS = {"internal_power", "timing"}
POWER_ATTRS = {"related_pin", "related_pg_pin", "when"}
POWER_GROUPS = {"rise_power", "fall_power"}
TIMING_ATTRS = {"related_pin", "timing_type", "timing_sense", "when"}
TIMING_GROUPS = {"cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_constraint",
                 "fall_constraint"}
TABLE_ATTRS = {"index_1", "index_2", "values"}
TIMING_TYPES = {"combinational", "rising_edge", "falling_edge", "three_state_enable", "three_state_disable",
                "setup_rising", "setup_falling", "hold_rising", "hold_falling"}


def unknown_entries(lib: Group) -> list[str]:
    bad = []

    def chk(g: Group, attrs: set, groups: set, where: str):
        for a in g.attrs:
            if a.name not in attrs:
                bad.append(f"line {a.line}: attribute {a.name} in {where}")
        for s in g.groups:
            if s.name not in groups:
                bad.append(f"line {s.line}: group {s.name} in {where}")

    chk(lib, LIB_ATTRS, LIB_GROUPS, "library")
    for g in lib.sub("operating_conditions"):
        chk(g, OPCOND_ATTRS, set(), "operating_conditions")
    for g in lib.sub("lu_table_template") + lib.sub("power_lut_template"):
        chk(g, TEMPLATE_ATTRS, set(), g.name)
    for c in lib.sub("cell"):
        chk(c, CELL_ATTRS, CELL_GROUPS, f"cell {c.arg}")
        for g in c.sub("leakage_power"):
            chk(g, LEAK_ATTRS, set(), "leakage_power")
        for g in c.sub("pg_pin"):
            chk(g, PG_ATTRS, set(), f"pg_pin {g.arg}")
        for g in c.sub("latch"):
            chk(g, LATCH_ATTRS, set(), "latch")
        for p in c.sub("pin"):
            chk(p, PIN_ATTRS, PIN_GROUPS, f"pin {p.arg}")
            for g in p.sub("internal_power"):
                chk(g, POWER_ATTRS, POWER_GROUPS, f"internal_power of pin {p.arg}")
                for t in g.groups:
                    chk(t, TABLE_ATTRS, set(), f"{t.name} of pin {p.arg}")
            for g in p.sub("timing"):
                chk(g, TIMING_ATTRS, TIMING_GROUPS, f"timing of pin {p.arg}")
                tt = g.attr("timing_type", "combinational")
                if tt not in TIMING_TYPES:
                    bad.append(f"line {g.line}: timing_type {tt} on pin {p.arg}")
                for t in g.groups:
                    chk(t, TABLE_ATTRS, set(), f"{t.name} of pin {p.arg}")
    return bad


# ------------------------------------------------------------------------------------------ results
@dataclass
class Check:
    etype: str
    where: str
    lib: float
    mine: float | None = None
    band: tuple = (0.0, 0.0)
    ok: bool = False
    note: str = ""
    alts: dict = field(default_factory=dict)     # name -> (value, rejected?) or (None, text)
    table: str = ""                              # the Liberty table the value comes from (table_id)

    def judge(self):
        if self.mine is None or not math.isfinite(self.mine):
            self.ok = False
            return
        self.ok = accepts(self.lib, self.mine, self.band)


def add_alts(c: Check, other_edge: float | None = None, other_sense=None, extra: dict | None = None):
    """Record which wrong values the band rejects: doubled, halved, the other edge's and sense's."""
    if c.mine is None:
        return
    for name, v in (("doubled", 2 * c.lib), ("halved", 0.5 * c.lib)):
        c.alts[name] = (v, not accepts(v, c.mine, c.band))
    if other_edge is not None:
        c.alts["other_edge"] = (other_edge, not accepts(other_edge, c.mine, c.band))
    if isinstance(other_sense, str):
        c.alts["other_sense"] = (None, other_sense)
    elif other_sense is not None:
        c.alts["other_sense"] = (other_sense, not accepts(other_sense, c.mine, c.band))
    for k, v in (extra or {}).items():
        c.alts[k] = (v, not accepts(v, c.mine, c.band))


# ------------------------------------------------------------------------------------------ Liberty views
def unit_factor(text: str, base: dict, what: str) -> float:
    m = re.fullmatch(r"\s*([0-9.eE+-]+)\s*([a-zA-Z]+)\s*", str(text))
    if not m or m.group(2) not in base:
        raise ResimError(f"{what} {text!r} not understood")
    return float(m.group(1)) * base[m.group(2)]


def num(s, what) -> float:
    try:
        return float(s)
    except (TypeError, ValueError):
        raise ResimError(f"{what}: not a number: {s!r}")


@dataclass
class Units:
    t_ns: float
    c_pf: float
    p_nw: float
    e_pj: float


def library_checks(lib: Group, sp: dict, corner: dict) -> tuple[Units, list[Check], list[str]]:
    """Units, thresholds, operating conditions, voltage map: compared with the spec."""
    errs, checks = [], []
    t_ns = unit_factor(lib.attr("time_unit"), {"ns": 1.0, "ps": 1e-3, "us": 1e3}, "time_unit")
    cu = lib.attr("capacitive_load_unit")
    if not isinstance(cu, list) or len(cu) != 2:
        raise ResimError("capacitive_load_unit missing or not (n, unit)")
    c_pf = num(cu[0], "capacitive_load_unit") * {"pf": 1.0, "ff": 1e-3}.get(cu[1].lower(), math.nan)
    p_nw = unit_factor(lib.attr("leakage_power_unit"), {"nW": 1.0, "pW": 1e-3, "uW": 1e3, "mW": 1e6},
                       "leakage_power_unit")
    v_u = unit_factor(lib.attr("voltage_unit"), {"V": 1.0, "mV": 1e-3}, "voltage_unit")
    unit_factor(lib.attr("current_unit"), {"A": 1.0, "mA": 1.0, "uA": 1.0, "nA": 1.0}, "current_unit")
    unit_factor(lib.attr("pulling_resistance_unit"), {"ohm": 1.0, "kohm": 1.0}, "pulling_resistance_unit")
    if not all(math.isfinite(x) for x in (t_ns, c_pf, p_nw, v_u)):
        raise ResimError("a unit of the library is not understood")
    e_pj = c_pf * v_u * v_u
    cs = sp["characterisation"]
    want = {
        "input_threshold_pct_rise": 100 * cs["delay_threshold"], "output_threshold_pct_rise": 100 * cs["delay_threshold"],
        "input_threshold_pct_fall": 100 * cs["delay_threshold"], "output_threshold_pct_fall": 100 * cs["delay_threshold"],
        "slew_lower_threshold_pct_rise": 100 * cs["slew_thresholds"][0],
        "slew_upper_threshold_pct_rise": 100 * cs["slew_thresholds"][1],
        "slew_lower_threshold_pct_fall": 100 * cs["slew_thresholds"][0],
        "slew_upper_threshold_pct_fall": 100 * cs["slew_thresholds"][1],
        "slew_derate_from_library": 1.0,
        "nom_voltage": corner["vdd"] / v_u, "nom_temperature": corner["temp"],
        "default_max_transition": sp["block"]["max_transition_ns"] / t_ns,
    }
    for k, v in want.items():
        got = lib.attr(k)
        if got is None:
            errs.append(f"library attribute {k} missing")
            continue
        c = Check(k, "library", num(got, k), v, band("exact", sp), note="equals the spec")
        c.judge()
        checks.append(c)
    if lib.attr("delay_model") != "table_lookup":
        errs.append(f"delay_model is {lib.attr('delay_model')!r}, this bench knows table_lookup only")
    if lib.attr("technology") not in (None, "cmos", ["cmos"]):
        errs.append(f"technology is {lib.attr('technology')!r}")
    ocs = lib.sub("operating_conditions")
    if len(ocs) != 1 or lib.attr("default_operating_conditions") != ocs[0].arg:
        errs.append("exactly one operating_conditions group, named by default_operating_conditions, expected")
    else:
        oc = ocs[0]
        for k, v in (("voltage", corner["vdd"] / v_u), ("temperature", corner["temp"])):
            c = Check(k, f"operating_conditions {oc.arg}", num(oc.attr(k), k), v, band("exact", sp),
                      note="equals the spec")
            c.judge()
            checks.append(c)
        if oc.attr("process") != lib.attr("nom_process"):
            errs.append("operating_conditions process differs from nom_process")
    vm = {}
    for a in lib.attrs:
        if a.name == "voltage_map":
            if not isinstance(a.value, list) or len(a.value) != 2:
                errs.append(f"line {a.line}: voltage_map not (name, value)")
                continue
            vm[a.value[0]] = num(a.value[1], "voltage_map")
    for pin, v in (("VPWR", corner["vdd"]), ("VPB", corner["vdd"]), ("VGND", 0.0), ("VNB", 0.0)):
        if pin not in vm:
            errs.append(f"voltage_map of {pin} missing")
            continue
        c = Check("voltage_map", pin, vm[pin], v / v_u, band("exact", sp), note="equals the corner")
        c.judge()
        checks.append(c)
    return Units(t_ns, c_pf, p_nw, e_pj), checks, errs


def templates(lib: Group) -> dict:
    out = {}
    for g in lib.sub("lu_table_template") + lib.sub("power_lut_template"):
        i1, i2 = g.attr("index_1"), g.attr("index_2")
        out[g.arg] = {"variable_1": g.attr("variable_1"), "variable_2": g.attr("variable_2"),
                      "index_1": libread.numbers(i1[0]) if i1 else [], "index_2": libread.numbers(i2[0]) if i2 else []}
    return out


def read_table(t: Group, tmpl: dict, units: Units) -> dict:
    """Table with its axes by name: 'slew' (input transition, ns), 'rslew'/'cslew' (related / constrained pin
    transition, ns), 'load' (pF); 'order' lists the axes of index_1 (and index_2); 'values' is one row per
    index_1 entry (a one-axis table becomes a column)."""
    i1, i2, rows = libread.table(t)
    tp = tmpl.get(t.arg)
    if tp is None:
        raise ResimError(f"line {t.line}: table {t.name} names template {t.arg!r}, not in the library")
    i1 = i1 or tp["index_1"]
    i2 = i2 or tp["index_2"]
    vars_ = [tp["variable_1"], tp["variable_2"]]
    if vars_[0] is None or not i1 or (vars_[1] is None) != (not i2):
        raise ResimError(f"line {t.line}: table {t.name}: indices do not fit template {t.arg}")
    if not i2:
        if len(rows) != 1 or len(rows[0]) != len(i1):
            raise ResimError(f"line {t.line}: table {t.name}: {len(rows)} rows for a one-axis table of "
                             f"{len(i1)} points")
        rows = [[v] for v in rows[0]]
    elif len(rows) != len(i1) or any(len(r) != len(i2) for r in rows):
        raise ResimError(f"line {t.line}: table {t.name} values do not fit its {len(i1)} x {len(i2)} indices")
    axes = {"values": rows, "order": []}
    for var, idx in zip(vars_, (i1, i2)):
        if var is None:
            continue
        if var in ("input_net_transition", "input_transition_time"):
            name, f = "slew", units.t_ns
        elif var == "related_pin_transition":
            name, f = "rslew", units.t_ns
        elif var == "constrained_pin_transition":
            name, f = "cslew", units.t_ns
        elif var == "total_output_net_capacitance":
            name, f = "load", units.c_pf
        else:
            raise ResimError(f"line {t.line}: template variable {var} not known to this bench")
        axes[name] = [x * f for x in idx]
        axes["order"].append(name)
    return axes


def table_id(pin, related, group, when, table) -> str:
    """A table's name in results and progress lines: pin, related pin, timing type (or internal_power), when."""
    return f"{pin}{' from ' + related if related else ''} {group}{' when ' + when if when else ''} {table}"


POINT_SETS = ("fixed", "midpoints")


def _ix(x: float):
    """An index coordinate: an int at a grid point, a float between two."""
    return int(x) if float(x).is_integer() else float(x)


def table_points(tab: dict, which: str = "fixed") -> list[tuple]:
    """Points of a table at which the gate simulates, as index coordinates (an int on a grid index, k + 0.5
    half-way between index k and k + 1):
    - "fixed" (the gate in CI): the table's corners (both ends of a one-axis table) and one interior point
      half-way between grid points on every axis, in the middle cell (index (n - 1) // 2 + 0.5 on an axis of n
      points); its Liberty value is interpolated from the table (tvalue).
    - "midpoints" (the interpolation study): every point half-way between neighbouring grid points on one
      axis or more, the other axes on grid points; no grid point itself."""
    dims = [len(tab[a]) for a in tab["order"]]
    if which == "fixed":
        pts = list(dict.fromkeys(itertools.product(*[(0, n - 1) if n > 1 else (0,) for n in dims])))
        inner = tuple(_ix((n - 1) // 2 + 0.5) if n > 1 else 0 for n in dims)
        if inner not in pts:
            pts.append(inner)
        return pts
    if which == "midpoints":
        axes = [[_ix(k / 2) for k in range(2 * n - 1)] for n in dims]
        return [p for p in itertools.product(*axes) if any(isinstance(x, float) for x in p)]
    raise ResimError(f"point set {which!r} not known (one of {', '.join(POINT_SETS)})")


def _split(x) -> tuple[int, float]:
    i = int(math.floor(x))
    return i, float(x) - i


def tvalue(tab: dict, pt: tuple) -> float:
    """The table's value at an index point: the entry on a grid point, else linear interpolation along each
    axis between the neighbouring entries (bilinear in the index values, as a table_lookup reader does)."""
    rows = tab["values"]
    (i, fi), (j, fj) = _split(pt[0]), (_split(pt[1]) if len(pt) == 2 else (0, 0.0))
    i1, j1 = (i + 1 if fi else i), (j + 1 if fj else j)
    return ((1 - fi) * (1 - fj) * rows[i][j] + fi * (1 - fj) * rows[i1][j] + (1 - fi) * fj * rows[i][j1]
            + fi * fj * rows[i1][j1])


def axis_at(tab: dict, pt: tuple, name: str, default=None):
    """The axis value at an index point (linear between grid values)."""
    if name not in tab["order"]:
        return default
    ax = tab[name]
    i, f = _split(pt[tab["order"].index(name)])
    return ax[i] if not f else ax[i] + f * (ax[i + 1] - ax[i])


def max_cap_from_tables(p: Group, tmpl: dict, u: Units, limit: float):
    """Least, over the rise/fall_transition tables of the pin's timing groups that have a load axis and over
    their rows, of the load (library units) where the row first exceeds limit (library time units), linear
    between the grid loads; the largest load when a row never does; None when a row exceeds it at the
    smallest load or no table has a load axis."""
    least = None
    for tg in p.sub("timing"):
        for t in tg.groups:
            if t.name not in ("rise_transition", "fall_transition"):
                continue
            tab = read_table(t, tmpl, u)
            if "load" not in tab["order"]:
                continue
            loads = [x / u.c_pf for x in tab["load"]]
            rows = tab["values"] if tab["order"].index("load") == 1 else [list(r) for r in zip(*tab["values"])]
            for row in rows:
                if row[0] > limit:
                    return None
                c = loads[-1]
                for j in range(len(loads) - 1):
                    if row[j + 1] > limit:
                        c = loads[j] + (limit - row[j]) * (loads[j + 1] - loads[j]) / (row[j + 1] - row[j])
                        break
                least = c if least is None else min(least, c)
    return least


# ------------------------------------------------------------------------------------------ cell model
def cell_logic(cell: Group) -> tuple[CellLogic, dict]:
    pins = {p.arg: p for p in cell.sub("pin")}
    inputs = [n for n, p in pins.items() if p.attr("direction") == "input"]
    outputs = {}
    for n, p in pins.items():
        d = p.attr("direction")
        if d == "output":
            fn = p.attr("function")
            if fn is None:
                raise ResimError(f"output pin {n} has no function")
            outputs[n] = (fn, p.attr("three_state"))
        elif d != "input":
            raise ResimError(f"pin {n}: direction {d!r} not known to this bench")
    latches = []
    for g in cell.sub("latch"):
        if len(g.args) != 2:
            raise ResimError(f"line {g.line}: latch group needs (var, var_n)")
        en, din = g.attr("enable"), g.attr("data_in")
        if en is None or din is None:
            raise ResimError(f"line {g.line}: latch without enable or data_in")
        latches.append((g.args[0], g.args[1], en, din))
    try:
        return CellLogic(inputs, latches, outputs), pins
    except LogicError as e:
        raise ResimError(str(e))


def when_of(g: Group):
    w = g.attr("when")
    if w is None:
        return None, None
    try:
        return expr(w)[0], w
    except LogicError as e:
        raise ResimError(f"line {g.line}: {e}")


# ------------------------------------------------------------------------------------------ the gate
class Gate:
    def __init__(self, cell: str, corner_name: str, lib_path: Path, netlist: Path, build: Path, jobs: int,
                 cache: Path | None = None, points: str = "fixed", progress: bool = False):
        self.cell = cell
        if points not in POINT_SETS:
            raise ResimError(f"point set {points!r} not known (one of {', '.join(POINT_SETS)})")
        self.points = points
        self.progress = progress
        self.tables: list[tuple] = []       # (pin, related pin, timing type or group, when, table, points)
        self.named_expected = 0
        # the cell's own load index (spec characterisation.cell_loads_pf) stands for loads_pf
        self.sp = spec_for_cell(spice.load_spec(), cell, ResimError)
        self.corner = spice.corner(self.sp, corner_name)
        self.lib_path = Path(lib_path)
        self.netlist = Path(netlist)
        self.build = Path(build)
        self.jobs = max(1, jobs)
        self.cache = cache
        self.checks: list[Check] = []
        self.errors: list[str] = []
        self.runs: list[dict] = []
        self.probe_log: list[dict] = []

    # --- runs
    def run_decks(self, decks: list[tuple[str, str]], what: str = "") -> dict:
        done = []

        def go(item):
            name, text = item
            raw, log, dt = spice.run(self.build / name, text, cache=self.cache)
            self.runs.append({"folder": str((self.build / name).relative_to(ROOT)) if self.build.is_relative_to(ROOT)
                              else str(self.build / name), "seconds": round(dt, 1),
                              "cached": dt == 0.0})
            done.append(name)
            self.say(f"{what or 'runs'}: {len(done)}/{len(decks)} ngspice runs done ({name}, "
                     f"{'an earlier identical run' if dt == 0.0 else f'{dt:.1f} s'})")
            return name, raw
        with ThreadPoolExecutor(max_workers=self.jobs) as ex:
            return dict(ex.map(go, decks))

    def say(self, text: str):
        """A progress line (never starting with PASS or FAIL: the verdict is the last line)."""
        if self.progress:
            print(f"  resim {self.cell} {self.corner['name']}: {text}", flush=True)

    def deck(self, probes_, t_stop, options=None, title="", t_max=None):
        from char.indep import bench
        return bench.deck(self.sp, self.corner, [self.netlist], probes_, t_stop, t_max, options=options or TRAN_OPTIONS,
                          title=f"{self.cell} {title}")

    def split(self, plist: list, n: int = PROBES_PER_DECK) -> list[list]:
        """Decks of at most n probes, the same whatever --jobs is: the time steps of a deck depend on every
        probe in it, so a result must not depend on the number of cores."""
        return [plist[i:i + n] for i in range(0, len(plist), n)]

    def add(self, c: Check):
        c.judge()
        self.checks.append(c)
        return c

    def table_walk(self, groups, what: tuple):
        """(table group, table, point) for every point of the point set of every table in groups; each table is
        listed in self.tables (what: pin, related pin, timing type or group, when)."""
        out = []
        for t in groups:
            tab = read_table(t, self.tmpl, self.units)
            pts = table_points(tab, self.points)
            tid = table_id(*what, t.name)
            self.tables.append((tid, len(pts)))
            out += [(t, tab, pt, tid) for pt in pts]
        return out

    # --- main
    def run(self) -> str:
        lib = libread.parse(self.lib_path)
        unknown = unknown_entries(lib)
        if unknown:
            raise ResimError(f"{len(unknown)} entries this bench does not know, first: {unknown[0]}"
                             + "".join(f"; {u}" for u in unknown[1:4]))
        cells = [c for c in lib.sub("cell") if c.arg == self.cell]
        if len(cells) != 1:
            raise ResimError(f"{self.lib_path} holds {len(cells)} cell groups named {self.cell}")
        cell = cells[0]
        self.units, lchecks, lerrs = library_checks(lib, self.sp, self.corner)
        for c in lchecks:
            self.add(c)
        self.errors += lerrs
        self.tmpl = templates(lib)
        ports = spice.subckt_ports(self.netlist, self.cell)
        spec_pins = self.sp["cells"].get(self.cell, {}).get("pins")
        if spec_pins is not None and ports != list(spec_pins):
            raise ResimError(f"{self.netlist}: ports {ports} differ from the spec's pin order {spec_pins}")
        logic, pins = cell_logic(cell)
        for n in pins:
            if n not in ports:
                raise ResimError(f"Liberty pin {n} is not a port of {self.netlist}")
        cs = self.sp["characterisation"]
        v = self.corner["vdd"]
        self.ctx = probes.Ctx(logic, self.cell, ports, v, cs["slew_thresholds"][0], cs["slew_thresholds"][1],
                              cs["delay_threshold"], cs["swing_fraction"])
        self.cell_group = cell
        self.pins = pins
        self.static_checks(cell, pins)
        self.transient_checks(cell, pins)
        self.leakage_checks(cell)
        self.table_summary()
        return self.verdict()

    def table_summary(self):
        """One progress line per table; a table with another number of checked values than its points is an
        error (every table is checked at every point of the point set)."""
        self.table_rows = []
        for tid, npts in self.tables:
            cs = [c for c in self.checks if c.table == tid]
            ok = sum(1 for c in cs if c.ok)
            self.table_rows.append({"table": tid, "points": npts, "checked": len(cs), "within_band": ok})
            if len(cs) != npts:
                self.errors.append(f"table {tid}: {len(cs)} values checked, its point set has {npts}")
            self.say(f"table {tid}: {ok} of {len(cs)} points within the band")

    # --- figures that are not simulated
    def static_checks(self, cell: Group, pins: dict):
        sp = self.sp
        lef = ROOT / "cells" / self.cell / f"{self.cell}.lef"
        area = cell.attr("area")
        if area is not None:
            size = None
            if lef.is_file():
                m = re.search(r"MACRO\s+" + re.escape(self.cell) + r"\b.*?SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)",
                              lef.read_text(), re.S)
                if m:
                    size = float(m.group(1)) * float(m.group(2))
            c = Check("area", "cell", num(area, "area"), size, band("exact", sp), note=f"LEF SIZE of {lef.name}")
            if size is None:
                c.note = f"no SIZE for {self.cell} in {lef} (missing LEF)"
            self.add(c)
            add_alts(c)
        max_tr = sp["block"]["max_transition_ns"] / self.units.t_ns
        loads = [x / self.units.c_pf for x in sp["characterisation"]["loads_pf"]]
        for n, p in pins.items():
            if p.attr("max_transition") is not None:
                c = self.add(Check("max_transition", f"pin {n}", num(p.attr("max_transition"), "max_transition"),
                                   max_tr, band("exact", sp), note="spec block.max_transition_ns"))
                add_alts(c)
            if p.attr("max_capacitance") is not None:
                want = max_cap_from_tables(p, self.tmpl, self.units, max_tr)
                c = self.add(Check("max_capacitance", f"pin {n}", num(p.attr("max_capacitance"), "max_capacitance"),
                                   want, (1e-5, 1e-9),
                                   note="least load at which a transition table of the pin reaches the spec's "
                                        "max_transition (the file's own tables)"))
                add_alts(c, extra={"largest load of the grid": max(loads)})
            if p.attr("clock") is not None:
                en = [g.attr("enable") for g in cell.sub("latch")]
                ok = p.attr("clock") == "true" and any(n in (e or "") for e in en)
                if not ok:
                    self.errors.append(f"pin {n}: clock {p.attr('clock')} but it is not a latch enable")
            for k in ("related_power_pin", "related_ground_pin"):
                want = "VPWR" if k == "related_power_pin" else "VGND"
                if p.attr(k) not in (None, want):
                    self.errors.append(f"pin {n}: {k} {p.attr(k)}, expected {want}")
        pgt = {"VPWR": "primary_power", "VGND": "primary_ground", "VPB": "nwell", "VNB": "pwell"}
        for g in cell.sub("pg_pin"):
            if pgt.get(g.arg) != g.attr("pg_type") or g.attr("voltage_name") != g.arg:
                self.errors.append(f"pg_pin {g.arg}: pg_type {g.attr('pg_type')} / voltage_name "
                                   f"{g.attr('voltage_name')} not as expected")

    # --- transient figures
    def transient_checks(self, cell: Group, pins: dict):
        ctx = self.ctx
        sp = self.sp
        u = self.units
        edge_specs = {}     # key -> dict(out, rel, in_rise, out_rise, kind, when, slew, load)
        wanted = []         # (Check factory info)
        toggles = {}        # (pin, quiet-when-key) -> ...
        cons = []

        def edge_key(out, rel, kind, when_text, out_rise, slew, load, sense):
            return (out, rel, kind, when_text, out_rise, round(slew, 9), round(load, 9), sense)

        arc_named = None
        for n, p in pins.items():
            for tg in p.sub("timing"):
                rel = tg.attr("related_pin")
                tt = tg.attr("timing_type", "combinational")
                sense = tg.attr("timing_sense")
                wf, wt = when_of(tg)
                if rel not in ctx.logic.inputs:
                    raise ResimError(f"line {tg.line}: related_pin {rel} is not an input")
                if tt.startswith("setup") or tt.startswith("hold"):
                    for t in tg.groups:
                        cons.append((n, rel, tt, t, wf, wt))
                    continue
                kind = {"three_state_enable": "enable", "three_state_disable": "disable"}.get(tt, "edge")
                if tt in ("rising_edge", "falling_edge") and sense not in (None, "non_unate"):
                    self.errors.append(f"line {tg.line}: timing_sense {sense} on a {tt} arc {rel}->{n}: the "
                                       f"output makes both edges on the same {rel} edge (non_unate)")
                    continue
                if tt == "combinational" and arc_named is None:
                    arc_named = (n, rel)
                for t, tab, pt, tid in self.table_walk(tg.groups, (n, rel, tt, wt)):
                    out_rise = t.name in ("cell_rise", "rise_transition")
                    if (n, rel) == arc_named and tt == "combinational" and t.name == "cell_rise":
                        self.named_expected = len(table_points(tab, self.points))
                    slew = axis_at(tab, pt, "slew")
                    load = axis_at(tab, pt, "load", min(sp["characterisation"]["loads_pf"]))
                    if slew is None:
                        raise ResimError(f"line {t.line}: table {t.name} has no input transition axis")
                    key = edge_key(n, rel, kind, wt, out_rise, slew, load, (tt, sense))
                    edge_specs[key] = (wf, tt, sense)
                    wanted.append(("timing", t.name, n, rel, tt, sense, wt, pt, tvalue(tab, pt), key, tg.line, tid))
            for pg in p.sub("internal_power"):
                rel = pg.attr("related_pin")
                wf, wt = when_of(pg)
                for t, tab, pt, tid in self.table_walk(pg.groups, (n, rel, "internal_power", wt)):
                    slew = axis_at(tab, pt, "slew")
                    if slew is None:
                        raise ResimError(f"line {t.line}: power table without an input transition axis")
                    lib_v = tvalue(tab, pt) * u.e_pj
                    if p.attr("direction") == "output":
                        if rel is None:
                            raise ResimError(f"line {pg.line}: internal_power of output {n} without related_pin")
                        # the arc whose edge makes this output edge: the timing group of the same related pin
                        arcs = [tg for tg in p.sub("timing") if tg.attr("related_pin") == rel and
                                tg.attr("timing_type", "combinational") not in ("three_state_disable",)
                                and not tg.attr("timing_type", "").startswith(("setup", "hold"))]
                        if len(arcs) != 1:
                            raise ResimError(f"line {pg.line}: internal_power of {n} related to {rel}: "
                                             f"{len(arcs)} timing arcs to take its edges from")
                        tg = arcs[0]
                        tt = tg.attr("timing_type", "combinational")
                        sense = tg.attr("timing_sense")
                        kind = {"three_state_enable": "enable"}.get(tt, "edge")
                        load = axis_at(tab, pt, "load", min(sp["characterisation"]["loads_pf"]))
                        out_rise = t.name == "rise_power"
                        key = edge_key(n, rel, kind, wt, out_rise, slew, load, (tt, sense))
                        edge_specs[key] = (wf, tt, sense)
                        wanted.append(("opower", t.name, n, rel, tt, sense, wt, pt, lib_v, key, pg.line, tid))
                    else:
                        if rel not in (None, n):
                            raise ResimError(f"line {pg.line}: internal_power of input {n} related to {rel}")
                        toggles.setdefault((n, wt), (wf, set()))[1].add(round(slew, 9))
                        wanted.append(("ipower", t.name, n, None, None, None, wt, pt, lib_v, (n, wt, round(slew, 9)),
                                       pg.line, tid))
            if p.attr("direction") == "input":
                for k in ("capacitance", "rise_capacitance", "fall_capacitance"):
                    if p.attr(k) is not None:
                        slews_ = sorted(sp["characterisation"]["input_slews_ns"])
                        mid = slews_[len(slews_) // 2]
                        toggles.setdefault((n, "*cap"), (None, set()))[1].add(round(mid, 9))
                        wanted.append(("cap", k, n, None, None, None, None, None,
                                       num(p.attr(k), k) * u.c_pf, (n, "*cap", round(mid, 9)), 0, None))
            elif any(p.attr(k) is not None for k in ("capacitance", "rise_capacitance", "fall_capacitance")):
                raise ResimError(f"output pin {n} carries a capacitance; this bench measures input pins only")

        # ---- plan and build probes
        meta = {}
        for key, (wf, tt, sense) in edge_specs.items():
            out, rel, kind, wt, out_rise, slew, load, _ = key
            if tt in ("rising_edge",):
                ins = [True]
            elif tt == "falling_edge":
                ins = [False]
            elif kind in ("enable", "disable") and sense in ("positive_unate", "negative_unate"):
                # a three-state arc's sense is that of its enable pin for both output levels (its cell_rise
                # table: Z -> 1 on enable, 0 -> Z on disable)
                ins = [sense == "positive_unate"]
            elif sense == "positive_unate":
                ins = [out_rise]
            elif sense == "negative_unate":
                ins = [not out_rise]
            elif sense == "non_unate" or sense is None:
                ins = [out_rise, not out_rise]
            else:
                raise ResimError(f"timing_sense {sense} not known to this bench")
            found = None
            for in_rise in ins:
                try:
                    found = (in_rise, probes.plan(ctx.logic, probes.edge_goal(ctx, out, rel, in_rise, out_rise, kind,
                                                                                wf), "edge"))
                    break
                except ProbeError:
                    continue
            if found is None:
                self.errors.append(f"{rel}->{out} {tt} {sense or ''}: no state of the cell (by the Liberty's own "
                                   f"function) in which the {'rising' if ins[0] else 'falling'} {rel} makes "
                                   f"{out} {'rise' if out_rise else 'fall'}"
                                   f"{' from high impedance' if kind == 'enable' else ''}"
                                   f"{' into high impedance' if kind == 'disable' else ''}: the timing_sense or "
                                   f"timing_type contradicts the cell")
                continue
            meta[key] = (found[0], found[1])
        edge_probes = {}
        for key in meta:
            out, rel, kind, wt, out_rise, slew, load, _ = key
            in_rise, path = meta[key]
            t_edge = probes.first_time(path)
            p = probes.edge_probe(ctx, f"e{len(edge_probes)}", out, rel, in_rise, out_rise, kind, None, slew, load,
                                  t_edge, path)
            edge_probes[key] = p
        tog_probes = {}
        shared = {}         # (pin, slew, state) -> probe: one probe serves the power and the capacitance checks
        for (pin, wt), (wf, slews) in toggles.items():
            quiet = wt != "*cap"
            states = probes.toggle_states(ctx, pin, wf, quiet)
            if not states:
                self.errors.append(f"pin {pin}: no state for its {'internal power' if quiet else 'capacitance'}"
                                   f"{' when ' + wt if wt and wt != '*cap' else ''}")
                continue
            for slew in sorted(slews):
                lst = []
                for st in states:
                    sk = (pin, slew, st)
                    if sk not in shared:
                        path = probes.plan(ctx.logic, probes.toggle_goal(ctx, st), f"pin {pin} toggle")
                        loads = {o: min(sp["characterisation"]["loads_pf"]) for o in ctx.logic.out_names}
                        shared[sk] = probes.toggle_probe(ctx, f"t{len(shared)}", pin, slew, loads,
                                                         probes.first_time(path), path)
                    lst.append(shared[sk])
                tog_probes[(pin, wt, slew)] = lst
        # disable probes read a current, which the time-step control follows less closely than node voltages:
        # their own decks, with a largest step of DISABLE_TMAX_NS and a short run after the edge
        main_p = [p for p in edge_probes.values() if p.info["kind"] != "disable"] + list(shared.values())
        dis_p = [p for p in edge_probes.values() if p.info["kind"] == "disable"]
        groups = []        # (run name, probes, t_end)
        for k, ch in enumerate(self.split(main_p) if main_p else []):
            t_end = max((p.info["t_edge"] + probes.AFTER_NS) if p.info["kind"] != "toggle" else
                        (p.info["t1"] + 2 * probes.TOGGLE_NS) for p in ch)
            groups.append((f"transient_{k}", ch, t_end, TRANSIENT_TMAX_NS))
        for k, ch in enumerate(self.split(dis_p) if dis_p else []):
            t_end = max(p.info["t_edge"] for p in ch) + probes.DISABLE_AFTER_NS
            groups.append((f"disable_{k}", ch, t_end, probes.DISABLE_TMAX_NS))
        decks = [(name, self.deck(ch, t_end, title=name, t_max=tmax)) for name, ch, t_end, tmax in groups]
        cons_jobs = self.plan_constraints(cons)
        if self.errors:
            raise ResimError(f"{len(self.errors)} arcs cannot be set up from the Liberty's own description "
                             f"(nothing simulated); first: {self.errors[0]}")
        raws = self.run_decks(decks, f"edges and toggles ({len(edge_probes)} edge probes, "
                                                 f"{len(shared)} toggle probes)")

        res = {}
        for name, ch, t_end, _ in groups:
            raw = raws[name]
            for p in ch:
                try:
                    if p.info["kind"] == "toggle":
                        res[p.name] = probes.measure_toggle(ctx, raw, p)
                    elif p.info["kind"] == "disable":
                        res[p.name] = probes.measure_disable(ctx, raw, p, t_end)
                    else:
                        res[p.name] = probes.measure_edge(ctx, raw, p, t_end)
                except (ProbeError, spice.SpiceError) as e:
                    self.errors.append(f"{name}/{p.name}: {e}")
                self.probe_log.append({"run": name, "probe": p.name, "start": p.start, "events": p.events,
                                       "info": p.info, "result": res.get(p.name)})
        self.edge_res = {key: res.get(p.name) for key, p in edge_probes.items()}
        self.tog_res = {key: [res.get(p.name) for p in lst] for key, lst in tog_probes.items()}
        # ---- compare
        self.arc_named = arc_named
        if arc_named is None and any(p.sub("timing") for p in pins.values()):
            self.errors.append("no combinational arc to serve as the named arc (a)")
        for w in wanted:
            self.compare(w, pins)
        self.run_constraints(cons_jobs)

    def edge_value(self, key, name):
        r = self.edge_res.get(key)
        if r is None:
            return None
        if name in ("cell_rise", "cell_fall"):
            return r["delay"] / self.units.t_ns
        if name in ("rise_transition", "fall_transition"):
            return r["transition"] / self.units.t_ns
        return r["energy"] / self.units.e_pj

    def compare(self, w, pins):
        sp = self.sp
        u = self.units
        kind, name, n, rel, tt, sense, wt, pt, lib_v, key, line, tid = w
        if kind in ("timing", "opower"):
            out, rel_, k_, wt_, out_rise, slew, load, ts = key
            other_key = (out, rel_, k_, wt_, not out_rise, slew, load, ts)
            if kind == "timing":
                mine = self.edge_value(key, name)
                other_name = {"cell_rise": "cell_fall", "cell_fall": "cell_rise", "rise_transition": "fall_transition",
                              "fall_transition": "rise_transition"}[name]
                other = self.edge_value(other_key, other_name)
                # lib_v is in library units; compare in library units
                b = band(name, sp)
                b = (b[0], b[1] / u.t_ns)
                etype = name if tt not in ("three_state_enable", "three_state_disable") else f"{tt} {name}"
            else:
                mine = self.edge_value(key, name)
                other = self.edge_value(other_key, "fall_power" if name == "rise_power" else "rise_power")
                r = self.edge_res.get(key)
                b = band(name, sp, r["switching_pj"] if r else 0.0)
                b = (b[0], b[1] / u.e_pj)
                lib_v = lib_v / u.e_pj
                etype = f"internal_power {name}"
            sense_txt = None
            if sense in ("positive_unate", "negative_unate") and tt not in ("rising_edge", "falling_edge"):
                flipped = "negative_unate" if sense == "positive_unate" else "positive_unate"
                kindp = {"three_state_enable": "enable", "three_state_disable": "disable"}.get(tt, "edge")
                if kindp == "edge":
                    in_rise = (not out_rise) if flipped == "negative_unate" else out_rise
                else:
                    in_rise = flipped == "positive_unate"
                try:
                    probes.plan(self.ctx.logic, probes.edge_goal(self.ctx, out, rel_, in_rise, out_rise, kindp, None),
                                "flipped sense")
                    sense_txt = f"a {flipped} arc exists too (not simulated)"
                except ProbeError:
                    sense_txt = (f"no {flipped} stimulus exists: the {'rising' if in_rise else 'falling'} {rel_} "
                                 f"never makes {out} {'rise' if out_rise else 'fall'}; a flipped sense fails the gate")
            elif tt in ("rising_edge", "falling_edge"):
                sense_txt = "edge arc: a sense other than non_unate fails the gate"
            where = f"{n} from {rel}, {tt}{', when ' + wt if wt else ''}, point {pt} (slew {key[5]} ns, load {key[6]} pF)"
            c = self.add(Check(etype, where, lib_v, mine, b, table=tid))
            add_alts(c, other_edge=other, other_sense=sense_txt)
            if kind == "timing" and tt == "combinational" and name == "cell_rise" and (n, rel) == self.arc_named:
                c.note = "named arc (a)"
        elif kind == "ipower":
            slew_key = key
            rs = self.tog_res.get(slew_key)
            if not rs or any(r is None for r in rs):
                self.add(Check(f"internal_power {name} (input)", f"pin {n}", lib_v / u.e_pj, None, (0, 0), table=tid,
                               note="not measured"))
                return
            e = [r["energy_rise" if name == "rise_power" else "energy_fall"] for r in rs]
            o = [r["energy_fall" if name == "rise_power" else "energy_rise"] for r in rs]
            mine = sum(e) / len(e) / u.e_pj
            other = sum(o) / len(o) / u.e_pj
            b = band("input_power", sp)
            b = (b[0], b[1] / u.e_pj)
            c = self.add(Check(f"internal_power {name} (input)", f"pin {n}{', when ' + wt if wt else ''}, point {pt} "
                               f"(slew {key[2]} ns), mean over {len(rs)} quiet states", lib_v / u.e_pj, mine, b,
                               table=tid))
            add_alts(c, other_edge=other)
        elif kind == "cap":
            rs = self.tog_res.get(key)
            if not rs or any(r is None for r in rs):
                self.add(Check(name, f"pin {n}", lib_v / u.c_pf, None, (0, 0), note="not measured"))
                return
            f = probes.cap_figures(rs)
            rise, fall, lo = f["rise_capacitance"], f["fall_capacitance"], f["least"]
            mine = f[name]
            other = {"capacitance": None, "rise_capacitance": fall, "fall_capacitance": rise}[name]
            b = band(name, sp)
            b = (b[0], b[1] / u.c_pf)
            c = self.add(Check(name, f"pin {n}, greatest over {len(rs)} states", lib_v / u.c_pf, mine / u.c_pf, b))
            add_alts(c, other_edge=None if other is None else other / u.c_pf,
                     extra={"least over states": lo / u.c_pf})

    # --- constraints
    def plan_constraints(self, cons):
        ctx = self.ctx
        jobs = []
        for (n, rel, tt, t, wf, wt) in cons:
            walk = self.table_walk([t], (n, rel, tt, wt))
            tab = walk[0][1]
            if axis_at(tab, walk[0][2], "rslew") is None or axis_at(tab, walk[0][2], "cslew") is None:
                raise ResimError(f"line {t.line}: constraint table without related/constrained transition axes")
            check = "setup" if tt.startswith("setup") else "hold"
            rel_post = tt.endswith("rising")
            dnew = t.name == "rise_constraint"
            outs = [o for o in ctx.logic.out_names]
            found = None
            for out in outs:
                try:
                    path = probes.plan(ctx.logic, probes.constraint_goal(ctx, n, not dnew, rel, not rel_post, out, wf),
                                       "constraint")
                    s_end = self.walk(path)
                    good, bad = probes.constraint_outcomes(ctx, s_end, n, dnew, rel, rel_post, out, check)
                    found = (out, path, good)
                    break
                except ProbeError:
                    continue
            if found is None:
                self.errors.append(f"{check} of {n} against {rel} ({t.name}): no state tells the outcome apart")
                continue
            for _, _, pt, tid in walk:
                jobs.append({"pin": n, "rel": rel, "tt": tt, "name": t.name, "wt": wt, "pt": pt,
                             "rslew": axis_at(tab, pt, "rslew"), "cslew": axis_at(tab, pt, "cslew"),
                             "check": check, "rel_post": rel_post, "dnew": dnew, "out": found[0],
                             "path": found[1], "good": found[2], "lib": tvalue(tab, pt),
                             "lo": -SWEEP_SPAN_NS, "hi": SWEEP_SPAN_NS, "line": t.line, "table": tid})
        return jobs

    def walk(self, path):
        start, moves = path
        s = start
        for pin, val in moves:
            s = self.ctx.logic.step(s, pin, val)
        return s

    def run_constraints(self, jobs):
        """Each search first sweeps a bracket around the table's value (NARROW_PLAN: lib +- NARROW_BANDS bands,
        then one finer stage); a search whose bracket does not hold the boundary (fails at its low end and
        passes from some separation on) starts again over the wide bracket (WIDE_PLAN over +-SWEEP_SPAN_NS), so
        every point ends with a measured least passing separation or a failure. Stages of all searches run
        together, many probes to a deck."""
        ctx = self.ctx
        u = self.units
        load = min(self.sp["characterisation"]["loads_pf"])
        for jb in jobs:
            rel, ab = band(jb["name"], self.sp)
            lib_ns = jb["lib"] * u.t_ns
            nb, plan = (STUDY_BANDS, STUDY_PLAN) if self.points == "midpoints" else (NARROW_BANDS, NARROW_PLAN)
            half = nb * max(rel * abs(lib_ns), ab)
            jb.update(mode="narrow", plan=list(plan), stage=0, lo=lib_ns - half, hi=lib_ns + half)
        rnd = 0
        while True:
            plist = []
            live = [jb for jb in jobs if not jb.get("failed") and jb["stage"] < len(jb["plan"])]
            if not live:
                break
            for j, jb in enumerate(jobs):
                if jb not in live:
                    continue
                npts = jb["plan"][jb["stage"]]
                xs = [jb["lo"] + (jb["hi"] - jb["lo"]) * k / (npts - 1) for k in range(npts)]
                jb["xs"] = xs
                # after a search's first stage its bracket ends are known (lo failed, hi passed): only the points
                # between them are simulated (a separation within a few ps of the boundary may come out either
                # way in another deck, whose time steps differ)
                jb["sim"] = xs if jb["stage"] == 0 else xs[1:-1]
                t_r50 = probes.first_time(jb["path"]) + max(0.0, jb["hi"] if jb["check"] == "setup" else -jb["lo"]) \
                    + ctx.ramp(max(jb["rslew"], jb["cslew"])) + 0.5
                jb["probes"] = []
                for k, x in enumerate(jb["sim"]):
                    p = probes.constraint_probe(ctx, f"c{j}_{k}", jb["pin"], jb["dnew"], jb["rel"], jb["rel_post"],
                                                jb["check"], x, jb["cslew"], jb["rslew"], t_r50, load, jb["out"],
                                                jb["good"], jb["path"])
                    jb["probes"].append(p)
                    plist.append(p)
            chunks = self.split(plist)
            decks = []
            for k, ch in enumerate(chunks):
                t_end = max(p.info["t_check"] for p in ch) + 0.5
                decks.append((f"constraint_r{rnd}_{k}", self.deck(ch, t_end, title=f"constraint round {rnd}")))
            raws = self.run_decks(decks, f"constraint searches, round {rnd + 1} ({len(live)} of {len(jobs)} "
                                         f"searches)")
            where = {}
            for k, ch in enumerate(chunks):
                for p in ch:
                    where[p.name] = raws[f"constraint_r{rnd}_{k}"]
            for jb in live:
                res = [probes.constraint_pass(ctx, where[p.name], p) for p in jb["probes"]]
                if jb["stage"] > 0:
                    res = [False] + res + [True]
                self.probe_log.append({"run": f"constraint_r{rnd}",
                                       "search": f"{jb['tt']} {jb['name']} {jb['pin']} point {jb['pt']}",
                                       "mode": jb["mode"], "x_ns": jb["xs"], "pass": res,
                                       "simulated": len(jb["sim"])})
                try:
                    k = probes.boundary(jb["xs"], res)
                except ProbeError as e:
                    if jb["mode"] == "narrow":
                        jb.update(mode="wide", plan=list(WIDE_PLAN), stage=0, lo=-SWEEP_SPAN_NS, hi=SWEEP_SPAN_NS)
                        continue
                    jb["failed"] = f"{jb['check']} {jb['name']} of {jb['pin']}, point {jb['pt']}, wide search: {e}"
                    continue
                jb["lo"], jb["hi"] = jb["xs"][k - 1], jb["xs"][k]
                jb["stage"] += 1
            rnd += 1
        vals = {}
        for jb in jobs:
            if jb.get("failed"):
                self.errors.append(jb["failed"])
                continue
            vals[(jb["pin"], jb["rel"], jb["tt"], jb["name"], jb["pt"])] = jb["hi"]
        for jb in jobs:
            key = (jb["pin"], jb["rel"], jb["tt"], jb["name"], jb["pt"])
            mine = vals.get(key)
            b = band(jb["name"], self.sp)
            b = (b[0], b[1] / u.t_ns)
            where = (f"{jb['pin']} against {jb['rel']}, {jb['tt']}{', when ' + jb['wt'] if jb['wt'] else ''}, point "
                     f"{jb['pt']} (related slew {jb['rslew']} ns, constrained slew {jb['cslew']} ns); least passing "
                     f"separation, resolution {(jb['hi'] - jb['lo']) * 1000:.2f} ps, {jb['mode']} search" if mine is not None
                     else jb["pin"])
            c = self.add(Check(jb["tt"] + " " + jb["name"], where, jb["lib"], None if mine is None else mine / u.t_ns, b,
                               table=jb["table"]))
            other = vals.get((jb["pin"], jb["rel"], jb["tt"],
                              "fall_constraint" if jb["name"] == "rise_constraint" else "rise_constraint", jb["pt"]))
            opp_tt = jb["tt"].replace("setup", "HOLD").replace("hold", "setup").replace("HOLD", "hold")
            opp = vals.get((jb["pin"], jb["rel"], opp_tt, jb["name"], jb["pt"]))
            add_alts(c, other_edge=None if other is None else other / u.t_ns,
                     extra={} if opp is None else {f"{opp_tt} value": opp / u.t_ns})

    # --- leakage
    def leakage_checks(self, cell: Group):
        ctx = self.ctx
        u = self.units
        groups = cell.sub("leakage_power")
        clp = cell.attr("cell_leakage_power")
        if not groups and clp is None:
            return
        load = min(self.sp["characterisation"]["loads_pf"])
        entries = []
        plist = []
        for g in groups:
            wf, wt = when_of(g)
            val = g.attr("value")
            if val is None:
                raise ResimError(f"line {g.line}: leakage_power without value")
            if g.attr("related_pg_pin") not in (None, "VPWR"):
                raise ResimError(f"line {g.line}: leakage_power related_pg_pin {g.attr('related_pg_pin')}: this "
                                 f"bench measures VPWR + VPB")
            states = probes.leak_states(ctx, wf)
            if not states:
                self.errors.append(f"leakage_power when {wt}: no consistent state")
                continue
            ps = []
            for st in states:
                path = probes.plan(ctx.logic, probes.toggle_goal(ctx, st), f"leakage state {wt}")
                p = probes.leak_probe(ctx, f"l{len(plist)}", ctx.logic.out_names, load, path,
                                      probes.first_time(path))
                plist.append(p)
                ps.append(p)
            entries.append((wt, num(val, "leakage value"), ps))
        if clp is not None and not groups:
            states = probes.leak_states(ctx, None)
            ps = []
            for st in states:
                path = probes.plan(ctx.logic, probes.toggle_goal(ctx, st), "leakage state")
                p = probes.leak_probe(ctx, f"l{len(plist)}", ctx.logic.out_names, load, path,
                                      probes.first_time(path))
                plist.append(p)
                ps.append(p)
            entries.append((None, None, ps))
        g = self.sp["characterisation"]["gmin_leakage"]
        opts = probes.LEAK_OPTIONS.format(gmin=g)
        chunks = self.split(plist, LEAK_PROBES_PER_DECK)
        decks = [(f"leakage_{k}", self.deck(ch, probes.LEAK_END_NS, options=opts, title="leakage"))
                 for k, ch in enumerate(chunks)]
        raws = self.run_decks(decks, f"leakage ({len(plist)} states)")
        where = {p.name: raws[f"leakage_{k}"] for k, ch in enumerate(chunks) for p in ch}
        mine = {}
        for p in plist:
            try:
                cur = measure.settled_leakage(where[p.name], p, probes.LEAK_END_NS)
                mine[p.name] = cur * ctx.vdd * 1e9 / u.p_nw
                self.probe_log.append({"run": "leakage", "probe": p.name, "start": p.start, "events": p.events,
                                       "current_a": cur})
            except spice.SpiceError as e:
                self.errors.append(f"leakage {p.name}: {e}")
        per_state = []
        for wt, lib_v, ps in entries:
            vals = [mine.get(p.name) for p in ps]
            m = None if any(v is None for v in vals) else sum(vals) / len(vals)
            per_state.append(m)
            if wt is None:
                continue
            b = band("leakage_power", self.sp)
            b = (b[0], b[1] / u.p_nw)
            c = self.add(Check("leakage_power", f"when {wt}" + (f" (mean over {len(ps)} states)" if len(ps) > 1 else ""),
                               lib_v, m, b))
            c._states = True
        known = [m for m in per_state if m is not None]
        if known:
            lo, hi = min(known), max(known)
            for c in self.checks:
                if getattr(c, "_states", False):
                    add_alts(c, extra={"least over states": lo, "greatest over states": hi})
        if clp is not None:
            ok_all = all(m is not None for m in per_state)
            mean = sum(per_state) / len(per_state) if ok_all and per_state else None
            b = band("cell_leakage_power", self.sp)
            b = (b[0], b[1] / u.p_nw)
            c = self.add(Check("cell_leakage_power", f"mean over the {len(per_state)} leakage_power states"
                               if groups else "mean over all states", num(clp, "cell_leakage_power"), mean, b))
            if known:
                add_alts(c, extra={"least over states": lo, "greatest over states": hi})

    # --- verdict
    def verdict(self) -> str:
        bad = [c for c in self.checks if not c.ok]
        types = sorted({c.etype for c in self.checks})
        named = [c for c in self.checks if c.note == "named arc (a)"]
        if self.arc_named is not None and (not named or len(named) != self.named_expected):
            self.errors.append(f"named arc (a): {len(named)} points checked, expected {self.named_expected}")
        self.summary = {"checks": len(self.checks), "failed": len(bad), "errors": len(self.errors),
                        "entry_types": types}
        if bad or self.errors:
            first = self.errors[0] if self.errors else (f"{bad[0].etype} {bad[0].where}: Liberty {bad[0].lib:.6g}, "
                                                        f"bench {bad[0].mine if bad[0].mine is None else f'{bad[0].mine:.6g}'}"
                                                        f" (band {bad[0].band[0]:g} rel / {bad[0].band[1]:g} abs)")
            raise ResimError(f"{len(bad)} of {len(self.checks)} values outside their band, {len(self.errors)} "
                             f"errors; first: {first}")
        arc = "; ".join(f"{c.where}: Liberty {c.lib:.5g}, bench {c.mine:.5g}" for c in named)
        if not named:
            arc = "none (the cell has no timing arcs)"
        return f"{len(self.checks)} values of {len(types)} entry types within their bands; named arc: {arc}"

    def dump(self, path: Path, verdict_line: str):
        # what this run was made from (signoff/provenance.py), for a report made of its results (the midpoints
        # study): the netlist and Liberty file it read and every spec value; a text when they cannot be had
        try:
            if self.netlist.is_file():
                provenance.note_netlist(self.netlist)
            if self.lib_path.is_file():
                provenance.note_file(self.lib_path)
            inputs = provenance.recorded_rows()
        except provenance.ProvenanceError as e:
            inputs = f"not recorded: {e}"
        out = {"cell": self.cell, "corner": self.corner, "liberty": str(self.lib_path), "netlist": str(self.netlist),
               "inputs": inputs,
               "bands": bands_source(self.sp),
               "points": self.points, "tables": getattr(self, "table_rows", []),
               "verdict": verdict_line, "errors": self.errors, "runs": self.runs, "probes": self.probe_log,
               "checks": [{"etype": c.etype, "where": c.where, "lib": c.lib, "mine": c.mine, "band": list(c.band),
                           "ok": c.ok, "note": c.note, "table": c.table,
                           "alts": {k: list(v) for k, v in c.alts.items()}} for c in self.checks]}
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(out, indent=1))


def liberty_corners() -> list[str]:
    """The spec's corners.liberty_corners: every corner the library ships a Liberty file for (ResimError when the
    list is missing or empty: `--corner all` never runs nothing)."""
    cs = (spice.load_spec().get("corners") or {}).get("liberty_corners")
    if not isinstance(cs, list) or not cs or not all(isinstance(c, str) and c for c in cs):
        raise ResimError(f"spec corners.liberty_corners is {cs!r}, not a list of corner names")
    return list(cs)


def run_corner(a, corner: str) -> tuple[int, str]:
    """One cell at one corner: (exit code, verdict line)."""
    lib = a.lib or ROOT / "cells" / a.cell / f"{a.cell}__{corner}.lib"
    net = a.netlist or ROOT / "build" / "pex" / f"{a.cell}.spice"
    sub = "resim" if a.points == "fixed" else a.points
    build = (a.build or ROOT / "build" / "indep" / sub / a.cell / corner).resolve()
    t0 = time.monotonic()
    gate = None
    try:
        spice.load_spec()          # the spec first: a damaged spec fails on itself, not on a missing input
        if not Path(lib).is_file():
            raise ResimError(f"Liberty file missing: {lib}")
        if not Path(net).is_file():
            raise ResimError(f"netlist missing: {net} (run `make pex`)")
        spice.fresh_dir(build)
        cache = None
        if not a.no_cache:
            cache = (a.cache or Path(os.environ.get("LLSC_INDEP_CACHE") or ROOT / "build" / "indep" / "cache")).resolve()
            cache.mkdir(parents=True, exist_ok=True)
        gate = Gate(a.cell, corner, lib, net, build, a.jobs, cache, points=a.points, progress=not a.quiet)
        summary = gate.run()
        line = f"PASS resim {a.cell} {corner}: {summary} ({time.monotonic() - t0:.1f} s)"
        rc = 0
    except (ResimError, LibertyError, spice.SpiceError, ProbeError, LogicError) as e:
        line = f"FAIL resim {a.cell} {corner}: {e} ({time.monotonic() - t0:.1f} s)"
        rc = 1
    except Exception as e:  # a crash is a failure
        line = f"FAIL resim {a.cell} {corner}: crashed: {type(e).__name__}: {e} ({time.monotonic() - t0:.1f} s)"
        rc = 2
    if gate is not None:
        try:
            gate.dump(build / "results.json", line)
        except Exception as e:
            line = f"FAIL resim {a.cell} {corner}: results not written: {e}"
            rc = rc or 2
    return rc, line


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--cell", required=True)
    ap.add_argument("--corner", required=True,
                    help="a corner of the spec, or 'all': each corner of corners.liberty_corners in turn (each "
                         "prints its verdict line; the last line is the verdict over all of them)")
    ap.add_argument("--lib", type=Path, default=None, help="default cells/<cell>/<cell>__<corner>.lib")
    ap.add_argument("--netlist", type=Path, default=None, help="default build/pex/<cell>.spice")
    ap.add_argument("--build", type=Path, default=None, help="default build/indep/resim/<cell>/<corner>")
    ap.add_argument("--jobs", type=int, default=2, help="ngspice runs at once (one thread each)")
    ap.add_argument("--cache", type=Path, default=None,
                    help="folder of earlier ngspice runs by deck hash, where an identical deck is not run again "
                         "(default $LLSC_INDEP_CACHE, else build/indep/cache)")
    ap.add_argument("--no-cache", action="store_true", help="run every deck")
    ap.add_argument("--points", choices=POINT_SETS, default="fixed",
                    help="fixed: each table's corners and one interior point (the gate); midpoints: every point "
                         "half-way between grid points (the interpolation study, char/indep/midpoints.py)")
    ap.add_argument("--quiet", action="store_true", help="no progress lines, the verdict only")
    a = ap.parse_args(argv)
    if a.corner != "all":
        rc, line = run_corner(a, a.corner)
        print(line)
        return rc
    try:
        corners = liberty_corners()
        if a.lib is not None or a.build is not None:
            raise ResimError("--lib and --build name one corner's files: give --corner, not all")
    except (ResimError, spice.SpiceError) as e:
        print(f"FAIL resim {a.cell} all: {e}")
        return 1
    except Exception as e:  # a crash is a failure
        print(f"FAIL resim {a.cell} all: crashed: {type(e).__name__}: {e}")
        return 2
    results = []
    for corner in corners:
        rc, line = run_corner(a, corner)
        print(line, flush=True)
        results.append((corner, rc))
    failed = [c for c, rc in results if rc != 0]
    if failed:
        print(f"FAIL resim {a.cell} all: {len(failed)} of {len(corners)} Liberty corners failed: {' '.join(failed)} "
              f"(passed: {' '.join(c for c, rc in results if rc == 0) or 'none'})")
        return max(rc for _, rc in results)
    print(f"PASS resim {a.cell} all: every Liberty corner of the spec passed ({' '.join(corners)})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
