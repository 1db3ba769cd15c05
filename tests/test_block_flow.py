"""Block flow (block/run.py, block/platform.py, block/library.py, block/gen.py, block/netlist.py, block/v2spice.py).

The product's flow runs once, in `make block` (python -m block.run); the tests here read its results in
build/block (a missing input fails) or check single steps on made-up inputs. The flow runs again only in
test_flow_without_dont_touch_loses_drivers_and_is_caught, on a copy with tests/cases/block_no_dont_touch.patch
applied (about 1.5 minutes on 2 cores: the flow, then the sign-off of its GDS). The other damaged copies fail
before the flow starts (a few seconds each); the rest take well under a second each.
"""
import json
import re
from pathlib import Path

import pytest

from conftest import PY, ROOT, apply_patch, make_copy, record_damage, run
from damage_helpers import gate_verdict

RES = ROOT / "build/block/results/llsc/llsc_blk/base"
LOGS = ROOT / "build/block/logs/llsc/llsc_blk/base"


def _need(p):
    if not Path(p).exists():
        pytest.fail(f"{p} missing: run make block (python -m block.run) first")


def _caught(fault, gate, caught, out):
    """record_damage with the gate's last FAIL line (and the lines indented under it) as the detail."""
    lines = out.splitlines()
    fails = [i for i, l in enumerate(lines) if l.startswith("FAIL")]
    detail = "no FAIL line"
    if fails:
        i = fails[-1]
        detail = gate_verdict(" ".join([lines[i]] + [l.strip() for l in lines[i + 1:i + 4] if l.startswith("  ")]))
    record_damage(fault, gate, caught, detail)
    assert caught, out[-3000:]


# ------------------------------------------------------------------ the product's run (make block)
def test_product_run_summary():
    """build/block/run_summary.json is written only by a passing run."""
    _need(ROOT / "build/block/run_summary.json")
    from block import gen
    from block.library import load_spec
    spec = load_spec()
    b = spec["block"]
    summ = json.loads((ROOT / "build/block/run_summary.json").read_text())
    assert summ["instances"]["latch_drivers"] == b["words"] * b["bits"]
    # latches, repeaters, decoder gates, read buffers, tie
    assert summ["instances"]["source_instances"] == (b["words"] * b["bits"] + len(gen.repeater_instances(spec))
                                                     + len(gen.decoder_instances(spec)) + b["bits"] + 1)
    assert summ["instances"]["taps"] > 0


# ------------------------------------------------------------------ damaged copies that fail before the flow
def test_run_fails_when_cell_files_missing(tmp_path):
    """A copy without build/gds and build/lib (no cell GDS, no merged Liberty): FAIL before the flow."""
    d = make_copy(tmp_path / "repo")
    rc, out = run([PY, "-m", "block.run"], cwd=d, timeout=300)
    _caught("block: cell GDS and merged Liberty missing", "block.run",
            rc != 0 and "FAIL block" in out and "missing library inputs" in out and ".gds" in out
            and "llsc__tt.lib" in out, out)


def test_run_fails_when_one_cell_gds_missing(tmp_path):
    """A copy with every input but the latch's GDS: FAIL naming that file only."""
    _need(ROOT / "build/gds")
    _need(ROOT / "build/lib")
    d = make_copy(tmp_path / "repo", with_build=("gds", "lib"))
    (d / "build/gds/llsc__dlxz_1.gds").unlink()
    rc, out = run([PY, "-m", "block.run"], cwd=d, timeout=300)
    listed = re.findall(r"\S+/build/\S+", out)
    _caught("block: latch GDS missing", "block.run",
            rc != 0 and "missing library inputs" in out and listed == [str(d / "build/gds/llsc__dlxz_1.gds")], out)


def test_run_fails_when_committed_netlist_truncated(tmp_path):
    d = make_copy(tmp_path / "repo")
    p = d / "block/src/llsc_blk.v"
    lines = p.read_text().splitlines(keepends=True)
    p.write_text("".join(lines[:-4]))
    rc, out = run([PY, "-m", "block.run"], cwd=d, timeout=300)
    _caught("block: source netlist truncated", "block.run",
            rc != 0 and "FAIL block" in out and "block/src/llsc_blk.v differs from the spec's" in out, out)


