# Full Run

## 1. Runs measured

The figures below come from the runs listed here, made on this project's 8-core machine. They are benchmarks, not
timed tests. The main job ran from the project's root into its own build folder, and `signoff` ran from a clone of
the same commit whose `build` was a link to that folder. The figures were read from the run report of each job
(`reports/full.md` under the build folder), from `/usr/bin/time -v`, and from the `report.json` of each sign-off.

| Run | Commit | Command |
|---|---|---|
| F | 1e09b17 | `/usr/bin/time -v target/release/swank run --sample full --build /work/full3`, 8 workers, empty build folder |
| G | 1e09b17 | the same command again on the same build folder, warm cache |
| H | af11844 | `signoff run signoff/full_hd.toml` on the Liberty of run G |
| I | af11844 | `signoff run signoff/full_hdll.toml` on the Liberty of run G, beside run H |

Commit af11844 differs from 1e09b17 in a unit test and in `signoff/pending` only, and run G took every deck from
the cache of run F, so H and I judge the Liberty that run F made.

## 2. Budgets

The budgets of the design are 45 minutes on 8 cores for the Liberty of all 168 cell-corners, 10 s for a second run
with a warm cache, 4 GiB of peak memory, 100 s of ngspice a cell-corner on average, a parallel efficiency (summed
ngspice time over wall time over workers) of 0.8 on 8 workers and a runner overhead of 10 %. Every figure below meets
its budget.

| Figure | Value | Run |
|---|---|---|
| Wall time, all 168 cell-corners | 14 min 7 s under `time` (847.0 s in the run report) | F |
| Decks and ngspice runs | 2482 and 2482 | F |
| Summed ngspice time | 6505.4 s | F |
| Mean ngspice time a cell-corner (NLDM, pin deck and share of the sweep deck) | 38.7 s | F |
| Summed ngspice time over wall time over workers | 0.96 | F |
| Runner overhead over ngspice time | 0.48 % | F |
| Peak resident set of the main job | 410 MB (409,900 kB) | F |
| Second run with a warm cache | 6.99 s under `time`, 2482 cache hits, no ngspice run; peak 380 MB | G |

The ngspice time of a cell-corner ranged from 8.1 s (hdll clkbuf_4 at ff_150C_1v95) to 135.2 s (hd ebufn_2 at
ff_125C_1v95). The means of each library and process are given below (run F).

| Library | tt (s) | ss (s) | ff (s) |
|---|---|---|---|
| hd | 50.7 | 45.9 | 61.5 |
| hdll | 22.1 | 23.7 | 26.9 |

The peak resident set is that of the main job alone, as `/usr/bin/time` reports it; the peaks of the ngspice
processes that ran beside it are not summed into it.

## 3. Sign-off

Both full configurations judge all six cells at all 14 corners of their library. The verdicts and the number of
items of each check are listed below.

| Configuration | Verdict | liberty | logic | arcs | reference | Run |
|---|---|---|---|---|---|---|
| `signoff/full_hd.toml` | SIGNOFF PASS | 308 of 308 | 84 of 84 | 1487 of 1487 | 5 of 5 | H |
| `signoff/full_hdll.toml` | SIGNOFF PASS | 308 of 308 | 84 of 84 | 1498 of 1498 | 3 of 3 | I |

No cell-corner missed the timing bound between grid points in run F, so every Liberty holds all six cells, and no
row of the form `full_*:liberty:CELL/CORNER/present` stands on `signoff/pending`.

## 4. Kit median error

The median error of delays and slews against the kit's tables, from plain netlists, at every corner the kit ships,
is listed below (`kit_median_error_CORNER_plain_pct` of each `report.json`). The bound is 25 %. At the other corners
`signoff` notes the comparison as not applicable.

