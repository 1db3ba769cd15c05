"""Gate yosys_map: Yosys maps combinational RTL onto the merged library, and the mapped netlist, simulated with
the cells' Verilog models, gives every output of the case's truth table.

What runs (Yosys, Icarus Verilog; the Liberty is build/lib/<library>__<typical corner>.lib, the models
build/verilog/<library>.v, both overridable):
0. Once: `yosys -p "read_liberty -lib LIB; write_json lib.json; log END"`. FAIL unless it exits 0 with no
   ERROR, reaches its end marker, and every module it made is a blackbox whose ports (names, directions) are
   the pins of one cell of the Liberty, each cell of the Liberty once (the cell list read by views.liberty).
1. Per case (a folder holding <name>.v and <name>.truth; a folder may hold several such pairs):
   `yosys -p "read_verilog <name>.v; proc; write_json rtl.json; log END"` reads the RTL's modules and ports.
   The file must hold exactly one module; its ports must be inputs and outputs with plain names (a bus port's
   bits are named `s[1]`, `s[0]`, ...). Then the truth table is read (form below).
2. Per case and per script of SCRIPTS (the default ABC script, and ABC's classic mapper forced), the command
   the README's section "Use the library in your flow" gives (map_command; design.v is <name>.v, copied into the
   run folder, TOP its module, build/lib/llsc__tt.lib the Liberty given):
yosys -p "read_verilog design.v; synth -top TOP; abc -liberty build/lib/llsc__tt.lib; hilomap -singleton -hicell llsc__conb_1 HI -locell llsc__conb_1 LO; write_verilog -noattr netlist.v"
yosys -p "read_verilog design.v; synth -top TOP; abc -liberty build/lib/llsc__tt.lib -script +strash;map; hilomap -singleton -hicell llsc__conb_1 HI -locell llsc__conb_1 LO; write_verilog -noattr netlist.v"
   and the gate appends `; write_json netlist.json; log END` to the same run. Checks:
   a. Yosys exits 0, no line of its output holds ERROR (or ABC's "Error:"), the end marker is reached, and
      Yosys gives no warning (its lines "Warning:", e.g. an inferred latch or "limited support for tri-state
      logic"; ABC's own lines "ABC: Warning: The network is combinational" are not Yosys's and are let be);
   b. the cells of netlist.json (read from Yosys's own JSON, not from the Verilog text) are all cells of the
      Liberty whose names start with "<library>__": a Yosys cell ($_DFF_P_ of a flip-flop, $_DLATCH_P_, ...) or a
      cell the Liberty does not hold fails, named; a constant bit left on an output port or on a cell pin (a
      constant that no tie cell drives) fails; the module's ports equal the RTL's. No least number of cells is
      required: RTL that is pure wiring maps to assigns only, and a netlist that lost logic (a dropped
      inverter) fails the simulation;
   c. `iverilog -g2005 -Wimplicit -Wportbind -Wselect-range` compiles a testbench written from the truth table
      with netlist.v and the models (no -gspecify: every cell switches in zero time; no USE_POWER_PINS), and
      `vvp -n` runs it: for every row the testbench sets the inputs, waits 1 ns and prints every output; each
      output must equal the row's value exactly (x or z is a mismatch), every row printed once, the end marker
      reached. Any line iverilog prints, or a line of vvp's output the gate does not understand, fails.
Truth table form (`#` lines are comments, blank lines are skipped): the first line is the header: the RTL's
input bit names, two or more spaces, the output bit names (the same sets as the RTL's ports; the order of the
header is the order of the rows' values). Then one row per input vector: the input values, two or more spaces,
the output values, each value a token 0 or 1, as many as the header names. Every one of the 2^n input vectors
exactly once. Anything else fails with the file and line.
FAIL, never a pass or a skip, on: a missing tool (yosys, iverilog, vvp), Liberty, model file, case folder or
case file (a .v without its .truth or the reverse), an empty case list, a crash, a run that did not reach its
end marker, a time-out (a safety net only: --timeout seconds per tool run).
Cases: the folders named, else tests/fixtures/c-yosys-map and tests/cases/yosys_map of the repository.
Output: one line per case and script (cells by type and count, vectors checked, or what failed), one line for
the blackbox read, one verdict line "PASS yosys_map ..." (exit 0) or "FAIL yosys_map ..." (exit 1).
Yosys 0.69 converts the Liberty for ABC into an SCL file cached under $TMPDIR/yosys-liberty-scl-cache, named
after the Liberty's path and reused while it is not older than the Liberty (mtime in whole seconds): a Liberty
rewritten at the same path within the same second would be mapped with the old conversion. Every Yosys run of
the gate gets a fresh TMPDIR in its run folder, and a log saying ABC used a cached SCL fails the run.
Terminal: Yosys 0.69 hands its ABC commands to yosys-abc through a pipe, and yosys-abc reads them with GNU
readline. With its input not a terminal, readline takes the line width from COLUMNS, else from the terminal
type's entry (80 columns when TERM is unset, empty, dumb or unknown), and a command line wider than that
(`source <TMPDIR>/yosys-abc-XXXXXX/abc.script`, wide when TMPDIR is long, as the run folders' are) is echoed
scrolled sideways; Yosys then never sees ABC's done marker and waits until the time-out. Measured on this
machine (`yosys -q -p "read_verilog n.v; synth -top n"` on a one-NAND module, 2026-12-19): with TERM unset or
dumb and a 51-character TMPDIR the run had not ended after 15 s; with COLUMNS=8192 it ended in about 0.1 s with
TERM unset, empty, dumb, xterm, vt100, linux, screen or an unknown name, at TMPDIR lengths of 20, 51 and 200
characters (and with TERM=dumb at 3027). So every Yosys run of the gate gets YOSYS_TERM_ENV (TERM=dumb and
COLUMNS=8192, wider than any command line a path can make), whatever terminal type the runner has or lacks.
A time-out of any tool run fails its item, and the gate then starts no further run (each item not started
fails as "not run"), so that one hanging tool costs one time-out, not one per run.
Run folder: build/views/yosys_map/<folder>/<case>/ (rtl.json, and per script the netlist, its JSON, the
testbench and every tool's log).

Usage: python -m views.yosys_map [CASE_FOLDER...] [--lib FILE] [--models FILE] [--run-dir DIR] [--jobs N]
"""
from __future__ import annotations

