"""The flop reference's stimulus, deck and measurement (refflop uses it): one trial is
one transient of the cell with a clock and a data waveform written out corner by
corner, several trials batched into one ngspice process (decks/ref_flop.sp, one
decks/ref_flop_trial.sp block per trial, `alter` of the PWL vectors and the load).

Independent of wacor.char: its own stimulus, ngspice's own `meas` (WHEN / FIND /
INTEG in the .control block), its own reading of the levels. Shared: the plumbing
(render, run_ngspice, SpiceError), the reference's own trip points and port order
(refkit) and its small helpers (reference: the pg rule, the models line, the `meas`
reader, the digest, the stop-time grid).

A trial (`Trial`), times at the pins' threshold crossings (the kit's input and output
threshold_pct), every ramp linear over its full swing  slew * derate / span  (span:
the slew thresholds' distance, from the kit header):
* t = 0: the clock low, D at the opposite of the value to capture (so Q must toggle).
  A flop of several data inputs (hdll's scan flop): the trial names the input that
  moves (`pin`, "D" below; "" = the flop's data pin), the levels the others hold
  throughout (`sides`) and whether the next state is the moving input's inverse there
  (`invert`: the input then moves to the inverse of the value Q captures); every data
  input has its own source, each trial sets all of them.
* The initialising pulse: the clock rises at T_INIT_NS and falls `hold` later, with
  INIT_SLEW_NS edges (the flop's DC operating point is bistable; a real flop of
  either edge captures D on one of them); where the trial needs the clock high
  before its own events it rises once more. `hold` = INIT_HOLD_NS + WINDOW_PER_PF_NS
  x load: the output settles before anything else moves. The output's level at the
  zone start (`t_zone`, one `hold` after the last initialising edge) must lie within
  START_FRAC x VDD of the rail D held, else the deck failed (SpiceError).
* The trial's own events from t_zone + ZONE_GAP_NS (kinds):
  - clkq: D toggles to the new value, ends FAR_GAP_NS before the capture edge starts;
    the capture edge (the edge the Liberty names) at the trial's clock slew; after
    the output settled (a window) the clock returns. Charges: the clock source over
    the capture edge and over the return edge, the D source over its edge.
  - setup: the D edge to the new value `offset_ns` before the capture edge
    (threshold to threshold); the clock stays.
  - hold: D goes to the value to capture LEAD_NS before the clock edge starts, and
    back `offset_ns` after it (threshold to threshold); the clock stays.
  - pulse: D toggles, ends LEAD_NS before a clock pulse of `pulse_level` (high: rise then
    fall; low: fall then rise) `offset_ns` wide (threshold to threshold); the capture
    edge is the pulse's edge of the trial's direction. A pulse narrower than a full
    swing triangle cannot be built (ValueError).
* The window after the last event: WINDOW_BASE_NS + WINDOW_PER_PF_NS x load; a trial
  whose output has neither toggled and settled at the new rail nor stayed at the old
  one is run again with a WINDOW_GROWTH times longer window, at most MAX_RUNS runs.

The outcome (`Outcome`): captured when the output crosses its threshold exactly once
after t_zone and ends within SETTLE_FRAC x VDD of the new rail; otherwise a failed
capture with the reason (it stays, it crosses n times, it does not settle, it switches
before the capture edge's crossing: another edge captured). The delay
is the output crossing minus the measured capture-edge crossing; the transition the
last slew-threshold times of the output's edge / derate. The capture edge's measured
slew-threshold time must equal slew x derate (RAMP_TOL). A missing level or edge
measure raises SpiceError naming the deck and the trial.

Each trial's outcome is cached under work_dir/trials/<digest>.json (resumable; the
digest covers the deck text, the models, the netlist and the limits here).
"""
from __future__ import annotations

import json
import math
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, field, replace
from pathlib import Path

from wacor.core import usage
from wacor.core.spice import SpiceError, render, run_ngspice
from wacor.signoff.refs.reference import (DEFAULT_PG, _digest, _models_line, _parse_meas,
                                          _pg_node, _stop_time)
from wacor.signoff.refs.refkit import Trip, instance_ports, ref_kit
from wacor.signoff.refs.reffunction import RefError

