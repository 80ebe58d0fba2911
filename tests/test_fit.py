"""The fit stage: nine hooks per device fitted to a reachable target, the playback gate."""
import json
import re
from pathlib import Path

import pytest

from wacor.core import gates, records
from wacor.stats import fit, mc
from wacor.signoff.refs import devref
from wacor.core.config import Config
from wacor.core.kit import NoKit, open_kit
from wacor.stats.models import NINE_PARAMS, hook_name
from wacor.core.records import FIGURE_KEYS, Corner, CornerFit, CornerSet

CASES = Path(__file__).resolve().parent / "cases"
SHIFTS = {d: v for d, v in json.loads((CASES / "fit_known_shifts.json").read_text()).items()
          if d in ("nmos", "pmos")}



@pytest.fixture(scope="module")
def targets(kit, tmp_path_factory):
    """Nominal figures and the figures of the known shifts (both devices)."""
    d = tmp_path_factory.mktemp("targets")
    setting = {hook_name(dev, p): v for dev, ps in SHIFTS.items() for p, v in ps.items()}
    nominal, shifted = mc.simulate_figures(kit, d, [{}, setting], labels=["nominal", "shifted"])
    return nominal, shifted


@pytest.fixture(scope="module")
def fitted(kit, targets, tmp_path_factory):
    """fit.run on a corners.json holding TT (nominal) and SS (the shifted target)."""
    nominal, shifted = targets
    run_dir = tmp_path_factory.mktemp("run")
    cs = CornerSet(k=1, explained_variance=[1.0], corners=[
        Corner(name="TT", label="TT", levels=[0], x=[0.0], radius=0.0, figures=nominal),
        Corner(name="SS", label="SS", levels=[1], x=[3.0], radius=3.0, figures=shifted)])
    records.save(run_dir / "corners" / "corners.json", cs)
    out = fit.run(Config(name="t", n_dies=50, characterise=["SS"], workers=2), run_dir)
    return run_dir, out


def test_unknown_kit_is_nokit():
    with pytest.raises(NoKit):
        open_kit("nokit")


def test_targets_moved(targets):
    nominal, shifted = targets
    # the target is a real move: every device figure off nominal by more than its gate
    misses = [k for k in FIGURE_KEYS if not gates.playback(k, shifted[k], nominal[k]).ok]
    assert len(misses) >= 12, misses


def test_fit_run_writes_and_plays_back(kit, fitted, targets):
    run_dir, out = fitted
    nominal, shifted = targets
    saved = records.load(run_dir / "fit" / "fit.json", dict[str, CornerFit])
    assert saved == out and sorted(saved) == ["SS", "TT"]
    assert all(v == 0.0 for d in saved["TT"].devices.values() for v in d.params.values())
    ss = saved["SS"]
    assert ss.corner == "SS" and sorted(ss.devices) == ["nmos", "pmos"]
    for dev, df in ss.devices.items():
        assert sorted(df.params) == sorted(NINE_PARAMS)
        assert sorted(df.playback) == sorted(fit.device_keys(dev))
        for k, pb in df.playback.items():
            assert pb.target == shifted[k]
            assert gates.playback(k, pb.target, pb.model).ok, (k, pb)
            assert pb.error == pytest.approx(gates.playback(k, pb.target, pb.model).value)
    # the written decks: tt = nominal (all hooks 0), epSS holds the fitted hooks
    tt = (run_dir / "fit" / "models" / "tt" / "models.lib.sp").read_text()
    assert all(re.search(rf"^\.param {hook_name(d, p)} = 0$", tt, re.M)
               for d in ("nmos", "pmos") for p in NINE_PARAMS)
    ep = run_dir / "fit" / "models" / "epSS" / "models.lib.sp"
    text = ep.read_text()
    for dev, df in ss.devices.items():
        for p, v in df.params.items():
            m = re.search(rf"^\.param {hook_name(dev, p)} = (\S+)$", text, re.M)
            assert float(m.group(1)) == pytest.approx(v, rel=1e-9, abs=1e-30)
    # independent playback: wacor.devref (its own deck, no mc/measure code) on the
    # written model deck meets every target within the gate
    figs = devref.figures(kit, ep, run_dir / "independent")
    for k in FIGURE_KEYS:
        assert gates.playback(k, shifted[k], figs[k]).ok, (k, figs[k], shifted[k])


def test_playback_gate_just_past_each_limit(fitted):
    """Cases just past the playback limit, each side and kind, on the fitted figures."""
    _, out = fitted
    for dev, df in out["SS"].devices.items():
        for k, pb in df.playback.items():
            t = pb.target
            if k.endswith("_vt_v"):
                inside = [t + 0.00199, t - 0.00199]
                outside = [t + 0.00201, t - 0.00201]
            else:
                inside = [t * 1.0099, t * 0.9901]
                outside = [t * 1.0101, t * 0.9899]
            assert all(gates.playback(k, t, m).ok for m in inside), k
            assert not any(gates.playback(k, t, m).ok for m in outside), k
            assert not gates.playback(k, t, float("nan")).ok


def test_fit_corner_stops_on_a_miss(kit, targets, tmp_path, monkeypatch):
    """A fit result off by 3 mV in vth0 fails playback: FitError names corner, device
    and figure (the tolerance is never widened)."""
    _, shifted = targets

    def off_fit(kit_, work_dir, device, target, model_path=None, label=""):
        params = {p: SHIFTS[device].get(p, 0.0) for p in NINE_PARAMS}
        if device == "pmos":
            params["vth0"] += 0.003       # PMOS vth0 < 0: |VT| lower by 3 mV
        return fit.DeviceResult(params=params, model={}, residual=[], trace=[], n_runs=0,
                                n_settings=0, seconds=0.0)

    monkeypatch.setattr(fit, "fit_device", off_fit)
    with pytest.raises(fit.FitError, match=r"corner SS: device pmos, figure pmos_\w+_vt_v"):
        fit.fit_corner(kit, tmp_path / "w", "SS", shifted, tmp_path / "m")


def test_fit_rejects_a_missing_target(kit, tmp_path):
    with pytest.raises(fit.FitError, match="no finite target"):
        fit.fit_device(kit, tmp_path, "nmos", {"nmos_long_wide_ion_a": 1e-4}, label="X")


def test_two_corners_one_label_refused(kit, targets, tmp_path):
    """Two characterised corners measuring alike would write one model folder: refused."""
    nominal, shifted = targets
    cs = CornerSet(k=1, explained_variance=[1.0], corners=[
        Corner(name="TT", label="TT", levels=[0], x=[0.0], radius=0.0, figures=nominal),
        Corner(name="SS", label="SS", levels=[1], x=[3.0], radius=3.0, figures=shifted),
        Corner(name="FS", label="SS", levels=[-1], x=[-3.0], radius=3.0, figures=shifted)])
    records.save(tmp_path / "corners" / "corners.json", cs)
    with pytest.raises(fit.FitError, match="SS and FS both write fit/models/epSS"):
        fit.run(Config(name="t", characterise=["SS", "FS"]), tmp_path)
    assert not (tmp_path / "fit" / "fit.json").exists()
