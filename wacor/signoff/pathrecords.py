"""The placed-and-routed path check's parameters (SDC values, the design, flow
settings) and records (each arc, the path arrival, the report), and its error."""
from __future__ import annotations

import math
from dataclasses import asdict, dataclass, field
from pathlib import Path
from wacor.core import gates
from wacor.core.gates import GateResult
from wacor.core.records import finite_json
from wacor.core.errors import StepFailure


DESIGNS_DIR = Path(__file__).resolve().parent / "designs"


class PathCheckError(StepFailure):
    """A tool failed: names the tool, the script or deck, and the step."""


# ------------------------------------------------------------------ parameters
@dataclass(frozen=True)
class SdcValues:
    """What the spec gives the path's SDC (units in the names). No defaults: every
    value comes from spec/signoff.toml (`from_spec`) or is given in full."""
    clock_period_ns: float
    input_transition_ns: float
    output_load_pf: float
    input_delay_ns: float
    output_delay_ns: float
    clock_name: str

    @classmethod
    def from_spec(cls, spec) -> "SdcValues":
        """The values a wacor.signoff.sdc.Spec (spec/signoff.toml) gives the path."""
        return cls(clock_period_ns=spec.clock_period_ns,
                   input_transition_ns=spec.input_transition_ns,
                   output_load_pf=spec.output_load_pf, input_delay_ns=spec.input_delay_ns,
                   output_delay_ns=spec.output_delay_ns, clock_name=spec.clock_name)


@dataclass(frozen=True)
class PathDesign:
    """The design to place and route and the ports that carry the path."""
    verilog: Path = DESIGNS_DIR / "path6.v"
    top: str = "path6"
    startpoint: str = "din"
    endpoint: str = "dout"
    case_values: tuple[tuple[str, int], ...] = (("en_b", 1), ("en_c", 1))
    cells: tuple[str, ...] = ("sky130_fd_sc_hd__nand3_1", "sky130_fd_sc_hd__inv_8")
    power: str = "VPWR"
    ground: str = "VGND"


@dataclass(frozen=True)
class FlowParams:
    """Floorplan and routing choices (OpenROAD). Coordinates in um.

    The cells start spread along the die (seed_places) and detailed_placement
    legalises them, so each path net carries some tens of um of wire; the path's
    ports sit on opposite die edges.
    """
    die_um: float = 100.0
    core_margin_um: float = 5.0
    density: float = 0.3
    pin_hor_layer: str = "met3"
    pin_ver_layer: str = "met2"
    min_layer: str = "met1"
    max_layer: str = "met4"
    fixed_pins: tuple = (("din", "met3", 0.0, 50.0), ("dout", "met3", 100.0, 50.0))
    seed_places: tuple = (("u1", 15, 40), ("u2", 30, 60), ("u3", 45, 40),
                          ("u4", 60, 60), ("u5", 75, 40), ("u6", 85, 60))
    fill_cells: tuple[str, ...] = ()
    threads: int = 2
    site_w_um: float = 0.46   # unithd
    site_h_um: float = 2.72


# ------------------------------------------------------------------ records
@dataclass
class ArcCheck:
    """One cell arc: OpenSTA's report_dcalc against ngspice, same input slew and load."""
    inst: str
    cell: str
    from_pin: str
    to_pin: str
    in_edge: str                 # rise / fall at the input pin
    out_edge: str
    input_slew_ns: float         # OpenSTA's input_net_transition
    load_pf: float               # the net's total C (pins + wire [+ port load])
    wire_pf: float               # SPEF total of the output net (wire + coupling)
    pin_pf: float                # receivers' Liberty pin caps for out_edge (+ port load)
    sta_total_pf: float          # OpenSTA's pi model C1 + C2 (its total)
    sta_ceff_pf: float
    sta_rpi_ohm: float
    sta_delay_ns: float
    sta_slew_ns: float
    net: str = ""                # the output net
    rc_load: list[str] = field(default_factory=list)      # ngspice lines: SPEF network
    lumped_load: list[str] = field(default_factory=list)  # ngspice lines: one C
    spice_delay_ns: float = math.nan     # gated: the SPEF RC network load
    spice_slew_ns: float = math.nan
    spice_delay_lumped_ns: float = math.nan   # recorded: the lumped total C
    spice_slew_lumped_ns: float = math.nan
    delay_gate: GateResult | None = None
    slew_gate: GateResult | None = None

    @property
    def where(self) -> str:
        e = {"rise": "^", "fall": "v"}
        return (f"{self.inst} ({self.cell.split('__')[-1]}) "
                f"{self.from_pin}{e[self.in_edge]}->{self.to_pin}{e[self.out_edge]}")

    @property
    def delay_err(self) -> float:
        return gates.relative_error(self.sta_delay_ns, self.spice_delay_ns)

    @property
    def slew_err(self) -> float:
        return gates.relative_error(self.sta_slew_ns, self.spice_slew_ns)