DECKS_DIR = Path(__file__).resolve().parent / "decks"
DECK, TRIAL_DECK = "ref_flop.sp", "ref_flop_trial.sp"
T_INIT_NS = 0.1              # the initialising clock edge's threshold crossing
INIT_SLEW_NS = 0.01          # the initialising pulse's edges (slew-threshold time)
INIT_HOLD_NS = 0.6           # ... each level held this long, + WINDOW_PER_PF_NS x load
ZONE_GAP_NS = 0.05           # the trial's first event starts this long after t_zone
FAR_GAP_NS = 0.5             # a 'far' D edge ends this long before the clock edge starts
LEAD_NS = 2.0                # hold, pulse: D at its level this long before the clock moves
WINDOW_BASE_NS = 0.7         # settling window after the last event: base ...
WINDOW_PER_PF_NS = 15.0      # ... + per pF of load
# Measured (tt, nominal legacy models, extracted dfxtp_1, all 42 constraint entries
# bisected to 0.94 ps, load 0.5 fF): FAR_GAP_NS 0.5 instead of 1.0 ns, WINDOW_BASE_NS
# 0.7 instead of 1.0 ns and INIT_HOLD_NS 0.4 instead of 0.6 ns move no value by more
# than 0.94 ps (one bisection step); a 1.31 fF load instead of 0.5 fF by at most 1.9 ps;
# the far CLK->Q is the same to 0.1 ps with D's slew 0.01 or 1.5 ns.
# LEAD_NS 2 ns, not FAR_GAP_NS: hdll's scan flop (sdfxtp_1, the kit's combined tt,
# every state of D, SCD, SCE bisected to 1 ps at clock and data slew 0.01 ns, D's
# leads and the far runs' gaps both set to 0.5 ... 4 ns) has a slow node on its scan
# path: SCD's hold_rising rise_constraint (D = 0, SCE = 1) is -60.4 ps with the level
# to capture reached 0.5 ns before the clock edge, -106.7 ps at 1 ns, -111.4 ps at 2,
# 3 and 4 ns (the other entries move <= 4.7 ps from 1 to 2 ns, <= 0.6 ps from 2 to
# 3 ns). The far CLK->Q moves much less (329.9 ps at 0.5 ns, 332.4 at 1 ns, 332.6 at
# 2 ns: 0.8 % of it, 0.16 of gates.point's bound) and keeps FAR_GAP_NS: the clkq
# timeline is the one test_refflop's early-stop test pins ngspice's stop on.
# hd's dfxtp_1 (the 16 entries tests/test_refflop.py bisects): leads and gaps 0.5 vs 1
# and 0.5 vs 2 ns move no value by more than 0.8 ps.
WINDOW_GROWTH = 4.0          # an unsettled trial runs again with a 4x window ...
MAX_RUNS = 3                 # ... at most this many runs
# ngspice 45 stops a transient with "Timestep too small" at a PWL corner that lies
# (n + 1/2) maximum steps after the previous corner with nothing moving in between
# (measured, 1 ps maximum step, a clock corner 995..1010 ps after the previous one:
# 15 of the 16 gaps of n + 0.5 ps failed, none of the 80 others; with a 0.9 ps maximum
# step none of the 96 failed; shifting the whole timeline does not help). Such a trial
# (its run ends before the window: no final level) is run again with the maximum step
# STEP_RETRY times the last, at most ABORT_TRIES runs; the last raises SpiceError.
# (A 0.9x step moves a CLK->Q delay by < 0.1 ps: measured 5 ps moves it 0.07 ps.)
STEP_RETRY = 0.9
ABORT_TRIES = 3
# The maximum time step. Measured (issue 27, the reference's own search of every
# constraint entry to 0.2 ps): on hd dfxtp_1's 3x3 grid at tt (the default job's fitted
# tt, a02934d's Liberty) 2 ps instead of 1 ps moves no searched value by more than one
# step of the search (0.200 ps, a tenth of the point bound's 2 ps term) and no CLK->Q by
# more than 0.055 ps, in 0.54 of the CPU (73 s against 135 s).
TSTEP_S = 2e-12
TD_EARLY_S = 1e-12           # a crossing is looked for from this long before its ramp
START_FRAC = 0.10            # the output at t_zone within 10 % of VDD of its rail
SETTLE_FRAC = 0.01           # ... and at the end within 1 % of VDD of a rail
RAMP_TOL = 1e-3              # measured capture-edge slew-threshold time vs slew x derate
BATCH_MAX = 12               # trials per ngspice process at most
KINDS = ("clkq", "setup", "hold", "pulse")
EDGES = ("rise", "fall")


