"""The strong latch's sizing choice (char.strong_sizing): the choice function on unequal tables in both orders,
transitions just inside and just past the spec's 1.5 ns on each side, fewest (not most) fingers, ties, no
candidate, missing and garbled figures; and the gate's verdict on the spec's sizes, run in-process with the
simulation replaced by a made-up table (the simulation runs in `make strong-sizing-check`, not in CI): the
spec's sizes pass, one finger more or less, or the other output length, fail. Run time: under 2 s (no ngspice)."""
import math

import pytest

from char import strong_sizing as ss

LIMIT = 1.5


def tables(t15=(4.0, 2.1, 1.45, 1.1), t18=(4.4, 2.3, 1.57, 1.24), leak15=4.0, leak18=1.0):
    """Worst transition per finger count (1..4) at each L, and disabled leakage per finger (times fingers)."""
    trans, leak = {}, {}
    for f in ss.FINGERS:
        trans[(f, 0.15)] = t15[f - 1]
        trans[(f, 0.18)] = t18[f - 1]
        leak[(f, 0.15)] = leak15 * f
        leak[(f, 0.18)] = leak18 * f
    return trans, leak


def test_choice_of_the_study():
    trans, leak = tables()
    f, l, cand = ss.choose(trans, leak, LIMIT)
    assert (f, l) == (4, 0.18) and cand == {0.15: 3, 0.18: 4}


@pytest.mark.parametrize("order", [0, 1])
def test_leakage_decides_between_lengths_both_orders(order):
    """The two lengths' candidates (3 fingers at 0.15, 4 at 0.18): the one of less leakage is chosen, in either
    order."""
    trans, leak = tables(leak15=4.0 if order else 1.0, leak18=1.0 if order else 4.0)
    f, l, _ = ss.choose(trans, leak, LIMIT)
    assert (f, l) == ((4, 0.18) if order else (3, 0.15))


@pytest.mark.parametrize("t3,want", [(1.49, 3), (1.5, 3), (1.51, 4)])
def test_transition_just_inside_and_past_the_limit(t3, want):
    """0.18 um alone: three fingers at 1.49 or exactly 1.5 ns are enough; at 1.51 ns the fourth is needed."""
    trans, leak = tables(t18=(4.4, 2.3, t3, 1.24))
    f, l, cand = ss.choose(trans, leak, LIMIT, lengths=[0.18])
    assert (f, l) == (want, 0.18) and cand == {0.18: want}


@pytest.mark.parametrize("t4", [1.51, 1.6])
def test_no_finger_count_within_the_limit_fails(t4):
    trans, leak = tables(t15=(4, 3, 2, t4), t18=(4, 3, 2, t4))
    with pytest.raises(ss.ChoiceError, match="no finger count"):
        ss.choose(trans, leak, LIMIT)


@pytest.mark.parametrize("order", [0, 1])
def test_fewest_fingers_not_most(order):
    """Every finger count meets the limit: the fewest is the candidate (a choice of the most would differ),
    whichever way the transitions run."""
    t = (1.4, 1.3, 1.2, 1.1) if order else (1.1, 1.2, 1.3, 1.4)
    trans, leak = tables(t15=t, t18=t)
    f, l, cand = ss.choose(trans, leak, LIMIT)
    assert cand == {0.15: 1, 0.18: 1} and (f, l) == (1, 0.18)


def test_tie_is_undecided():
    trans, leak = tables()
    leak[(3, 0.15)] = leak[(4, 0.18)] * 1.005
    with pytest.raises(ss.ChoiceError, match="undecided"):
        ss.choose(trans, leak, LIMIT)


@pytest.mark.parametrize("bad", [None, "1.2", math.nan, -1.0, 0.0, True])
@pytest.mark.parametrize("where", ["trans", "leak"])
def test_garbled_figure_fails(bad, where):
    trans, leak = tables()
    t = trans if where == "trans" else leak
    key = (4, 0.18)
    if bad is None:
        del t[key]
    else:
        t[key] = bad
    with pytest.raises(ss.ChoiceError):
        ss.choose(trans, leak, LIMIT)


