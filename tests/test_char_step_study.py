"""The step study (char/step_study.py): its comparison at each limit, its classification of values, its
reference deck, the committed report tied to the characteriser's current settings, and --reuse, which takes a
run folder's results only when that run was made from the same netlist (the deck names the netlist by its
path only): one job (pin_capacitance, about 20 s) run on a copy, reused as it is, and run again once one
capacitor of the copy's extracted netlist changes."""
import re

import pytest

from char import netlist, step_study
from char.arcs import common
from char.run import CharError
from conftest import PY, ROOT, make_copy, run

REPORT = ROOT / "reports" / "char_step.md"


def _one(kind_key, prod, ref):
    """Result dicts of one job holding a single value of the kind named by kind_key."""
    return {"job": {kind_key: [[prod]]}}, {"job": {kind_key: [[ref]]}}


@pytest.mark.parametrize("key,kind", [("cell_rise", "delay"), ("fall_transition", "transition"),
                                      ("rise_energy", "energy"), ("rise_constraint", "constraint")])
@pytest.mark.parametrize("side", [+1, -1])
def test_limit_each_kind_each_side(key, kind, side):
    lim = step_study.LIMITS[kind]
    ref = 1.0
    allowed = max(lim["rel"] * ref, lim["abs"])
    inside = ref + side * allowed * 0.99
    outside = ref + side * allowed * 1.01
    f, u, _ = step_study.compare(*_one(key, inside, ref))
    assert f == [] and u == []
    f, _, _ = step_study.compare(*_one(key, outside, ref))
    assert len(f) == 1 and f"({kind})" in f[0]


def test_pin_capacitance_values_classified():
    prod = {"pin_capacitance": {"pins": {"D": {"capacitance": 0.00202, "states": [{"rise": 0.002, "fall": 0.002}]}}}}
    ref = {"pin_capacitance": {"pins": {"D": {"capacitance": 0.002, "states": [{"rise": 0.002, "fall": 0.00203}]}}}}
    f, u, w = step_study.compare(prod, ref)
    assert len(f) == 2 and all("(capacitance)" in x for x in f) and u == []


def test_one_failing_value_among_passing_ones():
    base = [[1.0, 2.0], [3.0, 4.0]]
    prod = {"job": {"cell_rise": [r[:] for r in base], "cell_fall": [r[:] for r in base]}}
    prod["job"]["cell_fall"][1][0] *= 1.01
    f, _, _ = step_study.compare(prod, {"job": {"cell_rise": base, "cell_fall": base}})
    assert len(f) == 1 and "cell_fall/1/0" in f[0]


@pytest.mark.parametrize("order", [0, 1])
def test_worst_is_the_largest_deviation_in_both_orders(order):
    devs = [1.001, 1.0015] if order else [1.0015, 1.001]
    prod = {"job": {"cell_rise": [devs]}}
    ref = {"job": {"cell_rise": [[1.0, 1.0]]}}
    _, _, w = step_study.compare(prod, ref)
    assert w["delay"][0] == pytest.approx(0.0015) and w["delay"][1] == f"job/cell_rise/0/{1 if order else 0}"


def test_value_in_one_run_only_fails():
    f, _, _ = step_study.compare({"job": {"cell_rise": [[1.0, 2.0]]}}, {"job": {"cell_rise": [[1.0]]}})
    assert len(f) == 1 and "production run only" in f[0]


def test_unclassified_differing_value_is_reported():
    f, u, _ = step_study.compare({"job": {"mystery": 1.0}}, {"job": {"mystery": 2.0}})
    assert u == ["job/mystery"]


def test_stimulus_description_is_not_a_value():
    assert step_study.kind_of(("delay_D_Z", "held", "GATE")) is None
    assert step_study.kind_of(("delay_D_Z", "index_1", 0)) is None
    assert step_study.kind_of(("input_power", "pins", "D", "states", 0, "GATE", "events_ns", 0, 0)) is None


def test_reference_deck():
    deck = f"* t\n{netlist.OPTIONS_TRAN}\n.control\ntran 10p 20n 0 {common.TRAN_MAX_STEP_PS}p\n.endc\n"
    ref = step_study.reference_deck(deck)
    assert f"tran {step_study.REF_STEP_PS}p 20n 0 {step_study.REF_STEP_PS}p" in ref and netlist.OPTIONS_TRAN in ref
    with pytest.raises(CharError, match="production options"):
        step_study.reference_deck(deck.replace(netlist.OPTIONS_TRAN, ".option method=gear"))
    with pytest.raises(CharError, match="no transient"):
        step_study.reference_deck(deck.replace(f"0 {common.TRAN_MAX_STEP_PS}p", "0 7p").replace("tran ", "trax "))


def test_report_matches_the_characterisers_settings():
    """The committed study was made with the options and step limits the characteriser uses now, and passed."""
    text = REPORT.read_text()
    assert f"Production: `{netlist.OPTIONS_TRAN}`" in text
    assert f"largest internal step {common.TRAN_MAX_STEP_PS} ps" in text
    for job, step in (("tristate_enable_TE_Z", common.ENABLE_MAX_STEP_PS),
                      ("pin_capacitance", common.PINCAP_MAX_STEP_PS)):
        assert re.search(rf"^\| {job} \|", text, re.M), f"{job} missing from the report"
        assert f"{job}: {step} ps" in text, f"report does not name the step limit of {job}, {step} ps"
    assert re.search(r"^Verdict: PASS; 0 values outside their limits\.$", text, re.M)


def test_reuse_only_from_the_same_netlist(tmp_path):
    if not (ROOT / "build" / "pex" / "llsc__dlxz_1.spice").is_file():
        pytest.fail("build/pex/llsc__dlxz_1.spice missing: run make all first")
    d = make_copy(tmp_path / "repo", with_build=("pex/llsc__dlxz_1.spice",))
    cmd = [PY, "-m", "char.step_study", "--cell", "llsc__dlxz_1", "--pex", "--corner", "tt", "--only",
           "pin_capacitance", "--jobs", "2", "--reuse"]
    logs = [d / "build/char/step_study/llsc__dlxz_1/tt/pin_capacitance" / k / "deck.log"
            for k in ("production", "reference")]

    def stamps():
        return [p.stat().st_mtime_ns for p in logs]
    rc, out = run(cmd, cwd=d, timeout=900)
    assert rc == 0 and "PASS step_study" in out, out[-2000:]
    first = stamps()
    rc, out = run(cmd, cwd=d, timeout=900)
    assert rc == 0 and stamps() == first, "the same netlist: the runs must be reused, not run again"
    net = d / "build/pex/llsc__dlxz_1.spice"
    text = net.read_text()
    m = re.search(r"^(C\S+ \S+ \S+ )([0-9.]+)f", text, re.M)
    assert m, "no capacitor in the extracted netlist"
    net.write_text(text[:m.start(2)] + f"{float(m.group(2)) * 1.01:.5g}" + text[m.end(2):])
    rc, out = run(cmd, cwd=d, timeout=900)
    again = stamps()
    assert rc == 0 and all(a > b for a, b in zip(again, first)), \
        "another netlist at the same path: both runs must be made again"
