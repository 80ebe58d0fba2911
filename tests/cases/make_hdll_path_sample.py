"""Writes tests/cases/hdll_path_tt.lib, the Liberty of tests/test_path_hdll.py: Wacor's
own hdll Liberty of the seven cells of reg8_hdll (nand3_1, inv_8, a21oi_1, o22ai_1,
mux2_1, xor2_1, sdfxtp_1) at the kit's combined tt models, cut to the timing groups the
path's arcs use, so the test need not characterise (about 30 minutes on 5 cores).

Its input is the records of a Wacor characterisation of those cells: wacor.char's
characterise on the kit's combined tt models (wacor.char.sources.build_kit_combined_deck:
the family whose cards cover every device of sdfxtp_1), extracted netlists, the kit's
full 7x7 grids, constraint grid positions [0, 2] (char/<corner>/extracted/cells.json).
Kept per cell, every group (each `when` on its own, full tables, as written) of the
pin pairs the path times: nand3_1 A, inv_8 A, a21oi_1 B1, o22ai_1 A1, mux2_1 A0 and S,
xor2_1 A and B (Y/X), sdfxtp_1 CLK->Q with its D, SCD, SCE setup/hold and its
min_pulse_width; every pin and its capacitance; the other groups left out (their pins
sit on held ports: no arc of the path uses them). Written by wacor.liberty.writer with
the hdll kit's header and named as corner tt (the models are the kit's tt).

Run from the repository root:
    python3 tests/cases/make_hdll_path_sample.py RUN/char/kit_tt/extracted/cells.json
Two runs on the same records write the same bytes.
"""
from __future__ import annotations

import dataclasses
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from wacor.core import records                                     # noqa: E402
from wacor.core.kit import open_kit                                # noqa: E402
from wacor.core.records import CellChar                            # noqa: E402
from wacor.liberty import writer                                   # noqa: E402
from wacor.liberty.kitlib import kit_liberty_path, read_kit_library  # noqa: E402

LIB = "sky130_fd_sc_hdll"
OUT = Path(__file__).resolve().parent / "hdll_path_tt.lib"
# cell -> the (related pin, pin) pairs of the path's arcs (pathdesign.REG8_HDLL)
KEEP = {"nand3_1": {("A", "Y")}, "inv_8": {("A", "Y")}, "a21oi_1": {("B1", "Y")},
        "o22ai_1": {("A1", "Y")}, "mux2_1": {("A0", "X"), ("S", "X")},
        "xor2_1": {("A", "X"), ("B", "X")}, "sdfxtp_1": {("CLK", "Q")}}


def make(cells_json: Path, out: Path = OUT) -> Path:
    chars = records.load(Path(cells_json), list[CellChar])
    names = sorted(c.name.split("__", 1)[1] for c in chars)
    if names != sorted(KEEP):
        raise SystemExit(f"{cells_json}: cells {names}, want {sorted(KEEP)}")
    cut = [dataclasses.replace(c, corner="tt", arcs=[
        a for a in c.arcs if (a.related_pin, a.pin) in KEEP[c.name.split("__", 1)[1]]])
        for c in chars]
    kitlib = read_kit_library(kit_liberty_path(open_kit("sky130A"), LIB),
                              [c.name for c in chars])
    return writer.write_liberty(out, kitlib.header, cut, "tt", LIB, kitlib.cells)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit(__doc__.split("Run from the repository root:")[1])
    print(make(Path(sys.argv[1])))
