"""wacor.signoff.refs.refflop (and offgrid's flop part) on hdll's scan flop
sky130_fd_sc_hdll__sdfxtp_1 (next_state "(D&!SCE) | (SCD&SCE)", CLK->Q one `when`
group per (D, SCD, SCE) with one Q edge's two tables, setup/hold on D, SCD and SCE).

Without ngspice: the reference's own reading of the sample (data inputs, each
input's states, each `when` group's run); the several-state rule (inside must capture
in every state, outside must fail in at least one) just inside and just past the
margin on each side, a value written from a better state than the worst missing
inside, and an inverting state (SCE with D = 1, SCD = 0) moving the input to the
inverse of what Q captures; the deck's held inputs.

With ngspice (the sample tests/cases/hdll_sdfxtp_tt.lib, Wacor's own tables at the
kit's combined tt models, written by tests/cases/make_scan_sample.py; the same models
here, the netlist extracted from the kit's GDS, the kit's hdll header): the sample
passes every check of the reference; each planted fault is caught by a value outside
tolerance on the arc concerned and on no other (SCD setup and hold swapped, SCE's
rise and fall constraints swapped, a rising `when` group's CLK->Q tables exchanged
with a falling group's, one check doubled); off-grid, each `when` group alone through
its OpenSTA edge against runs in its own state.
"""
from __future__ import annotations

import dataclasses
import math
import re
from pathlib import Path

import pytest

from wacor.core import gates
from wacor.signoff import offgrid
from wacor.signoff.refs import refflop, refflop_lib
from wacor.signoff.refs import refflop_deck as deck
from wacor.signoff.refs.refflop_deck import Outcome, Trial
from wacor.signoff.refs.refflop_lib import PinState
from wacor.signoff.refs.refkit import Trip
from tests.cases.hdll_cases import HDLL, hdll_kit_path

CELL = f"{HDLL}__sdfxtp_1"
SAMPLE = Path(__file__).resolve().parent / "cases" / "hdll_sdfxtp_tt.lib"
TRIP = Trip(vdd=1.8, temp=25.0, in_pct={"rise": 50.0, "fall": 50.0},
            out_pct={"rise": 50.0, "fall": 50.0}, lower_pct={"rise": 20.0, "fall": 20.0},
            upper_pct={"rise": 80.0, "fall": 80.0}, derate=0.75)
HAIR = 1e-3
QPOINTS = ((0, 0), (1, 1))          # the sample's 2x2 CLK->Q grid (kit indices 1 and 5)
FAR_NS = 0.3


# ====================================================================== reading
@pytest.fixture(scope="module")
def flop() -> refflop_lib.FlopCell:
    cells = refflop_lib.read_flops(SAMPLE)
    assert [c.name for c in cells] == [CELL]
    return cells[0]


def test_reading_the_scan_flop(flop):
    """Data inputs, the functional data pin (test_cell), each input's states, and each
    `when` group's one run: the input that moves and the edge Q makes."""
    assert (flop.clock_pin, flop.capture_edge, flop.data_pin, flop.out_pin) == (
        "CLK", "rise", "D", "Q")
    assert flop.data_pins == ["D", "SCD", "SCE"]
    assert flop.pin_states("D") == [PinState("D", (("SCD", 0), ("SCE", 0))),
                                    PinState("D", (("SCD", 1), ("SCE", 0)))]
    assert flop.pin_states("SCD") == [PinState("SCD", (("D", 0), ("SCE", 1))),
                                      PinState("SCD", (("D", 1), ("SCE", 1)))]
    assert flop.pin_states("SCE") == [PinState("SCE", (("D", 0), ("SCD", 1)), False),
                                      PinState("SCE", (("D", 1), ("SCD", 0)), True)]
    edges = refflop._edge_groups(flop)
    assert len(edges) == 8 and all(g.when for g in edges)
    for g in edges:
        (st, q), = flop.runs(g.when)
        levels = {**dict(st.sides), st.pin: q ^ st.invert}
        assert flop.when_states(g.when) == [dict(sorted(levels.items(),
                                                        key=lambda x: flop.data_pins.index(x[0])))]
        assert set(g.tables) == ({"cell_rise", "rise_transition"} if q else
                                 {"cell_fall", "fall_transition"})
        assert st.pin == ("D" if levels["SCE"] == 0 else "SCD")
    specs = refflop.flop_specs(flop)
    assert sorted({(s.pin, s.group) for s in specs}) == sorted(
        [(p, t) for p in ("D", "SCD", "SCE") for t in ("setup_rising", "hold_rising")]
        + [("CLK", "min_pulse_width")])
    assert all(len(s.states) == 2 for s in specs)
    with pytest.raises(refflop_lib.RefError, match="names.*not data inputs"):
        flop.when_states("(D&X)")


