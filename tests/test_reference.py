"""wacor.reference: the independent sign-off reference (its own deck, ngspice's .meas,
output edges from the measured levels, side inputs from its own function evaluator).

It agrees with wacor.char's tables (nominal legacy models, extracted netlists) at
grid points; planted faults in a written Liberty are each caught by check_liberty as
a value outside its tolerance on the arc concerned (not a tool error); a failed point
raises SpiceError naming deck and point; the side-input rule on nand3, inv, mux2, xor2.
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
from wacor.core.spice import SpiceError

LIB = "sky130_fd_sc_hd"
NAND3, INV8 = f"{LIB}__nand3_1", f"{LIB}__inv_8"
GRID = [1, 5]                  # char at slew/load indices 1 and 5 of the kit's 7x7 grid
POINTS = ((0, 0), (1, 1))      # ... which are the written 2x2 tables' (0, 0) and (1, 1)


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
    return reference.check_liberty(written, models, nets, kitlib.header, work / "ref",
                                   points=POINTS)


def _check(lib: Path, models, nets, kitlib, work):
    # the same reference folder as `clean`: the points are read back, only OpenSTA runs
    return reference.check_liberty(lib, models, nets, kitlib.header, work / "ref",
                                   points=POINTS)


# ------------------------------------------------------------------ agreement
def test_reference_agrees_with_char_tables(chars, models, nets, kitlib, work):
    """Every table entry char wrote (2x2 per table, 4 arcs) against the reference run
    directly (not through OpenSTA): delay and transition of both output edges."""
    sim = reference.reference_simulator(models, nets, kitlib.header, work / "ref",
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
                                0.002, kitlib.header, work / "edge")
    assert e.out_edge == "fall" and e.out_first_v > 1.7 and e.out_last_v < 0.018
    assert e.delay_ns > 0 and e.transition_ns > 0 and 0.001 < e.cap_pf < 0.005
    assert Path(e.deck).name == "ref_edge.sp"
    # A at 1, B held low: the output stays high; the related pin C never gets through
    with pytest.raises(SpiceError) as ei:
        reference.simulate_edge(NAND3, nets[NAND3], models, "C", "Y", {"A": 1, "B": 0},
                                "rise", 0.05, 0.002, kitlib.header, work / "edge_blocked")
    assert "no crossing" in str(ei.value) and "slew 0.05 ns" in str(ei.value)


# ------------------------------------------------------------------ planted faults
def _faulty(written: Path, work: Path, fault: str, cell: str, rp: str, pin: str) -> Path:
    text = lib_faults.plant_fault(written.read_text(), fault, cell, rp, pin)
    p = work / "faults" / fault / written.name
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(text)
    return p


@pytest.mark.parametrize("fault,cell,rp,gate,key", [
    ("swap_rise_fall", NAND3, "A", "point", "delay_"),
    ("table_in_ps", NAND3, "B", "point", "delay_rise"),
    ("cap_in_ff", INV8, "A", "capacitance", ""),
    ("wrong_sense", NAND3, "C", "sense", ""),
])
def test_planted_fault_caught_on_its_arc(fault, cell, rp, gate, key, written, clean, models,
                                         nets, kitlib, work):
    assert all(r.ok for r in clean)
    bad = _faulty(written, work, fault, cell, rp, "Y")
    res = _check(bad, models, nets, kitlib, work)
    misses = [r for r in res if not r.ok]
    assert misses, f"{fault} not caught"
    where = f"{cell}/{rp}" if gate == "capacitance" else f"{cell} {rp}->Y"
    for r in misses:       # every miss is the planted one, on its arc, of its kind
        assert r.gate == gate and r.where.startswith(where) and key in r.where, str(r)
    if fault == "wrong_sense":
        assert "positive_unate (reference negative_unate)" in misses[0].where
    if fault == "table_in_ps":
        assert all(r.value > 100 for r in misses)
    if fault == "cap_in_ff":
        assert misses[0].value == pytest.approx(999, rel=0.02)


def test_swap_is_visible_at_the_points_checked(models, nets, kitlib, work, chars):
    """On every arc, some checked point has rise and fall delays (reference) apart by
    more than the point tolerance, so a swap on any arc would be caught."""
    sim = reference.reference_simulator(models, nets, kitlib.header, work / "ref",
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
                                kitlib.header, work / "stuck" / "ref", points=POINTS)
    msg = str(ei.value)
    assert Path(ei.value.deck).name == "ref_edge.sp" and Path(ei.value.deck).exists()
    assert NAND3 in msg and "->Y" in msg and "input rise" in msg
    assert re.search(r"slew [0-9.e-]+ ns, load [0-9.e-]+ pF", msg), msg


def test_ngspice_error_raises_spice_error(models, nets, kitlib, work):
    with pytest.raises(SpiceError) as ei:
        reference.simulate_edge(INV8, nets[INV8], work / "no_such_models.sp", "A", "Y", {},
                                "fall", 0.05, 0.002, kitlib.header, work / "nomodels")
    assert "slew 0.05 ns, load 0.002 pF" in str(ei.value) and INV8 in str(ei.value)
    assert ei.value.deck.endswith("ref_edge.sp")


# ------------------------------------------------------------------ off-grid plug
def test_reference_simulator_plugs_into_offgrid(written, models, nets, kitlib, work, chars):
    sim = reference.reference_simulator(models, nets, kitlib.header, work / "offgrid",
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
