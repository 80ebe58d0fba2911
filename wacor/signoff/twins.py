"""hd against hdll, arc by arc (issue #10 item 5): the twin cells' delay tables compared
at every corner, and each library's own corner shift (ep / tt) compared between them.

Pairing. A twin cell is the hdll cell of the hd cell's name (TWIN_OF for the flop). Both
sides are keyed by (related_pin, pin, timing_sense, timing_type), and each side's table
at a key is the latest (largest) of its groups at that key, value by value. That is the
rule Wacor writes hd by (char/combinational.latest_of_states: one group per kit group,
each table the latest of its sensitising states), so the latest over hdll's `when`
groups is the same quantity: hd's states of a key are exactly the union of hdll's
`when` states of that key for the six cells (nand3 one state; a21oi B1 three; o22ai
three per input; mux2 A0/A1 two each; xor2 and mux2 S one per sense, which hd splits
by timing_sense as hdll does). Per-state pairing would need hd's states, which Liberty
does not carry; where hd has one state a key, the two rules coincide.

The flop. dfxtp_1's twin sdfxtp_1 is a D flop with SCE = 0 (TWIN_STATE; the kit's
test_cell: SCE is its test_scan_enable, the non-scan next_state D). hd's CLK->Q is one
rising_edge group of four tables, hdll's a group per `when` state holding one output
edge. Each hd table's twin is the latest, value by value, over the hdll groups of the
twin state holding that table (cell_rise: (D&!SCD&!SCE), (D&SCD&!SCE)): the rule
above. Clocked groups pair by (related_pin, pin, timing_type) whatever their sense; a
table held by one side only is a miss. hdll groups outside the twin state (SCE = 1)
and checks on pins hd has not (SCD, SCE) have no twin: listed, not a miss. The checks
(D setup/hold, CLK min_pulse_width) pair by (related_pin, pin, timing_type); they
cross zero, so their figures are differences in ps (hdll - hd; each library's ep - tt
and their difference), reported, not gated (no measured basis yet).

Grid. Both kits' tables share the input-slew index (0.01 .. 1.5 ns, its ends required
equal here; the slews compared are those both sides' tables hold, the kit's and any line
the adaptive index added on both, wacor.char.refine); loads run from 0.5 fF to each cell's own max_capacitance, which differ, so the
indices coincide only at the first load. The comparison grid of a twin table is the
shared slews times the loads of the side whose last load is the smaller (from its tt
table); the other side is interpolated linearly in load, as an STA tool reads a table
between its points, never extrapolated. A ratio is then what an STA tool would see on
the same net in both libraries. The interpolation error (a few % at worst between the
widest load steps, see gates.py on a21oi B1) enters ep and tt of one library with the
same weights, so it largely cancels in that library's shift.

Figures, per twin table and corner, over the comparison grid: ratio = hdll / hd;
shift = ep / tt of each library; disagreement d = shift_hdll / shift_hd - 1 (equal to
ratio_ep / ratio_tt - 1). A point counts at a corner only where all four values it
divides are at least MIN_VALUE_NS: a slow ramp into a strong cell gives delays near or
below zero (hd inv_8 cell_fall at 1.5 ns slew: -78 ps at tt), whose ratios mean nothing
(10 to 33 of the 3724 points a corner on the real files). The gate holds each ep
corner's worst median |d| over the twin tables to TWIN_SHIFT_LIMIT; a twin cell's arc
without its twin misses it too.
"""
from __future__ import annotations

import copy
import math
import re
import statistics
from dataclasses import dataclass, field

from wacor.core.errors import BadInput
from wacor.core.gates import GateResult
from wacor.core.records import CellChar, Table2D, TimingArc
from wacor.liberty.kitlib import DELAY_TABLES

HD, HDLL = "sky130_fd_sc_hd", "sky130_fd_sc_hdll"
TT = "tt"
CORNERS = ("tt", "epSS", "epFF", "epFS", "epSF")
TWIN_OF = {"dfxtp_1": "sdfxtp_1"}     # hd base name -> hdll base name, where not equal
GRID_REL_TOL = 1e-4                   # an index equals another to this (7 digits printed)
MIN_VALUE_NS = 0.005                  # figures only where every value divided is this

