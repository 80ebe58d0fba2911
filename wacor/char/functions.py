"""Liberty `function` strings: a small parser and evaluator (!, ', &, *, adjacency, ^,
|, +, parentheses, constants), used to plan arcs and sensitise side inputs."""
from __future__ import annotations

import re

_FTOK = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_\[\]]*)|([01])|(.))")


def _tokens(text: str) -> list[tuple[str, object]]:
    toks: list[tuple[str, object]] = []
    for m in _FTOK.finditer(text):
        if m.group(1):
            toks.append(("id", m.group(1)))
        elif m.group(2):
            toks.append(("const", int(m.group(2))))
        elif m.group(3):
            toks.append(("op", m.group(3)))
    return toks


class _Parser:
    """Recursive descent; precedence not > and > xor > or. Nodes are tuples:
    ("pin", name), ("const", 0|1), ("not", a), ("and"|"xor"|"or", a, b)."""

    def __init__(self, text: str):
        self.text, self.toks, self.pos = text, _tokens(text), 0

    def peek(self):
        return self.toks[self.pos] if self.pos < len(self.toks) else (None, None)

    def take(self):
        if self.pos >= len(self.toks):
            raise ValueError(f"function {self.text!r}: ends too early")
        self.pos += 1
        return self.toks[self.pos - 1]

    def p_or(self):
        node = self.p_xor()
        while self.peek()[1] in ("|", "+"):
            self.take()
            node = ("or", node, self.p_xor())
        return node

    def p_xor(self):
        node = self.p_and()
        while self.peek()[1] == "^":
            self.take()
            node = ("xor", node, self.p_and())
        return node

    def p_and(self):
        node = self.p_not()
        while True:
            k, v = self.peek()
            if v in ("&", "*"):
                self.take()
                node = ("and", node, self.p_not())
            elif k in ("id", "const") or v in ("(", "!"):     # adjacency
                node = ("and", node, self.p_not())
            else:
                return node

    def p_not(self):
        if self.peek()[1] == "!":
            self.take()
            node = ("not", self.p_not())
        else:
            node = self.p_atom()
        while self.peek()[1] == "'":
            self.take()
            node = ("not", node)
        return node

    def p_atom(self):
        k, v = self.take()
        if k == "id":
            return ("pin", v)
        if k == "const":
            return ("const", v)
        if v == "(":
            node = self.p_or()
            if self.take()[1] != ")":
                raise ValueError(f"function {self.text!r}: missing ')'")
            return node
        raise ValueError(f"function {self.text!r}: unexpected {v!r}")

    def parse(self):
        if not self.toks:
            raise ValueError("empty function")
        tree = self.p_or()
        if self.pos != len(self.toks):
            raise ValueError(f"function {self.text!r}: trailing {self.toks[self.pos:]}")
        return tree


def _evaluate(node, env) -> int:
    op = node[0]
    if op == "pin":
        return int(env[node[1]])
    if op == "const":
        return node[1]
    if op == "not":
        return 1 - _evaluate(node[1], env)
    a, b = _evaluate(node[1], env), _evaluate(node[2], env)
    return {"and": a & b, "or": a | b, "xor": a ^ b}[op]


def _pins(node) -> set[str]:
    if node[0] == "pin":
        return {node[1]}
    return set().union(*[_pins(n) for n in node[1:] if isinstance(n, tuple)])


def parse_function(text: str):
    """A Liberty boolean function as a callable(dict pin->0/1) -> 0/1, with `.pins`.

    Operators: ! and postfix ' (not), & * and adjacency (and), ^ (xor), | + (or);
    precedence not > and > xor > or; parentheses; constants 0 and 1.
    """
    tree = _Parser(text).parse()
    f = lambda env: _evaluate(tree, env)  # noqa: E731
    f.pins = _pins(tree)
    return f
