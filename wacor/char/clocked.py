"""The clock-to-output arc kind of a flop (timing_type rising_edge): cell_rise/fall and
rise/fall_transition on the kit's (clock slew x load) grid, and the flop's pin
capacitances, from trials of wacor.char.flop.

One trial per (Q edge, clock slew, load). Its clock (times from T0_S):
  an initialising pulse (the smallest grid slew, high INIT_HIGH_S) that captures the
  data pin's first level, so Q starts at the other rail from the one it will go to;
  the data pin then moves to the level to capture, DATA_AFTER_FALL_S after the pulse
  falls and FAR_S before the measured edge starts (far outside any setup time);
  the measured rising edge, a linear ramp of the table's slew (full-swing time as for a
  combinational input: slew * derate / slew span); the load on Q.
delay = Q's delay-threshold crossing minus the clock's; transition = Q's slew-threshold
time / derate. Q must sit at its first rail when the measured edge starts (the pulse
set it, and the clock's falling edge and the data edge did not move it: the arc is the
rising edge's), then cross once to the other rail and settle within 1 % (else the
window grows, as for combinational points).

Pin capacitance, C = Q / dV from the charge each source delivers over a quiet window:
the clock's rise (measured edge) and fall (initialising pulse), the data pin's rise and
fall while the clock is low (the master latch open: its input charge counted); each the
mean of rise and fall, the largest over the trials of the first grid point.
"""
from __future__ import annotations

import itertools
import math
from dataclasses import dataclass, replace
from pathlib import Path
from typing import ClassVar

from wacor.char.common import CharError
from wacor.char.flop import (TSTEP_S, FlopFunction, FlopJob, PinState, Trial, TrialResult,
                             run_trials)
from wacor.char.functions import parse_function
from wacor.core.errors import simulation_failure
from wacor.core.records import PinChar, Table2D, TimingArc
from wacor.liberty.kitlib import KitCell

T0_S = 20e-12                 # the initialising pulse's ramp start
INIT_HIGH_S = 0.5e-9          # its flat top (kit tt min_pulse_width high: 0.17 ns)
DATA_AFTER_FALL_S = 0.3e-9    # data moves this long after the pulse's fall ends
FAR_S = 0.8e-9                # ... and this long before the measured edge starts
WINDOW_GROWTH = 3.0
MAX_EXTENSIONS = 4
TASK_POINTS = 25              # trials per parallel task


SETTLE_S_PER_F = 30e3        # Q settles to 1 % in about 4 time constants: ~26 ns/pF
# A trial's maximum time step: its first window after the measured edge's ramp over
# STEPS_PER_WINDOW, at least TSTEP_S (a heavy load's slow Q needs no 1 ps steps; Q's
# edge comes from the flop's output stage, fast after a slow clock too). Measured
# against 0.1 ps (hd dfxtp_1, tt, extracted, Q rise over 24 points of the largest clock
# slews): CLK->Q within 0.07 ps (0.013 %, as 1 ps), transition 0.10 % (as 1 ps), the
# clock's rising-edge charge 0.011 % (1 ps 0.004 %); in 0.58 of 1 ps's CPU
# (tests/test_step_rule.py).
STEPS_PER_WINDOW = 1000


def window_s(load_f: float, growth: float) -> float:
    """Q's allowance to settle after a clock edge (a guess from the load; a window that
    was short is re-run longer)."""
    return (0.6e-9 + SETTLE_S_PER_F * load_f) * growth


