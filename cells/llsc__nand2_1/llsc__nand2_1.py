"""llsc__nand2_1: two-input NAND Y = !(A & B), drive 1; three sites (1.44 um) wide up to a pull-up length of
0.18 um, four sites (1.92 um) above it (n_sites() computes the width from the sizes): four sites, 1.92 x 3.33 um,
at the chosen sizes (pull-up L 0.25 um).

Circuit (the same as llsc__nand2_1.cdl): two series pull-downs from Y to VGND, MNA (gate A, drain Y) and MNB
(gate B, source VGND), joined by the internal node N1; two parallel pull-ups MPA (gate A) and MPB (gate B)
from VPWR to Y. Pull-ups sky130_fd_pr__pfet_01v8_hvt (under the template's hvtp), pull-downs
sky130_fd_pr__nfet_01v8.

Sizes, and why: every size is read from the specification, so that a change there rebuilds the cell without
an edit here (the CDL states them literally; tests/test_gates_cdl.py fails when the two differ):
  - channel lengths: devices.gates.l_nfet and devices.gates.l_pfet, the lengths the logic gates share;
  - widths: devices.gate_widths.llsc__nand2_1.nfet (both pull-downs the same) and .pfet (both pull-ups the
    same).
The chosen sizes: nfets W 0.42 um at L 0.18 um, hvt pfets W 1.0 um at L 0.25 um (the same for all three logic
gates). They are chosen at cell level by the gates' sizing study ("The logic gates' channel lengths and widths",
sections "The rule" and "Choice of the nfet L"), on leakage at the hot corner, the library's purpose: lengths
stretched past the 0.15 um minimum, as for the latch, cut the off-state leakage at the cost of drive. For each
nfet L the pfet L is the one of least sum over the gates of mean ffhot leakage times worst tt delay, at fixed
widths (0.25 um at nfet L 0.18 um); each gate's widths are then the least-leaking ones whose worst tt rise and
fall delays are each at most 1.5 times the nearest kit cell's (spec devices.gate_sizing.delay_ratio); and the
nfet L is the one of least summed mean ffhot leakage over the three gates. For this cell the study gives
13.1 pW mean ffhot leakage against 979 pW for sky130_fd_sc_hd__nand2_1, at 1.36 / 1.44 times its worst tt rise /
fall (within the 1.5); the pfet W 1.0 um is the widest this template draws in one finger (spec
devices.gate_sizing.w_max_pfet). No width is below spec devices.w_min_long (0.42 um; below it Magic extracts
special_* devices under areaid.sc). A drives the pull-down next to Y, B the one next to VGND.
The drawing holds for nfet L 0.15 to 0.18, pfet L 0.15 to 0.35, nfet W 0.42 to 0.84 and pfet W 0.42 to 1.00
(asserts below name the rule that fails outside it).

Floor plan (origin at the lower-left corner of the cell box; vertical poly gates, L along x). Both rows
are centred on the cell's centre line x = W/2 and their gates share centre lines (the n row's middle gap
is widened to the p row's gate pitch, so each gate is one straight poly column from the n row to the p row):
  p row (top at y 3.055):    [VPWR | A | Y | B | VPWR]   one diffusion strip, three contact columns
  n row (bottom at y 0.275): [Y    | A | N1 | B | VGND]  one diffusion strip, N1 not contacted
Between the rows (li1 only; met1 holds the template's rails and nothing else):
  - Y: the p row's middle contact column (on x = W/2) runs down to a horizontal li1 jog centred on met1
    track 3 (y 1.295), which runs left to the n row's left contact column. The Y pin is the column and the
    jog; its track crossing is li1 track 1 (x 0.72) on met1 track 3.
  - A: poly contact left of the A gate, 0.17 (li.3) left of the Y column, on y 1.715 (li1 0.17 above the Y
    jog), a poly bridge to the A gate; its li1 runs left to li1 track 0 (x 0.24), crossing met1 track 4
    (y 1.665): the A pin.
  - B: poly contact right of the B gate (mirror of A about the Y column) with a poly bridge; its li1 runs
    right to the first li1 track at or right of the contact, crossing met1 track 4: the B pin.
  - sources: the n row's right column down to the VGND rail li1, the p row's outer columns up to the VPWR
    rail li1.
At the chosen sizes (built by python -m tech.build llsc__nand2_1, 2026-12-18 04:43 UTC, figures read from its
GDS): p diffusion x 0.305 to 1.615 (y 2.055 to 3.055), n diffusion x 0.34 to 1.58 (y 0.275 to 0.695); the A and
B gate columns at x 0.695 and 1.225 (pitch 0.53, l_pfet + 0.28); the Y column at x 0.96; the A and B poly
contacts at x 0.62 and 1.30 (y 1.715); pin access points Y (0.72, 1.295), A (0.24, 1.665), B (1.68, 1.665).
Drawing helpers: the p row is tech.prims.mos(); the n row is tech.stack.strip() on the p row's gate centres
(mos() fixes the gap, and the gates must line up with the p row's), its contact columns from
tech.stack.sd_columns(); the supplies tech.stack.li_to_rail(), the input bridges tech.stack.poly_bridge(), the
width tech.stack.fewest_sites() and the li.3 check tech.stack.check_li_spacing(). This file holds only the
floor plan, the columns and the pins.
"""
import tech  # noqa: F401
from tech import prims as P
from tech import rules as R
from tech import stack as S
from tech.layers import PIN_LAYERS
from tech.spec import load as load_spec
from tech.template import geometry, li1_track_x, llsc_cell, met1_track_y, new_cell

