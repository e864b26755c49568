# CI Measurements

## 1. Runs measured

The figures below were measured on this project's 8-core machine and are benchmarks, not timed tests. Each row names
the run that made it. The CI runs were made from clean clones of main with an empty HOME and `CI=true`, as
`bash .ci/run` under `/usr/bin/time -v`, one after the other. `.ci/run` builds the tests first and runs
`cargo test --release` beside the main job. The 2-core runs were pinned to two cores with `taskset -c 0,1`, so their
rayon pool had two workers. Runs G to K are of the first slice (inv_2 and nand2_4 of both libraries); runs L to N are
of the six cells of both libraries at tt_025C_1v80; runs Q to S are of the present sample (`doc/ci_sample.rst`): the
six cells at tt_025C_1v80 and inv_2, nor2_1, ebufn_2 and clkbuf_4 at ss_n40C_1v44 and ff_150C_1v95, 28 cell-corners
and four sign-off configurations.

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
| Q | 1c58ebd | `/usr/bin/time -v bash .ci/run`, 8 cores, 28 cell-corners |
| R | 1c58ebd | `/usr/bin/time -v taskset -c 0,1 bash .ci/run`, 2 cores, 28 cell-corners; run S beside it on cores 2 to 7 |
| S | 1c58ebd | `taskset -c 2-7 target/release/swank run --sample ci` again in the clone of run Q, warm cache |
| T | cf86839 | `/usr/bin/time -v taskset -c 2-7 bash .ci/run`, 6 cores, 28 cell-corners; run U beside it on cores 0 and 1 |
| U | cf86839 | `/usr/bin/time -v taskset -c 0,1 bash .ci/run`, 2 cores, 28 cell-corners |
| V | 7f00425 | `/usr/bin/time -v bash .ci/run`, 8 cores, 28 cell-corners with the holding playback, alone on the machine |
| W | 7f00425 | `/usr/bin/time -v taskset -c 0,1 bash .ci/run`, 2 cores, beside the full run Y of `reports/full.md` on cores 2 to 7 and its sign-off Y4, which were not pinned |
| AA | 8e0955f | `/usr/bin/time -v bash .ci/run`, 8 cores, 28 cell-corners with the V-t sweep at seven slews an arc, the ramp fits and their playback, alone on the machine |
| AB | 990aede | `/usr/bin/time -v taskset -c 0,1 bash .ci/run`, 2 cores, with the sign-off run beside the rest of the tests, beside the full runs Z to Z3 of `reports/full.md` on cores 2 to 7 |
| AC | 811c983 | `/usr/bin/time -v taskset -c 2-7 bash .ci/run`, 6 cores, the ramp fits side by side and the Newton crossing, beside the end of run AB on cores 0 and 1 |
| AD | 6819911 | `/usr/bin/time -v bash .ci/run`, 8 cores, alone on the machine |
| AE | 85a1b8e | `/usr/bin/time -v bash .ci/run`, 8 cores, alone, with `tests/flow.rs` and `tests/review.rs` each run beside the other test files; this order was reverted in 996776e |
| AL | fcfe521 | `/usr/bin/time -v bash .ci/run`, 8 cores, alone, with the enable tables from a held output |
| AM | 63b9ccf | `/usr/bin/time -v bash .ci/run`, 8 cores, alone |
| AN | 63b9ccf | `/usr/bin/time -v taskset -c 0,1 bash .ci/run`, 2 cores, beside run AO on cores 2 to 7 |
| AO | 903811c | `/usr/bin/time -v taskset -c 2-7 bash .ci/run`, 6 cores, beside run AN |
| AP | bd1d18b | `/usr/bin/time -v bash .ci/run`, 8 cores, alone |
| AQ | bd1d18b | `/usr/bin/time -v taskset -c 0,1 bash .ci/run`, 2 cores, alone |
| AR | bd1d18b | `time target/release/swank run --sample ci` in a clone, 8 workers, empty build folder |
| AS | e67f54a | the command of run AR on its build folder, with the acceptance at every cell of each ramp grid |
| AY | f3cfd5d | the command of run AR on its build folder, with the ramp grid refinement and the 23 ramp rows of run AV of `reports/full.md` |
| AZ | e7d99d8 | `/usr/bin/time -v bash .ci/run`, 8 cores, alone |
| BA | e7d99d8 | `/usr/bin/time -v taskset -c 0,1 bash .ci/run`, 2 cores, alone |

## 2. Results

