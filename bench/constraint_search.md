# Constraint search vs bisection (dfxtp_1, 3x3 grid)

Run: commit 1f60e36 with the search's changes before they were committed (the search as the next commit holds it: MID_SCALE_S 30 ps, SLOPE0_PER_S 150 per ns), 2 cores in the affinity mask (one task at a time), models from `/work/main/runs/ci` (its cut decks), `python3 scripts/bench_constraint.py`. Trials: transient analyses, one flop each (the far trial included); CPU: ngspice's, the children's rusage.

| corner | points | trials a point, search | bisection | ratio | CPU s, search | bisection | ratio | worst \|difference\| ps |
|---|---|---|---|---|---|---|---|---|
| tt | 48 | 7.94 | 11.67 | 0.68 | 128.7 | 187.5 | 0.69 | 0.740 |
| epFS | 48 | 8.10 | 11.67 | 0.69 | 124.4 | 175.6 | 0.71 | 0.507 |

| corner | check | points | trials a point, search | bisection | worst \|difference\| ps |
|---|---|---|---|---|---|
| tt | setup rise | 9 | 7.89 | 13.67 | 0.450 |
| tt | setup fall | 9 | 10.22 | 13.67 | 0.300 |
| tt | hold rise | 9 | 9.44 | 13.89 | 0.464 |
| tt | hold fall | 9 | 7.89 | 13.89 | 0.740 |
| tt | pulse_high rise | 3 | 4.33 | 5.33 | 0.293 |
| tt | pulse_high fall | 3 | 5.33 | 5.33 | 0.255 |
| tt | pulse_low rise | 3 | 5.67 | 5.33 | 0.228 |
| tt | pulse_low fall | 3 | 5.33 | 5.33 | 0.160 |
| epFS | setup rise | 9 | 8.00 | 13.67 | 0.383 |
| epFS | setup fall | 9 | 11.11 | 13.67 | 0.461 |
| epFS | hold rise | 9 | 9.00 | 13.89 | 0.453 |
| epFS | hold fall | 9 | 8.44 | 13.89 | 0.507 |
| epFS | pulse_high rise | 3 | 4.33 | 5.33 | 0.021 |
| epFS | pulse_high fall | 3 | 4.67 | 5.33 | 0.375 |
| epFS | pulse_low rise | 3 | 5.67 | 5.33 | 0.293 |
| epFS | pulse_low fall | 3 | 5.33 | 5.33 | 0.067 |
