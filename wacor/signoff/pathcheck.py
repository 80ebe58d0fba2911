"""Sign-off of a placed-and-routed path: OpenROAD P&R + extraction, OpenSTA against ngspice.

`check_path` runs, in `run_dir` (one corner):

0. The design is built from the cells the Liberty holds (pathdesign.choose_design;
   issue 15: a cell missing an accuracy gate is left out of the Liberty, and sign-off
   runs on what is written): path8's stages whose cell is held, in path8's order with
   its instance names, side ports and levels (pathdesign.STAGES says why), between two
   of the library's flops when it holds one (hd dfxtp_1, hdll sdfxtp_1 with SCE = SCD
   = 0 on held ports; the spec's clock real on port clk: u0/CLK -> u9/D), else port
   to port; no stage cell held is a named error. With every cell held it is today's
   reg8 / path8 / reg8_hdll / path8_hdll (designs/*.v, tests/test_pathdesign.py). Its
   Verilog goes to `run_dir/design/`. Side inputs sit on ports held by the SDC's
   set_case_analysis; a flop's held inputs are its LibCellInfo.held (_hold_flop_pins).
1. OpenROAD (`wacor/signoff/tools/flow/path_pnr.tcl`, plain Tcl): the design is
   floorplanned, placed, globally and detail routed and extracted with the RC rules
   the spec pairs with the corner; SPEF, DEF and the routed Verilog go to `pnr/`.
   Technology LEF: the sky130hd platform's; cell LEF: the platform's (hd) or the
   kit's merged LEF of the design's library (hdll: same site, unithd).
2. OpenSTA (`wacor/signoff/tools/sta/path_sta.tcl`) reads the Liberty, the routed Verilog, the SPEF
   and the SDC (written by `wacor.signoff.sdc` from the spec), then
   * `report_dcalc` of every cell arc on the path (both edges; for xor2 and mux2 S
     both timing groups, the one the case analysis disables included). Each arc is
     simulated in ngspice (`wacor/signoff/decks/path_arcs.sp`) with the same input
     slew and the same load IN EVERY SENSITISING STATE OF ITS TIMING GROUP (THE ARC
     RULE, read here from the Liberty function: pathfiles.sensitising_states), and
     report_dcalc is held to `gates.point` against the MAXIMUM over the states, delay
     and output slew each on its own, as the Liberty's tables are. The value in the
     design's own side state is recorded beside it (`own_*`, `own_vs_max_*`).
     hdll writes one group per side state (`when`), and report_dcalc prints every
     group of a pin pair (those the case analysis rules out included) without naming
     its `when`: path_sta.tcl lists each block's group (GROUP lines, report_dcalc's
     order), paired by order and checked on edges and delay (pathfiles.
     pair_dcalc_groups); each group is held against the states of its own `when`
     (ArcCheck.when), the design's group is the one `on_path`.
     The load is the output net AS THE SPEF DESCRIBES IT (its RC network, coupling caps
     grounded as OpenSTA grounds them, each receiver's Liberty pin cap for that edge at
     its pin node, the SDC load at an output port), built here from the SPEF and the
     Liberty, independently of OpenSTA. Why the network and not a lumped C: report_dcalc
     does not look the table up at the total C but at OpenSTA's effective C of that
     network (pi model + Ceff), so only the network is "the same load". The lumped total
     C is simulated too and recorded (`spice_*_lumped_ns`): on nets with little wire
     resistance the two agree, on the long output net (Rpi ~100 ohm) they differ by a
     few %, which is the part of the dcalc the lumped model would not see.
   * A launch flop's clock-to-output arc (rising_edge, both Q edges; a scan flop's
     every `when` group, its states those of the group, the data pin the one next_state
     follows in that state, the other inputs on rails) is held the same way, in its
     own deck (`decks/path_clkq.sp`): the clock pin ramps at OpenSTA's
     slew there (report_dcalc's input transition: the port's SDC transition through
     the routed clock net), Q loaded by its SPEF network; the flop is initialised by
     a clock pulse with D at the opposite level, D moves in that pulse's high phase,
     the second edge is measured, and Q just before it must sit at the initialising
     rail (pathspice.INIT_LEVEL_TOL), else a named error.
   * `write_path_spice` of the worst path (of a register design: the worst
     u0/CLK -> u9/D path). Its side levels are read back stage by
     stage (pathspice.check_deck_sides): evaluated with the cell function they must
     give the sense of the arc OpenSTA reports and equal the design's case-analysis
     levels; a level that differs is set to the design's, and one the design cannot
     correct misses the `wps_side_levels` gate (that deck is not simulated). A copy
     with its 3.1.0 quirks fixed (shorts below 1e-3 ohm raised to 1e-3, `.temp` from
     the Liberty, the SDC endpoint load, a `.meas` of the arrival, no `.print`) runs in
     ngspice, held to `gates.path`. A register launch (pathspice.fix_register_deck):
     OpenSTA 3.1.0 drives the clock port with three clock periods (rising at period/10
     + k periods, the port's slew) and holds the launch flop's D at the captured level
     from t=0, so the flop is set by the first edge and the second moves nothing; the
     copy makes D the opposite level until the middle of the first high phase, measures
     from the clock port's SECOND rising edge to the capture flop's D (OpenSTA's
     arrival: clock edge 0 at the port, clock wire included), checks the launch Q sat
     at the initialising rail before that edge, hangs the capture flop (its transistor
     netlist, clocked by the clock source) on the endpoint, gives pins the deck leaves
     bare (the capture flop's clock pin on the clock net) their Liberty pin cap (a
     scan flop's held inputs, launch and capture, at their case levels), and
     stops the run after the measured edge with the arc decks' 0.5 ps maximum step
     (OpenSTA's 0.1 ps over three periods took 143 s at tt; 0.5 ps moves the
     arrival by 0.01 ps).
3. The SDF (wacor.signoff.sdf): OpenSTA's write_sdf (after read_spef) with every pair
   of IOPATH lines of a non-unate arc rewritten as edge-qualified IOPATHs, so both
   senses survive read_sdf. A fresh OpenSTA session (`tools/sta/path_sdf_read.tcl`)
   reads it back: Warning/Error lines, unannotated arcs, and every edge (per sense)
   whose delays differ from OpenSTA's before write_sdf are held to `gates.zero_count`.
   OpenSTA's own SDF is read back the same way and recorded (the senses it loses).
   Flops: the clock-to-output IOPATH is written edge-qualified ((posedge CLK) Q) and
   each flop's SETUP and HOLD lines (per D edge) must be there (`sdf_flop_lines`
   gate); the check edges are compared like the IOPATHs (the read-back session reads
   in `single` analysis: see wacor.signoff.sdf on what the default reading keeps).
   hdll's `when` groups (a scan flop's CLK->Q too) are COND IOPATHs, each read back
   on its own group (wacor.signoff.sdfcond).

OpenROAD: any line holding "error" (any case) stops the check (PathCheckError); every
line holding "warning" (any case) is held to zero (`openroad_warnings` gate), except the
documented allow-lists OPENROAD_ALLOWED_WARNINGS (warnings the kit's technology LEF
itself causes, matched by message id and text) and OPENROAD_ALLOWED_CELL_LEF_WARNINGS
(the hdll cell LEF's obsolete NOWIREEXTENSIONATPIN statement, only about that file).

Models and cell netlists are parameters (the fit stage's `models.lib.sp`, or a file
holding a `.lib ... tt` line; the extracted or plain netlists). Nothing from the kit is
copied into the repository; the run folder gets only what a tool needs.

Tool failures raise PathCheckError naming the tool, the script and the step. Gate misses
do not raise: they are listed in the report (`PathReport.gates`, `.misses`).

OpenSTA runs through wacor/signoff/tools/sta.py's `run_script` (any Warning/Error line or a non-zero
exit raises StaError): the main session must be clean; the SDF read-back session's
Warning/Error lines are counted into a gate instead (`sdf.read_back`).

Derates: the spec's set_timing_derate is NOT applied here. This check compares delay
models (Liberty + SPEF in OpenSTA against transistor-level ngspice), so it uses
underated delays; derating belongs to the sign-off timing report
(wacor.signoff.timing.signoff_timing on the routed design this check leaves behind).
"""
from __future__ import annotations

