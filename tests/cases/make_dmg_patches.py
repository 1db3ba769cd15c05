"""Writes the deliberate-bug patches tests/cases/dmg_*.patch from the current project files.

Most patches damage our own latch llsc__dlxz_1 (the latch plan it is drawn by, tech/latch.py, which the strong
latch shares; its committed LEF or its tt Liberty) or the layout source of a logic gate (AOI22, OAI21); the
tests tests/test_damage_*.py (and the array test of tests/test_signoff_{magic,klayout}_drc.py) apply it to a
copy of the repository, rebuild what it touches there and run the gates its header names: the gate that must
catch it fails, and the gates the header says must pass on it pass. One patch,
dmg_spacing_at_rule.patch, is no damage: it is the just-inside twin of dmg_spacing_cut.patch (same shapes,
gap exactly at the rule), on which both DRC gates must pass. The dmg_pairs_* patches damage the pairs array
of the DRC gates (signoff/pairs.py: one meeting left out) or draw a tie cell's li1 past its edge (a violation
that only its neighbours in the pairs array show); tests/test_signoff_place.py and the pairs tests of
tests/test_signoff_{magic,klayout}_drc.py apply them. The edits are anchored on
exact lines of the current files: when a file changes so that an anchor is gone, this script stops with the
anchor it could not find (then adapt the edit below). When only line numbers moved, re-run it.

    .venv/bin/python tests/cases/make_dmg_patches.py            # rewrite the patches
    .venv/bin/python tests/cases/make_dmg_patches.py --check    # exit 1 if a written patch is not current

Patches are unified diffs made with `diff -u` against the repository file (labels a/<path>, b/<path>), applied
with `patch -p1`; their first lines say they are a deliberate test bug (or, for the twin, a deliberate test
change).
"""
from __future__ import annotations

import argparse
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"
LATCH = "tech/latch.py"            # the plan both latch drives are drawn by; the tests rebuild llsc__dlxz_1
LATCH_LEF = "cells/llsc__dlxz_1/llsc__dlxz_1.lef"

# --- anchors in the latch plan (tech/latch.py) --------------------------------------------------------------
Q_ROUTE = '    P.rect(c, "li1", _s(gx["a6"] - hc - li5), pin0, cx["q"] + hl, pin1)       # q route\n'
PIN_TRACK_CONTACTS = ('    for col in ("a2", "a3", "a6", "tA"):                 # GATE, D, q, TE on the pin track\n'
                      '        P.poly_contact(c, gx[col], y_pin, pad="v", li=None)\n')
# --- anchor in the committed LEF: the one PORT rectangle of pin D ------------------------------------------
LEF_D_PORT = ("  PIN D\n    DIRECTION INPUT ;\n    USE SIGNAL ;\n    PORT\n      LAYER li1 ;\n"
              "        RECT {rect} ;\n    END\n  END D\n")
LEF_SHIFT_UM = 0.5
# --- anchors in the pairs array (signoff/pairs.py) and in the tie cell's source --------------------------------
PAIRS = "signoff/pairs.py"
PAIR_SEGMENTS = ("                out += [Segment(x, False, y, False), Segment(y, False, x, False),\n"
                 "                        Segment(x, False, y, True), Segment(x, True, y, False)]\n")
PAIR_ODD_ROWS = "    odd = pack(segs[half:] + segs[:half])\n"
# the segment each dmg_pairs_missing_* patch leaves out for the list's first pair {X, Y} (X first in the list)
PAIR_DROPS = {"rl": ("Segment(y, False, x, False)", "[Y][X] (meeting Y.R|X.L)"),
              "rr": ("Segment(x, False, y, True)", "[X][Y(MY)] (meeting X.R|Y.R)"),
              "ll": ("Segment(x, True, y, False)", "[X(MY)][Y] (meeting X.L|Y.L)")}
CONB = "cells/llsc__conb_1/llsc__conb_1.py"
CONB_LO_COLUMN = '    P.rect(c, "li1", lo_x0, n.sd_li[1][1], lo_x1, pcp["li1"][3])\n'
PAST_EDGE_UM = 0.04


