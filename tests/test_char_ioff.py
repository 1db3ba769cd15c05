"""Ioff sweep (char.ioff_sweep --check): the spec's latch lengths equal the sweep's choice; a copy whose spec
names the next sweep point for either device fails. Run time: about 30 s (three sweeps of 4 ngspice runs)."""
import re

import pytest

from conftest import PY, ROOT, make_copy, run


def sweep(cwd):
    return run([PY, "-m", "char.ioff_sweep", "--check"], cwd=cwd, timeout=600)


def test_spec_matches_sweep():
    rc, out = sweep(ROOT)
    assert rc == 0 and out.strip().splitlines()[-1].startswith("PASS"), out


@pytest.mark.parametrize("key,value", [("l_nfet", "0.25"), ("l_pfet", "0.27")])
def test_other_length_fails(tmp_path, key, value):
    repo = make_copy(tmp_path / "repo")
    y = repo / "spec" / "library.yaml"
    text = y.read_text()
    new = re.sub(rf"({key}: )[0-9.]+", rf"\g<1>{value}", text, count=1)
    assert new != text
    y.write_text(new)
    rc, out = sweep(repo)
    last = out.strip().splitlines()[-1]
    assert rc != 0 and last.startswith("FAIL ioff_sweep: spec latch_weak") and f"{key}={value} " in last \
        and "differ from the sweep's choice" in last, out
