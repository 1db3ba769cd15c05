"""The floor plan shared by the two latch drives (llsc__dlxz_1, llsc__dlxz_4): a transparent-high D latch with a
stacked 3-state output inverter, drawn by draw(name, sizes, fingers). Each cell source gives only its name, its
sizes (read from spec/library.yaml) and the number of output fingers.

Schematic: cells/<cell>/<cell>.cdl (written as source, not derived from this layout): six stacks of two series
transistors in each row; the output stack (6) as `fingers` parallel copies. The pfets are
sky130_fd_pr__pfet_01v8_hvt by the template's hvtp, the nfets sky130_fd_pr__nfet_01v8. Nothing of the kit's
cells is copied: the plan below is this project's own.

FLOOR PLAN (origin at the lower-left corner of the cell box, 3.33 um high; vertical poly gates, channel
length along x). Numbers are those of the weak latch (one finger; l_nfet 0.18, l_pfet 0.30, w 0.42).

Stacks (CDL names): 1 = GATE inverter -> gn, 2 = TE inverter -> ten, 3 = input 3-state inverter D -> m,
4 = forward inverter m -> q, 5 = feedback 3-state inverter q -> m, 6 = output 3-state inverter m -> Z.
Each stack is  supply | A gate | uncontacted node | B gate | output  on one diffusion strip. Two stacks
share a supply contact; stacks 3 and 5 also share their output contact (both drive m). So each row has
two strips, the p row directly above the n row on the same gate columns (Euler path per strip):

  strip A (the core):  [gn] 1B 1A [VDD/VSS] 3A 3B [m] 5B 5A [VDD/VSS] 4A 4B [q]
  strip B (output):    fingers of stack 6, then stack 2, e.g.
      one finger:      [Z] 6B 6A [VDD/VSS] 2A 2B [ten]
      four fingers:    [VDD/VSS] 6A 6B [Z] 6B 6A [VDD/VSS] 6A 6B [Z] 6B 6A [VDD/VSS] 2A 2B [ten]
  The fingers alternate in direction so that neighbours share their Z and supply contacts; the finger next
  to stack 2 runs Z -> supply, so it shares its supply contact with stack 2. An even number of fingers
  therefore starts with a supply contact, and n fingers hold only ceil(n/2) Z contacts in each row, each
  between two B gates: the disabled driver's Z diffusion is as small as the plan allows.

  column  (weak latch x)  p gate (pfet_01v8_hvt)   n gate (nfet_01v8)
  a1      0.550           GATE (P1B)               GATE (N1B)
  a2      1.060           GATE (P1A)               GATE (N1A)
  a3      1.640           D    (P3A)               D    (N3A)
  a4      2.150           gn   (P3B)               GATE (N3B)
  a5      2.730           GATE (P5B)               gn   (N5B)
  a6      3.240           q    (P5A)               q    (N5A)
  a7      3.820           m    (P4A)               m    (N4A)
  a8      4.330           m    (P4B)               m    (N4B)
  oB<k>   5.430           ten  (P6B, finger k)     TE   (N6B, finger k)
  oA<k>   5.940           m    (P6A, finger k)     m    (N6A, finger k)
  tA      6.520           TE   (P2A)               TE   (N2A)
  tB      7.030           TE   (P2B)               TE   (N2B)

Column width: lc = max(l_nfet, l_pfet, poly-contact pad 0.27) for the core and stack 2; the output columns
are max(l_out_nfet, l_out_pfet) wide (no pad rides on them except on the last B column; a narrower column
keeps the Z diffusion short). Column pitch: width + poly.2 (0.21) across an uncontacted node, width + 0.28
(licon.11 + licon + licon.11) across a contact; between the last B column and its A column, room for the
B column's poly-contact pad (0.27) with poly.2 to the A gate. Strip ends 0.265 past the last column; strips
0.27 apart (diff/tap.3) and at least 0.135 (half of it) from the cell edges. The width is the fewest sites
that hold both strips; the strips then start at the smallest x (5 nm steps, from 0.135) at which every pin
piece holds an mcon access point on an li1 x track.

Rows (y): bottom poly bars 0.105 .. 0.255 (poly.2 / 2 from the cell edge), n diffusion 0.595 .. 1.015 (the
n gates that pass over a bar end poly.2 above it), p diffusion 2.315 .. 2.735, top poly bars 3.075 .. 3.225.
Between the rows lies the band where every signal route runs, on li1:
  - output nodes gn, m, q, Z, ten: an li1 column ("strap") from the n contact up to the p contact;
  - supply contacts: li1 from the contact to the li1 rail strip (VGND below, VPWR above).
Poly carries gate nets across the straps:
  - top bars: GATE over a1, a2 and the a5 p gate; m over a7, a8 (and, with one finger, over oA1: the bar
    passes above the ends of the other p gates); with several fingers a ten bar over the oB p gates;
  - bottom bars: GATE under a1, a2 and the a4 n gate; TE under the oB n gates, tA, tB;
  - band jog (y 1.355 .. 1.505): gn from the a4 p gate, under the m strap, to the a5 n gate; with several
    fingers also m from a8 to the last oA column (the oA columns run through the band and join it; the oB
    gates stop at their rows, so the jog passes between their ends, under the Z straps);
  - the last oB column's p gate runs down to a poly contact on the upper level (ten).
Band li1 on two levels, the pin track (met1 track 3, y 1.295) and the upper level (y 1.96):
  - y 1.295 (pieces 0.23 tall): GATE pin piece (poly contact on a2), D pin piece (contact on a3),
    q route (contact on a6 -> q strap, under a7/a8), Z pin piece (from the first Z strap right over the
    output columns; it joins the Z straps), TE pin piece (contact on tA);
  - y 1.96: gn route (gn strap -> contact on the a4 p gate), m route (m strap -> contact on a7), ten route
    (contact on the last oB p gate -> ten strap);
  - the GATE and TE pieces also reach down over their own n gates to met1 track 2 (y 0.925);
  - above the pin pieces the m strap steps right and the Z strap left of the last oB column steps left, so
    that the li1 pads of the contacts on a4 and on the last oB column keep li.3 (0.17) from them.
met1: the template's rails only. met2: none.
Pins (li1 pin shapes; mcon access points at li1 x track / met1 track, with 0.02 of li1 to spare):
  weak latch: GATE (0.72, 0.925) (0.72, 1.295) (1.20, 1.295); D (1.68, 1.295); Z (5.52, 1.295) (6.00, 1.295);
  TE (6.96, 0.925) (6.48, 1.295) (6.96, 1.295). VGND, VPWR, VPB, VNB from the template.
Other sizes: the geometry follows the spec's numbers; asserts stop the build where the vertical plan
(n diffusion top vs the pin-track poly contacts, p diffusion vs the upper contacts) no longer holds, e.g.
for widths above 0.42.
"""
import math

