"""Every gate that reads spec/library.yaml, and the cell builder (tech.build), run on a copy whose spec is
removed, cut short or unparsable (and, for the cell builder, empty, or without one template key). Each must exit
nonzero with exactly one FAIL line, no PASS line and no traceback, and that FAIL line must name the fault
planted: the copy's spec file and
  removed     -> "spec file missing";
  truncated   -> "lacks the key '<k>'", where <k> is a key the good spec holds and the cut one does not;
  unparsable  -> "does not parse" and the line of the planted unclosed sequence;
  empty       -> "is not a mapping".
A FAIL on anything else (a missing netlist, GDS or tool) does not count, so a gate that looked at another
input first would fail this test. Every gate here reads the spec before any other input, so the copy needs no
build/ files: char.indep.resim read its Liberty file and netlist first and now reads the spec first. All of
them, and the cell builder, read it through one checked reader, signoff.common.read_spec.
The cell builder must also write no GDS (build/gds of the copy stays empty); the keys it checks
(tech.spec.BUILD_KEYS) are shown to be all it reads by building the six cells from a spec pruned to them.
signoff.xor_kit reads no spec and is not listed. Run time: about 30 s (one copy for the module, about 0.5 s per
damaged case; the two builds from the full and the pruned spec about 8 s, run at once)."""
import re

import pytest
import yaml

from conftest import PY, ROOT, make_copy, record_damage, run
from damage_helpers import gate_verdict

C = "llsc__dlxz_1"


def make_cells():
    """The cells `make cells` builds: $(CENTRAL) $(ROW) $(STRONG) of the Makefile (the tech.build case runs that
    command)."""
    mk = (ROOT / "Makefile").read_text()
    var = {k: v.split() for k, v in re.findall(r"^(CENTRAL|ROW|STRONG)\s*:=\s*(.+)$", mk, flags=re.M)}
    assert var.get("CENTRAL") and var.get("ROW") and var.get("STRONG"), "Makefile CENTRAL / ROW / STRONG not found"
    return " ".join(var["CENTRAL"] + var["ROW"] + var["STRONG"])


CELLS = make_cells()
GATES = {
    "tech.build": f"tech.build {CELLS}",
    "char.ioff_sweep": "char.ioff_sweep --check",
    "char.latch_l_sweep": "char.latch_l_sweep --check --jobs 1",
    "signoff.magic_drc": f"signoff.magic_drc --cell {C} --tap llsc__tap_1 --fill llsc__fill_1 llsc__fill_2",
    "signoff.klayout_drc": f"signoff.klayout_drc --cell {C} --tap llsc__tap_1 --fill llsc__fill_1 llsc__fill_2",
    "signoff.magic_drc --pairs": f"signoff.magic_drc --pairs {C},llsc__buf_2 --tap llsc__tap_1",
    "signoff.klayout_drc --pairs": f"signoff.klayout_drc --pairs {C},llsc__buf_2 --tap llsc__tap_1",
    "signoff.place --pairs": f"signoff.place --pairs {C},llsc__buf_2 --tap llsc__tap_1",
    "signoff.lvs": f"signoff.lvs --cell {C}",
    "signoff.extract": f"signoff.extract --cell {C} --mode pex",
    "char.functional": f"char.functional --cell {C} --pex",
    "char.slow_corner": "char.slow_corner --pex --jobs 1 --report build/reports/slow_corner.md",
    "char.characterise": f"char.characterise --cell {C} --pex --jobs 1",
    "char.liberty": f"char.liberty --cell {C} --out-dir build/char/{C}",
    "char.indep.resim": f"char.indep.resim --cell {C} --corner tt --jobs 1",
    "char.indep.resim all": f"char.indep.resim --cell {C} --corner all --jobs 1",
    "views.lef_gate": "views.lef_gate llsc__dlxz_1 llsc__buf_2",
    "views.liberty_gate": "views.liberty_gate llsc__dlxz_1 llsc__buf_2",
    "views.verilog_gate": "views.verilog_gate llsc__dlxz_1 llsc__buf_2",
    "views.merge": "views.merge",
    "views.sta_read": "views.sta_read --all-cells",
    "views.yosys_map": "views.yosys_map",
    "block.run": "block.run",
    "block.sta": "block.sta",
    "block.spec_check": "block.spec_check",
    "signoff.reports_current": "signoff.reports_current",
}
KINDS = ("removed", "truncated", "unparsable")
BROKEN = "  broken: [1, 2\n"           # an unclosed flow sequence, appended at the end


@pytest.fixture(scope="module")
def copy_dir(tmp_path_factory):
    return make_copy(tmp_path_factory.mktemp("gates_spec") / "repo")


def damaged_text(kind, good):
    """The spec text of a damaged copy (None: the file is removed)."""
    return {"removed": None,
            "truncated": good[:1500],   # cut inside template, before the cells, devices and corners keys
            "unparsable": good + BROKEN,
            "empty": "",
            "no_tap_spacing_max": re.sub(r"^  tap_spacing_max: .*\n", "", good, count=1, flags=re.M)}[kind]


def has_key(data, dotted):
    node = data
    for part in dotted.split("."):
        if not isinstance(node, dict) or node.get(part) is None:
            return False
        node = node[part]
    return True


