"""The strong latch's sizing choice (char.strong_sizing): the finger count of least transition and, at it, the
output length of least disabled leakage among those within the 1.10 transition window; each argmin on unequal
tables in both orders, least-not-greatest, the window just inside / exactly at / just past with either length the
faster, ties (finger count and length) just within and just past TIE_REL, missing and garbled figures; the
1.5 ns limit reported (not chosen on) just inside and past; and the gate's verdict on the spec's sizes, run
in-process with the simulation replaced by a made-up table (the simulation runs in `make strong-sizing-check`,
not in CI): the spec's sizes pass, one finger more or less, or another output length, fail. Run time: under 2 s
(no ngspice)."""
import math

import pytest

from char import strong_sizing as ss

# today's figures at ss on the 128-driver bit-line (reports/strong_latch_sizing.md), ns, and disabled leakage, pW
T15 = (11.9, 7.42, 7.54, 6.39)
T18 = (11.6, 7.23, 7.34, 6.22)
LK15 = (165, 311, 476, 621)
LK18 = (47.1, 74, 121, 148)


def tables(t15=T15, t18=T18, lk15=LK15, lk18=LK18):
    trans, leak = {}, {}
    for f in ss.FINGERS:
        trans[(f, 0.15)], trans[(f, 0.18)] = t15[f - 1], t18[f - 1]
        leak[(f, 0.15)], leak[(f, 0.18)] = lk15[f - 1], lk18[f - 1]
    return trans, leak


def test_choice_on_todays_figures():
    trans, leak = tables()
    f, l, info = ss.choose(trans, leak)
    assert (f, l) == (4, 0.18)
    assert info["least"] == {1: 11.6, 2: 7.23, 3: 7.34, 4: 6.22} and info["window"] == [0.15, 0.18]
    assert info["limit"] == pytest.approx(1.10 * 6.22)


# ---------------------------------------------------------------- step 1: the finger count


@pytest.mark.parametrize("order", [0, 1])
def test_fewest_transition_finger_count_both_orders(order):
    """The finger count of least transition is chosen, whether it is the larger or the smaller count."""
    a, b = (3.0, 5.0) if order else (5.0, 3.0)
    t = (9.0, a, 8.0, b)
    trans, leak = tables(t15=t, t18=t)
    f, l, _ = ss.choose(trans, leak)
    assert f == (2 if order else 4) and l == 0.18          # equal transitions at both L: the less leaky 0.18


@pytest.mark.parametrize("order", [0, 1])
def test_finger_count_judged_on_its_least_length_not_its_greatest(order):
    """2 fingers: 3.0 ns at one length, 9.0 at the other; 4 fingers: 4.0 at both. On the least over L, 2 fingers
    win (on the greatest, 4 would); in either order of the lengths."""
    lo, hi = (3.0, 9.0) if order else (9.0, 3.0)
    trans, leak = tables(t15=(20, lo, 20, 4.0), t18=(20, hi, 20, 4.0))
    f, l, info = ss.choose(trans, leak)
    assert f == 2 and info["least"][2] == 3.0 and l == (0.15 if order else 0.18)


@pytest.mark.parametrize("best", [2, 4])
@pytest.mark.parametrize("ratio,decided", [(1.009, False), (1.011, True)])
def test_finger_count_tie(best, ratio, decided):
    """The second-best finger count within 1% of the best: undecided; just past 1%: decided; either count best."""
    other = 4 if best == 2 else 2
    t = [20.0, 0, 20.0, 0]
    t[best - 1], t[other - 1] = 5.0, 5.0 * ratio
    trans, leak = tables(t15=t, t18=t)
    if decided:
        assert ss.choose(trans, leak)[0] == best
    else:
        with pytest.raises(ss.ChoiceError, match="undecided finger count"):
            ss.choose(trans, leak)


# ---------------------------------------------------------------- step 2: the output length


