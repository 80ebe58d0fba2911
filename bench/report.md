# Wacor benchmark

- run: `runs/bench/ci`, started 2026-12-18 16:20 UTC
- commit: 7ebc12f (dirty) (from the run folder's bench.json)
- cores the run could use (os.sched_getaffinity): 2
- job: ci, seed 1, 50 dies
- note: `python3 scripts/bench.py` on two cores (`taskset -c 0,1`), `scripts/bench_constraint.py` on one other core meanwhile; dirty: reports only (bench/). CI's constraint grid has one point a check task, so each of its rounds packs one point's trials up to six a transient: transients a point fall, CPU a point rises (setup/hold 1.92x, pulse width 1.67x)

Ratios are new / previous. The previous figures (bench/report.md) were measured in a different run (commit 84feec6, 2 cores), not side by side with this one: the machine's other load may differ between the two.

## Stages

core_s: CPU seconds (user + sys) of the wacor process and every tool it ran during the stage; ngspice core_s: of its ngspice runs alone; wall x cores / CPU: 1 when every core was busy the whole stage.

| stage | wall_s | core_s | ngspice core_s | wall x cores / CPU | wall_s new/prev | core_s new/prev |
|---|---|---|---|---|---|---|
| mc | 7.96 | 15.13 | 13.93 | 1.052 | 0.762 | 0.777 |
| corners | 1.66 | 1.6 | 0 | 2.075 | 0.591 | 0.623 |
| fit | 16.19 | 27.47 | 24.75 | 1.179 | 0.889 | 0.867 |
| char | 490.70 | 969.61 | 951.25 | 1.012 | 0.794 | 0.792 |
| liberty | 0.63 | 0.63 | 0 | 2 | 0.578 | 0.778 |
| signoff | 171.38 | 287.16 | 262.91 | 1.194 | 0.639 | 0.622 |
| total | 688.52 | 1301.60 | 1252.84 | 1.058 | 0.750 | 0.748 |

## Kinds

Each kind's ngspice runs: transients ngspice ran, core_s their own CPU seconds. points: char, the grid points simulated (not reused); sign-off, the checks its sections made.

| stage | kind | transients | ngspice_runs | points | transients/point | core_s | core_s/transient | core_s/point | transients/point new/prev | core_s new/prev | core_s/point new/prev |
|---|---|---|---|---|---|---|---|---|---|---|---|
| mc | mc | 0 | 11 | 0 | - | 13.93 | - | - | - | 0.779 | - |
| fit | fit | 0 | 20 | 0 | - | 24.75 | - | - | - | 0.869 | - |
| char | clk_q | 294 | 12 | 294 | 1 | 182.91 | 0.6221 | 0.6221 | 1.000 | 0.706 | 0.706 |
| char | combinational | 6376 | 262 | 6370 | 1.001 | 706.08 | 0.1107 | 0.1108 | 1.000 | 0.774 | 0.774 |
| char | pulse_width | 46 | 46 | 12 | 3.833 | 32.11 | 0.6981 | 2.676 | 0.414 | 1.665 | 1.665 |
| char | setup_hold | 44 | 44 | 12 | 3.667 | 30.15 | 0.6853 | 2.513 | 0.468 | 1.924 | 1.924 |
| signoff | offgrid | 955 | 50 | 2288 | 0.4174 | 146.05 | 0.1529 | 0.06383 | 1.000 | 0.571 | 0.571 |
| signoff | other signoff | 0 | 2 | 139 | 0 | 1.238 | - | 0.008906 | - | 0.800 | 0.800 |
| signoff | path | 42 | 42 | 50 | 0.84 | 50.79 | 1.209 | 1.016 | 1.000 | 0.823 | 0.822 |
| signoff | reference | 342 | 30 | 472 | 0.7246 | 64.83 | 0.1896 | 0.1374 | 1.000 | 0.594 | 0.594 |

Sign-off core_s over characterisation core_s: 0.2962 (stage CPU); 0.2764 (ngspice runs only).
