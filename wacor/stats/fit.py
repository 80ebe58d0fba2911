"""Stage `fit`: the nine critical parameters per device type, fitted to a corner's figures.

For each device type the nine hooks `wacor_<dev>_<param>` of the nominal legacy cards
(statistical params at their means) are moved with scipy.optimize.least_squares until
the device reproduces the target's nine figures (3 geometries x ion_a, beta, vt_v).
Every evaluation goes through mc.simulate_figures (no deck is built here); the
finite-difference Jacobian is one batch of nine settings in one ngspice process.

Residuals are in units of the playback gate (1 % of the target for ion_a and beta,
2 mV for vt_v), so |r| <= 1 everywhere is the gate. The written model deck is then
played back by a fresh ngspice run and held to gates.playback; a miss stops the stage
with an error naming corner, device and figure.
"""
from __future__ import annotations

import math
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from wacor.core import gates, records
from wacor.core.errors import BadInput, simulation_failure
from wacor.core.kit import DEVICE_TYPES, Kit, open_kit
from wacor.stats.mc import progress, simulate_figures
from wacor.stats.models import NINE_PARAMS, build_model_deck, hook_name
from wacor.core.records import FIGURES, GEOMETRIES, CornerFit, CornerSet, DeviceFit, Playback, figure_key

# One unit of each scaled fit variable, in the hook's own units (see models.py:
# u0, a0, pclm are relative factors; the rest add to the card's value).
SCALES = {"vth0": 0.01,   # V
          "u0": 0.01,     # relative
          "a0": 0.1,      # relative
          "dvt0": 0.1,    # 1
          "pclm": 0.1,    # relative
          "lint": 1e-9,   # m
          "k3": 1.0,      # 1
          "b0": 1e-7,     # m
          "wint": 1e-8}   # m
# Bounds on the hooks (hook units): wide, only to keep the cards physical.
# b0 (narrow-width bulk charge, m) reaches -4e-7: measured on a hold-out job (seed 3,
# 200 dies), its SF corner's PMOS short/wide ION up and short/narrow ION down needed
# b0 = -3.0e-7; at a -2e-7 bound the fit stalled at 1.6x the playback gate.
BOUNDS = {"vth0": (-0.3, 0.3), "u0": (-0.6, 1.5), "a0": (-0.9, 3.0), "dvt0": (-2.0, 10.0),
          "pclm": (-0.9, 5.0), "lint": (-4e-8, 4e-8), "k3": (-40.0, 40.0),
          "b0": (-4e-7, 2e-6), "wint": (-1e-7, 1e-7)}
FD_STEP = 1e-4           # forward-difference step, in scaled units
MAX_NFEV = 60            # a count, not a time
# Stop as soon as every residual is within this fraction of its gate: the fit then
# sits well inside the gate (0.05 % on ION/beta, 0.1 mV on VT) and further
# iterations only cost simulations.
STOP_FRACTION = 0.05


class _Converged(Exception):
    pass


class FitError(BadInput, RuntimeError):
    """A corner could not be fitted within the playback gate."""


def device_keys(device: str) -> list[str]:
    return [figure_key(device, g, f) for g in GEOMETRIES for f in FIGURES]


def _tolerances(keys: list[str], target: dict[str, float]) -> np.ndarray:
    return np.array([gates.PLAYBACK_VT_TOL_V if k.endswith("_vt_v")
                     else gates.PLAYBACK_REL_TOL * abs(target[k]) for k in keys])


@dataclass
class DeviceResult:
    params: dict[str, float]        # the nine hook values
    model: dict[str, float]         # the device's nine figures at params (fit evaluation)
    residual: list[float]           # in gate units, per device_keys
    trace: list[float]              # max |residual| of every point evaluation
    n_runs: int                     # ngspice processes used
    n_settings: int                 # settings simulated
    seconds: float


