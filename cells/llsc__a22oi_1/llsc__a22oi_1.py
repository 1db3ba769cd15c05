"""llsc__a22oi_1: 2-2 AND-OR-invert Y = !((A1 & A2) | (B1 & B2)), drive 1.

Circuit (the same as llsc__a22oi_1.cdl): pull-down two series pairs in parallel from Y to VGND, Y - A1 - na -
A2 - VGND (MNA1, MNA2) and Y - B1 - nb - B2 - VGND (MNB1, MNB2); pull-up the parallel pair A1 || A2 (MPA1,
MPA2) from VPWR to the node p, in series with the parallel pair B1 || B2 (MPB1, MPB2) from p to Y. Pull-ups
sky130_fd_pr__pfet_01v8_hvt (under the template's hvtp), pull-downs sky130_fd_pr__nfet_01v8.

Sizes: read from the specification when the cell is built, never typed here: every nfet at
devices.gates.l_nfet and devices.gate_widths.llsc__a22oi_1.nfet, every pfet at devices.gates.l_pfet and
devices.gate_widths.llsc__a22oi_1.pfet. The chosen sizes: nfets W 0.42 um at L 0.18 um, hvt pfets W 1.0 um at
L 0.25 um (the lengths shared by the logic gates). They are chosen at cell level by the gates' sizing study
("The logic gates' channel lengths and widths", sections "The rule" and "Choice of the nfet L"), on leakage at
the hot corner, the library's purpose: the nfet L is the one of least summed mean ffhot leakage over the
three gates, each nfet L with the pfet L of least summed leakage times delay (both stretched past the 0.15 um
minimum to cut the off-state leakage at the cost of drive), and each gate's widths the least-leaking ones
whose worst tt rise and fall are each at most 1.5 times the nearest kit cell's, or, where no width point in the
one-finger range is, the fastest point. For this cell none is: the fastest, nfet W 0.42 um with pfet W 1.0 um
(the widest one finger of this template holds), is at 1.50 / 1.52 times sky130_fd_sc_hd__a22oi_1's worst tt
rise / fall, the ratio not reached (the study's section "The choice and the spec"); its mean ffhot leakage is
19.6 pW against the kit cell's 1.23e+03 pW. The floor plan below is parametric: it is laid out for the spec's
numbers each build, and the site count is the fewest that hold it (six sites, 2.88 x 3.33 um, at the chosen
sizes). The CDL states the same numbers literally; tests/test_gates_cdl.py fails when they differ from the
spec's.

Floor plan (origin at the lower-left corner of the cell box; vertical poly gates, L along x). Four gate
columns, left to right A2, A1, B1, B2, shared by both rows (each row's gate at its own L on the column's
centre line; between the rows the column is l_nfet wide):
  n row (one strip):  [VGND] A2 (na) A1 [Y] B1 (nb) B2 [VGND]      ( ) plain diffusion, [ ] contacted
  p row (one strip):  [p]  A2 [VPWR] A1 [p]  B1 [Y]  B2 [p]
The series nodes na and nb are plain diffusion between their two gates (nameable regions of their own).
Column pitches: B1 to B2 is max(l_nfet, l_pfet) + 0.28 (a contact between gates, licon.11 + licon.1 +
licon.11; the p row's Y contact), A2 to A1 the same but at least 0.48 (two poly-contact pads side by side keep
poly.2). The Y strap runs up half-way between B1 and B2, so B1's poly contact moves left off it (li.3) and B2's
right; A1 to B1 is then widened as far as B1's pad needs to keep poly.2 from the A1 gate and A1's pad. The
columns then sit at the leftmost position (5 nm steps) where every pin bar reaches an li1 x track. At the
chosen sizes (max(l_nfet, l_pfet) 0.25) A2 to A1 and B1 to B2 are 0.53 and A1 to B1 is 0.555 (B1's contact sits
0.075 left of its column, B2's 0.075 right, so the A1 and B1 pads, 0.27 wide, need 0.48 + 0.075); the columns
are at x 0.69, 1.22, 1.775, 2.305, the input contacts at x 0.69, 1.22, 1.70, 2.38 (y 1.375) and the Y strap at
x 2.04 (built by python -m tech.build llsc__a22oi_1, 2026-12-18 04:43 UTC, figures read from its GDS).
Routing, all on li1 (met1: the template's rails only):
  - VGND: the two end contacts of the n row down to the rail; VPWR: the p contact between A2 and A1 up to
    the rail (its licons in the upper part of the strip);
  - p: the three p contacts joined by a link below the VPWR contact (first and second) and a link above the
    strip, under the VPWR rail, over the Y contact (second and third);
  - Y: the n contact between A1 and B1 runs right on a bar along met1 track 2 (over the n row) to the plain
    nb region's centre line, and from there a strap goes straight up to the p contact between B1 and B2
    (its licons in the lower part of the strip, under the upper p link);
  - inputs: one poly contact per column between the rows (at one height, li.3 above the n row's li1); its
    li1 pad rises to a bar on met1 track 4 that reaches an li1 x track.
Pins (li1 pin shapes, each holding an li1 x track / met1 y track crossing with an mcon and 0.02 um of li1 to
spare): A1, A2, B1, B2 on met1 track 4 (y 1.665), Y on met1 track 2 (y 0.925); at the chosen sizes A2 at
x 0.72, A1 1.20, B1 1.68, B2 2.64, Y 1.68. VGND, VPWR, VPB, VNB from the
template. The vertical plan (rows, contact height, links) is computed from the widths, with asserts where it
no longer holds; tests/test_gates_layout_corners.py builds the cell at the corners of the study's size ranges.
Drawing helpers: both strips are tech.stack.strip() on the four columns (gates drawn here column by column),
the contact columns' x tech.stack.sd_columns(), the (partial) contact columns tech.stack.contact_column() over
tech.stack.licon_slots(), the input bridges tech.stack.poly_bridge(), the site count tech.stack.fewest_sites()
over tech.stack.grid_steps(); this file holds only the floor plan (vertical_plan(), horizontal_plan(), _try())
and the pins.
"""
from __future__ import annotations

