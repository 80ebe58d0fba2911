"""The flop arc kinds (wacor/char/flop.py, clocked.py, constraint.py, flopcell.py): the
trial waveforms, the measurement of a trial, the search's criterion, bracket and
trial count, named errors, and the Liberty a flop record writes.

The values against independent simulations are in tests/test_refflop.py (the
reference's own decks) and on CI's run (tests/test_signoff.py)."""
from __future__ import annotations

import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from wacor.char import constraint as cons
from wacor.char.clocked import DATA_AFTER_FALL_S, clk_q_trial
from wacor.char.common import CharError
from wacor.char.flop import FlopJob, Trial, TrialResult, flop_roles, measure_trial
from wacor.char.flopcell import _kit_groups
from wacor.char.waveform import Thresholds
from wacor.core.records import (CellChar, ConstraintArc, PinChar, PulseWidth, Table1D,
                                Table2D, TimingArc)
from wacor.liberty import reader, writer
from wacor.liberty.kitlib import kit_liberty_path, read_kit_library
from wacor.signoff.tools import sta

LIB = "sky130_fd_sc_hd"
DFXTP = f"{LIB}__dfxtp_1"


@pytest.fixture(scope="module")
def flop(kit):
    lib = read_kit_library(kit_liberty_path(kit, LIB), [DFXTP, f"{LIB}__nand3_1"])
    return lib


@pytest.fixture(scope="module")
def th(flop):
    return Thresholds.from_header(flop.header)


def _job(flop, th) -> FlopJob:
    kc = flop.cells[DFXTP]
    return FlopJob(DFXTP, "extracted", "tt", None, "", "", kc, th, *flop_roles(kc))


def _at(pwl, t: float) -> float:
    ts, vs = zip(*pwl)
    return float(np.interp(t, ts, vs))


def _mid_time(pwl, after: float, edge: str) -> float:
    """When a PWL waveform crosses 0.5 in the edge's direction after `after`."""
    for (t0, v0), (t1, v1) in zip(pwl, pwl[1:]):
        if t1 <= after or v0 == v1:
            continue
        if (edge == "rise") == (v1 > v0):
            return t0 + (0.5 - v0) / (v1 - v0) * (t1 - t0)
    raise AssertionError("no crossing")


def _increasing(pwl) -> bool:
    return all(b[0] > a[0] for a, b in zip(pwl, pwl[1:]))


# ------------------------------------------------------------------ the trials
def test_roles_and_groups_come_from_the_kit(flop):
    kc = flop.cells[DFXTP]
    assert flop_roles(kc) == ("CLK", "D", "Q")
    _kit_groups(kc, "CLK", "D", "Q")
    with pytest.raises(CharError, match="not a D flop"):
        flop_roles(flop.cells[f"{LIB}__nand3_1"])
    fewer = replace(kc, timings=[t for t in kc.timings if t.timing_type != "hold_rising"])
    with pytest.raises(NotImplementedError, match="missing.*hold_rising"):
        _kit_groups(fewer, "CLK", "D", "Q")


@pytest.mark.parametrize("check,edge", [(c, e) for c in ("setup", "hold")
                                        for e in ("rise", "fall")])
@pytest.mark.parametrize("tfc,tfd", [(0.0167e-9, 0.0167e-9), (2.5e-9, 0.833e-9)])
def test_setup_and_hold_trials_place_the_data_edge_x_from_the_clock(check, edge, tfc, tfd):
    sh = cons.make_shape(check, edge, 0.0167e-9, tfc, tfd, 0.0005)
    lo, hi = cons.bracket(sh)
    assert lo < 0 < hi
    for x in (lo, 0.1e-9, hi):
        tr = cons.trial(sh, x)
        assert _increasing(tr.clk_pwl) and _increasing(tr.d_pwl)
        t_clk = _mid_time(tr.clk_pwl, tr.t_edge_s - 1e-15, "rise")
        new = 1 if edge == "rise" else 0
        # the data pin's last ramp is the edge of the check, in its direction
        (t0, v0), (t1, v1) = tr.d_pwl[-2:]
        assert (v0, v1) == (1 - new, new)
        t_d = (t0 + t1) / 2
        # setup: the edge to capture x before the clock; hold: the edge away x after it
        assert (t_clk - t_d if check == "setup" else t_d - t_clk) == pytest.approx(x, abs=1e-15)
        # the level captured: setup the new one, hold the old one; Q starts at the other
        assert tr.q_to == (new if check == "setup" else 1 - new) and tr.q_from == 1 - tr.q_to
        # the data pin holds Q's first level through the initialising pulse's rise
        init_rise = tr.clk_pwl[2][0]
        assert _at(tr.d_pwl, init_rise + 0.1e-9) == tr.q_from
        assert tr.tstop_s > max(tr.clk_pwl[-1][0], tr.d_pwl[-1][0])


