"""The adaptive index's rule (wacor.char.refine) on synthetic tables: it adds lines where
a table bends and nowhere else, adds none to a planar (or bilinear) table, stops at its
count limits with a named miss, and judges probes at the specification's bound."""
import math

import pytest

from wacor.char import refine
from wacor.char.refine import Refinement, judge, split
from wacor.core import gates

SLEWS = [0.01, 0.023, 0.0531, 0.1224, 0.2823, 0.651, 1.5]
LOADS = [0.0005, 0.0012, 0.0028, 0.0066, 0.0155, 0.0363, 0.085]


def grow(fn, ref=None, fraction=refine.REFINE_FRACTION, **limits):
    """Run the rule to its end on a table given by fn(slew, load) (ns)."""
    ref = ref or Refinement(list(SLEWS), list(LOADS))
    while True:
        tab = [[fn(s, c) for c in ref.loads] for s in ref.slews]
        pv = {p: fn(*p) for p in ref.probed}
        above = judge(ref, [("t", tab)], [("t", pv)], fraction)
        if not split(ref, above, **limits):
            return ref, above


def planar(s, c):
    return 0.02 + 0.3 * s + 4.0 * c


def test_planar_and_bilinear_tables_add_nothing():
    for fn in (planar, lambda s, c: 0.02 + 0.3 * s + 4.0 * c + 9.0 * s * c):
        ref, above = grow(fn)
        assert ref.slews == SLEWS and ref.loads == LOADS and ref.rounds == 0
        assert above == [] and ref.unmet == []


def bend_in_last_slew_interval(s, c):
    # planar, plus a bow only between the last two slews (0.651-1.5 ns) at every load
    bow = 0.0 if s <= 0.651 else 0.06 * math.sin(math.pi * (s - 0.651) / (1.5 - 0.651))
    return planar(s, c) + bow


def test_a_bend_gets_lines_there_and_nowhere_else():
    ref, above = grow(bend_in_last_slew_interval)
    new_s = [s for s in ref.slews if s not in SLEWS]
    assert new_s and all(0.651 < s < 1.5 for s in new_s)
    assert ref.unmet == [] and above == []
    # the load lines the rule adds come from splitting a bent cell on both axes; the
    # load axis itself is straight, so the table reads within the fraction on them
    # and every probe ends within the fraction
    tab = [[bend_in_last_slew_interval(s, c) for c in ref.loads] for s in ref.slews]
    for s, c in ref.probed:
        i, j = refine.cell_of(ref.slews, ref.loads, s, c)
        e = refine.cell_error(ref.slews, ref.loads, tab, i, j, s, c,
                              bend_in_last_slew_interval(s, c))
        assert e <= refine.REFINE_FRACTION


def test_unseen_points_in_the_bent_interval_end_within_the_bound():
    ref, _ = grow(bend_in_last_slew_interval)
    tab = [[bend_in_last_slew_interval(s, c) for c in ref.loads] for s in ref.slews]
    for k in range(1, 40):
        s = 0.651 * (1.5 / 0.651) ** (k / 40)
        for c in (0.0007, 0.02, 0.07):
            i, j = refine.cell_of(ref.slews, ref.loads, s, c)
            e = refine.cell_error(ref.slews, ref.loads, tab, i, j, s, c,
                                  bend_in_last_slew_interval(s, c))
            assert e <= 1.0, (s, c, e)


def test_count_limit_is_a_named_miss():
    ref, above = grow(bend_in_last_slew_interval, max_rounds=0)
    assert ref.rounds == 0 and ref.slews == SLEWS
    assert above and ref.unmet == above
    assert all(0.651 < p.slew < 1.5 and p.share > refine.REFINE_FRACTION for p in ref.unmet)
    ref2, _ = grow(bend_in_last_slew_interval, max_added=0)
    assert ref2.unmet and ref2.added() == (0, 0)


