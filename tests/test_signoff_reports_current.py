"""The committed reports against what they were made from: the records (signoff/provenance.py), the Inputs
section every report ends with, and the gate signoff/reports_current.py (Makefile step `reports-current`).

- Recording: a value read from the spec by key is noted with its path, a key looked up and missing as absent, a
  mapping iterated as a whole; a mapping only walked through, a truth test and a copy made to change are not
  noted; a key that cannot be written in a row is refused; a report made in parts keeps the rows of the parts a
  run did not remake.
- The section's reader refuses a missing or repeated section, a line it does not understand, an unknown kind,
  a file marked absent, a missing opening sentence, an empty table, a repeated row, and a section that is not
  the report's last.
- The gate on a made-up repository of two reports (one of each kind of input): PASS as made; FAIL, naming
  the one report and input, when one input alone changes: a netlist's device W in its last digit, a capacitor
  moved to another node, one byte of the extracted netlist's layout, one byte of a Liberty file, a spec value in
  its last digit, a spec key the report found absent now present, a spec value now removed; FAIL on a missing
  input, a report without its section, a garbled row, an empty reports folder. PASS on the same netlist in
  another card order and with one capacitor's last digit changed (Magic's run-to-run differences of one
  extraction: the netlist row leaves R and C values out, the layout row ties them).
- The product: the gate passes on this tree after `make all` (build/pex, build/lib, build/block present), and
  fails on a copy whose extracted weak latch has one device W 0.01 um wider (the reports made from it named).
- A writer's rows cover what it read: char.slow_corner writes its report on a copy (grid cut to one point), the
  gate passes; a spec value it read changed fails, one it did not read passes; its netlist changed fails.
Run time: about 40 s (the slow-corner run on the copy about 15 s, each gate run under 2 s).
"""
from __future__ import annotations

import hashlib
import json
import re

import pytest
import yaml

from conftest import PY, ROOT, make_copy, record_damage, record_pass, run
from damage_helpers import cut_grid, gate_verdict
from signoff import provenance as P
from signoff.common import read_spec

GATE = "signoff.reports_current"
NET = """* extracted
.subckt c A Z VGND VPWR
X0 Z A VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
X1 Z A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.3
C0 VPWR A 0.02227f
C1 Z VGND 0.14732f
.ends
"""
REORDERED = """* extracted again
.subckt c A Z VGND VPWR
X1 Z A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.3
X0 Z A VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
C0 Z VGND 0.14732f
C1 VPWR A 0.02227f
.ends
"""
SPEC = {"library": {"name": "x", "process": "sky130A"}, "cells": {"c": {"pins": ["A", "Z", "VGND", "VPWR"]}},
        "devices": {"latch_weak": {"l_nfet": 0.18, "l_pfet": 0.3}}, "corners": {"tt": {"vdd": 1.8, "temp": 27}},
        "characterisation": {"loads_pf": [0.002, 0.04]}}
LIB = "library (x) {\n  cell (c) { area : 1.44 ; }\n}\n"
GDS = bytes(range(64))          # stands for the cell's layout (its bytes only are hashed)


def sha(b: bytes) -> str:
    return hashlib.sha256(b).hexdigest()


def spec_sha(v) -> str:
    return sha(json.dumps(v, sort_keys=True, separators=(",", ":")).encode())


# --------------------------------------------------------------------------------------------- recording
@pytest.fixture
def fresh():
    P.reset()
    yield
    P.reset()


def spec_file(tmp_path, data=None):
    p = tmp_path / "spec" / "library.yaml"
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(yaml.safe_dump(data or SPEC))
    return p


def rows_by_input():
    return {r[1].split(" ", 1)[1]: r[2] for r in P.recorded_rows() if r[0] == "spec"}


def test_reads_by_key_are_noted_with_their_values(tmp_path, fresh):
    sp = read_spec(spec_file(tmp_path), ("cells",))
    assert sp["devices"]["latch_weak"]["l_nfet"] == 0.18
    assert sp["corners"]["tt"].get("rc") is None
    assert "nokey" not in sp["characterisation"]
    got = rows_by_input()
    assert got == {"devices.latch_weak.l_nfet": spec_sha(0.18), "corners.tt.rc": "absent",
                   "characterisation.nokey": "absent"}, got
    assert "devices" not in got and "devices.latch_weak" not in got          # walked through, not read


