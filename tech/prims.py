"""Drawing primitives for llsc cells (gdsfactory Components, flat drawing, um units, 5 nm grid).

Every function draws straight into the Component `c` it is given (no sub-cells, so merged library GDS
files never meet two different sub-cells of one name). Coordinates are in um and must fall on the
5 nm grid (tech.rules.GRID); a coordinate off the grid raises AssertionError.

Conventions (see tech.template): cell origin at the lower-left corner of the cell box, VGND rail
centred on y=0, VPWR rail centred on y=height (3.33). Transistors are drawn with vertical poly gates
(L along x) over a horizontal diffusion strip (W along y). Wells, implants and hvtp come from the
template, not from these primitives.

Functions:
  rect(c, layer, x0, y0, x1, y1)          one rectangle on a layer of tech.layers.LAYER (name or enum)
  label(c, layer, text, x, y)             one text
  wire(c, layer, pts, width=None)         Manhattan wire through pts; each segment runs width/2 past
                                          its end points (so corners are filled); default min width
  licon(c, x, y)                          one 0.17 licon1 square centred at (x, y)
  mcon(c, x, y, m1="h", li=None)          mcon centred at (x, y) with a met1 pad ("h": 0.29 x 0.23,
                                          "v": 0.23 x 0.29, "sq": 0.29 x 0.29, None: no pad) and an
                                          optional li1 pad ("h" 0.33 x 0.17 / "v" 0.17 x 0.33)
  via(c, x, y, m1="h", m2="h")            via1 centred at (x, y) with met1 and met2 pads
                                          ("h": 0.32 x 0.26, "v": 0.26 x 0.32, None: no pad)
  poly_contact(c, x, y, pad="v", li="v", npc=True, mcon=None)
                                          licon on a poly pad (0.27 x 0.33 for "v"), npc 0.37 square,
                                          li1 pad 0.17 x 0.33 ("v") or 0.33 x 0.17 ("h")
  diff_contacts(c, x, y0, y1, li=True)    a column of licons centred on x over diffusion y0..y1,
                                          with an li1 strip over them; returns the li1 box
  fet(kind, w, l)                         the device rules asserted for every drawn transistor; the model
  mos(c, kind, x, y, w, l, sd="cc", ...)  a transistor row (one diffusion strip, n gates); see its doc
  pin(c, name, layer, x0, y0, x1, y1, ...) pin shape on <layer>_pin + label on <layer>_label
  snap(v), snap_up(v), snap_down(v)       the 5 nm grid point nearest to / at or above / at or below v
  finish(c)                               merges npc shapes closer than npc.2 (0.27 um)
Strips on given gate positions, partial contact columns, li1 to a rail, poly bridges and the fewest-sites
search for the logic gates are in tech.stack.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field

import klayout.db as kdb

from tech import rules as R
from tech.layers import LAYER, PIN_LAYERS, pair
from tech.spec import load as load_spec

_GRID_NM = 5


def _nm(v: float) -> int:
    n = int(round(float(v) * 1000))
    assert abs(n - float(v) * 1000) < 1e-3, f"{v} um is not on the 1 nm database grid"
    assert n % _GRID_NM == 0, f"{v} um is off the 5 nm grid ({R.GRID.rule})"
    return n


def _layer_index(c, layer) -> int:
    if isinstance(layer, str):
        l, d = pair(layer)
    else:
        l, d = int(layer[0]), int(layer[1])
    return c.kcl.layer(l, d)


def rect(c, layer, x0: float, y0: float, x1: float, y1: float) -> tuple:
    """Draw one rectangle; returns (x0, y0, x1, y1) ordered."""
    xa, xb = sorted((x0, x1))
    ya, yb = sorted((y0, y1))
    box = kdb.Box(_nm(xa), _nm(ya), _nm(xb), _nm(yb))
    assert box.width() > 0 and box.height() > 0, f"empty rectangle on {layer}: {x0},{y0},{x1},{y1}"
    c.shapes(_layer_index(c, layer)).insert(box)
    return (xa, ya, xb, yb)


def label(c, layer, text: str, x: float, y: float) -> None:
    """Place one text on a label layer."""
    c.shapes(_layer_index(c, layer)).insert(kdb.Text(text, kdb.Trans(_nm(x), _nm(y))))


_MIN_W = {"li1": R.LI_W, "met1": R.M1_W, "met2": R.M2_W, "poly": R.POLY_W, "diff": R.DIFF_W}


def wire(c, layer: str, pts, width: float | None = None) -> None:
    """Manhattan wire through the points pts [(x, y), ...]; each segment is extended by width/2 at both
    ends. width defaults to the layer's minimum width."""
    w = float(width if width is not None else _MIN_W[layer])
    if layer in _MIN_W:
        assert w >= _MIN_W[layer] - 1e-9, f"{layer} width {w} < {_MIN_W[layer].rule} {float(_MIN_W[layer])}"
    h = w / 2
    assert len(pts) >= 1
    if len(pts) == 1:
        (x, y), = pts
        rect(c, layer, x - h, y - h, x + h, y + h)
        return
    for (xa, ya), (xb, yb) in zip(pts[:-1], pts[1:]):
        assert xa == xb or ya == yb, f"wire segment not Manhattan: {(xa, ya)} -> {(xb, yb)}"
        rect(c, layer, min(xa, xb) - h, min(ya, yb) - h, max(xa, xb) + h, max(ya, yb) + h)