import tech  # noqa: F401
from tech import prims as P
from tech import rules as R
from tech import stack as S
from tech.spec import load as load_spec
from tech.template import geometry, li1_track_x, llsc_cell, met1_track_y, new_cell

NAME = "llsc__a22oi_1"
INPUTS = ("A2", "A1", "B1", "B2")          # gate columns, left to right

# drawing numbers (um), from the kit rules in tech.rules
HL = R.LI_W / 2                            # half li1 width (0.085)
HC = R.LICON_W / 2                         # half licon (0.085)
SP_LI = float(R.LI_S)                      # li.3
SP_PO = float(R.POLY_S)                    # poly.2
PAD_HX = HC + R.POLY_ENC_LICON             # poly pad half width across (0.135)
PAD_HY = HC + R.POLY_ENC_LICON_DIR         # poly pad half height along (0.165)
ACCESS = R.MCON_W / 2 + 0.02               # li1 half width around an access point (mcon + 0.02 to spare)
BAR_H = 0.115                              # pin bars 0.23 tall around their met1 track
END = float(R.DIFF_EXT_CONTACTED)          # 0.265: contacted diffusion end past the gate
GAP_C = P.GAP_CONTACTED                    # 0.28: gate to gate across a contact
EDGE_DIFF = float(R.DIFF_S) / 2            # 0.135: diffusion from the cell edge (half of diff/tap.3)
EDGE_PO = SP_PO / 2                        # poly from the cell edge
EDGE_LI = SP_LI / 2                        # li1 from the cell edge
POLY_EDGE_Y = SP_PO / 2                    # poly ends from the top / bottom cell edge (flipped rows)
SLOT_P = R.LICON_W + R.LICON_S             # licon pitch in a contact column (0.34)
K_PIN = 4                                  # met1 track of the input pin bars
K_Y = 2                                    # met1 track of the Y bar


def sizes() -> dict:
    """Lengths and widths from the spec (devices.gates, devices.gate_widths.llsc__a22oi_1)."""
    d = load_spec()["devices"]
    w = d["gate_widths"][NAME]
    return {"ln": float(d["gates"]["l_nfet"]), "lp": float(d["gates"]["l_pfet"]),
            "wn": float(w["nfet"]), "wp": float(w["pfet"])}


