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
from pathlib import Path
from wacor.core.errors import BadInput
from wacor.liberty.kitlib import DELAY_TABLES, KitCell, LibHeader
from wacor.core.records import (CellChar, CellTestView, ConstraintArc, PinChar, PulseWidth,
                                Table1D, Table2D, TimingArc)


SENSES = ("positive_unate", "negative_unate", "non_unate")


DELAY_VARIABLES = ("input_net_transition", "total_output_net_capacitance")
CONSTRAINT_VARIABLES = ("related_pin_transition", "constrained_pin_transition")
ARC_TYPES = ("combinational", "rising_edge", "falling_edge")
CHECK_TYPES = ("setup_rising", "hold_rising", "setup_falling", "hold_falling")


# A transition is the time between an edge's two slew thresholds, so it is > 0 (a
# delay may be negative: not held here). A non-positive one comes from thresholds
# measured out of order; OpenSTA 3.1.0 reads it as 0 without a warning, so it is
# refused here, by its value, naming cell, arc, table and point.
MIN_TRANSITION_NS = 0.0          # every transition must be strictly above this
TRANSITION_TABLES = ("rise_transition", "fall_transition")
# a group holds a delay table with its transition table: both pairs (hd, and most
# groups), or one (hdll sdfxtp_1's CLK->Q `when` groups: the Q edge of that state)
TABLE_PAIRS = (("cell_rise", "rise_transition"), ("cell_fall", "fall_transition"))


def arc_tables(a: TimingArc) -> list[str]:
    """The tables an arc holds (not None), in DELAY_TABLES order."""
    return [t for t in DELAY_TABLES if getattr(a, t) is not None]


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


class LibertyWriteError(BadInput, ValueError):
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


def _check_transitions(t: Table2D, where: str) -> None:
    """Every value of a transition table > MIN_TRANSITION_NS (LibertyWriteError)."""
    for i, row in enumerate(t.values):
        for j, v in enumerate(row):
            if not v > MIN_TRANSITION_NS:
                raise LibertyWriteError(
                    f"{where}: {v:.6g} ns at slew[{i}] {t.index_1[i]:g} ns, load[{j}] "
                    f"{t.index_2[j]:g} pF (a transition must be > {MIN_TRANSITION_NS:g} ns)")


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
    clocks = {p.name for p in cell.pins if p.clock}
    for a in cell.arcs:
        where = f"{cell.name} {a.related_pin}->{a.pin}"
        if a.related_pin not in inputs:
            raise LibertyWriteError(f"{where}: related_pin is not an input pin")
        if a.pin not in pins or pins[a.pin].direction != "output":
            raise LibertyWriteError(f"{where}: pin is not an output pin")
        if a.timing_sense not in SENSES:
            raise LibertyWriteError(f"{where}: timing_sense {a.timing_sense!r}")
        if a.timing_type not in ARC_TYPES:
            raise LibertyWriteError(f"{where}: timing_type {a.timing_type!r}")
        for attr in ("when", "sdf_cond"):
            if any(ch in getattr(a, attr) for ch in '"\\\n;'):
                raise LibertyWriteError(f"{where}: {attr} {getattr(a, attr)!r} holds a "
                                        f"quote, backslash, newline or ';'")
        if a.timing_type != "combinational" and a.related_pin not in clocks:
            raise LibertyWriteError(f"{where}: a {a.timing_type} arc from a pin that is not "
                                    f"a clock")
        held = arc_tables(a)
        if not held or any((d in held) != (s in held) for d, s in TABLE_PAIRS):
            raise LibertyWriteError(f"{where}: tables {held}: a delay table needs its "
                                    f"transition table, and a group at least one pair")
        for t in held:
            _check_table(getattr(a, t), f"{where} {t}")
        for t in TRANSITION_TABLES:
            if t in held:
                _check_transitions(getattr(a, t), f"{where} {t}")
    _validate_checks(cell, inputs, clocks)
    if cell.test_cell is not None:
        _validate_test_cell(cell, cell.test_cell, pins)


