# Wacor benchmark

- run: `/tmp/def0/w/runs/default`, started 2026-12-18 22:18 UTC
- commit: d05a5c2 (from the run folder's bench.json)
- cores the run could use (os.sched_getaffinity): 8
- job: default, seed 1, 100 dies
- note: the default job as a new user runs it at d05a5c2 (the session's starting commit): fresh clone, empty HOME, `bin/wacor run`, 8 workers on the machine's 8 cores; single-process experiments at nice 10-19 ran beside it (about one core's worth); 1865 s from start to end (31:05, /usr/bin/time); bench.json written after the run

Ratios are new / previous. The previous figures (/tmp/wk/bench_def0.md) were measured in a different run (commit d05a5c2 (dirty), 8 cores), not side by side with this one: the machine's other load may differ between the two.

## Stages

core_s: CPU seconds (user + sys) of the wacor process and every tool it ran during the stage; ngspice core_s: of its ngspice runs alone; wall x cores / CPU: 1 when every core was busy the whole stage.

| stage | wall_s | core_s | ngspice core_s | wall x cores / CPU | wall_s new/prev | core_s new/prev |
|---|---|---|---|---|---|---|
| mc | 2.59 | 15.89 | 14.25 | 1.304 | 1.000 | 1.000 |
| corners | 0.83 | 0.81 | 0 | 8.198 | 1.000 | 1.000 |
| fit | 9.57 | 51.09 | 47.15 | 1.499 | 1.000 | 1.000 |
| char | 1148.48 | 8638.66 | 8549.38 | 1.064 | 1.000 | 1.000 |
| liberty | 1.7 | 1.69 | 0 | 8.047 | 1.000 | 1.000 |
| signoff | 700.05 | 3104.75 | 3024.64 | 1.804 | 1.000 | 1.000 |
| total | 1863.22 | 11812.89 | 11635.41 | 1.262 | 1.000 | 1.000 |

## Kinds

Each kind's ngspice runs: transients ngspice ran, core_s their own CPU seconds. points: char, the grid points simulated (not reused); sign-off, the checks its sections made.

| stage | kind | transients | ngspice_runs | points | transients/point | core_s | core_s/transient | core_s/point | transients/point new/prev | core_s new/prev | core_s/point new/prev |
|---|---|---|---|---|---|---|---|---|---|---|---|
| mc | mc | 0 | 21 | 0 | - | 14.25 | - | - | - | 1.000 | - |
| fit | fit | 0 | 75 | 0 | - | 47.15 | - | - | - | 1.000 | - |
| char | clk_q | 3952 | 192 | 3952 | 1 | 1515.58 | 0.3835 | 0.3835 | 1.000 | 1.000 | 1.000 |
| char | combinational | 48829 | 2032 | 48608 | 1.005 | 2950.79 | 0.06043 | 0.06071 | 1.000 | 1.000 | 1.000 |
| char | pulse_width | 544 | 352 | 288 | 1.889 | 398.73 | 0.733 | 1.384 | 1.000 | 1.000 | 1.000 |
| char | setup_hold | 6615 | 2339 | 2016 | 3.281 | 3684.28 | 0.557 | 1.828 | 1.000 | 1.000 | 1.000 |
| signoff | offgrid | 4955 | 641 | 17200 | 0.2881 | 629.02 | 0.1269 | 0.03657 | 1.000 | 1.000 | 1.000 |
| signoff | other signoff | 0 | 18 | 811 | 0 | 5.93 | - | 0.007312 | - | 1.000 | 1.000 |
| signoff | path | 270 | 270 | 330 | 0.8182 | 273.51 | 1.013 | 0.8288 | 1.000 | 1.000 | 1.000 |
| signoff | reference | 4576 | 537 | 4785 | 0.9563 | 2116.18 | 0.4625 | 0.4423 | 1.000 | 1.000 | 1.000 |

Sign-off core_s over characterisation core_s: 0.3594 (stage CPU); 0.3538 (ngspice runs only).
