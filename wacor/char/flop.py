"""A flop's trials: one transient per trial, several trials in one ngspice process.

A trial is a pure description (`Trial`): the clock and data pins' piecewise-linear
waveforms, the load on the output, the measured clock edge, the output level before it
and the level the flop should capture, and the charge windows for pin capacitance. Its
result (`TrialResult`) is measured from the waveform here, with wacor.char.waveform's
crossing rules: the output must sit at its first rail when the measured clock edge
starts (the initialising pulse worked), and it is "captured" when, after that edge, it
crosses the delay threshold exactly once, towards the expected level, and ends within
1 % of that rail. A trial that does not capture is a measured outcome (a constraint
trial just past its edge fails that way), not an error; ngspice failing, a missing
vector or NaN is a SpiceError naming the deck and the trial.

Every trial is kept on disk under the task folder (trials/<key>.json, the key the
job's models, netlist, thresholds and deck templates plus the trial itself), so a
bisection that stopped replays its finished steps from disk and resumes.

Why a capturing pulse first: at DC the flop's latches are bistable, so the operating
point says nothing about Q; a clock pulse with D held sets Q before the measured edge.
"""
from __future__ import annotations

import hashlib
import itertools
import json
import math
import re
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

from wacor.char.common import CharError, read_json
from wacor.char.extract import CellNetlist
from wacor.char.functions import parse_function
from wacor.char.waveform import (SETTLE_FRAC, Thresholds, crossings, rail, read_raw)
from wacor.core.spice import SpiceError, render, run_ngspice
from wacor.liberty.kitlib import KitCell

DECKS_DIR = Path(__file__).resolve().parent / "decks"
DECK = "char_flop.sp"
TRIAL_DECK = "char_flop_trial.sp"
# a flop with other data inputs held at DC levels (a scan flop): the same deck plus
# their sources
SIDES_DECK = "char_flop_sides.sp"
SIDES_TRIAL_DECK = "char_flop_sides_trial.sp"
TSTEP_S = 1e-12               # maximum time step (kit-facts: 5 ps errs up to 15 %)
CHUNK_TRIALS = 49             # trials per ngspice process
BEFORE_FRAC = 0.02            # Q within 2 % of VDD of its rail when the measured edge starts
# the measurement's rules, part of every kept trial's key
MEASURE_FORM = 1


# ====================================================================== records
@dataclass(frozen=True)
class Trial:
    """One transient of a flop (times in s, levels as 0/1 of VDD)."""
    clk_pwl: tuple[tuple[float, int], ...]    # (time, level) corners of the clock
    d_pwl: tuple[tuple[float, int], ...]      # ... of the data pin
    load_pf: float
    t_edge_s: float            # the measured clock edge's ramp start
    clk_edge: str              # its direction: rise (a rising-edge flop)
    q_from: int                # Q's level before the measured edge
    q_to: int                  # the level the flop should capture
    tstop_s: float
    # (name, source 'clk'|'d', t0, t1, dv_sign): C = Q / (dv_sign * VDD) over [t0, t1]
    charges: tuple[tuple[str, str, float, float, int], ...] = ()
    tstep_s: float = TSTEP_S   # the transient's maximum time step
    # the other data inputs (a scan flop), each held at a level for the whole trial:
    # ((pin, 0|1), ...) in FlopJob.side_pins order; () for a D flop
    sides: tuple[tuple[str, int], ...] = ()

    def key(self) -> str:
        d = asdict(self)
        if not self.sides:        # a D flop's trials keep the keys they had
            del d["sides"]
        return hashlib.sha1(json.dumps(d, sort_keys=True).encode()).hexdigest()

    def data_shifted(self, dt: float) -> "Trial":
        """The same trial with the data pin's corners (after time zero) moved by dt."""
        d = ((0.0, self.d_pwl[0][1]),) + tuple((t + dt, lvl) for t, lvl in self.d_pwl if t > 0)
        return Trial(clk_pwl=self.clk_pwl, d_pwl=d, load_pf=self.load_pf,
                     t_edge_s=self.t_edge_s, clk_edge=self.clk_edge, q_from=self.q_from,
                     q_to=self.q_to, tstop_s=self.tstop_s, charges=self.charges,
                     tstep_s=self.tstep_s, sides=self.sides)


