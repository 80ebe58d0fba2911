"""Off-grid check: fixed points strictly between grid points, in the first and the last
interval of both indices on every arc of the kit's hd and hdll grids, and the review
points (offgrid_points) on exactly their arcs at every corner; OpenSTA's interpolated
delay and slew against a direct reference, held to gates.interpolated (the
specification's point bound max(5 %, 2 ps) on every arc), and against our own
bilinear reading of the same table with gates.point; cases just inside and just past
each kind of bound on each side; bilinear itself against hand-computed values; the
result's worst values (largest, in either order; none: OffGridError).

The direct reference here is the synthetic model itself (bilinear, so OpenSTA's
interpolation is exact at any point), which lets each bound be approached by a
hair; the char stage's simulate_arc_points plugs in through char_simulator."""
import math
from pathlib import Path

import pytest

from cases import synthetic
from cases.liberty_cut import whole_sample
from wacor.core import gates
from wacor.core.records import Table2D
from wacor.signoff import offgrid
from wacor.signoff.offgrid_points import REVIEW_POINTS, ReviewPoint
from wacor.liberty import writer as liberty
from wacor.liberty.faults import arc_groups
from wacor.liberty.kitlib import DELAY_TABLES, kit_liberty_path, read_kit_library
from wacor.liberty.reader import read_back

LIB = "sky130_fd_sc_hd"
SAMPLES = Path(__file__).resolve().parent.parent / "samples"
CORNERS = ("tt", "epSS", "epFF", "epFS", "epSF")



def _model(tab, s, c):
    """The synthetic table as the function it samples (linear in slew and load)."""
    i1, i2, v = tab.index_1, tab.index_2, tab.values
    ds = (v[1][0] - v[0][0]) / (i1[1] - i1[0])
    dc = (v[0][1] - v[0][0]) / (i2[1] - i2[0])
    return v[0][0] + ds * (s - i1[0]) + dc * (c - i2[0])


def simulator(recs, change=lambda v: v):
    """A 'direct run' from the model behind `recs`; change() perturbs its answer."""
    by = {(c.name, a.related_pin, a.pin): a for c in recs for a in c.arcs}

    def simulate(cell, arc, points):
        a = by[(cell, arc.related_pin, arc.pin)]
        assert arc.timing_sense == "negative_unate"
        out = []
        for s, c in points:   # both input edges at slew s
            out.append(tuple(change(_model(getattr(a, t), s, c)) for t in DELAY_TABLES))
        return out
    return simulate


def _log_share(v: float, grid: list[float]) -> float:
    """How far v lies from the nearer of the two grid points around it, as a share of
    the log gap between them (independent computation)."""
    (k,) = [k for k in range(len(grid) - 1) if grid[k] < v < grid[k + 1]]
    a, b = math.log(grid[k]), math.log(grid[k + 1])
    return min(math.log(v) - a, b - math.log(v)) / (b - a)


def test_points_are_strictly_between_grid_points(kitlib):
    """At least offgrid's margin (5 % of the local log gap) from every grid point, on
    the kit's grid and on CI's 3x3 subset of it."""
    for name in synthetic.CELLS:
        s, c = kitlib.cells[name].grid()
        for grid_s, grid_c in ((s, c), ([s[0], s[3], s[6]], [c[0], c[3], c[6]])):
            pts = offgrid.offgrid_points(grid_s, grid_c)
            assert len(pts) == len(offgrid.OFFGRID_FRACTIONS)
            for ps, pc in pts:
                assert _log_share(ps, grid_s) > offgrid.OFFGRID_MARGIN, (name, ps)
                assert _log_share(pc, grid_c) > offgrid.OFFGRID_MARGIN, (name, pc)


def test_a_point_on_the_grid_is_refused():
    with pytest.raises(offgrid.OffGridError):
        offgrid.offgrid_points([0.01, 0.1, 1.0], [0.001, 0.01, 0.1], fractions=((0.5, 0.25),))
    with pytest.raises(offgrid.OffGridError):     # past the span
        offgrid.offgrid_points([0.01, 0.1, 1.0], [0.001, 0.01, 0.1], fractions=((1.2, 0.25),))


