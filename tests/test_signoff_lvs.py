"""Netgen LVS gate (signoff/lvs.py) with its port-order check, on kit cells as development stand-ins.

Every test here runs on a kit cell, with all inputs written under pytest's tmp folder: sky130_fd_sc_hd__a21oi_1
(GDS from the kit's sky130_fd_sc_hd library, its CDL converted from the kit's CDL into X cards, a copy of the
spec with its pin list), and for the cells without devices sky130_fd_sc_hs__fill_1 (GDS from the sky130hs
platform). The damaged CDLs here are edits of the tmp stand-in CDL, not patches.
Which of these damages also run on our own latch, as patches applied to repository copies:
  - W or L of one device 1.1% past the tolerance (both directions) and two ports swapped in the .SUBCKT line:
    tests/cases/lvs_dlxz_1_*.patch, applied by tests/test_damage_lvs_alone.py; W +0.5% and L -0.5% (must
    pass): tests/test_signoff_lvs_llsc.py;
  - an open net: in the layout rather than the CDL (the only contact of D removed, the feedback route cut),
    tests/test_damage_lvs.py.
The other cases (a device removed from the CDL, an inner net cut in the CDL, a port the layout does not have,
a missing or truncated CDL, a missing GDS, an empty netgen report, unparsable reports, the rails of a
device-less cell shorted, devices in the layout and none in the CDL, the setup's tolerance not the spec's)
run on the stand-ins only.
Run time: about 20 s (one LVS run, extraction included, takes about 1 s).
"""
import pytest

from conftest import make_copy
from signoff_helpers import (HD_CELL, HD_PINS, cell_args, failed, fake_tool, gate, hd_gds, hd_inputs, passed,
                             path_with, scale_device_param, spec_with_cell)
from signoff.lvs import parse_netgen_json, parse_netgen_text
from signoff.common import GateError

CELL = HD_CELL                          # development stand-in (kit cell)
PINS = HD_PINS
DEVICE = "XMNA0"                        # nfet w=0.65 l=0.15 in the stand-in CDL
LIB = [hd_gds()]


@pytest.fixture(scope="module")
def repo(tmp_path_factory):
    return make_copy(tmp_path_factory.mktemp("lvs") / "repo")


@pytest.fixture(scope="module")
def inputs(tmp_path_factory):
    return hd_inputs(tmp_path_factory.mktemp("lvs_inputs"))


def lvs(repo, inputs, cdl=None, spec=None, lib=True, gds_dir=None, env=None):
    a = cell_args(CELL, cdl or inputs["cdl"], spec or inputs["spec"], LIB if lib else (), gds_dir)
    return gate("lvs", a, repo, env=env)


def report_text(repo):
    return (repo / "build" / "signoff" / "lvs" / CELL / "lvs_report.txt").read_text()


def damaged(inputs, tmp_path, param, factor):
    p = tmp_path / f"{param}_{factor}.cdl"
    p.write_text(scale_device_param(inputs["cdl"].read_text(), DEVICE, param, factor))
    return p


def test_pass(repo, inputs):
    rc, out = lvs(repo, inputs)
    assert passed(rc, out), out
    assert "Circuits match uniquely" in out


@pytest.mark.parametrize("param,factor", [("w", 1.011), ("w", 0.989), ("l", 1.011), ("l", 0.989)])
def test_fail_wl_just_past_tolerance(repo, inputs, tmp_path, param, factor):
    """One device's W or L changed by 1.1% (netgen setup tolerance 1%, spec tolerances.lvs_wl): netgen
    still says the circuits match but reports the property error; the gate fails."""
    rc, out = lvs(repo, inputs, cdl=damaged(inputs, tmp_path, param, factor))
    assert failed(rc, out, "netgen: property errors were found", f'"{param}", '), out
    assert "property errors" in out and "mismatched properties" in out


