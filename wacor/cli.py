"""`wacor <stage>`: one sub-command per pipeline stage, and `run` for all of them.

Each stage reads the previous stage's output from the run folder and writes its
own there; a stage whose output exists is redone only with --force, and the
stages themselves keep finished chunks, so an interrupted run resumes.

The whole job is validated (types and ranges of every key, the kit, every cell in
the kit's Liberty) before any stage runs, and the inputs of the first stage to run
are read, before anything in the run folder is touched: a bad job or a stage output
that cannot be read changes nothing. Later stages are marked stale when a stage
finishes (and, for a changed job, from the first stage that reads a changed key), so
a stage that fails costs no later result. Exit codes: wacor/core/errors.py.
"""
from __future__ import annotations

import argparse
import importlib
import json
import signal
import sys
import threading
import time
import traceback
from pathlib import Path

from wacor.core import errors, tool, usage
from wacor.core.config import (FIRST_STAGE, Config, ConfigError, changed_keys, job_path,
                               load_config, run_config, save_config, stored_job, validate_job)
from wacor.core.records import CellChar, CornerFit, CornerSet, McResult, load_stage, shown

# stage name -> (module, output that marks it done)
STAGES = {
    "mc": ("wacor.stats.mc", "mc/mc.json"),
    "corners": ("wacor.stats.corners", "corners/corners.json"),
    "fit": ("wacor.stats.fit", "fit/fit.json"),
    "char": ("wacor.char.stage", "char/done.json"),
    "liberty": ("wacor.liberty.stage", "liberty/done.json"),
    "signoff": ("wacor.signoff.stage", "signoff/done.json"),
}
ORDER = list(STAGES)
HELP = {
    "mc": "die-global Monte Carlo of the kit's devices: 18 figures per die (mc/mc.json)",
    "corners": "PCA and the equal-probability corners (corners/corners.json, plots)",
    "fit": "nine BSIM parameters fitted per corner (fit/fit.json, fit/models/)",
    "char": "characterise the cells at tt and every corner (char/<corner>/<kind>/cells.json)",
    "liberty": "one Liberty per corner from the extracted netlists (liberty/*.lib)",
    "signoff": "every sign-off gate (signoff/report.json, report.md), then a summary",
    "run": "every stage in turn (finished stages kept), then a summary",
}
# what a stage reads of earlier stages' outputs (glob, record type, stage that writes
# it): read before anything is marked stale, so an unreadable input changes nothing
_CELLS = ("char/*/*/cells.json", list[CellChar], "char")
_TWIN_CELLS = ("*/char/*/*/cells.json", list[CellChar], "char")   # run_dir/<twin_library>/
STAGE_INPUTS = {
    "mc": [],
    "corners": [("mc/mc.json", McResult, "mc")],
    "fit": [("corners/corners.json", CornerSet, "corners")],
    "char": [("corners/corners.json", CornerSet, "corners"),
             ("fit/fit.json", dict[str, CornerFit], "fit")],
    "liberty": [_CELLS, _TWIN_CELLS],
    "signoff": [("corners/corners.json", CornerSet, "corners"),
                ("fit/fit.json", dict[str, CornerFit], "fit"), _CELLS, _TWIN_CELLS],
}
EPILOG = """exit codes: 0 done (sign-off: every gate passed); 1 a sign-off gate missed;
2 bad input (job, kit, cell, a stage output that cannot be read); 3 a tool or
simulation failure; 4 an internal error (please report; --debug shows the traceback)"""


def _log(msg: str) -> None:
    print(f"wacor: {msg}", file=sys.stderr, flush=True)


def check_inputs(stage: str, run_dir: Path) -> None:
    """Read every earlier output `stage` needs (StageOutputError if one cannot be)."""
    for pattern, cls, writer in STAGE_INPUTS[stage]:
        paths = sorted(run_dir.glob(pattern)) if "*" in pattern else [run_dir / pattern]
        for p in paths:
            load_stage(p, cls, writer, run_dir)


def _done(stage: str, run_dir: Path) -> bool:
    return (run_dir / STAGES[stage][1]).exists()


