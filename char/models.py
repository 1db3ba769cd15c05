"""The kit's models for the two device types of the library, as a library file of their own.

The kit's combined ngspice library ($PDK_ROOT/<process>/libs.tech/combined/sky130.lib.spice) defines every
device of the process in each corner section (`.lib tt` ... `.endl tt`): reading it takes ngspice about 10 s,
against well under a second for the two devices this library uses. Every bench run pays that once, so the
characterisation, the independent re-simulation and the tests spend much of their time reading models they
do not use.

subset_lib() writes build/models/sky130_llsc.lib.spice with one section per process corner the
specification names (corners.*.process) and the kit holds. Each section holds, from the kit's section of the same name:
  - its `.param` lines, verbatim;
  - its `.include` lines of the continuous model's parameter files (continuous/parameters_*.spice) and of
    continuous/models_global.spice, with their paths made absolute;
  - of continuous/models_fet.spice only the `.subckt ... .ends` blocks of the specification's devices
    (devices.nfet, devices.pfet), copied line for line into build/models/<process>_fets.spice.
Nothing else (bipolar, diode, resistor, capacitor and legacy discrete models) is included: a netlist that
uses any other kit device fails in ngspice ("unknown subckt", a failure in char.run and char.indep), never
silently.

The gate `python -m char.models --check` runs one bench per corner process twice, once on the kit's
combined library and once on the subset, and fails unless every printed value is identical: an operating
point of both devices over a grid of W, L and bias points and a short transient of the extracted weak latch
(build/pex/llsc__dlxz_1.spice) with its leakage states. Prints one line starting PASS or FAIL.
"""
import argparse
import os
import re
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from char.run import CharError, parse_results, run_deck

ROOT = Path(__file__).resolve().parents[1]
SUBSET_NAME = "sky130_llsc.lib.spice"
KEEP_INCLUDE = re.compile(r"^continuous/(parameters_\w+|models_global)\.spice$")
FET_FILE = "continuous/models_fet.spice"


def kit_lib(sp) -> Path:
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise CharError("PDK_ROOT is not set")
    p = Path(pdk_root) / sp["library"]["process"] / "libs.tech" / "combined" / "sky130.lib.spice"
    if not p.is_file():
        raise CharError(f"model library not found: $PDK_ROOT/{sp['library']['process']}/libs.tech/combined/"
                        f"sky130.lib.spice")
    return p


def kit_section(text: str, name: str) -> list[str]:
    """Lines of `.lib name` ... `.endl name` of the kit's library text."""
    lines = text.splitlines()
    try:
        a = next(i for i, l in enumerate(lines) if l.split()[:2] == [".lib", name])
        b = next(i for i in range(a + 1, len(lines)) if lines[i].split()[:1] == [".endl"])
    except StopIteration:
        raise CharError(f"kit library has no section .lib {name} ... .endl")
    return lines[a + 1:b]


def subckt_blocks(text: str, names) -> str:
    """The `.subckt <name> ... .ends` blocks of names in a model file's text, in file order; CharError when one
    is missing or appears twice."""
    want = {n.lower() for n in names}
    out, found, keep = [], {}, False
    for line in text.splitlines():
        t = line.split()
        if t[:1] and t[0].lower() == ".subckt" and len(t) > 1:
            keep = t[1].lower() in want
            if keep:
                found[t[1].lower()] = found.get(t[1].lower(), 0) + 1
        if keep:
            out.append(line)
            if t[:1] and t[0].lower() == ".ends":
                keep = False
    bad = [n for n in sorted(want) if found.get(n) != 1]
    if bad:
        raise CharError(f"{FET_FILE}: subcircuit(s) {bad} found {[found.get(n, 0) for n in bad]} times, not once")
    return "\n".join(out) + "\n"


def _write_if_changed(path: Path, text: str):
    if path.is_file() and path.read_text() == text:
        return
    path.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(dir=path.parent, prefix=path.name + ".")
    with os.fdopen(fd, "w") as f:
        f.write(text)
    os.replace(tmp, path)          # concurrent writers of the same text: the last rename wins, whole


