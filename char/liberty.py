"""Write a cell-level Liberty file from the measurement JSON (measuring and writing are apart).

Usage: python -m char.liberty --cell llsc__dlxz_1 [--corners tt ss ffhot] [--json-dir build/char/<cell>]
                              [--out-dir cells/<cell>] [--area UM2]
Reads build/char/<cell>/<corner>.json (char.characterise), writes cells/<cell>/<cell>__<corner>.lib.
The cell area comes from the cell's LEF (SIZE w BY h of MACRO <cell> in cells/<cell>/<cell>.lef) unless --area
is given; a missing area source is a failure. Numbers are written with NUM_FMT, so the same JSON always gives the
same file. Prints one line starting PASS or FAIL; nonzero exit on failure.

max_capacitance of each output pin is derived (max_capacitance()): the least, over the pin's transition tables
that have a load axis (rise_transition and fall_transition of every timing arc of the pin; the
three_state_disable tables have no load axis and are left out) and over their input slews (rows), of the load at
which the transition reaches the spec's block.max_transition_ns, by linear interpolation between the two grid
loads around that crossing; a row that stays at or below the limit up to the largest load gives the largest
load; a row above the limit already at the smallest load is a failure.
"""
import argparse
import json
import re
import sys
from pathlib import Path

from char import netlist
from signoff.common import spec_for_cell

NUM_FMT = "{:.6g}"
LATCH_RESULTS = ["delay_D_Z", "edge_GATE_Z", "tristate_enable_TE_Z", "tristate_disable_TE_Z", "setup_rise_D_GATE",
                 "setup_fall_D_GATE", "hold_rise_D_GATE", "hold_fall_D_GATE", "pin_capacitance", "input_power",
                 "leakage"]


GRID_KEYS = ("input_slews_ns", "loads_pf", "constraint_slews_ns", "disable_slews_ns")


class LibertyError(RuntimeError):
    pass


def num(x):
    if x is None or not isinstance(x, (int, float)) or x != x:
        raise LibertyError(f"not a number: {x!r}")
    s = NUM_FMT.format(float(x))
    return "0" if s == "-0" else s


def vec(xs):
    return '"' + ", ".join(num(x) for x in xs) + '"'


def load_at_limit(loads, trans, limit, what=""):
    """The load at which one row of a transition table (values `trans` at ascending `loads`) reaches `limit`:
    linear interpolation between the last load at or below the limit and the next; the largest load when the
    row never exceeds the limit; a LibertyError when it exceeds it at the smallest load."""
    if len(loads) != len(trans) or len(loads) < 1:
        raise LibertyError(f"{what}: {len(trans)} transitions for {len(loads)} loads")
    if any(not b > a for a, b in zip(loads, loads[1:])):
        raise LibertyError(f"{what}: loads {loads} not ascending")
    if not trans[0] <= limit:
        raise LibertyError(f"{what}: transition {trans[0]:.4g} ns at the smallest load {loads[0]:g} pF exceeds "
                           f"the spec's max_transition {limit:g} ns")
    for j in range(len(loads) - 1):
        if trans[j + 1] > limit:
            return loads[j] + (limit - trans[j]) * (loads[j + 1] - loads[j]) / (trans[j + 1] - trans[j])
    return loads[-1]


def max_capacitance(arcs, limit):
    """Least over the transition tables with a load axis of the pin's timing arcs `arcs` (measurement-JSON
    results) and over their rows of load_at_limit(). Returns (value, where) with where naming the table and row
    that set it; a LibertyError when no table has a load axis."""
    best = None
    for t in sorted(arcs, key=lambda t: (t["related_pin"], t["timing_type"])):
        if t.get("index_2") is None:
            continue
        for q in ("rise_transition", "fall_transition"):
            for i, row in enumerate(t[q]):
                what = f"{t['related_pin']} {t['timing_type']} {q} at input slew {t['index_1'][i]:g} ns"
                c = load_at_limit(t["index_2"], row, limit, what)
                if best is None or c < best[0]:
                    best = (c, what)
    if best is None:
        raise LibertyError("no transition table with a load axis to derive max_capacitance from")
    return best


