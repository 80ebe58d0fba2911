#!/usr/bin/env python3
"""The constraint search against the bisection it replaced, side by side in one run.

hd's dfxtp_1 (extracted netlist) on the kit's full 3x3 constraint grid, every check
(setup and hold per data edge, min_pulse_width per captured level), at each corner
given (default tt and epFS), through a run folder's cut model decks
(<run>/char/models/scoped/<corner>/models.lib.sp; default runs/ci). Each method runs in
a fresh folder of its own, one after the other, one task at a time; ngspice's CPU time
is the children's rusage over each method's tasks. Writes a short Markdown report
(default bench/constraint_search.md) naming the commit, the cores and the run folder.

    python3 scripts/bench_constraint.py [--run runs/ci] [--corners tt epFS] [--out F]
"""
from __future__ import annotations

import argparse
import os
import resource
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests"))

LIB = "sky130_fd_sc_hd"
DFF = f"{LIB}__dfxtp_1"


def _children_cpu_s() -> float:
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def _tasks(run: Path, lc: str, work: Path):
    from wacor.char.extract import cell_netlist
    from wacor.char.flopcell import plan_flop
    from wacor.char.sources import ModelSource, include_line
    from wacor.char.waveform import Thresholds
    from wacor.core.kit import open_kit
    from wacor.liberty.kitlib import kit_liberty_path, read_kit_library
    kit = open_kit("sky130A")
    lib = read_kit_library(kit_liberty_path(kit, LIB), [DFF])
    m = run / "char" / "models" / "scoped" / lc / "models.lib.sp"
    if not m.is_file():
        raise SystemExit(f"bench_constraint: no model deck {m}; run `wacor run --config ci` "
                         f"first or give --run")
    src = ModelSource(lc, include_line(m), m, "legacy")
    net = cell_netlist(kit, LIB, DFF, "extracted", work / "nets")
    return plan_flop(src, "extracted", DFF, net, lib.cells[DFF],
                     Thresholds.from_header(lib.header), [0], "full", work).checks


def _measure(run: Path, lc: str, work: Path, method) -> tuple[list, float]:
    tasks = _tasks(run, lc, work)
    cpu0 = _children_cpu_s()
    got = [method(t) for t in tasks]
    return list(zip(tasks, got)), _children_cpu_s() - cpu0


def _commit() -> str:
    def git(*a):
        return subprocess.run(["git", *a], cwd=ROOT, capture_output=True, text=True).stdout
    c = git("rev-parse", "--short", "HEAD").strip() or "unknown"
    return c + (" (with uncommitted changes)" if git("status", "--porcelain").strip() else "")


def main(argv=None) -> int:
    from cases.bisection import bisect_task
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--run", type=Path, default=ROOT / "runs" / "ci")
    ap.add_argument("--corners", nargs="+", default=["tt", "epFS"])
    ap.add_argument("--out", type=Path, default=ROOT / "bench" / "constraint_search.md")
    a = ap.parse_args(argv)
    work = Path(tempfile.mkdtemp(prefix="bench_constraint_"))
    rows, summary = [], []
    try:
        for lc in a.corners:
            new, cpu_new = _measure(a.run, lc, work / lc / "search", lambda t: t.run())
            old, cpu_old = _measure(a.run, lc, work / lc / "bisection", bisect_task)
            n_new = n_old = 0
            worst = 0.0
            for (t, rn), (_, ro) in zip(new, old):
                d = [abs(x.value_ns - y.value_ns) * 1e3 for x, y in zip(rn, ro)]
                tn, to = sum(x.steps for x in rn), sum(y.steps for y in ro)
                n_new, n_old, worst = n_new + tn, n_old + to, max(worst, max(d))
                rows.append(f"| {lc} | {t.check} {t.edge} | {len(rn)} | {tn / len(rn):.2f} | "
                            f"{to / len(ro):.2f} | {max(d):.3f} |")
            n_pts = sum(len(r) for _, r in new)
            summary.append(f"| {lc} | {n_pts} | {n_new / n_pts:.2f} | {n_old / n_pts:.2f} | "
                           f"{n_new / n_old:.2f} | {cpu_new:.1f} | {cpu_old:.1f} | "
                           f"{cpu_new / cpu_old:.2f} | {worst:.3f} |")
    finally:
        shutil.rmtree(work, ignore_errors=True)
    text = "\n".join([
        "# Constraint search vs bisection (dfxtp_1, 3x3 grid)", "",
        f"Run: commit {_commit()}, {len(os.sched_getaffinity(0))} cores in the affinity "
        f"mask (one task at a time), models from `{a.run}` (its cut decks), "
        "`python3 scripts/bench_constraint.py`. Trials: transient analyses, one flop each "
        "(the far trial included); CPU: ngspice's, the children's rusage.", "",
        "| corner | points | trials a point, search | bisection | ratio | CPU s, search | "
        "bisection | ratio | worst \\|difference\\| ps |",
        "|---|---|---|---|---|---|---|---|---|", *summary, "",
        "| corner | check | points | trials a point, search | bisection | worst "
        "\\|difference\\| ps |", "|---|---|---|---|---|---|", *rows, ""])
    a.out.parent.mkdir(parents=True, exist_ok=True)
    a.out.write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
