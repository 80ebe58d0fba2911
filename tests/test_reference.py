"""wacor.signoff.refs.reference: the independent sign-off reference (its own deck, ngspice's `meas`,
output edges from the measured levels, side inputs from its own function evaluator;
its own STA query, Liberty reading, kit-header trip points and CDL port order).

It agrees with wacor.char's tables (nominal legacy models, extracted netlists) at
grid points; planted faults in a written Liberty are each caught by check_liberty as
a value outside its tolerance on the arc concerned (not a tool error, not only the
sense string); min for max in its query is caught by value on a library with two
timing groups for one pair; a failed point raises SpiceError naming deck and point;
the side-input rule on nand3, inv, mux2, xor2. The pieces it still shares (liberty-
parser, the model-deck writer) are shown caught elsewhere by a value when they slip.
"""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from wacor.signoff.refs import reference
from wacor.signoff import offgrid
from wacor.core import gates
from wacor.char import stage as char
from wacor.liberty import writer as liberty
from wacor.liberty import faults as lib_faults
from wacor.char.sources import ModelSource, include_line
from wacor.char.extract import cell_netlist
from wacor.signoff.refs import reffunction
from wacor.signoff.refs.reference import RefError, side_inputs
from wacor.signoff.refs import refkit, refliberty, refsta
from cases import synthetic, two_groups
from wacor.core.spice import SpiceError

LIB = "sky130_fd_sc_hd"
NAND3, INV8 = f"{LIB}__nand3_1", f"{LIB}__inv_8"
GRID = [1, 5]                  # char at slew/load indices 1 and 5 of the kit's 7x7 grid
POINTS = ((0, 0), (1, 1))      # ... which are the written 2x2 tables' (0, 0) and (1, 1)



@pytest.fixture(scope="session")
def models(hd_models):
    """The nominal deck cut to hd's bins (conftest.hd_models): this module simulates
    hd's scope cells only, and the cut deck gives the full deck's results."""
    return hd_models

@pytest.fixture(scope="module")
def work(tmp_path_factory):
    return tmp_path_factory.mktemp("reference")



@pytest.fixture(scope="module")
def nets(kit, work):
    return {c: cell_netlist(kit, LIB, c, "extracted", work / "nets").path
            for c in (NAND3, INV8)}


@pytest.fixture(scope="module")
def chars(kit, work, models):
    src = ModelSource("tt", include_line(models), models, "legacy")
    out = char.characterise([NAND3, INV8], kit, LIB, [src], ["extracted"], GRID, work, 2,
                            nets_dir=work / "nets")
    return out[("tt", "extracted")]


@pytest.fixture(scope="module")
def written(kitlib, chars, work):
    p = work / "lib" / f"{LIB}__tt_025C_1v80.lib"
    return liberty.write_liberty(p, kitlib.header, chars, "tt", LIB, kitlib.cells)


@pytest.fixture(scope="module")
def clean(written, models, nets, kitlib, work):
    return reference.check_liberty(written, models, nets, kitlib.path, work / "ref",
                                   points=POINTS)


def _check(lib: Path, models, nets, kitlib, work):
    # the same reference folder as `clean`: the points are read back, only OpenSTA runs
    return reference.check_liberty(lib, models, nets, kitlib.path, work / "ref",
                                   points=POINTS)


# ------------------------------------------------------------------ agreement
def test_reference_agrees_with_char_tables(chars, models, nets, kitlib, work):
    """Every table entry char wrote (2x2 per table, 4 arcs) against the reference run
    directly (not through OpenSTA): delay and transition of both output edges."""
    sim = reference.reference_simulator(models, nets, kitlib.path, work / "ref",
                                        reference.functions_of_cells(chars))
    worst, n, misses = 0.0, 0, []
    for cc in chars:
        for arc in cc.arcs:
            t = arc.cell_rise
            pts = [(t.index_1[i], t.index_2[j]) for i, j in POINTS]
            for (i, j), row in zip(POINTS, sim(cc.name, arc, pts)):
                for k, table in enumerate(("cell_rise", "cell_fall", "rise_transition",
                                           "fall_transition")):
                    have = getattr(arc, table).values[i][j]
                    r = gates.point(have, row[k], f"{cc.name} {arc.related_pin} {table} "
                                                  f"[{i}][{j}]")
                    n += 1
                    worst = max(worst, r.value)
                    if not r.ok:
                        misses.append(f"{r}: char {have:.5g}, reference {row[k]:.5g}")
    print(f"char tables vs reference: {n} values, worst {worst:.2e} of the allowed error")
    assert n == 4 * 2 * 4
    assert not misses, "\n".join(misses)


