"""Static timing of the routed block with OpenSTA (sta) on the llsc merged Liberty at every spec liberty corner,
and the read delay from the read address and enable through the decoder and a shared bit-line per corner.

1. Parasitics per rc corner (spec corners.<c>.rc): OpenROAD reads the routed database 6_final.odb (with the
   typical corner's merged Liberty, which only links the design here), sources the rc corner's layer RC
   script (build/block/platform/rc/<rc>.tcl, the file the spec's rc_corners.<rc>.block names) and the
   platform's routing-layer setup, global-routes and writes a SPEF (estimate_parasitics -global_routing).
   These are global-route estimates, not an extraction of the detailed routes.
2. Per liberty corner, a generated script build/block/sta/<corner>.tcl: read_liberty the corner's merged
   Liberty build/lib/<library>__<corner>.lib (python -m views.merge), read_verilog the flow's 6_final.v,
   link, read_sdc block/constraint.sdc, read_spef the corner's rc SPEF; then report_parasitic_annotation,
   check_setup, the worst setup and hold slack, every pin's max transition and max capacitance check (below),
   and the read paths. The block decodes its selects (block/gen.py): raddr[A-1:0] and re drive the decoder's
   gates (NAND2, AOI22, OAI21), whose outputs te_w<w> enable the latches of word w and, on split bit-lines
   (spec block.segment_words), ts_s<s> the repeaters of segment s. For every word w, bit b and read value (Z
   rising = a 1 read, Z falling = a 0 read) the worst path from any of raddr[*], re to q[b]
       raddr[i] / re -> decoder gates -> lat_w<w>_b<b>/TE rising -> Z (three_state_enable arc) -> [segment
       bl<b>_s<s> -> rep_s<s>_b<b>/D -> Z (combinational arc of the transparent repeater) ->] bit-line bl<b>
       -> rbuf_b<b>/A -> X -> q[b]
   and on split bit-lines, for every segment s, bit b and read value, the worst path through the repeater's
   own enable (a read needs both)
       raddr[i] / re -> decoder gates -> rep_s<s>_b<b>/TE rising -> Z -> bl<b> -> rbuf_b<b>/A -> X -> q[b],
   each as a full report_checks report (max delay, with slews and capacitances) parsed line by line.
   Read delay of a path D = its arrival at q[b] minus the input delay the SDC puts on raddr and re. The
   corner's read delay is the largest D over all words, segments, bits and read values.

Max transition and max capacitance, per corner: report_check_types -max_slew -max_capacitance -verbose with a
-max_count above the pin count lists every pin OpenSTA checks with its limit, its value and the slack, and
every line of that part must be understood. The limits are the Liberty's (pin max_transition /
max_capacitance, else the library's default_max_transition / default_max_capacitance) and the spec's
block.max_transition_ns and block.max_capacitance_pf, which the SDC sets on the design: OpenSTA takes the
least of them. The gate computes that least value for every pin from the corner's merged Liberty and the spec
and fails when OpenSTA used another, or when it did not check a pin that must be checked: max transition at
every connected pin of every source instance (block/src/llsc_blk.v) and every port but the clock, max
capacitance at every instance output with a Liberty limit and every input port but the clock. A pin whose
value is above its limit, or that OpenSTA marks VIOLATED, fails the corner (a value equal to the limit passes). Each corner's line gives the
worst slack of each check, the pin and figures there, and the nets of the pins over a limit.

Plausibility check of every read path, against the Liberty tables read here from the same merged Liberty,
each at the slew STA reports at the arc's input pin and the capacitance it reports on its output pin (the
cell_rise or cell_fall table by the edge at the output), interpolated bilinearly and extrapolated linearly
beyond the table as OpenSTA does:
   G = each decoder gate's combinational table from the input pin the path enters by to Y,
   L = the enabled driver's three_state_enable TE->Z table (latch, or repeater on its own enable path),
   R = the repeater's D->Z table (latch paths on split bit-lines),
   B = the buffer's A->X table. Checks:
   (a) D >= sum G + L (+ R) + B (the late derate, spec block.derates.late >= 1, and the wire delays only add);
   (b) STA's delay of every arc equals late x its table within spec tolerances.liberty_regen (rel of that
       value, or abs, whichever is larger);
   (c) D equals the sum of the path's delays as the report lists them (within 1e-5 ns: 6-digit rounding);
   (d) the edges agree with the arcs: every decoder gate inverts (all three are negative unate), the enable
       rises, and every edge from Z to q is the read's (the repeater's D->Z and the buffer are positive unate);
   (e) the path is connected as the source netlist (block/src/llsc_blk.v) connects it: it starts at raddr[i] or
       re, each point pair is one instance's input and output, each input is on the net the previous output
       drives, the instances after the decoder's gates are the enabled driver then its read chain, the last
       output drives q[b].

FAIL on: a pin over its max transition or max capacitance, a limit other than the least of the Liberty's and
the spec's, a pin that must be checked and is not, a missing input, a tool exit other than 0, any line of the sta log starting with "Error" or
"Warning" while reading (read errors included), an unannotated or partly annotated driver, a missing read
path, a report line not understood, a path not of the form above, a failed plausibility check, a negative
setup or hold slack, a missing corner.
Every corner runs, also after another corner failed: one line per corner with its verdict (pass or FAIL and
why), then the run's verdict (PASS only when every corner passed). An input that every corner needs (the
routed database, the SDC, the spec) fails the run at once; a missing Liberty of one corner fails that corner
(the typical corner's Liberty also links the design for the parasitics, so without it every corner fails).
Not timed: the latch write checks (D against the GATE falling edge): the decoded GATE lines (we, waddr ->
decoder -> gate_w<w>) are not clocks in this SDC (check_setup counts them as unclocked latch pins; the PASS
line lists them).

Run: python -m block.sta [--report reports/block_sta.md]
Output: build/block/sta/{rc_<rc>.tcl,<rc>.spef,<corner>.tcl,<corner>.log}, sta_summary.json (written only when
every corner passed, with the run's command and UTC date); with --report, the committed report of the run
(reports/block_sta.md: the command, its UTC date, the tool versions and per corner the read delay and the
worst slack of each limit check), also only
when every corner passed.
"""
import argparse
import datetime
import json
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from block import gen, platform
from block import netlist as vnet
from block.library import BLOCK_BUILD, ROLES, liberty_corners, load_spec, paths, typical_corner, word_latch
from signoff import provenance