@dataclass
class TrialResult:
    captured: bool
    why: str                   # why not captured ('' when captured)
    clk_mid_s: float           # the measured clock edge's delay-threshold crossing
    clk_q_ns: float            # Q's delay-threshold crossing after it (nan: none)
    q_transition_ns: float     # Liberty transition of that Q edge (nan: not measured)
    q_end_v: float
    settled: bool              # Q ended within 1 % of VDD of a rail
    cap_pf: dict[str, float] = field(default_factory=dict)


@dataclass
class FlopJob:
    """Everything a flop's trials share."""
    cell: str
    kind: str
    libcorner: str
    netlist: CellNetlist
    models: str                # the include line
    models_digest: str
    kcell: KitCell
    th: Thresholds
    clock_pin: str
    data_pin: str              # the pin a trial moves (a scan flop: D, SCD or SCE)
    out_pin: str
    # the other data inputs, held at DC levels by each trial (a scan flop); () for a
    # D flop
    side_pins: tuple[str, ...] = ()

    def where(self) -> str:
        return f"cell {self.cell} ({self.kind}, {self.libcorner})"

    def decks(self) -> tuple[str, str]:
        """(deck, trial) templates: a D flop's, or with the other data inputs' sources."""
        return (SIDES_DECK, SIDES_TRIAL_DECK) if self.side_pins else (DECK, TRIAL_DECK)

    def cache_key(self) -> str:
        h = hashlib.sha1()
        deck, trial_deck = self.decks()
        parts = [self.models, self.models_digest, self.netlist.path.read_text(),
                 json.dumps(self.th.key(), sort_keys=True), self.clock_pin,
                 self.data_pin, self.out_pin, (DECKS_DIR / deck).read_text(),
                 (DECKS_DIR / trial_deck).read_text(), str(SETTLE_FRAC),
                 str(BEFORE_FRAC), str(MEASURE_FORM)]
        if self.side_pins:        # (a D flop's key as it was)
            parts.append(",".join(self.side_pins))
        for part in parts:
            h.update(part.encode())
        return h.hexdigest()


@dataclass(frozen=True)
class PinState:
    """One state of a flop's data input `pin`: the other data inputs' levels (`sides`,
    in the kit's pin order) under which the next state follows the pin (invert False)
    or its inverse (invert True; a scan flop's SCE with D = 1, SCD = 0)."""
    pin: str
    sides: tuple[tuple[str, int], ...]
    invert: bool

    @property
    def tag(self) -> str:
        return "".join(f"{k}{v}" for k, v in self.sides) or "none"

    def q_of(self, level: int) -> int:
        """The level the flop captures when the pin is at `level`."""
        return level ^ int(self.invert)


@dataclass(frozen=True)
class FlopFunction:
    """A single-output rising-edge flop read from its ff group: the clock, the output,
    every data input (the next state's pins, in the kit's pin order) and the one that
    is the data pin in functional mode (a D flop's only one; a scan flop's is its
    test_cell's next_state)."""
    cell: str
    clock: str
    out: str
    data: str
    inputs: tuple[str, ...]
    next_state: str

    def next(self, levels: dict[str, int]) -> int:
        return parse_function(self.next_state)(levels)

    def states(self, pin: str) -> list[PinState]:
        """Every state of `pin`: each level assignment of the other data inputs (0
        before 1, kit pin order) under which the next state depends on the pin."""
        others = [p for p in self.inputs if p != pin]
        out = []
        for levels in itertools.product((0, 1), repeat=len(others)):
            env = dict(zip(others, levels))
            q0, q1 = self.next({**env, pin: 0}), self.next({**env, pin: 1})
            if q0 != q1:
                out.append(PinState(pin, tuple(zip(others, levels)), invert=q1 < q0))
        if not out:
            raise CharError(f"{self.cell}: the next state {self.next_state!r} does not "
                            f"depend on {pin}")
        return out


