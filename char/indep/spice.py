"""ngspice runner of the independent bench: run folder, deck, batch run, binary raw reader.

Each job gets one run folder (build/indep/...), with a .spiceinit that keeps ngspice on one thread.
The deck is run as `ngspice -b -r out.raw deck.sp`; the raw file is read here (binary, real data) into
one list of floats per saved vector. The log is searched for the signs of a failed run; any of them,
a nonzero exit, a missing or short raw file, or a time-out raises SpiceError (always a failure).
"""
from __future__ import annotations

import hashlib
import os
import re
import shutil
import subprocess
import time
from array import array
from pathlib import Path

from signoff.common import read_spec

ROOT = Path(__file__).resolve().parents[2]

def spiceinit() -> str:
    """The run folder's .spiceinit: the `set` lines of the kit's own ngspice initialisation
    ($PDK_ROOT/$PDK/libs.tech/combined/spinit: ngbehavior=hsa, the BSIM compatibility mode for "nf" against
    "W" that the kit's models need, and ng_nomodcheck), then one thread per run (the shared note "Toolchain
    facts measured on this kind of machine", section "ngspice 45 with the sky130A models").
    Without hsa the leakage of a pfet_01v8_hvt W=1 L=0.15 at ff, 1.95 V, 125 C came out 1.16 nA instead of
    0.91 nA (W=0.42 L=0.30 unchanged)."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("environment variable PDK_ROOT is not set")
    p = Path(root) / os.environ.get("PDK", "sky130A") / "libs.tech" / "combined" / "spinit"
    if not p.is_file():
        raise SpiceError("the kit's ngspice initialisation is missing: $PDK_ROOT/.../libs.tech/combined/spinit")
    sets = [l.strip() for l in p.read_text().splitlines() if l.strip().startswith("set ")]
    if not any("ngbehavior" in l for l in sets):
        raise SpiceError(f"{p} sets no ngbehavior")
    return "\n".join(sets + ["set num_threads=1"]) + "\n"


# Phrases of an ngspice log that mean the run did not do what the deck asked.
BAD_LOG = [re.compile(p, re.I) for p in (
    r"\berror\b", r"\bfailed\b", r"transient op", r"singular matrix", r"timestep too small",
    r"unknown subckt", r"could not find", r"can't find", r"no such vector", r"fatal", r"aborted",
    r"unrecognized", r"too few parameters", r"warning: .*not found",
)]


class SpiceError(RuntimeError):
    """A simulation that did not run or could not be read; always a failure."""


def load_spec(root: Path = ROOT) -> dict:
    """The spec, read by the gates' checked reader (signoff.common.read_spec, not characteriser code): SpiceError
    names the file and the fault (missing, does not parse, not a mapping, lacks a top-level key)."""
    return read_spec(Path(root) / "spec" / "library.yaml", ("corners", "characterisation"), SpiceError)


def corner(sp: dict, name: str) -> dict:
    c = (sp.get("corners") or {}).get(name)
    if not isinstance(c, dict):
        raise SpiceError(f"corner {name!r} is not in the spec's corners")
    for k in ("process", "vdd", "temp"):
        if k not in c:
            raise SpiceError(f"corner {name}: spec gives no {k}")
    return {"name": name, "process": str(c["process"]), "vdd": float(c["vdd"]), "temp": float(c["temp"])}


def model_lib(sp: dict) -> Path:
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SpiceError("environment variable PDK_ROOT is not set")
    proc = sp["library"]["process"]
    p = Path(pdk_root) / proc / "libs.tech" / "combined" / "sky130.lib.spice"
    if not p.is_file():
        raise SpiceError(f"model library missing: $PDK_ROOT/{proc}/libs.tech/combined/sky130.lib.spice")
    # the kit's models of the spec's two device types only, the subset every bench of the project reads
    # (char/models.py; the gate `python -m char.models --check` holds it identical to the kit library)
    from char import models
    try:
        return models.subset_lib(sp)
    except models.CharError as e:
        raise SpiceError(f"model subset: {e}")


def subckt_ports(netlist: Path, cell: str) -> list[str]:
    """Port list of `.subckt cell` in a SPICE/CDL netlist (continuation lines joined)."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise SpiceError(f"netlist missing: {netlist}")
    lines = []
    for raw in netlist.read_text(errors="replace").splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    for ln in lines:
        tok = ln.split()
        if len(tok) >= 2 and tok[0].lower() == ".subckt" and tok[1] == cell:
            return [t for t in tok[2:] if "=" not in t]
    raise SpiceError(f"netlist {netlist} has no .subckt {cell}")


def fresh_dir(path: Path) -> Path:
    path = Path(path)
    if path.exists():
        shutil.rmtree(path)
    path.mkdir(parents=True)
    return path


