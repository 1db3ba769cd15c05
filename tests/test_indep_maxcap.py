"""The independent gate's max_capacitance (a least-of value): the least, over a pin's transition tables and
their rows, of the load where the transition reaches the limit. Unequal inputs in both orders."""
import pytest

from char.indep import libread
from char.indep.resim import Units, max_cap_from_tables, templates

LIB = """library (t) {
  lu_table_template (d2) { variable_1 : input_net_transition; variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.2"); index_2 ("0.01, 0.02, 0.04"); }
  cell (c) { pin (Z) { direction : output;
    timing () { related_pin : "A";
      rise_transition (d2) { values ("%s", "%s"); }
      fall_transition (d2) { values ("%s", "%s"); } } } }
}"""
U = Units(t_ns=1.0, c_pf=1.0, p_nw=1.0, e_pj=1.0)
# rows reach the limit 1.0 at loads 0.015 (A) and 0.03 (B); C never reaches it (largest load 0.04)
A, B, C = "0.5, 1.5, 2.0", "0.2, 0.6, 1.4", "0.1, 0.2, 0.3"


def maxcap(rise1, rise2, fall1, fall2):
    lib = libread.parse_text(LIB % (rise1, rise2, fall1, fall2))
    pin = lib.sub("cell")[0].sub("pin")[0]
    return max_cap_from_tables(pin, templates(lib), U, 1.0)


@pytest.mark.parametrize("order", [(A, B, C, C), (B, A, C, C), (C, C, A, B), (C, C, B, A)])
def test_least_load_wins_in_either_order(order):
    assert maxcap(*order) == pytest.approx(0.015)


def test_never_reached_gives_largest_load():
    assert maxcap(C, C, C, C) == pytest.approx(0.04)


def test_limit_exceeded_at_smallest_load_is_undecided():
    assert maxcap("1.2, 1.5, 2.0", C, C, C) is None