def licon(c, x: float, y: float) -> tuple:
    h = R.LICON_W / 2
    return rect(c, "licon1", x - h, y - h, x + h, y + h)


def _pad(c, layer, x, y, core, enc_a, enc_b, orient):
    """Pad around a square cut of size core: enclosure enc_b along the orient direction, enc_a across."""
    if orient is None:
        return None
    h = core / 2
    if orient == "h":
        ex, ey = enc_b, enc_a
    elif orient == "v":
        ex, ey = enc_a, enc_b
    elif orient == "sq":
        ex = ey = enc_b
    else:
        raise ValueError(f"pad orientation {orient!r} not in h, v, sq, None")
    return rect(c, layer, x - h - ex, y - h - ey, x + h + ex, y + h + ey)


def mcon(c, x: float, y: float, m1: str | None = "h", li: str | None = None) -> tuple:
    """mcon at (x, y). met1 pad: m1.4 all round, m1.5 along the pad direction ("h", "v", "sq" or None).
    li1: the mcon must sit on li1 (ct.4); li="h"/"v" draws an li1 pad of li.6 area, None draws none."""
    h = R.MCON_W / 2
    box = rect(c, "mcon", x - h, y - h, x + h, y + h)
    _pad(c, "met1", x, y, R.MCON_W, R.M1_ENC_MCON, R.M1_ENC_MCON_DIR, m1)
    if li is not None:
        _pad(c, "li1", x, y, R.MCON_W, 0.0, R.LI_ENC_LICON_DIR, li)
    return box


def via(c, x: float, y: float, m1: str | None = "h", m2: str | None = "h") -> tuple:
    """via1 (0.15 square) at (x, y) with met1 (via.4a/via.5a) and met2 (m2.4/m2.5) pads."""
    h = R.VIA_W / 2
    box = rect(c, "via", x - h, y - h, x + h, y + h)
    _pad(c, "met1", x, y, R.VIA_W, R.M1_ENC_VIA, R.M1_ENC_VIA_DIR, m1)
    _pad(c, "met2", x, y, R.VIA_W, R.M2_ENC_VIA, R.M2_ENC_VIA_DIR, m2)
    return box


def poly_contact(c, x: float, y: float, pad: str = "v", li: str | None = "v", npc: bool = True,
                 mcon_m1: str | None = None) -> dict:
    """Poly contact centred at (x, y): licon1, poly pad (licon.8 all round, licon.8a along `pad`),
    npc (licon.15, 0.10 all round), li1 pad (li.5 along `li`), and optionally an mcon with a met1 pad.
    Keep diffusion >= 0.19 um (licon.14) and p-diffusion >= 0.235 um (licon.9 + psdm.5a) from the licon,
    and diffusion contacts >= 0.09 um (licon.4) from the npc. Returns the boxes drawn."""
    out = {"licon": licon(c, x, y)}
    out["poly"] = _pad(c, "poly", x, y, R.LICON_W, R.POLY_ENC_LICON, R.POLY_ENC_LICON_DIR, pad)
    if npc:
        e = R.NPC_ENC_PC + R.LICON_W / 2
        out["npc"] = rect(c, "npc", x - e, y - e, x + e, y + e)
    if li is not None:
        out["li1"] = _pad(c, "li1", x, y, R.LICON_W, 0.0, R.LI_ENC_LICON_DIR, li)
    if mcon_m1 is not None:
        out["mcon"] = mcon(c, x, y, m1=mcon_m1)
    return out


def _licon_column(w: float) -> list[float]:
    """Offsets (from the diffusion bottom) of licon centres in a contact column over a diffusion of width w:
    as many licons as fit at licon.2 spacing with licon.5c (0.06) enclosure at both ends, centred."""
    pitch = R.LICON_W + R.LICON_S
    avail = w - 2 * R.DIFF_ENC_LICON_DIR
    n = max(1, int((avail - R.LICON_W) / pitch + 1e-9) + 1)
    span = (n - 1) * pitch
    first = w / 2 - span / 2
    return [round((first + i * pitch) * 1000) / 1000 for i in range(n)]


