"""The `signoff` stage: every gate on what the run wrote, one report, non-zero exit
on any miss.

Gates (wacor/gates.py holds the limits):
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
import sys
import time
from pathlib import Path

from wacor.core import gates, records
from wacor.core.kit import open_kit
from wacor.liberty.kitlib import read_kit_library, kit_liberty_path


def _log(msg: str) -> None:
    print(f"[wacor] signoff: {msg}", file=sys.stderr, flush=True)


def _gate_dicts(results: list[gates.GateResult]) -> list[dict]:
    return [dict(gate=r.gate, where=r.where, value=r.value, limit=r.limit, ok=r.ok)
            for r in results]


def _lib_corners(cs: records.CornerSet, cfg) -> dict[str, str]:
    """libcorner -> label, tt first, then the config's corners in its order."""
    from wacor.stats.fit import libcorner_name
    by = {c.name: c for c in cs.corners}
    return {"tt": "TT", **{libcorner_name(by[n]): by[n].label for n in cfg.characterise}}


def run(cfg, run_dir: Path) -> dict:
    from wacor.signoff.tools import sta, synth
    from wacor.signoff.refs import devref, reference
    from wacor.stats import corners, fit
    from wacor.signoff import cellorder, compare, mcmm, offgrid, pathcheck, sdc, timing
    from wacor.liberty import writer as liberty
    from wacor.char.extract import cell_netlist

    run_dir = Path(run_dir)
    out_dir = run_dir / "signoff"
    out_dir.mkdir(parents=True, exist_ok=True)
    kit = open_kit(cfg.kit)
    spec = sdc.load_spec()
    cells = [cfg.cell_name(c) for c in cfg.cells]
    report: dict = {"config": cfg.name, "sections": {}}
    all_results: list[gates.GateResult] = []
    timings: dict[str, float] = {}

    def section(name: str, results: list[gates.GateResult], info: dict) -> None:
        all_results.extend(results)
        misses = [str(r) for r in results if not r.ok]
        report["sections"][name] = {"ok": not misses, "checks": len(results),
                                    "misses": misses, **info}
        _log(f"{name}: {len(results)} checks, {len(misses)} missed")

    # ---- corners: radius, projection and labels --------------------------------
    t0 = time.perf_counter()
    cs = records.load(run_dir / "corners" / "corners.json", records.CornerSet)
    radius_res = corners.check_radii(cs)
    section("radius", radius_res, {"radii": {c.name: c.radius for c in cs.corners}})
    # each corner's 18 figures projected back through the loadings: radius 3 and the
    # stored x again (catches a mapping or scaling error the stored x cannot show)
    section("projection", corners.check_projection(cs), {})
    label_res = corners.check_labels(cs)
    section("labels", label_res, {"labels": {c.name: c.label for c in cs.corners}})
    mean = dict(zip(records.FIGURE_KEYS, cs.mean))
    report["pca"] = {"k": cs.k, "k_total": cs.k_total, "k_skew": cs.k_skew,
                     "explained_variance": cs.explained_variance[:cs.k + 2],
                     "fractions": {c.name: c.fraction for c in cs.corners},
                     "rule_fractions": {c.name: c.rule_fraction for c in cs.corners},
                     "rules": {c.name: c.rule for c in cs.corners},
                     "ion_shifts": {c.name: {d: corners.device_shift(c.figures, mean, d)
                                             for d in records.DEVICES} for c in cs.corners}}
    lib_corners = _lib_corners(cs, cfg)

    # ---- playback of every fitted corner: the fit's evaluator and an independent
    # deck (wacor/devref.py, no code shared with mc/measure); labels from the latter
    fits = json.loads((run_dir / "fit" / "fit.json").read_text())
    by_name = {c.name: c for c in cs.corners}
    pb_results, pb_info, ind_results, ind_info, lab_sim = [], {}, [], {}, []
    for name in cfg.characterise:
        c = by_name[name]
        lc = fit.libcorner_name(c)
        model = run_dir / "fit" / "models" / lc / "models.lib.sp"
        _, res = fit.playback(kit, out_dir / "playback" / lc, {}, c.figures, model_path=model)
        pb_results += res
        pb_info[lc] = {"worst_of_gate": max(abs(r.value) / r.limit for r in res),
                       "errors": {r.where: r.value for r in res}}
        sim = devref.figures(kit, model, out_dir / "playback_independent" / lc)
        res = [gates.playback(k, c.figures[k], sim[k]) for k in records.FIGURE_KEYS]
        ind_results += res
        ind_info[lc] = {"worst_of_gate": max(abs(r.value) / r.limit for r in res),
                        "errors": {r.where: r.value for r in res}}
        lab_sim += corners.check_labels_from(cs, name, sim)
    section("playback", pb_results, pb_info)
    section("playback_independent", ind_results, ind_info)
    section("labels_simulated", lab_sim, {})
    if "TT" in fits:
        report["tt_nominal_vs_mc_mean"] = {
            dev: {k: v["error"] for k, v in d["playback"].items()}
            for dev, d in fits["TT"]["devices"].items()}
    timings["corners_fit_checks"] = time.perf_counter() - t0

    # ---- Liberty: OpenSTA reads, Yosys maps ------------------------------------
    t0 = time.perf_counter()
    libs = sorted((run_dir / "liberty").glob("*.lib"))
    if not libs:
        raise FileNotFoundError(f"{run_dir / 'liberty'} holds no Liberty: run `wacor char`")
    sta_res = []
    for lib in libs:
        try:
            sta.read_check([lib], out_dir / "sta_read" / lib.stem)
            sta_res.append(gates.zero_count(0, "sta_warnings", lib.name))
        except sta.StaError as exc:
            sta_res.append(gates.zero_count(max(1, len(exc.lines or [])), "sta_warnings",
                                            f"{lib.name}: {exc}"))
    section("sta_read", sta_res, {"libraries": [p.name for p in libs]})
    ys_res = []
    for lib in libs:
        try:
            m = synth.map_and_prove(lib, out_dir / "yosys" / lib.stem)
            ys_res.append(m.equivalence)
        except synth.YosysError as exc:
            ys_res.append(gates.zero_count(1, "yosys", f"{lib.name}: {exc}"))
    section("yosys", ys_res, {})
    timings["liberty_checks"] = time.perf_counter() - t0

    # ---- against the kit's tt tables ----------------------------------------
    t0 = time.perf_counter()
    kit_lib = read_kit_library(kit_liberty_path(kit, cfg.library), cells)
    kit_res, kit_info = [], {}
    for family in ("tt", "kit_tt"):
        for kind in cfg.netlist_kinds:
            p = run_dir / "char" / family / kind / "cells.json"
            ours = records.load(p, list[records.CellChar])
            cmp_ = compare.compare_with_kit(ours, kit_lib.cells)
            kit_info[f"{family}/{kind}"] = cmp_.summary()
            if family == "tt":  # the gate: our re-characterised tt vs the kit's tables
                kit_res.append(cmp_.gate)
                kit_res += cmp_.senses
    fam = {f: {k: kit_info[f"{f}/{k}"]["median_abs"] for k in cfg.netlist_kinds}
           for f in ("tt", "kit_tt")}
    closer = {k: ("legacy (tt)" if fam["tt"][k] < fam["kit_tt"][k] else "combined (kit_tt)")
              for k in cfg.netlist_kinds}
    section("kit_median", kit_res, {"comparisons": kit_info, "family_medians": fam,
                                    "kit_tables_follow_more_closely": closer})
    timings["kit_compare"] = time.perf_counter() - t0

    # ---- every Liberty against the independent reference (wacor/reference.py:
    # its own deck, stimulus, .meas and function evaluator, nothing of wacor.char) --
    netlist_dir = out_dir / "netlists"
    net_of = {c: cell_netlist(kit, cfg.library, c, "extracted", netlist_dir).path
              for c in cells}
    nets = list(net_of.values())
    header = kit_lib.header
    for lc in lib_corners:
        t0 = time.perf_counter()
        lib = liberty.library_path(run_dir, cfg.library, lc, header)
        models = run_dir / "fit" / "models" / lc / "models.lib.sp"
        res = reference.check_liberty(lib, models, net_of, header, out_dir / "reference" / lc,
                                      n_workers=cfg.n_workers)
        kinds: dict[str, int] = {}
        for r in res:
            kinds[r.gate] = kinds.get(r.gate, 0) + 1
        section(f"reference_{lc}", res, {
            "checks_by_kind": kinds,
            "worst_point_of_allowed": max((r.value for r in res if r.gate == "point"),
                                          default=float("nan"))})
        timings[f"reference_{lc}"] = time.perf_counter() - t0

    # ---- labels at cell level: each corner's delays on its label's side of tt's --
    t0 = time.perf_counter()
    lib_of = {lc: liberty.library_path(run_dir, cfg.library, lc, header) for lc in lib_corners}
    order = cellorder.check_libraries(lib_of["tt"], {lc: (lab, lib_of[lc])
                                                     for lc, lab in lib_corners.items()
                                                     if lc != "tt"})
    section("corner_order", order, {
        "tables": len(order), "least_margin": min((r.value for r in order),
                                                  default=float("nan"))})
    timings["corner_order"] = time.perf_counter() - t0

    # ---- off-grid, path and derated timing at every corner, tt included ----------
    for lc in lib_corners:
        t0 = time.perf_counter()
        lib = liberty.library_path(run_dir, cfg.library, lc, header)
        models = run_dir / "fit" / "models" / lc / "models.lib.sp"
        sim = reference.reference_simulator(models, net_of, header, out_dir / "offgrid" / lc,
                                            reference.functions_of(lib),
                                            pg_pins=reference.pg_pins_of(lib),
                                            n_workers=cfg.n_workers)
        og = offgrid.check_offgrid(lib, sim, out_dir / "offgrid" / lc / "sta", cells=cells)
        section(f"offgrid_{lc}", og.results, og.summary())
        timings[f"offgrid_{lc}"] = time.perf_counter() - t0
        t0 = time.perf_counter()
        pr = pathcheck.check_path(out_dir / "path" / lc, lib, models, nets,
                                  spec.rc_rules(lc), lc, spec)
        section(f"path_{lc}", pr.gates, {
            "text": pr.summary(),
            "arcs": [{"where": a.where, "load_pf": a.load_pf, "sta_delay_ns": a.sta_delay_ns,
                      "spice_delay_ns": a.spice_delay_ns, "delay_err": a.delay_err,
                      "sta_slew_ns": a.sta_slew_ns, "spice_slew_ns": a.spice_slew_ns,
                      "slew_err": a.slew_err} for a in pr.arcs],
            "path": ({"sta_arrival_ns": pr.path.sta_arrival_ns,
                      "spice_arrival_ns": pr.path.spice_arrival_ns, "err": pr.path.err}
                     if pr.path else None),
            "sdf_warning_lines": len(pr.sdf_warning_lines)})
        timings[f"path_{lc}"] = time.perf_counter() - t0
        # the sign-off timing report on the routed path: the spec's SDC, derates and
        # limits, the corner's SPEF (wacor/timing.py)
        t0 = time.perf_counter()
        tr = timing.signoff_timing(lib, Path(pr.routed_verilog), pr.top, Path(pr.spef), spec,
                                   lc, out_dir / "timing" / lc, case_analysis=pr.case_analysis)
        section(f"timing_{lc}", tr.gates, {
            "text": tr.summary() if isinstance(tr.summary(), str) else json.dumps(tr.summary()),
            "setup_slack_ns": tr.setup_slack_ns, "hold_slack_ns": tr.hold_slack_ns,
            "late_ratio": tr.late_ratio, "early_ratio": tr.early_ratio})
        timings[f"timing_{lc}"] = time.perf_counter() - t0

    # ---- multi-corner STA as a user runs it: one OpenSTA session, every corner's
    # Liberty and SPEF (wacor/mcmm.py, wacor/sta/mcmm.tcl) ------------------------
    t0 = time.perf_counter()
    mm = mcmm.mcmm_timing(**mcmm.run_inputs(run_dir), spec=spec, work_dir=out_dir / "mcmm")
    section("mcmm", mm.gates, {
        "setup_slack_ns": mm.setup_slack_ns, "setup_corner": mm.setup_corner,
        "hold_slack_ns": mm.hold_slack_ns, "hold_corner": mm.hold_corner,
        "per_corner": {c: {"setup_ns": v.setup_slack_ns, "hold_ns": v.hold_slack_ns}
                       for c, v in mm.corners.items()}, "text": mm.summary()})
    timings["mcmm"] = time.perf_counter() - t0

    report["timings_s"] = {k: round(v, 2) for k, v in timings.items()}
    stage_t = run_dir / "timings.json"
    if stage_t.exists():
        report["stage_timings_s"] = json.loads(stage_t.read_text())
    report["ok"] = all(r.ok for r in all_results)
    report["gates"] = _gate_dicts(all_results)
    records.save(out_dir / "report.json", report)
    (out_dir / "report.md").write_text(markdown(report))
    gates.require(all_results)  # only a passing sign-off marks the stage done (cli)
    return report


