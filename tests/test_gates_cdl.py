"""The logic gates' CDL schematics against the spec's sizes (the checker: gate_helpers.cdl_faults).

Every gate (a cell of spec devices.gate_widths with a layout source) must have a CDL whose devices are the
spec's nfet model at devices.gate_widths.<cell>.nfet and devices.gates.l_nfet, and the spec's pfet model at
.pfet and l_pfet, one nfet and one pfet per input. The layout source reads the same keys and LVS compares the
layout with the CDL, so a sizing change in the spec that leaves the CDL behind fails here (LVS alone would let
a change inside its tolerance through). No size is stated here: the damaged cases are derived from the
committed CDL and spec.
Cases that must fail, for each gate: one device's w and one device's l 0.005 um (one grid step) above and
below the spec's, for the nfet and for the pfet; the spec's value moved 0.005 um up and down with the CDL
kept (every device of that kind named); one nfet and one pfet removed; one nfet and one pfet added (gated by
the output); a model named nokit; a device line
with w garbled, with w missing, with "w:" for "w="; the subcircuit renamed; no device line; the pfets
removed; the spec without the cell's widths; the CDL file missing.
Run time: under a second (no tool runs).
"""
import copy
import re

import pytest
from gate_helpers import GATES, SPEC, cdl_devices, cdl_faults, cdl_path, cell_faults

from conftest import ROOT, record_damage


def test_the_three_gates_are_checked():
    assert {"llsc__nand2_1", "llsc__o21ai_1", "llsc__a22oi_1"} <= set(GATES), GATES


@pytest.mark.parametrize("cell", GATES)
def test_committed_cdl_has_the_spec_sizes(cell):
    assert cell_faults(ROOT, SPEC, cell) == []


def _text(cell):
    return cdl_path(ROOT, cell).read_text()


def _lines_of(text, cell, kind):
    """The CDL lines of the devices of one kind (the spec's model), in file order."""
    names = [d[0] for d in cdl_devices(text, cell) if d[2] == SPEC["devices"][kind]]
    return [next(l for l in text.splitlines() if l.split()[:1] == [n]) for n in names]


@pytest.mark.parametrize("cell", GATES)
@pytest.mark.parametrize("kind", ["nfet", "pfet"])
@pytest.mark.parametrize("param", ["w", "l"])
@pytest.mark.parametrize("delta", [+0.005, -0.005])
def test_cdl_value_just_past_fails(cell, kind, param, delta):
    """One device's w or l one grid step off in the CDL: that device alone is named."""
    text = _text(cell)
    line = _lines_of(text, cell, kind)[-1]
    m = re.search(rf"\b{param}=(\S+)", line)
    bad_line = line[:m.start(1)] + f"{round(float(m.group(1)) + delta, 3):g}" + line[m.end(1):]
    faults = cdl_faults(text.replace(line, bad_line, 1), SPEC, cell)
    assert len(faults) == 1 and faults[0].startswith(f"{line.split()[0]}: {kind} {param}="), faults


@pytest.mark.parametrize("cell", GATES)
@pytest.mark.parametrize("kind", ["nfet", "pfet"])
@pytest.mark.parametrize("param", ["w", "l"])
@pytest.mark.parametrize("delta", [+0.005, -0.005])
def test_spec_moved_with_cdl_kept_fails(cell, kind, param, delta):
    """The spec's value moved one grid step (as a sizing study would) with the CDL kept: every device of that
    kind is named."""
    sp = copy.deepcopy(SPEC)
    d = sp["devices"]
    if param == "l":
        d["gates"][f"l_{kind}"] = round(float(d["gates"][f"l_{kind}"]) + delta, 3)
    else:
        d["gate_widths"][cell][kind] = round(float(d["gate_widths"][cell][kind]) + delta, 3)
    text = _text(cell)
    faults = cdl_faults(text, sp, cell)
    n = len(_lines_of(text, cell, kind))
    assert n >= 1 and len(faults) == n, faults
    assert all(f": {kind} {param}=" in f for f in faults), faults


def _remove_first(kind):
    def damage(text, cell):
        return text.replace(_lines_of(text, cell, kind)[0] + "\n", "", 1)
    return damage


def _on_first_pfet(fn):
    def damage(text, cell):
        line = _lines_of(text, cell, "pfet")[0]
        return text.replace(line, fn(line), 1)
    return damage


def _add_on_output(kind):
    def damage(text, cell):
        line = _lines_of(text, cell, kind)[0]
        tok = line.split()
        tok[0], tok[2] = "XADDED", str(SPEC["cells"][cell]["outputs"][0])
        return text.replace(line, line + "\n" + " ".join(tok), 1)
    return damage


DAMAGES = {
    "nfet_removed": (_remove_first("nfet"), "gates 0 nfets"),
    "pfet_removed": (_remove_first("pfet"), "gates 0 pfets"),
    "nfet_added": (_add_on_output("nfet"), "nfets, expected"),
    "pfet_added": (_add_on_output("pfet"), "pfets, expected"),
    "model_nokit": (_on_first_pfet(lambda l: l.replace(SPEC["devices"]["pfet"], "nokit_pfet")), "model nokit_pfet"),
    "w_garbled": (_on_first_pfet(lambda l: re.sub(r" w=\S+", " w=0.8x4", l)), "does not read"),
    "w_missing": (_on_first_pfet(lambda l: re.sub(r" w=\S+", "", l)), "does not read"),
    "w_colon": (_on_first_pfet(lambda l: l.replace(" w=", " w:")), "does not read"),
    "subckt_renamed": (lambda t, c: t.replace(f".SUBCKT {c} ", ".SUBCKT renamed_cell ", 1), "no .SUBCKT"),
    "no_devices": (lambda t, c: "\n".join(l for l in t.splitlines() if not l.startswith("X")), "holds no device"),
    "pfets_removed": (lambda t, c: "\n".join(l for l in t.splitlines() if l not in _lines_of(t, c, "pfet")),
                      "gates 0 pfets"),
}


@pytest.mark.parametrize("cell", GATES)
@pytest.mark.parametrize("damage", sorted(DAMAGES))
def test_damaged_cdl_fails(cell, damage):
    fn, words = DAMAGES[damage]
    text = _text(cell)
    bad = fn(text, cell)
    assert bad != text, damage
    faults = cdl_faults(bad, SPEC, cell)
    record_damage(f"gates_cdl_{cell}_{damage}", "gate_helpers.cdl_faults", bool(faults), "; ".join(faults)[:120])
    assert faults and any(words in f for f in faults), faults


@pytest.mark.parametrize("cell", GATES)
def test_spec_without_the_cells_widths_fails(cell):
    sp = copy.deepcopy(SPEC)
    del sp["devices"]["gate_widths"][cell]
    faults = cdl_faults(_text(cell), sp, cell)
    assert len(faults) == 1 and faults[0].startswith("spec lacks"), faults


@pytest.mark.parametrize("cell", GATES)
def test_missing_cdl_fails(tmp_path, cell):
    assert cell_faults(tmp_path, SPEC, cell) == [f"CDL missing: {cdl_path(tmp_path, cell)}"]
