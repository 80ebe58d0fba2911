"""The `signoff` stage: every gate on what the run wrote, one report, non-zero exit
on any miss.

Gates (wacor/core/gates.py holds the limits):
  radius      every equal-probability corner at 3 in component space
  labels      every corner's label agrees with its own figures
  playback    each fitted corner's model deck, played back fresh, hits its nine points
  sta_read    OpenSTA reads every Liberty (and the path's SPEF and SDF) with no
              Warning/Error line
  yosys       Yosys maps the small design onto every Liberty; equivalence proven
  kit_median  our tt tables vs the kit's tt tables: median error per netlist kind
  reference   every Liberty, as OpenSTA reads it, vs an independent deck at grid points:
              delay, transition, timing_sense (measured), input capacitance
  offgrid     OpenSTA interpolation vs the independent deck at fixed off-grid points
  path        report_dcalc arcs and write_path_spice arrival vs ngspice (placed and
              routed path, SPEF with the spec's RC rules for the corner), SDF read back
  timing      the derated sign-off timing of that path: the spec's SDC, derates and
              limits; setup and hold slack, limit violators, the derates acting
"""
from __future__ import annotations

import json
import math
from pathlib import Path

from wacor.char import bincheck, modelbins, modelscope
from wacor.char.extract import cell_netlist
from wacor.core import gates, leftout, records, tool
from wacor.core.config import twin_run_dir
from wacor.core.errors import StageOutputError
from wacor.core.kit import open_kit
from wacor.liberty import stage as liberty_stage, writer as liberty
from wacor.liberty.kitlib import KitLibrary, kit_liberty_path, read_kit_library
from wacor.signoff import (cellorder, compare, listed, mcmm, offgrid, pathcheck, sdc, timing,
                           twins, twins_report)
from wacor.signoff.pathrecords import PathReport
from wacor.signoff.refs import devref, reference, refflop, refflop_lib
from wacor.signoff.report import markdown, twin_md
# Signoff is read here by the tests too
from wacor.signoff import passed
from wacor.signoff.session import Signoff, both_libraries, each_corner
from wacor.signoff.tools import sta, synth
from wacor.stats import corners, fit


def _gate_dicts(results: list[gates.GateResult]) -> list[dict]:
    return [dict(gate=r.gate, where=r.where, value=r.value, limit=r.limit, ok=r.ok)
            for r in results]


def _lib_corners(cs: records.CornerSet, cfg) -> dict[str, str]:
    """libcorner -> label, tt first, then the config's corners in its order."""
    by = {c.name: c for c in cs.corners}
    return {"tt": "TT", **{fit.libcorner_name(by[n]): by[n].label for n in cfg.characterise}}


def check_corners(so: Signoff) -> records.CornerSet:
    """Radius, back-projection and labels of the stored corners; the PCA summary."""
    cs = records.load_stage(so.run_dir / "corners" / "corners.json", records.CornerSet,
                            "corners", so.run_dir)
    so.section("radius", corners.check_radii(cs),
               {"radii": {c.name: c.radius for c in cs.corners}})
    # each corner's 18 figures projected back through the loadings: radius 3 and the
    # stored x again (catches a mapping or scaling error the stored x cannot show)
    so.section("projection", corners.check_projection(cs), {})
    so.section("labels", corners.check_labels(cs),
               {"labels": {c.name: c.label for c in cs.corners}})
    base = corners.label_base(cs)
    so.report["pca"] = {
        "k": cs.k, "k_total": cs.k_total, "k_skew": cs.k_skew,
        "explained_variance": cs.explained_variance[:cs.k + 2],
        "fractions": {c.name: c.fraction for c in cs.corners},
        "rule_fractions": {c.name: c.rule_fraction for c in cs.corners},
        "rules": {c.name: c.rule for c in cs.corners},
        "ion_shifts": {c.name: {d: corners.device_shift(c.figures, base, d)
                                for d in records.DEVICES} for c in cs.corners},
        "ion_shifts_narrow": {c.name: {d: corners.device_shifts(c.figures, base, d)[1]
                                       for d in records.DEVICES} for c in cs.corners}}
    return cs


def _worst(res: list[gates.GateResult]) -> dict:
    return {"worst_of_gate": max(abs(r.value) / r.limit for r in res),
            "errors": {r.where: r.value for r in res}}


