"""Usage accounting (issue 16, wacor/core/usage.py): each ngspice run's own CPU seconds
(os.wait4 in wacor/core/tool.py) and the transients it ran, attributed to the kind of
work although ngspice runs in worker threads; the stage's record in timings.json."""
from __future__ import annotations

import importlib.util
import json
import re
import shutil
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from wacor import cli
from wacor.char import runner
from wacor.char.clocked import ClkQTask
from wacor.char.constraint import CheckTask
from wacor.core import gates, usage
from wacor.core.config import load_config, save_config
from wacor.core.spice import SpiceError, run_ngspice
from wacor.core.tool import run_logged
from wacor.signoff.stage import Signoff

CASES = Path(__file__).resolve().parent / "cases"
ROOT = Path(__file__).resolve().parents[1]
DECKS = {1: "rc_tran_card.sp", 3: "rc_tran_control.sp"}   # transients -> deck


@pytest.fixture(autouse=True)
def empty_table():
    usage.reset()
    yield
    usage.reset()


def _deck(tmp_path: Path, transients: int, tag: str = "") -> Path:
    """A copy of the deck with `transients` analyses in a folder of its own."""
    folder = tmp_path / f"d{transients}{tag}"
    folder.mkdir(parents=True)
    return Path(shutil.copy(CASES / DECKS[transients], folder))


def _busy_child(cpu_s: float) -> list[str]:
    """A child that spins until it has used cpu_s of CPU."""
    return [sys.executable, "-c", f"import time\nwhile time.process_time() < {cpu_s}: pass"]


# ------------------------------------------------------------------ one run
@pytest.mark.parametrize("transients", [1, 3])
def test_one_ngspice_run_records_its_cpu_and_transients(tmp_path, transients):
    deck = _deck(tmp_path, transients)
    with usage.kind("combinational"):
        out = run_ngspice(deck, "rc")
    if transients == 3:
        assert "wacor-rc-done" in out
    table = usage.snapshot()
    assert list(table) == ["combinational"]
    rec = table["combinational"]
    assert (rec["transients"], rec["ngspice_runs"], rec["points"]) == (transients, 1, 0)
    assert rec["core_s"] > 0


def test_a_failed_run_still_counts(tmp_path):
    deck = tmp_path / "bad.sp"
    deck.write_text("* bad\nv1 a 0 1\nx1 a 0 nosuchsubckt\n.control\nop\n.endc\n.end\n")
    with usage.kind("path"), pytest.raises(SpiceError):
        run_ngspice(deck, "bad point")
    assert usage.snapshot()["path"]["ngspice_runs"] == 1


def test_core_s_is_the_childs_own_cpu_not_its_wall_time_nor_its_neighbours(tmp_path):
    """Two children at once in two threads, one spinning 0.6 s of CPU, one asleep
    1 s: each run's core_s is its own (the process's RUSAGE_CHILDREN, read around the
    sleeper's run, would hold the spinner's CPU: it ends and is reaped meanwhile)."""
    got = {}

    def run(name, cmd):
        got[name] = run_logged(cmd, tmp_path, f"{name}.log", timeout_s=60)
    threads = [threading.Thread(target=run, args=("busy", _busy_child(0.6))),
               threading.Thread(target=run, args=("asleep", ["sleep", "1"]))]
    for th in threads:
        th.start()
    for th in threads:
        th.join()
    assert 0.55 <= got["busy"].core_s < 0.6 + 0.5       # interpreter start-up on top
    assert got["asleep"].core_s < 0.1 and got["asleep"].seconds >= 1.0
    assert got["busy"].returncode == 0 == got["asleep"].returncode


def test_exit_code_and_signal_as_before(tmp_path):
    assert run_logged(["sh", "-c", "exit 3"], tmp_path, "a.log").returncode == 3
    run = run_logged(["sh", "-c", "kill -TERM $$"], tmp_path, "b.log")
    assert run.returncode == -15 and not run.timed_out


