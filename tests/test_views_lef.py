"""LEF from GDS (views/lef.py), the LEF reader, and the SITE block for the technology LEF
(views/techlef_site.py). Inputs are made-up GDS files (views/synthetic.py) and one kit cell copied into a
temporary folder. Run time: about 10 s."""
import copy
import os
import re
from pathlib import Path

import klayout.db as db
import pytest

from conftest import PY, ROOT, run
from views import lef as L
from views import synthetic as S
from views import techlef_site as T
from views.common import ViewError, load_spec

SPEC = load_spec(ROOT)
CELL = "llsc__dlxz_1"


def _gds(tmp_path, cell=CELL, spec=SPEC, **kw):
    return S.write_gds(tmp_path / f"{cell}.gds", cell, spec, **kw)


def test_latch_lef_content(tmp_path):
    text = L.generate(CELL, _gds(tmp_path), SPEC)
    m = L.parse_lef(text)["macros"][CELL]
    assert m["pin_order"] == SPEC["cells"][CELL]["pins"]
    assert m["site"] == SPEC["template"]["site"]["name"]
    assert m["class"] == "CORE" and m["origin"] == (0, 0) and m["symmetry"] == "X Y"
    assert m["size"] == (5 * 480, 3330)          # 4 signal pins + 1 = 5 sites in the made-up layout
    assert m["pins"]["Z"]["direction"] == "OUTPUT TRISTATE"
    for p in ("D", "GATE", "TE"):
        assert m["pins"][p]["direction"] == "INPUT" and m["pins"][p]["use"] == "SIGNAL"
    assert m["pins"]["VPWR"]["use"] == "POWER" and m["pins"]["VGND"]["use"] == "GROUND"
    assert m["pins"]["VPB"]["ports"] == {"nwell": [(-190, 1580, 2590, 3520)]}
    assert m["pins"]["VNB"]["ports"] == {"pwell": [(0, 0, 2400, 245)]}
    assert m["pins"]["VGND"]["ports"] == {"met1": [(0, -240, 2400, 240)]}
    assert m["pins"]["VPWR"]["ports"] == {"met1": [(0, 3090, 2400, 3570)]}
    # D on the first li1 track (x = 0.24), 0.17 wide
    assert m["pins"]["D"]["ports"] == {"li1": [(155, 675, 325, 1915)]}
    assert "  SITE llsc_site ;" in text and "RECT 0.155 0.675 0.325 1.915 ;" in text
    # obstructions: li1 rails and the internal L shape; the internal met1 strap
    assert (0, -85, 2400, 85) in m["obs"]["li1"] and (0, 3245, 2400, 3415) in m["obs"]["li1"]
    assert m["obs"]["met1"] == [(200, 2335, 2200, 2475)]


def test_output_is_deterministic(tmp_path):
    g = _gds(tmp_path)
    assert L.generate(CELL, g, SPEC) == L.generate(CELL, g, SPEC)
    g2 = S.write_gds(tmp_path / "again" / f"{CELL}.gds", CELL, SPEC)
    assert L.generate(CELL, g, SPEC) == L.generate(CELL, g2, SPEC)


@pytest.mark.parametrize("cell", list(SPEC["cells"]))
def test_every_spec_cell_shape(tmp_path, cell):
    text = L.generate(cell, _gds(tmp_path, cell), SPEC)
    m = L.parse_lef(text)["macros"][cell]
    assert m["pin_order"] == SPEC["cells"][cell]["pins"]


def test_kit_cell_rails_and_size_match_the_kit_lef(tmp_path):
    """einvp_1 of sky130_fd_sc_hs: its GDS copied into tmp_path (prBoundary moved from 236/0 to 235/4);
    the VPWR/VGND rails and SIZE that views.lef writes from it must equal those of the kit's own LEF."""
    fh = os.environ.get("FLOW_HOME")
    assert fh, "FLOW_HOME is not set"
    name = "sky130_fd_sc_hs__einvp_1"
    src = db.Layout()
    src.read(str(Path(fh) / "platforms/sky130hs/gds/sky130_fd_sc_hs.gds"))
    out = db.Layout()
    out.dbu = src.dbu
    out.create_cell(name).copy_tree(src.cell(name))
    out.move_layer(out.find_layer(236, 0), out.layer(235, 4))
    g = tmp_path / f"{name}.gds"
    out.write(str(g))
    spec = copy.deepcopy(SPEC)
    spec["cells"][name] = {"pins": ["A", "TE", "VGND", "VNB", "VPB", "VPWR", "Z"], "inputs": ["A", "TE"],
                           "outputs": ["Z"], "three_state": {"pin": "Z", "enable": "TE"}}
    ours = L.parse_lef(L.generate(name, g, spec))["macros"][name]
    kit_text = (Path(fh) / "platforms/sky130hs/lef/sky130_fd_sc_hs_merged.lef").read_text()
    blk = kit_text[kit_text.index(f"MACRO {name}\n"):kit_text.index(f"END {name}\n")]
    assert "SIZE  2.400000 BY  3.330000" in blk and ours["size"] == (2400, 3330)
    assert "RECT 0.000000 3.085000 2.400000 3.575000" in blk
    assert ours["pins"]["VPWR"]["ports"]["met1"] == [(0, 3085, 2400, 3575)]
    assert "RECT 0.000000 -0.245000 2.400000 0.245000" in blk
    assert ours["pins"]["VGND"]["ports"]["met1"] == [(0, -245, 2400, 245)]


