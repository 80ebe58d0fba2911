# Wacor benchmark

- run: `/tmp/def8/w/runs/default`, started 2026-12-18 14:47 UTC
- commit: 817510a (from the run folder's bench.json)
- cores the run could use (os.sched_getaffinity): 8
- job: default, seed 1, 100 dies
- note: the default job as a new user runs it: fresh clone, empty HOME, `python3 -m pip install -r requirements.txt && bin/wacor run`, 8 workers on the machine's 8 cores, nothing else running (one light `duplicates` run and file edits beside it); 4322 s from the pip install to the end; bench.json written after the run

## Stages

core_s: CPU seconds (user + sys) of the wacor process and every tool it ran during the stage; ngspice core_s: of its ngspice runs alone; wall x cores / CPU: 1 when every core was busy the whole stage.

| stage | wall_s | core_s | ngspice core_s | wall x cores / CPU |
|---|---|---|---|---|
| mc | 6.56 | 36.84 | 33.59 | 1.425 |
| corners | 2.41 | 2.27 | 0 | 8.493 |
| fit | 22.84 | 119.98 | 109.84 | 1.523 |
| char | 2688.69 | 20424.17 | 20193.02 | 1.053 |
| liberty | 4.03 | 4.02 | 0 | 8.02 |
| signoff | 1589.56 | 6966.33 | 6773.21 | 1.825 |
| total | 4314.09 | 27553.61 | 27109.65 | 1.253 |

## Kinds

Each kind's ngspice runs: transients ngspice ran, core_s their own CPU seconds. points: char, the grid points simulated (not reused); sign-off, the checks its sections made.

| stage | kind | transients | ngspice_runs | points | transients/point | core_s | core_s/transient | core_s/point |
|---|---|---|---|---|---|---|---|---|
| mc | mc | 0 | 21 | 0 | - | 33.59 | - | - |
| fit | fit | 0 | 75 | 0 | - | 109.84 | - | - |
| char | clk_q | 3952 | 192 | 3952 | 1 | 3576.22 | 0.9049 | 0.9049 |
| char | combinational | 48829 | 2032 | 48608 | 1.005 | 6936.82 | 0.1421 | 0.1427 |
| char | pulse_width | 544 | 352 | 288 | 1.889 | 961.59 | 1.768 | 3.339 |
| char | setup_hold | 6615 | 2339 | 2016 | 3.281 | 8718.38 | 1.318 | 4.325 |
| signoff | offgrid | 4955 | 641 | 17200 | 0.2881 | 1444.31 | 0.2915 | 0.08397 |
| signoff | other signoff | 0 | 18 | 811 | 0 | 9.56 | - | 0.01179 |
| signoff | path | 270 | 270 | 330 | 0.8182 | 625.82 | 2.318 | 1.896 |
| signoff | reference | 4576 | 537 | 4785 | 0.9563 | 4693.52 | 1.026 | 0.9809 |

Sign-off core_s over characterisation core_s: 0.3411 (stage CPU); 0.3354 (ngspice runs only).
