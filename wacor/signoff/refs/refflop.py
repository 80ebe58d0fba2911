"""The independent checks of a written Liberty's flip-flops (cells with an `ff` group),
at sign-off: a deck of its own (refflop_deck, decks/ref_flop*.sp), its own reading of
the Liberty (refflop_lib), nothing from wacor.char.

A flop of one data input (hd's dfxtp_1, next_state "D") or of several (hdll's scan
flop sdfxtp_1, next_state "(D&!SCE) | (SCD&SCE)"). Its states are the reference's own
reading of the next state (refflop_lib: `pin_states`, `when_states`, `mover`): in
every run one data input moves (called D below) and the others hold the levels of the
state; where the next state is the moving input's inverse (SCE with D = 1, SCD = 0),
the input moves to the inverse of what Q captures.

CLK->Q (every timing group of the output with timing_type rising_edge / falling_edge):
its runs (FlopCell.runs) are, without a `when`, each state of the data pin with Q
rising and with Q falling (a D flop: two runs), with a `when` (hdll: one group per
(D, SCD, SCE), one edge's two tables) each state the `when` names. At each checked
(slew i, load j) point each run: the initialising pulse, D far before the edge the
group NAMES (rising_edge: the clock rises; falling_edge: it falls), that edge at the
table's slew, the table's load on Q. gates.point: cell_rise / rise_transition against
the largest of the group's Q-rising runs, cell_fall / fall_transition against its
Q-falling runs (delay: the named edge's threshold to Q's; transition: Q's slew
thresholds / derate); a table of an edge no run makes, or an edge made without its
table, misses with an infinite value. A Liberty naming the wrong edge is off by the
pulse width the deck holds the clock for (a value, not an error).
Pin capacitance (gates.capacitance): runs at the first point captured on the ff's own
edge (clocked_on; the same runs as the CLK->Q ones when the Liberty names that edge),
for each data input in each of its states Q rising and falling: the clock's from the
charge its source delivers over the capture edge and over the return edge (mean; the
largest over the runs), each data input's from its far edge (the clock idle; mean of
its rise and fall in one state, the largest over its states).

Constraints at EVERY grid point of setup_rising / hold_rising on each data input
(rise_constraint: the input's edge rising; fall_constraint: falling; the indices by
the template's variables, related_pin_transition = the clock slew,
constrained_pin_transition = the input's) and of min_pulse_width on the clock
(rise_constraint: the HIGH pulse, fall_constraint: the LOW pulse; the capture edge
from the ff's clocked_on; the data pin moving), each entry in EVERY state of its
input (SCD: SCE = 1, D either; SCE: D != SCD, Q following SCE or its inverse; D:
SCE = 0, SCD either; a D flop: one), at the constraint load:
* the capture criterion (gates.CAPTURE_DEGRADE): Q takes the wanted value with
  CLK->Q <= 1.1 x the CLK->Q of the far-D run at the same clock slew, Q edge and load;
* the trials: setup, the D edge (threshold) `offset` before the clock's; hold, the D
  edge that would overwrite the captured value `offset` after the clock's (the old
  value must stay captured); pulse width, a pulse `offset` wide (both D values must
  capture; never narrower than the full-swing triangle, refflop_deck.pulse_floor_ns).
* the reference's own value in each state: the smallest offset that captures, found
  by its own search to SEARCH_RESOLUTION_NS (0.2 ps, a tenth of the point bound's 2 ps
  term; issue 27): a pair of trials around the written value, steps out growing 4x a
  round while the bracket is open, then halving (a pulse whose floor captures: the
  floor); every entry and state in lock-step, one runner call a round; a search not
  closed in MAX_ROUNDS rounds is a RefError naming the entry.
* the verdict: gates.point(written, reference), the specification's point bound
  max(5 % of |reference|, 2 ps), the reference being the WORST (largest) state's value:
  a characteriser writes one value an entry for all states, which must be the worst
  state's or that state is violated; a value from a better state misses. Each
  verdict names the worst state and the reference value.
A Q that stayed counts as a failed capture only if the run went on past (1 +
CAPTURE_DEGRADE) x the far CLK->Q after the capture edge (else SpiceError).
The constraint load: the CLK->Q table's smallest load (the smallest CLK->Q: the
tightest 10 %); measured, 1.31 fF instead of 0.5 fF moves no value by more than 1.9 ps.

Public:
  check_flop(liberty, models, netlists, header, work_dir, *, points=((1, 1), (5, 5)),
             constraint_points=None, load_pf=None, n_workers=2) -> (results, {cell: summary})
  check_cell(cell, runner, trip, ...): the same for one refflop_lib.FlopCell with a
      runner(trials) -> outcomes (CLK->Q, caps and far runs in one call, then a call
      a round of the constraint search)
  check_constraints(cell_name, specs, runner, load_pf, trip, far=None): the
      constraint gates alone (tests drive it with a synthetic flop)
  flop_specs(cell, constraint_points=None) -> list[Spec]; spec_trials, far_trial,
      clkq_trials, cap_trials, cap_results
  measure_constraints(specs, runner, load_pf, trip, resolution_ns)
      -> {Spec: the deck's own value, ns} (a Spec of several states: the worst)
  flop_simulator(...): offgrid's direct runs of a CLK->Q group in its own state(s)
`header` as reference.simulate_edge takes it (sign-off: the kit Liberty's path).
A failed run raises SpiceError naming the deck and the trial; a Liberty the reference
cannot read RefError.
"""
from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

