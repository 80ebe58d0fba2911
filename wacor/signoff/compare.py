"""Our characterisation against the kit's shipped tt tables, at the same grid points.

For each cell, arc and table (cell_rise, cell_fall, rise_transition, fall_transition:
those the group holds; hdll's sdfxtp_1 CLK->Q `when` groups hold two, and each must
hold the same tables as the kit's group of its `when`) the relative error
(ours - kit) / kit at every grid point of our table (which must lie on the kit table's
grid; the CI grid is a subset). A flop's timing checks are compared on every pin the
kit constrains (D; a scan flop's SCD and SCE too); a kit check our records lack is an
error, never skipped. The sign-off figure is the median |error| over each cell's
points of one netlist kind, held to gates.kit_median (10 % extracted, 25 % plain), and
the same over every cell's points pooled. Input pin capacitances are compared too
(reported, not gated).
Kit values are read by kitlib and only ever compared with, never written.
"""
from __future__ import annotations

import math
import statistics
from dataclasses import dataclass, field

from wacor.core import gates
from wacor.liberty.kitlib import DELAY_TABLES, KitCell, KitTiming
from wacor.liberty.writer import arc_tables
from wacor.core.records import CellChar, Table2D, TimingArc
from wacor.core.errors import BadInput

GRID_REL_TOL = 1e-4      # an index of ours equals a kit index to this (kit prints 7 digits)


class CompareError(BadInput, ValueError):
    """Our records and the kit's do not line up (a missing arc or an off-grid point)."""


@dataclass
class TableErrors:
    cell: str
    related_pin: str
    pin: str
    timing_sense: str
    table: str                       # cell_rise ...
    points: list[tuple[float, float]]   # (input slew ns, load pF)
    ours: list[float]
    kit: list[float]
    errors: list[float]              # relative, signed
    when: str = ""                   # the group's `when` (hdll), "" for none

    @property
    def median_abs(self) -> float:
        return statistics.median(abs(e) for e in self.errors)

    @property
    def median_signed(self) -> float:
        return statistics.median(self.errors)

    @property
    def worst(self) -> float:
        return max(self.errors, key=abs)


@dataclass
class ConstraintErrors:
    """A flop's timing check against the kit's: per point ours, kit, error in ps and
    relative (setup and hold are small and cross zero, so both are reported)."""
    cell: str
    pin: str
    timing_type: str                 # setup_rising | hold_rising | min_pulse_width
    table: str                       # rise_constraint | fall_constraint
    points: list[tuple]              # (clock slew ns, data slew ns) or (clock slew ns,)
    ours_ns: list[float]
    kit_ns: list[float]

    @property
    def errors_ps(self) -> list[float]:
        return [(o - k) * 1e3 for o, k in zip(self.ours_ns, self.kit_ns)]

    @property
    def errors(self) -> list[float]:
        return [gates.relative_error(o, k) for o, k in zip(self.ours_ns, self.kit_ns)]


