"""Off-grid check: OpenSTA's interpolation in a written library against direct
transistor-level runs at (slew, load) points the tables were never built from.

The points are fixed here, as fractions of each table's span in log space (the kit
grids are geometric; OFFGRID_FRACTIONS: on the 7-point grid the first and the last
interval of both indices on every arc, and middle ones), plus the review points of
named arcs (offgrid_points.REVIEW_POINTS: where a review draw found misses); each is
verified to lie strictly between two grid points of the library's own table (by at
least OFFGRID_MARGIN of the gap, in log space), so no point is ever a table point
(the fractions: neither on the full 7x7 grid nor on a 3x3 subset of it; a review
point within the margin of a grid point is refused). A review point outside a
table's span (a library on a sub-grid, where OpenSTA would extrapolate) is not run
there and is named in the result (OffGridResult.review_outside).
Each of OpenSTA's four numbers per point and arc (delay and slew of both output
edges) is held to the specification's point bound (the larger of 5 % and 2 ps)
against the direct run, worst point reported;
the pair as OpenSTA combines its timing groups, and each group alone as well, so one
group cannot hide behind another's larger values:
* a pair of several combinational groups that each have a `when` and share no state
  (hdll: one group per side-input state, e.g. a21oi_1 B1->Y's three): each group
  through the one OpenSTA edge whose condition is its `when` (refsta's per-edge
  answer, paired by refarcs.match_groups), against the direct runs of that group,
  which the simulator makes in the state(s) the `when` names (reference_simulator:
  the reference's own reading of the `when` and the function);
* else a pair of several senses (hd's xor2, mux2 S: a positive and a negative group,
  no `when`): each sense's group(s) alone.
The rule for which pairs are held by `when` is the reference's (refarcs: groups that
share a state cannot be told apart by a run; the pair's worst holds them).
A flop's CLK->Q pair of several clocked groups that each have a distinct `when` (hdll's
sdfxtp_1: one group per (D, SCD, SCE), each with one Q edge's two tables) is held
the same way: the pair as OpenSTA combines it (the latest of the groups) against the
largest of the groups' direct runs, and each group alone, through the OpenSTA edge
whose condition is its `when` (ref_query.tcl's per-edge answer, read here: a group
of one Q edge answers -INF for the other), against the direct runs the simulator
(refflop.flop_simulator) makes in the state(s) its `when` names, on the tables it
holds. A group's direct values of the edge it does not make are NaN and are skipped
in the pair's maximum; a table a group lacks is skipped in the pair's table maximum.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable, Sequence

from wacor.core import gates
from wacor.liberty.faults import arc_groups
from wacor.liberty.reader import read_back
from wacor.core.records import CellChar, TimingArc
from wacor.core.errors import BadInput
from wacor.signoff.offgrid_points import REVIEW_POINTS

# (input slew, load) as fractions of the table's log span: fixed, never grid points.
# Positions on a geometric 7-point grid (0..6) in the comments; on a 3-point subset
# (0, 3, 6) each is position / 3, none within the margin of 0, 1 or 2.
OFFGRID_FRACTIONS: tuple[tuple[float, float], ...] = (
    (0.75, 0.75),            # 4.5 / 4.5: found the inv_8 miss
    (0.25, 0.42),            # 1.5 / 2.5: middle intervals
    (0.58, 0.08),            # 3.5 / 0.5: middle slew, first load interval
    # the last slew interval mid-way in log space, where the bow of the falling delay
    # between the last two grid slews is largest (measured with direct runs at
    # positions 5.0-6.0: largest at 5.5-5.6), at a small load (where the review draws
    # missed) and at a large one (the last load interval)
    (5.5 / 6, 1.5 / 6),      # 5.5 / 1.5
    (5.5 / 6, 5.5 / 6),      # 5.5 / 5.5
    (0.5 / 6, 5.5 / 6),      # 0.5 / 5.5: the first slew interval, at a large load
)
OFFGRID_MARGIN = 0.05      # at least 5 % of the (log) gap away from either grid point
# Each coordinate is then placed at the nearest odd 32nd (in log space) of the written
# interval it lies in, from 3/32 to 29/32: never a written index point (at least 3/32 of
# the interval from either end, past OFFGRID_MARGIN), and never a probe of the adaptive
# index (wacor.char.refine): the only probe inside a written interval is its linear
# midpoint (a deeper one would have split it), which lies at 1/2 in log space on a
# narrow interval and near 0.60 on a kit interval (2.3x), so at least 1/32 of the
# interval's log gap from an odd 32nd: above PROBE_REL on any interval the rule can make
# (six halvings of a 2.3x interval: a log gap of 0.013, 1/32 of it 4e-4). So a refined
# grid never puts a line or a probe on an unseen point.
SNAP_STEPS = 32
SNAP_LO, SNAP_HI = 3, 29
PROBE_REL = 1e-4      # this close (relative) to a grid point or a probe is on it

FRACTION, REVIEW = "fraction", "review"        # OffGridPoint.source

# (cell, arc, [(slew ns, load pF)]) -> per point (cell_rise, cell_fall,
#  rise_transition, fall_transition) in ns; e.g. char.simulate_arc_points bound to
# the corner's models (see char_simulator)
Simulator = Callable[[str, TimingArc, list[tuple[float, float]]],
                     list[tuple[float, float, float, float]]]

KEYS = (("delay_rise", 0), ("delay_fall", 1), ("slew_rise", 2), ("slew_fall", 3))
TABLE_OF = {"delay_rise": "cell_rise", "delay_fall": "cell_fall",
            "slew_rise": "rise_transition", "slew_fall": "fall_transition"}


def _segment(grid: Sequence[float], x: float) -> int:
    """Index i of the segment [grid[i], grid[i+1]] used for x (ends extrapolate)."""
    for i in range(len(grid) - 1):
        if x <= grid[i + 1]:
            return i
    return len(grid) - 2


def bilinear(table, s: float, c: float) -> float:
    """Linear interpolation in both indices, as OpenSTA does inside a table."""
    i1, i2, v = table.index_1, table.index_2, table.values
    i, j = _segment(i1, s), _segment(i2, c)
    ts = (s - i1[i]) / (i1[i + 1] - i1[i])
    tc = (c - i2[j]) / (i2[j + 1] - i2[j])
    return ((1 - ts) * (1 - tc) * v[i][j] + ts * (1 - tc) * v[i + 1][j]
            + (1 - ts) * tc * v[i][j + 1] + ts * tc * v[i + 1][j + 1])


class OffGridError(BadInput, ValueError):
    pass


def _between(v: float, grid: Sequence[float]) -> bool:
    lv = math.log(v)
    for a, b in zip(grid, grid[1:]):
        la, lb = math.log(a), math.log(b)
        if la < lv < lb:
            gap = lb - la
            return (lv - la) > OFFGRID_MARGIN * gap and (lb - lv) > OFFGRID_MARGIN * gap
    return False


def _positive(index_1: Sequence[float], index_2: Sequence[float]) -> None:
    if min(index_1) <= 0 or min(index_2) <= 0:
        raise OffGridError("grid indices must be positive (log spacing)")


def snap(v: float, grid: Sequence[float]) -> float:
    """v moved to the nearest odd 32nd (log space, 3/32 .. 29/32) of the grid
    interval it lies strictly inside (the constants above say why)."""
    lv = math.log(v)
    for a, b in zip(grid, grid[1:]):
        la, lb = math.log(a), math.log(b)
        if la < lv < lb:
            u = (lv - la) / (lb - la) * SNAP_STEPS
            k = min(SNAP_HI, max(SNAP_LO, 2 * math.floor(u / 2) + 1))
            return math.exp(la + (lb - la) * k / SNAP_STEPS)
    raise OffGridError(f"{v:g} is not strictly inside the grid {list(grid)}")


def offgrid_points(index_1: Sequence[float], index_2: Sequence[float],
                   fractions=OFFGRID_FRACTIONS) -> list[tuple[float, float]]:
    """The fixed points for one table grid, each verified strictly off the grid and
    then placed on an odd 32nd of its interval (snap)."""
    _positive(index_1, index_2)
    pts = []
    for f1, f2 in fractions:
        s = index_1[0] * (index_1[-1] / index_1[0]) ** f1
        c = index_2[0] * (index_2[-1] / index_2[0]) ** f2
        if not (_strictly_inside(s, index_1) and _strictly_inside(c, index_2)):
            raise OffGridError(f"point ({s:g}, {c:g}) from fractions ({f1}, {f2}) is not "
                               f"strictly between grid points of {list(index_1)} / "
                               f"{list(index_2)}")
        pts.append((snap(s, index_1), snap(c, index_2)))
    return pts


def _strictly_inside(v: float, grid: Sequence[float]) -> bool:
    """Inside the span and on no grid point (PROBE_REL): a point on one is a slip."""
    return grid[0] < v < grid[-1] and all(abs(v / g - 1) >= PROBE_REL for g in grid)


def review_points(cell: str, related_pin: str, index_1: Sequence[float],
                  index_2: Sequence[float], review=REVIEW_POINTS
                  ) -> tuple[list[tuple[float, float]], list[tuple[float, float]]]:
    """The review points of `cell` (full name) from `related_pin` for one table grid:
    (those inside its span, each on no grid point and placed on an odd 32nd of its
    interval (snap); those outside it on either index, where OpenSTA would extrapolate:
    not run, named by the caller). OffGridError: a review point on a grid point."""
    _positive(index_1, index_2)
    inside, outside = [], []
    for pt in review.get((cell, related_pin), ()):
        s, c = pt.slew_ns, pt.load_pf
        if not (index_1[0] < s < index_1[-1] and index_2[0] < c < index_2[-1]):
            outside.append((s, c))
        elif _strictly_inside(s, index_1) and _strictly_inside(c, index_2):
            inside.append((snap(s, index_1), snap(c, index_2)))
        else:
            raise OffGridError(f"{cell} {related_pin}: review point ({s:g} ns, {c:g} pF) "
                               f"is not strictly between grid points of {list(index_1)} / "
                               f"{list(index_2)}")
    return inside, outside


def arc_points(cell: str, related_pin: str, index_1: Sequence[float],
               index_2: Sequence[float], fractions=OFFGRID_FRACTIONS, review=REVIEW_POINTS
               ) -> tuple[list[tuple[float, float, str]], list[tuple[float, float]]]:
    """One arc's points for its table grid: [(slew ns, load pF, FRACTION or REVIEW)],
    the fixed fractions first, and the review points outside the table's span."""
    inside, outside = review_points(cell, related_pin, index_1, index_2, review)
    return ([(s, c, FRACTION) for s, c in offgrid_points(index_1, index_2, fractions)]
            + [(s, c, REVIEW) for s, c in inside]), outside


