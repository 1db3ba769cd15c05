"""llsc__dlxz_1: weak low-leakage transparent-high D latch with a stacked 3-state output inverter.

Schematic: cells/llsc__dlxz_1/llsc__dlxz_1.cdl (24 devices, six stacks of two series transistors in each
row; written as source, not derived from this layout). Channel lengths and widths are read from
spec/library.yaml, devices.latch_weak (l_nfet, l_pfet, w_nfet, w_pfet; the CDL holds the same numbers);
the pfets are sky130_fd_pr__pfet_01v8_hvt by the template's hvtp, the nfets sky130_fd_pr__nfet_01v8.
Nothing of the kit's cells is copied: the plan below is this project's own.

FLOOR PLAN (origin at the lower-left corner of the cell box, 3.33 um high; vertical poly gates, channel
length along x). Numbers are those for l_nfet 0.225, l_pfet 0.30, w 0.42: 16 sites = 7.68 um wide.

Stacks (CDL names): 1 = GATE inverter -> gn, 2 = TE inverter -> ten, 3 = input 3-state inverter D -> m,
4 = forward inverter m -> q, 5 = feedback 3-state inverter q -> m, 6 = output 3-state inverter m -> Z.
Each stack is  supply | A gate | uncontacted node | B gate | output  on one diffusion strip. Two stacks
share a supply contact; stacks 3 and 5 also share their output contact (both drive m). So each row has
two strips, the p row directly above the n row on the same gate columns (Euler path per strip):

  strip A (x 0.135 .. 4.745):  [gn] 1B 1A [VDD/VSS] 3A 3B [m] 5B 5A [VDD/VSS] 4A 4B [q]
  strip B (x 5.015 .. 7.445):  [Z] 6B 6A [VDD/VSS] 2A 2B [ten]
  contact columns x: gn 0.26, supply 1.35, m 2.44, supply 3.53, q 4.62 | Z 5.14, supply 6.23, ten 7.32

  column  x      p gate (pfet_01v8_hvt)   n gate (nfet_01v8)
  a1      0.550  GATE (P1B)               GATE (N1B)
  a2      1.060  GATE (P1A)               GATE (N1A)
  a3      1.640  D    (P3A)               D    (N3A)
  a4      2.150  gn   (P3B)               GATE (N3B)
  a5      2.730  GATE (P5B)               gn   (N5B)
  a6      3.240  q    (P5A)               q    (N5A)
  a7      3.820  m    (P4A)               m    (N4A)
  a8      4.330  m    (P4B)               m    (N4B)
  b1      5.430  ten  (P6B)               TE   (N6B)
  b2      5.940  m    (P6A)               m    (N6A)
  b3      6.520  TE   (P2A)               TE   (N2A)
  b4      7.030  TE   (P2B)               TE   (N2B)

Column width lc = max(l_nfet, l_pfet, poly-contact pad 0.27). Column pitch: lc + poly.2 (0.21) across an
uncontacted node, lc + 0.28 (licon.11 + licon + licon.11) across a contact; strip ends 0.265 past the last
column; strips 0.27 apart (diff/tap.3) and at least 0.135 (half of it) from the cell edges. The width is the
fewest sites that hold both strips; the strips then start at the smallest x (5 nm steps, from 0.135) at
which every pin piece holds an mcon access point on an li1 x track.

Rows (y): bottom poly bars 0.105 .. 0.255 (poly.2 / 2 from the cell edge), n diffusion 0.595 .. 1.015 (the
n gates that pass over a bar end poly.2 above it), p diffusion 2.315 .. 2.735, top poly bars 3.075 .. 3.225.
Between the rows lies the band where every signal route runs, on li1:
  - output nodes gn, m, q, Z, ten: an li1 column ("strap") from the n contact up to the p contact;
  - supply contacts: li1 from the contact to the li1 rail strip (VGND below, VPWR above).
Poly carries gate nets across the straps:
  - top bars: GATE over a1, a2 and the a5 p gate; m over a7, a8, b2 (they pass above the ends of the
    other p gates);
  - bottom bars: GATE under a1, a2 and the a4 n gate; TE under the b1 n gate, b3, b4;
  - band jog (y 1.355 .. 1.505): gn from the a4 p gate, under the m strap, to the a5 n gate.
Band li1 on two levels, the pin track (met1 track 3, y 1.295) and the upper level (y 1.96):
  - y 1.295 (pieces 0.23 tall): GATE pin piece (poly contact on a2), D pin piece (contact on a3),
    q route (contact on a6 -> q strap, under a7/a8), Z pin stub (from the Z strap right over b1, b2),
    TE pin piece (contact on b3);
  - y 1.96: gn route (gn strap -> contact on the a4 p gate), m route (m strap -> contact on a7), ten route
    (contact on the b1 p gate -> ten strap);
  - the GATE and TE pieces also reach down over their own n gates to met1 track 2 (y 0.925);
  - above the pin pieces the m strap steps 0.05 right and the Z strap 0.05 left, so that the li1 pads of
    the contacts on a4 and b1 keep li.3 (0.17) from them.
met1: the template's rails only. met2: none.
Pins (li1 pin shapes; mcon access points at li1 x track / met1 track, with 0.02 of li1 to spare):
  GATE (0.72, 0.925) (0.72, 1.295) (1.20, 1.295); D (1.68, 1.295); Z (5.52, 1.295) (6.00, 1.295);
  TE (6.96, 0.925) (6.48, 1.295) (6.96, 1.295). VGND, VPWR, VPB, VNB from the template.
Other sizes: the geometry follows the spec's numbers; asserts stop the build where the vertical plan
(n diffusion top vs the pin-track poly contacts, p diffusion vs the upper contacts) no longer holds, e.g.
for widths above 0.42.
"""
import math

