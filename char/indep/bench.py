"""Deck writer of the independent bench: many probes (one cell instance each) batched into one transient.

A probe is one instance of the cell with its own supply sources (so its supply current is its own), its own
input sources (piecewise-linear ramps) and its own output loads. Every probe shares the ground node and the
corner (model section, temperature, VDD). The deck saves only the vectors the probes ask for.

Input ramps: a change with a 20%-80% transition time s is a linear ramp of full length s / (hi - lo), with
(lo, hi) the slew thresholds of the spec (characterisation.slew_thresholds).
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

from char.indep import spice

SUPPLY_PINS = ("VGND", "VNB", "VPB", "VPWR")


@dataclass
class Probe:
    name: str                                   # short id, used in node and source names
    cell: str                                   # subcircuit name
    ports: list                                 # its .subckt port order (pins are connected by name)
    start: dict                                 # input pin -> 0/1 at t=0
    events: list = field(default_factory=list)  # (t_ns, pin, 0/1, full_ramp_ns)
    loads: dict = field(default_factory=dict)   # output pin -> load capacitance in pF
    pulls: dict = field(default_factory=dict)   # output pin -> (ohms, level 0/1): resistor to a rail
    holds: dict = field(default_factory=dict)   # output pin -> fraction of VDD held by a voltage source
                                                # (its current is saved: i(vh_<probe>_<pin>))
    save_inputs: tuple = ()                      # input pins whose source current is saved
    info: dict = field(default_factory=dict)     # what the caller needs to measure it

    def node(self, pin: str) -> str:
        return f"{self.name}_{pin}".lower()


def pwl(start: int, events: list, vdd: float) -> str:
    pts = [(0.0, vdd * start)]
    cur = start
    for t, val, ramp in sorted(events):
        if val == cur:
            continue
        if t < pts[-1][0] - 1e-9:
            raise spice.SpiceError(f"input events overlap at {t} ns")
        pts.append((t, vdd * cur))
        pts.append((t + ramp, vdd * val))
        cur = val
    return "pwl(" + " ".join(f"{t:.9g}n {v:.9g}" for t, v in pts) + ")"


def deck(sp: dict, corner: dict, includes: list, probes: list[Probe], t_stop_ns: float,
         t_max_ns: float | None = None, options: str = "", title: str = "") -> str:
    vdd = corner["vdd"]
    lines = [f"* independent bench: {title} at corner {corner['name']} ({corner['process']}, "
             f"{vdd:g} V, {corner['temp']:g} C)",
             f".lib \"{spice.model_lib(sp)}\" {corner['process']}"]
    lines += [f".include \"{Path(n).resolve()}\"" for n in includes]
    lines += [f".temp {corner['temp']:g}",
             f".option {options}" if options else "",
             ]
    saves = []
    for p in probes:
        cell, ports = p.cell, p.ports
        conns = []
        for port in ports:
            if port == "VGND" or port == "VNB":
                conns.append("0")
            elif port in ("VPWR", "VPB"):
                conns.append(p.node(port))
            else:
                conns.append(p.node(port))
        lines.append(f"x{p.name} {' '.join(conns)} {cell}")
        lines.append(f"vpwr_{p.name} {p.node('VPWR')} 0 {vdd:.9g}")
        lines.append(f"vpb_{p.name} {p.node('VPB')} 0 {vdd:.9g}")
        saves += [f"i(vpwr_{p.name})", f"i(vpb_{p.name})"]
        for pin, start in p.start.items():
            if pin not in ports:
                raise spice.SpiceError(f"probe {p.name}: pin {pin} is not a port of {cell}")
            evs = [(t, v, r) for (t, q, v, r) in p.events if q == pin]
            lines.append(f"vin_{p.name}_{pin.lower()} {p.node(pin)} 0 {pwl(int(start), evs, vdd)}")
            if pin in p.save_inputs:
                saves.append(f"i(vin_{p.name}_{pin.lower()})")
        for pin, c in p.loads.items():
            lines.append(f"cl_{p.name}_{pin.lower()} {p.node(pin)} 0 {c:.9g}p")
            saves.append(f"v({p.node(pin)})")
        for pin, (ohms, level) in p.pulls.items():
            if level:
                lines.append(f"rp_{p.name}_{pin.lower()} {p.node(pin)} {p.node('VPWR')} {ohms:.9g}")
            else:
                lines.append(f"rp_{p.name}_{pin.lower()} {p.node(pin)} 0 {ohms:.9g}")
        for pin, level in p.holds.items():
            lines.append(f"vh_{p.name}_{pin.lower()} {p.node(pin)} 0 {vdd * level:.9g}")
            saves.append(f"i(vh_{p.name}_{pin.lower()})")
        undriven = [q for q in ports if q not in SUPPLY_PINS and q not in p.start and q not in p.loads
                    and q not in p.holds]
        if undriven:
            raise spice.SpiceError(f"probe {p.name}: pins {undriven} neither driven nor loaded")
    lines.append(".save " + " ".join(dict.fromkeys(saves)))
    # Without a maximum step ngspice takes min(tstep, span/50) as the largest step; with one, tstep only
    # sets the print grid of the (unused) text output.
    if t_max_ns:
        lines.append(f".tran {t_max_ns:.9g}n {t_stop_ns:.9g}n 0 {t_max_ns:.9g}n")
    else:
        lines.append(f".tran {t_stop_ns / 50:.9g}n {t_stop_ns:.9g}n")
    lines.append(".end")
    return "\n".join(l for l in lines if l != "") + "\n"
