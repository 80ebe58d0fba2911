"""hdll's scan flop sky130_fd_sc_hdll__sdfxtp_1 (issue #10), the twin of hd's dfxtp_1:
its roles and states read from the kit (ff next_state "(D&!SCE) | (SCD&SCE)", the
test_cell naming D the data pin), the eight CLK->Q `when` groups each simulated in its
own state with the kit's tables only, setup/hold on D, SCD and SCE in each state of the
pin (SCE: D != SCD, the worst written), min_pulse_width with SCE = 0, and the Liberty:
groups of two tables, when/sdf_cond, test_cell, nextstate_type, read back equal and read
by OpenSTA. Planted faults (two `when` groups' tables swapped; SCD's setup written as
D's) are caught by value.

Simulations: the kit's combined-family tt models (the legacy card has no bin for one
sdfxtp_1 PMOS, wacor/char/modelbins.py) on the plain netlist, at ONE grid point (the
smallest clock slew and load; checks at the smallest clock and data slew), the checks
on the rising data edge only and at a coarse search resolution (COARSE_NS instead
of 1 ps): ~30 s on one core. The full cell on the kit's grids is measured outside the
tests (the report of issue #10's helper)."""
from __future__ import annotations

import math
import re
from dataclasses import replace
from pathlib import Path

import pytest

from wacor.char import constraint as cons
from wacor.char.clocked import (assemble_clk_q_groups, by_stream, clk_q_trial, scan_pin_caps,
                                when_states)
from wacor.char.common import CharError
from wacor.char.flop import TrialResult, flop_function, flop_roles
from wacor.char.flopcell import FlopPlan, _kit_groups, plan_flop
from wacor.char.waveform import Thresholds
from wacor.core import records, usage
from wacor.core.records import CellChar, ConstraintArc, PulseWidth, Table1D, Table2D
from wacor.liberty import reader, writer
from wacor.liberty.kitlib import cell_text, liberty_text_of, read_kit_library
from wacor.signoff.tools import sta
from cases.hdll_cases import hdll_kit_path, timing_spans

HDLL = "sky130_fd_sc_hdll"
SDF = f"{HDLL}__sdfxtp_1"
COARSE_NS = 0.005          # the tests' search resolution (the job's: 0.001)
MARGIN_NS = 0.006          # the capture/fail check's margin (> COARSE_NS)


@pytest.fixture(scope="module")
def klib(kit):
    return read_kit_library(hdll_kit_path(kit), [SDF])


@pytest.fixture(scope="module")
def kc(klib):
    return klib.cells[SDF]


@pytest.fixture(scope="module")
def fn(kc):
    return flop_function(kc)


def _lits(when: str) -> dict[str, int]:
    """'(!D&SCD&SCE)' -> {'D': 0, 'SCD': 1, 'SCE': 1}"""
    return {t.strip().lstrip("!"): 0 if t.strip().startswith("!") else 1
            for t in when.strip().strip("()").split("&")}


# ------------------------------------------------------------------ roles and states
def test_roles_come_from_the_ff_and_the_test_cell(kc, fn):
    assert flop_roles(kc) == ("CLK", "D", "Q")
    assert (fn.clock, fn.out, fn.data, fn.inputs) == ("CLK", "Q", "D", ("D", "SCD", "SCE"))
    assert fn.next_state == "(D&!SCE) | (SCD&SCE)"
    assert kc.test_cell.ff["next_state"] == "D"
    # without its test_cell the data pin of functional mode is unknown: a named error
    with pytest.raises(CharError, match="not a D flop"):
        flop_function(replace(kc, test_cell=None))
    _kit_groups(kc, "CLK", "D", "Q", list(fn.inputs))
    for drop in ("hold_rising", "setup_rising"):
        fewer = replace(kc, timings=[t for t in kc.timings
                                     if not (t.pin == "SCE" and t.timing_type == drop)])
        with pytest.raises(NotImplementedError, match=f"missing.*SCE.*{drop}"):
            _kit_groups(fewer, "CLK", "D", "Q", list(fn.inputs))
    q = [t for t in kc.timings if t.timing_type == "rising_edge"]
    same = replace(kc, timings=[replace(t, when=q[0].when) if t is q[1] else t
                                for t in kc.timings])
    with pytest.raises(NotImplementedError, match="repeated"):
        _kit_groups(same, "CLK", "D", "Q", list(fn.inputs))


