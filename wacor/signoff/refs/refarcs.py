"""The reference's arc rule, on data only (no simulation, no OpenSTA): which runs a
timing group needs, and how its measured edges are held to what OpenSTA reads.

THE ARC RULE as the reference applies it (independently of wacor.char):
* a timing group's states are every sensitising state of its related pin in its own
  timing_sense and `when` (reffunction.sensitising_states); each state is simulated
  with both input edges at every checked point;
* each output edge's delay and transition (each on its own) is the MAXIMUM over the
  group's states and input edges that gave that output edge (measured);
* a pair (related_pin, pin) is the maximum over its groups: what OpenSTA reports
  for the pair (the latest arrival, the largest slew);
* an input's capacitance is the maximum over every state of every group from that
  pin of the mean of its input rise and fall runs;
* a pair of several groups is also held group by group: groups that each have a
  `when` and share no state (hdll: one group per side-input state) each against the
  runs of its own states, through the one OpenSTA edge whose condition is that
  `when` (`match_groups`: equal as functions, by the reference's own evaluator);
  otherwise (hd's xor2 and mux2 S: no `when`) by timing sense, each sense's groups
  against their own states.
A group whose declared sense no state shows (a Liberty with a wrong timing_sense)
is measured over every state in which its related pin toggles the output at all, so
the wrong sense is caught by value and by the sense gate, not by an error.

The run key of one run: (group index in cell.arcs, state index, i, j, input edge).
"""
from __future__ import annotations

import itertools
import math
from dataclasses import dataclass
from pathlib import Path

from wacor.core import gates
from wacor.signoff.refs import refsta
from wacor.signoff.refs.reffunction import (RefError, eval_function, function_pins,
                                            sensitising_states, state_sense, state_tag)

EDGES = ("rise", "fall")


@dataclass
class Group:
    index: int                     # position in the cell's timing groups
    related_pin: str
    pin: str
    sense: str                     # declared (the Liberty's timing_sense)
    when: str
    states: list[dict[str, int]]   # the states simulated


def sense_of(out_for_rise: str, out_for_fall: str) -> str:
    """The timing sense the measured output edges show."""
    if (out_for_rise, out_for_fall) == ("fall", "rise"):
        return "negative_unate"
    if (out_for_rise, out_for_fall) == ("rise", "fall"):
        return "positive_unate"
    return "non_unate"


def union_sense(senses) -> str:
    """One sense for a set of measured ones: the common one, else non_unate."""
    s = set(senses)
    return s.pop() if len(s) == 1 else "non_unate"


def fall_index(n: int, i: int) -> int:
    """The slew index the input FALLS with at grid point i (it rises with i): the
    mirror n-1-i (the middle of an odd grid: its first row), so the two input edges
    have different slews and a wrong timing_sense reads other table entries."""
    k = n - 1 - i
    return (0 if i > 0 else 1) if k == i and n > 1 else k


def group_states(function: str, related_pin: str, inputs: list[str], sense: str,
                 when: str = "") -> list[dict[str, int]]:
    """The states a group is measured in: its sensitising states; for a declared
    sense no state shows, every state that toggles the output (module doc)."""
    states = sensitising_states(function, related_pin, inputs, "non_unate", when)
    if sense not in ("positive_unate", "negative_unate"):
        if sense != "non_unate":
            raise RefError(f"timing_sense {sense!r} of {related_pin}")
        return states
    own = [s for s in states if state_sense(function, related_pin, s) == sense]
    return own or states


def cell_groups(cell) -> list[Group]:
    """Every timing group of a refliberty.RefCell with its states."""
    out = []
    for k, arc in enumerate(cell.arcs):
        func = cell.functions.get(arc.pin)
        if not func:
            raise RefError(f"{cell.name}: output {arc.pin} has no function")
        try:
            states = group_states(func, arc.related_pin, cell.inputs, arc.sense, arc.when)
        except RefError as exc:
            raise RefError(f"{cell.name} {arc.related_pin}->{arc.pin} timing group {k}"
                           + (f" (when {arc.when!r})" if arc.when else "") + f": {exc}") \
                from None
        out.append(Group(k, arc.related_pin, arc.pin, arc.sense, arc.when, states))
    return out