def _pairs_drop(kind: str) -> str:
    seg, what = PAIR_DROPS[kind]
    name = f"dmg_pairs_missing_{kind}.patch"
    return (f"                # DELIBERATE TEST BUG (tests/cases/{name}): the segment {what} of the\n"
            f"                # list's first pair is left out of the array\n"
            f"                first = i == 0 and y == cells[1]\n"
            f"                out += [s for s in (Segment(x, False, y, False), Segment(y, False, x, False),\n"
            f"                                    Segment(x, False, y, True), Segment(x, True, y, False))\n"
            f"                        if not (first and s == {seg})]\n")


PAIR_ODD_DROP = ("    # DELIBERATE TEST BUG (tests/cases/dmg_pairs_missing_flipped.patch): the segment at half the list is left\n"
                 "    # out of the flipped rows (it stays in an unflipped row)\n"
                 "    odd = pack(segs[half + 1:] + segs[:half])\n")
CONB_PAST_EDGE = (CONB_LO_COLUMN +
                  "    # DELIBERATE TEST BUG (tests/cases/dmg_pairs_conb_past_edge.patch): the LO column's li1 is widened\n"
                  f"    # right to {PAST_EDGE_UM} um past the cell's right edge: clean inside the cell, a li.3 violation against a\n"
                  f"    # neighbour whose li1 lies within li.3 + {PAST_EDGE_UM} um of its side at that height\n"
                  f'    P.rect(c, "li1", lo_x1, n.sd_li[1][1], round(g["width"] + {PAST_EDGE_UM}, 3), pcp["li1"][3])\n')
# --- anchor in the latch plan: the n gates of the full-height columns (oA1 is the n gate of device N6A) -----
N_GATES = '        _gate(x, lnx[col], ybar_b[0] if nb == "bar" else yn_end, yn_stub)\n'
L_STEP_UM = 0.005                # one step of the 5 nm grid
LATCH_LIB_TT = "cells/llsc__dlxz_1/llsc__dlxz_1__tt.lib"
# --- the strong latch llsc__dlxz_4: its committed LEF and tt Liberty, and the latch plan both drives share ----
STRONG = "llsc__dlxz_4"
STRONG_LEF = f"cells/{STRONG}/{STRONG}.lef"
STRONG_LIB_TT = f"cells/{STRONG}/{STRONG}__tt.lib"
LATCH_PLAN = "tech/latch.py"
PLAN_Q_ROUTE = '    P.rect(c, "li1", _s(gx["a6"] - hc - li5), pin0, cx["q"] + hl, pin1)       # q route\n'
STRONG_FEEDBACK_CUT = (
    '    if name == "llsc__dlxz_4":\n'
    '        # DELIBERATE TEST BUG (tests/cases/dmg_dlxz_4_feedback_cut.patch): in the strong latch only, the q route\n'
    '        # is drawn in two pieces with a gap of li.3 + 0.03 um over column a7, so the q poly contact on a6 (the\n'
    '        # input of the feedback 3-state inverter, gates of P5A and N5A) no longer reaches the q strap: the\n'
    '        # feedback path into m is cut. The weak latch, drawn by the same plan, keeps its q route.\n'
    '        cut0, cut1 = _s(gx["a7"] - (R.LI_S + 0.03) / 2), _s(gx["a7"] + (R.LI_S + 0.03) / 2)\n'
    '        P.rect(c, "li1", _s(gx["a6"] - hc - li5), pin0, cut0, pin1)   # q route, left piece (a6 side)\n'
    '        P.rect(c, "li1", cut1, pin0, cx["q"] + hl, pin1)              # q route, right piece (q strap side)\n'
    '    else:\n'
    '    ' + PLAN_Q_ROUTE)


