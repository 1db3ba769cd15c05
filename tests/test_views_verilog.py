"""Cell Verilog (views/verilog.py) and its gate (views/verilog_gate.py): specify numbers equal the Liberty's
typical-corner table entries at the delay point, iverilog compiles the model, and a testbench of the latch
(write 0 and 1, hold, TE high-Z, delays as specified) passes.

test_product_* run on the project's committed Verilog and Liberty and fail while those are missing. The
other tests run on copies filled with made-up views (views/synthetic.py). Run time: about 20 s."""
import os
import re
import shutil
import subprocess

import pytest

from conftest import PY, ROOT, make_copy, run
from views import liberty as LB
from views import synthetic as S
from views import verilog as V
from views.common import ViewError, load_spec

SPEC = load_spec(ROOT)
CELLS = list(SPEC["cells"])
CELL = "llsc__dlxz_1"
SLEWS = SPEC["characterisation"]["input_slews_ns"]
LOADS = SPEC["characterisation"]["loads_pf"]
# the point the specify block takes its delays at (spec views.verilog_delay_point), read here from the spec
DP_SLEW = float(SPEC["views"]["verilog_delay_point"]["input_slew_ns"])
DP_LOAD = float(SPEC["views"]["verilog_delay_point"]["load_pf"])

TB = """`timescale 1ns / 1ps
module tb;
  reg D, GATE, TE;
  wire Z;
  integer errors;
  real t0;
`ifdef USE_POWER_PINS
  llsc__dlxz_1 dut (.D(D), .GATE(GATE), .TE(TE), .VGND(1'b0), .VNB(1'b0), .VPB(1'b1), .VPWR(1'b1), .Z(Z));
`else
  llsc__dlxz_1 dut (.D(D), .GATE(GATE), .TE(TE), .Z(Z));
`endif
  task expect(input v); begin
    if (Z !== v) begin errors = errors + 1; $display("MISMATCH at %0t: Z=%b expected %b", $time, Z, v); end
  end endtask
  initial begin
    errors = 0;
    TE = 1; GATE = 1; D = 0; #5; expect(1'b0);
    // transparent: write 1, write 0, with the D->Z delays measured
    D = 1; t0 = $realtime; @(Z); $display("MEAS D_Z_RISE %0.6f", $realtime - t0); #5; expect(1'b1);
    D = 0; t0 = $realtime; @(Z); $display("MEAS D_Z_FALL %0.6f", $realtime - t0); #5; expect(1'b0);
    // hold 0 while D changes
    GATE = 0; #5; D = 1; #5; expect(1'b0);
    // open: the new D appears, with the GATE->Z delay
    GATE = 1; t0 = $realtime; @(Z); $display("MEAS GATE_Z_RISE %0.6f", $realtime - t0); #5; expect(1'b1);
    // hold 1 while D changes
    GATE = 0; #5; D = 0; #5; expect(1'b1);
    // disable: high impedance; enable: the stored 1 again
    TE = 0; t0 = $realtime; @(Z); $display("MEAS TE_Z_1Z %0.6f", $realtime - t0); #5; expect(1'bz);
    D = 1; #5; D = 0; #5; expect(1'bz);
    TE = 1; t0 = $realtime; @(Z); $display("MEAS TE_Z_Z1 %0.6f", $realtime - t0); #5; expect(1'b1);
    // store 0, then disable and enable again
    GATE = 1; #5; GATE = 0; #5; expect(1'b0);
    TE = 0; t0 = $realtime; @(Z); $display("MEAS TE_Z_0Z %0.6f", $realtime - t0); #5; expect(1'bz);
    TE = 1; t0 = $realtime; @(Z); $display("MEAS TE_Z_Z0 %0.6f", $realtime - t0); #5; expect(1'b0);
    $display("ERRORS %0d", errors);
    $finish;
  end
endmodule
"""


def simulate(vfile, tmp_path, defines=()):
    assert shutil.which("iverilog") and shutil.which("vvp"), "iverilog/vvp not on PATH"
    tb = tmp_path / "tb.v"
    tb.write_text(TB)
    exe = tmp_path / "sim"
    r = subprocess.run(["iverilog", "-gspecify", *defines, "-o", str(exe), str(tb), str(vfile)],
                       capture_output=True, text=True, timeout=120)
    assert r.returncode == 0, r.stdout + r.stderr
    r = subprocess.run(["vvp", "-n", str(exe)], capture_output=True, text=True, timeout=120)
    assert r.returncode == 0, r.stdout + r.stderr
    meas = {m.group(1): float(m.group(2)) for m in re.finditer(r"^MEAS (\S+) (\S+)$", r.stdout, re.M)}
    m = re.search(r"^ERRORS (\d+)$", r.stdout, re.M)
    assert m, r.stdout
    return int(m.group(1)), meas, r.stdout


