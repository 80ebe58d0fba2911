"""The constraint search (wacor/char/constraint.py, Search; several trials a transient,
wacor/char/floppack.py) against the bisection it replaced (tests/cases/bisection.py, one
trial a transient as before) in ngspice: hd's dfxtp_1 (extracted netlist) on the kit's
full 3x3 constraint grid, setup rise at tt and hold fall at epFS, CI's fitted models as
the char stage cut them. Each value within the resolution (1 ps) of the bisection's,
and the search in at most a third of its transients. Every check and both corners over
all eight tasks: scripts/bench_constraint.py (its report in bench/constraint_search.md)."""
from __future__ import annotations

import pytest

from cases.bisection import bisect_task
from wacor.char import constraint as cons
from wacor.char.extract import cell_netlist
from wacor.char.flopcell import plan_flop
from wacor.char.sources import ModelSource, include_line
from wacor.char.waveform import Thresholds
from wacor.core import usage
from wacor.liberty.kitlib import kit_liberty_path, read_kit_library

LIB = "sky130_fd_sc_hd"
DFF = f"{LIB}__dfxtp_1"


def _task(kit, ci_run, work, lc: str, which: str) -> cons.CheckTask:
    lib = read_kit_library(kit_liberty_path(kit, LIB), [DFF])
    m = ci_run / "char" / "models" / "scoped" / lc / "models.lib.sp"
    src = ModelSource(lc, include_line(m), m, "legacy")
    net = cell_netlist(kit, LIB, DFF, "extracted", work / "nets")
    plan = plan_flop(src, "extracted", DFF, net, lib.cells[DFF],
                     Thresholds.from_header(lib.header), [0], "full", work)
    (task,) = [t for t in plan.checks if f"{t.check}_{t.edge}" == which]
    assert len(task.points) == 9
    return task


# The far trial (ref) is the same trial in both; packed with others it shares their time
# steps: measured within 0.05 ps of the same trial alone (bench runs, 3x3 grid, tt)
REF_PS = 0.1


@pytest.mark.parametrize("lc, which", [("tt", "setup_rise"), ("epFS", "hold_fall")])
def test_search_equals_the_bisection_within_one_ps(kit, ci_run, tmp_path, lc, which):
    with usage.kind("test_constraint_search") as packed:
        new = _task(kit, ci_run, tmp_path / "search", lc, which).run()
    old_task = _task(kit, ci_run, tmp_path / "bisection", lc, which)
    old_task.pack = 1                     # one trial a transient, as before
    with usage.kind("test_constraint_search") as alone:
        old = bisect_task(old_task)
    diffs_ps = [(a.value_ns - b.value_ns) * 1e3 for a, b in zip(new, old)]
    n_new, n_old = sum(a.steps for a in new), sum(b.steps for b in old)
    print(f"{lc} {which}: worst |search - bisection| {max(map(abs, diffs_ps)):.3f} ps; "
          f"trials {n_new} vs {n_old}; transients {packed.transients} vs {alone.transients} "
          f"({packed.transients / alone.transients:.2f})")
    assert all(abs(d) <= cons.RESOLUTION_NS * 1e3 for d in diffs_ps), diffs_ps
    # the same criterion: the far trial (ref) of each point is the same trial
    assert all(abs(a.ref_clk_q_ns - b.ref_clk_q_ns) * 1e3 <= REF_PS for a, b in zip(new, old))
    assert alone.transients == n_old      # the bisection: one trial a transient
    assert 3 * packed.transients <= alone.transients
