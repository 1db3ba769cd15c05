"""Cell frame (template) of the llsc library, drawn from the `template` keys of spec/library.yaml.

Coordinates (um): origin at the lower-left corner of the cell box; the box is n_sites * site.width wide
and template.height (3.33) high. VGND met1 rail centred on y=0, VPWR met1 rail centred on y=height, both
rails.met1_width wide and running over the full cell width (x=0..width) so that neighbours abut and rows
flipped about a rail share it (VGND with VGND, VPWR with VPWR). li1 rail strips (rails.li1_width) on both
edges, rail mcons at x = mcon offset + k * rails.mcon_pitch on both rails. nwell, nsdm, psdm, hvtp and
areaid.sc span the y ranges of the spec and x=0..width (nwell runs a further nwell.y_top - height = 0.19
past each side edge, as it does past the VPWR edge, so the wells of neighbours and of flipped rows merge).
prBoundary covers the cell box.
Pins: VGND/VPWR pin shapes (met1 pin layer) over the whole rail inside the cell with their labels at
(0.24, 0) / (0.24, height); VPB label on the nwell label layer with a small nwell pin box at (0.24, height)
and VNB label on the pwell label layer (kit SUBTXT 64/59) with a small pwell pin box (kit SUBPIN 122/16)
at (0.24, 0), the way the kit's standard cells label their wells, so that Magic extraction makes VPB and
VNB ports.
"""
from __future__ import annotations

import functools

import gdsfactory as gf

from tech import prims as P
from tech.pdk import activate
from tech.spec import load as load_spec

activate()          # the llsc PDK is gdsfactory's active PDK before any cell frame is drawn


def geometry() -> dict:
    """Template numbers from the specification (um)."""
    t = load_spec()["template"]
    return {
        "height": float(t["height"]),
        "site_w": float(t["site"]["width"]),
        "rail_m1_w": float(t["rails"]["met1_width"]),
        "rail_li_w": float(t["rails"]["li1_width"]),
        "mcon_pitch": float(t["rails"]["mcon_pitch"]),
        "mcon_offset": float(t["pin_tracks"]["li1_x"]["offset"]),
        "nwell": (float(t["nwell"]["y_bottom"]), float(t["nwell"]["y_top"])),
        "nsdm": (float(t["nsdm"]["y_bottom"]), float(t["nsdm"]["y_top"])),
        "psdm": (float(t["psdm"]["y_bottom"]), float(t["psdm"]["y_top"])),
        "hvtp": (float(t["hvtp"]["y_bottom"]), float(t["hvtp"]["y_top"])),
        "areaid_sc": (float(t["areaid_sc"]["y_bottom"]), float(t["areaid_sc"]["y_top"])),
        "met1_tracks": t["pin_tracks"]["met1_y"],
        "li1_tracks": t["pin_tracks"]["li1_x"],
        "tap_spacing_max": float(t["tap_spacing_max"]),
    }


def frame(c, n_sites: int, implants: bool = True, well_pins: bool = True, power_pins: bool = True) -> dict:
    """Draw the frame of an n_sites-wide cell into component c; returns the geometry dict plus 'width'.
    implants=False leaves nsdm/psdm out (the tap cell draws its own). well_pins=False leaves the VPB/VNB
    labels out (the tap cell, whose wells are tied to the rails)."""
    assert isinstance(n_sites, int) and n_sites >= 1
    g = geometry()
    H = g["height"]
    W = round(n_sites * g["site_w"], 3)
    g["width"] = W
    ov = round(g["nwell"][1] - H, 3)            # nwell overhang past the cell edge (0.19)
    P.rect(c, "prBoundary", 0, 0, W, H)
    P.rect(c, "areaid_sc", 0, g["areaid_sc"][0], W, g["areaid_sc"][1])
    P.rect(c, "nwell", -ov, g["nwell"][0], W + ov, g["nwell"][1])
    P.rect(c, "hvtp", 0, g["hvtp"][0], W, g["hvtp"][1])
    if implants:
        P.rect(c, "nsdm", 0, g["nsdm"][0], W, g["nsdm"][1])
        P.rect(c, "psdm", 0, g["psdm"][0], W, g["psdm"][1])
    hm, hl = g["rail_m1_w"] / 2, g["rail_li_w"] / 2
    for yc in (0.0, H):
        P.rect(c, "met1", 0, yc - hm, W, yc + hm)
        P.rect(c, "li1", 0, yc - hl, W, yc + hl)
        for k in range(n_sites):
            P.mcon(c, round(g["mcon_offset"] + k * g["mcon_pitch"], 3), yc, m1=None)
    x_lab = g["mcon_offset"]
    if power_pins:
        P.pin(c, "VGND", "met1", 0, -hm, W, hm, text_xy=(x_lab, 0.0))
        P.pin(c, "VPWR", "met1", 0, H - hm, W, H + hm, text_xy=(x_lab, H))
    if well_pins:
        P.pin(c, "VNB", "pwell", x_lab - 0.07, -0.055, x_lab + 0.07, 0.055, text_xy=(x_lab, 0.0))
        P.pin(c, "VPB", "nwell", x_lab - 0.07, H - 0.07, x_lab + 0.07, H + 0.07, text_xy=(x_lab, H))
    return g


_BUILT: dict = {}


def new_cell(name: str, n_sites: int, **kw) -> tuple:
    """A new gdsfactory Component named `name` with the frame drawn; returns (component, geometry).
    A name can be created once per Python process (gdsfactory refuses duplicate cell names): wrap the cell
    function with @llsc_cell(NAME) so that a second call returns the first result."""
    c = gf.Component(name)
    g = frame(c, n_sites, **kw)
    return c, g


def llsc_cell(name: str):
    """Decorator for a cell source's cell(): builds the cell once per process and returns the same
    Component on later calls (also when the cell module is loaded again), and checks its name."""
    def deco(fn):
        @functools.wraps(fn)
        def wrapper():
            if name not in _BUILT:
                c = fn()
                if c.name != name:
                    raise ValueError(f"cell() built {c.name!r}, expected {name!r}")
                _BUILT[name] = c
            return _BUILT[name]
        return wrapper
    return deco


def met1_track_y(k: int) -> float:
    """y of horizontal met1 track k (spec template.pin_tracks.met1_y)."""
    t = geometry()["met1_tracks"]
    return round(float(t["offset"]) + k * float(t["pitch"]), 3)


def li1_track_x(k: int) -> float:
    """x of vertical li1 track k (spec template.pin_tracks.li1_x)."""
    t = geometry()["li1_tracks"]
    return round(float(t["offset"]) + k * float(t["pitch"]), 3)
