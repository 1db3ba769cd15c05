"""Gate m (block/spec_check.py): the SDC, derates, limits and corner-RC pairs the block flow and STA used,
read from the generated files, against spec/library.yaml.

Needs build/block from `python -m block.run` and `python -m block.sta` (make block); a missing input fails.
Each case runs the gate on a copy of the repository with copies of the generated files (absolute paths in
them rewritten to the copy). Each planted case calls record_damage. About 0.5 s per case, about 20 s in all.
"""
import re

import pytest

from conftest import PY, ROOT, make_copy, record_damage, run
from damage_helpers import gate_verdict

BUILD_FILES = ("block/config.mk", "block/platform/config.mk", "block/platform/rc", "block/platform/setRC.tcl",
               "block/platform/lef/llsc_tech.lef", "block/results/llsc/llsc_blk/base/6_final.sdc", "block/sta")
ABS_TOL = 1e-6   # block/spec_check.py ABS_TOL
FINAL_SDC = "build/block/results/llsc/llsc_blk/base/6_final.sdc"


def _copy(tmp_path):
    for rel in BUILD_FILES:
        if not (ROOT / "build" / rel).exists():
            pytest.fail(f"build/{rel} missing: run make block (python -m block.run; python -m block.sta) first")
    d = make_copy(tmp_path / "repo", with_build=BUILD_FILES)
    for f in [d / "build/block/config.mk"] + sorted((d / "build/block/sta").glob("*.tcl")):
        f.write_text(f.read_text().replace(str(ROOT), str(d)))
    return d


def _gate(d):
    rc, out = run([PY, "-m", "block.spec_check"], cwd=d, timeout=120)
    return rc, out


def _caught(fault, caught, out):
    """record_damage for a planted case of gate m, then assert that the gate caught it."""
    fails = [l for l in out.splitlines() if l.startswith("FAIL")]
    detail = gate_verdict(" ".join(fails[-1:] + _errors(out)))
    record_damage(f"gate m: {fault}", "block.spec_check", caught, detail)
    assert caught, out


def _errors(out):
    return [l.strip() for l in out.splitlines() if l.startswith("  ")]


def _edit(path, pattern, repl, count=1):
    text = path.read_text()
    new, n = re.subn(pattern, repl, text, count=count, flags=re.M)
    assert n == count, f"{path}: pattern {pattern!r} found {n} times"
    path.write_text(new)


def test_product_passes(tmp_path):
    d = _copy(tmp_path)
    rc, out = _gate(d)
    assert rc == 0 and out.startswith("PASS"), out


def test_product_passes_in_place():
    rc, out = run([PY, "-m", "block.spec_check"], timeout=120)
    assert rc == 0 and "PASS block_spec" in out, out


# (SDC command regex with one value group, spec key path, item name in the verdict)
SDC_ITEMS = [
    (r"^(create_clock .*-period )(\S+)(.*)$", ("clock", "period_ns"), "clock period"),
    (r"^(set_input_delay )(\S+)(.*)$", ("input_delay_ns",), "input_delay"),
    (r"^(set_output_delay )(\S+)(.*)$", ("output_delay_ns",), "output_delay"),
    (r"^(set_load )(\S+)(.*)$", ("output_load_pf",), "load"),
    (r"^(set_input_transition )(\S+)(.*)$", ("input_transition_ns",), "input_transition"),
    (r"^(set_max_transition )(\S+)(.*)$", ("max_transition_ns",), "max_transition"),
    (r"^(set_max_capacitance )(\S+)(.*)$", ("max_capacitance_pf",), "max_capacitance"),
    (r"^(set_timing_derate -early )(\S+)(.*)$", ("derates", "early"), "derate_early"),
    (r"^(set_timing_derate -late )(\S+)(.*)$", ("derates", "late"), "derate_late"),
]


def _spec_value(keys):
    import yaml
    v = yaml.safe_load((ROOT / "spec/library.yaml").read_text())["block"]
    for k in keys:
        v = v[k]
    return float(v)


@pytest.mark.parametrize("pattern,keys,item", SDC_ITEMS, ids=[i[2] for i in SDC_ITEMS])
@pytest.mark.parametrize("side", [+1, -1], ids=["above", "below"])
def test_sdc_value_just_past_fails(tmp_path, pattern, keys, item, side):
    """The block SDC (read by the flow and by STA) with one value 2 x ABS_TOL off the spec's: FAIL naming
    only that item."""
    d = _copy(tmp_path)
    v = _spec_value(keys) + side * 2 * ABS_TOL
    _edit(d / "block/constraint.sdc", pattern, rf"\g<1>{v!r}\g<3>")
    rc, out = _gate(d)
    errs = _errors(out)
    _caught(f"SDC {item} {'+' if side > 0 else '-'}2 x ABS_TOL",
            rc != 0 and out.startswith("FAIL") and errs and all(item in e for e in errs), out)


@pytest.mark.parametrize("pattern,keys,item", SDC_ITEMS[:1] + SDC_ITEMS[-1:], ids=["period", "derate_late"])
def test_sdc_value_just_inside_passes(tmp_path, pattern, keys, item):
    d = _copy(tmp_path)
    v = _spec_value(keys) + 0.5 * ABS_TOL
    _edit(d / "block/constraint.sdc", pattern, rf"\g<1>{v!r}\g<3>")
    rc, out = _gate(d)
    assert rc == 0, out


