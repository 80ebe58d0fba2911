# Constraint search vs bisection (dfxtp_1, 3x3 grid)

Run: base commit 7ebc12f1c1a2a6860005f5eea65c8aba5ef787d4 with uncommitted changes; 1 cores in the affinity mask, one task and one ngspice process at a time; models from `/work/main/runs/ci` (its cut decks); `python3 scripts/bench_constraint.py`. The uncommitted changes were reports only (this file, bench/default_job.md); `scripts/bench.py` ran CI's job on two other cores meanwhile, so the CPU columns carry that load (the tt bisection's 154 s against 166-190 s in the runs before).

The search as built packs up to 3 trials a transient (a lone point's round up to 6) as independent flop instances (wacor/char/floppack.py); the bisection (tests/cases/bisection.py) runs one trial a transient, as Wacor did before. Trials: flop instances simulated (the far trial included); transients: `tran` analyses ngspice ran (its output's count); CPU: ngspice's, the children's rusage; "at most a third": the search's transients against the bisection's.

| corner | points | trials a point, search | bisection | transients a point, search | bisection | ratio | at most a third | CPU s, search | bisection | ratio | worst \|difference\| ps |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 48 | 8.75 | 11.67 | 2.77 | 11.67 | 0.24 | yes | 139.1 | 154.1 | 0.90 | 0.675 |
| epFS | 48 | 9.12 | 11.67 | 2.85 | 11.67 | 0.24 | yes | 88.8 | 129.5 | 0.69 | 0.508 |
| all | 96 | 8.94 | 11.67 | 2.81 | 11.67 | 0.24 | yes | 227.9 | 283.6 | 0.80 | 0.675 |

| corner, check | points | trials a point, search | bisection | transients a point, search | bisection | ratio | at most a third | CPU s, search | bisection | ratio | worst \|difference\| ps |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt setup rise | 9 | 8.56 | 13.67 | 2.78 | 13.67 | 0.20 | yes | 23.6 | 36.5 | 0.65 | 0.573 |
| tt setup fall | 9 | 10.89 | 13.67 | 3.67 | 13.67 | 0.27 | yes | 26.1 | 28.6 | 0.91 | 0.362 |
| tt hold rise | 9 | 9.33 | 13.89 | 3.11 | 13.89 | 0.22 | yes | 32.9 | 38.4 | 0.86 | 0.454 |
| tt hold fall | 9 | 7.89 | 13.89 | 2.67 | 13.89 | 0.19 | yes | 29.2 | 37.1 | 0.79 | 0.675 |
| tt pulse_high rise | 3 | 6.00 | 5.33 | 1.67 | 5.33 | 0.31 | yes | 5.2 | 3.2 | 1.65 | 0.402 |
| tt pulse_high fall | 3 | 7.67 | 5.33 | 2.00 | 5.33 | 0.38 | **no** | 6.9 | 3.6 | 1.90 | 0.068 |
| tt pulse_low rise | 3 | 7.67 | 5.33 | 2.00 | 5.33 | 0.38 | **no** | 6.8 | 3.5 | 1.93 | 0.161 |
| tt pulse_low fall | 3 | 8.67 | 5.33 | 2.00 | 5.33 | 0.38 | **no** | 8.5 | 3.2 | 2.69 | 0.102 |
| epFS setup rise | 9 | 8.33 | 13.67 | 2.78 | 13.67 | 0.20 | yes | 13.7 | 23.6 | 0.58 | 0.355 |
| epFS setup fall | 9 | 11.00 | 13.67 | 3.67 | 13.67 | 0.27 | yes | 18.5 | 24.3 | 0.76 | 0.488 |
| epFS hold rise | 9 | 9.11 | 13.89 | 3.11 | 13.89 | 0.22 | yes | 19.5 | 34.5 | 0.56 | 0.508 |
| epFS hold fall | 9 | 8.67 | 13.89 | 2.89 | 13.89 | 0.21 | yes | 17.9 | 31.9 | 0.56 | 0.462 |
| epFS pulse_high rise | 3 | 5.67 | 5.33 | 1.67 | 5.33 | 0.31 | yes | 3.2 | 3.6 | 0.88 | 0.224 |
| epFS pulse_high fall | 3 | 10.00 | 5.33 | 2.33 | 5.33 | 0.44 | **no** | 5.5 | 4.2 | 1.29 | 0.207 |
| epFS pulse_low rise | 3 | 10.67 | 5.33 | 2.33 | 5.33 | 0.44 | **no** | 5.6 | 3.8 | 1.46 | 0.325 |
| epFS pulse_low fall | 3 | 8.33 | 5.33 | 2.00 | 5.33 | 0.38 | **no** | 4.9 | 3.5 | 1.41 | 0.069 |
