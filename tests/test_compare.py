"""Comparison with the kit's tt tables: errors at the same grid points, per arc and
table, one median per netlist kind held to gates.kit_median (10 % extracted,
25 % plain), with a case just past each limit on each side.

Records here are made from the kit's values times a factor, only to be compared
with the kit; they are never written into a library."""
import copy
import dataclasses
import statistics

import pytest

from wacor.core import gates
from wacor.signoff import compare
from wacor.core.kit import NoKit, open_kit
from wacor.liberty.kitlib import DELAY_TABLES, kit_liberty_path, read_kit_library
from wacor.core.records import CellChar, PinChar, Table2D, TimingArc

CELLS = ["sky130_fd_sc_hd__nand3_1", "sky130_fd_sc_hd__inv_8"]


@pytest.fixture(scope="module")
def kit_cells():
    try:
        return read_kit_library(kit_liberty_path(open_kit("sky130A"), "sky130_fd_sc_hd"),
                                CELLS).cells
    except NoKit as exc:
        pytest.skip(f"nokit: {exc}")


def from_kit(kit_cells, kind, factor=lambda i, j, v: v, positions=None):
    """Records whose every value is factor(i, j, kit value) at kit grid positions."""
    out = []
    for name in CELLS:
        kc = kit_cells[name]
        arcs = []
        for t in kc.timings:
            tabs = {}
            for tn in DELAY_TABLES:
                kt = t.tables[tn]
                p1 = positions or range(len(kt.index_1))
                p2 = positions or range(len(kt.index_2))
                tabs[tn] = Table2D([kt.index_1[i] for i in p1], [kt.index_2[j] for j in p2],
                                   [[factor(i, j, kt.values[i][j]) for j in p2] for i in p1])
            arcs.append(TimingArc(t.related_pin, t.pin, t.timing_sense, **tabs))
        pins = [PinChar(p.name, p.direction, p.capacitance_pf * 1.02 if p.direction == "input"
                        else 0.0, p.function) for p in kc.pins.values()]
        out.append(CellChar(name, kc.area, pins, arcs, kind, "tt"))
    return out


def test_identical_records_have_zero_error(kit_cells):
    res = compare.compare_with_kit(from_kit(kit_cells, "extracted"), kit_cells)
    assert res.gate.ok and res.gate.value == 0.0
    # nand3: 3 arcs, inv_8: 1 arc; 4 tables each, 49 points
    assert len(res.tables) == 4 * 4 and len(res.all_errors()) == 4 * 4 * 49
    assert all(s.ok for s in res.senses)
    assert res.capacitance_errors and all(
        e == pytest.approx(0.02) for e in res.capacitance_errors.values())
    s = res.summary()
    assert s["ok"] and s["points"] == 784 and set(s["per_cell_median_abs"]) == set(CELLS)


@pytest.mark.parametrize("kind,factor,ok", [
    ("extracted", 1.0999, True), ("extracted", 1.1001, False),
    ("extracted", 0.9001, True), ("extracted", 0.8999, False),
    ("plain", 1.2499, True), ("plain", 1.2501, False),
    ("plain", 0.7501, True), ("plain", 0.7499, False),
])
def test_kit_median_just_inside_and_past_each_limit(kit_cells, kind, factor, ok):
    res = compare.compare_with_kit(
        from_kit(kit_cells, kind, lambda i, j, v: v * factor), kit_cells)
    assert res.gate.ok == ok
    assert res.gate.gate == f"kit_median_{kind}"
    assert res.gate.value == pytest.approx(abs(factor - 1), rel=1e-9)


def _scaled_cell(kit_cells, cell, factor):
    """Records exact for every cell but `cell`, whose every value is times factor."""
    recs = from_kit(kit_cells, "extracted")
    for c in recs:
        if c.name == cell:
            for a in c.arcs:
                for tn in DELAY_TABLES:
                    t = getattr(a, tn)
                    t.values = [[v * factor for v in row] for row in t.values]
    return recs


@pytest.mark.parametrize("factor,ok", [(1.0999, True), (1.1001, False),
                                       (0.9001, True), (0.8999, False)])
@pytest.mark.parametrize("cell", [0, 1], ids=["nand3_1", "inv_8"])
def test_each_cell_is_held_to_its_own_median(kit_cells, cell, factor, ok):
    """One cell off by ~10 % and the other exact: the pooled median stays 0 when the
    off cell holds under half the points (inv_8: a quarter), so the per-cell gate sees
    it; every cell is held to the specification's 10 % (no wider class)."""
    res = compare.compare_with_kit(_scaled_cell(kit_cells, CELLS[cell], factor), kit_cells)
    by = {g.where.split()[2]: g for g in res.cell_gates}
    assert set(by) == set(CELLS)
    assert by[CELLS[cell]].ok == ok and by[CELLS[cell]].limit == pytest.approx(0.10)
    assert by[CELLS[cell]].value == pytest.approx(abs(factor - 1), rel=1e-9)
    other = CELLS[1 - cell]
    assert by[other].ok and by[other].value == 0.0
    if cell == 1:
        assert res.gate.ok and res.gate.value == 0.0
    assert res.summary()["ok"] == ok


def test_the_median_not_the_worst(kit_cells):
    """Fewer than half the points far off: the median gate still passes, and the
    per-arc worst reports them."""
    res = compare.compare_with_kit(
        from_kit(kit_cells, "extracted",
                 lambda i, j, v: v * (1.5 if (i + j) % 3 == 0 else 1.05)), kit_cells)
    assert res.gate.ok and res.gate.value == pytest.approx(0.05)
    assert max(abs(t.worst) for t in res.tables) == pytest.approx(0.5)
    table = res.tables[0]
    assert table.median_abs == pytest.approx(statistics.median(abs(e) for e in table.errors))