def fit_device(kit: Kit, work_dir: Path, device: str, target: dict[str, float],
               model_path: Path | None = None, label: str = "") -> DeviceResult:
    """Fit the nine hooks of `device` so that its nine figures meet `target`.

    target: figure key -> value (at least the device's nine keys). model_path: the
    nominal model deck (default: one written into work_dir/models).
    """
    t0 = time.monotonic()
    work_dir = Path(work_dir)
    if model_path is None:
        model_path = build_model_deck(kit, work_dir / "models").path
    keys = device_keys(device)
    missing = [k for k in keys if k not in target or not math.isfinite(target[k])]
    if missing:
        raise FitError(f"{label or 'target'} {device}: no finite target for {missing}")
    tgt = np.array([target[k] for k in keys])
    tol = _tolerances(keys, target)
    scale = np.array([SCALES[p] for p in NINE_PARAMS])
    lo = np.array([BOUNDS[p][0] for p in NINE_PARAMS]) / scale
    hi = np.array([BOUNDS[p][1] for p in NINE_PARAMS]) / scale
    cache: dict[bytes, np.ndarray] = {}
    stats = {"runs": 0, "settings": 0}

    def setting(z: np.ndarray) -> dict[str, float]:
        return {hook_name(device, p): float(v) for p, v in zip(NINE_PARAMS, z * scale)}

    def evaluate(zs: list[np.ndarray], what: str) -> list[np.ndarray]:
        todo = [z for z in zs if z.tobytes() not in cache]
        if todo:
            labels = [f"{label} {device} {what} {i}" for i in range(len(todo))]
            figs = simulate_figures(kit, work_dir, [setting(z) for z in todo],
                                    model_path=model_path, labels=labels)
            stats["runs"] += 1
            stats["settings"] += len(todo)
            for z, f in zip(todo, figs):
                cache[z.tobytes()] = np.array([f[k] for k in keys])
        return [cache[z.tobytes()] for z in zs]

    best: dict[str, np.ndarray] = {}
    trace: list[float] = []

    def resid(z: np.ndarray) -> np.ndarray:
        z = np.array(z, dtype=float)
        (f,) = evaluate([z], "point")
        r = (f - tgt) / tol
        trace.append(float(np.max(np.abs(r))))
        progress(f"fit: {label} {device}: point {len(trace)}, worst residual "
                 f"{trace[-1]:.3g} of the gate")
        if "r" not in best or np.max(np.abs(r)) < np.max(np.abs(best["r"])):
            best.update(z=z, r=r)
        if np.max(np.abs(r)) <= STOP_FRACTION:
            raise _Converged
        return r

    def jac(z: np.ndarray) -> np.ndarray:
        z = np.array(z, dtype=float)
        steps = []
        for j in range(z.size):
            dz = np.zeros_like(z)
            # step inwards at an upper bound
            dz[j] = FD_STEP if z[j] + FD_STEP <= hi[j] else -FD_STEP
            steps.append(z + dz)
        fs = evaluate([z] + steps, "jacobian")
        return np.column_stack([(fs[j + 1] - fs[0]) / (steps[j][j] - z[j])
                                for j in range(z.size)]) / tol[:, None]

    try:
        least_squares(resid, np.zeros(len(NINE_PARAMS)), jac=jac, bounds=(lo, hi),
                      method="trf", x_scale=1.0, ftol=1e-12, xtol=1e-12, gtol=1e-12,
                      max_nfev=MAX_NFEV)
    except _Converged:
        pass
    z, r = best["z"], best["r"]
    (f,) = evaluate([z], "point")
    return DeviceResult(params={p: float(v) for p, v in zip(NINE_PARAMS, z * scale)},
                        model=dict(zip(keys, map(float, f))), residual=[float(x) for x in r], trace=trace,
                        n_runs=stats["runs"], n_settings=stats["settings"],
                        seconds=time.monotonic() - t0)


def playback(kit: Kit, work_dir: Path, shifts: dict[str, dict[str, float]],
             target: dict[str, float], model_path: Path | None = None,
             devices: tuple[str, ...] = DEVICE_TYPES
             ) -> tuple[dict[str, dict[str, Playback]], list[gates.GateResult]]:
    """Play the model deck (written with `shifts`, or given) back in a fresh ngspice
    run; compare every figure of `devices` with target. Returns the Playback records
    per device and the gate results (not raised here)."""
    work_dir = Path(work_dir)
    if model_path is None:
        model_path = build_model_deck(kit, work_dir / "models", shifts=shifts).path
    (figs,) = simulate_figures(kit, work_dir / "playback", [{}], model_path=model_path,
                               labels=["playback"])
    out: dict[str, dict[str, Playback]] = {}
    results = []
    for dev in devices:
        out[dev] = {}
        for k in device_keys(dev):
            g = gates.playback(k, target[k], figs[k])
            results.append(g)
            out[dev][k] = Playback(target=float(target[k]), model=float(figs[k]),
                                   error=float(g.value))
    return out, results


