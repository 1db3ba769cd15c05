"""Per-cell Verilog: a behavioural model with a specify block whose numbers come from the cell's Liberty.

Model (from the Liberty of the typical corner, spec corners role 'typical'):
- ports in the spec's pin order; the supply pins (VGND VNB VPB VPWR) are ports only under
  `ifdef USE_POWER_PINS` (as the sky130A cell Verilog does); otherwise they are supply0/supply1 nets;
- a `latch ("IQ", "IQN")` group becomes `always @(*) if (<enable>) IQ = <data_in>;`;
- each output is `buf` (or `bufif1` when the pin has a three_state expression, enabled while that
  expression is false) of its Liberty function, translated to Verilog operators;
- cells with no signal pins (tap, fill) get a module with only the supply ports, and need no Liberty.

Specify numbers: each delay or constraint is one table entry, copied as written in the Liberty, at the
"delay point": the spec key views.verilog_delay_point {input_slew_ns, load_pf} if present, else the middle
entries of spec characterisation.input_slews_ns and loads_pf (0.2 ns and 0.01 pF today). A table whose
indices lack the point is an error (nothing is interpolated). Constraint tables use the point's slew for
both the related and the constrained pin.
- combinational arc A->X:   (A +=> X) = (cell_rise, cell_fall)      (+=> / -=> / => by timing_sense)
- rising_edge / falling_edge arc C->X: (posedge C => (X +: <data_in>)) = (cell_rise, cell_fall)
- three_state_enable and three_state_disable arcs E->X, as one six-delay path
  (E => X) = (t01, t10, t0z, tz1, t1z, tz0) with tz1 = enable cell_rise, tz0 = enable cell_fall,
  t0z = disable cell_rise, t1z = disable cell_fall (the Liberty meaning of rise and fall on these arcs), and
  t01 = enable cell_rise, t10 = enable cell_fall (an enable pin alone never switches X between 0 and 1).
- setup_<edge> and hold_<edge> of pin D against C: $setuphold (<edge> C, posedge D, setup rise_constraint,
  hold rise_constraint) and the same with negedge D and the fall_constraint tables.
- min_pulse_width: $width (posedge C, rise_constraint) and $width (negedge C, fall_constraint).
More than one arc of one kind between two pins (e.g. arcs split by `when`) is an error here.

Usage: python -m views.verilog [CELL...]     (default: every spec cell) writes cells/<cell>/<cell>.v
"""
from __future__ import annotations

import argparse
import re
from pathlib import Path

from signoff.common import cell_loads_pf
from views import liberty as LB
from views.common import (ROOT, SUPPLY_USE, ViewError, cell_spec, exit_with, lib_path, load_spec,
                          run_verdict, typical_corner, verilog_path)

SLEW_VARS = ("input_net_transition", "input_transition_time", "related_pin_transition",
             "constrained_pin_transition")
LOAD_VARS = ("total_output_net_capacitance",)
SUPPLY_KIND = {"VPWR": "supply1", "VPB": "supply1", "VGND": "supply0", "VNB": "supply0"}


