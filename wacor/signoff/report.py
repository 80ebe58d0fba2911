"""The human sign-off report (report.md) from report.json's record: one function a
part, each returning its lines."""
from __future__ import annotations

import statistics

NAN = float("nan")


def _pct(x: float) -> str:
    return f"{100 * x:+.2f} %"


def _overview(rep: dict) -> list[str]:
    lines = [f"# Wacor sign-off report ({rep['config']})", "",
             f"Overall: **{'PASS' if rep.get('ok') else 'FAIL'}**", "",
             "| section | checks | missed |", "|---|---|---|"]
    return lines + [f"| {name} | {sec['checks']} | {len(sec['misses'])} |"
                    for name, sec in rep["sections"].items()]


def _corners(rep: dict) -> list[str]:
    s, p = rep["sections"], rep["pca"]
    lines = ["", "## Corners", "",
             f"k = {p['k']} (k_total {p.get('k_total')} for the total variance, k_skew "
             f"{p.get('k_skew')} for the NMOS/PMOS short/wide ION mismatch); explained "
             "variance (first components): "
             + ", ".join(f"{v:.3f}" for v in p["explained_variance"]), "",
             "| corner | label | radius | NMOS ION | PMOS ION | Eq. 4 (18 figures) | "
             "Eq. 4 (rule's figures) | rule |", "|---|---|---|---|---|---|---|---|"]
    for name, r in s["radius"]["radii"].items():
        sh = p.get("ion_shifts", {}).get(name, {})
        lines.append(f"| {name} | {s['labels']['labels'].get(name, '')} | {r:.12f} | "
                     f"{_pct(sh.get('nmos', NAN))} | {_pct(sh.get('pmos', NAN))} | "
                     f"{p['fractions'][name]:.3f} | "
                     f"{p.get('rule_fractions', {}).get(name, NAN):.3f} | {p['rules'][name]} |")
    co = s.get("corner_order")
    if co:
        lines += ["", f"Labels at cell level: {co['checks']} delay tables (points with tt "
                  f"delay > 5 ps), least margin {_pct(co['least_margin'])} on the label's "
                  f"side of tt, {len(co['misses'])} missed."]
    return lines


def _unit(key: str, v: float, digits: int = 3) -> str:
    return f"{1000 * v:+.{digits}f} mV" if key.endswith("_vt_v") else _pct(v)


def _playback(rep: dict) -> list[str]:
    s = rep["sections"]
    lines = ["", "## Playback (fitted corners, fresh ngspice run)", ""]
    for lc, info in s["playback"].items():
        if isinstance(info, dict) and "errors" in info:
            lines.append(f"- {lc}: worst {info['worst_of_gate']:.3f} of the gate")
            lines += [f"  - {k}: {_unit(k, v)}" for k, v in info["errors"].items()]
    if rep.get("tt_nominal_vs_mc_mean"):
        lines += ["", "The `tt` library uses the nominal models (statistical parameters at their "
                  "means, no fit); against the dies' mean figures (the TT corner) they differ by:"]
        for dev, errs in rep["tt_nominal_vs_mc_mean"].items():
            k, v = max(errs.items(), key=lambda kv: abs(kv[1]) / (
                0.002 if kv[0].endswith("_vt_v") else 0.01))
            lines.append(f"- {dev}: worst {k} {_unit(k, v, 2)} (information, not a gate)")
    for lc, info in s.get("playback_independent", {}).items():
        if isinstance(info, dict) and "worst_of_gate" in info:
            lines.append(f"- {lc}, independent deck (wacor/signoff/refs/devref.py): worst "
                         f"{info['worst_of_gate']:.3f} of the gate")
    return lines