from tech import prims as P
from tech import rules as R
from tech.spec import load as load_spec
from tech.template import li1_track_x, met1_track_y, new_cell

PIN_TRACK_K = 3          # met1 track of the pin access points (y = 1.295)
ACCESS_MARGIN = 0.02     # li1 of a pin piece reaches this far past an mcon at its access point
PIN_HALF_H = 0.115       # pin pieces and the q route are 0.23 tall around the pin track
BELOW_SPARE = 0.06       # li1 of the GATE / TE blocks reaches this far below an mcon on met1 track 2
UP_SPARE = 0.035         # upper poly contacts sit this much further from the p diffusion than licon.9 asks
PAD_W = round(R.LICON_W + 2 * R.POLY_ENC_LICON, 3)    # poly pad of a poly contact across the column (0.27)


def _s(v: float) -> float:
    """Snap to the 5 nm grid."""
    return round(round(v / 0.005) * 0.005, 3)


# The core strip: contacted region name (None = uncontacted node) between gate names. Names of contacted
# regions: output nets, or "sup".
STRIP_A = ["gn", "a1", None, "a2", "sup", "a3", None, "a4", "m", "a5", None, "a6", "sup", "a7", None, "a8",
           "q"]


def strip_b(fingers: int) -> list:
    """The output strip for `fingers` output fingers followed by stack 2 (see the floor plan): finger k
    (1 = leftmost) has gate columns oB<k> (ten / TE) and oA<k> (m); the finger next to stack 2 runs
    Z oB oA sup, its left neighbour sup oA oB Z, and so on."""
    assert isinstance(fingers, int) and fingers >= 1
    seq = []
    for k in range(1, fingers + 1):
        z_first = (fingers - k) % 2 == 0
        regs = ["Z", f"oB{k}", None, f"oA{k}", "sup"] if z_first else ["sup", f"oA{k}", None, f"oB{k}", "Z"]
        seq += regs if k == 1 else regs[1:]
    return seq + ["tA", None, "tB", "ten"]


