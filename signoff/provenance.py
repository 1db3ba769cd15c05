"""What a committed report was made from: recorded while its writer runs, written at its end, checked later.

Every report in reports/ ends with a section "## Inputs", one row per input its writer read:

    | kind | input | sha256 | rows made from it |

- netlist: a SPICE netlist (a CDL or an extracted netlist); sha256 of its canonical form without the values of
  its R and C cards (structure_sha256): every device with all its parameters, every resistor and capacitor with
  its two nodes. Magic writes the same extraction in another order from run to run, and one capacitor of the
  strong latch in either of two last digits (0.56897 or 0.56898 fF in the runs of 2026-12-18); the hash must not
  change then. An extracted netlist build/pex/<cell>.spice is noted with its layout build/gds/<cell>.gds beside it
  (a file row: GDS bytes are the same from build to build), which ties the parasitic values to the layout;
- file: any other file (a Liberty file, an SDC, a routed netlist or database, a kit netlist); sha256 of its bytes;
- spec: one value of the spec file that the writer read: the file, a space, and the keys joined by '.'; sha256 of
  the value's JSON text (keys sorted), or `absent` where the writer looked the key up and the spec lacked it.
Paths are relative to the repository, or begin with $PDK_ROOT/ for the kit's files. The last column names the
report's rows made from that input: `all`, or for a report made in parts (the datasheet) the parts.

Recording. Spec values: read_spec (signoff.common) hands out every spec it reads as SpecDict mappings, which
note each value read by key (a missing key as absent) and a whole mapping when it is iterated, listed or
copied; a mapping only walked through to a key below it is not noted itself. Files: a writer notes each
netlist or file where it reads it (note_netlist, note_file). section() writes the rows from those records;
the reports-current gate (signoff/reports_current.py) recomputes every row from the tree and fails on any
difference. Not recorded: the kit's model library (the installed kit on this machine; char.models --check
holds the project's model subset equal to it), the benches' own source and the tools' versions.
"""
from __future__ import annotations

import copy
import hashlib
import json
import os
import re
import threading
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

HEADING = "## Inputs"
INTRO = ("The inputs this report was made from, each with its sha256 when the report was made (netlists in "
         "their canonical form, spec values as JSON). `python -m signoff.reports_current` fails when one of "
         "them is no longer what the tree holds or builds.")
TABLE_HEAD = "| kind | input | sha256 | rows made from it |"
TABLE_RULE = "|---|---|---|---|"
KINDS = ("netlist", "file", "spec")
ABSENT = "absent"
ALL = "all"

_LOCK = threading.Lock()
_SPECS: dict[str, dict] = {}          # spec file (as written in a row) -> plain copy of what it held when read
_SPEC_CONFLICT: list[str] = []        # spec files read twice with different contents in one process
_READS: set[tuple[str, tuple]] = set()   # (spec file, key path) read
_FILES: dict[tuple[str, str], str] = {}  # (kind, path as written) -> sha256 when read
_NO_LAYOUT = "missing"                   # the layout of an extracted netlist was not there to hash


class ProvenanceError(RuntimeError):
    pass


# ----------------------------------------------------------------------------------------------- hashing
def _cards(path: Path, values: bool) -> str:
    """A netlist's canonical text: continuation lines joined, comments and blank lines dropped, white space
    folded, the instance name of each element card (R, C, X, M: Magic numbers them in the order it writes them)
    dropped, the cards sorted; values False also cuts each R and C card to its kind and two nodes."""
    joined: list[str] = []
    for raw in Path(path).read_text().splitlines():
        if raw.startswith("+") and joined:
            joined[-1] += " " + raw[1:]
        else:
            joined.append(raw)
    cards = []
    for line in joined:
        t = line.split()
        if not t or t[0].startswith("*"):
            continue
        if t[0][0].upper() in "RCXM" and not t[0].startswith("."):
            t = [t[0][0].upper()] + t[1:]
            if not values and t[0] in "RC":
                t = t[:3]
        cards.append(" ".join(t))
    return "\n".join(sorted(cards))


def canonical_sha256(path: Path) -> str:
    """sha256 of a netlist's canonical form (_cards), which does not change when Magic writes the same
    extraction in another order; any changed value, node or device changes it (the Liberty headers quote it)."""
    return hashlib.sha256(_cards(path, values=True).encode()).hexdigest()


