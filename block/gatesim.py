"""Gate-level simulation of the block's netlist against a behavioural model (Icarus Verilog).

The netlist (block/src/llsc_blk.v, or --netlist) is simulated with the project's cell Verilog models
cells/<cell>/<cell>.v of every cell it instantiates (the views.verilog models; their specify delays are not
used: iverilog runs without -gspecify, so every cell switches in zero time and the run checks the logic
only). A missing model, a compile or run error, a line of the simulation's output that is not understood, or a
missing end marker is a FAIL.

Stimulus (block/gen.py ports; one operation every 20 ns, nothing changes inside an operation's pulse):
  write of word w with data v: waddr = w and d = v with we low; we high for 5 ns; we low; 5 ns later the next
    operation (waddr stays stable while we is high, as the block's write timing assumes);
  read of word w: raddr = w with re low; re high; 5 ns later q is sampled; re low.
Sequence, fixed (seed SEED for the random part):
  1. every word written once with a value of its own (word number modulo 2^bits), then every word read;
  2. for every word w and every data value of VALUES (each bit takes both values 0 and 1): write w, then read
     every word (so a write that reaches another word, or a read that selects another, shows);
  3. RANDOM_OPS operations drawn with random.Random(SEED): a write (random word, random data) or a read.
Checks, at every read: q equals the behavioural model's word (a memory of words x bits, written by every
write; an x or z bit is a mismatch); at every read and every write, on the block's decoded select nets
(block/gen.py te_w<w>, ts_s<s>, gate_w<w>): during a read exactly the read word's te and (split bit-lines)
its segment's ts are 1, every gate 0; during a write exactly the written word's gate is 1, every te and ts 0;
between operations (we and re low) every select is 0; the tie outputs hi = 1, lo = 0.
The run fails unless every word was written with each bit at both values and read after each such write.

Run: python -m block.gatesim [--netlist PATH] [--out DIR]     (default out: build/block/gatesim)
"""
import argparse
import random
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from block import gen
from block import netlist as vnet
from block.library import BLOCK_BUILD, ROOT, load_spec

SEED = 20261218
RANDOM_OPS = 200
END = "LLSC_SIM_END"
TIMEOUT_S = 600
OUT = BLOCK_BUILD / "gatesim"


class Fail(Exception):
    pass


def values(bits):
    """Data values of phase 2: every value for up to 3 bits, else all 0, all 1 and both alternating patterns
    (each bit takes both values either way)."""
    if bits <= 3:
        return list(range(1 << bits))
    ones = (1 << bits) - 1
    alt = sum(1 << i for i in range(0, bits, 2))
    return [0, ones, alt, ones ^ alt]


def sequence(spec):
    """[('w', word, value) or ('r', word)] of the module text."""
    b = spec["block"]
    W, B = int(b["words"]), int(b["bits"])
    ops = [("w", w, w % (1 << B)) for w in range(W)] + [("r", w) for w in range(W)]
    for w in range(W):
        for v in values(B):
            ops.append(("w", w, v))
            ops += [("r", x) for x in range(W)]
    rng = random.Random(SEED)
    for _ in range(RANDOM_OPS):
        if rng.random() < 0.5:
            ops.append(("w", rng.randrange(W), rng.randrange(1 << B)))
        else:
            ops.append(("r", rng.randrange(W)))
    return ops


def select_nets(spec):
    W = int(spec["block"]["words"])
    S = gen.segments(spec) if gen.segments(spec) > 1 else 0
    return ([gen.te_net(w) for w in range(W)], [gen.ts_net(s) for s in range(S)], [gen.gate_net(w) for w in range(W)])


