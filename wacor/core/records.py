"""Plain typed records passed between the stages, and their JSON form.

Units are in the names: *_a amperes, *_v volts, *_ns nanoseconds, *_pf picofarads,
beta in the paper's units (gm_max * 1e6 / |Vds|, i.e. uA/V^2).
All device figures are magnitudes (PMOS ION, VT and beta are reported positive), so
"slower" always means lower ION, lower beta, higher VT.
"""
from __future__ import annotations

import json
import math
import types
import typing
from dataclasses import asdict, dataclass, field, fields, is_dataclass
from pathlib import Path
from typing import Any, get_args, get_origin, get_type_hints

from wacor.core.errors import StageOutputError

GEOMETRIES = ("long_wide", "short_wide", "short_narrow")
FIGURES = ("ion_a", "beta", "vt_v")
DEVICES = ("nmos", "pmos")

# +1: a larger value is faster; -1: a larger value is slower
FAST_SIGN = {"ion_a": +1, "beta": +1, "vt_v": -1}


def figure_key(device: str, geometry: str, figure: str) -> str:
    return f"{device}_{geometry}_{figure}"


FIGURE_KEYS = tuple(figure_key(d, g, f) for d in DEVICES for g in GEOMETRIES for f in FIGURES)


def split_key(key: str) -> tuple[str, str, str]:
    """'nmos_short_wide_ion_a' -> ('nmos', 'short_wide', 'ion_a')."""
    dev, rest = key.split("_", 1)
    for g in GEOMETRIES:
        if rest.startswith(g + "_"):
            return dev, g, rest[len(g) + 1:]
    raise KeyError(key)


@dataclass(frozen=True)
class Geometry:
    name: str      # one of GEOMETRIES
    w_um: float
    l_um: float


@dataclass
class DieFigures:
    die: int
    stat_values: dict[str, float]     # the die's draw of the kit's statistical params
    figures: dict[str, float]         # FIGURE_KEYS -> value


@dataclass
class McResult:
    kit: str
    n_dies: int
    seed: int
    geometries: dict[str, dict[str, Geometry]]   # device -> geometry name -> Geometry
    vds_lin_v: float                             # |Vds| for beta and VT (0.1 V)
    vdd_v: float                                 # |Vgs| = |Vds| for ION
    temp_c: float
    nominal: dict[str, float]                    # figures at the stat-param means
    dies: list[DieFigures]


@dataclass
class Corner:
    name: str                 # TT, SS, FF, FS, SF: the selection rule it won
    label: str                # two letters from its own NMOS/PMOS ION, NMOS first
    levels: list[int]         # grid levels in {-1, 0, 1}, one per kept component
    x: list[float]            # component-space point (levels scaled to radius 3)
    radius: float             # |x|
    figures: dict[str, float]  # FIGURE_KEYS -> value, mapped back from x
    fraction: float = 0.0     # Eq. (4) joint cumulative proportion over all 18 figures
    rule: str = ""            # how it was chosen (eq4, or the tie-break used)
    rule_fraction: float = 0.0  # Eq. (4) over the figures its rule counts (rule_figures)
    rule_figures: list[str] = field(default_factory=list)


@dataclass
class CornerSet:
    k: int
    explained_variance: list[float]       # per component, all components
    corners: list[Corner]
    mean: list[float] = field(default_factory=list)       # per FIGURE_KEYS
    std: list[float] = field(default_factory=list)        # per FIGURE_KEYS
    loadings: list[list[float]] = field(default_factory=list)  # k x 18 (rows: components)
    k_total: int = 0          # components for the threshold of the total variance
    k_skew: int = 0           # ... of the NMOS - PMOS short/wide ION variance
    skew_explained_variance: list[float] = field(default_factory=list)  # per component
    nominal: list[float] = field(default_factory=list)  # tt's device figures: the labels' base


@dataclass
class Playback:
    target: float
    model: float
    error: float     # relative for ion_a and beta, absolute volts for vt_v


@dataclass
class DeviceFit:
    params: dict[str, float]         # the nine hook values (see models.hook_name)
    playback: dict[str, Playback]    # figure key -> Playback


@dataclass
class CornerFit:
    corner: str                      # corner name as in corners.json, e.g. "SS"
    devices: dict[str, DeviceFit]    # "nmos"/"pmos"


# ---------------------------------------------------------------- char records
@dataclass
class Table2D:
    """A Liberty table: index_1 = input transition (ns), index_2 = load (pF)."""
    index_1: list[float]
    index_2: list[float]
    values: list[list[float]]        # [len(index_1)][len(index_2)], ns


@dataclass
class Table1D:
    """A one-index Liberty table: index_1 = the related pin's transition (ns)."""
    index_1: list[float]
    values: list[float]              # ns


