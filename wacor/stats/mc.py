"""Stage `mc`: parametric test data from die-global Monte Carlo of the legacy models.

A die is one draw, in Python, of the kit's statistical process parameters
(N(mean, sigma) from critical.spice, numpy default_rng(seed)); the draw is written
as plain numbers with `alterparam`, so every device in a die shares it (ngspice 45
would re-draw an AGAUSS param at every reference). Many dies run in one ngspice
process (`alterparam` + `reset`), chunks of dies run in parallel, each in its own
folder `mc/work_<chunk>/`, and a finished chunk is kept and not re-run.

`simulate_figures` is the one evaluator of the 18 device figures; the fit stage
reuses it with the nine-parameter hooks as settings.
"""
from __future__ import annotations

import hashlib
import json
import math
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

import numpy as np

from wacor.core import records
from wacor.stats import measure
from wacor.core.kit import DEVICE_CELL_NAMES, Kit, NMOS, PMOS, open_kit
from wacor.stats.models import StatParam, build_model_deck
from wacor.core.records import DEVICES, FIGURE_KEYS, GEOMETRIES, DieFigures, Geometry, McResult, figure_key
from wacor.core.spice import SpiceError, render, run_ngspice

DECKS_DIR = Path(__file__).resolve().parent / "decks"   # this package's deck templates

VDS_LIN_V = 0.1        # |Vds| of the triode sweep (beta, VT)
VDD_V = 1.8            # |Vgs| = |Vds| for ION
TEMP_C = 25.0          # the Liberty corner is 025C
VG_STEP_V = 0.005      # gate step of the triode sweep
# The triode sweep runs past the supply: the hvt PMOS long/wide gm peaks at
# |Vg| = 1.45 V nominally and beyond 1.8 V in slow dies (the kit's legacy ss), and
# gm_max must be a true interior maximum for the figures to be smooth.
VG_MAX_V = 3.5
DIES_PER_CHUNK = 5     # dies per ngspice process in the mc stage
DECK = "iv.sp"
SETTING_DECK = "iv_setting.sp"   # one setting of its .control block

_GEOMS = (Geometry("long_wide", 7.0, 8.0),
          Geometry("short_wide", 7.0, 0.15),
          Geometry("short_narrow", 0.42, 0.15))


def default_geometries() -> dict[str, dict[str, Geometry]]:
    """device -> geometry name -> Geometry (W/L in um). Each lies in a bin of the
    micro-binned legacy cards (checked by tests/test_mc.py)."""
    return {dev: {g.name: g for g in _GEOMS} for dev in DEVICES}


def progress(msg: str) -> None:
    print(f"[wacor] {msg}", file=sys.stderr, flush=True)


# --------------------------------------------------------------------- dies
def draw_dies(stat_params: list[StatParam], n_dies: int, seed: int) -> list[dict[str, float]]:
    """n_dies draws of the statistical params, die after die, param after param in
    the given order, from numpy default_rng(seed). Die i does not depend on n_dies."""
    rng = np.random.default_rng(seed)
    dies = []
    for _ in range(n_dies):
        dies.append({p.name: float(rng.normal(p.mean, p.sigma)) for p in stat_params})
    return dies


