"""Block gate: OpenROAD-flow-scripts places and routes the llsc block, then the routed result is checked
and signed off.

Steps (each one must pass; the first failure ends the run with FAIL):
 1. block/src/llsc_blk.v and block/constraint.sdc equal what spec/library.yaml gives (block/gen.py);
 2. the platform folder and design config are written (block/platform.py) for the project's cells
    (block/library.py; a missing cell LEF, GDS, schematic or merged Liberty fails here);
 3. the flow runs: make -f $FLOW_HOME/Makefile DESIGN_CONFIG=build/block/config.mk, with a fixed OR_SEED
    and NUM_CORES = the cores this process may use, capped by LLSC_BLOCK_MAX_CORES (default 2; a resource
    setting, it changes no check), after the old results are removed;
 4. the final DEF holds every source instance with its master, nothing else but tap and fill cells, and
    spec block.words x block.bits latch drivers; every shared net (bit-line segment or bit-line) is there
    with all its 3-state drivers (latches, or the segments' repeaters); every
    supply pin (LEF USE POWER/GROUND) of every source instance is on the VPWR or VGND special net;
 5. the detailed router reports 0 violations (log line and metrics JSON both read);
 6. in every row the tap cell centres are at most spec template.tap_spacing_max apart, and each row has one;
 7. the merged GDS's top cell uses only the layer map's kit layer numbers, every other layer is one of the
    cells' own; the sign-off copy build/block/llsc_blk.gds gets each pin shape (datatype 16) copied to
    the drawing datatype 20, so that the KLayout deck sees the pin metal;
 8. block/signoff_block.py: Magic full DRC, the KLayout deck, and Magic extraction + netgen LVS against
    the SOURCE netlist (block/src/llsc_blk.v) with the cells' schematics.
Run time of each step is printed and written to build/block/run_summary.json.

Run: python -m block.run        (from the repository root)
"""
import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from block import gen, platform
from block import netlist as vnet
from block.library import (BLOCK_BUILD, GROUND_NET, POWER_NET, SUPPLY_PINS, env_path, load_spec, role_cells,
                           word_latch)

FLOW_TIMEOUT_S = 3600   # safety net only; a time-out is a FAIL


class Fail(Exception):
    pass


def num_cores():
    try:
        n = len(os.sched_getaffinity(0))
    except AttributeError:
        n = os.cpu_count() or 1
    cap = os.environ.get("LLSC_BLOCK_MAX_CORES", "2")
    try:
        cap = int(cap)
    except ValueError:
        raise Fail(f"LLSC_BLOCK_MAX_CORES={cap!r} is not an integer")
    if cap < 1:
        raise Fail(f"LLSC_BLOCK_MAX_CORES={cap} < 1")
    return max(1, min(n, cap))


def result_dir(spec):
    name = spec["block"]["name"]
    return (BLOCK_BUILD / "results" / platform.PLATFORM_NAME / name / "base",
            BLOCK_BUILD / "logs" / platform.PLATFORM_NAME / name / "base",
            BLOCK_BUILD / "reports" / platform.PLATFORM_NAME / name / "base")