def test_the_near_end_has_the_data_edge_wholly_past_the_clock_ramp():
    sh = cons.make_shape("setup", "rise", 0.0167e-9, 2.5e-9, 0.833e-9, 0.0005)
    tr = cons.trial(sh, cons.bracket(sh)[0])
    assert tr.d_pwl[1][0] > tr.clk_pwl[-1][0]         # data starts after the ramp ends
    sh = cons.make_shape("hold", "fall", 0.0167e-9, 2.5e-9, 0.833e-9, 0.0005)
    tr = cons.trial(sh, cons.bracket(sh)[0])
    assert tr.d_pwl[-1][0] < tr.clk_pwl[-2][0]        # the edge away ends before it


@pytest.mark.parametrize("check", ["pulse_high", "pulse_low"])
@pytest.mark.parametrize("level", ["rise", "fall"])
@pytest.mark.parametrize("tfc", [0.0167e-9, 0.833e-9, 2.5e-9])
def test_pulse_trials_are_x_wide_and_never_below_the_triangle(check, level, tfc):
    sh = cons.make_shape(check, level, 0.0167e-9, tfc, 0.0167e-9, 0.0005)
    lo, hi = cons.bracket(sh)
    assert lo == tfc                                   # the full-swing floor
    # (lo / 2: a pulse asked narrower than the floor is the floor's triangle)
    for x in (lo / 2, lo, lo + 1e-12, 0.3e-9 + lo, hi):
        tr = cons.trial(sh, x)
        assert _increasing(tr.clk_pwl)
        if check == "pulse_high":
            t_r = _mid_time(tr.clk_pwl, tr.t_edge_s - 1e-15, "rise")
            t_f = _mid_time(tr.clk_pwl, t_r, "fall")
            assert t_f - t_r == pytest.approx(max(x, tfc), abs=2e-15)
        else:
            t_r = _mid_time(tr.clk_pwl, tr.t_edge_s - 1e-15, "rise")
            t_f = _mid_time(tr.clk_pwl, tr.clk_pwl[2][0], "fall")
            assert t_r - t_f == pytest.approx(max(x, tfc), abs=2e-15)
        # the pulse is the clock's last four corners; each of its ramps lasts exactly
        # tf_clk (a ramp a femtosecond short hides inside the 2 fs above)
        (t0, v0), (t1, v1), (t2, v2), (t3, v3) = tr.clk_pwl[-4:]
        assert (v0, v1, v2, v3) == ((0, 1, 1, 0) if check == "pulse_high" else (1, 0, 0, 1))
        assert t1 - t0 == pytest.approx(tfc, abs=1e-20)
        assert t3 - t2 == pytest.approx(tfc, abs=1e-20)
        # 50 % to 50 %: x, at and below the floor the triangle plus the 1 fs flat top
        # that keeps the corners' times increasing
        assert t2 - t0 == pytest.approx(x if x > tfc else tfc + 1e-15, abs=1e-20)
        # the measured edge is the rising ramp's start, to the float (high: the pulse's
        # first ramp; low: its last)
        assert tr.t_edge_s == pytest.approx(t0 if check == "pulse_high" else t2, abs=1e-21)
        # both pulse edges reach the rails
        assert max(v for _, v in tr.clk_pwl[5:]) == 1 and tr.clk_pwl[-1][1] in (0, 1)


def _every_trial():
    """(shape, x, trial) of every check and edge (a pulse: captured level) at a fast, a
    middle and the slowest clock ramp, fast and slow data ramps (a pulse's: r0), two
    initialising ramps, at the bracket's ends, 1 ps inside its near end and its middle."""
    for check in ("setup", "hold", "pulse_high", "pulse_low"):
        for edge in ("rise", "fall"):
            for r0 in (0.0167e-9, 0.06e-9):
                for tfc in (0.0167e-9, 0.3e-9, 2.5e-9):
                    tfds = (r0,) if check.startswith("pulse") else (0.0167e-9, 0.833e-9)
                    for tfd in tfds:
                        sh = cons.make_shape(check, edge, r0, tfc, tfd, 0.0005)
                        lo, hi = cons.bracket(sh)
                        for x in (lo, lo + 1e-12, (lo + hi) / 2, hi):
                            yield sh, x, cons.trial(sh, x)


