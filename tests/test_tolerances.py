"""Tolerances outside gates.py, each approached by a hair from inside (passes) and
from outside (fails), on each side (above and below) of each kind (relative and
absolute term):

* char_waveform.SETTLE_FRAC: the output's last sample within 1 % of VDD of its final rail
  (`abs(end - rail) > SETTLE_FRAC * vdd` re-runs the point longer: _Short);
* char_waveform.START_FRAC: its first sample within 10 % of VDD of a rail (`_rail`, `<=`;
  past it: SpiceError "not at a rail");
* char_runner.RAMP_TOL: the ramp's measured slew-threshold time vs the requested slew
  (`abs(in_tr - slew) > RAMP_TOL * slew + 1e-6`, library units: SpiceError);
* the 2e-5 relative (+ 1e-24 F absolute) check of the load and ramp end that ngspice
  echoes back (`wacor-applied`) against the request, in char_runner._run_chunk;
* compare.GRID_REL_TOL: an index of ours equals a kit index to 1e-4
  (math.isclose, relative to the larger of the two: CompareError);
* offgrid.OFFGRID_MARGIN: an off-grid point at least 5 % of its (log) gap away from
  the grid point below and the grid point above (strict `>`: OffGridError), a fixed
  fraction and a review point (offgrid_points) alike.

No ngspice: the char checks run on synthetic piecewise-linear waveforms
written as ngspice binary raw files (linear interpolation between samples that hold
every corner is exact, so a level or a threshold time can be placed by a hair), and
the echo check runs _run_chunk with run_ngspice replaced by a function that writes
those raw files and prints the echo lines. The kit is read only for its grid (the
slews and loads of its hd tt Liberty, through wacor.liberty.kitlib)."""
from __future__ import annotations

import math
from pathlib import Path

import numpy as np
import pytest

from wacor.signoff import compare, offgrid
from wacor.char import stage as char
from wacor.char import waveform as char_waveform
from wacor.char import runner as char_runner
from wacor.char.arcs import ArcPlan
from wacor.char.runner import EdgeJob, EdgeResult, PointSpec
from wacor.char.waveform import Thresholds
from wacor.char.extract import CellNetlist
from wacor.liberty.kitlib import KitCell, KitPin
from wacor.core.records import Table2D
from wacor.core.spice import SpiceError

# the documented values, written out (not read from the modules), so a changed
# constant fails here as a moved limit would
SETTLE_FRAC = 0.01        # char: end within 1 % of VDD of the final rail
START_FRAC = 0.10         # char: start within 10 % of VDD of a rail
RAMP_TOL = 1e-3           # char: measured ramp vs requested slew (+ 1e-6 absolute)
GRID_REL_TOL = 1e-4       # compare: our index equals a kit index
OFFGRID_MARGIN = 0.05     # offgrid: share of the log gap kept from each grid point

HAIR = 1e-3          # relative to the allowed deviation: far above float noise here
INSIDE, PAST = 1 - HAIR, 1 + HAIR
VDD = 1.8
SIDES = {"above": +1.0, "below": -1.0}


# ====================================================================== synthetic char job
def _th(derate: float = 1.0) -> Thresholds:
    pct = lambda x: {"rise": x, "fall": x}   # noqa: E731
    return Thresholds(vdd_v=VDD, temp_c=25.0, input_pct=pct(50.0), output_pct=pct(50.0),
                      slew_lower_pct=pct(20.0), slew_upper_pct=pct(80.0), derate=derate,
                      time_scale_s=1e-9, cap_scale_f=1e-12)


