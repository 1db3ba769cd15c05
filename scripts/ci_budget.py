"""Gate ci-budget: the run time of `.ci/run` against the specification's CI budget.

    python scripts/ci_budget.py ELAPSED_SECONDS [--spec spec/library.yaml]

Reads tolerances.ci_budget_minutes of the specification (a whole number of minutes, at least 1) and prints one
verdict line: "PASS ci-budget: ..." (exit 0) when ELAPSED_SECONDS, a whole number of seconds, is at most the
budget times 60; "FAIL ci-budget: ..." (exit 1) when it is over, and also when the elapsed time or the budget
cannot be read (a missing file or key, a value that is not a whole positive number). `.ci/run` calls it with
the seconds its `make test` took. The budget's value is held against the design request's figure (60 minutes,
paragraph "the CI check") and against spec/SPEC.md by tests/test_spec_request.py.
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

import yaml

ROOT = Path(__file__).resolve().parents[1]


def budget_seconds(spec_path: Path) -> int:
    """tolerances.ci_budget_minutes x 60; ValueError naming what could not be read."""
    if not spec_path.is_file():
        raise ValueError(f"specification missing: {spec_path}")
    try:
        spec = yaml.safe_load(spec_path.read_text())
    except yaml.YAMLError as e:
        raise ValueError(f"{spec_path} does not read: {e}")
    tol = spec.get("tolerances") if isinstance(spec, dict) else None
    if not isinstance(tol, dict) or "ci_budget_minutes" not in tol:
        raise ValueError(f"{spec_path} has no tolerances.ci_budget_minutes")
    v = tol["ci_budget_minutes"]
    if isinstance(v, bool) or not isinstance(v, int) or v < 1:
        raise ValueError(f"tolerances.ci_budget_minutes is {v!r}, not a whole number of minutes of at least 1")
    return v * 60


def verdict(elapsed: str, spec_path: Path) -> tuple[bool, str]:
    try:
        budget = budget_seconds(spec_path)
    except ValueError as e:
        return False, f"the budget could not be read: {e}"
    if not elapsed.isdigit():
        return False, f"the elapsed time {elapsed!r} is not a whole number of seconds"
    t = int(elapsed)
    if t > budget:
        return False, f"the run took {t} s, over the specification's budget of {budget} s ({budget // 60} minutes)"
    return True, f"the run took {t} s, within the specification's budget of {budget} s ({budget // 60} minutes)"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("elapsed", help="seconds the run took (a whole number)")
    ap.add_argument("--spec", default=str(ROOT / "spec" / "library.yaml"))
    a = ap.parse_args(argv)
    ok, text = verdict(a.elapsed, Path(a.spec))
    print(f"{'PASS' if ok else 'FAIL'} ci-budget: {text}")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