def check_playback(so: Signoff, cs: records.CornerSet) -> None:
    """Every fitted corner played back with the fit's evaluator and with an independent
    deck (devref: no code shared with mc/measure); labels from the latter."""
    by_name = {c.name: c for c in cs.corners}
    pb, pb_info, ind, ind_info, lab_sim = [], {}, [], {}, []
    for name in so.cfg.characterise:
        c = by_name[name]
        lc = fit.libcorner_name(c)
        _, res = fit.playback(so.kit, so.out_dir / "playback" / lc, {}, c.figures,
                              model_path=so.models(lc))
        pb += res
        pb_info[lc] = _worst(res)
        sim = devref.figures(so.kit, so.models(lc), so.out_dir / "playback_independent" / lc)
        res = [gates.playback(k, c.figures[k], sim[k]) for k in records.FIGURE_KEYS]
        ind += res
        ind_info[lc] = _worst(res)
        lab_sim += corners.check_labels_from(cs, name, sim)
    so.section("playback", pb, pb_info)
    so.section("playback_independent", ind, ind_info)
    so.section("labels_simulated", lab_sim, {})
    fits = records.load_stage(so.run_dir / "fit" / "fit.json", dict, "fit", so.run_dir)
    if "TT" in fits:
        so.report["tt_nominal_vs_mc_mean"] = {
            dev: {k: v["error"] for k, v in d["playback"].items()}
            for dev, d in fits["TT"]["devices"].items()}


def check_tools_read(so: Signoff) -> None:
    """OpenSTA reads every Liberty with no Warning/Error line; Yosys maps onto each."""
    libs = sorted((so.run_dir / "liberty").glob("*.lib"))
    if not libs:
        raise StageOutputError(f"{records.shown(so.run_dir / 'liberty')} holds no Liberty: "
                               f"run `wacor liberty --run {records.shown(so.run_dir)}`")
    left = sorted((so.run_dir / "liberty" / "left_out").glob("*.lib")) if so.left else []
    sta_res, ys_res, ys_info = [], [], {}
    for lib in libs + left:       # every Liberty written, the listed cells' too
        shown = f"{lib.parent.name}/{lib.name}" if lib in left else lib.name
        try:
            sta.read_check([lib], so.out_dir / "sta_read" / lib.parent.name / lib.stem)
            sta_res.append(gates.zero_count(0, "sta_warnings", shown))
        except sta.StaError as exc:
            sta_res.append(gates.zero_count(max(1, len(exc.lines or [])), "sta_warnings",
                                            f"{shown}: {exc}"))
        if lib in left:
            continue
        try:
            ys = synth.map_and_prove(lib, so.out_dir / "yosys" / lib.stem,
                                     reference_liberty=kit_liberty_path(so.kit, so.cfg.library))
            ys_res += ys.gates
            ys_info[lib.name] = ys.summary()
        except synth.YosysError as exc:
            ys_res.append(gates.zero_count(1, "yosys", f"{lib.name}: {exc}"))
    so.section("sta_read", sta_res, {"libraries": [p.name for p in libs],
                                     "left_out_libraries": [p.name for p in left]},
               split=None)
    so.section("yosys", ys_res, {"design": synth.SMALL_TOP, "libraries": ys_info})


def check_kit_tables(so: Signoff, kit_lib: KitLibrary) -> None:
    """Our tt (and, for information, the kit's combined tt) against the kit's tables,
    per netlist kind: the gates on the cells not listed for that kind (pooled and per
    cell), each listed cell's on its own (kept for the left_out section)."""
    kinds = so.cfg.kinds
    res, info, listed_info = [], {}, {}
    families = ("tt", "kit_tt") if so.cfg.kit_family else ("tt",)
    for family in families:
        for kind in kinds:
            p = so.run_dir / "char" / family / kind / "cells.json"
            cells = records.load_stage(p, list[records.CellChar], "char", so.run_dir)
            left = set(so.listed_of(kind)) if family == "tt" else set()
            mine = [c for c in cells if c.name not in left]
            cmp_ = compare.compare_with_kit(mine, kit_lib.cells) if mine else None
            info[f"{family}/{kind}"] = cmp_.summary() if cmp_ else {"median_abs": math.nan}
            if family != "tt":
                continue
            if cmp_:  # the gate: our re-characterised tt vs the kit's tables
                res += _kit_gates(cmp_)
            for c in (c for c in cells if c.name in left):
                one = compare.compare_with_kit([c], kit_lib.cells)
                listed_info[f"{c.name} ({kind})"] = one.summary()
                so.keep_listed("kit_median", c.name, kind,
                               [g for g in _kit_gates(one) if g is not one.gate])
    fam = {f: {k: info[f"{f}/{k}"]["median_abs"] for k in kinds} for f in families}
    closer = ({k: ("legacy (tt)" if fam["tt"][k] < fam["kit_tt"][k] else "combined (kit_tt)")
               for k in kinds} if "kit_tt" in fam else "not characterised (kit_family = false)")
    so.section("kit_median", res, {"comparisons": info, "family_medians": fam,
                                   "kit_tables_follow_more_closely": closer,
                                   "left_out_comparisons": listed_info}, split=None)


