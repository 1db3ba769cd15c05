"""Static timing of the routed block with OpenSTA (sta) at every spec liberty corner.

1. Parasitics per rc corner (spec corners.<c>.rc): OpenROAD reads the routed database 6_final.odb (with the
   typical corner's Liberty, which only links the design here), sources
   the rc corner's layer RC script (build/block/platform/rc/<rc>.tcl, the file the spec's
   rc_corners.<rc>.block names) and the platform's routing-layer setup, global-routes and writes a SPEF
   (estimate_parasitics -global_routing). These are global-route estimates, not an extraction of the
   detailed routes.
2. Per liberty corner, a generated script build/block/sta/<corner>.tcl: read_liberty the corner's merged
   Liberty, read_verilog the flow's 6_final.v, link, read_sdc block/constraint.sdc, read_spef the corner's
   rc SPEF; then report_parasitic_annotation, check_setup, the worst setup and hold slack, and for every
   word w and bit b the read path te[w] -> lat_w<w>_b<b>/Z -> bit-line -> q[b] (max delay).
The read delay of a path = its arrival at q[b] minus the input delay the SDC puts on te[w].

FAIL on: a missing input, a tool exit other than 0, any line of the sta log starting with "Error" or
"Warning" (read errors included), an unannotated or partly annotated driver, a missing read path, a
negative setup or hold slack, or an unparsed result line.
Not timed: the latch write checks (D against the GATE falling edge): the GATE lines are ports with input
delays, not clocks, in this SDC.

Run: python -m block.sta
Output: build/block/sta/{rc_<rc>.tcl,<rc>.spef,<corner>.tcl,<corner>.log}, sta_summary.json
"""
import json
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from block import gen, platform
from block.library import BLOCK_BUILD, cell_set, liberty_corners, load_spec, typical_corner

STA_DIR = BLOCK_BUILD / "sta"
END = "END_OF_LLSC_STA"
READ_END = "LLSC_READS_DONE"
CHECK_BEGIN = "LLSC_CHECK_SETUP_BEGIN"
CHECK_END = "LLSC_CHECK_SETUP_END"
TIMEOUT_S = 600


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
    b = spec["block"]
    return [(f"te[{w}]", f"lat_w{w}_b{k}/Z", f"q[{k}]") for w in range(int(b["words"]))
            for k in range(int(b["bits"]))]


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
    for frm, thr, to in read_paths(spec):
        L += [f"set ps [find_timing_paths -from [get_ports {{{frm}}}] -through [get_pins {{{thr}}}] "
              f"-to [get_ports {{{to}}}] -path_delay max]",
              "if {[llength $ps] != 1} { puts \"LLSC_READ_MISSING " + f"{frm} {thr} {to}" + "\" } else {",
              "  set p [lindex $ps 0]",
              "  set last [lindex [get_property $p points] end]",
              f"  puts \"LLSC_READ {frm} {thr} {to} [get_property $last arrival] [get_property $p slack]\"",
              "}"]
    L += [f"report_checks -from [get_ports {{{read_paths(spec)[0][0]}}}] -through [get_pins {{{read_paths(spec)[0][1]}}}] "
          f"-to [get_ports {{{read_paths(spec)[0][2]}}}] -path_delay max -format full_clock_expanded -digits 4",
          f'puts "{END}"', "exit"]
    return "\n".join(L) + "\n"


def worst_read(paths):
    """The largest read delay of [(name, delay_ns)] -> (name, delay)."""
    if not paths:
        raise Fail("no read path")
    return max(paths, key=lambda p: p[1])


def check_slack(corner, setup_wns, hold_wns):
    """Fail on a negative worst setup or hold slack (0 passes)."""
    if setup_wns < 0 or hold_wns < 0:
        raise Fail(f"corner {corner}: negative slack (setup {setup_wns}, hold {hold_wns} ns)")


def parse_sta_log(text, spec):
    """Reading section: any Error or Warning line fails. Analysis: any Error line fails; check_setup's
    warnings are counted and returned (not a failure: see the module text)."""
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
    miss = re.findall(r"^LLSC_READ_MISSING (.*)$", text, re.M)
    if miss:
        raise Fail(f"read paths not found: {miss}")
    for key in ("SETUP", "HOLD"):
        m = re.search(rf"^LLSC_WNS_{key} (\S+)$", text, re.M)
        if not m:
            raise Fail(f"no worst {key.lower()} slack line")
        try:
            out[key.lower() + "_wns_ns"] = float(m.group(1))
        except ValueError:
            raise Fail(f"worst {key.lower()} slack {m.group(1)!r} is not a number")
    reads = []
    for m in re.finditer(r"^LLSC_READ (\S+) (\S+) (\S+) (\S+) (\S+)$", text, re.M):
        try:
            reads.append((f"{m.group(1)}->{m.group(2)}->{m.group(3)}", float(m.group(4)), float(m.group(5))))
        except ValueError:
            raise Fail(f"read path line not understood: {m.group(0)}")
    want = len(read_paths(spec))
    if len(reads) != want:
        raise Fail(f"{len(reads)} read path results, expected {want}")
    out["reads"] = reads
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


