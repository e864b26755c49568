# Swank

Swank (Switch-Wire Aggressor Noise Kit) characterises the bus drivers of sky130_fd_sc_hd and sky130_fd_sc_hdll at
device level with ngspice 45 and writes Liberty with NLDM timing, power and noise data from its own runs. It reads
the kit in place under `$PDK_ROOT`, renders SPICE deck templates from `decks/`, runs one ngspice process a deck on a
rayon pool and caches every run under `build/cache/`. Every model is characterised from the kit's plain netlists,
which carry no layout parasitics, so its figures are those of the schematic cells, and the laid-out cells are
slower, most at light loads. No extracted netlist has been run; `reports/full.md` reads the light-load offset
against the kit's tables as those parasitics by its form only (sections 9.3 and 9.7).

## 1. Setting up and running

On a fresh machine of the project's kind, the two commands below build Swank, run the main job and run the tests.
The main job needs no configuration and writes everything under `build/`. It prints its progress on stderr, and
a job that fails or is stopped leaves the outputs of the last good job in place.

```sh
cargo run --release -- run --sample ci
cargo test --release
```

The tools below must be on the machine. `.ci/run` checks each of them and installs the Debian packages it uses.

| Tool | Use |
|---|---|
| ngspice 45 | every simulation |
| Rust (cargo, rustc) | building Swank |
| `$PDK_ROOT` with sky130A and sky130_fd_sc_hdll | device models, netlists, kit Liberty headers and index ranges |
| OpenSTA (`sta`) and Yosys | reading the written Liberty in the tests; Yosys also maps a design with every Liberty the main job writes |
| `signoff` | the project's sign-off |

## 2. Sign-off

`signoff` is the project's sign-off tool and is needed to sign off any model that Swank writes. It re-simulates the
written Liberty against the kit's transistor netlists and compares it with the kit's own tables. Only a run whose last
line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failed item stands on `signoff/pending`.

```sh
signoff run signoff/ci_hd.toml
signoff run signoff/ci_hdll.toml
signoff run signoff/ci_hd_extremes.toml
signoff run signoff/ci_hdll_extremes.toml
```

`signoff` judges every cell of a configuration at every corner of it, so the CI sample takes two configurations a
library: `ci_hd` and `ci_hdll` hold all six cells at tt_025C_1v80, and `ci_hd_extremes` and `ci_hdll_extremes` hold
inv_2, nor2_1, ebufn_2 and clkbuf_4 at ss_n40C_1v44 and ff_150C_1v95. `full_hd` and `full_hdll` hold all six cells
at all 14 corners and judge the Liberty of `swank run --sample full`; they are not part of CI. Both end in
`SIGNOFF OPEN` (run AK of `reports/full.md`), because ebufn_2 is left out of hd tt_150C_1v80 and hdll ss_025C_1v44
by two rows whose reasons start with `tool:`. There the sign-off's enable deck, which pulls Z to the opposite rail
for 1.5 ns from its floating level, differs from the held output of the enable tables (section 4) by more than the
bound.

`signoff/pending` lists every figure not yet met and every cell, corner, row and fault of the specification not yet
built, with its reason. No release is made while it holds a row.

Every row is a key followed by a reason of at least three words, and no key may appear twice. A sign-off key
`NAME:CHECK:ITEM` must name a configuration beside the list, a check that the configuration uses (`rebuilt`, `goals`,
`faults` and `spec` only where it lists such entries) and an item in the form that `signoff run -v` prints for the
configuration's cells, corners, arcs and entries (`ci_hd:arcs:sky130_fd_sc_hd__inv_2/tt_025C_1v80/delay/A-Y/rise`).
A pattern item must match at least one such item. A project key `swank:PART:ITEM` must name a part and an item listed
in `src/report/pending.rs`, where a new row first adds its item, and a cell that the kit lacks takes the key
`swank:cells:LIBRARY/CELL`. A list whose folder holds no configuration is refused. `swank pending` and every job read
the list in this way and fail naming the file, the line and the reason.

## 3. Running a job

The options of `swank run` are listed below.

