"""Synthetic characterisation records for the Liberty/STA tests.

Every number is made up here (a linear delay model, made-up pin capacitances and
areas); only the grid (input slews and loads) is the kit's, as the char stage uses.
Rise and fall differ by far more than the point tolerance everywhere, and every
value moves strongly with input slew, so a swapped edge, a wrong sense or a unit
off by 1000 shows up as values.
"""
from __future__ import annotations

from wacor.core.records import CellChar, PinChar, Table2D, TimingArc

# cell -> (inputs, output, function, area, pin caps pF, pull-down ns/pF, pull-up ns/pF)
CELLS = {
    "sky130_fd_sc_hd__nand3_1": (["A", "B", "C"], "Y", "!(A&B&C)", 4.75,
                                 [0.00211, 0.00223, 0.00232], 9.0, 5.5),
    "sky130_fd_sc_hd__inv_8": (["A"], "Y", "!A", 16.25, [0.0161], 0.9, 1.45),
}


def _table(slews, loads, d0, ks, r) -> Table2D:
    return Table2D(index_1=list(slews), index_2=list(loads),
                   values=[[d0 + ks * s + r * c for c in loads] for s in slews])


def arc(pin_in: str, pin_out: str, slews, loads, r_fall: float, r_rise: float,
        k: int = 0, sense: str = "negative_unate", side: dict | None = None) -> TimingArc:
    off = 0.004 * k                      # later inputs a little slower
    return TimingArc(
        related_pin=pin_in, pin=pin_out, timing_sense=sense,
        cell_rise=_table(slews, loads, 0.021 + off, 0.31, r_rise),
        cell_fall=_table(slews, loads, 0.015 + off, 0.22, r_fall),
        rise_transition=_table(slews, loads, 0.012, 0.12, 2.1 * r_rise),
        fall_transition=_table(slews, loads, 0.009, 0.09, 1.9 * r_fall),
        states=[dict(side or {})])


def cells(grids: dict[str, tuple[list[float], list[float]]], corner: str = "epSS",
          kind: str = "extracted", scale: float = 1.0) -> list[CellChar]:
    """Records for the cells in `grids` (cell -> (slews ns, loads pF)).

    `scale` multiplies every delay and slew (a slower or faster corner)."""
    out = []
    for name, (slews, loads) in grids.items():
        ins, o, fn, area, caps, rf, rr = CELLS[name]
        pins = [PinChar(p, "input", c) for p, c in zip(ins, caps)]
        pins.append(PinChar(o, "output", 0.0, fn))
        arcs = [arc(p, o, slews, loads, rf * scale, rr * scale, k,
                    side={q: 1 for q in ins if q != p}) for k, p in enumerate(ins)]
        if scale != 1.0:
            for a in arcs:
                for t in (a.cell_rise, a.cell_fall, a.rise_transition, a.fall_transition):
                    t.values = [[v * scale for v in row] for row in t.values]
        out.append(CellChar(name=name, area=area, pins=pins, arcs=arcs,
                            netlist_kind=kind, corner=corner))
    return out
