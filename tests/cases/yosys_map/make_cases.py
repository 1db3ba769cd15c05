"""Writes the project's cases of the Yosys mapping gate (views/yosys_map.py) into this folder: <name>.v (one
combinational module) and <name>.truth (every input vector and the outputs the RTL defines).

Two kinds:
- HAND: RTL of the kinds a combinational design brings (XOR/XNOR parity, 2:1 and 4:1 multiplexers, a 3-to-8
  decoder with enable, a 3-bit adder and a 3-bit comparator, constant outputs, pass-throughs and a module of
  wiring only). Each carries its Verilog text and, written apart from it, a Python function of the port values.
- RANDOM: sum-of-products modules drawn with random.Random(SEED) (4 to 6 inputs, 2 to 3 outputs, 1 to 4
  product terms per output, 1 to 3 literals per term); the Verilog expression and the Python evaluation are
  both made from the same drawn terms.
Every truth table is computed here in Python, never by Yosys or from the cell models. The tests check that the
committed files equal this script's output and that each truth table equals the RTL's own simulation.

Usage: python tests/cases/yosys_map/make_cases.py [--out DIR]      (default: this folder)
"""
from __future__ import annotations

import argparse
import random
from pathlib import Path

SEED = 20261218
N_RANDOM = 8
HERE = Path(__file__).resolve().parent


def bits(name: str, width: int) -> list[str]:
    """Header names of a port, most significant bit first."""
    return [name] if width == 1 else [f"{name}[{i}]" for i in range(width - 1, -1, -1)]


# (name, RTL text, inputs [(port, width)], outputs [(port, width)], function {port: value} -> {port: value})
HAND = [
    ("parity",
     """module parity(input a, b, c, d, output odd, output even, output xn);
  assign odd = a ^ b ^ c ^ d;
  assign even = ~(a ^ b ^ c ^ d);
  assign xn = a ~^ b;
endmodule
""",
     [("a", 1), ("b", 1), ("c", 1), ("d", 1)], [("odd", 1), ("even", 1), ("xn", 1)],
     lambda v: {"odd": (v["a"] + v["b"] + v["c"] + v["d"]) % 2,
                "even": 1 - (v["a"] + v["b"] + v["c"] + v["d"]) % 2,
                "xn": int(v["a"] == v["b"])}),
    ("mux2",
     """module mux2(input a, b, s, output y);
  assign y = s ? b : a;
endmodule
""",
     [("a", 1), ("b", 1), ("s", 1)], [("y", 1)],
     lambda v: {"y": v["b"] if v["s"] else v["a"]}),
    ("mux4",
     """module mux4(input [3:0] d, input [1:0] s, output y);
  assign y = d[s];
endmodule
""",
     [("d", 4), ("s", 2)], [("y", 1)],
     lambda v: {"y": (v["d"] >> v["s"]) & 1}),
    ("dec3to8",
     """module dec3to8(input [2:0] a, input en, output [7:0] y);
  assign y = en ? (8'b1 << a) : 8'b0;
endmodule
""",
     [("a", 3), ("en", 1)], [("y", 8)],
     lambda v: {"y": (1 << v["a"]) if v["en"] else 0}),
    ("add3",
     """module add3(input [2:0] a, input [2:0] b, output [3:0] s);
  assign s = a + b;
endmodule
""",
     [("a", 3), ("b", 3)], [("s", 4)],
     lambda v: {"s": v["a"] + v["b"]}),
    ("cmp3",
     """module cmp3(input [2:0] a, input [2:0] b, output lt, output eq, output gt);
  assign lt = a < b;
  assign eq = a == b;
  assign gt = a > b;
endmodule
""",
     [("a", 3), ("b", 3)], [("lt", 1), ("eq", 1), ("gt", 1)],
     lambda v: {"lt": int(v["a"] < v["b"]), "eq": int(v["a"] == v["b"]), "gt": int(v["a"] > v["b"])}),
    ("const_out",
     """module const_out(input a, b, output y, output one, output zero, output taut);
  assign y = a & ~b;
  assign one = 1'b1;
  assign zero = 1'b0;
  assign taut = a | ~a;
endmodule
""",
     [("a", 1), ("b", 1)], [("y", 1), ("one", 1), ("zero", 1), ("taut", 1)],
     lambda v: {"y": v["a"] * (1 - v["b"]), "one": 1, "zero": 0, "taut": 1}),
    ("pass_through",
     """module pass_through(input a, b, c, output z, output w, output n, output x);
  assign z = a;
  assign w = b;
  assign n = ~c;
  assign x = b & c;
endmodule
""",
     [("a", 1), ("b", 1), ("c", 1)], [("z", 1), ("w", 1), ("n", 1), ("x", 1)],
     lambda v: {"z": v["a"], "w": v["b"], "n": 1 - v["c"], "x": v["b"] * v["c"]}),
    ("wires_only",
     """module wires_only(input a, b, output z, output z2, output w);
  assign z = a;
  assign z2 = a;
  assign w = b;
endmodule
""",
     [("a", 1), ("b", 1)], [("z", 1), ("z2", 1), ("w", 1)],
     lambda v: {"z": v["a"], "z2": v["a"], "w": v["b"]}),
]


