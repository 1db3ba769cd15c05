"""llsc__o21ai_1: 2-1 OR-AND-invert Y = !((A1 | A2) & B1), drive 1.

Circuit (the same as llsc__o21ai_1.cdl):
  pull-down (sky130_fd_pr__nfet_01v8): MN1 (gate A1) and MN2 (gate A2) in parallel between VGND and the inner
    node n1, MN3 (gate B1) between n1 and Y;
  pull-up (sky130_fd_pr__pfet_01v8_hvt): MP1 (gate A1) from Y to the inner node p1 and MP2 (gate A2) from p1 to
    VPWR in series, MP3 (gate B1) from VPWR to Y.

Sizes: every nfet W = devices.gate_widths.llsc__o21ai_1.nfet at L = devices.gates.l_nfet, every pfet
W = devices.gate_widths.llsc__o21ai_1.pfet at L = devices.gates.l_pfet (the specification; this source reads
them, nothing here states them). The chosen sizes: nfets W 0.42 um at L 0.18 um, hvt pfets W 1.0 um at L 0.25 um
(the lengths shared by the logic gates). They are chosen at cell level by the gates' sizing study ("The logic
gates' channel lengths and widths", sections "The rule" and "Choice of the nfet L"), on leakage at the hot
corner, the library's purpose: the nfet L is the one of least summed mean ffhot leakage over the three gates,
each nfet L with the pfet L of least summed leakage times delay (both stretched past the 0.15 um minimum to cut
the off-state leakage at the cost of drive), and each gate's widths the least-leaking ones whose worst tt rise
and fall are each at most 1.5 times the nearest kit cell's, or, where no width point in the one-finger range
is, the fastest point. For this cell none is: the fastest, nfet W 0.42 um with pfet W 1.0 um (the widest one
finger of this template holds; the hvt pfet conducts less per um and the pull-up's A1-A2 path is a stack of
two), is at 1.53 / 1.50 times sky130_fd_sc_hd__o21ai_1's worst tt rise / fall, the ratio not reached (the
study's section "The choice and the spec"); its mean ffhot leakage is 16.3 pW against the kit cell's 942 pW.
The pull-up is the slow side: the study's worst tt rise 0.436 ns against fall 0.21 ns at its delay point
(input slew 0.2 ns, load 10 fF; section "Stage 2", nfet L 0.18 um, pfet L 0.25 um).

Floor plan (origin at the lower-left corner of the cell box; vertical poly gates, L along x, W along y).
Three gate columns, left to right A1, A2, B1, each one poly line of its own from the n gate to the p gate
(no poly is shared between inputs); the n gate is l_nfet wide, the p gate l_pfet, in columns lc wide at a
pitch of lc + 0.28 (a contact between gates); lc is max(l_nfet, l_pfet) or, where the input contacts' poly
pads and li1 pieces need more room, wider (0.27 for every length up to 0.25); between the rows the poly is
max(l_nfet, l_pfet) wide. Four contact columns x_l, x_v, x_m, x_r around them:

  n row (y 0.28 up):   [n1 | A1 | VGND | A2 | n1 | B1 | Y ]
  p row (top 3.05):    [Y  | A1 | p1   | A2 | VPWR | B1 | Y ]    (p1 uncontacted)

  - VGND (x_v) and VPWR (x_m): one licon each, at the rail end of the region, li1 straight to the rail strip;
  - n1 join: li1 from the n1 column x_l to the n1 column x_m at y 0.76..0.93, over the A1 and A2 n gates and
    above the short VGND li1 (inside the n diffusion for wide nfets, just above it for narrow ones);
  - Y join: li1 from the p Y column x_l to the Y strap x_r at y 2.40..2.57, below the short VPWR li1 (inside
    the p diffusion for pfets wider than 0.48, just below it for narrower ones);
  - Y strap: li1 column x_r from the n Y contacts to the p Y contacts, widened rightwards to the nearest li1
    x track on or right of it (pin Y, the whole strap);
  - inputs: each gate column holds a poly contact at y = met1 track 4 (1.665) in the band between the rows,
    with an li1 piece (pins A1, A2, B1) reaching an li1 x track; the B1 contact sits left of the B1 gate centre
    (its pad over the x_m column, which holds no li1 in the band) so that its li1 keeps li.3 from the Y strap.
The cell width is the fewest sites in which both strips and the pin pieces fit (placement searched below:
the strips' left end in 5 nm steps, the column width in 10 nm steps): five sites (2.40 um) for every l_pfet up
to 0.30, six (2.88 um) at 0.35, where the p strip (2 x 0.265 + 3 x 0.35 + 2 x 0.28) and half of diff/tap.3 at
each end need 2.41 um. Widths move only the rows' inner edges (n diffusion 0.28 up, p diffusion 3.05 down);
the asserts in cell() stop the build where the n row would come within diff/tap.9 of the nwell (nfet W above
0.96) or the p row within licon.9 of the input contacts (pfet W above 1.06). met1: the template's rails only.
At the chosen sizes (built by python -m tech.build llsc__o21ai_1, 2026-12-18 04:43 UTC, figures read from its
GDS): five sites, 2.40 x 3.33 um; lc 0.27, pitch 0.55; strips x 0.265 to 2.165 (n y 0.28 to 0.70, p y 2.05 to
3.05); gate columns A1 x 0.665, A2 1.215, B1 1.765; contact columns x_l 0.39, x_v 0.94, x_m 1.49, x_r 2.04; the
B1 contact at x 1.70; the Y strap x 1.955 to 2.265; pin access points A1 (0.72, 1.665), A2 (1.20, 1.665),
B1 (1.68, 1.665), Y (2.16, 1.665).
Drawing helpers: both rows are tech.stack.strip() on the gate columns (full and single-licon contacts), the
B1 bridge tech.stack.poly_bridge(), the site count tech.stack.fewest_sites() over the column-width and strip-start
steps of tech.stack.grid_steps(); this file holds only the floor plan (columns(), plan(), place()) and the pins.
"""
import math

