"""The combinational delay arc kind: one task per (arc, input edge, slice of the
(slew, load) grid), and the merge that turns the measured points into a TimingArc
(cell_rise/fall, rise/fall_transition tables; the timing_sense the edges show)."""
from __future__ import annotations

import math
from pathlib import Path
from wacor.char.extract import CellNetlist
from wacor.liberty.kitlib import KitCell
from wacor.core.records import CellChar, PinChar, Table2D, TimingArc
from wacor.char.arcs import ArcPlan, plan_arcs, sense_from_edges
from wacor.char.common import CharError
from wacor.char.runner import EdgeJob, EdgeResult, PointSpec, TASK_POINTS, Task
from wacor.char.sources import ModelSource
from wacor.char.waveform import Thresholds
from wacor.core.errors import simulation_failure


# ====================================================================== the stage
def grid_positions(grid, n: int) -> list[int]:
    if grid == "full":
        return list(range(n))
    pos = list(grid)
    bad = [i for i in pos if not 0 <= i < n]
    if bad:
        raise ValueError(f"grid positions {bad} outside a {n}-point index")
    return pos


def arc_tasks(src: ModelSource, kind: str, cell: str, net: CellNetlist, kcell: KitCell,
               th: Thresholds, grid, out_dir: Path) -> tuple[list[Task], list[ArcPlan],
                                                               list[float], list[float]]:
    slews, loads = kcell.grid()
    i1 = grid_positions(grid, len(slews))
    i2 = grid_positions(grid, len(loads))
    s_sel, l_sel = [slews[i] for i in i1], [loads[j] for j in i2]
    pts = [PointSpec(s, c) for s in s_sel for c in l_sel]
    plans = plan_arcs(kcell)
    tasks = []
    for plan in plans:
        for edge in ("rise", "fall"):
            job = EdgeJob(cell=cell, kind=kind, libcorner=src.libcorner, netlist=net,
                          models=src.include, models_digest=src.digest(), kcell=kcell,
                          arc=plan, in_edge=edge, th=th, load_scale=max(loads))
            n_parts = max(1, math.ceil(len(pts) / TASK_POINTS))
            size = math.ceil(len(pts) / n_parts)
            for n in range(n_parts):
                tasks.append(Task(src, kind, cell, job, pts[n * size:(n + 1) * size],
                                   out_dir / "work" / cell / plan.folder / f"in{edge}"
                                   / f"part{n}"))
    return tasks, plans, s_sel, l_sel


def assemble_cell(cell: str, kind: str, libcorner: str, kcell: KitCell, plans: list[ArcPlan],
              s_sel: list[float], l_sel: list[float],
              results: dict[tuple[str, str], list[EdgeResult]]) -> CellChar:
    arcs = []
    for plan in plans:
        rr, rf = results[(plan.folder, "rise")], results[(plan.folder, "fall")]
        # the sense from the measured output edges, point by point (each edge was held
        # to the function in _measure; here every point's pair to the kit's sense)
        senses = set()
        by_point = {(b.slew, b.load): b for b in rf}
        if len(by_point) != len(rr) or any((a.slew, a.load) not in by_point for a in rr):
            raise CharError(f"{cell} {plan.label}: the input rise and fall runs cover "
                            f"different points")
        for a in rr:
            b = by_point[(a.slew, a.load)]
            s_ab = sense_from_edges(a.out_edge, b.out_edge)
            senses.add(s_ab)
            for r in (a, b):
                exp = plan.expected_out_edge(r.in_edge)
                if r.out_edge != exp:
                    raise simulation_failure(CharError(
                        f"{cell} {plan.label} ({kind}, {libcorner}), input "
                                    f"{r.in_edge}, slew {r.slew:g}, load {r.load:g}: the "
                        f"output {r.out_edge}s (measured), the function says {exp}"))
            if (plan.kit_sense in ("positive_unate", "negative_unate")
                    and s_ab != plan.kit_sense):
                raise simulation_failure(CharError(
                    f"{cell} {plan.label} ({kind}, {libcorner}), slew {a.slew:g}, "
                    f"load {a.load:g}: the measured output edges show {s_ab}, "
                    f"the kit lists {plan.kit_sense}"))
        if len(senses) != 1:
            raise simulation_failure(CharError(
                f"{cell} {plan.label} ({kind}, {libcorner}): the measured sense "
                f"differs between points: {sorted(senses)}"))
        sense = senses.pop()
        tabs: dict[str, list[list[float]]] = {
            k: [[math.nan] * len(l_sel) for _ in s_sel]
            for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
        for r in rr + rf:
            i, j = s_sel.index(r.slew), l_sel.index(r.load)
            tabs[f"cell_{r.out_edge}"][i][j] = r.delay_ns
            tabs[f"{r.out_edge}_transition"][i][j] = r.transition_ns
        for k, v in tabs.items():
            if any(not math.isfinite(x) for row in v for x in row):
                raise CharError(f"{cell} {plan.label}: table {k} is incomplete")
        arcs.append(TimingArc(
            related_pin=plan.related_pin, pin=plan.pin, timing_sense=sense,
            **{k: Table2D(index_1=list(s_sel), index_2=list(l_sel), values=v)
               for k, v in tabs.items()},
            side_inputs=dict(plan.side_inputs), when=plan.when))
    pins = []
    for name, kp in kcell.pins.items():
        if kp.direction == "input":
            plan = next((p for p in plans if p.related_pin == name), None)
            if plan is None:
                raise NotImplementedError(f"{cell}: input {name} starts no arc; its "
                                          f"capacitance needs its own run (not yet)")
            first = [results[(plan.folder, e)][0] for e in ("rise", "fall")]
            cap = sum(r.cap_pf for r in first) / 2
            pins.append(PinChar(name=name, direction="input", capacitance_pf=cap))
        else:
            pins.append(PinChar(name=name, direction=kp.direction, function=kp.function))
    return CellChar(name=cell, area=kcell.area, pins=pins, arcs=arcs, netlist_kind=kind,
                    corner=libcorner)
