"""Gate f: OpenSTA reads the merged Liberty and links a structural Verilog netlist against it.

For each corner of spec corners.liberty_corners (or --corners), one OpenSTA run (`sta`, or `openroad` when
`sta` is not on PATH) reads build/lib/<library>__<corner>.lib, reads the netlist, runs link_design on the
top module and lists every instance whose cell is not a cell of that Liberty file.
FAIL on: a missing tool, Liberty file or netlist; a nonzero exit; any output line holding "Error" or
"Warning" (OpenSTA reports a module it cannot find as a warning and makes a black box of it); any
instance whose cell is not in the Liberty; a netlist with no instance; a run that did not reach its end
marker; a time-out (safety net, --timeout seconds).

--all-cells writes a netlist that places each cell of the merged typical-corner Liberty once (its pins wired
to top-level ports) and uses that.

Usage: python -m views.sta_read --netlist FILE [--top NAME] [--corners tt ss] [--lib-dir DIR]
       python -m views.sta_read --all-cells
"""
from __future__ import annotations

import argparse
import re
import shutil
from pathlib import Path

from signoff.common import GateError, run_tool
from views import liberty as LB
from views.common import ROOT, ViewError, exit_with, liberty_corners, load_spec, typical_corner

TCL = """\
if {{[catch {{read_liberty {lib}}} msg]}} {{ puts "GATE-FAIL read_liberty: $msg"; exit 1 }}
if {{[catch {{read_verilog {net}}} msg]}} {{ puts "GATE-FAIL read_verilog: $msg"; exit 1 }}
if {{[catch {{link_design {top}}} msg]}} {{ puts "GATE-FAIL link_design: $msg"; exit 1 }}
set known {{}}
foreach c [get_lib_cells */*] {{ lappend known [get_name $c] }}
set n 0
foreach inst [get_cells -hierarchical *] {{
  incr n
  set ref [get_property $inst ref_name]
  if {{[lsearch -exact $known $ref] < 0}} {{ puts "GATE-UNRESOLVED [get_full_name $inst] $ref" }}
}}
puts "GATE-INSTANCES $n"
puts "GATE-DONE"
exit 0
"""


def _tcl_path(p: Path) -> str:
    s = str(p)
    if any(c in s for c in "{}\\\n "):
        raise ViewError(f"path not usable in Tcl here: {s!r}")
    return "{" + s + "}"


def find_tool() -> list[str]:
    for t in ("sta", "openroad"):
        p = shutil.which(t)
        if p:
            return [p, "-no_init", "-exit"]
    raise ViewError("neither 'sta' nor 'openroad' is on PATH")


def top_module(netlist: Path) -> str:
    mods = re.findall(r"^\s*module\s+([A-Za-z_][A-Za-z0-9_$]*)", netlist.read_text(), re.M)
    if len(mods) != 1:
        raise ViewError(f"{netlist} holds {len(mods)} modules; name the top one with --top")
    return mods[0]


def all_cells_netlist(lib_file: Path, out: Path) -> str:
    """Write a netlist that places every cell of lib_file once; returns the top module's name."""
    try:
        lib = LB.read(lib_file)
    except LB.LibertyError as e:
        raise ViewError(str(e))
    ports, decl, insts = [], [], []
    for k, cg in enumerate(sorted(lib.groups("cell"), key=lambda g: g.name)):
        conns = []
        for pg in cg.groups("pin"):
            d = pg.get("direction")
            if d not in ("input", "output"):
                raise ViewError(f"cell {cg.name} pin {pg.name}: direction {d!r}")
            net = f"u{k}_{pg.name}"
            ports.append(net)
            decl.append(f"  {d} {net};")
            conns.append(f".{pg.name}({net})")
        insts.append(f"  {cg.name} u{k} ({', '.join(conns)});")
    if not insts:
        raise ViewError(f"{lib_file} holds no cell")
    text = (f"// every cell of {lib_file.name} once, written by views/sta_read.py\n"
            f"module all_cells ({', '.join(ports)});\n" + "\n".join(decl + insts) + "\nendmodule\n")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return "all_cells"