def vertical_plan(z: dict, H: float) -> dict:
    """The y numbers of the rows, the input contacts, the pin bars and the p links."""
    rail_li_top = geometry()["rail_li_w"] / 2                       # 0.085
    rail_li_bot_top = H - geometry()["rail_li_w"] / 2                 # 3.245
    v = {}
    # n row: as low as poly.8 below it allows, with the Y contact's li1 li.3 above the VGND rail li1
    first = P._licon_column(z["wn"])[0] - HC
    yn0 = max(POLY_EDGE_Y + R.POLY_EXT_GATE, rail_li_top + SP_LI - (first - R.LI_ENC_LICON_DIR))
    v["yn0"] = S.snap_up(yn0)
    v["yn1"] = S.snap(v["yn0"] + z["wn"])
    v["n_slots"] = S.licon_slots(v["yn0"], z["wn"])
    v["n_li_top"] = S.snap(v["n_slots"][-1] + R.LICON_W + R.LI_ENC_LICON_DIR)
    v["n_li_bot"] = S.snap(v["n_slots"][0] - R.LI_ENC_LICON_DIR)
    # Y bar on met1 track 2
    yk2 = met1_track_y(K_Y)
    v["ybar"] = (S.snap(yk2 - BAR_H), S.snap(yk2 + BAR_H))
    # input contacts: licon.14 above the n diffusion, their li1 pads li.3 above the n row's li1 and the Y bar
    yc = max(v["yn1"] + R.PC_DIFF_S + HC, v["n_li_top"] + SP_LI + PAD_HY, v["ybar"][1] + SP_LI + PAD_HY)
    v["yc"] = S.snap_up(yc)
    yk4 = met1_track_y(K_PIN)
    v["pbar"] = (S.snap(yk4 - BAR_H), S.snap(yk4 + BAR_H))
    assert v["yc"] + HC <= v["pbar"][1], "input contact above its pin bar"
    # p row: the highest position (5 nm steps) where every condition holds
    top_link = (S.snap(rail_li_bot_top - SP_LI - R.LI_W), S.snap(rail_li_bot_top - SP_LI))     # 2.905 .. 3.075
    y_li_min = v["pbar"][1] + SP_LI                                  # p-row li1 above the pin bars
    y_top_max = H - POLY_EDGE_Y - R.POLY_EXT_GATE                    # p gate ends 0.105 below the cell top
    yp0 = S.snap_down(y_top_max - z["wp"])
    found = None
    while yp0 >= v["yc"] + HC + R.PC_PDIFF_S - 1e-9:
        slots = S.licon_slots(yp0, z["wp"])
        y_slots = [s for s in slots if s + R.LICON_W + R.LI_ENC_LICON_DIR <= top_link[0] - SP_LI + 1e-9]
        vp_slots = [s for s in slots
                    if s - R.LI_ENC_LICON_DIR - SP_LI - R.LI_W >= y_li_min - 1e-9]
        ok = (y_slots and vp_slots and slots[0] - R.LI_ENC_LICON_DIR >= y_li_min - 1e-9
              and slots[-1] + R.LICON_W + R.LI_ENC_LICON_DIR <= top_link[1] + 1e-9)
        if ok:
            found = (yp0, slots, y_slots, vp_slots)
            break
        yp0 = S.snap(yp0 - 0.005)
    assert found, f"no p-row position holds the Y and VPWR contacts and the p links for pfet W {z['wp']}"
    yp0, slots, y_slots, vp_slots = found
    v["yp0"], v["yp1"] = yp0, S.snap(yp0 + z["wp"])
    v["p_slots"], v["y_slots"], v["vp_slots"] = slots, y_slots, vp_slots
    v["vp_li_bot"] = S.snap(min(vp_slots) - R.LI_ENC_LICON_DIR)
    v["low_link"] = (S.snap(v["vp_li_bot"] - SP_LI - R.LI_W), S.snap(v["vp_li_bot"] - SP_LI))
    v["top_link"] = top_link
    v["p_li_bot"] = S.snap(slots[0] - R.LI_ENC_LICON_DIR)
    v["p_li_top"] = S.snap(slots[-1] + R.LICON_W + R.LI_ENC_LICON_DIR)
    v["y_li_top"] = S.snap(max(y_slots) + R.LICON_W + R.LI_ENC_LICON_DIR)
    assert v["p_li_top"] <= top_link[1] + 1e-9
    # the pads keep poly.2 from the p gates (which are l_pfet wide) and the n gates are as wide as the band poly
    assert v["yc"] + PAD_HY + SP_PO <= v["yp0"] - R.POLY_EXT_GATE + 1e-9, "input pads too near the p gates"
    return v


