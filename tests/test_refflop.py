"""wacor.signoff.refs.refflop: the independent checks of a flop's Liberty (issue #9,
item 3): its own deck (refflop_deck, decks/ref_flop*.sp), its own reading of the
Liberty (refflop_lib), nothing from wacor.char.

Without ngspice: the reference's own search of a constraint value (to 0.2 ps) and its
verdict on the specification's point bound just inside and just past on each side and
term, and gates.CAPTURE_DEGRADE, through a synthetic flop where a trial captures
exactly when its offset reaches a true value; the deck's own
limits on its measures (START_FRAC, SETTLE_FRAC, RAMP_TOL) through `classify`; the
stimulus (offsets and pulse widths as written, threshold to threshold); the Liberty
reading (axes by the template's variables, not by position).

With ngspice (the kit's hd dfxtp_1, its extracted netlist, the nominal legacy models):
a Liberty built at run time in a tmp folder from the kit's dfxtp_1 groups, with the
reference deck's own values (a bisection here, CLK->Q and pin capacitance from its own
runs), passes every check; each planted fault is caught by a value outside tolerance
on the arc concerned (setup and hold tables swapped, rise and fall constraints
swapped, a constraint table doubled, cell_rise and cell_fall swapped, timing_type
falling_edge); a failed ngspice run is a SpiceError naming the deck and the trial; a
transient ngspice stops early ("Timestep too small") is run again with a shorter step
and an unsettled one with a longer window.
"""
from __future__ import annotations

import dataclasses
import math
import re
from pathlib import Path

import pytest

from wacor.core import gates
from wacor.core.spice import SpiceError
from wacor.signoff.refs import refflop, refflop_lib, reference
from wacor.signoff.refs import refflop_deck as deck
from wacor.signoff.refs.refflop_deck import Outcome, Trial
from wacor.signoff.refs.refkit import Trip
from wacor.signoff.refs.reffunction import RefError

LIB = "sky130_fd_sc_hd"
DFF = f"{LIB}__dfxtp_1"
TRIP = Trip(vdd=1.8, temp=25.0, in_pct={"rise": 50.0, "fall": 50.0},
            out_pct={"rise": 50.0, "fall": 50.0}, lower_pct={"rise": 20.0, "fall": 20.0},
            upper_pct={"rise": 80.0, "fall": 80.0}, derate=1.0)
HAIR = 1e-3
SIDES = {"above": +1.0, "below": -1.0}
CASES = [("inside", True), ("past", False)]
# the constraint entries the ngspice tests check (every one at sign-off): the corner
# and centre of the setup/hold grid and its widest D slew; the pulse widths at the
# fastest clock (a real bisection) and at 0.5 ns (the full-swing floor)
CPOINTS = {(0, 0), (1, 1), (0, 2), (0,), (1,)}
QPOINTS = ((1, 1), (5, 5))


def near(bound: float) -> dict[str, float]:
    h = HAIR * bound
    return {"inside": bound - h, "past": bound + h}


# ====================================================================== Liberty text
def _close(text: str, open_at: int) -> int:
    """The end of the group whose `{` is at open_at."""
    depth = 0
    for t in refflop_lib._TOKEN.finditer(text, open_at):
        depth += {"{": 1, "}": -1}.get(t.group(), 0)
        if depth == 0:
            return t.end()
    raise AssertionError("unbalanced braces")


def _group(text: str, head: str, lo: int = 0, hi: int | None = None,
           has: str = "") -> tuple[int, int]:
    """(start, end) of the first group matching the regex `head` within [lo, hi) whose
    text contains `has`."""
    hi = len(text) if hi is None else hi
    for m in re.finditer(head + r"\s*\{", text[:hi]):
        if m.start() < lo:
            continue
        end = _close(text, m.end() - 1)
        if has in text[m.start():end]:
            return m.start(), end
    raise AssertionError(f"no group {head!r} with {has!r}")


def reduced_liberty(kit_lib: Path, out: Path) -> Path:
    """The kit Liberty's header and its dfxtp_1 cell only (a tmp copy, never committed)."""
    text = Path(kit_lib).read_text()
    spans = refflop_lib._cell_spans(text)
    first = min(a for a, _ in spans.values())
    a, b = spans[DFF]
    out.write_text(text[:first] + text[a:b] + "\n}\n")
    return out


def _table_span(text: str, pin: str, timing_type: str, table: str) -> tuple[int, int]:
    c = _group(text, r'\bcell\s*\(\s*"' + DFF + r'"\s*\)')
    p = _group(text, r'\bpin\s*\(\s*"' + pin + r'"\s*\)', *c)
    t = _group(text, r"\btiming\s*\(\s*\)", *p, has=f'timing_type : "{timing_type}"')
    return _group(text, r"\b" + table + r'\s*\(\s*"\w+"\s*\)', *t)


