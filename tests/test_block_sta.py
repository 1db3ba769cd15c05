"""Block STA (block/sta.py): OpenSTA on the routed block at each spec liberty corner.

Needs build/block from `python -m block.run` (make block); a missing input fails. The product run takes about
1 s; the copies about 2 s each.
"""
import pytest

from conftest import PY, ROOT, make_copy, run

NEEDED = ("block/platform", "block/results/llsc/llsc_blk/base/6_final.odb",
          "block/results/llsc/llsc_blk/base/6_final.v")


def _copy(tmp_path):
    for rel in NEEDED:
        if not (ROOT / "build" / rel).exists():
            pytest.fail(f"build/{rel} missing: run make block (python -m block.run) first")
    return make_copy(tmp_path / "repo", with_build=NEEDED)


def test_sta_passes_on_product(tmp_path):
    d = _copy(tmp_path)
    rc, out = run([PY, "-m", "block.sta"], cwd=d, timeout=600)
    assert rc == 0 and "PASS block_sta" in out, out
    for c in ("tt", "ss", "ffhot"):
        assert f"{c} (rc nom): read delay" in out, out


def test_sta_fails_on_garbled_liberty_of_one_corner(tmp_path):
    d = _copy(tmp_path)
    lib = d / "build/block/platform/lib/ss.lib"
    text = lib.read_text()
    lib.write_text(text[: len(text) // 2])
    rc, out = run([PY, "-m", "block.sta"], cwd=d, timeout=600)
    assert rc != 0 and "FAIL block_sta: corner ss" in out, out


def test_sta_fails_on_missing_routed_db(tmp_path):
    d = _copy(tmp_path)
    (d / "build/block/results/llsc/llsc_blk/base/6_final.odb").unlink()
    rc, out = run([PY, "-m", "block.sta"], cwd=d, timeout=600)
    assert rc != 0 and "6_final.odb missing" in out, out


def test_sta_fails_on_missing_liberty(tmp_path):
    d = _copy(tmp_path)
    (d / "build/block/platform/lib/ffhot.lib").unlink()
    rc, out = run([PY, "-m", "block.sta"], cwd=d, timeout=600)
    assert rc != 0 and "ffhot" in out, out


def test_worst_read_both_orders():
    from block.sta import worst_read
    a, b = ("p1", 0.400), ("p2", 0.401)
    assert worst_read([a, b]) == b
    assert worst_read([b, a]) == b


def test_slack_limit_both_sides():
    from block.sta import Fail, check_slack
    check_slack("tt", 0.0, 0.0)
    with pytest.raises(Fail):
        check_slack("tt", -1e-6, 1.0)
    with pytest.raises(Fail):
        check_slack("tt", 1.0, -1e-6)


def _log(reading="", ann="Found 1 unannotated drivers.\n clk\nFound 0 partially unannotated drivers.\n",
         wns=("15.5", "4.1"), reads=None):
    from block import sta
    from block.library import load_spec
    spec = load_spec()
    if reads is None:
        reads = [f"LLSC_READ {f} {t} {o} 2.4 15.6" for f, t, o in sta.read_paths(spec)]
    return (reading + f"{sta.READ_END}\n" + ann + f"{sta.CHECK_BEGIN}\n"
                  "Warning: There are 8 unclocked register/latch pins.\n" + f"{sta.CHECK_END}\n"
                  f"LLSC_WNS_SETUP {wns[0]}\nLLSC_WNS_HOLD {wns[1]}\n" + "\n".join(reads) + f"\n{sta.END}\n"), spec


def test_parse_sta_log_cases():
    from block.sta import Fail, parse_sta_log
    text, spec = _log()
    r = parse_sta_log(text, spec)
    assert len(r["reads"]) == spec["block"]["words"] * spec["block"]["bits"]
    assert r["check_setup"] == {"unclocked register/latch pins": 8}
    with pytest.raises(Fail, match="while reading"):
        parse_sta_log(*_log(reading="Warning: ss.lib line 12, unknown attribute.\n"))
    with pytest.raises(Fail, match="unannotated"):
        parse_sta_log(*_log(ann="Found 1 unannotated drivers.\n bl0\nFound 0 partially unannotated drivers.\n"))
    with pytest.raises(Fail, match="partly"):
        parse_sta_log(*_log(ann="Found 1 unannotated drivers.\n clk\nFound 2 partially unannotated drivers.\n"))
    with pytest.raises(Fail, match="read path results"):
        text, spec = _log()
        parse_sta_log("\n".join(l for l in text.splitlines() if "lat_w3_b1" not in l), spec)
    with pytest.raises(Fail, match="not a number"):
        parse_sta_log(*_log(wns=("INF?", "1")))
    text, spec = _log()
    with pytest.raises(Fail, match="stopped"):
        parse_sta_log(text.split("LLSC_WNS_SETUP")[0], spec)
