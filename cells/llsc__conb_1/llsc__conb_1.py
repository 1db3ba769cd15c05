"""llsc__conb_1: tie cell, HI = 1 and LO = 0, two sites (0.96 um) wide.

Circuit (the same as llsc__conb_1.cdl), a cross-coupled pair:
  MP (sky130_fd_pr__pfet_01v8_hvt): source VPWR, drain HI, gate LO  -> pulls HI up while LO is low;
  MN (sky130_fd_pr__nfet_01v8):     source VGND, drain LO, gate HI  -> pulls LO down while HI is high.
Neither pin touches a rail on metal: each is a transistor drain, so a gate input tied to HI or LO sees the
rail only through a channel (the purpose of a tie cell). Started the wrong way round (HI low, LO high), the
off pfet's leakage raises HI, which turns MN on and pulls LO low, which turns MP on. In the HI=1/LO=0 state no
current flows from VPWR to VGND except leakage, since each drain drives only the other device's gate.

Sizes: W = 0.42, L = 0.15 (um) for both devices. The outputs drive only gate inputs (no DC load), so the
smallest width the spec allows (devices.w_min_long; below it Magic extracts special_* devices under
areaid.sc) and the minimum length suffice.

Floor plan (origin at the lower-left corner of the cell box): n row [VGND | HI | LO], p row [HI | LO | VPWR],
the n gate (net HI) and the p gate (net LO) on one vertical line, cut between the rows: the n gate's poly
contact sits left of the line at y = 1.295, the p gate's right of it 0.54 um higher. The HI li1 column runs
down from the pfet drain (left) to the n gate contact; the LO li1 column runs up from the nfet drain (right)
to the p gate contact; they never cross. Pins HI (li1 track x = 0.24) and LO (li1 track x = 0.72) on li1.
"""
import tech  # noqa: F401
from tech import prims as P
from tech import rules as R
from tech.template import li1_track_x, llsc_cell, met1_track_y, new_cell

NAME = "llsc__conb_1"
N_SITES = 2

L = 0.15
W_N, W_P = 0.42, 0.42
X0 = 0.135                       # left diffusion edge: half of diff/tap.3 (0.27) from the cell edge
Y_N = 0.265                      # nfet diffusion bottom
Y_P = 2.20                       # pfet diffusion bottom (licon.9 + psdm.5a from the p gate contact below it)
Y_HI = met1_track_y(3)           # n gate (HI) poly contact, 1.295
DY_PC = 0.54                     # p gate (LO) contact above it: poly pads (0.33 high) kept poly.2 (0.21) apart


@llsc_cell(NAME)
def cell():
    c, g = new_cell(NAME, N_SITES)
    H = g["height"]
    hl = R.LI_W / 2

    n = P.mos(c, "nfet", X0, Y_N, W_N, L, sd="cc")
    p = P.mos(c, "pfet", X0, Y_P, W_P, L, sd="cc")
    assert n.gate_x == p.gate_x
    gx0, _, gx1, _ = n.gates[0]
    x_hi_col, x_lo_col = p.sd_x[0], n.sd_x[1]          # HI = pfet drain (left), LO = nfet drain (right)

    # supplies
    x0, y0, x1, y1 = n.sd_li[0]
    P.rect(c, "li1", x0, 0.0, x1, y1)                   # nfet source to VGND
    x0, y0, x1, y1 = p.sd_li[1]
    P.rect(c, "li1", x0, y0, x1, H)                     # pfet source to VPWR

    # HI column: li1 from the pfet drain down, widened left to cover li1 track x = 0.24
    xt_hi = li1_track_x(0)
    hi_x0 = round(min(x_hi_col, xt_hi) - hl, 3)
    hi_x1 = round(x_hi_col + hl, 3)
    # n gate (HI) contact: left of the gate line, its li1 li.3 (0.17) from the LO column
    x_pc_n = round(x_lo_col - hl - R.LI_S - hl, 3)
    pcn = P.poly_contact(c, x_pc_n, Y_HI, pad="v", li="v")
    assert pcn["poly"][2] > gx0 + 0.05, "n gate contact pad does not reach the gate"
    P.rect(c, "poly", gx0, n.gates[0][3], gx1, pcn["poly"][3])          # n gate up to its contact
    P.rect(c, "li1", hi_x0, pcn["li1"][1], hi_x1, p.sd_li[0][3])

    # LO column: li1 from the nfet drain up, widened right to cover li1 track x = 0.72
    xt_lo = li1_track_x(1)
    lo_x0 = round(x_lo_col - hl, 3)
    lo_x1 = round(max(x_lo_col, xt_lo) + hl, 3)
    # p gate (LO) contact: right of the gate line, its li1 li.3 from the HI column
    x_pc_p = round(hi_x1 + R.LI_S + hl, 3)
    y_lo = round(Y_HI + DY_PC, 3)
    pcp = P.poly_contact(c, x_pc_p, y_lo, pad="v", li="v")
    assert pcp["poly"][0] < gx1 - 0.05, "p gate contact pad does not reach the gate"
    assert pcp["poly"][1] - pcn["poly"][3] >= R.POLY_S - 1e-9
    P.rect(c, "poly", gx0, pcp["poly"][1], gx1, p.gates[0][1])          # p gate down to its contact
    P.rect(c, "li1", lo_x0, n.sd_li[1][1], lo_x1, pcp["li1"][3])
    assert p.sd_li[1][1] - pcp["li1"][3] >= R.LI_S - 1e-9, "LO column too close to the VPWR column"

    # pins on li1, each holding li1/met1 track crossings
    P.pin(c, "HI", "li1", hi_x0, pcn["li1"][1], hi_x1, p.sd_li[0][3])
    P.pin(c, "LO", "li1", lo_x0, n.sd_li[1][1], lo_x1, pcp["li1"][3])

    # one npc box over both poly contacts: they are diagonal neighbours closer than npc.2, and merging
    # their two squares would leave a neck narrower than npc.1 (0.27)
    P.rect(c, "npc", pcn["npc"][0], pcn["npc"][1], pcp["npc"][2], pcp["npc"][3])
    P.finish(c)
    return c


if __name__ == "__main__":
    cell().show()