class Raw:
    """Vectors of one ngspice binary raw file (real data, one plot)."""

    def __init__(self, names: list[str], data: dict[str, list[float]]):
        self.names = names
        self.data = data

    def __getitem__(self, name: str) -> list[float]:
        key = name.lower()
        if key not in self.data:
            raise SpiceError(f"vector {name} not in the raw file (have {len(self.names)} vectors)")
        return self.data[key]

    @property
    def time(self) -> list[float]:
        return self["time"]


def read_raw(path: Path) -> Raw:
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"raw file missing: {path}")
    blob = path.read_bytes()
    marker = b"Binary:\n"
    pos = blob.find(marker)
    if pos < 0:
        raise SpiceError(f"{path}: not a binary raw file")
    head = blob[:pos].decode(errors="replace").splitlines()
    nvar = npts = None
    names: list[str] = []
    flags = ""
    in_vars = False
    for ln in head:
        if ln.startswith("Flags:"):
            flags = ln.split(":", 1)[1].strip()
        elif ln.startswith("No. Variables:"):
            nvar = int(ln.split(":", 1)[1])
        elif ln.startswith("No. Points:"):
            npts = int(ln.split(":", 1)[1])
        elif ln.startswith("Variables:"):
            in_vars = True
        elif in_vars and ln.startswith("\t"):
            parts = ln.split()
            names.append(parts[1].lower())
    if "complex" in flags or nvar is None or npts is None or len(names) != nvar:
        raise SpiceError(f"{path}: raw header not understood (flags {flags!r}, {nvar} vars, {len(names)} names)")
    vals = array("d")
    body = blob[pos + len(marker):]
    need = nvar * npts * 8
    if len(body) < need or npts == 0:
        raise SpiceError(f"{path}: raw data short ({len(body)} of {need} bytes)")
    vals.frombytes(body[:need])
    data = {n: list(vals[i::nvar]) for i, n in enumerate(names)}
    return Raw(names, data)


_VERSION: list = []


def version() -> str:
    """ngspice's version line, e.g. 'ngspice-45'."""
    if _VERSION:
        return _VERSION[0]
    exe = shutil.which("ngspice")
    if not exe:
        raise SpiceError("ngspice not found on PATH")
    r = subprocess.run([exe, "-v"], capture_output=True, text=True, timeout=60, errors="replace")
    m = re.search(r"ngspice-\S+", r.stdout + r.stderr)
    if not m:
        raise SpiceError("ngspice -v printed no version")
    _VERSION.append(m.group(0))
    return m.group(0)


_DIGESTS: dict = {}


def file_digest(p: Path) -> str:
    """sha256 of a model file's text with each file it includes (`.include "path"`) replaced by that file's
    digest, so that copies of the model subset in other folders (char/models.py writes it under each tree's
    build/) give the same digest."""
    p = Path(p).resolve()
    st = p.stat()
    key = (str(p), st.st_size, st.st_mtime_ns)
    if key not in _DIGESTS:
        def inc(m):
            q = Path(m.group(2) or m.group(3))
            if not q.is_absolute():
                q = p.parent / q
            if not q.is_file():
                raise SpiceError(f"model file {p} includes a missing file: {q}")
            return f".include sha256:{file_digest(q)}"
        text = re.sub(r'^\.include\s+("([^"]+)"|(\S+))\s*$', inc, p.read_text(), flags=re.M | re.I)
        _DIGESTS[key] = hashlib.sha256(text.encode()).hexdigest()
    return _DIGESTS[key]


def deck_key(deck: str) -> str:
    """Hash of what decides a run's result: the deck text (with each included file's path replaced by the
    hash of its contents, so copies of the same netlist give the same key, and the model library by the
    digest of its text and of every file it includes), the .spiceinit and the ngspice version."""
    h = hashlib.sha256()
    h.update(spiceinit().encode())
    h.update(version().encode())

    def sub(m):
        p = Path(m.group(2))
        if not p.is_file():
            raise SpiceError(f"deck includes a missing file: {p}")
        if m.group(1).lower() == "lib":
            return f".lib sha256:{file_digest(p)}{m.group(3)}"
        return f".include sha256:{hashlib.sha256(p.read_bytes()).hexdigest()}"
    text = re.sub(r'^\.(include|lib)\s+"([^"]+)"(.*)$', sub, deck, flags=re.M | re.I)
    h.update(text.encode())
    return h.hexdigest()


