"""Tolerances of the two independent references, each approached by a hair from inside
(passes) and from outside (fails), on each side of each limit (the model is
tests/test_tolerances.py, which does the same for wacor.char):

wacor.signoff.refs.reference.simulate_edge (one edge: refbatch runs it as a batch of one
point, ngspice's `meas` in .control):
* START_FRAC: out_first within 10 % of VDD of a rail (`abs(..) <= START_FRAC * vdd`;
  past it: SpiceError "not at a rail");
* SETTLE_FRAC, end rail: out_last within 1 % of VDD of the other rail (`<=`; past it
  the point is run again with a WINDOW_GROWTH (4x) longer window, at most MAX_RUNS (4)
  runs, then SpiceError "did not settle");
* SETTLE_FRAC, start rail: an output with no crossing that stays within 1 % of VDD of
  its start rail is an error at once (`<=`: "no crossing"); just past it, a re-run;
* RAMP_TOL: the measured slew-threshold time of the input vs slew * derate
  (`abs(ramp - want) > RAMP_TOL * want`, relative only, no absolute term);
* the output's slew thresholds crossed in order (`not span_t > 0`) and finite
  results (`math.isfinite`);
* _stop_time: a stop time rounds up to the 10 ps grid, less 1e-9 grid units of float
  noise (`ceil(t / STOP_GRID_S - 1e-9)`);
wacor.signoff.refs.reference.check_liberty: a checked point (i, j) lies in the table
  (`0 <= i < len(index_1)`, same for j: RefError);
wacor.signoff.refs.devref.figures (one ngspice run of iv_ref.sp, printed values):
* gm peaks inside the sweep: VG_STEP_V < peak < VG_SPAN_V - VG_STEP_V, strict;
* ION and beta positive (`not v > 0` fails), VT of either sign; every value finite.

No ngspice: run_ngspice is replaced, in the module under test, by a function that
returns the text ngspice would print (`name = value` lines between the point's
markers, as refbatch's decks echo them), with values written by
repr (read back exactly), so a level or a time is placed by a hair. Where the
comparison itself (<= vs <) matters, the last float inside the limit and the first
past it are tried too. The kit is read only for its grid's slews (its hd tt Liberty,
through wacor.liberty.kitlib). Scratch files go to pytest's tmp_path."""
from __future__ import annotations

import math
import re
from pathlib import Path

import pytest

from cases.liberty_cut import whole_sample
from wacor.signoff.refs import devref, reference, refflop_lib
from wacor.liberty.kitlib import LibHeader
from wacor.core.records import DEVICES, FIGURE_KEYS, GEOMETRIES, figure_key
from wacor.signoff.refs.reference import RefError
from wacor.core.spice import SpiceError

# the documented values, written out (not read from the modules), so a changed
# constant fails here as a moved limit would
START_FRAC = 0.10          # reference: output starts within 10 % of VDD of a rail
SETTLE_FRAC = 0.01         # reference: ... and ends within 1 % of VDD of the other
RAMP_TOL = 1e-3            # reference: measured ramp vs slew * derate (relative only)
T_START_S = 50e-12         # reference: the input edge starts here
WINDOW_BASE_S = 0.5e-9     # reference: settling window, base ...
WINDOW_PER_PF_S = 15e-9    # ... + per pF of load
WINDOW_GROWTH = 4.0        # reference: an unsettled point re-runs with a 4x window
MAX_RUNS = 4               # ... at most 4 runs
STOP_GRID_S = 10e-12       # reference: stop times on a 10 ps grid
STOP_NOISE = 1e-9          # ... less this many grid units of float noise
VG_STEP_V = 0.001          # devref: 1 mV gate step
VG_SPAN_V = 3.5            # devref: |Vgs| swept 0 .. 3.5 V

HAIR = 1e-3          # relative to the allowed deviation: far above float noise here
INSIDE, PAST = 1 - HAIR, 1 + HAIR
VDD = 1.8
SIDES = {"above": +1.0, "below": -1.0}
# rails of each input edge on the inverter: (output start rail, output end rail)
RAILS = {"rise": (VDD, 0.0), "fall": (0.0, VDD)}
OUT_EDGE = {"rise": "fall", "fall": "rise"}
CELL = "syn__inv_1"


