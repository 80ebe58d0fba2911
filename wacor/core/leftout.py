"""The cells left out of the written libraries: LEFT_OUT.toml, beside NOT_YET_MET.md.

A cell whose model misses an accuracy gate of the specification (spec/accuracy.toml)
is not written: the list names it, its library and netlist kind, the gate it misses
with the worst measured value against that gate's limit, and the run that measured it.

* `netlist = "extracted"`: the model the Liberty files are written from. The liberty
  stage leaves the cell out of every corner's file of that library (the five files of
  a library hold the same cells, so a multi-corner run never meets a cell at one
  corner and not at another; a cell with one arc missing is left out whole) and writes
  it into `liberty/left_out/` instead, a file sign-off measures and nothing else reads.
* `netlist = "plain"`: the kit-table figure of the plain-netlist model, which is never
  written (the Liberty files come from the extracted netlists); listed the same way.

Sign-off (wacor.signoff.leftout) runs every accuracy gate on the listed cells too and
fails when a written cell misses, when a listed cell now passes every gate (the list
must stay true) and when a listed cell is not in the job. A list that cannot be read,
an unknown key or gate, a limit other than the one sign-off holds the gate to (the
specification's, spec/accuracy.toml through wacor.core.gates), a duplicate, an entry
that does not miss, or (given the job's kit) a library the kit does not have is a
LeftOutError (bad input, exit 2), never a traceback.
"""
from __future__ import annotations

import math
import tomllib
from dataclasses import asdict, dataclass
from pathlib import Path

from wacor.core import gates
from wacor.core.errors import BadInput
from wacor.core.kit import NoKit

LEFT_OUT_PATH = Path(__file__).resolve().parents[2] / "LEFT_OUT.toml"
NETLIST_KINDS = ("extracted", "plain")
# the gates an entry may name: those that judge a cell's model (sign-off's per-cell
# accuracy checks: kit tables, the reference at grid points, unseen off-grid points)
ACCURACY_GATES = ("kit_median_extracted", "kit_median_plain", "kit_median_checks_extracted",
                  "kit_median_checks_plain", "interpolated", "point", "capacitance", "sense")
_KEYS = {"library": str, "cell": str, "netlist": str, "gate": str, "corner": str,
         "where": str, "worst": float, "limit": float, "run": str}


class LeftOutError(BadInput, ValueError):
    """LEFT_OUT.toml cannot be read or an entry is wrong (exit 2)."""


def spec_limit(gate: str) -> tuple[float, str]:
    """(the limit sign-off holds `gate` to, whose it is). Read off the gate's own check
    in wacor.core.gates on a perfect value, so an entry's limit cannot drift from the
    one its cell is measured against (a typed-in copy could)."""
    kind = gate.rsplit("_", 1)[-1]
    base = gate.rsplit("_", 1)[0] if kind in NETLIST_KINDS else gate
    share = (f"the specification's point bound, max({gates.POINT_REL_TOL:.0%}, "
             f"{gates.POINT_ABS_TOL_NS * 1e3:g} ps), as a share of it")
    median = f"the specification's (spec/accuracy.toml [kit_median] {kind})"
    check, whose = {
        "kit_median": (lambda: gates.kit_median([0.0], kind, ""), median),
        "kit_median_checks": (lambda: gates.kit_median_constraints([0.0], kind, ""), median),
        "point": (lambda: gates.point(1.0, 1.0, ""), share),
        "interpolated": (lambda: gates.interpolated(1.0, 1.0, ""), share),
        "capacitance": (lambda: gates.capacitance(1.0, 1.0, ""),
                        "the specification's (spec/accuracy.toml [capacitance] rel_tol)"),
        "sense": (lambda: gates.sense("x", "x", ""),
                  "the specification's (the reference's timing_sense exactly)"),
    }[base]
    return check().limit, whose


@dataclass(frozen=True)
class LeftOut:
    """One listed cell of one library and netlist kind, with the miss that put it there."""
    library: str        # sky130_fd_sc_hd
    cell: str           # short name, as the job names it: inv_8
    netlist: str        # extracted (left out of the Liberty) | plain (never written)
    gate: str           # the gate of its worst miss (ACCURACY_GATES)
    corner: str         # the libcorner of that miss: tt, epSS ...
    where: str          # arc, group, table and point of that miss
    worst: float        # the measured value ...
    limit: float        # ... and the gate's limit (the specification's)
    run: str            # the run that measured it: job, seed, commit

    @property
    def full_name(self) -> str:
        return f"{self.library}__{self.cell}"

    @property
    def key(self) -> tuple[str, str, str]:
        return (self.library, self.cell, self.netlist)

    def line(self) -> str:
        return (f"{self.library} {self.cell} ({self.netlist}): {self.gate} {self.worst:.4g} "
                f"(limit {self.limit:.4g}) at {self.corner}, {self.where}; {self.run}")


