"""Liberty files with cells left out (issue 15: a cell whose model misses an accuracy
gate is left out of the written Liberty), made at run time in a test's tmp_path from
the committed samples (samples/*.lib), never committed: the tests of the path design
(tests/test_pathdesign.py) and of the Yosys map (tests/test_synth*.py) run on them."""
from __future__ import annotations

from pathlib import Path

from wacor.liberty.kitlib import cell_text

ROOT = Path(__file__).resolve().parents[2]
SAMPLE_HD_TT = ROOT / "samples" / "sky130_fd_sc_hd__tt_025C_1v80.lib"
SAMPLE_HDLL_TT = ROOT / "samples" / "sky130_fd_sc_hdll__tt_025C_1v80.lib"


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
