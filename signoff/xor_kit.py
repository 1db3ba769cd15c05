"""XOR gate against the kit's cells: our cell must not equal any cell of the kit library GDS.

Layers compared: diff 65/20, poly 66/20, met1 68/20 (each flattened over the cell's hierarchy and merged).
A kit cell "equals" ours when all three layers XOR to empty, for any one of these alignments:
  - the kit cell placed at the same origin;
  - the kit cell moved so that the lower-left corners of the bounding boxes (of the three layers together)
    coincide, in each of the orientations R0, MX, MY and R180.
Equality needs equal area and equal bounding-box size per layer, so only kit cells passing that test
are XORed under the bbox alignments (an exact filter, not an approximation); the origin alignment is
XORed for every kit cell to report the smallest difference. PASS when no kit cell equals ours.

Run: python -m signoff.xor_kit --cell llsc__dlxz_1
     (default kit GDS: $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds; more with --kit-gds)
Output: build/signoff/xor_kit/<cell>/xor.txt
"""
from __future__ import annotations

import argparse
from pathlib import Path

import klayout.db as db

from signoff.common import BUILD, GateError, main_exit, pdk_file, run_dir, verdict
from signoff.place import CellSources

LAYERS = {"diff": (65, 20), "poly": (66, 20), "met1": (68, 20)}
ORIENTS = {"R0": db.Trans.R0, "MX": db.Trans.M0, "MY": db.Trans.M90, "R180": db.Trans.R180}


def layer_regions(ly: db.Layout, cell: db.Cell) -> dict[str, db.Region]:
    out = {}
    for name, (l, d) in LAYERS.items():
        li = ly.find_layer(l, d)
        r = db.Region() if li is None else db.Region(cell.begin_shapes_rec(li))
        out[name] = r.merged()
    return out


def to_dbu(regs: dict[str, db.Region], from_dbu: float, to: float) -> dict[str, db.Region]:
    if abs(from_dbu - to) < 1e-12:
        return regs
    t = db.ICplxTrans(from_dbu / to)
    return {k: r.transformed(t).merged() for k, r in regs.items()}


def signature(regs: dict[str, db.Region]):
    return tuple((r.area(), r.bbox().width(), r.bbox().height()) for r in regs.values())


def union_bbox(regs: dict[str, db.Region]) -> db.Box:
    b = db.Box()
    for r in regs.values():
        b += r.bbox()
    return b


def xor_area(a: dict[str, db.Region], b: dict[str, db.Region]) -> int:
    return sum((a[k] ^ b[k]).area() for k in LAYERS)


def is_equal(a: dict[str, db.Region], b: dict[str, db.Region]) -> bool:
    return all((a[k] ^ b[k]).is_empty() for k in LAYERS)


def compare(cell: str, gds_dir: Path, lib_gds: list[Path], kit_gds: list[Path], folder: Path) -> str:
    src_ly, src, src_path = CellSources(gds_dir, lib_gds).find(cell)
    dbu = src_ly.dbu
    ours = layer_regions(src_ly, src)
    if all(r.is_empty() for r in ours.values()):
        raise GateError(f"{cell} has no shapes on diff, poly or met1: nothing to compare")
    our_sig = signature(ours)
    our_bb = union_bbox(ours)
    lines = [f"cell {cell} from {src_path}",
             "layers " + ", ".join(f"{k} {l}/{d} area {ours[k].area() * dbu * dbu:.4f} um2"
                                   for k, (l, d) in LAYERS.items())]
    equal, n_cells, n_exact = [], 0, 0
    best = None
    for kp in kit_gds:
        if not kp.is_file():
            raise GateError(f"kit GDS missing: {kp}")
        kly = db.Layout()
        try:
            kly.read(str(kp))
        except Exception as e:
            raise GateError(f"kit GDS does not read: {kp}: {e}")
        kcells = list(kly.each_cell())
        if not kcells:
            raise GateError(f"kit GDS {kp} holds no cells")
        for kc in kcells:
            n_cells += 1
            kit = to_dbu(layer_regions(kly, kc), kly.dbu, dbu)
            d0 = xor_area(ours, kit)
            if best is None or d0 < best[0]:
                best = (d0, kc.name)
            if d0 == 0:
                equal.append(f"{kc.name} ({kp.name}) at the same origin")
                continue
            if signature(kit) != our_sig:
                continue
            n_exact += 1
            for oname, rot in ORIENTS.items():
                moved = {k: r.transformed(rot) for k, r in kit.items()}
                bb = union_bbox(moved)
                shift = db.Trans(our_bb.p1 - bb.p1)
                moved = {k: r.transformed(shift) for k, r in moved.items()}
                if is_equal(ours, moved):
                    equal.append(f"{kc.name} ({kp.name}) with bounding boxes aligned, orientation {oname}")
                    break
    lines.append(f"kit cells compared: {n_cells} in {', '.join(str(p) for p in kit_gds)}; "
                 f"{n_exact} with equal per-layer area and bbox size XORed under bbox alignment")
    lines.append(f"smallest XOR area at the same origin: {best[0] * dbu * dbu:.4f} um2 ({best[1]})")
    lines += [f"EQUAL {e}" for e in equal]
    (folder / "xor.txt").write_text("\n".join(lines) + "\n")
    if equal:
        raise GateError(f"equals kit cell(s): {'; '.join(equal)}")
    return (f"no kit cell equal on diff/poly/met1 ({n_cells} kit cells; smallest XOR at the same origin "
            f"{best[0] * dbu * dbu:.3f} um2 against {best[1]})")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--cell", required=True)
    ap.add_argument("--gds-dir", type=Path, default=BUILD / "gds", help="folder of <cell>.gds files")
    ap.add_argument("--lib-gds", type=Path, action="append", default=[],
                    help="library GDS searched when <gds-dir>/<cell>.gds is missing (development stand-ins)")
    ap.add_argument("--kit-gds", type=Path, action="append", default=None,
                    help="kit library GDS to compare against (repeatable); default the sky130_fd_sc_hd GDS")
    a = ap.parse_args(argv)

    def go():
        kits = a.kit_gds or [pdk_file("libs.ref", "sky130_fd_sc_hd", "gds", "sky130_fd_sc_hd.gds")]
        folder = run_dir("xor_kit", a.cell)
        return compare(a.cell, a.gds_dir, a.lib_gds, kits, folder)

    main_exit(verdict("xor_kit", a.cell, go))


if __name__ == "__main__":
    main()