def _entry(raw, n: int, where: str) -> LeftOut:
    if not isinstance(raw, dict):
        raise LeftOutError(f"{where}: entry {n} is not a table")
    unknown = sorted(set(raw) - set(_KEYS))
    missing = sorted(set(_KEYS) - set(raw))
    if unknown or missing:
        parts = ([f"unknown keys {unknown}"] if unknown else []) + (
            [f"missing keys {missing}"] if missing else [])
        raise LeftOutError(f"{where}: entry {n}: {', '.join(parts)}")
    for key, kind in _KEYS.items():
        v = raw[key]
        ok = (isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v)
              if kind is float else isinstance(v, str) and v.strip() != "")
        if not ok:
            raise LeftOutError(f"{where}: entry {n}: {key} must be "
                               f"{'a finite number' if kind is float else 'a non-empty string'}"
                               f", got {v!r}")
    e = LeftOut(**{k: (float(raw[k]) if t is float else raw[k].strip())
                   for k, t in _KEYS.items()})
    if e.netlist not in NETLIST_KINDS:
        raise LeftOutError(f"{where}: entry {n} ({e.cell}): netlist must be one of "
                           f"{list(NETLIST_KINDS)}, got {e.netlist!r}")
    if e.gate not in ACCURACY_GATES:
        raise LeftOutError(f"{where}: entry {n} ({e.cell}): gate {e.gate!r} is not an "
                           f"accuracy gate ({', '.join(ACCURACY_GATES)})")
    if "__" in e.cell:
        raise LeftOutError(f"{where}: entry {n}: give the cell as the job names it "
                           f"(inv_8), not {e.cell!r}")
    named = f"{where}: entry {n} ({e.library} {e.cell}, {e.netlist})"
    judges = e.gate.rsplit("_", 1)[-1]
    if judges in NETLIST_KINDS and judges != e.netlist:
        # a kit-median gate judges one netlist kind: sign-off never runs it on the other
        raise LeftOutError(f"{named}: gate {e.gate} judges {judges} netlists, not "
                           f"{e.netlist}")
    spec, whose = spec_limit(e.gate)
    if e.limit != spec:
        # the limit is the specification's, never the list's own: a copy that differs
        # would report a cell against a bound nothing measures it by
        raise LeftOutError(f"{named}: {e.gate} limit {e.limit!r} differs from {spec!r}, "
                           f"{whose}: give {spec!r}")
    # (sense's limit is 0: a listed sense miss has worst 1 > 0)
    if not abs(e.worst) > e.limit:
        raise LeftOutError(f"{where}: entry {n} ({e.library} {e.cell}): worst {e.worst:g} "
                           f"is within its limit {e.limit:g}; a listed cell is one that misses")
    return e


def load(path: Path | str | None = None, kit=None) -> list[LeftOut]:
    """The list (the committed LEFT_OUT.toml unless `path`), every entry checked; with
    `kit` (the job's wacor.core.kit.Kit: the list names no kit, the job does) each
    entry's library must be one the kit has, with its Liberty, as config's check of
    the job's library asks."""
    path = Path(path) if path else LEFT_OUT_PATH
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise LeftOutError(f"no list of left-out cells {path} (an empty list is a file "
                           f"with no [[left_out]] entry)") from None
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as exc:
        raise LeftOutError(f"{path} cannot be read: {str(exc).splitlines()[0]}") from None
    unknown = sorted(set(data) - {"left_out"})
    if unknown:
        raise LeftOutError(f"{path}: unknown tables or keys {unknown} (entries are "
                           f"[[left_out]] tables)")
    raw = data.get("left_out", [])
    if not isinstance(raw, list):
        raise LeftOutError(f"{path}: left_out must be a list of [[left_out]] tables")
    entries = [_entry(r, n + 1, str(path)) for n, r in enumerate(raw)]
    seen: dict[tuple, int] = {}
    for n, e in enumerate(entries):
        if e.key in seen:
            raise LeftOutError(f"{path}: {e.library} {e.cell} ({e.netlist}) is listed twice "
                               f"(entries {seen[e.key] + 1} and {n + 1})")
        seen[e.key] = n
    if kit is not None:
        for n, e in enumerate(entries):
            _check_library(e, kit, f"{path}: entry {n + 1}")
    return entries


def _check_library(e: LeftOut, kit, where: str) -> None:
    # imported here, as config's library check does: liberty imports core, not back
    from wacor.liberty.kitlib import kit_liberty_path
    try:
        kit.require(kit_liberty_path(kit, e.library))
    except NoKit as exc:
        raise LeftOutError(f"{where} ({e.library} {e.cell}, {e.netlist}): library "
                           f"{e.library} is not in kit {kit.name} on this machine ({exc})"
                           ) from None


def left_out_cells(entries: list[LeftOut], library: str) -> list[str]:
    """The short names left out of `library`'s Liberty files (the extracted kind), in
    the list's order."""
    return [e.cell for e in entries if e.library == library and e.netlist == "extracted"]


def as_records(entries: list[LeftOut]) -> list[dict]:
    """The entries as plain dicts (a stage's record of the list it used)."""
    return [asdict(e) for e in entries]


def from_records(rows: list[dict], where: str) -> list[LeftOut]:
    """The entries a stage recorded (as_records), checked as the file's are."""
    if not isinstance(rows, list):
        raise LeftOutError(f"{where}: the recorded list is not a list")
    return [_entry(r, n + 1, where) for n, r in enumerate(rows)]