@dataclass
class OffGridPoint:
    cell: str
    related_pin: str
    pin: str
    slew_ns: float
    load_pf: float
    sta: dict[str, float]          # delay_rise, delay_fall, slew_rise, slew_fall (ns)
    direct: dict[str, float]
    gates: list[gates.GateResult]
    table: dict[str, float] = None           # our own bilinear interpolation of the table
    point_ratio: dict[str, float] = None     # |sta - direct| / max(5 %, 2 ps): reported
    sense: str = ""                          # one sense's group(s) alone; "": the pair
    when: str = ""                           # one `when` group alone (its sense above)
    source: str = FRACTION                   # FRACTION or REVIEW (offgrid_points)


@dataclass
class OffGridResult:
    liberty: Path
    points: list[OffGridPoint]
    # review points not run: (cell, related_pin, slew ns, load pF) outside their table
    review_outside: list[tuple[str, str, float, float]] = field(default_factory=list)

    @property
    def results(self) -> list[gates.GateResult]:
        return [g for p in self.points for g in p.gates]

    def _none(self, what: str) -> OffGridError:
        return OffGridError(f"{self.liberty}: no off-grid points were checked, so no {what}")

    @property
    def worst(self) -> gates.GateResult:
        """The largest gate value (units of its allowed error); none checked: OffGridError."""
        if not self.results:
            raise self._none("worst")
        return max(self.results, key=lambda g: g.value)

    @property
    def ok(self) -> bool:
        return all(g.ok for g in self.results)

    def worst_of_point_bound(self) -> float:
        """The largest |OpenSTA - direct| over every point and value, in units of the
        specification's point bound max(5 %, 2 ps)."""
        got = [v for p in self.points for v in (p.point_ratio or {}).values()]
        if not got:
            raise self._none("worst of the point bound")
        return max(got)

    def review_results(self) -> list[dict]:
        """Each review point's result (offgrid_points), the pair and each group."""
        out = []
        for p in self.points:
            if p.source != REVIEW:
                continue
            label = (f" group when {p.when}" if p.when else
                     f" {p.sense} group" if p.sense else "")
            out.append({"where": f"{p.cell} {p.related_pin}->{p.pin}{label} slew "
                                 f"{p.slew_ns:.5g} ns load {p.load_pf:.5g} pF",
                        "cell": p.cell, "related_pin": p.related_pin, "pin": p.pin,
                        "when": p.when, "sense": p.sense, "slew_ns": p.slew_ns,
                        "load_pf": p.load_pf,
                        "of_point_bound": max((p.point_ratio or {}).values(),
                                              default=math.nan),
                        # per value: the library (OpenSTA) against the direct run, ns
                        "values_ns": {k: {"library": p.sta[k], "direct": p.direct[k],
                                          "of_point_bound": (p.point_ratio or {}).get(k)}
                                      for k in p.sta},
                        "ok": all(g.ok for g in p.gates)})
        return out

    def summary(self) -> dict:
        """The section's figures; no point checked: OffGridError (never a worst of 0)."""
        w = self.worst
        rel = [abs(p.sta[k] - p.direct[k]) / abs(p.direct[k]) for p in self.points
               for k in p.sta if p.direct[k]]
        return {"liberty": str(self.liberty), "points": len(self.points),
                "checks": len(self.results), "ok": self.ok,
                "worst": {"where": w.where, "ratio_of_allowed": w.value},
                "worst_of_point_bound": self.worst_of_point_bound(),
                "worst_rel_error_vs_direct": max(rel, default=math.nan),
                "worst_by_cell": self.worst_by_cell(),
                "review_points": self.review_results(),
                "review_points_outside_table": [
                    {"cell": c, "related_pin": rp, "slew_ns": s, "load_pf": ld}
                    for c, rp, s, ld in self.review_outside],
                "misses": [str(g) for g in self.results if not g.ok]}

    def worst_by_cell(self) -> dict[str, dict[str, float]]:
        """Per cell: the worst |OpenSTA - direct| in units of the specification's point
        bound max(5 %, 2 ps) over all its points, and over its review points alone
        (`review_of_point_bound`, a cell with review points only). No point checked:
        OffGridError."""
        if not self.points:
            raise self._none("worst by cell")
        out: dict[str, dict[str, float]] = {}
        for p in self.points:
            vals = list((p.point_ratio or {}).values())
            w = out.setdefault(p.cell, {"of_point_bound": -math.inf})
            w["of_point_bound"] = max([w["of_point_bound"]] + vals)
            if p.source == REVIEW:
                w["review_of_point_bound"] = max([w.get("review_of_point_bound",
                                                        -math.inf)] + vals)
        return out


