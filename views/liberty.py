"""A small Liberty reader and writer of the project's own.

parse(text) / read(path) return a tree of Group and Attr nodes:
- Group: `type (args) { items }`, e.g. `cell ("llsc__dlxz_1") { ... }`.
- Attr, simple:  `name : value ;`            (Attr.complex is False, one value).
- Attr, complex: `name (value, value ...) ;` (Attr.complex is True), e.g. `index_1 ("0.05, 0.2")`.
Each value keeps its text exactly as written (Value.text) and whether it was quoted (Value.quoted), so
numbers are never rounded by a read and write.

The reader is strict: a character it cannot tokenise, a missing ';', an unbalanced brace, a stray token,
a truncated file, a newline inside a quoted string or anything after the library group raises LibertyError
with the line number. Nothing is skipped. Comments (/* ... */) and backslash line continuations are the only
text that is dropped.

dumps(group) writes a tree back in a fixed layout (4-space indent, `values` rows one per line).
read_table(group) checks a table group (index_1/2/3 against values) and returns its numbers.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path


class LibertyError(Exception):
    """Text that is not Liberty as this reader accepts it, or a table that does not fit its indices."""


@dataclass(frozen=True)
class Value:
    text: str
    quoted: bool = False

    def __str__(self):
        return f'"{self.text}"' if self.quoted else self.text


@dataclass
class Attr:
    name: str
    values: list
    complex: bool = False
    line: int = field(default=0, compare=False)

    @property
    def value(self) -> Value:
        if len(self.values) != 1:
            raise LibertyError(f"line {self.line}: attribute {self.name} has {len(self.values)} values, not 1")
        return self.values[0]


@dataclass
class Group:
    type: str
    args: list
    items: list = field(default_factory=list)
    line: int = field(default=0, compare=False)

    @property
    def name(self) -> str:
        return self.args[0].text if self.args else ""

    def groups(self, type_: str | None = None, name: str | None = None) -> list:
        return [g for g in self.items if isinstance(g, Group)
                and (type_ is None or g.type == type_) and (name is None or g.name == name)]

    def group(self, type_: str, name: str | None = None) -> "Group":
        """The one child group of this type (and name); LibertyError if none or several."""
        gs = self.groups(type_, name)
        if len(gs) != 1:
            raise LibertyError(f"line {self.line}: {self.type} {self.name!r} has {len(gs)} "
                               f"{type_} groups{'' if name is None else ' named ' + repr(name)}, expected 1")
        return gs[0]

    def attrs(self, name: str | None = None) -> list:
        return [a for a in self.items if isinstance(a, Attr) and (name is None or a.name == name)]

    def attr(self, name: str) -> Attr | None:
        """The one attribute of this name, None if absent; LibertyError if it appears more than once."""
        a = self.attrs(name)
        if len(a) > 1:
            raise LibertyError(f"line {self.line}: {self.type} {self.name!r} has {len(a)} {name} attributes")
        return a[0] if a else None

    def get(self, name: str, default=None):
        """Text of a one-value attribute, or default when absent."""
        a = self.attr(name)
        return default if a is None else a.value.text


# ---------------------------------------------------------------------------------------------- reading
_TOKEN = re.compile(r"""
  (?P<skip>(?:[ \t\r\f\v\n]+|\\[ \t\r]*\n|/\*.*?\*/)+)
