"""The reference's own reading of a written Liberty, through liberty-parser
(wacor.liberty.parse.parse_liberty, the field reader's adapter), not the read-back of
wacor.liberty.reader: only what the reference needs to set its runs up.

Per cell: input pins in order, output pins with their `function`, pg pins with their
`pg_type`, and per timing group its related_pin, pin, `when`, `timing_sense` and the
grid of its cell_rise table (index_1 in ns, index_2 in pF, by the library's own
time_unit and capacitive_load_unit; a table without indices takes its template's).
The values of the tables are never read: OpenSTA reads them (refsta).
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from wacor.liberty.parse import parse_liberty
from wacor.signoff.refs.reffunction import RefError

_TIME_S = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
_CAP_F = {"f": 1.0, "mf": 1e-3, "uf": 1e-6, "nf": 1e-9, "pf": 1e-12, "ff": 1e-15}


@dataclass
class RefArc:
    related_pin: str
    pin: str
    when: str
    sense: str
    slews_ns: list[float]        # the cell_rise table's index_1
    loads_pf: list[float]        # ... and index_2


@dataclass
class RefCell:
    name: str
    inputs: list[str]
    functions: dict[str, str]    # output pin -> function
    pg_pins: dict[str, str] = field(default_factory=dict)
    arcs: list[RefArc] = field(default_factory=list)


def _numbers(text: str) -> list[float]:
    return [float(x) for x in re.split(r"[\s,\\]+", text.strip()) if x]


def _time_factor(top) -> float:
    """Library time units per ns."""
    m = re.fullmatch(r"\s*([0-9.]+)\s*([a-z]+)\s*", top.attrs.get("time_unit", "1ns").lower())
    if not m or m.group(2) not in _TIME_S:
        raise RefError(f"time_unit {top.attrs.get('time_unit')!r} is not a time")
    return 1e-9 / (float(m.group(1)) * _TIME_S[m.group(2)])


def _cap_factor(top) -> float:
    """Library capacitance units per pF."""
    cap = top.complex.get("capacitive_load_unit")
    unit = cap[0][1].lower() if cap else ""
    if not cap or unit not in _CAP_F:
        raise RefError(f"capacitive_load_unit {cap} is not a capacitance")
    return 1e-12 / (float(cap[0][0]) * _CAP_F[unit])


def _index(table, templates: dict, name: str) -> list[float]:
    raw = table.complex.get(name) or templates.get(table.name, {}).get(name)
    if not raw:
        raise RefError(f"table {table.kind} ({table.name}) has no {name}")
    return _numbers(raw[0][0])


def _cell(g, templates: dict, tf: float, cf: float) -> RefCell:
    cell = RefCell(name=g.name, inputs=[], functions={},
                   pg_pins={p.name: p.attrs.get("pg_type", "") for p in g.sub("pg_pin")})
    for p in g.sub("pin"):
        direction = p.attrs.get("direction", "")
        if direction == "input":
            cell.inputs.append(p.name)
        elif direction == "output":
            cell.functions[p.name] = p.attrs.get("function", "")
        for t in p.sub("timing"):
            tabs = t.sub("cell_rise")
            if not tabs:
                raise RefError(f"{g.name}/{p.name}: a timing group without cell_rise")
            cell.arcs.append(RefArc(
                related_pin=t.attrs.get("related_pin", ""), pin=p.name,
                when=t.attrs.get("when", ""), sense=t.attrs.get("timing_sense", ""),
                slews_ns=[x / tf for x in _index(tabs[0], templates, "index_1")],
                loads_pf=[x / cf for x in _index(tabs[0], templates, "index_2")]))
    return cell


def read_liberty(path: Path) -> list[RefCell]:
    """The cells of a Liberty file as the reference needs them."""
    top = parse_liberty(Path(path).read_text())
    tf, cf = _time_factor(top), _cap_factor(top)
    templates = {t.name: t.complex for t in top.sub("lu_table_template")}
    return [_cell(g, templates, tf, cf) for g in top.sub("cell")]