# ====================================================================== reference harness
def _header(derate: float = 1.0) -> LibHeader:
    attrs = {}
    for e in ("rise", "fall"):
        attrs[f"input_threshold_pct_{e}"] = "50.0"
        attrs[f"output_threshold_pct_{e}"] = "50.0"
        attrs[f"slew_lower_threshold_pct_{e}"] = "20.0"
        attrs[f"slew_upper_threshold_pct_{e}"] = "80.0"
    attrs["slew_derate_from_library"] = repr(derate)
    return LibHeader(library="syn", attrs=attrs, capacitive_load_unit=(1.0, "pf"),
                     operating_conditions={"voltage": "1.8", "temperature": "25"},
                     voltage_map=[], templates={})


def _want_ramp(slew_ns: float, derate: float) -> float:
    """The slew-threshold time simulate_edge expects the ramp to measure (s)."""
    return slew_ns * 1e-9 * derate


def _meas(in_edge: str, slew_ns: float = 0.1, derate: float = 1.0, **over) -> dict:
    """What ngspice's .meas would give on an inverter for a clean edge: the output
    from its start rail to its end rail, 20 ps after the input's threshold crossing,
    10 ps either side between its slew thresholds. `over` replaces (None: drops)."""
    start, end = RAILS[in_edge]
    full = _want_ramp(slew_ns, derate) / 0.6
    t_in = T_START_S + full / 2
    t_out = t_in + 20e-12
    m = {"t_in": t_in, "ramp": _want_ramp(slew_ns, derate), "out_first": start,
         "out_last": end, "q_in": -2e-15 if in_edge == "rise" else 2e-15}
    oe = OUT_EDGE[in_edge]
    early, late = t_out - 10e-12, t_out + 10e-12
    m[f"t_out_{oe}"] = t_out
    # a rising output passes its lower threshold first, a falling one its upper
    m[f"t_lower_{oe}"], m[f"t_upper_{oe}"] = (early, late) if oe == "rise" else (late, early)
    for k, v in over.items():
        if v is None:
            m.pop(k, None)
        else:
            m[k] = v
    return m


CROSSINGS = ("t_out_rise", "t_out_fall", "t_lower_rise", "t_upper_rise", "t_lower_fall",
             "t_upper_fall")


def _no_crossing(m: dict) -> dict:
    return {k: v for k, v in m.items() if k not in CROSSINGS}


class _FakeRef:
    """A run_ngspice for reference.simulate_edge: run n prints runs[n] (the last one
    again once the list is used up) as .meas lines; it keeps every deck it was given."""

    def __init__(self, runs: list[dict]):
        self.runs = runs
        self.decks: list[str] = []

    def __call__(self, deck_path, point="-", timeout_s=None, allow=()):
        self.decks.append(Path(deck_path).read_text())
        m = self.runs[min(len(self.decks), len(self.runs)) - 1]
        lines = ["wacor-point-start 0", ""]
        for k, v in m.items():
            lines.append(f"{k:<20}=  {v if isinstance(v, str) else repr(float(v))}")
        for k in CROSSINGS:
            if k not in m:
                lines.append(f" meas tran {k} when v(pin_y)=0.9 cross=last failed!")
        return "\n".join(lines + ["wacor-point-done 0", "wacor-ref-batch-done", ""])

    def tstops(self) -> list[float]:
        return [float(re.search(r"^tran\s+\S+\s+(\S+)", d, re.M).group(1))
                for d in self.decks]


def _edge(tmp_path: Path, monkeypatch, runs, in_edge: str, slew_ns: float = 0.1,
          derate: float = 1.0, load_pf: float = 0.01, sub: str = "run") -> tuple:
    """simulate_edge on the synthetic inverter with the fake ngspice: (result or the
    exception raised, the fake)."""
    net = tmp_path / "syn_inv.spice"
    net.write_text(f".subckt {CELL} A VGND VNB VPB VPWR Y\n.ends\n")
    fake = _FakeRef(runs if isinstance(runs, list) else [runs])
    monkeypatch.setattr(reference, "run_ngspice", fake)
    try:
        r = reference.simulate_edge(CELL, net, ".param none=0", "A", "Y", {}, in_edge,
                                    slew_ns, load_pf, _header(derate), tmp_path / sub)
    except (SpiceError, RefError) as exc:
        return exc, fake
    return r, fake


