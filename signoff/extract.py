"""Magic extraction of one cell's GDS.

mode lvs: `extract all; ext2spice lvs; ext2spice` -> build/lvs/<cell>/<cell>.spice (Magic's own port order,
          kept as Magic wrote it: the LVS gate checks it).
mode pex: capacitance with coupling, resistance via `extresist all`, then `ext2spice hierarchy off`,
          `subcircuit top on`, `cthresh 0`, `rthresh 0`, `extresist on` -> build/pex/<cell>.spice.
          Its .subckt line is then rewritten in Python into the spec's pin order (the spec, not the CDL, is the
          authority on pin order; the extracted port set must equal the spec's pin set). The netlist as Magic
          wrote it stays in the run folder as <cell>.magic.spice.

The cell's hierarchy is flattened with klayout.db into a copy in the run folder before Magic reads it
(Magic builds device layers per cell while reading GDS, so device layers split over subcells would be lost).
The gate fails when the netlist is missing, garbled, has no devices while the CDL has some, or when Magic
reports read or extresist errors.

Run: python -m signoff.extract --cell llsc__dlxz_1 --mode lvs
     python -m signoff.extract --cell llsc__dlxz_1 --mode pex
"""
from __future__ import annotations

import argparse
import re
import shutil
from pathlib import Path

import klayout.db as db

from signoff.common import (BUILD, ROOT, GateError, load_spec, magicrc, main_exit, require_tool, run_dir,
                            run_tool, spec_pins, tcl_quote, verdict)
from signoff.netlist import parse_subckt, reorder_ports
from signoff.place import CellSources

END = "END_OF_MAGIC_EXTRACTION"
READ_ERROR = re.compile(r"Error while reading cell|Unknown layer/datatype")
PEX_ERROR = re.compile(r"Error in extracting node|No device of type|Couldn't find wire|Bad Device", re.IGNORECASE)

TCL_HEAD = """\
gds read {gds}
if {{[lsearch [cellname list allcells] {cell}] < 0}} {{
    puts stderr "ERROR top cell {cell} not read"
    quit -noprompt
}}
load {cell}
select top cell
extract path {folder}
"""

TCL_LVS = """\
extract all
ext2spice lvs
ext2spice -o {out}
puts "{end}"
quit -noprompt
"""

TCL_PEX = """\
extract do capacitance
extract do coupling
extract do resistance
extract all
extresist all
ext2spice hierarchy off
ext2spice format ngspice
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice extresist on
ext2spice -o {out}
puts "{end}"
quit -noprompt
"""


def flat_copy(cell: str, gds_dir: Path, lib_gds: list[Path], dest: Path) -> Path:
    src_ly, src, _ = CellSources(gds_dir, lib_gds).find(cell)
    ly = db.Layout()
    ly.dbu = src_ly.dbu
    top = ly.create_cell(cell)
    top.copy_tree(src)
    top.flatten(-1, True)
    opt = db.SaveLayoutOptions()
    opt.write_context_info = False
    ly.write(str(dest), opt)
    return dest


def default_cdl(cell: str) -> Path:
    return ROOT / "cells" / cell / f"{cell}.cdl"


def extract(cell: str, mode: str, gds_dir: Path, lib_gds: list[Path], cdl: Path, spec: dict | None,
            timeout: int = 600, build: Path = BUILD) -> tuple[Path, str]:
    """Run one extraction; return (netlist path, summary). Raises GateError on any failure."""
    if mode not in ("lvs", "pex"):
        raise GateError(f"unknown mode {mode}")
    magic = require_tool("magic")
    ref = parse_subckt(cdl, cell)            # the CDL must exist and parse: its device count is the yardstick
    pins = spec_pins(spec, cell) if mode == "pex" else None
    folder = run_dir(f"extract_{mode}", cell, build / "signoff")
    gds = flat_copy(cell, gds_dir, lib_gds, folder / f"{cell}.gds")
    raw = (folder / f"{cell}.magic.spice").resolve()
    tcl = folder / f"{cell}.tcl"
    body = TCL_LVS if mode == "lvs" else TCL_PEX
    tcl.write_text(TCL_HEAD.format(gds=tcl_quote(gds.resolve()), cell=cell, folder=tcl_quote(folder.resolve()))
                   + body.format(out=tcl_quote(raw), end=END))
    log = folder / f"{cell}.log"
    rc, out, dt = run_tool([magic, "-dnull", "-noconsole", "-rcfile", str(magicrc()), str(tcl.resolve())],
                           cwd=folder, log=log, timeout=timeout)
    if rc != 0:
        raise GateError(f"magic exited {rc} (log {log})")
    if END not in out:
        raise GateError(f"Magic stopped before the end of the extraction script (log {log})")
    bad = [ln for ln in out.splitlines() if READ_ERROR.search(ln) or (mode == "pex" and PEX_ERROR.search(ln))]
    if bad:
        raise GateError(f"Magic reported {len(bad)} read/extraction errors, first: {bad[0].strip()} (log {log})")
    net = parse_subckt(raw, cell)
    if ref.devices and not net.devices:
        raise GateError(f"extracted netlist {raw} has no devices; the CDL has {len(ref.devices)}")
    if mode == "lvs":
        dest = build / "lvs" / cell / f"{cell}.spice"
        dest.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(raw, dest)
        summary = f"lvs netlist {dest}: {len(net.devices)} devices, ports (Magic order) {' '.join(net.ports)}"
    else:
        dest = build / "pex" / f"{cell}.spice"
        dest.parent.mkdir(parents=True, exist_ok=True)
        tmp = folder / f"{cell}.spice"
        shutil.copy2(raw, tmp)
        old = reorder_ports(tmp, cell, pins)
        check = parse_subckt(tmp, cell)
        if check.ports != pins:
            raise GateError(f"port reorder failed: {check.ports} != {pins}")
        shutil.copy2(tmp, dest)
        nr = sum(1 for c in check.other_cards if c[0].lower() == "r")
        nc = sum(1 for c in check.other_cards if c[0].lower() == "c")
        summary = (f"pex netlist {dest}: {len(check.devices)} devices, {nc} C, {nr} R; ports reordered "
                   f"from Magic's {' '.join(old)} to the spec's {' '.join(pins)}")
    return dest, summary + f" (magic {dt:.1f} s)"


def add_cell_args(ap: argparse.ArgumentParser):
    ap.add_argument("--cell", required=True)
    ap.add_argument("--gds-dir", type=Path, default=BUILD / "gds", help="folder of <cell>.gds files")
    ap.add_argument("--lib-gds", type=Path, action="append", default=[],
                    help="library GDS searched when <gds-dir>/<cell>.gds is missing (development stand-ins)")
    ap.add_argument("--cdl", type=Path, default=None, help="default cells/<cell>/<cell>.cdl")
    ap.add_argument("--spec", type=Path, default=None, help="spec yaml (default spec/library.yaml)")
    ap.add_argument("--timeout", type=int, default=600, help="safety net for Magic, seconds (a time-out fails)")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    add_cell_args(ap)
    ap.add_argument("--mode", choices=["lvs", "pex"], required=True)
    a = ap.parse_args(argv)

    def go():
        spec = load_spec(a.spec)
        _, summary = extract(a.cell, a.mode, a.gds_dir, a.lib_gds, a.cdl or default_cdl(a.cell), spec, a.timeout)
        return summary

    main_exit(verdict(f"extract_{a.mode}", a.cell, go))


if __name__ == "__main__":
    main()