from wacor.core import gates
from wacor.signoff.refs import refflop_deck as deck
from wacor.signoff.refs import refflop_lib
from wacor.signoff.refs.refflop_deck import Outcome, Trial
from wacor.signoff.refs.refkit import Trip, ref_kit
from wacor.signoff.refs.reffunction import RefError
from wacor.core.spice import SpiceError

EDGE_OF = {"rising_edge": "rise", "falling_edge": "fall"}
CONSTRAINT_OF = {"setup_rising": ("setup", "rise"), "setup_falling": ("setup", "fall"),
                 "hold_rising": ("hold", "rise"), "hold_falling": ("hold", "fall")}
PULSE_TYPE = "min_pulse_width"
DEFAULT_POINTS = ((1, 1), (5, 5))
Runner = Callable[[list], list]


@dataclass(frozen=True)
class Spec:
    """One entry of one constraint table."""
    group: str                 # timing_type
    table: str                 # rise_constraint | fall_constraint
    related_pin: str
    pin: str
    index: tuple               # (i, j) clock slew, D slew; (i,) for a pulse width
    clk_slew_ns: float
    d_slew_ns: float
    value_ns: float            # as written
    kind: str                  # setup | hold | pulse
    cap_edge: str              # the clock edge that captures
    q_news: tuple              # the levels of the input captured (a pulse: both)
    pulse_level: str = ""
    # the input's states (refflop_lib.PinState); () = the Dut's data pin, nothing held
    states: tuple = ()

    def where(self, cell: str) -> str:
        idx = (f"clk_slew[{self.index[0]}] {self.clk_slew_ns:g} ns"
               + (f" d_slew[{self.index[1]}] {self.d_slew_ns:g} ns" if len(self.index) > 1
                  else ""))
        return (f"{cell} {self.related_pin}->{self.pin} {self.group} {self.table} {idx} "
                f"(written {self.value_ns:.6g} ns)")


def _q_news(kind: str, table: str) -> tuple:
    """The input levels captured (Q captures them, or their inverse in an inverting
    state)."""
    rising = table == "rise_constraint"
    if kind == "setup":
        return (1,) if rising else (0,)      # the D edge captured
    if kind == "hold":
        return (0,) if rising else (1,)      # the old value, before the D edge
    return (0, 1)