def test_a_point_near_a_grid_point_is_placed_on_an_odd_32nd():
    """A fraction 1 % of the log gap from a grid point ends 3/32 of the gap inside (at
    either end); one mid-way ends on 15/32; each is an odd 32nd of its interval."""
    (pt,) = offgrid.offgrid_points([0.01, 0.1, 1.0], [0.001, 0.01, 0.1],
                                   fractions=((0.505, 0.25),))
    assert math.log10(pt[0] / 0.1) == pytest.approx(3 / 32)
    assert math.log10(pt[1] / 0.001) == pytest.approx(15 / 32)
    (pt,) = offgrid.offgrid_points([0.01, 0.1, 1.0], [0.001, 0.01, 0.1],
                                   fractions=((0.495, 0.995),))
    assert math.log10(pt[0] / 0.01) == pytest.approx(29 / 32)
    assert math.log10(pt[1] / 0.01) == pytest.approx(29 / 32)


# ------------------------------------------------------------------ the kit's own grids
def _segment(v: float, grid: list[float]) -> int:
    """The interval of `grid` v lies strictly inside (independent computation)."""
    (k,) = [k for k in range(len(grid) - 1) if grid[k] < v < grid[k + 1]]
    return k


@pytest.fixture(scope="module")
def samples():
    """The committed libraries, every corner of hd and hdll: {(library, corner): cells}."""
    return {(lib, lc): read_back(whole_sample(lib, lc)).cells
            for lib in ("sky130_fd_sc_hd", "sky130_fd_sc_hdll") for lc in CORNERS}


def _pairs(cells):
    """(cell, related pin, pin, the pair's table index_1, index_2) of every arc."""
    for cell in cells:
        for (rp, pin), arcs in arc_groups(cell).items():
            tab = next(t for a in arcs for t in (a.cell_rise, a.cell_fall) if t is not None)
            yield cell.name, rp, pin, tab.index_1, tab.index_2


@pytest.mark.parametrize("lib", ["sky130_fd_sc_hd", "sky130_fd_sc_hdll"])
def test_points_cover_the_first_and_last_interval_of_both_axes_on_every_arc(samples, lib,
                                                                              kit):
    """On the kit's geometric 7-point grids (slew 0.01 ... 1.5 ns, load 0.0005 pF ...
    max_capacitance) of every arc of every cell, which every written table holds (the
    adaptive index adds lines between them): points in the first (0-1) and the last
    (5-6) interval of the kit's slew and load index, points in its middle intervals,
    the last slew interval near its log middle at a small and a large load, at most six
    fixed-fraction points, none on a line of the written table."""
    assert len(offgrid.OFFGRID_FRACTIONS) <= 6
    cells = samples[(lib, "tt")]
    klib = read_kit_library(kit_liberty_path(kit, lib), [c.name for c in cells])
    n = 0
    for cell, rp, pin, idx_s, idx_c in _pairs(cells):
        slews, loads = klib.cells[cell].grid()
        assert len(slews) == 7 and len(loads) == 7, (cell, rp)
        assert set(slews) <= set(idx_s) and set(loads) <= set(idx_c), (cell, rp)
        assert slews[0] == pytest.approx(0.01) and slews[-1] == pytest.approx(1.5)
        pts, outside = offgrid.arc_points(cell, rp, idx_s, idx_c)
        assert outside == []
        fixed = [(s, c) for s, c, src in pts if src == offgrid.FRACTION]
        assert len(fixed) == len(offgrid.OFFGRID_FRACTIONS)
        for s, c, _ in pts:
            assert _log_share(s, idx_s) > offgrid.OFFGRID_MARGIN, (cell, rp, s)
            assert _log_share(c, idx_c) > offgrid.OFFGRID_MARGIN, (cell, rp, c)
        seg = [(_segment(s, slews), _segment(c, loads)) for s, c in fixed]
        assert {0, 5} <= {i for i, _ in seg} and {0, 5} <= {j for _, j in seg}, (cell, rp)
        assert any(0 < i < 5 and 0 < j < 5 for i, j in seg), (cell, rp)
        last = [j for i, j in seg if i == 5]
        assert min(last) <= 1 and max(last) == 5, (cell, rp)         # small, large load
        for s, _ in fixed:
            if _segment(s, slews) == 5:        # near the middle of the gap in log space
                share = math.log(s / slews[5]) / math.log(slews[6] / slews[5])
                assert 0.4 < share < 0.6, (cell, rp, s)
        n += 1
    assert n >= 16, n


