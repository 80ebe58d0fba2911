# Constraint search vs bisection (dfxtp_1, 3x3 grid)

Run: base commit 46e5765ead51610993a3ea3a9f78b98ffa8c5851 with uncommitted changes; 8 cores in the affinity mask, one task and one ngspice process at a time; models from `runs/ci` (its cut decks); `python3 scripts/bench_constraint.py --run runs/ci`.

The search as built packs up to 3 trials a transient (a lone point's round up to 8) as independent flop instances (wacor/char/floppack.py); the bisection (tests/cases/bisection.py) runs one trial a transient, as Wacor did before. Trials: flop instances simulated (the far trial included); transients: `tran` analyses ngspice ran (its output's count); CPU: ngspice's, the children's rusage; "at most a third": the search's transients against the bisection's.

| corner | points | trials a point, search | bisection | transients a point, search | bisection | ratio | at most a third | CPU s, search | bisection | ratio | worst \|difference\| ps |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 48 | 9.06 | 11.67 | 2.71 | 11.67 | 0.23 | yes | 63.1 | 84.1 | 0.75 | 0.675 |
| epFS | 48 | 9.06 | 11.67 | 2.75 | 11.67 | 0.24 | yes | 62.7 | 78.8 | 0.80 | 0.518 |
| all | 96 | 9.06 | 11.67 | 2.73 | 11.67 | 0.23 | yes | 125.8 | 162.9 | 0.77 | 0.675 |

| corner, check | points | trials a point, search | bisection | transients a point, search | bisection | ratio | at most a third | CPU s, search | bisection | ratio | worst \|difference\| ps |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt setup rise | 9 | 8.89 | 13.67 | 2.78 | 13.67 | 0.20 | yes | 11.1 | 18.0 | 0.62 | 0.573 |
| tt setup fall | 9 | 10.89 | 13.67 | 3.67 | 13.67 | 0.27 | yes | 13.7 | 17.2 | 0.79 | 0.362 |
| tt hold rise | 9 | 9.33 | 13.89 | 3.11 | 13.89 | 0.22 | yes | 14.0 | 20.3 | 0.69 | 0.454 |
| tt hold fall | 9 | 7.89 | 13.89 | 2.67 | 13.89 | 0.19 | yes | 11.3 | 20.0 | 0.57 | 0.675 |
| tt pulse_high rise | 3 | 9.00 | 5.33 | 1.67 | 5.33 | 0.31 | yes | 3.4 | 2.2 | 1.52 | 0.328 |
| tt pulse_high fall | 3 | 8.00 | 5.33 | 1.67 | 5.33 | 0.31 | yes | 3.2 | 2.2 | 1.45 | 0.057 |
| tt pulse_low rise | 3 | 8.33 | 5.33 | 1.67 | 5.33 | 0.31 | yes | 3.2 | 2.2 | 1.45 | 0.132 |
| tt pulse_low fall | 3 | 8.67 | 5.33 | 1.67 | 5.33 | 0.31 | yes | 3.4 | 2.1 | 1.56 | 0.266 |
| epFS setup rise | 9 | 8.33 | 13.67 | 2.78 | 13.67 | 0.20 | yes | 9.5 | 15.3 | 0.62 | 0.355 |
| epFS setup fall | 9 | 11.00 | 13.67 | 3.67 | 13.67 | 0.27 | yes | 12.7 | 15.0 | 0.85 | 0.488 |
| epFS hold rise | 9 | 9.11 | 13.89 | 3.11 | 13.89 | 0.22 | yes | 14.1 | 20.2 | 0.70 | 0.508 |
| epFS hold fall | 9 | 8.67 | 13.89 | 2.89 | 13.89 | 0.21 | yes | 13.3 | 19.8 | 0.67 | 0.462 |
| epFS pulse_high rise | 3 | 8.33 | 5.33 | 1.67 | 5.33 | 0.31 | yes | 3.4 | 2.1 | 1.57 | 0.518 |
| epFS pulse_high fall | 3 | 7.67 | 5.33 | 1.67 | 5.33 | 0.31 | yes | 2.9 | 2.1 | 1.35 | 0.212 |
| epFS pulse_low rise | 3 | 9.00 | 5.33 | 1.67 | 5.33 | 0.31 | yes | 3.2 | 2.1 | 1.52 | 0.304 |
| epFS pulse_low fall | 3 | 8.67 | 5.33 | 1.67 | 5.33 | 0.31 | yes | 3.6 | 2.2 | 1.66 | 0.205 |
