"""Every sign-off gate in one place: the limit, and a check that returns a verdict.

Each check returns a GateResult (never raises on a miss) so that reports can list
all misses; `require` turns a list of results into one error. tests/test_gates.py and
tests/test_limits.py put a case just inside and just past every limit, on each side and
of each kind. The accuracy limits are the specification's, read from
spec/accuracy.toml when this module is imported (a file that cannot give every one is
AccuracySpecError, bad input); every cell is held to them on every arc, table and
corner. Limits on tool output and inputs (not gates) are named constants beside their
checks; docs/limits.md lists every limit of the package with its tests.
"""
from __future__ import annotations

import math
import statistics
import tomllib
from dataclasses import dataclass
from pathlib import Path

from wacor.core.errors import BadInput, GateMissed

# --- the specification's accuracy limits (spec/accuracy.toml) ---------------------
ACCURACY_PATH = Path(__file__).resolve().parents[2] / "spec" / "accuracy.toml"


class AccuracySpecError(BadInput, ValueError):
    """spec/accuracy.toml cannot give a limit: missing, unreadable, not TOML, or a
    key missing, unknown, of the wrong type or out of its sane range."""


# constant -> (section, key, ceiling): each value must be a number in (0, ceiling].
# The ceilings refuse a typo, not a choice: a relative bound above 50 % or a median
# above 100 % no longer tells a right table from a wrong one.
ACCURACY_KEYS = {
    "POINT_REL_TOL": ("point", "rel_tol", 0.5),
    "POINT_ABS_TOL_NS": ("point", "abs_tol_ns", 0.1),
    "PATH_REL_TOL": ("path", "rel_tol", 0.5),
    "KIT_MEDIAN_EXTRACTED": ("kit_median", "extracted", 1.0),
    "KIT_MEDIAN_PLAIN": ("kit_median", "plain", 1.0),
    "CAP_REL_TOL": ("capacitance", "rel_tol", 0.5),
    "PLAYBACK_REL_TOL": ("playback", "rel_tol", 0.5),
    "PLAYBACK_VT_TOL_V": ("playback", "vt_tol_v", 0.1),
    "RADIUS_TARGET": ("radius", "target", 10.0),
    "RADIUS_TOL": ("radius", "tol", 1e-3),
}


def _read_accuracy(path: Path) -> dict:
    try:
        return tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise AccuracySpecError(f"no accuracy spec {path}: restore it (it holds the "
                                "specification's limits every gate uses)") from None
    except (OSError, UnicodeDecodeError) as exc:
        raise AccuracySpecError(f"accuracy spec {path} cannot be read: {exc}") from None
    except tomllib.TOMLDecodeError as exc:
        raise AccuracySpecError(f"accuracy spec {path} is not valid TOML: {exc}") from None


def load_accuracy(path: str | Path | None = None) -> dict[str, float]:
    """{constant name: value} from the accuracy spec (default ACCURACY_PATH); every
    key of ACCURACY_KEYS must be there, nothing else, each a number in (0, ceiling]."""
    path = Path(path) if path else ACCURACY_PATH
    data = _read_accuracy(path)
    want: dict[str, set[str]] = {}
    for section, key, _ in ACCURACY_KEYS.values():
        want.setdefault(section, set()).add(key)
    for section, table in data.items():
        if section not in want:
            raise AccuracySpecError(f"accuracy spec {path}: unknown entry {section!r} "
                                    f"(sections: {sorted(want)})")
        if not isinstance(table, dict):
            raise AccuracySpecError(f"accuracy spec {path}: {section} must be a table "
                                    f"[{section}], got {table!r}")
        if set(table) - want[section]:
            raise AccuracySpecError(f"accuracy spec {path}: [{section}] has unknown keys "
                                    f"{sorted(set(table) - want[section])}")
    out = {}
    for name, (section, key, ceiling) in ACCURACY_KEYS.items():
        where = f"accuracy spec {path}: [{section}] {key}"
        if key not in data.get(section, {}):
            raise AccuracySpecError(f"{where} is missing")
        v = data[section][key]
        if isinstance(v, bool) or not isinstance(v, (int, float)):
            raise AccuracySpecError(f"{where} = {v!r} is not a number")
        if not (math.isfinite(v) and 0 < v <= ceiling):
            raise AccuracySpecError(f"{where} = {v!r} lies outside its sane range "
                                    f"(0, {ceiling:g}]")
        out[name] = float(v)
    return out


