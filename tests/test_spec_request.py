"""The specification's values that the design request fixes, held against the request's own figures and against
the page spec/SPEC.md; and the CI time-budget gate (scripts/ci_budget.py) that `.ci/run` runs.

REQUEST writes each figure as the design request gives it, with the paragraph that gives it (Design request for
the SKY130 low-leakage latch library and standard-cell memory macro): a value changed in spec/library.yaml
alone, such as the CI budget set to 90 minutes (issue 24) or a tolerance widened, fails
test_spec_values_are_the_requests naming the key, the spec's value and the request's; each item is planted
once, changed while the rest stay right, and must fail alone. SPEC.md's sentences of the section "Gate
tolerances" must state the YAML's values. The budget gate is run just past its limit (one second over fails, the
budget itself passes) and on budgets and times it cannot read (each a failure). Run time: about 2 s.
"""
import copy
import re

import pytest
import yaml

from conftest import PY, ROOT, run

SPEC_FILE = ROOT / "spec" / "library.yaml"
SPEC = yaml.safe_load(SPEC_FILE.read_text())
SPEC_MD = (ROOT / "spec" / "SPEC.md").read_text()

# (key path in spec/library.yaml, the request's value, the request's paragraph and words)
REQUEST = [
    (("tolerances", "ci_budget_minutes"), 60, 'the CI check: CI "ends within 60 minutes"'),
    (("tolerances", "liberty_regen", "rel"), 0.01,
     'the CI check: "each committed Liberty figure lies within 1% of it (or 0.5 ps)"'),
    (("tolerances", "liberty_regen", "abs_ns"), 0.0005, "the CI check: the same sentence's 0.5 ps"),
    (("tolerances", "arc_resim", "rel"), 0.05,
     'the CI check: "one arc a cell re-simulates within 5% or 2 ps of its table, whichever is larger"'),
    (("tolerances", "arc_resim", "abs_ns"), 0.002, "the CI check: the same sentence's 2 ps"),
    (("template", "height"), 3.33, 'the first set of cells and template: "a 3.33 um template"'),
    (("template", "site", "height"), 3.33, "the first set of cells and template: the template's 3.33 um"),
    (("template", "site", "width"), 0.48, 'the first set of cells and template: "its own 0.48 um SITE"'),
    (("template", "met1_pitch"), 0.37, 'the first set of cells and template: "a 0.37 um met1 pitch"'),
    (("devices", "stack_max"), 2, 'the problem: "Its stacking factor is capped at 2"'),
    (("devices", "stretch"), [1.5, 2.0], 'the problem: "stretched to 1.5 to 2 times the minimum"'),
    (("devices", "nfet"), "sky130_fd_pr__nfet_01v8", 'the first set of cells and template: "nfet_01v8"'),
    (("devices", "pfet"), "sky130_fd_pr__pfet_01v8_hvt",
     'the first set of cells and template: "pfet_01v8_hvt" for the latches and the gates\' pull-ups'),
    (("corners", "ffhot", "temp"), 125, 'acceptance: "leakage per stored bit at 125 C" at the leaky-hot corner'),
]


def get(spec, path):
    v = spec
    for k in path:
        if not isinstance(v, dict) or k not in v:
            return KeyError(".".join(path))
        v = v[k]
    return v


def request_faults(spec) -> list[str]:
    """Each spec value that is not the request's, named with both values and the request's paragraph."""
    out = []
    for path, want, where in REQUEST:
        got = get(spec, path)
        if isinstance(got, KeyError):
            out.append(f"spec {'.'.join(path)} is missing; the design request ({where}) gives {want!r}")
        elif got != want or type(got) is bool:
            out.append(f"spec {'.'.join(path)} is {got!r}, not the design request's {want!r} ({where})")
    return out


def test_spec_values_are_the_requests():
    assert request_faults(SPEC) == []


def test_issue_24_budget_of_90_minutes_fails():
    s = copy.deepcopy(SPEC)
    s["tolerances"]["ci_budget_minutes"] = 90
    assert request_faults(s) == ["spec tolerances.ci_budget_minutes is 90, not the design request's 60 "
                                 '(the CI check: CI "ends within 60 minutes")']


def _changed(v):
    """A value just off the request's: a number moved by one step of its last digit (up), a list's last item
    moved, a name with a letter changed."""
    if isinstance(v, bool):
        return not v
    if isinstance(v, int):
        return v + 1
    if isinstance(v, float):
        return round(v * 1.01, 6)
    if isinstance(v, list):
        return v[:-1] + [_changed(v[-1])]
    return v[:-1] + ("x" if v[-1] != "x" else "y")


def _below(v):
    """A number (or a list's last number) just below the request's: one less, or 1% less."""
    if isinstance(v, list):
        return v[:-1] + [_below(v[-1])]
    return v - 1 if isinstance(v, int) else round(v * 0.99, 6)


