"""The issues' cases that come with a script: tests/fixtures/c-*/run.sh, each copied unchanged from its issue's
case. Each runs from the project's root after `make all` (it reads build/ and .venv) and must end with the
line "<case>: PASS" and exit 0.

- c-lef-direction: a copy of the committed tree whose LEF writer writes an output named Y as INPUT, the four
  cells' LEFs regenerated with it: the LEF gate must fail naming the direction of pin Y (after passing the
  undamaged copy);
- c-yosys-term: the yosys_map gate on the fixture c-yosys-map with TERM unset and with TERM=dumb: each run must
  pass within 60 s.
A case folder without run.sh is run by the tests of its gate: c-yosys-map by tests/test_views_yosys_map.py,
c-ffhot-supply by tests/test_indep_resim_corners.py.
Run time: about 30 s.
"""
import pytest

from conftest import ROOT, run

FIXTURES = ROOT / "tests" / "fixtures"
SCRIPTED = sorted(p.parent.name for p in FIXTURES.glob("c-*/run.sh"))


def test_the_scripted_cases_are_the_issues():
    assert SCRIPTED == ["c-lef-direction", "c-yosys-term"], SCRIPTED


@pytest.mark.parametrize("case", SCRIPTED)
def test_issue_case_passes(case):
    rc, out = run(["bash", str(FIXTURES / case / "run.sh"), str(ROOT)], cwd=ROOT, timeout=900)
    lines = out.strip().splitlines()
    assert rc == 0 and lines and lines[-1] == f"{case}: PASS", out
