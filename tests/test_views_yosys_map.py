"""The Yosys mapping gate (views/yosys_map.py): Yosys maps each case's RTL with the README's command (ABC's
default script and its classic mapper), the netlist must hold library cells only, and, simulated with the cell
models, give every row of the case's truth table.

test_product_gate_passes runs the gate as the Makefile does (build/lib and build/verilog of the repository, made
by `python -m views.merge`) and fails while they are missing. The other tests merge the committed cells into a
folder of their own and give the gate copies: of the merged Liberty changed in code (each change marked as a
deliberate test bug: a cell group removed, a cell's function made wrong, the Verilog models kept right), of the
cases with one truth-table bit flipped or one line damaged, and folders with a case added that must fail
(sequential RTL). Each damaged copy's verdict goes to the damage list. Tools missing from PATH, tools that end
without their end marker (made-up scripts in a folder of the test), missing files and a time-out must each
FAIL. The README's command must be the gate's, the committed random cases the generator's output, and every
committed truth table the RTL's own simulation by Icarus Verilog (RTL only, no cell models).
Run time: about 30 s on 2 cores (three runs of the whole case list, about 6 s each with --jobs 2; the rest on
one or two cases)."""
import os
import re
import shutil
import subprocess

import pytest

from conftest import PY, ROOT, apply_patch, make_copy, record_damage, record_pass, run
from damage_helpers import gate_verdict
from views import liberty as LB
from views import yosys_map as Y

GATE = "views.yosys_map"
FIX = ROOT / "tests" / "fixtures" / "c-yosys-map"
OWN = ROOT / "tests" / "cases" / "yosys_map"
FOLDERS = [FIX, OWN]


def n_cases(*folders):
    return sum(len(list(f.glob("*.v"))) for f in folders)


@pytest.fixture(scope="module")
def merged(tmp_path_factory):
    """The committed cells merged into a folder of this module: (Liberty, models)."""
    out = tmp_path_factory.mktemp("yosys_map_merge") / "build"
    rc, text = run([PY, "-m", "views.merge", "--out-dir", str(out)], cwd=ROOT, timeout=300)
    assert rc == 0, text
    return out / "lib" / "llsc__tt.lib", out / "verilog" / "llsc.v"


def gate(run_dir, folders, lib, models, *more, env=None):
    cmd = [PY, "-m", "views.yosys_map", *map(str, folders), "--lib", str(lib), "--models", str(models),
           "--run-dir", str(run_dir), "--jobs", "2", *more]
    rc, out = run(cmd, cwd=ROOT, timeout=600, env=env)
    return rc, out


def verdict(out):
    lines = out.strip().splitlines()
    return lines[-1] if lines else ""


def items(out):
    """{item label: its line} of the per-case-and-script lines."""
    got = {}
    for ln in out.splitlines():
        m = re.match(r"  (\S+ \[(?:default|classic)\]): (.*)$", ln)
        if m:
            got[m.group(1)] = m.group(2)
    return got


def failed(out, expect_fail=True):
    v = verdict(out)
    return v.startswith("FAIL yosys_map") if expect_fail else v.startswith("PASS yosys_map")


def lib_copy(src, dest, drop=None, function=None):
    """A copy of the merged Liberty, changed by views.liberty (never the project's own file)."""
    lib = LB.read(src)
    if drop:
        lib.items = [it for it in lib.items
                     if not (isinstance(it, LB.Group) and it.type == "cell" and it.name == drop)]
    if function:
        cell, pin, text = function
        a = lib.group("cell", cell).group("pin", pin).attr("function")
        a.values = [LB.Value(text, True)]
    LB.write(dest, lib)
    return dest


def copy_cases(dest, folders=FOLDERS):
    out = []
    for f in folders:
        d = dest / f.name
        shutil.copytree(f, d)
        out.append(d)
    return out


# ---------------------------------------------------------------- the product