def test_check_liberty_passes_a_correct_library(clean, chars):
    n_arcs = sum(len(c.arcs) for c in chars)
    n_inputs = sum(1 for c in chars for p in c.pins if p.direction == "input")
    kinds = {}
    for r in clean:
        kinds[r.gate] = kinds.get(r.gate, 0) + 1
    assert kinds == {"point": n_arcs * len(POINTS) * 4, "sense": n_arcs,
                     "capacitance": n_inputs}
    misses = [str(r) for r in clean if not r.ok]
    print("worst point:", max((r for r in clean if r.gate == "point"), key=lambda r: r.value))
    assert not misses, "\n".join(misses)


def test_reference_edges_and_side_inputs_are_measured(models, nets, kitlib, work):
    """nand3 A rising: the output is measured starting high and ending low; the
    sides come from the function with B and C at their non-controlling 1."""
    sides = side_inputs("(!A) | (!B) | (!C)", "A", ["A", "B", "C"])
    assert sides == {"B": 1, "C": 1}
    e = reference.simulate_edge(NAND3, nets[NAND3], models, "A", "Y", sides, "rise", 0.05,
                                0.002, kitlib.path, work / "edge")
    assert e.out_edge == "fall" and e.out_first_v > 1.7 and e.out_last_v < 0.018
    assert e.delay_ns > 0 and e.transition_ns > 0 and 0.001 < e.cap_pf < 0.005
    assert Path(e.deck).name == "ref_edge.sp"
    # A at 1, B held low: the output stays high; the related pin C never gets through
    with pytest.raises(SpiceError) as ei:
        reference.simulate_edge(NAND3, nets[NAND3], models, "C", "Y", {"A": 1, "B": 0},
                                "rise", 0.05, 0.002, kitlib.path, work / "edge_blocked")
    assert "no crossing" in str(ei.value) and "slew 0.05 ns" in str(ei.value)


# ------------------------------------------------------------------ planted faults
def _faulty(written: Path, work: Path, fault: str, cell: str, rp: str, pin: str) -> Path:
    text = lib_faults.plant_fault(written.read_text(), fault, cell, rp, pin)
    p = work / "faults" / fault / written.name
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(text)
    return p


@pytest.mark.parametrize("fault,cell,rp,gates_,key", [
    ("swap_rise_fall", NAND3, "A", {"point"}, "delay_"),
    ("table_in_ps", NAND3, "B", {"point"}, "delay_rise"),
    ("cap_in_ff", INV8, "A", {"capacitance"}, ""),
    ("wrong_sense", NAND3, "A", {"point", "sense"}, ""),
    ("wrong_sense", NAND3, "B", {"point", "sense"}, ""),
    ("wrong_sense", NAND3, "C", {"point", "sense"}, ""),
    ("wrong_sense", INV8, "A", {"point", "sense"}, ""),
])
def test_planted_fault_caught_on_its_arc(fault, cell, rp, gates_, key, written, clean,
                                         models, nets, kitlib, work):
    """Each fault is caught by values outside their tolerance on its arc only; a
    flipped timing_sense by delay and transition values (each input edge at its own
    slew reads other table entries), not only by the sense string."""
    assert all(r.ok for r in clean)
    bad = _faulty(written, work, fault, cell, rp, "Y")
    res = _check(bad, models, nets, kitlib, work)
    misses = [r for r in res if not r.ok]
    assert misses, f"{fault} not caught"
    where = f"{cell}/{rp}" if gates_ == {"capacitance"} else f"{cell} {rp}->Y"
    for r in misses:       # every miss is the planted one, on its arc, of its kind
        assert r.gate in gates_ and r.where.startswith(where) and key in r.where, str(r)
    assert {r.gate for r in misses} == gates_
    if fault == "wrong_sense":
        points = [r for r in misses if r.gate == "point"]
        # both output edges, delay and transition, past the point bound
        assert {r.where.split()[2] for r in points} == set(refsta.KEYS), points
        assert max(r.value for r in points) > 5, points
        sense = next(r for r in misses if r.gate == "sense")
        assert "positive_unate (reference negative_unate)" in sense.where
    if fault == "table_in_ps":
        assert all(r.value > 100 for r in misses)
    if fault == "cap_in_ff":
        assert misses[0].value == pytest.approx(999, rel=0.02)


