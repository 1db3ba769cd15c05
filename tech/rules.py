"""Design-rule numbers (um) that the llsc drawing code uses, each with the kit rule it comes from.

Sources read (sky130A kit, under $PDK_ROOT/sky130A/libs.tech):
  - magic/sky130A.tech, section `drc`, `style drc variants (fast),(full),(routing)` (the width/spacing/
    surround/overhang/extend/area lines and their rule names in quotes), and section `cifoutput`,
    `style gdsii` (how Magic grows NPC around poly contacts and HVTP around hvt pfets);
  - klayout/drc/sky130A_mr.drc (release 2024.2.11_01.09), the FEOL, BEOL and OFFGRID groups
    (the `.output("rule", ...)` lines).
Where the two differ, the stricter number is taken. Each constant is a float carrying `.rule`
(kit rule name) and `.src` ("magic", "klayout" or both).
"""


class Rule(float):
    """A float (um or um^2) with the kit rule name it comes from."""

    def __new__(cls, value: float, rule: str, src: str):
        obj = float.__new__(cls, value)
        obj.rule = rule
        obj.src = src
        return obj

    def __repr__(self) -> str:
        return f"Rule({float(self)!r}, {self.rule!r}, {self.src!r})"


GRID = Rule(0.005, "x.1b", "klayout OFFGRID; magic cifinput gridlimit 5")

# nwell
NWELL_W = Rule(0.84, "nwell.1", "magic+klayout")
NWELL_S = Rule(1.27, "nwell.2a", "magic+klayout")
NWELL_ENC_PDIFF = Rule(0.18, "diff/tap.8", "magic")
NWELL_ENC_NTAP = Rule(0.18, "diff/tap.10", "magic")
NDIFF_NWELL_S = Rule(0.34, "diff/tap.9", "magic")
PTAP_NWELL_S = Rule(0.13, "diff/tap.11", "magic")

# diffusion and tap
DIFF_W = Rule(0.15, "diff/tap.1", "magic+klayout difftap.1")
DIFF_S = Rule(0.27, "diff/tap.3", "magic+klayout difftap.3")
FET_W_STD = Rule(0.42, "diff/tap.2", "magic (allfetsstd)")
FET_W_SC = Rule(0.36, "diff/tap.2", "magic (allfetsspecial, standard-cell area)")
TAP_AREA = Rule(0.07011, "nsd.10b/psd.10b", "magic")
BUTT_TAP_L = Rule(0.29, "diff/tap.4", "magic")

# implants and threshold adjust
SDM_W = Rule(0.38, "nsdm.2/psdm.2", "klayout")
SDM_S = Rule(0.38, "nsdm.1/psdm.1", "klayout")
SDM_ENC_DIFF = Rule(0.125, "nsd.5a/psd.5a", "magic (butted-junction edge rule)")
HVTP_W = Rule(0.38, "hvtp.1", "klayout")
HVTP_S = Rule(0.38, "hvtp.2", "klayout")
HVTP_ENC_PFET = Rule(0.18, "hvtp (magic cifoutput grows HVTP 180 around hvt pfets)", "magic cifoutput")

# poly
POLY_W = Rule(0.15, "poly.1a", "magic+klayout")
POLY_S = Rule(0.21, "poly.2", "magic+klayout")
POLY_DIFF_S = Rule(0.075, "poly.4", "magic")
POLY_TAP_S = Rule(0.055, "poly.5", "magic")
DIFF_EXT_GATE = Rule(0.25, "poly.7", "magic")
POLY_EXT_GATE = Rule(0.13, "poly.8", "magic")

# licon1 (contact to diff, tap, poly)
LICON_W = Rule(0.17, "licon.1", "magic+klayout licon.3")
LICON_S = Rule(0.17, "licon.2", "magic+klayout")
DIFF_ENC_LICON = Rule(0.04, "licon.5a", "magic")
DIFF_ENC_LICON_DIR = Rule(0.06, "licon.5c", "magic")
TAP_ENC_LICON_DIR = Rule(0.12, "licon.7", "magic")
POLY_ENC_LICON = Rule(0.05, "licon.8", "magic")
POLY_ENC_LICON_DIR = Rule(0.08, "licon.8a", "magic")
LICON_GATE_S = Rule(0.055, "licon.11", "magic (0.05 for standard-cell gates; 0.055 taken)")
PC_DIFF_S = Rule(0.19, "licon.14", "magic")
PC_PDIFF_S = Rule(0.235, "licon.9 + psdm.5a", "magic")
LICON_NPC_S = Rule(0.09, "licon.4", "klayout")
NPC_ENC_PC = Rule(0.10, "licon.15 (magic cifoutput NPC grow 100)", "magic cifoutput")
NPC_W = Rule(0.27, "npc.1", "klayout")
NPC_S = Rule(0.27, "npc.2", "klayout")

# li1
LI_W = Rule(0.17, "li.1", "magic+klayout")
LI_S = Rule(0.17, "li.3", "magic+klayout")
LI_ENC_LICON_DIR = Rule(0.08, "li.5", "magic+klayout")
LI_AREA = Rule(0.0561, "li.6", "magic+klayout")

# mcon
MCON_W = Rule(0.17, "ct.1 (mcon.1)", "magic+klayout")
MCON_S = Rule(0.19, "ct.2 (mcon.2)", "magic+klayout")
M1_ENC_MCON = Rule(0.03, "m1.4 (met1.4)", "magic+klayout")
M1_ENC_MCON_DIR = Rule(0.06, "m1.5 (met1.5)", "magic+klayout")

# met1
M1_W = Rule(0.14, "m1.1", "magic+klayout")
M1_S = Rule(0.14, "m1.2", "magic+klayout")
M1_AREA = Rule(0.083, "m1.6", "magic+klayout")
M1_WIDE_S = Rule(0.28, "m1.3b (met1 wider than 3 um)", "magic+klayout")

# via (via1)
VIA_W = Rule(0.15, "via.1a", "magic+klayout")
VIA_S = Rule(0.17, "via.2", "magic+klayout")
M1_ENC_VIA = Rule(0.055, "via.4a", "magic+klayout")
M1_ENC_VIA_DIR = Rule(0.085, "via.5a", "magic+klayout")

# met2
M2_W = Rule(0.14, "m2.1", "magic+klayout")
M2_S = Rule(0.14, "m2.2", "magic+klayout")
M2_AREA = Rule(0.0676, "m2.6", "magic+klayout")
M2_ENC_VIA = Rule(0.055, "m2.4", "magic+klayout")
M2_ENC_VIA_DIR = Rule(0.085, "m2.5", "magic+klayout")

# derived drawing numbers (not kit rules; computed from the rules above)
# diffusion extension past a gate edge with a contact column: licon.11 + licon.1 + licon.5a
DIFF_EXT_CONTACTED = LICON_GATE_S + LICON_W + DIFF_ENC_LICON          # 0.265
# the same when the contact's y enclosure cannot reach licon.5c (narrow device): + licon.5c
DIFF_EXT_CONTACTED_NARROW = LICON_GATE_S + LICON_W + DIFF_ENC_LICON_DIR  # 0.285


def all_rules() -> dict:
    """Name -> Rule for every kit-rule constant of this module."""
    return {k: v for k, v in globals().items() if isinstance(v, Rule)}
