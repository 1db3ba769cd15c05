"""Netgen LVS gate (signoff/lvs.py) on our own latches llsc__dlxz_1 and llsc__dlxz_4: the product passes, and so
do the two deliberate test changes just inside the netgen setup's 1% tolerance (tests/cases/lvs_dlxz_1_w_plus_0p5.patch
and lvs_dlxz_1_l_minus_0p5.patch: W of device XN6A times 1.005 and L times 0.995 in the CDL; for the strong
latch lvs_dlxz_4_*.patch on device XN6AA, its first output finger's nfet, signoff_helpers.LVS_PATCH_DEVICES), each of which
writes a 'passed (as it must)' line to build/reports/damage.txt (conftest.record_pass). The copies just past
the tolerance (W and L times 1.011 and 0.989) and the copy with two ports swapped in the .SUBCKT line, on which
LVS must fail while the other layout gates pass, are in tests/test_damage_lvs_alone.py.

Needs build/gds/llsc__dlxz_1.gds and llsc__dlxz_4.gds (made by the cell build). While it does not exist these tests FAIL
(a missing input is a failure, never a skip).
The patches are made from the current CDL by `.venv/bin/python tests/signoff_helpers.py`; when the CDL's
sizes change they stop applying and these tests fail until they are regenerated.
Run time: about 10 s.
"""
import pytest

from conftest import ROOT, apply_patch, make_copy, record_pass
from signoff_helpers import LVS_PATCH_CASES, LVS_PATCH_DEVICES, gate, lvs_patch_name, passed

CELLS = list(LVS_PATCH_DEVICES)
MUST_PASS = [(c, s, p, f) for c in CELLS for s, p, f, ok in LVS_PATCH_CASES if ok]


def copy_with_gds(dest, cell):
    gds = f"gds/{cell}.gds"
    src = ROOT / "build" / gds
    assert src.is_file(), f"missing input build/{gds} (run the cell build first)"
    return make_copy(dest, with_build=(gds,))


@pytest.mark.parametrize("cell", CELLS)
def test_pass_unmodified(tmp_path, cell):
    repo = copy_with_gds(tmp_path / "repo", cell)
    rc, out = gate("lvs", ["--cell", cell], repo)
    assert passed(rc, out), out


@pytest.mark.parametrize("cell,suffix,param,factor", MUST_PASS, ids=[f"{c[0]}-{c[1]}" for c in MUST_PASS])
def test_patched_cdl_within_tolerance_passes(tmp_path, cell, suffix, param, factor):
    repo = copy_with_gds(tmp_path / "repo", cell)
    patch = lvs_patch_name(cell, suffix)
    apply_patch(repo, patch)
    rc, out = gate("lvs", ["--cell", cell], repo)
    ok = passed(rc, out)
    verdict = [l for l in out.splitlines() if l.startswith(("PASS", "FAIL"))]
    dev = LVS_PATCH_DEVICES[cell]
    record_pass(f"{patch.removesuffix('.patch')}: CDL {dev} {param.upper()} x{factor}", "signoff.lvs", ok,
                (verdict or ["no verdict line"])[-1][:160])
    assert ok, out
