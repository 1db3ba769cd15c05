"""Makes the OpenROAD-flow-scripts platform folder build/block/platform/ at run time, and the block's
design config build/block/config.mk.

Platform folder (from $FLOW_HOME/platforms/sky130hs and the cell files that block/library.py names):
  lef/llsc_tech.lef   the kit platform's technology LEF with its SITE blocks replaced by the spec's SITE
                      (template.site: name, size, symmetry, class), and nwell/pwell MASTERSLICE layers
                      added when it lacks them
  lef/llsc_cells.lef  the cells' LEF merged (every MACRO must name the spec's site)
  lib/<typ>.lib       copy of the merged Liberty of the spec's typical corner (the flow's LIB_FILES; block/sta.py
                      reads the merged Liberty of every liberty corner from build/lib/)
  gds/*.gds           the cells' GDS
  rc/<rc>.tcl         per spec rc corner: the layer RC script the spec names (rc_corners.<rc>.block)
  setRC.tcl           copy of rc/<rc of the typical corner>.tcl (the flow sources this name)
  make_tracks.tcl     li1 and met1 tracks from the spec template, met2..met5 from the kit platform's
  tapcell.tcl         tapcell with -distance $::env(LLSC_TAP_DISTANCE)
  pdn.tcl             own PDN: met1 follow-pins (spec rail width), met4 and met5 straps, nets VPWR/VGND
  global_connect.tcl  supply pin connections (VPWR VPB -> VPWR, VGND VNB -> VGND)
  fastroute.tcl       copy of the kit platform's
  llsc.map            explicit Encounter-style LEF/DEF-to-GDS layer map on the kit's layer numbers
  llsc.lyt, .lyp      KLayout technology (copies of the kit platform's)
  config.mk           every variable with ?= (the platform config is read after the design's)

Run: python -m block.platform   (prints PASS and the folder, or FAIL)
"""
import math
import re
import shutil
import sys
from pathlib import Path

from block import gen
from block.library import (BLOCK_BUILD, GROUND_NET, KIT_PLATFORM, POWER_NET, ROOT, check_inputs, kit_platform_dir,
                           load_spec, paths, role_cells, typical_corner, used_cells)
from block import netlist as vnet

PLATFORM_DIR = BLOCK_BUILD / "platform"
DESIGN_CONFIG = BLOCK_BUILD / "config.mk"
PLATFORM_NAME = "llsc"

# Layer numbers of the kit (sky130A): (drawing, pin, label) datatypes per routing layer, via datatype 44.
ROUTING_LAYERS = {"li1": 67, "met1": 68, "met2": 69, "met3": 70, "met4": 71, "met5": 72}
CUT_LAYERS = {"mcon": 67, "via": 68, "via2": 69, "via3": 70, "via4": 71}
DT_DRAWING, DT_PIN, DT_LABEL, DT_CUT = 20, 16, 5, 44
PR_BOUNDARY = (235, 4)

# Floorplan figures (not spec values; chosen for the flow): the PDN straps below need a core at least
# CORE_MIN_UM wide and high (met4/met5 strap offsets 13.57/13.6 + strap widths), target utilisation, die
# margin for the IO pins.
CORE_MIN_UM = 30.0
CORE_UTILISATION = 0.30
DIE_MARGIN_UM = 5.0
PLACE_DENSITY = 0.45
OR_SEED = 42


def layer_map_text():
    L = ["# LEF/DEF to GDS layer map (Encounter style) on the sky130A layer numbers.",
         "# Written by block/platform.py. Columns: LEF layer, object kinds, GDS layer, GDS datatype.",
         f"DIEAREA ALL {PR_BOUNDARY[0]} {PR_BOUNDARY[1]}"]
    for name, num in ROUTING_LAYERS.items():
        L.append(f"{name} NET,SPNET,VIA,FILL {num} {DT_DRAWING}")
        L.append(f"{name} PIN,LEFPIN {num} {DT_PIN}")
        L.append(f"NAME {name}/PIN {num} {DT_LABEL}")
    for name, num in CUT_LAYERS.items():
        L.append(f"{name} NET,SPNET,VIA,PIN,LEFPIN {num} {DT_CUT}")
    return "\n".join(L) + "\n"


def expected_gds_layers():
    """Every (layer, datatype) the routed top level may carry, and the set of kit layers for cells."""
    top = {PR_BOUNDARY}
    for num in ROUTING_LAYERS.values():
        top |= {(num, DT_DRAWING), (num, DT_PIN), (num, DT_LABEL)}
    for num in CUT_LAYERS.values():
        top.add((num, DT_CUT))
    return top


