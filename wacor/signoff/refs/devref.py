"""An independent reference for the 18 device figures, for checks only.

The Monte Carlo and the fit evaluate the figures with `mc.simulate_figures`
(deck `iv.sp`: one swept gate source, PMOS mirrored by VCVS, 5 mV step, every
die set by `alterparam`) and `measure.py` (five-point gm, parabola at the peak,
tangent in Python). A fault in that path moves targets and playback alike, so a
playback through the same code cannot see it. This module shares NO code with
mc.py or measure.py (it imports neither; tests/test_devref.py checks that):

  * its own deck, `wacor/signoff/refs/decks/iv_ref.sp`, filled by `spice.render`: each device
    has its own drain source; the PMOS sit at the supply (source and body at vdd)
    with their gate swept downwards, not mirrored;
  * a 1 mV gate step; gm from ngspice's `deriv`, its peak and the current there
    from `meas` (max, max_at, find ... at=); beta = gm_max*1e6/|Vds| and
    VT = V1 - |Vds|/2 computed by ngspice (`let`), no Python maths on I-V arrays
    (`meas` keeps 7 significant digits, 5e-7 relative: far below every gate);
  * ION from an operating point (`op`), not a one-point dc sweep;
  * its own copy of the bias values and the geometries (typed here, not taken
    from wacor.stats.mc; tests/test_devref.py checks they are the same numbers).

The model deck is used as written (a die, or a fitted corner, must be in the deck
as plain numbers): no `alterparam`.

Figures are magnitudes (PMOS positive), beta in uA/V^2, VT minus |Vds|/2, keyed by
records.FIGURE_KEYS. Any failure raises spice.SpiceError naming the deck and the
point (the analysis, or the figure) -- never a default value.
"""
from __future__ import annotations

import math
import re
from pathlib import Path

from wacor.core.kit import DEVICE_CELL_NAMES, NMOS, PMOS, Kit
from wacor.core.records import DEVICES, FIGURE_KEYS, GEOMETRIES, Geometry, figure_key
from wacor.core.spice import SpiceError, render, run_ngspice

DECKS_DIR = Path(__file__).resolve().parent / "decks"   # this package's deck templates

DECK = "iv_ref.sp"
VDS_V = 0.1            # |Vds| of the triode sweep (beta, VT)
VDD_V = 1.8            # |Vgs| = |Vds| for ION, and the PMOS supply
VG_SPAN_V = 3.5        # |Vgs| swept 0 .. 3.5 V (slow PMOS peaks past 1.8 V, rare dies past 2.5 V)
VG_STEP_V = 0.001      # 1 mV gate step
TEMP_C = 25.0

# The geometries, typed here (W/L in um), not taken from wacor.stats.mc.
_REF_GEOMETRIES = {"long_wide": (7.0, 8.0), "short_wide": (7.0, 0.15),
                   "short_narrow": (0.42, 0.15)}

_POINT = re.compile(r"^devref point: (.+?)\s*$", re.M)
_FAIL = re.compile(r"(failed!|aborted|^\s*Error|error:|no such vector|doAnalyses|"
                   r"timestep too small|singular matrix)", re.I | re.M)
_VALUE = re.compile(r"^((?:devref_)?(?:nmos|pmos)_\w+?_(?:ion_a|beta|vt_v|peak_v))\s*=\s*(\S+)\s*$",
                    re.M)


def default_geometries() -> dict[str, dict[str, Geometry]]:
    """device -> geometry name -> Geometry, as typed in this module."""
    return {d: {g: Geometry(g, w, l) for g, (w, l) in _REF_GEOMETRIES.items()}
            for d in DEVICES}


def _failed_point(text: str) -> str:
    """The first announced analysis whose stretch of ngspice's stdout shows a failure
    (a failed `meas`, an aborted analysis, an error line), or "" if none does.

    ngspice keeps running the control block after a failed analysis, and its stderr
    comes after all of stdout in the log, so the last announcement is not the point
    that failed; the first one showing a failure is.
    """
    marks = list(_POINT.finditer(text))
    for i, m in enumerate(marks):
        if m.group(1) == "done":
            break
        end = marks[i + 1].start() if i + 1 < len(marks) else len(text)
        if _FAIL.search(text, m.end(), end):
            return m.group(1)
    return ""


def _last_point(text: str) -> str:
    marks = _POINT.findall(text)
    return marks[-1] if marks else "loading the deck"


def _num(v: float) -> str:
    if not math.isfinite(v):
        raise ValueError(f"non-finite deck value {v}")
    return repr(float(v))


