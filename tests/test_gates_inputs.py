"""Removed and garbled inputs of gates whose own test files lack that case: each gate runs on a COPY of the
repository (never in the project folder) and must exit nonzero with no PASS line and a FAIL line that names
the fault planted (the damaged file or key and what is wrong with it): a FAIL on another input does not count.
Needs build/ from `make all` for the LVS and block STA cases (a missing build file fails the test).
Run time: about 5 s in all."""
import re

import pytest

from conftest import PY, ROOT, make_copy, record_damage, run
from damage_helpers import gate_verdict

LATCH = "llsc__dlxz_1"


def _need(rel):
    if not (ROOT / "build" / rel).exists():
        pytest.fail(f"build/{rel} missing: run make all first")


def _caught(fault, gate, rc, out, *why):
    """The gate caught the fault: nonzero exit, no PASS line, and a FAIL line that holds every text of why."""
    assert why
    lines = out.splitlines()
    fails = [l for l in lines if l.startswith("FAIL")]
    named = [l for l in fails if all(w in l for w in why)]
    caught = rc != 0 and bool(named) and not any(l.startswith("PASS") for l in lines)
    record_damage(fault, gate, caught, gate_verdict(out))
    assert caught, out[-3000:]


def _cut(path, frac=0.5):
    data = path.read_bytes()
    path.write_bytes(data[: int(len(data) * frac)])


# ---------------------------------------------------------------- char.ioff_sweep (its input: the model library)
def test_ioff_sweep_fails_without_model_library(tmp_path):
    d = make_copy(tmp_path / "repo")
    empty = tmp_path / "nopdk"
    empty.mkdir()
    rc, out = run([PY, "-m", "char.ioff_sweep", "--check"], cwd=d, timeout=300, env={"PDK_ROOT": str(empty)})
    _caught("ioff sweep: model library removed", "char.ioff_sweep", rc, out, f"model library not found: {empty}/")


def test_ioff_sweep_fails_without_latch_lengths(tmp_path):
    """spec devices.latch_weak removed (the values --check compares): FAIL naming that key, before the sweep
    runs (the gate reads the keys it compares first), not a pass or a crash on a missing key."""
    d = make_copy(tmp_path / "repo")
    y = d / "spec/library.yaml"
    text = y.read_text()
    new = re.sub(r"^  latch_weak: .*\n", "", text, count=1, flags=re.M)
    assert new != text
    y.write_text(new)
    rc, out = run([PY, "-m", "char.ioff_sweep", "--check"], cwd=d, timeout=120)
    _caught("ioff sweep: spec latch_weak removed", "char.ioff_sweep", rc, out,
            f"spec file {y} lacks the key 'devices.latch_weak'")


# ---------------------------------------------------------------- char.latch_l_sweep (model library, spec keys,
# the CDL it substitutes lengths into): each caught before any simulation runs
def test_latch_l_sweep_fails_without_model_library(tmp_path):
    d = make_copy(tmp_path / "repo")
    empty = tmp_path / "nopdk"
    empty.mkdir()
    rc, out = run([PY, "-m", "char.latch_l_sweep", "--check", "--jobs", "1"], cwd=d, timeout=300,
                  env={"PDK_ROOT": str(empty)})
    _caught("latch L sweep: model library removed", "char.latch_l_sweep", rc, out,
            f"model library not found: {empty}/")


def test_latch_l_sweep_fails_without_latch_lengths(tmp_path):
    d = make_copy(tmp_path / "repo")
    y = d / "spec/library.yaml"
    text = y.read_text()
    new = re.sub(r"^  latch_weak: .*\n", "", text, count=1, flags=re.M)
    assert new != text
    y.write_text(new)
    rc, out = run([PY, "-m", "char.latch_l_sweep", "--check", "--jobs", "1"], cwd=d, timeout=120)
    _caught("latch L sweep: spec latch_weak removed", "char.latch_l_sweep", rc, out,
            f"spec file {y} lacks the key 'devices.latch_weak'")