# ------------------------------------------------------------------ kinds from threads
def test_two_kinds_in_two_threads_at_once(tmp_path):
    """Each thread's kind holds for its own runs while the other's run beside it."""
    start = threading.Barrier(2)
    windows = {}

    def work(name, transients):
        with usage.kind(name):
            start.wait()
            t0 = time.monotonic()
            for n in range(2):
                run_ngspice(_deck(tmp_path, transients, f"{name}{n}"), name)
            windows[name] = (t0, time.monotonic())
    with ThreadPoolExecutor(max_workers=2) as pool:
        for f in [pool.submit(work, "setup_hold", 3), pool.submit(work, "clk_q", 1)]:
            f.result()
    (a0, a1), (b0, b1) = windows["setup_hold"], windows["clk_q"]
    assert a0 < b1 and b0 < a1          # they did overlap
    table = usage.snapshot()
    assert sorted(table) == ["clk_q", "setup_hold"]
    assert (table["setup_hold"]["transients"], table["setup_hold"]["ngspice_runs"]) == (6, 2)
    assert (table["clk_q"]["transients"], table["clk_q"]["ngspice_runs"]) == (2, 2)


class _FakeTask:
    """A char task (runner.execute_tasks' four members) that runs real decks."""

    def __init__(self, folder: Path, transients: list[int], n_points: int, reused: int = 0,
                 **kind):
        self.folder, self.transients, self.n_points, self.reused = (
            folder, transients, n_points, reused)
        self.__dict__.update(kind)        # usage_kind=..., or check=...

    def label(self):
        return str(self.folder.name)

    def cost(self):
        return 1.0

    def run(self, stats=None):
        for n, tr in enumerate(self.transients):
            run_ngspice(_deck(self.folder, tr, str(n)), self.label())
        if stats is not None:
            stats["reused"] = self.reused
        return [self.label()]


def test_the_char_executor_attributes_each_task_to_its_kind(tmp_path):
    tasks = [_FakeTask(tmp_path / "comb", [3, 1], 25, reused=5, usage_kind="combinational"),
             _FakeTask(tmp_path / "clkq", [1], 9, usage_kind="clk_q"),
             _FakeTask(tmp_path / "setup", [3], 3, check="setup"),
             _FakeTask(tmp_path / "hold", [1, 1], 3, check="hold"),
             _FakeTask(tmp_path / "pulse", [3], 2, check="pulse_low"),
             _FakeTask(tmp_path / "cached", [], 7, check="pulse_high")]   # nothing run
    out = runner.execute_tasks(tasks, n_workers=2)
    assert sorted(out) == list(range(len(tasks)))
    table = usage.snapshot()
    want = {"combinational": (4, 2, 20), "clk_q": (1, 1, 9), "setup_hold": (5, 3, 6),
            "pulse_width": (3, 1, 2)}
    assert {k: (v["transients"], v["ngspice_runs"], v["points"])
            for k, v in table.items()} == want


def test_the_task_classes_kinds():
    assert runner.Task.usage_kind == "combinational" and ClkQTask.usage_kind == "clk_q"
    for check, kind in (("setup", "setup_hold"), ("hold", "setup_hold"),
                        ("pulse_high", "pulse_width"), ("pulse_low", "pulse_width")):
        task = object.__new__(CheckTask)     # only its check matters here
        task.check = check
        assert runner.usage_kind_of(task) == kind
    assert runner.usage_kind_of(object()) == usage.OTHER_CHAR


def test_a_signoff_section_gives_its_kind_to_its_worker_threads(tmp_path):
    so = Signoff(cfg=None, run_dir=tmp_path, kit=None, spec=None, report={"sections": {}})
    result = [gates.GateResult("g", "w", 0.0, 1.0, True)]

    def section(name, transients, n):
        with so.timed(name), ThreadPoolExecutor(max_workers=2) as pool:
            for f in [pool.submit(usage.carry(run_ngspice),
                                  _deck(tmp_path, transients, f"{name}{k}"))
                      for k in range(n)]:
                f.result()
            so.section(name, result * n, {}, split=None)
    with usage.stage("signoff"):
        section("reference_tt", 3, 2)
        section("offgrid_epFS", 1, 2)
        section("path_tt", 1, 1)
        section("kit_compare", 1, 1)
        run_ngspice(_deck(tmp_path, 1, "outside"))       # no section: the stage's kind
    table = usage.snapshot()
    got = {k: (v["transients"], v["ngspice_runs"], v["points"]) for k, v in table.items()}
    assert got == {"reference": (6, 2, 2), "offgrid": (2, 2, 2), "path": (1, 1, 1),
                   "other signoff": (2, 2, 1)}
    assert set(so.timings) == {"reference_tt", "offgrid_epFS", "path_tt", "kit_compare"}