def test_every_trials_times_run_forward_and_its_data_edge_lands_where_the_doc_says():
    """Every PWL's corners strictly in time order (ngspice would reject or misread a
    waveform running backwards; no test runs a pulse trial through it), and the data
    pin's moves where constraint.py and clocked.py place them."""
    n = 0
    for sh, x, tr in _every_trial():
        what = (sh.check, sh.edge, sh.r0, sh.tf_clk, sh.tf_d, x)
        n += 1
        assert _increasing(tr.clk_pwl) and _increasing(tr.d_pwl), what
        assert tr.clk_pwl[0] == (0.0, 0) and tr.d_pwl[0][0] == 0.0, what
        assert {v for _, v in tr.clk_pwl + tr.d_pwl} <= {0, 1}, what
        # the initialising pulse (ramps r0) captures Q's first level, which D holds
        init = tr.clk_pwl[:5] if sh.check != "pulse_low" else tr.clk_pwl[:4]
        assert [v for _, v in init] == [0, 0, 1, 1, 0][:len(init)], what
        init_rise_end, init_fall = tr.clk_pwl[2][0], tr.clk_pwl[3][0]
        assert init_rise_end - tr.clk_pwl[1][0] == pytest.approx(sh.r0, abs=1e-20), what
        assert _at(tr.d_pwl, init_rise_end) == tr.q_from, what
        # the data pin's last ramp lasts its full-swing ramp and ends at the level the
        # trial's Q is meant to end on (setup, pulse) or moves away from it (hold)
        (t0, v0), (t1, v1) = tr.d_pwl[-2:]
        assert t1 - t0 == pytest.approx(sh.tf_d, abs=1e-20), what
        assert v1 == (1 - tr.q_to if sh.check == "hold" else tr.q_to), what
        if sh.check.startswith("pulse"):
            # the level to capture, taken while the initialising pulse is high: its ramp
            # starts DATA_AFTER_FALL_S after the pulse's rise ends, ends before it falls
            assert len(tr.d_pwl) == 3 and v0 == tr.q_from, what
            assert t0 == pytest.approx(init_rise_end + DATA_AFTER_FALL_S, abs=1e-20), what
            assert t1 < init_fall, what
        else:
            # data moves DATA_AFTER_FALL_S after the initialising pulse's fall at the
            # earliest; its last edge x before (setup) / after (hold) the clock's 50 %
            assert tr.d_pwl[1][0] >= tr.clk_pwl[4][0] + DATA_AFTER_FALL_S - 1e-20, what
            t_clk = tr.t_edge_s + sh.tf_clk / 2
            t_d = (t0 + t1) / 2
            assert (t_clk - t_d if sh.check == "setup" else t_d - t_clk) == pytest.approx(
                x, abs=1e-18), what
    assert n == 2 * 2 * 2 * 3 * (2 + 1) * 4        # setup, hold: two data ramps; pulse: one


def test_every_trial_stops_settle_s_after_its_last_ramp():
    """Q's allowance after the last ramp (clock or data) ends is the documented 0.8 ns
    (constraint.SETTLE_S), for every trial kind: a shorter one cuts a late Q off, which
    no ngspice test here would notice at the smallest load."""
    assert cons.SETTLE_S == 0.8e-9
    for sh, x, tr in _every_trial():
        last = max(tr.clk_pwl[-1][0], tr.d_pwl[-1][0])
        assert tr.tstop_s == pytest.approx(last + 0.8e-9, abs=1e-21), (sh.check, sh.edge, x)


def test_clk_q_trial_moves_data_between_the_pulse_and_the_edge(flop, th):
    job = _job(flop, th)
    tr = clk_q_trial(job, 0.01, 1.5, 0.16, "fall", 1e-9)
    t_fall = tr.clk_pwl[4][0]
    assert tr.d_pwl[1][0] > t_fall and tr.d_pwl[2][0] < tr.t_edge_s
    assert (tr.q_from, tr.q_to) == (1, 0)
    # a large load waits longer for Q to settle after the pulse before data moves
    assert tr.d_pwl[1][0] > clk_q_trial(job, 0.01, 1.5, 0.0005, "fall", 1e-9).d_pwl[1][0]


# ------------------------------------------------------------------ measuring
def _wave(th, q_points, t_end=3e-9, clk_edge_at=1e-9):
    """A synthetic waveform: clock ramp at clk_edge_at (20 ps), Q piecewise linear."""
    t = np.linspace(0, t_end, 30001)
    vdd = th.vdd_v
    clk = np.clip((t - clk_edge_at) / 20e-12, 0, 1) * vdd
    qt, qv = zip(*q_points)
    q = np.interp(t, qt, qv) * vdd
    return {"time": t, "v(p_clk)": clk, "v(p_q)": q, "v(p_d)": 0 * t,
            "i(vclk)": 0 * t, "i(vd)": 0 * t}


