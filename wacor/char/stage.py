"""The `char` stage: timing tables and input-pin capacitance of kit cells, from our own
ngspice runs, at every library corner and for both netlist kinds.

What is simulated (every number comes from ngspice; the kit Liberty gives only the
header, the cells' pins/functions/arc list and each table's index lists):

* For each timing group the kit lists (related_pin -> pin, timing_sense, `when`),
  every sensitising state of the other inputs (wacor.char.arcs) is simulated, and each
  table is the latest of the states at each point (wacor.char.combinational). The
  output edge of every point is taken from the simulated waveform (the rail it starts
  at and the other rail it settles at), never from the function; it must be the edge
  the function predicts, and the timing_sense written is the one the measured edges
  show, which must be the kit's (else CharError naming cell, arc, state and point).
* One transient per (input edge, slew, load): the related pin is a linear ramp, the
  output drives a capacitor of `load` (library capacitance units). The ramp's
  full-swing duration is ``slew * derate / ((upper - lower) / 100)``: Liberty's
  ``slew_derate_from_library`` d says a table transition t stands for a
  threshold-to-threshold time ``t * d`` (Liberty Reference: transition times in the
  library "need to be derated to match the transition times between the
  characterization trip points"), so the ramp's 20-80 % time is ``slew * d`` and a
  measured output 20-80 % time m is written as ``m / d``. For hd d = 1.
* delay = output crossing of output_threshold_pct minus input crossing of
  input_threshold_pct; transition = output slew-threshold to slew-threshold time / d.
  Waveforms are read from ngspice's binary raw file and measured here (linear
  interpolation between time points); the time step is at most 1 ps (kit-facts).
* Input pin capacitance: C = Q / dV, Q the charge the ramp source delivers into the pin
  (the integral of its current) from the DC state before the edge to the settled state
  after it, with the output loaded; the rise and fall values are averaged. Both states
  are DC, so Q is the difference of the pin's total charge between them (gate and
  wiring capacitance, Miller charge included) and does not depend on the point; the
  first characterised (slew, load) point of each state is used, and the pin's value is
  the largest over its states.
  Every point must settle: the output must end within 1 % of its final rail, or the
  point is re-run with a longer window (never extrapolated).
* A point that fails (ngspice error, no crossing, NaN, no toggle) raises SpiceError
  naming the deck and the point (cell, arc, edge, slew, load). No defaults.

The adaptive index (issue 17, wacor.char.refine, wacor.char.rounds): the tables that are
written (tt and the ep corners, extracted) keep the kit's grid and gain lines between
its points where their own bilinear interpolation misses REFINE_FRACTION of the
specification's point bound at probe points; round 0 simulates the grid and the first
probes, each further round the points the rule asks for, until none (or a count limit,
named in the log and char/refine.json). Every pin pair's tables share one grid at every
written corner. The kit_tt and plain kinds (compared with the kit's tables at its own
points) keep the kit's grid.

Batching: one ngspice process per (arc state, input edge, chunk of points), the points
moved with ``alter`` (the ramp's PWL vector and the load capacitor; ngspice's own
report of what it holds is checked against the request); tasks of at most 25 points
run in parallel threads (cfg.n_workers, the costliest first), each in its own folder,
one ngspice thread each. Results are kept per
point on disk, so a run resumes where it stopped.

Model sets (libcorner): tt plus ep<label> for each corner of cfg.characterise (labels
from run_dir/corners/corners.json), each from run_dir/fit/models/<libcorner>/
models.lib.sp written by the fit stage (missing: CharError, run `wacor fit` first; no
stand-ins), and kit_tt, the kit's combined-family tt models reduced to the cells'
devices.

Public:
  run(cfg, run_dir)                  the stage (tt, ep*, kit_tt) x kinds -> cells.json,
                                     and char/refine.json (the adaptive index's grids)
  characterise(cells, kit, library, sources, kinds, grid, run_dir, n_workers)
  simulate_arc_points(...)           arbitrary (slew, load) points of one arc (sign-off)
  build_kit_combined_deck(kit, dir)  the kit's combined-family tt models, two devices only
  kit_cell(kit, library, cell)       the kit Liberty's cell record and header (cached)
"""
from __future__ import annotations

