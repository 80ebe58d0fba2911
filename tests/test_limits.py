"""Every limit the audit of issue 7 (item 1) found without a just-past case, and the
ones a grep of the package found besides: a case just inside that passes and a case
just past that fails, on each side (above and below) where the limit has two and of
each kind (relative and absolute term) where it has both, through the function that
applies the limit. docs/limits.md lists every limit of the package and its tests.

"Just" is a hair of the limit read from its constant: 1e-3 of it, or 64 ulps of the
value it bounds where that is more (`near`), so float rounding never decides a case.
A limit of zero is tried at itself and at the next float past it. Limits written
inline in code this change leaves alone are mirrored below (INLINE); a changed value
there fails here. No ngspice, no OpenSTA, no kit: tool output is written as text, a
tool run is replaced by a function that returns what the tool would."""
from __future__ import annotations

import copy
import importlib
import math
import re
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from cases.synthetic import cells as synthetic_cells
from cases.liberty_cut import whole_sample
from wacor.char import runner
from wacor.char.arcs import plan_arcs
from wacor.char.extract import CellNetlist
from wacor.char.waveform import Thresholds as CharThresholds
from wacor.core import gates
from wacor.core.records import FIGURE_KEYS, DieFigures, McResult, figure_key
from wacor.core.spice import SpiceError
from wacor.liberty import reader
from wacor.liberty.kitlib import read_kit_library
from wacor.signoff import mcmm, pathcheck, pathfiles, pathspice, sdc, timing
from wacor.signoff.pathrecords import FlowParams, PathCheckError, PathDesign
from wacor.stats import corners as C
from wacor.stats import fit, mc, measure

ROOT = Path(__file__).resolve().parents[1]
SAMPLE_LIB = whole_sample("sky130_fd_sc_hd", "tt")   # every cell the default job made
INV8 = "sky130_fd_sc_hd__inv_8"

# INLINE: limits written as numbers in code this change does not edit (runner.py's
# measurement code is being reworked elsewhere; the others are not named in the audit)
RUNNER_TSTOP_REL = 1e-6       # char/runner.py _measure, _raw_complete: run reached tstop
PCA_SIGN_TIE = 1e-9           # stats/corners.py pca: |sign balance| at or below is a tie
SKEW_VAR_FLOOR = 1e-12        # stats/corners.py skew_explained: no mismatch at or below
MCMM_ALL_AGREE_NS = 1e-12     # signoff/mcmm.py parse_results: worst of all = worst corner
TIME_UNIT_TOL = 1e-12         # signoff/pathcheck.py _prepare: the Liberty time unit is 1 ns

HAIR = 1e-3
SIDES = {"above": +1.0, "below": -1.0}
CASES = [("inside", True), ("past", False)]


def near(bound: float, at: float = 1.0) -> dict[str, float]:
    """{inside, past}: a deviation `bound` less and plus a hair (1e-3 of it, or 64 ulps
    of the value `at` it is a deviation of, where that is more)."""
    h = max(HAIR * bound, 64 * math.ulp(at))
    assert 0 < h <= 0.05 * bound, f"limit {bound:g} is too close to float resolution at {at:g}"
    return {"inside": bound - h, "past": bound + h}


def floor_near(bound: float, at: float = 1.0) -> dict[str, float]:
    """The same for a floor (a value must stay above `bound`): inside is above it."""
    n = near(bound, at)
    return {"inside": n["past"], "past": n["inside"]}


def zero_near(limit: float, past_side: float) -> dict[str, float]:
    """A limit at zero: the limit itself (inside) and the next float past it."""
    return {"inside": limit, "past": math.nextafter(limit, past_side * math.inf)}


# ====================================================================== gates.py
@pytest.mark.parametrize("ref_pf", [0.0021, 0.0161])      # a nand3_1 and an inv_8 input
@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("case,ok", CASES)
def test_capacitance_gate(ref_pf, side, case, ok):
    value = ref_pf * (1 + SIDES[side] * near(gates.CAP_REL_TOL)[case])
    assert gates.capacitance(value, ref_pf, "A").ok is ok
    assert not gates.capacitance(math.nan, ref_pf, "A").ok
    assert not gates.capacitance(ref_pf, 0.0, "A").ok