# ====================================================================== the rule
SCE_STATES = tuple(PinState("SCE", sides, inv) for sides, inv in
                   (((("D", 0), ("SCD", 1)), False), ((("D", 1), ("SCD", 0)), True)))


def _spec(value: float, table: str = "rise_constraint") -> refflop.Spec:
    return refflop.Spec("setup_rising", table, "CLK", "SCE", (0, 0), 0.01, 0.01, value,
                        "setup", "rise", refflop._q_news("setup", table), "", SCE_STATES)


def state_flop(true_ns: dict):
    """A runner: a trial captures exactly when its offset reaches its state's true
    value; it checks the input moves to the level the state needs (an inverting state:
    the inverse of what Q captures)."""
    def run(trials):
        outs = []
        for tr in trials:
            if tr.kind != "clkq":
                want = refflop._q_news("setup", "rise_constraint")[0]
                assert tr.pin == "SCE" and tr.pin_new == want
                assert tr.q_new == want ^ int(dict(tr.sides)["D"] == 1)
            ok = tr.kind == "clkq" or tr.offset_ns >= true_ns[tr.sides]
            outs.append(Outcome(tr, ok, "" if ok else "Q stays (no capture)",
                                FAR_NS if ok else math.nan, 0.02 if ok else math.nan,
                                int(ok), (tr.q_new if ok else 1 - tr.q_new) * 1.8,
                                window_ns=2.0))
        return outs
    return run


TRUE = {SCE_STATES[0].sides: 0.10, SCE_STATES[1].sides: 0.16}     # the second is worst


@pytest.mark.parametrize("side", ["above", "below"])
@pytest.mark.parametrize("case,ok", [("inside", True), ("past", False)])
def test_several_states_rule_both_sides(side, case, ok):
    """The reference of an entry of several states is the worst (largest) state's own
    value: written within the point bound of it passes, a hair (0.5 ps, over the search's
    0.2 ps) past the bound above or below misses; each verdict names the worst state and
    the search found every state's value."""
    worst = TRUE[SCE_STATES[1].sides]
    bound = max(gates.POINT_REL_TOL * worst, gates.POINT_ABS_TOL_NS)
    m = bound - 0.0005 if case == "inside" else bound + 0.0005
    v = worst + (m if side == "above" else -m)
    res, summ = refflop.check_constraints(CELL, [_spec(v)], state_flop(TRUE), 0.001, TRIP)
    (r,) = res
    assert r.gate == "point" and r.ok is ok
    assert "in state D=1 SCD=0" in r.where
    row = summ["constraints"][0]
    assert row["state"] == "in state D=1 SCD=0"
    assert row["reference_ns"] == pytest.approx(worst, abs=refflop.SEARCH_RESOLUTION_NS)
    # the better state's search stops once it is known below the worst's (60 ps under)
    better = row["states_ns"][0]
    assert TRUE[SCE_STATES[0].sides] <= better < TRUE[SCE_STATES[1].sides]


