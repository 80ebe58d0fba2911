"""The corners stage on synthetic Monte Carlo data (no ngspice, runs in seconds), and
the label gate from simulation (wacor.signoff.refs.devref on model decks, a few ngspice runs)."""
from __future__ import annotations

import copy
import json
import math

import numpy as np
import pytest

from wacor.stats import corners as C
from wacor.stats import corners_report
from wacor.core import gates
from wacor.signoff.refs import devref
from wacor.stats.models import build_model_deck, hook_name
from wacor.core.config import Config
from wacor.core.errors import StageOutputError
from wacor.core.records import (DEVICES, FAST_SIGN, FIGURE_KEYS, Corner, CornerSet, DieFigures,
                           Geometry, McResult, load, save, split_key)

# ------------------------------------------------------------------ fixtures
NOMINAL = {  # rough sky130 magnitudes: ION (A), beta (uA/V^2), VT (V)
    ("nmos", "long_wide", "ion_a"): 1.9e-3, ("nmos", "short_wide", "ion_a"): 4.4e-3,
    ("nmos", "short_narrow", "ion_a"): 2.6e-4, ("pmos", "long_wide", "ion_a"): 5.0e-4,
    ("pmos", "short_wide", "ion_a"): 1.4e-3, ("pmos", "short_narrow", "ion_a"): 6.0e-5,
}


def _nominal(dev, geom, fig):
    if fig == "ion_a":
        return NOMINAL[(dev, geom, fig)]
    if fig == "beta":
        return 2000.0 if dev == "nmos" else 400.0
    return 0.45 if dev == "nmos" else 0.65


def synth_figures(n=100, seed=0, shared=1.0, nmos_only=0.5, pmos_only=0.5,
                  short_cd=0.3, noise=0.1):
    """(n, 18) figures from a few latent factors, in FIGURE_KEYS order.

    Each figure's standardised "speed" is shared*g (tox/CD, moves N and P together)
    + nmos_only*a or pmos_only*b + short_cd*c_dev (short devices only) + noise.
    ION and beta move 5 %/sigma of speed, VT moves -20 mV/sigma.
    """
    rng = np.random.default_rng(seed)
    g, a, b = rng.standard_normal((3, n))
    cd = {"nmos": rng.standard_normal(n), "pmos": rng.standard_normal(n)}
    cols = []
    for key in FIGURE_KEYS:
        dev, geom, fig = split_key(key)
        speed = shared * g + (nmos_only * a if dev == "nmos" else pmos_only * b)
        if geom.startswith("short"):
            speed = speed + short_cd * cd[dev]
        speed = speed + noise * rng.standard_normal(n)
        nom = _nominal(dev, geom, fig)
        if fig == "vt_v":
            cols.append(nom - 0.02 * speed)
        else:
            cols.append(nom * (1 + 0.05 * speed))
    return np.column_stack(cols)


def synth_mc(y, seed=0):
    geo = {d: {g: Geometry(g, w, l) for g, w, l in
               (("long_wide", 7.0, 8.0), ("short_wide", 7.0, 0.15),
                ("short_narrow", 0.42, 0.15))} for d in DEVICES}
    dies = [DieFigures(die=i, stat_values={}, figures=dict(zip(FIGURE_KEYS, map(float, row))))
            for i, row in enumerate(y)]
    nominal = dict(zip(FIGURE_KEYS, map(float, y.mean(axis=0))))
    return McResult(kit="synthetic", n_dies=len(y), seed=seed, geometries=geo,
                    vds_lin_v=0.1, vdd_v=1.8, temp_c=25.0, nominal=nominal, dies=dies)


@pytest.fixture(scope="module")
def skewed():
    """Strong device-specific factors, so real FS/SF skews exist."""
    y = synth_figures(n=150, seed=3, shared=0.6, nmos_only=1.0, pmos_only=1.0)
    return y, C.build(y, 0.90)


@pytest.fixture(scope="module")
def shared():
    """A strong shared factor (as in the kit: tox/CD move N and P together)."""
    y = synth_figures(n=100, seed=1, shared=1.5, nmos_only=0.4, pmos_only=0.4)
    return y, C.build(y, 0.90)


def _by_name(cs):
    return {c.name: c for c in cs.corners}


# ------------------------------------------------------------- radius gate
@pytest.mark.parametrize("k", [1, 2, 3, 4, 5, 6])
def test_every_grid_point_at_radius_3(k):
    levels = C.grid_levels(k)
    assert len(levels) == 3 ** k
    xs = C.scale_levels(levels)
    for lv, x in zip(levels, xs):
        if not lv.any():
            assert not x.any()
            continue
        r = gates.radius(x.tolist(), str(lv))
        assert r.ok, r
        assert abs(r.value - 3.0) <= 1e-9
        nz = x[lv != 0]
        assert np.allclose(np.abs(nz), math.sqrt(9 / len(nz)))
        assert np.array_equal(np.sign(x), lv)


