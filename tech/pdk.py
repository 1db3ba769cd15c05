"""The llsc gdsfactory Pdk object (layer map + cross-sections); `activate()` makes it gdsfactory's active PDK."""
import gdsfactory as gf

from tech.layers import LAYER
from tech.xsections import CROSS_SECTIONS

PDK = gf.Pdk(name="llsc", layers=LAYER, cross_sections=CROSS_SECTIONS)


def activate() -> gf.Pdk:
    PDK.activate()
    return PDK