def test_product_gate_passes(tmp_path):
    """The gate as the Makefile runs it (default cases, build/lib, build/verilog); run folder in tmp."""
    for p in (ROOT / "build" / "lib" / "llsc__tt.lib", ROOT / "build" / "verilog" / "llsc.v"):
        assert p.is_file(), f"missing {p} (python -m views.merge)"
    rc, out = run([PY, "-m", "views.yosys_map", "--run-dir", str(tmp_path / "run")], cwd=ROOT, timeout=600)
    record_pass("yosys_map: committed cases, merged library", GATE, rc == 0 and failed(out, False), gate_verdict(out))
    assert rc == 0 and failed(out, False), out
    it = items(out)
    assert len(it) == 2 * n_cases(FIX, OWN) and all(v.startswith("exit 0, ") for v in it.values()), out
    assert "c-yosys-map/three_outputs [classic]" in it and "read_liberty -lib llsc__tt.lib: exit 0" in out, out
    # the command that ran is the README's (map_command) with this case's names
    log = (tmp_path / "run" / "c-yosys-map" / "three_outputs" / "classic" / "yosys.log").read_text()
    ran = re.search(r"^-- Running command `(.*)' --$", log, re.M).group(1)
    lib = str((ROOT / "build" / "lib" / "llsc__tt.lib").resolve())
    assert ran == Y.map_command("three_outputs.v", "t", lib, dict(Y.SCRIPTS)["classic"]) + \
        f"; write_json netlist.json; log {Y.END}", ran


# ---------------------------------------------------------------- a check that cannot run fails

@pytest.mark.parametrize("tool", ["yosys", "iverilog", "vvp"])
def test_missing_tool_fails(merged, tmp_path, tool):
    bindir = tmp_path / "bin"
    bindir.mkdir()
    for t in ("yosys", "iverilog", "vvp"):
        if t != tool:
            os.symlink(shutil.which(t), bindir / t)
    rc, out = gate(tmp_path / "run", [FIX], *merged, env={"PATH": str(bindir)})
    assert rc != 0 and failed(out) and f"tool '{tool}' not found on PATH" in verdict(out), out


def test_missing_liberty_fails(merged, tmp_path):
    rc, out = gate(tmp_path / "run", [FIX], tmp_path / "none.lib", merged[1])
    assert rc != 0 and failed(out) and "Liberty missing" in verdict(out), out


def test_missing_models_fails(merged, tmp_path):
    rc, out = gate(tmp_path / "run", [FIX], merged[0], tmp_path / "none.v")
    assert rc != 0 and failed(out) and "cell models missing" in verdict(out), out


def test_truth_or_rtl_missing_fails(merged, tmp_path):
    d = tmp_path / "cases"
    d.mkdir()
    for f in ("three_outputs.v", "three_outputs.truth", "nand_only.v"):
        shutil.copy(FIX / f, d / f)
    shutil.copy(OWN / "mux2.truth", d / "mux2.truth")
    rc, out = gate(tmp_path / "run", [d], *merged)
    assert rc != 0 and failed(out), out
    assert "nand_only.v has no truth table nand_only.truth: FAIL" in out, out
    assert "mux2.truth has no RTL mux2.v: FAIL" in out, out
    assert items(out)["cases/three_outputs [default]"].startswith("exit 0, "), out


def test_empty_or_missing_case_folder_fails(merged, tmp_path):
    (tmp_path / "empty").mkdir()
    (tmp_path / "empty" / "notes.txt").write_text("no case here\n")
    rc, out = gate(tmp_path / "run", [tmp_path / "empty"], *merged)
    assert rc != 0 and failed(out) and "holds no case" in out, out
    rc, out = gate(tmp_path / "run", [tmp_path / "nothere"], *merged)
    assert rc != 0 and failed(out) and "case folder missing" in out, out


def test_timeout_fails(merged, tmp_path):
    rc, out = gate(tmp_path / "run", [FIX], *merged, "--timeout", "0")
    assert rc != 0 and failed(out) and "timed out after 0 s" in out and "exit 0," not in out, out