# Gate: each ep corner's worst (over twin tables) median over the grid of
# |shift_hdll / shift_hd - 1|. Measured (issue #10; hd: samples/ from the default job,
# hdll: the same job's settings for hdll, 100 dies, seed 1, the same fitted corner
# models to the digit; 76 twin tables, 6 cells, 19 arcs): worst epSS 0.0154 (mux2_1
# S->X neg cell_fall), epFF 0.0226 (inv_8 A->Y cell_fall), epFS 0.0220 (inv_8 A->Y
# cell_fall), epSF 0.0223 (a21oi_1 B1->Y cell_rise); the median table 0.008..0.014.
# Single points go far past (up to 3.3 at epFF, a21oi_1 A2->Y cell_fall at 1.5 ns slew,
# the smallest loads, where the delay is a few ps and its shift a small difference),
# hence the median. The limit is 1.33x the worst: it catches 300 of the 304 single
# mix-ups (each twin table's first hdll group written into hd at each ep corner); the
# four it cannot are nand3_1 C->Y cell_fall, whose twin tables differ by only 2.99 %
# at tt (at 0.035 it would miss 12 of 304, at 0.05 48). Linear interpolation in load,
# measured on hd's tables from twice the grid step, errs 0.06 % (median) and 1.5 %
# (95th percentile) on a shift. Those figures are the six combinational cells'. The
# flop's four CLK->Q twin tables (dfxtp_1 against sdfxtp_1's SCE = 0 groups) join the
# gate under the same limit; their shifts are not yet measured (hdll's flop is
# characterised at the kit's combined tt only). On the kits' own tt tables their tt gap
# |hdll/hd - 1| (median) is cell_rise 0.057, cell_fall 0.038, rise_transition 0.47,
# fall_transition 0.39, all past the limit, so a single flop mix-up is caught too
# (planted at epSF on scaled kit tables: |d| 0.054, 0.036, 0.32, 0.28).
TWIN_SHIFT_LIMIT = 0.03
# The hdll twin's state in which it is the hd cell (module docstring).
TWIN_STATE = {"sdfxtp_1": {"SCE": 0}}


class TwinError(BadInput, ValueError):
    """The two libraries' records do not line up (grids, corners, files)."""


@dataclass(frozen=True)
class ArcKey:
    cell: str                 # the hd cell's base name, e.g. nand3_1
    related_pin: str
    pin: str
    timing_sense: str
    timing_type: str = "combinational"

    def label(self) -> str:
        sense = {"positive_unate": "pos", "negative_unate": "neg"}.get(
            self.timing_sense, self.timing_sense)      # "" for a timing check
        kind = "" if self.timing_type == "combinational" else f" {self.timing_type}"
        return f"{self.cell} {self.related_pin}->{self.pin} {sense}{kind}".replace("  ", " ")


@dataclass
class Pairing:
    """One corner's twin arcs: key -> (hd groups, hdll groups)."""
    pairs: dict[ArcKey, tuple[list[TimingArc], list[TimingArc]]]
    unpaired: list[str]       # '<library> <arc>' of a twin cell with no twin arc
    no_twin: list[str]        # cells with no twin cell in the other library
    # a twin flop's timing checks (ArcKey, sense ""): key -> (hd, hdll), each
    # table -> {point (clock slew[, data slew]): value ns} (check_tables)
    checks: dict[ArcKey, tuple[dict, dict]] = field(default_factory=dict)
    # hdll groups outside the twin state and checks of pins hd has not: listed, no miss
    scan_only: list[str] = field(default_factory=list)
    # filled by twin_tables: the checks on the comparison points at every corner
    check_twins: list["TwinCheck"] = field(default_factory=list)


@dataclass
class TwinTable:
    """One twin table on its comparison grid (values row-major, slew-major)."""
    key: ArcKey
    table: str                            # cell_rise ...
    hdll_when: list[str]
    slews: list[float]
    loads: list[float]
    hd: dict[str, list[float]] = field(default_factory=dict)     # corner -> values
    hdll: dict[str, list[float]] = field(default_factory=dict)

    def label(self) -> str:
        return f"{self.key.label()} {self.table}"


@dataclass
class TwinCheck:
    """One twin check table at every corner, on the points both hold (ns)."""
    key: ArcKey
    table: str                            # rise_constraint | fall_constraint
    points: list[tuple]
    hd: dict[str, list[float]] = field(default_factory=dict)     # corner -> values
    hdll: dict[str, list[float]] = field(default_factory=dict)


@dataclass
class Spread:
    median: float
    lo: float
    hi: float

    def __str__(self) -> str:
        return f"{self.median:.3f} [{self.lo:.3f}, {self.hi:.3f}]"