def test_each_pins_states(fn):
    def st(pin):
        return [(dict(s.sides), s.invert) for s in fn.states(pin)]
    assert st("D") == [({"SCD": 0, "SCE": 0}, False), ({"SCD": 1, "SCE": 0}, False)]
    assert st("SCD") == [({"D": 0, "SCE": 1}, False), ({"D": 1, "SCE": 1}, False)]
    # SCE: D != SCD; with D = 1, SCD = 0 the next state is SCE's inverse
    assert st("SCE") == [({"D": 0, "SCD": 1}, False), ({"D": 1, "SCD": 0}, True)]


def test_each_clk_to_q_group_is_planned_in_its_own_state(kc, fn, klib):
    th = Thresholds.from_header(klib.header)
    plan = _plan(kc, th, Path("/nonexistent"), net=None)
    groups = [(g, t) for g, t in enumerate(kc.timings) if t.timing_type == "rising_edge"]
    assert len(groups) == 8 and len(plan.clk_q) == 8
    assert sorted(t.group for t in plan.clk_q) == [g for g, _ in groups]
    for task in plan.clk_q:
        kt = kc.timings[task.group]
        want = _lits(kt.when)
        assert when_states(fn, kt.when) == [want]
        tr = clk_q_trial(task.job, 0.01, *task.points[0], task.q_edge, 1e-9, task.state)
        at_edge = {**dict(tr.sides), task.job.data_pin: tr.d_pwl[-1][1]}
        assert tr.d_pwl[-1][0] < tr.t_edge_s            # the pin settled before the edge
        assert at_edge == want, kt.when                 # every data input at the when's
        assert tuple(p for p, _ in tr.sides) == task.job.side_pins
        # Q starts at the other rail and goes to the next state; the kit's sense agrees
        assert (tr.q_from, tr.q_to) == (1 - fn.next(want), fn.next(want))
        assert kt.timing_sense == ("positive_unate" if fn.next(want) else "negative_unate")
        # the moving pin: D with SCE = 0, SCD with SCE = 1 (Q follows it)
        assert task.job.data_pin == ("SCD" if want["SCE"] else "D")
    # SCE moves in no group: its capacitance from runs in its own states
    assert {(t.state.pin, t.state.tag, t.q_edge) for t in plan.caps} == {
        ("SCE", "D0SCD1", "rise"), ("SCE", "D0SCD1", "fall"),
        ("SCE", "D1SCD0", "fall"), ("SCE", "D1SCD0", "rise")}


def _grids(plan):
    """Both Q edges on the plan's grid (no adaptive index)."""
    return {e: (plan.slews, plan.loads) for e in ("rise", "fall")}


def test_a_measured_edge_that_is_not_the_kits_sense_is_a_named_error(kc, fn, klib):
    """Made-up captured trials (each Q edge as planned from the function) against a
    kit group whose sense, or tables, say the other edge."""
    th = Thresholds.from_header(klib.header)
    plan = _plan(kc, th, Path("/nonexistent"), net=None)
    res = [[TrialResult(True, "", 0.0, 0.3, 0.05, 1.8, True)] for _ in plan.clk_q]
    arcs = assemble_clk_q_groups(fn, kc, _grids(plan), by_stream(plan.clk_q, res),
                                 "t")
    assert [a.timing_sense for a in arcs] == [t.timing_sense for t in kc.timings
                                              if t.timing_type == "rising_edge"]
    g = next(k for k, t in enumerate(kc.timings) if t.when == "(D&!SCD&!SCE)")
    for bad in (replace(kc.timings[g], timing_sense="negative_unate"),
                replace(kc.timings[g], tables={"cell_fall": kc.timings[g].tables["cell_rise"],
                                               "fall_transition": kc.timings[g].tables[
                                                   "rise_transition"]})):
        flipped = replace(kc, timings=[bad if k == g else t
                                       for k, t in enumerate(kc.timings)])
        with pytest.raises(CharError, match=r"\(D&!SCD&!SCE\).*Q measured rise"):
            assemble_clk_q_groups(fn, flipped, _grids(plan), by_stream(plan.clk_q, res),
                                  "t")