_DONE: dict = {}


def subset_lib(sp, root: Path = ROOT) -> Path:
    """Write (when its text changed) and return the subset library; see the module text. Within one process a
    second call for the same kit file, devices and corners returns the path written before."""
    kit = kit_lib(sp)
    key = (str(Path(root).resolve()), str(kit), kit.stat().st_mtime_ns, sp["devices"]["nfet"], sp["devices"]["pfet"],
           tuple(sorted(str(c.get("process")) for c in sp["corners"].values() if isinstance(c, dict))))
    if key in _DONE and _DONE[key].is_file():
        return _DONE[key]
    _DONE[key] = _subset_lib(sp, kit, root)
    return _DONE[key]


def _subset_lib(sp, kit: Path, root: Path) -> Path:
    base = kit.parent
    text = kit.read_text()
    devices = [sp["devices"]["nfet"], sp["devices"]["pfet"]]
    fets = subckt_blocks((base / FET_FILE).read_text(), devices)
    out_dir = Path(root) / "build" / "models"
    procs = sorted({c["process"] for c in sp["corners"].values() if isinstance(c, dict) and "process" in c})
    fet_path = out_dir / "fets.spice"
    _write_if_changed(fet_path, f"* {', '.join(devices)}: subcircuits copied from the kit's {FET_FILE}\n" + fets)
    lines = [f"* Subset of the kit's {kit.name} for {', '.join(devices)} (char/models.py); corners {procs}"]
    for proc in procs:
        try:
            body = kit_section(text, proc)
        except CharError:
            # a corner whose process the kit does not have gets no section: its runs fail in ngspice
            # (".lib ... <process>" not found), the other corners' runs are not held up
            lines.append(f"* no section: the kit's library has no .lib {proc}")
            continue
        sec, n_fet = [], 0
        for l in body:
            t = l.split()
            if not t or t[0].startswith("*"):
                continue
            if t[0].lower() == ".param":
                sec.append(l)
            elif t[0].lower() == ".include":
                rel = t[1].strip('"')
                if rel == FET_FILE:
                    sec.append(f'.include "{fet_path.resolve()}"')
                    n_fet += 1
                elif KEEP_INCLUDE.match(rel):
                    p = (base / rel).resolve()
                    if not p.is_file():
                        raise CharError(f"kit file missing: {rel}")
                    sec.append(f'.include "{p}"')
            else:
                raise CharError(f"kit section .lib {proc}: unexpected line {l!r}")
        if n_fet != 1:
            raise CharError(f"kit section .lib {proc} includes {FET_FILE} {n_fet} times, not once")
        lines += [f".lib {proc}", *sec, f".endl {proc}"]
    path = out_dir / SUBSET_NAME
    _write_if_changed(path, "\n".join(lines) + "\n")
    return path


# ---- the gate: kit library against the subset, identical printed values
W_L = [(0.42, 0.15), (0.42, 0.18), (0.42, 0.30), (1.0, 0.5), (0.65, 0.15)]