def flop_specs(cell: refflop_lib.FlopCell, constraint_points=None) -> list[Spec]:
    """Every constraint table entry of the cell (constraint_points: only these index
    tuples, (i, j) for a 2-D table and (i,) for a 1-D one)."""
    out = []
    for g in cell.groups:
        if g.timing_type in EDGE_OF or g.timing_type == "combinational":
            continue
        if g.timing_type in CONSTRAINT_OF:
            kind, cap = CONSTRAINT_OF[g.timing_type]
        elif g.timing_type == PULSE_TYPE:
            kind, cap = "pulse", cell.capture_edge
        else:
            raise RefError(f"{cell.name}/{g.pin}: timing_type {g.timing_type!r}")
        if g.related_pin != cell.clock_pin:
            raise RefError(f"{cell.name}/{g.pin} {g.timing_type}: related_pin "
                           f"{g.related_pin!r}, the clock is {cell.clock_pin}")
        states = tuple(cell.pin_states(cell.data_pin if kind == "pulse" else g.pin))
        for name in refflop_lib.CONSTRAINT_TABLES:
            if name not in g.tables:
                raise RefError(f"{cell.name}/{g.pin} {g.timing_type}: no {name}")
            t = g.tables[name]
            clk = t.axis("clk_slew")
            dd = t.axis("d_slew") if kind != "pulse" else [math.nan]
            for i, s in enumerate(clk):
                for j, ds in enumerate(dd):
                    index = (i, j) if kind != "pulse" else (i,)
                    if constraint_points is not None and index not in constraint_points:
                        continue
                    at = {"clk_slew": i, "d_slew": j} if kind != "pulse" else {"clk_slew": i}
                    out.append(Spec(g.timing_type, name, g.related_pin, g.pin, index, s,
                                    s if kind == "pulse" else ds, t.at(**at), kind, cap,
                                    _q_news(kind, name),
                                    ("high" if name == "rise_constraint" else "low")
                                    if kind == "pulse" else "", states))
    return out


def _held(st) -> dict:
    """A state's Trial fields (None: the Dut's data pin, nothing held)."""
    return {} if st is None else {"pin": st.pin, "sides": st.sides, "invert": st.invert}


def spec_trials(spec: Spec, offset_ns: float, load_pf: float, label: str = "") -> list[Trial]:
    """The trials of one constraint entry at one offset: per state of its input, one
    per level captured (a pulse: both)."""
    out = []
    for st in spec.states or (None,):
        out += state_trials(spec, st, offset_ns, load_pf, label)
    return out


def state_trials(spec: Spec, st, offset_ns: float, load_pf: float, label: str = ""
                 ) -> list[Trial]:
    """spec_trials of one state (None: the Dut's data pin, nothing held)."""
    tag = f" [{st.tag()}]" if st is not None and st.sides else ""
    inv = int(st.invert) if st is not None else 0
    return [Trial(spec.kind, spec.cap_edge, spec.clk_slew_ns, spec.d_slew_ns, load_pf,
                  lv ^ inv, offset_ns, spec.pulse_level, label + tag, **_held(st))
            for lv in spec.q_news]


def far_trial(tr: Trial) -> Trial:
    """The far-D CLK->Q run a trial's capture is measured against (D at the clock's
    slew): the same clock edge, slew, Q edge, load and state."""
    return Trial("clkq", tr.cap_edge, tr.clk_slew_ns, tr.clk_slew_ns, tr.load_pf, tr.q_new,
                 label="far", pin=tr.pin, sides=tr.sides, invert=tr.invert)


def _far_key(tr: Trial) -> tuple:
    return (tr.cap_edge, tr.clk_slew_ns, tr.q_new, tr.load_pf, tr.pin, tr.sides, tr.invert)


def _fars(specs: list[Spec], load_pf: float) -> list[Trial]:
    fars = {_far_key(t): far_trial(t) for s in specs for t in spec_trials(s, 0.0, load_pf)}
    return [fars[k] for k in sorted(fars)]