_ACCURACY = load_accuracy()
# (values in spec/accuracy.toml, not repeated here)
POINT_REL_TOL = _ACCURACY["POINT_REL_TOL"]            # vs a direct run: relative term ...
POINT_ABS_TOL_NS = _ACCURACY["POINT_ABS_TOL_NS"]      # ... or absolute, the larger
PATH_REL_TOL = _ACCURACY["PATH_REL_TOL"]              # whole timed paths
KIT_MEDIAN_EXTRACTED = _ACCURACY["KIT_MEDIAN_EXTRACTED"]   # vs the kit's tt tables
KIT_MEDIAN_PLAIN = _ACCURACY["KIT_MEDIAN_PLAIN"]           # ... plain netlists
CAP_REL_TOL = _ACCURACY["CAP_REL_TOL"]                # input pin capacitance
PLAYBACK_REL_TOL = _ACCURACY["PLAYBACK_REL_TOL"]      # ION and beta played back
PLAYBACK_VT_TOL_V = _ACCURACY["PLAYBACK_VT_TOL_V"]    # VT played back
RADIUS_TARGET = _ACCURACY["RADIUS_TARGET"]            # the corners' sphere (sigma units)
RADIUS_TOL = _ACCURACY["RADIUS_TOL"]                  # floating-point rounding only


@dataclass(frozen=True)
class GateResult:
    gate: str          # which gate
    where: str         # what was checked (arc, figure, corner ...)
    value: float       # the measured error (or radius)
    limit: float       # the limit it was held to
    ok: bool

    def __str__(self) -> str:
        verdict = "ok" if self.ok else "MISS"
        return f"[{verdict}] {self.gate} {self.where}: {self.value:.6g} (limit {self.limit:.6g})"


class GatedReport:
    """For a report record holding `gates` (a list of GateResult): its misses and verdict."""
    gates: list[GateResult]

    @property
    def misses(self) -> list[GateResult]:
        return [g for g in self.gates if not g.ok]

    @property
    def ok(self) -> bool:
        return bool(self.gates) and not self.misses


class GateFailure(GateMissed, AssertionError):
    def __init__(self, misses: list[GateResult]):
        self.misses = misses
        super().__init__("gate(s) missed:\n" + "\n".join(str(m) for m in misses))


def require(results: list[GateResult]) -> list[GateResult]:
    misses = [r for r in results if not r.ok]
    if misses:
        raise GateFailure(misses)
    return results


def _finite(*xs: float) -> bool:
    return all(isinstance(x, (int, float)) and math.isfinite(x) for x in xs)


def radius(x: list[float], where: str) -> GateResult:
    r = math.sqrt(sum(v * v for v in x))
    dev = abs(r - RADIUS_TARGET)
    return GateResult("radius", where, r, RADIUS_TOL, _finite(r) and dev <= RADIUS_TOL)


def playback(key: str, target: float, model: float) -> GateResult:
    """One fitted figure played back: relative for ion_a/beta, volts for vt_v."""
    if key.endswith("_vt_v"):
        err = model - target
        return GateResult("playback", key, err, PLAYBACK_VT_TOL_V,
                          _finite(err) and abs(err) <= PLAYBACK_VT_TOL_V)
    if target == 0 or not _finite(target, model):
        return GateResult("playback", key, math.inf, PLAYBACK_REL_TOL, False)
    err = (model - target) / abs(target)
    return GateResult("playback", key, err, PLAYBACK_REL_TOL, abs(err) <= PLAYBACK_REL_TOL)


def relative_error(value: float, reference: float) -> float:
    if reference == 0 or not _finite(value, reference):
        return math.inf
    return (value - reference) / abs(reference)


def _median_limit(netlist_kind: str) -> float:
    return {"extracted": KIT_MEDIAN_EXTRACTED, "plain": KIT_MEDIAN_PLAIN}[netlist_kind]


def _median(errors: list[float], gate: str, limit: float, where: str) -> GateResult:
    if not errors or not all(_finite(e) for e in errors):
        return GateResult(gate, where, math.inf, limit, False)
    med = statistics.median(abs(e) for e in errors)
    return GateResult(gate, where, med, limit, med <= limit)


def kit_median(errors: list[float], netlist_kind: str, where: str) -> GateResult:
    """Median |relative error| against the kit's tt tables for one netlist kind, held
    to the specification's median for that kind (every cell alike)."""
    return _median(errors, f"kit_median_{netlist_kind}", _median_limit(netlist_kind), where)


