#!/usr/bin/env python3
"""The benchmark (issue 16): run a fixed small job (CI's sample, `wacor run --config ci`)
into a fresh run folder and write a short Markdown report of what it cost, per stage
and per kind of arc or check, from the folder's timings.json (wacor.core.usage).

    python3 scripts/bench.py                      # runs/bench/ci, bench/report.md
    python3 scripts/bench.py --run DIR --reuse    # report on a finished run folder

The report names its run (commit, cores the run could use, job, seed, dies). When a
report is already at the output path (or --previous names one), its tables are read
and each figure's ratio new / previous is added; the report then says that the previous
figures come from another run. Exit 0: report written; 1: a named error (a run folder
in the way, the job failed, a missing or garbled timings.json, a stage missing).
"""
from __future__ import annotations

import argparse
import datetime
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
STAGES = ("mc", "corners", "fit", "char", "liberty", "signoff")   # wacor.cli.ORDER
KIND_FIELDS = ("transients", "ngspice_runs", "core_s", "points")
# ratio columns: (table, column) compared new / previous
STAGE_RATIOS = ("wall_s", "core_s")
KIND_RATIOS = ("transients/point", "core_s", "core_s/point")


class BenchError(Exception):
    """Bad input or a failed job: one line naming the thing and what to do (exit 1)."""


# ------------------------------------------------------------------ the run
def git_state() -> dict:
    """The checkout's commit (short) and whether the tree has changes."""
    def git(*args):
        try:      # no git, or not a checkout: "unknown", not dirty
            return subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True,
                                  check=False).stdout.strip()
        except OSError:
            return ""
    return {"commit": git("rev-parse", "--short", "HEAD") or "unknown",
            "dirty": bool(git("--no-optional-locks", "status", "--porcelain"))}


def cores_now() -> int:
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1


def run_job(config: str, run_dir: Path) -> None:
    """`wacor run --config <config> --run <run_dir>` into a folder that is new or empty
    (a folder with results would be reused and measure nothing); bench.json there names
    the commit and cores the run had."""
    if run_dir.exists() and any(run_dir.iterdir()):
        raise BenchError(f"{run_dir} is not empty: a finished stage or point there would "
                         f"be reused, not measured; remove it, or pass --reuse to report "
                         f"on it as it is")
    run_dir.mkdir(parents=True, exist_ok=True)
    cmd = [sys.executable, "-m", "wacor", "run", "--config", config, "--run", str(run_dir)]
    info = {**git_state(), "cores": cores_now(), "command": " ".join(cmd[1:]),
            "started_utc": datetime.datetime.now(datetime.timezone.utc)
            .strftime("%Y-%m-%d %H:%M")}
    (run_dir / "bench.json").write_text(json.dumps(info, indent=1) + "\n")
    rc = subprocess.run(cmd, cwd=ROOT, check=False).returncode
    if rc != 0:
        raise BenchError(f"`wacor run --config {config} --run {run_dir}` exited {rc} "
                         f"(see its output above); nothing to report")


# ------------------------------------------------------------------ reading a run
def _number(value, where: str) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BenchError(f"{where} is {value!r}, not a number")
    return float(value)


def _read_json(path: Path, what: str):
    try:
        return json.loads(path.read_text())
    except FileNotFoundError:
        raise BenchError(f"{path}: no {what}; run the job first (scripts/bench.py without "
                         f"--reuse)") from None
    except (OSError, ValueError) as exc:
        raise BenchError(f"{path}: {what} cannot be read ({exc})") from None


def _stage_usage(path: Path, stage: str, u) -> dict:
    where = f"{path}: usage.{stage}"
    if not isinstance(u, dict) or not isinstance(u.get("kinds"), dict):
        raise BenchError(f"{where} is not a stage's usage record (wall_s, core_s, cores, "
                         f"kinds)")
    out = {k: _number(u.get(k), f"{where}.{k}") for k in ("wall_s", "core_s", "cores")}
    # memory: recorded from commit d7bae2e on; absent (None) before
    out["self_max_rss_mb"] = _optional(u, "self_max_rss_mb", where)
    out["subjects"] = {}
    for name, rec in (u.get("subjects") or {}).items():
        if not isinstance(rec, dict) or name.count("|") != 3:
            raise BenchError(f"{where}.subjects.{name} is not a cell|corner|kind|phase record")
        got = {f: _number(rec.get(f), f"{where}.subjects.{name}.{f}") for f in KIND_FIELDS}
        out["subjects"][name] = {f: v if f == "core_s" else int(v) for f, v in got.items()}
    out["kinds"] = {}
    for name, rec in u["kinds"].items():
        if not isinstance(rec, dict):
            raise BenchError(f"{where}.kinds.{name} is not a record")
        got = {f: _number(rec.get(f), f"{where}.kinds.{name}.{f}") for f in KIND_FIELDS}
        out["kinds"][name] = {f: v if f == "core_s" else int(v) for f, v in got.items()}
    return out


