"""wacor.signoff.refs.refbatch: the reference's points batched, several in one ngspice
process. A point gives the same numbers in a batch as alone (the same block text, its
index aside): every value ngspice prints (7 significant digits, `meas` in .control)
equal, so delay, transition, charge and the levels are equal floats; every check the
reference makes runs on a batched point (a point that does not toggle, a fatal ngspice
line, an unsettled output run again with a longer window), naming the batch's deck
and the point; points are cached one by one; batches keep to n_workers and BATCH_MAX.
"""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from wacor.char.extract import cell_netlist
from wacor.core.spice import SpiceError
from wacor.signoff.refs import refbatch, reference

LIB = "sky130_fd_sc_hd"
NAND3, INV8 = f"{LIB}__nand3_1", f"{LIB}__inv_8"
# (cell, related pin, sides, input edge, slew ns, load pF): both edges, both cells,
# the smallest and the largest grid slews and loads, and a state where B is related
POINTS = [
    (NAND3, "A", {"B": 1, "C": 1}, "rise", 0.01, 0.0005),
    (NAND3, "A", {"B": 1, "C": 1}, "fall", 1.5, 0.03),
    (NAND3, "B", {"A": 1, "C": 1}, "rise", 0.2, 0.01),
    (INV8, "A", {}, "fall", 0.05, 0.001),
    (INV8, "A", {}, "rise", 1.2, 0.4),
    (INV8, "A", {}, "fall", 0.7, 0.09),
]


@pytest.fixture(scope="module")
def work(tmp_path_factory):
    return tmp_path_factory.mktemp("ref_batch")


@pytest.fixture(scope="module")
def nets(kit, work):
    return {c: cell_netlist(kit, LIB, c, "extracted", work / "nets").path
            for c in (NAND3, INV8)}


def _job(nets, models, kitlib, root: Path, k: int, cell, rp, sides, edge, s, c) -> dict:
    return dict(cell=cell, netlist=nets[cell], models=models, related_pin=rp, out_pin="Y",
                sides=sides, in_edge=edge, slew_ns=s, load_pf=c, header=kitlib.path,
                work_dir=root / f"p{k}", pg_pins=None)


def _block(deck: Path, where: str) -> str:
    """The block of the point `where` (its title line names it) in a deck."""
    text = deck.read_text()
    mo = re.search(rf"^\* point \d+: {re.escape(where)}\n.*?^destroy all$", text, re.M | re.S)
    assert mo, (deck, where)
    return mo.group(0)


def _unindexed(block: str) -> str:
    return re.sub(r"(\* point|wacor-point-start|wacor-point-done) \d+", r"\1 N", block)


def test_a_batched_point_equals_the_point_alone(hd_models, nets, kitlib, work):
    """The six points in two processes (one per cell: n_workers 1, each cell its own
    deck head) and each in a process of its own: the same block text and every value
    equal (ngspice prints 7 significant digits; the floats made from them equal)."""
    batched = [_job(nets, hd_models, kitlib, work / "batched", k, *p)
               for k, p in enumerate(POINTS)]
    got = refbatch.run_edges(batched, 1)
    decks = {Path(e.deck) for e in got}
    assert len(decks) == 2 and all(d.parent.parent.name == "batches" for d in decks)
    for k, (p, e) in enumerate(zip(POINTS, got)):
        alone = reference.simulate_edge(**{**_job(nets, hd_models, kitlib, work / "alone",
                                                  k, *p)})
        assert Path(alone.deck).parent == work / "alone" / f"p{k}"
        # the same block, its index aside
        where = refbatch._prepare(batched[k]).where
        assert _unindexed(_block(Path(e.deck), where)) == \
            _unindexed(_block(Path(alone.deck), where))
        for name in ("delay_ns", "transition_ns", "cap_pf", "out_first_v", "out_last_v",
                     "out_edge"):
            assert getattr(e, name) == getattr(alone, name), (p, name)
        assert e.delay_ns > 0 and e.transition_ns > 0 and e.cap_pf > 0