def _spacing_edit(delta_um: float, patch_name: str) -> str:
    """The q route (li1 on the pin track, from the q poly contact on a6 to the q strap) widened downwards
    over its whole length until its gap to the li1 of the supply contact column between a6 and a7 (sup1,
    which runs down to the VGND rail; 0.21 um below the q route when this was written) is li.3 + delta_um."""
    if delta_um < 0:
        tag, gap = "BUG", f"_s(R.LI_S - {abs(delta_um):g})"
        what = (f"    # gap to the li1 of the supply column sup1 below it (to VGND) is li.3 - {abs(delta_um):g} um:\n"
                "    # Magic and the KLayout deck must both report li.3.\n")
    else:
        tag, gap = "CHANGE", "R.LI_S"
        what = ("    # gap to the li1 of the supply column sup1 below it (to VGND) is exactly li.3, the just-inside\n"
                "    # case of tests/cases/dmg_spacing_cut.patch: both DRC gates must still pass.\n")
    return (Q_ROUTE +
            f"    # DELIBERATE TEST {tag} (tests/cases/{patch_name}): the q route's li1 is widened downwards until its\n"
            + what +
            f"    gap = {gap}\n"
            f"    P.rect(c, \"li1\", _s(gx[\"a6\"] - hc - li5), _s(ync + hc + li5 + gap), cx[\"q\"] + hl, pin0)\n")


FEEDBACK_CUT = (
    '    # DELIBERATE TEST BUG (tests/cases/dmg_feedback_cut.patch): the q route is drawn in two pieces with a\n'
    '    # gap of li.3 + 0.03 um over column a7, so the q poly contact on a6 (the input of the feedback 3-state\n'
    '    # inverter, gates of P5A and N5A) no longer reaches the q strap: the feedback path into m is cut.\n'
    '    cut0, cut1 = _s(gx["a7"] - (R.LI_S + 0.03) / 2), _s(gx["a7"] + (R.LI_S + 0.03) / 2)\n'
    '    P.rect(c, "li1", _s(gx["a6"] - hc - li5), pin0, cut0, pin1)       # q route, left piece (a6 side)\n'
    '    P.rect(c, "li1", cut1, pin0, cx["q"] + hl, pin1)                  # q route, right piece (q strap side)\n')

CONTACT_REMOVED = (
    PIN_TRACK_CONTACTS +
    '    # DELIBERATE TEST BUG (tests/cases/dmg_contact_removed.patch): the licon of the poly contact on column\n'
    '    # a3, drawn just above, is erased (its poly pad and npc stay). That licon is the only contact of net D:\n'
    '    # it alone joins the D pin\'s li1 to the poly of a3, the gates of P3A and N3A. Without it D is open.\n'
    '    import klayout.db as kdb\n'
    '    from tech.layers import pair\n'
    '    lic = c.shapes(c.kcl.layer(*pair("licon1")))\n'
    '    xa3, yp, hh = round(gx["a3"] * 1000), round(y_pin * 1000), round(R.LICON_W / 2 * 1000)\n'
    '    gone = [s for s in lic.each() if s.box == kdb.Box(xa3 - hh, yp - hh, xa3 + hh, yp + hh)]\n'
    '    assert len(gone) == 1, f"expected one licon at a3 on the pin track, found {len(gone)}"\n'
    '    lic.erase(gone[0])\n')


def l_nfet() -> float:
    """The spec's l_nfet of the weak latch (devices.latch_weak), um."""
    import yaml
    return float(yaml.safe_load((ROOT / "spec" / "library.yaml").read_text())["devices"]["latch_weak"]["l_nfet"])


def _l_edit(sign: int, patch_name: str) -> str:
    """The n gate on column oA1 (device N6A of the output stack) drawn one 5 nm grid step longer (sign +1) or
    shorter (sign -1) than the spec's l_nfet, in the layout only; the CDL keeps the spec's L."""
    word, ln = ("longer" if sign > 0 else "shorter"), l_nfet()
    return ("        # DELIBERATE TEST BUG (tests/cases/" + patch_name + "): the n gate on column oA1 (device N6A) is drawn\n"
            f"        # one 5 nm grid step {word} than the spec's l_nfet ({ln:.3f} -> {ln + sign * L_STEP_UM:.3f} um, "
            f"{sign * L_STEP_UM / ln * 100:+.1f}%),\n"
            f"        # past the netgen setup's 1% tolerance; the CDL keeps {ln:.3f}. LVS must fail; the design rules hold.\n"
            f"        _gate(x, lnx[col] + ({sign * L_STEP_UM:+g} if col == \"oA1\" else 0), "
            "ybar_b[0] if nb == \"bar\" else yn_end, yn_stub)\n")


