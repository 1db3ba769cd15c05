"""Sign-off of the routed block's merged GDS (block/signoff_block.py): Magic full DRC, the KLayout deck and LVS
against the SOURCE netlist. The gate runs all three checks every time and prints one line per check, so each
damaged case below also shows that the other checks pass.

Needs build/block/llsc_blk.gds from `python -m block.run` (make block); a missing input fails. The flow is not
run here. Damage is done test-side, on copies: a latch (3-state driver) deleted from a copy of the GDS, a
truncated source netlist, a source without one driver, a met1 sliver, a garbled or missing GDS.
About 15 s per sign-off run, about 1.5 minutes in all.
"""
import pytest

from conftest import PY, ROOT, record_damage, run
from damage_helpers import gate_verdict

GDS = ROOT / "build" / "block" / "llsc_blk.gds"
SRC = ROOT / "block" / "src" / "llsc_blk.v"
TOP = "llsc_blk"
GATE = "block.signoff_block"


def _need_gds():
    if not GDS.is_file():
        pytest.fail(f"{GDS} missing: run make block (python -m block.run) first")


def _signoff(tmp_path, gds, *extra):
    return run([PY, "-m", "block.signoff_block", "--gds", str(gds), "--out", str(tmp_path / "so"), *extra],
               timeout=1200)


def _check_lines(out):
    """{check: 'pass' or 'FAIL'} from the gate's per-check lines."""
    res = {}
    for l in out.splitlines():
        for chk in ("magic_drc", "klayout_drc", "lvs"):
            if l.startswith(f"  {chk}: "):
                res[chk] = l.split(": ", 2)[1]
    return res


def _caught(fault, gate, caught, out):
    verdict = [l for l in out.splitlines() if l.startswith(("PASS", "FAIL"))]
    record_damage(fault, gate, caught, gate_verdict("\n".join(verdict[-1:])))
    assert caught, out


def test_signoff_passes_on_product(tmp_path):
    _need_gds()
    rc, out = _signoff(tmp_path, GDS)
    assert rc == 0 and "PASS block_signoff" in out, out
    assert _check_lines(out) == {"magic_drc": "pass", "klayout_drc": "pass", "lvs": "pass"}, out


def test_lvs_fails_when_a_3state_driver_is_missing_from_layout(tmp_path):
    """One instance of the latch (3-state driver) master deleted from a copy of the merged GDS: LVS fails.
    (The DRC checks fail as well, on the li1 pin stubs of the routing that the deleted cell leaves too small.)"""
    _need_gds()
    import klayout.db as kdb
    from block.library import ROLES
    ly = kdb.Layout()
    ly.read(str(GDS))
    top = ly.cell(TOP)
    master = ly.cell(ROLES["latch"])
    assert master is not None
    insts = [i for i in top.each_inst() if i.cell_index == master.cell_index()]
    assert len(insts) >= 2
    insts[-1].delete()
    bad = tmp_path / "missing_driver.gds"
    ly.write(str(bad))
    rc, out = _signoff(tmp_path, bad)
    _caught("block layout: one 3-state driver deleted", f"{GATE} lvs",
            rc != 0 and _check_lines(out).get("lvs") == "FAIL" and "LVS:" in out, out)


def test_lvs_fails_on_truncated_source(tmp_path):
    _need_gds()
    lines = SRC.read_text().splitlines(keepends=True)
    src = tmp_path / "truncated.v"
    src.write_text("".join(lines[: len(lines) // 2]))
    rc, out = _signoff(tmp_path, GDS, "--source", str(src))
    _caught("block source netlist truncated", f"{GATE} lvs",
            rc != 0 and _check_lines(out).get("lvs") == "FAIL" and "endmodule" in out, out)


def test_lvs_fails_when_source_lacks_a_driver(tmp_path):
    _need_gds()
    text = SRC.read_text()
    lines = [l for l in text.splitlines(keepends=True) if " lat_w3_b1 " not in l]
    assert len(lines) == len(text.splitlines()) - 1
    src = tmp_path / "one_less.v"
    src.write_text("".join(lines))
    rc, out = _signoff(tmp_path, GDS, "--source", str(src))
    _caught("block source netlist without one driver", f"{GATE} lvs",
            rc != 0 and _check_lines(out).get("lvs") == "FAIL" and "LVS:" in out, out)


def test_drc_fails_on_met1_sliver(tmp_path):
    """A met1 (68/20) bar 0.10 um wide (rule met1.1: 0.14 um) in the die's lower left corner, away from
    everything: Magic (met1.1) and the KLayout deck (m1.1) each fail; LVS passes."""
    _need_gds()
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(GDS))
    ly.cell(TOP).shapes(ly.layer(68, 20)).insert(kdb.Box(1000, 1000, 1100, 3000))
    bad = tmp_path / "sliver.gds"
    ly.write(str(bad))
    rc, out = _signoff(tmp_path, bad)
    checks = _check_lines(out)
    _caught("block layout: met1 sliver 0.10 um wide", f"{GATE} magic_drc",
            rc != 0 and checks.get("magic_drc") == "FAIL" and "met1.1" in out, out)
    _caught("block layout: met1 sliver 0.10 um wide", f"{GATE} klayout_drc",
            rc != 0 and checks.get("klayout_drc") == "FAIL" and "m1.1" in out, out)
    assert checks.get("lvs") == "pass", out


def test_missing_gds_fails(tmp_path):
    rc, out = _signoff(tmp_path, tmp_path / "nothing.gds")
    _caught("block merged GDS missing", GATE,
            rc != 0 and f"FAIL block_signoff: merged GDS {tmp_path / 'nothing.gds'} missing" in out, out)


def test_garbled_gds_fails(tmp_path):
    _need_gds()
    bad = tmp_path / "garbled.gds"
    data = GDS.read_bytes()
    bad.write_bytes(data[: len(data) // 3])
    rc, out = _signoff(tmp_path, bad)
    checks = _check_lines(out)
    # each check fails on the cut file: Magic DRC says so in its line; KLayout's and the LVS extraction's logs
    # (named in their lines) hold the read error of garbled.gds
    so = tmp_path / "so"
    klog = (so / "klayout_drc" / "block.log").read_text() if (so / "klayout_drc" / "block.log").is_file() else ""
    xlog = (so / "lvs" / "extract.log").read_text() if (so / "lvs" / "extract.log").is_file() else ""
    named = ("magic_drc: FAIL: Magic could not read all of garbled.gds" in out
             and "Unexpected end-of-file" in klog and "garbled.gds" in klog
             and "Error while reading cell" in xlog and "Unexpected EOF" in xlog)
    _caught("block merged GDS truncated to a third", GATE,
            rc != 0 and "FAIL block_signoff" in out and set(checks.values()) == {"FAIL"} and named, out)
