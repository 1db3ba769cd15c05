"""The vector order of the functional gate's combinational check (char.functional.vector_order), without any
simulation: for 1 to 4 inputs and several functions, the Gray pass holds every input vector once with one
input changing per step, the toggle pass holds every vector again, each entered from a vector of the opposite
expected output, and the count is 2^n + 2*max(n0, n1) per output. A switch-level model of the NAND2, AOI22
and OAI21 (an output whose networks both are off keeps its value) shows what that buys: every single open
device is caught by the whole order, while the Gray pass alone misses some (NAND2's pfet A; OAI21's nfet A1
and its A1-A2 pfet stack), and any set of floating vectors (all sets for up to 3 inputs, every single vector
for 4) is caught, which the reverse Gray order as a second pass does not give. Run time: under 2 s."""
import itertools

import pytest

from char import cells
from char.functional import gray, vector, vector_order


def functions(n):
    ins = [f"I{k}" for k in range(n)]
    out = {"and": " & ".join(ins), "or": " | ".join(ins), "xor": " ^ ".join(ins),
           "nand": "!(" + " & ".join(ins) + ")", "first": ins[0]}
    if n >= 2:
        out["mux"] = f"({ins[0]} & {ins[1]}) | (!{ins[0]} & {ins[-1]})"
    return ins, out


CASES = [(n, name) for n in (1, 2, 3, 4) for name in functions(n)[1]]


def check_order(ins, outs, funcs):
    seq = vector_order(ins, outs, funcs)
    key = lambda v: tuple(v[p] for p in ins)
    n = len(ins)
    grays = [v for p, v in seq if p == "gray"]
    assert len(grays) == 2 ** n and len({key(v) for v in grays}) == 2 ** n
    assert all(sum(a[p] != b[p] for p in ins) == 1 for a, b in zip(grays, grays[1:]))
    assert [p for p, _ in seq[:2 ** n]] == ["gray"] * 2 ** n
    want = 2 ** n
    for o in outs:
        f = lambda v: cells.evaluate(funcs[o], v)
        n1 = sum(f(v) for v in grays)
        n0 = 2 ** n - n1
        idx = [i for i, (p, _) in enumerate(seq) if p == f"toggle {o}"]
        if n0 == 0 or n1 == 0:
            assert not idx
            continue
        assert len(idx) == 2 * max(n0, n1) and idx == list(range(idx[0], idx[0] + len(idx)))
        assert {key(seq[i][1]) for i in idx} == {key(v) for v in grays}
        assert all(f(seq[i][1]) != f(seq[i - 1][1]) for i in idx)
        want += len(idx)
    assert len(seq) == want
    return seq


@pytest.mark.parametrize("n,name", CASES, ids=[f"{n}-{f}" for n, f in CASES])
def test_order_covers_every_vector(n, name):
    ins, fns = functions(n)
    check_order(ins, ["Y"], cells.parse_functions(f"Y = {fns[name]}", ins, ["Y"]))


def test_order_counts():
    """The counts stated in the gate's docstring, for the library's combinational cells."""
    for fn, ins, count in [("X = A", ["A"], 4), ("Y = !(A & B)", ["A", "B"], 10),
                           ("Y = !((A1 & A2) | (B1 & B2))", ["A1", "A2", "B1", "B2"], 34),
                           ("Y = !((A1 | A2) & B1)", ["A1", "A2", "B1"], 18)]:
        outs = [fn.split("=")[0].strip()]
        assert len(check_order(ins, outs, cells.parse_functions(fn, ins, outs))) == count, fn


def test_order_two_outputs():
    ins = ["A", "B"]
    funcs = cells.parse_functions("X = A & B; Z = A | B", ins, ["X", "Z"])
    seq = check_order(ins, ["X", "Z"], funcs)
    assert len(seq) == 4 + 2 * 3 + 2 * 3


def switch_run(seq, ins, f, floats):
    """Switch-level output over seq: a vector in floats keeps the previous value (unknown at the DC start);
    returns the number of vectors whose value differs from f."""
    y, bad = None, 0
    for v in seq:
        k = tuple(v[p] for p in ins)
        if k not in floats:
            y = f(v)
        bad += y != f(v)
    return bad


