"""Block STA (block/sta.py): OpenSTA on the routed block with the llsc merged Liberty at each spec liberty corner,
the read delay through a bit-line per corner, and its check against the latch's and the buffer's Liberty tables.

Needs build/block (routed results, platform, sta/) from `python -m block.run; python -m block.sta` and the
merged Liberty build/lib/ (make block); a missing input fails. The flow is not run here: the gate runs in
copies holding those results (about 1 s each). The checks of single read paths use the product's own STA
report (build/block/sta/tt.log) with one figure changed.
"""
import copy
import re

import pytest

from conftest import PY, ROOT, make_copy, record_damage, run
from damage_helpers import gate_verdict

NEEDED = ("lib", "block/platform", "block/results/llsc/llsc_blk/base/6_final.odb",
          "block/results/llsc/llsc_blk/base/6_final.v")
STA_LOG = ROOT / "build/block/sta/tt.log"
CORNERS = ("tt", "ss", "ffhot")
GATE = "block.sta"


def _copy(tmp_path):
    for rel in NEEDED:
        if not (ROOT / "build" / rel).exists():
            pytest.fail(f"build/{rel} missing: run make block (python -m block.run) first")
    return make_copy(tmp_path / "repo", with_build=NEEDED)


def _sta(d):
    return run([PY, "-m", "block.sta"], cwd=d, timeout=600)


def _caught(fault, caught, out):
    record_damage(fault, GATE, caught, gate_verdict(out))
    assert caught, out


def test_sta_passes_on_product(tmp_path):
    d = _copy(tmp_path)
    rc, out = _sta(d)
    assert rc == 0 and out.startswith("PASS block_sta"), out
    for c in CORNERS:
        path = r"te\[\d\]->lat_w\d_b\d/Z->bl\d->rbuf_b\d->q\[\d\]"
        assert re.search(rf"\b{c} \(rc nom\): read delay \d+\.\d ps \({path}", out), out
    # every corner read its own merged Liberty
    for c in CORNERS:
        tcl = (d / f"build/block/sta/{c}.tcl").read_text()
        assert re.findall(r"^read_liberty (\S+)$", tcl, re.M) == [str(d / f"build/lib/llsc__{c}.lib")]


def test_product_summary_has_every_corner():
    """build/block/sta/sta_summary.json of the product's run (make block): every corner, every read path."""
    import json
    from block.library import load_spec
    f = ROOT / "build/block/sta/sta_summary.json"
    if not f.is_file():
        pytest.fail(f"{f} missing: run make block first")
    b = load_spec()["block"]
    corners = json.loads(f.read_text())["corners"]
    assert sorted(corners) == sorted(CORNERS)
    for c, v in corners.items():
        assert len(v["reads"]) == 2 * b["words"] * b["bits"]
        assert v["read_delay_worst_ns"] == max(r["read_delay_ns"] for r in v["reads"])
        assert all(r["read_delay_ns"] >= r["te_z_table_ns"] + r["buf_table_ns"] for r in v["reads"])


