"""Paths, spec access and the one-verdict convention shared by the views scripts.

Every gate prints one line per check and ends with one verdict line: "PASS <gate> ..." with exit 0 only
when every check ran and passed; anything it could not run or read is "FAIL ..." with a nonzero exit.
"""
from __future__ import annotations

from pathlib import Path

from signoff.common import GateError, read_spec
from signoff.common import main_exit as exit_with  # noqa: F401  (re-exported for the views scripts)
from signoff.common import verdict as run_verdict  # noqa: F401  (re-exported for the views scripts)

ROOT = Path(__file__).resolve().parents[1]


class ViewError(GateError):
    """A view that could not be made or a check that could not run or did not pass."""


def load_spec(root: Path | str = ROOT, path: Path | str | None = None) -> dict:
    p = Path(path) if path else Path(root) / "spec" / "library.yaml"
    return read_spec(p, ("library", "template", "cells", "corners"), ViewError)


def cell_spec(spec: dict, cell: str) -> dict:
    cells = spec.get("cells") or {}
    if cell not in cells:
        raise ViewError(f"cell {cell} is not in the spec's cells list")
    c = cells[cell]
    pins = c.get("pins")
    if not isinstance(pins, list) or not pins:
        raise ViewError(f"spec gives no pin list for {cell}")
    for k in ("inputs", "outputs"):
        if not isinstance(c.get(k), list):
            raise ViewError(f"spec gives no {k} list for {cell}")
    return c


def liberty_corners(spec: dict) -> list[str]:
    cs = (spec.get("corners") or {}).get("liberty_corners")
    if not isinstance(cs, list) or not cs:
        raise ViewError("spec corners.liberty_corners is missing or empty")
    return [str(c) for c in cs]


def typical_corner(spec: dict) -> str:
    """The one Liberty corner whose role is 'typical' (tt)."""
    corners = spec["corners"]
    typ = [c for c in liberty_corners(spec) if (corners.get(c) or {}).get("role") == "typical"]
    if len(typ) != 1:
        raise ViewError(f"spec has {len(typ)} Liberty corners of role 'typical', expected 1")
    return typ[0]


SUPPLY_USE = {"VPWR": "POWER", "VPB": "POWER", "VGND": "GROUND", "VNB": "GROUND"}


def gds_path(root: Path, cell: str) -> Path:
    return Path(root) / "build" / "gds" / f"{cell}.gds"


def cell_dir(root: Path, cell: str) -> Path:
    return Path(root) / "cells" / cell


def lef_path(root: Path, cell: str) -> Path:
    return cell_dir(root, cell) / f"{cell}.lef"


def lib_path(root: Path, cell: str, corner: str) -> Path:
    return cell_dir(root, cell) / f"{cell}__{corner}.lib"


def verilog_path(root: Path, cell: str) -> Path:
    return cell_dir(root, cell) / f"{cell}.v"