@pytest.mark.parametrize("n,name", CASES, ids=[f"{n}-{f}" for n, f in CASES])
def test_order_catches_any_floating_vector(n, name):
    ins, fns = functions(n)
    funcs = cells.parse_functions(f"Y = {fns[name]}", ins, ["Y"])
    f = lambda v: cells.evaluate(funcs["Y"], v)
    if len({f(vector(ins, c)) for c in range(2 ** n)}) < 2:
        return
    seq = [v for _, v in vector_order(ins, ["Y"], funcs)]
    keys = list(itertools.product((0, 1), repeat=n))
    sets = ([set(s) for r in range(1, 2 ** n + 1) for s in itertools.combinations(keys, r)] if n <= 3
            else [{k} for k in keys])
    assert all(switch_run(seq, ins, f, s) > 0 for s in sets)


# series/parallel networks: ("s", ...) series, ("p", ...) parallel, ("n", pin) nfet on at 1, ("P", pin) pfet on at 0
GATES = {
    "nand2": (["A", "B"], "Y = !(A & B)", ("s", ("n", "A"), ("n", "B")), ("p", ("P", "A"), ("P", "B"))),
    "a22oi": (["A1", "A2", "B1", "B2"], "Y = !((A1 & A2) | (B1 & B2))",
              ("p", ("s", ("n", "A1"), ("n", "A2")), ("s", ("n", "B1"), ("n", "B2"))),
              ("s", ("p", ("P", "A1"), ("P", "A2")), ("p", ("P", "B1"), ("P", "B2")))),
    "o21ai": (["A1", "A2", "B1"], "Y = !((A1 | A2) & B1)", ("s", ("p", ("n", "A1"), ("n", "A2")), ("n", "B1")),
              ("p", ("s", ("P", "A1"), ("P", "A2")), ("P", "B1"))),
}


def conducts(t, v, dead):
    if t[0] == "s":
        return all(conducts(x, v, dead) for x in t[1:])
    if t[0] == "p":
        return any(conducts(x, v, dead) for x in t[1:])
    return t not in dead and v[t[1]] == (1 if t[0] == "n" else 0)


def devices(t):
    return [d for x in t[1:] for d in devices(x)] if t[0] in ("s", "p") else [t]


@pytest.mark.parametrize("gate,gray_misses", [("nand2", {"PA"}), ("a22oi", set()),
                                              ("o21ai", {"nA1", "PA1", "PA2"})])
def test_open_devices_switch_level(gate, gray_misses):
    ins, fn, pd, pu = GATES[gate]
    funcs = cells.parse_functions(fn, ins, ["Y"])
    f = lambda v: cells.evaluate(funcs["Y"], v)
    # the intact networks: exactly one conducts, the pull-up where the function is 1
    for c in range(2 ** len(ins)):
        v = vector(ins, c)
        assert conducts(pu, v, ()) == bool(f(v)) and conducts(pd, v, ()) == (not f(v)), (gate, v)
    seq = [v for _, v in vector_order(ins, ["Y"], funcs)]
    grays = [vector(ins, g) for g in gray(len(ins))]
    missed_gray, missed_all = set(), set()
    for d in devices(pd) + devices(pu):
        floats = {tuple(v[p] for p in ins) for v in grays
                  if not conducts(pd, v, {d}) and not conducts(pu, v, {d})}
        assert floats, d
        name = f"{d[0]}{d[1]}"
        if not switch_run(grays, ins, f, floats):
            missed_gray.add(name)
        if not switch_run(seq, ins, f, floats):
            missed_all.add(name)
    assert missed_all == set() and missed_gray == gray_misses


def test_reverse_gray_gives_no_such_guarantee():
    """The other second pass considered: the Gray order, then the same vectors in reverse. On a 3-input NAND it
    misses a single floating vector (each of those is entered only from vectors of its own output), which the
    toggle pass catches."""
    ins, fns = functions(3)
    funcs = cells.parse_functions(f"Y = {fns['nand']}", ins, ["Y"])
    f = lambda v: cells.evaluate(funcs["Y"], v)
    g = [vector(ins, c) for c in gray(3)]
    back = g + g[::-1][1:]
    ours = [v for _, v in vector_order(ins, ["Y"], funcs)]
    assert switch_run(back, ins, f, {(0, 0, 1)}) == 0 and switch_run(ours, ins, f, {(0, 0, 1)}) > 0