# ------------------------------------------------------------------ DEF reading
def parse_def(path):
    """{'units': int, 'components': {name: (master, x, y, orient)}, 'rows': [(name, site, x, y, n, step)],
    'nets': {name: [(inst, pin)]}}"""
    p = Path(path)
    if not p.is_file():
        raise Fail(f"{p}: no such file")
    text = p.read_text()
    m = re.search(r"^UNITS\s+DISTANCE\s+MICRONS\s+(\d+)\s*;", text, re.M)
    if not m:
        raise Fail(f"{p}: no UNITS DISTANCE MICRONS line")
    units = int(m.group(1))
    sec = re.search(r"^COMPONENTS\s+(\d+)\s*;(.*?)^END COMPONENTS", text, re.M | re.S)
    if not sec:
        raise Fail(f"{p}: no COMPONENTS section")
    comps = {}
    for st in sec.group(2).split(";"):
        st = " ".join(st.split())
        if not st:
            continue
        cm = re.match(r"^- (\S+) (\S+) .*?\+ (?:PLACED|FIXED) \( (-?\d+) (-?\d+) \) (\S+)", st)
        if not cm:
            raise Fail(f"{p}: component not understood (unplaced?): {st[:100]!r}")
        comps[cm.group(1)] = (cm.group(2), int(cm.group(3)), int(cm.group(4)), cm.group(5))
    if len(comps) != int(sec.group(1)):
        raise Fail(f"{p}: COMPONENTS says {sec.group(1)}, read {len(comps)}")
    rows = []
    for rm in re.finditer(r"^ROW\s+(\S+)\s+(\S+)\s+(-?\d+)\s+(-?\d+)\s+\S+\s+DO\s+(\d+)\s+BY\s+1\s+STEP\s+(\d+)\s+0\s*;",
                          text, re.M):
        rows.append((rm.group(1), rm.group(2), int(rm.group(3)), int(rm.group(4)), int(rm.group(5)), int(rm.group(6))))
    if not rows:
        raise Fail(f"{p}: no ROW line")
    nsec = re.search(r"^NETS\s+(\d+)\s*;(.*?)^END NETS", text, re.M | re.S)
    if not nsec:
        raise Fail(f"{p}: no NETS section")
    nets = {}
    for st in nsec.group(2).split(";"):
        st = st.strip()
        if not st:
            continue
        nm = re.match(r"^-\s+(\S+)", st)
        if not nm:
            raise Fail(f"{p}: net not understood: {st[:80]!r}")
        head = st.split("+", 1)[0]
        conns = re.findall(r"\(\s*(\S+)\s+(\S+)\s*\)", head)
        nets[nm.group(1).replace("\\", "")] = conns
    specials = {}
    ssec = re.search(r"^SPECIALNETS\s+(\d+)\s*;(.*?)^END SPECIALNETS", text, re.M | re.S)
    if ssec:
        for st in ssec.group(2).split(";"):
            st = st.strip()
            nm = re.match(r"^-\s+(\S+)", st)
            if not nm:
                continue
            head = re.split(r"\s\+\s", st, maxsplit=1)[0]
            specials[nm.group(1)] = re.findall(r"\(\s*(\S+)\s+(\S+)\s*\)", head)
    return {"units": units, "components": comps, "rows": rows, "nets": nets, "specials": specials}


def lef_supply_pins(lef_text):
    """{macro: [pin names with USE POWER or USE GROUND]}"""
    out = {}
    for m in re.finditer(r"^MACRO\s+(\S+)\s*$(.*?)^END\s+\1\s*$", lef_text, re.M | re.S):
        pins = re.findall(r"^\s*PIN\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", m.group(2), re.M | re.S)
        out[m.group(1)] = [p for p, body in pins if re.search(r"^\s*USE\s+(POWER|GROUND)\s*;", body, re.M)]
    return out


def check_supplies(flow_mod, d, lef_text):
    """Every supply pin of every source instance is on the block's power or ground net in the DEF."""
    sup = lef_supply_pins(lef_text)
    on = {}
    for net, conns in d["specials"].items():
        for inst, pin in conns:
            on[(inst, pin)] = net
    probs = []
    for cell, inst, _ in flow_mod.insts:
        if cell not in sup or not sup[cell]:
            probs.append(f"LEF gives no supply pins for {cell}")
            continue
        for pin in sup[cell]:
            want = POWER_NET if SUPPLY_PINS.get(pin) == "power" else GROUND_NET
            if pin not in SUPPLY_PINS:
                probs.append(f"{cell} supply pin {pin} is not one of {sorted(SUPPLY_PINS)}")
            else:
                # DEF writes ( * PIN ) when that pin of every component is on the net
                got = on.get((inst, pin), on.get(("*", pin)))
                if got != want:
                    probs.append(f"{inst}/{pin} on {got}, expected {want}")
    if probs:
        raise Fail(f"{len(probs)} supply connections wrong in the final DEF: " + "; ".join(probs[:6]))
    return sum(len(sup[c]) for c, _, _ in flow_mod.insts)


