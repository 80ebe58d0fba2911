"""The path check's ngspice side: one deck per report_dcalc arc (the same slew and
load network; a flop's clock-to-output arc in its own deck, the flop initialised by a
clock pulse first), and write_path_spice's deck with its OpenSTA 3.1.0 quirks fixed
(fix_path_deck; fix_register_deck for a path a register launches)."""
from __future__ import annotations

import math

import re
import sys
from dataclasses import dataclass
from pathlib import Path
from wacor.liberty.kitlib import LibHeader
from wacor.core import usage
from wacor.core.spice import SpiceError, render, run_ngspice
from concurrent.futures import ThreadPoolExecutor
from wacor.signoff.pathfiles import (LibCellInfo, SHORT_MIN_OHM, _node, bare_pins,
                                     clock_waveform, launch_data_source, sense_of)
from wacor.signoff.pathrecords import ArcCheck, PathCheckError


DECKS_DIR = Path(__file__).resolve().parent / "decks"   # this package's deck templates


# ngspice accuracy options for both decks (the transient step is set per deck): ngspice's
# own defaults, as char and the reference use. Measured: the tighter reltol=1e-4,
# abstol=1e-14, vntol=1e-7 stopped ngspice 45 with "Timestep too small" at t = 1.3e-16 s
# on a hold-out corner (seed 11, 50 dies: epFF, inv_8 A->Y on the routed path); with
# these options that arc measures 32.7931 ps, and 32.7927 ps at reltol=1e-4, abstol=1e-12.
SPICE_OPTIONS = "reltol=1e-3 abstol=1e-12 vntol=1e-6"
ARC_STEP_PS = 1.0             # .tran print step
ARC_MAX_STEP_PS = 0.5         # .tran maximum step (what sets the accuracy)
# ngspice 45 can end a run with "Timestep too small" AT its stop time, after the whole
# window was simulated (hold-out jobs, seeds 17 and 29: epFS/epFF inv_8 arcs; which stop
# time and step it trips on is erratic: 1.6 ns failed with a 1 ps print step in one deck
# and with 0.5 ps in another). Such a run is repeated with the stop time one grid step
# later, at most ARC_STOP_TRIES runs; any other failure, or the last try, raises.
ARC_STOP_TRIES = 3
# It can also trip inside the window, at a ramp's corner (measured: reg6, hd without
# inv_8 and a21oi_1, tt: the launch flop's CLK->Q deck at its clock's falling edge,
# 1.76975 ns, "trouble with node vwacor_d#branch"; with the maximum step 0.25 or 0.4 ps
# the same deck runs and measures 323.048 / 323.050 ps). Such a run is repeated with the
# maximum step halved, at most ARC_STEP_TRIES times.
ARC_STEP_TRIES = 2
ARC_T0_NS = 0.1               # quiet time before each input ramp
# Arc decks stop on a 10 ps grid. Measured: a stop time off it (1.61273 ns; a hold-out
# job, seed 17, 50 dies: epFS, inv_8 A->Y on the routed path) ended ngspice 45 with
# "Timestep too small" at the stop time itself; 1.62 ns runs (as refs/reference.py).
ARC_STOP_GRID_NS = 0.01


def arc_stop_ns(t_ns: float) -> float:
    """t rounded up to whole ARC_STOP_GRID_NS (float noise of 1e-9 grid units ignored)."""
    return math.ceil(t_ns / ARC_STOP_GRID_NS - 1e-9) * ARC_STOP_GRID_NS


# ------------------------------------------------------------------ ngspice: arcs
@dataclass(frozen=True)
class Thresholds:
    """The header's trip points as this check's ngspice decks use them. Kept apart from
    wacor.char.waveform.Thresholds on purpose: the tables were built with char's, so measuring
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


def _pg_node(info: LibCellInfo, port: str) -> str:
    """The deck's rail node of a pg port ("" for any other port)."""
    pg = info.pg_pins.get(port)
    if pg in ("primary_power", "backup_power", "nwell"):
        return "wacor_vdd"
    if pg in ("primary_ground", "backup_ground", "pwell"):
        return "wacor_vss"
    return ""