# ------------------------------------------------------------------------------------ broken GDS
def test_missing_gds_raises(tmp_path):
    with pytest.raises(ViewError, match="missing"):
        L.generate(CELL, tmp_path / "none.gds", SPEC)


def test_garbled_gds_raises(tmp_path):
    g = tmp_path / "bad.gds"
    g.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"garbage" * 20)
    with pytest.raises(ViewError):
        L.generate(CELL, g, SPEC)
    g2 = _gds(tmp_path)
    g2.write_bytes(g2.read_bytes()[: len(g2.read_bytes()) // 2])
    with pytest.raises(ViewError):
        L.generate(CELL, g2, SPEC)


def test_label_off_its_shape_raises(tmp_path):
    with pytest.raises(ViewError, match="lies on no li1 pin shape"):
        L.generate(CELL, _gds(tmp_path, move_pin="GATE"), SPEC)


def _edit(gds, fn):
    ly = db.Layout()
    ly.read(str(gds))
    fn(ly, ly.cell(CELL))
    ly.write(str(gds))
    return gds


def test_unlabelled_pin_shape_raises(tmp_path):
    g = _edit(_gds(tmp_path), lambda ly, c: c.shapes(ly.layer(67, 16)).insert(db.Box(3000, 500, 3170, 900)))
    with pytest.raises(ViewError, match="carries no pin label"):
        L.generate(CELL, g, SPEC)


def test_shape_with_two_pin_labels_raises(tmp_path):
    g = _edit(_gds(tmp_path), lambda ly, c: c.shapes(ly.layer(67, 5)).insert(db.Text("GATE", db.Trans(240, 1000))))
    with pytest.raises(ViewError, match="several pins"):
        L.generate(CELL, g, SPEC)


def test_label_not_in_spec_raises(tmp_path):
    g = _edit(_gds(tmp_path), lambda ly, c: c.shapes(ly.layer(67, 5)).insert(db.Text("Q", db.Trans(240, 1000))))
    with pytest.raises(ViewError, match="not a pin of the spec"):
        L.generate(CELL, g, SPEC)


def test_missing_pin_raises(tmp_path):
    def drop(ly, c):
        c.shapes(ly.layer(64, 5)).clear()
    with pytest.raises(ViewError, match="VPB"):
        L.generate(CELL, _edit(_gds(tmp_path), drop), SPEC)


def test_missing_or_off_origin_boundary_raises(tmp_path):
    def drop(ly, c):
        c.shapes(ly.layer(235, 4)).clear()
    with pytest.raises(ViewError, match="prBoundary"):
        L.generate(CELL, _edit(_gds(tmp_path), drop), SPEC)

    def shift(ly, c):
        s = c.shapes(ly.layer(235, 4))
        s.clear()
        s.insert(db.Box(10, 0, 2410, 3330))
    with pytest.raises(ViewError, match="origin"):
        L.generate(CELL, _edit(_gds(tmp_path / "b"), shift), SPEC)


def test_width_off_the_site_grid_raises(tmp_path):
    def widen(ly, c):
        s = c.shapes(ly.layer(235, 4))
        s.clear()
        s.insert(db.Box(0, 0, 2410, 3330))
    with pytest.raises(ViewError, match="sites"):
        L.generate(CELL, _edit(_gds(tmp_path), widen), SPEC)


def test_cli_writes_and_fails(tmp_path):
    g = _gds(tmp_path)
    out = tmp_path / "o.lef"
    rc, log = run([PY, "-m", "views.lef", CELL, "--gds", str(g), "--out", str(out)])
    assert rc == 0 and log.startswith("PASS") and out.read_text() == L.generate(CELL, g, SPEC), log
    rc, log = run([PY, "-m", "views.lef", CELL, "--gds", str(tmp_path / "none.gds"), "--out", str(out)])
    assert rc != 0 and log.startswith("FAIL") and f"GDS file missing: {tmp_path / 'none.gds'}" in log, log


# ------------------------------------------------------------------------------------ LEF reader
def test_lef_reader_rejects_broken_text(tmp_path):
    text = L.generate(CELL, _gds(tmp_path), SPEC)
    L.parse_lef(text)
    cases = {
        "truncated": text[: len(text) // 2],
        "no END LIBRARY": text.replace("END LIBRARY\n", ""),
        "unknown statement": text.replace("  SYMMETRY X Y ;", "  SYMMETRY X Y ;\n  FOO BAR ;"),
        "RECT with three numbers": text.replace("RECT 0.155 0.675 0.325 1.915 ;", "RECT 0.155 0.675 0.325 ;"),
        "no semicolon": text.replace("RECT 0.155 0.675 0.325 1.915 ;", "RECT 0.155 0.675 0.325 1.915"),
        "not a number": text.replace("RECT 0.155 0.675", "RECT 0.1x5 0.675"),
        "inverted rect": text.replace("RECT 0.155 0.675 0.325 1.915 ;", "RECT 0.325 0.675 0.155 1.915 ;"),
        "duplicate pin": text.replace("  END D\n", "  END D\n  PIN D\n    PORT\n    END\n  END D\n"),
    }
    for what, bad in cases.items():
        with pytest.raises(L.LefError):
            L.parse_lef(bad)
            pytest.fail(f"{what}: accepted")


# ------------------------------------------------------------------------------------ tech LEF SITE
def _tlef():
    fh = os.environ.get("FLOW_HOME")
    assert fh, "FLOW_HOME is not set"
    p = Path(fh) / "platforms/sky130hs/lef/sky130_fd_sc_hs.tlef"
    assert p.is_file()
    return p


def test_site_block_from_spec():
    s = T.site_block(SPEC)
    assert s.splitlines() == ["SITE llsc_site", "  SYMMETRY Y ;", "  CLASS CORE ;", "  SIZE 0.480 BY 3.330 ;",
                              "END llsc_site"]


def test_openroad_reads_tech_lef_with_site_and_our_lef(tmp_path):
    tl = tmp_path / "tech.tlef"
    rc, log = run([PY, "-m", "views.techlef_site", str(_tlef()), str(tl)])
    assert rc == 0, log
    lef = tmp_path / "c.lef"
    lef.write_text(L.generate(CELL, _gds(tmp_path), SPEC))
    tcl = tmp_path / "r.tcl"
    tcl.write_text(f"read_lef {tl}\nread_lef {lef}\n"
                   f"set m [[lindex [[ord::get_db] getLibs] end] findMaster {CELL}]\n"
                   f"puts \"SITE [[$m getSite] getName] PINS [llength [$m getMTerms]]\"\nexit\n")
    rc, log = run(["openroad", "-no_init", "-exit", str(tcl)], cwd=tmp_path, timeout=300)
    assert rc == 0, log
    assert "[ERROR" not in log and "[WARNING" not in log, log
    assert "SITE llsc_site PINS 8" in log, log


def test_tech_lef_site_errors():
    text = _tlef().read_text()
    once = T.add_site(text, SPEC)
    with pytest.raises(ViewError, match="already defines"):
        T.add_site(once, SPEC)
    with pytest.raises(ViewError, match="no LAYER"):
        T.add_site("VERSION 5.7 ;\n", SPEC)
    rc, log = run([PY, "-m", "views.techlef_site", "/nonexistent.tlef", "/tmp/x.tlef"])
    assert rc != 0 and log.startswith("FAIL") and "technology LEF missing: /nonexistent.tlef" in log, log


def test_lef_layer_names_map_to_the_layer_map_and_the_tech_lef(tmp_path):
    """views/lef.py reads each LEF layer from the project layer map's numbers of the same name (drawing, pin
    and label layers of tech/layer_numbers.py), and every layer name it writes into a PORT or OBS, for
    every spec cell, is a pin-carrying layer of that map and a LAYER of the technology LEF (sky130hs, with
    the SITE and well layers views/techlef_site.py adds)."""
    from tech.layer_numbers import PIN_LAYERS, pair
    for name, tbl in L.LEF_LAYER.items():
        pin, label = PIN_LAYERS[name]
        assert (tbl["draw"], tbl["pin"], tbl["label"][0]) == (pair(name), pair(pin), pair(label)), name
    assert L.NWELL["draw"] == pair("nwell") and L.NWELL["label"][0] == pair(PIN_LAYERS["nwell"][1])
    assert L.PWELL["pin"] == pair(PIN_LAYERS["pwell"][0]) and L.PWELL["label"][0] == pair(PIN_LAYERS["pwell"][1])
    assert L.PR_BOUNDARY == pair("prBoundary")
    defined = set(re.findall(r"^LAYER\s+(\S+)\s*$", T.add_site(_tlef().read_text(), SPEC), re.M))
    used = set()
    for cell in SPEC["cells"]:
        m = L.parse_lef(L.generate(cell, _gds(tmp_path, cell), SPEC))["macros"][cell]
        used |= set(m["obs"]).union(*(p["ports"] for p in m["pins"].values()))
    assert used == {"li1", "met1", "nwell", "pwell"}, used
    assert used <= set(PIN_LAYERS) and used <= defined, (used, sorted(defined))