def test_swap_is_visible_at_the_points_checked(models, nets, kitlib, work, chars):
    """On every arc, some checked point has rise and fall delays (reference) apart by
    more than the point tolerance, so a swap on any arc would be caught."""
    sim = reference.reference_simulator(models, nets, kitlib.path, work / "ref",
                                        reference.functions_of_cells(chars))
    for cc in chars:
        for arc in cc.arcs:
            t = arc.cell_rise
            rows = sim(cc.name, arc, [(t.index_1[i], t.index_2[j]) for i, j in POINTS])
            assert any(not gates.point(r[0], r[1], "").ok for r in rows), (cc.name, arc.pin)


# ------------------------------------------------------------------ failures
def test_failed_point_raises_spice_error_naming_deck_and_point(written, models, nets,
                                                               kitlib, work):
    """A netlist whose pull-down is cut: the nand3 output never falls. check_liberty
    stops with SpiceError naming the deck and the point; no value is made up."""
    text = nets[NAND3].read_text()
    stuck = work / "stuck" / "nand3_1_open.sp"
    stuck.parent.mkdir(parents=True, exist_ok=True)
    # every NMOS source on VGND loses its ground
    new = re.sub(r"^(X\S* )VGND( C )", r"\1nfloat\2", text, flags=re.M)
    new = re.sub(r"^(X\S* \S+ C )VGND( )", r"\1nfloat\2", new, flags=re.M)
    assert new != text
    stuck.write_text(new)
    with pytest.raises(SpiceError) as ei:
        reference.check_liberty(written, models, {NAND3: stuck, INV8: nets[INV8]},
                                kitlib.path, work / "stuck" / "ref", points=POINTS)
    msg = str(ei.value)
    assert Path(ei.value.deck).name == "ref_edge.sp" and Path(ei.value.deck).exists()
    assert NAND3 in msg and "->Y" in msg and "input rise" in msg
    assert re.search(r"slew [0-9.e-]+ ns, load [0-9.e-]+ pF", msg), msg


def test_ngspice_error_raises_spice_error(models, nets, kitlib, work):
    with pytest.raises(SpiceError) as ei:
        reference.simulate_edge(INV8, nets[INV8], work / "no_such_models.sp", "A", "Y", {},
                                "fall", 0.05, 0.002, kitlib.path, work / "nomodels")
    assert "slew 0.05 ns, load 0.002 pF" in str(ei.value) and INV8 in str(ei.value)
    assert ei.value.deck.endswith("ref_edge.sp")


# ------------------------------------------------------------------ off-grid plug
def test_reference_simulator_plugs_into_offgrid(written, models, nets, kitlib, work, chars):
    sim = reference.reference_simulator(models, nets, kitlib.path, work / "offgrid",
                                        reference.functions_of(written),
                                        pg_pins=reference.pg_pins_of(written))
    res = offgrid.check_offgrid(written, sim, work / "offgrid_sta", cells=[INV8])
    assert len(res.points) == len(offgrid.OFFGRID_FRACTIONS)
    for p in res.points:
        assert all(v > 0 for v in p.direct.values())
        # rise and fall are told apart: inv_8 falls faster than it rises
        assert p.direct["delay_fall"] < p.direct["delay_rise"]


# ------------------------------------------------------------------ side inputs
def test_side_inputs_from_function_strings():
    nand3 = "(!A) | (!B) | (!C)"
    assert side_inputs(nand3, "A", ["A", "B", "C"]) == {"B": 1, "C": 1}
    assert side_inputs(nand3, "C", ["A", "B", "C"]) == {"A": 1, "B": 1}
    assert side_inputs("(!A)", "A", ["A"]) == {}
    mux2 = "(A0&!S) | (A1&S)"
    # S: the data inputs must differ; neither level is non-controlling: pin order, 0 first
    assert side_inputs(mux2, "S", ["A0", "A1", "S"]) == {"A0": 0, "A1": 1}
    # A0: S at its non-controlling 0 (A0 gets through for every A1), A1 free
    assert side_inputs(mux2, "A0", ["A0", "A1", "S"]) == {"A1": 0, "S": 0}
    assert side_inputs(mux2, "A0", ["A0", "A1", "S"], when="A1") == {"A1": 1, "S": 0}
    xor2 = "(A&!B) | (!A&B)"
    assert side_inputs(xor2, "A", ["A", "B"]) == {"B": 0}
    assert side_inputs("A^B", "B", ["A", "B"]) == {"A": 0}
    assert side_inputs(xor2, "A", ["A", "B"], when="B") == {"B": 1}
    # o22ai: A2 at 0 and both B at their non-controlling 1
    o22ai = "(!A1&!A2) | (!B1&!B2)"
    assert side_inputs(o22ai, "A1", ["A1", "A2", "B1", "B2"]) == {"A2": 0, "B1": 1, "B2": 1}
    assert side_inputs("!((A1&A2) | B1)", "A1", ["A1", "A2", "B1"]) == {"A2": 1, "B1": 0}
    with pytest.raises(RefError):
        side_inputs("A&B", "A", ["A", "B"], when="!B")
    with pytest.raises(RefError):
        side_inputs("A&Z", "A", ["A", "B"])


