"""Several trials a transient (wacor/char/floppack.py): independent flop instances in one
deck, each trial's own result.

Without ngspice: the packing is a deterministic function of the trial list (one time
step a pack, stop times sorted, sizes within one), ngspice's echo is checked instance
by instance (a missing or garbled one is a named error), and a kept pack is read back
by its whole group. With ngspice (hd dfxtp_1, extracted netlist, the nominal models cut
to hd's bins; hdll sdfxtp_1 on the kit's combined tt, as tests/test_flop_scan.py): the
same trial at two instance positions measures the same; a pack whose instances ask for
different data edges returns each trial's result in order (each against the same
trial run alone); a scan flop's instances hold their own side-input levels."""
from __future__ import annotations

import json
import math
from dataclasses import asdict, replace
from pathlib import Path

import pytest

from wacor.char import constraint as cons
from wacor.char import floppack
from wacor.char.extract import cell_netlist
from wacor.char.flop import FlopJob, Trial, flop_roles, run_trials
from wacor.char.flopcell import plan_flop
from wacor.char.sources import ModelSource, include_line
from wacor.char.waveform import Thresholds
from wacor.core.spice import SpiceError
from wacor.liberty.kitlib import kit_liberty_path, read_kit_library

LIB = "sky130_fd_sc_hd"
DFF = f"{LIB}__dfxtp_1"
# the same trial in two instance positions of one transient, or alone and packed: the
# transient's shared time steps move CLK->Q by a few hundredths of a ps (measured: <=
# 0.013 ps packed 3 on a round of mixed points, 0.03 ps for one point's trials)
SAME_PS = 0.1


def _trial(t_d: float, tstop: float = 3e-9, tstep: float = 4e-12) -> Trial:
    return Trial(clk_pwl=((0.0, 0), (1e-9, 0), (1.02e-9, 1)),
                 d_pwl=((0.0, 0), (t_d, 0), (t_d + 2e-11, 1)), load_pf=0.0005,
                 t_edge_s=1e-9, clk_edge="rise", q_from=0, q_to=1, tstop_s=tstop,
                 tstep_s=tstep)


# ------------------------------------------------------------------ no ngspice
def test_packs_are_a_function_of_the_trial_list():
    trials = [_trial(0.5e-9, tstop=t) for t in (5e-9, 2e-9, 4e-9, 3e-9, 6e-9, 2.5e-9, 7e-9)]
    trials.append(_trial(0.5e-9, tstop=1e-9, tstep=1e-12))     # its own time step
    groups = floppack.pack_groups(trials, 3)
    assert groups == floppack.pack_groups(list(trials), 3)      # the same list, the same
    assert sorted(n for g in groups for n in g) == list(range(len(trials)))
    assert groups[0] == [7]                                     # 1 ps apart from 4 ps
    four = groups[1:]
    # seven trials of 4 ps in three packs of 3, 2, 2, stop times ascending
    assert [len(g) for g in four] == [3, 2, 2]
    stops = [[trials[n].tstop_s for n in g] for g in four]
    assert stops == [[2e-9, 2.5e-9, 3e-9], [4e-9, 5e-9], [6e-9, 7e-9]]
    assert floppack.pack_groups(trials[:1], 3) == [[0]]
    with pytest.raises(ValueError):
        floppack.pack_groups(trials, 0)


@pytest.fixture(scope="module")
def hd(kit):
    return read_kit_library(kit_liberty_path(kit, LIB), [DFF])


def _fake_job(hd, side_pins=()) -> FlopJob:
    kc = hd.cells[DFF]
    return FlopJob(DFF, "extracted", "tt", None, "", "", kc,
                   Thresholds.from_header(hd.header), *flop_roles(kc), side_pins=side_pins)


def _echo(job: FlopJob, packs) -> str:
    """What ngspice prints for each slot of each pack when it holds what was asked."""
    vdd, cf = job.th.vdd_v, job.th.cap_scale_f
    lines = []
    for k, pack in packs:
        for s, tr in enumerate(pack):
            lines.append(f"wacor-applied {k} {s} {tr.load_pf * cf:.6e}")
            for tag, pwl in (("clk", tr.clk_pwl), ("d", tr.d_pwl)):
                lines.append(f"wacor-{tag} {k} {s} " + " ".join(
                    f"{x:.6e}" for t, lv in pwl for x in (t, lv * vdd)))
            for p, lv in tr.sides:
                lines.append(f"wacor-side {k} {s} {p} {lv * vdd:.6e}")
    return "\n".join(lines) + "\n"


def _name(tr):
    return "trial"


@pytest.mark.parametrize("edit, match", [
    (lambda t: t.replace("wacor-d 0 1 ", "wacor-d 0 9 "), r"d PWL None in transient 0 instance 1"),
    (lambda t: t.replace("wacor-clk 1 0 0.000000e+00", "wacor-clk 1 0 0.000000e+00 x"),
     r"clk PWL .* in transient 1 instance 0"),
    (lambda t: t.replace("wacor-applied 1 1 5.000000e-16", "wacor-applied 1 1 6.000000e-16"),
     r"load \[6e-16\] in transient 1 instance 1"),
    (lambda t: "\n".join(x for x in t.splitlines() if not x.startswith("wacor-clk 0 0")),
     r"clk PWL None in transient 0 instance 0")])