def test_check_trials_hold_the_states_and_invert_q_where_the_state_does(kc, fn, klib):
    th = Thresholds.from_header(klib.header)
    plan = _plan(kc, th, Path("/nonexistent"), net=None)
    seen = set()
    for task in plan.checks:
        st = task.state
        seen.add((st.pin, task.check if task.check.startswith("pulse") else task.check,
                  st.tag))
        assert task.job.data_pin == st.pin and set(task.job.side_pins) == {
            p for p, _ in st.sides}
        p = task.points[0]
        lo, hi = cons.bracket(p.shape)
        for x in (lo, hi):
            tr = cons.trial(p.shape, x)
            assert tr.sides == st.sides
            levels = {**dict(st.sides)}
            d_end = tr.d_pwl[-1][1] if task.check != "hold" else 1 - tr.d_pwl[-1][1]
            # the level captured is the next state of the pin's level in that state
            assert tr.q_to == fn.next({**levels, st.pin: d_end})
            assert tr.q_from == 1 - tr.q_to
    assert {(p, c) for p, c, _ in seen} == {
        (p, c) for p in ("D", "SCD", "SCE") for c in ("setup", "hold")} | {
        ("D", "pulse_high"), ("D", "pulse_low")}
    assert {t for p, c, t in seen if p == "SCE"} == {"D0SCD1", "D1SCD0"}
    assert {t for p, c, t in seen if c.startswith("pulse")} == {"SCD0SCE0", "SCD1SCE0"}


def test_the_worst_state_is_written_and_the_spread_kept(fn, klib):
    """Each check table is the largest over the pin's states, point by point; the
    state spread is recorded (report)."""
    _Job.th = Thresholds.from_header(klib.header)
    cs, ds = [0.01, 1.5], [0.01]
    tasks, results = [], []
    for pin in fn.inputs:
        for k, st in enumerate(fn.states(pin)):
            for check in ("setup", "hold"):
                for edge in ("rise", "fall"):
                    tasks.append(cons.CheckTask(_Job(), check, edge, [], Path("x"), st))
                    base = {"D": 0.1, "SCD": 0.2, "SCE": 0.3}[pin]
                    # state 0 worse at the first point, state 1 at the second
                    results.append([cons.Bisected(base + (0.05 if k == 0 else 0), 0.3, 9),
                                    cons.Bisected(base + (0.07 if k == 1 else 0), 0.3, 9)])
    for st in fn.states("D"):
        for check in ("pulse_high", "pulse_low"):
            for level in ("rise", "fall"):
                tasks.append(cons.CheckTask(_Job(), check, level, [], Path("x"), st))
                results.append([cons.Bisected(0.2 + (0.01 if level == "fall" else 0), 0, 9),
                                cons.Bisected(0.9, 0, 9)])
    arcs, (pw,) = cons.assemble_scan_checks(fn, list(fn.inputs), cs, ds, tasks, results)
    assert [(a.pin, a.timing_type) for a in arcs] == [
        (p, t) for p in ("D", "SCD", "SCE") for t in ("setup_rising", "hold_rising")]
    for a in arcs:
        base = {"D": 0.1, "SCD": 0.2, "SCE": 0.3}[a.pin]
        for t in (a.rise_constraint, a.fall_constraint):
            assert t.values == [[pytest.approx(base + 0.05)], [pytest.approx(base + 0.07)]]
        assert a.state_spread_ns["rise_constraint"] == pytest.approx(0.07)
        assert a.states == [dict(s.sides) for s in fn.states(a.pin)]
    assert pw.rise_constraint.values == [pytest.approx(0.21), 0.9]