@pytest.mark.parametrize("order", [0, 1])
def test_length_of_least_leakage_both_orders(order):
    """Both lengths within the window at 4 fingers: the one of less disabled leakage, whichever it is."""
    a, b = (100.0, 300.0) if order else (300.0, 100.0)
    trans, leak = tables(lk15=(1, 1, 1, a), lk18=(1, 1, 1, b))
    f, l, _ = ss.choose(trans, leak)
    assert (f, l) == (4, 0.15 if order else 0.18)


@pytest.mark.parametrize("fast", [0.15, 0.18])
@pytest.mark.parametrize("ratio,inside", [(1.099, True), (1.10, True), (1.101, False)])
def test_transition_window(fast, ratio, inside):
    """At 4 fingers the faster length at 2.0 ns leaks more; the other, at ratio x 2.0 ns, is chosen while within
    1.10 x the least (just inside, exactly at) and not just past; either length the faster."""
    slow = 0.18 if fast == 0.15 else 0.15
    tf, ts = 2.0, 2.0 * ratio
    t = {fast: (20, 20, 20, tf), slow: (20, 20, 20, ts)}
    lk = {fast: (1, 1, 1, 500.0), slow: (1, 1, 1, 100.0)}
    trans, leak = tables(t15=t[0.15], t18=t[0.18], lk15=lk[0.15], lk18=lk[0.18])
    f, l, info = ss.choose(trans, leak)
    assert f == 4 and l == (slow if inside else fast)
    assert info["window"] == sorted([fast, slow] if inside else [fast])


@pytest.mark.parametrize("less", [0.15, 0.18])
@pytest.mark.parametrize("ratio,decided", [(1.009, False), (1.011, True)])
def test_length_tie(less, ratio, decided):
    """Both lengths in the window, leakages within 1%: undecided; just past 1%: the less leaky; either order."""
    more = 0.18 if less == 0.15 else 0.15
    lk = {less: (1, 1, 1, 100.0), more: (1, 1, 1, 100.0 * ratio)}
    trans, leak = tables(lk15=lk[0.15], lk18=lk[0.18])
    if decided:
        assert ss.choose(trans, leak)[:2] == (4, less)
    else:
        with pytest.raises(ss.ChoiceError, match="undecided output L at 4 fingers"):
            ss.choose(trans, leak)


def test_single_length_in_window_is_no_tie():
    """Only one length inside the window: its leakage is not compared with the one outside, of equal leakage (no
    tie), nor with a less leaky one outside."""
    trans, leak = tables(t15=(20, 20, 20, 7.0), lk15=(1, 1, 1, 148.0))
    assert ss.choose(trans, leak)[:2] == (4, 0.18)
    leak[(4, 0.15)] = 1.0
    assert ss.choose(trans, leak)[:2] == (4, 0.18)


# ---------------------------------------------------------------- missing and garbled figures


@pytest.mark.parametrize("bad", [None, "1.2", math.nan, math.inf, -1.0, 0.0, True])
@pytest.mark.parametrize("where", ["trans", "leak"])
@pytest.mark.parametrize("key", [(4, 0.18), (1, 0.15)])
def test_garbled_figure_fails(bad, where, key):
    """A figure missing or garbled at the chosen point or at a point the choice does not take: a failure."""
    trans, leak = tables()
    t = trans if where == "trans" else leak
    if bad is None:
        del t[key]
    else:
        t[key] = bad
    with pytest.raises(ss.ChoiceError):
        ss.choose(trans, leak)


@pytest.mark.parametrize("args", [([], None), (None, [])])
def test_nothing_to_choose_from_fails(args):
    trans, leak = tables()
    with pytest.raises(ss.ChoiceError):
        ss.choose(trans, leak, *args)


@pytest.mark.parametrize("which", [0, 1])
def test_table_not_a_mapping_fails(which):
    trans, leak = tables()
    tabs = [trans, leak]
    tabs[which] = list(tabs[which].items())
    with pytest.raises(ss.ChoiceError, match="mappings"):
        ss.choose(*tabs)