# --------------------------------------------------------------------------------- Liberty expressions
_EXPR_TOK = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_\[\]]*)|([01])|([!'&*|+^()]))")


def liberty_expr_to_verilog(expr: str, names: set) -> str:
    """Translate a Liberty boolean expression (! ' & * | + ^, juxtaposition = AND, 0, 1) into a fully
    parenthesised Verilog expression. Every identifier must be in names."""
    toks = []
    pos = 0
    s = expr.strip()
    while pos < len(s):
        m = _EXPR_TOK.match(s, pos)
        if not m or m.end() == pos:
            raise ViewError(f"cannot read Liberty expression {expr!r} at {s[pos:]!r}")
        pos = m.end()
        if m.group(1):
            if m.group(1) not in names:
                raise ViewError(f"Liberty expression {expr!r} names {m.group(1)!r}, not a pin or state")
            toks.append(("id", m.group(1)))
        elif m.group(2):
            toks.append(("const", m.group(2)))
        else:
            toks.append((m.group(3), m.group(3)))
        s_rest = s[pos:]
        if not s_rest.strip():
            break
    i = 0

    def peek():
        return toks[i][0] if i < len(toks) else None

    def take():
        nonlocal i
        i += 1
        return toks[i - 1]

    def atom():
        k = peek()
        if k == "(":
            take()
            e = or_()
            if peek() != ")":
                raise ViewError(f"unbalanced parentheses in {expr!r}")
            take()
            v = f"({e})"
        elif k == "id":
            v = take()[1]
        elif k == "const":
            v = "1'b" + take()[1]
        else:
            raise ViewError(f"unexpected {k!r} in Liberty expression {expr!r}")
        while peek() == "'":
            take()
            v = f"(~{v})"
        return v

    def unary():
        if peek() == "!":
            take()
            return f"(~{unary()})"
        return atom()

    def xor_():
        v = unary()
        while peek() == "^":
            take()
            v = f"({v} ^ {unary()})"
        return v

    def and_():
        v = xor_()
        while peek() in ("&", "*", "id", "const", "(", "!"):
            if peek() in ("&", "*"):
                take()
            v = f"({v} & {xor_()})"
        return v

    def or_():
        v = and_()
        while peek() in ("|", "+"):
            take()
            v = f"({v} | {and_()})"
        return v

    if not toks:
        raise ViewError(f"empty Liberty expression {expr!r}")
    out = or_()
    if i != len(toks):
        raise ViewError(f"cannot read Liberty expression {expr!r}")
    return out


# --------------------------------------------------------------------------------- table look-up
def delay_point(spec: dict, cell: str | None = None) -> tuple[float, float, str]:
    """(slew ns, load pF, how it was chosen). The middle load comes from the cell's own load index (spec
    characterisation.cell_loads_pf) when the spec gives one."""
    v = (spec.get("views") or {}).get("verilog_delay_point")
    if v:
        return float(v["input_slew_ns"]), float(v["load_pf"]), "spec views.verilog_delay_point"
    ch = spec.get("characterisation") or {}
    slews = ch.get("input_slews_ns")
    loads = cell_loads_pf(spec, cell, ViewError) if cell and ch.get("loads_pf") else ch.get("loads_pf")
    if not slews or not loads:
        raise ViewError("spec characterisation.input_slews_ns / loads_pf missing")
    return (float(slews[len(slews) // 2]), float(loads[len(loads) // 2]),
            "middle entries of spec characterisation.input_slews_ns and loads_pf")


def _find(idx: list, x: float, what: str) -> int:
    hits = [k for k, v in enumerate(idx) if abs(v - x) <= 1e-9 * max(1.0, abs(x))]
    if len(hits) != 1:
        raise ViewError(f"{what}: index {idx} does not hold the delay point {x:g}")
    return hits[0]


def table_value(tbl: LB.Group, templates: dict, slew: float, load: float) -> str:
    """Text of the table entry at the delay point (exactly as written in the Liberty)."""
    what = f"Liberty line {tbl.line} {tbl.type}"
    t = LB.read_table(tbl, templates)
    va = tbl.attr("values")
    rows = [[p.strip() for p in v.text.split(",")] for v in va.values]
    if t["shape"] == ():
        return rows[0][0]
    tmpl = templates.get(tbl.name)
    if tmpl is None:
        raise ViewError(f"{what}: template {tbl.name!r} not found")
    pos = []
    for k, key in ((1, "index_1"), (2, "index_2")):
        if key not in t:
            continue
        var = tmpl.get(f"variable_{k}")
        if var in SLEW_VARS:
            pos.append(_find(t[key], slew, f"{what} {key} ({var})"))
        elif var in LOAD_VARS:
            pos.append(_find(t[key], load, f"{what} {key} ({var})"))
        else:
            raise ViewError(f"{what}: template variable_{k} {var!r} is not a slew or a load")
    if len(pos) == 1:
        return rows[0][pos[0]]
    return rows[pos[0]][pos[1]]


def _check_units(lib: LB.Group):
    if lib.get("time_unit") != "1ns":
        raise ViewError(f"Liberty time_unit is {lib.get('time_unit')!r}; the Verilog writer takes \"1ns\"")
    cap = lib.attr("capacitive_load_unit")
    if cap is None or len(cap.values) != 2 or float(cap.values[0].text) != 1.0 or \
            cap.values[1].text.lower() != "pf":
        raise ViewError("Liberty capacitive_load_unit must be (1, pf)")


# --------------------------------------------------------------------------------- the module
def _ports(cs: dict) -> str:
    pins = [str(p) for p in cs["pins"]]
    sup_idx = [k for k, p in enumerate(pins) if p in SUPPLY_USE]
    if sup_idx and sup_idx != list(range(sup_idx[0], sup_idx[-1] + 1)):
        raise ViewError("supply pins are not consecutive in the spec pin order")
    pre = pins[:sup_idx[0]] if sup_idx else pins
    sup = [pins[k] for k in sup_idx]
    post = pins[sup_idx[-1] + 1:] if sup_idx else []
    lines = []
    if pre:
        lines.append("    " + ", ".join(pre) + ("," if post else ""))
    if sup:
        s = ", ".join(sup)
        if post:
            s += ","
        elif pre:
            s = ", " + s
        lines += ["`ifdef USE_POWER_PINS", "    " + s, "`endif"]
    if post:
        lines.append("    " + ", ".join(post))
    return "\n".join(lines)


def module_text(cell: str, spec: dict, lib: LB.Group | None, corner: str) -> str:
    cs = cell_spec(spec, cell)
    ins, outs = [str(p) for p in cs["inputs"]], [str(p) for p in cs["outputs"]]
    sups = [str(p) for p in cs["pins"] if p in SUPPLY_USE]
    slew, load, how = delay_point(spec, cell)
    head = [f"// {cell}: behavioural model with specify delays, written by views/verilog.py."]
    if lib is not None:
        head.append(f"// Specify numbers: the {corner} Liberty's table entries at input slew {slew:g} ns and "
                    f"load {load:g} pF ({how}).")
    else:
        head.append("// No logic: supply ports only.")
    out = head + ["`timescale 1ns / 1ps", "`celldefine", f"module {cell} (", _ports(cs), ");"]
    out += [f"    input {p};" for p in ins] + [f"    output {p};" for p in outs]
    if sups:
        out.append("`ifdef USE_POWER_PINS")
        out += [f"    input {p};" for p in sups]
        out.append("`else")
        out += [f"    {SUPPLY_KIND[p]} {p};" for p in sups]
        out.append("`endif")
    if lib is None:
        if ins or outs:
            raise ViewError(f"{cell} has signal pins but no Liberty")
        return "\n".join(out + ["endmodule", "`endcelldefine", ""])

    _check_units(lib)
    cg = lib.group("cell", cell)
    tmpls = LB.templates(lib)
    lib_pins = {g.name: g for g in cg.groups("pin")}
    if sorted(lib_pins) != sorted(ins + outs):
        raise ViewError(f"Liberty pins {sorted(lib_pins)} differ from the spec's signal pins "
                        f"{sorted(ins + outs)}")
    for p in ins:
        if lib_pins[p].get("direction") != "input":
            raise ViewError(f"Liberty pin {p} is not an input")
    for p in outs:
        if lib_pins[p].get("direction") != "output":
            raise ViewError(f"Liberty pin {p} is not an output")
    if cg.groups("ff") or cg.groups("statetable") or cg.groups("ff_bank") or cg.groups("latch_bank"):
        raise ViewError(f"{cell}: ff/statetable groups are not modelled by this writer")
    names = set(ins)
    states = {}
    body = []
    for lg in cg.groups("latch"):
        if len(lg.args) != 2:
            raise ViewError(f"{cell}: latch group needs two names")
        for k in ("clear", "preset"):
            if lg.attr(k) is not None:
                raise ViewError(f"{cell}: latch {k} is not modelled by this writer")
        iq, iqn = lg.args[0].text, lg.args[1].text
        en, din = lg.get("enable"), lg.get("data_in")
        if not en or not din:
            raise ViewError(f"{cell}: latch group needs enable and data_in")
        v_en, v_d = liberty_expr_to_verilog(en, names), liberty_expr_to_verilog(din, names)
        body += [f"    reg {iq};", f"    always @(*) if ({v_en}) {iq} = {v_d};"]
        states[iq] = (din, "+")
        names.add(iq)
        if iqn:
            body += [f"    wire {iqn};", f"    assign {iqn} = ~{iq};"]
            states[iqn] = (din, "-")
            names.add(iqn)
    spec_lines = []
    for o in outs:
        pg = lib_pins[o]
        fn = pg.get("function")
        if fn is None:
            raise ViewError(f"{cell}: output {o} has no function")
        body += [f"    wire {o}_fn;", f"    assign {o}_fn = {liberty_expr_to_verilog(fn, names)};"]
        ts = pg.get("three_state")
        if ts is not None:
            body += [f"    wire {o}_en;", f"    assign {o}_en = ~({liberty_expr_to_verilog(ts, set(ins))});",
                     f"    bufif1 ({o}, {o}_fn, {o}_en);"]
        else:
            body.append(f"    buf ({o}, {o}_fn);")
        spec_lines += _output_paths(cell, o, pg, fn, states, tmpls, slew, load, ts is not None)
    for p in ins:
        spec_lines += _checks(cell, p, lib_pins[p], tmpls, slew, load)
    out += body
    if spec_lines:
        out += ["    specify"] + ["        " + s for s in spec_lines] + ["    endspecify"]
    else:
        out[1] = f"// The {corner} Liberty holds no timing arc for this cell: no specify block."
    return "\n".join(out + ["endmodule", "`endcelldefine", ""])


def _arcs(pg: LB.Group) -> dict:
    arcs = {}
    for t in pg.groups("timing"):
        rp = t.get("related_pin")
        if not rp:
            raise ViewError(f"Liberty line {t.line}: timing group without related_pin")
        tt = t.get("timing_type", "combinational")
        key = (rp, tt)
        if key in arcs:
            raise ViewError(f"Liberty line {t.line}: pin {pg.name} has more than one {tt} arc from {rp}")
        arcs[key] = t
    return arcs


def _rf(t: LB.Group, tmpls, slew, load, rise="cell_rise", fall="cell_fall") -> tuple[str, str]:
    vals = []
    for k in (rise, fall):
        g = t.groups(k)
        if len(g) != 1:
            raise ViewError(f"Liberty line {t.line}: arc from {t.get('related_pin')} has {len(g)} {k} tables")
        vals.append(table_value(g[0], tmpls, slew, load))
    return vals[0], vals[1]


def _output_paths(cell, o, pg, fn, states, tmpls, slew, load, tristate) -> list[str]:
    arcs = _arcs(pg)
    lines = []
    done = set()
    for (rp, tt), t in arcs.items():
        if (rp, tt) in done:
            continue
        sense = t.get("timing_sense")
        if tt in ("combinational", "combinational_rise", "combinational_fall"):
            if tt != "combinational":
                raise ViewError(f"{cell}: {tt} arcs are not modelled by this writer")
            op = {"positive_unate": "+=>", "negative_unate": "-=>", "non_unate": "=>"}.get(sense)
            if op is None:
                raise ViewError(f"{cell}: arc {rp}->{o} has timing_sense {sense!r}")
            r, f = _rf(t, tmpls, slew, load)
            lines.append(f"({rp} {op} {o}) = ({r}, {f});")
        elif tt in ("rising_edge", "falling_edge"):
            if fn not in states:
                raise ViewError(f"{cell}: edge arc {rp}->{o} but {o}'s function {fn!r} is not a latch state")
            din, pol = states[fn]
            edge = "posedge" if tt == "rising_edge" else "negedge"
            r, f = _rf(t, tmpls, slew, load)
            lines.append(f"({edge} {rp} => ({o} {pol}: {din})) = ({r}, {f});")
        elif tt in ("three_state_enable", "three_state_disable"):
            if not tristate:
                raise ViewError(f"{cell}: {tt} arc on {o}, which has no three_state expression")
            en, dis = arcs.get((rp, "three_state_enable")), arcs.get((rp, "three_state_disable"))
            if en is None or dis is None:
                raise ViewError(f"{cell}: {o} from {rp} needs both three_state_enable and three_state_disable")
            er, ef = _rf(en, tmpls, slew, load)
            dr, df = _rf(dis, tmpls, slew, load)
            lines.append(f"({rp} => {o}) = ({er}, {ef}, {dr}, {er}, {df}, {ef});")
            done |= {(rp, "three_state_enable"), (rp, "three_state_disable")}
        else:
            raise ViewError(f"{cell}: {tt} arc {rp}->{o} is not modelled by this writer")
        done.add((rp, tt))
    return lines


def _checks(cell, p, pg, tmpls, slew, load) -> list[str]:
    arcs = _arcs(pg)
    lines = []
    pairs = {}
    for (rp, tt), t in arcs.items():
        m = re.fullmatch(r"(setup|hold)_(rising|falling)", tt)
        if m:
            pairs.setdefault((rp, m.group(2)), {})[m.group(1)] = t
        elif tt == "min_pulse_width":
            r, f = _rf(t, tmpls, slew, load, "rise_constraint", "fall_constraint")
            lines += [f"$width (posedge {rp}, {r});", f"$width (negedge {rp}, {f});"]
        else:
            raise ViewError(f"{cell}: {tt} arc on input {p} is not modelled by this writer")
    for (rp, edge), d in sorted(pairs.items()):
        if set(d) != {"setup", "hold"}:
            raise ViewError(f"{cell}: {p} against {rp} has {sorted(d)} but needs both setup and hold")
        ref = "posedge" if edge == "rising" else "negedge"
        sr, sf = _rf(d["setup"], tmpls, slew, load, "rise_constraint", "fall_constraint")
        hr, hf = _rf(d["hold"], tmpls, slew, load, "rise_constraint", "fall_constraint")
        lines += [f"$setuphold ({ref} {rp}, posedge {p}, {sr}, {hr});",
                  f"$setuphold ({ref} {rp}, negedge {p}, {sf}, {hf});"]
    return lines


def generate(cell: str, spec: dict, root: Path, lib_file: Path | None = None) -> str:
    cs = cell_spec(spec, cell)
    corner = typical_corner(spec)
    has_logic = bool(cs["inputs"] or cs["outputs"])
    lib = None
    if has_logic:
        lib = LB.read(lib_file or lib_path(root, cell, corner))
    return module_text(cell, spec, lib, corner)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="Write cells/<cell>/<cell>.v from the typical-corner Liberty")
    ap.add_argument("cells", nargs="*")
    ap.add_argument("--spec")
    ap.add_argument("--root", default=str(ROOT))
    ap.add_argument("--lib", help="Liberty file (one cell only)")
    ap.add_argument("--out", help="output file (one cell only)")
    a = ap.parse_args(argv)
    root = Path(a.root)
    try:
        spec = load_spec(root, a.spec)
    except ViewError as e:
        print(f"FAIL verilog: {e}")
        return 1
    cells = a.cells or list(spec["cells"])
    if (a.lib or a.out) and len(cells) != 1:
        print("FAIL verilog: --lib and --out take one cell")
        return 2
    rc = 0
    for cell in cells:
        def job(cell=cell):
            try:
                text = generate(cell, spec, root, Path(a.lib) if a.lib else None)
            except LB.LibertyError as e:
                raise ViewError(str(e))
            out = Path(a.out) if a.out else verilog_path(root, cell)
            out.parent.mkdir(parents=True, exist_ok=True)
            out.write_text(text)
            return f"wrote {out}"
        rc = max(rc, run_verdict("verilog", cell, job))
    return rc


if __name__ == "__main__":
    exit_with(main())