| Library | Corner | Median error | Run |
|---|---|---|---|
| hd | tt_025C_1v80 | 9.91 % | H |
| hd | tt_100C_1v80 | 10.28 % | H |
| hd | ss_n40C_1v44 | 18.35 % | H |
| hd | ff_100C_1v95 | 9.30 % | H |
| hd | ff_n40C_1v95 | 9.38 % | H |
| hdll | tt_025C_1v80 | 11.74 % | I |
| hdll | ss_n40C_1v44 | 19.36 % | I |
| hdll | ff_100C_1v95 | 9.61 % | I |

The ss_n40C_1v44 medians are about twice those of the other corners in both libraries. The cause was not looked
into in these runs.

## 5. Worst arc error of each corner

`signoff` re-simulates each delay and slew table at one grid point and one point between grid points, against a
bound of 5 % or 2 ps, whichever is larger. The worst of those errors at each corner, as a share of that bound, is
listed below. Each share was computed from `table_ps` and the largest of `ngspice_ps` of each `arcs` item of
`report.json`, over the 72 items of each corner (78 at hdll tt_100C_1v80 and tt_125C_1v80). Every worst item lies
between grid points.

| Corner | hd worst | hd item | hdll worst | hdll item |
|---|---|---|---|---|
| tt_n40C_1v80 | 33 % | clkbuf_4 delay A-X rise | 44 % | clkbuf_4 delay A-X rise |
| tt_025C_1v80 | 41 % | ebufn_2 slew A-Z fall | 54 % | buf_8 delay A-X rise |
| tt_100C_1v80 | 60 % | inv_2 delay A-Y fall | 46 % | clkbuf_4 delay A-X rise |
| tt_125C_1v80 | 44 % | ebufn_2 delay TE_B-Z rise (enable) | 76 % | nand2_4 slew A-Y rise |
| tt_150C_1v80 | 54 % | clkbuf_4 delay A-X rise | 60 % | nand2_4 delay B-Y rise |
| ss_n40C_1v44 | 58 % | inv_2 delay A-Y fall | 38 % | nor2_1 delay B-Y fall |
| ss_025C_1v44 | 34 % | nor2_1 delay A-Y fall | 37 % | buf_8 slew A-X rise |
| ss_125C_1v44 | 40 % | inv_2 delay A-Y fall | 44 % | nand2_4 slew B-Y rise |
| ss_150C_1v44 | 49 % | nor2_1 delay B-Y fall | 44 % | nor2_1 delay B-Y rise |
| ff_n40C_1v95 | 43 % | nor2_1 delay A-Y fall | 53 % | clkbuf_4 slew A-X fall |
| ff_025C_1v95 | 52 % | nand2_4 delay A-Y fall | 51 % | clkbuf_4 delay A-X rise |
| ff_100C_1v95 | 48 % | nor2_1 delay A-Y fall | 45 % | clkbuf_4 delay A-X fall |
| ff_125C_1v95 | 60 % | inv_2 delay A-Y fall | 51 % | nand2_4 slew A-Y rise |
| ff_150C_1v95 | 61 % | inv_2 slew A-Y rise | 49 % | nand2_4 delay A-Y fall |

Corners at 150 C extrapolate the device models beyond their 125 C range; each such Liberty says so in its comment,
and the run report marks them.

## 6. Yosys mapping

In run F, Yosys mapped the bus slice of `tests/cases/yosys/bus_slice.v` with each of the 28 Liberty files, and the
SAT proof over the kit's Verilog cell models found each mapped netlist equal to the source, with no warning. Each
mapping used all six cells (8 ebufn_2, 17 inv_2, 25 nand2_4, 32 nor2_1, 2 buf_8, and 4 or 12 clkbuf_4) and took
0.4 to 0.7 s.

## 7. What these runs changed

Two sign-off runs before runs H and I, on earlier commits, each failed one item, and both were mended in the
measurement rather than left out.

1. hd buf_8 into its largest kit load at ss_n40C_1v44 ended short of its rail in the NLDM window sized at tt, which
   failed the job. A driven NLDM point now doubles its window in the deck, at most three times, until its output has
   settled.