import json
import math
import re
import time
from dataclasses import asdict, dataclass
from pathlib import Path
from typing import Sequence
from wacor.core import gates
from wacor.liberty.kitlib import cell_names
from wacor.signoff import sdf as sdf_mod
from wacor.signoff.tools.sta import STA_DIR, StaError, run_script
from wacor.core.spice import run_ngspice
from wacor.signoff.pathfiles import (LibCellInfo, VInst, load_network, netlist_files,
                                     pair_dcalc_groups, parse_dcalc, parse_path_text,
                                     pin_cap_pf,
                                     read_liberty_cells, read_spef, read_subckts,
                                     read_verilog_netlist, section as _section, sense_of,
                                     sensitising_states, write_cell_netlists)
from wacor.signoff.pathdesign import choose_design, write_design
from wacor.signoff.pathrecords import (ArcCheck, FlowParams, PathArrival, PathCheckError,
                                       PathDesign, PathReport, SdcValues, path_arcs)
from wacor.signoff.pathspice import (RegisterLaunch, Thresholds, check_deck_sides,
                                     check_initialised, find_value, fix_path_deck,
                                     fix_register_deck, path_measures, simulate_arcs)
from wacor.signoff.tools.pnr import default_platform, openroad_gate, place_and_route, platform_lefs

