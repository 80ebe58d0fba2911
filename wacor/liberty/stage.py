"""The `liberty` stage: one library per characterised corner (not kit_tt), written
from the extracted netlists' records, read back and compared, read by OpenSTA.

The cells LEFT_OUT.toml lists for a library (wacor.core.leftout: their model misses an
accuracy gate of the specification) are left out of every corner's file of that
library and written into liberty/left_out/ instead, which only sign-off reads (it
measures them again and fails when one now passes). liberty/left_out.json records the
list used and the cells written, so sign-off judges what this stage wrote.
"""
from __future__ import annotations

import json
from pathlib import Path
from wacor.core import leftout
from wacor.core.errors import StageOutputError
from wacor.core.records import CellChar
from wacor.liberty.reader import read_back, records_equal
from wacor.liberty.writer import (LibertyWriteError, left_out_path, library_path,
                                  write_liberty)

RECORD = "left_out.json"      # in <run_dir>/liberty: the list used, the cells written


def run(cfg, run_dir: Path, entries: list[leftout.LeftOut] | None = None) -> list[Path]:
    """Write one library per characterised libcorner (not kit_tt) from `extracted`, for
    the job's library in run_dir/liberty and for its twin in
    run_dir/<twin_library>/liberty; `entries` the left-out list (None: the committed
    LEFT_OUT.toml)."""
    from wacor.core.config import twin_run_dir

    entries = leftout.load() if entries is None else entries
    written = []
    for view in cfg.views():
        written += write_library(view, run_dir if view is cfg else twin_run_dir(run_dir, cfg),
                                 entries)
    return written


def _corners(char_dir: Path, run_dir: Path) -> list[str]:
    """The libcorner folders holding <kind>/cells.json (char/netlists and kit_tt are not
    ones)."""
    corners = sorted(d.name for d in char_dir.iterdir()
                     if d.is_dir() and d.name != "kit_tt" and any(d.glob("*/cells.json"))
                     ) if char_dir.is_dir() else []
    if not corners:
        from wacor.core import records
        raise StageOutputError(f"{records.shown(char_dir)}: no characterised corners; run "
                               f"`wacor char --run {records.shown(run_dir)}`")
    return corners


def split_cells(cfg, entries: list[leftout.LeftOut]) -> tuple[list[str], list[str]]:
    """(written, left out): the job's cells of cfg.library as full names, the listed
    ones (extracted kind) apart; LibertyWriteError when every cell is listed."""
    listed = set(leftout.left_out_cells(entries, cfg.library))
    written = [cfg.cell_name(c) for c in cfg.cells if c not in listed]
    left = [cfg.cell_name(c) for c in cfg.cells if c in listed]
    if not written:
        raise LibertyWriteError(f"{cfg.library}: every cell of the job is listed in "
                                f"{leftout.LEFT_OUT_PATH.name}; no library to write")
    return written, left


def write_library(cfg, run_dir: Path, entries: list[leftout.LeftOut] | None = None
                  ) -> list[Path]:
    """One library's Liberty files, in run_dir/liberty (its char records there), without
    the cells `entries` leave out (those in run_dir/liberty/left_out)."""
    from wacor.signoff.tools import sta
    from wacor.core import records
    from wacor.core.kit import open_kit
    from wacor.liberty.kitlib import kit_liberty_path, read_kit_library

    run_dir = Path(run_dir)
    entries = leftout.load() if entries is None else entries
    kit = open_kit(cfg.kit)
    names, left = split_cells(cfg, entries)
    kitlib = read_kit_library(kit_liberty_path(kit, cfg.library), names + left)
    char_dir = run_dir / "char"
    written, left_files = [], []
    for corner in _corners(char_dir, run_dir):
        src = char_dir / corner / "extracted" / "cells.json"
        if not src.exists():
            raise StageOutputError(f"{records.shown(src)}: libraries are written from the "
                                   "extracted netlists' records; rerun "
                                   f"`wacor char --force --run {records.shown(run_dir)}`")
        cells = records.load_stage(src, list[CellChar], "char", run_dir)
        missing = set(names + left) - {c.name for c in cells}
        if missing:
            raise LibertyWriteError(f"{corner}: no records for {sorted(missing)}")
        for path, group in ((library_path(run_dir, cfg.library, corner, kitlib.header), names),
                            (left_out_path(run_dir, cfg.library, corner, kitlib.header), left)):
            if not group:
                continue
            mine = [c for c in cells if c.name in group]
            write_liberty(path, kitlib.header, mine, corner, cfg.library, kitlib.cells)
            if not records_equal(read_back(path).cells, mine):
                raise LibertyWriteError(f"{path}: read back differs from the records")
            (written if group is names else left_files).append(path)
    _clear_stale(run_dir, written + left_files)
    sta.read_check(written, run_dir / "liberty" / "sta_read")
    if left_files:
        sta.read_check(left_files, run_dir / "liberty" / "sta_read_left_out")
    (run_dir / "liberty" / RECORD).write_text(json.dumps({
        "library": cfg.library, "list": leftout.LEFT_OUT_PATH.name,
        "entries": leftout.as_records([e for e in entries if e.library == cfg.library]),
        "written": names, "left_out": left,
        "left_out_files": [records.shown(p) for p in left_files]}, indent=1) + "\n")
    return written


def _clear_stale(run_dir: Path, keep: list[Path]) -> None:
    """A Liberty an earlier run wrote that this one did not (a cell listed or unlisted
    since) is removed, so the folder holds exactly this run's libraries."""
    keep = {p.resolve() for p in keep}
    for folder in (run_dir / "liberty", run_dir / "liberty" / "left_out"):
        for p in folder.glob("*.lib") if folder.is_dir() else []:
            if p.resolve() not in keep:
                p.unlink()


def recorded(run_dir: Path) -> dict:
    """The liberty stage's record of one library (RECORD); StageOutputError when it is
    missing or cannot be read."""
    from wacor.core import records
    p = Path(run_dir) / "liberty" / RECORD
    try:
        data = json.loads(p.read_text())
        ok = isinstance(data, dict) and all(k in data for k in ("entries", "written", "left_out"))
    except (OSError, ValueError):
        ok = False
    if not ok:
        raise StageOutputError(f"{records.shown(p)} is missing or cannot be read: rerun "
                               f"`wacor liberty --force --run {records.shown(run_dir)}`")
    return data