def test_gen_check_passes_and_fails_on_spec_change(tmp_path):
    rc, out = run([PY, "-m", "block.gen", "--check"], timeout=60)
    assert rc == 0 and out.startswith("PASS"), out
    d = make_copy(tmp_path / "repo")
    s = d / "spec/library.yaml"
    # 8 words: a power of 2 (the decoder's) and a multiple of the spec's segment_words (2)
    s.write_text(re.sub(r"^(  words: )4$", r"\g<1>8", s.read_text(), flags=re.M))
    rc, out = run([PY, "-m", "block.gen", "--check"], cwd=d, timeout=60)
    _caught("block: spec words 4 -> 8, sources not regenerated", "block.gen --check",
            rc != 0 and "llsc_blk.v differs" in out, out)
    # 6 words: no decoder for it, refused loudly
    s.write_text(re.sub(r"^(  words: )8$", r"\g<1>6", s.read_text(), flags=re.M))
    rc, out = run([PY, "-m", "block.gen", "--check"], cwd=d, timeout=60)
    _caught("block: spec words 6 (not a power of 2)", "block.gen --check",
            rc != 0 and "power of 2" in out, out)


def test_flow_without_dont_touch_loses_drivers_and_is_caught(tmp_path):
    """Deliberate test bug tests/cases/block_no_dont_touch.patch: without dont_touch the flow's floorplan
    removes all but one 3-state driver per bit-line and still ends clean. block/run.py must FAIL on the
    instance check, and the LVS of the flow's GDS against the source must FAIL on its own as well (the two DRC
    checks of the same sign-off run pass). About 1.5 minutes on 2 cores."""
    _need(ROOT / "build/gds")
    _need(ROOT / "build/lib")
    d = make_copy(tmp_path / "repo", with_build=("gds", "lib"))
    apply_patch(d, "block_no_dont_touch.patch")
    rc, out = run([PY, "-m", "block.run"], cwd=d, timeout=3600)
    _caught("block: no dont_touch (block_no_dont_touch.patch)", "block.run",
            rc != 0 and "FAIL block" in out and "missing from the final DEF" in out, out)
    gds = d / "build/block/results/llsc/llsc_blk/base/6_final.gds"
    assert gds.is_file(), "the flow itself ended clean and wrote its GDS"
    rc, out = run([PY, "-m", "block.signoff_block", "--gds", str(gds), "--out", str(tmp_path / "so")],
                  cwd=d, timeout=1200)
    _caught("block: no dont_touch (block_no_dont_touch.patch)", "block.signoff_block lvs",
            rc != 0 and "FAIL block_signoff llsc_blk: lvs failed" in out and "LVS:" in out, out)


# ------------------------------------------------------------------ single checks of block/run.py
def test_instances_product_passes_and_damage_fails():
    _need(RES / "6_final.def")
    from block import gen, netlist as vnet
    from block.library import load_spec
    from block.run import Fail, check_instances, parse_def
    spec = load_spec()
    mod = vnet.read(gen.NETLIST)
    d = parse_def(RES / "6_final.def")
    assert check_instances(spec, mod, d)["latch_drivers"] == spec["block"]["words"] * spec["block"]["bits"]
    # one latch driver removed from the DEF (and from its bit-line)
    d2 = parse_def(RES / "6_final.def")
    del d2["components"]["lat_w2_b0"]
    d2["nets"]["bl0"] = [c for c in d2["nets"]["bl0"] if c[0] != "lat_w2_b0"]
    with pytest.raises(Fail, match="missing from the final DEF"):
        check_instances(spec, mod, d2)
    # a buffer the source does not have
    d3 = parse_def(RES / "6_final.def")
    d3["components"]["input1"] = d3["components"]["rbuf_b0"]
    with pytest.raises(Fail, match="the source does not have"):
        check_instances(spec, mod, d3)
    # a driver of another master
    d4 = parse_def(RES / "6_final.def")
    d4["components"]["lat_w0_b1"] = ("some_other_cell",) + d4["components"]["lat_w0_b1"][1:]
    with pytest.raises(Fail, match="masters changed"):
        check_instances(spec, mod, d4)
    # one decoder gate of each kind missing, or of another master
    for inst in ("inv_ra0", "dec_te_w1", "dec_gate_w2"):
        d7 = parse_def(RES / "6_final.def")
        del d7["components"][inst]
        with pytest.raises(Fail, match=rf"missing from the final DEF: \['{inst}'\]"):
            check_instances(spec, mod, d7)
        d8 = parse_def(RES / "6_final.def")
        d8["components"][inst] = ("llsc__buf_2",) + d8["components"][inst][1:]
        with pytest.raises(Fail, match=f"masters changed: \\['{inst} is llsc__buf_2"):
            check_instances(spec, mod, d8)
    # one driver taken off its shared net (its bit-line segment, or the bit-line), the rest on theirs
    net = gen.latch_net(spec, 1, 1)
    d5 = parse_def(RES / "6_final.def")
    d5["nets"][net] = [c for c in d5["nets"][net] if c[0] != "lat_w1_b1"]
    with pytest.raises(Fail, match=rf"^bit-line {net} drivers"):
        check_instances(spec, mod, d5)
    # one repeater taken off the bit-line it drives (split bit-lines only)
    for r in gen.repeater_instances(spec)[:1]:
        bl = next(n for n, drv in gen.bitline_drivers(spec).items() if r in drv)
        d6 = parse_def(RES / "6_final.def")
        d6["nets"][bl] = [c for c in d6["nets"][bl] if c[0] != r]
        with pytest.raises(Fail, match=rf"^bit-line {bl} drivers"):
            check_instances(spec, mod, d6)