def test_a_timeout_stops_further_runs(merged, tmp_path):
    """A made-up yosys (a shell script of this test) that never ends: the first run (the blackbox read) reaches
    the time-out, and the gate starts no other run: one time-out in all, every case and item failed as not run."""
    bindir = tmp_path / "bin"
    bindir.mkdir()
    for t in ("iverilog", "vvp"):
        os.symlink(shutil.which(t), bindir / t)
    fake = bindir / "yosys"
    fake.write_text("#!/bin/sh\n# made-up tool of the test: never ends by itself\nexec sleep 600\n")
    fake.chmod(0o755)
    rc, out = gate(tmp_path / "run", [FIX], *merged, "--timeout", "2", env={"PATH": f"{bindir}:/usr/bin:/bin"})
    assert rc != 0 and failed(out), out
    assert out.count("timed out after 2 s") == 1, out
    for c in ("nand_only", "three_outputs"):
        assert f"c-yosys-map/{c}: FAIL: {Y.NOT_RUN}" in out, out
    assert not items(out), out          # no mapping run was started


# ---------------------------------------------------------------- a runner without a terminal type

def runner_env(term):
    """The environment of a runner whose TERM is unset (None), empty, dumb or an unknown name, with
    COLUMNS=80 exported as a terminal would."""
    e = {k: v for k, v in os.environ.items() if k not in ("TERM", "COLUMNS")}
    if term is not None:
        e["TERM"] = term
    e["COLUMNS"] = "80"
    return e