def check_deck(lib: Path, proc: str, temp: float, vdd: float, sp, latch: Path | None) -> tuple[str, list]:
    nf, pf = sp["devices"]["nfet"], sp["devices"]["pfet"]
    lines = [f"* model subset check {proc}", f'.lib "{lib}" {proc}', f".temp {temp}",
             ".option abstol=1e-16 reltol=1e-4 vntol=1e-9 gmin=1e-15 method=gear", f"vdd vdd 0 {vdd}",
             f"vhalf half 0 {vdd / 2}"]
    keys = []
    for i, (w, l) in enumerate(W_L):
        for g, gname in (("0", "off"), ("half", "mid"), ("vdd", "on")):
            lines += [f"vn{i}{gname} dn{i}{gname} 0 {vdd}", f"xn{i}{gname} dn{i}{gname} {g} 0 0 {nf} w={w} l={l}",
                      f"vp{i}{gname} dp{i}{gname} 0 0",
                      f"xp{i}{gname} dp{i}{gname} {'vdd' if g == '0' else ('half' if g == 'half' else '0')} vdd vdd "
                      f"{pf} w={w} l={l}"]
            keys += [f"n{i}{gname}", f"p{i}{gname}"]
    ctl = ["op"] + [f'echo "@@ {k} $&i(v{k[0]}{k[1:]})"' for k in keys]
    if latch is not None:
        lines += [f'.include "{latch}"',
                  f"vd d 0 pwl(0 0 1n 0 1.05n {vdd} 4n {vdd} 4.05n 0)", f"vg g 0 {vdd}", f"vt t 0 {vdd}",
                  "x0 d g t 0 0 vdd vdd z llsc__dlxz_1", "cz z 0 5f"]
        ctl += ["tran 10p 8n 0 200p", "meas tran zr find v(z) at=2.5n", "meas tran zf find v(z) at=6n",
                "meas tran qz integ i(vdd) from=0 to=8n",
                'echo "@@ zr $&zr"', 'echo "@@ zf $&zf"', 'echo "@@ qz $&qz"']
        keys += ["zr", "zf", "qz"]
    lines += [".control", *ctl, ".endc", ".end", ""]
    return "\n".join(lines), keys


def check(sp, root: Path = ROOT, latch: Path | None = None, jobs: int = 2):
    """Run the check bench on the kit library and on the subset at every corner process (jobs ngspice runs at
    once). Returns (n values compared, [differences])."""
    sub = subset_lib(sp, root)
    kit = kit_lib(sp)
    procs = {}
    for c in sp["corners"].values():
        if isinstance(c, dict) and "process" in c:
            procs.setdefault(c["process"], c)
    work = [(p, tag, lib) for p in sorted(procs) for tag, lib in (("kit", kit), ("subset", sub))]

    def one(item):
        p, tag, lib = item
        c = procs[p]
        deck, keys = check_deck(lib, p, c["temp"], c["vdd"], sp, latch)
        log = run_deck(Path(root) / "build" / "models" / "check" / f"{p}_{tag}", deck)
        parse_results(log, keys)
        return [l for l in log.splitlines() if l.startswith("@@")]

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
        got = dict(zip([(p, tag) for p, tag, _ in work], ex.map(one, work)))
    diffs, n = [], 0
    for p in sorted(procs):
        a, b = got[(p, "kit")], got[(p, "subset")]
        n += len(a)
        if a != b:
            d = [f"{p}: {x} | {y}" for x, y in zip(a, b) if x != y]
            diffs += d or [f"{p}: {len(a)} against {len(b)} result lines"]
    return n, diffs


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--check", action="store_true", help="compare the subset with the kit library")
    ap.add_argument("--jobs", type=int, default=2, help="ngspice runs at once")
    ap.add_argument("--latch", type=Path, default=ROOT / "build" / "pex" / "llsc__dlxz_1.spice",
                    help="extracted weak latch for the transient part of the check")
    a = ap.parse_args(argv)
    from char import netlist
    try:
        sp = netlist.spec()
        if not a.check:
            print(f"PASS models: wrote {subset_lib(sp)}")
            return 0
        if not a.latch.is_file():
            raise CharError(f"netlist not found: {a.latch}")
        n, diffs = check(sp, latch=a.latch.resolve(), jobs=a.jobs)
    except (CharError, netlist.NetlistError, KeyError, OSError) as e:
        print(f"FAIL models: {e}")
        return 1
    if diffs or n == 0:
        print(f"FAIL models: the subset differs from the kit library in {len(diffs)} of {n} values: {diffs[:3]}")
        return 1
    print(f"PASS models: the subset gives the kit library's {n} values identically at every corner process")
    return 0


if __name__ == "__main__":
    sys.exit(main())
