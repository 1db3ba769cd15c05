"""The logic gates' CDL schematics state w and l literally (written as source, not derived from the layout); the
layout sources take the same numbers from the spec. This test fails when a gate's CDL differs from the spec's
devices.gates (l_nfet, l_pfet) and devices.gate_widths.<cell> (nfet, pfet): every nfet must be the spec's nfet
model at that w and l, every pfet the spec's pfet model at its w and l. So a sizing change in the spec cannot
leave the CDL behind (the layout follows the spec by itself, and LVS compares the two).

The checker (size_faults) fails, naming the fault, on: a device w or l just past the spec's value on either side
(5 nm, for nfet and pfet, w and l; the spec changed or the CDL changed), a device of a model that is neither of
the spec's, a device line whose w or l is missing or unparsed, a CDL without the cell's subcircuit or without
devices, a missing CDL file, and a spec without the cell's widths. Also, for llsc__o21ai_1, the layout source
follows the spec: built in a repository copy from a spec with other lengths and widths, each drawn gate
(poly over diffusion) has the spec's L and W, and both DRC decks and LVS (against the CDL rewritten to the same
numbers in that copy) pass. Run time: about 20 s (two builds with DRC and LVS in copies).
"""
import copy
import re

import klayout.db as db
import pytest
import yaml

from conftest import PY, ROOT, make_copy, run

SPEC = yaml.safe_load((ROOT / "spec" / "library.yaml").read_text())
GATES = ["llsc__o21ai_1"]                 # gates whose CDL this test holds to the spec


def cdl_path(root, cell):
    return root / "cells" / cell / f"{cell}.cdl"


def _devices(text, cell):
    """Device lines of subcircuit `cell` as (name, tokens); raises ValueError when the subcircuit is missing."""
    lines, cur = [], None
    for raw in text.splitlines():
        s = raw.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+") and cur is not None:
            lines[-1] += " " + s[1:]
            continue
        lines.append(s)
        cur = s
    inside, found, out = False, False, []
    for s in lines:
        tok = s.split()
        if tok[0].lower() == ".subckt":
            inside = len(tok) > 1 and tok[1] == cell
            found = found or inside
        elif tok[0].lower() == ".ends":
            inside = False
        elif inside:
            out.append((tok[0], tok))
    if not found:
        raise ValueError(f"no .SUBCKT {cell}")
    return out


def size_faults(cdl_text, spec, cell):
    """Faults of the CDL text against the spec (empty list: every device at the spec's model, w and l)."""
    dev = spec.get("devices", {})
    try:
        lengths = {"nfet": float(dev["gates"]["l_nfet"]), "pfet": float(dev["gates"]["l_pfet"])}
        widths = {k: float(dev["gate_widths"][cell][k]) for k in ("nfet", "pfet")}
        models = {dev["nfet"]: "nfet", dev["pfet"]: "pfet"}
    except (KeyError, TypeError, ValueError) as e:
        return [f"spec lacks the sizes of {cell}: {e!r}"]
    try:
        devs = _devices(cdl_text, cell)
    except ValueError as e:
        return [str(e)]
    faults, kinds = [], set()
    for name, tok in devs:
        if name[0].upper() not in "XM":
            faults.append(f"{name}: not a transistor line")
            continue
        kind = next((models[t] for t in tok if t in models), None)
        if kind is None:
            faults.append(f"{name}: model not the spec's nfet or pfet ({' '.join(tok[1:])})")
            continue
        kinds.add(kind)
        params = dict(t.lower().split("=", 1) for t in tok if "=" in t)
        for p, want in (("w", widths[kind]), ("l", lengths[kind])):
            try:
                got = float(params[p])
            except (KeyError, ValueError):
                faults.append(f"{name}: {p} missing or unparsed")
                continue
            if abs(got - want) > 1e-9:
                faults.append(f"{name}: {kind} {p}={got:g}, spec {want:g}")
    if kinds != {"nfet", "pfet"}:
        faults.append(f"devices of kinds {sorted(kinds)}, expected nfet and pfet")
    return faults