@dataclass(frozen=True)
class Trial:
    kind: str                  # clkq | setup | hold | pulse
    cap_edge: str              # rise | fall: the clock edge that should capture
    clk_slew_ns: float
    d_slew_ns: float
    load_pf: float
    q_new: int                 # the value Q must capture (0 or 1)
    offset_ns: float = 0.0     # setup: D before the clock; hold: D after; pulse: width
    pulse_level: str = ""      # pulse: high | low
    label: str = ""            # the point, for messages
    pin: str = ""              # the data input that moves ("": the Dut's data pin)
    sides: tuple = ()          # ((pin, level), ...): the other data inputs, held
    invert: bool = False       # the next state is the moving input's inverse

    @property
    def pin_new(self) -> int:
        """The level the moving input takes (Q captures q_new)."""
        return self.q_new ^ int(self.invert)

    def __post_init__(self):
        if self.kind not in KINDS or self.cap_edge not in EDGES or self.q_new not in (0, 1):
            raise ValueError(f"bad trial {self}")
        if (self.kind == "pulse") != (self.pulse_level in ("high", "low")):
            raise ValueError(f"pulse_level {self.pulse_level!r} for a {self.kind} trial")


@dataclass
class Outcome:
    trial: Trial
    captured: bool
    reason: str                # '' when captured, else why not
    delay_ns: float            # capture-edge threshold -> Q threshold (NaN if not captured)
    transition_ns: float       # Q's slew-threshold time / derate (NaN if not captured)
    crossings: int             # Q threshold crossings after t_zone (2 = two or more)
    q_end_v: float
    charges_c: dict = field(default_factory=dict)   # clkq: clk_cap, clk_ret, d (C)
    deck: str = ""
    runs: int = 1              # windows tried (an unsettled run: a longer one)
    tries: int = 1             # runs of the last window (an early stop: a shorter step)
    window_ns: float = math.nan   # capture-edge crossing to the last measured instant


@dataclass(frozen=True)
class Dut:
    """The cell under test as the deck wires it."""
    cell: str
    netlist: Path
    models_line: str
    trip: Trip
    ports: tuple                # in the CDL's order
    nodes: tuple                # node of each port
    clk_pin: str
    d_pin: str
    q_pin: str
    data_pins: tuple = ()       # every data input (a D flop: d_pin alone)

    def node(self, pin: str) -> str:
        return self.nodes[self.ports.index(pin)]

    def source(self, pin: str) -> str:
        """The deck's voltage source on a data input."""
        return f"vin_{pin.lower()}"

    def inputs(self) -> tuple:
        return self.data_pins or (self.d_pin,)


def make_dut(cell: str, netlist: Path, models, header, clk_pin: str, d_pin: str,
             q_pin: str, pg_pins: dict[str, str] | None = None,
             data_pins: tuple | list | None = None) -> Dut:
    """The port order from the CDL (refkit), rails by pg type; every other port must be
    the clock, a data input (data_pins, default d_pin alone) or the output (RefError)."""
    kit = ref_kit(header)
    pg = dict(pg_pins) if pg_pins else DEFAULT_PG
    data = tuple(data_pins) if data_pins else (d_pin,)
    if d_pin not in data:
        raise RefError(f"{cell}: the data pin {d_pin} is not among the data inputs {data}")
    ports = instance_ports(Path(netlist), cell, kit.cdl)
    nodes = []
    for p in ports:
        n = _pg_node(p, pg)
        if n is None:
            if p not in (clk_pin, q_pin, *data):
                raise RefError(f"{cell}: port {p} is not the flop's clock, a data input or "
                               f"the output ({clk_pin}, {', '.join(data)}, {q_pin})")
            n = f"pin_{p.lower()}"
        nodes.append(n)
    if not {clk_pin, q_pin, *data} <= set(ports):
        raise RefError(f"{cell}: ports {ports} lack one of {clk_pin}, {data}, {q_pin}")
    return Dut(cell, Path(netlist).resolve(), _models_line(models), kit.trip, tuple(ports),
               tuple(nodes), clk_pin, d_pin, q_pin, data)


