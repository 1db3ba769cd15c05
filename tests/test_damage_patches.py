"""The deliberate-bug patches tests/cases/dmg_*.patch still fit the current files.

- every patch that tests/cases/make_dmg_patches.py knows exists, says in its first lines that it is a
  deliberate test bug (or change), and applies to the current repository file with `patch -p1` without fuzz
  (a dry run on a copy of that one file);
- make_dmg_patches.py still finds its anchors in the current files, and what it would write now applies too
  (if the committed patch fails but this passes, re-run the script);
- every tests/cases/dmg_*.patch is one that make_dmg_patches.py writes, and some test file names it;
- every tests/cases/*.patch (all kinds) says 'deliberate' in its first lines and is named by a test module
  that applies patches and writes damage-list lines (record_damage or record_pass); the LVS patches are
  named through signoff_helpers.LVS_PATCH_CASES. That such a module writes a line naming each patch it
  applied is checked while it runs (conftest.every_patch_recorded).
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


def test_every_patch_applied_by_a_recording_test():
    from signoff_helpers import ALONE_LVS_DEVICES, LVS_PATCH_CASES, OUR_LVS_CELL, lvs_patch_name
    mods = {p.name: p.read_text() for p in sorted((ROOT / "tests").glob("test_*.py"))}
    recording = {n: s for n, s in mods.items()
                 if ("apply_patch(" in s or "damaged_copy(" in s or "bad_cell(" in s)
                 and ("record_damage(" in s or "record_pass(" in s)}
    lvs_names = {lvs_patch_name(cell, c[0]) for c in LVS_PATCH_CASES for cell in (OUR_LVS_CELL, *ALONE_LVS_DEVICES)}
    patches = sorted(p.name for p in CASES.glob("*.patch"))
    assert patches, "no tests/cases/*.patch"
    bad = []
    for name in patches:
        head = (CASES / name).read_text().splitlines()[:5]
        if not any("deliberate" in line.lower() for line in head):
            bad.append(f"{name}: no 'deliberate' in its first lines")
        stem = name.removesuffix(".patch")
        users = [n for n, s in recording.items() if stem in s or (name in lvs_names and "LVS_PATCH_CASES" in s)]
        if not users:
            bad.append(f"{name}: no test module that applies patches and records damage-list lines names it")
    assert not bad, "\n".join(bad)
