"""The Liberty writer: one library per corner, from our own characterisation records.

What comes from the kit: the header (units, thresholds, slew derate, nominal and
operating conditions, voltage map, default_max_transition), each cell's pg_pin groups
and, as a fallback, an output's `function`. Everything timed -- every table value, every
input capacitance, every output's max_capacitance (the last load of its grid) -- comes
from the CellChar records. No kit table value is ever written.

Units: CellChar holds ns and pF; values are converted to the header's time_unit and
capacitive_load_unit when written and back when read (`read_back`).

`check_liberty_against(reference, path)` reads a written library with OpenSTA (not
with our own parser) and holds every table entry, every timing sense and every input
capacitance to an independent reference (the characterisation records or a direct
simulation): that is how planted faults (rise/fall swapped, a unit off by 1000, a wrong
timing sense) are caught, each by a value on the arc concerned.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass, field, replace
from pathlib import Path

from wacor.core import gates
from wacor.liberty.kitlib import DELAY_TABLES, Group, KitCell, LibHeader, floats, parse_liberty
from wacor.core.records import CellChar, PinChar, Table2D, TimingArc

SENSES = ("positive_unate", "negative_unate", "non_unate")
DELAY_VARIABLES = ("input_net_transition", "total_output_net_capacitance")

# header attributes copied from the kit, in this order (those present in the kit)
_HEADER_STRINGS = ("time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit",
                   "leakage_power_unit", "bus_naming_style")
_HEADER_NUMBERS = (
    "default_max_transition", "default_input_pin_cap", "default_output_pin_cap",
    "default_inout_pin_cap", "default_fanout_load",
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library", "nom_process", "nom_temperature", "nom_voltage",
)
_REQUIRED = ("time_unit", "input_threshold_pct_rise", "input_threshold_pct_fall",
             "output_threshold_pct_rise", "output_threshold_pct_fall",
             "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
             "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
             "slew_derate_from_library", "nom_process", "nom_temperature", "nom_voltage",
             "default_max_transition")


class LibertyWriteError(ValueError):
    """The records cannot make a valid library (nothing is written)."""


# ------------------------------------------------------------------ names
def pvt_suffix(header: LibHeader) -> str:
    """'025C_1v80' from the kit's operating temperature and voltage."""
    t = header.temp_c
    v = header.vdd_v
    temp = f"n{abs(round(t)):02d}C" if t < 0 else f"{round(t):03d}C"
    return f"{temp}_{v:.2f}".replace(".", "v")


def library_full_name(library: str, corner: str, header: LibHeader) -> str:
    """'sky130_fd_sc_hd' + 'epSS' -> 'sky130_fd_sc_hd__epSS_025C_1v80'."""
    return f"{library}__{corner}_{pvt_suffix(header)}"


def operating_conditions_name(corner: str, header: LibHeader) -> str:
    return f"{corner}_{pvt_suffix(header)}"


# ------------------------------------------------------------------ writer
def _num(x: float) -> str:
    x = float(x)
    if not math.isfinite(x):
        raise LibertyWriteError(f"not a finite number: {x}")
    # 10 significant digits: far below any gate (5e-11 relative), and the same run
    # always writes the same text
    return f"{x:.10g}"


def _list(xs) -> str:
    return ", ".join(_num(x) for x in xs)


def _time_factor(header: LibHeader) -> float:
    """Multiply ns by this to get the library's time unit."""
    return 1e-9 / header.time_scale_s()


def _cap_factor(header: LibHeader) -> float:
    """Multiply pF by this to get the library's capacitive_load_unit."""
    return 1e-12 / header.cap_scale_f()


_IDENT = re.compile(r"[A-Za-z_][A-Za-z0-9_\[\]]*")


def _function_pins(function: str) -> set[str]:
    return set(_IDENT.findall(function))


def _check_table(t: Table2D, where: str) -> None:
    if not t.index_1 or not t.index_2:
        raise LibertyWriteError(f"{where}: empty index")
    for name, idx in (("index_1", t.index_1), ("index_2", t.index_2)):
        if any(not math.isfinite(v) or v < 0 for v in idx):
            raise LibertyWriteError(f"{where}: {name} holds a bad value {idx}")
        if any(b <= a for a, b in zip(idx, idx[1:])):
            raise LibertyWriteError(f"{where}: {name} is not increasing {idx}")
    if len(t.values) != len(t.index_1) or any(len(r) != len(t.index_2) for r in t.values):
        raise LibertyWriteError(f"{where}: values are not {len(t.index_1)}x{len(t.index_2)}")
    for r in t.values:
        for v in r:
            if not math.isfinite(v):
                raise LibertyWriteError(f"{where}: a value is not finite")


