"""Ioff sweep (char.ioff_sweep --check): the spec's nfet length equals the nfet's device-level Ioff minimum at
ff 125 C over the whole sweep; a copy whose spec names the sweep point on either side of it fails. The pfet's
length is the cell-level sweep's (tests/test_char_latch_l.py), which --check does not judge. Run time: about 30 s
(three sweeps of 4 ngspice runs)."""
import re

import pytest

from conftest import PY, ROOT, make_copy, run


def sweep(cwd):
    return run([PY, "-m", "char.ioff_sweep", "--check"], cwd=cwd, timeout=600)


def test_spec_matches_sweep():
    rc, out = sweep(ROOT)
    assert rc == 0 and out.strip().splitlines()[-1].startswith("PASS"), out


@pytest.mark.parametrize("value", ["0.15", "0.2"])
def test_other_length_fails(tmp_path, value):
    repo = make_copy(tmp_path / "repo")
    y = repo / "spec" / "library.yaml"
    text = y.read_text()
    new = re.sub(r"(l_nfet: )[0-9.]+", rf"\g<1>{value}", text, count=1)
    assert new != text
    y.write_text(new)
    rc, out = sweep(repo)
    last = out.strip().splitlines()[-1]
    assert rc != 0 and last.startswith(f"FAIL ioff_sweep: spec latch_weak l_nfet={value} differs from the nfet's "
                                       "device-level Ioff minimum"), out