def pairs(groups: list[Group]) -> dict[tuple[str, str], list[Group]]:
    out: dict[tuple[str, str], list[Group]] = {}
    for g in groups:
        out.setdefault((g.related_pin, g.pin), []).append(g)
    return out


def folder(work_dir: Path, cell: str, rp: str, pin: str, state: dict, edge: str,
           s: float, c: float) -> Path:
    """One run's folder: a state shared by two groups is one folder (one run)."""
    return (Path(work_dir) / cell / f"{rp}-{pin}_{state_tag(state)}"
            / f"in{edge}_s{s:.6g}_l{c:.6g}")


# ====================================================================== values
def worst(ref: dict, groups: list[Group], i: int, j: int) -> dict[str, float]:
    """Per refsta.KEYS the maximum over the groups' states and input edges that gave
    that output edge (measured) at point (i, j); NaN where none did."""
    want: dict[str, list[float]] = {k: [] for k in refsta.KEYS}
    for g in groups:
        for k in range(len(g.states)):
            for edge in EDGES:
                r = ref[(g.index, k, i, j, edge)]
                want[f"delay_{r.out_edge}"].append(r.delay_ns)
                want[f"slew_{r.out_edge}"].append(r.transition_ns)
    return {k: max(v) if v else math.nan for k, v in want.items()}


def measured_sense(ref: dict, groups: list[Group], points) -> str:
    """The sense the groups' states show over the points (each state's two runs)."""
    return union_sense(sense_of(ref[(g.index, k, i, j, "rise")].out_edge,
                                ref[(g.index, k, i, j, "fall")].out_edge)
                       for g in groups for k in range(len(g.states)) for i, j in points)


def _by_sense(groups: list[Group]) -> dict[str, list[Group]]:
    out: dict[str, list[Group]] = {}
    for g in groups:
        out.setdefault(g.sense, []).append(g)
    return out


def same_condition(a: str, b: str) -> bool:
    """Two conditions (a Liberty `when`, OpenSTA's reading of one) are one function of
    the pins they name (the reference's evaluator; "" only equals "")."""
    if not a or not b:
        return not a and not b
    try:
        names = sorted(set(function_pins(a)) | set(function_pins(b)))
    except ValueError as exc:
        raise RefError(f"condition {a!r} / {b!r}: {exc}") from None
    levels = (dict(zip(names, lv)) for lv in itertools.product((0, 1), repeat=len(names)))
    return all(eval_function(a, lv) == eval_function(b, lv) for lv in levels)


def match_groups(cell: str, groups: list[Group], ans: refsta.Answer
                 ) -> list[refsta.GroupAnswer]:
    """For each group of a pair, the one OpenSTA edge (group answer) whose condition
    is the group's `when`. RefError: edges and groups do not pair one to one."""
    if len(ans.groups) != len(groups):
        raise RefError(f"{cell} {groups[0].related_pin}->{groups[0].pin}: OpenSTA has "
                       f"{len(ans.groups)} edges for {len(groups)} timing groups")
    out = []
    for g in groups:
        hits = [ga for ga in ans.groups if same_condition(g.when, ga.cond)]
        twins = [o for o in groups if same_condition(g.when, o.when)]
        if len(hits) != 1 or len(twins) != 1:
            raise RefError(f"{cell} {g.related_pin}->{g.pin}: the group when {g.when!r} "
                           f"matches {len(hits)} OpenSTA edges (conditions "
                           f"{[ga.cond for ga in ans.groups]}) and {len(twins)} groups")
        out.append(hits[0])
    return out


def held_by_when(groups: list[Group]) -> bool:
    """Is the pair held group by group through the groups' `when` (module doc)? When
    it has several groups, each with a `when`, and no two of them share a state
    (hdll: one group per state). Groups that share a state cannot be told apart by
    a run: the pair's worst holds them (as before; a synthetic case writes one pair
    twice under `when`s that sensitise the same state)."""
    if len(groups) < 2 or not all(g.when for g in groups):
        return False
    states = [tuple(sorted(s.items())) for g in groups for s in g.states]
    return len(states) == len(set(states))