# ------------------------------------------------------------------ damaged copies
def test_sta_fails_on_garbled_liberty_of_one_corner(tmp_path):
    d = _copy(tmp_path)
    lib = d / "build/lib/llsc__ss.lib"
    text = lib.read_text()
    lib.write_text(text[: len(text) // 2])
    rc, out = _sta(d)
    _caught("block STA: merged Liberty ss truncated", rc != 0 and "FAIL block_sta: corner ss" in out, out)


def test_sta_fails_on_missing_liberty(tmp_path):
    d = _copy(tmp_path)
    (d / "build/lib/llsc__ffhot.lib").unlink()
    rc, out = _sta(d)
    _caught("block STA: merged Liberty ffhot missing",
            rc != 0 and "merged Liberty of corner ffhot missing" in out, out)


def test_sta_fails_on_missing_routed_db(tmp_path):
    d = _copy(tmp_path)
    (d / "build/block/results/llsc/llsc_blk/base/6_final.odb").unlink()
    rc, out = _sta(d)
    _caught("block STA: routed 6_final.odb missing", rc != 0 and "6_final.odb missing" in out, out)


def test_sta_fails_without_the_enable_arc(tmp_path):
    """The latch's three_state_enable arc deleted from the ss merged Liberty (tt and ffhot keep it): no read
    path at ss, FAIL naming corner ss."""
    from views import liberty as LB
    d = _copy(tmp_path)
    f = d / "build/lib/llsc__ss.lib"
    lib = LB.read(f)
    z = lib.group("cell", "llsc__dlxz_1").group("pin", "Z")
    arcs = [g for g in z.groups("timing") if g.get("timing_type") == "three_state_enable"]
    assert len(arcs) == 1
    z.items.remove(arcs[0])
    LB.write(f, lib)
    rc, out = _sta(d)
    _caught("block STA: latch TE->Z enable arc deleted at ss",
            rc != 0 and "FAIL block_sta: corner ss" in out and "no path found" in out, out)


def test_sta_fails_on_sdc_derate_off_the_spec(tmp_path):
    """The block SDC's late derate 1.05 -> 1.10 in a copy: STA's arc delays are no longer the spec's late
    derate times the Liberty table (check b of block/sta.py)."""
    d = _copy(tmp_path)
    sdc = d / "block/constraint.sdc"
    text, n = re.subn(r"^set_timing_derate -late 1\.05$", "set_timing_derate -late 1.1", sdc.read_text(), flags=re.M)
    assert n == 1
    sdc.write_text(text)
    rc, out = _sta(d)
    _caught("block STA: SDC late derate 1.05 -> 1.10", rc != 0 and "late derate x table" in out, out)


# ------------------------------------------------------------------ single read paths (product report)
def _product():
    """(spec, parsed log, Liberty tables, tolerance) of the product's tt corner."""
    from block import sta
    from block.library import ROLES, load_spec, paths
    if not STA_LOG.is_file():
        pytest.fail(f"{STA_LOG} missing: run make block first")
    spec = load_spec()
    text = STA_LOG.read_text()
    lib = paths(spec)["lib"]["tt"]
    tables = {"latch": sta.arc_tables(lib, ROLES["latch"], "Z", "TE", "three_state_enable"),
              "buf": sta.arc_tables(lib, ROLES["buf"], "X", "A", "combinational")}
    return spec, text, tables, spec["tolerances"]["liberty_regen"]


def _path(text, w=3, k=1, edge="rise"):
    from block import sta
    m = re.search(rf"^{sta.PATH_BEGIN} {w} {k} {edge}\n(.*?)^{sta.PATH_END}$", text, re.M | re.S)
    return sta.parse_path_report(m.group(1))


def _set_delay(rep, idx, value):
    """The report with point idx's delay set to value and the arrival (and later times) moved with it."""
    r = copy.deepcopy(rep)
    dd = value - r["points"][idx]["delay"]
    r["points"][idx]["delay"] = value
    for p in r["points"][idx:]:
        p["time"] += dd
    r["arrival"] += dd
    return r


def test_read_path_product_passes():
    from block import sta
    spec, text, tables, tol = _product()
    for edge in ("rise", "fall"):
        res = sta.check_read_path(spec, _path(text, edge=edge), 3, 1, edge, tables, tol)
        assert res["read_delay_ns"] >= res["te_z_table_ns"] + res["buf_table_ns"]


@pytest.mark.parametrize("idx,what", [(2, "TE->Z"), (4, "buffer A->X")], ids=["te_z", "buffer"])
@pytest.mark.parametrize("side", [+1, -1], ids=["above", "below"])
def test_arc_delay_just_past_table_fails(idx, what, side):
    """One arc's STA delay just past late derate x table (by the spec's liberty_regen tolerance) on either
    side fails naming that arc only; just inside passes."""
    from block import sta
    spec, text, tables, tol = _product()
    rep = _path(text)
    late = spec["block"]["derates"]["late"]
    pts = rep["points"]
    tab = (sta.table_value(tables["latch"]["rise"], pts[1]["slew"], pts[2]["cap"]) if idx == 2 else
           sta.table_value(tables["buf"]["rise"], pts[3]["slew"], pts[4]["cap"]))
    lim = max(tol["rel"] * late * tab, tol["abs_ns"])
    sta.check_read_path(spec, _set_delay(rep, idx, late * tab + side * 0.98 * lim), 3, 1, "rise", tables, tol)
    with pytest.raises(sta.Fail) as e:
        sta.check_read_path(spec, _set_delay(rep, idx, late * tab + side * 1.02 * lim), 3, 1, "rise",
                            tables, tol)
    assert f"STA {what} delay" in str(e.value)
    other = "buffer A->X" if idx == 2 else "TE->Z"
    assert f"STA {other} delay" not in str(e.value)


def test_min_delay_for_max_fails():
    """Arc delays with the early derate (what a min path would use) in a max read path: FAIL."""
    from block import sta
    spec, text, tables, tol = _product()
    rep = _path(text)
    r = copy.deepcopy(rep)
    f = spec["block"]["derates"]["early"] / spec["block"]["derates"]["late"]
    for i in (2, 4):
        r = _set_delay(r, i, r["points"][i]["delay"] * f)
    with pytest.raises(sta.Fail, match="late derate x table"):
        sta.check_read_path(spec, r, 3, 1, "rise", tables, tol)


def test_swapped_edge_fails():
    """A 1-read report taken as a 0-read (Z, A, X, q edges flipped): the fall tables do not fit: FAIL."""
    from block import sta
    spec, text, tables, tol = _product()
    r = copy.deepcopy(_path(text))
    for p in r["points"][2:]:
        p["edge"] = "v"
    with pytest.raises(sta.Fail, match="late derate x table"):
        sta.check_read_path(spec, r, 3, 1, "fall", tables, tol)
    with pytest.raises(sta.Fail, match="edges"):
        sta.check_read_path(spec, r, 3, 1, "rise", tables, tol)


def test_lower_bound_just_past_fails():
    """Check (a), D >= L + B, on its own: with a late derate of 1.0 (a spec copy) the arcs can sit just below
    their tables within check (b)'s tolerance; a read delay 2e-6 ns below L + B fails, 2e-6 ns above passes."""
    from block import sta
    spec, text, tables, tol = _product()
    spec = copy.deepcopy(spec)
    spec["block"]["derates"]["late"] = 1.0
    rep = _path(text)
    pts = rep["points"]
    lat = sta.table_value(tables["latch"]["rise"], pts[1]["slew"], pts[2]["cap"])
    buf = sta.table_value(tables["buf"]["rise"], pts[3]["slew"], pts[4]["cap"])
    exact = _set_delay(_set_delay(rep, 2, lat), 4, buf)
    wires = exact["arrival"] - spec["block"]["input_delay_ns"] - (lat + buf)
    assert 0 <= wires < 0.01 * lat
    sta.check_read_path(spec, _set_delay(exact, 2, lat - wires + 2e-6), 3, 1, "rise", tables, tol)
    with pytest.raises(sta.Fail, match=r"read delay .* < TE->Z table") as e:
        sta.check_read_path(spec, _set_delay(exact, 2, lat - wires - 2e-6), 3, 1, "rise", tables, tol)
    assert "STA TE->Z delay" not in str(e.value)


def test_sum_of_delays_checked():
    from block import sta
    spec, text, tables, tol = _product()
    rep = _path(text)
    r = copy.deepcopy(rep)
    r["arrival"] += 0.5 * sta.SUM_TOL_NS
    sta.check_read_path(spec, r, 3, 1, "rise", tables, tol)
    r["arrival"] += 2 * sta.SUM_TOL_NS
    with pytest.raises(sta.Fail, match="add up to"):
        sta.check_read_path(spec, r, 3, 1, "rise", tables, tol)


def test_path_of_other_pins_fails():
    from block import sta
    spec, text, tables, tol = _product()
    rep = _path(text)
    with pytest.raises(sta.Fail, match="pins"):
        sta.check_read_path(spec, rep, 2, 1, "rise", tables, tol)     # the report is word 3's
    r = copy.deepcopy(rep)
    del r["points"][3]
    with pytest.raises(sta.Fail, match="pins"):
        sta.check_read_path(spec, r, 3, 1, "rise", tables, tol)


def test_parse_path_report_garbled():
    from block import sta
    _, text, _, _ = _product()
    m = re.search(rf"^{sta.PATH_BEGIN} 3 1 rise\n(.*?)^{sta.PATH_END}$", text, re.M | re.S)
    rep = m.group(1)
    with pytest.raises(sta.Fail, match="no path found"):
        sta.parse_path_report("No paths found.\n")
    with pytest.raises(sta.Fail, match="not understood"):
        sta.parse_path_report(rep.replace("^ rbuf_b1/A (llsc__buf_2)", "^ rbuf_b1/A llsc__buf_2"))
    with pytest.raises(sta.Fail, match="slack"):
        sta.parse_path_report(rep.replace("slack (MET)", "slack"))
    with pytest.raises(sta.Fail, match="data arrival"):
        sta.parse_path_report(rep.split("data arrival time")[0])


def test_table_value_inside_on_grid_and_outside():
    from block.sta import table_value
    t = {"index_1": [0.1, 0.3], "index_2": [0.01, 0.03], "values": [[1.0, 2.0], [3.0, 5.0]]}
    assert table_value(t, 0.1, 0.01) == pytest.approx(1.0)
    assert table_value(t, 0.3, 0.03) == pytest.approx(5.0)
    assert table_value(t, 0.2, 0.02) == pytest.approx((1.0 + 2.0 + 3.0 + 5.0) / 4)
    # linear beyond both ends, in each index
    assert table_value(t, 0.1, 0.05) == pytest.approx(3.0)
    assert table_value(t, 0.5, 0.01) == pytest.approx(5.0)
    # (0, 0): the rows give 0.5 and 2.0 at cap 0, and those give -0.25 at slew 0
    assert table_value(t, 0.0, 0.0) == pytest.approx(-0.25)


def test_worst_read_both_orders():
    from block.sta import worst_read
    a, b = {"path": "p1", "read_delay_ns": 0.400}, {"path": "p2", "read_delay_ns": 0.401}
    assert worst_read([a, b]) == b
    assert worst_read([b, a]) == b


def test_slack_limit_both_sides():
    from block.sta import Fail, check_slack
    check_slack("tt", 0.0, 0.0)
    with pytest.raises(Fail):
        check_slack("tt", -1e-6, 1.0)
    with pytest.raises(Fail):
        check_slack("tt", 1.0, -1e-6)


def test_parse_sta_log_cases():
    from block import sta
    spec, text, _, _ = _product()
    r = sta.parse_sta_log(text, spec)
    assert len(r["reports"]) == 2 * spec["block"]["words"] * spec["block"]["bits"]
    assert r["check_setup"] == {"unclocked register/latch pins": 8, "unconstrained endpoints": 8}
    read_end = f"{sta.READ_END}\n"
    with pytest.raises(sta.Fail, match="while reading"):
        sta.parse_sta_log(text.replace(read_end, "Warning: ss.lib line 12, unknown attribute.\n" + read_end, 1), spec)
    with pytest.raises(sta.Fail, match="unannotated"):
        sta.parse_sta_log(text.replace("unannotated drivers.\n clk\n", "unannotated drivers.\n bl0\n", 1), spec)
    with pytest.raises(sta.Fail, match="partly"):
        sta.parse_sta_log(text.replace("Found 0 partially", "Found 2 partially", 1), spec)
    one_less = re.sub(rf"^{sta.PATH_BEGIN} 3 1 fall\n.*?^{sta.PATH_END}\n", "", text, count=1, flags=re.M | re.S)
    assert one_less != text
    with pytest.raises(sta.Fail, match=r"read path reports.*\(3, 1, 'fall'\)"):
        sta.parse_sta_log(one_less, spec)
    with pytest.raises(sta.Fail, match="not a number"):
        sta.parse_sta_log(re.sub(r"^LLSC_WNS_SETUP \S+$", "LLSC_WNS_SETUP INF?", text, flags=re.M), spec)
    with pytest.raises(sta.Fail, match="stopped"):
        sta.parse_sta_log(text.split(sta.END)[0], spec)
