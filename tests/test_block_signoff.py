"""Sign-off of the routed block's merged GDS (block/signoff_block.py): Magic full DRC, the KLayout deck and LVS
against the SOURCE netlist.

Needs build/block/llsc_blk.gds from `python -m block.run` (make block); a missing input fails.
Damage is done test-side, on copies: a latch driver deleted from a copy of the GDS, a truncated source netlist,
a source without one driver, a met1 sliver, a garbled or missing GDS. Run time about 2 minutes.
"""
import pytest

from conftest import PY, ROOT, run

GDS = ROOT / "build" / "block" / "llsc_blk.gds"
SRC = ROOT / "block" / "src" / "llsc_blk.v"
TOP = "llsc_blk"


def _need_gds():
    if not GDS.is_file():
        pytest.fail(f"{GDS} missing: run make block (python -m block.run) first")


def _signoff(tmp_path, gds, *extra):
    return run([PY, "-m", "block.signoff_block", "--gds", str(gds), "--out", str(tmp_path / "so"), *extra],
               timeout=1200)


def _latch_master():
    from block.library import role_cells
    return role_cells()["latch"]


def test_signoff_passes_on_product(tmp_path):
    _need_gds()
    rc, out = _signoff(tmp_path, GDS)
    assert rc == 0 and "PASS block_signoff" in out, out
    assert "magic_drc, klayout_drc, lvs" in out, out


def test_lvs_fails_when_a_3state_driver_is_missing_from_layout(tmp_path):
    """One instance of the latch (3-state driver) master deleted from a copy of the merged GDS."""
    _need_gds()
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(GDS))
    top = ly.cell(TOP)
    master = ly.cell(_latch_master())
    assert master is not None
    insts = [i for i in top.each_inst() if i.cell_index == master.cell_index()]
    assert len(insts) >= 2
    insts[-1].delete()
    bad = tmp_path / "missing_driver.gds"
    ly.write(str(bad))
    rc, out = _signoff(tmp_path, bad, "--checks", "lvs")
    assert rc != 0 and "FAIL block_signoff" in out and "LVS:" in out, out
    assert "device" in out.lower() or "match" in out.lower(), out


def test_lvs_fails_on_truncated_source(tmp_path):
    _need_gds()
    lines = SRC.read_text().splitlines(keepends=True)
    src = tmp_path / "truncated.v"
    src.write_text("".join(lines[: len(lines) // 2]))
    rc, out = _signoff(tmp_path, GDS, "--checks", "lvs", "--source", str(src))
    assert rc != 0 and "FAIL block_signoff" in out and "endmodule" in out, out


def test_lvs_fails_when_source_lacks_a_driver(tmp_path):
    _need_gds()
    text = SRC.read_text()
    lines = [l for l in text.splitlines(keepends=True) if " lat_w3_b1 " not in l]
    assert len(lines) == len(text.splitlines()) - 1
    src = tmp_path / "one_less.v"
    src.write_text("".join(lines))
    rc, out = _signoff(tmp_path, GDS, "--checks", "lvs", "--source", str(src))
    assert rc != 0 and "FAIL block_signoff" in out and "LVS:" in out, out


def _sliver(tmp_path):
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(GDS))
    top = ly.cell(TOP)
    # a met1 (68/20) bar 0.10 um wide (rule met1.1: 0.14) in the die's lower left corner, away from everything
    top.shapes(ly.layer(68, 20)).insert(kdb.Box(1000, 1000, 1100, 3000))
    bad = tmp_path / "sliver.gds"
    ly.write(str(bad))
    return bad


def test_magic_drc_fails_on_met1_sliver(tmp_path):
    _need_gds()
    rc, out = _signoff(tmp_path, _sliver(tmp_path), "--checks", "magic_drc")
    assert rc != 0 and "Magic DRC" in out and "met1.1" in out, out


def test_klayout_drc_fails_on_met1_sliver(tmp_path):
    _need_gds()
    rc, out = _signoff(tmp_path, _sliver(tmp_path), "--checks", "klayout_drc")
    assert rc != 0 and "KLayout deck" in out and "m1.1" in out, out


def test_missing_gds_fails(tmp_path):
    rc, out = _signoff(tmp_path, tmp_path / "nothing.gds")
    assert rc != 0 and "missing" in out, out


def test_garbled_gds_fails(tmp_path):
    _need_gds()
    bad = tmp_path / "garbled.gds"
    data = GDS.read_bytes()
    bad.write_bytes(data[: len(data) // 3])
    rc, out = _signoff(tmp_path, bad, "--checks", "lvs")
    assert rc != 0 and "FAIL block_signoff" in out, out
