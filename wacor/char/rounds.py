"""The char stage's rounds: round 0 (every cell's grid, and the adaptive index's first
probes on the tables that are written), then the refinement rounds of
wacor.char.refine until no arc group splits a cell (or its count limits stop it).

One Refinement per (cell, related pin, pin, output edge) serves every timing group of
that pin pair (hdll's `when` groups, hd's two senses of xor2) and every written corner
of the library at once: the split is decided from all of them, so every group and every
corner's two tables of that output edge (delay and transition) carry the same index (ep
vs tt cell order and the latest over a pair's groups read one grid). Each output edge
is refined on its own: its lines cost only the runs of the input edge that makes it
(measured on CI's job: the falling output bends, the rising one mostly not).
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

from wacor.char import refine
from wacor.char.arcs import ArcPlan
from wacor.char.clocked import ClkQTask, by_stream, clk_q_values
from wacor.char.combinational import TABLES, latest_at, point_tasks
from wacor.char.flopcell import FlopPlan
from wacor.char.common import CharError, log
from wacor.char.extract import CellNetlist
from wacor.char.runner import EdgeResult, Task
from wacor.char.sources import ModelSource
from wacor.char.waveform import Thresholds
from wacor.liberty.kitlib import KitCell


@dataclass
class CombCell:
    """One combinational cell at one (model set, netlist kind): its plans, its tasks'
    results gathered by (state folder, input edge) over every round."""
    src: ModelSource
    kind: str
    cell: str
    net: CellNetlist
    kcell: KitCell
    th: Thresholds
    out_dir: Path
    plans: list[ArcPlan]
    s_sel: list[float]
    l_sel: list[float]
    results: dict[tuple[str, str], list[EdgeResult]] = field(default_factory=dict)

    def absorb(self, task: Task, got: list[EdgeResult]) -> None:
        self.results.setdefault((task.job.arc.folder, task.job.in_edge), []).extend(got)

    def states(self, group: int) -> list[ArcPlan]:
        return [p for p in self.plans if p.group == group]

    def groups(self) -> dict[tuple[str, str], list[int]]:
        """The timing groups of each (related pin, pin)."""
        out: dict[tuple[str, str], list[int]] = {}
        for p in self.plans:
            if p.group not in out.setdefault((p.related_pin, p.pin), []):
                out[(p.related_pin, p.pin)].append(p.group)
        return out


@dataclass
class CombMember:
    """One output edge of one pin pair of a combinational cell at one corner, as a
    refinement sees it."""
    cc: CombCell
    groups: list[int]
    edge: str

    @property
    def libcorner(self) -> str:
        return self.cc.src.libcorner

    def values(self) -> list[tuple[str, dict]]:
        """Per timing group: its tag and its two tables' values of this output edge at
        every simulated point."""
        return [(self.cc.states(g)[0].when if len(self.groups) > 1 else "",
                 latest_at(self.cc.states(g), self.cc.results, self.edge))
                for g in self.groups]

    def tasks_for(self, pts: list[tuple[float, float]], tag: str) -> list[tuple[Task, object]]:
        """The runs of each state's input edge that makes this output edge."""
        cc = self.cc
        out = []
        for plan in (p for g in self.groups for p in cc.states(g)):
            ins = tuple(e for e in ("rise", "fall") if plan.expected_out_edge(e) == self.edge)
            out += [(t, cc) for t in point_tasks(cc.src, cc.kind, cc.cell, cc.net, cc.kcell,
                                                 cc.th, plan, pts, cc.out_dir,
                                                 f"{tag}{self.edge[0]}", "refine", ins)]
        return out


@dataclass
class FlopMember:
    """One Q edge of a flop's CLK->Q at one corner, as a refinement sees it: the
    flop's CLK->Q tasks (grid, probes, later rounds) with their results, shared by
    its two edges' members."""
    plan: FlopPlan
    edge: str
    plan_key: tuple = ()      # the library plan's key of the flop (its members')
    done: list[tuple[ClkQTask, list]] = field(default_factory=list)

    @property
    def libcorner(self) -> str:
        return self.plan.job.libcorner

    def absorb(self, task: ClkQTask, got: list) -> None:
        self.done.append((task, got))

    def values(self) -> list[tuple[str, dict]]:
        streams = by_stream([t for t, _ in self.done], [r for _, r in self.done])
        return clk_q_values(streams, self.edge)

    def tasks_for(self, pts: list[tuple[float, float]], tag: str) -> list[tuple[Task, object]]:
        return [(t, self) for first in self.plan.streams() if first.q_edge == self.edge
                for t in first.more(pts, f"{tag}{self.edge[0]}")]


@dataclass
class Unit:
    """One pin pair of one cell (all its groups), refined over every written corner."""
    cell: str
    pair: tuple[str, str]
    edge: str                # the output edge its tables are of
    groups: list[int]
    ref: refine.Refinement
    corners: list            # CombMember | FlopMember, one a written corner
    logged: bool = False