def _columns(x0: float, strips: list, width: dict, wide_gap: dict) -> tuple[dict, dict, list]:
    """x of each gate column centre and of each contact column, and the strips' x extents. width: gate column
    -> its width; wide_gap: gate column -> the uncontacted gap after it where that is wider than poly.2."""
    end = P.END_CONTACTED
    gates, contacts, ext = {}, {}, []
    count = {"sup": 0, "Z": 0}
    x = x0
    for k, strip in enumerate(strips):
        if k:
            x = _s(x + R.DIFF_S)
        xs = x
        prev = None
        for i, tok in enumerate(strip):
            if i % 2 == 0:          # a diffusion region
                first, last = i == 0, i == len(strip) - 1
                key = tok
                if tok in count:
                    key = f"{tok}{count[tok]}"
                    count[tok] += 1
                if first:
                    contacts[key] = _s(x + end - R.LICON_GATE_S - R.LICON_W / 2)
                    x += end
                elif last:
                    contacts[key] = _s(x + R.LICON_GATE_S + R.LICON_W / 2)
                    x += end
                elif tok is None:
                    x += wide_gap.get(prev, R.POLY_S)
                else:
                    contacts[key] = _s(x + P.GAP_CONTACTED / 2)
                    x += P.GAP_CONTACTED
            else:                   # a gate column
                gates[tok] = _s(x + width[tok] / 2)
                x += width[tok]
                prev = tok
        ext.append((xs, _s(x)))
    return gates, contacts, ext


