"""A scan flop's timing checks (split from wacor.char.constraint, whose tasks and search
they use): setup and hold of every checked pin in each of its states, min_pulse_width in
each state of the functional data pin, each table the largest over the states."""
from __future__ import annotations

from pathlib import Path

from wacor.char.clocked import pin_job
from wacor.char.constraint import (CHECKS, DEGRADE_PCT, RESOLUTION_NS, Bisected, CheckTask,
                                   Point, make_shape)
from wacor.char.flop import FlopFunction, FlopJob
from wacor.core.records import ConstraintArc, PulseWidth, Table1D, Table2D


# ====================================================================== a scan flop
# Every data input the kit lists setup_rising/hold_rising for is checked in every state
# of it: each level assignment of the other data inputs under which the next state
# follows the pin or its inverse (wacor.char.flop.FlopFunction.states). hdll's
# sdfxtp_1: D with SCE = 0 (SCD 0 and 1), SCD with SCE = 1 (D 0 and 1), SCE with
# D != SCD (D = 0, SCD = 1: Q follows SCE; D = 1, SCD = 0: Q follows its inverse). The
# kit does not say which levels it used; a check written for one state is optimistic
# in another, so each table is the largest (the most restrictive setup, hold or pulse
# width) over the pin's states at each point, the spread between them recorded. Both
# edges of the pin in every state, by the same criterion and search as a D flop.
# min_pulse_width: the functional data pin's states (D: SCE = 0, both SCD levels), both
# captured levels, the widest written.


def scan_check_tasks(job: FlopJob, fn: FlopFunction, pins: list[str], clk_slews: list[float],
                     d_slews: list[float], init_slew: float, load: float, out_dir: Path
                     ) -> list[CheckTask]:
    """Setup and hold of every pin in `pins` in each of its states, each edge; pulse
    widths in each state of the functional data pin, each captured level."""
    th = job.th
    r0 = th.ramp_full_s(init_slew, "rise")
    tasks = []
    for pin in pins:
        pj = pin_job(job, fn, pin)
        for st in fn.states(pin):
            for check in ("setup", "hold"):
                for edge in ("rise", "fall"):
                    pts = [Point(i, j, make_shape(check, edge, r0, th.ramp_full_s(sc, "rise"),
                                                  th.ramp_full_s(sd, edge), load, st))
                           for i, sc in enumerate(clk_slews) for j, sd in enumerate(d_slews)]
                    tasks.append(CheckTask(pj, check, edge, pts,
                                           out_dir / f"{pin}_{st.tag}_{check}_{edge}", st))
    pj = pin_job(job, fn, fn.data)
    for st in fn.states(fn.data):
        for check in ("pulse_high", "pulse_low"):
            for level in ("rise", "fall"):
                pts = [Point(i, 0, make_shape(check, level, r0, th.ramp_full_s(sc, "rise"), r0,
                                              load, st))
                       for i, sc in enumerate(clk_slews)]
                tasks.append(CheckTask(pj, check, level, pts,
                                       out_dir / f"{fn.data}_{st.tag}_{check}_{level}", st))
    return tasks


def _spread(per_state: list[list[float]]) -> float:
    """The largest difference between the states at one point, over the points (ns)."""
    return max((max(v) - min(v) for v in zip(*per_state)), default=0.0)


def assemble_scan_checks(fn: FlopFunction, pins: list[str], clk_slews: list[float],
                         d_slews: list[float], tasks: list[CheckTask],
                         results: list[list[Bisected]], related_output_pin: str = ""
                         ) -> tuple[list[ConstraintArc], list[PulseWidth]]:
    """setup_rising and hold_rising per pin (in `pins` order), then min_pulse_width on
    the clock: each value the largest over the states (and, a pulse, the levels).
    related_output_pin: the kit min_pulse_width group's ("" for none: hdll's)."""
    got: dict[tuple[str, str, str], dict[str, list[Bisected]]] = {}
    states: dict[str, list[dict[str, int]]] = {}
    for t, r in zip(tasks, results):
        got.setdefault((t.state.pin, t.check, t.edge), {})[t.state.tag] = r
        sd = dict(t.state.sides)
        if sd not in states.setdefault(t.state.pin, []):
            states[t.state.pin].append(sd)
    n2 = len(d_slews)
    arcs = []
    for pin in pins:
        for ttype, check in CHECKS.items():
            tabs, refs, spread = {}, {}, {}
            for edge in ("rise", "fall"):
                per = got[(pin, check, edge)]
                vals = [[b.value_ns for b in rs] for rs in per.values()]
                worst = [max(range(len(vals)), key=lambda s: vals[s][k])
                         for k in range(len(clk_slews) * n2)]
                rs_list = list(per.values())
                name = f"{edge}_constraint"
                tabs[name] = Table2D(list(clk_slews), list(d_slews), [
                    [vals[worst[i * n2 + j]][i * n2 + j] for j in range(n2)]
                    for i in range(len(clk_slews))])
                refs[name] = Table2D(list(clk_slews), list(d_slews), [
                    [rs_list[worst[i * n2 + j]][i * n2 + j].ref_clk_q_ns for j in range(n2)]
                    for i in range(len(clk_slews))])
                spread[name] = _spread(vals)
            arcs.append(ConstraintArc(related_pin=fn.clock, pin=pin, timing_type=ttype,
                                      degrade_pct=DEGRADE_PCT, resolution_ns=RESOLUTION_NS,
                                      ref_clk_q_ns=refs, states=states[pin],
                                      state_spread_ns=spread, **tabs))
    widths, spread = {}, {}
    for check, name in (("pulse_high", "rise_constraint"), ("pulse_low", "fall_constraint")):
        per_state = []
        for tag in got[(fn.data, check, "rise")]:
            per_state.append([max(got[(fn.data, check, lv)][tag][i].value_ns
                                  for lv in ("rise", "fall")) for i in range(len(clk_slews))])
        widths[name] = Table1D(list(clk_slews), [max(v[i] for v in per_state)
                                                 for i in range(len(clk_slews))])
        spread[name] = _spread(per_state)
    th = tasks[0].job.th          # (every task's job has the cell's thresholds)
    floor = [th.ramp_full_s(s, "rise") / 1e-9 for s in clk_slews]
    pw = PulseWidth(pin=fn.clock, related_output_pin=related_output_pin, floor_ns=floor,
                    degrade_pct=DEGRADE_PCT, resolution_ns=RESOLUTION_NS,
                    states=[dict(st.sides) for st in fn.states(fn.data)],
                    state_spread_ns=spread, **widths)
    return arcs, [pw]
