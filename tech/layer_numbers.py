"""GDS layer/datatype pairs of the llsc layer map (sky130A kit numbers under the kit's layer names), as plain
Python data: tech/layers.py builds the gdsfactory layer map from them, and views/lef.py reads them by file
path (this module imports nothing, so reading it does not start gdsfactory).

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

# layer name -> (GDS layer, datatype), in the order of the gdsfactory layer map (tech/layers.py)
NUMBERS = {
    # drawing layers
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon1": (66, 44),
    "npc": (95, 20),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "hvtp": (78, 44),
    "areaid_sc": (81, 4),
    "prBoundary": (235, 4),
    # pin (port shape) and label (text) layers
    "li1_pin": (67, 16),
    "li1_label": (67, 5),
    "met1_pin": (68, 16),
    "met1_label": (68, 5),
    "met2_pin": (69, 16),
    "met2_label": (69, 5),
    "nwell_pin": (64, 16),
    "nwell_label": (64, 5),
    "pwell_pin": (122, 16),
    "pwell_label": (64, 59),
}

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
    return NUMBERS[name]