| Option | Default | Meaning |
|---|---|---|
| `--sample ci` | `ci` | the CI sample: inv_2, buf_8, nand2_4, nor2_1, ebufn_2 and clkbuf_4 of both libraries at tt_025C_1v80, and inv_2, nor2_1, ebufn_2 and clkbuf_4 at ss_n40C_1v44 and ff_150C_1v95 |
| `--sample full` | | the six cells of both libraries at all 14 corners: tt at -40, 25, 100, 125 and 150 C, ss at -40, 25, 125 and 150 C, ff at -40, 25, 100, 125 and 150 C |
| `--build DIR` | `build` | build folder; its cache is shared by every job that uses it |
| `--workers N` | the number of cores | parallel ngspice runs, one thread each |
| `--library hd` | all of the sample | keep one library of the sample; may be repeated |
| `--cell inv_2` | all of the sample | keep one cell of the sample; may be repeated |
| `--corner ss_n40C_1v44` | all of the sample | keep one corner of the sample; may be repeated |
| `--pending FILE` | `signoff/pending` of the project that holds the working folder | list of open items read by the job |
| `--replace` | off | publish this job's outputs alone, dropping those of the last published set that it did not make |

A job stages its outputs under `build/stage/` and publishes them in one step when every run has succeeded, by
renaming the staged set into `build/published/` and swapping the link `build/current` to it. `build/lib`,
`build/tables` and `build/reports` are links into `build/current`, so a reader sees one whole published set. Each
job runs ngspice in run folders of its own under `build/runs/`, and a run that fails keeps its deck and log under
`build/runs/failed/`. A cell whose arc misses the timing bound between grid points is left out of the written
Liberty, and the job fails unless `signoff/pending` holds the row that it prints. A cell of the sample that the kit
netlist lacks is printed on stderr with its row (`swank:cells:hd/buf_8`), and the job stops before its runs unless
the list holds that row. A Liberty file that would hold no cell stops the job, naming the cells and the kit file that lacks them.

Every ngspice and Yosys run starts in a process group of its own, so that ending a run also ends its helpers (such
as `yosys-abc`). SIGINT, SIGTERM or SIGHUP ends the job, every run's process group and its staged files. The job then
prints one line that names the signal (`swank: stopped by SIGINT`), gives no error for the runs it cut short and
exits with the signal. A job killed outright (SIGKILL) takes its runs with it too: the kernel sends each run SIGKILL
when the job dies, and a small guard process started by the job ends the process groups still open.

A run past its time limit is ended with its process group and fails the job with an error that names the deck or
Liberty and the run's log. The limits are fixed, never change a figure, and are listed below.

| Run | Limit | Reason |
|---|---|---|
| ngspice deck | 30 min | The longest deck of the CI run AA in `reports/ci.md` (the sweep deck of hd nor2_1 at ss, four temperatures, 81 capacitance biases a state and the V-t crossings of two arcs at seven slews and five loads) took 108.7 s of ngspice on 8 workers, and a 2-core CI machine is about three times slower. The limit is about five times that, so that a loaded machine does not end a sound run. |
| Yosys mapping and proof | 120 s | A run takes under a second (0.6 to 0.7 s in run Q). |

The job prints its progress on stderr: the decks done and expected, cache hits, ngspice time and the time left. On
a terminal the line is redrawn after every deck. In a log (stderr not a terminal) a line is printed each time the
decks done have grown by 5 % of the total, and once at the end. NLDM refinement adds rounds of decks until each
cell's last round, and the rounds to come are not known in advance. While it is under way the total is the count so
far, and the line says `refinement under way, time left unknown` in place of a time.