def _output_measures(a: ArcCheck, th: Thresholds, edge_end_ns: float,
                     later_stops: int) -> tuple[float, float, float, float]:
    """The output's delay threshold and slew trigger/target (V) for the arc's output
    edge, and the deck's stop time (ns) after the input edge ends at edge_end_ns: long
    enough for any answer within a factor of several of OpenSTA's."""
    vout = th.vdd_v * (th.out_rise if a.out_edge == "rise" else th.out_fall)
    if a.out_edge == "rise":
        s_trig, s_targ = th.vdd_v * th.slew_lo_rise, th.vdd_v * th.slew_hi_rise
    else:
        s_trig, s_targ = th.vdd_v * th.slew_hi_fall, th.vdd_v * th.slew_lo_fall
    tstop = arc_stop_ns(edge_end_ns + max(1.0, 8 * (a.sta_delay_ns + a.sta_slew_ns)))
    return vout, s_trig, s_targ, tstop + later_stops * ARC_STOP_GRID_NS


def arc_deck_text(i: int, a: ArcCheck, load: list[str], models: Path, cells_sp: Path,
                  ports: list[str], info: LibCellInfo, side: dict[str, int],
                  th: Thresholds, corner: str, later_stops: int = 0) -> str:
    """The ngspice deck of one arc in one side state (`side`: each other input pin's
    level): its cell, a linear input ramp with the arc's input slew, the load `load`
    (spice lines hanging on node `out`, the driver pin), and .meas of delay (d) and
    output slew (s) at the driver pin."""
    nodes = []
    for p in ports:
        if _pg_node(info, p):
            nodes.append(_pg_node(info, p))
        elif p == a.from_pin:
            nodes.append("in")
        elif p == a.to_pin:
            nodes.append("out")
        elif info.pins.get(p, {}).get("direction") == "input":
            if p not in side:
                raise PathCheckError("netlist", cells_sp, "arc deck",
                                     f"{a.where}: no level for side input {p}")
            nodes.append("wacor_vdd" if side[p] else "wacor_vss")
        elif info.pins.get(p, {}).get("direction") == "output":
            nodes.append(f"open_{_node(p)}")
        else:
            raise PathCheckError("netlist", cells_sp, "arc deck",
                                 f"{a.cell}: subckt port {p} is not a Liberty pin")
    ramp = th.ramp_ns(a.input_slew_ns, a.in_edge)
    v0, v1 = (0.0, th.vdd_v) if a.in_edge == "rise" else (th.vdd_v, 0.0)
    t0 = ARC_T0_NS
    vin = th.vdd_v * (th.in_rise if a.in_edge == "rise" else th.in_fall)
    vout, s_trig, s_targ, tstop = _output_measures(a, th, t0 + ramp, later_stops)
    return render(DECKS_DIR / "path_arcs.sp", corner=corner, models=Path(models).resolve(),
                  cells=Path(cells_sp).resolve(), temp_c=th.temp_c, options=SPICE_OPTIONS,
                  vdd_v=th.vdd_v, arc_index=i,
                  arc_comment=(f"{a.where}, side {_levels(side)}, "
                               f"input slew {a.input_slew_ns:.6g} ns, net {a.net} "
                               f"total {a.load_pf:.6g} pF (pins {a.pin_pf:.6g} + wire "
                               f"{a.wire_pf:.6g})"),
                  v0=v0, v1=v1, t0=t0, t_end=f"{t0 + ramp:.9g}", nodes=" ".join(nodes),
                  cell=a.cell, load="\n".join(load), step_ps=ARC_STEP_PS,
                  tstop_ns=f"{tstop:.6g}", max_step_ps=ARC_MAX_STEP_PS,
                  v_in_th=f"{vin:.6g}", v_out_th=f"{vout:.6g}", in_edge=a.in_edge,
                  out_edge=a.out_edge, s_trig=f"{s_trig:.6g}", s_targ=f"{s_targ:.6g}")


def _levels(side: dict[str, int]) -> str:
    return ",".join(f"{p}={v}" for p, v in sorted(side.items())) or "none"


