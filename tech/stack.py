"""Shared drawing helpers of the logic gates, on top of tech.prims (same conventions: flat drawing into the
Component `c`, um units, 5 nm grid, vertical poly gates with L along x and W along y).

tech.prims.mos() draws a row whose gaps follow from its contact letters; the gates' floor plans instead fix
the gate positions first (one poly column shared by the n and the p row) and the contact columns after.
These helpers draw such rows and the pieces around them, so that a cell's layout file holds only its floor
plan, its columns and its pins.

Functions:
  snap(v), snap_up(v), snap_down(v)       tech.prims's: round to the 5 nm grid (nearest, up, down)
  grid_steps(start, stop, step=0.005)     start, start + step, ... up to stop (inclusive), each on the grid
  fewest_sites(fits, first, last)         the first site count n in first..last for which fits(n, width)
                                          gives a plan (not None/False): returns (n, plan)
  sd_columns(gate_x, l)                   x of the contact column of each source/drain region of a row of
                                          gates l wide on gate_x: the ends licon.11 (0.05) from the gate,
                                          the inner ones half-way between two gates
  strip(c, kind, gate_x, y, w, l, contacts, x0=None, x1=None, poly_ext_bot=None, poly_ext_top=None,
        poly=True)
                                          one diffusion strip y..y+w under gates l wide centred on gate_x,
                                          with contacts {x: "full" | "low" | "high"}; returns a tech.prims.Mos
  licon_slots(y0, w)                      bottoms of the licons of a full contact column over y0..y0+w
  contact_column(c, x, bottoms, li_lo, li_hi)
                                          licons at x with the given bottoms (part of a column) and an li1
                                          strip li_lo..li_hi over them
  li_to_rail(c, box, H, top)              an li1 contact strip extended to the VPWR (top) or VGND rail
  poly_bridge(c, pad, *xs)                poly across the height of a poly-contact pad from min(xs) to max(xs)
  box_gap(a, b), span_gap(a, b)           spacing of two boxes (Euclidean at corners) / of two x spans
  check_li_spacing(nets)                  li.3 between the li1 boxes of different nets, asserted
"""
from __future__ import annotations

import math

from tech import prims as P
from tech import rules as R

GRID = 0.005
snap, snap_up, snap_down = P.snap, P.snap_up, P.snap_down


def grid_steps(start: float, stop: float, step: float = GRID):
    """start, start + step, ... while at most stop (1e-9 slack), each snapped to the 5 nm grid."""
    v = snap(start)
    while v <= stop + 1e-9:
        yield v
        v = snap(v + step)


def fewest_sites(fits, first: int, last: int) -> tuple:
    """The fewest sites n (first..last) whose cell width n x site holds a plan: fits(n, width) returns the
    plan or None/False. Returns (n, plan); raises ValueError when no n up to last fits."""
    from tech.template import geometry
    site = geometry()["site_w"]
    for n in range(first, last + 1):
        plan = fits(n, round(n * site, 3))
        if plan:
            return n, plan
    raise ValueError(f"no width of {first} to {last} sites holds the floor plan")


def sd_columns(gate_x: list, l: float) -> list:
    """Contact column x of each source/drain region (len(gate_x) + 1 of them) for gates l wide on gate_x."""
    ends = (snap(gate_x[0] - l / 2 - R.LICON_GATE_S - R.LICON_W / 2),
            snap(gate_x[-1] + l / 2 + R.LICON_GATE_S + R.LICON_W / 2))
    inner = [snap((a + b) / 2) for a, b in zip(gate_x[:-1], gate_x[1:])]
    return [ends[0]] + inner + [ends[1]]


