"""The inverter's floor plan (Y = !A), drawn by draw(name): F fingers, each a pull-down
sky130_fd_pr__nfet_01v8 from Y to VGND and a pull-up sky130_fd_pr__pfet_01v8_hvt (under the template's hvtp) from
VPWR to Y, all on input A. Today one cell uses it, llsc__inv_1 (one finger); its source gives only its name. The
sizes and the finger count are read from the specification (sizes(name)), so that a change there rebuilds the
cell without an edit here.

Sizes read (um): the lengths devices.gates.l_nfet / l_pfet (the logic gates' pair) and, per finger,
devices.gate_widths.<cell>.nfet / .pfet (chosen by the gates' sizing study, "The logic gates' channel lengths
and widths") and the count .fingers (1 when the key is absent). The cell's CDL states the same values literally
(tests/test_gates_cdl.py compares them).

FLOOR PLAN (origin at the lower-left corner of the cell box, 3.33 um high; vertical poly gates, L along x).
Both rows lie on the same gate centres, at the pitch max(L) + 0.28 (a contact between every two gates), and
have a full contact column in every source/drain region, the n row's and the p row's columns on the same x
(tech.stack.paired_rows()): the F fingers alternate supply and output columns and share them,

  p row (top at y 3.055):    [VPWR | A | Y | A | VPWR | ... ]   F gates, F + 1 columns
  n row (bottom at y 0.275): [VGND | A | Y | A | VGND | ... ]

so F = 1 is [S | A | Y], F = 2 [S | A | Y | A | S], F = 4 [S | A | Y | A | S | A | Y | A | S]. The rows are
centred on the cell; the cell is the fewest sites that hold them, the A contact's npc and both pins
(tech.stack.fewest_sites).
  - supplies: the even columns, n row down to the VGND rail li1, p row up to the VPWR rail li1
    (tech.stack.li_to_rail); between the rows they are not drawn.
  - Y: each odd column runs straight on li1 from the n row's contact to the p row's; a horizontal li1 jog
    centred on met1 track 4 (y 1.665) joins them and runs on to the li1 track nearest to them that keeps li.3
    from A's li1. The Y pin is the jog and the columns; its access point is that track on met1 track 4.
  - A: a poly contact between the rows at y 1.715 (licon.14 from the n row up to nfet W 1.165, licon.9 + psdm.5a
    from the p row up to pfet W 1.02), on the first column's x, or right of it as far as its npc needs to stay
    inside the cell, but never nearer than 0.34 to the first Y column (li.3 between their li1); a poly bar over
    the pad's height joins it to every gate (tech.stack.common_gate). Its li1 runs left to li1 track 0 (x 0.24),
    crossing met1 track 4: the A pin. Its li1 lies under the first VPWR column, li.3 below it up to pfet W
    1.005 (the first limit met as the pfet widens).
The drawing holds for nfet L 0.15 to 0.18, pfet L 0.15 to 0.30, nfet W 0.42 to 0.965 (diff/tap.9 to the nwell
above it) and pfet W 0.42 to 1.005 at one finger (tests/test_gates_layout_corners.py builds llsc__inv_1 at the
corners and one grid step inside and past the limits; asserts below name the rule that fails outside). More
fingers are drawn by the same plan, but no cell uses them yet and no test signs them off.
At the spec's sizes (nfet 0.42 / pfet 1.0, L 0.18 / 0.25, one finger; figures from tech.inverter.plan):
llsc__inv_1 is 3 sites (1.44 um), gate x 0.72, columns x 0.455 (supplies) and 0.985 (Y); the A contact sits on
the first column's x and the Y pin's access point is li1 track 2 (x 1.2) on met1 track 4; A's is li1 track 0
(x 0.24) on met1 track 4.
Nothing of the kit's cells is copied: the plan is this project's own.
"""
from __future__ import annotations

from tech import prims as P
from tech import rules as R
from tech import stack as S
from tech.layers import PIN_LAYERS
from tech.spec import load as load_spec
from tech.template import geometry, li1_track_x, met1_track_y, new_cell