# ------------------------------------------------------------------ ngspice: a flop's CLK->Q
# The clock-to-output deck (decks/path_clkq.sp): an initialising pulse whose high and
# low phases last CLKQ_PHASE_NS each, the data pin moving CLKQ_D_AFTER_NS after the
# initialising edge. hd dfxtp_1's setup and hold are below 0.2 ns at tt (kit table,
# 0.01-0.5 ns slews), so the data edge sits 0.5 ns after one edge and about 2.5 ns
# before the measured one: far from both.
CLKQ_PHASE_NS = 1.5
CLKQ_D_AFTER_NS = 0.5
# An initialised flop: Q within this fraction of VDD of the initialising level just
# before the measured edge (a flop left at its DC point can sit anywhere).
INIT_LEVEL_TOL = 0.1


def _flop_nodes(a: ArcCheck, info: LibCellInfo, ports: list[str], where,
                side: dict[str, int]) -> list[str]:
    """The flop's subckt nodes: clock `in`, output `out`, the data pin (the one the state
    `side` makes next_state follow) `wacor_d`, every other input (a scan flop's SCE,
    SCD) on the rail of its level in `side`."""
    clk, q, dpin = info.clock_to_q(side)
    if (a.from_pin, a.to_pin) != (clk, q):
        raise PathCheckError("liberty", where, "clk->q deck",
                             f"{a.where}: the flop's arc is {clk}->{q}")
    nodes = []
    for p in ports:
        if _pg_node(info, p):
            nodes.append(_pg_node(info, p))
        elif p in (clk, q, dpin):
            nodes.append({clk: "in", q: "out", dpin: "wacor_d"}[p])
        elif info.pins.get(p, {}).get("direction") == "output":
            nodes.append(f"open_{_node(p)}")
        elif info.pins.get(p, {}).get("direction") == "input" and p in side:
            nodes.append("wacor_vdd" if side[p] else "wacor_vss")
        else:
            raise PathCheckError("netlist", where, "clk->q deck",
                                 f"{a.cell}: port {p} is neither clock, data, output, rail "
                                 "nor an input with a level in the state")
    return nodes


def clkq_deck_text(i: int, a: ArcCheck, load: list[str], models: Path, cells_sp: Path,
                   ports: list[str], info: LibCellInfo, side: dict[str, int],
                   th: Thresholds, corner: str, later_stops: int = 0) -> str:
    """The ngspice deck of a flop's clock-to-output arc (decks/path_clkq.sp): `side`
    holds the data pin's level the measured edge captures; the load as arc_deck_text."""
    nodes = _flop_nodes(a, info, ports, cells_sp, side)
    dpin = info.clock_to_q(side)[2]
    ramp = th.ramp_ns(a.input_slew_ns, "rise")
    t1 = ARC_T0_NS
    t1_fall = t1 + ramp + CLKQ_PHASE_NS
    t2 = t1_fall + ramp + CLKQ_PHASE_NS
    td = t1 + ramp + CLKQ_D_AFTER_NS
    d1 = side[dpin]
    vout, s_trig, s_targ, tstop = _output_measures(a, th, t2 + ramp, later_stops)
    f = lambda t: f"{t:.9g}"   # noqa: E731  (times in ns)
    return render(DECKS_DIR / "path_clkq.sp", corner=corner, models=Path(models).resolve(),
                  cells=Path(cells_sp).resolve(), temp_c=th.temp_c, options=SPICE_OPTIONS,
                  vdd_v=th.vdd_v, arc_index=i,
                  arc_comment=(f"{a.where}, data {_levels(side)}, clock slew "
                               f"{a.input_slew_ns:.6g} ns, net {a.net} total {a.load_pf:.6g} pF "
                               f"(pins {a.pin_pf:.6g} + wire {a.wire_pf:.6g})"),
                  d_after_ns=f(CLKQ_D_AFTER_NS), d_before_ns=f(t2 - td - ramp),
                  t1=f(t1), t1_end=f(t1 + ramp), t1_fall=f(t1_fall),
                  t1_fall_end=f(t1_fall + ramp), t2=f(t2), t2_end=f(t2 + ramp),
                  td=f(td), td_end=f(td + ramp), d0_v=th.vdd_v * (1 - d1), d1_v=th.vdd_v * d1,
                  nodes=" ".join(nodes), cell=a.cell, load="\n".join(load),
                  step_ps=ARC_STEP_PS, tstop_ns=f"{tstop:.6g}", max_step_ps=ARC_MAX_STEP_PS,
                  v_in_th=f"{th.vdd_v * th.in_rise:.6g}", v_out_th=f"{vout:.6g}",
                  out_edge=a.out_edge, s_trig=f"{s_trig:.6g}", s_targ=f"{s_targ:.6g}")


