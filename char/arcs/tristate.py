"""Three-state arcs TE -> Z.

three_state_enable (timing_sense positive_unate): per (TE slew, load) one transient point with GATE=1: TE falls
(output off; the load keeps its level), ENABLE_PREP_NS later D changes (the transparent latch takes the new value
while the output is off), ENABLE_PREP_NS later TE rises with the grid's slew and Z is driven to the new value
(Z -> 1 gives cell_rise, Z -> 0 gives cell_fall); 50%-50% delay, 20%-80% transition, internal energy as in
delay.py (common.opener_point). The latch must have settled before TE rises (common.check_settled): the arc
times the output stage, not the latch taking D.

three_state_disable (timing_sense negative_unate): the output is held at VDD/2 by an ideal source (so no load
enters) while the cell drives it; TE falls with the grid's slew and the delay runs from TE's 50% crossing until
the current the cell drives into Z has fallen to DISABLE_CURRENT_FRAC of its enabled value for the last time
(TE's edge couples a displacement current into the held node during its ramp). Liberty
convention: cell_rise is the 0 -> Z disable (pull-down turning off), cell_fall the 1 -> Z disable.
The transition tables of the disable arc hold the time the output current takes from 90% to 10% of its
enabled value (last crossings). Tables indexed by TE slew only, on the spec's characterisation.disable_slews_ns
(finer than the other tables' input slews: the delay bends sharply at the fastest slews, where TE's edge
couples into the held output), each point DISABLE_WINDOW_NS long after TE starts to fall. The inputs are held from the operating point, so
the cell is settled when TE starts to fall (there the DC current the cell drives into the held output raises
its own extracted ground and supply wiring by some mV, so the state nodes are not held to the ideal rails at
that instant); at the end of the window, with the output stage off, the state nodes must sit at their rails
(common.check_settled; Z is held by the source, so it is not among the nodes checked).
"""
from char.arcs.common import (DISABLE_CURRENT_FRAC, DISABLE_WINDOW_NS, PREP_SLEW_NS, T_FIRST, TRAN_STEP_PS, Job,
                              check_settled, opener_job, ramp, thresholds)
from char.bench import Bench
from char.run import CharError


def build_enable(sp, corner, prof, net):
    return opener_job(sp, corner, prof, net, prof["te"], {prof["enable"]: 1}, "three_state_enable",
                      "positive_unate", "enable ", f"tristate_enable_{prof['te']}_{prof['out']}")


def build_disable(sp, corner, prof, net):
    ch = sp["characterisation"]
    slews = ch["disable_slews_ns"]
    d, _, _ = thresholds(sp)
    b = Bench(sp, corner, prof["cell"], net, f"{prof['cell']} {prof['te']}->{prof['out']} disable {corner}",
              out_elements={prof["out"]: "vz {node} 0 " + f"{float(sp['corners'][corner]['vdd']) / 2:.6g}"})
    prep = ramp(sp, PREP_SLEW_NS)
    t_a = T_FIRST                  # TE starts to fall
    t_e = t_a + DISABLE_WINDOW_NS
    for i, s in enumerate(slews):
        r = ramp(sp, s)
        # D = 0: Z driven low, TE falls: 0 -> Z (cell_rise); D = 1: 1 -> Z (cell_fall). One transient each.
        for tag, dlev in ((f"r{i}", 0), (f"f{i}", 1)):
            b.drive(prof["enable"], 1, prep)
            b.drive(prof["data"], dlev, prep)
            b.pwl(prof["te"], [(0, b.vdd), (t_a, b.vdd), (t_a + r, 0.0)])
            b.tran(t_e, TRAN_STEP_PS)
            b.settle(f"{tag}e", t_e)
            b.when(f"{tag}_ti", prof["te"], d, "fall", t_a - 0.001)
            b.find(f"{tag}_i0", "i(vz)", t_a)
            b.find(f"{tag}_iend", "i(vz)", t_e)
            # the threshold depends on the enabled current: computed in the control block. The last crossing is
            # taken: TE's edge couples a displacement current into the held node during its ramp.
            b.ctl.append(f"let th_{tag} = {DISABLE_CURRENT_FRAC}*{tag}_i0")
            b.ctl.append(f"let tu_{tag} = {1 - DISABLE_CURRENT_FRAC}*{tag}_i0")
            b.meas(f"{tag}_to", f"when i(vz)=$&th_{tag} cross=LAST")
            b.meas(f"{tag}_tu", f"when i(vz)=$&tu_{tag} cross=LAST")
            b.end_point()
    deck = b.deck()

    def post(r):
        check_settled(b, r)
        tab = {q: [None] * len(slews) for q in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
        for i in range(len(slews)):
            for tag, q, sign in ((f"r{i}", "rise", -1), (f"f{i}", "fall", +1)):
                i0, iend = r[f"{tag}_i0"], r[f"{tag}_iend"]
                # enabled current: into the held node when the cell pulls up (+), out of it when pulling down (-)
                if i0 * sign <= 0 or abs(i0) < 1e-9:
                    raise CharError(f"{tag}: enabled output current {i0:.3g} A has the wrong sign or is ~0")
                if abs(iend) > DISABLE_CURRENT_FRAC * abs(i0):
                    raise CharError(f"{tag}: output current {iend:.3g} A after disabling, not below the threshold")
                tab[f"cell_{q}"][i] = (r[f"{tag}_to"] - r[f"{tag}_ti"]) * 1e9
                tab[f"{q}_transition"][i] = (r[f"{tag}_to"] - r[f"{tag}_tu"]) * 1e9
                if tab[f"{q}_transition"][i] <= 0:
                    raise CharError(f"{tag}: output current fell from 90% to 10% in no time")
        return {"kind": "timing", "pin": prof["out"], "related_pin": prof["te"], "timing_type": "three_state_disable",
                "timing_sense": "negative_unate", "held": {prof["enable"]: 1}, "index_1": slews, "index_2": None,
                "criterion": f"output held at VDD/2; last time its current falls to {DISABLE_CURRENT_FRAC:g} of the "
                             "enabled value",
                **tab}

    return Job(name=f"tristate_disable_{prof['te']}_{prof['out']}", deck=deck, keys=b.keys, post=post)
