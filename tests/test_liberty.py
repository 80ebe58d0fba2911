"""The Liberty writer: OpenSTA reads what it writes with no Warning/Error line, the
parser reads it back equal to the records, and planted faults are each caught by a
value outside its tolerance on the arc concerned (not by a tool error)."""
import copy
import math
from dataclasses import replace
from pathlib import Path

import pytest

from cases import synthetic
from wacor.signoff.tools import sta
from wacor.core import gates, records
from wacor.liberty import writer as liberty
from wacor.liberty import stage as lib_stage
from wacor.liberty import reader as lib_reader
from wacor.liberty import faults as lib_faults
from wacor.core.config import Config
from wacor.liberty.kitlib import DELAY_TABLES, parse_liberty

LIB = "sky130_fd_sc_hd"
NAND3 = "sky130_fd_sc_hd__nand3_1"
INV8 = "sky130_fd_sc_hd__inv_8"



@pytest.fixture(scope="module")
def cells(kitlib):
    return synthetic.cells({n: kitlib.cells[n].grid() for n in synthetic.CELLS})


@pytest.fixture(scope="module")
def written(kitlib, cells, tmp_path_factory):
    d = tmp_path_factory.mktemp("lib")
    path = liberty.library_path(d, LIB, "epSS", kitlib.header)
    liberty.write_liberty(path, kitlib.header, cells, "epSS", LIB, kitlib.cells)
    return path


def test_name_and_file_name(written, kitlib):
    assert written.name == "sky130_fd_sc_hd__epSS_025C_1v80.lib"
    assert liberty.pvt_suffix(kitlib.header) == "025C_1v80"


def test_opensta_reads_it_with_no_warning_or_error(written, tmp_path):
    run = sta.read_check([written], tmp_path)
    assert run.gate.ok and run.gate.value == 0
    assert sta.noise_lines(run.output) == []


def test_read_back_equals_records(written, cells):
    back = lib_reader.read_back(written)
    assert lib_reader.records_equal(back.cells, cells)
    # numbers are written to 10 significant digits, units are 1ns / 1pf
    for a, b in zip(back.cells, cells):
        for x, y in zip(a.arcs, b.arcs):
            for t in DELAY_TABLES:
                tx, ty = getattr(x, t), getattr(y, t)
                assert tx.index_1 == pytest.approx(ty.index_1, rel=1e-9)
                assert tx.index_2 == pytest.approx(ty.index_2, rel=1e-9)
                for rx, ry in zip(tx.values, ty.values):
                    assert rx == pytest.approx(ry, rel=1e-9, abs=1e-15)
    assert {c.corner for c in back.cells} == {"epSS"}
    assert {c.netlist_kind for c in back.cells} == {"extracted"}


def test_header_from_kit_and_corner_named(written, kitlib):
    h = kitlib.header
    top = parse_liberty(written.read_text())
    assert top.name == "sky130_fd_sc_hd__epSS_025C_1v80"
    assert top.attrs["default_operating_conditions"] == "epSS_025C_1v80"
    (oc,) = top.sub("operating_conditions")
    assert oc.name == "epSS_025C_1v80"
    for k in ("voltage", "temperature", "process"):
        assert float(oc.attrs[k]) == float(h.operating_conditions[k])
    assert top.attrs["delay_model"] == "table_lookup"
    for k in ("time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit"):
        assert top.attrs[k] == h.attrs[k]
    for k in ("slew_derate_from_library", "default_max_transition", "nom_process",
              "nom_temperature", "nom_voltage", "input_threshold_pct_rise",
              "input_threshold_pct_fall", "output_threshold_pct_rise",
              "output_threshold_pct_fall", "slew_lower_threshold_pct_rise",
              "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_rise",
              "slew_upper_threshold_pct_fall"):
        assert float(top.attrs[k]) == float(h.attrs[k]), k
    cap = top.complex["capacitive_load_unit"][0]
    assert (float(cap[0]), cap[1]) == h.capacitive_load_unit
    vm = [(a[0], float(a[1])) for a in top.complex["voltage_map"]]
    assert vm == h.voltage_map
    (tmpl,) = top.sub("lu_table_template")
    assert tmpl.attrs["variable_1"] == "input_net_transition"
    assert tmpl.attrs["variable_2"] == "total_output_net_capacitance"