# ====================================================================== stimulus
def full_ns(tp: Trip, slew_ns: float, edge: str) -> float:
    """A Liberty transition's full-swing ramp time."""
    return slew_ns * tp.derate / ((tp.upper_pct[edge] - tp.lower_pct[edge]) / 100.0)


def _pre_ns(tp: Trip, slew_ns: float, edge: str) -> float:
    """Ramp start to its threshold crossing."""
    f = tp.in_pct[edge] / 100.0
    return full_ns(tp, slew_ns, edge) * (f if edge == "rise" else 1.0 - f)


def pulse_floor_ns(tp: Trip, clk_slew_ns: float, level: str) -> float:
    """The narrowest pulse (threshold to threshold) of `level` (high: rise then fall) a
    clock of this slew can make: a full-swing triangle, the second edge starting where
    the first ends (20-80 slew / 0.6 for the kit's thresholds)."""
    first, second = ("rise", "fall") if level == "high" else ("fall", "rise")
    return (full_ns(tp, clk_slew_ns, first) - _pre_ns(tp, clk_slew_ns, first)
            + _pre_ns(tp, clk_slew_ns, second))


class _Wave:
    """A PWL source built edge by edge (times in ns, levels 0/1)."""

    def __init__(self, tp: Trip, level: int, name: str):
        self.tp, self.level, self.name = tp, level, name
        self.edges: list[tuple[float, float, int]] = []     # (start, end, new level)

    @property
    def last_end(self) -> float:
        return self.edges[-1][1] if self.edges else 0.0

    def add(self, t_th: float, slew_ns: float) -> tuple[float, float]:
        """The next edge (the other level) with its threshold crossing at t_th."""
        edge = "fall" if self.level else "rise"
        start = t_th - _pre_ns(self.tp, slew_ns, edge)
        end = start + full_ns(self.tp, slew_ns, edge)
        if start < self.last_end - 1e-9 or start <= 0:
            raise ValueError(f"{self.name}: a {edge} edge at {t_th:.6g} ns (slew {slew_ns:g}"
                             f" ns) starts at {start:.6g} ns, before the previous edge ends "
                             f"({self.last_end:.6g} ns)")
        start = max(start, self.last_end)
        self.level = 1 - self.level
        self.edges.append((start, end, self.level))
        return start, end

    def pwl(self) -> str:
        v = self.tp.vdd
        lvl = 1 - self.edges[0][2] if self.edges else self.level
        pts = [(0.0, lvl)]
        for start, end, new in self.edges:
            if start > pts[-1][0]:
                pts.append((start, 1 - new))
            pts.append((end, new))
        return " ".join(f"{t * 1e-9:.12e} {lv * v:.6g}" for t, lv in pts)


@dataclass
class Waves:
    clk: str                   # PWL text (s, V)
    d: str                     # the moving data input's
    t_zone_ns: float
    cap_edge: str
    t_cap_start_ns: float      # the capture edge's ramp start
    t_events_end_ns: float     # the last event's end
    charges: dict = field(default_factory=dict)   # name -> (source, from ns, to ns|None)


def _init(tr: Trial, tp: Trip, pre_high: bool) -> tuple[_Wave, _Wave, float]:
    clk, d = _Wave(tp, 0, "clock"), _Wave(tp, 1 - tr.pin_new, tr.pin or "D")
    hold = INIT_HOLD_NS + WINDOW_PER_PF_NS * max(tr.load_pf, 0.0)
    t_init = T_INIT_NS
    clk.add(t_init, INIT_SLEW_NS)
    clk.add(t_init + hold, INIT_SLEW_NS)
    if pre_high:
        clk.add(t_init + 2 * hold, INIT_SLEW_NS)
    return clk, d, clk.last_end + hold