def structure_sha256(path: Path) -> str:
    """sha256 of a netlist's canonical form with each R and C card cut to its kind and two nodes: a changed
    device, device parameter, node or element changes it, a changed R or C value does not."""
    return hashlib.sha256(_cards(path, values=False).encode()).hexdigest()


def file_sha256(path: Path) -> str:
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def value_sha256(value) -> str:
    return hashlib.sha256(json.dumps(value, sort_keys=True, separators=(",", ":"), default=str).encode()).hexdigest()


def shown_path(path: Path, root: Path = ROOT) -> str:
    """A path as a row writes it: relative to the repository, $PDK_ROOT/... for the kit's, else absolute."""
    p = Path(path).resolve()
    if p.is_relative_to(Path(root).resolve()):
        return str(p.relative_to(Path(root).resolve()))
    pdk = os.environ.get("PDK_ROOT")
    if pdk and p.is_relative_to(Path(pdk).resolve()):
        return "$PDK_ROOT/" + str(p.relative_to(Path(pdk).resolve()))
    return str(p)


def real_path(shown: str, root: Path = ROOT) -> Path:
    if shown.startswith("$PDK_ROOT/"):
        pdk = os.environ.get("PDK_ROOT")
        if not pdk:
            raise ProvenanceError(f"{shown}: PDK_ROOT is not set")
        return Path(pdk) / shown[len("$PDK_ROOT/"):]
    p = Path(shown)
    return p if p.is_absolute() else Path(root) / p


# ------------------------------------------------------------------------------------------ the spec's reads
def _note_read(spec_file: str, keys: tuple) -> None:
    with _LOCK:
        _READS.add((spec_file, keys))


class SpecDict(dict):
    """A mapping of the spec that notes what is read from it (see the module's text). It is a dict: every
    reader keeps working; mutating it (a copy made for a what-if) changes no record."""

    def __init__(self, data: dict, spec_file: str, keys: tuple = ()):
        super().__init__()
        self._spec_file, self._keys = spec_file, keys
        for k, v in data.items():
            dict.__setitem__(self, k, SpecDict(v, spec_file, keys + (k,)) if type(v) is dict else v)

    def _leaf(self, k) -> None:
        if not isinstance(dict.get(self, k, None), SpecDict):      # a mapping walked through is not noted
            _note_read(self._spec_file, self._keys + (k,))

    def _whole(self) -> None:
        _note_read(self._spec_file, self._keys)

    def __getitem__(self, k):
        self._leaf(k)
        return dict.__getitem__(self, k)

    def get(self, k, default=None):
        self._leaf(k)
        return dict.get(self, k, default)

    def __contains__(self, k):
        self._leaf(k)
        return dict.__contains__(self, k)

    def setdefault(self, k, default=None):
        self._leaf(k)
        return dict.setdefault(self, k, default)

    def pop(self, k, *default):
        self._leaf(k)
        return dict.pop(self, k, *default)

    def __iter__(self):
        self._whole()
        return dict.__iter__(self)

    def keys(self):
        self._whole()
        return dict.keys(self)

    def items(self):
        self._whole()
        return dict.items(self)

    def values(self):
        self._whole()
        return dict.values(self)

    def __len__(self):
        self._whole()
        return dict.__len__(self)

    def __bool__(self):                      # `spec or default`: emptiness only, no value read
        return dict.__len__(self) > 0

    def copy(self):
        self._whole()
        return {k: v for k, v in dict.items(self)}

    def __reduce_ex__(self, protocol):
        self._whole()
        return (SpecDict, (_plain(self), self._spec_file, self._keys))


def _plain(v):
    if isinstance(v, dict):
        return {k: _plain(x) for k, x in dict.items(v)}
    if isinstance(v, list):
        return [_plain(x) for x in v]
    return v


def track_spec(data: dict, path: Path, root: Path = ROOT) -> SpecDict:
    """The spec as read_spec returns it: a SpecDict over a copy of data, whose reads are noted under path."""
    shown = shown_path(path, root)
    plain = copy.deepcopy(_plain(data))
    with _LOCK:
        if shown in _SPECS and _SPECS[shown] != plain:
            _SPEC_CONFLICT.append(shown)
        _SPECS.setdefault(shown, plain)
    return SpecDict(copy.deepcopy(plain), shown)


