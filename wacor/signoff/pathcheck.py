"""Sign-off of a placed-and-routed path: OpenROAD P&R + extraction, OpenSTA against ngspice.

`check_path` runs, in `run_dir` (one corner):

1. OpenROAD (`wacor/signoff/tools/flow/path_pnr.tcl`, plain Tcl): the six-stage path
   `wacor/designs/path6.v` (nand3_1 / inv_8, side inputs on ports held at 1) is
   floorplanned, placed, globally and detail routed and extracted with the RC rules
   the spec pairs with the corner; SPEF, DEF and the routed Verilog go to `pnr/`.
2. OpenSTA (`wacor/signoff/tools/sta/path_sta.tcl`) reads the Liberty, the routed Verilog, the SPEF
   and the SDC (written by `wacor.signoff.sdc` from the spec), then
   * `report_dcalc` of every cell arc on the path (both edges). Each arc is simulated
     in ngspice (`wacor/signoff/decks/path_arcs.sp`) with the same input slew and the same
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
3. A fresh OpenSTA session (`wacor/signoff/tools/sta/path_sdf_read.tcl`) reads the SDF back:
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

OpenSTA runs through wacor/signoff/tools/sta.py's `run_script` (any Warning/Error line or a non-zero
exit raises StaError): the main session must be clean; the SDF read-back session's
Warning/Error lines are counted into a gate instead (`read_back_sdf`).

Derates: the spec's set_timing_derate is NOT applied here. This check compares delay
models (Liberty + SPEF in OpenSTA against transistor-level ngspice), so it uses
underated delays; derating belongs to the sign-off timing report
(wacor.signoff.timing.signoff_timing on the routed design this check leaves behind).
"""
from __future__ import annotations

import json
import re
import time
from dataclasses import asdict, dataclass
from pathlib import Path
from typing import Sequence
from wacor.core import gates
from wacor.signoff.tools.sta import STA_DIR, StaError, run_script
from wacor.core.spice import run_ngspice
from wacor.signoff.pathfiles import LibCellInfo, VInst, _lib_eval, load_network, netlist_files, pin_cap_pf, read_liberty_cells, read_spef, read_subckts, read_verilog_netlist, write_cell_netlists
from wacor.signoff.pathrecords import ArcCheck, FlowParams, PathArrival, PathCheckError, PathDesign, PathReport, SdcValues
from wacor.signoff.pathspice import Thresholds, fix_path_deck, path_measures, simulate_arcs
from wacor.signoff.tools.pnr import default_platform, openroad_gate, place_and_route, platform_lefs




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


