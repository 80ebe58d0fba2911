"""`wacor <stage>`: one sub-command per pipeline stage, and `run` for all of them.

Each stage reads the previous stage's output from the run folder and writes its
own there; a stage whose output exists is redone only with --force, and the
stages themselves keep finished chunks, so an interrupted run resumes.
"""
from __future__ import annotations

import argparse
import importlib
import json
import sys
import time
from pathlib import Path

from wacor.core.config import ConfigError, load_config, run_config, save_config
from wacor.core.kit import NoKit
from wacor.core.spice import SpiceError

# stage name -> (module, output that marks it done)
STAGES = {
    "mc": ("wacor.stats.mc", "mc/mc.json"),
    "corners": ("wacor.stats.corners", "corners/corners.json"),
    "fit": ("wacor.stats.fit", "fit/fit.json"),
    "char": ("wacor.char.stage", "char/done.json"),
    "liberty": ("wacor.liberty.writer", "liberty/done.json"),
    "signoff": ("wacor.signoff.stage", "signoff/done.json"),
}
ORDER = list(STAGES)


def _run_dir(args, cfg_name: str) -> Path:
    return Path(args.run) if args.run else Path("runs") / cfg_name


def _log(msg: str) -> None:
    print(f"wacor: {msg}", file=sys.stderr, flush=True)


def run_stage(stage: str, run_dir: Path, force: bool = False) -> float:
    module_name, marker = STAGES[stage]
    cfg = run_config(run_dir)
    done = run_dir / marker
    if done.exists() and not force:
        _log(f"{stage}: done already ({done}); --force to redo")
        return 0.0
    _log(f"{stage}: start ({run_dir})")
    # a stage run anew makes every later stage's output stale: drop their marks
    for later in ORDER[ORDER.index(stage) + 1:]:
        mark = run_dir / STAGES[later][1]
        if mark.exists():
            mark.unlink()
            _log(f"{later}: marked stale (its input changes)")
    t0 = time.perf_counter()
    importlib.import_module(module_name).run(cfg, run_dir)
    wall_s = time.perf_counter() - t0
    if marker.endswith("done.json"):
        done.parent.mkdir(parents=True, exist_ok=True)
        done.write_text(json.dumps({"stage": stage, "wall_s": wall_s}) + "\n")
    timings_path = run_dir / "timings.json"
    timings = json.loads(timings_path.read_text()) if timings_path.exists() else {}
    timings[stage] = round(wall_s, 2)
    timings_path.write_text(json.dumps(timings, indent=1) + "\n")
    _log(f"{stage}: done in {wall_s:.1f} s")
    return wall_s


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="wacor", description=__doc__.splitlines()[0])
    ap.add_argument("stage", choices=ORDER + ["run"])
    ap.add_argument("--config", help="TOML job file, or a name in wacor/configs "
                    "(default: the embedded default job)")
    ap.add_argument("--run", help="run folder (default runs/<config name>)")
    ap.add_argument("--force", action="store_true", help="redo stages whose output exists")
    args = ap.parse_args(argv)
    try:
        if args.stage in ("mc", "run") or args.config:
            cfg = load_config(args.config)
            run_dir = _run_dir(args, cfg.name)
            old = run_dir / "config.json"
            if old.exists() and json.loads(old.read_text()) != json.loads(
                    json.dumps(cfg.__dict__)):
                if not args.force:
                    raise ConfigError(f"{run_dir} was made with another config; "
                                      "use another --run folder or --force")
            save_config(cfg, run_dir)
        else:
            run_dir = Path(args.run) if args.run else Path("runs") / "default"
        run_dir = run_dir.resolve()  # tools run in their own folders
        stages = ORDER if args.stage == "run" else [args.stage]
        for st in stages:
            run_stage(st, run_dir, force=args.force)
    except (ConfigError, NoKit, SpiceError) as exc:
        _log(f"error: {exc}")
        return 2
    except AssertionError as exc:  # a gate missed (gates.GateFailure)
        _log(f"sign-off failed: {exc}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
