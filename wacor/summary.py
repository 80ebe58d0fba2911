"""The few lines `wacor run` (and `wacor signoff`) print on stdout at the end: the
verdict, what was written, and the headline figures, from signoff/report.json."""
from __future__ import annotations

import json
import math
import os
from pathlib import Path

from wacor.core.records import load_stage, shown

NAN = float("nan")


def _pct(x: float, sign: bool = True) -> str:
    return "n/a" if x is None or not math.isfinite(x) else (
        f"{100 * x:+.1f} %" if sign else f"{100 * x:.1f} %")


def _per_corner(sections: dict, prefix: str) -> dict[str, dict]:
    return {name[len(prefix):]: sec for name, sec in sections.items() if name.startswith(prefix)}


def _libraries(run_dir: Path, sections: dict) -> str:
    files = sorted(p.name for p in (Path(run_dir) / "liberty").glob("*.lib"))
    files = files or list(sections.get("sta_read", {}).get("libraries", []))
    if not files:
        return "none"
    folder = shown(Path(run_dir) / "liberty")
    if len(files) == 1:
        return f"{folder}/{files[0]}"
    head = os.path.commonprefix(files)
    tail = os.path.commonprefix([f[len(head):][::-1] for f in files])[::-1]
    mids = [f[len(head):len(f) - len(tail)] for f in files]
    return f"{folder}/{head}{{{','.join(mids)}}}{tail} ({len(files)} files)"


def _verdict(rep: dict) -> list[str]:
    s = rep.get("sections", {})
    checks = sum(sec.get("checks", 0) for sec in s.values())
    missed = {n: len(sec.get("misses", [])) for n, sec in s.items() if sec.get("misses")}
    n_missed = sum(missed.values())
    word = "PASS" if rep.get("ok") and not n_missed else "FAIL"
    lines = [f"sign-off {word}: {n_missed} of {checks} checks missed ({rep.get('config', '?')})"]
    if missed:
        lines.append("missed: " + ", ".join(f"{n} ({k})" for n, k in missed.items()))
    return lines


def _corners(rep: dict) -> list[str]:
    p = rep.get("pca", {})
    labels = rep.get("sections", {}).get("labels", {}).get("labels", {})
    shifts = p.get("ion_shifts", {})
    parts = [f"{name}={labels.get(name, '?')} NMOS {_pct(sh.get('nmos', NAN))} "
             f"PMOS {_pct(sh.get('pmos', NAN))}" for name, sh in shifts.items() if name != "TT"]
    return [f"k = {p.get('k', '?')} (k_total {p.get('k_total', '?')}, "
            f"k_skew {p.get('k_skew', '?')})",
            "corners (label, short/wide ION vs tt's devices): " + ("; ".join(parts) or "n/a")]


def _worst(infos: dict) -> str:
    got = {lc: i["worst_of_gate"] for lc, i in infos.items()
           if isinstance(i, dict) and "worst_of_gate" in i}
    if not got:
        return "n/a"
    lc = max(got, key=got.get)
    return f"{got[lc]:.3f} ({lc})"


def _figures(rep: dict) -> list[str]:
    s = rep.get("sections", {})
    med = s.get("kit_median", {}).get("family_medians", {})
    kit = ", ".join(f"{kind} {_pct(v, False)}" for kind, v in med.get("tt", {}).items())
    comb = ", ".join(f"{kind} {_pct(v, False)}" for kind, v in med.get("kit_tt", {}).items())
    og = "; ".join(f"{lc} {sec.get('worst_of_point_bound', NAN):.2f}"
                   for lc, sec in _per_corner(s, "offgrid_").items())
    return [f"worst playback, share of the gate: {_worst(s.get('playback', {}))}; "
            f"independent deck {_worst(s.get('playback_independent', {}))}",
            f"kit median |error| vs the kit's tt tables: {kit or 'n/a'}"
            + (f" (the kit's combined tt: {comb})" if comb else ""),
            f"off-grid worst, share of the point bound max(5 %, 2 ps): {og or 'n/a'}"]


def _short(cell: str) -> str:
    return cell.split("__", 1)[-1]


def _cells(cells: dict, sections: dict) -> list[str]:
    """The cells written and those the left-out list keeps out (report["cells"]), and
    the list check's misses (section `left_out`)."""
    if not cells:
        return []
    judged = "; ".join(sections.get("left_out", {}).get("misses", []))
    left = ", ".join(_short(c) for c in cells.get("left_out", [])) or "none"
    return [f"cells written: {', '.join(_short(c) for c in cells.get('written', []))}; "
            f"left out (LEFT_OUT.toml): {left}"
            + (f"; list check missed: {judged}" if judged else "")]


def _path_one(sec: dict) -> str:
    arcs = sec.get("arcs", [])
    d = max((abs(a["delay_err"]) for a in arcs), default=NAN)
    w = max((abs(a["slew_err"]) for a in arcs), default=NAN)
    arr = (sec.get("path") or {}).get("err", NAN)
    return f"{_pct(d, False)} / {_pct(w, False)}, {_pct(arr)}"