def test_a_value_from_a_better_state_misses():
    """The best state's own value (60 ps under the worst's) misses against the worst
    state's reference, the verdict naming that state; in both orders of the states
    (the worst first, or last), so max and min cannot trade places."""
    for order in (SCE_STATES, SCE_STATES[::-1]):
        spec = dataclasses.replace(_spec(TRUE[SCE_STATES[0].sides]), states=order)
        res, summ = refflop.check_constraints(CELL, [spec], state_flop(TRUE), 0.001, TRIP)
        assert not res[0].ok and "in state D=1 SCD=0" in res[0].where
        assert res[0].value == pytest.approx(
            0.06 / max(gates.POINT_REL_TOL * 0.16, gates.POINT_ABS_TOL_NS), rel=1e-2)


def _fake_dut() -> deck.Dut:
    return deck.Dut(CELL, Path("/nonexistent.sp"), "* none", TRIP,
                    ("CLK", "D", "SCD", "SCE", "VGND", "VNB", "VPB", "VPWR", "Q"),
                    ("pin_clk", "pin_d", "pin_scd", "pin_sce", "0", "0", "vdd", "vdd",
                     "pin_q"), "CLK", "D", "Q", ("D", "SCD", "SCE"))


def test_deck_holds_the_other_inputs():
    """A trial moving SCE in the inverting state: SCE falls to 0 for Q to rise; D and
    SCD sources hold 1 and 0 from t = 0; the charge is SCE's source's; a trial that
    does not set every data input is a RefError."""
    tr = Trial("clkq", "rise", 0.01, 0.01, 0.001, 1, pin="SCE",
               sides=(("D", 1), ("SCD", 0)), invert=True)
    w = deck.build_waves(tr, TRIP, 1.0)
    d = [float(x) for x in w.d.split()[1::2]]
    assert d[0] == 1.8 and d[-1] == 0.0                 # SCE from 1 to 0
    text, _ = deck._trial_block(_fake_dut(), tr, 0, 1.0)
    assert "alter @vin_d[pwl] = [ 0 1.8 1e-9 1.8 ]" in text
    assert "alter @vin_scd[pwl] = [ 0 0 1e-9 0 ]" in text
    assert re.search(r"alter @vin_sce\[pwl\] = \[ 0\.0+e\+00 1\.8 ", text)
    assert "INTEG i(vin_sce)" in text
    with pytest.raises(refflop_lib.RefError, match="data inputs"):
        deck._trial_block(_fake_dut(), dataclasses.replace(tr, sides=(("D", 1),)), 0, 1.0)


# ====================================================================== with ngspice
@pytest.fixture(scope="module")
def header(kit):
    return hdll_kit_path(kit)


@pytest.fixture(scope="module")
def work(tmp_path_factory):
    return tmp_path_factory.mktemp("refflop_scan")


@pytest.fixture(scope="module")
def combined(kit, work):
    """The kit's combined tt models (the sample's), an excerpt deck in a tmp folder."""
    from wacor.char.sources import build_kit_combined_deck
    return build_kit_combined_deck(kit, work / "models")


@pytest.fixture(scope="module")
def net(kit, work):
    from wacor.char.extract import cell_netlist
    return cell_netlist(kit, HDLL, CELL, "extracted", work / "nets").path


def _check(lib: Path, net, combined, header, work):
    return refflop.check_flop(lib, combined, {CELL: net}, header, work / "flop",
                              points=QPOINTS, n_workers=2)


@pytest.fixture(scope="module")
def sample_check(net, combined, header, work):
    return _check(SAMPLE, net, combined, header, work)