def flop_function(kcell: KitCell) -> FlopFunction:
    """The flop's roles from its ff group, its output's function and (a scan flop) its
    test_cell group; CharError for anything else."""
    ff = kcell.ff
    outs = kcell.outputs()
    if not ff or not re.fullmatch(r"\w+", ff.get("clocked_on", "")) \
            or not ff.get("next_state", "").strip():
        raise CharError(f"{kcell.name}: not a D flop on one clock pin (ff {ff or 'none'})")
    if len(outs) != 1 or kcell.pins[outs[0]].function.strip() != ff["state"]:
        raise CharError(f"{kcell.name}: one output whose function is the state "
                        f"{ff['state']} is expected (outputs {outs})")
    clk, nxt = ff["clocked_on"], ff["next_state"].strip()
    try:
        pins = parse_function(nxt).pins
    except ValueError as exc:
        raise CharError(f"{kcell.name}: ff next_state {nxt!r}: {exc}") from None
    inputs = tuple(p for p in kcell.inputs() if p != clk)
    if clk not in kcell.inputs() or set(inputs) != pins:
        raise CharError(f"{kcell.name}: inputs {kcell.inputs()}, expected {clk} and "
                        f"{sorted(pins)}")
    if re.fullmatch(r"\w+", nxt):
        data = nxt
    else:     # a scan flop: its test_cell names the data pin of functional mode
        tc = kcell.test_cell
        data = tc.ff.get("next_state", "").strip() if tc else ""
        if data not in pins or (tc and tc.ff.get("clocked_on") != clk):
            raise CharError(f"{kcell.name}: not a D flop: next_state {nxt!r} and no "
                            f"test_cell whose ff names one of its pins as the data pin "
                            f"on clock {clk}")
    return FlopFunction(kcell.name, clk, outs[0], data, inputs, nxt)


def flop_roles(kcell: KitCell) -> tuple[str, str, str]:
    """(clock pin, data pin, output pin) of a single-output flop, from its ff group and
    the output's function (a scan flop's data pin: its test_cell's; CharError for
    anything else)."""
    f = flop_function(kcell)
    return f.clock, f.data, f.out


# ====================================================================== the deck
def _nodes(job: FlopJob) -> dict[str, str]:
    pg = job.kcell.pg_pins
    nodes = {}
    for p in job.netlist.ports:
        if p in job.kcell.pins:
            nodes[p] = f"p_{p.lower()}"
        elif pg.get(p) in ("primary_power", "nwell", "backup_power"):
            nodes[p] = "vdd"
        elif pg.get(p) in ("primary_ground", "pwell", "backup_ground"):
            nodes[p] = "0"
        else:
            raise CharError(f"{job.cell}: netlist port {p} is neither a pin nor a pg pin")
    return nodes


def _pwl_text(pwl, vdd: float) -> str:
    return " ".join(f"{t:.9e} {lvl * vdd:g}" for t, lvl in pwl)


def _side_source(pin: str) -> str:
    return f"vs_{pin.lower()}"


def _side_alters(job: FlopJob, k: int, tr: Trial) -> str:
    """The trial's lines that set and echo the other data inputs' levels."""
    if tuple(p for p, _ in tr.sides) != job.side_pins:
        raise CharError(f"{job.where()}: a trial holds {[p for p, _ in tr.sides]}, the "
                        f"deck's other data inputs are {list(job.side_pins)}")
    out = []
    for p, lvl in tr.sides:
        v = _side_source(p)
        out += [f"alter @{v}[dc] = {lvl * job.th.vdd_v:g}", f"let wacor_s = @{v}[dc]",
                f"echo wacor-side {k} {p} $&wacor_s"]
    return "\n".join(out)