__all__ = ["check_path", "parse_dcalc", "parse_path_text", "path_arcs", "read_back_sdf",
           "rerun_arcs", "write_sdc"]

read_back_sdf = sdf_mod.read_back     # the SDF read-back session (wacor.signoff.sdf)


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


def write_sdc(path: Path, sdc: SdcValues, design: PathDesign, spec) -> Path:
    """The path's SDC, written by wacor.signoff.sdc from the spec: the same writer, and so the
    same values, as every other sign-off step (`sdc` is what the spec gives the path)."""
    from wacor.signoff.sdc import write_sdc as spec_write_sdc
    if SdcValues.from_spec(spec) != sdc:
        raise ValueError("the path's SDC values must be the spec's")
    ports, _ = read_verilog_netlist(design.verilog)
    inputs = [p for p, d in ports.items() if d == "input" and p != design.clock_port]
    outputs = [p for p, d in ports.items() if d == "output"]
    if design.clock_port and ports.get(design.clock_port) != "input":
        raise PathCheckError("netlist", design.verilog, "SDC",
                             f"no input port {design.clock_port} for the clock")
    return spec_write_sdc(spec, path, inputs, outputs, clock_port=design.clock_port or None,
                          case_analysis=dict(design.case_values))


@dataclass
class _Run:
    """What the steps of one path check share."""
    run_dir: Path
    liberty: Path
    models: Path
    rc_rules: Path
    corner: str
    spec: object
    design: PathDesign
    flow: FlowParams
    platform: Path
    sdc_values: SdcValues
    report: PathReport
    header: object
    libinfo: dict
    th: Thresholds
    sta_script: Path = STA_DIR / "path_sta.tcl"
    workers: int = 2          # ngspice runs at once (the job's workers at sign-off)


def _prepare(run_dir, liberty, models_include, netlists, rc_rules, corner, spec, design,
             flow, platform) -> tuple[_Run, list[Path]]:
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    liberty, models_include, rc_rules = (Path(p).resolve()
                                         for p in (liberty, models_include, rc_rules))
    for p, what in ((liberty, "Liberty"), (models_include, "models"), (rc_rules, "RC rules")):
        if not p.exists():
            raise PathCheckError("inputs", p, "inputs", f"{what} file does not exist")
    if design is None:      # built from the cells the Liberty holds
        design = choose_design(cell_names(liberty), liberty)
    design = write_design(design, run_dir / "design")
    if spec is None:
        from wacor.signoff.sdc import load_spec
        spec = load_spec()
    sdc_values = SdcValues.from_spec(spec)
    files = netlist_files(netlists)
    report = PathReport(corner=corner, run_dir=str(run_dir), liberty=str(liberty),
                        models=str(models_include), netlists=[str(f) for f in files],
                        rc_rules=str(rc_rules), sdc=asdict(sdc_values))
    report.top = design.top
    header, libinfo = read_liberty_cells(liberty, design.cells)
    th = Thresholds.from_header(header)
    if abs(th.time_scale_ns - 1.0) > 1e-12:
        raise PathCheckError("liberty", liberty, "header", f"time unit {header.attrs['time_unit']}: "
                             "the SDC and report parsing here assume 1ns")
    return _Run(run_dir, liberty, models_include, rc_rules, corner, spec, design,
                flow or FlowParams(), Path(platform) if platform else default_platform(),
                sdc_values, report, header, libinfo, th), files


def _place_and_route(r: _Run) -> tuple[Path, Path, Path]:
    """1. place, route, extract (OpenROAD): the SDC, the SPEF and the routed Verilog."""
    pnr, d, rep = r.run_dir / "pnr", r.design, r.report
    sdc = write_sdc(r.run_dir / "sta" / f"{d.top}.sdc", r.sdc_values, d, r.spec)
    rep.timings_s.update(place_and_route(pnr, r.liberty, r.rc_rules, sdc, d, r.flow, r.platform))
    tech_lef, cell_lef = platform_lefs(r.platform, d.library)
    or_gate, rep.openroad_warning_lines, rep.openroad_allowed_lines = openroad_gate(
        pnr / "openroad.log", tech_lef, f"{r.corner}: OpenROAD place-and-route", cell_lef)
    rep.gates.append(or_gate)
    spef, routed_v = pnr / f"{d.top}.spef", pnr / f"{d.top}_routed.v"
    rep.top, rep.routed_verilog, rep.spef = d.top, str(routed_v), str(spef)
    rep.sdc_file = str(sdc)
    rep.case_analysis = dict(d.case_values)
    rep.clock_port = d.clock_port
    return sdc, spef, routed_v


