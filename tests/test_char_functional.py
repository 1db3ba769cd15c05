"""Functional gate (char.functional) on the latch CDL: passes on the product; fails with the latch feedback
node cut (tests/cases/latch_feedback_cut_sim.patch), on a missing, a truncated, a garbled and a port-swapped
netlist and on a missing extracted netlist; a Verilog model (tests/cases/char_latch_model.v) is used when present
and a model with an inverted enable is reported; the buffer and the tie cell pass; the swing rule at its limit.
The two deliberate-bug patches each write their line to the damage list (conftest.record_damage).
Run time: about 2 minutes on 2 cores (each case is one ngspice run per corner, corners in parallel)."""
from pathlib import Path

from conftest import PY, ROOT, apply_patch, make_copy, record_damage, run

CELL = "llsc__dlxz_1"
CDL = Path("cells") / CELL / f"{CELL}.cdl"


def gate(cwd, *extra):
    return run([PY, "-m", "char.functional", "--cell", CELL, *extra], cwd=cwd, timeout=900)


def verdict(out):
    return [l for l in out.splitlines() if l.startswith(("PASS", "FAIL"))]


def test_passes_on_cdl(tmp_path):
    repo = make_copy(tmp_path / "repo")
    rc, out = gate(repo)
    assert rc == 0, out
    assert verdict(out)[-1].startswith("PASS"), out
    assert out.count(" ok") == 2 * 22 and " FAIL" not in out


def test_fails_with_feedback_cut(tmp_path):
    repo = apply_patch(make_copy(tmp_path / "repo"), "latch_feedback_cut_sim.patch")
    rc, out = gate(repo)
    v = verdict(out)
    # the short phases still pass (the node is dynamic); the static-retention checks are what fail
    caught = rc != 0 and bool(v) and v[-1].startswith("FAIL") and "retain" in v[-1]
    record_damage("latch_feedback_cut_sim: CDL feedback cut", "char.functional", caught,
                  (v or ["no verdict line"])[-1][:200])
    assert caught, out


def test_fails_on_missing_netlist(tmp_path):
    repo = make_copy(tmp_path / "repo")
    (repo / CDL).unlink()
    rc, out = gate(repo)
    assert rc != 0 and verdict(out)[-1].startswith("FAIL") and "not found" in out, out


def test_fails_on_truncated_netlist(tmp_path):
    repo = make_copy(tmp_path / "repo")
    lines = (repo / CDL).read_text().splitlines()
    (repo / CDL).write_text("\n".join(lines[:-6]) + "\n")     # last devices and .ENDS gone
    rc, out = gate(repo)
    assert rc != 0 and verdict(out)[-1].startswith("FAIL") and "truncated" in out, out


def test_fails_on_swapped_ports(tmp_path):
    repo = make_copy(tmp_path / "repo")
    p = repo / CDL
    p.write_text(p.read_text().replace(f".SUBCKT {CELL} D GATE TE", f".SUBCKT {CELL} GATE D TE"))
    rc, out = gate(repo)
    assert rc != 0 and verdict(out)[-1].startswith("FAIL") and "pin order" in out, out


def test_fails_on_missing_pex(tmp_path):
    repo = make_copy(tmp_path / "repo")
    rc, out = gate(repo, "--pex")
    assert rc != 0 and verdict(out)[-1].startswith("FAIL"), out


def test_buffer_passes():
    rc, out = run([PY, "-m", "char.functional", "--cell", "llsc__buf_2"], cwd=ROOT, timeout=900)
    assert rc == 0 and verdict(out)[-1].startswith("PASS"), out


def test_fails_on_garbled_netlist(tmp_path):
    repo = make_copy(tmp_path / "repo")
    p = repo / CDL
    text = p.read_text()
    p.write_text(text.replace("XN6A on1 m VGND VNB sky130_fd_pr__nfet_01v8", "XN6A on1 m VGND VNB nokit_nfet", 1))
    assert p.read_text() != text
    rc, out = gate(repo)
    assert rc != 0 and verdict(out)[-1].startswith("FAIL"), out


def test_tie_cell_passes():
    rc, out = run([PY, "-m", "char.functional", "--cell", "llsc__conb_1"], cwd=ROOT, timeout=900)
    assert rc == 0 and verdict(out)[-1].startswith("PASS"), out


def test_swing_limit_both_sides():
    """The verdict rule at the spec's swing_fraction, just inside and just past the limit, for 1, 0 and z."""
    from char import netlist
    from char.functional import judge
    sw = netlist.spec()["characterisation"]["swing_fraction"]
    vdd, eps = 1.8, 1e-6
    assert judge("1", sw * vdd + eps, vdd, sw, 0) and not judge("1", sw * vdd - eps, vdd, sw, 0)
    assert judge("0", (1 - sw) * vdd - eps, vdd, sw, 0) and not judge("0", (1 - sw) * vdd + eps, vdd, sw, 0)
    lim = (1 - sw) * vdd
    assert judge("z", lim - eps, vdd, sw, 0) and not judge("z", lim + eps, vdd, sw, 0)
    assert judge("z", vdd - lim + eps, vdd, sw, 1) and not judge("z", vdd - lim - eps, vdd, sw, 1)
    assert not judge("x", 0.0, vdd, sw, 0)


def test_passes_with_verilog_model(tmp_path):
    import shutil
    repo = make_copy(tmp_path / "repo")
    shutil.copy(repo / "tests" / "cases" / "char_latch_model.v", repo / "cells" / CELL / f"{CELL}.v")
    rc, out = gate(repo, "--corners", "tt")
    assert rc == 0 and verdict(out)[-1].startswith("PASS") and "Verilog model (iverilog)" in out, out


def test_fails_when_verilog_model_disagrees(tmp_path):
    import shutil
    repo = apply_patch(make_copy(tmp_path / "repo"), "char_latch_model_te_inverted.patch")
    shutil.copy(repo / "tests" / "cases" / "char_latch_model.v", repo / "cells" / CELL / f"{CELL}.v")
    rc, out = gate(repo, "--corners", "tt")
    v = verdict(out)
    caught = rc != 0 and bool(v) and "disagrees" in v[-1]
    record_damage("char_latch_model_te_inverted: model TE inverted", "char.functional", caught,
                  (v or ["no verdict line"])[-1][:200])
    assert caught, out