def test_worst_transition_is_the_largest():
    d = {"tr_d_z_rise": 1.0, "tr_d_z_fall": 0.5, "tr_te_z_rise": 1.2, "tr_te_z_fall": 0.7}
    assert ss.worst_trans(d) == 1.2
    d["tr_d_z_fall"] = 1.3
    assert ss.worst_trans(d) == 1.3


@pytest.mark.parametrize("bad", [math.nan, None, -0.1, "0.3"])
def test_worst_transition_of_a_garbled_figure_fails(bad):
    """A NaN would vanish in max(); each of the four figures must be a positive number, and all four present."""
    d = {"tr_d_z_rise": 1.0, "tr_d_z_fall": 0.5, "tr_te_z_rise": 1.2, "tr_te_z_fall": 0.7}
    if bad is None:
        del d["tr_te_z_fall"]
    else:
        d["tr_te_z_fall"] = bad
    with pytest.raises(ss.ChoiceError, match="tr_te_z_fall"):
        ss.worst_trans(d)


# ---------------------------------------------------------------- the gate's verdict and report (in-process)


def fake_run(t15=T15, t18=T18, short=0.125):
    """A run_study stand-in: the worst transition on the 128-driver line from the table (in one of the four
    transitions, the others 0.01 ns), short x that on the 16-driver line; the leakage table."""
    trans, leak = tables(t15=t15, t18=t18)
    names = [f"tr_{t[0]}" for t in ss.TRANS]

    def run(sp, corners, bitlines, jobs=2, root=ss.ROOT):
        def fig(f, l, n):          # None: the worst transition's figure is left out
            x = trans[(f, l)]
            d = {k: 0.01 for k in names + [e[0] for e in ss.EDGES]}
            if x is None:
                del d[names[1]]
            else:
                d[names[1]] = x * (1 if n == 128 else short)
            return d
        delay = {c: {(f, l, n): fig(f, l, n) for (f, l) in trans for n in bitlines} for c in corners}
        return delay, {p: {"disabled": v, "enabled": v, "states": {"dis_a": v, "en_a": v}} for p, v in leak.items()}
    return run


def _main(monkeypatch, capsys, argv, run=None, fingers=4, lnf=0.18, lpf=0.18, limit=1.5):
    import char.netlist as nl
    sp = nl.spec()
    sp["devices"]["latch_strong"] = dict(sp["devices"]["latch_strong"], out_fingers=fingers, l_out_nfet=lnf,
                                         l_out_pfet=lpf)
    sp["block"] = dict(sp["block"], max_transition_ns=limit)
    monkeypatch.setattr(ss.netlist, "spec", lambda *a, **k: sp)
    monkeypatch.setattr(ss, "run_study", run or fake_run())
    rc = ss.main(argv)
    return rc, capsys.readouterr().out.strip().splitlines()


def test_gate_passes_on_the_choice(monkeypatch, capsys):
    rc, lines = _main(monkeypatch, capsys, ["--check"])
    assert rc == 0 and len(lines) == 1 and lines[0].startswith("PASS strong_sizing: 4 fingers at output L 0.18 um")
    assert "bit-line 6.22 ns, NOT within the 1.5 ns limit (reported, not chosen on)" in lines[0]


@pytest.mark.parametrize("fingers,lnf,lpf", [(3, 0.18, 0.18), (5, 0.18, 0.18), (4, 0.15, 0.15), (4, 0.18, 0.15),
                                             (4, 0.15, 0.18)])
def test_gate_fails_next_to_the_choice(monkeypatch, capsys, fingers, lnf, lpf):
    rc, lines = _main(monkeypatch, capsys, ["--check"], fingers=fingers, lnf=lnf, lpf=lpf)
    assert rc != 0 and len(lines) == 1 and lines[0].startswith(
        f"FAIL strong_sizing: spec latch_strong out_fingers={fingers} l_out_nfet={lnf} l_out_pfet={lpf} differ "
        "from the study's choice 4 fingers at L 0.18"), lines


