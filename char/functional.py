"""Functional gate: a cell netlist against its behavioural model, at the spec's functional corners.

Usage: python -m char.functional --cell llsc__dlxz_1 [--netlist PATH | --pex] [--corners tt ss]

Latch with 3-state output (llsc__dlxz_1, llsc__dlxz_4): two ngspice runs per corner. The first run's first transient runs the phases of
LATCH_PHASES: write 0,
write 1, hold while D toggles with GATE low (after each write), read enabled (TE=1), read disabled (TE=0) with
a weak pull (R_PULL through a switch closed only in those phases) driven to the opposite of the stored value,
and read enabled again. A second run reads both values into a bit-line of BITLINE_DRIVERS (16) drivers: the cell
under test and 15 disabled copies of the same netlist on Z, each holding the value opposite to the one read, plus
the spec's bitline_load_pf as the wire; before each read a pull (through a switch open while reading) sets the
line to the opposite value with every driver disabled. Two more transients of the first run check static retention: write 1 (then 0), close the gate, set D
to the other value and hold for RETENTION_S (a dynamic node left by a cut feedback loses one of the two values
by then at tt and at ss on the CDL; see tests/test_char_functional.py). Z carries the spec's bitline_load_pf. At the end of each phase Z is compared with the
expected value of the behavioural model (char.functional.LatchModel, and the cell's Verilog model
cells/<cell>/<cell>.v simulated with iverilog; the two models must agree, and a missing model file is a FAIL
before any simulation runs):
  expected 1: Z >= swing_fraction*VDD;  expected 0: Z <= (1-swing_fraction)*VDD  (spec characterisation);
  expected z: Z within (1-swing_fraction)*VDD of the pull level (the output follows the weak pull).
Combinational cells: the expected values come from the spec's function and from the cell's Verilog model
cells/<cell>/<cell>.v simulated with iverilog over the same vectors in the same order; the two must agree on
every vector (else FAIL naming each vector that differs), and a missing model file, a model that iverilog cannot
compile or whose signal ports are not the spec's inputs and outputs fails; all of this before any simulation.
The vectors (vector_order): a Gray pass (every input vector once, each entered by a change of one input), then
a toggle pass per output (every vector once more, each entered from a vector of the opposite expected output:
a damaged cell whose output floats in a vector keeps the value of the vector before, which the Gray pass may
hide, e.g. a NAND2 whose pfet A is open, tests/cases/functional_nand2_ref_pa_open.patch); 2^n + 2*max(n0, n1)
vectors of PHASE_NS each in one ngspice run per corner (n0, n1: vectors of expected output 0 and 1). Output
checked with the same swing rule into the largest grid load, SAMPLE_BEFORE_END_NS before each vector ends.
Why this second pass and not the reverse Gray order: entering each vector from one of the opposite output
catches any set of vectors in which the output floats (either the vector before was driven, and the output
keeps its opposite value, or it floated too and already failed); the reverse Gray order gives each vector a
second neighbour but no such guarantee (tests/test_char_functional_order.py, switch-level).
Its cost in time: the transient grows from 2^n to 2^n + 2*max(n0, n1) vectors (buffer 2 to 4, NAND2 4 to 10,
OAI21 8 to 18, AOI22 16 to 34), and ngspice's time per corner with it, on the extracted netlists at tt: buffer
0.16 to 0.24 s, NAND2 0.26 to 0.39 s, OAI21 0.40 to 0.84 s, AOI22 0.94 to 2.02 s (runs of comb_run on the Gray
vectors alone and on the whole order, one thread each, machine load about 11 on 8 cores, 2026-12-18 04:17 UTC).
The whole gate (`python -m char.functional --cell <cell> --pex`, tt and ss side by side, three runs per cell at
the same load and time): buffer 0.60 to 0.86 s, NAND2 0.69 to 0.88 s, OAI21 1.40 to 1.99 s, AOI22 2.92 to 4.24 s.
Cells without inputs (tie cells): the DC level of each
output with the largest grid load, same swing rule.
Every corner runs to its end (a corner whose run fails does not stop the others); each gets a table and a
verdict line `corner <name>: PASS|FAIL`, then one line starting PASS or FAIL for the gate: FAIL when any
check of any corner failed or any corner's run did not complete; nonzero exit then.
"""
import argparse
import re
import shutil
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from char import cells, netlist, stim
from char.bench import Bench
from char.run import CharError, parse_results, run_deck