@pytest.mark.parametrize("param,factor", [("w", 1.005), ("w", 0.995), ("l", 1.005), ("l", 0.995)])
def test_pass_wl_within_tolerance(repo, inputs, tmp_path, param, factor):
    rc, out = lvs(repo, inputs, cdl=damaged(inputs, tmp_path, param, factor))
    assert passed(rc, out), out


def test_fail_ports_swapped_in_cdl(repo, inputs, tmp_path):
    """A1 and B1 exchanged in the CDL's .subckt line: netgen alone matches (by name); the port-order check
    fails the gate."""
    t = inputs["cdl"].read_text()
    p = tmp_path / "swap.cdl"
    p.write_text(t.replace(f".SUBCKT {CELL} A1 A2 B1 ", f".SUBCKT {CELL} B1 A2 A1 ", 1))
    assert p.read_text() != t
    rc, out = lvs(repo, inputs, cdl=p)
    assert failed(rc, out, "CDL .subckt pins B1 A2 A1 ", "are not the spec's pin list"), out
    assert "not the spec's pin list" in out
    assert "Final result: Circuits match uniquely." in report_text(repo)   # netgen itself did not notice


def test_fail_extracted_port_set_not_spec(repo, inputs, tmp_path):
    """Spec and CDL both carry a pin the layout does not have: the extracted port set differs."""
    spec = spec_with_cell(tmp_path / "spec.yaml", CELL, PINS + ["EXTRA"])
    t = inputs["cdl"].read_text()
    p = tmp_path / "extra.cdl"
    p.write_text(t.replace(f".SUBCKT {CELL} A1 A2 B1 VGND VNB VPB VPWR Y",
                           f".SUBCKT {CELL} A1 A2 B1 VGND VNB VPB VPWR Y EXTRA", 1))
    rc, out = lvs(repo, inputs, cdl=p, spec=spec)
    assert failed(rc, out, "are not the spec's pin set (missing ['EXTRA']"), out
    assert "extracted ports" in out


def test_fail_device_removed(repo, inputs, tmp_path):
    t = inputs["cdl"].read_text().splitlines()
    p = tmp_path / "less.cdl"
    p.write_text("\n".join(l for l in t if not l.startswith(DEVICE + " ")) + "\n")
    rc, out = lvs(repo, inputs, cdl=p)
    assert failed(rc, out, "device classes/counts differ"), out


def test_fail_net_cut(repo, inputs, tmp_path):
    """The gate of one device moved to a new node in the CDL (a cut inner connection): no match."""
    t = inputs["cdl"].read_text()
    p = tmp_path / "cut.cdl"
    p.write_text(t.replace(f"{DEVICE} Y A1 ", f"{DEVICE} Y cutnode ", 1))
    assert p.read_text() != t
    rc, out = lvs(repo, inputs, cdl=p)
    assert failed(rc, out, "netlists do not match", "net counts differ"), out


def test_fail_missing_cdl(repo, inputs, tmp_path):
    rc, out = lvs(repo, inputs, cdl=tmp_path / "none.cdl")
    assert failed(rc, out, "netlist missing", "none.cdl"), out