def check_output(out: str, rc: int) -> tuple[list[str], int]:
    """(failures, instance count) from one OpenSTA run's output."""
    fails = []
    if rc != 0:
        fails.append(f"exit status {rc}")
    n = None
    for line in out.splitlines():
        if line.startswith("GATE-FAIL") or line.startswith("GATE-UNRESOLVED"):
            fails.append(line)
        elif re.search(r"\berror\b", line, re.I) or re.search(r"\bwarning\b", line, re.I):
            fails.append(line.strip())
        m = re.match(r"GATE-INSTANCES (\d+)$", line)
        if m:
            n = int(m.group(1))
    if "GATE-DONE" not in out.splitlines():
        fails.append("the run did not reach its end marker")
    if n is None:
        fails.append("no instance count")
    elif n == 0:
        fails.append("the netlist holds no instance")
    return fails, n or 0


def run_corner(tool: list, lib: Path, net: Path, top: str, run_dir: Path, timeout: int):
    if not lib.is_file():
        raise ViewError(f"merged Liberty missing: {lib}")
    run_dir.mkdir(parents=True, exist_ok=True)
    script = run_dir / "read.tcl"
    script.write_text(TCL.format(lib=_tcl_path(lib.resolve()), net=_tcl_path(net.resolve()), top=top))
    rc, out, _ = run_tool(tool + [str(script)], cwd=run_dir, log=run_dir / "read.log", timeout=timeout)
    return check_output(out, rc)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="OpenSTA reads the merged Liberty and links a netlist (gate f)")
    ap.add_argument("--netlist")
    ap.add_argument("--top")
    ap.add_argument("--all-cells", action="store_true")
    ap.add_argument("--corners", nargs="+")
    ap.add_argument("--lib-dir", help="default build/lib under the repository")
    ap.add_argument("--run-dir", help="default build/views/sta_read under the repository")
    ap.add_argument("--timeout", type=int, default=600)
    ap.add_argument("--spec")
    ap.add_argument("--root", default=str(ROOT))
    a = ap.parse_args(argv)
    root = Path(a.root)
    try:
        spec = load_spec(root, a.spec)
        name = spec["library"]["name"]
        lib_dir = Path(a.lib_dir) if a.lib_dir else root / "build" / "lib"
        run_base = Path(a.run_dir) if a.run_dir else root / "build" / "views" / "sta_read"
        corners = a.corners or liberty_corners(spec)
        tool = find_tool()
        if a.all_cells == bool(a.netlist):
            raise ViewError("give exactly one of --netlist and --all-cells")
        if a.all_cells:
            net = run_base / "all_cells.v"
            top = all_cells_netlist(lib_dir / f"{name}__{typical_corner(spec)}.lib", net)
        else:
            net = Path(a.netlist)
            if not net.is_file():
                raise ViewError(f"netlist missing: {net}")
            top = a.top or top_module(net)
    except ViewError as e:
        print(f"FAIL sta-read: {e}")
        return 1
    bad = []
    for k in corners:
        try:
            fails, n = run_corner(tool, lib_dir / f"{name}__{k}.lib", net, top, run_base / k, a.timeout)
        except GateError as e:          # ViewError, or the tool's time-out
            fails, n = [str(e)], 0
        if fails:
            bad.append(k)
            for f in fails[:20]:
                print(f"  {k}: {f}")
        else:
            print(f"  {k}: {Path(tool[0]).name} read {name}__{k}.lib and linked {top}: {n} instances, "
                  f"all cells resolved, no error or warning")
    if bad:
        print(f"FAIL sta-read: {net} against corners {' '.join(bad)}")
        return 1
    print(f"PASS sta-read: {net} (top {top}) linked at corners {' '.join(corners)}")
    return 0


if __name__ == "__main__":
    exit_with(main())
