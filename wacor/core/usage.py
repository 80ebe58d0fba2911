"""What the simulations cost, per kind of work (issue 16): every ngspice run adds its
own CPU seconds (user + sys of that child only, from os.wait4 in wacor.core.tool) and
the transient analyses it ran to one process-wide table, keyed by the kind of arc or
check it served; the cli records each stage's table in timings.json.

Which kind a run belongs to, first match wins:
  1. the calling thread's kind (`kind(name)`: the char executor sets each task's kind in
     the worker thread that runs it, so concurrent tasks of different kinds stay apart);
  2. the process-wide kind (`process_kind(name)`: every thread that has none of its own;
     a pool's workers take their submitter's kind with `carry(fn)`, so sign-off's
     sections, two at a time (its two libraries), keep their own runs apart);
  3. the stage's own kind, set by `stage(name)` ("other char", "other signoff", or the
     stage's name: mc, fit, ...).
Points are added by whoever knows them (a char task's points simulated, a sign-off
section's checks).
"""
from __future__ import annotations

import os
import re
import resource
import threading
from contextlib import contextmanager
from dataclasses import asdict, dataclass

# char's kinds are its tasks' (wacor.char.runner.usage_kind_of): combinational, clk_q,
# setup_hold, pulse_width; sign-off's its timed sections' (signoff_kind)
SIGNOFF_KINDS = ("reference", "offgrid", "path")
OTHER_CHAR = "other char"
OTHER_SIGNOFF = "other signoff"
UNATTRIBUTED = "unattributed"
# what each stage's runs are when nothing more precise is set
STAGE_KINDS = {"char": OTHER_CHAR, "signoff": OTHER_SIGNOFF}

# ngspice prints this table once for every transient analysis it starts, a `.tran`
# card or a `tran` command in .control (loops included; measured on ngspice 45). Not
# printed for `tran ... uic`, which no deck of Wacor uses (tests/test_usage.py holds it).
_TRANSIENT = re.compile(r"^Initial Transient Solution\s*$", re.M)


@dataclass
class KindUsage:
    transients: int = 0
    ngspice_runs: int = 0
    core_s: float = 0.0
    points: int = 0


_lock = threading.Lock()
_table: dict[str, KindUsage] = {}
# the same figures per subject (a char task's cell, model set, netlist kind and phase:
# "grid" the kit's grid, "refine" the adaptive index's probes and added lines), for the
# cost of the adaptive index cell by cell and corner by corner (issue 17)
_subjects: dict[str, KindUsage] = {}
_local = threading.local()
_process: list[tuple[object, str]] = []   # process-wide kinds set (innermost last)


def count_transients(ngspice_output: str) -> int:
    """The transient analyses an ngspice output shows."""
    return len(_TRANSIENT.findall(ngspice_output))


def signoff_kind(section: str) -> str:
    """A timed sign-off section's kind: reference_<corner>, offgrid_<corner> and
    path_<corner> (the left_out_ checks run inside them) their own, else other signoff."""
    head = section.split("_", 1)[0]
    return head if head in SIGNOFF_KINDS else OTHER_SIGNOFF


def current_kind() -> str:
    own = getattr(_local, "kinds", None)
    if own:
        return own[-1].name
    with _lock:
        return _process[-1][1] if _process else UNATTRIBUTED


class _Scope:
    """A thread's kind while set, and what was recorded under it in that thread."""

    def __init__(self, name: str):
        self.name = name
        self.ngspice_runs = 0
        self.transients = 0


@contextmanager
def kind(name: str):
    """The calling thread's runs belong to `name` inside the block; yields a scope that
    counts the runs recorded in it (ngspice_runs, transients)."""
    scopes = getattr(_local, "kinds", None)
    if scopes is None:
        scopes = _local.kinds = []
    scope = _Scope(name)
    scopes.append(scope)
    try:
        yield scope
    finally:
        scopes.pop()


@contextmanager
def process_kind(name: str):
    """Every thread without its own kind records under `name` inside the block."""
    token = object()
    with _lock:
        _process.append((token, name))
    try:
        yield
    finally:
        with _lock:
            _process[:] = [p for p in _process if p[0] is not token]


