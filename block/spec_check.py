"""Gate m: the constraints, derates, limits and corner-RC pairs that the block flow and block STA actually
used, read back from the generated files (not from the spec), compared with spec/library.yaml.

Read:
  build/block/config.mk                 design config: SDC_FILE (the SDC the flow read)
  build/block/platform/config.mk        PLACE_SITE, LIB_FILES, LAYER_PARASITICS_FILE, LLSC_TAP_DISTANCE
  build/block/platform/lef/llsc_tech.lef  SITE size
  build/block/platform/rc/<rc>.tcl, setRC.tcl  layer RC scripts (content against the kit file the spec names)
  build/block/results/.../6_final.sdc   the SDC the flow wrote at its end (OpenSTA write_sdc, per port)
  build/block/sta/<corner>.tcl, rc_<rc>.tcl   the STA scripts block/sta.py ran
Each SDC (the flow's input SDC, the flow's final SDC, the SDC each STA script reads) must give, for every
port the spec block's ports expand to: the clock (name, port, period), input delay on every input but the
clock, output delay and load on every output, input transition on every input, max transition and max
capacitance on the design, early and late derates, each equal to the spec value within ABS_TOL.
Corner-RC pairs: one STA script per spec liberty corner, reading that corner's merged Liberty
(build/lib/<library>__<corner>.lib) and the SPEF of the spec's rc corner for it, made by an rc script that
sources rc/<rc>.tcl; the flow's Liberty and RC script are the typical corner's.
Limits: tap distance (x2 = spec template.tap_spacing_max), site name and size.

Run: python -m block.spec_check      (PASS, or FAIL with one line per mismatched item)
"""
import re
import sys
from pathlib import Path

from block import gen, platform
from block.library import BLOCK_BUILD, kit_platform_dir, liberty_corners, load_spec, paths, typical_corner

ABS_TOL = 1e-6    # values are written with at least 4 decimals; anything further off is a mismatch


class Fail(Exception):
    pass


def read_make_vars(path):
    p = Path(path)
    if not p.is_file():
        raise Fail(f"{p} missing")
    out = {}
    for line in p.read_text().splitlines():
        s = line.strip()
        if not s or s.startswith("#"):
            continue
        m = re.match(r"^export\s+([A-Z_0-9]+)\s*(\?=|=|:=)\s*(.*)$", s)
        if not m:
            raise Fail(f"{p}: line not understood: {s!r}")
        out[m.group(1)] = m.group(3).strip()
    return out


def expand(v, vars_):
    return re.sub(r"\$\((\w+)\)", lambda m: vars_.get(m.group(1), m.group(0)), v)


# ------------------------------------------------------------------ SDC
def _tcl_words(s):
    """Split one SDC command into words; [..] and {..} kept as single words."""
    words, i, n = [], 0, len(s)
    while i < n:
        if s[i].isspace():
            i += 1
            continue
        if s[i] in "[{":
            close = "]" if s[i] == "[" else "}"
            depth, j = 0, i
            while j < n:
                if s[j] == s[i]:
                    depth += 1
                elif s[j] == close:
                    depth -= 1
                    if depth == 0:
                        break
                j += 1
            if depth:
                raise Fail(f"unbalanced {s[i]} in {s!r}")
            words.append(s[i:j + 1])
            i = j + 1
        else:
            j = i
            while j < n and not s[j].isspace():
                j += 1
            words.append(s[i:j])
            i = j
    return words


def _num(w, cmd):
    try:
        return float(w)
    except ValueError:
        raise Fail(f"{cmd}: {w!r} is not a number")


def target_ports(w, ports):
    """Port bits a target word names: [all_inputs], [all_inputs -no_clocks], [all_outputs],
    [get_ports {a b}] or [get_ports a]; [current_design] -> {'<design>'}."""
    ins = [b for b, d in ports if d == "input"]
    outs = [b for b, d in ports if d == "output"]
    m = re.fullmatch(r"\[\s*(\w+)\s*(.*?)\s*\]", w)
    if not m:
        raise Fail(f"target {w!r} not understood")
    cmd, arg = m.group(1), m.group(2)
    if cmd == "all_inputs":
        return set(ins), arg
    if cmd == "all_outputs" and not arg:
        return set(outs), ""
    if cmd == "current_design" and not arg:
        return {"<design>"}, ""
    if cmd == "get_ports":
        names = arg.strip("{}").split()
        unknown = [x for x in names if x not in ins + outs]
        if unknown:
            raise Fail(f"get_ports names unknown ports {unknown}")
        return set(names), ""
    if cmd == "get_clocks":
        return {("clock", arg.strip("{}"))}, ""
    raise Fail(f"target {w!r} not understood")