def test_function_evaluator():
    f = reffunction.eval_function
    assert [f("(!A) | (!B) | (!C)", {"A": a, "B": b, "C": c})
            for a in (0, 1) for b in (0, 1) for c in (0, 1)] == [1, 1, 1, 1, 1, 1, 1, 0]
    assert [f("A ^ B", {"A": a, "B": b}) for a in (0, 1) for b in (0, 1)] == [0, 1, 1, 0]
    assert f("A&B ^ C", {"A": 1, "B": 0, "C": 1}) == 1          # & before ^
    assert f("A | B ^ C", {"A": 1, "B": 1, "C": 1}) == 1        # ^ before |
    assert f("!!A", {"A": 1}) == 1 and f("!A&B", {"A": 0, "B": 1}) == 1
    assert f("A' B", {"A": 0, "B": 1}) == 1 and f("(A+B)'", {"A": 0, "B": 0}) == 1
    assert f("A B + C", {"A": 1, "B": 1, "C": 0}) == 1
    for bad in ("(A&B", "A &", "A $ B", ""):
        with pytest.raises(ValueError):
            f(bad, {"A": 0, "B": 0})


# ====================================================================== no ngspice
# The reference's own pieces on synthetic libraries (tests/cases), with the kit's
# header and CDL; ngspice replaced by the tables' own linear model (`_perfect`).
@pytest.fixture(scope="module")
def grids(kitlib):
    return {n: kitlib.cells[n].grid() for n in synthetic.CELLS}


@pytest.fixture(scope="module")
def syn(kitlib, grids, tmp_path_factory):
    """The synthetic library (one timing group a pair) and its records."""
    recs = synthetic.cells(grids)
    p = tmp_path_factory.mktemp("syn") / "syn.lib"
    return liberty.write_liberty(p, kitlib.header, recs, "epSS", LIB, kitlib.cells), recs


@pytest.fixture(scope="module")
def two(kitlib, grids, tmp_path_factory):
    """nand3 A->Y as two timing groups 2x apart (tests/cases/two_groups.py)."""
    recs = two_groups.records(grids)
    p = tmp_path_factory.mktemp("two") / "two.lib"
    return liberty.write_liberty(p, kitlib.header, recs, "epSS", LIB, kitlib.cells), recs


@pytest.fixture(scope="module")
def cdl_nets(kitlib, tmp_path_factory):
    """The kit CDL's own subckts as netlists (ports and transistors as the CDL has them)."""
    d, text = tmp_path_factory.mktemp("cdl_nets"), refkit.cdl_of(kitlib.path).read_text()
    out = {}
    for c in (NAND3, INV8):
        m = re.search(r"^\.SUBCKT " + re.escape(c) + r" .*?^\.ENDS.*?$", text, re.M | re.S)
        out[c] = d / f"{c}.sp"
        out[c].write_text(m.group(0) + "\n")
    return out


def _perfect(recs):
    """A _run_all for check_liberty: each input edge as the worst timing group of the
    synthetic tables gives it at the job's slew and load (negative unate: the output
    moves the other way), the pin capacitance as written. Stands for ngspice."""
    by = {c.name: c for c in recs}

    def run_all(jobs, n_workers):
        out = []
        for j in jobs:
            cell = by[j["cell"]]
            oe = "fall" if j["in_edge"] == "rise" else "rise"
            v = two_groups.values(cell, j["related_pin"], j["slew_ns"], j["slew_ns"],
                                  j["load_pf"])
            cap = next(p.capacitance_pf for p in cell.pins if p.name == j["related_pin"])
            first, last = (1.8, 0.0) if oe == "fall" else (0.0, 1.8)
            out.append(reference.RefEdge(v[f"delay_{oe}"], v[f"slew_{oe}"], cap, oe,
                                         first, last, j["in_edge"]))
        return out
    return run_all