class _Job:
    th = None


# ------------------------------------------------------------------ simulations
def _plan(kc, th, work: Path, net, grid=(0,), cgrid=(0,)) -> FlopPlan:
    from wacor.char.sources import ModelSource
    src = ModelSource("kit_tt", "* models", None, "combined")
    return plan_flop(src, "plain", SDF, net, kc, th, list(grid), list(cgrid), work)


@pytest.fixture(scope="module")
def sim(kit, kc, klib, tmp_path_factory):
    """One grid point of CLK->Q (every group and SCE's capacitance runs) and of the
    checks D, SCD (one state each) and SCE (both states), setup and hold, rising data
    edge, at COARSE_NS."""
    from wacor.char.extract import cell_netlist
    from wacor.char.sources import ModelSource, build_kit_combined_deck, include_line
    work = tmp_path_factory.mktemp("sdfxtp")
    models = build_kit_combined_deck(kit, work / "models")
    net = cell_netlist(kit, HDLL, SDF, "plain", work / "nets")
    src = ModelSource("kit_tt", include_line(models), models, "combined")
    th = Thresholds.from_header(klib.header)
    plan = plan_flop(src, "plain", SDF, net, kc, th, [0], [0], work / "char")
    fn = plan.fn
    clk = [t.run() for t in plan.clk_q]
    caps = [t.run() for t in plan.caps]
    arcs = assemble_clk_q_groups(fn, kc, _grids(plan), by_stream(plan.clk_q, clk),
                                 "test")
    pin_caps = scan_pin_caps(fn, [*plan.clk_q, *plan.caps], clk + caps)
    mp = pytest.MonkeyPatch()
    mp.setattr(cons, "RESOLUTION_NS", COARSE_NS)
    wanted = {("D", "SCD0SCE0"), ("SCD", "D0SCE1"), ("SCE", "D0SCD1"), ("SCE", "D1SCD0")}
    checks, transients = {}, {}
    try:
        for t in plan.checks:
            if (t.state.pin, t.state.tag) in wanted and t.edge == "rise" \
                    and t.check in ("setup", "hold"):
                with usage.kind("test_flop_scan") as scope:
                    got = t.run()[0]
                checks[(t.state.pin, t.state.tag, t.check)] = (t, got)
                transients[(t.state.pin, t.state.tag, t.check)] = scope.transients
    finally:
        mp.undo()
    return dict(plan=plan, clk=clk, caps=caps, arcs=arcs, pin_caps=pin_caps, checks=checks,
                transients=transients, th=th, work=work)


def test_every_clk_to_q_group_measured_in_its_state_with_the_kits_tables(sim, kc):
    arcs = sim["arcs"]
    kit_q = [t for t in kc.timings if t.timing_type == "rising_edge"]
    assert [(a.when, a.sdf_cond, a.timing_sense) for a in arcs] == [
        (t.when, t.sdf_cond, t.timing_sense) for t in kit_q]
    for a, kt in zip(arcs, kit_q):
        assert a.timing_type == "rising_edge" and (a.related_pin, a.pin) == ("CLK", "Q")
        assert writer.arc_tables(a) == sorted(kt.tables, key=writer.DELAY_TABLES.index)
        assert a.states == [_lits(kt.when)]
        for t in writer.arc_tables(a):
            v = getattr(a, t).values[0][0]
            assert 0.005 < v < 1.0, (kt.when, t, v)
    rise = [a.cell_rise.values[0][0] for a in arcs if a.cell_rise]
    fall = [a.cell_fall.values[0][0] for a in arcs if a.cell_fall]
    # the states differ little (the kit's by <= 1.5 %); rise and fall by more
    assert max(rise) - min(rise) < 0.002 and max(fall) - min(fall) < 0.002
    assert min(rise) - max(fall) > 0.005