def clk_q_trial(job: FlopJob, init_slew: float, slew: float, load: float, q_edge: str,
                window: float, state: PinState | None = None) -> Trial:
    """state (a scan flop): the moving pin (job.data_pin) and the other data inputs'
    levels, held through the trial; the moving pin takes the level that gives Q's
    q_edge (its inverse when the state inverts)."""
    th = job.th
    r0 = th.ramp_full_s(init_slew, "rise")
    tf = th.ramp_full_s(slew, "rise")
    q_new = 1 if q_edge == "rise" else 0
    new = q_new ^ int(state.invert) if state else q_new     # the moving pin's level
    old = 1 - new
    pin_edge = "rise" if new else "fall"
    t_fall = T0_S + r0 + INIT_HIGH_S
    # the data pin moves once the pulse's Q edge has settled, whatever the load
    t_d = max(t_fall + r0 + DATA_AFTER_FALL_S, T0_S + r0 + window_s(load * th.cap_scale_f, 1))
    t_c = t_d + r0 + FAR_S
    clk = ((0.0, 0), (T0_S, 0), (T0_S + r0, 1), (t_fall, 1), (t_fall + r0, 0), (t_c, 0),
           (t_c + tf, 1))
    d = ((0.0, old), (t_d, old), (t_d + r0, new))
    tstop = t_c + tf + window
    tstep = max(TSTEP_S, window_s(load * th.cap_scale_f, 1) / STEPS_PER_WINDOW)
    return Trial(clk_pwl=clk, d_pwl=d, load_pf=load, t_edge_s=t_c, clk_edge="rise",
                 q_from=1 - q_new, q_to=q_new, tstop_s=tstop, tstep_s=tstep,
                 charges=(("clk_fall", "clk", t_fall - 1e-12, t_d - 1e-12, -1),
                          (f"d_{pin_edge}", "d", t_d - 1e-12, t_c - 1e-12,
                           1 if new else -1),
                          ("clk_rise", "clk", t_c - 1e-12, tstop, 1)),
                 sides=state.sides if state else ())


@dataclass
class ClkQTask:
    """One chunk of (clock slew, load) points of one Q edge."""
    usage_kind: ClassVar[str] = "clk_q"     # wacor.core.usage's table (capacitance runs too)
    job: FlopJob
    q_edge: str
    points: list[tuple[float, float]]
    init_slew: float
    folder: Path
    # a scan flop: the state (moving pin job.data_pin, the others' levels) and the kit
    # group it stands for (index into the kit cell's timings; -1: a capacitance run)
    state: PinState | None = None
    group: int = -1
    phase: str = "grid"         # grid: the kit's grid; refine: the adaptive index's

    @property
    def n_points(self) -> int:
        return len(self.points)

    def more(self, points: list[tuple[float, float]], tag: str, phase: str = "refine"
             ) -> list["ClkQTask"]:
        """Tasks of this task's stream at other points, in folders <tag><n> beside
        this task's (the adaptive index's probes and lines)."""
        n_parts = max(1, math.ceil(len(points) / TASK_POINTS))
        size = math.ceil(len(points) / n_parts)
        return [ClkQTask(self.job, self.q_edge, points[n * size:(n + 1) * size],
                         self.init_slew, self.folder.parent / f"{tag}{n}", self.state,
                         self.group, phase) for n in range(n_parts)]

    def levels(self) -> dict[str, int]:
        """A scan flop's data inputs at the measured edge (the moving pin's level is
        the one that gives Q's edge)."""
        st = self.state
        return {**dict(st.sides), st.pin: st.q_of(1 if self.q_edge == "rise" else 0)}

    def label(self) -> str:
        where = ""
        if self.state is not None:
            where = (" [" + " ".join(f"{p}={v}" for p, v in sorted(self.levels().items()))
                     + f", {self.state.pin} moves"
                     + ("]" if self.group >= 0 else ", capacitance]"))
        return (f"{self.job.libcorner}/{self.job.kind} {self.job.cell} "
                f"{self.job.clock_pin}->{self.job.out_pin} Q {self.q_edge}{where}")

    def cost(self) -> float:
        cf = self.job.th.cap_scale_f
        return sum(2e-9 + self.job.th.ramp_full_s(s, "rise") + 2 * window_s(c * cf, 1)
                   for s, c in self.points) * len(self.job.netlist.devices)

    def run(self, stats: dict | None = None) -> list[TrialResult]:
        growth = [1.0] * len(self.points)
        done: dict[int, TrialResult] = {}
        todo = list(range(len(self.points)))
        for attempt in range(MAX_EXTENSIONS + 1):
            trials = [clk_q_trial(self.job, self.init_slew, *self.points[k], self.q_edge,
                                  window_s(self.points[k][1] * self.job.th.cap_scale_f,
                                           growth[k]), self.state)
                      for k in todo]
            got = run_trials(self.job, trials, self.folder, self._describe)
            again = []
            for k, r in zip(todo, got):
                if r.captured:
                    done[k] = r
                elif not r.settled:
                    growth[k] *= WINDOW_GROWTH
                    again.append(k)
                else:
                    s, c = self.points[k]
                    raise simulation_failure(CharError(
                        f"{self.job.where()} {self.label()}, clock slew {s:g}, load {c:g}: "
                        f"the flop did not capture a data edge {FAR_S * 1e9:g} ns before "
                        f"the clock ({r.why})"))
            todo = again
            if not todo:
                break
        if todo:
            s, c = self.points[todo[0]]
            raise simulation_failure(CharError(
                f"{self.job.where()} {self.label()}, clock slew {s:g}, load {c:g}: Q did "
                f"not settle at a rail within the longest window"))
        return [done[k] for k in range(len(self.points))]

    def _describe(self, tr: Trial) -> str:
        return (f"{self.label()}, load {tr.load_pf:g}, "
                f"clock ramp {(tr.clk_pwl[-1][0] - tr.clk_pwl[-2][0]) * 1e9:.4g} ns full swing")


