"""Magic DRC gate, full rule style, on the two test layouts of signoff.place (cell between taps; abutment array).

For each layout a generated Tcl script reads the GDS, sets `drc style drc(full)` (and checks that it took),
runs `drc check; drc catchup` and writes every `drc listall why` error box (whole hierarchy) to a listing
file, then an end marker with its own counts. The gate parses the listing and passes only when both
listings are complete (end marker present, counts agree with the lines read, no unparsed line) and hold
zero error boxes.

With --pairs CELL,CELL,... the gate checks the pairs array of signoff/pairs.py instead (every side of every
listed cell against every side of every listed cell, unflipped and flipped): it first reads the array back and
fails naming any required meeting it lacks, then runs Magic on it and names each segment that holds an error
box (all of them in pairs_by_segment.txt).

Run: python -m signoff.magic_drc --cell llsc__dlxz_1 --tap llsc__tap_1 --fill llsc__fill_1 llsc__fill_2
     python -m signoff.magic_drc --pairs llsc__dlxz_1,llsc__buf_2,llsc__conb_1 --tap llsc__tap_1
Output: build/signoff/magic_drc/<cell>/{between_taps,array}.{gds,tcl,log,drc.txt}; with --pairs
build/signoff/magic_drc/pairs/ (or the --run-name): pairs.gds, pairs_segments.txt, pairs.{tcl,log,drc.txt}
"""
from __future__ import annotations

import argparse
import re
from pathlib import Path

from signoff.common import (GateError, load_spec, magicrc, main_exit, require_tool, run_dir,
                            run_tool, tcl_quote, verdict)
from signoff.pairs import pairs_from_args, violations_text
from signoff.place import add_common_args, build_layouts, check_abutments, check_mode, run_label

END = "END_OF_MAGIC_DRC_LISTING"
STYLE = "drc(full)"
# Geometry that Magic drops while reading the GDS is geometry it does not check: such a read fails.
READ_ERROR = re.compile(r"Error while reading cell|Unknown layer/datatype")

TCL = """\
set out [open {listing} w]
puts $out "MAGIC_DRC_LISTING top={top}"
gds read {gds}
if {{[lsearch [cellname list allcells] {top}] < 0}} {{
    puts $out "ERROR top cell {top} not read"
    close $out
    quit -noprompt
}}
load {top}
select top cell
drc style {style}
set st [drc list style]
puts $out "STYLE $st"
drc check
drc catchup
set res [drc listall why]
set scale [cif scale out]
set nrules 0
set nboxes 0
foreach {{why boxes}} $res {{
    incr nrules
    foreach b $boxes {{
        incr nboxes
        set um {{}}
        foreach v $b {{ lappend um [format %.3f [expr {{$v * $scale}}]] }}
        puts $out "BOX\\t$um\\t[string map {{"\\t" " " "\\n" " "}} $why]"
    }}
}}
puts $out "{end} rules=$nrules boxes=$nboxes"
close $out
quit -noprompt
"""


def parse_listing(path: Path, top: str, boxes_out: list | None = None) -> tuple[int, dict[str, int]]:
    """Return (number of error boxes, boxes per rule text); with boxes_out, append each box to it as
    (x0, y0, x1, y1, rule text) in um. Raises GateError on an incomplete report."""
    if not path.is_file():
        raise GateError(f"Magic wrote no DRC listing {path}")
    lines = path.read_text(errors="replace").splitlines()
    if not lines or lines[0] != f"MAGIC_DRC_LISTING top={top}":
        raise GateError(f"{path}: listing header missing or wrong")
    style = None
    boxes = 0
    per_rule: dict[str, int] = {}
    end = None
    for ln in lines[1:]:
        if end is not None:
            raise GateError(f"{path}: text after the end marker: {ln!r}")
        if ln.startswith("STYLE "):
            style = ln[6:].strip()
        elif ln.startswith("BOX\t"):
            parts = ln.split("\t")
            if len(parts) != 3 or len(parts[1].split()) != 4:
                raise GateError(f"{path}: unparsed box line {ln!r}")
            try:
                xy = [float(v) for v in parts[1].split()]
            except ValueError:
                raise GateError(f"{path}: unparsed box line {ln!r}")
            boxes += 1
            per_rule[parts[2]] = per_rule.get(parts[2], 0) + 1
            if boxes_out is not None:
                boxes_out.append((*xy, parts[2]))
        elif ln.startswith(END):
            m = re.fullmatch(rf"{END} rules=(\d+) boxes=(\d+)", ln)
            if not m:
                raise GateError(f"{path}: malformed end marker {ln!r}")
            end = (int(m.group(1)), int(m.group(2)))
        elif ln.startswith("ERROR"):
            raise GateError(f"{path}: {ln}")
        else:
            raise GateError(f"{path}: unparsed line {ln!r}")
    if end is None:
        raise GateError(f"{path}: end marker missing (Magic stopped before the listing was complete)")
    if style != STYLE:
        raise GateError(f"{path}: DRC style is {style!r}, not {STYLE}")
    if end != (len(per_rule), boxes):
        raise GateError(f"{path}: end marker says rules/boxes {end}, listing holds {(len(per_rule), boxes)}")
    return boxes, per_rule