def _kit_gates(cmp_: compare.KitComparison) -> list[gates.GateResult]:
    """A comparison's gates: pooled, per cell, senses, the flop's timing checks."""
    return ([cmp_.gate] + cmp_.cell_gates + cmp_.senses
            + ([cmp_.constraint_gate] if cmp_.constraint_gate is not None else []))


def state_spread(so: Signoff, lib_corners: dict[str, str]) -> None:
    """For the report: each timing group's sensitising states and the largest spread
    between them per table (char's records of the Liberty's netlist kind)."""
    out = {}
    for lc in lib_corners:
        p = so.run_dir / "char" / lc / "extracted" / "cells.json"
        cells = records.load_stage(p, list[records.CellChar], "char", so.run_dir)
        out[lc] = [{"cell": c.name, "arc": f"{a.related_pin}->{a.pin}",
                    "timing_sense": a.timing_sense, "states": a.states,
                    "rel": a.state_spread, "ns": a.state_spread_ns}
                   for c in cells for a in c.arcs]
    so.report["state_spread"] = out


def flop_report(so: Signoff, lib_corners: dict[str, str], kit_lib: KitLibrary) -> None:
    """For the report: each corner's flop (char's records of the Liberty's netlist kind)
    against the kit's tt tables: CLK->Q median, every timing-check point in ps and %,
    and the far-edge CLK->Q the criterion was taken against (the gates: kit_median at
    tt, the reference's capture/fail checks at every corner)."""
    out = {}
    for lc in lib_corners:
        p = so.run_dir / "char" / lc / "extracted" / "cells.json"
        flops = [c for c in records.load_stage(p, list[records.CellChar], "char", so.run_dir)
                 if c.ff]
        if not flops:
            continue
        cmp_ = compare.compare_with_kit(flops, kit_lib.cells)
        out[lc] = {"clk_q_median_abs": cmp_.per_cell_median(),
                   "clk_q_per_table": cmp_.per_table_kind_median(),
                   "checks": cmp_.summary()["constraints"]["tables"],
                   "clk_q_arcs": cmp_.summary()["arcs"],
                   "pulse_floor_ns": {c.name: w.floor_ns for c in flops for w in c.pulse_widths}}
    if out:
        so.report["flop"] = out


def check_reference(so: Signoff, lc: str, lib: Path, net_of: dict, kit_lib: KitLibrary,
                    prefix: str = "") -> None:
    """One Liberty against the independent reference (refs/reference.py: its own deck,
    stimulus, .meas and function evaluator, nothing of wacor.char) at grid points
    (prefix "left_out_": the listed cells' Liberty, its results kept for them)."""
    work = so.out_dir / f"{prefix}reference" / lc
    res = reference.check_liberty(lib, so.cell_models(lc), net_of, kit_lib.path, work,
                                  n_workers=so.cfg.n_workers)
    kinds: dict[str, int] = {}
    for r in res:
        kinds[r.gate] = kinds.get(r.gate, 0) + 1
    so.section(f"{prefix}reference_{lc}", res, {
        "checks_by_kind": kinds,
        "worst_point_of_allowed": max((r.value for r in res if r.gate == "point"),
                                      default=float("nan")),
        "flop": _flop_reference(work / "flop" / "summary.json")})


