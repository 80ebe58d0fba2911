"""The `corners` stage: equal-probability process corners (Zhang & Liou 2001, Sec. 3.1).

Reads `run_dir/mc/mc.json` (McResult) and writes `run_dir/corners/`:
`corners.json` (CornerSet), `variance.txt`, `ion.png`, `vt.png`.

Method
------
1. Standardise the 18 figures over the dies: z = (y - mean) / std, std with ddof=1.
2. PCA of z: eigen-decomposition (numpy eigh) of the 18x18 correlation matrix,
   eigenvalues sorted descending. `explained_variance` is every component's share of
   the total (all 18, summing to 1). Sign convention, so the levels in corners.json
   are reproducible: each component is turned so that +1 is "faster" on balance (sum
   of FAST_SIGN-weighted eigenvector entries >= 0; if that sum is ~0, its
   largest-magnitude entry is made positive).
   k (`choose_k`) is the larger of k_total, the smallest count whose cumulative share
   of the total variance is >= cfg.variance_threshold (the paper's rule; 1e-12 slack
   for rounding only, see `select_k`), and k_skew, the smallest count that keeps the
   same share of the variance of the NMOS/PMOS mismatch s = z(NMOS short ION) -
   z(PMOS short ION), each averaged over short/wide and short/narrow (component j
   holds lambda_j (c . v_j)^2 of it, `skew_explained`).
   Why: with the kit's statistics NMOS and PMOS share most variance (tox, CD; short/wide
   ION correlate ~0.87), so the mismatch is ~4 % of the total variance and lives in
   components 2, 3, 5 and 7; on the default job's dies k_total = 4 keeps only 56 % of it
   and, for several seeds, no point of that 3^4 grid moves NMOS and PMOS apart at all.
   k_skew = 5..7 on every seed tried (the paper itself kept seven components).
3. Loadings (k x 18, one row per kept component) are eigenvector * sqrt(eigenvalue),
   so x is in units of sigma: x ~ N(0, I_k) reproduces the kept part of the
   correlation matrix, and the 3-sigma hyper-ellipsoid of the figures is the sphere
   |x| = 3. Mapping back: y = mean + std * (loadings^T x); x = 0 gives the mean.
4. The 3^k grid: levels {-1, 0, 1} per component; every non-zero level is scaled to
   (9/u)^1/2, u = number of non-zero levels, so every grid point but the origin lies
   at radius 3. Every named corner except TT is checked with `gates.radius`
   (radius 3 within 1e-9, computed from its own x) and the stage fails on a miss.
   k is capped at MAX_K (3^10 = 59049 points) so the exhaustive grid search stays
   small; a larger k is a clear error, not a slow run.

Named corners (`RULES`; Eq. 4 = joint cumulative proportion, Eq. 3 = single objective)
-------------------------------------------------------------------------------------
Each name has a direction d (one +-1 per figure; d = +1 where a larger value is
"more of what this corner is after"):
  FF: d = FAST_SIGN;  SS: d = -FAST_SIGN
  FS: d = FAST_SIGN on NMOS figures, -FAST_SIGN on PMOS figures;  SF: the mirror.
Eq. (4) over a set of figures F: the share of dies with d*y_die < d*y_corner strictly
in every figure of F. `Corner.fraction` is always over all 18 figures,
`Corner.rule_fraction` over the rule's own figures (`rule_figures`).
  FF, SS: the non-origin grid point with the largest Eq. (4) over all 18 figures.
  FS, SF: among the grid points that MEASURE as the name (their label, below: NMOS
      and PMOS short ION apart by more than the band on both short geometries, each
      the named way), the one with the largest Eq. (4) over the figures that set a
      cell's relative pull-down / pull-up drive, NMOS and PMOS short/wide and
      short/narrow ION (SKEW_FIGURES). Over all 18 figures
      a skew bounds no die (fraction 0 at every grid point: NMOS and PMOS share tox
      and CD), and over the pair alone the best point is often not a skew at all
      (PMOS -20 %, NMOS -1 %: it bounds the dies by the PMOS move alone). No grid point
      measuring as the name: CornersError (raise variance_threshold), never a corner
      that is not a skew.
Tie-break (the fraction is a count over dies, so ties are exact): among the tied points
only, maximise the paper's Eq. (3) single objective F = sum_f w_f d_f z_f at the
corner, with equal weights on the rule's Eq. (3) figures: the six standardised ION
figures for FF/SS (cell drive strength), the short/wide ION pair for FS/SF (F is then
the NMOS-minus-PMOS speed in sigma units). rule = "eq4-tie:eq3 (N points at fraction
F)" (FF/SS) or "eq4[short ION, both geometries] of M FS points, tie:eq3 (...)". If F also ties
(|dF| <= 1e-9) the lexicographically smallest levels tuple (-1 < 0 < 1) wins and the
rule ends ":lex". TT is the origin (levels 0, x = 0, radius 0, figures = mean, rule
"origin", fraction = its own FF-sense Eq. 4 share, for reference only); it has no
radius gate. Every named corner must measure as its name (`require_named_labels`:
CornersError otherwise), since its Liberty is named by the label.

Labels (from a corner's OWN figures, never its name or position)
----------------------------------------------------------------
Per device, r_g = (ION_g(corner) - ION_g(base)) / ION_g(base) for the two short
geometries the cells' devices resemble (g = short/wide, short/narrow). The base is the
tt library's own devices (the kit's nominal, CornerSet.nominal): a label says how the
corner's cells compare with tt's, which is what the cell-level order gate checks
(wacor.signoff.cellorder). Letter F if every r_g > +0.5 %, S if every r_g < -0.5 %,
T otherwise. Label = NMOS letter + PMOS letter, e.g. "FS". Why both geometries and
the nominal (measured on a hold-out run, seed 2, 50 dies, with short/wide ION against
the dies' mean): the "SF" point moved PMOS short/wide ION +0.8 % against the mean
(+3.7 % against tt) but PMOS short/narrow -9.0 % against tt, and its cells' rising
outputs came out later than tt's, not earlier. A corner named FS that measures
otherwise stops `corners` (require_named_labels).
`check_labels` recomputes every label and returns one GateResult per corner and
device (value = the shift nearest the band, limit = LABEL_BAND); a swapped skew label
shows as a miss whose value sits on the wrong side of tt. It reads the stored
figures with the same function that made the label, so it guards the file, not the
pipeline: `check_labels_from(cs, name, simulated)` recomputes the label from figures
simulated on the corner's FITTED models (wacor.signoff.refs.devref on
fit/models/ep<label>/models.lib.sp), so a mislabelled skew shows from simulation.

Gates that do not just re-read what was stored
----------------------------------------------
`check_radii` holds |x| of the stored x, which is scale_levels output by
construction. `check_projection` recovers x from each corner's 18 stored figures
through the pseudo-inverse of the kept loadings (`project_back`: z = (y - mean)/std,
x = pinv(loadings^T) z) and holds it to radius 3 (gates.radius) and to the stored x
(gates.projection, 1e-9): a wrong loadings scale or figures that are not the
mapping of x fail. `build` applies all three.

Plots: dies, the bivariate 3-sigma ellipse (Mahalanobis distance 3 from the two
figures' sample covariance -- the projection of the 3-sigma hyper-ellipsoid), every
grid point projected (faint) and the named corners annotated "name/label", for the
short_wide geometry: NMOS ION vs PMOS ION (ion.png) and NMOS VT vs PMOS VT (vt.png).
"""
from __future__ import annotations