def read_rows(text: str, pin: str, timing_type: str, table: str) -> list[list[float]]:
    a, b = _table_span(text, pin, timing_type, table)
    body = re.search(r"values\s*\((.*?)\)\s*;", text[a:b], re.S).group(1)
    return [[float(x) for x in row.split(",")] for row in re.findall(r'"([^"]*)"', body)]


def write_rows(text: str, pin: str, timing_type: str, table: str, rows) -> str:
    a, b = _table_span(text, pin, timing_type, table)
    block = re.sub(r"values\s*\(.*?\)\s*;",
                   lambda _: "values(" + ", ".join(
                       '"' + ", ".join(f"{x:.10f}" for x in r) + '"' for r in rows) + ");",
                   text[a:b], count=1, flags=re.S)
    return text[:a] + block + text[b:]


def set_cap(text: str, pin: str, cap_pf: float) -> str:
    a, b = _group(text, r'\bpin\s*\(\s*"' + pin + r'"\s*\)')
    block = re.sub(r"(\n\s*capacitance\s*:\s*)[-0-9.eE+]+", rf"\g<1>{cap_pf:.10f}", text[a:b],
                   count=1)
    return text[:a] + block + text[b:]


# ====================================================================== no ngspice
def _spec(kind: str, table: str = "rise_constraint", clk_slew: float = 0.01,
          d_slew: float = 0.01, value: float = 0.0) -> refflop.Spec:
    group = {"setup": "setup_rising", "hold": "hold_rising", "pulse": "min_pulse_width"}[kind]
    q = refflop._q_news(kind, table)
    level = ("high" if table == "rise_constraint" else "low") if kind == "pulse" else ""
    return refflop.Spec(group, table, "CLK", "D" if kind != "pulse" else "CLK",
                        (0, 0) if kind != "pulse" else (0,), clk_slew,
                        d_slew if kind != "pulse" else clk_slew, value, kind, "rise", q, level)


FAR_NS = 0.3


def synthetic_flop(true_ns: dict, degrade: float = 0.0, window_ns: float = 2.0):
    """A runner: a constraint trial captures (CLK->Q = FAR_NS x (1 + degrade)) exactly
    when its offset reaches the true value of its entry (keyed by kind, q_new, pulse
    level); the far runs give FAR_NS."""
    def run(trials):
        outs = []
        for tr in trials:
            if tr.kind == "clkq":
                delay = FAR_NS
            else:
                t = true_ns[(tr.kind, tr.q_new if tr.kind != "pulse" else tr.pulse_level)]
                delay = FAR_NS * (1 + degrade) if tr.offset_ns >= t else math.nan
            ok = math.isfinite(delay)
            outs.append(Outcome(tr, ok, "" if ok else "Q stays (no capture)", delay,
                                0.02 if ok else math.nan, 1 if ok else 0,
                                tr.q_new * 1.8 if ok else (1 - tr.q_new) * 1.8,
                                window_ns=window_ns))
        return outs
    return run


def _true_key(s: refflop.Spec):
    return (s.kind, s.q_news[0] if s.kind != "pulse" else s.pulse_level)


ENTRIES = [("setup", "rise_constraint", 0.15), ("setup", "fall_constraint", -0.05),
           ("hold", "rise_constraint", -0.12), ("hold", "fall_constraint", 0.07),
           ("pulse", "rise_constraint", 0.17), ("pulse", "fall_constraint", 0.21)]


def _bound(true_ns: float) -> float:
    return max(gates.POINT_REL_TOL * abs(true_ns), gates.POINT_ABS_TOL_NS)


@pytest.mark.parametrize("kind,table,true_ns", ENTRIES)
@pytest.mark.parametrize("written", [0.0, 0.00005, -0.0004, 0.0031, -0.045, 0.6])
def test_the_search_finds_the_true_value_to_its_resolution(kind, table, true_ns, written):
    """From a written value on the true one, a hair off it, a few ps off and far off on
    either side: the reference's value is the smallest offset that captures, within
    SEARCH_RESOLUTION_NS above the true value, in few trials when written is close."""
    s = dataclasses.replace(_spec(kind, table), value_ns=true_ns + written)
    res, summ = refflop.check_constraints("c", [s], synthetic_flop({_true_key(s): true_ns}),
                                          0.0005, TRIP)
    row = summ["constraints"][0]
    assert true_ns <= row["reference_ns"] <= true_ns + refflop.SEARCH_RESOLUTION_NS + 1e-12
    assert refflop.SEARCH_RESOLUTION_NS <= 0.1 * gates.POINT_ABS_TOL_NS     # issue 27
    assert [r.gate for r in res] == ["point"] and row["value_ns"] == s.value_ns
    if 0 < abs(written) < refflop.SEARCH_RESOLUTION_NS / 2:    # the pair straddles it
        assert row["trials"] == 2
    elif abs(written) < 0.005:          # a pair, a step or three out, a few halvings
        assert row["trials"] <= 12


# the absolute term decides under 40 ps: setup and hold only (a pulse over its floor,
# 17 ps at this slew, is held by the relative term at 0.17 ns and more)
TERMS = [(k, t, v, term) for k, t, v in ENTRIES for term in ("rel", "abs")
         if term == "rel" or k != "pulse"]