def test_two_sections_at_once_keep_their_workers_runs_apart(tmp_path):
    """Sign-off's two libraries run at once (wacor.signoff.stage.both_libraries): each
    section's pool records under its own kind, whichever thread the section runs in."""
    so = Signoff(cfg=None, run_dir=tmp_path, kit=None, spec=None, report={"sections": {}})
    gate = threading.Barrier(2)       # both sections open before either runs ngspice

    def section(name, transients, n):
        with so.timed(name), ThreadPoolExecutor(max_workers=2) as pool:
            gate.wait(timeout=60)
            for f in [pool.submit(usage.carry(run_ngspice),
                                  _deck(tmp_path, transients, f"{name}{k}"))
                      for k in range(n)]:
                f.result()
    with usage.stage("signoff"), ThreadPoolExecutor(max_workers=1) as other:
        later = other.submit(section, "offgrid_epFS", 1, 3)
        section("reference_tt", 3, 2)
        later.result()
    got = {k: (v["transients"], v["ngspice_runs"]) for k, v in usage.snapshot().items()}
    assert got == {"reference": (6, 2), "offgrid": (3, 3)}


def test_signoff_kind_of_each_timed_section():
    assert [usage.signoff_kind(s) for s in (
        "reference_tt", "offgrid_epFS", "path_tt", "timing_tt", "corners_fit_checks",
        "liberty_checks", "kit_compare", "model_cover", "corner_order", "mcmm", "twins")] == [
        "reference", "offgrid", "path"] + ["other signoff"] * 8


# ------------------------------------------------------------------ the stage record
def test_run_stage_records_usage_in_timings_json(tmp_path, monkeypatch):
    run = tmp_path / "r"
    save_config(load_config("ci"), run)

    class Stage:
        @staticmethod
        def run(cfg, run_dir):
            with ThreadPoolExecutor(max_workers=2) as pool:
                for f in [pool.submit(run_ngspice, _deck(tmp_path, 3, str(k)))
                          for k in range(2)]:
                    f.result()
    monkeypatch.setattr(cli.importlib, "import_module", lambda name: Stage)
    cli.run_stage("mc", run)
    t = json.loads((run / "timings.json").read_text())
    assert set(t) == {"mc", "usage"} and set(t["usage"]) == {"mc"}
    u = t["usage"]["mc"]
    assert t["mc"] == u["wall_s"] > 0
    kinds = u["kinds"]
    assert list(kinds) == ["mc"]        # the stage's own kind
    assert (kinds["mc"]["transients"], kinds["mc"]["ngspice_runs"]) == (6, 2)
    assert u["core_s"] == pytest.approx(u["self_core_s"] + u["children_core_s"], abs=0.02)
    assert u["children_core_s"] >= kinds["mc"]["core_s"] - 0.02 > 0
    assert u["cores"] >= 1 and u["workers"] == load_config("ci").n_workers


