"""Netlists and deck headers for the ngspice benches.

- spec(): spec/library.yaml as a dict.
- model_lib(): the kit's models of the spec's devices (char/models.py: a subset of the kit's combined ngspice
  library, found through $PDK_ROOT and the spec's process).
- read_subckt(): checks a cell netlist (the CDL, or a Magic-extracted netlist with parasitics) and returns
  its .subckt pin order, which must equal the spec's pin order for that cell.
- header(): the deck head for a corner (model section, temperature, supply parameter, options).
- run_dir(): the per-job run folder build/char/<cell>/<corner>/<job>/.
"""
import os
import re
from pathlib import Path

from signoff.common import read_spec
from signoff.provenance import canonical_sha256  # noqa: F401 (the Liberty headers' netlist hash)

ROOT = Path(__file__).resolve().parents[1]

# Simulator options: tolerances measured to converge with the kit models at -40..125 C (the shared note
# "Toolchain facts measured on this kind of machine", section "ngspice 45 with the sky130A models").
# Transients: trtol=1 and chgtol=1e-16 C make the truncation-error control follow this cell size's charges (the
# default chgtol of 1e-14 C is larger than a latch node's charge), so that the largest internal step can be
# char.arcs.common.TRAN_MAX_STEP_PS; the step study (reports/char_step.md, python -m char.step_study) compares
# every characterised value with runs at a 5 ps step limit and the default trtol/chgtol.
OPTIONS_TRAN = ".option abstol=1e-14 reltol=1e-4 vntol=1e-7 gmin=1e-15 method=gear trtol=1 chgtol=1e-16"
OPTIONS_LEAK = ".option gmin={gmin} abstol=1e-16 reltol=1e-4 vntol=1e-9 method=gear"
# The functional gate (char/functional.py) keeps ngspice's default trtol and chgtol and its own 20 ps step limit:
# with chgtol 1e-16 C its run at tt on the extracted weak latch stopped on "timestep too small".
OPTIONS_FUNCTIONAL = ".option abstol=1e-14 reltol=1e-4 vntol=1e-7 gmin=1e-15 method=gear"


class NetlistError(RuntimeError):
    pass


def spec(root: Path = ROOT) -> dict:
    """The spec, read by the gates' checked reader (signoff.common.read_spec): NetlistError names the file
    and the fault (missing, does not parse, not a mapping, lacks a top-level key)."""
    return read_spec(Path(root) / "spec" / "library.yaml",
                     ("library", "cells", "devices", "corners", "characterisation", "tolerances"), NetlistError)


def model_lib(sp=None) -> Path:
    sp = sp or spec()
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise NetlistError("PDK_ROOT is not set")
    proc = sp["library"]["process"]
    p = Path(pdk_root) / proc / "libs.tech" / "combined" / "sky130.lib.spice"
    if not p.is_file():
        raise NetlistError(f"model library not found: {p}")
    # the kit's models of the spec's two device types only (char/models.py; `python -m char.models --check`
    # holds its values identical to the kit library's)
    from char import models
    try:
        return models.subset_lib(sp)
    except models.CharError as e:
        raise NetlistError(f"model subset: {e}")


def corner(sp, name) -> dict:
    c = sp["corners"].get(name)
    if not isinstance(c, dict):
        raise NetlistError(f"corner {name!r} not in spec corners")
    for k in ("process", "vdd", "temp"):
        if k not in c:
            raise NetlistError(f"corner {name!r} lacks {k}")
    return c


def header(sp, corner_name, title, leakage=False, temp=None, vdd=None, options=None) -> str:
    c = corner(sp, corner_name)
    t = c["temp"] if temp is None else temp
    v = c["vdd"] if vdd is None else vdd
    opts = options or (OPTIONS_LEAK.format(gmin=sp["characterisation"]["gmin_leakage"]) if leakage else OPTIONS_TRAN)
    return (f"* {title}\n"
            f".lib {model_lib(sp)} {c['process']}\n"
            f".temp {t}\n"
            f".param vdd={v}\n"
            f"{opts}\n")


_SUBCKT_RE = re.compile(r"^\s*\.subckt\s+(\S+)((?:\s+[^\s=]+)*)\s*(?:\s\S+=.*)?$", re.I)


def read_subckt(path: Path, cell: str, sp=None) -> list:
    """Check that path holds a complete .subckt <cell> ... .ends with at least one device, and that its
    pin order equals the spec's. Returns the pin list. Any problem is a NetlistError."""
    sp = sp or spec()
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"netlist not found: {path}")
    text = path.read_text()
    lines = join_continuations(text)
    start = None
    pins = None
    for i, l in enumerate(lines):
        m = _SUBCKT_RE.match(l)
        if m and m.group(1) == cell:
            start = i
            pins = m.group(2).split()
            break
    if start is None:
        raise NetlistError(f"{path}: no .subckt {cell}")
    end = None
    ndev = 0
    for l in lines[start + 1:]:
        s = l.strip().lower()
        if s.startswith(".ends"):
            end = True
            break
        if s.startswith(".subckt"):
            raise NetlistError(f"{path}: nested .subckt inside {cell}")
        if s[:1] in ("x", "m"):
            ndev += 1
    if not end:
        raise NetlistError(f"{path}: .subckt {cell} has no .ends (truncated netlist)")
    if ndev == 0:
        raise NetlistError(f"{path}: .subckt {cell} holds no devices")
    want = sp["cells"][cell]["pins"]
    if pins != want:
        raise NetlistError(f"{path}: pin order {pins} differs from the spec's {want}")
    return pins


def join_continuations(text):
    out = []
    for raw in text.splitlines():
        if raw.startswith("+") and out:
            out[-1] += " " + raw[1:]
        else:
            out.append(raw)
    return out


def default_netlist(cell, root: Path = ROOT) -> Path:
    return Path(root) / "cells" / cell / f"{cell}.cdl"


def pex_netlist(cell, root: Path = ROOT) -> Path:
    return Path(root) / "build" / "pex" / f"{cell}.spice"


def run_dir(cell, corner_name, job, root: Path = ROOT) -> Path:
    d = Path(root) / "build" / "char" / cell / corner_name / job
    d.mkdir(parents=True, exist_ok=True)
    return d
