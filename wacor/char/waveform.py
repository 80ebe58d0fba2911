"""Measurement in one place: thresholds from the kit header, ngspice binary raw files,
threshold crossings (linear interpolation), rails and output edges from levels.

An edge is measured at three levels (`Thresholds.edge_levels`): its delay threshold and
its two slew thresholds, in the order the header says an edge of that direction passes
them (rise: lower then upper; fall: upper then lower). Each level must be crossed
exactly once over the whole waveform, in the edge's direction (`crossing_once`; not
crossed, crossed twice or the wrong way: MeasureError). The slew time is then what was
measured, second minus first (`EdgeTimes.span_s`), never reordered: thresholds read in
the wrong order give a negative time, a value the gates see, not an error."""
from __future__ import annotations

import numpy as np
from dataclasses import asdict, dataclass
from pathlib import Path
from wacor.liberty.kitlib import LibHeader


SETTLE_FRAC = 0.01            # the output must end within 1 % of VDD of its final rail
START_FRAC = 0.10             # ... and start within 10 % of VDD of its first rail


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

    def edge_levels(self, edge: str, side: str) -> "EdgeLevels":
        """The volts an edge ('rise'|'fall') of the input or output (`side`) is measured
        at: its delay threshold (input_/output_threshold_pct) and its slew thresholds
        in the order the header gives them for that direction (rise: lower, upper)."""
        mid = {"input": self.input_pct, "output": self.output_pct}[side][edge]
        lo = self.slew_lower_pct[edge] / 100 * self.vdd_v
        hi = self.slew_upper_pct[edge] / 100 * self.vdd_v
        first, second = (lo, hi) if edge == "rise" else (hi, lo)
        return EdgeLevels(mid / 100 * self.vdd_v, first, second)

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


class MeasureError(ValueError):
    """A level the waveform does not cross exactly once, in the edge's direction."""


def crossings(t: np.ndarray, v: np.ndarray, level: float) -> list[tuple[float, str]]:
    """Every crossing of `level` as (time, 'rise'|'fall'), linearly interpolated; a
    sample at the level counts as above it (so a touch and return is two crossings)."""
    above = np.asarray(v) >= level
    out = []
    for k in np.nonzero(above[:-1] != above[1:])[0]:
        frac = (level - v[k]) / (v[k + 1] - v[k])
        out.append((float(t[k] + frac * (t[k + 1] - t[k])), "rise" if above[k + 1] else "fall"))
    return out


def crossing_once(t: np.ndarray, v: np.ndarray, level: float, edge: str, what: str) -> float:
    """The time of the one crossing of `level`, which must be in direction `edge`."""
    got = crossings(t, v, level)
    if len(got) != 1 or got[0][1] != edge:
        seen = ", ".join(f"{d} at {x:.6g} s" for x, d in got) or "none"
        raise MeasureError(f"{what} {level:.4g} V crossed {len(got)} times ({seen}); "
                           f"wanted once, {edge}")
    return got[0][0]


@dataclass(frozen=True)
class EdgeLevels:
    mid_v: float                # delay threshold
    first_v: float              # slew threshold an edge of this direction passes first
    second_v: float             # ... and second (per the header's lower/upper)


@dataclass(frozen=True)
class EdgeTimes:
    t_mid_s: float
    t_first_s: float
    t_second_s: float

    @property
    def span_s(self) -> float:
        """The slew-threshold time as measured (second minus first): negative when the
        thresholds were read in the wrong order."""
        return self.t_second_s - self.t_first_s


def measure_edge(t: np.ndarray, v: np.ndarray, edge: str, lv: EdgeLevels,
                 what: str) -> EdgeTimes:
    """The three crossing times of one edge (each level crossed exactly once)."""
    return EdgeTimes(crossing_once(t, v, lv.mid_v, edge, f"{what} delay threshold"),
                     crossing_once(t, v, lv.first_v, edge, f"{what} first slew threshold"),
                     crossing_once(t, v, lv.second_v, edge, f"{what} second slew threshold"))


def rail(v: float, vdd: float, frac: float) -> float | None:
    """The rail (0 or vdd) v is within frac * vdd of, else None."""
    if abs(v) <= frac * vdd:
        return 0.0
    if abs(v - vdd) <= frac * vdd:
        return vdd
    return None


def edge_from_levels(start_v: float, end_v: float, vdd: float) -> str:
    """The output edge the measured levels show: from one rail to the other, or an
    error (the output did not toggle or is not at a rail)."""
    a, b = rail(start_v, vdd, START_FRAC), rail(end_v, vdd, SETTLE_FRAC)
    if a is None or b is None or a == b:
        raise ValueError(f"output levels {start_v:.4g} V -> {end_v:.4g} V are not a "
                         f"rail-to-rail edge")
    return "rise" if b > a else "fall"
