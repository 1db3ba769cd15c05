"""Every gate that reads spec/library.yaml, run on a copy whose spec is removed, cut short or unparsable:
each must exit nonzero with a FAIL line and no PASS line. The spec is read before any tool runs, so the copy
needs no build/ files (a gate that looks for a build file first fails on that instead: still a FAIL).
signoff.xor_kit reads no spec and is not listed. Run time: about 1 minute for all cases (one copy per module,
each case under 5 s)."""
import pytest

from conftest import PY, make_copy, record_damage, run

C = "llsc__dlxz_1"
KIT = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"
GATES = {
    "char.ioff_sweep": "char.ioff_sweep --check",
    "signoff.magic_drc": f"signoff.magic_drc --cell {C} --tap llsc__tap_1 --fill llsc__fill_1 llsc__fill_2",
    "signoff.klayout_drc": f"signoff.klayout_drc --cell {C} --tap llsc__tap_1 --fill llsc__fill_1 llsc__fill_2",
    "signoff.lvs": f"signoff.lvs --cell {C}",
    "signoff.extract": f"signoff.extract --cell {C} --mode pex",
    "char.functional": f"char.functional --cell {C} --pex",
    "char.characterise": f"char.characterise --cell {C} --pex --jobs 1",
    "char.liberty": f"char.liberty --cell {C} --out-dir build/char/{C}",
    "char.indep.resim": f"char.indep.resim --cell {C} --corner tt --jobs 1",
    "views.lef_gate": "views.lef_gate llsc__dlxz_1 llsc__buf_2",
    "views.liberty_gate": "views.liberty_gate llsc__dlxz_1 llsc__buf_2",
    "views.verilog_gate": "views.verilog_gate llsc__dlxz_1 llsc__buf_2",
    "views.merge": "views.merge",
    "views.sta_read": "views.sta_read --all-cells",
    "block.run": "block.run",
    "block.sta": "block.sta",
    "block.spec_check": "block.spec_check",
}


@pytest.fixture(scope="module")
def copy_dir(tmp_path_factory):
    return make_copy(tmp_path_factory.mktemp("gates_spec") / "repo")


def damage(d, kind, good):
    y = d / "spec" / "library.yaml"
    if kind == "removed":
        y.unlink(missing_ok=True)
    elif kind == "truncated":          # cut before the devices, corners and cells keys
        y.write_text(good[:1500])
    elif kind == "unparsable":         # an unclosed flow sequence at the end
        y.write_text(good + "  broken: [1, 2\n")


def check(copy_dir, gate, kind):
    y = copy_dir / "spec" / "library.yaml"
    good = (copy_dir / "spec" / "library.yaml.good")
    if not good.exists():
        good.write_text(y.read_text())
    damage(copy_dir, kind, good.read_text())
    try:
        rc, out = run(f"{PY} -m {GATES[gate]}", cwd=copy_dir, timeout=300)
    finally:
        y.write_text(good.read_text())
    lines = out.splitlines()
    fails = [l for l in lines if l.startswith("FAIL")]
    caught = rc not in (0,) and bool(fails) and not any(l.startswith("PASS") for l in lines)
    record_damage(f"spec/library.yaml {kind}", gate, caught, (fails or ["no FAIL line"])[-1][:150])
    assert caught, out[-3000:]


@pytest.mark.parametrize("gate", sorted(GATES))
def test_spec_removed_fails(copy_dir, gate):
    check(copy_dir, gate, "removed")


@pytest.mark.parametrize("gate", sorted(GATES))
def test_spec_truncated_fails(copy_dir, gate):
    check(copy_dir, gate, "truncated")


@pytest.mark.parametrize("gate", sorted(GATES))
def test_spec_unparsable_fails(copy_dir, gate):
    check(copy_dir, gate, "unparsable")
