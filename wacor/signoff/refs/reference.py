"""An independent transistor-level reference for a written Liberty, at sign-off.

Nothing here comes from wacor.char: not its deck, stimulus, measurement, thresholds
record or function parser. The reference owns what it checks against:
* the trip points, supply and temperature: its own reading of the kit Liberty's
  header (refkit.read_trip), not kitlib's header record;
* the port order: the cell's .SUBCKT line in the kit's CDL (refkit), the netlist's
  own .subckt line read by its own few lines and held to it (ports, order, and total
  transistor width per kind, gate pin and length), not extract's reader;
* the written Liberty: its own reading through liberty-parser (refliberty), not the
  read-back of wacor.liberty.reader;
* the STA query: its own Tcl (refs/ref_query.tcl, refsta), not sta.cell_timing: each
  input edge at its own slew, the worst over a pair's timing groups.
Shared: the plumbing (wacor.core.spice render / run_ngspice / SpiceError, the OpenSTA
runner sta.run_script), liberty-parser itself, the model deck and the extracted
netlist it is given (the same files char used), and the gates.

One edge (`simulate_edge`): one point, one block of deck
wacor/signoff/refs/decks/ref_edge_point.sp; the points of a call run batched, several
in one ngspice process (refbatch.py; deck head decks/ref_edge.sp), a point giving the
same numbers in a batch as alone. A call runs n_workers ngspice processes at once
(sign-off: the job's worker count, one ngspice thread each).

* The related pin is a PWL edge: flat until T_START, then linear over the full-swing
  time  slew * slew_derate_from_library / ((upper - lower) / 100)  (Liberty: a table
  transition t stands for a slew-threshold to slew-threshold time t * derate), the
  thresholds and the derate read from the kit header (refkit). ngspice's `meas`
  measures the ramp again and it must equal slew * derate (RAMP_TOL).
* The other inputs are held (flat PWL sources: each input has one source, which each
  point writes with `alter`) at the levels given (one sensitising state of the
  group, from the Liberty function); power/nwell pins at VDD, ground/pwell pins at 0.
* ngspice's `meas` gives: the input's threshold crossing, the output's level just
  before the edge (out_first) and at the end of the window (out_last), the output's
  last crossing of the delay and slew thresholds of BOTH output edges, and the
  charge the input source delivers (INTEG of its current).
* The output edge is what the levels show: it must start within START_FRAC of VDD of
  one rail and end within SETTLE_FRAC of VDD of the other; rise if it ends higher.
  It is never taken from the function. An output that has not settled is run again
  with a longer window (never extrapolated); one that never crosses is an error.
* delay = output crossing (output_threshold_pct of that edge) - input crossing
  (input_threshold_pct of the input edge); transition = slew-threshold time of that
  edge / derate; input capacitance = charge / swing (both states settled DC, so it
  includes the Miller charge); check_liberty takes the mean of the rise and fall runs.
* Any failed run, missing crossing or non-finite value raises SpiceError naming the
  deck (the batch's) and the point. Each point is cached in its folder (resumable).

Side inputs: every sensitising state of each timing group (reffunction: its own
translation of the Liberty `function` to a Python expression over 0/1 integers,
evaluated with no builtins; with a `when`, only the states it holds in), and the arc
rule over them (refarcs: the maximum over the states, per output edge, delay and
transition each on its own; a pair of `when` groups also group by group).

Public:
  simulate_edge(cell, netlist, models, related_pin, out_pin, sides, in_edge, slew_ns,
                load_pf, header, work_dir, *, pg_pins=None) -> RefEdge
  side_inputs(function, related_pin, inputs, when="", sense="non_unate"): one state
                                     (reffunction.sensitising_states gives them all)
  reference_simulator(models, netlists, header, work_dir, liberty_functions, *,
                      pg_pins=None, n_workers=2) -> offgrid.Simulator
  check_liberty(liberty, models, netlists, header, work_dir, points=((1, 1), (5, 5)),
                *, n_workers=2) -> list[gates.GateResult]
  functions_of(liberty) / functions_of_cells(cells) / pg_pins_of(liberty): what
                                     reference_simulator takes
  fall_index(n, i), sense_of(out_for_rise, out_for_fall): from refarcs
`header` everywhere: the kit Liberty's path (sign-off; refkit reads its header and the
CDL beside it), a refkit.RefKit, or a record with the trip points for synthetic cases
(kitlib.LibHeader: its attributes, and the netlist's own port order).
"""
from __future__ import annotations

