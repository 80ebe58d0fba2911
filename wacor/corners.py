"""The `corners` stage: equal-probability process corners (Zhang & Liou 2001, Sec. 3.1).

Reads `run_dir/mc/mc.json` (McResult) and writes `run_dir/corners/`:
`corners.json` (CornerSet), `variance.txt`, `ion.png`, `vt.png`.

Method
------
1. Standardise the 18 figures over the dies: z = (y - mean) / std, std with ddof=1.
2. PCA of z: eigen-decomposition (numpy eigh) of the 18x18 correlation matrix,
   eigenvalues sorted descending. `explained_variance` is every component's share of
   the total (all 18, summing to 1). k is the smallest count whose cumulative share
   is >= cfg.variance_threshold (1e-12 slack for rounding only; see `select_k`).
   Sign convention, so the levels in corners.json are reproducible: each component is
   turned so that +1 is "faster" on balance (sum of FAST_SIGN-weighted eigenvector
   entries >= 0; if that sum is ~0, its largest-magnitude entry is made positive).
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

Named corners (Eq. 4, joint cumulative proportion over all 18 figures)
----------------------------------------------------------------------
Each name has a direction d (one +-1 per figure; d = +1 where a larger value is
"more of what this corner is after"):
  FF: d = FAST_SIGN                  (dies slower than the corner in every figure)
  SS: d = -FAST_SIGN                 (dies faster in every figure)
  FS: d = FAST_SIGN on NMOS figures, -FAST_SIGN on PMOS figures
      (dies whose NMOS figures are all slower AND PMOS figures all faster)
  SF: the mirror of FS.
`eq4_fraction` = share of dies with d*y_die < d*y_corner strictly in every figure.
The corner is the non-origin grid point with the largest fraction (rule "eq4").

Tie-break (the fraction is a count over dies, so ties are exact; they are common,
e.g. skews at fraction 0 when NMOS and PMOS share most variance): among the tied
points only, maximise the paper's Eq. (3) single objective F = sum_f w_f d_f z_f at
the corner, with equal weights on the six standardised ION figures (three geometries,
both devices) and zero on beta and VT -- FF: mean standardised ION; SS: minus that;
FS: (NMOS ION - PMOS ION)/2 in sigma units; SF the reverse. Eq. (3) is meant as a
regression model of one prominent circuit performance; for cell delay that is drive
current, and it is the quantity the label reads. (With equal weights on all 18
figures, a first look at the kit's dies gave an "FS" point whose NMOS VT was low but
whose NMOS and PMOS ION were both slow, i.e. an SS corner by drive.)
rule = "eq4-tie:eq3 (N points at fraction F)". If F also ties (|dF| <= 1e-9) the
lexicographically smallest levels tuple (-1 < 0 < 1) wins and the rule ends ":lex". TT is the origin (levels 0, x = 0, radius 0, figures = mean, rule "origin",
fraction = its own FF-sense Eq. 4 share, for reference only); it has no radius gate.

Labels (from a corner's OWN figures, never its name or position)
----------------------------------------------------------------
Per device, r = (ION_short_wide(corner) - ION_short_wide(mean)) / ION_short_wide(mean)
over the dies' mean (the "nominal" here is CornerSet.mean, so a CornerSet can be
checked on its own). Letter F if r > +0.5 %, S if r < -0.5 %, T otherwise (within
+-LABEL_BAND). Label = NMOS letter + PMOS letter, e.g. "FS"; "TT" when both are within
the band. Short/wide ION is used because it is the figure closest to cell drive
strength (short channel, no narrow-width effects). A corner named FS may carry
another label if its devices measure that way (reported, not hidden).
`check_labels` recomputes every label and returns one GateResult per corner and
device (value = r, limit = LABEL_BAND); a swapped skew label shows as a miss whose
value sits on the wrong side of nominal. It reads the stored figures with the same
function that made the label, so it guards the file, not the pipeline:
`check_labels_from(cs, name, simulated)` recomputes the label from figures simulated
on the corner's FITTED models (wacor.devref on fit/models/ep<label>/models.lib.sp),
so a mislabelled skew shows from simulation.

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

from . import gates
from .records import (DEVICES, FAST_SIGN, FIGURE_KEYS, Corner, CornerSet, McResult,
                      figure_key, load, save, split_key)

CORNER_NAMES = ("TT", "SS", "FF", "FS", "SF")
SKEWED = ("SS", "FF", "FS", "SF")
MAX_K = 10
K_SLACK = 1e-12            # rounding slack in the cumulative explained variance
EQ3_TIE_TOL = 1e-9         # Eq. (3) objectives closer than this are a tie
EQ3_FIGURES = ("ion_a",)   # the figures Eq. (3) weighs (cell drive strength)
LABEL_BAND = 0.005         # +-0.5 % of nominal short/wide ION -> letter T
LABEL_GEOMETRY = "short_wide"
LABEL_FIGURE = "ion_a"
PLOT_GEOMETRY = "short_wide"


class CornersError(ValueError):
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
    flat = [k for k, s, m in zip(FIGURE_KEYS, std, mean) if not s > 1e-9 * abs(m)]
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
def direction(name: str) -> np.ndarray:
    """The +-1 per figure that a corner of this name pushes towards (see module doc)."""
    s = fast_sign_vector()
    nmos = np.array([k.startswith("nmos_") for k in FIGURE_KEYS])
    dev = np.where(nmos, 1.0, -1.0)
    table = {"FF": s, "SS": -s, "FS": s * dev, "SF": -s * dev}
    if name not in table:
        raise CornersError(f"no selection rule for corner {name!r}")
    return table[name]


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


def eq3_weights() -> np.ndarray:
    """Eq. (3) weights: equal on the standardised ION figures (EQ3_FIGURES), 0 elsewhere."""
    w = np.array([split_key(k)[2] in EQ3_FIGURES for k in FIGURE_KEYS], dtype=float)
    return w / w.sum()


def eq3_objective(corner_z: np.ndarray, d: np.ndarray) -> np.ndarray:
    """Eq. (3) single objective: sum_f w_f * d_f * z_f (w from `eq3_weights`)."""
    return np.atleast_2d(corner_z) @ (d * eq3_weights())


def choose(name: str, levels: np.ndarray, corner_y: np.ndarray, corner_z: np.ndarray,
           dies_y: np.ndarray) -> tuple[int, float, str]:
    """Pick the grid row for a named corner: Eq. (4), ties by Eq. (3), then levels.

    Rows whose levels are all zero (the origin) are never candidates.
    Returns (row index, fraction, rule).
    """
    d = direction(name)
    cand = np.nonzero(np.any(levels != 0, axis=1))[0]
    counts = eq4_counts(corner_y[cand], dies_y, d)
    best = counts.max()
    tied = cand[counts == best]
    frac = float(best) / len(dies_y)
    if len(tied) == 1:
        return int(tied[0]), frac, "eq4"
    obj = eq3_objective(corner_z[tied], d)
    top = obj.max()
    tied2 = tied[obj >= top - EQ3_TIE_TOL]
    rule = f"eq4-tie:eq3 ({len(tied)} points at fraction {frac:.4g})"
    if len(tied2) == 1:
        return int(tied2[0]), frac, rule
    pick = min(tied2, key=lambda i: tuple(levels[i]))
    return int(pick), frac, rule + f":lex ({len(tied2)} points at eq3 {top:.6g})"


# --------------------------------------------------------------------- labels
def _ion_key(dev: str) -> str:
    return figure_key(dev, LABEL_GEOMETRY, LABEL_FIGURE)


def device_shift(figures: dict[str, float], mean: dict[str, float], dev: str) -> float:
    """Relative short/wide ION shift of one device against the nominal (mean)."""
    key = _ion_key(dev)
    return (figures[key] - mean[key]) / abs(mean[key])


def letter(shift: float) -> str:
    if shift > LABEL_BAND:
        return "F"
    if shift < -LABEL_BAND:
        return "S"
    return "T"


def label_of(figures: dict[str, float], mean: dict[str, float]) -> str:
    """Two letters, NMOS first, from the corner's own short/wide ION (module doc)."""
    return "".join(letter(device_shift(figures, mean, dev)) for dev in DEVICES)