def clk_q_tasks(job: FlopJob, slews: list[float], loads: list[float], init_slew: float,
                out_dir: Path) -> list[ClkQTask]:
    pts = [(s, c) for s in slews for c in loads]
    tasks = []
    for edge in ("rise", "fall"):
        n_parts = max(1, math.ceil(len(pts) / TASK_POINTS))
        size = math.ceil(len(pts) / n_parts)
        for n in range(n_parts):
            tasks.append(ClkQTask(job, edge, pts[n * size:(n + 1) * size], init_slew,
                                  out_dir / f"clkq_{edge}" / f"part{n}"))
    return tasks


def stream_key(t: ClkQTask) -> tuple:
    """A CLK->Q task's stream: (kit group, the data inputs' levels, Q edge); every task
    of one stream (grid parts, the adaptive index's probes and lines) adds points to
    it."""
    return (t.group, tuple(sorted(t.levels().items())) if t.state is not None else (),
            t.q_edge)


def by_stream(tasks: list[ClkQTask], results: list[list[TrialResult]]
              ) -> dict[tuple, tuple[ClkQTask, dict[tuple[float, float], TrialResult]]]:
    """Each stream's first task and its results by (clock slew, load) point."""
    out: dict[tuple, tuple[ClkQTask, dict]] = {}
    for t, r in zip(tasks, results):
        if len(r) != len(t.points):
            raise CharError(f"{t.job.where()} {t.label()}: {len(r)} results for "
                            f"{len(t.points)} points")
        first, pts = out.setdefault(stream_key(t), (t, {}))
        pts.update(zip(t.points, r))
    return out


def _on_grid(where: str, pts: dict, slews: list[float], loads: list[float], attr: str
             ) -> list[list[float]]:
    try:
        return [[getattr(pts[(s, c)], attr) for c in loads] for s in slews]
    except KeyError as exc:
        raise CharError(f"{where}: no result at clock slew, load {exc}") from None


Grids = dict[str, tuple[list[float], list[float]]]     # Q edge -> (clock slews, loads)