import argparse
import json
import re
import shutil
import threading
from collections import Counter
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from signoff.common import GateError, ToolTimeout, run_tool, verdict
from views import liberty as LB
from views.common import ROOT, ViewError, exit_with, load_spec, typical_corner

GATE = "yosys_map"
TIE_CELL, TIE_HI, TIE_LO = "llsc__conb_1", "HI", "LO"
# (name, text after `abc -liberty LIB`): the default ABC script and ABC's classic mapper forced. The ';' that
# ends the abc command in map_command closes the classic one as `-script +strash;map;` (ABC runs strash, map).
SCRIPTS = (("default", ""), ("classic", " -script +strash;map"))
DEFAULT_CASES = ("tests/fixtures/c-yosys-map", "tests/cases/yosys_map")
END = "LLSC_YOSYS_MAP_END"
SIM_END = "LLSC_SIM_END"
TB_TOP = "llsc_yosys_map_tb"
TIMEOUT_S = 300
# The terminal environment of every Yosys run (module text, "Terminal"): the longest command line ABC is sent is
# `source ` and a path (at most PATH_MAX, 4096 bytes, on Linux) after a prompt of 8 characters.
YOSYS_TERM_ENV = {"TERM": "dumb", "COLUMNS": "8192"}
# a failure text that starts with this is a tool run's time-out (the gate then starts no further run)
TIMEOUT_TAG = "time-out:"
NOT_RUN = "not run: an earlier tool run of this gate reached its time-out"
NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
SAFE_PATH = re.compile(r"[^\s;\"'#]+")


