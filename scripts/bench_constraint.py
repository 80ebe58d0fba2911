#!/usr/bin/env python3
"""The constraint search as built (several trials a transient) against the bisection it
replaced (one trial a transient), side by side in one run.

hd's dfxtp_1 (extracted netlist) on the kit's full 3x3 constraint grid, every check
(setup and hold per data edge, min_pulse_width per captured level), at each corner
given (default tt and epFS), through a run folder's cut model decks
(<run>/char/models/scoped/<corner>/models.lib.sp; default runs/ci). Each method runs in
a fresh folder of its own, one after the other, one task at a time. Per corner and per
check: trials a point (flop instances simulated, the far trial included), transients a
point (`tran` analyses ngspice ran, counted from its output by wacor.core.usage), ngspice
CPU (the children's rusage over the method's tasks) and the worst |difference| of the
values. Writes a short Markdown report (default bench/constraint_search.md) naming the
commit, the cores and the command.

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


def _measure(run: Path, lc: str, work: Path, method, pack: int | None) -> list[dict]:
    """Each task's results, trials, transients and ngspice CPU by `method`; pack: the
    tasks' trials a transient (None: as built)."""
    from wacor.core import usage
    out = []
    for t in _tasks(run, lc, work):
        if pack is not None:
            t.pack = pack
        cpu0 = _children_cpu_s()
        with usage.kind("bench_constraint") as scope:
            got = method(t)
        out.append(dict(task=t, got=got, trials=sum(b.steps for b in got),
                        transients=scope.transients, cpu=_children_cpu_s() - cpu0))
    return out


def _commit() -> str:
    def git(*a):
        return subprocess.run(["git", *a], cwd=ROOT, capture_output=True, text=True).stdout
    c = git("rev-parse", "HEAD").strip() or "unknown"
    return c + (" with uncommitted changes" if git("status", "--porcelain").strip() else "")


def _row(label: str, n: int, new: dict, old: dict, worst: float) -> str:
    third = "yes" if new["transients"] * 3 <= old["transients"] else "**no**"
    return (f"| {label} | {n} | {new['trials'] / n:.2f} | {old['trials'] / n:.2f} | "
            f"{new['transients'] / n:.2f} | {old['transients'] / n:.2f} | "
            f"{new['transients'] / old['transients']:.2f} | {third} | {new['cpu']:.1f} | "
            f"{old['cpu']:.1f} | {new['cpu'] / old['cpu']:.2f} | {worst:.3f} |")


HEAD = ("| {what} | points | trials a point, search | bisection | transients a point, "
        "search | bisection | ratio | at most a third | CPU s, search | bisection | ratio | "
        "worst \\|difference\\| ps |")
RULE = "|---|---|---|---|---|---|---|---|---|---|---|---|"


def main(argv=None) -> int:
    from cases.bisection import bisect_task
    from wacor.char import constraint as cons
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--run", type=Path, default=ROOT / "runs" / "ci")
    ap.add_argument("--corners", nargs="+", default=["tt", "epFS"])
    ap.add_argument("--out", type=Path, default=ROOT / "bench" / "constraint_search.md")
    a = ap.parse_args(argv)
    work = Path(tempfile.mkdtemp(prefix="bench_constraint_"))
    rows, summary = [], []
    total = {"new": dict(trials=0, transients=0, cpu=0.0),
             "old": dict(trials=0, transients=0, cpu=0.0), "n": 0, "worst": 0.0}
    try:
        for lc in a.corners:
            new = _measure(a.run, lc, work / lc / "search", lambda t: t.run(), None)
            old = _measure(a.run, lc, work / lc / "bisection", bisect_task, 1)
            tot_new = dict(trials=0, transients=0, cpu=0.0)
            tot_old = dict(trials=0, transients=0, cpu=0.0)
            n_pts, worst = 0, 0.0
            for rn, ro in zip(new, old):
                t = rn["task"]
                d = max(abs(x.value_ns - y.value_ns) * 1e3 for x, y in zip(rn["got"], ro["got"]))
                n = len(rn["got"])
                rows.append(_row(f"{lc} {t.check} {t.edge}", n, rn, ro, d))
                for tot, r in ((tot_new, rn), (tot_old, ro)):
                    for f in ("trials", "transients", "cpu"):
                        tot[f] += r[f]
                n_pts, worst = n_pts + n, max(worst, d)
            summary.append(_row(lc, n_pts, tot_new, tot_old, worst))
            for key, tot in (("new", tot_new), ("old", tot_old)):
                for f in ("trials", "transients", "cpu"):
                    total[key][f] += tot[f]
            total["n"] += n_pts
            total["worst"] = max(total["worst"], worst)
        summary.append(_row("all", total["n"], total["new"], total["old"], total["worst"]))
    finally:
        shutil.rmtree(work, ignore_errors=True)
    cmd = " ".join(["python3 scripts/bench_constraint.py",
                    *(sys.argv[1:] if argv is None else argv)])
    text = "\n".join([
        "# Constraint search vs bisection (dfxtp_1, 3x3 grid)", "",
        f"Run: base commit {_commit()}; {len(os.sched_getaffinity(0))} cores in the "
        f"affinity mask, one task and one ngspice process at a time; models from "
        f"`{a.run}` (its cut decks); `{cmd}`.", "",
        f"The search as built packs up to {cons.PACK_K} trials a transient (a lone point's "
        f"round up to {cons.PACK_ONE}) as independent flop instances "
        "(wacor/char/floppack.py); the bisection (tests/cases/bisection.py) runs one trial "
        "a transient, as Wacor did before. Trials: flop instances simulated (the far trial "
        "included); transients: `tran` analyses ngspice ran (its output's count); CPU: "
        "ngspice's, the children's rusage; \"at most a third\": the search's transients "
        "against the bisection's.", "",
        HEAD.format(what="corner"), RULE, *summary, "",
        HEAD.format(what="corner, check"), RULE, *rows, ""])
    a.out.parent.mkdir(parents=True, exist_ok=True)
    a.out.write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
