# Wacor benchmark

- run: `/tmp/def2/w/runs/default`, started 2026-12-19 01:17 UTC
- commit: b947d51 (from the run folder's bench.json)
- cores the run could use (os.sched_getaffinity): 8
- job: default, seed 1, 100 dies
- note: the default job as a new user runs it at b947d51: fresh clone, empty HOME, `bin/wacor run`, 8 workers on the machine's 8 cores, nothing else simulating (file edits only beside it); 1584 s from start to end (26:24, /usr/bin/time), largest resident set of any one process of the job 544 MB (/usr/bin/time: the wacor process or one of the tools it waited for; the wacor process alone 290 MB, the table below); bench.json written after the run. Since a02934d (26:02) sign-off holds every timing-check entry to the point bound against the reference's own search (issue 27): its wall 419 s against 398 s

Ratios are new / previous. The previous figures (bench/default_job_d05a5c2.md) were measured in a different run (commit d05a5c2, 8 cores), not side by side with this one: the machine's other load may differ between the two.

## Stages

core_s: CPU seconds (user + sys) of the wacor process and every tool it ran during the stage; ngspice core_s: of its ngspice runs alone; wall x cores / CPU: 1 when every core was busy the whole stage; wacor RSS MB: the wacor process's largest resident set up to the stage's end (its whole life so far; '-': not recorded by that run's commit). A tool's own memory is not measured (a child's ru_maxrss counts the forking process's before the exec).

| stage | wall_s | core_s | ngspice core_s | wall x cores / CPU | wacor RSS MB | wall_s new/prev | core_s new/prev |
|---|---|---|---|---|---|---|---|
| mc | 2.46 | 15.46 | 13.98 | 1.273 | 75.3 | 0.950 | 0.973 |
| corners | 0.75 | 0.74 | 0 | 8.108 | 94.6 | 0.904 | 0.914 |
| fit | 9.26 | 49.97 | 46.31 | 1.482 | 176.30 | 0.968 | 0.978 |
| char | 1149.59 | 8972.42 | 8877.62 | 1.025 | 246.70 | 1.001 | 1.039 |
| liberty | 1.66 | 1.65 | 0 | 8.048 | 268.60 | 0.976 | 0.976 |
| signoff | 419.12 | 3210.62 | 3116.41 | 1.044 | 290.20 | 0.599 | 1.034 |
| total | 1582.84 | 12250.86 | 12054.33 | 1.034 | 290.20 | 0.850 | 1.037 |

## Kinds

Each kind's ngspice runs: transients ngspice ran, core_s their own CPU seconds. points: char, the grid points simulated (not reused); sign-off, the checks its sections made.

| stage | kind | transients | ngspice_runs | points | transients/point | core_s | core_s/transient | core_s/point | transients/point new/prev | core_s new/prev | core_s/point new/prev |
|---|---|---|---|---|---|---|---|---|---|---|---|
| mc | mc | 0 | 21 | 0 | - | 13.98 | - | - | - | 0.981 | - |
| fit | fit | 0 | 75 | 0 | - | 46.31 | - | - | - | 0.982 | - |
| char | clk_q | 3952 | 192 | 3952 | 1 | 1491.50 | 0.3774 | 0.3774 | 1.000 | 0.984 | 0.984 |
| char | combinational | 48829 | 2032 | 48608 | 1.005 | 2944.13 | 0.06029 | 0.06057 | 1.000 | 0.998 | 0.998 |
| char | pulse_width | 477 | 381 | 288 | 1.656 | 440.12 | 0.9227 | 1.528 | 0.877 | 1.104 | 1.104 |
| char | setup_hold | 6614 | 2338 | 2016 | 3.281 | 4001.87 | 0.6051 | 1.985 | 1.000 | 1.086 | 1.086 |
| signoff | offgrid | 4955 | 641 | 17200 | 0.2881 | 496.17 | 0.1001 | 0.02885 | 1.000 | 0.789 | 0.789 |
| signoff | other signoff | 0 | 18 | 811 | 0 | 5.769 | - | 0.007113 | - | 0.973 | 0.973 |
| signoff | path | 270 | 270 | 330 | 0.8182 | 272.97 | 1.011 | 0.8272 | 1.000 | 0.998 | 0.998 |
| signoff | reference | 8204 | 1160 | 4005 | 2.048 | 2341.50 | 0.2854 | 0.5846 | 2.142 | 1.106 | 1.322 |

Sign-off core_s over characterisation core_s: 0.3578 (stage CPU); 0.351 (ngspice runs only).
