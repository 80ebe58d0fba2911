"""What sign-off's checks share (wacor.signoff.stage orders them): the Signoff record
each check reads and writes its verdict into, and the two ways its work runs at once:
the twin library's gates beside the library's (both_libraries), and a check's corners
beside each other (each_corner), each into a Signoff of its own joined in corner order,
so that the report reads as one corner after the other writes it."""
from __future__ import annotations

import dataclasses
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from contextlib import contextmanager
from dataclasses import dataclass, field
from pathlib import Path

from wacor.core import gates, leftout, usage
from wacor.core.kit import Kit
from wacor.signoff import listed, sdc


def _log(msg: str) -> None:
    print(f"[wacor] signoff: {msg}", file=sys.stderr, flush=True)



@dataclass
class Signoff:
    """What every section reads and where each writes its verdict."""
    cfg: object
    run_dir: Path
    kit: Kit
    spec: sdc.Spec
    report: dict = field(default_factory=dict)
    results: list[gates.GateResult] = field(default_factory=list)
    timings: dict[str, float] = field(default_factory=dict)
    covered: dict[str, Path] = field(default_factory=dict)
    scoped: dict[str, Path] = field(default_factory=dict)
    # the left-out list (wacor.core.leftout) and what the liberty stage wrote with it:
    # full names of the cells written and of the listed cells of the job (extracted)
    entries: list[leftout.LeftOut] = field(default_factory=list)
    written: list[str] = field(default_factory=list)
    left: list[str] = field(default_factory=list)
    # (short cell, netlist kind) -> every accuracy result of a listed cell
    listed_results: dict[tuple[str, str], list[gates.GateResult]] = field(default_factory=dict)
    log_prefix: str = ""      # the twin library's name: its lines interleave with hd's

    @property
    def out_dir(self) -> Path:
        return self.run_dir / "signoff"

    @property
    def cells(self) -> list[str]:
        """The cells of the written library (full names)."""
        return list(self.written)

    def listed_of(self, kind: str) -> list[str]:
        """Full names of the job's cells the list names for netlist `kind`."""
        names = {e.cell for e in self.entries
                 if e.library == self.cfg.library and e.netlist == kind}
        pool = self.cfg.cells if kind == "extracted" else self.cfg.plain_list
        return [self.cfg.cell_name(c) for c in pool if c in names]

    def section(self, name: str, results: list[gates.GateResult], info: dict,
                split: str | None = "extracted") -> None:
        """A section's results: those naming a listed cell of netlist kind `split`
        (None: no split) are kept for the left_out section and reported apart
        (report["left_out_sections"]); the rest decide the verdict. A section whose
        check ran nothing misses."""
        # its checks are the points of the section's usage kind (wacor.core.usage)
        usage.add_points(len(results))
        if not results:
            results = [gates.GateResult(name, "no check ran", math.nan, 0.0, False)]
        rest, mine = listed.split_by_cell(results, self.listed_of(split) if split else [])
        for cell, res in mine.items():
            self.keep_listed(name, cell, split, res)
        if any(mine.values()) and not rest:     # the listed cells' Liberty: its figures
            self.report.setdefault("left_out_info", {})[name] = info
        if rest or not any(mine.values()):
            self.results.extend(rest)
            misses = [str(r) for r in rest if not r.ok]
            self.report["sections"][name] = {"ok": not misses, "checks": len(rest),
                                             "misses": misses, **info}
            _log(f"{self.log_prefix}{name}: {len(rest)} checks, {len(misses)} missed")

    def keep_listed(self, name: str, cell: str, kind: str,
                    res: list[gates.GateResult]) -> None:
        """A listed cell's results of one check (full name, netlist kind): judged by the
        left_out section, reported apart."""
        if not res:
            return
        short = cell.split("__", 1)[1]
        res = [dataclasses.replace(r, where=f"{name}: {r.where}") for r in res]  # corner
        self.listed_results.setdefault((short, kind), []).extend(res)
        self.report.setdefault("left_out_sections", {})[f"{name} {short} ({kind})"] = {
            "checks": len(res), "misses": [str(r) for r in res if not r.ok],
            "worst_by_gate": listed.worst_by_gate(res)}
        _log(f"{self.log_prefix}{name} (listed {short}, {kind}): {len(res)} checks, "
             f"{sum(not r.ok for r in res)} missed")

    @contextmanager
    def timed(self, name: str):
        """Wall time; ngspice runs under the section's usage kind, in this thread and in
        the pools it starts (usage.carry): the two libraries' sections run at once."""
        t0 = time.perf_counter()
        with usage.kind(usage.signoff_kind(name)):
            yield
        self.timings[name] = time.perf_counter() - t0

    def apart(self) -> "Signoff":
        """A Signoff reading what this one reads, writing its verdicts apart (join)."""
        return dataclasses.replace(self, report={"sections": {}}, results=[], timings={},
                                   listed_results={})

    def join(self, rec: "Signoff") -> None:
        """What an apart() Signoff wrote, after what this one holds."""
        self.results.extend(rec.results)
        self.timings.update(rec.timings)
        for key, part in rec.report.items():
            self.report.setdefault(key, {}).update(part)
        for key, res in rec.listed_results.items():
            self.listed_results.setdefault(key, []).extend(res)

    def models(self, lc: str) -> Path:
        """The corner's fitted deck, or its copy with a named bin for every device size
        it has no bin for (check_model_cover; the deck the char stage simulated)."""
        return self.covered.get(lc) or self.run_dir / "fit" / "models" / lc / "models.lib.sp"

    def cell_models(self, lc: str) -> Path:
        """models(lc) cut to the bins of the signed-off cells' devices (scope_models;
        wacor.char.modelscope: the same results, 0.02 s of parse a run instead of
        0.52 s), for the cell-level decks: reference, off-grid and path."""
        if lc not in self.scoped:
            raise RuntimeError(f"cell_models({lc!r}) before scope_models")
        return self.scoped[lc]


def at_once(calls: list) -> None:
    """Every call in a thread of its own, at once; all run to their end, then the first
    error (in the calls' order) is raised."""
    with ThreadPoolExecutor(max_workers=max(1, len(calls))) as pool:
        futures = [pool.submit(c) for c in calls]
        errors = [f.exception() for f in futures]
    err = next((e for e in errors if e is not None), None)
    if err is not None:
        raise err


def each_corner(so: Signoff, corners: list[str], work) -> None:
    """work(rec, corner) for every corner at once, each into a Signoff of its own
    (Signoff.apart); then their sections, results and timings joined into so corner by
    corner, as one corner after the other writes them. Every corner runs to its end;
    the first corner's error (in corner order) is raised."""
    recs = [so.apart() for _ in corners]
    at_once([lambda rec=rec, lc=lc: work(rec, lc) for rec, lc in zip(recs, corners)])
    for rec in recs:
        so.join(rec)


def both_libraries(first, second) -> None:
    """first() and second() at once; both run to their end, then the first's error
    (else the second's) is raised."""
    at_once([first, second])