def _flop_reference(path: Path) -> dict:
    """The flop checks' own record (refflop's summary), for the report: per cell the
    search's resolution, the worst entry's error against the reference as a share of
    the point bound, and per entry the written value, the reference (the worst state's)
    and that share."""
    if not path.is_file():
        return {}
    out = {}
    for cell, s in json.loads(path.read_text()).items():
        entries = [{"where": e["where"].split(f"{cell} ", 1)[-1], "value_ns": e["value_ns"],
                    "reference_ns": e["reference_ns"], "state": e["state"],
                    "ratio": e["ratio"]} for e in s["constraints"]]
        out[cell] = {"resolution_ns": s["resolution_ns"], "load_pf": s["constraint_load_pf"],
                     "worst_ratio": max((e["ratio"] for e in entries), default=float("nan")),
                     "trials": s.get("constraint_trials"), "entries": entries,
                     "caps": s["caps"]}
    return out


def check_order(so: Signoff, lib_of: dict[str, Path], lib_corners: dict[str, str],
                left_of: dict[str, Path]) -> None:
    """Labels at cell level: each corner's delays on its label's side of tt's, on the
    written Liberty and on the listed cells' (their tables are the corner's own
    measurement too; a skew is checked on single-stage cells only, which the written
    library may lack): the label is the corner's, so both count."""
    order = []
    for libs in (lib_of, left_of):
        if libs:
            order += cellorder.check_libraries(libs["tt"], {
                lc: (lab, libs[lc]) for lc, lab in lib_corners.items() if lc != "tt"})
    so.section("corner_order", order, {
        "tables": len(order), "least_margin": min((r.value for r in order),
                                                  default=float("nan"))}, split=None)


def check_offgrid(so: Signoff, lc: str, lib: Path, net_of: dict, kit_lib: KitLibrary,
                  cells: list[str], prefix: str = "") -> None:
    """OpenSTA's interpolation against direct runs: the combinational cells through the
    reference's edge deck, a flop's CLK->Q through its flop deck (refflop); `cells` the
    Liberty's (prefix "left_out_": the listed cells' Liberty)."""
    work = so.out_dir / f"{prefix}offgrid" / lc
    flops = refflop_lib.flop_names(lib)
    comb = refflop_lib.without_cells(lib, flops, work / "comb.lib") if flops else lib
    sim = reference.reference_simulator(so.cell_models(lc), net_of, kit_lib.path, work,
                                        reference.functions_of(comb),
                                        pg_pins=reference.pg_pins_of(comb),
                                        n_workers=so.cfg.n_workers)
    fsim = (refflop.flop_simulator(lib, so.cell_models(lc), net_of, kit_lib.path, work / "flop",
                                   n_workers=so.cfg.n_workers) if flops else None)

    def simulate(cell, arc, points):
        return (fsim if cell in flops else sim)(cell, arc, points)
    # the combinational cells' points in one set of batches (the job's workers busy)
    simulate.prefetch = lambda reqs: sim.prefetch([r for r in reqs if r[0] not in flops])
    og = offgrid.check_offgrid(lib, simulate, work / "sta", cells=cells)
    so.section(f"{prefix}offgrid_{lc}", og.results, og.summary())


def check_path(so: Signoff, lc: str, lib: Path, nets: list[Path]) -> PathReport:
    """The placed-and-routed path at one corner (its RC rules), then its derated
    sign-off timing (the spec's SDC, derates and limits; wacor/signoff/timing.py)."""
    with so.timed(f"path_{lc}"):
        pr = pathcheck.check_path(so.out_dir / "path" / lc, lib, so.cell_models(lc), nets,
                                  so.spec.rc_rules(lc), lc, so.spec,
                                  n_workers=so.cfg.n_workers)
        so.section(f"path_{lc}", pr.gates, {
            "text": pr.summary(),
            "arcs": [{"where": a.where, "load_pf": a.load_pf, "sta_delay_ns": a.sta_delay_ns,
                      "spice_delay_ns": a.spice_delay_ns, "delay_err": a.delay_err,
                      "sta_slew_ns": a.sta_slew_ns, "spice_slew_ns": a.spice_slew_ns,
                      "slew_err": a.slew_err, "timing_sense": a.timing_sense,
                      "states": len(a.states), "on_path": a.on_path,
                      "own_delay_ns": a.own_delay_ns, "own_slew_ns": a.own_slew_ns}
                     for a in pr.arcs],
            "sdf": {"arcs_compared": pr.sdf_arcs_compared,
                    "edge_qualified": pr.sdf_edge_qualified,
                    "mismatches": len(pr.sdf_mismatch_lines),
                    "opensta_own_sdf_mismatches": len(pr.sdf_opensta_mismatch_lines)},
            "path": ({"sta_arrival_ns": pr.path.sta_arrival_ns,
                      "spice_arrival_ns": pr.path.spice_arrival_ns, "err": pr.path.err}
                     if pr.path else None),
            "sdf_warning_lines": len(pr.sdf_warning_lines)})
    with so.timed(f"timing_{lc}"):
        tr = timing.signoff_timing(lib, Path(pr.routed_verilog), pr.top, Path(pr.spef),
                                   so.spec, lc, so.out_dir / "timing" / lc,
                                   case_analysis=pr.case_analysis,
                                   clock_port=pr.clock_port or None)
        text = tr.summary()
        so.section(f"timing_{lc}", tr.gates, {
            "text": text if isinstance(text, str) else json.dumps(text),
            "setup_slack_ns": tr.setup_slack_ns, "hold_slack_ns": tr.hold_slack_ns,
            "late_ratio": tr.late_ratio, "early_ratio": tr.early_ratio})
    return pr


