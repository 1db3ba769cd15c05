"""The platform folder of the block flow used as the README's section "Use the library in your flow" says: a copy
of build/block/platform/ with PLATFORM_DIR pointed at it and PLATFORM=llsc, and OpenROAD-flow-scripts' own
synthesis (`make -f $FLOW_HOME/Makefile DESIGN_CONFIG=... synth`, its Yosys scripts) maps RTL onto the library.

For each case of the issue's fixture (tests/fixtures/c-yosys-map: nand_only, three_outputs) the flow's synthesis
runs on a fresh copy of the platform and must exit 0; its netlist (results/llsc/<design>/base/1_2_yosys.v) is read
back by Yosys with the Liberty's cells as black boxes and checked as the yosys_map gate checks its own netlists
(views.yosys_map.check_cells: cells of the Liberty only, no Yosys cell, no constant left), then simulated with
the cells' models against the case's truth table (views.yosys_map.simulate).
Cases that must fail: the platform's config.mk without ABC_LOAD_IN_FF (the flow's synthesis script stops on the
missing variable, the reason block/platform.py writes it); the platform's Liberty with llsc__o21ai_1's function
made the non-inverted "((A1 | A2) & B1)" while the models stay right (a deliberate test bug written by the test
into its copy): the flow still exits 0, and the simulation catches the wrong netlist (an inverter's function
changed to "A" instead leaves ABC without an inverter, and the flow's synthesis stops: "ABC failed").
Sequential RTL is not taken: the library has no flip-flop (the README says so; the yosys_map gate fails it).
Needs build/block/platform (make all) and build/verilog/llsc.v. Run time: about 2 s per synthesis.
"""
from __future__ import annotations

import json
import os
import re
import shutil
from pathlib import Path

import pytest

from conftest import ROOT, record_damage, run
from views import yosys_map as YM

PLATFORM = ROOT / "build" / "block" / "platform"
MODELS = ROOT / "build" / "verilog" / "llsc.v"
FIXTURE = ROOT / "tests" / "fixtures" / "c-yosys-map"
CASES = ["nand_only", "three_outputs"]
TIMEOUT_S = 600                       # safety net for one flow run; a time-out fails the test


def _flow_home() -> Path:
    v = os.environ.get("FLOW_HOME")
    assert v and (Path(v) / "Makefile").is_file(), f"FLOW_HOME={v!r}: no OpenROAD-flow-scripts Makefile there"
    return Path(v)


def _platform_copy(tmp: Path) -> Path:
    assert PLATFORM.is_dir(), f"{PLATFORM} missing (run make all)"
    d = tmp / "platform"
    shutil.copytree(PLATFORM, d)
    return d


def synth(tmp: Path, case: str, plat: Path) -> tuple[int, str, Path]:
    """The flow's synthesis of the fixture's <case>.v on the platform copy plat: (exit, output, netlist path)."""
    rtl = tmp / f"{case}.v"
    shutil.copy2(FIXTURE / f"{case}.v", rtl)
    top = re.search(r"^\s*module\s+(\w+)", rtl.read_text(), re.M).group(1)
    sdc = tmp / "c.sdc"
    sdc.write_text("create_clock -name vclk -period 10\nset_input_delay 1 -clock vclk [all_inputs]\n"
                   "set_output_delay 1 -clock vclk [all_outputs]\n")
    cfg = tmp / "config.mk"
    cfg.write_text(f"export DESIGN_NAME = {top}\nexport DESIGN_NICKNAME = {top}\nexport PLATFORM = llsc\n"
                   f"export PLATFORM_DIR = {plat}\nexport WORK_HOME = {tmp / 'work'}\n"
                   f"export VERILOG_FILES = {rtl}\nexport SDC_FILE = {sdc}\n"
                   "export DIE_AREA = 0 0 45 45\nexport CORE_AREA = 5 6.66 40 39.96\n")
    # the flow's Yosys runs ABC as the gate's do: with the gate's terminal environment (views/yosys_map.py,
    # "Terminal"), so that a runner without a terminal type does not hang it
    rc, out = run(["make", "-f", str(_flow_home() / "Makefile"), f"DESIGN_CONFIG={cfg}", "synth"], cwd=tmp,
                  timeout=TIMEOUT_S, env=YM.YOSYS_TERM_ENV)
    return rc, out, tmp / "work" / "results" / "llsc" / top / "base" / "1_2_yosys.v"


