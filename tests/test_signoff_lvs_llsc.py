"""Netgen LVS gate (signoff/lvs.py) on our own latch llsc__dlxz_1 with the deliberate-bug patches of
tests/cases/lvs_dlxz_1_*.patch applied to repository copies: W and L of one device just past the netgen
setup's 1% tolerance (both directions) must fail, 0.5% must pass, and two ports swapped in the CDL's
.SUBCKT line must fail (through the port-order check; netgen alone matches pins by name). Each failing case
is a damaged copy and writes its line to build/reports/damage.txt (conftest.record_damage).

Needs build/gds/llsc__dlxz_1.gds (made by the cell build). While it does not exist these tests FAIL
(a missing input is a failure, never a skip).
The patches are made from the current CDL by `.venv/bin/python tests/signoff_helpers.py`; when the CDL's
sizes change they stop applying and these tests fail until they are regenerated.
Run time: about 10 s.
"""
import pytest

from conftest import ROOT, apply_patch, make_copy, record_damage
from signoff_helpers import LVS_PATCH_CASES, OUR_LVS_CELL, failed, gate, lvs_patch_name, passed

CELL = OUR_LVS_CELL
GDS = f"gds/{CELL}.gds"


def copy_with_gds(dest):
    src = ROOT / "build" / GDS
    assert src.is_file(), f"missing input build/{GDS} (run the cell build first)"
    return make_copy(dest, with_build=(GDS,))


def test_pass_unmodified(tmp_path):
    repo = copy_with_gds(tmp_path / "repo")
    rc, out = gate("lvs", ["--cell", CELL], repo)
    assert passed(rc, out), out


@pytest.mark.parametrize("suffix,param,factor,ok", LVS_PATCH_CASES, ids=[c[0] for c in LVS_PATCH_CASES])
def test_patched_cdl(tmp_path, suffix, param, factor, ok):
    repo = copy_with_gds(tmp_path / "repo")
    apply_patch(repo, lvs_patch_name(CELL, suffix))
    rc, out = gate("lvs", ["--cell", CELL], repo)
    if ok:
        assert passed(rc, out), out
        return
    # a damaged copy (W/L past the tolerance, or two ports swapped): recorded in build/reports/damage.txt
    why = "not the spec's pin list" if param == "ports" else "property errors"
    caught = failed(rc, out, why)
    change = "two ports swapped" if param == "ports" else f"{param} x{factor}"
    record_damage(lvs_patch_name(CELL, suffix).replace(".patch", ""), "signoff.lvs", caught,
                  f"CDL {change}; " + (f"gate failed naming {why}" if caught else "gate did not fail as expected"))
    assert caught, out
    if param == "ports":
        report = (repo / "build" / "signoff" / "lvs" / CELL / "lvs_report.txt").read_text()
        assert "Final result: Circuits match uniquely." in report      # netgen alone did not notice