def run(folder: Path, deck: str, timeout: float = 1200.0, cache: Path | None = None) -> tuple[Raw, str, float]:
    """Run one deck in its own fresh folder; return (raw, log text, seconds).
    cache: a folder of earlier runs by deck_key(); a run whose key is there is not repeated (its raw file and
    log are copied into the folder, and the log says so). ngspice is deterministic for one deck."""
    folder = fresh_dir(folder)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "deck.sp").write_text(deck)
    if cache is not None:
        key = deck_key(deck)
        hit = Path(cache) / key
        if (hit / "out.raw").is_file() and (hit / "ngspice.out").is_file():
            shutil.copy2(hit / "out.raw", folder / "out.raw")
            log = (hit / "ngspice.out").read_text()
            (folder / "ngspice.out").write_text(f"* result of an earlier run of the same deck: {hit}\n" + log)
            return read_raw(folder / "out.raw"), log, 0.0
    raw, log, dt = _run(folder, timeout)
    if cache is not None:
        # a folder of this process's own, renamed into place: two processes that run the same deck at once
        # (parallel test workers) never write into one folder; the first rename wins and the runs are equal
        tmp = Path(cache) / f"{key}.tmp{os.getpid()}"
        fresh_dir(tmp)
        shutil.copy2(folder / "out.raw", tmp / "out.raw")
        shutil.copy2(folder / "ngspice.out", tmp / "ngspice.out")
        try:
            tmp.rename(Path(cache) / key)
        except OSError:                      # another process stored the same deck first
            shutil.rmtree(tmp, ignore_errors=True)
    return raw, log, dt


def _run(folder: Path, timeout: float) -> tuple[Raw, str, float]:
    exe = shutil.which("ngspice")
    if not exe:
        raise SpiceError("ngspice not found on PATH")
    t0 = time.monotonic()
    try:
        r = subprocess.run([exe, "-b", "-r", "out.raw", "deck.sp"], cwd=folder, capture_output=True,
                           text=True, timeout=timeout, errors="replace")
    except subprocess.TimeoutExpired:
        (folder / "ngspice.out").write_text(f"TIMEOUT after {timeout} s\n")
        raise SpiceError(f"ngspice timed out after {timeout} s in {folder}")
    dt = time.monotonic() - t0
    log = (r.stdout or "") + (r.stderr or "")
    (folder / "ngspice.out").write_text(log)
    if r.returncode != 0:
        raise SpiceError(f"ngspice exit {r.returncode} in {folder} (see ngspice.out)")
    for pat in BAD_LOG:
        m = pat.search(log)
        if m:
            line = log[max(0, log.rfind("\n", 0, m.start()) + 1):log.find("\n", m.end())]
            raise SpiceError(f"ngspice log of {folder} says: {line.strip()!r}")
    return read_raw(folder / "out.raw"), log, dt


# ---------------------------------------------------------------- waveform measurements

def value_at(t: list[float], y: list[float], at: float) -> float:
    if at < t[0] or at > t[-1]:
        raise SpiceError(f"time {at:g} outside the simulated span {t[0]:g}..{t[-1]:g}")
    lo, hi = 0, len(t) - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if t[mid] <= at:
            lo = mid
        else:
            hi = mid
    if t[hi] == t[lo]:
        return y[hi]
    return y[lo] + (y[hi] - y[lo]) * (at - t[lo]) / (t[hi] - t[lo])


def crossing(t: list[float], y: list[float], level: float, rising: bool, after: float,
             before: float | None = None) -> float:
    """First time after `after` (and before `before`) at which y crosses `level` in the given direction
    (linear interpolation). Raises SpiceError when it does not."""
    n = len(t)
    for i in range(1, n):
        if t[i] <= after:
            continue
        if before is not None and t[i - 1] > before:
            break
        a, b = y[i - 1], y[i]
        hit = (a < level <= b) if rising else (a > level >= b)
        if hit:
            tc = t[i - 1] + (t[i] - t[i - 1]) * (level - a) / (b - a)
            if tc < after or (before is not None and tc > before):
                continue
            return tc
    raise SpiceError(f"no {'rising' if rising else 'falling'} crossing of {level:.4g} V "
                     f"between {after:.4g} s and {before if before is not None else t[-1]:.4g} s")


def integral(t: list[float], y: list[float], t0: float, t1: float) -> float:
    """Trapezoid integral of y over [t0, t1], with the end points interpolated."""
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise SpiceError(f"integration window {t0:g}..{t1:g} outside {t[0]:g}..{t[-1]:g}")
    acc = 0.0
    prev_t, prev_y = t0, value_at(t, y, t0)
    for i in range(len(t)):
        if t[i] <= t0:
            continue
        if t[i] >= t1:
            break
        acc += 0.5 * (y[i] + prev_y) * (t[i] - prev_t)
        prev_t, prev_y = t[i], y[i]
    yl = value_at(t, y, t1)
    acc += 0.5 * (yl + prev_y) * (t1 - prev_t)
    return acc