def test_fail_truncated_cdl(repo, inputs, tmp_path):
    t = inputs["cdl"].read_text()
    p = tmp_path / "trunc.cdl"
    p.write_text(t[: len(t) // 2])
    rc, out = lvs(repo, inputs, cdl=p)
    assert failed(rc, out, "trunc.cdl: last subcircuit has no .ends"), out


def test_fail_missing_gds(repo, inputs, tmp_path):
    rc, out = lvs(repo, inputs, lib=False, gds_dir=tmp_path)
    assert failed(rc, out, "no GDS found", f"{CELL}.gds missing"), out


def test_fail_netgen_empty_report(repo, inputs, tmp_path):
    """A netgen that runs its script to the end marker but writes an empty report fails the gate."""
    script = r'''
import re, sys
tcl = open(sys.argv[-1]).read()
m = re.search(r"\} \{([^}]*lvs_report\.txt)\} -json", tcl)
open(m.group(1), "w").close()
print(re.search(r'puts "([^"]*)"', tcl).group(1))
'''
    b = tmp_path / "bin"
    fake_tool(b, "netgen", script)
    rc, out = lvs(repo, inputs, env=path_with(b))
    assert failed(rc, out, "lvs_report.txt is empty"), out
    assert "empty" in out


def test_parsers_reject_empty_and_partial(tmp_path):
    empty = tmp_path / "r.txt"
    empty.write_text("")
    with pytest.raises(GateError):
        parse_netgen_text(empty)
    part = tmp_path / "p.txt"
    part.write_text("Circuit 1 contains 6 devices, Circuit 2 contains 6 devices.\n")
    with pytest.raises(GateError):
        parse_netgen_text(part)
    js = tmp_path / "r.json"
    js.write_text("[")
    with pytest.raises(GateError):
        parse_netgen_json(js, CELL)


# ---- cells without devices (tap, fill): netgen leaves them unchecked, the gate compares ports and devices ----
FILL = "sky130_fd_sc_hs__fill_1"        # development stand-in (sky130hs kit cell); ours: llsc__fill_1
FILL_PINS = ["VGND", "VNB", "VPB", "VPWR"]


def fill_inputs(tmp_path):
    from signoff_helpers import hs_lib
    cdl = tmp_path / f"{FILL}.cdl"
    cdl.write_text(f".SUBCKT {FILL} {' '.join(FILL_PINS)}\n.ENDS\n")
    return cdl, spec_with_cell(tmp_path / "spec.yaml", FILL, FILL_PINS), hs_lib()


def test_pass_device_less_cell(repo, tmp_path):
    cdl, spec, lib = fill_inputs(tmp_path)
    rc, out = gate("lvs", ["--cell", FILL, "--cdl", str(cdl), "--spec", str(spec), "--lib-gds", str(lib)], repo)
    assert passed(rc, out), out
    assert "netgen not run" in out


def test_fail_device_less_cell_rails_shorted(repo, tmp_path):
    """A met1 strip joining the VGND and VPWR rails: Magic merges the two ports, the port-set check fails."""
    import klayout.db as db
    from signoff_helpers import copy_kit_cell
    cdl, spec, lib = fill_inputs(tmp_path)
    g = copy_kit_cell(lib, FILL, tmp_path / "gds" / f"{FILL}.gds")
    ly = db.Layout()
    ly.read(str(g))
    ly.cell(FILL).shapes(ly.layer(68, 20)).insert(db.DBox(0.17, 0.0, 0.31, 3.33))
    ly.write(str(g))
    rc, out = gate("lvs", ["--cell", FILL, "--cdl", str(cdl), "--spec", str(spec), "--gds-dir", str(tmp_path / "gds")],
                   repo)
    assert failed(rc, out, "are not the spec's pin set (missing ['VGND']"), out
    assert "extracted ports" in out


def test_fail_devices_in_layout_none_in_cdl(repo, inputs, tmp_path):
    p = tmp_path / "empty_subckt.cdl"
    p.write_text(f".SUBCKT {CELL} {' '.join(PINS)}\n.ENDS\n")
    rc, out = lvs(repo, inputs, cdl=p)
    assert failed(rc, out, "the CDL has no devices, the layout has 6"), out
    assert "the CDL has no devices, the layout has 6" in out


def test_fail_setup_tolerance_not_spec(repo, inputs, tmp_path):
    """Spec tolerance changed to 2%: the setup's 1% no longer is the spec's limit, the gate fails."""
    import yaml
    spec = yaml.safe_load(inputs["spec"].read_text())
    spec["tolerances"]["lvs_wl"]["rel"] = 0.02
    p = tmp_path / "spec.yaml"
    p.write_text(yaml.safe_dump(spec, sort_keys=False))
    rc, out = lvs(repo, inputs, spec=p)
    assert failed(rc, out, "netgen setup tolerance for", "the spec's tolerances.lvs_wl.rel is 0.02"), out
    assert "tolerances.lvs_wl.rel" in out
