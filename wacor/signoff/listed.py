"""Sign-off's check of the left-out list (LEFT_OUT.toml, wacor.core.leftout).

Every accuracy gate runs on the listed cells too, on the Liberty the liberty stage
wrote for them alone (liberty/left_out/) and on their char records; their results are
kept apart from the written library's (which decide the verdict as every gate does) and
judged here, one result per entry of the library:
  * the cell is in the job (its netlist kind characterised for it) and still misses at
    least one of its gates: ok (the list is true), the worst miss reported;
  * it passes every gate it was held to: a miss (the list must stay true: remove the
    entry, the cell goes back into the library);
  * it is not in the job, or no gate ran on it: a miss (an entry nothing measured).
"""
from __future__ import annotations

import math
import re

from wacor.core import gates
from wacor.core.leftout import LeftOut

GATE = "left_out"


def cell_of(where: str, cells: list[str]) -> str | None:
    """The one full cell name of `cells` that `where` names (as a whole word: a name
    followed by '/' or a space, never inside a longer name); None when it names none or
    several."""
    hits = [c for c in cells if re.search(rf"(?<![\w]){re.escape(c)}(?![\w])", where)]
    return hits[0] if len(hits) == 1 else None


def split_by_cell(results: list[gates.GateResult], listed: list[str]
                  ) -> tuple[list[gates.GateResult], dict[str, list[gates.GateResult]]]:
    """(results of no listed cell, {listed cell: its results})."""
    rest: list[gates.GateResult] = []
    mine: dict[str, list[gates.GateResult]] = {c: [] for c in listed}
    for r in results:
        c = cell_of(r.where, listed)
        (mine[c] if c else rest).append(r)
    return rest, mine


def _ratio(r: gates.GateResult) -> float:
    """How far past its limit a result lies (1.0 at the limit): |value| / limit, or for a
    limit of 0 (sense, counts) 1 + |value|; NaN counts as infinitely far."""
    v = abs(r.value)
    if math.isnan(v):
        return math.inf
    return v / r.limit if r.limit else 1.0 + v


def verdicts(entries: list[LeftOut], library: str, in_job: dict[str, set[str]],
             measured: dict[tuple[str, str], list[gates.GateResult]]
             ) -> list[gates.GateResult]:
    """One result per entry of `library`. in_job: netlist kind -> the short cell names
    the job characterised in that kind; measured: (short cell, kind) -> every accuracy
    result sign-off obtained for it."""
    out = []
    for e in (e for e in entries if e.library == library):
        where = f"{library} {e.cell} ({e.netlist})"
        if e.cell not in in_job.get(e.netlist, set()):
            out.append(gates.GateResult(GATE, f"{where}: listed in LEFT_OUT.toml but not in "
                                        f"the job ({e.netlist} netlists)", math.nan, 1.0, False))
            continue
        res = measured.get((e.cell, e.netlist), [])
        if not res:
            out.append(gates.GateResult(GATE, f"{where}: no accuracy gate ran on the listed "
                                        "cell", math.nan, 1.0, False))
            continue
        misses = [r for r in res if not r.ok]
        worst = max(misses or res, key=_ratio)
        if misses:
            out.append(gates.GateResult(GATE, f"{where}: still misses ({len(misses)} of "
                                        f"{len(res)} checks; worst {worst})", _ratio(worst),
                                        1.0, True))
        else:
            out.append(gates.GateResult(GATE, f"{where}: listed, but passes all {len(res)} "
                                        f"checks (worst {worst}): remove it from LEFT_OUT.toml",
                                        _ratio(worst), 1.0, False))
    return out


def worst_by_gate(results: list[gates.GateResult]) -> dict[str, dict]:
    """For the report: per gate, the worst result (value, limit, where) and the misses."""
    out: dict[str, dict] = {}
    for r in results:
        w = out.setdefault(r.gate, {"checks": 0, "misses": 0, "worst": None})
        w["checks"] += 1
        w["misses"] += 0 if r.ok else 1
        if w["worst"] is None or _ratio(r) > _ratio(w["worst"]):
            w["worst"] = r
    return {g: {"checks": w["checks"], "misses": w["misses"], "value": w["worst"].value,
                "limit": w["worst"].limit, "where": w["worst"].where}
            for g, w in out.items()}
