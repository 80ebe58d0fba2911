"""Read what Wacor may take from a kit's Liberty: the header (units, thresholds,
slew derate, operating conditions), each cell's pins, functions, arcs and the index
lists of its tables (the grid). Table VALUES are read only so sign-off can compare
against them; they are never written into a Wacor library.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from wacor.core.records import Table2D


class LibertyParseError(ValueError):
    pass


# ------------------------------------------------------------------ generic parser
@dataclass
class Group:
    kind: str                         # cell, pin, timing, library ...
    args: list[str]                   # cell ("name") -> ["name"]
    attrs: dict[str, str] = field(default_factory=dict)           # simple attributes
    complex: dict[str, list[list[str]]] = field(default_factory=dict)  # index_1("...") ...
    groups: list["Group"] = field(default_factory=list)

    def sub(self, kind: str) -> list["Group"]:
        return [g for g in self.groups if g.kind == kind]

    @property
    def name(self) -> str:
        return self.args[0] if self.args else ""


_TOKEN = re.compile(r'''
    (?P<ws>\s+|\\\n|/\*.*?\*/|//[^\n]*)
  | (?P<str>"(?:[^"\\]|\\.)*")
  | (?P<punct>[{}();:,])
  | (?P<word>[^\s{}();:,"]+)
''', re.VERBOSE | re.DOTALL)


def _tokens(text: str):
    pos = 0
    n = len(text)
    while pos < n:
        m = _TOKEN.match(text, pos)
        if not m:
            raise LibertyParseError(f"bad character at offset {pos}: {text[pos:pos + 20]!r}")
        pos = m.end()
        if m.lastgroup == "ws":
            continue
        tok = m.group(m.lastgroup)
        if m.lastgroup == "str":
            yield ("str", tok[1:-1].replace("\\\n", ""))
        else:
            yield (m.lastgroup, tok)


def parse_liberty(text: str) -> Group:
    """Parse Liberty text into a tree of Groups (attributes kept as strings)."""
    toks = list(_tokens(text))
    pos = 0

    def parse_group_body(group: Group) -> None:
        nonlocal pos
        while True:
            if pos >= len(toks):
                raise LibertyParseError(f"unterminated group {group.kind}({group.args})")
            kind, tok = toks[pos]
            if tok == "}" and kind == "punct":
                pos += 1
                return
            if kind not in ("word", "str"):
                raise LibertyParseError(f"unexpected {tok!r} in {group.kind}")
            name = tok
            pos += 1
            k2, t2 = toks[pos]
            if t2 == ":":  # simple attribute
                pos += 1
                vals = []
                while not (toks[pos][1] in (";", "}") and toks[pos][0] == "punct"):
                    vals.append(toks[pos][1])
                    pos += 1
                if toks[pos][1] == ";":
                    pos += 1
                group.attrs[name] = " ".join(vals)
            elif t2 == "(":
                pos += 1
                args = []
                while not (toks[pos][1] == ")" and toks[pos][0] == "punct"):
                    if toks[pos][1] != ",":
                        args.append(toks[pos][1])
                    pos += 1
                pos += 1
                if pos < len(toks) and toks[pos][1] == "{":
                    pos += 1
                    child = Group(kind=name, args=args)
                    parse_group_body(child)
                    group.groups.append(child)
                else:
                    if pos < len(toks) and toks[pos][1] == ";":
                        pos += 1
                    group.complex.setdefault(name, []).append(args)
            else:
                raise LibertyParseError(f"unexpected {t2!r} after {name!r}")

    # top: library (name) { ... }
    if len(toks) < 4 or toks[0][1] != "library":
        raise LibertyParseError("not a Liberty library")
    top = Group(kind="library", args=[toks[2][1]])
    pos = 5 if toks[3][1] == ")" else 4
    if toks[pos - 1][1] != "{":
        raise LibertyParseError("library group has no body")
    parse_group_body(top)
    return top


def floats(s: str) -> list[float]:
    return [float(x) for x in s.replace("\\", " ").replace(",", " ").split()]


# ------------------------------------------------------------------ kit records
HEADER_ATTRS = (
    "delay_model", "time_unit", "voltage_unit", "leakage_power_unit", "current_unit",
    "pulling_resistance_unit", "default_max_transition", "default_operating_conditions",
    "input_threshold_pct_fall", "input_threshold_pct_rise",
    "output_threshold_pct_fall", "output_threshold_pct_rise",
    "slew_lower_threshold_pct_fall", "slew_lower_threshold_pct_rise",
    "slew_upper_threshold_pct_fall", "slew_upper_threshold_pct_rise",
    "slew_derate_from_library", "nom_process", "nom_temperature", "nom_voltage",
    "default_input_pin_cap", "default_output_pin_cap", "default_inout_pin_cap",
    "default_fanout_load", "default_cell_leakage_power", "default_leakage_power_density",
    "bus_naming_style", "in_place_swap_mode",
)


@dataclass
class LibHeader:
    library: str
    attrs: dict[str, str]                     # HEADER_ATTRS present in the kit
    capacitive_load_unit: tuple[float, str]   # (1.0, "pf")
    operating_conditions: dict[str, str]      # voltage, process, temperature, tree_type
    voltage_map: list[tuple[str, float]]
    templates: dict[str, dict[str, list[str]]]  # lu_table_template name -> variables/index

    def num(self, attr: str) -> float:
        return float(self.attrs[attr])

    @property
    def vdd_v(self) -> float:
        return float(self.operating_conditions["voltage"])

    @property
    def temp_c(self) -> float:
        return float(self.operating_conditions["temperature"])

    def time_scale_s(self) -> float:
        return _unit_scale(self.attrs["time_unit"], "s")

    def cap_scale_f(self) -> float:
        val, unit = self.capacitive_load_unit
        return val * {"ff": 1e-15, "pf": 1e-12, "nf": 1e-9}[unit.lower()]


def _unit_scale(text: str, base: str) -> float:
    m = re.fullmatch(r"\s*([0-9.]+)\s*([a-zA-Z]*)" + base + r"\s*", text)
    if not m:
        raise LibertyParseError(f"unit {text!r} is not in {base}")
    prefix = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}[m.group(2)]
    return float(m.group(1)) * prefix


@dataclass
class KitTiming:
    related_pin: str
    pin: str
    timing_sense: str
    timing_type: str
    when: str
    tables: dict[str, Table2D]        # cell_rise, cell_fall, rise_transition, fall_transition
    constraint_tables: dict[str, Table2D] = field(default_factory=dict)


@dataclass
class KitPin:
    name: str
    direction: str
    function: str = ""
    capacitance_pf: float = 0.0
    max_capacitance_pf: float = 0.0
    max_transition_ns: float = 0.0
    clock: bool = False
    attrs: dict[str, str] = field(default_factory=dict)   # every simple attribute, as written


@dataclass
class KitCell:
    name: str
    area: float
    pins: dict[str, KitPin]
    timings: list[KitTiming]
    pg_pins: dict[str, str]           # name -> pg_type

    def inputs(self) -> list[str]:
        return [p for p, v in self.pins.items() if v.direction == "input"]

    def outputs(self) -> list[str]:
        return [p for p, v in self.pins.items() if v.direction == "output"]

    def grid(self) -> tuple[list[float], list[float]]:
        """(input slews, loads) of the cell's delay tables: one grid for all arcs."""
        grids = {(tuple(t.tables[k].index_1), tuple(t.tables[k].index_2))
                 for t in self.timings for k in t.tables}
        if len(grids) != 1:
            raise LibertyParseError(f"{self.name}: tables do not share one grid: {grids}")
        (i1, i2), = grids
        return list(i1), list(i2)


