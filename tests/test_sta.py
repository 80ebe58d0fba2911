"""The OpenSTA runner: it fails on any Warning/Error line and on a non-zero exit, and
its arc values (interpolated delay and slew) are right in ns and pF whatever units
the library uses; with two timing groups for one pair it reads the worst, and a copy
of cell_timing.tcl reading min for max is caught by value where it is used."""
import copy

import pytest

from cases import synthetic, two_groups
from wacor.signoff import offgrid
from wacor.signoff.tools import sta
from wacor.core import gates
from wacor.liberty import faults as lib_faults
from wacor.liberty import writer as liberty

LIB = "sky130_fd_sc_hd"
NAND3 = "sky130_fd_sc_hd__nand3_1"



@pytest.fixture(scope="module")
def recs(kitlib):
    return synthetic.cells({n: kitlib.cells[n].grid() for n in synthetic.CELLS})


def test_tcl_values():
    assert sta.tcl_value(0.1) == "0.1"
    assert sta.tcl_value(3) == "3"
    assert sta.tcl_value("a b") == "{a b}"
    assert sta.tcl_value(["x", 1.5, ["y"]]) == "[list {x} 1.5 [list {y}]]"
    assert sta.tcl_value([]) == "{}"
    for bad in ("a}b", "a\\b", float("nan")):
        with pytest.raises(ValueError):
            sta.tcl_value(bad)
    with pytest.raises(ValueError):
        sta.preamble({"1bad": 1})


@pytest.mark.parametrize("line", [
    'puts "Warning: planted warning"',
    'puts "Error: planted error"',
    'puts "  something WARNING in the middle"',
])
def test_runner_fails_on_one_warning_or_error_line(line, tmp_path):
    script = tmp_path / "s.tcl"
    script.write_text(f'puts "fine line"\n{line}\n')
    with pytest.raises(sta.StaError, match="1 Warning/Error line"):
        sta.run_script(script, {}, tmp_path / "w")


def test_runner_passes_with_zero_such_lines(tmp_path):
    script = tmp_path / "s.tcl"
    script.write_text('puts "value $x"\n')
    run = sta.run_script(script, {"x": 2.5}, tmp_path / "w")
    assert "value 2.5" in run.output
    assert run.gate == gates.zero_count(0, "sta_warnings", run.gate.where)


def test_runner_fails_on_nonzero_exit_and_tcl_error(tmp_path):
    script = tmp_path / "s.tcl"
    script.write_text("exit 3\n")
    with pytest.raises(sta.StaError, match="exit code 3"):
        sta.run_script(script, {}, tmp_path / "a")
    script.write_text("no_such_command_here\n")
    with pytest.raises(sta.StaError):
        sta.run_script(script, {}, tmp_path / "b")


def test_a_tool_warning_is_caught(kitlib, recs, tmp_path):
    """OpenSTA's own warning (exit 0): a library read twice under one name."""
    p = tmp_path / "a.lib"
    liberty.write_liberty(p, kitlib.header, recs, "epSS", LIB, kitlib.cells)
    sdc = tmp_path / "x.sdc"
    sdc.write_text("set_units -time ps\n")      # disagrees with the library: Warning 345
    v = sta.one_cell_netlist(NAND3, ["A", "B", "C"], ["Y"], tmp_path / "one.v")
    with pytest.raises(sta.StaError, match="Warning"):
        sta.read_check([p], tmp_path / "w", verilog_files=[v], top="wacor_one",
                       sdc_files=[sdc])


