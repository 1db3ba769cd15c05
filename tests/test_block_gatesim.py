"""Gate-level simulation of the block (block/gatesim.py) and the decoder of block/gen.py.

The simulation runs the committed netlist with the cells' Verilog models (cells/*/*.v) in Icarus Verilog
against a behavioural model; each run takes well under a second. The deliberate test bug
tests/cases/block_decoder_inputs_swapped.patch swaps two inputs of one decoder gate in a copy of the netlist:
the simulation must FAIL on it. The checker of the simulation's output is also run on the product's own
output with one read, one select sample or one line changed, and without the end marker.
"""
import copy

import pytest

from conftest import PY, ROOT, apply_patch, make_copy, record_damage, record_pass, run
from damage_helpers import gate_verdict

from block import gatesim, gen
from block.library import ROLES, load_spec

GATE = "block.gatesim"


def _caught(fault, caught, out):
    record_damage(fault, GATE, caught, gate_verdict(out))
    assert caught, out


def _product_output(tmp_path):
    spec = load_spec()
    out = tmp_path / "sim"
    n, _ = gatesim.simulate(spec, gen.NETLIST, out)
    text = (out / "sim.log").read_text()
    return spec, n, text


def test_gatesim_passes_on_product():
    rc, out = run([PY, "-m", "block.gatesim", "--out", str(ROOT / "build/block/gatesim")], timeout=600)
    record_pass("block: product netlist", GATE, rc == 0 and out.startswith("PASS block_gatesim"), gate_verdict(out))
    assert rc == 0 and "PASS block_gatesim" in out, out
    spec = load_spec()
    b = spec["block"]
    assert f"({b['words']} words x {b['bits']} bits)" in out
    for c in (ROLES["inv"], ROLES["nand2"], ROLES["aoi22"], ROLES["oai21"]):
        assert f"cells/{c}/{c}.v" in out, out


def test_gatesim_catches_swapped_decoder_inputs(tmp_path):
    """Deliberate test bug: the OAI21 of word 3's write-enable tree with A2 and B1 swapped (gate_w3 = waddr[1] & we)."""
    d = make_copy(tmp_path / "repo")
    apply_patch(d, "block_decoder_inputs_swapped.patch")
    rc, out = run([PY, "-m", "block.gatesim"], cwd=d, timeout=600)
    _caught("block_decoder_inputs_swapped: write-enable OAI21 A2/B1 swapped",
            rc != 0 and "FAIL block_gatesim" in out and "mismatches against the behavioural model" in out, out)


def test_gatesim_fails_without_a_gate_model(tmp_path):
    d = make_copy(tmp_path / "repo")
    (d / "cells" / ROLES["aoi22"] / f"{ROLES['aoi22']}.v").unlink()
    rc, out = run([PY, "-m", "block.gatesim"], cwd=d, timeout=600)
    _caught("block: AOI22 Verilog model removed",
            rc != 0 and "FAIL block_gatesim" in out and f"{ROLES['aoi22']}.v missing" in out, out)


def test_gatesim_fails_on_garbled_netlist(tmp_path):
    d = make_copy(tmp_path / "repo")
    p = d / "block" / "src" / "llsc_blk.v"
    p.write_text(p.read_text().replace(".Y(te_w1)", ".Y(te_w1_typo)"))
    rc, out = run([PY, "-m", "block.gatesim"], cwd=d, timeout=600)
    _caught("block: decoder output net misspelt in the netlist", rc != 0 and "FAIL block_gatesim" in out, out)


def test_checker_on_product_output(tmp_path):
    spec, n, text = _product_output(tmp_path)
    assert gatesim.check_output(spec, text) == n
    W, B = spec["block"]["words"], spec["block"]["bits"]
    assert n["writes"] >= W * len(gatesim.values(B)) and n["reads"] >= W * W * len(gatesim.values(B))


def test_checker_fails_on_one_wrong_read(tmp_path):
    spec, _, text = _product_output(tmp_path)
    lines = text.splitlines()
    # the last read of the sequence's second phase: flip its first bit
    i = max(j for j, l in enumerate(lines) if l.startswith("R "))
    head, bits = lines[i].rsplit(" ", 1)
    for new in ("1" if bits[0] == "0" else "0", "x", "z"):
        bad = lines[:i] + [f"{head} {new}{bits[1:]}"] + lines[i + 1:]
        with pytest.raises(gatesim.Fail, match="read of word"):
            gatesim.check_output(spec, "\n".join(bad))


def test_checker_fails_on_one_wrong_select(tmp_path):
    spec, _, text = _product_output(tmp_path)
    lines = text.splitlines()
    for tag in ("idle", "read", "write"):
        i = next(j for j, l in enumerate(lines) if l.startswith("S ") and f" {tag} " in l)
        parts = lines[i].split()
        parts[3] = "1" if parts[3] == "0" else "0"
        bad = lines[:i] + [" ".join(parts)] + lines[i + 1:]
        with pytest.raises(gatesim.Fail, match="selects"):
            gatesim.check_output(spec, "\n".join(bad))


def test_checker_fails_on_garbled_or_truncated_output(tmp_path):
    spec, _, text = _product_output(tmp_path)
    lines = text.splitlines()
    with pytest.raises(gatesim.Fail, match="not understood"):
        gatesim.check_output(spec, "\n".join(lines[:5] + ["R garbled"] + lines[5:]))
    with pytest.raises(gatesim.Fail, match="end marker"):
        gatesim.check_output(spec, "\n".join(l for l in lines if gatesim.END not in l))
    # a read sample missing
    i = next(j for j, l in enumerate(lines) if l.startswith("R "))
    with pytest.raises(gatesim.Fail, match="samples"):
        gatesim.check_output(spec, "\n".join(lines[:i] + lines[i + 1:]))


