"""The point runner: one ngspice process per (arc, input edge, chunk of points), the
points moved with `alter`; each point measured from the waveform (settled, one
crossing, the predicted edge) and kept on disk, so a run resumes; tasks run in a
pool of threads, the costliest first, one folder and one ngspice thread each."""
from __future__ import annotations

import hashlib
from contextlib import nullcontext
import json
import math
import numpy as np
import re
import shutil
import time
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from dataclasses import asdict, dataclass
from pathlib import Path
from typing import ClassVar
from wacor.core import records, usage
from wacor.char.extract import CellNetlist
from wacor.liberty.kitlib import KitCell
from wacor.core.spice import SpiceError, render, run_ngspice
from wacor.char.arcs import ArcPlan
from wacor.char.common import CharError, log, read_json
from wacor.char.sources import ModelSource
from wacor.char.waveform import (SETTLE_FRAC, START_FRAC, EdgeTimes, MeasureError, Thresholds,
                                 edge_from_levels, measure_edge, rail, read_raw)


DECKS_DIR = Path(__file__).resolve().parent / "decks"   # this package's deck templates
DECK = "char_arc.sp"
POINT_DECK = "char_point.sp"     # one point of its .control block
T0_S = 20e-12                 # ramp start (the run starts from the DC operating point)
TSTEP_S = 1e-12               # the least maximum time step (kit-facts: 5 ps errs up to 15 %)
# A point's maximum time step: its first settling window (after the ramp: a slow input
# can still give a fast output edge) over STEPS_PER_WINDOW, at least TSTEP_S (a slow
# output needs no 1 ps steps). Measured against 0.1 ps, hd, extracted, 9-25 points a
# deck: delay within 0.13 ps (inv_8 A fall tt; 0.047 %, as 1 ps), 0.12 ps (mux2_1 S fall
# epFS), 0.07 ps (xor2_1 A rise tt), 0.01 ps (nand3_1 A fall epSS); transition and pin
# charge as 1 ps's to 0.1 % (inv_8: 0.30 % / 0.10 %, 1 ps 0.30 % / 0.03 %); in 0.57-0.75
# of 1 ps's CPU. 1000 erred 0.9 ps (0.11 %) on mux2_1 S at epFS (tests/test_step_rule.py).
STEPS_PER_WINDOW = 2000
WINDOW_GROWTH = 3.0           # a window that was too short grows by this factor
MAX_EXTENSIONS = 5
CHUNK_POINTS = 49             # points per ngspice process
TASK_POINTS = 25              # points per parallel task (a 7x7 arc edge: two tasks)
RAMP_TOL = 1e-3               # the ramp's measured threshold time vs the request
# the measurement's rules, part of every cached point's key (2: each level crossed
# exactly once, slew time as measured)
MEASURE_FORM = 2


# ====================================================================== one edge
@dataclass
class PointSpec:
    slew: float                 # library time units (index_1)
    load: float                 # library capacitance units (index_2)

    def key(self, in_edge: str) -> str:
        return f"in{in_edge}_s{self.slew:.9g}_l{self.load:.9g}"


@dataclass
class EdgeResult:
    in_edge: str
    out_edge: str
    slew: float
    load: float
    delay_ns: float
    transition_ns: float        # Liberty transition (measured / derate)
    in_transition_ns: float     # the ramp's, measured the same way (must equal slew)
    cap_pf: float               # Q / dV into the related pin
    out_start_v: float
    out_end_v: float
    tstop_ns: float


@dataclass
class EdgeJob:
    """Everything one (arc, input edge) batch needs."""
    cell: str
    kind: str
    libcorner: str
    netlist: CellNetlist
    models: str                 # the include line
    models_digest: str
    kcell: KitCell
    arc: ArcPlan
    in_edge: str
    th: Thresholds
    load_scale: float           # the largest load of the cell's grid (window estimate)

    def point_name(self, p: PointSpec) -> str:
        return (f"cell {self.cell}, arc {self.arc.label} [{self.arc.state_tag}] "
                f"({self.kind}, {self.libcorner}), "
                f"input {self.in_edge}, slew {p.slew:g}, load {p.load:g}")

    def cache_key(self) -> str:
        h = hashlib.sha1()
        for part in (self.models, self.models_digest, self.netlist.path.read_text(),
                     json.dumps(self.th.key(), sort_keys=True),
                     json.dumps(asdict(self.arc), sort_keys=True), self.in_edge,
                     (DECKS_DIR / DECK).read_text(), str(T0_S), str(TSTEP_S),
                     str(STEPS_PER_WINDOW),
                     str(SETTLE_FRAC), str(MEASURE_FORM)):
            h.update(part.encode())
        return h.hexdigest()


