"""The slow-corner gate (char.slow_corner --pex, Makefile step `slow-corner`) on copies of the repository with
the extracted latch build/pex/llsc__dlxz_1.spice.

Unequal inputs in both orders, on the gate itself: on the extracted latch -40 C is the slower temperature, so
the gate passes with the spec's ss temperature and fails when the copy's spec names 125 C. With a planted
resistor in series with Z whose value rises with temperature (tc1 = 0.01 /K, 100 kOhm at 27 C: 33 kOhm at -40 C,
198 kOhm at 125 C) 125 C becomes the slower one, and the verdicts change places: the spec's -40 C fails and
125 C passes. A gate that took the smaller delay for the larger would fail all four cases. These four runs use
a copy of the spec cut to the grid point with the largest delays (input slew 0.8 ns, load 0.04 pF, plus the
bit-line load), one ngspice run per temperature of two instances each; the CI step runs every other
point of the full grid (first and last included).

Damaged inputs fail with a FAIL line that names the fault: the extracted netlist removed, truncated and with
an unknown device model; the spec removed, not YAML, without the ss temperature and with a temperature that
is not a number; the model library missing. The selection at its limit (largest delays 1e-6 ns apart) in both
orders. Run time: about 100 s with 2 ngspice jobs (four gate runs of 17 to 25 s; the damaged inputs fail before or at the
start of a simulation).
"""
import re

import pytest

from char import slow_corner
from conftest import PY, ROOT, make_copy, record_damage, run
from damage_helpers import cut_grid, gate_verdict

CELL = "llsc__dlxz_1"
PEX = f"pex/{CELL}.spice"
SS_LINE = re.compile(r"^(  ss:\s+\{process: ss, vdd: [0-9.]+, temp: )(-?\d+)(,)", re.M)


def _copy(tmp_path, with_pex=True):
    if with_pex and not (ROOT / "build" / PEX).is_file():
        pytest.fail(f"build/{PEX} missing: run the extraction first (make pex)")
    return make_copy(tmp_path / "repo", with_build=(PEX,) if with_pex else ())


def _set_ss_temp(repo, temp):
    y = repo / "spec" / "library.yaml"
    text = y.read_text()
    new, n = SS_LINE.subn(lambda m: f"{m.group(1)}{temp}{m.group(3)}", text)
    assert n == 1, "the spec's ss corner line was not found"
    y.write_text(new)


def _plant_hot_resistor(repo):
    """Z of the extracted latch through 100 kOhm with tc1 = 0.01 /K: the wrapper keeps the cell's name and pin
    order, the extracted netlist becomes its core."""
    p = repo / "build" / PEX
    text = p.read_text()
    head = re.compile(rf"^\.subckt {CELL} (.*)$", re.M | re.I)
    m = head.search(text)
    assert m, "no .subckt line in the extracted netlist"
    pins = m.group(1).split()
    assert pins[-1] == "Z"
    text = head.sub(lambda mm: f".subckt {CELL}_core {mm.group(1)}", text, count=1)
    inner = " ".join(pins[:-1] + ["z_core"])
    text += (f"\n.subckt {CELL} {' '.join(pins)}\nxcore {inner} {CELL}_core\n"
             "rhot z_core Z 100k tc1=0.01\n.ends\n")
    p.write_text(text)


def gate(repo, env=None):
    return run([PY, "-m", "char.slow_corner", "--pex", "--jobs", "2"], cwd=repo, timeout=900, env=env)


def verdicts(out):
    return [l for l in out.splitlines() if l.startswith(("PASS", "FAIL"))]


@pytest.mark.parametrize("planted,spec_temp,ok", [
    (False, -40, True), (False, 125, False),      # the extracted latch: -40 C is slower
    (True, -40, False), (True, 125, True),        # hot-slow resistor planted: 125 C is slower
], ids=["latch-spec-m40", "latch-spec-125", "hot-resistor-spec-m40", "hot-resistor-spec-125"])
def test_gate_verdict_follows_slower_temperature(tmp_path, planted, spec_temp, ok):
    repo = _copy(tmp_path)
    cut_grid(repo)
    _set_ss_temp(repo, spec_temp)
    if planted:
        _plant_hot_resistor(repo)
    rc, out = gate(repo)
    v = verdicts(out)
    assert len(v) == 1, out
    slower = 125 if planted else -40
    m = re.search(r"Largest D->Z delay at ss on build/pex/\S+: -40 C (\S+) ns, 125 C (\S+) ns", v[0])
    assert m, out
    cold, hot = float(m.group(1)), float(m.group(2))
    assert (hot > cold) == planted, out
    if ok:
        assert rc == 0 and v[0].startswith("PASS") and f"= {spec_temp} C) is the slower one" in v[0], out
    else:
        caught = rc != 0 and v[0].startswith("FAIL") and f"not the slower one ({slower} C is)" in v[0]
        fault = ("slow corner: spec ss 125 C, latch slower at -40" if not planted else
                 "slow corner: hot-slow R on Z, spec ss -40 C")
        record_damage(fault, "char.slow_corner", caught, gate_verdict(out))
        assert caught, out