def _validate(cell: CellChar) -> None:
    pins = {p.name: p for p in cell.pins}
    if len(pins) != len(cell.pins):
        raise LibertyWriteError(f"{cell.name}: duplicate pin names")
    inputs = {p.name for p in cell.pins if p.direction == "input"}
    for p in cell.pins:
        if p.direction not in ("input", "output"):
            raise LibertyWriteError(f"{cell.name}/{p.name}: direction {p.direction!r}")
        if p.direction == "input" and not (math.isfinite(p.capacitance_pf)
                                           and p.capacitance_pf > 0):
            raise LibertyWriteError(f"{cell.name}/{p.name}: input capacitance "
                                    f"{p.capacitance_pf} (must be measured, > 0)")
    for a in cell.arcs:
        where = f"{cell.name} {a.related_pin}->{a.pin}"
        if a.related_pin not in inputs:
            raise LibertyWriteError(f"{where}: related_pin is not an input pin")
        if a.pin not in pins or pins[a.pin].direction != "output":
            raise LibertyWriteError(f"{where}: pin is not an output pin")
        if a.timing_sense not in SENSES:
            raise LibertyWriteError(f"{where}: timing_sense {a.timing_sense!r}")
        for t in DELAY_TABLES:
            _check_table(getattr(a, t), f"{where} {t}")


def _output_function(cell: CellChar, pin: PinChar, kit_cell: KitCell | None) -> str:
    fn = pin.function
    if not fn and kit_cell is not None and pin.name in kit_cell.pins:
        fn = kit_cell.pins[pin.name].function
    if not fn:
        raise LibertyWriteError(f"{cell.name}/{pin.name}: output has no function")
    inputs = {p.name for p in cell.pins if p.direction == "input"}
    unknown = _function_pins(fn) - inputs
    # OpenSTA 3.1.0 crashes on a function naming an unknown pin (kit-facts)
    if unknown:
        raise LibertyWriteError(f"{cell.name}/{pin.name}: function {fn!r} names "
                                f"unknown pins {sorted(unknown)}")
    return fn


def template_name(n1: int, n2: int) -> str:
    return f"wacor_delay_{n1}x{n2}"


def liberty_text(header: LibHeader, cells: list[CellChar], corner: str, library_name: str,
                 kit_cells: dict[str, KitCell], netlist_kind: str | None = None) -> str:
    """The Liberty text (see write_liberty)."""
    if not cells:
        raise LibertyWriteError("no cells")
    for c in cells:
        _validate(c)
        if c.corner != corner:
            raise LibertyWriteError(f"{c.name}: record is for corner {c.corner}, not {corner}")
    missing = [h for h in _REQUIRED if h not in header.attrs]
    if missing:
        raise LibertyWriteError(f"kit header lacks {missing}")
    kinds = {c.netlist_kind for c in cells}
    kind = netlist_kind or (kinds.pop() if len(kinds) == 1 else "mixed")
    tf = _time_factor(header)
    cf = _cap_factor(header)
    full = library_full_name(library_name, corner, header)
    oc_name = operating_conditions_name(corner, header)
    oc = header.operating_conditions
    out: list[str] = []
    w = out.append
    w(f'library ("{full}") {{')
    w(f"    /* wacor corner={corner} netlist_kind={kind}: written by wacor.liberty "
      f"from Wacor's own characterisation; header from {header.library} */")
    w('    technology ("cmos");')
    w('    delay_model : "table_lookup";')
    for a in _HEADER_STRINGS:
        if a in header.attrs:
            w(f'    {a} : "{header.attrs[a]}";')
    cap_val, cap_unit = header.capacitive_load_unit
    w(f'    capacitive_load_unit ({_num(cap_val)}, "{cap_unit}");')
    for a in _HEADER_NUMBERS:
        if a in header.attrs:
            w(f"    {a} : {_num(float(header.attrs[a]))};")
    for name, v in header.voltage_map:
        w(f'    voltage_map ("{name}", {_num(v)});')
    w(f'    operating_conditions ("{oc_name}") {{')
    for a in ("process", "voltage", "temperature"):
        w(f"        {a} : {_num(float(oc[a]))};")
    if "tree_type" in oc:
        w(f'        tree_type : "{oc["tree_type"]}";')
    w("    }")
    w(f'    default_operating_conditions : "{oc_name}";')
    v1, v2 = DELAY_VARIABLES
    dims = sorted({(len(getattr(a, t).index_1), len(getattr(a, t).index_2))
                   for c in cells for a in c.arcs for t in DELAY_TABLES})
    for n1, n2 in dims:
        w(f'    lu_table_template ("{template_name(n1, n2)}") {{')
        w(f'        variable_1 : "{v1}";')
        w(f'        variable_2 : "{v2}";')
        w(f'        index_1 ("{", ".join(str(i + 1) for i in range(n1))}");')
        w(f'        index_2 ("{", ".join(str(i + 1) for i in range(n2))}");')
        w("    }")
    for c in cells:
        _write_cell(w, c, kit_cells.get(c.name), tf, cf)
    w("}")
    return "\n".join(out) + "\n"


