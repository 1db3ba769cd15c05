"""Made-up inputs for the views scripts' own tests: a GDS and Liberty text shaped like a spec cell's.

Nothing here is a measurement or a layout of the project: the GDS holds rails, wells, one li1 pin shape per
signal pin, one li1 and one met1 obstruction, with the labels views/lef.py reads; the Liberty tables hold
numbers from a formula (delay = base + a * slew + b * load, one base per arc). The tests write these into
temporary folders only; they are never written to cells/ or build/ of the project.

Liberty layout assumed for our cells (the characterisation writer is expected to write the same kinds of
groups): per-cell file `library ("<cell>__<corner>")` holding the shared header and one cell; the latch has
`latch ("IQ", "IQN")`, Z has `function : "IQ"` and `three_state : "!TE"`, arcs D->Z combinational
positive_unate, GATE->Z rising_edge, TE->Z three_state_enable and three_state_disable, and D has
setup_falling and hold_falling constraints against GATE.
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as db

from views.common import cell_spec


# ------------------------------------------------------------------------------------------------- GDS
def write_gds(path: Path, cell: str, spec: dict, move_pin: str | None = None) -> Path:
    """Write a made-up GDS of `cell` (pins of the spec) to path. move_pin: draw that pin's label off its
    shape (a broken input for tests)."""
    cs = cell_spec(spec, cell)
    t = spec["template"]
    sig = [p for p in cs["pins"] if p in cs["inputs"] or p in cs["outputs"]]
    sites = max(2, len(sig) + 1)
    w = round(sites * float(t["site"]["width"]) * 1000)
    h = round(float(t["height"]) * 1000)
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(cell)

    def L(a, b):
        return ly.layer(a, b)

    def box(ld, x1, y1, x2, y2):
        top.shapes(L(*ld)).insert(db.Box(x1, y1, x2, y2))

    def text(ld, s, x, y):
        top.shapes(L(*ld)).insert(db.Text(s, db.Trans(x, y)))

    box((235, 4), 0, 0, w, h)
    rw = round(float(t["rails"]["met1_width"]) * 1000) // 2
    lw = round(float(t["rails"]["li1_width"]) * 1000) // 2
    pins = set(cs["pins"])
    for name, y in (("VGND", 0), ("VPWR", h)):
        box((68, 20), 0, y - rw, w, y + rw)
        box((67, 20), 0, y - lw, w, y + lw)
        if name in pins:
            text((68, 5), name, w // 2, y)
    nw = t["nwell"]
    box((64, 20), -190, round(nw["y_bottom"] * 1000), w + 190, round(nw["y_top"] * 1000))
    if "VPB" in pins:
        text((64, 5), "VPB", w // 2, round(nw["y_bottom"] * 1000) + 400)
    if "VNB" in pins:
        box((122, 16), 0, 0, w, 245)
        text((64, 59), "VNB", w // 2, 120)
    xo = round(t["pin_tracks"]["li1_x"]["offset"] * 1000)
    xp = round(t["pin_tracks"]["li1_x"]["pitch"] * 1000)
    yo = round(t["pin_tracks"]["met1_y"]["offset"] * 1000)
    yp = round(t["pin_tracks"]["met1_y"]["pitch"] * 1000)
    k0 = int(t["pin_tracks"]["met1_y"]["first_usable"])
    for i, p in enumerate(sig):
        x = xo + i * xp
        y1, y2 = yo + k0 * yp - 250, yo + (k0 + 2) * yp + 250
        box((67, 20), x - 85, y1, x + 85, y2)
        box((67, 16), x - 85, y1, x + 85, y2)
        ly_ = yo + (k0 + 1) * yp
        if p == move_pin:
            text((67, 5), p, x + xp // 2, ly_)
        else:
            text((67, 5), p, x, ly_)
    # an internal li1 node (an L shape) and an internal met1 strap: obstructions
    xl = xo + len(sig) * xp
    box((67, 20), xl - 85, 400, xl + 85, 2900)
    box((67, 20), xl - 85, 400, xl + 200, 600)
    box((68, 20), 200, yo + 6 * yp - 70, w - 200, yo + 6 * yp + 70)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(path))
    return Path(path)


# --------------------------------------------------------------------------------------------- Liberty
def _table(name, tmpl, base, a, b, x1, x2, indent):
    pad = " " * indent
    rows = []
    for s in x1:
        row = [base + a * s + b * c for c in x2]
        rows.append('"' + ", ".join(f"{v:.6f}" for v in row) + '"')
    sep = ", \\\n" + pad + "        "
    return (f'{pad}{name} ("{tmpl}") {{\n'
            f'{pad}    index_1 ("{", ".join(f"{v:g}" for v in x1)}") ;\n'
            f'{pad}    index_2 ("{", ".join(f"{v:g}" for v in x2)}") ;\n'
            f'{pad}    values ({sep.join(rows)}) ;\n'
            f'{pad}}}\n')


def _arc(related, ttype, sense, base, slews, loads, indent=12, tables=("cell_rise", "cell_fall",
                                                                      "rise_transition", "fall_transition")):
    pad = " " * indent
    out = [f"{pad}timing () {{\n", f'{pad}    related_pin : "{related}" ;\n']
    if sense:
        out.append(f"{pad}    timing_sense : {sense} ;\n")
    out.append(f"{pad}    timing_type : {ttype} ;\n")
    for k, tname in enumerate(tables):
        out.append(_table(tname, "delay_3x3", base + 0.011 * k, 0.35 + 0.05 * k, 4.0 + k, slews, loads,
                          indent + 4))
    out.append(f"{pad}}}\n")
    return "".join(out)


def _constraint(related, ttype, base, slews, indent=12):
    pad = " " * indent
    out = [f"{pad}timing () {{\n", f'{pad}    related_pin : "{related}" ;\n',
           f"{pad}    timing_type : {ttype} ;\n"]
    out.append(_table("rise_constraint", "constraint_3x3", base, 0.1, 0.2, slews, slews, indent + 4))
    out.append(_table("fall_constraint", "constraint_3x3", base + 0.013, 0.12, 0.15, slews, slews,
                      indent + 4))
    out.append(f"{pad}}}\n")
    return "".join(out)


def liberty_text(cell: str, corner: str, spec: dict, scale: float = 1.0) -> str:
    """Made-up per-cell Liberty of a spec cell at one corner (dlxz latch, buf, conb or a no-logic cell)."""
    cs = cell_spec(spec, cell)
    c = spec["corners"][corner]
    ch = spec["characterisation"]
    slews = [float(v) for v in ch["input_slews_ns"]]
    loads = [float(v) for v in ch["loads_pf"]]
    thr = ch["slew_thresholds"]
    d = ch["delay_threshold"]
    vdd = float(c["vdd"])
    hdr = [f'library ("{cell}__{corner}") {{\n',
           '    technology ("cmos") ;\n',
           '    delay_model : "table_lookup" ;\n',
           '    time_unit : "1ns" ;\n',
           '    voltage_unit : "1V" ;\n',
           '    current_unit : "1mA" ;\n',
           '    leakage_power_unit : "1nW" ;\n',
           '    pulling_resistance_unit : "1kohm" ;\n',
           '    capacitive_load_unit (1, "pf") ;\n',
           f'    nom_process : 1 ;\n    nom_temperature : {c["temp"]} ;\n    nom_voltage : {vdd} ;\n',
           f'    operating_conditions ("{corner}") {{\n        process : 1 ;\n'
           f'        temperature : {c["temp"]} ;\n        voltage : {vdd} ;\n    }}\n',
           f'    default_operating_conditions : "{corner}" ;\n']
    for k, pct in (("lower", thr[0]), ("upper", thr[1])):
        for e in ("rise", "fall"):
            hdr.append(f"    slew_{k}_threshold_pct_{e} : {100 * float(pct):g} ;\n")
    for e in ("rise", "fall"):
        hdr.append(f"    input_threshold_pct_{e} : {100 * float(d):g} ;\n")
        hdr.append(f"    output_threshold_pct_{e} : {100 * float(d):g} ;\n")
    for n, v in (("VGND", 0.0), ("VNB", 0.0), ("VPB", vdd), ("VPWR", vdd)):
        hdr.append(f'    voltage_map ("{n}", {v:g}) ;\n')
    hdr.append('    lu_table_template ("delay_3x3") {\n'
               '        variable_1 : input_net_transition ;\n'
               '        variable_2 : total_output_net_capacitance ;\n'
               f'        index_1 ("{", ".join(f"{v:g}" for v in slews)}") ;\n'
               f'        index_2 ("{", ".join(f"{v:g}" for v in loads)}") ;\n    }}\n')
    hdr.append('    lu_table_template ("constraint_3x3") {\n'
               '        variable_1 : related_pin_transition ;\n'
               '        variable_2 : constrained_pin_transition ;\n'
               f'        index_1 ("{", ".join(f"{v:g}" for v in slews)}") ;\n'
               f'        index_2 ("{", ".join(f"{v:g}" for v in slews)}") ;\n    }}\n')
    body = [f'    cell ("{cell}") {{\n', "        area : 4.7952 ;\n",
            f"        cell_leakage_power : {0.0123 * scale:.6f} ;\n"]
    for n, t in (("VGND", "primary_ground"), ("VNB", "pwell"), ("VPB", "nwell"), ("VPWR", "primary_power")):
        if n in cs["pins"]:
            body.append(f'        pg_pin ("{n}") {{\n            pg_type : {t} ;\n'
                        f'            voltage_name : "{n}" ;\n        }}\n')
    s = scale
    if cell.startswith("llsc__dlxz"):
        body.append('        latch ("IQ", "IQN") {\n            enable : "GATE" ;\n'
                    '            data_in : "D" ;\n        }\n')
        body.append('        pin ("D") {\n            direction : input ;\n            capacitance : 0.0011 ;\n')
        body.append(_constraint("GATE", "setup_falling", 0.051 * s, slews))
        body.append(_constraint("GATE", "hold_falling", -0.021 * s, slews))
        body.append("        }\n")
        body.append('        pin ("GATE") {\n            direction : input ;\n            clock : true ;\n'
                    '            capacitance : 0.0012 ;\n        }\n')
        body.append('        pin ("TE") {\n            direction : input ;\n            capacitance : 0.0013 ;\n'
                    '        }\n')
        body.append('        pin ("Z") {\n            direction : output ;\n            function : "IQ" ;\n'
                    '            three_state : "!TE" ;\n            max_capacitance : 0.04 ;\n')
        body.append(_arc("D", "combinational", "positive_unate", 0.101 * s, slews, loads))
        body.append(_arc("GATE", "rising_edge", "non_unate", 0.121 * s, slews, loads))
        body.append(_arc("TE", "three_state_enable", "positive_unate", 0.081 * s, slews, loads))
        body.append(_arc("TE", "three_state_disable", "negative_unate", 0.061 * s, slews, loads))
        body.append("        }\n")
    elif cs["inputs"] and cs["outputs"]:
        for i in cs["inputs"]:
            body.append(f'        pin ("{i}") {{\n            direction : input ;\n'
                        f'            capacitance : 0.0021 ;\n        }}\n')
        for o in cs["outputs"]:
            body.append(f'        pin ("{o}") {{\n            direction : output ;\n'
                        f'            function : "{cs["inputs"][0]}" ;\n            max_capacitance : 0.2 ;\n')
            for i in cs["inputs"]:
                body.append(_arc(i, "combinational", "positive_unate", 0.071 * s, slews, loads))
            body.append("        }\n")
    elif cs["outputs"]:
        for k, o in enumerate(cs["outputs"]):
            body.append(f'        pin ("{o}") {{\n            direction : output ;\n'
                        f'            function : "{1 - k if len(cs["outputs"]) == 2 else 1}" ;\n        }}\n')
    body.append("    }\n")
    return "".join(hdr) + "".join(body) + "}\n"


def write_liberty(path: Path, cell: str, corner: str, spec: dict, scale: float = 1.0) -> Path:
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(liberty_text(cell, corner, spec, scale))
    return Path(path)


def populate(root: Path, spec: dict, cells: list | None = None) -> list:
    """Fill a COPY of the repository at root with made-up views of the given cells (default: every spec
    cell): build/gds/<cell>.gds, cells/<cell>/<cell>.lef (from that GDS by views.lef), per-corner Liberty in
    cells/<cell>/ and the same files as the 'regenerated' ones under build/char/<cell>/, and the Verilog.
    For tests only; never run on the project itself."""
    from views import lef as L
    from views import verilog as V
    from views.common import gds_path, lef_path, lib_path, liberty_corners, verilog_path

    root = Path(root)
    if (root / ".git").exists():
        raise RuntimeError(f"{root} looks like the repository itself; populate() writes made-up views")
    cells = cells or list(spec["cells"])
    for c in cells:
        cs = cell_spec(spec, c)
        write_gds(gds_path(root, c), c, spec)
        lef_path(root, c).parent.mkdir(parents=True, exist_ok=True)
        lef_path(root, c).write_text(L.generate(c, gds_path(root, c), spec))
        if cs["inputs"] or cs["outputs"]:
            for k in liberty_corners(spec):
                write_liberty(lib_path(root, c, k), c, k, spec)
                write_liberty(root / "build" / "char" / c / f"{c}__{k}.lib", c, k, spec)
        verilog_path(root, c).write_text(V.generate(c, spec, root))
    return cells
