# Wacor benchmark

- run: `/tmp/bnew/w/runs/bench/ci`, started 2026-12-19 00:02 UTC
- commit: 2d8cc90 (from the run folder's bench.json)
- cores the run could use (os.sched_getaffinity): 2
- job: ci, seed 1, 50 dies
- note: `python3 scripts/bench.py` at 2d8cc90 on cores 4,5 (`taskset -c 4,5`), side by side with the same at d05a5c2 on cores 2,3 (the previous report, bench/report_d05a5c2.md) and CI's clean-clone run on cores 0,1

Ratios are new / previous. The previous figures (bench/report_d05a5c2.md) were measured in a different run (commit d05a5c2, 2 cores), not side by side with this one: the machine's other load may differ between the two.

## Stages

core_s: CPU seconds (user + sys) of the wacor process and every tool it ran during the stage; ngspice core_s: of its ngspice runs alone; wall x cores / CPU: 1 when every core was busy the whole stage; wacor RSS MB: the wacor process's largest resident set up to the stage's end (its whole life so far; '-': not recorded by that run's commit). A tool's own memory is not measured (a child's ru_maxrss counts the forking process's before the exec).

| stage | wall_s | core_s | ngspice core_s | wall x cores / CPU | wacor RSS MB | wall_s new/prev | core_s new/prev |
|---|---|---|---|---|---|---|---|
| mc | 4.22 | 7.9 | 7.337 | 1.068 | 53.5 | 0.938 | 0.959 |
| corners | 0.8 | 0.77 | 0 | 2.078 | 81.4 | 1.067 | 1.027 |
| fit | 7.26 | 13.05 | 11.96 | 1.113 | 139.60 | 0.999 | 0.989 |
| char | 275.16 | 546.06 | 537.58 | 1.008 | 185.00 | 1.001 | 1.002 |
| liberty | 0.5 | 0.5 | 0 | 2 | 190.20 | 0.962 | 0.962 |
| signoff | 97.43 | 184.79 | 169.32 | 1.054 | 190.30 | 0.855 | 0.961 |
| total | 385.37 | 753.07 | 726.20 | 1.023 | 190.30 | 0.959 | 0.991 |

## Kinds

Each kind's ngspice runs: transients ngspice ran, core_s their own CPU seconds. points: char, the grid points simulated (not reused); sign-off, the checks its sections made.

| stage | kind | transients | ngspice_runs | points | transients/point | core_s | core_s/transient | core_s/point | transients/point new/prev | core_s new/prev | core_s/point new/prev |
|---|---|---|---|---|---|---|---|---|---|---|---|
| mc | mc | 0 | 11 | 0 | - | 7.337 | - | - | - | 0.963 | - |
| fit | fit | 0 | 20 | 0 | - | 11.96 | - | - | - | 0.990 | - |
| char | clk_q | 294 | 12 | 294 | 1 | 78.35 | 0.2665 | 0.2665 | 1.000 | 1.021 | 1.021 |
| char | combinational | 6376 | 262 | 6370 | 1.001 | 407.08 | 0.06385 | 0.06391 | 1.000 | 0.976 | 0.976 |
| char | pulse_width | 48 | 48 | 12 | 4 | 26.19 | 0.5456 | 2.182 | 1.044 | 1.239 | 1.239 |
| char | setup_hold | 41 | 41 | 12 | 3.417 | 25.96 | 0.6332 | 2.163 | 0.932 | 1.183 | 1.183 |
| signoff | offgrid | 955 | 50 | 2288 | 0.4174 | 91.84 | 0.09617 | 0.04014 | 1.000 | 0.964 | 0.964 |
| signoff | other signoff | 0 | 2 | 139 | 0 | 1.43 | - | 0.01029 | - | 1.603 | 1.603 |
| signoff | path | 42 | 42 | 50 | 0.84 | 30.13 | 0.7174 | 0.6026 | 1.000 | 0.933 | 0.933 |
| signoff | reference | 342 | 30 | 472 | 0.7246 | 45.92 | 0.1343 | 0.09729 | 1.000 | 0.957 | 0.958 |

Sign-off core_s over characterisation core_s: 0.3384 (stage CPU); 0.315 (ngspice runs only).