def _tracks_near(x: float, W: float) -> list[float]:
    k = int((x - li1_track_x(0)) // (li1_track_x(1) - li1_track_x(0)))
    out = []
    for kk in (k - 1, k, k + 1, k + 2):
        t = li1_track_x(kk)
        if kk >= 0 and t + ACCESS <= W - EDGE_LI + 1e-9:
            out.append(t)
    return out


def horizontal_plan(z: dict, n_max: int = 12) -> dict:
    """Column centres, input contact x, pin tracks and site count: the fewest sites, then the narrowest B1..B2
    pitch, the narrowest A1..B1 pitch and the leftmost position (5 nm steps each) that satisfy the checks of
    _try. A2..A1 keeps the contacted pitch max(l_nfet, l_pfet) + 0.28, at least the 0.48 that two poly-contact
    pads side by side need."""
    lmax = max(z["ln"], z["lp"])
    base = S.snap_up(lmax + GAP_C)
    half_end = S.snap(lmax / 2 + END)                 # column centre to the diffusion end (either row)
    p01 = max(base, S.snap_up(2 * PAD_HX + SP_PO))      # A2 and A1 pads side by side keep poly.2
    def fits(_n, W):
        for p23 in S.grid_steps(base, base + 0.3):
            # B1's contact moves left off the Y strap (half-way between B1 and B2) by li.3; its pad then keeps
            # poly.2 from the A1 column and from A1's pad
            d2 = min(0.0, S.snap_down(p23 / 2 - HL - SP_LI - HL))
            p12_min = S.snap_up(max(base, 2 * PAD_HX + SP_PO - d2, lmax / 2 + SP_PO + PAD_HX - d2))
            for p12 in S.grid_steps(p12_min, p12_min + 0.1):
                span = p01 + p12 + p23
                for xs in S.grid_steps(EDGE_DIFF + half_end, W - EDGE_DIFF - half_end - span):
                    h = _try(z, W, xs, (p01, p12, p23))
                    if h:
                        return h
        return None

    try:
        n, h = S.fewest_sites(fits, 1, n_max)
    except ValueError:
        raise AssertionError(f"no floor plan in {n_max} sites for {z}") from None
    h["n_sites"] = n
    return h


def _try(z: dict, W: float, x0: float, pitches: tuple) -> dict | None:
    X = [x0]
    for p in pitches:
        X.append(S.snap(X[-1] + p))
    lb = z["ln"]                                  # band poly width (the n gate's)
    xy = S.snap((X[2] + X[3]) / 2)                    # Y strap (p contact between B1 and B2)
    y_li = (xy - HL, xy + HL)
    # contact x: on the column, except B1 / B2, pushed off the Y strap by li.3
    cx = list(X)
    cx[2] = min(X[2], S.snap_down(xy - HL - SP_LI - HL))
    cx[3] = max(X[3], S.snap_up(xy + HL + SP_LI + HL))
    poly = []
    for i in range(4):
        lo = min(X[i] - lb / 2, cx[i] - PAD_HX)
        hi = max(X[i] + lb / 2, cx[i] + PAD_HX)
        if lo < EDGE_PO - 1e-9 or hi > W - EDGE_PO + 1e-9:
            return None
        poly.append((lo, hi))
    lmax = max(z["ln"], z["lp"])
    for i in range(4):
        for j in range(4):
            if i != j and S.span_gap(poly[i], (X[j] - lmax / 2, X[j] + lmax / 2)) < SP_PO - 1e-9:
                return None
            if i < j and S.span_gap(poly[i], poly[j]) < SP_PO - 1e-9:
                return None
    # pin bars: each from its contact pad to a track, li.3 from each other and from the Y strap; chosen left
    # to right, each the narrowest that keeps li.3 from the one before (and the Y strap)
    pads = [(cx[i] - HL, cx[i] + HL) for i in range(4)]
    cands = [_tracks_near(cx[i], W) for i in range(4)]

    def search(i, prev):
        if i == 4:
            return []
        opts = []
        for t in cands[i]:
            bar = (min(pads[i][0], t - ACCESS), max(pads[i][1], t + ACCESS))
            if bar[0] < EDGE_LI - 1e-9 or bar[1] > W - EDGE_LI + 1e-9:
                continue
            if prev is not None and S.span_gap(prev, bar) < SP_LI - 1e-9:
                continue
            if S.span_gap(bar, y_li) < SP_LI - 1e-9:
                continue
            opts.append((bar[1] - bar[0], t, bar))
        for _, t, bar in sorted(opts):
            rest = search(i + 1, bar)
            if rest is not None:
                return [(t, bar)] + rest
        return None

    got = search(0, None)
    if got is None:
        return None
    return {"X": X, "cx": cx, "xy": xy, "tracks": tuple(t for t, _ in got), "bars": [b for _, b in got], "W": W}


@llsc_cell(NAME)
def cell():
    z = sizes()
    g0 = geometry()
    v = vertical_plan(z, g0["height"])
    h = horizontal_plan(z)
    c, g = new_cell(NAME, h["n_sites"])
    H, W = g["height"], g["width"]
    assert abs(W - h["W"]) < 1e-9
    X, cx, xy = h["X"], h["cx"], h["xy"]
    ln, lp = z["ln"], z["lp"]

    # ---- diffusion strips and gates
    # (the n gates run up to the p gates' bottom: the band poly between the rows is l_nfet wide)
    nr = S.strip(c, "nfet", X, v["yn0"], z["wn"], ln, {},
                 poly_ext_top=S.snap(v["yp0"] - R.POLY_EXT_GATE - v["yn1"]), poly=False)
    pr = S.strip(c, "pfet", X, v["yp0"], z["wp"], lp, {}, poly=False)
    for gn, gp in zip(nr.gates, pr.gates):                      # column by column, the n gate then the p gate
        P.rect(c, "poly", *gn)
        P.rect(c, "poly", *gp)
    # contact columns' centres: ends licon.11 from the gate, inner ones half-way between the gates
    nx, px = S.sd_columns(X, ln), S.sd_columns(X, lp)
    assert abs(nx[2] - px[2]) < 1e-9 and abs(px[3] - xy) < 1e-9

    # ---- n row: VGND at both ends, Y between A1 and B1; na, nb plain
    for i in (0, 4):
        S.contact_column(c, nx[i], v["n_slots"], 0.0, v["n_li_top"])
    # Y bar on met1 track 2: from the Y contact to the strap, widened to reach an li1 x track
    lo, hi = S.snap(nx[2] - HL), S.snap(xy + HL)
    t_y = None
    left_lim, right_lim = S.snap(nx[0] + HL + SP_LI), S.snap(nx[4] - HL - SP_LI)
    for k in range(0, 40):
        t = li1_track_x(k)
        if t - ACCESS >= left_lim - 1e-9 and t + ACCESS <= right_lim + 1e-9:
            cand = (min(lo, S.snap(t - ACCESS)), max(hi, S.snap(t + ACCESS)))
            if t_y is None or cand[1] - cand[0] < t_y[1][1] - t_y[1][0]:
                t_y = (t, cand)
    assert t_y is not None, "no li1 x track for the Y pin between the VGND contacts"
    ybar = t_y[1]
    S.contact_column(c, nx[2], v["n_slots"], v["n_li_bot"], max(v["n_li_top"], v["ybar"][1]))
    P.rect(c, "li1", ybar[0], v["ybar"][0], ybar[1], v["ybar"][1])
    P.pin(c, "Y", "li1", ybar[0], v["ybar"][0], ybar[1], v["ybar"][1], text_xy=(t_y[0], met1_track_y(K_Y)))

    # ---- p row
    ps = v["p_slots"]
    # VPWR between A2 and A1: upper licons, li1 up to the rail
    S.contact_column(c, px[1], v["vp_slots"], v["vp_li_bot"], H)
    # p: first and second contact joined by the low link, second and third by the top link
    low, top = v["low_link"], v["top_link"]
    S.contact_column(c, px[0], ps, min(low[0], v["p_li_bot"]), v["p_li_top"])
    S.contact_column(c, px[2], ps, min(low[0], v["p_li_bot"]), top[1])
    S.contact_column(c, px[4], ps, v["p_li_bot"], top[1])
    P.rect(c, "li1", S.snap(px[0] - HL), low[0], S.snap(px[2] + HL), low[1])
    P.rect(c, "li1", S.snap(px[2] - HL), top[0], S.snap(px[4] + HL), top[1])
    # Y contact between B1 and B2: lower licons; the strap runs down to the Y bar
    S.contact_column(c, px[3], v["y_slots"], v["ybar"][0], v["y_li_top"])

    # ---- inputs: poly contact per column, li1 pad up to the pin bar on met1 track 4
    yc = v["yc"]
    pb = v["pbar"]
    for i, name in enumerate(INPUTS):
        pc = P.poly_contact(c, cx[i], yc, pad="v", li="v")
        if abs(cx[i] - X[i]) > 1e-9:            # poly bridge from the column to the pad
            S.poly_bridge(c, pc["poly"], X[i] - ln / 2, X[i] + ln / 2, cx[i])
        P.rect(c, "li1", S.snap(cx[i] - HL), pc["li1"][1], S.snap(cx[i] + HL), pb[1])
        b0, b1 = h["bars"][i]
        P.rect(c, "li1", S.snap(b0), pb[0], S.snap(b1), pb[1])
        P.pin(c, name, "li1", S.snap(b0), pb[0], S.snap(b1), pb[1], text_xy=(h["tracks"][i], met1_track_y(K_PIN)))

    P.finish(c)
    return c


if __name__ == "__main__":
    cell().show()
