"""The pairs array of the DRC gates: every side of every listed cell against every side of every listed cell.

A meeting is two cell sides that touch: the right side of the left cell and the left side of the right cell
as placed. A cell placed unmirrored shows its own right side (R) to its right neighbour and its own left side
(L) to its left neighbour; mirrored about its vertical axis (MY) the other way round. A meeting is written
'A.s|B.t' with the two sides in sorted order, so a segment and its mirror image are the same meeting.

Required meetings for the cell list (in the order given): for every unordered pair {X, Y}, X != Y, the four
X.R|Y.L, Y.R|X.L, X.R|Y.R and X.L|Y.L; for every X the three X.R|X.L, X.R|X.R and X.L|X.L; each of them once in
an unflipped row and once in a flipped row (flipped about the rail it shares with the row below).

The array: each meeting is a segment of two cells abutting with no tap between them ([X][Y], [Y][X],
[X][Y(MY)], [X(MY)][Y]; [X][X], [X][X(MY)], [X(MY)][X]); in a row, segments are separated by one tap cell, and a
tap starts and ends every row, so tap centres are a segment's width plus a tap's width apart: a segment wider
than template.tap_spacing_max less a tap's width cannot be placed, and the row builder fails loudly when handed
one. A required meeting whose two cells are that wide cannot occur between two taps of any row that keeps the tap
spacing (a block's rows keep it too): plan() leaves it out and every verdict names it as not placed (today the strong
latch with itself: 2 x 10.08 um + a 0.48 um tap > 20 um, its three meetings). Rows are at most ROW_MAX_UM long and stacked,
odd rows flipped about the shared rail (VPWR between rows 2k and 2k+1, VGND between rows 2k+1 and 2k+2), so
cells also meet the row above and below across the rails. The even rows hold every segment in the list's order,
the odd rows every segment again in an order rotated by half the list, so each meeting is seen once unflipped and
once flipped, below or above different neighbours.

The placer writes the array (pairs.gds, top cell llsc_pairs) and the list of its segments with the meeting of
each (pairs_segments.txt). The gates (signoff.magic_drc, signoff.klayout_drc, signoff.place with --pairs) then
read the meetings back from the written GDS (instances, their transformations and outlines), not from the
placer's list, and fail naming every required meeting that is not there, unflipped or flipped; they also check
that the list file says what the GDS holds.

Run: python -m signoff.place --pairs llsc__dlxz_1,llsc__dlxz_4,llsc__buf_2,llsc__conb_1 --tap llsc__tap_1
"""
from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from signoff.common import GateError, load_spec, run_dir
from signoff.place import CellSources, Placer, outline, run_label

TOP = "llsc_pairs"
ROW_MAX_UM = 120.0          # longest row of the array (the rows are stacked: the array stays near square)
EPS = 1e-6


def parse_pairs(text: str) -> list[str]:
    """'A,B,C' -> ['A', 'B', 'C']; an empty name or a name given twice fails."""
    names = [t.strip() for t in (text or "").split(",")]
    if not text or not all(names):
        raise GateError(f"--pairs needs a comma-separated list of cell names, got {text!r}")
    dup = sorted({n for n in names if names.count(n) > 1})
    if dup:
        raise GateError(f"--pairs names {', '.join(dup)} more than once")
    return names


def side_shown(mirror: bool, facing: str) -> str:
    """The cell's own side (L or R) that faces 'right' or 'left' when placed with or without MY."""
    own = "R" if facing == "right" else "L"
    return ("L" if own == "R" else "R") if mirror else own


def meeting(a: str, sa: str, b: str, sb: str) -> tuple[tuple[str, str], tuple[str, str]]:
    return tuple(sorted([(a, sa), (b, sb)]))


def meeting_text(m, flipped: bool | None = None) -> str:
    t = f"{m[0][0]}.{m[0][1]}|{m[1][0]}.{m[1][1]}"
    if flipped is None:
        return t
    return t + (" (flipped row)" if flipped else " (unflipped row)")


@dataclass(frozen=True)
class Segment:
    left: str
    left_mirror: bool
    right: str
    right_mirror: bool

    @property
    def meets(self):
        return meeting(self.left, side_shown(self.left_mirror, "right"),
                       self.right, side_shown(self.right_mirror, "left"))

    def text(self) -> str:
        return f"{self.left}{'(MY)' if self.left_mirror else ''} {self.right}{'(MY)' if self.right_mirror else ''}"


