"""What the `corners` stage shows a reader: variance.txt (the PCA, k and the corners
with both Eq. (4) fractions), notes, and the plots (NMOS vs PMOS short/wide ION and
VT: the dies, the bivariate 3-sigma ellipse, every grid point, each corner marked
name/label)."""
from __future__ import annotations

import math
from pathlib import Path

import numpy as np

from wacor.core.records import FIGURE_KEYS, CornerSet, figure_key
from wacor.stats.corners import (PLOT_GEOMETRY, device_shifts, grid_levels, label_base,
                                 scale_levels, to_figures)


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
    specs = [("ion.png", "ION", 1e6, "ION (µA)"), ("vt.png", "VT", 1e3, "VT (mV)")]
    out = []
    for fname, fig_name, scale, unit in specs:
        fig_key = "ion_a" if fig_name == "ION" else "vt_v"
        kx = FIGURE_KEYS.index(figure_key("nmos", PLOT_GEOMETRY, fig_key))
        ky = FIGURE_KEYS.index(figure_key("pmos", PLOT_GEOMETRY, fig_key))
        a, b = dies_y[:, kx] * scale, dies_y[:, ky] * scale
        fig = Figure(figsize=(7, 6), dpi=110)
        FigureCanvasAgg(fig)
        ax = fig.add_subplot()
        ax.scatter(a, b, s=12, c="0.55", label=f"dies (n={len(a)})", zorder=2)
        ell = _ellipse(a, b)
        ax.plot(ell[:, 0], ell[:, 1], "k--", lw=1, label="3-sigma ellipse (bivariate)")
        ax.scatter(grid_y[:, kx] * scale, grid_y[:, ky] * scale, s=10, marker="x",
                   c="tab:orange", alpha=0.35, label=f"3^{k} grid points (radius 3)", zorder=3)
        for c in cs.corners:
            cx, cy = c.figures[FIGURE_KEYS[kx]] * scale, c.figures[FIGURE_KEYS[ky]] * scale
            col = colours.get(c.name, "black")
            ax.scatter([cx], [cy], s=70, c=col, edgecolors="black", zorder=4)
            ax.annotate(f"{c.name}/{c.label}", (cx, cy), xytext=(6, 6),
                        textcoords="offset points", fontsize=10, weight="bold", color=col,
                        zorder=5)
        geom = PLOT_GEOMETRY.replace("_", "/")
        ax.set_xlabel(f"NMOS {geom} {unit}")
        ax.set_ylabel(f"PMOS {geom} {unit}")
        ax.set_title(f"{geom} {fig_name}, NMOS vs PMOS: dies, 3-sigma ellipse, corners\n"
                     f"(k = {k}; each corner marked name/measured label)", fontsize=10)
        ax.grid(True, alpha=0.3)
        ax.legend(fontsize=8, loc="best")
        fig.tight_layout()
        path = Path(out_dir) / fname
        fig.savefig(path)
        out.append(path)
    return out


def notes(cs: CornerSet) -> list[str]:
    """Facts worth a reader's eye that are not failures: two names that chose the
    same grid point."""
    out = []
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
             f"variance_threshold = {threshold:g}: k_total = {cs.k_total} (total variance), "
             f"k_skew = {cs.k_skew} (variance of z(NMOS) - z(PMOS) short/wide ION)  ->  "
             f"k = {cs.k}", "",
             f"{'comp':>4} {'explained':>10} {'cumulative':>11} {'skew share':>11} "
             f"{'skew cum.':>10}  kept"]
    cum = cum_s = 0.0
    skew = cs.skew_explained_variance or [math.nan] * len(cs.explained_variance)
    for j, (e, sk) in enumerate(zip(cs.explained_variance, skew)):
        cum += e
        cum_s += sk
        lines.append(f"{j + 1:>4} {e:>10.4f} {cum:>11.4f} {sk:>11.4f} {cum_s:>10.4f}  "
                     f"{'*' if j < cs.k else ''}")
    base = label_base(cs)
    lines += ["", "corners (ION shifts against tt's devices, short/wide and short/narrow; "
              "Eq. (4) fraction over all 18 figures and over the rule's figures)",
              f"{'name':<4} {'label':<5} {'eq4 all':>8} {'eq4 rule':>8} {'nmos sw/sn':>16} "
              f"{'pmos sw/sn':>16}  levels  rule"]
    for c in cs.corners:
        n, pm = (device_shifts(c.figures, base, d) for d in ("nmos", "pmos"))
        lines.append(f"{c.name:<4} {c.label:<5} {c.fraction:>8.3f} {c.rule_fraction:>8.3f} "
                     f"{n[0]:>+8.2%}/{n[1]:>+7.2%} {pm[0]:>+8.2%}/{pm[1]:>+7.2%}  "
                     f"{c.levels}  {c.rule}")
    extra = notes(cs)
    if extra:
        lines += ["", "notes"] + [f"- {n}" for n in extra]
    return "\n".join(lines) + "\n"