R_PULL = 1.0e6              # ohm: weak pull for the disabled reads (tau = R_PULL * bitline load)
PHASE_NS = 20.0
PHASE_PULL_NS = 150.0       # disabled-read phases: more than 5 tau for 0.02 pF
EDGE_SLEW_NS = 0.2
SAMPLE_BEFORE_END_NS = 0.5
RETENTION_S = 3.0           # static hold: a latch whose feedback is cut loses one of its values within this time
RETENTION_STEP_S = 0.01     # largest step of the retention transients (the smallest step scales with it)

# (name, D, GATE, TE, pull level or None)
LATCH_PHASES = [
    ("write 0 (transparent)", 0, 1, 1, None),
    ("close gate", 0, 0, 1, None),
    ("hold 0, D=1", 1, 0, 1, None),
    ("hold 0, D=0", 0, 0, 1, None),
    ("hold 0, D=1", 1, 0, 1, None),
    ("write 1 (transparent)", 1, 1, 1, None),
    ("close gate", 1, 0, 1, None),
    ("hold 1, D=0", 0, 0, 1, None),
    ("hold 1, D=1", 1, 0, 1, None),
    ("hold 1, D=0", 0, 0, 1, None),
    ("read disabled, pull to 0", 0, 0, 0, 0),
    ("read enabled", 0, 0, 1, None),
    ("write 0 (transparent)", 0, 1, 1, None),
    ("close gate", 0, 0, 1, None),
    ("read disabled, pull to 1", 0, 0, 0, 1),
    ("read enabled", 0, 0, 1, None),
]


class LatchModel:
    """Transparent-high D latch with a 3-state output: Z = IQ when TE=1, 'z' when TE=0."""

    def __init__(self):
        self.iq = None

    def step(self, d, gate, te):
        if gate:
            self.iq = d
        if not te:
            return "z"
        return "x" if self.iq is None else str(self.iq)


def verilog_model(cell, root=netlist.ROOT):
    """cells/<cell>/<cell>.v; a CharError naming the file when it does not exist."""
    v = Path(root) / "cells" / cell / f"{cell}.v"
    if not v.is_file():
        raise CharError(f"Verilog model cells/{cell}/{cell}.v not found (the expected values need it)")
    return v


def _model_ports(cell, v):
    """The signal ports of module <cell> in the model file v (the supply pins under `ifdef USE_POWER_PINS
    left out: compiled without USE_POWER_PINS, the model ties them inside)."""
    text = v.read_text()
    m = re.search(rf"module\s+{re.escape(cell)}\s*\((.*?)\)\s*;", text, re.S)
    if not m:
        raise CharError(f"{v}: no module {cell}")
    kept, skip = [], False
    for l in m.group(1).splitlines():
        w = l.strip()
        if w.startswith("`ifdef USE_POWER_PINS"):
            skip = True
        elif w.startswith("`else") or w.startswith("`endif"):
            skip = False
        elif w.startswith("`"):
            raise CharError(f"{v}: unexpected preprocessor line in the port list: {w}")
        elif not skip:
            kept.append(l)
    port_text = "\n".join(kept)
    return re.findall(r"[A-Za-z_][A-Za-z0-9_]*", re.sub(r"\b(input|output|inout|wire|reg|supply0|supply1)\b", "",
                                                         port_text))