def test_points_are_cached_one_by_one(hd_models, nets, kitlib, work, monkeypatch):
    """A second call reads every point from its folder: no ngspice run."""
    jobs = [_job(nets, hd_models, kitlib, work / "cached", k, *p)
            for k, p in enumerate(POINTS[:3])]
    first = refbatch.run_edges(jobs, 2)

    def no_run(*a, **k):
        raise AssertionError("ngspice ran for a cached point")
    monkeypatch.setattr(reference, "run_ngspice", no_run)
    assert [e.delay_ns for e in first] == [e.delay_ns for e in refbatch.run_edges(jobs, 1)]


def test_a_blocked_point_in_a_batch_is_named(hd_models, nets, kitlib, work):
    """nand3 C with A=1, B=0: the output never toggles. In a batch with good points the
    SpiceError names that point and the batch's deck."""
    pts = POINTS[:3] + [(NAND3, "C", {"A": 1, "B": 0}, "rise", 0.05, 0.002)]
    jobs = [_job(nets, hd_models, kitlib, work / "blocked", k, *p) for k, p in enumerate(pts)]
    with pytest.raises(SpiceError) as ei:
        refbatch.run_edges(jobs, 1)
    msg = str(ei.value)
    assert "no crossing" in msg and "arc C->Y" in msg and "'B': 0" in msg, msg
    assert Path(ei.value.deck).name == "ref_edge.sp" and Path(ei.value.deck).exists()
    assert Path(ei.value.deck).parent.parent.name == "batches"


def test_a_fatal_line_names_the_point_it_came_in(hd_models, nets, kitlib, work,
                                                 monkeypatch):
    """An ngspice error inside one point's block (a planted command naming no device,
    in the B->Y point): the SpiceError names that point, not the batch's first, and
    the deck it failed in (that point alone, in its own folder); the points of the
    batches that ran are cached (resumable)."""
    real = refbatch._block

    def planted(p, index, tstop=None):
        text = real(p, index, tstop)
        return (text.replace("tran ", "alter @vnosuch[pwl] = [ 0 0 ]\ntran ", 1)
                if "arc B->Y" in p.where else text)
    monkeypatch.setattr(refbatch, "_block", planted)
    jobs = [_job(nets, hd_models, kitlib, work / "fatal", k, *p)
            for k, p in enumerate(POINTS[:4])]
    with pytest.raises(SpiceError) as ei:
        refbatch.run_edges(jobs, 1)
    msg = str(ei.value)
    assert "arc B->Y, input rise" in msg and "slew 0.2 ns, load 0.01 pF" in msg, msg
    assert "vnosuch" in msg and Path(ei.value.deck) == work / "fatal" / "p2" / "ref_edge.sp"
    # inv_8's point, in a batch of its own that ran, is cached all the same
    assert (work / "fatal" / "p3" / "ref.json").is_file()
    assert not (work / "fatal" / "p0" / "ref.json").exists()


def test_an_unsettled_point_runs_again_with_a_longer_window(hd_models, nets, kitlib, work,
                                                            monkeypatch):
    """A first window far too short (20 ps after the ramp, nothing per pF): the point
    runs again in a later batch with a 4x window (each time) until it settles, and is
    measured then (never extrapolated); with too few runs allowed it is an error."""
    monkeypatch.setattr(refbatch, "WINDOW_BASE_S", 20e-12)
    monkeypatch.setattr(refbatch, "WINDOW_PER_PF_S", 0.0)
    p = (INV8, "A", {}, "rise", 0.05, 0.05)
    e = refbatch.run_edges([_job(nets, hd_models, kitlib, work / "short", 0, *p)], 1)[0]
    deck = Path(e.deck).read_text()
    tstop = float(re.search(r"^tran \S+ (\S+)", deck, re.M).group(1))
    ramp = re.search(r"^alter @vin_a\[pwl\] = \[ 0 0 \S+ 0 (\S+) ", deck, re.M)
    t_end = float(ramp.group(1))
    assert tstop >= t_end + 20e-12 * 4 - 1e-15      # run again at least once
    assert e.out_edge == "fall" and abs(e.out_last_v) < 0.018 and e.delay_ns > 0
    monkeypatch.setattr(refbatch, "MAX_RUNS", 1)
    with pytest.raises(SpiceError, match="did not settle"):
        refbatch.run_edges([_job(nets, hd_models, kitlib, work / "short1", 0, *p)], 1)