import itertools
import math
import sys
from dataclasses import dataclass
from pathlib import Path
from typing import Sequence

import numpy as np

from wacor.core import gates
from wacor.core.errors import BadInput
from wacor.core.records import (DEVICES, FAST_SIGN, FIGURE_KEYS, Corner, CornerSet, McResult,
                      figure_key, load_stage, save, shown, split_key)

CORNER_NAMES = ("TT", "SS", "FF", "FS", "SF")
SKEWED = ("SS", "FF", "FS", "SF")
MAX_K = 10
K_SLACK = 1e-12            # rounding slack in the cumulative explained variance
EQ3_TIE_TOL = 1e-9         # Eq. (3) objectives closer than this are a tie
ZERO_VAR_REL_TOL = 1e-9    # a figure whose std is not above this x |mean| did not vary
EQ3_FIGURES = ("ion_a",)   # the figures Eq. (3) weighs (cell drive strength)
LABEL_BAND = 0.005         # +-0.5 % of nominal short/wide ION -> letter T
LABEL_GEOMETRIES = ("short_wide", "short_narrow")   # the geometries the cells' devices are
LABEL_FIGURE = "ion_a"
PLOT_GEOMETRY = "short_wide"
# The figures a skew rule weighs: the pair that sets a cell's relative pull-down /
# pull-up drive (the label's own figures).
SKEW_FIGURES = ("nmos_short_wide_ion_a", "pmos_short_wide_ion_a",
                "nmos_short_narrow_ion_a", "pmos_short_narrow_ion_a")