def map_command(rtl: str, top: str, lib: str, script: str, netlist: str = "netlist.v") -> str:
    """The Yosys script of the README's section "Use the library in your flow" (script: text of SCRIPTS)."""
    return (f"read_verilog {rtl}; synth -top {top}; abc -liberty {lib}{script}; "
            f"hilomap -singleton -hicell {TIE_CELL} {TIE_HI} -locell {TIE_CELL} {TIE_LO}; "
            f"write_verilog -noattr {netlist}")


def user_command(script: str, lib: str = "build/lib/llsc__tt.lib") -> str:
    """The command line as the README gives it, with the names design.v, TOP and netlist.v."""
    return f'yosys -p "{map_command("design.v", "TOP", lib, script)}"'


def _arg(p: Path) -> str:
    s = str(p)
    if not SAFE_PATH.fullmatch(s):
        raise ViewError(f"path not usable in a Yosys command here (space, quote, ';' or '#'): {s!r}")
    return s


def rel(p: Path, root: Path) -> str:
    try:
        return str(Path(p).resolve().relative_to(root.resolve()))
    except ValueError:
        return str(p)


# ---------------------------------------------------------------- Yosys runs

def yosys(script: str, cwd: Path, log: Path, timeout: int, warnings: bool = False) -> list[str]:
    """Run `yosys -p "<script>; log END"`; the failures (exit, ERROR lines, end marker missing; with warnings,
    each Yosys warning too, ABC's own lines aside)."""
    tmp = cwd / "tmp"                  # a fresh TMPDIR: Yosys's Liberty-to-SCL cache lives there (see the module text)
    if tmp.exists():
        shutil.rmtree(tmp)
    tmp.mkdir(parents=True)
    try:
        rc, out, _ = run_tool(["yosys", "-p", f"{script}; log {END}"], cwd=cwd, log=log, timeout=timeout,
                              env={"TMPDIR": str(tmp), **YOSYS_TERM_ENV})
    except ToolTimeout as e:
        return [f"{TIMEOUT_TAG} {e}"]
    except GateError as e:
        return [str(e)]
    fails = []
    if "using cached merged SCL" in out:
        fails.append("ABC read a cached SCL conversion of the Liberty, not this run's")
    if rc != 0:
        fails.append(f"yosys exit status {rc}")
    for line in out.splitlines():
        if "ERROR" in line or re.search(r"\bError:", line):
            fails.append(line.strip()[:200])
        elif warnings and re.search(r"(^|: )Warning:", line) and not line.startswith("ABC:"):
            fails.append(f"Yosys warning: {line.strip()[:200]}")
    if END not in [ln.strip() for ln in out.splitlines()]:
        fails.append(f"the yosys run did not reach its end marker (log {log})")
    return fails


def liberty_cells(lib: Path) -> dict:
    """{cell: {pin: direction}} of the Liberty, read by views.liberty."""
    try:
        g = LB.read(lib)
    except LB.LibertyError as e:
        raise ViewError(f"{lib}: {e}")
    cells = {}
    for cg in g.groups("cell"):
        cells[cg.name] = {pg.name: str(pg.get("direction")) for pg in cg.groups("pin")}
    if not cells:
        raise ViewError(f"{lib} holds no cell")
    return cells


def check_blackboxes(lib: Path, cells: dict, run: Path, timeout: int) -> tuple[list[str], int]:
    """Item 0: read_liberty -lib makes one blackbox per cell, its ports the cell's pins."""
    run.mkdir(parents=True, exist_ok=True)
    fails = yosys(f"read_liberty -lib {_arg(lib)}; write_json lib.json", run, run / "lib.log", timeout)
    if fails:
        return fails, 0
    mods = json.loads((run / "lib.json").read_text()).get("modules", {})
    for m, v in mods.items():
        if int(str(v.get("attributes", {}).get("blackbox", "0")), 2) != 1:
            fails.append(f"read_liberty -lib made module {m}, not a blackbox")
        if m not in cells:
            fails.append(f"read_liberty -lib made module {m}, which is not a cell of the Liberty")
            continue
        ports = {p: x.get("direction") for p, x in v.get("ports", {}).items()}
        if ports != cells[m]:
            fails.append(f"blackbox {m} has ports {ports}, the Liberty's pins are {cells[m]}")
    for c in sorted(set(cells) - set(mods)):
        fails.append(f"read_liberty -lib made no module for the Liberty's cell {c}")
    return fails, len(mods)