def _ok(res) -> reference.RefEdge:
    r, _ = res
    assert isinstance(r, reference.RefEdge), f"refused: {r}"
    return r


def _as_built(res, in_edge: str, derate: float = 1.0) -> reference.RefEdge:
    """Accepted, and measured as _meas placed it (independent computation): the output
    edge the levels show, 20 ps after the input, 20 ps between its slew thresholds
    (/ derate as a Liberty transition)."""
    r = _ok(res)
    assert r.out_edge == OUT_EDGE[in_edge]
    assert r.delay_ns == pytest.approx(0.02, rel=1e-9)
    assert r.transition_ns == pytest.approx(0.02 / derate, rel=1e-9)
    return r


def _refused(res, match: str) -> SpiceError:
    r, _ = res
    assert isinstance(r, SpiceError), f"accepted: {r}"
    assert re.search(match, str(r)), str(r)
    return r


@pytest.mark.parametrize("derate", [1.0, 0.5])
@pytest.mark.parametrize("in_edge", ["rise", "fall"])
def test_synthetic_meas_measures_as_built(tmp_path, monkeypatch, in_edge, derate):
    """The harness itself: a clean edge gives one run, the edge the levels show, and the
    delay/transition placed; so every refusal below is the deviation placed by the test."""
    res = _edge(tmp_path, monkeypatch, _meas(in_edge, derate=derate), in_edge,
                derate=derate)
    r = _as_built(res, in_edge, derate)
    assert len(res[1].decks) == 1
    assert (r.out_first_v, r.out_last_v) == RAILS[in_edge]


# ====================================================================== START_FRAC
@pytest.mark.parametrize("in_edge", ["rise", "fall"])           # start rail VDD / 0
@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("factor,ok", [(INSIDE, True), (PAST, False)])
def test_start_frac(tmp_path, monkeypatch, in_edge, side, factor, ok):
    rail = RAILS[in_edge][0]
    first = rail + SIDES[side] * factor * START_FRAC * VDD
    res = _edge(tmp_path, monkeypatch, _meas(in_edge, out_first=first), in_edge)
    if ok:
        r = _ok(res)
        assert r.out_first_v == first and r.out_edge == OUT_EDGE[in_edge]
    else:
        _refused(res, "not at a rail")
        assert len(res[1].decks) == 1          # refused, not re-run


# ====================================================================== SETTLE_FRAC (end)
@pytest.mark.parametrize("in_edge", ["rise", "fall"])           # end rail 0 / VDD
@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("factor,ok", [(INSIDE, True), (PAST, False)])
def test_settle_frac_end_level(tmp_path, monkeypatch, in_edge, side, factor, ok):
    end_rail = RAILS[in_edge][1]
    last = end_rail + SIDES[side] * factor * SETTLE_FRAC * VDD
    unsettled = _meas(in_edge, out_last=last)
    if ok:
        res = _edge(tmp_path, monkeypatch, unsettled, in_edge)
        assert _ok(res).out_last_v == last
        assert len(res[1].decks) == 1
    else:
        # not settled: run again, longer; settled then, it passes on the second run ...
        res = _edge(tmp_path, monkeypatch, [unsettled, _meas(in_edge)], in_edge, sub="a")
        assert _ok(res).out_last_v == end_rail
        assert len(res[1].decks) == 2
        t1, t2 = res[1].tstops()
        assert t2 > t1
        # ... and a point never settled is refused after MAX_RUNS runs
        res = _edge(tmp_path, monkeypatch, unsettled, in_edge, sub="b")
        _refused(res, "did not settle")
        assert len(res[1].decks) == MAX_RUNS