@dataclass
class KitComparison:
    netlist_kind: str
    corner: str
    tables: list[TableErrors]
    capacitance_errors: dict[str, float] = field(default_factory=dict)   # "cell/pin" -> rel
    gate: gates.GateResult | None = None          # every cell's points pooled
    cell_gates: list[gates.GateResult] = field(default_factory=list)   # one per cell
    senses: list[gates.GateResult] = field(default_factory=list)   # ours == kit, exactly
    constraints: list[ConstraintErrors] = field(default_factory=list)
    constraint_gate: gates.GateResult | None = None    # every check point pooled

    def all_errors(self) -> list[float]:
        return [e for t in self.tables for e in t.errors]

    def errors_by_cell(self) -> dict[str, list[float]]:
        cells: dict[str, list[float]] = {}
        for t in self.tables:
            cells.setdefault(t.cell, []).extend(t.errors)
        return cells

    def per_cell_median(self) -> dict[str, float]:
        return {c: statistics.median(abs(e) for e in es)
                for c, es in self.errors_by_cell().items()}

    def per_table_kind_median(self) -> dict[str, float]:
        kinds: dict[str, list[float]] = {}
        for t in self.tables:
            kinds.setdefault(t.table, []).extend(t.errors)
        return {k: statistics.median(abs(e) for e in es) for k, es in kinds.items()}

    def summary(self) -> dict:
        return {
            "netlist_kind": self.netlist_kind, "corner": self.corner,
            "points": len(self.all_errors()),
            "median_abs": self.gate.value if self.gate else math.nan,
            "limit": self.gate.limit if self.gate else math.nan,
            "ok": (bool(self.gate and self.gate.ok) and all(g.ok for g in self.cell_gates)
                   and all(s.ok for s in self.senses)
                   and (self.constraint_gate is None or self.constraint_gate.ok)),
            "sense_misses": [str(s) for s in self.senses if not s.ok],
            "per_cell_median_abs": self.per_cell_median(),
            "per_table_median_abs": self.per_table_kind_median(),
            "arcs": [_arc_summary(t) for t in self.tables],
            "capacitance": self.capacitance_errors,
            "constraints": {
                "median_abs": (self.constraint_gate.value if self.constraint_gate
                               else math.nan),
                "limit": self.constraint_gate.limit if self.constraint_gate else math.nan,
                "ok": bool(self.constraint_gate.ok) if self.constraint_gate else True,
                "tables": [{"cell": t.cell, "pin": t.pin, "timing_type": t.timing_type,
                            "table": t.table, "points": t.points, "ours_ns": t.ours_ns,
                            "kit_ns": t.kit_ns, "errors_ps": t.errors_ps,
                            "errors": t.errors} for t in self.constraints]},
        }


def _arc_summary(t: TableErrors) -> dict:
    """One table's figures for report.json; `when` only where the group has one (hd's
    records come out as before)."""
    out = {"cell": t.cell, "arc": f"{t.related_pin}->{t.pin}",
           "timing_sense": t.timing_sense, "table": t.table,
           "median_abs": t.median_abs, "median_signed": t.median_signed,
           "worst": t.worst, "points": len(t.errors)}
    if t.when:
        out["when"] = t.when
    return out


def _positions(ours: list[float], kit: list[float], what: str) -> list[int]:
    pos = []
    for v in ours:
        hits = [k for k, kv in enumerate(kit) if math.isclose(v, kv, rel_tol=GRID_REL_TOL)]
        if len(hits) != 1:
            raise CompareError(f"{what}: {v} is not a point of the kit grid {kit}")
        pos.append(hits[0])
    return pos


def _kit_timing(kit_cell: KitCell, arc: TimingArc) -> KitTiming:
    # the kit's delay groups (a timing check holds no delay table) of the same pins
    # and type; which tables each holds is checked by the caller
    cands = [t for t in kit_cell.timings
             if t.related_pin == arc.related_pin and t.pin == arc.pin
             and (t.timing_type or "combinational") == arc.timing_type
             and any(k in t.tables for k in DELAY_TABLES)]
    what = f"{kit_cell.name} {arc.related_pin}->{arc.pin} ({arc.timing_sense})"
    if arc.when:
        # a state-dependent arc is compared with the kit arc of the same `when` only:
        # exactly one must match (no fall-back to another state)
        same = [t for t in cands if t.when == arc.when]
        if len(same) != 1:
            raise CompareError(f"{what} when {arc.when!r}: {len(same)} kit arcs have that "
                               f"`when` (kit: {sorted(t.when for t in cands)})")
        return same[0]
    if len(cands) > 1:
        cands = [t for t in cands if t.timing_sense == arc.timing_sense]
    if len(cands) != 1:
        raise CompareError(f"{what}: {len(cands)} kit arcs match")
    return cands[0]