STA_DIR = BLOCK_BUILD / "sta"
END = "END_OF_LLSC_STA"
READ_END = "LLSC_READS_DONE"
CHECK_BEGIN = "LLSC_CHECK_SETUP_BEGIN"
CHECK_END = "LLSC_CHECK_SETUP_END"
PATH_BEGIN = "LLSC_PATH_BEGIN"
PATH_END = "LLSC_PATH_END"
LIMITS_BEGIN = "LLSC_LIMITS_BEGIN"
LIMITS_END = "LLSC_LIMITS_END"
TIMEOUT_S = 600
SUM_TOL_NS = 1e-5
# pins as block/gen.py connects them: latch TE (read enable) and Z (bit-line), buffer A (bit-line) and X (q)
LATCH_EN, LATCH_OUT, BUF_IN, BUF_OUT = "TE", "Z", "A", "X"
# the repeater's input (block/gen.py: a transparent latch; D -> Z is its combinational arc)
REP_IN = "D"
EDGES = {"rise": "^", "fall": "v"}


class Fail(Exception):
    pass


def final_paths(spec):
    name = spec["block"]["name"]
    res = BLOCK_BUILD / "results" / platform.PLATFORM_NAME / name / "base"
    return res / "6_final.odb", res / "6_final.v"


ROUTING_VARS = ("MIN_ROUTING_LAYER", "MAX_ROUTING_LAYER", "MIN_CLK_ROUTING_LAYER")


def rc_tcl(odb, rc, spef, lib):
    d = platform.PLATFORM_DIR
    from block.spec_check import Fail as CfgFail, read_make_vars
    try:
        pcfg = read_make_vars(d / "config.mk")
    except CfgFail as e:
        raise Fail(str(e))
    missing = [v for v in ROUTING_VARS if not pcfg.get(v)]
    if missing:
        raise Fail(f"platform config lacks {missing}")
    layers = "\n".join(f"set ::env({v}) {pcfg[v]}" for v in ROUTING_VARS)
    return f"""# parasitics of rc corner {rc}, written by block/sta.py
# routing layers of the platform config (fastroute.tcl reads them)
{layers}
read_db {odb}
read_liberty {lib}
read_sdc {gen.SDC}
# rc corner {rc}
source {d / 'rc' / (rc + '.tcl')}
source {d / 'fastroute.tcl'}
global_route
estimate_parasitics -global_routing -spef_file {spef}
puts "{END}"
exit
"""


def read_paths(spec):
    """[(kind, index, bit)] of every read path: ('w', w, k) through the enable (TE -> Z) of latch lat_w<w>_b<k>,
    and on split bit-lines ('s', s, k) through the enable of repeater rep_s<s>_b<k>; each starts at the decoder's
    inputs (raddr bits, re) and ends at q[k]."""
    b = spec["block"]
    out = [("w", w, k) for w in range(int(b["words"])) for k in range(int(b["bits"]))]
    if gen.segments(spec) > 1:
        out += [("s", s, k) for s in range(gen.segments(spec)) for k in range(int(b["bits"]))]
    return out


def start_ports(spec):
    """The decoder's read inputs, the start points of every read path."""
    return [f"raddr[{i}]" for i in range(gen.address_bits(spec))] + ["re"]


def enable_inst(key):
    kind, i, k = key
    return f"lat_w{i}_b{k}" if kind == "w" else gen.repeater_name(i, k)


def enable_cell(spec, key):
    return word_latch(spec, key[1]) if key[0] == "w" else ROLES["repeater"]


def tail_chain(spec, key):
    """The instances after the enabled driver: the repeater of the word's segment (split bit-lines, latch paths
    only), then the bit's read buffer."""
    kind, i, k = key
    return gen.read_chain(spec, i, k)[1:] if kind == "w" else [f"rbuf_b{k}"]


def key_text(key):
    kind, i, k = key
    return f"{'word' if kind == 'w' else 'segment'} {i} bit {k}"


def sta_tcl(spec, corner, lib, verilog, spef, rc):
    name = spec["block"]["name"]
    L = [f"# STA of {name} at corner {corner} (rc {rc}), written by block/sta.py",
         f"# corner {corner} liberty {lib}",
         f"# corner {corner} rc {rc} spef {spef}",
         f"read_liberty {lib}",
         f"read_verilog {verilog}",
         f"link_design {name}",
         f"read_sdc {gen.SDC}",
         f"read_spef {spef}",
         f'puts "{READ_END}"',
         "report_parasitic_annotation -report_unannotated",
         f'puts "{CHECK_BEGIN}"',
         "check_setup -verbose",
         f'puts "{CHECK_END}"',
         'puts "LLSC_WNS_SETUP [sta::format_time [sta::worst_slack_cmd max] 6]"',
         'puts "LLSC_WNS_HOLD [sta::format_time [sta::worst_slack_cmd min] 6]"']
    L += limits_tcl()
    starts = " ".join(start_ports(spec))
    for key in read_paths(spec):
        kind, i, k = key
        en = enable_inst(key)
        for edge in EDGES:
            L += [f'puts "{PATH_BEGIN} {kind} {i} {k} {edge}"',
                  f"report_checks -from [get_ports {{{starts}}}] -rise_through [get_pins {{{en}/{LATCH_EN}}}] "
                  f"-{edge}_through [get_pins {{{en}/{LATCH_OUT}}}] -to [get_ports {{q[{k}]}}] -path_delay max "
                  "-format full -fields {slew cap input_pins} -digits 6",
                  f'puts "{PATH_END}"']
    L += [f'puts "{END}"', "exit"]
    return "\n".join(L) + "\n"


# ------------------------------------------------------------------ Liberty tables
def _interp1(xs, ys, x):
    """Linear interpolation in (xs, ys), extrapolated from the first or last segment beyond the ends."""
    if len(xs) == 1:
        return ys[0]
    i = 0
    while i < len(xs) - 2 and x > xs[i + 1]:
        i += 1
    x0, x1 = xs[i], xs[i + 1]
    return ys[i] + (ys[i + 1] - ys[i]) * (x - x0) / (x1 - x0)


def table_value(t, slew, cap):
    """Value of a delay table {'index_1': slews, 'index_2': caps, 'values': rows} at (slew, cap): linear in
    the capacitance along each slew row, then linear in the slew (bilinear inside, linear outside)."""
    col = [_interp1(t["index_2"], row, cap) for row in t["values"]]
    return _interp1(t["index_1"], col, slew)