def _syn_check(lib, recs, nets, kitlib, work, monkeypatch):
    monkeypatch.setattr(reference, "_run_all", _perfect(recs))
    return reference.check_liberty(lib, ".param none=0", nets, kitlib.path, work)


def _mutant(src: Path, old: str, new: str, where: Path) -> Path:
    """A copy of a Tcl script with every `old` read as `new` (at least both edges)."""
    text = src.read_text()
    assert text.count(old) >= 2, (src, old)
    where.mkdir(parents=True, exist_ok=True)
    out = where / src.name
    out.write_text(text.replace(old, new))
    return out


MIN_FOR_MAX = [("arrival_max_", "arrival_min_", ("delay_rise", "delay_fall")),
               ("slew_max_", "slew_min_", ("slew_rise", "slew_fall"))]


def test_fall_index_mirrors_the_rise_index():
    assert [reference.fall_index(7, i) for i in range(7)] == [6, 5, 4, 0, 2, 1, 0]
    assert [reference.fall_index(2, i) for i in range(2)] == [1, 0]
    assert reference.fall_index(1, 0) == 0
    assert all(reference.fall_index(n, i) != i for n in range(2, 9) for i in range(n))


def test_ref_query_reads_the_worst_of_two_timing_groups(two, tmp_path):
    """OpenSTA's answer to the reference's own query: the larger group, each input
    edge at its own slew (bilinear is exact on the synthetic tables)."""
    lib, recs = two
    nand3 = recs[0]
    qs = [refsta.Query("A", "Y", 0.037, 0.41, 0.0042), refsta.Query("B", "Y", 0.9, 0.02, 0.1)]
    got = refsta.query_cell(lib, NAND3, ["A", "B", "C"], ["Y"], qs, tmp_path)
    for q, ans in zip(qs, got.answers):
        want = two_groups.values(nand3, q.related_pin, q.rise_slew_ns, q.fall_slew_ns,
                                 q.load_pf)
        assert ans.sense == "negative_unate"
        for k in refsta.KEYS:
            assert getattr(ans, k) == pytest.approx(want[k], rel=1e-6, abs=1e-9), (q, k)
    low = two_groups.values(nand3, "A", 0.037, 0.41, 0.0042, pick=min)
    assert all(not gates.point(low[k], getattr(got.answers[0], k), "").ok for k in refsta.KEYS)
    assert got.pin_caps == pytest.approx({p.name: p.capacitance_pf for p in nand3.pins
                                          if p.direction == "input"}, rel=1e-6)


@pytest.mark.parametrize("old,new,keys", MIN_FOR_MAX)
def test_min_for_max_in_the_ref_query_is_caught_by_value(two, cdl_nets, kitlib, tmp_path,
                                                         monkeypatch, old, new, keys):
    """ref_query.tcl with min read for max returns the smaller group, and check_liberty
    misses by value on that pair's delays (or transitions) only; the script as it is
    passes the same library."""
    lib, recs = two
    res = _syn_check(lib, recs, cdl_nets, kitlib, tmp_path / "ok", monkeypatch)
    assert len(res) == 4 * 2 * 4 + 4 + 4 and all(r.ok for r in res)
    monkeypatch.setattr(refsta, "QUERY_TCL", _mutant(refsta.QUERY_TCL, old, new,
                                                     tmp_path / "mutant"))
    misses = [r for r in _syn_check(lib, recs, cdl_nets, kitlib, tmp_path / "bad",
                                    monkeypatch) if not r.ok]
    assert misses, f"{old} -> {new} not caught"
    assert {r.where.split()[2] for r in misses} == set(keys)
    for r in misses:
        assert r.gate == "point" and r.where.startswith(f"{NAND3} A->Y"), str(r)
        assert r.value > 5, str(r)          # the smaller group: half the worst one
    assert len(misses) == 2 * 2             # both edges at both points


