"""A flop cell's tasks and its merge: the clock-to-output arc (wacor.char.clocked), the
timing checks (wacor.char.constraint), the pins and the ff group, into one CellChar.

The kit's cell must list exactly the groups characterised here (rising_edge
CLK->Q, setup_rising and hold_rising on each data input, min_pulse_width on the
clock); any other group is a named error, never left out silently. Two forms:
  a D flop (hd's dfxtp_1): one CLK->Q group without `when` (non_unate, both Q edges)
    and the checks on its data pin;
  a flop whose CLK->Q groups each carry a `when` (hdll's scan flop sdfxtp_1: one group
    per (D, SCD, SCE), each simulated in its own state, with the kit's tables only),
    the checks on every data input in each of its states (wacor.char.constraint), the
    kit's test_cell group and each data input's nextstate_type copied."""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

from wacor.char import refine
from wacor.char.clocked import (ClkQTask, assemble_clk_q, assemble_clk_q_groups, by_stream,
                                clk_q_group_tasks, clk_q_tasks, flop_pins, scan_pin_caps,
                                scan_pins, stream_key)
from wacor.char.combinational import grid_positions
from wacor.char.common import CharError
from wacor.char.constraint import (CheckTask, assemble_checks, assemble_scan_checks,
                                   check_tasks, scan_check_tasks)
from wacor.char.extract import CellNetlist
from wacor.char.flop import FlopFunction, FlopJob, flop_function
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
    # the `when` form (a scan flop): its roles and the capacitance runs of the data
    # inputs no CLK->Q group moves; None / [] for a D flop
    fn: FlopFunction | None = None
    caps: list[ClkQTask] = field(default_factory=list)
    # the adaptive index's first probes of CLK->Q (wacor.char.refine), last
    probes: list[ClkQTask] = field(default_factory=list)

    @property
    def tasks(self) -> list:
        return [*self.clk_q, *self.caps, *self.checks, *self.probes]

    def streams(self) -> list[ClkQTask]:
        """The first task of each CLK->Q stream (wacor.char.clocked.stream_key)."""
        firsts: dict[tuple, ClkQTask] = {}
        for t in self.clk_q:
            firsts.setdefault(stream_key(t), t)
        return list(firsts.values())


def _kit_groups(kcell: KitCell, clk: str, d: str, q: str,
                data_pins: list[str] | None = None) -> None:
    """The kit's groups must be exactly the ones characterised: CLK->Q rising_edge (one
    group, or one per `when`, every when distinct), setup_rising and hold_rising on
    each data input (data_pins, default [d]), min_pulse_width on the clock."""
    data_pins = data_pins or [d]
    want = {(clk, q, "rising_edge"), (clk, clk, "min_pulse_width")} | {
        (clk, p, t) for p in data_pins for t in ("setup_rising", "hold_rising")}
    have = [(t.related_pin, t.pin, t.timing_type) for t in kcell.timings]
    extra = [g for g in have if g not in want]
    missing = sorted(want - set(have))
    edges = [t.when for t in kcell.timings if t.timing_type == "rising_edge"]
    by_when = len(edges) > 1 and all(edges) and len(set(edges)) == len(edges)
    rest = [g for g in have if g[2] != "rising_edge"]
    dup = len(rest) != len(set(rest)) or (len(edges) > 1 and not by_when)
    if extra or missing or dup:
        raise NotImplementedError(
            f"{kcell.name}: Wacor characterises a flop with exactly {sorted(want)} (CLK->Q: "
            f"one group, or one per distinct `when`); the kit lists {have}"
            + (f" (not characterised: {extra})" if extra else "")
            + (f" (missing: {missing})" if missing else "")
            + (" (a group repeated)" if dup else ""))


