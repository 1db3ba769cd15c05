"""Every sign-off gate passes on every cell of spec/library.yaml (the product), run in a repository copy
with build/gds/ copied in. Needs `make` to have built build/gds/<cell>.gds for every cell; a missing GDS
fails. Tap and fill names: OUR_DRC_CASE in tests/signoff_helpers.py (llsc__tap_1; llsc__fill_1, llsc__fill_2).
Run time: about 15 s per cell (Magic DRC 4 s, KLayout DRC 7 s, LVS 1 s, PEX 1 s, XOR 1 s).
"""
import pytest
import yaml

from conftest import ROOT, make_copy
from signoff_helpers import OUR_DRC_CASE, drc_args, gate, passed

SPEC = yaml.safe_load((ROOT / "spec" / "library.yaml").read_text())
CELLS = list(SPEC["cells"])


@pytest.fixture(scope="module")
def repo(tmp_path_factory):
    missing = [c for c in CELLS if not (ROOT / "build" / "gds" / f"{c}.gds").is_file()]
    assert not missing, f"missing build/gds/<cell>.gds for {missing} (run the cell build first)"
    return make_copy(tmp_path_factory.mktemp("cells") / "repo", with_build=("gds",))


@pytest.mark.parametrize("cell", CELLS)
def test_magic_drc(repo, cell):
    rc, out = gate("magic_drc", drc_args(OUR_DRC_CASE, cell=cell), repo)
    assert passed(rc, out), out


@pytest.mark.parametrize("cell", CELLS)
def test_klayout_drc(repo, cell):
    rc, out = gate("klayout_drc", drc_args(OUR_DRC_CASE, cell=cell), repo)
    assert passed(rc, out), out


@pytest.mark.parametrize("cell", CELLS)
def test_lvs(repo, cell):
    rc, out = gate("lvs", ["--cell", cell], repo)
    assert passed(rc, out), out


@pytest.mark.parametrize("cell", CELLS)
def test_pex(repo, cell):
    rc, out = gate("extract", ["--cell", cell, "--mode", "pex"], repo)
    assert passed(rc, out), out


@pytest.mark.parametrize("cell", CELLS)
def test_xor_kit(repo, cell):
    rc, out = gate("xor_kit", ["--cell", cell], repo)
    assert passed(rc, out), out