def build_waves(tr: Trial, tp: Trip, window_ns: float) -> Waves:
    """The trial's clock and D (module doc)."""
    if tr.kind == "pulse":
        pre_high = tr.pulse_level == "low"
    else:
        pre_high = tr.cap_edge == "fall"
    clk, d, t_zone = _init(tr, tp, pre_high)
    t0 = t_zone + ZONE_GAP_NS
    cs, ds, tau = tr.clk_slew_ns, tr.d_slew_ns, tr.offset_ns
    c_pre = _pre_ns(tp, cs, tr.cap_edge)
    d_new_edge = "rise" if tr.pin_new else "fall"
    charges = {}
    if tr.kind == "clkq":
        d_start, d_end = d.add(t0 + _pre_ns(tp, ds, d_new_edge), ds)
        cap_start, cap_end = clk.add(d_end + FAR_GAP_NS + c_pre, cs)
        ret_edge = "fall" if tr.cap_edge == "rise" else "rise"
        ret_start, _ = clk.add(cap_end + window_ns + _pre_ns(tp, cs, ret_edge), cs)
        charges = {"clk_cap": ("vclk", cap_start, ret_start), "clk_ret": ("vclk", ret_start, None),
                   "d": ("vd", d_start, cap_start)}      # vd: the moving input's
    elif tr.kind == "setup":
        t_cap = max(t0 + c_pre, t0 + _pre_ns(tp, ds, d_new_edge) + tau)
        d.add(t_cap - tau, ds)
        cap_start, _ = clk.add(t_cap, cs)
    elif tr.kind == "hold":
        _, pre_end = d.add(t0 + _pre_ns(tp, ds, d_new_edge), ds)
        back = "fall" if tr.pin_new else "rise"
        t_cap = max(pre_end + LEAD_NS + c_pre,
                    pre_end + ZONE_GAP_NS + _pre_ns(tp, ds, back) - tau)
        cap_start, _ = clk.add(t_cap, cs)
        d.add(t_cap + tau, ds)
    else:
        _, d_end = d.add(t0 + _pre_ns(tp, ds, d_new_edge), ds)
        first = "rise" if tr.pulse_level == "high" else "fall"
        second = "fall" if first == "rise" else "rise"
        t1 = d_end + LEAD_NS + _pre_ns(tp, cs, first)
        s1, _ = clk.add(t1, cs)
        s2, _ = clk.add(t1 + tau, cs)
        cap_start = s1 if tr.cap_edge == first else s2
        if tr.cap_edge not in (first, second):
            raise ValueError(tr.cap_edge)
    return Waves(clk.pwl(), d.pwl(), t_zone, tr.cap_edge, cap_start,
                 max(clk.last_end, d.last_end), charges)


