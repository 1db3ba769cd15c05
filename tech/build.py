"""Builds cell GDS files: `python -m tech.build <cell> [<cell> ...]` or `python -m tech.build --all`.

Each cell source cells/<cell>/<cell>.py exposes cell() returning its gdsfactory Component; the GDS goes
to build/gds/<cell>.gds (top cell named as the cell). --all builds every cells/<cell>/<cell>.py present
and lists the spec's cells that have no source yet. Exit 1 if any requested cell fails to build."""
from __future__ import annotations

import importlib.util
import sys
import traceback

import tech  # noqa: F401  (activates the llsc PDK)
from tech.spec import ROOT, load as load_spec
from tech.writegds import write_cell_gds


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
    c = load_cell_module(name).cell()
    return write_cell_gds(c, name, out_dir=out_dir)


def main(argv=None) -> int:
    argv = list(sys.argv[1:] if argv is None else argv)
    if not argv:
        print(__doc__)
        return 2
    if argv == ["--all"]:
        names = sorted(p.name for p in (ROOT / "cells").iterdir()
                       if p.is_dir() and (p / f"{p.name}.py").is_file())
        missing = [n for n in load_spec()["cells"] if n not in names]
        if missing:
            print("no source yet (not built): " + " ".join(missing))
    else:
        names = argv
    rc = 0
    for n in names:
        try:
            print(f"wrote {build(n)}")
        except Exception:
            traceback.print_exc()
            print(f"FAIL {n}")
            rc = 1
    return rc


if __name__ == "__main__":
    sys.exit(main())