def test_cells_pins_and_tables(written, kitlib, cells):
    top = parse_liberty(written.read_text())
    by_name = {c.name: c for c in cells}
    for g in top.sub("cell"):
        rec = by_name[g.name]
        assert float(g.attrs["area"]) == rec.area
        assert {p.name: p.attrs["pg_type"] for p in g.sub("pg_pin")} == kitlib.cells[g.name].pg_pins
        for p in g.sub("pin"):
            pc = next(x for x in rec.pins if x.name == p.name)
            assert p.attrs["direction"] == pc.direction
            if pc.direction == "input":
                assert float(p.attrs["capacitance"]) == pc.capacitance_pf
                assert not p.sub("timing")
                continue
            assert p.attrs["function"] == pc.function
            last_load = rec.arcs[0].cell_rise.index_2[-1]
            assert float(p.attrs["max_capacitance"]) == last_load
            timings = p.sub("timing")
            assert len(timings) == len([a for a in rec.arcs if a.pin == p.name])
            for t in timings:
                assert t.attrs["timing_type"] == "combinational"
                assert t.attrs["timing_sense"] == "negative_unate"
                assert sorted(x.kind for x in t.groups) == sorted(DELAY_TABLES)
                for x in t.groups:      # every table carries its own indices
                    assert "index_1" in x.complex and "index_2" in x.complex


def test_independent_check_passes_on_the_written_library(written, cells, tmp_path):
    res = lib_faults.check_liberty_against(cells, written, tmp_path)
    # 2 cells, 4 arcs, 49 points, 4 values + 4 senses + 4 capacitances
    assert len(res) == 4 * 49 * 4 + 4 + 4
    assert all(r.ok for r in res), [str(r) for r in res if not r.ok][:5]
    assert max(r.value for r in res if r.gate == "point") < 1e-3


def _arc(cells, cell, rp):
    c = next(c for c in cells if c.name == cell)
    return next(a for a in c.arcs if a.related_pin == rp)


FAULT_ARC = (NAND3, "B", "Y")


# the combinational faults (a flop's: tests/test_flop.py and tests/test_refflop.py)
@pytest.mark.parametrize("fault", lib_faults.FAULTS[:4])
def test_planted_fault_caught_by_a_value_on_its_arc(fault, written, cells, tmp_path):
    cell, rp, pin = FAULT_ARC
    a = _arc(cells, cell, rp)
    if fault == "swap_rise_fall":
        # precondition: rise and fall differ by more than the tolerance on this arc
        assert any(not gates.point(r, f, "pre").ok
                   for rr, ff in zip(a.cell_rise.values, a.cell_fall.values)
                   for r, f in zip(rr, ff))
    bad = tmp_path / f"{fault}.lib"
    bad.write_text(lib_faults.plant_fault(written.read_text(), fault, cell, rp, pin))
    sta.read_check([bad], tmp_path / "read")          # reads cleanly: no tool error
    res = lib_faults.check_liberty_against(cells, bad, tmp_path / "chk")
    misses = [r for r in res if not r.ok]
    assert misses, fault
    # every miss is on the arc concerned (its related pin for the capacitance)
    for m in misses:
        assert (f"{cell} {rp}->{pin}" in m.where) or m.where == f"{cell}/{rp}", m
    gates_missed = {m.gate for m in misses}
    if fault == "cap_in_ff":
        assert gates_missed == {"capacitance"}
        # independent computation: x1000 is a relative error of 1000 - 1 (float32)
        assert max(m.value for m in misses) == pytest.approx(999, rel=1e-5)
        return
    if fault == "wrong_sense":
        assert gates_missed == {"point", "sense"}
    else:
        assert gates_missed == {"point"}
    # independent computation of the worst point: OpenSTA reads the planted table at
    # the grid point the reference holds it to
    assert max(m.value for m in misses if m.gate == "point") == pytest.approx(
        _worst_planted(a, fault), rel=1e-5)