import hashlib
import json
import math
import re
from dataclasses import dataclass
from pathlib import Path
from wacor.core import gates
from wacor.core.spice import SpiceError, run_ngspice  # noqa: F401 (refbatch runs it from here)
from wacor.signoff.refs import refarcs, refliberty, refsta
from wacor.signoff.refs.refarcs import fall_index, sense_of  # noqa: F401 (public here)
from wacor.signoff.refs.refkit import Trip, instance_ports, ref_kit
from wacor.signoff.refs.reffunction import RefError, side_inputs  # noqa: F401


DECKS_DIR = Path(__file__).resolve().parent / "decks"   # this package's deck templates
DECK = "ref_edge.sp"         # a batch's deck head (refbatch: ref_edge_point.sp a point)
T_START_S = 50e-12           # the input edge starts here (DC operating point before)
TSTEP_S = 1e-12              # maximum time step, up to a 3 ns window (refbatch: beyond)
START_FRAC = 0.10            # the output starts within 10 % of VDD of a rail ...
SETTLE_FRAC = 0.01           # ... and ends within 1 % of VDD of the other
RAMP_TOL = 1e-3              # measured input slew-threshold time vs slew * derate
WINDOW_BASE_S = 0.5e-9       # settling window after the ramp: base + per pF of load
WINDOW_PER_PF_S = 15e-9
WINDOW_GROWTH = 4.0          # an unsettled point is run again with a 4x window ...
MAX_RUNS = 4                 # ... at most this many runs per point
STOP_GRID_S = 10e-12         # stop times on a 10 ps grid (see _stop_time)


# sky130 pg pin names, used when the caller gives no pg_pins (name -> pg_type)
DEFAULT_PG = {"VPWR": "primary_power", "VPB": "nwell", "VGND": "primary_ground",
              "VNB": "pwell"}


_POWER = ("primary_power", "nwell", "backup_power")
_GROUND = ("primary_ground", "pwell", "backup_ground")


# ====================================================================== one edge
@dataclass
class RefEdge:
    delay_ns: float
    transition_ns: float        # Liberty transition: slew-threshold time / derate
    cap_pf: float               # charge into the related pin / swing
    out_edge: str               # rise | fall, from the measured levels
    out_first_v: float
    out_last_v: float
    in_edge: str = ""
    deck: str = ""


def _pg_node(port: str, pg_pins: dict[str, str]) -> str | None:
    kind = pg_pins.get(port)
    if kind is None:
        return None
    if kind in _POWER:
        return "vdd"
    if kind in _GROUND:
        return "0"
    raise RefError(f"pg pin {port} of type {kind!r}")


def _models_line(models) -> str:
    s = str(models)
    return s.strip() if s.lstrip().startswith(".") else f'.include "{Path(models).resolve()}"'


def _parse_meas(out: str) -> dict[str, float]:
    vals = {}
    for m in re.finditer(r"^(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)", out, re.M):
        vals[m.group(1).lower()] = float(m.group(2))
    return vals


def _digest(*parts) -> str:
    h = hashlib.sha1()
    for p in parts:
        h.update(p if isinstance(p, bytes) else str(p).encode())
        h.update(b"\0")
    return h.hexdigest()


def _stop_time(t: float) -> float:
    """t rounded up to whole STOP_GRID_S. Measured: a stop time off the step grid
    (3.0575 ns after a ramp ending at 2.55 ns) made ngspice 45 end with "Timestep too
    small" at the stop time itself."""
    return math.ceil(t / STOP_GRID_S - 1e-9) * STOP_GRID_S


