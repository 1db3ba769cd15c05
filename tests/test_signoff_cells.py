"""The extraction gate with parasitics passes on every cell of spec/library.yaml (the product), run in a
repository copy with build/gds/ copied in; `make all` extracts only the logic cells this way, so the tap and
fill cells are extracted here. Both DRC decks, LVS and the XOR run on every cell in `make all` itself (steps
drc-magic-*, drc-klayout-*, lvs-*, xor-kit-*: the same gates on the same GDS) and are
not run a second time here. Needs `make` to have built build/gds/<cell>.gds for every cell; a missing GDS
fails. Run time: about 2 s per cell.
"""
import pytest
import yaml

from conftest import ROOT, make_copy
from signoff_helpers import gate, passed

SPEC = yaml.safe_load((ROOT / "spec" / "library.yaml").read_text())
CELLS = list(SPEC["cells"])


@pytest.fixture(scope="module")
def repo(tmp_path_factory):
    missing = [c for c in CELLS if not (ROOT / "build" / "gds" / f"{c}.gds").is_file()]
    assert not missing, f"missing build/gds/<cell>.gds for {missing} (run the cell build first)"
    return make_copy(tmp_path_factory.mktemp("cells") / "repo", with_build=("gds",))


@pytest.mark.parametrize("cell", CELLS)
def test_pex(repo, cell):
    rc, out = gate("extract", ["--cell", cell, "--mode", "pex"], repo)
    assert passed(rc, out), out

