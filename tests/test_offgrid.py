"""Off-grid check: fixed points strictly between grid points; OpenSTA's interpolated
delay and slew against a direct reference, held to gates.interpolated (the class
bound for interpolated points: the larger of 10 % and 4 ps, see gates.py for the
measured reason), and against our own bilinear reading of the same table with
gates.point; cases just inside and just past each kind of bound on each side.

The direct reference here is the synthetic model itself (bilinear, so OpenSTA's
interpolation is exact at any point), which lets each bound be approached by a
hair; the char stage's simulate_arc_points plugs in through char_simulator."""
import math

import pytest

from cases import synthetic
from wacor.core import gates
from wacor.signoff import offgrid
from wacor.liberty import writer as liberty
from wacor.liberty.kitlib import DELAY_TABLES, kit_liberty_path

LIB = "sky130_fd_sc_hd"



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
    with pytest.raises(offgrid.OffGridError):     # too close (within the 5 % margin)
        offgrid.offgrid_points([0.01, 0.1, 1.0], [0.001, 0.01, 0.1], fractions=((0.26, 0.49),))


@pytest.fixture(scope="module")
def lib_and_recs(kitlib, tmp_path_factory):
    recs = synthetic.cells({n: kitlib.cells[n].grid() for n in synthetic.CELLS})
    p = tmp_path_factory.mktemp("lib") / "sky130_fd_sc_hd__epSS_025C_1v80.lib"
    liberty.write_liberty(p, kitlib.header, recs, "epSS", LIB, kitlib.cells)
    return p, recs


def test_exact_reference_passes(lib_and_recs, tmp_path):
    p, recs = lib_and_recs
    res = offgrid.check_offgrid(p, simulator(recs), tmp_path)
    # 4 arcs x 4 points x 4 values x (vs table, vs direct)
    assert len(res.points) == 16 and len(res.results) == 128
    # exact reference: only the writer's 10 digits and OpenSTA's 32-bit floats
    # (~1e-7 relative) remain, against a bound of 5 %: well under 1e-3 of it
    assert res.ok and res.worst.value < 1e-3
    assert res.summary()["ok"]


INV8, NAND3 = "sky130_fd_sc_hd__inv_8", "sky130_fd_sc_hd__nand3_1"


@pytest.mark.parametrize("name,kind,change,ok", [
    # the x8 inverter class: max(10 %, 4 ps)
    # reference = OpenSTA / (1 +- e): relative error e against the reference
    (INV8, "relative", lambda v: v / 1.0998, True),
    (INV8, "relative", lambda v: v / 1.1002, False),
    (INV8, "relative", lambda v: v / 0.9002, True),
    (INV8, "relative", lambda v: v / 0.8998, False),
    # reference = OpenSTA -+ d on values below 40 ps: the 4 ps bound
    (INV8, "absolute", lambda v: v - 0.00399, True),
    (INV8, "absolute", lambda v: v - 0.00401, False),
    (INV8, "absolute", lambda v: v + 0.00399, True),
    (INV8, "absolute", lambda v: v + 0.00401, False),
    # every other arc: the point bound max(5 %, 2 ps)
    (NAND3, "relative", lambda v: v / 1.0498, True),
    (NAND3, "relative", lambda v: v / 1.0502, False),
    (NAND3, "relative", lambda v: v / 0.9502, True),
    (NAND3, "relative", lambda v: v / 0.9498, False),
    (NAND3, "absolute", lambda v: v - 0.00199, True),
    (NAND3, "absolute", lambda v: v - 0.00201, False),
    (NAND3, "absolute", lambda v: v + 0.00199, True),
    (NAND3, "absolute", lambda v: v + 0.00201, False),
])
def test_point_gate_just_inside_and_past_each_bound(name, kind, change, ok, kitlib, tmp_path):
    grid = {name: kitlib.cells[name].grid()}
    recs = synthetic.cells(grid, scale=3.0 if kind == "relative" else 0.05)
    p = tmp_path / "x.lib"
    liberty.write_liberty(p, kitlib.header, recs, "epSS", LIB, kitlib.cells)
    res = offgrid.check_offgrid(p, simulator(recs, change), tmp_path / "w")
    vals = [v for pt in res.points for v in pt.sta.values()]
    # spec: the bounds cross at 40 ps (10 % of 40 ps = 4 ps; 5 % of 40 ps = 2 ps);
    # every value well to one side of it, so only one kind of bound is in play
    if kind == "relative":
        assert min(vals) > 0.045          # 10 % of the reference > 4 ps everywhere
    else:
        assert max(vals) < 0.035          # 4 ps > 10 % everywhere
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