def _nanmax(values) -> float:
    """The largest of the finite values (NaN: none)."""
    got = [v for v in values if not math.isnan(v)]
    return max(got) if got else math.nan


def _keys(arcs: list[TimingArc]) -> list[str]:
    """The values a set of groups holds tables for (hd: all four)."""
    return [key for key, _ in KEYS if any(getattr(a, TABLE_OF[key]) is not None
                                          for a in arcs)]


def _point(cell: str, rp: str, pin: str, sense: str, s: float, c: float, have: dict,
           arcs: list[TimingArc], direct: dict, when: str = "",
           source: str = FRACTION) -> OffGridPoint:
    """OpenSTA's values at one point against our interpolation of the tables of `arcs`
    (the largest) and against the direct runs (the largest); each value the groups
    hold a table for (a group of one Q edge: that edge's two)."""
    keys = _keys(arcs)
    table = {key: _nanmax(bilinear(getattr(a, TABLE_OF[key]), s, c) for a in arcs
                          if getattr(a, TABLE_OF[key]) is not None) for key in keys}
    have = {key: have[key] for key in keys}
    direct = {key: direct[key] for key in keys}
    label = (f" group when {when}" if when else f" {sense} group" if sense else "")
    label += " review point" if source == REVIEW else ""
    res = []
    for key in keys:
        where = f"{cell} {rp}->{pin} {key}{label} slew {s:.5g} ns load {c:.5g} pF"
        # OpenSTA reads and interpolates our table as written (float32 noise only)
        res.append(gates.point(have[key], table[key], where + " (sta vs table)"))
        # the interpolated value against the direct run: the point bound
        res.append(gates.interpolated(have[key], direct[key], where))
    ratio = {key: gates.point(have[key], direct[key], "").value for key in keys}
    return OffGridPoint(cell, rp, pin, s, c, have, direct, res, table, ratio, sense, when,
                        source)