@pytest.mark.parametrize("delta", [+2e-9, -2e-9])
def test_corner_just_past_radius_limit_fails(skewed, delta):
    _, cs = skewed
    assert all(r.ok for r in C.check_radii(cs))
    bad = copy.deepcopy(cs)
    ff = _by_name(bad)["FF"]
    x = np.asarray(ff.x)
    ff.x = (x * (3.0 + delta) / np.linalg.norm(x)).tolist()
    results = {r.where: r for r in C.check_radii(bad)}
    assert not results["corner FF"].ok
    assert abs(results["corner FF"].value - (3 + delta)) < 1e-12
    with pytest.raises(gates.GateFailure):
        gates.require(C.check_radii(bad))
    ff.x = (x * (3.0 + delta / 4) / np.linalg.norm(x)).tolist()   # inside the limit
    assert all(r.ok for r in C.check_radii(bad))


def test_tt_is_origin_and_exempt_from_radius_gate(skewed):
    _, cs = skewed
    tt = _by_name(cs)["TT"]
    assert tt.levels == [0] * cs.k and tt.x == [0.0] * cs.k and tt.radius == 0.0
    assert [tt.figures[k] for k in FIGURE_KEYS] == cs.mean
    assert tt.label == "TT"
    assert "corner TT" not in {r.where for r in C.check_radii(cs)}


# ---------------------------------------------------- projection from figures
def test_projection_passes_on_a_real_build(skewed, shared):
    for _, cs in (skewed, shared):
        res = C.check_projection(cs)
        skewed_names = [c.name for c in cs.corners if c.name != "TT"]
        assert len(res) == 2 * len(skewed_names)
        assert all(r.ok for r in res), [str(r) for r in res if not r.ok]
        for c in cs.corners:
            x = C.project_back(cs, c.figures)
            assert np.max(np.abs(np.subtract(x, c.x))) < 1e-12
            if c.name != "TT":
                assert abs(np.linalg.norm(x) - 3.0) < 1e-12


def test_projection_fails_on_scaled_loadings(skewed):
    """Loadings 0.1 % too large: every stored |x| is still 3 (check_radii passes),
    but the figures project back to |x| = 3/1.001."""
    _, cs = skewed
    bad = copy.deepcopy(cs)
    bad.loadings = (np.asarray(cs.loadings) * 1.001).tolist()
    assert all(r.ok for r in C.check_radii(bad))                 # blind to it
    res = C.check_projection(bad)
    assert res and not any(r.ok for r in res)                    # radius and equality
    radii = [r for r in res if r.gate == "radius"]
    assert all(abs(r.value - 3.0 / 1.001) < 1e-9 for r in radii)
    with pytest.raises(gates.GateFailure):
        gates.require(res)


@pytest.mark.parametrize("key", FIGURE_KEYS)
def test_projection_fails_when_a_figure_moves_one_sigma(skewed, key):
    _, cs = skewed
    bad = copy.deepcopy(cs)
    ff = _by_name(bad)["FF"]
    ff.figures[key] += cs.std[FIGURE_KEYS.index(key)]
    res = C.check_projection(bad)
    misses = {r.where for r in res if not r.ok}
    assert "corner FF (projected back vs stored x)" in misses
    assert all(w.startswith("corner FF") for w in misses)        # the others untouched
    assert all(r.ok for r in C.check_radii(bad))                 # blind to it


@pytest.mark.parametrize("delta,ok", [(0.99e-9, True), (-0.99e-9, True),
                                      (1.01e-9, False), (-1.01e-9, False)])
def test_projection_gate_just_past_limit(skewed, delta, ok):
    assert gates.projection([1.0, 2.0 + delta], [1.0, 2.0], "x").ok is ok
    _, cs = skewed
    bad = copy.deepcopy(cs)
    sf = _by_name(bad)["SF"]
    sf.x = [sf.x[0] + delta] + sf.x[1:]
    res = {r.where: r for r in C.check_projection(bad)}
    assert res["corner SF (projected back vs stored x)"].ok is ok
    assert res["corner SF (projected back from its figures)"].ok   # from figures


def test_projection_gate_malformed():
    assert not gates.projection([1.0], [1.0, 2.0], "x").ok
    assert not gates.projection([float("nan"), 2.0], [1.0, 2.0], "x").ok
    cs = CornerSet(k=1, explained_variance=[1.0], corners=[
        Corner(name="FF", label="FF", levels=[1], x=[3.0], radius=3.0,
                 figures={k: 1.0 for k in FIGURE_KEYS})])
    res = C.check_projection(cs)                   # no mean/std/loadings: a miss
    assert len(res) == 1 and not res[0].ok and "loadings" in res[0].where