def parse_sdc(path, spec):
    """{item: {port or '<design>': value}}; items: clock (name, port, period), input_delay, output_delay,
    load, input_transition, max_transition, max_capacitance, derate_early, derate_late."""
    p = Path(path)
    if not p.is_file():
        raise Fail(f"SDC {p} missing")
    ports = gen_ports(spec)
    clock_port = spec["block"]["clock"]["port"]
    vals = {k: {} for k in ("input_delay", "output_delay", "load", "input_transition", "max_transition",
                            "max_capacitance", "derate_early", "derate_late")}
    clocks = []
    for ln in p.read_text().splitlines():
        s = ln.strip()
        if not s or s.startswith("#"):
            continue
        w = _tcl_words(s)
        cmd = w[0]
        if cmd in ("current_design", "set_propagated_clock"):
            continue
        if cmd == "create_clock":
            name = period = None
            src = None
            i = 1
            while i < len(w):
                if w[i] == "-name":
                    name = w[i + 1]; i += 2
                elif w[i] == "-period":
                    period = _num(w[i + 1], s); i += 2
                elif w[i].startswith("["):
                    src, _ = target_ports(w[i], ports); i += 1
                else:
                    raise Fail(f"{p}: create_clock word {w[i]!r} not understood")
            clocks.append((name, period, src))
            continue
        if cmd in ("set_input_delay", "set_output_delay"):
            val = clk = tgt = None
            i = 1
            while i < len(w):
                if w[i] == "-clock":
                    c = w[i + 1]
                    clk = c if not c.startswith("[") else list(target_ports(c, ports)[0])[0][1]
                    i += 2
                elif w[i] == "-add_delay":
                    i += 1
                elif w[i].startswith("["):
                    tgt, arg = target_ports(w[i], ports)
                    if arg == "-no_clocks":
                        tgt = tgt - {clock_port}
                    elif arg:
                        raise Fail(f"{p}: {s!r}: option {arg!r} not understood")
                    i += 1
                elif val is None:
                    val = _num(w[i], s); i += 1
                else:
                    raise Fail(f"{p}: {s!r}: word {w[i]!r} not understood")
            if val is None or tgt is None or clk is None:
                raise Fail(f"{p}: {s!r}: value, clock or target missing")
            key = "input_delay" if cmd == "set_input_delay" else "output_delay"
            for t in tgt:
                vals[key][t] = (val, clk)
            continue
        if cmd in ("set_load", "set_input_transition", "set_max_transition", "set_max_capacitance"):
            rest = [x for x in w[1:] if x != "-pin_load"]
            if len(rest) != 2:
                raise Fail(f"{p}: {s!r} not understood")
            val = _num(rest[0], s)
            tgt, arg = target_ports(rest[1], ports)
            if arg:
                raise Fail(f"{p}: {s!r}: option {arg!r} not understood")
            key = {"set_load": "load", "set_input_transition": "input_transition",
                   "set_max_transition": "max_transition", "set_max_capacitance": "max_capacitance"}[cmd]
            for t in tgt:
                vals[key][t] = val
            continue
        if cmd == "set_timing_derate":
            if len(w) != 3 or w[1] not in ("-early", "-late"):
                raise Fail(f"{p}: {s!r} not understood (only design-wide -early/-late derates are read)")
            vals["derate_" + w[1][1:]]["<design>"] = _num(w[2], s)
            continue
        raise Fail(f"{p}: command not understood: {s!r}")
    vals["clock"] = clocks
    return vals


def gen_ports(spec):
    out = []
    for name, d, width in gen.block_ports(spec):
        out += [(name, d)] if width is None else [(f"{name}[{i}]", d) for i in range(width)]
    return out


