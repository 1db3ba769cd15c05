"""LVS alone fails the W/L and port-order damage: on the same damaged copy every other layout gate passes.

Design request, paragraph "the CI check": "CI also damages a copy in two more ways, and LVS alone must fail
each: one device's W or L just past the setup's tolerance, and two ports swapped in the subcircuit line."
Seven damaged copies of llsc__dlxz_1, each built once per session (damage_helpers.damaged_copy):

Five change the CDL (cells/llsc__dlxz_1/llsc__dlxz_1.cdl) only: tests/cases/lvs_dlxz_1_*.patch (written by
`.venv/bin/python tests/signoff_helpers.py`):
  - w_plus_1p1, w_minus_1p1, l_plus_1p1, l_minus_1p1: W or L of device XN6A times 1.011 or 0.989 (the netgen
    setup's tolerance is 1%);
  - ports_swapped: D and GATE exchanged in the .SUBCKT line.
  The layout is rebuilt in each copy from the cell source (python -m tech.build), which takes the device
  sizes from spec/library.yaml, not from the CDL: test_cdl_copy_layout_is_the_products shows the rebuilt GDS
  has the product's shapes and labels on every layer (build/gds/). So the layout gates below see the
  product's layout on these copies.
Two change the layout only: tests/cases/dmg_n6a_l_plus_5nm.patch and dmg_n6a_l_minus_5nm.patch (written by
tests/cases/make_dmg_patches.py) draw the n gate of N6A one 5 nm grid step longer or shorter than the spec's
l_nfet (+-2.8% at 0.18 um; 5 nm is the smallest change the grid allows); the CDL keeps the spec's L.
test_layout_copy_changes_poly_only shows the rebuilt GDS differs from the product's on poly alone. No copy
draws a device's W past the tolerance in the layout (the list of what is not met says so).

On each copy:
  - signoff.magic_drc, signoff.klayout_drc (the latch between tap cells and in an array), signoff.xor_kit
    (against the kit's sky130_fd_sc_hd cells) and views.lef_gate (the committed LEF against the copy's
    rebuilt GDS) read the layout only: each must pass;
  - signoff.extract --mode pex reads the CDL for its device count only (24 in every copy) and writes the
    extracted netlist with the spec's pin order; char.functional --pex simulates that netlist at the spec's
    functional corners (on the layout copies, with N6A's L changed): it must pass;
  - signoff.lvs compares the extracted layout with the CDL: it must fail, naming what was planted (W/L: a
    property error of N6A on that parameter; ports: the gate's port-order check, netgen alone matches pins
    by name).
Each gate's result on each copy writes one line to build/reports/damage.txt (conftest.record_pass for the
gates that must pass, conftest.record_damage for LVS). The tests run in that order: the gates that must
pass on every copy first, then LVS.

The strong latch llsc__dlxz_4 and the logic gates NAND2, AOI22 and OAI21 have the same CDL copies
(tests/cases/lvs_<cell>_*.patch): LVS alone runs on them, in tests/test_signoff_lvs_llsc.py
(test_alone_patched_cdl_past_tolerance_fails and test_alone_patched_cdl_within_tolerance_passes).

Needs build/gds/ (both latches, tap and fill; make cells) and $PDK_ROOT. Run time: about 6 minutes on 2 cores
(per copy: the latch build about 6 s, Magic DRC about 4 s, KLayout DRC about 8 s, XOR and LEF gate about
1 s each, extraction about 2 s, the functional simulation about 30 s with its two corners side by side, LVS
about 1 s).
"""
import klayout.db as db
import pytest

from conftest import PY, ROOT, record_damage, record_pass, run
from damage_helpers import LATCH, PLACE_ARGS, damaged_copy, gate_verdict, require_build
from signoff_helpers import LVS_PATCH_CASES, failed, gate, hd_gds, lvs_patch_name, passed

DEVICE = "N6A"                   # the device the W/L copies change (XN6A in the CDL)
LAYOUT_PATCHES = {"l_drawn_plus_5nm": ("dmg_n6a_l_plus_5nm.patch", "layout N6A L +5 nm"),
                  "l_drawn_minus_5nm": ("dmg_n6a_l_minus_5nm.patch", "layout N6A L -5 nm")}


def _copies() -> dict:
    """id -> (patch, fault text for the damage list, view it changes, LVS parameter or 'ports')."""
    out = {}
    for suffix, param, factor, ok in LVS_PATCH_CASES:
        if ok:
            continue
        patch = lvs_patch_name(LATCH, suffix)
        what = "CDL ports D<->GATE" if param == "ports" else f"CDL XN6A {param.upper()} x{factor}"
        out[suffix] = (patch, f"{patch.removesuffix('.patch')}: {what}", "cdl", param)
    for k, (patch, what) in LAYOUT_PATCHES.items():
        out[k] = (patch, f"{patch.removesuffix('.patch')}: {what}", "layout", "l")
    return out


COPIES = _copies()
IDS = list(COPIES)
CDL_IDS = [k for k in IDS if COPIES[k][2] == "cdl"]
LAYOUT_IDS = [k for k in IDS if COPIES[k][2] == "layout"]
FUNCTIONAL_TIMEOUT_S = 1800      # safety net; a time-out fails the test (conftest.run)
POLY = (66, 20)