def segments_for(cells: list[str]) -> list[Segment]:
    """The segments of every required meeting of the list, in the list's order (see the module text)."""
    out = []
    for i, x in enumerate(cells):
        for y in cells[i:]:
            if x == y:
                out += [Segment(x, False, x, False), Segment(x, False, x, True), Segment(x, True, x, False)]
            else:
                out += [Segment(x, False, y, False), Segment(y, False, x, False),
                        Segment(x, False, y, True), Segment(x, True, y, False)]
    return out


def required_meetings(cells: list[str]) -> list:
    """Every side of every listed cell against every side of every listed cell (itself included): for each
    unordered pair of (cell, side), once. Written without the segments, from the sides alone."""
    sides = [(c, s) for c in cells for s in ("L", "R")]
    out = []
    for i, a in enumerate(sides):
        for b in sides[i:]:
            out.append(tuple(sorted([a, b])))
    return out


def fits(width_um: float, tap_w: float, pitch: float) -> bool:
    """A segment of this width between two taps keeps their centres within the tap spacing."""
    return width_um + tap_w <= pitch + EPS


@dataclass
class Plan:
    cells: list[str]
    segments: list[Segment]               # placed
    unplaceable: list[tuple[Segment, float]]   # (segment, width um) no row keeping the tap spacing can hold
    rows: list[list[Segment]]             # rows bottom-up; odd rows are flipped


def plan(cells: list[str], widths: dict[str, float], tap_w: float, pitch: float,
         row_max: float = ROW_MAX_UM) -> Plan:
    """Segments and rows of the pairs array. A meeting whose two cells are wider together than tap_spacing_max
    less a tap's width cannot occur between two taps of any row that keeps the tap spacing (in this array or in a
    block's row: the two tap centres around the pair would be farther apart than the limit); it is not placed and
    is listed as unplaceable, by name, for the gate's verdict."""
    segs, bad = [], []
    for s in segments_for(cells):
        w = widths[s.left] + widths[s.right]
        if fits(w, tap_w, pitch):
            segs.append(s)
        else:
            bad.append((s, w))

    def pack(order: list[Segment]) -> list[list[Segment]]:
        rows, cur, x = [], [], tap_w
        for s in order:
            w = widths[s.left] + widths[s.right] + tap_w
            if cur and x + w > row_max + EPS:
                rows.append(cur)
                cur, x = [], tap_w
            cur.append(s)
            x += w
        if cur:
            rows.append(cur)
        return rows

    half = len(segs) // 2
    even = pack(segs)
    odd = pack(segs[half:] + segs[:half])
    rows: list[list[Segment]] = []
    for k in range(max(len(even), len(odd))):
        rows.append(even[k] if k < len(even) else [])
        rows.append(odd[k] if k < len(odd) else [])
    return Plan(cells, segs, bad, rows)


def place_row(p: Placer, top: db.Cell, segs: list[Segment], tap: str, k: int) -> list[str]:
    """Place row k (flipped when k is odd): tap, segment, tap, segment, ..., tap. A segment that would put two
    tap centres farther apart than tap_spacing_max fails loudly. Returns the list file's lines of the row."""
    tw = p.width(tap)
    flipped = k % 2 == 1
    lines = []
    x = 0.0

    def put(name, mirror, x0):
        w = p.width(name)
        y = (k + 1) * p.height if flipped else k * p.height
        if flipped and mirror:
            t = db.DTrans(db.DTrans.R180, db.DVector(x0 + w, y))
        elif flipped:
            t = db.DTrans(db.DTrans.M0, db.DVector(x0, y))
        elif mirror:
            t = db.DTrans(db.DTrans.M90, db.DVector(x0 + w, y))
        else:
            t = db.DTrans(db.DTrans.R0, db.DVector(x0, y))
        top.insert(db.DCellInstArray(p.cells[name].cell_index(), t))

    put(tap, False, x)
    x += tw
    for s in segs:
        w = p.width(s.left) + p.width(s.right)
        if not fits(w, tw, p.tap_pitch):
            raise GateError(f"segment {s.text()} ({meeting_text(s.meets)}) is {w:.3f} um wide: the taps around it "
                            f"would be {w + tw:.3f} um apart (centres), more than {p.tap_pitch} um "
                            f"(spec template.tap_spacing_max)")
        put(s.left, s.left_mirror, x)
        put(s.right, s.right_mirror, x + p.width(s.left))
        lines.append(f"row {k} {'flipped' if flipped else 'unflipped'} x {x:.3f} {x + w:.3f} "
                     f"{s.text()} meets {meeting_text(s.meets)}")
        x = round(x + w, 3)               # widths are on the 0.005 um grid: no drift over a long row
        put(tap, False, x)
        x = round(x + tw, 3)
    return lines


