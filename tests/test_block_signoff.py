"""Sign-off of the routed block's merged GDS (block/signoff_block.py): Magic full DRC, the KLayout deck and LVS
against the SOURCE netlist. The gate runs all three checks every time and prints one line per check, so each
damaged case below also shows that the other checks pass.

Needs build/block/llsc_blk.gds from `python -m block.run` (make block); a missing input fails. The flow is not
run here. Damage is done test-side, on copies: a latch (3-state driver) deleted from a copy of the GDS, a
truncated source netlist, a source without one driver, a met1 sliver, a garbled or missing GDS. Near the
limit, for both DRC decks: two met1 bars added in a free area of a copy of the GDS one 5 nm step closer than
m1.2 (both decks fail on it) and exactly at m1.2 (the gate passes).
About 15 s per sign-off run, about 2 minutes in all.
"""
import re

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


# two met1 bars 0.30 x 0.50 um (above met1.1 width and met1.6 area, below the wide-metal width of met1.3b) side
# by side in the die's lower left corner, outside the core; no shape of the block but the die's boundary
# (prBoundary 235/4, over the whole die) lies within PAIR_CLEAR_UM of them
PAIR_XY_UM = (3.0, 3.0)
PAIR_W_UM, PAIR_H_UM = 0.30, 0.50
PAIR_CLEAR_UM = 1.0


def _met1_pair(tmp_path, gap_um, name):
    """A copy of the merged GDS with the met1 pair added gap_um apart (in x) in its top cell."""
    import klayout.db as kdb
    from damage_helpers import rules
    R = rules()
    assert PAIR_W_UM >= R.M1_W and PAIR_W_UM * PAIR_H_UM >= R.M1_AREA and PAIR_H_UM < 3.0
    ly = kdb.Layout()
    ly.read(str(GDS))
    top = ly.cell(TOP)
    u = round(1 / ly.dbu)
    x, y = (round(v * u) for v in PAIR_XY_UM)
    w, h, g = round(PAIR_W_UM * u), round(PAIR_H_UM * u), round(gap_um * u)
    assert abs(g / u - gap_um) < 1e-9 and g % round(R.GRID * u) == 0, "the gap is off the 5 nm grid"
    boxes = [kdb.Box(x, y, x + w, y + h), kdb.Box(x + w + g, y, x + 2 * w + g, y + h)]
    # the free area: no shape of any layer of the block near the pair, so the pair touches nothing else
    area = kdb.Box(x, y, x + 2 * w + g, y + h).enlarged(round(PAIR_CLEAR_UM * u), round(PAIR_CLEAR_UM * u))
    near = [ly.get_info(li) for li in ly.layer_indexes() if ly.get_info(li).layer != 235
            and not (kdb.Region(top.begin_shapes_rec(li)) & kdb.Region(area)).is_empty()]
    assert not near, f"the area of the met1 pair is not free: shapes of {near} in it"
    m1 = ly.layer(68, 20)
    for b in boxes:
        top.shapes(m1).insert(b)
    out = tmp_path / f"{name}.gds"
    ly.write(str(out))
    # the gap as written, read back
    back = kdb.Layout()
    back.read(str(out))
    reg = kdb.Region(back.cell(TOP).begin_shapes_rec(back.layer(68, 20))) & kdb.Region(area)
    gaps = [e.distance() / u for e in reg.space_check(round(0.5 * u)).each()]
    assert gaps == [pytest.approx(gap_um, abs=1e-9)], gaps
    return out


def _check_text(out, chk):
    return next((l for l in out.splitlines() if l.startswith(f"  {chk}: ")), "")


def test_drc_fails_on_met1_spacing_just_under_the_rule(tmp_path):
    """Two met1 bars m1.2 - 5 nm apart (0.135 um; tech/rules.py M1_S 0.14 um, grid 5 nm) in a free area of a
    copy of the merged GDS: Magic (met1.2) and the KLayout deck (m1.2) each fail on that rule; LVS passes."""
    _need_gds()
    from damage_helpers import rules
    R = rules()
    gap = round(R.M1_S - R.GRID, 3)
    rc, out = _signoff(tmp_path, _met1_pair(tmp_path, gap, "m1_gap_under"))
    checks = _check_lines(out)
    fault = f"block layout: met1 gap {gap} um (m1.2 - 5 nm)"
    # each deck fails on that rule and on nothing else (one rule listed with its count)
    mg, kl = _check_text(out, "magic_drc"), _check_text(out, "klayout_drc")
    _caught(fault, f"{GATE} magic_drc", rc != 0 and checks.get("magic_drc") == "FAIL"
            and re.search(r"error boxes: [^;]*\(met1\.2\) x\d+ \(", mg + " (") is not None
            and len(re.findall(r" x\d+\b", mg)) == 1, out)
    _caught(fault, f"{GATE} klayout_drc", rc != 0 and checks.get("klayout_drc") == "FAIL"
            and re.search(r"items: m1\.2 x\d+ in cells", kl) is not None and len(re.findall(r" x\d+\b", kl)) == 1,
            out)
    assert checks.get("lvs") == "pass", out


def test_drc_passes_met1_spacing_at_the_rule(tmp_path):
    """The same two met1 bars exactly m1.2 apart (0.14 um): the gate passes, each check on its own."""
    _need_gds()
    from damage_helpers import rules
    R = rules()
    rc, out = _signoff(tmp_path, _met1_pair(tmp_path, float(R.M1_S), "m1_gap_at_rule"))
    assert rc == 0 and "PASS block_signoff" in out, out
    assert _check_lines(out) == {"magic_drc": "pass", "klayout_drc": "pass", "lvs": "pass"}, out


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