def write_sdc(path: Path, sdc: SdcValues, design: PathDesign, spec) -> Path:
    """The path's SDC, written by wacor.signoff.sdc from the spec: the same writer, and so the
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


def _prepare(run_dir, liberty, models_include, netlists, rc_rules, corner, spec, design,
             flow, platform) -> tuple[_Run, list[Path]]:
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    liberty, models_include, rc_rules = (Path(p).resolve()
                                         for p in (liberty, models_include, rc_rules))
    for p, what in ((liberty, "Liberty"), (models_include, "models"), (rc_rules, "RC rules")):
        if not p.exists():
            raise PathCheckError("inputs", p, "inputs", f"{what} file does not exist")
    if spec is None:
        from wacor.signoff.sdc import load_spec
        spec = load_spec()
    sdc_values = SdcValues.from_spec(spec)
    files = netlist_files(netlists)
    report = PathReport(corner=corner, run_dir=str(run_dir), liberty=str(liberty),
                        models=str(models_include), netlists=[str(f) for f in files],
                        rc_rules=str(rc_rules), sdc=asdict(sdc_values))
    header, libinfo = read_liberty_cells(liberty, design.cells)
    th = Thresholds.from_header(header)
    if abs(th.time_scale_ns - 1.0) > 1e-12:
        raise PathCheckError("liberty", liberty, "header", f"time unit {header.attrs['time_unit']}: "
                             "the SDC and report parsing here assume 1ns")
    return _Run(run_dir, liberty, models_include, rc_rules, corner, spec, design, flow,
                Path(platform) if platform else default_platform(), sdc_values, report,
                header, libinfo, th), files


def _place_and_route(r: _Run) -> tuple[Path, Path, Path]:
    """1. place, route, extract (OpenROAD): the SDC, the SPEF and the routed Verilog."""
    pnr, d, rep = r.run_dir / "pnr", r.design, r.report
    sdc = write_sdc(r.run_dir / "sta" / f"{d.top}.sdc", r.sdc_values, d, r.spec)
    rep.timings_s.update(place_and_route(pnr, r.liberty, r.rc_rules, sdc, d, r.flow, r.platform))
    or_gate, rep.openroad_warning_lines, rep.openroad_allowed_lines = openroad_gate(
        pnr / "openroad.log", platform_lefs(r.platform)[0],
        f"{r.corner}: OpenROAD place-and-route")
    rep.gates.append(or_gate)
    spef, routed_v = pnr / f"{d.top}.spef", pnr / f"{d.top}_routed.v"
    rep.top, rep.routed_verilog, rep.spef = d.top, str(routed_v), str(spef)
    rep.sdc_file = str(sdc)
    rep.case_analysis = dict(d.case_values)
    return sdc, spef, routed_v


def _run_sta(r: _Run, sdc: Path, spef: Path, routed_v: Path, arcs_spec, cells_wps: Path,
             wps_models: Path) -> tuple[str, Path, Path]:
    """2. OpenSTA: report_dcalc of the arcs, write_path_spice, write_sdf; the SPEF
    annotation gated. Returns (its output, the write_path_spice folder, the SDF)."""
    sta_dir, wps_dir = r.run_dir / "sta", r.run_dir / "spice" / "wps"
    wps_dir.mkdir(parents=True, exist_ok=True)
    for old in wps_dir.glob("path*"):
        old.unlink()
    d = r.design
    sdf = sta_dir / f"{d.top}.sdf"
    t0 = time.monotonic()
    sta_out = _sta(r.sta_script, {
        "liberty": str(r.liberty), "verilog": str(routed_v), "top": d.top,
        "spef": str(spef), "sdc": str(sdc), "arcs": [x for a in arcs_spec for x in a],
        "wps_prefix": str(wps_dir / "path"), "wps_subckts": str(cells_wps),
        "wps_models": str(wps_models), "power": d.power, "ground": d.ground,
        "sdf": str(sdf)}, sta_dir, "read Liberty/SPEF/SDC, report_dcalc, write_path_spice, write_sdf")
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
    return sta_out, wps_dir, sdf


def _side_values(r: _Run, arcs_spec, insts: dict[str, VInst]) -> dict[tuple[str, str], int]:
    """Each arc's side inputs from the SDC's case values; each arc must be sensitised."""
    side: dict[tuple[str, str], int] = {}
    case = dict(r.design.case_values)
    for inst_name, from_pin, to_pin in arcs_spec:
        info = r.libinfo[insts[inst_name].cell]
        for pin, net in insts[inst_name].conns.items():
            if info.pins.get(pin, {}).get("direction") == "input" and pin != from_pin:
                if net not in case:
                    raise PathCheckError("netlist", r.design.verilog, "side inputs",
                                         f"{inst_name}/{pin} is on net {net}, not held by the SDC")
                side[(inst_name, pin)] = case[net]
        func = info.pins[to_pin].get("function", "")
        vals = {p: v for (i, p), v in side.items() if i == inst_name}
        if func and _lib_eval(func, {**vals, from_pin: 0}) == _lib_eval(func, {**vals, from_pin: 1}):
            raise PathCheckError("netlist", r.design.verilog, "side inputs",
                                 f"{inst_name} {from_pin}->{to_pin} is not sensitised by {vals}")
    return side


def _arc_checks(r: _Run, sta_out: str, arcs_spec, insts: dict[str, VInst], spef: Path) -> None:
    """Each report_dcalc arc with its load, built here from the SPEF network and the
    Liberty pin caps (+ the SDC port load), independently of OpenSTA."""
    spef_nets = read_spef(spef)
    r.report.nets_pf = {n: v.total_pf for n, v in spef_nets.items()}

    def receivers(net: str, edge: str) -> dict[str, float]:
        return {f"{inst.name}:{pin}": pin_cap_pf(r.libinfo[inst.cell], pin, edge, r.header)
                for inst in insts.values() for pin, n in inst.conns.items()
                if n == net and r.libinfo[inst.cell].pins.get(pin, {}).get("direction") == "input"}

    for inst_name, from_pin, to_pin in arcs_spec:
        inst = insts[inst_name]
        out_net = inst.conns[to_pin]
        if out_net not in spef_nets:
            raise PathCheckError("SPEF", spef, "loads", f"net {out_net} has no D_NET")
        sn = spef_nets[out_net]
        port_load = r.sdc_values.output_load_pf if out_net == r.design.endpoint else 0.0
        for d in parse_dcalc(_section(sta_out, f"dcalc {inst_name} {from_pin} {to_pin}")):
            caps = receivers(out_net, d["out_edge"])
            pins_pf = sum(caps.values()) + port_load
            driver = f"{inst_name}:{to_pin}"
            r.report.arcs.append(ArcCheck(
                inst=inst_name, cell=inst.cell, from_pin=d["from_pin"], to_pin=d["to_pin"],
                in_edge=d["in_edge"], out_edge=d["out_edge"], input_slew_ns=d["input_slew"],
                load_pf=pins_pf + sn.total_pf, wire_pf=sn.total_pf, pin_pf=pins_pf,
                sta_total_pf=d["c1"] + d["c2"], sta_ceff_pf=d["ceff"],
                sta_rpi_ohm=d["rpi"] * 1e3, sta_delay_ns=d["delay"], sta_slew_ns=d["slew"],
                net=out_net, rc_load=load_network(sn, driver, caps, port_load),
                lumped_load=load_network(sn, driver, caps, port_load, lumped=True)))
    if not r.report.arcs:
        raise PathCheckError("OpenSTA", r.sta_script, "report_dcalc", "no arcs reported")


def _simulate_arc_checks(r: _Run, side, cells_sp: Path, sub_ports) -> None:
    """ngspice on each arc with its RC network (gated) and lumped (recorded)."""
    rep, tm, spice_dir = r.report, r.report.timings_s, r.run_dir / "spice"
    args = (r.models, cells_sp, sub_ports, r.libinfo, side, r.th, r.corner)
    t0 = time.monotonic()
    res = simulate_arcs(rep.arcs, [a.rc_load for a in rep.arcs], spice_dir / "arcs_rc", *args)
    for a, (d, sl) in zip(rep.arcs, res):
        a.spice_delay_ns, a.spice_slew_ns = d, sl
    tm["spice_arcs"] = time.monotonic() - t0
    t0 = time.monotonic()
    res = simulate_arcs(rep.arcs, [a.lumped_load for a in rep.arcs],
                        spice_dir / "arcs_lumped", *args)
    for a, (d, sl) in zip(rep.arcs, res):
        a.spice_delay_lumped_ns, a.spice_slew_lumped_ns = d, sl
    tm["spice_arcs_lumped"] = time.monotonic() - t0
    for a in rep.arcs:
        a.delay_gate = gates.point(a.sta_delay_ns, a.spice_delay_ns,
                                   f"{r.corner} dcalc delay {a.where}")
        a.slew_gate = gates.point(a.sta_slew_ns, a.spice_slew_ns,
                                  f"{r.corner} dcalc slew {a.where}")
        rep.gates += [a.delay_gate, a.slew_gate]


def _worst_path(r: _Run, sta_out: str, wps_dir: Path) -> None:
    """The worst path: write_path_spice's deck, its quirks fixed, in ngspice."""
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
    fixed = fix_path_deck(decks[0], wps_dir / "path_fixed.sp", temp_c=r.th.temp_c,
                          startpoint=d.startpoint, endpoint=d.endpoint,
                          start_edge=pins[0][1], end_edge=pins[-1][1],
                          endpoint_load_pf=r.sdc_values.output_load_pf, th=r.th)
    point = f"{r.corner}: worst path {d.startpoint}->{d.endpoint}"
    t0 = time.monotonic()
    out = run_ngspice(fixed, point=point)
    r.report.timings_s["spice_path"] = time.monotonic() - t0
    arrival_s, end_slew_s = path_measures(out, fixed, point)
    p = PathArrival(startpoint=d.startpoint, endpoint=d.endpoint,
                    start_edge=pins[0][1], end_edge=pins[-1][1],
                    pins=[f"{n}{'^' if e == 'rise' else 'v'}" for n, e in pins],
                    sta_arrival_ns=arrival - r.sdc_values.input_delay_ns,
                    spice_arrival_ns=arrival_s / 1e-9,
                    spice_end_slew_ns=end_slew_s / 1e-9 / r.th.derate,
                    sta_end_slew_ns=end_slew, deck=str(fixed))
    p.gate = gates.path(p.sta_arrival_ns, p.spice_arrival_ns,
                        f"{r.corner} path {d.startpoint}->{d.endpoint} arrival")
    r.report.path = p
    r.report.gates.append(p.gate)