def test_parse_def_garbled_and_missing(tmp_path):
    from block.run import Fail, parse_def
    with pytest.raises(Fail, match="no such file"):
        parse_def(tmp_path / "none.def")
    _need(RES / "6_final.def")
    text = (RES / "6_final.def").read_text()
    bad = tmp_path / "bad.def"
    bad.write_text(text.replace("END COMPONENTS", "END COMPNENTS"))
    with pytest.raises(Fail):
        parse_def(bad)


def _def_rows(taps_x):
    """Made-up DEF content: one row at y=0, tap cells (width 0.48 um) at the given x (dbu)."""
    comps = {f"t{i}": ("TAP", x, 0, "N") for i, x in enumerate(taps_x)}
    return {"units": 1000, "components": comps, "rows": [("ROW_0", "s", 0, 0, 100, 480)], "nets": {}}


def test_tap_gap_limit_both_sides(monkeypatch):
    from block import run as R
    from block.library import load_spec
    spec = load_spec()
    monkeypatch.setattr(R, "role_cells", lambda: {"tap": "TAP", "fill": []})
    lef = "MACRO TAP\n  SIZE 0.480000 BY 3.330000 ;\nEND TAP\n"
    limit = int(round(spec["template"]["tap_spacing_max"] * 1000))
    assert R.check_taps(spec, _def_rows([0, limit]), lef) == pytest.approx(limit / 1000)
    with pytest.raises(R.Fail, match="apart"):
        R.check_taps(spec, _def_rows([0, limit + 5]), lef)
    # one row of several too far apart: fails, naming that row only
    d = _def_rows([0, limit])
    d["rows"].append(("ROW_1", "s", 0, 3330, 100, 480))
    d["components"].update({"u0": ("TAP", 0, 3330, "FS"), "u1": ("TAP", limit + 5, 3330, "FS")})
    with pytest.raises(R.Fail, match="ROW_1") as e:
        R.check_taps(spec, d, lef)
    assert "ROW_0" not in str(e.value)
    with pytest.raises(R.Fail, match="no tap"):
        R.check_taps(spec, _def_rows([]), lef)


def test_tap_gap_max_unequal_gaps_both_orders(monkeypatch):
    """check_taps returns the greatest gap: unequal gaps (10 and 15 um, both under the limit) in one row, in
    both orders, and over two rows (12 and 18 um) in both orders; a least value in its place gives 10 or 12."""
    from block import run as R
    from block.library import load_spec
    spec = load_spec()
    monkeypatch.setattr(R, "role_cells", lambda: {"tap": "TAP", "fill": []})
    lef = "MACRO TAP\n  SIZE 0.480000 BY 3.330000 ;\nEND TAP\n"
    assert spec["template"]["tap_spacing_max"] > 18
    assert R.check_taps(spec, _def_rows([0, 10000, 25000]), lef) == pytest.approx(15.0)
    assert R.check_taps(spec, _def_rows([0, 15000, 25000]), lef) == pytest.approx(15.0)
    for first, second in ((12000, 18000), (18000, 12000)):
        d = _def_rows([0, first])
        d["rows"].append(("ROW_1", "s", 0, 3330, 100, 480))
        d["components"].update({"u0": ("TAP", 0, 3330, "FS"), "u1": ("TAP", second, 3330, "FS")})
        assert R.check_taps(spec, d, lef) == pytest.approx(18.0)


