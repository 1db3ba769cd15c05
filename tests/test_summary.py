"""scripts/summary.sh, the closing lines of `make all`: it fails when the step list or a library view it
names is missing, and otherwise counts the steps that passed and the ones that did not. Run time: under 1 s."""
from conftest import ROOT, run

SCRIPT = ROOT / "scripts" / "summary.sh"


def tree(tmp_path, steps=None, views=True):
    (tmp_path / "scripts").mkdir()
    (tmp_path / "scripts" / "summary.sh").write_text(SCRIPT.read_text())
    if steps is not None:
        (tmp_path / "build" / "reports").mkdir(parents=True)
        (tmp_path / "build" / "reports" / "steps.txt").write_text(steps)
    if views:
        for rel in ("lef/llsc.lef", "lib/llsc__tt.lib", "verilog/llsc.v", "gds/llsc__inv_1.gds"):
            p = tmp_path / "build" / rel
            p.parent.mkdir(parents=True, exist_ok=True)
            p.write_text("x\n")
    return tmp_path


def test_counts_passed_and_failed_steps(tmp_path):
    d = tree(tmp_path, "cells   6 s  PASS\nlvs   2 s  FAIL rc=1\nlint   1 s  PASS\n")
    rc, out = run(["bash", "scripts/summary.sh"], cwd=d, timeout=60)
    assert rc == 0, out
    assert "steps passed:               2 of 3" in out and "not passed: lvs" in out and "llsc__inv_1" in out


def test_missing_step_list_fails(tmp_path):
    rc, out = run(["bash", "scripts/summary.sh"], cwd=tree(tmp_path, None), timeout=60)
    assert rc != 0 and "FAIL" in out and "steps.txt" in out


def test_missing_view_fails(tmp_path):
    rc, out = run(["bash", "scripts/summary.sh"], cwd=tree(tmp_path, "cells 6 s  PASS\n", views=False), timeout=60)
    assert rc != 0 and "FAIL" in out and "llsc.lef" in out