def test_ci_subset_grid_compares_at_the_same_points(kit_cells):
    recs = from_kit(kit_cells, "plain", lambda i, j, v: v * (1 + 0.01 * i), positions=[0, 3, 6])
    res = compare.compare_with_kit(recs, kit_cells)
    assert len(res.all_errors()) == 16 * 9
    # errors line up with the kit positions 0, 3, 6 (0 %, 3 %, 6 %; sign flips where
    # a kit value is negative, e.g. inv_8 fall delay at slow input and small load)
    assert sorted({round(abs(e), 9) for e in res.all_errors()}) == [0.0, 0.03, 0.06]


def _refined(tab, s_new, c_new, value):
    """tab with a slew line and a load line added (value everywhere on them)."""
    i1 = sorted(tab.index_1 + [s_new])
    i2 = sorted(tab.index_2 + [c_new])
    old = {(s, c): tab.values[i][j] for i, s in enumerate(tab.index_1)
           for j, c in enumerate(tab.index_2)}
    return Table2D(i1, i2, [[old.get((s, c), value) for c in i2] for s in i1])


def test_refined_table_compares_at_the_kit_points_alone(kit_cells):
    """A table with lines added between kit points (the adaptive index): the kit
    comparison takes the kit's 49 points, never the added lines (a wild value on them
    changes nothing)."""
    recs = from_kit(kit_cells, "extracted")
    for a in recs[0].arcs:
        for tn in DELAY_TABLES:
            t = getattr(a, tn)
            s_new = (t.index_1[5] + t.index_1[6]) / 2
            c_new = (t.index_2[0] + t.index_2[1]) / 2
            setattr(a, tn, _refined(t, s_new, c_new, 99.0))
    res = compare.compare_with_kit(recs, kit_cells)
    assert res.gate.ok and res.gate.value == 0.0
    assert len(res.all_errors()) == 4 * 4 * 49


def test_added_line_with_a_kit_point_missing_is_refused(kit_cells):
    recs = from_kit(kit_cells, "extracted")
    t = recs[0].arcs[0].cell_rise
    s_new = (t.index_1[5] + t.index_1[6]) / 2
    t2 = _refined(t, s_new, (t.index_2[0] + t.index_2[1]) / 2, 0.1)
    t2.index_1[3] *= 1.01           # kit point 3 garbled: neither a kit point nor added
    recs[0].arcs[0].cell_rise = t2
    with pytest.raises(compare.CompareError, match="not a point of the kit grid"):
        compare.compare_with_kit(recs, kit_cells)


def test_off_grid_point_is_refused(kit_cells):
    recs = from_kit(kit_cells, "extracted")
    recs[0].arcs[0].cell_rise.index_2[2] *= 1.01
    with pytest.raises(compare.CompareError, match="not a point of the kit grid"):
        compare.compare_with_kit(recs, kit_cells)


def test_wrong_sense_is_reported(kit_cells):
    recs = from_kit(kit_cells, "extracted")
    recs[1].arcs[0].timing_sense = "positive_unate"
    res = compare.compare_with_kit(recs, kit_cells)
    misses = [s for s in res.senses if not s.ok]
    assert len(misses) == 1 and "inv_8" in misses[0].where
    assert not res.summary()["ok"]


def test_kinds_compared_separately(kit_cells):
    sets = {"extracted": from_kit(kit_cells, "extracted", lambda i, j, v: v * 1.08),
            "plain": from_kit(kit_cells, "plain", lambda i, j, v: v * 0.70)}
    res = compare.compare_kinds(sets, kit_cells)
    assert res["extracted"].gate.ok and not res["plain"].gate.ok
    mixed = copy.deepcopy(sets["extracted"])
    mixed[0].netlist_kind = "plain"
    with pytest.raises(compare.CompareError, match="one netlist kind"):
        compare.compare_with_kit(mixed, kit_cells)


def test_nan_error_fails(kit_cells):
    recs = from_kit(kit_cells, "extracted")
    recs[0].arcs[0].cell_fall.values[0][0] = float("nan")
    res = compare.compare_with_kit(recs, kit_cells)
    assert not res.gate.ok and res.gate.value == float("inf")
    assert gates.kit_median([0.0], "extracted", "x").ok


def _with_when(kit_cells, kit_whens, our_when):
    """inv_8's A->Y kit arc split into arcs with the `when`s given (same tables),
    and our record of it carrying `our_when`."""
    kc = copy.deepcopy(kit_cells)
    inv = kc[CELLS[1]]
    (t,) = inv.timings
    inv.timings = [dataclasses.replace(t, when=w) for w in kit_whens]
    recs = from_kit(kit_cells, "extracted")
    recs[1].arcs[0].when = our_when
    return recs, kc


def test_when_must_match_exactly_one_kit_arc(kit_cells):
    """A state-dependent arc is compared with the kit arc of its own `when`: one match
    is compared; no match (even with a single kit arc of another state) or two
    matches is an error, never a fall-back."""
    recs, kc = _with_when(kit_cells, ["A", "!A"], "A")
    assert compare.compare_with_kit(recs, kc).gate.ok
    recs, kc = _with_when(kit_cells, ["!A"], "A")
    with pytest.raises(compare.CompareError, match="0 kit arcs have that `when`"):
        compare.compare_with_kit(recs, kc)
    recs, kc = _with_when(kit_cells, ["A", "A"], "A")
    with pytest.raises(compare.CompareError, match="2 kit arcs have that `when`"):
        compare.compare_with_kit(recs, kc)