def kit_median_constraints(errors: list[float], netlist_kind: str, where: str) -> GateResult:
    """Median |relative error| of a flop's timing checks (setup, hold, min_pulse_width:
    every point pooled) against the kit's tt tables: the specification's median for
    the kind."""
    return _median(errors, f"kit_median_checks_{netlist_kind}",
                   _median_limit(netlist_kind), where)


def point(value_ns: float, reference_ns: float, where: str) -> GateResult:
    """A value against a direct transistor-level run, held to the specification's point
    bound: |err| <= max(POINT_REL_TOL x |reference|, POINT_ABS_TOL_NS).

    The reported value is the error in units of the allowed error (1.0 = at the
    limit), so one figure covers both kinds of bound.
    """
    if not _finite(value_ns, reference_ns):
        return GateResult("point", where, math.inf, 1.0, False)
    allowed = max(POINT_REL_TOL * abs(reference_ns), POINT_ABS_TOL_NS)
    ratio = abs(value_ns - reference_ns) / allowed
    return GateResult("point", where, ratio, 1.0, ratio <= 1.0)


def interpolated(value_ns: float, reference_ns: float, where: str) -> GateResult:
    """A table-interpolated value at an off-grid point against a direct run: the point
    bound, under its own gate name so reports tell it from OpenSTA's reading of the
    table ("sta vs table", gates.point)."""
    r = point(value_ns, reference_ns, where)
    return GateResult("interpolated", where, r.value, r.limit, r.ok)


def path(value_ns: float, reference_ns: float, where: str) -> GateResult:
    """A whole timed path's arrival against ngspice: PATH_REL_TOL relative."""
    err = relative_error(value_ns, reference_ns)
    return GateResult("path", where, err, PATH_REL_TOL, abs(err) <= PATH_REL_TOL)


def capacitance(value_pf: float, reference_pf: float, where: str) -> GateResult:
    """An input pin capacitance against an independent run: CAP_REL_TOL relative."""
    err = relative_error(value_pf, reference_pf)
    return GateResult("capacitance", where, err, CAP_REL_TOL, abs(err) <= CAP_REL_TOL)


def sense(value: str, reference: str, where: str) -> GateResult:
    """A timing_sense must equal the reference exactly (value 1.0 = differs)."""
    same = value == reference
    return GateResult("sense", f"{where} {value} (reference {reference})",
                      0.0 if same else 1.0, 0.0, same)


# A device size no bin of the Monte Carlo card covers (hdll sdfxtp_1's PMOS W 0.75, L
# 0.18 um) is simulated through a named copy of the nearest bin at its L
# (wacor.char.modelbins). Gate: the copy's |Id| per um at that W lies between its two
# neighbouring bins' own per-um currents, or outside them by at most this fraction of
# the nearer one (wacor.char.bincheck). Measured (runs/default decks): above both by
# 0.28 % at tt, 0.05 % epSS, 0.75 % epFF, 0.40 % epFS, 0.63 % epSF; 1 % bounds them.
BIN_BRACKET_BAND = 0.01


def bin_bracket(excess: float, where: str) -> GateResult:
    """How far a substituted bin's per-um current lies outside its neighbours' (0
    inside), against BIN_BRACKET_BAND."""
    if not _finite(excess):
        return GateResult("bin_bracket", where, math.inf, BIN_BRACKET_BAND, False)
    return GateResult("bin_bracket", where, excess, BIN_BRACKET_BAND,
                      excess <= BIN_BRACKET_BAND)


def zero_count(count: int, what: str, where: str) -> GateResult:
    """Tool output must hold no Warning/Error lines."""
    return GateResult(f"no_{what}", where, float(count), 0.0, count == 0)


# --- back-projection of a corner (corners.check_projection) ----------------------
# The component-space point recovered from a corner's 18 figures through the
# pseudo-inverse of the kept loadings must equal the stored x: floating-point
# rounding only (measured <= 3e-15 on the default job), so a wrong loadings scale or a
# mapping error (1e-3 and up) fails.
PROJECTION_TOL = 1e-9