A narrowed job does not drop what it did not run. `build/current/outputs.toml` records each Liberty file, each
table folder of a cell at a process and each report of the set, with the job that made it. When a job publishes,
every Liberty file and table folder of the last set that the job did not make is copied into its set, with the report
of the job that made it under `reports/carried/JOB/`, and the job's own report lists each carried output and its job
in its section "Carried outputs". An output is carried only when it was made by the same swank program (by the digest
of the binary), the same ngspice version line and the same kit files of its library (by the digest of the netlist,
LEF, Verilog models, shipped Liberty and model files) as the new job, and for a Liberty file only when the pending
list still leaves out the same cells of it and holds every row that it stands on. Carried outputs therefore come only
from earlier jobs on the same build folder, and a carried output is what the new job would have made. The job is
refused, naming each output, when an output of the last set can't be carried, when a file of the last set has no
record, or when it rewrites a Liberty file that holds cells it did not run. The decks already run stay in the cache,
so the wider job can then be run again, or `--replace` publishes the job's own outputs alone and its report lists what
was dropped.

Each process's sweeps run in one deck a cell, with its temperatures looped inside, and serve every corner of that
process. One Liberty is written for each library and corner, named in the kit's form
(`build/lib/hd/sky130_fd_sc_hd__ss_n40C_1v44.lib`); its header repeats the kit header's units, thresholds and derate
and gives the corner's voltage and temperature, and a 150 C file says in its comment that it extrapolates the device
models, as the run report does. Yosys then maps the bus slice of `tests/cases/yosys/bus_slice.v` with every written
Liberty, and a SAT proof over the kit's Verilog cell models must find the mapped netlist equal to the source; a Yosys
warning, a failed or undecided proof, or a Liberty without an inverter, a buffer and a two-input gate fails the job.

## 4. Measurements

The conventions of the written figures are listed below; the run report gives the figures of each run.

| Figure | Convention |
|---|---|
| NLDM delay and transition | straight input ramps whose 20 to 80 % time is the index slew with the header's derate; delay at 50 %, transition at the header's thresholds; error-controlled stepping with a print step of 1/204 of the window and a largest step of ten print steps; a window doubles in the deck, at most three times, until the output has settled within 1 % of the supply |
| `three_state_enable` | the edge starts from an output held at the opposite rail from the operating point, as on a bus parked at that level. Another driver holds the bus there through a conductance of C over the full ramp of the arc's smallest index slew until one cycle past 20 ps, the full ramp of the largest index slew, and lets go within the smallest full ramp, when the enable ramp starts. The bus must then stand within 1 % of the supply of its rail, and the supply energy is taken from the enable ramp. The run report gives each enable arc's widest delay move when the bus has instead just turned around (held at the level that the cell is about to drive until the other driver switches it to the opposite rail at 20 ps for the same cycle), over both edges at the four corners of the index |
| `three_state_disable` | the output runs into 10 kohm to the opposite rail, and the delay ends when it has moved 10 % of the supply from its enabled level, which must lie further than that move from the resistor's rail; the transition tables are scalar zeros, as the output is not driven; the delay step between the two heaviest loads is held within a factor of 1.25 of the resistor's own charging |
| Output V-t | the times of the 5 to 95 % output crossings of each arc into 5, 20, 100, 400 and 1600 fF, from seven input slews spread geometrically over the arc's kit index at the process's header corner, and at the points of the ramp grid refinement (section 8) with the same steps. Each window is the load's share of 100 ns at 1600 fF, at least 2 ns, after the input ramp ends. It doubles up to three times in the deck until the output has passed 95 % of its swing, and the transient stops at its first point past 95 % and past the input ramp. The largest time step is 30 ps |
| Output capacitance | Im(I) / (2 pi f) of an ac drive at 100 Hz at the 81 output voltages of the I-V table, -0.5 Vdd to 1.5 Vdd in Vdd/40 steps, for every held and disabled state, checked against the charge of a 20 mV output step at Vdd/2 |
| `steady_state_current_tristate` | the disabled output, A=0 or A=1, with the least current at mid-supply; its floating level is checked against the operating point of the free output |
| Three-state pin capacitance | charge over the swing from 0 to Vdd of the disabled output capacitance, averaged over A=0 and A=1 |

The output capacitance is taken at every point of the output I-V table, because a glitch takes a held output past its
rails and the charge table of the holding subcircuit must cover the I-V table that it is placed beside. In Vdd/8 steps
the straight capacitance between points put -1.73 mV on the playback of hd inv_2 held high at tt_025C_1v80 (the CI
run of commit a46382e), where Vdd/40 steps put -0.45 mV (run V of `reports/ci.md`). Below 0 V and above Vdd the figure
is the small-signal capacitance at 100 Hz with the output's diffusion junctions forward biased (the n diffusions below
0 V, the p diffusions above Vdd), and not a figure of any Liberty attribute. The three-state pin capacitance takes
only the points from 0 to Vdd.

