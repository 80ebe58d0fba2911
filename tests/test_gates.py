"""Every gate in wacor/core/gates.py, with a case just inside and just past each limit,
on each side and of each kind (relative and absolute); tests/test_limits.py adds the
capacitance gate, the hold slack, the early derate and the radius from below, with the
hair computed from each constant (docs/limits.md lists them all). The accuracy limits
are the specification's (spec/accuracy.toml; tests/test_accuracy_spec.py holds gates.py
to the file): the values below are written out by hand, so a changed file fails here
too. Every cell is held to the same bound: no cell or arc has a wider one."""
import math

import pytest

from wacor.core import gates


def test_radius_inside_and_just_past_both_sides():
    assert gates.radius([3.0, 0.0], "x").ok
    assert gates.radius([3 / math.sqrt(2)] * 2, "x").ok
    assert not gates.radius([3.0 + 2e-9], "x").ok
    assert not gates.radius([3.0 - 2e-9], "x").ok
    assert gates.radius([3.0 + 0.5e-9], "x").ok
    assert not gates.radius([float("nan"), 3.0], "x").ok


@pytest.mark.parametrize("figure", ["ion_a", "beta"])
def test_playback_relative_both_sides(figure):
    key = f"nmos_short_wide_{figure}"
    t = 2.0
    assert gates.playback(key, t, t * 1.0099).ok
    assert gates.playback(key, t, t * 0.9901).ok
    assert not gates.playback(key, t, t * 1.0101).ok
    assert not gates.playback(key, t, t * 0.9899).ok
    assert not gates.playback(key, 0.0, 0.0).ok


def test_playback_vt_absolute_both_sides():
    key = "pmos_long_wide_vt_v"
    assert gates.playback(key, 0.5, 0.5019).ok
    assert gates.playback(key, 0.5, 0.4981).ok
    assert not gates.playback(key, 0.5, 0.5021).ok
    assert not gates.playback(key, 0.5, 0.4979).ok
    # a 2 mV VT error on a small VT must not pass as "relative"
    assert not gates.playback(key, 0.1, 0.1025).ok


@pytest.mark.parametrize("kind,limit", [("extracted", 0.10), ("plain", 0.25)])
def test_kit_median_both_sides(kind, limit):
    inside = [limit * 0.99, -limit * 0.99, 0.0]
    past_hi = [limit * 1.01, limit * 1.01, 0.0]
    past_lo = [-limit * 1.01, -limit * 1.01, 0.0]
    assert gates.kit_median(inside, kind, "arc").ok
    assert not gates.kit_median(past_hi, kind, "arc").ok
    assert not gates.kit_median(past_lo, kind, "arc").ok
    assert not gates.kit_median([], kind, "arc").ok
    assert not gates.kit_median([float("nan")], kind, "arc").ok


@pytest.mark.parametrize("kind,limit", [("extracted", 0.10), ("plain", 0.25)])
def test_kit_median_is_the_same_for_every_cell(kind, limit):
    """The x8 inverter and the flops get the specification's median like any cell: the
    gate takes no cell, and its where is what the caller wrote."""
    for scale, ok in ((1 - 1e-3, True), (1 + 1e-3, False)):
        for sign in (1, -1):
            g = gates.kit_median([sign * limit * scale] * 3, kind, "inv_8")
            assert g.ok is ok and g.limit == pytest.approx(limit) and g.where == "inv_8"
    with pytest.raises(TypeError):
        gates.kit_median([0.0], kind, "inv_8", "sky130_fd_sc_hd__inv_8")


def test_point_relative_bound_both_sides():
    ref = 0.200  # ns: 5 % = 10 ps > 2 ps, the relative bound rules
    assert gates.point(ref * 1.049, ref, "p").ok
    assert gates.point(ref * 0.951, ref, "p").ok
    assert not gates.point(ref * 1.051, ref, "p").ok
    assert not gates.point(ref * 0.949, ref, "p").ok


def test_point_absolute_bound_both_sides():
    ref = 0.020  # ns: 5 % = 1 ps < 2 ps, the absolute bound rules
    assert gates.point(ref + 0.0019, ref, "p").ok
    assert gates.point(ref - 0.0019, ref, "p").ok
    assert not gates.point(ref + 0.0021, ref, "p").ok
    assert not gates.point(ref - 0.0021, ref, "p").ok


def test_point_catches_factor_two_swap_and_nan():
    assert not gates.point(0.4, 0.2, "p").ok
    assert not gates.point(0.1, 0.2, "p").ok
    assert not gates.point(float("nan"), 0.2, "p").ok


def test_path_both_sides():
    assert gates.path(1.099, 1.0, "p").ok
    assert gates.path(0.901, 1.0, "p").ok
    assert not gates.path(1.101, 1.0, "p").ok
    assert not gates.path(0.899, 1.0, "p").ok
    assert not gates.path(1.0, 0.0, "p").ok


def test_zero_count():
    assert gates.zero_count(0, "warnings", "sta").ok
    assert not gates.zero_count(1, "warnings", "sta").ok


