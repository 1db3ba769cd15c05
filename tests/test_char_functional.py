"""Functional gate (char.functional) on the latch CDL: passes on the product; fails with the latch feedback
node cut (tests/cases/latch_feedback_cut_sim.patch), on a missing, a truncated, a garbled and a port-swapped
netlist, on a missing extracted netlist and on a missing Verilog model of the latch (one FAIL line naming the
file); the latch's expected values come from the Python model and the Verilog model together (a test model,
tests/cases/char_latch_model.v, passes, and the same model with an inverted enable is reported); the buffer, the
NAND2 and the tie cell pass; the NAND2 with its VGND-side pull-down on the wrong input
(tests/cases/functional_nand2_b_gate_on_a.patch) fails; the swing rule at its limit. One corner failing while the other passes, planted in a copy's
spec (tests/cases/functional_ss_vdd_low.patch: checks fail at ss; functional_ss_model_missing.patch: the ss run
stops): the gate runs both corners, prints tt's PASS and ss's FAIL, and fails.
Every latch run includes the read of both values into a bit-line of 16 drivers (15 disabled copies of the same
netlist holding the other value, plus the wire); a copy whose output stack never turns off its n side
(tests/cases/functional_bitline_n6b_on.patch) fails that read.
Each deliberate-bug patch writes its line to the damage list (conftest.record_damage).
Run time: about 3 minutes on 2 cores (each case is one ngspice run per corner, corners in parallel)."""
from pathlib import Path

import pytest

from conftest import PY, ROOT, apply_patch, make_copy, record_damage, run
from damage_helpers import gate_verdict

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
    assert out.count(" ok") == 2 * 28 and " FAIL" not in out
    assert "corner tt: PASS (28 checks)" in out.splitlines() and "corner ss: PASS (28 checks)" in out.splitlines()
    # the read into the bit-line of 16 drivers (15 disabled copies holding the other value) is among them
    assert sum(1 for l in out.splitlines() if "bit-line of 16: read" in l and l.endswith(" ok")) == 2 * 2, out


def test_bitline_read_fails_when_disabled_drivers_pull(tmp_path):
    """tests/cases/functional_bitline_n6b_on.patch: the n side of the output stack never turns off; the 15
    disabled copies that hold 0 pull the bit-line down, so reading a 1 into it fails at both corners."""
    repo = apply_patch(make_copy(tmp_path / "repo"), "functional_bitline_n6b_on.patch")
    rc, out = gate(repo)
    v = verdict(out)
    rows = [l for l in out.splitlines() if l.lstrip()[:1].isdigit() and "bit-line of 16: read 1 (others hold 0)" in l]
    caught = rc != 0 and bool(v) and v[-1].startswith("FAIL") and len(rows) == 2 and \
        all(l.endswith("FAIL") for l in rows)
    record_damage("functional_bitline_n6b_on: CDL XN6B gate on VPWR", "char.functional", caught,
                  "; ".join(rows)[:200] or (v or ["no verdict line"])[-1][:200])
    assert caught, out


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
    assert rc != 0 and verdict(out)[-1].startswith("FAIL") and \
        f"netlist not found: {repo / 'build' / 'pex' / f'{CELL}.spice'}" in verdict(out)[-1], out


def test_buffer_passes():
    rc, out = run([PY, "-m", "char.functional", "--cell", "llsc__buf_2"], cwd=ROOT, timeout=900)
    assert rc == 0 and verdict(out)[-1].startswith("PASS"), out


def test_nand2_passes():
    """The NAND2 on its CDL: all four input combinations at both corners."""
    rc, out = run([PY, "-m", "char.functional", "--cell", "llsc__nand2_1"], cwd=ROOT, timeout=900)
    assert rc == 0 and verdict(out)[-1].startswith("PASS"), out
    assert "corner tt: PASS (4 checks)" in out.splitlines() and "corner ss: PASS (4 checks)" in out.splitlines()


