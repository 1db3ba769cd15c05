"""The logic gates' CDL schematics state w and l literally; these tests hold them to the specification.

For every cell of spec devices.gate_widths that has a layout source (cells/<cell>/<cell>.py), its CDL
cells/<cell>/<cell>.cdl must hold at least one device, each device line must read (instance, four nodes, model,
w=, l=), each model must be the spec's devices.nfet or devices.pfet, and each device's w and l must equal the
spec's: nfet w = devices.gate_widths.<cell>.nfet, l = devices.gates.l_nfet; pfet w = .pfet, l = devices.gates.l_pfet.
The layout source reads the same keys, and LVS compares layout with CDL; so a sizing change in the spec that
leaves the CDL behind fails here (and in LVS), never silently.
Cases that must fail, on the NAND2's CDL and spec: each device kind's w and l just past the spec's value on each
side (+-0.005 um, one device changed), the spec's value changed on each side with the CDL kept, a device line
whose w is missing, a model that is not the spec's, a CDL with no device, and a missing CDL.
Run time: under a second (no tool runs)."""
import re

import pytest
import yaml

from conftest import ROOT

SPEC_PATH = ROOT / "spec" / "library.yaml"
NAND2 = "llsc__nand2_1"
DEVICE = re.compile(r"^([XM]\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+w=(\S+)\s+l=(\S+)\s*$", re.I)


def cdl_devices(text: str, cell: str) -> list:
    """(instance, model, w, l) of every device line of subcircuit `cell`; ValueError on a device line that does
    not read, on a missing subcircuit, or on a subcircuit with no device."""
    out, inside, seen = [], False, False
    for n, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        low = line.lower()
        if low.startswith(".subckt"):
            inside = line.split()[1] == cell
            seen = seen or inside
            continue
        if low.startswith(".ends"):
            inside = False
            continue
        if not inside:
            continue
        m = DEVICE.match(line)
        if not m:
            raise ValueError(f"line {n} of the CDL does not read as a device with w= and l=: {line!r}")
        out.append((m.group(1), m.group(6), float(m.group(7)), float(m.group(8))))
    if not seen:
        raise ValueError(f"no .SUBCKT {cell} in the CDL")
    if not out:
        raise ValueError(f".SUBCKT {cell} holds no device")
    return out


def cdl_faults(text: str, spec: dict, cell: str) -> list[str]:
    """Every difference between the CDL's device sizes and the spec's (empty when they agree)."""
    d = spec["devices"]
    want = {d["nfet"]: (float(d["gate_widths"][cell]["nfet"]), float(d["gates"]["l_nfet"])),
            d["pfet"]: (float(d["gate_widths"][cell]["pfet"]), float(d["gates"]["l_pfet"]))}
    faults = []
    for inst, model, w, l in cdl_devices(text, cell):
        if model not in want:
            faults.append(f"{inst}: model {model} is neither spec devices.nfet nor devices.pfet")
            continue
        ws, ls = want[model]
        if abs(w - ws) > 1e-9:
            faults.append(f"{inst}: w={w:g} but spec {ws:g}")
        if abs(l - ls) > 1e-9:
            faults.append(f"{inst}: l={l:g} but spec {ls:g}")
    return faults


def check_cell(root, spec: dict, cell: str) -> list[str]:
    """The faults of cell's CDL under the repository root (a missing CDL is one)."""
    p = root / "cells" / cell / f"{cell}.cdl"
    if not p.is_file():
        return [f"CDL missing: {p}"]
    return cdl_faults(p.read_text(), spec, cell)


SPEC = yaml.safe_load(SPEC_PATH.read_text())
DRAWN = [c for c in SPEC["devices"]["gate_widths"] if (ROOT / "cells" / c / f"{c}.py").is_file()]


def test_nand2_is_checked():
    assert NAND2 in DRAWN, f"{NAND2} has no layout source, so its CDL is not compared with the spec"


