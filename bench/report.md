# Wacor benchmark

- run: `/tmp/ciC.Kw1g/w/runs/ci`, started 2026-12-18 10:51 UTC
- commit: 84feec6 (from the run folder's bench.json)
- cores the run could use (os.sched_getaffinity): 2
- job: ci, seed 1, 50 dies
- note: CI's own run (taskset -c 0,1, empty HOME, CI=true); a default job ran on five of the machine's other six cores meanwhile; bench.json written after the run from the clone's commit. The combinational kind's code is the same in both runs, so its 0.73 CPU ratio is not a change of method: the two runs shared the machine with different other work (the previous one with a CI run and constraint-search experiments)

Ratios are new / previous. The previous figures (bench/report.md as committed in d718d93) were measured in a different run (commit 309b5c4 (dirty), 2 cores), not side by side with this one: the machine's other load may differ between the two.

## Stages

core_s: CPU seconds (user + sys) of the wacor process and every tool it ran during the stage; ngspice core_s: of its ngspice runs alone; wall x cores / CPU: 1 when every core was busy the whole stage.

| stage | wall_s | core_s | ngspice core_s | wall x cores / CPU | wall_s new/prev | core_s new/prev |
|---|---|---|---|---|---|---|
| mc | 10.44 | 19.47 | 17.89 | 1.072 | 1.040 | 1.073 |
| corners | 2.81 | 2.57 | 0 | 2.187 | 1.527 | 1.412 |
| fit | 18.21 | 31.67 | 28.48 | 1.15 | 1.053 | 1.016 |
| char | 617.77 | 1224.70 | 1206.67 | 1.009 | 0.743 | 0.744 |
| liberty | 1.09 | 0.81 | 0 | 2.691 | 1.009 | 0.764 |
| signoff | 268.05 | 461.50 | 428.19 | 1.162 | 1.024 | 1.010 |
| total | 918.37 | 1740.72 | 1681.23 | 1.055 | 0.817 | 0.807 |

## Kinds

Each kind's ngspice runs: transients ngspice ran, core_s their own CPU seconds. points: char, the grid points simulated (not reused); sign-off, the checks its sections made.

| stage | kind | transients | ngspice_runs | points | transients/point | core_s | core_s/transient | core_s/point | transients/point new/prev | core_s new/prev | core_s/point new/prev |
|---|---|---|---|---|---|---|---|---|---|---|---|
| mc | mc | 0 | 11 | 0 | - | 17.89 | - | - | - | 1.076 | - |
| fit | fit | 0 | 20 | 0 | - | 28.48 | - | - | - | 1.005 | - |
| char | clk_q | 294 | 12 | 294 | 1 | 259.25 | 0.8818 | 0.8818 | 1.000 | 0.854 | 0.854 |
| char | combinational | 6376 | 262 | 6370 | 1.001 | 912.46 | 0.1431 | 0.1432 | 1.000 | 0.732 | 0.732 |
| char | pulse_width | 111 | 87 | 12 | 9.25 | 19.29 | 0.1738 | 1.607 | 0.771 | 0.519 | 0.519 |
| char | setup_hold | 94 | 82 | 12 | 7.833 | 15.67 | 0.1667 | 1.306 | 0.653 | 0.427 | 0.427 |
| signoff | offgrid | 955 | 935 | 2288 | 0.4174 | 255.82 | 0.2679 | 0.1118 | 1.000 | 0.985 | 0.984 |
| signoff | other signoff | 0 | 2 | 139 | 0 | 1.547 | - | 0.01113 | - | 0.958 | 0.958 |
| signoff | path | 42 | 42 | 50 | 0.84 | 61.73 | 1.47 | 1.235 | 1.000 | 1.186 | 1.186 |
| signoff | reference | 342 | 302 | 472 | 0.7246 | 109.09 | 0.319 | 0.2311 | 1.000 | 1.022 | 1.022 |

Sign-off core_s over characterisation core_s: 0.3768 (stage CPU); 0.3548 (ngspice runs only).