NAME = "llsc__nand2_1"

EDGE = 0.135                      # diffusion to cell edge: half of diff/tap.3 (0.27)
EDGE_NPC = 0.135                  # npc to cell edge: half of npc.2 (0.27)
EDGE_POLY = 0.105                 # poly to cell edge: half of poly.2 (0.21)
EDGE_LI = 0.085                   # li1 to cell edge: half of li.3 (0.17)
Y_N = 0.275                       # n diffusion bottom: the Y contact li1 stays li.3 above the rail li1 for any W
Y_P_TOP = 3.055                   # p diffusion top: the Y contact li1 stays li.3 below the rail li1 for any W
Y_JOG_K = 3                       # met1 track of the Y jog
Y_PC = 1.715                      # A and B poly contacts: their li1 pads (0.33 high) stay li.3 above the jog
PIN_K = 4                         # met1 track of the A and B pin crossings (y 1.665)


def sizes() -> dict:
    """Lengths and widths (um) from the specification (devices.gates, devices.gate_widths.<cell>)."""
    d = load_spec()["devices"]
    try:
        w = d["gate_widths"][NAME]
        return {"ln": float(d["gates"]["l_nfet"]), "lp": float(d["gates"]["l_pfet"]),
                "wn": float(w["nfet"]), "wp": float(w["pfet"])}
    except (KeyError, TypeError) as e:
        raise KeyError(f"spec devices.gate_widths.{NAME}.nfet/.pfet or devices.gates.l_nfet/.l_pfet "
                       f"missing: {e}") from None


def _plan(n: int, s: dict) -> dict:
    """x positions for an n-site cell; ok False when a rule or a pin track does not fit."""
    site = geometry()["site_w"]
    W = round(n * site, 3)
    ym = S.snap(W / 2)                                         # Y column (p row's middle contact)
    pitch = s["lp"] + P.GAP_CONTACTED                      # gate pitch of the p row
    ga, gb = S.snap(ym - pitch / 2), S.snap(ym + pitch / 2)
    p_len = 2 * P.END_CONTACTED + 2 * s["lp"] + P.GAP_CONTACTED
    n_len = 2 * P.END_CONTACTED + pitch + s["ln"]
    xa, xb = S.snap(ym - 2 * R.LI_W), S.snap(ym + 2 * R.LI_W)       # poly contacts: pad li1 li.3 from the Y column
    tb = None
    k = 0
    while li1_track_x(k) + EDGE_LI + R.LI_W / 2 <= W + 1e-9:
        if li1_track_x(k) >= xb - 1e-9:
            tb = li1_track_x(k)
            break
        k += 1
    e_npc = R.NPC_ENC_PC + R.LICON_W / 2
    ok = (max(p_len, n_len) + 2 * EDGE <= W + 1e-9
          and xa - e_npc >= EDGE_NPC - 1e-9 and xb + e_npc <= W - EDGE_NPC + 1e-9
          and xa - R.LICON_W / 2 - R.POLY_ENC_LICON >= EDGE_POLY - 1e-9
          and tb is not None
          and li1_track_x(1) - R.LI_W / 2 >= ga - s["ln"] / 2 - R.LICON_GATE_S - R.LICON_W - 1e-9)
    return {"W": W, "ym": ym, "ga": ga, "gb": gb, "xa": xa, "xb": xb, "tb": tb, "ok": ok}


def n_sites(s: dict | None = None) -> int:
    """The fewest sites that hold both rows, the poly contacts' npc and the pin tracks for the sizes s."""
    s = s or sizes()
    try:
        return S.fewest_sites(lambda n, _w: _plan(n, s)["ok"], 3, 8)[0]
    except ValueError:
        raise ValueError(f"{NAME}: no width up to 8 sites fits the sizes {s}") from None


