"""wacor.signoff.refs.devref: the independent device-figure reference (deck wacor/signoff/refs/decks/iv_ref.sp).

It must share no code with the Monte Carlo evaluator (mc.py + measure.py), agree
with it tightly on a correct evaluator, and so catch a fault planted in measure.py
that a playback through mc.simulate_figures could not see."""
import ast
import re
from pathlib import Path

import pytest

from wacor.stats import mc, measure
from wacor.core import gates
from wacor.signoff.refs import devref
from wacor.stats.models import build_model_deck
from wacor.core.records import FIGURE_KEYS, Geometry
from wacor.core.spice import SpiceError

# Agreement of mc.simulate_figures with devref on a correct evaluator:
# - ION (an operating point in both): numerics. Both decks converge every current to
#   reltol of itself (`.option reltol`, read below from each deck), so two correct
#   evaluations of one model agree to a few reltol: 10 x reltol.
# - beta and VT (a gm peak found two ways: 5 mV steps and a parabola vs 1 mV steps and
#   ngspice's deriv): the gate. Sign-off plays the fitted models back through devref
#   and holds them to the playback gate (1 %, 2 mV) while the fit stops within
#   STOP_FRACTION (5 %) of it through mc; a tenth of the gate for the evaluators'
#   difference keeps that independent playback a test of the fit, not of them.
# Each is far below what a factor of 2, swapped NMOS/PMOS or VT without |Vds|/2
# (50 mV) would give.
DECK_RELTOL = 1e-6
ION_REL = 10 * DECK_RELTOL
BETA_REL = gates.PLAYBACK_REL_TOL / 10
VT_ABS_V = gates.PLAYBACK_VT_TOL_V / 10


@pytest.fixture(scope="module")
def decks(kit, tmp_path_factory):
    """The nominal model deck and one drawn die written in as numbers."""
    d = tmp_path_factory.mktemp("devref_models")
    nominal = build_model_deck(kit, d / "nominal")
    die = mc.draw_dies(nominal.stat_params, 1, seed=11)[0]
    drawn = build_model_deck(kit, d / "die", stat_values=die)
    return nominal, drawn, die


@pytest.fixture(scope="module")
def reference(kit, decks, tmp_path_factory):
    nominal, drawn, _ = decks
    d = tmp_path_factory.mktemp("devref_runs")
    return (devref.figures(kit, nominal.path, d / "nominal"),
            devref.figures(kit, drawn.path, d / "die"))


def assert_agree(ours, ref, what):
    for k in FIGURE_KEYS:
        if k.endswith("_vt_v"):
            assert abs(ours[k] - ref[k]) < VT_ABS_V, (what, k, ours[k], ref[k])
        elif k.endswith("_beta"):
            assert ours[k] == pytest.approx(ref[k], rel=BETA_REL), (what, k)
        else:
            assert ours[k] == pytest.approx(ref[k], rel=ION_REL), (what, k)


def test_shares_no_code_with_mc():
    """devref imports neither mc nor measure, uses its own deck, its own 1 mV step,
    and types its own geometries (the same numbers as mc's)."""
    src = Path(devref.__file__).read_text()
    imported = set()
    for node in ast.walk(ast.parse(src)):
        if isinstance(node, ast.ImportFrom):
            imported.add((node.module or "").split(".")[-1])
            imported.update(a.name for a in node.names)
        elif isinstance(node, ast.Import):
            imported.update(a.name.split(".")[-1] for a in node.names)
    assert not imported & {"mc", "measure", "fit", "numpy"}, imported
    assert devref.DECK != mc.DECK
    deck = (devref.DECKS_DIR / devref.DECK).read_text()
    # the solver tolerance ION_REL rests on, in both decks
    for text in (deck, (mc.DECKS_DIR / mc.DECK).read_text()):
        (reltol,) = re.findall(r"^\.option .*\breltol=(\S+)", text, re.M)
        assert float(reltol) == DECK_RELTOL
    for word in ("deriv(", "meas dc", "max_at", "\nop\n"):
        assert word in deck, word
    assert devref.VG_STEP_V != mc.VG_STEP_V
    assert (devref.VDS_V, devref.VDD_V, devref.TEMP_C, devref.VG_SPAN_V) == \
        (mc.VDS_LIN_V, mc.VDD_V, mc.TEMP_C, mc.VG_MAX_V)
    assert devref.default_geometries() == mc.default_geometries()