def check_initialised(q_v: float | None, want_level: int, vdd_v: float, deck: Path,
                      point: str, what: str = "Q") -> float:
    """A flop's output just before the measured edge must sit at the initialising
    level (INIT_LEVEL_TOL of VDD); else SpiceError naming the deck and point."""
    if q_v is None:
        raise SpiceError(deck, point, f"{what} before the measured edge not measured")
    if not abs(q_v - vdd_v * want_level) <= INIT_LEVEL_TOL * vdd_v:
        raise SpiceError(deck, point, f"the flop was not initialised: {what} at {q_v:.4g} V "
                         f"before the measured edge, want {vdd_v * want_level:g} V")
    return q_v


def simulate_arcs(jobs: list[tuple[ArcCheck, dict[str, int], list[str]]], deck_dir: Path,
                  models: Path, cells_sp: Path, ports: dict[str, list[str]],
                  libinfo: dict[str, LibCellInfo], th: Thresholds, corner: str,
                  workers: int = 2) -> list[tuple[float, float]]:
    """One ngspice run per job (arc, side state, load lines), each its own deck and
    adaptive step, `workers` at a time; returns (delay ns, slew ns) per job. A failed
    or unmeasured run raises SpiceError naming the deck and the arc."""
    deck_dir = Path(deck_dir)
    deck_dir.mkdir(parents=True, exist_ok=True)
    decks = [deck_dir / (f"arc{i:02d}_{_node(a.inst)}_{a.from_pin}{a.in_edge}_{a.out_edge}_"
                         f"{_node(_levels(side))}.sp") for i, (a, side, _) in enumerate(jobs)]

    def one(k: int) -> tuple[float, float]:
        a, side, load = jobs[k]
        point = (f"{corner}: arc {a.where} side {_levels(side)}, slew {a.input_slew_ns:.4g} ns, "
                 f"load {a.load_pf:.4g} pF")
        flop = libinfo[a.cell].sequential
        text = clkq_deck_text if flop else arc_deck_text
        out = run_arc(decks[k], point, lambda later: decks[k].write_text(text(
            k, a, load, models, cells_sp, ports[a.cell], libinfo[a.cell], side,
            th, corner, later)))
        if flop:   # Q sat at the opposite of the level the measured edge gives
            check_initialised(find_value(out, "q0"), 0 if a.out_edge == "rise" else 1,
                              th.vdd_v, decks[k], point)
        vals = _measures(out)
        if "d" not in vals or "s" not in vals:
            raise SpiceError(decks[k], point, "measurement missing")
        return vals["d"] / 1e-9, vals["s"] / 1e-9 / th.derate

    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        return list(pool.map(usage.carry(one), range(len(jobs))))


_TOO_SMALL = re.compile(r"Timestep too small; time = ([-+0-9.eE]+)")
_TRAN_STOP = re.compile(r"^\.tran\s+\S+\s+([0-9.eE+-]+)n\b", re.M)
_TRAN_MAX = re.compile(r"^(\.tran\s+\S+\s+\S+\s+\S+\s+)([0-9.eE+-]+)p\s*$", re.M)


def ended_at_stop(message: str, deck: Path) -> bool:
    """ngspice stopped with 'Timestep too small' at the deck's own stop time (within
    one maximum step): the whole window ran, the end point tripped (see ARC_STOP_TRIES)."""
    m, t = _TOO_SMALL.search(message), _TRAN_STOP.search(Path(deck).read_text())
    if not (m and t):
        return False
    return abs(float(m.group(1)) - float(t.group(1)) * 1e-9) <= ARC_MAX_STEP_PS * 1e-12


