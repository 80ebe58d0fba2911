"""OpenSTA's reading of a flop's timing-check tables (wacor/signoff/refs/refchecks.py,
ref_checks.tcl): at points off the grid in both axes, in the first and the last
interval, on tables whose corners all differ, every setup and hold value is the
bilinear reading with index_1 the clock's slew and index_2 the data pin's, and each
min_pulse_width the linear reading on the clock's slew; swapping the axes, or rise
for fall, or high for low, would give other values at every point asked. A garbled
answer, a pin with no check edge and a missing Liberty are named errors."""
from __future__ import annotations

import math
import shutil
from dataclasses import replace

import pytest

from wacor.core.records import CellChar, ConstraintArc, PinChar, PulseWidth, Table1D, Table2D
from wacor.core.records import TimingArc
from wacor.liberty import writer
from wacor.liberty.kitlib import kit_liberty_path, read_kit_library
from wacor.signoff.offgrid import bilinear
from wacor.signoff.refs import refchecks
from wacor.signoff.refs.refchecks import CheckQuery
from wacor.signoff.tools.sta import StaError

LIB = "sky130_fd_sc_hd"
DFXTP = f"{LIB}__dfxtp_1"
GRID = [0.01, 0.5, 1.5]          # the kit's constraint grid (ns)


def _table(a: float, b: float, c: float, d: float) -> Table2D:
    """v = a + b*i + c*j + d*i*j on the 3x3 grid (i: clock slew, j: data slew): every
    corner differs, and v(i, j) != v(j, i)."""
    return Table2D(GRID, GRID, [[a + b * i + c * j + d * i * j for j in range(3)]
                                for i in range(3)])


TABLES = {("setup_rising", "rise_constraint"): _table(0.061, 0.037, 0.105, -0.011),
          ("setup_rising", "fall_constraint"): _table(0.094, -0.052, 0.213, 0.017),
          ("hold_rising", "rise_constraint"): _table(-0.029, 0.046, -0.071, 0.009),
          ("hold_rising", "fall_constraint"): _table(-0.041, 0.083, -0.158, -0.021)}
WIDTH_HIGH = Table1D(GRID, [0.152, 0.61, 1.87])
WIDTH_LOW = Table1D(GRID, [0.213, 0.79, 2.31])
# off the grid in both axes: the first interval, the last, and one of each
POINTS = [(0.103, 0.028), (1.217, 0.893), (0.028, 1.314), (1.314, 0.028), (0.7, 0.3)]


def _record() -> CellChar:
    t2 = Table2D([0.01, 1.5], [0.0005, 0.16], [[0.25, 0.9], [0.45, 1.5]])
    tr = Table2D([0.01, 1.5], [0.0005, 0.16], [[0.02, 0.7], [0.03, 0.8]])
    arc = TimingArc("CLK", "Q", "non_unate", t2, t2, tr, tr, timing_type="rising_edge")
    checks = [ConstraintArc("CLK", "D", ttype, TABLES[(ttype, "rise_constraint")],
                            TABLES[(ttype, "fall_constraint")])
              for ttype in ("setup_rising", "hold_rising")]
    pw = PulseWidth("CLK", "Q", WIDTH_HIGH, WIDTH_LOW)
    pins = [PinChar("CLK", "input", 0.0021, clock=True), PinChar("D", "input", 0.0019),
            PinChar("Q", "output", function="IQ")]
    return CellChar(DFXTP, 20.0192, pins, [arc], "extracted", "tt", checks, [pw],
                    {"state": "IQ", "state_n": "IQ_N", "clocked_on": "CLK",
                     "next_state": "D"})


@pytest.fixture(scope="module")
def lib(kit, tmp_path_factory):
    k = read_kit_library(kit_liberty_path(kit, LIB), [DFXTP])
    d = tmp_path_factory.mktemp("checks")
    return writer.write_liberty(d / "f.lib", k.header, [_record()], "tt", LIB, k.cells)


def _ask(lib, work, points=POINTS, pin="D", script=None):
    return refchecks.query_checks(lib, DFXTP, "CLK", ["CLK", "D"], ["Q"],
                                  [CheckQuery(pin, s, d) for s, d in points], work, script)


def _linear(t: Table1D, s: float) -> float:
    i = 0 if s <= t.index_1[1] else 1
    f = (s - t.index_1[i]) / (t.index_1[i + 1] - t.index_1[i])
    return t.values[i] + f * (t.values[i + 1] - t.values[i])