def arc_tables(lib_path, cell, out_pin, related, timing_type):
    """{'rise': table, 'fall': table} (cell_rise, cell_fall) of one timing arc of the merged Liberty, each with
    index_1 = input transition and index_2 = output capacitance."""
    from views import liberty as LB
    try:
        lib = LB.read(lib_path)
        tmpl = LB.templates(lib)
        pin = lib.group("cell", cell).group("pin", out_pin)
        arcs = [g for g in pin.groups("timing") if g.get("related_pin") == related
                and g.get("timing_type", "combinational") == timing_type]
        if len(arcs) != 1:
            raise Fail(f"{lib_path}: {cell}/{out_pin} has {len(arcs)} {timing_type} arcs from {related}, expected 1")
        out = {}
        for edge in EDGES:
            g = arcs[0].group(f"cell_{edge}")
            t = g.args and tmpl.get(g.name)
            if not t or t.get("variable_1") != "input_net_transition" \
                    or t.get("variable_2") != "total_output_net_capacitance":
                raise Fail(f"{lib_path}: {cell} {related}->{out_pin} cell_{edge}: template {g.name!r} is not "
                           "(input_net_transition, total_output_net_capacitance)")
            out[edge] = LB.read_table(g, tmpl)
            if out[edge]["shape"] != (len(out[edge]["index_1"]), len(out[edge]["index_2"])):
                raise Fail(f"{lib_path}: {cell} {related}->{out_pin} cell_{edge} is not a 2-index table")
        return out
    except LB.LibertyError as e:
        raise Fail(str(e))


# ------------------------------------------------------------------ max transition and max capacitance
# The two limit checks, as OpenSTA's report_check_types names them (its section titles) and as this gate
# prints them; the unit of each.
LIMIT_CHECKS = {"max_transition": ("max slew", "slew", "ns"),
                "max_capacitance": ("max capacitance", "capacitance", "pF")}
# report_check_types prints limits, values and slacks with -digits 6; a limit is the expected one when it is
# within this of it, a slack is limit - value within it (three roundings of the last digit, and one more)
LIMIT_TOL = 2e-6


def limits_tcl():
    """Every pin OpenSTA checks for max slew and max capacitance, with its limit, value and slack (not only the
    worst one: -max_count above any pin count)."""
    return [f'puts "{LIMITS_BEGIN}"',
            "report_check_types -max_slew -max_capacitance -verbose -max_count 1000000 -digits 6",
            f'puts "{LIMITS_END}"']


_LIM_PIN = re.compile(r"^Pin (\S+) [\^v]$")
_LIM_NUM = r"(-?\d+\.\d+)"


def parse_limit_report(text):
    """The report_check_types -max_slew -max_capacitance -verbose part of a log, between LIMITS_BEGIN and
    LIMITS_END: {'max_transition': {pin: {'limit', 'value', 'slack'}}, 'max_capacitance': {...}}. Both sections
    must be there with at least one pin each; every line must be understood; a pin listed twice in a section,
    a slack that is not limit - value or a MET/VIOLATED word that disagrees with the slack's sign fails."""
    m = re.search(rf"^{LIMITS_BEGIN}\n(.*?)^{LIMITS_END}$", text, re.M | re.S)
    if not m:
        raise Fail("no max transition / max capacitance report (report_check_types)")
    titles = {v[0]: k for k, v in LIMIT_CHECKS.items()}
    out, cur = {}, None
    lines = m.group(1).splitlines()
    i = 0
    while i < len(lines):
        l = lines[i].rstrip()
        i += 1
        if not l.strip():
            continue
        if l in titles:
            cur = titles[l]
            if cur in out:
                raise Fail(f"limit report: section {l!r} twice")
            out[cur] = {}
            continue
        pm = _LIM_PIN.match(l)
        if not pm or cur is None:
            raise Fail(f"limit report line not understood: {l.strip()!r}")
        pin = pm.group(1)
        title, word, _ = LIMIT_CHECKS[cur]
        body = lines[i:i + 4]
        i += 4
        pats = (rf"^{title}\s+{_LIM_NUM}$", rf"^{word}\s+{_LIM_NUM}$", r"^-+$",
                rf"^Slack\s+{_LIM_NUM} \((MET|VIOLATED)\)$")
        ms = [re.match(p, b.strip()) for p, b in zip(pats, body)]
        if len(body) != 4 or not all(ms):
            raise Fail(f"limit report: the entry of pin {pin} ({title}) is not understood: {body}")
        limit, value, slack = float(ms[0].group(1)), float(ms[1].group(1)), float(ms[3].group(1))
        if pin in out[cur]:
            raise Fail(f"limit report: pin {pin} twice in {title}")
        if abs(slack - (limit - value)) > LIMIT_TOL:
            raise Fail(f"limit report: pin {pin} {title}: slack {slack} is not limit - value ({limit} - {value})")
        violated = ms[3].group(2) == "VIOLATED"
        # a slack printed as -0.000000 may be either; beyond the rounding the word must follow the sign
        if (violated and slack > LIMIT_TOL) or (not violated and slack < -LIMIT_TOL):
            raise Fail(f"limit report: pin {pin} {title}: slack {slack} marked {ms[3].group(2)}")
        out[cur][pin] = {"limit": limit, "value": value, "slack": slack, "violated": violated}
    for k, (title, _, _) in LIMIT_CHECKS.items():
        if not out.get(k):
            raise Fail(f"limit report: no {title!r} section or no pin in it")
    return out


def worst_limit(entries):
    """(pin, entry) with the least slack of {pin: {'limit', 'value', 'slack'}}; the first such pin by name on a
    tie."""
    if not entries:
        raise Fail("no pin checked")
    return min(sorted(entries.items()), key=lambda kv: kv[1]["slack"])


def _lib_float(group, name, where):
    v = group.get(name)
    if v is None:
        return None
    try:
        return float(v)
    except ValueError:
        raise Fail(f"{where}: {name} {v!r} is not a number")


def expected_limits(spec, lib_path, mod):
    """What each checked pin's limit must be, and which pins must be checked, from the spec and one corner's
    merged Liberty: {'max_transition': {pin: limit}, 'max_capacitance': {pin: limit}} over every signal pin of
    every source instance (the cell's Liberty pin limit max_transition / max_capacitance, else the library's
    default_max_transition / default_max_capacitance, and the spec's block limit, the SDC's set_max_transition
    / set_max_capacitance on the design: the least of them) and every port but the clock (the spec's limit).
    Max capacitance is due at every output pin of an instance that has a limit in the Liberty and at every
    input port but the clock (the drivers); max transition at every connected pin and every port but the clock.
    Returns (limits, required): required = the pins that must appear in the report."""
    from views import liberty as LB
    b = spec["block"]
    design = {"max_transition": float(b["max_transition_ns"]), "max_capacitance": float(b["max_capacitance_pf"])}
    clk = b["clock"]["port"]
    try:
        lib = LB.read(lib_path)
        dflt = {k: _lib_float(lib, f"default_{k}", str(lib_path)) for k in LIMIT_CHECKS}
        limits = {k: {} for k in LIMIT_CHECKS}
        required = {k: set() for k in LIMIT_CHECKS}
        for pb, d in mod.port_bits():
            if pb == clk:
                continue
            limits["max_transition"][pb] = design["max_transition"]
            required["max_transition"].add(pb)
            if d == "input":
                limits["max_capacitance"][pb] = design["max_capacitance"]
                required["max_capacitance"].add(pb)
        cells = {}
        for cell, inst, pins in mod.insts:
            if cell not in cells:
                cg = lib.group("cell", cell)
                internal = [a.text for g in cg.groups("latch") + cg.groups("ff") for a in g.args]
                cells[cell] = (cg, internal)
            cg, internal = cells[cell]
            for pin in pins:
                pg = cg.group("pin", pin)
                where = f"{lib_path}: {cell}/{pin}"
                for k in LIMIT_CHECKS:
                    own = _lib_float(pg, k, where)
                    lim = own if own is not None else dflt[k]
                    if k == "max_capacitance" and pg.get("direction") != "output":
                        continue
                    limits[k][f"{inst}/{pin}"] = design[k] if lim is None else min(lim, design[k])
                    if k == "max_transition" or lim is not None:
                        required[k].add(f"{inst}/{pin}")
            # the cell's internal latch / flip-flop pins (IQ, IQN) that OpenSTA also lists: not Liberty pins, so
            # only the design's limit (OpenSTA 3.1.0 gives them neither a pin's nor the library's default)
            for q in internal:
                limits["max_transition"][f"{inst}/{q}"] = design["max_transition"]
        return limits, required
    except LB.LibertyError as e:
        raise Fail(f"{lib_path}: {e}")


