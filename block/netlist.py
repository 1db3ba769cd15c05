"""Reader of flat structural Verilog (one module, named port connections), as block/gen.py writes it.

Anything the reader does not understand is an error (NetlistError), never skipped."""
import re
from dataclasses import dataclass, field
from pathlib import Path


class NetlistError(Exception):
    pass


@dataclass
class Module:
    name: str
    port_order: list                      # port names as in the module header
    ports: dict                           # name -> (direction, width or None)
    wires: list = field(default_factory=list)
    insts: list = field(default_factory=list)   # (cell, inst, {pin: net})

    def port_bits(self):
        """Expanded port bits in declaration order, bit 0 first: [(bitname, direction)]."""
        out = []
        for p in self.port_order:
            d, w = self.ports[p]
            out += [(p, d)] if w is None else [(f"{p}[{i}]", d) for i in range(w)]
        return out


_ID = r"[A-Za-z_][A-Za-z0-9_$]*"
_NET = re.compile(rf"^({_ID})(\[(\d+)\])?$")


def _strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


def parse(text):
    body = _strip_comments(text)
    stmts = [s.strip() for s in body.split(";")]
    if stmts and stmts[-1] == "":
        stmts.pop()
    mod = None
    ended = False
    for s in stmts:
        s = " ".join(s.split())
        if not s:
            continue
        if ended:
            if s == "endmodule":
                raise NetlistError("more than one endmodule")
            raise NetlistError(f"text after endmodule: {s[:60]!r}")
        if mod is None:
            m = re.match(rf"^module ({_ID}) ?\(([^)]*)\)$", s)
            if not m:
                raise NetlistError(f"expected 'module name (ports)', got {s[:60]!r}")
            order = [p.strip() for p in m.group(2).split(",") if p.strip()]
            for p in order:
                if not re.fullmatch(_ID, p):
                    raise NetlistError(f"bad port name {p!r}")
            mod = Module(m.group(1), order, {})
            continue
        if s.startswith("endmodule"):
            rest = s[len("endmodule"):].strip()
            if rest:
                # 'endmodule' followed by text without ';'
                raise NetlistError(f"text after endmodule: {rest[:60]!r}")
            ended = True
            continue
        m = re.match(r"^(input|output|inout|wire) (\[(\d+):(\d+)\] )?(.+)$", s)
        if m:
            kind = m.group(1)
            width = None
            if m.group(2):
                hi, lo = int(m.group(3)), int(m.group(4))
                if lo != 0 or hi < 0:
                    raise NetlistError(f"only [N:0] ranges are read: {s!r}")
                width = hi + 1
            names = [n.strip() for n in m.group(5).split(",")]
            for n in names:
                if not re.fullmatch(_ID, n):
                    raise NetlistError(f"bad name {n!r} in {s!r}")
                if kind == "wire":
                    if width is not None:
                        raise NetlistError(f"bus wires are not read: {s!r}")
                    mod.wires.append(n)
                else:
                    if n not in mod.port_order:
                        raise NetlistError(f"{kind} {n} is not in the module header")
                    if n in mod.ports:
                        raise NetlistError(f"port {n} declared twice")
                    mod.ports[n] = (kind, width)
            continue
        m = re.match(rf"^({_ID}) ({_ID}) ?\((.*)\)$", s)
        if m:
            cell, inst, conns = m.group(1), m.group(2), m.group(3)
            pins = {}
            for c in [c.strip() for c in conns.split(",")]:
                cm = re.fullmatch(rf"\.({_ID}) ?\(([^()]*)\)", c)
                if not cm:
                    raise NetlistError(f"instance {inst}: bad connection {c!r} (named connections only)")
                pin, net = cm.group(1), cm.group(2).strip()
                if pin in pins:
                    raise NetlistError(f"instance {inst}: pin {pin} connected twice")
                if net == "":
                    continue   # .P() = unconnected
                if not _NET.match(net):
                    raise NetlistError(f"instance {inst}: pin {pin}: net {net!r} is not a name or a bit select")
                pins[pin] = net
            if any(i[1] == inst for i in mod.insts):
                raise NetlistError(f"instance {inst} twice")
            mod.insts.append((cell, inst, pins))
            continue
        raise NetlistError(f"statement not understood: {s[:80]!r}")
    if mod is None:
        raise NetlistError("no module")
    if not ended:
        raise NetlistError("no endmodule (truncated netlist?)")
    missing = [p for p in mod.port_order if p not in mod.ports]
    if missing:
        raise NetlistError(f"ports without direction: {missing}")
    # every net must be declared
    known = set(mod.wires)
    for p, (d, w) in mod.ports.items():
        known.add(p)
    for cell, inst, pins in mod.insts:
        for pin, net in pins.items():
            nm = _NET.match(net)
            base, idx = nm.group(1), nm.group(3)
            if base not in known:
                raise NetlistError(f"instance {inst}: net {base} is not declared")
            if base in mod.ports:
                w = mod.ports[base][1]
                if (w is None) != (idx is None) or (idx is not None and int(idx) >= w):
                    raise NetlistError(f"instance {inst}: {net} does not fit port {base}")
    return mod


def read(path):
    p = Path(path)
    if not p.is_file():
        raise NetlistError(f"{p}: no such file")
    return parse(p.read_text())