def test_timings_json_round_trip_to_the_bench(tmp_path):
    """Every stage recorded the way cli.run_stage records it reads back in the bench
    with the same numbers; the stage wall times stay where they were."""
    spec = importlib.util.spec_from_file_location("bench", ROOT / "scripts" / "bench.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    run = tmp_path / "r"
    save_config(load_config("ci"), run)
    records = {}
    for k, stage in enumerate(cli.ORDER):
        with usage.stage(stage) as meter:
            run_ngspice(_deck(tmp_path, 1 if k % 2 else 3, stage), stage)
            usage.add_points(k)
        records[stage] = meter.record(1.5 + k, 2)
        cli._record_time(run, stage, 1.5 + k, records[stage])
    t = json.loads((run / "timings.json").read_text())
    assert set(t) - {"usage"} == set(cli.ORDER)
    assert all(t[s] == 1.5 + k for k, s in enumerate(cli.ORDER))
    got = bench.load_run(run)
    for k, stage in enumerate(cli.ORDER):
        rec, back = records[stage], got["stages"][stage]
        assert (back["wall_s"], back["core_s"], back["cores"]) == (
            rec["wall_s"], rec["core_s"], rec["cores"])
        kind = usage.STAGE_KINDS.get(stage, stage)
        assert back["kinds"] == {kind: {"transients": 3 if k % 2 == 0 else 1,
                                        "ngspice_runs": 1, "points": k,
                                        "core_s": rec["kinds"][kind]["core_s"]}}
        assert back["self_max_rss_mb"] == rec["self_max_rss_mb"] > 1
    assert got["job"] == {"name": "ci", "seed": 1, "n_dies": 50}


def test_no_deck_uses_uic():
    """The transient count reads ngspice's 'Initial Transient Solution', which a
    `tran ... uic` does not print: no deck or deck text of Wacor uses uic."""
    hits = [str(p) for p in (ROOT / "wacor").rglob("*")
            if p.suffix in (".sp", ".py") and re.search(r"^\s*\.?tran\b.*\buic\b",
                                                         p.read_text(), re.I | re.M)]
    assert hits == []


def test_both_libraries_run_at_once_and_neither_error_is_lost():
    """wacor.signoff.stage.both_libraries: the two run at the same time (each waits for
    the other to start), both run to their end whatever the other does, and the
    first's error wins, else the second's."""
    from wacor.signoff.stage import both_libraries
    met, ran = threading.Barrier(2), []

    def side(name, fail=False):
        def run():
            met.wait(timeout=30)          # a second side that waited for the first: stuck
            ran.append(name)
            if fail:
                raise RuntimeError(name)
        return run
    both_libraries(side("hd"), side("hdll"))
    assert sorted(ran) == ["hd", "hdll"]
    for first_fails, second_fails, want in ((True, True, "hd"), (False, True, "hdll"),
                                            (True, False, "hd")):
        ran.clear()
        met.reset()
        with pytest.raises(RuntimeError, match=want):
            both_libraries(side("hd", first_fails), side("hdll", second_fails))
        assert sorted(ran) == ["hd", "hdll"]


def test_subjects_count_a_threads_runs_apart_from_another_threads():
    """Two threads, two subjects (a cell's grid and its refinement): each run and point
    lands under its own subject and under the kind both share; none under the other."""
    usage.reset()

    def work(subj, n, core_s):
        with usage.kind("combinational"), usage.subject(subj):
            for _ in range(n):
                usage.record_run(core_s, 2)
            usage.add_points(10 * n)
    a = threading.Thread(target=work, args=("x|tt|extracted|grid", 3, 1.0))
    b = threading.Thread(target=work, args=("x|tt|extracted|refine", 5, 0.5))
    a.start(), b.start()
    a.join(), b.join()
    usage.record_run(7.0, 1)            # no subject: the kind table only
    subj = usage.subjects()
    assert subj == {
        "x|tt|extracted|grid": {"transients": 6, "ngspice_runs": 3, "core_s": 3.0,
                                "points": 30},
        "x|tt|extracted|refine": {"transients": 10, "ngspice_runs": 5, "core_s": 2.5,
                                  "points": 50}}
    assert usage.snapshot()["combinational"]["ngspice_runs"] == 8
    usage.reset()
    assert usage.subjects() == {}


def test_task_subject_names_cell_corner_kind_and_phase():
    class J:
        cell, libcorner, kind = "lib__c", "epFS", "extracted"

    class T:
        job = J()
        phase = "refine"
    assert runner.task_subject(T()) == "lib__c|epFS|extracted|refine"
    assert runner.task_subject(object()) is None