def _sdf_round_trip(r: _Run, sdf: Path, routed_v: Path) -> None:
    """3. The SDF read back in a fresh OpenSTA session: no warning, nothing unannotated."""
    if not sdf.exists():
        raise PathCheckError("OpenSTA", r.sta_script, "write_sdf", f"{sdf} was not written")
    rep = r.report
    t0 = time.monotonic()
    rep.sdf_warning_lines, rep.sdf_unannotated = read_back_sdf(
        sdf, r.liberty, routed_v, r.design.top, r.run_dir / "sdf")
    rep.timings_s["sdf_readback"] = time.monotonic() - t0
    rep.gates.append(gates.zero_count(len(rep.sdf_warning_lines), "sdf_warnings",
                                      f"{r.corner}: read_sdf {sdf.name}"))
    rep.gates.append(gates.zero_count(rep.sdf_unannotated, "sdf_unannotated",
                                      f"{r.corner}: arcs read_sdf left unannotated"))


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
    (spec.rc_rules(corner)); spec: the wacor.signoff.sdc.Spec the SDC is written from
    (None loads spec/signoff.toml).
    Writes run_dir/report.json; returns the PathReport (gate misses do not raise).
    The report names what a sign-off timing run of the routed design needs
    (`top`, `routed_verilog`, `spef`, `case_analysis`; see wacor.signoff.timing).
    """
    t_all = time.monotonic()
    r, files = _prepare(run_dir, liberty, models_include, netlists, rc_rules, corner, spec,
                        design, flow, platform)
    sdc, spef, routed_v = _place_and_route(r)
    # netlists for ngspice and write_path_spice
    spice_dir = r.run_dir / "spice"
    cells_sp, cells_core, cells_wps, sub_ports = write_cell_netlists(files, design.cells,
                                                                     spice_dir)
    wps_models = spice_dir / "path_models.sp"
    wps_models.write_text(f"* written by wacor.signoff.pathcheck: models + renamed cell "
                          f"cores\n.include \"{r.models}\"\n.include \"{cells_core}\"\n")
    ports, insts = read_verilog_netlist(routed_v)
    arcs_spec = path_arcs(ports, insts, r.libinfo, design)
    sta_out, wps_dir, sdf = _run_sta(r, sdc, spef, routed_v, arcs_spec, cells_wps, wps_models)
    side = _side_values(r, arcs_spec, insts)
    _arc_checks(r, sta_out, arcs_spec, insts, spef)
    r.report.side_values = {f"{i}/{p}": v for (i, p), v in sorted(side.items())}
    _simulate_arc_checks(r, side, cells_sp, sub_ports)
    _worst_path(r, sta_out, wps_dir)
    _sdf_round_trip(r, sdf, routed_v)
    r.report.timings_s["total"] = time.monotonic() - t_all
    (r.run_dir / "report.json").write_text(json.dumps(r.report.to_json(), indent=1))
    return r.report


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