def _render(job: FlopJob, trials: list[tuple[int, Trial]]) -> str:
    nodes = _nodes(job)
    clk, d, q = nodes[job.clock_pin], nodes[job.data_pin], nodes[job.out_pin]
    vdd = job.th.vdd_v
    deck, trial_deck = job.decks()
    extra = {}
    if job.side_pins:
        extra = [{"side_alters": _side_alters(job, k, tr)} for k, tr in trials]
    runs = [render(DECKS_DIR / trial_deck, index=k, clk_pwl=_pwl_text(tr.clk_pwl, vdd),
                   d_pwl=_pwl_text(tr.d_pwl, vdd), cload_f=f"{tr.load_pf * job.th.cap_scale_f:.9e}",
                   tstep=f"{tr.tstep_s:.3e}", tstop=f"{tr.tstop_s:.6e}", clk_node=clk, d_node=d,
                   q_node=q, **(extra[n] if extra else {})).rstrip()
            for n, (k, tr) in enumerate(trials)]
    first = trials[0][1]
    sides = {}
    if job.side_pins:
        sides["side_sources"] = "\n".join(
            f"{_side_source(p)} {nodes[p]} 0 dc {lvl * vdd:g}" for p, lvl in first.sides)
    return render(DECKS_DIR / deck, title=f"{job.cell} trials ({job.kind}, {job.libcorner})",
                  models_line=job.models, netlist=job.netlist.path.resolve(),
                  temp_c=f"{job.th.temp_c:g}", vdd_node="vdd", vdd_v=f"{vdd:g}",
                  clk_node=clk, d_node=d, q_node=q, clk_pwl0=_pwl_text(first.clk_pwl, vdd),
                  d_pwl0=_pwl_text(first.d_pwl, vdd),
                  cload0=f"{first.load_pf * job.th.cap_scale_f:.9e}",
                  instance_nodes=" ".join(nodes[p] for p in job.netlist.ports),
                  subckt=job.netlist.subckt, runs="\n".join(runs), **sides)


def _check_applied(job: FlopJob, out: str, trials, deck: Path, name) -> None:
    """What ngspice holds (its own echo) must be what each trial asked for."""
    vdd = job.th.vdd_v
    for tag, field_of in (("clk", lambda tr: tr.clk_pwl), ("d", lambda tr: tr.d_pwl)):
        got = {int(m.group(1)): [float(x) for x in m.group(2).split()]
               for m in re.finditer(rf"^wacor-{tag} (\d+) (.*)$", out, re.M)}
        for k, tr in trials:
            want = [x for t, lvl in field_of(tr) for x in (t, lvl * vdd)]
            g = got.get(k)
            # (ngspice prints 6 significant digits)
            if g is None or len(g) != len(want) or any(
                    abs(a - b) > 2e-5 * abs(b) + 1e-15 for a, b in zip(g, want)):
                raise SpiceError(deck, name(tr), f"ngspice holds {tag} PWL {g}, wanted {want}")
    if not job.side_pins:
        return
    got = {(int(m.group(1)), m.group(2)): float(m.group(3))
           for m in re.finditer(r"^wacor-side (\d+) (\w+) (\S+)$", out, re.M)}
    for k, tr in trials:
        for p, lvl in tr.sides:
            g = got.get((k, p))
            if g is None or abs(g - lvl * vdd) > 1e-6:
                raise SpiceError(deck, name(tr), f"ngspice holds {p} at {g} V, wanted "
                                                 f"{lvl * vdd:g} V")


# ====================================================================== measuring
def _interp(t: np.ndarray, v: np.ndarray, at: float) -> float:
    return float(np.interp(at, t, v))


def _first_crossing(t, v, level: float, edge: str, after: float) -> float:
    for x, d in crossings(t, v, level):
        if x >= after and d == edge:
            return x
    return math.nan


