"""tech.stack, the logic gates' shared drawing helpers: each refuses what is just past its limit and draws what is
just inside it; the spacing helpers give the same answer with their inputs in both orders; the site search
returns the fewest sites that fit and fails when none does. (The gates built with these helpers are checked
by tests/test_gates_layout_corners.py and the signoff tests.)"""
import pytest


@pytest.fixture(scope="module")
def S():
    from tech.pdk import activate
    activate()
    from tech import stack
    return stack


def _component():
    import gdsfactory as gf
    return gf.Component()


def _boxes(c, layer):
    from tech.layers import pair
    idx = c.kcl.layer(*pair(layer))
    return sorted((b.left / 1000, b.bottom / 1000, b.right / 1000, b.top / 1000)
                  for b in (s.box for s in c.shapes(idx).each()))


def test_box_gap_and_span_gap_both_orders(S):
    a, b = (0.0, 0.0, 1.0, 1.0), (1.3, 1.4, 2.0, 2.0)         # apart at a corner: 0.3 by 0.4
    assert S.box_gap(a, b) == pytest.approx(0.5) and S.box_gap(b, a) == pytest.approx(0.5)
    c = (1.17, 0.2, 1.5, 0.4)                                   # apart along x only
    assert S.box_gap(a, c) == pytest.approx(0.17) and S.box_gap(c, a) == pytest.approx(0.17)
    assert S.box_gap(a, (0.5, 0.5, 3.0, 3.0)) == 0.0 and S.box_gap((0.5, 0.5, 3.0, 3.0), a) == 0.0
    assert S.span_gap((0.0, 1.0), (1.2, 2.0)) == pytest.approx(0.2)
    assert S.span_gap((1.2, 2.0), (0.0, 1.0)) == pytest.approx(0.2)
    assert S.span_gap((0.0, 1.0), (0.9, 2.0)) == pytest.approx(-0.1)
    assert S.span_gap((0.9, 2.0), (0.0, 1.0)) == pytest.approx(-0.1)


def test_check_li_spacing_limit(S):
    a = (0.0, 0.0, 0.17, 1.0)
    S.check_li_spacing({"A": [a], "B": [(0.34, 0.0, 0.51, 1.0)]})              # 0.17 apart: li.3 holds
    S.check_li_spacing({"B": [(0.34, 0.0, 0.51, 1.0)], "A": [a]})
    for nets in ({"A": [a], "B": [(0.335, 0.0, 0.5, 1.0)]}, {"B": [(0.335, 0.0, 0.5, 1.0)], "A": [a]}):
        with pytest.raises(AssertionError, match=r"0\.165 apart < li\.3"):
            S.check_li_spacing(nets)
    S.check_li_spacing({"A": [a, (0.1, 0.0, 0.3, 0.5)]})                      # one net's boxes may overlap


def test_grid_steps_and_fewest_sites(S):
    assert list(S.grid_steps(0.1, 0.12)) == [0.1, 0.105, 0.11, 0.115, 0.12]
    assert list(S.grid_steps(0.1, 0.1195)) == [0.1, 0.105, 0.11, 0.115]
    assert list(S.grid_steps(0.1, 0.2, 0.05)) == [0.1, 0.15, 0.2]
    assert list(S.grid_steps(0.1, 0.095)) == []
    seen = []

    def fits(n, w):
        seen.append((n, w))
        return {"w": w} if n >= 4 else None
    assert S.fewest_sites(fits, 2, 8) == (4, {"w": 1.92})
    assert seen == [(2, 0.96), (3, 1.44), (4, 1.92)]
    with pytest.raises(ValueError, match="2 to 3 sites"):
        S.fewest_sites(fits, 2, 3)


def test_poly_bridge_both_orders(S):
    pad = (1.0, 1.5, 1.27, 1.83)
    for xs in ((1.0, 1.27, 0.6, 0.78), (0.78, 0.6, 1.27, 1.0)):
        c = _component()
        assert S.poly_bridge(c, pad, *xs) == (0.6, 1.5, 1.27, 1.83)


def test_li_to_rail(S):
    c = _component()
    assert S.li_to_rail(c, (0.3, 2.5, 0.47, 2.9), 3.33, top=True) == (0.3, 2.5, 0.47, 3.33)
    assert S.li_to_rail(c, (0.3, 0.3, 0.47, 0.7), 3.33, top=False) == (0.3, 0.0, 0.47, 0.7)


def test_contact_column_li_cover(S):
    c = _component()
    slots = S.licon_slots(2.0, 1.0)
    assert len(slots) == 3 and slots == [2.075, 2.415, 2.755]
    box = S.contact_column(c, 1.0, slots[1:], slots[1] - 0.08, slots[2] + 0.17 + 0.08)
    assert box == (0.915, 2.335, 1.085, 3.005)
    assert len(_boxes(c, "licon1")) == 2
    with pytest.raises(AssertionError, match="lowest licon"):
        S.contact_column(c, 1.0, slots, slots[0] - 0.075, 3.1)
    with pytest.raises(AssertionError, match="top licon"):
        S.contact_column(c, 1.0, slots, slots[0] - 0.08, slots[2] + 0.17 + 0.075)


