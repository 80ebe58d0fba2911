"""The `char` stage: timing tables and input-pin capacitance of kit cells, from our own
ngspice runs, at every library corner and for both netlist kinds.

What is simulated (every number comes from ngspice; the kit Liberty gives only the
header, the cells' pins/functions/arc list and each table's index lists):

* For each timing arc the kit lists (related_pin -> pin), the other inputs are held at
  levels that let the related pin switch the output with the kit's timing_sense; they
  are derived from the output's Liberty function (and its `when`, if any). The output
  edge of every point is taken from the simulated waveform (the rail it starts at and
  the other rail it settles at), never from the function; it must be the edge the
  function predicts, and the timing_sense written is the one the measured edges show,
  which must be the kit's (else CharError naming cell, arc and point).
* One transient per (input edge, slew, load): the related pin is a linear ramp, the
  output drives a capacitor of `load` (library capacitance units). The ramp's
  full-swing duration is ``slew * derate / ((upper - lower) / 100)``: Liberty's
  ``slew_derate_from_library`` d says a table transition t stands for a
  threshold-to-threshold time ``t * d`` (Liberty Reference: transition times in the
  library "need to be derated to match the transition times between the
  characterization trip points"), so the ramp's 20-80 % time is ``slew * d`` and a
  measured output 20-80 % time m is written as ``m / d``. For hd d = 1.
* delay = output crossing of output_threshold_pct minus input crossing of
  input_threshold_pct; transition = output slew-threshold to slew-threshold time / d.
  Waveforms are read from ngspice's binary raw file and measured here (linear
  interpolation between time points); the time step is at most 1 ps (kit-facts).
* Input pin capacitance: C = Q / dV, Q the charge the ramp source delivers into the pin
  (the integral of its current) from the DC state before the edge to the settled state
  after it, with the output loaded; the rise and fall values are averaged. Both states
  are DC, so Q is the difference of the pin's total charge between them (gate and
  wiring capacitance, Miller charge included) and does not depend on the point; the
  first characterised (slew, load) point of the first arc from the pin is used.
  Every point must settle: the output must end within 1 % of its final rail, or the
  point is re-run with a longer window (never extrapolated).
* A point that fails (ngspice error, no crossing, NaN, no toggle) raises SpiceError
  naming the deck and the point (cell, arc, edge, slew, load). No defaults.

Batching: one ngspice process per (arc, input edge, chunk of points), the points
moved with ``alter`` (the ramp's PWL vector and the load capacitor; ngspice's own
report of what it holds is checked against the request); tasks of at most 25 points
run in parallel threads (cfg.n_workers, the costliest first), each in its own folder,
one ngspice thread each. Results are kept per
point on disk, so a run resumes where it stopped.

Model sets (libcorner): tt plus ep<label> for each corner of cfg.characterise (labels
from run_dir/corners/corners.json), each from run_dir/fit/models/<libcorner>/
models.lib.sp written by the fit stage (missing: CharError, run `wacor fit` first; no
stand-ins), and kit_tt, the kit's combined-family tt models reduced to the cells'
devices.

Public:
  run(cfg, run_dir)                  the stage (tt, ep*, kit_tt) x kinds -> cells.json
  characterise(cells, kit, library, sources, kinds, grid, run_dir, n_workers)
  simulate_arc_points(...)           arbitrary (slew, load) points of one arc (sign-off)
  build_kit_combined_deck(kit, dir)  the kit's combined-family tt models, two devices only
  kit_cell(kit, library, cell)       the kit Liberty's cell record and header (cached)
"""
from __future__ import annotations

import hashlib
import itertools
import json
import math
import re
import shutil
import sys
import threading
import time
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from wacor.core import records
from wacor.char.extract import CellNetlist, cell_netlist, read_netlist
from wacor.core.kit import Kit, open_kit
from wacor.liberty.kitlib import KitCell, KitLibrary, LibHeader, kit_liberty_path, read_kit_library
from wacor.core.records import CellChar, PinChar, Table2D, TimingArc
from wacor.core.spice import SpiceError, render, run_ngspice

DECKS_DIR = Path(__file__).resolve().parent / "decks"   # this package's deck templates

DECK = "char_arc.sp"
POINT_DECK = "char_point.sp"     # one point of its .control block
T0_S = 20e-12                 # ramp start (the run starts from the DC operating point)
TSTEP_S = 1e-12               # maximum time step (kit-facts: 5 ps errs up to 15 %)
SETTLE_FRAC = 0.01            # the output must end within 1 % of VDD of its final rail
START_FRAC = 0.10             # ... and start within 10 % of VDD of its first rail
WINDOW_GROWTH = 3.0           # a window that was too short grows by this factor
MAX_EXTENSIONS = 5
CHUNK_POINTS = 49             # points per ngspice process
TASK_POINTS = 25              # points per parallel task (a 7x7 arc edge: two tasks)
RAMP_TOL = 1e-3               # the ramp's measured threshold time vs the request


class CharError(RuntimeError):
    """A cell cannot be characterised as the kit describes it (sense, sensitisation)."""


def _log(msg: str) -> None:
    print(f"[char] {msg}", file=sys.stderr, flush=True)


# ====================================================================== thresholds
@dataclass(frozen=True)
class Thresholds:
    """What the kit header says about measuring: supply, temperature, trip points."""
    vdd_v: float
    temp_c: float
    input_pct: dict            # edge ('rise'|'fall') -> percent of VDD
    output_pct: dict
    slew_lower_pct: dict
    slew_upper_pct: dict
    derate: float              # slew_derate_from_library
    time_scale_s: float        # seconds per library time unit
    cap_scale_f: float         # farads per library capacitance unit

    @classmethod
    def from_header(cls, h: LibHeader) -> "Thresholds":
        def pair(stem: str) -> dict:
            return {e: float(h.attrs[f"{stem}_{e}"]) for e in ("rise", "fall")}
        return cls(vdd_v=h.vdd_v, temp_c=h.temp_c,
                   input_pct=pair("input_threshold_pct"),
                   output_pct=pair("output_threshold_pct"),
                   slew_lower_pct=pair("slew_lower_threshold_pct"),
                   slew_upper_pct=pair("slew_upper_threshold_pct"),
                   derate=float(h.attrs.get("slew_derate_from_library", 1.0)),
                   time_scale_s=h.time_scale_s(), cap_scale_f=h.cap_scale_f())

    def slew_span(self, edge: str) -> float:
        """Fraction of the swing between the slew thresholds (0.6 for 20/80)."""
        return (self.slew_upper_pct[edge] - self.slew_lower_pct[edge]) / 100.0

    def ramp_full_s(self, slew: float, edge: str) -> float:
        """Full-swing duration of a linear ramp whose threshold-to-threshold time is
        what the Liberty transition `slew` (library units) stands for: slew * d."""
        return slew * self.time_scale_s * self.derate / self.slew_span(edge)

    def lib_transition(self, measured_s: float) -> float:
        """A measured threshold-to-threshold time as a Liberty transition (library units)."""
        return measured_s / self.derate / self.time_scale_s

    def to_ns(self, lib_time: float) -> float:
        return lib_time * self.time_scale_s / 1e-9

    def key(self) -> dict:
        return asdict(self)