def build_pairs(cells: list[str], tap: str, out_dir: Path, gds_dir: Path, lib_gds: list[Path],
                spec: dict, row_max: float = ROW_MAX_UM) -> tuple[Path, str, Plan, Placer]:
    """Write out_dir/pairs.gds (top cell TOP) and out_dir/pairs_segments.txt; returns (gds, top, plan, placer)."""
    if tap in cells:
        raise GateError(f"--pairs lists the tap cell {tap}")
    p = Placer(spec, CellSources(gds_dir, lib_gds), [tap] + cells)
    widths = {n: p.width(n) for n in cells}
    pl = plan(cells, widths, p.width(tap), p.tap_pitch, row_max)
    out_dir.mkdir(parents=True, exist_ok=True)
    top = p.out.create_cell(TOP)
    lines = [f"# pairs array of {', '.join(cells)}; tap {tap}; tap_spacing_max {p.tap_pitch} um; "
             f"{len(pl.segments)} segments, each in one unflipped and one flipped row; {len(pl.rows)} rows",
             "# row <k> <flipped|unflipped> x <x0> <x1> <left cell> <right cell> meets <meeting>"]
    for k, row in enumerate(pl.rows):
        lines += place_row(p, top, row, tap, k)
    for s, w in pl.unplaceable:
        lines.append(f"unplaceable {s.text()} meets {meeting_text(s.meets)}: {w:.3f} um + tap {p.width(tap):.3f} um "
                     f"> tap_spacing_max {p.tap_pitch} um")
    (out_dir / "pairs_segments.txt").write_text("\n".join(lines) + "\n")
    path = out_dir / "pairs.gds"
    p.write(top, path)
    return path.resolve(), TOP, pl, p


# ---- reading the array back (the gate's side) -------------------------------------------------------------

@dataclass
class Placed:
    name: str
    row: int
    flipped: bool
    mirror: bool
    x0: float
    x1: float


@dataclass
class FoundSegment:
    """A run of non-tap placements between two taps, as read from the GDS. lo..hi is its zone for placing a
    violation: from the middle of the tap before it to the middle of the tap after it (a row's end tap belongs
    wholly to the segment beside it)."""
    row: int
    x0: float
    lo: float
    hi: float
    cells: str                  # the placements, left to right, '(MY)' after a mirrored one
    meets: str | None           # the meeting, for a run of two cells

    def text(self) -> str:
        return (f"row {self.row} {'flipped' if self.row % 2 else 'unflipped'} x {self.x0:.3f}: {self.cells}"
                + (f" meets {self.meets}" if self.meets else ""))


@dataclass
class Found:
    """What the GDS holds: every meeting seen (with its row kind), the segments, and the rows' placements."""
    meetings: set
    segments: list[FoundSegment]
    rows: dict
    height: float


