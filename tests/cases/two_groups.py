"""A synthetic library with TWO timing groups for one (related_pin, pin): nand3_1 A->Y
is written twice, `when : "B"` with the synthetic tables and `when : "C"` with every
delay and transition value doubled, so the worst group (what sign-off must take) and
the other one are 2x apart everywhere; the other arcs as in cases/synthetic.py.

`model(table, s, c)` is the synthetic tables' own linear model (bilinear interpolation
is exact on it), `worst(cell, rp, key, s_rise, s_fall, c)` what a correct reading of
a negative-unate pair gives for one output edge with each input edge at its own slew,
`simulator(recs)` an offgrid.Simulator that is the records' own model (a perfect one).
"""
from __future__ import annotations

import copy
from dataclasses import replace

from cases import synthetic
from wacor.core.records import CellChar

NAND3 = "sky130_fd_sc_hd__nand3_1"
TABLE_OF = {"delay_rise": "cell_rise", "delay_fall": "cell_fall",
            "slew_rise": "rise_transition", "slew_fall": "fall_transition"}
FACTOR = 2.0


def records(grids: dict) -> list[CellChar]:
    recs = synthetic.cells(grids)
    nand3 = next(c for c in recs if c.name == NAND3)
    a = nand3.arcs[0]
    assert a.related_pin == "A"
    slow = copy.deepcopy(a)
    for name in TABLE_OF.values():
        t = getattr(slow, name)
        t.values = [[FACTOR * v for v in row] for row in t.values]
    nand3.arcs[0:1] = [replace(a, when="B"), replace(slow, when="C")]
    return recs


def model(table, s: float, c: float) -> float:
    """The table's linear model (from its own corner values) at (s, c)."""
    i1, i2, v = table.index_1, table.index_2, table.values
    ds = (v[1][0] - v[0][0]) / (i1[1] - i1[0])
    dc = (v[0][1] - v[0][0]) / (i2[1] - i2[0])
    return v[0][0] + ds * (s - i1[0]) + dc * (c - i2[0])


def values(cell: CellChar, rp: str, s_rise: float, s_fall: float, c: float,
           pick=max) -> dict[str, float]:
    """Each output edge of a negative-unate pair (the output rises after the input
    falls): `pick` (max: the worst group) over the pair's timing groups."""
    arcs = [a for a in cell.arcs if a.related_pin == rp]
    out = {}
    for key, name in TABLE_OF.items():
        s = s_fall if key.endswith("rise") else s_rise
        out[key] = pick(model(getattr(a, name), s, c) for a in arcs)
    return out


def simulator(recs: list[CellChar]):
    """A perfect offgrid.Simulator: each arc's own tables' linear model."""
    def simulate(cell, arc, pts):
        a = next(x for x in next(c for c in recs if c.name == cell).arcs
                 if (x.related_pin, x.pin, x.when) == (arc.related_pin, arc.pin, arc.when))
        return [tuple(model(getattr(a, n), s, c) for n in TABLE_OF.values()) for s, c in pts]
    return simulate