@pytest.mark.parametrize("ref_ns,sign", [(0.1, 1), (0.1, -1), (0.01, 1), (0.01, -1)])
def test_judge_at_the_fraction_each_term_and_side(ref_ns, sign):
    """A probe just inside / just past REFINE_FRACTION of the bound, relative term
    (0.1 ns: 5 %) and absolute term (0.01 ns: 2 ps), the table above and below."""
    allowed = max(gates.POINT_REL_TOL * ref_ns, gates.POINT_ABS_TOL_NS)
    ref = Refinement([1.0, 2.0], [1.0, 2.0])
    (p,) = ref.probed
    for share, hit in ((0.99, False), (1.01, True)):
        table_value = ref_ns + sign * share * refine.REFINE_FRACTION * allowed
        tab = [[table_value] * 2] * 2
        above = judge(ref, [("t", tab)], [("t", {p: ref_ns})])
        assert bool(above) == hit


def test_one_table_of_several_splits_its_cell_alone():
    """Four corners' tables; one cell of one of them bends: that cell alone splits."""
    ref = Refinement(list(SLEWS), list(LOADS))
    tabs, probes = [], []
    bad = ref.probed[20]
    for k in range(4):
        tabs.append((f"c{k}", [[planar(s, c) for c in LOADS] for s in SLEWS]))
        pv = {p: planar(*p) for p in ref.probed}
        if k == 2:
            pv[bad] = planar(*bad) * 1.3
        probes.append((f"c{k}", pv))
    above = judge(ref, tabs, probes)
    assert [(p.slew, p.load, p.where) for p in above] == [(bad[0], bad[1], "c2")]
    new = split(ref, above)
    # first its four edge midpoints, then (none of them bent) both axes through it
    i, j = refine.cell_of(ref.slews, ref.loads, *bad)
    assert sorted(new) == sorted([(bad[0], LOADS[j]), (bad[0], LOADS[j + 1]),
                                  (SLEWS[i], bad[1]), (SLEWS[i + 1], bad[1])])
    assert ref.slews == SLEWS and ref.loads == LOADS
    tabs2 = [(n, t) for n, t in tabs]
    probes2 = [(n, {**pv, **{q: planar(*q) for q in new}}) for n, pv in probes]
    above = judge(ref, tabs2, probes2)
    assert [(p.slew, p.load) for p in above] == [bad]
    split(ref, above)
    assert bad[0] in ref.slews and bad[1] in ref.loads and bad in ref.grid_points()
    assert [s for s in ref.slews if s not in SLEWS] == [bad[0]]
    assert [c for c in ref.loads if c not in LOADS] == [bad[1]]


def test_an_edge_probe_splits_its_own_axis_alone():
    """A bend along slew alone: the edge probes on load lines are above, those on slew
    lines are not, so only slew lines are added."""
    def fn(s, c):
        return planar(s, c) + (0.0 if s <= 0.651 else
                               0.03 * math.sin(math.pi * (s - 0.651) / (1.5 - 0.651)))
    ref, above = grow(fn)
    assert ref.loads == LOADS and len(ref.slews) > len(SLEWS) and ref.unmet == []


def test_judge_refuses_a_missing_or_garbled_probe():
    ref = Refinement([1.0, 2.0], [1.0, 2.0])
    tab = [[1.0, 1.0], [1.0, 1.0]]
    with pytest.raises(refine.RefineError):
        judge(ref, [("t", tab)], [("t", {})])
    with pytest.raises(refine.RefineError):
        judge(ref, [("t", tab)], [("t", {ref.probed[0]: math.nan})])
    with pytest.raises(refine.RefineError):
        judge(ref, [("t", tab)], [("u", {ref.probed[0]: 1.0})])
    with pytest.raises(refine.RefineError):
        Refinement([1.0], [1.0, 2.0])


def test_split_points_are_new_and_complete():
    ref = Refinement(list(SLEWS), list(LOADS))
    before = set(ref.points())
    above = [refine.Probe(*ref.probed[-1], 2.0, "t")]
    new = split(ref, above)
    assert not set(new) & before
    assert set(ref.grid_points()) <= before | set(new)
    assert set(ref.probed) <= before | set(new)
    # every cell of the grid has its centre among the points simulated
    for s, c in refine.centres(ref.slews, ref.loads):
        assert (s, c) in before | set(new) or (s, c) in ref.grid_points()