def diff_contacts(c, x: float, y0: float, y1: float, li: bool = True) -> tuple | None:
    """A column of licons centred on x over the diffusion span y0..y1 (y1 - y0 >= 0.29 so that licon.5c
    holds along y). With li=True an li1 strip covers them, running li.5 (0.08) past the end licons and at
    least li.6 long. Returns the li1 box (or None)."""
    w = y1 - y0
    assert w >= R.LICON_W + 2 * R.DIFF_ENC_LICON_DIR - 1e-9, f"diffusion {w} too narrow for a contact"
    ys = [snap(y0 + o) for o in _licon_column(w)]
    for yc in ys:
        licon(c, x, yc)
    if not li:
        return None
    h = R.LICON_W / 2
    lo = ys[0] - h - R.LI_ENC_LICON_DIR
    hi = ys[-1] + h + R.LI_ENC_LICON_DIR
    min_len = R.LI_AREA / R.LI_W
    if hi - lo < min_len:
        extra = snap_up((min_len - (hi - lo)) / 2)
        lo, hi = lo - extra, hi + extra
    return rect(c, "li1", x - h, snap(lo), x + h, snap(hi))


def snap(v: float) -> float:
    """Nearest point of the 5 nm grid."""
    return round(round(v / 0.005) * 0.005, 3)


def snap_up(v: float) -> float:
    """The 5 nm grid point at or above v."""
    return round(math.ceil(round(v / 0.005, 6)) * 0.005, 3)


def snap_down(v: float) -> float:
    """The 5 nm grid point at or below v."""
    return round(math.floor(round(v / 0.005, 6)) * 0.005, 3)


# gaps (gate edge to gate edge, or gate edge to diffusion end) along the diffusion strip
GAP_CONTACTED = round(2 * R.LICON_GATE_S + R.LICON_W, 3)   # 0.28: licon.11 + licon.1 + licon.11
GAP_PLAIN = float(R.POLY_S)                                # 0.21: poly.2 between two gates, no contact
END_CONTACTED = float(R.DIFF_EXT_CONTACTED)                # 0.265: licon.11 + licon.1 + licon.5a
END_PLAIN = float(R.DIFF_EXT_GATE)                         # 0.25: poly.7


@dataclass
class Mos:
    """What mos() drew. All numbers in um."""
    kind: str
    model: str
    w: float
    l: float
    diff: tuple                      # (x0, y0, x1, y1) of the diffusion strip
    gates: list = field(default_factory=list)      # poly box of each gate (x0, y0, x1, y1)
    gate_x: list = field(default_factory=list)     # centre x of each gate
    sd_x: list = field(default_factory=list)       # centre x of each source/drain region (n+1 of them)
    sd_li: list = field(default_factory=list)      # li1 box over each contacted region, None where plain
    contacts: dict = field(default_factory=dict)   # tech.stack.strip: contact x -> li1 box (licon box if no li1)

    @property
    def x0(self) -> float:
        return self.diff[0]

    @property
    def x1(self) -> float:
        return self.diff[2]


def fet(kind: str, w: float, l: float) -> tuple:
    """The device rules every drawn transistor meets, asserted: l >= spec devices.l_min; w >= 0.36
    (diff/tap.2 in the standard-cell area); a device longer than 0.18 um is at least spec devices.w_min_long
    (0.42) wide. kind "nfet"/"n" or "pfet"/"p"; returns (kind, model) with kind "nfet" or "pfet" and model
    the kit device name from the spec."""
    spec = load_spec()["devices"]
    kinds = {"nfet": spec["nfet"], "pfet": spec["pfet"], "n": spec["nfet"], "p": spec["pfet"]}
    assert kind in kinds, f"kind {kind!r} not nfet/pfet"
    kind = "nfet" if kind in ("n", "nfet") else "pfet"
    assert l >= spec["l_min"] - 1e-9, f"L {l} < spec devices.l_min {spec['l_min']}"
    assert w >= R.FET_W_SC - 1e-9, f"W {w} < {R.FET_W_SC.rule} {float(R.FET_W_SC)}"
    if l > 0.18 + 1e-9:
        assert w >= spec["w_min_long"] - 1e-9, \
            f"W {w} < spec devices.w_min_long {spec['w_min_long']} for L {l} > 0.18"
    return kind, kinds[kind]


