"""Helpers shared by the sign-off gates: paths, spec, run folders, tool calls and the verdict.
The views scripts (views/common.py) and the block flow (block/library.py) use the spec reader, the
verdict and the exit from here too.

Every gate prints one verdict line and exits 0 only on "PASS"; anything it could not run or read
ends in "FAIL" and a nonzero exit (see GateError).
"""
from __future__ import annotations

import fcntl
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

import yaml

from signoff.provenance import track_spec

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "spec" / "library.yaml"
BUILD = ROOT / "build"

# Safety net only: a tool that runs longer than this is killed and the gate fails.
DEFAULT_TIMEOUT_S = 900


class GateError(Exception):
    """A check that could not run or did not pass; the gate prints FAIL with this text."""


class ToolTimeout(GateError):
    """A tool run that reached its time-out (run_tool killed it): a failure like any GateError; a gate may stop
    starting further runs on it."""


def pdk_root() -> Path:
    v = os.environ.get("PDK_ROOT")
    if not v:
        raise GateError("environment variable PDK_ROOT is not set")
    p = Path(v)
    if not p.is_dir():
        raise GateError(f"PDK_ROOT={v} is not a folder")
    return p


def pdk_name() -> str:
    return os.environ.get("PDK", "sky130A")


def pdk_file(*parts) -> Path:
    p = pdk_root().joinpath(pdk_name(), *parts)
    if not p.exists():
        raise GateError(f"kit file missing: $PDK_ROOT/{pdk_name()}/{'/'.join(parts)}")
    return p


def magicrc() -> Path:
    return pdk_file("libs.tech", "magic", f"{pdk_name()}.magicrc")


def read_spec(path: Path, keys: tuple[str, ...], error=GateError) -> dict:
    """The parsed spec file; raises error(text) when it is missing, does not parse, is not a mapping or
    lacks one of the top-level keys."""
    if not path.is_file():
        raise error(f"spec file missing: {path}")
    try:
        spec = yaml.safe_load(path.read_text())
    except yaml.YAMLError as e:
        raise error(f"spec file {path} does not parse: {' '.join(str(e).split())}")  # one line
    if not isinstance(spec, dict):
        raise error(f"spec file {path} is not a mapping")
    for k in keys:
        if k not in spec:
            raise error(f"spec file {path} lacks the key '{k}'")
    # every value read from it is noted for the Inputs section of a report made in this process
    return track_spec(spec, path)


def load_spec(path: Path | str | None = None) -> dict:
    return read_spec(Path(path) if path else SPEC, ("template", "cells"))


def spec_pins(spec: dict, cell: str) -> list[str]:
    cells = spec.get("cells") or {}
    if cell not in cells:
        raise GateError(f"cell {cell} is not in the spec's cells list")
    pins = cells[cell].get("pins")
    if not pins or not isinstance(pins, list):
        raise GateError(f"spec gives no pin list for {cell}")
    return [str(p) for p in pins]


def require_tool(name: str) -> str:
    p = shutil.which(name)
    if not p:
        raise GateError(f"tool '{name}' not found on PATH")
    return p


def fresh_dir(path: Path) -> Path:
    """Empty run folder (old reports removed so a stale file can never be read as this run's)."""
    if path.exists():
        shutil.rmtree(path)
    path.mkdir(parents=True)
    return path


_LOCKS = []          # open lock files, held until the process ends
LOCK_WAIT_S = 900


def run_dir(gate: str, cell: str, base: Path | None = None) -> Path:
    """Fresh run folder <base>/<gate>/<cell>; an exclusive lock (<cell>.lock beside it, held until this
    process ends) keeps a second run of the same gate on the same cell from emptying it mid-way: the second
    run waits, and fails after LOCK_WAIT_S seconds."""
    folder = (base or BUILD / "signoff") / gate / cell
    folder.parent.mkdir(parents=True, exist_ok=True)
    f = open(folder.parent / f"{cell}.lock", "w")
    t0 = time.monotonic()
    while True:
        try:
            fcntl.flock(f, fcntl.LOCK_EX | fcntl.LOCK_NB)
            break
        except BlockingIOError:
            if time.monotonic() - t0 > LOCK_WAIT_S:
                raise GateError(f"run folder {folder} stayed locked by another run for {LOCK_WAIT_S} s")
            time.sleep(0.2)
    _LOCKS.append(f)
    return fresh_dir(folder)


