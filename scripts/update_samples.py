#!/usr/bin/env python3
"""Copy the committed samples out of a finished run folder (default runs/default):
the tt and ep Liberty files of both libraries, corners.json and fit.json in the
issue's shapes, the corner plots, the sign-off reports and the twin comparison. Each
Liberty sample gains a comment after its first line naming the run that wrote it: the
job, its dies and seed (the folder's config.json) and the commit (its bench.json, which
scripts/bench.py writes; a folder without one is refused: a sample names its run).

    python3 scripts/update_samples.py [RUN_DIR]"""
import json
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def _libraries(lib_run: Path, out: Path) -> None:
    """One library's Liberty files, and those of the cells LEFT_OUT.toml keeps out of it
    (liberty/left_out: what sign-off measured them on) into samples/left_out; a sample
    of a cell no longer listed is removed."""
    for sub, dest in (("", out), ("left_out", out / "left_out")):
        dest.mkdir(exist_ok=True)
        written = sorted((lib_run / "liberty" / sub).glob("*.lib"))
        names = {p.name for p in written}
        lib = json.loads((lib_run / "config.json").read_text())["library"]
        for old in dest.glob(f"{lib}__*.lib"):
            if old.name not in names:
                old.unlink()
        for p in written:
            _stamped(p, dest / p.name, run_of(lib_run))


def run_of(run_dir: Path) -> str:
    """'<job> job (<dies> dies, seed <seed>), commit <commit>' of a finished run folder
    (the twin library's folder: its job's)."""
    top = run_dir if (run_dir / "bench.json").exists() else run_dir.parent
    info_path = top / "bench.json"
    if not info_path.exists():
        sys.exit(f"{top}: no bench.json naming the commit that ran it (scripts/bench.py "
                 f"writes one; or write {{\"commit\": ...}} by hand for a run made otherwise)")
    info = json.loads(info_path.read_text())
    cfg = json.loads((top / "config.json").read_text())
    dirty = " with uncommitted changes" if info.get("dirty") else ""
    return (f"{cfg['name']} job ({cfg['n_dies']} dies, seed {cfg['seed']}), commit "
            f"{info['commit']}{dirty}")


def _stamped(src: Path, dest: Path, run: str) -> None:
    """src copied to dest with a comment after its first line naming the run."""
    first, rest = src.read_text().split("\n", 1)
    dest.write_text(f"{first}\n    /* sample: written by the {run} */\n{rest}")


def main(run_dir: Path) -> None:
    out = ROOT / "samples"
    out.mkdir(exist_ok=True)
    if not (run_dir / "signoff" / "done.json").exists():
        sys.exit(f"{run_dir}: sign-off has not passed; samples are taken only from a passing run")
    _libraries(run_dir, out)
    cs = json.loads((run_dir / "corners" / "corners.json").read_text())
    keep = ("name", "label", "levels", "x", "radius", "figures", "fraction", "rule",
            "rule_fraction", "rule_figures")
    (out / "corners.json").write_text(json.dumps({
        "k": cs["k"], "k_total": cs["k_total"], "k_skew": cs["k_skew"],
        "explained_variance": cs["explained_variance"],
        "skew_explained_variance": cs["skew_explained_variance"],
        "nominal": cs["nominal"],
        "corners": [{k: c[k] for k in keep} for c in cs["corners"]],
        # what maps x back to figures (and figures back to x)
        "mean": cs["mean"], "std": cs["std"], "loadings": cs["loadings"]}, indent=1) + "\n")
    fit = json.loads((run_dir / "fit" / "fit.json").read_text())
    (out / "fit.json").write_text(json.dumps(
        {name: {dev: {"params": d["params"], "playback": d["playback"]}
                for dev, d in cf["devices"].items()} for name, cf in fit.items()},
        indent=1) + "\n")
    for png in ("ion.png", "vt.png"):
        shutil.copy(run_dir / "corners" / png, out / png)
    shutil.copy(run_dir / "corners" / "variance.txt", out / "variance.txt")
    shutil.copy(run_dir / "signoff" / "report.md", out / "report.md")
    # the twin library (issue 10): its Liberty files beside the hd ones, its own sign-off
    # report, and the twin comparison
    cfg = json.loads((run_dir / "config.json").read_text())
    twin = cfg.get("twin_library")
    if twin:
        _libraries(run_dir / twin, out)
        shutil.copy(run_dir / twin / "signoff" / "report.md", out / f"report_{twin}.md")
        shutil.copy(run_dir / "signoff" / "twins.md", out / "twins.md")
    print(f"samples written from {run_dir}")


if __name__ == "__main__":
    main(Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "runs" / "default")