## 5. Layout

The folders of the repository are listed below.

| Folder | Contents |
|---|---|
| `src/kit/` | corners, cell specifications, netlists, LEF, Liberty headers and kit tables |
| `src/spice/` | deck rendering, ngspice runner, cache, child runs with their time limits and stop on signals, progress |
| `src/measure/` | sweeps, NLDM testbench with three-state arcs, grid and refinement, pin capacitance, leakage |
| `src/fit/` | holding resistance and its second opinions, holding models of current and charge over pin voltage, Thevenin ramp fits and their check on ideal ramps |
| `src/write/` | Liberty writer, its cells and noise groups, Yosys mapping and proof, subcircuit files of the holding and ramp models |
| `src/report/` | run report and the pending list |
| `src/playback/` | holding and ramp playback against the transistor cells on lumped loads, their judgement against the pending list and their report sections, the ramps against the kit's delay tables, and the named cases of the planted faults on a coupled ladder |
| `src/flow.rs`, `src/stage.rs` | the main job, and its staged and published outputs |
| `decks/` | SPICE deck templates and the Yosys script, with fields written `{{name}}` |
| `signoff/` | sign-off configurations and the pending list |
| `doc/` | design review table, the CI sample against section 9 of the design, and the hand calculation of each planted fault |
| `reports/` | short reports, each naming the command and commit that made it: `ci.md` for CI, `full.md` for the full run and its sign-off |
| `models/samples/` | Liberty of tt_025C_1v80 for both libraries and the hd holding and ramp subcircuits of that corner, generated by `swank run --sample ci` and copied from `build/lib/` and `build/models/`; the sign-off's `rebuilt` check holds them equal to each new build |
| `tests/cases/` | test inputs written for Swank; `tests/fixtures/` holds files from elsewhere |

A folder of `src/` imports only the folders of earlier stages in the order of the table, and `flow.rs` calls them
in that order.

## 6. Review decks

The decks under `tests/cases/review/` and `tests/cases/liberty/inv_2_point.sp` are templates, as the decks of
`decks/` are. Their `{{models}}` field takes the model section of their process from the kit under `$PDK_ROOT`, and
their `{{netlist}}` field the subcircuits of their cells from the kit netlist, converted as the main job converts
them, so they run wherever the kit lies. The commands below render and run them.

```sh
cargo test --release --test review
cargo test --release --test liberty inv_2_point
SPICE_USERINIT_DIR=target/tmp/review/rendered ngspice -b target/tmp/review/rendered/input_slew.sp
```

The first command renders each review deck, runs it and holds its figures to those that its header,
`doc/design_review.rst`, `signoff/pending` or `reports/full.md` quotes, to the digits quoted. It leaves every
rendered deck in `target/tmp/review/rendered/` with the `.spiceinit` of the runner, where the third command runs one
by hand. From a cold cache the first command took 208.8 s (run W of `reports/full.md`), most of it the kit grid of
`slow_cold_grid.sp` on three workers, which keeps its cache in `target/tmp/review/runs/slow_cold_grid/`. The other
decks run afresh each time.

## 7. Holding subcircuits and their playback

Each job fits a holding model for every cell, held state and corner of its Liberty files, and for each disabled
level of A of ebufn_2, and writes them as ngspice subcircuits, one file a library and corner:
`build/models/hd/swank_sky130_fd_sc_hd__tt_025C_1v80.sp`. Each subcircuit has the output pin and VGND. It carries the
I-V table of its state at the corner's temperature as a behavioural current source, a `pwl` of the pin voltage, and
beside it the pin's charge: a `pwl` of the pin voltage sets a node to Q / 1 fF, whose 1 fF capacitor draws dQ/dt,
and a current-controlled source draws the same current from the pin. The charge is integrated from the output
capacitance over the I-V table's span (section 4), straight between its points and flat past its ends. The file
header names the corner, the source tables and, at 150 C, the extrapolation, and lists each model left out with its
row. ngspice loads every written file, one instance of each subcircuit biased at its rail (a disabled one at its floating
level), with no error or warning, or the job fails; the check takes the file's text whole, so that an unchanged file
comes from the cache. The file is read by `.include` and needs `.option method=gear`: under the trapezoidal rule the
charge current rings at each table point, 9.4 % off the charge current of the ramp bench of `tests/subcircuits.rs` (`the_trapezoidal_rule_rings_on_the_charge_current`).