def _kit_lines(ours: list[float], kit: list[float], what: str) -> list[tuple[int, int]]:
    """(our position, the kit's) of each of our index points that is a kit point. An
    index on a subset of the kit's points (CI's grid) has only kit points; a refined one
    (wacor.char.refine) holds every kit point of its span and lines added between them.
    Any other index (a point off the kit's grid where a kit point is missing) is an
    error."""
    out, added = [], []
    for i, v in enumerate(ours):
        hits = [k for k, kv in enumerate(kit) if math.isclose(v, kv, rel_tol=GRID_REL_TOL)]
        if len(hits) == 1:
            out.append((i, hits[0]))
        else:
            added.append(v)
    spanned = [k for k, kv in enumerate(kit) if ours[0] <= kv * (1 + GRID_REL_TOL)
               and kv <= ours[-1] * (1 + GRID_REL_TOL)]
    if added and ({k for _, k in out} != set(spanned)
                  or any(not kit[0] < v < kit[-1] for v in added)):
        raise CompareError(f"{what}: {added[0]} is not a point of the kit grid {kit}, and "
                           f"{ours} is no refinement of it (a kit point of its span is "
                           f"missing)")
    if not out:
        raise CompareError(f"{what}: no point of {ours} is a point of the kit grid {kit}")
    return out


def compare_table(ours: Table2D, kit: Table2D, what: str) -> tuple[list, list, list, list]:
    """Our table against the kit's at the kit's points (our added lines are not the
    kit's: not compared)."""
    p1 = _kit_lines(ours.index_1, kit.index_1, f"{what} index_1")
    p2 = _kit_lines(ours.index_2, kit.index_2, f"{what} index_2")
    pts, o, k, e = [], [], [], []
    for i, ki in p1:
        for j, kj in p2:
            pts.append((ours.index_1[i], ours.index_2[j]))
            o.append(ours.values[i][j])
            k.append(kit.values[ki][kj])
            e.append(gates.relative_error(ours.values[i][j], kit.values[ki][kj]))
    return pts, o, k, e


def _kit_check(kit_cell: KitCell, pin: str, timing_type: str) -> KitTiming:
    got = [t for t in kit_cell.timings if t.pin == pin and t.timing_type == timing_type]
    if len(got) != 1:
        raise CompareError(f"{kit_cell.name} {pin} {timing_type}: {len(got)} kit groups")
    return got[0]


def _check_coverage(c: CellChar, kc: KitCell) -> None:
    """Every timing check the kit writes for the cell (setup/hold on each constrained
    pin, min_pulse_width) is one of ours: a missing one (a scan flop's SCE hold, say)
    would otherwise drop out of the comparison unseen."""
    ours = {(k.pin, k.timing_type) for k in c.constraints} | {
        (w.pin, "min_pulse_width") for w in c.pulse_widths}
    kit = [(t.pin, t.timing_type) for t in kc.timings if t.constraint_tables]
    missing = [f"{p} {tt}" for p, tt in kit if (p, tt) not in ours]
    if missing:
        raise CompareError(f"{c.name}: the kit's timing checks {missing} are not in our "
                           f"records")


def compare_checks(c: CellChar, kc: KitCell) -> list[ConstraintErrors]:
    """A flop's setup/hold (every constrained pin: D, and a scan flop's SCD and SCE) and
    min_pulse_width tables against the kit's, point by point (our grid must lie on the
    kit's)."""
    _check_coverage(c, kc)
    out = []
    for k in c.constraints:
        kt = _kit_check(kc, k.pin, k.timing_type)
        for name in ("rise_constraint", "fall_constraint"):
            what = f"{c.name} {k.pin} {k.timing_type} {name}"
            pts, o, kv, _ = compare_table(getattr(k, name), kt.constraint_tables[name], what)
            out.append(ConstraintErrors(c.name, k.pin, k.timing_type, name, pts, o, kv))
    for w in c.pulse_widths:
        kt = _kit_check(kc, w.pin, "min_pulse_width")
        for name in ("rise_constraint", "fall_constraint"):
            ours, kit = getattr(w, name), kt.constraint_tables[name]
            pos = _positions(ours.index_1, kit.index_1, f"{c.name} {w.pin} {name} index_1")
            out.append(ConstraintErrors(c.name, w.pin, "min_pulse_width", name,
                                        [(s,) for s in ours.index_1], list(ours.values),
                                        [kit.values[p] for p in pos]))
    return out