# ====================================================================== SETTLE_FRAC (start)
@pytest.mark.parametrize("in_edge", ["rise", "fall"])           # start rail VDD / 0
@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("factor,refused", [(INSIDE, True), (PAST, False)])
def test_no_crossing_at_start_rail(tmp_path, monkeypatch, in_edge, side, factor, refused):
    """No crossing and the output still within 1 % of VDD of its start rail: it does not
    toggle, an error at once. Just past that (and not settled): a re-run instead."""
    start_rail = RAILS[in_edge][0]
    last = start_rail + SIDES[side] * factor * SETTLE_FRAC * VDD
    stuck = _no_crossing(_meas(in_edge, out_last=last))
    res = _edge(tmp_path, monkeypatch, [stuck, _meas(in_edge)], in_edge)
    if refused:
        _refused(res, "no crossing")
        assert len(res[1].decks) == 1
    else:
        assert _ok(res).out_edge == OUT_EDGE[in_edge]
        assert len(res[1].decks) == 2


@pytest.mark.parametrize("in_edge", ["rise", "fall"])
def test_at_start_rail_with_a_crossing_is_rerun(tmp_path, monkeypatch, in_edge):
    """The no-crossing error needs both: at the start rail AND no crossing measured."""
    back = _meas(in_edge, out_last=RAILS[in_edge][0])          # crossed, came back
    res = _edge(tmp_path, monkeypatch, [back, _meas(in_edge)], in_edge)
    assert _as_built(res, in_edge).out_last_v == RAILS[in_edge][1]   # the second run's
    assert len(res[1].decks) == 2


def _last_inside(rail: float, frac: float, side: str) -> tuple[float, float]:
    """The last float x with abs(x - rail) <= frac * VDD on `side` of the rail, and
    the first one past it (the comparison the reference makes, in the same floats)."""
    b, away = frac * VDD, SIDES[side] * math.inf
    x = rail + SIDES[side] * b
    while abs(x - rail) > b:
        x = math.nextafter(x, -away)
    while abs(math.nextafter(x, away) - rail) <= b:
        x = math.nextafter(x, away)
    return x, math.nextafter(x, away)


@pytest.mark.parametrize("rail", [0.0, VDD])
@pytest.mark.parametrize("side", SIDES)
def test_level_limits_to_the_float(tmp_path, monkeypatch, rail, side):
    """All three level checks compare with <=: the last float inside each limit passes,
    the next float past it does not, on either side of either rail. At the 0 rail the
    limit itself is that float (abs(x - 0.0) is x exactly); at 1.8 V no float lies
    exactly frac * VDD from VDD, so the nearest ones are tried."""
    first_in, first_past = _last_inside(rail, START_FRAC, side)
    last_in, last_past = _last_inside(rail, SETTLE_FRAC, side)
    if rail == 0.0:
        assert (abs(first_in), abs(last_in)) == (START_FRAC * VDD, SETTLE_FRAC * VDD)
    from_rail = "fall" if rail == 0.0 else "rise"      # input edge: output leaves `rail`
    to_rail = "rise" if rail == 0.0 else "fall"        # input edge: output ends at `rail`
    # start
    r = _as_built(_edge(tmp_path, monkeypatch, _meas(from_rail, out_first=first_in),
                        from_rail, sub="s0"), from_rail)
    assert r.out_first_v == first_in
    _refused(_edge(tmp_path, monkeypatch, _meas(from_rail, out_first=first_past),
                   from_rail, sub="s1"), "not at a rail")
    # end
    res = _edge(tmp_path, monkeypatch, _meas(to_rail, out_last=last_in), to_rail, sub="e0")
    assert _as_built(res, to_rail).out_last_v == last_in and len(res[1].decks) == 1
    res = _edge(tmp_path, monkeypatch, _meas(to_rail, out_last=last_past), to_rail, sub="e1")
    _refused(res, "did not settle")
    # no crossing, stays at its start rail
    _refused(_edge(tmp_path, monkeypatch, _no_crossing(_meas(from_rail, out_last=last_in)),
                   from_rail, sub="n0"), "no crossing")
    _refused(_edge(tmp_path, monkeypatch, _no_crossing(_meas(from_rail, out_last=last_past)),
                   from_rail, sub="n1"), "did not settle")


# ====================================================================== MAX_RUNS, growth
def _expected_tstop(slew_ns, derate, load_pf, run):
    t_end = T_START_S + slew_ns * 1e-9 * derate / 0.6
    window = (WINDOW_BASE_S + WINDOW_PER_PF_S * load_pf) * WINDOW_GROWTH ** run
    return math.ceil((t_end + window) / STOP_GRID_S - STOP_NOISE) * STOP_GRID_S


