"""Sign-off of the block's merged GDS: Magic full DRC, the kit's KLayout deck, and LVS of a Magic extraction
against the block's SOURCE netlist.

- Magic DRC: signoff.magic_drc.run_magic_drc (style drc(full), `drc listall why` over the whole hierarchy,
  listing with an end marker); PASS needs 0 error boxes.
- KLayout: signoff.klayout_drc.run_klayout_drc (sky130A_mr.drc with feol, beol, offgrid; the report file is
  required and parsed); PASS needs 0 items.
- LVS: Magic `extract all; ext2spice lvs` of the GDS (own Tcl below, with an end marker and a check of
  Magic's read errors) against the source: block/src/llsc_blk.v (or --source), converted by block/v2spice.py
  with the cells' schematics cells/<cell>/<cell>.cdl (block/library.py). Never the flow's output netlist,
  which can silently lose 3-state drivers.
  Netgen runs with the kit setup; signoff.lvs.parse_netgen_text and parse_netgen_json read its reports
  (final result "Circuits match uniquely.", no property errors, equal devices/nets, pins pair up).

Every check runs, also when an earlier one failed; one line per check, then the verdict (PASS only when
all three ran and passed).

Run: python -m block.signoff_block --gds build/block/llsc_blk.gds [--source block/src/llsc_blk.v] [--out DIR]
Output: build/block/signoff/ (or --out): listings, reports, layout.spice, source.spice.
"""
import argparse
import re
import shutil
import sys
import time
from pathlib import Path

from block import gen
from block import netlist as vnet
from block.library import BLOCK_BUILD, load_spec, paths
from block.v2spice import convert, read_subckts

CHECKS = ("magic_drc", "klayout_drc", "lvs")
END_EXTRACT = "END_OF_BLOCK_EXTRACTION"
END_NETGEN = "END_OF_BLOCK_NETGEN"
READ_ERROR = re.compile(r"Error while reading cell|Unknown layer/datatype|Cell .* not found|couldn't read", re.I)

EXTRACT_TCL = """\
gds readonly true
gds read {gds}
if {{[lsearch [cellname list allcells] {top}] < 0}} {{
    puts stderr "ERROR top cell {top} not read"
    quit -noprompt
}}
load {top}
select top cell
extract path {folder}
extract all
ext2spice lvs
ext2spice -o {out}
puts "{end}"
quit -noprompt
"""

NETGEN_TCL = """\
set f1 [readnet spice {layout}]
set f2 [readnet spice {source}]
lvs "$f1 {top}" "$f2 {top}" {setup} {report} -json
puts "{end}"
"""


class GateError(Exception):
    pass


def _signoff():
    """The sign-off helpers' modules (a missing module is a failure, never a skip)."""
    try:
        from signoff import common, klayout_drc, lvs, magic_drc
    except ImportError as e:
        raise GateError(f"sign-off helpers not importable: {e}")
    return common, magic_drc, klayout_drc, lvs


def source_spice(verilog, out, spec):
    mod = vnet.read(verilog)
    if mod.name != spec["block"]["name"]:
        raise GateError(f"source {verilog}: module {mod.name}, spec block.name {spec['block']['name']}")
    text = convert(mod, read_subckts(paths(spec)["cdl"]))
    Path(out).write_text(text)
    return mod