def test_taps_and_router_product():
    _need(RES / "6_final.def")
    from block import platform
    from block.library import load_spec
    from block.run import check_router_drc, check_taps, parse_def
    spec = load_spec()
    lef = (platform.PLATFORM_DIR / "lef" / "llsc_cells.lef").read_text()
    assert check_taps(spec, parse_def(RES / "6_final.def"), lef) <= spec["template"]["tap_spacing_max"]
    assert check_router_drc(LOGS) == 0


def test_router_drc_count(tmp_path):
    from block.run import Fail, check_router_drc
    log, js = tmp_path / "5_2_route.log", tmp_path / "5_2_route.json"
    log.write_text("[INFO DRT-0199]   Number of violations = 0.\n")
    js.write_text(json.dumps({"detailedroute__route__drc_errors": 0}))
    assert check_router_drc(tmp_path) == 0
    log.write_text("[INFO DRT-0199]   Number of violations = 3.\n[INFO DRT-0199]   Number of violations = 1.\n")
    with pytest.raises(Fail, match="1 violations"):
        check_router_drc(tmp_path)
    log.write_text("[INFO DRT-0199]   Number of violations = 0.\n")
    js.write_text(json.dumps({"detailedroute__route__drc_errors": 1}))
    with pytest.raises(Fail, match=r"1 \(metrics\)"):
        check_router_drc(tmp_path)
    js.write_text(json.dumps({}))
    with pytest.raises(Fail, match="no detailedroute"):
        check_router_drc(tmp_path)
    log.write_text("routing done\n")
    with pytest.raises(Fail, match="no 'Number of violations'"):
        check_router_drc(tmp_path)
    log.unlink()
    with pytest.raises(Fail, match="missing"):
        check_router_drc(tmp_path)


def test_gds_layer_check(tmp_path):
    _need(RES / "6_final.gds")
    import klayout.db as kdb
    from block.library import load_spec, paths
    from block.run import Fail, check_layers_and_copy_pins
    spec = load_spec()
    cells = paths(spec)["gds"]
    info = check_layers_and_copy_pins(RES / "6_final.gds", cells, "llsc_blk", tmp_path / "ok.gds")
    assert info["pin_shapes_copied"] > 0
    ly = kdb.Layout()
    ly.read(str(tmp_path / "ok.gds"))
    top = ly.cell("llsc_blk")
    for num in (69, 70, 72):    # every pin shape now has drawing metal under it
        pin, drw = ly.find_layer(num, 16), ly.find_layer(num, 20)
        if pin is None:
            continue
        covered = kdb.Region(top.shapes(pin)) - kdb.Region(top.shapes(drw))
        assert covered.is_empty()
    # routing written on layer 1 datatype 0 (the failure the explicit layer map fixes): FAIL
    ly = kdb.Layout()
    ly.read(str(RES / "6_final.gds"))
    ly.cell("llsc_blk").shapes(ly.layer(1, 0)).insert(kdb.Box(0, 0, 1000, 140))
    bad = tmp_path / "bad.gds"
    ly.write(str(bad))
    with pytest.raises(Fail, match=r"\(1, 0\)"):
        check_layers_and_copy_pins(bad, cells, "llsc_blk", tmp_path / "x.gds")
    with pytest.raises(Fail, match="missing"):
        check_layers_and_copy_pins(tmp_path / "none.gds", cells, "llsc_blk", tmp_path / "x.gds")


def test_num_cores_cap(monkeypatch):
    from block.run import Fail, num_cores
    monkeypatch.setenv("LLSC_BLOCK_MAX_CORES", "1")
    assert num_cores() == 1
    monkeypatch.setenv("LLSC_BLOCK_MAX_CORES", "many")
    with pytest.raises(Fail):
        num_cores()
    monkeypatch.setenv("LLSC_BLOCK_MAX_CORES", "0")
    with pytest.raises(Fail):
        num_cores()