def render_deck(model_path: Path, geometries: dict[str, dict[str, Geometry]] | None = None
                ) -> str:
    """The iv_ref.sp deck text for one model deck."""
    geometries = geometries or default_geometries()
    values = {"model_path": str(Path(model_path).resolve()), "temp_c": _num(TEMP_C),
              "vdd_v": _num(VDD_V), "vds_v": _num(VDS_V), "vdp_lin_v": _num(VDD_V - VDS_V),
              "vg_span_v": _num(VG_SPAN_V), "vg_step_v": _num(VG_STEP_V),
              "vgp_end_v": _num(VDD_V - VG_SPAN_V),
              "nmos_cell": DEVICE_CELL_NAMES[NMOS], "pmos_cell": DEVICE_CELL_NAMES[PMOS]}
    for d in DEVICES:
        for g in GEOMETRIES:
            geo = geometries[d][g]
            values[f"{d}_{g}_w"] = _num(geo.w_um)
            values[f"{d}_{g}_l"] = _num(geo.l_um)
    return render(DECKS_DIR / DECK, **values)


def figures(kit: Kit, model_path: Path, work_dir: Path,
            geometries: dict[str, dict[str, Geometry]] | None = None) -> dict[str, float]:
    """The 18 figures (records.FIGURE_KEYS) of the model deck at model_path, from
    one ngspice run of iv_ref.sp in work_dir. Magnitudes, beta in uA/V^2, VT minus
    |Vds|/2. Raises SpiceError naming the deck and the point on any failure.

    kit: the kit the model deck was written from (its device names are used).
    """
    del kit  # the model deck is self-contained; kept for one signature across stages
    model_path = Path(model_path)
    work_dir = Path(work_dir)
    work_dir.mkdir(parents=True, exist_ok=True)
    deck = work_dir / DECK
    for old in (deck, work_dir / (deck.stem + ".out.txt")):
        if old.exists():
            old.unlink()
    if not model_path.is_file():
        raise SpiceError(deck, f"model deck {model_path}", "no such file")
    deck.write_text(render_deck(model_path, geometries))
    where = f"model deck {model_path}"
    try:
        out = run_ngspice(deck, f"{where}, whole deck")
    except SpiceError as exc:
        log = work_dir / (deck.stem + ".out.txt")
        text = log.read_text() if log.exists() else ""
        point = _failed_point(text) or (
            "one of the analyses (ngspice did not say which; last announced: "
            f"{_last_point(text)})")
        msg = str(exc)
        prefix = f"ngspice failed: deck {exc.deck}, point {exc.point}: "
        detail = msg[len(prefix):] if msg.startswith(prefix) else msg
        raise SpiceError(deck, f"{point} ({where})", detail) from None
    points = _POINT.findall(out)
    if not points or points[-1] != "done":
        raise SpiceError(deck, f"{_failed_point(out) or _last_point(out)} ({where})",
                         "ngspice stopped before the end of the deck")
    bad = _failed_point(out)
    if bad:
        raise SpiceError(deck, f"{bad} ({where})", "ngspice reported a failure there")
    got: dict[str, float] = {}
    for name, text in _VALUE.findall(out):
        try:
            got[name] = float(text)
        except ValueError:
            raise SpiceError(deck, f"{name} ({where})", f"not a number: {text!r}") from None
    figs: dict[str, float] = {}
    for key in FIGURE_KEYS:
        if key not in got:
            raise SpiceError(deck, f"{key} ({where})", "no value printed (a meas failed?)")
        v = got[key]
        if not math.isfinite(v):
            raise SpiceError(deck, f"{key} ({where})", f"not finite: {v}")
        if not key.endswith("_vt_v") and not v > 0:
            raise SpiceError(deck, f"{key} ({where})",
                             f"{v:g} is not positive (device type or wiring)")
        figs[key] = v
    # gm must peak inside the sweep, not at its end
    lo, hi = VG_STEP_V, VG_SPAN_V - VG_STEP_V
    for d in DEVICES:
        for g in GEOMETRIES:
            name = f"devref_{figure_key(d, g, 'peak_v')}"
            if name not in got:
                raise SpiceError(deck, f"{d} {g} gm peak ({where})", "no value printed")
            v = got[name]
            if not (math.isfinite(v) and lo < v < hi):
                raise SpiceError(deck, f"{d} {g} gm peak ({where})",
                                 f"gm peaks at |Vgs| = {v:.4g} V, the sweep's end "
                                 f"(0..{VG_SPAN_V} V): no interior maximum")
    return figs