def lib_entry(lib_file, pin, related, ttype, name):
    """Table entry at the delay point's slew and load, found here without the writer's code."""
    lib = LB.read(lib_file)
    for t in lib.group("cell", CELL).group("pin", pin).groups("timing"):
        if t.get("related_pin") == related and t.get("timing_type") == ttype:
            tbl = t.group(name)
            i1 = LB.numbers(tbl.attr("index_1").value)
            if tbl.attr("index_2") is None:          # one-index table (input slew only)
                return LB.numbers(tbl.attr("values").values[0])[i1.index(DP_SLEW)]
            i2 = LB.numbers(tbl.attr("index_2").value)
            row = LB.numbers(tbl.attr("values").values[i1.index(DP_SLEW)])
            var2 = LB.templates(lib)[tbl.name].get("variable_2")
            return row[i2.index(DP_LOAD if var2 == "total_output_net_capacitance" else DP_SLEW)]
    raise KeyError((pin, related, ttype))


def check_measured(meas, lib_file):
    want = {
        "D_Z_RISE": lib_entry(lib_file, "Z", "D", "combinational", "cell_rise"),
        "D_Z_FALL": lib_entry(lib_file, "Z", "D", "combinational", "cell_fall"),
        "GATE_Z_RISE": lib_entry(lib_file, "Z", "GATE", "rising_edge", "cell_rise"),
        "TE_Z_Z1": lib_entry(lib_file, "Z", "TE", "three_state_enable", "cell_rise"),
        "TE_Z_Z0": lib_entry(lib_file, "Z", "TE", "three_state_enable", "cell_fall"),
        "TE_Z_0Z": lib_entry(lib_file, "Z", "TE", "three_state_disable", "cell_rise"),
        "TE_Z_1Z": lib_entry(lib_file, "Z", "TE", "three_state_disable", "cell_fall"),
    }
    for k, v in want.items():
        assert k in meas, (k, meas)
        assert abs(meas[k] - v) <= 0.0005 + 1e-9, (k, meas[k], v)   # iverilog resolves 1 ps


# ---------------------------------------------------------------------------------------- product
def test_product_verilog_gate_passes():
    rc, out = run([PY, "-m", "views.verilog_gate", *CELLS], cwd=ROOT)
    assert rc == 0 and out.strip().splitlines()[-1].startswith("PASS"), out


@pytest.mark.parametrize("defines", [(), ("-DUSE_POWER_PINS",)])
def test_product_latch_testbench_passes(tmp_path, defines):
    v = ROOT / "cells" / CELL / f"{CELL}.v"
    lib = ROOT / "cells" / CELL / f"{CELL}__tt.lib"
    assert v.is_file(), f"missing {v}"
    assert lib.is_file(), f"missing {lib}"
    errors, meas, out = simulate(v, tmp_path, defines)
    assert errors == 0, out
    check_measured(meas, lib)


# ---------------------------------------------------------------------------------------- made-up views
@pytest.fixture
def repo(tmp_path):
    r = make_copy(tmp_path / "repo")
    S.populate(r, SPEC)
    return r


def vfile(repo, cell=CELL):
    return repo / "cells" / cell / f"{cell}.v"


def gate(repo, *cells, env=None):
    return run([PY, "-m", "views.verilog_gate", *(cells or CELLS)], cwd=repo, env=env)


def test_good_copy_passes_gate(repo):
    rc, out = gate(repo)
    assert rc == 0 and out.strip().splitlines()[-1].startswith("PASS verilog-gate"), out
    assert f"  {CELL}: 14 specify figures" in out, out


@pytest.mark.parametrize("defines", [(), ("-DUSE_POWER_PINS",)])
def test_latch_testbench_on_made_up_views(repo, tmp_path, defines):
    errors, meas, out = simulate(vfile(repo), tmp_path, defines)
    assert errors == 0, out
    check_measured(meas, repo / "cells" / CELL / f"{CELL}__tt.lib")


