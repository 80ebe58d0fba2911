"""The flop reference's own reading of a written Liberty (refflop uses it), through
liberty-parser (wacor.liberty.parse.parse_liberty), not wacor.liberty.reader.

A flop is a cell with an `ff` group. Per flop: the clock pin (`clocked_on`, a pin or
its negation: the capture edge), the data pin (`next_state`, one pin), the output
whose `function` is the ff's first variable, pg pins with their pg_type, each input's
`capacitance` (pF), and every timing group of its pins: related_pin, pin, timing_type,
timing_sense and its tables (cell_rise ... fall_transition, rise_constraint,
fall_constraint), each with its indices and values in ns and pF (the library's
time_unit and capacitive_load_unit; a table without indices takes its template's).
Which index is which comes from the template's variable_1/variable_2
(input_net_transition, total_output_net_capacitance, related_pin_transition,
constrained_pin_transition), never from the position.

Unlike refliberty (where OpenSTA reads the combinational tables), the flop's table
VALUES are read here: its checks are at the grid points, where a table is its value.
`without_cells` writes a copy of a Liberty without some cells (the combinational path
of reference.check_liberty reads a Liberty that holds a flop through it).
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from wacor.liberty.parse import floats, parse_liberty
from wacor.signoff.refs.refliberty import _cap_factor, _time_factor
from wacor.signoff.refs.reffunction import RefError

DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
# template variable -> what the index holds (and its unit kind)
VARIABLES = {"input_net_transition": ("slew", "time"),
             "related_pin_transition": ("clk_slew", "time"),
             "constrained_pin_transition": ("d_slew", "time"),
             "total_output_net_capacitance": ("load", "cap")}


@dataclass
class Table:
    axes: list[str]                 # what each index holds (VARIABLES), in index order
    indices: list[list[float]]      # ns or pF
    values: list[list[float]]       # ns; a 1-D table is one row per index_1 entry

    def axis(self, name: str) -> list[float]:
        if name not in self.axes:
            raise RefError(f"a table indexed by {self.axes} has no {name} index")
        return self.indices[self.axes.index(name)]

    def at(self, **where: int) -> float:
        """The value at index positions by axis name, e.g. at(clk_slew=0, d_slew=2)."""
        if set(where) != set(self.axes):
            raise RefError(f"table indexed by {self.axes}, asked at {where}")
        k = [where[a] for a in self.axes]
        return self.values[k[0]][k[1] if len(k) > 1 else 0]


@dataclass
class TimingGroup:
    related_pin: str
    pin: str
    timing_type: str
    timing_sense: str
    tables: dict[str, Table] = field(default_factory=dict)


@dataclass
class FlopCell:
    name: str
    clock_pin: str
    capture_edge: str               # rise | fall, from clocked_on
    data_pin: str
    out_pin: str
    inputs: list[str]
    pin_caps_pf: dict[str, float]
    pg_pins: dict[str, str]
    groups: list[TimingGroup] = field(default_factory=list)


def _table(t, templates: dict, tf: float, cf: float, where: str) -> Table:
    tpl = templates.get(t.name, {})
    axes, indices = [], []
    for k in (1, 2, 3):
        var = tpl.get("attrs", {}).get(f"variable_{k}")
        if var is None:
            break
        if var not in VARIABLES:
            raise RefError(f"{where}: template {t.name} variable_{k} {var!r}")
        raw = t.complex.get(f"index_{k}") or tpl.get("complex", {}).get(f"index_{k}")
        if not raw:
            raise RefError(f"{where}: {t.kind} ({t.name}) has no index_{k}")
        name, unit = VARIABLES[var]
        axes.append(name)
        indices.append([x / (tf if unit == "time" else cf) for x in floats(raw[0][0])])
    if not axes or "values" not in t.complex:
        raise RefError(f"{where}: {t.kind} ({t.name}) without a template's variables or values")
    rows = [[x / tf for x in floats(r)] for r in t.complex["values"][0]]
    n1 = len(indices[0])
    n2 = len(indices[1]) if len(indices) > 1 else 1
    if len(indices) == 1 and len(rows) == 1 and len(rows[0]) == n1:
        rows = [[x] for x in rows[0]]           # a 1-D table written as one row
    if len(rows) != n1 or any(len(r) != n2 for r in rows):
        raise RefError(f"{where}: {t.kind} values are not {n1}x{n2}")
    return Table(axes, indices, rows)


def _function_var(ff) -> str:
    return ff.args[0] if ff.args else ""


def _flop(g, templates: dict, tf: float, cf: float) -> FlopCell:
    ffs = g.sub("ff")
    if len(ffs) != 1:
        raise RefError(f"{g.name}: {len(ffs)} ff groups, the reference reads one")
    ff = ffs[0]
    clocked = ff.attrs.get("clocked_on", "").strip()
    nxt = ff.attrs.get("next_state", "").strip()
    m = re.fullmatch(r"(!?)\s*([A-Za-z_]\w*)", clocked)
    if not m or not re.fullmatch(r"[A-Za-z_]\w*", nxt):
        raise RefError(f"{g.name}: clocked_on {clocked!r}, next_state {nxt!r}: the reference "
                       f"reads one pin each")
    pins = {p.name: p for p in g.sub("pin")}
    outs = [p for p in pins.values() if p.attrs.get("direction") == "output"]
    var = _function_var(ff)
    q = [p.name for p in outs if p.attrs.get("function", "").strip().strip('"') == var]
    if len(q) != 1:
        raise RefError(f"{g.name}: no single output with function {var!r}")
    inputs = [p.name for p in pins.values() if p.attrs.get("direction") == "input"]
    caps = {p: float(pins[p].attrs["capacitance"]) / cf for p in inputs
            if "capacitance" in pins[p].attrs}
    cell = FlopCell(g.name, m.group(2), "fall" if m.group(1) else "rise", nxt, q[0], inputs,
                    caps, {p.name: p.attrs.get("pg_type", "") for p in g.sub("pg_pin")})
    for p in pins.values():
        for t in p.sub("timing"):
            tg = TimingGroup(t.attrs.get("related_pin", ""), p.name,
                             t.attrs.get("timing_type", "combinational"),
                             t.attrs.get("timing_sense", ""))
            for tab in t.groups:
                if tab.kind in DELAY_TABLES + CONSTRAINT_TABLES:
                    tg.tables[tab.kind] = _table(tab, templates, tf, cf,
                                                 f"{g.name}/{p.name} {tg.timing_type}")
            cell.groups.append(tg)
    return cell


def read_flops(path: Path) -> list[FlopCell]:
    """The flops of a Liberty file (cells with an ff group) as the reference needs them."""
    top = parse_liberty(Path(path).read_text())
    tf, cf = _time_factor(top), _cap_factor(top)
    templates = {t.name: {"attrs": t.attrs, "complex": t.complex}
                 for t in top.sub("lu_table_template")}
    return [_flop(g, templates, tf, cf) for g in top.sub("cell") if g.sub("ff")]


# ====================================================================== the text
_TOKEN = re.compile(r'"(?:\\.|[^"\\])*"|/\*.*?\*/|[{}]', re.S)
_CELL_HEAD = re.compile(r'\bcell\s*\(\s*"?([^")\s]+)"?\s*\)\s*{')


def _cell_spans(text: str) -> dict[str, tuple[int, int]]:
    """{cell name: (start, end)} of each cell group in Liberty text (strings and comments
    skipped when matching braces)."""
    spans = {}
    for m in _CELL_HEAD.finditer(text):
        depth, pos = 1, m.end()
        for t in _TOKEN.finditer(text, pos):
            if t.group() == "{":
                depth += 1
            elif t.group() == "}":
                depth -= 1
                if depth == 0:
                    spans[m.group(1)] = (m.start(), t.end())
                    break
        else:
            raise RefError(f"cell {m.group(1)}: no closing brace")
    return spans


def flop_names(path: Path) -> list[str]:
    """The cells of a Liberty file that hold an `ff` group (a text scan, no parse)."""
    text = Path(path).read_text()
    return [name for name, (a, b) in _cell_spans(text).items()
            if re.search(r"\bff\s*\(", text[a:b])]


def without_cells(path: Path, cells: list[str], out: Path) -> Path:
    """A copy of a Liberty file without the named cells."""
    text = Path(path).read_text()
    spans = _cell_spans(text)
    missing = [c for c in cells if c not in spans]
    if missing:
        raise RefError(f"{path}: no cell {missing}")
    for a, b in sorted((spans[c] for c in cells), reverse=True):
        text = text[:a] + text[b:]
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out
