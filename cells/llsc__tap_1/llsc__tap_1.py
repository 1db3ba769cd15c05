"""llsc__tap_1: one-site well and substrate tap. An n+ tap in the nwell tied to VPWR and a p+ tap in the
substrate tied to VGND, both through li1 to the rail strips. The implants are swapped locally: psdm around
the p+ tap, nsdm around the n+ tap, keeping 0.38 um (nsdm.1/psdm.1) from the neighbours' template implants
that meet this cell's side edges at y = nsdm.y_top = psdm.y_bottom (1.58)."""
import tech  # noqa: F401
from tech import prims as P
from tech import rules as R
from tech.template import llsc_cell, new_cell

NAME = "llsc__tap_1"


@llsc_cell(NAME)
def cell():
    c, g = new_cell(NAME, 1, implants=False, well_pins=False)
    H, W = g["height"], g["width"]
    n_bot, mid = g["nsdm"][0], g["nsdm"][1]          # -0.19, 1.58
    p_top = g["psdm"][1]                              # 3.52
    s = float(R.SDM_S)
    y_ptap_sdm = (-n_bot, round(mid - s, 3))          # psdm 0.19 .. 1.20 around the p+ tap
    y_ntap_sdm = (round(mid + s, 3), round(2 * H - p_top, 3))   # nsdm 1.96 .. 3.14 around the n+ tap
    # implants, bottom to top (each strip >= 0.38 wide, nsdm.2/psdm.2)
    P.rect(c, "nsdm", 0, n_bot, W, y_ptap_sdm[0])
    P.rect(c, "psdm", 0, y_ptap_sdm[0], W, y_ptap_sdm[1])
    P.rect(c, "nsdm", 0, y_ptap_sdm[1], W, mid)
    P.rect(c, "psdm", 0, mid, W, y_ntap_sdm[0])
    P.rect(c, "nsdm", 0, y_ntap_sdm[0], W, y_ntap_sdm[1])
    P.rect(c, "psdm", 0, y_ntap_sdm[1], W, p_top)

    xc = g["mcon_offset"]
    h = R.LICON_W / 2
    # p+ tap (VGND): one licon, tap.licon enclosure licon.7 along y
    ptap = (0.34, 1.04)
    assert ptap[0] - y_ptap_sdm[0] >= R.SDM_ENC_DIFF and y_ptap_sdm[1] - ptap[1] >= R.SDM_ENC_DIFF
    assert (ptap[1] - ptap[0]) * R.LICON_W >= R.TAP_AREA
    P.rect(c, "tap", xc - h, ptap[0], xc + h, ptap[1])
    yl = round((ptap[0] + ptap[1]) / 2, 3)
    P.licon(c, xc, yl)
    P.rect(c, "li1", xc - h, 0.0, xc + h, round(yl + h + R.LI_ENC_LICON_DIR, 3))
    # n+ tap (VPWR): two licons
    ntap = (2.10, 3.00)
    assert ntap[0] - y_ntap_sdm[0] >= R.SDM_ENC_DIFF and y_ntap_sdm[1] - ntap[1] >= R.SDM_ENC_DIFF
    assert ntap[0] - g["nwell"][0] >= R.NWELL_ENC_NTAP
    P.rect(c, "tap", xc - h, ntap[0], xc + h, ntap[1])
    ys = (2.38, 2.72)
    assert ys[0] - h - ntap[0] >= R.TAP_ENC_LICON_DIR and ntap[1] - ys[1] - h >= R.TAP_ENC_LICON_DIR
    for y in ys:
        P.licon(c, xc, y)
    P.rect(c, "li1", xc - h, round(ys[0] - h - R.LI_ENC_LICON_DIR, 3), xc + h, H)
    return c


if __name__ == "__main__":
    cell().show()