class CornersError(BadInput, ValueError):
    """Bad input to the corners stage (missing file, too few dies, NaN, ...)."""


# ----------------------------------------------------------------- input checks
def figure_matrix(mc: McResult) -> np.ndarray:
    """The dies' figures as an (n_dies, 18) array in FIGURE_KEYS order, validated."""
    n_fig = len(FIGURE_KEYS)
    if len(mc.dies) < n_fig:
        raise CornersError(f"mc.json has {len(mc.dies)} dies, fewer than the {n_fig} "
                           f"figures: the correlation matrix would be rank-deficient")
    rows = []
    for d in mc.dies:
        missing = [k for k in FIGURE_KEYS if k not in d.figures]
        if missing:
            raise CornersError(f"die {d.die} lacks figures {missing}")
        row = []
        for k in FIGURE_KEYS:
            v = d.figures[k]
            if not isinstance(v, (int, float)) or not math.isfinite(v):
                raise CornersError(f"die {d.die} figure {k} is not a finite number: {v!r}")
            row.append(float(v))
        rows.append(row)
    y = np.asarray(rows, dtype=float)
    std = y.std(axis=0, ddof=1)
    mean = y.mean(axis=0)
    flat = [k for k, s, m in zip(FIGURE_KEYS, std, mean) if not s > ZERO_VAR_REL_TOL * abs(m)]
    if flat:
        raise CornersError(f"zero-variance figure(s) {flat}: cannot standardise "
                           f"(did the Monte Carlo draw anything per die?)")
    return y


# ----------------------------------------------------------------------- PCA
@dataclass
class Pca:
    mean: np.ndarray          # (18,)
    std: np.ndarray           # (18,) ddof=1
    eigenvalues: np.ndarray   # (18,) descending, of the correlation matrix
    vectors: np.ndarray       # (18, 18), column j = component j (sign-fixed)

    @property
    def explained(self) -> np.ndarray:
        lam = np.clip(self.eigenvalues, 0.0, None)
        return lam / lam.sum()


def fast_sign_vector() -> np.ndarray:
    return np.array([FAST_SIGN[split_key(k)[2]] for k in FIGURE_KEYS], dtype=float)


def pca(y: np.ndarray) -> Pca:
    """PCA of the standardised figures (rows: dies, columns: FIGURE_KEYS)."""
    mean = y.mean(axis=0)
    std = y.std(axis=0, ddof=1)
    z = (y - mean) / std
    corr = (z.T @ z) / (len(y) - 1)
    lam, vec = np.linalg.eigh(corr)
    order = np.argsort(lam)[::-1]
    lam, vec = lam[order], vec[:, order]
    s = fast_sign_vector()
    for j in range(vec.shape[1]):
        bal = float(s @ vec[:, j])
        if abs(bal) > 1e-9:
            flip = bal < 0
        else:
            flip = vec[int(np.argmax(np.abs(vec[:, j]))), j] < 0
        if flip:
            vec[:, j] = -vec[:, j]
    return Pca(mean=mean, std=std, eigenvalues=lam, vectors=vec)