import hashlib
import json
import threading
import time
from pathlib import Path
from wacor.core import records
from wacor.char.extract import cell_netlist, read_netlist
from wacor.core.config import twin_run_dir
from wacor.core.kit import Kit, open_kit
from wacor.liberty.kitlib import KitCell, KitLibrary, LibHeader, kit_liberty_path, read_kit_library
from wacor.core.records import CellChar
from wacor.char.arcs import ArcPlan, sensitising_states
from wacor.char.combinational import assemble_cell, arc_tasks
from wacor.char.common import CharError, log
from wacor.char.flopcell import FlopPlan, assemble_flop, plan_flop
from wacor.char.refine import REFINE_FRACTION
from wacor.char.rounds import CombCell, FlopMember, Refiner
from wacor.char.runner import EdgeJob, PointSpec, Task, execute_tasks, run_edge
from wacor.char.sources import (ModelSource, cover_sources, include_line, model_sources,
                                scope_sources)
from wacor.char.waveform import Thresholds


# ====================================================================== kit reading
_KITLIB_CACHE: dict[tuple[str, str], KitLibrary] = {}
_KITLIB_LOCK = threading.Lock()


def kit_cell(kit: Kit, library: str, cell: str) -> tuple[KitCell, LibHeader]:
    path = kit_liberty_path(kit, library)
    with _KITLIB_LOCK:
        key = (str(path), cell)
        if key not in _KITLIB_CACHE:
            _KITLIB_CACHE[key] = read_kit_library(path, [cell])
        lib = _KITLIB_CACHE[key]
    return lib.cells[cell], lib.header


def _library_of(cell: str) -> str:
    if "__" not in cell:
        raise ValueError(f"give the full cell name (library__cell), not {cell!r}")
    return cell.split("__", 1)[0]


# ====================================================================== direct points
def simulate_arc_points(cell: str, arc, points: list[tuple[float, float]],
                        models_include: Path | str, netlist_kind: str, work_dir: Path,
                        header: LibHeader, *, kit: Kit | None = None,
                        netlist: Path | None = None, libcorner: str = "direct"
                        ) -> list[tuple[float, float, float, float]]:
    """Simulate arbitrary (slew, load) points of one arc of one cell directly.

    cell: full name (sky130_fd_sc_hd__nand3_1). arc: anything with related_pin, pin,
    timing_sense (and optionally when): a records.TimingArc or a kitlib.KitTiming;
    every sensitising state is derived again from the kit's function (and checked
    against arc.states when it has them), each simulated, and each value is the
    latest of the states, as the tables are written. points: (slew, load) in the
    library's units (ns, pF for sky130). models_include: a model file, or a deck line
    starting with '.' (e.g. '.lib "/.../sky130.lib.spice" tt'). netlist_kind: extracted
    or plain (the netlist is written under work_dir/netlists), or pass `netlist`, a
    file holding `.subckt <cell>` with the kit's ports (e.g. a planted fault).
    Returns per point (cell_rise, cell_fall, rise_transition, fall_transition) in ns.
    Raises SpiceError naming the deck and point on any failed or unmeasurable run.
    """
    kit = kit or open_kit()
    work_dir = Path(work_dir)
    library = _library_of(cell)
    kcell, _ = kit_cell(kit, library, cell)
    th = Thresholds.from_header(header)
    when = getattr(arc, "when", "") or ""
    states = sensitising_states(kcell, arc.related_pin, arc.pin, arc.timing_sense, when)
    given = getattr(arc, "states", None)
    if given and [dict(g) for g in given] != [st for st, _ in states]:
        raise CharError(f"{cell} {arc.related_pin}->{arc.pin}: states {given} differ "
                        f"from the function's {[st for st, _ in states]}")
    if netlist is not None:
        net = read_netlist(Path(netlist), cell, netlist_kind)
    else:
        net = cell_netlist(kit, library, cell, netlist_kind, work_dir / "netlists")
    inc = include_line(models_include)
    mpath = None if str(models_include).lstrip().startswith(".") else Path(models_include)
    src = ModelSource(libcorner, inc, mpath, "?")
    _, loads = kcell.grid()
    pts = [PointSpec(float(s), float(c)) for s, c in points]
    tag = hashlib.sha1((str(net.path.resolve()) + inc).encode()).hexdigest()[:8]
    per_state = []
    for side, out in states:
        plan = ArcPlan(arc.related_pin, arc.pin, arc.timing_sense, when, side, out)
        res = {}
        for edge in ("rise", "fall"):
            job = EdgeJob(cell=cell, kind=netlist_kind, libcorner=libcorner, netlist=net,
                          models=inc, models_digest=src.digest(), kcell=kcell, arc=plan,
                          in_edge=edge, th=th, load_scale=max(loads))
            res[edge] = run_edge(job, pts, work_dir / "points" / f"{cell}_{tag}"
                                 / plan.folder / f"in{edge}")
        rows = []
        for a, b in zip(res["rise"], res["fall"]):
            by_out = {a.out_edge: a, b.out_edge: b}
            if set(by_out) != {"rise", "fall"}:
                raise CharError(f"{cell} {plan.label} [{plan.state_tag}]: both input edges "
                                f"give an output {a.out_edge}")
            rows.append((by_out["rise"].delay_ns, by_out["fall"].delay_ns,
                         by_out["rise"].transition_ns, by_out["fall"].transition_ns))
        per_state.append(rows)
    # the latest of the states, value by value (the rule the tables are written by)
    return [tuple(max(st[k][v] for st in per_state) for v in range(4))
            for k in range(len(pts))]