Every model is played back against its own transistor-level cell, held by the same input vector, on a lumped bench.
The library's transistor-level buf_8, the strongest driver of the sample, switches once up and once down with a
100 ps input ramp into 10 fF, and reaches the victim through a coupling capacitance of 1.25, 2.5, 5, 10, 20 or 30 fF
beside a 20 fF victim load. The ladder ends at 1.5 times the load, so that charge sharing alone, the most that any
holder lets through, stays at 0.6 Vdd. An ideal copy of the aggressor's output drives the same coupling into the
holding subcircuit and into its linear form, the holding resistance beside the same charge, so that the three victims
see one aggressor waveform. The error of a bench is the model's peak voltage less the transistor's. A held victim
must come back within half its glitch by the window's end, and the subcircuit's pin must stay on its table; either
failure fails the job. A disabled victim floats with no holder, so its ladder stops, edge by edge, where charge
sharing alone would take it off its I-V table: hd ebufn_2 disabled with A=0 floats at 0.08 V at ss and 125 C, and
30 fF took its holding subcircuit's pin to -0.733 V, past the table's -0.72 V (run Y of `reports/full.md`). A disabled output floats on leakage of 1e-15 A or less, which the solver's default gmin and
abstol swamp and which moves it by under a nanovolt in the window, so both disabled victims start from the table's
floating level by `.ic`.
On coupled lines, with the victim starting at the rail its bus last held, the written disabled models of ebufn_2 fail
the 15 mV bound at the receiver input (hd with A=0 and A=1 at ff_150C_1v95, hd and hdll with A=1 at tt_025C_1v80,
hdll with A=1 at ff_150C_1v95), while every held model meets it. Those cases were found on short minimum-pitch met1
lines with buf_8 aggressors and inv_2 receivers, in decks that this repository does not hold; no run of the project
has played them. The line playback is not built (`swank:playback:glitch`).

The limits of the playback are listed below.

| Limit | Value | Source | On a miss |
|---|---|---|---|
| Peak glitch against the transistor cell | 15 mV | the specification's glitch bound | the model is left out of its corner's file and stands on `signoff/pending` as `swank:holding:LIB/CORNER/CELL/MODEL` with its error; without that row the job fails |
| Holding model's share of the bound | 1 mV | the design's allocation of the 15 mV | reported; the model stays written and the miss stands on `signoff/pending` as `swank:holding_share:LIB/CELL/MODEL`, which the accuracy gate does not count; without that row the job fails |

The holding models are also played back between grid temperatures, at 60 C and at 137.5 C, from tables
interpolated over temperature against the transistor cell run at the same temperature, to the same bound. Between
grid temperatures a current whose two grid figures have one sign is interpolated with its logarithm straight in 1/T,
as a junction's or a leaking device's current is, and straight in T elsewhere; the capacitance is straight in T.
Straight in T alone, the current put -25.8 mV on hd ebufn_2 disabled with A=1 at 60 C and -16.4 mV on hd nor2_1
held high (the CI run of commit f88d24f), both on the outward edge of the largest coupling. The models are played
back there at tt in
the CI sample and at every process in the full run. No file holds those models, so a miss there stands on
`signoff/pending` under the corner name of its temperature (`swank:holding:hd/tt_060C_1v80/nor2_1/held_high`), and
the row `swank:playback:interpolated_temperatures` stays until none does. The
run report's section "Holding playback" gives, for each model, the range of the reference glitch, the worst error of
the table model and of the linear form side by side, where it fell, and whether the bound and the share were met.
A share row is judged stale only by a job of every corner (the full sample), since a narrower job plays back only
some of the corners that the row covers.