def _nodes(netlist: Path, cell: str, related_pin: str, out_pin: str, sides: dict,
           pg: dict[str, str], point: str, cdl: Path | None
           ) -> tuple[list[str], dict[str, str]]:
    """The ports in the CDL's order (refkit.instance_ports) and the node each one is
    tied to (rails by pg type)."""
    ports = instance_ports(netlist, cell, cdl)
    nodes, inputs = {}, []
    for p in ports:
        n = _pg_node(p, pg)
        if n is None:
            n = f"pin_{p.lower()}"
            if p != out_pin:
                inputs.append(p)
        nodes[p] = n
    if related_pin not in inputs or out_pin not in ports:
        raise RefError(f"{point}: ports {ports} lack the arc's pins")
    undriven = [p for p in inputs if p != related_pin and p not in sides]
    if undriven or set(sides) - set(inputs):
        raise RefError(f"{point}: sides {sides} do not cover the inputs {inputs}")
    return ports, nodes


def _edge(m: dict, failed: list, start_rail: float, end_rail: float, tp: Trip,
          in_edge: str, slew_ns: float, deck_path: Path, point: str) -> RefEdge:
    """Delay, transition and pin charge from the measures, each checked."""
    out_edge = "rise" if end_rail > start_rail else "fall"
    need = ["t_in", "ramp", f"t_out_{out_edge}", f"t_lower_{out_edge}",
            f"t_upper_{out_edge}", "q_in"]
    missing = [k for k in need if k not in m]
    if missing:
        raise SpiceError(deck_path, point, f"no crossing for {missing} (output {out_edge}; "
                                           f"ngspice: failed {failed})")
    want_ramp = slew_ns * 1e-9 * tp.derate
    if abs(m["ramp"] - want_ramp) > RAMP_TOL * want_ramp:
        raise SpiceError(deck_path, point, f"input ramp measures {m['ramp']:.6g} s between the "
                                           f"slew thresholds, wanted {want_ramp:.6g} s")
    t_lo, t_hi = m[f"t_lower_{out_edge}"], m[f"t_upper_{out_edge}"]
    span_t = (t_hi - t_lo) if out_edge == "rise" else (t_lo - t_hi)
    if not span_t > 0:
        raise SpiceError(deck_path, point, f"output {out_edge}: slew thresholds crossed in "
                                           f"the wrong order ({t_lo:.6g}, {t_hi:.6g} s)")
    swing = tp.vdd if in_edge == "rise" else -tp.vdd
    edge = RefEdge(delay_ns=(m[f"t_out_{out_edge}"] - m["t_in"]) / 1e-9,
                   transition_ns=span_t / tp.derate / 1e-9,
                   cap_pf=-m["q_in"] / swing / 1e-12, out_edge=out_edge,
                   out_first_v=m["out_first"], out_last_v=m["out_last"], in_edge=in_edge,
                   deck=str(deck_path))
    for name in ("delay_ns", "transition_ns", "cap_pf"):
        if not math.isfinite(getattr(edge, name)):
            raise SpiceError(deck_path, point, f"{name} is not finite")
    return edge


def simulate_edge(cell: str, netlist: Path, models: Path, related_pin: str, out_pin: str,
                  sides: dict, in_edge: str, slew_ns: float, load_pf: float, header,
                  work_dir: Path, *, pg_pins: dict[str, str] | None = None) -> RefEdge:
    """One input edge of one arc at one (slew ns, load pF) point, in its own folder.

    cell: full name; netlist: a file with `.subckt <cell>`; models: a model file (or a
    deck line starting with '.'); sides: level 0/1 of every other input; header: the
    kit Liberty's path (trip points, supply, temperature read from its header; port
    order from the CDL beside it), a refkit.RefKit, or for synthetic cases a record
    with the trip points (kitlib.LibHeader; the netlist's own port order); pg_pins: port ->
    pg_type (default: sky130's VPWR/VPB/VGND/VNB). Cached in work_dir/ref.json.
    Raises SpiceError naming the deck and the point on any failure or missing crossing.
    """
    from wacor.signoff.refs import refbatch      # (it imports this module)
    return refbatch.run_edges([dict(
        cell=cell, netlist=netlist, models=models, related_pin=related_pin, out_pin=out_pin,
        sides=sides, in_edge=in_edge, slew_ns=slew_ns, load_pf=load_pf, header=header,
        work_dir=work_dir, pg_pins=pg_pins)], 1)[0]


