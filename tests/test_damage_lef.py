"""A damaged copy of our latch's committed LEF against the LEF gate (the "LEF pin moved off its shape" of the design
request, paragraph "the CI check").

tests/cases/dmg_lef_pin_moved.patch moves the PORT rectangle of pin D in cells/llsc__dlxz_1/llsc__dlxz_1.lef
0.5 um to the right, off the drawn D pin shape: views.lef_gate must fail and name pin D. The patch touches
no layout, so the copy takes build/gds/llsc__dlxz_1.gds as built; the same gate on the same copy before the
patch is applied must pass (so the failure is the patch's, not a stale GDS's).

Needs build/gds/llsc__dlxz_1.gds (make cells). Run time: about 2 s.
"""
from conftest import PY, apply_patch, make_copy, record_damage, run
from damage_helpers import LATCH, gate_verdict, require_build


def lef_gate(repo):
    rc, out = run([PY, "-m", "views.lef_gate", LATCH], cwd=repo, timeout=600)
    lines = [l for l in out.splitlines() if l.startswith(("PASS", "FAIL"))]
    return rc, out, lines


def test_lef_pin_moved_fails_lef_gate(tmp_path):
    gds = f"gds/{LATCH}.gds"
    require_build([gds])
    repo = make_copy(tmp_path / "repo", with_build=(gds,))
    rc, out, lines = lef_gate(repo)
    assert rc == 0 and len(lines) == 1 and lines[0].startswith("PASS"), \
        f"the LEF gate does not pass on the undamaged copy, so the damage test would prove nothing:\n{out}"
    apply_patch(repo, "dmg_lef_pin_moved.patch")
    rc, out, lines = lef_gate(repo)
    caught = rc != 0 and len(lines) == 1 and lines[0].startswith("FAIL") \
        and f"{LATCH}: pin D: LEF PORT on li1 lies off the drawn D shapes" in out
    why = [l.strip() for l in out.splitlines() if "pin D:" in l]
    record_damage("dmg_lef_pin_moved: D PORT +0.5 um", "views.lef_gate", caught,
                  (why[0] + " | " if why else "") + gate_verdict(out))
    assert caught, out
