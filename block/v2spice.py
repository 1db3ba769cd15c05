"""Structural Verilog (block/netlist.py reader) to a SPICE LVS source: the cells' schematics (CDL or
SPICE .subckt files) followed by one .subckt of the block with an X card per instance.

Each instance's X card lists the nets in the order of its cell's .subckt line. Supply pins not named
in the Verilog (VPWR VPB -> the block's power net, VGND VNB -> the ground net, block/library.py) are
tied to the block's supply nets, which are also ports of the block's .subckt (after the signal ports).
A Verilog pin the cell's .subckt lacks, a cell without a .subckt, or a signal pin left unconnected
is an error.

Run: python -m block.v2spice NETLIST.v CELL.cdl [CELL.cdl ...] -o OUT.spice
"""
import argparse
import sys
from pathlib import Path

from block.library import GROUND_NET, POWER_NET, SUPPLY_PINS
from block.netlist import NetlistError, read


def read_subckts(paths):
    """{name: (ports, text)} from .subckt ... .ends blocks (SPICE continuation lines joined)."""
    out = {}
    for p in paths:
        p = Path(p)
        if not p.is_file():
            raise NetlistError(f"schematic {p}: no such file")
        raw = p.read_text().splitlines()
        lines = []
        for l in raw:
            if l.startswith("+") and lines:
                lines[-1] += " " + l[1:]
            else:
                lines.append(l)
        cur = None
        body = []
        for l in lines:
            t = l.split()
            if not t:
                continue
            if t[0].lower() == ".subckt":
                if cur:
                    raise NetlistError(f"{p}: .subckt {t[1]} inside .subckt {cur[0]}")
                ports = [x for x in t[2:] if "=" not in x]
                cur = (t[1], ports)
                body = [l]
            elif t[0].lower() == ".ends":
                if not cur:
                    raise NetlistError(f"{p}: .ends without .subckt")
                body.append(".ends")
                if cur[0] in out:
                    raise NetlistError(f"{p}: .subckt {cur[0]} defined twice")
                out[cur[0]] = (cur[1], "\n".join(body))
                cur = None
            elif cur:
                body.append(l)
        if cur:
            raise NetlistError(f"{p}: .subckt {cur[0]} has no .ends")
    return out


def convert(mod, subckts):
    used = []
    cards = []
    for cell, inst, pins in mod.insts:
        if cell not in subckts:
            raise NetlistError(f"instance {inst}: no .subckt for cell {cell} in the schematics")
        ports, _ = subckts[cell]
        extra = set(pins) - set(ports)
        if extra:
            raise NetlistError(f"instance {inst}: pins {sorted(extra)} are not ports of .subckt {cell}")
        nets = []
        for p in ports:
            if p in pins:
                nets.append(pins[p])
            elif p in SUPPLY_PINS:
                nets.append(POWER_NET if SUPPLY_PINS[p] == "power" else GROUND_NET)
            else:
                raise NetlistError(f"instance {inst}: pin {p} of {cell} is not connected")
        cards.append(f"X{inst} {' '.join(nets)} {cell}")
        if cell not in used:
            used.append(cell)
    top_ports = [b for b, _ in mod.port_bits()] + [POWER_NET, GROUND_NET]
    L = [f"* LVS source of {mod.name}: written by block/v2spice.py from the structural Verilog", ""]
    for c in used:
        L += [subckts[c][1], ""]
    L.append(f".subckt {mod.name} {' '.join(top_ports)}")
    L += cards
    L.append(".ends")
    return "\n".join(L) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("verilog")
    ap.add_argument("cdl", nargs="+")
    ap.add_argument("-o", "--out", required=True)
    a = ap.parse_args(argv)
    try:
        mod = read(a.verilog)
        text = convert(mod, read_subckts(a.cdl))
    except NetlistError as e:
        print(f"FAIL: {e}")
        return 1
    Path(a.out).parent.mkdir(parents=True, exist_ok=True)
    Path(a.out).write_text(text)
    print(f"PASS: wrote {a.out} ({len(mod.insts)} instances)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