class _Short(Exception):
    """The window ended before the output settled: run the point again, longer."""


def _nodes(job: EdgeJob) -> dict[str, str]:
    """Deck node of every port of the netlist's subckt."""
    pg = job.kcell.pg_pins
    nodes = {}
    for p in job.netlist.ports:
        if p in job.kcell.pins:
            nodes[p] = f"p_{p.lower()}"
        elif p in pg:
            kind = pg[p]
            if kind in ("primary_power", "nwell", "backup_power"):
                nodes[p] = "vdd"
            elif kind in ("primary_ground", "pwell", "backup_ground"):
                nodes[p] = "0"
            else:
                raise CharError(f"{job.cell}: pg pin {p} of type {kind!r}")
        else:
            raise CharError(f"{job.cell}: netlist port {p} is neither a pin nor a pg pin "
                            f"of the kit cell")
    return nodes


def _window_s(job: EdgeJob, p: PointSpec, growth: float) -> float:
    """Output settling allowance after the ramp (a guess; a short one is re-run)."""
    frac = max(p.load, 0.0) / job.load_scale if job.load_scale > 0 else 1.0
    return (0.3e-9 + 6e-9 * frac) * growth


def max_step_s(job: EdgeJob, p: PointSpec) -> float:
    """The point's maximum time step, from its first window (a longer re-run keeps it)."""
    return max(TSTEP_S, _window_s(job, p, 1.0) / STEPS_PER_WINDOW)


def _render_batch(job: EdgeJob, pts: list[tuple[int, PointSpec, float]]) -> str:
    vdd = job.th.vdd_v
    nodes = _nodes(job)
    side = []
    for pin, lvl in job.arc.side_inputs.items():
        side.append(f"vside_{pin.lower()} {nodes[pin]} 0 {lvl * vdd:g}")
    for pin in job.kcell.inputs():  # every input must be driven
        if pin != job.arc.related_pin and pin not in job.arc.side_inputs:
            raise CharError(f"{job.cell}: input {pin} has no level for arc {job.arc.label}")
    v0, v1 = (0.0, vdd) if job.in_edge == "rise" else (vdd, 0.0)
    in_node, out_node = nodes[job.arc.related_pin], nodes[job.arc.pin]
    runs = []
    for k, p, tstop in pts:
        # `alter` moves the ramp and the load without re-reading the deck (the same
        # numbers as alterparam + reset, measured, in half the time for the legacy deck)
        tfull = job.th.ramp_full_s(p.slew, job.in_edge)
        runs.append(render(DECKS_DIR / POINT_DECK, index=k, v0=f"{v0:g}", v1=f"{v1:g}",
                           t0=f"{T0_S:.9e}", t_end=f"{T0_S + tfull:.9e}",
                           cload_f=f"{p.load * job.th.cap_scale_f:.9e}",
                           tstep=f"{max_step_s(job, p):.3e}", tstop=f"{tstop:.6e}",
                           in_node=in_node, out_node=out_node).rstrip())
    first = pts[0][1]
    return render(
        DECKS_DIR / DECK,
        title=f"{job.cell} {job.arc.label} input {job.in_edge} ({job.kind}, {job.libcorner})",
        models_line=job.models, netlist=job.netlist.path.resolve(), temp_c=f"{job.th.temp_c:g}",
        tfull0=f"{job.th.ramp_full_s(first.slew, job.in_edge):.9e}",
        cload0=f"{first.load * job.th.cap_scale_f:.9e}",
        vdd_node="vdd", vdd_v=f"{vdd:g}", side_sources="\n".join(side) or "* (none)",
        in_node=in_node, out_node=out_node, v0=f"{v0:g}", v1=f"{v1:g}", t0=f"{T0_S:.6e}",
        instance_nodes=" ".join(nodes[p] for p in job.netlist.ports),
        subckt=job.netlist.subckt, runs="\n".join(runs))


def _check_edge(job: EdgeJob, p: PointSpec, out_edge: str, start_v: float,
                end_v: float) -> None:
    """The measured output edge must be the one the function predicts (CharError)."""
    exp = job.arc.expected_out_edge(job.in_edge)
    if out_edge != exp:
        raise CharError(f"{job.point_name(p)}: the output {out_edge}s (measured "
                        f"{start_v:.3f} V -> {end_v:.3f} V), the function "
                        f"{job.kcell.pins[job.arc.pin].function!r} says it {exp}s: the "
                        f"netlist does not follow the function")