def tech_lef_text(kit_tlef, site):
    text = kit_tlef.read_text()
    blocks = list(re.finditer(r"^SITE\s+(\S+)\s*$.*?^END\s+\1\s*$\n?", text, re.M | re.S))
    if not blocks:
        raise SystemExit(f"FAIL: no SITE block in {kit_tlef}")
    ours = (f"# SITE of the llsc template (spec/library.yaml template.site), written by block/platform.py\n"
            f"SITE {site['name']}\n  SYMMETRY {site['symmetry']} ;\n  CLASS {site['class']} ;\n"
            f"  SIZE {site['width']:.3f} BY {site['height']:.3f} ;\nEND {site['name']}\n")
    out = text[:blocks[0].start()] + ours
    prev = blocks[0].end()
    for b in blocks[1:]:
        out += text[prev:b.start()]
        prev = b.end()
    out += text[prev:]
    # the cells' LEF may put VNB/VPB ports on pwell/nwell (as the kit's sc_hd LEF does): declare the two
    # well layers when the kit platform's technology LEF lacks them
    wells = ""
    for w in ("nwell", "pwell"):
        if not re.search(rf"^LAYER\s+{w}\s*$", out, re.M):
            wells += f"LAYER {w}\n  TYPE MASTERSLICE ;\nEND {w}\n\n"
    if wells:
        first = re.search(r"^LAYER\s+\S+\s*$", out, re.M)
        if not first:
            raise SystemExit(f"FAIL: no LAYER in {kit_tlef}")
        out = out[:first.start()] + "# well layers, added by block/platform.py\n" + wells + out[first.start():]
    return out


def merged_cell_lef(lef_files, site_name, cells):
    """Concatenate the MACRO blocks of the given LEF files; each macro must name site_name."""
    macros = {}
    for f in lef_files:
        text = Path(f).read_text()
        for m in re.finditer(r"^MACRO\s+(\S+)\s*$.*?^END\s+\1\s*$", text, re.M | re.S):
            macros[m.group(1)] = m.group(0)
    missing = [c for c in cells if c not in macros]
    if missing:
        raise SystemExit(f"FAIL: cell LEF lacks MACRO {missing}")
    out = ["# Cell LEF of the block flow, merged by block/platform.py", "VERSION 5.7 ;",
           'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', ""]
    for c in cells:
        sites = re.findall(r"^\s*SITE\s+(\S+)\s*;", macros[c], re.M)
        if sites != [site_name]:
            raise SystemExit(f"FAIL: MACRO {c} names SITE {sites}, expected [{site_name}]")
        out += [macros[c], ""]
    out.append("END LIBRARY")
    return "\n".join(out) + "\n"


def make_tracks_text(spec, kit_tracks):
    t = spec["template"]
    li = t["pin_tracks"]["li1_x"]
    m1 = t["pin_tracks"]["met1_y"]
    L = ["# Routing tracks, written by block/platform.py: li1 and met1 from spec/library.yaml template,",
         f"# the upper layers copied from the {KIT_PLATFORM} platform's make_tracks.tcl.",
         f"make_tracks li1 -x_offset {li['offset']} -x_pitch {li['pitch']} -y_offset {m1['offset']} -y_pitch {m1['pitch']}",
         f"make_tracks met1 -x_offset {m1['offset']} -x_pitch {m1['pitch']} -y_offset {m1['offset']} -y_pitch {m1['pitch']}"]
    upper = [l for l in kit_tracks.read_text().splitlines()
             if re.match(r"^make_tracks\s+met[2-5]\s", l)]
    if len(upper) != 4:
        raise SystemExit(f"FAIL: {kit_tracks}: expected make_tracks lines for met2..met5, found {len(upper)}")
    return "\n".join(L + upper) + "\n"


GLOBAL_CONNECT_TCL = f"""# Supply connections of every instance, written by block/platform.py. Sourced by the PRE_FLOORPLAN_TCL
# hook (before it sets dont_touch: global_connect skips dont_touch instances) and by pdn.tcl.
add_global_connection -net {{{POWER_NET}}} -inst_pattern {{.*}} -pin_pattern {{^VPWR$}} -power
add_global_connection -net {{{POWER_NET}}} -inst_pattern {{.*}} -pin_pattern {{^VPB$}}
add_global_connection -net {{{GROUND_NET}}} -inst_pattern {{.*}} -pin_pattern {{^VGND$}} -ground
add_global_connection -net {{{GROUND_NET}}} -inst_pattern {{.*}} -pin_pattern {{^VNB$}}
global_connect
"""