def test_a_missing_or_garbled_instance_echo_is_a_named_error(hd, edit, match):
    job = _fake_job(hd)
    packs = [(0, [_trial(0.5e-9), _trial(0.6e-9)]), (1, [_trial(0.7e-9), _trial(0.8e-9)])]
    text = _echo(job, packs)
    floppack.check_applied(job, text, packs, Path("d.sp"), _name)      # as asked: passes
    # two instances' echoes swapped: each instance is checked against its own trial
    swapped = text.replace("wacor-d 1 0 ", "wacor-d 1 X ").replace(
        "wacor-d 1 1 ", "wacor-d 1 0 ").replace("wacor-d 1 X ", "wacor-d 1 1 ")
    with pytest.raises(SpiceError, match="ngspice holds d PWL"):
        floppack.check_applied(job, swapped, packs, Path("d.sp"), _name)
    with pytest.raises(SpiceError, match=match):
        floppack.check_applied(job, edit(text), packs, Path("d.sp"), _name)


# check_applied's allowance on an echoed value b: ECHO_REL * |b| (ngspice prints six
# significant digits) plus an absolute term, 1 fs or 1 fV for the PWLs, 1e-21 F the load
ECHO_REL = 2e-5


@pytest.mark.parametrize("tag, n, abs_tol", [
    ("clk", 0, 1e-15),        # a time of zero: the absolute term alone
    ("clk", 2, 1e-15),        # 1 ns: the relative term (20 fs) dominates
    ("clk", 5, 1e-15),        # the clock's high level, VDD
    ("d", 4, 1e-15),          # the data ramp's end
    ("applied", 0, 1e-21)])   # the load
@pytest.mark.parametrize("side", [1, -1])
@pytest.mark.parametrize("case, ok", [("inside", True), ("past", False)])
def test_an_echo_just_inside_its_allowance_passes_and_just_past_is_a_named_error(
        hd, tag, n, abs_tol, side, case, ok):
    job = _fake_job(hd)
    packs = [(0, [_trial(0.5e-9), _trial(0.6e-9)])]
    vdd, cf = job.th.vdd_v, job.th.cap_scale_f
    tr = packs[0][1][0]
    want = {"clk": [x for t, lv in tr.clk_pwl for x in (t, lv * vdd)],
            "d": [x for t, lv in tr.d_pwl for x in (t, lv * vdd)],
            "applied": [tr.load_pf * cf]}[tag]
    allow = ECHO_REL * abs(want[n]) + abs_tol
    got = list(want)
    got[n] += side * allow * (1 - 1e-3 if case == "inside" else 1 + 1e-3)
    # instance 0's echo of `tag` written to the float, every other line as ngspice prints
    line = f"wacor-{tag} 0 0 " + " ".join(repr(v) for v in got)
    text = "\n".join(line if x.startswith(f"wacor-{tag} 0 0 ") else x
                     for x in _echo(job, packs).splitlines()) + "\n"
    assert line in text
    if ok:
        floppack.check_applied(job, text, packs, Path("d.sp"), _name)
    else:
        what = {"clk": "clk PWL", "d": "d PWL", "applied": "load"}[tag]
        with pytest.raises(SpiceError, match=rf"ngspice holds {what} .* in transient 0 "
                           r"instance 0, wanted"):
            floppack.check_applied(job, text, packs, Path("d.sp"), _name)


def test_each_instance_echoes_its_own_side_levels(hd):
    job = _fake_job(hd, side_pins=("SCD", "SCE"))
    packs = [(0, [replace(_trial(0.5e-9), sides=(("SCD", 0), ("SCE", 0))),
                  replace(_trial(0.5e-9), sides=(("SCD", 1), ("SCE", 0)))])]
    text = _echo(job, packs)
    floppack.check_applied(job, text, packs, Path("d.sp"), _name)
    bad = text.replace(f"wacor-side 0 1 SCD {job.th.vdd_v:.6e}", "wacor-side 0 1 SCD 0")
    with pytest.raises(SpiceError, match=r"SCD at 0.0 V in transient 0 instance 1"):
        floppack.check_applied(job, bad, packs, Path("d.sp"), _name)


# ------------------------------------------------------------------ ngspice
@pytest.fixture(scope="module")
def task(kit, hd, hd_models, tmp_path_factory):
    """hd dfxtp_1's setup rise task at the nominal models (its 3x3 grid's shapes)."""
    work = tmp_path_factory.mktemp("pack")
    src = ModelSource("tt", include_line(hd_models), hd_models, "legacy")
    net = cell_netlist(kit, LIB, DFF, "extracted", work / "nets")
    plan = plan_flop(src, "extracted", DFF, net, hd.cells[DFF],
                     Thresholds.from_header(hd.header), [0], "full", work)
    (t,) = [t for t in plan.checks if (t.check, t.edge) == ("setup", "rise")]
    return t