# ---------------------------------------------------------------- evaluator
def _deck_param_values(model_path: Path, names: set[str]) -> dict[str, float]:
    """Plain-number `.param name = value` lines of a model deck, for `names`."""
    out: dict[str, float] = {}
    pat = re.compile(r"^\.param\s+([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
    for line in Path(model_path).read_text().splitlines():
        m = pat.match(line.strip())
        if m and m.group(1).lower() in names:
            out[m.group(1).lower()] = float(m.group(2))
    missing = names - set(out)
    if missing:
        raise ValueError(f"{model_path}: no plain-number .param for {sorted(missing)}")
    return out


def _fmt(v: float) -> str:
    if not math.isfinite(v):
        raise ValueError(f"non-finite parameter value {v}")
    return f"{v:.15g}"


def _vectors() -> list[tuple[str, str]]:
    return [(d, g) for d in DEVICES for g in GEOMETRIES]


def render_iv_deck(model_path: Path, settings: list[dict[str, float]],
                   geometries: dict[str, dict[str, Geometry]] | None = None,
                   vg_step_v: float = VG_STEP_V) -> str:
    """The iv.sp deck text for a batch of alterparam settings."""
    geometries = geometries or default_geometries()
    names = sorted({k.lower() for s in settings for k in s})
    base = _deck_param_values(model_path, set(names)) if names else {}
    vecs = " ".join(f"i(vm_{d}_{g})" for d, g in _vectors())
    ctl = []
    for i, s in enumerate(settings):
        s_low = {k.lower(): float(v) for k, v in s.items()}
        # every name in every setting: alterparam values persist across settings
        alters = [f"alterparam {n}={_fmt(s_low.get(n, base[n]))}" for n in names]
        ctl.append(render(DECKS_DIR / SETTING_DECK, index=i, vectors=vecs,
                          alterparams="\n".join(alters + (["reset"] if names else []))
                          or "* no parameter change",
                          vds_lin_v=_fmt(VDS_LIN_V), vg_max_v=_fmt(VG_MAX_V),
                          vg_step_v=_fmt(vg_step_v), vdd_v=_fmt(VDD_V)).rstrip())
    values = {"model_path": str(Path(model_path).resolve()), "temp_c": _fmt(TEMP_C),
              "vds_lin_v": _fmt(VDS_LIN_V), "vdd_v": _fmt(VDD_V), "control": "\n".join(ctl),
              "nmos_cell": DEVICE_CELL_NAMES[NMOS], "pmos_cell": DEVICE_CELL_NAMES[PMOS]}
    for d in DEVICES:
        for g in GEOMETRIES:
            geo = geometries[d][g]
            values[f"{d}_{g}_w"] = _fmt(geo.w_um)
            values[f"{d}_{g}_l"] = _fmt(geo.l_um)
    return render(DECKS_DIR / DECK, **values)


def simulate_figures(kit: Kit, work_dir: Path, settings: list[dict[str, float]], *,
                     model_path: Path | None = None,
                     geometries: dict[str, dict[str, Geometry]] | None = None,
                     labels: list[str] | None = None, half_vds: bool = True,
                     vg_step_v: float = VG_STEP_V) -> list[dict[str, float]]:
    """The 18 figures (FIGURE_KEYS) for each setting, all in ONE ngspice process.

    settings: alterparam values, e.g. a die's statistical params or the nine hooks
    `wacor_<dev>_<param>`; a name absent from one setting but present in another
    takes the model deck's own value. model_path: a model deck written by
    models.build_model_deck (default: a fresh one at the statistical means in
    work_dir/models). labels name the settings in errors. half_vds=False only for
    the planted-fault test. Any failure or non-finite figure raises SpiceError.
    """
    work_dir = Path(work_dir)
    work_dir.mkdir(parents=True, exist_ok=True)
    if model_path is None:
        model_path = build_model_deck(kit, work_dir / "models").path
    labels = labels or [f"setting {i}" for i in range(len(settings))]
    if len(labels) != len(settings):
        raise ValueError("one label per setting")
    if not settings:
        return []
    for old in list(work_dir.glob("lin_*.txt")) + list(work_dir.glob("ion_*.txt")):
        old.unlink()
    deck = work_dir / "iv.sp"
    deck.write_text(render_iv_deck(Path(model_path), settings, geometries, vg_step_v))
    point = f"{len(settings)} settings ({labels[0]} .. {labels[-1]})"
    try:
        run_ngspice(deck, point)
    except SpiceError as exc:
        # name the first setting that left no output (ngspice stops at the failure)
        for i, label in enumerate(labels):
            if not ((work_dir / f"lin_{i}.txt").exists() and (work_dir / f"ion_{i}.txt").exists()):
                msg = str(exc)
                prefix = f"ngspice failed: deck {exc.deck}, point {exc.point}: "
                detail = msg[len(prefix):] if msg.startswith(prefix) else msg
                raise SpiceError(deck, f"{label} (setting {i} of {point})", detail) from None
        raise
    n_lin = int(round(VG_MAX_V / vg_step_v)) + 1
    out = []
    for i, label in enumerate(labels):
        lin = _read(work_dir / f"lin_{i}.txt", deck, label, n_lin)
        ion = _read(work_dir / f"ion_{i}.txt", deck, label, 1)
        figs: dict[str, float] = {}
        for j, (d, g) in enumerate(_vectors(), start=1):
            where = f"{label}, {d} {g}"
            sign = 1.0 if d == NMOS else -1.0  # PMOS drain current flows out of vm_*
            i_on = sign * ion[0, j]
            if not (math.isfinite(i_on) and i_on > 0):
                raise SpiceError(deck, where, f"ION {ion[0, j]:g} A has the wrong sign or "
                                 "is not finite (device type or wiring)")
            try:
                f = measure.figures(np.abs(lin[:, 0]), sign * lin[:, j], VDS_LIN_V, i_on,
                                    half_vds=half_vds)
            except measure.MeasureError as exc:
                raise SpiceError(deck, where, str(exc)) from None
            for name, v in f.items():
                if not math.isfinite(v):
                    raise SpiceError(deck, where, f"{name} is not finite")
                figs[figure_key(d, g, name)] = v
        out.append({k: figs[k] for k in FIGURE_KEYS})
    return out


def _read(path: Path, deck: Path, label: str, n_rows: int) -> np.ndarray:
    if not path.exists():
        raise SpiceError(deck, label, f"no output {path.name}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as exc:
        raise SpiceError(deck, label, f"unreadable {path.name}: {exc}") from None
    if data.shape != (n_rows, 1 + len(_vectors())):
        raise SpiceError(deck, label, f"{path.name} has shape {data.shape}, "
                         f"expected {(n_rows, 1 + len(_vectors()))}")
    if not np.all(np.isfinite(data)):
        raise SpiceError(deck, label, f"non-finite value in {path.name}")
    return data


# ----------------------------------------------------------------- the stage
def _signature(model_text: str, dies: list[dict[str, float]], idx: list[int],
               geometries: dict[str, dict[str, Geometry]]) -> str:
    h = hashlib.sha256()
    h.update(model_text.encode())
    h.update((_deck_text() + json.dumps([VDS_LIN_V, VDD_V, TEMP_C, VG_STEP_V, VG_MAX_V])).encode())
    h.update(json.dumps(records.to_json(geometries), sort_keys=True).encode())
    h.update(json.dumps([[i, dies[i]] for i in idx], sort_keys=True).encode())
    h.update(Path(measure.__file__).read_bytes())
    return h.hexdigest()


def _deck_text() -> str:
    return (DECKS_DIR / DECK).read_text()


def _run_chunk(kit: Kit, model_path: Path, chunk_dir: Path, idx: list[int],
               settings: list[dict[str, float]], labels: list[str], signature: str,
               geometries) -> list[dict[str, float]]:
    done = chunk_dir / "chunk.json"
    if done.exists():
        try:
            saved = json.loads(done.read_text())
            if saved.get("signature") == signature:
                return saved["figures"]
        except (ValueError, KeyError):
            pass
    figs = simulate_figures(kit, chunk_dir, settings, model_path=model_path,
                            geometries=geometries, labels=labels)
    tmp = done.with_suffix(".json.tmp")
    tmp.write_text(json.dumps({"signature": signature, "indices": idx, "figures": figs}))
    tmp.replace(done)
    return figs


def run_dies(kit: Kit, mc_dir: Path, n_dies: int, seed: int, n_workers: int,
             geometries: dict[str, dict[str, Geometry]] | None = None,
             dies_per_chunk: int = DIES_PER_CHUNK) -> McResult:
    """Draw n_dies, simulate them (and the nominal die) in parallel chunks."""
    t0 = time.monotonic()
    mc_dir = Path(mc_dir)
    geometries = geometries or default_geometries()
    deck = build_model_deck(kit, mc_dir / "models")
    model_text = deck.path.read_text()
    draws = draw_dies(deck.stat_params, n_dies, seed)
    nominal_setting = {p.name: p.mean for p in deck.stat_params}
    # task 0: the nominal die; then chunks of dies
    tasks: list[tuple[str, list[int], list[dict[str, float]], list[str]]] = [
        ("nominal", [-1], [nominal_setting], ["nominal die"])]
    for c, start in enumerate(range(0, n_dies, dies_per_chunk)):
        idx = list(range(start, min(start + dies_per_chunk, n_dies)))
        tasks.append((f"work_{c}", idx, [draws[i] for i in idx], [f"die {i}" for i in idx]))
    all_dies = draws + [nominal_setting]  # index -1 -> nominal
    results: dict[str, list[dict[str, float]]] = {}
    progress(f"mc: {n_dies} dies (seed {seed}) in {len(tasks) - 1} chunks + nominal, "
             f"{n_workers} workers, {mc_dir}")
    with ThreadPoolExecutor(max_workers=max(1, n_workers)) as pool:
        futs = {}
        for name, idx, settings, labels in tasks:
            sig = _signature(model_text, all_dies, idx, geometries)
            futs[pool.submit(_run_chunk, kit, deck.path, mc_dir / name, idx, settings,
                             labels, sig, geometries)] = (name, idx)
        for n_done, fut in enumerate(as_completed(futs), start=1):
            name, idx = futs[fut]
            results[name] = fut.result()  # a SpiceError stops the stage, naming the die
            progress(f"mc: {n_done}/{len(tasks)} {name} ({len(idx)} dies) done, "
                     f"{time.monotonic() - t0:.1f} s")
    dies = []
    for name, idx, _, _ in tasks[1:]:
        for i, figs in zip(idx, results[name]):
            dies.append(DieFigures(die=i, stat_values=draws[i], figures=figs))
    return McResult(kit=kit.name, n_dies=n_dies, seed=seed, geometries=geometries,
                    vds_lin_v=VDS_LIN_V, vdd_v=VDD_V, temp_c=TEMP_C,
                    nominal=results["nominal"][0], dies=dies)


def run(cfg, run_dir: Path) -> McResult:
    """The mc stage: writes run_dir/mc/mc.json."""
    kit = open_kit(cfg.kit)
    mc_dir = Path(run_dir) / "mc"
    t0 = time.monotonic()
    res = run_dies(kit, mc_dir, cfg.n_dies, cfg.seed, cfg.n_workers)
    records.save(mc_dir / "mc.json", res)
    progress(f"mc: wrote {mc_dir / 'mc.json'} in {time.monotonic() - t0:.1f} s")
    return res


def ion_spread(res: McResult) -> dict[str, float]:
    """1-sigma spread of ION per device and geometry, in % of the mean."""
    out = {}
    for d in DEVICES:
        for g in GEOMETRIES:
            k = figure_key(d, g, "ion_a")
            v = np.array([die.figures[k] for die in res.dies])
            out[k] = float(100.0 * np.std(v, ddof=1) / np.mean(v))
    return out