| (?P<string>"[^"\\\n]*(?:\\(?:.|\n)[^"\\\n]*)*")
| (?P<punct>[(){}:;,])
| (?P<word>[^\s(){}:;,"\\/]+(?:/(?!\*)[^\s(){}:;,"\\/]*)*|/(?!\*)[^\s(){}:;,"\\/]*(?:/(?!\*)[^\s(){}:;,"\\/]*)*)
""", re.S | re.X)


def _tokens(text: str) -> list:
    """List of (kind, text, line); kind is 'string', 'word', 'eof' or the punctuation character itself.
    Raises on anything the token pattern does not match."""
    out = []
    append = out.append
    pos, line, n = 0, 1, len(text)
    match = _TOKEN.match
    while pos < n:
        m = match(text, pos)
        if m is None:
            snippet = text[pos:pos + 30].split("\n")[0]
            what = "unterminated comment" if text.startswith("/*", pos) else \
                   "unterminated or multi-line string" if text[pos] == '"' else "unreadable text"
            raise LibertyError(f"line {line}: {what}: {snippet!r}")
        kind = m.lastgroup
        tok = m.group()
        if kind == "skip":
            line += tok.count("\n")
        elif kind == "string":
            append(("string", tok[1:-1].replace("\\\n", ""), line))
            line += tok.count("\n")
        elif kind == "word":
            append(("word", tok, line))
        else:
            append((tok, tok, line))
        pos = m.end()
    append(("eof", "", line))
    return out


class _Parser:
    def __init__(self, text: str):
        self.toks = _tokens(text)
        self.i = 0

    def peek(self):
        return self.toks[self.i]

    def take(self):
        t = self.toks[self.i]
        if t[0] != "eof":
            self.i += 1
        return t

    def expect(self, kind: str, what: str):
        t = self.take()
        if t[0] != kind:
            got = "end of file" if t[0] == "eof" else repr(t[1])
            raise LibertyError(f"line {t[2]}: expected {what}, found {got}")
        return t

    def value(self, what: str) -> Value:
        t = self.take()
        if t[0] == "string":
            return Value(t[1], True)
        if t[0] == "word":
            return Value(t[1], False)
        got = "end of file" if t[0] == "eof" else repr(t[1])
        raise LibertyError(f"line {t[2]}: expected {what}, found {got}")

    def statement(self):
        kind, name, line = self.expect("word", "an attribute or group name")
        t = self.take()
        if t[0] == ":":
            v = self.value(f"a value for {name}")
            self.expect(";", f"';' after the value of {name}")
            return Attr(name, [v], False, line)
        if t[0] == "(":
            args = []
            if self.peek()[0] != ")":
                while True:
                    args.append(self.value(f"an argument of {name}"))
                    nxt = self.take()
                    if nxt[0] == ")":
                        break
                    if nxt[0] != ",":
                        got = "end of file" if nxt[0] == "eof" else repr(nxt[1])
                        raise LibertyError(f"line {nxt[2]}: expected ',' or ')' in {name}(...), found {got}")
            else:
                self.take()
            t2 = self.take()
            if t2[0] == ";":
                return Attr(name, args, True, line)
            if t2[0] == "{":
                g = Group(name, args, [], line)
                while self.peek()[0] != "}":
                    if self.peek()[0] == "eof":
                        raise LibertyError(f"line {self.peek()[2]}: end of file inside {name} "
                                           f"({', '.join(map(str, args))}) opened on line {line}")
                    g.items.append(self.statement())
                self.take()
                return g
            got = "end of file" if t2[0] == "eof" else repr(t2[1])
            raise LibertyError(f"line {t2[2]}: expected ';' or '{{' after {name}(...), found {got}")
        got = "end of file" if t[0] == "eof" else repr(t[1])
        raise LibertyError(f"line {t[2]}: expected ':' or '(' after {name!r}, found {got}")

    def library(self) -> Group:
        top = self.statement()
        if not isinstance(top, Group) or top.type != "library":
            raise LibertyError(f"line {top.line}: the file must hold one library group, found {top.name!r}")
        t = self.peek()
        if t[0] != "eof":
            raise LibertyError(f"line {t[2]}: text after the end of the library group: {t[1]!r}")
        return top


def parse(text: str) -> Group:
    """Parse Liberty text into its library Group. Raises LibertyError on anything not understood."""
    if not text.strip():
        raise LibertyError("line 1: empty Liberty text")
    return _Parser(text).library()


def read(path) -> Group:
    p = Path(path)
    if not p.is_file():
        raise LibertyError(f"Liberty file missing: {p}")
    try:
        text = p.read_text()
    except UnicodeDecodeError as e:
        raise LibertyError(f"{p}: not text: {e}")
    try:
        return parse(text)
    except LibertyError as e:
        raise LibertyError(f"{p}: {e}") from None


# ---------------------------------------------------------------------------------------------- numbers
_NUM = re.compile(r"^[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?$")


def is_number(text: str) -> bool:
    return bool(_NUM.match(text.strip()))


def numbers(value: Value | str) -> list[float]:
    """Comma-separated numbers of one value ("0.05, 0.2, 0.8" or "1.5"); LibertyError if any is not one."""
    text = value.text if isinstance(value, Value) else value
    parts = [p.strip() for p in text.split(",")]
    if not parts or any(not _NUM.match(p) for p in parts):
        raise LibertyError(f"not a list of numbers: {text!r}")
    return [float(p) for p in parts]


TABLE_INDEX = ("index_1", "index_2", "index_3")


def read_table(g: Group, templates: dict | None = None) -> dict:
    """Numbers of a table group: {'index_1': [...], ..., 'values': nested lists, 'shape': tuple}.
    Indices come from the group or, when absent there, from its template (templates: name -> Group).
    The number of rows and columns of values must match the indices."""
    idx = {}
    tmpl = None
    if templates is not None and g.args and g.name in templates:
        tmpl = templates[g.name]
    for k in TABLE_INDEX:
        a = g.attr(k)
        if a is None and tmpl is not None:
            a = tmpl.attr(k)
        if a is not None:
            idx[k] = numbers(a.value)
    va = g.attr("values")
    if va is None:
        raise LibertyError(f"line {g.line}: table {g.type} has no values")
    rows = [numbers(v) for v in va.values]
    n = len([k for k in TABLE_INDEX if k in idx])
    if n == 0:
        if len(rows) != 1 or len(rows[0]) != 1:
            raise LibertyError(f"line {g.line}: table {g.type} without indices must hold one number")
        shape = ()
    elif n == 1:
        if len(rows) != 1 or len(rows[0]) != len(idx["index_1"]):
            raise LibertyError(f"line {g.line}: table {g.type}: values do not match index_1 "
                               f"({len(idx['index_1'])} points)")
        shape = (len(idx["index_1"]),)
    elif n == 2:
        if "index_2" not in idx or len(rows) != len(idx["index_1"]) or \
                any(len(r) != len(idx["index_2"]) for r in rows):
            raise LibertyError(f"line {g.line}: table {g.type}: values are not "
                               f"{len(idx.get('index_1', []))} rows of {len(idx.get('index_2', []))}")
        shape = (len(idx["index_1"]), len(idx["index_2"]))
    else:
        raise LibertyError(f"line {g.line}: table {g.type}: three-index tables are not read here")
    out = dict(idx)
    out["values"] = rows
    out["shape"] = shape
    return out


def templates(lib: Group) -> dict:
    """Table templates of a library by name (lu_table_template, power_lut_template, ...)."""
    return {g.name: g for g in lib.items if isinstance(g, Group) and g.type.endswith("_template")}


# ---------------------------------------------------------------------------------------------- writing
def _fmt_values(vals) -> str:
    return ", ".join(str(v) for v in vals)


def dumps(node, indent: int = 0) -> str:
    """Liberty text of a Group (or Attr) in a fixed layout."""
    out: list[str] = []
    _dump(node, indent, out)
    return "".join(out)


def _dump(node, indent, out):
    pad = "    " * indent
    if isinstance(node, Attr):
        if not node.complex:
            out.append(f"{pad}{node.name} : {node.value} ;\n")
        elif node.name == "values" and len(node.values) > 1:
            sep = ", \\\n" + pad + " " * (len(node.name) + 2)
            out.append(f"{pad}{node.name} ({sep.join(str(v) for v in node.values)}) ;\n")
        else:
            out.append(f"{pad}{node.name} ({_fmt_values(node.values)}) ;\n")
        return
    out.append(f"{pad}{node.type} ({_fmt_values(node.args)}) {{\n")
    for it in node.items:
        _dump(it, indent + 1, out)
    out.append(f"{pad}}}\n")


def write(path, lib: Group):
    p = Path(path)
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(dumps(lib))


def main(argv=None) -> int:
    """`python -m views.liberty FILE...`: parse each file; print a summary line or the first error."""
    import sys
    args = sys.argv[1:] if argv is None else argv
    if not args:
        print("FAIL liberty-read: no file given")
        return 2
    rc = 0
    for a in args:
        try:
            lib = read(a)
        except LibertyError as e:
            print(f"FAIL liberty-read {a}: {e}")
            rc = 1
            continue
        print(f"PASS liberty-read {a}: library {lib.name!r}, {len(lib.groups('cell'))} cells")
    return rc


if __name__ == "__main__":
    raise SystemExit(main())
