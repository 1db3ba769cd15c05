"""gdsfactory cross-sections for the llsc routing layers li1, met1 and met2 (minimum widths from tech.rules)."""
import gdsfactory as gf

from tech import rules as R
from tech.layers import LAYER

_PORTS = dict(port_names=("e1", "e2"), port_types=("electrical", "electrical"), radius=None, radius_min=None)


def xs_li1(width: float = float(R.LI_W)) -> gf.CrossSection:
    """li1 wire, default width li.1 = 0.17 um."""
    assert width >= R.LI_W - 1e-9, f"li1 width {width} < {R.LI_W.rule} {float(R.LI_W)}"
    return gf.cross_section.cross_section(width=width, layer=LAYER.li1, **_PORTS)


def xs_met1(width: float = float(R.M1_W)) -> gf.CrossSection:
    """met1 wire, default width m1.1 = 0.14 um."""
    assert width >= R.M1_W - 1e-9, f"met1 width {width} < {R.M1_W.rule} {float(R.M1_W)}"
    return gf.cross_section.cross_section(width=width, layer=LAYER.met1, **_PORTS)


def xs_met2(width: float = float(R.M2_W)) -> gf.CrossSection:
    """met2 wire, default width m2.1 = 0.14 um."""
    assert width >= R.M2_W - 1e-9, f"met2 width {width} < {R.M2_W.rule} {float(R.M2_W)}"
    return gf.cross_section.cross_section(width=width, layer=LAYER.met2, **_PORTS)


CROSS_SECTIONS = {"xs_li1": xs_li1, "xs_met1": xs_met1, "xs_met2": xs_met2}