def pdn_text(spec):
    t = spec["template"]
    rail = t["rails"]["met1_width"]
    return f"""# Power grid of the llsc block, written by block/platform.py.
# met1 follow-pin rails of the template's width (spec template.rails.met1_width), met4 and met5 straps.
source $::env(PLATFORM_DIR)/global_connect.tcl
set_voltage_domain -name {{CORE}} -power {{{POWER_NET}}} -ground {{{GROUND_NET}}}
define_pdn_grid -name {{grid}} -voltage_domains {{CORE}} -pins {{met5}}
add_pdn_stripe -grid {{grid}} -layer {{met1}} -width {{{rail}}} -pitch {{{2 * t['height']:.2f}}} -offset {{0}} -followpins
add_pdn_stripe -grid {{grid}} -layer {{met4}} -width {{1.600}} -pitch {{27.140}} -offset {{13.570}}
add_pdn_stripe -grid {{grid}} -layer {{met5}} -width {{1.600}} -pitch {{27.200}} -offset {{13.600}}
add_pdn_connect -grid {{grid}} -layers {{met1 met4}}
add_pdn_connect -grid {{grid}} -layers {{met4 met5}}
"""


TAPCELL_TCL = """# Tap cells, written by block/platform.py; LLSC_TAP_DISTANCE comes from spec template.tap_spacing_max
# (see block/platform.py tap_distance).
tapcell -distance $::env(LLSC_TAP_DISTANCE) -tapcell_master "$::env(TAP_CELL_NAME)"
"""


def tap_distance(spec):
    """OpenROAD tapcell -distance D puts the taps of a row 2*D apart, alternate rows offset by D (a
    checkerboard; the first and last rows get a tap every D). The spec's tap_spacing_max is the greatest
    distance between tap centres within a row, so D = tap_spacing_max / 2. block/run.py measures the tap
    centres of every row in the routed DEF."""
    return float(spec["template"]["tap_spacing_max"]) / 2


def rc_corner_files(spec):
    """{rc corner: kit file} from spec rc_corners.<rc>.block ({platform: ..., set_rc: ...})."""
    out = {}
    for rc, d in spec["rc_corners"].items():
        blk = d.get("block")
        if not isinstance(blk, dict) or not blk.get("platform") or not blk.get("set_rc"):
            raise SystemExit(f"FAIL: spec rc_corners.{rc}.block {blk!r}: expected {{platform: ..., set_rc: ...}}")
        if blk["platform"] != KIT_PLATFORM:
            raise SystemExit(f"FAIL: spec rc_corners.{rc}.block names platform {blk['platform']}, the flow uses {KIT_PLATFORM}")
        out[rc] = blk["set_rc"]
    return out


def abc_load_ff(spec):
    """ABC_LOAD_IN_FF of the platform: spec views.verilog_delay_point.load_pf in fF."""
    try:
        v = float(spec["views"]["verilog_delay_point"]["load_pf"])
    except (KeyError, TypeError, ValueError) as e:
        raise SystemExit(f"FAIL: spec views.verilog_delay_point.load_pf missing or not a number: {e!r}") from None
    if not v > 0:
        raise SystemExit(f"FAIL: spec views.verilog_delay_point.load_pf = {v}: expected a load above 0")
    return round(v * 1000, 6)