# ====================================================================== the deck
def _trial_block(dut: Dut, tr: Trial, index: int, window_ns: float, tstep_s: float = TSTEP_S
                 ) -> tuple[str, float]:
    """One ref_flop_trial.sp block and its stop time (s)."""
    tp, v = dut.trip, dut.trip.vdd
    w = build_waves(tr, tp, window_ns)
    tstop = _stop_time((w.t_events_end_ns + window_ns) * 1e-9)
    t_last = tstop - tstep_s
    ce, qe = tr.cap_edge, ("rise" if tr.q_new else "fall")
    a, b = (tp.lower_pct[ce], tp.upper_pct[ce]) if ce == "rise" else (tp.upper_pct[ce],
                                                                      tp.lower_pct[ce])
    moving = tr.pin or dut.d_pin
    held = dict(tr.sides)
    if moving in held or set(held) | {moving} != set(dut.inputs()):
        raise RefError(f"{dut.cell}: trial {tr.kind} {tr.label} moves {moving} and holds "
                       f"{sorted(held)}; the data inputs are {list(dut.inputs())}")
    source = {"vclk": "vclk", "vd": dut.source(moving)}
    charges = "\n".join(
        f"meas tran q_{name} INTEG i({source[src]}) FROM={(t0 * 1e-9 - TD_EARLY_S):.12e} "
        f"TO={((t1 * 1e-9 - TD_EARLY_S) if t1 is not None else t_last):.12e}"
        for name, (src, t0, t1) in sorted(w.charges.items()) if src in source) or "* (none)"
    # the moving input's wave; each held input one level from t = 0 (two PWL points)
    data = "\n".join(
        f"alter @{dut.source(p)}[pwl] = [ "
        + (w.d if p == moving else f"0 {held[p] * v:.6g} 1e-9 {held[p] * v:.6g}") + " ]"
        for p in dut.inputs())
    text = render(DECKS_DIR / TRIAL_DECK, what=f"{tr.kind} {tr.label}", index=index,
                  cload_f=f"{tr.load_pf * 1e-12:.9e}", clk_pwl=w.clk, data_pwl=data,
                  tstep=f"{tstep_s:.3e}", tstop=f"{tstop:.6e}", clk_node=dut.node(dut.clk_pin),
                  q_node=dut.node(dut.q_pin), v_cap_th=f"{tp.in_pct[ce] / 100 * v:.6g}",
                  v_cap_a=f"{a / 100 * v:.6g}", v_cap_b=f"{b / 100 * v:.6g}",
                  cap_dir="RISE" if ce == "rise" else "FALL",
                  t_cap_td=f"{w.t_cap_start_ns * 1e-9 - TD_EARLY_S:.12e}",
                  t_zone=f"{w.t_zone_ns * 1e-9:.12e}", t_last=f"{t_last:.12e}",
                  v_q_th=f"{tp.out_pct[qe] / 100 * v:.6g}",
                  v_q_lower=f"{tp.lower_pct[qe] / 100 * v:.6g}",
                  v_q_upper=f"{tp.upper_pct[qe] / 100 * v:.6g}", charges=charges)
    return text, tstop


def _deck(dut: Dut, blocks: list[str], title: str) -> str:
    return render(DECKS_DIR / DECK, title=title, models_line=dut.models_line,
                  netlist=dut.netlist, temp_c=f"{dut.trip.temp:g}", vdd_node="vdd",
                  vdd_v=f"{dut.trip.vdd:.6g}", clk_node=dut.node(dut.clk_pin),
                  data_sources="\n".join(f"{dut.source(p)} {dut.node(p)} 0 pwl(0 0 1e-9 0)"
                                         for p in dut.inputs()),
                  q_node=dut.node(dut.q_pin),
                  cload_f="1e-15", instance_nodes=" ".join(dut.nodes), subckt=dut.cell,
                  trials="\n".join(blocks))


def _point(dut: Dut, tr: Trial) -> str:
    pulse = f", pulse {tr.pulse_level}" if tr.pulse_level else ""
    pin = tr.pin or dut.d_pin
    held = "".join(f", {p}={v}" for p, v in tr.sides)
    return (f"cell {dut.cell} {tr.kind} {tr.label} (capture on clock {tr.cap_edge}, clock "
            f"slew {tr.clk_slew_ns:g} ns, {pin} slew {tr.d_slew_ns:g} ns, load "
            f"{tr.load_pf:g} pF, Q to {tr.q_new}{held}, offset {tr.offset_ns:.6g} ns{pulse})")


# ====================================================================== measurement
class _Aborted(Exception):
    """The trial's transient ended before its window (no final level)."""


