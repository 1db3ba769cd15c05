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
Combinational cells: llsc__buf_2's extracted netlist (build/pex/, made by tech.build and signoff.extract --mode
pex) passes at tt and ss with its expected values from the spec function and the Verilog model together. Before
any ngspice run, the gate fails on: the model inverted (tests/cases/functional_buf_2_model_inverted.patch, both
vectors named), the model missing, a model iverilog cannot compile, without the cell's module, with a port the
spec lacks, or leaving the output undriven; and on a planted AOI22 model (tests/cases/char_a22oi_model.v) wrong
on one vector only (char_a22oi_model_one_vector.patch: that vector named, no other). On reference transistor
netlists (tests/cases/char_nand2_ref.cdl, char_a22oi_ref.cdl, for these tests only): both pass; NAND2 with its
pfet A cut off Y (functional_nand2_ref_pa_open.patch) fails only in the toggle pass, at A=0 B=1 entered from
A=1 B=1 (the Gray pass enters it from A=0 B=0 and sees nothing); AOI22 with its A1-A2 series node cut
(functional_a22oi_ref_series_cut.patch) fails on the three vectors where Y then floats.
Each deliberate-bug patch writes its line to the damage list (conftest.record_damage).
Run time: about 1 minute on 2 cores (each case is one ngspice run per corner, corners in parallel; the
combinational cases a few seconds each)."""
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
    """The NAND2 on its CDL: all four input combinations (Gray pass) and the toggle pass (6 more) at both
    corners."""
    rc, out = run([PY, "-m", "char.functional", "--cell", "llsc__nand2_1"], cwd=ROOT, timeout=900)
    assert rc == 0 and verdict(out)[-1].startswith("PASS"), out
    assert "corner tt: PASS (10 checks)" in out.splitlines() and "corner ss: PASS (10 checks)" in out.splitlines()


def test_nand2_b_gate_on_a_fails(tmp_path):
    """tests/cases/functional_nand2_b_gate_on_a.patch: the pull-down next to VGND takes A instead of B; with A=1,
    B=0 it fights the pull-up and Y stays low (0.15 V at tt) at both corners, in the Gray and the toggle pass."""
    repo = apply_patch(make_copy(tmp_path / "repo"), "functional_nand2_b_gate_on_a.patch")
    rc, out = run([PY, "-m", "char.functional", "--cell", "llsc__nand2_1"], cwd=repo, timeout=900)
    v = verdict(out)
    rows = [l for l in out.splitlines() if l.lstrip()[:1].isdigit() and "A=1 B=0 -> Y" in l]
    caught = rc != 0 and bool(v) and v[-1].startswith("FAIL") and len(rows) == 4 and \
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
    """The OAI21 on its schematic (every one of the eight input states in the Gray pass and 10 more in the toggle
    pass, tt and ss)."""
    rc, out = run([PY, "-m", "char.functional", "--cell", "llsc__o21ai_1"], cwd=ROOT, timeout=900)
    assert rc == 0 and verdict(out)[-1].startswith("PASS") and "18 checks per corner" in verdict(out)[-1], out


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


# ----------------------------------------------------------------------------- combinational cells
BUF = "llsc__buf_2"
BUF_MODEL = Path("cells") / BUF / f"{BUF}.v"
BUF_PEX = Path("pex") / f"{BUF}.spice"


def comb_gate(cwd, cell, *extra):
    return run([PY, "-m", "char.functional", "--cell", cell, *extra], cwd=cwd, timeout=900)


def no_simulation(repo, cell):
    """True when no ngspice run folder of the cell exists in the copy (the gate stopped before simulating)."""
    return not (repo / "build" / "char" / cell).exists()


def buf_copy(tmp_path):
    assert (ROOT / "build" / BUF_PEX).is_file(), \
        f"missing build/{BUF_PEX} (run python -m tech.build {BUF} and python -m signoff.extract --cell {BUF} --mode pex)"
    return make_copy(tmp_path / "repo", with_build=(str(BUF_PEX),))


def test_buffer_pex_against_verilog_model():
    """llsc__buf_2's extracted netlist at tt and ss: expected values from the spec function and the Verilog
    model together; the Gray pass (2 vectors) and the toggle pass (2 vectors): 4 checks per corner."""
    rc, out = comb_gate(ROOT, BUF, "--pex")
    lines = out.splitlines()
    assert rc == 0 and verdict(out)[-1].startswith("PASS"), out
    assert "corner tt: PASS (4 checks)" in lines and "corner ss: PASS (4 checks)" in lines, out
    assert out.count("spec function and Verilog model (iverilog), which agree") == 2, out
    assert sum(1 for l in lines if "toggle X: A=0 -> X (after 1)" in l and l.endswith(" ok")) == 2, out


# the logic gates: checks per corner (Gray pass 2^n, toggle pass 2*max(n0, n1))
GATE_CELLS = {"llsc__nand2_1": 10, "llsc__o21ai_1": 18, "llsc__a22oi_1": 34, "llsc__inv_1": 4}


@pytest.mark.parametrize("cell", list(GATE_CELLS))
def test_gate_pex_against_verilog_model(cell):
    """Each logic gate's extracted netlist (build/pex/, made by make pex or tech.build and signoff.extract --mode
    pex) at tt and ss against the spec function and its Verilog model."""
    pex = ROOT / "build" / "pex" / f"{cell}.spice"
    assert pex.is_file(), f"missing {pex} (run python -m tech.build {cell} and signoff.extract --cell {cell} --mode pex)"
    rc, out = comb_gate(ROOT, cell, "--pex")
    lines = out.splitlines()
    n = GATE_CELLS[cell]
    assert rc == 0 and verdict(out)[-1].startswith("PASS"), out
    assert f"corner tt: PASS ({n} checks)" in lines and f"corner ss: PASS ({n} checks)" in lines, out
    assert out.count("spec function and Verilog model (iverilog), which agree") == 2, out


def test_buffer_model_inverted_fails_before_simulation(tmp_path):
    """tests/cases/functional_buf_2_model_inverted.patch: the model disagrees with the spec on both vectors; the
    gate fails before any ngspice run and names both vectors."""
    repo = apply_patch(buf_copy(tmp_path), "functional_buf_2_model_inverted.patch")
    rc, out = comb_gate(repo, BUF, "--pex")
    v = verdict(out)
    caught = (rc != 0 and len(v) == 1 and v[0].startswith("FAIL") and "disagrees with the spec function at 2" in v[0]
              and "A=0 -> X: spec function 0, Verilog model 1" in v[0]
              and "A=1 -> X: spec function 1, Verilog model 0" in v[0] and no_simulation(repo, BUF))
    record_damage("functional_buf_2_model_inverted: buf_2 model X=~A", "char.functional", caught, gate_verdict(out))
    assert caught, out


def test_buffer_model_missing_fails_before_simulation(tmp_path):
    repo = buf_copy(tmp_path)
    (repo / BUF_MODEL).unlink()
    rc, out = comb_gate(repo, BUF, "--pex")
    fails = [l for l in out.splitlines() if l.startswith("FAIL")]
    caught = (rc != 0 and len(fails) == 1 and str(BUF_MODEL) in fails[0] and "not found" in fails[0]
              and not any(l.startswith("PASS") for l in out.splitlines()) and no_simulation(repo, BUF))
    record_damage("functional: buf_2 Verilog model removed", "char.functional", caught, gate_verdict(out))
    assert caught, out


@pytest.mark.parametrize("old,new,words", [
    ("endmodule", "", "iverilog failed"),                                  # truncated: no endmodule
    ("    buf (X, X_fn);", "    buf (X, X_fn)", "iverilog failed"),         # a missing semicolon
    (f"module {BUF} (", f"module {BUF}_other (", f"no module {BUF}"),       # another module name
    ("    A,\n", "    A, B,\n", "signal ports ['A', 'B', 'X']"),            # a port the spec lacks
    ("    assign X_fn = A;\n", "", "A=0 -> X: spec function 0, Verilog model z"),   # X undriven
], ids=["no-endmodule", "syntax", "module-name", "extra-port", "undriven"])
def test_buffer_model_unparsable_fails_before_simulation(tmp_path, old, new, words):
    """A model iverilog cannot compile, without the cell's module, with other ports or that leaves the output
    undriven: one FAIL line naming the fault, no ngspice run."""
    repo = buf_copy(tmp_path)
    p = repo / BUF_MODEL
    text = p.read_text()
    assert old in text
    p.write_text(text.replace(old, new, 1))
    rc, out = comb_gate(repo, BUF, "--pex")
    v = verdict(out)
    assert rc != 0 and len(v) == 1 and v[0].startswith("FAIL") and words in v[0] and no_simulation(repo, BUF), out


AOI = "llsc__a22oi_1"
NAND = "llsc__nand2_1"


def planted(tmp_path, cell, model, netlist_case):
    """A copy with tests/cases/<model> as cells/<cell>/<cell>.v; returns (copy, --netlist argument)."""
    repo = make_copy(tmp_path / "repo")
    dest = repo / "cells" / cell / f"{cell}.v"
    dest.parent.mkdir(parents=True, exist_ok=True)
    dest.write_text((repo / "tests" / "cases" / model).read_text())
    return repo, str(repo / "tests" / "cases" / netlist_case)


def test_planted_aoi22_model_passes(tmp_path):
    """The AOI22 test model (its truth table row by row) agrees with the spec; on the reference netlist
    tests/cases/char_a22oi_ref.cdl the gate passes at tt and ss: 16 Gray + 18 toggle vectors."""
    repo, net = planted(tmp_path, AOI, "char_a22oi_model.v", "char_a22oi_ref.cdl")
    rc, out = comb_gate(repo, AOI, "--netlist", net)
    lines = out.splitlines()
    assert rc == 0 and "corner tt: PASS (34 checks)" in lines and "corner ss: PASS (34 checks)" in lines, out


def test_planted_model_wrong_on_one_vector(tmp_path):
    """tests/cases/char_a22oi_model_one_vector.patch: the model is wrong on A1=0 A2=1 B1=1 B2=0 only; the
    gate fails before any simulation and names that vector, and no other."""
    repo, net = planted(tmp_path, AOI, "char_a22oi_model.v", "char_a22oi_ref.cdl")
    apply_patch(repo, "char_a22oi_model_one_vector.patch")
    (repo / "cells" / AOI / f"{AOI}.v").write_text((repo / "tests" / "cases" / "char_a22oi_model.v").read_text())
    rc, out = comb_gate(repo, AOI, "--netlist", net)
    v = verdict(out)
    caught = (rc != 0 and len(v) == 1 and v[0].startswith("FAIL") and
              v[0].endswith("disagrees with the spec function at 1 vector(s): "
                            "A1=0 A2=1 B1=1 B2=0 -> Y: spec function 1, Verilog model 0")
              and no_simulation(repo, AOI))
    record_damage("char_a22oi_model_one_vector: model wrong on 0110", "char.functional", caught, gate_verdict(out))
    assert caught, out


def test_nand2_open_pfet_caught_by_toggle_pass(tmp_path):
    """tests/cases/functional_nand2_ref_pa_open.patch: pfet A of the reference NAND2 is cut off Y, so Y floats
    at A=0 B=1. The Gray pass enters that vector from A=0 B=0 (Y=1) and sees nothing; the toggle pass enters it
    from A=1 B=1 (Y=0) and fails there, at both corners, and nowhere else. The same copy unpatched passes."""
    repo, net = planted(tmp_path, NAND, "char_nand2_model.v", "char_nand2_ref.cdl")
    rc, out = comb_gate(repo, NAND, "--netlist", net)
    assert rc == 0 and "corner tt: PASS (10 checks)" in out.splitlines(), out
    apply_patch(repo, "functional_nand2_ref_pa_open.patch")
    rc, out = comb_gate(repo, NAND, "--netlist", net)
    rows = [l for l in out.splitlines() if l.lstrip()[:1].isdigit()]
    bad = [l for l in rows if l.endswith("FAIL")]
    gray_ok = [l for l in rows if "gray: A=0 B=1 -> Y (after 00)" in l and l.endswith(" ok")]
    caught = (rc != 0 and len(rows) == 20 and len(bad) == 2 and len(gray_ok) == 2
              and all("toggle Y: A=0 B=1 -> Y (after 11)" in l for l in bad))
    record_damage("functional_nand2_ref_pa_open: ref NAND2 pfet A open", "char.functional", caught,
                  "; ".join(l.strip() for l in bad)[:200] or gate_verdict(out))
    assert caught, out


def test_aoi22_series_node_cut(tmp_path):
    """tests/cases/functional_a22oi_ref_series_cut.patch: the series node of the A1-A2 nfet stack of the
    reference AOI22 is cut; Y floats at A1=A2=1 with B1 B2 not both 1 (it stays high): each of those three
    vectors fails in the toggle pass at both corners."""
    repo, net = planted(tmp_path, AOI, "char_a22oi_model.v", "char_a22oi_ref.cdl")
    apply_patch(repo, "functional_a22oi_ref_series_cut.patch")
    rc, out = comb_gate(repo, AOI, "--netlist", net)
    bad = [l for l in out.splitlines() if l.lstrip()[:1].isdigit() and l.endswith("FAIL")]
    want = {f"toggle Y: A1=1 A2=1 {b} -> Y" for b in ("B1=0 B2=0", "B1=0 B2=1", "B1=1 B2=0")}
    seen = {w for w in want for l in bad if w in l}
    caught = (rc != 0 and seen == want and all("A1=1 A2=1" in l for l in bad)
              and verdict(out)[-1].startswith("FAIL"))
    record_damage("functional_a22oi_ref_series_cut: ref AOI22 A1-A2 node cut", "char.functional", caught,
                  gate_verdict(out))
    assert caught, out
