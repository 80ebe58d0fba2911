"""Off-grid points on sky130_fd_sc_hdll (issue #10, item 4 "off-grid points", with item
3 "the independent reference checks each group in its own state"): hdll writes one
timing group per side-input state, each with `when` + `sdf_cond`, so offgrid holds each
`when` group alone: OpenSTA's value of THAT group (its own edge, paired by condition:
refsta's per-edge answer, refarcs.match_groups) against the direct runs of that group,
made by the reference in the state its `when` names (reference_simulator: the
reference's own reading of the `when` and the function), at the same bound as every
off-grid point (gates.interpolated: the specification's point bound max(5 %, 2 ps)).
hd (no `when`) is unchanged (tests/test_offgrid.py).

The library under check is tests/cases/hdll_offgrid_tt.lib, a committed sample kept
tiny: two cells, sky130_fd_sc_hdll__xor2_1 (four `when` groups: per pin a positive and
a negative one) and sky130_fd_sc_hdll__a21oi_1 (five: B1's three all negative_unate, so
no sense tells them apart and before this check only their worst was held) on a 2x2
subset of the kit grid that is one gap of it (slew and load indices 2 and 3), so the
fixed off-grid points fall inside one gap of the kit grid as on the full grid, with the
interpolation error of one kit gap, not of a coarse subset's (a21oi_1 B1's review point,
at 0.79 ns, lies outside that gap: not run here, named in the result); written by
tests/cases/make_hdll_samples.py with Wacor's own char and writer at tt (nominal
legacy models, extracted netlists). The direct runs here (9
groups x 2 of the 4 fixed points x 2 input edges = 36 ngspice runs, two at a time) use
the same nominal model deck (the conftest `models` fixture) and the netlists extracted
afresh; the planted faults reuse them (cached), only OpenSTA runs again.
"""
from __future__ import annotations

import dataclasses
from pathlib import Path

import pytest

from cases.liberty_cut import whole_sample
from wacor.char.extract import cell_netlist
from wacor.liberty.reader import read_back
from wacor.signoff import offgrid
from wacor.signoff.refs import reference
from wacor.signoff.refs.reffunction import state_tag
from cases.hdll_cases import hdll_kit, timing_spans  # noqa: F401 (a fixture)

HDLL = "sky130_fd_sc_hdll"
XOR2 = f"{HDLL}__xor2_1"
A21OI = f"{HDLL}__a21oi_1"
SAMPLE = Path(__file__).resolve().parent / "cases" / "hdll_offgrid_tt.lib"
# each group of the sample: (cell, related_pin, when) -> the state the reference reads
# from it (hdll's `when` names every other input)
STATES = {(XOR2, "A", "(!B)"): {"B": 0}, (XOR2, "A", "(B)"): {"B": 1},
          (XOR2, "B", "(!A)"): {"A": 0}, (XOR2, "B", "(A)"): {"A": 1},
          (A21OI, "A1", "(A2&!B1)"): {"A2": 1, "B1": 0},
          (A21OI, "A2", "(A1&!B1)"): {"A1": 1, "B1": 0},
          (A21OI, "B1", "(!A1&!A2)"): {"A1": 0, "A2": 0},
          (A21OI, "B1", "(!A1&A2)"): {"A1": 0, "A2": 1},
          (A21OI, "B1", "(A1&!A2)"): {"A1": 1, "A2": 0}}
OUT = {XOR2: "X", A21OI: "Y"}
# two of offgrid's fixed points (fewer runs; both coordinates differ)
FRACTIONS = offgrid.OFFGRID_FRACTIONS[:2]
N = len(FRACTIONS)


@pytest.fixture(scope="module")
def work(tmp_path_factory):
    return tmp_path_factory.mktemp("offgrid_hdll")


@pytest.fixture(scope="module")
def sim(kit, hdll_kit, models, work):
    """The reference's simulator, as sign-off binds it (stage.check_offgrid)."""
    nets = {c: cell_netlist(kit, HDLL, c, "extracted", work / "nets").path for c in OUT}
    return reference.reference_simulator(models, nets, hdll_kit, work / "ref",
                                         reference.functions_of(SAMPLE),
                                         pg_pins=reference.pg_pins_of(SAMPLE), n_workers=2)


@pytest.fixture(scope="module")
def clean(sim, work):
    return offgrid.check_offgrid(SAMPLE, sim, work / "sta", fractions=FRACTIONS)


