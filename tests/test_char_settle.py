"""The settle check of the characteriser's benches (char.arcs.common.check_settled, char.bench.gate_nodes).

Before every event of a bench, preparatory or measured, each state node of the cell (each node that drives a
transistor gate) and each output the cell drives must lie within SETTLE_NODE_FRAC (1%) of VDD of a rail; else
the run fails. Here: the limit on each side of each rail (just past it fails, just inside passes, one node
failing among nodes that pass), the state nodes read from the CDL, a netlist whose devices are not MOSFETs,
and one ngspice run of the three-state enable bench of the latch at the slow corner (ss) on its CDL: with the
preparatory gap of 1 ns that the benches used before, the check fails (the latch is still taking D when TE
rises); with the bench's gap (ENABLE_PREP_NS, the gap after each preparatory event of that bench) it passes. Run time: about 20 s (two ngspice runs).
"""
import re
from pathlib import Path

import pytest

from char import cells, netlist
from char.arcs import common
from char.bench import Bench, gate_nodes
from char.run import CharError, parse_results, run_deck

SP = netlist.spec()
CELL = "llsc__dlxz_1"
CDL = netlist.default_netlist(CELL)


class FakeBench:
    def __init__(self, vdd, n):
        self.vdd = vdd
        self.settles = [(f"k{i}", f"v(x0.n{i})", 10.0, "t") for i in range(n)]


FRAC = common.SETTLE_NODE_FRAC


@pytest.mark.parametrize("rail", [0.0, 1.0])
@pytest.mark.parametrize("side", [-1, +1])
@pytest.mark.parametrize("factor,ok", [(0.98, True), (1.02, False)])
def test_limit_on_each_side_of_each_rail(rail, side, factor, ok):
    """One node of three off its rail by factor*SETTLE_NODE_FRAC*VDD (above or below the rail), the others on
    their rails: inside the limit passes, just past it fails naming that node."""
    vdd = 1.6
    b = FakeBench(vdd, 3)
    v = rail * vdd + side * factor * FRAC * vdd
    r = {"k0": 0.0, "k1": v, "k2": vdd}
    if ok:
        common.check_settled(b, r)
    else:
        with pytest.raises(CharError, match=r"v\(x0\.n1\)"):
            common.check_settled(b, r)


def test_mid_rail_node_fails():
    b = FakeBench(1.8, 2)
    with pytest.raises(CharError, match="not settled"):
        common.check_settled(b, {"k0": 1.8, "k1": 0.9})


def test_no_settle_measurement_fails():
    with pytest.raises(CharError, match="no settle"):
        common.check_settled(FakeBench(1.8, 0), {})


def test_state_nodes_of_the_latch_cdl():
    sp = SP["cells"][CELL]
    b = Bench(SP, "tt", CELL, CDL, "t")
    assert b.state_nodes() == ["x0.gn", "x0.m", "x0.q", "x0.ten"]
    assert gate_nodes(CDL, CELL, sp["pins"], sp["inputs"], sp["outputs"], b.node) == b.state_nodes()


def test_non_mosfet_device_card_fails(tmp_path):
    src = CDL.read_text()
    text = re.sub(r"sky130_fd_pr__nfet_01v8 w=[0-9.]+ l=[0-9.]+", "sky130_fd_pr__res_generic_po w=1 l=1", src, count=1)
    assert text != src
    p = tmp_path / "bad.cdl"
    p.write_text(text)
    b = Bench(SP, "tt", CELL, p, "t")
    with pytest.raises(netlist.NetlistError, match="not a sky130 MOSFET"):
        b.state_nodes()


def _enable_point(tmp_path: Path, gap: float):
    prof = cells.profile(SP, CELL)
    old = common.ENABLE_PREP_NS
    common.ENABLE_PREP_NS = gap
    try:
        b = Bench(SP, "ss", CELL, CDL, f"{CELL} enable one point ss")
        edges = common.opener_point(b, "p", prof, prof["te"], 0.2, 0.01, {prof["enable"]: 1})
    finally:
        common.ENABLE_PREP_NS = old
    r = parse_results(run_deck(tmp_path / f"gap{gap:g}", b.deck(), timeout=600), b.keys)
    return b, r, edges


def test_former_1ns_gap_fails_at_ss(tmp_path):
    b, r, _ = _enable_point(tmp_path, 1.0)
    with pytest.raises(CharError, match="not settled"):
        common.check_settled(b, r)


def test_bench_gap_settles_at_ss(tmp_path):
    b, r, edges = _enable_point(tmp_path, common.ENABLE_PREP_NS)
    common.check_settled(b, r)
    common.check_pre(b, r)
    for et, oe in edges:
        e = common.edge_result(b.vdd, r, et, oe, load_pf=0.01)
        assert e["delay"] > 0 and e["transition"] > 0
