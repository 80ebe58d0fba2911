"""The constraint bisection Wacor used up to commit 309b5c4 (wacor/char/constraint.py
CheckTask.run then), kept here as the reference the search is held to: far and near
trials, then n_steps halvings of every point's bracket, the value the passing end.
Test machinery (tests/test_constraint_search.py, scripts/bench.py), not product code."""
from __future__ import annotations

import dataclasses
import math

from wacor.char import constraint as cons
from wacor.char.common import CharError


def n_steps(lo_s: float, hi_s: float) -> int:
    """Halvings that take a bracket to at most RESOLUTION_NS (a count, fixed up front)."""
    width_ns = (hi_s - lo_s) / 1e-9
    return max(0, math.ceil(math.log2(width_ns / cons.RESOLUTION_NS))) if width_ns > 0 else 0


# the checks' maximum time step when the bisection was Wacor's (commit 309b5c4): the
# reference keeps it whatever the search's step is now
TSTEP_S = 4e-12


def _trial(shape, x):
    t = cons.trial(shape, x)       # (a test's model stands in for ngspice: not a Trial)
    return dataclasses.replace(t, tstep_s=TSTEP_S) if dataclasses.is_dataclass(t) else t


def bisect_task(task: cons.CheckTask) -> list[cons.Bisected]:
    """task's points by bisection; Bisected.steps is the trials run a point."""
    pts = task.points
    br = [cons.bracket(p.shape) for p in pts]
    far = task._run([_trial(p.shape, hi) for p, (lo, hi) in zip(pts, br)], "far")
    if not all(r.captured for r in far):
        raise CharError("bisection: a far trial does not capture")
    ref = [r.clk_q_ns for r in far]
    near = task._run([_trial(p.shape, lo) for p, (lo, hi) in zip(pts, br)], "near")
    lo, hi = [b[0] for b in br], [b[1] for b in br]
    done = [False] * len(pts)
    for k, r in enumerate(near):
        if cons.passes(r, ref[k]):
            if not task.check.startswith("pulse"):
                raise CharError("bisection: the near end passes")
            hi[k], done[k] = lo[k], True
    steps = [0 if done[k] else n_steps(lo[k], hi[k]) for k in range(len(pts))]
    for s in range(max(steps, default=0)):
        live = [k for k in range(len(pts)) if s < steps[k]]
        mids = [(lo[k] + hi[k]) / 2 for k in live]
        got = task._run([_trial(pts[k].shape, m) for k, m in zip(live, mids)],
                        f"step {s + 1}")
        for k, m, r in zip(live, mids, got):
            if cons.passes(r, ref[k]):
                hi[k] = m
            else:
                lo[k] = m
    return [cons.Bisected(value_ns=hi[k] / 1e-9, ref_clk_q_ns=ref[k], steps=2 + steps[k])
            for k in range(len(pts))]