def test_flipped_sense_moves_values_only_when_the_edges_have_their_own_slews(syn, tmp_path):
    """The query the reference used to make (both edges at one slew) reads the same
    table entries whatever the sense: a flipped sense moved no value. Each edge at
    its own slew, the flipped library reads other entries, far past the point bound."""
    lib, recs = syn
    bad = tmp_path / "flipped.lib"
    bad.write_text(lib_faults.plant_fault(lib.read_text(), "wrong_sense", NAND3, "C", "Y"))
    slews = recs[0].arcs[2].cell_rise.index_1
    for same, s_fall in ((True, slews[1]), (False, slews[5])):
        q = [refsta.Query("C", "Y", slews[1], s_fall, 0.01)]
        a = refsta.query_cell(lib, NAND3, ["A", "B", "C"], ["Y"], q, tmp_path / f"a{same}")
        b = refsta.query_cell(bad, NAND3, ["A", "B", "C"], ["Y"], q, tmp_path / f"b{same}")
        assert b.answers[0].sense == "positive_unate"
        worst = max(gates.point(getattr(b.answers[0], k), getattr(a.answers[0], k), "").value
                    for k in refsta.KEYS)
        assert (worst < 1e-3) if same else (worst > 5), (same, worst)


def test_flipped_sense_caught_by_point_values_on_a_synthetic_library(syn, cdl_nets, kitlib,
                                                                     tmp_path, monkeypatch):
    lib, recs = syn
    assert all(r.ok for r in _syn_check(lib, recs, cdl_nets, kitlib, tmp_path / "ok",
                                         monkeypatch))
    for cell, rp in ((NAND3, "A"), (NAND3, "C"), (INV8, "A")):
        bad = tmp_path / f"flip_{cell}_{rp}" / lib.name
        bad.parent.mkdir()
        bad.write_text(lib_faults.plant_fault(lib.read_text(), "wrong_sense", cell, rp, "Y"))
        misses = [r for r in _syn_check(bad, recs, cdl_nets, kitlib, tmp_path / "ok",
                                        monkeypatch) if not r.ok]
        assert all(r.where.startswith(f"{cell} {rp}->Y") for r in misses), misses
        points = [r for r in misses if r.gate == "point"]
        assert {r.where.split()[2] for r in points} == set(refsta.KEYS), misses
        assert max(r.value for r in points) > 5