def compare_sdc(vals, spec, label):
    """List of mismatches (one string per item) of one parsed SDC against the spec."""
    b = spec["block"]
    ports = gen_ports(spec)
    clk = b["clock"]["port"]
    ins = [x for x, d in ports if d == "input"]
    outs = [x for x, d in ports if d == "output"]
    errs = []

    def near(a, want):
        return abs(a - float(want)) <= ABS_TOL

    cl = vals["clock"]
    if len(cl) != 1:
        errs.append(f"{label}: {len(cl)} create_clock commands, expected 1")
    else:
        name, period, src = cl[0]
        if name != clk or src != {clk}:
            errs.append(f"{label}: clock {name} on {src}, spec clock port {clk}")
        if period is None or not near(period, b["clock"]["period_ns"]):
            errs.append(f"{label}: clock period {period}, spec {b['clock']['period_ns']}")
    want = {"input_delay": ([x for x in ins if x != clk], b["input_delay_ns"]),
            "output_delay": (outs, b["output_delay_ns"]),
            "load": (outs, b["output_load_pf"]),
            "input_transition": (ins, b["input_transition_ns"]),
            "max_transition": (["<design>"], b["max_transition_ns"]),
            "max_capacitance": (["<design>"], b["max_capacitance_pf"]),
            "derate_early": (["<design>"], b["derates"]["early"]),
            "derate_late": (["<design>"], b["derates"]["late"])}
    for key, (targets, value) in want.items():
        got = vals[key]
        extra = sorted(set(got) - set(targets))
        if extra:
            errs.append(f"{label}: {key} set on {extra}, which the spec does not constrain so")
        for t in targets:
            if t not in got:
                errs.append(f"{label}: {key} missing on {t}")
                continue
            v = got[t]
            if isinstance(v, tuple):
                v, c = v
                if c != clk:
                    errs.append(f"{label}: {key} on {t} against clock {c}, spec clock {clk}")
            if not near(v, value):
                errs.append(f"{label}: {key} on {t} = {v}, spec {value}")
    return errs


# ------------------------------------------------------------------ config, rc, STA scripts
def compare_flow(spec, build=BLOCK_BUILD):
    errs = []
    dcfg = read_make_vars(build / "config.mk")
    pdir = Path(dcfg.get("PLATFORM_DIR", ""))
    if not pdir.is_dir():
        raise Fail(f"design config PLATFORM_DIR {pdir} is not a folder")
    pcfg = read_make_vars(pdir / "config.mk")
    env = dict(dcfg)
    env["PLATFORM_DIR"] = str(pdir)
    t = spec["template"]
    # limits: tap distance, site
    try:
        td = float(pcfg["LLSC_TAP_DISTANCE"])
    except (KeyError, ValueError):
        raise Fail("platform config has no numeric LLSC_TAP_DISTANCE")
    if abs(2 * td - float(t["tap_spacing_max"])) > ABS_TOL:
        errs.append(f"tap distance {td} (in-row tap pitch {2 * td}), spec template.tap_spacing_max {t['tap_spacing_max']}")
    site = t["site"]
    if pcfg.get("PLACE_SITE") != site["name"]:
        errs.append(f"PLACE_SITE {pcfg.get('PLACE_SITE')}, spec site {site['name']}")
    tlef = Path(expand(pcfg.get("TECH_LEF", ""), env))
    if not tlef.is_file():
        raise Fail(f"TECH_LEF {tlef} missing")
    m = re.search(rf"^SITE\s+{re.escape(site['name'])}\s*$.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", tlef.read_text(),
                  re.M | re.S)
    if not m:
        errs.append(f"technology LEF {tlef} has no SITE {site['name']}")
    elif abs(float(m.group(1)) - site["width"]) > ABS_TOL or abs(float(m.group(2)) - site["height"]) > ABS_TOL:
        errs.append(f"SITE {site['name']} {m.group(1)} x {m.group(2)}, spec {site['width']} x {site['height']}")
    # flow's Liberty and rc: the typical corner's
    typ = typical_corner(spec)
    rc_typ = spec["corners"][typ]["rc"]
    lib = Path(expand(pcfg.get("LIB_FILES", ""), env))
    if lib != pdir / "lib" / f"{typ}.lib":
        errs.append(f"flow LIB_FILES {lib}, expected the typical corner's {pdir / 'lib' / (typ + '.lib')}")
    lpf = Path(expand(pcfg.get("LAYER_PARASITICS_FILE", ""), env))
    if lpf != pdir / "rc" / f"{rc_typ}.tcl":
        errs.append(f"flow LAYER_PARASITICS_FILE {lpf}, expected rc {rc_typ} of the typical corner {typ}")
    rcf = platform.rc_corner_files(spec)
    kit = kit_platform_dir()
    for rc, fname in rcf.items():
        f = pdir / "rc" / f"{rc}.tcl"
        if not f.is_file():
            errs.append(f"rc script of rc corner {rc} missing: {f}")
            continue
        body = f.read_text().split("\n", 1)[1] if f.read_text().startswith("#") else f.read_text()
        if body != (kit / fname).read_text():
            errs.append(f"rc corner {rc}: {f} is not the kit platform's {fname} (spec rc_corners.{rc}.block)")
    setrc = pdir / "setRC.tcl"
    if not setrc.is_file() or (pdir / "rc" / f"{rc_typ}.tcl").is_file() and \
            setrc.read_text() != (pdir / "rc" / f"{rc_typ}.tcl").read_text():
        errs.append(f"{setrc} (sourced by the flow's detail placement) is not rc {rc_typ}")
    # SDCs: the flow's input, the flow's final one
    sdc_in = Path(dcfg.get("SDC_FILE", ""))
    errs += compare_sdc(parse_sdc(sdc_in, spec), spec, f"flow SDC {sdc_in.name}")
    res = build / "results" / dcfg.get("PLATFORM", "?") / dcfg.get("DESIGN_NICKNAME", "?") / "base" / "6_final.sdc"
    errs += compare_sdc(parse_sdc(res, spec), spec, "flow final SDC 6_final.sdc")
    return errs, pdir, sdc_in


