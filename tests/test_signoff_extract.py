"""Magic extraction (signoff/extract.py), modes lvs and pex.

Development stand-in: every test here uses the kit cell sky130_fd_sc_hd__a21oi_1 (GDS from the kit's
sky130_fd_sc_hd library, CDL converted from the kit's CDL into X cards under pytest's tmp folder, and a tmp
copy of the spec with its pin list). To switch to our cells: CELL = OUR_LVS_CELL, LIB = [], and use the
project's spec and cells/<cell>/<cell>.cdl (drop the --spec/--cdl arguments).
Run time: about 15 s.
"""
import pytest

from conftest import make_copy
from signoff_helpers import (HD_CELL, HD_PINS, cell_args, copy_kit_cell, failed, fake_tool, gate, hd_gds, hd_inputs,
                             passed, path_with, spec_with_cell)
from signoff.netlist import parse_subckt

CELL = HD_CELL                          # development stand-in (kit cell)
PINS = HD_PINS
LIB = [hd_gds()]


@pytest.fixture(scope="module")
def repo(tmp_path_factory):
    return make_copy(tmp_path_factory.mktemp("extract") / "repo")


@pytest.fixture(scope="module")
def inputs(tmp_path_factory):
    return hd_inputs(tmp_path_factory.mktemp("extract_inputs"))


def args(inputs, mode, lib=True, gds_dir=None, cdl=None, spec=None):
    return ["--mode", mode] + cell_args(CELL, cdl or inputs["cdl"], spec or inputs["spec"], LIB if lib else (), gds_dir)


def test_pass_lvs_mode(repo, inputs):
    rc, out = gate("extract", args(inputs, "lvs"), repo)
    assert passed(rc, out), out
    net = parse_subckt(repo / "build" / "lvs" / CELL / f"{CELL}.spice", CELL)
    assert len(net.devices) == 6
    assert sorted(net.ports) == sorted(PINS)
    assert all(d["model"].startswith("sky130_fd_pr__") for d in net.devices)


def test_pass_pex_mode_in_spec_order(repo, inputs):
    rc, out = gate("extract", args(inputs, "pex"), repo)
    assert passed(rc, out), out
    net = parse_subckt(repo / "build" / "pex" / f"{CELL}.spice", CELL)
    assert net.ports == PINS                       # reordered into the spec's order
    assert len(net.devices) == 6
    kinds = {c[0].upper() for c in net.other_cards}
    assert "C" in kinds and "R" in kinds           # coupling capacitances and extresist resistors
    raw = parse_subckt(repo / "build" / "signoff" / "extract_pex" / CELL / f"{CELL}.magic.spice", CELL)
    assert raw.ports != PINS and sorted(raw.ports) == sorted(PINS)   # Magic's own order was different


def test_fail_missing_gds(repo, inputs, tmp_path):
    rc, out = gate("extract", args(inputs, "lvs", lib=False, gds_dir=tmp_path), repo)
    assert failed(rc, out, "no GDS found", f"{CELL}.gds missing"), out


def test_fail_truncated_gds(repo, inputs, tmp_path):
    g = copy_kit_cell(LIB[0], CELL, tmp_path / f"{CELL}.gds")
    g.write_bytes(g.read_bytes()[:700])
    rc, out = gate("extract", args(inputs, "pex", lib=False, gds_dir=tmp_path), repo)
    assert failed(rc, out, "GDS file does not read", "Unexpected end-of-file"), out


def test_fail_missing_cdl(repo, inputs, tmp_path):
    rc, out = gate("extract", args(inputs, "lvs", cdl=tmp_path / "none.cdl"), repo)
    assert failed(rc, out, "netlist missing", "none.cdl"), out


def test_fail_truncated_cdl(repo, inputs, tmp_path):
    t = inputs["cdl"].read_text()
    bad = tmp_path / "trunc.cdl"
    bad.write_text(t[: t.index(".ENDS")])
    rc, out = gate("extract", args(inputs, "lvs", cdl=bad), repo)
    assert failed(rc, out, "trunc.cdl: last subcircuit has no .ends"), out
    assert "no .ends" in out


def test_fail_no_devices(repo, inputs, tmp_path):
    """A layout of the cell with its metal only (no devices) while the CDL has six: fails."""
    import klayout.db as db
    g = copy_kit_cell(LIB[0], CELL, tmp_path / f"{CELL}.gds")
    ly = db.Layout()
    ly.read(str(g))
    for li in ly.layer_indexes():
        if ly.get_info(li).layer not in (67, 68):
            ly.clear_layer(li)
    ly.write(str(g))
    for mode in ("lvs", "pex"):
        rc, out = gate("extract", args(inputs, mode, lib=False, gds_dir=tmp_path), repo)
        assert failed(rc, out, "has no devices; the CDL has 6"), out
        assert "no devices" in out


def test_fail_pex_port_set_not_spec(repo, inputs, tmp_path):
    """Spec pin list with one more pin than the layout has: the pex reorder refuses."""
    spec = spec_with_cell(tmp_path / "spec.yaml", CELL, PINS + ["EXTRA"])
    rc, out = gate("extract", args(inputs, "pex", spec=spec), repo)
    assert failed(rc, out, "extracted ports", "are not the spec's pins", "EXTRA"), out


def test_fail_magic_stops_early(repo, inputs, tmp_path):
    """A Magic that exits 0 without running the script to its end marker fails the gate."""
    b = tmp_path / "bin"
    fake_tool(b, "magic", "print('Magic stand-in: stopped')\n")
    rc, out = gate("extract", args(inputs, "lvs"), repo, env=path_with(b))
    assert failed(rc, out, "Magic stopped before the end of the extraction script"), out
    assert "before the end" in out


def test_fail_garbled_netlist(repo, inputs, tmp_path):
    """A Magic that prints the end marker but leaves a truncated netlist fails the gate."""
    script = r'''
import re, sys
tcl = open(sys.argv[-1]).read()
out = re.search(r"ext2spice -o \{([^}]*)\}", tcl).group(1)
open(out, "w").write(".subckt sky130_fd_sc_hd__a21oi_1 A1 A2 B1 VGND VNB VPB VPWR Y\nX0 a b c d sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n")
print(re.search(r'puts "([^"]*)"', tcl).group(1))
'''
    b = tmp_path / "bin"
    fake_tool(b, "magic", script)
    rc, out = gate("extract", args(inputs, "lvs"), repo, env=path_with(b))
    assert failed(rc, out, "magic.spice: last subcircuit has no .ends"), out
    assert "no .ends" in out