def platform_config_text(spec, rc_typ):
    rc = role_cells(spec)
    corner = typical_corner(spec)
    fills = " ".join(rc["fill"])
    site = spec["template"]["site"]["name"]
    return f"""# Platform config of the llsc block flow, written by block/platform.py.
# Every variable uses ?= : this file is read after the design config.
export PROCESS ?= 130
export TECH_LEF ?= $(PLATFORM_DIR)/lef/llsc_tech.lef
export SC_LEF ?= $(PLATFORM_DIR)/lef/llsc_cells.lef
# Liberty of the typical corner ({corner}) for the flow; block/sta.py times every liberty corner.
export LIB_FILES ?= $(PLATFORM_DIR)/lib/{corner}.lib
export GDS_FILES ?= $(wildcard $(PLATFORM_DIR)/gds/*.gds)
export DONT_USE_CELLS ?=
export FILL_CELLS ?= {fills}
export TIEHI_CELL_AND_PORT ?= {rc['tie']} HI
export TIELO_CELL_AND_PORT ?= {rc['tie']} LO
export MIN_BUF_CELL_AND_PORTS ?= {rc['buf']} A X
export ABC_DRIVER_CELL ?= {rc['buf']}
# the load (fF) the flow's synthesis gives ABC on every output: the spec's Verilog delay point load
# (views.verilog_delay_point.load_pf), the load the library's Verilog delays are read at; the flow's synthesis
# script stops without it
export ABC_LOAD_IN_FF ?= {abc_load_ff(spec):g}
export PLACE_SITE ?= {site}
export IO_PLACER_H ?= met3
export IO_PLACER_V ?= met2
export PDN_TCL ?= $(PLATFORM_DIR)/pdn.tcl
export MAKE_TRACKS ?= $(PLATFORM_DIR)/make_tracks.tcl
export TAP_CELL_NAME ?= {rc['tap']}
export TAPCELL_TCL ?= $(PLATFORM_DIR)/tapcell.tcl
export LLSC_TAP_DISTANCE ?= {tap_distance(spec)}
export PLACE_DENSITY ?= {PLACE_DENSITY}
export MIN_ROUTING_LAYER ?= met1
export MIN_CLK_ROUTING_LAYER ?= met3
export MAX_ROUTING_LAYER ?= met5
export FASTROUTE_TCL ?= $(PLATFORM_DIR)/fastroute.tcl
# RC corner of the typical corner ({corner}: rc {rc_typ})
export LAYER_PARASITICS_FILE ?= $(PLATFORM_DIR)/rc/{rc_typ}.tcl
export KLAYOUT_TECH_FILE ?= $(PLATFORM_DIR)/llsc.lyt
export GDS_LAYER_MAP ?= $(PLATFORM_DIR)/llsc.map
export PWR_NETS_VOLTAGES ?=
export GND_NETS_VOLTAGES ?=
"""


def make_platform(spec=None):
    spec = spec or load_spec()
    role_cells(spec)
    p = paths(spec)
    miss = check_inputs(p)
    if miss:
        raise SystemExit("FAIL: missing library inputs of the block flow:\n  " + "\n  ".join(miss))
    kit = kit_platform_dir()
    d = PLATFORM_DIR
    if d.exists():
        shutil.rmtree(d)
    for sub in ("lef", "lib", "gds", "rc"):
        (d / sub).mkdir(parents=True)
    site = spec["template"]["site"]
    tlefs = sorted((kit / "lef").glob("*.tlef"))
    if len(tlefs) != 1:
        raise SystemExit(f"FAIL: expected one technology LEF in {kit}/lef, found {tlefs}")
    (d / "lef" / "llsc_tech.lef").write_text(tech_lef_text(tlefs[0], site))
    (d / "lef" / "llsc_cells.lef").write_text(merged_cell_lef(p["lef"], site["name"], used_cells(spec)))
    typ = typical_corner(spec)
    shutil.copyfile(p["lib"][typ], d / "lib" / f"{typ}.lib")
    for f in p["gds"]:
        shutil.copyfile(f, d / "gds" / Path(f).name)
    rcf = rc_corner_files(spec)
    for rcname, fname in rcf.items():
        src = kit / fname
        if not src.is_file():
            raise SystemExit(f"FAIL: spec rc corner {rcname}: {src} missing")
        (d / "rc" / f"{rcname}.tcl").write_text(
            f"# rc corner {rcname}: copy of the {KIT_PLATFORM} platform's {fname} (spec rc_corners.{rcname}.block)\n"
            + src.read_text())
    (d / "make_tracks.tcl").write_text(make_tracks_text(spec, kit / "make_tracks.tcl"))
    (d / "tapcell.tcl").write_text(TAPCELL_TCL)
    (d / "pdn.tcl").write_text(pdn_text(spec))
    (d / "global_connect.tcl").write_text(GLOBAL_CONNECT_TCL)
    shutil.copyfile(kit / "fastroute.tcl", d / "fastroute.tcl")
    (d / "llsc.map").write_text(layer_map_text())
    lyt = (kit / f"{KIT_PLATFORM}.lyt").read_text().replace(f"{KIT_PLATFORM}.lyp", "llsc.lyp")
    (d / "llsc.lyt").write_text(lyt)
    shutil.copyfile(kit / f"{KIT_PLATFORM}.lyp", d / "llsc.lyp")
    rc_typ = spec["corners"][typ]["rc"]
    if rc_typ not in rcf:
        raise SystemExit(f"FAIL: spec corners.{typ}.rc = {rc_typ} is not in rc_corners")
    # the flow's detail_place.tcl sources $PLATFORM_DIR/setRC.tcl by that name: the typical corner's rc
    shutil.copyfile(d / "rc" / f"{rc_typ}.tcl", d / "setRC.tcl")
    (d / "config.mk").write_text(platform_config_text(spec, rc_typ))
    return p