def test_a_state_reached_by_another_pin_gives_the_same_clk_to_q(sim, kc):
    """SCE's capacitance runs reach four of the states with SCE moving instead of D or
    SCD: the group's CLK->Q is the state's, whatever pin moved before the edge."""
    by_when = {frozenset(a.states[0].items()): a for a in sim["arcs"]}
    for t, (r,) in zip(sim["plan"].caps, sim["caps"]):
        lv = {**dict(t.state.sides), "SCE": 1 if (t.q_edge == "rise") != t.state.invert else 0}
        a = by_when[frozenset(lv.items())]
        tab = a.cell_rise if t.q_edge == "rise" else a.cell_fall
        assert r.captured and abs(r.clk_q_ns - tab.values[0][0]) < 0.0005, (lv, r.clk_q_ns)


def test_pin_capacitances(sim, kc):
    caps = sim["pin_caps"]
    assert set(caps) == {"CLK", "D", "SCD", "SCE"}
    assert all(0.0005 < v < 0.006 for v in caps.values()), caps
    # SCE drives the mux select of both legs: about twice D's (the kit: 3.4 vs 1.7 fF)
    assert caps["SCE"] > 1.5 * caps["D"]


def test_setup_and_hold_bracket_and_converge_on_each_pin(sim):
    for (pin, tag, check), (task, b) in sim["checks"].items():
        lo, hi = cons.bracket(task.points[0].shape)
        assert lo * 1e9 < b.value_ns < hi * 1e9 and 0.1 < b.ref_clk_q_ns < 0.5
        # the search's transients (several trials each, the far one included), fewer
        # than the bisection's far, near and halvings to COARSE_NS (one trial each)
        n_tran = sim["transients"][(pin, tag, check)]
        assert 3 <= b.steps and 1 <= n_tran < 2 + math.ceil(
            math.log2((hi - lo) / 1e-9 / COARSE_NS)), (b, n_tran)
        # setup after the data edge, hold before it: the kit's signs at this point
        assert (b.value_ns > 0) if check == "setup" else (b.value_ns < 0), (pin, tag, b)
    v = {k: b.value_ns for k, (_, b) in sim["checks"].items()}
    # SCD's setup (the scan leg) is longer than D's, as in the kit (0.1375 vs 0.1058 ns)
    assert v[("SCD", "D0SCE1", "setup")] > v[("D", "SCD0SCE0", "setup")] + 2 * MARGIN_NS
    # SCE's two states differ by more than the resolution: which D/SCD levels a check
    # of SCE uses matters, and the written value is the larger
    assert abs(v[("SCE", "D0SCD1", "setup")] - v[("SCE", "D1SCD0", "setup")]) > 3 * COARSE_NS


def _capture_check(task, value_ns: float) -> tuple[bool, bool]:
    """(passes a margin inside the written value, fails a margin outside it), by the
    characterisation criterion on the pin's own trial, against its far trial."""
    sh = task.points[0].shape
    lo, hi = cons.bracket(sh)
    far, inside, outside = task._run([cons.trial(sh, hi),
                                      cons.trial(sh, (value_ns + MARGIN_NS) * 1e-9),
                                      cons.trial(sh, (value_ns - MARGIN_NS) * 1e-9)],
                                     "capture check")
    return cons.passes(inside, far.clk_q_ns), not cons.passes(outside, far.clk_q_ns)