def read_array(gds: Path, top: str, tap: str, height: float) -> Found:
    """Read the pairs array's top cell from gds: each instance's row (from its y), whether the row is flipped,
    whether the cell is mirrored about its vertical axis, and its outline's x span. Fails when an instance is not
    on a row of the template height, is rotated, or when two placements in a row overlap or leave a gap."""
    ly = db.Layout()
    try:
        ly.read(str(gds))
    except Exception as e:
        raise GateError(f"pairs array {gds} does not read: {e}")
    if not ly.has_cell(top):
        raise GateError(f"pairs array {gds} holds no top cell {top}")
    rows: dict[int, list[Placed]] = {}
    boxes: dict[str, db.DBox] = {}
    for inst in ly.cell(top).each_inst():
        c = inst.cell
        if c.name not in boxes:
            boxes[c.name] = outline(ly, c)
        if inst.is_regular_array():
            raise GateError(f"pairs array: {c.name} placed as an array of instances")
        t = inst.dcplx_trans
        if abs(t.mag - 1) > EPS or t.angle not in (0.0, 180.0):
            raise GateError(f"pairs array: {c.name} placed rotated or scaled ({t})")
        flipped = (t.angle == 0.0) == t.is_mirror()        # M0 (mirror, 0) or R180 (no mirror, 180)
        mirror = t.angle == 180.0                           # M90 = mirror + 180, R180 = 180
        b = boxes[c.name].transformed(t)
        k = round(b.bottom / height)
        if abs(b.bottom - k * height) > EPS or abs(b.height() - height) > EPS:
            raise GateError(f"pairs array: {c.name} at {b} is not on a row")
        if flipped != (k % 2 == 1):
            raise GateError(f"pairs array: {c.name} at {b} in row {k}: "
                            f"{'flipped' if flipped else 'unflipped'}, but odd rows are the flipped ones")
        rows.setdefault(k, []).append(Placed(c.name, k, flipped, mirror, b.left, b.right))
    meetings, segments = set(), []
    for k in sorted(rows):
        r = sorted(rows[k], key=lambda q: q.x0)
        for a, b in zip(r, r[1:]):
            if abs(a.x1 - b.x0) > EPS:
                raise GateError(f"pairs array row {k}: {a.name} ends at {a.x1:.3f}, {b.name} starts at {b.x0:.3f} "
                                "(placements must abut)")
            if a.name != tap and b.name != tap:
                meetings.add((meeting(a.name, side_shown(a.mirror, "right"), b.name, side_shown(b.mirror, "left")),
                              k % 2 == 1))
        # segments: runs of non-tap placements; zone from the middle of the tap before to the middle of the tap after
        i = 0
        while i < len(r):
            if r[i].name == tap:
                i += 1
                continue
            j = i
            while j + 1 < len(r) and r[j + 1].name != tap:
                j += 1
            # the tap at a row's end belongs wholly to the segment beside it
            lo = r[i].x0 if i == 0 else r[i - 1].x0 if i == 1 else (r[i - 1].x0 + r[i - 1].x1) / 2
            hi = (r[j].x1 if j + 1 == len(r) else r[j + 1].x1 if j + 2 == len(r)
                  else (r[j + 1].x0 + r[j + 1].x1) / 2)
            text = " ".join(q.name + ("(MY)" if q.mirror else "") for q in r[i:j + 1])
            meets = None
            if j == i + 1:
                a, b = r[i], r[j]
                meets = meeting_text(meeting(a.name, side_shown(a.mirror, "right"), b.name, side_shown(b.mirror, "left")))
            segments.append(FoundSegment(k, r[i].x0, lo, hi, text, meets))
            i = j + 1
    return Found(meetings, segments, rows, height)


def check_meetings(cells: list[str], tap: str, found: Found, widths: dict[str, float], tap_w: float,
                   pitch: float) -> list[str]:
    """GateError naming every required meeting of the list that the array does not hold, in an unflipped or in
    a flipped row (and any placed cell that is neither listed nor the tap). Returns the names of the required
    meetings that no row keeping the tap spacing can hold."""
    stray = sorted({q.name for r in found.rows.values() for q in r} - set(cells) - {tap})
    if stray:
        raise GateError(f"the pairs array places cells not in the list: {', '.join(stray)}")
    missing, impossible = [], []
    for m in required_meetings(cells):
        w = widths[m[0][0]] + widths[m[1][0]]
        if not fits(w, tap_w, pitch):
            impossible.append(f"{meeting_text(m)} ({w:.3f} um + tap {tap_w:.3f} um > {pitch:g} um)")
            continue
        for flipped in (False, True):
            if (m, flipped) not in found.meetings:
                missing.append(meeting_text(m, flipped))
    if missing:
        raise GateError(f"the pairs array lacks {len(missing)} required meeting(s): {'; '.join(missing)}")
    return impossible


def check_taps(found: Found, tap: str, pitch: float) -> None:
    """Every row of the array starts and ends with a tap, and no two tap centres of a row are farther apart than
    tap_spacing_max (read from the GDS, as the block's rows are)."""
    for k, row in sorted(found.rows.items()):
        r = sorted(row, key=lambda q: q.x0)
        if r[0].name != tap or r[-1].name != tap:
            raise GateError(f"pairs array row {k} does not start and end with the tap {tap}")
        cs = [(q.x0 + q.x1) / 2 for q in r if q.name == tap]
        for a, b in zip(cs, cs[1:]):
            if b - a > pitch + EPS:
                raise GateError(f"pairs array row {k}: tap centres at x {a:.3f} and {b:.3f} are {b - a:.3f} um apart, "
                                f"more than {pitch:g} um (spec template.tap_spacing_max)")


def check_list_file(path: Path, found: Found) -> None:
    """The placer's list (pairs_segments.txt) names the same two-cell segments as the GDS holds."""
    if not path.is_file():
        raise GateError(f"the placer wrote no segment list {path}")
    listed = []
    for ln in path.read_text().splitlines():
        if not ln or ln.startswith("#") or ln.startswith("unplaceable "):
            continue
        t = ln.split()
        if len(t) < 10 or t[0] != "row" or t[3] != "x" or t[8] != "meets":
            raise GateError(f"{path}: unparsed line {ln!r}")
        listed.append((int(t[1]), round(float(t[4]), 3), t[9]))
    seen = [(g.row, round(g.x0, 3), g.meets) for g in found.segments if g.meets]
    if sorted(listed) != sorted(seen):
        extra = sorted(set(listed) - set(seen))[:3]
        lack = sorted(set(seen) - set(listed))[:3]
        raise GateError(f"{path} does not match the GDS: listed, not in the GDS {extra}; in the GDS, not listed {lack}")


