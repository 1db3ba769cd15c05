"""Writes the block's committed sources from spec/library.yaml `block`:
  block/src/llsc_blk.v   structural netlist (llsc cells), given to the flow as SYNTH_NETLIST_FILES
  block/constraint.sdc   timing constraints

The block (spec block.words x block.bits):
  - one latch per word and bit, instance lat_w<w>_b<b>: the weak latch llsc__dlxz_1, or the strong latch
    llsc__dlxz_4 in the words spec block.strong_words names (both kinds then share each bit-line);
  - write data d[b] drives the D pins of column b, gate[w] drives the GATE pins of word w,
    te[w] drives the TE (read enable) pins of word w;
  - the Z pins of the column-b latches drive a shared read bit-line (3-state drivers on one net, as in the
    macro); a llsc__buf_2 (rbuf_b<b>) drives output port q[b] from bit-line bl<b>;
  - with spec block.segment_words = n below block.words, each bit-line is split: the latches of words
    s*n .. s*n+n-1 drive the segment net bl<b>_s<s>, and a repeater rep_s<s>_b<b> (a latch of the repeater
    role, block/library.py: held transparent by GATE on the tie cell's HI, its D on the segment, its TE on
    the segment's read enable port ts[s]) drives the bit-line bl<b>; a read of word w needs te[w] and
    ts[w / n]. Without it (n = words) the latches drive bl<b> themselves;
  - one llsc__conb_1 (tie0) drives output ports hi and lo, so that the block uses the tie cell.
Why the bit-lines are split (figures from make block and python -m block.sta on 2026-12-17, global-route
parasitics, slow corner ss): the weak latch's Liberty max_capacitance there is about 8.0 fF (its transition
tables against the spec's 1.5 ns max transition: 7.97 fF with nfets of 0.225 um, 8.06 fF at 0.18 um). With the
four latches of a bit on one line, STA gave the line 8.61 fF as the placer left it (over the limit) and
5.20 fF with each bit's cells placed as one column (block/place_columns.tcl). STA counts no off-state
capacitance of the other drivers, because the latch's Liberty gives its Z pin none; an ngspice run of the
extracted weak latch (TE low, Z ramped from 0 to VDD in 2 ns) gave 1.16 fF at tt and 1.20 fF at ss per
disabled latch, so the four-latch line carries about 5.2 + 3 x 1.2 = 8.8 fF, over the limit. In segments of
two, STA gives 5.2 to 5.6 fF per segment and per bit-line, plus one other driver's 1.2 fF: about 6.4 to 6.8 fF,
under it. A word of strong latches on an unsplit line would not lift the limit: every driver of a shared net
sees the whole net, so the weak latches bind while they share it; a buffer cannot join segments (it is not a
3-state driver). The strong latch belongs on the long line, as the repeater (block/library.py
ROLES['repeater'], the weak latch until its views are in the library).
Clock: the port named by spec block.clock.port drives nothing inside the block. It is the SDC's
reference clock: input and output delays are stated against it, and the read path
te -> Z -> bl -> buffer -> q is timed against its period. The GATE lines are ports, not gated by it.

Run: python -m block.gen            (writes both files)
     python -m block.gen --check    (FAIL if the committed files differ from what the spec gives)
"""
import argparse
import sys

from block.library import ROLES, ROOT, load_spec, strong_words, word_latch

NETLIST = ROOT / "block" / "src" / "llsc_blk.v"
SDC = ROOT / "block" / "constraint.sdc"


def segment_words(spec):
    """Words per bit-line segment (spec block.segment_words; block.words when absent: one segment). It must
    divide the words and be at least 2 (a shared segment)."""
    b = spec["block"]
    W = int(b["words"])
    n = b.get("segment_words", W)
    if not isinstance(n, int) or isinstance(n, bool) or n < 2 or n > W or W % n:
        raise SystemExit(f"FAIL: spec block.segment_words {n!r}: expected a divisor of block.words {W}, at least 2")
    return n


def segments(spec):
    return int(spec["block"]["words"]) // segment_words(spec)


def block_ports(spec):
    b = spec["block"]
    W, B = int(b["words"]), int(b["bits"])
    clk = b["clock"]["port"]
    # (name, direction, width or None for scalar)
    seg = [("ts", "input", segments(spec))] if segments(spec) > 1 else []
    return [(clk, "input", None), ("d", "input", B), ("gate", "input", W), ("te", "input", W)] + seg + \
           [("q", "output", B), ("hi", "output", None), ("lo", "output", None)]


def latch_net(spec, w, k):
    """The net the latch of word w, bit k drives: its segment's net, or the bit-line itself."""
    return f"bl{k}_s{w // segment_words(spec)}" if segments(spec) > 1 else f"bl{k}"


def repeater_name(s, k):
    return f"rep_s{s}_b{k}"


def bitline_drivers(spec):
    """{shared net: [its 3-state driver instances]}: per bit the segment nets, then the bit-line."""
    b = spec["block"]
    W, B = int(b["words"]), int(b["bits"])
    out = {}
    for k in range(B):
        for w in range(W):
            out.setdefault(latch_net(spec, w, k), []).append(f"lat_w{w}_b{k}")
        if segments(spec) > 1:
            out[f"bl{k}"] = [repeater_name(s, k) for s in range(segments(spec))]
    return out


def bitline_nets(spec):
    return list(bitline_drivers(spec))


def latch_instances(spec):
    b = spec["block"]
    return [f"lat_w{w}_b{k}" for w in range(int(b["words"])) for k in range(int(b["bits"]))]


def repeater_instances(spec):
    if segments(spec) < 2:
        return []
    return [repeater_name(s, k) for s in range(segments(spec)) for k in range(int(spec["block"]["bits"]))]


