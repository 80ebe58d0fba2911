"""Unseen stays unseen (issue 17 item 2): sign-off's fixed points and review points lie
on no index line and no probe of the adaptive index (wacor.char.refine), on grids the
rule grows to its limits, and sign-off refuses a point that is on a probe."""
import math

import pytest

from wacor.char import refine
from wacor.char.refine import Refinement, judge, split
from wacor.core.records import Table2D, TimingArc, CellChar, PinChar
from wacor.signoff import offgrid
from wacor.signoff.offgrid_points import REVIEW_POINTS

SLEWS = [0.01, 0.023, 0.0531, 0.1224, 0.2823, 0.651, 1.5]
LOADS = [0.0005, 0.0012, 0.0028, 0.0066, 0.0155, 0.0363, 0.085]


def grow(fn, slews=SLEWS, loads=LOADS):
    ref = Refinement(list(slews), list(loads))
    while True:
        tab = [[fn(s, c) for c in ref.loads] for s in ref.slews]
        above = judge(ref, [("t", tab)], [("t", {p: fn(*p) for p in ref.probed})])
        if not split(ref, above):
            return ref


def sharp(s, c):
    """Bends everywhere: a kink-like bow in every interval of both axes (deep splits)."""
    return (0.05 + 0.3 * s + 3 * c + 0.02 * math.sin(40 * math.log(s))
            + 0.02 * math.sin(35 * math.log(c)))


def last_interval(s, c):
    return 0.05 + 0.3 * s + 3 * c + (0.0 if s <= 0.651 else
                                      0.05 * math.sin(math.pi * (s - 0.651) / 0.849))


@pytest.mark.parametrize("fn", [sharp, last_interval])
def test_fixed_points_are_off_every_line_and_probe_of_a_grown_grid(fn):
    ref = grow(fn)
    assert len(ref.slews) > len(SLEWS)          # the rule did refine
    probes = list(ref.probed)
    pts = offgrid.offgrid_points(ref.slews, ref.loads)
    assert len(pts) == len(offgrid.OFFGRID_FRACTIONS)
    for s, c in pts:
        assert offgrid._between(s, ref.slews) and offgrid._between(c, ref.loads)
        assert not any(abs(s / ps - 1) < offgrid.PROBE_REL and abs(c / pc - 1)
                       < offgrid.PROBE_REL for ps, pc in probes), (s, c)


def test_review_points_of_the_default_cells_are_off_a_grown_grid(kitlib):
    """Every review point of hd nand3_1 and inv_8 on grids grown on their own kit grid."""
    for (cell, rp), rps in REVIEW_POINTS.items():
        if cell not in kitlib.cells:
            continue
        slews, loads = kitlib.cells[cell].grid()
        ref = grow(lambda s, c: sharp(s, c * 0.085 / loads[-1]), slews, loads)
        inside, outside = offgrid.review_points(cell, rp, ref.slews, ref.loads)
        assert len(inside) == len(rps) and outside == []
        for s, c in inside:
            assert offgrid._between(s, ref.slews) and offgrid._between(c, ref.loads)
            assert not any(abs(s / ps - 1) < offgrid.PROBE_REL and abs(c / pc - 1)
                           < offgrid.PROBE_REL for ps, pc in ref.probed)


def _cell(probes):
    tab = Table2D(list(SLEWS), list(LOADS), [[0.1] * len(LOADS) for _ in SLEWS])
    arc = TimingArc("A", "Y", "negative_unate", tab, tab, tab, tab, probes=probes)
    return CellChar("x__c", 1.0, [PinChar("A", "input", 0.001), PinChar("Y", "output")],
                    [arc], "extracted", "tt")


def test_a_point_on_a_recorded_probe_is_refused():
    (s, c), *_ = offgrid.offgrid_points(SLEWS, LOADS)
    assert offgrid._pair_points(_cell([[s * 1.2, c]]), offgrid.OFFGRID_FRACTIONS, {})
    with pytest.raises(offgrid.OffGridError, match="probe"):
        offgrid._pair_points(_cell([[s * (1 + 1e-6), c]]), offgrid.OFFGRID_FRACTIONS, {})


def test_points_lie_off_the_lines_of_every_table_of_the_pair():
    """Each output edge with its own added lines (the adaptive index): the points lie
    strictly between the lines of both; tables that span other ends are refused."""
    cell = _cell([])
    arc = cell.arcs[0]
    fall_s = sorted(SLEWS + [1.0755, 0.863])
    rise_c = sorted(LOADS + [0.0008, 0.06])
    arc.cell_fall = Table2D(fall_s, list(LOADS), [[0.1] * len(LOADS) for _ in fall_s])
    arc.fall_transition = arc.cell_fall
    arc.cell_rise = Table2D(list(SLEWS), rise_c, [[0.1] * len(rise_c) for _ in SLEWS])
    arc.rise_transition = arc.cell_rise
    (pts, _), = offgrid._pair_points(cell, offgrid.OFFGRID_FRACTIONS, {}).values()
    for s, c, _ in pts:
        for t in (arc.cell_fall, arc.cell_rise):
            assert offgrid._between(s, t.index_1) and offgrid._between(c, t.index_2)
    arc.cell_fall = Table2D(SLEWS[:-1] + [1.4], list(LOADS), arc.cell_fall.values[:7])
    with pytest.raises(offgrid.OffGridError, match="one grid"):
        offgrid._pair_points(cell, offgrid.OFFGRID_FRACTIONS, {})