# ====================================================================== functions
_FTOK = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_\[\]]*)|([01])|(.))")


def parse_function(text: str):
    """A Liberty boolean function as a callable(dict pin->0/1) -> 0/1.

    Operators: ! and postfix ' (not), & * and adjacency (and), ^ (xor), | + (or);
    precedence not > and > xor > or; parentheses; constants 0 and 1.
    """
    toks = []
    for m in _FTOK.finditer(text):
        if m.group(1):
            toks.append(("id", m.group(1)))
        elif m.group(2):
            toks.append(("const", int(m.group(2))))
        elif m.group(3):
            toks.append(("op", m.group(3)))
    pos = 0

    def peek():
        return toks[pos] if pos < len(toks) else (None, None)

    def take():
        nonlocal pos
        if pos >= len(toks):
            raise ValueError(f"function {text!r}: ends too early")
        pos += 1
        return toks[pos - 1]

    def p_or():
        node = p_xor()
        while peek()[1] in ("|", "+"):
            take()
            node = ("or", node, p_xor())
        return node

    def p_xor():
        node = p_and()
        while peek()[1] == "^":
            take()
            node = ("xor", node, p_and())
        return node

    def p_and():
        node = p_not()
        while True:
            k, v = peek()
            if v in ("&", "*"):
                take()
                node = ("and", node, p_not())
            elif k in ("id", "const") or v in ("(", "!"):
                node = ("and", node, p_not())
            else:
                return node

    def p_not():
        k, v = peek()
        if v == "!":
            take()
            node = ("not", p_not())
        else:
            node = p_atom()
        while peek()[1] == "'":
            take()
            node = ("not", node)
        return node

    def p_atom():
        k, v = take()
        if k == "id":
            return ("pin", v)
        if k == "const":
            return ("const", v)
        if v == "(":
            node = p_or()
            if take()[1] != ")":
                raise ValueError(f"function {text!r}: missing ')'")
            return node
        raise ValueError(f"function {text!r}: unexpected {v!r}")

    if not toks:
        raise ValueError("empty function")
    tree = p_or()
    if pos != len(toks):
        raise ValueError(f"function {text!r}: trailing {toks[pos:]}")

    def ev(node, env):
        op = node[0]
        if op == "pin":
            return int(env[node[1]])
        if op == "const":
            return node[1]
        if op == "not":
            return 1 - ev(node[1], env)
        a, b = ev(node[1], env), ev(node[2], env)
        return {"and": a & b, "or": a | b, "xor": a ^ b}[op]

    def pins(node):
        if node[0] == "pin":
            return {node[1]}
        return set().union(*[pins(n) for n in node[1:] if isinstance(n, tuple)])

    f = lambda env: ev(tree, env)  # noqa: E731
    f.pins = pins(tree)
    return f


# ====================================================================== arcs
@dataclass
class ArcPlan:
    """One arc to simulate: the kit's (related_pin, pin, sense, when) and our side levels."""
    related_pin: str
    pin: str
    kit_sense: str
    when: str
    side_inputs: dict[str, int]
    out_for_in: dict[str, int]    # related pin level 0/1 -> output level (function)

    @property
    def label(self) -> str:
        return f"{self.related_pin}->{self.pin}"

    @property
    def folder(self) -> str:
        w = ("_w" + hashlib.sha1(self.when.encode()).hexdigest()[:6]) if self.when else ""
        return f"{self.related_pin}-{self.pin}_{self.kit_sense}{w}"

    def expected_out_edge(self, in_edge: str) -> str:
        lo, hi = self.out_for_in[0], self.out_for_in[1]
        first, last = (lo, hi) if in_edge == "rise" else (hi, lo)
        return "rise" if last > first else "fall"


def side_inputs_for(kcell: KitCell, related: str, pin: str, sense: str,
                    when: str = "") -> tuple[dict[str, int], dict[int, int]]:
    """Levels of the other inputs that make `related` switch `pin` with `sense`.

    The first assignment (other inputs in the kit's pin order, 0 before 1) for which the
    output depends on `related` in the wanted direction and `when` holds.
    """
    func_text = kcell.pins[pin].function
    if not func_text:
        raise CharError(f"{kcell.name}: output {pin} has no function")
    f = parse_function(func_text)
    cond = parse_function(when) if when else None
    inputs = kcell.inputs()
    unknown = f.pins - set(inputs)
    if unknown:
        raise CharError(f"{kcell.name}: function of {pin} names {sorted(unknown)}, not inputs")
    others = [p for p in inputs if p != related]
    for levels in itertools.product((0, 1), repeat=len(others)):
        env = dict(zip(others, levels))
        out = {x: f({**env, related: x}) for x in (0, 1)}
        if out[0] == out[1]:
            continue
        s = "positive_unate" if out[1] > out[0] else "negative_unate"
        if sense in ("positive_unate", "negative_unate") and s != sense:
            continue
        if cond is not None and not all(cond({**env, related: x}) for x in (0, 1)):
            continue
        return env, out
    raise CharError(f"{kcell.name}: no levels of {others} let {related} switch {pin} "
                    f"with {sense}{' when ' + when if when else ''}")


def plan_arcs(kcell: KitCell) -> list[ArcPlan]:
    plans = []
    for t in kcell.timings:
        if t.timing_type not in ("", "combinational"):
            raise NotImplementedError(f"{kcell.name}: {t.timing_type} arcs "
                                      f"({t.related_pin}->{t.pin}) are not characterised yet")
        side, out = side_inputs_for(kcell, t.related_pin, t.pin, t.timing_sense, t.when)
        plans.append(ArcPlan(t.related_pin, t.pin, t.timing_sense, t.when, side, out))
    return plans