def _iverilog(v, tb):
    """Compile the test bench lines tb with the model v and run it; returns vvp's standard output."""
    if not shutil.which("iverilog") or not shutil.which("vvp"):
        raise CharError(f"{v} exists but iverilog/vvp is not on PATH")
    with tempfile.TemporaryDirectory() as td:
        tbp = Path(td) / "tb.v"
        tbp.write_text("\n".join(tb) + "\n")
        r = subprocess.run(["iverilog", "-o", str(Path(td) / "sim"), str(tbp), str(v)], capture_output=True,
                           text=True, timeout=120)
        if r.returncode:
            raise CharError(f"iverilog failed on {v}: {r.stderr[-500:]}")
        r = subprocess.run(["vvp", str(Path(td) / "sim")], capture_output=True, text=True, timeout=120)
        if r.returncode:
            raise CharError(f"vvp failed: {r.stderr[-500:]}")
    return r.stdout


def verilog_expect(cell, phases, root=netlist.ROOT):
    """Simulate cells/<cell>/<cell>.v with iverilog over the phases (a missing file is a CharError)."""
    v = verilog_model(cell, root)
    ports = _model_ports(cell, v)
    tb = ["`timescale 1ns/1ps", "module tb;", "reg D, GATE, TE;", "wire Z;", "supply1 VPWR, VPB;",
          "supply0 VGND, VNB;"]
    conn = ", ".join(f".{p}({p})" for p in ports)
    tb.append(f"{cell} dut ({conn});")
    tb.append("initial begin")
    for i, (_, d, g, t, _) in enumerate(phases):
        tb.append(f"  D = {d}; GATE = {g}; TE = {t}; #100; $display(\"@@ %0d %b\", {i}, Z);")
    tb += ["  $finish;", "end", "endmodule"]
    out = _iverilog(v, tb)
    got = {}
    for l in out.splitlines():
        mm = re.match(r"@@ (\d+) ([01xzXZ])$", l.strip())
        if mm:
            got[int(mm.group(1))] = mm.group(2).lower()
    if sorted(got) != list(range(len(phases))):
        raise CharError(f"Verilog model printed {len(got)} of {len(phases)} phase values")
    return [got[i] for i in range(len(phases))]


def sequences():
    """(name, phases, phase durations in ns, tran command) of the transient points of the latch test."""
    short = [PHASE_PULL_NS if ph[4] is not None else PHASE_NS for ph in LATCH_PHASES]
    out = [("phases", LATCH_PHASES, short, None)]
    for v in (1, 0):
        ph = [(f"write {v} (transparent)", v, 1, 1, None), ("close gate", v, 0, 1, None),
              (f"retain {v} for {RETENTION_S:g} s, D={1 - v}", 1 - v, 0, 1, None)]
        out.append((f"retention {v}", ph, [PHASE_NS, PHASE_NS, RETENTION_S * 1e9],
                    f"tran {RETENTION_STEP_S:g} {RETENTION_S + 1e-6:.9g} 0 {RETENTION_STEP_S:g}"))
    return out