EDGE = 0.135                      # diffusion to cell edge: half of diff/tap.3 (0.27)
EDGE_NPC = 0.135                  # npc to cell edge: half of npc.2 (0.27)
EDGE_POLY = 0.105                 # poly to cell edge: half of poly.2 (0.21)
EDGE_LI = 0.085                   # li1 to cell edge: half of li.3 (0.17)
Y_N = 0.275                       # n diffusion bottom: the contact li1 stays li.3 above the rail li1 for any W
Y_P_TOP = 3.055                   # p diffusion top: the contact li1 stays li.3 below the rail li1 for any W
Y_PC = 1.715                      # A poly contact
PIN_K = 4                         # met1 track of the A pin crossing and of the Y jog (y 1.665)
MAX_SITES = 12


def sizes(name: str, spec: dict | None = None) -> dict:
    """Lengths, per-finger widths (um) and finger count from the specification (devices.gates,
    devices.gate_widths.<name>; fingers 1 when the key is absent)."""
    d = (spec or load_spec())["devices"]
    try:
        w = d["gate_widths"][name]
        s = {"ln": float(d["gates"]["l_nfet"]), "lp": float(d["gates"]["l_pfet"]),
             "wn": float(w["nfet"]), "wp": float(w["pfet"]), "fingers": int(w.get("fingers", 1))}
    except (KeyError, TypeError, ValueError, AttributeError) as e:
        raise KeyError(f"spec devices.gate_widths.{name}.nfet/.pfet (and .fingers if given) or "
                       f"devices.gates.l_nfet/.l_pfet missing or not a number: {e}") from None
    assert s["fingers"] >= 1, f"spec devices.gate_widths.{name}.fingers {s['fingers']} < 1"
    return s


def plan(n: int, s: dict) -> dict:
    """x positions for an n-site cell; ok False when a rule or a pin track does not fit."""
    W = round(n * geometry()["site_w"], 3)
    f = s["fingers"]
    lg = max(s["ln"], s["lp"])
    pitch = round(lg + P.GAP_CONTACTED, 3)
    row = f * lg + (f - 1) * P.GAP_CONTACTED + 2 * P.END_CONTACTED
    x0 = S.snap((W - row) / 2)
    gate_x = [S.snap(x0 + P.END_CONTACTED + lg / 2 + i * pitch) for i in range(f)]
    sd = S.sd_columns(gate_x, lg)
    e_npc = R.NPC_ENC_PC + R.LICON_W / 2
    # A contact: on the first column's x, or right of it as far as its npc needs to stay inside the cell, but
    # never nearer the first Y column than li.3 between their li1
    xa = min(max(sd[0], S.snap_up(EDGE_NPC + e_npc)), S.snap(sd[1] - 2 * R.LI_W))
    hl = R.LI_W / 2
    a_box = (round(min(xa, li1_track_x(0)) - hl, 3), round(max(xa, li1_track_x(0)) + hl, 3))
    ys = sd[1::2]
    ty, best = None, None
    k = 0
    while li1_track_x(k) + hl <= W - EDGE_LI + 1e-9:
        t = li1_track_x(k)
        if t - hl >= EDGE_LI - 1e-9 and t - hl - a_box[1] >= R.LI_S - 1e-9:
            extra = max(ys[0] - t, t - ys[-1], 0.0)
            if best is None or extra < best - 1e-9:
                ty, best = t, extra
        k += 1
    # the row's two ends are those of paired_rows: licon.5a past the outer licons
    d0 = sd[0] - R.LICON_W / 2 - R.DIFF_ENC_LICON
    d1 = sd[-1] + R.LICON_W / 2 + R.DIFF_ENC_LICON
    ok = (d0 >= EDGE - 1e-9 and d1 <= W - EDGE + 1e-9
          and xa - e_npc >= EDGE_NPC - 1e-9
          and xa - R.LICON_W / 2 - R.POLY_ENC_LICON >= EDGE_POLY - 1e-9
          and a_box[0] >= EDGE_LI - 1e-9
          and ty is not None)
    return {"W": W, "gate_x": gate_x, "sd": sd, "xa": xa, "ty": ty, "ok": ok}


def n_sites(s: dict) -> int:
    """The fewest sites that hold both rows, the A contact's npc and the pin tracks for the sizes s."""
    try:
        return S.fewest_sites(lambda n, _w: plan(n, s)["ok"], 2, MAX_SITES)[0]
    except ValueError:
        raise ValueError(f"no width up to {MAX_SITES} sites fits the inverter sizes {s}") from None