def pin_nets(mod):
    """{pin name as STA prints it: net}: instance pins by the source netlist, ports by their own name."""
    out = {pb: pb for pb, _ in mod.port_bits()}
    for cell, inst, pins in mod.insts:
        for pin, net in pins.items():
            out[f"{inst}/{pin}"] = net
    return out


def check_limits(spec, reported, limits, required, nets):
    """Each check's pins against the limits they must have; returns {check: {'worst_pin', 'worst_slack', 'limit',
    'value', 'pins', 'violations': [pin], 'violating_nets': [net]}}. Fails (Fail) when a required pin is not
    checked, a pin is one the block does not have, or a limit is not the expected one; a violation is not a
    Fail here (the caller fails the corner on it, after printing every figure)."""
    out = {}
    for k, (title, _, unit) in LIMIT_CHECKS.items():
        got = reported[k]
        missing = sorted(required[k] - set(got))
        if missing:
            raise Fail(f"{title}: {len(missing)} pins not checked by STA, first {missing[:4]}")
        unknown = sorted(p for p in got if p not in limits[k])
        if unknown:
            raise Fail(f"{title}: STA checked pins the block has no limit for: {unknown[:4]}")
        wrong = [f"{p} {e['limit']:g} (expected {limits[k][p]:g})" for p, e in sorted(got.items())
                 if abs(e["limit"] - limits[k][p]) > LIMIT_TOL]
        if wrong:
            raise Fail(f"{title}: STA's limit is not the least of the Liberty's and the spec's at "
                       f"{len(wrong)} pins, first {wrong[:3]} {unit}")
        pin, w = worst_limit(got)
        # over the limit: by the figures, or by OpenSTA's own verdict (a slack within the rounding)
        viol = sorted(p for p, e in got.items() if e["value"] > e["limit"] or e.get("violated"))
        out[k] = {"worst_pin": pin, "worst_slack": w["slack"], "limit": w["limit"], "value": w["value"],
                  "pins": len(got), "violations": viol,
                  "violating_nets": sorted({nets.get(p, f"{p.split('/')[0]} (internal)") for p in viol})}
    return out


def limits_text(lim):
    """One corner's limit figures as printed: worst slack per check, its pin, and the violating nets."""
    parts = []
    for k, (_, _, unit) in LIMIT_CHECKS.items():
        v = lim[k]
        s = (f"{k.replace('_', ' ')} worst slack {v['worst_slack']:.6f} {unit} at {v['worst_pin']} "
             f"({v['value']:.6f} of {v['limit']:.6f} {unit}), {v['pins']} pins")
        if v["violations"]:
            s += f", {len(v['violations'])} over the limit on nets {' '.join(v['violating_nets'])}"
        parts.append(s)
    return "; ".join(parts)


# ------------------------------------------------------------------ report parsing
_PIN_LINE = re.compile(r"^\s*(?P<nums>(?:-?\d+\.\d+\s+){2,3}-?\d+\.\d+)\s+(?P<edge>[\^v])\s+(?P<pin>\S+)\s+"
                       r"\((?P<cell>[^()]+)\)\s*$")
_OTHER_LINES = (re.compile(r"^\s*(?:-?\d+\.\d+\s+){1,2}-?\d+\.\d+\s+(?:[\^v]\s+)?(?:clock \S+ \((?:rise|fall) edge\)"
                           r"|clock network delay \((?:ideal|propagated)\)|input external delay)\s*$"),)


def parse_path_report(text):
    """The data-arrival part of one report_checks -format full -fields {slew cap input_pins} report:
    {'points': [{'pin','cell','edge','cap','slew','delay','time'}], 'arrival': float, 'slack': float}.
    Every line of that part must be understood."""
    if re.search(r"^No paths found\.", text, re.M):
        raise Fail("no path found")
    lines = text.splitlines()
    try:
        head = next(i for i, l in enumerate(lines) if re.match(r"^\s*Cap\s+Slew\s+Delay\s+Time\s+Description\s*$", l))
        arr = next(i for i, l in enumerate(lines) if re.match(r"^\s*-?\d+\.\d+\s+data arrival time\s*$", l))
    except StopIteration:
        raise Fail("report has no column header or no data arrival time")
    if not re.match(r"^-+$", lines[head + 1].strip()):
        raise Fail("report: no rule under the column header")
    points = []
    for l in lines[head + 2:arr]:
        m = _PIN_LINE.match(l)
        if m:
            nums = [float(x) for x in m.group("nums").split()]
            cap = nums[0] if len(nums) == 4 else None
            points.append({"pin": m.group("pin"), "cell": m.group("cell"), "edge": m.group("edge"), "cap": cap,
                           "slew": nums[-3], "delay": nums[-2], "time": nums[-1]})
        elif not any(p.match(l) for p in _OTHER_LINES) and l.strip():
            raise Fail(f"report line not understood: {l.strip()!r}")
    arrival = float(lines[arr].split()[0])
    slacks = re.findall(r"^\s*(-?\d+\.\d+)\s+slack \((?:MET|VIOLATED)\)\s*$", text, re.M)
    if len(slacks) != 1:
        raise Fail(f"report has {len(slacks)} slack lines, expected 1")
    return {"points": points, "arrival": arrival, "slack": float(slacks[0])}


def _flip(e):
    return "v" if e == "^" else "^"