def strip(c, kind: str, gate_x: list, y: float, w: float, l: float, contacts: dict,
          x0: float | None = None, x1: float | None = None,
          poly_ext_bot: float | None = None, poly_ext_top: float | None = None, poly: bool = True) -> P.Mos:
    """One diffusion strip (y..y+w) of transistors on gates l wide centred on gate_x (any gap of at least
    poly.2 between two gates), gates first, then the diffusion, then the contacts.

    contacts {x: kind}, drawn in the dict's order: "full" a licon column over the strip with its li1 strip
    (tech.prims.diff_contacts), "low" / "high" one licon at the bottom / top of the region, licon.5c (0.06) from
    the diffusion edge, without li1. x0 / x1: the diffusion ends (default END_CONTACTED, 0.265, past the
    outer gates). poly_ext_bot / poly_ext_top: poly past the diffusion (default and minimum poly.8, 0.13).
    poly=False draws no gate (the caller draws the boxes returned in gates, e.g. column by column with
    another row's). The rules of tech.prims.fet are asserted. Returns a tech.prims.Mos: gates, gate_x, diff, and contacts
    {x: li1 box of a full column, licon box of a single licon}."""
    kind, model = P.fet(kind, w, l)
    pb = R.POLY_EXT_GATE if poly_ext_bot is None else poly_ext_bot
    pt = R.POLY_EXT_GATE if poly_ext_top is None else poly_ext_top
    assert pb >= R.POLY_EXT_GATE - 1e-9 and pt >= R.POLY_EXT_GATE - 1e-9, f"poly extension < {R.POLY_EXT_GATE.rule}"
    y1 = round(y + w, 3)
    edges = []
    for g in gate_x:
        a = snap(g - l / 2)
        edges.append((a, round(a + l, 3)))
    for (_, b0), (a1, _) in zip(edges[:-1], edges[1:]):
        assert a1 - b0 >= P.GAP_PLAIN - 1e-9, f"gap {a1 - b0:.3f} between {kind} gates < {R.POLY_S.rule}"
    x0 = round(edges[0][0] - P.END_CONTACTED, 3) if x0 is None else x0
    x1 = round(edges[-1][1] + P.END_CONTACTED, 3) if x1 is None else x1
    m = P.Mos(kind=kind, model=model, w=w, l=l, diff=(0, 0, 0, 0))
    for a, b in edges:
        box = (a, snap(y - pb), b, snap(y1 + pt))
        m.gates.append(P.rect(c, "poly", *box) if poly else box)
        m.gate_x.append(snap((a + b) / 2))
    m.diff = P.rect(c, "diff", x0, y, x1, y1)
    hc = R.LICON_W / 2
    e = R.DIFF_ENC_LICON_DIR
    for xc, how in contacts.items():
        if how == "full":
            box = P.diff_contacts(c, xc, y, y1, li=True)
        elif how in ("low", "high"):
            yc = snap(y + e + hc) if how == "low" else snap(y1 - e - hc)
            box = P.licon(c, xc, yc)
        else:
            raise ValueError(f"contact {how!r} at x {xc} not in full, low, high")
        m.contacts[xc] = box
        m.sd_x.append(xc)
        m.sd_li.append(box)
    return m


def licon_slots(y0: float, w: float) -> list:
    """Bottom y of each licon of a full contact column over the diffusion y0..y0+w (as many as fit at licon.2
    with licon.5c at both ends, centred; the same licons as tech.prims.diff_contacts draws)."""
    return [snap(y0 + o - R.LICON_W / 2) for o in P._licon_column(w)]


def contact_column(c, x: float, bottoms: list, li_lo: float, li_hi: float) -> tuple:
    """licons at x with the given bottoms (all or part of licon_slots()) and an li1 strip 0.17 wide from li_lo
    to li_hi over them, asserted to cover each licon by li.5 (0.08) along y. Returns the li1 box."""
    hc = R.LICON_W / 2
    for yb in bottoms:
        P.rect(c, "licon1", x - hc, yb, x + hc, yb + R.LICON_W)
    assert li_lo <= min(bottoms) - R.LI_ENC_LICON_DIR + 1e-9, f"li1 at x {x} does not cover its lowest licon"
    assert li_hi >= max(bottoms) + R.LICON_W + R.LI_ENC_LICON_DIR - 1e-9, f"li1 at x {x} does not cover its top licon"
    return P.rect(c, "li1", x - R.LI_W / 2, li_lo, x + R.LI_W / 2, li_hi)


def li_to_rail(c, box: tuple, H: float, top: bool) -> tuple:
    """The li1 box of a contact column extended to the rail: up to the cell top H (VPWR, top=True) or down to
    y 0 (VGND), on the column's x span. Returns the box drawn."""
    x0, y0, x1, y1 = box
    return P.rect(c, "li1", x0, y0, x1, H) if top else P.rect(c, "li1", x0, 0.0, x1, y1)