def spread(values: list[float]) -> Spread:
    if not values:
        raise TwinError(f"no point of a twin table at or above {MIN_VALUE_NS} ns")
    return Spread(statistics.median(values), min(values), max(values))


# ------------------------------------------------------------------ pairing
def base_name(cell: str) -> tuple[str, str]:
    """'sky130_fd_sc_hdll__nand3_1' -> ('sky130_fd_sc_hdll', 'nand3_1')."""
    lib, sep, base = cell.partition("__")
    if not sep:
        raise TwinError(f"cell {cell!r} has no '<library>__' prefix")
    return lib, base


def arc_key(cell: str, arc: TimingArc) -> ArcKey:
    return ArcKey(cell, arc.related_pin, arc.pin, arc.timing_sense, arc.timing_type)


def in_state(when: str, state: dict[str, int]) -> bool:
    """A group of `when` (a conjunction of pins, as the kit writes them: '(D&!SCD&!SCE)')
    holds in `state` ({'SCE': 0}): none of its literals says otherwise."""
    if state and re.search(r"[|^+]", when):
        raise TwinError(f"`when` {when!r}: only a conjunction of pins is read")
    lits = {m[1]: 0 if m[0] else 1 for m in re.findall(r"(!?)\s*([A-Za-z_]\w*)", when)}
    return all(lits.get(pin, v) == v for pin, v in state.items())


def _point(*xs: float) -> tuple:
    return tuple(round(x, 6) for x in xs)     # both kits print the indices alike


def check_tables(cell: CellChar) -> dict[tuple[str, str, str], dict]:
    """A cell's timing checks by (related_pin, pin, timing_type): table -> {point:
    value ns}, point (clock slew, data slew), or (clock slew,) for min_pulse_width."""
    out = {}
    tabs = ("rise_constraint", "fall_constraint")
    for k in cell.constraints:
        out[(k.related_pin, k.pin, k.timing_type)] = {n: {
            _point(a, b): v for a, row in zip(getattr(k, n).index_1, getattr(k, n).values)
            for b, v in zip(getattr(k, n).index_2, row)} for n in tabs}
    for w in cell.pulse_widths:
        out[(w.pin, w.pin, "min_pulse_width")] = {n: {
            _point(a): v for a, v in zip(getattr(w, n).index_1, getattr(w, n).values)}
            for n in tabs}
    return out


def _pair_checks(base: str, hd: CellChar, hdll: CellChar, out: Pairing) -> None:
    """The twin flops' timing checks by key; a check on a pin hd has not (a scan
    flop's SCD, SCE) has no twin (scan_only); any other without its twin is unpaired."""
    a, b = check_tables(hd), check_tables(hdll)
    hd_pins = {p.name for p in hd.pins}
    for k in list(a) + [k for k in b if k not in a]:
        key = ArcKey(base, k[0], k[1], "", k[2])
        if k in a and k in b:
            out.checks[key] = (a[k], b[k])
        elif k[1] not in hd_pins:
            out.scan_only.append(f"{HDLL} {base_name(hdll.name)[1]} "
                                 f"{k[0]}->{k[1]} {k[2]} (no such pin in hd)")
        else:
            out.unpaired.append(f"{HD if k in a else HDLL} {key.label()}")


def pair_arcs(hd_cells: list[CellChar], hdll_cells: list[CellChar],
              twins: dict[str, str] | None = None) -> Pairing:
    """Group each twin cell's arcs of both libraries by key (module docstring)."""
    twins = TWIN_OF if twins is None else twins
    hdll = {base_name(c.name)[1]: c for c in hdll_cells}
    out = Pairing({}, [], [])
    matched: set[str] = set()
    for c in hd_cells:
        base = base_name(c.name)[1]
        other = hdll.get(twins.get(base, base))
        if other is None:
            out.no_twin.append(c.name)
            continue
        twin = base_name(other.name)[1]
        matched.add(twin)
        state = TWIN_STATE.get(twin, {})
        ours: dict[ArcKey, tuple[list[TimingArc], list[TimingArc]]] = {}
        for a in c.arcs:
            ours.setdefault(arc_key(base, a), ([], []))[0].append(a)
        clocked = {(k.related_pin, k.pin, k.timing_type): k for k in ours
                   if k.timing_type != "combinational"}
        for a in other.arcs:
            if not in_state(a.when, state):
                out.scan_only.append(f"{HDLL} {twin} {a.related_pin}->{a.pin} when "
                                     f"{a.when} (outside the twin state {state})")
                continue
            key = arc_key(base, a)
            if a.timing_type != "combinational":     # a clock-to-output group: any sense
                key = clocked.get((a.related_pin, a.pin, a.timing_type), key)
            ours.setdefault(key, ([], []))[1].append(a)
        for k, (a, b) in ours.items():
            if a and b:
                out.pairs[k] = (a, b)
            else:
                out.unpaired.append(f"{HDLL if not a else HD} {k.label()}")
        _pair_checks(base, c, other, out)
    out.no_twin += [c.name for b, c in hdll.items() if b not in matched]
    return out