def latch_run(sp, corner, cell, prof, net):
    """One ngspice run with one transient point per sequence; returns VDD and Z at the end of each phase."""
    vdd = float(sp["corners"][corner]["vdd"])
    ch = sp["characterisation"]
    load = ch["bitline_load_pf"]
    D, G, T, Z = prof["data"], prof["enable"], prof["te"], prof["out"]
    extra = (f"c{Z.lower()} {{node}} 0 {load * 1e-12:.6g}\n"
             f"spull {{node}} pull ctlp 0 swpull\n"
             f".model swpull sw vt=0.5 vh=0.1 ron={R_PULL:.6g} roff=1e16\n"
             "vpull pull 0 pwl(0 0 1 0)\n"
             "vctlp ctlp 0 pwl(0 0 1 0)")
    b = Bench(sp, corner, cell, net, f"{cell} functional {corner}", out_elements={Z: extra}, options=netlist.OPTIONS_FUNCTIONAL)
    ramp = stim.full_ramp(EDGE_SLEW_NS, sp)
    seqs = sequences()
    for n, (name, phases, durs, tran) in enumerate(seqs):
        starts, t = [], 1.0
        for d in durs:
            starts.append(t)
            t += d
        t_end = t
        for pin, idx in ((D, 1), (G, 2), (T, 3)):
            ev = [(st, ph[idx]) for st, ph in zip(starts, phases)]
            b.drive(pin, (ev[0][1], ev[1:]), ramp)
        lvl = [(st, ph[4] if ph[4] is not None else 0) for st, ph in zip(starts, phases)]
        on = [(st, 1 if ph[4] is not None else 0) for st, ph in zip(starts, phases)]
        for src, pts in (("vpull", stim.steps_points(lvl[1:], lvl[0][1], ramp, vdd)),
                         ("vctlp", stim.steps_points(on[1:], on[0][1], 0.01, 1.0))):
            if len(pts) == 1:
                pts = [pts[0], (pts[0][0] + 1.0, pts[0][1])]
            b.ctl.append(f"alter @{src}[pwl] = [ " + " ".join(f"{x * 1e-9:.9g} {y:.6g}" for x, y in pts) + " ]")
        if tran:
            b.tran_raw(tran)
        else:
            b.tran(t_end, 20, 20)
        ends = starts[1:] + [t_end]
        for i, te in enumerate(ends):
            b.meas(f"z{n}_{i}", f"find {b.v(Z)} at={(te - SAMPLE_BEFORE_END_NS) * 1e-9:.9g}")
        b.end_point()
    folder = netlist.run_dir(cell, corner, "functional")
    r = parse_results(run_deck(folder, b.deck(), timeout=900), b.keys)
    return vdd, [[r[f"z{n}_{i}"] for i in range(len(s[1]))] for n, s in enumerate(seqs)]


# The read into a bit-line of BITLINE_DRIVERS drivers: the cell under test and BITLINE_DRIVERS - 1 disabled copies
# of the same netlist (TE = 0) on Z, each holding the value opposite to the one read, plus the wire (the spec's
# characterisation.bitline_load_pf, above the wire of 16 rows of 3.33 um). Before each read the line is pulled to
# the opposite value through BITLINE_PULL with every driver disabled; the read then enables the cell under test
# alone. (name, D, GATE, TE, pull level or None, D of the other copies, GATE of the other copies)
BITLINE_DRIVERS = 16
BITLINE_PULL = 2.0e4        # ohm: the pull that sets the line before each read (switch open while reading)
BITLINE_PULL_NS = 10.0      # pull phases (write, close): more than 5 tau of the pull on 0.1 pF
BITLINE_STEP_NS = 1.0       # largest time step of the bit-line transient (the edges are breakpoints)
BITLINE_PHASES = [
    ("write 1, others write 0, line to 0", 1, 1, 0, 0, 0, 1),
    ("close gates, line to 0", 1, 0, 0, 0, 0, 0),
    ("read 1 (others hold 0)", 0, 0, 1, None, 1, 0),
    ("write 0, others write 1, line to 1", 0, 1, 0, 1, 1, 1),
    ("close gates, line to 1", 0, 0, 0, 1, 1, 0),
    ("read 0 (others hold 1)", 1, 0, 1, None, 0, 0),
]


def bitline_phases():
    """The bit-line sequence as (name, D, GATE, TE, pull) phases of the cell under test."""
    return [(f"bit-line of {BITLINE_DRIVERS}: {p[0]}",) + tuple(p[1:5]) for p in BITLINE_PHASES]