def _optional(rec: dict, key: str, where: str) -> float | None:
    """A figure a run may lack (None); present, it must be a number."""
    return None if rec.get(key) is None else _number(rec[key], f"{where}.{key}")


def load_run(run_dir: Path) -> dict:
    """What the report needs of a finished run folder: every stage's usage
    (timings.json), the job (config.json), the run's commit and cores (bench.json, or
    this checkout's commit, said so, when the run was not made by the bench)."""
    path = run_dir / "timings.json"
    t = _read_json(path, "timings.json")
    if not isinstance(t, dict) or not isinstance(t.get("usage"), dict):
        raise BenchError(f"{path} has no per-stage usage (\"usage\"): it was written "
                         f"before issue 16's accounting; rerun the job")
    missing = [s for s in STAGES if s not in t["usage"]]
    if missing:
        raise BenchError(f"{path}: stage(s) {missing} not recorded (the job did not finish "
                         f"them); rerun the job")
    stages = {s: _stage_usage(path, s, t["usage"][s]) for s in STAGES}
    cfg = _read_json(run_dir / "config.json", "config.json")
    if not isinstance(cfg, dict):
        raise BenchError(f"{run_dir / 'config.json'} is not a job")
    job = {k: cfg.get(k, "?") for k in ("name", "seed", "n_dies")}
    info_path = run_dir / "bench.json"
    if info_path.exists():
        info = _read_json(info_path, "bench.json")
        if not isinstance(info, dict) or "commit" not in info:
            raise BenchError(f"{info_path} names no commit")
        source = "the run folder's bench.json"
    else:
        info = {**git_state(), "cores": None}
        source = "this checkout when the report was written (the run has no bench.json)"
    cores = {int(u["cores"]) for u in stages.values()}
    return {"run": _shown(run_dir), "started": info.get("started_utc", "?"), "stages": stages, "job": job,
            "commit": info["commit"] + (" (dirty)" if info.get("dirty") else ""),
            "commit_source": source, "note": info.get("note", ""),
            "cores": "/".join(str(c) for c in sorted(cores))}