def _write_cell(w, c: CellChar, kit_cell: KitCell | None, tf: float, cf: float) -> None:
    w(f'    cell ("{c.name}") {{')
    w(f"        area : {_num(c.area)};")
    pg = kit_cell.pg_pins if kit_cell else {}
    power = next((n for n, t in pg.items() if t == "primary_power"), "")
    ground = next((n for n, t in pg.items() if t == "primary_ground"), "")
    for name, pg_type in pg.items():
        w(f'        pg_pin ("{name}") {{')
        w(f'            pg_type : "{pg_type}";')
        w(f'            voltage_name : "{name}";')
        w("        }")
    for p in c.pins:
        w(f'        pin ("{p.name}") {{')
        w(f'            direction : "{p.direction}";')
        if power and ground:
            w(f'            related_power_pin : "{power}";')
            w(f'            related_ground_pin : "{ground}";')
        if p.direction == "input":
            w(f"            capacitance : {_num(p.capacitance_pf * cf)};")
        else:
            w(f'            function : "{_output_function(c, p, kit_cell)}";')
            arcs = [a for a in c.arcs if a.pin == p.name]
            if arcs:
                max_cap = max(getattr(a, t).index_2[-1] for a in arcs for t in DELAY_TABLES)
                w(f"            max_capacitance : {_num(max_cap * cf)};")
            for a in arcs:
                _write_timing(w, a, tf, cf)
        w("        }")
    w("    }")


def _write_timing(w, a: TimingArc, tf: float, cf: float) -> None:
    w("            timing () {")
    w(f'                related_pin : "{a.related_pin}";')
    w(f'                timing_sense : "{a.timing_sense}";')
    w('                timing_type : "combinational";')
    if a.when:
        w(f'                when : "{a.when}";')
    for t in DELAY_TABLES:
        tab: Table2D = getattr(a, t)
        n1, n2 = len(tab.index_1), len(tab.index_2)
        w(f'                {t} ("{template_name(n1, n2)}") {{')
        w(f'                    index_1 ("{_list(x * tf for x in tab.index_1)}");')
        w(f'                    index_2 ("{_list(x * cf for x in tab.index_2)}");')
        rows = [f'"{_list(v * tf for v in row)}"' for row in tab.values]
        w("                    values (" + ", \\\n                        ".join(rows) + ");")
        w("                }")
    w("            }")


def write_liberty(path: Path, header: LibHeader, cells: list[CellChar], corner: str,
                  library_name: str, kit_cells: dict[str, KitCell]) -> Path:
    """Write one corner's library to `path`.

    library_name is the kit library (e.g. 'sky130_fd_sc_hd'); the written library is
    named library_full_name(library_name, corner, header), e.g.
    'sky130_fd_sc_hd__epSS_025C_1v80', with an operating_conditions group
    'epSS_025C_1v80' (voltage, temperature, process from the kit header) as default.
    """
    text = liberty_text(header, cells, corner, library_name, kit_cells)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_suffix(path.suffix + ".tmp")
    tmp.write_text(text)
    tmp.replace(path)
    return path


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


_COMMENT = re.compile(r"/\* wacor corner=(\S+) netlist_kind=(\S+?):")