@pytest.mark.parametrize("side", [+1, -1], ids=["above", "below"])
def test_one_port_of_several_wrong_fails(tmp_path, side):
    """The flow's final SDC with the input delay of raddr[1] alone just past the spec's: FAIL naming only
    raddr[1]."""
    d = _copy(tmp_path)
    v = _spec_value(("input_delay_ns",)) + side * 2 * ABS_TOL
    _edit(d / FINAL_SDC, r"^set_input_delay \S+ (.*\{raddr\[1\]\}.*)$", rf"set_input_delay {v:.7f} \g<1>")
    rc, out = _gate(d)
    errs = _errors(out)
    _caught(f"final SDC input delay of raddr[1] alone {'+' if side > 0 else '-'}2 x ABS_TOL",
            rc != 0 and len(errs) == 1 and "raddr[1]" in errs[0] and "input_delay" in errs[0], out)


def test_one_port_constraint_removed_fails(tmp_path):
    d = _copy(tmp_path)
    _edit(d / FINAL_SDC, r"^set_load .*\{q\[1\]\}.*\n", "")
    rc, out = _gate(d)
    errs = _errors(out)
    _caught("final SDC load of q[1] removed", rc != 0 and len(errs) == 1 and "load missing on q[1]" in errs[0], out)


def test_one_corner_rc_wrong_fails(tmp_path):
    """Corner ss's STA script reads a SPEF of another rc corner: FAIL naming ss only (tt and ffhot pass)."""
    d = _copy(tmp_path)
    sta = d / "build/block/sta"
    _edit(sta / "ss.tcl", r"^read_spef \S+$", f"read_spef {sta / 'other.spef'}")
    rc, out = _gate(d)
    errs = _errors(out)
    _caught("STA of ss reads another SPEF",
            rc != 0 and len(errs) == 1 and errs[0].startswith("corner ss:") and "SPEF" in errs[0], out)


def test_one_corner_rc_script_wrong_fails(tmp_path):
    """The rc script behind the SPEF sources another rc file: FAIL for every corner using that rc."""
    d = _copy(tmp_path)
    sta = d / "build/block/sta"
    rct = sorted(sta.glob("rc_*.tcl"))[0]
    _edit(rct, r"^(source \S+/rc/)(\w+)(\.tcl)$", r"\g<1>other\g<3>")
    rc, out = _gate(d)
    errs = _errors(out)
    _caught("rc script sources another rc file", rc != 0 and errs and all("sources" in e for e in errs), out)


def test_one_corner_liberty_wrong_fails(tmp_path):
    d = _copy(tmp_path)
    _edit(d / "build/block/sta/ffhot.tcl", r"^(read_liberty \S+/build/lib/llsc__)ffhot(\.lib)$", r"\g<1>tt\g<2>")
    rc, out = _gate(d)
    errs = _errors(out)
    _caught("STA of ffhot reads the tt Liberty",
            rc != 0 and len(errs) == 1 and errs[0].startswith("corner ffhot:") and "Liberty" in errs[0], out)


def test_flow_rc_file_not_the_kit_file_fails(tmp_path):
    d = _copy(tmp_path)
    f = d / "build/block/platform/rc/nom.tcl"
    _edit(f, r"^(set_layer_rc -layer met2 -capacitance )(\S+)", r"\g<1>1.5E-04")
    rc, out = _gate(d)
    _caught("flow rc file not the kit's", rc != 0 and "rc corner nom" in out, out)


@pytest.mark.parametrize("side", [+1, -1], ids=["above", "below"])
def test_tap_distance_just_past_fails(tmp_path, side):
    import yaml
    spec = yaml.safe_load((ROOT / "spec/library.yaml").read_text())
    d = _copy(tmp_path)
    v = spec["template"]["tap_spacing_max"] / 2 + side * 2 * ABS_TOL
    _edit(d / "build/block/platform/config.mk", r"^(export LLSC_TAP_DISTANCE \?= )(\S+)$", rf"\g<1>{v!r}")
    rc, out = _gate(d)
    errs = _errors(out)
    _caught(f"tap distance {'+' if side > 0 else '-'}2 x ABS_TOL",
            rc != 0 and len(errs) == 1 and "tap distance" in errs[0], out)


def test_spec_changed_fails(tmp_path):
    """The same generated files against a spec whose clock period is 2 x ABS_TOL larger: FAIL."""
    d = _copy(tmp_path)
    _edit(d / "spec/library.yaml", r"^(  clock: \{port: clk, period_ns: )20\.0\}", r"\g<1>20.000002}")
    rc, out = _gate(d)
    _caught("spec clock period +2 x ABS_TOL", rc != 0 and "clock period" in out, out)


def test_removed_final_sdc_fails(tmp_path):
    d = _copy(tmp_path)
    (d / FINAL_SDC).unlink()
    rc, out = _gate(d)
    _caught("final SDC removed", rc != 0 and out.startswith("FAIL") and f"SDC {d / FINAL_SDC} missing" in out, out)


def test_removed_sta_script_fails(tmp_path):
    d = _copy(tmp_path)
    (d / "build/block/sta/ss.tcl").unlink()
    rc, out = _gate(d)
    _caught("STA script of ss removed", rc != 0 and "STA script of corner ss missing" in out, out)


def test_garbled_sdc_fails(tmp_path):
    d = _copy(tmp_path)
    p = d / "block/constraint.sdc"
    p.write_text(p.read_text() + "set_clock_uncertainty 0.1 [all_clocks\n")
    rc, out = _gate(d)
    _caught("SDC with an unbalanced bracket",
            rc != 0 and out.startswith("FAIL block_spec: unbalanced [ in 'set_clock_uncertainty 0.1 [all_clocks'"), out)


def test_extra_sdc_command_fails(tmp_path):
    d = _copy(tmp_path)
    p = d / "block/constraint.sdc"
    p.write_text(p.read_text() + "set_clock_uncertainty 0.1 [all_clocks]\n")
    rc, out = _gate(d)
    _caught("SDC with an extra command", rc != 0 and "not understood" in out, out)