def _pct(x: float) -> str:
    return f"{100 * x:+.2f} %"


def markdown(rep: dict) -> str:
    """A short human report of the sign-off figures."""
    s = rep["sections"]
    lines = [f"# Wacor sign-off report ({rep['config']})", "",
             f"Overall: **{'PASS' if rep.get('ok') else 'FAIL'}**", "",
             "| section | checks | missed |", "|---|---|---|"]
    for name, sec in s.items():
        lines.append(f"| {name} | {sec['checks']} | {len(sec['misses'])} |")
    p = rep["pca"]
    lines += ["", "## Corners", "",
              f"k = {p['k']} (k_total {p.get('k_total')} for the total variance, k_skew "
              f"{p.get('k_skew')} for the NMOS/PMOS short/wide ION mismatch); explained "
              "variance (first components): "
              + ", ".join(f"{v:.3f}" for v in p["explained_variance"]), "",
              "| corner | label | radius | NMOS ION | PMOS ION | Eq. 4 (18 figures) | "
              "Eq. 4 (rule's figures) | rule |", "|---|---|---|---|---|---|---|---|"]
    for name, r in s["radius"]["radii"].items():
        sh = p.get("ion_shifts", {}).get(name, {})
        lines.append(f"| {name} | {s['labels']['labels'].get(name, '')} | {r:.12f} | "
                     f"{_pct(sh.get('nmos', float('nan')))} | "
                     f"{_pct(sh.get('pmos', float('nan')))} | {p['fractions'][name]:.3f} | "
                     f"{p.get('rule_fractions', {}).get(name, float('nan')):.3f} | "
                     f"{p['rules'][name]} |")
    co = s.get("corner_order")
    if co:
        lines += ["", f"Labels at cell level: {co['checks']} delay tables (points with tt "
                  f"delay > 5 ps), least margin {_pct(co['least_margin'])} on the label's "
                  f"side of tt, {len(co['misses'])} missed."]
    lines += ["", "## Playback (fitted corners, fresh ngspice run)", ""]
    for lc, info in s["playback"].items():
        if not isinstance(info, dict) or "errors" not in info:
            continue
        lines.append(f"- {lc}: worst {info['worst_of_gate']:.3f} of the gate")
        for k, v in info["errors"].items():
            unit = f"{1000 * v:+.3f} mV" if k.endswith("_vt_v") else _pct(v)
            lines.append(f"  - {k}: {unit}")
    if rep.get("tt_nominal_vs_mc_mean"):
        lines += ["", "The `tt` library uses the nominal models (statistical parameters at their "
                  "means, no fit); against the dies' mean figures (the TT corner) they differ by:"]
        for dev, errs in rep["tt_nominal_vs_mc_mean"].items():
            worst = max(errs.items(), key=lambda kv: abs(kv[1]) / (0.002 if kv[0].endswith(
                "_vt_v") else 0.01))
            unit = f"{1000 * worst[1]:+.2f} mV" if worst[0].endswith("_vt_v") else _pct(worst[1])
            lines.append(f"- {dev}: worst {worst[0]} {unit} (information, not a gate)")
    ind = s.get("playback_independent", {})
    for lc, info in ind.items():
        if isinstance(info, dict) and "worst_of_gate" in info:
            lines.append(f"- {lc}, independent deck (wacor/devref.py): worst "
                         f"{info['worst_of_gate']:.3f} of the gate")
    km = s["kit_median"]
    lines += ["", "## Against the kit's tt tables", "",
              "| models | netlist | median abs error |", "|---|---|---|"]
    for key, cmp_ in km["comparisons"].items():
        fam, kind = key.split("/")
        lines.append(f"| {fam} | {kind} | {100 * cmp_['median_abs']:.2f} % |")
    lines += ["", f"The kit's tables follow more closely: {km['kit_tables_follow_more_closely']}",
              "", "Per arc and table (our tt):", "",
              "| netlist | cell | arc | table | median | worst |", "|---|---|---|---|---|---|"]
    for key, cmp_ in km["comparisons"].items():
        if not key.startswith("tt/"):
            continue
        for a in cmp_["arcs"]:
            lines.append(f"| {key.split('/')[1]} | {a['cell'].split('__')[-1]} | {a['arc']} | "
                         f"{a['table']} | {_pct(a['median_signed'])} | {_pct(a['worst'])} |")
    for name, sec in s.items():
        if name.startswith("offgrid_"):
            w = sec.get("worst", {})
            lines += ["", f"## Off-grid ({name[8:]})", "",
                      f"{sec.get('points')} points, {sec['checks']} checks; worst "
                      f"{w.get('ratio_of_allowed', float('nan')):.3f} of the allowed error at "
                      f"{w.get('where', '')} (class bound for interpolated points, "
                      f"max(10 %, 4 ps)); against the brief's point bound max(5 %, 2 ps) "
                      f"the worst is {sec.get('worst_vs_brief_point_bound', float('nan')):.3f} "
                      f"of the allowed error (listed in NOT_YET_MET.md)."]
        if name.startswith("timing_"):
            lines += ["", f"## Sign-off timing, derated ({name[7:]})", "",
                      f"setup slack {sec['setup_slack_ns']:.3f} ns, hold slack "
                      f"{sec['hold_slack_ns']:.3f} ns, late derate ratio "
                      f"{sec['late_ratio']:.6f}, early {sec['early_ratio']:.6f}", "",
                      "```", sec.get("text", ""), "```"]
        if name.startswith("path_"):
            lines += ["", f"## Placed-and-routed path ({name[5:]})", "",
                      "```", sec.get("text", ""), "```"]
    mm = s.get("mcmm")
    if mm:
        lines += ["", "## Multi-corner STA (one OpenSTA session, every corner)", "",
                  f"worst setup slack {mm['setup_slack_ns']:.3f} ns at {mm['setup_corner']}, "
                  f"worst hold slack {mm['hold_slack_ns']:.3f} ns at {mm['hold_corner']}", "",
                  "| corner | setup slack (ns) | hold slack (ns) |", "|---|---|---|"]
        lines += [f"| {c} | {v['setup_ns']:.4f} | {v['hold_ns']:.4f} |"
                  for c, v in mm["per_corner"].items()]
    if "stage_timings_s" in rep:
        lines += ["", "## Wall times (s)", "", "| stage | s |", "|---|---|"]
        lines += [f"| {k} | {v} |" for k, v in rep["stage_timings_s"].items()]
        lines += [f"| signoff: {k} | {v} |" for k, v in rep["timings_s"].items()]
    return "\n".join(lines) + "\n"