def test_garbled_limit_fails():
    trans, leak = tables()
    with pytest.raises(ss.ChoiceError):
        ss.choose(trans, leak, "1.5")


def test_worst_transition_is_the_largest():
    d = {"tr_d_z_rise": 1.0, "tr_d_z_fall": 0.5, "tr_te_z_rise": 1.2, "tr_te_z_fall": 0.7}
    assert ss.worst_trans(d) == 1.2
    d["tr_d_z_fall"] = 1.3
    assert ss.worst_trans(d) == 1.3


# ---------------------------------------------------------------- the gate's verdict (in-process)


def _fake_run(sp, corners, bitlines, jobs=2, root=ss.ROOT):
    trans, leak = tables()
    names = [f"tr_{t[0]}" for t in ss.TRANS]
    delay = {c: {(f, l, n): {k: (trans[(f, l)] if k == names[0] else 0.5) for k in names}
                 for (f, l) in trans for n in bitlines} for c in corners}
    return delay, {p: {"disabled": v, "enabled": v, "states": {}} for p, v in leak.items()}


def _gate(monkeypatch, capsys, fingers, lout):
    import char.netlist as nl
    sp = nl.spec()
    sp["devices"]["latch_strong"] = dict(sp["devices"]["latch_strong"], out_fingers=fingers, l_out_nfet=lout,
                                         l_out_pfet=lout)
    monkeypatch.setattr(ss.netlist, "spec", lambda *a, **k: sp)
    monkeypatch.setattr(ss, "run_study", _fake_run)
    rc = ss.main(["--check"])
    return rc, capsys.readouterr().out.strip().splitlines()


def test_gate_passes_on_the_choice(monkeypatch, capsys):
    rc, lines = _gate(monkeypatch, capsys, 4, 0.18)
    assert rc == 0 and lines[-1].startswith("PASS strong_sizing: 4 fingers at output L 0.18 um"), lines


@pytest.mark.parametrize("fingers,lout", [(3, 0.18), (5, 0.18), (4, 0.15)])
def test_gate_fails_next_to_the_choice(monkeypatch, capsys, fingers, lout):
    rc, lines = _gate(monkeypatch, capsys, fingers, lout)
    assert rc != 0 and len(lines) == 1 and lines[0].startswith(
        f"FAIL strong_sizing: spec latch_strong out_fingers={fingers} l_out_nfet={lout} l_out_pfet={lout} differ "
        "from the study's choice 4 fingers at L 0.18"), lines


def test_no_choice_writes_the_report_and_fails(monkeypatch, capsys, tmp_path):
    """Transitions all past the limit: the report is written with the figures and 'No choice', and the study
    fails (exit 1, one FAIL line naming the cause)."""
    import char.netlist as nl
    sp = nl.spec()

    def slow_run(sp_, corners, bitlines, jobs=2, root=ss.ROOT):
        names = [f"tr_{t[0]}" for t in ss.TRANS] + [e[0] for e in ss.EDGES]
        delay = {c: {(f, l, n): {k: 2.0 for k in names} for f in ss.FINGERS for l in ss.L_OUT for n in bitlines}
                 for c in corners}
        leak = {(f, l): {"disabled": 1.0 * f, "enabled": 1.0, "states": {"dis_a": 1.0, "en_a": 1.0}}
                for f in ss.FINGERS for l in ss.L_OUT}
        return delay, leak
    monkeypatch.setattr(ss.netlist, "spec", lambda *a, **k: sp)
    monkeypatch.setattr(ss, "run_study", slow_run)
    out = tmp_path / "r.md"
    rc = ss.main(["--report", str(out)])
    lines = capsys.readouterr().out.strip().splitlines()
    assert rc == 1 and len(lines) == 1 and lines[0].startswith("FAIL strong_sizing: no finger count up to 4"), lines
    text = out.read_text()
    assert "- No choice: no finger count up to 4" in text and "| 4 | 0.18 | 128 |" in text