def _trial(q_from=0, q_to=1, tstop=3e-9):
    return Trial(clk_pwl=((0.0, 0), (1e-9, 0), (1.02e-9, 1)), d_pwl=((0.0, 0),),
                 load_pf=0.0005, t_edge_s=1e-9, clk_edge="rise", q_from=q_from, q_to=q_to,
                 tstop_s=tstop)


NODES = {"CLK": "p_clk", "D": "p_d", "Q": "p_q"}


def test_a_captured_trial_measures_clk_to_q_and_transition(flop, th):
    w = _wave(th, [(0, 0), (1.2e-9, 0), (1.3e-9, 1), (3e-9, 1)])
    r = measure_trial(_trial(), w, th, NODES, _job(flop, th), Path("d.sp"), "t")
    assert r.captured and r.settled and r.why == ""
    assert r.clk_q_ns == pytest.approx(1.25 - 1.01, abs=1e-4)   # Q 50 % minus CLK 50 %
    assert r.q_transition_ns == pytest.approx(0.06, abs=1e-4)    # 20-80 of a 100 ps ramp


@pytest.mark.parametrize("q,why", [
    ([(0, 0), (3e-9, 0)], "did not move"),
    ([(0, 0), (1.2e-9, 0), (1.3e-9, 1), (1.5e-9, 1), (1.6e-9, 0), (3e-9, 0)], "2 times"),
    ([(0, 0), (1.2e-9, 0), (1.3e-9, 0.7), (3e-9, 0.7)], "ends at"),
])
def test_a_trial_that_does_not_capture_is_a_value_not_an_error(flop, th, q, why):
    r = measure_trial(_trial(), _wave(th, q), th, NODES, _job(flop, th), Path("d.sp"), "t")
    assert not r.captured and why in r.why and math.isnan(r.clk_q_ns)
    assert not cons.passes(r, 1.0)


def test_q_not_set_by_the_initialising_pulse_is_a_named_error(flop, th):
    w = _wave(th, [(0, 0.5), (3e-9, 0.5)])
    with pytest.raises(CharError, match="initialising clock pulse did not set the flop"):
        measure_trial(_trial(), w, th, NODES, _job(flop, th), Path("d.sp"), "point x")


def test_the_criterion_just_inside_and_just_past_the_degrade():
    ref = 0.300
    ok = TrialResult(True, "", 0.0, ref * 1.1, 0.02, 1.8, True)
    assert cons.passes(ok, ref)
    assert not cons.passes(replace(ok, clk_q_ns=ref * 1.1 + 1e-9), ref)
    assert not cons.passes(replace(ok, captured=False), ref)
    assert cons.DEGRADE_PCT == 10.0


# ------------------------------------------------------------------ the search
def test_steps_leave_the_bracket_at_most_one_ps():
    """The bisection the search is held to (tests/cases/bisection.py): its halvings."""
    from cases.bisection import n_steps
    assert cons.RESOLUTION_NS <= 0.001
    for width_ns in (0.001, 0.0011, 0.5, 1.024, 1.025, 5.5):
        n = n_steps(0.0, width_ns * 1e-9)
        assert width_ns / 2 ** n <= cons.RESOLUTION_NS + 1e-15
        assert n == 0 or width_ns / 2 ** (n - 1) > cons.RESOLUTION_NS   # not one too many
    assert n_steps(0, 1.024e-9) == 10 and n_steps(0, 1.025e-9) == 11


class _Model:
    """A flop whose capture fails below x0 (s); above it CLK->Q is pushed out by
    p(x) = exp(-(x - x0) / tau) (times ref), a smooth push-out that reaches the 10 %
    criterion at x0 + tau * ln 10."""

    def __init__(self, x0: float, ref_ns: float = 0.3, captured_far: bool = True,
                 near_passes: bool = False, tau: float = 12e-12):
        self.x0, self.ref, self.far, self.near = x0, ref_ns, captured_far, near_passes
        self.tau = tau
        self.calls, self.trials = 0, 0

    def edge(self) -> float:
        return self.x0 + self.tau * math.log(10)

    def __call__(self, task, trials, step):
        self.calls += 1
        self.trials += len(trials)
        n = len(task.points)
        out = []
        for k, tr in enumerate(trials):
            x = tr.x
            far = step == "round 1" and k < n
            if far and not self.far:
                out.append(TrialResult(False, "Q did not move", 0, math.nan, math.nan, 0, True))
            elif far:                       # the far trial: no push-out, ref itself
                out.append(TrialResult(True, "", 0, self.ref, 0.02, 0, True))
            elif self.near and x <= tr.lo + 1e-18:
                out.append(TrialResult(True, "", 0, self.ref, 0.02, 0, True))
            elif x >= self.x0:
                p = math.exp(-(x - self.x0) / self.tau)
                out.append(TrialResult(True, "", 0, self.ref * (1 + p), 0.02, 0, True))
            else:
                out.append(TrialResult(False, "Q did not move", 0, math.nan, math.nan, 0, True))
        return out