def _job(tmp_path: Path, in_edge: str, derate: float = 1.0) -> EdgeJob:
    """An inverter (Y = !A): a rising input makes a falling output and vice versa."""
    kcell = KitCell(name="syn__inv_1", area=1.0,
                    pins={"A": KitPin("A", "input", capacitance_pf=0.002),
                          "Y": KitPin("Y", "output", function="!A")},
                    timings=[], pg_pins={"VGND": "primary_ground", "VPWR": "primary_power"})
    net = CellNetlist(cell="syn__inv_1", kind="plain", path=tmp_path / "syn_inv.spice",
                      subckt="syn__inv_1", ports=["A", "VGND", "VPWR", "Y"], devices=[])
    arc = ArcPlan("A", "Y", "negative_unate", "", {}, {0: 1, 1: 0})
    return EdgeJob(cell="syn__inv_1", kind="plain", libcorner="tt", netlist=net,
                   models="* none", models_digest="0", kcell=kcell, arc=arc,
                   in_edge=in_edge, th=_th(derate), load_scale=0.2)


def _write_raw(path: Path, cols: dict[str, np.ndarray]) -> None:
    """An ngspice binary raw file (real, little-endian doubles, point-major)."""
    names = list(cols)
    n = len(cols[names[0]])
    head = ["Title: synthetic", "Date: -", "Plotname: Transient Analysis", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {n}", "Variables:"]
    head += [f"\t{k}\t{nm}\t{'time' if k == 0 else 'voltage'}" for k, nm in enumerate(names)]
    data = np.column_stack([np.asarray(cols[nm], dtype="<f8") for nm in names])
    path.write_bytes(("\n".join(head) + "\nBinary:\n").encode() + data.tobytes())


def _waveform(job: EdgeJob, ramp_full_s: float, start_v: float, end_v: float
              ) -> tuple[dict[str, np.ndarray], float]:
    """Input ramp of full-swing duration ramp_full_s from T0_S; then the output moves
    from start_v to end_v in 100 ps and holds. Sampled at every corner (exact)."""
    rising_in = job.in_edge == "rise"
    v0, v1 = (0.0, VDD) if rising_in else (VDD, 0.0)
    t_in = [0.0, char_runner.T0_S, char_runner.T0_S + ramp_full_s]
    o0 = t_in[-1] + 10e-12
    t_out = [0.0, o0, o0 + 100e-12]
    tstop = t_out[-1] + 1e-9
    t = np.array(sorted(set(t_in + t_out + [tstop])))
    vin = np.interp(t, t_in, [v0, v0, v1])
    vout = np.interp(t, t_out, [start_v, start_v, end_v])
    return {"time": t, "v(p_a)": vin, "v(p_y)": vout, "i(vin)": np.zeros_like(t)}, tstop


def _measure(tmp_path: Path, in_edge: str, start_v: float, end_v: float,
             slew: float = 0.1, measured_slew: float | None = None,
             derate: float = 1.0) -> EdgeResult:
    """char_runner._measure on a synthetic waveform: the ramp measures `measured_slew`
    (library units) where `slew` was requested."""
    job = _job(tmp_path, in_edge, derate)
    full = job.th.ramp_full_s(slew if measured_slew is None else measured_slew, in_edge)
    cols, tstop = _waveform(job, full, start_v, end_v)
    raw = tmp_path / "pt0.raw"
    _write_raw(raw, cols)
    return char_runner._measure(job, PointSpec(slew=slew, load=0.01), raw, tstop,
                         tmp_path / "deck.sp")


# rails of each input edge on the inverter: (output start rail, output end rail)
RAILS = {"rise": (VDD, 0.0), "fall": (0.0, VDD)}
NAND3 = "sky130_fd_sc_hd__nand3_1"


def _kit_grid(kitlib) -> tuple[list[float], list[float]]:
    """kit: the slews (ns) and loads (pF) of nand3_1's tables in the kit's tt Liberty."""
    return kitlib.cells[NAND3].grid()


def _assert_as_built(r: EdgeResult, in_edge: str, slew: float = 0.1, derate: float = 1.0,
                     start: float | None = None, end: float | None = None) -> None:
    """Independent computation from _waveform's construction: the input crosses 50 %
    of VDD at T0 + full/2; the output, a straight line from `start` to `end` over
    100 ps starting 10 ps after the ramp ends, crosses 50 % of VDD the share
    (VDD/2 - start) / (end - start) of the way, and spends 0.6 VDD / |end - start| of
    its 100 ps between 20 % and 80 % (/ derate as a Liberty transition); the ramp
    measures the slew asked for; no current flows into the pin."""
    a, b = RAILS[in_edge]
    start, end = (a if start is None else start), (b if end is None else end)
    full_ns = slew * derate / 0.6                     # 20-80 % is 0.6 of the swing
    assert r.out_edge == ("fall" if in_edge == "rise" else "rise")
    assert r.in_transition_ns == pytest.approx(slew, rel=1e-9)
    assert r.delay_ns == pytest.approx(
        full_ns / 2 + 0.010 + 0.100 * (VDD / 2 - start) / (end - start), rel=1e-9)
    assert r.transition_ns == pytest.approx(0.100 * 0.6 * VDD / abs(end - start) / derate,
                                            rel=1e-9)
    assert (r.out_start_v, r.out_end_v) == (start, end)
    assert r.cap_pf == 0.0


def test_synthetic_waveform_measures_as_built(tmp_path):
    """The harness itself: an exact waveform gives the exact slew, the rail levels and
    the edge; so every deviation below is the one placed by the test."""
    for in_edge, (a, b) in RAILS.items():
        for derate in (1.0, 0.5):
            _assert_as_built(_measure(tmp_path, in_edge, a, b, slew=0.1, derate=derate),
                             in_edge, slew=0.1, derate=derate)


# ====================================================================== SETTLE_FRAC
@pytest.mark.parametrize("in_edge", ["rise", "fall"])           # end rail 0 / VDD
@pytest.mark.parametrize("side", SIDES)                          # end above / below it
@pytest.mark.parametrize("factor,ok", [(INSIDE, True), (PAST, False)])
def test_settle_frac_end_level(tmp_path, in_edge, side, factor, ok):
    start, rail = RAILS[in_edge]
    end = rail + SIDES[side] * factor * SETTLE_FRAC * VDD
    if ok:
        _assert_as_built(_measure(tmp_path, in_edge, start, end), in_edge, end=end)
    else:
        with pytest.raises(char_runner._Short):      # not settled: run_edge re-runs it longer
            _measure(tmp_path, in_edge, start, end)


# ====================================================================== START_FRAC
@pytest.mark.parametrize("in_edge", ["rise", "fall"])           # start rail VDD / 0
@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("factor,ok", [(INSIDE, True), (PAST, False)])
def test_start_frac_start_level(tmp_path, in_edge, side, factor, ok):
    rail, end = RAILS[in_edge]
    start = rail + SIDES[side] * factor * START_FRAC * VDD
    if ok:
        _assert_as_built(_measure(tmp_path, in_edge, start, end), in_edge, start=start)
    else:
        with pytest.raises(SpiceError, match="not at a rail"):
            _measure(tmp_path, in_edge, start, end)


# the same two levels as run_edge re-derives them from a stored point (_edge_from_levels)
@pytest.mark.parametrize("rail", [0.0, VDD])
@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("which,frac", [("start", START_FRAC), ("end", SETTLE_FRAC)])
def test_stored_levels_just_inside_and_past(rail, side, which, frac):
    other = VDD - rail
    v = rail + SIDES[side] * frac * VDD
    inside, past = rail + (v - rail) * INSIDE, rail + (v - rail) * PAST
    levels = (lambda x: (x, other)) if which == "start" else (lambda x: (other, x))
    want = "rise" if levels(rail)[1] > levels(rail)[0] else "fall"
    assert char_waveform.edge_from_levels(*levels(inside), VDD) == want
    with pytest.raises(ValueError, match="not a rail-to-rail edge"):
        char_waveform.edge_from_levels(*levels(past), VDD)


def test_rail_limit_itself_is_inside():
    """`_rail` compares with <=: a level exactly frac * VDD off the 0 rail counts."""
    for frac in (START_FRAC, SETTLE_FRAC):
        assert char_waveform.rail(frac * VDD, VDD, frac) == 0.0
        assert char_waveform.rail(-frac * VDD, VDD, frac) == 0.0


# ====================================================================== RAMP_TOL
RAMP_ABS_NS = 1e-6        # char: ... + 1e-6 ns absolute


# the kit grid's smallest slew (0.01 ns: the absolute term is ~9 % of the bound, so the
# inside case lies past the relative term alone) and its largest (the relative rules)
@pytest.mark.parametrize("end_of_grid", [0, -1])
@pytest.mark.parametrize("in_edge", ["rise", "fall"])
@pytest.mark.parametrize("side", SIDES)                          # ramp too slow / too fast
@pytest.mark.parametrize("factor,ok", [(INSIDE, True), (PAST, False)])
@pytest.mark.parametrize("derate", [1.0, 0.5])
def test_ramp_tol(tmp_path, kitlib, end_of_grid, in_edge, side, factor, ok, derate):
    slew = _kit_grid(kitlib)[0][end_of_grid]
    bound = RAMP_TOL * slew + RAMP_ABS_NS
    measured = slew + SIDES[side] * factor * bound
    start, end = RAILS[in_edge]
    if ok:
        r = _measure(tmp_path, in_edge, start, end, slew=slew, measured_slew=measured,
                     derate=derate)
        assert r.in_transition_ns == pytest.approx(measured, rel=1e-9)
        # the output is measured as built on the ramp as it is (measured, not asked)
        assert r.delay_ns == pytest.approx(measured * derate / 0.6 / 2 + 0.060, rel=1e-9)
        assert r.transition_ns == pytest.approx(0.060 / derate, rel=1e-9)
    else:
        with pytest.raises(SpiceError, match="input ramp measures"):
            _measure(tmp_path, in_edge, start, end, slew=slew, measured_slew=measured,
                     derate=derate)


@pytest.mark.parametrize("end_of_grid", [0, -1])
@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("extra,ok", [(0.5, True), (1.5, False)])
def test_ramp_tol_absolute_term_is_the_same_at_both_ends_of_the_grid(
        tmp_path, kitlib, end_of_grid, side, extra, ok):
    """Past the relative term by half the absolute term: accepted, at 0.01 ns and at
    1.5 ns alike (the term adds; it does not scale with the slew); by one and a half
    times it: refused. At 1.5 ns the absolute term is 1e-6 / 1.5e-3 of the bound, far
    inside the hairs of test_ramp_tol, so only this test sees it there."""
    slew = _kit_grid(kitlib)[0][end_of_grid]
    measured = slew + SIDES[side] * (RAMP_TOL * slew + extra * RAMP_ABS_NS)
    if ok:
        r = _measure(tmp_path, "rise", VDD, 0.0, slew=slew, measured_slew=measured)
        assert r.in_transition_ns == pytest.approx(measured, rel=1e-9)
    else:
        with pytest.raises(SpiceError, match="input ramp measures"):
            _measure(tmp_path, "rise", VDD, 0.0, slew=slew, measured_slew=measured)


# ====================================================================== wacor-applied echo
def _fake_ngspice(job: EdgeJob, pts, perturb):
    """A run_ngspice that writes exact raw files for every point and echoes the load
    and PWL vector as requested, after perturb(k, c, t1) -> (c, t1)."""
    def run(deck_path, point="-", timeout_s=None, allow=()):
        folder = Path(deck_path).parent
        lines = []
        for k, p, _ in pts:
            full = job.th.ramp_full_s(p.slew, job.in_edge)
            a, b = RAILS[job.in_edge]
            cols, tstop = _waveform(job, full, a, b)
            _write_raw(folder / f"pt{k}.raw", cols)
            v0, v1 = (0.0, VDD) if job.in_edge == "rise" else (VDD, 0.0)
            c, t1 = perturb(k, p.load * job.th.cap_scale_f, char_runner.T0_S + full)
            got = [c, 0.0, v0, char_runner.T0_S, v0, t1, v1]
            lines.append(f"wacor-point-start {k}")
            lines.append(f"wacor-applied {k} " + " ".join(repr(float(x)) for x in got))
            lines.append(f"wacor-point-done {k}")
        return "\n".join(lines + ["wacor-batch-done", ""])
    return run


def _chunk(tmp_path, monkeypatch, load, perturb, in_edge="rise", slew=0.1):
    job = _job(tmp_path, in_edge)
    p = PointSpec(slew=slew, load=load)
    full = job.th.ramp_full_s(slew, in_edge)
    pts = [(0, p, char_runner.T0_S + full + 10e-12 + 100e-12 + 1e-9)]
    monkeypatch.setattr(char_runner, "run_ngspice", _fake_ngspice(job, pts, perturb))
    return char_runner._run_chunk(job, tmp_path / "run", pts)


def test_applied_exact_passes(tmp_path, monkeypatch):
    r = _chunk(tmp_path, monkeypatch, 0.01, lambda k, c, t1: (c, t1))[0]    # point 0
    _assert_as_built(r, "rise")
    assert (r.slew, r.load) == (0.1, 0.01)             # the point asked for


@pytest.mark.parametrize("what", ["load", "ramp_end"])
@pytest.mark.parametrize("in_edge", ["rise", "fall"])
@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("factor,ok", [(INSIDE, True), (PAST, False)])
def test_applied_relative(tmp_path, monkeypatch, what, in_edge, side, factor, ok):
    s = SIDES[side] * factor

    def perturb(k, c, t1):
        if what == "load":
            return c + s * (2e-5 * abs(c) + 1e-24), t1
        return c, t1 + s * 2e-5 * t1
    if ok:
        r = _chunk(tmp_path, monkeypatch, 0.01, perturb, in_edge)[0]
        _assert_as_built(r, in_edge)
        assert r.load == 0.01                           # the request, not the echo
    else:
        with pytest.raises(SpiceError, match="ngspice holds load/ramp"):
            _chunk(tmp_path, monkeypatch, 0.01, perturb, in_edge)


@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("factor,ok", [(INSIDE, True), (PAST, False)])
def test_applied_absolute_floor_at_zero_load(tmp_path, monkeypatch, side, factor, ok):
    """A zero load: only the 1e-24 F absolute term allows anything."""
    perturb = lambda k, c, t1: (c + SIDES[side] * factor * 1e-24, t1)   # noqa: E731
    if ok:
        r = _chunk(tmp_path, monkeypatch, 0.0, perturb)[0]
        _assert_as_built(r, "rise")
        assert r.load == 0.0
    else:
        with pytest.raises(SpiceError, match="ngspice holds load/ramp"):
            _chunk(tmp_path, monkeypatch, 0.0, perturb)


# ====================================================================== GRID_REL_TOL
def _kit_table(kitlib) -> Table2D:
    """The kit's grid (kit) with made-up values (a value tells its position)."""
    slews, loads = _kit_grid(kitlib)
    return Table2D(list(slews), list(loads),
                   [[float(i * 10 + j) for j in range(len(loads))] for i in range(len(slews))])


def _off_by(kv: float, side: str, factor: float) -> float:
    """kv moved by factor x the largest deviation math.isclose(rel_tol) allows on that
    side (relative to the larger value: kv below, ours above)."""
    r = GRID_REL_TOL
    d = r / (1 - r) if side == "above" else r
    return kv * (1 + SIDES[side] * factor * d)


@pytest.mark.parametrize("index", ["index_1", "index_2"])
@pytest.mark.parametrize("pos", [0, 3, 6])
@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("factor,ok", [(INSIDE, True), (PAST, False)])
def test_grid_rel_tol(kitlib, index, pos, side, factor, ok):
    kit = _kit_table(kitlib)
    grid = list(getattr(kit, index))
    ours_grid = [grid[0], grid[3], grid[6]]          # the CI subset
    ours_grid[[0, 3, 6].index(pos)] = _off_by(grid[pos], side, factor)
    i1 = ours_grid if index == "index_1" else [kit.index_1[q] for q in (0, 3, 6)]
    i2 = ours_grid if index == "index_2" else [kit.index_2[q] for q in (0, 3, 6)]
    ours = Table2D(i1, i2, [[1.0] * 3 for _ in range(3)])
    if ok:
        pts, o, k, e = compare.compare_table(ours, kit, "syn")
        assert len(pts) == 9
        assert k == [kit.values[i][j] for i in (0, 3, 6) for j in (0, 3, 6)]
    else:
        with pytest.raises(compare.CompareError, match="not a point of the kit grid"):
            compare.compare_table(ours, kit, "syn")


@pytest.mark.parametrize("index", ["index_1", "index_2"])
@pytest.mark.parametrize("side", SIDES)
def test_grid_match_is_relative_to_the_larger_value(kitlib, index, side):
    """An index GRID_REL_TOL x (1 +- GRID_REL_TOL / 2) off a kit index, in the narrow
    window where the two readings of "relative" disagree: above the kit value, past
    1e-4 of the kit value but within 1e-4 of ours (the larger); below it, within 1e-4
    of the kit value (the larger) but past 1e-4 of ours. Both are kit points: the
    match is relative to the larger of the two, on either side (CompareError else)."""
    r = GRID_REL_TOL
    d = r * (1 + r / 2) if side == "above" else r * (1 - r / 2)
    kit = _kit_table(kitlib)
    grid = list(getattr(kit, index))
    ours_grid = [grid[0], grid[3] * (1 + SIDES[side] * d), grid[6]]
    i1 = ours_grid if index == "index_1" else [kit.index_1[q] for q in (0, 3, 6)]
    i2 = ours_grid if index == "index_2" else [kit.index_2[q] for q in (0, 3, 6)]
    pts, _, k, _ = compare.compare_table(Table2D(i1, i2, [[1.0] * 3 for _ in range(3)]),
                                         kit, "syn")
    assert len(pts) == 9
    assert k == [kit.values[i][j] for i in (0, 3, 6) for j in (0, 3, 6)]


# ====================================================================== OFFGRID_MARGIN
# deliberately not geometric: the margin is a share of the local (log) gap
OG_SLEWS = [0.01, 0.03, 0.2, 1.5]
OG_LOADS = [0.0005, 0.002, 0.01, 0.2]


def _fraction(grid, seg: int, at: float) -> float:
    """The OFFGRID_FRACTIONS entry (share of the whole log span) that lands at share
    `at` of the log gap of segment `seg`."""
    la, lb = math.log(grid[seg]), math.log(grid[seg + 1])
    return (la + at * (lb - la) - math.log(grid[0])) / (math.log(grid[-1]) - math.log(grid[0]))


# (segment, near which end): the point just above a grid point (the segment's lower end)
# or just below one (its upper end); the first and last grid points and an interior one
# from both sides
OG_PLACES = [(0, "above"), (0, "below"), (1, "above"), (2, "below")]


def _review_point(fr) -> tuple[float, float]:
    """The (slew, load) of fractions `fr` of OG_SLEWS / OG_LOADS, as a review point
    states it (an absolute point, not a fraction)."""
    (f1, f2), = fr
    return (OG_SLEWS[0] * (OG_SLEWS[-1] / OG_SLEWS[0]) ** f1,
            OG_LOADS[0] * (OG_LOADS[-1] / OG_LOADS[0]) ** f2)


def _near(grid, seg: int, side: str, rel: float) -> float:
    """A value `rel` (relative) above the segment's lower end or below its upper end."""
    return grid[seg] * (1 + rel) if side == "above" else grid[seg + 1] * (1 - rel)


def _placed_share(v: float, grid) -> float:
    """v's place in its log gap (0 at the lower end, 1 at the upper)."""
    (k,) = [k for k in range(len(grid) - 1) if grid[k] < v < grid[k + 1]]
    return (math.log(v) - math.log(grid[k])) / (math.log(grid[k + 1]) - math.log(grid[k]))


@pytest.mark.parametrize("axis", ["index_1", "index_2"])
@pytest.mark.parametrize("seg,side", OG_PLACES)
@pytest.mark.parametrize("factor,ok", [(1 + HAIR, True), (1 - HAIR, False)])
def test_offgrid_on_a_grid_point_of_a_review_point(axis, seg, side, factor, ok):
    """A review point (offgrid_points.REVIEW_POINTS) within PROBE_REL of a grid point is
    on it and refused; just past it, it is run, placed on an odd 32nd of its interval at
    least 3/32 of the log gap (past OFFGRID_MARGIN) from either end."""
    from wacor.signoff.offgrid_points import ReviewPoint
    grid = OG_SLEWS if axis == "index_1" else OG_LOADS
    other = OG_LOADS if axis == "index_1" else OG_SLEWS
    v = _near(grid, seg, side, offgrid.PROBE_REL * factor)
    w = math.sqrt(other[1] * other[2])                 # mid-gap on the other axis
    s, c = (v, w) if axis == "index_1" else (w, v)
    table = {("lib__cell", "A"): (ReviewPoint(s, c, "test"),)}
    if ok:
        ((ps, pc),), outside = offgrid.review_points("lib__cell", "A", OG_SLEWS, OG_LOADS,
                                                     table)
        assert outside == []
        share = _placed_share(ps if axis == "index_1" else pc, grid)
        assert share == pytest.approx(3 / 32 if side == "above" else 29 / 32, abs=1e-9)
        assert min(share, 1 - share) > OFFGRID_MARGIN
    else:
        with pytest.raises(offgrid.OffGridError, match="not strictly between"):
            offgrid.review_points("lib__cell", "A", OG_SLEWS, OG_LOADS, table)


@pytest.mark.parametrize("axis", ["index_1", "index_2"])
@pytest.mark.parametrize("seg,side", OG_PLACES)
@pytest.mark.parametrize("factor", [1 + HAIR, 1 - HAIR])
def test_offgrid_margin(axis, seg, side, factor):
    """A fixed fraction just past or just inside OFFGRID_MARGIN of a grid point: either
    way the point is placed on the odd 32nd of its interval nearest to it, 3/32 of the
    log gap from the grid point (OFFGRID_MARGIN is a floor the placement keeps)."""
    m = OFFGRID_MARGIN * factor
    at = m if side == "above" else 1 - m
    grid = OG_SLEWS if axis == "index_1" else OG_LOADS
    other = OG_LOADS if axis == "index_1" else OG_SLEWS
    f = _fraction(grid, seg, at)
    f_other = _fraction(other, 1, 0.5)                  # mid-gap on the other axis
    fr = ((f, f_other),) if axis == "index_1" else ((f_other, f),)
    (pt,) = offgrid.offgrid_points(OG_SLEWS, OG_LOADS, fractions=fr)
    share = _placed_share(pt[0] if axis == "index_1" else pt[1], grid)
    assert share == pytest.approx(3 / 32 if side == "above" else 29 / 32, abs=1e-9)
    assert min(share, 1 - share) > OFFGRID_MARGIN


@pytest.mark.parametrize("axis", ["index_1", "index_2"])
@pytest.mark.parametrize("seg,side", OG_PLACES)
@pytest.mark.parametrize("factor,ok", [(1 + HAIR, True), (1 - HAIR, False)])
def test_offgrid_fraction_on_a_grid_point(axis, seg, side, factor, ok):
    """A fixed fraction within PROBE_REL of a grid point is on it (a slip in the
    fractions): refused; just past it, placed."""
    grid = OG_SLEWS if axis == "index_1" else OG_LOADS
    other = OG_LOADS if axis == "index_1" else OG_SLEWS
    v = _near(grid, seg, side, offgrid.PROBE_REL * factor)
    f = math.log(v / grid[0]) / math.log(grid[-1] / grid[0])
    f_other = _fraction(other, 1, 0.5)
    fr = ((f, f_other),) if axis == "index_1" else ((f_other, f),)
    if ok:
        assert len(offgrid.offgrid_points(OG_SLEWS, OG_LOADS, fractions=fr)) == 1
    else:
        with pytest.raises(offgrid.OffGridError, match="not strictly between"):
            offgrid.offgrid_points(OG_SLEWS, OG_LOADS, fractions=fr)