# ------------------------------------------------------------------ grids
def latest(tables: list[Table2D]) -> Table2D:
    """The largest of several tables on one grid, value by value."""
    t0 = tables[0]
    for t in tables[1:]:
        if not (_same(t.index_1, t0.index_1) and _same(t.index_2, t0.index_2)):
            raise TwinError("groups of one key do not share one grid")
    return Table2D(index_1=list(t0.index_1), index_2=list(t0.index_2),
                   values=[[max(t.values[i][j] for t in tables) for j in range(len(row))]
                           for i, row in enumerate(t0.values)])


def _same(a: list[float], b: list[float]) -> bool:
    return len(a) == len(b) and all(math.isclose(x, y, rel_tol=GRID_REL_TOL)
                                    for x, y in zip(a, b))


def comparison_grid(hd: Table2D, hdll: Table2D) -> tuple[list[float], list[float]]:
    """Shared slews x the loads of the side whose last load is the smaller, from the
    larger first load on (module docstring)."""
    slews = [a for a in hd.index_1
             if any(math.isclose(a, b, rel_tol=GRID_REL_TOL) for b in hdll.index_1)]
    if len(slews) < 2 or not (_close(slews[0], hd.index_1[0])
                              and _close(slews[0], hdll.index_1[0])
                              and _close(slews[-1], hd.index_1[-1])
                              and _close(slews[-1], hdll.index_1[-1])):
        raise TwinError(f"input slews differ: hd {hd.index_1}, hdll {hdll.index_1}")
    short = hd if hd.index_2[-1] <= hdll.index_2[-1] else hdll
    lo = max(hd.index_2[0], hdll.index_2[0]) * (1 - GRID_REL_TOL)
    return slews, [c for c in short.index_2 if c >= lo]


def _close(a: float, b: float) -> bool:
    return math.isclose(a, b, rel_tol=GRID_REL_TOL)


def resample(t: Table2D, slews: list[float], loads: list[float]) -> list[float]:
    """t's values at every (slew, load), slew-major: the slews must be among t's; loads are
    interpolated linearly between t's, never extrapolated."""
    rows = []
    for a in slews:
        hit = [i for i, b in enumerate(t.index_1) if _close(a, b)]
        if len(hit) != 1:
            raise TwinError(f"input slew {a} of the comparison grid is not one of the "
                            f"table's {t.index_1}")
        rows.append(t.values[hit[0]])
    idx = t.index_2
    out = []
    for row in rows:
        for c in loads:
            if not idx[0] * (1 - GRID_REL_TOL) <= c <= idx[-1] * (1 + GRID_REL_TOL):
                raise TwinError(f"load {c} pF lies outside the table's {idx[0]}..{idx[-1]}")
            j = next((k for k in range(len(idx) - 1) if c <= idx[k + 1]), len(idx) - 2)
            w = min(1.0, max(0.0, (c - idx[j]) / (idx[j + 1] - idx[j])))
            out.append(row[j] + w * (row[j + 1] - row[j]))
    return out


def held(groups: list[TimingArc], table: str) -> list[Table2D]:
    """The table of each group that holds it (hdll's flop groups hold one edge)."""
    return [getattr(g, table) for g in groups if getattr(g, table) is not None]