# ====================================================================== constraints
# The reference's own value of each entry in each state: the smallest offset (pulse
# width) at which the input's move still lets the flop capture within the criterion
# (gates.capture_ratio <= 1), found by its own search to SEARCH_RESOLUTION_NS: a pair of
# trials around the written value, then steps out growing STEP_GROWTH times a round
# while the bracket is open (a pulse never below its full-swing floor; a floor that
# passes is the value), then halving; a state found below another state's value (its
# passing end at or under the other's failing end) is left there, not the worst. Every
# item of every entry in lock-step, one runner call a round. The verdict:
# gates.point(written, reference), the worst (the largest) state's value standing for
# the entry (a value from a better state misses).
SEARCH_RESOLUTION_NS = 0.0002    # a tenth of the point bound's 2 ps term (issue 27)
FIRST_STEP_NS = 0.0005
STEP_GROWTH = 4.0
MAX_ROUNDS = 24                  # steps out to 2 ns and halvings back: a named error past


@dataclass
class _Item:
    """One (entry, state) searched: [lo, hi], lo failing and hi passing in a trial."""
    spec: Spec
    state: object                # refflop_lib.PinState, or None (the Dut's data pin)
    floor: float = -math.inf     # a pulse's full-swing floor (never narrower)
    lo: float = -math.inf
    hi: float = math.inf
    step: float = FIRST_STEP_NS
    trials: int = 0
    below: bool = False          # known below another state's value: not the worst

    def done(self, res: float) -> bool:
        return self.below or self.hi <= self.floor or (
            math.isfinite(self.lo) and self.hi - self.lo <= res * (1 + 1e-9))

    def next_offset(self, res: float) -> list[float]:
        """This round's offsets (ns): none when done."""
        if self.done(res):
            return []
        if not self.trials:
            w = self.spec.value_ns
            return sorted({max(w - res / 2, self.floor), max(w + res / 2, self.floor)})
        if math.isfinite(self.lo) and math.isfinite(self.hi):
            return [(self.lo + self.hi) / 2]
        x = max(self.hi - self.step, self.floor) if math.isfinite(self.hi) else \
            self.lo + self.step
        self.step *= STEP_GROWTH
        return [x]

    def add(self, x: float, passed: bool) -> None:
        self.trials += 1
        if passed:
            self.hi = min(self.hi, x)
        else:
            self.lo = max(self.lo, x)


def _prune(items: list[_Item]) -> None:
    """A state whose value lies below another state's of the same entry (its passing end
    at or under the other's failing end) cannot be the worst: searched no further."""
    lows: dict = {}
    for it in items:
        lows[it.spec] = max(lows.get(it.spec, -math.inf), it.lo)
    for it in items:
        if it.hi <= lows[it.spec] and not it.hi <= it.floor:
            it.below = True


def search_constraints(specs: list[Spec], runner: Runner, load_pf: float, tp: Trip,
                       far: dict, resolution_ns: float = SEARCH_RESOLUTION_NS
                       ) -> list[_Item]:
    """Every (entry, state) searched to resolution_ns (see the section's head); far:
    {_far_key: the far-D CLK->Q}. A bracket not closed in MAX_ROUNDS is a RefError."""
    items = [_Item(s, st, deck.pulse_floor_ns(tp, s.clk_slew_ns, s.pulse_level)
                   if s.kind == "pulse" else -math.inf)
             for s in specs for st in (s.states or (None,))]
    for _ in range(MAX_ROUNDS):
        asks = [(it, x) for it in items for x in it.next_offset(resolution_ns)]
        if not asks:
            return items
        trials, owner = [], []
        for it, x in asks:
            tt = state_trials(it.spec, it.state, x, load_pf,
                              f"{it.spec.where('')} search {x:.7g}")
            owner.append((it, x, len(tt)))
            trials += tt
        outs, k = runner(trials), 0
        for it, x, n in owner:
            o, f = _worst(outs[k:k + n], far)
            k += n
            it.add(x, gates.capture_ratio(o.delay_ns, f) <= 1.0)
        _prune(items)
    it = next(it for it in items if not it.done(resolution_ns))
    st = f" [{it.state.tag()}]" if it.state is not None and it.state.sides else ""
    raise RefError(f"{it.spec.where('')}{st}: the reference's search did not close within "
                   f"{MAX_ROUNDS} rounds (bracket {it.lo:.6g} .. {it.hi:.6g} ns)")


def _far_of(o: Outcome, far: dict) -> float:
    return far[_far_key(o.trial)]


