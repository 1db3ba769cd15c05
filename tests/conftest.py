"""Shared pytest helpers: repository copies for deliberate-bug patches, and running gate commands."""
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PY = sys.executable
CASES = ROOT / "tests" / "cases"


def tracked_files(root=ROOT):
    out = subprocess.run(["git", "ls-files", "-co", "--exclude-standard"], cwd=root,
                         capture_output=True, text=True, check=True).stdout
    return [p for p in out.splitlines() if p and (root / p).is_file()]


def make_copy(dest: Path, with_build=()):
    """Copy the project's sources (tracked and untracked-not-ignored files) into dest.
    with_build: sub-paths of build/ to copy too (e.g. 'gds/llsc__dlxz_1.gds')."""
    for rel in tracked_files():
        d = dest / rel
        d.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / rel, d)
    for rel in with_build:
        src = ROOT / "build" / rel
        d = dest / "build" / rel
        d.parent.mkdir(parents=True, exist_ok=True)
        if src.is_dir():
            shutil.copytree(src, d, dirs_exist_ok=True)
        else:
            shutil.copy2(src, d)
    return dest


# Patches applied in this test module that no damage-list line has named yet (see every_patch_recorded).
_UNRECORDED: dict[str, str] = {}


def apply_patch(copy_dir: Path, patch_name: str):
    """Apply tests/cases/<patch_name> to the copy; the patch must apply cleanly. The test module that applies
    it must then write a damage-list line (record_damage or record_pass) whose first field names the patch
    (its file name without .patch); every_patch_recorded fails the module otherwise."""
    patch = CASES / patch_name
    head = patch.read_text().splitlines()[:5]
    assert any("deliberate" in l.lower() for l in head), f"{patch_name}: first lines must say it is a deliberate test bug"
    r = subprocess.run(["patch", "-p1", "--forward", "--batch", "-i", str(patch)], cwd=copy_dir,
                       capture_output=True, text=True)
    assert r.returncode == 0, f"patch {patch_name} did not apply:\n{r.stdout}\n{r.stderr}"
    _UNRECORDED.setdefault(Path(patch_name).name.removesuffix(".patch"), str(copy_dir))
    return copy_dir


def run(cmd, cwd=ROOT, timeout=1800, env=None):
    """Run a command; return (returncode, combined output). A time-out fails the calling test at once
    (pytest.fail): its output is never returned, so no test can read its words as a verdict."""
    e = dict(os.environ)
    if env:
        e.update(env)
    try:
        r = subprocess.run(cmd, cwd=cwd, capture_output=True, text=True, timeout=timeout, env=e,
                           shell=isinstance(cmd, str))
        return r.returncode, r.stdout + r.stderr
    except subprocess.TimeoutExpired:
        shown = cmd if isinstance(cmd, str) else " ".join(map(str, cmd))
        pytest.fail(f"time-out after {timeout} s (a failure, never a verdict): {shown[:300]}", pytrace=False)


@pytest.fixture
def repo_copy(tmp_path):
    return make_copy(tmp_path / "repo")


DAMAGE_REPORT = ROOT / "build" / "reports" / "damage.txt"


def _write_line(fault: str, gate: str, verdict: str, detail: str):
    DAMAGE_REPORT.parent.mkdir(parents=True, exist_ok=True)
    line = f"{fault:48s} {gate:28s} {verdict}"
    if detail:
        line += f"  ({detail})"
    with open(DAMAGE_REPORT, "a") as f:
        f.write(line + "\n")
    for stem in [s for s in _UNRECORDED if s in fault]:
        del _UNRECORDED[stem]


def record_damage(fault: str, gate: str, caught: bool, detail: str = ""):
    """Append one line for a damaged copy to build/reports/damage.txt, which .ci/run prints:
    the fault, the gate that ran on it, and whether that gate caught it."""
    _write_line(fault, gate, "caught" if caught else "MISSED", detail)


def record_pass(case: str, gate: str, passed: bool, detail: str = ""):
    """Append one line to the same list for a gate that must PASS on a copy: a deliberate test change that
    must pass (a case just inside a limit), or a damaged copy whose damage this gate does not look at (the
    line then shows that the gate ran on that copy and passed, as it must). Verdict 'passed (as it must)',
    or 'FAILED (it must pass)'."""
    _write_line(case, gate, "passed (as it must)" if passed else "FAILED (it must pass)", detail)


@pytest.fixture(scope="module", autouse=True)
def every_patch_recorded(request):
    """Every deliberate-bug (or must-pass) patch applied in a test module is named by a damage-list line
    written in that module; otherwise the module ends in an error (unless one of its tests failed already,
    which is the failure to read)."""
    _UNRECORDED.clear()
    failed_before = request.session.testsfailed
    yield
    left = sorted(_UNRECORDED)
    _UNRECORDED.clear()
    if left and request.session.testsfailed == failed_before:
        pytest.fail(f"{request.node.name}: patch(es) {', '.join(left)} applied to a copy, but no line of "
                    "build/reports/damage.txt names them (call record_damage or record_pass with the patch "
                    "name in the first field)", pytrace=False)
