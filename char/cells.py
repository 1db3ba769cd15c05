"""What to characterise for each cell kind, read from spec/library.yaml.

Two kinds are known:
- "latch_tristate": a transparent-high D latch with a 3-state output (spec cells.<cell>.three_state present and
  pins D and GATE): arcs D->Z (transparent), GATE->Z (rising edge), TE->Z (enable, disable), setup/hold of D
  against the falling GATE, pin capacitance, internal power, state-dependent leakage.
- "combinational": every other cell with inputs and outputs and a spec `function` of the form
  "OUT = expression" (one per output, separated by ';' or ','), in Liberty syntax (! & | ^ and parentheses).
- "tie": a cell without inputs whose outputs are constants ("HI = 1, LO = 0"): leakage only.
"""
import itertools
import re

from char.netlist import NetlistError


def profile(sp, cell):
    c = sp["cells"].get(cell)
    if not isinstance(c, dict):
        raise NetlistError(f"cell {cell!r} not in spec cells")
    for k in ("pins", "inputs", "outputs"):
        if k not in c:
            raise NetlistError(f"spec cells.{cell} lacks {k}")
    if "three_state" in c:
        ts = c["three_state"]
        need = {"D", "GATE"}
        if not need <= set(c["inputs"]) or ts["enable"] not in c["inputs"] or ts["pin"] not in c["outputs"]:
            raise NetlistError(f"spec cells.{cell}: a 3-state latch needs inputs D, GATE and {ts['enable']}")
        return dict(kind="latch_tristate", cell=cell, pins=c["pins"], inputs=c["inputs"], outputs=c["outputs"],
                    data="D", enable="GATE", te=ts["enable"], out=ts["pin"])
    if not c["outputs"]:
        raise NetlistError(f"spec cells.{cell} has no outputs to characterise")
    funcs = parse_functions(c.get("function", ""), c["inputs"], c["outputs"])
    if not c["inputs"]:
        if any(f not in ("0", "1") for f in funcs.values()):
            raise NetlistError(f"spec cells.{cell}: a cell without inputs must have constant outputs")
        return dict(kind="tie", cell=cell, pins=c["pins"], inputs=[], outputs=c["outputs"], functions=funcs)
    return dict(kind="combinational", cell=cell, pins=c["pins"], inputs=c["inputs"], outputs=c["outputs"],
                functions=funcs)


def parse_functions(text, inputs, outputs):
    funcs = {}
    for part in re.split(r"[;,]", text):
        if not part.strip():
            continue
        if "=" not in part:
            raise NetlistError(f"function {part!r} is not 'OUT = expression'")
        lhs, rhs = (s.strip() for s in part.split("=", 1))
        if lhs not in outputs:
            raise NetlistError(f"function output {lhs!r} not among {outputs}")
        names = set(re.findall(r"[A-Za-z_][A-Za-z0-9_]*", rhs))
        if not names <= set(inputs):
            raise NetlistError(f"function {rhs!r} names pins not among the inputs {inputs}")
        funcs[lhs] = rhs
    missing = [o for o in outputs if o not in funcs]
    if missing:
        raise NetlistError(f"no function for outputs {missing}")
    return funcs


def evaluate(expr, values):
    """Evaluate a Liberty-syntax boolean expression with values {pin: 0/1}."""
    py = re.sub(r"([A-Za-z_][A-Za-z0-9_]*)'", r"(!\1)", expr)
    py = py.replace("!", " not ").replace("&", " and ").replace("|", " or ").replace("^", " != ")
    py = re.sub(r"[A-Za-z_][A-Za-z0-9_]*", lambda m: m.group(0) if m.group(0) in ("not", "and", "or")
                else f"bool(_v[{m.group(0)!r}])", py)
    return int(bool(eval(py, {"__builtins__": {"bool": bool}}, {"_v": values})))


def sensitise(expr, inputs, pin):
    """First assignment (in binary order) of the other inputs under which pin toggles the output.
    Returns (side_values, positive, sense): positive is True when the output follows pin under that assignment;
    sense is the Liberty timing_sense over all assignments ('non_unate' when they differ)."""
    others = [i for i in inputs if i != pin]
    first, first_pos, senses = None, None, set()
    for bits in itertools.product((0, 1), repeat=len(others)):
        v = dict(zip(others, bits))
        lo = evaluate(expr, {**v, pin: 0})
        hi = evaluate(expr, {**v, pin: 1})
        if lo != hi:
            senses.add("positive_unate" if hi > lo else "negative_unate")
            if first is None:
                first, first_pos = v, hi > lo
    if first is None:
        raise NetlistError(f"output of {expr!r} does not depend on {pin}")
    sense = senses.pop() if len(senses) == 1 else "non_unate"
    return first, first_pos, sense