def assemble_clk_q(job: FlopJob, grids: Grids, streams: dict[tuple, tuple[ClkQTask, dict]]
                   ) -> tuple[TimingArc, dict]:
    """The rising_edge arc, each Q edge's two tables on grids[edge] (sense non_unate:
    one clock edge moves Q either way, as measured) and the charges of the first grid
    point's trials."""
    tabs, first = {}, {}
    for edge in ("rise", "fall"):
        slews, loads = grids[edge]
        got = [pts for (g, lv, e), (_, pts) in streams.items() if e == edge]
        if len(got) != 1:
            raise CharError(f"{job.where()}: {len(got)} result streams of Q {edge}")
        pts = got[0]
        delay = _on_grid(f"{job.where()} Q {edge}", pts, slews, loads, "clk_q_ns")
        tran = _on_grid(f"{job.where()} Q {edge}", pts, slews, loads, "q_transition_ns")
        for i, row in enumerate(tran):
            for j, v in enumerate(row):
                if not math.isfinite(v):
                    raise simulation_failure(CharError(
                        f"{job.where()} Q {edge}, clock slew {slews[i]:g}, load "
                        f"{loads[j]:g}: Q's slew thresholds are not each crossed once"))
        tabs[f"cell_{edge}"] = Table2D(list(slews), list(loads), delay)
        tabs[f"{edge}_transition"] = Table2D(list(slews), list(loads), tran)
        first[edge] = pts[(slews[0], loads[0])].cap_pf
    kit = [t for t in job.kcell.timings if (t.related_pin, t.pin, t.timing_type)
           == (job.clock_pin, job.out_pin, "rising_edge")]    # one (flopcell._kit_groups)
    arc = TimingArc(related_pin=job.clock_pin, pin=job.out_pin, timing_sense="non_unate",
                    timing_type="rising_edge", **tabs,
                    sdf_cond=kit[0].sdf_cond if len(kit) == 1 else "")
    return arc, first


def clk_q_values(streams: dict[tuple, tuple[ClkQTask, dict]], q_edge: str
                 ) -> list[tuple[str, dict[tuple[float, float], dict[str, float]]]]:
    """Per kit group (a D flop: its one) that moves Q `q_edge`, that edge's two tables'
    values at every simulated point: the latest of the group's states (the adaptive
    index's view of the tables)."""
    groups: dict[int, dict] = {}
    for (g, _, edge), (t, pts) in streams.items():
        if edge != q_edge:
            continue
        vals = groups.setdefault(g, {})
        for p, r in pts.items():
            v = vals.setdefault(p, {})
            for k, x in ((f"cell_{edge}", r.clk_q_ns), (f"{edge}_transition",
                                                           r.q_transition_ns)):
                v[k] = max(v.get(k, -math.inf), x)
    return [(f"group {g}" if g >= 0 else "", vals) for g, vals in sorted(groups.items())]


def flop_pins(job: FlopJob, charges: dict[str, dict[str, float]]) -> list[PinChar]:
    """The flop's pins: clock and data capacitance (mean of rise and fall), the output's
    function (the state)."""
    rise, fall = charges["rise"], charges["fall"]
    clk_pf = max((rise["clk_rise"] + rise["clk_fall"]) / 2,
                 (fall["clk_rise"] + fall["clk_fall"]) / 2)
    d_pf = (rise["d_rise"] + fall["d_fall"]) / 2
    pins = []
    for name, kp in job.kcell.pins.items():
        if name == job.clock_pin:
            pins.append(PinChar(name=name, direction="input", capacitance_pf=clk_pf,
                                clock=True))
        elif name == job.data_pin:
            pins.append(PinChar(name=name, direction="input", capacitance_pf=d_pf))
        else:
            pins.append(PinChar(name=name, direction=kp.direction, function=kp.function))
    return pins


# ====================================================================== a scan flop
# Its kit CLK->Q groups each carry a `when` naming every data input's level (hdll's
# sdfxtp_1: eight, one per (D, SCD, SCE)); each group is simulated in its own state(s):
# the data inputs at the when's levels through the measured edge, Q set to the other
# level by the initialising pulse. One pin moves between the pulse and the edge (as the
# D flop's D): the functional data pin when the next state follows it in that state,
# else the first data input (kit pin order) it follows. The measured Q edge decides the
# group's sense, which must equal the kit's, and the group holds the tables the kit's
# holds (a positive_unate group cell_rise and rise_transition, a negative_unate one
# cell_fall and fall_transition).


def when_states(fn: FlopFunction, when: str) -> list[dict[str, int]]:
    """Every level assignment of the data inputs (0 before 1, kit pin order) that the
    group's `when` holds for."""
    cond = parse_function(when)
    unknown = cond.pins - set(fn.inputs)
    if unknown:
        raise CharError(f"{fn.cell}: when {when!r} names {sorted(unknown)}, not data inputs")
    out = [dict(zip(fn.inputs, lv)) for lv in itertools.product((0, 1), repeat=len(fn.inputs))
           if cond(dict(zip(fn.inputs, lv)))]
    if not out:
        raise CharError(f"{fn.cell}: no data input levels satisfy when {when!r}")
    return out