# -------------------------------------------------------------- k selection
def test_select_k_at_threshold_boundary():
    ev = [0.5, 0.25, 0.125, 0.0625, 0.0625]     # exact in binary: cum 0.5 .75 .875 .9375 1
    assert C.select_k(ev, 0.875) == 3           # exactly at the boundary: kept
    assert C.select_k(ev, 0.875 - 1e-9) == 3    # just below
    assert C.select_k(ev, 0.875 + 1e-9) == 4    # just above
    assert C.select_k(ev, 1.0) == 5
    assert C.select_k(ev, 0.1) == 1
    with pytest.raises(C.CornersError):
        C.select_k(ev, 0.0)


def test_select_k_on_pca_boundary():
    y = synth_figures(n=80, seed=5)
    ev = C.pca(y).explained
    cum = np.cumsum(ev)
    for j in range(3):
        assert C.build(y, float(cum[j]) - 1e-7).k_total == j + 1
        assert C.build(y, float(cum[j]) + 1e-7).k_total == j + 2


def test_k_skew_on_its_boundary_and_k_is_the_larger():
    y = synth_figures(n=80, seed=5)
    p = C.pca(y)
    cum = np.cumsum(C.skew_explained(p))
    for j in range(3):
        for t, inside in ((float(cum[j]) - 1e-7, True), (float(cum[j]) + 1e-7, False)):
            k, k_total, k_skew = C.choose_k(p, t)
            assert (k_skew == j + 1) == inside and k_skew >= j + 1
            assert k == max(k_total, k_skew) and k_total == C.select_k(p.explained, t)


def test_skew_share_is_the_kept_variance_of_the_mismatch():
    """Independently of the eigen-share formula: project the dies' standardised figures
    onto the first k components and take the variance of the mismatch there (NMOS minus
    PMOS ION, each the mean of short/wide and short/narrow), against its variance in full."""
    y = synth_figures(n=120, seed=4, shared=1.0, nmos_only=0.4, pmos_only=0.4)
    p = C.pca(y)
    z = (y - p.mean) / p.std

    def mismatch(zz):
        col = {k: zz[:, FIGURE_KEYS.index(k)] for k in FIGURE_KEYS}
        return ((col["nmos_short_wide_ion_a"] + col["nmos_short_narrow_ion_a"]) / 2
                - (col["pmos_short_wide_ion_a"] + col["pmos_short_narrow_ion_a"]) / 2)
    full = np.var(mismatch(z), ddof=1)
    cum = np.cumsum(C.skew_explained(p))
    for k in (1, 3, 6, 18):
        zk = z @ p.vectors[:, :k] @ p.vectors[:, :k].T
        assert np.var(mismatch(zk), ddof=1) / full == pytest.approx(cum[k - 1], abs=1e-9)


def test_k_beyond_grid_cap_is_a_clear_error():
    y = synth_figures(n=80, seed=5)
    with pytest.raises(C.CornersError, match="3\\^k grid"):
        C.build(y, 1.0)


# ------------------------------------------------------------------- PCA map
def test_pca_loadings_in_sigma_units():
    y = synth_figures(n=60, seed=2)
    p = C.pca(y)
    assert abs(p.explained.sum() - 1) < 1e-12
    assert np.all(np.diff(p.eigenvalues) <= 1e-12)
    full = C.loadings(p, len(FIGURE_KEYS))
    z = (y - p.mean) / p.std
    assert np.allclose(full.T @ full, np.corrcoef(z.T), atol=1e-10)
    s = C.fast_sign_vector()
    assert s @ p.vectors[:, 0] > 0          # component 1, level +1 = faster


def test_mapping_back_from_origin_gives_mean(shared):
    y, cs = shared
    got = C.to_figures(np.zeros(cs.k), np.asarray(cs.mean), np.asarray(cs.std),
                       np.asarray(cs.loadings))
    assert np.array_equal(got, np.asarray(cs.mean))
    assert np.allclose(cs.mean, y.mean(axis=0))


def test_corner_figures_are_the_reconstruction(shared):
    _, cs = shared
    for c in cs.corners:
        want = C.to_figures(np.asarray(c.x), np.asarray(cs.mean), np.asarray(cs.std),
                            np.asarray(cs.loadings))
        assert np.allclose([c.figures[k] for k in FIGURE_KEYS], want, rtol=1e-14)
        if c.name != "TT":
            assert np.allclose(c.x, C.scale_levels(np.array([c.levels]))[0])


