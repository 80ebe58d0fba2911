"""The placed-and-routed path check's parameters (SDC values, the design record, flow
settings) and records (each arc, the path arrival, the report), its error, the walk
of the path's arcs, and the readers of OpenSTA's reports the records are filled from
(report_dcalc blocks and their timing groups, report_checks text).

The design itself is built by wacor.signoff.pathdesign from the cells the written
Liberty holds (issue 15: a cell that misses an accuracy gate is left out of it): path8's
stages whose cell is held, in path8's order, between two of the library's flops when it
holds one, so the path check runs on exactly what is written."""
from __future__ import annotations

import math
import re
from dataclasses import asdict, dataclass, field
from pathlib import Path
from typing import TYPE_CHECKING
from wacor.core import gates
from wacor.core.gates import GateResult
from wacor.core.records import finite_json
from wacor.core.errors import StepFailure

if TYPE_CHECKING:      # (pathfiles imports this module)
    from wacor.signoff.pathfiles import LibCellInfo, VInst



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
    """The design to place and route and the ports that carry the path. Built by
    wacor.signoff.pathdesign from the cells the Liberty holds (build_design /
    choose_design: path8's stages that are held, between two of the library's flops
    when it holds one); PathDesign() with no arguments is an empty record, for tool
    tests that never read a design.

    verilog_text: the design's Verilog (the path check writes it into its run folder:
    pathdesign.write_design); verilog: that file once written, or a file given as it
    is (verilog_text empty).
    case_values: every side-input port and the level set_case_analysis holds it at
    (so each arc's side state, and for xor2 / mux2 S its sense, is chosen there);
    seed_places: (inst, x_um, y_um) where each cell starts before detailed placement
    (FlowParams.seed_places, when given, overrides them).
    A register-to-register design names its clock port (the SDC's clock is real on
    it), its launch and capture flops; its startpoint is the launch flop's clock pin
    and its endpoint the capture flop's data pin ("inst/pin"). A port-to-port design
    leaves the three empty: startpoint and endpoint are ports."""
    verilog: Path = Path("path.v")
    top: str = ""
    startpoint: str = "din"
    endpoint: str = "dout"
    case_values: tuple[tuple[str, int], ...] = ()
    cells: tuple[str, ...] = ()
    power: str = "VPWR"
    ground: str = "VGND"
    seed_places: tuple = ()
    clock_port: str = ""
    launch: str = ""
    capture: str = ""
    library: str = "sky130_fd_sc_hd"   # its cells' library (the cell LEF P&R reads)
    verilog_text: str = field(default="", repr=False)

    @property
    def registered(self) -> bool:
        return bool(self.launch)


def path_arcs(ports: dict[str, str], insts: dict[str, VInst], libinfo: dict[str, LibCellInfo],
              design: PathDesign) -> list[tuple[str, str, str]]:
    """(inst, input pin, output pin) of every cell arc reachable from the startpoint
    through pins that are not held by case analysis. A register-to-register design
    starts with the launch flop's clock-to-output arc and walks from its output; a
    flop's data pin ends the walk (a timing check, not an arc)."""
    held = {p for p, _ in design.case_values}
    arcs = []
    frontier = [design.startpoint]
    if design.registered:
        launch = insts.get(design.launch)
        if launch is None or launch.cell not in libinfo or not libinfo[launch.cell].sequential:
            raise PathCheckError("netlist", design.verilog, "path",
                                 f"launch {design.launch} is not a flop of the Liberty")
        clk, q, _ = libinfo[launch.cell].clock_to_q()
        arcs.append((launch.name, clk, q))
        frontier = [launch.conns[q]]
    seen_nets = set()
    while frontier:
        net = frontier.pop(0)
        if net in seen_nets:
            continue
        seen_nets.add(net)
        for inst in sorted(insts.values(), key=lambda i: i.name):
            info = libinfo.get(inst.cell)
            if info is None:
                raise PathCheckError("netlist", design.verilog, "path",
                                     f"{inst.name}: cell {inst.cell} not in the Liberty cells")
            if info.sequential:
                continue
            for pin, n in inst.conns.items():
                if n != net or info.pins.get(pin, {}).get("direction") != "input":
                    continue
                for opin, attrs in info.pins.items():
                    if attrs.get("direction") == "output" and opin in inst.conns:
                        arcs.append((inst.name, pin, opin))
                        if inst.conns[opin] not in held:
                            frontier.append(inst.conns[opin])
    if len(arcs) <= int(design.registered):
        raise PathCheckError("netlist", design.verilog, "path",
                             f"no cell arc reachable from {design.startpoint}")
    return arcs