def _run_sta(r: _Run, sdc: Path, spef: Path, routed_v: Path, arcs_spec, cells_wps: Path,
             wps_models: Path) -> tuple[str, Path]:
    """2. OpenSTA: report_dcalc of the arcs, write_path_spice; the SPEF annotation
    gated. Returns (its output, the write_path_spice folder)."""
    sta_dir, wps_dir = r.run_dir / "sta", r.run_dir / "spice" / "wps"
    wps_dir.mkdir(parents=True, exist_ok=True)
    for old in wps_dir.glob("path*"):
        old.unlink()
    d = r.design
    t0 = time.monotonic()
    sta_out = _sta(r.sta_script, {
        "liberty": str(r.liberty), "verilog": str(routed_v), "top": d.top,
        "spef": str(spef), "sdc": str(sdc), "arcs": [x for a in arcs_spec for x in a],
        "wps_prefix": str(wps_dir / "path"), "wps_subckts": str(cells_wps),
        "wps_models": str(wps_models), "power": d.power, "ground": d.ground,
        # a register path is named (the worst setup path could end elsewhere)
        "path_from": d.startpoint if d.registered else "",
        "path_to": d.endpoint if d.registered else ""},
        sta_dir, "read Liberty/SPEF/SDC, report_dcalc, write_path_spice")
    r.report.timings_s["sta"] = time.monotonic() - t0
    # run_script raised on any Warning/Error line: the session was clean
    r.report.gates.append(gates.zero_count(0, "sta_warnings",
                                           f"{r.corner}: OpenSTA reading Liberty, SPEF, SDC"))
    ann = _section(sta_out, "annotation")
    m_un = re.search(r"Found (\d+) unannotated drivers", ann)
    m_part = re.search(r"Found (\d+) partially unannotated drivers", ann)
    if not (m_un and m_part):
        raise PathCheckError("OpenSTA", r.sta_script, "report_parasitic_annotation",
                             "not understood")
    r.report.gates.append(gates.zero_count(int(m_un.group(1)) + int(m_part.group(1)),
                                           "spef_unannotated",
                                           f"{r.corner}: drivers without SPEF"))
    return sta_out, wps_dir


def _hold_flop_pins(r: _Run, insts: dict[str, VInst]) -> None:
    """Each flop cell's inputs other than the clock that the design's case analysis holds
    (a scan flop's SCE and SCD; none for hd dfxtp_1) become its LibCellInfo.held, the
    same levels on every instance of the cell; with them the flop must follow one data
    pin that is not held (clock_to_q). Anything else is a named error."""
    case = dict(r.design.case_values)
    seen: dict[str, dict[str, int]] = {}
    for inst in sorted(insts.values(), key=lambda i: i.name):
        info = r.libinfo.get(inst.cell)
        if info is None or not info.sequential:
            continue
        clk = info.ff.get("clocked_on", "").strip('"')
        held = {p: case[n] for p, n in inst.conns.items() if n in case and p != clk
                and info.pins.get(p, {}).get("direction") == "input"}
        if seen.setdefault(inst.cell, held) != held:
            raise PathCheckError("netlist", r.design.verilog, "flops",
                                 f"{inst.name}: held {held}, another {inst.cell} "
                                 f"{seen[inst.cell]}: one set of levels a flop cell")
        info.held = held
        data = info.clock_to_q()[2]
        if data in held:
            raise PathCheckError("netlist", r.design.verilog, "flops",
                                 f"{inst.name}: with {held} held the flop follows {data}, "
                                 "a held pin")


def _side_values(r: _Run, arcs_spec, insts: dict[str, VInst]) -> dict[tuple[str, str], int]:
    """Each arc's side inputs from the SDC's case values; each arc must be sensitised."""
    side: dict[tuple[str, str], int] = {}
    case = dict(r.design.case_values)
    for inst_name, from_pin, to_pin in arcs_spec:
        info = r.libinfo[insts[inst_name].cell]
        if info.sequential:     # the launch flop: its data level is set per edge
            continue
        for pin, net in insts[inst_name].conns.items():
            if info.pins.get(pin, {}).get("direction") == "input" and pin != from_pin:
                if net not in case:
                    raise PathCheckError("netlist", r.design.verilog, "side inputs",
                                         f"{inst_name}/{pin} is on net {net}, not held by the SDC")
                side[(inst_name, pin)] = case[net]
        func = info.pins[to_pin].get("function", "")
        vals = {p: v for (i, p), v in side.items() if i == inst_name}
        if func and not sense_of(func, from_pin, vals):
            raise PathCheckError("netlist", r.design.verilog, "side inputs",
                                 f"{inst_name} {from_pin}->{to_pin} is not sensitised by {vals}")
    return side