# the review draws' points as the issue lists them (written out here, not read from
# offgrid_points): (cell, related pin) -> (slew ns, load pF)
REVIEW = {("sky130_fd_sc_hd__nand3_1", "A"): {(0.9614, 0.00221)},
          ("sky130_fd_sc_hd__inv_8", "A"): {(0.8223, 0.00385), (0.8069, 0.57649)},
          ("sky130_fd_sc_hd__a21oi_1", "B1"): {(0.7548, 0.00395), (0.9348, 0.00845)},
          ("sky130_fd_sc_hdll__inv_8", "A"): {(0.3937, 0.03532), (1.2168, 0.44505),
                                              (0.8930, 0.25895)},
          ("sky130_fd_sc_hdll__a21oi_1", "B1"): {(0.7936, 0.00136)},
          ("sky130_fd_sc_hdll__o22ai_1", "B1"): {(1.0264, 0.00125)}}


def test_review_points_on_exactly_their_arcs_at_every_corner(samples):
    """Every committed corner of hd and hdll: each review point on its own arc (cell
    and related pin, every output), in no other arc and no other library, strictly off
    that library's grid, none outside its span."""
    assert {k: {(r.slew_ns, r.load_pf) for r in v} for k, v in REVIEW_POINTS.items()} \
        == REVIEW
    for (lib, lc), cells in samples.items():
        got: dict[tuple[str, str], set] = {}
        want: dict[tuple[str, str], set] = {}
        for cell, rp, pin, slews, loads in _pairs(cells):
            pts, outside = offgrid.arc_points(cell, rp, slews, loads)
            assert outside == [], (lib, lc, cell, rp)
            rev = {(s, c) for s, c, src in pts if src == offgrid.REVIEW}
            for s, c in rev:
                assert _log_share(s, slews) > offgrid.OFFGRID_MARGIN, (lc, cell, s)
                assert _log_share(c, loads) > offgrid.OFFGRID_MARGIN, (lc, cell, c)
            if rev:
                got[(cell, rp)] = rev
            if (cell, rp) in REVIEW:     # each placed on its interval's odd sixteenth
                want[(cell, rp)] = {(offgrid.snap(s, slews), offgrid.snap(c, loads))
                                    for s, c in REVIEW[(cell, rp)]}
        assert set(want) == {k for k in REVIEW if k[0].startswith(f"{lib}__")}, (lib, lc)
        assert got == want, (lib, lc)


def test_a_review_point_on_the_grid_is_refused():
    slews, loads = [0.01, 0.1, 1.0], [0.001, 0.01, 0.1]
    for s, c in ((0.1, 0.003), (0.3, 0.01), (0.1 * 1.00005, 0.003)):    # on, on, within 0.01 %
        table = {("x__c", "A"): (ReviewPoint(s, c, "test"),)}
        with pytest.raises(offgrid.OffGridError, match="review point"):
            offgrid.review_points("x__c", "A", slews, loads, table)
        with pytest.raises(offgrid.OffGridError, match="review point"):
            offgrid.arc_points("x__c", "A", slews, loads, review=table)
    # strictly between: run, on the odd sixteenth of its interval nearest to it; past
    # the span (a sub-grid library): not run, named
    table = {("x__c", "A"): (ReviewPoint(0.3, 0.003, "t"), ReviewPoint(3.0, 0.003, "t"))}
    near = (offgrid.snap(0.3, slews), offgrid.snap(0.003, loads))
    assert near == pytest.approx((10 ** (-1 + 15 / 32), 10 ** (-3 + 15 / 32)))
    assert offgrid.review_points("x__c", "A", slews, loads, table) == ([near], [(3.0, 0.003)])
    assert offgrid.review_points("x__c", "B", slews, loads, table) == ([], [])
    pts, outside = offgrid.arc_points("x__c", "A", slews, loads, review=table)
    assert pts[-1] == (*near, offgrid.REVIEW) and outside == [(3.0, 0.003)]


def test_a_review_point_on_a_pin_without_arcs_is_refused(lib_and_recs, tmp_path):
    p, recs = lib_and_recs
    table = {(INV8, "B"): (ReviewPoint(0.3, 0.003, "test"),)}
    with pytest.raises(offgrid.OffGridError, match="related pin"):
        offgrid.check_offgrid(p, simulator(recs), tmp_path, cells=[INV8], review=table)