def _worst(outs: list[Outcome], far: dict) -> tuple[Outcome, float]:
    """The outcome with the largest capture ratio and its far delay. An output that
    stayed is a failed capture only if the run went on past (1 + CAPTURE_DEGRADE) x
    the far CLK->Q after the capture edge (else SpiceError: the window cannot tell)."""
    for o in outs:
        lim = (1 + gates.CAPTURE_DEGRADE) * _far_of(o, far)
        if not o.captured and o.reason.startswith("Q stays") and not o.window_ns > lim:
            raise SpiceError(o.deck, f"{o.trial.kind} {o.trial.label}",
                             f"the run ends {o.window_ns:.4g} ns after the capture edge, "
                             f"before {lim:.4g} ns: a late capture cannot be told from none")
    rated = [(gates.capture_ratio(o.delay_ns, _far_of(o, far)), o) for o in outs]
    _, o = max(rated, key=lambda x: (math.isnan(x[0]), x[0]))
    return o, _far_of(o, far)


def _state_text(st) -> str:
    """' in state SCD=1 SCE=0' for a state (or trial) that holds other inputs, else ''."""
    return (" in state " + " ".join(f"{p}={v}" for p, v in st.sides)
            if st is not None and st.sides else "")


def _state_of(o: Outcome) -> str:
    return _state_text(o.trial)


def verdicts(cell: str, items: list[_Item]) -> tuple[list[gates.GateResult], list[dict]]:
    """Per entry the point gate of its written value against the worst state's
    reference value; a row per entry for the report."""
    by_spec: dict = {}
    for it in items:
        by_spec.setdefault(it.spec, []).append(it)
    results, rows = [], []
    for spec, its in by_spec.items():
        worst = max((it for it in its if not it.below), key=lambda it: it.hi)
        where = f"{spec.where(cell)}: reference {worst.hi:.6g} ns{_state_text(worst.state)}"
        results.append(gates.point(spec.value_ns, worst.hi, where))
        rows.append({"where": spec.where(cell), "value_ns": spec.value_ns,
                     "reference_ns": worst.hi, "state": _state_text(worst.state).strip(),
                     "ratio": results[-1].value, "trials": sum(it.trials for it in its),
                     # per state: its value, or (a state below the worst's, searched no
                     # further) the passing end it was left at, an upper bound
                     "states_ns": [it.hi for it in its]})
    return results, rows


def _far_delays(cell: str, fars: list[Trial], outs: list[Outcome]) -> dict:
    far = {}
    for tr, o in zip(fars, outs):
        if not o.captured:
            raise SpiceError(o.deck, f"{cell} far-D CLK->Q {_far_key(tr)}",
                             f"no capture with D far from the clock: {o.reason}")
        far[_far_key(tr)] = o.delay_ns
    return far


def _far_rows(far: dict) -> dict:
    return {f"{k[0]} clk_slew {k[1]:g} Q->{k[2]}"
            + (f" {k[4]} moving [{' '.join(f'{p}={v}' for p, v in k[5])}]" if k[5] else ""): v
            for k, v in sorted(far.items())}


def check_constraints(cell: str, specs: list[Spec], runner: Runner, load_pf: float,
                      tp: Trip, far: dict | None = None
                      ) -> tuple[list[gates.GateResult], dict]:
    """Every entry's point gate against the reference's own search; runner(trials) ->
    outcomes (the far runs first, unless `far` is given)."""
    if far is None:
        fars = _fars(specs, load_pf)
        far = _far_delays(cell, fars, runner(fars))
    items = search_constraints(specs, runner, load_pf, tp, far)
    results, rows = verdicts(cell, items)
    return results, {"far_clkq_ns": _far_rows(far), "constraints": rows,
                     "resolution_ns": SEARCH_RESOLUTION_NS,
                     "constraint_trials": sum(it.trials for it in items)}