def test_specify_takes_the_middle_entry(repo):
    lib = LB.read(repo / "cells" / CELL / f"{CELL}__tt.lib")
    t = [x for x in lib.group("cell", CELL).group("pin", "Z").groups("timing")
         if x.get("related_pin") == "D"][0].group("cell_rise")
    rows = [[p.strip() for p in v.text.split(",")] for v in t.attr("values").values]
    i, j = LB.numbers(t.attr("index_1").value).index(DP_SLEW), LB.numbers(t.attr("index_2").value).index(DP_LOAD)
    assert 0 < i < len(rows) - 1 and 0 < j < len(rows[0]) - 1, "the delay point should lie inside the table"
    line = [ln for ln in vfile(repo).read_text().splitlines() if "(D +=> Z)" in ln][0]
    assert f"= ({rows[i][j]}," in line, line
    assert rows[i][j] not in (rows[0][0], rows[-1][-1], rows[0][j], rows[i][0])


def test_testbench_catches_a_wrong_model(repo, tmp_path):
    p = vfile(repo)
    p.write_text(p.read_text().replace("assign Z_fn = IQ;", "assign Z_fn = ~IQ;"))
    errors, _, out = simulate(p, tmp_path)
    assert errors > 0, out


def test_number_off_by_one_ps_fails(repo):
    p = vfile(repo)
    t = p.read_text()
    m = re.search(r"\(posedge GATE => \(Z \+: D\)\) = \(([\d.]+),", t)
    new = f"{float(m.group(1)) + 0.001:.6f}"
    p.write_text(t[:m.start(1)] + new + t[m.end(1):])
    rc, out = gate(repo, CELL)
    assert rc != 0 and "rise is" in out, out


def test_rise_and_fall_swapped_fails(repo):
    p = vfile(repo)
    t = p.read_text()
    m = re.search(r"\(D \+=> Z\) = \(([\d.]+), ([\d.]+)\);", t)
    p.write_text(t.replace(m.group(0), f"(D +=> Z) = ({m.group(2)}, {m.group(1)});"))
    rc, out = gate(repo, CELL)
    assert rc != 0 and "rise is" in out and "fall is" in out, out


def test_enable_and_disable_swapped_fails(repo):
    p = vfile(repo)
    t = p.read_text()
    m = re.search(r"\(TE => Z\) = \(([^)]*)\);", t)
    v = [x.strip() for x in m.group(1).split(",")]
    v[2], v[3] = v[3], v[2]
    p.write_text(t.replace(m.group(0), f"(TE => Z) = ({', '.join(v)});"))
    rc, out = gate(repo, CELL)
    assert rc != 0 and "t0z" in out, out


def test_setup_and_hold_swapped_fails(repo):
    p = vfile(repo)
    t = p.read_text()
    m = re.search(r"\$setuphold \(negedge GATE, posedge D, ([-\d.]+), ([-\d.]+)\);", t)
    p.write_text(t.replace(m.group(0), f"$setuphold (negedge GATE, posedge D, {m.group(2)}, {m.group(1)});"))
    rc, out = gate(repo, CELL)
    assert rc != 0 and "setup is" in out, out


def test_wrong_polarity_fails(repo):
    p = vfile(repo)
    p.write_text(p.read_text().replace("(D +=> Z)", "(D -=> Z)"))
    rc, out = gate(repo, CELL)
    assert rc != 0 and "polarity" in out, out


def test_missing_specify_entry_fails(repo):
    p = vfile(repo)
    p.write_text("\n".join(ln for ln in p.read_text().splitlines() if "(posedge GATE" not in ln) + "\n")
    rc, out = gate(repo, CELL)
    assert rc != 0 and "rising_edge) has no specify entry" in out, out


def test_unknown_specify_line_fails(repo):
    p = vfile(repo)
    p.write_text(p.read_text().replace("    endspecify", "        (GATE => Z) = 1;\n    endspecify"))
    rc, out = gate(repo, CELL)
    assert rc != 0 and "not understood" in out, out


def test_port_order_changed_fails(repo):
    p = vfile(repo)
    p.write_text(p.read_text().replace("    D, GATE, TE,", "    GATE, D, TE,"))
    rc, out = gate(repo, CELL)
    assert rc != 0 and "differ from the spec" in out, out


def test_verilog_syntax_error_fails(repo):
    p = vfile(repo)
    p.write_text(p.read_text().replace("endmodule", "endmodul"))
    rc, out = gate(repo, CELL)
    assert rc != 0 and "iverilog" in out, out


