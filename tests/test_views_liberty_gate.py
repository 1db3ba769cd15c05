"""Gate i (views/liberty_gate.py): committed Liberty against regenerated, within spec
tolerances.liberty_regen (rel 1 %, abs 0.5 ps).

test_product_* compare the project's committed Liberty files with the regenerated ones that `make` writes
under build/char; they fail while those are missing. The other tests use made-up Liberty text
(views/synthetic.py) in temporary folders. Run time: about 15 s."""
import pytest

from conftest import PY, ROOT, make_copy, run
from views import liberty as LB
from views import liberty_gate as G
from views import synthetic as S
from views.common import load_spec

SPEC = load_spec(ROOT)
REL = SPEC["tolerances"]["liberty_regen"]["rel"]
ABS = SPEC["tolerances"]["liberty_regen"]["abs_ns"]
CELL = "llsc__dlxz_1"
LOGIC = [c for c, v in SPEC["cells"].items() if v["inputs"] or v["outputs"]]


def test_product_liberty_gate_passes():
    rc, out = run([PY, "-m", "views.liberty_gate", *LOGIC], cwd=ROOT)
    assert rc == 0 and out.strip().splitlines()[-1].startswith("PASS"), out


# ---------------------------------------------------------------------------------------- helpers
def base_text():
    return S.liberty_text(CELL, "tt", SPEC)


def table(lib, pin, related, ttype, name):
    cg = lib.group("cell", CELL)
    for t in cg.group("pin", pin).groups("timing"):
        if t.get("related_pin") == related and t.get("timing_type") == ttype:
            return t.group(name)
    raise KeyError((pin, related, ttype, name))


def set_entry(lib, tbl_group, i, j, value):
    a = tbl_group.attr("values")
    rows = [[p.strip() for p in v.text.split(",")] for v in a.values]
    rows[i][j] = repr(float(value))
    a.values[:] = [LB.Value(", ".join(r), True) for r in rows]


def get_entry(tbl_group, i, j):
    return LB.numbers(tbl_group.attr("values").values[i])[j]


def write_pair(tmp_path, edit=None, edit_regen=None):
    """committed and regenerated files from the made-up Liberty, each optionally edited (fn(lib))."""
    c, r = LB.parse(base_text()), LB.parse(base_text())
    if edit_regen:
        edit_regen(r)
        edit_regen(c)          # the same base change on both sides
    if edit:
        edit(c)
    pc, pr = tmp_path / "committed.lib", tmp_path / "regen.lib"
    pc.write_text(LB.dumps(c))
    pr.write_text(LB.dumps(r))
    return pc, pr


def gate(pc, pr):
    return run([PY, "-m", "views.liberty_gate", "--committed", str(pc), "--regen", str(pr)])


def passes(pc, pr):
    rc, out = gate(pc, pr)
    return rc == 0 and out.strip().splitlines()[-1].startswith("PASS"), out


# ---------------------------------------------------------------------------------------- basic
def test_identical_files_pass(tmp_path):
    ok, out = passes(*write_pair(tmp_path))
    assert ok, out


def test_missing_committed_or_regenerated_fails(tmp_path):
    pc, pr = write_pair(tmp_path)
    ok, out = passes(tmp_path / "none.lib", pr)
    assert not ok and "missing" in out, out
    ok, out = passes(pc, tmp_path / "none.lib")
    assert not ok and "missing" in out, out


