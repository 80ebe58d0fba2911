"""Writes tests/cases/hdll_six_tt.lib: the tiny hdll library tests/test_synth_hdll.py maps
the small design onto (Yosys reads only the cells' pins, functions and areas; the
tables are kept as small as the writer allows: a 1x1 subset of the kit's 7x7 grid,
slew and load index 3).

It is what Wacor writes at tt for the six combinational hdll cells of issue 10
(nand3_1, inv_8, a21oi_1, o22ai_1, mux2_1, xor2_1): wacor.char.stage.characterise with
the nominal legacy model deck (wacor.stats.models.build_model_deck, statistical
parameters at their means) on the netlists extracted from the kit's GDS, then
wacor.liberty.writer.write_liberty with the hdll kit's own header; every `when` group
with its `sdf_cond`, as in a full run.

Run from the repository root:  python3 tests/cases/make_hdll_six.py [work_dir]
(one ngspice at a time). The work folder (default a temporary one) keeps the char
runs; nothing else is written.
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
CELLS = [f"{LIB}__{c}" for c in ("nand3_1", "inv_8", "a21oi_1", "o22ai_1", "mux2_1",
                                 "xor2_1")]
GRID = [3]                          # kit grid index: the sample's 1x1 tables
OUT = Path(__file__).resolve().parent / "hdll_six_tt.lib"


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
        with tempfile.TemporaryDirectory(prefix="make_hdll_six_") as tmp:
            print(make(Path(tmp)))
