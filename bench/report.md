# Wacor benchmark

- run: `/tmp/helperA/bench_ci`, started 2026-12-18 09:33 UTC
- commit: 309b5c4 (dirty) (from the run folder's bench.json)
- cores the run could use (os.sched_getaffinity): 2
- job: ci, seed 1, 50 dies
- note: run from an export of HEAD 309b5c4 (git archive) plus issue 16 item 1's working-tree files (wacor/core/usage.py, tool.py, spice.py, cli.py, char/runner.py, char/clocked.py, signoff/stage.py, scripts/bench.py), without the constraint-search edits in progress in the checkout; bench.json's commit was set by hand after the run (the export has no .git)

## Stages

core_s: CPU seconds (user + sys) of the wacor process and every tool it ran during the stage; ngspice core_s: of its ngspice runs alone; wall x cores / CPU: 1 when every core was busy the whole stage.

| stage | wall_s | core_s | ngspice core_s | wall x cores / CPU |
|---|---|---|---|---|
| mc | 10.04 | 18.15 | 16.62 | 1.106 |
| corners | 1.84 | 1.82 | 0 | 2.022 |
| fit | 17.3 | 31.17 | 28.33 | 1.11 |
| char | 831.35 | 1646.78 | 1624.48 | 1.01 |
| liberty | 1.08 | 1.06 | 0 | 2.038 |
| signoff | 261.87 | 456.86 | 420.23 | 1.146 |
| total | 1123.48 | 2155.84 | 2089.66 | 1.042 |

## Kinds

Each kind's ngspice runs: transients ngspice ran, core_s their own CPU seconds. points: char, the grid points simulated (not reused); sign-off, the checks its sections made.

| stage | kind | transients | ngspice_runs | points | transients/point | core_s | core_s/transient | core_s/point |
|---|---|---|---|---|---|---|---|---|
| mc | mc | 0 | 11 | 0 | - | 16.62 | - | - |
| fit | fit | 0 | 20 | 0 | - | 28.33 | - | - |
| char | clk_q | 294 | 12 | 294 | 1 | 303.53 | 1.032 | 1.032 |
| char | combinational | 6376 | 262 | 6370 | 1.001 | 1247.10 | 0.1956 | 0.1958 |
| char | pulse_width | 144 | 144 | 12 | 12 | 37.18 | 0.2582 | 3.098 |
| char | setup_hold | 144 | 144 | 12 | 12 | 36.68 | 0.2547 | 3.056 |
| signoff | offgrid | 955 | 935 | 2288 | 0.4174 | 259.84 | 0.2721 | 0.1136 |
| signoff | other signoff | 0 | 2 | 139 | 0 | 1.615 | - | 0.01162 |
| signoff | path | 42 | 42 | 50 | 0.84 | 52.04 | 1.239 | 1.041 |
| signoff | reference | 342 | 302 | 472 | 0.7246 | 106.73 | 0.3121 | 0.2261 |

Sign-off core_s over characterisation core_s: 0.2774 (stage CPU); 0.2587 (ngspice runs only).