def select_k(explained: Sequence[float], threshold: float) -> int:
    """Smallest k with cumulative explained variance >= threshold."""
    if not 0.0 < threshold <= 1.0:
        raise CornersError(f"variance_threshold must be in (0, 1], got {threshold}")
    cum = np.cumsum(np.asarray(explained, dtype=float))
    hits = np.nonzero(cum >= threshold - K_SLACK)[0]
    return int(hits[0]) + 1 if len(hits) else len(cum)


def loadings(p: Pca, k: int) -> np.ndarray:
    """k x 18: row j = eigenvector j * sqrt(eigenvalue j) (x in sigma units)."""
    lam = np.clip(p.eigenvalues[:k], 0.0, None)
    return (p.vectors[:, :k] * np.sqrt(lam)).T


def skew_vector() -> np.ndarray:
    """c with c . z = the NMOS minus the PMOS standardised ION, each averaged over the
    label geometries (short/wide and short/narrow): the NMOS/PMOS drive mismatch the
    skew corners are about."""
    c = np.zeros(len(FIGURE_KEYS))
    for g in LABEL_GEOMETRIES:
        c[FIGURE_KEYS.index(figure_key("nmos", g, LABEL_FIGURE))] = 1.0 / len(LABEL_GEOMETRIES)
        c[FIGURE_KEYS.index(figure_key("pmos", g, LABEL_FIGURE))] = -1.0 / len(LABEL_GEOMETRIES)
    return c


def skew_explained(p: Pca) -> np.ndarray:
    """Each component's share of the variance of c . z (c = `skew_vector`):
    lambda_j (c . v_j)^2 / c'Rc, with c'Rc = sum_j lambda_j (c . v_j)^2."""
    share = np.clip(p.eigenvalues, 0.0, None) * (p.vectors.T @ skew_vector()) ** 2
    total = share.sum()
    if not total > 1e-12:       # NMOS and PMOS move as one: no mismatch to keep
        out = np.zeros_like(share)
        out[0] = 1.0
        return out
    return share / total


def choose_k(p: Pca, threshold: float) -> tuple[int, int, int]:
    """(k, k_total, k_skew): k_total keeps `threshold` of the total variance (the
    paper's rule), k_skew `threshold` of the NMOS/PMOS mismatch variance; k is the
    larger, so the grid holds the skews it is searched for (module doc)."""
    k_total = select_k(p.explained, threshold)
    k_skew = select_k(skew_explained(p), threshold)
    return max(k_total, k_skew), k_total, k_skew


# ---------------------------------------------------------------------- grid
def grid_levels(k: int) -> np.ndarray:
    """All 3^k level combinations, (3^k, k) ints in {-1, 0, 1}, lexicographic order."""
    if not 1 <= k <= MAX_K:
        raise CornersError(f"k = {k} components: the 3^k grid search supports 1..{MAX_K}; "
                           f"lower variance_threshold")
    return np.array(list(itertools.product((-1, 0, 1), repeat=k)), dtype=int)


def scale_levels(levels: np.ndarray) -> np.ndarray:
    """Scale every non-zero level to (9/u)^1/2, u = non-zero count in its row."""
    lv = np.atleast_2d(np.asarray(levels, dtype=float))
    u = np.count_nonzero(lv, axis=1)
    scale = np.where(u > 0, np.sqrt(9.0 / np.maximum(u, 1)), 0.0)
    return lv * scale[:, None]


def to_standardised(x: np.ndarray, load: np.ndarray) -> np.ndarray:
    """z = loadings^T x, for one x (k,) or many (m, k)."""
    return np.asarray(x, dtype=float) @ load


def to_figures(x: np.ndarray, mean: np.ndarray, std: np.ndarray,
               load: np.ndarray) -> np.ndarray:
    """y = mean + std * (loadings^T x)."""
    return mean + std * to_standardised(x, load)


# ------------------------------------------------------------ Eq. (4) and (3)
ION_KEYS = tuple(k for k in FIGURE_KEYS if split_key(k)[2] in EQ3_FIGURES)


@dataclass(frozen=True)
class Rule:
    """How a named corner is chosen on the grid (module doc)."""
    figures: tuple[str, ...]       # Eq. (4) counts dies over these figures
    eq3_figures: tuple[str, ...]   # Eq. (3) tie-break: equal weights on these
    skew: bool                     # candidates: only grid points that measure as the name