# ------------------------------------------------------------------ the Liberty
def _cell(sim, kc) -> CellChar:
    """The simulated groups as a cell record (the fall_constraint tables, not run here,
    repeat the rise ones; pulse widths made up: only what is checked is simulated)."""
    cs = [0.01]
    t = {k: b.value_ns for k, (_, b) in sim["checks"].items()}
    worst = {"D": ("SCD0SCE0",), "SCD": ("D0SCE1",), "SCE": ("D0SCD1", "D1SCD0")}
    cons_arcs = []
    for pin in ("D", "SCD", "SCE"):
        for ttype, check in (("setup_rising", "setup"), ("hold_rising", "hold")):
            v = max(t[(pin, tag, check)] for tag in worst[pin])
            tab = Table2D(cs, [0.01], [[v]])
            cons_arcs.append(ConstraintArc("CLK", pin, ttype, tab, tab))
    # (the kit's min_pulse_width names no related_output_pin)
    pw = PulseWidth("CLK", "", Table1D(cs, [0.15]), Table1D(cs, [0.2]))
    fn = sim["plan"].fn
    from wacor.char.clocked import scan_pins
    return CellChar(SDF, kc.area, scan_pins(kc, fn, sim["pin_caps"]), sim["arcs"], "plain",
                    "tt", cons_arcs, [pw], dict(kc.ff), kc.test_cell)


@pytest.fixture(scope="module")
def lib(sim, kc, klib):
    path = sim["work"] / "lib" / f"{HDLL}__tt_025C_1v80.lib"
    cell = _cell(sim, kc)
    writer.write_liberty(path, klib.header, [cell], "tt", HDLL, klib.cells)
    return path, cell


def test_the_liberty_has_the_kits_groups_as_the_kit_writes_them(lib, kit, kc):
    path, cell = lib
    text = path.read_text()
    kit_text = cell_text(liberty_text_of(hdll_kit_path(kit)), SDF)
    spans = timing_spans(text)
    q = [text[a:b] for a, b in spans if 'timing_type : "rising_edge"' in text[a:b]]
    assert len(q) == 8
    for g, kt in zip(q, [t for t in kc.timings if t.timing_type == "rising_edge"]):
        tables = re.findall(r"^\s*(\w+) \(\"wacor_delay", g, re.M)
        assert sorted(tables) == sorted(kt.tables)           # only the kit's two tables
        for line in (f'when : "{kt.when}";', f'sdf_cond : "{kt.sdf_cond}";',
                     f'timing_sense : "{kt.timing_sense}";'):
            assert line in g and line in kit_text
    # the ff group, the clock, each data input's nextstate_type, the test_cell: the kit's
    back = reader.read_back(path)
    (c,) = back.cells
    assert c.ff == kc.ff and c.test_cell == kc.test_cell
    assert {p.name: p.nextstate_type for p in c.pins if p.direction == "input"} == {
        "CLK": "", "D": "data", "SCD": "scan_in", "SCE": "scan_enable"}
    assert [p.name for p in c.pins if p.clock] == ["CLK"]
    for p in ("D", "SCD", "SCE"):
        assert [(k.pin, k.timing_type) for k in c.constraints if k.pin == p] == [
            (p, "setup_rising"), (p, "hold_rising")]
    assert "test_cell () {" in text and 'signal_type : "test_scan_enable";' in text
    assert "related_output_pin" not in text and "related_output_pin" not in kit_text
    assert reader.records_equal(back.cells, [cell])
    # a group's missing table comes back None
    assert back.cells[0].arcs[0].cell_fall is None


def test_opensta_reads_the_scan_flop_with_no_warning(lib, tmp_path):
    path, _ = lib
    run = sta.read_check([path], tmp_path)
    assert run.gate.ok and sta.noise_lines(run.output) == []


def test_the_writer_refuses_a_delay_table_without_its_transition(lib, klib, tmp_path):
    _, cell = lib
    bad = replace(cell, arcs=[replace(cell.arcs[0], rise_transition=None)] + cell.arcs[1:])
    with pytest.raises(writer.LibertyWriteError, match="transition table"):
        writer.write_liberty(tmp_path / "x.lib", klib.header, [bad], "tt", HDLL, klib.cells)
    none = replace(cell, arcs=[replace(cell.arcs[0], cell_rise=None, rise_transition=None)])
    with pytest.raises(writer.LibertyWriteError, match="at least one pair"):
        writer.write_liberty(tmp_path / "y.lib", klib.header, [none], "tt", HDLL, klib.cells)
    assert not list(tmp_path.glob("*.lib"))