def test_supply_connections_product_and_damage():
    _need(RES / "6_final.def")
    from block import gen, netlist as vnet, platform
    from block.run import Fail, check_supplies, parse_def
    mod = vnet.read(gen.NETLIST)
    lef = (platform.PLATFORM_DIR / "lef" / "llsc_cells.lef").read_text()
    d = parse_def(RES / "6_final.def")
    assert check_supplies(mod, d, lef) > 0
    # the ground pins of every instance not on the ground net
    d["specials"] = {"VPWR": [("*", "VPWR"), ("*", "VPB")], "VGND": [("*", "VNB")]}
    with pytest.raises(Fail, match="VGND on None"):
        check_supplies(mod, d, lef)
    # one instance's power pin on the ground net, the rest right
    d["specials"] = {"VPWR": [("*", "VPB")] + [(i, "VPWR") for _, i, _ in mod.insts if i != "rbuf_b1"],
                     "VGND": [("*", "VNB"), ("*", "VGND"), ("rbuf_b1", "VPWR")]}
    with pytest.raises(Fail, match=r"^1 supply connections wrong.*rbuf_b1/VPWR on VGND"):
        check_supplies(mod, d, lef)


# ------------------------------------------------------------------ cell roles, netlist reader, v2spice
def test_roles_against_spec():
    from block.library import ROLES, load_spec, role_cells
    spec = load_spec()
    assert role_cells(spec) == ROLES
    for key, val in (("tap_cell", "llsc__tap_2"), ("fill_cells", ["llsc__fill_1"])):
        bad = load_spec()
        bad["template"][key] = val
        with pytest.raises(SystemExit, match=f"template.{key}"):
            role_cells(bad)
    bad = load_spec()
    del bad["cells"]["llsc__conb_1"]
    with pytest.raises(SystemExit, match="llsc__conb_1"):
        role_cells(bad)


def test_netlist_reader_rejects_garbled():
    from block.netlist import NetlistError, parse
    good = (ROOT / "block/src/llsc_blk.v").read_text()
    from block import gen
    from block.library import load_spec
    spec = load_spec()
    b = spec["block"]
    m = parse(good)
    # latches, repeaters, decoder gates, read buffers, tie
    assert len(m.insts) == (b["words"] * b["bits"] + len(gen.repeater_instances(spec))
                            + len(gen.decoder_instances(spec)) + b["bits"] + 1)
    assert re.search(r"^  wire [^;]*;", good, re.M)
    for bad in (good.replace("endmodule", ""),                      # truncated
                good.replace(".Z(bl0)", ".Z(bl9)", 1),               # undeclared net
                good.replace(".D(d[0])", ".D(d[7])", 1),             # bit outside the port
                good.replace(".D(d[0])", ".D(1'b0)", 1),             # constant
                re.sub(r"^(  wire [^;]*);", r"\1", good, count=1, flags=re.M),   # missing ;
                good + "module x (a);\n"):                          # text after endmodule
        with pytest.raises(NetlistError):
            parse(bad)


def test_v2spice_supplies_and_errors(tmp_path):
    from block.netlist import NetlistError, parse
    from block.v2spice import convert, read_subckts
    cdl = tmp_path / "c.cdl"
    cdl.write_text(".subckt llsc__buf_2 A VGND VNB VPB VPWR X\n.ends\n")
    m = parse("module t (a, y);\n input a;\n output y;\n llsc__buf_2 u (.A(a), .X(y));\nendmodule\n")
    text = convert(m, read_subckts([cdl]))
    assert "Xu a VGND VGND VPWR VPWR y llsc__buf_2" in text
    assert ".subckt t a y VPWR VGND" in text
    m2 = parse("module t (a, y);\n input a;\n output y;\n llsc__buf_2 u (.A(a));\nendmodule\n")
    with pytest.raises(NetlistError, match="not connected"):
        convert(m2, read_subckts([cdl]))
    m3 = parse("module t (a, y);\n input a;\n output y;\n llsc__inv_1 u (.A(a), .Y(y));\nendmodule\n")
    with pytest.raises(NetlistError, match="no .subckt"):
        convert(m3, read_subckts([cdl]))
    with pytest.raises(NetlistError, match="no such file"):
        read_subckts([tmp_path / "none.cdl"])