# ====================================================================== CLK->Q, caps
def _edge_groups(cell: refflop_lib.FlopCell) -> list:
    gs = [g for g in cell.groups if g.pin == cell.out_pin and g.related_pin == cell.clock_pin]
    for g in gs:
        if g.timing_type not in EDGE_OF:
            raise RefError(f"{cell.name} {g.related_pin}->{g.pin}: timing_type "
                           f"{g.timing_type!r} (rising_edge or falling_edge)")
        if not any({f"cell_{e}", f"{e}_transition"} <= set(g.tables) for e in deck.EDGES):
            raise RefError(f"{cell.name} {g.related_pin}->{g.pin}{_when(g)}: tables "
                           f"{sorted(g.tables)}, no cell_<edge> with its <edge>_transition")
    if not gs:
        raise RefError(f"{cell.name}: no {cell.clock_pin}->{cell.out_pin} timing group")
    return gs


def _when(g) -> str:
    return f" when {g.when}" if g.when else ""


def _grid(g) -> refflop_lib.Table:
    """A CLK->Q group's (slew, load) grid: its first delay table's."""
    return next(g.tables[t] for t in refflop_lib.DELAY_TABLES if t in g.tables)


def clkq_trials(cell: refflop_lib.FlopCell, points) -> tuple[list, list[Trial]]:
    """The group's runs per edge group and point: (group index, i, j, q_new) per trial."""
    tags, trials = [], []
    for k, g in enumerate(_edge_groups(cell)):
        t = _grid(g)
        slews, loads = t.axis("slew"), t.axis("load")
        runs = cell.runs(g.when)
        for i, j in points:
            if not (0 <= i < len(slews) and 0 <= j < len(loads)):
                raise RefError(f"{cell.name}: no point ({i}, {j}) in a "
                               f"{len(slews)}x{len(loads)} table")
            for st, q in runs:
                tags.append((k, i, j, q))
                trials.append(_clkq(EDGE_OF[g.timing_type], slews[i], loads[j], q, i, j, st))
    return tags, trials


def _clkq(edge: str, slew_ns: float, load_pf: float, q: int, i: int, j: int,
          st=None) -> Trial:
    return Trial("clkq", edge, slew_ns, slew_ns, load_pf, q, label=f"CLK->Q [{i}][{j}]",
                 **_held(st))


def cap_trials(cell: refflop_lib.FlopCell, point) -> list[Trial]:
    """The runs the pin capacitances come from: CLK->Q runs at `point` of the first
    edge group's grid, captured on the ff's own edge (clocked_on), so a wrong
    timing_type moves no capacitance; each data input moving, in each of its states,
    Q rising and falling."""
    t = _grid(_edge_groups(cell)[0])
    i, j = point
    return [_clkq(cell.capture_edge, t.axis("slew")[i], t.axis("load")[j], q, i, j, st)
            for p in cell.data_pins for st in cell.pin_states(p) for q in (1, 0)]


def clkq_results(cell: refflop_lib.FlopCell, tags, outs: list[Outcome]
                 ) -> tuple[list[gates.GateResult], list[dict]]:
    """Each group's tables at each point against the largest of its runs of that Q
    edge (module doc)."""
    groups = _edge_groups(cell)
    got: dict[tuple, dict[str, list[Outcome]]] = {}
    for (k, i, j, q), o in zip(tags, outs):
        if not o.captured:
            raise SpiceError(o.deck, f"{cell.name} CLK->Q {o.trial.label} Q->{q}"
                             f"{_state_of(o)}", f"no capture with D far from the clock: "
                                                f"{o.reason}")
        got.setdefault((k, i, j), {}).setdefault("rise" if q else "fall", []).append(o)
    results, rows = [], []
    for (k, i, j), by_edge in got.items():
        g = groups[k]
        t = _grid(g)
        at = (f"{cell.name} {g.related_pin}->{g.pin} {g.timing_type}{_when(g)} slew[{i}] "
              f"{t.axis('slew')[i]:g} ns load[{j}] {t.axis('load')[j]:g} pF")
        for edge in deck.EDGES:
            runs = by_edge.get(edge, [])
            for table, attr in ((f"cell_{edge}", "delay_ns"),
                                (f"{edge}_transition", "transition_ns")):
                if table not in g.tables and not runs:
                    continue
                want = g.tables[table].at(slew=i, load=j) if table in g.tables else math.nan
                have = max((getattr(o, attr) for o in runs), default=math.nan)
                note = ""
                if not runs:
                    note = f" (no run of the group makes Q {edge})"
                elif table not in g.tables:
                    note = " (the group has no such table)"
                results.append(gates.point(want, have, f"{at} {table}{note}"))
                rows.append({"where": f"{at} {table}{note}", "liberty_ns": want,
                             "measured_ns": have,
                             "states": [_state_of(o).strip() for o in runs]})
    return results, rows


