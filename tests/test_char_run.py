"""Unit tests of the ngspice runner's parsing and of the netlist checks (fast: no simulation except one
small deck). Run time: about 10 s."""

import pytest

from char import cells, netlist
from char.run import CharError, FAIL_PATTERNS, parse_results, run_deck

CDL = netlist.default_netlist("llsc__dlxz_1")


def test_parse_ok():
    r = parse_results("x\n@@ a 1.5E-09\n@@ b -2\n", ["a", "b"])
    assert r == {"a": 1.5e-9, "b": -2.0}


@pytest.mark.parametrize("log,msg", [
    ("@@ a 1\n", "missing"),                      # a key never printed (a failed .meas prints nothing)
    ("@@ a 1\n@@ b\n", "unparsed"),               # empty value: `$&x` of a missing vector
    ("@@ a 1\n@@ b abc\n", "unparsed"),
    ("@@ a 1\n@@ b nan\n", "non-finite"),
    ("@@ a 1\n@@ b 2\n@@ c 3\n", "unexpected"),
    ("@@ a 1\n@@ a 1\n@@ b 2\n", "twice"),
])
def test_parse_rejects(log, msg):
    with pytest.raises(CharError, match=msg):
        parse_results(log, ["a", "b"])


@pytest.mark.parametrize("line", [
    "Warning: Transient op started", "Note: Transient op finished successfully",
    " meas tran x when v(z)=0.9 rise=1 failed!", "Error: measure  x  when(WHEN) : out of interval",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-9", "Error: &x: no such vector.",
])
def test_failure_phrases_detected(line):
    assert any(p.search(line) for p in FAIL_PATTERNS)


def test_run_deck_fails_on_failed_meas(tmp_path):
    sp = netlist.spec()
    deck = (netlist.header(sp, "tt", "failing meas") +
            "v1 a 0 1\nr1 a 0 1k\n.control\ntran 1n 10n\nmeas tran x when v(a)=5 rise=1\n"
            'echo "@@ x $&x"\n.endc\n.end\n')
    with pytest.raises(CharError, match="failure"):
        run_deck(tmp_path, deck, timeout=300)
    assert (tmp_path / ".spiceinit").read_text().count("num_threads=1") == 1


def test_read_subckt_ok():
    assert netlist.read_subckt(CDL, "llsc__dlxz_1") == netlist.spec()["cells"]["llsc__dlxz_1"]["pins"]


def test_read_subckt_missing(tmp_path):
    with pytest.raises(netlist.NetlistError, match="not found"):
        netlist.read_subckt(tmp_path / "none.cdl", "llsc__dlxz_1")


def test_read_subckt_truncated(tmp_path):
    lines = CDL.read_text().splitlines()
    p = tmp_path / "t.cdl"
    p.write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    with pytest.raises(netlist.NetlistError, match="truncated"):
        netlist.read_subckt(p, "llsc__dlxz_1")


def test_read_subckt_port_swap(tmp_path):
    p = tmp_path / "s.cdl"
    p.write_text(CDL.read_text().replace(".SUBCKT llsc__dlxz_1 D GATE TE", ".SUBCKT llsc__dlxz_1 GATE D TE"))
    with pytest.raises(netlist.NetlistError, match="pin order"):
        netlist.read_subckt(p, "llsc__dlxz_1")


def test_read_subckt_empty_body(tmp_path):
    p = tmp_path / "e.cdl"
    p.write_text(".SUBCKT llsc__dlxz_1 D GATE TE VGND VNB VPB VPWR Z\n.ENDS\n")
    with pytest.raises(netlist.NetlistError, match="no devices"):
        netlist.read_subckt(p, "llsc__dlxz_1")


def test_model_lib_needs_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(netlist.NetlistError, match="PDK_ROOT"):
        netlist.model_lib()


def test_model_lib_wrong_kit(monkeypatch):
    sp = netlist.spec()
    sp["library"]["process"] = "nokit"
    with pytest.raises(netlist.NetlistError, match="not found"):
        netlist.model_lib(sp)


def test_sensitise_and_sense():
    assert cells.sensitise("A", ["A"], "A") == ({}, True, "positive_unate")
    assert cells.sensitise("!(A&B)", ["A", "B"], "A") == ({"B": 1}, False, "negative_unate")
    assert cells.sensitise("A^B", ["A", "B"], "A")[2] == "non_unate"
    with pytest.raises(netlist.NetlistError):
        cells.sensitise("B", ["A", "B"], "A")