def _kit(rep: dict) -> list[str]:
    km = rep["sections"]["kit_median"]
    lines = ["", "## Against the kit's tt tables", "",
             "| models | netlist | median abs error |", "|---|---|---|"]
    # a comparison without per-cell figures holds no cell: every cell of that netlist
    # kind is listed (LEFT_OUT.toml) and compared on its own below
    per_cell = {k: c.get("per_cell_median_abs", {}) for k, c in km["comparisons"].items()}
    for key, cmp_ in km["comparisons"].items():
        fam, kind = key.split("/")
        shown = (f"{100 * cmp_['median_abs']:.2f} %" if per_cell[key]
                 else "no cell (each listed, below)")
        lines.append(f"| {fam} | {kind} | {shown} |")
    cells = list(dict.fromkeys(c for pc in per_cell.values() for c in pc))
    lines += ["", "Per cell (median |error|; the gate holds our tt to the bound per cell):", "",
              "| cell | " + " | ".join(km["comparisons"]) + " |",
              "|---|" + "---|" * len(km["comparisons"])]
    lines += [f"| {c.split('__')[-1]} | " + " | ".join(
        f"{100 * pc[c]:.2f} %" if c in pc else "-" for pc in per_cell.values()) + " |"
        for c in cells]
    left = km.get("left_out_comparisons", {})
    if left:
        lines += ["", "Left out (LEFT_OUT.toml), each on its own, our tt: " + ", ".join(
            f"{name.split('__')[-1]} {100 * c['median_abs']:.2f} %" for name, c in left.items())]
    lines += ["", f"The kit's tables follow more closely: {km['kit_tables_follow_more_closely']}",
              "", "Per arc and table (our tt):", "",
              "| netlist | cell | arc | sense | table | median | worst |",
              "|---|---|---|---|---|---|---|"]
    for key, cmp_ in km["comparisons"].items():
        if key.startswith("tt/"):
            lines += [f"| {key.split('/')[1]} | {a['cell'].split('__')[-1]} | {a['arc']} | "
                      f"{a.get('timing_sense', '')} | {a['table']} | "
                      f"{_pct(a['median_signed'])} | {_pct(a['worst'])} |"
                      for a in cmp_.get("arcs", [])]
    return lines


def _states(rep: dict) -> list[str]:
    """The spread between a timing group's sensitising states (its tables are their
    latest): the largest over the grid per table, relative to the latest and in ps."""
    sp = rep.get("state_spread")
    if not sp:
        return []
    tabs = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
    lines = ["", "## Side-input states (tables are the latest state at each point)", "",
             "Largest spread between a group's states over the grid, (max - min) / max "
             "(ps), per corner:", "",
             "| corner | cell | arc | sense | states | " + " | ".join(tabs) + " |",
             "|---|---|---|---|---|" + "---|" * len(tabs)]
    for lc, arcs in sp.items():
        for a in arcs:
            if len(a["states"]) < 2:
                continue
            lines.append(f"| {lc} | {a['cell'].split('__')[-1]} | {a['arc']} | "
                         f"{a['timing_sense']} | {len(a['states'])} | " + " | ".join(
                             f"{100 * a['rel'][t]:.1f} % ({1000 * a['ns'][t]:.1f})"
                             for t in tabs) + " |")
    return lines


def _median(xs: list[float]) -> float:
    return statistics.median(xs) if xs else NAN


def _flop_clk_q(info: dict) -> list[str]:
    """CLK->Q per cell, per table kind, and (where the record has them) per group:
    hdll's sdfxtp_1 has a group per `when` state holding one output edge's tables."""
    lines = [f"- CLK->Q {c.split('__')[-1]}: median |error| {100 * v:.2f} %"
             for c, v in info["clk_q_median_abs"].items()]
    per_table = info.get("clk_q_per_table") or {}
    if per_table:
        order = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
        lines.append("- CLK->Q per table (median |error|): " + ", ".join(
            f"{t} {100 * per_table[t]:.2f} %" for t in order if t in per_table))
    arcs = [a for a in info.get("clk_q_arcs", []) if a.get("when")]
    if arcs:
        lines += ["", "| cell | when | sense | table | median | worst |",
                  "|---|---|---|---|---|---|"]
        lines += [f"| {a['cell'].split('__')[-1]} | {a['when']} | {a['timing_sense']} | "
                  f"{a['table']} | {_pct(a['median_signed'])} | {_pct(a['worst'])} |"
                  for a in arcs]
    return lines