def moving_state(fn: FlopFunction, levels: dict[str, int]) -> PinState:
    """The pin that moves before the measured edge in the state `levels`, with the
    others held (see above)."""
    order = [fn.data] + [p for p in fn.inputs if p != fn.data]
    for pin in order:
        sides = tuple((p, levels[p]) for p in fn.inputs if p != pin)
        q0, q1 = fn.next({**levels, pin: 0}), fn.next({**levels, pin: 1})
        if q0 != q1:
            return PinState(pin, sides, invert=q1 < q0)
    raise CharError(f"{fn.cell}: in state {levels} the next state follows no data input")


def pin_job(job: FlopJob, fn: FlopFunction, pin: str) -> FlopJob:
    """The job whose trials move `pin` and hold the other data inputs."""
    return replace(job, data_pin=pin, side_pins=tuple(p for p in fn.inputs if p != pin))


def clk_q_group_tasks(job: FlopJob, fn: FlopFunction, kcell: KitCell, slews: list[float],
                      loads: list[float], init_slew: float, out_dir: Path
                      ) -> tuple[list[ClkQTask], list[ClkQTask]]:
    """(the groups' tasks, the capacitance tasks): one task per (kit rising_edge group,
    state) over the grid; then, for every data input that no group moves, one trial
    per (state of the pin, pin edge) at the first grid point (its capacitance)."""
    pts = [(s, c) for s in slews for c in loads]
    tasks, moved = [], set()
    for g, t in enumerate(kcell.timings):
        if t.timing_type != "rising_edge":
            continue
        for levels in when_states(fn, t.when):
            st = moving_state(fn, levels)
            moved.add(st.pin)
            q_edge = "rise" if fn.next(levels) else "fall"
            tag = "".join(f"{p}{v}" for p, v in levels.items())
            n_parts = max(1, math.ceil(len(pts) / TASK_POINTS))
            size = math.ceil(len(pts) / n_parts)
            for n in range(n_parts):
                tasks.append(ClkQTask(pin_job(job, fn, st.pin), q_edge,
                                      pts[n * size:(n + 1) * size], init_slew,
                                      out_dir / f"clkq_{tag}" / f"part{n}", st, g))
    caps = []
    for pin in fn.inputs:
        if pin in moved:
            continue
        for st in fn.states(pin):
            for pin_edge in ("rise", "fall"):
                q_edge = "rise" if st.q_of(1 if pin_edge == "rise" else 0) else "fall"
                caps.append(ClkQTask(pin_job(job, fn, pin), q_edge, pts[:1], init_slew,
                                     out_dir / f"cap_{pin}_{st.tag}_{pin_edge}", st))
    return tasks, caps


def _max_tables(per_state: list[list[list[float]]]) -> list[list[float]]:
    return [[max(st[i][j] for st in per_state) for j in range(len(per_state[0][0]))]
            for i in range(len(per_state[0]))]


