"""Combinational and latch-transparent delay arcs (input -> output, other inputs held).

For each (input slew, load) of the spec's characterisation grid, one transient point: the input rises at
T_FIRST and falls one window (common.window_ns of the point's slew and load) later; each output edge is
measured (50%-50% delay, 20%-80% transition, internal energy = supply energy over the window minus
C_load*VDD^2 on a rising output).
Used for the latch's D->Z with GATE=1 and TE=1 (timing_type combinational) and for combinational cells.
The held inputs are constant from the operating point; the state nodes and the outputs (all driven here) must
lie at their rails before each edge and at the end (common.check_settled).
"""
from char.arcs.common import (PREP_SLEW_NS, T_FIRST, TRAN_STEP_PS, Job, check_settled, edge_meas, edge_result,
                              grid_tables, ramp, window_ns)
from char.bench import Bench


def build(sp, corner, cell, net, pin, out, held, positive, timing_type="combinational", sense="positive_unate",
          name=None, min_window_ns=0.0, from_op=False):
    """held: {pin: 0/1} for every other input; positive: the output follows pin (else it inverts).
    min_window_ns: the least span after each measured edge (window_ns of the point when that is longer).
    from_op: each point as two transients, the input's rise and its fall each from the operating point of the
    levels before it (instead of the fall one window after the rise): an edge then starts from the settled
    state, also on internal nodes that no state-node check sees (a node between parallel devices that a
    conducting pair of pfets only pulls down to a threshold above the output, whose level keeps drifting for
    tens of ns; AOI22 and the like)."""
    ch = sp["characterisation"]
    slews, loads = ch["input_slews_ns"], ch["loads_pf"]
    name = name or f"delay_{pin}_{out}"
    b = Bench(sp, corner, cell, net, f"{cell} {pin}->{out} {corner}")
    e1, e2 = ("rise", "fall") if positive else ("fall", "rise")
    for o in b.outputs:
        if o != out:
            b.load(o, loads[0])
    for i, s in enumerate(slews):
        for j, c in enumerate(loads):
            k = f"{i}{j}"
            win = max(window_ns(sp, s, c), min_window_ns)
            t0, t1, t2 = T_FIRST, T_FIRST + win, T_FIRST + 2 * win
            if from_op:
                for first, tag, in_e, out_e in ((0, "a", "rise", e1), (1, "b", "fall", e2)):
                    for p, v in held.items():
                        b.drive(p, v, ramp(sp, PREP_SLEW_NS))
                    b.drive(pin, (first, [(t0, 1 - first)]), ramp(sp, s))
                    b.load(out, c)
                    b.tran(t1, TRAN_STEP_PS)
                    for n, t in enumerate((t0, t1)):
                        b.settle(f"s{tag}{k}{n}", t, b.outputs)
                    edge_meas(b, f"{tag}{k}", pin, in_e, out, out_e, t0, t1)
                    b.end_point()
                continue
            for p, v in held.items():
                b.drive(p, v, ramp(sp, PREP_SLEW_NS))
            b.drive(pin, (0, [(t0, 1), (t1, 0)]), ramp(sp, s))
            b.load(out, c)
            b.tran(t2, TRAN_STEP_PS)
            for n, t in enumerate((t0, t1, t2)):
                b.settle(f"s{k}{n}", t, b.outputs)
            edge_meas(b, f"a{k}", pin, "rise", out, e1, t0, t1)
            edge_meas(b, f"b{k}", pin, "fall", out, e2, t1, t2)
            b.end_point()
    deck = b.deck()

    def post(r):
        check_settled(b, r)
        tab = grid_tables(len(slews), len(loads))
        for i in range(len(slews)):
            for j, c in enumerate(loads):
                for tag, oe in ((f"a{i}{j}", e1), (f"b{i}{j}", e2)):
                    e = edge_result(b.vdd, r, tag, oe, load_pf=c)
                    tab[f"cell_{oe}"][i][j] = e["delay"]
                    tab[f"{oe}_transition"][i][j] = e["transition"]
                    tab[f"{oe}_energy"][i][j] = e["energy"]
        return {"kind": "timing", "pin": out, "related_pin": pin, "timing_type": timing_type,
                "timing_sense": sense, "held": dict(sorted(held.items())), "index_1": slews, "index_2": loads,
                **tab}

    return Job(name=name, deck=deck, keys=b.keys, post=post)
