"""Sign-off of a placed-and-routed path: OpenROAD P&R + extraction, OpenSTA against ngspice.

`check_path` runs, in `run_dir` (one corner):

1. OpenROAD (`wacor/flow/path_pnr.tcl`, plain Tcl): the six-stage path
   `wacor/designs/path6.v` (nand3_1 / inv_8, side inputs on ports held at 1) is
   floorplanned, placed, globally and detail routed and extracted with the RC rules
   the spec pairs with the corner; SPEF, DEF and the routed Verilog go to `pnr/`.
2. OpenSTA (`wacor/sta/path_sta.tcl`) reads the Liberty, the routed Verilog, the SPEF
   and the SDC (written by `wacor.sdc` from the spec), then
   * `report_dcalc` of every cell arc on the path (both edges). Each arc is simulated
     in ngspice (`wacor/decks/path_arcs.sp`) with the same input slew and the same
     load, held to `gates.point` for delay and output slew at the driver pin.
     The load is the output net AS THE SPEF DESCRIBES IT (its RC network, coupling caps
     grounded as OpenSTA grounds them, each receiver's Liberty pin cap for that edge at
     its pin node, the SDC load at an output port), built here from the SPEF and the
     Liberty, independently of OpenSTA. Why the network and not a lumped C: report_dcalc
     does not look the table up at the total C but at OpenSTA's effective C of that
     network (pi model + Ceff), so only the network is "the same load". The lumped total
     C is simulated too and recorded (`spice_*_lumped_ns`): on nets with little wire
     resistance the two agree, on the long output net (Rpi ~100 ohm) they differ by a
     few %, which is the part of the dcalc the lumped model would not see.
   * `write_path_spice` of the worst path; a copy with its 3.1.0 quirks fixed (shorts
     below 1e-3 ohm raised to 1e-3, `.temp` from the Liberty, the SDC endpoint load,
     a `.meas` of the arrival, no `.print`) runs in ngspice, held to `gates.path`.
   * `write_sdf` (after `read_spef`).
3. A fresh OpenSTA session (`wacor/sta/path_sdf_read.tcl`) reads the SDF back:
   Warning/Error lines and unannotated arcs are held to `gates.zero_count`.

OpenROAD: any line holding "error" (any case) stops the check (PathCheckError); every
line holding "warning" (any case) is held to zero (`openroad_warnings` gate), except the
documented allow-list OPENROAD_ALLOWED_WARNINGS (warnings the kit's technology LEF
itself causes, matched by message id and text).

Models and cell netlists are parameters (the fit stage's `models.lib.sp`, or a file
holding a `.lib ... tt` line; the extracted or plain netlists). Nothing from the kit is
copied into the repository; the run folder gets only what a tool needs.

Tool failures raise PathCheckError naming the tool, the script and the step. Gate misses
do not raise: they are listed in the report (`PathReport.gates`, `.misses`).

OpenSTA runs through wacor/sta.py's `run_script` (any Warning/Error line or a non-zero
exit raises StaError): the main session must be clean; the SDF read-back session's
Warning/Error lines are counted into a gate instead (`read_back_sdf`).

Derates: the spec's set_timing_derate is NOT applied here. This check compares delay
models (Liberty + SPEF in OpenSTA against transistor-level ngspice), so it uses
underated delays; derating belongs to the sign-off timing report
(wacor.timing.signoff_timing on the routed design this check leaves behind).
"""
from __future__ import annotations

import json
import math
import os
import re
import time
from dataclasses import asdict, dataclass, field
from pathlib import Path
from typing import Sequence

from wacor.core import gates
from wacor.core.gates import GateResult
from wacor.core.records import finite_json
from wacor.signoff.tools.sta import STA_DIR, StaError, noise_lines, preamble, run_script
from wacor.liberty.kitlib import LibHeader, read_kit_library
from wacor.core.spice import SpiceError, render, run_ngspice
from wacor.core.tool import run_logged
from concurrent.futures import ThreadPoolExecutor

DECKS_DIR = Path(__file__).resolve().parent / "decks"   # this package's deck templates

PKG = Path(__file__).resolve().parent
FLOW_DIR = PKG / "tools" / "flow"
DESIGNS_DIR = PKG / "designs"

# ngspice accuracy options for both decks (the transient step is set per deck)
SPICE_OPTIONS = "reltol=1e-4 abstol=1e-14 vntol=1e-7"
SHORT_MIN_OHM = 1e-3          # ngspice 45 stops on OpenSTA's 1e-4 ohm shorts (kit-facts)
# Hang guard for the P&R run (about 2 s): OpenROAD 26Q2 can deadlock while exiting
# after an RCX error (a double free in the RC model's destructor, then its SIGABRT
# handler waits on the allocator lock its own thread holds; 2 of 40 runs here).
OPENROAD_PNR_TIMEOUT_S = 180.0
ARC_STEP_PS = 0.1
ARC_MAX_STEP_PS = 0.5
ARC_T0_NS = 0.1               # quiet time before each input ramp



class PathCheckError(RuntimeError):
    """A tool failed: names the tool, the script or deck, and the step."""

    def __init__(self, tool: str, script: Path | str, step: str, detail: str):
        self.tool = tool
        self.script = str(script)
        self.step = step
        super().__init__(f"{tool} failed in step '{step}' ({script}): {detail}")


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
        """The values a wacor.sdc.Spec (spec/signoff.toml) gives the path."""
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
    # what a sign-off timing run (wacor.timing.signoff_timing) of the routed design needs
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




# ------------------------------------------------------------------ OpenROAD warnings
# Every OpenROAD warning line (any case) fails the path check, except the ones below:
# warnings that come from the kit's own technology LEF, matched by message id and
# text. One entry, measured on every run of path_pnr.tcl (2 lines per cut layer):
#
# DRT-0349 "LEF58_ENCLOSURE with no CUTCLASS is not supported. Skipping for layer L"
#   The sky130hd technology LEF (platform lef/sky130_fd_sc_hd.tlef) gives each cut
#   layer (mcon, via, via2, via3, via4) an ENCLOSURE BELOW and an ENCLOSURE ABOVE
#   rule; OpenROAD's database keeps them as LEF 5.8 cut-enclosure rules, and the
#   detailed router skips those that name no CUTCLASS, one line per rule. It is a
#   manufacturing (DRC) rule on how far metal must extend past a via cut. The router
#   still drops the LEF's own fixed VIA definitions, OpenRCX extracts the geometry
#   actually routed, and every delay, slew and capacitance downstream comes from that
#   SPEF: no timing figure depends on the skipped check. The layer named must be a
#   cut layer of the technology LEF read, so the same id about anything else fails.
OPENROAD_ALLOWED_WARNINGS: dict[str, tuple[str, str]] = {
    "DRT-0349": (r"LEF58_ENCLOSURE with no CUTCLASS is not supported\. "
                 r"Skipping for layer (?P<cut_layer>\S+)",
                 "tech LEF cut-layer ENCLOSURE rules the detailed router does not check "
                 "(DRC only; the SPEF is extracted from the routed geometry)"),
}
_OR_WARNING = re.compile(r"warning", re.IGNORECASE)
_OR_ERROR = re.compile(r"error", re.IGNORECASE)
_OR_TAGGED = re.compile(r"^\s*\[WARNING ([A-Z]+-\d+)\]\s*(.*?)\s*$")


