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
from wacor.char import refine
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
               th: Thresholds, grid, out_dir: Path, probe: bool = False
               ) -> tuple[list[Task], list[ArcPlan], list[float], list[float]]:
    """Round 0 of every arc: the grid's points, and with `probe` the centre of each of
    its cells (wacor.char.refine: the adaptive index's first probes)."""
    slews, loads = kcell.grid()
    i1 = grid_positions(grid, len(slews))
    i2 = grid_positions(grid, len(loads))
    s_sel, l_sel = [slews[i] for i in i1], [loads[j] for j in i2]
    pts = [(s, c) for s in s_sel for c in l_sel]
    plans = plan_arcs(kcell)
    tasks = []
    for plan in plans:
        tasks += point_tasks(src, kind, cell, net, kcell, th, plan, pts, out_dir, "part")
        if probe:    # the probes in tasks of their own: the grid's cost stays apart
            tasks += point_tasks(src, kind, cell, net, kcell, th, plan,
                                 refine.centres(s_sel, l_sel), out_dir, "probe", "refine")
    return tasks, plans, s_sel, l_sel


def point_tasks(src: ModelSource, kind: str, cell: str, net: CellNetlist, kcell: KitCell,
                th: Thresholds, plan: ArcPlan, pts: list[tuple[float, float]],
                out_dir: Path, tag: str, phase: str = "grid",
                in_edges: tuple[str, ...] = ("rise", "fall")) -> list[Task]:
    """The input edges `in_edges` of one arc state at `pts` ((slew, load)), in tasks of
    at most TASK_POINTS points, each in its folder <tag><n> (a refinement round: its own
    tag; phase: the usage subject's, wacor.char.runner.task_subject)."""
    _, loads = kcell.grid()
    tasks = []
    for edge in in_edges:
        job = EdgeJob(cell=cell, kind=kind, libcorner=src.libcorner, netlist=net,
                      models=src.include, models_digest=src.digest(), kcell=kcell,
                      arc=plan, in_edge=edge, th=th, load_scale=max(loads))
        n_parts = max(1, math.ceil(len(pts) / TASK_POINTS))
        size = math.ceil(len(pts) / n_parts)
        for n in range(n_parts):
            tasks.append(Task(src, kind, cell, job,
                              [PointSpec(s, c) for s, c in pts[n * size:(n + 1) * size]],
                              out_dir / "work" / cell / plan.folder / f"in{edge}"
                              / f"{tag}{n}", phase))
    return tasks


def _check_point_edges(where: str, plan: ArcPlan, rr: list[EdgeResult],
                       rf: list[EdgeResult]) -> None:
    """Every output edge must be the function's (grid points and probes alike), and at
    every point both input edges ran, the pair must show the kit's sense (the kit's
    grid: the adaptive index refines each output edge on its own)."""
    by_point = {(b.slew, b.load): b for b in rf}
    for r in rr + rf:
        exp = plan.expected_out_edge(r.in_edge)
        if r.out_edge != exp:
            raise simulation_failure(CharError(
                f"{where}, input {r.in_edge}, slew {r.slew:g}, load {r.load:g}: the "
                f"output {r.out_edge}s (measured), the function says {exp}"))
    pairs = [(a, by_point[(a.slew, a.load)]) for a in rr if (a.slew, a.load) in by_point]
    if not pairs:
        raise CharError(f"{where}: the input rise and fall runs share no point")
    for a, b in pairs:
        s_ab = sense_from_edges(a.out_edge, b.out_edge)
        if plan.kit_sense in ("positive_unate", "negative_unate") and s_ab != plan.kit_sense:
            raise simulation_failure(CharError(
                f"{where}, slew {a.slew:g}, load {a.load:g}: the measured output edges "
                f"show {s_ab}, the kit lists {plan.kit_sense}"))


def latest_at(states: list[ArcPlan], results, out_edge: str | None = None
              ) -> dict[tuple[float, float], dict[str, float]]:
    """Per simulated point of a group, each table's value: the latest of the states
    (results: (state folder, input edge) -> EdgeResults); with out_edge, only the
    tables of that output edge."""
    out: dict[tuple[float, float], dict[str, float]] = {}
    for plan in states:
        for edge in ("rise", "fall"):
            for r in results[(plan.folder, edge)]:
                if out_edge is not None and r.out_edge != out_edge:
                    continue
                vals = out.setdefault((r.slew, r.load), {})
                for k, v in ((f"cell_{r.out_edge}", r.delay_ns),
                             (f"{r.out_edge}_transition", r.transition_ns)):
                    vals[k] = max(vals.get(k, -math.inf), v)
    return out


TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


Grid = tuple[list[float], list[float]]


def _state_tables(cell: str, kind: str, libcorner: str, plan: ArcPlan,
                  grids: dict[str, Grid], rr: list[EdgeResult], rf: list[EdgeResult]
                  ) -> dict[str, list[list[float]]]:
    """One state's four tables from its input-rise and input-fall runs, each output
    edge's two on grids[edge] (slews, loads); probes off a grid are checked, not
    written. Every output edge must be the function's, and each point's pair must show
    the kit's sense."""
    where = f"{cell} {plan.label} [{plan.state_tag}] ({kind}, {libcorner})"
    _check_point_edges(where, plan, rr, rf)
    pos = {e: ({s: i for i, s in enumerate(g[0])}, {c: j for j, c in enumerate(g[1])})
           for e, g in grids.items()}
    tabs = {k: [[math.nan] * len(grids[_edge(k)][1]) for _ in grids[_edge(k)][0]]
            for k in TABLES}
    for r in rr + rf:
        p1, p2 = pos[r.out_edge]
        if r.slew not in p1 or r.load not in p2:
            continue                      # a probe of the adaptive index
        i, j = p1[r.slew], p2[r.load]
        tabs[f"cell_{r.out_edge}"][i][j] = r.delay_ns
        tabs[f"{r.out_edge}_transition"][i][j] = r.transition_ns
    for k, v in tabs.items():
        if any(not math.isfinite(x) for row in v for x in row):
            raise CharError(f"{where}: table {k} is incomplete")
    return tabs


def _edge(table: str) -> str:
    """The output edge a delay or transition table is of."""
    return "rise" if table in ("cell_rise", "rise_transition") else "fall"


def _group_sense(cell: str, kind: str, libcorner: str, states: list[ArcPlan],
                 results) -> str:
    """The sense every point of every state of a group shows (one, or CharError)."""
    senses = set()
    for plan in states:
        rf = {(b.slew, b.load): b for b in results[(plan.folder, "fall")]}
        for a in results[(plan.folder, "rise")]:      # the points both edges ran at
            if (a.slew, a.load) in rf:
                senses.add(sense_from_edges(a.out_edge, rf[(a.slew, a.load)].out_edge))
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
                  results: dict[tuple[str, str], list[EdgeResult]],
                  grids: dict[tuple[int, str], Grid] | None = None,
                  probes: dict[int, list[tuple[float, float]]] | None = None) -> CellChar:
    """The merge: one TimingArc per kit timing group, its tables the latest of its
    sensitising states at each point, its sense the one the measured edges show.
    grids: (group, output edge) -> that edge's two tables' (slews, loads) (the adaptive
    index), else s_sel x l_sel; probes: the group's probe points (recorded on the arc,
    never written)."""
    groups: dict[int, list[ArcPlan]] = {}
    for plan in plans:
        groups.setdefault(plan.group, []).append(plan)
    arcs = []
    for g in sorted(groups):
        states = groups[g]
        mine = {e: (grids or {}).get((g, e), (s_sel, l_sel)) for e in ("rise", "fall")}
        per_state = [_state_tables(cell, kind, libcorner, p, mine,
                                   results[(p.folder, "rise")], results[(p.folder, "fall")])
                     for p in states]
        sense = _group_sense(cell, kind, libcorner, states, results)
        tabs, rel, abs_ns = latest_of_states(per_state)
        first = states[0]
        arcs.append(TimingArc(
            related_pin=first.related_pin, pin=first.pin, timing_sense=sense,
            **{k: Table2D(index_1=list(mine[_edge(k)][0]), index_2=list(mine[_edge(k)][1]),
                          values=v) for k, v in tabs.items()},
            when=first.when, states=[dict(p.side_inputs) for p in states],
            state_spread=rel, state_spread_ns=abs_ns, sdf_cond=kcell.timings[g].sdf_cond,
            probes=[list(p) for p in (probes or {}).get(g, [])]))
    return CellChar(name=cell, area=kcell.area, pins=_pin_caps(cell, kcell, plans, results),
                    arcs=arcs, netlist_kind=kind, corner=libcorner)