def run_lvs(gds, top, verilog, folder, spec, timeout, common, lvs):
    magicrc = common.magicrc()
    magic = common.require_tool("magic")
    netgen = common.require_tool("netgen")
    setup = common.pdk_file("libs.tech", "netgen", "sky130A_setup.tcl")
    src = folder / "source.spice"
    mod = source_spice(verilog, src, spec)
    layout = folder / "layout.spice"
    tcl = folder / "extract.tcl"
    tcl.write_text(EXTRACT_TCL.format(gds=common.tcl_quote(Path(gds).resolve()), top=top,
                                      folder=common.tcl_quote(folder.resolve()),
                                      out=common.tcl_quote(layout.resolve()), end=END_EXTRACT))
    rc, out, dt_e = common.run_tool([magic, "-dnull", "-noconsole", "-rcfile", str(magicrc), str(tcl.resolve())],
                                    cwd=folder, log=folder / "extract.log", timeout=timeout)
    if rc != 0 or END_EXTRACT not in out:
        raise GateError(f"Magic extraction did not finish (rc {rc}, log {folder / 'extract.log'})")
    errs = [l for l in out.splitlines() if READ_ERROR.search(l) or l.startswith("ERROR")]
    if errs:
        raise GateError(f"Magic extraction: {len(errs)} read errors, first: {errs[0].strip()}")
    if not layout.is_file() or f".subckt {top}" not in layout.read_text():
        raise GateError(f"Magic wrote no .subckt {top} in {layout}")
    report = folder / "lvs_report.txt"
    ntcl = folder / "netgen.tcl"
    ntcl.write_text(NETGEN_TCL.format(layout=common.tcl_quote(layout.resolve()), source=common.tcl_quote(src.resolve()),
                                      top=top, setup=common.tcl_quote(setup), report=common.tcl_quote(report.resolve()),
                                      end=END_NETGEN))
    rc, out, dt_n = common.run_tool([netgen, "-batch", "source", str(ntcl.resolve())], cwd=folder,
                                    log=folder / "netgen.log", timeout=timeout)
    if rc != 0 or END_NETGEN not in out:
        raise GateError(f"netgen did not finish (rc {rc}, log {folder / 'netgen.log'})")
    try:
        probs = lvs.parse_netgen_text(report) + lvs.parse_netgen_json(report.with_suffix(".json"), top)
    except common.GateError as e:
        raise GateError(str(e))
    if probs:
        raise GateError("LVS: " + "; ".join(probs) + f" (report {report})")
    return f"LVS match against the source ({len(mod.insts)} instances; extract {dt_e:.1f} s, netgen {dt_n:.1f} s)"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--gds", required=True, help="merged GDS of the block")
    ap.add_argument("--source", default=str(gen.NETLIST), help="source netlist (default block/src/llsc_blk.v)")
    ap.add_argument("--out", default=str(BLOCK_BUILD / "signoff"))
    ap.add_argument("--timeout", type=int, default=900, help="safety net per tool run, seconds (a time-out fails)")
    a = ap.parse_args(argv)
    t0 = time.monotonic()
    verdicts = {}
    try:
        spec = load_spec()
        top = spec["block"]["name"]
        gds = Path(a.gds)
        if not gds.is_file() or gds.stat().st_size == 0:
            raise GateError(f"merged GDS {gds} missing or empty")
        common, magic_drc, klayout_drc, lvs = _signoff()
        out = Path(a.out)
        if out.exists():
            shutil.rmtree(out)
        out.mkdir(parents=True)
        # every check runs, also after another one failed, so that the verdict says which of them caught a fault
        for chk in CHECKS:
            folder = out / chk
            folder.mkdir()
            try:
                if chk == "magic_drc":
                    n, per, dt = magic_drc.run_magic_drc(gds.resolve(), top, folder, "block", a.timeout)
                    if n:
                        raise GateError(f"Magic DRC ({magic_drc.STYLE}): {n} error boxes: "
                                        + "; ".join(f"{k} x{v}" for k, v in sorted(per.items()))[:600])
                    verdicts[chk] = (True, f"Magic {magic_drc.STYLE} 0 errors ({dt:.1f} s)")
                elif chk == "klayout_drc":
                    n, per, cells, dt = klayout_drc.run_klayout_drc(gds.resolve(), top, folder, "block", 1, a.timeout)
                    if n:
                        raise GateError(f"KLayout deck: {n} items: "
                                        + "; ".join(f"{k} x{v}" for k, v in sorted(per.items()))[:600]
                                        + f" in cells {sorted(cells)}")
                    groups = "+".join(klayout_drc.GROUPS)
                    verdicts[chk] = (True, f"KLayout sky130A_mr.drc {groups} 0 items ({dt:.1f} s)")
                else:
                    verdicts[chk] = (True, run_lvs(gds, top, Path(a.source), folder, spec, a.timeout, common, lvs))
            except (GateError, common.GateError, vnet.NetlistError) as e:
                verdicts[chk] = (False, str(e).replace("FAIL: ", ""))
            except Exception as e:   # a crash is a failure
                verdicts[chk] = (False, f"crashed: {type(e).__name__}: {e}")
    except (GateError, SystemExit) as e:
        msg = str(e)
        if isinstance(e, SystemExit) and isinstance(e.code, int):
            msg = f"exit {e.code}"
        print(f"FAIL block_signoff: {msg.replace('FAIL: ', '')} ({time.monotonic() - t0:.1f} s)")
        return 1
    for chk in CHECKS:
        ok, text = verdicts[chk]
        print(f"  {chk}: {'pass' if ok else 'FAIL'}: {text}")
    failed = [c for c in CHECKS if not verdicts[c][0]]
    if failed:
        print(f"FAIL block_signoff {top}: {', '.join(failed)} failed: "
              + "; ".join(f"{c}: {verdicts[c][1]}" for c in failed) + f" ({time.monotonic() - t0:.1f} s)")
        return 1
    print(f"PASS block_signoff {top}: " + "; ".join(verdicts[c][1] for c in CHECKS)
          + f" ({time.monotonic() - t0:.1f} s)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