def check_netlist(tmp: Path, case: str, netlist: Path, lib: Path) -> list[str]:
    """The yosys_map gate's checks b and c on the flow's netlist; returns the failures."""
    top, ports = YM.read_rtl(YM.Case(FIXTURE, case), tmp / "rtl", YM.TIMEOUT_S)
    truth = YM.read_truth(FIXTURE / f"{case}.truth", ports)
    rd = tmp / "read"
    rd.mkdir()
    fails = YM.yosys(f"read_liberty -lib {lib}; read_verilog {netlist}; write_json n.json", rd, rd / "read.log",
                     YM.TIMEOUT_S)
    if fails:
        return fails
    cells, _ = YM.check_cells(json.loads((rd / "n.json").read_text()), top, YM.liberty_cells(lib), "llsc__", ports)
    sim, n = YM.simulate([netlist, MODELS], top, ports, truth, tmp / "sim", YM.TIMEOUT_S)
    assert sim or n == len(truth.rows)
    return cells + sim


@pytest.mark.parametrize("case", CASES)
def test_flow_synthesis_on_the_platform_copy_maps_rtl(tmp_path, case):
    plat = _platform_copy(tmp_path)
    rc, out, net = synth(tmp_path, case, plat)
    assert rc == 0 and net.is_file(), out[-3000:]
    lib = next(iter(sorted((plat / "lib").glob("*.lib"))))
    assert check_netlist(tmp_path, case, net, lib) == []


def test_platform_without_abc_load_fails_synthesis(tmp_path):
    plat = _platform_copy(tmp_path)
    cfg = plat / "config.mk"
    text = cfg.read_text()
    new = "\n".join(ln for ln in text.splitlines() if not ln.startswith("export ABC_LOAD_IN_FF")) + "\n"
    assert new != text, "the platform config.mk sets no ABC_LOAD_IN_FF"
    cfg.write_text(new)
    rc, out, net = synth(tmp_path, "three_outputs", plat)
    caught = rc != 0 and "ABC_LOAD_IN_FF" in out and not net.is_file()
    record_damage("platform config.mk without ABC_LOAD_IN_FF", "ORFS synth (platform copy)", caught)
    assert caught, out[-3000:]


def test_wrong_o21ai_function_in_platform_liberty_is_caught(tmp_path):
    """Deliberate test bug, written into the copy only: llsc__o21ai_1's function in the platform's Liberty loses
    its inversion; the models (build/verilog/llsc.v) stay right. The flow exits 0; the simulation must catch it."""
    plat = _platform_copy(tmp_path)
    lib = next(iter(sorted((plat / "lib").glob("*.lib"))))
    text = lib.read_text()
    good, bad = 'function : "!((A1 | A2) & B1)"', 'function : "((A1 | A2) & B1)"'
    i = text.index('cell ("llsc__o21ai_1")')
    j = text.index(good, i)
    lib.write_text(text[:j] + bad + text[j + len(good):])
    rc, out, net = synth(tmp_path, "three_outputs", plat)
    assert rc == 0 and net.is_file(), out[-3000:]
    fails = check_netlist(tmp_path, "three_outputs", net, lib)
    caught = any("simulation mismatch" in f for f in fails)
    record_damage("platform Liberty: llsc__o21ai_1 function not inverted", "ORFS synth + simulation", caught,
                  fails[0][:120] if fails else "")
    assert caught, fails