def check_read_path(spec, mod, rep, key, edge, table_of, tol):
    """Checks (a) to (e) of the module text on one parsed read path; returns its figures (ns).
    key: (kind, index, bit) of read_paths(); edge: the edge at the enabled driver's Z; table_of(cell, out_pin,
    in_pin, timing_type) -> {'rise': table, 'fall': table} from the corner's merged Liberty."""
    kind, i, k = key
    q = f"q[{k}]"
    en = enable_inst(key)
    pts = rep["points"]
    where = f"path {key_text(key)} ({edge} at Z)"
    nets = pin_nets(mod)
    cells = {inst: cell for cell, inst, _ in mod.insts}
    dec = set(gen.decoder_instances(spec))
    if len(pts) < 6 or pts[0]["pin"] not in start_ports(spec) or pts[0]["cell"] != "in" \
            or pts[-1]["pin"] != q or pts[-1]["cell"] != "out" or (len(pts) - 2) % 2:
        raise Fail(f"{where}: pins {[(p['pin'], p['cell']) for p in pts]}: not a path from a read input "
                   f"{start_ports(spec)} to {q} through instance input/output pairs")
    pairs = [(pts[j], pts[j + 1]) for j in range(1, len(pts) - 1, 2)]
    arcs, prev = [], pts[0]["pin"]
    for a, o in pairs:
        ia, pa = a["pin"].rsplit("/", 1) if "/" in a["pin"] else (a["pin"], "")
        io, po = o["pin"].rsplit("/", 1) if "/" in o["pin"] else (o["pin"], "")
        cell = cells.get(ia)
        if ia != io or cell is None or a["cell"] != cell or o["cell"] != cell:
            raise Fail(f"{where}: {a['pin']} ({a['cell']}) -> {o['pin']} ({o['cell']}) is not one source instance's "
                       "input and output")
        cs = spec["cells"][cell]
        if pa not in cs["inputs"] or po not in cs["outputs"]:
            raise Fail(f"{where}: {a['pin']} -> {o['pin']}: not an input and an output of {cell}")
        if nets.get(a["pin"]) != prev:
            raise Fail(f"{where}: {a['pin']} is on net {nets.get(a['pin'])}, the path's previous point drives {prev}")
        prev = nets[o["pin"]]
        arcs.append((ia, cell, pa, po, a, o))
    if prev != q:
        raise Fail(f"{where}: the last instance drives {prev}, not {q}")
    insts = [x[0] for x in arcs]
    j = next((n for n, x in enumerate(insts) if x not in dec), len(insts))
    want_tail = [en] + tail_chain(spec, key)
    if j == 0 or insts[j:] != want_tail or enable_cell(spec, key) != arcs[j][1]:
        raise Fail(f"{where}: instances {insts}, expected decoder gates then {want_tail}")
    want_pins = [(LATCH_EN, LATCH_OUT)] + [(REP_IN, LATCH_OUT)] * (len(want_tail) - 2) + [(BUF_IN, BUF_OUT)]
    if [(x[2], x[3]) for x in arcs[j:]] != want_pins:
        raise Fail(f"{where}: pins {[(x[2], x[3]) for x in arcs[j:]]} after the decoder, expected {want_pins}")
    # (d) edges: every decoder gate inverts (NAND2, AOI22, OAI21 are negative unate), the enable rises, and
    # from Z on every edge is the read's
    e = EDGES[edge]
    want_e, cur = [pts[0]["edge"]], pts[0]["edge"]
    for _ in range(j):
        want_e += [cur, _flip(cur)]
        cur = _flip(cur)
    want_e += ["^", e] + [e] * (len(pts) - len(want_e) - 2)
    edges = [p["edge"] for p in pts]
    if edges != want_e or cur != "^":
        raise Fail(f"{where}: edges {edges}, expected {want_e} (decoder gates inverting, the enable rising, "
                   f"then {e} from Z on)")
    late = float(spec["block"]["derates"]["late"])
    d = rep["arrival"] - float(spec["block"]["input_delay_ns"])
    tabs = []
    for n, (inst, cell, pa, po, a, o) in enumerate(arcs):
        if o["cap"] is None:
            raise Fail(f"{where}: no capacitance on {o['pin']}")
        ttype = "three_state_enable" if n == j else "combinational"
        tabs.append(table_value(table_of(cell, po, pa, ttype)["rise" if o["edge"] == "^" else "fall"],
                                a["slew"], o["cap"]))
    probs = []
    names = [f"{x[1]} {x[2]}->{x[3]} ({x[0]})" for x in arcs]
    if d < sum(tabs):
        probs.append(f"read delay {d:.6f} ns < sum of the arcs' tables {sum(tabs):.6f} ns ("
                     + " + ".join(f"{nm} table {t:.6f}" for nm, t in zip(names, tabs)) + ")")
    for nm, x, tab in zip(names, arcs, tabs):
        o = x[5]
        lim = max(tol["rel"] * late * tab, tol["abs_ns"])
        if abs(o["delay"] - late * tab) > lim:
            probs.append(f"STA {nm} delay {o['delay']:.6f} ns, late derate x table = {late * tab:.6f} ns "
                         f"(off by more than {lim:.6f})")
    total = sum(p["delay"] for p in pts)
    if abs(total - d) > SUM_TOL_NS:
        probs.append(f"delays of the report add up to {total:.6f} ns, arrival - input delay = {d:.6f} ns")
    name = (f"{pts[0]['pin']}->{'->'.join(insts[:j])}->{en}/{LATCH_EN}->{LATCH_OUT}"
            f"{''.join('->' + r for r in tail_chain(spec, key)[:-1])}->{tail_chain(spec, key)[-1]}->{q} "
            f"({'1' if edge == 'rise' else '0'} read)")
    if probs:
        raise Fail(f"{name}: " + "; ".join(probs))
    reps = arcs[j + 1:-1]
    return {"path": name, "key": list(key), "read_delay_ns": d, "slack_ns": rep["slack"],
            "decoder_gates": j, "decoder_ns": sum(x[5]["delay"] for x in arcs[:j]), "decoder_table_ns": sum(tabs[:j]),
            "te_z_ns": arcs[j][5]["delay"], "te_z_table_ns": tabs[j],
            "buf_ns": pts[-2]["delay"], "buf_table_ns": tabs[-1],
            "rep_ns": sum(x[5]["delay"] for x in reps) if reps else None,
            "rep_table_ns": sum(tabs[j + 1:-1]) if reps else None,
            "te_slew_ns": arcs[j][4]["slew"], "latch_load_pf": arcs[j][5]["cap"],
            "bitline_cap_pf": pts[-4]["cap"], "bitline_slew_ns": pts[-3]["slew"], "q_cap_pf": pts[-2]["cap"]}


def worst_read(paths):
    """The read path with the largest read delay of [{'path', 'read_delay_ns', ...}]."""
    if not paths:
        raise Fail("no read path")
    return max(paths, key=lambda p: p["read_delay_ns"])


def check_slack(corner, setup_wns, hold_wns):
    """Fail on a negative worst setup or hold slack (0 passes)."""
    if setup_wns < 0 or hold_wns < 0:
        raise Fail(f"corner {corner}: negative slack (setup {setup_wns}, hold {hold_wns} ns)")