def _arc_checks(r: _Run, sta_out: str, arcs_spec, insts: dict[str, VInst], spef: Path,
                side: dict[tuple[str, str], int]) -> None:
    """Each report_dcalc arc (both groups of a non-unate pin pair) with its load, built
    here from the SPEF network and the Liberty pin caps (+ the SDC port load),
    independently of OpenSTA, and its timing group's sensitising states."""
    spef_nets = read_spef(spef)
    r.report.nets_pf = {n: v.total_pf for n, v in spef_nets.items()}
    out_ports = {p for p, d in read_verilog_netlist(r.design.verilog)[0].items()
                 if d == "output"}

    def receivers(net: str, edge: str) -> dict[str, float]:
        return {f"{inst.name}:{pin}": pin_cap_pf(r.libinfo[inst.cell], pin, edge, r.header)
                for inst in insts.values() for pin, n in inst.conns.items()
                if n == net and r.libinfo[inst.cell].pins.get(pin, {}).get("direction") == "input"}

    for inst_name, from_pin, to_pin in arcs_spec:
        inst = insts[inst_name]
        info = r.libinfo[inst.cell]
        out_net = inst.conns[to_pin]
        if out_net not in spef_nets:
            raise PathCheckError("SPEF", spef, "loads", f"net {out_net} has no D_NET")
        sn = spef_nets[out_net]
        port_load = r.sdc_values.output_load_pf if out_net in out_ports else 0.0
        own = {p: v for (i, p), v in side.items() if i == inst_name}
        key = f"{inst_name} {from_pin} {to_pin}"
        blocks = parse_dcalc(_section(sta_out, f"dcalc {key}"))
        # each block's timing group (hdll: one group per side state, its `when`)
        whens = pair_dcalc_groups(blocks, _section(sta_out, f"groups {key}"), key)
        for d, when in zip(blocks, whens):
            caps = receivers(out_net, d["out_edge"])
            pins_pf = sum(caps.values()) + port_load
            driver = f"{inst_name}:{to_pin}"
            sense = "positive_unate" if d["in_edge"] == d["out_edge"] else "negative_unate"
            if info.sequential:     # clock to output: the data pin at the level captured
                sense = "rising_edge"
                states = info.clocked_states(d["out_edge"], when)
                own = {**info.held, info.clock_to_q()[2]: int(d["out_edge"] == "rise")}
            else:
                states = sensitising_states(info, d["from_pin"], d["to_pin"], sense,
                                            when or None)
            r.report.arcs.append(ArcCheck(
                inst=inst_name, cell=inst.cell, from_pin=d["from_pin"], to_pin=d["to_pin"],
                in_edge=d["in_edge"], out_edge=d["out_edge"], input_slew_ns=d["input_slew"],
                load_pf=pins_pf + sn.total_pf, wire_pf=sn.total_pf, pin_pf=pins_pf,
                sta_total_pf=d["c1"] + d["c2"], sta_ceff_pf=d["ceff"],
                sta_rpi_ohm=d["rpi"] * 1e3, sta_delay_ns=d["delay"], sta_slew_ns=d["slew"],
                net=out_net, rc_load=load_network(sn, driver, caps, port_load),
                lumped_load=load_network(sn, driver, caps, port_load, lumped=True),
                timing_sense=sense, states=[{"side": s} for s in states],
                on_path=own in states, own_state=own, when=when))
    if not r.report.arcs:
        raise PathCheckError("OpenSTA", r.sta_script, "report_dcalc", "no arcs reported")


def _run_states(arcs: list[ArcCheck], loads: list[list[str]], deck_dir: Path, models: Path,
                cells_sp: Path, ports, libinfo, th: Thresholds, corner: str, workers: int = 2
                ) -> list[list[tuple[float, float]]]:
    """ngspice on every sensitising state of every arc (arc k loaded by loads[k]):
    per arc, (delay ns, slew ns) per state, in the order of arc.states."""
    jobs = [(a, s["side"], load) for a, load in zip(arcs, loads) for s in a.states]
    res = iter(simulate_arcs(jobs, deck_dir, models, cells_sp, ports, libinfo, th, corner,
                             workers))
    return [[next(res) for _ in a.states] for a in arcs]