def copy_of(tmp_path_factory, key: str):
    require_build([f"gds/{LATCH}.gds"])
    return damaged_copy(tmp_path_factory, COPIES[key][0])


def layout_dump(gds) -> dict:
    """{(layer, datatype): (merged polygons, sorted label texts)} of the latch, flattened, in dbu."""
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(LATCH)
    out = {}
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        reg = db.Region(top.begin_shapes_rec(li)).merged()
        texts = sorted((t.string, t.x, t.y) for t in db.Texts(top.begin_shapes_rec(li)).each())
        if not reg.is_empty() or texts:
            out[(info.layer, info.datatype)] = (reg, texts)
    return out


def changed_layers(copy) -> list:
    """The (layer, datatype) pairs on which the copy's rebuilt latch GDS differs from the product's."""
    mine = layout_dump(copy / "build" / "gds" / f"{LATCH}.gds")
    prod = layout_dump(ROOT / "build" / "gds" / f"{LATCH}.gds")
    return sorted(ld for ld in set(mine) | set(prod)
                  if ld not in mine or ld not in prod
                  or not (mine[ld][0] ^ prod[ld][0]).is_empty() or mine[ld][1] != prod[ld][1])


@pytest.mark.parametrize("key", CDL_IDS)
def test_cdl_copy_layout_is_the_products(tmp_path_factory, key):
    """A CDL copy changes the CDL only: its rebuilt latch GDS has the product's shapes and labels."""
    assert changed_layers(copy_of(tmp_path_factory, key)) == []


@pytest.mark.parametrize("key", LAYOUT_IDS)
def test_layout_copy_changes_poly_only(tmp_path_factory, key):
    """A layout copy changes the poly of the latch and nothing else (its CDL is the product's)."""
    copy = copy_of(tmp_path_factory, key)
    assert changed_layers(copy) == [POLY]
    cdl = f"cells/{LATCH}/{LATCH}.cdl"
    assert (copy / cdl).read_text() == (ROOT / cdl).read_text()


def _drc(copy, module):
    return gate(module, ["--cell", LATCH, *PLACE_ARGS], copy)


def _xor(copy):
    return gate("xor_kit", ["--cell", LATCH, "--kit-gds", str(hd_gds())], copy)


def _lef(copy):
    return run([PY, "-m", "views.lef_gate", LATCH], cwd=copy, timeout=600)


def _functional(copy):
    rc, out = gate("extract", ["--cell", LATCH, "--mode", "pex"], copy)
    if not passed(rc, out):
        return rc, "extraction of the copy's layout failed: " + out
    pex = copy / "build" / "pex" / f"{LATCH}.spice"
    rc, out = run([PY, "-m", "char.functional", "--cell", LATCH, "--pex"], cwd=copy, timeout=FUNCTIONAL_TIMEOUT_S)
    # the decks it ran must have read the copy's own pex netlist (one run folder per functional corner)
    decks = sorted((copy / "build" / "char" / LATCH).glob("*/functional/deck.sp"))
    if not decks or any(f".include {pex}" not in d.read_text() for d in decks):
        return 1, f"FAIL the functional decks do not include the copy's pex netlist {pex}\n" + out
    return rc, out


GATES = [
    ("signoff.magic_drc", lambda c: _drc(c, "magic_drc")),
    ("signoff.klayout_drc", lambda c: _drc(c, "klayout_drc")),
    ("signoff.xor_kit", _xor),
    ("views.lef_gate", _lef),
    ("char.functional --pex", _functional),
]


@pytest.mark.parametrize("name,run_gate", GATES, ids=[g[0] for g in GATES])
@pytest.mark.parametrize("key", IDS)      # closest to the function: one copy's gates run together
def test_other_gates_pass(tmp_path_factory, key, name, run_gate):
    copy = copy_of(tmp_path_factory, key)
    rc, out = run_gate(copy)
    ok = passed(rc, out)
    seen = "layout = the product's" if COPIES[key][2] == "cdl" else f"layout changed: {DEVICE} L"
    record_pass(COPIES[key][1], name, ok, f"{seen} | " + gate_verdict(out))
    assert ok, out


@pytest.mark.parametrize("key", IDS)
def test_lvs_fails(tmp_path_factory, key):
    copy = copy_of(tmp_path_factory, key)
    param = COPIES[key][3]
    rc, out = gate("lvs", ["--cell", LATCH], copy)
    if param == "ports":
        why = "not the spec's pin list"
        named = why in out
    else:
        why = f"property errors on {DEVICE} {param.upper()}"
        # netgen's JSON pairs the layout device with the CDL's, e.g. [".._01v8:N6A", [["l", "0.18"]]]
        named = "property errors" in out and f'nfet_01v8:{DEVICE}", [["{param}",' in out
    caught = failed(rc, out) and named
    record_damage(COPIES[key][1], "signoff.lvs", caught,
                  (f"gate failed naming {why} | " if caught else "") + gate_verdict(out))
    assert caught, out
    if param == "ports":
        report = (copy / "build" / "signoff" / "lvs" / LATCH / "lvs_report.txt").read_text()
        assert "Final result: Circuits match uniquely." in report      # netgen alone did not notice