def assemble_clk_q_groups(fn: FlopFunction, kcell: KitCell, grids: Grids,
                          streams: dict[tuple, tuple[ClkQTask, dict]],
                          where: str) -> list[TimingArc]:
    """One arc per kit rising_edge group, in the kit's order, on grids[its Q edge]: its
    states' measured Q edge gives the sense (must be the kit's; every state the same
    edge), its tables the kit group's (the latest of its states at each point), its
    when and sdf_cond the kit's."""
    arcs = []
    for g, kt in enumerate(kcell.timings):
        if kt.timing_type != "rising_edge":
            continue
        mine = [(t, pts) for (gg, _, _), (t, pts) in streams.items() if gg == g]
        tabs_per_state, edges, states = [], set(), []
        for task, pts in mine:
            slews, loads = grids[task.q_edge]
            lv = {p: task.levels()[p] for p in fn.inputs}
            states.append(lv)
            for s in slews:
                for c in loads:
                    r = pts.get((s, c))
                    # a captured trial crossed once towards q_to from the other rail:
                    # its measured edge is the task's
                    if r is None or not r.captured or not math.isfinite(r.q_transition_ns):
                        raise simulation_failure(CharError(
                            f"{where} CLK->Q group when {kt.when!r}, state {lv}, clock "
                            f"slew {s:g}, load {c:g}: Q did not {task.q_edge} once to its "
                            f"rail" if r is not None else
                            f"{where} CLK->Q group when {kt.when!r}, state {lv}: no result "
                            f"at clock slew {s:g}, load {c:g}"))
            edges.add(task.q_edge)
            tabs_per_state.append((_on_grid(where, pts, slews, loads, "clk_q_ns"),
                                   _on_grid(where, pts, slews, loads, "q_transition_ns")))
        if len(edges) != 1:
            raise CharError(f"{where} CLK->Q group when {kt.when!r}: its states move Q "
                            f"{sorted(edges) or 'nowhere'}; one edge expected")
        edge, = edges
        sense = "positive_unate" if edge == "rise" else "negative_unate"
        want = {f"cell_{edge}", f"{edge}_transition"}
        if sense != kt.timing_sense or set(kt.tables) != want:
            raise CharError(
                f"{where} CLK->Q group when {kt.when!r}, states {states}: Q measured "
                f"{edge} ({sense}, tables {sorted(want)}), the kit's group is "
                f"{kt.timing_sense} with {sorted(kt.tables)}")
        tabs = {k: None for k in ("cell_rise", "cell_fall", "rise_transition",
                                  "fall_transition")}
        slews, loads = grids[edge]
        tabs[f"cell_{edge}"] = Table2D(list(slews), list(loads),
                                       _max_tables([d for d, _ in tabs_per_state]))
        tabs[f"{edge}_transition"] = Table2D(list(slews), list(loads),
                                             _max_tables([x for _, x in tabs_per_state]))
        arcs.append(TimingArc(related_pin=fn.clock, pin=fn.out, timing_sense=sense,
                              timing_type="rising_edge", when=kt.when, sdf_cond=kt.sdf_cond,
                              states=states, **tabs))
    return arcs


def scan_pin_caps(fn: FlopFunction, tasks: list[ClkQTask], results: list[list[TrialResult]]
                  ) -> dict[str, float]:
    """Pin capacitance (pF) from the first grid point's trials: the clock, the largest
    over those trials of the mean of its rise and fall charge; each data input, the
    largest over its states of the mean of its rise and fall charge while the clock is
    low (the trials that move it)."""
    first = [(t, r[0]) for t, r in zip(tasks, results)
             if t.points and t.points[0] == tasks[0].points[0] and r]
    caps = {fn.clock: max((r.cap_pf["clk_rise"] + r.cap_pf["clk_fall"]) / 2
                          for _, r in first)}
    for pin in fn.inputs:
        by_state: dict[tuple, dict[str, float]] = {}
        for t, r in first:
            if t.state.pin != pin:
                continue
            for e in ("rise", "fall"):
                if f"d_{e}" in r.cap_pf:
                    by_state.setdefault(t.state.sides, {})[e] = r.cap_pf[f"d_{e}"]
        both = [(v["rise"] + v["fall"]) / 2 for v in by_state.values() if len(v) == 2]
        if not both:
            raise CharError(f"{fn.cell}: no trial moves {pin} both ways while the clock is "
                            f"low (its capacitance)")
        caps[pin] = max(both)
    return caps


def scan_pins(kcell: KitCell, fn: FlopFunction, caps: dict[str, float]) -> list[PinChar]:
    """The pins in the kit's order: the clock (clock : true), each data input with its
    capacitance and the kit's nextstate_type, the output's function."""
    pins = []
    for name, kp in kcell.pins.items():
        if name == fn.clock:
            pins.append(PinChar(name=name, direction="input", capacitance_pf=caps[name],
                                clock=True))
        elif name in fn.inputs:
            pins.append(PinChar(name=name, direction="input", capacitance_pf=caps[name],
                                nextstate_type=kp.attrs.get("nextstate_type", "")))
        else:
            pins.append(PinChar(name=name, direction=kp.direction, function=kp.function))
    return pins