def cell_faults(root, spec, cell):
    """Faults of cells/<cell>/<cell>.cdl under root against the spec; a missing file is a fault."""
    p = cdl_path(root, cell)
    if not p.is_file():
        return [f"CDL missing: {p}"]
    return size_faults(p.read_text(), spec, cell)


@pytest.mark.parametrize("cell", GATES)
def test_committed_cdl_has_the_spec_sizes(cell):
    assert cell_faults(ROOT, SPEC, cell) == []


def _first(text, kind):
    """Name of the first device of the kind in the text."""
    m = re.search(rf"^(X\S+) .*sky130_fd_pr__{'nfet_01v8' if kind == 'nfet' else 'pfet_01v8_hvt'} ", text, re.M)
    return m.group(1)


@pytest.mark.parametrize("cell", GATES)
@pytest.mark.parametrize("kind", ["nfet", "pfet"])
@pytest.mark.parametrize("param", ["w", "l"])
@pytest.mark.parametrize("delta", [+0.005, -0.005])
def test_spec_value_just_past_fails(cell, kind, param, delta):
    """The spec moved 5 nm up or down (one of w / l of one kind): every device of that kind is named."""
    text = cdl_path(ROOT, cell).read_text()
    sp = copy.deepcopy(SPEC)
    if param == "l":
        sp["devices"]["gates"][f"l_{kind}"] = round(sp["devices"]["gates"][f"l_{kind}"] + delta, 3)
    else:
        sp["devices"]["gate_widths"][cell][kind] = round(sp["devices"]["gate_widths"][cell][kind] + delta, 3)
    faults = size_faults(text, sp, cell)
    n = sum(1 for name, tok in _devices(text, cell) if SPEC["devices"][kind] in tok)
    assert n >= 1 and len(faults) == n, faults
    assert all(f": {kind} {param}=" in f for f in faults), faults


@pytest.mark.parametrize("cell", GATES)
@pytest.mark.parametrize("kind", ["nfet", "pfet"])
@pytest.mark.parametrize("param", ["w", "l"])
@pytest.mark.parametrize("delta", [+0.005, -0.005])
def test_cdl_value_just_past_fails(cell, kind, param, delta):
    """One device's w or l moved 5 nm up or down in the CDL: that device alone is named."""
    text = cdl_path(ROOT, cell).read_text()
    name = _first(text, kind)
    line = next(l for l in text.splitlines() if l.startswith(name + " "))
    val = float(re.search(rf" {param}=(\S+)", line).group(1))
    bad = line.replace(f" {param}=", " @=", 1)
    bad = re.sub(r" @=\S+", f" {param}={round(val + delta, 3)}", bad)
    faults = size_faults(text.replace(line, bad), SPEC, cell)
    assert len(faults) == 1 and faults[0].startswith(f"{name}: {kind} {param}="), faults


@pytest.mark.parametrize("damage", ["w_missing", "w_garbled", "model_nokit", "no_subckt", "no_devices",
                                    "only_nfets", "spec_no_widths", "file_missing"])
def test_garbled_inputs_fail(tmp_path, damage):
    cell = GATES[0]
    text = cdl_path(ROOT, cell).read_text()
    sp = SPEC
    name = _first(text, "pfet")
    line = next(l for l in text.splitlines() if l.startswith(name + " "))
    if damage == "w_missing":
        text = text.replace(line, re.sub(r" w=\S+", "", line))
    elif damage == "w_garbled":
        text = text.replace(line, re.sub(r" w=\S+", " w=0.8x4", line))
    elif damage == "model_nokit":
        text = text.replace(line, line.replace("sky130_fd_pr__pfet_01v8_hvt", "nokit_pfet"))
    elif damage == "no_subckt":
        text = text.replace(f".SUBCKT {cell}", ".SUBCKT other_cell")
    elif damage == "no_devices":
        text = "\n".join(l for l in text.splitlines() if not l.startswith("X"))
    elif damage == "only_nfets":
        text = "\n".join(l for l in text.splitlines() if "pfet" not in l or not l.startswith("X"))
    elif damage == "spec_no_widths":
        sp = copy.deepcopy(SPEC)
        del sp["devices"]["gate_widths"][cell]
    elif damage == "file_missing":
        faults = cell_faults(tmp_path, SPEC, cell)
        assert len(faults) == 1 and faults[0].startswith("CDL missing"), faults
        return
    faults = size_faults(text, sp, cell)
    assert faults, damage


