"""The reference's own reading of a Liberty `function` (translated to a Python
expression, not wacor.char's parser) and the side-input levels that sensitise an arc."""
from __future__ import annotations

import itertools
import re
from wacor.core.errors import BadInput


class RefError(BadInput, RuntimeError):
    """The reference cannot be set up for an arc (function, pins, edges)."""


# ====================================================================== functions
_FTOK = re.compile(r"\s*(?:(?P<id>[A-Za-z_][A-Za-z0-9_]*(?:\[\d+\])?)|(?P<const>[01])"
                   r"|(?P<op>[!&|^*+()'])|(?P<bad>\S))")


_CACHE: dict[str, tuple] = {}


def _translate(text: str) -> tuple[str, list[str]]:
    """A Liberty boolean function as a Python expression over v0, v1, ... (0/1 ints)."""
    out: list[str] = []
    names: list[str] = []
    prev_operand = False          # the previous token ends an operand
    for m in _FTOK.finditer(text):
        if m.group("bad"):
            raise ValueError(f"function {text!r}: unexpected {m.group('bad')!r}")
        if m.group("id") or m.group("const"):
            if prev_operand:
                out.append("&")                       # adjacency is AND
            if m.group("id"):
                name = m.group("id")
                if name not in names:
                    names.append(name)
                out.append(f"v{names.index(name)}")
            else:
                out.append(m.group("const"))
            prev_operand = True
            continue
        op = m.group("op")
        if op in "!(" and prev_operand:
            out.append("&")
        if op == "!":
            out.append("~")
            prev_operand = False
        elif op == "(":
            out.append("(")
            prev_operand = False
        elif op == ")":
            out.append(")")
            prev_operand = True
        elif op == "'":                               # postfix NOT of the last operand
            if not prev_operand or not out:
                raise ValueError(f"function {text!r}: ' follows no operand")
            k = len(out) - 1
            if out[k] == ")":
                depth = 0
                for k in range(len(out) - 1, -1, -1):
                    depth += {")": 1, "(": -1}.get(out[k], 0)
                    if depth == 0:
                        break
            while k > 0 and out[k - 1] == "~":        # a prefix NOT belongs to the operand
                k -= 1
            out[k:] = ["(~"] + out[k:] + [")"]
        else:                                         # binary operators
            out.append({"&": "&", "*": "&", "|": "|", "+": "|", "^": "^"}[op])
            prev_operand = False
    if not out:
        raise ValueError("empty function")
    return " ".join(out), names


def _compiled(text: str):
    if text not in _CACHE:
        expr, names = _translate(text)
        try:
            code = compile(f"({expr}) & 1", f"<liberty function {text!r}>", "eval")
        except SyntaxError as exc:
            raise ValueError(f"function {text!r}: not a boolean expression ({exc.msg})") \
                from None
        _CACHE[text] = (code, names)
    return _CACHE[text]


def function_pins(function: str) -> list[str]:
    """The pin names a Liberty function uses, in order of appearance."""
    return list(_compiled(function)[1])


def eval_function(function: str, levels: dict[str, int]) -> int:
    """The Liberty function's value (0/1) for pin levels (0/1)."""
    code, names = _compiled(function)
    missing = [n for n in names if n not in levels]
    if missing:
        raise ValueError(f"function {function!r}: no level for {missing}")
    env = {f"v{k}": int(levels[n]) & 1 for k, n in enumerate(names)}
    return int(eval(code, {"__builtins__": {}}, env))  # noqa: S307 (our own translation)


def side_inputs(function: str, related_pin: str, inputs: list[str],
                when: str = "") -> dict[str, int]:
    """Levels of the other inputs under which `related_pin` toggles the output.

    See the module doc for the rule (non-controlling values first, then pin order with
    0 before 1). Raises RefError when no assignment lets the related pin through.
    """
    unknown = [p for p in function_pins(function) if p not in inputs]
    if when:
        unknown += [p for p in function_pins(when) if p not in inputs]
    if unknown:
        raise RefError(f"function {function!r} / when {when!r} names {sorted(set(unknown))}, "
                       f"not among the inputs {inputs}")
    if related_pin not in inputs:
        raise RefError(f"{related_pin} is not among the inputs {inputs}")
    others = [p for p in inputs if p != related_pin]
    cands: list[tuple[int, ...]] = []
    for levels in itertools.product((0, 1), repeat=len(others)):
        env = dict(zip(others, levels))
        out = [eval_function(function, {**env, related_pin: x}) for x in (0, 1)]
        if out[0] == out[1]:
            continue
        if when and not all(eval_function(when, {**env, related_pin: x}) for x in (0, 1)):
            continue
        cands.append(levels)
    if not cands:
        raise RefError(f"no levels of {others} let {related_pin} toggle {function!r}"
                       + (f" when {when!r}" if when else ""))
    nonctrl: list[int | None] = []
    for k in range(len(others)):
        n1 = sum(c[k] for c in cands)
        n0 = len(cands) - n1
        nonctrl.append(1 if n1 > n0 else 0 if n0 > n1 else None)

    def score(c):
        return sum(1 for k, v in enumerate(c) if nonctrl[k] is not None and v == nonctrl[k])
    best = max(score(c) for c in cands)
    chosen = min(c for c in cands if score(c) == best)   # pin order, 0 before 1
    return dict(zip(others, chosen))
