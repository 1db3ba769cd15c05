"""Test layouts for the DRC gates, built with klayout.db.

(1) between_taps: tap | cell | tap in one row.
(2) array: 2 rows x 3 columns; the upper row is flipped about the shared VPWR rail (MX), the middle
    column is mirrored about its vertical axis (MY), so every cell edge meets a mirrored copy of
    itself or of a neighbour; tap cells at both row ends, the fill cells next to them, and more tap
    cells inserted wherever the spec's template.tap_spacing_max (greatest distance between the
    centres of two tap cells in a row) would otherwise be exceeded.

Each placed cell is an instance of a copy of the cell from <gds-dir>/<name>.gds (or from a library GDS
given with --lib-gds, for development stand-ins); the copy's own subcells, if any, are flattened into it
(see Placer). Cell outline: areaid.sc 81/4 (else 235/4, 236/0); it must be the spec's template height,
start at x = 0 and have a width on the 0.005 um grid.

(3) with --pairs CELL,CELL,...: the pairs array of signoff/pairs.py (every side of every listed cell against every
    side of every listed cell, unflipped and flipped), read back and checked for every required meeting.

Run: python -m signoff.place --cell llsc__dlxz_1 --tap llsc__tap_1 --fill llsc__fill_1 llsc__fill_2
     python -m signoff.place --pairs llsc__dlxz_1,llsc__buf_2,llsc__conb_1 --tap llsc__tap_1
"""
from __future__ import annotations

import argparse
from pathlib import Path

import klayout.db as db

from signoff.common import BUILD, GateError, load_spec, main_exit, run_dir, verdict

# Cell outline layers, in the order tried: areaid.sc (81/4, which the spec's template says covers the
# whole cell box), then prBoundary (235/4), then the kit's boundary layer 236/0.
OUTLINE_LAYERS = [(81, 4), (235, 4), (236, 0)]
GRID_UM = 0.005
BOTH_GAP_UM = 20.0


class CellSources:
    """Finds each named cell in <gds_dir>/<name>.gds first, then in the library GDS files."""

    def __init__(self, gds_dir: Path, lib_gds: list[Path]):
        self.gds_dir = Path(gds_dir)
        self.lib_gds = [Path(p) for p in lib_gds]
        self._layouts: dict[Path, db.Layout] = {}

    def _read(self, path: Path) -> db.Layout:
        if path not in self._layouts:
            if not path.is_file():
                raise GateError(f"GDS file missing: {path}")
            if path.stat().st_size == 0:
                raise GateError(f"GDS file is empty: {path}")
            ly = db.Layout()
            try:
                ly.read(str(path))
            except Exception as e:
                raise GateError(f"GDS file does not read: {path}: {e}")
            self._layouts[path] = ly
        return self._layouts[path]

    def find(self, name: str) -> tuple[db.Layout, db.Cell, Path]:
        own = self.gds_dir / f"{name}.gds"
        candidates = [own] + self.lib_gds
        for path in candidates:
            if path == own and not own.exists():
                continue
            ly = self._read(path)
            if ly.has_cell(name):
                return ly, ly.cell(name), path
            if path == own:
                raise GateError(f"{own} holds no cell named {name}")
        raise GateError(f"cell {name}: no GDS found ({own} missing"
                        + (f", not in {', '.join(map(str, self.lib_gds))}" if self.lib_gds else "") + ")")


def outline(ly: db.Layout, cell: db.Cell) -> db.DBox:
    for (l, d) in OUTLINE_LAYERS:
        li = ly.find_layer(l, d)
        if li is None:
            continue
        b = cell.dbbox_per_layer(li)
        if not b.empty():
            return b
    raise GateError(f"cell {cell.name} has no outline shape on any of {OUTLINE_LAYERS}")


def _on_grid(v: float) -> bool:
    return abs(v / GRID_UM - round(v / GRID_UM)) < 1e-6


