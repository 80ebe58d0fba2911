"""All device-figure maths in one place: vector maths on I-V arrays, no simulator.

Definitions (Zhang & Liou 2001, Section 2; all magnitudes, PMOS given positive):
  * ion_a: |Id| at |Vgs| = |Vds| = supply.
  * beta:  gm_max * 1e6 / |Vds|, gm_max the largest dId/dVg of the Id-Vg sweep
           at the low (triode) |Vds| (paper's units, uA/V^2 for Id in A).
  * vt_v:  V1 - |Vds|/2, V1 the gate voltage where the tangent to Id(Vg) at the
           point of maximum gm crosses zero current (linear extrapolation).

The derivative is the five-point central difference on the (uniform) gate grid
(exact for polynomials up to degree four); the gm peak is
refined by the parabola through the largest sample and its two neighbours, and
Id at the refined peak is Id at the sample plus the integral of that parabola,
so all three figures move smoothly with the device parameters (the fit needs
smooth figures, not figures that jump from one grid point to the next).
"""
from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

from wacor.core.errors import ToolFailure


# The gate sweep must be uniform: every step within STEP_REL_TOL of the mean step, plus
# STEP_ABS_TOL_V for rounding in the sweep values (ngspice's own sweeps pass by far).
STEP_REL_TOL = 1e-6
STEP_ABS_TOL_V = 1e-12


class MeasureError(ToolFailure, ValueError):
    """The I-V arrays cannot give a figure (too short, not uniform, no gm peak...)."""


@dataclass(frozen=True)
class Triode:
    """What the low-Vds Id-Vg sweep gives."""
    gm_max: float      # A/V
    vg_at_gm_max: float  # V (refined peak position)
    id_at_gm_max: float  # A
    v1: float          # V, tangent's zero-current crossing
    beta: float        # gm_max * 1e6 / vds
    vt_v: float        # v1 - vds/2 (or v1 if the half-Vds term is switched off)


def _uniform_step(vg: np.ndarray) -> float:
    if vg.ndim != 1 or vg.size < 7:
        raise MeasureError(f"need a 1-D gate sweep of at least 7 points, got shape {vg.shape}")
    steps = np.diff(vg)
    h = float(np.mean(steps))
    if h <= 0 or np.max(np.abs(steps - h)) > STEP_REL_TOL * abs(h) + STEP_ABS_TOL_V:
        raise MeasureError("gate sweep must be uniform and increasing")
    return h


def gm_curve(vg, id_) -> tuple[np.ndarray, np.ndarray]:
    """Five-point central-difference dId/dVg at the interior points: (vg[2:-2], gm)."""
    vg = np.asarray(vg, dtype=float)
    id_ = np.asarray(id_, dtype=float)
    if vg.shape != id_.shape:
        raise MeasureError(f"vg and id shapes differ: {vg.shape} vs {id_.shape}")
    h = _uniform_step(vg)
    if not (np.all(np.isfinite(vg)) and np.all(np.isfinite(id_))):
        raise MeasureError("non-finite value in the I-V arrays")
    gm = (-id_[4:] + 8.0 * id_[3:-1] - 8.0 * id_[1:-3] + id_[:-4]) / (12.0 * h)
    return vg[2:-2], gm


def triode(vg, id_, vds: float, half_vds: bool = True) -> Triode:
    """beta and VT from an Id-Vg sweep at low |Vds| (all arguments magnitudes).

    half_vds=False drops the -|Vds|/2 term: it exists only so that a planted-fault
    test can show the omission is caught; production code never sets it.
    """
    vg = np.asarray(vg, dtype=float)
    id_ = np.asarray(id_, dtype=float)
    if not vds > 0:
        raise MeasureError(f"|Vds| must be positive, got {vds}")
    h = _uniform_step(vg)
    xs, gm = gm_curve(vg, id_)
    k = int(np.argmax(gm))
    if k == 0 or k == gm.size - 1:
        raise MeasureError(f"gm has no interior maximum (largest at Vg={xs[k]:.4g} V, "
                           "the sweep's end): extend the gate sweep")
    g0, g1, g2 = gm[k - 1], gm[k], gm[k + 1]
    # parabola g(t) = g1 + b t + a t^2 with t = (v - xs[k]) / h
    a = 0.5 * (g0 + g2) - g1
    b = 0.5 * (g2 - g0)
    if a < 0:
        t = -b / (2.0 * a)
        t = min(max(t, -0.5), 0.5)   # the peak lies within half a step of the sample
    else:  # flat top (numerically): keep the sample
        t = 0.0
    gmax = g1 + b * t + a * t * t
    v_peak = xs[k] + t * h
    # Id at the peak: the sample plus the integral of the parabola from 0 to t
    i_k = id_[k + 2]  # xs[k] == vg[k + 2]
    i_peak = i_k + h * (g1 * t + b * t * t / 2.0 + a * t ** 3 / 3.0)
    if not gmax > 0:
        raise MeasureError(f"largest gm is not positive ({gmax:g} A/V)")
    v1 = v_peak - i_peak / gmax
    vt = v1 - (vds / 2.0 if half_vds else 0.0)
    return Triode(gm_max=float(gmax), vg_at_gm_max=float(v_peak), id_at_gm_max=float(i_peak),
                  v1=float(v1), beta=float(gmax * 1e6 / vds), vt_v=float(vt))


def figures(vg, id_lin, vds_lin: float, ion: float, half_vds: bool = True) -> dict[str, float]:
    """The three figures of one device: {'ion_a', 'beta', 'vt_v'} (magnitudes).

    vg, id_lin: the Id-Vg sweep at |Vds| = vds_lin (magnitudes; PMOS given positive);
    ion: |Id| at |Vgs| = |Vds| = supply.
    """
    ion = abs(float(ion))
    if not math.isfinite(ion) or ion <= 0:
        raise MeasureError(f"ION is not a positive finite current: {ion}")
    tri = triode(np.abs(np.asarray(vg, dtype=float)), np.abs(np.asarray(id_lin, dtype=float)),
                 abs(vds_lin), half_vds=half_vds)
    return {"ion_a": ion, "beta": tri.beta, "vt_v": tri.vt_v}
