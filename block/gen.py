"""Writes the block's committed sources from spec/library.yaml `block`:
  block/src/llsc_blk.v   structural netlist (llsc cells), given to the flow as SYNTH_NETLIST_FILES
  block/constraint.sdc   timing constraints

The block (spec block.words x block.bits; words a power of 2, at least 4; A = log2(words) address bits):
  ports  clk, d[B], we, waddr[A], re, raddr[A], q[B], hi, lo;
  - one latch per word and bit, instance lat_w<w>_b<b>: the weak latch llsc__dlxz_1, or the strong latch
    llsc__dlxz_4 in the words spec block.strong_words names (both kinds then share each bit-line);
  - write data d[b] drives the D pins of column b; the decoded write enable gate_w<w> drives the GATE pins of
    word w, the decoded read enable te_w<w> the TE (read enable) pins of word w;
  - the Z pins of the column-b latches drive a shared read bit-line (3-state drivers on one net, as in the
    macro); a llsc__buf_2 (rbuf_b<b>) drives output port q[b] from bit-line bl<b>;
  - with spec block.segment_words = n below block.words, each bit-line is split: the latches of words
    s*n .. s*n+n-1 drive the segment net bl<b>_s<s>, and a repeater rep_s<s>_b<b> (a latch of the repeater
    role, block/library.py: held transparent by GATE on the tie cell's HI, its D on the segment, its TE on
    the decoded segment read enable ts_s<s>) drives the bit-line bl<b>; a read of word w needs te_w<w> and
    ts_s<w / n>. Without it (n = words) the latches drive bl<b> themselves;
  - one llsc__conb_1 (tie0) drives output ports hi and lo; its HI also ties the repeaters' GATE pins and the
    spare inputs of the decoder's NOR gates.
Decoder (select logic, built of the library's inverter and three gates; every select is the AND of its
  literals): a literal is an address bit or its complement for the word's (or segment's) code, then re or we;
  complements: <x>_n = INV(x) (llsc__inv_1, instance inv_<x>), made only where a tree needs one;
  with a literal list L (high address bit first, the enable last) split at len(L) // 2 into L1, L2:
    sel(L)  = INV(x) with x = nand(L)        (the select te_w<w>, ts_s<s> or gate_w<w> itself)
    nand(L) = NAND2(and(L1), and(L2)),   nand([x]) = x_n
    and(L)  = NOR2(nand(L1), nand(L2)),  and([x]) = x
  NOR2 is llsc__a22oi_1 with A2 and B2 on HI (Y = !(A1 | B1)) in the read word selects, and llsc__o21ai_1 with
  B1 on HI (Y = !(A1 | A2)) in the segment selects and the write enables; a NAND node is made once per select
  kind and literal list and shared, a NOR node drives one NAND input. For 4 words and segments of 2:
    te_w<w>   = INV(NAND2(s1_w, AOI22(A1 = !s0_w, A2 = HI, B1 = re_n, B2 = HI)))  = s1 & s0 & re;
    ts_s<s>   = INV(NAND2(s1_s, re))                                              = s1 & re;
    gate_w<w> = INV(NAND2(s1_w, OAI21(A1 = !s0_w, A2 = we_n, B1 = HI)))           = s1 & s0 & we
  (INV = llsc__inv_1; s_k the address bit or its complement as the code needs). Until 2026-12-18 the library
  had no inverter and INV was a NAND2 with both inputs tied.
  Why each select ends in an inverter and not in the NOR2 (the mapping NOR2(!s1, NAND2(s0, en))): each
  select drives two latch GATE or TE pins or two repeater TE pins, plus the wire, and the NOR2 cells' Liberty
  max_capacitance at ss (two pfets in series pull up) is below that load. A trial run of python -m block.run
  and python -m block.sta on 2026-12-18 04:09 UTC with the NOR2 mapping (the OAI21's committed Liberty; for
  the AOI22, whose views were not made yet, the NAND2's tables under its pin names) gave at ss, global-route
  parasitics, 15.3 to 17.4 fF on the OAI21 write enables and 19.0 to 19.7 fF on the OAI21 segment selects
  against the OAI21's max_capacitance of 10.34 fF, and 12.2 to 13.6 fF on the word selects; the NAND2's limit
  there was then 20.58 fF (the committed Liberty of the chosen sizes gives the NAND2 and the inverter 0.04 pF,
  the greatest load of the index, at every corner). The NOR2 outputs now drive one NAND2 input each.
  Every latch, repeater, buffer, tie and gate instance is kept as written (the flow sets dont_touch on every
  instance and signal net: block/pre_floorplan.tcl).
Write timing (what the decoder assumes): a write of word w is the pulse of we while waddr = w; waddr must be
  stable from before we rises until after we falls (by the decoder's delays), and d meets the latch's setup
  and hold against the falling edge of gate_w<w>, which follows the falling edge of we. With we low every write
  enable is held low whatever waddr does (each literal enters a tree once, and every gate on we's way to the
  select has we's side at its controlling value: we_n = 1 at a NOR2, a 0 at a NAND2), so waddr may change then. A change of waddr while we is high
  makes a glitch on a decoded GATE, and a glitch on a decoded GATE while we is high writes that word.
Read timing: q[b] gives word raddr's bit b a read delay (block/sta.py) after the last change of raddr or
  the rise of re, while re stays high; with re low no latch or repeater drives a bit-line (the lines float, no
  keeper) and q is not defined. A change of raddr while re is high can let two decoded selects overlap for the
  decoder's skew: two drivers then fight on a segment or bit-line for that time (q glitches; no latch is
  written by a read).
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
raddr / re -> decoder -> TE -> Z -> (segment -> repeater ->) bl -> buffer -> q is timed against its period. The
write enables are decoded from we and waddr, not gated by it.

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


def address_bits(spec):
    """A = log2(spec block.words): words must be a power of 2, at least 4 (the decoder's address width)."""
    W = spec["block"]["words"]
    if not isinstance(W, int) or isinstance(W, bool) or W < 4 or W & (W - 1):
        raise SystemExit(f"FAIL: spec block.words {W!r}: the decoder needs a power of 2, at least 4")
    return W.bit_length() - 1


def block_ports(spec):
    b = spec["block"]
    B = int(b["bits"])
    A = address_bits(spec)
    clk = b["clock"]["port"]
    # (name, direction, width or None for scalar)
    return [(clk, "input", None), ("d", "input", B), ("we", "input", None), ("waddr", "input", A),
            ("re", "input", None), ("raddr", "input", A),
            ("q", "output", B), ("hi", "output", None), ("lo", "output", None)]


# ------------------------------------------------------------------ decoder
# the NOR2 of each select kind: (cell role, {pin: first input, second input, or "hi"})
NOR_PINS = {"te": ("aoi22", {"A1": 0, "A2": "hi", "B1": 1, "B2": "hi"}),
            "ts": ("oai21", {"A1": 0, "A2": 1, "B1": "hi"}),
            "gate": ("oai21", {"A1": 0, "A2": 1, "B1": "hi"})}
NAND_PINS = {"A": 0, "B": 1}


def te_net(w):
    return f"te_w{w}"


def gate_net(w):
    return f"gate_w{w}"


def ts_net(s):
    return f"ts_s{s}"


def _short(port, i=None):
    """Short name of a decoder input: raddr[i] -> ra<i>, waddr[i] -> wa<i>, re, we."""
    return {"raddr": "ra", "waddr": "wa"}[port] + str(i) if i is not None else port


def select_literals(spec, kind, idx):
    """The literals whose AND is select `kind` ('te' word, 'ts' segment, 'gate' word) number idx: [(net, short
    name, positive)], high address bit first, the enable (re or we) last."""
    A = address_bits(spec)
    port, en = ("waddr", "we") if kind == "gate" else ("raddr", "re")
    low = 0
    if kind == "ts":
        low = segment_words(spec).bit_length() - 1
        idx <<= low
    lits = [(f"{port}[{i}]", _short(port, i), bool((idx >> i) & 1)) for i in range(A - 1, low - 1, -1)]
    return lits + [(en, en, True)]


class Decoder:
    """The select logic as instances (cell, name, {pin: net}) and wires, built by sel(L) / nand(L) / and(L) of
    the module text; NAND nodes and complements are made once and shared, a NOR node drives one NAND input."""

    def __init__(self, spec):
        self.spec = spec
        self.insts, self.wires = [], []
        self._nand, self._inv = {}, {}

    def _add(self, role, name, pins, out):
        self.insts.append((ROLES[role], name, {**pins, "Y": out}))
        self.wires.append(out)
        return out

    def complement(self, lit):
        net, short, pos = lit
        if not pos:
            return net
        if short not in self._inv:
            self._inv[short] = self._add("inv", f"inv_{short}", {"A": net}, f"{short}_n")
        return self._inv[short]

    def literal(self, lit):
        return lit[0] if lit[2] else self.complement((lit[0], lit[1], True))

    @staticmethod
    def _name(lits):
        return "_".join(s + ("" if p else "_n") for _, s, p in lits)

    def select(self, lits, kind, out):
        """sel(L) = INV(x) with x = nand(L): the select's own inverter drives its latches or repeaters."""
        x = self.nand(lits, kind)
        return self._add("inv", f"dec_{out}", {"A": x}, out)

    def nand(self, lits, kind):
        if len(lits) == 1:
            return self.complement(lits[0]) if lits[0][2] else lits[0][0]
        key = (kind, tuple(lits))
        if key not in self._nand:
            h = len(lits) // 2
            name = f"nand_{self._name(lits)}"
            a, b = self.and_(lits[:h], kind, name), self.and_(lits[h:], kind, name)
            self._nand[key] = self._add("nand2", f"dec_{name}", {"A": a, "B": b}, name)
        return self._nand[key]

    def and_(self, lits, kind, parent):
        if len(lits) == 1:
            return self.literal(lits[0])
        h = len(lits) // 2
        ins = (self.nand(lits[:h], kind), self.nand(lits[h:], kind))
        role, pins = NOR_PINS[kind]
        out = f"and_{self._name(lits)}_to_{parent}"
        return self._add(role, f"dec_{out}", {p: ("hi" if v == "hi" else ins[v]) for p, v in pins.items()}, out)


def decoder(spec):
    """(instances, wires) of the select logic: te_w<w> and gate_w<w> per word, ts_s<s> per segment (split bit-lines
    only)."""
    dec = Decoder(spec)
    W = int(spec["block"]["words"])
    for w in range(W):
        dec.select(select_literals(spec, "te", w), "te", te_net(w))
    if segments(spec) > 1:
        for s in range(segments(spec)):
            dec.select(select_literals(spec, "ts", s), "ts", ts_net(s))
    for w in range(W):
        dec.select(select_literals(spec, "gate", w), "gate", gate_net(w))
    return dec.insts, dec.wires


def decoder_instances(spec):
    return [i for _, i, _ in decoder(spec)[0]]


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
    if B < 1:
        raise SystemExit(f"FAIL: spec block bits={B}: need at least 1 bit")
    A = address_bits(spec)
    buf, tie = ROLES["buf"], ROLES["tie"]
    ports = block_ports(spec)
    strong = strong_words(spec)
    kinds = (f"{ROLES['latch']} latches" if not strong else
             f"{ROLES['latch']} latches and {ROLES['latch_strong']} in word{'s' if len(strong) > 1 else ''} "
             f"{', '.join(map(str, strong))}")
    n = segment_words(spec)
    share = ("one read bit-line" if segments(spec) < 2 else
             f"one read bit-line in segments of {n} words, each joined to it by a repeater {ROLES['repeater']}")
    dec_insts, dec_wires = decoder(spec)
    L = [f"// {name}: {W} words x {B} bits of {kinds}; the latches of each bit share {share}.",
         f"// Word and segment selects and write enables decoded from raddr[{A - 1}:0] / re and waddr[{A - 1}:0] / we "
         f"by {ROLES['inv']}, {ROLES['nand2']}, {ROLES['aoi22']} and {ROLES['oai21']} (block/gen.py).",
         "// Write: waddr stable while we is high; with we low no write enable rises; a glitch on a decoded GATE "
         "while we is high writes.",
         "// Read: q valid a read delay after raddr / re settle, while re is high; with re low the bit-lines float.",
         "// Written by block/gen.py from spec/library.yaml (block); do not edit, regenerate.",
         f"module {name} ({', '.join(p[0] for p in ports)});"]
    for pn, d, w in ports:
        L.append(f"  {d} {'' if w is None else f'[{w - 1}:0] '}{pn};")
    L.append(f"  wire {', '.join(bitline_nets(spec))};")
    L.append(f"  wire {', '.join(dec_wires)};")
    for cell, inst, pins in dec_insts:
        L.append(f"  {cell} {inst} ({', '.join(f'.{p}({n})' for p, n in pins.items())});")
    for w in range(W):
        for k in range(B):
            L.append(f"  {word_latch(spec, w)} lat_w{w}_b{k} (.D(d[{k}]), .GATE({gate_net(w)}), .TE({te_net(w)}), "
                     f".Z({latch_net(spec, w, k)}));")
    for s in range(segments(spec) if segments(spec) > 1 else 0):
        for k in range(B):
            L.append(f"  {ROLES['repeater']} {repeater_name(s, k)} (.D(bl{k}_s{s}), .GATE(hi), .TE({ts_net(s)}), "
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