@llsc_cell(NAME)
def cell():
    s = sizes()
    n = n_sites(s)
    pl = _plan(n, s)
    c, g = new_cell(NAME, n)
    H, W = g["height"], g["width"]
    hl = R.LI_W / 2
    ln, lp, wn, wp = s["ln"], s["lp"], s["wn"], s["wp"]
    assert ln <= lp + P.GAP_CONTACTED - P.GAP_PLAIN + 1e-9, "n gates would sit closer than the p row's pitch"

    # ---- transistors: p row centred on W/2 (VPWR | A | Y | B | VPWR), n row on the same gate centres
    p_len = round(2 * P.END_CONTACTED + 2 * lp + P.GAP_CONTACTED, 3)
    y_p = round(Y_P_TOP - wp, 3)
    pr = P.mos(c, "pfet", S.snap((W - p_len) / 2), y_p, wp, lp, sd="ccc")
    assert abs(pr.sd_x[1] - pl["ym"]) < 1e-6, "p row's middle column is not on the cell centre"
    sx = S.sd_columns(pr.gate_x, ln)                           # n row: contacts at both ends, N1 plain
    nr = S.strip(c, "nfet", pr.gate_x, Y_N, wn, ln, {sx[0]: "full", sx[-1]: "full"})
    ny, ngnd = nr.contacts[sx[0]], nr.contacts[sx[-1]]
    for m in (pr, nr):
        assert m.x0 >= EDGE - 1e-9 and m.x1 <= W - EDGE + 1e-9, "diffusion closer to the cell edge than diff/tap.3/2"
    n_top, p_bot = round(Y_N + wn, 3), y_p

    # gates: one poly column per input from the n gate to the p gate, min(L) wide on the common centre (the
    # part above the poly contact is widened to the p gate's L below)
    lc = min(ln, lp)
    cols = []
    for gn, gp, gxx in zip(nr.gates, pr.gates, pr.gate_x):
        x0 = S.snap(gxx - lc / 2)
        cols.append(P.rect(c, "poly", x0, gn[3], round(x0 + lc, 3), gp[1]))

    # ---- supplies: VGND from the n row's right column, VPWR from the p row's outer columns
    S.li_to_rail(c, ngnd, H, top=False)
    S.li_to_rail(c, pr.sd_li[0], H, top=True)
    S.li_to_rail(c, pr.sd_li[2], H, top=True)

    # ---- Y: p middle column down to the jog on met1 track 3, jog left to the n row's left column
    ym = pl["ym"]
    yj = met1_track_y(Y_JOG_K)
    jog = (round(sx[0] - hl, 3), round(yj - hl, 3), round(ym + hl, 3), round(yj + hl, 3))
    ycol = (round(ym - hl, 3), jog[1], round(ym + hl, 3), pr.sd_li[1][3])
    ndrop = (ny[0], ny[1], ny[2], jog[3])
    assert ny[3] <= jog[3], "n row's Y column reaches above the jog"
    for b in (jog, ycol, ndrop):
        P.rect(c, "li1", *b)
    assert li1_track_x(1) - hl >= jog[0] - 1e-9 and li1_track_x(1) + hl <= jog[2] + 1e-9, \
        "Y jog does not hold li1 track 1"
    P.pin(c, "Y", "li1", *jog, text_xy=(li1_track_x(1), yj))
    P.rect(c, PIN_LAYERS["li1"][0], *ycol)                         # the column is part of the Y pin shape

    # ---- A and B: poly contacts beside their gates, li1 out to a pin track
    ya = met1_track_y(PIN_K)
    assert Y_PC - 0.165 <= ya - hl + 1e-9 and Y_PC + 0.165 >= ya + hl - 1e-9
    boxes = {}
    for name, xc, col, track in (("A", pl["xa"], cols[0], li1_track_x(0)), ("B", pl["xb"], cols[1], pl["tb"])):
        pc = P.poly_contact(c, xc, Y_PC, pad="v", li="v")
        pad = pc["poly"]
        # from the pad's bottom up, the column is the p gate's width (a narrower column under a wider p gate
        # would leave a notch below poly.2 between the pad and the p gate); a poly bridge from the pad over it
        gp = pr.gates[0 if name == "A" else 1]
        P.rect(c, "poly", gp[0], pad[1], gp[2], gp[1])
        S.poly_bridge(c, pad, pad[0], pad[2], col[0], col[2], gp[0], gp[2])
        lib = pc["li1"]
        box = (round(min(lib[0], track - hl), 3), lib[1], round(max(lib[2], track + hl), 3), lib[3])
        assert box[0] >= EDGE_LI - 1e-9 and box[2] <= W - EDGE_LI + 1e-9, f"{name} li1 too near the cell edge"
        P.rect(c, "li1", *box)
        P.pin(c, name, "li1", *box, text_xy=(track, ya))
        boxes[name] = box
        # licon.14 / licon.9+psdm.5a: poly contact to n and p diffusion
        assert Y_PC - R.LICON_W / 2 - n_top >= R.PC_DIFF_S - 1e-9, \
            f"{name} contact too near the n row ({R.PC_DIFF_S.rule})"
        assert p_bot - (Y_PC + R.LICON_W / 2) >= R.PC_PDIFF_S - 1e-9, \
            f"{name} contact too near the p row ({R.PC_PDIFF_S.rule})"
        assert pad[1] - n_top >= R.POLY_DIFF_S - 1e-9 and p_bot - pad[3] >= R.POLY_DIFF_S - 1e-9, \
            f"{name} poly pad too near a diffusion ({R.POLY_DIFF_S.rule})"

    # ---- li.3 between the nets' li1 (drawn boxes), checked here so a size change fails at build time
    nets = {
        "Y": [jog, ycol, ndrop, pr.sd_li[1]],
        "A": [boxes["A"]], "B": [boxes["B"]],
        "VPWR": [pr.sd_li[0], pr.sd_li[2]], "VGND": [ngnd],
    }
    S.check_li_spacing(nets)

    P.finish(c)
    return c


if __name__ == "__main__":
    cell().show()