def _simulate_arc_checks(r: _Run, cells_sp: Path, sub_ports) -> None:
    """ngspice on each arc in every sensitising state with its RC network (the maximum
    over the states gated; the design's own state recorded) and lumped (recorded)."""
    rep, tm, spice_dir = r.report, r.report.timings_s, r.run_dir / "spice"
    args = (r.models, cells_sp, sub_ports, r.libinfo, r.th, r.corner, r.workers)
    t0 = time.monotonic()
    rc = _run_states(rep.arcs, [a.rc_load for a in rep.arcs], spice_dir / "arcs_rc", *args)
    tm["spice_arcs"] = time.monotonic() - t0
    t0 = time.monotonic()
    lumped = _run_states(rep.arcs, [a.lumped_load for a in rep.arcs],
                         spice_dir / "arcs_lumped", *args)
    tm["spice_arcs_lumped"] = time.monotonic() - t0
    for a, per_rc, per_l in zip(rep.arcs, rc, lumped):
        for s, (d, sl), (dl, sll) in zip(a.states, per_rc, per_l):
            s.update(delay_ns=d, slew_ns=sl, delay_lumped_ns=dl, slew_lumped_ns=sll)
            if a.on_path and s["side"] == a.own_state:
                a.own_delay_ns, a.own_slew_ns = d, sl
        a.spice_delay_ns = max(d for d, _ in per_rc)
        a.spice_slew_ns = max(sl for _, sl in per_rc)
        a.spice_delay_lumped_ns = max(d for d, _ in per_l)
        a.spice_slew_lumped_ns = max(sl for _, sl in per_l)
        a.delay_gate = gates.point(a.sta_delay_ns, a.spice_delay_ns,
                                   f"{r.corner} dcalc delay {a.where}")
        a.slew_gate = gates.point(a.sta_slew_ns, a.spice_slew_ns,
                                  f"{r.corner} dcalc slew {a.where}")
        rep.gates += [a.delay_gate, a.slew_gate]


def _worst_path(r: _Run, sta_out: str, wps_dir: Path, insts: dict[str, VInst],
                side: dict[tuple[str, str], int], sub_ports: dict[str, list[str]]) -> None:
    """The worst path: write_path_spice's deck, its side levels checked against the
    reported senses (and corrected to the design's), its quirks fixed, in ngspice."""
    d = r.design
    arrival, pins = parse_path_text(_section(sta_out, "checks_text"))
    if not pins or pins[0][0] != d.startpoint or pins[-1][0] != d.endpoint:
        raise PathCheckError("OpenSTA", r.sta_script, "report_checks",
                             f"worst path is {pins[:1]}..{pins[-1:]}, not "
                             f"{d.startpoint}->{d.endpoint}")
    checks = json.loads(_section(sta_out, "checks_json"))["checks"][0]
    end_slew = checks["source_path"][-1]["slew"] / 1e-9
    decks = sorted(wps_dir.glob("path_*.sp"))
    if len(decks) != 1:
        raise PathCheckError("OpenSTA", r.sta_script, "write_path_spice",
                             f"expected one deck in {wps_dir}, found {len(decks)}")
    # a port startpoint's arrival holds the SDC input delay; a register's starts at
    # the clock edge (0) at the clock port, its clock wire included (propagated clock)
    p = PathArrival(startpoint=d.startpoint, endpoint=d.endpoint,
                    start_edge=pins[0][1], end_edge=pins[-1][1],
                    pins=[f"{n}{'^' if e == 'rise' else 'v'}" for n, e in pins],
                    sta_arrival_ns=arrival - (0.0 if d.registered
                                              else r.sdc_values.input_delay_ns),
                    sta_end_slew_ns=end_slew)
    r.report.path = p
    cell_of = {i.name: i.cell for i in insts.values()}
    text, p.stages, p.corrections, wrong = check_deck_sides(
        decks[0].read_text(), dict(pins), cell_of, r.libinfo, side, r.th.vdd_v)
    r.report.gates.append(gates.zero_count(
        len(wrong), "wps_side_levels", f"{r.corner}: write_path_spice side levels "
        f"({len(p.corrections)} corrected){': ' + '; '.join(wrong) if wrong else ''}"))
    point = f"{r.corner}: worst path {d.startpoint}->{d.endpoint}"
    if not wrong:   # a deck that moves an arc the wrong way is not simulated
        checked = wps_dir / "path_sides.sp"
        checked.write_text(text)
        fixed, t_before = _fixed_deck(r, p, checked, dict(pins), cell_of, sub_ports)
        t0 = time.monotonic()
        out = run_ngspice(fixed, point=point)
        r.report.timings_s["spice_path"] = time.monotonic() - t0
        if d.registered:    # the launch Q sat at the level opposite its measured edge
            p.launch_q_before_v = check_initialised(
                find_value(out, "wacor_q_before"), int(pins[1][1] == "fall"), r.th.vdd_v,
                fixed, point, f"{d.launch} Q at {t_before:.4g} ns")
        arrival_s, end_slew_s = path_measures(out, fixed, point)
        p.spice_arrival_ns, p.deck = arrival_s / 1e-9, str(fixed)
        p.spice_end_slew_ns = end_slew_s / 1e-9 / r.th.derate
    p.gate = gates.path(p.sta_arrival_ns, p.spice_arrival_ns,
                        f"{r.corner} path {d.startpoint}->{d.endpoint} arrival")
    r.report.gates.append(p.gate)