def test_missing_verilog_or_liberty_fails(repo):
    lib = repo / "cells" / CELL / f"{CELL}__tt.lib"
    lib.unlink()
    rc, out = gate(repo, CELL)
    assert rc != 0 and f"{CELL}: could not check: Liberty file missing: {lib}" in out and \
        "FAIL verilog-gate: 1 of 1 cells failed" in out, out
    rc, out = run([PY, "-m", "views.verilog", CELL], cwd=repo)
    assert rc != 0 and out.startswith(f"FAIL verilog {CELL}: Liberty file missing: {lib}"), out
    vfile(repo, "llsc__buf_2").unlink()
    rc, out = gate(repo, "llsc__buf_2")
    assert rc != 0 and "Verilog file missing" in out, out


def test_garbled_liberty_fails(repo):
    p = repo / "cells" / CELL / f"{CELL}__tt.lib"
    p.write_text(p.read_text()[:-200])
    rc, out = gate(repo, CELL)
    assert rc != 0 and f"{CELL}: could not check: {p}: line" in out and "end of file" in out and \
        "FAIL verilog-gate: 1 of 1 cells failed" in out, out
    rc, out = run([PY, "-m", "views.verilog", CELL], cwd=repo)
    assert rc != 0 and out.startswith(f"FAIL verilog {CELL}: {p}: line") and "end of file" in out, out


def test_table_without_the_delay_point_fails(repo):
    p = repo / "cells" / CELL / f"{CELL}__tt.lib"
    old = 'index_2 ("' + ", ".join(f"{v:g}" for v in LOADS) + '")'
    new = 'index_2 ("' + ", ".join(f"{v * 1.1 if v == DP_LOAD else v:g}" for v in LOADS) + '")'
    text = p.read_text()
    assert old in text and new != old
    p.write_text(text.replace(old, new))
    rc, out = run([PY, "-m", "views.verilog", CELL], cwd=repo)
    assert rc != 0 and "does not hold the delay point" in out, out


def test_missing_iverilog_fails(repo, tmp_path):
    bindir = tmp_path / "bin"
    bindir.mkdir()
    os.symlink(PY, bindir / "python")
    rc, out = gate(repo, CELL, env={"PATH": str(bindir)})
    assert rc != 0 and "iverilog not on PATH" in out, out


def test_one_cell_of_many_fails_alone(repo):
    p = vfile(repo, "llsc__buf_2")
    p.write_text(p.read_text().replace("(A +=> X) = (", "(A +=> X) = (1"))
    rc, out = gate(repo)
    assert rc != 0 and f"FAIL verilog-gate: 1 of {len(CELLS)} cells failed: llsc__buf_2" in out, out


def test_expression_translation():
    names = {"A", "B", "C"}
    assert V.liberty_expr_to_verilog("!A", names) == "(~A)"
    assert V.liberty_expr_to_verilog("A'", names) == "(~A)"
    assert V.liberty_expr_to_verilog("(A&B)|!C", names) == "(((A & B)) | (~C))"
    assert V.liberty_expr_to_verilog("A B + C", names) == "((A & B) | C)"
    assert V.liberty_expr_to_verilog("1", names) == "1'b1"
    for bad in ("A &", "(A", "Q", "A $ B", ""):
        with pytest.raises(ViewError):
            V.liberty_expr_to_verilog(bad, names)


@pytest.mark.parametrize("order", [0, 1])
def test_gate_index_search_finds_the_point_in_either_order(order):
    """verilog_gate picks the index entry nearest the delay point (a least distance): with the index written
    in ascending or descending order (values permuted with it) it must land on the same entry."""
    from views import verilog_gate as VG
    idx1, idx2 = [0.05, 0.2, 0.8], [0.002, 0.01, 0.04]
    vals = [[round(1 + i + 0.1 * j, 3) for j in range(3)] for i in range(3)]
    if order:
        idx1, idx2 = idx1[::-1], idx2[::-1]
        vals = [row[::-1] for row in vals[::-1]]
    rows = ", \\\n".join('"' + ", ".join(str(v) for v in r) + '"' for r in vals)
    text = ('library ("x") {\n lu_table_template ("t") {\n  variable_1 : input_net_transition ;\n'
            '  variable_2 : total_output_net_capacitance ;\n }\n'
            f' cell_rise ("t") {{\n  index_1 ("{", ".join(map(str, idx1))}") ;\n'
            f'  index_2 ("{", ".join(map(str, idx2))}") ;\n  values ({rows}) ;\n }}\n}}\n')
    lib = LB.parse(text)
    assert VG._entry(lib.group("cell_rise"), LB.templates(lib), 0.2, 0.01) == 2.1
    assert VG._entry(lib.group("cell_rise"), LB.templates(lib), 0.8, 0.002) == 3.0