# ------------------------------------------------------------------ bilinear, by hand
def test_bilinear_against_hand_computed_values():
    """A table whose four corners differ in every cell, so the twist term (v11 - v10 -
    v01 + v00) is not zero: a point off the grid in both axes, one in the last
    interval, one past the last index of both (extrapolation from the last cell)."""
    tab = Table2D([1.0, 2.0, 4.0], [10.0, 30.0], [[1.0, 2.0], [3.0, 7.0], [4.0, 12.0]])
    # first cell: ts 0.5, tc 0.25; at load 10: 2.0, at 30: 4.5 -> 2.0 + 0.25 * 2.5
    assert offgrid.bilinear(tab, 1.5, 15.0) == pytest.approx(2.625, abs=1e-12)
    # (without the twist term it would be 2.25: the test tells them apart)
    # last interval: ts 0.5, tc 0.75; at 10: 3.5, at 30: 9.5 -> 3.5 + 0.75 * 6
    assert offgrid.bilinear(tab, 3.0, 25.0) == pytest.approx(8.0, abs=1e-12)
    # past the end: ts 2.0, tc 1.5 on the last cell; at 10: 3 + 2 * 1 = 5, at 30:
    # 7 + 2 * 5 = 17 -> 5 + 1.5 * 12
    assert offgrid.bilinear(tab, 6.0, 40.0) == pytest.approx(23.0, abs=1e-12)
    # on a grid point: the table's own value
    assert offgrid.bilinear(tab, 2.0, 30.0) == pytest.approx(7.0, abs=1e-12)


# ------------------------------------------------------------------ the worst values
def _pt(cell, ratio, source=offgrid.FRACTION):
    """A checked point whose direct-run gate and point ratio are `ratio`, its
    sta-vs-table gate a tenth of it."""
    g = [gates.GateResult("point", f"{cell} t", ratio / 10, 1.0, True),
         gates.GateResult("interpolated", f"{cell} d", ratio, 1.0, ratio <= 1.0)]
    return offgrid.OffGridPoint(cell, "A", "Y", 0.3, 0.003, {"delay_rise": 1.0},
                                {"delay_rise": 1.0}, g, {"delay_rise": 1.0},
                                {"delay_rise": ratio}, source=source)


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_is_the_largest_in_either_order(order):
    pts = [_pt("c__a", 0.3), _pt("c__a", 1.7, offgrid.REVIEW), _pt("c__b", 0.9),
           _pt("c__b", 0.2)][::order]
    res = offgrid.OffGridResult(Path("x.lib"), pts)
    assert res.worst.value == 1.7 and res.worst.where == "c__a d"
    assert res.worst_of_point_bound() == 1.7
    assert res.worst_by_cell() == {"c__a": {"of_point_bound": 1.7,
                                            "review_of_point_bound": 1.7},
                                   "c__b": {"of_point_bound": 0.9}}
    s = res.summary()
    assert not s["ok"] and s["worst"]["ratio_of_allowed"] == 1.7
    assert s["worst_of_point_bound"] == 1.7
    assert [(r["cell"], r["of_point_bound"], r["ok"]) for r in s["review_points"]] == [
        ("c__a", 1.7, False)]


def test_an_empty_result_raises():
    res = offgrid.OffGridResult(Path("x.lib"), [])
    for what in (lambda: res.worst, res.worst_by_cell, res.worst_of_point_bound,
                 res.summary):
        with pytest.raises(offgrid.OffGridError, match="no off-grid points"):
            what()


@pytest.fixture(scope="module")
def lib_and_recs(kitlib, tmp_path_factory):
    recs = synthetic.cells({n: kitlib.cells[n].grid() for n in synthetic.CELLS})
    p = tmp_path_factory.mktemp("lib") / "sky130_fd_sc_hd__epSS_025C_1v80.lib"
    liberty.write_liberty(p, kitlib.header, recs, "epSS", LIB, kitlib.cells)
    return p, recs


INV8, NAND3 = "sky130_fd_sc_hd__inv_8", "sky130_fd_sc_hd__nand3_1"


def _sources(res):
    return sorted((p.cell, p.related_pin, p.slew_ns, p.load_pf, p.source)
                  for p in res.points)