def compare_sta(spec, pdir, sdc_in, build=BLOCK_BUILD):
    errs = []
    sta = build / "sta"
    corners = liberty_corners(spec)
    merged = paths(spec)["lib"]
    found = sorted(p.stem for p in sta.glob("*.tcl") if not p.stem.startswith("rc_"))
    extra = sorted(set(found) - set(corners))
    if extra:
        errs.append(f"STA scripts for corners the spec does not list: {extra}")
    for c in corners:
        f = sta / f"{c}.tcl"
        if not f.is_file():
            errs.append(f"STA script of corner {c} missing: {f}")
            continue
        text = f.read_text()
        rc = spec["corners"][c]["rc"]
        libs = re.findall(r"^read_liberty\s+(\S+)\s*$", text, re.M)
        if libs != [str(merged[c])]:
            errs.append(f"corner {c}: STA reads Liberty {libs}, expected the corner's merged Liberty [{merged[c]}]")
        sdcs = re.findall(r"^read_sdc\s+(\S+)\s*$", text, re.M)
        if sdcs != [str(sdc_in)]:
            errs.append(f"corner {c}: STA reads SDC {sdcs}, the flow read {sdc_in}")
        else:
            errs += compare_sdc(parse_sdc(sdcs[0], spec), spec, f"corner {c} STA SDC")
        spefs = re.findall(r"^read_spef\s+(\S+)\s*$", text, re.M)
        want_spef = sta / f"{rc}.spef"
        if spefs != [str(want_spef)]:
            errs.append(f"corner {c}: STA reads SPEF {spefs}, spec rc corner {rc} gives {want_spef}")
            continue
        rct = sta / f"rc_{rc}.tcl"
        if not rct.is_file():
            errs.append(f"corner {c}: rc script {rct} missing")
            continue
        rtext = rct.read_text()
        srcs = [s for s in re.findall(r"^source\s+(\S+)\s*$", rtext, re.M) if "/rc/" in s]
        outs = re.findall(r"-spef_file\s+(\S+)", rtext)
        if srcs != [str(pdir / "rc" / f"{rc}.tcl")] or outs != [str(want_spef)]:
            errs.append(f"corner {c}: {rct.name} sources {srcs} and writes {outs}, spec rc corner {rc}")
    return errs


def main(argv=None):
    try:
        spec = load_spec()
        errs, pdir, sdc_in = compare_flow(spec)
        errs += compare_sta(spec, pdir, sdc_in)
    except (Fail, SystemExit) as e:
        print(f"FAIL block_spec: {e}")
        return 1
    if errs:
        print(f"FAIL block_spec: {len(errs)} items differ from spec/library.yaml:")
        for e in errs:
            print(f"  {e}")
        return 1
    corners = ", ".join(f"{c}->rc {spec['corners'][c]['rc']}" for c in liberty_corners(spec))
    print(f"PASS block_spec: 3 SDCs (flow input, flow final, STA) x 9 items, tap distance, site, flow Liberty "
          f"and rc, corner-RC pairs ({corners}) equal the spec's")
    return 0


if __name__ == "__main__":
    sys.exit(main())