RULES = {"FF": Rule(FIGURE_KEYS, ION_KEYS, False),
         "SS": Rule(FIGURE_KEYS, ION_KEYS, False),
         "FS": Rule(SKEW_FIGURES, SKEW_FIGURES, True),
         "SF": Rule(SKEW_FIGURES, SKEW_FIGURES, True)}


def direction(name: str) -> np.ndarray:
    """The +-1 per figure that a corner of this name pushes towards (see module doc)."""
    s = fast_sign_vector()
    nmos = np.array([k.startswith("nmos_") for k in FIGURE_KEYS])
    dev = np.where(nmos, 1.0, -1.0)
    table = {"FF": s, "SS": -s, "FS": s * dev, "SF": -s * dev}
    if name not in table:
        raise CornersError(f"no selection rule for corner {name!r}")
    return table[name]


def columns(keys: Sequence[str]) -> np.ndarray:
    return np.array([FIGURE_KEYS.index(k) for k in keys], dtype=int)


def eq4_counts(corner_y: np.ndarray, dies_y: np.ndarray, d: np.ndarray,
               chunk: int = 2048) -> np.ndarray:
    """For each corner row: number of dies with d*y_die < d*y_corner in every figure."""
    cy = np.atleast_2d(corner_y) * d
    dy = np.asarray(dies_y) * d
    out = np.empty(len(cy), dtype=int)
    for i in range(0, len(cy), chunk):
        c = cy[i:i + chunk]
        out[i:i + chunk] = np.all(dy[None, :, :] < c[:, None, :], axis=2).sum(axis=1)
    return out


def eq4_fraction(corner_y: np.ndarray, dies_y: np.ndarray, d: np.ndarray) -> np.ndarray:
    """Eq. (4): share of dies bounded by each corner row in direction d."""
    return eq4_counts(corner_y, dies_y, d) / len(dies_y)


def eq3_weights(keys: Sequence[str] = ION_KEYS) -> np.ndarray:
    """Eq. (3) weights over all 18 figures: equal on `keys`, 0 elsewhere."""
    w = np.array([k in keys for k in FIGURE_KEYS], dtype=float)
    return w / w.sum()


def eq3_objective(corner_z: np.ndarray, d: np.ndarray,
                  keys: Sequence[str] = ION_KEYS) -> np.ndarray:
    """Eq. (3) single objective: sum_f w_f * d_f * z_f (w from `eq3_weights`)."""
    return np.atleast_2d(corner_z) @ (d * eq3_weights(keys))


def grid_labels(corner_y: np.ndarray, base: np.ndarray) -> np.ndarray:
    """The label of every grid row (as `label_of`) against `base`, vectorised."""
    cy = np.atleast_2d(corner_y)
    out = []
    for dev in DEVICES:
        r = np.stack([(cy[:, i] - base[i]) / abs(base[i]) for i in _ion_columns(dev)], axis=1)
        out.append(np.where(np.all(r > LABEL_BAND, axis=1), "F",
                            np.where(np.all(r < -LABEL_BAND, axis=1), "S", "T")))
    return np.char.add(out[0], out[1])