# --- the logic gates' layout sources: the input pins, and the AOI22's n diffusion strip ----------------------
A22OI = "llsc__a22oi_1"
O21AI = "llsc__o21ai_1"
A22OI_SRC = f"cells/{A22OI}/{A22OI}.py"
O21AI_SRC = f"cells/{O21AI}/{O21AI}.py"
A22OI_PIN = ('        P.pin(c, name, "li1", S.snap(b0), pb[0], S.snap(b1), pb[1], '
             'text_xy=(h["tracks"][i], met1_track_y(K_PIN)))\n')
O21AI_PIN = '        P.pin(c, name, "li1", a, r0, b, r1, text_xy=(p["access"][name], yc))\n'
A22OI_NDIFF = ('    nr = S.strip(c, "nfet", X, v["yn0"], z["wn"], ln, {},\n'
               '                 poly_ext_top=S.snap(v["yp0"] - R.POLY_EXT_GATE - v["yn1"]), poly=False)\n')
SERIES_SLOT_UM = 0.10            # the gap cut into the n diffusion in the middle of the series node na


def _pins_exchanged(anchor: str, patch_name: str) -> str:
    """The input-pin line of a gate's layout source with the names A1 and B1 exchanged: the pin shape and label
    drawn on A1's poly contact are named B1, and those on B1's are named A1 (the other pins keep theirs)."""
    ind = anchor[:len(anchor) - len(anchor.lstrip())]
    return (f"{ind}# DELIBERATE TEST BUG (tests/cases/{patch_name}): the input pins A1 and B1 are exchanged: the pin\n"
            f"{ind}# shape and label on A1's poly contact are named B1, and those on B1's are named A1.\n"
            + anchor.replace("P.pin(c, name,", 'P.pin(c, {"A1": "B1", "B1": "A1"}.get(name, name),'))


SERIES_CUT = (
    '    # DELIBERATE TEST BUG (tests/cases/dmg_a22oi_series_cut.patch): the n diffusion strip is drawn in two\n'
    f'    # pieces, {SERIES_SLOT_UM} um apart in the middle of the series node na between the A2 and A1 gates: MNA2 and MNA1\n'
    '    # keep their own drains, but nothing joins them, so the A1-A2 pull-down is open.\n'
    '    xm = S.snap((X[0] + X[1]) / 2)\n'
    '    ext = S.snap(v["yp0"] - R.POLY_EXT_GATE - v["yn1"])\n'
    f'    n1 = S.strip(c, "nfet", X[:1], v["yn0"], z["wn"], ln, {{}}, x1=S.snap(xm - {SERIES_SLOT_UM / 2:g}), '
    'poly_ext_top=ext, poly=False)\n'
    f'    nr = S.strip(c, "nfet", X[1:], v["yn0"], z["wn"], ln, {{}}, x0=S.snap(xm + {SERIES_SLOT_UM / 2:g}), '
    'poly_ext_top=ext, poly=False)\n'
    '    nr.gates = n1.gates + nr.gates\n')


class DmgPatchError(Exception):
    """An anchor was not found, or a patch could not be made."""


@dataclass
class Dmg:
    name: str           # patch file name (tests/cases/<name>)
    path: str           # repository file it changes
    test: str           # test file that applies it
    desc: str           # what the damage is and which gate must catch it (header text)
    edit: callable      # text -> damaged text
    kind: str = "bug"   # "bug" (a damage a gate must catch) or "change" (the just-inside twin of a damage)


