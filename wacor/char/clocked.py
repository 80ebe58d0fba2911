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

import math
from dataclasses import dataclass
from pathlib import Path

from wacor.char.common import CharError
from wacor.char.flop import FlopJob, Trial, TrialResult, run_trials
from wacor.core.errors import simulation_failure
from wacor.core.records import PinChar, Table2D, TimingArc

T0_S = 20e-12                 # the initialising pulse's ramp start
INIT_HIGH_S = 0.5e-9          # its flat top (kit tt min_pulse_width high: 0.17 ns)
DATA_AFTER_FALL_S = 0.3e-9    # data moves this long after the pulse's fall ends
FAR_S = 0.8e-9                # ... and this long before the measured edge starts
WINDOW_GROWTH = 3.0
MAX_EXTENSIONS = 4
TASK_POINTS = 25              # trials per parallel task


SETTLE_S_PER_F = 30e3        # Q settles to 1 % in about 4 time constants: ~26 ns/pF


def window_s(load_f: float, growth: float) -> float:
    """Q's allowance to settle after a clock edge (a guess from the load; a window that
    was short is re-run longer)."""
    return (0.6e-9 + SETTLE_S_PER_F * load_f) * growth


def clk_q_trial(job: FlopJob, init_slew: float, slew: float, load: float, q_edge: str,
                window: float) -> Trial:
    th = job.th
    r0 = th.ramp_full_s(init_slew, "rise")
    tf = th.ramp_full_s(slew, "rise")
    new = 1 if q_edge == "rise" else 0
    old = 1 - new
    t_fall = T0_S + r0 + INIT_HIGH_S
    # the data pin moves once the pulse's Q edge has settled, whatever the load
    t_d = max(t_fall + r0 + DATA_AFTER_FALL_S, T0_S + r0 + window_s(load * th.cap_scale_f, 1))
    t_c = t_d + r0 + FAR_S
    clk = ((0.0, 0), (T0_S, 0), (T0_S + r0, 1), (t_fall, 1), (t_fall + r0, 0), (t_c, 0),
           (t_c + tf, 1))
    d = ((0.0, old), (t_d, old), (t_d + r0, new))
    tstop = t_c + tf + window
    return Trial(clk_pwl=clk, d_pwl=d, load_pf=load, t_edge_s=t_c, clk_edge="rise",
                 q_from=old, q_to=new, tstop_s=tstop,
                 charges=(("clk_fall", "clk", t_fall - 1e-12, t_d - 1e-12, -1),
                          (f"d_{q_edge}", "d", t_d - 1e-12, t_c - 1e-12,
                           1 if new else -1),
                          ("clk_rise", "clk", t_c - 1e-12, tstop, 1)))


@dataclass
class ClkQTask:
    """One chunk of (clock slew, load) points of one Q edge."""
    job: FlopJob
    q_edge: str
    points: list[tuple[float, float]]
    init_slew: float
    folder: Path

    @property
    def n_points(self) -> int:
        return len(self.points)

    def label(self) -> str:
        return (f"{self.job.libcorner}/{self.job.kind} {self.job.cell} "
                f"{self.job.clock_pin}->{self.job.out_pin} Q {self.q_edge}")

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
                                           growth[k]))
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


def assemble_clk_q(job: FlopJob, slews: list[float], loads: list[float],
                   results: dict[str, list[TrialResult]]) -> tuple[TimingArc, dict]:
    """The rising_edge arc (sense non_unate: one clock edge moves Q either way, as
    measured) and the charges of the first point's trials."""
    tabs = {}
    for edge in ("rise", "fall"):
        rs = results[edge]
        if len(rs) != len(slews) * len(loads):
            raise CharError(f"{job.where()}: Q {edge} covers {len(rs)} points, not "
                            f"{len(slews) * len(loads)}")
        delay = [[rs[i * len(loads) + j].clk_q_ns for j in range(len(loads))]
                 for i in range(len(slews))]
        tran = [[rs[i * len(loads) + j].q_transition_ns for j in range(len(loads))]
                for i in range(len(slews))]
        for i, row in enumerate(tran):
            for j, v in enumerate(row):
                if not math.isfinite(v):
                    raise simulation_failure(CharError(
                        f"{job.where()} Q {edge}, clock slew {slews[i]:g}, load "
                        f"{loads[j]:g}: Q's slew thresholds are not each crossed once"))
        tabs[f"cell_{edge}"] = Table2D(list(slews), list(loads), delay)
        tabs[f"{edge}_transition"] = Table2D(list(slews), list(loads), tran)
    kit = [t for t in job.kcell.timings if (t.related_pin, t.pin, t.timing_type)
           == (job.clock_pin, job.out_pin, "rising_edge")]    # one (flopcell._kit_groups)
    arc = TimingArc(related_pin=job.clock_pin, pin=job.out_pin, timing_sense="non_unate",
                    timing_type="rising_edge", **tabs,
                    sdf_cond=kit[0].sdf_cond if len(kit) == 1 else "")
    return arc, {e: results[e][0].cap_pf for e in ("rise", "fall")}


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