def lef_area(lef: Path, cell: str):
    if not lef.is_file():
        raise LibertyError(f"no LEF for the area: {lef} (give --area to override)")
    text = lef.read_text()
    m = re.search(rf"MACRO\s+{re.escape(cell)}\b(.*?)END\s+{re.escape(cell)}\b", text, re.S)
    if not m:
        raise LibertyError(f"{lef}: no MACRO {cell}")
    s = re.search(r"SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", m.group(1))
    if not s:
        raise LibertyError(f"{lef}: MACRO {cell} has no SIZE")
    return float(s.group(1)) * float(s.group(2))


class W:
    def __init__(self):
        self.out = []
        self.ind = 0

    def line(self, s):
        self.out.append("  " * self.ind + s)

    def attr(self, k, v, quote=False):
        self.line(f'{k} : "{v}";' if quote else f"{k} : {v};")

    def open(self, s):
        self.line(s + " {")
        self.ind += 1

    def close(self):
        self.ind -= 1
        self.line("}")

    def table(self, name, tmpl, idx1, idx2, values):
        self.open(f"{name} ({tmpl})")
        self.line(f"index_1 ({vec(idx1)});")
        if idx2 is None:
            self.line(f"values ({vec(values)});")
        else:
            self.line(f"index_2 ({vec(idx2)});")
            rows = [vec(r) for r in values]
            if len(values) != len(idx1) or any(len(r) != len(idx2) for r in values):
                raise LibertyError(f"{name}: table shape differs from its indices")
            self.line("values ( " + ", \\\n".join(rows) + " );")
        self.close()


def check(data, sp, cell, corner):
    for k in ("cell", "corner", "vdd", "temp", "process", "results", "kind"):
        if k not in data:
            raise LibertyError(f"JSON lacks {k}")
    if data["cell"] != cell or data["corner"] != corner:
        raise LibertyError(f"JSON is for {data['cell']}/{data['corner']}, not {cell}/{corner}")
    c = sp["corners"][corner]
    if abs(float(data["vdd"]) - float(c["vdd"])) > 1e-9 or float(data["temp"]) != float(c["temp"]):
        raise LibertyError(f"JSON corner {data['vdd']} V {data['temp']} C differs from the spec's {corner}")
    ch = sp["characterisation"]
    if any(data.get("characterisation", {}).get(k) != ch[k] for k in GRID_KEYS):
        raise LibertyError(f"JSON was measured on another slew/load grid than the spec's ({', '.join(GRID_KEYS)})")
    spc = sp["cells"][cell]
    if data["kind"] == "latch_tristate":
        need = LATCH_RESULTS
    elif data["kind"] == "combinational":
        need = [f"delay_{i}_{o}" for o in spc["outputs"] for i in spc["inputs"]] + ["pin_capacitance", "leakage"]
    elif data["kind"] == "tie":
        need = ["leakage"]
    else:
        raise LibertyError(f"unknown cell kind {data['kind']!r}")
    missing = [n for n in need if n not in data["results"]]
    if missing:
        raise LibertyError(f"JSON lacks results {missing}")