def testbench(spec, mod):
    b = spec["block"]
    B, A = int(b["bits"]), gen.address_bits(spec)
    clk = b["clock"]["port"]
    te, ts, ga = select_nets(spec)
    conns = ", ".join(f".{p}({p})" for p in mod.port_order)

    def sel(tag, i):
        parts = " ".join(["%b"] * (len(te) + len(ts) + len(ga)))
        nets = ", ".join(f"dut.{n}" for n in list(reversed(te)) + list(reversed(ts)) + list(reversed(ga)))
        return f'    $display("S {i} {tag} {parts} %b %b", {nets}, hi, lo);'

    L = ["`timescale 1ns / 1ps", "module llsc_gatesim_tb;",
         f"  reg {clk};", f"  reg [{B - 1}:0] d;", "  reg we, re;", f"  reg [{A - 1}:0] waddr, raddr;",
         f"  wire [{B - 1}:0] q;", "  wire hi, lo;",
         f"  {mod.name} dut ({conns});",
         "  initial begin",
         f"    {clk} = 0; d = 0; we = 0; re = 0; waddr = 0; raddr = 0;", "    #10;"]
    for i, op in enumerate(sequence(spec)):
        if op[0] == "w":
            _, w, v = op
            L += [f"    waddr = {A}'d{w}; d = {B}'d{v}; #5;", sel("idle", i), "    we = 1; #5;", sel("write", i),
                  "    we = 0; #5;", sel("idle", i), "    #5;"]
        else:
            _, w = op
            L += [f"    raddr = {A}'d{w}; #5;", sel("idle", i), "    re = 1; #5;",
                  f'    $display("R {i} {w} %b", q);', sel("read", i), "    re = 0; #5;", sel("idle", i), "    #5;"]
    L += [f'    $display("{END}");', "    $finish;", "  end", "endmodule"]
    return "\n".join(L) + "\n"