def halve_max_step(deck: Path) -> float:
    """Rewrite the deck's .tran line with its maximum step halved; the new step (ps)."""
    text = Path(deck).read_text()
    m = _TRAN_MAX.search(text)
    if not m:
        raise SpiceError(deck, "-", "no .tran line with a maximum step to halve")
    step_ps = float(m.group(2)) / 2
    Path(deck).write_text(text[:m.start(2)] + f"{step_ps:g}" + text[m.end(2):])
    return step_ps


def run_arc(deck: Path, point: str, write) -> str:
    """write(later) writes the deck with its stop time `later` grid steps on; run it,
    again with a later stop while ngspice trips at the stop itself (ARC_STOP_TRIES),
    and with the maximum step halved while it trips inside the window (ARC_STEP_TRIES);
    any other failure, or a trip past its tries, raises."""
    later = halvings = 0
    while True:
        write(later)
        for _ in range(halvings):
            halve_max_step(deck)
        try:
            return run_ngspice(deck, point=point)
        except SpiceError as exc:
            if ended_at_stop(str(exc), deck) and later + 1 < ARC_STOP_TRIES:
                later += 1
                what = f"at the stop time; again with the stop {ARC_STOP_GRID_NS * 1e3:g} ps later"
            elif (_TOO_SMALL.search(str(exc)) and not ended_at_stop(str(exc), deck)
                  and halvings < ARC_STEP_TRIES):
                halvings += 1
                what = "inside the window; again with the maximum step halved"
            else:
                raise
            print(f"[wacor] path: {point}: ngspice tripped {what} ({deck.name})",
                  file=sys.stderr, flush=True)


def find_value(out: str, name: str) -> float | None:
    """A `.meas ... find ... at=` result from ngspice's output (None: absent)."""
    m = re.search(r"^" + re.escape(name) + r"\s*=\s*([-+\d.eE]+)\s*$", out, re.M | re.I)
    return float(m.group(1)) if m else None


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


def _common_fixes(src: Path) -> list[str]:
    """OpenSTA 3.1.0's deck lines with its quirks fixed: shorts below SHORT_MIN_OHM
    raised to it, the .print (and its continuations) and the closing .end dropped."""
    out = []
    skip_print = False
    for line in Path(src).read_text().splitlines():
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
    return out


def _thresholds_v(th: Thresholds, start_edge: str, end_edge: str) -> dict[str, str]:
    vin = th.vdd_v * (th.in_rise if start_edge == "rise" else th.in_fall)
    vout = th.vdd_v * (th.out_rise if end_edge == "rise" else th.out_fall)
    if end_edge == "rise":
        s_trig, s_targ = th.vdd_v * th.slew_lo_rise, th.vdd_v * th.slew_hi_rise
    else:
        s_trig, s_targ = th.vdd_v * th.slew_hi_fall, th.vdd_v * th.slew_lo_fall
    return dict(vth_in_v=f"{vin:.6g}", vth_out_v=f"{vout:.6g}", slew_trig_v=f"{s_trig:.6g}",
                slew_targ_v=f"{s_targ:.6g}")


def fix_path_deck(src: Path, dst: Path, *, temp_c: float, startpoint: str, endpoint: str,
                  start_edge: str, end_edge: str, endpoint_load_pf: float,
                  th: Thresholds) -> Path:
    """A copy of OpenSTA's deck with its quirks fixed (see the module doc)."""
    out = _common_fixes(src)
    out.append(render(DECKS_DIR / "path_fix.sp", temp_c=temp_c, options=SPICE_OPTIONS,
                      endpoint=endpoint, endpoint_load_pf=f"{endpoint_load_pf:.9g}",
                      startpoint=startpoint, start_edge=start_edge, end_edge=end_edge,
                      **_thresholds_v(th, start_edge, end_edge)))
    out.append(".end")
    dst.write_text("\n".join(out) + "\n")
    return dst