def draw(name: str, s: dict | None = None):
    """The inverter `name` at the sizes s (default: sizes(name)); returns the gdsfactory Component."""
    s = s or sizes(name)
    n = n_sites(s)
    pl = plan(n, s)
    c, g = new_cell(name, n)
    H, W = g["height"], g["width"]
    hl = R.LI_W / 2
    ln, lp, wn, wp = s["ln"], s["lp"], s["wn"], s["wp"]

    # ---- transistors: both rows on the same gate centres and contact columns
    nr, pr, sd = S.paired_rows(c, pl["gate_x"], ln, lp, wn, wp, Y_N, Y_P_TOP)
    assert sd == pl["sd"], "paired_rows put the columns elsewhere than the plan"
    for m in (nr, pr):
        assert m.x0 >= EDGE - 1e-9 and m.x1 <= W - EDGE + 1e-9, "diffusion closer to the cell edge than diff/tap.3/2"
    n_top, p_bot = nr.diff[3], pr.diff[1]
    nw0 = g["nwell"][0]
    assert nw0 - n_top >= R.NDIFF_NWELL_S - 1e-9, f"nfet W {wn}: n diffusion too close to the nwell (diff/tap.9)"
    assert p_bot - nw0 >= R.NWELL_ENC_PDIFF - 1e-9, f"pfet W {wp}: p diffusion not enclosed by the nwell (diff/tap.8)"

    # ---- A: poly contact between the rows, a poly bar over every gate, li1 out to li1 track 0
    pc = P.poly_contact(c, pl["xa"], Y_PC, pad="v", li="v")
    pad = pc["poly"]
    S.common_gate(c, nr, pr, pad[1], pad[3], pad[0])
    assert Y_PC - R.LICON_W / 2 - n_top >= R.PC_DIFF_S - 1e-9, f"A contact too near the n row ({R.PC_DIFF_S.rule})"
    assert p_bot - (Y_PC + R.LICON_W / 2) >= R.PC_PDIFF_S - 1e-9, \
        f"A contact too near the p row ({R.PC_PDIFF_S.rule})"
    ya = met1_track_y(PIN_K)
    lib = pc["li1"]
    assert lib[1] <= ya - hl + 1e-9 and lib[3] >= ya + hl - 1e-9, "A li1 pad does not hold met1 track 4's mcon"
    ta = li1_track_x(0)
    a_box = (round(min(lib[0], ta - hl), 3), lib[1], round(max(lib[2], ta + hl), 3), lib[3])
    assert a_box[0] >= EDGE_LI - 1e-9, "A li1 too near the cell edge"
    P.rect(c, "li1", *a_box)
    P.pin(c, "A", "li1", *a_box, text_xy=(ta, ya))

    # ---- supplies: even columns to the rails
    vgnd, vpwr = [], []
    for i in range(0, len(sd), 2):
        vgnd.append(S.li_to_rail(c, nr.contacts[sd[i]], H, top=False))
        vpwr.append(S.li_to_rail(c, pr.contacts[sd[i]], H, top=True))

    # ---- Y: odd columns straight from row to row, a jog on met1 track 4 out to the pin track
    ys = sd[1::2]
    ty = pl["ty"]
    jog = (round(min(ys[0], ty) - hl, 3), round(ya - hl, 3), round(max(ys[-1], ty) + hl, 3), round(ya + hl, 3))
    assert jog[0] >= EDGE_LI - 1e-9 and jog[2] <= W - EDGE_LI + 1e-9, "Y jog too near the cell edge"
    P.rect(c, "li1", *jog)
    P.pin(c, "Y", "li1", *jog, text_xy=(ty, ya))
    ycols = []
    for x in ys:
        col = (round(x - hl, 3), nr.contacts[x][1], round(x + hl, 3), pr.contacts[x][3])
        P.rect(c, "li1", *col)
        P.rect(c, PIN_LAYERS["li1"][0], *col)                   # the columns are part of the Y pin shape
        ycols.append(col)

    # ---- li.3 between the nets' li1 (drawn boxes, the rails' li1 too), checked here so a size change fails
    # at build time
    hr = g["rail_li_w"] / 2
    nets = {
        "Y": [jog] + ycols + [nr.contacts[x] for x in ys] + [pr.contacts[x] for x in ys],
        "A": [a_box],
        "VPWR": vpwr + [(0.0, round(H - hr, 3), W, round(H + hr, 3))],
        "VGND": vgnd + [(0.0, -hr, W, hr)],
    }
    S.check_li_spacing(nets)

    P.finish(c)
    return c