@pytest.mark.parametrize("bad", [math.nan, -1.0, None])
def test_gate_fails_on_a_garbled_simulated_figure(monkeypatch, capsys, bad):
    rc, lines = _main(monkeypatch, capsys, ["--check"], run=fake_run(t15=(11.9, 7.42, bad, 6.39)))
    want = (f"no transition figure tr_{ss.TRANS[1][0]} at 3 fingers, L 0.15, 128 drivers" if bad is None else
            f"transition tr_{ss.TRANS[1][0]} at 3 fingers, L 0.15, 128 drivers: {bad!r}")
    assert rc == 1 and len(lines) == 1 and lines[0].startswith(f"FAIL strong_sizing: {want}"), lines


@pytest.mark.parametrize("limit", ["1.5", None, 0.0])
def test_gate_fails_on_a_garbled_limit(monkeypatch, capsys, limit):
    rc, lines = _main(monkeypatch, capsys, ["--check"], limit=limit)
    assert rc == 1 and lines[0].startswith("FAIL strong_sizing: spec block.max_transition_ns"), lines


@pytest.mark.parametrize("t4,within", [(1.49, True), (1.5, True), (1.51, False)])
def test_limit_reported_just_inside_and_past(monkeypatch, capsys, tmp_path, t4, within):
    """The chosen point's transition against 1.5 ns, reported (the choice is the same either way); the 16-driver
    line at 0.125 x, within."""
    t = (11.9, 7.42, 7.54, t4 * 1.02)
    out = tmp_path / "r.md"
    rc, lines = _main(monkeypatch, capsys, ["--report", str(out)], run=fake_run(t15=t, t18=(11.6, 7.23, 7.34, t4)))
    assert rc == 0 and lines[0].startswith("PASS strong_sizing: 4 fingers at output L 0.18 um"), lines
    word = "within" if within else "NOT within"
    assert f"bit-line {t4:.3g} ns, {word} the 1.5 ns limit" in lines[0]
    text = out.read_text()
    assert (f"- The chosen point (4 fingers, L 0.18 um) on the bit-line of 128 drivers at ss: worst transition "
            f"{t4:.3g} ns, {word} 1.5 ns.") in text
    assert (f"- The chosen point (4 fingers, L 0.18 um) on the bit-line of 16 drivers at ss: worst transition "
            f"{t4 * 0.125:.3g} ns, within 1.5 ns.") in text
    assert f"| 4 (chosen) | 0.18 | {t4:.3g} | {t4 * 0.125:.3g} | {'yes' if within else 'no'} / yes | 148 |" in text
    assert ("No point of the study" in text) == (not within)


def test_report_on_todays_figures(monkeypatch, capsys, tmp_path):
    out = tmp_path / "r.md"
    rc, lines = _main(monkeypatch, capsys, ["--report", str(out)])
    assert rc == 0, lines
    text = out.read_text()
    for s in ["- Fingers: 4, least T 6.22 ns; the next, 2 fingers, 7.23 ns (16.2% more).",
              "L 0.15 (T 6.39 ns, disabled leakage 621 pW), L 0.18 (T 6.22 ns, disabled leakage 148 pW); outside: none.",
              "- Chosen: 4 fingers at L 0.18 um.", "| 2 | 0.18 | 7.23 | 0.904 | no / yes | 74 |",
              "From 1 to 4 fingers at L 0.18 um T falls only from 11.6 to 6.22 ns.",
              "out_fingers 4, l_out_nfet 0.18, l_out_pfet 0.18 (equal to the choice)"]:
        assert s in text, s


def test_undecided_writes_the_report_and_fails(monkeypatch, capsys, tmp_path):
    """Equal transitions at every finger count: the report is written with the figures and 'No choice', and the
    study fails (exit 1, one FAIL line naming the cause)."""
    t = (2.0, 2.0, 2.0, 2.0)
    out = tmp_path / "r.md"
    rc, lines = _main(monkeypatch, capsys, ["--report", str(out)], run=fake_run(t15=t, t18=t))
    assert rc == 1 and len(lines) == 1 and lines[0].startswith("FAIL strong_sizing: undecided finger count"), lines
    text = out.read_text()
    assert "- No choice: undecided finger count" in text and "| 4 | 0.18 | 128 |" in text