@pytest.mark.parametrize("kind,table,true_ns,term", TERMS)
@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("case,ok", CASES)
def test_the_verdict_is_the_point_bound_on_each_side_and_term(kind, table, true_ns, term,
                                                              side, case, ok):
    """The written value just inside / just past max(5 % of |reference|, 2 ps) from the
    reference, above and below, with the relative term deciding (a true value over
    40 ps) and the absolute one (under 40 ps); the reference is found to 0.2 ps, so
    the hair is 0.5 ps past the bound (and 0.5 ps inside it)."""
    true = (abs(true_ns) + 0.3) * (1 if true_ns >= 0 else -1) if term == "rel" else 0.0123
    s0 = _spec(kind, table)
    bound = _bound(true)
    assert (bound > gates.POINT_ABS_TOL_NS) is (term == "rel")
    dev = SIDES[side] * (bound - 0.0005 if case == "inside" else bound + 0.0005)
    s = dataclasses.replace(s0, value_ns=true + dev)
    res, summ = refflop.check_constraints("c", [s], synthetic_flop({_true_key(s): true}),
                                          0.0005, TRIP)
    (r,) = res
    assert r.gate == "point" and r.ok is ok, (r, summ)
    assert f"{s.group} {table}" in r.where and "reference" in r.where


@pytest.mark.parametrize("case,ok", CASES)
def test_capture_degrade_through_the_search(case, ok):
    """A flop whose every capture is CLK->Q just inside / just past (1 + CAPTURE_DEGRADE)
    x far: inside, the search finds the true value; past, no trial captures within the
    criterion and the search steps out until its rounds run out (a named RefError,
    never a value)."""
    s = dataclasses.replace(_spec("setup"), value_ns=0.1)
    degrade = near(gates.CAPTURE_DEGRADE)[case]
    run = synthetic_flop({_true_key(s): 0.1}, degrade)
    if ok:
        res, summ = refflop.check_constraints("c", [s], run, 0.0005, TRIP)
        assert res[0].ok and summ["constraints"][0]["reference_ns"] == pytest.approx(
            0.1, abs=refflop.SEARCH_RESOLUTION_NS)
    else:
        with pytest.raises(RefError, match="did not close within"):
            refflop.check_constraints("c", [s], run, 0.0005, TRIP)


@pytest.mark.parametrize("case,ok", CASES)
def test_a_stay_counts_only_past_the_degraded_far_delay(case, ok):
    """An output that stayed is a failed capture only when the run went on past
    (1 + CAPTURE_DEGRADE) x the far CLK->Q after the capture edge; a shorter run
    cannot tell a late capture from none (SpiceError, not a verdict)."""
    s = dataclasses.replace(_spec("setup"), value_ns=0.1)
    lim = FAR_NS * (1 + gates.CAPTURE_DEGRADE)
    window = {"inside": lim * (1 + HAIR), "past": lim * (1 - HAIR)}[case]
    run = synthetic_flop({_true_key(s): 0.1}, window_ns=window)
    if ok:
        res, _ = refflop.check_constraints("c", [s], run, 0.0005, TRIP)
        assert all(r.ok for r in res)
    else:
        with pytest.raises(SpiceError, match="cannot be told from none"):
            refflop.check_constraints("c", [s], run, 0.0005, TRIP)


@pytest.mark.parametrize("case,ok", CASES)
def test_capture_ratio_at_the_limit(case, ok):
    far = 0.25
    at = far * (1 + gates.CAPTURE_DEGRADE)
    d = {"inside": at * (1 - HAIR), "past": at * (1 + HAIR)}[case]
    assert (gates.capture_ratio(d, far) <= 1.0) is ok
    assert gates.capture_ratio(math.nan, far) == math.inf        # no capture
    for bad_far in (math.nan, 0.0, -0.1):                        # no far run: never passes
        assert not gates.capture_ratio(0.1, bad_far) <= 1.0


def test_a_pulse_whose_floor_captures_is_the_floor():
    """At 0.5 ns the floor is the triangle (0.8333 ns): where it captures, the reference
    is the floor; a written floor passes, a value a bound and a hair above it misses;
    a true width above the floor is found above it."""
    floor = deck.pulse_floor_ns(TRIP, 0.5, "high")
    assert floor == pytest.approx(0.5 / 0.6)
    base = _spec("pulse", clk_slew=0.5)
    true = {("pulse", "high"): floor - 0.05}         # anything at or above the floor captures
    for value, ok in ((floor, True), (floor + _bound(floor) + 0.0005, False),
                      (floor + _bound(floor) - 0.0005, True)):
        s = dataclasses.replace(base, value_ns=value)
        res, summ = refflop.check_constraints("c", [s], synthetic_flop(true), 0.0005, TRIP)
        assert summ["constraints"][0]["reference_ns"] == pytest.approx(floor)
        assert res[0].ok is ok, res
    true = {("pulse", "high"): floor + 0.02}
    res, summ = refflop.check_constraints("c", [s], synthetic_flop(true), 0.0005, TRIP)
    assert summ["constraints"][0]["reference_ns"] == pytest.approx(
        floor + 0.02, abs=refflop.SEARCH_RESOLUTION_NS)
    # never a trial narrower than the floor
    seen = []
    run = synthetic_flop({("pulse", "high"): floor})

    def spy(trials):
        seen.extend(tr.offset_ns for tr in trials if tr.kind == "pulse")
        return run(trials)
    refflop.check_constraints("c", [dataclasses.replace(base, value_ns=floor - 0.01)], spy,
                              0.0005, TRIP)
    assert seen and min(seen) >= floor