def draw(name: str, z: dict, fingers: int):
    """The latch `name` with core sizes z['ln'], z['lp'], z['wn'], z['wp'] and an output stage of `fingers`
    fingers at lengths z['lon'] (nfets), z['lop'] (pfets), width z['wo']. Returns the Component."""
    ln, lp, wn, wp = z["ln"], z["lp"], z["wn"], z["wp"]
    lon, lop, wo = z["lon"], z["lop"], z["wo"]
    assert wo == wn == wp, "the plan draws every device of a row on one diffusion height (w_out = w)"
    sb = strip_b(fingers)
    n_out = [f"oB{k}" for k in range(1, fingers + 1)]
    a_out = [f"oA{k}" for k in range(1, fingers + 1)]
    b_last, a_last = n_out[-1], a_out[-1]
    # column width: the longer gate, and at least a poly contact's pad (licon + 2 * licon.8) so that pads
    # on neighbouring columns keep poly.2; the output columns carry no pad but on the last oB column
    lc = max(ln, lp, PAD_W)
    lo = max(lon, lop)
    width = {t: lc for t in STRIP_A[1::2] + ["tA", "tB"]}
    width.update({t: lo for t in n_out + a_out})
    # the last oB column's pad (PAD_W, centred) keeps poly.2 from the oA gate of its finger
    wide_gap = {b_last: _s(R.POLY_S + max(0.0, (PAD_W - lo) / 2))}
    lnx = {t: ln for t in STRIP_A[1::2] + ["tA", "tB"]}
    lnx.update({t: lon for t in n_out + a_out})
    lpx = {t: lp for t in STRIP_A[1::2] + ["tA", "tB"]}
    lpx.update({t: lop for t in n_out + a_out})
    # sideways step of the m strap beside the li1 pad of the poly contact on a4, and of the Z strap beside
    # the pad on the last oB column (li.3)
    step = max(0.0, _s(R.LI_W + R.LI_S - (lc / 2 + P.GAP_CONTACTED / 2)))
    step_z = max(0.0, _s(R.LI_W + R.LI_S - (lo / 2 + P.GAP_CONTACTED / 2)))
    n_sites, x0, gx, cx, strips = _place((STRIP_A, sb), width, wide_gap)
    z_names = sorted((k for k in cx if k.startswith("Z")), key=lambda k: cx[k])
    sup_names = sorted((k for k in cx if k.startswith("sup")), key=lambda k: cx[k])
    z_step = max(z_names, key=lambda k: cx[k] if cx[k] < gx[b_last] else -1)   # the Z left of the last oB
    c, g = new_cell(name, n_sites)
    H, W = g["height"], g["width"]
    ext = float(R.POLY_EXT_GATE)
    ps = float(R.POLY_S)
    hl = R.LI_W / 2
    hc = R.LICON_W / 2
    li5 = float(R.LI_ENC_LICON_DIR)

    # ---- vertical plan ------------------------------------------------------------------------------
    ybar_b = (_s(ps / 2), _s(ps / 2 + R.POLY_W))               # bottom poly bars (0.105 from the edge)
    ybar_t = (_s(H - ps / 2 - R.POLY_W), _s(H - ps / 2))       # top poly bars
    yn0 = _s(ybar_b[1] + ps + ext)                             # n diffusion bottom
    yn1 = _s(yn0 + wn)
    yp1 = _s(ybar_t[0] - ps - ext)                             # p diffusion top
    yp0 = _s(yp1 - wp)
    yn_end, yp_end = _s(yn0 - ext), _s(yp1 + ext)              # gate ends that pass a bar
    yn_stub, yp_stub = _s(yn1 + ext), _s(yp0 - ext)            # gate ends towards the band
    ync, ypc = _s((yn0 + yn1) / 2), _s((yp0 + yp1) / 2)        # diffusion contact centres
    y_pin = met1_track_y(PIN_TRACK_K)
    y_up = _s(yp0 - R.PC_PDIFF_S - hc - UP_SPARE)              # upper li1 level (internal routes)
    y_jog = (_s(yn_stub + ps), _s(yn_stub + ps + R.POLY_W))
    nw0 = g["nwell"][0]
    assert nw0 - yn1 >= R.NDIFF_NWELL_S - 1e-9, "n diffusion too close to the nwell (diff/tap.9)"
    assert yp0 - nw0 >= R.NWELL_ENC_PDIFF - 1e-9, "p diffusion not enclosed by the nwell (diff/tap.8)"
    assert y_pin - hc - yn1 >= R.PC_DIFF_S - 1e-9, "pin-track poly contact too close to n diffusion"
    assert yp0 - (y_up + hc) >= R.PC_PDIFF_S - 1e-9, "upper poly contact too close to p diffusion"
    assert y_jog[0] - yn_stub >= ps - 1e-9 and yp_stub - y_jog[1] >= ps - 1e-9
    pad_lo = _s(y_up - hc - R.POLY_ENC_LICON_DIR)               # bottom of the upper poly-contact pads
    assert pad_lo - y_jog[1] >= ps - 1e-9, "upper poly-contact pad too close to the band jog (poly.2)"

    assert W - strips[-1][1] >= R.DIFF_S / 2 - 1e-9 and x0 >= R.DIFF_S / 2 - 1e-9

    # ---- diffusion and diffusion contacts -----------------------------------------------------------
    for xs, xe in strips:
        P.rect(c, "diff", xs, yn0, xe, yn1)
        P.rect(c, "diff", xs, yp0, xe, yp1)
    for cname, x in cx.items():
        P.diff_contacts(c, x, yn0, yn1, li=False)
        P.diff_contacts(c, x, yp0, yp1, li=False)
        if cname.startswith("sup"):
            P.rect(c, "li1", x - hl, 0.0, x + hl, _s(ync + hc + li5))        # to the VGND li1 rail
            P.rect(c, "li1", x - hl, _s(ypc - hc - li5), x + hl, H)          # to the VPWR li1 rail
    # straps joining the n and p contacts of each output node
    # (the m strap and the Z strap left of the last oB column run stepped sideways from the top of the pin
    # pieces up, and straight below li.3 under the li1 pads of the upper poly contacts on a4 / the last oB)
    y_lo, y_hi = _s(ync - hc - li5), _s(ypc + hc + li5)
    y_step0 = _s(y_pin + PIN_HALF_H)
    y_step1 = _s(y_up - hc - li5 - R.LI_S)
    for sname in ["gn", "q", "ten"] + [k for k in z_names if k != z_step]:
        P.rect(c, "li1", cx[sname] - hl, y_lo, cx[sname] + hl, y_hi)
    for sname, d in (("m", +step), (z_step, -step_z)):
        x = cx[sname]
        P.rect(c, "li1", x - hl, y_lo, x + hl, y_step1)
        P.rect(c, "li1", _s(x - hl + d), y_step0, _s(x + hl + d), y_hi)
        P.rect(c, "li1", x - hl, _s(ypc - hc - li5), x + hl, y_hi)

    # ---- gates ------------------------------------------------------------------------------------
    def edges(x, l):
        # left edge on the grid, right edge exactly l further: a length that is an odd number of 5 nm
        # steps sits 2.5 nm off the column centre rather than coming out 5 nm short
        xa = _s(x - l / 2)
        return xa, _s(xa + l)

    def _gate(x, l, y0, y1):
        xa, xb = edges(x, l)
        P.rect(c, "poly", xa, y0, xb, y1)

    # full-height columns: n gate from the bottom bar or its end, through the band, p gate to the top bar or
    # its end
    full = {"a1": ("bar", "bar"), "a2": ("bar", "bar"), "a3": ("end", "end"), "a6": ("end", "end"),
            "a7": ("end", "bar"), "a8": ("end", "bar"), "tA": ("bar", "end"), "tB": ("bar", "end")}
    for col in a_out:
        full[col] = ("end", "bar" if fingers == 1 else "end")
    for col, (nb, pt) in full.items():
        x = gx[col]
        _gate(x, lnx[col], ybar_b[0] if nb == "bar" else yn_end, yn_stub)
        _gate(x, width[col], yn_stub, yp_stub)
        _gate(x, lpx[col], yp_stub, ybar_t[1] if pt == "bar" else yp_end)
    # split columns
    a4, a5 = gx["a4"], gx["a5"]
    _gate(a4, ln, ybar_b[0], yn_stub)                    # a4 n: GATE, down to the bottom bar
    _gate(a4, lp, y_jog[0], yp_end)                      # a4 p: gn, down to the jog
    _gate(a5, ln, yn_end, yn_stub)                       # a5 n: gn, up to the jog
    _gate(a5, lc, yn_stub, y_jog[1])
    _gate(a5, lp, yp_stub, ybar_t[1])                    # a5 p: GATE, up to the top bar
    P.rect(c, "poly", edges(a4, lc)[0], y_jog[0], edges(a5, lc)[1], y_jog[1])   # gn jog under the m strap
    p_top = yp_end if fingers == 1 else ybar_t[1]        # the oB p gates: ten, on the top bar (several)
    for col in n_out:
        _gate(gx[col], lon, ybar_b[0], yn_stub)          # oB n: TE, down to the bottom bar
        _gate(gx[col], lop, pad_lo if col == b_last else yp_stub, p_top)   # oB p: ten (last: to its contact)
    # poly bars
    P.rect(c, "poly", edges(gx["a1"], lp)[0], ybar_t[0], edges(a5, lp)[1], ybar_t[1])           # GATE
    m_end = a_last if fingers == 1 else "a8"
    P.rect(c, "poly", edges(gx["a7"], lp)[0], ybar_t[0], edges(gx[m_end], lpx[m_end])[1], ybar_t[1])   # m
    if fingers > 1:
        P.rect(c, "poly", edges(gx[n_out[0]], lop)[0], ybar_t[0], edges(gx[b_last], lop)[1], ybar_t[1])  # ten
        P.rect(c, "poly", edges(gx["a8"], lc)[0], y_jog[0], edges(gx[a_last], lo)[1], y_jog[1])  # m jog
    P.rect(c, "poly", edges(gx["a1"], ln)[0], ybar_b[0], edges(a4, ln)[1], ybar_b[1])           # GATE
    P.rect(c, "poly", edges(gx[n_out[0]], lon)[0], ybar_b[0], edges(gx["tB"], ln)[1], ybar_b[1])  # TE

    # ---- poly contacts and band li1 -------------------------------------------------------------------
    ph = PIN_HALF_H
    for col in ("a2", "a3", "a6", "tA"):                 # GATE, D, q, TE on the pin track
        P.poly_contact(c, gx[col], y_pin, pad="v", li=None)
    P.poly_contact(c, a4, y_up, pad="v", li="v")         # gn
    P.poly_contact(c, gx["a7"], y_up, pad="v", li="h")   # m
    P.poly_contact(c, gx[b_last], y_up, pad="v", li="v")  # ten
    up0, up1 = _s(y_up - hl), _s(y_up + hl)
    P.rect(c, "li1", cx["gn"] - hl, up0, a4 + hl, up1)                       # gn route
    P.rect(c, "li1", cx["m"], up0, _s(gx["a7"] + hc + li5), up1)             # m route
    P.rect(c, "li1", gx[b_last] - hl, up0, cx["ten"] + hl, up1)              # ten route
    pin0, pin1 = _s(y_pin - ph), _s(y_pin + ph)
    P.rect(c, "li1", _s(gx["a6"] - hc - li5), pin0, cx["q"] + hl, pin1)       # q route
    spans = _pin_spans(gx, cx)
    for pname, (xa, xb) in spans["track"].items():
        P.rect(c, "li1", xa, pin0, xb, pin1)
        P.pin(c, pname, "li1", xa, pin0, xb, pin1, text_xy=(_access_x(xa, xb), y_pin))
    # GATE and TE reach down over their own n gates to met1 track 2 as well, between the li1 of the
    # neighbouring n contacts (li.3 from the gn strap / supply contact, and supply contact / ten strap)
    lo0 = _s(met1_track_y(PIN_TRACK_K - 1) - R.MCON_W / 2 - BELOW_SPARE)
    for pname, (xa, xb) in spans["below"].items():
        P.rect(c, "li1", xa, lo0, xb, pin0)
        P.rect(c, "li1_pin", xa, lo0, xb, pin0)
    assert sup_names[0] == "sup0"
    P.finish(c)
    return c