def segment_of(found: Found, x: float, y: float) -> tuple[tuple[int, float], str]:
    """The segment whose zone holds the point (um, top-cell coordinates), as (sort key, text); the row is the one
    whose band kH..(k+1)H holds y (a point on a shared rail goes to the row above it); a point outside every
    segment (past a row's end, or in a row of no segment) is named as such."""
    k = math.floor(y / found.height + EPS)
    for g in found.segments:
        if g.row == k and g.lo - EPS <= x <= g.hi + EPS:
            return (k, g.x0), g.text()
    return (k, x), f"outside every segment (row {k}, x {x:.3f})"


def attribute(found: Found, points: list[tuple[float, float, str]]) -> dict[str, dict[str, int]]:
    """{segment text: {rule: count}} for violations given as (x, y, rule) in top-cell coordinates, in row and x
    order."""
    keyed: dict[tuple, tuple[str, dict[str, int]]] = {}
    for x, y, rule in points:
        key, text = segment_of(found, x, y)
        rules = keyed.setdefault(key, (text, {}))[1]
        rules[rule] = rules.get(rule, 0) + 1
    return {text: rules for _, (text, rules) in sorted(keyed.items())}


def pairs_summary(cells: list[str], plan_: Plan, impossible: list[str]) -> str:
    s = (f"{len(cells)} cells, {len(plan_.segments)} segments in {len(plan_.rows)} rows, every required meeting "
         f"present unflipped and flipped")
    if impossible:
        s += (f"; {len(impossible)} required meeting(s) that no row keeping tap_spacing_max can hold, not placed: "
              + "; ".join(impossible))
    return s


def pairs_layout(cells: list[str], tap: str, folder: Path, gds_dir: Path, lib_gds: list[Path], spec: dict,
                 row_max: float = ROW_MAX_UM) -> tuple[Path, str, Found, str]:
    """Build the pairs array into folder, read it back and check it: every required meeting present, the
    segment list file as the GDS. Returns (gds, top, what was read, summary text for the verdict)."""
    gds, top, pl, p = build_pairs(cells, tap, folder, gds_dir, lib_gds, spec, row_max)
    widths = {n: p.width(n) for n in cells}
    found = read_array(gds, top, tap, p.height)
    check_taps(found, tap, p.tap_pitch)
    impossible = check_meetings(cells, tap, found, widths, p.width(tap), p.tap_pitch)
    check_list_file(folder / "pairs_segments.txt", found)
    return gds, top, found, pairs_summary(cells, pl, impossible)


def pairs_from_args(gate: str, a) -> tuple[Path, Path, str, Found, str]:
    """The pairs array a DRC gate's arguments ask for (--pairs, --tap, --gds-dir, --lib-gds, --spec), built and
    checked by pairs_layout in the gate's run folder. Returns (folder, gds, top, what was read, summary text)."""
    spec = load_spec(a.spec)
    folder = run_dir(gate, run_label(a))
    gds, top, found, summary = pairs_layout(parse_pairs(a.pairs), a.tap, folder, a.gds_dir, a.lib_gds, spec)
    return folder, gds, top, found, summary


SHOWN_SEGMENTS = 8           # segments named in a verdict line; the run folder's list holds them all


def violations_text(found: Found, points: list[tuple[float, float, str]], folder: Path) -> str:
    """'segment: rule xN, ...' for the first SHOWN_SEGMENTS segments that hold a violation, in row and x order;
    every such segment is written to folder/pairs_by_segment.txt, one a line."""
    per = attribute(found, points)
    lines = [f"{seg}: " + ", ".join(f"{r} x{n}" for r, n in sorted(rules.items())) for seg, rules in per.items()]
    path = folder / "pairs_by_segment.txt"
    path.write_text("".join(ln + "\n" for ln in lines))
    text = " | ".join(lines[:SHOWN_SEGMENTS])
    if len(lines) > SHOWN_SEGMENTS:
        text += f" | and {len(lines) - SHOWN_SEGMENTS} more segments"
    return f"{len(lines)} segment(s) ({path.name}): {text}"