def _edge_times(job: EdgeJob, t, vin, vout, out_edge: str, deck: Path, name: str
                ) -> tuple[EdgeTimes, EdgeTimes]:
    """The input ramp's and the output edge's crossing times (waveform.measure_edge:
    every level crossed exactly once, else SpiceError naming the level)."""
    th = job.th
    try:
        return (measure_edge(t, vin, job.in_edge, th.edge_levels(job.in_edge, "input"),
                             "input"),
                measure_edge(t, vout, out_edge, th.edge_levels(out_edge, "output"), "output"))
    except MeasureError as exc:
        raise SpiceError(deck, name, str(exc)) from None


def _measure(job: EdgeJob, p: PointSpec, raw: Path, tstop: float, deck: Path) -> EdgeResult:
    name = job.point_name(p)
    try:
        w = read_raw(raw)
    except (OSError, ValueError) as exc:
        raise SpiceError(deck, name, f"no usable waveform ({exc})") from None
    nodes = _nodes(job)
    t = w.get("time")
    vin = w.get(f"v({nodes[job.arc.related_pin]})")
    vout = w.get(f"v({nodes[job.arc.pin]})")
    iin = w.get("i(vin)")
    if t is None or vin is None or vout is None or iin is None:
        raise SpiceError(deck, name, f"waveform lacks vectors (has {sorted(w)})")
    if not all(np.all(np.isfinite(a)) for a in (t, vin, vout, iin)):
        raise SpiceError(deck, name, "NaN or infinite value in the waveform")
    if t[-1] < tstop * (1 - 1e-6):
        raise SpiceError(deck, name, f"transient stopped at {t[-1]:.4g} s of {tstop:.4g} s")
    vdd, th = job.th.vdd_v, job.th
    in_edge = job.in_edge
    # the output edge is what the waveform shows (start and end levels), never the
    # function's; it is then held to the function (and assemble_cell holds the sense
    # these edges show to the kit's)
    start_rail = rail(float(vout[0]), vdd, START_FRAC)
    if start_rail is None:
        raise SpiceError(deck, name, f"output starts at {vout[0]:.3f} V, not at a rail")
    end_rail = vdd - start_rail
    if abs(vout[-1] - end_rail) > SETTLE_FRAC * vdd:
        raise _Short()
    out_edge = edge_from_levels(float(vout[0]), float(vout[-1]), vdd)
    _check_edge(job, p, out_edge, float(vout[0]), float(vout[-1]))
    ti, to = _edge_times(job, t, vin, vout, out_edge, deck, name)
    in_tr = th.lib_transition(ti.span_s)
    if abs(in_tr - p.slew) > RAMP_TOL * p.slew + 1e-6:
        raise SpiceError(deck, name, f"input ramp measures {in_tr:.6g}, requested {p.slew:g}")
    q = -float(np.trapezoid(iin, t))          # charge into the pin (source current is
    dv = (vdd if in_edge == "rise" else -vdd)  # negative when it drives current out)
    cap_pf = q / dv / 1e-12
    delay_ns = (to.t_mid_s - ti.t_mid_s) / 1e-9
    # as measured: a non-positive transition (thresholds out of order) stays a value;
    # the Liberty writer refuses it by that value (writer.MIN_TRANSITION_NS)
    tran_ns = th.to_ns(th.lib_transition(to.span_s))
    for n, v in (("delay", delay_ns), ("transition", tran_ns), ("capacitance", cap_pf)):
        if not math.isfinite(v):
            raise SpiceError(deck, name, f"{n} is not finite")
    return EdgeResult(in_edge=in_edge, out_edge=out_edge, slew=p.slew, load=p.load,
                      delay_ns=delay_ns, transition_ns=tran_ns,
                      in_transition_ns=th.to_ns(in_tr), cap_pf=cap_pf,
                      out_start_v=float(vout[0]), out_end_v=float(vout[-1]),
                      tstop_ns=tstop / 1e-9)


def _raw_complete(path: Path, tstop: float) -> bool:
    try:
        t = read_raw(path).get("time")
    except (OSError, ValueError):
        return False
    return t is not None and t.size > 1 and t[-1] >= tstop * (1 - 1e-6)