SIGNOFF_KIND = "extracted"   # the netlist kind the Liberty files are written from


def kinds_for(libcorner: str, kinds: list[str]) -> list[str]:
    """The netlist kinds a model set is characterised with: tt and kit_tt with every
    kind of the job (the comparison with the kit's tt tables), an ep corner with the
    sign-off kind only (its Liberty is written from it; nothing reads another kind)."""
    if libcorner in ("tt", "kit_tt"):
        return list(kinds)
    return [k for k in kinds if k == SIGNOFF_KIND]


def characterise(cells: list[str], kit: Kit, library: str, sources: list[ModelSource],
                 kinds: list[str], grid, run_dir: Path, n_workers: int,
                 nets_dir: Path | None = None, constraint_grid="full",
                 plain_cells: list[str] | None = None, refine_written: bool = False
                 ) -> dict[tuple[str, str], list[CellChar]]:
    """Characterise full-named `cells` for every model source and netlist kind (a cell
    with an ff group as a flop: wacor.char.flopcell); the plain kind for `plain_cells`
    (full names; None: `cells`), which may name cells outside `cells`. refine_written:
    the adaptive index (wacor.char.refine) on the tables that are written."""
    lp = plan_library(cells, kit, library, sources, kinds, grid, run_dir, nets_dir,
                      constraint_grid, plain_cells, refine_written)
    run_rounds([lp], n_workers)
    return lp.finish()


def _execute(tasks: list, n_workers: int) -> dict[int, list]:
    t0 = time.monotonic()
    log(f"{len(tasks)} tasks ({sum(t.n_points for t in tasks)} points) "
        f"on {n_workers} workers")
    results = execute_tasks(tasks, n_workers)
    log(f"done in {time.monotonic() - t0:.1f} s")
    return results


def run_rounds(plans: list[LibraryPlan], n_workers: int) -> None:
    """Round 0 of every library's tasks in one pool (the costliest first: no core waits
    at the end of the first library's for the second's to start), then the refinement
    rounds, each in one pool, until no library has a point more to simulate."""
    owners = [(t, lp, own) for lp in plans for t, own in lp.round0]
    r = 0
    while owners:
        results = _execute([t for t, _, _ in owners], n_workers)
        for k, (t, lp, own) in enumerate(owners):
            lp.absorb(own, t, results[k])
        r += 1
        owners = [(t, lp, own) for lp in plans for t, own in lp.next_round()]
        if owners:
            log(f"refinement round {r}: {len(owners)} tasks")