def check_instances(spec, flow_mod, d):
    rc = role_cells()
    physical = {rc["tap"], *rc["fill"]}
    comps = d["components"]
    missing, wrong = [], []
    for cell, inst, _ in flow_mod.insts:
        if inst not in comps:
            missing.append(inst)
        elif comps[inst][0] != cell:
            wrong.append(f"{inst} is {comps[inst][0]}, source {cell}")
    src = {i for _, i, _ in flow_mod.insts}
    extra = [f"{n} ({m[0]})" for n, m in comps.items() if n not in src and m[0] not in physical]
    probs = []
    if missing:
        probs.append(f"{len(missing)} source instances missing from the final DEF: {missing[:8]}")
    if wrong:
        probs.append(f"masters changed: {wrong[:8]}")
    if extra:
        probs.append(f"{len(extra)} instances the source does not have (added by the flow): {extra[:8]}")
    words = int(spec["block"]["words"])
    masters = {f"lat_w{w}_b{k}": word_latch(spec, w) for w in range(words)
               for k in range(int(spec["block"]["bits"]))}
    want = len(masters)
    latches = [n for n, m in comps.items() if n in masters and m[0] == masters[n]]
    if len(latches) != want:
        probs.append(f"{len(latches)} latch drivers ({', '.join(sorted(set(masters.values())))}) in the final "
                     f"DEF, spec block needs {want}")
    masters.update({r: rc["repeater"] for r in gen.repeater_instances(spec)})
    # every shared net (bit-line segments and bit-lines) with all its 3-state drivers
    for bl, want_d in gen.bitline_drivers(spec).items():
        drivers = sorted(i for i, pin in d["nets"].get(bl, []) if i in masters and comps.get(i, ("",))[0] == masters[i]
                         and pin in spec["cells"][masters[i]]["outputs"])
        if bl not in d["nets"]:
            probs.append(f"bit-line net {bl} missing from the final DEF")
        elif drivers != sorted(want_d):
            probs.append(f"bit-line {bl} drivers in the DEF {drivers}, source {sorted(want_d)}")
    if probs:
        raise Fail("; ".join(probs))
    n_tap = sum(1 for m in comps.values() if m[0] == rc["tap"])
    n_fill = sum(1 for m in comps.values() if m[0] in rc["fill"])
    return {"source_instances": len(src), "latch_drivers": len(latches), "taps": n_tap, "fills": n_fill,
            "components": len(comps)}


def check_router_drc(logs):
    log = logs / "5_2_route.log"
    js = logs / "5_2_route.json"
    if not log.is_file():
        raise Fail(f"router log {log} missing")
    counts = re.findall(r"Number of violations = (\d+)\.", log.read_text())
    if not counts:
        raise Fail(f"router log {log} has no 'Number of violations' line")
    if not js.is_file():
        raise Fail(f"router metrics {js} missing")
    metrics = json.loads(js.read_text())
    if "detailedroute__route__drc_errors" not in metrics:
        raise Fail(f"{js} has no detailedroute__route__drc_errors")
    n_log, n_js = int(counts[-1]), int(metrics["detailedroute__route__drc_errors"])
    if n_log or n_js:
        raise Fail(f"detailed router reports {n_log} violations (log), {n_js} (metrics)")
    return 0