def sense_from_edges(out_edge_for_rise: str, out_edge_for_fall: str) -> str:
    if out_edge_for_rise == "fall" and out_edge_for_fall == "rise":
        return "negative_unate"
    if out_edge_for_rise == "rise" and out_edge_for_fall == "fall":
        return "positive_unate"
    return "non_unate"


# ====================================================================== model sets
@dataclass
class ModelSource:
    libcorner: str              # tt, epSS, ..., kit_tt
    include: str                # the deck line that loads the models
    path: Path | None           # the file (for the cache key)
    family: str                 # legacy | combined

    def digest(self) -> str:
        h = hashlib.sha1(self.include.encode())
        if self.path is not None and Path(self.path).exists():
            h.update(Path(self.path).read_bytes())
        return h.hexdigest()


def include_line(models: Path | str) -> str:
    """`.include "path"` for a file; a line that starts with '.' is used as it stands."""
    s = str(models)
    if s.lstrip().startswith("."):
        return s.strip()
    return f'.include "{Path(models).resolve()}"'


def _subckt_block(lines: list[str], name: str) -> str:
    start = next((i for i, l in enumerate(lines)
                  if re.match(r"\.subckt\s+" + re.escape(name) + r"\s", l, re.I)), None)
    if start is None:
        raise RuntimeError(f"no .subckt {name} in the combined models")
    end = next(i for i in range(start + 1, len(lines)) if re.match(r"\.ends\b", lines[i], re.I))
    return "\n".join(lines[start:end + 1])


def build_kit_combined_deck(kit: Kit, out_dir: Path, corner: str = "tt",
                            name: str = "models.sp") -> Path:
    """The kit's combined (continuous) models at `corner`, holding only the devices the
    cells use: nfet_01v8, pfet_01v8_hvt (their subckts taken from models_fet.spice)
    and the special_ variants (the legacy cards the combined lib's corner file loads).
    Kit files are referenced by absolute path or excerpted into out_dir, never copied
    into the repository. Loads in ~0.05 s instead of ~4 s for sky130.lib.spice."""
    cont = kit.root / "libs.tech" / "combined" / "continuous"
    ref = kit.fd_pr_spice
    needed = [cont / f"parameters_fet_{corner}.spice", cont / "parameters_res_nom.spice",
              cont / "parameters_cap_nom.spice", cont / "models_global.spice",
              cont / "models_fet.spice"]
    specials = [ref / f"sky130_fd_pr__special_{d}__{corner}.pm3.spice" for d in
                ("nfet_01v8", "pfet_01v8_hvt")]
    specials += [ref / f"sky130_fd_pr__special_{d}__mismatch.corner.spice" for d in
                 ("nfet_01v8", "pfet_01v8_hvt")]
    kit.require(*needed, *specials)
    fet = (cont / "models_fet.spice").read_text().splitlines()
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    text = [f"* kit {kit.name} combined-family models, corner {corner}: only the devices the",
            "* standard cells use. Written by wacor.char into the run folder; not a kit file.",
            ".option scale=1.0u",
            ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 "
            "mismatch_factor=1"]
    text += [f'.include "{p}"' for p in needed[:4]]
    for dev in ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"):
        text.append(f"* ---- {dev} (from {cont / 'models_fet.spice'}) ----")
        text.append(_subckt_block(fet, dev))
    text += [f'.include "{p}"' for p in specials]
    path = out_dir / name
    new = "\n".join(text) + "\n"
    if not path.exists() or path.read_text() != new:
        path.write_text(new)
    return path


def libcorners(cfg, run_dir: Path) -> list[str]:
    """`tt`, then `ep<label>` for every corner of cfg.characterise, the labels read from
    run_dir/corners/corners.json (named as wacor.fit names its model folders)."""
    from wacor.stats.fit import libcorner_name

    path = Path(run_dir) / "corners" / "corners.json"
    if not path.exists():
        raise CharError(f"{path} does not exist: run `wacor corners` and `wacor fit` first")
    cs = records.load(path, records.CornerSet)
    by_name = {c.name: c for c in cs.corners}
    missing = [c for c in cfg.characterise if c not in by_name]
    if missing:
        raise CharError(f"corners {missing} asked for by the config are not in {path}")
    out = ["tt"]
    for c in cfg.characterise:
        lc = libcorner_name(by_name[c])
        if lc in out:
            raise CharError(f"corner {c} would be characterised as {lc} twice")
        out.append(lc)
    return out


def model_sources(cfg, run_dir: Path, kit: Kit) -> list[ModelSource]:
    """tt and the ep* corners the config asks for, each from the fit stage's
    run_dir/fit/models/<libcorner>/models.lib.sp (no stand-ins: a missing file is a
    CharError), then kit_tt (the kit's combined-family tt models)."""
    run_dir = Path(run_dir)
    fit_dir = run_dir / "fit" / "models"
    srcs: list[ModelSource] = []
    wanted = libcorners(cfg, run_dir)
    missing = [lc for lc in wanted if not (fit_dir / lc / "models.lib.sp").is_file()]
    if missing:
        raise CharError(f"no fitted models for {missing}: "
                        + ", ".join(str(fit_dir / lc / "models.lib.sp") for lc in missing)
                        + " missing; run `wacor fit` first")
    for lc in wanted:
        p = fit_dir / lc / "models.lib.sp"
        srcs.append(ModelSource(lc, include_line(p), p, "legacy"))
    kt = build_kit_combined_deck(kit, run_dir / "char" / "models" / "kit_tt", "tt")
    srcs.append(ModelSource("kit_tt", include_line(kt), kt, "combined"))
    return srcs


# ====================================================================== raw files
def read_raw(path: Path) -> dict[str, np.ndarray]:
    """An ngspice binary raw file (real data) as {vector name: array}."""
    data = Path(path).read_bytes()
    marker = b"Binary:\n"
    i = data.find(marker)
    if i < 0:
        raise ValueError(f"{path}: not a binary raw file")
    head = data[:i].decode(errors="replace").splitlines()
    nvar = npts = None
    names: list[str] = []
    in_vars = False
    for line in head:
        if line.startswith("No. Variables:"):
            nvar = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            npts = int(line.split(":")[1])
        elif line.startswith("Flags:") and "complex" in line:
            raise ValueError(f"{path}: complex data")
        elif line.startswith("Variables:"):
            in_vars = True
        elif in_vars and line.strip():
            parts = line.split()
            names.append(parts[1].lower())
    if nvar is None or npts is None or len(names) != nvar:
        raise ValueError(f"{path}: unreadable header")
    arr = np.frombuffer(data, dtype="<f8", offset=i + len(marker), count=nvar * npts)
    arr = arr.reshape(npts, nvar)
    return {n: arr[:, k].copy() for k, n in enumerate(names)}