def carry(fn):
    """fn run under the kind current where carry is called (the calling thread's own,
    else the process-wide): for a pool's worker threads, which have none of their own,
    so that two sections running at once in two threads (sign-off's two libraries)
    each keep their workers' runs."""
    name = current_kind()

    def run(*args, **kwargs):
        with kind(name):
            return fn(*args, **kwargs)
    return run


@contextmanager
def subject(name: str):
    """The calling thread's runs and points are also counted under subject `name`."""
    prev = getattr(_local, "subject", None)
    _local.subject = name
    try:
        yield
    finally:
        _local.subject = prev


def record_run(core_s: float, transients: int) -> None:
    """One ngspice run, under the current kind (and the thread's subject, if any)."""
    name = current_kind()
    own = getattr(_local, "kinds", None)
    if own:                     # the thread's innermost scope is the kind recorded
        own[-1].ngspice_runs += 1
        own[-1].transients += transients
    subj = getattr(_local, "subject", None)
    with _lock:
        for u in [_table.setdefault(name, KindUsage())] + (
                [_subjects.setdefault(subj, KindUsage())] if subj else []):
            u.ngspice_runs += 1
            u.transients += transients
            u.core_s += core_s


def add_points(n: int, name: str | None = None) -> None:
    name = name or current_kind()
    subj = getattr(_local, "subject", None)
    with _lock:
        _table.setdefault(name, KindUsage()).points += n
        if subj:
            _subjects.setdefault(subj, KindUsage()).points += n


def snapshot() -> dict[str, dict]:
    """kind -> {transients, ngspice_runs, core_s, points}, kinds sorted."""
    with _lock:
        return {k: {**asdict(v), "core_s": round(v.core_s, 3)}
                for k, v in sorted(_table.items())}


def subjects() -> dict[str, dict]:
    """subject -> {transients, ngspice_runs, core_s, points}, sorted."""
    with _lock:
        return {k: {**asdict(v), "core_s": round(v.core_s, 3)}
                for k, v in sorted(_subjects.items())}


def reset() -> None:
    with _lock:
        _table.clear()
        _subjects.clear()


def _cpu_s() -> tuple[float, float]:
    """(this process's CPU seconds, its reaped children's), user + sys."""
    me = resource.getrusage(resource.RUSAGE_SELF)
    ch = resource.getrusage(resource.RUSAGE_CHILDREN)
    return me.ru_utime + me.ru_stime, ch.ru_utime + ch.ru_stime


def cores() -> int:
    """The cores this process may use."""
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1


class StageMeter:
    """One stage's CPU (the process and its children) and its kinds' table."""

    def __init__(self, stage: str):
        self.stage = stage
        self._start = _cpu_s()
        self._end: tuple[float, float] | None = None
        self.self_max_rss_mb = 0.0
        self.kinds: dict[str, dict] = {}
        self.subjects: dict[str, dict] = {}

    def stop(self) -> None:
        self._end = _cpu_s()
        self.kinds = snapshot()
        self.subjects = subjects()
        self.self_max_rss_mb = resource.getrusage(resource.RUSAGE_SELF).ru_maxrss / 1024.0

    def record(self, wall_s: float, workers: int) -> dict:
        """The stage's entry of timings.json's "usage"."""
        end = self._end or _cpu_s()
        self_s, children_s = (end[0] - self._start[0], end[1] - self._start[1])
        return {"wall_s": round(wall_s, 2), "core_s": round(self_s + children_s, 2),
                "self_core_s": round(self_s, 2), "children_core_s": round(children_s, 2),
                "cores": cores(), "workers": workers, "kinds": self.kinds,
                # the wacor process's largest resident set so far (the whole process's
                # life up to this stage's end: Linux keeps no per-stage figure)
                "self_max_rss_mb": round(self.self_max_rss_mb, 1),
                **({"subjects": self.subjects} if self.subjects else {})}


@contextmanager
def stage(name: str):
    """A stage's accounting: the table emptied, the stage's own kind set; yields its
    StageMeter (stopped when the block ends, also on an error)."""
    reset()
    meter = StageMeter(name)
    try:
        with process_kind(STAGE_KINDS.get(name, name)):
            yield meter
    finally:
        meter.stop()