def test_exact_reference_passes(lib_and_recs, tmp_path):
    p, recs = lib_and_recs
    res = offgrid.check_offgrid(p, simulator(recs), tmp_path)
    n = len(offgrid.OFFGRID_FRACTIONS)
    # 4 arcs x n points, + the review points of nand3_1 A (1) and inv_8 A (2);
    # x 4 values x (vs table, vs direct)
    assert len(res.points) == 4 * n + 3 and len(res.results) == 8 * len(res.points)
    review = [q for q in res.points if q.source == offgrid.REVIEW]
    grids = {c.name: (c.arcs[0].cell_rise.index_1, c.arcs[0].cell_rise.index_2)
             for c in recs}
    assert sorted((q.cell, q.related_pin, q.slew_ns, q.load_pf) for q in review) == sorted(
        (c, rp, offgrid.snap(r.slew_ns, grids[c][0]), offgrid.snap(r.load_pf, grids[c][1]))
        for (c, rp), pts in REVIEW_POINTS.items() if c in (INV8, NAND3) for r in pts)
    assert all(" review point " in g.where for q in review for g in q.gates)
    # exact reference: only the writer's 10 digits and OpenSTA's 32-bit floats
    # (~1e-7 relative) remain, against a bound of 5 %: well under 1e-3 of it
    assert res.ok and res.worst.value < 1e-3
    s = res.summary()
    assert s["ok"] and s["worst_of_point_bound"] < 1e-3
    assert not [k for k in s if "brief" in k]
    assert len(s["review_points"]) == 3 and all(r["ok"] for r in s["review_points"])
    assert s["review_points_outside_table"] == []
    assert set(s["worst_by_cell"]) == {INV8, NAND3}
    assert all(v["review_of_point_bound"] < 1e-3 for v in s["worst_by_cell"].values())


def test_review_points_run_at_every_corner(kitlib, lib_and_recs, tmp_path):
    """The same records written as a tt library: the same points, review points
    included, as at epSS (they are keyed by cell and related pin, not by corner), and
    the simulator is asked for each review point on its own arc only."""
    p, recs = lib_and_recs
    asked = []
    sim = simulator(recs)

    def recording(cell, arc, points):
        asked.extend((cell, arc.related_pin, s, c) for s, c in points)
        return sim(cell, arc, points)
    recs_tt = synthetic.cells({n: kitlib.cells[n].grid() for n in synthetic.CELLS},
                              corner="tt")
    tt = liberty.write_liberty(tmp_path / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib",
                               kitlib.header, recs_tt, "tt", LIB, kitlib.cells)
    got = {lc: offgrid.check_offgrid(lib, recording, tmp_path / lc)
           for lc, lib in (("tt", tt), ("epSS", p))}
    assert _sources(got["tt"]) == _sources(got["epSS"])
    for (cell, rp), pts in REVIEW_POINTS.items():
        slews, loads = kitlib.cells[cell].grid() if cell in kitlib.cells else ([1], [1])
        for r in pts:
            at = ((offgrid.snap(r.slew_ns, slews), offgrid.snap(r.load_pf, loads))
                  if cell in kitlib.cells else (r.slew_ns, r.load_pf))
            hits = {(a[0], a[1]) for a in asked if (a[2], a[3]) == at}
            assert hits == ({(cell, rp)} if cell in (INV8, NAND3) else set()), (cell, r)


# the point bound max(5 %, 2 ps) on every arc (inv_8 too: no wider class), each term
# just inside and just past on each side:
# reference = OpenSTA / (1 +- e): relative error e against the reference;
# reference = OpenSTA -+ d on values below 40 ps: the 2 ps bound
POINT_TERMS = [
    ("relative", lambda v: v / 1.0498, True), ("relative", lambda v: v / 1.0502, False),
    ("relative", lambda v: v / 0.9502, True), ("relative", lambda v: v / 0.9498, False),
    ("absolute", lambda v: v - 0.00199, True), ("absolute", lambda v: v - 0.00201, False),
    ("absolute", lambda v: v + 0.00199, True), ("absolute", lambda v: v + 0.00201, False),
]