@dataclass(frozen=True)
class RegisterLaunch:
    """What fix_register_deck needs of a register-to-register path: the clock port
    (the deck's clock source node), the launch flop (its instance, Liberty cell info),
    the capture flop (instance, cell, its subckt port order), every design instance's
    cell (for bare pin caps) and the Liberty pin cap of (cell, pin, edge) in pF."""
    clock_port: str
    launch: str
    launch_info: LibCellInfo
    capture: str
    capture_cell: str
    capture_info: LibCellInfo
    capture_ports: tuple[str, ...]
    cell_of: dict
    pin_cap_pf: object          # callable(cell, pin, edge) -> pF


def fix_register_deck(src: Path, dst: Path, *, reg: RegisterLaunch, endpoint: str,
                      end_edge: str, edges: dict[str, str], sta_arrival_ns: float,
                      sta_end_slew_ns: float, th: Thresholds) -> tuple[Path, list[str], float]:
    """A copy of OpenSTA 3.1.0's deck of a path launched by a register, fixed as
    fix_path_deck and beyond (the module doc of pathcheck): the launch flop is
    initialised (its data pin starts at the opposite level, the first clock edge
    captures it, the data pin moves in the middle of the first high phase), the
    second rising clock edge is measured, the capture flop hangs on the endpoint
    (clocked by the clock source), pins the deck leaves bare get their Liberty pin cap,
    and the run stops after the measured edge. Returns (dst, notes, the start of the
    measured clock ramp in ns: the launch Q is read there)."""
    lines = _common_fixes(src)
    clk = clock_waveform(lines, reg.clock_port, th.vdd_v)
    notes = [f"clock source {reg.clock_port} as OpenSTA wrote it: rising edges at "
             f"{', '.join(f'{t:.4g}' for t in clk.rises_ns)} ns; the second is measured"]
    lck, lq, ld = reg.launch_info.clock_to_q()
    want = 1 if edges[f"{reg.launch}/{lq}"] == "rise" else 0
    t_sw = (clk.rises_ns[0] + clk.falls_ns[0]) / 2
    half = clk.ramp_ns / 2
    k = launch_data_source(lines, reg.launch, lck, lq, ld)
    name = lines[k].split()[0]
    v1, v0 = th.vdd_v * want, th.vdd_v * (1 - want)
    lines[k] = (f"{name} {reg.launch}/{ld} 0 pwl(0 {v0:g} {t_sw - half:.6g}n {v0:g} "
                f"{t_sw + half:.6g}n {v1:g})")
    notes.append(f"launch {reg.launch}/{ld}: {1 - want} until {t_sw:.4g} ns (mid first high "
                 f"phase), then {want}; OpenSTA held it at {want} from t=0")
    for k, node, cap_pf in bare_pins(lines, reg.cell_of, reg.pin_cap_pf, edges, {endpoint}):
        lines.insert(k, f"cwacor_pin_{_node(node)} {node} 0 {cap_pf:.9g}p")
        notes.append(f"bare pin {node}: its Liberty pin cap {cap_pf * 1e3:.4g} fF")
    stop = arc_stop_ns(clk.rises_ns[1] + 2 * (sta_arrival_ns + sta_end_slew_ns))
    lines = [f".tran {ARC_STEP_PS}p {stop:.6g}n 0 {ARC_MAX_STEP_PS}p"
             if ln.split()[:1] == [".tran"] else ln for ln in lines]
    cap = reg.capture_info
    cck, _, cd = cap.clock_to_q()
    nodes = []
    for p in reg.capture_ports:
        pg = cap.pg_pins.get(p)
        nodes.append("wacor_vdd" if pg in ("primary_power", "backup_power", "nwell") else
                     "wacor_vss" if pg in ("primary_ground", "backup_ground", "pwell") else
                     reg.clock_port if p == cck else endpoint if p == cd else
                     # a scan flop's held inputs (SCE, SCD) at their case levels
                     ("wacor_vdd" if cap.held[p] else "wacor_vss") if p in cap.held else
                     f"wacor_open_{_node(p)}")
    notes.append(f"capture {reg.capture} on the endpoint, clocked by {reg.clock_port}"
                 + (f", {_levels(cap.held)} held" if cap.held else ""))
    t0 = clk.rise_starts_ns[1]
    lines.append(render(DECKS_DIR / "path_reg_fix.sp", temp_c=th.temp_c, options=SPICE_OPTIONS,
                        vdd_v=th.vdd_v, capture=reg.capture, capture_nodes=" ".join(nodes),
                        capture_cell=reg.capture_cell, clock=reg.clock_port,
                        endpoint=endpoint, end_edge=end_edge, t_after=f"{t0:.6g}",
                        launch_q=f"{reg.launch}/{lq}", stop_ns=f"{stop:.6g}",
                        **_thresholds_v(th, "rise", end_edge)))
    lines.append(".end")
    dst.write_text("\n".join(lines) + "\n")
    return dst, notes, t0


