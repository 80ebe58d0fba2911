"""Arc planning from the kit's Liberty: for each timing group (related_pin -> pin) every
sensitising state, i.e. every level assignment of the other inputs that lets the related
pin switch the output with the kit's timing_sense (from the output's `function` and its
`when`), and the sense that a pair of measured output edges shows.

Why every state: a group without `when` (hd writes none) stands for all of them, and a
sign-off library must not be optimistic, so its tables are the latest of its states at
each point (a21oi B1 has three states, o22ai's inputs three each, mux2 A0/A1 two)."""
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
    """One sensitising state of one kit timing group: the kit's (related_pin, pin,
    sense, when) and the side-input levels of this state. A group's tables are the
    latest of its states at each point (combinational.assemble_cell)."""
    related_pin: str
    pin: str
    kit_sense: str
    when: str
    side_inputs: dict[str, int]
    out_for_in: dict[str, int]    # related pin level 0/1 -> output level (function)
    group: int = 0                # index of the timing group in the kit cell

    @property
    def label(self) -> str:
        return f"{self.related_pin}->{self.pin}"

    @property
    def state_tag(self) -> str:
        return "".join(f"{k}{v}" for k, v in sorted(self.side_inputs.items())) or "none"

    @property
    def group_folder(self) -> str:
        w = ("_w" + hashlib.sha1(self.when.encode()).hexdigest()[:6]) if self.when else ""
        return f"{self.related_pin}-{self.pin}_{self.kit_sense}{w}"

    @property
    def folder(self) -> str:
        return f"{self.group_folder}_{self.state_tag}"

    def expected_out_edge(self, in_edge: str) -> str:
        lo, hi = self.out_for_in[0], self.out_for_in[1]
        first, last = (lo, hi) if in_edge == "rise" else (hi, lo)
        return "rise" if last > first else "fall"


def sensitising_states(kcell: KitCell, related: str, pin: str, sense: str,
                       when: str = "") -> list[tuple[dict[str, int], dict[int, int]]]:
    """Every level assignment of the other inputs under which `related` switches `pin`
    with `sense` (positive_unate: the output follows; negative_unate: it inverts;
    non_unate: either) and `when` holds for both related-pin levels; in the kit's pin
    order, 0 before 1. Each with its output level per related-pin level."""
    func_text = kcell.pins[pin].function
    if not func_text:
        raise CharError(f"{kcell.name}: output {pin} has no function")
    f = parse_function(func_text)
    cond = parse_function(when) if when else None
    inputs = kcell.inputs()
    unknown = f.pins - set(inputs)
    if unknown:
        raise CharError(f"{kcell.name}: function of {pin} names {sorted(unknown)}, not inputs")
    if cond is not None and cond.pins - set(inputs):
        raise CharError(f"{kcell.name}: when {when!r} names "
                        f"{sorted(cond.pins - set(inputs))}, not inputs")
    others = [p for p in inputs if p != related]
    states = []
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
        states.append((env, out))
    if not states:
        raise CharError(f"{kcell.name}: no levels of {others} let {related} switch {pin} "
                        f"with {sense}{' when ' + when if when else ''}")
    return states


def side_inputs_for(kcell: KitCell, related: str, pin: str, sense: str,
                    when: str = "") -> tuple[dict[str, int], dict[int, int]]:
    """The first sensitising state (sensitising_states)."""
    return sensitising_states(kcell, related, pin, sense, when)[0]


def plan_arcs(kcell: KitCell) -> list[ArcPlan]:
    """One plan per sensitising state of every timing group the kit lists."""
    plans = []
    for g, t in enumerate(kcell.timings):
        if t.timing_type not in ("", "combinational"):
            raise NotImplementedError(f"{kcell.name}: {t.timing_type} arcs "
                                      f"({t.related_pin}->{t.pin}) are not characterised yet")
        for side, out in sensitising_states(kcell, t.related_pin, t.pin, t.timing_sense,
                                            t.when):
            plans.append(ArcPlan(t.related_pin, t.pin, t.timing_sense, t.when, side, out, g))
    return plans


def sense_from_edges(out_edge_for_rise: str, out_edge_for_fall: str) -> str:
    if out_edge_for_rise == "fall" and out_edge_for_fall == "rise":
        return "negative_unate"
    if out_edge_for_rise == "rise" and out_edge_for_fall == "fall":
        return "positive_unate"
    return "non_unate"
