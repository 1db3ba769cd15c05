"""Netgen LVS gate (signoff/lvs.py) on our own latch llsc__dlxz_1: the product passes, and so do the two
deliberate test changes just inside the netgen setup's 1% tolerance (tests/cases/lvs_dlxz_1_w_plus_0p5.patch
and lvs_dlxz_1_l_minus_0p5.patch: W of device XN6A times 1.005 and L times 0.995 in the CDL), each of which
writes a 'passed (as it must)' line to build/reports/damage.txt (conftest.record_pass). The copies just past
the tolerance (W and L times 1.011 and 0.989) and the copy with two ports swapped in the .SUBCKT line, on which
LVS must fail while the other layout gates pass, are in tests/test_damage_lvs_alone.py.

The strong latch llsc__dlxz_4 (the same core, four output fingers) and the logic gates NAND2, AOI22, OAI21
(signoff_helpers.ALONE_LVS_DEVICES names each cell's device: XN6AA, the n gate of the strong latch's first
output finger; each gate's pull-down next to Y): the product passes; the copies inside the tolerance pass, and
the copies just past the tolerance and with the first two ports swapped in the .SUBCKT line
(tests/cases/lvs_<cell>_*.patch) fail LVS, each writing its line to build/reports/damage.txt.

Needs build/gds/<cell>.gds of each of these cells (made by the cell build). While it does not exist these tests FAIL
(a missing input is a failure, never a skip).
The patches are made from the current CDL by `.venv/bin/python tests/signoff_helpers.py`; when the CDL's
sizes change they stop applying and these tests fail until they are regenerated.
Run time: about 5 s for the latches; each gate adds about 2 s (8 netgen runs of a few devices).
"""
import pytest

from conftest import PY, ROOT, apply_patch, make_copy, record_damage, record_pass, run
from signoff_helpers import (ALONE_LVS_DEVICES, LVS_PATCH_CASES, OUR_LVS_CELL, STRONG_LVS_CELL, failed, gate,
                             lvs_patch_name, passed)

CELL = OUR_LVS_CELL
GDS = f"gds/{CELL}.gds"
MUST_PASS = [(s, p, f) for s, p, f, ok in LVS_PATCH_CASES if ok]
MUST_FAIL = [(s, p, f) for s, p, f, ok in LVS_PATCH_CASES if not ok]
# the cells whose CDL copies run through LVS alone here: (cell, device, case) for each
ALONE_PASS = [(c, d, *m) for c, d in ALONE_LVS_DEVICES.items() for m in MUST_PASS]
ALONE_FAIL = [(c, d, *m) for c, d in ALONE_LVS_DEVICES.items() for m in MUST_FAIL]


def first_two_ports(cell: str) -> str:
    import re
    t = (ROOT / "cells" / cell / f"{cell}.cdl").read_text()
    m = re.search(rf"^\.SUBCKT {cell} (\S+) (\S+) ", t, re.MULTILINE | re.IGNORECASE)
    assert m, f"no .SUBCKT {cell} line"
    return f"{m.group(1)} and {m.group(2)}"


def copy_with_gds(dest, cell=CELL):
    gds = f"gds/{cell}.gds"
    src = ROOT / "build" / gds
    assert src.is_file(), f"missing input build/{gds} (run the cell build first)"
    return make_copy(dest, with_build=(gds,))


@pytest.mark.parametrize("cell", [CELL, *ALONE_LVS_DEVICES])
def test_pass_unmodified(tmp_path, cell):
    repo = copy_with_gds(tmp_path / "repo", cell)
    rc, out = gate("lvs", ["--cell", cell], repo)
    assert passed(rc, out), out