SHAPES = [("rise", 0.0167e-9, 0.0167e-9), ("rise", 2.5e-9, 0.833e-9)]


def _task(monkeypatch, model, check="setup"):
    shapes = [cons.make_shape(check, e, 0.0167e-9, tc, td, 0.0005) for e, tc, td in SHAPES]
    task = cons.CheckTask(None, check, "rise", [cons.Point(0, 0, s) for s in shapes],
                          Path("/nonexistent"))
    monkeypatch.setattr(cons, "trial", lambda sh, x: _X(x, cons.bracket(sh)[0]))
    monkeypatch.setattr(cons.CheckTask, "_run", lambda self, trials, step: model(self, trials,
                                                                                 step))
    monkeypatch.setattr(cons.CheckTask, "_where", lambda self, p: "point")
    return task


class _X:
    """What the model reads of a trial: x, and the bracket's near end."""

    def __init__(self, x, lo):
        self.x, self.lo = x, lo


@pytest.mark.parametrize("x0, tau", [(37.3e-12, 12e-12), (-61.7e-12, 3e-12),
                                     (140e-12, 40e-12), (5e-12, 0.8e-12)])
@pytest.mark.parametrize("pack", [1, cons.PACK_K])
def test_search_ends_on_the_passing_side_within_the_resolution(monkeypatch, x0, tau, pack):
    """One trial a point a round (pack 1): never more trials than a bisection; packed
    (spare instances give a point several trials a round): never more rounds."""
    model = _Model(x0, tau=tau)
    task = _task(monkeypatch, model)
    task.pack = pack
    got = task.run()
    edge = model.edge()
    for b in got:
        assert edge <= b.value_ns * 1e-9 <= edge + cons.RESOLUTION_NS * 1e-9
        assert b.ref_clk_q_ns == 0.3
        assert 3 <= b.steps
        if pack == 1:
            assert b.steps <= 2 + 13           # far, probes; never more than a bisection
    assert model.calls <= 2 + 13
    assert model.trials == sum(b.steps for b in got)


def test_search_is_the_bisections_value_within_one_ps(monkeypatch):
    """The bisection Wacor used before (tests/cases/bisection.py) on the same model:
    both values within the resolution of the criterion's edge, so of each other, and
    the search in fewer trials."""
    from cases.bisection import bisect_task
    m1, m2 = _Model(37.3e-12), _Model(37.3e-12)
    new = _task(monkeypatch, m1).run()
    old = bisect_task(_task(monkeypatch, m2))
    for a, b in zip(new, old):
        assert abs(a.value_ns - b.value_ns) <= cons.RESOLUTION_NS
    assert m1.trials < m2.trials


def test_a_far_trial_that_does_not_capture_is_a_named_error(monkeypatch):
    with pytest.raises(CharError, match="does not bracket: the far trial does not capture"):
        _task(monkeypatch, _Model(0.0, captured_far=False)).run()


def test_a_near_end_that_passes_is_a_named_error_never_a_value(monkeypatch):
    """Every trial passes, the near end too: never a value."""
    with pytest.raises(CharError, match="does not bracket: a data edge wholly past"):
        _task(monkeypatch, _Model(-1.0, near_passes=True)).run()


def test_a_search_that_does_not_converge_is_a_named_error(monkeypatch):
    """A push-out too small to use (tau 0.01 ps: every pass flat, every fail uncaptured)
    leaves the midpoint, a bisection of the bracket; with fewer rounds than that needs,
    the search stops with a named error, never a value."""
    monkeypatch.setattr(cons, "MAX_ROUNDS", 6)
    with pytest.raises(CharError, match=r"the search did not converge within 6 rounds"):
        _task(monkeypatch, _Model(37.3e-12, tau=0.01e-12)).run()


def test_a_pulse_whose_floor_passes_is_the_floor(monkeypatch):
    got = _task(monkeypatch, _Model(-1.0), check="pulse_high").run()
    shapes = [cons.make_shape("pulse_high", "rise", 0.0167e-9, t, 0.0167e-9, 0.0005)
              for t in (0.0167e-9, 2.5e-9)]
    assert [b.value_ns * 1e-9 for b in got] == [cons.bracket(s)[0] for s in shapes]
    assert all(b.steps == 2 for b in got)          # far and the floor, no probe