@dataclass
class TimingArc:
    """A delay arc. A table is None when the kit's group does not hold it (hdll's
    sdfxtp_1 CLK->Q `when` groups: a positive_unate group holds cell_rise and
    rise_transition only, a negative_unate one cell_fall and fall_transition); a delay
    table always comes with its transition table."""
    related_pin: str
    pin: str
    timing_sense: str                # positive_unate | negative_unate | non_unate
    cell_rise: Table2D | None
    cell_fall: Table2D | None
    rise_transition: Table2D | None
    fall_transition: Table2D | None
    when: str = ""
    # combinational, or rising_edge / falling_edge for a clock-to-output arc (index_1 is
    # then the clock pin's transition)
    timing_type: str = "combinational"
    # the sensitising states simulated (side-input levels); each table is their latest
    states: list[dict[str, int]] = field(default_factory=list)
    # per table, the largest spread between the states over the grid: (max - min) / max
    # and in ns, and the state that was latest at that point (report, not Liberty)
    state_spread: dict[str, float] = field(default_factory=dict)
    state_spread_ns: dict[str, float] = field(default_factory=dict)
    # the kit group's SDF condition, as the kit writes it ("B==1'b1&&C==1'b1"; hdll);
    # "" for none (hd), and then nothing is written. Last, so that records without it
    # (older cells.json) load and positional construction is unchanged.
    sdf_cond: str = ""
    # the adaptive index's probes (wacor.char.refine): (slew, load) points simulated to
    # judge the tables' interpolation and not written; sign-off's unseen points must lie
    # on none of them. [] for a table on the kit's grid alone.
    probes: list[list[float]] = field(default_factory=list)


@dataclass
class ConstraintArc:
    """A timing check of a data pin against its clock (setup_rising, hold_rising).
    rise_constraint / fall_constraint: the data pin's rising / falling edge; index_1 =
    the clock pin's transition, index_2 = the data pin's (ns), values in ns (may be < 0).
    Each value is the bisected edge of the criterion (wacor/char/constraint.py): the
    smallest data-to-clock (setup) or clock-to-data (hold) time at which the flop still
    captures with its clock-to-output delay at most degrade_pct later than with the data
    edge far away. ref_clk_q_ns: that far-edge delay per point (report, not Liberty)."""
    related_pin: str
    pin: str
    timing_type: str                 # setup_rising | hold_rising
    rise_constraint: Table2D
    fall_constraint: Table2D
    degrade_pct: float = 10.0
    resolution_ns: float = 0.001     # the bisection's final bracket width (at most)
    ref_clk_q_ns: dict[str, Table2D] = field(default_factory=dict)
    # a flop with several data inputs (a scan flop): the levels of the other data inputs
    # in each state bisected (every state in which the next state follows the pin or its
    # inverse); each value is the largest (the most restrictive) over them. Per table,
    # the largest difference between the states over the grid, in ns (report, not
    # Liberty). Empty for a D flop (one state, no other data input).
    states: list[dict[str, int]] = field(default_factory=list)
    state_spread_ns: dict[str, float] = field(default_factory=dict)


@dataclass
class PulseWidth:
    """min_pulse_width of a clock pin: rise_constraint = the narrowest HIGH pulse,
    fall_constraint = the narrowest LOW pulse (50 % to 50 %) at which the flop still
    captures within degrade_pct, never below a full-swing triangle (floor_ns); 1-D on
    the clock pin's transition. The worst (widest) over both captured values."""
    pin: str
    related_output_pin: str          # as the kit's group ("" for none: not written)
    rise_constraint: Table1D
    fall_constraint: Table1D
    floor_ns: list[float] = field(default_factory=list)
    degrade_pct: float = 10.0
    resolution_ns: float = 0.001
    # as ConstraintArc.states: the other data inputs' levels of each state run (the
    # widest written), and the largest difference between them (ns; report)
    states: list[dict[str, int]] = field(default_factory=list)
    state_spread_ns: dict[str, float] = field(default_factory=dict)


@dataclass
class PinChar:
    name: str
    direction: str                   # input | output
    capacitance_pf: float = 0.0      # inputs: measured; outputs: 0
    function: str = ""               # outputs: Liberty function
    clock: bool = False              # inputs: the pin clocks a flop (Liberty clock : true)
    # a flop's data input: the kit's nextstate_type (data, scan_in, scan_enable), as
    # the kit writes it; "" for none (hd), and then nothing is written
    nextstate_type: str = ""


@dataclass
class CellTestPin:
    """A pin of a cell's test_cell group (the kit's, as it writes it)."""
    name: str
    direction: str
    function: str = ""
    signal_type: str = ""            # test_scan_in, test_scan_enable, test_scan_out, ...