@pytest.mark.parametrize("kind", ["setup", "hold"])
@pytest.mark.parametrize("case,ok", CASES)
def test_slack_gate_at_zero(kind, case, ok):
    v = zero_near(gates.SLACK_MIN_NS, -1)[case]
    assert gates.slack(v, kind, "p").ok is ok
    assert gates.slack(math.nextafter(gates.SLACK_MIN_NS, math.inf), kind, "p").ok


@pytest.mark.parametrize("kind", ["early", "late"])
@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("case,ok", CASES)
def test_derate_ratio_gate_with_the_spec_derates(kind, side, case, ok):
    derate = getattr(sdc.load_spec(), f"derate_{kind}")
    ratio = derate + SIDES[side] * near(gates.DERATE_RATIO_TOL, derate)[case]
    assert gates.derate_ratio(ratio, derate, kind, "p").ok is ok


@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("case,ok", CASES)
def test_radius_gate(side, case, ok):
    r = gates.RADIUS_TARGET + SIDES[side] * near(gates.RADIUS_TOL, gates.RADIUS_TARGET)[case]
    assert gates.radius([r, 0.0], "FF").ok is ok


# ====================================================================== stats/measure.py
def _sweep(h: float, side: str, dev: float, n: int = 10) -> np.ndarray:
    """A gate sweep from 0 V of mean step h whose first step is `dev` longer (above) or
    shorter (below) than the mean; the others make up for it."""
    s = SIDES[side]
    steps = np.full(n, h)
    steps[0] += s * dev
    steps[1:] -= s * dev / (n - 1)
    return np.concatenate([[0.0], np.cumsum(steps)])


# relative: the mc stage's own step; absolute: a step whose relative term is a hair of
# the absolute one
STEP_KINDS = {"relative": mc.VG_STEP_V,
              "absolute": HAIR * measure.STEP_ABS_TOL_V / measure.STEP_REL_TOL}


@pytest.mark.parametrize("kind", STEP_KINDS)
@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("case,ok", CASES)
def test_uniform_gate_step(kind, side, case, ok):
    h = STEP_KINDS[kind]
    bound = measure.STEP_REL_TOL * h + measure.STEP_ABS_TOL_V
    dev = near(bound, h)[case]
    vg = _sweep(h, side, dev)
    steps = np.diff(vg)
    assert np.max(np.abs(steps - steps.mean())) == pytest.approx(dev, rel=HAIR / 10)
    other = {"relative": measure.STEP_ABS_TOL_V, "absolute": measure.STEP_REL_TOL * h}[kind]
    assert other < near(bound, h)["inside"]     # the other term alone would refuse it
    if ok:
        xs, gm = measure.gm_curve(vg, vg ** 2)
        assert len(xs) == len(vg) - 4
    else:
        with pytest.raises(measure.MeasureError, match="uniform"):
            measure.gm_curve(vg, vg ** 2)


# ====================================================================== char/runner.py
@pytest.fixture(scope="module")
def inv8():
    return read_kit_library(SAMPLE_LIB, [INV8])


def _edge_job(lib, in_edge: str, tmp_path: Path) -> runner.EdgeJob:
    kcell = lib.cells[INV8]
    ports = list(kcell.pins) + list(kcell.pg_pins)
    net = CellNetlist(INV8, "plain", tmp_path / "inv8.spice", INV8, ports, [])
    return runner.EdgeJob(INV8, "plain", "tt", net, "* none", "0", kcell, plan_arcs(kcell)[0],
                          in_edge, CharThresholds.from_header(lib.header), 0.2)


def _inverter_wave(job: runner.EdgeJob, slew: float, t_end: float) -> dict[str, np.ndarray]:
    """The input ramps rail to rail from T0_S as `slew` asks, the output swings the
    other way within 100 ps after; both hold to t_end. Sampled at every corner."""
    vdd = job.th.vdd_v
    t1 = runner.T0_S + job.th.ramp_full_s(slew, job.in_edge)
    t = np.array([0.0, runner.T0_S, t1, t1 + 10e-12, t1 + 110e-12, t_end])
    up = np.array([0.0, 0.0, 1.0, 1.0, 1.0, 1.0]) * vdd
    down = np.array([1.0, 1.0, 1.0, 1.0, 0.0, 0.0]) * vdd
    vin, vout = (up, down) if job.in_edge == "rise" else (vdd - up, vdd - down)
    return {"time": t, "v(p_a)": vin, "v(p_y)": vout, "i(vin)": np.zeros_like(t)}