def check_taps(spec, d, lef_text):
    rc = role_cells()
    sizes = platform.lef_sizes(lef_text)
    tap = rc["tap"]
    if tap not in sizes:
        raise Fail(f"no LEF size of tap cell {tap}")
    u = d["units"]
    tw = sizes[tap][0] * u
    limit = float(spec["template"]["tap_spacing_max"])
    worst = 0.0
    probs = []
    for name, site, x, y, n, step in d["rows"]:
        xs = sorted(c[1] + tw / 2 for c in d["components"].values() if c[0] == tap and c[2] == y)
        if not xs:
            probs.append(f"row {name} has no tap cell")
            continue
        for a, b in zip(xs, xs[1:]):
            gap = (b - a) / u
            worst = max(worst, gap)
            if gap > limit + 1e-9:
                probs.append(f"row {name}: tap centres {a / u:.2f} and {b / u:.2f} are {gap:.2f} um apart "
                             f"(spec template.tap_spacing_max {limit})")
    if probs:
        raise Fail("; ".join(probs[:6]))
    return worst


def gds_layers(ly, cell):
    out = set()
    for li in ly.layer_indexes():
        if not cell.shapes(li).is_empty():
            info = ly.get_info(li)
            out.add((info.layer, info.datatype))
    return out


def check_layers_and_copy_pins(merged, cell_gds, top, out):
    import klayout.db as kdb
    if not Path(merged).is_file():
        raise Fail(f"merged GDS {merged} missing")
    ly = kdb.Layout()
    ly.read(str(merged))
    tops = [c.name for c in ly.top_cells()]
    if tops != [top]:
        raise Fail(f"merged GDS top cells {tops}, expected [{top}]")
    topc = ly.cell(top)
    allowed_top = platform.expected_gds_layers()
    got_top = gds_layers(ly, topc)
    bad_top = sorted(got_top - allowed_top)
    if bad_top:
        raise Fail(f"merged GDS top cell has shapes on layers {bad_top}, not in the layer map's kit numbers")
    cell_layers = set()
    for g in cell_gds:
        cl = kdb.Layout()
        cl.read(str(g))
        for li in cl.layer_indexes():
            info = cl.get_info(li)
            cell_layers.add((info.layer, info.datatype))
    bad = sorted({(ly.get_info(li).layer, ly.get_info(li).datatype) for li in ly.layer_indexes()
                  if any(not c.shapes(li).is_empty() for c in ly.each_cell())} - cell_layers - allowed_top)
    if bad:
        raise Fail(f"merged GDS has layers {bad} that neither the cells' GDS nor the layer map has")
    copied = 0
    for num in list(platform.ROUTING_LAYERS.values()):
        src = ly.find_layer(num, platform.DT_PIN)
        if src is None:
            continue
        dst = ly.layer(num, platform.DT_DRAWING)
        copied += topc.shapes(src).size()
        topc.shapes(dst).insert(topc.shapes(src))
    opt = kdb.SaveLayoutOptions()
    opt.write_context_info = False
    ly.write(str(out), opt)
    return {"top_layers": sorted(got_top), "pin_shapes_copied": copied}