def _searched(samples_x: list[float], x0: float, tau: float, lo=0.0, hi=2e-9) -> cons.Search:
    """A Search whose trials at samples_x came from _Model(x0, tau)."""
    srch = cons.Search(lo, hi, ref_ns=0.3)
    for x in samples_x:
        ok = x >= x0
        p = math.exp(-(x - x0) / tau) if ok else math.nan
        srch.add(x, TrialResult(ok, "", 0, 0.3 * (1 + p) if ok else math.nan, 0.02, 0, True))
    return srch


@pytest.mark.parametrize("tau", [6e-12, 25e-12, 50e-12])
@pytest.mark.parametrize("n_pass", [1, 2])
def test_a_round_of_several_trials_from_passes_alone_straddles_the_boundary(tau, n_pass):
    """Passes alone (no captured fail): a round of six trials is a ladder of slopes from
    SLOPE0_PER_S (or twice the line's) down to an eighth, so that it reaches the
    boundary of a push-out three to eight times shallower than the guess; the boundary
    lies between two of its trials or past the first; each inside the bracket."""
    x0, edge = 100e-12, 100e-12 + tau * math.log(10)
    far = [edge + tau * math.log(5) * (1 + k) for k in range(n_pass)]    # p 0.02, 0.004
    srch = _searched(far, x0, tau)
    xs = srch.next_trials(6)
    assert 2 <= len(xs) <= 6 and xs == sorted(xs)
    assert all(srch.lo < x < srch.hi for x in xs)
    assert xs[0] < edge                            # the ladder reaches past it
    # and starts on the passing side unless the push-out is steeper than the guess
    assert edge < xs[-1] or (n_pass == 1 and 1 / tau > cons.SLOPE0_PER_S)
    assert srch.ladder(1) == srch.ladder(1) and len(srch.next_trials(1)) == 1


def test_a_ladder_needs_a_pass_and_stays_inside_the_bracket():
    srch = _searched([], 100e-12, 25e-12)
    assert srch.ladder(6) == []
    srch = _searched([150e-12], 100e-12, 25e-12, lo=120e-12, hi=160e-12)
    assert all(120e-12 < x < 150e-12 for x in srch.ladder(6))
    # a captured fail and a pass known: the round is the pair around the estimate
    srch = _searched([80e-12, 110e-12, 170e-12], 100e-12, 25e-12)
    xs = srch.next_trials(6)
    assert max(xs) - min(xs) <= 10 * cons.PAIR_FRAC * cons.RESOLUTION_NS * 1e-9


def test_a_wide_round_above_a_failed_trial_starts_near_it():
    """Several trials of one point with no usable push-out, above a trial that failed
    inside the first bracket: distances from it growing from CLIFF_NEAR_S to 0.8 of the
    bracket (the boundary most often a little above the cliff); at the first bracket's
    own failing end, or with fewer than WIDE_ROUND trials, the asinh split as before."""
    srch = cons.Search(0.0, 200e-12, ref_ns=0.3)
    asinh = srch.split(6)
    srch.add(50e-12, TrialResult(False, "Q did not move", 0, math.nan, math.nan, 0, True))
    xs = srch.split(6)
    assert xs[0] == pytest.approx(50e-12 + cons.CLIFF_NEAR_S)
    assert xs[-1] == pytest.approx(50e-12 + 0.8 * 150e-12)
    gaps = [b - a for a, b in zip(xs, xs[1:])]
    assert all(g2 > g1 > 0 for g1, g2 in zip(gaps, gaps[1:]))     # growing geometrically
    u = [math.asinh(x / cons.MID_SCALE_S) for x in
         cons.Search(50e-12, 200e-12).split(cons.WIDE_ROUND - 1)]
    assert u == pytest.approx([u[0] + k * (u[1] - u[0]) for k in range(len(u))])
    assert srch.split(cons.WIDE_ROUND - 1) == cons.Search(50e-12, 200e-12).split(
        cons.WIDE_ROUND - 1)
    assert asinh == cons.Search(0.0, 200e-12).split(6)     # lo never raised: asinh


def test_a_pulses_first_round_is_its_far_trial_and_its_floor(monkeypatch):
    """Round 1 of a pulse check: two trials a point (the far pulse and the floor), the
    far ones first; a point whose floor fails is searched from there on."""
    model = _Model(150e-12, tau=12e-12)
    rounds = []

    def run(self, trials, step):
        rounds.append((step, [t.x for t in trials]))
        return model(self, trials, step)
    task = _task(monkeypatch, model, check="pulse_high")
    monkeypatch.setattr(cons.CheckTask, "_run", run)
    got = task.run()
    (los, his) = zip(*(cons.bracket(p.shape) for p in task.points))
    assert rounds[0] == ("round 1", list(his) + list(los))
    assert len(rounds) > 1 and got[0].steps > 2          # the fast clock's floor failed
    edge = model.edge()
    assert edge <= got[0].value_ns * 1e-9 <= edge + cons.RESOLUTION_NS * 1e-9


