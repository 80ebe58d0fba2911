"""A flop cell's tasks and its merge: the clock-to-output arc (wacor.char.clocked), the
timing checks (wacor.char.constraint), the pins and the ff group, into one CellChar.

The kit's cell must list exactly the groups characterised here (rising_edge
CLK->Q, setup_rising and hold_rising on the data pin, min_pulse_width on the clock);
any other group is a named error, never left out silently."""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from wacor.char.clocked import ClkQTask, assemble_clk_q, clk_q_tasks, flop_pins
from wacor.char.combinational import grid_positions
from wacor.char.common import CharError
from wacor.char.constraint import CheckTask, assemble_checks, check_tasks
from wacor.char.extract import CellNetlist
from wacor.char.flop import FlopJob, flop_roles
from wacor.char.sources import ModelSource
from wacor.char.waveform import Thresholds
from wacor.core.records import CellChar
from wacor.liberty.kitlib import KitCell


@dataclass
class FlopPlan:
    job: FlopJob
    clk_q: list[ClkQTask]
    checks: list[CheckTask]
    slews: list[float]
    loads: list[float]
    clk_slews: list[float]     # the constraint grid's clock slews (also min_pulse_width's)
    d_slews: list[float]

    @property
    def tasks(self) -> list:
        return [*self.clk_q, *self.checks]


def _kit_groups(kcell: KitCell, clk: str, d: str, q: str) -> None:
    want = {(clk, q, "rising_edge"), (clk, d, "setup_rising"), (clk, d, "hold_rising"),
            (clk, clk, "min_pulse_width")}
    have = [(t.related_pin, t.pin, t.timing_type) for t in kcell.timings]
    extra = [g for g in have if g not in want]
    missing = sorted(want - set(have))
    if extra or missing or len(have) != len(set(have)):
        raise NotImplementedError(
            f"{kcell.name}: Wacor characterises a D flop with exactly {sorted(want)}; the kit "
            f"lists {have}" + (f" (not characterised: {extra})" if extra else "")
            + (f" (missing: {missing})" if missing else ""))


def plan_flop(src: ModelSource, kind: str, cell: str, net: CellNetlist, kcell: KitCell,
              th: Thresholds, grid, constraint_grid, out_dir: Path) -> FlopPlan:
    clk, d, q = flop_roles(kcell)
    _kit_groups(kcell, clk, d, q)
    job = FlopJob(cell=cell, kind=kind, libcorner=src.libcorner, netlist=net,
                  models=src.include, models_digest=src.digest(), kcell=kcell, th=th,
                  clock_pin=clk, data_pin=d, out_pin=q)
    slews, loads = kcell.grid()
    s_sel = [slews[i] for i in grid_positions(grid, len(slews))]
    l_sel = [loads[i] for i in grid_positions(grid, len(loads))]
    cs, ds = kcell.constraint_grid()
    pw = kcell.checks("min_pulse_width")[0].constraint_tables
    if any(list(t.index_1) != cs for t in pw.values()):
        raise CharError(f"{cell}: min_pulse_width's clock slews differ from the setup/hold "
                        f"grid's {cs}")
    cs_sel = [cs[i] for i in grid_positions(constraint_grid, len(cs))]
    ds_sel = [ds[i] for i in grid_positions(constraint_grid, len(ds))]
    work = out_dir / "work" / cell
    # the initialising pulse at the smallest grid slew; the checks at the smallest load
    return FlopPlan(job, clk_q_tasks(job, s_sel, l_sel, slews[0], work),
                    check_tasks(job, cs_sel, ds_sel, slews[0], loads[0], work),
                    s_sel, l_sel, cs_sel, ds_sel)


def assemble_flop(plan: FlopPlan, kcell: KitCell, results: list) -> CellChar:
    """results: each task's result, in plan.tasks order."""
    n = len(plan.clk_q)
    by_edge: dict[str, list] = {}
    for t, r in zip(plan.clk_q, results[:n]):
        by_edge.setdefault(t.q_edge, []).extend(r)
    arc, charges = assemble_clk_q(plan.job, plan.slews, plan.loads, by_edge)
    by_check = {(t.check, t.edge): r for t, r in zip(plan.checks, results[n:])}
    constraints, widths = assemble_checks(plan.job, plan.clk_slews, plan.d_slews, by_check)
    j = plan.job
    return CellChar(name=j.cell, area=kcell.area, pins=flop_pins(j, charges), arcs=[arc],
                    netlist_kind=j.kind, corner=j.libcorner, constraints=constraints,
                    pulse_widths=widths, ff=dict(kcell.ff))