def tech_lef_cut_layers(tech_lef: Path) -> set[str]:
    """The names of the CUT layers a technology LEF defines."""
    text = re.sub(r"#[^\n]*", "", Path(tech_lef).read_text())
    return {m.group(1) for m in re.finditer(r"^\s*LAYER\s+(\S+)\s*\n\s*TYPE\s+CUT\s*;",
                                            text, re.M)}


def openroad_warnings(text: str, cut_layers: set[str]) -> tuple[list[str], list[str]]:
    """(gated, allowed): every line holding "warning" (any case) that is not an
    OPENROAD_ALLOWED_WARNINGS entry about a cut layer in `cut_layers` is gated."""
    gated, allowed = [], []
    for ln in text.splitlines():
        if not _OR_WARNING.search(ln):
            continue
        m = _OR_TAGGED.match(ln)
        ok = False
        if m and m.group(1) in OPENROAD_ALLOWED_WARNINGS:
            mm = re.fullmatch(OPENROAD_ALLOWED_WARNINGS[m.group(1)][0], m.group(2))
            ok = bool(mm) and mm.group("cut_layer") in cut_layers
        (allowed if ok else gated).append(ln.strip())
    return gated, allowed


def openroad_gate(log: Path, tech_lef: Path, where: str
                  ) -> tuple[GateResult, list[str], list[str]]:
    """The OpenROAD log's warnings held to zero (the allow-list apart):
    (gate, gated lines, allowed lines)."""
    gated, allowed = openroad_warnings(Path(log).read_text(), tech_lef_cut_layers(tech_lef))
    gate = gates.zero_count(len(gated), "openroad_warnings",
                            f"{where} ({len(allowed)} allowed tech-LEF line(s))")
    return gate, gated, allowed


def platform_lefs(platform: Path) -> tuple[Path, Path]:
    """(technology LEF, merged cell LEF) of the sky130hd platform folder."""
    return (Path(platform) / "lef" / "sky130_fd_sc_hd.tlef",
            Path(platform) / "lef" / "sky130_fd_sc_hd_merged.lef")


# ------------------------------------------------------------------ tool runners
def problem_lines(text: str) -> list[str]:
    """Every Warning/Error line (any case) a tool printed (OpenSTA exits 0 on them)."""
    return [ln.strip() for ln in noise_lines(text)]


def _run_tool(cmd: list[str], cwd: Path, tool: str, script: Path, step: str,
              log_name: str, timeout_s: float = 600.0) -> str:
    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        run = run_logged(cmd, cwd, log_name, env=env, timeout_s=timeout_s)
    except FileNotFoundError:
        raise PathCheckError(tool, script, step, f"{cmd[0]} is not on PATH") from None
    if run.timed_out:  # the log streamed as the tool ran: the caller reads its step
        raise PathCheckError(tool, script, step, run.hang_detail())
    if run.returncode != 0:
        raise PathCheckError(tool, script, step,
                             f"exit code {run.returncode} (log {run.log_path}): {run.tail(6)}")
    return run.text


def _sta(script: Path, params: dict, work_dir: Path, step: str) -> str:
    """OpenSTA through wacor.sta.run_script; a failure becomes a PathCheckError naming
    the step. The script must reach its WACOR_DONE line."""
    try:
        run = run_script(script, params, work_dir)
    except StaError as exc:
        raise PathCheckError("OpenSTA", script, step, str(exc)) from None
    if "WACOR_DONE" not in run.output:
        raise PathCheckError("OpenSTA", script, step,
                             f"script did not finish (log {Path(work_dir) / 'sta.log'})")
    return run.output


def _section(text: str, name: str) -> str:
    m = re.search(r"^WACOR_BEGIN " + re.escape(name) + r"\s*$(.*?)^WACOR_END\b", text,
                  re.M | re.S)
    if not m:
        raise ValueError(f"section {name!r} not in tool output")
    return m.group(1)


# ------------------------------------------------------------------ file readers
def read_subckts(paths: Sequence[Path]) -> dict[str, list[str]]:
    """Every .subckt in the files: name -> its lines (continuations joined)."""
    subs: dict[str, list[str]] = {}
    for p in paths:
        cur: list[str] | None = None
        logical: list[str] = []
        for raw in Path(p).read_text().splitlines():
            if raw.startswith("+") and logical:
                logical[-1] += " " + raw[1:].strip()
            else:
                logical.append(raw.rstrip())
        for line in logical:
            w = line.split()
            if not w:
                continue
            head = w[0].lower()
            if head == ".subckt":
                if w[1] in subs:
                    raise PathCheckError("netlist", p, "cells",
                                         f".subckt {w[1]} is defined twice in {list(paths)}")
                cur = [line]
                subs[w[1]] = cur
                continue
            if cur is not None:
                cur.append(line)
                if head == ".ends":
                    cur = None
    return subs


def _instance_master(line: str) -> str | None:
    w = line.split()
    if not w or w[0][0].lower() != "x":
        return None
    names = [t for t in w[1:] if "=" not in t]
    return names[-1] if names else None


def subckt_closure(subs: dict[str, list[str]], names: Sequence[str]) -> list[str]:
    """names and every subckt they instantiate that the files define, callees first."""
    order: list[str] = []
    seen: set[str] = set()

    def visit(n: str) -> None:
        if n in seen:
            return
        seen.add(n)
        for line in subs[n][1:]:
            m = _instance_master(line)
            if m and m in subs:
                visit(m)
        order.append(n)

    for n in names:
        if n not in subs:
            raise PathCheckError("netlist", "-", "cells", f"no .subckt {n} in the cell netlists")
        visit(n)
    return order


def netlist_files(netlists: Path | str | Sequence[Path | str]) -> list[Path]:
    if isinstance(netlists, (str, Path)):
        netlists = [netlists]
    files: list[Path] = []
    for n in netlists:
        p = Path(n)
        if p.is_dir():
            files += sorted(q for q in p.iterdir() if q.suffix in (".sp", ".spice", ".cir"))
        elif p.exists():
            files.append(p)
        else:
            raise PathCheckError("netlist", p, "cells", "no such file or folder")
    if not files:
        raise PathCheckError("netlist", str(netlists), "cells", "no netlist files")
    return files