def bitline_run(sp, corner, cell, prof, net):
    """One ngspice run: the read of both values into the bit-line of BITLINE_DRIVERS drivers. Returns VDD and Z
    at the end of each phase."""
    vdd = float(sp["corners"][corner]["vdd"])
    load = sp["characterisation"]["bitline_load_pf"]
    D, G, T, Z = prof["data"], prof["enable"], prof["te"], prof["out"]
    pins = netlist.read_subckt(net, cell, sp)
    others = {D: "bl_d", G: "bl_g", T: "0", Z: "{node}"}
    conn = " ".join("vp0" if p in ("VPWR", "VPB") else "0" if p in ("VGND", "VNB") else others.get(p) for p in pins)
    if any(p not in others and p not in ("VPWR", "VPB", "VGND", "VNB") for p in pins):
        raise CharError(f"{cell}: pins {pins} hold more than D, GATE, TE, Z and the supplies")
    extra = "\n".join(
        [f"c{Z.lower()} {{node}} 0 {load * 1e-12:.6g}",
         "spull {node} pull ctlp 0 swpull",
         f".model swpull sw vt=0.5 vh=0.1 ron={BITLINE_PULL:.6g} roff=1e16",
         "vpull pull 0 pwl(0 0 1 0)", "vctlp ctlp 0 pwl(0 0 1 0)",
         "vbl_d bl_d 0 pwl(0 0 1 0)", "vbl_g bl_g 0 pwl(0 0 1 0)"]
        + [f"xbl{k} {conn} {cell}" for k in range(1, BITLINE_DRIVERS)])
    b = Bench(sp, corner, cell, net, f"{cell} functional bit-line {corner}", out_elements={Z: extra}, options=netlist.OPTIONS_FUNCTIONAL)
    ramp = stim.full_ramp(EDGE_SLEW_NS, sp)
    durs = [BITLINE_PULL_NS if ph[4] is not None else PHASE_NS for ph in BITLINE_PHASES]
    starts, t = [], 1.0
    for d in durs:
        starts.append(t)
        t += d
    t_end = t
    for pin, idx in ((D, 1), (G, 2), (T, 3)):
        ev = [(st, ph[idx]) for st, ph in zip(starts, BITLINE_PHASES)]
        b.drive(pin, (ev[0][1], ev[1:]), ramp)
    for src, pts in (
            ("vbl_d", stim.steps_points([(st, ph[5]) for st, ph in zip(starts, BITLINE_PHASES)][1:],
                                        BITLINE_PHASES[0][5], ramp, vdd)),
            ("vbl_g", stim.steps_points([(st, ph[6]) for st, ph in zip(starts, BITLINE_PHASES)][1:],
                                        BITLINE_PHASES[0][6], ramp, vdd)),
            ("vpull", stim.steps_points([(st, ph[4] or 0) for st, ph in zip(starts, BITLINE_PHASES)][1:],
                                        BITLINE_PHASES[0][4] or 0, ramp, vdd)),
            ("vctlp", stim.steps_points([(st, int(ph[4] is not None)) for st, ph in zip(starts, BITLINE_PHASES)][1:],
                                        int(BITLINE_PHASES[0][4] is not None), 0.01, 1.0))):
        if len(pts) == 1:
            pts = [pts[0], (pts[0][0] + 1.0, pts[0][1])]
        b.ctl.append(f"alter @{src}[pwl] = [ " + " ".join(f"{x * 1e-9:.9g} {y:.6g}" for x, y in pts) + " ]")
    b.tran_raw(f"tran {BITLINE_STEP_NS:g}n {t_end + 0.1:.6g}n")
    ends = starts[1:] + [t_end]
    for i, te in enumerate(ends):
        b.meas(f"zb_{i}", f"find {b.v(Z)} at={(te - SAMPLE_BEFORE_END_NS) * 1e-9:.9g}")
    b.end_point()
    folder = netlist.run_dir(cell, corner, "functional_bitline")
    r = parse_results(run_deck(folder, b.deck(), timeout=900), b.keys)
    return vdd, [r[f"zb_{i}"] for i in range(len(BITLINE_PHASES))]


def judge(expected, v, vdd, swing, pull):
    if expected == "1":
        return v >= swing * vdd
    if expected == "0":
        return v <= (1 - swing) * vdd
    if expected == "z":
        return abs(v - pull * vdd) <= (1 - swing) * vdd
    return False


def gray(n):
    return [i ^ (i >> 1) for i in range(2 ** n)]


def vector(ins, code):
    """The input vector {pin: 0/1} of an integer code (first input = most significant bit)."""
    return {p: (code >> (len(ins) - 1 - k)) & 1 for k, p in enumerate(ins)}


def vector_name(ins, vec):
    return " ".join(f"{p}={vec[p]}" for p in ins)


