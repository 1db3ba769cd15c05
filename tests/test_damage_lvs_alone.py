"""LVS alone fails the W/L and port-order damage: on the same damaged copy every other layout gate passes.

Design request, paragraph "the CI check": "CI also damages a copy in two more ways, and LVS alone must fail
each: one device's W or L just past the setup's tolerance, and two ports swapped in the subcircuit line."
The copies (tests/cases/lvs_dlxz_1_*.patch, written by `.venv/bin/python tests/signoff_helpers.py`):
  - w_plus_1p1, w_minus_1p1, l_plus_1p1, l_minus_1p1: W or L of device XN6A of llsc__dlxz_1 times 1.011 or
    0.989 in the CDL (the netgen setup's tolerance is 1%);
  - ports_swapped: D and GATE exchanged in the CDL's .SUBCKT line.

Which view each copy changes: the CDL (cells/llsc__dlxz_1/llsc__dlxz_1.cdl) only. The layout is rebuilt in
each copy from the cell source (python -m tech.build, damage_helpers.damaged_copy), which takes the device
sizes from spec/library.yaml, not from the CDL; test_layout_is_unchanged shows the rebuilt GDS equals the
one of the product (build/gds/, same shapes and labels on every layer). So, on each copy:
  - signoff.magic_drc, signoff.klayout_drc (the latch between tap cells and in an array), signoff.xor_kit
    (against the kit's sky130_fd_sc_hd cells) and views.lef_gate (the committed LEF against the copy's
    rebuilt GDS) read the layout only and see the product's layout: each must pass;
  - signoff.extract --mode pex reads the CDL for its device count only (24 in every copy) and writes the
    extracted netlist with the spec's pin order, and char.functional --pex simulates that netlist at the
    spec's functional corners: it sees the product's extracted latch and must pass;
  - signoff.lvs compares the extracted layout with the CDL: it must fail (W/L: netgen's property errors;
    ports: the gate's port-order check, netgen alone matches pins by name).
Each gate's result on each copy writes one line to build/reports/damage.txt (conftest.record_pass for the
gates that must pass, conftest.record_damage for LVS). The tests run in that order: the passing gates on
every copy first, then LVS.

Needs build/gds/ (latch, tap and fill; make cells) and $PDK_ROOT. Run time: about 5 minutes on 2 cores
(per copy: the latch build about 6 s, Magic DRC about 4 s, KLayout DRC about 7 s, XOR and LEF gate a few
seconds, extraction about 1 s, the functional simulation about 35 s with its two corners side by side, LVS
about 1 s).
"""
import klayout.db as db
import pytest

from conftest import PY, ROOT, record_damage, record_pass, run
from damage_helpers import LATCH, PLACE_ARGS, damaged_copy, gate_verdict, require_build
from signoff_helpers import LVS_PATCH_CASES, failed, gate, hd_gds, lvs_patch_name, passed

CASES = [(s, p, f) for s, p, f, ok in LVS_PATCH_CASES if not ok]          # the damaged copies
IDS = [s for s, _, _ in CASES]
FUNCTIONAL_TIMEOUT_S = 1800      # safety net; a time-out fails the test (conftest.run)


def patch_of(suffix: str) -> str:
    return lvs_patch_name(LATCH, suffix)


def fault(suffix: str, param: str, factor) -> str:
    what = "CDL ports D<->GATE" if param == "ports" else f"CDL XN6A {param.upper()} x{factor}"
    return f"{patch_of(suffix).removesuffix('.patch')}: {what}"


def copy_of(tmp_path_factory, suffix: str):
    require_build([f"gds/{LATCH}.gds"])
    return damaged_copy(tmp_path_factory, patch_of(suffix))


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


@pytest.mark.parametrize("suffix,param,factor", CASES, ids=IDS)
def test_layout_is_unchanged(tmp_path_factory, suffix, param, factor):
    """The copy changes the CDL only: its rebuilt latch GDS has the product's shapes and labels."""
    copy = copy_of(tmp_path_factory, suffix)
    mine = layout_dump(copy / "build" / "gds" / f"{LATCH}.gds")
    prod = layout_dump(ROOT / "build" / "gds" / f"{LATCH}.gds")
    assert sorted(mine) == sorted(prod), f"layers differ: {sorted(mine)} != {sorted(prod)}"
    for ld in prod:
        assert (mine[ld][0] ^ prod[ld][0]).is_empty(), f"layer {ld} differs from the product's"
        assert mine[ld][1] == prod[ld][1], f"labels on {ld} differ from the product's"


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
@pytest.mark.parametrize("suffix,param,factor", CASES, ids=IDS)      # closest: one copy's gates together
def test_other_gates_pass(tmp_path_factory, suffix, param, factor, name, run_gate):
    copy = copy_of(tmp_path_factory, suffix)
    rc, out = run_gate(copy)
    ok = passed(rc, out)
    record_pass(fault(suffix, param, factor), name, ok, "layout = the product's | " + gate_verdict(out))
    assert ok, out


@pytest.mark.parametrize("suffix,param,factor", CASES, ids=IDS)
def test_lvs_fails(tmp_path_factory, suffix, param, factor):
    copy = copy_of(tmp_path_factory, suffix)
    rc, out = gate("lvs", ["--cell", LATCH], copy)
    why = "not the spec's pin list" if param == "ports" else "property errors"
    caught = failed(rc, out) and why in out
    record_damage(fault(suffix, param, factor), "signoff.lvs", caught,
                  (f"gate failed naming {why} | " if caught else "") + gate_verdict(out))
    assert caught, out
    if param == "ports":
        report = (copy / "build" / "signoff" / "lvs" / LATCH / "lvs_report.txt").read_text()
        assert "Final result: Circuits match uniquely." in report      # netgen alone did not notice