@dataclass
class KitLibrary:
    path: Path
    header: LibHeader
    cells: dict[str, KitCell]


def _table(group: Group, templates: dict) -> Table2D:
    tmpl = templates.get(group.name, {})
    idx1 = group.complex.get("index_1") or tmpl.get("index_1_raw")
    idx2 = group.complex.get("index_2") or tmpl.get("index_2_raw")
    if not idx1 or not idx2 or "values" not in group.complex:
        raise LibertyParseError(f"table {group.kind} lacks index_1/index_2/values")
    i1 = floats(idx1[0][0])
    i2 = floats(idx2[0][0])
    rows = [floats(r) for r in group.complex["values"][0]]
    if len(rows) != len(i1) or any(len(r) != len(i2) for r in rows):
        raise LibertyParseError(f"table {group.kind}: values do not match the indices")
    return Table2D(index_1=i1, index_2=i2, values=rows)


DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def _kit_cell(g: Group, templates: dict) -> KitCell:
    pins: dict[str, KitPin] = {}
    timings: list[KitTiming] = []
    for p in g.sub("pin"):
        a = p.attrs
        pins[p.name] = KitPin(
            name=p.name, direction=a.get("direction", ""), function=a.get("function", ""),
            capacitance_pf=float(a.get("capacitance", 0) or 0),
            max_capacitance_pf=float(a.get("max_capacitance", 0) or 0),
            max_transition_ns=float(a.get("max_transition", 0) or 0),
            clock=a.get("clock", "false") == "true", attrs=dict(a))
        for t in p.sub("timing"):
            tables = {}
            cons = {}
            for tg in t.groups:
                if tg.kind in DELAY_TABLES:
                    tables[tg.kind] = _table(tg, templates)
                elif tg.kind in ("rise_constraint", "fall_constraint"):
                    cons[tg.kind] = tg
            timings.append(KitTiming(
                related_pin=t.attrs.get("related_pin", ""), pin=p.name,
                timing_sense=t.attrs.get("timing_sense", ""),
                timing_type=t.attrs.get("timing_type", "combinational"),
                when=t.attrs.get("when", ""), tables=tables))
    pg = {p.name: p.attrs.get("pg_type", "") for p in g.sub("pg_pin")}
    return KitCell(name=g.name, area=float(g.attrs.get("area", 0)), pins=pins,
                   timings=timings, pg_pins=pg)