def projection(x_back: list[float], x_stored: list[float], where: str) -> GateResult:
    """max |x_back - x_stored| over the components, held to PROJECTION_TOL."""
    if len(x_back) != len(x_stored) or not _finite(*x_back, *x_stored):
        return GateResult("projection", where, math.inf, PROJECTION_TOL, False)
    dev = max((abs(a - b) for a, b in zip(x_back, x_stored)), default=0.0)
    return GateResult("projection", where, dev, PROJECTION_TOL, dev <= PROJECTION_TOL)


# --- sign-off timing (wacor/signoff/timing.py) ---------------------------------
SLACK_MIN_NS = 0.0               # setup and hold: worst slack >= 0 (met)
DERATE_RATIO_TOL = 1e-3          # derated / underated path delay = the spec's derate


def slack(value_ns: float, kind: str, where: str) -> GateResult:
    """A worst slack (kind 'setup' or 'hold') must be met: >= 0 ns."""
    ok = _finite(value_ns) and value_ns >= SLACK_MIN_NS
    return GateResult(f"{kind}_slack", where, value_ns if _finite(value_ns) else -math.inf,
                      SLACK_MIN_NS, ok)


def derate_ratio(ratio: float, derate: float, kind: str, where: str) -> GateResult:
    """The derated / underated delay of one path must equal the spec's derate
    (kind 'late' or 'early') within DERATE_RATIO_TOL; the value is the difference."""
    if not _finite(ratio, derate):
        return GateResult(f"derate_{kind}", where, math.inf, DERATE_RATIO_TOL, False)
    diff = ratio - derate
    return GateResult(f"derate_{kind}", f"{where} (ratio {ratio:.6f}, derate {derate:g})",
                      diff, DERATE_RATIO_TOL, abs(diff) <= DERATE_RATIO_TOL)


# --- corner order at cell level (issue #5) ------------------------------------------
ORDER_MIN_TT_DELAY_NS = 0.005    # points where the tt delay exceeds 5 ps are compared
# ... and where tt's output transition is at least the input transition (ratio 1):
# there the delay is set by the drive. At slower inputs the delay is the time the ramp
# takes to reach the switching threshold, which a change of the NMOS/PMOS ratio moves
# either way, whatever the label (measured on a hold-out run, seed 2, 50 dies: epSS,
# NMOS -8 % and PMOS -5 %, gave inv_8 cell_rise 6.9 % EARLIER than tt at slew 1.5 ns,
# load 0.5 fF, where tt's output transition is 0.13 ns).
ORDER_MIN_TRANSITION_RATIO = 1.0
ORDER_MARGIN = 0.0               # (ep - tt) / tt must lie strictly on the expected side


def corner_order(ep_ns: float, tt_ns: float, expect: int, where: str) -> GateResult:
    """A corner's delay against tt's on the side its label says: expect +1 = later,
    -1 = earlier. value = expect * (ep - tt) / tt, ok when > ORDER_MARGIN."""
    if expect not in (1, -1):
        raise ValueError(f"expect must be +1 (later) or -1 (earlier), got {expect!r}")
    v = expect * (ep_ns - tt_ns) / abs(tt_ns) if _finite(ep_ns, tt_ns) and tt_ns else math.nan
    return GateResult("corner_order", where, v, ORDER_MARGIN,
                      math.isfinite(v) and v > ORDER_MARGIN)


# --- sequential cells: the flop reference (wacor/signoff/refs/refflop.py) ---------------
# [block added for issue #9, item 3: the independent checks of a flop's Liberty]
# The capture criterion (the kit's `violation_delay_degrade_pct : 10`, Wacor's setup,
# hold and pulse-width rule): a trial captures when Q takes the wanted value with a
# CLK->Q at most (1 + CAPTURE_DEGRADE) x the CLK->Q with the D edge far from the clock.
CAPTURE_DEGRADE = 0.10
# Each written setup, hold and min_pulse_width value is held to the specification's point
# bound (`point`) against the reference's own search (refflop, issue 27); the 20 ps
# margin a capture/fail pair of trials was once held to is gone.


def capture_ratio(delay_ns: float, far_ns: float) -> float:
    """A trial's CLK->Q over (1 + CAPTURE_DEGRADE) x the far-edge CLK->Q (1.0 = at the
    limit); inf for a failed capture (a NaN delay); NaN (which every gate misses) for a
    far delay that is not a finite number > 0."""
    if not _finite(far_ns) or far_ns <= 0:
        return math.nan
    if not _finite(delay_ns):
        return math.inf
    return delay_ns / (far_ns * (1.0 + CAPTURE_DEGRADE))