def is_written(libcorner: str, kind: str) -> bool:
    """Whether a model set's tables of a netlist kind are written into a Liberty file
    (tt and the ep corners on the sign-off kind; kit_tt and plain are compared only)."""
    return kind == SIGNOFF_KIND and libcorner != "kit_tt"


class LibraryPlan:
    """One library's characterisation: round 0's tasks (each with its owner: a
    CombCell, or a flop's (key, index) slot), its refinement, and its records."""

    def __init__(self, library: str, sources, kinds, cells_of, lib, run_dir: Path):
        self.library, self.sources, self.kinds = library, sources, kinds
        self.cells_of, self.lib, self.run_dir = cells_of, lib, run_dir
        self.round0: list[tuple[Task, object]] = []
        self.combs: dict[tuple[str, str, str], CombCell] = {}
        self.flops: dict[tuple[str, str, str], tuple[FlopPlan, dict[int, list]]] = {}
        self.flop_members: dict[tuple[str, str, str], list[FlopMember]] = {}
        self.refiner = Refiner(library)

    def absorb(self, owner, task, got: list) -> None:
        if isinstance(owner, CombCell):
            owner.absorb(task, got)
            return
        if isinstance(owner, FlopMember):     # both Q edges' members see every run
            for fm in self.flop_members[owner.plan_key]:
                fm.absorb(task, got)
            return
        key, n = owner
        self.flops[key][1][n] = got
        fp = self.flops[key][0]
        if any(task is t for t in [*fp.clk_q, *fp.probes]):
            for fm in self.flop_members.get(key, []):
                fm.absorb(task, got)

    def next_round(self) -> list[tuple[Task, CombCell]]:
        return self.refiner.next_tasks()

    def finish(self) -> dict[tuple[str, str], list[CellChar]]:
        """Every (libcorner, kind)'s records, each cells.json written."""
        out: dict[tuple[str, str], list[CellChar]] = {}
        for src in self.sources:
            for kind in kinds_for(src.libcorner, self.kinds):
                cc = []
                for c in self.cells_of(kind):
                    key = (src.libcorner, kind, c)
                    if key in self.flops:
                        fp, res = self.flops[key]
                        fms = self.flop_members.get(key, [])
                        got = (self.refiner.edge_grids(c, (fp.job.clock_pin, fp.job.out_pin))
                               if fms else None)
                        cc.append(assemble_flop(
                            fp, self.lib.cells[c], [res[n] for n in range(len(fp.tasks))],
                            extra=fms[0].done if fms else (),
                            grids=got[0] if got else None, probes=got[1] if got else None))
                        continue
                    comb = self.combs[key]
                    refined = is_written(src.libcorner, kind) and any(
                        k[0] == c for k in self.refiner.units)
                    cc.append(assemble_cell(
                        c, kind, src.libcorner, self.lib.cells[c], comb.plans, comb.s_sel,
                        comb.l_sel, comb.results,
                        self.refiner.grids(c) if refined else None,
                        self.refiner.probes(c) if refined else None))
                out[(src.libcorner, kind)] = cc
                odir = self.run_dir / "char" / src.libcorner / kind
                records.save(odir / "cells.json", cc)
                (self.run_dir / "char" / src.libcorner / "models.json").write_text(
                    json.dumps({"libcorner": src.libcorner, "include": src.include,
                                "path": str(src.path) if src.path else None,
                                "family": src.family}, indent=1) + "\n")
        if self.refiner.units:
            (self.run_dir / "char" / "refine.json").write_text(json.dumps(
                {"library": self.library, "fraction": REFINE_FRACTION,
                 "units": self.refiner.summary()}, indent=1) + "\n")
        return out


