"""Read what Wacor may take from a kit's Liberty: the header (units, thresholds,
slew derate, operating conditions), each cell's pins, functions, arcs and the index
lists of its tables (the grid). Table VALUES are read only so sign-off can compare
against them; they are never written into a Wacor library.
"""
from __future__ import annotations

import gzip
import re
from dataclasses import dataclass, field
from pathlib import Path

from wacor.core.records import CellTestPin, CellTestView, Table1D, Table2D
from wacor.liberty.parse import Group, LibertyParseError, floats, parse_liberty  # noqa: F401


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
    # rise_constraint / fall_constraint of a timing check: Table2D (setup, hold: clock
    # slew x data slew) or Table1D (min_pulse_width: clock slew)
    constraint_tables: dict[str, Table2D | Table1D] = field(default_factory=dict)
    related_output_pin: str = ""
    sdf_cond: str = ""                # the group's SDF condition as the kit writes it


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
    # the ff group of a flop: state, state_n, clocked_on, next_state; {} otherwise
    ff: dict[str, str] = field(default_factory=dict)
    # a scan flop's test_cell group (its non-scan view); None for none
    test_cell: CellTestView | None = None

    def checks(self, timing_type: str) -> list[KitTiming]:
        """The timing groups of one check type (setup_rising, hold_rising,
        min_pulse_width), in the kit's order."""
        return [t for t in self.timings if t.timing_type == timing_type]

    def constraint_grid(self) -> tuple[list[float], list[float]]:
        """(clock slews, data slews) of the cell's setup/hold tables: one grid for all."""
        grids = {(tuple(tab.index_1), tuple(tab.index_2)) for t in self.timings
                 for tab in t.constraint_tables.values() if isinstance(tab, Table2D)}
        if len(grids) != 1:
            raise LibertyParseError(f"{self.name}: constraint tables do not share one "
                                    f"grid: {grids or 'none'}")
        (i1, i2), = grids
        return list(i1), list(i2)

    def inputs(self) -> list[str]:
        return [p for p, v in self.pins.items() if v.direction == "input"]

    def outputs(self) -> list[str]:
        return [p for p, v in self.pins.items() if v.direction == "output"]

    def grid(self) -> tuple[list[float], list[float]]:
        """(input slews, loads) of the cell's delay tables: one grid for all arcs."""
        grids = {(tuple(t.tables[k].index_1), tuple(t.tables[k].index_2))
                 for t in self.timings for k in t.tables}
        if not grids:
            raise LibertyParseError(f"{self.name}: no delay tables")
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
                    cons[tg.kind] = _constraint_table(tg, templates)
            timings.append(KitTiming(
                related_pin=t.attrs.get("related_pin", ""), pin=p.name,
                timing_sense=t.attrs.get("timing_sense", ""),
                timing_type=t.attrs.get("timing_type", "combinational"),
                when=t.attrs.get("when", ""), tables=tables, constraint_tables=cons,
                related_output_pin=t.attrs.get("related_output_pin", ""),
                sdf_cond=t.attrs.get("sdf_cond", "")))
    pg = {p.name: p.attrs.get("pg_type", "") for p in g.sub("pg_pin")}
    return KitCell(name=g.name, area=float(g.attrs.get("area", 0)), pins=pins,
                   timings=timings, pg_pins=pg, ff=ff_group(g), test_cell=cell_test_view(g))


def cell_test_view(cell: Group) -> CellTestView | None:
    """A cell's test_cell group (ff and pins: direction, function, signal_type); None
    for none. Anything else in it is a LibertyParseError (it would be lost)."""
    groups = cell.sub("test_cell")
    if not groups:
        return None
    if len(groups) > 1:
        raise LibertyParseError(f"{cell.name}: {len(groups)} test_cell groups")
    tc = groups[0]
    known = {"ff", "pin"}
    other = sorted({sg.kind for sg in tc.groups} - known) + sorted(tc.attrs)
    pins = []
    for p in tc.sub("pin"):
        extra = sorted(set(p.attrs) - {"direction", "function", "signal_type"}) + sorted(
            sg.kind for sg in p.groups)
        if extra:
            raise LibertyParseError(f"{cell.name} test_cell pin {p.name}: {extra} not read")
        pins.append(CellTestPin(name=p.name, direction=p.attrs.get("direction", ""),
                                function=p.attrs.get("function", ""),
                                signal_type=p.attrs.get("signal_type", "")))
    ff = ff_group(tc)
    if other or not ff:
        raise LibertyParseError(f"{cell.name} test_cell: "
                                + (f"{other} not read" if other else "no ff group"))
    return CellTestView(ff=ff, pins=pins)