def _validate_test_cell(cell: CellChar, tc: CellTestView, pins: dict[str, PinChar]) -> None:
    """A test_cell names the cell's pins with their directions; its ff a clock pin and
    data inputs; an output's function its state."""
    where = f"{cell.name} test_cell"
    for p in tc.pins:
        if p.name not in pins or pins[p.name].direction != p.direction:
            raise LibertyWriteError(f"{where}: pin {p.name} ({p.direction}) is not a "
                                    f"{p.direction} pin of the cell")
        for attr in ("function", "signal_type"):
            if any(ch in getattr(p, attr) for ch in '"\\\n;'):
                raise LibertyWriteError(f"{where}: pin {p.name} {attr} holds a quote, "
                                        f"backslash, newline or ';'")
    ff = tc.ff
    clocks = {p.name for p in pins.values() if p.clock}
    inputs = {n for n, p in pins.items() if p.direction == "input"}
    states = {ff[k] for k in ("state", "state_n") if ff.get(k)}
    if ff.get("clocked_on", "") not in clocks or not ff.get("state") \
            or not _function_pins(ff.get("next_state", "")) <= inputs:
        raise LibertyWriteError(f"{where}: ff {ff} (clocked_on a clock pin, next_state of "
                                f"inputs)")
    for p in tc.pins:
        if not _function_pins(p.function) <= states:
            raise LibertyWriteError(f"{where}: pin {p.name} function {p.function!r} names "
                                    f"more than the state {sorted(states)}")


def _validate_checks(cell: CellChar, inputs: set[str], clocks: set[str]) -> None:
    """A flop's timing checks and ff group (nothing for a combinational cell)."""
    if (cell.constraints or cell.pulse_widths) and not cell.ff:
        raise LibertyWriteError(f"{cell.name}: timing checks without an ff group")
    if cell.ff:
        if cell.ff.get("clocked_on", "").lstrip("!") not in clocks:
            raise LibertyWriteError(f"{cell.name}: ff clocked_on {cell.ff.get('clocked_on')!r}"
                                    f" is not a clock pin")
        if not _function_pins(cell.ff.get("next_state", "")) <= inputs:
            raise LibertyWriteError(f"{cell.name}: ff next_state names unknown pins")
    for c in cell.constraints:
        where = f"{cell.name} {c.related_pin}->{c.pin} {c.timing_type}"
        if c.timing_type not in CHECK_TYPES:
            raise LibertyWriteError(f"{where}: timing_type {c.timing_type!r}")
        if c.related_pin not in clocks or c.pin not in inputs:
            raise LibertyWriteError(f"{where}: a check of an input against a clock pin")
        for t in ("rise_constraint", "fall_constraint"):
            _check_table(getattr(c, t), f"{where} {t}")
    for w in cell.pulse_widths:
        where = f"{cell.name} {w.pin} min_pulse_width"
        if w.pin not in clocks:
            raise LibertyWriteError(f"{where}: not a clock pin")
        for t in ("rise_constraint", "fall_constraint"):
            _check_1d(getattr(w, t), f"{where} {t}")


def _check_1d(t: Table1D, where: str) -> None:
    if not t.index_1 or len(t.values) != len(t.index_1):
        raise LibertyWriteError(f"{where}: values do not match index_1")
    if any(b <= a for a, b in zip(t.index_1, t.index_1[1:])):
        raise LibertyWriteError(f"{where}: index_1 is not increasing {t.index_1}")
    if any(not math.isfinite(v) or v <= 0 for v in t.values):
        raise LibertyWriteError(f"{where}: a pulse width must be finite and > 0")


