"""One small renderer for the `.sp` deck templates and one ngspice runner.

Templates live in a `decks/` folder beside the code that fills them (each package's
DECKS_DIR) and use Python `string.Template` `${name}` placeholders. Every run gets its own folder; a failed run raises SpiceError
naming the deck and the point it was simulating.
"""
from __future__ import annotations

import os
import re
from pathlib import Path
from string import Template

from wacor.core import usage
from wacor.core.errors import ToolFailure
from wacor.core.tool import run_logged



class SpiceError(ToolFailure, RuntimeError):
    """ngspice failed or returned no usable result for a named deck and point."""

    def __init__(self, deck: Path | str, point: str, detail: str):
        self.deck = str(deck)
        self.point = point
        super().__init__(f"ngspice failed: deck {deck}, point {point}: {detail}")


def render(template: Path, **values) -> str:
    """Fill the deck template at `template` with values; a missing value is an error."""
    template_name = Path(template).name
    text = Path(template).read_text()
    try:
        return Template(text).substitute(**{k: str(v) for k, v in values.items()})
    except KeyError as exc:  # a placeholder with no value
        raise ValueError(f"deck template {template_name}: no value for {exc}") from None


# ngspice prints these for real failures; anything matching stops the run.
_FATAL = re.compile(
    r"(^Error|error:|Timestep too small|timestep too small|singular matrix|"
    r"could not find|unknown subckt|Unknown model|no such vector|"
    r"simulation\(s\) aborted|doAnalyses: )",
    re.IGNORECASE | re.MULTILINE,
)


def run_ngspice(deck_path: Path, point: str = "-", timeout_s: float | None = None,
                allow: tuple[str, ...] = ()) -> str:
    """Run ngspice in batch mode on deck_path inside its own folder.

    One thread per run (OMP_NUM_THREADS=1). Returns stdout+stderr text; raises
    SpiceError if ngspice exits non-zero or prints a fatal line.
    `timeout_s` is only a hang guard, never a work limit. Every run that started, failed
    or not, adds its CPU seconds and transients to wacor.core.usage's table.
    """
    deck_path = Path(deck_path)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    # ngspice 45 ignores OMP_NUM_THREADS (measured: 1.8 cores busy per run); it reads
    # its own `num_threads` variable, which a .spiceinit in the run folder sets.
    init = deck_path.parent / ".spiceinit"
    if not init.exists():
        init.write_text("set num_threads=1\n")
    try:
        run = run_logged(["ngspice", "-b", deck_path.name], deck_path.parent,
                         deck_path.stem + ".out.txt", env=env, timeout_s=timeout_s)
    except FileNotFoundError:
        raise SpiceError(deck_path, point, "ngspice is not on PATH") from None
    out = run.text
    usage.record_run(run.core_s, usage.count_transients(out))
    if run.timed_out:
        raise SpiceError(deck_path, point, run.hang_detail())
    if run.returncode != 0:
        raise SpiceError(deck_path, point, f"exit code {run.returncode}: {run.tail()}")
    for m in _FATAL.finditer(out):
        line = out[out.rfind("\n", 0, m.start()) + 1: out.find("\n", m.end())]
        if any(a in line for a in allow):
            continue
        raise SpiceError(deck_path, point, line.strip())
    return out


def read_wrdata(path: Path, ncols: int) -> list[list[float]]:
    """Read an ngspice `wrdata` file: pairs of (scale, value) columns per vector.

    Returns rows of [scale, v1, v2, ...] with ncols values per row.
    """
    rows = []
    for line in Path(path).read_text().splitlines():
        parts = line.split()
        if not parts:
            continue
        nums = [float(x) for x in parts]
        # wrdata writes x v1 x v2 ...: keep the first x and every value
        row = [nums[0]] + nums[1::2]
        if len(row) != ncols + 1:
            raise ValueError(f"{path}: expected {ncols} vectors, got {len(row) - 1}")
        rows.append(row)
    return rows