def check_labels(cs: CornerSet) -> list[gates.GateResult]:
    """Recompute every corner's label from its figures; one result per corner+device.

    Never raises on a miss (use gates.require). value = relative ION shift against
    the set's mean, limit = LABEL_BAND; a miss means the stored letter disagrees with
    the side of nominal the value is on.
    """
    mean = dict(zip(FIGURE_KEYS, cs.mean))
    out = []
    for c in cs.corners:
        for i, dev in enumerate(DEVICES):
            shift = device_shift(c.figures, mean, dev)
            given = c.label[i] if len(c.label) == 2 else "?"
            out.append(gates.GateResult("label", f"{c.name} {dev} (labelled {given})",
                                        shift, LABEL_BAND,
                                        math.isfinite(shift) and letter(shift) == given))
    return out


def check_labels_from(cs: CornerSet, name: str,
                      simulated_figures: dict[str, float]) -> list[gates.GateResult]:
    """The label of corner `name` recomputed from figures SIMULATED on its fitted
    models (e.g. devref.figures on fit/models/ep<label>/models.lib.sp) against the
    set's mean; one result per device (value = relative short/wide ION shift,
    limit = LABEL_BAND), ok when the letter equals the stored one.

    Unlike `check_labels` this does not read the stored figures, so a stored label
    that agrees with wrong stored figures (a mislabelled skew) still shows here.
    """
    by = {c.name: c for c in cs.corners}
    if name not in by:
        raise CornersError(f"no corner {name!r} in the corner set")
    c = by[name]
    mean = dict(zip(FIGURE_KEYS, cs.mean))
    out = []
    for i, dev in enumerate(DEVICES):
        given = c.label[i] if len(c.label) == 2 else "?"
        key = _ion_key(dev)
        v = simulated_figures.get(key, math.nan)
        shift = ((v - mean[key]) / abs(mean[key])
                 if isinstance(v, (int, float)) and math.isfinite(v) else math.nan)
        out.append(gates.GateResult("label_simulated",
                                    f"{name} {dev} (labelled {given}, from simulation)",
                                    shift, LABEL_BAND,
                                    math.isfinite(shift) and letter(shift) == given))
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
def build(y: np.ndarray, threshold: float) -> CornerSet:
    """All of the stage but file I/O: figures (n, 18) -> CornerSet (gates applied)."""
    p = pca(y)
    explained = p.explained
    k = select_k(explained, threshold)
    load = loadings(p, k)
    levels = grid_levels(k)
    xs = scale_levels(levels)
    zs = to_standardised(xs, load)
    ys = p.mean + p.std * zs
    mean_d = dict(zip(FIGURE_KEYS, p.mean.tolist()))

    def make(name: str, i: int | None, frac: float, rule: str) -> Corner:
        if i is None:
            lv, x, fy = [0] * k, [0.0] * k, p.mean.copy()
        else:
            lv, x, fy = levels[i].tolist(), xs[i].tolist(), ys[i]
        figs = dict(zip(FIGURE_KEYS, (float(v) for v in fy)))
        return Corner(name=name, label=label_of(figs, mean_d), levels=[int(v) for v in lv],
                      x=[float(v) for v in x], radius=math.sqrt(sum(v * v for v in x)),
                      figures=figs, fraction=frac, rule=rule)

    tt_frac = float(eq4_fraction(p.mean, y, direction("FF"))[0])
    corners = [make("TT", None, tt_frac, "origin")]
    for name in SKEWED:
        i, frac, rule = choose(name, levels, ys, zs, y)
        corners.append(make(name, i, frac, rule))
    cs = CornerSet(k=k, explained_variance=[float(v) for v in explained], corners=corners,
                   mean=p.mean.tolist(), std=p.std.tolist(), loadings=load.tolist())
    gates.require(check_radii(cs))
    gates.require(check_projection(cs))
    gates.require(check_labels(cs))
    return cs