def _max_rows(rows_per_arc: list[list[tuple]], k: int) -> dict[str, float]:
    """The largest of the groups' direct values at point k (a NaN, the edge a flop's
    `when` group does not make, skipped)."""
    return {key: _nanmax(rows[k][i] for rows in rows_per_arc) for key, i in KEYS}


def when_groups(cell: CellChar) -> dict[tuple[str, str], list]:
    """The pairs held group by group through their `when` (module doc), each as its
    groups in the cell's order (refarcs.Group, index = position in the pair, states
    the reference's reading of the `when`). Only combinational pairs of several
    groups that each have a `when`; a pair whose groups share a state is left out
    (refarcs' rule). hd (no `when`) has none, and no state is derived for it."""
    from wacor.signoff.refs import refarcs
    inputs = [p.name for p in cell.pins if p.direction == "input"]
    funcs = {p.name: p.function for p in cell.pins if p.direction == "output"}
    out = {}
    for (rp, pin), arcs in arc_groups(cell).items():
        if len(arcs) < 2 or not all(a.when and a.timing_type == "combinational"
                                    for a in arcs):
            continue
        if not funcs.get(pin):
            raise OffGridError(f"{cell.name}: output {pin} has no function")
        groups = [refarcs.Group(n, rp, pin, a.timing_sense, a.when,
                                refarcs.group_states(funcs[pin], rp, inputs,
                                                     a.timing_sense, a.when))
                  for n, a in enumerate(arcs)]
        if refarcs.held_by_when(groups):
            out[(rp, pin)] = groups
    return out


