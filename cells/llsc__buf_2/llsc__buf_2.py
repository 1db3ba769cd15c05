"""llsc__buf_2: non-inverting buffer X = A, drive 2, five sites (2.40 um) wide.

Circuit (the same as llsc__buf_2.cdl): an input inverter A -> B (nfet MN1 / pfet MP1) and an output inverter
B -> X of two fingers (nfets MN2a/MN2b, pfets MP2a/MP2b). Pull-ups are sky130_fd_pr__pfet_01v8_hvt, pull-downs
sky130_fd_pr__nfet_01v8, all at L = 0.15 um (spec devices.l_min).

Sizes (um), and why:
  - output stage: two fingers, each nfet 0.65 / pfet 1.00 (total 1.30 / 2.00), a drive of two such
    inverters in parallel. The pfet is about 1.5 times the nfet because the hvt pfet conducts less per um
    than the nfet, to bring the rising and falling output edges near each other. The two fingers share one
    X drain column per row, which keeps the output's drain capacitance low.
  - input stage: nfet 0.42, pfet 0.64 (the same p/n ratio of about 1.5). 0.42 is the smallest width the
    spec allows in the template (devices.w_min_long; below it Magic extracts special_* devices under
    areaid.sc). The input inverter drives (1.30 + 2.00) / (0.42 + 0.64) = 3.1 times its own gate width,
    which keeps the internal edge fast while A loads its driver with only 1.06 um of gate.

Floor plan (origin at the lower-left corner of the cell box; vertical poly gates, L along x):
  n row (y 0.265 up):  [VGND | A | B]  gap  [VGND | B | X | B | VGND]
  p row (top ~3.07):   [VPWR | A | B]  gap  [VPWR | B | X | B | VPWR]
The two inverters have their own diffusion strips (different widths). Between the rows: the A poly contact
left of the A gate with its li1 reaching the li1 track x = 0.24 (pin A); the B drain column of the input
inverter joins n and p drains on li1 and runs right to the B poly contact, which sits on a poly stub left of
the first output gate, with a poly bridge tying both output gates; the X drain column joins n and p drains
on li1 straight up li1 track x = 1.68 (pin X). Only li1 is routed; met1 is the template's rails.
Drawing helpers: the rows are tech.prims.mos(); the supply columns reach the rails by tech.stack.li_to_rail()
and the B bridge is tech.stack.poly_bridge().
"""
import tech  # noqa: F401
from tech import prims as P
from tech import rules as R
from tech import stack as S
from tech.template import li1_track_x, llsc_cell, met1_track_y, new_cell

NAME = "llsc__buf_2"
N_SITES = 5

L = 0.15
W_N1, W_P1 = 0.42, 0.64          # input inverter
W_N2, W_P2 = 0.65, 1.00          # output inverter, per finger (two fingers)

X0 = 0.135                        # left diffusion edge: half of diff/tap.3 (0.27) from the cell edge
GAP = 0.31                        # between the two diffusion strips of a row (>= diff/tap.3 0.27)
Y_N = 0.265                       # nfet diffusion bottom: the X drain li1 stays li.3 (0.17) above the rail li1
Y_P2 = 2.07                       # output pfet diffusion bottom (top 3.07): drain li1 li.3 below the rail li1
Y_P1 = 2.42                       # input pfet diffusion bottom (top 3.06)
Y_A = met1_track_y(3)             # A poly contact on met1 track k=3 (1.295)
Y_B = 1.48                        # B poly contact and the B li1 link


@llsc_cell(NAME)
def cell():
    c, g = new_cell(NAME, N_SITES)
    H, W = g["height"], g["width"]
    hl = R.LI_W / 2

    # ---- transistors
    x_out = round(X0 + (2 * P.END_CONTACTED + L) + GAP, 3)           # output strips start here
    n1 = P.mos(c, "nfet", X0, Y_N, W_N1, L, sd="cc")
    p1 = P.mos(c, "pfet", X0, Y_P1, W_P1, L, sd="cc")
    n2 = P.mos(c, "nfet", x_out, Y_N, W_N2, L, sd="ccc")
    p2 = P.mos(c, "pfet", x_out, Y_P2, W_P2, L, sd="ccc")
    assert n2.x1 <= W - X0 + 1e-9, "output strip runs past the cell's diffusion margin"
    assert n1.gate_x == p1.gate_x and n2.gate_x == p2.gate_x

    # gates: join each n gate to the p gate above it
    for gn, gp in zip(n1.gates + n2.gates, p1.gates + p2.gates):
        P.rect(c, "poly", gn[0], gn[3], gn[2], gp[1])

    # ---- supplies: source columns to the rail li1 strips
    S.li_to_rail(c, n1.sd_li[0], H, top=False)
    S.li_to_rail(c, n2.sd_li[0], H, top=False)
    S.li_to_rail(c, n2.sd_li[2], H, top=False)
    S.li_to_rail(c, p1.sd_li[0], H, top=True)
    S.li_to_rail(c, p2.sd_li[0], H, top=True)
    S.li_to_rail(c, p2.sd_li[2], H, top=True)

    # ---- A: poly contact left of the A gate, li1 out to track x = 0.24
    xa_track = li1_track_x(0)
    bx = n1.sd_x[1]                                               # B drain column of the input inverter
    xa = round(bx - hl - R.LI_S - hl, 3)                           # A li1 keeps li.3 from the B column
    pa = P.poly_contact(c, xa, Y_A, pad="v", li="v")
    assert pa["poly"][2] > n1.gates[0][0], "A contact pad does not reach the A gate"
    a_box = (round(xa_track - hl, 3), pa["li1"][1], pa["li1"][2], pa["li1"][3])
    P.rect(c, "li1", *a_box)
    P.pin(c, "A", "li1", *a_box)

    # ---- B: input-inverter drains joined on li1, link to the B poly contact on the output gates
    P.rect(c, "li1", bx - hl, n1.sd_li[1][1], bx + hl, p1.sd_li[1][3])
    g2a = n2.gates[0]
    xx = n2.sd_x[1]                                               # X drain column
    xb = round(xx - hl - R.LI_S - hl - 0.04, 3)                    # B li1 keeps li.3 (+0.04) from the X column
    pb = P.poly_contact(c, xb, Y_B, pad="v", li="v")
    assert pb["poly"][2] >= g2a[0] + 0.04, "B contact pad does not reach the first output gate"
    # poly bridge from the B pad over both output gates
    S.poly_bridge(c, pb["poly"], pb["poly"][0], n2.gates[1][2])
    P.rect(c, "li1", bx - hl, round(Y_B - hl, 3), pb["li1"][2], round(Y_B + hl, 3))

    # ---- X: output drains joined on li1 along track x = 1.68
    xt = li1_track_x(3)
    assert abs(xt - xx) < 0.03, f"X column {xx} is not on li1 track {xt}"
    x_lo, x_hi = round(min(xx, xt) - hl, 3), round(max(xx, xt) + hl, 3)
    P.rect(c, "li1", x_lo, n2.sd_li[1][1], x_hi, p2.sd_li[1][3])
    P.pin(c, "X", "li1", x_lo, met1_track_y(2) + 0.1, x_hi, met1_track_y(6) - 0.1)

    P.finish(c)
    return c


if __name__ == "__main__":
    cell().show()