def write_cell_netlists(files: Sequence[Path], cells: Sequence[str], out_dir: Path
                        ) -> tuple[Path, Path, Path, dict[str, list[str]]]:
    """From the netlists, write into out_dir:
    cells.sp       the cells (and what they call) under their own names (arc decks);
    cells_core.sp  the same, each cell renamed wacor_core__<cell>;
    cells_wps.sp   one-line wrappers <cell> -> wacor_core__<cell> for write_path_spice.

    OpenSTA 3.1.0's subckt reader takes, for each X line, the last word of the NEXT
    line as a callee (kit-facts: it misreads the kit's file). A wrapper whose only X
    line is followed by `.ends <cell>` reads cleanly; the cores reach ngspice through
    the model file the deck includes. Returns the paths and each cell's port list."""
    subs = read_subckts(files)
    order = subckt_closure(subs, cells)
    plain, core, wraps = [], [], []
    ports: dict[str, list[str]] = {}
    for n in order:
        body = subs[n]
        plain.append("\n".join(body))
        if n in cells:
            p = body[0].split()[2:]
            ports[n] = p
            core.append("\n".join([f".subckt wacor_core__{n} {' '.join(p)}"] + body[1:]))
            wraps.append(f".subckt {n} {' '.join(p)}\n"
                         f"Xcore {' '.join(p)} wacor_core__{n}\n.ends {n}")
        else:
            core.append("\n".join(body))
    out_dir.mkdir(parents=True, exist_ok=True)
    src = ", ".join(str(f) for f in files)
    head = f"* written by wacor.pathcheck from {src}\n"
    p_plain = out_dir / "cells.sp"
    p_core = out_dir / "cells_core.sp"
    p_wrap = out_dir / "cells_wps.sp"
    p_plain.write_text(head + "\n\n".join(plain) + "\n")
    p_core.write_text(head + "\n\n".join(core) + "\n")
    p_wrap.write_text(head + "\n\n".join(wraps) + "\n")
    return p_plain, p_core, p_wrap, ports


@dataclass
class LibCellInfo:
    pins: dict[str, dict[str, str]]      # pin -> attrs (direction, function, caps)
    pg_pins: dict[str, str]              # pin -> pg_type


def read_liberty_cells(liberty: Path, cells: Sequence[str]) -> tuple[LibHeader, dict[str, LibCellInfo]]:
    lib = read_kit_library(liberty, list(cells))
    info = {c: LibCellInfo(pins={n: dict(p.attrs) for n, p in lib.cells[c].pins.items()},
                           pg_pins=dict(lib.cells[c].pg_pins)) for c in cells}
    return lib.header, info


def pin_cap_pf(info: LibCellInfo, pin: str, edge: str, header: LibHeader) -> float:
    a = info.pins[pin]
    v = a.get(f"{edge}_capacitance", a.get("capacitance"))
    if v is None:
        raise PathCheckError("liberty", "-", "pin caps", f"pin {pin} has no capacitance")
    return float(v) * header.cap_scale_f() / 1e-12


@dataclass
class SpefNet:
    """One D_NET, names through the NAME_MAP ('u1:Y' for a pin, 'n1:10' inside)."""
    name: str
    total_pf: float
    conns: list[tuple[str, str]]                  # (node, I/O/B)
    ground_caps: list[tuple[str, float]]          # (node, pF)
    coupling_caps: list[tuple[str, str, float]]   # (node here, node elsewhere, pF)
    res: list[tuple[str, str, float]]             # (node, node, ohm)

    def cap_sum_pf(self) -> float:
        return sum(c for _, c in self.ground_caps) + sum(c for _, _, c in self.coupling_caps)


def read_spef(spef: Path) -> dict[str, SpefNet]:
    """The D_NETs of a SPEF file (capacitance in pF, resistance in ohm)."""
    name_map: dict[str, str] = {}
    c_scale = 1.0
    r_scale = 1.0
    nets: dict[str, SpefNet] = {}
    section = ""
    cur: SpefNet | None = None

    def name(tok: str) -> str:
        # *12:A -> u3:A ; *5:10 -> n1:10 ; *5 -> n1 ; din -> din
        base, sep, rest = tok.partition(":")
        return name_map.get(base, base) + sep + rest

    for line in Path(spef).read_text().splitlines():
        w = line.split()
        if not w or w[0].startswith("//"):
            continue
        if w[0] == "*C_UNIT":
            c_scale = float(w[1]) * {"PF": 1.0, "FF": 1e-3, "NF": 1e3}[w[2].upper()]
        elif w[0] == "*R_UNIT":
            r_scale = float(w[1]) * {"OHM": 1.0, "KOHM": 1e3}[w[2].upper()]
        elif w[0] == "*NAME_MAP":
            section = "*NAME_MAP"
        elif w[0] == "*D_NET":
            cur = SpefNet(name(w[1]), float(w[2]) * c_scale, [], [], [], [])
            nets[cur.name] = cur
            section = "*D_NET"
        elif w[0] in ("*CONN", "*CAP", "*RES"):
            section = w[0]
        elif w[0] == "*END":
            cur = None
            section = ""
        elif w[0] in ("*PORTS", "*POWER_NETS", "*GROUND_NETS"):
            section = w[0]
        elif section == "*NAME_MAP" and w[0].startswith("*") and w[0][1:].isdigit():
            name_map[w[0]] = w[1]
        elif cur is not None and section == "*CONN" and w[0] in ("*P", "*I"):
            cur.conns.append((name(w[1]), w[2]))
        elif cur is not None and section == "*CAP" and len(w) == 3:
            cur.ground_caps.append((name(w[1]), float(w[2]) * c_scale))
        elif cur is not None and section == "*CAP" and len(w) == 4:
            cur.coupling_caps.append((name(w[1]), name(w[2]), float(w[3]) * c_scale))
        elif cur is not None and section == "*RES" and len(w) == 4:
            cur.res.append((name(w[1]), name(w[2]), float(w[3]) * r_scale))
    for n in nets.values():
        if abs(n.cap_sum_pf() - n.total_pf) > 1e-6 * max(1.0, n.total_pf) + 1e-9:
            raise PathCheckError("SPEF", spef, "read", f"net {n.name}: caps sum to "
                                 f"{n.cap_sum_pf():.6g} pF, D_NET says {n.total_pf:.6g}")
    return nets


def load_network(net: SpefNet, driver: str, pin_caps: dict[str, float], port_load_pf: float,
                 with_wire: bool = True, lumped: bool = False) -> list[str]:
    """ngspice lines of an output net's load as seen from the driver pin (node `out`).

    lumped=False: the SPEF RC network, coupling caps grounded on their own side (as
    OpenSTA does), each receiver's Liberty pin cap at its pin node, the SDC load at the
    port node. lumped=True: one capacitor of the same total. with_wire=False drops the
    wire (and coupling) capacitance: the planted "no wire cap" fault.
    pin_caps: receiver node ('u2:A') -> pF; port_load_pf goes on the net's output port.
    """
    wire = net.cap_sum_pf() if with_wire else 0.0
    ports_out = [n for n, d in net.conns if ":" not in n and d in ("O", "B")]
    total = wire + sum(pin_caps.values()) + port_load_pf * len(ports_out)
    if lumped:
        return [f"cload out 0 {total:.9g}p"]
    nodes: dict[str, str] = {driver: "out"}

    def node(n: str) -> str:
        if n not in nodes:
            nodes[n] = f"w{len(nodes)}_{_node(n)}"
        return nodes[n]

    lines = []
    for k, (a, b, r) in enumerate(net.res):
        lines.append(f"rw{k} {node(a)} {node(b)} {max(r, SHORT_MIN_OHM):.9g}")
    if with_wire:
        for k, (a, c) in enumerate(net.ground_caps):
            if c > 0:
                lines.append(f"cw{k} {node(a)} 0 {c:.9g}p")
        own = ({net.name} | {n for n, _ in net.conns} | {n for n, _ in net.ground_caps}
               | {x for a, b, _ in net.res for x in (a, b)})
        for k, (a, b, c) in enumerate(net.coupling_caps):
            here = [x for x in (a, b) if x in own or x.split(":")[0] == net.name]
            if len(here) != 1:
                raise PathCheckError("SPEF", net.name, "load network",
                                     f"coupling cap {a} {b}: cannot tell which side is this net")
            if c > 0:
                lines.append(f"cx{k} {node(here[0])} 0 {c:.9g}p")
    for k, (pin, c) in enumerate(sorted(pin_caps.items())):
        lines.append(f"cpin{k} {node(pin)} 0 {c:.9g}p")
    for k, p in enumerate(ports_out):
        lines.append(f"cport{k} {node(p)} 0 {port_load_pf:.9g}p")
    if not net.res and len(nodes) > 1:
        raise PathCheckError("SPEF", net.name, "load network", "capacitance on nodes with no "
                             "resistor to the driver")
    return lines