def ff_group(cell: Group) -> dict[str, str]:
    """A cell's ff group as {state, state_n, clocked_on, next_state}; {} for none."""
    ff: dict[str, str] = {}
    for f in cell.sub("ff"):
        names = [x.strip().strip('"') for a in f.args for x in a.split(",")]
        ff = {"state": names[0], "state_n": names[1] if len(names) > 1 else "",
              "clocked_on": f.attrs.get("clocked_on", ""),
              "next_state": f.attrs.get("next_state", "")}
    return ff


def _constraint_table(group: Group, templates: dict) -> Table2D | Table1D:
    """A rise/fall_constraint: 2-D (setup, hold) or 1-D (min_pulse_width)."""
    tmpl = templates.get(group.name, {})
    if group.complex.get("index_2") or tmpl.get("index_2_raw"):
        return _table(group, templates)
    idx1 = group.complex.get("index_1") or tmpl.get("index_1_raw")
    if not idx1 or "values" not in group.complex:
        raise LibertyParseError(f"table {group.kind} lacks index_1/values")
    i1 = floats(idx1[0][0])
    vals = [v for r in group.complex["values"][0] for v in floats(r)]
    if len(vals) != len(i1):
        raise LibertyParseError(f"table {group.kind}: values do not match index_1")
    return Table1D(index_1=i1, values=vals)


def cell_text(text: str, cell: str) -> str:
    """The text of one cell group (the kit files are 13 MB: parse only what is used)."""
    m = re.search(_CELL_HEAD + re.escape(cell) + r'"?\s*\)\s*\{', text)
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
    text = liberty_text_of(path)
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
        g = parse_liberty('library ("x") {\n' + cell_text(text, c) + "\n}\n").sub("cell")[0]
        out[c] = _kit_cell(g, templates)
    return KitLibrary(path=path, header=header, cells=out)


_CELL_HEAD = r'\n\s*cell\s*\(\s*"?'


def liberty_text_of(path: Path) -> str:
    """A Liberty file's text; a `.gz` one decompressed in memory (the kit keeps hdll's
    gzipped; nothing is written beside it)."""
    path = Path(path)
    if path.suffix == ".gz":
        with gzip.open(path, "rt") as f:
            return f.read()
    return path.read_text()


def cell_names(path: Path) -> set[str]:
    """The names of the cells a Liberty file holds (a text scan, ~50 ms for the kit's
    13 MB hd library, ~0.2 s for hdll's 17 MB gzipped one; nothing parsed)."""
    return set(re.findall(_CELL_HEAD + r'([^"\s)]+)"?\s*\)', liberty_text_of(path)))


def kit_liberty_path(kit, library: str, corner: str = "tt_025C_1v80") -> Path:
    """A library's Liberty for a corner in its folder (Kit.std_lib_dir): lib/<name>.lib
    (hd, under libs.ref), else nldm/<name>.lib or nldm/<name>.lib.gz (hdll: gzipped, in
    $PDK_ROOT/<library>/nldm/). None there: the lib/ path when the folder has lib/, else
    the nldm .gz one (read_kit_library then raises NoKit naming it)."""
    base = kit.std_lib_dir(library)
    name = f"{library}__{corner}.lib"
    found = [base / "lib" / name, base / "nldm" / name, base / "nldm" / f"{name}.gz"]
    for p in found:
        if p.is_file():
            return p
    return found[0] if (base / "lib").is_dir() else found[2]