def crossing(t: np.ndarray, v: np.ndarray, level: float, rising: bool,
             after: float = -math.inf) -> float | None:
    """First time after `after` that v crosses `level` in the given direction."""
    s = v - level
    if rising:
        idx = np.nonzero((s[:-1] < 0) & (s[1:] >= 0))[0]
    else:
        idx = np.nonzero((s[:-1] > 0) & (s[1:] <= 0))[0]
    idx = idx[t[idx + 1] > after]
    if idx.size == 0:
        return None
    k = idx[0]
    frac = s[k] / (s[k] - s[k + 1])
    return float(t[k] + frac * (t[k + 1] - t[k]))


# ====================================================================== one edge
@dataclass
class PointSpec:
    slew: float                 # library time units (index_1)
    load: float                 # library capacitance units (index_2)

    def key(self, in_edge: str) -> str:
        return f"in{in_edge}_s{self.slew:.9g}_l{self.load:.9g}"


@dataclass
class EdgeResult:
    in_edge: str
    out_edge: str
    slew: float
    load: float
    delay_ns: float
    transition_ns: float        # Liberty transition (measured / derate)
    in_transition_ns: float     # the ramp's, measured the same way (must equal slew)
    cap_pf: float               # Q / dV into the related pin
    out_start_v: float
    out_end_v: float
    tstop_ns: float


@dataclass
class EdgeJob:
    """Everything one (arc, input edge) batch needs."""
    cell: str
    kind: str
    libcorner: str
    netlist: CellNetlist
    models: str                 # the include line
    models_digest: str
    kcell: KitCell
    arc: ArcPlan
    in_edge: str
    th: Thresholds
    load_scale: float           # the largest load of the cell's grid (window estimate)

    def point_name(self, p: PointSpec) -> str:
        return (f"cell {self.cell}, arc {self.arc.label} ({self.kind}, {self.libcorner}), "
                f"input {self.in_edge}, slew {p.slew:g}, load {p.load:g}")

    def cache_key(self) -> str:
        h = hashlib.sha1()
        for part in (self.models, self.models_digest, self.netlist.path.read_text(),
                     json.dumps(self.th.key(), sort_keys=True),
                     json.dumps(asdict(self.arc), sort_keys=True), self.in_edge,
                     (DECKS_DIR / DECK).read_text(), str(T0_S), str(TSTEP_S),
                     str(SETTLE_FRAC)):
            h.update(part.encode())
        return h.hexdigest()


class _Short(Exception):
    """The window ended before the output settled: run the point again, longer."""


def _nodes(job: EdgeJob) -> dict[str, str]:
    """Deck node of every port of the netlist's subckt."""
    pg = job.kcell.pg_pins
    nodes = {}
    for p in job.netlist.ports:
        if p in job.kcell.pins:
            nodes[p] = f"p_{p.lower()}"
        elif p in pg:
            kind = pg[p]
            if kind in ("primary_power", "nwell", "backup_power"):
                nodes[p] = "vdd"
            elif kind in ("primary_ground", "pwell", "backup_ground"):
                nodes[p] = "0"
            else:
                raise CharError(f"{job.cell}: pg pin {p} of type {kind!r}")
        else:
            raise CharError(f"{job.cell}: netlist port {p} is neither a pin nor a pg pin "
                            f"of the kit cell")
    return nodes


def _window_s(job: EdgeJob, p: PointSpec, growth: float) -> float:
    """Output settling allowance after the ramp (a guess; a short one is re-run)."""
    frac = max(p.load, 0.0) / job.load_scale if job.load_scale > 0 else 1.0
    return (0.3e-9 + 6e-9 * frac) * growth


def _render_batch(job: EdgeJob, pts: list[tuple[int, PointSpec, float]]) -> str:
    vdd = job.th.vdd_v
    nodes = _nodes(job)
    side = []
    for pin, lvl in job.arc.side_inputs.items():
        side.append(f"vside_{pin.lower()} {nodes[pin]} 0 {lvl * vdd:g}")
    for pin in job.kcell.inputs():  # every input must be driven
        if pin != job.arc.related_pin and pin not in job.arc.side_inputs:
            raise CharError(f"{job.cell}: input {pin} has no level for arc {job.arc.label}")
    v0, v1 = (0.0, vdd) if job.in_edge == "rise" else (vdd, 0.0)
    in_node, out_node = nodes[job.arc.related_pin], nodes[job.arc.pin]
    runs = []
    for k, p, tstop in pts:
        # `alter` moves the ramp and the load without re-reading the deck (the same
        # numbers as alterparam + reset, measured, in half the time for the legacy deck)
        tfull = job.th.ramp_full_s(p.slew, job.in_edge)
        runs.append(render(DECKS_DIR / POINT_DECK, index=k, v0=f"{v0:g}", v1=f"{v1:g}",
                           t0=f"{T0_S:.9e}", t_end=f"{T0_S + tfull:.9e}",
                           cload_f=f"{p.load * job.th.cap_scale_f:.9e}",
                           tstep=f"{TSTEP_S:.3e}", tstop=f"{tstop:.6e}",
                           in_node=in_node, out_node=out_node).rstrip())
    first = pts[0][1]
    return render(
        DECKS_DIR / DECK,
        title=f"{job.cell} {job.arc.label} input {job.in_edge} ({job.kind}, {job.libcorner})",
        models_line=job.models, netlist=job.netlist.path.resolve(), temp_c=f"{job.th.temp_c:g}",
        tfull0=f"{job.th.ramp_full_s(first.slew, job.in_edge):.9e}",
        cload0=f"{first.load * job.th.cap_scale_f:.9e}",
        vdd_node="vdd", vdd_v=f"{vdd:g}", side_sources="\n".join(side) or "* (none)",
        in_node=in_node, out_node=out_node, v0=f"{v0:g}", v1=f"{v1:g}", t0=f"{T0_S:.6e}",
        instance_nodes=" ".join(nodes[p] for p in job.netlist.ports),
        subckt=job.netlist.subckt, runs="\n".join(runs))