@pytest.mark.parametrize("name", [INV8, NAND3])
@pytest.mark.parametrize("kind,change,ok", POINT_TERMS)
def test_point_gate_just_inside_and_past_each_bound(name, kind, change, ok, kitlib, tmp_path):
    grid = {name: kitlib.cells[name].grid()}
    recs = synthetic.cells(grid, scale=3.0 if kind == "relative" else 0.05)
    p = tmp_path / "x.lib"
    liberty.write_liberty(p, kitlib.header, recs, "epSS", LIB, kitlib.cells)
    res = offgrid.check_offgrid(p, simulator(recs, change), tmp_path / "w")
    vals = [v for pt in res.points for v in pt.sta.values()]
    # spec: the two terms cross at 40 ps (5 % of 40 ps = 2 ps); every value well to
    # one side of it, so only one kind of bound is in play
    if kind == "relative":
        assert min(vals) > 0.045          # 5 % of the reference > 2 ps everywhere
    else:
        assert max(vals) < 0.035          # 2 ps > 5 % everywhere
    assert res.ok == ok
    interp = [g for g in res.results if g.gate == "interpolated"]
    assert len(interp) == len(res.results) // 2
    # OpenSTA always equals our own interpolation of the table it read (float32 noise)
    assert all(g.ok and g.value < 1e-2 for g in res.results if g.gate == "point")
    if not ok:      # placed 2e-4 past the bound: every point past it, by that hair
        assert all(1.0 < g.value < 1.01 for g in interp)


def test_limited_to_named_cells(lib_and_recs, tmp_path):
    p, recs = lib_and_recs
    res = offgrid.check_offgrid(p, simulator(recs), tmp_path,
                                cells=["sky130_fd_sc_hd__inv_8"])
    assert {pt.cell for pt in res.points} == {"sky130_fd_sc_hd__inv_8"}
    with pytest.raises(offgrid.OffGridError):
        offgrid.check_offgrid(p, simulator(recs), tmp_path, cells=["nope"])


def test_char_simulator_plugs_in(kit, kitlib, tmp_path):
    """The char stage's direct-point simulation bound by char_simulator: one off-grid
    point of inv_8 with the kit's combined tt models and the extracted netlist,
    against the independent reference (wacor.signoff.refs.reference: its own deck and
    .meas) on the same models, netlist and point, held to the point bound (spec:
    max(5 %, 2 ps)): same edges, same order of the four values, same units. Rise and
    fall differ by far more than the bound here, so a swapped edge shows. Next to
    OpenSTA on the kit's own tt library at the same point, within the kit-table gate
    for extracted netlists (10 %, gates.kit_median's limit: kit-facts puts extracted
    netlists 5-10 % off the kit's tables)."""
    from wacor.signoff.tools import sta
    from wacor.signoff.refs import reference
    from wacor.char import sources as char_sources
    from wacor.char.extract import cell_netlist
    name = "sky130_fd_sc_hd__inv_8"
    deck = char_sources.build_kit_combined_deck(kit, tmp_path / "models")
    sim = offgrid.char_simulator(deck, "extracted", kitlib.header, tmp_path / "sim")
    arc = next(t for t in kitlib.cells[name].timings if t.related_pin == "A")
    (pt,) = offgrid.offgrid_points(*kitlib.cells[name].grid(), fractions=((0.42, 0.42),))
    (direct,) = sim(name, arc, [pt])
    nets = {name: cell_netlist(kit, LIB, name, "extracted", tmp_path / "nets").path}
    ref_sim = reference.reference_simulator(deck, nets, kitlib.header, tmp_path / "ref",
                                            {name: {"Y": "!A"}},
                                            pg_pins={name: kitlib.cells[name].pg_pins})
    (ref,) = ref_sim(name, arc, [pt])
    for what, have, want in zip(DELAY_TABLES, direct, ref):
        assert gates.point(have, want, what).ok, (what, have, want)
    assert not gates.point(direct[0], direct[1], "rise vs fall").ok      # cell_rise/fall
    got = sta.cell_timing(kit_liberty_path(kit, LIB), name, ["A"], ["Y"],
                          [sta.ArcQuery("A", "Y", pt[0], pt[0], pt[1])], tmp_path / "sta")
    v = got.values[0]
    for have, want in zip((v.delay_rise, v.delay_fall, v.slew_rise, v.slew_fall), direct):
        assert abs(gates.relative_error(have, want)) <= gates.KIT_MEDIAN_EXTRACTED, (have, want)


# ------------------------------------------------------------------ two senses, one pair
XOR2 = "sky130_fd_sc_hd__xor2_1"
POS, NEG = "positive_unate", "negative_unate"


def _lin(slews, loads, d0, ks, r):
    from wacor.core.records import Table2D
    return Table2D(list(slews), list(loads), [[d0 + ks * s + r * c for c in loads]
                                              for s in slews])


