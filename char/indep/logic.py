"""Logic of a cell as its Liberty states it, and a search for input sequences that reach a state.

- expr(): reads a Liberty Boolean expression (! ' & * space | + ^ parentheses 0 1) into a callable.
- CellLogic: inputs, latch variables (latch group: enable, data_in), per output the function and the
  three_state condition. A state is (input values, latch values, output levels); an output that is high
  impedance keeps the level it last had (a charged load), written 'Z0' / 'Z1', or 'Z?' when never driven.
- CellLogic.path(): the shortest list of single-pin changes from a start vector (latch transparent, outputs
  driven, so the power-up state is known) to a wanted state. The bench turns each change into a ramp.
"""
from __future__ import annotations

import itertools
import re
from collections import deque


class LogicError(RuntimeError):
    pass


_TOK = re.compile(r"\s*(?:(?P<name>[A-Za-z_][A-Za-z0-9_\[\]\.]*)|(?P<const>[01])\b|(?P<op>[!'&*|+^()]))")


def expr(text: str):
    """Parse a Liberty Boolean expression; return (function(env)->bool, set of names)."""
    toks = []
    pos = 0
    s = text.strip()
    while pos < len(s):
        m = _TOK.match(s, pos)
        if not m or m.end() == pos:
            raise LogicError(f"cannot read expression {text!r} at {s[pos:]!r}")
        pos = m.end()
        if m.group("name"):
            toks.append(("name", m.group("name")))
        elif m.group("const"):
            toks.append(("const", m.group("const") == "1"))
        else:
            toks.append(("op", m.group("op")))
    names = {t[1] for t in toks if t[0] == "name"}
    i = 0

    def peek():
        return toks[i] if i < len(toks) else ("end", None)

    def p_or():
        nonlocal i
        left = p_xor()
        while peek() in (("op", "|"), ("op", "+")):
            i += 1
            r = p_xor()
            left = (lambda a, b: lambda e: a(e) or b(e))(left, r)
        return left

    def p_xor():
        nonlocal i
        left = p_and()
        while peek() == ("op", "^"):
            i += 1
            r = p_and()
            left = (lambda a, b: lambda e: a(e) != b(e))(left, r)
        return left

    def p_and():
        nonlocal i
        left = p_un()
        while True:
            t = peek()
            if t in (("op", "&"), ("op", "*")):
                i += 1
            elif t[0] in ("name", "const") or t in (("op", "!"), ("op", "(")):
                pass  # juxtaposition is AND
            else:
                return left
            r = p_un()
            left = (lambda a, b: lambda e: a(e) and b(e))(left, r)

    def p_un():
        nonlocal i
        t = peek()
        if t == ("op", "!"):
            i += 1
            inner = p_un()
            f = lambda e, a=inner: not a(e)
        elif t == ("op", "("):
            i += 1
            f = p_or()
            if peek() != ("op", ")"):
                raise LogicError(f"expression {text!r}: ')' missing")
            i += 1
        elif t[0] == "name":
            i += 1
            f = (lambda n: lambda e: _lookup(e, n, text))(t[1])
        elif t[0] == "const":
            i += 1
            f = (lambda v: lambda e: v)(t[1])
        else:
            raise LogicError(f"expression {text!r}: unexpected {t[1]!r}")
        while peek() == ("op", "'"):
            i += 1
            f = (lambda a: lambda e: not a(e))(f)
        return f

    fn = p_or()
    if i != len(toks):
        raise LogicError(f"expression {text!r}: text left after position {i}")
    return fn, names


def _lookup(env, name, text):
    if name not in env:
        raise LogicError(f"expression {text!r} names {name}, which is neither an input nor a latch variable")
    return bool(env[name])


class CellLogic:
    def __init__(self, inputs, latches, outputs):
        """inputs: list of pin names; latches: list of (var, var_n, enable_text, data_in_text);
        outputs: dict pin -> (function_text, three_state_text or None)."""
        self.inputs = list(inputs)
        self.latches = []
        for var, varn, en, din in latches:
            self.latches.append((var, varn, expr(en)[0], expr(din)[0]))
        self.outputs = {}
        for pin, (fn, ts) in outputs.items():
            self.outputs[pin] = (expr(fn)[0], expr(ts)[0] if ts else None)
        self.out_names = list(outputs)

    # a state: (tuple of input bits, tuple of latch bits, tuple of output levels)
    def env(self, ins, lat):
        e = dict(zip(self.inputs, ins))
        for (var, varn, _, _), b in zip(self.latches, lat):
            e[var] = b
            if varn:
                e[varn] = not b
        return e

    def settle(self, ins, lat, outs_prev):
        lat = list(lat)
        for k, (var, varn, en, din) in enumerate(self.latches):
            e = self.env(ins, lat)
            if en(e):
                lat[k] = bool(din(e))
        e = self.env(ins, lat)
        outs = []
        for j, pin in enumerate(self.out_names):
            fn, ts = self.outputs[pin]
            if ts is not None and ts(e):
                prev = outs_prev[j] if outs_prev else "Z?"
                outs.append(prev if prev.startswith("Z") else "Z" + prev)
            else:
                outs.append("1" if fn(e) else "0")
        return tuple(lat), tuple(outs)

    def level(self, state, pin):
        return state[2][self.out_names.index(pin)]

    def starts(self):
        """Input vectors whose settled state is fully known from power-up: every latch transparent and
        every 3-state output driven."""
        out = []
        for ins in itertools.product([False, True], repeat=len(self.inputs)):
            e = self.env(ins, [False] * len(self.latches))
            if any(not en(e) for _, _, en, _ in self.latches):
                continue
            lat, outs = self.settle(ins, [False] * len(self.latches), None)
            if any(o.startswith("Z") for o in outs):
                continue
            out.append((tuple(ins), lat, outs))
        if not out:
            raise LogicError("no input vector makes the cell's state known at power-up")
        return out

    def step(self, state, pin, value):
        ins = list(state[0])
        ins[self.inputs.index(pin)] = bool(value)
        lat, outs = self.settle(tuple(ins), state[1], state[2])
        return (tuple(ins), lat, outs)

    def path(self, goal):
        """Shortest (start_vector, [(pin, value), ...]) reaching a state for which goal(state) is true."""
        best = None
        for s0 in self.starts():
            seen = {s0: None}
            q = deque([s0])
            while q:
                s = q.popleft()
                if goal(s):
                    moves = []
                    while seen[s] is not None:
                        prev, mv = seen[s]
                        moves.append(mv)
                        s = prev
                    moves.reverse()
                    if best is None or len(moves) < len(best[1]):
                        best = (s0, moves)
                    break
                for pin in self.inputs:
                    k = self.inputs.index(pin)
                    n = self.step(s, pin, not s[0][k])
                    if n not in seen:
                        seen[n] = (s, (pin, not s[0][k]))
                        q.append(n)
        if best is None:
            raise LogicError("no input sequence reaches the wanted state")
        return best