def test_values_give_each_bit_both_values():
    for bits in range(1, 9):
        vs = gatesim.values(bits)
        for k in range(bits):
            assert {(v >> k) & 1 for v in vs} == {0, 1}


def test_sequence_is_fixed():
    spec = load_spec()
    assert gatesim.sequence(spec) == gatesim.sequence(spec)


@pytest.mark.parametrize("words,seg", [(4, 2), (4, 4), (8, 2), (8, 4), (16, 4), (16, 16)])
def test_decoder_other_sizes_simulate(tmp_path, words, seg):
    """The decoder generalised to other powers of 2: the netlist block/gen.py writes passes the simulation, uses
    every gate of the library, and each select is one AND tree of its literals."""
    spec = copy.deepcopy(load_spec())
    spec["block"].update(words=words, segment_words=seg)
    p = tmp_path / "blk.v"
    p.write_text(gen.netlist_text(spec))
    gatesim.simulate(spec, p, tmp_path / "sim")
    cells = {c for c, _, _ in gen.decoder(spec)[0]}
    assert cells == {ROLES["inv"], ROLES["nand2"], ROLES["aoi22"], ROLES["oai21"]}


@pytest.mark.parametrize("words", [2, 3, 6, 12, 0, True, "4"])
def test_decoder_refuses_other_word_counts(words):
    spec = copy.deepcopy(load_spec())
    spec["block"].update(words=words, segment_words=2)
    with pytest.raises(SystemExit, match="power of 2"):
        gen.address_bits(spec)


def test_decoder_four_words_mapping():
    """4 words, segments of 2: te_w<w> = INV(NAND2(s1, AOI22(!s0, HI, re_n, HI))); ts_s<s> = INV(NAND2(s1, re));
    gate_w<w> = INV(NAND2(s1, OAI21(!s0, we_n, HI))); INV and the complements are the library's inverter; every
    NOR2 output drives one NAND2 input."""
    spec = copy.deepcopy(load_spec())
    spec["block"].update(words=4, segment_words=2)
    insts, _ = gen.decoder(spec)
    by = {i: (c, p) for c, i, p in insts}
    assert by["dec_te_w2"] == (ROLES["inv"], {"A": "nand_ra1_ra0_n_re", "Y": "te_w2"})
    assert by["dec_nand_ra1_ra0_n_re"] == (ROLES["nand2"], {"A": "raddr[1]", "B": "and_ra0_n_re_to_nand_ra1_ra0_n_re",
                                                             "Y": "nand_ra1_ra0_n_re"})
    assert by["dec_and_ra0_n_re_to_nand_ra1_ra0_n_re"] == (
        ROLES["aoi22"], {"A1": "raddr[0]", "A2": "hi", "B1": "re_n", "B2": "hi", "Y": "and_ra0_n_re_to_nand_ra1_ra0_n_re"})
    assert by["inv_ra0"] == (ROLES["inv"], {"A": "raddr[0]", "Y": "ra0_n"})
    assert by["dec_nand_ra1_n_re"] == (ROLES["nand2"], {"A": "ra1_n", "B": "re", "Y": "nand_ra1_n_re"})
    assert by["dec_ts_s0"] == (ROLES["inv"], {"A": "nand_ra1_n_re", "Y": "ts_s0"})
    assert by["dec_and_wa0_we_to_nand_wa1_wa0_we"] == (
        ROLES["oai21"], {"A1": "wa0_n", "A2": "we_n", "B1": "hi", "Y": "and_wa0_we_to_nand_wa1_wa0_we"})
    assert by["dec_gate_w3"] == (ROLES["inv"], {"A": "nand_wa1_wa0_we", "Y": "gate_w3"})
    count = {}
    for c, _, _ in insts:
        count[c] = count.get(c, 0) + 1
    assert count == {ROLES["inv"]: 16, ROLES["nand2"]: 10, ROLES["aoi22"]: 4, ROLES["oai21"]: 4}
    nor_outs = [p["Y"] for c, _, p in insts if c in (ROLES["aoi22"], ROLES["oai21"])]
    for n in nor_outs:
        assert sum(1 for _, _, p in insts for pin, v in p.items() if pin != "Y" and v == n) == 1, n


def test_netlist_header_states_the_timing_assumptions():
    head = [l for l in gen.NETLIST.read_text().splitlines() if l.startswith("//")]
    text = " ".join(head)
    assert "waddr stable while we is high" in text and "a glitch on a decoded GATE while we is high writes" in text
    assert "while re is high" in text and "with re low the bit-lines float" in text
    doc = gen.__doc__
    assert "Write timing" in doc and "Read timing" in doc


def test_netlist_uses_every_logic_cell():
    """Every cell of the spec with an output pin is instantiated in the block's netlist (the tap and fill cells
    are placed by the flow: tests/test_block_flow.py::test_block_uses_every_cell)."""
    from block import netlist as vnet
    spec = load_spec()
    logic = {c for c, v in spec["cells"].items() if v.get("outputs")}
    used = {c for c, _, _ in vnet.read(gen.NETLIST).insts}
    assert logic <= used, sorted(logic - used)