def _xor2_records(grid):
    """xor2_1 with made-up linear tables: each pin's negative group 1.6x slower than
    its positive one everywhere (far past the point bound), so the two groups of a
    pair are told apart by value."""
    from wacor.core.records import CellChar, PinChar, TimingArc
    slews, loads = grid
    arcs = []
    for k, rp in enumerate(("A", "B")):
        for sense, f in ((POS, 1.0), (NEG, 1.6)):
            arcs.append(TimingArc(
                rp, "X", sense,
                cell_rise=_lin(slews, loads, f * (0.03 + 0.004 * k), f * 0.3, f * 6.0),
                cell_fall=_lin(slews, loads, f * 0.02, f * 0.2, f * 4.0),
                rise_transition=_lin(slews, loads, f * 0.012, f * 0.1, f * 12.0),
                fall_transition=_lin(slews, loads, f * 0.009, f * 0.08, f * 8.0)))
    pins = [PinChar("A", "input", 0.0044), PinChar("B", "input", 0.0043),
            PinChar("X", "output", 0.0, "(A&!B) | (!A&B)")]
    return [CellChar(name=XOR2, area=8.76, pins=pins, arcs=arcs, netlist_kind="extracted",
                     corner="epSS")]


def _by_sense_simulator(recs):
    """A perfect direct run per timing group, keyed by its sense: the physics of the
    positive group whatever tables a library writes under that name."""
    by = {(c.name, a.related_pin, a.timing_sense): a for c in recs for a in c.arcs}

    def simulate(cell, arc, points):
        a = by[(cell, arc.related_pin, arc.timing_sense)]
        return [tuple(_model(getattr(a, t), s, c) for t in DELAY_TABLES) for s, c in points]
    return simulate


@pytest.fixture(scope="module")
def xor2_lib(kit, tmp_path_factory):
    from wacor.liberty.kitlib import read_kit_library
    kl = read_kit_library(kit_liberty_path(kit, LIB), [XOR2])
    recs = _xor2_records(kl.cells[XOR2].grid())
    p = tmp_path_factory.mktemp("xor2") / "sky130_fd_sc_hd__epSS_025C_1v80.lib"
    return liberty.write_liberty(p, kl.header, recs, "epSS", LIB, kl.cells), recs


def test_each_sense_of_a_pair_is_checked_on_its_own(xor2_lib, tmp_path):
    """xor2 A and B: the pair as OpenSTA combines it and each sense's group alone."""
    lib, recs = xor2_lib
    res = offgrid.check_offgrid(lib, _by_sense_simulator(recs), tmp_path)
    n = len(offgrid.OFFGRID_FRACTIONS)
    assert len(res.points) == 2 * n * 3                  # 2 pairs x (pair, +, -)
    assert sorted({p.sense for p in res.points}) == ["", NEG, POS]
    assert res.ok and res.worst.value < 1e-3, res.summary()["misses"]
    for p in res.points:
        if p.sense == POS:       # the group alone, not the pair's worst
            pair = next(q for q in res.points if not q.sense and
                        (q.related_pin, q.slew_ns, q.load_pf) ==
                        (p.related_pin, p.slew_ns, p.load_pf))
            assert all(pair.sta[k] > 1.5 * p.sta[k] for k in p.sta)


def test_groups_written_the_other_way_round_are_caught_only_by_the_group_check(xor2_lib,
                                                                               tmp_path):
    """xor2 A's two groups with their senses swapped: both input edges share one slew
    off-grid, so the pair's worst is the same number and the pair check passes; each
    sense's group against its own direct run misses by value (1.6x)."""
    lib, recs = xor2_lib
    text = lib.read_text()
    i = text.index('related_pin : "A";')
    j = text.index('related_pin : "B";')
    part = (text[i:j].replace('"positive_unate"', '"@@"')
            .replace('"negative_unate"', '"positive_unate"').replace('"@@"', '"negative_unate"'))
    bad = tmp_path / lib.name
    bad.write_text(text[:i] + part + text[j:])
    res = offgrid.check_offgrid(bad, _by_sense_simulator(recs), tmp_path / "w")
    misses = [g for g in res.results if not g.ok]
    assert misses
    pair_checks = [g for p in res.points if not p.sense for g in p.gates]
    assert all(g.ok for g in pair_checks)
    for g in misses:
        assert g.gate == "interpolated" and g.where.startswith(f"{XOR2} A->X ")
        assert " group " in g.where and g.value > 5, g
    # OpenSTA still reads the tables as written: the sta-vs-table checks pass
    assert all(g.ok for g in res.results if g.where.endswith("(sta vs table)"))