def plan_library(cells: list[str], kit: Kit, library: str, sources: list[ModelSource],
                 kinds: list[str], grid, run_dir: Path, nets_dir: Path | None = None,
                 constraint_grid="full", plain_cells: list[str] | None = None,
                 refine_written: bool = False) -> LibraryPlan:
    """characterise's plan: its round-0 tasks and their owners, run by run_rounds;
    finish() -> its records (each (libcorner, kind)'s cells.json written)."""
    run_dir = Path(run_dir)
    plain = list(cells) if plain_cells is None else list(plain_cells)

    def cells_of(kind: str) -> list[str]:
        return plain if kind == "plain" else list(cells)
    every = list(dict.fromkeys(list(cells) + plain))
    lib = read_kit_library(kit_liberty_path(kit, library), every)
    th = Thresholds.from_header(lib.header)
    nets_dir = nets_dir or run_dir / "char" / "netlists" / library
    nets = {(c, k): cell_netlist(kit, library, c, k, nets_dir)
            for k in sorted({k for src in sources for k in kinds_for(src.libcorner, kinds)})
            for c in cells_of(k)}
    # a device size no bin of a model deck covers gets a named bin (modelbins: the
    # nearest bin at its length, copied to cover that one size), logged and recorded
    devices = [d for n in nets.values() for d in n.devices]
    sources, subs = cover_sources(sources, devices, run_dir / "char" / "models" / "covered")
    # each legacy deck cut to the bins these devices use (modelscope: same results,
    # 0.02 s of parse a run instead of 0.52 s)
    sources = scope_sources(sources, devices, run_dir / "char" / "models" / "scoped")
    for sub in subs:
        log(f"model cover ({library}): {sub.note()}")
    if subs:   # the record sign-off reports (one per size; every corner's deck alike)
        notes = sorted({s.note() for s in subs})
        cover = run_dir / "char" / "models" / "covered" / "substitutions.json"
        cover.parent.mkdir(parents=True, exist_ok=True)
        cover.write_text(json.dumps({"library": library, "substitutions": notes},
                                    indent=1) + "\n")
    lp = LibraryPlan(library, sources, kinds, cells_of, lib, run_dir)
    for src in sources:
        for kind in kinds_for(src.libcorner, kinds):
            out_dir = run_dir / "char" / src.libcorner / kind
            for c in cells_of(kind):
                key = (src.libcorner, kind, c)
                probe = refine_written and is_written(src.libcorner, kind)
                if lib.cells[c].ff:
                    fp = plan_flop(src, kind, c, nets[(c, kind)], lib.cells[c], th, grid,
                                   constraint_grid, out_dir, probe=probe)
                    lp.flops[key] = (fp, {})
                    lp.round0 += [(t, (key, n)) for n, t in enumerate(fp.tasks)]
                    if probe:
                        lp.flop_members[key] = lp.refiner.add_flop(fp, key)
                    continue
                tasks, plans, s_sel, l_sel = arc_tasks(src, kind, c, nets[(c, kind)],
                                                        lib.cells[c], th, grid, out_dir,
                                                        probe=probe)
                comb = CombCell(src, kind, c, nets[(c, kind)], lib.cells[c], th, out_dir,
                                plans, s_sel, l_sel)
                lp.combs[key] = comb
                lp.round0 += [(t, comb) for t in tasks]
                if probe:
                    lp.refiner.add(comb)
    return lp


def run(cfg, run_dir: Path) -> dict[tuple[str, str, str], list[CellChar]]:
    """The char stage: for tt, the ep<label> corner of every corner in cfg.characterise
    (the fit stage's models must exist: CharError otherwise) and kit_tt, for every
    netlist kind, write run_dir/char/<libcorner>/<kind>/cells.json (list[CellChar]);
    for a twin library the same in run_dir/<twin_library>/char/. Returns the records by
    (library, libcorner, kind)."""
    run_dir = Path(run_dir)
    kit = open_kit(cfg.kit)
    plans = []
    for view in cfg.views():      # the library, then its twin in its own run folder
        lib_dir = run_dir if view is cfg else twin_run_dir(run_dir, cfg)
        log(f"{view.library}: {len(view.cells)} cells")
        sources = model_sources(view, lib_dir, kit)
        cells = [view.cell_name(c) for c in view.cells]
        plans.append(plan_library(cells, kit, view.library, sources, view.kinds, view.grid,
                                  lib_dir, constraint_grid=view.constraint_grid,
                                  plain_cells=[view.cell_name(c) for c in view.plain_list],
                                  refine_written=cfg.refine))
    run_rounds(plans, cfg.n_workers)
    out = {}
    for lp in plans:
        out.update({(lp.library, *k): v for k, v in lp.finish().items()})
    return out