@pytest.mark.parametrize("in_edge", ["rise", "fall"])
@pytest.mark.parametrize("case,ok", CASES)
def test_transient_reached_tstop(inv8, tmp_path, monkeypatch, in_edge, case, ok):
    """One-sided: the run may end late, not early by more than RUNNER_TSTOP_REL."""
    job = _edge_job(inv8, in_edge, tmp_path)
    p = runner.PointSpec(slew=0.1, load=0.01)
    t_end = 2e-9
    tstop = t_end / (1 - near(RUNNER_TSTOP_REL)[case])
    wave = _inverter_wave(job, p.slew, t_end)
    monkeypatch.setattr(runner, "read_raw", lambda path: wave)
    assert bool(runner._raw_complete(tmp_path / "pt0.raw", tstop)) is ok
    if ok:
        r = runner._measure(job, p, tmp_path / "pt0.raw", tstop, tmp_path / "deck.sp")
        assert r.in_transition_ns == pytest.approx(p.slew, rel=1e-9)
    else:
        with pytest.raises(SpiceError, match="transient stopped"):
            runner._measure(job, p, tmp_path / "pt0.raw", tstop, tmp_path / "deck.sp")


# ====================================================================== stats/corners.py
@pytest.mark.parametrize("case,ok", CASES)
def test_k_slack(case, ok):
    """The cumulative explained variance may fall short of the threshold by K_SLACK
    (a small binary threshold keeps rounding far below the hair)."""
    threshold = 2.0 ** -7
    first = threshold - near(C.K_SLACK, threshold)[case]
    assert C.select_k([first, 1.0 - first], threshold) == (1 if ok else 2)


@pytest.mark.parametrize("case,tied", CASES)
def test_eq3_tie_tol(case, tied):
    """Two grid points tied by Eq. (4); Eq. (3) objectives 1 and 1 - d. Within the
    tie tolerance the lexicographically smaller levels win, past it the larger
    objective."""
    levels = np.array([[-1], [0], [1]])
    n = len(FIGURE_KEYS)
    corner_y, dies_y = np.zeros((3, n)), np.zeros((n + 2, n))   # no die bounded: a tie
    d = C.direction("FF")
    ion = C.columns(C.ION_KEYS)
    corner_z = np.zeros((3, n))
    corner_z[2, ion] = d[ion]                                            # objective 1
    corner_z[0, ion] = d[ion] * (1.0 - near(C.EQ3_TIE_TOL)[case])      # 1 - d
    i, frac, rule = C.choose("FF", levels, corner_y, corner_z, dies_y)
    assert (i, frac) == ((0, 0.0) if tied else (2, 0.0))
    assert ("lex" in rule) is tied


def _mc_result(column: np.ndarray, key: str) -> McResult:
    """Dies whose figures all vary, `key` taking the values `column`."""
    rng = np.random.default_rng(7)
    dies = []
    for i, v in enumerate(column):
        figs = {k: 1.0 + 0.1 * rng.standard_normal() for k in FIGURE_KEYS}
        figs[key] = float(v)
        dies.append(DieFigures(die=i, stat_values={}, figures=figs))
    return McResult(kit="syn", n_dies=len(dies), seed=7, geometries={}, vds_lin_v=0.1,
                    vdd_v=1.8, temp_c=25.0, nominal={}, dies=dies)


