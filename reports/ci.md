# CI Measurements

## 1. Runs measured

The figures below were measured on this project's 8-core machine and are benchmarks, not timed tests. Each row names
the run that made it. The CI runs were made from clean clones of main with an empty HOME and `CI=true`, as
`bash .ci/run` under `/usr/bin/time -v`, one after the other. `.ci/run` builds the tests first and runs
`cargo test --release` beside the main job. The 2-core runs were pinned to two cores with `taskset -c 0,1`, so their
rayon pool had two workers. Runs G to K are of the first slice (inv_2 and nand2_4 of both libraries); runs L to N are
of the six cells of both libraries at tt_025C_1v80.

| Run | Commit | Command |
|---|---|---|
| G | 0bd25c8 | `/usr/bin/time -v bash .ci/run`, 8 cores, tests before the main job |
| H | 03c3076 | `/usr/bin/time -v bash .ci/run`, 8 cores |
| I | 03c3076 | `/usr/bin/time -v taskset -c 0,1 bash .ci/run`, 2 cores |
| J | 03c3076 | `taskset -c 0,1 target/release/swank run --sample ci` again in the clone of run I, warm cache |
| K | fd54b48 | `bash .ci/run`, 8 cores, the code of 03c3076 with this report and the pending list changed |
| L | 63728d6 | `/usr/bin/time -v bash .ci/run`, 8 cores, six cells |
| M | 63728d6 | `/usr/bin/time -v taskset -c 0,1 bash .ci/run`, 2 cores, six cells; no other job on cores 0 and 1 |
| N | 63728d6 | `taskset -c 2-7 target/release/swank run --sample ci` again in the clone of run L, warm cache |

## 2. Results

The results of the six-cell sample are listed below. The budgets of the design are 15 min of CI on 8 cores, 60 min
on 2 cores, 100 s of ngspice a cell-corner on average, and a parallel efficiency (summed ngspice time over wall time
over workers) of 0.8 on 8 workers, which the design sets for the full run.

| Figure | Value | Run |
|---|---|---|
| Wall time of `.ci/run`, 8 cores | 164 s (2 min 44 s under `time`; 165 s as `.ci/run` prints it) | L |
| Wall time of `.ci/run`, 2 cores | 448 s (7 min 28 s under `time`) | M |
| Main job wall time, 8 cores | 91.1 s in the run report | L |
| First slice, four cell-corners: `.ci/run` and main job, 8 cores | 591 s and 527.5 s | K |
| Main job wall time, 2 cores | 282.7 s in the run report | M |
| Decks and ngspice runs of the main job | 190 and 190 | L, M |
| Summed ngspice time of the main job | 620.2 s (8 workers) and 553.2 s (2 workers) | L, M |
| Summed ngspice time over wall time over workers | 0.85 (8 workers) and 0.98 (2 workers) | L, M |
| Mean ngspice time a cell-corner, 12 cell-corners | 51.7 s and 46.1 s | L, M |
| Runner overhead (runner time of the decks less ngspice time, over ngspice time) | 0.63 % and 0.35 % | L, M |
| Second run with a warm cache | 4.32 s, 190 cache hits, no ngspice run | N |
| Largest resident set of one process in the main job | 108 MB | L |
| Liberty of both libraries against `models/samples/` | equal byte for byte (`signoff`'s `rebuilt` check) | L, M |
| Sign-off of `ci_hd` and `ci_hdll` | SIGNOFF PASS, both | L, M |
| Kit median error of delays and slews, hd tt_025C_1v80 | 9.87 % (`build/signoff/ci_hd/report.json`) | L |

## 3. ngspice time of each cell-corner

The ngspice time of each cell-corner of run L is given below from its run report, beside the NLDM time of run K
where the cell was built then. The sweep deck serves every tt temperature of its cell. In run L the tests ran beside
the main job on the same cores.

| Library | Cell | NLDM, run K (s) | NLDM decks, run L | Points | NLDM, run L (s) | Pin deck (s) | Sweep deck (s) | Total, run L (s) |
|---|---|---|---|---|---|---|---|---|
| hd | inv_2 | 66.6 | 13 | 1134 | 26.1 | 0.4 | 4.4 | 31.0 |
| hd | buf_8 | | 14 | 1250 | 88.1 | 0.8 | 14.8 | 103.7 |
| hd | nand2_4 | 475.9 | 26 | 2484 | 108.9 | 0.8 | 16.5 | 126.2 |
| hd | nor2_1 | | 21 | 2024 | 36.3 | 1.0 | 9.7 | 46.9 |
| hd | ebufn_2 | | 18 | 1578 | 78.1 | 0.9 | 12.3 | 91.4 |
| hd | clkbuf_4 | | 6 | 494 | 20.1 | 0.5 | 8.0 | 28.7 |
| hdll | inv_2 | 41.0 | 11 | 966 | 13.4 | 0.5 | 3.2 | 17.1 |
| hdll | buf_8 | | 6 | 442 | 11.3 | 0.5 | 4.7 | 16.4 |
| hdll | nand2_4 | 120.5 | 18 | 1764 | 35.1 | 0.4 | 8.8 | 44.3 |
| hdll | nor2_1 | | 13 | 1144 | 23.2 | 0.8 | 9.6 | 33.6 |
| hdll | ebufn_2 | | 16 | 1374 | 54.7 | 1.1 | 9.7 | 65.5 |
| hdll | clkbuf_4 | | 4 | 338 | 10.0 | 0.5 | 5.0 | 15.5 |

## 4. Notes

Four changes carry the cost. (1) NLDM and pin transients step as `signoff`'s own decks do, with a print step of 1/204
of the window and a largest step of ten print steps, where each transient was forced to 1,000 steps. (2) Every deck
writes the process's model section inline as `.param` and `.include` lines read from the kit's `.lib` section, where
it called `.lib` on the model library. A deck of one operating point of hd inv_2, timed as a whole process five
times after a warm-up on one pinned core, took a median 6.78 s with the `.lib` call and 0.43 s with the section
inline (a ratio of 14.7), and its peak memory fell from 80 to 29 MiB; `tests/liberty.rs`
`inline_model_section_equals_the_lib_call` holds both forms to equal NLDM figures. (3) A refinement round is split
into decks of at most 100 points, which run side by side, and pin capacitance and leakage share one deck. (4) Every
cell-corner, its pin deck and the sweeps start together, the cells with the most arcs first. The mean of 51.7 s a
cell-corner is within the 100 s target, and the main job of twelve cell-corners took 91.1 s of wall time in run L
where that of four took 527.5 s in run K.

The V-t transients of the sweep deck stop at each load's share of a 100 ns window at 1600 fF, and no sooner than
2 ns. The 100 ns bound came from hd inv_2 at ss; ebufn_2 and nor2_1 hold their outputs about three times more weakly
than inv_2, so the ss sweeps of the next part must show that their 95 % crossings fall inside these windows (a
crossing that is not found fails the job).

The parallel efficiency target is the full run's; the CI sample gives 0.85 on 8 workers in run L, and its figure for
all 168 cell-corners stands on `signoff/pending` under `swank:budgets:full_run`. The peak resident set is that of one
process, as `/usr/bin/time` reports it; the 508 MB peak of the whole `.ci/run` in run L is that of a process other
than the main job, and the peaks of ngspice processes running at the same time are not summed. The other results of
runs G to K are in this report as it stood at f04e3b4.