def _record_time(run_dir: Path, stage: str, wall_s: float, used: dict | None = None) -> None:
    """timings.json: each stage's wall seconds under its name (as ever), and under
    "usage" each stage's CPU and per-kind table (wacor.core.usage.StageMeter.record)."""
    path = run_dir / "timings.json"
    try:
        timings = json.loads(path.read_text()) if path.exists() else {}
    except (OSError, ValueError):
        timings = {}
    if not isinstance(timings, dict):
        timings = {}
    timings[stage] = round(wall_s, 2)
    if used is not None:
        if not isinstance(timings.get("usage"), dict):
            timings["usage"] = {}
        timings["usage"][stage] = used
    path.write_text(json.dumps(timings, indent=1) + "\n")


def mark_stale(stages: list[str], run_dir: Path, why: str) -> None:
    """Drop the marks of `stages` (mc, corners, fit: their output is their mark)."""
    for st in stages:
        mark = run_dir / STAGES[st][1]
        if mark.exists():
            mark.unlink()
            _log(f"{st}: marked stale ({why})")


def run_stage(stage: str, run_dir: Path, force: bool = False) -> float:
    module_name, marker = STAGES[stage]
    cfg = run_config(run_dir)
    done = run_dir / marker
    if done.exists() and not force:
        _log(f"{stage}: done already ({shown(done)}); --force to redo")
        return 0.0
    check_inputs(stage, run_dir)
    _log(f"{stage}: start ({shown(run_dir)})")
    if marker.endswith("done.json") and done.exists():
        done.unlink()            # redone: done again only when it finishes (sign-off: passes)
    t0 = time.perf_counter()
    with usage.stage(stage) as meter:
        importlib.import_module(module_name).run(cfg, run_dir)
    wall_s = time.perf_counter() - t0
    if marker.endswith("done.json"):
        done.parent.mkdir(parents=True, exist_ok=True)
        done.write_text(json.dumps({"stage": stage, "wall_s": wall_s}) + "\n")
    # its output changed: every later stage is stale (marked only now, so a stage that
    # fails, on bad input or a tool, costs no later result)
    mark_stale(ORDER[ORDER.index(stage) + 1:], run_dir, "its input changed")
    _record_spec(run_dir, stage, spec_digests())    # what it was judged by
    _record_time(run_dir, stage, wall_s, meter.record(wall_s, cfg.n_workers))
    _log(f"{stage}: done in {wall_s:.1f} s")
    return wall_s


# ------------------------------------------------------------------ the job
def _job(args) -> tuple[Config, Path, bool, str | None]:
    """The job, validated whole; its run folder; whether the job is to be stored there;
    the first stage a changed job makes stale. Nothing is written here."""
    if args.stage in ("mc", "run") or args.config:
        where = shown(job_path(args.config))
        cfg = load_config(args.config)
        run_dir = Path(args.run) if args.run else Path("runs") / cfg.name
        stored = stored_job(run_dir)
        changed = changed_keys(cfg, stored)          # every key when none is stored
        stale_from = _check_change(args, run_dir, changed) if stored is not None else None
    else:
        run_dir = Path(args.run) if args.run else Path("runs") / "default"
        where = shown(run_dir / "config.json")
        cfg, changed, stale_from = run_config(run_dir), [], None
    validate_job(cfg, where)
    return cfg, run_dir.resolve(), bool(changed), stale_from


def _check_change(args, run_dir: Path, changed: list[str]) -> str | None:
    """A job that differs from the run folder's: only with --force, and only from the
    first stage that reads a changed key (returned; no stage keeps the old job's
    results)."""
    if not changed:
        return None
    run = shown(run_dir)
    if not args.force:
        raise ConfigError(f"{run} was made with another config (differs in {changed}); "
                          "use another --run folder or --force")
    firsts = [FIRST_STAGE[k] for k in changed if k in FIRST_STAGE]
    first = min(firsts, key=ORDER.index, default=None)
    if args.stage != "run" and first and ORDER.index(args.stage) > ORDER.index(first):
        raise ConfigError(f"the job changes {changed}, which `{first}` reads: run "
                          f"`wacor run --force --run {run}` (or start with "
                          f"`wacor {first} --force`), so no stage keeps the old job's results")
    return first


