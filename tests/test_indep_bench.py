"""Pieces of the independent bench (char/indep) on inputs made here: the Liberty reader's strictness, the
logic and path search, the acceptance band at its edges, and every least / greatest / last value the bench
judges, each on unequal inputs in both orders. Run time: a few seconds (one short ngspice run).
"""
from __future__ import annotations

import struct

import pytest

from char.indep import libread, logic, probes, resim, spice

MINI = """library (x) {
  time_unit : "1ns";
  cell (c) {
    area : 1.5;
    pin (A) { direction : input; capacitance : 0.002; }
    pin (Y) { direction : output; function : "!A"; }
  }
}
"""


# ------------------------------------------------------------------------------------------ Liberty reader
def test_reader_reads_a_small_library():
    lib = libread.parse_text(MINI)
    c = lib.sub("cell")[0]
    assert c.attr("area") == "1.5"
    assert [p.arg for p in c.sub("pin")] == ["A", "Y"]


@pytest.mark.parametrize("text,what", [
    (MINI[:len(MINI) // 2], "truncated"),
    (MINI.replace("area : 1.5;", "area : 1.5 junk;"), "after its value"),
    (MINI.replace("pin (A) {", "pin (A) {{"), "unexpected"),
    (MINI + "stray", "after the library"),
    ("cell (c) { }", "library group"),
])
def test_reader_rejects_garbled_text(text, what):
    with pytest.raises(libread.LibertyError) as e:
        libread.parse_text(text)
    assert what in str(e.value)


def test_table_values_must_fit_indices():
    g = libread.parse_text('library (x) { t (tp) { index_1 ("1, 2"); values ("1, 2, 3"); } }').groups[0]
    i1, _, rows = libread.table(g)
    assert i1 == [1.0, 2.0] and rows == [[1.0, 2.0, 3.0]]
    units = resim.Units(1.0, 1.0, 1.0, 1.0)
    with pytest.raises(resim.ResimError):
        resim.read_table(g, {"tp": {"variable_1": "input_net_transition", "variable_2": None,
                                     "index_1": [], "index_2": []}}, units)


# ------------------------------------------------------------------------------------------ logic
def test_expression_forms():
    for text, env, want in [("!A", {"A": 1}, False), ("A'", {"A": 0}, True), ("A&B", {"A": 1, "B": 0}, False),
                            ("A B", {"A": 1, "B": 1}, True), ("A|B", {"A": 0, "B": 1}, True),
                            ("(A+B)*!C", {"A": 1, "B": 0, "C": 0}, True), ("A^B", {"A": 1, "B": 1}, False),
                            ("1", {}, True), ("0", {}, False)]:
        assert logic.expr(text)[0](env) == want, text
    with pytest.raises(logic.LogicError):
        logic.expr("A &")


def latch():
    return logic.CellLogic(["D", "GATE", "TE"], [("IQ", "IQN", "GATE", "D")], {"Z": ("IQ", "!TE")})


def test_latch_path_reaches_a_held_state_with_the_output_off():
    lg = latch()
    target = ((True, False, False), (False,), ("Z0",))        # D=1, GATE=0, TE=0, stored 0, line at 0
    start, moves = lg.path(lambda s: s == target)
    s = start
    for pin, v in moves:
        s = lg.step(s, pin, v)
    assert s == target


def test_flipped_sense_has_no_stimulus():
    ctx = probes.Ctx(latch(), "x", [], 1.8, 0.2, 0.8, 0.5, 0.9)
    probes.plan(ctx.logic, probes.edge_goal(ctx, "Z", "D", True, True, "edge", None), "positive")
    with pytest.raises(probes.ProbeError):
        probes.plan(ctx.logic, probes.edge_goal(ctx, "Z", "D", False, True, "edge", None), "negative")


# ------------------------------------------------------------------------------------------ bands
@pytest.mark.parametrize("lib,mine,ok", [
    (1.0 + 0.05 * 0.98, 1.0, True), (1.0 + 0.05 * 1.02, 1.0, False),
    (1.0 - 0.05 * 0.98, 1.0, True), (1.0 - 0.05 * 1.02, 1.0, False),
    (0.010 + 0.002 * 0.98, 0.010, True), (0.010 + 0.002 * 1.02, 0.010, False),
    (0.010 - 0.002 * 0.98, 0.010, True), (0.010 - 0.002 * 1.02, 0.010, False),
])
def test_accepts_at_the_band_edges(lib, mine, ok):
    assert resim.accepts(lib, mine, (0.05, 0.002)) == ok


def test_bands_come_from_the_spec():
    sp = {"tolerances": {"arc_resim": {"rel": 0.07, "abs_ns": 0.003}}}
    assert resim.band("cell_rise", sp) == (0.07, 0.003)
    assert resim.band("rise_power", sp, switching_pj=1.0) == (0.05, 0.005)


# ------------------------------------------------------------------------------------------ least / greatest
def test_capacitance_takes_the_greatest_state_in_either_order():
    a = {"cap_rise": 1.0, "cap_fall": 3.0}
    b = {"cap_rise": 2.0, "cap_fall": 0.5}
    for order in ([a, b], [b, a]):
        f = probes.cap_figures(order)
        assert f["rise_capacitance"] == 2.0 and f["fall_capacitance"] == 3.0
        assert f["capacitance"] == 2.5 and f["least"] == 0.5


def test_constraint_boundary_is_the_least_passing_separation():
    xs = [-1.0, 0.0, 1.0, 2.0]
    assert probes.boundary(xs, [False, False, True, True]) == 2
    assert probes.boundary(xs, [False, True, True, True]) == 1
    for bad in ([True, True, True, True], [False, False, False, False], [False, True, False, True],
                [True, False, False, False]):
        with pytest.raises(probes.ProbeError):
            probes.boundary(xs, bad)
    with pytest.raises(probes.ProbeError):
        probes.boundary(list(reversed(xs)), [False, False, True, True])


def test_disable_takes_the_last_fall_through():
    t = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
    early_bump = [10.0, 0.5, 2.0, 0.5, 0.2, 0.1]   # falls through 1.0 at 0.9, again at 2.67
    late_bump = [10.0, 2.0, 0.5, 0.3, 0.2, 0.1]    # falls through 1.0 once, at 1.67
    assert probes.last_fall_through(t, early_bump, 1.0, 0.0) == pytest.approx(2.0 + 1.0 / 1.5)
    assert probes.last_fall_through(t, late_bump, 1.0, 0.0) == pytest.approx(1.0 + 1.0 / 1.5)
    assert probes.last_fall_through(t, [0.1] * 6, 1.0, 0.0) is None


# ------------------------------------------------------------------------------------------ raw reader
def _raw(path, names, rows):
    head = ("Title: t\nDate: x\nPlotname: Transient Analysis\nFlags: real\n"
            f"No. Variables: {len(names)}\nNo. Points: {len(rows)}\nVariables:\n"
            + "".join(f"\t{i}\t{n}\tvoltage\n" for i, n in enumerate(names)) + "Binary:\n")
    path.write_bytes(head.encode() + b"".join(struct.pack(f"{len(r)}d", *r) for r in rows))


def test_raw_reader_and_crossings(tmp_path):
    p = tmp_path / "a.raw"
    _raw(p, ["time", "v(a)"], [(0.0, 0.0), (1e-9, 1.0), (2e-9, 0.0)])
    r = spice.read_raw(p)
    assert spice.crossing(r.time, r["v(a)"], 0.5, True, 0.0) == pytest.approx(0.5e-9)
    assert spice.crossing(r.time, r["v(a)"], 0.5, False, 0.0) == pytest.approx(1.5e-9)
    assert spice.integral(r.time, r["v(a)"], 0.0, 2e-9) == pytest.approx(1e-9)
    with pytest.raises(spice.SpiceError):
        spice.crossing(r.time, r["v(a)"], 2.0, True, 0.0)


def test_raw_reader_rejects_a_short_file(tmp_path):
    p = tmp_path / "a.raw"
    _raw(p, ["time", "v(a)"], [(0.0, 0.0), (1e-9, 1.0)])
    p.write_bytes(p.read_bytes()[:-8])
    with pytest.raises(spice.SpiceError):
        spice.read_raw(p)


def test_deck_key_ignores_where_an_included_file_lies(tmp_path):
    a, b = tmp_path / "a.sp", tmp_path / "b.sp"
    a.write_text("* x\n")
    b.write_text("* x\n")
    assert spice.deck_key(f'.include "{a}"\n') == spice.deck_key(f'.include "{b}"\n')
    b.write_text("* y\n")
    assert spice.deck_key(f'.include "{a}"\n') != spice.deck_key(f'.include "{b}"\n')


def test_spec_bands_take_precedence():
    sp = {"tolerances": {"arc_resim": {"rel": 0.05, "abs_ns": 0.002},
                         "resim_bands": {"constraint": {"rel": 0.03, "abs_ns": 0.004}}}}
    assert resim.band("rise_constraint", sp) == (0.03, 0.004)
    with pytest.raises(resim.ResimError):
        resim.band("leakage_power", sp)          # the spec's table must hold every kind the file needs


def test_deck_key_reads_the_model_library_by_its_text_and_includes(tmp_path):
    """Two copies of a model library in different folders, each including its own copy of a model file: the
    same key; a change in the included file (not in the library's own text) changes it."""
    keys = []
    for name, body in (("a", "* m\n"), ("b", "* m\n"), ("c", "* changed\n")):
        d = tmp_path / name
        d.mkdir()
        (d / "fets.spice").write_text(body)
        (d / "lib.spice").write_text(f'.lib tt\n.include "{d / "fets.spice"}"\n.endl tt\n')
        keys.append(spice.deck_key(f'.lib "{d / "lib.spice"}" tt\n'))
    assert keys[0] == keys[1] and keys[0] != keys[2]