@dataclass
class VInst:
    name: str
    cell: str
    conns: dict[str, str]        # pin -> net


def read_verilog_netlist(path: Path) -> tuple[dict[str, str], dict[str, VInst]]:
    """Ports (name -> input/output) and instances of a flat structural Verilog file."""
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", Path(path).read_text(), flags=re.S)
    ports: dict[str, str] = {}
    for m in re.finditer(r"\b(input|output)\s+([^;]+);", text):
        for n in m.group(2).split(","):
            ports[n.strip()] = m.group(1)
    insts: dict[str, VInst] = {}
    for m in re.finditer(r"\b(sky130_\w+)\s+(\w+)\s*\((.*?)\)\s*;", text, re.S):
        conns = {a: b.strip() for a, b in re.findall(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)", m.group(3))}
        insts[m.group(2)] = VInst(m.group(2), m.group(1), conns)
    return ports, insts


def _lib_eval(function: str, values: dict[str, int]) -> int:
    """Evaluate a Liberty boolean function (! ' & * | + ^ and juxtaposition)."""
    expr = function.replace('"', "").strip()
    # postfix ' (negation) -> prefix !
    expr = re.sub(r"(\w+)'", r"!\1", expr)
    toks = re.findall(r"\w+|[!&*|+^()]", expr)
    py = []
    prev_operand = False
    for t in toks:
        is_operand = t == "(" or t == "!" or re.fullmatch(r"\w+", t) is not None
        if prev_operand and is_operand:
            py.append(" and ")                       # juxtaposition = AND
        if t in ("&", "*"):
            py.append(" and ")
        elif t in ("|", "+"):
            py.append(" or ")
        elif t == "^":
            py.append(" ^ ")
        elif t == "!":
            py.append(" not ")
        elif t in "()":
            py.append(t)
        elif t in ("0", "1"):
            py.append(t)
        else:
            if t not in values:
                raise ValueError(f"function {function!r}: no value for {t}")
            py.append(str(int(values[t])))
        prev_operand = t not in ("&", "*", "|", "+", "^", "!", "(")
    return int(bool(eval("".join(py), {"__builtins__": {}}, {})))


# ------------------------------------------------------------------ steps
def _snap(x: float, pitch: float) -> float:
    return round(round(x / pitch) * pitch, 4)


def place_and_route(out_dir: Path, liberty: Path, rc_rules: Path, sdc: Path,
                    design: PathDesign, flow: FlowParams, platform: Path) -> dict[str, float]:
    """OpenROAD: floorplan, place, route, extract. Returns step wall times (s)."""
    out_dir.mkdir(parents=True, exist_ok=True)
    tech_lef, cell_lef = platform_lefs(platform)
    for p in (tech_lef, cell_lef, rc_rules, liberty):
        if not Path(p).exists():
            raise PathCheckError("OpenROAD", FLOW_DIR / "path_pnr.tcl", "inputs", f"missing {p}")
    # core area on the site grid (so OpenROAD does not snap it with a warning)
    m_x = _snap(flow.core_margin_um, flow.site_w_um)
    m_y = _snap(flow.core_margin_um, flow.site_h_um)
    script = FLOW_DIR / "path_pnr.tcl"
    params = {
        "tech_lef": tech_lef, "cell_lef": cell_lef, "liberty": Path(liberty).resolve(),
        "verilog": design.verilog, "top": design.top, "sdc": sdc.resolve(),
        "rc_rules": Path(rc_rules).resolve(), "out_dir": out_dir.resolve(),
        "die_um": flow.die_um,
        "core_llx": m_x, "core_lly": m_y,
        "core_urx": _snap(flow.die_um - flow.core_margin_um - flow.site_w_um / 2, flow.site_w_um),
        "core_ury": m_y + flow.site_h_um * math.floor((flow.die_um - 2 * m_y) / flow.site_h_um),
        "density": flow.density, "pin_hor_layer": flow.pin_hor_layer,
        "pin_ver_layer": flow.pin_ver_layer, "min_layer": flow.min_layer,
        "max_layer": flow.max_layer, "fill_cells": list(flow.fill_cells),
        "fixed_pins": [x for t in flow.fixed_pins for x in t],
        "seed_places": [x for t in flow.seed_places for x in t],
    }
    driver = out_dir / "pnr_driver.tcl"
    driver.write_text(preamble({k: (str(v) if isinstance(v, Path) else v)
                                for k, v in params.items()})
                      + f"source {{{script}}}\n")
    t0 = time.monotonic()
    try:
        out = _run_tool(["openroad", "-no_init", "-no_splash", "-exit", "-threads",
                         str(flow.threads), driver.name], out_dir, "OpenROAD", script,
                        "place-and-route", "openroad.log", timeout_s=OPENROAD_PNR_TIMEOUT_S)
    except PathCheckError as exc:
        # name the step the script had reached (its WACOR_STEP lines)
        log = out_dir / "openroad.log"
        reached = re.findall(r"^WACOR_STEP (\w+)", log.read_text(), re.M) if log.exists() else []
        step = reached[-1] if reached else "start"
        raise PathCheckError("OpenROAD", script, step, str(exc).split(": ", 1)[-1]) from None
    wall = time.monotonic() - t0
    # any line holding "error" (any case) stops the step; warnings are gated by the
    # caller (openroad_gate)
    errors = [ln.strip() for ln in out.splitlines() if _OR_ERROR.search(ln)]
    if errors:
        raise PathCheckError("OpenROAD", script, "place-and-route", "; ".join(errors[:5]))
    steps = [(m.group(1), int(m.group(2)))
             for m in re.finditer(r"^WACOR_STEP (\w+) (\d+)", out, re.M)]
    names = [s for s, _ in steps]
    if "done" not in names:
        raise PathCheckError("OpenROAD", script, names[-1] if names else "read",
                             f"script stopped (log {out_dir / 'openroad.log'})")
    times = {"pnr_wall": wall}
    for (a, ta), (_, tb) in zip(steps, steps[1:]):
        times[f"or_{a}"] = (tb - ta) / 1000.0
    for f in (f"{design.top}.spef", f"{design.top}.def", f"{design.top}_routed.v"):
        if not (out_dir / f).exists():
            raise PathCheckError("OpenROAD", script, "write", f"{f} was not written")
    return times


def write_sdc(path: Path, sdc: SdcValues, design: PathDesign, spec) -> Path:
    """The path's SDC, written by wacor.sdc from the spec: the same writer, and so the
    same values, as every other sign-off step (`sdc` is what the spec gives the path)."""
    from wacor.signoff.sdc import write_sdc as spec_write_sdc
    if SdcValues.from_spec(spec) != sdc:
        raise ValueError("the path's SDC values must be the spec's")
    ports, _ = read_verilog_netlist(design.verilog)
    inputs = [p for p, d in ports.items() if d == "input"]
    outputs = [p for p, d in ports.items() if d == "output"]
    return spec_write_sdc(spec, path, inputs, outputs, case_analysis=dict(design.case_values))


def path_arcs(ports: dict[str, str], insts: dict[str, VInst], libinfo: dict[str, LibCellInfo],
              design: PathDesign) -> list[tuple[str, str, str]]:
    """(inst, input pin, output pin) of every cell arc reachable from the startpoint
    through pins that are not held by case analysis."""
    held = {p for p, _ in design.case_values}
    arcs = []
    frontier = [design.startpoint]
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
            for pin, n in inst.conns.items():
                if n != net or info.pins.get(pin, {}).get("direction") != "input":
                    continue
                for opin, attrs in info.pins.items():
                    if attrs.get("direction") == "output" and opin in inst.conns:
                        arcs.append((inst.name, pin, opin))
                        if inst.conns[opin] not in held:
                            frontier.append(inst.conns[opin])
    if not arcs:
        raise PathCheckError("netlist", design.verilog, "path",
                             f"no cell arc reachable from {design.startpoint}")
    return arcs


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


# ------------------------------------------------------------------ ngspice: arcs
@dataclass(frozen=True)
class Thresholds:
    """The header's trip points as this check's ngspice decks use them. Kept apart from
    wacor.char.Thresholds on purpose: the tables were built with char's, so measuring
    with the same code here would hide an error in it."""
    vdd_v: float
    temp_c: float
    in_rise: float
    in_fall: float
    out_rise: float
    out_fall: float
    slew_lo_rise: float
    slew_hi_rise: float
    slew_lo_fall: float
    slew_hi_fall: float
    derate: float
    time_scale_ns: float     # Liberty time unit in ns

    @classmethod
    def from_header(cls, h: LibHeader) -> "Thresholds":
        temp = float(h.attrs.get("nom_temperature", h.temp_c))
        return cls(vdd_v=h.vdd_v, temp_c=temp,
                   in_rise=h.num("input_threshold_pct_rise") / 100,
                   in_fall=h.num("input_threshold_pct_fall") / 100,
                   out_rise=h.num("output_threshold_pct_rise") / 100,
                   out_fall=h.num("output_threshold_pct_fall") / 100,
                   slew_lo_rise=h.num("slew_lower_threshold_pct_rise") / 100,
                   slew_hi_rise=h.num("slew_upper_threshold_pct_rise") / 100,
                   slew_lo_fall=h.num("slew_lower_threshold_pct_fall") / 100,
                   slew_hi_fall=h.num("slew_upper_threshold_pct_fall") / 100,
                   derate=h.num("slew_derate_from_library"),
                   time_scale_ns=h.time_scale_s() / 1e-9)

    def ramp_ns(self, slew_ns: float, edge: str) -> float:
        """0-100 % time of a linear ramp whose Liberty slew is slew_ns."""
        lo, hi = ((self.slew_lo_rise, self.slew_hi_rise) if edge == "rise"
                  else (self.slew_lo_fall, self.slew_hi_fall))
        return slew_ns * self.derate / (hi - lo)


def _node(s: str) -> str:
    return re.sub(r"[^A-Za-z0-9_]", "_", s)


def arc_deck_text(i: int, a: ArcCheck, load: list[str], models: Path, cells_sp: Path,
                  ports: list[str], info: LibCellInfo, side_values: dict[tuple[str, str], int],
                  th: Thresholds, corner: str) -> str:
    """The ngspice deck of one arc: its cell, a linear input ramp with the arc's input
    slew, the load `load` (spice lines hanging on node `out`, the driver pin), and .meas
    of delay (d) and output slew (s) at the driver pin."""
    nodes = []
    for p in ports:
        pg = info.pg_pins.get(p)
        if pg in ("primary_power", "backup_power", "nwell"):
            nodes.append("wacor_vdd")
        elif pg in ("primary_ground", "backup_ground", "pwell"):
            nodes.append("wacor_vss")
        elif p == a.from_pin:
            nodes.append("in")
        elif p == a.to_pin:
            nodes.append("out")
        elif info.pins.get(p, {}).get("direction") == "input":
            nodes.append("wacor_vdd" if side_values[(a.inst, p)] else "wacor_vss")
        elif info.pins.get(p, {}).get("direction") == "output":
            nodes.append(f"open_{_node(p)}")
        else:
            raise PathCheckError("netlist", cells_sp, "arc deck",
                                 f"{a.cell}: subckt port {p} is not a Liberty pin")
    ramp = th.ramp_ns(a.input_slew_ns, a.in_edge)
    v0, v1 = (0.0, th.vdd_v) if a.in_edge == "rise" else (th.vdd_v, 0.0)
    t0 = ARC_T0_NS
    vin = th.vdd_v * (th.in_rise if a.in_edge == "rise" else th.in_fall)
    vout = th.vdd_v * (th.out_rise if a.out_edge == "rise" else th.out_fall)
    if a.out_edge == "rise":
        s_trig, s_targ = th.vdd_v * th.slew_lo_rise, th.vdd_v * th.slew_hi_rise
    else:
        s_trig, s_targ = th.vdd_v * th.slew_hi_fall, th.vdd_v * th.slew_lo_fall
    # long enough for any answer within a factor of several of OpenSTA's
    tstop = t0 + ramp + max(1.0, 8 * (a.sta_delay_ns + a.sta_slew_ns))
    return render(DECKS_DIR / "path_arcs.sp", corner=corner, models=Path(models).resolve(),
                  cells=Path(cells_sp).resolve(), temp_c=th.temp_c, options=SPICE_OPTIONS,
                  vdd_v=th.vdd_v, arc_index=i,
                  arc_comment=(f"{a.where}, input slew {a.input_slew_ns:.6g} ns, net {a.net} "
                               f"total {a.load_pf:.6g} pF (pins {a.pin_pf:.6g} + wire "
                               f"{a.wire_pf:.6g})"),
                  v0=v0, v1=v1, t0=t0, t_end=f"{t0 + ramp:.9g}", nodes=" ".join(nodes),
                  cell=a.cell, load="\n".join(load), step_ps=ARC_STEP_PS,
                  tstop_ns=f"{tstop:.6g}", max_step_ps=ARC_MAX_STEP_PS,
                  v_in_th=f"{vin:.6g}", v_out_th=f"{vout:.6g}", in_edge=a.in_edge,
                  out_edge=a.out_edge, s_trig=f"{s_trig:.6g}", s_targ=f"{s_targ:.6g}")


def simulate_arcs(arcs: list[ArcCheck], loads: list[list[str]], deck_dir: Path, models: Path,
                  cells_sp: Path, ports: dict[str, list[str]], libinfo: dict[str, LibCellInfo],
                  side_values: dict[tuple[str, str], int], th: Thresholds, corner: str,
                  workers: int = 2) -> list[tuple[float, float]]:
    """One ngspice run per arc (each its own deck and adaptive step), `workers` at a
    time, arc k loaded by loads[k]; returns (delay ns, slew ns) per arc. A failed or
    unmeasured run raises SpiceError naming the deck and the arc."""
    if len(loads) != len(arcs):
        raise ValueError("one load per arc")
    deck_dir = Path(deck_dir)
    deck_dir.mkdir(parents=True, exist_ok=True)
    decks = []
    for i, a in enumerate(arcs):
        d = deck_dir / f"arc{i:02d}_{_node(a.inst)}_{a.from_pin}{a.in_edge}.sp"
        d.write_text(arc_deck_text(i, a, loads[i], models, cells_sp, ports[a.cell],
                                   libinfo[a.cell], side_values, th, corner))
        decks.append(d)

    def one(k: int) -> tuple[float, float]:
        a = arcs[k]
        point = f"{corner}: arc {a.where}, slew {a.input_slew_ns:.4g} ns, load {a.load_pf:.4g} pF"
        out = run_ngspice(decks[k], point=point)
        vals = _measures(out)
        if "d" not in vals or "s" not in vals:
            raise SpiceError(decks[k], point, "measurement missing")
        return vals["d"] / 1e-9, vals["s"] / 1e-9 / th.derate

    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        return list(pool.map(one, range(len(arcs))))


def _measures(out: str) -> dict[str, float]:
    vals = {}
    for m in re.finditer(r"^(\w+)\s*=\s*([-+\d.eE]+)\s+targ", out, re.M):
        vals[m.group(1).lower()] = float(m.group(2))
    return vals   # a failed .meas is simply absent: the caller raises SpiceError


# ------------------------------------------------------------------ ngspice: path
def path_measures(out: str, deck: Path, point: str) -> tuple[float, float]:
    """(arrival s, endpoint slew s) from the fixed path deck's ngspice output; a
    failed or missing .meas of either raises SpiceError naming the deck and point."""
    vals = _measures(out)
    for name, what in (("wacor_arrival", "arrival"), ("wacor_end_slew", "endpoint slew")):
        if name not in vals:
            raise SpiceError(deck, point, f"no {what} measured (.meas {name} failed or absent)")
    return vals["wacor_arrival"], vals["wacor_end_slew"]


def fix_path_deck(src: Path, dst: Path, *, temp_c: float, startpoint: str, endpoint: str,
                  start_edge: str, end_edge: str, endpoint_load_pf: float,
                  th: Thresholds) -> Path:
    """A copy of OpenSTA's deck with its quirks fixed (see the module doc)."""
    text = Path(src).read_text()
    lines = text.splitlines()
    out = []
    skip_print = False
    for line in lines:
        w = line.split()
        if skip_print:
            if line.startswith("+"):
                continue
            skip_print = False
        if w and w[0].lower() == ".print":
            skip_print = True
            continue
        if w and w[0][0] in "rR" and len(w) == 4:
            try:
                r = float(w[3])
            except ValueError:
                r = None
            if r is not None and r < SHORT_MIN_OHM:
                line = f"{w[0]} {w[1]} {w[2]} {SHORT_MIN_OHM:g}"
        if w and w[0].lower() == ".end":
            continue
        out.append(line)
    vin = th.vdd_v * (th.in_rise if start_edge == "rise" else th.in_fall)
    vout = th.vdd_v * (th.out_rise if end_edge == "rise" else th.out_fall)
    if end_edge == "rise":
        s_trig, s_targ = th.vdd_v * th.slew_lo_rise, th.vdd_v * th.slew_hi_rise
    else:
        s_trig, s_targ = th.vdd_v * th.slew_hi_fall, th.vdd_v * th.slew_lo_fall
    out.append(render(DECKS_DIR / "path_fix.sp", temp_c=temp_c, options=SPICE_OPTIONS,
                      endpoint=endpoint, endpoint_load_pf=f"{endpoint_load_pf:.9g}",
                      startpoint=startpoint, start_edge=start_edge, end_edge=end_edge,
                      vth_in_v=f"{vin:.6g}", vth_out_v=f"{vout:.6g}",
                      slew_trig_v=f"{s_trig:.6g}", slew_targ_v=f"{s_targ:.6g}"))
    out.append(".end")
    dst.write_text("\n".join(out) + "\n")
    return dst


# ------------------------------------------------------------------ the check
def default_platform() -> Path:
    """$FLOW_HOME/platforms/sky130hd (scripts/check_tools.sh checks FLOW_HOME)."""
    home = os.environ.get("FLOW_HOME")
    if not home:
        raise PathCheckError("OpenROAD", FLOW_DIR / "path_pnr.tcl", "inputs",
                             "FLOW_HOME is not set: it must name the OpenROAD flow folder "
                             "holding platforms/sky130hd (see scripts/check_tools.sh)")
    p = Path(home) / "platforms" / "sky130hd"
    if not p.is_dir():
        raise PathCheckError("OpenROAD", FLOW_DIR / "path_pnr.tcl", "inputs",
                             f"FLOW_HOME={home}: no platform folder {p}")
    return p


def check_path(run_dir: Path | str, liberty: Path | str, models_include: Path | str,
               netlists: Path | str | Sequence[Path | str], rc_rules: Path | str,
               corner: str, spec: "Spec | None" = None, *,
               design: PathDesign = PathDesign(), flow: FlowParams = FlowParams(),
               platform: Path | None = None) -> PathReport:
    """The placed-and-routed path check for one corner (see the module doc).

    run_dir: the corner's folder (created); liberty: the corner's Liberty;
    models_include: a spice file both ngspice decks `.include` (a model deck, or a
    file holding a `.lib ... <corner>` line); netlists: the cell netlist file(s) or a
    folder of them; rc_rules: the OpenRCX rules the spec pairs with the corner
    (spec.rc_rules(corner)); spec: the wacor.sdc.Spec the SDC is written from by
    wacor.sdc (None loads spec/signoff.toml).
    Writes run_dir/report.json; returns the PathReport (gate misses do not raise).
    The report names what a sign-off timing run of the routed design needs
    (`top`, `routed_verilog`, `spef`, `case_analysis`; see wacor.timing).
    """
    t_all = time.monotonic()
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    liberty, models_include, rc_rules = (Path(p).resolve() for p in (liberty, models_include, rc_rules))
    for p, what in ((liberty, "Liberty"), (models_include, "models"), (rc_rules, "RC rules")):
        if not p.exists():
            raise PathCheckError("inputs", p, "inputs", f"{what} file does not exist")
    if spec is None:
        from wacor.signoff.sdc import load_spec
        spec = load_spec()
    sdc_values = SdcValues.from_spec(spec)
    platform = Path(platform) if platform else default_platform()
    files = netlist_files(netlists)
    report = PathReport(corner=corner, run_dir=str(run_dir), liberty=str(liberty),
                        models=str(models_include), netlists=[str(f) for f in files],
                        rc_rules=str(rc_rules), sdc=asdict(sdc_values))
    tm = report.timings_s

    header, libinfo = read_liberty_cells(liberty, design.cells)
    th = Thresholds.from_header(header)
    if abs(th.time_scale_ns - 1.0) > 1e-12:
        raise PathCheckError("liberty", liberty, "header", f"time unit {header.attrs['time_unit']}: "
                             "the SDC and report parsing here assume 1ns")

    # 1. place, route, extract
    pnr = run_dir / "pnr"
    sdc = write_sdc(run_dir / "sta" / f"{design.top}.sdc", sdc_values, design, spec)
    tm.update(place_and_route(pnr, liberty, rc_rules, sdc, design, flow, platform))
    or_gate, report.openroad_warning_lines, report.openroad_allowed_lines = openroad_gate(
        pnr / "openroad.log", platform_lefs(platform)[0], f"{corner}: OpenROAD place-and-route")
    report.gates.append(or_gate)
    spef = pnr / f"{design.top}.spef"
    routed_v = pnr / f"{design.top}_routed.v"
    report.top, report.routed_verilog, report.spef = design.top, str(routed_v), str(spef)
    report.sdc_file = str(sdc)
    report.case_analysis = dict(design.case_values)

    # netlists for ngspice and write_path_spice
    spice_dir = run_dir / "spice"
    cells_sp, cells_core, cells_wps, sub_ports = write_cell_netlists(files, design.cells, spice_dir)
    wps_models = spice_dir / "path_models.sp"
    wps_models.write_text(f"* written by wacor.pathcheck: models + renamed cell cores\n"
                          f".include \"{models_include}\"\n.include \"{cells_core}\"\n")

    # 2. OpenSTA
    ports, insts = read_verilog_netlist(routed_v)
    arcs_spec = path_arcs(ports, insts, libinfo, design)
    sta_dir = run_dir / "sta"
    wps_dir = spice_dir / "wps"
    wps_dir.mkdir(parents=True, exist_ok=True)
    for old in wps_dir.glob("path*"):
        old.unlink()
    sdf = sta_dir / f"{design.top}.sdf"
    sta_script = STA_DIR / "path_sta.tcl"
    t0 = time.monotonic()
    sta_out = _sta(sta_script, {
        "liberty": str(liberty), "verilog": str(routed_v), "top": design.top,
        "spef": str(spef), "sdc": str(sdc), "arcs": [x for a in arcs_spec for x in a],
        "wps_prefix": str(wps_dir / "path"), "wps_subckts": str(cells_wps),
        "wps_models": str(wps_models), "power": design.power, "ground": design.ground,
        "sdf": str(sdf)}, sta_dir, "read Liberty/SPEF/SDC, report_dcalc, write_path_spice, write_sdf")
    tm["sta"] = time.monotonic() - t0
    # run_script raised on any Warning/Error line: the session was clean
    report.gates.append(gates.zero_count(0, "sta_warnings",
                                         f"{corner}: OpenSTA reading Liberty, SPEF, SDC"))
    ann = _section(sta_out, "annotation")
    m_un = re.search(r"Found (\d+) unannotated drivers", ann)
    m_part = re.search(r"Found (\d+) partially unannotated drivers", ann)
    if not (m_un and m_part):
        raise PathCheckError("OpenSTA", sta_script, "report_parasitic_annotation", "not understood")
    report.gates.append(gates.zero_count(int(m_un.group(1)) + int(m_part.group(1)),
                                         "spef_unannotated", f"{corner}: drivers without SPEF"))

    # loads, independently of OpenSTA: the SPEF network + Liberty pin caps (+ port load)
    spef_nets = read_spef(spef)
    report.nets_pf = {n: v.total_pf for n, v in spef_nets.items()}

    def receivers(net: str, edge: str) -> dict[str, float]:
        caps = {}
        for inst in insts.values():
            for pin, n in inst.conns.items():
                if n == net and libinfo[inst.cell].pins.get(pin, {}).get("direction") == "input":
                    caps[f"{inst.name}:{pin}"] = pin_cap_pf(libinfo[inst.cell], pin, edge, header)
        return caps

    side_values: dict[tuple[str, str], int] = {}
    case = dict(design.case_values)
    for inst_name, from_pin, to_pin in arcs_spec:
        inst = insts[inst_name]
        info = libinfo[inst.cell]
        for pin, net in inst.conns.items():
            if info.pins.get(pin, {}).get("direction") == "input" and pin != from_pin:
                if net not in case:
                    raise PathCheckError("netlist", design.verilog, "side inputs",
                                         f"{inst_name}/{pin} is on net {net}, not held by the SDC")
                side_values[(inst_name, pin)] = case[net]
        # the arc must be sensitised by those side values
        func = info.pins[to_pin].get("function", "")
        vals = {p: v for (i, p), v in side_values.items() if i == inst_name}
        if func and _lib_eval(func, {**vals, from_pin: 0}) == _lib_eval(func, {**vals, from_pin: 1}):
            raise PathCheckError("netlist", design.verilog, "side inputs",
                                 f"{inst_name} {from_pin}->{to_pin} is not sensitised by {vals}")
        block = _section(sta_out, f"dcalc {inst_name} {from_pin} {to_pin}")
        out_net = inst.conns[to_pin]
        if out_net not in spef_nets:
            raise PathCheckError("SPEF", spef, "loads", f"net {out_net} has no D_NET")
        sn = spef_nets[out_net]
        port_load = sdc_values.output_load_pf if out_net == design.endpoint else 0.0
        for d in parse_dcalc(block):
            caps = receivers(out_net, d["out_edge"])
            pins_pf = sum(caps.values()) + port_load
            driver = f"{inst_name}:{to_pin}"
            report.arcs.append(ArcCheck(
                inst=inst_name, cell=inst.cell, from_pin=d["from_pin"], to_pin=d["to_pin"],
                in_edge=d["in_edge"], out_edge=d["out_edge"], input_slew_ns=d["input_slew"],
                load_pf=pins_pf + sn.total_pf, wire_pf=sn.total_pf, pin_pf=pins_pf,
                sta_total_pf=d["c1"] + d["c2"], sta_ceff_pf=d["ceff"],
                sta_rpi_ohm=d["rpi"] * 1e3, sta_delay_ns=d["delay"], sta_slew_ns=d["slew"],
                net=out_net, rc_load=load_network(sn, driver, caps, port_load),
                lumped_load=load_network(sn, driver, caps, port_load, lumped=True)))
    if not report.arcs:
        raise PathCheckError("OpenSTA", sta_script, "report_dcalc", "no arcs reported")
    report.side_values = {f"{i}/{p}": v for (i, p), v in sorted(side_values.items())}

    # ngspice on each arc
    t0 = time.monotonic()
    args = (models_include, cells_sp, sub_ports, libinfo, side_values, th, corner)
    res = simulate_arcs(report.arcs, [a.rc_load for a in report.arcs], spice_dir / "arcs_rc",
                        *args)
    for a, (d, sl) in zip(report.arcs, res):
        a.spice_delay_ns, a.spice_slew_ns = d, sl
    tm["spice_arcs"] = time.monotonic() - t0
    t0 = time.monotonic()
    res = simulate_arcs(report.arcs, [a.lumped_load for a in report.arcs],
                        spice_dir / "arcs_lumped", *args)
    for a, (d, sl) in zip(report.arcs, res):
        a.spice_delay_lumped_ns, a.spice_slew_lumped_ns = d, sl
    tm["spice_arcs_lumped"] = time.monotonic() - t0
    for a in report.arcs:
        a.delay_gate = gates.point(a.sta_delay_ns, a.spice_delay_ns, f"{corner} dcalc delay {a.where}")
        a.slew_gate = gates.point(a.sta_slew_ns, a.spice_slew_ns, f"{corner} dcalc slew {a.where}")
        report.gates += [a.delay_gate, a.slew_gate]

    # the worst path in ngspice
    arrival, pins = parse_path_text(_section(sta_out, "checks_text"))
    if not pins or pins[0][0] != design.startpoint or pins[-1][0] != design.endpoint:
        raise PathCheckError("OpenSTA", sta_script, "report_checks",
                             f"worst path is {pins[:1]}..{pins[-1:]}, not "
                             f"{design.startpoint}->{design.endpoint}")
    checks = json.loads(_section(sta_out, "checks_json"))["checks"][0]
    end_slew = checks["source_path"][-1]["slew"] / 1e-9
    decks = sorted(wps_dir.glob("path_*.sp"))
    if len(decks) != 1:
        raise PathCheckError("OpenSTA", sta_script, "write_path_spice",
                             f"expected one deck in {wps_dir}, found {len(decks)}")
    fixed = fix_path_deck(decks[0], wps_dir / "path_fixed.sp", temp_c=th.temp_c,
                          startpoint=design.startpoint, endpoint=design.endpoint,
                          start_edge=pins[0][1], end_edge=pins[-1][1],
                          endpoint_load_pf=sdc_values.output_load_pf, th=th)
    t0 = time.monotonic()
    out = run_ngspice(fixed, point=f"{corner}: worst path {design.startpoint}->{design.endpoint}")
    tm["spice_path"] = time.monotonic() - t0
    arrival_s, end_slew_s = path_measures(
        out, fixed, f"{corner}: worst path {design.startpoint}->{design.endpoint}")
    p = PathArrival(startpoint=design.startpoint, endpoint=design.endpoint,
                    start_edge=pins[0][1], end_edge=pins[-1][1],
                    pins=[f"{n}{'^' if e == 'rise' else 'v'}" for n, e in pins],
                    sta_arrival_ns=arrival - sdc_values.input_delay_ns,
                    spice_arrival_ns=arrival_s / 1e-9,
                    spice_end_slew_ns=end_slew_s / 1e-9 / th.derate,
                    sta_end_slew_ns=end_slew, deck=str(fixed))
    p.gate = gates.path(p.sta_arrival_ns, p.spice_arrival_ns,
                        f"{corner} path {design.startpoint}->{design.endpoint} arrival")
    report.path = p
    report.gates.append(p.gate)

    # 3. SDF read back in a fresh session
    if not sdf.exists():
        raise PathCheckError("OpenSTA", sta_script, "write_sdf", f"{sdf} was not written")
    t0 = time.monotonic()
    report.sdf_warning_lines, report.sdf_unannotated = read_back_sdf(
        sdf, liberty, routed_v, design.top, run_dir / "sdf")
    tm["sdf_readback"] = time.monotonic() - t0
    report.gates.append(gates.zero_count(len(report.sdf_warning_lines), "sdf_warnings",
                                         f"{corner}: read_sdf {sdf.name}"))
    report.gates.append(gates.zero_count(report.sdf_unannotated, "sdf_unannotated",
                                         f"{corner}: arcs read_sdf left unannotated"))
    tm["total"] = time.monotonic() - t_all
    (run_dir / "report.json").write_text(json.dumps(report.to_json(), indent=1))
    return report


def read_back_sdf(sdf: Path, liberty: Path, verilog: Path, top: str, out_dir: Path
                  ) -> tuple[list[str], int]:
    """A fresh OpenSTA session reads the SDF: (Warning/Error lines, unannotated arcs)."""
    out_dir.mkdir(parents=True, exist_ok=True)
    script = STA_DIR / "path_sdf_read.tcl"
    params = {"liberty": str(Path(liberty).resolve()), "verilog": str(Path(verilog).resolve()),
              "top": top, "sdf": str(Path(sdf).resolve())}
    try:
        out = run_script(script, params, out_dir).output
        lines: list[str] = []
    except StaError as exc:
        # Warning/Error lines are what this step counts: they become a gate, not an
        # exception; the log holds the rest
        lines = [ln.strip() for ln in exc.lines] or [str(exc)]
        out = (out_dir / "sta.log").read_text() if (out_dir / "sta.log").exists() else ""
    if "WACOR_DONE" not in out:
        # read_sdf stopped the script: nothing was annotated
        return lines or [f"script did not finish (log {out_dir / 'sta.log'})"], -1
    summ = _section(out, "annotated")
    m = re.findall(r"^\s+(\d+)\s+(\d+)\s+(\d+)\s*$", summ, re.M)
    if not m:
        raise PathCheckError("OpenSTA", script, "report_annotated_delay", "summary not understood")
    total, annotated, not_annotated = (int(x) for x in m[-1])
    return lines, not_annotated


def rerun_arcs(report: PathReport, loads: list[list[str]], deck_dir: Path,
               design: PathDesign = PathDesign()) -> list[tuple[float, float]]:
    """Simulate the report's arcs again with other loads (ngspice lines on node `out`),
    the same models, netlists, input slews and side inputs: (delay ns, slew ns) per arc.
    For planted faults and what-ifs; the check itself uses check_path."""
    header, libinfo = read_liberty_cells(Path(report.liberty), design.cells)
    th = Thresholds.from_header(header)
    cells_sp = Path(report.run_dir) / "spice" / "cells.sp"
    subs = read_subckts([cells_sp])
    ports = {c: subs[c][0].split()[2:] for c in design.cells}
    side = {tuple(k.split("/", 1)): v for k, v in report.side_values.items()}
    return simulate_arcs(report.arcs, loads, Path(deck_dir), Path(report.models), cells_sp,
                         ports, libinfo, side, th, report.corner)