def test_sample_passes_every_check(sample_check):
    """Wacor's own sdfxtp_1 (its char deck, the worst state per SCD/SCE entry) against
    the reference's deck: every CLK->Q group in its own state, the four pin
    capacitances, every constraint entry in every state of its input."""
    res, summ = sample_check
    misses = [str(r) for r in res if not r.ok]
    assert not misses, misses
    s = summ[CELL]
    assert sorted(s["caps"]) == ["CLK", "D", "SCD", "SCE"]
    assert len(s["constraints"]) == 3 * 2 * 2 + 2          # setup/hold x pins, pulses
    # CLK->Q at the points, and one verdict an entry against the reference's own search
    assert sum(r.gate == "point" for r in res) == 8 * len(QPOINTS) * 2 + len(s["constraints"])
    assert all(len(e["states_ns"]) == 2 for e in s["constraints"])   # every state searched
    for row in s["clkq"]:                                   # one run, in the when's state
        when = re.search(r"when (\S+)", row["where"]).group(1)
        assert len(row["states"]) == 1 and refflop_lib.eval_function(
            when, {**{p: int(v) for p, v in re.findall(r"(\w+)=(\d)", row["states"][0])},
                   **_moving_level(row)})


def _moving_level(row) -> dict:
    """The moving input's level in a CLK->Q row's run (the when names every input)."""
    held = dict(re.findall(r"(\w+)=(\d)", row["states"][0]))
    when = re.search(r"when (\S+)", row["where"]).group(1)
    pin = next(p for p in ("D", "SCD", "SCE") if p not in held)
    return {pin: 0 if f"!{pin}" in when.replace("(", "") else 1}


# ---------------------------------------------------------------- planted faults
def _close(text: str, open_at: int) -> int:
    depth = 0
    for t in refflop_lib._TOKEN.finditer(text, open_at):
        depth += {"{": 1, "}": -1}.get(t.group(), 0)
        if depth == 0:
            return t.end()
    raise AssertionError("unbalanced braces")


def _span(text: str, head: str, lo: int = 0, hi: int | None = None, has=()) -> tuple:
    """The first group matching `head` in [lo, hi) whose text holds every string in
    `has`."""
    hi = len(text) if hi is None else hi
    for m in re.finditer(head + r"\s*\{", text[:hi]):
        if m.start() >= lo:
            end = _close(text, m.end() - 1)
            if all(h in text[m.start():end] for h in has):
                return m.start(), end
    raise AssertionError(f"no group {head!r} with {has}")


def _values_span(text: str, pin: str, has: tuple, table: str) -> tuple:
    p = _span(text, r'\bpin\s*\(\s*"' + pin + r'"\s*\)')
    t = _span(text, r"\btiming\s*\(\s*\)", *p, has=has)
    a, b = _span(text, r"\b" + table + r'\s*\(\s*"\w+"\s*\)', *t)
    m = re.search(r"values\s*\((.*?)\)\s*;", text[a:b], re.S)
    return a + m.start(1), a + m.end(1)


def _swap_values(text: str, one: tuple, two: tuple) -> str:
    """Exchange the values of two tables, each (pin, has, table)."""
    (a1, b1), (a2, b2) = sorted([_values_span(text, *one), _values_span(text, *two)])
    return text[:a1] + text[a2:b2] + text[b1:a2] + text[a1:b1] + text[b2:]


def _scaled(text: str, where: tuple, factor: float) -> str:
    a, b = _values_span(text, *where)
    return text[:a] + re.sub(r"-?\d+\.\d+(?:[eE][-+]?\d+)?",
                             lambda m: f"{float(m.group()) * factor:.10g}", text[a:b]) + text[b:]


def _swap_types(text: str, pin: str, x: str, y: str) -> str:
    a, b = _span(text, r'\bpin\s*\(\s*"' + pin + r'"\s*\)')
    block = (text[a:b].replace(f'timing_type : "{x}"', "@@")
             .replace(f'timing_type : "{y}"', f'timing_type : "{x}"')
             .replace("@@", f'timing_type : "{y}"'))
    return text[:a] + block + text[b:]