def _pins_exchanged_dmg(cell: str, src: str, anchor: str, computes: str, what: str) -> Dmg:
    """The damage of tests/test_damage_gates.py that exchanges the input pins A1 and B1 of the gate cell (its
    layout source src, the pin line anchor); computes: the function the damaged layout computes."""
    name = f"dmg_{cell.split('__')[1].rsplit('_', 1)[0]}_a1_b1_exchanged.patch"
    return Dmg(name, src, "tests/test_damage_gates.py",
               f"the layout of {cell} has its input pins A1 and B1 exchanged (the pin shape and label on A1's poly "
               f"contact named B1 and the other way round), so the layout computes {computes}. LVS "
               "(signoff.lvs) must fail, and so must the functional simulation (char.functional) of the pex netlist "
               "extracted from the damaged layout.",
               lambda t: _replace_once(t, anchor, _pins_exchanged(anchor, name), what))


def _replace_once(text: str, old: str, new: str, what: str) -> str:
    n = text.count(old)
    if n != 1:
        raise DmgPatchError(f"make_dmg_patches: anchor for {what} found {n} times (expected once):\n{old}")
    return text.replace(old, new)


def _lef_shift(text: str) -> str:
    import re
    pat = re.escape(LEF_D_PORT).replace(re.escape("{rect}"), r"([0-9.]+) ([0-9.]+) ([0-9.]+) ([0-9.]+)")
    m = list(re.finditer(pat, text))
    if len(m) != 1:
        raise DmgPatchError("make_dmg_patches: pin D of the committed LEF does not hold exactly one PORT "
                         f"rectangle on li1 (found {len(m)} matches of the expected block)")
    x0, y0, x1, y1 = (float(v) for v in m[0].groups())
    new = f"{x0 + LEF_SHIFT_UM:.3f} {y0:.3f} {x1 + LEF_SHIFT_UM:.3f} {y1:.3f}"
    old_block = m[0].group(0)
    new_block = LEF_D_PORT.format(rect=new)
    return text[:m[0].start()] + new_block + text[m[0].end():] if old_block != new_block else text


def _lib_arc_values(text: str) -> tuple[int, int]:
    """Span (start, end) of the values ( ... ); text of cell_rise in the timing group of pin Z with
    related_pin "D" and timing_type combinational (the latch's D->Z arc)."""
    import re
    pz = re.search(r'^\s*pin \("Z"\) \{', text, re.M)
    if not pz:
        raise DmgPatchError('the tt Liberty has no pin ("Z")')
    for t in re.finditer(r'^\s*timing \(\) \{', text[pz.end():], re.M):
        start = pz.end() + t.end()
        nxt = re.search(r'^\s*timing \(\) \{|^\s*pin \(', text[start:], re.M)
        body = text[start:start + nxt.start()] if nxt else text[start:]
        if re.search(r'related_pin : "D";', body) and re.search(r"timing_type : combinational;", body):
            cr = re.search(r"cell_rise \([^)]*\) \{.*?values \((.*?)\);", body, re.S)
            if not cr:
                raise DmgPatchError("the D->Z timing group has no cell_rise values")
            return start + cr.start(1), start + cr.end(1)
    raise DmgPatchError("no timing group with related_pin D, timing_type combinational under pin Z")


def _lib_halve(text: str) -> str:
    """Halve the D->Z cell_rise entry at the table's first corner (row 0 = first input slew, column 0 = first
    load), the first point the re-simulation gate checks."""
    import re
    a, b = _lib_arc_values(text)
    rows = list(re.finditer(r'"([^"]*)"', text[a:b]))
    if len(rows) < 3:
        raise DmgPatchError(f"the D->Z cell_rise table has {len(rows)} rows, expected at least 3")
    r1 = rows[0]
    nums = list(re.finditer(r"[-+0-9.eE]+", r1.group(1)))
    if len(nums) < 3:
        raise DmgPatchError("the D->Z cell_rise table has fewer than 3 columns")
    n = nums[0]
    old = float(n.group(0))
    i0 = a + r1.start(1) + n.start()
    i1 = a + r1.start(1) + n.end()
    return text[:i0] + f"{old / 2:.6g}" + text[i1:]