class Port:
    """One RTL port: name, direction, and its bits as (HDL index or None for a 1-bit port)."""

    def __init__(self, name: str, d: dict):
        self.name = name
        self.direction = d.get("direction")
        w = len(d.get("bits", []))
        off = int(d.get("offset", 0))
        upto = bool(d.get("upto", 0))
        self.width, self.offset, self.upto = w, off, upto
        self.scalar = w == 1 and "offset" not in d and not upto
        self.indices = [None] if self.scalar else [off + i for i in range(w)]

    def bit_names(self) -> list[str]:
        return [self.name if i is None else f"{self.name}[{i}]" for i in self.indices]

    def decl(self) -> str:
        if self.scalar:
            return ""
        lo, hi = self.offset, self.offset + self.width - 1
        return f"[{lo}:{hi}] " if self.upto else f"[{hi}:{lo}] "

    def key(self):
        return (self.name, self.direction, self.width, self.offset, self.upto)


def read_rtl(case: "Case", run: Path, timeout: int) -> tuple[str, list[Port]]:
    """Top module name and ports of the case's RTL, read by Yosys."""
    run.mkdir(parents=True, exist_ok=True)
    shutil.copy2(case.v, run / case.v.name)
    fails = yosys(f"read_verilog {_arg(Path(case.v.name))}; proc; write_json rtl.json", run, run / "rtl.log", timeout)
    if fails:
        if fails[0].startswith(TIMEOUT_TAG):
            raise ViewError(fails[0])
        raise ViewError(f"yosys could not read {case.v.name}: " + "; ".join(fails[:3]))
    mods = json.loads((run / "rtl.json").read_text()).get("modules", {})
    if len(mods) != 1:
        raise ViewError(f"{case.v.name} holds {len(mods)} modules ({' '.join(sorted(mods))}), not exactly one")
    top, m = next(iter(mods.items()))
    if not NAME.fullmatch(top) or top == TB_TOP:
        raise ViewError(f"{case.v.name}: module name {top!r} not usable here")
    ports = [Port(n, d) for n, d in m.get("ports", {}).items()]
    for p in ports:
        if not NAME.fullmatch(p.name):
            raise ViewError(f"{case.v.name}: port name {p.name!r} is not a plain identifier")
        if p.direction not in ("input", "output"):
            raise ViewError(f"{case.v.name}: port {p.name} is an {p.direction}; only inputs and outputs are taken")
    if not any(p.direction == "input" for p in ports) or not any(p.direction == "output" for p in ports):
        raise ViewError(f"{case.v.name}: module {top} needs at least one input and one output port")
    return top, ports


# ---------------------------------------------------------------- truth table

class Truth:
    def __init__(self, path: Path, inputs: list[str], outputs: list[str], rows: list):
        self.path, self.inputs, self.outputs = path, inputs, outputs
        self.rows = rows          # [(line number, input values tuple, output values tuple)]