# ------------------------------------------------------------------ which pairs, data only
def test_when_groups_are_read_by_the_reference():
    """xor2_1's two pairs and a21oi_1 B1->Y are held by `when` (a21oi_1's A1 and A2
    have one group each: the pair is the group), each group in the one state its
    `when` names (the reference's reading); without `when` (hd) no pair is, and a pair
    whose groups share a state is not (refarcs' rule: a run cannot tell them apart)."""
    cells = {c.name: c for c in read_back(SAMPLE).cells}
    assert sorted(cells) == sorted(OUT)
    held = {}
    for name, cell in cells.items():
        got = offgrid.when_groups(cell)
        for (rp, pin), gs in got.items():
            arcs = [a for a in cell.arcs if (a.related_pin, a.pin) == (rp, pin)]
            # in the cell's order: index = position in the pair
            assert [g.when for g in gs] == [a.when for a in arcs]
            assert [g.index for g in gs] == list(range(len(arcs)))
            held.update({(name, rp, g.when): g.states for g in gs})
    assert held == {k: [v] for k, v in STATES.items() if k[1] in ("A", "B", "B1")}
    cell = cells[XOR2]
    hd_like = dataclasses.replace(cell, arcs=[dataclasses.replace(a, when="", sdf_cond="")
                                              for a in cell.arcs])
    assert offgrid.when_groups(hd_like) == {}
    # both A groups under `when (B)`: one state each, the same one -> A->X left out
    shared = dataclasses.replace(cell, arcs=[
        dataclasses.replace(a, when="(B)") if a.related_pin == "A" else a
        for a in cell.arcs])
    assert sorted(offgrid.when_groups(shared)) == [("B", "X")]


# ------------------------------------------------------------------ review points
O22AI = f"{HDLL}__o22ai_1"
SAMPLES = Path(__file__).resolve().parent.parent / "samples"


def _own_tables(cell, arc, points):
    """A 'direct run' that is the group's own tables (OpenSTA's reading of them is
    then exact): what reaches which group is under test here, not the values."""
    tabs = (arc.cell_rise, arc.cell_fall, arc.rise_transition, arc.fall_transition)
    return [tuple(offgrid.bilinear(t, s, c) for t in tabs) for s, c in points]


@pytest.mark.parametrize("corner", ["tt", "epSS", "epFF", "epFS", "epSF"])
def test_review_points_reach_every_when_group_at_every_corner(corner, tmp_path):
    """The committed hdll library of each corner (the kit's 7x7 grids): a21oi_1 B1's
    and o22ai_1 B1's review points are run on the pair and on each of its `when`
    groups (the review found them on one group: every group is held there), on no
    other arc; OpenSTA only (the direct runs are the tables themselves)."""
    lib = whole_sample(HDLL, corner)
    res = offgrid.check_offgrid(lib, _own_tables, tmp_path, cells=[A21OI, O22AI])
    assert res.ok, res.summary()["misses"]
    review = [p for p in res.points if p.source == offgrid.REVIEW]
    got = sorted((p.cell, p.related_pin, p.when, p.slew_ns, p.load_pf) for p in review)
    want = []
    for (cell, rp), pts in offgrid.REVIEW_POINTS.items():
        if cell in (A21OI, O22AI):
            arcs = [a for c in read_back(lib).cells if c.name == cell
                    for a in c.arcs if a.related_pin == rp]
            whens = [a.when for a in arcs]
            assert len(whens) == 3, whens
            # each placed on an odd 32nd of its interval of the pair's lines (offgrid)
            i1 = sorted({x for a in arcs for t in (a.cell_rise, a.cell_fall) for x in t.index_1})
            i2 = sorted({x for a in arcs for t in (a.cell_rise, a.cell_fall) for x in t.index_2})
            want += [(cell, rp, w, offgrid.snap(r.slew_ns, i1), offgrid.snap(r.load_pf, i2))
                     for w in [""] + whens for r in pts]
    assert got == sorted(want)
    assert res.review_outside == []


# ------------------------------------------------------------------ every group alone
def _at(points, p, **kw):
    """The points of p's cell and pair at p's (slew, load) that match kw."""
    return [q for q in points if (q.cell, q.related_pin, q.slew_ns, q.load_pf)
            == (p.cell, p.related_pin, p.slew_ns, p.load_pf)
            and all(getattr(q, k) == v for k, v in kw.items())]