RISE_WHEN, FALL_WHEN = "(!D&SCD&SCE)", "(!D&!SCD&!SCE)"
SETUP = ('timing_type : "setup_rising"',)
FAULTS = {
    "scd_setup_hold_swapped": (
        lambda t: _swap_types(t, "SCD", "setup_rising", "hold_rising"),
        ["CLK->SCD setup_rising", "CLK->SCD hold_rising"], "point"),
    "sce_setup_rise_fall_swapped": (
        lambda t: _swap_values(t, ("SCE", SETUP, "rise_constraint"),
                               ("SCE", SETUP, "fall_constraint")),
        ["CLK->SCE setup_rising rise_constraint", "CLK->SCE setup_rising fall_constraint"],
        "point"),
    "when_group_tables_exchanged": (
        lambda t: _swap_values(_swap_values(
            t, ("Q", (f'when : "{RISE_WHEN}"',), "cell_rise"),
            ("Q", (f'when : "{FALL_WHEN}"',), "cell_fall")),
            ("Q", (f'when : "{RISE_WHEN}"',), "rise_transition"),
            ("Q", (f'when : "{FALL_WHEN}"',), "fall_transition")),
        [f"when {RISE_WHEN}", f"when {FALL_WHEN}"], "point"),
    "scd_setup_fall_doubled": (
        lambda t: _scaled(t, ("SCD", SETUP, "fall_constraint"), 2.0),
        ["CLK->SCD setup_rising fall_constraint"], "point"),
}


@pytest.mark.parametrize("fault", FAULTS)
def test_planted_fault_is_caught_by_value_on_its_arc(fault, sample_check, net, combined,
                                                     header, work):
    """Each fault misses a gate by a value outside tolerance on each arc it touches, and
    on no other; never by an error."""
    edit, arcs, kind = FAULTS[fault]
    lib = work / f"fault_{fault}.lib"
    lib.write_text(edit(SAMPLE.read_text()))
    assert lib.read_text() != SAMPLE.read_text()
    res, _ = _check(lib, net, combined, header, work)
    misses = [r for r in res if not r.ok]
    for arc in arcs:
        hit = [m for m in misses if arc in m.where]
        assert hit, (arc, [str(m) for m in misses])
        assert all(m.gate.startswith(kind) and not math.isnan(m.value) for m in hit)
    stray = [str(m) for m in misses if not any(a in m.where for a in arcs)]
    assert not stray, stray


# ---------------------------------------------------------------- off-grid
OG_FRACTIONS = ((0.25, 0.42),)


def test_offgrid_each_when_group_in_its_own_state(net, combined, header, work):
    """Off-grid: the pair as OpenSTA combines its eight groups, and each group alone
    through its OpenSTA edge (its own two values) against runs in its own state; the
    rising and falling groups' tables exchanged miss on those two groups alone (the
    pair: its falling maximum)."""
    sim = refflop.flop_simulator(SAMPLE, combined, {CELL: net}, header, work / "ogflop",
                                 n_workers=2)
    og = offgrid.check_offgrid(SAMPLE, sim, work / "og", fractions=OG_FRACTIONS)
    assert og.ok, og.summary()["misses"]
    alone = [p for p in og.points if p.when]
    assert len(alone) == 8 * len(OG_FRACTIONS)
    for p in alone:
        edge = "rise" if p.sense == "positive_unate" else "fall"
        assert sorted(p.sta) == sorted([f"delay_{edge}", f"slew_{edge}"])
    pair = [p for p in og.points if not p.when]
    assert len(pair) == len(OG_FRACTIONS) and len(pair[0].sta) == 4
    bad = work / "og_fault.lib"
    bad.write_text(FAULTS["when_group_tables_exchanged"][0](SAMPLE.read_text()))
    og = offgrid.check_offgrid(bad, refflop.flop_simulator(bad, combined, {CELL: net}, header,
                                                           work / "ogflop", n_workers=2),
                               work / "og_fault", fractions=OG_FRACTIONS)
    missed = {p.when for p in og.points for g in p.gates
              if not g.ok and g.gate == "interpolated"}
    assert missed == {RISE_WHEN, FALL_WHEN, ""}, missed