# --------------------------------------------------------------------- report
def notes(cs: CornerSet) -> list[str]:
    """Facts worth a reader's eye that are not failures: a corner that measures
    differently from its name, or two names that chose the same grid point."""
    out = []
    for c in cs.corners:
        if c.label != c.name:
            out.append(f"corner {c.name} measures as {c.label} (short_wide ION); "
                       f"its label says so")
    seen: dict[tuple[int, ...], str] = {}
    for c in cs.corners:
        key = tuple(c.levels)
        if key in seen:
            out.append(f"corners {seen[key]} and {c.name} are the same grid point {list(key)}")
        else:
            seen[key] = c.name
    return out


def variance_table(cs: CornerSet, threshold: float) -> str:
    lines = [f"PCA of the {len(FIGURE_KEYS)} standardised figures (correlation matrix)",
             f"variance_threshold = {threshold:g}  ->  k = {cs.k}", "",
             f"{'comp':>4} {'explained':>10} {'cumulative':>11}  kept"]
    cum = 0.0
    for j, e in enumerate(cs.explained_variance):
        cum += e
        lines.append(f"{j + 1:>4} {e:>10.4f} {cum:>11.4f}  {'*' if j < cs.k else ''}")
    mean = dict(zip(FIGURE_KEYS, cs.mean))
    lines += ["", "corners (ION shifts: short_wide, relative to the dies' mean)",
              f"{'name':<4} {'label':<5} {'fraction':>8} {'nmos_ion':>9} {'pmos_ion':>9}"
              f"  levels  rule"]
    for c in cs.corners:
        lines.append(f"{c.name:<4} {c.label:<5} {c.fraction:>8.3f} "
                     f"{device_shift(c.figures, mean, 'nmos'):>+9.2%} "
                     f"{device_shift(c.figures, mean, 'pmos'):>+9.2%}  "
                     f"{c.levels}  {c.rule}")
    extra = notes(cs)
    if extra:
        lines += ["", "notes"] + [f"- {n}" for n in extra]
    return "\n".join(lines) + "\n"