def _output_function(cell: CellChar, pin: PinChar, kit_cell: KitCell | None) -> str:
    fn = pin.function
    if not fn and kit_cell is not None and pin.name in kit_cell.pins:
        fn = kit_cell.pins[pin.name].function
    if not fn:
        raise LibertyWriteError(f"{cell.name}/{pin.name}: output has no function")
    inputs = {p.name for p in cell.pins if p.direction == "input"}
    inputs |= {cell.ff[k] for k in ("state", "state_n") if cell.ff.get(k)}
    unknown = _function_pins(fn) - inputs
    # OpenSTA 3.1.0 crashes on a function naming an unknown pin (kit-facts)
    if unknown:
        raise LibertyWriteError(f"{cell.name}/{pin.name}: function {fn!r} names "
                                f"unknown pins {sorted(unknown)}")
    return fn


def template_name(n1: int, n2: int) -> str:
    return f"wacor_delay_{n1}x{n2}"


def constraint_template(n1: int, n2: int) -> str:
    return f"wacor_constraint_{n1}x{n2}"


def pulse_template(n1: int) -> str:
    return f"wacor_pulse_{n1}"


def _templates(w, cells: list[CellChar]) -> None:
    """One lu_table_template per table shape the cells use."""
    v1, v2 = DELAY_VARIABLES
    dims = sorted({(len(getattr(a, t).index_1), len(getattr(a, t).index_2))
                   for c in cells for a in c.arcs for t in arc_tables(a)})
    cdims = sorted({(len(t.index_1), len(t.index_2)) for c in cells for k in c.constraints
                    for t in (k.rise_constraint, k.fall_constraint)})
    pdims = sorted({len(t.index_1) for c in cells for k in c.pulse_widths
                    for t in (k.rise_constraint, k.fall_constraint)})
    shapes = ([(template_name(n1, n2), (v1, v2), (n1, n2)) for n1, n2 in dims]
              + [(constraint_template(n1, n2), CONSTRAINT_VARIABLES, (n1, n2))
                 for n1, n2 in cdims]
              + [(pulse_template(n1), CONSTRAINT_VARIABLES[:1], (n1,)) for n1 in pdims])
    for name, variables, ns in shapes:
        w(f'    lu_table_template ("{name}") {{')
        for k, v in enumerate(variables):
            w(f'        variable_{k + 1} : "{v}";')
        for k, n in enumerate(ns):
            w(f'        index_{k + 1} ("{", ".join(str(i + 1) for i in range(n))}");')
        w("    }")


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
    _templates(w, cells)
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
    if c.ff:
        _write_ff(w, c.ff, " " * 8)
    for p in c.pins:
        w(f'        pin ("{p.name}") {{')
        w(f'            direction : "{p.direction}";')
        if power and ground:
            w(f'            related_power_pin : "{power}";')
            w(f'            related_ground_pin : "{ground}";')
        if p.direction == "input":
            if p.clock:
                w('            clock : "true";')
            w(f"            capacitance : {_num(p.capacitance_pf * cf)};")
            if p.nextstate_type:
                w(f'            nextstate_type : "{p.nextstate_type}";')
            for k in c.pulse_widths:
                if k.pin == p.name:
                    _write_pulse_width(w, k, tf)
            for k in c.constraints:
                if k.pin == p.name:
                    _write_check(w, k, tf)
        else:
            w(f'            function : "{_output_function(c, p, kit_cell)}";')
            arcs = [a for a in c.arcs if a.pin == p.name]
            if arcs:
                max_cap = max(getattr(a, t).index_2[-1] for a in arcs for t in arc_tables(a))
                w(f"            max_capacitance : {_num(max_cap * cf)};")
            for a in arcs:
                _write_timing(w, a, tf, cf)
        w("        }")
    if c.test_cell is not None:
        _write_test_cell(w, c.test_cell)
    w("    }")


def _write_ff(w, ff: dict[str, str], indent: str) -> None:
    names = ", ".join(f'"{ff[k]}"' for k in ("state", "state_n") if ff.get(k))
    w(f"{indent}ff ({names}) {{")
    w(f'{indent}    clocked_on : "{ff["clocked_on"]}";')
    w(f'{indent}    next_state : "{ff["next_state"]}";')
    w(f"{indent}}}")