def _run_chunk(job: EdgeJob, folder: Path, pts: list[tuple[int, PointSpec, float]]
               ) -> dict[int, EdgeResult | _Short]:
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("pt*.raw"):
        old.unlink()
    deck = folder / "deck.sp"
    deck.write_text(_render_batch(job, pts))
    try:
        out = run_ngspice(deck, point=job.point_name(pts[0][1]), timeout_s=3600)
    except SpiceError as exc:
        # name the point that failed: ngspice goes on after a failed `tran` in a
        # .control block and writes what it has (or nothing: `destroy all` after every
        # point), so the first point without a complete raw file is the one
        bad = next((p for k, p, tstop in pts
                    if not _raw_complete(folder / f"pt{k}.raw", tstop)), None)
        detail = str(exc).split(": ", 2)[-1]
        if bad is None:
            raise SpiceError(deck, f"one of {len(pts)} points from "
                                   f"{job.point_name(pts[0][1])}", detail) from None
        raise SpiceError(deck, job.point_name(bad), detail) from None
    if "wacor-batch-done" not in out:
        raise SpiceError(deck, job.point_name(pts[0][1]), "the batch did not finish")
    applied = {int(m.group(1)): [float(x) for x in m.group(2).split()]
               for m in re.finditer(r"^wacor-applied (\d+) (.*)$", out, re.M)}
    for k, p, _ in pts:
        got = applied.get(k)
        want_c = p.load * job.th.cap_scale_f
        want_t1 = T0_S + job.th.ramp_full_s(p.slew, job.in_edge)
        # (ngspice prints 6 significant digits)
        if (got is None or len(got) != 7 or abs(got[0] - want_c) > 2e-5 * abs(want_c) + 1e-24
                or abs(got[5] - want_t1) > 2e-5 * want_t1):
            raise SpiceError(deck, job.point_name(p), f"ngspice holds load/ramp {got}, "
                                                      f"wanted {want_c:.6g} F, ramp end "
                                                      f"{want_t1:.6g} s")
    res: dict[int, EdgeResult | _Short] = {}
    for k, p, tstop in pts:
        try:
            res[k] = _measure(job, p, folder / f"pt{k}.raw", tstop, deck)
        except _Short as s:
            res[k] = s
        (folder / f"pt{k}.raw").unlink()   # measured: the waveform is not kept
    return res