def compare_arc(cell: str, a: TimingArc, kt: KitTiming) -> list[TableErrors]:
    """One group's tables against the kit group's: the same tables (those held), each
    point by point."""
    held = arc_tables(a)          # the writer's rule: the tables not None
    when = f" when {a.when}" if a.when else ""
    if held != [t for t in DELAY_TABLES if t in kt.tables]:
        raise CompareError(f"{cell} {a.related_pin}->{a.pin}{when}: tables {held}, the "
                           f"kit's group holds {sorted(kt.tables)}")
    out = []
    for name in held:
        what = f"{cell} {a.related_pin}->{a.pin}{when} {name}"
        pts, o, k, e = compare_table(getattr(a, name), kt.tables[name], what)
        out.append(TableErrors(cell, a.related_pin, a.pin, a.timing_sense, name,
                               pts, o, k, e, a.when))
    return out


def compare_with_kit(cells: list[CellChar], kit_cells: dict[str, KitCell]) -> KitComparison:
    """Every arc and table of `cells` (one netlist kind) against the kit's tt tables."""
    kinds = {c.netlist_kind for c in cells}
    corners = {c.corner for c in cells}
    if len(kinds) != 1:
        raise CompareError(f"one netlist kind at a time, got {sorted(kinds)}")
    kind = kinds.pop()
    tables: list[TableErrors] = []
    caps: dict[str, float] = {}
    senses: list[gates.GateResult] = []
    checks: list[ConstraintErrors] = []
    for c in cells:
        if c.name not in kit_cells:
            raise CompareError(f"{c.name} is not in the kit library read")
        kc = kit_cells[c.name]
        if not c.arcs:
            raise CompareError(f"{c.name}: no arcs")
        for a in c.arcs:
            kt = _kit_timing(kc, a)
            when = f" when {a.when}" if a.when else ""
            senses.append(gates.sense(a.timing_sense, kt.timing_sense,
                                      f"{c.name} {a.related_pin}->{a.pin}{when}"))
            tables += compare_arc(c.name, a, kt)
        for p in c.pins:
            if p.direction == "input" and p.name in kc.pins:
                caps[f"{c.name}/{p.name}"] = gates.relative_error(
                    p.capacitance_pf, kc.pins[p.name].capacitance_pf)
        checks += compare_checks(c, kc)
    out = KitComparison(kind, "/".join(sorted(corners)), tables, caps, senses=senses,
                        constraints=checks)
    if checks:
        errs = [e for t in checks for e in t.errors]
        out.constraint_gate = gates.kit_median_constraints(
            errs, kind, f"{kind} {out.corner} timing checks vs kit tt ({len(errs)} points)")
    out.gate = gates.kit_median(out.all_errors(), kind,
                                f"{kind} {out.corner} vs kit tt ({len(out.all_errors())} points)")
    for cell, errs in out.errors_by_cell().items():      # the specification's, per cell
        out.cell_gates.append(gates.kit_median(errs, kind, f"{kind} {out.corner} {cell} vs "
                                                           f"kit tt ({len(errs)} points)"))
    return out


def compare_kinds(sets: dict[str, list[CellChar]], kit_cells: dict[str, KitCell]
                  ) -> dict[str, KitComparison]:
    """{netlist kind: records} -> {netlist kind: comparison}, one kit_median gate each."""
    return {kind: compare_with_kit(cells, kit_cells) for kind, cells in sets.items()}
