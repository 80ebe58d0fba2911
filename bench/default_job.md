# Wacor benchmark

- run: `/tmp/def1/w/runs/default`, started 2026-12-18 23:34 UTC
- commit: a02934d (from the run folder's bench.json)
- cores the run could use (os.sched_getaffinity): 8
- job: default, seed 1, 100 dies
- note: the default job as a new user runs it at a02934d: fresh clone, empty HOME, `bin/wacor run`, 8 workers on the machine's 8 cores; beside it only file edits and two helpers' runs of single test files at nice 19 on one core each (no ngspice); 1562 s from start to end (26:02, /usr/bin/time), peak RSS of the wacor process 547 MB; bench.json written after the run. Previous: the same job at d05a5c2 on this machine (31:05)

Ratios are new / previous. The previous figures (bench/default_job_d05a5c2.md) were measured in a different run (commit d05a5c2, 8 cores), not side by side with this one: the machine's other load may differ between the two.

## Stages

core_s: CPU seconds (user + sys) of the wacor process and every tool it ran during the stage; ngspice core_s: of its ngspice runs alone; wall x cores / CPU: 1 when every core was busy the whole stage; wacor RSS MB: the wacor process's largest resident set up to the stage's end (its whole life so far); largest run RSS MB: the largest of one ngspice run of the stage (wait4's ru_maxrss); '-': not recorded by that run's commit.

| stage | wall_s | core_s | ngspice core_s | wall x cores / CPU | wacor RSS MB | largest run RSS MB | wall_s new/prev | core_s new/prev |
|---|---|---|---|---|---|---|---|---|
| mc | 2.64 | 16.41 | 14.84 | 1.287 | - | - | 1.019 | 1.033 |
| corners | 0.89 | 0.85 | 0 | 8.376 | - | - | 1.072 | 1.049 |
| fit | 10.07 | 54.82 | 50.64 | 1.47 | - | - | 1.052 | 1.073 |
| char | 1147.27 | 8765.57 | 8672.10 | 1.047 | - | - | 0.999 | 1.015 |
| liberty | 1.6 | 1.6 | 0 | 8 | - | - | 0.941 | 0.947 |
| signoff | 397.94 | 3020.27 | 2937.98 | 1.054 | - | - | 0.568 | 0.973 |
| total | 1560.41 | 11859.52 | 11675.56 | 1.053 | - | - | 0.837 | 1.004 |

## Kinds

Each kind's ngspice runs: transients ngspice ran, core_s their own CPU seconds. points: char, the grid points simulated (not reused); sign-off, the checks its sections made.

| stage | kind | transients | ngspice_runs | points | transients/point | core_s | core_s/transient | core_s/point | largest run RSS MB | transients/point new/prev | core_s new/prev | core_s/point new/prev |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| mc | mc | 0 | 21 | 0 | - | 14.84 | - | - | - | - | 1.041 | - |
| fit | fit | 0 | 75 | 0 | - | 50.64 | - | - | - | - | 1.074 | - |
| char | clk_q | 3952 | 192 | 3952 | 1 | 1508.38 | 0.3817 | 0.3817 | - | 1.000 | 0.995 | 0.995 |
| char | combinational | 48829 | 2032 | 48608 | 1.005 | 3080.24 | 0.06308 | 0.06337 | - | 1.000 | 1.044 | 1.044 |
| char | pulse_width | 477 | 381 | 288 | 1.656 | 450.62 | 0.9447 | 1.565 | - | 0.877 | 1.130 | 1.131 |
| char | setup_hold | 6614 | 2338 | 2016 | 3.281 | 3632.86 | 0.5493 | 1.802 | - | 1.000 | 0.986 | 0.986 |
| signoff | offgrid | 4955 | 641 | 17200 | 0.2881 | 584.40 | 0.1179 | 0.03398 | - | 1.000 | 0.929 | 0.929 |
| signoff | other signoff | 0 | 18 | 811 | 0 | 6.137 | - | 0.007567 | - | - | 1.035 | 1.035 |
| signoff | path | 270 | 270 | 330 | 0.8182 | 260.08 | 0.9633 | 0.7881 | - | 1.000 | 0.951 | 0.951 |
| signoff | reference | 4576 | 537 | 4785 | 0.9563 | 2087.36 | 0.4562 | 0.4362 | - | 1.000 | 0.986 | 0.986 |

Sign-off core_s over characterisation core_s: 0.3446 (stage CPU); 0.3388 (ngspice runs only).