@dataclass
class CellTestView:
    """A scan flop's test_cell group: its non-scan view (ff with next_state the data
    pin) and the pins' test signal types, copied from the kit (nothing measured)."""
    ff: dict[str, str]               # state, state_n, clocked_on, next_state
    pins: list[CellTestPin]


@dataclass
class CellChar:
    name: str                        # e.g. sky130_fd_sc_hd__nand3_1
    area: float
    pins: list[PinChar]
    arcs: list[TimingArc]
    netlist_kind: str                # extracted | plain
    corner: str                      # tt, epSS, ...
    constraints: list[ConstraintArc] = field(default_factory=list)
    pulse_widths: list[PulseWidth] = field(default_factory=list)
    # a flop's state: {"state": "IQ", "state_n": "IQ_N", "clocked_on": "CLK",
    # "next_state": "D"} (Liberty's ff group); empty for a combinational cell
    ff: dict[str, str] = field(default_factory=dict)
    # a scan flop's test_cell group (the kit's); None for none
    test_cell: CellTestView | None = None


# ---------------------------------------------------------------- JSON helpers
def to_json(obj: Any) -> Any:
    if is_dataclass(obj):
        return asdict(obj)
    if isinstance(obj, list):
        return [to_json(x) for x in obj]
    if isinstance(obj, dict):
        return {k: to_json(v) for k, v in obj.items()}
    return obj


def finite_json(x: Any) -> Any:
    """x with every non-finite float as its string ('nan', 'inf'): strict JSON."""
    if isinstance(x, float):
        return x if math.isfinite(x) else str(x)
    if isinstance(x, dict):
        return {k: finite_json(v) for k, v in x.items()}
    if isinstance(x, (list, tuple)):
        return [finite_json(v) for v in x]
    return x


def from_json(cls: Any, data: Any) -> Any:
    """Rebuild a record (or list/dict of records) from its JSON form."""
    origin = get_origin(cls)
    if origin in (typing.Union, types.UnionType):       # X | None
        if data is None:
            return None
        inner = [a for a in get_args(cls) if a is not type(None)]
        if len(inner) != 1:
            raise TypeError(f"cannot rebuild {cls}")
        return from_json(inner[0], data)
    if origin is list:
        (inner,) = get_args(cls)
        return [from_json(inner, x) for x in data]
    if origin is dict:
        _, inner = get_args(cls)
        return {k: from_json(inner, v) for k, v in data.items()}
    if is_dataclass(cls):
        hints = get_type_hints(cls)
        kwargs = {f.name: from_json(hints[f.name], data[f.name])
                  for f in fields(cls) if f.name in data}
        return cls(**kwargs)
    return data


def save(path: Path, obj: Any) -> None:
    """Write atomically, so a crash never leaves a half-written stage output."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_suffix(path.suffix + ".tmp")
    tmp.write_text(json.dumps(to_json(obj), indent=1, sort_keys=False) + "\n")
    tmp.replace(path)


def load(path: Path, cls: Any) -> Any:
    return from_json(cls, json.loads(Path(path).read_text()))


def shown(path: Path) -> str:
    """A path as a user typed it: relative to the working folder when inside it."""
    path = Path(path)
    try:
        return str(path.resolve().relative_to(Path.cwd().resolve()))
    except ValueError:
        return str(path)


def _run_folder(path: Path) -> Path:
    """The run folder holding a stage output: the nearest folder with a config.json."""
    for d in Path(path).resolve().parents:
        if (d / "config.json").is_file():
            return d
    return Path(path).resolve().parent.parent


def _why(exc: Exception) -> str:
    if isinstance(exc, KeyError):
        return f"no {exc.args[0]!r}" if exc.args else "a key is missing"
    return str(exc).splitlines()[0] if str(exc) else type(exc).__name__


def load_stage(path: Path, cls: Any, stage: str, run_dir: Path | None = None) -> Any:
    """Read a stage output as `cls`; missing or unreadable: StageOutputError (exit 2)
    naming the file and the stage to rerun. run_dir: the run folder (default: the
    nearest folder above `path` holding a config.json)."""
    path = Path(path)
    run = shown(run_dir if run_dir is not None else _run_folder(path))
    if not path.is_file():
        raise StageOutputError(f"{shown(path)} does not exist: run `wacor {stage} --run {run}`")
    try:
        return load(path, cls)
    except (OSError, UnicodeDecodeError, ValueError, KeyError, TypeError,
            AttributeError, IndexError) as exc:
        raise StageOutputError(f"{shown(path)} cannot be read ({_why(exc)}): rerun "
                               f"`wacor {stage} --force --run {run}`") from None
