"""Liberty text into a plain tree, through the field's reader: liberty-parser (PyPI
`liberty-parser`, imported as `liberty`; GPL-3.0-or-later).

`parse_liberty(text)` returns Wacor's own `Group` tree (kind, args, attrs, complex,
groups; every value as text), so the kit reader (kitlib), the read-back of our own
libraries and the Yosys runner stay independent of the parser's types. liberty-parser
gives typed values (quoted strings, numbers, `1ns` with a unit, `A[3]`, arithmetic);
`_text` turns each back into text (numbers as Python writes the float: `1.5`, not
`1.5000000000`; every user converts them with float()).

Measured (one core, issue #6): the kit's 13 MB hd tt file whole takes 4.6-16 s with
liberty-parser against 1.0-2.7 s with the tokenizer it replaced, so the kit reader
parses only the header and each cell it needs, sliced out of the text (7 cells:
0.2-0.3 s, one cell 0.05 s). hdll's tt file (issue #10: 3 MB gzipped, 17 MB of text,
decompressed in memory in 0.1-0.2 s) the same way: its seven cells, with up to 12 `when`
groups each, 0.45-0.65 s with the gunzip (o22ai_1, 99 kB, the largest: 0.05 s sliced,
0.06-0.08 s parsed); its 324 cell names 0.2 s. liberty-parser is stricter than that
tokenizer: trailing text, a stray `}` or a missing `;` are errors (the tokenizer
swallowed text after a missing `;`, a whole cell in one test). Its import pulls sympy
and lark (0.6 s), so it is imported on first use only.
"""
from __future__ import annotations

from dataclasses import dataclass, field

from wacor.core.errors import BadInput


class LibertyParseError(BadInput, ValueError):
    """A Liberty file (the kit's or one we wrote) that cannot be read (exit 2)."""


@dataclass
class Group:
    kind: str                         # cell, pin, timing, library ...
    args: list[str]                   # cell ("name") -> ["name"]
    attrs: dict[str, str] = field(default_factory=dict)           # simple attributes
    complex: dict[str, list[list[str]]] = field(default_factory=dict)  # index_1("...") ...
    groups: list["Group"] = field(default_factory=list)

    def sub(self, kind: str) -> list["Group"]:
        return [g for g in self.groups if g.kind == kind]

    @property
    def name(self) -> str:
        return self.args[0] if self.args else ""


_LP = None


def _lp():
    """liberty-parser, imported on first use (see the module doc)."""
    global _LP
    if _LP is None:
        import liberty.parser
        import liberty.types
        _LP = liberty
    return _LP


def _text(v) -> str:
    """A parsed value as plain text (line continuations inside strings dropped)."""
    t = _lp().types
    if isinstance(v, t.EscapedString):
        return v.value.replace("\\\r\n", "").replace("\\\n", "")
    if isinstance(v, t.ArithExpression):    # `vih : 0.7 * VDD;` (str() would add quotes)
        return v.value
    return str(v)


def _convert(g) -> Group:
    out = Group(kind=g.group_name, args=[_text(a) for a in g.args])
    for a in g.attributes:
        if isinstance(a.value, list):
            out.complex.setdefault(a.name, []).append([_text(x) for x in a.value])
        else:
            out.attrs[a.name] = _text(a.value)     # a repeated one: the last, as before
    out.groups = [_convert(c) for c in g.groups]
    return out


def parse_liberty(text: str) -> Group:
    """Parse Liberty text (one `library` group) into a tree of Groups."""
    try:
        top = _lp().parser.LibertyParser().parse_liberty(text)
    except Exception as exc:   # its ExceptionWithLineNum and its builder's asserts
        raise LibertyParseError(f"liberty-parser: {str(exc).strip() or type(exc).__name__}"
                                ) from None
    if top.group_name != "library":
        raise LibertyParseError(f"not a Liberty library (top group {top.group_name!r})")
    return _convert(top)


def floats(s: str) -> list[float]:
    return [float(x) for x in s.replace("\\", " ").replace(",", " ").split()]
