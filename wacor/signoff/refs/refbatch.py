"""The reference's edge runs, batched: several points of one cell in one ngspice process.

A point (`simulate_edge`'s arguments: one input edge of one arc, one state of the other
inputs, one (slew, load)) is one block of decks/ref_edge_point.sp: it writes every
input's PWL and the load with `alter`, runs one transient from its own DC operating
point and measures it with ngspice's own `meas` (the measures reference.py's docstring
lists). The points of one deck head (one cell, netlist, model deck, output pin and trip
points) run in batches, each batch one ngspice process (decks/ref_edge.sp); all
batches of a call run n_workers processes at once. A point's block is the same text
in a batch of many as alone (its index aside), and a batched point gives the same
numbers as the point run alone (tests/test_ref_batch.py: every measure equal to
ngspice's printed digits).

The checks are reference.py's, per point: the ramp re-measured against slew * derate
(RAMP_TOL); the output starting within START_FRAC of VDD of a rail and ending within
SETTLE_FRAC of the other; an unsettled point runs again in a later batch with a
WINDOW_GROWTH times longer window (at most MAX_RUNS runs, never extrapolated); an
output that never crosses, a missing crossing, a failed run or a non-finite value
raises SpiceError naming the deck and the point (the batch's deck; for a fatal
ngspice line, whose place among the points' output ngspice does not keep, the deck of
the point that fails when the batch's points run again one by one). Each point is
cached in its own folder (ref.json, keyed by its block, the deck head, the models, the
netlist, the templates and the limits), so an interrupted run resumes point by point.

The maximum time step is max(TSTEP_S (1 ps), tstop / STEPS_PER_STOP (3000)): 1 ps up to
a 3 ns stop time, beyond it 3x finer than characterisation's max(1 ps, tstop / 1000).
Measured against a 0.1 ps step (CI's tt and epFS models and extractions; every pair of
nand3_1, inv_8, a21oi_1, o22ai_1, mux2_1 and xor2_1, its first group's first state,
both input edges, at the off-grid fractions with the longest windows (5.5/6, 5.5/6),
(0.5/6, 5.5/6) and (5.5/6, 1.5/6): 192 points, stop times 1.3-10.4 ns): worst error
0.043 % in delay and 0.024 % in transition, as with 1 ps everywhere (0.043 % /
0.024 %); on the 32 points whose step it widens (stop time over 3 ns) 0.025 %
(0.074 ps) in delay and 0.0035 % in transition, where 1 ps errs 0.0032 % / 0.0022 %
and tstop / 1000 0.18 % / 0.025 %; those 32 cost half the CPU time of 1 ps (12
against 23 s).

Batches: the points of a deck head in about equal simulated time (steps: stop time
over maximum step) over the head's share of n_workers, at most BATCH_MAX points a
process. A batch of one point writes its deck in the point's own folder; a larger
one in <the points' common folder>/batches/<digest>/.
"""
from __future__ import annotations

import json
import math
import os
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass
from pathlib import Path

from wacor.core import usage
from wacor.core.spice import SpiceError, render
from wacor.signoff.refs import reference
from wacor.signoff.refs.reference import (DECK, DECKS_DIR, DEFAULT_PG, MAX_RUNS,
                                          RAMP_TOL, SETTLE_FRAC, START_FRAC, T_START_S,
                                          TSTEP_S, WINDOW_BASE_S, WINDOW_GROWTH,
                                          WINDOW_PER_PF_S, RefEdge, _digest, _edge,
                                          _models_line, _nodes, _parse_meas, _stop_time)
from wacor.signoff.refs.refkit import Trip, ref_kit

POINT_DECK = "ref_edge_point.sp"
BATCH_MAX = 32               # points per ngspice process at most
STEPS_PER_STOP = 3000        # maximum step max(TSTEP_S, tstop / 3000): module doc
BATCH_DONE = "wacor-ref-batch-done"
_FAILED = re.compile(r"^\s*\.?meas\w*\s+tran\s+(\w+)\s.*failed!", re.I | re.M)


@dataclass
class _Point:
    job: dict                # simulate_edge's arguments
    where: str               # the point, as an error names it
    tp: Trip
    head: str                # the deck head's text (the points' batch group)
    values: dict             # the block's values but the stop time and its index
    inputs: list             # (source, level 0/1 or None: the related pin) per input
    window: float
    key: str = ""
    runs: int = 1

    @property
    def work_dir(self) -> Path:
        return Path(self.job["work_dir"])

    @property
    def tstop(self) -> float:
        return _stop_time(self.values["_t_end"] + self.window)