def lib_halved_entry(text: str) -> tuple[float, float]:
    """(committed value, halved value) of the entry that dmg_liberty_delay_halved.patch halves."""
    import re
    a, b = _lib_arc_values(text)
    row = re.findall(r'"([^"]*)"', text[a:b])[0]
    v = float(re.findall(r"[-+0-9.eE]+", row)[0])
    return v, float(f"{v / 2:.6g}")


DAMAGES = [
    Dmg("dmg_spacing_cut.patch", LATCH, "tests/test_damage_drc.py and the array tests of "
        "tests/test_signoff_magic_drc.py, tests/test_signoff_klayout_drc.py",
        "one li1 spacing of llsc__dlxz_1 set 0.005 um below li.3 (tech/rules.py LI_S, 0.17 um): the q route "
        "is widened downwards until its gap to the li1 of the VGND contact column below it is 0.165 um. Both "
        "DRC gates (signoff.magic_drc and signoff.klayout_drc) must fail.",
        lambda t: _replace_once(t, Q_ROUTE, _spacing_edit(-0.005, "dmg_spacing_cut.patch"), "the q route")),
    Dmg("dmg_spacing_at_rule.patch", LATCH, "tests/test_damage_drc.py",
        "not a damage: the same shapes as dmg_spacing_cut.patch with the gap exactly at li.3 (0.17 um), the "
        "just-inside case of dmg_spacing_cut.patch; both DRC gates must pass.",
        lambda t: _replace_once(t, Q_ROUTE, _spacing_edit(0.0, "dmg_spacing_at_rule.patch"), "the q route"),
        kind="change"),
    Dmg("dmg_contact_removed.patch", LATCH, "tests/test_damage_lvs.py",
        "the licon of the poly contact on column a3 of llsc__dlxz_1 is removed: it is the only contact of "
        "net D (it joins the D pin's li1 to the gates of P3A and N3A), so D is open. A missing contact is not "
        "a DRC error: both DRC gates (signoff.magic_drc, signoff.klayout_drc) must pass on this copy, and LVS "
        "(signoff.lvs) must fail.",
        lambda t: _replace_once(t, PIN_TRACK_CONTACTS, CONTACT_REMOVED, "the pin-track poly contacts")),
    Dmg("dmg_feedback_cut.patch", LATCH, "tests/test_damage_lvs.py",
        "the latch feedback of llsc__dlxz_1 is cut in the layout: the li1 q route that carries q from the q "
        "strap to the poly contact of the feedback 3-state inverter (gates of P5A and N5A, column a6) is drawn "
        "in two pieces with a 0.2 um gap (above li.3, so both DRC gates must pass on this copy). LVS "
        "(signoff.lvs) must fail, and so must the functional simulation (char.functional) of the pex netlist "
        "extracted from the damaged layout.",
        lambda t: _replace_once(t, Q_ROUTE, FEEDBACK_CUT, "the q route")),
    Dmg("dmg_n6a_l_plus_5nm.patch", LATCH, "tests/test_damage_lvs_alone.py",
        "the layout of llsc__dlxz_1 draws the n gate of device N6A (column oA1 of tech/latch.py) one 5 nm grid step longer than "
        f"the spec's l_nfet: L {l_nfet() + L_STEP_UM:.3f} um against the CDL's {l_nfet():.3f} "
        f"({L_STEP_UM / l_nfet() * 100:+.1f}%, past the netgen setup's 1% tolerance; "
        "5 nm is the smallest change the grid allows). Both DRC gates, the XOR against the kit, the LEF gate "
        "and the functional simulation of the extracted netlist must pass on this copy; LVS (signoff.lvs) "
        "must fail.",
        lambda t: _replace_once(t, N_GATES, _l_edit(+1, "dmg_n6a_l_plus_5nm.patch"), "the n gates")),
    Dmg("dmg_n6a_l_minus_5nm.patch", LATCH, "tests/test_damage_lvs_alone.py",
        "the layout of llsc__dlxz_1 draws the n gate of device N6A (column oA1 of tech/latch.py) one 5 nm grid step shorter than "
        f"the spec's l_nfet: L {l_nfet() - L_STEP_UM:.3f} um against the CDL's {l_nfet():.3f} "
        f"({-L_STEP_UM / l_nfet() * 100:+.1f}%, past the netgen setup's 1% tolerance; "
        "5 nm is the smallest change the grid allows). Both DRC gates, the XOR against the kit, the LEF gate "
        "and the functional simulation of the extracted netlist must pass on this copy; LVS (signoff.lvs) "
        "must fail.",
        lambda t: _replace_once(t, N_GATES, _l_edit(-1, "dmg_n6a_l_minus_5nm.patch"), "the n gates")),
    Dmg("dmg_lef_pin_moved.patch", LATCH_LEF, "tests/test_damage_lef.py",
        f"in the committed LEF of llsc__dlxz_1 the PORT rectangle of pin D is moved {LEF_SHIFT_UM} um to the "
        "right, off the drawn D pin shape. The LEF gate (views.lef_gate) must fail.",
        _lef_shift),
    Dmg("dmg_liberty_delay_halved.patch", LATCH_LIB_TT, "tests/test_damage_liberty.py",
        "in the committed tt Liberty of llsc__dlxz_1 one delay is halved: cell_rise of the D->Z arc "
        "(pin Z, related_pin D, combinational) at the table's first corner (first input slew, first load). "
        "The regeneration gate (views.liberty_gate) and the re-simulation gate (char.indep.resim) must fail.",
        _lib_halve),
]