def read_truth(path: Path, ports: list[Port]) -> Truth:
    """The truth table in the form of the module text; raises ViewError naming the file and line."""
    if not path.is_file():
        raise ViewError(f"truth table missing: {path}")
    want_in = [b for p in ports if p.direction == "input" for b in p.bit_names()]
    want_out = [b for p in ports if p.direction == "output" for b in p.bit_names()]
    header = None
    rows, seen = [], {}
    for n, raw in enumerate(path.read_text().splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("#"):
            continue
        parts = re.split(r"\s{2,}", line)
        if len(parts) != 2:
            what = "header" if header is None else "row"
            raise ViewError(f"{path}:{n}: {what} is not <inputs>, two or more spaces, <outputs>: {raw!r}")
        left, right = parts[0].split(), parts[1].split()
        if header is None:
            for names, want, kind in ((left, want_in, "input"), (right, want_out, "output")):
                if len(set(names)) != len(names):
                    raise ViewError(f"{path}:{n}: header names an {kind} twice: {raw!r}")
                if set(names) != set(want):
                    raise ViewError(f"{path}:{n}: header {kind}s {' '.join(names)} are not the RTL's {kind} bits "
                                    f"{' '.join(want)}")
            header = (left, right)
            continue
        if len(left) != len(header[0]) or len(right) != len(header[1]):
            raise ViewError(f"{path}:{n}: row has {len(left)} input and {len(right)} output values, the header "
                            f"names {len(header[0])} and {len(header[1])}: {raw!r}")
        bad = [t for t in left + right if t not in ("0", "1")]
        if bad:
            raise ViewError(f"{path}:{n}: value {bad[0]!r} is not 0 or 1: {raw!r}")
        vec = tuple(int(t) for t in left)
        if vec in seen:
            raise ViewError(f"{path}:{n}: input vector {' '.join(left)} again (first on line {seen[vec]})")
        seen[vec] = n
        rows.append((n, vec, tuple(int(t) for t in right)))
    if header is None:
        raise ViewError(f"{path}: no header line")
    k = len(header[0])
    if len(rows) != 2 ** k:
        missing = [v for v in range(2 ** k) if tuple((v >> (k - 1 - i)) & 1 for i in range(k)) not in seen]
        first = format(missing[0], f"0{k}b") if missing else ""
        raise ViewError(f"{path}: {len(rows)} rows, {2 ** k} input vectors; missing {len(missing)}, first "
                        f"{' '.join(first)}")
    return Truth(path, header[0], header[1], rows)


# ---------------------------------------------------------------- cells of the netlist

def check_cells(doc: dict, top: str, lib_cells: dict, prefix: str, ports: list[Port]) -> tuple[list[str], Counter]:
    """Check b on Yosys's JSON of the mapped design: failures and the cell types with their counts."""
    fails = []
    mods = {m: v for m, v in doc.get("modules", {}).items()
            if int(str(v.get("attributes", {}).get("blackbox", "0")), 2) != 1}
    if set(mods) != {top}:
        fails.append(f"the mapped design holds the modules {sorted(mods)}, not {top} alone")
    m = mods.get(top, {})
    used = Counter()
    for name, c in m.get("cells", {}).items():
        t = c.get("type", "")
        used[t] += 1
        if t.startswith("$"):
            fails.append(f"Yosys cell {t} left in the netlist ({name}), not a library cell")
        elif t not in lib_cells:
            fails.append(f"cell {t} ({name}) is not a cell of the Liberty")
        elif not t.startswith(prefix):
            fails.append(f"cell {t} ({name}) is not an {prefix.rstrip('_')} cell")
        for pin, bits in c.get("connections", {}).items():
            const = [b for b in bits if isinstance(b, str)]
            if const:
                fails.append(f"constant {const[0]} on pin {pin} of {t} {name} (no tie cell drives it)")
    got = sorted(Port(n, d).key() for n, d in m.get("ports", {}).items())
    if m and got != sorted(p.key() for p in ports):
        fails.append(f"the mapped module's ports {got} are not the RTL's {sorted(p.key() for p in ports)}")
    for n, d in m.get("ports", {}).items():
        if d.get("direction") == "output":
            const = [b for b in d.get("bits", []) if isinstance(b, str)]
            if const:
                fails.append(f"output {n} driven by the constant {const[0]} (no tie cell)")
    return fails, used


# ---------------------------------------------------------------- simulation

def testbench(top: str, ports: list[Port], truth: Truth) -> str:
    L = ["`timescale 1ns / 1ps", f"module {TB_TOP};"]
    for p in ports:
        L.append(f"  {'reg' if p.direction == 'input' else 'wire'} {p.decl()}{p.name};")
    L.append(f"  {top} dut ({', '.join(f'.{p.name}({p.name})' for p in ports)});")
    L.append("  initial begin")
    outs = ", ".join(truth.outputs)
    fmt = " ".join(["%b"] * len(truth.outputs))
    for i, (_, vec, _) in enumerate(truth.rows):
        sets = " ".join(f"{n} = 1'b{v};" for n, v in zip(truth.inputs, vec))
        L.append(f"    {sets} #1;")
        L.append(f'    $display("R {i} {fmt}", {outs});')
    L += [f'    $display("{SIM_END}");', "  end", "endmodule"]
    return "\n".join(L) + "\n"


def simulate(sources: list[Path], top: str, ports: list[Port], truth: Truth, run: Path, timeout: int,
             root: Path = ROOT) -> tuple[list[str], int]:
    """Check c: compile the testbench with the sources, run it, compare with the truth table.
    Returns (failures, vectors checked)."""
    run.mkdir(parents=True, exist_ok=True)
    tb = run / "tb.v"
    tb.write_text(testbench(top, ports, truth))
    vvp = run / "sim.vvp"
    cmd = ["iverilog", "-g2005", "-Wimplicit", "-Wportbind", "-Wselect-range", "-o", str(vvp), "-s", TB_TOP,
           str(tb)] + [str(s) for s in sources]
    try:
        rc, out, _ = run_tool(cmd, cwd=run, log=run / "compile.log", timeout=timeout)
    except ToolTimeout as e:
        return [f"{TIMEOUT_TAG} {e}"], 0
    except GateError as e:
        return [str(e)], 0
    said = [ln.strip() for ln in out.splitlines() if ln.strip()]
    if rc != 0 or said:
        return [f"iverilog exit {rc}: {(said or ['no message'])[0][:200]} (log {run / 'compile.log'})"], 0
    try:
        rc, out, _ = run_tool(["vvp", "-n", str(vvp)], cwd=run, log=run / "sim.log", timeout=timeout)
    except ToolTimeout as e:
        return [f"{TIMEOUT_TAG} {e}"], 0
    except GateError as e:
        return [str(e)], 0
    if rc != 0:
        return [f"vvp exit {rc} (log {run / 'sim.log'})"], 0
    lines = out.splitlines()
    if SIM_END not in [ln.strip() for ln in lines]:
        return [f"the simulation did not reach its end marker (log {run / 'sim.log'})"], 0
    got = {}
    for ln in lines[:[ln.strip() for ln in lines].index(SIM_END)]:
        s = ln.strip()
        if not s:
            continue
        m = re.fullmatch(r"R (\d+)((?: \S+)*)", s)
        if not m or len(m.group(2).split()) != len(truth.outputs) or int(m.group(1)) in got \
                or not int(m.group(1)) < len(truth.rows):
            return [f"simulation output line not understood: {s[:100]!r} (log {run / 'sim.log'})"], 0
        got[int(m.group(1))] = m.group(2).split()
    if len(got) != len(truth.rows):
        return [f"the simulation printed {len(got)} of {len(truth.rows)} rows"], 0
    tname = rel(truth.path, root)
    bad = []
    for i, (n, vec, want) in enumerate(truth.rows):
        for name, g, w in zip(truth.outputs, got[i], want):
            if g != str(w):
                ins = " ".join(f"{a}={v}" for a, v in zip(truth.inputs, vec))
                bad.append(f"row {i + 1} ({tname} line {n}: {ins}) output {name} = {g}, the truth table says {w}")
    if bad:
        rows = len({b.split(" (", 1)[0] for b in bad})
        return [f"simulation mismatch in {len(bad)} outputs of {rows} rows: " + "; ".join(bad[:3])
                + (" ..." if len(bad) > 3 else "")], len(truth.rows)
    return [], len(truth.rows)


# ---------------------------------------------------------------- cases

class Case:
    def __init__(self, folder: Path, name: str):
        self.folder, self.name = folder, name
        self.v, self.truth = folder / f"{name}.v", folder / f"{name}.truth"
        self.label = f"{folder.name}/{name}"


def find_cases(folders: list[Path]) -> tuple[list[Case], list[str]]:
    """Cases of the folders, and failures (a missing folder, a folder with no case, a file without its pair)."""
    cases, fails = [], []
    for f in folders:
        if not f.is_dir():
            fails.append(f"case folder missing: {f}")
            continue
        vs = {p.stem for p in f.glob("*.v")}
        ts = {p.stem for p in f.glob("*.truth")}
        for s in sorted(vs - ts):
            fails.append(f"{f / s}.v has no truth table {s}.truth")
        for s in sorted(ts - vs):
            fails.append(f"{f / s}.truth has no RTL {s}.v")
        if not vs | ts:
            fails.append(f"case folder {f} holds no case (<name>.v with <name>.truth)")
        cases += [Case(f, s) for s in sorted(vs & ts)]
    labels = Counter(c.label for c in cases)
    twice = [k for k, n in labels.items() if n > 1]
    if twice:                       # they would share a run folder
        raise ViewError(f"two case folders give the same case names {' '.join(twice)}; rename a folder")
    return cases, fails


def map_item(case: Case, top: str, ports: list[Port], truth: Truth, script: tuple, lib: Path, models: Path,
             lib_cells: dict, prefix: str, base: Path, timeout: int, root: Path) -> tuple[list[str], str]:
    """One case with one script: (failures, summary)."""
    sname, stext = script
    run = base / sname
    if run.exists():
        shutil.rmtree(run)
    run.mkdir(parents=True)
    shutil.copy2(case.v, run / case.v.name)
    cmd = map_command(case.v.name, top, _arg(lib), stext) + "; write_json netlist.json"
    fails = yosys(cmd, run, run / "yosys.log", timeout, warnings=True)
    if any(not f.startswith("Yosys warning:") for f in fails):
        return fails, ""            # the run did not end well: no netlist to check
    doc = json.loads((run / "netlist.json").read_text())
    cell_fails, used = check_cells(doc, top, lib_cells, prefix, ports)
    fails += cell_fails
    sim_fails, n = simulate([run / "netlist.v", models], top, ports, truth, run / "sim", timeout, root)
    fails += sim_fails
    cells = ", ".join(f"{t} x{k}" for t, k in sorted(used.items())) or "none (wiring only)"
    return fails, f"{sum(used.values())} cells ({cells}); {n} of {len(truth.rows)} vectors match"


def run_gate(root: Path, folders: list[Path], lib: Path, models: Path, base: Path, jobs: int,
             timeout: int) -> tuple[list[str], int, int, int]:
    """Prints one line per item; returns (failed items, items, cases, vectors checked)."""
    spec = load_spec(root)
    prefix = f"{spec['library']['name']}__"
    for tool in ("yosys", "iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ViewError(f"tool '{tool}' not found on PATH")
    if not lib.is_file():
        raise ViewError(f"Liberty missing: {lib}")
    if not models.is_file():
        raise ViewError(f"cell models missing: {models}")
    _arg(lib.resolve())
    lib = lib.resolve()
    models = models.resolve()
    lib_cells = liberty_cells(lib)
    cases, case_fails = find_cases(folders)
    if not cases and not case_fails:
        raise ViewError("no case folder given")
    bad = []
    for f in case_fails:
        print(f"  {f}: FAIL")
        bad.append(f)
    if base.exists():
        shutil.rmtree(base)
    base.mkdir(parents=True)
    stopped = threading.Event()          # set by the first time-out: no further run is started

    def note(fails) -> None:
        if any(str(f).startswith(TIMEOUT_TAG) for f in fails):
            stopped.set()

    bb_fails, n_bb = check_blackboxes(lib, lib_cells, base / "read_liberty", timeout)
    note(bb_fails)
    if bb_fails:
        print(f"  read_liberty -lib {lib.name}: FAIL: {'; '.join(bb_fails[:6])}")
        bad.append("read_liberty -lib")
    else:
        print(f"  read_liberty -lib {lib.name}: exit 0, {n_bb} cells, each a blackbox with the Liberty's pins")

    def prepare(c):
        if stopped.is_set():
            return NOT_RUN
        try:
            top, ports = read_rtl(c, base / c.folder.name / c.name, timeout)
            return top, ports, read_truth(c.truth, ports)
        except ViewError as e:
            note([str(e)])
            return str(e)
        except Exception as e:  # a crash is a failure, never a pass
            return f"crashed: {type(e).__name__}: {e}"

    prepared = {}
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
        for c, got in zip(cases, ex.map(prepare, cases)):
            if isinstance(got, str):
                print(f"  {c.label}: FAIL: {got}")
                bad.append(c.label)
            else:
                prepared[c.label] = got
    work = [(c, s) for c in cases if c.label in prepared for s in SCRIPTS]

    def one(item):
        c, s = item
        if stopped.is_set():
            return [NOT_RUN], ""
        top, ports, truth = prepared[c.label]
        try:
            fails, summary = map_item(c, top, ports, truth, s, lib, models, lib_cells, prefix,
                                      base / c.folder.name / c.name, timeout, root)
            note(fails)
            return fails, summary
        except ViewError as e:
            return [str(e)], ""
        except Exception as e:  # a crash is a failure, never a pass
            return [f"crashed: {type(e).__name__}: {e}"], ""

    vectors = 0
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
        for (c, s), (fails, summary) in zip(work, ex.map(one, work)):
            tag = f"{c.label} [{s[0]}]"
            if fails:
                print(f"  {tag}: FAIL: {' | '.join(fails[:8])}")
                bad.append(tag)
            else:
                print(f"  {tag}: exit 0, {summary}")
                vectors += len(prepared[c.label][2].rows)
    return bad, len(work), len(cases), vectors


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="Yosys maps RTL onto the merged library; the mapped netlist is "
                                             "simulated against each case's truth table")
    ap.add_argument("cases", nargs="*", help="case folders (default: " + ", ".join(DEFAULT_CASES) + ")")
    ap.add_argument("--lib", help="default build/lib/<library>__<typical corner>.lib")
    ap.add_argument("--models", help="default build/verilog/<library>.v")
    ap.add_argument("--run-dir", help="default build/views/yosys_map")
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--timeout", type=int, default=TIMEOUT_S, help="seconds per tool run (safety net; fails)")
    ap.add_argument("--root", default=str(ROOT))
    a = ap.parse_args(argv)
    root = Path(a.root)

    def go():
        spec = load_spec(root)
        name = spec["library"]["name"]
        lib = Path(a.lib) if a.lib else root / "build" / "lib" / f"{name}__{typical_corner(spec)}.lib"
        models = Path(a.models) if a.models else root / "build" / "verilog" / f"{name}.v"
        folders = [Path(c) for c in a.cases] if a.cases else [root / c for c in DEFAULT_CASES]
        base = Path(a.run_dir) if a.run_dir else root / "build" / "views" / "yosys_map"
        bad, n_items, n_cases, vectors = run_gate(root, folders, lib, models, base, a.jobs, a.timeout)
        if bad:
            raise ViewError(f"{len(bad)} failed: {', '.join(bad[:12])}{' ...' if len(bad) > 12 else ''}")
        return (f"{n_cases} cases x {len(SCRIPTS)} ABC scripts ({', '.join(s for s, _ in SCRIPTS)}) mapped onto "
                f"{lib.name}: every netlist llsc cells only, {vectors} vectors equal to the truth tables; "
                "read_liberty -lib made every cell a blackbox")
    return verdict(GATE, "(the README's Yosys commands)", go)


if __name__ == "__main__":
    exit_with(main())