@pytest.mark.parametrize("planted", range(len(ENTRIES)))
@pytest.mark.parametrize("side", SIDES)
def test_one_value_planted_past_the_bound_is_the_one_miss(planted, side):
    """Six entries checked together, each on its true value but one planted a hair past
    the bound (above or below): that one misses, by name, and every other passes."""
    specs, true = [], {}
    for k, (kind, table, v) in enumerate(ENTRIES):
        s0 = _spec(kind, table)
        dev = SIDES[side] * (_bound(v) + 0.0005) if k == planted else 0.0
        specs.append(dataclasses.replace(s0, value_ns=v + dev))
        true[_true_key(s0)] = v
    res, _ = refflop.check_constraints("c", specs, synthetic_flop(true), 0.0005, TRIP)
    assert len(res) == len(ENTRIES)
    missed = [r for r in res if not r.ok]
    assert len(missed) == 1 and 1.0 < missed[0].value < 1.5
    kind, table, _ = ENTRIES[planted]
    assert f"{specs[planted].group} {table}" in missed[0].where


def test_a_search_that_cannot_close_is_a_named_error(monkeypatch):
    """Fewer rounds than a far-off written value needs: RefError naming the entry."""
    monkeypatch.setattr(refflop, "MAX_ROUNDS", 3)
    s = dataclasses.replace(_spec("setup"), value_ns=0.5)
    with pytest.raises(RefError, match=r"setup_rising rise_constraint .*did not close within 3"):
        refflop.check_constraints("c", [s], synthetic_flop({_true_key(s): 0.1}), 0.0005, TRIP)


def _measures(tr: Trial, **over) -> dict:
    """The measures of a trial that captured cleanly (a ramp of the trial's slew)."""
    v = TRIP.vdd
    ramp = tr.clk_slew_ns * 1e-9
    m = {"t_cap": 5e-9, "t_cap_a": 5e-9 - ramp / 2, "t_cap_b": 5e-9 + ramp / 2,
         "q_zone": (1 - tr.q_new) * v, "q_end": tr.q_new * v, "t_q1": 5.3e-9,
         "t_q_lower": 5.29e-9 if tr.q_new else 5.31e-9,
         "t_q_upper": 5.31e-9 if tr.q_new else 5.29e-9}
    m.update(over)
    return m


@pytest.mark.parametrize("q_new", [0, 1])
@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("case,ok", CASES)
def test_deck_start_frac(tmp_path, q_new, side, case, ok):
    """Q at the zone start within START_FRAC x VDD of the rail D held (else the deck
    failed: SpiceError), on the inner side of each rail."""
    tr = Trial("setup", "rise", 0.01, 0.01, 0.0005, q_new, 0.1)
    start = (1 - q_new) * TRIP.vdd
    inward = 1.0 if q_new == 1 else -1.0             # from the start rail into the swing
    dev = near(deck.START_FRAC * TRIP.vdd)[case] * (inward if side == "above" else -inward)
    m = _measures(tr, q_zone=start + dev)
    dut = _fake_dut()
    if ok:
        assert deck.classify(dut, tr, m, tmp_path / "d.sp", 1).captured
    else:
        with pytest.raises(SpiceError, match="initialising pulse left Q"):
            deck.classify(dut, tr, m, tmp_path / "d.sp", 1)


@pytest.mark.parametrize("q_new", [0, 1])
@pytest.mark.parametrize("case,ok", CASES)
def test_deck_settle_frac(tmp_path, q_new, case, ok):
    """Q at the end within SETTLE_FRAC x VDD of the new rail: captured; just past: not
    yet decided (run again with a longer window)."""
    tr = Trial("setup", "rise", 0.01, 0.01, 0.0005, q_new, 0.1)
    target = q_new * TRIP.vdd
    dev = near(deck.SETTLE_FRAC * TRIP.vdd)[case] * (-1 if q_new else 1)
    o = deck.classify(_fake_dut(), tr, _measures(tr, q_end=target + dev), tmp_path / "d.sp", 1)
    assert o.captured is ok
    assert ok or o.reason.startswith("unsettled")
    # Q back at the start rail within SETTLE_FRAC without a crossing: no capture
    m = _measures(tr, q_end=(1 - q_new) * TRIP.vdd - dev)
    del m["t_q1"]
    o = deck.classify(_fake_dut(), tr, m, tmp_path / "d.sp", 1)
    assert not o.captured and o.reason.startswith("Q stays" if ok else "unsettled")


