"""Netgen LVS gate: Magic's lvs extraction of the cell's GDS against its CDL, plus a port-order check.

PASS only when all of these hold:
- the CDL's .subckt line holds exactly the spec's pin list of the cell, in spec order;
- the extracted .subckt line (as Magic wrote it, before any reordering) holds exactly the spec's pin set
  (Magic orders ports its own way, so only the set is compared);
- netgen (kit setup libs.tech/netgen/sky130A_setup.tcl) ends with "Final result: Circuits match uniquely."
  and reports no property errors (text), and its JSON's top-cell entry has no `properties` key, no bad nets
  or elements, equal device and net counts, and pin lists that pair up by name.
Netgen matches top-level pins by name, so a swap of two ports in the CDL's .subckt line passes netgen; the
explicit order check above is what catches it. W and L are compared by netgen with the setup's tolerance;
the gate reads that tolerance from the setup file for every device model in the CDL and fails unless it is
the spec's tolerances.lvs_wl.rel (1%).
A cell whose CDL has no devices (tap, fill) is not given to netgen, which leaves such circuits unchecked;
it passes only when the layout has no devices either and the port checks hold (the PASS line says so).

Run: python -m signoff.lvs --cell llsc__dlxz_1
Output: build/signoff/lvs/<cell>/{lvs.tcl,lvs.log,lvs_report.txt,lvs_report.json}; the extraction in
build/lvs/<cell>/<cell>.spice (run folder build/signoff/extract_lvs/<cell>/).
"""
from __future__ import annotations

import argparse
import json
import re
from pathlib import Path

from signoff.common import (GateError, load_spec, main_exit, pdk_file, require_tool, run_dir, run_tool,
                            spec_pins, tcl_quote, verdict)
from signoff.extract import add_cell_args, default_cdl, extract
from signoff.netlist import parse_subckt

END = "END_OF_NETGEN_LVS"

TCL = """\
set f1 [readnet spice {layout}]
set f2 [readnet spice {schematic}]
lvs "$f1 {cell}" "$f2 {cell}" {setup} {report} -json
puts "{end}"
"""


def setup_tolerances(setup: Path) -> dict[str, dict[str, float]]:
    """Device name -> {property: relative tolerance} as the netgen setup file sets them (blocks of
    `lappend devices ...` followed by `property ... tolerance {w x} {l y}`)."""
    tol: dict[str, dict[str, float]] = {}
    for block in re.split(r"^\s*set devices \{\}\s*$", setup.read_text(), flags=re.MULTILINE)[1:]:
        devs = [d for ln in re.findall(r"^\s*lappend devices (.+)$", block, re.MULTILINE) for d in ln.split()]
        m = re.search(r"tolerance((?:\s*\{\w+ [0-9.eE+-]+\})+)", block)
        if not m:
            continue
        t = {k: float(v) for k, v in re.findall(r"\{(\w+) ([0-9.eE+-]+)\}", m.group(1))}
        for d in devs:
            tol[d] = t
    return tol


def check_tolerance(setup: Path, models: set[str], rel: float) -> list[str]:
    """The setup's W and L tolerance for every device model the CDL uses must be the spec's."""
    tol = setup_tolerances(setup)
    errs = []
    for m in sorted(models):
        t = tol.get(m)
        if t is None:
            errs.append(f"netgen setup sets no tolerance for {m}")
        elif abs(t.get("w", -1) - rel) > 1e-12 or abs(t.get("l", -1) - rel) > 1e-12:
            errs.append(f"netgen setup tolerance for {m} is {t}, the spec's tolerances.lvs_wl.rel is {rel}")
    return errs


def check_port_order(cdl_ports: list[str], ext_ports: list[str], pins: list[str]) -> list[str]:
    errs = []
    if cdl_ports != pins:
        errs.append(f"CDL .subckt pins {' '.join(cdl_ports)} are not the spec's pin list {' '.join(pins)}")
    if sorted(ext_ports) != sorted(pins):
        missing = sorted(set(pins) - set(ext_ports))
        extra = sorted(set(ext_ports) - set(pins))
        errs.append(f"extracted ports {' '.join(ext_ports)} are not the spec's pin set"
                    f" (missing {missing}, extra {extra})")
    return errs


def parse_netgen_text(path: Path) -> list[str]:
    """Return a list of problems found in netgen's text report (empty list = match, no property errors)."""
    if not path.is_file():
        raise GateError(f"netgen wrote no report {path}")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise GateError(f"netgen report {path} is empty")
    lines = [l.strip() for l in text.splitlines()]
    finals = [i for i, l in enumerate(lines) if l.startswith("Final result:")]
    if not finals:
        raise GateError(f"netgen report {path} has no 'Final result' line (incomplete)")
    i = finals[-1]
    verdict_text = lines[i][len("Final result:"):].strip() or (lines[i + 1] if i + 1 < len(lines) else "")
    probs = []
    if verdict_text != "Circuits match uniquely.":
        probs.append(f"netgen final result: {verdict_text!r}")
    if any("Property errors were found" in l for l in lines):
        probs.append("netgen: property errors were found")
    if any(l.startswith("Netlists do not match") for l in lines):
        probs.append("netgen: netlists do not match")
    return probs