# every item above its value and missing; every number also below (a name has one kind of change: a letter)
OFF = [(i, side) for i, r in enumerate(REQUEST) for side in ("above", "below", "missing")
       if not (side == "below" and isinstance(r[1], str))]


@pytest.mark.parametrize("i,side", OFF, ids=[f"{'.'.join(REQUEST[i][0])}-{side}" for i, side in OFF])
def test_one_value_off_fails_alone(i, side):
    path, want, _ = REQUEST[i]
    s = copy.deepcopy(SPEC)
    parent = get(s, path[:-1])
    if side == "missing":
        del parent[path[-1]]
    else:
        parent[path[-1]] = _changed(want) if side == "above" else _below(want)
    faults = request_faults(s)
    assert len(faults) == 1 and f"spec {'.'.join(path)} " in faults[0], faults


SPEC_MD_SENTENCES = [
    # (pattern in SPEC.md's "Gate tolerances", the YAML values it must state)
    (r"- CI: the whole library within (\d+) minutes on a 2-core machine\.",
     lambda s: [s["tolerances"]["ci_budget_minutes"]]),
    (r"- Committed Liberty against regenerated: ([\d.]+)% relative or ([\d.]+) ps absolute\.",
     lambda s: [s["tolerances"]["liberty_regen"]["rel"] * 100, s["tolerances"]["liberty_regen"]["abs_ns"] * 1000]),
    (r"- Re-simulated arc against its table: ([\d.]+)% or ([\d.]+) ps, whichever is larger\.",
     lambda s: [s["tolerances"]["arc_resim"]["rel"] * 100, s["tolerances"]["arc_resim"]["abs_ns"] * 1000]),
]


@pytest.mark.parametrize("pattern,values", SPEC_MD_SENTENCES, ids=["ci_budget", "liberty_regen", "arc_resim"])
def test_spec_page_states_the_yaml_values(pattern, values):
    section = SPEC_MD.split("## Gate tolerances", 1)[1].split("\n## ", 1)[0]
    m = re.search(pattern, section)
    assert m, f"spec/SPEC.md, section Gate tolerances, has no sentence matching {pattern!r}"
    got = [float(x) for x in m.groups()]
    want = values(SPEC)
    assert all(abs(g - w) < 1e-9 for g, w in zip(got, want)), (got, want)


# ---------------------------------------------------------------- the budget gate (scripts/ci_budget.py)

def budget_gate(elapsed, spec=SPEC_FILE):
    return run([PY, str(ROOT / "scripts" / "ci_budget.py"), str(elapsed), "--spec", str(spec)], cwd=ROOT,
               timeout=60)


def test_ci_run_calls_the_budget_gate():
    text = (ROOT / ".ci" / "run").read_text()
    assert '.venv/bin/python scripts/ci_budget.py "$elapsed"' in text
    assert "ci_budget_minutes" not in text          # the one reader of the budget is the gate


@pytest.mark.parametrize("minutes", [60, 1, 90])
def test_budget_just_past_fails(tmp_path, minutes):
    f = tmp_path / "library.yaml"
    s = copy.deepcopy(SPEC)
    s["tolerances"]["ci_budget_minutes"] = minutes
    f.write_text(yaml.safe_dump(s))
    rc, out = budget_gate(minutes * 60, f)
    assert rc == 0 and out.startswith("PASS ci-budget:"), out
    rc, out = budget_gate(minutes * 60 + 1, f)
    assert rc != 0 and out.startswith("FAIL ci-budget:") and f"over the specification's budget of {minutes * 60} s" \
        in out, out


def test_product_budget_is_60_minutes():
    rc, out = budget_gate(0)
    assert rc == 0 and "budget of 3600 s (60 minutes)" in out, out


@pytest.mark.parametrize("value", ["missing", "sixty", 0, -5, 60.5, True, None])
def test_unreadable_budget_fails(tmp_path, value):
    f = tmp_path / "library.yaml"
    s = copy.deepcopy(SPEC)
    if value == "missing":
        del s["tolerances"]["ci_budget_minutes"]
    else:
        s["tolerances"]["ci_budget_minutes"] = value
    f.write_text(yaml.safe_dump(s))
    rc, out = budget_gate(10, f)
    assert rc != 0 and out.startswith("FAIL ci-budget: the budget could not be read"), out


def test_missing_or_garbled_spec_fails(tmp_path):
    rc, out = budget_gate(10, tmp_path / "none.yaml")
    assert rc != 0 and "specification missing" in out, out
    bad = tmp_path / "bad.yaml"
    bad.write_text("tolerances: [unclosed\n")
    rc, out = budget_gate(10, bad)
    assert rc != 0 and "does not read" in out, out


@pytest.mark.parametrize("elapsed", ["", "12a", "-3", "1.5"])
def test_unreadable_elapsed_fails(elapsed):
    rc, out = budget_gate(elapsed)
    assert rc != 0 and "is not a whole number of seconds" in out, out