def parse_sta_log(text, spec):
    """Reading section: any Error or Warning line fails. Analysis: any Error line fails; check_setup's
    warnings are counted and returned (not a failure: see the module text). Returns the worst slacks and
    {(w, k, edge): report text} of every read path."""
    if END not in text or READ_END not in text or CHECK_BEGIN not in text or CHECK_END not in text:
        raise Fail("sta stopped before the end of its script")
    reading, rest = text.split(READ_END, 1)
    bad = [l for l in reading.splitlines() if re.match(r"^\s*(Error|Warning)\b", l)]
    if bad:
        raise Fail(f"{len(bad)} error/warning lines while reading, first: {bad[0].strip()}")
    bad = [l for l in rest.splitlines() if re.match(r"^\s*Error\b", l)]
    if bad:
        raise Fail(f"{len(bad)} error lines, first: {bad[0].strip()}")
    ann, rest2 = rest.split(CHECK_BEGIN, 1)
    check, _ = rest2.split(CHECK_END, 1)
    m1 = re.search(r"Found (\d+) unannotated drivers\.\n((?:[ \t]+\S+\n)*)", ann)
    m2 = re.search(r"Found (\d+) partially unannotated drivers\.", ann)
    if not m1 or not m2:
        raise Fail("no report_parasitic_annotation result")
    unann = m1.group(2).split()
    if len(unann) != int(m1.group(1)):
        raise Fail(f"report_parasitic_annotation: {m1.group(1)} unannotated drivers, {len(unann)} listed")
    # the clock port drives nothing inside the block (block/gen.py), so it has no parasitics
    extra = [u for u in unann if u != spec["block"]["clock"]["port"]]
    if extra or int(m2.group(1)):
        raise Fail(f"unannotated drivers {extra}, {m2.group(1)} partly annotated drivers")
    checks = {}
    for m in re.finditer(r"^Warning: There (?:is|are) (\d+) ([^.]+)\.", check, re.M):
        checks[m.group(2)] = int(m.group(1))
    out = {"check_setup": checks}
    for key in ("SETUP", "HOLD"):
        m = re.search(rf"^LLSC_WNS_{key} (\S+)$", text, re.M)
        if not m:
            raise Fail(f"no worst {key.lower()} slack line")
        try:
            out[key.lower() + "_wns_ns"] = float(m.group(1))
        except ValueError:
            raise Fail(f"worst {key.lower()} slack {m.group(1)!r} is not a number")
    reports = {}
    for m in re.finditer(rf"^{PATH_BEGIN} ([ws]) (\d+) (\d+) (rise|fall)\n(.*?)^{PATH_END}$", text, re.M | re.S):
        key = ((m.group(1), int(m.group(2)), int(m.group(3))), m.group(4))
        if key in reports:
            raise Fail(f"read path {key} reported twice")
        reports[key] = m.group(5)
    want = [(key, e) for key in read_paths(spec) for e in EDGES]
    missing = [k for k in want if k not in reports]
    if missing or len(reports) != len(want):
        raise Fail(f"{len(reports)} read path reports, expected {len(want)}; missing {missing[:4]}")
    out["reports"] = reports
    return out