def _close(a, b) -> bool:
    if a.captured != b.captured:
        return False
    return not a.captured or abs(a.clk_q_ns - b.clk_q_ns) * 1e3 <= SAME_PS


def test_the_same_trial_at_two_positions_measures_the_same(task, tmp_path):
    p = task.points[0]
    same = cons.trial(p.shape, 0.1e-9)
    other = cons.trial(p.shape, 0.3e-9)
    got = floppack.run_packed(task.job, [same, other, same], tmp_path, 3)
    assert got[0].captured and got[1].captured
    assert abs(got[0].clk_q_ns - got[2].clk_q_ns) * 1e3 <= SAME_PS
    assert got[0].clk_q_ns != got[1].clk_q_ns


def test_a_pack_returns_each_trials_own_result_in_order(task, tmp_path):
    """Three points' trials, each point's far trial, its near end (does not capture)
    and one between: packed 3 a transient, each result equals the same trial run alone
    (one a transient), in the list's order."""
    trials = []
    for p in task.points[:3]:
        lo, hi = cons.bracket(p.shape)
        trials += [cons.trial(p.shape, x) for x in (hi, 0.1e-9, lo)]
    alone = run_trials(task.job, trials, tmp_path / "alone")
    packed = floppack.run_packed(task.job, trials, tmp_path / "packed", 3)
    # far captures, the near end does not; the middle ones differ by point
    assert [r.captured for r in alone][::3] == [True] * 3
    assert [r.captured for r in alone][2::3] == [False] * 3
    assert len({round(r.clk_q_ns, 6) for r in alone if r.captured}) >= 4
    for n, (a, b) in enumerate(zip(alone, packed)):
        assert _close(a, b), (n, a, b)
    # kept by the whole pack: a re-run reads the same numbers from disk, no ngspice
    again = floppack.run_packed(task.job, trials, tmp_path / "packed", 3)
    assert [json.dumps(asdict(r)) for r in again] == [json.dumps(asdict(r)) for r in packed]
    assert not list((tmp_path / "packed").glob("pack_*/tr*.raw"))


def test_a_pack_is_kept_by_its_whole_group(task, tmp_path):
    """The same trial with other companions is another pack: simulated, not read."""
    p = task.points[0]
    a, b, c = (cons.trial(p.shape, x) for x in (0.1e-9, 0.2e-9, 0.3e-9))
    floppack.run_packed(task.job, [a, b], tmp_path, 3)
    kept = set((tmp_path / "packs").glob("*.json"))
    floppack.run_packed(task.job, [a, c], tmp_path, 3)
    assert len(set((tmp_path / "packs").glob("*.json")) - kept) == 1


# ------------------------------------------------------------------ a scan flop
@pytest.fixture(scope="module")
def scan(kit, tmp_path_factory):
    from cases.hdll_cases import hdll_kit_path
    from wacor.char.sources import build_kit_combined_deck
    sdf = "sky130_fd_sc_hdll__sdfxtp_1"
    klib = read_kit_library(hdll_kit_path(kit), [sdf])
    work = tmp_path_factory.mktemp("pack_scan")
    models = build_kit_combined_deck(kit, work / "models")
    net = cell_netlist(kit, "sky130_fd_sc_hdll", sdf, "plain", work / "nets")
    src = ModelSource("kit_tt", include_line(models), models, "combined")
    return plan_flop(src, "plain", sdf, net, klib.cells[sdf],
                     Thresholds.from_header(klib.header), [0], [0], work / "char")


def test_a_scan_flops_instances_hold_their_own_side_levels(scan, tmp_path):
    """SCE's setup in its two states (D=0 SCD=1: Q follows SCE; D=1 SCD=0: its inverse)
    in one transient: each instance captures its own state's level, each equal to its
    trial run alone."""
    tasks = [t for t in scan.checks if t.state.pin == "SCE" and (t.check, t.edge) ==
             ("setup", "rise")]
    assert {t.state.tag for t in tasks} == {"D0SCD1", "D1SCD0"}
    job = tasks[0].job
    assert all(t.job.side_pins == job.side_pins for t in tasks)
    trials = [cons.trial(t.points[0].shape, cons.bracket(t.points[0].shape)[1]) for t in tasks]
    assert {tr.q_to for tr in trials} == {0, 1}                 # the states differ in Q
    alone = run_trials(job, trials, tmp_path / "alone")
    packed = floppack.run_packed(job, trials, tmp_path / "packed", 2)
    assert len(floppack.pack_groups(trials, 2)) == 1
    assert all(r.captured for r in packed)
    for a, b in zip(alone, packed):
        assert _close(a, b), (a, b)
    # one deck, each instance with its own side sources, set and echoed per transient
    (deck,) = (tmp_path / "packed").glob("pack_*/deck.sp")
    text = deck.read_text()
    for s in (0, 1):
        assert f"\nvs_scd_{s} " in text and f"alter @vs_d_{s}[dc]" in text
        assert f"\nxdut_{s} " in text
    assert not math.isclose(packed[0].clk_q_ns, packed[1].clk_q_ns, abs_tol=1e-4)
