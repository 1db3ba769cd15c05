"""Block STA (block/sta.py): OpenSTA on the routed block with the llsc merged Liberty at each spec liberty corner,
the read delay through a bit-line per corner, and its check against the latch's and the buffer's Liberty tables.

Needs build/block (routed results, platform, sta/) from `python -m block.run; python -m block.sta` and the
merged Liberty build/lib/ (make block); a missing input fails. The flow is not run here: the gate runs in
copies holding those results. Every corner runs also after another corner failed, so each damaged copy
that breaks one corner also shows the other corners' pass lines. The checks of single read paths use the
product's own STA report (build/block/sta/tt.log) with one figure changed.

The committed report reports/block_sta.md (python -m block.sta --report reports/block_sta.md) is tied to the
README's quoted block read delays (equal as printed) and to this run's figures (build/block/sta/sta_summary.json
of make block, within FRESH_TOL_PS per corner).
"""
import copy
import json
import re

import pytest

from conftest import PY, ROOT, make_copy, record_damage, record_pass, run
from damage_helpers import gate_verdict

NEEDED = ("lib", "block/platform", "block/results/llsc/llsc_blk/base/6_final.odb",
          "block/results/llsc/llsc_blk/base/6_final.v")
STA_LOG = ROOT / "build/block/sta/tt.log"
SUMMARY = ROOT / "build/block/sta/sta_summary.json"
REPORT = ROOT / "reports/block_sta.md"
README = ROOT / "README.md"
CORNERS = ("tt", "ss", "ffhot")
GATE = "block.sta"
# A fresh run of block.sta against the committed report: the inputs are the same (the committed Liberty, the
# block routed with a fixed seed): the block flow and STA run twice on the same sources (python -m block.run;
# python -m block.sta) gave the same figures to 0.001 ps, the figures sta_summary.json holds. The tolerance
# is one unit of the report's last digit (plus its rounding, 0.05 ps).
FRESH_TOL_PS = 0.1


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


def _verdicts(out):
    """{corner: 'pass' or 'FAIL'} from the gate's per-corner lines."""
    return dict(re.findall(r"^  corner (\S+) \(rc \S+\): (pass|FAIL): ", out, re.M))


def _last(out):
    lines = [l for l in out.splitlines() if l.startswith(("PASS", "FAIL"))]
    return lines[-1] if lines else ""


def test_sta_passes_on_product(tmp_path):
    d = _copy(tmp_path)
    rep = tmp_path / "block_sta.md"
    rc, out = run([PY, "-m", "block.sta", "--report", str(rep)], cwd=d, timeout=600)
    assert rc == 0 and _last(out).startswith("PASS block_sta"), out
    assert _verdicts(out) == {c: "pass" for c in CORNERS}, out
    for c in CORNERS:
        path = (r"(?:raddr\[\d\]|re)->(?:(?:inv|dec)_\w+->)+(?:lat_w\d_b\d|rep_s\d_b\d)/TE->Z->(?:rep_s\d_b\d->)?"
                r"rbuf_b\d->q\[\d\] \([01] read\)")
        assert re.search(rf"\b{c} \(rc nom\): read delay \d+\.\d ps \({path}", _last(out)), out
    # every corner read its own merged Liberty
    for c in CORNERS:
        tcl = (d / f"build/block/sta/{c}.tcl").read_text()
        assert re.findall(r"^read_liberty (\S+)$", tcl, re.M) == [str(d / f"build/lib/llsc__{c}.lib")]
    # the report of the run: its command and date, and per corner the run's figures as printed
    summ = json.loads((d / "build/block/sta/sta_summary.json").read_text())
    command, date, figs = report_figures(rep.read_text())
    assert command == f"python -m block.sta --report {rep}" and date == summ["run"]["date"]
    assert figs == {c: f"{v['read_delay_worst_ns'] * 1000:.1f}" for c, v in summ["corners"].items()}


def test_product_summary_has_every_corner():
    """build/block/sta/sta_summary.json of the product's run (make block): every corner, every read path."""
    import json
    from block.library import load_spec
    f = ROOT / "build/block/sta/sta_summary.json"
    if not f.is_file():
        pytest.fail(f"{f} missing: run make block first")
    from block import sta
    spec = load_spec()
    corners = json.loads(f.read_text())["corners"]
    assert sorted(corners) == sorted(CORNERS)
    for c, v in corners.items():
        assert len(v["reads"]) == 2 * len(sta.read_paths(spec))
        assert sorted(tuple(r["key"]) for r in v["reads"]) == sorted(k for k in sta.read_paths(spec) for _ in "rf")
        assert v["read_delay_worst_ns"] == max(r["read_delay_ns"] for r in v["reads"])
        assert all(r["decoder_gates"] >= 1 for r in v["reads"])
        assert all(r["read_delay_ns"] >= r["decoder_table_ns"] + r["te_z_table_ns"] + (r["rep_table_ns"] or 0)
                   + r["buf_table_ns"] for r in v["reads"])


# ------------------------------------------------------------------ damaged copies
def _one_corner_failed(out, corner):
    """The run failed naming that corner only, and every other corner printed its pass line."""
    want = {c: ("FAIL" if c == corner else "pass") for c in CORNERS}
    return (_verdicts(out) == want and _last(out).startswith(f"FAIL block_sta: corner {corner} failed:")
            and f"passed: {', '.join(c for c in CORNERS if c != corner)};" in _last(out))


