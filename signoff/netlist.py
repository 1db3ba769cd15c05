"""Small SPICE/CDL reader for the sign-off gates: one subcircuit's ports and device cards.

Strict on purpose: a subcircuit without its .ends, a second definition of the same name, or a card
that is not understood is an error (GateError), never a silent skip.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from signoff.common import GateError


@dataclass
class Subckt:
    name: str
    ports: list[str]
    devices: list[dict] = field(default_factory=list)   # {name, nodes, model, params}
    header_line: int = 0                                 # index of the .subckt line in the joined lines
    other_cards: list[str] = field(default_factory=list)


def joined_lines(text: str) -> list[str]:
    """Join '+' continuation lines; drop full-line comments and blank lines."""
    out: list[str] = []
    for raw in text.splitlines():
        s = raw.rstrip()
        if not s.strip():
            continue
        if s.lstrip().startswith("*"):
            continue
        if s.lstrip().startswith("+"):
            if not out:
                raise GateError("netlist starts with a continuation line")
            out[-1] += " " + s.lstrip()[1:].strip()
            continue
        out.append(s.strip())
    return out


def _params(tokens: list[str]) -> tuple[list[str], dict[str, str]]:
    pos, kv = [], {}
    for t in tokens:
        if "=" in t:
            k, v = t.split("=", 1)
            kv[k.lower()] = v
        else:
            pos.append(t)
    return pos, kv


def parse_subckt(path: Path, cell: str) -> Subckt:
    if not path.is_file():
        raise GateError(f"netlist missing: {path}")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise GateError(f"netlist is empty: {path}")
    lines = joined_lines(text)
    found: Subckt | None = None
    inside = False
    for i, ln in enumerate(lines):
        tok = ln.split()
        head = tok[0].lower()
        if head == ".subckt":
            if len(tok) < 2:
                raise GateError(f"{path}: .subckt line without a name")
            if inside:
                raise GateError(f"{path}: nested .subckt inside {found.name if found else '?'}")
            if tok[1] == cell:
                if found is not None:
                    raise GateError(f"{path}: subcircuit {cell} defined twice")
                pos, kv = _params(tok[2:])
                if kv:
                    raise GateError(f"{path}: parameters on the .subckt line of {cell} are not supported")
                found = Subckt(cell, pos, header_line=i)
                inside = True
            else:
                inside = "other"
            continue
        if head == ".ends":
            if not inside:
                raise GateError(f"{path}: .ends without .subckt")
            inside = False
            continue
        if inside is True:
            c = head[0]
            if c in "xm":
                pos, kv = _params(tok[1:])
                if c == "m" and len(pos) != 5:
                    raise GateError(f"{path}: MOS card needs 4 nodes and a model: {ln!r}")
                if len(pos) < 2:
                    raise GateError(f"{path}: unparsed device card {ln!r}")
                found.devices.append({"name": tok[0], "nodes": pos[:-1], "model": pos[-1], "params": kv})
            elif c in "rcld":
                found.other_cards.append(ln)
            elif head.startswith("."):
                found.other_cards.append(ln)
            else:
                raise GateError(f"{path}: unparsed card in {cell}: {ln!r}")
    if inside:
        raise GateError(f"{path}: last subcircuit has no .ends (truncated netlist?)")
    if found is None:
        raise GateError(f"{path}: no .subckt {cell}")
    if len(set(found.ports)) != len(found.ports):
        raise GateError(f"{path}: repeated port in .subckt {cell}: {found.ports}")
    return found


SUBCKT_RE = re.compile(r"^(\s*\.subckt\s+)(\S+)((?:\s+\S+)*)\s*$", re.IGNORECASE)


def reorder_ports(path: Path, cell: str, order: list[str]) -> list[str]:
    """Rewrite the .subckt line of cell in place with the ports in `order` (same set required).
    The line must be a single line (no continuation). Returns the previous port order."""
    raw = path.read_text().splitlines(keepends=True)
    hits = [i for i, l in enumerate(raw) if (m := SUBCKT_RE.match(l.rstrip("\n"))) and m.group(2) == cell]
    if len(hits) != 1:
        raise GateError(f"{path}: expected one .subckt {cell} line, found {len(hits)}")
    i = hits[0]
    if i + 1 < len(raw) and raw[i + 1].lstrip().startswith("+"):
        raise GateError(f"{path}: .subckt {cell} continues on the next line; not reordered")
    m = SUBCKT_RE.match(raw[i].rstrip("\n"))
    old = m.group(3).split()
    if sorted(old) != sorted(order) or len(set(old)) != len(old):
        raise GateError(f"{path}: extracted ports {old} are not the spec's pins {order}")
    raw[i] = f"{m.group(1)}{cell} {' '.join(order)}\n"
    path.write_text("".join(raw))
    return old
