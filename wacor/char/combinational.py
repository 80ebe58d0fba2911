"""The combinational delay arc kind: one task per (arc state, input edge, slice of the
(slew, load) grid), and the merge that turns the measured points into one TimingArc per
kit timing group (cell_rise/fall, rise/fall_transition tables, each the latest of the
group's sensitising states at each point; the timing_sense the edges show)."""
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


TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def _state_tables(cell: str, kind: str, libcorner: str, plan: ArcPlan, s_sel, l_sel,
                  rr: list[EdgeResult], rf: list[EdgeResult]) -> dict[str, list[list[float]]]:
    """One state's four tables from its input-rise and input-fall runs. Every output edge
    must be the function's, and each point's pair must show the kit's sense."""
    by_point = {(b.slew, b.load): b for b in rf}
    if len(by_point) != len(rr) or any((a.slew, a.load) not in by_point for a in rr):
        raise CharError(f"{cell} {plan.label} [{plan.state_tag}]: the input rise and fall "
                        f"runs cover different points")
    where = f"{cell} {plan.label} [{plan.state_tag}] ({kind}, {libcorner})"
    for a in rr:
        b = by_point[(a.slew, a.load)]
        for r in (a, b):
            exp = plan.expected_out_edge(r.in_edge)
            if r.out_edge != exp:
                raise simulation_failure(CharError(
                    f"{where}, input {r.in_edge}, slew {r.slew:g}, load {r.load:g}: the "
                    f"output {r.out_edge}s (measured), the function says {exp}"))
        s_ab = sense_from_edges(a.out_edge, b.out_edge)
        if plan.kit_sense in ("positive_unate", "negative_unate") and s_ab != plan.kit_sense:
            raise simulation_failure(CharError(
                f"{where}, slew {a.slew:g}, load {a.load:g}: the measured output edges "
                f"show {s_ab}, the kit lists {plan.kit_sense}"))
    tabs = {k: [[math.nan] * len(l_sel) for _ in s_sel] for k in TABLES}
    for r in rr + rf:
        i, j = s_sel.index(r.slew), l_sel.index(r.load)
        tabs[f"cell_{r.out_edge}"][i][j] = r.delay_ns
        tabs[f"{r.out_edge}_transition"][i][j] = r.transition_ns
    for k, v in tabs.items():
        if any(not math.isfinite(x) for row in v for x in row):
            raise CharError(f"{where}: table {k} is incomplete")
    return tabs


def _group_sense(cell: str, kind: str, libcorner: str, states: list[ArcPlan],
                 results) -> str:
    """The sense every point of every state of a group shows (one, or CharError)."""
    senses = set()
    for plan in states:
        rr, rf = results[(plan.folder, "rise")], results[(plan.folder, "fall")]
        for a, b in zip(rr, rf):
            senses.add(sense_from_edges(a.out_edge, b.out_edge))
    if len(senses) != 1:
        raise simulation_failure(CharError(
            f"{cell} {states[0].label} ({kind}, {libcorner}): the measured sense differs "
            f"between points or states: {sorted(senses)}"))
    return senses.pop()


def latest_of_states(per_state: list[dict[str, list[list[float]]]]
                     ) -> tuple[dict[str, list[list[float]]], dict[str, float],
                                dict[str, float]]:
    """Each table the latest (largest) of the states at each point, and per table the
    largest spread between the states over the grid, relative to the latest and in ns."""
    latest, rel, abs_ns = {}, {}, {}
    for k in TABLES:
        rows = len(per_state[0][k])
        latest[k] = [[max(st[k][i][j] for st in per_state)
                      for j in range(len(per_state[0][k][i]))] for i in range(rows)]
        spreads = [(max(v) - min(v), max(v)) for i in range(rows)
                   for j in range(len(per_state[0][k][i]))
                   for v in [[st[k][i][j] for st in per_state]]]
        abs_ns[k] = max(d for d, _ in spreads)
        rel[k] = max((d / m if m > 0 else 0.0) for d, m in spreads)
    return latest, rel, abs_ns


def _pin_caps(cell: str, kcell: KitCell, plans: list[ArcPlan], results) -> list[PinChar]:
    """Each input's capacitance: the largest over every state of every group it starts
    of the mean of its rise and fall charge (both DC states settled, so the first
    characterised point serves). Outputs carry their function."""
    pins = []
    for name, kp in kcell.pins.items():
        if kp.direction != "input":
            pins.append(PinChar(name=name, direction=kp.direction, function=kp.function))
            continue
        mine = [p for p in plans if p.related_pin == name]
        if not mine:
            raise NotImplementedError(f"{cell}: input {name} starts no arc; its "
                                      f"capacitance needs its own run (not yet)")
        cap = max(sum(results[(p.folder, e)][0].cap_pf for e in ("rise", "fall")) / 2
                  for p in mine)
        pins.append(PinChar(name=name, direction="input", capacitance_pf=cap))
    return pins


def assemble_cell(cell: str, kind: str, libcorner: str, kcell: KitCell, plans: list[ArcPlan],
                  s_sel: list[float], l_sel: list[float],
                  results: dict[tuple[str, str], list[EdgeResult]]) -> CellChar:
    """The merge: one TimingArc per kit timing group, its tables the latest of its
    sensitising states at each point, its sense the one the measured edges show."""
    groups: dict[int, list[ArcPlan]] = {}
    for plan in plans:
        groups.setdefault(plan.group, []).append(plan)
    arcs = []
    for g in sorted(groups):
        states = groups[g]
        per_state = [_state_tables(cell, kind, libcorner, p, s_sel, l_sel,
                                   results[(p.folder, "rise")], results[(p.folder, "fall")])
                     for p in states]
        sense = _group_sense(cell, kind, libcorner, states, results)
        tabs, rel, abs_ns = latest_of_states(per_state)
        first = states[0]
        arcs.append(TimingArc(
            related_pin=first.related_pin, pin=first.pin, timing_sense=sense,
            **{k: Table2D(index_1=list(s_sel), index_2=list(l_sel), values=v)
               for k, v in tabs.items()},
            when=first.when, states=[dict(p.side_inputs) for p in states],
            state_spread=rel, state_spread_ns=abs_ns, sdf_cond=kcell.timings[g].sdf_cond))
    return CellChar(name=cell, area=kcell.area, pins=_pin_caps(cell, kcell, plans, results),
                    arcs=arcs, netlist_kind=kind, corner=libcorner)
