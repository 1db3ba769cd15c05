"""The per-cell load index (spec characterisation.cell_loads_pf) and its reach (char/bitline.py): the strong
latch's index must end at or above the capacitance of its 128-driver read bit-line.

- signoff.common.cell_loads_pf / spec_for_cell: a cell without an override takes loads_pf; the override is
  taken as written; a missing, short, garbled, unordered or non-positive override fails.
- char.bitline.judge: the limit from both sides (the last point a hair below the bit-line fails, at it and a
  hair above it pass); bitline_pf takes the greatest one-copy Z capacitance, whatever the order.
- the strong latch's own figures: the bit-line capacitance char.characterise measured on its extraction and
  wrote to build/char/llsc__dlxz_4/<corner>.json ("bitline_reach") is at most the index's last point; the
  same measured figure with the last point just below it fails.
- char.characterise stops before any arc runs when the index does not reach (Z capacitance stand-in figures,
  no simulation); char.bitline fails on a missing netlist and on a spec without the bit-line figures.
Run time: about 5 s (no simulation is run here).
"""
import copy
import json

import pytest

from char import bitline, characterise, netlist
from char.run import CharError
from conftest import PY, ROOT, make_copy, run
from signoff.common import GateError, cell_loads_pf, spec_for_cell

STRONG = "llsc__dlxz_4"
WEAK = "llsc__dlxz_1"
SP = netlist.spec()


def test_cell_without_override_takes_loads_pf():
    assert cell_loads_pf(SP, WEAK) == SP["characterisation"]["loads_pf"]
    assert spec_for_cell(SP, WEAK)["characterisation"]["loads_pf"] == SP["characterisation"]["loads_pf"]


def test_override_taken_as_written():
    want = SP["characterisation"]["cell_loads_pf"][STRONG]
    assert cell_loads_pf(SP, STRONG) == want
    s = spec_for_cell(SP, STRONG)
    assert s["characterisation"]["loads_pf"] == want
    assert SP["characterisation"]["loads_pf"] != want           # the spec itself is not changed


@pytest.mark.parametrize("bad", [[0.005, 0.01, 0.05, 0.2], [0.005, 0.01, 0.05, 0.5, 0.2],
                                 [0.005, 0.01, 0.01, 0.2, 0.5], [0.0, 0.01, 0.05, 0.2, 0.5],
                                 [0.005, "x", 0.05, 0.2, 0.5], "0.5", None])
def test_garbled_override_fails(bad):
    s = copy.deepcopy(SP)
    s["characterisation"]["cell_loads_pf"][STRONG] = bad
    with pytest.raises(GateError):
        cell_loads_pf(s, STRONG)


def test_missing_loads_pf_fails():
    s = copy.deepcopy(SP)
    del s["characterisation"]["loads_pf"]
    with pytest.raises(GateError):
        cell_loads_pf(s, WEAK)


def test_judge_both_sides_of_the_limit():
    cb = 0.4334
    assert bitline.judge(cb, cb)
    assert bitline.judge(cb * (1 + 1e-6), cb)
    assert not bitline.judge(cb * (1 - 1e-6), cb)


def test_bitline_takes_the_greatest_copy_in_either_order():
    a, b = 0.0029, 0.0031
    n, um, af = 128, 3.33, 97.8
    wire = n * um * af * 1e-6
    for caps in ([a, b], [b, a]):
        assert bitline.bitline_pf(caps, n, um, af) == pytest.approx(n * b + wire, rel=1e-12)
    with pytest.raises(netlist.NetlistError):
        bitline.bitline_pf([], n, um, af)


def test_reach_spec_missing_figures_fail():
    for key in ("bitline_reach", "bitline_wire"):
        s = copy.deepcopy(SP)
        del s["characterisation"][key]
        with pytest.raises(netlist.NetlistError):
            bitline.reach_spec(s, STRONG)
    s = copy.deepcopy(SP)
    s["characterisation"]["bitline_wire"]["af_per_um"] = 0
    with pytest.raises(netlist.NetlistError):
        bitline.reach_spec(s, STRONG)


@pytest.mark.parametrize("corner", SP["corners"]["liberty_corners"])
def test_strong_index_reaches_its_measured_bitline(corner):
    p = ROOT / "build" / "char" / STRONG / f"{corner}.json"
    assert p.is_file(), f"{p} missing: run python -m char.characterise --cell {STRONG} --pex first"
    d = json.loads(p.read_text())
    r = d.get("bitline_reach")
    assert r and r.get("bitline_pf", 0) > 0, f"{p} holds no bit-line figure"
    cb = float(r["bitline_pf"])
    last = float(cell_loads_pf(SP, STRONG)[-1])
    assert d["characterisation"]["loads_pf"][-1] == cell_loads_pf(SP, STRONG)[-1]
    assert bitline.judge(last, cb), f"the index ends at {last} pF, below the bit-line's {cb} pF"
    assert not bitline.judge(cb * (1 - 1e-6), cb)


def test_characterise_stops_when_the_index_falls_short(monkeypatch):
    # stand-in Z capacitances large enough that the bit-line passes the index's last point: nothing is simulated
    monkeypatch.setattr(bitline, "z_caps", lambda *a, **k: {"tt": [0.005, 0.004]})
    monkeypatch.setattr(characterise, "run_deck", lambda *a, **k: pytest.fail("an arc ran"))
    with pytest.raises(CharError, match="does not reach the bit-line"):
        characterise.characterise(STRONG, ["tt"], netlist.default_netlist(STRONG), 1)


def test_bitline_gate_fails_on_missing_netlist(tmp_path):
    rc, out = run([PY, "-m", "char.bitline", "--cell", STRONG, "--netlist", str(tmp_path / "none.spice")],
                  timeout=120)
    assert rc != 0 and out.strip().splitlines()[-1].startswith("FAIL bitline"), out


def test_bitline_gate_fails_without_its_spec_entry(tmp_path):
    repo = make_copy(tmp_path / "repo")
    sp = repo / "spec" / "library.yaml"
    text = sp.read_text()
    assert "    llsc__dlxz_4: {drivers: 128}\n" in text
    sp.write_text(text.replace("    llsc__dlxz_4: {drivers: 128}\n", ""))
    rc, out = run([PY, "-m", "char.bitline", "--cell", STRONG], cwd=repo, timeout=120)
    assert rc != 0 and "bitline_reach" in out and out.strip().splitlines()[-1].startswith("FAIL"), out


def test_span_grows_only_past_the_library_grid():
    from char.arcs.common import WINDOW_NS, past_grid_ns, window_ns
    lib = SP["characterisation"]["loads_pf"]
    weak, strong = spec_for_cell(SP, WEAK), spec_for_cell(SP, STRONG)
    for c in lib:                                   # the library grid's spans are the ones without an override
        assert past_grid_ns(weak, c) == 0 and past_grid_ns(strong, c) == 0
        assert window_ns(weak, 0.05, c) == window_ns(SP, 0.05, c) <= WINDOW_NS
    top = max(lib)
    assert past_grid_ns(strong, top + 1e-6) == 0.5            # just past the grid: one 0.5 ns step more
    big = max(cell_loads_pf(SP, STRONG))
    assert window_ns(strong, 0.05, big) > WINDOW_NS
    assert past_grid_ns(strong, big) == past_grid_ns(SP, big)  # measured from the library grid, not the override