@dataclass(frozen=True)
class FlowParams:
    """Floorplan and routing choices (OpenROAD). Coordinates in um.

    The cells start spread along the die (seed_places: None = the design's own) and
    detailed_placement legalises them, so each path net carries some tens of um of
    wire; the path's ports sit on opposite die edges.
    """
    die_um: float = 100.0
    core_margin_um: float = 5.0
    density: float = 0.3
    pin_hor_layer: str = "met3"
    pin_ver_layer: str = "met2"
    min_layer: str = "met1"
    max_layer: str = "met4"
    fixed_pins: tuple = (("din", "met3", 0.0, 50.0), ("dout", "met3", 100.0, 50.0))
    seed_places: tuple | None = None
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
    when: str = ""               # the timing group's `when` (OpenSTA's cond; "" none)
    rc_load: list[str] = field(default_factory=list)      # ngspice lines: SPEF network
    lumped_load: list[str] = field(default_factory=list)  # ngspice lines: one C
    # The arc's timing group (THE ARC RULE): its sense, its sensitising side states
    # (from the Liberty function), each simulated; the gated spice value of each table
    # is the MAXIMUM over the states (as the Liberty's tables are).
    timing_sense: str = ""
    states: list[dict] = field(default_factory=list)   # {"side": {pin: 0/1}, delay_ns, slew_ns, ...}
    on_path: bool = False        # the design's own side levels sensitise this group
    own_state: dict[str, int] = field(default_factory=dict)   # those levels
    own_delay_ns: float = math.nan       # recorded: ngspice in the design's own state
    own_slew_ns: float = math.nan
    spice_delay_ns: float = math.nan     # gated: the SPEF RC network load, max over states
    spice_slew_ns: float = math.nan
    spice_delay_lumped_ns: float = math.nan   # recorded: the lumped total C (max over states)
    spice_slew_lumped_ns: float = math.nan
    delay_gate: GateResult | None = None
    slew_gate: GateResult | None = None

    @property
    def where(self) -> str:
        e = {"rise": "^", "fall": "v"}
        return (f"{self.inst} ({self.cell.split('__')[-1]}) "
                f"{self.from_pin}{e[self.in_edge]}->{self.to_pin}{e[self.out_edge]}"
                + (f" when {self.when}" if self.when else ""))

    @property
    def delay_err(self) -> float:
        return gates.relative_error(self.sta_delay_ns, self.spice_delay_ns)

    @property
    def own_vs_max_delay(self) -> float:
        """The design's own state against the latest state: own / max - 1 (<= 0)."""
        return gates.relative_error(self.own_delay_ns, self.spice_delay_ns)

    @property
    def own_vs_max_slew(self) -> float:
        return gates.relative_error(self.own_slew_ns, self.spice_slew_ns)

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
    # each stage of OpenSTA's deck: its side levels checked against the reported sense
    # (pathspice.check_deck_sides): {inst, arc, sense, deck, case, corrected, ok}
    stages: list[dict] = field(default_factory=list)
    corrections: list[str] = field(default_factory=list)   # side levels rewritten
    # a register launch: what the fixed deck does beyond OpenSTA's (the launch flop's
    # D initialising waveform, the measured clock edge, the capture flop, bare pin
    # caps) and the launch Q level measured just before the measured clock edge
    launch_fixes: list[str] = field(default_factory=list)
    launch_q_before_v: float = math.nan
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
    # the SDF round trip (wacor.signoff.sdf): every cell arc and sense read back
    # against OpenSTA's own values before write_sdf
    sdf_file: str = ""                # the project's SDF (edge-qualified IOPATHs)
    sdf_opensta_file: str = ""        # OpenSTA's own write_sdf output
    sdf_edge_qualified: list[str] = field(default_factory=list)  # IOPATH pairs rewritten
    sdf_arcs_compared: int = 0
    sdf_mismatch_lines: list[str] = field(default_factory=list)        # gated
    sdf_opensta_mismatch_lines: list[str] = field(default_factory=list)  # recorded
    # flops: the SDF's IOPATH / SETUP / HOLD / WIDTH line counts; each flop's
    # (posedge CLK) IOPATH, SETUP and HOLD lines missing (gated); what OpenSTA's default
    # analysis type reads of the checks (recorded: it puts a check's max on its min)
    sdf_line_counts: dict[str, int] = field(default_factory=dict)
    sdf_flop_missing: list[str] = field(default_factory=list)
    sdf_ocv_mismatch_lines: list[str] = field(default_factory=list)
    openroad_warning_lines: list[str] = field(default_factory=list)   # gated (not allowed)
    openroad_allowed_lines: list[str] = field(default_factory=list)   # OPENROAD_ALLOWED_WARNINGS
    # what a sign-off timing run (wacor.signoff.timing.signoff_timing) of the routed design needs
    top: str = ""
    routed_verilog: str = ""          # OpenROAD's write_verilog
    spef: str = ""                    # OpenRCX's write_spef (the corner's RC rules)
    sdc_file: str = ""                # the SDC the path was placed and timed with
    case_analysis: dict[str, int] = field(default_factory=dict)   # side-input port -> level
    clock_port: str = ""              # the clock's port ("": a virtual clock)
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
            a["own_vs_max_delay"] = rec.own_vs_max_delay
            a["own_vs_max_slew"] = rec.own_vs_max_slew
        if self.path is not None:
            d["path"]["err"] = self.path.err
        return finite_json(d)

    def summary(self) -> str:
        lines = [f"path check ({self.top}), corner {self.corner}: {'ok' if self.ok else 'MISS'}"]
        for a in self.arcs:
            own = (f"  own state {_levels(a.own_state)}: delay {a.own_vs_max_delay * 100:+.2f} %"
                   f" slew {a.own_vs_max_slew * 100:+.2f} % vs max" if a.on_path else
                   "  (group off the design's side levels)")
            lines.append(
                f"  {a.where:30s} {len(a.states)} state(s) load {a.load_pf * 1e3:7.3f} fF  delay sta "
                f"{a.sta_delay_ns * 1e3:8.3f} spice {a.spice_delay_ns * 1e3:8.3f} ps "
                f"({a.delay_err * 100:+6.2f} %)  slew sta {a.sta_slew_ns * 1e3:8.3f} spice "
                f"{a.spice_slew_ns * 1e3:8.3f} ps ({a.slew_err * 100:+6.2f} %)  [lumped C: delay "
                f"{gates.relative_error(a.sta_delay_ns, a.spice_delay_lumped_ns) * 100:+.2f} %]"
                + own)
        if self.path:
            p = self.path
            e = {"rise": "^", "fall": "v"}
            lines.append(f"  path {p.startpoint}{e[p.start_edge]}->{p.endpoint}{e[p.end_edge]}: "
                         f"sta {p.sta_arrival_ns * 1e3:.3f} ps spice {p.spice_arrival_ns * 1e3:.3f} ps"
                         f" ({p.err * 100:+.2f} %); deck side levels: "
                         f"{sum(s['ok'] for s in p.stages)}/{len(p.stages)} stages ok, "
                         f"{len(p.corrections)} corrected")
            lines += [f"    corrected: {c}" for c in p.corrections]
            lines += [f"    register launch: {c}" for c in p.launch_fixes]
            if p.launch_fixes:
                lines.append(f"    launch Q before the measured edge: {p.launch_q_before_v:.4g} V")
        lines.append(f"  SDF read-back: {len(self.sdf_warning_lines)} warning/error lines, "
                     f"{self.sdf_unannotated} unannotated arcs/checks, {len(self.sdf_mismatch_lines)}"
                     f" of {self.sdf_arcs_compared} edges off their delays ({len(self.sdf_edge_qualified)}"
                     f" IOPATH lines edge-qualified; OpenSTA's own SDF: "
                     f"{len(self.sdf_opensta_mismatch_lines)} edges off)")
        if self.sdf_line_counts.get("setup") or self.sdf_line_counts.get("hold"):
            lines.append(f"  SDF lines: {self.sdf_line_counts}; flop lines missing: "
                         f"{self.sdf_flop_missing or 'none'}; read in OpenSTA's default "
                         f"analysis type, {len(self.sdf_ocv_mismatch_lines)} check edges change "
                         f"(a check's max on its min)")
        n_cell = sum("ODB-0220" in ln for ln in self.openroad_allowed_lines)
        lines.append(f"  OpenROAD: {len(self.openroad_warning_lines)} warning line(s) outside the "
                     f"allow-list, {len(self.openroad_allowed_lines) - n_cell} allowed (tech LEF)"
                     + (f", {n_cell} allowed (cell LEF)" if n_cell else ""))
        lines.append("  timings: " + ", ".join(f"{k} {v:.2f} s" for k, v in self.timings_s.items()))
        for g in self.misses:
            lines.append(f"  {g}")
        return "\n".join(lines)


