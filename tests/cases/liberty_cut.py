"""Liberty files for tests, made at run time from the committed samples, never
committed: `whole_sample`, a corner's library with every cell the default job
characterised (the written sample samples/<name> and, merged into it, the cells
LEFT_OUT.toml keeps out, samples/left_out/<name>: what sign-off measured them on);
`run_liberty`, the same for a run folder (CI's pipeline); `without_cells`, a copy
with cells taken out (issue 15: a cell whose model misses an
accuracy gate is left out of the written Liberty). The tests of the path design
(tests/test_pathdesign.py), the Yosys map (tests/test_synth*.py), the off-grid points
and the corner order run on them."""
from __future__ import annotations

import functools
import os
import tempfile
from pathlib import Path

from wacor.liberty.kitlib import cell_text

ROOT = Path(__file__).resolve().parents[2]
SAMPLES = ROOT / "samples"
HD, HDLL = "sky130_fd_sc_hd", "sky130_fd_sc_hdll"


@functools.lru_cache(maxsize=None)
def whole_sample(library: str, corner: str) -> Path:
    """The default job's `library` at `corner` with every cell it characterised: the
    written sample with the left-out sample's cell groups added before its last brace,
    in a folder of this process's own."""
    name = f"{library}__{corner}_025C_1v80.lib"
    folder = Path(tempfile.gettempdir()) / f"wacor_whole_samples_{os.getpid()}"
    return merged(SAMPLES / name, SAMPLES / "left_out" / name, folder / name)


def merged(written: Path, left_out: Path, out: Path) -> Path:
    """`written` with the cell groups of `left_out` (the liberty stage's
    liberty/left_out/ file of the same library and corner, characterised with the same
    models) added before its last brace, as `out`; no left-out file: a copy."""
    text = Path(written).read_text().rstrip()
    if Path(left_out).is_file():
        ltext = Path(left_out).read_text()
        groups = ["    " + cell_text(ltext, full).lstrip() for full in _cell_names(ltext)]
        assert text.endswith("}"), written
        text = _with_templates(text, ltext)
        text = text[:-1].rstrip() + "\n" + "\n".join(groups) + "\n}"
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(text + "\n")
    return Path(out)


def run_liberty(run: Path, library: str, corner: str, out_dir: Path) -> Path:
    """A run folder's `library` at `corner` with every cell it characterised: the
    written Liberty and its left-out cells (run/liberty/left_out/) merged, in out_dir."""
    name = f"{library}__{corner}_025C_1v80.lib"
    return merged(Path(run) / "liberty" / name, Path(run) / "liberty" / "left_out" / name,
                  Path(out_dir) / name)


def _templates(text: str) -> dict[str, str]:
    """Every lu_table_template group of a Liberty text (name -> its text, one level of
    braces: a template holds attributes only)."""
    import re
    return {m.group(1): m.group(0) for m in re.finditer(
        r'[ \t]*lu_table_template\s*\(\s*"?([A-Za-z0-9_]+)"?\s*\)\s*\{[^{}]*\}\n?', text)}


def _with_templates(text: str, other: str) -> str:
    """`text` with the templates of `other` it lacks added after its last template (the
    adaptive index gives each file the table shapes of its own cells)."""
    have, more = _templates(text), _templates(other)
    add = [t for name, t in more.items() if name not in have]
    if not add:
        return text
    last = list(have.values())[-1]
    at = text.index(last) + len(last)
    return text[:at] + "".join(t if t.endswith("\n") else t + "\n" for t in add) + text[at:]


def _cell_names(text: str) -> list[str]:
    import re
    return re.findall(r'^\s*cell\s*\(\s*"?([A-Za-z0-9_]+)"?\s*\)', text, re.M)


SAMPLE_HD_TT = whole_sample(HD, "tt")
SAMPLE_HDLL_TT = whole_sample(HDLL, "tt")


def without_cells(src: Path, dst: Path, drop: list[str]) -> Path:
    """A copy of the Liberty `src` with the named cell groups (short names, e.g.
    "inv_8", or full ones) taken out, written to `dst`. Each must be there once."""
    text = Path(src).read_text()
    lib = Path(src).name.split("__")[0]
    for name in drop:
        full = name if "__" in name else f"{lib}__{name}"
        group = cell_text(text, full).lstrip()      # from `cell (` to its closing brace
        assert text.count(group) == 1, full
        start = text.index(group)
        # the group with its own line (indent before it, newline after it)
        line0 = text.rindex("\n", 0, start) + 1
        end = start + len(group)
        end += 1 if text[end:end + 1] == "\n" else 0
        text = text[:line0] + text[end:]
    Path(dst).parent.mkdir(parents=True, exist_ok=True)
    Path(dst).write_text(text)
    return Path(dst)