def test_sta_fails_on_garbled_liberty_of_one_corner(tmp_path):
    """The ss merged Liberty cut in half: ss fails, tt and ffhot still run and pass."""
    d = _copy(tmp_path)
    lib = d / "build/lib/llsc__ss.lib"
    text = lib.read_text()
    lib.write_text(text[: len(text) // 2])
    rc, out = _sta(d)
    _caught("block STA: merged Liberty ss truncated", rc != 0 and _one_corner_failed(out, "ss"), out)


def test_sta_fails_on_missing_liberty(tmp_path):
    """The ffhot merged Liberty removed: ffhot fails, tt and ss pass; no report is written."""
    d = _copy(tmp_path)
    (d / "build/lib/llsc__ffhot.lib").unlink()
    rep = tmp_path / "block_sta.md"
    rc, out = run([PY, "-m", "block.sta", "--report", str(rep)], cwd=d, timeout=600)
    _caught("block STA: merged Liberty ffhot missing",
            rc != 0 and _one_corner_failed(out, "ffhot") and "merged Liberty of corner ffhot missing" in out, out)
    assert not rep.exists() and not (d / "build/block/sta/sta_summary.json").exists()


def test_sta_fails_on_missing_routed_db(tmp_path):
    d = _copy(tmp_path)
    (d / "build/block/results/llsc/llsc_blk/base/6_final.odb").unlink()
    rc, out = _sta(d)
    _caught("block STA: routed 6_final.odb missing", rc != 0 and "6_final.odb missing" in out, out)


@pytest.mark.parametrize("corner", CORNERS)
def test_sta_fails_without_the_enable_arc(tmp_path, corner):
    """The latch's three_state_enable arc deleted from one corner's merged Liberty (the other corners keep
    it): no read path at that corner, FAIL naming it; the corners before and after it run and pass."""
    from views import liberty as LB
    d = _copy(tmp_path)
    f = d / f"build/lib/llsc__{corner}.lib"
    lib = LB.read(f)
    z = lib.group("cell", "llsc__dlxz_1").group("pin", "Z")
    arcs = [g for g in z.groups("timing") if g.get("timing_type") == "three_state_enable"]
    assert len(arcs) == 1
    z.items.remove(arcs[0])
    LB.write(f, lib)
    rc, out = _sta(d)
    _caught(f"block STA: latch TE->Z enable arc deleted at {corner}",
            rc != 0 and _one_corner_failed(out, corner) and "no path found" in _last(out), out)


def test_sta_fails_on_sdc_derate_off_the_spec(tmp_path):
    """The block SDC's late derate 1.05 -> 1.10 in a copy: STA's arc delays are no longer the spec's late
    derate times the Liberty table (check b of block/sta.py) at every corner."""
    d = _copy(tmp_path)
    sdc = d / "block/constraint.sdc"
    text, n = re.subn(r"^set_timing_derate -late 1\.05$", "set_timing_derate -late 1.1", sdc.read_text(), flags=re.M)
    assert n == 1
    sdc.write_text(text)
    rc, out = _sta(d)
    _caught("block STA: SDC late derate 1.05 -> 1.10", rc != 0 and "late derate x table" in out
            and _verdicts(out) == {c: "FAIL" for c in CORNERS}, out)


# ------------------------------------------------------------------ single read paths (product report)
def _product():
    """(spec, tt log text, table_of, tolerance, source netlist) of the product's tt corner."""
    from block import gen, sta
    from block import netlist as vnet
    from block.library import load_spec, paths
    if not STA_LOG.is_file():
        pytest.fail(f"{STA_LOG} missing: run make block first")
    spec = load_spec()
    text = STA_LOG.read_text()
    lib = paths(spec)["lib"]["tt"]
    return spec, text, sta.lib_tables(lib), spec["tolerances"]["liberty_regen"], vnet.read(gen.NETLIST)


KEY = ("w", 3, 1)


def _arcs(rep):
    """{arc name as check_read_path names it: (index of the arc's output point, kind)} of one read path; kind is
    'decoder', 'enable', 'repeater' or 'buffer'. The input point of each arc is the one before its output."""
    pts = rep["points"]
    out = {}
    for i in range(2, len(pts) - 1, 2):
        inst, po = pts[i]["pin"].rsplit("/", 1)
        pa = pts[i - 1]["pin"].rsplit("/", 1)[1]
        kind = ("decoder" if inst.startswith(("inv_", "dec_")) else "enable" if pa == "TE" else
                "repeater" if inst.startswith("rep_") else "buffer")
        out[f"{pts[i]['cell']} {pa}->{po} ({inst})"] = (i, kind)
    return out


def _kinds(rep):
    return {kind: (name, i) for name, (i, kind) in _arcs(rep).items()}


def _table_at(table_of, rep, name, edge=None):
    from block import sta
    i, kind = _arcs(rep)[name]
    pts = rep["points"]
    cell = pts[i]["cell"]
    pa, po = pts[i - 1]["pin"].rsplit("/", 1)[1], pts[i]["pin"].rsplit("/", 1)[1]
    t = table_of(cell, po, pa, "three_state_enable" if kind == "enable" else "combinational")
    return sta.table_value(t[edge or ("rise" if pts[i]["edge"] == "^" else "fall")], pts[i - 1]["slew"], pts[i]["cap"])


def _path(text, key=KEY, edge="rise"):
    from block import sta
    m = re.search(rf"^{sta.PATH_BEGIN} {key[0]} {key[1]} {key[2]} {edge}\n(.*?)^{sta.PATH_END}$", text, re.M | re.S)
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
    spec, text, table_of, tol, mod = _product()
    for key in sta.read_paths(spec):
        for edge in ("rise", "fall"):
            res = sta.check_read_path(spec, mod, _path(text, key, edge), key, edge, table_of, tol)
            assert res["decoder_gates"] >= 1
            assert res["read_delay_ns"] >= (res["decoder_table_ns"] + res["te_z_table_ns"] + (res["rep_table_ns"] or 0)
                                            + res["buf_table_ns"])


ARC_KINDS = ["decoder", "enable", "repeater", "buffer"]


@pytest.mark.parametrize("kind", ARC_KINDS)
@pytest.mark.parametrize("side", [+1, -1], ids=["above", "below"])
def test_arc_delay_just_past_table_fails(kind, side):
    """One arc's STA delay (the first decoder gate, the latch's enable, the repeater, the buffer) just past
    late derate x table (by the spec's liberty_regen tolerance) on either side fails naming that arc only; just
    inside passes."""
    from block import sta
    spec, text, table_of, tol, mod = _product()
    rep = _path(text)
    kinds = _kinds(rep)
    assert sorted(kinds) == sorted(ARC_KINDS), "the product's read path has no decoder gate or no repeater"
    late = spec["block"]["derates"]["late"]
    name, idx = kinds[kind]
    tab = _table_at(table_of, rep, name)
    lim = max(tol["rel"] * late * tab, tol["abs_ns"])
    sta.check_read_path(spec, mod, _set_delay(rep, idx, late * tab + side * 0.98 * lim), KEY, "rise", table_of, tol)
    with pytest.raises(sta.Fail) as e:
        sta.check_read_path(spec, mod, _set_delay(rep, idx, late * tab + side * 1.02 * lim), KEY, "rise",
                            table_of, tol)
    assert f"STA {name} delay" in str(e.value)
    for other in _arcs(rep):
        if other != name:
            assert f"STA {other} delay" not in str(e.value)


def test_min_delay_for_max_fails():
    """Arc delays with the early derate (what a min path would use) in a max read path: FAIL."""
    from block import sta
    spec, text, table_of, tol, mod = _product()
    rep = _path(text)
    r = copy.deepcopy(rep)
    f = spec["block"]["derates"]["early"] / spec["block"]["derates"]["late"]
    for i, _ in _arcs(rep).values():
        r = _set_delay(r, i, r["points"][i]["delay"] * f)
    with pytest.raises(sta.Fail, match="late derate x table"):
        sta.check_read_path(spec, mod, r, KEY, "rise", table_of, tol)


def test_swapped_edge_fails():
    """A 1-read report taken as a 0-read (the edges from the enabled Z on flipped): the fall tables do not fit;
    the same report checked as a 1-read has the wrong edges; a decoder gate's output edge not inverted: FAIL."""
    from block import sta
    spec, text, table_of, tol, mod = _product()
    rep = _path(text)
    r = copy.deepcopy(rep)
    z = _kinds(rep)["enable"][1]
    for p in r["points"][z:]:
        p["edge"] = "v"
    with pytest.raises(sta.Fail, match="late derate x table"):
        sta.check_read_path(spec, mod, r, KEY, "fall", table_of, tol)
    with pytest.raises(sta.Fail, match="edges"):
        sta.check_read_path(spec, mod, r, KEY, "rise", table_of, tol)
    r = copy.deepcopy(rep)
    g = _kinds(rep)["decoder"][1]
    r["points"][g]["edge"] = r["points"][g - 1]["edge"]
    with pytest.raises(sta.Fail, match="edges"):
        sta.check_read_path(spec, mod, r, KEY, "rise", table_of, tol)


def test_lower_bound_just_past_fails():
    """Check (a), D >= the sum of the arcs' tables, on its own: with a late derate of 1.0 (a spec copy) the
    arcs can sit just below their tables within check (b)'s tolerance; a read delay 2e-6 ns below the sum
    fails, 2e-6 ns above passes."""
    from block import sta
    spec, text, table_of, tol, mod = _product()
    spec = copy.deepcopy(spec)
    spec["block"]["derates"]["late"] = 1.0
    rep = _path(text)
    exact = rep
    tabs = {}
    for name, (i, _) in _arcs(rep).items():
        tabs[name] = _table_at(table_of, rep, name)
        exact = _set_delay(exact, i, tabs[name])
    en, zi = _kinds(rep)["enable"]
    lat = tabs[en]
    wires = exact["arrival"] - spec["block"]["input_delay_ns"] - sum(tabs.values())
    assert -sta.SUM_TOL_NS <= wires < 0.01 * lat     # the report rounds to 1e-6 ns
    sta.check_read_path(spec, mod, _set_delay(exact, zi, lat - wires + 2e-6), KEY, "rise", table_of, tol)
    with pytest.raises(sta.Fail, match=r"read delay .* < sum of the arcs' tables") as e:
        sta.check_read_path(spec, mod, _set_delay(exact, zi, lat - wires - 2e-6), KEY, "rise", table_of, tol)
    assert f"STA {en} delay" not in str(e.value)


def test_sum_of_delays_checked():
    from block import sta
    spec, text, table_of, tol, mod = _product()
    rep = _path(text)
    r = copy.deepcopy(rep)
    r["arrival"] += 0.5 * sta.SUM_TOL_NS
    sta.check_read_path(spec, mod, r, KEY, "rise", table_of, tol)
    r["arrival"] += 2 * sta.SUM_TOL_NS
    with pytest.raises(sta.Fail, match="add up to"):
        sta.check_read_path(spec, mod, r, KEY, "rise", table_of, tol)


def test_path_of_other_pins_fails():
    """Word 3's report checked as word 2's, as segment 1's, or with one point removed, one decoder gate's input
    moved to a pin on another net, or a start that is not a read input: FAIL."""
    from block import sta
    spec, text, table_of, tol, mod = _product()
    rep = _path(text)
    with pytest.raises(sta.Fail, match="expected decoder gates then"):
        sta.check_read_path(spec, mod, rep, ("w", 2, 1), "rise", table_of, tol)
    with pytest.raises(sta.Fail, match="expected decoder gates then"):
        sta.check_read_path(spec, mod, rep, ("s", 1, 1), "rise", table_of, tol)
    r = copy.deepcopy(rep)
    del r["points"][3]
    with pytest.raises(sta.Fail, match="not a path|not one source instance|not an input"):
        sta.check_read_path(spec, mod, r, KEY, "rise", table_of, tol)
    # a decoder gate entered by another input pin, on another net than the one the path comes from
    nets = {f"{i}/{pin}": n for _, i, pins in mod.insts for pin, n in pins.items()}
    moved = 0
    for name, (i, kind) in _arcs(rep).items():
        if kind != "decoder":
            continue
        inst, pin = rep["points"][i - 1]["pin"].rsplit("/", 1)
        others = [p for p in spec["cells"][rep["points"][i]["cell"]]["inputs"]
                  if p != pin and nets.get(f"{inst}/{p}") != nets[f"{inst}/{pin}"]]
        if not others:
            continue                      # an inverter (one input)
        r = copy.deepcopy(rep)
        r["points"][i - 1]["pin"] = f"{inst}/{others[0]}"
        with pytest.raises(sta.Fail, match=rf"{inst}/{others[0]} is on net {re.escape(nets[f'{inst}/{others[0]}'])}"):
            sta.check_read_path(spec, mod, r, KEY, "rise", table_of, tol)
        moved += 1
    assert moved >= 1
    r = copy.deepcopy(rep)
    r["points"][0]["pin"] = "we"
    with pytest.raises(sta.Fail, match="not a path from a read input"):
        sta.check_read_path(spec, mod, r, KEY, "rise", table_of, tol)


def test_segment_enable_path_product():
    """On split bit-lines, the repeater's own enable path (decoded ts) of every segment is checked: decoder gates
    then the repeater's TE -> Z and the buffer; the report of segment 1 checked as a latch path fails."""
    from block import gen, sta
    spec, text, table_of, tol, mod = _product()
    assert gen.segments(spec) > 1
    key = ("s", 1, 0)
    rep = _path(text, key, "fall")
    res = sta.check_read_path(spec, mod, rep, key, "fall", table_of, tol)
    assert res["rep_ns"] is None and "rep_s1_b0/TE->Z" in res["path"]
    with pytest.raises(sta.Fail, match="expected decoder gates then"):
        sta.check_read_path(spec, mod, rep, ("w", 2, 0), "fall", table_of, tol)


def test_parse_path_report_garbled():
    from block import sta
    _, text, _, _, _ = _product()
    m = re.search(rf"^{sta.PATH_BEGIN} w 3 1 rise\n(.*?)^{sta.PATH_END}$", text, re.M | re.S)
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
    spec, text, _, _, _ = _product()
    r = sta.parse_sta_log(text, spec)
    assert len(r["reports"]) == 2 * len(sta.read_paths(spec))
    # every latch and repeater: its GATE is not a clock, its D is not timed (the module text of block/sta.py)
    from block import gen
    n = len(gen.latch_instances(spec)) + len(gen.repeater_instances(spec))
    assert r["check_setup"] == {"unclocked register/latch pins": n, "unconstrained endpoints": n}
    read_end = f"{sta.READ_END}\n"
    with pytest.raises(sta.Fail, match="while reading"):
        sta.parse_sta_log(text.replace(read_end, "Warning: ss.lib line 12, unknown attribute.\n" + read_end, 1), spec)
    with pytest.raises(sta.Fail, match="unannotated"):
        sta.parse_sta_log(text.replace("unannotated drivers.\n clk\n", "unannotated drivers.\n bl0\n", 1), spec)
    with pytest.raises(sta.Fail, match="partly"):
        sta.parse_sta_log(text.replace("Found 0 partially", "Found 2 partially", 1), spec)
    one_less = re.sub(rf"^{sta.PATH_BEGIN} w 3 1 fall\n.*?^{sta.PATH_END}\n", "", text, count=1, flags=re.M | re.S)
    assert one_less != text
    with pytest.raises(sta.Fail, match=r"read path reports.*\(\('w', 3, 1\), 'fall'\)"):
        sta.parse_sta_log(one_less, spec)
    with pytest.raises(sta.Fail, match="not a number"):
        sta.parse_sta_log(re.sub(r"^LLSC_WNS_SETUP \S+$", "LLSC_WNS_SETUP INF?", text, flags=re.M), spec)
    with pytest.raises(sta.Fail, match="stopped"):
        sta.parse_sta_log(text.split(sta.END)[0], spec)


# ------------------------------------------------------------------ the committed report, the README, a fresh run
def _cells(line):
    return [c.strip() for c in line.strip().strip("|").split("|")]


def report_figures(text):
    """(command, UTC date, {corner: read delay in ps as printed}) of a block STA report (reports/block_sta.md);
    AssertionError when a part is missing or not understood."""
    m = re.search(r"^Made by `([^`]+)` on (\d{4}-\d\d-\d\d \d\d:\d\d UTC) \(", text, re.M)
    assert m, "report: no 'Made by `<command>` on <UTC date> (' line"
    head, rows = None, []
    for line in text.splitlines():
        if line.startswith("| corner |"):
            assert head is None, "report: two corner tables"
            head = _cells(line)
        elif head is not None and line.startswith("|"):
            if not set(line.strip()) <= set("|-: "):
                rows.append(_cells(line))
        elif head is not None and rows:
            break
    assert head and "read delay (ps)" in head, "report: no corner table with a 'read delay (ps)' column"
    k = head.index("read delay (ps)")
    figs = {}
    for r in rows:
        assert len(r) == len(head), f"report: row {r} has {len(r)} cells, the header {len(head)}"
        assert re.fullmatch(r"\d+\.\d", r[k]), f"report: read delay {r[k]!r} of corner {r[0]} is not a figure"
        assert r[0] not in figs, f"report: corner {r[0]} twice"
        figs[r[0]] = r[k]
    assert figs, "report: the corner table has no rows"
    return m.group(1), m.group(2), figs


def readme_figures(text):
    """(UTC date, {corner: read delay in ps as printed}) of the README's one paragraph that quotes the block
    read delays (it starts 'Block read delay'); AssertionError when it is missing or not understood."""
    paras = [p for p in re.split(r"\n\s*\n", text) if p.startswith("Block read delay")]
    assert len(paras) == 1, f"README: {len(paras)} paragraphs start with 'Block read delay', expected 1"
    p = " ".join(paras[0].split())
    assert "`reports/block_sta.md`" in p, "README: the block read delay paragraph does not name reports/block_sta.md"
    m = re.search(r" on (\d{4}-\d\d-\d\d \d\d:\d\d UTC)\): (.*)\.$", p)
    assert m, "README: the block read delay paragraph has no 'on <UTC date>): <corner> <delay> ps, ...'"
    figs = {}
    for part in m.group(2).split(", "):
        f = re.fullmatch(r"(\w+) (\d+\.\d) ps", part)
        assert f, f"README: {part!r} is not '<corner> <delay> ps'"
        assert f.group(1) not in figs, f"README: corner {f.group(1)} quoted twice"
        figs[f.group(1)] = f.group(2)
    return m.group(1), figs


def readme_vs_report(readme, report):
    """What differs between the README's quoted block read delays and the report's (a list of text)."""
    date_r, figs_r = readme_figures(readme)
    _, date_p, figs_p = report_figures(report)
    probs = [] if date_r == date_p else [f"date: README {date_r}, report {date_p}"]
    for c in sorted(set(figs_r) | set(figs_p)):
        if figs_r.get(c) != figs_p.get(c):
            probs.append(f"{c}: README {figs_r.get(c)} ps, report {figs_p.get(c)} ps")
    return probs


def fresh_vs_report(summary, report, tol_ps=FRESH_TOL_PS):
    """What differs between a run's sta_summary.json and the report's read delays, beyond tol_ps plus the
    report's rounding to 0.1 ps (a list of text)."""
    _, _, figs = report_figures(report)
    fresh = {c: v["read_delay_worst_ns"] * 1000 for c, v in summary["corners"].items()}
    probs = []
    for c in sorted(set(figs) | set(fresh)):
        if c not in figs or c not in fresh:
            probs.append(f"{c}: only in the {'report' if c in figs else 'fresh run'}")
        elif abs(fresh[c] - float(figs[c])) > tol_ps + 0.05:
            probs.append(f"{c}: report {figs[c]} ps, fresh run {fresh[c]:.3f} ps (tolerance {tol_ps} ps + 0.05 "
                         "ps rounding)")
    return probs


def test_committed_report_names_its_run():
    from block.library import liberty_corners, load_spec
    assert REPORT.is_file(), f"{REPORT} missing (python -m block.sta --report reports/block_sta.md)"
    command, date, figs = report_figures(REPORT.read_text())
    assert command == "python -m block.sta --report reports/block_sta.md"
    assert sorted(figs) == sorted(liberty_corners(load_spec()))


def test_readme_quotes_the_committed_report():
    """The README's block read delays and their date equal the committed report's, as printed."""
    assert readme_vs_report(README.read_text(), REPORT.read_text()) == []


def test_readme_report_tie_fails_on_damage():
    """One figure moved by 0.1 ps, a corner left out, another date, the paragraph or the report's table
    removed: each one is caught."""
    readme, report = README.read_text(), REPORT.read_text()
    _, figs = readme_figures(readme)
    for c in CORNERS:
        v = figs[c]
        for moved in (f"{float(v) + 0.1:.1f}", f"{float(v) - 0.1:.1f}"):
            bad = readme.replace(f"{c} {v} ps", f"{c} {moved} ps", 1)
            assert bad != readme
            assert readme_vs_report(bad, report) == [f"{c}: README {moved} ps, report {v} ps"]
    last = CORNERS[-1]
    cut = re.sub(rf", {last} {re.escape(figs[last])} ps\.", ".", readme, count=1)
    assert cut != readme
    assert readme_vs_report(cut, report) == [f"{last}: README None ps, report {figs[last]} ps"]
    date, _ = readme_figures(readme)
    other = readme.replace(date, "2000-01-01 00:00 UTC", 1)
    assert readme_vs_report(other, report) == [f"date: README 2000-01-01 00:00 UTC, report {date}"]
    no_para = re.sub(r"^Block read delay", "Read delay", readme, count=1, flags=re.M)
    with pytest.raises(AssertionError, match="paragraphs start"):
        readme_vs_report(no_para, report)
    no_table = "\n".join(l for l in report.splitlines() if not l.startswith("|"))
    with pytest.raises(AssertionError, match="corner table"):
        readme_vs_report(readme, no_table)


def test_committed_report_agrees_with_this_run():
    """build/block/sta/sta_summary.json of this run (make block, python -m block.sta) against the committed
    report: every corner within FRESH_TOL_PS (+ 0.05 ps of the report's rounding)."""
    assert SUMMARY.is_file(), f"{SUMMARY} missing: run make block first"
    assert fresh_vs_report(json.loads(SUMMARY.read_text()), REPORT.read_text()) == []


def test_fresh_run_tie_just_past_tolerance():
    """A fresh figure 0.01 ps past the tolerance on either side fails naming that corner only, 0.01 ps inside
    passes; a corner missing from the run fails."""
    report = REPORT.read_text()
    _, _, figs = report_figures(report)
    lim = FRESH_TOL_PS + 0.05
    for c in CORNERS:
        for side in (+1, -1):
            for off, ok in ((lim - 0.01, True), (lim + 0.01, False)):
                summ = {"corners": {k: {"read_delay_worst_ns": float(v) / 1000} for k, v in figs.items()}}
                summ["corners"][c]["read_delay_worst_ns"] = (float(figs[c]) + side * off) / 1000
                probs = fresh_vs_report(summ, report)
                assert (probs == []) if ok else (len(probs) == 1 and probs[0].startswith(f"{c}: ")), (c, off, probs)
    summ = {"corners": {k: {"read_delay_worst_ns": float(v) / 1000} for k, v in figs.items() if k != "ss"}}
    assert fresh_vs_report(summ, report) == ["ss: only in the report"]


# ------------------------------------------------------------------ max transition and max capacitance
# Each case below moves one limit to 1% past the worst pin's value at a corner, from the product run's own
# report (build/block/sta/<corner>.log of make block; nothing is hard-coded): with the limit 1% below the
# value the pin is 1% over its limit and the corner must fail; with the limit 1% above it the pin is 1% under
# and the corner must pass. The limits move in copies of the merged Liberty (a cell pin's limit, or the
# library's default) or of the spec (the block limits, and the SDC regenerated from it by python -m block.gen).
STEP = 0.01
# (kind, Liberty cell, pin whose limit moves, the attribute, the pins (by instance name prefix and pin) the
# limit applies to in the block)
LIB_LIMITS = {
    "capacitance": ("max_capacitance", "llsc__dlxz_1", "Z", "max_capacitance", (("lat_",), "/Z")),
    "capacitance_strong": ("max_capacitance", "llsc__dlxz_4", "Z", "max_capacitance", (("rep_",), "/Z")),
    "transition": ("max_transition", "llsc__buf_2", "A", "max_transition", (("rbuf_",), "/A")),
}


def _limits(corner, root=ROOT):
    from block import sta
    log = root / f"build/block/sta/{corner}.log"
    if not log.is_file():
        pytest.fail(f"{log} missing: run make block first")
    return sta.parse_limit_report(log.read_text())


def _worst_of(entries, prefixes, suffix):
    """(pin, value) with the largest value among the pins of instances named prefix* (each of prefixes) ending
    in suffix; several such pins share a net."""
    sel = {p: e["value"] for p, e in entries.items() if p.startswith(prefixes) and p.endswith(suffix)}
    assert sel, f"no pin {prefixes}*{suffix} in the limit report"
    return max(sorted(sel.items()), key=lambda kv: kv[1])


def _set_lib(path, cell, pin, attr, value):
    """Set one limit attribute of the merged Liberty at path: a cell pin's, or the library's (cell None)."""
    from views import liberty as LB
    lib = LB.read(path)
    g = lib if cell is None else lib.group("cell", cell).group("pin", pin)
    a = g.attr(attr)
    assert a is not None, f"{path}: no {attr} on {cell}/{pin}"
    a.values = [LB.Value(f"{value:.9g}")]
    LB.write(path, lib)


def _net_of(pin):
    from block import netlist as vnet, sta
    return sta.pin_nets(vnet.read(ROOT / "block/src/llsc_blk.v"))[pin]


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("kind", sorted(LIB_LIMITS))
def test_liberty_limit_one_percent_over_fails_at_one_corner(tmp_path, kind, corner):
    """One corner's Liberty limit set 1% below the worst value of the pins it applies to (the latch Z
    max_capacitance on the bit-line; the buffer A max_transition at the bit-line's end): that corner fails,
    naming the bit-line of the worst pin; the other corners run and pass."""
    check, cell, pin, attr, (pre, suf) = LIB_LIMITS[kind]
    worst_pin, value = _worst_of(_limits(corner)[check], pre, suf)
    d = _copy(tmp_path)
    _set_lib(d / f"build/lib/llsc__{corner}.lib", cell, pin, attr, value / (1 + STEP))
    rc, out = _sta(d)
    net = _net_of(worst_pin)
    last = _last(out)
    _caught(f"block STA: {cell}/{pin} {attr} 1% under the worst {kind} at {corner}",
            rc != 0 and _one_corner_failed(out, corner) and "over the limit" in last
            and f"{check.replace('_', ' ')} worst slack -" in last and re.search(rf"on nets [^;]*\b{net}\b", last),
            out)


@pytest.mark.parametrize("kind", sorted(LIB_LIMITS))
def test_liberty_limit_one_percent_under_passes(tmp_path, kind):
    """Every corner's Liberty limit set 1% above the worst value of the pins it applies to: PASS."""
    check, cell, pin, attr, (pre, suf) = LIB_LIMITS[kind]
    d = _copy(tmp_path)
    for c in CORNERS:
        _, value = _worst_of(_limits(c)[check], pre, suf)
        _set_lib(d / f"build/lib/llsc__{c}.lib", cell, pin, attr, value / (1 - STEP))
    rc, out = _sta(d)
    record_pass(f"block STA: {cell}/{pin} {attr} 1% over the worst {kind}, every corner", GATE,
                rc == 0 and _verdicts(out) == {c: "pass" for c in CORNERS}, gate_verdict(out))
    assert rc == 0 and _verdicts(out) == {c: "pass" for c in CORNERS}, out


@pytest.mark.parametrize("side", [+1, -1], ids=["over", "under"])
def test_library_default_max_transition_one_percent(tmp_path, side):
    """The ss Liberty's default_max_transition (the limit of the latch's and the repeater's Z, which have no
    max_transition of their own) set 1% below the worst transition of those pins at ss: ss fails on that
    pin's net, tt and ffhot pass; 1% above it: every corner passes."""
    from views import liberty as LB
    from block import netlist as vnet
    from block.library import load_spec, paths
    lib = LB.read(paths(load_spec())["lib"]["ss"])
    mod = vnet.read(ROOT / "block/src/llsc_blk.v")
    # the instance pins whose Liberty pin has no max_transition of its own: the default is their limit
    dflt = {f"{i}/{p}" for c, i, pins in mod.insts for p in pins
            if lib.group("cell", c).group("pin", p).get("max_transition") is None}
    ent = {p: e for p, e in _limits("ss")["max_transition"].items() if p in dflt}
    assert any(p.endswith("/Z") for p in ent)
    zpin, worst = max(sorted((p, e["value"]) for p, e in ent.items()), key=lambda kv: kv[1])
    d = _copy(tmp_path)
    _set_lib(d / "build/lib/llsc__ss.lib", None, None, "default_max_transition", worst / (1 + side * STEP))
    rc, out = _sta(d)
    if side > 0:
        _caught("block STA: ss default_max_transition 1% under the worst transition",
                rc != 0 and _one_corner_failed(out, "ss") and re.search(rf"on nets [^;]*\b{_net_of(zpin)}\b",
                                                                          _last(out)), out)
    else:
        ok = rc == 0 and _verdicts(out) == {c: "pass" for c in CORNERS}
        record_pass("block STA: ss default_max_transition 1% over the worst transition", GATE, ok, gate_verdict(out))
        assert ok, out


SPEC_LIMITS = {"capacitance": ("max_capacitance", "max_capacitance_pf", "set_max_capacitance"),
               "transition": ("max_transition", "max_transition_ns", "set_max_transition")}


def _spec_copy(d, key, value):
    """The copy's spec with block.<key> = value and its SDC regenerated from it (python -m block.gen)."""
    f = d / "spec/library.yaml"
    text, n = re.subn(rf"^(  {key}: )\S+", rf"\g<1>{value:.9g}", f.read_text(), flags=re.M)
    assert n == 1
    f.write_text(text)
    rc, out = run([PY, "-m", "block.gen"], cwd=d, timeout=120)
    assert rc == 0, out


@pytest.mark.parametrize("side", [+1, -1], ids=["over", "under"])
@pytest.mark.parametrize("kind", sorted(SPEC_LIMITS))
def test_spec_block_limit_one_percent(tmp_path, kind, side):
    """The spec's block limit (set on the design by the SDC) 1% below the block's worst value over every checked
    pin of every corner: that pin's limit becomes the spec's (the least of its Liberty limit, which it is within,
    and the spec's), so its corner fails; every other pin and corner is judged against the least of its Liberty
    limit and the new spec value (a pin over it fails its corner, the others pass). 1% above that worst value:
    every pin is within its limit and every corner passes. (Taking the worst over only the pins the spec's limit
    binds today is not enough: lowering the limit binds more pins, the decoder's outputs among them.)"""
    check, key, cmd = SPEC_LIMITS[kind]
    from block import netlist as vnet, sta
    from block.library import load_spec, paths
    spec = load_spec()
    mod = vnet.read(ROOT / "block/src/llsc_blk.v")
    ents = {c: _limits(c)[check] for c in CORNERS}
    top = max(e["value"] for c in CORNERS for e in ents[c].values())
    new = top / (1 + side * STEP)
    d = _copy(tmp_path)
    _spec_copy(d, key, new)
    assert re.search(rf"^{cmd} {re.escape(repr(float(f'{new:.9g}')))} ", (d / "block/constraint.sdc").read_text(), re.M)
    rc, out = _sta(d)
    spec2 = copy.deepcopy(spec)
    spec2["block"][key] = float(f"{new:.9g}")
    want = {}
    for c in CORNERS:
        lim2, _ = sta.expected_limits(spec2, paths(spec)["lib"][c], mod)
        want[c] = "FAIL" if any(e["value"] > lim2[check][p] for p, e in ents[c].items()) else "pass"
    assert (side > 0) == ("FAIL" in want.values()), want
    if side > 0:
        _caught(f"block STA: spec block.{key} 1% under the worst {kind}", rc != 0 and _verdicts(out) == want, out)
    else:
        ok = rc == 0 and _verdicts(out) == want
        record_pass(f"block STA: spec block.{key} 1% over the worst {kind}", GATE, ok, gate_verdict(out))
        assert ok, out


# single checks of the parsed limit report (the product's tt run)
def _lim_inputs(corner="tt"):
    from block import netlist as vnet, sta
    from block.library import load_spec, paths
    spec = load_spec()
    mod = vnet.read(ROOT / "block/src/llsc_blk.v")
    limits, required = sta.expected_limits(spec, paths(spec)["lib"][corner], mod)
    return spec, _limits(corner), limits, required, sta.pin_nets(mod)


@pytest.mark.parametrize("corner", CORNERS)
def test_limits_product(corner):
    from block import sta
    spec, rep, limits, required, nets = _lim_inputs(corner)
    r = sta.check_limits(spec, rep, limits, required, nets)
    for k in sta.LIMIT_CHECKS:
        assert r[k]["violations"] == [] and r[k]["worst_slack"] > 0
        assert r[k]["pins"] == len(rep[k]) >= len(required[k])
    # the latch Z pins take the Liberty's max_capacitance (below the spec's block limit at every corner)
    z = [p for p in required["max_capacitance"] if p.endswith("/Z")]
    assert z and all(limits["max_capacitance"][p] < float(spec["block"]["max_capacitance_pf"]) for p in z)


@pytest.mark.parametrize("kind", sorted(LIB_LIMITS))
def test_limit_check_just_past_both_sides(kind):
    """One pin's value 1% over its limit is a violation naming its net; 1% under and equal are not."""
    from block import sta
    check, _, _, _, (pre, suf) = LIB_LIMITS[kind]
    spec, rep, limits, required, nets = _lim_inputs()
    pin, _ = _worst_of(rep[check], pre, suf)
    for f, bad in ((1 + STEP, True), (1 - STEP, False), (1.0, False)):
        r = copy.deepcopy(rep)
        e = r[check][pin]
        e["value"] = e["limit"] * f
        e["slack"] = e["limit"] - e["value"]
        res = sta.check_limits(spec, r, limits, required, nets)[check]
        assert res["violations"] == ([pin] if bad else []), (f, res)
        assert res["violating_nets"] == ([nets[pin]] if bad else [])
        assert res["worst_pin"] == pin and res["worst_slack"] == pytest.approx(e["slack"])


def test_worst_limit_both_orders():
    """The worst pin is the one with the least slack (not the largest value, not the largest slack)."""
    from block.sta import worst_limit
    a = {"limit": 1.5, "value": 1.2, "slack": 0.3}
    b = {"limit": 1.0, "value": 0.9, "slack": 0.1}
    assert worst_limit({"pa": a, "pb": b}) == ("pb", b)
    assert worst_limit({"pb": b, "pa": a}) == ("pb", b)
    c = {"limit": 0.008, "value": 0.0081, "slack": -0.0001}
    assert worst_limit({"pc": c, "pa": a})[0] == "pc" and worst_limit({"pa": a, "pc": c})[0] == "pc"


def test_check_limits_worst_both_orders():
    """check_limits on two pins with unequal slacks, entered in both orders: the same worst pin."""
    from block import sta
    spec, rep, limits, required, nets = _lim_inputs()
    pins = sorted(p for p in rep["max_capacitance"] if p.endswith("/Z"))[:2]
    for order in (pins, pins[::-1]):
        r = copy.deepcopy(rep)
        for p, v in zip(order, (0.5, 0.9)):
            e = r["max_capacitance"][p]
            e["value"] = e["limit"] * v
            e["slack"] = e["limit"] - e["value"]
        res = sta.check_limits(spec, r, limits, required, nets)["max_capacitance"]
        assert res["worst_pin"] == order[1]


def test_limit_report_garbled_or_incomplete():
    """A line not understood, a section or a required pin missing, a limit that is not the least of the
    Liberty's and the spec's, a slack that is not limit - value, a VIOLATED word on a positive slack: each
    fails."""
    from block import sta
    text = STA_LOG.read_text()
    spec, rep, limits, required, nets = _lim_inputs()
    part = re.search(rf"^{sta.LIMITS_BEGIN}\n.*?^{sta.LIMITS_END}$", text, re.M | re.S).group(0)

    def parse(p):
        return sta.parse_limit_report(text.replace(part, p))
    with pytest.raises(sta.Fail, match="no max transition"):
        sta.parse_limit_report(text.replace(part, ""))
    with pytest.raises(sta.Fail, match="not understood"):
        parse(part.replace("\nmax capacitance\n", "\nmax capacitance\nSomething else\n", 1))
    with pytest.raises(sta.Fail, match="not understood"):
        parse(re.sub(r"^(slew\s+)(\d)", r"\1x\2", part, count=1, flags=re.M))
    with pytest.raises(sta.Fail, match="no 'max capacitance' section"):
        parse(part.split("\nmax capacitance\n")[0] + f"\n{sta.LIMITS_END}")
    first = re.search(r"^Pin .*?\(MET\)\n", part, re.M | re.S).group(0)
    with pytest.raises(sta.Fail, match="twice in max slew"):
        parse(part.replace(first, first + first, 1))
    with pytest.raises(sta.Fail, match="section 'max capacitance' twice"):
        parse(part.replace(f"\n{sta.LIMITS_END}", f"\nmax capacitance\n{sta.LIMITS_END}"))
    with pytest.raises(sta.Fail, match="not limit - value"):
        parse(re.sub(r"^(Slack\s+)(\d)\.", r"\g<1>9\2.", part, count=1, flags=re.M))
    with pytest.raises(sta.Fail, match="marked VIOLATED"):
        parse(part.replace("(MET)", "(VIOLATED)", 1))
    for k in sta.LIMIT_CHECKS:
        pin = sorted(required[k])[0]
        r = copy.deepcopy(rep)
        del r[k][pin]
        with pytest.raises(sta.Fail, match="not checked by STA"):
            sta.check_limits(spec, r, limits, required, nets)
        r = copy.deepcopy(rep)
        r[k][pin]["limit"] += 3 * sta.LIMIT_TOL
        with pytest.raises(sta.Fail, match="not the least"):
            sta.check_limits(spec, r, limits, required, nets)
        r = copy.deepcopy(rep)
        r[k]["nosuch/P"] = dict(rep[k][pin])
        with pytest.raises(sta.Fail, match="no limit for"):
            sta.check_limits(spec, r, limits, required, nets)


def test_product_summary_has_limits():
    f = ROOT / "build/block/sta/sta_summary.json"
    if not f.is_file():
        pytest.fail(f"{f} missing: run make block first")
    for c, v in json.loads(f.read_text())["corners"].items():
        for k in ("max_transition", "max_capacitance"):
            lim = v["limits"][k]
            assert lim["violations"] == [] and lim["worst_slack"] >= 0 and lim["value"] <= lim["limit"], (c, k)


# ------------------------------------------------------------------ both latch kinds (stand-in)
def test_read_path_of_a_strong_word():
    """A stand-in until the strong latch's Liberty is in the library: with word 3 named strong in a spec copy,
    the read path of word 3 must go through llsc__dlxz_4 (the product report's cell name replaced, the weak
    latch's tables standing in); the unchanged report (a weak latch there) then fails, and so does the replaced
    one under the product spec."""
    from block import gen, sta
    from block import netlist as vnet
    spec, text, table_of, tol, _ = _product()
    strong = copy.deepcopy(spec)
    strong["block"]["strong_words"] = [3]
    smod = vnet.parse(gen.netlist_text(strong))
    pmod = vnet.read(gen.NETLIST)

    def weak_tables(cell, out_pin, in_pin, ttype):
        return table_of("llsc__dlxz_1" if cell == "llsc__dlxz_4" and out_pin == "Z" and in_pin == "TE" else cell,
                        out_pin, in_pin, ttype)
    rep = _path(text)
    r = copy.deepcopy(rep)
    for p in r["points"]:
        if p["pin"].startswith("lat_w3_"):
            p["cell"] = "llsc__dlxz_4"
    sta.check_read_path(strong, smod, r, KEY, "rise", weak_tables, tol)
    with pytest.raises(sta.Fail, match="not one source instance"):
        sta.check_read_path(strong, smod, rep, KEY, "rise", weak_tables, tol)
    with pytest.raises(sta.Fail, match="not one source instance"):
        sta.check_read_path(spec, pmod, r, KEY, "rise", table_of, tol)


@pytest.mark.xfail(strict=True, reason="listed miss: the latch Liberty gives its 3-state output Z no pin capacitance, "
                   "so STA leaves the other drivers' off-state capacitance out of a shared net's load")
@pytest.mark.parametrize("corner", CORNERS)
def test_bitline_drivers_have_pin_capacitance(corner):
    """Every 3-state driver on a shared net (the latches and repeaters) must give its output pin a capacitance
    in the Liberty: OpenSTA adds a disabled driver's pin capacitance to the net's load only from there, and
    max capacitance and max transition are judged on that load. The weak latch's Z has none today (an ngspice
    run of its extracted netlist with TE low, Z ramped, gave about 1.2 fF at tt and ss)."""
    from views import liberty as LB
    from block import gen
    from block.library import ROLES, load_spec, paths, word_latch
    spec = load_spec()
    lib = LB.read(paths(spec)["lib"][corner])
    cells = {word_latch(spec, w) for w in range(int(spec["block"]["words"]))}
    if gen.repeater_instances(spec):
        cells.add(ROLES["repeater"])
    missing = [c for c in sorted(cells) if lib.group("cell", c).group("pin", "Z").get("capacitance") is None]
    assert missing == [], f"{corner}: no capacitance on the Z pin of {missing}"