def test_require_raises_with_every_miss_listed():
    res = [gates.path(1.2, 1.0, "a"), gates.path(1.0, 1.0, "b"), gates.point(2, 1, "c")]
    with pytest.raises(gates.GateFailure) as exc:
        gates.require(res)
    assert len(exc.value.misses) == 2
    assert "a" in str(exc.value) and "c" in str(exc.value)
    assert gates.require([gates.path(1.0, 1.0, "b")])


def test_interpolated_is_the_point_bound_both_sides_and_terms():
    """The off-grid direct-run check is the point bound for every arc (the former
    class arcs inv_8 A and a21oi_1 B1 included), under its own gate name."""
    ref = 0.200  # ns: 5 % = 10 ps > 2 ps, the relative term rules
    assert gates.interpolated(ref * 1.049, ref, "p").ok
    assert gates.interpolated(ref * 0.951, ref, "p").ok
    assert not gates.interpolated(ref * 1.051, ref, "p").ok
    assert not gates.interpolated(ref * 0.949, ref, "p").ok
    ref = 0.020  # ns: 5 % = 1 ps < 2 ps, the absolute term rules
    assert gates.interpolated(ref + 0.0019, ref, "p").ok
    assert gates.interpolated(ref - 0.0019, ref, "p").ok
    assert not gates.interpolated(ref + 0.0021, ref, "p").ok
    assert not gates.interpolated(ref - 0.0021, ref, "p").ok
    assert not gates.interpolated(float("nan"), ref, "p").ok
    g = gates.interpolated(0.0585, 0.06, "inv_8 A->Y")
    assert g.gate == "interpolated" and g.where == "inv_8 A->Y"
    assert (g.value, g.limit, g.ok) == (gates.point(0.0585, 0.06, "x").value, 1.0, True)
    for gone in ("INTERP_WIDE_ARCS", "INTERP_REL_TOL", "INTERP_ABS_TOL_NS",
                 "wide_interpolation_class", "KIT_MEDIAN_WIDE_CELLS",
                 "KIT_MEDIAN_WIDE_FACTOR", "KIT_MEDIAN_WIDE_PLAIN_CELLS",
                 "CONSTRAINT_MEDIAN_FACTOR_EXTRACTED", "CONSTRAINT_MEDIAN_FACTOR_PLAIN"):
        assert not hasattr(gates, gone), gone


def test_projection_both_sides():
    assert gates.projection([3.0, 0.0], [3.0 + 0.9e-9, 0.0], "SS").ok
    assert gates.projection([3.0, 0.0], [3.0 - 0.9e-9, 0.0], "SS").ok
    assert not gates.projection([3.0, 0.0], [3.0 + 1.1e-9, 0.0], "SS").ok
    assert not gates.projection([3.0, 0.0], [3.0 - 1.1e-9, 0.0], "SS").ok
    assert not gates.projection([3.0], [3.0, 0.0], "SS").ok
    assert not gates.projection([float("nan"), 0.0], [3.0, 0.0], "SS").ok


def test_slack_just_past_zero():
    assert gates.slack(0.0, "setup", "p").ok
    assert gates.slack(1e-6, "hold", "p").ok
    assert not gates.slack(-1e-6, "setup", "p").ok
    assert not gates.slack(float("nan"), "hold", "p").ok


def test_derate_ratio_both_sides():
    assert gates.derate_ratio(1.05 + 0.0009, 1.05, "late", "p").ok
    assert gates.derate_ratio(1.05 - 0.0009, 1.05, "late", "p").ok
    assert not gates.derate_ratio(1.05 + 0.0011, 1.05, "late", "p").ok
    assert not gates.derate_ratio(1.05 - 0.0011, 1.05, "late", "p").ok
    assert not gates.derate_ratio(1.0, 0.95, "early", "p").ok   # derate not applied
    assert not gates.derate_ratio(float("nan"), 0.95, "early", "p").ok


def test_bin_bracket_just_inside_and_just_past():
    """A substituted bin's per-um current outside its neighbours' by at most 1 % passes,
    just past it fails; inside the bracket (0) passes; NaN fails."""
    band = gates.BIN_BRACKET_BAND
    assert band == 0.01
    assert gates.bin_bracket(0.0, "x").ok
    assert gates.bin_bracket(band * (1 - 1e-9), "x").ok
    assert not gates.bin_bracket(band * (1 + 1e-9), "x").ok
    assert not gates.bin_bracket(float("nan"), "x").ok


@pytest.mark.parametrize("kind,limit", [("extracted", 0.10), ("plain", 0.25)])
def test_timing_check_median_just_inside_and_just_past(kind, limit):
    """A flop's timing checks (every point pooled): the specification's median of the
    kind; just inside passes, just past fails, on each side."""
    for sign in (1, -1):
        inside = gates.kit_median_constraints([sign * limit * (1 - 1e-9)] * 3, kind, "x")
        past = gates.kit_median_constraints([sign * limit * (1 + 1e-9)] * 3, kind, "x")
        assert inside.ok and not past.ok and inside.limit == pytest.approx(limit)