def _paths(rep: dict) -> list[str]:
    s = rep.get("sections", {})
    paths = "; ".join(f"{lc} {_path_one(sec)}" for lc, sec in _per_corner(s, "path_").items())
    lines = [f"routed path vs ngspice, worst delay / slew, arrival: {paths or 'n/a'}"]
    mm = s.get("mcmm")
    if mm:
        lines.append(f"MCMM: worst setup slack {mm.get('setup_slack_ns', NAN):.3f} ns at "
                     f"{mm.get('setup_corner', '?')}, worst hold slack "
                     f"{mm.get('hold_slack_ns', NAN):.3f} ns at {mm.get('hold_corner', '?')}")
    return lines


def refine_line(run_dir: Path, label: str = "") -> list[str]:
    """The adaptive index (char/refine.json, wacor.char.rounds): pin pairs refined,
    the largest grid, lines added, and any pair its count limits stopped (named)."""
    path = Path(run_dir) / "char" / "refine.json"
    if not path.exists():
        return []
    try:
        units = json.loads(path.read_text())["units"]
    except (OSError, ValueError, KeyError, TypeError):
        return [f"{label}adaptive index: {shown(path)} cannot be read"]
    if not units:
        return []
    grown = [u for u in units if any(u["added"])]
    big = max(units, key=lambda u: u["grid"][0] * u["grid"][1])
    stopped = [f"{_short(u['cell'])} {u['arc']}" for u in units if u["unmet"]]
    return [f"{label}adaptive index: {len(grown)} of {len(units)} pin pairs' output edges refined, "
            f"largest grid {big['grid'][0]}x{big['grid'][1]} ({_short(big['cell'])} "
            f"{big['arc']}); stopped at a count limit: {', '.join(stopped) or 'none'}"]


def passed_line(lib_run: Path, label: str = "") -> list[str]:
    """Which Liberty files in liberty/ passed sign-off (wacor.signoff.passed), and where
    the last passing set is kept."""
    from wacor.signoff import passed
    st = passed.state(lib_run)
    folder = shown(Path(lib_run) / "liberty" / passed.FOLDER)
    if not st["passed"] and not st["not_passed"]:
        return []
    if not st["not_passed"]:
        return [f"{label}signed off: every Liberty file in liberty/ (kept in {folder})"]
    last = (f"the last that passed: {folder} ({len(st['last']['files'])} files, "
            f"{st['last']['utc']} UTC)" if st["last"] else
            "no Liberty of this run folder has passed sign-off")
    return [f"{label}NOT signed off: {', '.join(st['not_passed'])}; {last}"]


def summary(rep: dict, run_dir: Path) -> str:
    """The end-of-run summary of a sign-off report (a dict as in report.json)."""
    report = shown(Path(run_dir) / "signoff" / "report.md")
    lines = _verdict(rep) + [f"Liberty: {_libraries(run_dir, rep.get('sections', {}))}"]
    lines += passed_line(Path(run_dir)) + [f"report: {report} (and report.json)"]
    lines += (_cells(rep.get("cells", {}), rep.get("sections", {})) + _corners(rep) + _figures(rep) + _paths(rep)
              + refine_line(Path(run_dir)) + _twin(rep, Path(run_dir)))
    return "\n".join(lines) + "\n"


def _twin(rep: dict, run_dir: Path) -> list[str]:
    """The twin library's own headline figures (its sections, named '<library>:...'),
    and the twin comparison's."""
    tw = rep.get("twin")
    if not tw:
        return []
    lib = tw["library"]
    own = {"sections": {n.split(":", 1)[1]: s for n, s in rep.get("sections", {}).items()
                        if n.startswith(lib + ":")}}
    lines = [f"{lib}: Liberty: {_libraries(run_dir / lib, own['sections'])}; "
             f"report: {tw['report']}"] + passed_line(run_dir / lib, f"{lib}: ")
    # its figures but playback (the corners are the job's, shown above)
    lines += [f"{lib}: {x}" for x in _cells(tw.get("cells", {}), own["sections"])
              + _figures(own)[1:] + _paths(own) + refine_line(run_dir / lib)]
    sec = rep.get("sections", {}).get("twins")
    if sec:
        meds = ", ".join(f"{c} {d['tt']:.3f}" for c, d in sec.get("ratio_medians", {}).items()
                         if "tt" in d)
        worst = ", ".join(f"{c} {w['median_abs_d']:.4f}"
                          for c, w in sec.get("worst_shift_disagreement", {}).items())
        lines.append(f"twins: median hdll / hd at tt {meds or 'n/a'}; worst shift "
                     f"disagreement {worst or 'n/a'} (limit {sec.get('limit', NAN):g}); "
                     f"{sec.get('report', '')}")
    return lines


def summary_of_run(run_dir: Path) -> str | None:
    """The summary of the run folder's sign-off report; None when there is none."""
    path = Path(run_dir) / "signoff" / "report.json"
    if not path.is_file():
        return None
    return summary(load_stage(path, dict, "signoff", run_dir), run_dir)