def choose(name: str, levels: np.ndarray, corner_y: np.ndarray, corner_z: np.ndarray,
           dies_y: np.ndarray, base: np.ndarray | None = None) -> tuple[int, float, str]:
    """Pick the grid row for a named corner: Eq. (4) over the rule's figures among its
    candidates, ties by Eq. (3), then levels. The origin is never a candidate; a skew
    rule takes only rows that measure as `name` against `base` (the labels' base).
    Returns (row index, Eq. (4) fraction over the rule's figures, rule)."""
    rule = RULES.get(name)
    if rule is None:
        raise CornersError(f"no selection rule for corner {name!r}")
    cand = np.nonzero(np.any(levels != 0, axis=1))[0]
    what = ""
    if rule.skew:
        if base is None:
            raise CornersError(f"the {name} rule needs the labels' base to label grid points")
        cand = cand[grid_labels(corner_y[cand], np.asarray(base)) == name]
        what = f"eq4[short ION, both geometries] of {len(cand)} {name} points"
        if not len(cand):
            raise CornersError(
                f"no point of the 3^{levels.shape[1]} grid measures as {name} (NMOS and "
                f"PMOS short/wide and short/narrow ION apart by more than {LABEL_BAND:.1%} "
                f"each way): the kept components hold too little NMOS/PMOS mismatch; "
                f"raise variance_threshold")
    cols = columns(rule.figures)
    d = direction(name)
    counts = eq4_counts(corner_y[cand][:, cols], dies_y[:, cols], d[cols])
    best = counts.max()
    tied = cand[counts == best]
    frac = float(best) / len(dies_y)
    base = what or "eq4"
    if len(tied) == 1:
        return int(tied[0]), frac, base
    obj = eq3_objective(corner_z[tied], d, rule.eq3_figures)
    top = obj.max()
    tied2 = tied[obj >= top - EQ3_TIE_TOL]
    text = f"{base}{', ' if what else '-'}tie:eq3 ({len(tied)} points at fraction {frac:.4g})"
    if len(tied2) == 1:
        return int(tied2[0]), frac, text
    pick = min(tied2, key=lambda i: tuple(levels[i]))
    return int(pick), frac, text + f":lex ({len(tied2)} points at eq3 {top:.6g})"


# --------------------------------------------------------------------- labels
def _ion_columns(dev: str) -> list[int]:
    return [FIGURE_KEYS.index(figure_key(dev, g, LABEL_FIGURE)) for g in LABEL_GEOMETRIES]


def label_base(cs: CornerSet) -> dict[str, float]:
    """What labels are measured against: the tt library's own devices (the kit's
    nominal, `CornerSet.nominal`), so a label says how the corner's cells compare with
    tt's; a set without it (made by hand) uses the dies' mean."""
    return dict(zip(FIGURE_KEYS, cs.nominal or cs.mean))


def device_shifts(figures: dict[str, float], base: dict[str, float], dev: str) -> list[float]:
    """Relative ION shift of one device on each label geometry against `base`."""
    keys = [figure_key(dev, g, LABEL_FIGURE) for g in LABEL_GEOMETRIES]
    return [(figures[k] - base[k]) / abs(base[k]) for k in keys]


def device_shift(figures: dict[str, float], base: dict[str, float], dev: str) -> float:
    """Relative short/wide ION shift of one device against `base` (reports)."""
    return device_shifts(figures, base, dev)[0]


def letter(shifts) -> str:
    """F when every shift is above +LABEL_BAND, S when every one is below -LABEL_BAND,
    else T (a float is one shift)."""
    xs = [shifts] if isinstance(shifts, (int, float)) else list(shifts)
    if all(x > LABEL_BAND for x in xs):
        return "F"
    if all(x < -LABEL_BAND for x in xs):
        return "S"
    return "T"


def label_of(figures: dict[str, float], base: dict[str, float]) -> str:
    """Two letters, NMOS first, from the corner's own short/wide and short/narrow ION
    against `base` (module doc)."""
    return "".join(letter(device_shifts(figures, base, dev)) for dev in DEVICES)


def _label_gate(gate: str, where: str, shifts: list[float], given: str) -> gates.GateResult:
    """value = the shift nearest the band's edge (the weakest evidence), limit = band."""
    finite = all(isinstance(x, (int, float)) and math.isfinite(x) for x in shifts)
    weakest = min(shifts, key=abs) if finite else math.nan
    return gates.GateResult(gate, where, weakest, LABEL_BAND,
                            finite and letter(shifts) == given)


def check_labels(cs: CornerSet) -> list[gates.GateResult]:
    """Recompute every corner's label from its figures; one result per corner+device.

    Never raises on a miss (use gates.require). value = the device's ION shift nearest
    the band (label geometries, against `label_base`), limit = LABEL_BAND; a miss
    means the stored letter disagrees with the side of tt the shifts are on.
    """
    base = label_base(cs)
    out = []
    for c in cs.corners:
        for i, dev in enumerate(DEVICES):
            given = c.label[i] if len(c.label) == 2 else "?"
            out.append(_label_gate("label", f"{c.name} {dev} (labelled {given})",
                                   device_shifts(c.figures, base, dev), given))
    return out