def read_chain(spec, w, k):
    """The instances a read of word w, bit k passes, in order: the latch, its segment's repeater (when the
    bit-line is split), the read buffer."""
    rep = [repeater_name(w // segment_words(spec), k)] if segments(spec) > 1 else []
    return [f"lat_w{w}_b{k}"] + rep + [f"rbuf_b{k}"]


def column_instances(spec):
    """Per bit, the instances placed as one column by the flow (block/place_columns.tcl), bottom to top: the
    latches in word order with the repeater of segment s (when the bit-line is split) at position 2s + 1, then
    the bit's read buffer rbuf_b<bit>. Every repeater sits in a row of the same parity: the strong latch (21
    sites, 10.08 um) fits between the tap cells of a row (20 um apart) but not at every x, and rows of the two
    parities have their taps 10 um apart (a checkerboard), so repeaters in rows of one parity can share the
    column's x with the weak latches (place_columns.tcl checks each instance's own width in its own row)."""
    b = spec["block"]
    cols = []
    for k in range(int(b["bits"])):
        col = [f"lat_w{w}_b{k}" for w in range(int(b["words"]))]
        if segments(spec) > 1:
            for s in range(segments(spec)):
                col.insert(2 * s + 1, repeater_name(s, k))
        cols.append(col + [f"rbuf_b{k}"])
    return cols


def netlist_text(spec):
    b = spec["block"]
    name = b["name"]
    W, B = int(b["words"]), int(b["bits"])
    if W < 2 or B < 1:
        raise SystemExit(f"FAIL: spec block words={W} bits={B}: need at least 2 words (shared bit-line) and 1 bit")
    buf, tie = ROLES["buf"], ROLES["tie"]
    ports = block_ports(spec)
    strong = strong_words(spec)
    kinds = (f"{ROLES['latch']} latches" if not strong else
             f"{ROLES['latch']} latches and {ROLES['latch_strong']} in word{'s' if len(strong) > 1 else ''} "
             f"{', '.join(map(str, strong))}")
    n = segment_words(spec)
    share = ("one read bit-line" if segments(spec) < 2 else
             f"one read bit-line in segments of {n} words, each joined to it by a repeater {ROLES['repeater']}")
    L = [f"// {name}: {W} words x {B} bits of {kinds}; the latches of each bit share {share}.",
         "// Written by block/gen.py from spec/library.yaml (block); do not edit, regenerate.",
         f"module {name} ({', '.join(p[0] for p in ports)});"]
    for pn, d, w in ports:
        L.append(f"  {d} {'' if w is None else f'[{w - 1}:0] '}{pn};")
    L.append(f"  wire {', '.join(bitline_nets(spec))};")
    for w in range(W):
        for k in range(B):
            L.append(f"  {word_latch(spec, w)} lat_w{w}_b{k} (.D(d[{k}]), .GATE(gate[{w}]), .TE(te[{w}]), "
                     f".Z({latch_net(spec, w, k)}));")
    for s in range(segments(spec) if segments(spec) > 1 else 0):
        for k in range(B):
            L.append(f"  {ROLES['repeater']} {repeater_name(s, k)} (.D(bl{k}_s{s}), .GATE(hi), .TE(ts[{s}]), "
                     f".Z(bl{k}));")
    for k in range(B):
        L.append(f"  {buf} rbuf_b{k} (.A(bl{k}), .X(q[{k}]));")
    L.append(f"  {tie} tie0 (.HI(hi), .LO(lo));")
    L.append("endmodule")
    return "\n".join(L) + "\n"


def fmt(x):
    return repr(float(x))


def sdc_text(spec):
    b = spec["block"]
    clk = b["clock"]["port"]
    L = [f"# Constraints of {b['name']}, written by block/gen.py from spec/library.yaml (block); do not edit.",
         "# Units: ns and pF (the Liberty files' units).",
         f"# The clock port {clk} drives nothing in the block; it is the reference of the input and output delays.",
         f"create_clock -name {clk} -period {fmt(b['clock']['period_ns'])} [get_ports {clk}]",
         f"set_input_delay {fmt(b['input_delay_ns'])} -clock {clk} [all_inputs -no_clocks]",
         f"set_output_delay {fmt(b['output_delay_ns'])} -clock {clk} [all_outputs]",
         f"set_load {fmt(b['output_load_pf'])} [all_outputs]",
         f"set_input_transition {fmt(b['input_transition_ns'])} [all_inputs]",
         f"set_max_transition {fmt(b['max_transition_ns'])} [current_design]",
         f"set_max_capacitance {fmt(b['max_capacitance_pf'])} [current_design]",
         f"set_timing_derate -early {fmt(b['derates']['early'])}",
         f"set_timing_derate -late {fmt(b['derates']['late'])}"]
    return "\n".join(L) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--check", action="store_true", help="compare the committed files with the spec's")
    a = ap.parse_args(argv)
    spec = load_spec()
    want = {NETLIST: netlist_text(spec), SDC: sdc_text(spec)}
    if a.check:
        bad = []
        for p, t in want.items():
            if not p.is_file():
                bad.append(f"{p.relative_to(ROOT)} missing")
            elif p.read_text() != t:
                bad.append(f"{p.relative_to(ROOT)} differs from the spec's (run python -m block.gen)")
        if bad:
            print("FAIL: " + "; ".join(bad))
            return 1
        print("PASS: block/src/llsc_blk.v and block/constraint.sdc equal what spec/library.yaml gives")
        return 0
    for p, t in want.items():
        p.parent.mkdir(parents=True, exist_ok=True)
        p.write_text(t)
        print(f"wrote {p.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