def test_arc_values_interpolate_exactly_on_a_bilinear_model(kitlib, recs, tmp_path):
    """The synthetic tables are linear in slew and load, so OpenSTA's interpolation
    must return the model itself at points between grid points, rise/fall slews apart."""
    p = tmp_path / "a.lib"
    liberty.write_liberty(p, kitlib.header, recs, "epSS", LIB, kitlib.cells)
    cell = recs[0]
    assert cell.name == NAND3
    arc = cell.arcs[1]
    qs = [sta.ArcQuery("B", "Y", 0.037, 0.41, 0.0042), sta.ArcQuery("B", "Y", 0.9, 0.02, 0.1)]
    got = sta.cell_timing(p, NAND3, ["A", "B", "C"], ["Y"], qs, tmp_path / "w")

    def model(tab, s, c):          # from the table's own corner values (bilinear exact)
        i1, i2, v = tab.index_1, tab.index_2, tab.values
        ds = (v[1][0] - v[0][0]) / (i1[1] - i1[0])
        dc = (v[0][1] - v[0][0]) / (i2[1] - i2[0])
        return v[0][0] + ds * (s - i1[0]) + dc * (c - i2[0])

    for q, val in zip(qs, got.values):
        assert val.sense == "negative_unate"
        # negative unate: the output rises after the input falls
        want = {"delay_rise": model(arc.cell_rise, q.slew_fall_ns, q.load_pf),
                "delay_fall": model(arc.cell_fall, q.slew_rise_ns, q.load_pf),
                "slew_rise": model(arc.rise_transition, q.slew_fall_ns, q.load_pf),
                "slew_fall": model(arc.fall_transition, q.slew_rise_ns, q.load_pf)}
        for k, w in want.items():
            assert getattr(val, k) == pytest.approx(w, rel=1e-6, abs=1e-9), k
    assert got.pin_caps == pytest.approx({p.name: p.capacitance_pf for p in cell.pins
                                          if p.direction == "input"}, rel=1e-6)


def test_arc_values_do_not_depend_on_library_units(kitlib, recs, tmp_path):
    hdr = copy.deepcopy(kitlib.header)
    hdr.attrs["time_unit"] = "1ps"
    hdr.capacitive_load_unit = (1.0, "ff")
    a, b = tmp_path / "ns.lib", tmp_path / "ps.lib"
    liberty.write_liberty(a, kitlib.header, recs, "epSS", LIB, kitlib.cells)
    liberty.write_liberty(b, hdr, recs, "epSS", LIB, kitlib.cells)
    qs = [sta.ArcQuery("A", "Y", 0.2, 0.05, 0.03)]
    va = sta.cell_timing(a, NAND3, ["A", "B", "C"], ["Y"], qs, tmp_path / "a")
    vb = sta.cell_timing(b, NAND3, ["A", "B", "C"], ["Y"], qs, tmp_path / "b")
    for k in ("delay_rise", "delay_fall", "slew_rise", "slew_fall"):
        assert getattr(va.values[0], k) == pytest.approx(getattr(vb.values[0], k), rel=1e-6)
    assert va.pin_caps == pytest.approx(vb.pin_caps, rel=1e-6)


def test_other_inputs_do_not_set_the_output_slew(kitlib, recs, tmp_path):
    """The arc's own slew, even after another input was given a slow transition
    (it stays set on its port) whose arc would give a larger output slew."""
    p = tmp_path / "a.lib"
    liberty.write_liberty(p, kitlib.header, recs, "epSS", LIB, kitlib.cells)
    qs = [sta.ArcQuery("B", "Y", 1.5, 1.5, 0.0005), sta.ArcQuery("A", "Y", 0.01, 0.01, 0.0005)]
    got = sta.cell_timing(p, NAND3, ["A", "B", "C"], ["Y"], qs, tmp_path / "w")
    a, b = recs[0].arcs[0], recs[0].arcs[1]
    assert got.values[0].slew_rise == pytest.approx(b.rise_transition.values[6][0], rel=1e-6)
    assert got.values[1].slew_rise == pytest.approx(a.rise_transition.values[0][0], rel=1e-6)
    assert got.values[1].slew_fall == pytest.approx(a.fall_transition.values[0][0], rel=1e-6)