@pytest.mark.parametrize("what", ["garbled", "removed"])
def test_latch_l_sweep_fails_on_the_cdl(tmp_path, what):
    """The weak latch's CDL with one device card garbled (its l= dropped), or the file removed: FAIL naming
    the CDL, before any simulation."""
    d = make_copy(tmp_path / "repo")
    p = d / "cells" / LATCH / f"{LATCH}.cdl"
    if what == "removed":
        p.unlink()
        why = (f"netlist not found: {p}",)
    else:
        src = p.read_text()
        bad = re.sub(r"^(XN1A .*) l=[0-9.]+$", r"\1", src, count=1, flags=re.M)
        assert bad != src
        p.write_text(bad)
        why = (f"{p}: card not understood by the sweep", "XN1A")
    rc, out = run([PY, "-m", "char.latch_l_sweep", "--check", "--jobs", "1"], cwd=d, timeout=120)
    _caught(f"latch L sweep: weak latch CDL {what}", "char.latch_l_sweep", rc, out, *why)


# ---------------------------------------------------------------- char.characterise (parse-time failure, cheap)
def test_characterise_fails_on_unparsable_netlist(tmp_path):
    d = make_copy(tmp_path / "repo")
    src = (d / "cells" / LATCH / f"{LATCH}.cdl").read_text()
    bad = re.sub(r"^\.SUBCKT", ".SUBKT", src, count=1, flags=re.M | re.I)
    assert bad != src
    p = tmp_path / "garbled.spice"
    p.write_text(bad)
    rc, out = run([PY, "-m", "char.characterise", "--cell", LATCH, "--netlist", str(p), "--jobs", "1"],
                  cwd=d, timeout=120)
    _caught("characterise: .SUBCKT card garbled", "char.characterise", rc, out, f"{p}: no .subckt {LATCH}")


# ---------------------------------------------------------------- signoff.lvs (garbled layout)
def test_lvs_fails_on_truncated_gds(tmp_path):
    _need(f"gds/{LATCH}.gds")
    d = make_copy(tmp_path / "repo", with_build=("gds",))
    _cut(d / "build/gds" / f"{LATCH}.gds")
    rc, out = run([PY, "-m", "signoff.lvs", "--cell", LATCH], cwd=d, timeout=300)
    _caught("lvs: cell GDS truncated", "signoff.lvs", rc, out,
            f"GDS file does not read: {d / 'build/gds' / f'{LATCH}.gds'}", "Unexpected end-of-file")


# ---------------------------------------------------------------- views.merge (garbled Verilog)
def test_merge_fails_on_truncated_verilog(tmp_path):
    from views import synthetic as S
    from views.common import load_spec
    d = make_copy(tmp_path / "repo")
    S.populate(d, load_spec(ROOT))
    _cut(d / "cells/llsc__buf_2/llsc__buf_2.v")
    rc, out = run([PY, "-m", "views.merge"], cwd=d, timeout=120)
    _caught("merge: cell Verilog truncated", "views.merge", rc, out,
            f"{d / 'cells/llsc__buf_2/llsc__buf_2.v'} does not hold module llsc__buf_2")


# ---------------------------------------------------------------- block.sta (garbled routed database)
def test_block_sta_fails_on_truncated_odb(tmp_path):
    needed = ("lib", "block/platform", "block/results/llsc/llsc_blk/base/6_final.odb",
              "block/results/llsc/llsc_blk/base/6_final.v")
    for rel in needed:
        _need(rel)
    d = make_copy(tmp_path / "repo", with_build=needed)
    _cut(d / "build/block/results/llsc/llsc_blk/base/6_final.odb", 0.35)
    rc, out = run([PY, "-m", "block.sta"], cwd=d, timeout=300)
    _caught("block STA: routed 6_final.odb truncated", "block.sta", rc, out,
            f"odb file {d / 'build/block/results/llsc/llsc_blk/base/6_final.odb'} is invalid")