def classify(dut: Dut, tr: Trial, m: dict, deck: Path, runs: int, t_last_s: float = math.nan,
             tries: int = 1) -> Outcome:
    """The outcome of one trial from its measures (module doc); 'unsettled' in reason
    when a longer window may still decide it. _Aborted when the run ended early."""
    tp, v = dut.trip, dut.trip.vdd
    point = _point(dut, tr)
    if "q_end" not in m:
        raise _Aborted()
    for need in ("t_cap", "t_cap_a", "t_cap_b", "q_zone"):
        if need not in m or not math.isfinite(m[need]):
            raise SpiceError(deck, point, f"no measure {need}")
    want = tr.clk_slew_ns * 1e-9 * tp.derate
    if abs((m["t_cap_b"] - m["t_cap_a"]) - want) > RAMP_TOL * want:
        raise SpiceError(deck, point, f"capture edge slew-threshold time "
                                      f"{m['t_cap_b'] - m['t_cap_a']:.6g} s, wanted {want:.6g} s")
    start, target = (1 - tr.q_new) * v, tr.q_new * v
    if abs(m["q_zone"] - start) > START_FRAC * v:
        raise SpiceError(deck, point, f"the initialising pulse left Q at {m['q_zone']:.4g} V, "
                                      f"not at {start:.4g} V")
    crossings = 0 if "t_q1" not in m else (1 if "t_q2" not in m else 2)
    q_end = m["q_end"]
    charges = {k[2:]: m[k] for k in m if k.startswith("q_") and k not in ("q_zone", "q_end")}
    out = Outcome(tr, False, "", math.nan, math.nan, crossings, q_end, charges, str(deck), runs,
                  tries, (t_last_s - m["t_cap"]) / 1e-9)
    at_target = abs(q_end - target) <= SETTLE_FRAC * v
    if crossings >= 2:
        out.reason = "Q crosses its threshold more than once"
    elif crossings == 0 and abs(q_end - start) <= SETTLE_FRAC * v:
        out.reason = "Q stays (no capture)"
    elif not (crossings == 1 and at_target):
        out.reason = f"unsettled: Q at {q_end:.4g} V at the end ({crossings} crossing)"
    elif m["t_q1"] <= m["t_cap"]:
        out.reason = "Q switches before the capture edge (another edge captured)"
    else:
        lo, hi = m.get("t_q_lower"), m.get("t_q_upper")
        if lo is None or hi is None:
            raise SpiceError(deck, point, "no slew-threshold crossing of Q")
        span = (hi - lo) if tr.q_new else (lo - hi)
        if not span > 0:
            raise SpiceError(deck, point, "Q's slew thresholds crossed in the wrong order")
        out.captured = True
        out.delay_ns = (m["t_q1"] - m["t_cap"]) / 1e-9
        out.transition_ns = span / tp.derate / 1e-9
    return out


def _segments(text: str, n: int, deck: Path, points: list[str]) -> list[dict]:
    """The measures of each trial of one batch's output."""
    out = []
    for k in range(n):
        mo = re.search(rf"^wacor-trial-start {k}\s*$(.*?)^wacor-trial-done {k}\s*$", text,
                       re.M | re.S)
        if not mo:
            raise SpiceError(deck, points[k], "the trial did not finish")
        out.append(_parse_meas(mo.group(1)))
    return out


@dataclass
class _Job:
    key: str
    trial: Trial
    window_ns: float
    runs: int = 1              # window runs
    tries: int = 1             # runs of this window (an aborted one again, shorter step)

    @property
    def tstep_s(self) -> float:
        return TSTEP_S * STEP_RETRY ** (self.tries - 1)


def _run_batch(dut: Dut, jobs: list[_Job], folder: Path) -> tuple[list[dict], str]:
    blocks = [_trial_block(dut, j.trial, k, j.window_ns, j.tstep_s)[0]
              for k, j in enumerate(jobs)]
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / DECK
    deck.write_text(_deck(dut, blocks, f"{dut.cell}, {len(jobs)} trials"))
    points = [_point(dut, j.trial) for j in jobs]
    where = points[0] if len(points) == 1 else f"{len(points)} trials, the first {points[0]}"
    out = run_ngspice(deck, point=where, timeout_s=3600,
                      allow=("Error: measure", "Timestep too small", "simulation(s) aborted"))
    if "wacor-flop-batch-done" not in out:
        raise SpiceError(deck, where, "the batch did not finish")
    return _segments(out, len(jobs), deck, points), out


def _batches(jobs: list[_Job], est: list[float], n_workers: int) -> list[list[_Job]]:
    """Trials into batches of about equal simulated time (at most BATCH_MAX each)."""
    n = max(min(n_workers, len(jobs)), math.ceil(len(jobs) / BATCH_MAX), 1)
    loads = [[0.0, []] for _ in range(n)]
    for t, j in sorted(zip(est, jobs), key=lambda x: -x[0]):
        b = min(loads, key=lambda x: (x[0], len(x[1])))
        b[0] += t
        b[1].append(j)
    return [b[1] for b in loads if b[1]]