def measure_trial(tr: Trial, w: dict[str, np.ndarray], th: Thresholds, nodes: dict[str, str],
                  job: FlopJob, deck: Path, name: str) -> TrialResult:
    """A trial's outcome from its waveform (see the module docstring)."""
    t = w.get("time")
    vclk = w.get(f"v({nodes[job.clock_pin]})")
    vq = w.get(f"v({nodes[job.out_pin]})")
    if t is None or vclk is None or vq is None:
        raise SpiceError(deck, name, f"waveform lacks vectors (has {sorted(w)})")
    if not all(np.all(np.isfinite(a)) for a in w.values()):
        raise SpiceError(deck, name, "NaN or infinite value in the waveform")
    if t[-1] < tr.tstop_s * (1 - 1e-6):
        raise SpiceError(deck, name, f"transient stopped at {t[-1]:.4g} s of {tr.tstop_s:.4g} s")
    vdd = th.vdd_v
    q_before = _interp(t, vq, tr.t_edge_s)
    if abs(q_before - tr.q_from * vdd) > BEFORE_FRAC * vdd:
        raise CharError(f"{name}: Q is {q_before:.3f} V when the measured clock edge starts, "
                        f"not {tr.q_from * vdd:g} V: the initialising clock pulse did not "
                        f"set the flop (deck {deck})")
    clk_lv = th.edge_levels(tr.clk_edge, "input")
    clk_mid = _first_crossing(t, vclk, clk_lv.mid_v, tr.clk_edge, tr.t_edge_s)
    if not math.isfinite(clk_mid):
        raise SpiceError(deck, name, "the measured clock edge does not cross its threshold")
    caps = {}
    for cname, src, t0, t1, sign in tr.charges:
        i = w.get(f"i(v{src})")
        if i is None:
            raise SpiceError(deck, name, f"waveform lacks i(v{src})")
        m = (t >= t0) & (t <= t1)
        # charge into the pin: the source's current is negative when it drives out
        caps[cname] = -float(np.trapezoid(i[m], t[m])) / (sign * vdd) / 1e-12
    settled = rail(float(vq[-1]), vdd, SETTLE_FRAC) is not None
    q_edge = "rise" if tr.q_to > tr.q_from else "fall"
    after = t >= tr.t_edge_s
    ta, qa = t[after], vq[after]
    out_lv = th.edge_levels(q_edge, "output")
    mids = crossings(ta, qa, out_lv.mid_v)
    res = dict(clk_mid_s=clk_mid, q_end_v=float(vq[-1]), settled=settled, cap_pf=caps,
               clk_q_ns=math.nan, q_transition_ns=math.nan)
    if not mids:
        return TrialResult(captured=False, why="Q did not move", **res)
    if len(mids) != 1 or mids[0][1] != q_edge:
        seen = ", ".join(f"{d} at {x:.4g} s" for x, d in mids)
        return TrialResult(captured=False, why=f"Q crossed its threshold {len(mids)} times "
                                               f"({seen})", **res)
    if abs(vq[-1] - tr.q_to * vdd) > SETTLE_FRAC * vdd:
        return TrialResult(captured=False, why=f"Q ends at {vq[-1]:.3f} V, not at "
                                               f"{tr.q_to * vdd:g} V", **res)
    res["clk_q_ns"] = (mids[0][0] - clk_mid) / 1e-9
    a, b = crossings(ta, qa, out_lv.first_v), crossings(ta, qa, out_lv.second_v)
    if len(a) == 1 and len(b) == 1 and a[0][1] == b[0][1] == q_edge:
        res["q_transition_ns"] = th.to_ns(th.lib_transition(b[0][0] - a[0][0]))
    return TrialResult(captured=True, why="", **res)


# ====================================================================== running