# ------------------------------------------------------------------ bit-line columns and both latch kinds
def test_bitline_columns_product():
    """Each bit's latches (words 0 up, each segment followed by its repeater) and read buffer sit in one column
    of the routed DEF (block/place_columns.tcl): one x, consecutive rows from the bottom, short lines."""
    _need(RES / "6_final.def")
    from block import gen
    from block.library import load_spec
    from block.run import parse_def
    spec = load_spec()
    d = parse_def(RES / "6_final.def")
    row_ys = sorted({r[3] for r in d["rows"]})
    xs = []
    for col in gen.column_instances(spec):
        pos = [d["components"][i][1:3] for i in col]
        assert len({x for x, _ in pos}) == 1, (col, pos)
        rows = [row_ys.index(y) for _, y in pos]
        assert rows == list(range(rows[0], rows[0] + len(col))), (col, pos)
        xs.append(pos[0][0])
    assert len(set(xs)) == len(xs)


def test_gen_strong_words_standin():
    """Strong words: a spec copy naming word 3 strong writes
    llsc__dlxz_4 for word 3 only, the flow's cell list gains it, and the final-DEF instance check wants that
    master there (the product DEF, weak in word 3, fails; with word 3's masters renamed it passes). Words out of
    range, repeated or not numbers are refused."""
    import copy
    _need(RES / "6_final.def")
    from block import gen, netlist as vnet
    from block.library import ROLES, load_spec, used_cells
    from block.run import Fail, check_instances, parse_def
    spec = load_spec()
    assert spec["block"]["strong_words"] == []
    strong = copy.deepcopy(spec)
    strong["block"]["strong_words"] = [3]
    text = gen.netlist_text(strong)
    cells = {i: c for c, i in re.findall(r"^  (\S+) (lat_w\d_b\d) ", text, re.M)}
    assert cells and all(c == ("llsc__dlxz_4" if i.startswith("lat_w3_") else "llsc__dlxz_1")
                         for i, c in cells.items()), cells
    assert gen.netlist_text(spec) == gen.NETLIST.read_text()
    assert ROLES["latch_strong"] in used_cells(strong)
    mod = vnet.parse(text)
    d = parse_def(RES / "6_final.def")
    with pytest.raises(Fail, match="masters changed"):
        check_instances(strong, mod, d)
    for i in [i for i in d["components"] if i.startswith("lat_w3_")]:
        d["components"][i] = ("llsc__dlxz_4",) + d["components"][i][1:]
    assert check_instances(strong, mod, d)["latch_drivers"] == 8
    for bad in ([4], [1, 1], ["a"], [True], 3):
        b = copy.deepcopy(spec)
        b["block"]["strong_words"] = bad
        with pytest.raises(SystemExit, match="strong_words"):
            gen.netlist_text(b)


def test_gen_segments():
    """The product's split bit-lines: every shared net has at least two 3-state drivers, each latch drives its
    segment and each segment one repeater onto the bit-line; segment sizes that do not divide the words, or
    below 2, are refused; segment_words = words gives the unsplit bit-line (no ts port, no repeater)."""
    import copy
    from block import gen
    from block.library import load_spec
    spec = load_spec()
    n, S = gen.segment_words(spec), gen.segments(spec)
    drv = gen.bitline_drivers(spec)
    assert all(len(v) >= 2 for v in drv.values()), drv
    for k in range(spec["block"]["bits"]):
        for w in range(spec["block"]["words"]):
            chain = gen.read_chain(spec, w, k)
            assert chain[0] == f"lat_w{w}_b{k}" and chain[-1] == f"rbuf_b{k}"
            if S > 1:
                assert chain[1] == f"rep_s{w // n}_b{k}" and chain[0] in drv[f"bl{k}_s{w // n}"]
                assert chain[1] in drv[f"bl{k}"]
    one = copy.deepcopy(spec)
    one["block"]["segment_words"] = one["block"]["words"]
    assert gen.repeater_instances(one) == [] and "ts_s" not in gen.netlist_text(one)
    assert "rep_" not in gen.netlist_text(one)
    for bad in (3, 1, 0, 8, "2", True):    # 3 does not divide 4, 8 is over the words
        b = copy.deepcopy(spec)
        b["block"]["segment_words"] = bad
        with pytest.raises(SystemExit, match="segment_words"):
            gen.netlist_text(b)


def test_block_uses_every_cell():
    """The routed block holds an instance of every cell of the spec: the logic cells from the source netlist,
    the tap and fill cells from the flow."""
    _need(RES / "6_final.def")
    from block.library import load_spec
    from block.run import parse_def
    spec = load_spec()
    masters = {m[0] for m in parse_def(RES / "6_final.def")["components"].values()}
    assert set(spec["cells"]) <= masters, sorted(set(spec["cells"]) - masters)