# ------------------------------------------------------------------ the Liberty
def _flop_record() -> CellChar:
    s, c = [0.01, 1.5], [0.0005, 0.16]
    t2 = Table2D(s, c, [[0.25, 0.9], [0.45, 1.5]])
    tr = Table2D(s, c, [[0.02, 0.7], [0.03, 0.8]])
    arc = TimingArc("CLK", "Q", "non_unate", t2, replace(t2, values=[[0.26, 0.8], [0.4, 1]]),
                    tr, replace(tr, values=[[0.02, 0.6], [0.025, 0.7]]),
                    timing_type="rising_edge")
    cs = Table2D([0.01, 1.5], [0.01, 1.5], [[0.07, 0.25], [-0.008, 0.13]])
    setup = ConstraintArc("CLK", "D", "setup_rising", cs,
                          replace(cs, values=[[0.1, 0.65], [-0.07, 0.46]]))
    hold = ConstraintArc("CLK", "D", "hold_rising", replace(cs, values=[[-0.03, -0.16],
                                                                        [0.03, -0.1]]),
                         replace(cs, values=[[-0.025, -0.47], [0.135, -0.35]]))
    pw = PulseWidth("CLK", "Q", Table1D([0.01, 1.5], [0.15, 2.5]),
                    Table1D([0.01, 1.5], [0.21, 2.5]))
    pins = [PinChar("CLK", "input", 0.0021, clock=True), PinChar("D", "input", 0.0019),
            PinChar("Q", "output", function="IQ")]
    return CellChar(DFXTP, 20.0192, pins, [arc], "extracted", "tt", [setup, hold], [pw],
                    {"state": "IQ", "state_n": "IQ_N", "clocked_on": "CLK",
                     "next_state": "D"})


def test_a_flop_record_writes_the_kits_groups_and_reads_back(flop, tmp_path):
    rec = _flop_record()
    p = writer.write_liberty(tmp_path / "f.lib", flop.header, [rec], "tt", LIB, flop.cells)
    text = p.read_text()
    for needle in ('ff ("IQ", "IQ_N")', 'clocked_on : "CLK"', 'next_state : "D"',
                   'clock : "true"', 'timing_type : "rising_edge"', 'timing_type : "setup_rising"',
                   'timing_type : "hold_rising"', 'timing_type : "min_pulse_width"',
                   'related_output_pin : "Q"', 'variable_1 : "related_pin_transition"',
                   'variable_2 : "constrained_pin_transition"', 'function : "IQ"'):
        assert needle in text, needle
    back = reader.read_back(p)
    assert reader.records_equal(back.cells, [rec])
    sta.read_check([p], tmp_path / "sta")     # OpenSTA: no Warning/Error line


@pytest.mark.parametrize("edit,match", [
    (lambda c: replace(c, ff={}), "timing checks without an ff group"),
    (lambda c: replace(c, ff={**c.ff, "clocked_on": "D"}), "is not a clock pin"),
    (lambda c: replace(c, pins=[replace(p, clock=False) for p in c.pins]), "not a clock"),
    (lambda c: replace(c, pulse_widths=[replace(c.pulse_widths[0], rise_constraint=Table1D(
        [0.01, 1.5], [0.15, 0.0]))]), "pulse width must be finite and > 0"),
    (lambda c: replace(c, constraints=[replace(c.constraints[0], timing_type="setup")]),
     "timing_type 'setup'"),
    (lambda c: replace(c, arcs=[replace(c.arcs[0], timing_type="edge")]), "timing_type 'edge'"),
])
def test_the_writer_refuses_a_flop_it_cannot_write(flop, tmp_path, edit, match):
    with pytest.raises(writer.LibertyWriteError, match=match):
        writer.write_liberty(tmp_path / "f.lib", flop.header, [edit(_flop_record())], "tt",
                             LIB, flop.cells)
    assert not (tmp_path / "f.lib").exists()


@pytest.fixture(scope="module")
def flop_lib(flop, tmp_path_factory):
    d = tmp_path_factory.mktemp("floplib")
    return writer.write_liberty(d / "f.lib", flop.header, [_flop_record()], "tt", LIB,
                                flop.cells)


def test_opensta_reads_clk_to_q_as_written(flop_lib, tmp_path):
    from wacor.liberty.faults import check_liberty_against
    res = check_liberty_against([_flop_record()], flop_lib, tmp_path)
    assert res and all(r.ok for r in res), [str(r) for r in res if not r.ok]
    assert {r.gate for r in res} == {"point", "sense", "capacitance"}