@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("case,ok", CASES)
def test_deck_ramp_tol(tmp_path, side, case, ok):
    tr = Trial("setup", "rise", 0.5, 0.01, 0.0005, 1, 0.1)
    ramp = tr.clk_slew_ns * 1e-9 * (1 + SIDES[side] * near(deck.RAMP_TOL)[case])
    m = _measures(tr, t_cap_a=5e-9 - ramp / 2, t_cap_b=5e-9 + ramp / 2)
    if ok:
        assert deck.classify(_fake_dut(), tr, m, tmp_path / "d.sp", 1).captured
    else:
        with pytest.raises(SpiceError, match="slew-threshold time"):
            deck.classify(_fake_dut(), tr, m, tmp_path / "d.sp", 1)


def test_classify_names_failed_captures(tmp_path):
    tr = Trial("hold", "rise", 0.01, 0.01, 0.0005, 0, 0.1)
    o = deck.classify(_fake_dut(), tr, _measures(tr, t_q2=5.5e-9), tmp_path / "d.sp", 1)
    assert not o.captured and "more than once" in o.reason
    o = deck.classify(_fake_dut(), tr, _measures(tr, t_q1=4.9e-9), tmp_path / "d.sp", 1)
    assert not o.captured and "before the capture edge" in o.reason
    m = _measures(tr)
    del m["q_end"]                                   # the transient stopped early
    with pytest.raises(deck._Aborted):
        deck.classify(_fake_dut(), tr, m, tmp_path / "d.sp", 1)


def _fake_dut() -> deck.Dut:
    return deck.Dut(DFF, Path("/nonexistent.sp"), "* none", TRIP,
                    ("CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"),
                    ("pin_clk", "pin_d", "0", "0", "vdd", "vdd", "pin_q"), "CLK", "D", "Q")


def _edges(pwl: str) -> list[tuple[float, float]]:
    """(time of the 50 % crossing ns, direction +1/-1) of each edge of a PWL text."""
    x = [float(w) for w in pwl.split()]
    pts = list(zip(x[0::2], x[1::2]))
    out = []
    for (t0, v0), (t1, v1) in zip(pts, pts[1:]):
        if v0 != v1:
            out.append(((t0 + (0.9 - v0) / (v1 - v0) * (t1 - t0)) * 1e9, 1 if v1 > v0 else -1))
    return out


@pytest.mark.parametrize("slews", [(0.01, 0.01), (1.5, 0.5), (0.5, 1.5)])
def test_stimulus_offsets_are_threshold_to_threshold(slews):
    """Setup: D's crossing `offset` before the capture edge's; hold: D's second edge
    `offset` after it; pulse: `width` between the pulse's crossings; the capture edge
    is the trial's direction; a pulse narrower than the triangle cannot be built."""
    cs, ds = slews
    for kind, off in (("setup", 0.123), ("setup", -0.05), ("hold", -0.2), ("hold", 0.04)):
        w = deck.build_waves(Trial(kind, "rise", cs, ds, 0.0005, 1, off), TRIP, 1.0)
        clk, d = _edges(w.clk), _edges(w.d)
        t_cap = [t for t, s in clk if s > 0][-1]
        t_d = d[-1][0]
        assert (t_cap - t_d if kind == "setup" else t_d - t_cap) == pytest.approx(off, abs=1e-9)
        assert len(clk) == 3 and d[-1][1] == (1 if kind == "setup" else -1)
    for level, width in (("high", cs / 0.6 + 0.4), ("low", cs / 0.6 + 0.4), ("high", cs / 0.6)):
        w = deck.build_waves(Trial("pulse", "rise", cs, ds, 0.0005, 1, width, level), TRIP, 1.0)
        clk = _edges(w.clk)
        assert clk[-1][0] - clk[-2][0] == pytest.approx(width, abs=1e-9)
        assert clk[-2][1] == (1 if level == "high" else -1)
    with pytest.raises(ValueError, match="before the previous edge ends"):
        deck.build_waves(Trial("pulse", "rise", cs, ds, 0.0005, 1, cs / 0.6 * 0.95, "high"),
                         TRIP, 1.0)