# The specification (spec/) each stage judges by (issue 28 item 2): fit plays its corners
# back to [playback], char refines its tables to [point] (wacor.char.refine), sign-off
# reads all of it; mc, corners and liberty read none (liberty's left-out list is held
# to the specification before any stage, and keyed by _list_changed). A stage that
# finished under other values of what it reads is stale, and every stage after it.
SPEC_DIR = Path(__file__).resolve().parents[1] / "spec"
SPEC_READS = {"fit": ("accuracy.playback",), "char": ("accuracy.point",),
              "signoff": ("accuracy", "signoff")}
SPEC_RECORD = "spec_read.json"


def spec_digests(spec_dir: Path | None = None) -> dict[str, str]:
    """Per stage of SPEC_READS, a digest of the spec values it reads (the files parsed:
    a comment or a re-ordering changes nothing). Bad input (exit 2) when a file cannot
    be read as TOML."""
    import hashlib
    import tomllib
    spec_dir = Path(spec_dir or SPEC_DIR)
    spec = {}
    for name in ("accuracy", "signoff"):
        path = spec_dir / f"{name}.toml"
        try:
            spec[name] = tomllib.loads(path.read_text())
        except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as exc:
            raise ConfigError(f"{shown(path)} cannot be read as TOML ({exc}); restore it "
                              f"(the specification every gate uses)") from None
    out = {}
    for stage, parts in SPEC_READS.items():
        picked = {}
        for part in parts:
            name, _, section = part.partition(".")
            picked[part] = spec[name].get(section) if section else spec[name]
        out[stage] = hashlib.sha256(json.dumps(picked, sort_keys=True).encode()).hexdigest()
    return out


def _spec_stale_from(run_dir: Path, now: dict[str, str]) -> str | None:
    """The first finished stage that was judged by other spec values than `now` (or
    whose record is missing: nothing says what it was judged by)."""
    try:
        used = json.loads((run_dir / SPEC_RECORD).read_text())
    except (OSError, ValueError):
        used = {}
    if not isinstance(used, dict):
        used = {}
    for st in ORDER:
        if st in SPEC_READS and _done(st, run_dir) and used.get(st) != now[st]:
            return st
    return None


def _record_spec(run_dir: Path, stage: str, now: dict[str, str]) -> None:
    if stage not in SPEC_READS:
        return
    path = run_dir / SPEC_RECORD
    try:
        used = json.loads(path.read_text()) if path.exists() else {}
    except (OSError, ValueError):
        used = {}
    used = used if isinstance(used, dict) else {}
    used[stage] = now[stage]
    path.write_text(json.dumps(used, indent=1, sort_keys=True) + "\n")


def _list_changed(cfg: Config, run_dir: Path) -> bool:
    """Does LEFT_OUT.toml (read and checked here: a bad list is bad input before any
    stage runs) list other cells of a library than its finished liberty stage used?"""
    from wacor.core import leftout
    from wacor.core.kit import open_kit
    entries = leftout.load(kit=open_kit(cfg.kit))     # every library the job's kit has
    for view in cfg.views():
        rec = (run_dir if view is cfg else run_dir / cfg.twin_library) / "liberty" / \
            "left_out.json"
        try:
            used = json.loads(rec.read_text())["entries"]
        except (OSError, ValueError, KeyError, TypeError):
            return True          # no usable record: the stage writes one when it runs
        if used != leftout.as_records([e for e in entries if e.library == view.library]):
            return True
    return False


def _run(args) -> int:
    # the specification's limits (spec/accuracy.toml): a bad file is bad input before
    # any stage runs
    from wacor.core import gates  # noqa: F401
    cfg, run_dir, store, stale_from = _job(args)
    list_changed = _list_changed(cfg, run_dir)
    spec_now = spec_digests()
    spec_from = _spec_stale_from(run_dir, spec_now)
    stages = ORDER if args.stage == "run" else [args.stage]
    first = next((st for st in stages if args.force or not _done(st, run_dir)), None)
    if first:
        check_inputs(first, run_dir)
    # every check passed: now the run folder may change
    if stale_from:
        mark_stale(ORDER[ORDER.index(stale_from):], run_dir, "the job changes what it reads")
    if list_changed:
        mark_stale(ORDER[ORDER.index("liberty"):], run_dir, "LEFT_OUT.toml lists other cells")
    if spec_from:
        mark_stale(ORDER[ORDER.index(spec_from):], run_dir,
                   f"spec/ differs from what {spec_from} was judged by")
    if store:
        save_config(cfg, run_dir)
    try:
        for st in stages:
            run_stage(st, run_dir, force=args.force)
    except errors.GateMissed:
        _print_summary(run_dir)
        raise
    if args.stage in ("run", "signoff"):
        _print_summary(run_dir)
    return errors.EXIT_OK