@pytest.mark.parametrize("fault,far", [("falling_edge", 100.0), ("swap_rise_fall", 1.0)])
def test_a_clock_edge_or_q_edges_planted_wrong_miss_by_value_on_clk_to_q(flop_lib, tmp_path,
                                                                          fault, far):
    from wacor.liberty.faults import check_liberty_against, plant_fault
    bad = tmp_path / "bad.lib"
    bad.write_text(plant_fault(flop_lib.read_text(), fault, DFXTP, "CLK", "Q"))
    res = check_liberty_against([_flop_record()], bad, tmp_path / "w")
    miss = [r for r in res if not r.ok]
    assert miss and all("CLK->Q" in r.where and r.gate == "point" for r in miss)
    # falling_edge: Q arrives half the 1 us clock period late, far past the bound
    assert max(r.value for r in miss) > far


@pytest.mark.parametrize("frac,ok", [(0.02 * 0.99, True), (0.02 * 1.01, False)])
def test_q_must_be_at_its_rail_within_before_frac_when_the_edge_starts(flop, th, frac, ok):
    from wacor.char import flop as flop_mod
    assert flop_mod.BEFORE_FRAC == 0.02
    w = _wave(th, [(0, frac), (1.2e-9, frac), (1.3e-9, 1), (3e-9, 1)])
    if ok:
        assert measure_trial(_trial(), w, th, NODES, _job(flop, th), Path("d.sp"), "t").captured
    else:
        with pytest.raises(CharError, match="did not set the flop"):
            measure_trial(_trial(), w, th, NODES, _job(flop, th), Path("d.sp"), "t")


@pytest.mark.parametrize("kind", ["extracted", "plain"])
@pytest.mark.parametrize("side", [+1, -1])
def test_kit_median_of_timing_checks_just_inside_and_just_past(kind, side):
    """A flop's timing checks are held to the specification's median of the kind."""
    from wacor.core import gates
    limit = {"extracted": gates.KIT_MEDIAN_EXTRACTED, "plain": gates.KIT_MEDIAN_PLAIN}[kind]
    assert limit == {"extracted": 0.10, "plain": 0.25}[kind]
    for scale, ok in ((1 - 1e-3, True), (1 + 1e-3, False)):
        errs = [side * limit * scale] * 3 + [0.0, 5.0]      # the median is the third
        g = gates.kit_median_constraints(errs, kind, "checks")
        assert g.ok is ok and g.limit == pytest.approx(limit)
    assert not gates.kit_median_constraints([], kind, "none").ok
    assert not gates.kit_median_constraints([math.inf], kind, "inf").ok


@pytest.mark.parametrize("side", [+1, -1])
def test_kit_median_of_the_flop_is_the_specifications_on_both_kinds(side):
    """dfxtp_1's CLK->Q tables: the specification's median of each netlist kind, as
    every other cell (no wider bound on plain netlists)."""
    from wacor.core import gates
    for kind, limit in (("plain", gates.KIT_MEDIAN_PLAIN),
                        ("extracted", gates.KIT_MEDIAN_EXTRACTED)):
        for scale, ok in ((1 - 1e-3, True), (1 + 1e-3, False)):
            g = gates.kit_median([side * limit * scale] * 3, kind, DFXTP)
            assert g.ok is ok and g.limit == pytest.approx(limit) and g.where == DFXTP


@pytest.mark.parametrize("check", ["hold", "pulse_high", "pulse_low"])
@pytest.mark.parametrize("tfc,tfd", [(0.0167e-9, 0.0167e-9), (2.5e-9, 0.833e-9)])
def test_the_level_captured_settles_before_the_measured_edge(check, tfc, tfd):
    """A hold or pulse trial's captured level (hold: the old level; pulse: the level
    the pulse captures) is set LEVEL_SETTLE_S before the measured clock edge starts
    (the scan flop's slow SCD node, constraint.py), at every trial of the bracket."""
    sh = cons.make_shape(check, "rise", 0.0167e-9, tfc, tfd, 0.0005)
    lo, hi = cons.bracket(sh)
    for x in (lo, (lo + hi) / 2, hi):
        tr = cons.trial(sh, x)
        settled = tr.d_pwl[2][0] if check == "hold" else tr.d_pwl[-1][0]
        edge = tr.clk_pwl[-4][0] if check == "pulse_low" else tr.t_edge_s
        assert edge - settled >= cons.LEVEL_SETTLE_S - 1e-15, (check, x, edge - settled)
        assert edge - settled <= cons.LEVEL_SETTLE_S + tfd + 1e-12 + (
            0 if check == "hold" else 1e-9), (check, x)
