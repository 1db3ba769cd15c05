"""A damaged copy of our latch's committed LEF against the LEF gate (design request, paragraph "the CI
check": a LEF pin moved off its shape).

tests/cases/dmg_lef_pin_moved.patch moves the PORT rectangle of pin D in cells/llsc__dlxz_1/llsc__dlxz_1.lef
0.5 um to the right, off the drawn D pin shape: views.lef_gate must fail and name pin D. The same damage of the
strong latch's LEF (tests/cases/dmg_dlxz_4_lef_pin_moved.patch, cells/llsc__dlxz_4/llsc__dlxz_4.lef) runs
the same way on build/gds/llsc__dlxz_4.gds. The patch touches
no layout, so the copy takes build/gds/llsc__dlxz_1.gds as built; the same gate on the same copy before the
patch is applied must pass (so the failure is the patch's, not a stale GDS's).

Needs build/gds/llsc__dlxz_1.gds and llsc__dlxz_4.gds (make cells). Run time: about 4 s.
"""
import pytest

from conftest import PY, apply_patch, make_copy, record_damage, run
from damage_helpers import LATCH, gate_verdict, require_build

STRONG = "llsc__dlxz_4"
CASES = {LATCH: "dmg_lef_pin_moved.patch", STRONG: "dmg_dlxz_4_lef_pin_moved.patch"}


def lef_gate(repo, cell=LATCH):
    rc, out = run([PY, "-m", "views.lef_gate", cell], cwd=repo, timeout=600)
    lines = [l for l in out.splitlines() if l.startswith(("PASS", "FAIL"))]
    return rc, out, lines


@pytest.mark.parametrize("cell", list(CASES))
def test_lef_pin_moved_fails_lef_gate(tmp_path, cell):
    gds = f"gds/{cell}.gds"
    require_build([gds])
    repo = make_copy(tmp_path / "repo", with_build=(gds,))
    rc, out, lines = lef_gate(repo, cell)
    assert rc == 0 and len(lines) == 1 and lines[0].startswith("PASS"), \
        f"the LEF gate does not pass on the undamaged copy, so the damage test would prove nothing:\n{out}"
    patch = CASES[cell]
    apply_patch(repo, patch)
    rc, out, lines = lef_gate(repo, cell)
    caught = rc != 0 and len(lines) == 1 and lines[0].startswith("FAIL") \
        and f"{cell}: pin D: LEF PORT on li1 lies off the drawn D shapes" in out
    why = [l.strip() for l in out.splitlines() if "pin D:" in l]
    record_damage(f"{patch.removesuffix('.patch')}: D PORT +0.5 um", "views.lef_gate", caught,
                  (why[0] + " | " if why else "") + gate_verdict(out))
    assert caught, out