def _print_summary(run_dir: Path) -> None:
    from wacor.summary import summary_of_run
    text = summary_of_run(run_dir)
    if text:
        print(text, end="", flush=True)


# ------------------------------------------------------------------ command line
def _options(ap: argparse.ArgumentParser, sub: bool) -> None:
    """--config, --run, --force, --debug: accepted before and after the sub-command."""
    d = (lambda v: argparse.SUPPRESS) if sub else (lambda v: v)
    ap.add_argument("--config", default=d(None), help="TOML job file, or a name in "
                    "wacor/core/configs (default: the embedded default job)")
    ap.add_argument("--run", default=d(None), help="run folder (default runs/<config name>)")
    ap.add_argument("--force", action="store_true", default=d(False),
                    help="redo the stage(s) even if their output exists (`run`: every "
                    "stage; a stage: that one, later ones marked stale)")
    ap.add_argument("--debug", action="store_true", default=d(False),
                    help="show the traceback of an error")


def parser() -> argparse.ArgumentParser:
    ap = argparse.ArgumentParser(prog="wacor", description=__doc__.splitlines()[0],
                                 epilog=EPILOG)
    _options(ap, sub=False)
    subs = ap.add_subparsers(dest="stage", metavar="stage", required=True,
                             title="stages (each has its own --help)")
    for st in ORDER + ["run"]:
        sp = subs.add_parser(st, help=HELP[st], description=f"wacor {st}: {HELP[st]}",
                             epilog=EPILOG)
        _options(sp, sub=True)
    return ap


def _report(exc: BaseException, debug: bool) -> int:
    code = errors.exit_code(exc)
    if code == errors.EXIT_GATE:
        _log(f"sign-off failed: {exc}")
    elif code == errors.EXIT_BAD_INPUT:
        _log(f"error: {errors.one_line(exc)}")
    elif code == errors.EXIT_TOOL:
        _log(f"tool failure: {exc}")
    else:
        _log(f"internal error: {type(exc).__name__}: {errors.one_line(exc)}; please report "
             "it" + ("" if debug else " (--debug shows the traceback)"))
    if debug:
        traceback.print_exception(exc)
    return code


def _on_stop_signal(signum, frame) -> None:
    """A first Ctrl-C (SIGINT) or SIGTERM: every tool the job runs killed, none started
    again, KeyboardInterrupt here (the pools drain at once, wacor.core.tool.stop_all,
    run in a thread of its own: a handler takes no lock); another while it unwinds
    does nothing more (every tool is killed and none starts; no traceback)."""
    if tool.stop_from_signal():
        raise KeyboardInterrupt


def main(argv: list[str] | None = None) -> int:
    args = parser().parse_args(argv)
    tool.clear_stop()
    main_thread = threading.current_thread() is threading.main_thread()
    old = ({s: signal.signal(s, _on_stop_signal) for s in (signal.SIGINT, signal.SIGTERM)}
           if main_thread else {})
    try:
        return _run(args)
    except KeyboardInterrupt:
        tool.stop_all()
        _log("interrupted; the same command resumes")
        return 130
    except Exception as exc:  # every error ends in one line and its exit code
        if tool.stopping():   # a tool killed by the stop, seen as its own failure
            _log("interrupted; the same command resumes")
            return 130
        return _report(exc, args.debug)
    finally:
        # after a stop our handler stays: a further Ctrl-C on the way out only kills
        # again (restored, Python's own would end the process by the signal: exit -2)
        for s, h in (old.items() if not tool.stopping() else ()):
            signal.signal(s, h)


if __name__ == "__main__":
    sys.exit(main())