def test_every_when_group_is_checked_alone_in_its_own_state(clean, work):
    res = clean
    # xor2_1: 2 pairs x (the pair + its 2 groups); a21oi_1: A1, A2 (one group, the
    # pair) and B1 (the pair + its 3 groups); N points each, 4 values x 2 checks
    assert len(res.points) == (2 * 3 + 2 + 4) * N
    assert len(res.results) == 8 * len(res.points)
    groups = [p for p in res.points if p.when]
    seen = {}
    for p in groups:
        seen[(p.cell, p.related_pin, p.when)] = seen.get((p.cell, p.related_pin, p.when),
                                                         0) + 1
    assert seen == {k: N for k in STATES if k[1] in ("A", "B", "B1")}
    assert all(p.sense for p in groups)       # .sense: the group's own declared sense
    assert all(" group when " in g.where for p in groups for g in p.gates)
    # the direct runs were made in each group's own state, and in no other (one folder
    # a state; the batches' decks beside them, each point's block naming its state)
    for cell, pin in OUT.items():
        runs = {d.name for d in (work / "ref" / cell).iterdir() if d.name != "batches"}
        assert runs == {f"{rp}-{pin}_{state_tag(s)}" for (c, rp, _), s in STATES.items()
                        if c == cell}, cell
    # each group point is OpenSTA's edge of THAT group (its own table's value, far
    # from another group's), the direct runs of its own state differ as much, and
    # the pair is the largest of its groups
    for p in groups:
        others = [q for q in _at(groups, p) if q.when != p.when]
        (pair,) = _at(res.points, p, sense="")
        assert all(g.ok and g.value < 1e-2 for g in p.gates if g.gate == "point")
        # xor2: a positive and a negative group, delay_fall 2-4x apart; a21oi B1: the
        # slowest and fastest state's delay_rise ~1.5x apart
        key, far = ("delay_fall", 2.0) if p.cell == XOR2 else ("delay_rise", 1.3)
        for what in ("sta", "direct"):
            vals = [getattr(q, what)[key] for q in [p] + others]
            assert max(vals) > far * min(vals), (p.cell, p.related_pin, what, vals)
        for k in p.sta:
            assert pair.sta[k] == pytest.approx(max(q.sta[k] for q in [p] + others),
                                                rel=1e-6)
    # a21oi_1 B1's review point lies outside the sample's one-gap grid: not run, named
    assert not [p for p in res.points if p.source == offgrid.REVIEW]
    assert res.review_outside == [(A21OI, "B1", r.slew_ns, r.load_pf)
                                  for r in offgrid.REVIEW_POINTS[(A21OI, "B1")]]
    assert res.summary()["review_points_outside_table"] == [
        {"cell": A21OI, "related_pin": "B1", "slew_ns": 0.7936, "load_pf": 0.00136}]
    misses = [str(g) for g in res.results if not g.ok]
    w = max((g for p in groups for g in p.gates if g.gate == "interpolated"),
            key=lambda g: g.value)
    print(f"hdll off-grid, each when group alone: worst {w.value:.3f} of the bound "
          f"({w.where})")
    assert not misses, "\n".join(misses)


# ------------------------------------------------------------------ a planted fault
def swap_tables(text: str, related_pin: str, when_a: str, when_b: str) -> str:
    """Two groups' four tables exchanged; related_pin, sense, when, sdf_cond stay."""
    def find(when):
        hits = [(a, b) for a, b in timing_spans(text)
                if f'related_pin : "{related_pin}";' in text[a:b]
                and f'when : "{when}";' in text[a:b]]
        assert len(hits) == 1, when
        return hits[0]
    (a0, a1), (b0, b1) = sorted([find(when_a), find(when_b)])
    blk_a, blk_b = text[a0:a1], text[b0:b1]
    ta, tb = blk_a[blk_a.index("cell_rise ("):], blk_b[blk_b.index("cell_rise ("):]
    return (text[:a0] + blk_a.replace(ta, tb) + text[a1:b0] + blk_b.replace(tb, ta)
            + text[b1:])


@pytest.mark.parametrize("cell,rp,when_a,when_b,least", [
    # the brief's fault: a positive and a negative group (2-4x apart)
    (XOR2, "A", "(!B)", "(B)", 3.0),
    # three negative groups: no sense tells them apart, only their `when`; the
    # fastest and the slowest state's tables (delay_rise ~1.5x apart)
    (A21OI, "B1", "(!A1&!A2)", "(A1&!A2)", 3.0),
])
def test_swapped_when_groups_are_caught_by_value_on_those_groups(clean, sim, work, cell,
                                                                 rp, when_a, when_b, least):
    """Two `when` groups of one pair with their tables exchanged. The pair as OpenSTA
    combines it is the same number (both tables are still there; off-grid both input
    edges share one slew), so only the groups held alone miss: by value (gate
    `interpolated`), on exactly those two groups; every other pair and group, and
    OpenSTA's reading of the tables as written (sta vs table), still pass."""
    assert clean.ok
    text = SAMPLE.read_text()
    bad = work / f"swap_{rp}" / SAMPLE.name
    bad.parent.mkdir(parents=True, exist_ok=True)
    bad.write_text(swap_tables(text, rp, when_a, when_b))
    assert bad.read_text() != text
    res = offgrid.check_offgrid(bad, sim, work / f"swap_{rp}" / "sta", fractions=FRACTIONS)
    misses = [g for g in res.results if not g.ok]
    assert misses, "swapped when groups not caught"
    pair = f"{cell} {rp}->{OUT[cell]} "
    for g in misses:
        assert g.gate == "interpolated" and g.where.startswith(pair), str(g)
        assert " group when " in g.where, str(g)
    assert {g.where.split(" group when ")[1].split()[0] for g in misses} == {when_a, when_b}
    assert all(g.ok for p in res.points if not p.when for g in p.gates)      # the pairs
    assert all(g.ok for p in res.points if p.when not in (when_a, when_b) for g in p.gates)
    assert all(g.ok for g in res.results if g.gate == "point")              # sta = table
    worst = max(g.value for g in misses)
    print(f"{pair}swapped {when_a}/{when_b}: {len(misses)} misses, worst {worst:.1f}x "
          f"the bound")
    assert worst > least