# ------------------------------------------------------------------ two timing groups
@pytest.fixture(scope="module")
def two(kitlib, tmp_path_factory):
    """nand3 A->Y as two timing groups 2x apart (tests/cases/two_groups.py)."""
    recs = two_groups.records({n: kitlib.cells[n].grid() for n in synthetic.CELLS})
    p = tmp_path_factory.mktemp("two") / "two.lib"
    return liberty.write_liberty(p, kitlib.header, recs, "epSS", LIB, kitlib.cells), recs


QS = [sta.ArcQuery("A", "Y", 0.037, 0.41, 0.0042), sta.ArcQuery("A", "Y", 0.9, 0.02, 0.1),
      sta.ArcQuery("B", "Y", 0.2, 0.05, 0.03)]


def test_cell_timing_reads_the_worst_of_two_timing_groups(two, tmp_path):
    """Two groups for one pair are two OpenSTA edges: cell_timing gives the larger
    (the latest arrival, the largest slew), each input edge at its own slew."""
    lib, recs = two
    got = sta.cell_timing(lib, NAND3, ["A", "B", "C"], ["Y"], QS, tmp_path)
    for q, val in zip(QS, got.values):
        want = two_groups.values(recs[0], q.related_pin, q.slew_rise_ns, q.slew_fall_ns,
                                 q.load_pf)
        assert val.sense == "negative_unate"
        for k, w in want.items():
            assert getattr(val, k) == pytest.approx(w, rel=1e-6, abs=1e-9), (q, k)
    res = offgrid.check_offgrid(lib, two_groups.simulator(recs), tmp_path / "offgrid")
    assert res.ok, res.summary()["misses"]
    assert not [r for r in lib_faults.check_liberty_against(recs, lib, tmp_path / "lc")
                if not r.ok]


@pytest.mark.parametrize("old,new,keys", [
    ("arrival_max_", "arrival_min_", ("delay_rise", "delay_fall")),
    ("slew_max_", "slew_min_", ("slew_rise", "slew_fall")),
])
def test_min_for_max_in_cell_timing_is_caught_by_value(two, tmp_path, monkeypatch, old, new,
                                                       keys):
    """A copy of cell_timing.tcl reading min for max returns the smaller group, and
    that is caught by value on A->Y alone: in sign-off by off-grid's OpenSTA-vs-table
    gate, in the Liberty tests by faults.check_liberty_against."""
    lib, recs = two
    src = sta.STA_DIR / "cell_timing.tcl"
    text = src.read_text()
    assert text.count(old) == 2
    mutant = tmp_path / "sta"
    mutant.mkdir()
    (mutant / "cell_timing.tcl").write_text(text.replace(old, new))
    monkeypatch.setattr(sta, "STA_DIR", mutant)
    got = sta.cell_timing(lib, NAND3, ["A", "B", "C"], ["Y"], QS, tmp_path / "q")
    for q, val in zip(QS, got.values):
        low = two_groups.values(recs[0], q.related_pin, q.slew_rise_ns, q.slew_fall_ns,
                                q.load_pf, pick=min)
        for k in keys:
            assert getattr(val, k) == pytest.approx(low[k], rel=1e-6, abs=1e-9), (q, k)
    og = offgrid.check_offgrid(lib, two_groups.simulator(recs), tmp_path / "offgrid")
    misses = [g for g in og.results if not g.ok]
    assert misses and all(g.where.startswith(f"{NAND3} A->Y {keys[0][:5]}") and g.value > 2
                          for g in misses), misses
    assert {g.where.split()[2] for g in misses if g.where.endswith("(sta vs table)")} \
        == set(keys)
    lc = [r for r in lib_faults.check_liberty_against(recs, lib, tmp_path / "lc") if not r.ok]
    assert lc and {r.where.split()[2] for r in lc} == set(keys)
    assert all(r.where.startswith(f"{NAND3} A->Y") and r.value > 2 for r in lc)