@pytest.mark.parametrize("cell,device,suffix,param,factor", ALONE_PASS, ids=[f"{c[0]}-{c[2]}" for c in ALONE_PASS])
def test_alone_patched_cdl_within_tolerance_passes(tmp_path, cell, device, suffix, param, factor):
    repo = copy_with_gds(tmp_path / "repo", cell)
    patch = lvs_patch_name(cell, suffix)
    apply_patch(repo, patch)
    rc, out = gate("lvs", ["--cell", cell], repo)
    ok = passed(rc, out)
    verdict = [l for l in out.splitlines() if l.startswith(("PASS", "FAIL"))]
    record_pass(f"{patch.removesuffix('.patch')}: CDL {device} {param.upper()} x{factor}", "signoff.lvs", ok,
                (verdict or ["no verdict line"])[-1][:160])
    assert ok, out


@pytest.mark.parametrize("cell,device,suffix,param,factor", ALONE_FAIL, ids=[f"{c[0]}-{c[2]}" for c in ALONE_FAIL])
def test_alone_patched_cdl_past_tolerance_fails(tmp_path, cell, device, suffix, param, factor):
    repo = copy_with_gds(tmp_path / "repo", cell)
    patch = lvs_patch_name(cell, suffix)
    apply_patch(repo, patch)
    rc, out = gate("lvs", ["--cell", cell], repo)
    why = ("are not the spec's pin list",) if param == "ports" else ("property errors",)
    caught = failed(rc, out, *why)
    verdict = [l for l in out.splitlines() if l.startswith(("PASS", "FAIL"))]
    what = (f"{first_two_ports(cell)} swapped in the .SUBCKT line" if param == "ports"
            else f"{device} {param.upper()} x{factor}")
    record_damage(f"{patch.removesuffix('.patch')}: CDL {what}", "signoff.lvs", caught,
                  (verdict or ["no verdict line"])[-1][:160])
    assert caught, out


@pytest.mark.parametrize("suffix,param,factor", MUST_PASS, ids=[c[0] for c in MUST_PASS])
def test_patched_cdl_within_tolerance_passes(tmp_path, suffix, param, factor):
    repo = copy_with_gds(tmp_path / "repo")
    patch = lvs_patch_name(CELL, suffix)
    apply_patch(repo, patch)
    rc, out = gate("lvs", ["--cell", CELL], repo)
    ok = passed(rc, out)
    verdict = [l for l in out.splitlines() if l.startswith(("PASS", "FAIL"))]
    record_pass(f"{patch.removesuffix('.patch')}: CDL XN6A {param.upper()} x{factor}", "signoff.lvs", ok,
                (verdict or ["no verdict line"])[-1][:160])
    assert ok, out


# Layout damage of the plan both latches share (tech/latch.py, patches written by tests/cases/make_dmg_patches.py
# for the weak latch), rebuilt here as the strong latch: the q route cut (the feedback of the latch open), and
# the n gate of output column oA1 (XN6AA, first finger) drawn one 5 nm grid step longer or shorter than the
# CDL's L (+-2.8%). LVS of the strong latch must fail on each.
STRONG_LAYOUT_DAMAGE = [("dmg_feedback_cut.patch", "q route cut (feedback open)"),
                        ("dmg_n6a_l_plus_5nm.patch", "XN6AA n gate drawn 5 nm longer"),
                        ("dmg_n6a_l_minus_5nm.patch", "XN6AA n gate drawn 5 nm shorter")]


@pytest.mark.parametrize("patch,what", STRONG_LAYOUT_DAMAGE, ids=[p for p, _ in STRONG_LAYOUT_DAMAGE])
def test_strong_layout_damage_fails(tmp_path, patch, what):
    repo = apply_patch(make_copy(tmp_path / "repo"), patch)
    rc, out = run([PY, "-m", "tech.build", STRONG_LVS_CELL], cwd=repo, timeout=300)
    assert rc == 0, out
    rc, out = gate("lvs", ["--cell", STRONG_LVS_CELL], repo)
    caught = failed(rc, out)
    verdict = [l for l in out.splitlines() if l.startswith(("PASS", "FAIL"))]
    record_damage(f"{patch.removesuffix('.patch')} (rebuilt as {STRONG_LVS_CELL}): {what}", "signoff.lvs", caught,
                  (verdict or ["no verdict line"])[-1][:160])
    assert caught, out