Two planted faults of the specification test this part, as `[[fault]]` entries of `signoff/ci_hd.toml`: the patches
of `tests/faults/` swap the pull-up and pull-down I-V tables of nand2_4 in the fit code, and double the length of the
holding pMOS of the copied nor2_1 netlist `tests/fixtures/sky130_fd_sc_hd__nor2_1.spice`, which only the reference
deck of its case reads. Each is caught by the glitch error of a named case of `tests/cases/holding_faults.toml`, a
held victim under buf_8 on a 1 mm met2 coupled ladder with the totals that OpenRCX extracts (1237.8 ohm, 52.1 fF to
ground, 104.5 fF coupling), at tt_025C_1v80. The command below runs the cases from the tables of the last job, and
exits 1 when a case's glitch error is past 15 mV; CI runs it clean after the main job. `doc/faults.rst` gives the
hand calculation of each case.

```sh
target/release/swank cases                       # every named case
target/release/swank cases --name nor2_1_held_high
```

## 8. Ramp subcircuits and their playback

Each job fits a Thevenin ramp for every cell, combinational arc, output edge and corner of its Liberty files. The
ramp is a voltage ramp from rail to rail that starts t0 after the input's 50 % crossing and lasts dt, behind a series
resistance r_th. Its response into a capacitor C is closed-form: with tau = r_th C and s the time since the ramp
started, the output reaches (s - tau (1 - exp(-s/tau))) / dt of its swing while the ramp runs, and
1 - tau / dt (exp(-(s - dt)/tau) - exp(-s/tau)) after it ends. The fit takes the 19 crossings of the V-t sweep
(section 4) at each load and input slew of the arc and edge's grid, at the corner's temperature. The ramp must pass the
measured 50 % crossing, which fixes t0 from dt and tau, and Levenberg-Marquardt (nalgebra) fits dt and tau to the
other 18 crossings by least squares of the voltage share. A ramp fitted to all 19 crossings alike missed the 50 %
crossing of hd inv_2 falling into 5 fF at a 1.5 ns input by 33 %, where the output falls while the input still
ramps. Four starting ratios of tau to dt are tried, and the best fit that converges within 400 iterations is kept;
none converging fails the job. The fitter is checked in every job on three ideal ramps behind resistors into
capacitors (tau from 0.5 to 0.8 of dt), run in ngspice, from whose crossings it must recover t0, dt and r_th within
0.5 %. The run report's section "Ramp fitter check" gives the recovered figures.

The grid of each arc and output edge starts at the sweep's five loads and seven slews and grows by a rule like that
of the NLDM grid, at other points. Each round runs the cell directly at a third and two thirds (geometric) of every
interval of both axes, along every grid line of the other axis, at each temperature of the process, in V-t point decks
of its own (`decks/vt_points.sp`, one a cell, arc and edge) that repeat the sweep deck's V-t steps. It compares the
closed-form delay of the ramp taken there with the direct 50 % crossing. An interval whose worst point is off by more
than half the delay bound (2.5 % or 1 ps, whichever is larger) gains both thirds, whose direct runs the fit then uses,
the worst interval first while the axis holds at most 14 points, for at most three rounds. The run report's section
"Ramp grid refinement" gives each grid's added loads and slews, its rounds and the worst share of half the bound in
its last round.

Each ramp is written into the subcircuit file of its library and corner, after the holding models, as
`sky130_fd_sc_hd__inv_2__ramp_A_rise` (output rise). It has the output pin and VGND, and three parameters: `td`, the
time of the input's 50 % crossing, `slew`, the input table slew, and `ceff`, the load or effective capacitance. t0, dt
and r_th are interpolated bilinearly at (ceff, slew) over the table of the fitted loads and slews, written as a sum of
interpolation weights in `.param` lines. A slew or ceff outside the table makes a parameter infinite, which ngspice
refuses. The ramp is a `pwl` source that starts at td + t0, so td must exceed -t0, which the subcircuit's comment
gives. A ramp starts well before the input's crossing into large loads (t0 = -9.73 ns for hd nor2_1 A rising into
1600 fF at tt), because the fit carries a slow output as a long ramp. The ramps serve as aggressor models. The
enable edge of ebufn_2 has no ramp yet (`swank:fits:enable_ramps`), and the disable edge gets none.

