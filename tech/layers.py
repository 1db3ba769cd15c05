"""Layer map of the llsc library: GDS layer/datatype pairs of the sky130A kit under the kit's layer names.

Each pair below was checked against the Magic technology file of the kit
($PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech, section `cifinput`, style `sky130`, the
`calma NAME layer datatype` lines) so that Magic reads it as the layer named here:
  NWELL 64/20, DIFF 65/20, TAP 65/44, POLY 66/20, CONT(licon1) 66/44, NPC 95/20, LI 67/20,
  MCON 67/44, MET1 68/20, VIA1 68/44, MET2 69/20, NSDM 93/44, PSDM 94/20, HVTP 78/44,
  STDCELL(areaid.sc) 81/4, BOUND(prBoundary) 235/4,
  LIPIN 67/16, LITXT 67/5, MET1PIN 68/16, MET1TXT 68/5, MET2PIN 69/16, MET2TXT 69/5,
  WELLPIN 64/16, WELLTXT 64/5, SUBPIN 122/16, SUBTXT 64/59.
In that section, labels on the *PIN layers become ports; SUBPIN/SUBTXT are or-ed into the pwell layer
(so a VNB label lands on the substrate node), WELLPIN/WELLTXT into nwell. NPC is ignored on input (Magic
regenerates it from poly contacts); the KLayout deck checks the drawn NPC.
The kit's own sky130_fd_sc_hd GDS (read only with klayout, no geometry copied) labels VPB on 64/5 with a
64/16 pin box, and VNB on 64/59 with a 122/16 pin box; this map follows that convention.
"""
from gdsfactory.technology import LayerMap
from gdsfactory.typings import Layer


class LlscLayerMap(LayerMap):
    # drawing layers
    nwell: Layer = (64, 20)
    diff: Layer = (65, 20)
    tap: Layer = (65, 44)
    poly: Layer = (66, 20)
    licon1: Layer = (66, 44)
    npc: Layer = (95, 20)
    li1: Layer = (67, 20)
    mcon: Layer = (67, 44)
    met1: Layer = (68, 20)
    via: Layer = (68, 44)
    met2: Layer = (69, 20)
    nsdm: Layer = (93, 44)
    psdm: Layer = (94, 20)
    hvtp: Layer = (78, 44)
    areaid_sc: Layer = (81, 4)
    prBoundary: Layer = (235, 4)
    # pin (port shape) and label (text) layers
    li1_pin: Layer = (67, 16)
    li1_label: Layer = (67, 5)
    met1_pin: Layer = (68, 16)
    met1_label: Layer = (68, 5)
    met2_pin: Layer = (69, 16)
    met2_label: Layer = (69, 5)
    nwell_pin: Layer = (64, 16)
    nwell_label: Layer = (64, 5)
    pwell_pin: Layer = (122, 16)
    pwell_label: Layer = (64, 59)


LAYER = LlscLayerMap

# drawing layer name -> (pin layer name, label layer name), for the layers that carry pins
PIN_LAYERS = {
    "li1": ("li1_pin", "li1_label"),
    "met1": ("met1_pin", "met1_label"),
    "met2": ("met2_pin", "met2_label"),
    "nwell": ("nwell_pin", "nwell_label"),
    "pwell": ("pwell_pin", "pwell_label"),
}


def pair(name: str) -> tuple[int, int]:
    """(layer, datatype) of a layer name of this map, e.g. pair('met1') == (68, 20)."""
    v = getattr(LAYER, name)
    return (int(v.layer), int(v.datatype))
