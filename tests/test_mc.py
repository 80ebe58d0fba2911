"""The mc stage: die-global draws, the figure evaluator against wacor.devref."""
import copy
import math
import json
import re

import pytest

from wacor.stats import mc
from wacor.core import gates, records
from wacor.signoff.refs import devref
from wacor.core.config import Config
from wacor.core.kit import NoKit, open_kit
from wacor.stats.models import build_model_deck
from wacor.core.records import FIGURE_KEYS, Geometry, McResult
from wacor.core.spice import SpiceError


@pytest.fixture(scope="module")
def deck(kit, tmp_path_factory):
    return build_model_deck(kit, tmp_path_factory.mktemp("models"))


def test_unknown_kit_is_nokit():
    with pytest.raises(NoKit):
        open_kit("nokit")


def test_geometries_lie_in_one_bin_each(kit):
    """The legacy cards are micro-binned: every test geometry must have exactly one bin."""
    geos = mc.default_geometries()
    for dev in ("nmos", "pmos"):
        text = kit.pm3_card(dev).read_text()
        bins = re.findall(r"lmin\s*=\s*(\S+)\s+lmax\s*=\s*(\S+)\s+wmin\s*=\s*(\S+)\s+wmax\s*=\s*(\S+)",
                          text)
        assert len(bins) > 10
        for g in geos[dev].values():
            hits = [b for b in bins if float(b[0]) <= g.l_um * 1e-6 <= float(b[1])
                    and float(b[2]) <= g.w_um * 1e-6 <= float(b[3])]
            assert len(hits) == 1, (dev, g, hits)
    assert geos["nmos"]["long_wide"] == Geometry("long_wide", 7.0, 8.0)
    assert geos["pmos"]["short_narrow"] == Geometry("short_narrow", 0.42, 0.15)


def test_draws_are_seeded(deck):
    a = mc.draw_dies(deck.stat_params, 5, seed=3)
    b = mc.draw_dies(deck.stat_params, 5, seed=3)
    c = mc.draw_dies(deck.stat_params, 5, seed=4)
    assert a == b and a != c
    assert mc.draw_dies(deck.stat_params, 8, seed=3)[:5] == a   # die i ignores n_dies
    assert len(deck.stat_params) == 15
    assert set(a[0]) == {p.name for p in deck.stat_params}


def assert_agree(ours, ref, what):
    for k in FIGURE_KEYS:
        if k.endswith("_vt_v"):
            assert abs(ours[k] - ref[k]) < 2e-4, (what, k, ours[k], ref[k])
        elif k.endswith("_beta"):
            assert ours[k] == pytest.approx(ref[k], rel=1e-3), (what, k)
        else:
            assert ours[k] == pytest.approx(ref[k], rel=1e-5), (what, k)


def test_independent_simulation(kit, deck, tmp_path):
    """mc's figures (alterparam path, VCVS-mirrored PMOS, 5 mV, five-point gm and a
    parabola) against wacor.devref (die written as numbers, PMOS at vdd, 1 mV,
    ngspice deriv/meas, op point for ION), at the nominal die and one drawn die.
    Tolerances (1e-5 ION, 0.1 % beta, 0.2 mV VT) catch a factor 2, swapped
    NMOS/PMOS, VT without Vds/2."""
    die = mc.draw_dies(deck.stat_params, 1, seed=11)[0]
    ours = mc.simulate_figures(kit, tmp_path / "mc", [{}, die], model_path=deck.path,
                               labels=["nominal", "die"])
    ref_nom = devref.figures(kit, deck.path, tmp_path / "nominal")
    die_deck = build_model_deck(kit, tmp_path / "die", stat_values=die)
    ref_die = devref.figures(kit, die_deck.path, tmp_path / "die")
    assert_agree(ours[0], ref_nom, "nominal")
    assert_agree(ours[1], ref_die, "die")
    # the die really moved the figures (so the check above is not nominal twice)
    assert abs(ours[1]["pmos_short_narrow_ion_a"] / ours[0]["pmos_short_narrow_ion_a"] - 1) > 0.01
    # PMOS and NMOS are far apart: a swap could not pass the tolerances above
    assert ours[0]["nmos_short_wide_ion_a"] > 2 * ours[0]["pmos_short_wide_ion_a"]

    # planted fault: VT without the -Vds/2 term is 50 mV off the independent value,
    # and the playback gate (2 mV) catches it on every VT
    bad = mc.simulate_figures(kit, tmp_path / "bad", [{}], model_path=deck.path,
                              half_vds=False)[0]
    for k in FIGURE_KEYS:
        if k.endswith("_vt_v"):
            assert bad[k] - ref_nom[k] == pytest.approx(0.05, abs=2e-4)
            assert not gates.playback(k, ref_nom[k], bad[k]).ok
            assert gates.playback(k, ref_nom[k], ours[0][k]).ok