def sta_group(ans: refsta.Answer, sense: str) -> dict[str, float]:
    """OpenSTA's values of the pair's timing groups of one sense (the worst of them
    if several); NaN if OpenSTA has no group of that sense."""
    got = [g for g in ans.groups if g.sense == sense]
    return {k: max(getattr(g, k) for g in got) if got else math.nan for k in refsta.KEYS}


def point_results(cell: str, ref: dict, answers, qmeta, by_pair) -> list[gates.GateResult]:
    """The pair's worst (OpenSTA) against the maximum over all its groups' states; for
    a pair of several groups with `when`, each group (its own OpenSTA edge) against
    its own states; else for a pair of several timing senses, each sense's group(s)
    against its own states."""
    out = []
    for (rp, pin, i, _k, j, at), ans in zip(qmeta, answers):
        groups = by_pair[(rp, pin)]
        want = worst(ref, groups, i, j)
        for key in refsta.KEYS:
            out.append(gates.point(getattr(ans, key), want[key],
                                   f"{cell} {rp}->{pin} {key} {at}"))
        if held_by_when(groups):
            for g, ga in zip(groups, match_groups(cell, groups, ans)):
                want = worst(ref, [g], i, j)
                for key in refsta.KEYS:
                    out.append(gates.point(getattr(ga, key), want[key],
                                           f"{cell} {rp}->{pin} {key} when {g.when} {at}"))
            continue
        senses = _by_sense(groups)
        if len(senses) < 2:
            continue
        for sense, gs in senses.items():
            have, want = sta_group(ans, sense), worst(ref, gs, i, j)
            for key in refsta.KEYS:
                out.append(gates.point(have[key], want[key],
                                       f"{cell} {rp}->{pin} {key} {sense} group {at}"))
    return out


def sense_results(cell: str, ref: dict, answers, by_pair, points) -> list[gates.GateResult]:
    """The pair's sense as OpenSTA reports it against what its measured groups show;
    for a pair of several groups with `when`, each group's sense as OpenSTA reads it
    (its own edge) against its own states; else for a pair of several senses, each
    group's declared sense against its states."""
    out = []
    sta_sense = {(a.query.related_pin, a.query.pin): a.sense for a in answers}
    first = {}
    for a in answers:
        first.setdefault((a.query.related_pin, a.query.pin), a)
    for (rp, pin), groups in by_pair.items():
        out.append(gates.sense(sta_sense.get((rp, pin), "missing"),
                               measured_sense(ref, groups, points), f"{cell} {rp}->{pin}"))
        if held_by_when(groups):
            if (rp, pin) not in first:
                raise RefError(f"{cell} {rp}->{pin}: no OpenSTA answer")
            for g, ga in zip(groups, match_groups(cell, groups, first[(rp, pin)])):
                out.append(gates.sense(ga.sense, measured_sense(ref, [g], points),
                                       f"{cell} {rp}->{pin} when {g.when}"))
            continue
        senses = _by_sense(groups)
        if len(senses) < 2:
            continue
        for sense, gs in senses.items():
            out.append(gates.sense(sense, measured_sense(ref, gs, points),
                                   f"{cell} {rp}->{pin} group"))
    return out


def input_cap_pf(ref: dict, groups: list[Group], pin: str, point) -> float:
    """An input's capacitance: the maximum over every state of every group from the
    pin of the mean of its rise and fall runs at `point`."""
    i, j = point
    caps = [(ref[(g.index, k, i, j, "rise")].cap_pf + ref[(g.index, k, i, j, "fall")].cap_pf)
            / 2 for g in groups if g.related_pin == pin for k in range(len(g.states))]
    if not caps:
        raise RefError(f"input {pin} starts no timing group; its capacitance needs a "
                       f"run of its own (not yet)")
    return max(caps)
