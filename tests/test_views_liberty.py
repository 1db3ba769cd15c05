"""The project's Liberty reader (views/liberty.py): reads real Liberty, writes it back unchanged, and raises
on every kind of broken text. Run time: about 15 s (one kit library of 20 MB is read twice)."""
import os
from pathlib import Path

import pytest

from conftest import PY, ROOT, run
from views import liberty as LB
from views import synthetic as S
from views.common import load_spec

SPEC = load_spec(ROOT)


def kit_lib() -> Path:
    fh = os.environ.get("FLOW_HOME")
    assert fh, "FLOW_HOME is not set"
    p = Path(fh) / "platforms" / "sky130hs" / "lib" / "sky130_fd_sc_hs__tt_025C_1v80.lib"
    assert p.is_file(), f"kit Liberty missing: {p}"
    return p


def test_reads_kit_library_and_round_trips():
    lib = LB.read(kit_lib())
    assert lib.type == "library"
    cells = lib.groups("cell")
    assert len(cells) > 300
    c = lib.group("cell", "sky130_fd_sc_hs__einvp_1")
    z = c.group("pin", "Z")
    assert z.get("three_state") is not None
    types = sorted(t.get("timing_type") or "" for t in z.groups("timing"))
    assert types == ["", "three_state_disable", "three_state_enable"]
    tm = LB.templates(lib)
    for t in z.groups("timing"):
        for tb in t.groups("cell_rise"):
            d = LB.read_table(tb, tm)
            assert len(d["values"]) == len(d["index_1"])
    again = LB.parse(LB.dumps(lib))
    assert again == lib


def test_synthetic_round_trip_keeps_number_text():
    text = S.liberty_text("llsc__dlxz_1", "tt", SPEC)
    lib = LB.parse(text)
    out = LB.dumps(lib)
    assert LB.parse(out) == lib
    assert "0.211000" in out      # numbers keep their written form


GOOD = 'library ("x") {\n  time_unit : "1ns" ;\n  cell ("c") {\n    area : 1.5 ;\n  }\n}\n'


@pytest.mark.parametrize("bad,needle", [
    ("", "empty"),
    ('library ("x") {\n  time_unit : "1ns" ;\n  cell ("c") {\n    area : 1.5 ;\n', "end of file"),
    ('library ("x") {\n  time_unit : "1ns"\n  cell ("c") {\n  }\n}\n', "expected ';'"),
    ('library ("x") {\n  time_unit : "1ns" ;\n}\n}\n', "after the end of the library"),
    ('library ("x") {\n  time_unit : "1ns ;\n}\n', "string"),
    ('library ("x") {\n  /* comment never closed\n}\n', "comment"),
    ('library ("x") {\n  area 1.5 ;\n}\n', "expected ':' or '('"),
    ('library ("x") {\n  index_1 ("1, 2" "3") ;\n}\n', "expected ',' or ')'"),
    ('library ("x") {\n  index_1 ("1, 2") \n  area : 1 ;\n}\n', "expected ';' or '{'"),
    ('cell ("c") {\n  area : 1 ;\n}\n', "one library group"),
    ('library ("x") {\n  area : ;\n}\n', "expected a value"),
    ('library ("x") {\n  a : b c ;\n}\n', "expected ';'"),
    ('library ("x") {\n  a : 1 ; \\ b : 2 ;\n}\n', "unreadable"),
])
def test_garbled_text_raises(bad, needle):
    with pytest.raises(LB.LibertyError) as e:
        LB.parse(bad)
    assert needle in str(e.value)
    assert "line" in str(e.value)


def test_good_text_parses():
    lib = LB.parse(GOOD)
    assert lib.group("cell", "c").get("area") == "1.5"


def test_truncated_synthetic_liberty_raises_at_every_cut():
    text = S.liberty_text("llsc__dlxz_1", "tt", SPEC)
    n = len(text)
    for frac in (0.1, 0.25, 0.5, 0.75, 0.9, 0.99):
        cut = text[: int(n * frac)]
        with pytest.raises(LB.LibertyError):
            LB.parse(cut)


def test_table_that_does_not_fit_its_index_raises():
    text = S.liberty_text("llsc__dlxz_1", "tt", SPEC)
    loads = SPEC["characterisation"]["loads_pf"]
    full = 'index_2 ("' + ", ".join(f"{v:g}" for v in loads) + '")'
    short = 'index_2 ("' + ", ".join(f"{v:g}" for v in loads[:-1]) + '")'       # one load fewer
    assert full in text
    bad = text.replace(full, short, 2)
    lib = LB.parse(bad)
    tm = LB.templates(lib)
    z = lib.group("cell", "llsc__dlxz_1").group("pin", "Z")
    with pytest.raises(LB.LibertyError):
        for t in z.groups("timing"):
            for tb in t.groups("cell_rise"):
                LB.read_table(tb, tm)


def test_numbers_rejects_non_numbers():
    assert LB.numbers("0.05, 0.2, 0.8") == [0.05, 0.2, 0.8]
    for bad in ("0.1, x", "", "1,,2", "1e"):
        with pytest.raises(LB.LibertyError):
            LB.numbers(bad)


def test_cli_fails_on_missing_and_truncated_file(tmp_path):
    good = S.write_liberty(tmp_path / "g.lib", "llsc__dlxz_1", "tt", SPEC)
    rc, out = run([PY, "-m", "views.liberty", str(good)])
    assert rc == 0 and out.startswith("PASS"), out
    rc, out = run([PY, "-m", "views.liberty", str(tmp_path / "none.lib")])
    assert rc != 0 and out.startswith("FAIL") and f"Liberty file missing: {tmp_path / 'none.lib'}" in out, out
    t = tmp_path / "t.lib"
    t.write_text(good.read_text()[:-40])
    rc, out = run([PY, "-m", "views.liberty", str(t)])
    assert rc != 0 and out.startswith("FAIL") and f"{t}: line" in out and "end of file inside" in out, out
