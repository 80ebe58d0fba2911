# Wacor architecture

The folder tree is the pipeline. Plain typed records (`wacor/core/records.py`) pass
between the stages as JSON files in a run folder `runs/<name>/` (git-ignored); no stage
reads another's private files. Deck templates, Tcl and Yosys scripts sit beside the code
that fills them.

```
wacor/
  cli.py                 `wacor <stage>` / `wacor run`, the error contract (exit codes)
  core/                  shared: config (+ configs/*.toml), kit paths, records, gates,
                         spice (one renderer, one ngspice runner), tool (every external
                         tool, output streamed to its log), errors
  stats/                 statistics: mc (+ measure, decks/iv*.sp), models (the legacy model
                         deck), corners (+ corners_report: variance.txt, plots), fit
  char/                  characterisation: extract (Magic, magic/extract.tcl; hd from its
                         .mag layouts, hdll from its GDS), cdl (a kit CDL cell, hdll's,
                         as the plain kind: sky130_fd_pr__ names, special_ below 0.42 um,
                         m= expanded), modelbins (which device sizes a model card's bins
                         cover, by ngspice's own rule; a named bin for a size none
                         covers: the nearest bin at its length, copied to that one size;
                         bincheck measures what the copy gives), functions
                         (Liberty `function`), arcs (arc planning: every sensitising
                         state of each kit timing group), sources
                         (model sets), waveform (measurement in one place), runner (the
                         point runner and task pool, decks/char_*.sp), combinational (the
                         combinational delay arc kind: one task per state, edge and slice
                         of the grid; the merge takes each table's latest state), flop (a
                         flop's trials: clock and data PWL, several per ngspice process,
                         decks/char_flop*.sp, kept per trial), clocked (the rising_edge
                         CLK->Q arc kind and the flop's pin capacitance), constraint
                         (setup_rising, hold_rising, min_pulse_width by a search to
                         <= 1 ps), flopcell (a flop's tasks and merge; a scan flop,
                         hdll sdfxtp_1: its other data inputs held by
                         decks/char_flop_sides*.sp, CLK->Q per `when` group, checks on
                         D, SCD and SCE, the worst state written), refine (the adaptive
                         index's rule, pure: probes, the share of the bound, splits,
                         count limits), rounds (its rounds over a library: one
                         refinement a cell, pin pair and output edge over every written
                         corner), stage
  liberty/               Liberty: kitlib (the kit reader: header, cells, grids; a .lib.gz
                         read in memory), writer, the read-back of our own files
  signoff/               sign-off: stage (one function a section), session (the Signoff
                         record the sections write into; both libraries and every
                         corner of a check run at once, joined in order), report (report.md),
                         one module per check: compare (kit tables), offgrid
                         (+ offgrid_points: the fixed fractions and the review points),
                         listed (the left-out list's verdicts), passed (the last
                         Liberty files that passed, liberty/passed/), cellorder, pathcheck
                         (+ pathrecords, pathfiles, pathspice, decks/path_*.sp;
                         pathdesign: the design built from the written cells, path<n>
                         or reg<n> with the library's flop at both ends; designs/:
                         path8, reg8, path8_hdll, reg8_hdll, the full designs it is
                         held to), sdf (SDF that
                         keeps both senses of a non-unate arc: edge-qualified IOPATHs,
                         and the round-trip check per arc and sense; sdfcond: hdll's
                         COND IOPATHs checked per `when` group, path_sdf_cond.tcl), timing, mcmm,
                         sdc (the spec's SDC and preamble), twins (hd against hdll arc
                         by arc: hdll/hd ratios, each corner's shift in both, the shift
                         agreement gate, sign-off section `twins`; twins_report: its
                         twins.md and command line)
    refs/                the independent references: devref (devices, decks/iv_ref.sp),
                         refchecks (OpenSTA's reading of a flop's timing-check tables at
                         given clock and data slews, ref_checks.tcl),
                         reference (cell edges, decks/ref_edge.sp), and what the
                         reference owns: reffunction (its reading of a Liberty function
                         and its own sensitising states), refarcs (the arc rule on its
                         own: latest state, per-group and per-pair checks),
                         refliberty (its reading of a Liberty), refkit (the kit header's
                         thresholds, the CDL port order), refsta + ref_query.tcl (its
                         OpenSTA query); refflop (a flop's CLK->Q, pin capacitance and
                         the capture/fail checks at every setup, hold and pulse-width
                         entry), refflop_deck (its own flop deck, decks/ref_flop*.sp),
                         refflop_lib (its own reading of a flop's Liberty groups)
    tools/               the tool runners: sta (+ sta/*.tcl), synth (Yosys: the map,
                         the proofs, the usage and clock gates; + yosys/), genlib (what
                         the map reads from a Liberty: cell functions, the genlib, the
                         helper techmap), pnr (OpenROAD, flow/path_pnr.tcl)
```

