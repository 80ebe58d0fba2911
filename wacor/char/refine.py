"""The adaptive table index (issue 17): the kit's index points kept, lines added between
them where a table's own bilinear interpolation misses a fraction of the specification's
point bound. Pure functions; the char stage runs the rounds (wacor.char.rounds).

The rule, for one pin pair of one cell (every timing group and sensitising state of it,
every written corner of the library: all their tables share one index, so every
corner's Liberty carries the same grid for the pair):
* Round 0 simulates the kit's grid (the table's index) and the centre of each of its
  cells: the linear midpoint of the slew interval and of the load interval (a probe,
  never written).
* A probe is judged in the cell it lies in (or on the edge of): its share of the point
  bound between the direct value and the bilinear reading of the cell's four corners
  (what OpenSTA does), in every one of the pair's tables at every corner. A probe above
  REFINE_FRACTION of the bound:
  - on a line of one axis (an edge midpoint) tells a bend along the other axis: that
    axis gets a line through the probe;
  - at a cell's centre tells that the cell bends, not along which axis (the two axes'
    bows add up there): its four edge midpoints are probed in the next round, and when
    none of them is above the fraction, the cell is split on both axes.
* Each round simulates every new point of the grid (a new line at every existing point
  of the other axis) and the centre of each part of a cell whose probe was above the
  fraction; a cell that a new line merely crosses is not probed again (its old centre
  lies on the new line and is judged there along the other axis). The rounds stop when
  no probe is above the fraction, or at a count limit: MAX_ROUNDS rounds after round 0
  or MAX_ADDED lines added to an axis; the probes still above it then stand by name in
  Refinement.unmet (logged, and in char/refine.json), never a silent stop.

Decided from measurement (the default job's fitted models, 100 dies, seed 1):
* dense direct lines through eight arcs (hd inv_8 A, a21oi_1 B1, nand3_1 A, o22ai_1 B2,
  xor2_1 B, mux2_1 S; hdll inv_8 A, a21oi_1 B1; tt and epFS; 8 points a kit interval on
  four lines of each axis): the kit's grid reads up to 2.1x the point bound along slew
  (the falling delay between the last two slews at small loads) and 4.4x along load
  (inv_8's falling delay at the largest slews);
* this rule on hd inv_8, a21oi_1 and nand3_1 at tt and epFS, against those lines: at a
  fraction of 0.5, a21oi_1 and nand3_1 ended at 13x13 to 13x16 (worst 0.39 of the bound
  on the lines) and inv_8 stopped at a limit of 10 lines (1.57); at 0.75 every pair
  ended within the limits, 9x9 to 14x16, worst 0.68 of the bound on the lines, in 4.4x
  the points of the kit's grid for these three cells (7,768 against 1,764). 0.75 leaves
  a quarter of the bound for the difference between a probe's place and an unseen
  point's.

The probes and lines are linear midpoints of (parts of) the geometric kit intervals;
sign-off places each unseen point (its fixed fractions and review points) on an odd 32nd,
in log space, of the written interval it lies in, which no line and no probe of this
rule can be (wacor.signoff.offgrid.snap), and refuses a point on a recorded probe;
tests/test_unseen.py holds both on grids this rule grows.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field

from wacor.core import gates

REFINE_FRACTION = 0.75  # of the specification's point bound (gates.point)
MAX_ROUNDS = 6          # rounds of splitting after round 0
MAX_ADDED = 16          # lines added to one axis of one arc group


class RefineError(ValueError):
    pass


def midpoint(a: float, b: float) -> float:
    """The linear midpoint of an interval: where a cell is probed and split."""
    return (a + b) / 2.0


def centres(slews: list[float], loads: list[float]) -> list[tuple[float, float]]:
    """The centre of every cell of the grid, slew-major."""
    return [(midpoint(a, b), midpoint(c, d))
            for a, b in zip(slews, slews[1:]) for c, d in zip(loads, loads[1:])]


def cell_of(slews: list[float], loads: list[float], s: float, c: float
            ) -> tuple[int, int]:
    """The cell (i, j) that holds (s, c) (a point on a line between two cells: the
    first; the bilinear reading along a line is the same from either side)."""
    i = next((k for k in range(len(slews) - 1) if slews[k] <= s <= slews[k + 1]), None)
    j = next((k for k in range(len(loads) - 1) if loads[k] <= c <= loads[k + 1]), None)
    if i is None or j is None or (s in slews and c in loads):
        raise RefineError(f"({s:g}, {c:g}) is inside no cell of {slews} x {loads}")
    return i, j


def bilinear_cell(v00: float, v10: float, v01: float, v11: float,
                  ts: float, tc: float) -> float:
    """Bilinear reading inside one cell: v<i><j> at its corners, ts/tc in [0, 1]."""
    return ((1 - ts) * (1 - tc) * v00 + ts * (1 - tc) * v10
            + (1 - ts) * tc * v01 + ts * tc * v11)


def share_of_bound(value_ns: float, reference_ns: float) -> float:
    """|value - reference| over the specification's point bound at the reference."""
    return gates.point(value_ns, reference_ns, "refine").value