def parse_netgen_json(path: Path, cell: str) -> list[str]:
    if not path.is_file():
        raise GateError(f"netgen wrote no JSON report {path}")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as e:
        raise GateError(f"netgen JSON {path} does not parse: {e}")
    if not isinstance(data, list) or not data or not isinstance(data[-1], dict):
        raise GateError(f"netgen JSON {path}: expected a list of cell entries")
    top = data[-1]
    if top.get("name") != [cell, cell]:
        raise GateError(f"netgen JSON {path}: last entry is {top.get('name')}, not the top cell {cell}")
    probs = []
    for k in ("devices", "nets", "pins"):
        if k not in top:
            raise GateError(f"netgen JSON {path}: top cell entry lacks '{k}'")
    if "properties" in top:
        probs.append(f"netgen JSON: mismatched properties {json.dumps(top['properties'])[:400]}")
    if top.get("badnets"):
        probs.append(f"netgen JSON: {len(top['badnets'])} bad nets")
    if top.get("badelements"):
        probs.append(f"netgen JSON: {len(top['badelements'])} bad elements")
    d = top["devices"]
    if len(d) != 2 or sorted(map(tuple, d[0])) != sorted(map(tuple, d[1])):
        probs.append(f"netgen JSON: device classes/counts differ: {d}")
    if len(top["nets"]) != 2 or top["nets"][0] != top["nets"][1]:
        probs.append(f"netgen JSON: net counts differ: {top['nets']}")
    p = top["pins"]
    if len(p) != 2 or p[0] != p[1]:
        probs.append(f"netgen JSON: pins do not pair up: {p}")
    return probs


def lvs(cell: str, gds_dir: Path, lib_gds: list[Path], cdl: Path, spec: dict, timeout: int = 600) -> str:
    netgen = require_tool("netgen")
    setup = pdk_file("libs.tech", "netgen", "sky130A_setup.tcl")
    pins = spec_pins(spec, cell)
    sch = parse_subckt(cdl, cell)
    layout_net, _ = extract(cell, "lvs", gds_dir, lib_gds, cdl, spec, timeout)
    lay = parse_subckt(layout_net, cell)
    problems = check_port_order(sch.ports, lay.ports, pins)
    try:
        rel = float(spec["tolerances"]["lvs_wl"]["rel"])
    except (KeyError, TypeError, ValueError):
        raise GateError("spec lacks tolerances.lvs_wl.rel")
    problems += check_tolerance(setup, {d["model"] for d in sch.devices}, rel)

    folder = run_dir("lvs", cell)
    if not sch.devices:
        # Netgen leaves circuits without devices unchecked ("has no elements and/or nodes. Not checked.").
        # For device-less cells (tap, fill) the decided comparison is: no devices in the layout either,
        # and the port checks above (Magic merges shorted ports into one, so a short drops a port).
        if lay.devices:
            problems.append(f"the CDL has no devices, the layout has {len(lay.devices)}")
        (folder / "lvs_report.txt").write_text(
            "no devices in the CDL; netgen not run (it does not compare circuits without devices)\n"
            f"layout devices: {len(lay.devices)}\nCDL ports: {' '.join(sch.ports)}\n"
            f"extracted ports: {' '.join(lay.ports)}\nspec pins: {' '.join(pins)}\n"
            + "".join(f"PROBLEM {p}\n" for p in problems))
        if problems:
            raise GateError("; ".join(problems))
        return ("no devices in CDL or layout (netgen not run: it leaves circuits without devices unchecked); "
                "CDL pins in spec order; extracted port set = spec pins, no ports merged")
    report = folder / "lvs_report.txt"
    tcl = folder / "lvs.tcl"
    tcl.write_text(TCL.format(layout=tcl_quote(layout_net.resolve()), schematic=tcl_quote(cdl.resolve()),
                              cell=cell, setup=tcl_quote(setup), report=tcl_quote(report.resolve()), end=END))
    log = folder / "lvs.log"
    rc, out, dt = run_tool([netgen, "-batch", "source", str(tcl.resolve())], cwd=folder, log=log, timeout=timeout)
    if rc != 0:
        raise GateError(f"netgen exited {rc} (log {log})")
    if END not in out:
        raise GateError(f"netgen stopped before the end of its script (log {log})")
    problems += parse_netgen_text(report)
    problems += parse_netgen_json(report.with_suffix(".json"), cell)
    if problems:
        raise GateError("; ".join(problems) + f" (report {report})")
    return (f"Circuits match uniquely, no property errors, {len(sch.devices)} devices; CDL pins in spec order; "
            f"extracted port set = spec pins (netgen {dt:.1f} s)")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    add_cell_args(ap)
    a = ap.parse_args(argv)

    def go():
        spec = load_spec(a.spec)
        return lvs(a.cell, a.gds_dir, a.lib_gds, a.cdl or default_cdl(a.cell), spec, a.timeout)

    main_exit(verdict("lvs", a.cell, go))


if __name__ == "__main__":
    main()