def test_strip_draws_gates_diffusion_and_contacts(S):
    c = _component()
    sx = S.sd_columns([0.695, 1.225], 0.18)
    assert sx == [0.465, 0.96, 1.455]                                 # licon.11 (0.055) from the gates
    m = S.strip(c, "nfet", [0.695, 1.225], 0.275, 0.42, 0.18, {sx[0]: "full", 0.96: "low", sx[-1]: "full"})
    assert m.model == "sky130_fd_pr__nfet_01v8"
    assert m.diff == (0.34, 0.275, 1.58, 0.695)
    assert m.gates == [(0.605, 0.145, 0.785, 0.825), (1.135, 0.145, 1.315, 0.825)]
    assert _boxes(c, "diff") == [m.diff] and _boxes(c, "poly") == sorted(m.gates)
    assert m.contacts[0.96] == pytest.approx((0.875, 0.335, 1.045, 0.505))             # one licon, licon.5c above the bottom
    assert len(_boxes(c, "licon1")) == 3 and len(_boxes(c, "li1")) == 2
    c2 = _component()
    m2 = S.strip(c2, "pfet", [0.7], 2.0, 1.0, 0.25, {0.45: "high"}, x0=0.3, x1=1.2, poly_ext_top=0.2, poly=False)
    assert m2.model == "sky130_fd_pr__pfet_01v8_hvt" and m2.gates == [(0.575, 1.87, 0.825, 3.2)]
    assert _boxes(c2, "poly") == [] and _boxes(c2, "diff") == [(0.3, 2.0, 1.2, 3.0)]
    assert m2.contacts[0.45] == pytest.approx((0.365, 2.77, 0.535, 2.94))    # licon.5c (0.06) under the top


@pytest.mark.parametrize("gx, w, l, kind, words", [
    ([0.5, 0.885], 0.42, 0.18, "nfet", r"gap 0\.205 between nfet gates < poly\.2"),  # 0.005 under poly.2
    ([0.5], 0.355, 0.15, "nfet", "diff/tap.2"),                                         # W 0.005 under 0.36
    ([0.5], 0.415, 0.25, "pfet", "w_min_long"),                                         # W under 0.42 at L > 0.18
    ([0.5], 0.42, 0.145, "nfet", "l_min"),                                              # L under the minimum
    ([0.5], 0.42, 0.18, "nokind", "not nfet/pfet"),
])
def test_strip_refuses(S, gx, w, l, kind, words):
    with pytest.raises(AssertionError, match=words):
        S.strip(_component(), kind, gx, 0.3, w, l, {})


def test_strip_limits_inside(S):
    S.strip(_component(), "nfet", [0.5, 0.89], 0.3, 0.42, 0.18, {})    # gap 0.21: poly.2 exactly
    S.strip(_component(), "nfet", [0.5, 0.86], 0.3, 0.36, 0.15, {})    # W 0.36 (diff/tap.2), L 0.15 (l_min)
    S.strip(_component(), "pfet", [0.5], 0.3, 0.42, 0.25, {})           # W 0.42 at L 0.25 (w_min_long)
    with pytest.raises(ValueError, match="not in full, low, high"):
        S.strip(_component(), "nfet", [0.5], 0.3, 0.42, 0.18, {0.2: "half"})
    with pytest.raises(AssertionError, match="poly.8"):
        S.strip(_component(), "nfet", [0.5], 0.3, 0.42, 0.18, {}, poly_ext_top=0.125)


# ---- paired_rows and common_gate (the inverters' rows)

@pytest.mark.parametrize("ln, lp", [(0.18, 0.25), (0.25, 0.18)])          # either row the longer
def test_paired_rows_pitch_limit(S, ln, lp):
    """Gate pitch max(L) + 0.28 draws, with the columns of both rows on the same x; 0.005 less is refused."""
    c = _component()
    nr, pr, sd = S.paired_rows(c, [0.7, 1.23], ln, lp, 0.42, 1.0, 0.275, 3.055)
    assert sd == [0.435, 0.965, 1.495]                                   # licon.11 (0.055) from the 0.25 gates
    assert sorted(nr.contacts) == sorted(pr.contacts) == sd
    assert nr.diff == (0.31, 0.275, 1.62, 0.695) and pr.diff == (0.31, 2.055, 1.62, 3.055)
    assert [round(g[2] - g[0], 3) for g in nr.gates] == [ln, ln]
    assert [round(g[2] - g[0], 3) for g in pr.gates] == [lp, lp]
    with pytest.raises(AssertionError, match=r"gate pitch 0\.525 < L 0\.25 \+ 0\.28"):
        S.paired_rows(_component(), [0.7, 1.225], ln, lp, 0.42, 1.0, 0.275, 3.055)


@pytest.mark.parametrize("y0, y1, ok", [
    (0.77, 1.98, True),                  # 0.075 (poly.4) from the n row below and the p row above: draws
    (0.765, 1.98, False),                # 0.005 nearer the n row
    (0.77, 1.985, False),                # 0.005 nearer the p row
])
def test_common_gate_poly4_limit(S, y0, y1, ok):
    c = _component()
    nr, pr, _ = S.paired_rows(c, [0.7, 1.23], 0.18, 0.25, 0.42, 1.0, 0.275, 3.055)
    if not ok:
        with pytest.raises(AssertionError, match=r"poly\.4"):
            S.common_gate(c, nr, pr, y0, y1, 0.2)
        return
    bar = S.common_gate(c, nr, pr, y0, y1, 0.2)
    assert bar == (0.2, 0.77, 1.355, 1.98)                            # to the right edge of the last gate
    import klayout.db as kdb
    from tech.layers import pair
    poly = kdb.Region(c.shapes(c.kcl.layer(*pair("poly")))).merged()
    assert poly.count() == 1                                           # every gate of both rows on the bar