def run_magic_drc(gds: Path, top: str, folder: Path, tag: str, timeout: int,
                  boxes_out: list | None = None) -> tuple[int, dict[str, int], float]:
    magic = require_tool("magic")
    listing = folder / f"{tag}.drc.txt"
    tcl = folder / f"{tag}.tcl"
    tcl.write_text(TCL.format(listing=tcl_quote(listing.resolve()), gds=tcl_quote(gds), top=top,
                              style=STYLE, end=END))
    rc, out, dt = run_tool([magic, "-dnull", "-noconsole", "-rcfile", str(magicrc()), str(tcl.resolve())],
                           cwd=folder, log=folder / f"{tag}.log", timeout=timeout)
    if rc != 0:
        raise GateError(f"magic exited {rc} on {tag} (log {folder / (tag + '.log')})")
    read_errors = [ln for ln in out.splitlines() if READ_ERROR.search(ln)]
    if read_errors:
        raise GateError(f"Magic could not read all of {gds.name} ({len(read_errors)} lines), first: "
                        f"{read_errors[0].strip()}")
    n, per = parse_listing(listing, top, boxes_out)
    return n, per, dt


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    add_common_args(ap)
    ap.add_argument("--timeout", type=int, default=600, help="safety net per Magic run, seconds (a time-out fails)")
    a = ap.parse_args(argv)
    check_mode(ap, a)

    def pairs():
        folder, gds, top, found, summary = pairs_from_args("magic_drc", a)
        boxes: list = []
        n, per, dt = run_magic_drc(gds, top, folder, "pairs", a.timeout, boxes)
        if n:
            pts = [((x0 + x1) / 2, (y0 + y1) / 2, why) for x0, y0, x1, y1, why in boxes]
            raise GateError(f"pairs: {n} error boxes: " + "; ".join(f"{k} x{v}" for k, v in sorted(per.items()))
                            + f"; by segment: {violations_text(found, pts, folder)} (listings in {folder})")
        return f"{STYLE}: pairs 0 error boxes ({dt:.1f} s); {summary}"

    def go():
        spec = load_spec(a.spec)
        folder = run_dir("magic_drc", run_label(a))
        lay, info = build_layouts(a.cell, a.tap, a.fill, folder, a.gds_dir, a.lib_gds, spec, a.array)
        check_abutments(info, a.min_abutments)
        msgs, bad = [], []
        for tag in ("between_taps", "array"):
            gds, top = lay[tag]
            n, per, dt = run_magic_drc(gds, top, folder, tag, a.timeout)
            msgs.append(f"{tag} {n} error boxes ({dt:.1f} s)")
            if n:
                bad.append(f"{tag}: {n} error boxes: " + "; ".join(f"{k} x{v}" for k, v in sorted(per.items())))
        if bad:
            raise GateError(" | ".join(bad) + f" (listings in {folder})")
        return f"{STYLE}: " + ", ".join(msgs) + f"; column-to-column abutments in the array: {info['abutments']} of 4"

    main_exit(verdict("magic_drc", run_label(a) if a.pairs else a.cell, pairs if a.pairs else go))


if __name__ == "__main__":
    main()