class Refiner:
    """The refinement of one library's written tables (units by (cell, group))."""

    def __init__(self, library: str):
        self.library = library
        self.units: dict[tuple[str, tuple[str, str], str], Unit] = {}

    def add(self, cc: CombCell) -> None:
        for pair, groups in cc.groups().items():
            for edge in ("rise", "fall"):
                self._unit(cc.cell, pair, edge, groups, cc.s_sel, cc.l_sel).corners.append(
                    CombMember(cc, groups, edge))

    def add_flop(self, plan: FlopPlan, key: tuple) -> list[FlopMember]:
        """A flop's CLK->Q: one member a Q edge its groups make (returned: they take its
        CLK->Q results)."""
        j = plan.job
        out = []
        for edge in sorted({t.q_edge for t in plan.clk_q}):
            groups = sorted({t.group for t in plan.clk_q if t.q_edge == edge})
            fm = FlopMember(plan, edge, key)
            self._unit(j.cell, (j.clock_pin, j.out_pin), edge, groups, plan.slews,
                       plan.loads).corners.append(fm)
            out.append(fm)
        return out

    def _unit(self, cell: str, pair: tuple[str, str], edge: str, groups: list[int], slews,
              loads) -> Unit:
        u = self.units.get((cell, pair, edge))
        if u is None:
            u = self.units[(cell, pair, edge)] = Unit(cell, pair, edge, groups,
                                                      refine.Refinement(list(slews),
                                                                        list(loads)), [])
        return u

    def edge_grids(self, cell: str, pair: tuple[str, str]):
        """(each output edge's (slews, loads), the probes of both) of a refined pair;
        None when it is not refined."""
        got = {e: u for (c, p, e), u in self.units.items() if (c, p) == (cell, pair)}
        if not got:
            return None
        return ({e: (u.ref.slews, u.ref.loads) for e, u in got.items()},
                sorted({q for u in got.values() for q in u.ref.probed}))

    def grids(self, cell: str) -> dict[tuple[int, str], tuple[list[float], list[float]]]:
        """(timing group, output edge) -> (slews, loads): its pin pair's edge's."""
        return {(g, e): (u.ref.slews, u.ref.loads) for (c, _, e), u in self.units.items()
                if c == cell for g in u.groups}

    def probes(self, cell: str) -> dict[int, list[tuple[float, float]]]:
        out: dict[int, set] = {}
        for (c, _, e), u in self.units.items():
            if c == cell:
                for g in u.groups:
                    out.setdefault(g, set()).update(u.ref.probed)
        return {g: sorted(v) for g, v in out.items()}

    def next_tasks(self) -> list[tuple[Task, object]]:
        """Judge every unit's probes on the results so far; the tasks (with their
        owners) of the new points of every unit that splits (none: done)."""
        out: list[tuple[Task, object]] = []
        for (cell, pair, edge), u in sorted(self.units.items()):
            if u.ref.unmet:
                continue
            tables, probes = [], []
            for m in u.corners:
                for gtag, vals in m.values():
                    tag = f"{m.libcorner}{' ' + gtag if gtag else ''}"
                    names = sorted({k for v in vals.values() for k in v})
                    for name in names:
                        try:
                            tab = [[vals[(s, c)][name] for c in u.ref.loads]
                                   for s in u.ref.slews]
                            pv = {p: vals[p][name] for p in u.ref.probed}
                        except KeyError as exc:
                            raise CharError(f"{cell} {pair[0]}->{pair[1]} ({tag}): no value "
                                            f"at {exc} for {name}") from None
                        tables.append((f"{tag} {name}", tab))
                        probes.append((f"{tag} {name}", pv))
            above = refine.judge(u.ref, tables, probes)
            new = refine.split(u.ref, above)
            label = (f"{self.library} {cell.split('__')[-1]} {pair[0]}->{pair[1]} "
                     f"({edge} output)")
            if new:
                worst = max(above, key=lambda p: p.share)
                log(f"refine round {u.ref.rounds}: {label}: {len(above)} probes above "
                    f"{refine.REFINE_FRACTION} of the bound (worst {worst.share:.2f}, "
                    f"{worst.where} at slew {worst.slew:.4g}, load {worst.load:.4g}); "
                    f"{len(new)} points more, grid {len(u.ref.slews)}x{len(u.ref.loads)}")
                for m in u.corners:
                    out += m.tasks_for(new, f"r{u.ref.rounds}p")
            elif u.ref.unmet and not u.logged:
                u.logged = True
                worst = max(u.ref.unmet, key=lambda p: p.share)
                log(f"refine: {label}: stopped at a count limit with {len(u.ref.unmet)} "
                    f"probes above {refine.REFINE_FRACTION} of the bound (worst "
                    f"{worst.share:.2f}, {worst.where} at slew {worst.slew:.4g}, load "
                    f"{worst.load:.4g}); grid {len(u.ref.slews)}x{len(u.ref.loads)}")
        return out

    def summary(self) -> list[dict]:
        """Per unit: the grid it ended with, points added, rounds, unmet probes."""
        return [{"cell": cell, "arc": f"{pair[0]}->{pair[1]}", "edge": edge,
                 "groups": u.groups,
                 "corners": [m.libcorner for m in u.corners],
                 "grid": [len(u.ref.slews), len(u.ref.loads)],
                 "added": list(u.ref.added()), "rounds": u.ref.rounds,
                 "probes": len(u.ref.probed),
                 "unmet": [{"slew": p.slew, "load": p.load, "share": p.share,
                            "where": p.where} for p in u.ref.unmet]}
                for (cell, pair, edge), u in sorted(self.units.items())]