def _source(pin: str) -> str:
    return f"vin_{pin.lower()}"


def _block(p: _Point, index: int, tstop: float | None = None) -> str:
    """One point's ref_edge_point.sp block (its stop time: the current window's)."""
    tstop = p.tstop if tstop is None else tstop
    v = p.tp.vdd
    pwls = []
    for src, lvl in p.inputs:
        if lvl is None:       # the related pin: flat until T_START_S, linear to t_end
            pwls.append(f"alter @{src}[pwl] = [ {p.values['_pwl']} ]")
        else:                 # held: no breakpoint inside the window
            pwls.append(f"alter @{src}[pwl] = [ 0 {lvl * v:.6g} {tstop:.6e} {lvl * v:.6g} ]")
    vals = {k: x for k, x in p.values.items() if not k.startswith("_")}
    step = _tstep(tstop)
    return render(DECKS_DIR / POINT_DECK, index=index, what=p.where, tstop=f"{tstop:.6e}",
                  tstep=f"{step:.6e}", t_last=f"{tstop - step:.6e}",
                  input_pwls="\n".join(pwls), **vals)


def _tstep(tstop: float) -> float:
    """The maximum time step of a transient that stops at tstop."""
    return max(TSTEP_S, tstop / STEPS_PER_STOP) if STEPS_PER_STOP else TSTEP_S


def _prepare(job: dict) -> _Point:
    """A point from simulate_edge's arguments: its deck head and block values, its key."""
    in_edge, sides = job["in_edge"], job["sides"]
    if in_edge not in ("rise", "fall"):
        raise ValueError(f"in_edge must be rise or fall, not {in_edge!r}")
    cell, rp, out = job["cell"], job["related_pin"], job["out_pin"]
    slew_ns, load_pf = float(job["slew_ns"]), float(job["load_pf"])
    kit = ref_kit(job["header"])
    tp = kit.trip
    where = (f"cell {cell}, arc {rp}->{out}, input {in_edge}, sides "
             f"{dict(sorted(sides.items()))}, slew {slew_ns:g} ns, load {load_pf:g} pF")
    pg = dict(job["pg_pins"]) if job.get("pg_pins") is not None else DEFAULT_PG
    netlist, models = Path(job["netlist"]), job["models"]
    ports, nodes = _nodes(netlist, cell, rp, out, sides, pg, where, kit.cdl)
    inputs = [p for p in ports if p not in pg and p != out]
    models_line = _models_line(models)
    head = render(DECKS_DIR / DECK, title=f"{cell}, output {out}", models_line=models_line,
                  netlist=netlist.resolve(), temp_c=f"{tp.temp:g}", vdd_node="vdd",
                  vdd_v=f"{tp.vdd:.6g}", out_node=nodes[out], subckt=cell,
                  input_sources="\n".join(f"{_source(p)} {nodes[p]} 0 pwl(0 0 1e-9 0)"
                                          for p in inputs),
                  instance_nodes=" ".join(nodes[p] for p in ports), points="${points}")
    p = _Point(job, where, tp, head, _block_values(tp, in_edge, slew_ns, load_pf, nodes,
                                                   _source(rp), rp, out),
               [(_source(q), None if q == rp else float(sides[q])) for q in inputs],
               WINDOW_BASE_S + WINDOW_PER_PF_S * max(load_pf, 0.0))
    mtext = (Path(models).read_bytes() if models_line.startswith(".include")
             and Path(models).is_file() else models_line)   # (a missing file: ngspice says)
    p.key = _digest(_block(p, 0), head, mtext, netlist.read_bytes(),
                    (DECKS_DIR / DECK).read_text(), (DECKS_DIR / POINT_DECK).read_text(),
                    START_FRAC, SETTLE_FRAC, RAMP_TOL, WINDOW_GROWTH, MAX_RUNS, TSTEP_S,
                    STEPS_PER_STOP)
    return p