import tech  # noqa: F401
from tech import prims as P
from tech import rules as R
from tech.spec import load as load_spec
from tech.template import li1_track_x, llsc_cell, met1_track_y, new_cell

NAME = "llsc__dlxz_1"
PIN_TRACK_K = 3          # met1 track of the pin access points (y = 1.295)
ACCESS_MARGIN = 0.02     # li1 of a pin piece reaches this far past an mcon at its access point
PIN_HALF_H = 0.115       # pin pieces and the q route are 0.23 tall around the pin track
BELOW_SPARE = 0.06       # li1 of the GATE / TE blocks reaches this far below an mcon on met1 track 2
UP_SPARE = 0.035         # upper poly contacts sit this much further from the p diffusion than licon.9 asks


def _s(v: float) -> float:
    """Snap to the 5 nm grid."""
    return round(round(v / 0.005) * 0.005, 3)


def sizes() -> dict:
    """Channel lengths and widths of the weak latch from the spec (devices.latch_weak)."""
    d = load_spec()["devices"]["latch_weak"]
    return {"ln": float(d["l_nfet"]), "lp": float(d["l_pfet"]), "wn": float(d["w_nfet"]),
            "wp": float(d["w_pfet"])}


# Region sequence of the two strips, left to right: contacted region name (None = uncontacted node)
# between gate names. Names of contacted regions: output nets, or "sup".
STRIP_A = ["gn", "a1", None, "a2", "sup", "a3", None, "a4", "m", "a5", None, "a6", "sup", "a7", None, "a8",
           "q"]
STRIP_B = ["Z", "b1", None, "b2", "sup", "b3", None, "b4", "ten"]


def _columns(x0: float, lc: float) -> tuple[dict, dict, list]:
    """x of each gate column centre and of each contact column, and the strips' x extents."""
    end = P.END_CONTACTED
    gates, contacts, strips = {}, {}, []
    x = x0
    for k, strip in enumerate((STRIP_A, STRIP_B)):
        if k:
            x = _s(x + R.DIFF_S)
        xs = x
        for i, tok in enumerate(strip):
            if i % 2 == 0:          # a diffusion region
                first, last = i == 0, i == len(strip) - 1
                if first:
                    contacts[tok] = _s(x + end - R.LICON_GATE_S - R.LICON_W / 2)
                    x += end
                elif last:
                    contacts[tok] = _s(x + R.LICON_GATE_S + R.LICON_W / 2)
                    x += end
                elif tok is None:
                    x += R.POLY_S
                else:
                    key = tok if tok != "sup" else f"sup{len([c for c in contacts if c.startswith('sup')])}"
                    contacts[key] = _s(x + P.GAP_CONTACTED / 2)
                    x += P.GAP_CONTACTED
            else:                   # a gate column
                gates[tok] = _s(x + lc / 2)
                x += lc
        strips.append((xs, _s(x)))
    return gates, contacts, strips


