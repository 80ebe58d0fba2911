"""The merge of a timing group's sensitising states (wacor.char.combinational): each
table the latest of the states at each point, each table on its own; the spread
between the states; an input's capacitance the largest over its states; a state whose
edges contradict the function or the kit's sense is refused. Synthetic EdgeResults
with known values: no simulator, so every number below is the rule's."""
import math

import pytest

from wacor.char.arcs import plan_arcs
from wacor.char.combinational import assemble_cell, latest_of_states
from wacor.char.common import CharError
from wacor.char.runner import EdgeResult
from wacor.liberty.kitlib import KitCell, KitPin, KitTiming

SLEWS, LOADS = [0.01, 0.1], [0.001, 0.01]


def _a21oi() -> KitCell:
    pins = {p: KitPin(p, "input") for p in ("A1", "A2", "B1")}
    pins["Y"] = KitPin("Y", "output", function="(!A1&!B1) | (!A2&!B1)")
    timings = [KitTiming(rp, "Y", "negative_unate", "combinational", "", {})
               for rp in ("A1", "A2", "B1")]
    return KitCell("a21oi", 1.0, pins, timings, {})


def _results(plans, delay_of, cap_of=lambda plan: 0.002):
    """EdgeResults for every plan, edge and point: delay_of(plan, out_edge, i, j) ns;
    transitions twice the delay; the output edge a negative_unate cell shows."""
    res = {}
    for plan in plans:
        for in_edge in ("rise", "fall"):
            out_edge = "fall" if in_edge == "rise" else "rise"
            rows = []
            for i, s in enumerate(SLEWS):
                for j, c in enumerate(LOADS):
                    d = delay_of(plan, out_edge, i, j)
                    rows.append(EdgeResult(in_edge, out_edge, s, c, d, 2 * d, s,
                                           cap_of(plan), 1.8 if out_edge == "fall" else 0.0,
                                           0.0 if out_edge == "fall" else 1.8, 1.0))
            res[(plan.folder, in_edge)] = rows
    return res


def test_b1_has_three_states_and_each_table_is_their_latest():
    kc = _a21oi()
    plans = plan_arcs(kc)
    b1 = [p for p in plans if p.related_pin == "B1"]
    assert [p.side_inputs for p in b1] == [{"A1": 0, "A2": 0}, {"A1": 0, "A2": 1},
                                          {"A1": 1, "A2": 0}]
    assert len({p.folder for p in plans}) == len(plans) == 5   # one folder per state

    # state k of B1 rises k*10 ps later and falls (2 - k)*10 ps later: the latest rise
    # and the latest fall come from different states
    def delay(plan, out_edge, i, j):
        k = b1.index(plan) if plan in b1 else 0
        base = 0.05 + 0.01 * i + 0.1 * j
        return base + 0.01 * (k if out_edge == "rise" else 2 - k)

    caps = {b1[0].folder: 0.0021, b1[1].folder: 0.0024, b1[2].folder: 0.0022}
    cc = assemble_cell("a21oi", "plain", "tt", kc, plans, SLEWS, LOADS,
                       _results(plans, delay, lambda p: caps.get(p.folder, 0.002)))
    arc = next(a for a in cc.arcs if a.related_pin == "B1")
    assert arc.states == [p.side_inputs for p in b1]
    for i in range(2):
        for j in range(2):
            base = 0.05 + 0.01 * i + 0.1 * j
            assert arc.cell_rise.values[i][j] == pytest.approx(base + 0.02)
            assert arc.cell_fall.values[i][j] == pytest.approx(base + 0.02)
            assert arc.rise_transition.values[i][j] == pytest.approx(2 * (base + 0.02))
    # spread: 20 ps between the states, relative to the latest, worst at the fastest point
    assert arc.state_spread_ns["cell_rise"] == pytest.approx(0.02)
    assert arc.state_spread["cell_rise"] == pytest.approx(0.02 / 0.07)
    assert arc.timing_sense == "negative_unate"
    # one state only: no spread
    a1 = next(a for a in cc.arcs if a.related_pin == "A1")
    assert a1.state_spread == {k: 0.0 for k in a1.state_spread} and len(a1.states) == 1
    pin_caps = {p.name: p.capacitance_pf for p in cc.pins}
    assert pin_caps["B1"] == pytest.approx(0.0024) and pin_caps["A1"] == pytest.approx(0.002)


def test_latest_is_taken_table_by_table():
    one = {k: [[1.0, 5.0]] for k in ("cell_rise", "cell_fall", "rise_transition",
                                     "fall_transition")}
    two = {k: [[3.0, 2.0]] for k in one}
    latest, rel, abs_ns = latest_of_states([one, two])
    assert latest["cell_rise"] == [[3.0, 5.0]]
    assert rel["cell_fall"] == pytest.approx(max(2 / 3, 3 / 5))
    assert abs_ns["fall_transition"] == pytest.approx(3.0)


def test_a_state_against_the_function_is_refused():
    kc = _a21oi()
    plans = plan_arcs(kc)
    res = _results(plans, lambda *a: 0.05)
    bad = next(p for p in plans if p.related_pin == "B1" and p.side_inputs["A2"] == 1)
    for r in res[(bad.folder, "rise")]:   # this state's output rises on a rising input
        r.out_edge = "rise"
    with pytest.raises(CharError, match=r"B1->Y \[A10A21\].*the function says fall"):
        assemble_cell("a21oi", "plain", "tt", kc, plans, SLEWS, LOADS, res)


def test_an_incomplete_state_is_refused():
    kc = _a21oi()
    plans = plan_arcs(kc)
    res = _results(plans, lambda *a: 0.05)
    b1 = next(p for p in plans if p.related_pin == "B1")
    res[(b1.folder, "rise")][0].delay_ns = math.nan
    with pytest.raises(CharError, match="incomplete"):
        assemble_cell("a21oi", "plain", "tt", kc, plans, SLEWS, LOADS, res)