def twin_tables(hd_sets: dict[str, list[CellChar]], hdll_sets: dict[str, list[CellChar]],
                twins: dict[str, str] | None = None) -> tuple[list[TwinTable], Pairing]:
    """Every twin table at every corner on its comparison grid (from the tt tables).
    hd_sets / hdll_sets: corner -> that corner's records; tt and the same corners in both.
    A table one side holds and the other not is added to the pairing's unpaired; the
    twin flops' checks go to its check_twins."""
    if TT not in hd_sets or set(hd_sets) != set(hdll_sets):
        raise TwinError(f"corners differ or lack tt: hd {sorted(hd_sets)}, "
                        f"hdll {sorted(hdll_sets)}")
    corners = [c for c in CORNERS if c in hd_sets] + sorted(set(hd_sets) - set(CORNERS))
    pairings = {c: pair_arcs(hd_sets[c], hdll_sets[c], twins) for c in corners}
    base = pairings[TT]
    for c, p in pairings.items():
        if set(p.pairs) != set(base.pairs) or set(p.checks) != set(base.checks):
            diff = (set(p.pairs) ^ set(base.pairs)) | (set(p.checks) ^ set(base.checks))
            raise TwinError(f"{c}: twin arcs differ from tt's: "
                            f"{sorted(k.label() for k in diff)}")
    out = []
    for key, (a0, b0) in base.pairs.items():
        for tab in DELAY_TABLES:
            if not held(a0, tab) or not held(b0, tab):
                if held(a0, tab) or held(b0, tab):
                    base.unpaired.append(f"{HD if held(a0, tab) else HDLL} {key.label()} "
                                         f"{tab}")
                continue
            slews, loads = comparison_grid(latest(held(a0, tab)), latest(held(b0, tab)))
            t = TwinTable(key, tab, [b.when for b in b0 if getattr(b, tab) is not None],
                          slews, loads)
            for c in corners:
                a, b = pairings[c].pairs[key]
                t.hd[c] = resample(latest(held(a, tab)), slews, loads)
                t.hdll[c] = resample(latest(held(b, tab)), slews, loads)
            out.append(t)
    base.check_twins = twin_checks(pairings, corners)
    return out, base


def twin_checks(pairings: dict[str, Pairing], corners: list[str]) -> list[TwinCheck]:
    """Each twin check table at every corner, on the points both libraries' tt tables
    hold (both kits' constraint grid: 0.01, 0.5, 1.5 ns)."""
    out = []
    for key, (a0, b0) in pairings[TT].checks.items():
        for tab in ("rise_constraint", "fall_constraint"):
            pts = [p for p in a0[tab] if p in b0[tab]]
            if not pts:
                raise TwinError(f"{key.label()} {tab}: the two grids share no point")
            t = TwinCheck(key, tab, pts)
            for c in corners:
                a, b = pairings[c].checks[key]
                if not all(p in a[tab] and p in b[tab] for p in pts):
                    raise TwinError(f"{c}: {key.label()} {tab} lacks tt's points")
                t.hd[c], t.hdll[c] = [a[tab][p] for p in pts], [b[tab][p] for p in pts]
            out.append(t)
    return out


# ------------------------------------------------------------------ figures
def kept(t: TwinTable, corner: str) -> list[int]:
    """The points a corner's figures are taken over: both libraries' tt and corner
    values at least MIN_VALUE_NS (a delay near or below zero, a slow ramp into a
    strong cell, has no meaningful ratio)."""
    vals = (t.hd[TT], t.hd[corner], t.hdll[TT], t.hdll[corner])
    return [k for k in range(len(t.hd[TT])) if min(v[k] for v in vals) >= MIN_VALUE_NS]


def ratios(t: TwinTable, corner: str) -> list[float]:
    """hdll / hd at the kept points of the comparison grid."""
    return [t.hdll[corner][k] / t.hd[corner][k] for k in kept(t, corner)]


def shifts(t: TwinTable, library: str, corner: str) -> list[float]:
    """ep / tt of one library (HD or HDLL) at the kept points."""
    v = t.hd if library == HD else t.hdll
    return [v[corner][k] / v[TT][k] for k in kept(t, corner)]


def disagreement(t: TwinTable, corner: str) -> list[float]:
    """shift_hdll / shift_hd - 1 at the kept points (signed)."""
    return [b / a - 1 for a, b in zip(shifts(t, HD, corner), shifts(t, HDLL, corner))]


def median_abs_disagreement(t: TwinTable, corner: str) -> float:
    return spread([abs(d) for d in disagreement(t, corner)]).median


def ep_corners(tables: list[TwinTable]) -> list[str]:
    return [c for c in tables[0].hd if c != TT] if tables else []