def test_liberty_axes_follow_the_template_variables(kit_dff_lib, tmp_path):
    """The kit's dfxtp_1 as read, and the same with a constraint template's variables
    swapped (index_1 = D's slew): the values are found by the variable, not the place."""
    cell = refflop_lib.read_flops(kit_dff_lib)[0]
    assert (cell.clock_pin, cell.capture_edge, cell.data_pin, cell.out_pin) == ("CLK", "rise",
                                                                                 "D", "Q")
    kinds = sorted(g.timing_type for g in cell.groups)
    assert kinds == ["hold_rising", "min_pulse_width", "rising_edge", "setup_rising"]
    specs = refflop.flop_specs(cell)
    assert len(specs) == 2 * 9 * 2 + 2 * 3
    text = kit_dff_lib.read_text()
    want = read_rows(text, "D", "setup_rising", "fall_constraint")
    s = next(x for x in specs if x.group == "setup_rising" and x.table == "fall_constraint"
             and x.index == (0, 2))
    assert s.value_ns == want[0][2] and (s.clk_slew_ns, s.d_slew_ns) == (0.01, 1.5)
    swapped = re.sub(r'(lu_table_template \("vio_3_3_1"\) \{\s*variable_1 : )'
                     r'"related_pin_transition";(\s*variable_2 : )"constrained_pin_transition";',
                     r'\1"constrained_pin_transition";\2"related_pin_transition";', text)
    assert swapped != text
    p = tmp_path / "swapped.lib"
    p.write_text(swapped)
    s2 = next(x for x in refflop.flop_specs(refflop_lib.read_flops(p)[0])
              if x.group == "setup_rising" and x.table == "fall_constraint" and x.index == (2, 0))
    assert s2.value_ns == want[0][2] and (s2.clk_slew_ns, s2.d_slew_ns) == (1.5, 0.01)
    assert refflop_lib.flop_names(kit_dff_lib) == [DFF]
    rest = refflop_lib.without_cells(kit_dff_lib, [DFF], tmp_path / "none.lib")
    assert DFF not in rest.read_text() and refflop_lib.flop_names(rest) == []


# ====================================================================== with ngspice

@pytest.fixture(scope="session")
def models(hd_models):
    """The nominal deck cut to hd's bins (conftest.hd_models): this module simulates
    hd's scope cells only, and the cut deck gives the full deck's results."""
    return hd_models

@pytest.fixture(scope="module")
def kit_dff_lib(kit, tmp_path_factory):
    from wacor.liberty.kitlib import kit_liberty_path
    return reduced_liberty(kit_liberty_path(kit, LIB), tmp_path_factory.mktemp("lib") / "kit.lib")


@pytest.fixture(scope="module")
def kit_lib_path(kit):
    from wacor.liberty.kitlib import kit_liberty_path
    return kit_liberty_path(kit, LIB)


@pytest.fixture(scope="module")
def work(tmp_path_factory):
    return tmp_path_factory.mktemp("refflop")


@pytest.fixture(scope="module")
def net(kit, work):
    from wacor.char.extract import cell_netlist
    return cell_netlist(kit, LIB, DFF, "extracted", work / "nets").path


@pytest.fixture(scope="module")
def dut(net, models, kit_lib_path):
    return deck.make_dut(DFF, net, models, kit_lib_path, "CLK", "D", "Q")


def _runner(dut, work):
    return lambda trials: deck.run_trials(dut, trials, work / "flop" / DFF, 2)


@pytest.fixture(scope="module")
def calibrated(kit_dff_lib, dut, work, kit_lib_path):
    """The kit's dfxtp_1 with the reference deck's own values at the checked entries
    (its own search to 2 ps), CLK->Q points and pin capacitances (its own runs)."""
    cell = refflop_lib.read_flops(kit_dff_lib)[0]
    runner = _runner(dut, work)
    specs = refflop.flop_specs(cell, CPOINTS)
    load = min(refflop._edge_groups(cell)[0].tables["cell_rise"].axis("load"))
    values = refflop.measure_constraints(specs, runner, load, dut.trip)
    tags, trials = refflop.clkq_trials(cell, QPOINTS)
    outs = runner(trials)
    _, caps = refflop.cap_results(cell, runner(refflop.cap_trials(cell, QPOINTS[0])),
                                  dut.trip.vdd)
    text = kit_dff_lib.read_text()
    for s, v in values.items():
        pin = "CLK" if s.kind == "pulse" else "D"
        rows = read_rows(text, pin, s.group, s.table)
        if len(s.index) > 1:
            rows[s.index[0]][s.index[1]] = v
        else:                                  # a 1-D table is written as one row
            rows[0][s.index[0]] = v
        text = write_rows(text, pin, s.group, s.table, rows)
    for (_, i, j, q), o in zip(tags, outs):
        e = "rise" if q else "fall"
        for table, got in ((f"cell_{e}", o.delay_ns), (f"{e}_transition", o.transition_ns)):
            rows = read_rows(text, "Q", "rising_edge", table)
            rows[i][j] = got
            text = write_rows(text, "Q", "rising_edge", table, rows)
    for pin, c in caps.items():
        text = set_cap(text, pin, c["measured_pf"])
    path = work / "calibrated.lib"
    path.write_text(text)
    return path, values


def _check(lib: Path, net, models, kit_lib_path, work):
    return refflop.check_flop(lib, models, {DFF: net}, kit_lib_path, work / "flop",
                              points=QPOINTS, constraint_points=CPOINTS, n_workers=2)