def test_nand2_b_gate_on_a_fails(tmp_path):
    """tests/cases/functional_nand2_b_gate_on_a.patch: the pull-down next to VGND takes A instead of B; with A=1,
    B=0 it fights the pull-up and Y stays low (0.15 V at tt) at both corners."""
    repo = apply_patch(make_copy(tmp_path / "repo"), "functional_nand2_b_gate_on_a.patch")
    rc, out = run([PY, "-m", "char.functional", "--cell", "llsc__nand2_1"], cwd=repo, timeout=900)
    v = verdict(out)
    rows = [l for l in out.splitlines() if l.lstrip()[:1].isdigit() and "A=1 B=0 -> Y" in l]
    caught = rc != 0 and bool(v) and v[-1].startswith("FAIL") and len(rows) == 2 and \
        all(not l.endswith(" ok") for l in rows)
    record_damage("functional_nand2_b_gate_on_a: CDL XMNB gate on A", "char.functional", caught,
                  "; ".join(r.strip() for r in rows)[:200] or (v or ["no verdict line"])[-1][:200])
    assert caught, out


def test_fails_on_garbled_netlist(tmp_path):
    repo = make_copy(tmp_path / "repo")
    p = repo / CDL
    text = p.read_text()
    p.write_text(text.replace("XN6A on1 m VGND VNB sky130_fd_pr__nfet_01v8", "XN6A on1 m VGND VNB nokit_nfet", 1))
    assert p.read_text() != text
    rc, out = gate(repo)
    assert rc != 0 and verdict(out)[-1].startswith("FAIL") and "ngspice exit 1; see " in verdict(out)[-1], out
    # the run's log names the fault; the FAIL line names the log (with the per-corner lines, it may end in ';')
    log = Path(verdict(out)[-1].split("ngspice exit 1; see ", 1)[1].split()[0].rstrip(";,)"))
    assert "unknown subckt" in log.read_text() and "nokit_nfet" in log.read_text(), log.read_text()[-2000:]


def test_o21ai_passes():
    """The OAI21 on its schematic (every one of the eight input states, tt and ss)."""
    rc, out = run([PY, "-m", "char.functional", "--cell", "llsc__o21ai_1"], cwd=ROOT, timeout=900)
    assert rc == 0 and verdict(out)[-1].startswith("PASS") and "8 checks per corner" in verdict(out)[-1], out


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


def test_fails_without_verilog_model(tmp_path):
    """The latch's Verilog model removed: one FAIL line that names the file, before any simulation."""
    repo = make_copy(tmp_path / "repo")
    model = Path("cells") / CELL / f"{CELL}.v"
    (repo / model).unlink()
    rc, out = gate(repo)
    fails = [l for l in out.splitlines() if l.startswith("FAIL")]
    caught = (rc != 0 and len(fails) == 1 and str(model) in fails[0] and "not found" in fails[0]
              and not any(l.startswith("PASS") for l in out.splitlines()))
    record_damage("functional: latch Verilog model removed", "char.functional", caught, gate_verdict(out))
    assert caught, out


@pytest.mark.parametrize("patch,ss_verdict,fault", [
    ("functional_ss_vdd_low.patch", "corner ss: FAIL (9 of 28 checks failed)", "functional: ss supply 0.60 V (ss only)"),
    ("functional_ss_model_missing.patch", "corner ss: FAIL (the run did not complete)",
     "functional: ss model section nokit (ss only)"),
], ids=["ss-vdd-low", "ss-model-missing"])
def test_one_corner_fails_other_passes(tmp_path, patch, ss_verdict, fault):
    """A fault planted at ss only: tt still runs to its end and passes, ss fails, the gate fails and its
    FAIL line names ss as the failing corner."""
    repo = apply_patch(make_copy(tmp_path / "repo"), patch)
    rc, out = gate(repo)
    lines = out.splitlines()
    v = verdict(out)
    caught = (rc != 0 and len(v) == 1 and v[0].startswith("FAIL") and "corner(s) ss failed of tt ss" in v[0]
              and "corner tt: PASS (28 checks)" in lines and ss_verdict in lines)
    record_damage(f"{patch.removesuffix('.patch')}: {fault}", "char.functional", caught, gate_verdict(out))
    assert caught, out