# ------------------------------------------------------------------ the deck's side levels
# OpenSTA 3.1.0's write_path_spice picks a side input's level from the cell function
# alone and can hold a non-unate arc's side input at the level that moves the output
# the wrong way (kit-facts; measured: xor2_1 A->X with B free, deck B=0 for a
# negative_unate arc). Every stage's side levels are therefore read back from the deck.
_GATE = re.compile(r"^\* Gate (\S+) (\S+) -> (\S+)\s*$")
_VSRC = re.compile(r"^(v\S*)\s+(\S+)/(\S+)\s+0\s+(\S+)\s*$", re.I)
LEVEL_TOL_V = 1e-6      # a side source must sit on a rail (the deck prints 3 decimals)


def check_deck_sides(text: str, edges: dict[str, str], cell_of: dict[str, str],
                     libinfo: dict[str, LibCellInfo], held: dict[tuple[str, str], int],
                     vdd_v: float) -> tuple[str, list[dict], list[str], list[str]]:
    """Each stage of a write_path_spice deck: the side inputs' levels (its voltage
    sources), evaluated with the cell's Liberty function, must give the sense of the arc
    OpenSTA reports (edges: "inst/pin" -> rise/fall along the path) and must be the
    design's case-analysis levels (held: (inst, pin) -> level). A level that differs
    from the design's is rewritten to it when the design's levels give the reported
    sense. Returns (deck text, one record a stage, corrections, wrong levels: what
    could not be corrected)."""
    lines = text.splitlines()
    stages, corrections, wrong = [], [], []
    gate = None
    for k, line in enumerate(lines):
        m = _GATE.match(line)
        if m:
            gate = dict(inst=m.group(1), from_pin=m.group(2), to_pin=m.group(3), src={})
            stages.append(gate)
            continue
        if line.lower().startswith(".ends"):
            gate = None
        v = _VSRC.match(line)
        if gate is None or not v or v.group(2) != gate["inst"]:
            continue
        info = libinfo[cell_of[gate["inst"]]]
        if v.group(3) in info.inputs() and v.group(3) != gate["from_pin"]:
            gate["src"][v.group(3)] = (k, v.group(1), float(v.group(4)))
    out = []
    for g in stages:
        inst, fp, tp = g.pop("inst"), g.pop("from_pin"), g.pop("to_pin")
        info, src = libinfo[cell_of[inst]], g.pop("src")
        where = f"{inst} ({cell_of[inst].split('__')[-1]}) {fp}->{tp}"
        e_in, e_out = edges.get(f"{inst}/{fp}"), edges.get(f"{inst}/{tp}")
        if e_in is None or e_out is None:
            raise PathCheckError("OpenSTA", "write_path_spice", "deck",
                                 f"stage {where} is not on the reported path")
        sense = "positive_unate" if e_in == e_out else "negative_unate"
        if info.sequential:
            out.append(_flop_stage(lines, inst, fp, tp, e_out, info, src, where, vdd_v,
                                   corrections, wrong))
            continue
        sides = [p for p in info.inputs() if p != fp]
        deck, bad_level = {}, []
        for p in sides:
            if p not in src:
                raise PathCheckError("OpenSTA", "write_path_spice", "deck",
                                     f"stage {where}: no source holds side input {p}")
            lvl = src[p][2]
            deck[p] = 1 if abs(lvl - vdd_v) <= LEVEL_TOL_V else 0 if abs(lvl) <= LEVEL_TOL_V else -1
            if deck[p] < 0:
                bad_level.append(p)
        want = {p: held.get((inst, p), deck[p]) for p in sides}
        deck_sense = "" if bad_level else sense_of(info.pins[tp]["function"], fp, deck)
        ok = -1 not in want.values() and sense_of(info.pins[tp]["function"], fp, want) == sense
        fixed = []
        if ok:
            for p in sides:
                if want[p] != deck[p]:
                    k, name, _ = src[p]
                    lines[k] = f"{name} {inst}/{p} 0 {vdd_v if want[p] else 0.0:.3f}"
                    fixed.append(p)
                    corrections.append(f"{where}: deck held {p}={deck[p]} ({deck_sense or 'not sensitised'}),"
                                       f" the design holds {p}={want[p]} (reported {sense})")
        else:
            wrong.append(f"{where}: deck holds {_levels(deck)} ({deck_sense or 'not sensitised'}); "
                         f"reported {sense}; the design's case analysis gives no level that "
                         f"produces it")
        out.append(dict(inst=inst, arc=f"{fp}->{tp}", sense=sense, deck=deck, deck_sense=deck_sense,
                        design=want, corrected=fixed, ok=ok))
    if not out:
        raise PathCheckError("OpenSTA", "write_path_spice", "deck", "no '* Gate' stage in the deck")
    return "\n".join(lines) + "\n", out, corrections, wrong