def worst_by_corner(tables: list[TwinTable]) -> dict[str, tuple[float, TwinTable]]:
    """Per ep corner the twin table of the largest median |d|, and that value."""
    out = {}
    for c in ep_corners(tables):
        t = max(tables, key=lambda x: median_abs_disagreement(x, c))
        out[c] = (median_abs_disagreement(t, c), t)
    return out


def cell_ratio_medians(tables: list[TwinTable], kinds: tuple[str, ...] = DELAY_TABLES
                       ) -> dict[str, dict[str, float]]:
    """Per cell and corner the median hdll / hd over every point of its twin tables of
    the given kinds (cell_rise ...)."""
    pooled: dict[str, dict[str, list[float]]] = {}
    for t in tables:
        if t.table in kinds:
            for c in t.hd:
                pooled.setdefault(t.key.cell, {}).setdefault(c, []).extend(ratios(t, c))
    return {k: {c: statistics.median(v) for c, v in d.items()} for k, d in pooled.items()}


def check_figures(t: TwinCheck, corner: str) -> dict[str, list[float]]:
    """A twin check at each point, ps: gap = hdll - hd; shift_hd, shift_hdll = ep - tt
    of each library; d = shift_hdll - shift_hd."""
    hd = [(x - y) * 1e3 for x, y in zip(t.hd[corner], t.hd[TT])]
    hdll = [(x - y) * 1e3 for x, y in zip(t.hdll[corner], t.hdll[TT])]
    return {"gap": [(b - a) * 1e3 for a, b in zip(t.hd[corner], t.hdll[corner])],
            "shift_hd": hd, "shift_hdll": hdll, "d": [b - a for a, b in zip(hd, hdll)]}


def shift_gate(tables: list[TwinTable], pairing: Pairing,
               limit: float = TWIN_SHIFT_LIMIT) -> list[GateResult]:
    """One result per ep corner (its worst median |d| and the table it is on), and one
    for twin arcs without their twin (limit 0)."""
    res = [GateResult("twin_shift", f"{c}: {t.label()}", v, limit, v <= limit)
           for c, (v, t) in worst_by_corner(tables).items()]
    n = len(pairing.unpaired)
    res.append(GateResult("twin_pairs", "arcs without a twin: " +
                          (", ".join(pairing.unpaired) or "none"), n, 0, n == 0))
    return res


# ------------------------------------------------------------------ planting
def plant_mixup(hd_sets: dict[str, list[CellChar]], hdll_sets: dict[str, list[CellChar]],
                key: ArcKey, table: str, corner: str, when: str | None = None
                ) -> dict[str, list[CellChar]]:
    """A copy of hd_sets with one hdll group's table (the first of the key's twin groups
    holding it, or the one of `when`) written, indices and values, into hd's group(s)
    of that key at one corner: the mix-up the gate must catch."""
    pairs = pair_arcs(hd_sets[corner], hdll_sets[corner]).pairs
    src = [a for a in (pairs[key][1] if key in pairs else [])
           if getattr(a, table) is not None and (when is None or a.when == when)]
    if not src:
        raise TwinError(f"no hdll group {key.label()} (when {when!r}) at {corner}")
    out = copy.deepcopy(hd_sets)
    hits = 0
    for c in out[corner]:
        if base_name(c.name)[1] != key.cell:
            continue
        for a in c.arcs:
            if arc_key(key.cell, a) == key:
                setattr(a, table, copy.deepcopy(getattr(src[0], table)))
                hits += 1
    if not hits:
        raise TwinError(f"no hd group {key.label()} at {corner}")
    return out


def mixup_sweep(hd_sets, hdll_sets, limit: float = TWIN_SHIFT_LIMIT
                ) -> list[tuple[str, float, float, bool]]:
    """Every single mix-up (each twin table at each ep corner, the key's first hdll
    group) planted in turn: (where, its own median |d|, |hdll/hd - 1| median at tt,
    caught by the gate on that table)."""
    tables, _ = twin_tables(hd_sets, hdll_sets)
    out = []
    for t in tables:
        tt_gap = statistics.median(abs(r - 1) for r in ratios(t, TT))
        for c in ep_corners(tables):
            planted, _ = twin_tables(plant_mixup(hd_sets, hdll_sets, t.key, t.table, c),
                                     hdll_sets)
            (p, ) = [x for x in planted if x.key == t.key and x.table == t.table]
            v = median_abs_disagreement(p, c)
            out.append((f"{c}: {t.label()}", v, tt_gap, v > limit))
    return out