def vector_order(ins, outs, funcs):
    """The input vectors of the combinational check, in order: (pass name, vector) pairs.

    Gray pass: every vector once, in Gray-code order (each vector entered by a change of one input).
    Toggle pass, per output whose function is not constant: every vector once more, each entered from a vector
    whose expected output is the opposite (a damaged cell whose output floats in some vector keeps the value
    of the vector before it, so that vector must have driven the other value). The pass alternates the
    vectors of expected output 0 and of expected output 1, each list in Gray order and the shorter one
    repeated from its start, beginning with the value opposite to the vector before the pass:
    2 * max(n0, n1) vectors, where n0 and n1 count the vectors of each expected value."""
    codes = gray(len(ins))
    seq = [("gray", vector(ins, g)) for g in codes]
    for o in outs:
        by = {0: [], 1: []}
        for g in codes:
            vec = vector(ins, g)
            by[cells.evaluate(funcs[o], vec)].append(vec)
        if not by[0] or not by[1]:
            continue
        first = 1 - cells.evaluate(funcs[o], seq[-1][1])
        m = max(len(by[0]), len(by[1]))
        for i in range(m):
            for val in (first, 1 - first):
                seq.append((f"toggle {o}", by[val][i % len(by[val])]))
    return seq


def verilog_comb_expect(cell, ins, outs, vectors, root=netlist.ROOT):
    """Simulate cells/<cell>/<cell>.v with iverilog over the vectors (in their order); returns one
    {output: '0'|'1'|'x'|'z'} per vector. A missing file, a model whose signal ports are not the spec's inputs
    and outputs, a compile or run failure, or a missing value is a CharError."""
    v = verilog_model(cell, root)
    ports = _model_ports(cell, v)
    if sorted(ports) != sorted(ins + outs):
        raise CharError(f"{v}: module {cell} has signal ports {ports}, the spec's inputs and outputs are "
                        f"{ins + outs}")
    tb = ["`timescale 1ns/1ps", "module tb;", f"reg {', '.join(ins)};", f"wire {', '.join(outs)};",
          "supply1 VPWR, VPB;", "supply0 VGND, VNB;",
          f"{cell} dut ({', '.join(f'.{p}({p})' for p in ports)});", "initial begin"]
    fmt = " ".join(["%b"] * len(outs))
    for i, vec in enumerate(vectors):
        tb.append("  " + " ".join(f"{p} = {vec[p]};" for p in ins)
                  + f" #100; $display(\"@@ %0d {fmt}\", {i}, {', '.join(outs)});")
    tb += ["  $finish;", "end", "endmodule"]
    got = {}
    for l in _iverilog(v, tb).splitlines():
        w = l.split()
        if len(w) == 2 + len(outs) and w[0] == "@@" and w[1].isdigit() and \
                all(x.lower() in ("0", "1", "x", "z") for x in w[2:]):
            got[int(w[1])] = dict(zip(outs, (x.lower() for x in w[2:])))
    if sorted(got) != list(range(len(vectors))):
        raise CharError(f"{v}: the Verilog model printed {len(got)} of {len(vectors)} vector values")
    return [got[i] for i in range(len(vectors))]


def comb_expect(cell, prof, root=netlist.ROOT):
    """The vectors of the combinational check and their expected outputs, from the spec's function and from
    the cell's Verilog model together: [(pass, vector, {output: '0'|'1'})]. A CharError naming the vector(s)
    when the two disagree (before any simulation)."""
    ins, outs = prof["inputs"], prof["outputs"]
    order = vector_order(ins, outs, prof["functions"])
    model = verilog_comb_expect(cell, ins, outs, [vec for _, vec in order], root)
    out, diff = [], []
    for (pname, vec), got in zip(order, model):
        exp = {o: str(cells.evaluate(prof["functions"][o], vec)) for o in outs}
        for o in outs:
            d = f"{vector_name(ins, vec)} -> {o}: spec function {exp[o]}, Verilog model {got[o]}"
            if got[o] != exp[o] and d not in diff:
                diff.append(d)
        out.append((pname, vec, exp))
    if diff:
        raise CharError(f"the Verilog model cells/{cell}/{cell}.v disagrees with the spec function at "
                        f"{len(diff)} vector(s): {'; '.join(diff)}")
    return out