def read_back(path: Path) -> ReadBack:
    """Read a library written by write_liberty back into CellChar records.

    TimingArc.side_inputs are not part of Liberty and come back empty.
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
        for p in g.sub("pin"):
            d = p.attrs.get("direction", "")
            pins.append(PinChar(name=p.name, direction=d,
                                capacitance_pf=float(p.attrs.get("capacitance", 0)) / cf,
                                function=p.attrs.get("function", "")))
            if "max_capacitance" in p.attrs:
                maxcap.setdefault(g.name, {})[p.name] = float(p.attrs["max_capacitance"]) / cf
            for t in p.sub("timing"):
                tabs = {tg.kind: _read_table(tg, tf, cf) for tg in t.groups
                        if tg.kind in DELAY_TABLES}
                arcs.append(TimingArc(related_pin=t.attrs.get("related_pin", ""), pin=p.name,
                                      timing_sense=t.attrs.get("timing_sense", ""),
                                      when=t.attrs.get("when", ""), **tabs))
        pgs[g.name] = {p.name: p.attrs.get("pg_type", "") for p in g.sub("pg_pin")}
        cells.append(CellChar(name=g.name, area=float(g.attrs.get("area", 0)), pins=pins,
                              arcs=arcs, netlist_kind=kind, corner=corner))
    return ReadBack(
        name=top.name, attrs=dict(top.attrs), capacitive_load_unit=(float(cap[0]), cap[1]),
        operating_conditions={o.name: dict(o.attrs) for o in top.sub("operating_conditions")},
        voltage_map=[(a[0], float(a[1])) for a in top.complex.get("voltage_map", [])],
        cells=cells, max_capacitance_pf=maxcap, pg_pins=pgs)


def _read_table(g: Group, tf: float, cf: float) -> Table2D:
    return Table2D(index_1=[x / tf for x in floats(g.complex["index_1"][0][0])],
                   index_2=[x / cf for x in floats(g.complex["index_2"][0][0])],
                   values=[[v / tf for v in floats(r)] for r in g.complex["values"][0]])


# ------------------------------------------------------------------ planted faults
FAULTS = ("swap_rise_fall", "table_in_ps", "cap_in_ff", "wrong_sense")


def _block_end(text: str, open_brace: int) -> int:
    depth = 0
    for i in range(open_brace, len(text)):
        if text[i] == "{":
            depth += 1
        elif text[i] == "}":
            depth -= 1
            if depth == 0:
                return i + 1
    raise ValueError("unbalanced braces")


def _find_block(text: str, start: int, end: int, head: str) -> tuple[int, int]:
    m = re.compile(head).search(text, start, end)
    if not m:
        raise ValueError(f"no block {head!r}")
    ob = text.index("{", m.start())
    return m.start(), _block_end(text, ob)


def _timing_span(text: str, cell: str, related_pin: str, pin: str) -> tuple[int, int]:
    c0, c1 = _find_block(text, 0, len(text), r'cell \("' + re.escape(cell) + r'"\) \{')
    p0, p1 = _find_block(text, c0, c1, r'pin \("' + re.escape(pin) + r'"\) \{')
    pos = p0
    while True:
        t0, t1 = _find_block(text, pos, p1, r"timing \(\) \{")
        if f'related_pin : "{related_pin}";' in text[t0:t1]:
            return t0, t1
        pos = t1


def plant_fault(text: str, fault: str, cell: str, related_pin: str, pin: str) -> str:
    """A copy of a written library with one fault planted on one arc.

    swap_rise_fall: the arc's cell_rise and cell_fall tables trade places.
    table_in_ps:    the arc's cell_rise values are written in ps (x1000) under time_unit 1ns.
    cap_in_ff:      the arc's related input pin capacitance is written in fF (x1000).
    wrong_sense:    the arc's timing_sense flipped (negative <-> positive unate).
    """
    if fault == "cap_in_ff":
        c0, c1 = _find_block(text, 0, len(text), r'cell \("' + re.escape(cell) + r'"\) \{')
        p0, p1 = _find_block(text, c0, c1, r'pin \("' + re.escape(related_pin) + r'"\) \{')
        blk = text[p0:p1]
        new = re.sub(r"capacitance : (\S+);",
                     lambda m: f"capacitance : {_num(float(m.group(1)) * 1000)};", blk, count=1)
        if new == blk:
            raise ValueError("no capacitance to plant on")
        return text[:p0] + new + text[p1:]
    t0, t1 = _timing_span(text, cell, related_pin, pin)
    blk = text[t0:t1]
    if fault == "swap_rise_fall":
        new = (blk.replace("cell_rise (", "@@R@@").replace("cell_fall (", "cell_rise (")
               .replace("@@R@@", "cell_fall ("))
    elif fault == "wrong_sense":
        flip = {"negative_unate": "positive_unate", "positive_unate": "negative_unate"}
        m = re.search(r'timing_sense : "(\w+)";', blk)
        if not m or m.group(1) not in flip:
            raise ValueError(f"cannot flip sense {m.group(1) if m else None}")
        new = blk.replace(m.group(0), f'timing_sense : "{flip[m.group(1)]}";')
    elif fault == "table_in_ps":
        g0, g1 = _find_block(blk, 0, len(blk), r"cell_rise \(")
        tab = blk[g0:g1]
        v = tab.index("values (")
        vals = re.sub(r"-?\d+\.?\d*(?:[eE][-+]?\d+)?",
                      lambda m: _num(float(m.group(0)) * 1000), tab[v + len("values ("):])
        new = blk[:g0] + tab[:v + len("values (")] + vals + blk[g1:]
    else:
        raise ValueError(f"unknown fault {fault!r}; known {FAULTS}")
    if new == blk:
        raise ValueError(f"fault {fault} changed nothing")
    return text[:t0] + new + text[t1:]


# ------------------------------------------------------------------ checks
def _rf_index(n: int, i: int) -> tuple[int, int]:
    """Grid point i: the input rises with slew index i and falls with n-1-i, so every
    table entry is read once through each edge and a wrong sense reads another entry."""
    return i, n - 1 - i


def expected_arc_values(arcs: list[TimingArc], i_rise: int, i_fall: int, j: int) -> dict:
    """What a correct library gives for one (related_pin, pin) pair when the input
    rises with slew index i_rise and falls with i_fall, at load index j: the output
    rise/fall delay and slew, the largest over the pair's arcs (as OpenSTA takes)."""
    out = {}
    for edge, dtab, stab in (("rise", "cell_rise", "rise_transition"),
                             ("fall", "cell_fall", "fall_transition")):
        d, s = [], []
        for a in arcs:
            same, other = (i_rise, i_fall) if edge == "rise" else (i_fall, i_rise)
            rows = {"positive_unate": [same], "negative_unate": [other],
                    "non_unate": [i_rise, i_fall]}[a.timing_sense]
            d += [getattr(a, dtab).values[i][j] for i in rows]
            s += [getattr(a, stab).values[i][j] for i in rows]
        out[f"delay_{edge}"] = max(d)
        out[f"slew_{edge}"] = max(s)
    return out


