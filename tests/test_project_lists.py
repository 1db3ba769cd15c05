"""The list of what is not met holds every listed miss: each test marked as an expected failure is named
in NOT_MET.md under 'Listed misses'."""
import re

from conftest import ROOT


def test_every_expected_failure_is_listed():
    listed = (ROOT / "NOT_MET.md").read_text()
    assert "## Listed misses" in listed
    misses = listed.split("## Listed misses", 1)[1]
    found = 0
    for f in sorted((ROOT / "tests").glob("test_*.py")):
        text = f.read_text()
        for m in re.finditer(r"xfail\(", text):
            found += 1
            # the test function the mark belongs to is the next 'def test_...' after the mark
            nxt = re.search(r"def (test_\w+)", text[m.end():])
            assert nxt, f"{f.name}: an expected-failure mark with no test after it"
            assert f"{f.name}::{nxt.group(1)}" in misses, f"{f.name}::{nxt.group(1)} is not in NOT_MET.md's listed misses"
    assert found >= 1 or "tests/" not in misses