def _rail(level_v: float, vdd_v: float) -> int:
    return 1 if abs(level_v - vdd_v) <= LEVEL_TOL_V else 0 if abs(level_v) <= LEVEL_TOL_V else -1


def _flop_stage(lines: list[str], inst: str, fp: str, tp: str, e_out: str,
                info: LibCellInfo, src: dict, where: str, vdd_v: float,
                corrections: list[str], wrong: list[str]) -> dict:
    """A launch flop's stage: its clock-to-output arc, the data pin's source at the
    level the clock edge captures (next_state is the data pin: Q rises with D=1).
    OpenSTA 3.1.0 holds D at that level from t=0 (WriteSpice::seqPortValues), which
    does not by itself initialise the flop (fix_register_deck does); a level that is
    not the captured one is rewritten to it, as is a held input of a scan flop (SCE,
    SCD: LibCellInfo.held) that is not at the design's level."""
    clk, q, dpin = info.clock_to_q()
    if (fp, tp) != (clk, q):
        raise PathCheckError("OpenSTA", "write_path_spice", "deck",
                             f"stage {where}: the flop's arc is {clk}->{q}")
    if dpin not in src:
        raise PathCheckError("OpenSTA", "write_path_spice", "deck",
                             f"stage {where}: no source holds data pin {dpin}")
    want = 1 if e_out == "rise" else 0
    k, name, lvl = src[dpin]
    deck = _rail(lvl, vdd_v)
    fixed = []
    if deck != want:
        lines[k] = f"{name} {inst}/{dpin} 0 {vdd_v if want else 0.0:.3f}"
        fixed.append(dpin)
        corrections.append(f"{where}: deck held {dpin} at {lvl:g} V, the {e_out} of {tp} "
                           f"captures {dpin}={want}")
    decks, design = {dpin: deck}, {dpin: want}
    # a scan flop's held inputs (SCE, SCD): at the design's case levels
    for p, lv in sorted(info.held.items()):
        if p not in src:
            raise PathCheckError("OpenSTA", "write_path_spice", "deck",
                                 f"stage {where}: no source holds {p}")
        k, name, v = src[p]
        decks[p], design[p] = _rail(v, vdd_v), lv
        if decks[p] != lv:
            lines[k] = f"{name} {inst}/{p} 0 {vdd_v if lv else 0.0:.3f}"
            fixed.append(p)
            corrections.append(f"{where}: deck held {p} at {v:g} V, the design holds {p}={lv}")
    return dict(inst=inst, arc=f"{fp}->{tp}", sense="rising_edge", deck=decks,
                deck_sense="rising_edge" if deck == want else "", design=design,
                corrected=fixed, ok=True)