def _shown(path: Path) -> str:
    """A path inside the checkout relative to it (a report names no home folder)."""
    try:
        return str(Path(path).resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


# ------------------------------------------------------------------ figures
def _per(a: float, b: float) -> float | None:
    return a / b if b else None


def stage_rows(run: dict) -> list[dict]:
    rows = []
    for s in STAGES:
        u = run["stages"][s]
        ng = sum(k["core_s"] for k in u["kinds"].values())
        rows.append({"stage": s, "wall_s": u["wall_s"], "core_s": u["core_s"],
                     "ngspice core_s": ng,
                     "wall x cores / CPU": _per(u["wall_s"] * u["cores"], u["core_s"]),
                     "wacor RSS MB": u.get("self_max_rss_mb")})
    wall = sum(r["wall_s"] for r in rows)
    core = sum(r["core_s"] for r in rows)
    core_wall = sum(run["stages"][s]["wall_s"] * run["stages"][s]["cores"] for s in STAGES)
    rows.append({"stage": "total", "wall_s": wall, "core_s": core,
                 "ngspice core_s": sum(r["ngspice core_s"] for r in rows),
                 "wall x cores / CPU": _per(core_wall, core),
                 "wacor RSS MB": _most(r["wacor RSS MB"] for r in rows)})
    return rows


def _most(values) -> float | None:
    got = [v for v in values if v is not None]
    return max(got) if got else None


def kind_rows(run: dict) -> list[dict]:
    rows = []
    for s in STAGES:
        for name, k in sorted(run["stages"][s]["kinds"].items()):
            rows.append({"stage": s, "kind": name, **k,
                         "transients/point": _per(k["transients"], k["points"]),
                         "core_s/transient": _per(k["core_s"], k["transients"]),
                         "core_s/point": _per(k["core_s"], k["points"])})
    return rows


def cell_rows(run: dict) -> list[dict]:
    """Per (cell, model set, netlist kind) of the char stage: the kit grid's points and
    core-seconds (what the characterisation ran before the adaptive index, issue 17)
    and, with the refinement's probes and added lines, in all; their ratio. From the
    same run, side by side."""
    by: dict[tuple, dict] = {}
    for name, rec in run["stages"]["char"].get("subjects", {}).items():
        cell, corner, kind, phase = name.split("|")
        row = by.setdefault((cell.split("__")[0], cell.split("__")[-1], corner, kind),
                            {"grid_points": 0, "grid_core_s": 0.0, "points": 0,
                             "core_s": 0.0})
        row["points"] += rec["points"]
        row["core_s"] += rec["core_s"]
        if phase == "grid":
            row["grid_points"] += rec["points"]
            row["grid_core_s"] += rec["core_s"]
    out = []
    for (lib, cell, corner, kind), r in sorted(by.items()):
        out.append({"library": lib, "cell": cell, "corner": corner, "kind": kind,
                    "grid_points": r["grid_points"], "points": r["points"],
                    "grid_core_s": round(r["grid_core_s"], 1),
                    "core_s": round(r["core_s"], 1),
                    "core_s all/grid": _per(r["core_s"], r["grid_core_s"])})
    return out


def signoff_over_char(run: dict) -> tuple[float | None, float | None]:
    """(stage CPU, ngspice CPU) of sign-off over characterisation's."""
    st = run["stages"]

    def ng(s):
        return sum(k["core_s"] for k in st[s]["kinds"].values())
    return _per(st["signoff"]["core_s"], st["char"]["core_s"]), _per(ng("signoff"), ng("char"))


# ------------------------------------------------------------------ the report
STAGE_COLS = ("stage", "wall_s", "core_s", "ngspice core_s", "wall x cores / CPU",
              "wacor RSS MB")
KIND_COLS = ("stage", "kind", "transients", "ngspice_runs", "points", "transients/point",
             "core_s", "core_s/transient", "core_s/point")


def _fmt(v) -> str:
    """Counts as integers; four significant digits, or 0.01 s from 100 up (the ratios
    to a later report are taken from these)."""
    if v is None:
        return "-"
    if isinstance(v, (str, int)):
        return str(v)
    return f"{v:.2f}" if abs(v) >= 100 else f"{v:.4g}"


def _table(cols: tuple, rows: list[dict], ratios: tuple, old: dict | None,
           key_cols: tuple) -> list[str]:
    head = list(cols) + ([f"{c} new/prev" for c in ratios] if old is not None else [])
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for r in rows:
        cells = [_fmt(r[c]) for c in cols]
        if old is not None:
            prev = old.get(tuple(str(r[c]) for c in key_cols), {})
            for c in ratios:
                new, was = r.get(c), prev.get(c)
                cells.append(f"{new / was:.3f}" if new is not None and was else "-")
        lines.append("| " + " | ".join(cells) + " |")
    return lines


def report(run: dict, previous: dict | None = None, previous_path: str = "") -> str:
    """The Markdown report of `run` (load_run); with `previous` (parse_report) each
    table gains its ratio columns, new / previous."""
    job = run["job"]
    so_stage, so_ng = signoff_over_char(run)
    lines = ["# Wacor benchmark", "",
             f"- run: `{run['run']}`, started {run['started']} UTC",
             f"- commit: {run['commit']} (from {run['commit_source']})",
             f"- cores the run could use (os.sched_getaffinity): {run['cores']}",
             f"- job: {job['name']}, seed {job['seed']}, {job['n_dies']} dies"]
    lines += [f"- note: {run['note']}"] if run["note"] else []
    lines += [""]
    if previous is not None:
        lines += [f"Ratios are new / previous. The previous figures ({previous_path}) were "
                  f"measured in a different run (commit {previous['commit']}, "
                  f"{previous['cores']} cores), not side by side with this one: the "
                  f"machine's other load may differ between the two.", ""]
    lines += ["## Stages", "",
              "core_s: CPU seconds (user + sys) of the wacor process and every tool it ran "
              "during the stage; ngspice core_s: of its ngspice runs alone; wall x cores / "
              "CPU: 1 when every core was busy the whole stage; wacor RSS MB: the wacor "
              "process's largest resident set up to the stage's end (its whole life so "
              "far; '-': not recorded by that run's commit). A tool's own memory is not "
              "measured (a child's ru_maxrss counts the forking process's before the "
              "exec).", ""]
    lines += _table(STAGE_COLS, stage_rows(run), STAGE_RATIOS,
                    previous and previous["stages"], ("stage",))
    lines += ["", "## Kinds", "",
              "Each kind's ngspice runs: transients ngspice ran, core_s their own CPU "
              "seconds. points: char, the grid points simulated (not reused); sign-off, "
              "the checks its sections made.", ""]
    lines += _table(KIND_COLS, kind_rows(run), KIND_RATIOS,
                    previous and previous["kinds"], ("stage", "kind"))
    lines += ["", f"Sign-off core_s over characterisation core_s: {_fmt(so_stage)} "
              f"(stage CPU); {_fmt(so_ng)} (ngspice runs only).", ""]
    cells = cell_rows(run)
    if cells:
        lines += ["## Cells", "",
                  "Per cell, model set and netlist kind, the char stage's ngspice runs "
                  "(points simulated, not reused; core_s their own CPU seconds): on the "
                  "kit's grid alone (grid_), which is what the characterisation ran before "
                  "the adaptive index (issue 17), and in all, with the index's probes and "
                  "added lines (kinds that are not written have no refinement). Both from "
                  "this run.", ""]
        lines += _table(CELL_COLS, cells, (), None, ("library", "cell", "corner", "kind"))
        lines += [""]
    return "\n".join(lines)


CELL_COLS = ("library", "cell", "corner", "kind", "grid_points", "points", "grid_core_s",
             "core_s", "core_s all/grid")


def _read_table(lines: list[str], head: tuple, n_key: int) -> dict | None:
    """The Markdown table whose header starts with `head`: its first n_key cells of a
    row -> {column: number or None}; None when there is no such table or a row is torn."""
    def cells(ln):
        return [c.strip() for c in ln.strip().strip("|").split("|")]
    for i, ln in enumerate(lines):
        cols = cells(ln)
        if not ln.startswith("|") or tuple(cols[:len(head)]) != head:
            continue
        out = {}
        for row in lines[i + 2:]:
            if not row.startswith("|"):
                break
            vals = cells(row)
            if len(vals) != len(cols):
                return None
            out[tuple(vals[:n_key])] = {c: _float_or_none(v) for c, v in zip(cols, vals)}
        return out
    return None


def _float_or_none(text: str) -> float | None:
    try:
        return float(text)
    except ValueError:
        return None


def parse_report(path: Path) -> dict:
    """An earlier report's commit, cores and tables (BenchError when it is not one)."""
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as exc:
        raise BenchError(f"previous report {path} cannot be read ({exc})") from None
    commit = next((m.group(1) for ln in lines
                   if (m := re.match(r"- commit: (.+?) \(from ", ln))), None)
    cores = next((m.group(1) for ln in lines
                  if (m := re.match(r"- cores the run could use .*: (\S+)$", ln))), None)
    stages = _read_table(lines, STAGE_COLS[:2], 1)
    kinds = _read_table(lines, KIND_COLS[:2], 2)
    if commit is None or cores is None or not stages or not kinds:
        raise BenchError(f"previous report {path} is not a benchmark report (no commit, "
                         f"cores, stage or kind table); move it away or name another with "
                         f"--previous")
    return {"commit": commit, "cores": cores, "stages": stages, "kinds": kinds}


# ------------------------------------------------------------------ command line
def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--config", default="ci", help="the job (default: ci, CI's sample)")
    ap.add_argument("--run", help="run folder (default runs/bench/<config>)")
    ap.add_argument("--reuse", action="store_true",
                    help="run nothing: report on the run folder's timings.json as it is")
    ap.add_argument("--out", default=str(ROOT / "bench" / "report.md"),
                    help="the report (default bench/report.md)")
    ap.add_argument("--previous", help="the report to compare with (default: --out, "
                    "when it exists)")
    args = ap.parse_args(argv)
    run_dir = Path(args.run) if args.run else ROOT / "runs" / "bench" / args.config
    out = Path(args.out)
    try:
        prev_path = Path(args.previous) if args.previous else out
        if args.previous and not prev_path.exists():
            raise BenchError(f"previous report {prev_path} does not exist")
        previous = parse_report(prev_path) if prev_path.exists() else None
        if not args.reuse:
            run_job(args.config, run_dir.resolve())
        text = report(load_run(run_dir.resolve()), previous, _shown(prev_path))
        try:
            out.parent.mkdir(parents=True, exist_ok=True)
            out.write_text(text)
        except OSError as exc:
            raise BenchError(f"the report cannot be written to {out} ({exc})") from None
    except BenchError as exc:
        print(f"bench: error: {exc}", file=sys.stderr)
        return 1
    print(f"bench: report written to {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