def combined_sense(arcs: list[TimingArc]) -> str:
    senses = {a.timing_sense for a in arcs}
    return senses.pop() if len(senses) == 1 else "non_unate"


def arc_groups(cell: CellChar) -> dict[tuple[str, str], list[TimingArc]]:
    groups: dict[tuple[str, str], list[TimingArc]] = {}
    for a in cell.arcs:
        groups.setdefault((a.related_pin, a.pin), []).append(a)
    return groups


def check_liberty_against(reference_cells: list[CellChar], liberty_path: Path,
                          work_dir: Path | None = None) -> list[gates.GateResult]:
    """Read `liberty_path` with OpenSTA and hold it to an independent reference.

    For every arc of every reference cell, at every point of the reference's grid
    (input rise slew index i, fall slew index n-1-i, every load), OpenSTA's delay and
    slew of both output edges are checked with gates.point; the arc's timing sense is
    checked exactly (gate 'sense', 0 = same); each input capacitance is checked
    relatively with gates.capacitance (5 %).
    Returns every result (ok or not); a tool warning/error raises sta.StaError.
    OpenSTA's files go to work_dir (a temporary folder when None).
    """
    from wacor.signoff.tools import sta

    if work_dir is None:
        import tempfile
        with tempfile.TemporaryDirectory(prefix="wacor_libcheck_") as tmp:
            return check_liberty_against(reference_cells, liberty_path, Path(tmp))
    results: list[gates.GateResult] = []
    work_dir = Path(work_dir)
    for cell in reference_cells:
        groups = arc_groups(cell)
        queries, expect = [], []
        for (rp, pin), arcs in groups.items():
            tab = arcs[0].cell_rise
            n1, n2 = len(tab.index_1), len(tab.index_2)
            for i in range(n1):
                ir, ifall = _rf_index(n1, i)
                for j in range(n2):
                    queries.append(sta.ArcQuery(rp, pin, tab.index_1[ir], tab.index_1[ifall],
                                                tab.index_2[j]))
                    expect.append((rp, pin, ir, ifall, j, expected_arc_values(arcs, ir, ifall, j)))
        inputs = [p.name for p in cell.pins if p.direction == "input"]
        outputs = [p.name for p in cell.pins if p.direction == "output"]
        got = sta.cell_timing(liberty_path, cell.name, inputs, outputs, queries,
                              work_dir / cell.name)
        for (rp, pin, ir, ifall, j, exp), val in zip(expect, got.values):
            for key, ref in exp.items():
                where = (f"{cell.name} {rp}->{pin} {key} "
                         f"slew_rise[{ir}] slew_fall[{ifall}] load[{j}]")
                results.append(gates.point(getattr(val, key), ref, where))
        for (rp, pin), arcs in groups.items():
            want = combined_sense(arcs)
            have = got.senses.get((rp, pin), "missing")
            results.append(gates.sense(have, want, f"{cell.name} {rp}->{pin}"))
        for p in cell.pins:
            if p.direction != "input":
                continue
            results.append(gates.capacitance(got.pin_caps.get(p.name, math.nan),
                                             p.capacitance_pf, f"{cell.name}/{p.name}"))
    return results


