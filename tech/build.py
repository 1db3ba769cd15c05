"""Builds cell GDS files: `python -m tech.build <cell> [<cell> ...]` or `python -m tech.build --all`.

Each cell source cells/<cell>/<cell>.py exposes cell() returning its gdsfactory Component; the GDS goes
to build/gds/<cell>.gds (top cell named as the cell). --all builds every cells/<cell>/<cell>.py present
and lists the spec's cells that have no source yet. Exit 1 if any requested cell fails to build.
The specification is read and checked (tech.spec.load) before any cell is built: when the file is missing,
does not parse or lacks a key the builder reads, one FAIL line names the file and the fault, the exit is 1 and
no GDS is written."""
from __future__ import annotations

import importlib.util
import sys
import traceback

from tech.spec import ROOT, SpecError, load as load_spec


def load_cell_module(name: str):
    src = ROOT / "cells" / name / f"{name}.py"
    if not src.is_file():
        raise FileNotFoundError(f"no cell source {src}")
    spec = importlib.util.spec_from_file_location(f"llsc_cell_{name}", src)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    if not hasattr(mod, "cell"):
        raise AttributeError(f"{src} has no function cell()")
    return mod


def build(name: str, out_dir=None):
    from tech.pdk import activate              # gdsfactory is loaded only after the spec was read
    from tech.writegds import write_cell_gds
    activate()
    c = load_cell_module(name).cell()
    return write_cell_gds(c, name, out_dir=out_dir)


def main(argv=None) -> int:
    argv = list(sys.argv[1:] if argv is None else argv)
    if not argv:
        print(__doc__)
        return 2
    try:
        spec = load_spec()
    except SpecError as e:
        print(f"FAIL tech.build: {e}")
        return 1
    if argv == ["--all"]:
        names = sorted(p.name for p in (ROOT / "cells").iterdir()
                       if p.is_dir() and (p / f"{p.name}.py").is_file())
        missing = [n for n in spec["cells"] if n not in names]
        if missing:
            print("no source yet (not built): " + " ".join(missing))
    else:
        names = argv
    rc = 0
    for n in names:
        try:
            print(f"wrote {build(n)}")
        except Exception as e:  # the traceback for the cell source's author, then the verdict line
            traceback.print_exc()
            print(f"FAIL tech.build {n}: {type(e).__name__}: {e}")
            rc = 1
    return rc


if __name__ == "__main__":
    sys.exit(main())