@dataclass
class PathArrival:
    startpoint: str
    endpoint: str
    start_edge: str
    end_edge: str
    pins: list[str]
    sta_arrival_ns: float
    spice_arrival_ns: float = math.nan
    spice_end_slew_ns: float = math.nan
    sta_end_slew_ns: float = math.nan
    deck: str = ""
    gate: GateResult | None = None

    @property
    def err(self) -> float:
        return gates.relative_error(self.sta_arrival_ns, self.spice_arrival_ns)


@dataclass
class PathReport(gates.GatedReport):
    corner: str
    run_dir: str
    liberty: str
    models: str
    netlists: list[str]
    rc_rules: str
    sdc: dict
    arcs: list[ArcCheck] = field(default_factory=list)
    path: PathArrival | None = None
    sta_warning_lines: list[str] = field(default_factory=list)
    sdf_warning_lines: list[str] = field(default_factory=list)
    sdf_unannotated: int = -1
    openroad_warning_lines: list[str] = field(default_factory=list)   # gated (not allowed)
    openroad_allowed_lines: list[str] = field(default_factory=list)   # OPENROAD_ALLOWED_WARNINGS
    # what a sign-off timing run (wacor.signoff.timing.signoff_timing) of the routed design needs
    top: str = ""
    routed_verilog: str = ""          # OpenROAD's write_verilog
    spef: str = ""                    # OpenRCX's write_spef (the corner's RC rules)
    sdc_file: str = ""                # the SDC the path was placed and timed with
    case_analysis: dict[str, int] = field(default_factory=dict)   # side-input port -> level
    nets_pf: dict[str, float] = field(default_factory=dict)
    side_values: dict[str, int] = field(default_factory=dict)   # "u1/B" -> held level
    timings_s: dict[str, float] = field(default_factory=dict)
    gates: list[GateResult] = field(default_factory=list)

    def to_json(self) -> dict:
        d = asdict(self)
        d["ok"] = self.ok
        for a, rec in zip(d["arcs"], self.arcs):
            a.pop("rc_load", None)
            a.pop("lumped_load", None)
            a["where"] = rec.where
            a["delay_err"] = rec.delay_err
            a["slew_err"] = rec.slew_err
        if self.path is not None:
            d["path"]["err"] = self.path.err
        return finite_json(d)

    def summary(self) -> str:
        lines = [f"path check, corner {self.corner}: {'ok' if self.ok else 'MISS'}"]
        for a in self.arcs:
            lines.append(
                f"  {a.where:28s} load {a.load_pf * 1e3:7.3f} fF  delay sta {a.sta_delay_ns * 1e3:8.3f}"
                f" spice {a.spice_delay_ns * 1e3:8.3f} ps ({a.delay_err * 100:+6.2f} %)"
                f"  slew sta {a.sta_slew_ns * 1e3:8.3f} spice {a.spice_slew_ns * 1e3:8.3f} ps"
                f" ({a.slew_err * 100:+6.2f} %)  [lumped C: delay "
                f"{gates.relative_error(a.sta_delay_ns, a.spice_delay_lumped_ns) * 100:+.2f} %]")
        if self.path:
            p = self.path
            e = {"rise": "^", "fall": "v"}
            lines.append(f"  path {p.startpoint}{e[p.start_edge]}->{p.endpoint}{e[p.end_edge]}: "
                         f"sta {p.sta_arrival_ns * 1e3:.3f} ps spice {p.spice_arrival_ns * 1e3:.3f} ps"
                         f" ({p.err * 100:+.2f} %)")
        lines.append(f"  SDF read-back: {len(self.sdf_warning_lines)} warning/error lines, "
                     f"{self.sdf_unannotated} unannotated arcs")
        lines.append(f"  OpenROAD: {len(self.openroad_warning_lines)} warning line(s) outside the "
                     f"allow-list, {len(self.openroad_allowed_lines)} allowed (tech LEF)")
        lines.append("  timings: " + ", ".join(f"{k} {v:.2f} s" for k, v in self.timings_s.items()))
        for g in self.misses:
            lines.append(f"  {g}")
        return "\n".join(lines)
