"""A small, strict Liberty reader of the independent bench.

Reads the Liberty syntax (groups `name (args) { ... }`, simple attributes `name : value ;`, complex
attributes `name (args) ;`, comments, backslash line continuations) into a tree of Group objects.
Anything it cannot read (unbalanced braces, a truncated file, a stray token) raises LibertyError; nothing
is skipped.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path


class LibertyError(RuntimeError):
    pass


@dataclass
class Attr:
    name: str
    value: object            # str for simple attributes, list[str] for complex ones
    complex: bool
    line: int


@dataclass
class Group:
    name: str
    args: list[str]
    line: int
    attrs: list[Attr] = field(default_factory=list)
    groups: list["Group"] = field(default_factory=list)

    def attr(self, name: str, default=None):
        hits = [a for a in self.attrs if a.name == name]
        if not hits:
            return default
        if len(hits) > 1:
            raise LibertyError(f"line {hits[1].line}: attribute {name} given twice in {self.name}")
        return hits[0].value

    def sub(self, name: str) -> list["Group"]:
        return [g for g in self.groups if g.name == name]

    @property
    def arg(self) -> str:
        return self.args[0] if self.args else ""


_TOKEN = re.compile(r"""
    (?P<ws>[ \t\r\f]+|\\\n|\n)
  | (?P<comment>/\*.*?\*/|//[^\n]*)
  | (?P<str>"(?:[^"\\]|\\.|\\\n)*")
  | (?P<punct>[{}();:,])
  | (?P<word>[^\s{}();:,"]+)
""", re.S | re.X)


def _tokens(text: str):
    pos, line = 0, 1
    n = len(text)
    while pos < n:
        m = _TOKEN.match(text, pos)
        if not m:
            if text[pos] == '"':
                raise LibertyError(f"line {line}: string not closed (truncated?)")
            raise LibertyError(f"line {line}: cannot read {text[pos:pos + 20]!r}")
        kind = m.lastgroup
        s = m.group()
        if kind == "str":
            yield ("str", s[1:-1].replace("\\\n", ""), line)
        elif kind == "punct":
            yield (s, s, line)
        elif kind == "word":
            yield ("word", s, line)
        line += s.count("\n")
        pos = m.end()


def parse_text(text: str) -> Group:
    toks = list(_tokens(text))
    i = 0

    def expect(kind):
        nonlocal i
        if i >= len(toks):
            raise LibertyError(f"file ends where {kind!r} was expected (truncated?)")
        t = toks[i]
        if t[0] != kind:
            raise LibertyError(f"line {t[2]}: expected {kind!r}, found {t[1]!r}")
        i += 1
        return t

    def value_tokens(stop):
        """Tokens up to (not including) one of stop, joined per comma-separated item."""
        nonlocal i
        items, cur = [], []
        while True:
            if i >= len(toks):
                raise LibertyError("file ends inside an attribute (truncated?)")
            t = toks[i]
            if t[0] in stop:
                if cur:
                    items.append(" ".join(cur))
                return items
            if t[0] == ",":
                items.append(" ".join(cur))
                cur = []
            elif t[0] in ("str", "word"):
                cur.append(t[1])
            else:
                raise LibertyError(f"line {t[2]}: unexpected {t[1]!r}")
            i += 1

    def body(group: Group):
        nonlocal i
        while True:
            if i >= len(toks):
                raise LibertyError(f"file ends inside group {group.name} ({group.arg}) of line {group.line} "
                                   f"(truncated?)")
            t = toks[i]
            if t[0] == "}":
                i += 1
                return
            if t[0] != "word":
                raise LibertyError(f"line {t[2]}: unexpected {t[1]!r} in group {group.name}")
            name, line = t[1], t[2]
            i += 1
            if i >= len(toks):
                raise LibertyError(f"file ends after {name!r} (truncated?)")
            nxt = toks[i]
            if nxt[0] == ":":
                i += 1
                if i >= len(toks):
                    raise LibertyError(f"file ends after attribute {name} of line {line} (truncated?)")
                if toks[i][0] not in ("str", "word"):
                    raise LibertyError(f"line {line}: attribute {name} has no value")
                val = toks[i][1]
                i += 1
                if i >= len(toks):
                    raise LibertyError(f"file ends after attribute {name} (truncated?)")
                if toks[i][0] == ";":
                    i += 1
                elif toks[i][2] == line:
                    raise LibertyError(f"line {line}: attribute {name}: {toks[i][1]!r} after its value")
                group.attrs.append(Attr(name, val, False, line))
            elif nxt[0] == "(":
                i += 1
                args = value_tokens({")"})
                expect(")")
                if i < len(toks) and toks[i][0] == "{":
                    i += 1
                    g = Group(name, args, line)
                    body(g)
                    group.groups.append(g)
                else:
                    if i < len(toks) and toks[i][0] == ";":
                        i += 1
                    group.attrs.append(Attr(name, args, True, line))
            else:
                raise LibertyError(f"line {line}: {name!r} followed by {nxt[1]!r}")

    t = expect("word")
    if t[1] != "library":
        raise LibertyError(f"line {t[2]}: file does not start with a library group")
    expect("(")
    args = value_tokens({")"})
    expect(")")
    expect("{")
    lib = Group("library", args, t[2])
    body(lib)
    if i != len(toks):
        raise LibertyError(f"line {toks[i][2]}: text after the library group")
    return lib


def parse(path: Path) -> Group:
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"Liberty file missing: {path}")
    return parse_text(path.read_text(errors="replace"))


def numbers(s: str) -> list[float]:
    """The numbers of a Liberty values/index string "0.1, 0.2" (one row)."""
    out = []
    for tok in re.split(r"[,\s]+", s.strip()):
        if tok:
            try:
                out.append(float(tok))
            except ValueError:
                raise LibertyError(f"not a number: {tok!r}")
    return out


def table(group: Group) -> tuple[list[float], list[float], list[list[float]]]:
    """(index_1, index_2, rows) of a table group; a scalar table gives ([], [], [[v]])."""
    idx1 = group.attr("index_1")
    idx2 = group.attr("index_2")
    vals = group.attr("values")
    if vals is None:
        raise LibertyError(f"line {group.line}: table {group.name} has no values")
    rows = [numbers(v) for v in vals]
    i1 = numbers(idx1[0]) if idx1 else []
    i2 = numbers(idx2[0]) if idx2 else []
    return i1, i2, rows