# -------------------------------------------------------------------- Eq. 4
def _hand_dies():
    """Corner at 1.0 in every figure; five dies around it."""
    s = C.fast_sign_vector()
    nmos = np.array([k.startswith("nmos") for k in FIGURE_KEYS])
    corner = np.ones(18)
    slower = 1 - 0.1 * s                    # ion/beta 0.9, vt 1.1
    faster = 1 + 0.1 * s
    d0 = slower.copy()                      # slower everywhere      -> FF
    d1 = slower.copy(); d1[2] = 0.9         # one VT faster          -> none
    d2 = slower.copy(); d2[0] = 1.0         # one figure equal (strict) -> none
    d3 = faster.copy()                      # faster everywhere      -> SS
    d4 = np.where(nmos, slower, faster)     # N slower, P faster     -> FS
    d5 = np.where(nmos, slower, faster); d5[-1] = 1.1   # one PMOS VT slower -> none
    return corner, np.vstack([d0, d1, d2, d3, d4, d5])


@pytest.mark.parametrize("name,count", [("FF", 1), ("SS", 1), ("FS", 1), ("SF", 0)])
def test_eq4_fraction_by_hand(name, count):
    corner, dies = _hand_dies()
    assert C.eq4_counts(corner, dies, C.direction(name))[0] == count
    assert C.eq4_fraction(corner, dies, C.direction(name))[0] == pytest.approx(count / 6)


def test_eq4_sf_by_hand():
    corner, dies = _hand_dies()
    nmos = np.array([k.startswith("nmos") for k in FIGURE_KEYS])
    s = C.fast_sign_vector()
    sf_die = np.where(nmos, 1 + 0.1 * s, 1 - 0.1 * s)      # N faster, P slower
    assert C.eq4_counts(corner, np.vstack([dies, sf_die]), C.direction("SF"))[0] == 1


def test_directions():
    s = C.fast_sign_vector()
    assert [s[FIGURE_KEYS.index(f"nmos_short_wide_{f}")] for f in ("ion_a", "beta", "vt_v")] \
        == [FAST_SIGN["ion_a"], FAST_SIGN["beta"], FAST_SIGN["vt_v"]] == [1, 1, -1]
    fs = C.direction("FS")
    assert fs[FIGURE_KEYS.index("nmos_short_wide_ion_a")] == 1
    assert fs[FIGURE_KEYS.index("pmos_short_wide_ion_a")] == -1
    assert np.array_equal(C.direction("SF"), -fs)
    assert np.array_equal(C.direction("SS"), -C.direction("FF"))


# ---------------------------------------------------------------- tie-break
def test_tie_break_eq3_then_lex():
    """All candidates bound no die; Eq. (3) decides; equal Eq. (3) falls to levels."""
    levels = np.array([[0, 0], [1, 0], [-1, 0], [0, 1], [0, -1]])
    s = C.fast_sign_vector()
    z = np.vstack([np.zeros(18), 0.5 * s, -0.5 * s, 0.8 * s, 0.8 * s])
    y = z                                   # units do not matter for the rule
    dies = np.vstack([np.full(18, 100.0), np.full(18, -100.0)])  # bound by nothing
    i, frac, rule = C.choose("FF", levels, y, z, dies)
    assert frac == 0.0
    assert rule.startswith("eq4-tie:eq3 (4 points at fraction 0)")
    assert rule.endswith(":lex (2 points at eq3 0.8)")
    assert list(levels[i]) == [0, -1]       # lexicographically smallest of the two
    i, _, rule = C.choose("SS", levels, y, z, dies)
    assert list(levels[i]) == [-1, 0] and rule == "eq4-tie:eq3 (4 points at fraction 0)"
    # the origin is never a candidate, even when it would win both rules
    z0 = z.copy()
    z0[0] = 9 * s
    i, _, _ = C.choose("FF", levels, z0, z0, np.vstack([dies, np.zeros(18)]))
    assert i != 0 and list(levels[i]) == [0, -1]


def test_tie_break_only_among_eq4_leaders():
    levels = np.array([[0], [1], [-1]])
    s = C.fast_sign_vector()
    z = np.vstack([np.zeros(18), 0.5 * s, 2.0 * s])
    y = np.vstack([np.zeros(18), 0.5 * s, -2.0 * s])  # row 2 bounds nothing in y
    dies = np.vstack([-s])                            # a die slower than row 1
    i, frac, rule = C.choose("FF", levels, y, z, dies)
    assert i == 1 and frac == 1.0 and rule == "eq4"   # Eq. 4 first, despite Eq. 3


def test_tie_break_deterministic_on_real_sized_data(shared):
    y, cs = shared
    again = C.build(y.copy(), 0.90)
    perm = C.build(y[np.random.default_rng(0).permutation(len(y))], 0.90)
    for a, b, c in zip(cs.corners, again.corners, perm.corners):
        assert (a.name, a.levels, a.rule, a.label) == (b.name, b.levels, b.rule, b.label)
        assert (a.name, a.levels, a.label) == (c.name, c.levels, c.label)
        assert a.fraction == c.fraction