def run_trials(job: FlopJob, trials: list[Trial], folder: Path,
               describe=lambda tr: "") -> list[TrialResult]:
    """Every trial's result, in order: kept ones read from folder/trials, the rest run
    in ngspice (CHUNK_TRIALS a process) and kept. describe(trial) names a trial in
    errors (the task adds what the trial stands for: arc, point, step)."""
    folder = Path(folder)
    tdir = folder / "trials"
    tdir.mkdir(parents=True, exist_ok=True)
    jkey = job.cache_key()
    keys = [hashlib.sha1((jkey + tr.key()).encode()).hexdigest() for tr in trials]
    out: dict[int, TrialResult] = {}
    todo = []
    for n, (tr, k) in enumerate(zip(trials, keys)):
        got = read_json(tdir / f"{k}.json")
        if got:       # a trial cut short by a crash reads as nothing: simulated again
            out[n] = TrialResult(**got)
        else:
            todo.append(n)

    def name(tr: Trial) -> str:
        return f"{job.where()}, {describe(tr)}"

    for c0 in range(0, len(todo), CHUNK_TRIALS):
        chunk = todo[c0:c0 + CHUNK_TRIALS]
        for attempt in range(len(SHIFTS_S)):
            run = [(n, trials[n].data_shifted(SHIFTS_S[attempt])) for n in chunk]
            got, failed, why = _run_chunk(job, run, folder / f"run_{keys[chunk[0]][:10]}_"
                                          f"{attempt}", name)
            for n, r in got.items():
                (tdir / f"{keys[n]}.json").write_text(json.dumps(asdict(r)) + "\n")
                out[n] = r
            chunk = failed
            if not chunk:
                break
        if chunk:
            deck, detail = why
            raise SpiceError(deck, name(trials[chunk[0]]), detail)
    return [out[n] for n in range(len(trials))]


# ngspice can stop with "timestep too small" on a data-pin corner at an unlucky time during
# a slow clock ramp (measured, with trapezoidal and with Gear stepping: a corner at
# 3.249168667 ns failed; 1 fs either side, or 0.1 fs later, it ran; moving the clock too
# did not help): a trial that stops is run again with its data edge moved by a
# femtosecond or two (1/1000 of the bisection's resolution; the clock stays)
SHIFTS_S = (0.0, 1e-15, -1e-15)


def complete_wave(raw: Path, tstop_s: float) -> dict[str, np.ndarray] | None:
    """The raw file's vectors when its transient reached tstop_s, else None (a run that
    stopped: the caller runs it again or names it)."""
    try:
        w = read_raw(raw)
    except (OSError, ValueError):
        return None
    t = w.get("time")
    if t is None or t.size < 2 or t[-1] < tstop_s * (1 - 1e-6):
        return None
    return w


def _run_chunk(job: FlopJob, chunk: list[tuple[int, Trial]], run_dir: Path, name
               ) -> tuple[dict[int, TrialResult], list[int], tuple[Path, str]]:
    """One ngspice process over the chunk: the measured results, the trials whose
    transient did not finish, and (deck, ngspice's complaint) for those."""
    run_dir.mkdir(parents=True, exist_ok=True)
    for old in run_dir.glob("tr*.raw"):
        old.unlink()
    deck = run_dir / "deck.sp"
    deck.write_text(_render(job, chunk))
    detail = ""
    try:
        text = run_ngspice(deck, point=name(chunk[0][1]), timeout_s=3600)
        if "wacor-batch-done" not in text:
            raise SpiceError(deck, name(chunk[0][1]), "the batch did not finish")
        _check_applied(job, text, chunk, deck, name)
    except SpiceError as exc:
        # ngspice goes on after a failed `tran` in a .control block: the trials whose
        # waveform is complete are kept, the others are named
        detail = str(exc).split(": ", 2)[-1]
    nodes = _nodes(job)
    got, failed = {}, []
    for n, tr in chunk:
        raw = run_dir / f"tr{n}.raw"
        w = complete_wave(raw, tr.tstop_s)
        if w is None:
            failed.append(n)
            continue
        got[n] = measure_trial(tr, w, job.th, nodes, job, deck, name(tr))
        raw.unlink()      # measured: the waveform is not kept
    if detail and not failed:
        raise SpiceError(deck, name(chunk[0][1]), detail)
    return got, failed, (deck, detail or "no complete waveform")