def names_fault(kind, line, spec_file, good, bad):
    """Why the FAIL line does not name the planted fault ('' when it does)."""
    if str(spec_file) not in line:
        return f"the FAIL line does not name the spec file {spec_file}"
    if kind == "removed":
        return "" if "spec file missing" in line else "no 'spec file missing'"
    if kind == "empty":
        return "" if "is not a mapping" in line else "no 'is not a mapping'"
    if kind == "unparsable":
        n = good.count("\n") + 1                        # line number of BROKEN in the damaged file
        if "does not parse" not in line:
            return "no 'does not parse'"
        return "" if f"line {n}," in line else f"the parse error does not point at line {n}"
    m = re.search(r"lacks the key '([\w.]+)'", line)
    if not m:
        return "no \"lacks the key '<k>'\""
    k = m.group(1)
    cut = yaml.safe_load(bad) if bad else {}
    if not has_key(yaml.safe_load(good), k) or has_key(cut if isinstance(cut, dict) else {}, k):
        return f"the key {k!r} it names is not one the damage removed"
    return ""


def gds_files(copy_dir):
    return sorted((copy_dir / "build" / "gds").glob("*.gds"))


def check(copy_dir, gate, kind):
    y = copy_dir / "spec" / "library.yaml"
    good_file = copy_dir / "spec" / "library.yaml.good"
    if not good_file.exists():
        good_file.write_text(y.read_text())
    good = good_file.read_text()
    bad = damaged_text(kind, good)
    assert bad != good
    assert not gds_files(copy_dir), "the copy holds GDS before the case ran"
    if bad is None:
        y.unlink()
    else:
        y.write_text(bad)
    try:
        rc, out = run(f"{PY} -m {GATES[gate]}", cwd=copy_dir, timeout=300)
    finally:
        y.write_text(good)
    written = gds_files(copy_dir)
    for g in written:                                   # leave the copy clean for the next case
        g.unlink()
    lines = out.splitlines()
    fails = [l for l in lines if l.startswith("FAIL")]
    why = []
    if rc == 0:
        why.append("exit 0")
    if len(fails) != 1:
        why.append(f"{len(fails)} FAIL lines, expected 1")
    if any(l.startswith("PASS") for l in lines):
        why.append("a PASS line")
    if "Traceback" in out:
        why.append("a traceback")
    if written:
        why.append(f"wrote {[g.name for g in written]}")
    if fails:
        w = names_fault("truncated" if kind == "no_tap_spacing_max" else kind, fails[0], y, good, bad)
        if w:
            why.append(w)
    caught = not why
    fault = f"spec/library.yaml {kind.replace('_', ' ')}"
    record_damage(fault, gate, caught, gate_verdict(out) if caught else "; ".join(why)[:150])
    assert caught, "; ".join(why) + "\n" + out[-3000:]


@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("gate", sorted(GATES))
def test_damaged_spec_fails_on_the_spec(copy_dir, gate, kind):
    check(copy_dir, gate, kind)


def test_cell_builder_fails_on_an_empty_spec(copy_dir):
    """An empty spec/library.yaml (no mapping at all): the cell builder names the file, writes nothing. (Every
    gate reads the spec through the same signoff.common.read_spec, whose 'is not a mapping' branch this runs.)"""
    check(copy_dir, "tech.build", "empty")


def test_cell_builder_fails_on_a_missing_template_key(copy_dir):
    """Valid YAML with every top-level key, template.tap_spacing_max removed: the builder names that key."""
    check(copy_dir, "tech.build", "no_tap_spacing_max")


def test_builder_key_check_names_each_missing_key():
    """tech.spec.check_keys on the spec with one of its BUILD_KEYS removed at a time names that key."""
    import copy

    from tech import spec as S
    good = yaml.safe_load(S.SPEC_PATH.read_text())
    S.check_keys(good)
    for dotted in S.BUILD_KEYS:
        d = copy.deepcopy(good)
        *head, last = dotted.split(".")
        node = d
        for p in head:
            node = node[p]
        del node[last]
        with pytest.raises(S.SpecError, match=re.escape(f"lacks the key '{dotted}'")):
            S.check_keys(d)


def test_builder_keys_are_all_the_builder_reads(copy_dir, tmp_path):
    """The six cells built from a spec pruned to tech.spec.BUILD_KEYS (and the cells list) are the GDS of the
    full spec, byte for byte: the builder reads no key that the check above leaves out. (A key missing from
    BUILD_KEYS would make this build fail with a KeyError, or change a GDS.) The two builds run at once, one in
    the module's copy (full spec) and one in a second copy (pruned spec)."""
    from tech import spec as S
    good_text = (copy_dir / "spec" / "library.yaml").read_text()
    good = yaml.safe_load(good_text)
    pruned = {"cells": good["cells"]}
    for dotted in S.BUILD_KEYS:
        src, dst = good, pruned
        *head, last = dotted.split(".")
        for p in head:
            src, dst = src[p], dst.setdefault(p, {})
        dst[last] = src[last]
    other = make_copy(tmp_path / "pruned")
    (other / "spec" / "library.yaml").write_text(yaml.safe_dump(pruned))
    build = f"{PY} -m {GATES['tech.build']}"
    rc, out = run(f"(cd {copy_dir} && {build}) & a=$!; (cd {other} && {build}) & b=$!; "
                  "rc=0; wait $a || rc=1; wait $b || rc=2; exit $rc", timeout=300)
    try:
        assert rc == 0, out[-3000:]
        full = {g.name: g.read_bytes() for g in gds_files(copy_dir)}
        cut = {g.name: g.read_bytes() for g in gds_files(other)}
    finally:
        for g in gds_files(copy_dir):           # leave the module's copy without GDS
            g.unlink()
    assert len(full) == len(CELLS.split()) and cut == full, (sorted(full), sorted(cut))