def check_labels_from(cs: CornerSet, name: str,
                      simulated_figures: dict[str, float]) -> list[gates.GateResult]:
    """The label of corner `name` recomputed from figures SIMULATED on its fitted
    models (e.g. devref.figures on fit/models/ep<label>/models.lib.sp) against the
    labels' base; one result per device, ok when the letter equals the stored one.

    Unlike `check_labels` this does not read the stored figures, so a stored label
    that agrees with wrong stored figures (a mislabelled skew) still shows here.
    """
    by = {c.name: c for c in cs.corners}
    if name not in by:
        raise CornersError(f"no corner {name!r} in the corner set")
    c = by[name]
    base = label_base(cs)
    out = []
    for i, dev in enumerate(DEVICES):
        given = c.label[i] if len(c.label) == 2 else "?"
        shifts = []
        for g in LABEL_GEOMETRIES:
            k = figure_key(dev, g, LABEL_FIGURE)
            v = simulated_figures.get(k, math.nan)
            ok = isinstance(v, (int, float)) and math.isfinite(v)
            shifts.append((v - base[k]) / abs(base[k]) if ok else math.nan)
        out.append(_label_gate("label_simulated",
                               f"{name} {dev} (labelled {given}, from simulation)",
                               shifts, given))
    return out


def check_radii(cs: CornerSet) -> list[gates.GateResult]:
    """gates.radius on every corner but TT, from each corner's own x."""
    return [gates.radius(c.x, f"corner {c.name}") for c in cs.corners if c.name != "TT"]


def project_back(cs: CornerSet, figures: dict[str, float]) -> list[float]:
    """The component-space point recovered from 18 figures: z = (y - mean) / std,
    x = pinv(loadings^T) z (least squares through the kept loadings)."""
    missing = [k for k in FIGURE_KEYS if k not in figures]
    if missing:
        raise CornersError(f"figures lack {missing}")
    y = np.array([figures[k] for k in FIGURE_KEYS], dtype=float)
    mean, std = np.asarray(cs.mean, dtype=float), np.asarray(cs.std, dtype=float)
    load = np.asarray(cs.loadings, dtype=float)
    if mean.shape != y.shape or std.shape != y.shape or load.shape != (cs.k, len(FIGURE_KEYS)):
        raise CornersError(f"corner set has mean {mean.shape}, std {std.shape}, loadings "
                           f"{load.shape}; expected ({len(FIGURE_KEYS)},) and "
                           f"({cs.k}, {len(FIGURE_KEYS)})")
    z = (y - mean) / std
    return [float(v) for v in np.linalg.pinv(load.T) @ z]


def check_projection(cs: CornerSet) -> list[gates.GateResult]:
    """For every corner but TT, from its stored FIGURES (not its stored x): the
    back-projected x at radius 3 (gates.radius) and equal to the stored x
    (gates.projection). A wrong loadings scale, or figures that are not the mapping
    of x, fail here although `check_radii` (|stored x|) passes."""
    out = []
    for c in cs.corners:
        if c.name == "TT":
            continue
        try:
            x = project_back(cs, c.figures)
        except CornersError as exc:   # a set that cannot be projected is a miss
            out.append(gates.GateResult("projection", f"corner {c.name}: {exc}",
                                        math.inf, gates.PROJECTION_TOL, False))
            continue
        out.append(gates.radius(x, f"corner {c.name} (projected back from its figures)"))
        out.append(gates.projection(x, c.x, f"corner {c.name} (projected back vs stored x)"))
    return out