def _swing(edge: str, vdd: float) -> float:
    return vdd if edge == "rise" else -vdd


def cap_results(cell: refflop_lib.FlopCell, outs: list[Outcome], vdd: float
                ) -> tuple[list[gates.GateResult], dict]:
    """The clock's and each data input's capacitance from the cap_trials runs (module
    doc)."""
    clk, data = [], {}
    for o in outs:
        if not o.captured:
            raise SpiceError(o.deck, f"{cell.name} {o.trial.label} Q->{o.trial.q_new}"
                             f"{_state_of(o)}", f"no capture with D far from the clock: "
                                                f"{o.reason}")
        cap = o.trial.cap_edge
        ret = "fall" if cap == "rise" else "rise"
        clk.append((-o.charges_c["clk_cap"] / _swing(cap, vdd)
                    - o.charges_c["clk_ret"] / _swing(ret, vdd)) / 2 / 1e-12)
        pin_edge = "rise" if o.trial.pin_new else "fall"
        data.setdefault(o.trial.pin or cell.data_pin, {}).setdefault(o.trial.sides, []).append(
            -o.charges_c["d"] / _swing(pin_edge, vdd) / 1e-12)
    got = {cell.clock_pin: max(clk)}
    for p, by_state in data.items():
        got[p] = max(sum(v) / len(v) for v in by_state.values())
    results = [gates.capacitance(cell.pin_caps_pf.get(p, math.nan), v, f"{cell.name}/{p}")
               for p, v in got.items()]
    return results, {p: {"liberty_pf": cell.pin_caps_pf.get(p, math.nan), "measured_pf": v}
                     for p, v in got.items()}


# ====================================================================== a Liberty
def check_cell(cell: refflop_lib.FlopCell, runner: Runner, tp: Trip, *,
               points=DEFAULT_POINTS, constraint_points=None, load_pf: float | None = None
               ) -> tuple[list[gates.GateResult], dict]:
    """Every check of one flop: its CLK->Q points, capacitances and far runs in one
    runner call, then the constraint search's rounds."""
    if load_pf is None:
        load_pf = min(_grid(_edge_groups(cell)[0]).axis("load"))
    specs = flop_specs(cell, constraint_points)
    q_tags, q_trials = clkq_trials(cell, points)
    k_trials = cap_trials(cell, points[0])
    fars = _fars(specs, load_pf)
    outs = runner(q_trials + k_trials + fars)
    nq, nk = len(q_trials), len(k_trials)
    q_outs, k_outs, f_outs = outs[:nq], outs[nq:nq + nk], outs[nq + nk:]
    results, clkq_rows = clkq_results(cell, q_tags, q_outs)
    cap_res, caps = cap_results(cell, k_outs, tp.vdd)
    c_res, part = check_constraints(cell.name, specs, runner, load_pf, tp,
                                    _far_delays(cell.name, fars, f_outs))
    summary = {"cell": cell.name, "constraint_load_pf": load_pf, "clkq": clkq_rows,
               "caps": caps, **part, "trials": len(outs) + part["constraint_trials"]}
    return results + cap_res + c_res, summary


def _dut(cell: refflop_lib.FlopCell, netlist: Path, models, kit) -> deck.Dut:
    return deck.make_dut(cell.name, netlist, models, kit, cell.clock_pin, cell.data_pin,
                         cell.out_pin, cell.pg_pins or None, cell.data_pins)