def comb_run(sp, corner, cell, prof, net, expect):
    """One ngspice run: the vectors of expect (comb_expect) in their order, PHASE_NS each, the largest grid
    load on each output; each output read SAMPLE_BEFORE_END_NS before the end of each vector."""
    vdd = float(sp["corners"][corner]["vdd"])
    ins, outs = prof["inputs"], prof["outputs"]
    combos = [vec for _, vec, _ in expect]
    b = Bench(sp, corner, cell, net, f"{cell} functional {corner}", options=netlist.OPTIONS_FUNCTIONAL)
    ramp = stim.full_ramp(EDGE_SLEW_NS, sp)
    starts = [1.0 + i * PHASE_NS for i in range(len(combos))]
    for p in ins:
        ev = [(s, c[p]) for s, c in zip(starts, combos)]
        b.drive(p, (ev[0][1], ev[1:]), ramp)
    for o in outs:
        b.load(o, max(sp["characterisation"]["loads_pf"]))
    t_end = starts[-1] + PHASE_NS
    b.tran(t_end, 20, 20)
    ends = starts[1:] + [t_end]
    for i, te in enumerate(ends):
        for o in outs:
            b.find(f"{o.lower()}{i}", b.v(o), te - SAMPLE_BEFORE_END_NS)
    b.end_point()
    r = parse_results(run_deck(netlist.run_dir(cell, corner, "functional"), b.deck(), timeout=900), b.keys)
    rows = []
    for i, (pname, c, exp) in enumerate(expect):
        prev = "DC start" if i == 0 else "".join(str(expect[i - 1][1][p]) for p in ins)
        for o in outs:
            rows.append((f"{pname}: {vector_name(ins, c)} -> {o} (after {prev})", exp[o], None,
                         r[f"{o.lower()}{i}"]))
    return vdd, rows