# -------------------------------------------------------------------- labels
def _figs(n_shift, p_shift, narrow=None):
    """Figures moved on both short geometries (narrow: other (n, p) shifts for
    short/narrow), and the base they are measured against."""
    mean = {k: 1.0 for k in FIGURE_KEYS}
    figs = dict(mean)
    n2, p2 = narrow if narrow is not None else (n_shift, p_shift)
    figs["nmos_short_wide_ion_a"], figs["nmos_short_narrow_ion_a"] = 1.0 + n_shift, 1.0 + n2
    figs["pmos_short_wide_ion_a"], figs["pmos_short_narrow_ion_a"] = 1.0 + p_shift, 1.0 + p2
    return figs, mean


@pytest.mark.parametrize("n,p,label", [
    (0.01, -0.01, "FS"), (-0.01, 0.01, "SF"), (0.02, 0.03, "FF"), (-0.2, -0.1, "SS"),
    # just inside and just past the +-0.5 % band, on each side, for each device
    (0.00499, -0.00499, "TT"), (0.00501, 0.00499, "FT"), (-0.00499, -0.00501, "TS"),
    (-0.00501, 0.00501, "SF"), (0.00499, 0.00501, "TF"), (-0.00501, -0.00499, "ST"),
])
def test_label_from_short_wide_ion(n, p, label):
    assert C.label_of(*_figs(n, p)) == label


def test_label_ignores_other_figures():
    figs, mean = _figs(0.02, -0.02)
    for k in FIGURE_KEYS:
        if not k.endswith("_ion_a") or "long_wide" in k:
            figs[k] = 0.5                          # everything else "slow"
    assert C.label_of(figs, mean) == "FS"


@pytest.mark.parametrize("narrow,label", [
    ((0.02, -0.02), "FS"),          # both short geometries agree: a skew
    ((0.00499, -0.02), "TS"),       # NMOS short/narrow inside the band: NMOS is T
    ((0.02, 0.00499), "FT"),        # PMOS short/narrow inside the band: PMOS is T
    ((-0.09, -0.02), "TS"),         # NMOS fast on wide, slow on narrow: T, not F
])
def test_label_needs_both_short_geometries(narrow, label):
    """The measured reason (hold-out seed 2): a point whose PMOS short/wide ION was up
    while short/narrow was down 9 % gave cells slower than tt on the PMOS edge."""
    figs, base = _figs(0.02, -0.02, narrow=narrow)
    assert C.label_of(figs, base) == label


def test_labels_are_measured_against_tt_not_the_mean(skewed):
    """label_base is the tt library's own devices (CornerSet.nominal) when the set has
    it: the same figures labelled against another base change label."""
    _, cs = skewed
    c = next(x for x in cs.corners if x.name == "FS")
    moved = copy.deepcopy(cs)
    # a tt whose devices are 50 % faster than the dies' mean: every corner is slower
    moved.nominal = [m * 1.5 if k.endswith("_ion_a") else m
                     for k, m in zip(FIGURE_KEYS, cs.mean)]
    assert C.label_of(c.figures, C.label_base(cs)) == "FS"
    assert C.label_of(c.figures, C.label_base(moved)) == "SS"


def test_labels_come_from_figures_not_names(skewed):
    _, cs = skewed
    for c in cs.corners:
        assert c.label == C.label_of(c.figures, dict(zip(FIGURE_KEYS, cs.mean)))
    by = _by_name(cs)
    # on data with strong device-only factors every corner measures as its name
    assert {n: by[n].label for n in by} == {n: n for n in by}
    assert all(r.ok for r in C.check_labels(cs))


def test_planted_swapped_skew_label_is_caught(skewed):
    _, cs = skewed
    planted = copy.deepcopy(cs)
    by = _by_name(planted)
    by["FS"].label, by["SF"].label = by["SF"].label, by["FS"].label    # the fault
    results = C.check_labels(planted)              # must not raise: values are the catch
    misses = {r.where: r for r in results if not r.ok}
    assert set(misses) == {"FS nmos (labelled S)", "FS pmos (labelled F)",
                           "SF nmos (labelled F)", "SF pmos (labelled S)"}
    # each miss is a value on the wrong side of nominal for the letter it carries
    assert misses["FS nmos (labelled S)"].value > C.LABEL_BAND
    assert misses["FS pmos (labelled F)"].value < -C.LABEL_BAND
    assert misses["SF nmos (labelled F)"].value < -C.LABEL_BAND
    assert misses["SF pmos (labelled S)"].value > C.LABEL_BAND
    with pytest.raises(gates.GateFailure) as exc:
        gates.require(results)
    assert "label FS nmos" in str(exc.value)
    assert all(r.ok for r in C.check_labels(cs))   # the original is untouched