def _flop_check_medians(checks: list[dict]) -> list[str]:
    """Per cell, constrained pin and check: the median |ours - kit| (ps) and |error|
    over both tables' points (D; a scan flop's SCD and SCE too)."""
    by: dict[tuple[str, str, str], list[dict]] = {}
    for t in checks:
        by.setdefault((t["cell"], t["pin"], t["timing_type"]), []).append(t)
    lines = ["", "| cell | pin | check | points | median |ours - kit| (ps) | "
             "median |error| |", "|---|---|---|---|---|---|"]
    for (cell, pin, ttype), ts in by.items():
        ps = [abs(e) for t in ts for e in t["errors_ps"]]
        rel = [abs(e) for t in ts for e in t["errors"]]
        lines.append(f"| {cell.split('__')[-1]} | {pin} | {ttype} | {len(ps)} | "
                     f"{_median(ps):.1f} | {100 * _median(rel):.2f} % |")
    return lines


def _flop(rep: dict) -> list[str]:
    """A flop's CLK->Q and timing checks against the kit's tt tables, per corner: every
    point in ps (ours - kit) and %; setup and hold are small and cross zero."""
    fl = rep.get("flop")
    if not fl:
        return []
    lines = ["", "## Flops against the kit's tt tables (per corner)", "",
             "CLK->Q: median |error| per cell and per table; timing checks: the median "
             "per constrained pin, then ours, the kit's and the difference per point "
             "(ns, ps, %). index: (clock slew, data slew) ns, min_pulse_width (clock "
             "slew) ns.", ""]
    for lc, info in fl.items():
        lines.append(f"### {lc}")
        lines += _flop_clk_q(info) + _flop_check_medians(info["checks"])
        lines += ["", "| cell | pin | check | table | index | ours (ns) | kit (ns) | "
                  "ours - kit (ps) | % |", "|---|---|---|---|---|---|---|---|---|"]
        for t in info["checks"]:
            for pt, o, k, eps, e in zip(t["points"], t["ours_ns"], t["kit_ns"],
                                        t["errors_ps"], t["errors"]):
                lines.append(f"| {t['cell'].split('__')[-1]} | {t['pin']} | "
                             f"{t['timing_type']} | {t['table']} | "
                             f"{', '.join(f'{x:g}' for x in pt)} | {o:.4f} | {k:.4f} | "
                             f"{eps:+.1f} | {_pct(e)} |")
        lines.append("")
    return lines


def _flop_reference(name: str, sec: dict) -> list[str]:
    """A flop's timing checks against the reference's own search at one corner."""
    lines = []
    for cell, f in (sec.get("flop") or {}).items():
        lines += ["", f"## Flop timing checks against the reference ({name[10:]}, "
                  f"{cell.split('__')[-1]})", "",
                  f"Each entry's reference: the smallest D offset (pulse width) at which the "
                  f"flop captures with CLK->Q at most 1.1 x the far-edge CLK->Q, found by the "
                  f"reference's own search to {1000 * f['resolution_ns']:g} ps in every "
                  f"state, the worst (largest) state's standing for the entry; Q load "
                  f"{1000 * f['load_pf']:g} fF; {f['trials']} trials. The error as a share "
                  f"of the point bound max(5 %, 2 ps): worst {f['worst_ratio']:.3f}.", "",
                  "| entry | written (ns) | reference (ns) | state | share of the bound |",
                  "|---|---|---|---|---|"]
        for e in f["entries"]:
            lines.append(f"| {e['where']} | {e['value_ns']:.4f} | {e['reference_ns']:.4f} | "
                         f"{e['state'] or '-'} | {e['ratio']:.3f} |")
    return lines