def run_edge(job: EdgeJob, points: list[PointSpec], folder: Path,
             stats: dict | None = None) -> list[EdgeResult]:
    """All points of one (arc, input edge), cached per point under folder/points.
    stats, if given, gets "reused": the points taken from an earlier run."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    key = job.cache_key()
    kf = folder / "task.json"
    if kf.exists() and read_json(kf).get("key") != key:   # unreadable: stale too
        shutil.rmtree(folder / "points", ignore_errors=True)
    kf.write_text(json.dumps({"key": key, "cell": job.cell, "arc": job.arc.label,
                              "in_edge": job.in_edge, "kind": job.kind,
                              "libcorner": job.libcorner}, indent=1) + "\n")
    pdir = folder / "points"
    pdir.mkdir(exist_ok=True)
    results: dict[int, EdgeResult] = {}
    todo: list[int] = []
    for k, p in enumerate(points):
        f = pdir / f"{p.key(job.in_edge)}.json"
        stored = read_json(f) if f.exists() else {}
        if stored:   # a point cut short by a crash reads as nothing: simulated again
            r = records.from_json(EdgeResult, stored)
            try:   # the edge from the stored measured levels, as _measure derives it
                r.out_edge = edge_from_levels(r.out_start_v, r.out_end_v, job.th.vdd_v)
            except ValueError as exc:
                raise CharError(f"{job.point_name(p)}: stored point {f}: {exc}") from None
            _check_edge(job, p, r.out_edge, r.out_start_v, r.out_end_v)
            results[k] = r
        else:
            todo.append(k)
    if stats is not None:
        stats["reused"] = len(points) - len(todo)
    growth = {k: 1.0 for k in todo}
    attempt = 0
    while todo:
        if attempt > MAX_EXTENSIONS:
            p = points[todo[0]]
            raise SpiceError(folder / f"run{attempt - 1}_0" / "deck.sp", job.point_name(p),
                             "the output did not settle at its final rail (no toggle) within "
                             f"{_window_s(job, p, growth[todo[0]] / WINDOW_GROWTH) * 1e9:.3g}"
                             " ns after the ramp")
        short: list[int] = []
        for c0 in range(0, len(todo), CHUNK_POINTS):
            chunk = todo[c0:c0 + CHUNK_POINTS]
            pts = []
            for k in chunk:
                p = points[k]
                tstop = T0_S + job.th.ramp_full_s(p.slew, job.in_edge) + _window_s(
                    job, p, growth[k])
                pts.append((k, p, tstop))
            got = _run_chunk(job, folder / f"run{attempt}_{c0 // CHUNK_POINTS}", pts)
            for k, r in got.items():
                if isinstance(r, _Short):
                    short.append(k)
                    growth[k] *= WINDOW_GROWTH
                else:
                    results[k] = r
                    (pdir / f"{points[k].key(job.in_edge)}.json").write_text(
                        json.dumps(asdict(r)) + "\n")
        todo = short
        attempt += 1
    return [results[k] for k in range(len(points))]


@dataclass
class Task:
    """One combinational (arc state, input edge) slice of the grid. Every task kind
    (wacor.char.clocked, wacor.char.constraint) has the same four members: n_points,
    label(), cost() and run(stats) -> its results; its usage kind: usage_kind_of."""
    usage_kind: ClassVar[str] = "combinational"     # wacor.core.usage's table
    src: ModelSource
    kind: str
    cell: str
    job: EdgeJob
    points: list[PointSpec]
    folder: Path
    phase: str = "grid"         # grid: the kit's grid; refine: the adaptive index's

    @property
    def n_points(self) -> int:
        return len(self.points)

    def label(self) -> str:
        return (f"{self.src.libcorner}/{self.kind} {self.cell} {self.job.arc.label} "
                f"[{self.job.arc.state_tag}] input {self.job.in_edge}")

    def cost(self) -> float:
        return task_cost(self)

    def run(self, stats: dict | None = None) -> list[EdgeResult]:
        return run_edge(self.job, self.points, self.folder, stats)


def task_cost(t: Task) -> float:
    """Simulated time x devices: what a task roughly costs (the longest start first)."""
    sim = sum(T0_S + t.job.th.ramp_full_s(p.slew, t.job.in_edge) + _window_s(t.job, p, 1.0)
              for p in t.points)
    return sim * len(t.job.netlist.devices)


def usage_kind_of(task) -> str:
    """The kind of a task's runs in wacor.core.usage: its own `usage_kind` (Task,
    ClkQTask), or a timing check's from its check (setup, hold: setup_hold; pulse_high,
    pulse_low: pulse_width); "other char" for anything else."""
    own = getattr(task, "usage_kind", None)
    if own:
        return own
    check = getattr(task, "check", "")
    if check in ("setup", "hold"):
        return "setup_hold"
    if check.startswith("pulse"):
        return "pulse_width"
    return usage.OTHER_CHAR


def task_subject(task) -> str | None:
    """The task's subject in wacor.core.usage: cell|model set|netlist kind|phase (grid:
    the kit's grid; refine: the adaptive index's probes and added lines); None for a
    task without a job."""
    j = getattr(task, "job", None)
    if j is None:
        return None
    return f"{j.cell}|{j.libcorner}|{j.kind}|{getattr(task, 'phase', 'grid')}"


def _run_counted(task, stats: dict) -> list:
    """task.run in this worker thread under the task's usage kind and subject; its
    points simulated (not reused from an earlier run) counted when it ran ngspice."""
    name = usage_kind_of(task)
    subj = task_subject(task)
    with usage.kind(name) as used, (usage.subject(subj) if subj else nullcontext()):
        out = task.run(stats)
        if used.ngspice_runs:
            usage.add_points(task.n_points - stats.get("reused", 0), name)
    return out


def execute_tasks(tasks: list, n_workers: int) -> dict[int, list]:
    """Run the tasks in parallel threads (each task: ngspice processes in its folder),
    the costliest first."""
    out: dict[int, list[EdgeResult]] = {}
    t_start = time.monotonic()
    total = len(tasks)
    n_points = sum(t.n_points for t in tasks)
    done_points = reused = 0
    stats = [dict(reused=0) for _ in tasks]
    n_workers = max(1, n_workers)
    with ThreadPoolExecutor(max_workers=n_workers) as pool:
        order = sorted(range(total), key=lambda i: -tasks[i].cost())
        futs = {pool.submit(_run_counted, tasks[i], stats[i]): i for i in order}
        pending = set(futs)
        while pending:
            done, pending = wait(pending, return_when=FIRST_COMPLETED)
            for f in done:
                i = futs[f]
                exc = f.exception()
                if exc is not None:
                    for p in pending:
                        p.cancel()
                    raise exc
                out[i] = f.result()
                t = tasks[i]
                done_points += t.n_points
                reused += stats[i].get("reused", 0)
                log(f"{done_points}/{n_points} points ({reused} reused from an earlier run), "
                    f"task {len(out)}/{total}: {t.label()} ({time.monotonic() - t_start:.1f} s)")
    return out