# -------------------------------------------------- labels from simulation
# Stand-ins for fitted corner models: model decks written by models.build_model_deck
# with nine-parameter hook shifts, exactly as the fit stage writes
# fit/models/<corner>/models.lib.sp; mobility +-10 % makes one device type fast and
# the other slow.
SKEW_SHIFTS = {"FS": {"nmos": 0.10, "pmos": -0.10}, "SF": {"nmos": -0.10, "pmos": 0.10}}


@pytest.fixture(scope="module")
def simulated(kit, tmp_path_factory):
    """devref figures of the nominal deck and of an FS and an SF model deck, and a
    CornerSet (mean = nominal) whose stored corners carry those figures."""
    d = tmp_path_factory.mktemp("label_sim")
    figs = {"TT": devref.figures(kit, build_model_deck(kit, d / "tt").path, d / "run_tt")}
    for name, s in SKEW_SHIFTS.items():
        deck = build_model_deck(kit, d / name,
                                shifts={dev: {"u0": v} for dev, v in s.items()})
        assert hook_name("nmos", "u0") in deck.hooks
        figs[name] = devref.figures(kit, deck.path, d / f"run_{name}")
    mean = [figs["TT"][k] for k in FIGURE_KEYS]
    corners = [Corner(name=n, label=n, levels=[0], x=[0.0], radius=0.0, figures=dict(f))
               for n, f in figs.items()]
    cs = CornerSet(k=1, explained_variance=[1.0], corners=corners, mean=mean,
                   std=[1.0] * len(FIGURE_KEYS), loadings=[[1.0] * len(FIGURE_KEYS)])
    return figs, cs


def test_label_from_simulation_passes_for_correct_corners(simulated):
    figs, cs = simulated
    for name in ("TT", "FS", "SF"):
        res = C.check_labels_from(cs, name, figs[name])
        assert len(res) == 2 and all(r.ok for r in res), [str(r) for r in res]
    by = _by_name(cs)
    # the skews are far outside the band: the check has something to see
    assert C.device_shift(figs["FS"], dict(zip(FIGURE_KEYS, cs.mean)), "nmos") > 4 * C.LABEL_BAND
    assert C.device_shift(figs["FS"], dict(zip(FIGURE_KEYS, cs.mean)), "pmos") < -4 * C.LABEL_BAND
    assert by["FS"].label == "FS" and by["SF"].label == "SF"


def test_planted_fs_sf_swap_caught_from_simulation(simulated):
    """FS and SF labels swapped in the stored set, and the stored figures swapped with
    them so that the stored-figure check agrees (check_labels is blind): the label
    recomputed from each corner's simulated models misses on both devices."""
    figs, cs = simulated
    planted = copy.deepcopy(cs)
    by = _by_name(planted)
    by["FS"].label, by["SF"].label = "SF", "FS"
    by["FS"].figures, by["SF"].figures = dict(figs["SF"]), dict(figs["FS"])
    assert all(r.ok for r in C.check_labels(planted))            # blind to it
    for name, wrong in (("FS", "SF"), ("SF", "FS")):
        res = C.check_labels_from(planted, name, figs[name])
        assert not any(r.ok for r in res), [str(r) for r in res]
        assert {r.where for r in res} == {f"{name} nmos (labelled {wrong[0]}, from simulation)",
                                          f"{name} pmos (labelled {wrong[1]}, from simulation)"}
        with pytest.raises(gates.GateFailure, match=f"label_simulated {name} nmos"):
            gates.require(res)
    # the label-only swap is caught the same way
    only = copy.deepcopy(cs)
    b2 = _by_name(only)
    b2["FS"].label, b2["SF"].label = "SF", "FS"
    assert not any(r.ok for r in C.check_labels_from(only, "FS", figs["FS"]))
    assert not any(r.ok for r in C.check_labels_from(only, "SF", figs["SF"]))
    with pytest.raises(C.CornersError):
        C.check_labels_from(cs, "XX", figs["FS"])
    missing = {k: v for k, v in figs["FS"].items() if k != "pmos_short_wide_ion_a"}
    assert not all(r.ok for r in C.check_labels_from(cs, "FS", missing))


# ---------------------------------------------------- corners on synthetic data
def test_shared_factor_ss_slow_ff_fast_everywhere(shared):
    y, cs = shared
    s = C.fast_sign_vector()
    mean = np.asarray(cs.mean)
    by = _by_name(cs)
    ff = np.array([by["FF"].figures[k] for k in FIGURE_KEYS])
    ss = np.array([by["SS"].figures[k] for k in FIGURE_KEYS])
    assert np.all(s * (ff - mean) > 0), "FF must be faster than the mean in every figure"
    assert np.all(s * (ss - mean) < 0), "SS must be slower than the mean in every figure"
    assert by["FF"].label == "FF" and by["SS"].label == "SS"
    # independent computation: each bounds more dies than the mean itself would
    for name in ("FF", "SS"):
        assert by[name].fraction > _share_bounded(y, cs.mean, name), name
    assert by["FF"].rule.startswith("eq4") and by["SS"].rule.startswith("eq4")