2. `signoff` failed one enable item in each library (hd ebufn_2 at tt_150C_1v80, +6.5 %; hdll ebufn_2 at
   ss_025C_1v44, -5.1 %). Swank held the output at the opposite rail from the operating point. A held output leaves
   the stack node of the output stage further discharged than a bus that has just switched, which slows the enable
   edge. Runs F to I used an enable bench that copied the history of the sign-off's own enable decks. The enable
   bench now follows a bus turnaround defined from the cell's index (README section 4), which section 8 judges.

## 8. Enable bench after a bus turnaround

The enable bench of commit 8551b90 was judged by the runs listed below. Run J characterised ebufn_2 with inv_2,
clkbuf_4 and nor2_1, which the Yosys mapping of every written Liberty needs. For runs K and L the link `build/lib`
of the clone pointed at the Liberty of run J. Both configurations judge all six cells, so their `liberty` check failed
on the 28 absent cell-corners of buf_8 and nand2_4 in each library, and only the ebufn_2 enable items were read.

| Run | Commit | Command |
|---|---|---|
| J | 8551b90 | `swank run --sample full --cell ebufn_2 --cell inv_2 --cell clkbuf_4 --cell nor2_1` with each of the 14 corners named by `--corner`, `--workers 3 --build build-full` |
| K | 8551b90 | `signoff run signoff/full_hd.toml` on the Liberty of run J |
| L | 8551b90 | `signoff run signoff/full_hdll.toml` on the Liberty of run J |

All 112 enable items of each library passed (`arcs` passed 986 of 986 items in run K and 1000 of 1000 in run L).
The worst enable item of each corner is listed below as a share of the 5 % or 2 ps bound, computed from `table_ps`
and the `ngspice_ps` farthest from it.

| Corner | hd worst | hd item | hdll worst | hdll item |
|---|---|---|---|---|
| tt_n40C_1v80 | 4 % | delay fall between, -0.40 ps | 5 % | slew fall between, -0.12 ps |
| tt_025C_1v80 | 31 % | delay rise between, -5.15 ps | 3 % | slew rise, -0.46 ps |
| tt_100C_1v80 | 16 % | slew rise between, +8.93 ps | 25 % | delay rise between, -2.54 ps |
| tt_125C_1v80 | 40 % | delay rise between, -6.95 ps | 6 % | delay rise, +0.54 ps |
| tt_150C_1v80 | 32 % | delay rise, +1.32 ps | 16 % | delay fall between, -1.36 ps |
| ss_n40C_1v44 | 27 % | slew rise between, +14.04 ps | 12 % | slew rise between, +3.44 ps |
| ss_025C_1v44 | 28 % | slew rise, -4.51 ps | 40 % | slew rise, -5.76 ps |
| ss_125C_1v44 | 45 % | slew rise, -12.69 ps | 21 % | delay fall between, -9.77 ps |
| ss_150C_1v44 | 17 % | delay rise between, +1.39 ps | 13 % | slew rise between, +2.54 ps |
| ff_n40C_1v95 | 8 % | slew rise, -0.52 ps | 8 % | delay fall between, -1.13 ps |
| ff_025C_1v95 | 37 % | delay rise between, -8.78 ps | 7 % | slew fall between, -0.18 ps |
| ff_100C_1v95 | 14 % | delay rise between, -0.50 ps | 2 % | delay fall between, +0.07 ps |
| ff_125C_1v95 | 4 % | slew fall, -0.10 ps | 5 % | delay rise, +0.41 ps |
| ff_150C_1v95 | 4 % | slew fall between, -0.11 ps | 24 % | delay fall between, -1.94 ps |

The run report of run J gives the widest spread of each enable arc to an output held at the opposite rail from the
operating point. It ranged from 32 % of the bound (hd ff_150C_1v95, 0.8 ps) to 322 % (hd tt_150C_1v80, Z rising from
a 1500 ps slew into 3.25 fF, 15.6 ps after the turnaround and 22.0 ps held). The held output was slower at every
widest point. The review deck `tests/cases/review/enable_history.sp` moves each choice of the turnaround apart, and
the length of the other driver's cycle is the only one that moved a delay past half the bound.