@pytest.mark.parametrize("n_unsettled,ok", [(MAX_RUNS - 1, True), (MAX_RUNS, False)])
@pytest.mark.parametrize("load_pf", [0.0, 0.1])
def test_max_runs_and_window_growth(tmp_path, monkeypatch, n_unsettled, ok, load_pf):
    """The last run allowed settles: accepted. One more unsettled run: refused. Each
    run's window is WINDOW_GROWTH times the last, on the stop-time grid."""
    unsettled = _meas("rise", out_last=2 * SETTLE_FRAC * VDD)
    runs = [unsettled] * n_unsettled + [_meas("rise")]
    res = _edge(tmp_path, monkeypatch, runs, "rise", load_pf=load_pf)
    fake = res[1]
    assert len(fake.decks) == MAX_RUNS
    if ok:
        _as_built(res, "rise")
    else:
        err = _refused(res, "did not settle")
        assert f"at {fake.tstops()[-1] * 1e9:.4g} ns" in str(err)
    for k, t in enumerate(fake.tstops()):
        assert t == pytest.approx(_expected_tstop(0.1, 1.0, load_pf, k), rel=1e-6)


# ====================================================================== RAMP_TOL
# the kit grid's smallest and largest slew (kit: nand3_1's tables); relative only:
# unlike char's RAMP_TOL there is no absolute term, so at 0.01 ns the bound is 1e-14 s
@pytest.mark.parametrize("end_of_grid", [0, -1])
@pytest.mark.parametrize("in_edge", ["rise", "fall"])
@pytest.mark.parametrize("side", SIDES)                          # ramp too slow / too fast
@pytest.mark.parametrize("factor,ok", [(INSIDE, True), (PAST, False)])
@pytest.mark.parametrize("derate", [1.0, 0.5])
def test_ramp_tol(tmp_path, monkeypatch, kitlib, end_of_grid, in_edge, side, factor, ok,
                  derate):
    slew = kitlib.cells["sky130_fd_sc_hd__nand3_1"].grid()[0][end_of_grid]
    want = _want_ramp(slew, derate)
    ramp = want * (1 + SIDES[side] * factor * RAMP_TOL)
    res = _edge(tmp_path, monkeypatch, _meas(in_edge, slew, derate, ramp=ramp), in_edge,
                slew, derate)
    if ok:
        _as_built(res, in_edge, derate)
    else:
        _refused(res, "input ramp measures")


def _exact_ramp_limit(derate: float) -> tuple[float, float, float]:
    """A slew whose two ramp limits want * (1 -/+ RAMP_TOL) lie exactly RAMP_TOL * want
    from want in floating point: (slew, low limit, high limit)."""
    for k in range(100, 20001):              # 0.01 .. 2 ns in 0.1 ps steps (~1 in 1000 hit)
        slew = k * 1e-4
        want = _want_ramp(slew, derate)
        b = RAMP_TOL * want
        lo, hi = want - b, want + b
        if abs(lo - want) == b and abs(hi - want) == b:
            return slew, lo, hi
    raise AssertionError("no slew with exact ramp limits")


@pytest.mark.parametrize("derate", [1.0, 0.5])
@pytest.mark.parametrize("in_edge", ["rise", "fall"])
def test_ramp_limit_itself_is_inside(tmp_path, monkeypatch, derate, in_edge):
    """The ramp check refuses with a strict >: the limit itself passes, the next float
    past it (either side) fails."""
    slew, lo, hi = _exact_ramp_limit(derate)
    for n, (ramp, ok) in enumerate([(lo, True), (hi, True),
                                    (math.nextafter(lo, 0.0), False),
                                    (math.nextafter(hi, 1.0), False)]):
        res = _edge(tmp_path, monkeypatch, _meas(in_edge, slew, derate, ramp=ramp), in_edge,
                    slew, derate, sub=f"r{n}")
        if ok:
            _as_built(res, in_edge, derate)
        else:
            _refused(res, "input ramp measures")


