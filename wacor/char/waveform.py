"""Measurement in one place: thresholds from the kit header, ngspice binary raw files,
threshold crossings (linear interpolation), rails and output edges from levels."""
from __future__ import annotations

import math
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
