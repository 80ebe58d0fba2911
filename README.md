# Wacor

Equal-probability process corners for the sky130 standard cells, built the way
Zhang & Liou (Solid-State Electronics 45 (2001) 1537–1547) describe: die-global
Monte Carlo of the kit's devices gives parametric test data (ION, beta, VT on three
geometries, NMOS and PMOS); PCA; corners on the 3-sigma sphere of the principal
components; nine BSIM parameters fitted per corner; then Liberty for the cells at
each new corner, proven with OpenSTA, Yosys and ngspice.

Scope today (issues #2, #5, #8, #9, #10 and #15): kit sky130A, two libraries from the
same fitted corners. `sky130_fd_sc_hd`: the six combinational cells `nand3_1`, `inv_8`,
`a21oi_1`, `o22ai_1`, `mux2_1`, `xor2_1` (every timing group the kit lists, every
sensitising side-input state, the non-unate pairs of xor2 and mux2 S) and the flop
`dfxtp_1` (CLK->Q, setup and hold by a search to 1 ps, min_pulse_width, its ff group).
`sky130_fd_sc_hdll`: their seven twins, the same six and the scan flop `sdfxtp_1` (the
twin of dfxtp_1: CLK->Q per `when` state, setup and hold on D, SCD and SCE,
min_pulse_width, ff and test_cell), every `when` group with its `sdf_cond`. Each is
characterised at the kit's own `tt`, re-characterised, and at the four equal-probability
corners `epSS`, `epFF`, `epFS`, `epSF` (real NMOS/PMOS skews); every sign-off gate runs
at every corner for both libraries, with one multi-corner OpenSTA session over each
library's five and hd against hdll arc by arc (`signoff/twins.md`).

**What is written.** Every accuracy limit is the specification's (`spec/accuracy.toml`),
and a cell whose model misses one leaves the library by name: `LEFT_OUT.toml` lists it
(library, netlist kind, the gate, its worst measured value against the limit, the run),
the liberty stage leaves it out of all five corners' files of its library, and
`NOT_YET_MET.md` names it with its error. Today (default job, issue 15) the first and
last intervals of the kit's 7-point slew index take most cells out: the falling delay
of every cell whose output a slow input ramp switches through its pull-down bows between
the last two grid slews (0.651 and 1.5 ns), and bilinear interpolation there misses
direct runs by up to 2.3x the point bound, although every table equals direct runs at
its grid points. The ten libraries written hold `mux2_1` and the flop (`dfxtp_1` in hd,
`sdfxtp_1` in hdll); `nand3_1`, `inv_8`, `a21oi_1`, `o22ai_1` and `xor2_1` are left out
of both (each measured and reported at every corner, below); the plain-netlist models
of both flops, never written, miss the kit-table median and are listed the same way. The adaptive index
(issue 17: lines added to every written table where its own interpolation bends) is
built and brings the cells back (CI's job with it on at 7d25ca6: every hd cell but
`inv_8` written, sign-off PASS, off-grid worst 0.69 of the bound), but it is off by
default (`refine = true` turns it on): with it CI's job takes about 50 minutes on two
cores, past the 45 allowed (NOT_YET_MET.md). Sign-off runs on what is written (its routed path, Yosys designs and multi-corner STA
use the written cells only) and also measures every listed cell: it fails when a written
cell misses, when a listed cell now passes, and when a listed cell is not in the job.

## Set-up on a fresh machine

Run the main job (the embedded default: the scope above, 100 dies, seed 1) into `runs/default/`
(hd in `runs/default/`, hdll in `runs/default/sky130_fd_sc_hdll/`). Measured at commit
b947d51 on this project's 8-core machine, a fresh clone, 8 workers, nothing else
simulating: 26.4 min in all (1584 s: characterisation 1150 s, both libraries in one
pool; sign-off 419 s, both libraries and every check's corners at once, every timing
check held to the point bound against the reference's own search; 12,251 core-s,
sign-off over characterisation 0.36), PASS, 0 of 7,611 checks missed, the wacor
process at most 290 MB resident (`bench/default_job.md`). At a02934d, before that
search: 26.0 min (sign-off 398 s). The same job at d05a5c2 on the same machine took
31.1 min (characterisation 1148 s, sign-off 700 s: `bench/default_job_d05a5c2.md`). Cost per core differs between machines of the same
kind: the same characterisation transients (59,940) took 8,639 core-s here at d05a5c2
and 20,424 on another machine at 817510a, where the whole job took 72 min.

    python3 -m pip install -r requirements.txt && bin/wacor run

Run the tests (installs what they import, checks the EDA tools, runs the pipeline on
CI's fixed sample into `runs/ci/`, then every test; `.ci/run` calls this):

    bash scripts/test.sh

CI's fixed sample (`wacor/core/configs/ci.toml`, its comments give each reason): 50 dies,
seed 1; tt and one of the four ep corners, `epFS`; the seven hd cells on the kit's full
7x7 grids, every sensitising state; dfxtp_1's setup and hold at one point of the kit's
3x3 constraint grid (`constraint_grid = [0]`: clock and data slew 0.01 ns; every
min_pulse_width point); plain netlists at tt for `nand3_1` and `dfxtp_1` (`plain_cells`:
the specification's second kit-table figure, one combinational cell and the flop, whose
listed plain model must still miss); the kit's combined tt is not characterised
(`kit_family = false`). Sign-off then runs every gate on that: the written cells
(mux2_1 and dfxtp_1) through the reference, the off-grid points
(`wacor/signoff/offgrid.py`, `offgrid_points.py`), the routed path they make, OpenSTA's
reads, Yosys's maps and proofs, and every listed cell measured at both corners. Why
epFS: sign-off fails when a listed cell passes, and some listed cells miss the point
bound only at the fast-NMOS corners (hdll's nand3_1 and xor2_1: epFS 1.47x / 1.36x, tt
0.97x / 0.89x); at epFS every listed cell misses and every written one passes. epSS
(with the kit's max RC rules), epFF and epSF run in the default job. No twin library in
CI (issue 15, CI within 45 minutes on two cores): hdll, its scan flop and the hd/hdll
twin gate run in the default job, whose committed samples (`samples/`) the tests check,
and in their own tests (`tests/cases/hdll_*.lib`, small Liberty samples: the
reference's `when`-group and capture/fail checks, the routed `reg8_hdll` at tt; the
twin gate on made-up tables, `tests/test_twins.py`); with
hdll, CI's characterisation took 2319 s on two cores (hdll 1138 s, 446 s of it
sdfxtp_1's plain netlist). Why a sample of the corners and not of the grid: a 4x4 or
5x5 subset of the grid puts the path check's interpolation 2–4x the point bound off
(dropping the 0.12 or 0.28 ns slew). CI's time, `.ci/run` on a clean clone on two cores
(`taskset -c 0,1`, empty HOME, CI=true), on this project's current machine: 41.0 min at
e4518b4, green (1,934 passed; the tests 1,520 s in two processes; nothing else running;
not compared with bb9e898's figures below in one run: the machine may have changed);
d26efd4 red after 46 min (the Ctrl-C hang held one test process 22 min, others running
beside it); 17.3 min at
bb9e898, green (1,874 passed; the tests 674 s in two processes, `tests/test_interrupt.py`
and the flop reference's search among them; nothing else simulating); 16.0 min at
bd8de54 (1,816 passed, with single test files run on two other cores meanwhile). On the machine
before it, with a default job on five of the other six cores: 40.6 min at b8b1846, green (tests 1109 s, 1661 passed; other test
and bench work on four other cores); 32.2 min at commit 84feec6, green (1931 s:
characterisation 618 s, sign-off 268 s, PASS 0 of 905 checks; the tests in two processes
988 s, 1661 passed); 35.7 min at d718d93; 37.0 min at 309b5c4 (the first
with the cut model decks, other ngspice work on four other cores); before them
(commit fa3e0c8, machine quiet) 45.9 min.

The EDA tools come with the machine (ngspice 45, OpenSTA `sta` 3.1.0, Yosys 0.69,
OpenROAD 26Q2, Magic 8.3, the kit under `$PDK_ROOT`); `scripts/check_tools.sh`
fails with a clear message where one is missing or of another version.
Python packages are pinned in `requirements.txt` (numpy, scipy, matplotlib, pytest,
liberty-parser with the lark, sympy and mpmath it imports); every package the brief names
is served, the fit uses scipy (`least_squares`), not lmfit. Liberty is read with
liberty-parser (GPL-3.0-or-later), the kit's file one needed cell at a time: whole, the
13 MB hd tt file takes 4.6–16 s with it against 1–2.7 s with the tokenizer it replaced
(`wacor/liberty/parse.py`); Liberty is written by Wacor's own writer.
`bin/wacor` runs the package from the checkout; `pip install -e .` (pyproject.toml)
gives the same `wacor` command.

## Exit codes and errors

The whole job is checked before any stage runs (types and ranges of every key, the
kit, every cell in the kit's Liberty; `LEFT_OUT.toml`: each entry's library in the
job's kit and its limit the specification's), and the outputs the first stage reads are read;
a job or an output that fails changes nothing in the run folder (`--force` included).
`wacor run` and `wacor signoff` end with a short summary on stdout; every sub-command
has its own `--help`. Classes and codes: `wacor/core/errors.py`.

| exit | meaning | example (stderr) |
|---|---|---|
| 0 | every stage asked for finished; sign-off: every gate passed | `sign-off PASS: 0 of 5259 checks missed (default)` (stdout) |
| 1 | a sign-off gate missed (the summary still printed) | `wacor: sign-off failed: gate(s) missed:` then one line a miss, e.g. `[MISS] playback nmos_short_wide_ion_a: 0.0123 (limit 0.01)` |
| 2 | bad input: the job, the kit, a cell, a stage output that cannot be read; one line naming it and what to do | `` wacor: error: runs/x/mc/mc.json cannot be read (Unterminated string starting at: line 101 column 5 (char 2985)): rerun `wacor mc --force --run runs/x` `` |
| 3 | a tool or simulation failure, naming the deck or script and the point | `wacor: tool failure: ngspice failed: deck /home/me/wacor/runs/x/mc/work_3/iv.sp, point die 17: no output lin_2.txt` |

A first Ctrl-C (SIGINT) or SIGTERM kills every tool the job is running and starts no
other, keeps every point, pack and stage finished before it, prints
`wacor: interrupted; the same command resumes` and exits 130; pressing again changes
nothing. The stop runs in a thread of its own: a handler that took the tools' lock hung
sign-off when a second Ctrl-C came while the first was handled (CI at d26efd4;
`tests/test_interrupt.py` now fails by its timeout instead of waiting on the process),
and a stopped run leaves by `os._exit(130)` with the handler still installed, so a late
Ctrl-C during the interpreter's finalisation cannot end it by the signal instead of exit
130 (`tests/test_interrupt.py` at the commit that added it, on two cores: a small job
from CI's fitted models in characterisation and CI's finished run in sign-off, exit
0.27–0.28 s after the signal, no tool begun after it; the reruns gave the same
cells.json bytes and the same sign-off sections).

Anything else is an internal error: one line ending "please report it", exit 4;
`--debug` shows the traceback.

## The pipeline

The folder tree is the pipeline (`docs/architecture.md` has one line a module): `wacor/core`
(config, kit, records, gates, the deck renderer and ngspice runner, the tool runner,
errors), then the stages as subpackages `wacor/stats` → `wacor/char` → `wacor/liberty` →
`wacor/signoff` (with `signoff/refs`, the independent references, and `signoff/tools`,
the OpenSTA/Yosys/OpenROAD runners). Plain typed records (`wacor/core/records.py`)
pass between them as JSON in the run folder. Deck templates, Tcl and Yosys scripts sit
beside the code that fills them. `wacor <stage>` runs one stage, `wacor run` all of them;
a finished stage (and, inside `mc` and `char`, a finished chunk or point) is kept, so an
interrupted run resumes; `--force` redoes. What a verdict was judged by keys it: a
stage is redone (and every later one) when the job changes a key it reads, when
`LEFT_OUT.toml` lists other cells (from `liberty` on), and when the specification's
values it reads differ from those it ran with (`spec_read.json` in the run folder:
`fit` reads `[playback]`, `char` `[point]` (the adaptive index), `signoff` all of
`spec/`; a stage with no record is redone). Progress goes to stderr (`char`: points done
of the total, and how many were reused from an earlier run), wall times to
`timings.json`, and beside them (`usage`) each stage's CPU seconds and, per kind of arc
or check (combinational, clk_q, setup_hold, pulse_width; reference, offgrid, path), the
transients ngspice ran, its runs, their CPU seconds and the points, and the wacor
process's largest resident set (a tool's own is not measured: a child's ru_maxrss
counts the forking process's memory before the exec) (`wacor/core/usage.py`). `python3 scripts/bench.py` runs CI's sample into a fresh
`runs/bench/ci` and writes `bench/report.md` from it (`--reuse --run DIR`: from a
finished run folder), with each figure's ratio to the report it replaces;
`python3 scripts/bench_constraint.py` runs the timing-check search and the bisection
it replaced side by side (`bench/constraint_search.md`). Two runs with the same seed
write the same bytes (Magic's parasitic capacitors are written in a canonical order).

| stage | package | writes |
|---|---|---|
| `mc` | `wacor/stats/mc.py`, `measure.py`, `models.py`, decks `stats/decks/iv*.sp` | `mc/mc.json`: 18 figures per die |
| `corners` | `wacor/stats/corners.py`, `corners_report.py` | `corners/corners.json`, `variance.txt`, `ion.png`, `vt.png` |
| `fit` | `wacor/stats/fit.py` (evaluator in `mc.py`) | `fit/fit.json`, `fit/models/<corner>/models.lib.sp` |
| `char` | `wacor/char/` (extract: Magic; arcs, runner, combinational, waveform; decks `char/decks`) | `char/<corner>/<extracted|plain>/cells.json` (ep corners: extracted only) |
| `liberty` | `wacor/liberty/` (kitlib: the kit's header and grids; writer; reader; parse: liberty-parser) | `liberty/<library>__<corner>_025C_1v80.lib` (the twin library's in `<twin_library>/liberty/`) |
| `signoff` | `wacor/signoff/` (one module a check; `refs/`, `tools/`; Tcl in `tools/sta`, `tools/flow`, `tools/yosys`) | `signoff/report.json`, `report.md`, `twins.md` (the twin's own report in `<twin_library>/signoff/`); on a pass, the Liberty files it passed copied to `liberty/passed/` with `verdict.json` (a failing sign-off leaves the last passing set there, and the summary names the files in `liberty/` that did not pass); exit 1 on any gate miss |

Every tool (ngspice, OpenSTA, Yosys, OpenROAD, Magic) runs through `wacor/core/tool.py`,
which streams its output into a log in the run folder while it runs, so a tool that
hangs is stopped by the runner's safety timeout with the last step it reached named.
Gates and their limits live in one place, `wacor/core/gates.py`; sign-off values (clock,
input transition, load, derates, limits, corner → RC-rule pairs) in `spec/signoff.toml`.
Samples of a passing default run are committed in `samples/` (`scripts/update_samples.py`).

## Method, and the choices made

- **Devices and model family.** The hd cells use `sky130_fd_pr__nfet_01v8` and
  `pfet_01v8_hvt`. ngspice 45 re-draws an `AGAUSS` parameter at every reference, so the
  kit's `mc` sections are not die-to-die; Wacor draws the kit's 15 statistical process
  parameters that reach these two legacy (pm3) cards once per die in Python
  (numpy `default_rng(seed)`, N(0, σ) from `critical.spice`) and writes them as plain
  numbers into a small two-device deck (`wacor/stats/models.py`, written into the run folder,
  loads in 0.2 s). Many dies run in one ngspice process with `alterparam` + `reset`.
  The nominal (`tt`) models are that deck with every statistical parameter at its mean.
- **Geometries** (the largest the micro-binned cards accept): long/wide W/L = 7/8 µm,
  short/wide 7/0.15, short/narrow 0.42/0.15, both devices, 25 °C.
- **Figures.** ION = |Id| at |Vgs| = |Vds| = 1.8 V; beta = gm_max·1e6/|Vds| (µA/V²) from
  the triode sweep at |Vds| = 0.1 V; VT = the tangent at max gm crossing zero current,
  minus |Vds|/2. All magnitudes; PMOS figures positive. The triode sweep runs to 2.5 V
  because slow PMOS long/wide dies peak in gm beyond 1.8 V.
- **Corners.** The 18 figures are standardised; PCA of their correlation matrix.
  k is the larger of the count that keeps 90 % of the total variance (the paper's
  rule) and the count that keeps 90 % of the variance of the NMOS/PMOS mismatch
  (NMOS minus PMOS standardised short ION, each the mean of short/wide and
  short/narrow). Why: with the kit's statistics NMOS and PMOS share most variance
  (tox, CD; short/wide ION correlate 0.87), so the mismatch is a few % of the total
  and sits in later components; with 90 % of the total variance (4 components) no point
  of the 3^4 grid moved NMOS and PMOS apart at all for seeds 2, 4 and 5. On every seed
  tried (1–5, 50/100/200 dies) k is then 5–6 (the paper kept seven). The 3^k grid,
  non-zero levels scaled to (9/u)^1/2: radius 3 in σ units.
  FF and SS: Eq. (4)'s joint cumulative proportion over all 18 figures; ties by
  Eq. (3) with equal weights on the six standardised ION figures, then
  lexicographically. FS and SF: among the grid points that measure as the name, the
  one with the largest Eq. (4) proportion over the figures that set a cell's relative
  pull-down/pull-up drive, NMOS and PMOS short/wide and short/narrow ION; ties by
  Eq. (3) on those four (NMOS minus PMOS speed). Over all 18 figures a skew bounds no
  die (0 at every grid point), and over the ION figures alone the best point is often
  no skew (PMOS −20 %, NMOS −1 %), which is why the candidates are the skew points. No
  grid point measuring as the name, or a named corner that measures otherwise:
  `corners` stops with a named error; nothing mislabelled is characterised. Each corner
  records both Eq. (4) fractions (18 figures and the rule's figures) and the rule that
  decided.
  Labels: per device, F when its ION on both short geometries (short/wide and
  short/narrow, the geometries the cells' devices resemble) is above tt's devices (the
  kit's nominal, which the tt library is characterised with) by more than 0.5 %, S
  when both are below by more than 0.5 %, T otherwise; NMOS first. Why both geometries
  and tt (measured on a hold-out run, seed 2, 50 dies, with short/wide ION against the
  dies' mean): that job's "SF" point moved PMOS short/wide ION +0.8 % but short/narrow
  −9.0 % against tt, and its cells' rising outputs were later than tt's. Labels are
  checked again from figures simulated on the fitted models (`labels_simulated`) and
  at cell level (below).
- **Labels at cell level** (`wacor/signoff/cellorder.py`, section `corner_order`): for
  every arc and delay table, at every grid point where tt's delay exceeds 5 ps and
  the drive sets the delay (tt's output transition at least the input transition),
  epSS must be later than tt and epFF earlier on both output edges; epFS later on the
  PMOS-driven edge (rising output of these inverting cells) and earlier on the
  NMOS-driven one; epSF the reverse. A skew is not checked on a non-inverting arc (both
  devices in each edge). Why only drive-set points (measured, the same hold-out run):
  with a slower input the delay is the ramp's time to the switching threshold, which a
  change of the NMOS/PMOS ratio moves either way: its epSS (NMOS −8 %, PMOS −5 %)
  gave inv_8 cell_rise 6.9 % earlier than tt at slew 1.5 ns, load 0.5 fF.
- **Fit.** vth0, u0, a0, dvt0, pclm, lint, k3, b0, wint, shifted in every bin of the
  card (relative for u0, a0, pclm; additive otherwise), `scipy.optimize.least_squares`
  with the finite-difference Jacobian run as one batch in one ngspice process. Gate:
  1 % on ION and beta, 2 mV on VT, all nine points, played back fresh.
- **Characterisation.** Cells extracted from the kit layout with Magic (capacitance
  only, `ext2spice cthresh 0`), and the kit's plain netlist as the second kind.
  The ep corners are characterised with the extracted netlists only (their Liberty is
  written from them); tt also with the plain netlists, for the kit-table comparison.
  Units, thresholds, `slew_derate_from_library`, operating conditions and each cell's
  grid are read from the kit's tt Liberty header and its tables' indices, never its
  values. Liberty transition = measured 20–80 % time ÷ derate; the input ramp's
  20–80 % time equals the index slew × derate. Input capacitance = the charge into
  the pin between the settled states ÷ the swing, mean of rise and fall. The maximum
  time step follows each point's settling window (below, under the timing checks).
  Each corner's deck is simulated cut to the bins its cells' devices use
  (`wacor/char/modelscope.py`; `char/models/scoped/<corner>/models.lib.sp`, sign-off's
  `signoff/models/<corner>/`): the bins that cover a device, in their order, and the
  parameters the kept text reads. ngspice parses the full deck's 131 bins and 2,900
  parameters in 0.52 s a run, the cut one (hd's eight device sizes) in 0.02 s;
  CI's job gave the same Liberty bytes and sign-off figures with either (commits
  977ff08 and 309b5c4, 50 dies, seed 1), and a test compares ngspice's results through
  both decks for every device size and one cell edge.
  The kit's combined-library tt is characterised too (`char/kit_tt`, job key
  `kit_family`), to report which family the kit's tables follow.
- **Arcs and side-input states** (`wacor/char/arcs.py`, `combinational.py`). Every timing
  group the kit lists for a cell (related_pin, timing_sense, timing_type, `when`) is
  written, with our own tables. Its sensitising states are every level assignment of
  the other inputs under which the related pin moves the output in the group's sense
  (and `when` holds), from the output's Liberty `function`: a21oi B1 has three, o22ai
  A1…B2 three each, mux2 A0/A1 two, the others one. Every state is simulated; hd's
  groups carry no `when`, so the one table written stands for all of them and, as a
  sign-off library must not be optimistic, each table (cell_rise, cell_fall,
  rise_transition, fall_transition) is the latest of the states at each point, table
  by table. The spread between the states is kept per arc (`cells.json`:
  `states`, `state_spread`, `state_spread_ns`) and reported (report.md, "Side-input
  states"). Non-unate pairs (xor2 A and B, mux2 S), which hd writes as a
  positive_unate and a negative_unate group without `when`: each group from its own
  states (xor2 A: positive with B = 0, negative with B = 1; mux2 S: positive with
  A0 = 0, A1 = 1, negative with A0 = 1, A1 = 0). The measured output edges decide each
  group's sense, which must equal the kit's (else a named error naming cell, arc,
  state and point). Input capacitance: the largest over the pin's states of the mean
  of its rise and fall charge.
- **The flop** (`wacor/char/flop.py`, `clocked.py`, `constraint.py`, `flopcell.py`;
  decks `char/decks/char_flop*.sp`). The kit's dfxtp_1 groups are written with our own
  values: CLK->Q (`rising_edge`, `non_unate`: one clock edge moves Q either way, as
  measured) on the kit's clock-slew x load grid; `setup_rising` and `hold_rising` on D
  (rise_constraint / fall_constraint = D rising / falling, on the kit's 3x3 clock-slew x
  D-slew grid); `min_pulse_width` on CLK (rise_constraint the high pulse,
  fall_constraint the low); `clock : true`, the `ff` group, Q's function `IQ`. A flop's
  DC operating point is bistable, so every transient starts with a capturing clock
  pulse (D held) that sets Q, checked before the measured edge (2 % of VDD).
  Criterion (the kit's own `violation_delay_degrade_pct : 10`): a trial passes when the
  flop captures the level it should with CLK->Q at most 10 % later than the same trial
  with the D edge (or pulse) far away; Q carries the grid's smallest load (the smallest
  CLK->Q, so the tightest 10 %). Setup: the smallest D-to-CLK time (50 % to 50 %) that
  passes, the D edge to capture before the clock. Hold: the smallest CLK-to-D time at
  which the old level is still captured when D moves away after the clock. Both D edges.
  min_pulse_width: the narrowest pulse (50 % to 50 %) that still captures, both captured
  levels, the wider written, never below a full-swing triangle (20-80 slew / 0.6, the
  kit's own values at 0.5 and 1.5 ns). The search: each point's bracket has a failing
  end (the D edge wholly past the clock ramp; the triangle) and a passing end (the far
  trial, whose CLK->Q is the reference, run first): a far trial that does not capture
  or a near end that passes is a named error naming the point, never a default. Each
  next trial is placed from the CLK->Q push-out the point's trials measured (ln of it
  is close to a line in the checked time: inverse quadratic interpolation through the
  three captured trials nearest 10 %, else regula falsi, else a line through passes,
  else the bracket split on an asinh scale), nudged 0.5 ps past the estimate so that
  the bracket closes; it ends when the bracket is at most 1 ps wide with its failing
  end run, and the passing end is written; a search not closed in 14 rounds is a named
  error. A pulse check's first round is its far pulse and its floor (the floor is the
  value when it passes). Trials run three a transient as independent flop instances
  (`wacor/char/floppack.py`; a lone point's round up to eight, placed as a ladder of
  slopes from its passes, or from just above a trial that failed). Against the
  bisection it replaced (10 to 13 halvings after the far and near trials, one trial a
  transient; kept in `tests/cases/bisection.py`), on dfxtp_1's 3x3 grid at tt and
  epFS, 9.06 trials and 2.73 transients a point against its 11.67 (0.23; every
  check at most a third: setup and hold 0.19–0.27, min_pulse_width 0.31), every value
  within 0.675 ps of it, at 0.77 of its ngspice CPU (setup and hold 0.57–0.85,
  min_pulse_width 1.35–1.66: most of its points are the floor, two trials either way)
  (`bench/constraint_search.md` at commit 46e5765, `scripts/bench_constraint.py`; a
  CI test holds setup rise at tt and hold fall at epFS to 1 ps and a third of the
  transients). Packing saves transients, not CPU: with one trial a transient, the
  search as it was at d05a5c2 took 0.75 of its packed ngspice CPU at 2.85x its
  transients (tt, the 3x3 grid, every check: 43.1 s against 57.5 s, 379 against 133
  transients; measured once beside other work, not by a committed script).
  Every round runs all points of one (check, edge) in one ngspice process; every
  trial is kept on disk, so a run resumes. Maximum time step: combinational points
  max(1 ps, settling window / 2000), CLK->Q max(1 ps, window / 1000), the checks 5 ps
  (`tests/test_step_rule.py`: within max(0.1 %, 0.1 ps) of a 0.25 ps step on the
  largest-step points). Pin capacitance
  from the charge over quiet windows: CLK rise and fall, D rise and fall while CLK is
  low (the master latch open).
- **Adaptive index** (`wacor/char/refine.py`, `rounds.py`; issue 17; off by default, the
  job key `refine = true` turns it on; with it the cells `LEFT_OUT.toml` lists for an
  off-grid miss pass, and sign-off says so until they are taken off the list). Every
  written table (tt and the ep corners, extracted: every combinational pin pair and every
  CLK->Q, each output edge on its own) keeps the kit's 7x7 index points (the kit-table comparison stays at them) and
  gains lines between them where its own bilinear interpolation misses: round 0
  simulates the grid and the centre of each of its cells (a probe, never written); a
  probe whose direct value lies more than 0.75 of the point bound max(5 %, 2 ps) from
  the bilinear reading of its cell (any table, any written corner, any `when` group of
  the pair) asks for the cell's four edge midpoints, and an edge midpoint above the
  fraction adds a line through it along the axis it tells about (a centre whose edges
  are all within splits both axes); each round simulates the new points and the centres
  of the parts of each bent cell, until no probe is above the fraction, at most 6 rounds
  and 16 lines an axis (limits by count; a pair that stops at one is named in the log,
  `char/refine.json` and the run's summary). Lines sit at linear midpoints of (parts
  of) the kit intervals. All groups of a pin pair at all written corners share one
  index (each output edge its own), so every corner's Liberty holds the same grid for an
  arc. Decided from dense
  direct lines through eight arcs (hd and hdll, tt and epFS): the kit's grid reads up to
  2.1x the bound along slew (the falling delay between the last two slews) and 4.4x
  along load (inv_8 at the largest slews); the rule at 0.75 brought every line of hd
  inv_8, a21oi_1 and nand3_1 to 0.68 of the bound or less (0.5 stopped inv_8 at a
  limit of 10 lines). The kit_tt and plain kinds, compared with the kit's tables at its
  points and never written, keep the kit's grid. Timing-check tables (setup, hold,
  min_pulse_width) are not refined yet (NOT_YET_MET.md, issues 17 and 27).
- **Off-grid points** (`wacor/signoff/offgrid.py`, `offgrid_points.py`). Six fixed
  points an arc, as fractions of each table's log span: three in the middle intervals
  (slew/load positions 1.5/2.5, 3.5/0.5, 4.5/4.5 of the 7-point indices) and three in
  the first and last intervals of both axes (5.5/1.5 and 5.5/5.5: the last slew
  interval, where the falling delay bows most, measured by a sweep of positions
  5.0–6.0; 0.5/5.5: the first slew interval at a large load); besides, the (cell, point)
  pairs a review draw of unseen points found above the bound, on their own arcs, at
  every corner. Each coordinate is then placed on the nearest odd 32nd, in log space,
  of the written interval it lies in (3/32 to 29/32): never an index line or a probe of
  the adaptive index (the only probe inside a written interval is its linear midpoint),
  and sign-off refuses a point on a probe the records name (`tests/test_unseen.py`).
  Each of OpenSTA's values (delay and slew of both edges; a pair as OpenSTA combines
  its groups, and each `when` group or sense alone) is held to the specification's
  max(5 %, 2 ps) against a direct run of the independent reference; OpenSTA's reading
  of each table is held to the same against our own bilinear interpolation of it. No
  arc or cell has a wider bound. A flop's timing checks (setup, hold, min_pulse_width)
  are held to it at their grid points (the reference's own search, below); at unseen
  points between them they are not yet judged (NOT_YET_MET.md, issue 27).
- **Placed-and-routed path**, at every corner (tt included), built from the cells the
  Liberty holds (`wacor/signoff/pathdesign.py`): path8's stages (nand3_1 A, inv_8,
  a21oi_1 B1, o22ai_1 A1, mux2_1 A0, mux2_1 S, xor2_1 A with B = 0, xor2_1 B with A = 1;
  side inputs on ports held by case analysis at the levels measured to be the latest
  state where one is) whose cell is written, chained in that order, between a launch
  and a capture flop when the library holds its flop (hd dfxtp_1; hdll sdfxtp_1 with
  SCE = SCD = 0 on held ports; else port to port): with every cell written it is
  `designs/reg8.v` (hdll `reg8_hdll.v`), which a test holds it to; today, with mux2_1
  and the flop written, `reg2` (dfxtp_1 -> mux2_1 A0 -> mux2_1 S -> dfxtp_1). It is
  placed and routed with a plain OpenROAD script (identical at every corner), extracted with the RC rules
  `spec/signoff.toml` pairs with the corner (tt, epFS, epSF: the platform's nominal
  rules; epSS: the kit's max, epFF: its min); each `report_dcalc` arc, both groups of
  a non-unate pair, is simulated in every sensitising state of its group with the SPEF
  RC network as its load and held to the latest state (the Liberty's rule; the design's
  own state is recorded); the `write_path_spice` deck is run after fixing its 3.1.0
  quirks (1e-3 Ω shorts, `.temp`, endpoint load, a `.meas`) and after checking that its
  side levels make each stage move the way the reported path says (corrected to the
  design's levels, else a gate miss). SDF: OpenSTA writes two IOPATHs without COND for a
  non-unate arc and `read_sdf` keeps the last, silently losing a sense; Wacor rewrites
  each such pair as edge-qualified IOPATHs (`(posedge A) X` positive rise / negative
  fall, `(negedge A) X` negative rise / positive fall; `wacor/signoff/sdf.py`), reads it
  back and holds every arc and sense to OpenSTA's values before writing.
- **Independent references.** Sign-off plays each fitted corner back twice: with the
  fit's own evaluator and with `wacor/signoff/refs/devref.py` (its own deck and
  ngspice-side maths, no code shared with `mc`/`measure`), and re-labels the corner from
  the latter. Every Liberty written is read by OpenSTA and held, at grid points of every
  arc, to `wacor/signoff/refs/reference.py`, which owns what it checks against: its own
  PWL decks (`refs/decks/ref_edge.sp` and `ref_edge_point.sp`: a cell's points batched
  in one ngspice process, `meas` in its control block), its own reading of the Liberty
  (`refliberty.py`, through liberty-parser) and of the kit header's thresholds
  (`refkit.py`), the port order from the kit's CDL (a netlist with other ports, another
  order or other transistor widths is a named error), its own evaluator of the Liberty
  `function` for side inputs, and its own OpenSTA query (`refs/ref_query.tcl`) that asks
  each input edge at its own slew (so a flipped `timing_sense` reads other table entries
  and misses by value) and reads the worst of an arc's timing groups. Output edges and so
  `timing_sense` come from the measured levels, capacitance from the pin charge; delay
  and transition are held to the point bound, sense exactly, capacitance 5 %. Sign-off
  extracts its own netlists from the layout, so a fault in char's netlist (one
  transistor's length doubled) misses at the reference's grid points by value. The
  off-grid points use the same reference, so nothing of `wacor.char` checks itself.
  Where a piece stays shared (liberty-parser; the model-deck writer), a test shows a slip
  in it caught elsewhere by a value (off-grid's OpenSTA-vs-table gate; the playback of
  each corner's figures).
- **Planted faults and mutations.** `scripts/mutate.py` applies each mutation to a
  scratch copy of the repository and runs the tests that must catch it; each is caught
  by a value on the arc or figure concerned (the table it prints is in the closing note
  of issue #7): min taken for max in either STA query, a flipped `timing_sense`,
  cell_fall written from cell_rise, one transistor's length doubled, char's output slew
  thresholds swapped (the transition comes out negative and the writer refuses it,
  naming arc, point and value) or moved, VT without the Vds/2 term. The tests also plant:
  a skew corner with the other skew's label (`test_corners`, and `test_cellorder`: epFS's
  Liberty written under epSF, caught on both edges of every arc by its delays against
  tt's); rise and fall swapped, a unit off by 1000, a wrong `timing_sense`
  (`test_liberty`, `test_reference`); one transistor's length doubled (`test_char`: the
  legacy cards have no bin at L = 0.30 µm for W = 0.65 µm, so that fault is simulated
  with the kit's combined tt models, which take any length). Every limit has a
  just-inside and a just-past case on each side and of each kind: `docs/limits.md`.
- **Tool hangs.** Every tool's output streams into its log while it runs. OpenROAD 26Q2
  can deadlock while exiting after an OpenRCX error (a double free in its RC model's
  destructor, then its SIGABRT handler waits on the allocator lock its own thread holds:
  2 of 40 runs fed a garbage rules file); the RC rules file is now checked before
  OpenROAD runs (a named error), and a 180 s guard (the run takes about 2 s) names the
  last step reached if a hang ever recurs.

## hdll (issue #10)

The job's `twin_library` (default `sky130_fd_sc_hdll`, cells `twin_cells`) is
characterised from the same fitted models as `library` and gets every per-library gate;
its run folder is `runs/<job>/sky130_fd_sc_hdll/` (its own `char/`, `liberty/`,
`signoff/`; `corners/` and `fit/` link to the job's). What differs from hd, and how:

- **Kit files.** hdll lies outside `libs.ref` (`$PDK_ROOT/sky130_fd_sc_hdll`); its Liberty
  is read from `nldm/*.lib.gz` in memory, its header with `slew_derate_from_library :
  0.75` (the ramp's 20–80 % time is slew x 0.75, a measured time is written / 0.75).
- **Netlists.** The CDL as the plain kind (bare device names given their
  `sky130_fd_pr__` subckts, `m=` expanded, transistors narrower than 0.42 µm named
  `special_`, as the kit's hd netlist and Magic's extraction name them); the GDS
  extracted with Magic in the order `gds read`, `readspice`, `load`, the only order that
  keeps the CDL's ports and the right cell.
- **Model coverage.** sdfxtp_1's PMOS MI664 (W 0.75 µm, L 0.18 µm) is in no bin of the
  kit's Monte Carlo card (the card that carries the process statistics, so the corners
  are built on it). It is simulated through a NAMED copy of the nearest bin at its L
  (`…pfet_01v8_hvt__model.63`, W 0.82 µm, copied as `…__model.68` with its box narrowed
  to W 0.75, L 0.18 ± 1 nm; every other parameter, the statistical and fitted shifts
  included, unchanged), written into the run folder beside each corner's deck and logged
  (`wacor/char/modelbins.py`; `char/models/covered/substitutions.json`). Sign-off's
  `model_cover` section measures it at every corner in ngspice, the device alone
  (`wacor/char/bincheck.py`): its |Id|/W lies above both neighbouring bins' own by 0.05
  to 0.75 % (gate: at most 1 % outside their bracket), and a copy of the other
  neighbour (`.50`, W 0.64 µm) gives 0.35 to 1.99 % less current; through that other copy
  sdfxtp_1's CLK->Q moves by 0.5 % at most, its timing checks by 1.95 ps at most. A
  device size no bin covers at its L is a named error (never a bin at another L); a test
  shows every device of every hd and hdll scope netlist covered.
- **`when` groups.** One group per state with its `when` and `sdf_cond`, each
  characterised in its own side-input state; the reference, the off-grid check, the
  path check and the SDF round trip (`COND` IOPATHs as OpenSTA writes them from
  `sdf_cond`) hold every group on its own. The scan flop's CLK->Q groups hold two tables
  each (one output edge), as the kit's.
- **The scan flop.** Setup and hold on D (SCE = 0), SCD (SCE = 1) and SCE (the select
  moving between D and SCD values that differ): the worst state written, the spread
  kept; the reference finds every entry's value in every state with its own search
  and holds the written value to the worst state's.
- **Yosys.** `cntlfsr4s` (cntlfsr4 with a scan chain, ordinary RTL) maps onto hdll with
  every register's D-mux absorbed into sdfxtp_1 (`extract` on a mux feeding a flop, then
  a techmap; the scan flop found by its ff group), all seven cells used, proven
  sequentially equal to the RTL (scan_en held low at the reset edge: it overrides the
  reset).
- **Path.** Routed: OpenROAD with the sky130hd platform's technology LEF and the kit's
  hdll merged LEF (same site `unithd`, same layers; the flow has no hdll platform). The
  LEF's `NOWIREEXTENSIONATPIN` (a LEF 5.5 statement OpenROAD ignores) is allow-listed by
  name where it reads that LEF, no other line. `reg8_hdll`: two sdfxtp_1 (SCE = SCD = 0
  on held ports) around path8's eight stages in hdll cells; `path8_hdll` for six-cell
  libraries.
- **Twins.** `wacor/signoff/twins.py`, sign-off section `twins`, report
  `signoff/twins.md`: per twin table the hdll/hd ratio (median and range over the grid)
  at every corner, each library's shift ep / tt side by side, and the gate on each ep
  corner's worst median |shift_hdll / shift_hd − 1| (`TWIN_SHIFT_LIMIT`, its measured
  reason in the code). dfxtp_1 pairs with sdfxtp_1's SCE = 0 groups (their latest, as
  the combinational twins); SCD/SCE checks have no twin and are listed.
  `python3 -m wacor.signoff.twins_report --hd DIR --hdll DIR --out F` compares any two
  folders of Liberty files.

## Using the corners in OpenSTA or OpenROAD

`wacor/signoff/tools/sta/mcmm.tcl` is the one multi-corner script sign-off runs (`python3 -m
wacor.signoff.mcmm runs/default` runs it on a finished run folder, with each corner's SPEF of
the routed path). The lines a user adds (OpenSTA 3.1.0; in OpenROAD replace
`read_verilog`/`link_design` with `read_lef`/`read_def`):

```tcl
set corners {tt epSS epFF epFS epSF}
define_corners {*}$corners                     ;# before any read_liberty
foreach c $corners { read_liberty -corner $c sky130_fd_sc_hd__${c}_025C_1v80.lib }
read_verilog design.v; link_design top
foreach c $corners { read_spef -corner $c design_$c.spef }   ;# -corner on every SPEF
read_sdc design.sdc                            ;# after the corners and SPEFs
report_checks -path_delay min_max              ;# "Corner:" names the corner of each path
foreach c $corners { puts "$c setup [worst_slack -max -corner $c] hold [worst_slack -min -corner $c]" }
```

In 3.1.0 `report_worst_slack` takes no `-corner`, `read_spef` without `-corner` does
not keep the corners apart, and with `define_scene` an SDC read before the scenes
were defined lost its `set_load`. Sign-off also times each corner alone and requires the same slacks.

## Measured (default job)

See `samples/report.md` for the full sign-off report and `samples/variance.txt` for the PCA.
- PCA: k_total = 4 (cumulative explained variance 0.449, 0.748, 0.889, 0.957), k_skew = 5
  -> k = 5; every corner at radius 3 (|r − 3| < 1e-12), also when projected back from
  its figures.
- Corners (ION against tt's devices, short/wide / short/narrow; Eq. (4) over 18
  figures / over the rule's): SS NMOS −8.4 % / −24.3 %, PMOS −13.0 % / −26.5 % (0.41 /
  0.41); FF +9.7 % / +20.9 %, +15.6 % / +19.9 % (0.38 / 0.38); FS +4.0 % / +7.4 %,
  −4.4 % / −10.0 % (0.00 / 0.35); SF −2.3 % / −15.2 %, +9.6 % / +7.6 % (0.00 / 0.40).
- Playback, worst of the gate (fit evaluator / independent deck): epSS 0.024 / 0.024,
  epFF 0.016 / 0.017, epFS 0.004 / 0.004, epSF 0.030 / 0.030.
- Labels at cell level: 124 delay tables (the flop's CLK->Q included; skews on the
  single-stage cells only), every drive-set point with tt delay > 5 ps on the label's
  side; least margin 3.1 %. Hold-out
  jobs of the spine (seeds 2, 3, 4, 5, 6, 7, 11, 13, 17, 21, 23, 29, 31, 37; 50 to 200
  dies) passed the whole sign-off; with the six cells: seed 3 / 60 dies and seed 11 /
  150 dies, 0 of 5259 checks missed each; with the seven (dfxtp_1 included): seed 3 /
  60 dies (k = 6), 0 of 5944 missed.
- Cells (issue 15; default job, 100 dies, seed 1, commits 00ee29b and 4920bd0, the same
  figures; sign-off PASS, 0 of 8,391 checks missed at 4920bd0): written mux2_1 and
  dfxtp_1; left out of all five files, each with its worst point against the
  specification's max(5 %, 2 ps): nand3_1 1.98x (epFS), inv_8 1.90x (epFS; and its kit
  median 13.0 % against 10 %), a21oi_1 2.28x (tt), o22ai_1 2.20x (epFS), xor2_1 1.87x
  (epFS); dfxtp_1's plain model (CLK->Q 32.4 % against the kit, 25 % allowed) listed the
  same way. Every corner's figure in `NOT_YET_MET.md`.
- Median |error| against the kit's tt tables, per cell (our tt, extracted / plain):
  nand3_1 5.6 / 13.9 %, inv_8 13.0 / 19.9 %, a21oi_1 4.8 / 14.1 %, o22ai_1 8.3 / 14.8 %,
  mux2_1 6.7 / 20.9 %, xor2_1 2.5 / 16.9 %, dfxtp_1 CLK->Q 3.9 / 32.4 %. The gate pools
  the cells written (extracted) and the plain models not listed; each listed cell is
  judged on its own. The kit's combined tt through the same netlists: 7.3 / 10.6 %
  pooled (inv_8 5.3 % extracted, dfxtp_1 5.1 / 24.8 %).
- The flop's timing checks against the kit's tt tables (every point pooled, our tt):
  9.4 % extracted, 31.5 % plain (the kit's combined tt: 10.6 / 28.1 %). Per point (ours
  minus the kit's, tt, extracted): setup rise_constraint +6 … +37 ps, fall_constraint
  +0.3 … +59 ps (ours the more cautious: later data is refused sooner), hold
  rise_constraint −31 … +24 ps, fall_constraint −18 … +45 ps; min_pulse_width high
  151.4 ps (kit 168.7), low 213.0 ps (kit 208.2) at 0.01 ns clock slew, and at 0.5 and
  1.5 ns the ramp's own floor (0.833 and 2.5 ns: the narrowest pulse whose ramps reach
  the rails, slew / 0.6), as in the kit. At the ep corners (against the kit's tt, so
  the corner's shift shows): CLK->Q epSS 23.1 %, epFF 19.4 %, epFS 7.1 %, epSF 6.3 %;
  every point per corner in `samples/report.md`.
- Side-input states (largest spread between a group's states over the grid, tt):
  a21oi_1 B1 cell_rise 40 %, o22ai_1 B2 cell_fall 44 %, A1 cell_fall 25 %, mux2_1 A0/A1
  cell_fall 13 % (report.md lists every arc and corner).
- Every Liberty vs the independent reference at grid points (308 checks a corner, each
  group of xor2 and mux2 S on its own too, the flop's CLK->Q and capacitance): worst
  3.2e-3 of the bound. The flop's timing checks, every entry of every table at every
  corner, against the reference's own deck and its own search to 0.2 ps (the smallest
  D offset or pulse width that captures with CLK->Q at most 1.1x its far-edge value):
  the written value's error as a share of max(5 %, 2 ps), worst over the 42 entries, tt
  / epSS / epFF / epFS / epSF 0.300 / 0.226 / 0.312 / 0.362 / 0.239 (sign-off of the
  default job's characterisation at a02934d, run again at the commit that brought the
  search; a factor of 2, setup for hold or rise for fall misses by tens of ps).
- Off-grid (six fixed points an arc, the first and last intervals included, and the
  review points), worst point as a share of the specification's max(5 %, 2 ps), written
  cells, tt / epSS / epFF / epFS / epSF: 0.66 / 0.53 / 0.86 / 0.84 / 0.53 (mux2_1 sets
  each; dfxtp_1 CLK->Q 0.34 at tt). No arc has a wider bound.
- Routed path of the written cells, `reg2` (dfxtp_1 -> mux2_1 A0 -> mux2_1 S ->
  dfxtp_1; report_dcalc vs ngspice on every arc and group, worst delay / slew;
  write_path_spice arrival): tt 0.41 % / 1.43 %, +0.69 %; epSS 0.65 / 1.55 %, +0.80 %;
  epFF 0.83 / 1.11 %, +0.69 %; epFS 0.50 / 1.55 %, +0.63 %; epSF 0.49 / 1.30 %, +0.69 %.
  Multi-corner session: worst setup slack 3.486 ns at epSS, hold 0.526 ns at epSF. With
  every cell written (issue 9's figures, before the list):
  `reg8` (dfxtp_1 -> nand3_1, inv_8, a21oi_1 B1,
  o22ai_1 A1, mux2_1 A0 and S, xor2_1 A positive and B negative -> dfxtp_1 D, on the
  spec's 5 ns clock, derates and each corner's RC rules; report_dcalc vs ngspice on every
  arc and group, worst delay / slew; write_path_spice from the launch flop's CLK to the
  capture flop's D, arrival): tt 3.5 % / 2.4 %, +1.2 % (1797 vs 1776 ps); epSS 2.2 % /
  1.7 %, +1.4 %; epFF 6.8 % (1.0 ps on inv_8's 14.5 ps, within 2 ps) / 2.8 %, +1.0 %;
  epFS 5.3 % (within 2 ps) / 2.8 %, +1.0 %; epSF 3.2 % / 1.8 %, +1.3 %. CLK->Q alone:
  within 0.4 % delay, 0.8 % slew at every corner. Derated setup slack 2.436 ns (epSS) …
  3.397 ns (epFF), hold 0.527–0.550 ns (input port to the launch flop's D),
  register-to-register hold 1.19–1.87 ns. SDF with edge-qualified IOPATHs for the
  non-unate arcs and the flop's SETUP, HOLD and WIDTH checks: 61 of 61 edges read back
  equal at every corner, no warning (OpenSTA's own SDF loses 6). The combinational
  path alone (`path8`, #8): tt 3.0 % / 2.2 %, +0.4 %; derated setup 1.61–2.49 ns.
- Yosys: `addcmp4` (4-bit adder, window comparator, max/min) maps onto each library
  with all six combinational cells (a21oi 10, inv_8 26, mux2 7, nand3 12, o22ai 5, xor2
  8) and is proven equal to the RTL (SAT miter and equiv_induct); `cntlfsr4` (a 4-bit
  up/down counter and a 4-bit LFSR with load, a registered compare flag, synchronous reset) maps with `dfflibmap` onto
  dfxtp_1 and all six others (dfxtp 9, inv_8 22, nand3 20, a21oi 12, xor2 5, mux2 4,
  o22ai 1) and is proven sequentially equal to the RTL (a SAT miter over clk2fflogic
  models by temporal induction, and equiv_induct) with every library.
- Multi-corner session (reg8): worst setup slack 2.436 ns at epSS, worst hold 0.527 ns
  at epSF, each corner equal to its single-corner run.
- Wall times (issue 15's run: default job, 100 dies, seed 1, commit 4920bd0, 6 cores
  with a CI run and its tests on the other two): mc 9 s, corners 3 s, fit 35 s, char
  5381 s (hd 1423 s, hdll 3910 s, most of it sdfxtp_1's bisected checks on D, SCD and
  SCE), liberty 5 s, sign-off 4234 s (both libraries, every listed cell measured at
  every corner). Issue 9's run (5 cores, the hd cells alone): char 749 s, sign-off
  about 14 min. Two runs with the same seed on one machine write byte-identical
  cells.json and Liberty; mc's last digits differ between machines (issue 15's run on
  a new machine moved ep table values by at most 7e-8 ns (3e-7 relative) against the samples
  of the same code's run at 00ee29b, and no listed figure). CI (`bash .ci/run`) on 2
  cores of a clean clone, empty HOME: see the last closing note.

## Measured (default job), hdll (issue 10)

See `samples/report_sky130_fd_sc_hdll.md` (hdll's own sign-off) and `samples/twins.md`.
Issue 15 (default job, 100 dies, seed 1, commit 4920bd0; sign-off PASS, 0 of 8,391
checks missed, hd and hdll with the list): written mux2_1 and sdfxtp_1; left out, worst
point against max(5 %, 2 ps): inv_8 1.91x (epFS; kit median 14.7 %), a21oi_1 1.87x
(tt), o22ai_1 1.99x (epFS), nand3_1 1.47x (epFS), xor2_1 1.36x (epFS); sdfxtp_1's plain
model (CLK->Q 34.7 %) listed. Written cells off the grid, tt / epSS / epFF / epFS /
epSF: 0.58 / 0.93 / 0.73 / 0.70 / 0.67. Routed `reg2_hdll` (sdfxtp_1 -> mux2_1 A0 ->
mux2_1 S -> sdfxtp_1): worst delay 0.45–0.70 %, slew 1.42–1.78 %, arrival −0.10 …
+0.19 %; MCMM setup 3.271 ns at epSS, hold 0.567 ns at epFF. Twin gate worst 0.0176
(epSF). The figures below are issue 10's, with every cell written.
- Median |error| against hdll's tt tables (our tt, extracted / plain): nand3_1 5.8 /
  15.7 %, inv_8 14.7 / 22.2 % (left out), a21oi_1 4.8 / 15.2 %, o22ai_1 4.8 /
  18.9 %, mux2_1 6.3 / 24.5 %, xor2_1 2.1 / 21.2 %, sdfxtp_1 CLK->Q 4.1 / 34.7 % (the
  plain model listed); pooled 5.1 / 20.2 % (the kit's combined tt: 6.7 / 12.7
  %). sdfxtp_1's timing checks (setup and hold on D, SCD, SCE, min_pulse_width, every
  point pooled): 7.7 % extracted, 23.9 % plain (the kit's combined tt 12.2 / 20.9 %).
- Reference at grid points (649 checks a corner: each `when` group on its own, the
  scan flop's CLK->Q per group, every setup/hold/pulse entry in every state): worst
  0.17 of the bound (epSS); the scan flop's 114 timing-check entries against the
  reference's own search (the worst state's value), worst share of the bound tt / epSS
  / epFF / epFS / epSF 0.300 / 0.362 / 0.363 / 0.300 / 0.300 (the same run as hd's).
- Off-grid worst, share of max(5 %, 2 ps), tt / epSS / epFF / epFS / epSF: nand3_1 0.66
  / 0.66 / 0.61 / 0.63 / 0.64; a21oi_1 0.89 / 0.82 / 1.01 / 1.03 / 0.80 and inv_8 1.49 /
  1.35 / 1.69 / 1.72 / 1.32 (issue 10's points; issue 15's first and last intervals found more); o22ai_1 0.84 / 0.76 / 0.94 /
  0.96 / 0.76; mux2_1 0.32 / 0.20 / 0.39 / 0.34 / 0.22; xor2_1 0.70 / 0.54 / 0.81 / 0.82
  / 0.57; sdfxtp_1 CLK->Q 0.18 / 0.15 / 0.19 / 0.19 / 0.16.
- Routed `reg8_hdll` (report_dcalc vs ngspice on every group, worst delay / slew;
  write_path_spice arrival): tt 4.9 % (1.3 ps) / 1.7 %, +0.7 %; epSS 4.5 % / 2.1 %,
  +0.8 %; epFF 4.5 % / 1.5 %, +0.4 %; epFS 13.8 % (1.3 ps on inv_8's fall, within
  2 ps) / 1.9 %, +0.5 %; epSF 2.7 % / 1.7 %, +0.8 %. Derated setup slack 2.100 (epSS) …
  3.152 ns (epFF), hold 0.567–0.615 ns; SDF 101 edges read back equal at every corner
  (56 in COND groups). MCMM: worst setup 2.100 ns at epSS, hold 0.567 ns at epFF.
- Yosys `cntlfsr4s` on every hdll library: sdfxtp 9, inv_8 23, nand3 20, a21oi 12,
  xor2 5, mux2 4, o22ai 1, proven; `addcmp4` as on hd.
- Model cover (sdfxtp_1's PMOS): the copy's |Id|/W above both neighbours by 0.05–0.75 %
  (gate 1 %); the other neighbour's copy 0.35–1.99 % less.
- Twins: median hdll / hd over all four tables at tt: nand3_1 1.113, inv_8 1.105,
  a21oi_1 1.124, o22ai_1 1.141, mux2_1 1.154, xor2_1 1.140, dfxtp_1/sdfxtp_1 1.218;
  worst median |shift_hdll / shift_hd − 1|: epSS 0.0154 (mux2_1 S->X cell_fall), epFF
  0.0226, epFS 0.0220 (inv_8 A->Y cell_fall), epSF 0.0223 (a21oi_1 B1->Y cell_rise);
  gate 0.03.

## Layout

`wacor/` the package (`core/`, `stats/`, `char/`, `liberty/`, `signoff/`; each with its
`decks/*.sp`, Tcl or Yosys scripts beside its code); `spec/` the specification's values
(`signoff.toml`: clock, derates, limits, corner-RC pairs; `accuracy.toml`: every accuracy
limit, `docs/limits.md` lists them with their tests); `LEFT_OUT.toml` the cells left out
of the written libraries (beside `NOT_YET_MET.md`); `tests/` (inputs the project writes
itself in `tests/cases/`, files taken from elsewhere in `tests/fixtures/`); `samples/`
(the default job's ten Liberty files, its reports, and in `samples/left_out/` the Liberty
of the left-out cells that sign-off measured); `docs/architecture.md`. Nothing from the kit is copied
into the repository: every file a tool needs at run time is written into the run folder.