# ====================================================================== threshold order
@pytest.mark.parametrize("in_edge", ["rise", "fall"])           # output fall / rise
@pytest.mark.parametrize("step,ok", [(+1, True), (0, False), (-1, False)])
def test_slew_thresholds_in_order(tmp_path, monkeypatch, in_edge, step, ok):
    """span_t > 0, strict: the second threshold one float after the first passes; the
    same time or one float before is refused."""
    oe = OUT_EDGE[in_edge]
    t_first = 200e-12
    t_second = {+1: math.nextafter(t_first, 1.0), 0: t_first,
                -1: math.nextafter(t_first, 0.0)}[step]
    first_k, second_k = ((f"t_lower_{oe}", f"t_upper_{oe}") if oe == "rise"
                         else (f"t_upper_{oe}", f"t_lower_{oe}"))
    m = _meas(in_edge, **{first_k: t_first, second_k: t_second})
    res = _edge(tmp_path, monkeypatch, m, in_edge)
    if ok:          # one float apart: a transition of that float step (s -> ns)
        assert _ok(res).transition_ns == pytest.approx((t_second - t_first) / 1e-9, rel=1e-9)
    else:
        _refused(res, "wrong order")


@pytest.mark.parametrize("in_edge", ["rise", "fall"])
@pytest.mark.parametrize("name", ["delay_ns", "transition_ns", "cap_pf"])
def test_results_must_be_finite(tmp_path, monkeypatch, in_edge, name):
    """A .meas value ngspice prints as 1e999 (read as inf) makes a result non-finite."""
    oe = OUT_EDGE[in_edge]
    key = {"delay_ns": f"t_out_{oe}",
           "transition_ns": f"t_upper_{oe}" if oe == "rise" else f"t_lower_{oe}",
           "cap_pf": "q_in"}[name]
    val = "-1e999" if key == "q_in" else "1e999"      # a time: late (crossings in order)
    res = _edge(tmp_path, monkeypatch, _meas(in_edge, **{key: val}), in_edge)
    _refused(res, f"{name} is not finite")


# ====================================================================== _stop_time
# HAIR here is 1e-2 of the 1e-9 grid-unit noise allowance (1e-11 grid units): ulp at
# 300 grid units is 6e-14, so a 1e-3 hair (1e-12) would be within a few ulps
STOP_HAIR = 1e-2


@pytest.mark.parametrize("k", [1, 7, 300])
@pytest.mark.parametrize("edge", ["upper", "lower"])   # the grid point k, or k - 1 below
@pytest.mark.parametrize("factor,ok", [(1 - STOP_HAIR, True), (1 + STOP_HAIR, False)])
def test_stop_time_noise_allowance(k, edge, factor, ok):
    """A time up to 1e-9 grid units past grid point g is still g (float noise); more is
    the next grid point. Upper edge: k + d rounds to k if d is inside. Lower edge:
    (k - 1) + d rounds to k (up) only if d is past the allowance, else to k - 1."""
    base = k if edge == "upper" else k - 1
    x = base + factor * STOP_NOISE
    t = x * STOP_GRID_S
    # the harness: t / grid lands on the intended side of base + STOP_NOISE
    assert (t / STOP_GRID_S - base < STOP_NOISE) == ok
    got = reference._stop_time(t) / STOP_GRID_S
    want = base if ok else base + 1
    assert got == pytest.approx(want, abs=1e-6)


# ====================================================================== check_liberty points
# the default job's hd tt library with every cell it characterised (the left-out ones
# merged in: tests/cases/liberty_cut.py)
SAMPLE = whole_sample("sky130_fd_sc_hd", "tt")


class _Reached(Exception):
    """check_liberty got past its point check to the simulations."""


@pytest.mark.parametrize("axis", [0, 1])
@pytest.mark.parametrize("pos,ok", [(-1, False), (0, True), ("last", True), ("n", False)])
def test_check_liberty_point_in_table(tmp_path, monkeypatch, axis, pos, ok):
    """A checked point must index the table: 0 <= i < len(index_1), 0 <= j < len(index_2)
    (the sample's tables are 7x7). Inside: on to the simulations (stopped there)."""
    nets = _sample_nets(tmp_path)

    def stop(jobs, n_workers):
        raise _Reached(len(jobs))
    monkeypatch.setattr(reference, "_run_all", stop)
    monkeypatch.setattr(reference, "run_ngspice", _FakeRef([{}]))  # never reached
    n = 7
    idx = {"last": n - 1, "n": n}.get(pos, pos)
    pt = (idx, 0) if axis == 0 else (0, idx)
    call = lambda: reference.check_liberty(_two_cell_sample(tmp_path), ".param none=0",  # noqa: E731
                                           nets,
                                           _header(), tmp_path / "ref", points=(pt,))
    if ok:
        with pytest.raises(_Reached):
            call()
    else:
        with pytest.raises(RefError, match=r"no grid point .* in a 7x7 table"):
            call()


