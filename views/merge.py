"""Merge the per-cell views into library files.

- Liberty: for each corner of spec corners.liberty_corners, cells/<cell>/<cell>__<corner>.lib (each one
  `library` group holding the shared header and exactly one cell named after the file) become
  build/lib/<library>__<corner>.lib. The headers (everything but the cell group, library name aside) of all
  per-cell files of one corner must be identical; the merged file carries that header once and the cells in
  name order.
- LEF: cells/<cell>/<cell>.lef (each exactly one MACRO, read by the strict LEF reader) become
  build/lef/<library>.lef: one header, the MACROs in name order, END LIBRARY.
- Verilog: cells/<cell>/<cell>.v become build/verilog/<library>.v, in name order.
Which cells: the ones named, else every cell of the spec. A cell with signal pins must have a Liberty file at
every corner; a cell without (tap, fill) is merged into the Liberty only if it has one. Every cell must have a
LEF and a Verilog file. A missing or unreadable file fails the merge and nothing is written.

Usage: python -m views.merge [CELL...] [--out-dir build]
"""
from __future__ import annotations

import argparse
from pathlib import Path

from views import lef as L
from views import liberty as LB
from views.common import (ROOT, ViewError, cell_spec, exit_with, lef_path, lib_path, liberty_corners,
                          load_spec, run_verdict, verilog_path)


def _header(lib: LB.Group) -> list:
    return [it for it in lib.items if not (isinstance(it, LB.Group) and it.type == "cell")]


def merge_liberty(files: dict, name: str) -> LB.Group:
    """files: {cell: Path}. Returns the merged library group."""
    header = None
    first = None
    cells = []
    for cell in sorted(files):
        try:
            lib = LB.read(files[cell])
        except LB.LibertyError as e:
            raise ViewError(str(e))
        cg = lib.groups("cell")
        if len(cg) != 1 or cg[0].name != cell:
            raise ViewError(f"{files[cell]} must hold exactly one cell, {cell}; it holds "
                            f"{[g.name for g in cg]}")
        h = _header(lib)
        if header is None:
            header, first = h, files[cell]
        elif h != header:
            diff = _first_difference(header, h)
            raise ViewError(f"Liberty header of {files[cell]} differs from that of {first}: {diff}")
        cells.append(cg[0])
    if header is None:
        raise ViewError("no Liberty file to merge")
    return LB.Group("library", [LB.Value(name, True)], list(header) + cells)


def _first_difference(a: list, b: list) -> str:
    for x, y in zip(a, b):
        if x != y:
            return f"{LB.dumps(x).strip().splitlines()[0]} against {LB.dumps(y).strip().splitlines()[0]}"
    return f"{len(a)} header items against {len(b)}"


def merge_lef(files: dict) -> str:
    blocks = []
    for cell in sorted(files):
        parsed = L.read_lef(files[cell])
        if parsed["order"] != [cell]:
            raise ViewError(f"{files[cell]} holds MACRO(s) {parsed['order']}, expected exactly {cell}")
        blocks.append(L.macro_block(files[cell].read_text(), cell))
    return (f"# Merged LEF of the cells {' '.join(sorted(files))}, written by views/merge.py\n" + L.HEADER
            + "\n" + "\n".join(blocks) + "\nEND LIBRARY\n")


def merge_verilog(files: dict) -> str:
    parts = [f"// Merged Verilog of the cells {' '.join(sorted(files))}, written by views/merge.py\n"]
    for cell in sorted(files):
        p = files[cell]
        if not p.is_file():
            raise ViewError(f"Verilog file missing: {p}")
        t = p.read_text()
        if f"module {cell} (" not in t or "endmodule" not in t:
            raise ViewError(f"{p} does not hold module {cell}")
        parts.append(t if t.endswith("\n") else t + "\n")
    return "\n".join(parts)


def run(root: Path, spec: dict, cells: list, out_dir: Path) -> str:
    libname = spec["library"]["name"]
    for c in cells:
        cell_spec(spec, c)
    outputs = {}
    for corner in liberty_corners(spec):
        files = {}
        for c in cells:
            cs = cell_spec(spec, c)
            p = lib_path(root, c, corner)
            if p.is_file():
                files[c] = p
            elif cs["inputs"] or cs["outputs"]:
                raise ViewError(f"Liberty file missing: {p}")
        lib = merge_liberty(files, f"{libname}__{corner}")
        outputs[out_dir / "lib" / f"{libname}__{corner}.lib"] = LB.dumps(lib)
    lefs = {}
    for c in cells:
        p = lef_path(root, c)
        if not p.is_file():
            raise ViewError(f"LEF file missing: {p}")
        lefs[c] = p
    outputs[out_dir / "lef" / f"{libname}.lef"] = merge_lef(lefs)
    outputs[out_dir / "verilog" / f"{libname}.v"] = merge_verilog({c: verilog_path(root, c) for c in cells})
    # everything read and merged: only now write
    for p, text in outputs.items():
        p.parent.mkdir(parents=True, exist_ok=True)
        p.write_text(text)
    return f"{len(cells)} cells into " + ", ".join(str(p) for p in outputs)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="Merge per-cell Liberty, LEF and Verilog into library files")
    ap.add_argument("cells", nargs="*")
    ap.add_argument("--out-dir", help="default build/ under the repository")
    ap.add_argument("--spec")
    ap.add_argument("--root", default=str(ROOT))
    a = ap.parse_args(argv)
    root = Path(a.root)

    def job():
        spec = load_spec(root, a.spec)
        cells = a.cells or list(spec["cells"])
        return run(root, spec, cells, Path(a.out_dir) if a.out_dir else root / "build")
    return run_verdict("merge", " ".join(a.cells) or "all spec cells", job)


if __name__ == "__main__":
    exit_with(main())
