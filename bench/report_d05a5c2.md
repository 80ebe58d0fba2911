# Wacor benchmark

- run: `/tmp/bold/w/runs/bench/ci`, started 2026-12-19 00:02 UTC
- commit: d05a5c2 (from the run folder's bench.json)
- cores the run could use (os.sched_getaffinity): 2
- job: ci, seed 1, 50 dies
- note: `python3 scripts/bench.py` at d05a5c2 (the session's starting commit) on cores 2,3 (`taskset -c 2,3`), side by side with the same at 2d8cc90 on cores 4,5 and CI's clean-clone run on cores 0,1

## Stages

core_s: CPU seconds (user + sys) of the wacor process and every tool it ran during the stage; ngspice core_s: of its ngspice runs alone; wall x cores / CPU: 1 when every core was busy the whole stage; wacor RSS MB: the wacor process's largest resident set up to the stage's end (its whole life so far; '-': not recorded by that run's commit). A tool's own memory is not measured (a child's ru_maxrss counts the forking process's before the exec).

| stage | wall_s | core_s | ngspice core_s | wall x cores / CPU | wacor RSS MB |
|---|---|---|---|---|---|
| mc | 4.5 | 8.24 | 7.62 | 1.092 | - |
| corners | 0.75 | 0.75 | 0 | 2 | - |
| fit | 7.27 | 13.2 | 12.09 | 1.102 | - |
| char | 275.01 | 545.24 | 536.84 | 1.009 | - |
| liberty | 0.52 | 0.52 | 0 | 2 | - |
| signoff | 114.00 | 192.31 | 176.39 | 1.186 | - |
| total | 402.05 | 760.26 | 732.94 | 1.058 | - |

## Kinds

Each kind's ngspice runs: transients ngspice ran, core_s their own CPU seconds. points: char, the grid points simulated (not reused); sign-off, the checks its sections made.

| stage | kind | transients | ngspice_runs | points | transients/point | core_s | core_s/transient | core_s/point |
|---|---|---|---|---|---|---|---|---|
| mc | mc | 0 | 11 | 0 | - | 7.62 | - | - |
| fit | fit | 0 | 20 | 0 | - | 12.09 | - | - |
| char | clk_q | 294 | 12 | 294 | 1 | 76.74 | 0.261 | 0.261 |
| char | combinational | 6376 | 262 | 6370 | 1.001 | 417.01 | 0.0654 | 0.06546 |
| char | pulse_width | 46 | 46 | 12 | 3.833 | 21.14 | 0.4596 | 1.762 |
| char | setup_hold | 44 | 44 | 12 | 3.667 | 21.94 | 0.4987 | 1.829 |
| signoff | offgrid | 955 | 50 | 2288 | 0.4174 | 95.25 | 0.09973 | 0.04163 |
| signoff | other signoff | 0 | 2 | 139 | 0 | 0.892 | - | 0.006417 |
| signoff | path | 42 | 42 | 50 | 0.84 | 32.29 | 0.7689 | 0.6459 |
| signoff | reference | 342 | 30 | 472 | 0.7246 | 47.96 | 0.1402 | 0.1016 |

Sign-off core_s over characterisation core_s: 0.3527 (stage CPU); 0.3286 (ngspice runs only).