# ====================================================================== arcs
def _inputs(netlist: Path, cell: str, outputs, pg: dict[str, str],
            cdl: Path | None) -> list[str]:
    return [p for p in instance_ports(netlist, cell, cdl) if p not in pg and p not in outputs]


def _run_all(jobs: list[dict], n_workers: int) -> list[RefEdge]:
    """simulate_edge for every job, batched (refbatch: n_workers ngspice processes at
    once, several points each); jobs with one folder (one state of two timing groups,
    one point) are one run."""
    from wacor.signoff.refs import refbatch      # (it imports this module)
    return refbatch.run_edges(jobs, n_workers)


def functions_of(liberty: Path) -> dict[str, dict[str, str]]:
    """{cell: {output pin: function}} of a Liberty file (the reference's own reading)."""
    return {c.name: dict(c.functions) for c in refliberty.read_liberty(Path(liberty))}


def functions_of_cells(cells) -> dict[str, dict[str, str]]:
    """{cell: {output pin: function}} of records.CellChar records."""
    return {c.name: {p.name: p.function for p in c.pins if p.direction == "output"}
            for c in cells}


def pg_pins_of(liberty: Path) -> dict[str, dict[str, str]]:
    """{cell: {pg pin: pg_type}} of a Liberty file (the reference's own reading)."""
    return {c.name: dict(c.pg_pins) for c in refliberty.read_liberty(Path(liberty))}


def _job(cell, net, models, kit, pg, rp, pin, state, edge, s, c, work_dir) -> dict:
    return dict(cell=cell, netlist=net, models=models, related_pin=rp, out_pin=pin,
                sides=state, in_edge=edge, slew_ns=float(s), load_pf=float(c), header=kit,
                pg_pins=pg, work_dir=refarcs.folder(work_dir, cell, rp, pin, state, edge,
                                                    s, c))


def reference_simulator(models: Path, netlists: dict[str, Path], header, work_dir: Path,
                        liberty_functions: dict[str, dict[str, str]], *,
                        pg_pins: dict[str, dict[str, str]] | None = None, n_workers: int = 2):
    """An offgrid.Simulator: (cell, timing group, [(slew ns, load pF)]) -> per point
    (cell_rise, cell_fall, rise_transition, fall_transition) in ns, from simulate_edge.

    header: as simulate_edge takes it (sign-off: the kit Liberty's path).
    liberty_functions: {cell: {output pin: Liberty function}} (functions_of(lib)).
    The arc rule (refarcs): every state of the group (its timing_sense and `when`),
    both input edges at the point's slew (batched, n_workers ngspice at once); each
    value the maximum over the states and input edges that gave that output edge
    (measured). Each state's two runs must give one rise and one fall (RefError).
    simulate.prefetch([(cell, timing group, points), ...]) runs every point of those
    calls in one set of batches (offgrid.check_offgrid: all of a library's), which
    the calls then read.
    """
    work_dir = Path(work_dir)
    kit = ref_kit(header)
    memo: dict[str, RefEdge] = {}      # folder -> edge, of this simulator's runs

    def jobs_of(cell: str, arc, points) -> tuple[refarcs.Group, list, list[dict]]:
        if cell not in netlists or cell not in liberty_functions:
            raise RefError(f"no netlist or function for {cell}")
        funcs = liberty_functions[cell]
        pg = (pg_pins or {}).get(cell) or DEFAULT_PG
        if arc.pin not in funcs or not funcs[arc.pin]:
            raise RefError(f"{cell}: output {arc.pin} has no function")
        inputs = _inputs(netlists[cell], cell, funcs, pg, kit.cdl)
        group = refarcs.Group(0, arc.related_pin, arc.pin, arc.timing_sense, arc.when or "",
                              refarcs.group_states(funcs[arc.pin], arc.related_pin, inputs,
                                                   arc.timing_sense, arc.when or ""))
        keys, jobs = [], []
        for n, (s, c) in enumerate(points):
            for k, state in enumerate(group.states):
                for edge in refarcs.EDGES:
                    keys.append((0, k, n, 0, edge))
                    jobs.append(_job(cell, netlists[cell], models, kit, pg, arc.related_pin,
                                     arc.pin, state, edge, s, c, work_dir))
        return group, keys, jobs

    def run(jobs: list[dict]) -> list[RefEdge]:
        todo = [j for j in jobs if str(j["work_dir"]) not in memo]
        for j, e in zip(todo, _run_all(todo, n_workers)):
            memo[str(j["work_dir"])] = e
        return [memo[str(j["work_dir"])] for j in jobs]

    def simulate(cell: str, arc, points):
        group, keys, jobs = jobs_of(cell, arc, points)
        ref = dict(zip(keys, run(jobs)))
        rows = []
        for n, (s, c) in enumerate(points):
            for k, state in enumerate(group.states):
                if ref[(0, k, n, 0, "rise")].out_edge == ref[(0, k, n, 0, "fall")].out_edge:
                    raise RefError(f"{cell} {arc.related_pin}->{arc.pin} state {state} slew "
                                   f"{s:g} load {c:g}: both input edges give an output "
                                   f"{ref[(0, k, n, 0, 'rise')].out_edge} (measured)")
            w = refarcs.worst(ref, [group], n, 0)
            rows.append((w["delay_rise"], w["delay_fall"], w["slew_rise"], w["slew_fall"]))
        return rows

    def prefetch(requests) -> None:
        run([j for cell, arc, points in requests for j in jobs_of(cell, arc, points)[2]])
    simulate.prefetch = prefetch
    return simulate