def _cell_text(text: str, cell: str) -> str:
    """The text of one cell group (the kit files are 13 MB: parse only what is used)."""
    m = re.search(r'\n\s*cell\s*\(\s*"?' + re.escape(cell) + r'"?\s*\)\s*\{', text)
    if not m:
        raise LibertyParseError(f"cell {cell} not in library")
    depth = 0
    i = m.end() - 1
    while i < len(text):
        c = text[i]
        if c == "{":
            depth += 1
        elif c == "}":
            depth -= 1
            if depth == 0:
                return text[m.start():i + 1]
        i += 1
    raise LibertyParseError(f"cell {cell} is not closed")


def read_kit_library(path: Path, cells: list[str]) -> KitLibrary:
    """Header and the named cells (full names) of a kit Liberty file."""
    path = Path(path)
    if not path.exists():
        from wacor.core.kit import NoKit
        raise NoKit(f"no Liberty file {path}")
    text = path.read_text()
    first_cell = re.search(r"\n\s*cell\s*\(", text)
    head_text = text[:first_cell.start()] + "\n}\n" if first_cell else text
    top = parse_liberty(head_text)
    templates: dict[str, dict[str, list[str]]] = {}
    for t in top.sub("lu_table_template"):
        templates[t.name] = {
            "variables": [t.attrs[v] for v in ("variable_1", "variable_2", "variable_3")
                          if v in t.attrs],
            "index_1_raw": t.complex.get("index_1"),
            "index_2_raw": t.complex.get("index_2"),
        }
    cap = top.complex.get("capacitive_load_unit")
    if not cap:
        raise LibertyParseError(f"{path}: no capacitive_load_unit")
    oc = top.sub("operating_conditions")
    if not oc:
        raise LibertyParseError(f"{path}: no operating_conditions")
    header = LibHeader(
        library=top.name,
        attrs={k: v for k, v in top.attrs.items() if k in HEADER_ATTRS},
        capacitive_load_unit=(float(cap[0][0]), cap[0][1]),
        operating_conditions=dict(oc[0].attrs, name=oc[0].name),
        voltage_map=[(a[0], float(a[1])) for a in top.complex.get("voltage_map", [])],
        templates={k: {"variables": v["variables"]} for k, v in templates.items()},
    )
    for need in ("time_unit", "slew_derate_from_library", "input_threshold_pct_rise",
                 "output_threshold_pct_rise", "slew_lower_threshold_pct_rise",
                 "slew_upper_threshold_pct_rise"):
        if need not in header.attrs:
            raise LibertyParseError(f"{path}: header lacks {need}")
    out = {}
    for c in cells:
        g = parse_liberty('library ("x") {\n' + _cell_text(text, c) + "\n}\n").sub("cell")[0]
        out[c] = _kit_cell(g, templates)
    return KitLibrary(path=path, header=header, cells=out)


def kit_liberty_path(kit, library: str, corner: str = "tt_025C_1v80") -> Path:
    return kit.std_lib_dir(library) / "lib" / f"{library}__{corner}.lib"
