"""Each pin's role (the LEF DIRECTION and USE it must have) as three delivered views of the cell say it, read
here without the LEF writer (views/lef.py) or its pin tables: the LEF gate (views/lef_gate.py, point 2) holds
every LEF pin's DIRECTION and USE against each of them, so that a fault in the writer's own direction or use
function, which the regenerated LEF repeats, still fails.

Roles are (DIRECTION, USE) pairs as LEF writes them: ("INPUT", "SIGNAL"), ("OUTPUT", "SIGNAL"),
("OUTPUT TRISTATE", "SIGNAL"), ("INOUT", "POWER"), ("INOUT", "GROUND"). A supply pin is INOUT in the LEF (the
kit's sky130_fd_sc_hd LEF does the same); its USE is what the view says the supply is.

1. The Verilog model cells/<cell>/<cell>.v (views/verilog.py writes it from the Liberty): a port declared
   `input` is INPUT; `output` is OUTPUT, or OUTPUT TRISTATE when a bufif0/bufif1/notif0/notif1 primitive drives
   it; a supply port (declared `input` under `ifdef USE_POWER_PINS`) is INOUT with USE GROUND when the
   `else` branch makes it `supply0`, POWER when `supply1`. The module's ports in both branches must be the
   same set as the declarations; any declaration of another form, a port declared twice, or a supply port
   without its supply net fails.
2. The Liberty files cells/<cell>/<cell>__<corner>.lib, each corner of the spec's corners.liberty_corners, read
   by views.liberty: a `pin` group with `direction : input` is INPUT; `direction : output` is OUTPUT, or
   OUTPUT TRISTATE when the pin has a `three_state` attribute; a `pg_pin` of pg_type primary_power or nwell is
   (INOUT, POWER), primary_ground or pwell (INOUT, GROUND). Any other direction or pg_type fails. A cell whose
   model has a signal pin must have every corner's file; a cell with supply pins only (tap, fill) has none,
   and any it has is read too.
3. The CDL schematic cells/<cell>/<cell>.cdl (written as source, not derived from the layout; read by
   signoff.netlist): every device card must be a MOS of the spec's devices.nfet or devices.pfet with four
   nodes (drain, gate, source, bulk). A pin that reaches only gate terminals is an input; a pin that reaches a
   drain or source, and either a gate or both kinds of device, is an output (INPUT fails it; OUTPUT and
   OUTPUT TRISTATE both pass: the schematic alone does not tell a 3-state output, the other two views do);
   a pin that reaches only drains, sources and bulks of pfets is a POWER supply, of nfets a GROUND supply.
   A signal pin (by the LEF) that reaches no device fails (nothing to tell its direction); a supply pin that
   reaches no device (the tap's and fillers', which hold none) is told by the other two views alone. A cell
   with a pass-transistor input or a pull-up-only output would be read wrongly by these rules and so fail:
   the library has neither.
Every reader raises ViewError when its file is missing or a line is not understood: never a silent skip.
"""
from __future__ import annotations

import re
from pathlib import Path

from signoff.common import GateError
from signoff.netlist import parse_subckt
from views import liberty as LB
from views.common import ViewError, cell_dir, liberty_corners, verilog_path

INPUT, OUTPUT, TRISTATE, INOUT = "INPUT", "OUTPUT", "OUTPUT TRISTATE", "INOUT"
SIGNAL, POWER, GROUND = "SIGNAL", "POWER", "GROUND"
PG_USE = {"primary_power": POWER, "nwell": POWER, "primary_ground": GROUND, "pwell": GROUND}

_DECL = re.compile(r"^\s*(input|output|inout|supply0|supply1)\s+([A-Za-z_][A-Za-z0-9_]*)\s*;\s*$")
_OTHER_DECL = re.compile(r"^\s*(input|output|inout|supply0|supply1)\b")
_THREE_STATE_PRIM = r"\b(?:bufif0|bufif1|notif0|notif1)\s*(?:[A-Za-z_][A-Za-z0-9_]*\s*)?\(\s*{}\s*,"


def cdl_path(root: Path, cell: str) -> Path:
    return cell_dir(root, cell) / f"{cell}.cdl"


def _strip_comments(text: str) -> str:
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    return re.sub(r"//[^\n]*", "", text)