import tech  # noqa: F401
from tech import prims as P
from tech import rules as R
from tech import stack as S
from tech.spec import check_keys, load as load_spec
from tech.template import li1_track_x, llsc_cell, met1_track_y, new_cell

NAME = "llsc__o21ai_1"

Y_N0 = 0.28              # n diffusion bottom: the li1 of the n1 / Y contacts stays li.3 above the VGND rail li1
Y_P1 = 3.05              # p diffusion top: the li1 of the Y contacts stays li.3 below the VPWR rail li1
PIN_TRACK_K = 4          # the input poly contacts sit on met1 track 4 (y 1.665)
PIN_HALF_H = 0.105       # input pin pieces are 0.21 tall around the track (mcon 0.17 with 0.02 to spare)
ACCESS_MARGIN = 0.02     # li1 of a pin reaches this far past an mcon at its access point
EDGE_LI = 0.085          # signal li1 keeps half of li.3 from the cell's side edges
PAD_W = round(R.LICON_W + 2 * R.POLY_ENC_LICON, 3)          # poly pad across x (0.27)


def sizes() -> dict:
    """The cell's lengths and widths from the spec (um)."""
    sp = load_spec()
    check_keys(sp, keys=(f"devices.gate_widths.{NAME}.nfet", f"devices.gate_widths.{NAME}.pfet"))
    g, w = sp["devices"]["gates"], sp["devices"]["gate_widths"][NAME]
    return {"ln": float(g["l_nfet"]), "lp": float(g["l_pfet"]), "wn": float(w["nfet"]), "wp": float(w["pfet"])}