def cell_error(slews, loads, table, i: int, j: int, s: float, c: float, v: float
               ) -> float:
    """The share of the bound by which the bilinear reading of cell (i, j) of `table`
    ([slew][load] values on slews x loads) misses the direct value v at (s, c)."""
    ts = (s - slews[i]) / (slews[i + 1] - slews[i])
    tc = (c - loads[j]) / (loads[j + 1] - loads[j])
    got = bilinear_cell(table[i][j], table[i + 1][j], table[i][j + 1], table[i + 1][j + 1],
                        ts, tc)
    return share_of_bound(got, v)


@dataclass
class Probe:
    """One centre's worst table: its share of the bound and where (for the log)."""
    slew: float
    load: float
    share: float
    where: str


@dataclass
class Refinement:
    """One arc group's grid as the rule grows it."""
    kit_slews: list[float]
    kit_loads: list[float]
    slews: list[float] = field(default_factory=list)
    loads: list[float] = field(default_factory=list)
    probed: list[tuple[float, float]] = field(default_factory=list)
    rounds: int = 0
    unmet: list[Probe] = field(default_factory=list)   # cells above the fraction at a limit

    def __post_init__(self):
        for name, idx in (("slews", self.kit_slews), ("loads", self.kit_loads)):
            if len(idx) < 2 or any(b <= a for a, b in zip(idx, idx[1:])):
                raise RefineError(f"kit {name} {idx}: need at least two, increasing")
        self.slews = self.slews or list(self.kit_slews)
        self.loads = self.loads or list(self.kit_loads)
        if not self.probed:
            self.probed = centres(self.slews, self.loads)

    def added(self) -> tuple[int, int]:
        return len(self.slews) - len(self.kit_slews), len(self.loads) - len(self.kit_loads)

    def grid_points(self) -> list[tuple[float, float]]:
        return [(s, c) for s in self.slews for c in self.loads]

    def points(self) -> list[tuple[float, float]]:
        """Every point simulated so far: the grid and the probes."""
        return self.grid_points() + list(self.probed)


def judge(ref: Refinement, tables: list[tuple[str, list[list[float]]]],
          probe_values: list[tuple[str, dict[tuple[float, float], float]]],
          fraction: float = REFINE_FRACTION) -> list[Probe]:
    """Every probe above `fraction` of the bound in any table: tables are (name,
    [slew][load] values on ref.slews x ref.loads), probe_values (name, {probe: value})
    in the same order (one pair per table and corner)."""
    worst: dict[tuple[float, float], Probe] = {}
    for (name, tab), (pname, pv) in zip(tables, probe_values):
        if name != pname:
            raise RefineError(f"table {name} paired with probes of {pname}")
        for (s, c) in ref.probed:
            i, j = cell_of(ref.slews, ref.loads, s, c)
            if (s, c) not in pv:
                raise RefineError(f"{name}: probe ({s:g}, {c:g}) has no direct value")
            e = cell_error(ref.slews, ref.loads, tab, i, j, s, c, pv[(s, c)])
            if not math.isfinite(e):
                raise RefineError(f"{name}: probe ({s:g}, {c:g}) is not finite")
            if e > fraction and e > worst.get((s, c), Probe(s, c, -1, "")).share:
                worst[(s, c)] = Probe(s, c, e, name)
    return [worst[k] for k in sorted(worst)]


