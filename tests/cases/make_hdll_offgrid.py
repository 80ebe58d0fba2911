"""Writes tests/cases/hdll_offgrid_tt.lib: the tiny hdll sample tests/test_offgrid_hdll.py
holds to direct runs at off-grid points: two cells, sky130_fd_sc_hdll__xor2_1 (four
`when` groups, a positive and a negative one per pin) and sky130_fd_sc_hdll__a21oi_1
(five, B1's three all negative_unate), on a 2x2 subset of the kit's 7x7 grid: slew and
load indices 2 and 3, ONE gap of the kit grid, so the off-grid points fall inside one
kit gap as on the full grid, with one kit gap's interpolation error, not a coarse
subset's.

The same recipe as tests/cases/make_hdll_xor2.py (which writes the 1/5 subset the grid
reference uses): wacor.char.stage.characterise with the nominal legacy model deck
(statistical parameters at their means: the conftest `models` fixture) on the netlist
extracted from the kit's GDS, then wacor.liberty.writer.write_liberty with the hdll
kit's own header (derate 0.75).

Run from the repository root:  python3 tests/cases/make_hdll_offgrid.py [work_dir]
(one ngspice at a time; about half a minute on one core). Run it again when the models,
the extraction or the writer change.
"""
from __future__ import annotations

import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from wacor.char import stage as char                               # noqa: E402
from wacor.char.sources import ModelSource, include_line           # noqa: E402
from wacor.core.kit import open_kit                                # noqa: E402
from wacor.liberty import writer                                   # noqa: E402
from wacor.liberty.kitlib import kit_liberty_path, read_kit_library  # noqa: E402
from wacor.stats.models import build_model_deck                    # noqa: E402

LIB = "sky130_fd_sc_hdll"
CELLS = [f"{LIB}__xor2_1", f"{LIB}__a21oi_1"]
GRID = [2, 3]                       # kit grid indices: one gap of the kit grid
OUT = Path(__file__).resolve().parent / "hdll_offgrid_tt.lib"


def make(work: Path, out: Path = OUT) -> Path:
    kit = open_kit("sky130A")
    models = build_model_deck(kit, work / "models").path
    src = ModelSource("tt", include_line(models), models, "legacy")
    chars = char.characterise(CELLS, kit, LIB, [src], ["extracted"], GRID, work, 1,
                              nets_dir=work / "nets")[("tt", "extracted")]
    kitlib = read_kit_library(kit_liberty_path(kit, LIB), CELLS)
    return writer.write_liberty(out, kitlib.header, chars, "tt", LIB, kitlib.cells)


if __name__ == "__main__":
    if len(sys.argv) > 1:
        print(make(Path(sys.argv[1])))
    else:
        with tempfile.TemporaryDirectory(prefix="make_hdll_offgrid_") as tmp:
            print(make(Path(tmp)))