# ------------------------------------------------------------------ CDL port order
def test_port_order_from_the_kit_cdl(kitlib, nets):
    cdl = refkit.cdl_of(kitlib.path)
    assert cdl.name == "sky130_fd_sc_hd.cdl" and cdl.parent.name == "cdl"
    assert refkit.cdl_ports(cdl, NAND3) == ["A", "B", "C", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert refkit.cdl_ports(cdl, INV8) == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    for c in (NAND3, INV8):     # the extracted netlists: same ports, order, transistors
        assert refkit.instance_ports(nets[c], c, cdl) == refkit.cdl_ports(cdl, c)
    with pytest.raises(RefError, match="no .SUBCKT"):
        refkit.cdl_ports(cdl, f"{LIB}__no_such_cell")


def _edited(src: Path, dest: Path, old: str, new: str, count: int = 1) -> Path:
    text = src.read_text()
    assert old in text
    dest.parent.mkdir(parents=True, exist_ok=True)
    dest.write_text(text.replace(old, new, count))
    return dest


@pytest.mark.parametrize("old,new,match", [
    (" VPB VPWR Y\n", " VPWR Y\n", r"not the CDL's .*missing \['VPB'\], extra \[\]"),
    (" VPB VPWR Y\n", " VBODY VPWR Y\n", r"missing \['VPB'\], extra \['VBODY'\]"),
    (" A B C VGND", " B A C VGND", "in another order than the CDL's"),
])
def test_a_netlist_with_other_ports_is_a_named_error(old, new, match, kitlib, nets, syn,
                                                     tmp_path, monkeypatch):
    """Before any simulation: the named RefError, from check_liberty as well."""
    cdl = refkit.cdl_of(kitlib.path)
    bad = _edited(nets[NAND3], tmp_path / "n.sp", old, new)
    with pytest.raises(RefError, match=match) as ei:
        refkit.instance_ports(bad, NAND3, cdl)
    assert NAND3 in str(ei.value) and "sky130_fd_sc_hd.cdl" in str(ei.value)

    def never(jobs, n):
        raise AssertionError("simulated a netlist whose ports are not the CDL's")
    monkeypatch.setattr(reference, "_run_all", never)
    with pytest.raises(RefError, match=match):
        reference.check_liberty(syn[0], ".param none=0", {NAND3: bad, INV8: nets[INV8]},
                                kitlib.path, tmp_path / "ref")


@pytest.mark.parametrize("factor,ok", [(1 - 1e-3, True), (1 + 1e-3, False)])
def test_transistor_widths_held_to_the_cdl(factor, ok, kitlib, cdl_nets, tmp_path):
    """Total W per (device, gate pin, L) to WIDTH_TOL_UM (1e-6 um): one nfet of inv_8
    changed by a hair inside / past it; a doubled length is named by its L."""
    assert refkit.WIDTH_TOL_UM == 1e-6
    cdl = refkit.cdl_of(kitlib.path)
    w = 0.65 + factor * refkit.WIDTH_TOL_UM
    bad = _edited(cdl_nets[INV8], tmp_path / "w.sp", "nfet_01v8 m=8 w=0.65 ",
                  f"nfet_01v8 m=7 w=0.65 l=0.15\nMMIN2 Y A VGND VNB nfet_01v8 m=1 w={w!r} ")
    if ok:
        assert refkit.instance_ports(bad, INV8, cdl)[0] == "A"
    else:
        with pytest.raises(RefError, match=r"nfet gate A L 0.15: netlist W 5.2\d*, CDL W 5.2"):
            refkit.instance_ports(bad, INV8, cdl)
    long = _edited(cdl_nets[NAND3], tmp_path / "l.sp", "w=0.65 l=0.15", "w=0.65 l=0.30")
    with pytest.raises(RefError, match=r"nfet gate A L 0.3: netlist W 0.65, CDL W 0"):
        refkit.instance_ports(long, NAND3, cdl)


# ------------------------------------------------------------------ kit header
def test_trip_points_read_from_the_kit_header(kitlib, tmp_path):
    """Its own reading of the kit Liberty's header; the values follow the file."""
    tp = refkit.read_trip(kitlib.path)
    assert (tp.vdd, tp.temp, tp.derate) == (1.8, 25.0, 1.0)
    assert tp.in_pct == tp.out_pct == {"rise": 50.0, "fall": 50.0}
    assert tp.lower_pct == {"rise": 20.0, "fall": 20.0}
    assert tp.upper_pct == {"rise": 80.0, "fall": 80.0}
    head = kitlib.path.read_text()[:20000]
    head = head[:re.search(r"\n\s*cell\s*\(", head).start()] + "\n}\n"
    moved = tmp_path / "moved.lib"
    moved.write_text(head.replace("output_threshold_pct_rise : 50.000000000;",
                                  "output_threshold_pct_rise : 40.0;")
                     .replace("slew_derate_from_library : 1.0000000000;",
                              "slew_derate_from_library : 0.5;"))
    tm = refkit.read_trip(moved)
    assert tm.out_pct == {"rise": 40.0, "fall": 50.0} and tm.derate == 0.5
    twice = tmp_path / "twice.lib"
    twice.write_text(head.replace("nom_voltage : 1.8000000000;",
                                  "nom_voltage : 1.8000000000;\n    nom_voltage : 1.6;"))
    with pytest.raises(RefError, match="2 `nom_voltage` attributes"):
        refkit.read_trip(twice)
    none = tmp_path / "none.lib"
    none.write_text(head.replace("input_threshold_pct_fall : 50.000000000;", ""))
    with pytest.raises(RefError, match="0 `input_threshold_pct_fall`"):
        refkit.read_trip(none)


def test_liberty_read_by_the_reference(two, syn):
    """Its own reading (liberty-parser): pins, functions, pg pins, groups, grids in ns/pF."""
    lib, recs = two
    cells = {c.name: c for c in refliberty.read_liberty(lib)}
    n3 = cells[NAND3]
    assert n3.inputs == ["A", "B", "C"] and n3.functions == {"Y": "!(A&B&C)"}
    assert n3.pg_pins == {"VGND": "primary_ground", "VNB": "pwell", "VPB": "nwell",
                          "VPWR": "primary_power"}
    assert [(a.related_pin, a.when) for a in n3.arcs] == [("A", "B"), ("A", "C"), ("B", ""),
                                                          ("C", "")]
    t = recs[0].arcs[0].cell_rise
    assert n3.arcs[0].slews_ns == pytest.approx(t.index_1, rel=1e-9)
    assert n3.arcs[0].loads_pf == pytest.approx(t.index_2, rel=1e-9)
    assert reference.functions_of(syn[0]) == {NAND3: {"Y": "!(A&B&C)"}, INV8: {"Y": "!A"}}


# ====================================================================== shared pieces
def _slipped_parser(monkeypatch, factor: float = 2.0):
    """liberty-parser with a slip: every table's index_1 read `factor` times too large
    (patched where wacor.liberty.parse converts its tree, so every reader has it)."""
    from wacor.liberty import parse
    real = parse._convert

    def convert(g):
        out = real(g)
        if "index_1" in out.complex and out.kind != "lu_table_template":
            nums = parse.floats(out.complex["index_1"][0][0])
            out.complex["index_1"] = [[", ".join(repr(x * factor) for x in nums)]]
        return out
    monkeypatch.setattr(parse, "_convert", convert)


def test_a_liberty_parser_slip_is_caught_by_offgrid_by_value(syn, cdl_nets, kitlib, tmp_path,
                                                             monkeypatch):
    """liberty-parser stays shared (the reference's reading, the read-back of our own
    files). A slip in it (each index_1 read 2x) hides from check_liberty: the reference
    runs at the misread slews and OpenSTA (its own parser) answers at the same slews.
    It is caught elsewhere by value: off-grid's OpenSTA-vs-table gate (OpenSTA against
    our interpolation of the table as read) and the liberty stage's round trip."""
    from wacor.liberty.reader import read_back, records_equal
    lib, recs = syn

    direct = two_groups.simulator(recs)
    good = offgrid.check_offgrid(lib, direct, tmp_path / "og_ok")
    assert good.ok and records_equal(read_back(lib).cells, recs)
    _slipped_parser(monkeypatch)
    assert all(r.ok for r in _syn_check(lib, recs, cdl_nets, kitlib, tmp_path / "ref",
                                        monkeypatch)), "the slip is not hidden here"
    bad = offgrid.check_offgrid(lib, direct, tmp_path / "og_bad")
    table = [g for g in bad.results if not g.ok and g.where.endswith("(sta vs table)")]
    assert {g.where.split()[0] for g in table} == {NAND3, INV8}
    assert max(g.value for g in table) > 2
    assert not records_equal(read_back(lib).cells, recs)


def test_a_model_deck_writer_slip_is_caught_by_playback(kit, tmp_path):
    """The model deck stays shared: fit, devref, char and this reference all take the
    file wacor.stats.models.build_model_deck writes. A slip in the value it writes for
    a hook (the sign of a fitted shift) hides from the reference (char and reference
    simulate the same deck), and from the fit's evaluator (alterparam on the nominal
    deck); the playback of the written deck against the corner's figures catches it by
    value, with the fit's evaluator and with devref (sign-off `playback`,
    `playback_independent`). A flipped sign inside the hook itself is no fault: the
    fit's mirrored shift writes the very same device (figures equal)."""
    from wacor.stats import fit, mc
    from wacor.stats.models import build_model_deck
    from wacor.signoff.refs import devref
    shift = {"nmos": {"vth0": 0.03}, "pmos": {"vth0": -0.02}}
    nominal = build_model_deck(kit, tmp_path / "nominal").path
    target = mc.simulate_figures(kit, tmp_path / "eval", [{"wacor_nmos_vth0": 0.03,
                                                           "wacor_pmos_vth0": -0.02}],
                                 model_path=nominal)[0]          # what the fit meets
    right = build_model_deck(kit, tmp_path / "right", shifts=shift).path
    slipped = build_model_deck(kit, tmp_path / "slip", shifts={
        d: {p: -v for p, v in s.items()} for d, s in shift.items()}).path
    vts = {k for k in target if k.endswith("_vt_v")}
    for deck, ok in ((right, True), (slipped, False)):
        _, pb = fit.playback(kit, tmp_path / f"pb_{ok}", {}, target, model_path=deck)
        ind = devref.figures(kit, deck, tmp_path / f"dv_{ok}")
        for res in (pb, [gates.playback(k, target[k], ind[k]) for k in target]):
            misses = {r.where for r in res if not r.ok}
            assert (not misses) if ok else (vts <= misses), misses   # every VT figure
    text = right.read_text()
    flipped = tmp_path / "flipped" / "models.lib.sp"
    flipped.parent.mkdir()
    hooks = r"\)\+(wacor_\w+_(?:vth0|dvt0|lint|k3|b0|wint))\}"
    flipped.write_text(re.sub(hooks, r")-\1}", text)
                       .replace("wacor_nmos_vth0 = 0.03", "wacor_nmos_vth0 = -0.03")
                       .replace("wacor_pmos_vth0 = -0.02", "wacor_pmos_vth0 = 0.02"))
    assert flipped.read_text() != text
    a = devref.figures(kit, right, tmp_path / "dv_right")
    b = devref.figures(kit, flipped, tmp_path / "dv_flipped")
    assert b == pytest.approx(a, rel=1e-9, abs=1e-12)