def poly_bridge(c, pad: tuple, *xs: float) -> tuple:
    """Poly over the y span of a poly-contact pad (tech.prims.poly_contact's "poly" box) from the least to the
    greatest of xs (pad and gate column edges): joins a pad beside a gate to the gate. Returns the box."""
    return P.rect(c, "poly", min(xs), pad[1], max(xs), pad[3])


def box_gap(a: tuple, b: tuple) -> float:
    """Spacing of two boxes (x0, y0, x1, y1): 0 when they touch or overlap, Euclidean at corners."""
    dx = max(a[0] - b[2], b[0] - a[2], 0.0)
    dy = max(a[1] - b[3], b[1] - a[3], 0.0)
    return math.hypot(dx, dy)


def span_gap(a: tuple, b: tuple) -> float:
    """Distance between two x spans (lo, hi); negative when they overlap."""
    return max(a[0], b[0]) - min(a[1], b[1])


def check_li_spacing(nets: dict) -> None:
    """Assert li.3 (0.17) between every li1 box of one net and every li1 box of another: nets {name: [box]}.
    The message names both nets and the spacing."""
    names = list(nets)
    for i, a in enumerate(names):
        for b in names[i + 1:]:
            for ba in nets[a]:
                for bb in nets[b]:
                    d = box_gap(ba, bb)
                    assert d >= R.LI_S - 1e-6, f"li1 of {a} and {b} {d:.3f} apart < {R.LI_S.rule}"


# ---- the inverters' rows (tech.inverter): both rows on the same gate centres, one input on every gate

def paired_rows(c, gate_x: list, ln: float, lp: float, wn: float, wp: float, y_n: float,
                y_p_top: float) -> tuple:
    """An n strip (y_n .. y_n + wn, gates ln wide) and a p strip (y_p_top - wp .. y_p_top, gates lp wide) on the
    same gate centres gate_x, every source/drain region contacted by a full column, the columns of both rows on
    the same x (sd_columns(gate_x, max(ln, lp))) so that a drain column runs straight from one row to the other;
    both diffusions end licon.5a (0.04) past the outer licons. The gate pitch must hold a contact between two
    gates of the longer L (max(ln, lp) + 0.28). Returns (n row, p row, column x list); the rows are
    tech.prims.Mos as strip() returns them."""
    lg = max(ln, lp)
    for a, b in zip(gate_x[:-1], gate_x[1:]):
        assert b - a >= lg + P.GAP_CONTACTED - 1e-9, \
            f"gate pitch {b - a:.3f} < L {lg} + {P.GAP_CONTACTED} (licon.11 + licon.1 + licon.11)"
    sd = sd_columns(gate_x, lg)
    e = R.LICON_W / 2 + R.DIFF_ENC_LICON
    x0, x1 = round(sd[0] - e, 3), round(sd[-1] + e, 3)
    cols = {x: "full" for x in sd}
    nr = strip(c, "nfet", gate_x, y_n, wn, ln, cols, x0=x0, x1=x1)
    pr = strip(c, "pfet", gate_x, round(y_p_top - wp, 3), wp, lp, cols, x0=x0, x1=x1)
    return nr, pr, sd


def common_gate(c, nr: P.Mos, pr: P.Mos, y0: float, y1: float, x_lo: float) -> tuple:
    """One input on every gate of two rows drawn by paired_rows(): a poly bar y0..y1 between the rows from x_lo
    (e.g. a poly-contact pad's left edge) to the right edge of the last gate, each n gate joined to the bar at
    its own L and each p gate at its own L (no notch: every step in width sits on the bar). Asserted: poly.4
    (0.075) from the bar to both diffusions. Returns the bar's box."""
    n_top, p_bot = nr.diff[3], pr.diff[1]
    assert y0 - n_top >= R.POLY_DIFF_S - 1e-9 and p_bot - y1 >= R.POLY_DIFF_S - 1e-9, \
        f"poly bar {y0}..{y1} nearer than {R.POLY_DIFF_S.rule} to a diffusion ({n_top}, {p_bot})"
    for gn, gp in zip(nr.gates, pr.gates):
        P.rect(c, "poly", gn[0], gn[3], gn[2], y1)
        P.rect(c, "poly", gp[0], y0, gp[2], gp[1])
    return P.rect(c, "poly", x_lo, y0, max(g[2] for g in nr.gates + pr.gates), y1)
