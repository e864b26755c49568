# CI Measurements

## 1. Runs measured

The figures below were measured on this project's 8-core machine and are not timed tests. Each row names the run
that made it. The CI runs were made from clean clones of main with an empty HOME and `CI=true`, as
`bash .ci/run` under `/usr/bin/time -v`, one after the other with no other job on the machine. The 2-core run was
pinned to two cores with `taskset -c 0,1`, so its rayon pool had two workers. From 03c3076 on, `.ci/run` builds the
tests first and runs `cargo test --release` beside the main job. Run G, one commit earlier, ran them before it.

| Run | Commit | Command |
|---|---|---|
| G | 0bd25c8 | `/usr/bin/time -v bash .ci/run`, 8 cores, tests before the main job |
| H | 03c3076 | `/usr/bin/time -v bash .ci/run`, 8 cores |
| I | 03c3076 | `/usr/bin/time -v taskset -c 0,1 bash .ci/run`, 2 cores |
| J | 03c3076 | `taskset -c 0,1 target/release/swank run --sample ci` again in the clone of run I, warm cache |
| K | fd54b48 | `bash .ci/run`, 8 cores, the code of 03c3076 with this report and the pending list changed |

## 2. Results

The results are listed below. The budgets of the design are 15 min of CI on 8 cores and 60 min on 2 cores.

| Figure | Value | Run |
|---|---|---|
| Wall time of `.ci/run`, 8 cores | 997 s (16 min 37 s under `time`), past the 15 min budget | H |
| Wall time of `.ci/run`, 8 cores, same code | 591 s, within the budget | K |
| Wall time of `.ci/run`, 2 cores | 1287 s (21 min 27 s under `time`) | I |
| Main job wall time, 8 cores | 15 min 18 s (918.3 s in the run report) | H |
| Main job wall time, 8 cores, same code | 8 min 48 s (527.5 s in the run report) | K |
| Main job wall time, 2 cores | 18 min 42 s (1122.4 s in the run report) | I |
| Decks and ngspice runs of the main job | 23 and 23 | H, I |
| Summed ngspice time against main-job wall time, 8 workers | 1448.6 s against 918.3 s | H |
| Summed ngspice time against main-job wall time, 8 workers, same code | 824.9 s against 527.5 s | K |
| Summed ngspice time against main-job wall time, 2 workers | 1974.5 s against 1122.4 s | I |
| Runner overhead (runner time of the decks less ngspice time, over ngspice time) | 0.10 % and 0.08 % | H, I |
| Second run with a warm cache | 1.51 s, 23 cache hits, no ngspice run | J |
| Largest resident set of one process in the main job | 621 MB | H, I |
| Liberty of both libraries against `models/samples/` | equal byte for byte | H, I |
| Sign-off of `ci_hd` and `ci_hdll` | SIGNOFF PASS, both | H, I, K |

The NLDM decks of each cell in the two cold runs are listed below, from the run reports. The decks of one cell run in
order, one refinement round after the other.

| Library | Cell | NLDM decks | Points | ngspice time, run H (s) | ngspice time, run I (s) | ngspice time, run K (s) |
|---|---|---|---|---|---|---|
| hd | inv_2 | 3 | 1134 | 106.6 | 163.2 | 66.6 |
| hd | nand2_4 | 4 | 2376 | 839.7 | 939.2 | 475.9 |
| hdll | inv_2 | 2 | 966 | 66.3 | 121.7 | 41.0 |
| hdll | nand2_4 | 2 | 1764 | 231.7 | 502.8 | 120.5 |

## 3. Notes

The hd nand2_4 chain of four NLDM decks bounds the main job. The same code took 997 s of 8-core CI in run H and
591 s in run K, 40 minutes apart, with the ngspice time of every cell 37 to 48 % lower in run K, so the speed of
this shared machine moved the figure across the 15 min budget. Because one run missed it by 97 s, the budget stands
on `signoff/pending` as `swank:budgets:ci_8_cores` until the NLDM chains are shorter.

In run G, where `.ci/run` ran the tests before the main job, the 8-core CI took 1116 s with a main job of 746.5 s and
1175.5 s of summed ngspice time. Between runs of the same code the machine's speed moved by more than the difference
between runs G and H, so these runs do not measure what running the tests beside the main job saves. On 2 cores the
tests and the main job contend for the same cores (the summed ngspice time of run I is 36 % above run H), and no run
of the earlier order was made on 2 cores at this code.

The flow tests added in this turn (`tests/flow.rs`) start `swank run` on hd inv_2 seven times: two whole jobs at
once, a job that fails after its sweeps, three jobs stopped by a signal and one refused build folder. They took 146 s
of the test time in run H and 353 s in run I. The peak resident set is that of one process, as
`/usr/bin/time` reports it, and the peaks of ngspice processes running at the same time are not summed.