def _group_points(liberty: Path, cell: CellChar, multi: dict, direct: dict,
                  work_dir: Path, whens: dict) -> list[OffGridPoint]:
    """Each group alone, as OpenSTA reads it (refsta: the pair's other edges
    disabled), against the direct runs of that group and its own tables: a pair in
    `whens` group by group, each through the OpenSTA edge of its `when`; any other
    pair of several timing senses (hd's xor2, mux2 S) sense by sense."""
    from wacor.signoff.refs import refarcs, refsta
    queries, meta = [], []
    for (rp, pin), pts in multi.items():
        for k, (s, c, src) in enumerate(pts):
            queries.append(refsta.Query(rp, pin, s, s, c))
            meta.append((rp, pin, k, s, c, src))
    inputs = [p.name for p in cell.pins if p.direction == "input"]
    outputs = [p.name for p in cell.pins if p.direction == "output"]
    got = refsta.query_cell(liberty, cell.name, inputs, outputs, queries, work_dir)
    out = []
    for (rp, pin, k, s, c, src), ans in zip(meta, got.answers):
        arcs = [a for a in cell.arcs if (a.related_pin, a.pin) == (rp, pin)]
        if (rp, pin) in whens:
            for n, ga in enumerate(refarcs.match_groups(cell.name, whens[(rp, pin)], ans)):
                have = {key: getattr(ga, key) for key, _ in KEYS}
                out.append(_point(cell.name, rp, pin, arcs[n].timing_sense, s, c, have,
                                  [arcs[n]], _max_rows([direct[(rp, pin)][n]], k),
                                  when=arcs[n].when, source=src))
            continue
        for sense in dict.fromkeys(a.timing_sense for a in arcs):
            mine = [n for n, a in enumerate(arcs) if a.timing_sense == sense]
            have = {key: max((getattr(g, key) for g in ans.groups if g.sense == sense),
                             default=math.nan) for key, _ in KEYS}
            out.append(_point(cell.name, rp, pin, sense, s, c, have, [arcs[n] for n in mine],
                              _max_rows([direct[(rp, pin)][n] for n in mine], k),
                              source=src))
    return out


CLOCKED = ("rising_edge", "falling_edge")


