"""Our own Liberty files read back (through liberty/parse.py) into CellChar records in
ns and pF, and the record comparison the writer's round trip is held to."""
from __future__ import annotations

import math
import re
from dataclasses import dataclass, field, replace
from pathlib import Path
from wacor.liberty.kitlib import (DELAY_TABLES, Group, LibHeader, cell_test_view, ff_group,
                                  floats, parse_liberty)
from wacor.core.records import (CellChar, ConstraintArc, PinChar, PulseWidth, Table1D,
                                Table2D, TimingArc)
from wacor.liberty.writer import _cap_factor, _time_factor


# ------------------------------------------------------------------ reader
@dataclass
class ReadBack:
    """A written library read back with kitlib.parse_liberty, in ns and pF."""
    name: str
    attrs: dict[str, str]
    capacitive_load_unit: tuple[float, str]
    operating_conditions: dict[str, dict[str, str]]
    voltage_map: list[tuple[str, float]]
    cells: list[CellChar]
    max_capacitance_pf: dict[str, dict[str, float]] = field(default_factory=dict)
    pg_pins: dict[str, dict[str, str]] = field(default_factory=dict)


# the round trip: records equal to RECORDS_REL_TOL (the writer prints 10 significant
# digits), or RECORDS_ABS_TOL for values at zero
RECORDS_REL_TOL = 1e-9
RECORDS_ABS_TOL = 1e-15

_COMMENT = re.compile(r"/\* wacor corner=(\S+) netlist_kind=(\S+?):")


def read_back(path: Path) -> ReadBack:
    """Read a library written by write_liberty back into CellChar records.

    TimingArc.states, state spreads and probes, a check's far-edge delays, resolution and
    states and a pulse width's floor and states are not part of Liberty and come back
    empty; a delay table a group does not hold comes back None.
    """
    text = Path(path).read_text()
    top = parse_liberty(text)
    m = _COMMENT.search(text)
    corner, kind = (m.group(1), m.group(2)) if m else ("", "")
    cap = top.complex["capacitive_load_unit"][0]
    hdr = LibHeader(library=top.name, attrs=dict(top.attrs),
                    capacitive_load_unit=(float(cap[0]), cap[1]),
                    operating_conditions={}, voltage_map=[], templates={})
    tf = _time_factor(hdr)
    cf = _cap_factor(hdr)
    cells: list[CellChar] = []
    maxcap: dict[str, dict[str, float]] = {}
    pgs: dict[str, dict[str, str]] = {}
    for g in top.sub("cell"):
        pins: list[PinChar] = []
        arcs: list[TimingArc] = []
        checks: list[ConstraintArc] = []
        widths: list[PulseWidth] = []
        for p in g.sub("pin"):
            d = p.attrs.get("direction", "")
            pins.append(PinChar(name=p.name, direction=d,
                                capacitance_pf=float(p.attrs.get("capacitance", 0)) / cf,
                                function=p.attrs.get("function", ""),
                                clock=p.attrs.get("clock", "false") == "true",
                                nextstate_type=p.attrs.get("nextstate_type", "")))
            if "max_capacitance" in p.attrs:
                maxcap.setdefault(g.name, {})[p.name] = float(p.attrs["max_capacitance"]) / cf
            for t in p.sub("timing"):
                _read_timing(t, p.name, tf, cf, arcs, checks, widths)
        pgs[g.name] = {p.name: p.attrs.get("pg_type", "") for p in g.sub("pg_pin")}
        cells.append(CellChar(name=g.name, area=float(g.attrs.get("area", 0)), pins=pins,
                              arcs=arcs, netlist_kind=kind, corner=corner, constraints=checks,
                              pulse_widths=widths, ff=ff_group(g),
                              test_cell=cell_test_view(g)))
    return ReadBack(
        name=top.name, attrs=dict(top.attrs), capacitive_load_unit=(float(cap[0]), cap[1]),
        operating_conditions={o.name: dict(o.attrs) for o in top.sub("operating_conditions")},
        voltage_map=[(a[0], float(a[1])) for a in top.complex.get("voltage_map", [])],
        cells=cells, max_capacitance_pf=maxcap, pg_pins=pgs)


def _read_timing(t: Group, pin: str, tf: float, cf: float, arcs: list, checks: list,
                 widths: list) -> None:
    """One timing group into its record: a delay arc, a setup/hold check or a
    min_pulse_width (degrade_pct from violation_delay_degrade_pct when written)."""
    ttype = t.attrs.get("timing_type", "combinational")
    rp = t.attrs.get("related_pin", "")
    degrade = float(t.attrs.get("violation_delay_degrade_pct", 10.0))
    cons = {tg.kind: tg for tg in t.groups if tg.kind in ("rise_constraint", "fall_constraint")}
    if ttype == "min_pulse_width":
        widths.append(PulseWidth(
            pin=pin, related_output_pin=t.attrs.get("related_output_pin", ""),
            degrade_pct=degrade, **{k: Table1D(
                index_1=[x / tf for x in floats(g.complex["index_1"][0][0])],
                values=[v / tf for r in g.complex["values"][0] for v in floats(r)])
                for k, g in cons.items()}))
    elif cons:
        checks.append(ConstraintArc(related_pin=rp, pin=pin, timing_type=ttype,
                                    degrade_pct=degrade, **{
                                        k: _read_table(g, tf, tf) for k, g in cons.items()}))
    else:
        tabs = {tg.kind: _read_table(tg, tf, cf) for tg in t.groups if tg.kind in DELAY_TABLES}
        tabs = {k: tabs.get(k) for k in DELAY_TABLES}      # a table not written: None
        arcs.append(TimingArc(related_pin=rp, pin=pin, timing_type=ttype,
                              timing_sense=t.attrs.get("timing_sense", ""),
                              when=t.attrs.get("when", ""),
                              sdf_cond=t.attrs.get("sdf_cond", ""), **tabs))


def _read_table(g: Group, tf: float, cf: float) -> Table2D:
    return Table2D(index_1=[x / tf for x in floats(g.complex["index_1"][0][0])],
                   index_2=[x / cf for x in floats(g.complex["index_2"][0][0])],
                   values=[[v / tf for v in floats(r)] for r in g.complex["values"][0]])


def records_equal(a: list[CellChar], b: list[CellChar], rel: float = RECORDS_REL_TOL) -> bool:
    """Records equal up to float formatting (states, spreads and the adaptive index's
    probes, not in Liberty, ignored)."""
    def norm(cells):
        return [replace(c, arcs=[replace(x, states=[], state_spread={}, state_spread_ns={},
                                         probes=[])
                                 for x in c.arcs],
                        constraints=[replace(k, ref_clk_q_ns={}, resolution_ns=0.0, states=[],
                                             state_spread_ns={}) for k in c.constraints],
                        pulse_widths=[replace(k, floor_ns=[], resolution_ns=0.0, states=[],
                                              state_spread_ns={})
                                      for k in c.pulse_widths]) for c in cells]

    def close(x, y):
        if isinstance(x, float) or isinstance(y, float):
            return math.isclose(float(x), float(y), rel_tol=rel, abs_tol=RECORDS_ABS_TOL)
        if isinstance(x, (list, tuple)):
            return len(x) == len(y) and all(close(u, v) for u, v in zip(x, y))
        if isinstance(x, dict):
            return x.keys() == y.keys() and all(close(x[k], y[k]) for k in x)
        if hasattr(x, "__dataclass_fields__"):
            return type(x) is type(y) and all(close(getattr(x, f), getattr(y, f))
                                              for f in x.__dataclass_fields__)
        return x == y
    return close(norm(a), norm(b))