def test_iteration_notes_the_whole_mapping_and_drops_the_keys_below(tmp_path, fresh):
    sp = read_spec(spec_file(tmp_path), ("cells",))
    assert sp["corners"]["tt"]["vdd"] == 1.8
    assert [c for c in sp["corners"]] == ["tt"]
    assert rows_by_input() == {"corners": spec_sha(SPEC["corners"])}


def test_truth_test_and_a_copy_to_change_note_nothing(tmp_path, fresh):
    sp = read_spec(spec_file(tmp_path), ("cells",))
    assert sp or {}
    cp = P.spec_copy(sp)
    cp["cells"]["kit"] = {"pins": ["A"]}
    assert "kit" not in dict.keys(sp["cells"])                 # the copy is a copy
    with pytest.raises(P.ProvenanceError, match="no spec value was recorded"):
        P.recorded_rows()
    assert cp["devices"]["latch_weak"]["l_pfet"] == 0.3        # a read from the copy is noted as the original's
    assert rows_by_input() == {"devices.latch_weak.l_pfet": spec_sha(0.3)}


def test_key_that_cannot_be_written_is_refused(tmp_path, fresh):
    data = json.loads(json.dumps(SPEC))
    data["devices"]["odd.key"] = 1
    sp = read_spec(spec_file(tmp_path, data), ("cells",))
    assert sp["devices"]["odd.key"] == 1
    with pytest.raises(P.ProvenanceError, match="cannot be written"):
        P.recorded_rows()


def test_extracted_netlist_is_noted_with_its_layout(tmp_path, fresh):
    (tmp_path / "build" / "pex").mkdir(parents=True)
    (tmp_path / "build" / "pex" / "c.spice").write_text(NET)
    read_spec(spec_file(tmp_path), ("cells",))["library"]["name"]
    P.note_netlist(tmp_path / "build" / "pex" / "c.spice", tmp_path)
    with pytest.raises(P.ProvenanceError, match="layout of an extracted netlist missing: build/gds/c.gds"):
        P.recorded_rows()
    (tmp_path / "build" / "gds").mkdir()
    (tmp_path / "build" / "gds" / "c.gds").write_bytes(b"gds")
    P.note_netlist(tmp_path / "build" / "pex" / "c.spice", tmp_path)
    rows = {(r[0], r[1]): r[2] for r in P.recorded_rows()}
    assert rows[("file", "build/gds/c.gds")] == sha(b"gds")
    assert rows[("netlist", "build/pex/c.spice")] == P.structure_sha256(tmp_path / "build" / "pex" / "c.spice")


def test_files_are_noted_by_kind(tmp_path, fresh):
    (tmp_path / "n.spice").write_text(NET)
    (tmp_path / "r.spice").write_text(REORDERED)
    (tmp_path / "x.lib").write_text(LIB)
    read_spec(spec_file(tmp_path), ("cells",))["library"]["name"]
    P.note_netlist(tmp_path / "n.spice", tmp_path)
    P.note_netlist(tmp_path / "r.spice", tmp_path)
    P.note_file(tmp_path / "x.lib", tmp_path)
    rows = {(r[0], r[1]): r[2] for r in P.recorded_rows()}
    assert rows[("netlist", "n.spice")] == rows[("netlist", "r.spice")]    # the canonical form
    assert rows[("file", "x.lib")] == sha(LIB.encode())


def test_a_report_made_in_parts_keeps_the_rows_of_the_parts_not_remade():
    old = "\n".join(P.section([("file", "a.lib", "1" * 64, "latches, nand2"), ("file", "b.lib", "2" * 64, "nand2"),
                               ("spec", "spec/library.yaml x", "3" * 64, "latches")]))
    new = [("file", "a.lib", "4" * 64, "nand2"), ("spec", "spec/library.yaml x", "3" * 64, "nand2")]
    got = sorted(P.merged_rows(old, new, ["nand2"]))
    assert got == sorted([("file", "a.lib", "1" * 64, "latches"), ("file", "a.lib", "4" * 64, "nand2"),
                          ("spec", "spec/library.yaml x", "3" * 64, "latches, nand2")]), got