def _fixed_deck(r: _Run, p: PathArrival, checked: Path, edges: dict[str, str],
                cell_of: dict[str, str], sub_ports: dict[str, list[str]]
                ) -> tuple[Path, float]:
    """OpenSTA's deck with its quirks fixed: a port-to-port path (fix_path_deck), or a
    register launch (fix_register_deck). Returns (the deck, when the launch Q is read)."""
    d, dst = r.design, checked.with_name("path_fixed.sp")
    if not d.registered:
        return fix_path_deck(checked, dst, temp_c=r.th.temp_c, startpoint=d.startpoint,
                             endpoint=d.endpoint, start_edge=p.start_edge, end_edge=p.end_edge,
                             endpoint_load_pf=r.sdc_values.output_load_pf, th=r.th), math.nan
    cap = cell_of[d.capture]

    def pin_cap(cell: str, pin: str, edge: str) -> float | None:
        info = r.libinfo[cell]
        if info.pins.get(pin, {}).get("direction") != "input":
            return None
        return pin_cap_pf(info, pin, edge, r.header)

    reg = RegisterLaunch(clock_port=d.clock_port, launch=d.launch,
                         launch_info=r.libinfo[cell_of[d.launch]], capture=d.capture,
                         capture_cell=cap, capture_info=r.libinfo[cap],
                         capture_ports=tuple(sub_ports[cap]), cell_of=cell_of,
                         pin_cap_pf=pin_cap)
    fixed, p.launch_fixes, t_before = fix_register_deck(
        checked, dst, reg=reg, endpoint=d.endpoint, end_edge=p.end_edge, edges=edges,
        sta_arrival_ns=p.sta_arrival_ns, sta_end_slew_ns=p.sta_end_slew_ns, th=r.th)
    return fixed, t_before


def _sdf_round_trip(r: _Run, sdc: Path, spef: Path, routed_v: Path) -> None:
    """3. The project's SDF (OpenSTA's, both senses kept: wacor.signoff.sdf) read back in
    a fresh OpenSTA session: no warning, nothing unannotated, every edge's delays as
    OpenSTA computed them before writing. OpenSTA's own SDF is read back too
    (recorded: the senses it loses)."""
    rep, top = r.report, r.design.top
    sdf = r.run_dir / "sta" / f"{top}.sdf"
    t0 = time.monotonic()
    try:
        raw, before, rep.sdf_edge_qualified = sdf_mod.write_project_sdf(
            r.liberty, routed_v, top, sdf, r.run_dir / "sdf_write", spef, sdc)
    except sdf_mod.SdfError as exc:
        raise PathCheckError("OpenSTA", STA_DIR / "path_sdf_write.tcl", "write_sdf",
                             str(exc)) from None
    rep.sdf_file, rep.sdf_opensta_file = str(sdf), str(raw)
    rep.sdf_warning_lines, rep.sdf_unannotated, rep.sdf_arcs_compared, rep.sdf_mismatch_lines = \
        sdf_mod.round_trip(sdf, before, r.liberty, routed_v, top, r.run_dir / "sdf")
    rep.sdf_opensta_mismatch_lines = sdf_mod.round_trip(raw, before, r.liberty, routed_v, top,
                                                        r.run_dir / "sdf_opensta")[3]
    text = sdf.read_text()
    rep.sdf_line_counts = sdf_mod.count_lines(text)
    if rep.sdf_line_counts["setup"] + rep.sdf_line_counts["hold"]:
        # recorded: what OpenSTA's default analysis type reads of the checks
        rep.sdf_ocv_mismatch_lines = sdf_mod.round_trip(sdf, before, r.liberty, routed_v, top,
                                                        r.run_dir / "sdf_ocv", "")[3]
    rep.sdf_flop_missing = _flop_sdf_missing(r, text)
    rep.timings_s["sdf"] = time.monotonic() - t0
    rep.gates.append(gates.zero_count(
        len(rep.sdf_flop_missing), "sdf_flop_lines", f"{r.corner}: {sdf.name}: each flop's "
        "edge-qualified clock-to-output IOPATH, SETUP and HOLD per data edge"
        + (f" (missing: {'; '.join(rep.sdf_flop_missing)})" if rep.sdf_flop_missing else "")))
    rep.gates.append(gates.zero_count(len(rep.sdf_warning_lines), "sdf_warnings",
                                      f"{r.corner}: read_sdf {sdf.name}"))
    rep.gates.append(gates.zero_count(rep.sdf_unannotated, "sdf_unannotated",
                                      f"{r.corner}: arcs read_sdf left unannotated"))
    rep.gates.append(gates.zero_count(
        len(rep.sdf_mismatch_lines), "sdf_arc_mismatch",
        f"{r.corner}: {sdf.name} read back, {rep.sdf_arcs_compared} edges (per sense) against "
        f"OpenSTA's delays before write_sdf"))