def test_calibrated_liberty_passes_every_check(calibrated, net, models, kit_lib_path, work):
    res, summ = _check(calibrated[0], net, models, kit_lib_path, work)
    misses = [str(r) for r in res if not r.ok]
    assert not misses, misses
    s = summ[DFF]
    n_specs = 4 * 3 + 2 * 2
    assert len(s["constraints"]) == n_specs
    # CLK->Q at the points, and one verdict an entry against the reference's own search
    assert sum(r.gate == "point" for r in res) == 4 * len(QPOINTS) + n_specs
    assert sum(r.gate == "capacitance" for r in res) == 2
    floors = [e for e in s["constraints"] if "min_pulse_width" in e["where"]
              and "clk_slew[1]" in e["where"]]
    assert len(floors) == 2 and all(e["ratio"] < 1 for e in floors)   # slew 0.5: the floor
    # the deck's values as a sanity look against the kit's (not a gate): same sign and
    # within 0.1 ns (the bisection's bracket) at every entry bisected
    assert all(abs(v - s0.value_ns) < 0.1 for s0, v in calibrated[1].items())


def _misses(res) -> list:
    return [r for r in res if not r.ok]


def _fault(calibrated, work, name: str, edit) -> Path:
    p = work / f"fault_{name}.lib"
    p.write_text(edit(calibrated[0].read_text()))
    return p


def _swap_types(text: str, a: str, b: str) -> str:
    return (text.replace(f'timing_type : "{a}"', "@@").replace(f'timing_type : "{b}"',
                                                                f'timing_type : "{a}"')
            .replace("@@", f'timing_type : "{b}"'))


def _swap_tables(pin: str, group: str, a: str, b: str):
    def edit(text: str) -> str:
        ra, rb = read_rows(text, pin, group, a), read_rows(text, pin, group, b)
        return write_rows(write_rows(text, pin, group, a, rb), pin, group, b, ra)
    return edit


def _doubled(text: str) -> str:
    rows = read_rows(text, "D", "setup_rising", "fall_constraint")
    return write_rows(text, "D", "setup_rising", "fall_constraint",
                      [[2 * x for x in r] for r in rows])


FAULTS = {
    "setup_hold_swapped": (lambda t: _swap_types(t, "setup_rising", "hold_rising"),
                           ["setup_rising", "hold_rising"], "point"),
    "setup_rise_fall_swapped": (_swap_tables("D", "setup_rising", "rise_constraint",
                                             "fall_constraint"),
                                ["setup_rising rise_constraint",
                                 "setup_rising fall_constraint"], "point"),
    "hold_rise_fall_swapped": (_swap_tables("D", "hold_rising", "rise_constraint",
                                            "fall_constraint"),
                               ["hold_rising rise_constraint",
                                "hold_rising fall_constraint"], "point"),
    "pulse_rise_fall_swapped": (_swap_tables("CLK", "min_pulse_width", "rise_constraint",
                                             "fall_constraint"),
                                ["min_pulse_width rise_constraint",
                                 "min_pulse_width fall_constraint"], "point"),
    "setup_fall_doubled": (_doubled, ["setup_rising fall_constraint"], "point"),
    "cell_rise_fall_swapped": (_swap_tables("Q", "rising_edge", "cell_rise", "cell_fall"),
                               ["cell_rise", "cell_fall"], "point"),
    "falling_edge": (lambda t: t.replace('timing_type : "rising_edge"',
                                         'timing_type : "falling_edge"'),
                     ["falling_edge slew[1] 0.0230506 ns load[1] 0.00131045 pF cell_rise",
                      "falling_edge slew[1] 0.0230506 ns load[1] 0.00131045 pF cell_fall"],
                     "point"),
}


@pytest.mark.parametrize("fault", FAULTS)
def test_planted_fault_is_caught_by_value_on_its_arc(fault, calibrated, net, models,
                                                     kit_lib_path, work):
    """Each fault misses a gate by a value outside tolerance on each arc it touches, and
    on no other arc; never by an error."""
    edit, arcs, kind = FAULTS[fault]
    res, _ = _check(_fault(calibrated, work, fault, edit), net, models, kit_lib_path, work)
    misses = _misses(res)
    for arc in arcs:
        hit = [m for m in misses if arc in m.where]
        assert hit, (arc, [str(m) for m in misses])
        assert all(m.gate.startswith(kind) for m in hit), [str(m) for m in hit]
        assert all(not math.isnan(m.value) for m in hit)
    stray = [str(m) for m in misses if not any(a.split()[0] in m.where for a in arcs)]
    assert not stray, stray


def test_falling_edge_is_off_by_the_pulse_the_deck_holds(calibrated, net, models,
                                                         kit_lib_path, work):
    """The CLK->Q measured from the falling edge the fault names: the real flop
    launches Q on the next rising edge, a window later."""
    res, summ = _check(_fault(calibrated, work, "falling_edge",
                              FAULTS["falling_edge"][0]), net, models, kit_lib_path, work)
    rows = {r["where"]: r for r in summ[DFF]["clkq"]}
    for where, r in rows.items():
        if " cell_" in where:
            assert r["measured_ns"] - r["liberty_ns"] > deck.WINDOW_BASE_NS, r