@pytest.mark.parametrize("cell", DRAWN)
def test_cdl_sizes_equal_spec(cell):
    assert check_cell(ROOT, SPEC, cell) == []


def _nand2_text():
    return (ROOT / "cells" / NAND2 / f"{NAND2}.cdl").read_text()


def _device_lines(text, model):
    return [l for l in text.splitlines() if DEVICE.match(l.strip()) and l.split()[5] == model]


@pytest.mark.parametrize("kind", ["nfet", "pfet"])
@pytest.mark.parametrize("param", ["w", "l"])
@pytest.mark.parametrize("delta", [+0.005, -0.005])
def test_cdl_just_past_spec_fails(kind, param, delta):
    """One device of the kind gets w or l 5 nm off the spec's value: the check names that device."""
    text = _nand2_text()
    model = SPEC["devices"][kind]
    line = _device_lines(text, model)[-1]
    m = re.search(rf"\b{param}=(\S+)", line)
    new_line = line[:m.start(1)] + f"{float(m.group(1)) + delta:.3f}" + line[m.end(1):]
    bad = text.replace(line, new_line, 1)
    assert bad != text
    faults = cdl_faults(bad, SPEC, NAND2)
    assert len(faults) == 1 and faults[0].startswith(line.split()[0] + f": {param}="), faults


@pytest.mark.parametrize("key", ["gates.l_nfet", "gates.l_pfet", "nfet", "pfet"])
@pytest.mark.parametrize("delta", [+0.005, -0.005])
def test_spec_change_leaves_cdl_behind_fails(key, delta):
    """The spec's size changed (as a sizing study would) with the CDL kept: every device of that kind fails."""
    spec = yaml.safe_load(SPEC_PATH.read_text())
    dev = spec["devices"]
    if key.startswith("gates."):
        k = key.split(".")[1]
        dev["gates"][k] = round(float(dev["gates"][k]) + delta, 3)
        kind = "nfet" if k == "l_nfet" else "pfet"
    else:
        dev["gate_widths"][NAND2][key] = round(float(dev["gate_widths"][NAND2][key]) + delta, 3)
        kind = key
    faults = cdl_faults(_nand2_text(), spec, NAND2)
    n = len(_device_lines(_nand2_text(), SPEC["devices"][kind]))
    assert n == 2 and len(faults) == n, faults


def test_device_line_without_w_fails():
    text = _nand2_text()
    line = _device_lines(text, SPEC["devices"]["nfet"])[0]
    bad = text.replace(line, re.sub(r"\s+w=\S+", "", line), 1)
    with pytest.raises(ValueError, match="does not read as a device"):
        cdl_faults(bad, SPEC, NAND2)


def test_unknown_model_fails():
    text = _nand2_text()
    model = SPEC["devices"]["nfet"]
    bad = text.replace(f" {model} ", " nokit_nfet ", 1)
    faults = cdl_faults(bad, SPEC, NAND2)
    assert len(faults) == 1 and "model nokit_nfet" in faults[0], faults


def test_no_device_fails():
    text = _nand2_text()
    bad = "\n".join(l for l in text.splitlines() if not DEVICE.match(l.strip()))
    with pytest.raises(ValueError, match="holds no device"):
        cdl_faults(bad, SPEC, NAND2)


def test_other_subckt_name_fails():
    with pytest.raises(ValueError, match="no .SUBCKT"):
        cdl_faults(_nand2_text().replace(f".SUBCKT {NAND2} ", ".SUBCKT nand2_renamed ", 1), SPEC, NAND2)


def test_missing_cdl_fails(tmp_path):
    d = tmp_path / "cells" / NAND2
    d.mkdir(parents=True)
    (d / f"{NAND2}.py").write_text((ROOT / "cells" / NAND2 / f"{NAND2}.py").read_text())
    assert check_cell(tmp_path, SPEC, NAND2) == [f"CDL missing: {d / (NAND2 + '.cdl')}"]
