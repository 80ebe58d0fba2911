"""Writes tests/cases/hdll_xor2_tt.lib: the tiny hdll sample tests/test_reference_hdll.py
holds to the independent reference, so that test need not characterise (one cell,
sky130_fd_sc_hdll__xor2_1, its four `when` groups, a 2x2 subset of the kit's 7x7
grid: slew and load indices 1 and 5).

It is what Wacor writes at tt: wacor.char.stage.characterise with the nominal legacy
model deck (wacor.stats.models.build_model_deck, statistical parameters at their
means: the conftest `models` fixture) on the netlist extracted from the kit's GDS,
then wacor.liberty.writer.write_liberty with the hdll kit's own header (derate 0.75).

Run from the repository root:  python3 tests/cases/make_hdll_xor2.py [work_dir]
(one ngspice at a time; about a minute on one core). The work folder (default a
temporary one) keeps the char runs; nothing else is written.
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
CELL = f"{LIB}__xor2_1"
GRID = [1, 5]                       # kit grid indices: the sample's 2x2 tables
OUT = Path(__file__).resolve().parent / "hdll_xor2_tt.lib"


def make(work: Path, out: Path = OUT) -> Path:
    kit = open_kit("sky130A")
    models = build_model_deck(kit, work / "models").path
    src = ModelSource("tt", include_line(models), models, "legacy")
    chars = char.characterise([CELL], kit, LIB, [src], ["extracted"], GRID, work, 1,
                              nets_dir=work / "nets")[("tt", "extracted")]
    kitlib = read_kit_library(kit_liberty_path(kit, LIB), [CELL])
    return writer.write_liberty(out, kitlib.header, chars, "tt", LIB, kitlib.cells)


if __name__ == "__main__":
    if len(sys.argv) > 1:
        print(make(Path(sys.argv[1])))
    else:
        with tempfile.TemporaryDirectory(prefix="make_hdll_xor2_") as tmp:
            print(make(Path(tmp)))
