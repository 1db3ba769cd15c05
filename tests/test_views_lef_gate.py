"""Gate g (views/lef_gate.py): committed LEF against the GDS.

test_product_* run the gate on the project's own cells (build/gds from `make`, committed LEFs); they fail
while those are missing. test_writer_pin_reading_fault_fails_gate plants a fault in the writer's reading of
the GDS (tests/cases/views_lef_extract_pins_shift.patch) in a copy with the project's GDS and regenerates the
LEFs there with that writer. The other tests run the gate on copies of the repository filled with made-up
views (views/synthetic.py) and damage them. test_writer_direction_or_use_fault_fails_gate plants faults in the
writer's own direction and use functions (tests/cases/views_lef_*_as_*.patch, views_lef_vpb_use_ground.patch) and
regenerates every LEF with them, as the issue's case c-lef-direction does with its own patch (run here too): the
gate holds DIRECTION and USE against the Verilog model, the Liberty and the schematic (views/pin_roles.py), and
each of those views missing or garbled must fail. Each deliberate-bug patch writes its line to the damage list
(conftest.record_damage). Run time: about 25 s."""
import re

import pytest

from conftest import PY, ROOT, apply_patch, make_copy, record_damage, run
from views import synthetic as S
from views.common import load_spec

SPEC = load_spec(ROOT)
CELLS = list(SPEC["cells"])
CELL = "llsc__dlxz_1"


def gate(root, *cells):
    return run([PY, "-m", "views.lef_gate", *(cells or CELLS)], cwd=root, timeout=600)


def test_product_lef_gate_passes():
    rc, out = gate(ROOT)
    assert rc == 0 and out.strip().splitlines()[-1].startswith("PASS"), out


@pytest.fixture
def repo(tmp_path):
    r = make_copy(tmp_path / "repo")
    S.populate(r, SPEC)
    return r


def lef_file(repo, cell=CELL):
    return repo / "cells" / cell / f"{cell}.lef"


def test_good_copy_passes(repo):
    rc, out = gate(repo)
    assert rc == 0 and out.strip().splitlines()[-1].startswith("PASS lef-gate"), out


def test_missing_lef_fails(repo):
    lef_file(repo).unlink()
    rc, out = gate(repo)
    assert rc != 0 and "committed LEF missing" in out and "FAIL lef-gate" in out, out


def test_missing_gds_fails(repo):
    (repo / "build" / "gds" / f"{CELL}.gds").unlink()
    rc, out = gate(repo)
    assert rc != 0 and "GDS file missing" in out, out