def _rail(v: float, vdd: float, frac: float) -> float | None:
    """The rail (0 or vdd) v is within frac * vdd of, else None."""
    if abs(v) <= frac * vdd:
        return 0.0
    if abs(v - vdd) <= frac * vdd:
        return vdd
    return None


def _edge_from_levels(start_v: float, end_v: float, vdd: float) -> str:
    """The output edge the measured levels show: from one rail to the other, or an
    error (the output did not toggle or is not at a rail)."""
    a, b = _rail(start_v, vdd, START_FRAC), _rail(end_v, vdd, SETTLE_FRAC)
    if a is None or b is None or a == b:
        raise ValueError(f"output levels {start_v:.4g} V -> {end_v:.4g} V are not a "
                         f"rail-to-rail edge")
    return "rise" if b > a else "fall"


def _check_edge(job: EdgeJob, p: PointSpec, out_edge: str, start_v: float,
                end_v: float) -> None:
    """The measured output edge must be the one the function predicts (CharError)."""
    exp = job.arc.expected_out_edge(job.in_edge)
    if out_edge != exp:
        raise CharError(f"{job.point_name(p)}: the output {out_edge}s (measured "
                        f"{start_v:.3f} V -> {end_v:.3f} V), the function "
                        f"{job.kcell.pins[job.arc.pin].function!r} says it {exp}s: the "
                        f"netlist does not follow the function")


def _measure(job: EdgeJob, p: PointSpec, raw: Path, tstop: float, deck: Path) -> EdgeResult:
    name = job.point_name(p)
    try:
        w = read_raw(raw)
    except (OSError, ValueError) as exc:
        raise SpiceError(deck, name, f"no usable waveform ({exc})") from None
    nodes = _nodes(job)
    t = w.get("time")
    vin = w.get(f"v({nodes[job.arc.related_pin]})")
    vout = w.get(f"v({nodes[job.arc.pin]})")
    iin = w.get("i(vin)")
    if t is None or vin is None or vout is None or iin is None:
        raise SpiceError(deck, name, f"waveform lacks vectors (has {sorted(w)})")
    if not all(np.all(np.isfinite(a)) for a in (t, vin, vout, iin)):
        raise SpiceError(deck, name, "NaN or infinite value in the waveform")
    if t[-1] < tstop * (1 - 1e-6):
        raise SpiceError(deck, name, f"transient stopped at {t[-1]:.4g} s of {tstop:.4g} s")
    vdd, th = job.th.vdd_v, job.th
    in_edge = job.in_edge
    # the output edge is what the waveform shows (start and end levels), never the
    # function's; it is then held to the function (and _assemble holds the sense
    # these edges show to the kit's)
    start_rail = _rail(float(vout[0]), vdd, START_FRAC)
    if start_rail is None:
        raise SpiceError(deck, name, f"output starts at {vout[0]:.3f} V, not at a rail")
    end_rail = vdd - start_rail
    if abs(vout[-1] - end_rail) > SETTLE_FRAC * vdd:
        raise _Short()
    out_edge = _edge_from_levels(float(vout[0]), float(vout[-1]), vdd)
    _check_edge(job, p, out_edge, float(vout[0]), float(vout[-1]))
    # the ramp: measured between the slew thresholds, as a Liberty transition
    rising_in = in_edge == "rise"
    lo, hi = th.slew_lower_pct[in_edge] / 100 * vdd, th.slew_upper_pct[in_edge] / 100 * vdd
    a, b = (lo, hi) if rising_in else (hi, lo)
    ta, tb = crossing(t, vin, a, rising_in), crossing(t, vin, b, rising_in)
    tin = crossing(t, vin, th.input_pct[in_edge] / 100 * vdd, rising_in)
    rising_out = out_edge == "rise"
    lo_o = th.slew_lower_pct[out_edge] / 100 * vdd
    hi_o = th.slew_upper_pct[out_edge] / 100 * vdd
    c, d = (lo_o, hi_o) if rising_out else (hi_o, lo_o)
    tout = crossing(t, vout, th.output_pct[out_edge] / 100 * vdd, rising_out)
    tc = crossing(t, vout, c, rising_out)
    td = crossing(t, vout, d, rising_out, after=tc if tc is not None else -math.inf)
    missing = [n for n, v in (("input slew", ta), ("input slew", tb), ("input delay", tin),
                              ("output delay", tout), ("output slew", tc),
                              ("output slew", td)) if v is None]
    if missing:
        raise SpiceError(deck, name, f"no crossing for {sorted(set(missing))}")
    in_tr = th.lib_transition(tb - ta)
    if abs(in_tr - p.slew) > RAMP_TOL * p.slew + 1e-6:
        raise SpiceError(deck, name, f"input ramp measures {in_tr:.6g}, requested {p.slew:g}")
    q = -float(np.trapezoid(iin, t))          # charge into the pin (source current is
    dv = (vdd if rising_in else -vdd)          # negative when it drives current out)
    cap_pf = q / dv / 1e-12
    delay_ns = (tout - tin) / 1e-9
    tran_ns = th.to_ns(th.lib_transition(td - tc))
    for n, v in (("delay", delay_ns), ("transition", tran_ns), ("capacitance", cap_pf)):
        if not math.isfinite(v):
            raise SpiceError(deck, name, f"{n} is not finite")
    return EdgeResult(in_edge=in_edge, out_edge=out_edge, slew=p.slew, load=p.load,
                      delay_ns=delay_ns, transition_ns=tran_ns,
                      in_transition_ns=th.to_ns(in_tr), cap_pf=cap_pf,
                      out_start_v=float(vout[0]), out_end_v=float(vout[-1]),
                      tstop_ns=tstop / 1e-9)


def _raw_complete(path: Path, tstop: float) -> bool:
    try:
        t = read_raw(path).get("time")
    except (OSError, ValueError):
        return False
    return t is not None and t.size > 1 and t[-1] >= tstop * (1 - 1e-6)