def from_verilog(path: Path, cell: str) -> dict[str, tuple[str, str]]:
    """{pin: (DIRECTION, USE)} as the cell's Verilog model declares it (rule 1 of the module text)."""
    path = Path(path)
    if not path.is_file():
        raise ViewError(f"Verilog model missing: {path}")
    text = _strip_comments(path.read_text(errors="replace"))
    m = re.search(r"\bmodule\s+" + re.escape(cell) + r"\s*\((.*?)\)\s*;(.*?)\bendmodule\b", text, re.S)
    if not m:
        raise ViewError(f"{path}: no module {cell} ( ... ); ... endmodule")
    header, body = m.group(1), m.group(2)
    header = re.sub(r"`(?:else|endif)\b", " ", re.sub(r"`(?:ifdef|ifndef)\s+\w+", " ", header))
    header_ports = [t for t in re.split(r"[\s,]+", header) if t]
    bad = [t for t in header_ports if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", t)]
    if bad:
        raise ViewError(f"{path}: port list of {cell} holds {bad}")
    if len(set(header_ports)) != len(header_ports):
        raise ViewError(f"{path}: a port is named twice in the port list of {cell}")
    # the declarations, with the `ifdef USE_POWER_PINS / `else branch each line is in
    decl: dict[str, str] = {}
    supply: dict[str, str] = {}
    branch = None
    for ln in body.splitlines():
        s = ln.strip()
        if s.startswith("`ifdef"):
            if s.split()[1:] != ["USE_POWER_PINS"]:
                raise ViewError(f"{path}: unexpected {s!r} in {cell}")
            branch = "power_pins"
            continue
        if s == "`else":
            if branch != "power_pins":
                raise ViewError(f"{path}: `else outside `ifdef USE_POWER_PINS in {cell}")
            branch = "no_power_pins"
            continue
        if s == "`endif":
            branch = None
            continue
        d = _DECL.match(ln)
        if d:
            kind, name = d.groups()
            if name not in header_ports:
                if kind in ("supply0", "supply1") and branch == "no_power_pins":
                    pass                # a supply net of a port that is in the other branch's port list
                else:
                    raise ViewError(f"{path}: {kind} {name} is not a port of {cell}")
            if kind in ("supply0", "supply1"):
                if branch != "no_power_pins":
                    raise ViewError(f"{path}: {kind} {name} outside the `else of `ifdef USE_POWER_PINS")
                if name in supply:
                    raise ViewError(f"{path}: {name} made a supply twice")
                supply[name] = kind
            else:
                if name in decl:
                    raise ViewError(f"{path}: {name} declared twice")
                decl[name] = (kind, branch)
        elif _OTHER_DECL.match(ln):
            raise ViewError(f"{path}: declaration not understood: {s!r}")
    missing = [p for p in header_ports if p not in decl]
    if missing:
        raise ViewError(f"{path}: ports of {cell} without a declaration: {' '.join(missing)}")
    roles: dict[str, tuple[str, str]] = {}
    for name, (kind, branch) in decl.items():
        if branch == "power_pins":
            if kind != "input" or name not in supply:
                raise ViewError(f"{path}: supply port {name} must be an input under `ifdef USE_POWER_PINS "
                                "and a supply0/supply1 net in its `else")
            roles[name] = (INOUT, GROUND if supply[name] == "supply0" else POWER)
        elif kind == "input":
            roles[name] = (INPUT, SIGNAL)
        elif kind == "output":
            ts = re.search(_THREE_STATE_PRIM.format(re.escape(name)), body)
            roles[name] = (TRISTATE if ts else OUTPUT, SIGNAL)
        else:
            raise ViewError(f"{path}: port {name} is an {kind}; the library's signal pins are inputs or outputs")
    extra = sorted(set(supply) - set(roles))
    if extra:
        raise ViewError(f"{path}: supply nets that are no port of {cell}: {' '.join(extra)}")
    return roles


def from_liberty(path: Path, cell: str) -> dict[str, tuple[str, str]]:
    """{pin: (DIRECTION, USE)} as one Liberty file says it (rule 2 of the module text)."""
    path = Path(path)
    if not path.is_file():
        raise ViewError(f"Liberty file missing: {path}")
    try:
        return _liberty_roles(LB.read(path), path, cell)
    except LB.LibertyError as e:
        raise ViewError(f"{path}: {e}")


def _liberty_roles(lib: LB.Group, path: Path, cell: str) -> dict[str, tuple[str, str]]:
    cells = [g for g in lib.groups("cell") if g.name == cell]
    if len(cells) != 1:
        raise ViewError(f"{path} holds {len(cells)} cell groups named {cell}, expected 1")
    cg = cells[0]
    roles: dict[str, tuple[str, str]] = {}
    for pg in cg.groups("pg_pin"):
        t = str(pg.get("pg_type"))
        if t not in PG_USE:
            raise ViewError(f"{path}: pg_pin {pg.name} of pg_type {t!r}")
        roles[pg.name] = (INOUT, PG_USE[t])
    for p in cg.groups("pin"):
        if p.name in roles:
            raise ViewError(f"{path}: {p.name} is both a pg_pin and a pin")
        d = str(p.get("direction"))
        if d == "input":
            roles[p.name] = (INPUT, SIGNAL)
        elif d == "output":
            roles[p.name] = (TRISTATE if p.get("three_state") is not None else OUTPUT, SIGNAL)
        else:
            raise ViewError(f"{path}: pin {p.name} has direction {d!r}")
    return roles


def from_cdl(path: Path, cell: str, spec: dict) -> dict[str, str | None]:
    """{pin: 'input' | 'output' | 'power' | 'ground' | None (reaches no device)} by the schematic's device
    terminals (rule 3 of the module text)."""
    try:
        sub = parse_subckt(Path(path), cell)
    except GateError as e:
        raise ViewError(str(e))
    kinds = {spec["devices"]["nfet"]: "n", spec["devices"]["pfet"]: "p"}
    reach: dict[str, list[tuple[str, str]]] = {p: [] for p in sub.ports}
    for d in sub.devices:
        if d["model"] not in kinds or len(d["nodes"]) != 4:
            raise ViewError(f"{path}: device {d['name']} ({d['model']}, {len(d['nodes'])} nodes) is not a "
                            "four-terminal MOS of the spec's devices")
        for term, node in zip("dgsb", d["nodes"]):
            if node in reach:
                reach[node].append((kinds[d["model"]], term))
    out: dict[str, str | None] = {}
    for p, terms in reach.items():
        if not terms:
            out[p] = None
            continue
        gate = any(t == "g" for _, t in terms)
        sd = any(t in "ds" for _, t in terms)
        types = {k for k, _ in terms}
        if gate and not sd and not any(t == "b" for _, t in terms):
            out[p] = "input"
        elif sd and (gate or types == {"n", "p"}) and not any(t == "b" for _, t in terms):
            out[p] = "output"
        elif not gate and types == {"p"}:
            out[p] = "power"
        elif not gate and types == {"n"}:
            out[p] = "ground"
        else:
            raise ViewError(f"{path}: pin {p} of {cell} reaches {sorted(set(terms))}: no rule tells its role")
    return out


CDL_FITS = {"input": {(INPUT, SIGNAL)}, "output": {(OUTPUT, SIGNAL), (TRISTATE, SIGNAL)},
            "power": {(INOUT, POWER)}, "ground": {(INOUT, GROUND)}}


def check(cell: str, spec: dict, root: Path, lef_pins: dict[str, tuple[str, str]]) -> list[str]:
    """Failures of the LEF's {pin: (DIRECTION, USE)} against the three views (empty list = every pin agrees
    with every view). ViewError when a view is missing or does not read."""
    fails: list[str] = []

    def shown(r):
        return f"DIRECTION {r[0]} USE {r[1]}"

    def against(source: str, roles: dict):
        for p in sorted(set(roles) - set(lef_pins)):
            fails.append(f"pin {p}: in {source}, not in the LEF")
        for p, r in lef_pins.items():
            if p not in roles:
                fails.append(f"pin {p}: {shown(r)} in the LEF, but {source} has no pin {p}")
            elif roles[p] != r:
                fails.append(f"pin {p}: {shown(r)} in the LEF, but {source} says {shown(roles[p])}")

    vpath = verilog_path(root, cell)
    vroles = from_verilog(vpath, cell)
    against(f"the Verilog model {vpath.name}", vroles)
    has_signal = any(u == SIGNAL for _, u in vroles.values())
    for corner in liberty_corners(spec):
        lpath = cell_dir(root, cell) / f"{cell}__{corner}.lib"
        if not lpath.is_file() and not has_signal:
            continue                    # supply pins only (tap, fill): no Liberty
        against(f"the Liberty {lpath.name}", from_liberty(lpath, cell))
    cpath = cdl_path(root, cell)
    croles = from_cdl(cpath, cell, spec)
    for p in sorted(set(croles) - set(lef_pins)):
        fails.append(f"pin {p}: in the schematic {cpath.name}, not in the LEF")
    for p, r in lef_pins.items():
        if p not in croles:
            fails.append(f"pin {p}: {shown(r)} in the LEF, but the schematic {cpath.name} has no pin {p}")
        elif croles[p] is None:
            if r[1] == SIGNAL:
                fails.append(f"pin {p}: {shown(r)} in the LEF, but the schematic {cpath.name} connects it to "
                             "no device (its direction cannot be told)")
        elif r not in CDL_FITS[croles[p]]:
            fails.append(f"pin {p}: {shown(r)} in the LEF, but in the schematic {cpath.name} it is "
                         f"{'an' if croles[p][0] in 'aeiou' else 'a'} {croles[p]} "
                         f"({' or '.join(shown(x) for x in sorted(CDL_FITS[croles[p]]))})")
    return fails