def _damaged(tmp_path, fault, why, edit, with_pex=True, env=None, also=""):
    """The gate on a copy with one input damaged: nonzero exit, one FAIL line that holds `why`, no PASS line,
    and `also` (the planted name) in the output (the ngspice log tail printed under the FAIL line)."""
    repo = _copy(tmp_path, with_pex)
    edit(repo)
    rc, out = gate(repo, env)
    fails = [l for l in out.splitlines() if l.startswith("FAIL")]
    caught = (rc != 0 and len(fails) == 1 and why in fails[0] and also in out
              and not any(l.startswith("PASS") for l in out.splitlines()))
    record_damage(fault, "char.slow_corner", caught, gate_verdict(out))
    assert caught, out


def _spec(repo):
    return repo / "spec" / "library.yaml"


def test_fails_without_extracted_netlist(tmp_path):
    _damaged(tmp_path, "slow corner: extracted latch netlist removed", "netlist not found", lambda r: None,
             with_pex=False)


def test_fails_on_truncated_extracted_netlist(tmp_path):
    def edit(repo):
        p = repo / "build" / PEX
        lines = p.read_text().splitlines()
        p.write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    _damaged(tmp_path, "slow corner: extracted netlist truncated", "truncated", edit)


def test_fails_on_unknown_device_model(tmp_path):
    def edit(repo):
        p = repo / "build" / PEX
        text = p.read_text()
        p.write_text(text.replace("sky130_fd_pr__nfet_01v8 ", "nokit_nfet ", 1))
        assert p.read_text() != text
    _damaged(tmp_path, "slow corner: unknown device model in netlist", "ngspice exit", edit, also="nokit_nfet")


def test_fails_without_spec(tmp_path):
    _damaged(tmp_path, "slow corner: spec removed", "library.yaml", lambda r: _spec(r).unlink())


def test_fails_on_spec_not_yaml(tmp_path):
    def edit(repo):
        text = _spec(repo).read_text()
        _spec(repo).write_text(text[: len(text) // 3] + "\n  : [unclosed\n")
    _damaged(tmp_path, "slow corner: spec garbled (not YAML)", "does not parse", edit)


def test_fails_without_ss_temperature(tmp_path):
    def edit(repo):
        text = _spec(repo).read_text()
        new, n = re.subn(r"(  ss:\s+\{process: ss, vdd: [0-9.]+), temp: -?\d+", r"\1", text, count=1)
        assert n == 1
        _spec(repo).write_text(new)
    _damaged(tmp_path, "slow corner: spec ss temp removed", "lacks temp", edit)


def test_fails_on_ss_temperature_not_a_number(tmp_path):
    _damaged(tmp_path, "slow corner: spec ss temp not a number", "not a number",
             lambda r: _set_ss_temp(r, "cold"))


def test_fails_without_model_library(tmp_path):
    empty = tmp_path / "nopdk"
    empty.mkdir()
    _damaged(tmp_path, "slow corner: model library removed", "model library not found", lambda r: None,
             env={"PDK_ROOT": str(empty)})


@pytest.mark.parametrize("cold,hot", [(2.0, 2.0 - 1e-6), (2.0 - 1e-6, 2.0)])
def test_selection_just_past_equal_both_orders(cold, hot):
    """Largest delays 1e-6 ns apart, each order: the larger one's temperature is chosen, and the verdict
    passes only for it; equal largest delays fail (tests/test_char_extremes.py)."""
    delay = {(-40, "r", 0, 0): cold, (125, "r", 0, 0): hot, (-40, "f", 0, 0): 1.0, (125, "f", 0, 0): 1.5}
    slower, worst, _ = slow_corner.pick_slower(delay, [-40, 125])
    assert slower == (-40 if cold > hot else 125) and worst == {-40: cold, 125: hot}
    assert slow_corner.judge(slower, slower)[0]
    assert not slow_corner.judge(slower, 125 if slower == -40 else -40)[0]


def test_grid_subset_keeps_first_and_last():
    """The gate's points: every other index point of the spec's grid, the first and the last always kept."""
    from char.slow_corner import grid_subset
    assert grid_subset([0.05, 0.1, 0.2, 0.4, 0.8]) == [0.05, 0.2, 0.8]
    assert grid_subset([1, 2, 3, 4]) == [1, 3, 4]
    assert grid_subset([0.8]) == [0.8]
    assert grid_subset([]) == []