def _run_chunk(job: EdgeJob, folder: Path, pts: list[tuple[int, PointSpec, float]]
               ) -> dict[int, EdgeResult | _Short]:
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("pt*.raw"):
        old.unlink()
    deck = folder / "deck.sp"
    deck.write_text(_render_batch(job, pts))
    try:
        out = run_ngspice(deck, point=job.point_name(pts[0][1]), timeout_s=3600)
    except SpiceError as exc:
        # name the point that failed: ngspice goes on after a failed `tran` in a
        # .control block and writes what it has (or nothing: `destroy all` after every
        # point), so the first point without a complete raw file is the one
        bad = next((p for k, p, tstop in pts
                    if not _raw_complete(folder / f"pt{k}.raw", tstop)), None)
        detail = str(exc).split(": ", 2)[-1]
        if bad is None:
            raise SpiceError(deck, f"one of {len(pts)} points from "
                                   f"{job.point_name(pts[0][1])}", detail) from None
        raise SpiceError(deck, job.point_name(bad), detail) from None
    if "wacor-batch-done" not in out:
        raise SpiceError(deck, job.point_name(pts[0][1]), "the batch did not finish")
    applied = {int(m.group(1)): [float(x) for x in m.group(2).split()]
               for m in re.finditer(r"^wacor-applied (\d+) (.*)$", out, re.M)}
    for k, p, _ in pts:
        got = applied.get(k)
        want_c = p.load * job.th.cap_scale_f
        want_t1 = T0_S + job.th.ramp_full_s(p.slew, job.in_edge)
        # (ngspice prints 6 significant digits)
        if (got is None or len(got) != 7 or abs(got[0] - want_c) > 2e-5 * abs(want_c) + 1e-24
                or abs(got[5] - want_t1) > 2e-5 * want_t1):
            raise SpiceError(deck, job.point_name(p), f"ngspice holds load/ramp {got}, "
                                                      f"wanted {want_c:.6g} F, ramp end "
                                                      f"{want_t1:.6g} s")
    res: dict[int, EdgeResult | _Short] = {}
    for k, p, tstop in pts:
        try:
            res[k] = _measure(job, p, folder / f"pt{k}.raw", tstop, deck)
        except _Short as s:
            res[k] = s
        (folder / f"pt{k}.raw").unlink()   # measured: the waveform is not kept
    return res