def _bound_units(read: float, right: float) -> float:
    """|read - right| in units of the point bound max(5 %, 2 ps) (spec)."""
    return abs(read - right) / max(0.05 * abs(right), 0.002)


def _worst_planted(a, fault: str) -> float:
    """The largest point error the fault makes on arc a, from the records alone:
    swap_rise_fall reads each delay table in place of the other; table_in_ps reads
    cell_rise x 1000; wrong_sense reads every table at the other input edge's slew
    (row n-1-i for row i: the check drives rise and fall at mirrored slew indices)."""
    rise, fall = a.cell_rise.values, a.cell_fall.values
    n = len(rise)
    if fault == "swap_rise_fall":
        pairs = [(x, y) for t, u in ((rise, fall), (fall, rise))
                 for rt, ru in zip(t, u) for x, y in zip(ru, rt)]
    elif fault == "table_in_ps":
        pairs = [(1000 * v, v) for row in rise for v in row]
    else:
        pairs = [(getattr(a, t).values[n - 1 - i][j], getattr(a, t).values[i][j])
                 for t in DELAY_TABLES for i in range(n) for j in range(n)]
    return max(_bound_units(x, y) for x, y in pairs)


def test_header_time_unit_off_by_1000_caught_by_values(written, cells, tmp_path):
    bad = tmp_path / "ps.lib"
    text = written.read_text()
    assert 'time_unit : "1ns";' in text
    bad.write_text(text.replace('time_unit : "1ns";', 'time_unit : "1ps";'))
    sta.read_check([bad], tmp_path / "read")
    res = lib_faults.check_liberty_against(cells, bad, tmp_path / "chk")
    pts = [r for r in res if r.gate == "point"]
    misses = [r for r in pts if not r.ok]
    # every arc misses, nearly everywhere (the slew axis is read in ps too, so the
    # extrapolated linear tables can cross the right value at a few points: a tenth of
    # them allowed), and by a factor of the order of 1000 somewhere: far past 10 bounds
    assert {m.where.split()[1] for m in misses} == {"A->Y", "B->Y", "C->Y"}
    assert len(misses) > 0.9 * len(pts), (len(misses), len(pts))
    assert max(r.value for r in misses) > 10


# ---- gates.point just inside and just past its limit, each side and kind ----------
def _scaled(cells, f):
    out = copy.deepcopy(cells)
    for c in out:
        for a in c.arcs:
            for t in DELAY_TABLES:
                tab = getattr(a, t)
                tab.values = [[f(v) for v in row] for row in tab.values]
    return out


@pytest.mark.parametrize("kind,change,ok", [
    ("relative", lambda v: v * 1.0498, True),
    ("relative", lambda v: v * 1.0502, False),
    ("relative", lambda v: v * 0.9502, True),
    ("relative", lambda v: v * 0.9498, False),
    ("absolute", lambda v: v + 0.00199, True),
    ("absolute", lambda v: v + 0.00201, False),
    ("absolute", lambda v: v - 0.00199, True),
    ("absolute", lambda v: v - 0.00201, False),
])
def test_point_gate_limits_through_the_library_check(kind, change, ok, kitlib, tmp_path):
    grid = {INV8: kitlib.cells[INV8].grid()}
    # relative: every value >= 40 ps, so 5 % >= 2 ps; absolute: every value in
    # (2 ps, 40 ps), so 2 ps > 5 % and no value crosses zero
    ref = synthetic.cells(grid, scale=1.0 if kind == "relative" else 0.05)
    ref = _scaled(ref, lambda v: v + (0.04 if kind == "relative" else 0.0025))
    vals = [v for c in ref for a in c.arcs for t in DELAY_TABLES
            for row in getattr(a, t).values for v in row]
    if kind == "absolute":
        assert 0.0025 <= min(vals) and max(vals) < 0.04
    else:
        assert min(vals) >= 0.04
    lib_recs = _scaled(ref, change)
    path = tmp_path / "x.lib"
    liberty.write_liberty(path, kitlib.header, lib_recs, "epSS", LIB, kitlib.cells)
    res = [r for r in lib_faults.check_liberty_against(ref, path, tmp_path / "chk")
           if r.gate == "point"]
    assert all(r.ok for r in res) == ok
    if not ok:   # every point is past the limit, by a hair
        assert all(1.0 < r.value < 1.01 for r in res)