def write(sp, cell, corners_data, area):
    """corners_data: one corner's JSON dict. Returns the Liberty text."""
    d = corners_data
    corner = d["corner"]
    ch = sp["characterisation"]
    slews, loads = ch["input_slews_ns"], ch["loads_pf"]
    cslews, dslews = ch["constraint_slews_ns"], ch["disable_slews_ns"]
    dth = ch["delay_threshold"] * 100
    lo, hi = (x * 100 for x in ch["slew_thresholds"])
    res = d["results"]
    w = W()
    w.line(f"/* {cell} at corner {corner} ({d['process']}, {num(d['vdd'])} V, {num(d['temp'])} C).")
    w.line(f"   Written by char/liberty.py from build/char/{cell}/{corner}.json, measured by char/characterise.py")
    w.line(f"   with {d['simulator']} on {d['netlist']} (sha256 of its sorted cards {d['netlist_canonical_sha256'][:16]}).")
    w.line("   Delays 50%-50%, transitions 20%-80%, internal energy in pJ (supply energy less C*VDD^2 on a rising")
    w.line("   output). cell_leakage_power: mean of the state leakages (VPWR and VPB current times VDD).")
    if d["kind"] != "tie":
        w.line("   max_capacitance: least load, over the pin's transition tables with a load axis and their input")
        w.line("   slews, at which the transition reaches the spec's max_transition (linear interpolation in the")
        w.line("   table, at most the largest load of the grid).")
    if d["kind"] == "latch_tristate":
        w.line("   three_state_disable: output held at VDD/2, time for its current to fall to 10% of its enabled")
        w.line("   value (transition: from 90% to 10%), timed from TE's 50% point. A negative delay is what this")
        w.line("   convention gives when that current is down to 10% before TE's falling ramp reaches VDD/2: in")
        w.line("   the 0-to-Z case (cell_rise) TE itself is the gate of the pull-down transistor that turns off,")
        w.line("   and its current is down to 10% once TE is a little above that transistor's threshold voltage;")
        w.line("   where that level lies above VDD/2 (at ss, 1.6 V and -40 C) the delay is negative and grows in")
        w.line("   size with the ramp's length. (1-to-Z goes through the TE inverter first and stays positive.)")
        w.line("   Disable tables take their slews from the spec's characterisation.disable_slews_ns.")
        w.line("   Setup/hold: bisection, Z beyond the spec's swing fraction.")
    w.line("*/")
    w.open(f'library ("{cell}__{corner}")')
    w.line("technology (cmos);")
    w.attr("delay_model", "table_lookup")
    w.attr("time_unit", "1ns", True)
    w.attr("voltage_unit", "1V", True)
    w.attr("current_unit", "1mA", True)
    w.attr("leakage_power_unit", "1nW", True)
    w.attr("pulling_resistance_unit", "1kohm", True)
    w.line("capacitive_load_unit (1, pf);")
    for e in ("rise", "fall"):
        w.attr(f"input_threshold_pct_{e}", num(dth))
        w.attr(f"output_threshold_pct_{e}", num(dth))
        w.attr(f"slew_lower_threshold_pct_{e}", num(lo))
        w.attr(f"slew_upper_threshold_pct_{e}", num(hi))
    w.attr("slew_derate_from_library", "1")
    w.attr("nom_process", "1")
    w.attr("nom_voltage", num(d["vdd"]))
    w.attr("nom_temperature", num(d["temp"]))
    w.attr("default_max_transition", num(sp["block"]["max_transition_ns"]))
    w.open(f'operating_conditions ("{corner}")')
    w.attr("process", "1")
    w.attr("voltage", num(d["vdd"]))
    w.attr("temperature", num(d["temp"]))
    w.close()
    w.attr("default_operating_conditions", corner, True)
    w.line(f"voltage_map (VPWR, {num(d['vdd'])});")
    w.line(f"voltage_map (VPB, {num(d['vdd'])});")
    w.line("voltage_map (VGND, 0);")
    w.line("voltage_map (VNB, 0);")
    n, m, nc, nd = len(slews), len(loads), len(cslews), len(dslews)
    w.open(f"lu_table_template (delay_{n}x{m})")
    w.attr("variable_1", "input_net_transition")
    w.attr("variable_2", "total_output_net_capacitance")
    w.line(f"index_1 ({vec(slews)});")
    w.line(f"index_2 ({vec(loads)});")
    w.close()
    w.open(f"lu_table_template (delay_{nd})")
    w.attr("variable_1", "input_net_transition")
    w.line(f"index_1 ({vec(dslews)});")
    w.close()
    w.open(f"lu_table_template (constraint_{nc}x{nc})")
    w.attr("variable_1", "related_pin_transition")
    w.attr("variable_2", "constrained_pin_transition")
    w.line(f"index_1 ({vec(cslews)});")
    w.line(f"index_2 ({vec(cslews)});")
    w.close()
    w.open(f"power_lut_template (energy_{n}x{m})")
    w.attr("variable_1", "input_transition_time")
    w.attr("variable_2", "total_output_net_capacitance")
    w.line(f"index_1 ({vec(slews)});")
    w.line(f"index_2 ({vec(loads)});")
    w.close()
    w.open(f"power_lut_template (energy_{n})")
    w.attr("variable_1", "input_transition_time")
    w.line(f"index_1 ({vec(slews)});")
    w.close()

    spc = sp["cells"][cell]
    w.open(f'cell ("{cell}")')
    w.attr("area", num(area))
    leak = res["leakage"]["states"]
    w.attr("cell_leakage_power", num(sum(s["power_nw"] for s in leak) / len(leak)))
    for s in leak:
        w.open("leakage_power ()")
        if s["when"]:
            w.attr("when", s["when"], True)
        w.attr("value", num(s["power_nw"]))
        w.attr("related_pg_pin", "VPWR", True)
        w.close()
    for p, t, bias in (("VGND", "primary_ground", "VNB"), ("VNB", "pwell", None), ("VPB", "nwell", None),
                       ("VPWR", "primary_power", "VPB")):
        if p not in spc["pins"]:
            raise LibertyError(f"spec pins of {cell} lack {p}")
        w.open(f'pg_pin ("{p}")')
        w.attr("pg_type", t)
        w.attr("voltage_name", p, True)
        if bias:
            w.attr("related_bias_pin", bias, True)
        else:
            w.attr("physical_connection", "device_layer", True)
        w.close()
    latch = d["kind"] == "latch_tristate"
    prof = d["profile"]
    if latch:
        w.open('latch ("IQ", "IQN")')
        w.attr("enable", prof["enable"], True)
        w.attr("data_in", prof["data"], True)
        w.close()
    caps = res.get("pin_capacitance", {}).get("pins", {})
    inpow = res.get("input_power", {}).get("pins", {})
    timings = [r for r in res.values() if r["kind"] == "timing"]
    cons = [r for r in res.values() if r["kind"] == "constraint"]
    max_tr = float(sp["block"]["max_transition_ns"])
    for p in spc["pins"]:
        if p in ("VGND", "VNB", "VPB", "VPWR"):
            continue
        w.open(f'pin ("{p}")')
        if p in spc["inputs"]:
            if p not in caps:
                raise LibertyError(f"no capacitance measured for input {p}")
            w.attr("direction", "input")
            w.attr("related_power_pin", "VPWR", True)
            w.attr("related_ground_pin", "VGND", True)
            w.attr("capacitance", num(caps[p]["capacitance"]))
            w.attr("rise_capacitance", num(caps[p]["rise_capacitance"]))
            w.attr("fall_capacitance", num(caps[p]["fall_capacitance"]))
            if latch and p == prof["enable"]:
                w.attr("clock", "true")
            w.attr("max_transition", num(sp["block"]["max_transition_ns"]))
            if p in inpow:
                ip = inpow[p]
                w.open("internal_power ()")
                if ip.get("when"):
                    w.attr("when", ip["when"], True)
                w.attr("related_pg_pin", "VPWR", True)
                w.table("rise_power", f"energy_{n}", ip["index_1"], None, ip["rise_power"])
                w.table("fall_power", f"energy_{n}", ip["index_1"], None, ip["fall_power"])
                w.close()
            for ttype in ("setup_falling", "hold_falling"):
                grp = [c for c in cons if c["pin"] == p and c["timing_type"] == ttype]
                if not grp:
                    continue
                edges = {c["edge"]: c for c in grp}
                if set(edges) != {"rise", "fall"}:
                    raise LibertyError(f"{p} {ttype}: both rise and fall constraints are needed")
                w.open("timing ()")
                w.attr("related_pin", grp[0]["related_pin"], True)
                w.attr("timing_type", ttype)
                for e in ("rise", "fall"):
                    c = edges[e]
                    w.table(f"{e}_constraint", f"constraint_{nc}x{nc}", c["index_1"], c["index_2"], c[f"{e}_constraint"])
                w.close()
        else:
            w.attr("direction", "output")
            w.attr("related_power_pin", "VPWR", True)
            w.attr("related_ground_pin", "VGND", True)
            if latch:
                w.attr("function", "IQ", True)
                w.attr("three_state", f"!{prof['te']}", True)
            else:
                w.attr("function", prof["functions"][p], True)
            if d["kind"] == "tie":
                w.close()
                continue
            arcs = [t for t in timings if t["pin"] == p]
            if not arcs:
                raise LibertyError(f"no timing arcs for output {p}")
            w.attr("max_capacitance", num(max_capacitance(arcs, max_tr)[0]))
            for t in sorted(arcs, key=lambda t: (t["related_pin"], t["timing_type"])):
                w.open("timing ()")
                w.attr("related_pin", t["related_pin"], True)
                w.attr("timing_type", t["timing_type"])
                w.attr("timing_sense", t["timing_sense"])
                if t["index_2"] is None:
                    for q in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                        w.table(q, f"delay_{nd}", t["index_1"], None, t[q])
                else:
                    for q in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                        w.table(q, f"delay_{n}x{m}", t["index_1"], t["index_2"], t[q])
                w.close()
            for t in sorted(arcs, key=lambda t: (t["related_pin"], t["timing_type"])):
                if "rise_energy" not in t:
                    continue
                w.open("internal_power ()")
                w.attr("related_pin", t["related_pin"], True)
                w.attr("related_pg_pin", "VPWR", True)
                w.table("rise_power", f"energy_{n}x{m}", t["index_1"], t["index_2"], t["rise_energy"])
                w.table("fall_power", f"energy_{n}x{m}", t["index_1"], t["index_2"], t["fall_energy"])
                w.close()
        w.close()
    w.close()
    w.close()
    return "\n".join(w.out) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--cell", required=True)
    ap.add_argument("--corners", nargs="*", default=None)
    ap.add_argument("--json-dir", default=None)
    ap.add_argument("--out-dir", default=None)
    ap.add_argument("--area", type=float, default=None)
    a = ap.parse_args(argv)
    try:
        sp = netlist.spec()
        if a.cell not in sp["cells"]:
            raise LibertyError(f"{a.cell} not in spec cells")
        corners = a.corners or sp["corners"]["liberty_corners"]
        jdir = Path(a.json_dir) if a.json_dir else netlist.ROOT / "build" / "char" / a.cell
        odir = Path(a.out_dir) if a.out_dir else netlist.ROOT / "cells" / a.cell
        area = a.area if a.area is not None else lef_area(netlist.ROOT / "cells" / a.cell / f"{a.cell}.lef", a.cell)
        if not area > 0:
            raise LibertyError(f"area {area} is not positive")
        written = []
        for c in corners:
            jp = jdir / f"{c}.json"
            if not jp.is_file():
                raise LibertyError(f"missing {jp}")
            try:
                data = json.loads(jp.read_text())
            except json.JSONDecodeError as e:
                raise LibertyError(f"{jp}: not JSON: {e}")
            # measured on the cell's own load index (spec characterisation.cell_loads_pf); the header's
            # templates keep the library's loads_pf, the cell's tables carry their own index
            check(data, spec_for_cell(sp, a.cell, LibertyError), a.cell, c)
            text = write(sp, a.cell, data, area)
            out = odir / f"{a.cell}__{c}.lib"
            out.parent.mkdir(parents=True, exist_ok=True)
            out.write_text(text)
            written.append(str(out))
    except (LibertyError, netlist.NetlistError, KeyError, TypeError, OSError) as e:
        print(f"FAIL liberty {a.cell}: {type(e).__name__}: {e}")
        return 1
    print(f"PASS liberty {a.cell}: {' '.join(written)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