# ---------------------------------------------------------------------- build
def build(y: np.ndarray, threshold: float, nominal: Sequence[float] | None = None) -> CornerSet:
    """All of the stage but file I/O: figures (n, 18) -> CornerSet (gates applied).
    nominal: the tt library's device figures (FIGURE_KEYS order), the labels' base;
    None: the dies' mean."""
    p = pca(y)
    k, k_total, k_skew = choose_k(p, threshold)
    load = loadings(p, k)
    levels = grid_levels(k)
    xs = scale_levels(levels)
    zs = to_standardised(xs, load)
    ys = p.mean + p.std * zs
    base = np.asarray(nominal if nominal is not None else p.mean, dtype=float)
    base_d = dict(zip(FIGURE_KEYS, base.tolist()))

    def make(name: str, i: int | None, rule_frac: float, rule: str) -> Corner:
        if i is None:
            lv, x, fy = [0] * k, [0.0] * k, p.mean.copy()
        else:
            lv, x, fy = levels[i].tolist(), xs[i].tolist(), ys[i]
        figs = dict(zip(FIGURE_KEYS, (float(v) for v in fy)))
        d = direction("FF" if name == "TT" else name)
        return Corner(name=name, label=label_of(figs, base_d), levels=[int(v) for v in lv],
                      x=[float(v) for v in x], radius=math.sqrt(sum(v * v for v in x)),
                      figures=figs, fraction=float(eq4_fraction(fy, y, d)[0]), rule=rule,
                      rule_fraction=rule_frac,
                      rule_figures=list(RULES[name].figures if name in RULES else ()))

    corners = [make("TT", None, 0.0, "origin")]
    corners[0].rule_fraction = corners[0].fraction
    for name in SKEWED:
        i, frac, rule = choose(name, levels, ys, zs, y, base)
        corners.append(make(name, i, frac, rule))
    cs = CornerSet(k=k, explained_variance=[float(v) for v in p.explained], corners=corners,
                   mean=p.mean.tolist(), std=p.std.tolist(), loadings=load.tolist(),
                   k_total=k_total, k_skew=k_skew,
                   nominal=[float(v) for v in nominal] if nominal is not None else [],
                   skew_explained_variance=[float(v) for v in skew_explained(p)])
    gates.require(check_radii(cs))
    gates.require(check_projection(cs))
    gates.require(check_labels(cs))
    require_named_labels(cs)
    return cs


def require_named_labels(cs: CornerSet) -> None:
    """Every equal-probability corner must measure as its name (its Liberty is named by
    the label): a named error, never a characterised mislabel."""
    base = label_base(cs)
    for c in cs.corners:
        if c.name != "TT" and c.label != c.name:
            shown_ = "; ".join(f"{dev} " + ", ".join(
                f"{g} {v:+.2%}" for g, v in zip(LABEL_GEOMETRIES,
                                                device_shifts(c.figures, base, dev)))
                for dev in DEVICES)
            raise CornersError(
                f"corner {c.name} (grid point {c.levels}, rule {c.rule}) measures as "
                f"{c.label}: ION {shown_} against tt (band +-{LABEL_BAND:.1%}); it is "
                f"not characterised")


# ------------------------------------------------------------------ the stage
def run(cfg, run_dir: Path) -> CornerSet:
    """Read run_dir/mc/mc.json, write run_dir/corners/{corners.json,variance.txt,*.png}."""
    run_dir = Path(run_dir)
    mc_path = run_dir / "mc" / "mc.json"
    if not mc_path.exists():
        raise CornersError(f"{mc_path} not found: run the mc stage first")
    mc = load_stage(mc_path, McResult, "mc", run_dir)
    try:
        y = figure_matrix(mc)
    except CornersError as exc:   # the file reads but its figures cannot be used
        raise CornersError(f"{shown(mc_path)}: {exc}; rerun "
                           f"`wacor mc --force --run {shown(run_dir)}`") from None
    cs = build(y, cfg.variance_threshold, [mc.nominal[k] for k in FIGURE_KEYS])
    out = run_dir / "corners"
    out.mkdir(parents=True, exist_ok=True)
    from wacor.stats.corners_report import notes, plot, variance_table
    (out / "variance.txt").write_text(variance_table(cs, cfg.variance_threshold))
    plot(cs, y, out)
    save(out / "corners.json", cs)
    for n in notes(cs):
        print(f"wacor: corners: note: {n}", file=sys.stderr, flush=True)
    return cs