def mos(c, kind: str, x: float, y: float, w: float, l: float, sd: str = "cc",
        poly_ext_bot: float | None = None, poly_ext_top: float | None = None, li: bool = True) -> Mos:
    """Draw a row of n = len(sd) - 1 series transistors on one diffusion strip.

    kind: "nfet" (sky130_fd_pr__nfet_01v8) or "pfet" (sky130_fd_pr__pfet_01v8_hvt under the template's hvtp).
    x: left edge of the diffusion; y: bottom edge of the diffusion (the channel spans y..y+w).
    w: channel width (along y); l: channel length (along x), same for every gate.
    sd: one letter per source/drain region from left to right: "c" = contacted (licon column + li1 strip),
        "n" = plain (no contact). Between two gates a contacted region is 0.28 long (licon.11 + licon.1 +
        licon.11), a plain one 0.21 (poly.2); at the ends a contacted region is 0.265 (licon.11 + licon.1 +
        licon.5a) and a plain one 0.25 (poly.7). Gate pitch is therefore l + 0.28 with a contact between the
        gates and l + 0.21 without.
    poly_ext_bot / poly_ext_top: poly past the diffusion below / above (default and minimum poly.8 = 0.13).
    Rules asserted: those of fet() (spec devices.l_min, diff/tap.2, spec devices.w_min_long).
    """
    assert len(sd) >= 2 and set(sd) <= {"c", "n"}, f"sd {sd!r}: letters c/n, at least two"
    kind, model = fet(kind, w, l)
    pb = R.POLY_EXT_GATE if poly_ext_bot is None else poly_ext_bot
    pt = R.POLY_EXT_GATE if poly_ext_top is None else poly_ext_top
    assert pb >= R.POLY_EXT_GATE - 1e-9 and pt >= R.POLY_EXT_GATE - 1e-9, f"poly extension < {R.POLY_EXT_GATE.rule}"

    n = len(sd) - 1
    m = Mos(kind=kind, model=model, w=w, l=l, diff=(0, 0, 0, 0))
    # region lengths along x
    regions = []
    for i, s in enumerate(sd):
        end = i == 0 or i == n
        if s == "c":
            regions.append(END_CONTACTED if end else GAP_CONTACTED)
        else:
            regions.append(END_PLAIN if end else GAP_PLAIN)
    cx = x
    for i in range(n + 1):
        r0, r1 = cx, cx + regions[i]
        if sd[i] == "c":
            # licon column sits licon.11 from the gate edge(s); at the ends it is licon.5a from the diff end
            if i == 0:
                lx = r1 - R.LICON_GATE_S - R.LICON_W / 2
            elif i == n:
                lx = r0 + R.LICON_GATE_S + R.LICON_W / 2
            else:
                lx = (r0 + r1) / 2
            lx = snap(lx)
            m.sd_x.append(lx)
            m.sd_li.append(diff_contacts(c, lx, y, y + w, li=li))
        else:
            m.sd_x.append(snap((r0 + r1) / 2))
            m.sd_li.append(None)
        cx = r1
        if i < n:
            g = rect(c, "poly", cx, y - pb, cx + l, y + w + pt)
            m.gates.append(g)
            m.gate_x.append(snap(cx + l / 2))
            cx = cx + l
    m.diff = rect(c, "diff", x, y, snap(cx), y + w)
    return m


def pin(c, name: str, layer: str, x0: float, y0: float, x1: float, y1: float,
        text_xy: tuple | None = None, draw: bool = False, port: bool = True) -> tuple:
    """Pin `name` on layer li1, met1, met2, nwell or pwell: the pin shape on <layer>_pin and the text on
    <layer>_label (at the box centre unless text_xy is given). draw=True also draws the box on the drawing
    layer (li1/met1/met2/nwell). Magic reads the text inside the pin shape as a port. With port=True a
    gdsfactory electrical port is added too (metadata only; nothing is written to GDS for it)."""
    assert layer in PIN_LAYERS, f"pin layer {layer!r} not in {sorted(PIN_LAYERS)}"
    pl, ll = PIN_LAYERS[layer]
    box = rect(c, pl, x0, y0, x1, y1)
    if draw:
        assert layer != "pwell", "pwell has no drawing layer"
        rect(c, layer, x0, y0, x1, y1)
    tx, ty = text_xy if text_xy is not None else (snap((box[0] + box[2]) / 2), snap((box[1] + box[3]) / 2))
    label(c, ll, name, tx, ty)
    if port and layer in ("li1", "met1", "met2") and name not in [p.name for p in c.ports]:
        c.add_port(name=name, center=(tx, ty), width=round(min(box[2] - box[0], box[3] - box[1]), 3),
                   orientation=90, layer=getattr(LAYER, layer), port_type="electrical")
    return box


def finish(c) -> None:
    """Merge npc shapes that lie closer than npc.2 (0.27 um) into one (KLayout npc.2 asks for this),
    by sizing up by half that spacing, merging and sizing back."""
    li = _layer_index(c, "npc")
    reg = kdb.Region(c.shapes(li))
    if reg.is_empty():
        return
    d = _nm(R.NPC_S) // 2
    merged = reg.sized(d, d, 4).merged().sized(-d, -d, 4)
    merged = merged | reg
    c.shapes(li).clear()
    c.shapes(li).insert(merged.merged())
