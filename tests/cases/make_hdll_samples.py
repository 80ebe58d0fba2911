"""Writes the tiny hdll Liberty samples the hdll tests read, so those tests need not
characterise. Each is what Wacor writes at tt: wacor.char.stage.characterise with the
nominal legacy model deck (wacor.stats.models.build_model_deck, statistical parameters
at their means: the conftest `models` fixture) on the netlists extracted from the kit's
GDS, then wacor.liberty.writer.write_liberty with the hdll kit's own header (derate
0.75), every `when` group with its `sdf_cond`, on a subset of the kit's 7x7 grid:

* hdll_xor2_tt.lib (tests/test_reference_hdll.py, held to the independent reference):
  xor2_1 and its four `when` groups, slew and load indices 1 and 5 (2x2).
* hdll_offgrid_tt.lib (tests/test_offgrid_hdll.py, held to direct runs at off-grid
  points): xor2_1 (a positive and a negative group per pin) and a21oi_1 (B1's three
  groups all negative_unate), indices 2 and 3: ONE gap of the kit grid, so the off-grid
  points fall inside one kit gap as on the full grid, with one gap's interpolation
  error, not a coarse subset's.
* hdll_six_tt.lib (tests/test_synth_hdll.py, the library Yosys maps onto; it reads only
  pins, functions and areas): the six combinational cells of issue 10, index 3 (1x1).

Run from the repository root:  python3 tests/cases/make_hdll_samples.py [name ...]
[--work DIR] (one ngspice at a time; each a minute or less on one core). Run it again
when the models, the extraction or the writer change; two runs write the same bytes.
"""
from __future__ import annotations

import argparse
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
HERE = Path(__file__).resolve().parent
# sample file -> (cells, kit grid index positions of its tables)
SAMPLES = {
    "hdll_xor2_tt.lib": (["xor2_1"], [1, 5]),
    "hdll_offgrid_tt.lib": (["xor2_1", "a21oi_1"], [2, 3]),
    "hdll_six_tt.lib": (["nand3_1", "inv_8", "a21oi_1", "o22ai_1", "mux2_1", "xor2_1"],
                        [3]),
}


def make(name: str, work: Path, out_dir: Path = HERE) -> Path:
    """Characterise the sample's cells at tt on its grid subset and write it."""
    cells, grid = SAMPLES[name]
    cells = [f"{LIB}__{c}" for c in cells]
    kit = open_kit("sky130A")
    models = build_model_deck(kit, work / "models").path
    src = ModelSource("tt", include_line(models), models, "legacy")
    chars = char.characterise(cells, kit, LIB, [src], ["extracted"], grid, work / name, 1,
                              nets_dir=work / "nets")[("tt", "extracted")]
    kitlib = read_kit_library(kit_liberty_path(kit, LIB), cells)
    return writer.write_liberty(out_dir / name, kitlib.header, chars, "tt", LIB,
                                kitlib.cells)


if __name__ == "__main__":
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("names", nargs="*", help=f"samples to write (default all: {sorted(SAMPLES)})")
    ap.add_argument("--work", type=Path, help="keep the char runs here")
    args = ap.parse_args()
    unknown = sorted(set(args.names) - set(SAMPLES))
    if unknown:
        ap.error(f"unknown samples {unknown}; known: {sorted(SAMPLES)}")
    with tempfile.TemporaryDirectory(prefix="make_hdll_samples_") as tmp:
        for n in args.names or sorted(SAMPLES):
            print(make(n, args.work or Path(tmp)))