def run_edge(job: EdgeJob, points: list[PointSpec], folder: Path) -> list[EdgeResult]:
    """All points of one (arc, input edge), cached per point under folder/points."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    key = job.cache_key()
    kf = folder / "task.json"
    if kf.exists() and json.loads(kf.read_text()).get("key") != key:
        shutil.rmtree(folder / "points", ignore_errors=True)
    kf.write_text(json.dumps({"key": key, "cell": job.cell, "arc": job.arc.label,
                              "in_edge": job.in_edge, "kind": job.kind,
                              "libcorner": job.libcorner}, indent=1) + "\n")
    pdir = folder / "points"
    pdir.mkdir(exist_ok=True)
    results: dict[int, EdgeResult] = {}
    todo: list[int] = []
    for k, p in enumerate(points):
        f = pdir / f"{p.key(job.in_edge)}.json"
        if f.exists():
            r = records.from_json(EdgeResult, json.loads(f.read_text()))
            try:   # the edge from the stored measured levels, as _measure derives it
                r.out_edge = _edge_from_levels(r.out_start_v, r.out_end_v, job.th.vdd_v)
            except ValueError as exc:
                raise CharError(f"{job.point_name(p)}: stored point {f}: {exc}") from None
            _check_edge(job, p, r.out_edge, r.out_start_v, r.out_end_v)
            results[k] = r
        else:
            todo.append(k)
    growth = {k: 1.0 for k in todo}
    attempt = 0
    while todo:
        if attempt > MAX_EXTENSIONS:
            p = points[todo[0]]
            raise SpiceError(folder / f"run{attempt - 1}_0" / "deck.sp", job.point_name(p),
                             "the output did not settle at its final rail (no toggle) within "
                             f"{_window_s(job, p, growth[todo[0]] / WINDOW_GROWTH) * 1e9:.3g}"
                             " ns after the ramp")
        short: list[int] = []
        for c0 in range(0, len(todo), CHUNK_POINTS):
            chunk = todo[c0:c0 + CHUNK_POINTS]
            pts = []
            for k in chunk:
                p = points[k]
                tstop = T0_S + job.th.ramp_full_s(p.slew, job.in_edge) + _window_s(
                    job, p, growth[k])
                pts.append((k, p, tstop))
            got = _run_chunk(job, folder / f"run{attempt}_{c0 // CHUNK_POINTS}", pts)
            for k, r in got.items():
                if isinstance(r, _Short):
                    short.append(k)
                    growth[k] *= WINDOW_GROWTH
                else:
                    results[k] = r
                    (pdir / f"{points[k].key(job.in_edge)}.json").write_text(
                        json.dumps(asdict(r)) + "\n")
        todo = short
        attempt += 1
    return [results[k] for k in range(len(points))]


# ====================================================================== kit reading
_KITLIB_CACHE: dict[tuple[str, str], KitLibrary] = {}
_KITLIB_LOCK = threading.Lock()


def kit_cell(kit: Kit, library: str, cell: str) -> tuple[KitCell, LibHeader]:
    path = kit_liberty_path(kit, library)
    with _KITLIB_LOCK:
        key = (str(path), cell)
        if key not in _KITLIB_CACHE:
            _KITLIB_CACHE[key] = read_kit_library(path, [cell])
        lib = _KITLIB_CACHE[key]
    return lib.cells[cell], lib.header


def _library_of(cell: str) -> str:
    if "__" not in cell:
        raise ValueError(f"give the full cell name (library__cell), not {cell!r}")
    return cell.split("__", 1)[0]


# ====================================================================== direct points
def simulate_arc_points(cell: str, arc, points: list[tuple[float, float]],
                        models_include: Path | str, netlist_kind: str, work_dir: Path,
                        header: LibHeader, *, kit: Kit | None = None,
                        netlist: Path | None = None, libcorner: str = "direct"
                        ) -> list[tuple[float, float, float, float]]:
    """Simulate arbitrary (slew, load) points of one arc of one cell directly.

    cell: full name (sky130_fd_sc_hd__nand3_1). arc: anything with related_pin, pin,
    timing_sense (and optionally when): a records.TimingArc, a kitlib.KitTiming or an
    ArcPlan; the side-input levels are derived again from the kit's function and
    checked against arc.side_inputs when it has them. points: (slew, load) in the
    library's units (ns, pF for sky130). models_include: a model file, or a deck line
    starting with '.' (e.g. '.lib "/.../sky130.lib.spice" tt'). netlist_kind: extracted
    or plain (the netlist is written under work_dir/netlists), or pass `netlist`, a
    file holding `.subckt <cell>` with the kit's ports (e.g. a planted fault).
    Returns per point (cell_rise, cell_fall, rise_transition, fall_transition) in ns.
    Raises SpiceError naming the deck and point on any failed or unmeasurable run.
    """
    kit = kit or open_kit()
    work_dir = Path(work_dir)
    library = _library_of(cell)
    kcell, _ = kit_cell(kit, library, cell)
    th = Thresholds.from_header(header)
    when = getattr(arc, "when", "") or ""
    side, out = side_inputs_for(kcell, arc.related_pin, arc.pin, arc.timing_sense, when)
    given = getattr(arc, "side_inputs", None)
    if given and dict(given) != side:
        raise CharError(f"{cell} {arc.related_pin}->{arc.pin}: side inputs {given} differ "
                        f"from the function's {side}")
    plan = ArcPlan(arc.related_pin, arc.pin, arc.timing_sense, when, side, out)
    if netlist is not None:
        net = read_netlist(Path(netlist), cell, netlist_kind)
    else:
        net = cell_netlist(kit, library, cell, netlist_kind, work_dir / "netlists")
    inc = include_line(models_include)
    mpath = None if str(models_include).lstrip().startswith(".") else Path(models_include)
    src = ModelSource(libcorner, inc, mpath, "?")
    _, loads = kcell.grid()
    pts = [PointSpec(float(s), float(c)) for s, c in points]
    tag = hashlib.sha1((str(net.path.resolve()) + inc).encode()).hexdigest()[:8]
    res = {}
    for edge in ("rise", "fall"):
        job = EdgeJob(cell=cell, kind=netlist_kind, libcorner=libcorner, netlist=net,
                      models=inc, models_digest=src.digest(), kcell=kcell, arc=plan,
                      in_edge=edge, th=th, load_scale=max(loads))
        res[edge] = run_edge(job, pts, work_dir / "points" / f"{cell}_{tag}" / plan.folder
                             / f"in{edge}")
    out_rows = []
    for a, b in zip(res["rise"], res["fall"]):
        by_out = {a.out_edge: a, b.out_edge: b}
        if set(by_out) != {"rise", "fall"}:
            raise CharError(f"{cell} {plan.label}: both input edges give an output {a.out_edge}")
        out_rows.append((by_out["rise"].delay_ns, by_out["fall"].delay_ns,
                         by_out["rise"].transition_ns, by_out["fall"].transition_ns))
    return out_rows


# ====================================================================== the stage
def grid_positions(grid, n: int) -> list[int]:
    if grid == "full":
        return list(range(n))
    pos = list(grid)
    bad = [i for i in pos if not 0 <= i < n]
    if bad:
        raise ValueError(f"grid positions {bad} outside a {n}-point index")
    return pos


@dataclass
class _Task:
    src: ModelSource
    kind: str
    cell: str
    job: EdgeJob
    points: list[PointSpec]
    folder: Path


def _tasks_for(src: ModelSource, kind: str, cell: str, net: CellNetlist, kcell: KitCell,
               th: Thresholds, grid, out_dir: Path) -> tuple[list[_Task], list[ArcPlan],
                                                               list[float], list[float]]:
    slews, loads = kcell.grid()
    i1 = grid_positions(grid, len(slews))
    i2 = grid_positions(grid, len(loads))
    s_sel, l_sel = [slews[i] for i in i1], [loads[j] for j in i2]
    pts = [PointSpec(s, c) for s in s_sel for c in l_sel]
    plans = plan_arcs(kcell)
    tasks = []
    for plan in plans:
        for edge in ("rise", "fall"):
            job = EdgeJob(cell=cell, kind=kind, libcorner=src.libcorner, netlist=net,
                          models=src.include, models_digest=src.digest(), kcell=kcell,
                          arc=plan, in_edge=edge, th=th, load_scale=max(loads))
            n_parts = max(1, math.ceil(len(pts) / TASK_POINTS))
            size = math.ceil(len(pts) / n_parts)
            for n in range(n_parts):
                tasks.append(_Task(src, kind, cell, job, pts[n * size:(n + 1) * size],
                                   out_dir / "work" / cell / plan.folder / f"in{edge}"
                                   / f"part{n}"))
    return tasks, plans, s_sel, l_sel


def _cost(t: _Task) -> float:
    """Simulated time x devices: what a task roughly costs (the longest start first)."""
    sim = sum(T0_S + t.job.th.ramp_full_s(p.slew, t.job.in_edge) + _window_s(t.job, p, 1.0)
              for p in t.points)
    return sim * len(t.job.netlist.devices)


def _assemble(cell: str, kind: str, libcorner: str, kcell: KitCell, plans: list[ArcPlan],
              s_sel: list[float], l_sel: list[float],
              results: dict[tuple[str, str], list[EdgeResult]]) -> CellChar:
    arcs = []
    for plan in plans:
        rr, rf = results[(plan.folder, "rise")], results[(plan.folder, "fall")]
        # the sense from the measured output edges, point by point (each edge was held
        # to the function in _measure; here every point's pair to the kit's sense)
        senses = set()
        by_point = {(b.slew, b.load): b for b in rf}
        if len(by_point) != len(rr) or any((a.slew, a.load) not in by_point for a in rr):
            raise CharError(f"{cell} {plan.label}: the input rise and fall runs cover "
                            f"different points")
        for a in rr:
            b = by_point[(a.slew, a.load)]
            s_ab = sense_from_edges(a.out_edge, b.out_edge)
            senses.add(s_ab)
            for r in (a, b):
                exp = plan.expected_out_edge(r.in_edge)
                if r.out_edge != exp:
                    raise CharError(f"{cell} {plan.label} ({kind}, {libcorner}), input "
                                    f"{r.in_edge}, slew {r.slew:g}, load {r.load:g}: the "
                                    f"output {r.out_edge}s (measured), the function says {exp}")
            if (plan.kit_sense in ("positive_unate", "negative_unate")
                    and s_ab != plan.kit_sense):
                raise CharError(f"{cell} {plan.label} ({kind}, {libcorner}), slew {a.slew:g}, "
                                f"load {a.load:g}: the measured output edges show {s_ab}, "
                                f"the kit lists {plan.kit_sense}")
        if len(senses) != 1:
            raise CharError(f"{cell} {plan.label} ({kind}, {libcorner}): the measured sense "
                            f"differs between points: {sorted(senses)}")
        sense = senses.pop()
        tabs: dict[str, list[list[float]]] = {
            k: [[math.nan] * len(l_sel) for _ in s_sel]
            for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
        for r in rr + rf:
            i, j = s_sel.index(r.slew), l_sel.index(r.load)
            tabs[f"cell_{r.out_edge}"][i][j] = r.delay_ns
            tabs[f"{r.out_edge}_transition"][i][j] = r.transition_ns
        for k, v in tabs.items():
            if any(not math.isfinite(x) for row in v for x in row):
                raise CharError(f"{cell} {plan.label}: table {k} is incomplete")
        arcs.append(TimingArc(
            related_pin=plan.related_pin, pin=plan.pin, timing_sense=sense,
            **{k: Table2D(index_1=list(s_sel), index_2=list(l_sel), values=v)
               for k, v in tabs.items()},
            side_inputs=dict(plan.side_inputs), when=plan.when))
    pins = []
    for name, kp in kcell.pins.items():
        if kp.direction == "input":
            plan = next((p for p in plans if p.related_pin == name), None)
            if plan is None:
                raise NotImplementedError(f"{cell}: input {name} starts no arc; its "
                                          f"capacitance needs its own run (not yet)")
            first = [results[(plan.folder, e)][0] for e in ("rise", "fall")]
            cap = sum(r.cap_pf for r in first) / 2
            pins.append(PinChar(name=name, direction="input", capacitance_pf=cap))
        else:
            pins.append(PinChar(name=name, direction=kp.direction, function=kp.function))
    return CellChar(name=cell, area=kcell.area, pins=pins, arcs=arcs, netlist_kind=kind,
                    corner=libcorner)


def _execute(tasks: list[_Task], n_workers: int) -> dict[int, list[EdgeResult]]:
    """Run the tasks in parallel threads (each task: ngspice processes in its folder)."""
    out: dict[int, list[EdgeResult]] = {}
    t_start = time.time()
    total = len(tasks)
    n_workers = max(1, n_workers)
    with ThreadPoolExecutor(max_workers=n_workers) as pool:
        order = sorted(range(total), key=lambda i: -_cost(tasks[i]))
        futs = {pool.submit(run_edge, tasks[i].job, tasks[i].points, tasks[i].folder): i
                for i in order}
        pending = set(futs)
        while pending:
            done, pending = wait(pending, return_when=FIRST_COMPLETED)
            for f in done:
                i = futs[f]
                exc = f.exception()
                if exc is not None:
                    for p in pending:
                        p.cancel()
                    raise exc
                out[i] = f.result()
                t = tasks[i]
                _log(f"{len(out)}/{total} {t.src.libcorner}/{t.kind} {t.cell} "
                     f"{t.job.arc.label} input {t.job.in_edge}: {len(t.points)} points "
                     f"({time.time() - t_start:.1f} s)")
    return out


SIGNOFF_KIND = "extracted"   # the netlist kind the Liberty files are written from


def kinds_for(libcorner: str, kinds: list[str]) -> list[str]:
    """The netlist kinds a model set is characterised with: tt and kit_tt with every
    kind of the job (the comparison with the kit's tt tables), an ep corner with the
    sign-off kind only (its Liberty is written from it; nothing reads another kind)."""
    if libcorner in ("tt", "kit_tt"):
        return list(kinds)
    return [k for k in kinds if k == SIGNOFF_KIND]


def characterise(cells: list[str], kit: Kit, library: str, sources: list[ModelSource],
                 kinds: list[str], grid, run_dir: Path, n_workers: int,
                 nets_dir: Path | None = None) -> dict[tuple[str, str], list[CellChar]]:
    """Characterise full-named `cells` for every model source and netlist kind."""
    run_dir = Path(run_dir)
    lib = read_kit_library(kit_liberty_path(kit, library), cells)
    th = Thresholds.from_header(lib.header)
    nets_dir = nets_dir or run_dir / "char" / "netlists" / library
    nets = {(c, k): cell_netlist(kit, library, c, k, nets_dir) for c in cells
            for k in sorted({k for src in sources for k in kinds_for(src.libcorner, kinds)})}
    all_tasks: list[_Task] = []
    layout = {}
    for src in sources:
        for kind in kinds_for(src.libcorner, kinds):
            out_dir = run_dir / "char" / src.libcorner / kind
            for c in cells:
                tasks, plans, s_sel, l_sel = _tasks_for(src, kind, c, nets[(c, kind)],
                                                        lib.cells[c], th, grid, out_dir)
                layout[(src.libcorner, kind, c)] = (len(all_tasks), tasks, plans, s_sel, l_sel)
                all_tasks += tasks
    t0 = time.time()
    _log(f"{len(all_tasks)} tasks ({sum(len(t.points) for t in all_tasks) * 1} edge runs) "
         f"on {n_workers} workers")
    results = _execute(all_tasks, n_workers)
    out: dict[tuple[str, str], list[CellChar]] = {}
    for src in sources:
        for kind in kinds_for(src.libcorner, kinds):
            cc = []
            for c in cells:
                first, tasks, plans, s_sel, l_sel = layout[(src.libcorner, kind, c)]
                res: dict[tuple[str, str], list[EdgeResult]] = {}
                for n, t in enumerate(tasks):   # the parts of an arc edge, in order
                    res.setdefault((t.job.arc.folder, t.job.in_edge), []).extend(
                        results[first + n])
                cc.append(_assemble(c, kind, src.libcorner, lib.cells[c], plans, s_sel,
                                    l_sel, res))
            out[(src.libcorner, kind)] = cc
            odir = run_dir / "char" / src.libcorner / kind
            records.save(odir / "cells.json", cc)
            (run_dir / "char" / src.libcorner / "models.json").write_text(json.dumps(
                {"libcorner": src.libcorner, "include": src.include,
                 "path": str(src.path) if src.path else None, "family": src.family},
                indent=1) + "\n")
    _log(f"done in {time.time() - t0:.1f} s")
    return out


def run(cfg, run_dir: Path) -> dict[tuple[str, str], list[CellChar]]:
    """The char stage: for tt, the ep<label> corner of every corner in cfg.characterise
    (the fit stage's models must exist: CharError otherwise) and kit_tt, for every
    netlist kind, write run_dir/char/<libcorner>/<kind>/cells.json (list[CellChar])."""
    run_dir = Path(run_dir)
    kit = open_kit(cfg.kit)
    sources = model_sources(cfg, run_dir, kit)
    cells = [cfg.cell_name(c) for c in cfg.cells]
    return characterise(cells, kit, cfg.library, sources, list(cfg.netlist_kinds),
                        cfg.grid, run_dir, cfg.n_workers)