def tie_run(sp, corner, cell, prof, net):
    """Cells without inputs (tie cells): a transient from the operating point with the largest grid load on
    each output; each output is read at the end (a DC check: nothing switches)."""
    vdd = float(sp["corners"][corner]["vdd"])
    b = Bench(sp, corner, cell, net, f"{cell} functional {corner}", options=netlist.OPTIONS_FUNCTIONAL)
    for o in prof["outputs"]:
        b.load(o, max(sp["characterisation"]["loads_pf"]))
    b.tran(PHASE_NS, 20, 20)
    for o in prof["outputs"]:
        b.find(f"{o.lower()}0", b.v(o), PHASE_NS - SAMPLE_BEFORE_END_NS)
    b.end_point()
    r = parse_results(run_deck(netlist.run_dir(cell, corner, "functional"), b.deck(), timeout=900), b.keys)
    return vdd, [(f"{o} (constant)", prof["functions"][o], None, r[f"{o.lower()}0"]) for o in prof["outputs"]]


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--cell", required=True)
    ap.add_argument("--netlist", default=None)
    ap.add_argument("--pex", action="store_true", help="use build/pex/<cell>.spice")
    ap.add_argument("--corners", nargs="*", default=None)
    a = ap.parse_args(argv)
    fails, lines = [], []
    try:
        sp = netlist.spec()
        net = Path(a.netlist) if a.netlist else (netlist.pex_netlist(a.cell) if a.pex else netlist.default_netlist(a.cell))
        netlist.read_subckt(net, a.cell, sp)
        prof = cells.profile(sp, a.cell)
        corners = a.corners or sp["corners"]["functional_corners"]
        if not corners:
            raise CharError("no corner to run (spec corners.functional_corners or --corners is empty)")
        swing = sp["characterisation"]["swing_fraction"]
        for c in corners:
            netlist.corner(sp, c)
        if prof["kind"] == "latch_tristate":
            verilog_model(a.cell)
        elif prof["kind"] == "combinational":
            # both expectations (spec function, Verilog model) before any simulation
            comb = comb_expect(a.cell, prof)

        def one(c):
            if prof["kind"] == "latch_tristate":
                rows = []
                vdd, vals = latch_run(sp, c, a.cell, prof, net)
                for (sname, phases, _, _), zs in zip(sequences(), vals):
                    m = LatchModel()
                    exp_py = [m.step(d, g, t) for _, d, g, t, _ in phases]
                    if "x" in exp_py:
                        raise CharError(f"sequence {sname} reads Z before any write")
                    exp_v = verilog_expect(a.cell, phases)
                    if exp_v != exp_py:
                        diff = [(i, exp_py[i], exp_v[i]) for i in range(len(exp_py)) if exp_py[i] != exp_v[i]]
                        raise CharError(f"the Verilog model disagrees with the latch model in {sname} at {diff}")
                    rows += [(f"{sname}: {ph[0]}", e, ph[4], v) for ph, e, v in zip(phases, exp_py, zs)]
                _, zs = bitline_run(sp, c, a.cell, prof, net)
                phases = bitline_phases()
                m = LatchModel()
                exp_py = [m.step(d, g, t) for _, d, g, t, _ in phases]
                exp_v = verilog_expect(a.cell, phases)
                if exp_v != exp_py:
                    raise CharError(f"the Verilog model disagrees with the latch model in the bit-line read: "
                                    f"{exp_py} against {exp_v}")
                rows += [(ph[0], e, ph[4], v) for ph, e, v in zip(phases, exp_py, zs)]
                src = "Python latch model and Verilog model (iverilog)"
            elif prof["kind"] == "tie":
                vdd, rows = tie_run(sp, c, a.cell, prof, net)
                src = "spec function (DC levels of a cell without inputs)"
            else:
                vdd, rows = comb_run(sp, c, a.cell, prof, net, comb)
                src = "spec function and Verilog model (iverilog), which agree"
            return vdd, rows, src

        def one_caught(c):
            try:
                return one(c), None
            except (CharError, netlist.NetlistError, KeyError, OSError, subprocess.TimeoutExpired) as e:
                return None, e

        # every corner runs to its end and gets its own verdict line; the gate fails after all of them
        with ThreadPoolExecutor(max_workers=len(corners)) as ex:
            results = list(ex.map(one_caught, corners))
        verdicts, bad = [], []
        for c, (res, err) in zip(corners, results):
            if err is not None:
                first = str(err).splitlines()[0] if str(err) else type(err).__name__
                lines.append(f"corner {c}: the run did not complete: {err}")
                verdicts.append(f"corner {c}: FAIL (the run did not complete)")
                bad.append(c)
                fails.append(f"{c}: {first}")
                continue
            vdd, rows, src = res
            lines.append(f"corner {c} ({vdd} V), expected values from the {src}:")
            nfail = 0
            for i, (name, e, pull, v) in enumerate(rows):
                ok = judge(e, v, vdd, swing, pull if pull is not None else 0)
                lines.append(f"  {i:2d} {name:<44s} expect {e}  V = {v:.4f} V  {'ok' if ok else 'FAIL'}")
                if not ok:
                    nfail += 1
                    fails.append(f"{c} phase {i} ({name}): expected {e}, V = {v:.4f} V")
            nchecks = len(rows)
            verdicts.append(f"corner {c}: " + (f"FAIL ({nfail} of {nchecks} checks failed)" if nfail else
                                                f"PASS ({nchecks} checks)"))
            if nfail:
                bad.append(c)
    except (CharError, netlist.NetlistError, KeyError, OSError, subprocess.TimeoutExpired) as e:
        print("\n".join(lines))
        print(f"FAIL functional {a.cell}: {e}")
        return 1
    print("\n".join(lines + verdicts))
    if fails:
        print(f"FAIL functional {a.cell}: corner(s) {' '.join(bad)} failed of {' '.join(corners)}; "
              f"{'; '.join(fails[:6])}")
        return 1
    print(f"PASS functional {a.cell}: {net} at {' '.join(corners)}, {nchecks} checks per corner")
    return 0


if __name__ == "__main__":
    sys.exit(main())