# ------------------------------------------------------------------------------------------ the section
def good_section():
    return "# R\n\ntext\n\n" + "\n".join(P.section([("file", "x.lib", "a" * 64, "all"),
                                                     ("spec", "spec/library.yaml a.b", "absent", "all")])) + "\n"


@pytest.mark.parametrize("case,change,match", [
    ("missing", lambda t: t.replace("## Inputs", "## Inputz"), "0 '## Inputs' sections"),
    ("twice", lambda t: t + "\n## Inputs\n", "2 '## Inputs' sections"),
    ("short sha", lambda t: t.replace("a" * 64, "a" * 63), "not understood"),
    ("unknown kind", lambda t: t.replace("| file |", "| gds |"), "not understood"),
    ("file absent", lambda t: t.replace("a" * 64, "absent"), "only a spec value can be absent"),
    ("no opening sentence", lambda t: t.replace(P.INTRO, ""), "opening sentence"),
    ("no rows", lambda t: "\n".join(l for l in t.splitlines() if not l.startswith(("| file", "| spec"))),
     "no rows"),
    ("row twice", lambda t: t.replace("| file |", "| file | x.lib | " + "b" * 64 + " | all |\n| file |"),
     "listed twice"),
    ("not last", lambda t: t + "\n## After\n\ntext\n", "not the report's last section"),
])
def test_section_reader_refuses_a_damaged_section(case, change, match):
    assert len(P.parse(good_section())) == 2
    bad = change(good_section())
    assert bad != good_section(), case
    with pytest.raises(P.ProvenanceError, match=re.escape(match)):
        P.parse(bad)


# ----------------------------------------------------------------------------- the gate on a made-up tree
def made_up(tmp_path):
    """A tree of two reports: a.md made from a netlist and two spec values (one absent), b.md from a Liberty
    file and one spec value; every row written from hashes computed here."""
    d = tmp_path / "tree"
    spec_file(d)
    (d / "build" / "pex").mkdir(parents=True)
    (d / "build" / "pex" / "c.spice").write_text(NET)
    (d / "build" / "gds").mkdir(parents=True)
    (d / "build" / "gds" / "c.gds").write_bytes(GDS)
    (d / "cells" / "c").mkdir(parents=True)
    (d / "cells" / "c" / "c__tt.lib").write_text(LIB)
    (d / "reports").mkdir()
    a = [("netlist", "build/pex/c.spice", P.structure_sha256(d / "build" / "pex" / "c.spice"), "all"),
         ("file", "build/gds/c.gds", sha(GDS), "all"),
         ("spec", "spec/library.yaml devices.latch_weak.l_nfet", spec_sha(0.18), "all"),
         ("spec", "spec/library.yaml devices.latch_weak.w_nfet", "absent", "all")]
    b = [("file", "cells/c/c__tt.lib", sha(LIB.encode()), "all"),
         ("spec", "spec/library.yaml characterisation.loads_pf", spec_sha([0.002, 0.04]), "all")]
    (d / "reports" / "a.md").write_text("# A\n\nfigures\n\n" + "\n".join(P.section(a)) + "\n")
    (d / "reports" / "b.md").write_text("# B\n\nfigures\n\n" + "\n".join(P.section(b)) + "\n")
    return d


def gate(root):
    return run([PY, "-m", GATE, "--root", str(root)], timeout=120)


def set_spec(d, change):
    p = d / "spec" / "library.yaml"
    data = yaml.safe_load(p.read_text())
    change(data)
    p.write_text(yaml.safe_dump(data))


def test_gate_passes_on_the_made_up_tree(tmp_path):
    rc, out = gate(made_up(tmp_path))
    assert rc == 0 and "PASS reports_current" in out and "2 reports, 6 inputs" in out, out


def _lat(data, k, v):
    data["devices"]["latch_weak"][k] = v


