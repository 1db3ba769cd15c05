"""Writes a cell Component to GDS with the top cell named exactly as the cell, without gdsfactory's
$$$CONTEXT_INFO$$$ cell and without metadata (KLayout save options write_context_info=False)."""
from __future__ import annotations

from pathlib import Path

import klayout.db as kdb

from tech.spec import ROOT

GDS_DIR = ROOT / "build" / "gds"


def write_cell_gds(c, name: str | None = None, out_dir: Path | None = None) -> Path:
    """Write component c to <out_dir>/<name>.gds (default build/gds/<c.name>.gds) and check the file:
    exactly one top cell, named `name`, and no $$$CONTEXT_INFO$$$ cell. Returns the path."""
    name = name or c.name
    if c.name != name:
        raise ValueError(f"component is named {c.name!r}, expected {name!r}")
    out_dir = Path(out_dir) if out_dir is not None else GDS_DIR
    out_dir.mkdir(parents=True, exist_ok=True)
    path = out_dir / f"{name}.gds"
    opts = kdb.SaveLayoutOptions()
    opts.format = "GDS2"
    opts.write_context_info = False
    opts.gds2_write_timestamps = False
    c.write_gds(gdspath=path, save_options=opts, with_metadata=False)
    ly = kdb.Layout()
    ly.read(str(path))
    tops = [t.name for t in ly.top_cells()]
    names = [x.name for x in ly.each_cell()]
    if tops != [name] or any("CONTEXT_INFO" in n for n in names):
        raise RuntimeError(f"{path}: top cells {tops}, cells {names}; expected one top cell {name!r}")
    return path