# ====================================================================== a Liberty
def _cell_jobs(cell: refliberty.RefCell, groups, net: Path, models: Path, kit, pg, points,
               work_dir: Path) -> tuple[list[dict], list[tuple]]:
    """One reference run per (group, state, grid point, input edge), each input edge
    at its own slew; a run two groups share is one folder (_run_all runs it once)."""
    jobs, keys = [], []
    for g in groups:
        arc = cell.arcs[g.index]
        n1, n2 = len(arc.slews_ns), len(arc.loads_pf)
        for i, j in points:
            if not (0 <= i < n1 and 0 <= j < n2):
                raise RefError(f"{cell.name} {g.related_pin}->{g.pin}: no grid point "
                               f"({i}, {j}) in a {n1}x{n2} table")
            for k, state in enumerate(g.states):
                for edge, si in (("rise", i), ("fall", fall_index(n1, i))):
                    keys.append((g.index, k, i, j, edge))
                    jobs.append(_job(cell.name, net, models, kit, pg, g.related_pin, g.pin,
                                     state, edge, arc.slews_ns[si], arc.loads_pf[j],
                                     work_dir))
    return jobs, keys


def _queries(cell: refliberty.RefCell, by_pair, points) -> tuple[list, list]:
    """One OpenSTA query per pair and point (its groups must share one grid)."""
    queries, qmeta = [], []
    for (rp, pin), groups in by_pair.items():
        arc = cell.arcs[groups[0].index]
        grids = {(tuple(cell.arcs[g.index].slews_ns), tuple(cell.arcs[g.index].loads_pf))
                 for g in groups}
        if len(grids) != 1:
            raise RefError(f"{cell.name} {rp}->{pin}: the timing groups have other grids")
        for i, j in points:
            k = fall_index(len(arc.slews_ns), i)
            s_r, s_f, c = arc.slews_ns[i], arc.slews_ns[k], arc.loads_pf[j]
            queries.append(refsta.Query(rp, pin, s_r, s_f, c))
            qmeta.append((rp, pin, i, k, j, f"slew_rise[{i}] {s_r:.6g} ns slew_fall[{k}] "
                                            f"{s_f:.6g} ns load[{j}] {c:.6g} pF"))
    return queries, qmeta