def _write_test_cell(w, tc: CellTestView) -> None:
    """The kit's test_cell group: its ff (the non-scan view) and pins."""
    w("        test_cell () {")
    _write_ff(w, tc.ff, " " * 12)
    for p in tc.pins:
        w(f'            pin ("{p.name}") {{')
        w(f'                direction : "{p.direction}";')
        if p.function:
            w(f'                function : "{p.function}";')
        if p.signal_type:
            w(f'                signal_type : "{p.signal_type}";')
        w("            }")
    w("        }")


def _write_timing(w, a: TimingArc, tf: float, cf: float) -> None:
    w("            timing () {")
    w(f'                related_pin : "{a.related_pin}";')
    w(f'                timing_sense : "{a.timing_sense}";')
    w(f'                timing_type : "{a.timing_type}";')
    if a.when:
        w(f'                when : "{a.when}";')
    if a.sdf_cond:   # as the kit writes it: sdf_cond : "B==1'b1&&C==1'b1";
        w(f'                sdf_cond : "{a.sdf_cond}";')
    for t in arc_tables(a):
        tab: Table2D = getattr(a, t)
        _write_table(w, t, template_name(len(tab.index_1), len(tab.index_2)), tab, tf, cf)
    w("            }")


def _write_table(w, name: str, template: str, tab: Table2D, tf: float, f2: float) -> None:
    """One 2-D table: index_1 in time, index_2 times f2 (load or time), values in time."""
    w(f'                {name} ("{template}") {{')
    w(f'                    index_1 ("{_list(x * tf for x in tab.index_1)}");')
    w(f'                    index_2 ("{_list(x * f2 for x in tab.index_2)}");')
    rows = [f'"{_list(v * tf for v in row)}"' for row in tab.values]
    w("                    values (" + ", \\\n                        ".join(rows) + ");")
    w("                }")


def _write_check(w, k: ConstraintArc, tf: float) -> None:
    """A setup/hold group: rise/fall_constraint on (clock slew x data slew)."""
    w("            timing () {")
    w(f'                related_pin : "{k.related_pin}";')
    w(f'                timing_type : "{k.timing_type}";')
    w(f"                violation_delay_degrade_pct : {_num(k.degrade_pct)};")
    for t in ("rise_constraint", "fall_constraint"):
        tab: Table2D = getattr(k, t)
        _write_table(w, t, constraint_template(len(tab.index_1), len(tab.index_2)), tab, tf,
                     tf)
    w("            }")


def _write_pulse_width(w, k: PulseWidth, tf: float) -> None:
    """min_pulse_width: rise_constraint the high pulse, fall_constraint the low."""
    w("            timing () {")
    w(f'                related_pin : "{k.pin}";')
    if k.related_output_pin:      # (hd's kit names Q; hdll's sdfxtp_1 none)
        w(f'                related_output_pin : "{k.related_output_pin}";')
    w('                timing_type : "min_pulse_width";')
    w(f"                violation_delay_degrade_pct : {_num(k.degrade_pct)};")
    for t in ("rise_constraint", "fall_constraint"):
        tab: Table1D = getattr(k, t)
        w(f'                {t} ("{pulse_template(len(tab.index_1))}") {{')
        w(f'                    index_1 ("{_list(x * tf for x in tab.index_1)}");')
        w(f'                    values ("{_list(v * tf for v in tab.values)}");')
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


# ------------------------------------------------------------------ stage
def library_path(run_dir: Path, library: str, corner: str, header: LibHeader) -> Path:
    return Path(run_dir) / "liberty" / f"{library_full_name(library, corner, header)}.lib"


def left_out_path(run_dir: Path, library: str, corner: str, header: LibHeader) -> Path:
    """The Liberty of the cells LEFT_OUT.toml leaves out of the library at `corner`:
    written beside it for sign-off's measurement only (wacor.core.leftout)."""
    return Path(run_dir) / "liberty" / "left_out" / library_path(
        run_dir, library, corner, header).name