def expected_selects(spec, tag, op):
    """The select bits (te high word first, ts, gate) and hi, lo the check wants for one sample."""
    te, ts, ga = select_nets(spec)
    n = gen.segment_words(spec)
    want_te, want_ts, want_ga = [0] * len(te), [0] * len(ts), [0] * len(ga)
    if tag == "read":
        want_te[op[1]] = 1
        if ts:
            want_ts[op[1] // n] = 1
    elif tag == "write":
        want_ga[op[1]] = 1
    bits = list(reversed(want_te)) + list(reversed(want_ts)) + list(reversed(want_ga))
    return bits + [1, 0]


def check_output(spec, text):
    """Compares the simulation's lines with the behavioural model; returns the counts."""
    b = spec["block"]
    W, B = int(b["words"]), int(b["bits"])
    ops = sequence(spec)
    if END not in text:
        raise Fail("the simulation stopped before its end marker")
    body = text.split(END, 1)[0]
    mem = [None] * W
    probs = []
    n_read = n_sel = 0
    samples = {}
    te, ts, ga = select_nets(spec)
    n_bits = len(te) + len(ts) + len(ga) + 2
    for line in body.splitlines():
        line = line.strip()
        if not line:
            continue
        m = re.fullmatch(r"R (\d+) (\d+) ([01xz]+)", line)
        if m:
            samples.setdefault(int(m.group(1)), []).append(("R", int(m.group(2)), m.group(3)))
            continue
        m = re.fullmatch(r"S (\d+) (idle|read|write) ((?:[01xz] )*[01xz])", line)
        if m:
            samples.setdefault(int(m.group(1)), []).append(("S", m.group(2), m.group(3).split()))
            continue
        raise Fail(f"simulation output line not understood: {line[:80]!r}")
    covered = {(w, k, v): False for w in range(W) for k in range(B) for v in (0, 1)}
    pending = set()
    for i, op in enumerate(ops):
        got = samples.get(i, [])
        want_kinds = (["S", "S", "S"] if op[0] == "w" else ["S", "R", "S", "S"])
        if [g[0] for g in got] != want_kinds:
            probs.append(f"op {i} {op}: samples {[g[0] for g in got]}, expected {want_kinds}")
            continue
        for g in got:
            if g[0] == "S":
                n_sel += 1
                want = [str(x) for x in expected_selects(spec, g[1], op)]
                if len(g[2]) != n_bits or g[2] != want:
                    probs.append(f"op {i} {op} {g[1]}: selects (te, ts, gate high first; hi, lo) {' '.join(g[2])}, "
                                 f"expected {' '.join(want)}")
        if op[0] == "w":
            _, w, v = op
            mem[w] = v
            pending |= {(w, k, (v >> k) & 1) for k in range(B)}
        else:
            _, w = op
            r = next(g for g in got if g[0] == "R")
            n_read += 1
            if r[1] != w:
                probs.append(f"op {i}: read of word {r[1]}, expected {w}")
                continue
            want = None if mem[w] is None else format(mem[w], f"0{B}b")
            if want is not None and r[2] != want:
                probs.append(f"op {i}: read of word {w} gave q = {r[2]}, the model holds {want}")
            elif want is not None:
                for key in [p for p in pending if p[0] == w]:
                    covered[key] = True
                    pending.discard(key)
    extra = [k for k in samples if not 0 <= k < len(ops)]
    if extra:
        probs.append(f"samples of operations the sequence does not have: {extra[:4]}")
    if probs:
        raise Fail(f"{len(probs)} mismatches against the behavioural model, first: " + "; ".join(probs[:4]))
    miss = sorted(k for k, v in covered.items() if not v)
    if miss:
        raise Fail(f"not every word was written with each bit at both values and read back: {miss[:6]}")
    return {"operations": len(ops), "writes": sum(1 for o in ops if o[0] == "w"), "reads": n_read,
            "select_samples": n_sel}


def models(mod):
    out = []
    for cell in sorted({c for c, _, _ in mod.insts}):
        p = ROOT / "cells" / cell / f"{cell}.v"
        if not p.is_file() or p.stat().st_size == 0:
            raise Fail(f"cell Verilog model {p.relative_to(ROOT)} missing (python -m views.verilog {cell})")
        out.append(p)
    return out


def simulate(spec, netlist, out):
    try:
        mod = vnet.read(netlist)
    except vnet.NetlistError as e:
        raise Fail(f"netlist {netlist}: {e}")
    if mod.name != spec["block"]["name"]:
        raise Fail(f"netlist module {mod.name}, spec block.name {spec['block']['name']}")
    want_ports = [p[0] for p in gen.block_ports(spec)]
    if mod.port_order != want_ports:
        raise Fail(f"netlist ports {mod.port_order}, block/gen.py's {want_ports}")
    files = models(mod)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise Fail(f"{tool} not on PATH")
    if out.exists():
        shutil.rmtree(out)
    out.mkdir(parents=True)
    tb = out / "tb.v"
    tb.write_text(testbench(spec, mod))
    vvp = out / "sim.vvp"
    # implicit nets, port binding and range warnings on (not -Wall: its timescale warnings concern the netlist,
    # which has no `timescale by design); every line iverilog prints is a failure
    cmd = ["iverilog", "-g2005", "-Wimplicit", "-Wportbind", "-Wselect-range", "-o", str(vvp),
           "-s", "llsc_gatesim_tb", str(tb), str(netlist)] + [str(f) for f in files]
    try:
        r = subprocess.run(cmd, capture_output=True, text=True, timeout=TIMEOUT_S, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise Fail(f"iverilog timed out after {TIMEOUT_S} s")
    (out / "compile.log").write_text(" ".join(cmd) + "\n" + r.stdout + r.stderr)
    bad = [l for l in (r.stdout + r.stderr).splitlines() if l.strip()]
    if r.returncode != 0 or bad:
        raise Fail(f"iverilog exited {r.returncode}: {(bad or ['no message'])[0][:200]} (log {out / 'compile.log'})")
    try:
        r = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, timeout=TIMEOUT_S,
                           stdin=subprocess.DEVNULL, cwd=out)
    except subprocess.TimeoutExpired:
        raise Fail(f"vvp timed out after {TIMEOUT_S} s")
    text = r.stdout + r.stderr
    (out / "sim.log").write_text(text)
    if r.returncode != 0:
        raise Fail(f"vvp exited {r.returncode} (log {out / 'sim.log'})")
    # vvp's own closing line after $finish
    text = re.sub(r"^\S+:\d+: \$finish called at \d+ \(\S+\)\n?", "", text, flags=re.M)
    return check_output(spec, text), [f.relative_to(ROOT) for f in files]


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--netlist", type=Path, default=gen.NETLIST)
    ap.add_argument("--out", type=Path, default=OUT)
    a = ap.parse_args(argv)
    t0 = time.monotonic()
    try:
        spec = load_spec()
        n, files = simulate(spec, a.netlist, a.out)
    except (Fail, SystemExit) as e:
        msg = str(e)
        if isinstance(e, SystemExit) and isinstance(e.code, int):
            msg = f"exit {e.code}"
        print(f"FAIL block_gatesim: {msg.replace('FAIL: ', '')} ({time.monotonic() - t0:.1f} s)")
        return 1
    b = spec["block"]
    print(f"PASS block_gatesim: {a.netlist.name} ({b['words']} words x {b['bits']} bits) with the models "
          f"{', '.join(map(str, files))}: {n['operations']} operations ({n['writes']} writes, {n['reads']} reads "
          f"against the behavioural model, {n['select_samples']} samples of the decoded selects), every word "
          f"written with each bit at both values and read back; seed {SEED} ({time.monotonic() - t0:.1f} s)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
