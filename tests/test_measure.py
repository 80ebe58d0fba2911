"""wacor.measure on analytic I-V curves whose figures are known in closed form."""
import numpy as np
import pytest
from scipy.optimize import minimize_scalar

from wacor.stats import measure
from wacor.core import gates

VDS = 0.1
VG = np.arange(0.0, 2.0 + 1e-9, 0.005)   # the cubic stays positive (u < c/d)


def cubic(v0=0.4, c=1e-4, u_peak=0.6123):
    """Id = c u^2 - d u^3 (u = Vg - v0 > 0): gm = 2cu - 3du^2 peaks at u = c/3d."""
    d = c / (3 * u_peak)
    u = np.maximum(VG - v0, 0.0)
    id_ = c * u ** 2 - d * u ** 3
    gm_max = c * c / (3 * d)
    i_pk = c * u_peak ** 2 - d * u_peak ** 3
    v1 = v0 + u_peak - i_pk / gm_max
    return id_, gm_max, v0 + u_peak, v1


def test_cubic_exact():
    id_, gm_max, v_pk, v1 = cubic()
    t = measure.triode(VG, id_, VDS)
    assert t.gm_max == pytest.approx(gm_max, rel=1e-9)
    assert t.beta == pytest.approx(gm_max * 1e6 / VDS, rel=1e-9)
    assert t.vg_at_gm_max == pytest.approx(v_pk, abs=1e-9)
    assert t.v1 == pytest.approx(v1, abs=1e-9)
    assert t.vt_v == pytest.approx(v1 - VDS / 2, abs=1e-9)


def test_smooth_curve_against_dense_reference():
    """Softplus channel charge with mobility degradation: the reference gm peak comes
    from the analytic derivative, maximised by scipy (not from any grid)."""
    k, a, v0, theta = 2e-4, 0.05, 0.55, 0.9
    L = lambda v: a * np.logaddexp(0.0, (v - v0) / a)
    I = lambda v: k * L(v) / (1 + theta * L(v))
    G = lambda v: k / (1 + np.exp(-(v - v0) / a)) / (1 + theta * L(v)) ** 2
    r = minimize_scalar(lambda v: -G(v), bounds=(0.3, 1.5), method="bounded",
                        options={"xatol": 1e-13})
    gm_ref = G(r.x)
    vt_ref = r.x - I(r.x) / gm_ref - VDS / 2
    f = measure.figures(VG, I(VG), VDS, ion=I(1.8))
    # independent computation (the analytic peak, maximised by scipy); what is left is
    # the 5 mV grid's finite differences and parabola, far below the 1 % / 2 mV gate
    assert f["beta"] == pytest.approx(gm_ref * 1e6 / VDS, rel=1e-5)
    assert f["vt_v"] == pytest.approx(vt_ref, abs=1e-6)
    assert f["ion_a"] == pytest.approx(I(1.8), rel=1e-12)


def test_pmos_signs_give_magnitudes():
    id_, *_ = cubic()
    n = measure.figures(VG, id_, VDS, ion=1e-3)
    p = measure.figures(-VG, -id_, -VDS, ion=-1e-3)
    assert p == n


def test_smooth_in_the_parameters():
    """Moving the curve by a fraction of a grid step moves the figures linearly
    (no grid jumps): second differences are tiny."""
    vts = []
    for s in np.linspace(0.0, 0.01, 11):
        id_, *_ = cubic(v0=0.4 + s)
        vts.append(measure.triode(VG, id_, VDS).vt_v)
    d = np.diff(vts)
    assert np.allclose(d, 0.001, atol=1e-9)


def test_half_vds_fault_is_caught():
    """Planted fault: VT without -Vds/2 is 50 mV off an independent reference
    (the closed form), far beyond the 2 mV playback gate."""
    id_, gm_max, v_pk, v1 = cubic()
    reference = v1 - VDS / 2
    good = measure.triode(VG, id_, VDS).vt_v
    bad = measure.triode(VG, id_, VDS, half_vds=False).vt_v
    assert bad - reference == pytest.approx(0.05, abs=1e-9)
    assert gates.playback("nmos_long_wide_vt_v", reference, good).ok
    assert not gates.playback("nmos_long_wide_vt_v", reference, bad).ok


def test_errors():
    id_, *_ = cubic()
    with pytest.raises(measure.MeasureError, match="uniform"):
        measure.triode(VG ** 1.1, id_, VDS)
    with pytest.raises(measure.MeasureError, match="interior maximum"):
        measure.triode(VG[:100], id_[:100], VDS)   # gm still rising at the end
    with pytest.raises(measure.MeasureError, match="ION"):
        measure.figures(VG, id_, VDS, ion=float("nan"))
    bad = id_.copy()
    bad[10] = np.nan
    with pytest.raises(measure.MeasureError, match="non-finite"):
        measure.triode(VG, bad, VDS)