def check_liberty(liberty: Path, models: Path, netlists: dict[str, Path], header,
                  work_dir: Path, points=((1, 1), (5, 5)), *,
                  n_workers: int = 2) -> list[gates.GateResult]:
    """Hold a written Liberty, as OpenSTA reads it, to the independent reference.

    header: as simulate_edge takes it (sign-off: the kit Liberty's path). For every
    timing group, every state of it (refarcs: the arc rule), at each (slew index i,
    load index j) of the group's own table indices, the input rising with slew i and
    falling with slew fall_index(n, i). gates.point: OpenSTA's delay and transition of
    both output edges, the worst over the pair's timing groups (refsta,
    ref_query.tcl), against the maximum over the groups' states of the measured
    output edges; for a pair of several groups with `when` (hdll: one group per
    side-input state, every group) also each group alone, through the OpenSTA edge
    whose condition is its `when`, against the runs of its own states (the state its
    `when` names, derived by reffunction from the `when` and the function); for a pair
    of several senses without `when` (hd's xor2, mux2 S) each sense's groups against
    their own states. gates.sense: the pair's sense (OpenSTA's) against the sense its
    measured states show, and for such pairs each group's sense (the `when` group's
    as OpenSTA reads it; hd: the declared one) against its states.
    gates.capacitance: every input pin (OpenSTA's) against the maximum over all
    states of all groups from the pin of the mean charge of the rise and fall runs
    at the first point. Returns every result; a simulation failure
    raises SpiceError, an OpenSTA warning sta.StaError, a function that names an
    unknown pin or that no state sensitises RefError, and so does a `when` that holds
    in no state or only where the related pin is blocked (naming cell and group).
    header: a gzipped kit Liberty (hdll's nldm/*.lib.gz) is read as it is (refkit);
    its slew_derate_from_library (hdll 0.75) sets the ramp and the transitions.
    A Liberty holding flops (cells with an `ff` group: refflop_lib.flop_names): the
    combinational checks above read a copy without them (work_dir/comb/), the flops
    get refflop.check_flop (CLK->Q at `points`, every constraint entry; its summary
    in work_dir/flop/summary.json).
    """
    liberty, work_dir = Path(liberty), Path(work_dir)
    kit = ref_kit(header)
    results: list[gates.GateResult] = []
    # imported here: refflop's deck module uses this module's helpers
    from wacor.signoff.refs import refflop, refflop_lib
    flops = refflop_lib.flop_names(liberty)
    if flops:
        flop_res, summary = refflop.check_flop(liberty, models, netlists, header,
                                               work_dir / "flop", points=points,
                                               n_workers=n_workers)
        (work_dir / "flop").mkdir(parents=True, exist_ok=True)
        (work_dir / "flop" / "summary.json").write_text(json.dumps(summary, indent=1,
                                                                   default=str) + "\n")
        results += flop_res
        liberty = refflop_lib.without_cells(liberty, flops, work_dir / "comb" / liberty.name)
    cells = []
    for cell in refliberty.read_liberty(liberty):
        if cell.name not in netlists:
            raise RefError(f"{liberty}: no netlist given for {cell.name}")
        net = Path(netlists[cell.name])
        pg = cell.pg_pins or DEFAULT_PG
        net_inputs = _inputs(net, cell.name, cell.functions, pg, kit.cdl)
        if sorted(net_inputs) != sorted(cell.inputs):
            raise RefError(f"{cell.name}: Liberty inputs {cell.inputs}, netlist inputs "
                           f"{net_inputs}")
        groups = refarcs.cell_groups(cell)
        by_pair = refarcs.pairs(groups)
        jobs, keys = _cell_jobs(cell, groups, net, models, kit, pg, points, work_dir)
        cells.append((cell, groups, by_pair, _queries(cell, by_pair, points), jobs, keys))
    # every cell's points in one set of batches (the workers busy across cells)
    edges = iter(_run_all([j for *_, jobs, _ in cells for j in jobs], n_workers))
    for cell, groups, by_pair, (queries, qmeta), jobs, keys in cells:
        ref = dict(zip(keys, [next(edges) for _ in jobs]))
        got = refsta.query_cell(liberty, cell.name, cell.inputs, list(cell.functions),
                                queries, work_dir / "sta" / cell.name)
        results += refarcs.point_results(cell.name, ref, got.answers, qmeta, by_pair)
        results += refarcs.sense_results(cell.name, ref, got.answers, by_pair, points)
        for p in cell.inputs:
            results.append(gates.capacitance(got.pin_caps.get(p, math.nan),
                                             refarcs.input_cap_pf(ref, groups, p, points[0]),
                                             f"{cell.name}/{p}"))
    return results
