"""Arc planning from the kit's Liberty: for each timing group (related_pin -> pin) the
side-input levels that let the related pin switch the output with the kit's
timing_sense (from the output's `function` and its `when`), and the sense that a pair
of measured output edges shows."""
from __future__ import annotations

import hashlib
import itertools
from dataclasses import dataclass
from wacor.liberty.kitlib import KitCell
from wacor.char.common import CharError
from wacor.char.functions import parse_function


# ====================================================================== arcs
@dataclass
class ArcPlan:
    """One arc to simulate: the kit's (related_pin, pin, sense, when) and our side levels."""
    related_pin: str
    pin: str
    kit_sense: str
    when: str
    side_inputs: dict[str, int]
    out_for_in: dict[str, int]    # related pin level 0/1 -> output level (function)

    @property
    def label(self) -> str:
        return f"{self.related_pin}->{self.pin}"

    @property
    def folder(self) -> str:
        w = ("_w" + hashlib.sha1(self.when.encode()).hexdigest()[:6]) if self.when else ""
        return f"{self.related_pin}-{self.pin}_{self.kit_sense}{w}"

    def expected_out_edge(self, in_edge: str) -> str:
        lo, hi = self.out_for_in[0], self.out_for_in[1]
        first, last = (lo, hi) if in_edge == "rise" else (hi, lo)
        return "rise" if last > first else "fall"


def side_inputs_for(kcell: KitCell, related: str, pin: str, sense: str,
                    when: str = "") -> tuple[dict[str, int], dict[int, int]]:
    """Levels of the other inputs that make `related` switch `pin` with `sense`.

    The first assignment (other inputs in the kit's pin order, 0 before 1) for which the
    output depends on `related` in the wanted direction and `when` holds.
    """
    func_text = kcell.pins[pin].function
    if not func_text:
        raise CharError(f"{kcell.name}: output {pin} has no function")
    f = parse_function(func_text)
    cond = parse_function(when) if when else None
    inputs = kcell.inputs()
    unknown = f.pins - set(inputs)
    if unknown:
        raise CharError(f"{kcell.name}: function of {pin} names {sorted(unknown)}, not inputs")
    others = [p for p in inputs if p != related]
    for levels in itertools.product((0, 1), repeat=len(others)):
        env = dict(zip(others, levels))
        out = {x: f({**env, related: x}) for x in (0, 1)}
        if out[0] == out[1]:
            continue
        s = "positive_unate" if out[1] > out[0] else "negative_unate"
        if sense in ("positive_unate", "negative_unate") and s != sense:
            continue
        if cond is not None and not all(cond({**env, related: x}) for x in (0, 1)):
            continue
        return env, out
    raise CharError(f"{kcell.name}: no levels of {others} let {related} switch {pin} "
                    f"with {sense}{' when ' + when if when else ''}")


def plan_arcs(kcell: KitCell) -> list[ArcPlan]:
    plans = []
    for t in kcell.timings:
        if t.timing_type not in ("", "combinational"):
            raise NotImplementedError(f"{kcell.name}: {t.timing_type} arcs "
                                      f"({t.related_pin}->{t.pin}) are not characterised yet")
        side, out = side_inputs_for(kcell, t.related_pin, t.pin, t.timing_sense, t.when)
        plans.append(ArcPlan(t.related_pin, t.pin, t.timing_sense, t.when, side, out))
    return plans


def sense_from_edges(out_edge_for_rise: str, out_edge_for_fall: str) -> str:
    if out_edge_for_rise == "fall" and out_edge_for_fall == "rise":
        return "negative_unate"
    if out_edge_for_rise == "rise" and out_edge_for_fall == "fall":
        return "positive_unate"
    return "non_unate"