def _access_x(xa: float, xb: float) -> float | None:
    """First li1 x track on which an mcon (0.17) fits inside xa..xb with ACCESS_MARGIN to spare on both
    sides, or None."""
    k = 0
    while True:
        x = li1_track_x(k)
        if x - R.MCON_W / 2 - ACCESS_MARGIN >= xa - 1e-9 and x + R.MCON_W / 2 + ACCESS_MARGIN <= xb + 1e-9:
            return x
        if x > xb:
            return None
        k += 1


def _pin_spans(gx: dict, cx: dict) -> dict:
    """x extents of the li1 pin pieces: 'track' on the pin track (GATE, D, Z, TE), 'below' the blocks that
    reach down to the next met1 track (GATE, TE). Each piece keeps li.3 from the li1 around it."""
    hl, hc, li5, sp = R.LI_W / 2, R.LICON_W / 2, float(R.LI_ENC_LICON_DIR), float(R.LI_S)
    z_first = min((x for k, x in cx.items() if k.startswith("Z")))
    sup_t = max((x for k, x in cx.items() if k.startswith("sup") and x < gx["tA"]))   # shared with stack 2
    d_x0 = _s(gx["a3"] - hc - li5)                  # D: contact on a3 .. m strap
    te_x0 = _s(gx["tA"] - hc - li5)                 # TE: contact on tA .. ten strap
    track = {"GATE": (_s(cx["gn"] + hl + sp), _s(d_x0 - sp)),
             "D": (d_x0, _s(cx["m"] - hl - sp)),
             "Z": (_s(z_first - hl), _s(te_x0 - sp)),
             "TE": (te_x0, _s(cx["ten"] - hl - sp))}
    below = {"GATE": (_s(cx["gn"] + hl + sp), _s(cx["sup0"] - hl - sp)),
             "TE": (_s(sup_t + hl + sp), _s(cx["ten"] - hl - sp))}
    return {"track": track, "below": below}


def _place(strips: tuple, width: dict, wide_gap: dict) -> tuple:
    """Cell width in sites and left end of the strips: the fewest sites that hold both strips with half of
    diff/tap.3 to each cell edge, then the smallest left end (5 nm steps) at which every pin piece holds an
    mcon access point on an li1 track. Returns (n_sites, x0, gate x, contact x, strips)."""
    site = load_spec()["template"]["site"]["width"]
    half = R.DIFF_S / 2
    length = _columns(0.0, strips, width, wide_gap)[2][-1][1]
    n = math.ceil(round((length + 2 * half) / site, 6))
    for n_sites in (n, n + 1):
        x0 = _s(half)
        while x0 + length + half <= n_sites * site + 1e-9:
            gx, cx, ext = _columns(x0, strips, width, wide_gap)
            spans = _pin_spans(gx, cx)
            if all(_access_x(*v) is not None for d in spans.values() for v in d.values()):
                return n_sites, x0, gx, cx, ext
            x0 = _s(x0 + 0.005)
    raise AssertionError("no placement of the strips gives every pin an mcon access point")