def plan_flop(src: ModelSource, kind: str, cell: str, net: CellNetlist, kcell: KitCell,
              th: Thresholds, grid, constraint_grid, out_dir: Path, probe: bool = False
              ) -> FlopPlan:
    """The flop's round-0 tasks; with `probe` the CLK->Q grid's first probes too (the
    adaptive index, wacor.char.refine)."""
    fp = _plan_flop(src, kind, cell, net, kcell, th, grid, constraint_grid, out_dir)
    if probe:
        fp.probes = [p for t in fp.streams()
                     for p in t.more(refine.centres(fp.slews, fp.loads), "probe")]
    return fp


def _plan_flop(src: ModelSource, kind: str, cell: str, net: CellNetlist, kcell: KitCell,
               th: Thresholds, grid, constraint_grid, out_dir: Path) -> FlopPlan:
    fn = flop_function(kcell)
    clk, d, q = fn.clock, fn.data, fn.out
    _kit_groups(kcell, clk, d, q, list(fn.inputs))
    by_when = any(t.when for t in kcell.timings if t.timing_type == "rising_edge")
    if not by_when and len(fn.inputs) != 1:
        raise NotImplementedError(
            f"{cell}: one CLK->Q group without `when` for a flop with data inputs "
            f"{list(fn.inputs)} (Wacor simulates such a flop group by group, each in the "
            f"state its `when` names)")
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
    if not by_when:
        return FlopPlan(job, clk_q_tasks(job, s_sel, l_sel, slews[0], work),
                        check_tasks(job, cs_sel, ds_sel, slews[0], loads[0], work),
                        s_sel, l_sel, cs_sel, ds_sel)
    clk_q, caps = clk_q_group_tasks(job, fn, kcell, s_sel, l_sel, slews[0], work)
    checks = scan_check_tasks(job, fn, list(fn.inputs), cs_sel, ds_sel, slews[0], loads[0],
                              work)
    return FlopPlan(job, clk_q, checks, s_sel, l_sel, cs_sel, ds_sel, fn=fn, caps=caps)


def assemble_flop(plan: FlopPlan, kcell: KitCell, results: list,
                  extra: list[tuple[ClkQTask, list]] = (),
                  grids: dict[str, tuple[list[float], list[float]]] | None = None,
                  probes: list[tuple[float, float]] | None = None) -> CellChar:
    """results: each task's result, in plan.tasks order; extra: the adaptive index's
    later CLK->Q tasks with their results; grids: each Q edge's (slews, loads), else
    the plan's; probes: recorded on the CLK->Q arcs."""
    n, m, k = len(plan.clk_q), len(plan.caps), len(plan.checks)
    pairs = (list(zip(plan.clk_q, results[:n])) + list(zip(plan.probes, results[n + m + k:]))
             + list(extra))
    streams = by_stream([t for t, _ in pairs], [r for _, r in pairs])
    grids = {e: (grids or {}).get(e, (plan.slews, plan.loads)) for e in ("rise", "fall")}
    check_res = results[n + m:n + m + k]
    j = plan.job
    if plan.fn is not None:
        fn = plan.fn
        arcs = assemble_clk_q_groups(fn, kcell, grids, streams, j.where())
        caps = scan_pin_caps(fn, [*plan.clk_q, *plan.caps], results[:n + m])
        constraints, widths = assemble_scan_checks(
            fn, list(fn.inputs), plan.clk_slews, plan.d_slews, plan.checks, check_res,
            kcell.checks("min_pulse_width")[0].related_output_pin)
        pins, extra_kw = scan_pins(kcell, fn, caps), {"test_cell": kcell.test_cell}
    else:
        arc, charges = assemble_clk_q(j, grids, streams)
        arcs = [arc]
        by_check = {(t.check, t.edge): r for t, r in zip(plan.checks, check_res)}
        constraints, widths = assemble_checks(j, plan.clk_slews, plan.d_slews, by_check)
        pins, extra_kw = flop_pins(j, charges), {}
    for a in arcs:
        a.probes = [list(p) for p in probes or []]
    return CellChar(name=j.cell, area=kcell.area, pins=pins, arcs=arcs, netlist_kind=j.kind,
                    corner=j.libcorner, constraints=constraints, pulse_widths=widths,
                    ff=dict(kcell.ff), **extra_kw)