def test_records_with_two_table_groups_and_a_test_cell_load(lib, tmp_path):
    _, cell = lib
    records.save(tmp_path / "cells.json", [cell])
    assert records.load(tmp_path / "cells.json", list[CellChar]) == [cell]


# ------------------------------------------------------------------ planted faults
def _group_misses(path: Path, cell: CellChar, tol_ns: float = 0.0005) -> list[str]:
    """Each CLK->Q group of a written Liberty (by its when) against the run in its own
    state: every table value within tol_ns."""
    (c,) = reader.read_back(path).cells
    ref = {a.when: a for a in cell.arcs}
    miss = []
    for a in c.arcs:
        for t in writer.DELAY_TABLES:
            got, want = getattr(a, t), getattr(ref[a.when], t)
            if (got is None) != (want is None):
                miss.append(f"{a.when} {t}: present {got is not None}")
            elif got is not None and abs(got.values[0][0] - want.values[0][0]) > tol_ns:
                miss.append(f"{a.when} {t}: {got.values[0][0]:.4f} ns, its state "
                            f"{want.values[0][0]:.4f} ns")
    return miss


def _swap_group_values(text: str, when_a: str, when_b: str) -> str:
    """Two `when` groups' table values swapped (each keeps its own table names)."""
    spans = timing_spans(text)
    blocks = {}
    for a, b in spans:
        m = re.search(r'when : "([^"]+)";', text[a:b])
        if m and m.group(1) in (when_a, when_b):
            blocks[m.group(1)] = (a, b)
    vals = {w: re.findall(r"values \(.*?\);", text[a:b], re.S) for w, (a, b) in blocks.items()}
    out = text
    for w, other in ((when_a, when_b), (when_b, when_a)):
        a, b = blocks[w]
        seg = text[a:b]
        for old, new in zip(vals[w], vals[other]):
            seg = seg.replace(old, "\0" + new, 1)
        out = out.replace(text[a:b], seg.replace("\0", ""))
    return out


def test_two_when_groups_tables_swapped_are_caught_by_value(lib, tmp_path):
    path, cell = lib
    assert _group_misses(path, cell) == []
    # a positive and a negative group: D=1 vs D=0 with SCD = SCE = 0
    bad = tmp_path / "swapped.lib"
    bad.write_text(_swap_group_values(path.read_text(), "(D&!SCD&!SCE)", "(!D&!SCD&!SCE)"))
    miss = _group_misses(bad, cell)
    assert len(miss) == 4 and {m.split()[0] for m in miss} == {"(D&!SCD&!SCE)",
                                                                  "(!D&!SCD&!SCE)"}


def test_scd_setup_written_as_ds_is_caught_by_value(lib, sim, tmp_path):
    """The written SCD setup, checked on SCD's own trial: a margin inside passes, a
    margin outside fails. D's value written in its place fails that check."""
    path, cell = lib
    task = sim["checks"][("SCD", "D0SCE1", "setup")][0]

    def scd_setup(p):
        (c,) = reader.read_back(p).cells
        return next(k for k in c.constraints if (k.pin, k.timing_type) == (
            "SCD", "setup_rising")).rise_constraint.values[0][0]
    assert _capture_check(task, scd_setup(path)) == (True, True)
    text = path.read_text()
    spans = timing_spans(text)
    setup = {}
    for a, b in spans:
        if 'timing_type : "setup_rising"' in text[a:b]:
            pin = text.rfind('pin ("', 0, a)
            setup[text[pin + 6:text.index('"', pin + 6)]] = text[a:b]
    bad = tmp_path / "scd_as_d.lib"
    bad.write_text(text.replace(setup["SCD"], setup["D"]))
    assert scd_setup(bad) == pytest.approx(
        next(k for k in cell.constraints if (k.pin, k.timing_type) == (
            "D", "setup_rising")).rise_constraint.values[0][0])
    inside, outside = _capture_check(task, scd_setup(bad))
    assert not (inside and outside)          # caught: D's value is too short for SCD
