"""Rising-edge arc GATE -> Z of the latch (timing_type rising_edge, timing_sense non_unate).

Per (GATE slew, load) one transient point with TE=1: GATE falls (latch closed), OPENER_PREP_NS later D changes,
OPENER_PREP_NS later GATE rises with the grid's slew and the latch output follows; measured for both output edges
(common.opener_point, which also requires the cell settled before each of these events). Internal energy as in
delay.py.
"""
from char.arcs.common import opener_job


def build(sp, corner, prof, net):
    return opener_job(sp, corner, prof, net, prof["enable"], {prof["te"]: 1}, "rising_edge", "non_unate", "",
                      f"edge_{prof['enable']}_{prof['out']}")