class Placer:
    def __init__(self, spec: dict, sources: CellSources, names: list[str]):
        self.spec = spec
        self.height = float(spec["template"]["height"])
        self.tap_pitch = float(spec["template"]["tap_spacing_max"])
        self.out = db.Layout()
        self.out.dbu = 0.001
        self.box: dict[str, db.DBox] = {}
        self.cells: dict[str, db.Cell] = {}
        uniq = list(dict.fromkeys(names))
        srcs = {}
        for n in uniq:
            ly, c, path = sources.find(n)
            if abs(ly.dbu - self.out.dbu) > 1e-12:
                raise GateError(f"{path}: database unit {ly.dbu} um, expected {self.out.dbu}")
            b = outline(ly, c)
            if abs(b.bottom) > 1e-9 or abs(b.height() - self.height) > 1e-6:
                raise GateError(f"cell {n}: outline {b} is not 0..{self.height} um high (spec template.height)")
            if abs(b.left) > 1e-9 or not _on_grid(b.width()):
                raise GateError(f"cell {n}: outline {b} does not start at x=0 or is off the {GRID_UM} um grid")
            srcs[n] = c
            self.box[n] = b
        # Create every placed cell under its own name first, then copy the trees in, so that child cells
        # of different sources never take a placed cell's name.
        for n in uniq:
            self.cells[n] = self.out.create_cell(n)
        for n in uniq:
            self.cells[n].copy_tree(srcs[n])
            # Flatten each placed cell's own hierarchy into it (the cell itself stays an instance): Magic
            # builds its device layers per cell while reading GDS, so a device whose layers sit in
            # different subcells would be misread (seen: an hvt pfet read as a standard pfet).
            self.cells[n].flatten(-1, True)
            if self.cells[n].name != n:
                raise GateError(f"cell name clash: {n} became {self.cells[n].name}")

    def width(self, name: str) -> float:
        return self.box[name].width()

    def row(self, items: list[tuple[str, bool]], tap: str) -> list[tuple[str, bool, float, int | None]]:
        """items: (name, mirror_x) between the two end taps. Returns (name, mirror, x, index into items or
        None for a tap), with extra taps inserted so that no two tap centres are farther apart than
        tap_spacing_max."""
        tw = self.width(tap)
        placed = [(tap, False, 0.0, None)]
        x = tw
        last_tap_c = tw / 2
        for idx, (name, mir) in enumerate(items + [(None, False)]):
            w = self.width(name) if name else 0.0
            need = x + w + tw / 2 - last_tap_c  # distance to a tap placed right after this item
            if need > self.tap_pitch + 1e-9:
                if name is None or tw + w > self.tap_pitch + 1e-9:
                    raise GateError(f"cannot keep tap centres within {self.tap_pitch} um "
                                    f"(spec template.tap_spacing_max) around {name or 'the row end'}")
                placed.append((tap, False, x, None))
                last_tap_c = x + tw / 2
                x += tw
            if name is None:
                break
            placed.append((name, mir, x, idx))
            x += w
        placed.append((tap, False, x, None))
        return placed

    def put(self, top: db.Cell, name: str, mirror_x: bool, x: float, upper: bool):
        """Place name with its outline's lower-left at (x, row bottom); mirror_x flips it about its own
        vertical axis; upper rows are flipped about the shared rail at y = height."""
        w = self.width(name)
        if upper and mirror_x:
            t = db.DTrans(db.DTrans.R180, db.DVector(x + w, 2 * self.height))
        elif upper:
            t = db.DTrans(db.DTrans.M0, db.DVector(x, 2 * self.height))
        elif mirror_x:
            t = db.DTrans(db.DTrans.M90, db.DVector(x + w, 0))
        else:
            t = db.DTrans(db.DTrans.R0, db.DVector(x, 0))
        top.insert(db.DCellInstArray(self.cells[name].cell_index(), t))

    def write(self, top: db.Cell, path: Path):
        opt = db.SaveLayoutOptions()
        opt.format = "GDS2"
        opt.write_context_info = False
        opt.select_all_layers()
        opt.clear_cells()
        opt.add_cell(top.cell_index())  # the top cell and everything it calls
        self.out.write(str(path), opt)


def parse_array(text: str | None, cell: str) -> list[list[str]]:
    if not text:
        return [[cell] * 3, [cell] * 3]
    rows = [[c.strip() for c in r.split(",")] for r in text.split(";")]
    if len(rows) != 2 or any(len(r) != 3 or not all(r) for r in rows):
        raise GateError(f"--array needs 2 rows of 3 names ('a,b,c;d,e,f'), got {text!r}")
    return rows


def build_layouts(cell: str, tap: str, fills: list[str], out_dir: Path, gds_dir: Path,
                  lib_gds: list[Path], spec: dict, array: str | None = None) -> tuple[dict[str, tuple[Path, str]], dict]:
    """Write between_taps.gds, array.gds and both.gds (the two side by side) into out_dir;
    Returns ({kind: (gds path, top cell name)}, {"rows": row texts, "abutments": column-to-column
    abutments in the array, 0..4: taps inserted for the tap spacing can separate the columns}).
    The array's rows are also written to out_dir/array_rows.txt."""
    grid = parse_array(array, cell)
    names = [cell, tap] + list(fills) + [n for r in grid for n in r]
    p = Placer(spec, CellSources(gds_dir, lib_gds), names)
    out_dir.mkdir(parents=True, exist_ok=True)
    result = {}

    top1 = p.out.create_cell(f"{cell}__between_taps")
    for name, mir, x, _ in p.row([(cell, False)], tap):
        p.put(top1, name, mir, x, upper=False)

    top2 = p.out.create_cell(f"{cell}__array")
    row_text, abut = [], 0
    for r, upper in ((0, False), (1, True)):
        items = []
        if fills:
            items.append((fills[0], False))
        items += [(grid[r][0], False), (grid[r][1], True), (grid[r][2], False)]
        items += [(f, False) for f in fills[1:]]
        placed = p.row(items, tap)
        for name, mir, x, _ in placed:
            p.put(top2, name, mir, x, upper=upper)
        # items[first_col .. first_col+2] are the three columns; count neighbours in the placed row that are
        # both columns (no tap inserted between them)
        first_col = 1 if fills else 0
        seq = [idx for _, _, _, idx in placed]
        abut += sum(1 for a, b in zip(seq, seq[1:])
                    if a is not None and b is not None and first_col <= a < first_col + 3 and b == a + 1
                    and b < first_col + 3)
        row_text.append(" ".join(("T" if i is None else n) + ("(MY)" if m else "") for n, m, _, i in placed))
    (out_dir / "array_rows.txt").write_text(
        "\n".join(f"row {i}{' (flipped MX)' if i else ''}: {t}" for i, t in enumerate(row_text)) + "\n"
        + f"column-to-column abutments: {abut} of 4\n")
    info = {"rows": row_text, "abutments": abut}

    # Both layouts in one file, 20 um apart (more than any rule's reach), for tools with a large fixed start-up cost.
    top3 = p.out.create_cell(f"{cell}__layouts")
    top3.insert(db.DCellInstArray(top1.cell_index(), db.DTrans(db.DVector(0, 0))))
    top3.insert(db.DCellInstArray(top2.cell_index(), db.DTrans(db.DVector(0, p.height + BOTH_GAP_UM))))

    for kind, top in (("between_taps", top1), ("array", top2), ("both", top3)):
        path = out_dir / f"{kind}.gds"
        p.write(top, path)
        result[kind] = (path.resolve(), top.name)
    return result, info