# the strong latch's copies (tests/test_damage_lef.py, tests/test_damage_liberty.py, tests/test_damage_lvs.py)
DAMAGES += [
    Dmg("dmg_dlxz_4_lef_pin_moved.patch", STRONG_LEF, "tests/test_damage_lef.py",
        f"in the committed LEF of llsc__dlxz_4 the PORT rectangle of pin D is moved {LEF_SHIFT_UM} um to the "
        "right, off the drawn D pin shape. The LEF gate (views.lef_gate) must fail.",
        _lef_shift),       # pin D's LEF block has the same form in both latches' LEF
    Dmg("dmg_dlxz_4_liberty_delay_halved.patch", STRONG_LIB_TT, "tests/test_damage_liberty.py",
        "in the committed tt Liberty of llsc__dlxz_4 one delay is halved: cell_rise of the D->Z arc "
        "(pin Z, related_pin D, combinational) at the table's first corner (first input slew, first load). "
        "The regeneration gate (views.liberty_gate) and the re-simulation gate (char.indep.resim) must fail.",
        _lib_halve),
    Dmg("dmg_dlxz_4_feedback_cut.patch", LATCH_PLAN, "tests/test_damage_lvs.py",
        "the latch feedback of llsc__dlxz_4 is cut in the layout (the plan both latch drives share, for the "
        "strong latch only): the li1 q route that carries q from the q strap to the poly contact of the "
        "feedback 3-state inverter (gates of P5A and N5A, column a6) is drawn in two pieces with a 0.2 um gap "
        "(above li.3, so both DRC gates must pass on this copy). LVS (signoff.lvs) must fail, and so must the "
        "functional simulation (char.functional) of the pex netlist extracted from the damaged layout.",
        lambda t: _replace_once(t, PLAN_Q_ROUTE, STRONG_FEEDBACK_CUT, "the q route of the latch plan")),
]