@llsc_cell(NAME)
def cell():
    z = sizes()
    ln, lp, wn, wp = z["ln"], z["lp"], z["wn"], z["wp"]
    # column width: the longer gate, and at least a poly contact's pad (licon + 2 * licon.8) so that pads
    # on neighbouring columns keep poly.2
    lc = max(ln, lp, _s(R.LICON_W + 2 * R.POLY_ENC_LICON))
    # sideways step of the m and Z straps beside the li1 pads of the poly contacts on a4 and b1 (li.3)
    step = max(0.0, _s(R.LI_W + R.LI_S - (lc / 2 + P.GAP_CONTACTED / 2)))
    n_sites, x0, gx, cx, strips = _place(lc)
    c, g = new_cell(NAME, n_sites)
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

    assert W - strips[-1][1] >= R.DIFF_S / 2 - 1e-9 and x0 >= R.DIFF_S / 2 - 1e-9

    # ---- diffusion and diffusion contacts -----------------------------------------------------------
    for xs, xe in strips:
        P.rect(c, "diff", xs, yn0, xe, yn1)
        P.rect(c, "diff", xs, yp0, xe, yp1)
    for name, x in cx.items():
        P.diff_contacts(c, x, yn0, yn1, li=False)
        P.diff_contacts(c, x, yp0, yp1, li=False)
        if name.startswith("sup"):
            P.rect(c, "li1", x - hl, 0.0, x + hl, _s(ync + hc + li5))        # to the VGND li1 rail
            P.rect(c, "li1", x - hl, _s(ypc - hc - li5), x + hl, H)          # to the VPWR li1 rail
    # straps joining the n and p contacts of each output node
    # (the m and Z straps run stepped sideways from the top of the pin pieces up, and straight below li.3
    # under the li1 pads of the upper poly contacts on a4 / b1)
    y_lo, y_hi = _s(ync - hc - li5), _s(ypc + hc + li5)
    y_step0 = _s(y_pin + PIN_HALF_H)
    y_step1 = _s(y_up - hc - li5 - R.LI_S)
    for name in ("gn", "q", "ten"):
        P.rect(c, "li1", cx[name] - hl, y_lo, cx[name] + hl, y_hi)
    for name, d in (("m", +step), ("Z", -step)):
        x = cx[name]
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

    def npoly(x, y0, y1):
        _gate(x, ln, y0, y1)

    def ppoly(x, y0, y1):
        _gate(x, lp, y0, y1)

    def band(x, y0, y1):
        _gate(x, lc, y0, y1)

    full = {"a1": ("bar", "bar"), "a2": ("bar", "bar"), "a3": ("end", "end"), "a6": ("end", "end"),
            "a7": ("end", "bar"), "a8": ("end", "bar"), "b2": ("end", "bar"), "b3": ("bar", "end"),
            "b4": ("bar", "end")}
    for col, (nb, pt) in full.items():
        x = gx[col]
        npoly(x, ybar_b[0] if nb == "bar" else yn_end, yn_stub)
        band(x, yn_stub, yp_stub)
        ppoly(x, yp_stub, ybar_t[1] if pt == "bar" else yp_end)
    # split columns
    a4, a5, b1 = gx["a4"], gx["a5"], gx["b1"]
    npoly(a4, ybar_b[0], yn_stub)                        # a4 n: GATE, down to the bottom bar
    ppoly(a4, y_jog[0], yp_end)                          # a4 p: gn, down to the jog
    npoly(a5, yn_end, yn_stub)                           # a5 n: gn, up to the jog
    band(a5, yn_stub, y_jog[1])
    ppoly(a5, yp_stub, ybar_t[1])                        # a5 p: GATE, up to the top bar
    P.rect(c, "poly", edges(a4, lc)[0], y_jog[0], edges(a5, lc)[1], y_jog[1])   # gn jog under the m strap
    npoly(b1, ybar_b[0], yn_stub)                        # b1 n: TE, down to the bottom bar
    ppoly(b1, _s(y_up - hc - R.POLY_ENC_LICON_DIR), yp_end)   # b1 p: ten, down to its contact
    # poly bars
    P.rect(c, "poly", edges(gx["a1"], lp)[0], ybar_t[0], edges(a5, lp)[1], ybar_t[1])           # GATE
    P.rect(c, "poly", edges(gx["a7"], lp)[0], ybar_t[0], edges(gx["b2"], lp)[1], ybar_t[1])     # m
    P.rect(c, "poly", edges(gx["a1"], ln)[0], ybar_b[0], edges(a4, ln)[1], ybar_b[1])           # GATE
    P.rect(c, "poly", edges(b1, ln)[0], ybar_b[0], edges(gx["b4"], ln)[1], ybar_b[1])           # TE

    # ---- poly contacts and band li1 -------------------------------------------------------------------
    ph = PIN_HALF_H
    for col in ("a2", "a3", "a6", "b3"):                 # GATE, D, q, TE on the pin track
        P.poly_contact(c, gx[col], y_pin, pad="v", li=None)
    P.poly_contact(c, a4, y_up, pad="v", li="v")         # gn
    P.poly_contact(c, gx["a7"], y_up, pad="v", li="h")   # m
    P.poly_contact(c, b1, y_up, pad="v", li="v")         # ten
    up0, up1 = _s(y_up - hl), _s(y_up + hl)
    P.rect(c, "li1", cx["gn"] - hl, up0, a4 + hl, up1)                       # gn route
    P.rect(c, "li1", cx["m"], up0, _s(gx["a7"] + hc + li5), up1)             # m route
    P.rect(c, "li1", b1 - hl, up0, cx["ten"] + hl, up1)                      # ten route
    pin0, pin1 = _s(y_pin - ph), _s(y_pin + ph)
    P.rect(c, "li1", _s(gx["a6"] - hc - li5), pin0, cx["q"] + hl, pin1)       # q route
    spans = _pin_spans(gx, cx)
    for name, (xa, xb) in spans["track"].items():
        P.rect(c, "li1", xa, pin0, xb, pin1)
        P.pin(c, name, "li1", xa, pin0, xb, pin1, text_xy=(_access_x(xa, xb), y_pin))
    # GATE and TE reach down over their own n gates to met1 track 2 as well, between the li1 of the
    # neighbouring n contacts (li.3 from the gn strap / supply contact, and supply contact / ten strap)
    lo0 = _s(met1_track_y(PIN_TRACK_K - 1) - R.MCON_W / 2 - BELOW_SPARE)
    for name, (xa, xb) in spans["below"].items():
        P.rect(c, "li1", xa, lo0, xb, pin0)
        P.rect(c, "li1_pin", xa, lo0, xb, pin0)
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
    d_x0 = _s(gx["a3"] - hc - li5)                  # D: contact on a3 .. m strap
    te_x0 = _s(gx["b3"] - hc - li5)                 # TE: contact on b3 .. ten strap
    track = {"GATE": (_s(cx["gn"] + hl + sp), _s(d_x0 - sp)),
             "D": (d_x0, _s(cx["m"] - hl - sp)),
             "Z": (_s(cx["Z"] - hl), _s(te_x0 - sp)),
             "TE": (te_x0, _s(cx["ten"] - hl - sp))}
    below = {"GATE": (_s(cx["gn"] + hl + sp), _s(cx["sup0"] - hl - sp)),
             "TE": (_s(cx["sup2"] + hl + sp), _s(cx["ten"] - hl - sp))}
    return {"track": track, "below": below}


def _place(lc: float) -> tuple:
    """Cell width in sites and left end of the strips: the fewest sites that hold both strips with half of
    diff/tap.3 to each cell edge, then the smallest left end (5 nm steps) at which every pin piece holds an
    mcon access point on an li1 track. Returns (n_sites, x0, gate x, contact x, strips)."""
    site = load_spec()["template"]["site"]["width"]
    half = R.DIFF_S / 2
    length = _columns(0.0, lc)[2][-1][1]
    n = math.ceil(round((length + 2 * half) / site, 6))
    for n_sites in (n, n + 1):
        x0 = _s(half)
        while x0 + length + half <= n_sites * site + 1e-9:
            gx, cx, strips = _columns(x0, lc)
            spans = _pin_spans(gx, cx)
            if all(_access_x(*v) is not None for d in spans.values() for v in d.values()):
                return n_sites, x0, gx, cx, strips
            x0 = _s(x0 + 0.005)
    raise AssertionError("no placement of the strips gives every pin an mcon access point")


if __name__ == "__main__":
    cell().show()