def _two_cell_sample(tmp_path: Path, text: str | None = None) -> Path:
    """The sample tt Liberty (or `text`, an edit of it) cut to nand3_1 and inv_8, the
    cells _sample_nets gives netlists for (the sample holds every cell of the job)."""
    text = SAMPLE.read_text() if text is None else text
    full = tmp_path / "full" / SAMPLE.name
    full.parent.mkdir(parents=True, exist_ok=True)
    full.write_text(text)
    others = [c for c in re.findall(r'\bcell \("([^"]+)"\)', text)
              if c not in ("sky130_fd_sc_hd__nand3_1", "sky130_fd_sc_hd__inv_8")]
    return refflop_lib.without_cells(full, others, tmp_path / SAMPLE.name)


def _sample_nets(tmp_path: Path) -> dict[str, Path]:
    nets = {}
    for cell, pins in (("sky130_fd_sc_hd__nand3_1", "A B C"),
                       ("sky130_fd_sc_hd__inv_8", "A")):
        p = tmp_path / f"{cell}.spice"
        p.write_text(f".subckt {cell} {pins} VGND VNB VPB VPWR Y\n.ends\n")
        nets[cell] = p
    return nets


@pytest.mark.parametrize("old,new,match", [
    ('function : "(!A) | (!B) | (!C)";', 'function : "(!A) | (!B) | (!Z)";',
     r"names \['Z'\]"),
    ('related_pin : "B";', 'related_pin : "B";\n                when : "!A";',
     r"no state of \['A', 'C'\] lets B toggle .* when '!A'"),
])
def test_check_liberty_refuses_a_group_no_state_sensitises(tmp_path, monkeypatch, old, new,
                                                           match):
    """A function naming an unknown pin, a `when` under which the related pin never
    gets through: the named RefError before any simulation or OpenSTA run."""
    text = SAMPLE.read_text()
    assert old in text
    bad = _two_cell_sample(tmp_path, text.replace(old, new, 1))

    def never(jobs, n_workers):
        raise AssertionError("simulated a group with no sensitising state")
    monkeypatch.setattr(reference, "_run_all", never)
    with pytest.raises(RefError, match=match):
        reference.check_liberty(bad, ".param none=0", _sample_nets(tmp_path), _header(),
                                tmp_path / "ref", points=((0, 0),))


# ====================================================================== devref harness
PEAKS = [f"devref_{figure_key(d, g, 'peak_v')}" for d in DEVICES for g in GEOMETRIES]
NOMINAL = {"ion_a": 5e-4, "beta": 300.0, "vt_v": 0.4}
LO, HI = VG_STEP_V, VG_SPAN_V - VG_STEP_V       # the open interval a gm peak must lie in


def _as_printed(**over) -> dict[str, object]:
    """The 18 figures _figs_text prints (no gm peaks), `over` replacing: each its kind's
    NOMINAL value times (1 + its position / 100), so that no two are equal and a
    figure read under another's name shows."""
    f: dict[str, object] = {
        k: next(v for q, v in NOMINAL.items() if k.endswith("_" + q)) * (1 + i / 100)
        for i, k in enumerate(FIGURE_KEYS)}
    f.update(over)
    return f


def _figs_text(over: dict[str, object]) -> str:
    """ngspice's stdout for iv_ref.sp: the announced analyses, then `name = value`
    for the 18 figures and the 6 gm peak positions (values by repr, or text)."""
    vals: dict[str, object] = dict(_as_printed())
    for p in PEAKS:
        vals[p] = 0.9
    vals.update(over)

    def line(k):
        v = vals[k]
        return f"{k} = {v if isinstance(v, str) else repr(float(v))}"
    out = []
    for d in DEVICES:
        out.append(f"devref point: {d} triode sweep")
        out += [line(figure_key(d, g, q)) for q in ("beta", "vt_v") for g in GEOMETRIES]
        out += [line(f"devref_{figure_key(d, g, 'peak_v')}") for g in GEOMETRIES]
    out.append("devref point: ion operating point")
    out += [line(figure_key(d, g, "ion_a")) for d in DEVICES for g in GEOMETRIES]
    out.append("devref point: done")
    return "\n".join(out) + "\n"