def _share_bounded(y, point, name, keys=FIGURE_KEYS) -> float:
    """The share of the dies (rows of y) slower than `point` in the sense of corner
    `name` on every figure of `keys` (Eq. 4 counted directly)."""
    cols = [FIGURE_KEYS.index(k) for k in keys]
    d = C.direction(name)[cols]
    return float(np.mean(np.all(y[:, cols] * d < np.asarray(point)[cols] * d, axis=1)))


def test_skew_corners_move_devices_apart(skewed):
    y, cs = skewed
    by = _by_name(cs)
    mean = dict(zip(FIGURE_KEYS, cs.mean))
    # apart by more than the label band (spec: +-0.5 % of the mean short/wide ION),
    # each device its named way
    band = 0.005
    assert C.device_shift(by["FS"].figures, mean, "nmos") > band
    assert C.device_shift(by["FS"].figures, mean, "pmos") < -band
    assert C.device_shift(by["SF"].figures, mean, "nmos") < -band
    assert C.device_shift(by["SF"].figures, mean, "pmos") > band
    # independent computation: each bounds more dies (Eq. 4 over its rule's pair) than
    # the mean itself would, by a count over the dies
    for name in ("FS", "SF"):
        assert by[name].rule_fraction > _share_bounded(y, cs.mean, name,
                                                       by[name].rule_figures), name
    assert by["FS"].rule_figures == list(C.SKEW_FIGURES) == by["SF"].rule_figures


def test_fractions_recomputed(skewed):
    """Both fractions by a direct count over the dies, and the rule's maximum among
    its candidates (all non-origin points for FF/SS, the skew points for FS/SF)."""
    y, cs = skewed
    lv = C.grid_levels(cs.k)
    ys = C.to_figures(C.scale_levels(lv), np.asarray(cs.mean), np.asarray(cs.std),
                      np.asarray(cs.loadings))
    mean = dict(zip(FIGURE_KEYS, cs.mean))
    for c in cs.corners:
        if c.name == "TT":
            continue
        d = C.direction(c.name)
        fy = np.array([c.figures[k] for k in FIGURE_KEYS])
        assert np.mean(np.all(y * d < fy * d, axis=1)) == c.fraction
        cols = [FIGURE_KEYS.index(k) for k in c.rule_figures]
        assert np.mean(np.all(y[:, cols] * d[cols] < fy[cols] * d[cols], axis=1)) \
            == c.rule_fraction
        ok = [i for i in range(1, len(lv)) if c.name not in ("FS", "SF")
              or C.label_of(dict(zip(FIGURE_KEYS, ys[i])), mean) == c.name]
        best = max(np.mean(np.all(y[:, cols] * d[cols] < ys[i, cols] * d[cols], axis=1))
                   for i in ok)
        assert best == pytest.approx(c.rule_fraction)


# --------------------------------------------------------------- the stage
def test_run_writes_everything(tmp_path):
    y = synth_figures(n=60, seed=7)
    save(tmp_path / "mc" / "mc.json", synth_mc(y))
    cs = C.run(Config(), tmp_path)
    out = tmp_path / "corners"
    for f in ("ion.png", "vt.png"):           # spec: a PNG file's 8-byte signature
        assert (out / f).read_bytes()[:8] == b"\x89PNG\r\n\x1a\n", f
    data = json.loads((out / "corners.json").read_text())
    assert {"k", "explained_variance", "corners"} <= set(data)       # committed sample form
    for c in data["corners"]:
        assert {"name", "label", "levels", "x", "radius", "figures"} <= set(c)
        assert set(c["figures"]) == set(FIGURE_KEYS)
    assert [c["name"] for c in data["corners"]] == list(C.CORNER_NAMES)
    back = load(out / "corners.json", CornerSet)
    assert back == cs
    assert all(r.ok for r in C.check_radii(back)) and all(r.ok for r in C.check_labels(back))
    txt = (out / "variance.txt").read_text()
    assert f"k = {cs.k}" in txt and "cumulative" in txt


def test_run_missing_mc(tmp_path):
    with pytest.raises(C.CornersError, match="mc.json not found"):
        C.run(Config(), tmp_path)


def _mc_with(tmp_path, y):
    save(tmp_path / "mc" / "mc.json", synth_mc(y))
    return tmp_path


def test_run_fewer_dies_than_figures(tmp_path):
    with pytest.raises(C.CornersError, match="fewer than the 18 figures"):
        C.run(Config(), _mc_with(tmp_path, synth_figures(n=17)))


def test_run_nan(tmp_path):
    y = synth_figures(n=40)
    y[5, 3] = np.nan
    with pytest.raises(C.CornersError, match="die 5 figure nmos_short_wide_ion_a"):
        C.run(Config(), _mc_with(tmp_path, y))