def flop_when_groups(cell: CellChar) -> dict[tuple[str, str], list[TimingArc]]:
    """A flop's CLK->Q pairs held group by group (module doc): several clocked groups,
    each with a `when`, no two the same condition (the reference's evaluator)."""
    from wacor.signoff.refs import refarcs
    out = {}
    for pair, arcs in arc_groups(cell).items():
        if len(arcs) < 2 or not all(a.when and a.timing_type in CLOCKED for a in arcs):
            continue
        if any(refarcs.same_condition(a.when, b.when) for n, a in enumerate(arcs)
               for b in arcs[n + 1:]):
            continue
        out[pair] = arcs
    return out


_EDGE_ROW = re.compile(r"C (\S+) (\S+) \S+ -> \S+ .*?Clk to Q ?(.*)")


def _sta_number(word: str, line: str) -> float:
    """An OpenSTA value in ps as ns; -INF (an edge the group does not have) as NaN."""
    if word == "-INF":
        return math.nan
    try:
        v = float(word)
    except ValueError:
        v = math.nan
    if not math.isfinite(v):
        raise OffGridError(f"OpenSTA ref_query: not a number {word!r} in {line!r}")
    return v / 1e3


def flop_edge_answers(liberty: Path, cell: CellChar, queries: list, work_dir: Path
                      ) -> list[list[tuple[str, dict[str, float]]]]:
    """Per query (refsta.Query) OpenSTA's answer for each CLK->Q edge alone:
    [(its condition, {delay_rise, delay_fall, slew_rise, slew_fall} ns, NaN for the
    Q edge it has no tables for)], from the reference's own query (ref_query.tcl;
    refsta.query_cell reads no -INF, which a group of one Q edge answers)."""
    from wacor.signoff.refs import refsta
    from wacor.signoff.tools.sta import run_script
    work_dir = Path(work_dir)
    out_file = work_dir / "ref_query.txt"
    if out_file.exists():
        out_file.unlink()
    inputs = [p.name for p in cell.pins if p.direction == "input"]
    outputs = [p.name for p in cell.pins if p.direction == "output"]
    net = refsta.one_cell_verilog(cell.name, inputs, outputs, work_dir / "ref_one_cell.v")
    run_script(refsta.QUERY_TCL, {
        "ref_lib": str(Path(liberty).resolve()), "ref_netlist": str(net),
        "ref_inputs": inputs, "ref_out": str(out_file),
        "ref_queries": [[q.related_pin, q.pin, q.rise_slew_ns * 1e3, q.fall_slew_ns * 1e3,
                         q.load_pf * 1e3] for q in queries]}, work_dir)
    answers: list[list] = []
    for line in out_file.read_text().splitlines():
        w = line.split()
        if w and w[0] == "Q" and len(w) == 8:
            answers.append([])
        elif w and w[0] == "G" and len(w) == 8 and answers:
            answers[-1].append(["", {k: _sta_number(x, line) for (k, _), x in
                                     zip(KEYS, w[4:8])}])
        elif w and w[0] == "C" and answers and answers[-1]:
            m = _EDGE_ROW.fullmatch(line.strip())
            q = queries[len(answers) - 1]
            if not m or (m.group(1), m.group(2)) != (q.related_pin, q.pin):
                raise OffGridError(f"OpenSTA ref_query: not a clock-to-output edge: {line!r}")
            answers[-1][-1][0] = m.group(3).strip()
        elif not (w and w[0] == "CAP"):
            raise OffGridError(f"OpenSTA ref_query: cannot read {line!r}")
    if len(answers) != len(queries):
        raise OffGridError(f"OpenSTA ref_query: {len(answers)} answers for {len(queries)} "
                           f"queries ({out_file})")
    return [[tuple(g) for g in a] for a in answers]