The results of the present sample are listed first, then those of the six-cell sample of runs L to N. The budgets
of the design are 15 min of CI on 8 cores, 60 min on 2 cores, 100 s of ngspice a cell-corner on average, and a
parallel efficiency (summed ngspice time over wall time over workers) of 0.8 on 8 workers, which the design sets for
the full run.

| Figure | Value | Run |
|---|---|---|
| Wall time of `.ci/run`, 8 cores | 305 s (5 min 4 s under `time`) | Q |
| Wall time of `.ci/run`, 2 cores | 977 s (16 min 17 s under `time`) | R |
| Main job wall time, 8 cores and 2 cores | 202.6 s and 768.3 s in the run report | Q, R |
| Decks and ngspice runs of the main job | 437 and 437 | Q |
| Summed ngspice time of the main job | 1534.4 s (8 workers) and 1513.2 s (2 workers) | Q, R |
| Summed ngspice time over wall time over workers | 0.95 (8 workers) and 0.98 (2 workers) | Q, R |
| Mean ngspice time a cell-corner, 28 cell-corners | 54.8 s and 54.0 s | Q, R |
| Runner overhead over ngspice time | 0.69 % | Q |
| Second run with a warm cache | 3.50 s under `time`, 437 cache hits, no ngspice run, six workers | S |
| Largest resident set of one process in `.ci/run` | 529 MB; 122 MB for the main job | Q |
| Liberty at tt_025C_1v80 against `models/samples/` | equal (`signoff`'s `rebuilt` check) | Q, R |
| Sign-off of `ci_hd`, `ci_hdll`, `ci_hd_extremes` and `ci_hdll_extremes` | SIGNOFF PASS, all four | Q, R |
| Yosys mapping and proof of the six Liberty files | proven equal, 0.6 to 0.7 s each | Q |

| Figure, six cells at tt_025C_1v80 | Value | Run |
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
| Kit median error of delays and slews, hd tt_025C_1v80 | 9.87 % (`build/signoff/ci_hd/report.json`) | L |

Runs T and U judge the sample after the repairs of the review of a0d4051 and the enable bench that follows a bus
turnaround (`reports/full.md`, section 8), whose enable decks carry eight held points an arc for the spread figure.
They were made side by side, one on six cores and one on two, so T had six workers rather than eight.

| Figure, after the repairs | Value | Run |
|---|---|---|
| Wall time of `.ci/run`, 6 cores | 593 s (9 min 53 s under `time`) | T |
| Wall time of `.ci/run`, 2 cores | 1404 s (23 min 24 s under `time`) | U |
| Main job wall time, 6 cores and 2 cores | 325.6 s and 1177.6 s in the run report | T, U |
| Decks and ngspice runs of the main job | 437 and 437 | T, U |
| Summed ngspice time of the main job | 1867.7 s (6 workers) and 2326.2 s (2 workers) | T, U |
| Summed ngspice time over wall time over workers | 0.96 (6 workers) and 0.99 (2 workers) | T, U |
| Runner overhead over ngspice time | 0.53 % and 0.40 % | T, U |
| Largest resident set of one process in `.ci/run`; the main job | 568 MB; 137 MB | T |
| Liberty at tt_025C_1v80 against `models/samples/` | equal (`signoff`'s `rebuilt` check) | T, U |
| Sign-off of `ci_hd`, `ci_hdll`, `ci_hd_extremes` and `ci_hdll_extremes` | SIGNOFF PASS, all four | T, U |
| Rows of `signoff/pending` printed | 36 | T, U |

The summed ngspice time grew by 22 % over run Q, most of it the enable decks of ebufn_2. `cargo test --release`, run
beside the main job, now also renders and runs the review decks of `tests/review.rs` (229.6 s in run T).

Runs V and W add the holding models of every cell, held state and corner of the sample, the disabled ebufn_2 at
both levels of A, their playback against the transistor cells at the three corners and at 60 C and 137.5 C at tt
(README section 7), the subcircuit files and their load check, the output capacitance at the 81 points of the I-V
table, and the named cases of the two holding faults, which the sign-off of `ci_hd` plants.

| Figure, with the holding playback | Value | Run |
|---|---|---|
| Wall time of `.ci/run`, 8 cores | 706 s as `.ci/run` prints it (11 min 46 s under `time`) | V |
| Wall time of `.ci/run`, 2 cores | 2152 s as `.ci/run` prints it (35 min 53 s under `time`); main job 1780.9 s, 3528.9 s of ngspice | W |
| Main job wall time, 8 cores | 358.7 s in the run report | V |
| Decks and ngspice runs of the main job | 567 and 567 | V |
| Summed ngspice time of the main job | 2755.2 s | V |
| Holding playback decks and their ngspice time | 124 decks, 836.7 s, the longest 20.4 s | V |
| Sweep decks and their ngspice time | 28 decks, 400.9 s, the longest 30.2 s | V |
| Subcircuit files written and loaded by ngspice with no error or warning | 6 of 6 | V |
| Summed ngspice time over wall time over workers | 0.96 | V |
| Runner overhead over ngspice time | 0.49 % | V |
| Largest resident set of one process in `.ci/run`; the main job | 640 MB; 382 MB | V |
| Liberty at tt_025C_1v80 and the hd holding subcircuits against `models/samples/` | equal (`signoff`'s `rebuilt` check) | V |
| Sign-off of `ci_hd`, `ci_hdll`, `ci_hd_extremes` and `ci_hdll_extremes` | SIGNOFF PASS, all four; `faults` 2 of 2 in `ci_hd` | V |
| Named fault cases, clean, glitch error | +0.3 mV (nand2_4 held high), +0.1 mV (nor2_1 held high) | V |
| Holding models played back; within 15 mV; within the 1 mV share | 124; 123; 39 | V |
| Rows of `signoff/pending` printed | 58 | V |

The one miss of the 15 mV bound is hdll ebufn_2 disabled with A=0 at ff_150C_1v95 (-15.1 mV), which is left out of
its subcircuit file and stands on `signoff/pending` under `swank:holding:`. Each model that misses the 1 mV share at
some place of the sample stands on the list under `swank:holding_share:` with its worst figure. In the two-stage
cells the error is mostly the output stage's gate following the output through its Miller capacitance, which the
review deck `tests/cases/review/holding_gate_feedback.sp` shows on hd buf_8 held high: with that gate held by an
ideal source the transistor peak moves by 6.7 mV and lies within 1 mV of the model. The main job's peak resident set
grew from 137 MB (run T) to 382 MB.

Two changes of this work were measured by CI runs of the same bench before run V, made as run V was; their run
reports are not committed, and their figures are quoted here. With the output capacitance in Vdd/8 steps (commit a46382e), hd inv_2 held high erred
by -1.73 mV at tt_025C_1v80, and -0.45 mV in Vdd/40 steps (run V). With the current straight in T between grid
temperatures (commit f88d24f), hd ebufn_2 disabled with A=1 erred by -25.8 mV at 60 C and hd nor2_1 held high by
-16.4 mV, past the bound; with its logarithm straight in 1/T they are +6.7 and -10.6 mV, within it (run V).

Runs AA and AB add the Thevenin ramps of README section 8: the V-t sweep at seven input slews of each arc, a ramp
for every cell, combinational arc, output edge and corner of the sample and at 60 C and 137.5 C at tt, each played
back against its transistor cell at unseen loads and slews, the fitter check on ideal ramps, and the comparison of
the written ramps with the kit's delay tables.

| Figure, with the ramps | Value | Run |
|---|---|---|
| Wall time of `.ci/run`, 8 cores | 906 s as `.ci/run` prints it (15 min 6 s under `time`), past the 15 min budget by 6 s | AA |
| Main job wall time, 8 cores | 466.3 s in the run report (7 min 46 s under `time`) | AA |
| Decks and ngspice runs of the main job | 648 and 648 | AA |
| Summed ngspice time of the main job | 3623.5 s | AA |
| Sweep decks and their ngspice time | 28 decks, 1256.7 s, the longest 108.7 s (hd nor2_1 at ss), against 400.9 s in run V | AA |
| Ramp decks and their ngspice time | 28 reference decks (50.9 s) and 52 model decks (6.7 s); the fitter check 0.1 s | AA |
| Runner overhead over ngspice time | 0.92 % | AA |
| Largest resident set of one process in `.ci/run`; the main job | 750 MB; 382 MB | AA |
| Ramp models played back; within the bound | 136; 125, and 3 of the 11 misses at a grid corner, left out of their files | AA |
| Kit median delay error, hd at tt_025C_1v80 and ss_n40C_1v44 | 9.92 and 16.35 % | AA |
| Kit median delay error, hdll at tt_025C_1v80 and ss_n40C_1v44 | 9.57 and 13.30 % | AA |
| Fitter check, worst parameter share of the three ideal ramps | 0.0033 % | AA |
| Sign-off of `ci_hd`, `ci_hdll`, `ci_hd_extremes` and `ci_hdll_extremes` | SIGNOFF PASS, all four; `faults` 2 of 2 and `rebuilt` 2 of 2 in `ci_hd` | AA |
| Rows of `signoff/pending` printed | 71 | AA |
| Wall time of `.ci/run`, 2 cores | 2822 s as `.ci/run` prints it (47 min 2 s under `time`); main job 2434.1 s, 4803.2 s of ngspice | AB |
| Test binaries on 2 cores beside the main job | `tests/flow.rs` 907.0 s, `tests/review.rs` 712.0 s | AB |
| Largest resident set of one process in `.ci/run`, 2 cores | 618 MB | AB |
| Wall time of `.ci/run`, 6 cores | 979 s as `.ci/run` prints it (16 min 19 s under `time`); main job 12 min 26 s | AC |
| Rows of `signoff/pending` printed | 134, the 74 `swank:ramp:` rows of the full run Z4 of `reports/full.md` among them | AC |
| Sign-off of the four configurations | SIGNOFF PASS, all four, in AB, AC, AD and AE | AB to AE |
| Wall time of `.ci/run`, 8 cores, sign-off beside the rest of the tests | 926 s as `.ci/run` prints it (15 min 27 s under `time`); main job 556.1 s, 4304.4 s of ngspice; `tests/flow.rs` 370.0 s, `tests/review.rs` 298.9 s | AD |
| Wall time of `.ci/run`, 8 cores, the two longest test files beside the others | 985 s as `.ci/run` prints it; main job 742.4 s, 5700.3 s of ngspice | AE |

In run AA the test binaries took 715 s in all (`tests/flow.rs` 338.0 s, `tests/review.rs` 256.6 s), so they ended
after the main job's 466 s, and `.ci/run` only then ran the named cases and the four sign-offs: the run passed the
15 min budget by 6 s. `.ci/run` now runs those beside the rest of the tests
(commit 990aede), which gave 926 s in run AD. Running the two longest test files beside the others (run AE) saturated
the eight cores, stretched the main job to 742 s and gave 985 s, so that order was reverted. The 15 min budget stands
missed and on `signoff/pending` as `swank:budgets:ci_8_cores`. With four slews an arc, the CI-sample run of commit b38fcbd on three workers missed 23 ramp models,
by up to -11.3 %; its run report is not committed, and its figures are quoted here.

Runs AR to BA add the ramp grid refinement of README section 8 and its acceptance at every cell of each grid, and
runs AP and AQ are the `.ci/run` runs of the commit before them. Run AR
is the CI-sample job before both, from an empty build folder. Run AS played the acceptance at every cell on the grids
of the sweep and failed, listing the misses. Run AY ran the refinement decks and the new playback decks, and took
the rest from the cache. Run AZ ended within the 15 min budget on 8 cores. The row `swank:budgets:ci_8_cores`
still gives the figures of runs AA to AE, which ran on a slower machine, and it was not judged again with these runs.

| Figure, with the ramp grid refinement | Value | Run |
|---|---|---|
| Main job before the refinement: wall time; decks; summed ngspice time | 69.9 s under `time`; 648; 528 s | AR |
| Ramp models past the bound on the grids of the sweep, acceptance at every cell | 39 of 136: the 11 that stood on the list and 28 more, each of the 28 at 10 fF with the slowest input of its arc, by up to +21.40 ps (hd inv_2 A rising at ff_150C_1v95) and +68.58 % (hd buf_8 A rising at 60 C) | AS |
| Grids grown by the refinement | 62 of 72 | AY |
| Points read by the refinement, in decks; their ngspice time | 25326 in 177 decks; 1139.2 s | AY |
| Ramp models played back; within the bound | 136; 131 | AY |
| Ramp models past the bound | hd inv_2 A falling at ff_150C_1v95, left out of its file, and hd inv_2 A falling, buf_8 A rising and nand2_4 A and B falling at 60 C | AY |
| Main job with the refinement: wall time, with the sweep and NLDM decks from the cache | 2 min 52 s under `time` | AY |
| Wall time of `.ci/run`, 8 cores | 488 s as `.ci/run` prints it (8 min 8 s under `time`), against 184 s in run AP; main job 414.1 s, 3032 s of ngspice beside the tests | AZ |
| Sign-off of the four configurations | SIGNOFF PASS, all four; `faults` 2 of 2 and `rebuilt` 2 of 2 in `ci_hd` | AZ |
| Largest resident set of one process in `.ci/run` | 772 MB | AZ |
| Wall time of `.ci/run`, 2 cores | 1610 s as `.ci/run` prints it (26 min 50 s under `time`), against 563 s in run AQ; main job 1498.3 s, 2933.6 s of ngspice; `tests/flow.rs` 724.5 s beside it | BA |
| Sign-off of the four configurations, 2 cores | SIGNOFF PASS, all four; `faults` 2 of 2 and `rebuilt` 2 of 2 in `ci_hd` | BA |

## 3. ngspice time of each cell-corner

The ngspice time of each cell-corner of run Q is given below from its run report. A sweep deck serves every
temperature of its process, and its time is shared equally by the cell-corners of that process in the run. The tests
ran beside the main job on the same cores, which lengthens each ngspice run; the full run of `reports/full.md`, alone
on its cores, spent a mean of 38.7 s a cell-corner.

| Library | Corner | Cell | NLDM decks | Points | NLDM (s) | Pin deck (s) | Sweep share (s) | Total (s) |
|---|---|---|---|---|---|---|---|---|
| hd | tt_025C_1v80 | inv_2 | 13 | 1134 | 23.9 | 0.7 | 5.0 | 29.6 |
| hd | tt_025C_1v80 | buf_8 | 14 | 1250 | 112.9 | 1.2 | 21.7 | 135.7 |
| hd | tt_025C_1v80 | nand2_4 | 26 | 2484 | 127.1 | 1.0 | 23.7 | 151.8 |
| hd | tt_025C_1v80 | nor2_1 | 21 | 2024 | 43.9 | 0.6 | 11.1 | 55.7 |
| hd | tt_025C_1v80 | ebufn_2 | 18 | 1578 | 97.9 | 1.3 | 13.2 | 112.4 |
| hd | tt_025C_1v80 | clkbuf_4 | 6 | 494 | 23.5 | 1.0 | 9.6 | 34.1 |
| hd | ss_n40C_1v44 | inv_2 | 11 | 966 | 24.3 | 0.5 | 4.7 | 29.5 |
| hd | ss_n40C_1v44 | nor2_1 | 12 | 1144 | 27.8 | 0.8 | 10.7 | 39.4 |
| hd | ss_n40C_1v44 | ebufn_2 | 16 | 1378 | 81.9 | 0.9 | 13.5 | 96.4 |
| hd | ss_n40C_1v44 | clkbuf_4 | 5 | 390 | 19.1 | 1.2 | 7.9 | 28.2 |
| hd | ff_150C_1v95 (extrapolated) | inv_2 | 13 | 1134 | 24.4 | 0.6 | 5.5 | 30.5 |
| hd | ff_150C_1v95 (extrapolated) | nor2_1 | 24 | 2316 | 44.2 | 1.0 | 9.5 | 54.7 |
| hd | ff_150C_1v95 (extrapolated) | ebufn_2 | 33 | 3090 | 151.6 | 1.4 | 13.1 | 166.1 |
| hd | ff_150C_1v95 (extrapolated) | clkbuf_4 | 5 | 390 | 20.1 | 0.7 | 8.7 | 29.6 |
| hdll | tt_025C_1v80 | inv_2 | 11 | 966 | 16.3 | 0.5 | 3.7 | 20.5 |
| hdll | tt_025C_1v80 | buf_8 | 6 | 442 | 13.4 | 1.0 | 5.7 | 20.1 |
| hdll | tt_025C_1v80 | nand2_4 | 18 | 1764 | 40.0 | 1.1 | 11.9 | 53.0 |
| hdll | tt_025C_1v80 | nor2_1 | 13 | 1144 | 28.7 | 0.5 | 7.7 | 36.9 |
| hdll | tt_025C_1v80 | ebufn_2 | 16 | 1374 | 63.8 | 0.9 | 11.4 | 76.1 |
| hdll | tt_025C_1v80 | clkbuf_4 | 4 | 338 | 9.1 | 1.0 | 7.0 | 17.1 |
| hdll | ss_n40C_1v44 | inv_2 | 11 | 966 | 20.8 | 0.5 | 4.4 | 25.7 |
| hdll | ss_n40C_1v44 | nor2_1 | 13 | 1196 | 27.2 | 1.0 | 11.0 | 39.2 |
| hdll | ss_n40C_1v44 | ebufn_2 | 13 | 1118 | 45.5 | 1.2 | 8.0 | 54.6 |
| hdll | ss_n40C_1v44 | clkbuf_4 | 5 | 390 | 12.0 | 0.9 | 5.0 | 17.8 |
| hdll | ff_150C_1v95 (extrapolated) | inv_2 | 12 | 1050 | 15.6 | 0.6 | 4.6 | 20.9 |
| hdll | ff_150C_1v95 (extrapolated) | nor2_1 | 17 | 1644 | 36.7 | 0.5 | 8.8 | 45.9 |
| hdll | ff_150C_1v95 (extrapolated) | ebufn_2 | 21 | 1986 | 81.5 | 1.3 | 11.9 | 94.8 |
| hdll | ff_150C_1v95 (extrapolated) | clkbuf_4 | 4 | 338 | 11.2 | 0.9 | 6.1 | 18.2 |

The ngspice time of the twelve cell-corners of tt_025C_1v80 in run K (fd54b48), before the cost levers, was 66.6,
475.9, 41.0 and 120.5 s of NLDM for hd inv_2, hd nand2_4, hdll inv_2 and hdll nand2_4; run L gave 31.0, 126.2, 17.1
and 44.3 s in total.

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
2 ns; the ss sweeps of hd ebufn_2 and nor2_1 and hdll nor2_1 ended before their 95 % crossings in these windows, so a
window now doubles in the deck, at most three times, until the output has passed 95 % of its swing. An NLDM window
doubles in the same way until the output has settled within 1 % of the supply, which hd buf_8 into its largest kit
load at ss_n40C_1v44 needed. Neither count of doublings is reported.

The parallel efficiency target is the full run's; `reports/full.md` gives 0.96 on 8 workers for all 168
cell-corners. The peak resident set is that of one process, as `/usr/bin/time` reports it; the 529 MB peak of the
whole `.ci/run` in run Q is that of a process other than the main job (122 MB), and the peaks of ngspice processes
running at the same time are not summed. The other results of runs G to K are in this report as it stood at
f04e3b4.

Run AL takes the enable tables of ebufn_2 from an output held at the opposite rail from the operating point (README
section 4). It was made on the machine of the runs of `reports/full.md` section 13, where a cold CI-sample job of
commit 648dcc9, before the change, took 532.2 s of ngspice over 70.4 s of wall time on 8 workers, against 3623.5 s
in run AA, so its times are not comparable with the runs above.

| Figure, enable tables from a held output | Value | Run |
|---|---|---|
| Wall time of `.ci/run`, 8 cores | 193 s as `.ci/run` prints it (3 min 13 s under `time`) | AL |
| Main job wall time, 8 cores | 111.3 s in the run report, beside the tests | AL |
| Decks and ngspice runs of the main job | 648 and 648 | AL |
| Summed ngspice time of the main job | 857.9 s | AL |
| Largest resident set of one process in `.ci/run`; the main job | 754 MB; 382 MB | AL |
| Grid of the six enable arcs, slews by loads | hd 8 by 7, 9 by 7, 13 by 14; hdll 8 by 7, 8 by 7, 11 by 9 at tt_025C_1v80, ss_n40C_1v44 and ff_150C_1v95, as before | AL |
| Widest enable spread to a bus turnaround | -0.8 to -7.8 ps; 32 to 56 % of the bound, and 242 % at hdll ff_150C_1v95 (-4.8 ps on -2.8 ps) | AL |
| Sign-off of `ci_hd`, `ci_hdll`, `ci_hd_extremes` and `ci_hdll_extremes` | SIGNOFF PASS, all four; `faults` 2 of 2 and `rebuilt` 2 of 2 in `ci_hd` | AL |
| Rows of `signoff/pending` printed | 138 | AL |

Runs AM to AO were made on the same machine as run AL. Run AN failed: `tests/flow.rs`
`sigkill_during_ngspice_runs_leaves_no_run` found two helpers of the stand-in ngspice left running after the job was
killed, because the guard was told of a run's process group only after its spawn returned. A child now tells the
guard of its group before exec (commit b5f4dd1). Run alone on two cores beside six busy loops, the test failed 2 of
105 times on commit 63b9ccf and passed 120 of 120 times on b5f4dd1.

| Figure | Value | Run |
|---|---|---|
| Wall time of `.ci/run`, 8 cores | 188 s as `.ci/run` prints it (3 min 9 s under `time`); four SIGNOFF PASS | AM |
| Wall time of `.ci/run`, 2 cores, to the failed test | 8 min 8 s under `time`; four SIGNOFF PASS; `cargo test` failed on the test above | AN |
| Wall time of `.ci/run`, 6 cores | 215 s as `.ci/run` prints it (3 min 35 s under `time`); four SIGNOFF PASS | AO |