# ------------------------------------------------------------------ design config
def lef_sizes(lef_text):
    out = {}
    for m in re.finditer(r"^MACRO\s+(\S+)\s*$.*?^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", lef_text, re.M | re.S):
        out[m.group(1)] = (float(m.group(2)), float(m.group(3)))
    return out


def floorplan(spec, mod, lef_text):
    """DIE_AREA and CORE_AREA strings: core at least CORE_MIN_UM wide and high, CORE_UTILISATION."""
    sizes = lef_sizes(lef_text)
    area = 0.0
    for cell, inst, _ in mod.insts:
        if cell not in sizes:
            raise SystemExit(f"FAIL: no LEF SIZE for cell {cell}")
        w, h = sizes[cell]
        area += w * h
    site_w = spec["template"]["site"]["width"]
    row_h = spec["template"]["site"]["height"]
    need = area / CORE_UTILISATION
    side = max(CORE_MIN_UM, math.sqrt(need))
    sites = math.ceil(side / site_w)
    core_w = sites * site_w
    rows = max(math.ceil(CORE_MIN_UM / row_h), math.ceil(need / core_w / row_h))
    core_h = rows * row_h
    m = DIE_MARGIN_UM
    # the core origin is snapped to the site grid; die = core + margin
    x0 = math.ceil(m / site_w) * site_w
    y0 = math.ceil(m / row_h) * row_h
    die = f"0 0 {x0 * 2 + core_w:.3f} {y0 * 2 + core_h:.3f}"
    core = f"{x0:.3f} {y0:.3f} {x0 + core_w:.3f} {y0 + core_h:.3f}"
    return die, core, area


def read_source(spec):
    """The block's source netlist block/src/llsc_blk.v, which the flow reads as it is."""
    mod = vnet.read(gen.NETLIST)
    if mod.name != spec["block"]["name"]:
        raise SystemExit(f"FAIL: {gen.NETLIST} module {mod.name} is not spec block.name {spec['block']['name']}")
    return mod


def design_config_text(spec, mod, die, core, cores):
    b = spec["block"]
    bl = " ".join(gen.bitline_nets(spec))
    cols = " ".join("{" + " ".join(c) + "}" for c in gen.column_instances(spec))
    return f"""# Design config of {b['name']}, written by block/platform.py; read by
#   make -f $FLOW_HOME/Makefile DESIGN_CONFIG={DESIGN_CONFIG.relative_to(ROOT)}
export DESIGN_NAME = {b['name']}
export DESIGN_NICKNAME = {b['name']}
export PLATFORM = {PLATFORM_NAME}
export PLATFORM_DIR = {PLATFORM_DIR}
export WORK_HOME = {BLOCK_BUILD}
# structural netlist, Yosys bypassed (it rejects several drivers on one net)
export SYNTH_NETLIST_FILES = {gen.NETLIST}
export VERILOG_FILES = {gen.NETLIST}
export SDC_FILE = {gen.SDC}
export DIE_AREA = {die}
export CORE_AREA = {core}
# keeps the shared bit-lines, their 3-state drivers and every other source instance and net
export PRE_FLOORPLAN_TCL = {ROOT / 'block' / 'pre_floorplan.tcl'}
export LLSC_BITLINE_NETS = {bl}
# each bit-line's latches and read buffer placed as one column (a short line; block/place_columns.tcl)
export POST_TAPCELL_TCL = {ROOT / 'block' / 'place_columns.tcl'}
export LLSC_COLUMNS = {cols}
# the netlist is placed and routed as written: no port buffers, tie repair, or timing repair
export DONT_BUFFER_PORTS = 1
export SKIP_REPAIR_TIE_FANOUT = 1
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_LAST_GASP = 1
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_ANTENNA_REPAIR = 1
export GPL_TIMING_DRIVEN = 0
export GPL_ROUTABILITY_DRIVEN = 0
export OR_SEED = {OR_SEED}
export NUM_CORES = {cores}
"""


def make_design_config(spec, cores):
    mod = read_source(spec)
    lef = (PLATFORM_DIR / "lef" / "llsc_cells.lef").read_text()
    die, core, area = floorplan(spec, mod, lef)
    DESIGN_CONFIG.write_text(design_config_text(spec, mod, die, core, cores))
    return {"die": die, "core": core, "cell_area_um2": area, "instances": len(mod.insts)}


def main(argv=None):
    spec = load_spec()
    make_platform(spec)
    info = make_design_config(spec, 1)
    print(f"PASS: platform {PLATFORM_DIR} and design config {DESIGN_CONFIG} written "
          f"(die {info['die']}, core {info['core']})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