def test_truncated_or_garbled_file_fails(tmp_path):
    pc, pr = write_pair(tmp_path)
    pc.write_text(pc.read_text()[: len(pc.read_text()) * 2 // 3])
    ok, out = passes(pc, pr)
    assert not ok and "end of file" in out, out
    pc.write_text(pr.read_text().replace("cell_rise", "cell_rise :", 1))
    ok, out = passes(pc, pr)
    assert not ok, out


def test_delay_halved_fails(tmp_path):
    def halve(lib):
        t = table(lib, "Z", "D", "combinational", "cell_rise")
        set_entry(lib, t, 1, 1, get_entry(t, 1, 1) / 2)
    ok, out = passes(*write_pair(tmp_path, halve))
    assert not ok and "cell_rise" in out and "values[1][1]" in out, out


# ---------------------------------------------------------------------------------------- tolerance
# a large delay (0.3 ns): the 1 % term decides (1 % = 3 ps > 0.5 ps)
@pytest.mark.parametrize("factor,ok", [(1.011, False), (0.989, False), (1.009, True), (0.991, True)])
def test_relative_limit_on_a_large_delay(tmp_path, factor, ok):
    def put(v):
        return lambda lib: set_entry(lib, table(lib, "Z", "GATE", "rising_edge", "cell_fall"), 2, 0, v)
    pc, pr = write_pair(tmp_path, edit=put(0.3 * factor), edit_regen=put(0.3))
    got, out = passes(pc, pr)
    assert got == ok, out


# a small delay (0.02 ns): the 0.5 ps term decides (1 % = 0.2 ps < 0.5 ps)
@pytest.mark.parametrize("delta_ps,ok", [(0.6, False), (-0.6, False), (0.4, True), (-0.4, True)])
def test_absolute_limit_on_a_small_delay(tmp_path, delta_ps, ok):
    def put(v):
        return lambda lib: set_entry(lib, table(lib, "Z", "TE", "three_state_disable", "fall_transition"),
                                     0, 0, v)
    pc, pr = write_pair(tmp_path, edit=put(0.02 + delta_ps / 1000), edit_regen=put(0.02))
    got, out = passes(pc, pr)
    assert got == ok, out


@pytest.mark.parametrize("factor,ok", [(1.011, False), (0.989, False), (1.009, True), (0.991, True)])
def test_relative_limit_on_a_capacitance(tmp_path, factor, ok):
    def put(v):
        return lambda lib: lib.group("cell", CELL).group("pin", "D").attr("capacitance").values.__setitem__(
            0, LB.Value(repr(v)))
    pc, pr = write_pair(tmp_path, edit=put(0.0011 * factor), edit_regen=put(0.0011))
    got, out = passes(pc, pr)
    assert got == ok, out


def test_constraint_tables_are_time_quantities(tmp_path):
    # hold value -0.006 ns: 0.4 ps off passes (abs term), 0.6 ps off fails
    def put(d):
        return lambda lib: set_entry(lib, table(lib, "D", "GATE", "hold_falling", "rise_constraint"), 0, 0,
                                     -0.006 + d)
    for d, ok in ((0.0004, True), (-0.0004, True), (0.0006, False), (-0.0006, False)):
        pc, pr = write_pair(tmp_path, edit=put(d), edit_regen=put(0.0))
        got, out = passes(pc, pr)
        assert got == ok, (d, out)


def test_one_figure_among_many_fails_alone(tmp_path):
    def nudge(lib):
        t = table(lib, "Z", "TE", "three_state_enable", "rise_transition")
        set_entry(lib, t, 2, 1, get_entry(t, 2, 1) * 1.02)
    pc, pr = write_pair(tmp_path, nudge)
    rc, out = gate(pc, pr)
    assert rc != 0, out
    assert "1 failures among" in out, out
    assert "three_state_enable" in out and "rise_transition" in out and "values[2][1]" in out, out


def test_one_corner_of_three_fails_alone(tmp_path):
    r = make_copy(tmp_path / "repo")
    S.populate(r, SPEC)
    p = r / "cells" / CELL / f"{CELL}__ss.lib"
    lib = LB.read(p)
    cg = lib.group("cell", CELL)
    t = [x for x in cg.group("pin", "Z").groups("timing") if x.get("related_pin") == "D"][0].group("cell_fall")
    a = t.attr("values")
    rows = [[v.strip() for v in x.text.split(",")] for x in a.values]
    rows[0][0] = repr(float(rows[0][0]) * 0.5)
    a.values[:] = [LB.Value(", ".join(x), True) for x in rows]
    p.write_text(LB.dumps(lib))
    rc, out = run([PY, "-m", "views.liberty_gate", *LOGIC], cwd=r)
    assert rc != 0, out
    assert f"FAIL liberty-gate: 1 of {3 * len(LOGIC)} files failed" in out, out
    bad = [ln for ln in out.splitlines() if "failures among" in ln]
    assert len(bad) == 1 and f"{CELL}__ss.lib" in bad[0], out


def test_regen_dir_default_missing_fails(tmp_path):
    r = make_copy(tmp_path / "repo")
    S.populate(r, SPEC)
    rc, out = run([PY, "-m", "views.liberty_gate", *LOGIC], cwd=r)
    assert rc == 0, out
    (r / "build" / "char" / CELL / f"{CELL}__ffhot.lib").unlink()
    rc, out = run([PY, "-m", "views.liberty_gate", *LOGIC], cwd=r)
    assert rc != 0 and "missing" in out, out


# ---------------------------------------------------------------------------------------- structure
def _drop_arc(ttype):
    def f(lib):
        z = lib.group("cell", CELL).group("pin", "Z")
        z.items[:] = [x for x in z.items if not (isinstance(x, LB.Group) and x.get("timing_type") == ttype)]
    return f


def test_group_missing_in_committed_fails(tmp_path):
    ok, out = passes(*write_pair(tmp_path, _drop_arc("three_state_disable")))
    assert not ok and "missing in the committed file" in out and "three_state_disable" in out, out


def test_group_missing_in_regenerated_fails(tmp_path):
    pc, pr = write_pair(tmp_path, _drop_arc("rising_edge"))
    ok, out = passes(pr, pc)   # swapped: the regenerated side lacks it
    assert not ok and "missing in the regenerated file" in out and "rising_edge" in out, out


def test_when_condition_changed_fails(tmp_path):
    def add_when(v):
        def f(lib):
            z = lib.group("cell", CELL).group("pin", "Z")
            t = [x for x in z.groups("timing") if x.get("related_pin") == "D"][0]
            t.items[:] = [x for x in t.items if not (isinstance(x, LB.Attr) and x.name == "when")]
            t.items.insert(0, LB.Attr("when", [LB.Value(v, True)]))
        return f
    pc, pr = write_pair(tmp_path, add_when("GATE&TE"), add_when("GATE"))
    ok, out = passes(pc, pr)
    assert not ok and "when=GATE&TE" in out and "missing" in out, out


def test_index_changed_fails_even_by_a_little(tmp_path):
    def idx(lib):
        t = table(lib, "Z", "D", "combinational", "cell_rise")
        old = t.attr("index_2").values[0].text
        new = old.replace("0.01,", "0.0100001,", 1)            # one index value moved by 1e-5 relative
        assert new != old
        t.attr("index_2").values[0] = LB.Value(new, True)
    ok, out = passes(*write_pair(tmp_path, idx))
    assert not ok and "table index differs" in out, out


def test_function_text_changed_fails(tmp_path):
    def fn(lib):
        lib.group("cell", CELL).group("pin", "Z").attr("three_state").values[0] = LB.Value("TE", True)
    ok, out = passes(*write_pair(tmp_path, fn))
    assert not ok and "three_state" in out, out


def test_attribute_missing_fails(tmp_path):
    def drop(lib):
        g = lib.group("cell", CELL).group("pin", "GATE")
        g.items[:] = [x for x in g.items if not (isinstance(x, LB.Attr) and x.name == "clock")]
    ok, out = passes(*write_pair(tmp_path, drop))
    assert not ok and "attribute clock missing in the committed file" in out, out


# ---------------------------------------------------------------------------------------- min/max
@pytest.mark.parametrize("vals,fs", [([[0.1, -0.5], [0.2, 0.3]], 0.5), ([[0.5, -0.1], [0.2, 0.3]], 0.5),
                                     ([[0.0, 0.0], [0.0, 0.7]], 0.7), ([[0.7, 0.0], [0.0, 0.0]], 0.7)])
def test_full_scale_is_the_largest_magnitude_in_any_order(vals, fs):
    assert G.full_scale(vals) == fs


def test_allowed_picks_the_larger_term():
    # time: max(rel*|r|, abs) both ways round
    assert G.allowed(0.3, REL, ABS, None, True) == pytest.approx(0.003)
    assert G.allowed(0.02, REL, ABS, None, True) == pytest.approx(0.0005)
    # non-time table: max(rel*|r|, rel*F)
    assert G.allowed(0.001, REL, ABS, 0.5, False) == pytest.approx(0.005)
    assert G.allowed(0.9, REL, ABS, 0.5, False) == pytest.approx(0.009)
    assert G.allowed(0.001, REL, ABS, None, False) == pytest.approx(0.00001)


def test_power_table_near_zero_entry_uses_full_scale(tmp_path):
    """Non-time table: an entry near zero may move by 1 % of the table's largest magnitude."""
    c = G._Cmp(REL, ABS)
    c.number("p", 0.0012, 0.0010, 0.5, False)      # 0.2 mW-scale off, allowed 0.005
    assert not c.fails
    c.number("p", 0.0, 0.006, 0.5, False)          # off by 0.006 > 0.005
    assert len(c.fails) == 1


@pytest.mark.parametrize("order", [0, 1])
def test_worst_figure_is_the_largest_ratio_in_either_order(order):
    figs = [("small", 0.2010, 0.2000), ("large", 0.2018, 0.2000)]   # ratios 0.5 and 0.9 of 2 ps
    if order:
        figs.reverse()
    c = G._Cmp(REL, ABS)
    for name, x, y in figs:
        c.number(name, x, y, None, True)
    assert c.worst[1].startswith("large"), c.worst
    assert c.worst[0] == pytest.approx(0.9)
