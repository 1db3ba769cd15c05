"""Gate f (views/sta_read.py): OpenSTA reads the merged Liberty and links a structural netlist.

test_product_sta_read runs on the project's merged Liberty (build/lib, from `make`) and fails while it is
missing. The other tests use copies filled with made-up views (views/synthetic.py), merged there.
Run time: about 15 s."""
import os

import pytest

from conftest import PY, ROOT, make_copy, run
from views import synthetic as S
from views.common import load_spec

SPEC = load_spec(ROOT)

NET = """module top (d, g, te, z, a, x, hi);
  input d, g, te, a;
  output z, x, hi;
  wire lo;
  llsc__dlxz_1 u1 (.D(d), .GATE(g), .TE(te), .Z(z));
  llsc__buf_2 u2 (.A(a), .X(x));
  llsc__conb_1 u3 (.HI(hi), .LO(lo));
endmodule
"""


def test_product_sta_read():
    rc, out = run([PY, "-m", "views.sta_read", "--all-cells"], cwd=ROOT)
    assert rc == 0 and out.strip().splitlines()[-1].startswith("PASS"), out


@pytest.fixture
def repo(tmp_path):
    r = make_copy(tmp_path / "repo")
    S.populate(r, SPEC)
    rc, out = run([PY, "-m", "views.merge"], cwd=r)
    assert rc == 0, out
    return r


def sta(repo, *args, env=None):
    return run([PY, "-m", "views.sta_read", *args], cwd=repo, env=env, timeout=600)


def netlist(repo, text=NET):
    p = repo / "build" / "net.v"
    p.write_text(text)
    return p


def test_good_netlist_passes(repo):
    rc, out = sta(repo, "--netlist", str(netlist(repo)))
    assert rc == 0 and out.strip().splitlines()[-1].startswith("PASS sta-read"), out
    assert out.count("3 instances, all cells resolved") == 3, out


def test_all_cells_netlist_passes(repo):
    rc, out = sta(repo, "--all-cells")
    assert rc == 0 and "PASS sta-read" in out, out


def test_unresolved_cell_fails(repo):
    bad = NET.replace("endmodule", "  llsc__nokit_1 u4 (.A(a));\nendmodule")
    rc, out = sta(repo, "--netlist", str(netlist(repo, bad)))
    assert rc != 0 and "GATE-UNRESOLVED u4 llsc__nokit_1" in out and "FAIL sta-read" in out, out


def test_wrong_pin_name_fails(repo):
    bad = NET.replace(".GATE(g)", ".G(g)")
    rc, out = sta(repo, "--netlist", str(netlist(repo, bad)))
    assert rc != 0 and "FAIL sta-read" in out and "port G not found" in out, out


def test_missing_netlist_fails(repo):
    rc, out = sta(repo, "--netlist", str(repo / "none.v"))
    assert rc != 0 and "netlist missing" in out, out


def test_garbled_netlist_fails(repo):
    rc, out = sta(repo, "--netlist", str(netlist(repo, NET[: len(NET) // 2])))
    assert rc != 0 and "FAIL sta-read" in out and "GATE-FAIL read_verilog" in out and "syntax error" in out, out


def test_missing_merged_liberty_fails(repo):
    (repo / "build" / "lib" / "llsc__ss.lib").unlink()
    rc, out = sta(repo, "--netlist", str(netlist(repo)))
    assert rc != 0 and "merged Liberty missing" in out, out


def test_one_garbled_corner_of_three_fails_alone(repo):
    p = repo / "build" / "lib" / "llsc__ffhot.lib"
    p.write_text(p.read_text()[: len(p.read_text()) // 2])
    rc, out = sta(repo, "--netlist", str(netlist(repo)))
    assert rc != 0 and "FAIL sta-read" in out and "against corners ffhot" in out, out
    assert "  tt: " in out and "  ss: " in out and "all cells resolved" in out, out


def test_missing_tool_fails(repo, tmp_path):
    bindir = tmp_path / "bin"
    bindir.mkdir()
    os.symlink(PY, bindir / "python")
    rc, out = sta(repo, "--netlist", str(netlist(repo)), env={"PATH": str(bindir)})
    assert rc != 0 and "neither 'sta' nor 'openroad'" in out, out


def test_empty_netlist_fails(repo):
    rc, out = sta(repo, "--netlist", str(netlist(repo, "module top ();\nendmodule\n")))
    assert rc != 0 and "no instance" in out, out