def spec_copy(spec: dict) -> dict:
    """A deep copy of a spec mapping to change (a what-if, a cell added) whose reads are noted as the
    original's; a plain mapping gives a plain copy. Copying it notes nothing: only what is read from the copy."""
    if isinstance(spec, SpecDict):
        return SpecDict(_plain(spec), spec._spec_file, spec._keys)
    return copy.deepcopy(spec)


def spec_value(data, keys: tuple):
    """(found, value) of a key path in a plain spec mapping; the keys compared as text."""
    v = data
    for k in keys:
        if not isinstance(v, dict):
            return False, None
        hit = [kk for kk in v if str(kk) == str(k)]
        if not hit:
            return False, None
        v = v[hit[0]]
    return True, v


def _key_text(keys: tuple) -> str:
    for k in keys:
        if not str(k) or any(c in str(k) for c in ". |\t"):
            raise ProvenanceError(f"spec key {k!r} cannot be written in a row (empty, or holds '.', '|' or space)")
    return ".".join(str(k) for k in keys) if keys else "(whole file)"


def _keys_of(text: str) -> tuple:
    return () if text == "(whole file)" else tuple(text.split("."))


# ----------------------------------------------------------------------------------------- the files' reads
def note_file(path: Path, root: Path = ROOT) -> None:
    """A file (not a netlist) the writer read: its bytes' sha256 now."""
    with _LOCK:
        _FILES[("file", shown_path(path, root))] = file_sha256(path)


def layout_of(path: Path, root: Path = ROOT) -> Path | None:
    """The layout an extracted netlist was made from (signoff.extract writes build/pex/<cell>.spice from
    build/gds/<cell>.gds); None for any other netlist."""
    p = Path(path).resolve()
    pex = (Path(root) / "build" / "pex").resolve()
    if p.parent == pex and p.suffix == ".spice":
        return Path(root) / "build" / "gds" / f"{p.stem}.gds"
    return None


def note_netlist(path: Path, root: Path = ROOT) -> None:
    """A netlist the writer read: its structure_sha256 now, and for an extracted netlist its layout's bytes (a
    missing layout is recorded and refused when the rows are written)."""
    gds = layout_of(path, root)
    with _LOCK:
        _FILES[("netlist", shown_path(path, root))] = structure_sha256(path)
        if gds is not None:
            _FILES[("file", shown_path(gds, root))] = file_sha256(gds) if gds.is_file() else _NO_LAYOUT


def reset() -> None:
    """Forget every record (a process that writes two reports)."""
    with _LOCK:
        _SPECS.clear()
        _SPEC_CONFLICT.clear()
        _READS.clear()
        _FILES.clear()


# ------------------------------------------------------------------------------------------------- rows
def recorded_rows(used_by: str = ALL) -> list[tuple[str, str, str, str]]:
    """(kind, input, sha256, rows made from it) of every record of this process: files first, then the spec
    values (a key path is left out when a path above it was read whole)."""
    with _LOCK:
        if _SPEC_CONFLICT:
            raise ProvenanceError(f"spec file read twice with different contents: {sorted(set(_SPEC_CONFLICT))}")
        files = dict(_FILES)
        reads = set(_READS)
        specs = dict(_SPECS)
    if not reads:
        raise ProvenanceError("no spec value was recorded (was the spec read through signoff.common.read_spec?)")
    missing = [p for (_, p), h in files.items() if h == _NO_LAYOUT]
    if missing:
        raise ProvenanceError(f"layout of an extracted netlist missing: {', '.join(sorted(missing))} (a report made "
                              "from an extracted netlist names its layout)")
    rows = [(kind, p, h, used_by) for (kind, p), h in sorted(files.items())]
    for spec_file, keys in sorted(reads, key=lambda r: (r[0], [str(k) for k in r[1]])):
        if any(f == spec_file and len(k) < len(keys) and keys[:len(k)] == k for f, k in reads):
            continue
        found, value = spec_value(specs[spec_file], keys)
        rows.append(("spec", f"{spec_file} {_key_text(keys)}", value_sha256(value) if found else ABSENT, used_by))
    return rows


def section(rows: list[tuple[str, str, str, str]]) -> list[str]:
    """The report's closing section (lines, no trailing blank)."""
    if not rows:
        raise ProvenanceError("a report without inputs")
    out = [HEADING, "", INTRO, "", TABLE_HEAD, TABLE_RULE]
    for kind, inp, sha, used in rows:
        if kind not in KINDS:
            raise ProvenanceError(f"unknown input kind {kind!r}")
        out.append(f"| {kind} | {inp} | {sha} | {used} |")
    return out