def test_identical_devices_share_the_die(kit, deck, tmp_path):
    """Two identical devices in one die give identical figures (die-global draws);
    two dies differ."""
    geos = copy.deepcopy(mc.default_geometries())
    for dev in ("nmos", "pmos"):
        geos[dev]["short_wide"] = Geometry("short_wide", 0.42, 0.15)  # twin of short_narrow
    dies = mc.draw_dies(deck.stat_params, 2, seed=5)
    f = mc.simulate_figures(kit, tmp_path, dies, model_path=deck.path, geometries=geos)
    for die in f:
        for dev in ("nmos", "pmos"):
            for q in ("ion_a", "beta", "vt_v"):
                assert die[f"{dev}_short_wide_{q}"] == die[f"{dev}_short_narrow_{q}"]
    assert all(f[0][k] != f[1][k] for k in FIGURE_KEYS)


def test_failure_names_the_die(kit, deck, tmp_path):
    """A die the models cannot simulate stops with SpiceError naming it; never a default."""
    dies = mc.draw_dies(deck.stat_params, 2, seed=5)
    dies[1]["lvhp_saturation"] = -10.0   # negative vsat in the PMOS cards
    with pytest.raises(SpiceError, match="die 1"):
        mc.simulate_figures(kit, tmp_path, dies, model_path=deck.path,
                            labels=["die 0", "die 1"])
    with pytest.raises(ValueError, match="no_such_param"):
        mc.simulate_figures(kit, tmp_path, [{"no_such_param": 1.0}], model_path=deck.path)


def test_run_is_seeded_and_resumable(kit, tmp_path):
    cfg = Config(name="t", n_dies=4, seed=7, workers=2)   # few dies: bypasses the job limit
    res = mc.run(cfg, tmp_path / "a")
    saved = records.load(tmp_path / "a" / "mc" / "mc.json", McResult)
    assert saved == res
    assert res.n_dies == 4 and [d.die for d in res.dies] == [0, 1, 2, 3]
    assert res.geometries == mc.default_geometries()
    assert (res.vds_lin_v, res.vdd_v, res.temp_c) == (0.1, 1.8, 25.0)
    assert sorted(res.nominal) == sorted(FIGURE_KEYS)
    # resumable: finished chunks are not re-run
    outs = sorted((tmp_path / "a" / "mc").glob("*/iv.out.txt"))
    stamps = [p.stat().st_mtime_ns for p in outs]
    again = mc.run(cfg, tmp_path / "a")
    assert [p.stat().st_mtime_ns for p in outs] == stamps
    assert again == res
    # same seed in a fresh folder: same figures; another seed: different
    same = mc.run(Config(name="t", n_dies=4, seed=7, workers=1), tmp_path / "b")
    assert [d.figures for d in same.dies] == [d.figures for d in res.dies]
    other = mc.run(Config(name="t", n_dies=4, seed=8, workers=2), tmp_path / "c")
    assert all(o.figures[k] != r.figures[k] for o, r in zip(other.dies, res.dies)
               for k in FIGURE_KEYS)
    assert other.nominal == res.nominal
    spread = mc.ion_spread(res)
    assert all(v > 0 for v in spread.values())
    json.dumps(records.to_json(res))


def test_late_gm_peak_die_measures(kit, deck, tmp_path, monkeypatch):
    """Seed 3, die 41 (lvhp_mobility +2.3 sigma): its PMOS short/narrow gm still rose
    at |Vgs| = 2.5 V, the old sweep's end, and `mc` stopped for a hold-out seed. The
    sweep now runs to mc.VG_MAX_V: the peak is interior and the die measures."""
    die = mc.draw_dies(deck.stat_params, 42, seed=3)[41]
    (figs,) = mc.simulate_figures(kit, tmp_path, [die], labels=["seed 3 die 41"])
    assert all(math.isfinite(v) for v in figs.values())
    assert 0.0 < figs["pmos_short_narrow_vt_v"] < mc.VG_MAX_V
    # with the old sweep end the same die stops, naming itself and the reason
    monkeypatch.setattr(mc, "VG_MAX_V", 2.5)
    with pytest.raises(SpiceError, match=r"seed 3 die 41.*no interior maximum"):
        mc.simulate_figures(kit, tmp_path / "old", [die], labels=["seed 3 die 41"])