def main(argv=None):
    t0 = time.monotonic()
    try:
        spec = load_spec()
        for tool in ("sta", "openroad"):
            if shutil.which(tool) is None:
                raise Fail(f"{tool} not on PATH")
        odb, verilog = final_paths(spec)
        for f in (odb, verilog, gen.SDC):
            if not f.is_file() or f.stat().st_size == 0:
                raise Fail(f"{f} missing (run python -m block.run first)")
        if STA_DIR.exists():
            shutil.rmtree(STA_DIR)
        STA_DIR.mkdir(parents=True)
        corners = liberty_corners(spec)
        env_layers = platform.PLATFORM_DIR / "fastroute.tcl"
        if not env_layers.is_file():
            raise Fail(f"{env_layers} missing")
        spefs = {}
        for c in corners:
            rc = spec["corners"][c]["rc"]
            if rc in spefs:
                continue
            spef = STA_DIR / f"{rc}.spef"
            tcl = STA_DIR / f"rc_{rc}.tcl"
            tcl.write_text(rc_tcl(odb, rc, spef, platform.PLATFORM_DIR / "lib" / f"{typical_corner(spec)}.lib"))
            text = run(["openroad", "-no_init", "-exit", str(tcl)], STA_DIR / f"rc_{rc}.log", STA_DIR)
            if END not in text or re.search(r"^\[?ERROR", text, re.M) or not spef.is_file():
                raise Fail(f"parasitics of rc {rc} not written (log {STA_DIR / f'rc_{rc}.log'})")
            spefs[rc] = spef
        results = {}
        for c in corners:
            rc = spec["corners"][c]["rc"]
            lib = platform.PLATFORM_DIR / "lib" / f"{c}.lib"
            if not lib.is_file():
                raise Fail(f"Liberty of corner {c} missing: {lib}")
            tcl = STA_DIR / f"{c}.tcl"
            tcl.write_text(sta_tcl(spec, c, lib, verilog, spefs[rc], rc))
            log = STA_DIR / f"{c}.log"
            try:
                text = run(["sta", "-no_splash", "-exit", str(tcl)], log, STA_DIR)
                r = parse_sta_log(text, spec)
            except Fail as e:
                raise Fail(f"corner {c}: {e} (log {log})")
            in_delay = float(spec["block"]["input_delay_ns"])
            reads = [(n, a - in_delay) for n, a, s in r["reads"]]
            wname, wdelay = worst_read(reads)
            results[c] = {"rc": rc, "liberty": str(lib), "check_setup": r["check_setup"],
                          "setup_wns_ns": r["setup_wns_ns"],
                          "hold_wns_ns": r["hold_wns_ns"], "read_delay_worst_ns": round(wdelay, 6),
                          "read_path_worst": wname, "reads_ns": {n: round(d, 6) for n, d in reads}}
            check_slack(c, r["setup_wns_ns"], r["hold_wns_ns"])
        (STA_DIR / "sta_summary.json").write_text(json.dumps({"cell_set": cell_set(), "corners": results},
                                                             indent=1) + "\n")
    except Fail as e:
        print(f"FAIL block_sta: {e} ({time.monotonic() - t0:.1f} s)")
        return 1
    except SystemExit as e:
        print(f"FAIL block_sta: {e} ({time.monotonic() - t0:.1f} s)")
        return 1
    parts = [f"{c} (rc {v['rc']}): read delay {v['read_delay_worst_ns'] * 1000:.1f} ps worst "
             f"({v['read_path_worst']}), setup WNS {v['setup_wns_ns']:.3f} ns, hold WNS {v['hold_wns_ns']:.3f} ns"
             for c, v in results.items()]
    notes = sorted({f"{n} {k}" for v in results.values() for k, n in v["check_setup"].items()})
    print(f"PASS block_sta ({cell_set()} cells): " + "; ".join(parts)
          + f"; not timed (check_setup): {', '.join(notes) or 'nothing'} ({time.monotonic() - t0:.1f} s)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