def test_every_check_reads_the_tables_bilinearly_clock_slew_first(lib, tmp_path):
    answers = _ask(lib, tmp_path)
    assert [a.query for a in answers] == [CheckQuery("D", s, d) for s, d in POINTS]
    for a, (s, d) in zip(answers, POINTS):
        assert set(a.values) == set(TABLES)
        for key, table in TABLES.items():
            want = bilinear(table, s, d)
            assert a.values[key] == pytest.approx(want, abs=1e-6), (key, s, d)
            # the test tells the axes apart, and rise from fall, at every point
            assert abs(bilinear(table, d, s) - want) > 1e-3, (key, s, d)
            other = TABLES[(key[0], "fall_constraint" if key[1] == "rise_constraint"
                            else "rise_constraint")]
            assert abs(bilinear(other, s, d) - want) > 1e-3, (key, s, d)
        assert a.width_high_ns == pytest.approx(_linear(WIDTH_HIGH, s), abs=1e-6)
        assert a.width_low_ns == pytest.approx(_linear(WIDTH_LOW, s), abs=1e-6)
        assert abs(_linear(WIDTH_HIGH, s) - _linear(WIDTH_LOW, s)) > 1e-3
        assert math.isfinite(a.width_high_ns) and math.isfinite(a.width_low_ns)


def test_on_the_grid_the_answer_is_the_table_entry(lib, tmp_path):
    pts = [(GRID[i], GRID[j]) for i in range(3) for j in range(3)]
    for a, (i, j) in zip(_ask(lib, tmp_path, pts), [(i, j) for i in range(3)
                                                     for j in range(3)]):
        for key, table in TABLES.items():
            assert a.values[key] == pytest.approx(table.values[i][j], abs=1e-6)


@pytest.mark.parametrize("pin", ["CLK", "Q"])
def test_a_query_of_the_clock_or_an_output_is_a_named_error(lib, tmp_path, pin):
    with pytest.raises(StaError, match=f"{pin} is not a checked input"):
        _ask(lib, tmp_path, [(0.1, 0.1)], pin=pin)


def test_a_flop_without_its_check_groups_is_a_named_error(kit, tmp_path):
    """A Liberty whose flop has lost its setup and hold groups: no value, an error."""
    k = read_kit_library(kit_liberty_path(kit, LIB), [DFXTP])
    bare = writer.write_liberty(tmp_path / "bare.lib", k.header,
                                [replace(_record(), constraints=[])], "tt", LIB, k.cells)
    with pytest.raises(StaError, match="no setup or hold edge from CLK to D"):
        _ask(bare, tmp_path / "w", [(0.1, 0.1)])


@pytest.mark.parametrize("edit, says", [
    (lambda t: t.replace('puts $ref_fh "E $role', 'puts $ref_fh "E bogus_$role'),
     "cannot read the check edge"),
    (lambda t: t.replace("[get_property $e delay_max_rise] [get_property $e "
                         "delay_max_fall] $name", "nan 1 $name"), "not a finite number"),
    (lambda t: t.replace("puts $ref_fh [list Q $pin]", "puts $ref_fh [list Q X$pin]"),
     "answer for XD"),
    (lambda t: t.replace("  puts $ref_fh [list Q $pin]\n", ""), "cannot read")])
def test_a_garbled_answer_is_a_named_error(lib, tmp_path, edit, says):
    bad = tmp_path / "bad.tcl"
    bad.write_text(edit(refchecks.CHECKS_TCL.read_text()))
    assert bad.read_text() != refchecks.CHECKS_TCL.read_text()
    with pytest.raises(StaError, match=says):
        _ask(lib, tmp_path / "w", script=bad)


def test_two_edges_of_one_role_and_condition_are_a_named_error(lib, tmp_path):
    bad = tmp_path / "twice.tcl"
    bad.write_text(refchecks.CHECKS_TCL.read_text().replace(
        '    puts $ref_fh "E $role', '    puts $ref_fh "E $role [get_property $e '
        'delay_max_rise] [get_property $e delay_max_fall] $name"\n    puts $ref_fh "E $role'))
    with pytest.raises(StaError, match="two setup edges|two hold edges"):
        _ask(lib, tmp_path / "w", script=bad)


def test_a_missing_liberty_is_an_error_not_an_answer(tmp_path):
    with pytest.raises(StaError):
        _ask(tmp_path / "none.lib", tmp_path / "w")