DAMAGE = {
    "netlist device W last digit": ("a.md", "build/pex/c.spice",
                                    lambda d: (d / "build/pex/c.spice").write_text(NET.replace("w=0.42 l=0.18", "w=0.43 l=0.18"))),
    "netlist capacitor on another node": ("a.md", "build/pex/c.spice",
                                          lambda d: (d / "build/pex/c.spice").write_text(NET.replace("C1 Z VGND", "C1 Z VPWR"))),
    "layout one byte": ("a.md", "build/gds/c.gds", lambda d: (d / "build/gds/c.gds").write_bytes(GDS[:-1] + b"\x01")),
    "Liberty one byte": ("b.md", "cells/c/c__tt.lib",
                         lambda d: (d / "cells/c/c__tt.lib").write_text(LIB.replace("1.44", "1.45"))),
    "spec value last digit": ("a.md", "devices.latch_weak.l_nfet",
                              lambda d: set_spec(d, lambda s: _lat(s, "l_nfet", 0.181))),
    "spec key absent now present": ("a.md", "devices.latch_weak.w_nfet",
                                    lambda d: set_spec(d, lambda s: _lat(s, "w_nfet", 0.42))),
    "spec value removed": ("b.md", "characterisation.loads_pf",
                           lambda d: set_spec(d, lambda s: s["characterisation"].pop("loads_pf"))),
    "input file missing": ("b.md", "cells/c/c__tt.lib", lambda d: (d / "cells/c/c__tt.lib").unlink()),
    "section removed": ("a.md", "'## Inputs'", lambda d: (d / "reports/a.md").write_text("# A\n\nfigures\n")),
    "row garbled": ("b.md", "not understood", lambda d: (d / "reports/b.md").write_text(
        (d / "reports/b.md").read_text().replace("| file |", "| file  |"))),
}


@pytest.mark.parametrize("case", list(DAMAGE))
def test_gate_fails_when_one_input_alone_changes(tmp_path, case):
    report, names, damage = DAMAGE[case]
    d = made_up(tmp_path)
    damage(d)
    rc, out = gate(d)
    other = "b.md" if report == "a.md" else "a.md"
    caught = rc != 0 and "FAIL reports_current" in out and f"reports/{report}: " in out and names in out \
        and f"reports/{other}: " not in out
    record_damage(f"reports-current made-up tree: {case}", GATE, caught, gate_verdict(out))
    assert caught, out


@pytest.mark.parametrize("case,text", [("in another card order", REORDERED),
                                       ("with one capacitor's last digit changed", NET.replace("0.14732f", "0.14733f"))])
def test_gate_passes_on_the_same_extraction_written_otherwise(tmp_path, case, text):
    d = made_up(tmp_path)
    (d / "build/pex/c.spice").write_text(text)
    rc, out = gate(d)
    record_pass(f"reports-current made-up tree: netlist {case}", GATE, rc == 0, gate_verdict(out))
    assert rc == 0, out


def test_gate_fails_on_an_empty_reports_folder(tmp_path):
    d = made_up(tmp_path)
    for p in (d / "reports").glob("*.md"):
        p.unlink()
    rc, out = gate(d)
    assert rc != 0 and "FAIL reports_current" in out and "no report in" in out, out


# -------------------------------------------------------------------------------------------- the product
BUILT = ("pex", "gds", "lib", "block/results/llsc/llsc_blk/base/6_final.odb",
         "block/results/llsc/llsc_blk/base/6_final.v")


def _built():
    for rel in BUILT:
        if not (ROOT / "build" / rel).exists():
            pytest.fail(f"build/{rel} missing: run make all first")


def test_product_reports_are_current():
    _built()
    rc, out = gate(ROOT)
    n = len(list((ROOT / "reports").glob("*.md")))
    record_pass("product: committed reports against their inputs", GATE, rc == 0, gate_verdict(out))
    assert rc == 0 and "PASS reports_current" in out and f": {n} reports," in out, out


def test_product_copy_with_one_device_wider_fails(tmp_path):
    """One nfet of the extracted weak latch W 0.42 -> 0.43 um: every report made from that netlist is named."""
    _built()
    d = make_copy(tmp_path / "repo", with_build=BUILT)
    net = d / "build" / "pex" / "llsc__dlxz_1.spice"
    text = net.read_text()
    m = re.search(r"^(X\S+ .*sky130_fd_pr__nfet_01v8 .*\bw=)0\.42\b", text, re.M)
    assert m, "no nfet of W 0.42 in the extracted weak latch"
    net.write_text(text[:m.end(1)] + "0.43" + text[m.end():])
    rc, out = gate(d)
    users = [p.name for p in sorted((ROOT / "reports").glob("*.md"))
             if "| netlist | build/pex/llsc__dlxz_1.spice |" in p.read_text()]
    assert "slow_corner.md" in users, users
    caught = rc != 0 and all(f"reports/{u}: netlist build/pex/llsc__dlxz_1.spice" in out for u in users)
    record_damage("product copy: extracted weak latch, one nfet W 0.43 um", GATE, caught, gate_verdict(out))
    assert caught, out