| stage | package | reads | writes |
|---|---|---|---|
| mc | `wacor/stats/mc.py` | config | `mc/mc.json` (`McResult`) |
| corners | `wacor/stats/corners.py` | `mc/mc.json` | `corners/corners.json` (`CornerSet`), `ion.png`, `vt.png`, `variance.txt` |
| fit | `wacor/stats/fit.py` | `corners/corners.json` | `fit/fit.json` (`{corner: CornerFit}`), `fit/models/<libcorner>/models.lib.sp` |
| char | `wacor/char/stage.py` | fit models, kit netlists and Liberty | `char/<libcorner>/<kind>/cells.json` (`list[CellChar]`) |
| liberty | `wacor/liberty/stage.py`, `writer.py` | char, `LEFT_OUT.toml` | `liberty/<library>__<libcorner>_025C_1v80.lib` without the listed cells; `liberty/left_out/` the listed cells alone (sign-off's only); `liberty/left_out.json` the list used |
| signoff | `wacor/signoff/stage.py` | everything | `signoff/report.json`, `signoff/report.md`; exit 1 on any gate miss |

`<libcorner>` is `tt` (the nominal legacy models re-characterised: statistical parameters
at their means, no shifts) or `ep` + label (`epSS`, `epFF`, `epFS`, `epSF`), one for each
corner in the job's `characterise` list (every corner must measure as its name); `char`
refuses to run without the fit's models for each. `<kind>` is `extracted` or `plain`
(ep corners: `extracted` only; tt and kit_tt both, for the comparison with the kit's tt
tables). A stage run anew marks every later stage stale.

A job with a `twin_library` (the default: hdll beside hd) gives that library a run folder
of its own inside the job's, `runs/<name>/<twin_library>/`, holding its own `char/`,
`liberty/` and `signoff/` and its job (`config.json`: the twin's library and cells); its
`corners/` and `fit/` are links to the job's, so both libraries are characterised from the
same fitted models. The char stage plans both libraries' tasks and runs them in one pool
(the costliest first); the liberty stage writes both in turn; sign-off runs every
per-library section on each, the two libraries at once and each check's corners at once
(`wacor/signoff/session.py`: each corner into a record of its own, joined in corner
order, so the report reads as a run one corner after the other writes it), at most the
job's workers' tools at a time (`wacor/core/tool.py` `slots`); the twin's report in its
own folder, its sections also in the job's report as `<twin_library>:<section>`; then
`twins`, hd against hdll arc by arc from the written Liberty files (`signoff/twins.md`).

Shared pieces:
- `wacor/core/tool.py` — `run_logged(cmd, cwd, log, env, timeout_s)`: every external tool
  runs through it, its output streamed into the log while it runs; it reaps the child
  with `os.wait4`, so `ToolRun.core_s` is that child's own CPU seconds; inside
  `slots(n)` at most n tools run at once, whichever thread starts them; `stop_all()`
  (the cli's handler of a first SIGINT or SIGTERM) kills every running tool and makes
  every later start raise KeyboardInterrupt, so every pool drains at once.
- `wacor/core/usage.py` — what the simulations cost (issue 16): every ngspice run's CPU
  seconds and transients, with the points, in one process-wide table keyed by kind
  (char: combinational, clk_q, setup_hold, pulse_width, set per task in the executor's
  worker thread; sign-off: reference, offgrid, path, set per timed section; else
  "other char" / "other signoff" / the stage's name); the cli records each stage's
  table and CPU (process and children) under `usage` in `timings.json`.
  `scripts/bench.py` runs CI's sample into a fresh folder and writes the report
  (`bench/report.md`), with ratios against the previous report.
- `wacor/core/kit.py` — kit paths, `NoKit` (a test of a kit that is absent reports `nokit`).
- `wacor/core/spice.py` — `render(template_path, **values)` fills a deck template;
  `run_ngspice(deck, point)` runs one ngspice (one thread) and raises `SpiceError` naming
  deck and point on any failure.
- `wacor/stats/models.py` — `build_model_deck(kit, out_dir, stat_values=None, shifts=None)`
  writes the two-device legacy model deck (nfet_01v8 + pfet_01v8_hvt) with the 15
  statistical params as plain numbers and the nine-parameter hooks `wacor_<dev>_<param>`
  (relative for u0/a0/pclm, additive otherwise). Both can be moved with
  `alterparam NAME=V` + `reset` inside one ngspice process.
- `wacor/core/gates.py` — every sign-off gate and its limit; the tolerances that guard tool output and inputs are named constants beside their checks. `docs/limits.md` lists every limit with its just-inside and just-past tests (`tests/test_limits.py`, `test_gates.py`, `test_tolerances*.py`).
- `wacor/core/config.py` — the job (`core/configs/default.toml`, `core/configs/ci.toml`);
  `plain_cells` / `twin_plain_cells`: the cells characterised on plain netlists (the
  kit-table figure of that kind), which may name a cell outside `cells`.
- `wacor/core/leftout.py` — `LEFT_OUT.toml`, the committed list of cells whose model misses
  an accuracy gate of the specification (`spec/accuracy.toml`): library, cell, netlist
  kind, the gate, its worst measured value and limit, the run; read and checked whole
  (`LeftOutError`, exit 2). The liberty stage leaves each listed (extracted) cell out of
  every corner's Liberty of its library; sign-off (`wacor/signoff/listed.py`) measures the
  listed cells on their own Liberty with every accuracy gate, keeps their results apart,
  and fails when a listed cell now passes or is not in the job. Designs, paths and Yosys
  maps use the written cells only (`wacor/signoff/pathdesign.py`).

Conventions: units in names; figure keys `{nmos,pmos}_{long_wide,short_wide,short_narrow}_{ion_a,beta,vt_v}`
(magnitudes, PMOS positive); a failed simulation never gets a default; each worker has its own
folder; fixed seeds; limits by count, never by seconds (a tool's timeout is a hang guard only).