def _per_corner(name: str, sec: dict) -> list[str]:
    if name.startswith("reference_"):
        return _flop_reference(name, sec)
    if name.startswith("offgrid_"):
        w = sec.get("worst", {})
        lines = ["", f"## Off-grid ({name[8:]})", "",
                 f"{sec.get('points')} points, {sec['checks']} checks (OpenSTA against our "
                 f"own reading of the table, and against direct runs); worst "
                 f"{w.get('ratio_of_allowed', NAN):.3f} of the allowed error at "
                 f"{w.get('where', '')}; against direct runs, the worst is "
                 f"{sec.get('worst_of_point_bound', NAN):.3f} of the specification's point "
                 f"bound max(5 %, 2 ps).", "",
                 "| cell | worst, of the point bound | at review points |", "|---|---|---|"]
        lines += [f"| {c.split('__')[-1]} | {v['of_point_bound']:.3f} | "
                  f"{v.get('review_of_point_bound', NAN):.3f} |"
                  for c, v in sec.get("worst_by_cell", {}).items()]
        review = sec.get("review_points", [])
        if review:
            lines += ["", "Review points (a review draw's misses, checked at every corner):",
                      "", "| where | of the point bound | ok |", "|---|---|---|"]
            lines += [f"| {r['where']} | {r['of_point_bound']:.3f} | {r['ok']} |"
                      for r in review]
        return lines
    if name.startswith("timing_"):
        return ["", f"## Sign-off timing, derated ({name[7:]})", "",
                f"setup slack {sec['setup_slack_ns']:.3f} ns, hold slack "
                f"{sec['hold_slack_ns']:.3f} ns, late derate ratio "
                f"{sec['late_ratio']:.6f}, early {sec['early_ratio']:.6f}", "",
                "```", sec.get("text", ""), "```"]
    if name.startswith("path_"):
        return ["", f"## Placed-and-routed path ({name[5:]})", "",
                "```", sec.get("text", ""), "```"]
    return []


def _left_out(rep: dict) -> list[str]:
    """The cells written, those the left-out list keeps out and how each listed cell
    measured now (its checks are kept apart from the library's)."""
    cells = rep.get("cells")
    if not cells:
        return []
    sec = rep["sections"].get("left_out", {})
    short = [c.split("__")[-1] for c in cells.get("written", [])]
    left = [c.split("__")[-1] for c in cells.get("left_out", [])]
    lines = ["", "## Cells written and left out (LEFT_OUT.toml)", "",
             f"Written: {', '.join(short)}. Left out of every corner's Liberty: "
             f"{', '.join(left) or 'none'} (measured on liberty/left_out/, judged here: a "
             "listed cell must be in the job and still miss).", ""]
    lines += [f"- {m}" for m in sec.get("misses", [])]
    for entry, by_gate in sec.get("entries", {}).items():
        lines += [f"- listed: {entry}"] + [
            f"  - now: {g} worst {w['value']:.4g} (limit {w['limit']:.4g}), {w['misses']} of "
            f"{w['checks']} missed; {w['where']}" for g, w in by_gate.items()]
    return lines


def _mcmm_and_times(rep: dict) -> list[str]:
    lines = []
    mm = rep["sections"].get("mcmm")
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
    return lines


def markdown(rep: dict) -> str:
    """A short human report of the sign-off figures."""
    # a twin library's report has no corner sections of its own (the job's report has)
    stats = _corners(rep) + _playback(rep) if "pca" in rep else []
    lines = _overview(rep) + _left_out(rep) + stats + _kit(rep) + _flop(rep) + _states(rep)
    for name, sec in rep["sections"].items():
        lines += _per_corner(name, sec)
    return "\n".join(lines + _mcmm_and_times(rep)) + "\n"


def twin_md(rep: dict) -> str:
    """The twin library's verdict and the twin comparison's headline, for report.md."""
    tw, sec = rep.get("twin"), rep["sections"].get("twins")
    if not tw:
        return ""
    own = {n: s for n, s in rep["sections"].items() if n.startswith(tw["library"] + ":")}
    n_miss = sum(len(s["misses"]) for s in own.values())
    lines = ["", f"## Twin library {tw['library']}", "",
             f"{sum(s['checks'] for s in own.values())} checks, {n_miss} missed; its own "
             f"report: {tw['report']}."]
    if sec:
        meds = sec["ratio_medians"]
        lines += ["", f"hd against hdll arc by arc ({sec['report']}, {sec['tables']} twin "
                  "tables): median hdll / hd ratio per cell (all tables) at tt: "
                  + ", ".join(f"{c} {d['tt']:.3f}" for c, d in meds.items() if "tt" in d)
                  + "; worst median |shift_hdll / shift_hd - 1| per ep corner: "
                  + ", ".join(f"{c} {w['median_abs_d']:.4f} ({w['table']})"
                              for c, w in sec["worst_shift_disagreement"].items())
                  + f" (limit {sec['limit']:g})."]
    return "\n".join(lines) + "\n"