def columns(x0: float, lc: float) -> dict:
    """x of the gate columns (A1, A2, B1) and the contact columns (l, v, m, r) for strips starting at x0 with
    gate columns lc wide; 'end' is the strips' right end."""
    e, g = P.END_CONTACTED, P.GAP_CONTACTED
    x = {"l": S.snap(x0 + e - R.LICON_GATE_S - R.LICON_W / 2)}
    a1 = S.snap(x0 + e + lc / 2)
    a2 = S.snap(a1 + lc + g)
    b1 = S.snap(a2 + lc + g)
    x.update(A1=a1, A2=a2, B1=b1, v=S.snap(a1 + lc / 2 + g / 2), m=S.snap(a2 + lc / 2 + g / 2))
    x["r"] = S.snap(b1 + lc / 2 + R.LICON_GATE_S + R.LICON_W / 2)
    x["end"] = S.snap(x0 + 2 * e + 3 * lc + 2 * g)
    return x


def _access(xa: float, xb: float, tracks: list) -> float | None:
    """First track on which an mcon fits inside xa..xb with ACCESS_MARGIN on both sides."""
    h = R.MCON_W / 2 + ACCESS_MARGIN
    for t in tracks:
        if t - h >= xa - 1e-9 and t + h <= xb + 1e-9:
            return t
    return None


def plan(x0: float, lc: float, width: float, ln: float, lp: float) -> dict | None:
    """The x plan of the band (poly pads and li1 pin pieces) for strips at x0 with columns lc wide in a cell
    `width` wide, or None where a rule or a pin's access point does not fit."""
    x = columns(x0, lc)
    hl, hc, sp = R.LI_W / 2, R.LICON_W / 2, float(R.LI_S)
    li5 = float(R.LI_ENC_LICON_DIR)
    if x0 < R.DIFF_S / 2 - 1e-9 or x["end"] > width - R.DIFF_S / 2 + 1e-9:
        return None
    tracks = []
    k = 0
    while li1_track_x(k) < width:
        tracks.append(li1_track_x(k))
        k += 1
    lw = max(ln, lp) / 2                     # half the widest poly of a column (band poly)
    # Y strap: x_r widened right to the first track at or right of it
    ty = next((t for t in tracks if t >= x["r"] - 1e-9), None)
    if ty is None:
        return None
    y_lo = S.snap(x["r"] - hl)
    y_hi = S.snap(max(x["r"] + hl, ty + R.MCON_W / 2 + ACCESS_MARGIN))
    if y_hi > width - EDGE_LI + 1e-9:
        return None
    # B1 contact: the rightmost licon x whose "v" li1 pad keeps li.3 from the Y strap, its poly pad on the B1
    # gate and poly.2 from the A2 column
    xb = S.snap(min(x["B1"], y_lo - sp - hl))
    b_pad = (S.snap(xb - PAD_W / 2), S.snap(xb + PAD_W / 2))
    if b_pad[1] < x["B1"] - ln / 2 + R.POLY_ENC_LICON - 1e-9 or b_pad[1] < x["B1"] - lp / 2 + R.POLY_ENC_LICON - 1e-9:
        return None                          # pad does not reach into the B1 gate
    a2_pad = (S.snap(x["A2"] - PAD_W / 2), S.snap(x["A2"] + PAD_W / 2))
    a1_pad = (S.snap(x["A1"] - PAD_W / 2), S.snap(x["A1"] + PAD_W / 2))
    if b_pad[0] - max(a2_pad[1], x["A2"] + lw) < R.POLY_S - 1e-9:
        return None
    if a2_pad[0] - a1_pad[1] < R.POLY_S - 1e-9:
        return None
    # li1 pieces of the inputs on the pin row: A1 and A2 "h" pads (licon + li.5 along x), B1 "v" pad,
    # each extended to an access track
    pieces = {"A1": [S.snap(x["A1"] - hc - li5), S.snap(x["A1"] + hc + li5)],
              "A2": [S.snap(x["A2"] - hc - li5), S.snap(x["A2"] + hc + li5)],
              "B1": [S.snap(xb - hl), S.snap(xb + hl)]}
    order = ["A1", "A2", "B1"]
    lim = {"A1": (EDGE_LI, None), "A2": (None, None), "B1": (None, y_lo - sp)}
    access = {}
    for i, name in enumerate(order):
        lo_lim = lim[name][0] if i == 0 else S.snap(pieces[order[i - 1]][1] + sp)
        hi_lim = lim[name][1] if name == "B1" else None
        a, b = pieces[name]
        best = None
        for t in tracks:
            na = S.snap(min(a, t - R.MCON_W / 2 - ACCESS_MARGIN))
            nb = S.snap(max(b, t + R.MCON_W / 2 + ACCESS_MARGIN))
            if lo_lim is not None and na < lo_lim - 1e-9:
                continue
            if hi_lim is not None and nb > hi_lim + 1e-9:
                continue
            if best is None or (nb - na) < best[2] - best[1]:
                best = (t, na, nb)
        if best is None:
            return None
        access[name] = best[0]
        pieces[name] = [best[1], best[2]]
    # the next piece must keep li.3 from the previous one also after that one grew
    for p, q in zip(order, order[1:]):
        if pieces[q][0] - pieces[p][1] < sp - 1e-9:
            return None
    if y_lo - pieces["B1"][1] < sp - 1e-9:
        return None
    return {"x": x, "xb": xb, "pieces": pieces, "access": access, "y_strap": (y_lo, y_hi), "y_track": ty}