# ---- writer refuses what would make a bad library ---------------------------------
def test_writer_refuses_function_naming_unknown_pin(kitlib, cells, tmp_path):
    bad = copy.deepcopy(cells)
    bad[0].pins[-1].function = "!(A&B&D)"
    with pytest.raises(liberty.LibertyWriteError, match="unknown pins"):
        liberty.write_liberty(tmp_path / "x.lib", kitlib.header, bad, "epSS", LIB, kitlib.cells)
    assert not (tmp_path / "x.lib").exists()


def test_writer_refuses_unmeasured_capacitance_and_wrong_corner(kitlib, cells, tmp_path):
    bad = copy.deepcopy(cells)
    bad[0].pins[0].capacitance_pf = 0.0
    with pytest.raises(liberty.LibertyWriteError, match="capacitance"):
        liberty.liberty_text(kitlib.header, bad, "epSS", LIB, kitlib.cells)
    with pytest.raises(liberty.LibertyWriteError, match="corner"):
        liberty.liberty_text(kitlib.header, cells, "tt", LIB, kitlib.cells)
    bad = copy.deepcopy(cells)
    bad[0].arcs[0].cell_rise.values[2][3] = math.nan
    with pytest.raises(liberty.LibertyWriteError, match="finite"):
        liberty.liberty_text(kitlib.header, bad, "epSS", LIB, kitlib.cells)


def test_units_follow_the_header(kitlib, cells, tmp_path):
    """A header in ps and fF: the writer converts, OpenSTA gives the same ns and pF."""
    hdr = copy.deepcopy(kitlib.header)
    hdr.attrs["time_unit"] = "1ps"
    hdr.capacitive_load_unit = (1.0, "ff")
    path = tmp_path / "psff.lib"
    liberty.write_liberty(path, hdr, cells, "epSS", LIB, kitlib.cells)
    text = path.read_text()
    assert 'time_unit : "1ps";' in text and 'capacitive_load_unit (1, "ff");' in text
    assert lib_reader.records_equal(lib_reader.read_back(path).cells, cells, rel=1e-9)
    res = lib_faults.check_liberty_against(cells, path, tmp_path / "chk")
    assert all(r.ok for r in res)


# ---- the stage ----------------------------------------------------------------------
def test_stage_writes_one_library_per_corner(kitlib, tmp_path):
    grids = {n: kitlib.cells[n].grid() for n in synthetic.CELLS}
    for corner in ("epSS", "tt", "kit_tt"):
        recs = synthetic.cells(grids, corner=corner, scale=1.2 if corner == "epSS" else 1.0)
        records.save(tmp_path / "char" / corner / "extracted" / "cells.json", recs)
    (tmp_path / "char" / "netlists" / LIB).mkdir(parents=True)      # not a corner
    records.save(tmp_path / "char" / "tt" / "plain" / "cells.json",
                 synthetic.cells(grids, corner="tt", kind="plain", scale=3.0))
    # no cell listed (the list's own behaviour: tests/test_leftout.py)
    written = lib_stage.run(Config(), tmp_path, entries=[])
    assert sorted(p.name for p in written) == ["sky130_fd_sc_hd__epSS_025C_1v80.lib",
                                               "sky130_fd_sc_hd__tt_025C_1v80.lib"]
    assert all(p.parent == tmp_path / "liberty" for p in written)
    for p in written:
        back = lib_reader.read_back(p)
        corner = back.cells[0].corner
        recs = records.load(tmp_path / "char" / corner / "extracted" / "cells.json",
                            list[records.CellChar])
        assert lib_reader.records_equal(back.cells, recs)
