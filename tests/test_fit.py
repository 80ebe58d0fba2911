"""The fit stage: nine hooks per device fitted to a reachable target, the playback gate."""
import json
import math
import re
from pathlib import Path

import pytest

from wacor.core import gates, records
from wacor.stats import fit, mc
from wacor.signoff.refs import devref
from wacor.core.config import Config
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


def test_targets_moved(targets):
    """The target is a real move, and the one physics says: every shift in
    fit_known_shifts.json slows its device (vth0 up in magnitude, u0 down; lint, wint,
    pclm, a0 and k3 shifts small beside them), so every ION and beta falls and every VT
    rises. Every figure but one moves by more than its playback gate: NMOS short/wide
    beta, where u0's -3 % and lint's +2 nm (a shorter effective channel: +2.7 % on
    0.15 um) pull against each other, moves less."""
    nominal, shifted = targets
    for k in FIGURE_KEYS:
        slower = shifted[k] > nominal[k] if k.endswith("_vt_v") else shifted[k] < nominal[k]
        assert slower, (k, nominal[k], shifted[k])
    misses = {k for k in FIGURE_KEYS if not gates.playback(k, shifted[k], nominal[k]).ok}
    assert misses >= set(FIGURE_KEYS) - {"nmos_short_wide_beta"}, sorted(set(FIGURE_KEYS) - misses)
    # physics: on the long/wide device (W = 7 um, L = 8 um) short- and narrow-channel
    # terms vanish, so VT moves one for one with |vth0|'s shift, within the 2 mV gate
    for dev in ("nmos", "pmos"):
        k = f"{dev}_long_wide_vt_v"
        assert shifted[k] - nominal[k] == pytest.approx(abs(SHIFTS[dev]["vth0"]),
                                                        abs=gates.PLAYBACK_VT_TOL_V), k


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
    # independent playback: wacor.signoff.refs.devref (its own deck, no mc/measure code) on the
    # written model deck meets every target within the gate
    figs = devref.figures(kit, ep, run_dir / "independent")
    for k in FIGURE_KEYS:
        assert gates.playback(k, shifted[k], figs[k]).ok, (k, figs[k], shifted[k])


# the playback gate (spec, README "Fit"): 1 % on ION and beta, 2 mV on VT
PB_REL, PB_VT_V = 0.01, 0.002
HAIR = 1e-3
# made-up targets (a VT of 1 V: 2 mV is 0.2 % of it, so a relative gate on VT, or an
# absolute one on ION or beta, would decide each case below the other way)
PB_TARGET = {"ion_a": 1e-4, "beta": 300.0, "vt_v": 1.0}


@pytest.mark.parametrize("side", [+1.0, -1.0])
@pytest.mark.parametrize("factor,ok", [(1 - HAIR, True), (1 + HAIR, False), (None, False)])
def test_playback_holds_each_figure_to_its_own_gate(tmp_path, monkeypatch, side, factor, ok):
    """fit.playback with the fresh run replaced by figures placed by a hair: one figure
    at a time just inside / just past its gate (or NaN), the others exact. Exactly
    that figure misses, under its own name, with the error recorded in its own units;
    the gate itself, inside and past on each side, is tests/test_gates.py."""
    target = {k: PB_TARGET[next(q for q in PB_TARGET if k.endswith("_" + q))] * (1 + i / 100)
              for i, k in enumerate(FIGURE_KEYS)}         # no two alike
    for key in FIGURE_KEYS:
        vt = key.endswith("_vt_v")
        want = math.nan if factor is None else side * factor * (PB_VT_V if vt else PB_REL)
        model = dict(target)
        model[key] = (target[key] + want if vt else target[key] * (1 + want))
        monkeypatch.setattr(fit, "simulate_figures",
                            lambda kit, work, settings, **kw: [dict(model)])
        out, results = fit.playback(None, tmp_path, {}, target,
                                    model_path=tmp_path / "models.lib.sp")
        assert sorted(out) == ["nmos", "pmos"]
        assert sorted(k for d in out.values() for k in d) == sorted(FIGURE_KEYS)
        assert {g.where for g in results if not g.ok} == (set() if ok else {key}), key
        pb = out[key.split("_", 1)[0]][key]
        assert pb.target == target[key]
        if factor is None:
            assert math.isnan(pb.model), key
        else:
            assert pb.model == model[key]
            assert pb.error == pytest.approx(want, rel=1e-9), key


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