def _block_values(tp: Trip, in_edge: str, slew_ns: float, load_pf: float, nodes: dict,
                  in_source: str, related_pin: str, out_pin: str) -> dict:
    """The ref_edge_point.sp values that do not depend on the stop time (the ramp's end
    and the related pin's PWL under '_' keys)."""
    vdd = tp.vdd
    v0, v1 = (0.0, vdd) if in_edge == "rise" else (vdd, 0.0)
    span = (tp.upper_pct[in_edge] - tp.lower_pct[in_edge]) / 100.0
    t_end = T_START_S + slew_ns * 1e-9 * tp.derate / span
    lo_in = tp.lower_pct[in_edge] / 100 * vdd
    hi_in = tp.upper_pct[in_edge] / 100 * vdd
    a_in, b_in = (lo_in, hi_in) if in_edge == "rise" else (hi_in, lo_in)
    volts = {f"v_{what}_{e}": f"{getattr(tp, f'{what}_pct')[e] / 100 * vdd:.6g}"
             for what in ("lower", "upper") for e in ("rise", "fall")}
    return dict(
        in_node=nodes[related_pin], out_node=nodes[out_pin], in_source=in_source,
        t_start=f"{T_START_S:.6e}", cload_f=f"{load_pf * 1e-12:.9e}",
        v_in_th=f"{tp.in_pct[in_edge] / 100 * vdd:.6g}",
        in_dir="RISE" if in_edge == "rise" else "FALL", v_in_a=f"{a_in:.6g}",
        v_in_b=f"{b_in:.6g}", v_out_th_rise=f"{tp.out_pct['rise'] / 100 * vdd:.6g}",
        v_out_th_fall=f"{tp.out_pct['fall'] / 100 * vdd:.6g}", **volts, _t_end=t_end,
        _pwl=f"0 {v0:.6g} {T_START_S:.6e} {v0:.6g} {t_end:.9e} {v1:.6g}")


# ====================================================================== one batch
def _folder(points: list[_Point]) -> Path:
    if len(points) == 1:
        return points[0].work_dir
    common = Path(os.path.commonpath([str(p.work_dir.resolve()) for p in points]))
    return common / "batches" / _digest(*(f"{p.key}{p.window}" for p in points))[:16]


def _named(exc: SpiceError, points: list[_Point]) -> SpiceError:
    """A failed batch's error naming the point: ngspice's error lines come on stderr,
    apart from the points' output, so the batch's points run again one by one (each
    alone, in its own folder) until one fails; its error names it. When none fails
    alone, the batch's own error (naming the batch)."""
    for p in points:
        try:
            _run_batch([p])
        except SpiceError as one:
            return one
    return exc


def _run_batch(points: list[_Point]) -> tuple[list[tuple[dict, list]], Path]:
    """Run one batch: per point (its measures, the measures ngspice says failed)."""
    folder = _folder(points)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / DECK
    blocks = [_block(p, k) for k, p in enumerate(points)]
    deck.write_text(points[0].head.replace("${points}", "\n".join(blocks)))
    wheres = [p.where for p in points]
    label = wheres[0] if len(wheres) == 1 else (f"{len(wheres)} points in one batch, the "
                                                f"first {wheres[0]}")
    try:      # through reference's name: a test that stands in for ngspice replaces it there
        out = reference.run_ngspice(deck, point=label, timeout_s=3600,
                                    allow=("Error: measure",))
    except SpiceError as exc:
        if len(points) == 1:
            raise
        raise _named(exc, points) from None
    if BATCH_DONE not in out:
        raise SpiceError(deck, label, "the batch did not finish")
    got = []
    for k, where in enumerate(wheres):
        mo = re.search(rf"^wacor-point-start {k}\s*$(.*?)^wacor-point-done {k}\s*$", out,
                       re.M | re.S)
        if not mo:
            raise SpiceError(deck, where, "the point did not finish")
        got.append((_parse_meas(mo.group(1)), _FAILED.findall(mo.group(1))))
    return got, deck


def _cost(p) -> float:
    """A point's simulated time in maximum steps (what its transient costs, about)."""
    return p.tstop / _tstep(p.tstop)


def _caught(points: list[_Point]):
    """_run_batch's result, or the SpiceError it raised (the other batches' points are
    still judged and cached before it is raised)."""
    try:
        return _run_batch(points)
    except SpiceError as exc:
        return exc


def _batches(points: list[_Point], n_workers: int) -> list[list[_Point]]:
    """Each deck head's points in batches of about equal simulated time, the heads
    sharing n_workers by their simulated time (module doc)."""
    groups: dict[str, list[_Point]] = {}
    for p in points:
        groups.setdefault(p.head, []).append(p)
    total = sum(_cost(p) for p in points)
    out = []
    for pts in groups.values():
        share = n_workers * sum(_cost(p) for p in pts) / total
        n = min(len(pts), max(1, round(share), math.ceil(len(pts) / BATCH_MAX)))
        bins = [[0.0, []] for _ in range(n)]
        for p in sorted(pts, key=lambda q: -_cost(q)):     # longest first, to the least
            b = min(bins, key=lambda x: (x[0], len(x[1])))
            if len(b[1]) >= BATCH_MAX:
                b = min((x for x in bins if len(x[1]) < BATCH_MAX), key=lambda x: x[0])
            b[0] += _cost(p)
            b[1].append(p)
        out += [b[1] for b in bins if b[1]]
    return out