def check_flop(liberty: Path, models, netlists: dict, header, work_dir: Path, *,
               points=DEFAULT_POINTS, constraint_points=None, load_pf: float | None = None,
               n_workers: int = 2) -> tuple[list[gates.GateResult], dict]:
    """Hold every flop of a written Liberty to the reference (module doc).

    netlists: {cell: netlist path}; models: a model file (or a deck line); load_pf: the
    constraint trials' load (default: the CLK->Q table's smallest); points: CLK->Q
    (slew i, load j) points; constraint_points: None = every constraint entry.
    Returns (results, {cell: summary})."""
    kit = ref_kit(header)
    results, summary = [], {}
    for cell in refflop_lib.read_flops(Path(liberty)):
        if cell.name not in netlists:
            raise RefError(f"{liberty}: no netlist given for {cell.name}")
        dut = _dut(cell, netlists[cell.name], models, kit)

        def runner(trials, dut=dut, cell=cell):
            return deck.run_trials(dut, trials, Path(work_dir) / cell.name, n_workers)
        res, summ = check_cell(cell, runner, kit.trip, points=points,
                               constraint_points=constraint_points, load_pf=load_pf)
        results += res
        summary[cell.name] = summ
    return results, summary


def flop_simulator(liberty: Path, models, netlists: dict, header, work_dir: Path, *,
                   n_workers: int = 2):
    """An offgrid.Simulator for the flops of a written Liberty: (cell, CLK->Q timing
    group, [(slew ns, load pF)]) -> per point (cell_rise, cell_fall, rise_transition,
    fall_transition) in ns from this module's deck: the clock edge the group names at
    the point's slew, D far before it, the group's runs (FlopCell.runs: without a `when`
    Q rising in one run and falling in the other; with one, each state its `when`
    names); each value the largest of the runs of its Q edge, NaN for an edge no run
    makes (hdll: a `when` group moves Q one way)."""
    kit = ref_kit(header)
    flops = {c.name: c for c in refflop_lib.read_flops(Path(liberty))}

    def simulate(cell: str, arc, points):
        if cell not in flops or cell not in netlists:
            raise RefError(f"{cell}: not a flop of {liberty} with a netlist")
        fc = flops[cell]
        ttype = getattr(arc, "timing_type", "")
        if ttype not in EDGE_OF:
            raise RefError(f"{cell} {arc.related_pin}->{arc.pin}: timing_type {ttype!r}")
        runs = fc.runs(getattr(arc, "when", "") or "")
        trials = [_clkq(EDGE_OF[ttype], s, c, q, n, 0, st) for n, (s, c) in enumerate(points)
                  for st, q in runs]
        outs = deck.run_trials(_dut(fc, netlists[cell], models, kit), trials,
                               Path(work_dir) / cell, n_workers)
        rows = []
        for n, (s, c) in enumerate(points):
            mine = outs[n * len(runs):(n + 1) * len(runs)]
            for o in mine:
                if not o.captured:
                    raise SpiceError(o.deck, f"{cell} CLK->Q slew {s:g} load {c:g} "
                                     f"Q->{o.trial.q_new}{_state_of(o)}",
                                     f"no capture: {o.reason}")

            def most(q: int, attr: str) -> float:
                return max((getattr(o, attr) for o in mine if o.trial.q_new == q),
                           default=math.nan)
            rows.append((most(1, "delay_ns"), most(0, "delay_ns"), most(1, "transition_ns"),
                         most(0, "transition_ns")))
        return rows
    return simulate


# ====================================================================== the deck's values
def measure_constraints(specs: list[Spec], runner: Runner, load_pf: float, tp: Trip, *,
                        resolution_ns: float = SEARCH_RESOLUTION_NS) -> dict[Spec, float]:
    """The reference deck's own value of each entry (a Spec of several states: the
    worst), by the search from its value_ns (search_constraints)."""
    fars = _fars(specs, load_pf)
    far = _far_delays("", fars, runner(fars))
    out: dict[Spec, float] = {}
    for it in search_constraints(specs, runner, load_pf, tp, far, resolution_ns):
        if not it.below:
            out[it.spec] = max(out.get(it.spec, -math.inf), it.hi)
    return out