def test_agrees_with_mc_at_nominal_and_a_drawn_die(kit, decks, reference, tmp_path):
    """mc (alterparam, VCVS-mirrored PMOS, 5 mV, five-point gm and a parabola)
    against devref (die written as numbers, PMOS at vdd, 1 mV, ngspice deriv/meas)."""
    nominal, _, die = decks
    ref_nom, ref_die = reference
    ours = mc.simulate_figures(kit, tmp_path / "mc", [{}, die], model_path=nominal.path,
                               labels=["nominal", "die"])
    assert sorted(ref_nom) == sorted(FIGURE_KEYS)
    assert_agree(ours[0], ref_nom, "nominal")
    assert_agree(ours[1], ref_die, "die")
    # the die really moved the figures (so the check above is not nominal twice): by
    # more than the 1 % playback gate (spec), a thousand times the ION tolerance above
    assert not gates.playback("pmos_short_narrow_ion_a", ref_nom["pmos_short_narrow_ion_a"],
                              ref_die["pmos_short_narrow_ion_a"]).ok
    # magnitudes: PMOS positive (enhancement devices: VT > 0 too), and far from NMOS,
    # so a swap could not pass above (physics: electrons ~2-3x the holes' mobility)
    assert all(v > 0 for v in ref_nom.values())
    assert ref_nom["nmos_short_wide_ion_a"] > 2 * ref_nom["pmos_short_wide_ion_a"]


def test_planted_vt_fault_in_measure_is_caught(kit, decks, reference, tmp_path, monkeypatch):
    """measure.py with VT lacking the -|Vds|/2 term (planted by monkeypatch): mc's VT
    moves by 50 mV, devref's does not, and the 2 mV playback gate misses on every
    VT. Before the patch, the same comparison passes."""
    nominal, _, _ = decks
    ref_nom, _ = reference
    good = mc.simulate_figures(kit, tmp_path / "good", [{}], model_path=nominal.path)[0]
    assert all(gates.playback(k, ref_nom[k], good[k]).ok for k in FIGURE_KEYS)

    real_triode = measure.triode

    def triode_without_half_vds(vg, id_, vds, half_vds=True):
        return real_triode(vg, id_, vds, half_vds=False)

    monkeypatch.setattr(measure, "triode", triode_without_half_vds)
    bad = mc.simulate_figures(kit, tmp_path / "bad", [{}], model_path=nominal.path)[0]
    ref_again = devref.figures(kit, nominal.path, tmp_path / "ref")
    assert ref_again == ref_nom                        # devref does not use measure.py
    for k in FIGURE_KEYS:
        g = gates.playback(k, ref_nom[k], bad[k])
        if k.endswith("_vt_v"):
            # physics: the dropped term is |Vds|/2 = 0.1 V / 2 = 25 gates of 2 mV
            assert bad[k] - ref_nom[k] == pytest.approx(0.1 / 2, abs=VT_ABS_V), k
            assert not g.ok and abs(g.value) > 20 * gates.PLAYBACK_VT_TOL_V, g
        else:
            assert g.ok, g                             # ION and beta are untouched


def test_geometries_argument(kit, decks, tmp_path):
    """Twin geometries give identical figures (the argument reaches the deck)."""
    nominal, _, _ = decks
    geos = devref.default_geometries()
    for dev in ("nmos", "pmos"):
        geos[dev]["short_wide"] = Geometry("short_wide", 0.42, 0.15)
    f = devref.figures(kit, nominal.path, tmp_path, geometries=geos)
    for dev in ("nmos", "pmos"):
        for q in ("ion_a", "beta", "vt_v"):
            assert f[f"{dev}_short_wide_{q}"] == f[f"{dev}_short_narrow_{q}"]


def test_failure_names_deck_and_point(kit, tmp_path):
    """A model the simulator rejects stops with SpiceError naming deck and analysis;
    a missing model deck names itself. Never a default."""
    bad = build_model_deck(kit, tmp_path / "bad", stat_values={"lvhp_saturation": -10.0})
    with pytest.raises(SpiceError) as exc:
        devref.figures(kit, bad.path, tmp_path / "run")
    assert exc.value.deck.endswith("iv_ref.sp")
    assert exc.value.point.startswith("nmos triode sweep")   # the first analysis run
    assert str(bad.path) in exc.value.point
    with pytest.raises(SpiceError, match=r"iv_ref\.sp, point model deck .*no_such\.sp"):
        devref.figures(kit, tmp_path / "no_such.sp", tmp_path / "run2")