def test_failed_run_names_deck_and_trial(net, kit_lib_path, work):
    """A model deck that does not hold the kit's devices: SpiceError with the deck and
    the trial's point."""
    bad = work / "bad_models.sp"
    bad.write_text("* no models here\n")
    d = deck.make_dut(DFF, net, bad, kit_lib_path, "CLK", "D", "Q")
    tr = Trial("setup", "rise", 0.01, 0.01, 0.0005, 1, 0.1, label="the point")
    with pytest.raises(SpiceError) as exc:
        deck.run_trials(d, [tr], work / "bad", 1)
    assert "ref_flop.sp" in str(exc.value) and "setup the point" in str(exc.value)


def test_early_stop_is_run_again_with_a_shorter_step(dut, work, monkeypatch):
    """The clock's return edge (n + 1/2) maximum steps after the capture edge ends, with
    nothing moving in between (measured to stop ngspice 45: the window WINDOW_BASE_NS +
    WINDOW_PER_PF_NS x load, the load chosen for 1000.5 .. 1003.5 ps at a 1 ps maximum
    step): each trial runs
    again with a 0.9 x step and captures; with the retry step equal to the first,
    ABORT_TRIES runs end in a SpiceError naming the trial."""
    # the trap as measured, at a 1 ps maximum step (the retry does not depend on it)
    monkeypatch.setattr(deck, "TSTEP_S", 1e-12)
    trials = []
    for k in range(4):
        gap_ps = 1000.5 + k
        load = (gap_ps / 1e3 - deck.WINDOW_BASE_NS) / deck.WINDOW_PER_PF_NS
        tr = Trial("clkq", "rise", 0.01, 0.01, load, 0, label=f"a gap of {gap_ps} ps")
        w = deck.build_waves(tr, dut.trip, deck.WINDOW_BASE_NS + deck.WINDOW_PER_PF_NS * load)
        corners = [float(x) for x in w.clk.split()[0::2]]
        assert any(abs((b - a) * 1e12 - gap_ps) < 1e-6 for a, b in zip(corners, corners[1:]))
        trials.append(tr)
    outs = deck.run_trials(dut, trials, work / "retry", 1)
    assert all(o.captured for o in outs)
    again = [o.trial for o in outs if o.tries == 2]
    assert again, [o.tries for o in outs]
    monkeypatch.setattr(deck, "STEP_RETRY", 1.0)
    with pytest.raises(SpiceError, match=f"{again[0].label}.*ended early in "
                                         f"{deck.ABORT_TRIES} runs.*Timestep too small"):
        deck.run_trials(dut, again[:1], work / "retry_same_step", 1)


def test_unsettled_trial_runs_again_with_a_longer_window(dut, work, monkeypatch):
    """No base window: Q under 0.06 pF has crossed but not settled 0.9 ns after the
    clock edge, so the trial runs again with a WINDOW_GROWTH times longer window and
    captures; with a window that does not grow, MAX_RUNS runs end in a failed capture
    that names it (never a default)."""
    monkeypatch.setattr(deck, "WINDOW_BASE_NS", 0.0)
    tr = Trial("setup", "rise", 0.01, 0.01, 0.06, 1, 0.5, label="short window")
    o = deck.run_trials(dut, [tr], work / "window", 1)[0]
    assert o.captured and o.runs == 2, o
    monkeypatch.setattr(deck, "WINDOW_GROWTH", 1.0)
    o = deck.run_trials(dut, [tr], work / "window_same", 1)[0]
    assert not o.captured and o.runs == deck.MAX_RUNS
    assert o.reason.startswith("Q did not settle") and f"{deck.MAX_RUNS} runs" in o.reason


def test_check_liberty_gives_flops_to_refflop(kit_dff_lib, kit_lib_path, tmp_path, monkeypatch):
    """reference.check_liberty on a Liberty holding a flop: refflop.check_flop gets the
    Liberty and its results are returned; the combinational path reads a copy without
    the flop (here: no cell left, so no combinational result and no OpenSTA run)."""
    seen = {}
    mark = gates.GateResult("point", f"{DFF} stub", 0.0, 1.0, True)

    def stub(liberty, models, netlists, header, work_dir, **kw):
        seen.update(liberty=liberty, work_dir=work_dir, kw=kw)
        return [mark], {DFF: {"trials": 0}}
    monkeypatch.setattr(refflop, "check_flop", stub)
    res = reference.check_liberty(kit_dff_lib, "* none", {DFF: Path("n.sp")}, kit_lib_path,
                                  tmp_path, points=((1, 1),))
    assert res == [mark]
    assert seen["liberty"] == kit_dff_lib and seen["kw"]["points"] == ((1, 1),)
    copy = tmp_path / "comb" / kit_dff_lib.name
    assert copy.exists() and refflop_lib.flop_names(copy) == []
    assert (tmp_path / "flop" / "summary.json").exists()