def check_mcmm(so: Signoff) -> None:
    """Multi-corner STA as a user runs it: one OpenSTA session, every corner's Liberty
    and SPEF (signoff/mcmm.py, tools/sta/mcmm.tcl)."""
    mm = mcmm.mcmm_timing(**mcmm.run_inputs(so.run_dir), spec=so.spec,
                          work_dir=so.out_dir / "mcmm")
    so.section("mcmm", mm.gates, {
        "setup_slack_ns": mm.setup_slack_ns, "setup_corner": mm.setup_corner,
        "hold_slack_ns": mm.hold_slack_ns, "hold_corner": mm.hold_corner,
        "per_corner": {c: {"setup_ns": v.setup_slack_ns, "hold_ns": v.hold_slack_ns}
                       for c, v in mm.corners.items()}, "text": mm.summary()})


def run(cfg, run_dir: Path) -> dict:
    """Every gate on what the run wrote; report.json and report.md; GateFailure on a
    miss. With a twin library: its own gates in run_dir/<twin_library>/signoff (its
    report there; its sections here too, named '<twin_library>:<section>'), then hd
    against hdll arc by arc (section `twins`, signoff/twins.md). The two libraries' gates
    and each check's corners run at once (wacor.signoff.session), at most the job's
    workers' tools at a time."""
    with tool.slots(cfg.n_workers):
        return _run(cfg, Path(run_dir))


def _run(cfg, run_dir: Path) -> dict:
    so = Signoff(cfg=cfg, run_dir=Path(run_dir), kit=open_kit(cfg.kit), spec=sdc.load_spec(),
                 report={"config": cfg.name, "sections": {}})
    so.out_dir.mkdir(parents=True, exist_ok=True)
    with so.timed("corners_fit_checks"):
        cs = check_corners(so)
        check_playback(so, cs)
    lib_corners = _lib_corners(cs, cfg)
    if not cfg.twin_library:
        check_library(so, lib_corners)
        return _finish(so)
    tw = Signoff(cfg=cfg.twin_view(), run_dir=twin_run_dir(so.run_dir, cfg), kit=so.kit,
                 spec=so.spec, report={"config": f"{cfg.name} ({cfg.twin_library})",
                                       "sections": {}}, log_prefix=f"{cfg.twin_library}: ")
    tw.out_dir.mkdir(parents=True, exist_ok=True)
    # the two libraries' gates at once (each its sections in order, each section's pool
    # the job's workers): one library's serial parts and tails run beside the other's
    # simulations (measured, default job: sign-off kept 4.4 of 8 cores busy one library
    # after the other)
    both_libraries(lambda: check_library(so, lib_corners),
                   lambda: check_library(tw, lib_corners))
    _write_report(tw)
    for name, sec in tw.report["sections"].items():
        so.report["sections"][f"{cfg.twin_library}:{name}"] = sec
    for key in ("left_out_sections", "left_out_info"):
        for name, sec in tw.report.get(key, {}).items():
            so.report.setdefault(key, {})[f"{cfg.twin_library}:{name}"] = sec
    so.results += tw.results
    so.timings.update({f"{cfg.twin_library}:{k}": v for k, v in tw.timings.items()})
    so.report["twin"] = {"library": cfg.twin_library, "ok": tw.report["ok"],
                         "cells": tw.report.get("cells", {}),
                         "report": records.shown(tw.out_dir / "report.md")}
    with so.timed("twins"):
        check_twins(so, tw, lib_corners)
    return _finish(so)