def _levels(side: dict[str, int]) -> str:
    return ",".join(f"{p}={v}" for p, v in sorted(side.items())) or "none"


# ------------------------------------------------------------------ OpenSTA's reports
def section(text: str, name: str) -> str:
    m = re.search(r"^WACOR_BEGIN " + re.escape(name) + r"\s*$(.*?)^WACOR_END\b", text,
                  re.M | re.S)
    if not m:
        raise ValueError(f"section {name!r} not in tool output")
    return m.group(1)


_DCALC_HEAD = re.compile(r"^(\w+) ([\^v]) -> (\w+) ([\^v])\s*$", re.M)


def parse_dcalc(text: str) -> list[dict]:
    """report_dcalc output -> one dict per (input edge -> output edge) block."""
    heads = list(_DCALC_HEAD.finditer(text))
    out = []
    for i, h in enumerate(heads):
        block = text[h.end(): heads[i + 1].start() if i + 1 < len(heads) else len(text)]
        pi = re.search(r"Pi model C2=([-\d.eE+]+) Rpi=([-\d.eE+]+) C1=([-\d.eE+]+), Ceff=([-\d.eE+]+)",
                       block)
        slews = re.findall(r"input_net_transition = ([-\d.eE+]+)", block)
        delay = re.search(r"^Delay = ([-\d.eE+]+)", block, re.M)
        slew = re.search(r"^Slew = ([-\d.eE+]+)", block, re.M)
        if not (pi and slews and delay and slew):
            raise ValueError(f"report_dcalc block {h.group(0)!r} not understood")
        edge = {"^": "rise", "v": "fall"}
        out.append(dict(from_pin=h.group(1), in_edge=edge[h.group(2)], to_pin=h.group(3),
                        out_edge=edge[h.group(4)], c2=float(pi.group(1)), rpi=float(pi.group(2)),
                        c1=float(pi.group(3)), ceff=float(pi.group(4)), input_slew=float(slews[0]),
                        delay=float(delay.group(1)), slew=float(slew.group(1))))
    return out