def split(ref: Refinement, above: list[Probe], max_rounds: int = MAX_ROUNDS,
          max_added: int = MAX_ADDED) -> list[tuple[float, float]]:
    """One round of the rule on the probes above the fraction; returns the new points to
    simulate ([] when nothing is to do). A probe on a line of one axis tells a bend along
    the other: that axis gets a line through it. A cell's centre tells only that the
    cell bends: its four edge midpoints are probed first (the next round), and when none
    of them is above the fraction (the two axes' bows add up at the centre) the cell is
    split on both axes. At a limit nothing is done and the probes stand in ref.unmet."""
    if not above:
        return []
    have = set(ref.probed)
    tagged = {(p.slew, p.load) for p in above}
    new_s, new_c, ask = set(), set(), set()
    for p in above:
        on_s, on_c = p.slew in ref.slews, p.load in ref.loads
        if on_s and on_c:
            raise RefineError(f"({p.slew:g}, {p.load:g}) is a grid point, not a probe")
        if on_s:
            new_c.add(p.load)
        elif on_c:
            new_s.add(p.slew)
        else:
            i, j = cell_of(ref.slews, ref.loads, p.slew, p.load)
            edges = [(p.slew, ref.loads[j]), (p.slew, ref.loads[j + 1]),
                     (ref.slews[i], p.load), (ref.slews[i + 1], p.load)]
            missing = [e for e in edges if e not in have]
            if missing:
                ask |= set(missing)
            elif not tagged & set(edges):
                new_s.add(p.slew)
                new_c.add(p.load)
    n_s, n_c = ref.added()
    if (ref.rounds >= max_rounds or n_s + len(new_s) > max_added
            or n_c + len(new_c) > max_added):
        ref.unmet = list(above)
        return []
    if not (new_s or new_c or ask):
        return []     # every bent centre waits for an edge probe that is above: done there
    old = set(ref.grid_points()) | have
    ref.slews = sorted(ref.slews + sorted(new_s))
    ref.loads = sorted(ref.loads + sorted(new_c))
    ref.rounds += 1
    grid = set(ref.grid_points())
    # the cells a probe above the fraction lay in (or on the edge of), split now: their
    # parts get centres. A cell that a new line crosses but whose own probe was within
    # the fraction is not probed again: its centre lies on the new line and reads there
    # as a probe of the other axis
    bad = [(p.slew, p.load) for p in above]
    fresh = set()
    for i in range(len(ref.slews) - 1):
        for j in range(len(ref.loads) - 1):
            a, b, c, d = ref.slews[i], ref.slews[i + 1], ref.loads[j], ref.loads[j + 1]
            if (a in new_s or b in new_s or c in new_c or d in new_c) and any(
                    _inside_parent(ref, s, l, a, b, c, d, new_s, new_c) for s, l in bad):
                fresh.add((midpoint(a, b), midpoint(c, d)))
    # a probe a new line passes through is no centre any more: it reads along that line
    # as a probe of the other axis (judged there, never written)
    ref.probed = sorted((have | fresh | ask) - grid)
    return sorted((grid | fresh | ask) - old)


def _inside_parent(ref: Refinement, s: float, l: float, a: float, b: float, c: float,
                   d: float, new_s: set, new_c: set) -> bool:
    """Whether probe (s, l) lay in (or on an edge of) the cell that [a, b] x [c, d] is a
    part of before the lines new_s, new_c were added."""
    lo_s = max([x for x in ref.slews if x <= a and x not in new_s], default=a)
    hi_s = min([x for x in ref.slews if x >= b and x not in new_s], default=b)
    lo_c = max([x for x in ref.loads if x <= c and x not in new_c], default=c)
    hi_c = min([x for x in ref.loads if x >= d and x not in new_c], default=d)
    return lo_s <= s <= hi_s and lo_c <= l <= hi_c