Every ramp is played back against its own transistor-level cell at points that neither its fit nor its grid
refinement read: the geometric middle of every load interval of its grid, at each slew of the grid and at the
geometric middle of every slew interval, so that each cell of the grid is played at its centre and along both of its
load edges. A third of an interval is never such a middle, and the job fails if a played point is one that the
refinement read. The reference deck drives the cell as the V-t sweep does, the related input a straight ramp of the table
slew under the library's slew convention, into a lumped capacitor. The model deck drives the written subcircuit with
td at the input's 50 % crossing into the same capacitor. The delay runs from the input's 50 % crossing to the
output's, and the limits are listed below. The ramps are also fitted and played back at 60 C and 137.5 C where the
holding models are, from V-t tables taken straight in temperature, under the corner name of the temperature.

| Limit | Value | Source | On a miss |
|---|---|---|---|
| Delay against the transistor cell, worst over the points | 5 % or 2 ps, whichever is larger | the specification's delay bound | the ramp is left out of its corner's file and stands on `signoff/pending` as `swank:ramp:LIB/CORNER/CELL/PIN_EDGE` with its error; without that row the job fails, and a row over a ramp that passes fails it too |
| Grid refinement, each interval's worst point over the temperatures of the process | 2.5 % or 1 ps, whichever is larger | half the delay bound, as for the NLDM grid | the interval gains both thirds; on an axis of 14 points or after the third round the run report lists the miss, and the acceptance judges the ramp |
| Fitter check, each parameter | 0.5 % | the design's fitter check | the job fails |

The run report's section "Ramp playback" gives, for each library, cell, arc and edge, the worst error over the
corners played, with its corner, load and slew. In run AY of `reports/ci.md`, 131 of the 136 ramp models of the CI
sample met the bound, and in run AW of `reports/full.md` 617 of the 640 of the full sample. Every miss of the full
sample lies at 6.3 or 10 fF with the slowest input of its arc. Nine are at the hd ff corners of 100, 125 and 150 C
(inv_2 A falling, nand2_4 A and B falling), where the load axis of the ff grid is full at 13 loads and the delay lies
between -31.5 and +28.6 ps, so that the 2 ps floor rules. The other 14 lie between grid temperatures. Before the
grid refinement the same acceptance found 210 misses in the full sample (run AU). The refinement read 25326 points
in 177 decks of the CI sample, 1139.2 s of ngspice (run AY), and 36924 points in 249 decks of the full sample,
1789.5 s (run AW).

## 9. Kit ramp delay

Each fitted Thevenin ramp is compared with the kit's delay tables at every corner where the kit ships a Liberty
(tt_025C_1v80, ss_n40C_1v44 and ff_100C_1v95 in both libraries, and tt_100C_1v80 and ff_n40C_1v95 in hd). The ramp's
delay into a lumped capacitor, input 50 % to output 50 %, is taken at each index load of the kit table of its arc
(`cell_rise` for an output rise, `cell_fall` for a fall) and at each input slew of the fit, and the kit delay is that
table interpolated at the same slew and load. A kit load outside the fitted loads takes the ramp parameters of the
nearest fitted load, and the capacitor is still the kit load. A fitted slew outside the kit table's slews, a missing
kit table or a delay that is not finite fails the job. The kit tables are read only for this comparison and are never
copied into a model. The run report's section "Kit ramp delay" gives, for each library and corner, the median of the
error's magnitude over every cell, arc, edge, slew and load, the worst point and the count of points with held
parameters, and it names the corners where the kit ships no Liberty. The limit is listed below.

| Limit | Value | Source | On a miss |
|---|---|---|---|
| Median delay error against the kit | 25 % | the design's bound for plain netlists | the job fails; the miss never stands on `signoff/pending` |
