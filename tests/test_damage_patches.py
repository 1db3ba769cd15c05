"""The deliberate-bug patches tests/cases/dmg_*.patch still fit the current files.

- every patch that tests/cases/make_dmg_patches.py knows exists, says in its first lines that it is a
  deliberate test bug (or change), and applies to the current repository file with `patch -p1` without fuzz
  (a dry run on a copy of that one file);
- make_dmg_patches.py still finds its anchors in the current files, and what it would write now applies too
  (if the committed patch fails but this passes, re-run the script);
- every tests/cases/dmg_*.patch is one that make_dmg_patches.py writes, and some test file names it.
Run time: about 1 s.
"""
import shutil
import subprocess

import pytest

from conftest import CASES, ROOT
from damage_helpers import make_dmg_patches

MK = make_dmg_patches()
NAMES = [d.name for d in MK.DAMAGES]


def dry_run(tmp_path, d, text):
    """Apply the patch text to a copy of the one file it changes (dry run, no fuzz); return (rc, output)."""
    dest = tmp_path / "tree" / d.path
    dest.parent.mkdir(parents=True, exist_ok=True)
    shutil.copy2(ROOT / d.path, dest)
    p = tmp_path / "p.patch"
    p.write_text(text)
    r = subprocess.run(["patch", "-p1", "--dry-run", "--forward", "--batch", "--fuzz=0", "-i", str(p)],
                       cwd=tmp_path / "tree", capture_output=True, text=True)
    return r.returncode, r.stdout + r.stderr


@pytest.mark.parametrize("d", MK.DAMAGES, ids=NAMES)
def test_committed_patch_applies(tmp_path, d):
    p = CASES / d.name
    assert p.is_file(), f"missing {p} (run .venv/bin/python tests/cases/make_dmg_patches.py)"
    text = p.read_text()
    assert any("deliberate" in l.lower() for l in text.splitlines()[:5]), f"{d.name}: no 'deliberate' in head"
    assert f"--- a/{d.path}" in text and f"+++ b/{d.path}" in text, f"{d.name} does not change {d.path}"
    rc, out = dry_run(tmp_path, d, text)
    assert rc == 0, f"{d.name} no longer applies to {d.path} (re-run tests/cases/make_dmg_patches.py):\n{out}"


@pytest.mark.parametrize("d", MK.DAMAGES, ids=NAMES)
def test_generator_still_fits(tmp_path, d):
    text = MK.make_patch(d)
    rc, out = dry_run(tmp_path, d, text)
    assert rc == 0, f"the freshly made {d.name} does not apply:\n{out}"


def test_no_orphan_patches():
    on_disk = sorted(p.name for p in CASES.glob("dmg_*.patch"))
    assert on_disk == sorted(NAMES), f"tests/cases/dmg_*.patch {on_disk} != made by make_dmg_patches {NAMES}"
    tests_text = "".join(p.read_text() for p in (ROOT / "tests").glob("test_*.py"))
    unused = [n for n in NAMES if n not in tests_text]
    assert not unused, f"no test names {unused}"