def fit_corner(kit: Kit, work_dir: Path, name: str, target: dict[str, float],
               model_dir: Path, n_workers: int = 2) -> tuple[CornerFit, dict]:
    """Fit both device types to a corner's figures, write model_dir/models.lib.sp,
    play it back and hold it to the gate (FitError naming corner, device, figure)."""
    work_dir = Path(work_dir)
    nominal = build_model_deck(kit, work_dir / "models").path
    with ThreadPoolExecutor(max_workers=max(1, min(2, n_workers))) as pool:
        futs = {dev: pool.submit(fit_device, kit, work_dir / dev, dev, target, nominal, name)
                for dev in DEVICE_TYPES}
        res = {dev: f.result() for dev, f in futs.items()}
    shifts = {dev: res[dev].params for dev in DEVICE_TYPES}
    deck = build_model_deck(kit, model_dir, shifts=shifts)
    pb, results = playback(kit, work_dir, shifts, target, model_path=deck.path)
    misses = [g for g in results if not g.ok]
    if misses:
        worst = max(misses, key=lambda g: abs(g.value) / g.limit)
        dev = worst.where.split("_", 1)[0]
        # the fit's simulations could not meet the gate: a simulation failure (exit 3)
        raise simulation_failure(FitError(
            f"corner {name}: device {dev}, figure {worst.where}: playback error "
            f"{worst.value:.4g} beyond the gate {worst.limit:g} "
            f"(fit residuals, gate units: {res[dev].residual}); "
            + "; ".join(str(m) for m in misses)))
    cf = CornerFit(corner=name, devices={dev: DeviceFit(params=res[dev].params, playback=pb[dev])
                                         for dev in DEVICE_TYPES})
    info = {dev: {"runs": res[dev].n_runs, "settings": res[dev].n_settings,
                  "seconds": res[dev].seconds} for dev in DEVICE_TYPES}
    return cf, info


def libcorner_name(corner: records.Corner) -> str:
    return "tt" if corner.name == "TT" else f"ep{corner.label}"


def _fit_one(kit: Kit, fit_dir: Path, name: str, c: records.Corner, n_workers: int
             ) -> CornerFit:
    t0 = time.monotonic()
    progress(f"fit: corner {name} (label {c.label}) ...")
    cf, info = fit_corner(kit, fit_dir / "work" / name, name, c.figures,
                          fit_dir / "models" / libcorner_name(c), n_workers)
    worst = max(abs(p.error) / (gates.PLAYBACK_VT_TOL_V if k.endswith("_vt_v")
                                else gates.PLAYBACK_REL_TOL)
                for d in cf.devices.values() for k, p in d.playback.items())
    progress(f"fit: corner {name} -> {libcorner_name(c)} in {time.monotonic() - t0:.1f} s "
             f"({info}); worst playback {worst:.3f} of the gate")
    return cf


def run(cfg, run_dir: Path) -> dict[str, CornerFit]:
    """The fit stage: reads corners/corners.json, writes fit/fit.json and
    fit/models/<libcorner>/models.lib.sp (tt: the nominal models, no shifts)."""
    kit = open_kit(cfg.kit)
    run_dir = Path(run_dir)
    cs: CornerSet = records.load_stage(run_dir / "corners" / "corners.json", CornerSet,
                                       "corners", run_dir)
    by_name = {c.name: c for c in cs.corners}
    if "TT" not in by_name:
        raise FitError(f"{run_dir / 'corners' / 'corners.json'} has no TT corner")
    missing = [c for c in cfg.characterise if c not in by_name]
    if missing:
        raise FitError(f"corners {missing} asked for by the config are not in corners.json")
    # two corners with one label would write one model folder: refuse, never overwrite
    libs: dict[str, str] = {"tt": "TT"}
    for name in cfg.characterise:
        lib = libcorner_name(by_name[name])
        if lib in libs:
            raise FitError(f"corners {libs[lib]} and {name} both write fit/models/{lib} "
                           f"(labels measure alike: {by_name[name].label}); characterise one")
        libs[lib] = name
    fit_dir = run_dir / "fit"
    out: dict[str, CornerFit] = {}
    # TT: the nominal models (statistical means, no shifts); its playback is recorded
    # against the TT corner's figures for information, not fitted.
    tt = by_name["TT"]
    zero = {dev: {p: 0.0 for p in NINE_PARAMS} for dev in DEVICE_TYPES}
    deck = build_model_deck(kit, fit_dir / "models" / libcorner_name(tt), shifts=zero)
    pb, _ = playback(kit, fit_dir / "work" / "TT", zero, tt.figures, model_path=deck.path)
    out["TT"] = CornerFit(corner="TT", devices={dev: DeviceFit(params=zero[dev], playback=pb[dev])
                                                for dev in DEVICE_TYPES})
    # corners in parallel, two device fits each: n_workers // 2 corners at a time
    n_par = max(1, min(len(cfg.characterise), cfg.n_workers // 2))
    with ThreadPoolExecutor(max_workers=n_par) as pool:
        futs = {name: pool.submit(_fit_one, kit, fit_dir, name, by_name[name], cfg.n_workers)
                for name in cfg.characterise}
        for name in cfg.characterise:          # the config's order, whatever finishes first
            out[name] = futs[name].result()
    records.save(fit_dir / "fit.json", out)
    return out