def test_garbled_lef_fails(repo):
    p = lef_file(repo)
    p.write_text(p.read_text()[: len(p.read_text()) // 2])
    rc, out = gate(repo)
    assert rc != 0 and f"{CELL}: could not check: {p}: LEF line" in out and "has no END" in out \
        and f"FAIL lef-gate: 1 of {len(CELLS)} cells failed: llsc__dlxz_1" in out, out
    p.write_text("this is not LEF\n")
    rc, out = gate(repo)
    assert rc != 0 and f"{CELL}: could not check: {p}: LEF line 1: expected MACRO" in out \
        and f"FAIL lef-gate: 1 of {len(CELLS)} cells failed: llsc__dlxz_1" in out, out


def test_garbled_gds_fails(repo):
    g = repo / "build" / "gds" / f"{CELL}.gds"
    g.write_bytes(g.read_bytes()[:300])
    rc, out = gate(repo)
    assert rc != 0 and f"{CELL}: could not check: GDS file {g} does not read: Unexpected end-of-file" in out \
        and f"FAIL lef-gate: 1 of {len(CELLS)} cells failed: llsc__dlxz_1" in out, out


def _move_first_rect(text, pin, dx_nm):
    a = text.index(f"  PIN {pin}\n")
    m = re.compile(r"RECT (-?[\d.]+) (-?[\d.]+) (-?[\d.]+) (-?[\d.]+) ;").search(text, a)
    x1, y1, x2, y2 = (round(float(v) * 1000) for v in m.groups())
    f = lambda v: f"{v / 1000:.3f}"
    new = f"RECT {f(x1 + dx_nm)} {f(y1)} {f(x2 + dx_nm)} {f(y2)} ;"
    return text[:m.start()] + new + text[m.end():]


@pytest.mark.parametrize("pin,dx", [("D", 5), ("D", -5), ("Z", 480), ("VPWR", 5), ("VPB", -5)])
def test_lef_pin_moved_off_its_shape_fails(repo, pin, dx):
    p = lef_file(repo)
    p.write_text(_move_first_rect(p.read_text(), pin, dx))
    rc, out = gate(repo)
    assert rc != 0, out
    assert f"pin {pin}: LEF PORT on" in out and "lies off the drawn" in out, out


def test_lef_pin_moved_onto_another_pins_shape_fails(repo):
    # D's rectangle moved one track right lands exactly on GATE's drawn shape
    p = lef_file(repo)
    p.write_text(_move_first_rect(p.read_text(), "D", 480))
    rc, out = gate(repo)
    assert rc != 0 and "pin D: LEF PORT on li1 lies off the drawn D shapes" in out, out


def test_pin_regenerated_by_buggy_writer_fails_on_geometry(repo):
    """Deliberate-bug patch: the writer shifts every PORT by 5 nm; the LEFs are then regenerated with it
    (so text equality holds) and the gate must still fail, through the geometry check."""
    apply_patch(repo, "views_lef_port_shift.patch")
    rc, out = run([PY, "-m", "views.lef", *CELLS], cwd=repo)
    assert rc == 0, out
    rc, out = gate(repo)
    caught = rc != 0 and "lies off the drawn" in out and "differs from the regenerated" not in out
    record_damage("views_lef_port_shift: writer PORT +5 nm", "views.lef_gate", caught, _verdict(out))
    assert caught, out


def _verdict(out):
    lines = [l for l in out.splitlines() if l.startswith(("PASS", "FAIL"))]
    return (lines or ["no verdict line"])[-1][:200]


def test_writer_pin_reading_fault_fails_gate(tmp_path):
    """Deliberate-bug patch in views.lef.extract_pins (the writer's reading of the GDS pin shapes): every
    li1/met1 signal pin shape moved 5 nm right. The LEFs are regenerated with it in a copy holding the
    project's GDS, so the text check holds; the gate reads the GDS pins with its own code and must fail
    on every cell with signal pins (the latch's D among them), and pass the cells without (tap, fills)."""
    gds = [f"gds/{c}.gds" for c in CELLS]
    missing = [g for g in gds if not (ROOT / "build" / g).is_file()]
    assert not missing, f"missing input build/{missing[0]} (run the cell build first: make cells)"
    repo = make_copy(tmp_path / "repo", with_build=tuple(gds))
    rc, out = gate(repo)
    assert rc == 0, f"the gate does not pass on the undamaged copy, so this case would prove nothing:\n{out}"
    apply_patch(repo, "views_lef_extract_pins_shift.patch")
    rc, out = run([PY, "-m", "views.lef", *CELLS], cwd=repo)
    assert rc == 0, out
    rc, out = gate(repo)
    signal = [c for c in CELLS if SPEC["cells"][c]["inputs"] or SPEC["cells"][c]["outputs"]]
    caught = (rc != 0 and f"{CELL}: pin D: LEF PORT on li1 lies off the drawn D shapes" in out
              and "differs from the regenerated" not in out
              and f"FAIL lef-gate: {len(signal)} of {len(CELLS)} cells failed: {' '.join(signal)}" in out)
    record_damage("views_lef_extract_pins_shift: pins +5 nm", "views.lef_gate", caught, _verdict(out))
    assert caught, out


def test_pin_order_swapped_fails(repo):
    p = lef_file(repo)
    t = p.read_text()
    a, b = t.index("  PIN D\n"), t.index("  PIN GATE\n")
    c = t.index("  PIN TE\n")
    p.write_text(t[:a] + t[b:c] + t[a:b] + t[c:])
    rc, out = gate(repo)
    assert rc != 0 and "pin order" in out, out


def test_pin_missing_from_lef_fails(repo):
    p = lef_file(repo)
    t = p.read_text()
    a, b = t.index("  PIN VNB\n"), t.index("  END VNB\n") + len("  END VNB\n")
    p.write_text(t[:a] + t[b:])
    rc, out = gate(repo)
    assert rc != 0 and "pin order" in out, out


def test_direction_changed_fails(repo):
    p = lef_file(repo)
    p.write_text(p.read_text().replace("DIRECTION OUTPUT TRISTATE ;", "DIRECTION OUTPUT ;"))
    rc, out = gate(repo)
    assert rc != 0 and ("pin Z: DIRECTION OUTPUT USE SIGNAL in the LEF, but the Verilog model llsc__dlxz_1.v says "
                        "DIRECTION OUTPUT TRISTATE USE SIGNAL") in out, out


# ---------------------------------------------------------------- DIRECTION and USE against the other views
# (views/pin_roles.py: the Verilog model, the Liberty of every corner, the CDL schematic)

VPB_CELLS = [c for c in CELLS if "VPB" in SPEC["cells"][c]["pins"]]
LIB_CELLS = [c for c in CELLS if SPEC["cells"][c]["inputs"] or SPEC["cells"][c]["outputs"]]
CORNERS = list(SPEC["corners"]["liberty_corners"])
# (deliberate-bug patch of the writer, cells that must fail, the pin's line, whether the schematic can tell)
WRITER_FAULTS = [
    ("views_lef_tristate_as_output", ["llsc__dlxz_1", "llsc__dlxz_4"], "pin Z: DIRECTION OUTPUT USE SIGNAL", False),
    ("views_lef_input_a1_as_output", ["llsc__a22oi_1", "llsc__o21ai_1"], "pin A1: DIRECTION OUTPUT USE SIGNAL",
     True),
    ("views_lef_buffer_output_as_input", ["llsc__buf_2"], "pin X: DIRECTION INPUT USE SIGNAL", True),
    ("views_lef_vpb_use_ground", VPB_CELLS, "pin VPB: DIRECTION INOUT USE GROUND", True),
]


def product_copy(tmp_path):
    gds = [f"gds/{c}.gds" for c in CELLS]
    missing = [g for g in gds if not (ROOT / "build" / g).is_file()]
    assert not missing, f"missing input build/{missing[0]} (run the cell build first: make cells)"
    return make_copy(tmp_path / "repo", with_build=tuple(gds))


@pytest.mark.parametrize("patch,bad,line,by_cdl", WRITER_FAULTS, ids=[f[0] for f in WRITER_FAULTS])
def test_writer_direction_or_use_fault_fails_gate(tmp_path, patch, bad, line, by_cdl):
    """A fault in the writer's own direction or use function (a deliberate-bug patch of views/lef.py), every
    LEF regenerated with it in a copy holding the project's GDS: the text check holds, and the gate must fail
    on exactly the cells the fault touches, through each view that tells the pin's role, the others passing."""
    repo = product_copy(tmp_path)
    apply_patch(repo, f"{patch}.patch")
    rc, out = run([PY, "-m", "views.lef", *CELLS], cwd=repo)
    assert rc == 0, out
    rc, out = gate(repo)
    want = [c for c in CELLS if c in bad]
    caught = (rc != 0 and f"FAIL lef-gate: {len(want)} of {len(CELLS)} cells failed: {' '.join(want)}" in out
              and "differs from the regenerated" not in out
              and all(f"  {c}: {line} in the LEF, but the Verilog model {c}.v says" in out for c in want)
              and all(f"  {c}: {line} in the LEF, but the Liberty {c}__{k}.lib says" in out
                      for c in want if c in LIB_CELLS for k in CORNERS))
    record_damage(f"{patch}: LEF writer", "views.lef_gate", caught, _verdict(out))
    assert caught, out
    told = [c for c in want if f"  {c}: {line} in the LEF, but in the schematic {c}.cdl it is" in out]
    if by_cdl:      # the tap has no VPB; the fillers hold no device: their schematic cannot tell
        assert told == [c for c in want if c not in ("llsc__fill_1", "llsc__fill_2")], out
    else:           # the schematic does not tell a 3-state output from a plain one
        assert told == [], out


def test_issue_case_writer_patch_fails_gate(tmp_path):
    """The issue's own damaged writer (tests/fixtures/c-lef-direction/writer.patch: an output named Y written
    INPUT) on every cell: the four cells with an output Y fail, the rest pass."""
    repo = product_copy(tmp_path)
    r = run(["patch", "-p1", "--forward", "--batch", "-i", str(ROOT / "tests" / "fixtures" / "c-lef-direction" /
                                                              "writer.patch")], cwd=repo)
    assert r[0] == 0, r[1]
    rc, out = run([PY, "-m", "views.lef", *CELLS], cwd=repo)
    assert rc == 0, out
    rc, out = gate(repo)
    want = [c for c in CELLS if "Y" in SPEC["cells"][c]["outputs"]]
    assert want == ["llsc__nand2_1", "llsc__a22oi_1", "llsc__o21ai_1", "llsc__inv_1"], want
    assert rc != 0 and f"FAIL lef-gate: {len(want)} of {len(CELLS)} cells failed: {' '.join(want)}" in out, out
    for c in want:
        assert f"  {c}: pin Y: DIRECTION INPUT USE SIGNAL in the LEF, but the Verilog model {c}.v says " \
               "DIRECTION OUTPUT USE SIGNAL" in out, out
        assert f"  {c}: pin Y: DIRECTION INPUT USE SIGNAL in the LEF, but in the schematic {c}.cdl it is an output" \
               in out, out


def cell_file(repo, cell, suffix):
    return repo / "cells" / cell / f"{cell}{suffix}"


@pytest.mark.parametrize("suffix,text", [(".v", "Verilog model missing"), (".cdl", "netlist missing"),
                                         ("__ffhot.lib", "Liberty file missing")])
def test_a_missing_view_fails(repo, suffix, text):
    cell_file(repo, CELL, suffix).unlink()
    rc, out = gate(repo)
    assert rc != 0 and f"  {CELL}: could not check: " in out and text in out, out
    assert f"FAIL lef-gate: 1 of {len(CELLS)} cells failed: {CELL}" in out, out


def test_verilog_declaration_not_understood_fails(repo):
    p = cell_file(repo, CELL, ".v")
    p.write_text(p.read_text().replace("    output Z;\n", "    output reg Z;\n"))
    rc, out = gate(repo)
    assert rc != 0 and "declaration not understood: 'output reg Z;'" in out, out


def test_verilog_without_its_three_state_primitive_fails(repo):
    """The model's bufif1 on Z made a plain buf: the model says OUTPUT, the LEF (and the Liberty) 3-state."""
    p = cell_file(repo, CELL, ".v")
    t = p.read_text()
    assert "    bufif1 (Z, Z_fn, Z_en);\n" in t
    p.write_text(t.replace("    bufif1 (Z, Z_fn, Z_en);\n", "    buf (Z, Z_fn);\n"))
    rc, out = gate(repo)
    assert rc != 0 and (f"  {CELL}: pin Z: DIRECTION OUTPUT TRISTATE USE SIGNAL in the LEF, but the Verilog model "
                        f"{CELL}.v says DIRECTION OUTPUT USE SIGNAL") in out, out
    assert "but the Liberty" not in out, out


def test_one_corner_liberty_direction_wrong_fails_alone(repo):
    """The ffhot Liberty of the NAND2 says its output Y is an input; tt and ss are right: only that file is named."""
    cell = "llsc__nand2_1"
    p = cell_file(repo, cell, "__ffhot.lib")
    t = p.read_text()
    i = t.index('pin ("Y") {')
    j = t.index("direction : output", i)
    p.write_text(t[:j] + "direction : input" + t[j + len("direction : output"):])
    rc, out = gate(repo)
    assert rc != 0 and f"FAIL lef-gate: 1 of {len(CELLS)} cells failed: {cell}" in out, out
    assert (f"  {cell}: pin Y: DIRECTION OUTPUT USE SIGNAL in the LEF, but the Liberty {cell}__ffhot.lib says "
            "DIRECTION INPUT USE SIGNAL") in out, out
    assert f"{cell}__tt.lib says" not in out and f"{cell}__ss.lib says" not in out, out


def test_schematic_with_an_input_on_a_drain_fails(repo):
    """The NAND2's schematic with A and Y exchanged on the first nfet (A on its drain): A reaches a drain and a
    gate, so the schematic makes it an output while the LEF says INPUT."""
    cell = "llsc__nand2_1"
    p = cell_file(repo, cell, ".cdl")
    t = p.read_text()
    assert "XMNA Y A N1 VNB" in t
    p.write_text(t.replace("XMNA Y A N1 VNB", "XMNA A Y N1 VNB"))
    rc, out = gate(repo)
    assert rc != 0 and (f"  {cell}: pin A: DIRECTION INPUT USE SIGNAL in the LEF, but in the schematic {cell}.cdl "
                        "it is an output") in out, out


def test_schematic_with_an_unknown_device_fails(repo):
    p = cell_file(repo, CELL, ".cdl")
    p.write_text(p.read_text().replace("sky130_fd_pr__nfet_01v8 ", "nokit_nfet ", 1))
    rc, out = gate(repo)
    assert rc != 0 and "is not a four-terminal MOS of the spec's devices" in out, out


def test_size_and_site_changed_fail(repo):
    p = lef_file(repo)
    t = p.read_text()
    p.write_text(t.replace("SIZE 2.400 BY 3.330 ;", "SIZE 2.880 BY 3.330 ;").replace("SITE llsc_site ;",
                                                                                   "SITE unit ;"))
    rc, out = gate(repo)
    assert rc != 0 and "SIZE 2.880 BY 3.330 differs" in out and "SITE unit" in out, out


def test_text_only_change_fails(repo):
    """An extra OBS rectangle on drawn li1 keeps the geometry checks quiet; text equality catches it."""
    p = lef_file(repo)
    p.write_text(p.read_text().replace("    LAYER li1 ;\n      RECT 0.000 -0.085 2.400 0.085 ;",
                                       "    LAYER li1 ;\n      RECT 0.000 -0.085 1.000 0.085 ;\n"
                                       "      RECT 0.000 -0.085 2.400 0.085 ;"))
    rc, out = gate(repo)
    assert rc != 0 and "differs from the regenerated" in out and "lies off" not in out, out


def test_one_cell_of_many_fails_alone(repo):
    p = lef_file(repo, "llsc__conb_1")
    p.write_text(_move_first_rect(p.read_text(), "HI", 5))
    rc, out = gate(repo)
    assert rc != 0, out
    assert f"FAIL lef-gate: 1 of {len(CELLS)} cells failed: llsc__conb_1" in out, out
    for c in CELLS:
        if c != "llsc__conb_1":
            assert f"  {c}: LEF equals the regenerated one" in out, out


def test_unknown_cell_fails(repo):
    rc, out = gate(repo, "llsc__nokit_1")
    assert rc != 0 and "not in the spec" in out, out
