"""Helpers for the damaged-copy tests (tests/test_damage_*.py and the array tests of
tests/test_signoff_{magic,klayout}_drc.py): a repository copy with one tests/cases/dmg_*.patch applied and the
latch's GDS rebuilt inside the copy.

A damaged copy holds the project's sources (conftest.make_copy), the tap and fill GDS copied from build/gds/
(the DRC gates place the latch between them; the patches do not touch those cells), the patch applied, and
build/gds/llsc__dlxz_1.gds rebuilt from the patched source with `python -m tech.build llsc__dlxz_1` run in
the copy. Each patch is built once per pytest session (a copy costs about 6 s, nearly all of it the build).
A missing input (tap/fill GDS in build/gds/, a patch) fails the test; nothing is skipped.

The patches are written by tests/cases/make_dmg_patches.py from the current files.
"""
from __future__ import annotations

from pathlib import Path

from conftest import PY, ROOT, apply_patch, make_copy, run

LATCH = "llsc__dlxz_1"
TAP = "llsc__tap_1"
FILLS = ["llsc__fill_1", "llsc__fill_2"]
PLACE_ARGS = ["--tap", TAP, "--fill", *FILLS]
BUILD_TIMEOUT_S = 600        # safety net for one cell build (about 6 s); a time-out fails the test

_COPIES: dict[str, Path] = {}


def require_build(rels: list[str]) -> None:
    missing = [r for r in rels if not (ROOT / "build" / r).is_file()]
    assert not missing, f"missing input build/{', build/'.join(missing)} (run the cell build first: make cells)"


def place_gds() -> list[str]:
    """build/ paths of the tap and fill GDS that the DRC gates need beside the latch."""
    return [f"gds/{c}.gds" for c in [TAP, *FILLS]]


def build_latch(copy_dir: Path, cell: str = LATCH) -> Path:
    """Rebuild build/gds/<cell>.gds (default llsc__dlxz_1) inside the copy from the copy's (patched) source."""
    rc, out = run([PY, "-m", "tech.build", cell], cwd=copy_dir, timeout=BUILD_TIMEOUT_S)
    gds = copy_dir / "build" / "gds" / f"{cell}.gds"
    assert rc == 0 and gds.is_file(), f"tech.build {cell} failed in the damaged copy {copy_dir}:\n{out}"
    return gds


def damaged_copy(tmp_path_factory, patch: str, cell: str = LATCH) -> Path:
    """A repository copy with tests/cases/<patch> applied and the GDS of `cell` (default the weak latch)
    rebuilt (cached per session)."""
    if patch in _COPIES:
        return _COPIES[patch]
    require_build(place_gds())
    dest = tmp_path_factory.mktemp(patch.replace(".patch", "")) / "repo"
    make_copy(dest, with_build=tuple(place_gds()))
    apply_patch(dest, patch)
    build_latch(dest, cell)
    _COPIES[patch] = dest
    return dest


def rules():
    """tech/rules.py, loaded by path (a module that imports nothing)."""
    import importlib.util
    spec = importlib.util.spec_from_file_location("llsc_tech_rules", ROOT / "tech" / "rules.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def make_dmg_patches():
    """tests/cases/make_dmg_patches.py as a module (the patch generator and its anchors)."""
    import importlib.util
    import sys
    if "make_dmg_patches" in sys.modules:
        return sys.modules["make_dmg_patches"]
    spec = importlib.util.spec_from_file_location("make_dmg_patches", ROOT / "tests" / "cases" / "make_dmg_patches.py")
    mod = importlib.util.module_from_spec(spec)
    sys.modules["make_dmg_patches"] = mod          # dataclasses look their module up there
    spec.loader.exec_module(mod)
    return mod


def gate_verdict(out: str) -> str:
    """The gate's PASS/FAIL line(s), shortened, for record_damage's detail."""
    import re
    lines = [l for l in out.splitlines() if l.startswith(("PASS", "FAIL"))]
    text = " | ".join(lines) or "no verdict line"
    text = re.sub(r"\s*\((?:listings in|report|log|see) [^)]*\)", "", text)   # run-folder paths
    text = re.sub(r"(?<![\w.])/(?:[^\s:;()]+/)+([^\s:;()]+)", r"\1", text)         # other paths: file name only
    return text[:240]


def cut_grid(repo):
    """The copy's spec keeps one input slew (0.8 ns) and one load (0.04 pF): the grid point of the weak latch's
    largest D-to-Z delays at both temperatures of the slow-corner gate (reports/slow_corner.md)."""
    import re
    y = repo / "spec" / "library.yaml"
    text = y.read_text()
    new = re.sub(r"^(  input_slews_ns: )\[[^\]]*\]", r"\g<1>[0.8]", text, count=1, flags=re.M)
    new = re.sub(r"^(  loads_pf: )\[[^\]]*\]", r"\g<1>[0.04]", new, count=1, flags=re.M)
    assert new.count("input_slews_ns: [0.8]") == 1 and new.count("loads_pf: [0.04]") == 1
    y.write_text(new)