def _ellipse(a: np.ndarray, b: np.ndarray, nsig: float = 3.0, n: int = 200) -> np.ndarray:
    cov = np.cov(np.vstack([a, b]))
    chol = np.linalg.cholesky(cov)
    t = np.linspace(0, 2 * np.pi, n)
    circ = np.vstack([np.cos(t), np.sin(t)]) * nsig
    return (chol @ circ).T + np.array([a.mean(), b.mean()])


def plot(cs: CornerSet, dies_y: np.ndarray, out_dir: Path) -> list[Path]:
    """ion.png and vt.png (short_wide geometry)."""
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure

    k = cs.k
    load = np.asarray(cs.loadings)
    mean, std = np.asarray(cs.mean), np.asarray(cs.std)
    grid_y = to_figures(scale_levels(grid_levels(k)), mean, std, load)
    colours = {"TT": "black", "SS": "tab:blue", "FF": "tab:red", "FS": "tab:green",
               "SF": "tab:purple"}
    specs = [("ion.png", "ion_a", 1e6, "ION (uA)"), ("vt.png", "vt_v", 1e3, "VT (mV)")]
    out = []
    for fname, fig_name, scale, unit in specs:
        kx = FIGURE_KEYS.index(figure_key("nmos", PLOT_GEOMETRY, fig_name))
        ky = FIGURE_KEYS.index(figure_key("pmos", PLOT_GEOMETRY, fig_name))
        a, b = dies_y[:, kx] * scale, dies_y[:, ky] * scale
        fig = Figure(figsize=(7, 6), dpi=110)
        FigureCanvasAgg(fig)
        ax = fig.add_subplot()
        ax.scatter(a, b, s=12, c="0.55", label=f"dies (n={len(a)})", zorder=2)
        ell = _ellipse(a, b)
        ax.plot(ell[:, 0], ell[:, 1], "k--", lw=1, label="3-sigma ellipse (bivariate)")
        ax.scatter(grid_y[:, kx] * scale, grid_y[:, ky] * scale, s=18, marker="x",
                   c="tab:orange", alpha=0.8, label=f"3^{k} grid points (radius 3)", zorder=3)
        for c in cs.corners:
            cx, cy = c.figures[FIGURE_KEYS[kx]] * scale, c.figures[FIGURE_KEYS[ky]] * scale
            col = colours.get(c.name, "black")
            ax.scatter([cx], [cy], s=70, c=col, edgecolors="black", zorder=4)
            ax.annotate(f"{c.name}/{c.label}", (cx, cy), xytext=(6, 6),
                        textcoords="offset points", fontsize=10, weight="bold", color=col,
                        zorder=5)
        ax.set_xlabel(f"NMOS {PLOT_GEOMETRY} {unit}")
        ax.set_ylabel(f"PMOS {PLOT_GEOMETRY} {unit}")
        ax.set_title(f"{fig_name}: dies, 3-sigma ellipse and corners "
                     f"(k={k}, name/label)", fontsize=10)
        ax.grid(True, alpha=0.3)
        ax.legend(fontsize=8, loc="best")
        fig.tight_layout()
        path = Path(out_dir) / fname
        fig.savefig(path)
        out.append(path)
    return out


# ------------------------------------------------------------------ the stage
def run(cfg, run_dir: Path) -> CornerSet:
    """Read run_dir/mc/mc.json, write run_dir/corners/{corners.json,variance.txt,*.png}."""
    run_dir = Path(run_dir)
    mc_path = run_dir / "mc" / "mc.json"
    if not mc_path.exists():
        raise CornersError(f"{mc_path} not found: run the mc stage first")
    try:
        mc = load(mc_path, McResult)
    except (ValueError, KeyError, TypeError) as exc:
        raise CornersError(f"{mc_path} is not a readable McResult: {exc}") from None
    y = figure_matrix(mc)
    cs = build(y, cfg.variance_threshold)
    out = run_dir / "corners"
    out.mkdir(parents=True, exist_ok=True)
    (out / "variance.txt").write_text(variance_table(cs, cfg.variance_threshold))
    plot(cs, y, out)
    save(out / "corners.json", cs)
    for n in notes(cs):
        print(f"wacor: corners: note: {n}", file=sys.stderr, flush=True)
    return cs