# ------------------------------------------------------------------ flow
def run_flow(spec, cores, log):
    res, logs, reps = result_dir(spec)
    for sub in ("results", "logs", "objects", "reports"):
        shutil.rmtree(BLOCK_BUILD / sub, ignore_errors=True)
    flow_home = env_path("FLOW_HOME")
    if shutil.which("openroad") is None or shutil.which("make") is None:
        raise Fail("openroad or make not on PATH")
    cmd = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={platform.DESIGN_CONFIG}",
           f"NUM_CORES={cores}"]
    env = dict(os.environ)
    env["NUM_CORES"] = str(cores)
    with open(log, "w") as f:
        f.write(" ".join(cmd) + "\n")
        f.flush()
        try:
            r = subprocess.run(cmd, cwd=BLOCK_BUILD, stdout=f, stderr=subprocess.STDOUT, timeout=FLOW_TIMEOUT_S,
                               env=env, stdin=subprocess.DEVNULL)
        except subprocess.TimeoutExpired:
            raise Fail(f"flow timed out after {FLOW_TIMEOUT_S} s (log {log})")
    if r.returncode != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-15:]
        raise Fail(f"flow exited {r.returncode} (log {log}):\n    " + "\n    ".join(tail))
    return res, logs, reps


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.parse_args(argv)
    t_all = time.monotonic()
    times = {}
    summary = {}

    def step(name, fn):
        t0 = time.monotonic()
        out = fn()
        times[name] = round(time.monotonic() - t0, 1)
        print(f"  {name}: {times[name]} s", flush=True)
        return out

    try:
        spec = load_spec()
        if gen.main(["--check"]) != 0:
            raise Fail("committed block sources differ from the spec (python -m block.gen)")
        cores = num_cores()
        BLOCK_BUILD.mkdir(parents=True, exist_ok=True)
        # outputs of an earlier run are removed first, so that none of them can pass for this run's
        for old in (BLOCK_BUILD / f"{spec['block']['name']}.gds", BLOCK_BUILD / "run_summary.json"):
            old.unlink(missing_ok=True)
        for old in ("signoff", "sta"):
            shutil.rmtree(BLOCK_BUILD / old, ignore_errors=True)
        p = step("platform", lambda: platform.make_platform(spec))
        info = step("design_config", lambda: platform.make_design_config(spec, cores))
        summary.update(cores=cores, die=info["die"], core=info["core"],
                       cell_area_um2=round(info["cell_area_um2"], 2), or_seed=platform.OR_SEED)
        flow_log = BLOCK_BUILD / "flow.log"
        res, logs, reps = step("flow", lambda: run_flow(spec, cores, flow_log))
        flow_mod = platform.read_source(spec)
        d = parse_def(res / "6_final.def")
        summary["instances"] = step("instances", lambda: check_instances(spec, flow_mod, d))
        step("router_drc", lambda: check_router_drc(logs))
        lef = (platform.PLATFORM_DIR / "lef" / "llsc_cells.lef").read_text()
        summary["supply_pins_connected"] = step("supplies", lambda: check_supplies(flow_mod, d, lef))
        summary["tap_gap_max_um"] = step("taps", lambda: round(check_taps(spec, d, lef), 3))
        out_gds = BLOCK_BUILD / f"{spec['block']['name']}.gds"
        summary["gds"] = step("gds_layers", lambda: check_layers_and_copy_pins(
            res / "6_final.gds", p["gds"], spec["block"]["name"], out_gds))
        from block import signoff_block
        t0 = time.monotonic()
        rc = signoff_block.main(["--gds", str(out_gds)])
        times["signoff"] = round(time.monotonic() - t0, 1)
        if rc != 0:
            raise Fail("sign-off of the merged GDS failed (see the FAIL line above)")
    except (Fail, SystemExit, vnet.NetlistError) as e:
        msg = str(e)
        if isinstance(e, SystemExit) and isinstance(e.code, int):
            msg = f"exit {e.code}"
        print(f"FAIL block: {msg.replace('FAIL: ', '')} ({time.monotonic() - t_all:.0f} s)")
        return 1
    total = round(time.monotonic() - t_all, 1)
    summary.update(times_s=times, total_s=total)
    (BLOCK_BUILD / "run_summary.json").write_text(json.dumps(summary, indent=1) + "\n")
    ins = summary["instances"]
    print(f"PASS block: {ins['latch_drivers']} latch drivers on "
          f"{len(gen.bitline_nets(spec))} shared nets (bit-lines and their segments), {ins['source_instances']} source instances kept, "
          f"{ins['taps']} taps, {ins['fills']} fills, 0 router violations, tap gap max "
          f"{summary['tap_gap_max_um']} um, GDS layers on kit numbers; Magic DRC, KLayout DRC and LVS passed; "
          f"flow {times['flow']} s on {cores} cores, total {total} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