def _figures(tmp_path: Path, monkeypatch, **over):
    model = tmp_path / "model.sp"
    model.write_text("* a model deck (never simulated here)\n")
    text = _figs_text(over)
    monkeypatch.setattr(devref, "run_ngspice", lambda deck, point="-", **kw: text)
    try:
        return devref.figures(None, model, tmp_path / "run")
    except SpiceError as exc:
        return exc


def test_devref_harness_reads_as_built(tmp_path, monkeypatch):
    f = _figures(tmp_path, monkeypatch)
    assert f == _as_printed()           # each figure read under its own name, exactly


# ====================================================================== gm peak inside
D_PEAK = HAIR * VG_STEP_V       # 1 uV: a hair of one gate step


@pytest.mark.parametrize("dev,geo", [("nmos", "long_wide"), ("pmos", "short_narrow")])
@pytest.mark.parametrize("v,ok", [
    (LO + D_PEAK, True), (math.nextafter(LO, 1.0), True),      # just inside, low end
    (LO, False), (LO - D_PEAK, False),                         # the limit (strict), past
    (HI - D_PEAK, True), (math.nextafter(HI, 0.0), True),      # just inside, high end
    (HI, False), (HI + D_PEAK, False),
    ("nan", False), ("inf", False)])
def test_gm_peak_inside_sweep(tmp_path, monkeypatch, dev, geo, v, ok):
    """VG_STEP_V < peak < VG_SPAN_V - VG_STEP_V, both strict: a peak at the first or
    last interior sample (1 mV, 3.499 V) is refused as well as one at the sweep end."""
    f = _figures(tmp_path, monkeypatch, **{f"devref_{figure_key(dev, geo, 'peak_v')}": v})
    if ok:
        assert f == _as_printed()              # the peak position is a check, not a figure
    else:
        assert isinstance(f, SpiceError), f
        assert "no interior maximum" in str(f)
        assert f.point.startswith(f"{dev} {geo} gm peak")


# ====================================================================== positivity, finite
@pytest.mark.parametrize("key", ["nmos_long_wide_ion_a", "pmos_short_narrow_ion_a",
                                 "nmos_short_wide_beta", "pmos_long_wide_beta"])
@pytest.mark.parametrize("v,ok", [(5e-324, True), (1e-30, True), (0.0, False),
                                  (-0.0, False), (-1e-30, False), (-5e-324, False)])
def test_ion_beta_positive(tmp_path, monkeypatch, key, v, ok):
    """`not v > 0`: the smallest positive float passes; zero (either sign) and anything
    negative is refused (device type or wiring)."""
    f = _figures(tmp_path, monkeypatch, **{key: v})
    if ok:
        assert f == _as_printed(**{key: v})
    else:
        assert isinstance(f, SpiceError) and "is not positive" in str(f), f
        assert f.point.startswith(key)


@pytest.mark.parametrize("key", ["nmos_long_wide_vt_v", "pmos_short_narrow_vt_v"])
@pytest.mark.parametrize("v", [-0.3, -5e-324, 0.0, 5e-324])
def test_vt_of_either_sign_accepted(tmp_path, monkeypatch, key, v):
    """VT minus |Vds|/2 has no sign check (a depletion-like die is a value, not an error)."""
    f = _figures(tmp_path, monkeypatch, **{key: v})
    assert f == _as_printed(**{key: v})


@pytest.mark.parametrize("key", ["nmos_long_wide_ion_a", "pmos_short_wide_beta",
                                 "nmos_short_narrow_vt_v"])
@pytest.mark.parametrize("v", ["nan", "inf", "-inf"])
def test_figures_finite(tmp_path, monkeypatch, key, v):
    f = _figures(tmp_path, monkeypatch, **{key: v})
    assert isinstance(f, SpiceError) and "not finite" in str(f), f
    assert f.point.startswith(key)
