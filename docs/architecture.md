# Wacor architecture

Pipeline, one module per stage, plain typed records (`wacor/records.py`) between them,
JSON files in a run folder `runs/<name>/` (git-ignored):

| stage | module | reads | writes |
|---|---|---|---|
| mc | `wacor/mc.py` (+ `wacor/measure.py`, decks `wacor/decks/iv.sp`) | config | `mc/mc.json` (`McResult`) |
| corners | `wacor/corners.py` (+ `wacor/corners_plot.py`) | `mc/mc.json` | `corners/corners.json` (`CornerSet`), `corners/ion.png`, `corners/vt.png`, `corners/variance.txt` |
| fit | `wacor/fit.py` | `corners/corners.json`, `mc/mc.json` | `fit/fit.json` (`{corner: CornerFit}`), `fit/models/<libcorner>/models.lib.sp` |
| char | `wacor/char.py`, `wacor/extract.py`, `wacor/kitlib.py`, decks `wacor/decks/*.sp` | fit models | `char/<libcorner>/<kind>/cells.json` (`list[CellChar]`) |
| liberty | `wacor/liberty.py` | char | `liberty/<library>__<libcorner>_025C_1v80.lib` |
| signoff | `wacor/signoff.py`, `wacor/sta/*.tcl`, `wacor/yosys/*`, `wacor/flow/*.tcl`, `spec/signoff.toml`; independent references `wacor/devref.py` (devices) and `wacor/reference.py` (cell edges); `wacor/cellorder.py` (each corner's delays on its label's side of tt's); `wacor/mcmm.py` + `wacor/sta/mcmm.tcl` (all corners in one OpenSTA session) | everything | `signoff/report.json`, `signoff/report.md`; non-zero exit on any gate miss |

`<libcorner>` is `tt` (the nominal legacy models re-characterised: statistical parameters
at their means, no shifts) or `ep` + label (`epSS`, `epFF`, `epFS`, `epSF`), one for each
corner in the job's `characterise` list (every corner must measure as its name); `char` refuses to run without the fit's models for each.
`<kind>` is `extracted` or `plain` (ep corners: `extracted` only; tt and kit_tt both, for
the comparison with the kit's tt tables). A stage run anew marks every later stage stale.

Shared pieces (owned by the lead; ask before changing a signature):
- `wacor/tool.py` — `run_logged(cmd, cwd, log, env, timeout_s)`: every external tool runs
  through it, its output streamed into the log while it runs.
- `wacor/kit.py` — kit paths, `NoKit` (a test of a kit that is absent reports `nokit`).
- `wacor/spice.py` — `render(template, **values)` fills `wacor/decks/*.sp`; `run_ngspice(deck, point)`
  runs one ngspice (one thread) and raises `SpiceError` naming deck and point on any failure.
- `wacor/models.py` — `build_model_deck(kit, out_dir, stat_values=None, shifts=None)` writes the
  two-device legacy model deck (nfet_01v8 + pfet_01v8_hvt) with the 15 statistical params as plain
  numbers and the nine-parameter hooks `wacor_<dev>_<param>` (relative for u0/a0/pclm, additive
  otherwise). Both can be moved with `alterparam NAME=V` + `reset` inside one ngspice process.
- `wacor/gates.py` — every tolerance and its check.
- `wacor/config.py` — the job (`configs/default.toml`, `configs/ci.toml`).

Conventions: units in names; figure keys `{nmos,pmos}_{long_wide,short_wide,short_narrow}_{ion_a,beta,vt_v}`
(magnitudes, PMOS positive); a failed simulation never gets a default; each worker has its own
folder; fixed seeds; limits by count, never by seconds.
