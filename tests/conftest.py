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


def apply_patch(copy_dir: Path, patch_name: str):
    """Apply tests/cases/<patch_name> to the copy; the patch must apply cleanly."""
    patch = CASES / patch_name
    head = patch.read_text().splitlines()[:5]
    assert any("deliberate" in l.lower() for l in head), f"{patch_name}: first lines must say it is a deliberate test bug"
    r = subprocess.run(["patch", "-p1", "--forward", "--batch", "-i", str(patch)], cwd=copy_dir,
                       capture_output=True, text=True)
    assert r.returncode == 0, f"patch {patch_name} did not apply:\n{r.stdout}\n{r.stderr}"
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


def record_damage(fault: str, gate: str, caught: bool, detail: str = ""):
    """Append one line for a damaged copy to build/reports/damage.txt, which .ci/run prints:
    the fault, the gate that ran on it, and whether that gate caught it."""
    DAMAGE_REPORT.parent.mkdir(parents=True, exist_ok=True)
    verdict = "caught" if caught else "MISSED"
    line = f"{fault:48s} {gate:28s} {verdict}"
    if detail:
        line += f"  ({detail})"
    with open(DAMAGE_REPORT, "a") as f:
        f.write(line + "\n")
