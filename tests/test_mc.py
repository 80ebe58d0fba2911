"""The mc stage: die-global draws, the figure evaluator against wacor.signoff.refs.devref."""
import copy
import re
import statistics

import pytest

from wacor.stats import mc
from wacor.core import gates, records
from wacor.signoff.refs import devref
from wacor.core.config import Config
from wacor.stats.models import build_model_deck
from wacor.core.records import FIGURE_KEYS, Geometry, McResult
from wacor.core.spice import SpiceError


@pytest.fixture(scope="module")
def deck(kit, tmp_path_factory):
    return build_model_deck(kit, tmp_path_factory.mktemp("models"))


def test_geometries_lie_in_one_bin_each(kit):
    """The legacy cards are micro-binned: every test geometry must have exactly one bin."""
    geos = mc.default_geometries()
    for dev in ("nmos", "pmos"):
        text = kit.pm3_card(dev).read_text()
        bins = re.findall(r"lmin\s*=\s*(\S+)\s+lmax\s*=\s*(\S+)\s+wmin\s*=\s*(\S+)\s+wmax\s*=\s*(\S+)",
                          text)
        # kit: one lmin/lmax/wmin/wmax range for every .model bin of the card
        assert len(bins) == len(re.findall(r"^\s*\.model\s", text, re.M | re.I)) > 1
        for g in geos[dev].values():
            hits = [b for b in bins if float(b[0]) <= g.l_um * 1e-6 <= float(b[1])
                    and float(b[2]) <= g.w_um * 1e-6 <= float(b[3])]
            assert len(hits) == 1, (dev, g, hits)
    # spec (README): W/L = 7/8 um long/wide, 0.42/0.15 um short/narrow
    assert geos["nmos"]["long_wide"] == Geometry("long_wide", 7.0, 8.0)
    assert geos["pmos"]["short_narrow"] == Geometry("short_narrow", 0.42, 0.15)


def test_draws_are_seeded(deck):
    a = mc.draw_dies(deck.stat_params, 5, seed=3)
    b = mc.draw_dies(deck.stat_params, 5, seed=3)
    c = mc.draw_dies(deck.stat_params, 5, seed=4)
    assert a == b and a != c
    assert mc.draw_dies(deck.stat_params, 8, seed=3)[:5] == a   # die i ignores n_dies
    assert len(deck.stat_params) == 15      # kit: the 15 that reach the two pm3 cards
    assert set(a[0]) == {p.name for p in deck.stat_params}


def test_planted_vt_fault_is_caught_by_the_independent_deck(kit, deck, tmp_path):
    """mc's VT without the -|Vds|/2 term (half_vds=False): wacor.signoff.refs.devref (its own deck
    and ngspice maths) at the nominal die holds the correct figures to the playback
    gate and misses the faulty VT on every geometry. The agreement of all 18 figures
    at a nominal and a drawn die, to a tenth of the gate, is
    test_devref.py::test_agrees_with_mc_at_nominal_and_a_drawn_die."""
    (good,) = mc.simulate_figures(kit, tmp_path / "good", [{}], model_path=deck.path)
    (bad,) = mc.simulate_figures(kit, tmp_path / "bad", [{}], model_path=deck.path,
                                 half_vds=False)
    ref = devref.figures(kit, deck.path, tmp_path / "ref")
    for k in FIGURE_KEYS:
        assert gates.playback(k, ref[k], good[k]).ok, (k, good[k], ref[k])
        if k.endswith("_vt_v"):
            # physics: the dropped term is |Vds|/2 = 0.1 V / 2 (README), the same
            # simulation otherwise, so the shift is exact to float rounding
            assert bad[k] - good[k] == pytest.approx(0.1 / 2, abs=1e-12), k
            assert not gates.playback(k, ref[k], bad[k]).ok, k
        else:
            assert bad[k] == good[k], k               # ION and beta untouched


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
    assert (res.vds_lin_v, res.vdd_v, res.temp_c) == (0.1, 1.8, 25.0)     # spec (README)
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
    # independent computation: the sample standard deviation over the mean, in %
    spread = mc.ion_spread(res)
    assert set(spread) == {k for k in FIGURE_KEYS if k.endswith("_ion_a")}
    for k, v in spread.items():
        ion = [d.figures[k] for d in res.dies]
        assert v == pytest.approx(100 * statistics.stdev(ion) / statistics.mean(ion),
                                  rel=1e-9), k


def test_late_gm_peak_die_measures(kit, deck, tmp_path, monkeypatch):
    """Seed 3, die 41 (lvhp_mobility +2.3 sigma): its PMOS short/narrow gm still rose
    at |Vgs| = 2.5 V, the old sweep's end, and `mc` stopped for a hold-out seed. The
    sweep now runs to mc.VG_MAX_V: the peak is interior and the die measures."""
    die = mc.draw_dies(deck.stat_params, 42, seed=3)[41]
    (figs,) = mc.simulate_figures(kit, tmp_path, [die], labels=["seed 3 die 41"])
    # independent computation: wacor.signoff.refs.devref (its own sweep to the same end, 1 mV
    # step, ngspice maths) on the die written as numbers; every figure within the
    # playback gate, the late-peaking PMOS short/narrow ones included
    die_deck = build_model_deck(kit, tmp_path / "die", stat_values=die)
    ref = devref.figures(kit, die_deck.path, tmp_path / "ref")
    for k in FIGURE_KEYS:
        assert gates.playback(k, ref[k], figs[k]).ok, (k, figs[k], ref[k])
    # with the old sweep end the same die stops, naming itself and the reason
    monkeypatch.setattr(mc, "VG_MAX_V", 2.5)
    with pytest.raises(SpiceError, match=r"seed 3 die 41.*no interior maximum"):
        mc.simulate_figures(kit, tmp_path / "old", [die], labels=["seed 3 die 41"])
