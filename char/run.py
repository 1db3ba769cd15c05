"""Run ngspice in batch mode in a run folder and parse its results.

Every measurement a deck makes is echoed as one line `@@ <key> <value>`; parse_results() requires
every expected key exactly once with a finite number, and rejects any other `@@` line. The log is
searched for the signs of a failed run (a failed operating point, the transient-op fallback, a failed
.meas, an error); any of them is a CharError, never a silent zero.
"""
import math
import os
import re
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

# Phrases in an ngspice log that mean the run or one of its measurements went wrong.
FAIL_PATTERNS = [
    re.compile(r"failed", re.I),
    re.compile(r"transient op", re.I),
    re.compile(r"\berror\b", re.I),
    re.compile(r"fatal", re.I),
    re.compile(r"singular matrix", re.I),
    re.compile(r"timestep too small", re.I),
    re.compile(r"no such vector", re.I),
    re.compile(r"unknown subckt", re.I),
    re.compile(r"could not find", re.I),
    re.compile(r"can't find", re.I),
    re.compile(r"not found", re.I),
    re.compile(r"undefined", re.I),
    re.compile(r"out of interval", re.I),
    re.compile(r"nan\b", re.I),
]
RESULT_RE = re.compile(r"^@@ (\S+) (\S+)\s*$")


class CharError(RuntimeError):
    """A simulation or measurement that did not complete; always a failure."""


def write_spiceinit(folder: Path):
    (folder / ".spiceinit").write_text(SPICEINIT)


def run_deck(folder: Path, deck: str, name: str = "deck.sp", timeout: float = 900.0) -> str:
    """Write deck into folder (with .spiceinit: one thread), run `ngspice -b`, return the log text.
    Raises CharError on a nonzero exit, a time-out or any failure phrase in the log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    (folder / name).write_text(deck)
    logp = folder / (Path(name).stem + ".log")
    t0 = time.monotonic()
    try:
        r = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True,
                           timeout=timeout, env={**os.environ, "OMP_NUM_THREADS": "1"})
    except FileNotFoundError as ex:
        raise CharError(f"ngspice not found on PATH: {ex}")
    except subprocess.TimeoutExpired:
        raise CharError(f"{folder}/{name}: ngspice timed out after {timeout} s")
    log = r.stdout + r.stderr
    logp.write_text(log)
    (folder / (Path(name).stem + ".seconds")).write_text(f"{time.monotonic() - t0:.2f}\n")
    if r.returncode != 0:
        raise CharError(f"{folder}/{name}: ngspice exit {r.returncode}; see {logp}\n{tail(log)}")
    bad = [l for l in log.splitlines() if not l.startswith("@@") and any(p.search(l) for p in FAIL_PATTERNS)]
    if bad:
        raise CharError(f"{folder}/{name}: ngspice log reports a failure: {bad[:5]}; see {logp}")
    return log


def tail(text, n=15):
    return "\n".join(text.splitlines()[-n:])


def parse_results(log: str, keys) -> dict:
    """Return {key: float} for the `@@ key value` lines of log. Every key in keys must appear exactly
    once with a finite value; an unexpected key, a repeated key or an unparsed value is a CharError."""
    keys = list(keys)
    want = set(keys)
    out = {}
    for line in log.splitlines():
        if not line.startswith("@@"):
            continue
        m = RESULT_RE.match(line)
        if not m:
            raise CharError(f"unparsed result line: {line!r}")
        k, v = m.group(1), m.group(2)
        if k not in want:
            raise CharError(f"unexpected result key {k!r}")
        if k in out:
            raise CharError(f"result key {k!r} appears twice")
        try:
            x = float(v)
        except ValueError:
            raise CharError(f"unparsed value for {k}: {v!r}")
        if not math.isfinite(x):
            raise CharError(f"non-finite value for {k}: {v!r}")
        out[k] = x
    missing = [k for k in keys if k not in out]
    if missing:
        raise CharError(f"missing results: {missing[:10]}{' ...' if len(missing) > 10 else ''}")
    return out


def run_and_parse(folder, deck, keys, name="deck.sp", timeout=900.0):
    return parse_results(run_deck(folder, deck, name=name, timeout=timeout), keys)


def run_parallel(jobs, workers=None):
    """jobs: list of dicts with folder, deck, keys (and optional name/timeout). Each job is its own
    ngspice process in its own folder. Returns the result dicts in job order; the first CharError
    raised by any job is raised after all jobs finish."""
    workers = workers or max(1, min(len(jobs), int(os.environ.get("LLSC_CHAR_JOBS", os.cpu_count() or 1))))
    with ThreadPoolExecutor(max_workers=workers) as ex:
        futs = [ex.submit(run_and_parse, j["folder"], j["deck"], j["keys"], j.get("name", "deck.sp"),
                          j.get("timeout", 900.0)) for j in jobs]
        errs, res = [], []
        for f in futs:
            try:
                res.append(f.result())
            except CharError as e:
                errs.append(e)
                res.append(None)
    if errs:
        raise errs[0]
    return res


def echo_lines(pairs):
    """Control-block lines that print `@@ key value` for (key, expression) pairs."""
    out = []
    for i, (k, expr) in enumerate(pairs):
        out.append(f"let r__{i} = {expr}")
        out.append(f'echo "@@ {k} $&r__{i}"')
    return "\n".join(out)