def check_library(so: Signoff, lib_corners: dict[str, str]) -> None:
    """Every gate of one library's Liberty files (so.cfg.library in so.run_dir); the
    cells the left-out list names measured on their own Liberty, judged at the end."""
    cfg = so.cfg
    read_left_out(so)
    with so.timed("liberty_checks"):
        check_tools_read(so)
    with so.timed("kit_compare"):
        kit_lib = read_kit_library(kit_liberty_path(so.kit, cfg.library),
                                   [cfg.cell_name(c) for c in cfg.all_cells])
        check_kit_tables(so, kit_lib)
    state_spread(so, lib_corners)
    flop_report(so, lib_corners, kit_lib)
    # the char stage's extractions (cached by their sources: Magic runs again only when
    # the layout, the rule deck or the script changed)
    nets = {c: cell_netlist(so.kit, cfg.library, c, "extracted",
                            so.run_dir / "char" / "netlists" / cfg.library)
            for c in so.written + so.left}
    net_of = {c: n.path for c, n in nets.items()}
    with so.timed("model_cover"):
        check_model_cover(so, lib_corners, [d for n in nets.values() for d in n.devices])
        scope_models(so, lib_corners, [d for n in nets.values() for d in n.devices])
    lib_of = {lc: liberty.library_path(so.run_dir, cfg.library, lc, kit_lib.header)
              for lc in lib_corners}
    left_of = {lc: liberty.left_out_path(so.run_dir, cfg.library, lc, kit_lib.header)
               for lc in lib_corners} if so.left else {}

    def reference_at(rec: Signoff, lc: str) -> None:
        with rec.timed(f"reference_{lc}"):
            check_reference(rec, lc, lib_of[lc], net_of, kit_lib)
            if so.left:
                check_reference(rec, lc, left_of[lc], net_of, kit_lib, "left_out_")

    def offgrid_and_path_at(rec: Signoff, lc: str) -> None:
        with rec.timed(f"offgrid_{lc}"):
            check_offgrid(rec, lc, lib_of[lc], net_of, kit_lib, so.written)
            if so.left:
                check_offgrid(rec, lc, left_of[lc], net_of, kit_lib, so.left, "left_out_")
        check_path(rec, lc, lib_of[lc], [net_of[c] for c in so.written])
    each_corner(so, list(lib_corners), reference_at)
    with so.timed("corner_order"):
        check_order(so, lib_of, lib_corners, left_of)
    # off-grid, path and derated timing, tt included
    each_corner(so, list(lib_corners), offgrid_and_path_at)
    with so.timed("mcmm"):
        check_mcmm(so)
    check_listed(so)


def read_left_out(so: Signoff) -> None:
    """The list and what the liberty stage wrote with it: the library's entries must
    be the ones the stage used (else its Liberty files are stale: a named error)."""
    so.entries = leftout.load(kit=so.kit)
    rec = liberty_stage.recorded(so.run_dir)
    used = leftout.from_records(rec["entries"], records.shown(so.run_dir / "liberty"))
    now = [e for e in so.entries if e.library == so.cfg.library]
    if used != now:
        raise StageOutputError(
            f"{leftout.LEFT_OUT_PATH.name} lists other {so.cfg.library} cells than the "
            f"liberty stage used: rerun `wacor liberty --force --run "
            f"{records.shown(so.run_dir)}`")
    so.written, so.left = list(rec["written"]), list(rec["left_out"])


def check_listed(so: Signoff) -> None:
    """One result per entry of the library (wacor.signoff.listed): a listed cell must be
    in the job and still miss."""
    in_job = {"extracted": set(so.cfg.cells), "plain": set(so.cfg.plain_list)}
    res = listed.verdicts(so.entries, so.cfg.library, in_job, so.listed_results)
    mine = [e for e in so.entries if e.library == so.cfg.library]
    so.report["cells"] = {"written": so.written, "left_out": so.left,
                          "entries": [e.line() for e in mine]}
    if res:     # no entry of this library: nothing to judge
        so.section("left_out", res, {"entries": {e.line(): listed.worst_by_gate(
            so.listed_results.get((e.cell, e.netlist), [])) for e in mine}}, split=None)