def _flop_group_points(liberty: Path, cell: CellChar, multi: dict, direct: dict,
                       work_dir: Path, groups: dict) -> list[OffGridPoint]:
    """Each `when` group of a flop's CLK->Q pair alone (module doc): OpenSTA's edge
    whose condition is the group's `when` against the group's own direct runs and its
    own tables."""
    from wacor.signoff.refs import refarcs, refsta
    queries, meta = [], []
    for (rp, pin), pts in multi.items():
        for k, (s, c, src) in enumerate(pts):
            queries.append(refsta.Query(rp, pin, s, s, c))
            meta.append((rp, pin, k, s, c, src))
    out = []
    for (rp, pin, k, s, c, src), edges in zip(meta, flop_edge_answers(liberty, cell, queries,
                                                                      work_dir)):
        arcs = groups[(rp, pin)]
        if len(edges) != len(arcs):
            raise OffGridError(f"{cell.name} {rp}->{pin}: OpenSTA has {len(edges)} edges "
                               f"for {len(arcs)} timing groups")
        for n, a in enumerate(arcs):
            hits = [v for cond, v in edges if refarcs.same_condition(a.when, cond)]
            if len(hits) != 1:
                raise OffGridError(f"{cell.name} {rp}->{pin}: the group when {a.when!r} "
                                   f"matches {len(hits)} OpenSTA edges (conditions "
                                   f"{[cond for cond, _ in edges]})")
            out.append(_point(cell.name, rp, pin, a.timing_sense, s, c, hits[0], [a],
                              _max_rows([direct[(rp, pin)][n]], k), when=a.when,
                              source=src))
    return out


def check_offgrid(liberty: Path, simulate: Simulator, work_dir: Path,
                  cells: list[str] | None = None,
                  fractions=OFFGRID_FRACTIONS, review=REVIEW_POINTS) -> OffGridResult:
    """OpenSTA's interpolated values from `liberty` vs `simulate` at the fixed points.

    The arcs and grids are read back from the library itself; `cells` limits the
    check to those cells (full names); `fractions` the points to those fixed fractions
    and `review` the review points to those (a test's fewer runs; sign-off: all, at
    every corner: the review points are keyed by cell and related pin, not corner).
    `simulate` is called once per timing group, with each pair's points (arc_points);
    a simulate with a `prefetch` (reference_simulator) is first given every call's
    points at once, so it can batch a library's points together.
    Each pair (related_pin, pin) as OpenSTA combines its groups (the largest, sta's
    cell_timing) against the largest of its groups' direct runs; a pair of `when`
    groups (when_groups: hdll) also each group alone (OffGridPoint.when, .sense its
    declared sense) against its own direct runs and tables; any other pair whose
    groups have several timing senses (hd's xor2 A/B, mux2 S) each sense's group(s)
    alone (OffGridPoint.sense); a flop's CLK->Q pair of `when` groups
    (flop_when_groups: hdll's sdfxtp_1) each group alone through its OpenSTA edge on
    the values it has tables for (OffGridPoint.when). RefError: a pair's OpenSTA edges
    and `when` groups do not pair one to one by condition, or a `when` holds in no
    sensitising state (OffGridError for a flop's pair).
    """
    from wacor.signoff.tools import sta

    liberty = Path(liberty)
    lib_cells: list[CellChar] = read_back(liberty).cells
    if cells is not None:
        missing = set(cells) - {c.name for c in lib_cells}
        if missing:
            raise OffGridError(f"{liberty}: no cells {sorted(missing)}")
        lib_cells = [c for c in lib_cells if c.name in cells]
    out: list[OffGridPoint] = []
    outside: list[tuple[str, str, float, float]] = []
    points_of = {cell.name: _pair_points(cell, fractions, review) for cell in lib_cells}
    prefetch = getattr(simulate, "prefetch", None)
    if prefetch is not None:     # every point of the library in one set of batches
        prefetch([(cell.name, a, [(s, c) for s, c, _ in points_of[cell.name][pair][0]])
                  for cell in lib_cells for pair, arcs in arc_groups(cell).items()
                  for a in arcs])
    for cell in lib_cells:
        groups = arc_groups(cell)
        whens, fwhens = when_groups(cell), flop_when_groups(cell)
        queries, meta, direct, multi, fmulti = [], [], {}, {}, {}
        for (rp, pin), arcs in groups.items():
            pts, away = points_of[cell.name][(rp, pin)]
            outside += [(cell.name, rp, s, c) for s, c in away]
            direct[(rp, pin)] = [simulate(cell.name, a, [(s, c) for s, c, _ in pts])
                                 for a in arcs]
            if (rp, pin) in fwhens:
                fmulti[(rp, pin)] = pts
            elif (rp, pin) in whens or len({a.timing_sense for a in arcs}) > 1:
                multi[(rp, pin)] = pts
            for k, (s, c, src) in enumerate(pts):
                queries.append(sta.ArcQuery(rp, pin, s, s, c))
                meta.append((rp, pin, s, c, src, _max_rows(direct[(rp, pin)], k)))
        inputs = [p.name for p in cell.pins if p.direction == "input"]
        outputs = [p.name for p in cell.pins if p.direction == "output"]
        clock = next((p.name for p in cell.pins if p.clock), "")
        got = sta.cell_timing(liberty, cell.name, inputs, outputs, queries,
                              Path(work_dir) / cell.name, clock=clock)
        for (rp, pin, s, c, src, ref), val in zip(meta, got.values):
            have = {key: getattr(val, key) for key, _ in KEYS}
            out.append(_point(cell.name, rp, pin, "", s, c, have, groups[(rp, pin)], ref,
                              source=src))
        if multi:
            out += _group_points(liberty, cell, multi, direct,
                                 Path(work_dir) / cell.name / "groups", whens)
        if fmulti:
            out += _flop_group_points(liberty, cell, fmulti, direct,
                                      Path(work_dir) / cell.name / "flop_groups", fwhens)
    return OffGridResult(liberty, out, outside)