GROUP_DELAY_TOL_NS = 1.5e-6   # both printed to 6 decimals of a ns


def pair_dcalc_groups(blocks: list[dict], text: str, where: str) -> list[str]:
    """The `when` (OpenSTA's cond text, "" none) of each report_dcalc block, from the
    GROUP lines path_sta.tcl prints after it (one a timing arc, in report_dcalc's
    order). Each pair must agree on both edges and on the delay (GROUP_DELAY_TOL_NS):
    anything else is a named error, never a guess."""
    groups = []
    for line in text.splitlines():
        w = line.split()
        if w[:1] != ["GROUP"]:
            continue
        if len(w) != 5 or w[1] not in ("rise", "fall") or w[2] not in ("rise", "fall"):
            raise PathCheckError("OpenSTA", "path_sta.tcl", "groups", f"{where}: {line!r}")
        groups.append((w[1], w[2], "" if w[3] == "-" else w[3], float(w[4])))
    if len(groups) != len(blocks):
        raise PathCheckError("OpenSTA", "path_sta.tcl", "groups", f"{where}: "
                             f"{len(blocks)} report_dcalc blocks, {len(groups)} timing arcs")
    for b, (fe, te, cond, delay) in zip(blocks, groups):
        if (b["in_edge"], b["out_edge"]) != (fe, te) or \
                not abs(b["delay"] - delay) <= GROUP_DELAY_TOL_NS:
            raise PathCheckError("OpenSTA", "path_sta.tcl", "groups", f"{where}: block "
                                 f"{b['in_edge']}->{b['out_edge']} delay {b['delay']} is not "
                                 f"the group's {fe}->{te} (cond {cond or '-'}) delay {delay}")
    return [g[2] for g in groups]


def parse_path_text(text: str) -> tuple[float, list[tuple[str, str]]]:
    """report_checks text: the data arrival time and the (pin, edge) column."""
    m = re.search(r"^\s*([-\d.]+)\s+data arrival time", text, re.M)
    if not m:
        raise ValueError("no data arrival time in report_checks")
    pins = []
    for line in text[:m.start()].splitlines():
        pm = re.search(r"([\^v]) (\S+) \((?!ideal)", line)
        if pm and "external delay" not in line:
            pins.append((pm.group(2), {"^": "rise", "v": "fall"}[pm.group(1)]))
    return float(m.group(1)), pins