def check_model_cover(so: Signoff, lib_corners: dict[str, str], devices) -> None:
    """Device sizes the fitted decks have no bin for (hdll sdfxtp_1's PMOS): the named
    bin copy the char stage simulated them through (wacor.char.modelbins), made again
    here from each corner's deck, and measured alone in ngspice (wacor.char.bincheck):
    the copy's per-um current between its neighbours' (gates.bin_bracket), and what the
    other neighbour would give (reported). No section when every size is covered."""
    res, info = [], {}
    for lc in lib_corners:
        work, fitted = so.out_dir / "model_cover" / lc, so.models(lc)
        deck, subs = modelbins.cover_deck(fitted, devices, work / "models.lib.sp")
        if subs:
            so.covered[lc] = deck
        for sub in subs:
            chk = bincheck.check_substitution(fitted, sub, work / "check")
            res.append(gates.bin_bracket(chk.bracket_excess(), f"{lc} {sub.note()}"))
            info.setdefault(lc, []).append({"note": sub.note(), "check": chk.line(),
                                            "uncertainty": chk.uncertainty})
    if res:
        so.section("model_cover", res, {"substitutions": info})


def scope_models(so: Signoff, lib_corners: dict[str, str], devices) -> None:
    """Each corner's deck (models: covered where check_model_cover made a copy) cut to
    the bins of `devices`, the signed-off cells' (wacor.char.modelscope)."""
    for lc in lib_corners:
        so.scoped[lc] = modelscope.scope_deck(so.models(lc), devices,
                                              so.out_dir / "models" / lc / "models.lib.sp")


def check_twins(so: Signoff, tw: Signoff, lib_corners: dict[str, str]) -> None:
    """hd against hdll arc by arc (wacor.signoff.twins): each twin table's ratio at
    every corner and both libraries' shift ep / tt side by side; the gate holds each ep
    corner's worst median disagreement of the shifts. Read from the written Liberty
    files (what a user gets); the report in signoff/twins.md."""
    hd = twins_report.read_set(so.run_dir / "liberty", so.cfg.library)
    hdll = twins_report.read_set(tw.run_dir / "liberty", tw.cfg.library)
    missing = [lc for lc in lib_corners if lc not in hd or lc not in hdll]
    if missing:
        raise StageOutputError(f"twins: no Liberty at {missing} in "
                               f"{records.shown(so.run_dir / 'liberty')} or "
                               f"{records.shown(tw.run_dir / 'liberty')}")
    tables, pairing = twins.twin_tables(hd, hdll)
    res = twins.shift_gate(tables, pairing)
    worst = twins.worst_by_corner(tables)
    (so.out_dir / "twins.md").write_text(twins_report.report_md(
        tables, pairing, res, sources=f"hd: {records.shown(so.run_dir / 'liberty')}; "
        f"hdll: {records.shown(tw.run_dir / 'liberty')}"))
    so.section("twins", res, {
        "report": records.shown(so.out_dir / "twins.md"), "tables": len(tables),
        "limit": twins.TWIN_SHIFT_LIMIT,
        "ratio_medians": twins.cell_ratio_medians(tables),
        "worst_shift_disagreement": {c: {"median_abs_d": v, "table": t.label()}
                                     for c, (v, t) in worst.items()},
        "no_twin": pairing.no_twin})


def _write_report(so: Signoff) -> dict:
    """report.json and report.md in so.out_dir (no verdict raised)."""
    rep = so.report
    rep["timings_s"] = {k: round(v, 2) for k, v in so.timings.items()}
    stage_t = so.run_dir / "timings.json"
    try:    # wall times are a record, not a stage output: an unreadable file is skipped
        rep["stage_timings_s"] = {k: v for k, v in json.loads(stage_t.read_text()).items()
                                  if isinstance(v, (int, float))}   # not "usage"
    except (OSError, ValueError, AttributeError):
        pass
    rep["ok"] = all(r.ok for r in so.results)
    rep["gates"] = _gate_dicts(so.results)
    records.save(so.out_dir / "report.json", rep)
    (so.out_dir / "report.md").write_text(markdown(rep) + twin_md(rep))
    return rep


def _finish(so: Signoff) -> dict:
    rep = _write_report(so)
    gates.require(so.results)  # only a passing sign-off marks the stage done (cli)
    for d in [so.run_dir] + ([twin_run_dir(so.run_dir, so.cfg)] if so.cfg.twin_library
                             else []):
        passed.keep(d, so.out_dir / "report.json")
    return rep
