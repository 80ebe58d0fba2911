"""The reference's own reading of a Liberty `function` (translated to a Python
expression, not wacor.char's parser) and the side-input states that sensitise a
timing group.

A timing group (related_pin, timing_sense, when) is sensitised by every assignment of
the cell's OTHER inputs under which the related pin toggles the function in the
group's sense (positive_unate: the output follows it; negative_unate: the output
inverts it; non_unate: either) and under which `when`, if any, holds at both levels
of the related pin (`sensitising_states`). Assignments are listed in pin order, 0
before 1 (the first pin the slowest-changing). A group no state shows is a RefError,
named by its cause: a `when` that holds in no state of the other inputs, a `when`
whose states all block the related pin, or (no `when`) a sense no state shows.
hdll writes one group per state, its `when` naming every other input: the group's
one state is then the one its `when` names, derived here from the `when` and the
function, never taken from the characteriser.
"""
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


SENSES = ("positive_unate", "negative_unate", "non_unate")


def _check_pins(function: str, inputs: list[str], when: str) -> None:
    """Every pin the function (and `when`) names is an input; both parse."""
    try:
        named = function_pins(function) + (function_pins(when) if when else [])
    except ValueError as exc:
        raise RefError(str(exc)) from None
    unknown = sorted({p for p in named if p not in inputs})
    if unknown:
        raise RefError(f"function {function!r} / when {when!r} names {unknown}, "
                       f"not among the inputs {inputs}")


def state_sense(function: str, related_pin: str, state: dict[str, int]) -> str:
    """How `related_pin` moves the output with the other inputs at `state`:
    positive_unate, negative_unate, or "" (the output does not toggle)."""
    low, high = (eval_function(function, {**state, related_pin: x}) for x in (0, 1))
    if low == high:
        return ""
    return "positive_unate" if high else "negative_unate"


def sensitising_states(function: str, related_pin: str, inputs: list[str], sense: str,
                       when: str = "") -> list[dict[str, int]]:
    """Every state of the other inputs under which `related_pin` toggles the output
    in `sense` and `when` holds at both levels of the related pin (module doc).
    RefError: an unknown pin or sense, a function that does not parse, no state."""
    if sense not in SENSES:
        raise RefError(f"timing_sense {sense!r} is none of {SENSES}")
    _check_pins(function, inputs, when)
    if related_pin not in inputs:
        raise RefError(f"{related_pin} is not among the inputs {inputs}")
    others = [p for p in inputs if p != related_pin]
    states, held = [], []
    for levels in itertools.product((0, 1), repeat=len(others)):
        state = dict(zip(others, levels))
        if when and not all(eval_function(when, {**state, related_pin: x}) for x in (0, 1)):
            continue
        held.append(state)
        shown = state_sense(function, related_pin, state)
        if not shown or (sense != "non_unate" and shown != sense):
            continue
        states.append(state)
    if not states:
        msg = f"no state of {others} lets {related_pin} toggle {function!r} {sense}"
        if when and not held:
            msg += (f" when {when!r}: the `when` holds in no state of {others} (at both "
                    f"levels of {related_pin})")
        elif when:
            msg += (f" when {when!r}: the `when` holds only in {held}, none of which "
                    f"lets {related_pin} through {sense}")
        raise RefError(msg)
    return states


def state_tag(state: dict[str, int]) -> str:
    """A state as a short name (folder names): pins in sorted order, e.g. A10B11."""
    return "".join(f"{k}{v}" for k, v in sorted(state.items())) or "none"


def side_inputs(function: str, related_pin: str, inputs: list[str], when: str = "",
                sense: str = "non_unate") -> dict[str, int]:
    """ONE state of `sensitising_states` (for single-state callers and tests): the
    one with the most other inputs at their non-controlling values (the level under
    which the related pin gets through for more states; a tie has none), then the
    first in pin order, 0 before 1. The reference's checks use every state."""
    states = sensitising_states(function, related_pin, inputs, sense, when)
    others = [p for p in inputs if p != related_pin]
    nonctrl: dict[str, int] = {}
    for p in others:
        n1 = sum(s[p] for s in states)
        if 2 * n1 != len(states):
            nonctrl[p] = 1 if 2 * n1 > len(states) else 0
    return max(states, key=lambda s: sum(nonctrl.get(p) == v for p, v in s.items()))