def merged_rows(old_text: str | None, new_rows: list, remade: list[str]) -> list:
    """The rows of a report made in parts, after a run that remade the parts `remade`: the new rows, and the
    old report's rows of the parts it kept (a row's remade parts dropped from its last column)."""
    keep: dict[tuple[str, str, str], list[str]] = {}
    if old_text is not None and HEADING in old_text:
        for kind, inp, sha, used in parse(old_text):
            parts = [u for u in used.split(", ") if u not in remade]
            if parts:
                keep.setdefault((kind, inp, sha), []).extend(parts)
    for kind, inp, sha, used in new_rows:
        keep.setdefault((kind, inp, sha), []).extend(used.split(", "))
    return [(k, i, s, ", ".join(sorted(set(u), key=u.index))) for (k, i, s), u in keep.items()]


ROW = re.compile(r"^\| (netlist|file|spec) \| (\S(?:.*\S)?) \| ([0-9a-f]{64}|absent) \| (\S(?:.*\S)?) \|$")


def parse(text: str) -> list[tuple[str, str, str, str]]:
    """The rows of a report's Inputs section. ProvenanceError when the section is missing or repeated, a line of
    it does not parse, a row is repeated, or it has no rows."""
    lines = text.splitlines()
    heads = [i for i, l in enumerate(lines) if l.strip() == HEADING]
    if len(heads) != 1:
        raise ProvenanceError(f"{len(heads)} '{HEADING}' sections (one is needed)")
    body = lines[heads[0] + 1:]
    end = next((i for i, l in enumerate(body) if l.startswith("#")), len(body))
    if any(l.strip() for l in body[end:]) and end < len(body):
        raise ProvenanceError(f"'{HEADING}' is not the report's last section")
    rows, seen_head, seen_rule = [], False, False
    for l in body[:end]:
        s = l.rstrip()
        if not s or s == INTRO:
            continue
        if s == TABLE_HEAD and not seen_head:
            seen_head = True
            continue
        if s == TABLE_RULE and seen_head and not seen_rule:
            seen_rule = True
            continue
        m = ROW.match(s)
        if not (m and seen_rule):
            raise ProvenanceError(f"line of the Inputs section not understood: {s!r}")
        if m.group(3) == ABSENT and m.group(1) != "spec":
            raise ProvenanceError(f"only a spec value can be absent: {s!r}")
        rows.append(m.groups())
    if INTRO not in body[:end]:
        raise ProvenanceError("the Inputs section lacks its opening sentence")
    if not rows:
        raise ProvenanceError("the Inputs section has no rows")
    keys = [(k, i, u) for k, i, _, u in rows]
    if len(set(keys)) != len(keys):
        raise ProvenanceError("an input is listed twice for the same rows")
    return rows


def current_sha256(kind: str, inp: str, root: Path = ROOT, _specs: dict | None = None) -> str:
    """An input's sha256 as the tree holds or builds it now (ProvenanceError when it cannot be read)."""
    import yaml
    if kind == "file" or kind == "netlist":
        p = real_path(inp, root)
        if not p.is_file():
            raise ProvenanceError(f"{inp} is missing")
        return file_sha256(p) if kind == "file" else structure_sha256(p)
    if kind != "spec":
        raise ProvenanceError(f"unknown input kind {kind!r}")
    if " " not in inp:
        raise ProvenanceError(f"spec input {inp!r} is not '<file> <keys>'")
    shown, keys = inp.split(" ", 1)
    cache = {} if _specs is None else _specs
    if shown not in cache:
        p = real_path(shown, root)
        if not p.is_file():
            raise ProvenanceError(f"spec file {shown} is missing")
        try:
            cache[shown] = yaml.safe_load(p.read_text())
        except yaml.YAMLError as e:
            raise ProvenanceError(f"spec file {shown} does not parse: {' '.join(str(e).split())}")
    found, value = spec_value(cache[shown], _keys_of(keys))
    return value_sha256(value) if found else ABSENT


def append_section(text: str, rows: list | None = None) -> str:
    """text with the Inputs section at its end (rows: default every record of this process)."""
    rows = recorded_rows() if rows is None else rows
    return text.rstrip("\n") + "\n\n" + "\n".join(section(rows)) + "\n"