def _key(dut: Dut, tr: Trial) -> str:
    text, _ = _trial_block(dut, tr, 0, WINDOW_BASE_NS + WINDOW_PER_PF_NS * tr.load_pf)
    inc = re.match(r'\.include\s+"(.+)"', dut.models_line)
    models = (Path(inc.group(1)).read_bytes() if inc and Path(inc.group(1)).is_file()
              else dut.models_line)
    return _digest(text, _deck(dut, [], ""), models, dut.netlist.read_bytes(),
                   (DECKS_DIR / TRIAL_DECK).read_text(), START_FRAC, SETTLE_FRAC, RAMP_TOL,
                   WINDOW_GROWTH, MAX_RUNS, STEP_RETRY, ABORT_TRIES)


def _cached(cache: Path, keys: list[str]) -> dict[str, Outcome]:
    done = {}
    for k in set(keys):
        f = cache / f"{k}.json"
        if f.exists():
            try:
                got = json.loads(f.read_text())
                tr = got["trial"]
                tr["sides"] = tuple(tuple(x) for x in tr.get("sides", ()))
                done[k] = Outcome(**{**got, "trial": Trial(**tr)})
            except (ValueError, TypeError, KeyError):
                pass
    return done


def _next(dut: Dut, job: _Job, m: dict, deck: Path, out_text: str) -> Outcome | _Job:
    """The outcome of a run, or the job to run next (a longer window, a shorter step)."""
    try:
        t_last = _trial_block(dut, job.trial, 0, job.window_ns, job.tstep_s)[1] - job.tstep_s
        o = classify(dut, job.trial, m, deck, job.runs, t_last, job.tries)
    except _Aborted:
        if job.tries < ABORT_TRIES:
            return replace(job, tries=job.tries + 1)
        stops = re.findall(r"^.*Timestep too small.*$", out_text, re.M)
        raise SpiceError(deck, _point(dut, job.trial),
                         f"the transient ended early in {job.tries} runs, the maximum "
                         f"step {STEP_RETRY:g} times the last each time ({stops[:1]})"
                         ) from None
    if o.reason.startswith("unsettled"):
        if job.runs < MAX_RUNS:
            return _Job(job.key, job.trial, job.window_ns * WINDOW_GROWTH, job.runs + 1)
        o.reason = f"Q did not settle ({o.reason[len('unsettled: '):]}, {job.runs} runs)"
    return o


def run_trials(dut: Dut, trials: list[Trial], work_dir: Path, n_workers: int = 2
               ) -> list[Outcome]:
    """Every trial's outcome (module doc), n_workers ngspice processes at once."""
    work_dir = Path(work_dir)
    cache = work_dir / "trials"
    cache.mkdir(parents=True, exist_ok=True)
    keys = [_key(dut, tr) for tr in trials]
    done = _cached(cache, keys)
    first: dict[str, Trial] = {}
    for tr, k in zip(trials, keys):
        if k not in done:
            first.setdefault(k, tr)
    pending = [_Job(k, tr, WINDOW_BASE_NS + WINDOW_PER_PF_NS * tr.load_pf)
               for k, tr in first.items()]
    n = max(1, n_workers)          # the job's workers (one ngspice thread each)
    while pending:
        est = [_trial_block(dut, j.trial, 0, j.window_ns)[1] for j in pending]
        batches = _batches(pending, est, n)

        def go(batch: list[_Job]):
            folder = work_dir / "batches" / _digest(*(f"{j.key}{j.window_ns}{j.tries}"
                                                      for j in batch))[:16]
            measures, text = _run_batch(dut, batch, folder)
            return batch, measures, folder / DECK, text
        if n == 1 or len(batches) == 1:
            results = [go(b) for b in batches]
        else:
            with ThreadPoolExecutor(max_workers=n) as pool:
                results = list(pool.map(usage.carry(go), batches))
        pending = []
        for batch, measures, deck, text in results:
            for job, m in zip(batch, measures):
                nxt = _next(dut, job, m, deck, text)
                if isinstance(nxt, _Job):
                    pending.append(nxt)
                else:
                    done[job.key] = nxt
                    (cache / f"{job.key}.json").write_text(json.dumps(asdict(nxt), indent=1)
                                                           + "\n")
    return [done[k] for k in keys]