# ====================================================================== judging
def _judge(p: _Point, m: dict, failed: list, deck: Path) -> RefEdge | None:
    """The point's edge, or None when its output has not settled and a longer window
    may still settle it. SpiceError for everything else (module doc)."""
    vdd, tstop = p.tp.vdd, p.tstop
    for need in ("out_first", "out_last"):
        if need not in m:
            raise SpiceError(deck, p.where, f"no output level ({need}); failed: {failed}")
    first, last = m["out_first"], m["out_last"]
    if abs(first) <= START_FRAC * vdd:
        start_rail = 0.0
    elif abs(first - vdd) <= START_FRAC * vdd:
        start_rail = vdd
    else:
        raise SpiceError(deck, p.where, f"the output starts at {first:.4g} V, not at a rail")
    end_rail = vdd - start_rail
    if abs(last - end_rail) <= SETTLE_FRAC * vdd:
        j = p.job
        return _edge(m, failed, start_rail, end_rail, p.tp, j["in_edge"], float(j["slew_ns"]),
                     deck, p.where)
    crossed = any(k in m for k in ("t_out_rise", "t_out_fall", "t_lower_rise",
                                   "t_upper_rise", "t_lower_fall", "t_upper_fall"))
    if not crossed and abs(last - start_rail) <= SETTLE_FRAC * vdd:
        raise SpiceError(deck, p.where, f"no crossing: the output stays at {last:.4g} V (it "
                                        f"does not toggle)")
    if p.runs >= MAX_RUNS:
        raise SpiceError(deck, p.where, f"the output did not settle at a rail: {last:.4g} V "
                                        f"at {tstop * 1e9:.4g} ns")
    return None


def _cached(p: _Point) -> RefEdge | None:
    cache = p.work_dir / "ref.json"
    if cache.exists():
        try:
            got = json.loads(cache.read_text())
            if got.get("key") == p.key:
                return RefEdge(**got["edge"])
        except (ValueError, TypeError, KeyError):
            pass
    return None


def run_edges(jobs: list[dict], n_workers: int) -> list[RefEdge]:
    """simulate_edge for every job (its keyword arguments), batched (module doc): jobs
    with one folder are one point, run once. n_workers ngspice processes at once.
    Raises SpiceError naming a deck and a point: of the points whose measures fail a
    check, the first in the jobs' order (each run to its last window first).
    A fatal ngspice line stops the call at once (_named)."""
    first: dict[str, int] = {}
    points: list[_Point] = []
    for j in jobs:
        if str(j["work_dir"]) not in first:
            first[str(j["work_dir"])] = len(points)
            points.append(_prepare(j))
    done: dict[int, RefEdge] = {}
    for i, p in enumerate(points):
        got = _cached(p)
        if got is not None:
            done[i] = got
    pending = [i for i in range(len(points)) if i not in done]
    errors: dict[int, SpiceError] = {}
    n = max(1, n_workers)
    while pending:
        batches = _batches([points[i] for i in pending], n)
        if n == 1 or len(batches) == 1:
            ran = [_caught(b) for b in batches]
        else:
            with ThreadPoolExecutor(max_workers=min(n, len(batches))) as pool:
                ran = list(pool.map(usage.carry(_caught), batches))
        got = {id(p): (m, failed, r[1]) for b, r in zip(batches, ran)
               if not isinstance(r, SpiceError) for p, (m, failed) in zip(b, r[0])}
        nxt = []
        for i in pending:
            p = points[i]
            if id(p) not in got:        # its batch failed: raised below, the rest cached
                continue
            m, failed, deck = got[id(p)]
            try:
                edge = _judge(p, m, failed, deck)
            except SpiceError as exc:
                errors[i] = exc
                continue
            if edge is None:
                p.runs, p.window = p.runs + 1, p.window * WINDOW_GROWTH
                nxt.append(i)
                continue
            done[i] = edge
            p.work_dir.mkdir(parents=True, exist_ok=True)
            (p.work_dir / "ref.json").write_text(json.dumps(
                {"key": p.key, "point": p.where, "edge": asdict(edge)}, indent=1) + "\n")
        failed_batch = next((r for r in ran if isinstance(r, SpiceError)), None)
        if failed_batch is not None:
            raise failed_batch
        # after an error only the points before it still run: one of them may fail first
        pending = [i for i in nxt if not errors or i < min(errors)]
    if errors:
        raise errors[min(errors)]
    return [done[first[str(j["work_dir"])]] for j in jobs]