def run(cmd, log, cwd):
    try:
        r = subprocess.run(cmd, cwd=cwd, capture_output=True, text=True, timeout=TIMEOUT_S, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise Fail(f"{cmd[0]} timed out after {TIMEOUT_S} s")
    text = r.stdout + r.stderr
    Path(log).write_text(text)
    if r.returncode != 0:
        first = [l.strip() for l in text.splitlines() if re.match(r"^\s*\[?(Error|ERROR)", l)][:1]
        raise Fail(f"{cmd[0]} exited {r.returncode}" + (f", {first[0]}" if first else ""))
    return text


def corner_result(spec, corner, lib, text, tol, mod):
    r = parse_sta_log(text, spec)
    limits, required = expected_limits(spec, lib, mod)
    lim = check_limits(spec, parse_limit_report(text), limits, required, pin_nets(mod))
    probs = [f"over the limit: {limits_text(lim)}"] if any(v["violations"] for v in lim.values()) else []
    reads = []
    try:
        parsed = {}
        for (key, edge), rep in sorted(r["reports"].items()):
            try:
                parsed[(key, edge)] = parse_path_report(rep)
            except Fail as e:
                raise Fail(f"read path {key_text(key)} ({edge} at Z): {e}")
        table_of = lib_tables(lib)
        for (key, edge), rep in parsed.items():
            reads.append(check_read_path(spec, mod, rep, key, edge, table_of, tol))
        worst = worst_read(reads)
        check_slack(corner, r["setup_wns_ns"], r["hold_wns_ns"])
    except Fail as e:
        probs.append(str(e))
    if probs:
        raise Fail("; ".join(probs))
    return {"liberty": str(lib), "check_setup": r["check_setup"], "setup_wns_ns": r["setup_wns_ns"],
            "hold_wns_ns": r["hold_wns_ns"], "read_delay_worst_ns": worst["read_delay_ns"], "worst": worst,
            "reads": reads, "limits": lim}


def lib_tables(lib):
    """table_of(cell, out_pin, in_pin, timing_type) for check_read_path: arc_tables of one merged Liberty, each
    arc read once."""
    cache = {}

    def table_of(cell, out_pin, in_pin, ttype):
        k = (cell, out_pin, in_pin, ttype)
        if k not in cache:
            cache[k] = arc_tables(lib, cell, out_pin, in_pin, ttype)
        return cache[k]
    return table_of


def tool_version(tool):
    """The tool's own version line (`<tool> -version`), for the report; a tool that gives none fails."""
    try:
        r = subprocess.run([tool, "-version"], capture_output=True, text=True, timeout=60, stdin=subprocess.DEVNULL)
    except (OSError, subprocess.TimeoutExpired) as e:
        raise Fail(f"{tool} -version did not run: {e}")
    lines = [l.strip() for l in (r.stdout + r.stderr).splitlines() if l.strip()]
    if r.returncode != 0 or not lines:
        raise Fail(f"{tool} -version gave no version (exit {r.returncode})")
    return lines[-1]


def _rep_ps(wr, key):
    return "-" if wr.get(key) is None else f"{wr[key] * 1000:.1f}"


def corner_line(c, v):
    """The figures of one passing corner, as printed and as the report's row gives them."""
    wr = v["worst"]
    rep = "" if wr.get("rep_table_ns") is None else f" + repeater table {wr['rep_table_ns'] * 1000:.1f}"
    return (f"read delay {wr['read_delay_ns'] * 1000:.1f} ps ({wr['path']}; decoder tables "
            f"{wr['decoder_table_ns'] * 1000:.1f} ({wr['decoder_gates']} gates) + TE->Z table "
            f"{wr['te_z_table_ns'] * 1000:.1f}{rep} + buffer table {wr['buf_table_ns'] * 1000:.1f} ps at enabled "
            f"driver load {wr['latch_load_pf'] * 1000:.2f} fF, bit-line {wr['bitline_cap_pf'] * 1000:.2f} fF), setup WNS "
            f"{v['setup_wns_ns']:.3f} ns, hold WNS "
            f"{v['hold_wns_ns']:.3f} ns, {len(v['reads'])} read paths checked; {limits_text(v['limits'])}")


def _design_text(spec):
    b = spec["block"]
    n, S = gen.segment_words(spec), gen.segments(spec)
    dec = (f"The word selects (te), segment selects (ts) and write enables are decoded inside the block from raddr / re "
           f"and waddr / we by {ROLES['inv']}, {ROLES['nand2']}, {ROLES['aoi22']} and {ROLES['oai21']} (block/gen.py).")
    if S < 2:
        return f"The {b['words']} latches of each bit drive its bit-line. {dec}"
    return (f"Each bit-line is split into {S} segments of {n} latches; a repeater ({ROLES['repeater']}, held "
            f"transparent, enabled by the segment's decoded select) joins each segment to the bit-line. {dec}")


def _no_pin_cap_text(spec, results):
    """A sentence naming the 3-state drivers whose output pin has no capacitance in a corner's Liberty (their
    off-state capacitance is then left out of every shared net's load), or nothing."""
    from views import liberty as LB
    cells = sorted({enable_cell(spec, key) for key in read_paths(spec)})
    bare = set()
    for v in results.values():
        try:
            lib = LB.read(v["liberty"])
            bare |= {c for c in cells if lib.group("cell", c).group("pin", LATCH_OUT).get("capacitance") is None}
        except LB.LibertyError as e:
            raise Fail(f"{v['liberty']}: {e}")
    if not bare:
        return ""
    return (f" The Liberty gives the {LATCH_OUT} pin of {', '.join(sorted(bare))} no capacitance, so the "
            "off-state capacitance of the other drivers on a shared net is not in the loads below (the list of "
            "what is not met).")


def write_report(path, spec, results, info):
    """The committed report of one passing run (reports/block_sta.md): the command, its UTC date, the tools,
    per corner the read delay with the figures behind it, and the worst slack of each limit check."""
    b = spec["block"]
    L = ["# Block STA: read delay from the read address through the decoder and a shared bit-line, max transition "
         "and max capacitance", "",
         f"Made by `{info['command']}` on {info['date']} ({info['seconds']:.1f} s; OpenSTA {info['sta']}, "
         f"OpenROAD {info['openroad']}). Inputs: the routed block of `python -m block.run` "
         f"(build/block/results/.../6_final.odb and 6_final.v), the merged Liberty of each corner "
         f"(build/lib/<library>__<corner>.lib, `python -m views.merge` from the committed cells/*/*.lib) and "
         f"block/constraint.sdc. Parasitics are estimated from global routing with the platform's layer RC "
         f"(not an extraction of the detailed routes). Each bit's latches, repeaters and read buffer are placed as "
         f"one column (block/place_columns.tcl), so each bit-line and segment is a short line. "
         f"{_design_text(spec)}", "",
         "Read delay of a path: its arrival at q[b] minus the SDC input delay on raddr and re, for the paths "
         "raddr[i] or re -> decoder gates -> latch TE rising -> Z -> (segment -> repeater D -> Z ->) bit-line -> "
         "buffer A -> X -> q[b] of every word, and on split bit-lines raddr[i] or re -> decoder gates -> repeater "
         "TE rising -> Z -> bit-line -> buffer -> q[b] of every segment (a read needs both enables). The enabled "
         "driver's load is the capacitance on its Z (the segment, or the bit-line). The corner's read delay is "
         "the largest over every word, segment, bit and read value (Z rising and falling); the row gives that "
         "worst path. Every path was checked against the Liberty table of each of its arcs (decoder gates, "
         "enable, repeater, buffer; block/sta.py, checks a to e) before it was counted. The STA columns are "
         "OpenSTA's arc delays on that path, with "
         f"the late derate {float(b['derates']['late']):g} (spec block.derates.late); the table "
         "columns are the Liberty tables at the slew and capacitance STA reports there.", "",
         "| corner | process, VDD, T | rc | read delay (ps) | worst path | decoder, STA (ps) | decoder tables (ps) | "
         "TE->Z, STA (ps) | TE->Z table (ps) | "
         "repeater D->Z, STA (ps) | repeater table (ps) | buffer A->X, STA (ps) | buffer table (ps) | "
         "enabled driver load (fF) | bit-line cap (fF) | read paths | setup WNS (ns) | hold WNS (ns) |",
         "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for c, v in results.items():
        wr = v["worst"]
        cs = spec["corners"][c]
        L.append(f"| {c} | {cs.get('process')}, {float(cs.get('vdd')):g} V, {cs.get('temp')} C | {v['rc']} | "
                 f"{wr['read_delay_ns'] * 1000:.1f} | {wr['path']} | {wr['decoder_ns'] * 1000:.1f} | "
                 f"{wr['decoder_table_ns'] * 1000:.1f} | {wr['te_z_ns'] * 1000:.1f} | "
                 f"{wr['te_z_table_ns'] * 1000:.1f} | {_rep_ps(wr, 'rep_ns')} | {_rep_ps(wr, 'rep_table_ns')} | "
                 f"{wr['buf_ns'] * 1000:.1f} | {wr['buf_table_ns'] * 1000:.1f} | {wr['latch_load_pf'] * 1000:.2f} "
                 f"| {wr['bitline_cap_pf'] * 1000:.2f} | {len(v['reads'])} | {v['setup_wns_ns']:.3f} | "
                 f"{v['hold_wns_ns']:.3f} |")
    L += ["", "Max transition and max capacitance: every pin OpenSTA checks (report_check_types), each against "
          "the least of its Liberty limit (pin max_transition / max_capacitance, else the library's "
          f"default_max_transition) and the spec's block limits ({float(b['max_transition_ns']):g} ns, "
          f"{float(b['max_capacitance_pf']):g} pF, set on the design by the SDC); the gate fails a corner with a "
          f"pin over its limit.{_no_pin_cap_text(spec, results)} Worst slack of each check, the pin and its value "
          "and limit:", "",
          "| corner | max transition worst slack (ns) | pin | transition (ns) | limit (ns) | pins | "
          "max capacitance worst slack (fF) | pin | capacitance (fF) | limit (fF) | pins | over a limit |",
          "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for c, v in results.items():
        t, k = v["limits"]["max_transition"], v["limits"]["max_capacitance"]
        over = sorted(set(t["violating_nets"]) | set(k["violating_nets"]))
        L.append(f"| {c} | {t['worst_slack']:.6f} | {t['worst_pin']} | {t['value']:.6f} | {t['limit']:.6f} | "
                 f"{t['pins']} | {k['worst_slack'] * 1000:.3f} | {k['worst_pin']} | {k['value'] * 1000:.3f} | "
                 f"{k['limit'] * 1000:.3f} | {k['pins']} | {' '.join(over) or 'none'} |")
    notes = sorted({f"{n} {k}" for v in results.values() for k, n in v["check_setup"].items()})
    L += ["", f"Not timed (check_setup): {', '.join(notes) or 'nothing'}; the latch write checks are not "
          "timed (the decoded GATE lines are not clocks in this SDC).", ""]
    text = provenance.append_section("\n".join(L))
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--report", type=Path, help="also write the markdown report of this run there (only when "
                                                "every corner passes), e.g. reports/block_sta.md")
    a = ap.parse_args(argv)
    command = "python -m block.sta" + (f" --report {a.report}" if a.report else "")
    date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    t0 = time.monotonic()
    verdicts, results, rcs = {}, {}, {}
    try:
        spec = load_spec()
        for tool in ("sta", "openroad"):
            if shutil.which(tool) is None:
                raise Fail(f"{tool} not on PATH")
        odb, verilog = final_paths(spec)
        for f in (odb, verilog, gen.SDC):
            if not f.is_file() or f.stat().st_size == 0:
                raise Fail(f"{f} missing (run python -m block.run first)")
            provenance.note_file(f)
        try:
            mod = vnet.read(gen.NETLIST)
        except vnet.NetlistError as e:
            raise Fail(f"source netlist {gen.NETLIST}: {e}")
        provenance.note_file(gen.NETLIST)
        corners = liberty_corners(spec)
        if not corners:
            raise Fail("spec corners.liberty_corners is empty")
        libs = paths(spec)["lib"]
        tol = spec["tolerances"]["liberty_regen"]
        if STA_DIR.exists():
            shutil.rmtree(STA_DIR)
        STA_DIR.mkdir(parents=True)
        if not (platform.PLATFORM_DIR / "fastroute.tcl").is_file():
            raise Fail(f"{platform.PLATFORM_DIR / 'fastroute.tcl'} missing")
        typ = typical_corner(spec)
        # parasitics once per rc corner; a failure there fails every corner that uses that rc corner
        spefs, rc_fail = {}, {}
        for c in corners:
            rc = rcs[c] = spec["corners"][c]["rc"]
            if rc in spefs or rc in rc_fail:
                continue
            spef = STA_DIR / f"{rc}.spef"
            tcl = STA_DIR / f"rc_{rc}.tcl"
            log = STA_DIR / f"rc_{rc}.log"
            try:
                if not libs[typ].is_file() or libs[typ].stat().st_size == 0:
                    raise Fail(f"merged Liberty of the typical corner {typ} missing: {libs[typ]} (it links the "
                               "design for the parasitics; python -m views.merge)")
                tcl.write_text(rc_tcl(odb, rc, spef, libs[typ]))
                text = run(["openroad", "-no_init", "-exit", str(tcl)], log, STA_DIR)
                if END not in text or re.search(r"^\[?ERROR", text, re.M) or not spef.is_file():
                    raise Fail(f"parasitics of rc {rc} not written (log {log})")
                spefs[rc] = spef
            except Fail as e:
                rc_fail[rc] = f"parasitics of rc corner {rc}: {e}"
        # every corner runs, also after another one failed; each gets its verdict, the run fails at the end
        for c in corners:
            rc = rcs[c]
            log = STA_DIR / f"{c}.log"
            try:
                if not libs[c].is_file() or libs[c].stat().st_size == 0:
                    raise Fail(f"merged Liberty of corner {c} missing: {libs[c]} (python -m views.merge)")
                provenance.note_file(libs[c])
                if rc in rc_fail:
                    raise Fail(rc_fail[rc])
                tcl = STA_DIR / f"{c}.tcl"
                tcl.write_text(sta_tcl(spec, c, libs[c], verilog, spefs[rc], rc))
                text = run(["sta", "-no_splash", "-exit", str(tcl)], log, STA_DIR)
                results[c] = dict(rc=rc, **corner_result(spec, c, libs[c], text, tol, mod))
                verdicts[c] = (True, corner_line(c, results[c]))
            except Fail as e:
                verdicts[c] = (False, f"{e}" + (f" (log {log})" if log.is_file() else ""))
            except Exception as e:   # a crash is a failure of that corner
                verdicts[c] = (False, f"crashed: {type(e).__name__}: {e}")
        missing = [c for c in corners if c not in verdicts]
        if missing:
            raise Fail(f"no verdict for corners {missing}")
    except (Fail, SystemExit) as e:
        msg = str(e)
        if isinstance(e, SystemExit) and isinstance(e.code, int):
            msg = f"exit {e.code}"
        print(f"FAIL block_sta: {msg.replace('FAIL: ', '')} ({time.monotonic() - t0:.1f} s)")
        return 1
    for c in corners:
        ok, text = verdicts[c]
        print(f"  corner {c} (rc {rcs[c]}): {'pass' if ok else 'FAIL'}: {text}")
    failed = [c for c in corners if not verdicts[c][0]]
    if failed:
        passed = [c for c in corners if verdicts[c][0]]
        print(f"FAIL block_sta: corner{'s' if len(failed) > 1 else ''} {', '.join(failed)} failed: "
              + "; ".join(f"{c}: {verdicts[c][1]}" for c in failed)
              + f" (passed: {', '.join(passed) or 'none'}; {time.monotonic() - t0:.1f} s)")
        return 1
    seconds = time.monotonic() - t0
    info = {"command": command, "date": date, "seconds": round(seconds, 1)}
    try:
        if a.report:
            info.update(sta=tool_version("sta"), openroad=tool_version("openroad"))
            write_report(a.report, spec, results, info)
    except (Fail, OSError, provenance.ProvenanceError) as e:
        print(f"FAIL block_sta: every corner passed, but the report {a.report} was not written: {e}")
        return 1
    (STA_DIR / "sta_summary.json").write_text(json.dumps({"run": info, "corners": results}, indent=1) + "\n")
    parts = [f"{c} (rc {v['rc']}): {corner_line(c, v)}" for c, v in results.items()]
    notes = sorted({f"{n} {k}" for v in results.values() for k, n in v["check_setup"].items()})
    n_paths = sum(len(v["reads"]) for v in results.values())
    print(f"PASS block_sta: {n_paths} read paths checked against the Liberty tables; " + "; ".join(parts)
          + f"; not timed (check_setup): {', '.join(notes) or 'nothing'}"
          + (f"; report {a.report}" if a.report else "") + f" ({seconds:.1f} s)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