def run_env(cmd, cwd, env, timeout):
    try:
        r = subprocess.run(cmd, cwd=cwd, env=env, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        pytest.fail(f"time-out after {timeout} s (a failure, never a verdict): {' '.join(map(str, cmd))[:300]}",
                    pytrace=False)
    return r.returncode, r.stdout + r.stderr


# a run folder whose path is long: Yosys's TMPDIR lies inside it (the hang needed 36 characters or more)
LONG = "run_folder_with_a_long_name_" + "x" * 40


@pytest.mark.parametrize("term", [None, "", "dumb", "llsc-unknown-term"], ids=["unset", "empty", "dumb", "unknown"])
def test_runner_without_terminal_type_passes(merged, tmp_path, term):
    """The issue's runner: TERM unset, empty, dumb or unknown (COLUMNS=80): every Yosys run must end, and the
    gate pass on the fixture cases, with a time-out (60 s per tool run) far above a run's second."""
    cmd = [PY, "-m", "views.yosys_map", str(FIX), "--lib", str(merged[0]), "--models", str(merged[1]),
           "--run-dir", str(tmp_path / LONG), "--jobs", "2", "--timeout", "60"]
    rc, out = run_env(cmd, ROOT, runner_env(term), timeout=600)
    assert rc == 0 and failed(out, False), out
    it = items(out)
    assert len(it) == 2 * n_cases(FIX) and all(v.startswith("exit 0, ") for v in it.values()), out


def test_gate_without_its_terminal_environment_hangs(merged, tmp_path):
    """A copy of the gate whose Yosys runs inherit the runner's terminal (deliberate test bug
    yosys_map_term_env_dropped.patch), on a runner without TERM: its mapping runs reach the time-out (20 s
    here), which fails the gate; so the runner test above sees the environment the gate gives."""
    copy = make_copy(tmp_path / "repo")
    apply_patch(copy, "yosys_map_term_env_dropped.patch")
    cmd = [PY, "-m", "views.yosys_map", str(FIX), "--lib", str(merged[0]), "--models", str(merged[1]),
           "--run-dir", str(tmp_path / LONG), "--jobs", "2", "--timeout", "20"]
    rc, out = run_env(cmd, copy, runner_env(None), timeout=600)
    caught = rc != 0 and failed(out) and "timed out after 20 s" in out
    record_damage("yosys_map_term_env_dropped: no TERM, no terminal env", GATE, caught, gate_verdict(out))
    assert caught, out


@pytest.mark.parametrize("tool", ["yosys", "vvp"])
def test_tool_without_end_marker_fails(merged, tmp_path, tool):
    """A made-up tool of that name (a shell script in a folder of this test) that exits 0 and prints nothing of
    the run: the gate must fail on the missing end marker, never pass."""
    bindir = tmp_path / "bin"
    bindir.mkdir()
    for t in ("yosys", "iverilog", "vvp"):
        if t != tool:
            os.symlink(shutil.which(t), bindir / t)
    fake = bindir / tool
    fake.write_text("#!/bin/sh\necho 'made-up tool of the test: exits 0, runs nothing'\nexit 0\n")
    fake.chmod(0o755)
    rc, out = gate(tmp_path / "run", [FIX], *merged, env={"PATH": f"{bindir}:/usr/bin:/bin"})
    assert rc != 0 and failed(out) and "did not reach its end marker" in out, out


# ---------------------------------------------------------------- each term of the verdict

@pytest.fixture(scope="module")
def no_inverter_run(merged, tmp_path_factory):
    """The fixture cases against a copy of the merged Liberty without llsc__inv_1 (the library as the issue
    found it). Deliberate test bug: the inverter's cell group removed; the models are kept."""
    t = tmp_path_factory.mktemp("yosys_map_noinv")
    lib = lib_copy(merged[0], t / "llsc__tt.lib", drop="llsc__inv_1")
    return gate(t / "run", [FIX], lib, merged[1])


def test_abc_exit_without_inverter_fails(no_inverter_run):
    rc, out = no_inverter_run
    it = items(out)
    caught = rc != 0 and failed(out) and all(
        "yosys exit status 1" in it[f"c-yosys-map/{c} [default]"] and "ABC failed with status B" in it[f"c-yosys-map/{c} [default]"]
        for c in ("nand_only", "three_outputs"))
    record_damage("yosys_map: Liberty without llsc__inv_1, default ABC script", GATE, caught, gate_verdict(out))
    assert caught, out


def test_issue_fault_classic_mapper_exit_0_but_wrong(no_inverter_run):
    """The issue's case: the classic mapper maps three_outputs with exit 0 (z becomes a wire of a, w one o21ai);
    the gate must fail it on the simulation, not on the exit or the cells."""
    rc, out = no_inverter_run
    line = items(out)["c-yosys-map/three_outputs [classic]"]
    caught = (rc != 0 and failed(out) and line.startswith("FAIL: simulation mismatch")
              and "exit status" not in line and "Yosys cell" not in line and "not a cell of" not in line
              and re.search(r"output z = 0, the truth table says 1", line) is not None)
    record_damage("yosys_map: Liberty without llsc__inv_1, classic mapper (exit 0, wrong netlist)", GATE, caught,
                  gate_verdict(out))
    assert caught, out


def test_sequential_rtl_fails(merged, tmp_path):
    d = copy_cases(tmp_path / "cases", [FIX])[0]
    (d / "ff.v").write_text("module ff(input clk, d, output reg q);\n  always @(posedge clk) q <= d;\nendmodule\n")
    (d / "ff.truth").write_text("# a flip-flop: the gate must fail it (no flip-flop in the library)\n"
                                "clk d  q\n0 0  0\n0 1  0\n1 0  0\n1 1  1\n")
    rc, out = gate(tmp_path / "run", [d], *merged)
    it = items(out)
    caught = (rc != 0 and failed(out)
              and all("Yosys cell $_DFF_P_ left in the netlist" in it[f"c-yosys-map/ff [{s}]"] for s in ("default", "classic"))
              and all(it[f"c-yosys-map/{c} [{s}]"].startswith("exit 0, ")
                      for c in ("nand_only", "three_outputs") for s in ("default", "classic")))
    record_damage("yosys_map: sequential RTL case (flip-flop)", GATE, caught, gate_verdict(out))
    assert caught, out


def test_constant_without_tie_cell_fails(merged, tmp_path):
    """Deliberate test bug: the merged Liberty's tie cell llsc__conb_1 removed in a copy; hilomap still writes it,
    and the cell check must name it as a cell the Liberty does not hold."""
    lib = lib_copy(merged[0], tmp_path / "llsc__tt.lib", drop="llsc__conb_1")
    d = tmp_path / "cases"
    d.mkdir()
    for f in ("const_out.v", "const_out.truth", "mux2.v", "mux2.truth"):
        shutil.copy(OWN / f, d / f)
    rc, out = gate(tmp_path / "run", [d], lib, merged[1])
    it = items(out)
    caught = (rc != 0 and failed(out)
              and all("cell llsc__conb_1" in it[f"cases/const_out [{s}]"] and "not a cell of the Liberty"
                      in it[f"cases/const_out [{s}]"] for s in ("default", "classic"))
              and it["cases/mux2 [default]"].startswith("exit 0, "))
    record_damage("yosys_map: Liberty without the tie cell llsc__conb_1", GATE, caught, gate_verdict(out))
    assert caught, out


def test_cell_check_names_each_fault():
    """check_cells on Yosys JSON written here: a constant on an output, a constant on a pin, a $ cell, a cell not
    in the Liberty, a cell of the Liberty that is not an llsc cell, ports unlike the RTL's."""
    ports = [Y.Port("a", {"direction": "input", "bits": [2]}), Y.Port("y", {"direction": "output", "bits": [3]}),
             Y.Port("k", {"direction": "output", "bits": [4]})]
    lib = {"llsc__inv_1": {}, "other__inv_1": {}}
    good = {"modules": {"t": {"ports": {"a": {"direction": "input", "bits": [2]},
                                        "y": {"direction": "output", "bits": [3]},
                                        "k": {"direction": "output", "bits": [4]}},
                              "cells": {"u1": {"type": "llsc__inv_1", "connections": {"A": [2], "Y": [3]}},
                                        "u2": {"type": "llsc__inv_1", "connections": {"A": [3], "Y": [4]}}}}}}
    fails, used = Y.check_cells(good, "t", lib, "llsc__", ports)
    assert fails == [] and used == {"llsc__inv_1": 2}
    import copy
    cases = {
        "output k driven by the constant 1": lambda m: m["ports"]["k"].update(bits=["1"]),
        "constant 0 on pin A of llsc__inv_1 u2": lambda m: m["cells"]["u2"]["connections"].update(A=["0"]),
        "Yosys cell $_DFF_P_ left in the netlist": lambda m: m["cells"]["u2"].update(type="$_DFF_P_"),
        "cell llsc__nokit_1 (u2) is not a cell of the Liberty": lambda m: m["cells"]["u2"].update(type="llsc__nokit_1"),
        "cell other__inv_1 (u2) is not an llsc cell": lambda m: m["cells"]["u2"].update(type="other__inv_1"),
        "are not the RTL's": lambda m: m["ports"].pop("k"),
    }
    for want, change in cases.items():
        doc = copy.deepcopy(good)
        change(doc["modules"]["t"])
        fails, _ = Y.check_cells(doc, "t", lib, "llsc__", ports)
        assert any(want in f for f in fails), (want, fails)


def test_blackbox_check_names_a_missing_cell(merged, tmp_path):
    cells = Y.liberty_cells(merged[0])
    fails, n = Y.check_blackboxes(merged[0], cells, tmp_path / "ok", 120)
    assert fails == [] and n == len(cells) >= 8, fails
    more = dict(cells, llsc__nokit_1={"A": "input"})
    fails, _ = Y.check_blackboxes(merged[0], more, tmp_path / "more", 120)
    assert any("made no module for the Liberty's cell llsc__nokit_1" in f for f in fails), fails
    bad = dict(cells, llsc__inv_1={"A": "input", "Z": "output"})
    fails, _ = Y.check_blackboxes(merged[0], bad, tmp_path / "pins", 120)
    assert any("blackbox llsc__inv_1 has ports" in f for f in fails), fails


FLIP_CASE = "parity"


def flipped_row(lines, side):
    """(index in lines, output position) of the first data row of parity.truth whose first output is side."""
    rows = [i for i, ln in enumerate(lines) if ln.strip() and not ln.startswith("#")][1:]
    for i in rows:
        ins, outs = re.split(r"\s{2,}", lines[i].strip())
        if outs.split()[0] == side:
            return i
    raise AssertionError(f"no row with first output {side}")


@pytest.mark.parametrize("side", ["0", "1"])
def test_one_flipped_truth_bit_fails_that_case_alone(merged, tmp_path, side):
    """Deliberate test bug: one output bit of one row of a copy of parity.truth flipped (0 to 1, or 1 to 0); every
    other case must pass, and the two items of that case (one per script) must name the row and the output."""
    dirs = copy_cases(tmp_path / "cases")
    p = dirs[1] / f"{FLIP_CASE}.truth"
    lines = p.read_text().splitlines()
    i = flipped_row(lines, side)
    ins, outs = re.split(r"\s{2,}", lines[i].strip())
    o = outs.split()
    o[0] = "1" if side == "0" else "0"
    lines[i] = f"{ins}  {' '.join(o)}"
    p.write_text("\n".join(lines) + "\n")
    header = [ln for ln in lines if ln.strip() and not ln.startswith("#")][0]
    out_name = re.split(r"\s{2,}", header.strip())[1].split()[0]
    row = [j for j, ln in enumerate(lines) if ln.strip() and not ln.startswith("#")][1:].index(i) + 1
    rc, out = gate(tmp_path / "run", dirs, *merged)
    it = items(out)
    bad = {k: v for k, v in it.items() if not v.startswith("exit 0, ")}
    want = f"output {out_name} = {side}, the truth table says {o[0]}"
    caught = (rc != 0 and failed(out) and len(it) == 2 * n_cases(FIX, OWN)
              and set(bad) == {f"yosys_map/{FLIP_CASE} [default]", f"yosys_map/{FLIP_CASE} [classic]"}
              and all(v.startswith("FAIL: simulation mismatch in 1 outputs of 1 rows: ") and f"row {row} (" in v
                      and f"line {i + 1}:" in v and want in v for v in bad.values()))
    record_damage(f"yosys_map: {FLIP_CASE}.truth row {row} output {out_name} flipped {side} to {o[0]}", GATE, caught,
                  gate_verdict(out))
    assert caught, out


# ---------------------------------------------------------------- the truth table's form

NAND = ["# nand", "a b  y", "0 0  1", "0 1  1", "1 0  1", "1 1  0"]
FORM = {
    "garbled value": (lambda L: L[:3] + ["0 x  1"] + L[4:], ":4: value 'x' is not 0 or 1"),
    "no two-space separator": (lambda L: L[:3] + ["0 1 1"] + L[4:], ":4: row is not <inputs>, two or more spaces"),
    "one token too few": (lambda L: L[:3] + ["0  1"] + L[4:], ":4: row has 1 input and 1 output values"),
    "vector missing": (lambda L: L[:4] + L[5:], ": 3 rows, 4 input vectors; missing 1, first 1 0"),
    "vector twice": (lambda L: L[:4] + ["0 0  1"] + L[5:], ":5: input vector 0 0 again (first on line 3)"),
    "header input names": (lambda L: L[:1] + ["a c  y"] + L[2:], ":2: header inputs a c are not the RTL's input"),
    "header output names": (lambda L: L[:1] + ["a b  q"] + L[2:], ":2: header outputs q are not the RTL's output"),
    "no header": (lambda L: L[:1], ": no header line"),
}


@pytest.mark.parametrize("fault", list(FORM))
def test_truth_table_form_fails(merged, tmp_path, fault):
    change, want = FORM[fault]
    d = tmp_path / "cases"
    d.mkdir()
    shutil.copy(FIX / "nand_only.v", d / "nand_only.v")
    (d / "nand_only.truth").write_text("\n".join(change(NAND)) + "\n")
    rc, out = gate(tmp_path / "run", [d], *merged)
    caught = rc != 0 and failed(out) and f"nand_only.truth{want}" in out.replace(str(d / "nand_only.truth"), "nand_only.truth")
    record_damage(f"yosys_map: truth table {fault}", GATE, caught, gate_verdict(out))
    assert caught, out


def test_truth_table_as_written_passes(merged, tmp_path):
    d = tmp_path / "cases"
    d.mkdir()
    shutil.copy(FIX / "nand_only.v", d / "nand_only.v")
    (d / "nand_only.truth").write_text("\n".join(NAND) + "\n")
    rc, out = gate(tmp_path / "run", [d], *merged)
    assert rc == 0 and failed(out, False), out


# ---------------------------------------------------------------- a wrong Liberty function, models right

@pytest.mark.parametrize("cell,pin,wrong", [("llsc__inv_1", "Y", "A"), ("llsc__o21ai_1", "Y", "((A1 | A2) & B1)")])
def test_wrong_liberty_function_fails_on_simulation(merged, tmp_path, cell, pin, wrong):
    """Deliberate test bug, applied in code to a copy of the merged Liberty: the cell's function made wrong (the
    inverter's a buffer's, the OAI21's the non-inverted OR-AND); the Verilog models stay right. ABC maps the
    issue's cases with the wrong function; the simulation must catch it."""
    lib = lib_copy(merged[0], tmp_path / "llsc__tt.lib", function=(cell, pin, wrong))
    rc, out = gate(tmp_path / "run", [FIX], lib, merged[1])
    it = items(out)
    sim = [k for k, v in it.items() if v.startswith("FAIL") and "simulation mismatch" in v]
    caught = rc != 0 and failed(out) and "c-yosys-map/three_outputs [classic]" in sim
    if cell == "llsc__o21ai_1":          # ABC takes the wrong OA21 in both scripts, with exit 0
        caught = caught and "c-yosys-map/three_outputs [default]" in sim and not any(
            "exit status" in v for v in it.values())
    record_damage(f"yosys_map: merged Liberty {cell} function \"{wrong}\" (models right)", GATE, caught,
                  gate_verdict(out))
    assert caught, out


# ---------------------------------------------------------------- README, generator, truth tables

def test_readme_command_is_the_gates():
    text = (ROOT / "README.md").read_text()
    m = re.search(r"^## Use the library in your flow\n(.*?)(?=^## )", text, re.S | re.M)
    assert m, "README section 'Use the library in your flow' not found"
    sec = m.group(1)
    for name, script in Y.SCRIPTS:
        cmd = Y.user_command(script)
        assert cmd in sec, f"the README does not give the gate's {name} command: {cmd}"
        assert cmd in Y.__doc__, f"the gate's docstring does not state its {name} command"
    got = re.findall(r'^\s*(yosys -p ".*")\s*$', sec, re.M)
    assert got == [Y.user_command(s) for _, s in Y.SCRIPTS], got
    assert "step `yosys-map`" in sec and "$_DFF_P_" in sec and "$_DLATCH_P_" in sec


def test_makefile_runs_the_gate_after_merge():
    mk = (ROOT / "Makefile").read_text()
    views = re.search(r"^views:.*?\n((?:\t.*\n)+)", mk, re.M).group(1).splitlines()
    i = [k for k, ln in enumerate(views) if "views.merge" in ln][0]
    assert views[i + 1].strip() == "$(T) yosys-map $(PY) -m views.yosys_map", views


def test_committed_cases_are_the_generators_output(tmp_path):
    rc, out = run([PY, str(OWN / "make_cases.py"), "--out", str(tmp_path)], cwd=ROOT, timeout=120)
    assert rc == 0, out
    made = {p.name: p.read_text() for p in tmp_path.iterdir()}
    committed = {p.name: p.read_text() for p in OWN.iterdir() if p.suffix in (".v", ".truth")}
    assert sorted(made) == sorted(committed)
    assert [n for n in made if made[n] != committed[n]] == []
    assert sum(n.startswith("rand_sop_") for n in made) >= 2 * 6


def test_every_truth_table_is_the_rtls_own_simulation(tmp_path):
    """Each committed case's RTL alone (no cell models, no Yosys mapping) simulated by Icarus Verilog against its
    truth table, every row."""
    n = 0
    for f in FOLDERS:
        for v in sorted(f.glob("*.v")):
            case = Y.Case(f, v.stem)
            run_dir = tmp_path / f.name / v.stem
            top, ports = Y.read_rtl(case, run_dir, 120)
            truth = Y.read_truth(case.truth, ports)
            fails, k = Y.simulate([case.v], top, ports, truth, run_dir / "rtl_sim", 120)
            assert fails == [] and k == len(truth.rows) == 2 ** len(truth.inputs), (case.label, fails)
            n += 1
    assert n == n_cases(FIX, OWN) >= 17