@pytest.mark.parametrize("mean", [5e-4, -0.4])              # an ION, a (negative) value
@pytest.mark.parametrize("case,ok", CASES)
def test_zero_variance_guard(mean, case, ok):
    """A figure's std must lie above ZERO_VAR_REL_TOL x |mean| (a floor)."""
    n = len(FIGURE_KEYS) + 2
    std = floor_near(C.ZERO_VAR_REL_TOL)[case] * abs(mean)
    a = std / math.sqrt(n / (n - 1))                           # +-a about the mean
    column = mean + a * np.array([1.0, -1.0] * (n // 2))
    assert np.std(column, ddof=1) / abs(np.mean(column)) == pytest.approx(
        std / abs(mean), rel=HAIR / 10)
    key = "pmos_short_wide_vt_v"
    mcr = _mc_result(column, key)
    if ok:
        assert C.figure_matrix(mcr).shape == (n, len(FIGURE_KEYS))
    else:
        with pytest.raises(C.CornersError, match=f"zero-variance figure.*{key}"):
            C.figure_matrix(mcr)


@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("case,tie", CASES)
def test_pca_sign_balance_tie(monkeypatch, side, case, tie):
    """A component whose FAST_SIGN balance is within PCA_SIGN_TIE of zero takes its
    sign from its largest entry, else from the balance. Column 0 is built so the two
    rules disagree: the largest entry (-s 0.9) against a balance s x dev."""
    s, dev = SIDES[side], near(PCA_SIGN_TIE)[case]
    sv = C.fast_sign_vector()
    n = len(sv)
    vec = np.eye(n)
    c = (s * dev + s * 0.9 * sv[0]) / 2
    vec[:3, 0] = [-s * 0.9, c / sv[1], c / sv[2]]
    assert sv @ vec[:, 0] == pytest.approx(s * dev, rel=HAIR / 10)
    monkeypatch.setattr(C.np.linalg, "eigh", lambda a: (np.arange(n, 0, -1.0), vec.copy()))
    y = np.random.default_rng(3).standard_normal((n + 2, n))
    p = C.pca(y)
    assert p.vectors[0, 0] == (0.9 if tie else -0.9)


@pytest.mark.parametrize("case,ok", CASES)
def test_skew_variance_floor(case, ok):
    """The NMOS/PMOS mismatch variance must lie above SKEW_VAR_FLOOR to be shared out;
    at or below it, all of it goes to the first component."""
    n = len(FIGURE_KEYS)
    total = floor_near(SKEW_VAR_FLOOR, 0.0)[case]
    lam = np.zeros(n)
    skew = C.columns(C.SKEW_FIGURES)
    c = C.skew_vector()[skew]
    lam[skew] = total / np.sum(c ** 2)      # so that sum(lambda c^2) = total
    out = C.skew_explained(C.Pca(np.zeros(n), np.ones(n), lam, np.eye(n)))
    want = np.zeros(n)
    if ok:
        want[skew] = c ** 2 / np.sum(c ** 2)
    else:
        want[0] = 1.0
    assert out == pytest.approx(want)


@pytest.mark.parametrize("dev", ["nmos", "pmos"])
@pytest.mark.parametrize("side,letter", [("above", "F"), ("below", "S")])
@pytest.mark.parametrize("case,ok", CASES)
def test_label_band_on_the_grid(dev, side, letter, case, ok):
    """grid_labels (the skew rules' candidates) and label_of agree at the band's edge."""
    mean = np.linspace(1.0, 2.0, len(FIGURE_KEYS))
    row = mean.copy()
    for g in C.LABEL_GEOMETRIES:              # every label geometry moved alike
        i = FIGURE_KEYS.index(figure_key(dev, g, C.LABEL_FIGURE))
        row[i] = mean[i] * (1 + SIDES[side] * near(C.LABEL_BAND)[case])
    want = "T" if ok else letter
    label = C.grid_labels(row, mean)[0]
    assert label[["nmos", "pmos"].index(dev)] == want
    assert C.label_of(dict(zip(FIGURE_KEYS, row)), dict(zip(FIGURE_KEYS, mean))) == label


# ====================================================================== stats/fit.py
@pytest.mark.parametrize("key", ["nmos_short_wide_ion_a", "nmos_long_wide_vt_v"])  # rel, abs
@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("case,stops", CASES)
def test_fit_stop_fraction(tmp_path, monkeypatch, key, side, case, stops):
    """The fit stops at its first point when every residual lies within STOP_FRACTION
    of its gate; just past, it goes on (a Jacobian is simulated)."""
    nominal = {"ion_a": 5e-4, "beta": 300.0, "vt_v": 0.4}
    target = {k: next(v for f, v in nominal.items() if k.endswith(f))
              for k in fit.device_keys("nmos")}
    tol = fit._tolerances([key], target)[0]
    figs = dict(target)
    figs[key] = target[key] + SIDES[side] * near(fit.STOP_FRACTION)[case] * tol
    monkeypatch.setattr(fit, "simulate_figures",
                        lambda kit, wd, settings, **kw: [dict(figs) for _ in settings])
    res = fit.fit_device(None, tmp_path, "nmos", target, model_path=tmp_path / "m.sp")
    assert abs(res.residual[fit.device_keys("nmos").index(key)]) == pytest.approx(
        near(fit.STOP_FRACTION)[case], rel=HAIR / 10)
    assert (res.n_runs == 1) is stops


# ====================================================================== signoff/pathfiles.py
def _spef(total_pf: float, caps: list[float]) -> str:
    lines = ["*SPEF \"ieee 1481-1999\"", "*C_UNIT 1 PF", "*R_UNIT 1 OHM", "*NAME_MAP",
             "*1 n1", "*2 u1", "*3 u2", f"*D_NET *1 {total_pf!r}", "*CONN", "*I *2:Y O",
             "*I *3:A I", "*CAP"]
    lines += [f"{k + 1} *1:{k + 1} {c!r}" for k, c in enumerate(caps)]
    lines += ["*RES", "1 *2:Y *1:1 10.0", "2 *1:1 *3:A 10.0", "*END"]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("total_pf,kind", [(5.0, "relative"), (0.01, "absolute")])
@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("case,ok", CASES)
def test_spef_cap_sum(tmp_path, total_pf, kind, side, case, ok):
    """A D_NET's caps sum to its total within SPEF_CAP_REL_TOL of max(total, 1 pF) plus
    SPEF_CAP_ABS_TOL_PF: relative above 1 pF, a fixed floor below."""
    bound = (pathfiles.SPEF_CAP_REL_TOL * max(1.0, total_pf) + pathfiles.SPEF_CAP_ABS_TOL_PF)
    other = {"relative": pathfiles.SPEF_CAP_ABS_TOL_PF,
             "absolute": pathfiles.SPEF_CAP_REL_TOL * total_pf}[kind]
    assert other < near(bound, total_pf)["inside"]   # the other term alone would refuse it
    total = total_pf + SIDES[side] * near(bound, total_pf)[case]
    f = tmp_path / "n.spef"
    f.write_text(_spef(total_pf, [0.25 * total, 0.75 * total]))
    if ok:
        assert pathfiles.read_spef(f)["n1"].total_pf == total_pf
    else:
        with pytest.raises(PathCheckError, match="caps sum to"):
            pathfiles.read_spef(f)


@pytest.mark.parametrize("case,kept", CASES)
def test_short_min_ohm(tmp_path, case, kept):
    """A resistor below SHORT_MIN_OHM is raised to it, in our load networks and in
    OpenSTA's path deck; one just above it is kept."""
    r = floor_near(pathfiles.SHORT_MIN_OHM)[case]
    want = r if kept else pathfiles.SHORT_MIN_OHM
    net = pathfiles.SpefNet("n1", 0.0, [("u1:Y", "O"), ("u2:A", "I")], [], [],
                            [("u1:Y", "u2:A", r)])
    (line,) = pathfiles.load_network(net, "u1:Y", {}, 0.0)
    assert float(line.split()[3]) == pytest.approx(want, rel=1e-8)
    src, dst = tmp_path / "wps.sp", tmp_path / "fixed.sp"
    src.write_text(f"* path\nR1 a b {r!r}\n.end\n")
    th = pathspice.Thresholds(1.8, 25.0, .5, .5, .5, .5, .2, .8, .2, .8, 1.0, 1.0)
    pathspice.fix_path_deck(src, dst, temp_c=25.0, startpoint="a", endpoint="b",
                            start_edge="rise", end_edge="fall", endpoint_load_pf=0.01, th=th)
    (res,) = [w for w in (ln.split() for ln in dst.read_text().splitlines()) if w[:1] == ["R1"]]
    assert float(res[3]) == want


# ====================================================================== signoff/pathcheck.py
@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("case,ok", CASES)
def test_liberty_time_unit_is_1ns(tmp_path, side, case, ok):
    unit = 1.0 + SIDES[side] * near(TIME_UNIT_TOL)[case]
    lib = tmp_path / "lib.lib"
    lib.write_text(SAMPLE_LIB.read_text().replace('time_unit : "1ns";',
                                                  f'time_unit : "{unit!r}ns";', 1))
    other = tmp_path / "any.sp"
    other.write_text("* any\n")
    args = (tmp_path / "run", lib, other, other, other, "tt", sdc.load_spec(), PathDesign(),
            FlowParams(), "platform")
    if ok:
        r, files = pathcheck._prepare(*args)
        assert r.th.time_scale_ns == pytest.approx(unit, rel=1e-15)
    else:
        with pytest.raises(PathCheckError, match="time unit"):
            pathcheck._prepare(*args)


# ====================================================================== signoff/timing.py
_LIMITS = ("max slew\nPin Limit Value Slack\n----\ndout 1.500000000 0.100000000 1.400000000 (MET)\n"
           "max capacitance\nPin Limit Value Slack\n----\n"
           "dout 0.100000000 0.010000000 0.090000000 (MET)\n")


def _results(slack_ns: dict[str, float], path_ns: dict[str, float]) -> str:
    """signoff_timing.tcl's results file: worst_slack {max, min} and, per path, its
    slack (path_ns, derated) and a two-point path of 0.3 ns."""
    lines = [f"SLACK {mm} {slack_ns[mm]!r}" for mm in ("max", "min")]
    for tag in ("derated_max", "derated_min", "underated_max", "underated_min"):
        mm = tag[-3:]
        s = path_ns[mm] if tag.startswith("derated") else slack_ns[mm]
        lines += [f"PATH {tag} {s * 1e-9!r} 8e-10 2e-9 din dout",
                  f"POINT {tag} din ^ 5e-10", f"POINT {tag} dout v 8e-10"]
    lines += ["VIOLATIONS max_slew 0", "VIOLATIONS max_capacitance 0",
              "WORST max_slew 1.4 1.5", "WORST max_capacitance 0.09 0.1", "DONE"]
    return "\n".join(lines) + "\n"


def _fake_sta(results: str):
    def run(liberty, verilog, top, spef, spec, corner, work_dir, case_analysis, clock_port):
        texts = {"results": results, "violators": "", "limits": _LIMITS, "checks": ""}
        files = {k: work_dir / f"{k}.txt" for k in texts}
        for k, f in files.items():
            f.write_text(texts[k])
        run = SimpleNamespace(gate=SimpleNamespace(value=0.0))
        return run, work_dir / "d.sdc", work_dir / "preamble.tcl", files
    return run


@pytest.mark.parametrize("kind,mm", [("setup", "max"), ("hold", "min")])
@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("case,ok", CASES)
def test_slack_agree(tmp_path, monkeypatch, kind, mm, side, case, ok):
    """worst_slack and the worst path's own slack agree within SLACK_AGREE_NS."""
    slack = {"max": 1.0, "min": 0.2}
    path = dict(slack)
    path[mm] += SIDES[side] * near(timing.SLACK_AGREE_NS, slack[mm])[case]
    monkeypatch.setattr(timing, "_run_sta", _fake_sta(_results(slack, path)))
    ins = []
    for name in ("x.lib", "x.v", "x.spef"):
        (tmp_path / name).write_text("")
        ins.append(tmp_path / name)
    args = (ins[0], ins[1], "top", ins[2], sdc.load_spec(), "tt", tmp_path / "w")
    if ok:
        rep = timing.signoff_timing(*args)
        assert getattr(rep, f"{kind}_slack_ns") == slack[mm]
    else:
        with pytest.raises(timing.TimingError, match="disagree"):
            timing.signoff_timing(*args)


# the relative term (two float ulps) rules at 1.4 and 0.09; the last-digit term at 0.01
@pytest.mark.parametrize("check,worst", [("max_slew", 1.4), ("max_capacitance", 0.09),
                                         ("max_capacitance", 0.01)])
@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("case,ok", CASES)
def test_listed_worst_agrees_with_the_api(check, worst, side, case, ok):
    limits = (_LIMITS.replace("dout 0.100000000 0.010000000 0.090000000",
                              "dout 0.100000000 0.090000000 0.010000000")
              if worst == 0.01 else _LIMITS)
    checks = timing.parse_check_types(limits)
    res = {"violations": {"max_slew": 0, "max_capacitance": 0},
           "worst": {"max_slew": (1.4, 1.5), "max_capacitance": (worst if check ==
                                                                 "max_capacitance" else
                                                                 0.09, 0.1)}}
    tol = max(timing.LISTED_WORST_TOL, timing.LISTED_WORST_REL * worst)
    assert timing.listed_worst_tol(worst) == tol
    assert (tol == timing.LISTED_WORST_TOL) == (worst == 0.01)
    api = worst + SIDES[side] * near(tol, worst)[case]
    res["worst"][check] = (api, res["worst"][check][1])
    if ok:
        assert timing._limit_counts(res, [], checks) == {"max_slew": 0, "max_capacitance": 0}
    else:
        with pytest.raises(timing.TimingError, match="is not the worst"):
            timing._limit_counts(res, [], checks)


ROW_DIGITS = 9          # report_check_types -digits 9 (signoff_timing.tcl)
# (limit, value): the relative term rules, or the last-digit term (small numbers); the
# slack printed to ROW_DIGITS decimals, limit and value finer to place the hair
CHECK_ROWS = {"relative": (1.5, 0.1), "digits": (1e-4, 5e-5)}


@pytest.mark.parametrize("kind", CHECK_ROWS)
@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("case,ok", CASES)
def test_check_row_slack_is_limit_minus_value(kind, side, case, ok):
    limit, value = CHECK_ROWS[kind]
    rel = timing.CHECK_ROW_REL_TOL * max(limit, value)
    dig = timing.CHECK_ROW_DIGITS_TOL * 10.0 ** -ROW_DIGITS
    bound = max(rel, dig)
    assert min(rel, dig) < near(bound, limit)["inside"]  # the other term would refuse it
    slack = round(limit - value, ROW_DIGITS)
    lim = slack + value + SIDES[side] * near(bound, limit)[case]
    text = f"max slew\ndout {lim:.15f} {value:.15f} {slack:.{ROW_DIGITS}f} (MET)\n"
    if ok:
        (c,) = timing.parse_check_types(text)
        assert c.limit - c.value - c.slack == pytest.approx(SIDES[side] * near(bound, limit)[case],
                                                            rel=HAIR / 10)
    else:
        with pytest.raises(timing.TimingError, match="slack is not limit - value"):
            timing.parse_check_types(text)


@pytest.mark.parametrize("case,ok", CASES)
def test_violator_slack_at_zero(case, ok):
    """OpenSTA's -violators rows must not be positive (past: one unit of the last
    printed digit); a check is violated below zero, exactly."""
    s = {"inside": 0.0, "past": 10.0 ** -ROW_DIGITS}[case]
    row = f"max slew\ndout 1.5 {1.5 - s:.{ROW_DIGITS}f} {s:.{ROW_DIGITS}f} (VIOLATED)\n"
    if ok:
        (v,) = timing.parse_violators(row)
        assert not v.violated                              # zero slack is met
    else:
        with pytest.raises(timing.TimingError, match="positive slack"):
            timing.parse_violators(row)
    assert timing.LimitCheck("max_slew", "p", 1.5, 1.5, math.nextafter(0.0, -1)).violated


# ====================================================================== signoff/mcmm.py
def _mcmm_results(path_dev: dict, all_dev: dict) -> str:
    """mcmm.tcl's results file for corners tt (setup 1.0, hold 0.2) and ss (0.8, 0.25):
    path_dev[mm] moves ss's path slack, all_dev[mm] the worst over all corners."""
    slack = {("max", "tt"): 1.0, ("max", "ss"): 0.8, ("min", "tt"): 0.2, ("min", "ss"): 0.25}
    lines = [f"SLACK {mm} {c} {v!r}" for (mm, c), v in slack.items()]
    lines += [f"PATH {mm} {c} {(v + (path_dev[mm] if c == 'ss' else 0.0)) * 1e-9!r} din dout"
              for (mm, c), v in slack.items()]
    for mm, c in (("max", "ss"), ("min", "tt")):
        best = slack[(mm, c)]
        lines += [f"ALL {mm} {best + all_dev[mm]!r}", f"WORST {mm} {best!r} {c}"]
    return "\n".join(lines + ["DONE"]) + "\n"


@pytest.mark.parametrize("mm", ["max", "min"])
@pytest.mark.parametrize("which", ["path", "all"])
@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("case,ok", CASES)
def test_mcmm_results_agree(mm, which, side, case, ok):
    """Each corner's path slack reads its worst_slack within SLACK_AGREE_NS; the worst
    over all corners is the worst corner's within MCMM_ALL_AGREE_NS."""
    dev = {"max": 0.0, "min": 0.0}
    at = {"max": 0.8, "min": 0.2}[mm]
    bound = timing.SLACK_AGREE_NS if which == "path" else MCMM_ALL_AGREE_NS
    dev[mm] = SIDES[side] * near(bound, at)[case]
    text = (_mcmm_results(dev, {"max": 0.0, "min": 0.0}) if which == "path"
            else _mcmm_results({"max": 0.0, "min": 0.0}, dev))
    if ok:
        assert mcmm.parse_results(text, ["tt", "ss"])["worst"][mm][1] == (
            "ss" if mm == "max" else "tt")
    else:
        with pytest.raises(mcmm.McmmError, match=(f"ss {mm}: worst_slack" if which == "path"
                                                  else f"{mm}: worst .* all corners")):
            mcmm.parse_results(text, ["tt", "ss"])


@pytest.mark.parametrize("kind", ["setup", "hold"])
@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("case,ok", CASES)
def test_single_corner_gate(tmp_path, monkeypatch, kind, side, case, ok):
    """A corner in the multi-corner session against the same corner timed alone."""
    mine = {"setup": 1.0, "hold": 0.2}
    alone = dict(mine)
    alone[kind] += SIDES[side] * near(timing.SLACK_AGREE_NS, mine[kind])[case]
    monkeypatch.setattr(timing, "signoff_timing", lambda *a, **k: SimpleNamespace(
        setup_slack_ns=alone["setup"], hold_slack_ns=alone["hold"]))
    rep = mcmm.McmmReport("top", "x.v", "x.sdc", "p.tcl", str(tmp_path), 1.0, "tt", 0.2, "tt",
                          corners={"tt": mcmm.CornerSlack("tt", "x.lib", "x.spef", 1.0, 0.2)})
    res = {g.gate: g for g in mcmm._single_corner_gates(rep, sdc.load_spec(), {}, tmp_path,
                                                        "tt", None)}
    assert res[f"single_corner_{kind}"].ok is ok
    other = "hold" if kind == "setup" else "setup"
    assert res[f"single_corner_{other}"].ok


# ====================================================================== liberty/reader.py
@pytest.mark.parametrize("kind", ["relative", "absolute"])
@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("case,ok", CASES)
def test_records_equal(kind, side, case, ok):
    """The Liberty round trip: an input pin capacitance off by RECORDS_REL_TOL, or the
    output's zero capacitance off by RECORDS_ABS_TOL."""
    a = synthetic_cells({INV8: ([0.01, 0.1], [0.001, 0.01])})
    b = copy.deepcopy(a)
    pin = b[0].pins[0] if kind == "relative" else b[0].pins[-1]
    if kind == "relative":
        pin.capacitance_pf *= 1 + SIDES[side] * near(reader.RECORDS_REL_TOL)[case]
    else:
        assert pin.capacitance_pf == 0.0
        pin.capacitance_pf = SIDES[side] * near(reader.RECORDS_ABS_TOL, 0.0)[case]
    assert reader.records_equal(a, b) is ok
    assert reader.records_equal(b, a) is ok


# ====================================================================== docs/limits.md
def _table_rows() -> list[list[str]]:
    """The cells of every row of docs/limits.md's tables ('\\|' inside a cell kept)."""
    text = (ROOT / "docs" / "limits.md").read_text()
    return [[c.strip() for c in re.split(r"(?<!\\)\|", line)[1:-1]]
            for line in text.splitlines() if line.startswith("| `")]


def test_limits_table_values_are_the_constants():
    """Every row that names a constant, or this file's mirror of an inline limit,
    gives its value."""
    rows = _table_rows()
    checked = 0
    for name, _, value, *_ in rows:
        mirror = re.search(r"`(\w+)` in the test", name)
        if mirror:
            got = globals()[mirror.group(1)]
        elif name.startswith("`wacor."):
            mod, attr = name.strip("`").rsplit(".", 1)
            got = getattr(importlib.import_module(mod), attr)
        else:
            continue
        assert got == float(value), (name, got, value)
        checked += 1
    assert checked == len(rows) - 5     # zero_count, the two 2e-5 echoes, 0, the stop noise


def test_limits_table_names_tests_that_exist():
    """Every test a row names ('test_file `test_a`, `test_b`; ...') is defined there."""
    for row in _table_rows():
        for part in row[-1].split(";"):
            m = re.fullmatch(r"\s*(test_\w+) (.+)", part)
            assert m, row
            src = (ROOT / "tests" / f"{m.group(1)}.py").read_text()
            for name in re.findall(r"`(test_\w+)", m.group(2)):
                assert f"def {name}(" in src, (m.group(1), name)