def random_cases(seed: int = SEED, n: int = N_RANDOM) -> list:
    rng = random.Random(seed)
    out = []
    for k in range(n):
        ins = [chr(ord("a") + i) for i in range(rng.randint(4, 6))]
        outs = [f"y{j}" for j in range(rng.randint(2, 3))]
        terms = {}
        for o in outs:
            terms[o] = []
            for _ in range(rng.randint(2, 5)):
                lits = rng.sample(ins, rng.randint(2, 4))
                terms[o].append([(x, rng.random() < 0.5) for x in lits])     # (input, negated)

        def expr(ts):
            return " | ".join("(" + " & ".join(("~" if neg else "") + x for x, neg in t) + ")" for t in ts)

        text = (f"module rand_sop_{k}(input {', '.join(ins)}, {', '.join('output ' + o for o in outs)});\n"
                + "".join(f"  assign {o} = {expr(terms[o])};\n" for o in outs) + "endmodule\n")

        def fn(v, terms=terms):
            return {o: int(any(all(v[x] != neg for x, neg in t) for t in ts)) for o, ts in terms.items()}

        out.append((f"rand_sop_{k}", text, [(x, 1) for x in ins], [(o, 1) for o in outs], fn))
    return out


def truth_text(name: str, inputs: list, outputs: list, fn, note: str) -> str:
    in_names = [b for p, w in inputs for b in bits(p, w)]
    out_names = [b for p, w in outputs for b in bits(p, w)]
    n = len(in_names)
    lines = [f"# {name}.v: {note}", " ".join(in_names) + "  " + " ".join(out_names)]
    for vec in range(2 ** n):
        vals = [(vec >> (n - 1 - i)) & 1 for i in range(n)]
        # port values from the bits (most significant first)
        v, pos = {}, 0
        for p, w in inputs:
            v[p] = int("".join(map(str, vals[pos:pos + w])), 2)
            pos += w
        res = fn(v)
        ov = []
        for p, w in outputs:
            x = res[p]
            if not 0 <= x < 2 ** w:
                raise ValueError(f"{name}: output {p} = {x} does not fit {w} bits")
            ov += [(x >> (w - 1 - i)) & 1 for i in range(w)]
        lines.append(" ".join(map(str, vals)) + "  " + " ".join(map(str, ov)))
    return "\n".join(lines) + "\n"


def files() -> dict:
    """{file name: text} of every case."""
    out = {}
    note_hand = ("every input vector and the outputs its RTL defines, computed by make_cases.py from a Python "
                 "function written apart from the RTL")
    note_rand = (f"random sum of products (make_cases.py, seed {SEED}); outputs computed by make_cases.py from the "
                 "drawn terms")
    for cases, note in ((HAND, note_hand), (random_cases(), note_rand)):
        for name, text, ins, outs, fn in cases:
            out[f"{name}.v"] = text
            out[f"{name}.truth"] = truth_text(name, ins, outs, fn, note)
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="write the Yosys mapping cases")
    ap.add_argument("--out", default=str(HERE))
    a = ap.parse_args(argv)
    d = Path(a.out)
    d.mkdir(parents=True, exist_ok=True)
    for name, text in files().items():
        (d / name).write_text(text)
    print(f"wrote {len(files())} files into {d}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