def place(ln: float, lp: float) -> tuple:
    """Fewest sites, then the narrowest column width and the leftmost strip start that give a plan."""
    e, g, d = P.END_CONTACTED, P.GAP_CONTACTED, float(R.DIFF_S)
    site = float(load_spec()["template"]["site"]["width"])
    lc0 = round(math.ceil(round(max(ln, lp) / 0.01, 6)) * 0.01, 3)   # 10 nm steps keep column centres on grid
    n0 = math.ceil(round((2 * e + 3 * lc0 + 2 * g + d) / site, 6))

    def fits(_n, width):
        for lc in S.grid_steps(lc0, (width - d - 2 * e - 2 * g) / 3, 0.01):
            for x0 in S.grid_steps(d / 2, width - d / 2 - (2 * e + 3 * lc + 2 * g)):
                p = plan(x0, lc, width, ln, lp)
                if p is not None:
                    return lc, x0, p
        return None

    try:
        n_sites, (lc, x0, p) = S.fewest_sites(fits, n0, n0 + 2)
    except ValueError:
        raise AssertionError(f"no placement of {NAME} for l_nfet {ln}, l_pfet {lp}") from None
    return n_sites, lc, x0, p


@llsc_cell(NAME)
def cell():
    z = sizes()
    ln, lp, wn, wp = z["ln"], z["lp"], z["wn"], z["wp"]
    n_sites, lc, x0, p = place(ln, lp)
    c, g = new_cell(NAME, n_sites)
    H = g["height"]
    x = p["x"]
    hl, hc, sp = R.LI_W / 2, R.LICON_W / 2, float(R.LI_S)
    li5 = float(R.LI_ENC_LICON_DIR)

    # ---- vertical plan
    yn0, yn1 = Y_N0, S.snap(Y_N0 + wn)
    yp0 = S.snap(Y_P1 - wp)
    yc = met1_track_y(PIN_TRACK_K)
    nw0 = g["nwell"][0]
    assert nw0 - yn1 >= R.NDIFF_NWELL_S - 1e-9, f"nfet W {wn}: n diffusion too close to the nwell (diff/tap.9)"
    assert yp0 - nw0 >= R.NWELL_ENC_PDIFF - 1e-9, f"pfet W {wp}: p diffusion not inside the nwell (diff/tap.8)"
    assert yc - hc - yn1 >= R.PC_DIFF_S - 1e-9, f"nfet W {wn}: input contacts too close to the n diffusion"
    assert yp0 - (yc + hc) >= R.PC_PDIFF_S - 1e-9, f"pfet W {wp}: input contacts too close to the p diffusion"

    # ---- diffusion, gates, diffusion contacts
    gates = [x["A1"], x["A2"], x["B1"]]
    nb = S.strip(c, "nfet", gates, yn0, wn, ln,
                 {x["l"]: "full", x["v"]: "low", x["m"]: "full", x["r"]: "full"}, x0=x0, x1=x["end"]).contacts
    pb = S.strip(c, "pfet", gates, yp0, wp, lp,
                 {x["l"]: "full", x["m"]: "high", x["r"]: "full"}, x0=x0, x1=x["end"]).contacts
    # band poly: each column from its n gate to its p gate, as wide as the wider gate from poly.8 past the
    # diffusions on (so that no poly wider than a gate meets a diffusion edge)
    ext = float(R.POLY_EXT_GATE)
    for gx in gates:
        w = max(ln, lp)
        xa = S.snap(gx - w / 2)
        P.rect(c, "poly", xa, S.snap(yn1 + ext), S.snap(xa + w), S.snap(yp0 - ext))

    # ---- supplies: one licon each, li1 to the rail strip
    vg = nb[x["v"]]
    vg_top = S.snap(vg[3] + li5)
    P.rect(c, "li1", x["v"] - hl, 0.0, x["v"] + hl, vg_top)
    vp = pb[x["m"]]
    vp_bot = S.snap(vp[1] - li5)
    P.rect(c, "li1", x["m"] - hl, vp_bot, x["m"] + hl, H)

    # ---- n1 join (x_l .. x_m) above the VGND li1; Y join (x_l .. x_r) below the VPWR li1
    j0 = S.snap(vg_top + sp)
    j1 = S.snap(j0 + R.LI_W)
    P.rect(c, "li1", x["l"] - hl, nb[x["l"]][1], x["l"] + hl, max(j1, nb[x["l"]][3]))
    P.rect(c, "li1", x["m"] - hl, nb[x["m"]][1], x["m"] + hl, max(j1, nb[x["m"]][3]))
    P.rect(c, "li1", x["l"] - hl, j0, x["m"] + hl, j1)
    k1 = S.snap(vp_bot - sp)
    k0 = S.snap(k1 - R.LI_W)
    P.rect(c, "li1", x["l"] - hl, min(k0, pb[x["l"]][1]), x["l"] + hl, pb[x["l"]][3])
    P.rect(c, "li1", x["l"] - hl, k0, x["r"] + hl, k1)

    # ---- Y strap and pin
    ya, yb = p["y_strap"]
    y_bot, y_top = nb[x["r"]][1], pb[x["r"]][3]
    P.rect(c, "li1", ya, y_bot, yb, y_top)
    P.pin(c, "Y", "li1", ya, y_bot, yb, y_top, text_xy=(p["y_track"], yc))

    # li1 in the band that the input pieces must clear vertically (n1 tops, p Y bottom at x_l)
    n_top = max(j1, nb[x["l"]][3], nb[x["m"]][3])
    p_bot = min(k0, pb[x["l"]][1])
    r0, r1 = S.snap(yc - PIN_HALF_H), S.snap(yc + PIN_HALF_H)
    assert r0 - n_top >= sp - 1e-9, f"nfet W {wn}: input pins too close to the n1 li1"
    assert p_bot - max(r1, yc + hc + li5) >= sp - 1e-9, f"pfet W {wp}: input pins too close to the Y li1"

    # ---- inputs: poly contact on each column at the pin row, li1 piece to an access track
    pads = {}
    for name, xc, li in (("A1", x["A1"], "h"), ("A2", x["A2"], "h"), ("B1", p["xb"], "v")):
        pads[name] = P.poly_contact(c, xc, yc, pad="v", li=li)["poly"]
        a, b = p["pieces"][name]
        P.rect(c, "li1", a, r0, b, r1)
        P.pin(c, name, "li1", a, r0, b, r1, text_xy=(p["access"][name], yc))
        if li == "v":
            P.rect(c, "li1_pin", xc - hl, S.snap(yc - hc - li5), xc + hl, S.snap(yc + hc + li5))
    # the B1 pad is off the gate centre: poly from the pad across the B1 column
    w = max(ln, lp)
    S.poly_bridge(c, pads["B1"], pads["B1"][0], S.snap(x["B1"] + w / 2))

    P.finish(c)
    return c


if __name__ == "__main__":
    cell().show()