# ------------------------------------------------------------------ stage
def library_path(run_dir: Path, library: str, corner: str, header: LibHeader) -> Path:
    return Path(run_dir) / "liberty" / f"{library_full_name(library, corner, header)}.lib"


def run(cfg, run_dir: Path) -> list[Path]:
    """Write one library per characterised libcorner (not kit_tt) from `extracted`."""
    from wacor.signoff.tools import sta
    from wacor.core import records
    from wacor.core.kit import open_kit
    from wacor.liberty.kitlib import kit_liberty_path, read_kit_library

    run_dir = Path(run_dir)
    kit = open_kit(cfg.kit)
    names = [cfg.cell_name(c) for c in cfg.cells]
    kitlib = read_kit_library(kit_liberty_path(kit, cfg.library), names)
    char_dir = run_dir / "char"
    # a libcorner folder holds <kind>/cells.json (char/netlists and kit_tt are not ones)
    corners = sorted(d.name for d in char_dir.iterdir()
                     if d.is_dir() and d.name != "kit_tt" and any(d.glob("*/cells.json"))
                     ) if char_dir.is_dir() else []
    if not corners:
        raise FileNotFoundError(f"{char_dir}: no characterised corners; run `wacor char`")
    written = []
    for corner in corners:
        src = char_dir / corner / "extracted" / "cells.json"
        if not src.exists():
            raise FileNotFoundError(f"{src}: libraries are written from the extracted "
                                    "netlists' records")
        cells = records.load(src, list[CellChar])
        missing = set(names) - {c.name for c in cells}
        if missing:
            raise LibertyWriteError(f"{corner}: no records for {sorted(missing)}")
        path = library_path(run_dir, cfg.library, corner, kitlib.header)
        write_liberty(path, kitlib.header, cells, corner, cfg.library, kitlib.cells)
        back = read_back(path)
        if not records_equal(back.cells, cells):
            raise LibertyWriteError(f"{path}: read back differs from the records")
        written.append(path)
    sta.read_check(written, run_dir / "liberty" / "sta_read")
    return written


def records_equal(a: list[CellChar], b: list[CellChar], rel: float = 1e-9) -> bool:
    """Records equal up to float formatting (side_inputs, not in Liberty, ignored)."""
    def norm(cells):
        return [replace(c, arcs=[replace(x, side_inputs={}) for x in c.arcs]) for c in cells]

    def close(x, y):
        if isinstance(x, float) or isinstance(y, float):
            return math.isclose(float(x), float(y), rel_tol=rel, abs_tol=1e-15)
        if isinstance(x, (list, tuple)):
            return len(x) == len(y) and all(close(u, v) for u, v in zip(x, y))
        if isinstance(x, dict):
            return x.keys() == y.keys() and all(close(x[k], y[k]) for k in x)
        if hasattr(x, "__dataclass_fields__"):
            return type(x) is type(y) and all(close(getattr(x, f), getattr(y, f))
                                              for f in x.__dataclass_fields__)
        return x == y
    return close(norm(a), norm(b))