# ---------------------------------------------------------------- the layout source follows the spec
O21 = "llsc__o21ai_1"
LAYERS = {"diff": (65, 20), "poly": (66, 20), "nwell": (64, 20)}
CORNERS = [
    # (l_nfet, l_pfet, w_nfet, w_pfet): the widest lengths and widths, and short, narrow devices
    (0.15, 0.35, 0.84, 1.0),
    (0.18, 0.15, 0.42, 0.42),
]


def _gates(gds):
    """Drawn gates (poly over diffusion) as (L, W, in nwell) in um, L along x."""
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.top_cell()
    reg = {k: db.Region(top.begin_shapes_rec(ly.layer(*v))) for k, v in LAYERS.items()}
    out = []
    for poly in (reg["poly"] & reg["diff"]).merged().each():
        b = poly.bbox()
        inside = not (db.Region(b) & reg["nwell"]).is_empty()
        out.append((round(b.width() / 1000, 3), round(b.height() / 1000, 3), inside))
    return sorted(out)


@pytest.mark.parametrize("corner", CORNERS, ids=[f"ln{c[0]}_lp{c[1]}_wn{c[2]}_wp{c[3]}" for c in CORNERS])
def test_o21ai_layout_follows_spec(tmp_path, corner):
    ln, lp, wn, wp = corner
    repo = make_copy(tmp_path / "repo")
    sp = repo / "spec" / "library.yaml"
    text = sp.read_text()
    new = re.sub(r"gates: \{l_nfet: [0-9.]+, l_pfet: [0-9.]+\}", f"gates: {{l_nfet: {ln}, l_pfet: {lp}}}", text)
    new = re.sub(rf"{O21}: \{{nfet: [0-9.]+, pfet: [0-9.]+\}}", f"{O21}: {{nfet: {wn}, pfet: {wp}}}", new)
    assert new.count(f"l_nfet: {ln}, l_pfet: {lp}") == 1 and new.count(f"{O21}: {{nfet: {wn}") == 1
    sp.write_text(new)
    cdl = cdl_path(repo, O21)
    c = re.sub(r"(nfet_01v8) w=\S+ l=\S+", rf"\1 w={wn} l={ln}", cdl.read_text())
    cdl.write_text(re.sub(r"(pfet_01v8_hvt) w=\S+ l=\S+", rf"\1 w={wp} l={lp}", c))
    assert size_faults(cdl.read_text(), yaml.safe_load(new), O21) == []
    rc, out = run([PY, "-m", "tech.build", O21, "llsc__tap_1", "llsc__fill_1", "llsc__fill_2"], cwd=repo, timeout=600)
    assert rc == 0, out
    gates = _gates(repo / "build" / "gds" / f"{O21}.gds")
    assert gates == sorted([(ln, wn, False)] * 3 + [(lp, wp, True)] * 3), gates
    place = ["--tap", "llsc__tap_1", "--fill", "llsc__fill_1", "llsc__fill_2"]
    for cmd in (["signoff.magic_drc", "--cell", O21, *place], ["signoff.klayout_drc", "--cell", O21, *place],
                ["signoff.lvs", "--cell", O21]):
        rc, out = run([PY, "-m", *cmd], cwd=repo, timeout=900)
        last = [l for l in out.splitlines() if l.startswith(("PASS", "FAIL"))]
        assert rc == 0 and last and last[-1].startswith("PASS"), (cmd[0], out[-2000:])