def add_common_args(ap: argparse.ArgumentParser):
    ap.add_argument("--cell", default=None, help="cell under test (required unless --pairs is given)")
    ap.add_argument("--tap", required=True, help="tap cell name (pins VGND VPWR)")
    ap.add_argument("--fill", nargs="+", default=[], help="fill cell names, placed next to the row-end taps")
    ap.add_argument("--gds-dir", type=Path, default=BUILD / "gds", help="folder of <cell>.gds files")
    ap.add_argument("--lib-gds", type=Path, action="append", default=[],
                    help="library GDS searched for cells not in --gds-dir (development stand-ins)")
    ap.add_argument("--spec", type=Path, default=None, help="spec yaml (default spec/library.yaml)")
    ap.add_argument("--array", default=None,
                    help="names per array position 'r0c0,r0c1,r0c2;r1c0,r1c1,r1c2' (default: the cell everywhere)")
    ap.add_argument("--min-abutments", type=int, default=0,
                    help="fail unless the array holds at least this many column-to-column abutments (taps "
                         "inserted for the tap spacing can separate the columns)")
    ap.add_argument("--run-name", default=None,
                    help="name of the run folder under build/signoff/<gate>/ (default: the cell's name; "
                         "'pairs' with --pairs)")
    ap.add_argument("--pairs", default=None, metavar="CELL,CELL,...",
                    help="check the pairs array of these cells instead of one cell (signoff/pairs.py): every side "
                         "of every listed cell against every side of every listed cell, unflipped and flipped")


def check_mode(ap: argparse.ArgumentParser, a) -> None:
    """--cell or --pairs, not both; --array, --min-abutments and --fill belong to --cell (the pairs array has no
    fill cells: an option it would not use is refused, not ignored)."""
    if bool(a.cell) == bool(a.pairs):
        ap.error("give either --cell or --pairs")
    if a.pairs and (a.array or a.min_abutments or a.fill):
        ap.error("--array, --min-abutments and --fill go with --cell, not with --pairs")


def run_label(a) -> str:
    """The run folder's name and the verdict's subject: --run-name, else the cell, else 'pairs'."""
    return a.run_name or a.cell or "pairs"


def check_abutments(info: dict, minimum: int) -> None:
    """GateError when the array holds fewer column-to-column abutments than asked for."""
    if info["abutments"] < minimum:
        raise GateError(f"the array holds {info['abutments']} column-to-column abutments of 4, fewer than the "
                        f"{minimum} asked for (--min-abutments): taps were inserted between the columns "
                        f"({'; '.join(info['rows'])})")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    add_common_args(ap)
    ap.add_argument("--out-dir", type=Path, default=None, help="default build/signoff/place/<cell>")
    a = ap.parse_args(argv)
    check_mode(ap, a)

    def go():
        spec = load_spec(a.spec)
        out = a.out_dir or run_dir("place", run_label(a))
        if a.pairs:
            from signoff.pairs import pairs_layout, parse_pairs
            gds, top, _, summary = pairs_layout(parse_pairs(a.pairs), a.tap, out, a.gds_dir, a.lib_gds, spec)
            return f"{gds} top {top}: {summary}"
        res, info = build_layouts(a.cell, a.tap, a.fill, out, a.gds_dir, a.lib_gds, spec, a.array)
        check_abutments(info, a.min_abutments)
        return ("; ".join(f"{k}: {v[0]} top {v[1]}" for k, v in res.items())
                + f"; column-to-column abutments in the array: {info['abutments']} of 4")

    main_exit(verdict("place", run_label(a) if a.pairs else a.cell, go))


if __name__ == "__main__":
    main()
