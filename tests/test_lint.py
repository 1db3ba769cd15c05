"""The lint gate (scripts/lint.sh: ruff with the rules of ruff.toml over the whole tree).

The tree passes it; copies with a planted redefinition, an undefined name or an unused import
(tests/cases/lint_*.patch) fail it with the rule's code; a copy whose ruff.toml is removed or garbled, or
whose ruff is missing, fails it too. Run time: a few seconds."""
import os

import pytest

from conftest import ROOT, apply_patch, make_copy, record_damage, run

PATCHES = {
    "lint_redefinition.patch": "F811",
    "lint_undefined_name.patch": "F821",
    "lint_unused_import.patch": "F401",
}


def lint_copy(tmp_path, venv=True):
    d = make_copy(tmp_path / "repo")
    if venv:
        os.symlink(ROOT / ".venv", d / ".venv")
    return d


def verdicts(out):
    return [l for l in out.splitlines() if l.startswith(("PASS", "FAIL"))]


def test_tree_passes():
    rc, out = run(["bash", "scripts/lint.sh"], timeout=300)
    assert rc == 0 and verdicts(out) == [l for l in verdicts(out) if l.startswith("PASS lint")] != [], out


@pytest.mark.parametrize("patch", sorted(PATCHES))
def test_planted_fault_fails(tmp_path, patch):
    d = apply_patch(lint_copy(tmp_path), patch)
    rc, out = run(["bash", "scripts/lint.sh"], cwd=d, timeout=300)
    v = verdicts(out)
    caught = rc != 0 and len(v) == 1 and v[0].startswith("FAIL lint") and PATCHES[patch] in out
    record_damage(patch.replace(".patch", ""), "lint", caught, v[-1] if v else "no verdict line")
    assert caught, out


@pytest.mark.parametrize("kind", ["config removed", "config garbled", "ruff missing"])
def test_broken_input_fails(tmp_path, kind):
    d = lint_copy(tmp_path, venv=(kind != "ruff missing"))
    if kind == "config removed":
        (d / "ruff.toml").unlink()
    elif kind == "config garbled":
        (d / "ruff.toml").write_text("[lint\nselect = [\"F\"\n")
    rc, out = run(["bash", "scripts/lint.sh"], cwd=d, timeout=300)
    v = verdicts(out)
    caught = rc != 0 and len(v) == 1 and v[0].startswith("FAIL lint")
    record_damage(f"lint input: {kind}", "lint", caught, v[-1] if v else "no verdict line")
    assert caught, out
