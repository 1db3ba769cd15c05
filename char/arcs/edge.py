"""Rising-edge arc GATE -> Z of the latch (timing_type rising_edge, timing_sense non_unate).

Per (GATE slew, load) one transient point with TE=1: GATE falls (latch closed), PREP_GAP_NS later D changes,
PREP_GAP_NS later GATE rises with the grid's slew and the latch output follows; measured for both output edges
(common.opener_point, which also requires the cell settled before each of these events). Internal energy as in
delay.py.
"""
from char.arcs.common import Job, check_pre, check_settled, edge_result, grid_tables, opener_point
from char.bench import Bench


def build(sp, corner, prof, net):
    ch = sp["characterisation"]
    slews, loads = ch["input_slews_ns"], ch["loads_pf"]
    b = Bench(sp, corner, prof["cell"], net, f"{prof['cell']} {prof['enable']}->{prof['out']} {corner}")
    for i, s in enumerate(slews):
        for j, c in enumerate(loads):
            opener_point(b, f"p{i}{j}", prof, prof["enable"], s, c, {prof["te"]: 1})
    deck = b.deck()

    def post(r):
        check_settled(b, r)
        check_pre(b, r)
        tab = grid_tables(len(slews), len(loads))
        for i in range(len(slews)):
            for j, c in enumerate(loads):
                for oe in ("rise", "fall"):
                    e = edge_result(b.vdd, r, f"p{i}{j}{oe[0]}", oe, load_pf=c)
                    tab[f"cell_{oe}"][i][j] = e["delay"]
                    tab[f"{oe}_transition"][i][j] = e["transition"]
                    tab[f"{oe}_energy"][i][j] = e["energy"]
        return {"kind": "timing", "pin": prof["out"], "related_pin": prof["enable"], "timing_type": "rising_edge",
                "timing_sense": "non_unate", "held": {prof["te"]: 1}, "index_1": slews, "index_2": loads, **tab}

    return Job(name=f"edge_{prof['enable']}_{prof['out']}", deck=deck, keys=b.keys, post=post)