def test_run_zero_variance(tmp_path):
    y = synth_figures(n=40)
    y[:, FIGURE_KEYS.index("pmos_long_wide_vt_v")] = 0.65
    with pytest.raises(C.CornersError, match="zero-variance.*pmos_long_wide_vt_v"):
        C.run(Config(), _mc_with(tmp_path, y))


def test_run_missing_figure(tmp_path):
    mc = synth_mc(synth_figures(n=40))
    del mc.dies[2].figures["nmos_long_wide_beta"]
    save(tmp_path / "mc" / "mc.json", mc)
    with pytest.raises(C.CornersError, match="die 2 lacks"):
        C.run(Config(), tmp_path)


def test_run_unreadable(tmp_path):
    (tmp_path / "mc").mkdir()
    (tmp_path / "mc" / "mc.json").write_text("{not json")
    with pytest.raises(StageOutputError, match=r"mc\.json cannot be read .*wacor mc --force"):
        C.run(Config(), tmp_path)


def test_no_skew_on_the_grid_is_a_named_error():
    """NMOS and PMOS moving almost as one: no grid point moves them apart by the label
    band, so corners stops naming the skew instead of writing a corner that is none."""
    # device-only factors 75x smaller than the shared one: at radius 3 they move one
    # device's ION by ~0.3 %, inside the label band, so no point is a skew
    y = synth_figures(n=100, seed=1, shared=1.5, nmos_only=0.02, pmos_only=0.02,
                      short_cd=0.0, noise=0.0)
    p = C.pca(y)
    k, k_total, k_skew = C.choose_k(p, 0.90)
    assert k_total == 1 and k_skew in (2, 3)     # the mismatch is kept; it is just small
    with pytest.raises(C.CornersError, match=r"no point of the 3\^\d+ grid measures as FS"):
        C.build(y, 0.90)


def test_named_corner_that_measures_otherwise_is_a_named_error(skewed):
    _, cs = skewed
    bad = copy.deepcopy(cs)
    ss = _by_name(bad)["SS"]
    ss.label = "ST"
    with pytest.raises(C.CornersError, match=r"corner SS .* measures as ST"):
        C.require_named_labels(bad)
    C.require_named_labels(cs)                   # the real set passes


def test_notes_flag_shared_grid_points(skewed):
    _, cs = skewed
    dup = copy.deepcopy(cs)
    by = _by_name(dup)
    by["SF"].levels = list(by["FS"].levels)
    assert any("FS and SF are the same grid point" in n for n in corners_report.notes(dup))
    assert "notes" in corners_report.variance_table(dup, 0.90)
    assert not corners_report.notes(cs)


def test_eq3_weighs_ion_only():
    """Among Eq. 4-tied points, better ION beats better VT/beta."""
    w = C.eq3_weights()
    # README: equal weights on the six standardised ION figures, none on the others
    assert list(w) == pytest.approx([1 / 6 if k.endswith("_ion_a") else 0.0
                                     for k in FIGURE_KEYS])
    ion = np.array([k.endswith("_ion_a") for k in FIGURE_KEYS])
    s = C.fast_sign_vector()
    levels = np.array([[0, 0], [1, 0], [0, 1]])
    z = np.vstack([np.zeros(18), np.where(ion, 0.2, 3.0) * s, np.where(ion, 0.4, -3.0) * s])
    dies = np.vstack([np.full(18, 100.0), np.full(18, -100.0)])
    i, _, rule = C.choose("FF", levels, z, z, dies)
    assert list(levels[i]) == [0, 1] and rule.startswith("eq4-tie:eq3")
    # FS: NMOS ION up, PMOS ION down wins
    nmos = np.array([k.startswith("nmos") for k in FIGURE_KEYS])
    z = np.vstack([np.zeros(18), np.where(ion & nmos, 1.0, 0.0) + np.where(ion & ~nmos, -0.5, 0.0),
                   np.where(ion & nmos, 0.5, 0.0) + np.where(ion & ~nmos, -1.5, 0.0)])
    y = 1.0 + 0.1 * z                        # figures; the dies' mean is 1
    i, _, rule = C.choose("FS", levels, y, z, dies + 1.0, base=np.ones(18))
    assert list(levels[i]) == [0, 1] and "tie:eq3" in rule
    # row 1 moves only NMOS: not a skew, so never an FS candidate, however it scores
    y1 = 1.0 + 0.1 * np.vstack([np.zeros(18), np.where(ion & nmos, 9.0, 0.0), z[2]])
    i, _, rule = C.choose("FS", levels, y1, z, dies + 1.0, base=np.ones(18))
    assert list(levels[i]) == [0, 1] and rule.startswith("eq4[short ION, both geometries] of 1 FS")
    with pytest.raises(C.CornersError, match="needs the labels' base"):
        C.choose("FS", levels, y, z, dies)
