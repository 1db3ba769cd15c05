"""Merging per-cell views into library files (views/merge.py).

test_product_merge runs the merge on the project's committed views and fails while they are missing. The
other tests use copies filled with made-up views (views/synthetic.py). Run time: about 15 s."""
import os

import pytest

from conftest import PY, ROOT, make_copy, run
from views import lef as L
from views import liberty as LB
from views import synthetic as S
from views.common import load_spec

SPEC = load_spec(ROOT)
CELLS = list(SPEC["cells"])
LOGIC = [c for c, v in SPEC["cells"].items() if v["inputs"] or v["outputs"]]
CORNERS = SPEC["corners"]["liberty_corners"]


def test_product_merge(tmp_path):
    rc, out = run([PY, "-m", "views.merge", "--out-dir", str(tmp_path)], cwd=ROOT)
    assert rc == 0 and out.startswith("PASS merge"), out


@pytest.fixture
def repo(tmp_path):
    r = make_copy(tmp_path / "repo")
    S.populate(r, SPEC)
    return r


def merge(repo, *args):
    return run([PY, "-m", "views.merge", *args], cwd=repo)


def outputs(repo):
    b = repo / "build"
    return [b / "lib" / f"llsc__{k}.lib" for k in CORNERS] + [b / "lef" / "llsc.lef", b / "verilog" / "llsc.v"]


def test_merge_writes_library_files(repo):
    rc, out = merge(repo)
    assert rc == 0 and out.startswith("PASS merge"), out
    for p in outputs(repo):
        assert p.is_file(), p
    for k in CORNERS:
        lib = LB.read(repo / "build" / "lib" / f"llsc__{k}.lib")
        assert lib.name == f"llsc__{k}"
        assert [c.name for c in lib.groups("cell")] == sorted(LOGIC)
        one = LB.read(repo / "cells" / "llsc__dlxz_1" / f"llsc__dlxz_1__{k}.lib")
        assert lib.group("cell", "llsc__dlxz_1") == one.group("cell", "llsc__dlxz_1")
        assert lib.get("nom_temperature") == one.get("nom_temperature")
    lef = L.read_lef(repo / "build" / "lef" / "llsc.lef")
    assert lef["order"] == sorted(CELLS)
    for c in CELLS:
        single = L.read_lef(repo / "cells" / c / f"{c}.lef")["macros"][c]
        assert lef["macros"][c] == single
    v = (repo / "build" / "verilog" / "llsc.v").read_text()
    for c in CELLS:
        assert v.count(f"module {c} (") == 1


def test_merged_verilog_compiles(repo, tmp_path):
    assert merge(repo)[0] == 0
    for d in ([], ["-DUSE_POWER_PINS"]):
        rc, out = run(["iverilog", "-gspecify", *d, "-o", str(tmp_path / "a"),
                       str(repo / "build" / "verilog" / "llsc.v")])
        assert rc == 0, out


def test_openroad_reads_merged_lef_and_liberty(repo, tmp_path):
    assert merge(repo)[0] == 0
    fh = os.environ.get("FLOW_HOME")
    assert fh, "FLOW_HOME is not set"
    tl = tmp_path / "tech.tlef"
    rc, out = run([PY, "-m", "views.techlef_site", f"{fh}/platforms/sky130hs/lef/sky130_fd_sc_hs.tlef", str(tl)])
    assert rc == 0, out
    tcl = tmp_path / "r.tcl"
    tcl.write_text(f"read_lef {tl}\nread_lef {repo}/build/lef/llsc.lef\n"
                   f"read_liberty {repo}/build/lib/llsc__tt.lib\n"
                   f"puts \"MASTERS [llength [[lindex [[ord::get_db] getLibs] end] getMasters]]\"\nexit\n")
    rc, out = run(["openroad", "-no_init", "-exit", str(tcl)], cwd=tmp_path, timeout=300)
    assert rc == 0 and f"MASTERS {len(CELLS)}" in out, out
    assert "[ERROR" not in out and "[WARNING" not in out, out


def test_missing_liberty_fails_and_writes_nothing(repo):
    (repo / "cells" / "llsc__buf_2" / "llsc__buf_2__ss.lib").unlink()
    rc, out = merge(repo)
    assert rc != 0 and "Liberty file missing" in out, out
    assert not any(p.exists() for p in outputs(repo))


def test_missing_lef_or_verilog_fails(repo):
    (repo / "cells" / "llsc__fill_2" / "llsc__fill_2.lef").unlink()
    rc, out = merge(repo)
    assert rc != 0 and "LEF file missing" in out, out
    S.populate(repo, SPEC)
    (repo / "cells" / "llsc__tap_1" / "llsc__tap_1.v").unlink()
    rc, out = merge(repo)
    assert rc != 0 and "Verilog file missing" in out, out


def test_garbled_liberty_fails(repo):
    p = repo / "cells" / "llsc__conb_1" / "llsc__conb_1__tt.lib"
    p.write_text(p.read_text()[:-10])
    rc, out = merge(repo)
    assert rc != 0 and out.startswith("FAIL merge") and f"{p}: line" in out and "end of file" in out, out


def test_unparsable_lef_fails(repo):
    p = repo / "cells" / "llsc__buf_2" / "llsc__buf_2.lef"
    p.write_text(p.read_text().replace("  CLASS CORE ;", "  CLASS CORE"))
    rc, out = merge(repo)
    assert rc != 0 and "without ';'" in out, out


def test_header_mismatch_fails(repo):
    p = repo / "cells" / "llsc__buf_2" / "llsc__buf_2__tt.lib"
    p.write_text(p.read_text().replace("nom_temperature : 27 ;", "nom_temperature : 25 ;"))
    rc, out = merge(repo)
    assert rc != 0 and "header" in out and "nom_temperature" in out, out


def test_two_cells_in_one_file_fails(repo):
    a = repo / "cells" / "llsc__buf_2" / "llsc__buf_2__tt.lib"
    b = LB.read(repo / "cells" / "llsc__conb_1" / "llsc__conb_1__tt.lib")
    lib = LB.read(a)
    lib.items.append(b.group("cell", "llsc__conb_1"))
    a.write_text(LB.dumps(lib))
    rc, out = merge(repo)
    assert rc != 0 and "exactly one cell" in out, out


def test_cell_not_in_spec_fails(repo):
    rc, out = merge(repo, "llsc__nokit_1")
    assert rc != 0 and "not in the spec" in out, out