DAMAGES += [
    Dmg(f"dmg_pairs_missing_{kind}.patch", PAIRS, "tests/test_signoff_place.py and the pairs tests of "
        "tests/test_signoff_magic_drc.py, tests/test_signoff_klayout_drc.py",
        f"the pairs array leaves out the segment {PAIR_DROPS[kind][1]} of the list's first pair {{X, Y}}, in both "
        "row kinds: the pairs gates (signoff.place, signoff.magic_drc, signoff.klayout_drc with --pairs) must fail "
        "naming that meeting, unflipped and flipped.",
        (lambda k: lambda t: _replace_once(t, PAIR_SEGMENTS, _pairs_drop(k), "the segments of a pair"))(kind))
    for kind in PAIR_DROPS
] + [
    Dmg("dmg_pairs_missing_flipped.patch", PAIRS, "tests/test_signoff_place.py",
        "the pairs array leaves the segment at half the list out of the flipped rows (it stays in an unflipped "
        "row): the pairs gate must fail naming that meeting '(flipped row)' only.",
        lambda t: _replace_once(t, PAIR_ODD_ROWS, PAIR_ODD_DROP, "the flipped rows of the pairs array")),
    Dmg("dmg_pairs_conb_past_edge.patch", CONB, "the pairs tests of tests/test_signoff_magic_drc.py and "
        "tests/test_signoff_klayout_drc.py",
        f"llsc__conb_1's LO column li1 is widened right to {PAST_EDGE_UM} um past the cell's right edge (a shape "
        "past its edge): clean inside the cell, li.3 against a neighbour (or tap) whose li1 lies within "
        f"li.3 + {PAST_EDGE_UM} um of its side there. Both DRC gates on the pairs array must fail, naming only "
        "segments that hold the tie cell, and not the one where its right side meets the weak latch's right side.",
        lambda t: _replace_once(t, CONB_LO_COLUMN, CONB_PAST_EDGE, "the tie cell's LO column")),
]

# the logic gates' copies (tests/test_damage_gates.py)
DAMAGES += [
    _pins_exchanged_dmg(A22OI, A22OI_SRC, A22OI_PIN, "Y = !((B1 & A2) | (A1 & B2))", "the AOI22's input pins"),
    _pins_exchanged_dmg(O21AI, O21AI_SRC, O21AI_PIN, "Y = !((B1 | A2) & A1)", "the OAI21's input pins"),
    Dmg("dmg_a22oi_series_cut.patch", A22OI_SRC, "tests/test_damage_gates.py",
        "the series node na between the two nfets of the AOI22's A1-A2 pull-down (plain diffusion between the "
        f"A2 and A1 gates) is cut: the n diffusion strip is drawn in two pieces {SERIES_SLOT_UM} um apart there, "
        "so with A1 = A2 = 1 and B1, B2 not both 1 nothing drives Y. LVS (signoff.lvs) must fail, and so must "
        "the functional simulation (char.functional) of the pex netlist extracted from the damaged layout. "
        "(The slot is narrower than diff/tap.3 and leaves less than poly.7 of diffusion past each gate: both DRC "
        "gates fail on it too, KLayout's deck on difftap.3, Magic on both rules; not run by the test.)",
        lambda t: _replace_once(t, A22OI_NDIFF, SERIES_CUT, "the AOI22's n diffusion strip")),
]


def make_patch(d: Dmg, root: Path = ROOT) -> str:
    """The text of one patch, made from the current file under root."""
    old = (root / d.path).read_text()
    new = d.edit(old)
    if new == old:
        raise DmgPatchError(f"make_dmg_patches: {d.name} changes nothing in {d.path}")
    with tempfile.TemporaryDirectory() as td:
        a, b = Path(td) / "a", Path(td) / "b"
        a.write_text(old)
        b.write_text(new)
        r = subprocess.run(["diff", "-u", "--label", f"a/{d.path}", "--label", f"b/{d.path}", str(a), str(b)],
                           capture_output=True, text=True)
    if r.returncode != 1 or not r.stdout.startswith(f"--- a/{d.path}"):
        raise DmgPatchError(f"make_dmg_patches: diff -u failed for {d.name}: {r.stderr}")
    head = (f"# Deliberate test {d.kind} ({d.test}): {d.desc}\n"
            "# Applied by the test to a copy of the repository, never to the project itself.\n"
            "# Made by tests/cases/make_dmg_patches.py from the current file (re-run it after a change there).\n")
    return head + r.stdout


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--check", action="store_true",
                    help="compare the written patches with freshly made ones; exit 1 on any difference")
    a = ap.parse_args(argv)
    bad = []
    for d in DAMAGES:
        try:
            text = make_patch(d)
        except DmgPatchError as e:
            print(e)
            return 1
        p = CASES / d.name
        if a.check:
            if not p.is_file() or p.read_text() != text:
                bad.append(d.name)
                print(f"not current: {p}")
        else:
            p.write_text(text)
            print(f"wrote {p}")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