class _P:
    """A stand-in point for the batching rule: its deck head and stop time (s)."""

    def __init__(self, head: str, tstop: float):
        self.head, self.tstop = head, tstop


def test_batches_keep_to_the_workers_and_the_batch_size():
    pts = [_P("a", (1.0 + k % 7) * 1e-9) for k in range(70)] + [_P("b", 2e-9)
                                                                  for _ in range(5)]
    got = refbatch._batches(pts, 4)
    assert sorted(map(id, (p for b in got for p in b))) == sorted(map(id, pts))
    assert all(len({p.head for p in b}) == 1 for b in got)
    assert max(len(b) for b in got) <= refbatch.BATCH_MAX
    a = [sum(refbatch._cost(p) for p in b) for b in got if b[0].head == "a"]
    assert len(a) == 4 and max(a) - min(a) <= 3000      # balanced to one point's steps
    assert len(refbatch._batches(pts[:3], 8)) == 3        # never an empty batch
    assert len(refbatch._batches(pts[:40], 1)) == 2       # BATCH_MAX a process


def test_jobs_of_one_folder_are_one_point(hd_models, nets, kitlib, work):
    """Two timing groups sharing a state at one point are one folder: one point, run
    once, and each job gets its own folder's result back in order."""
    a, b = (_job(nets, hd_models, kitlib, work / "shared", k, *POINTS[k]) for k in (3, 4))
    got = refbatch.run_edges([a, b, a, b, a], 1)
    assert [e.delay_ns for e in got] == [got[0].delay_ns, got[1].delay_ns] * 2 + \
        [got[0].delay_ns]
    assert got[0].delay_ns != got[1].delay_ns and got[0].deck == got[1].deck
    assert len(re.findall(r"^echo wacor-point-start", Path(got[0].deck).read_text(),
                          re.M)) == 2


def test_the_step_against_a_tenth_of_a_picosecond(hd_models, nets, kitlib, work,
                                                  monkeypatch):
    """inv_8's input rising into 0.45 pF (an 8.14 ns stop time, a maximum step of 2.7 ps
    by max(1 ps, tstop / 3000)) against a 0.1 ps step: delay and transition within
    0.05 % (measured 0.0003 % / 0.004 %; refbatch's doc: 0.025 % / 0.0035 % the worst
    of 32 such points)."""
    p = (INV8, "A", {}, "rise", 0.5, 0.45)
    e = refbatch.run_edges([_job(nets, hd_models, kitlib, work / "step", 0, *p)], 1)[0]
    deck = Path(e.deck).read_text()
    step = float(re.search(r"^tran (\S+) (\S+)", deck, re.M).group(1))
    assert step > 2e-12
    monkeypatch.setattr(refbatch, "TSTEP_S", 0.1e-12)
    monkeypatch.setattr(refbatch, "STEPS_PER_STOP", 0)
    fine = refbatch.run_edges([_job(nets, hd_models, kitlib, work / "step_fine", 0, *p)], 1)[0]
    assert "tran 1.000000e-13 " in Path(fine.deck).read_text()
    assert abs(e.delay_ns - fine.delay_ns) <= 5e-4 * fine.delay_ns
    assert abs(e.transition_ns - fine.transition_ns) <= 5e-4 * fine.transition_ns