# ------------------------------------------------------------------------------------------ one writer's rows
def _edit(repo, pattern, repl):
    y = repo / "spec" / "library.yaml"
    new, n = re.subn(pattern, repl, y.read_text(), count=1, flags=re.M)
    assert n == 1, pattern
    y.write_text(new)


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    """A copy whose only report is the one char.slow_corner writes there (grid cut to one point)."""
    if not (ROOT / "build" / "pex" / "llsc__dlxz_1.spice").is_file():
        pytest.fail("build/pex/llsc__dlxz_1.spice missing: run make all first")
    d = make_copy(tmp_path_factory.mktemp("writer") / "repo",
                  with_build=("pex/llsc__dlxz_1.spice", "gds/llsc__dlxz_1.gds"))
    for p in (d / "reports").glob("*.md"):
        p.unlink()
    cut_grid(d)
    rc, out = run([PY, "-m", "char.slow_corner", "--pex", "--jobs", "2", "--report", "reports/slow_corner.md"],
                  cwd=d, timeout=900)
    assert rc == 0, out[-2000:]
    return d


def test_writer_report_passes_as_written(written):
    rc, out = gate(written)
    assert rc == 0 and "1 reports" in out, out


@pytest.mark.parametrize("case,pattern,repl,must_fail", [
    ("ss vdd read by the writer", r"^(  ss:\s+\{process: ss, vdd: )([0-9.]+)", r"\g<1>1.61", True),
    ("bit-line load read by the writer", r"^(  bitline_load_pf: )([0-9.]+)", r"\g<1>0.0201", True),
    ("block max transition not read by it", r"^(  max_transition_ns: )([0-9.]+)", r"\g<1>1.51", False),
])
def test_writer_rows_cover_what_it_read(written, tmp_path, case, pattern, repl, must_fail):
    d = tmp_path / "repo"
    import shutil
    shutil.copytree(written, d)
    _edit(d, pattern, repl)
    rc, out = gate(d)
    if must_fail:
        caught = rc != 0 and "reports/slow_corner.md: spec spec/library.yaml" in out
        record_damage(f"slow-corner report on a copy: {case} changed", GATE, caught, gate_verdict(out))
        assert caught, out
    else:
        record_pass(f"slow-corner report on a copy: {case} changed", GATE, rc == 0, gate_verdict(out))
        assert rc == 0, out


def test_writer_netlist_changed_fails(written, tmp_path):
    import shutil
    d = tmp_path / "repo"
    shutil.copytree(written, d)
    net = d / "build" / "pex" / "llsc__dlxz_1.spice"
    net.write_text(net.read_text().replace(" l=0.18", " l=0.19", 1))
    rc, out = gate(d)
    caught = rc != 0 and "reports/slow_corner.md: netlist build/pex/llsc__dlxz_1.spice" in out
    record_damage("slow-corner report on a copy: one nfet L 0.19 um in its netlist", GATE, caught, gate_verdict(out))
    assert caught, out


def test_product_copy_with_one_capacitor_in_its_other_last_digit_passes(tmp_path):
    """The strong latch's extraction gave one capacitor as 0.56897 fF in one build and 0.56898 fF in another
    (2026-12-18, the same GDS): a copy with one capacitor's last digit changed must still pass."""
    _built()
    d = make_copy(tmp_path / "repo", with_build=BUILT)
    net = d / "build" / "pex" / "llsc__dlxz_4.spice"
    text = net.read_text()
    m = re.search(r"^(C\S+ \S+ \S+ [0-9.]*?)([0-8])f\s*$", text, re.M)
    assert m, "no capacitor card in the extracted strong latch"
    net.write_text(text[:m.start(2)] + str(int(m.group(2)) + 1) + text[m.end(2):])
    rc, out = gate(d)
    record_pass("product copy: strong latch, one capacitor's last digit changed", GATE, rc == 0, gate_verdict(out))
    assert rc == 0, out