def _flop_sdf_missing(r: _Run, text: str) -> list[str]:
    """sdf.flop_lines_missing for every flop of the design."""
    _, insts = read_verilog_netlist(r.design.verilog)
    return sdf_mod.flop_lines_missing(text, {
        i.name: r.libinfo[i.cell].clock_to_q() for i in insts.values()
        if i.cell in r.libinfo and r.libinfo[i.cell].sequential})


def check_path(run_dir: Path | str, liberty: Path | str, models_include: Path | str,
               netlists: Path | str | Sequence[Path | str], rc_rules: Path | str,
               corner: str, spec: "Spec | None" = None, *,
               design: PathDesign | None = None, flow: FlowParams | None = None,
               platform: Path | None = None, n_workers: int = 2) -> PathReport:
    """The placed-and-routed path check for one corner (see the module doc).

    run_dir: the corner's folder (created); liberty: the corner's Liberty;
    models_include: a spice file both ngspice decks `.include` (a model deck, or a
    file holding a `.lib ... <corner>` line); netlists: the cell netlist file(s) or a
    folder of them; rc_rules: the OpenRCX rules the spec pairs with the corner
    (spec.rc_rules(corner)); n_workers: ngspice runs at once; spec: the
    wacor.signoff.sdc.Spec the SDC is written from
    (None loads spec/signoff.toml); design: None = built from the cells the Liberty
    holds (pathdesign.choose_design); its Verilog is written into run_dir/design/.
    Writes run_dir/report.json; returns the PathReport (gate misses do not raise).
    The report names what a sign-off timing run of the routed design needs
    (`top`, `routed_verilog`, `spef`, `case_analysis`; see wacor.signoff.timing).
    """
    t_all = time.monotonic()
    r, files = _prepare(run_dir, liberty, models_include, netlists, rc_rules, corner, spec,
                        design, flow, platform)
    design, r.workers = r.design, max(1, n_workers)
    sdc, spef, routed_v = _place_and_route(r)
    # netlists for ngspice and write_path_spice
    spice_dir = r.run_dir / "spice"
    cells_sp, cells_core, cells_wps, sub_ports = write_cell_netlists(files, design.cells,
                                                                     spice_dir)
    wps_models = spice_dir / "path_models.sp"
    wps_models.write_text(f"* written by wacor.signoff.pathcheck: models + renamed cell "
                          f"cores\n.include \"{r.models}\"\n.include \"{cells_core}\"\n")
    ports, insts = read_verilog_netlist(routed_v)
    _hold_flop_pins(r, insts)
    arcs_spec = path_arcs(ports, insts, r.libinfo, design)
    sta_out, wps_dir = _run_sta(r, sdc, spef, routed_v, arcs_spec, cells_wps, wps_models)
    side = _side_values(r, arcs_spec, insts)
    _arc_checks(r, sta_out, arcs_spec, insts, spef, side)
    r.report.side_values = {f"{i}/{p}": v for (i, p), v in sorted(side.items())}
    _simulate_arc_checks(r, cells_sp, sub_ports)
    _worst_path(r, sta_out, wps_dir, insts, side, sub_ports)
    _sdf_round_trip(r, sdc, spef, routed_v)
    r.report.timings_s["total"] = time.monotonic() - t_all
    (r.run_dir / "report.json").write_text(json.dumps(r.report.to_json(), indent=1))
    return r.report


def rerun_arcs(report: PathReport, loads: list[list[str]], deck_dir: Path
               ) -> list[tuple[float, float]]:
    """Simulate the report's arcs again with other loads (ngspice lines on node `out`),
    the same models, netlists, input slews and sensitising states: per arc, (delay ns,
    slew ns), each the maximum over its states. For planted faults and what-ifs; the
    check itself uses check_path."""
    cells = sorted({a.cell for a in report.arcs})
    header, libinfo = read_liberty_cells(Path(report.liberty), cells)
    th = Thresholds.from_header(header)
    cells_sp = Path(report.run_dir) / "spice" / "cells.sp"
    subs = read_subckts([cells_sp])
    ports = {c: subs[c][0].split()[2:] for c in cells}
    res = _run_states(report.arcs, loads, Path(deck_dir), Path(report.models), cells_sp,
                      ports, libinfo, th, report.corner)
    return [(max(d for d, _ in per), max(s for _, s in per)) for per in res]
