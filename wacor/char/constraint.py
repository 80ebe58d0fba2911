"""The timing-check arc kinds of a flop: setup_rising and hold_rising on the data pin,
min_pulse_width on the clock pin, each found by a search on trials of wacor.char.flop.

The criterion (the kit's own `violation_delay_degrade_pct : 10`): a trial PASSES when
the flop captures the level it should with its clock-to-Q delay at most DEGRADE_PCT %
later than the same trial with the data edge (or pulse) far away ("ref"). Q is loaded
with the smallest load of the clock-to-Q grid (the smallest delay, so the tightest
10 %: the conservative choice for setup and hold alike).

  setup  x = t(clock 50 %) - t(data 50 %); the data edge to capture comes x before the
         clock. rise_constraint: data rising (Q 0 -> 1); fall_constraint: falling.
  hold   h = t(data 50 %) - t(clock 50 %); the data pin holds the level to capture
         through the clock edge and then moves away h after it: the OLD level must still
         be captured (Q from the new level to the old). rise_constraint: that late data
         edge rising; fall_constraint: falling.
  min_pulse_width  w = the clock pulse's 50 %-to-50 % width: HIGH (rise_constraint; the
         pulse's rising edge captures, Q must hold the new level after it falls) and LOW
         (fall_constraint; the clock falls and rises again, the rising edge captures a
         level the data pin took while the clock was high). Both captured levels are
         run; the table takes the wider. A pulse narrower than a full-swing triangle
         (slew * derate / slew span) does not reach the rails: that floor is the least
         value, written when the floor itself passes.

Each value is the smallest passing x (h, w), to RESOLUTION_NS: the passing end of a
bracket [lo, hi] with lo failing in a trial and hi passing, at most RESOLUTION_NS wide.
The bracket starts from the far trial (hi, which passes by definition when it captures)
and the near end (lo: a data edge wholly past the clock ramp, or the pulse's floor); the
search ("the search" below) places each next trial from the CLK->Q push-out the trials
measured, where the bisection Wacor used before halved the bracket 10-13 times (kept in
tests/cases/bisection.py; on dfxtp_1's 3x3 grid the search's values are within 1 ps of
it, in under a third of its transients: bench/constraint_search.md). A point whose far
trial does not capture, or whose near end passes (a setup or hold), does not bracket: a
named error, never a default; so is a search that has not closed its bracket in
MAX_ROUNDS rounds. The far trial's delay is kept per point (report).

One task per (check, data edge or captured level) over the constraint grid: each round
of the search runs every point's trials in one ngspice process, several trials a
transient as independent flop instances (wacor.char.floppack; PACK_K below).
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field
from pathlib import Path

from wacor.char.clocked import DATA_AFTER_FALL_S, INIT_HIGH_S, T0_S
from wacor.char.common import CharError
from wacor.char.flop import FlopJob, PinState, Trial, TrialResult, run_trials
from wacor.char.floppack import run_packed
from wacor.core.errors import simulation_failure
from wacor.core.records import ConstraintArc, PulseWidth, Table1D, Table2D

DEGRADE_PCT = 10.0
RESOLUTION_NS = 0.001         # the search's final bracket (the brief: <= 1 ps)
FAR_S = 0.4e-9                # a far data edge ends this long before the clock ramp starts
NEAR_S = 0.1e-9               # the near end: data starts this long after the ramp ends
LOW_S = 0.5e-9                # the clock's low phase before a measured edge, at least
PULSE_HI_S = 1.0e-9           # a far pulse: the floor plus this
SETTLE_S = 0.8e-9             # Q's allowance after the last ramp ends (smallest load)
# The level a hold or pulse trial captures is set at least this long before the measured
# clock edge. Measured (issue 10): the scan flop's SCD path has a slow internal node;
# SCD hold_rising rise (state D=0, SCE=1, tt, the reference's deck) is -60.4 ps with the
# level set 0.5 ns before the edge, -106.7 ps at 1 ns, -111.4 ps at 2, 3 and 4 ns; with
# the 0.6-0.7 ns this deck had, epSS's entry came out 20+ ps pessimistic. hd's dfxtp_1
# moves by <= 0.8 ps.
LEVEL_SETTLE_S = 2.0e-9
# The checks' maximum time step. Measured (tt, extracted, setup and hold rise at clock/
# data slews 0.01/0.01 and 1.5/0.5 ns): the bisected values are the same to 0.01 ps at
# 1, 4 and 10 ps; the far trial's CLK->Q moves 0.1 ps at 4 ps, 0.4 ps at 10 ps; 4 ps
# runs in half the time of 1 ps. Over dfxtp_1's whole 3x3 grid, every check, tt and
# epFS, the search (packed) against the bisection at 4 ps (scripts/bench_constraint.py,
# one run a step): worst difference 0.68 ps at 5 ps, 0.90 ps at 6 ps, 1.39 ps at 10 ps;
# the search's ngspice CPU 0.72 of the bisection's at 5 ps (about 1.1 at 4 ps, packed
# trials costing more). (The CLK->Q tables keep their own step: wacor.char.clocked.)
CHECK_TSTEP_S = 5e-12


# ====================================================================== the trials
def _init_clock(r0: float) -> tuple[tuple[float, int], ...]:
    """The initialising pulse (captures the data pin's first level)."""
    t_fall = T0_S + r0 + INIT_HIGH_S
    return ((0.0, 0), (T0_S, 0), (T0_S + r0, 1), (t_fall, 1), (t_fall + r0, 0))


def _init_end(r0: float) -> float:
    return T0_S + 2 * r0 + INIT_HIGH_S


@dataclass(frozen=True)
class Shape:
    """The fixed part of one point's trials (the variable is the searched time)."""
    check: str                # setup | hold | pulse_high | pulse_low
    edge: str                 # setup/hold: the data edge; pulse: the level captured ("rise"=1)
    r0: float                 # the initialising pulse's full ramp (s)
    tf_clk: float             # the measured clock ramp, full swing (s)
    tf_d: float               # the data ramp (s; pulse: r0)
    t_c: float                # the measured clock edge's ramp start (setup, hold, high pulse)
    load: float
    # a scan flop: the other data inputs' levels, held through every trial, and whether
    # the next state is the pin's inverse in that state (Q levels flip)
    sides: tuple[tuple[str, int], ...] = ()
    invert: bool = False


def bracket(sh: Shape) -> tuple[float, float]:
    """(lo, hi) in s: lo fails (data wholly past the clock ramp / the floor), hi passes."""
    half = (sh.tf_clk + sh.tf_d) / 2
    if sh.check == "setup":
        return -(half + NEAR_S), half + FAR_S
    if sh.check == "hold":
        return -(half + FAR_S), half + NEAR_S + FAR_S
    return sh.tf_clk, sh.tf_clk + PULSE_HI_S


def make_shape(check: str, edge: str, r0: float, tf_clk: float, tf_d: float,
               load: float, state: PinState | None = None) -> Shape:
    """The point's clock edge placed so that every trial of its bracket fits after the
    initialising pulse (data moves DATA_AFTER_FALL_S after it at the earliest).
    state (a scan flop): the other data inputs' levels and the sense in that state."""
    base = _init_end(r0) + LOW_S
    st = dict(sides=state.sides, invert=state.invert) if state else {}
    sh = Shape(check, edge, r0, tf_clk, tf_d, 0.0, load, **st)
    lo, hi = bracket(sh)
    earliest_d = _init_end(r0) + DATA_AFTER_FALL_S
    if check == "setup":       # data ramp start t_c + tf_clk/2 - x - tf_d/2 >= earliest
        t_c = max(base, earliest_d + hi + tf_d / 2 - tf_clk / 2)
    elif check == "hold":      # the first data move (to the old level), then the late edge
        # the old level settled (its ramp ends at earliest_d + r0) LEVEL_SETTLE_S + tf_d
        # before the clock ramp starts; the earliest late edge FAR_S before it
        lead = max(DATA_AFTER_FALL_S, LEVEL_SETTLE_S - FAR_S)
        t_c = max(base, earliest_d + r0 + lead + tf_d / 2 - lo - tf_clk / 2)
    else:                      # the level to capture settles LEVEL_SETTLE_S before the edge
        t_c = max(base, T0_S + 2 * r0 + DATA_AFTER_FALL_S + LEVEL_SETTLE_S)
    return Shape(check, edge, r0, tf_clk, tf_d, t_c, load, **st)


def trial(sh: Shape, x: float) -> Trial:
    """One trial of the point at the searched time x (s)."""
    tc, tfc, tfd, r0 = sh.t_c, sh.tf_clk, sh.tf_d, sh.r0
    clk = _init_clock(r0)
    earliest_d = _init_end(r0) + DATA_AFTER_FALL_S
    mid_c = tc + tfc / 2
    end = tc + tfc
    if sh.check in ("setup", "hold"):
        new = 1 if sh.edge == "rise" else 0
        clk += ((tc, 0), (tc + tfc, 1))
        if sh.check == "setup":   # capture `new`, which arrives x before the clock
            t_d = mid_c - x - tfd / 2
            d = ((0.0, 1 - new), (t_d, 1 - new), (t_d + tfd, new))
            q_from, q_to = 1 - new, new
        else:                     # capture the old level; `new` arrives x after the clock
            t_d = mid_c + x - tfd / 2
            d = ((0.0, new), (earliest_d, new), (earliest_d + r0, 1 - new),
                 (t_d, 1 - new), (t_d + tfd, new))
            q_from, q_to = new, 1 - new
        end = max(end, t_d + tfd)
        t_edge = tc
    else:
        v = 1 if sh.edge == "rise" else 0
        if sh.check == "pulse_high":   # rises at tc, falls x (50-50) later
            t_fall = tc + x
            clk += ((tc, 0), (tc + tfc, 1), (max(t_fall, tc + tfc + 1e-15), 1),
                    (max(t_fall, tc + tfc + 1e-15) + tfc, 0))
            t_edge = tc
        else:                          # the init pulse's high ends with the measured fall
            clk = clk[:3]
            t_fall = max(tc, T0_S + r0 + INIT_HIGH_S)
            t_rise = t_fall + x
            clk += ((t_fall, 1), (t_fall + tfc, 0), (max(t_rise, t_fall + tfc + 1e-15), 0),
                    (max(t_rise, t_fall + tfc + 1e-15) + tfc, 1))
            t_edge = max(t_rise, t_fall + tfc + 1e-15)
        # the level to capture, taken while the clock is high after the init pulse's edge
        d = ((0.0, 1 - v), (T0_S + r0 + DATA_AFTER_FALL_S, 1 - v),
             (T0_S + 2 * r0 + DATA_AFTER_FALL_S, v))
        q_from, q_to = 1 - v, v
        end = clk[-1][0]
    inv = int(sh.invert)          # Q holds the data level, or its inverse in that state
    return Trial(clk_pwl=clk, d_pwl=d, load_pf=sh.load, t_edge_s=t_edge, clk_edge="rise",
                 q_from=q_from ^ inv, q_to=q_to ^ inv, tstop_s=end + SETTLE_S,
                 tstep_s=CHECK_TSTEP_S, sides=sh.sides)


def passes(r: TrialResult, ref_ns: float) -> bool:
    return r.captured and r.clk_q_ns <= (1 + DEGRADE_PCT / 100) * ref_ns


# ====================================================================== the search
# The criterion is a threshold on CLK->Q's push-out, p(x) = CLK->Q(x) / ref - 1, which
# grows smoothly as x shrinks until the flop no longer captures; ln p is close to a
# straight line in x there (measured, hd dfxtp_1 setup rise at tt, clock and data slew
# 0.01 ns: p 0.0998 / 0.0472 / 0.0222 / 0.0099 at x 70 / 90 / 110 / 130 ps, a slope of
# -37 to -41 per ns). So each point's next trial is where the line through its two
# captured trials nearest the 10 % crosses ln 0.1 (one trial: the measured slope
# SLOPE0_PER_S), and once two are known, a pair 0.9 ps apart around that estimate: when
# one fails and the other passes, the bracket is closed. A trial is only ever placed
# strictly inside the bracket [lo failing, hi passing], so every pass lowers hi and every
# fail raises lo; the value is hi, as the bisection's, once hi - lo <= RESOLUTION_NS and
# lo has failed in a trial. No usable estimate (no captured trial with a push-out above
# P_USABLE, or one outside the bracket): the bracket's midpoint. A round with several
# trials of a point (spare instances of its transients) places them around the
# estimate, or splits the bracket into as many parts, and uses them in x order.
MAX_ROUNDS = 14               # rounds a point may take (a bisection of these brackets: 13)
MID_SCALE_S = 30e-12         # the bracket's split: see Search.split
CLIFF_NEAR_S = 3e-12          # the nearest of several trials above a failed end (_from_cliff)
# A round of at least this many trials of one point (a lone point's, PACK_ONE) spreads
# them over where the boundary may be (Search.ladder, Search._from_cliff); fewer (shared
# slots) go to the estimate or the bracket's asinh split as before: measured on the
# synthetic push-out of tests/test_flop.py, two-trial ladders cost more trials than the
# bisection
WIDE_ROUND = 4
P_USABLE = 2e-3               # a push-out below this is flat: no slope from it
SLOPE0_PER_S = 150e9          # d ln(p) / dx for a one-trial step: steeper than the
                              # measured 37-41 per ns, so that the step falls short
                              # (a second pass, a line) rather than past the cliff
EXPECTED_TRIALS = 6           # for the task's cost estimate only
# Trials a transient (wacor.char.floppack), measured (hd dfxtp_1, tt, setup rise, a
# round of far and mid trials over the 3x3 grid, ngspice CPU a trial): 0.319 s one a
# transient, 0.314 / 0.397 / 0.449 / 0.494 s packed 2 / 3 / 4 / 6, the points' stop
# times and edges differing; one point's trials a few ps apart: 0.153 / 0.189 / 0.216 s
# at 1 / 3 / 6 (fast clock), 0.436 / 0.509 / 0.506 s (slow). 3 is the fewest that takes
# the checks' transients a point to a third of the bisection's (2 does not: a search
# needs 8-11 trials a point); a lone point's trials share their edges, so its round
# fills up to PACK_ONE. Every round fills its transients: the slots are shared among
# the live points (Search.next_trials with n > 1). Packing saves transients, not CPU:
# the search as at d05a5c2, one trial a transient, took 0.75 of its packed ngspice CPU
# (dfxtp_1's 3x3 grid, every check, tt: 43.1 s against 57.5 s, 2.85x the transients).
# PACK_ONE 8 rather than 6: a pulse check's lone point (the floor passing at the other
# two clock slews) closes in one round fewer at both corners measured (tt and epFS,
# every pulse check in 5 transients a task: 1.67 a point against the bisection's 5.33).
PACK_K = 3
PACK_ONE = 8
PAIR_FRAC = 0.9               # several trials a round: their spacing, of RESOLUTION_NS


@dataclass
class Search:
    """One point's bracket and its captured trials (x s, ln push-out)."""
    lo: float
    hi: float
    ref_ns: float = math.nan
    lo_tested: bool = False
    done: bool = False
    trials: int = 1               # the far trial
    near_clk_q_ns: float = math.nan
    samples: list = field(default_factory=list)
    _near_passed: bool = False
    _stuck: dict = field(default_factory=dict)      # x of the end kept -> rounds kept

    def __post_init__(self):
        self.lo0 = self.lo

    def first_probe(self) -> float:
        return self.split()[0]

    def split(self, n: int = 1) -> list[float]:
        """n points splitting the bracket evenly on an asinh scale of width MID_SCALE_S:
        every value lies within a few hundred ps of 0 while a slow point's bracket spans
        +-2 ns, so halving it evenly spends its first steps far from any boundary."""
        if n >= WIDE_ROUND and self.lo > self.lo0:   # a trial inside the bracket failed
            return self._from_cliff(n)
        u_lo, u_hi = (math.asinh(x / MID_SCALE_S) for x in (self.lo, self.hi))
        xs = [MID_SCALE_S * math.sinh((u_lo * (n + 1 - j) + u_hi * j) / (n + 1))
              for j in range(1, n + 1)]
        return [x for x in xs if self.lo < x < self.hi] or [(self.lo + self.hi) / 2]

    def _from_cliff(self, n: int) -> list[float]:
        """n points above a failed lo at distances growing geometrically from
        CLIFF_NEAR_S to 0.8 of the bracket: the boundary lies a little above the last
        failing trial more often than mid-bracket (measured, dfxtp_1 pulse_low fall at
        epFS: a bracket of 146 ps above a trial that did not capture, the boundary 9 ps
        above it; an even split spent a round on the flat passing side)."""
        span = 0.8 * (self.hi - self.lo)
        if span <= CLIFF_NEAR_S:
            return [self.lo + span * (j + 1) / n for j in range(n)]
        xs = [self.lo + CLIFF_NEAR_S * (span / CLIFF_NEAR_S) ** (j / (n - 1)) for j in range(n)]
        return [x for x in xs if self.lo < x < self.hi]

    def add(self, x: float, r) -> None:
        self.trials += 1
        if r.captured and self.ref_ns > 0:
            push = r.clk_q_ns / self.ref_ns - 1
            if push > P_USABLE:
                self.samples.append((x, math.log(push)))
        if passes(r, self.ref_ns):
            if x <= self.lo:              # the near end passed
                self._near_passed, self.near_clk_q_ns = True, r.clk_q_ns
                return
            kept = self.lo
            self.hi = min(self.hi, x)
        else:
            kept = self.hi
            self.lo, self.lo_tested = max(self.lo, x), True
        # the end this trial did not move: kept again, its weight halves (Illinois)
        self._stuck = {kept: self._stuck.get(kept, -1) + 1}
        self.done = self.lo_tested and self.hi - self.lo <= RESOLUTION_NS * 1e-9 * (1 + 1e-9)

    def near_passed(self) -> bool:
        return self._near_passed and not self.done

    def take_floor(self) -> None:
        """A pulse whose floor passes: the floor is the value."""
        self.hi, self.done = self.lo0, True

    def _between(self) -> bool:
        """Both a captured fail and a pass are known: an estimate interpolates."""
        target = math.log(DEGRADE_PCT / 100)
        return (any(l >= target for _, l in self.samples)
                and any(l < target for _, l in self.samples))

    def ladder(self, n: int) -> list[float]:
        """n trials for a round whose estimate would extrapolate from passes alone: the
        crossing of ln p as seen from the pass nearest the boundary at n slopes, a
        geometric ladder from twice the line's (two passes) or SLOPE0_PER_S (one) down
        to an eighth of that. One estimate is a guess at the slope; measured (pulse_low rise at
        epFS, six trials a round around a one-pass estimate): the boundary lay 20 ps past
        all six, three rounds spent on one side of it. Those inside the bracket, in x
        order; none (the caller splits the bracket) without a usable pass."""
        target = math.log(DEGRADE_PCT / 100)
        oks = sorted((x, l - target) for x, l in self.samples if l < target)
        if not oks:
            return []
        (x1, g1), top = oks[0], SLOPE0_PER_S
        if len(oks) >= 2 and oks[1][1] != g1:     # the line's slope, from twice it down
            top = 2 * max((oks[1][1] - g1) / (x1 - oks[1][0]), SLOPE0_PER_S / 16)
        xs = {x1 + g1 / (top * 8 ** (-k / max(n - 1, 1))) for k in range(n)}
        return sorted(x for x in xs if self.lo < x < self.hi)

    def estimate(self) -> float | None:
        """Where ln p crosses ln(DEGRADE_PCT / 100): regula falsi (Illinois) between the
        captured fail and the pass nearest the boundary when both are known, else a line
        through the two passes nearest it (one pass: SLOPE0_PER_S)."""
        target = math.log(DEGRADE_PCT / 100)
        fails = [(x, l - target) for x, l in self.samples if l >= target]
        oks = [(x, l - target) for x, l in self.samples if l < target]
        near = sorted(self.samples, key=lambda t: abs(t[1] - target))[:3]
        if fails and oks and len({l for _, l in near}) == 3:
            # inverse quadratic interpolation: x as a parabola in ln p through the three
            # captured trials nearest the target (the curve bends towards the cliff)
            est = sum(x * math.prod((target - lj) / (li - lj) for _, lj in near if lj != li)
                      for x, li in near)
            if self.lo < est < self.hi:
                return est
        if fails and oks:
            (xf, gf), (xp, gp) = max(fails), min(oks)
            gf *= 0.5 ** self._stuck.get(xf, 0)         # Illinois: a kept end's weight
            gp *= 0.5 ** self._stuck.get(xp, 0)
            return xf - gf * (xp - xf) / (gp - gf)
        if len(oks) >= 2:
            (x1, g1), (x2, g2) = sorted(oks)[:2]
            if g1 != g2:
                return x1 + (0 - g1) * (x2 - x1) / (g2 - g1)
        if oks:
            x1, g1 = min(oks)
            return x1 + g1 / SLOPE0_PER_S
        return None

    def next_trials(self, n: int = 1) -> list[float]:
        """This round's trials, at most n (none when done). One: the estimate moved
        RESOLUTION_NS / 2 towards the end it is farther from, so that it lands beyond
        the boundary from the near end and the bracket closes. Several: n points
        PAIR_FRAC * RESOLUTION_NS apart centred on the estimate (two adjacent ones on
        either side of the boundary close the bracket in one round). No estimate: the
        bracket split into n + 1 parts (split)."""
        if self.done:
            return []
        res = RESOLUTION_NS * 1e-9
        if self.hi - self.lo <= res * (1 + 1e-9):
            return [self.lo]              # closed on the untested near end: test it
        est = self.estimate()
        if est is None or not self.lo < est < self.hi:
            return self.split(n)
        if n >= WIDE_ROUND and not self._between():
            out = self.ladder(n)
            if out:
                return out
        if n == 1:
            nudge = res / 2
            est += nudge if est - self.lo < self.hi - est else -nudge
            return [min(max(est, self.lo + nudge), self.hi - nudge)]
        # points PAIR_FRAC * res apart around the estimate, then gaps growing 3x: a
        # boundary within +-1.5 gaps closes the bracket this round, a farther one
        # shrinks it to the gap it lies in
        gap = PAIR_FRAC * res
        offsets = [sg * gap / 2 * 3 ** j for j in range(n) for sg in (1, -1)]
        out: list[float] = []
        for d in offsets:
            x = est + d
            if self.lo < x < self.hi and len(out) < n:
                out.append(x)
        return out

    def add_round(self, xs: list[float], results: list) -> None:
        """A round's trials: the passes, then the fails below the lowest pass (a fail
        above a pass, a push-out not monotone in x, is run and not used: the bracket
        stays [failing, passing])."""
        if len(xs) == 1:
            self.add(xs[0], results[0])
            return
        ok = [passes(r, self.ref_ns) for r in results]
        low_pass = min([x for x, o in zip(xs, ok) if o] + [self.hi])
        lo, hi, stuck = self.lo, self.hi, self._stuck
        for x, r, o in sorted(zip(xs, results, ok), key=lambda t: (not t[2], t[0])):
            if o or x < low_pass:
                self.add(x, r)
            else:
                self.trials += 1
        # Illinois: an end the whole round kept counts once
        kept = lo if self.lo == lo else hi if self.hi == hi else None
        self._stuck = {} if kept is None else {kept: stuck.get(kept, -1) + 1}


# ====================================================================== the task
@dataclass
class Point:
    i: int                    # index into the clock slews
    j: int                    # index into the data slews (pulse: 0)
    shape: Shape


@dataclass
class Bisected:
    value_ns: float
    ref_clk_q_ns: float
    steps: int


@dataclass
class CheckTask:
    """Every point of one (check, edge) searched together, one ngspice process a round."""
    job: FlopJob
    check: str
    edge: str
    points: list[Point]
    folder: Path
    # a scan flop: the checked pin (job.data_pin) and the other data inputs' levels
    state: PinState | None = None
    # trials a transient (wacor.char.floppack; 1: one a transient, wacor.char.flop)
    pack: int = 0

    def __post_init__(self):
        self.pack = self.pack or PACK_K
        self._live = 0                # this round's live points (0: any)

    def _pack_for(self, live: int) -> int:
        """Trials a transient for a round of `live` points: a lone point's trials (one
        shape, their edges within a few ps) up to PACK_ONE, else `pack`."""
        return PACK_ONE if live == 1 and self.pack > 1 else self.pack

    @property
    def n_points(self) -> int:
        return len(self.points)

    def _state_text(self) -> str:
        """' <pin> [<side>=<level> ...]' for a scan flop's checked pin, else ''."""
        if self.state is None:
            return ""
        return (f" {self.state.pin} [" + " ".join(f"{p}={v}" for p, v in self.state.sides)
                + "]")

    def label(self) -> str:
        return (f"{self.job.libcorner}/{self.job.kind} {self.job.cell}{self._state_text()} "
                f"{self.check} {self.edge}")

    def cost(self) -> float:
        sim = sum(trial(p.shape, bracket(p.shape)[1]).tstop_s for p in self.points)
        return sim * EXPECTED_TRIALS * len(self.job.netlist.devices)

    def _where(self, p: Point) -> str:
        sh = p.shape
        return (f"{self.job.where()}{self._state_text()} {self.check} {self.edge}, clock ramp "
                f"{sh.tf_clk * 1e9:.4g} ns, data ramp {sh.tf_d * 1e9:.4g} ns full swing")

    def _run(self, trials: list[Trial], step: str) -> list[TrialResult]:
        pin = f"{self.state.pin} [{self.state.tag}] " if self.state is not None else ""
        describe = lambda tr: f"{pin}{self.check} {self.edge} ({step})"  # noqa: E731
        k = self._pack_for(self._live)
        if k == 1:
            return run_trials(self.job, trials, self.folder, describe)
        return run_packed(self.job, trials, self.folder, k, describe)

    def _near_ends(self, srch: list[Search]) -> None:
        """A near end that passed: a pulse's floor is its value; a setup or hold that
        passes with the data edge wholly past the clock ramp is a named error."""
        for k, s in enumerate(srch):
            if not s.near_passed():
                continue
            if self.check.startswith("pulse"):
                s.take_floor()
            else:
                raise simulation_failure(CharError(
                    f"{self._where(self.points[k])}: does not bracket: a data edge wholly "
                    f"past the clock ramp still passes (CLK->Q {s.near_clk_q_ns:.4g} ns, "
                    f"far {s.ref_ns:.4g} ns)"))

    def _asks(self, srch: list[Search]) -> list[tuple[int, list[float]]]:
        """(point, its trials) this round: the transients one trial a live point needs
        (`pack` trials each) are filled, the slots shared evenly among the live points
        (list order first), so that a round of few live points runs several trials
        each in the same number of transients."""
        live = [k for k, s in enumerate(srch) if not s.done]
        self._live = len(live)
        size = self._pack_for(self._live)
        slots = -(-len(live) // size) * size
        asks = []
        for m, k in enumerate(live):
            n = slots // len(live) + (m < slots % len(live))
            asks.append((k, srch[k].next_trials(n)))
        return [(k, xs) for k, xs in asks if xs]

    def run(self, stats: dict | None = None) -> list[Bisected]:
        """Every point searched together (module doc, "The search"), one ngspice
        process a round."""
        n = len(self.points)
        self._live = 0
        srch = [Search(*bracket(p.shape)) for p in self.points]
        # round 1: the far trial (ref) and a first probe; a pulse's floor instead of the
        # probe: it often passes (then it is the value, and a probe would be wasted;
        # measured on dfxtp_1's grid, the floor passed at two of three clock slews)
        first = [[s.lo] if self.check.startswith("pulse") else [s.first_probe()]
                 for s in srch]
        got = self._run([trial(p.shape, s.hi) for p, s in zip(self.points, srch)]
                        + [trial(self.points[k].shape, x) for k in range(n) for x in first[k]],
                        "round 1")
        for k, (p, r) in enumerate(zip(self.points, got[:n])):
            if not r.captured:
                raise simulation_failure(CharError(
                    f"{self._where(p)}: does not bracket: the far trial does not capture "
                    f"({r.why})"))
            srch[k].ref_ns = r.clk_q_ns
        rest = iter(got[n:])
        for k in range(n):
            for x in first[k]:
                srch[k].add(x, next(rest))
        self._near_ends(srch)
        for rnd in range(2, MAX_ROUNDS + 1):
            asks = self._asks(srch)
            if not asks:
                break
            got = iter(self._run([trial(self.points[k].shape, x) for k, xs in asks for x in xs],
                                 f"round {rnd}"))
            for k, xs in asks:
                srch[k].add_round(xs, [next(got) for _ in xs])
            self._near_ends(srch)
        late = [k for k, s in enumerate(srch) if not s.done]
        if late:
            s = srch[late[0]]
            raise simulation_failure(CharError(
                f"{self._where(self.points[late[0]])}: the search did not converge within "
                f"{MAX_ROUNDS} rounds ({s.trials} trials; bracket {s.lo / 1e-9:.6g} .. "
                f"{s.hi / 1e-9:.6g} ns)"))
        return [Bisected(value_ns=s.hi / 1e-9, ref_clk_q_ns=s.ref_ns, steps=s.trials)
                for s in srch]


CHECKS = {"setup_rising": "setup", "hold_rising": "hold"}


def check_tasks(job: FlopJob, clk_slews: list[float], d_slews: list[float],
                init_slew: float, load: float, out_dir: Path) -> list[CheckTask]:
    """Setup and hold per data edge over (clock slew x data slew); min_pulse_width high
    and low per captured level over the clock slews."""
    th = job.th
    r0 = th.ramp_full_s(init_slew, "rise")
    tasks = []
    for check in ("setup", "hold"):
        for edge in ("rise", "fall"):
            pts = [Point(i, j, make_shape(check, edge, r0, th.ramp_full_s(sc, "rise"),
                                          th.ramp_full_s(sd, edge), load))
                   for i, sc in enumerate(clk_slews) for j, sd in enumerate(d_slews)]
            tasks.append(CheckTask(job, check, edge, pts, out_dir / f"{check}_{edge}"))
    for check in ("pulse_high", "pulse_low"):
        for level in ("rise", "fall"):
            pts = [Point(i, 0, make_shape(check, level, r0, th.ramp_full_s(sc, "rise"), r0,
                                          load))
                   for i, sc in enumerate(clk_slews)]
            tasks.append(CheckTask(job, check, level, pts, out_dir / f"{check}_{level}"))
    return tasks


def assemble_checks(job: FlopJob, clk_slews: list[float], d_slews: list[float],
                    results: dict[tuple[str, str], list[Bisected]]
                    ) -> tuple[list[ConstraintArc], list[PulseWidth]]:
    arcs = []
    for ttype, check in CHECKS.items():
        tabs, refs = {}, {}
        for edge in ("rise", "fall"):
            rs = results[(check, edge)]
            n2 = len(d_slews)
            tabs[f"{edge}_constraint"] = Table2D(list(clk_slews), list(d_slews), [
                [rs[i * n2 + j].value_ns for j in range(n2)] for i in range(len(clk_slews))])
            refs[f"{edge}_constraint"] = Table2D(list(clk_slews), list(d_slews), [
                [rs[i * n2 + j].ref_clk_q_ns for j in range(n2)]
                for i in range(len(clk_slews))])
        arcs.append(ConstraintArc(related_pin=job.clock_pin, pin=job.data_pin,
                                  timing_type=ttype, degrade_pct=DEGRADE_PCT,
                                  resolution_ns=RESOLUTION_NS, ref_clk_q_ns=refs, **tabs))
    th = job.th
    floor = [th.ramp_full_s(s, "rise") / 1e-9 for s in clk_slews]
    widths = {}
    for check, name in (("pulse_high", "rise_constraint"), ("pulse_low", "fall_constraint")):
        per_level = [results[(check, lv)] for lv in ("rise", "fall")]
        widths[name] = Table1D(list(clk_slews), [max(r[i].value_ns for r in per_level)
                                                 for i in range(len(clk_slews))])
    pw = PulseWidth(pin=job.clock_pin, related_output_pin=job.out_pin, floor_ns=floor,
                    degrade_pct=DEGRADE_PCT, resolution_ns=RESOLUTION_NS, **widths)
    return arcs, [pw]


# ====================================================================== a scan flop
# (wacor.char.constraint_scan: every state of every checked pin; imported last, as it
# builds on the task above)
from wacor.char.constraint_scan import assemble_scan_checks, scan_check_tasks  # noqa: E402,F401