def run_tool(cmd: list[str], cwd: Path, log: Path, timeout: int = DEFAULT_TIMEOUT_S,
             env: dict | None = None) -> tuple[int, str, float]:
    """Run one tool; write its combined output to log. Returns (rc, output, seconds).
    A time-out raises ToolTimeout (a GateError)."""
    e = dict(os.environ)
    if env:
        e.update(env)
    t0 = time.monotonic()
    try:
        r = subprocess.run(cmd, cwd=cwd, capture_output=True, text=True, timeout=timeout, env=e,
                           stdin=subprocess.DEVNULL,
                           errors="replace")
    except subprocess.TimeoutExpired:
        log.write_text(f"TIMEOUT after {timeout} s: {' '.join(cmd)}\n")
        raise ToolTimeout(f"{cmd[0]} timed out after {timeout} s (log {log})")
    dt = time.monotonic() - t0
    out = (r.stdout or "") + (r.stderr or "")
    log.write_text(out)
    return r.returncode, out, dt


def tcl_quote(s: str | Path) -> str:
    """Brace-quote a string for Tcl (paths without braces only)."""
    s = str(s)
    if any(c in s for c in "{}\\\n"):
        raise GateError(f"cannot quote for Tcl: {s!r}")
    return "{" + s + "}"


def verdict(gate: str, what: str, fn) -> int:
    """Run fn() -> summary text; print one PASS/FAIL line; return the exit code (0 only on PASS)."""
    t0 = time.monotonic()
    try:
        summary = fn()
    except GateError as e:
        print(f"FAIL {gate} {what}: {e} ({time.monotonic() - t0:.1f} s)")
        return 1
    except Exception as e:  # any crash is a failure, never a pass
        print(f"FAIL {gate} {what}: crashed: {type(e).__name__}: {e} ({time.monotonic() - t0:.1f} s)")
        return 2
    print(f"PASS {gate} {what}: {summary} ({time.monotonic() - t0:.1f} s)")
    return 0


def main_exit(code: int):
    sys.stdout.flush()
    sys.exit(code)


def cell_loads_pf(spec: dict, cell: str, error=GateError) -> list:
    """The load index of one cell's tables: characterisation.cell_loads_pf[cell] when the spec gives one, else
    characterisation.loads_pf. An override must be a list of positive, strictly increasing numbers of the same
    length as loads_pf (the Liberty header's templates keep loads_pf; a cell's tables carry their own index)."""
    ch = spec.get("characterisation") or {}
    base = ch.get("loads_pf")
    if not isinstance(base, list) or not base:
        raise error("spec characterisation.loads_pf missing or empty")
    over = (ch.get("cell_loads_pf") or {})
    if not isinstance(over, dict):
        raise error("spec characterisation.cell_loads_pf is not a mapping of cell to load list")
    if cell not in over:
        return list(base)
    idx = over[cell]
    if not isinstance(idx, list) or len(idx) != len(base):
        raise error(f"spec characterisation.cell_loads_pf.{cell} must be a list of {len(base)} loads "
                    f"(as many as loads_pf), not {idx!r}")
    try:
        vals = [float(v) for v in idx]
    except (TypeError, ValueError):
        raise error(f"spec characterisation.cell_loads_pf.{cell} holds a value that is not a number: {idx!r}")
    if any(not v > 0 for v in vals) or any(b <= a for a, b in zip(vals, vals[1:])):
        raise error(f"spec characterisation.cell_loads_pf.{cell} must be positive and strictly increasing: {idx!r}")
    return list(idx)


def base_loads(spec: dict) -> list:
    """The library grid's loads: characterisation.library_loads_pf of a spec made for one cell, else loads_pf."""
    ch = spec["characterisation"]
    return ch.get("library_loads_pf") or ch["loads_pf"]


def spec_for_cell(spec: dict, cell: str, error=GateError) -> dict:
    """A copy of the spec whose characterisation.loads_pf is the cell's load index (cell_loads_pf); the library
    grid's loads stay as characterisation.library_loads_pf."""
    loads = cell_loads_pf(spec, cell, error)
    out = dict(spec)
    out["characterisation"] = {**spec["characterisation"], "loads_pf": loads, "library_loads_pf": list(base_loads(spec))}
    return out