def _pair_points(cell: CellChar, fractions, review) -> dict[tuple[str, str], tuple]:
    """Each pair's (arc_points, review points outside its table) on the union of its
    tables' indices (the adaptive index gives each output edge its own lines): a point
    strictly inside an interval of the union lies on no line of any of its tables."""
    groups = arc_groups(cell)
    _review_pins_exist(cell, groups, review)
    out = {}
    for (rp, pin), arcs in groups.items():
        tabs = [t for a in arcs for t in (a.cell_rise, a.cell_fall, a.rise_transition,
                                          a.fall_transition) if t is not None]
        if not any(t is not None for a in arcs for t in (a.cell_rise, a.cell_fall)):
            raise OffGridError(f"{cell.name} {rp}->{pin}: no cell_rise or cell_fall table")
        ends = {(t.index_1[0], t.index_1[-1], t.index_2[0], t.index_2[-1]) for t in tabs}
        if len(ends) != 1:
            raise OffGridError(f"{cell.name} {rp}->{pin}: its tables do not span one grid "
                               f"({sorted(ends)})")
        idx_1 = sorted({x for t in tabs for x in t.index_1})
        idx_2 = sorted({x for t in tabs for x in t.index_2})
        pts = arc_points(cell.name, rp, idx_1, idx_2, fractions, review)
        _off_probes(cell.name, rp, pts[0], [p for a in arcs for p in a.probes])
        out[(rp, pin)] = pts
    return out


def _off_probes(cell: str, related_pin: str, pts, probes) -> None:
    """Unseen means unseen: no point may lie on a probe the adaptive index simulated
    (wacor.char.refine; recorded on the arc) to judge the tables (OffGridError)."""
    for s, c, _ in pts:
        for ps, pc in probes:
            if abs(s / ps - 1) < PROBE_REL and abs(c / pc - 1) < PROBE_REL:
                raise OffGridError(f"{cell} {related_pin}: unseen point ({s:g} ns, {c:g} pF) "
                                   f"is a probe of the adaptive index ({ps:g}, {pc:g})")


def _review_pins_exist(cell: CellChar, groups: dict, review) -> None:
    """A review point keyed to a related pin the cell has no arc from would never run:
    a slip in the table, refused (OffGridError)."""
    pins = {rp for rp, _ in groups}
    bad = sorted(rp for name, rp in review if name == cell.name and rp not in pins)
    if bad:
        raise OffGridError(f"{cell.name}: review points from related pin(s) {bad}, but "
                           f"the cell has arcs from {sorted(pins)} only")


def char_simulator(models_include: Path | str, netlist_kind: str, header, work_dir: Path,
                   **kwargs) -> Simulator:
    """A Simulator from wacor.char.simulate_arc_points for one corner's models."""
    from wacor.char.stage import simulate_arc_points

    def simulate(cell: str, arc: TimingArc, points: list[tuple[float, float]]):
        return simulate_arc_points(cell, arc, points, models_include, netlist_kind,
                                   Path(work_dir), header, **kwargs)
    return simulate
