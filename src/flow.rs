// ---------------------------------------------------------------------------
// flow.rs                The main job: kit, sweeps, fits, Liberty
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::fs;
use std::path::Path;
use std::time::Instant;

use rayon::prelude::*;
use sha2::{Digest, Sha256};

use crate::fit::holding::{check_iv_table, check_output_resistance, holding_resistance};
use crate::kit::cells::{ArcKind, CellSpec, HeldState, CELLS};
use crate::kit::corner::{Corner, Library, Process};
use crate::kit::library::KitLibrary;
use crate::kit::Kit;
use crate::measure::cell::{cell_job, measure_cell, CellMeasurement, CellReport};
use crate::measure::nldm::CellJob;
use crate::fit::ramp_grid::{refine_ramp_grids, CellGrids};
use crate::measure::sweep::{
    sweep_deck, sweep_results, CapacitanceTables, DisabledOutput, IvTables, OutputResistances, SweepSetup, Sweeps, VtTable, VtTables,
};
use crate::report::run::{
    unseen_point_miss, write_cells, write_corners, write_floating, write_holding, write_libraries, write_mappings, FloatingRow,
    HoldingRow, LeftOut, LibraryRun, MappingRow, MissRow,
};
use crate::spice::cache::hex;
use crate::spice::runner::Runner;
use crate::write::cell::liberty_cell;
use crate::write::liberty;
use crate::write::mapping::{check_mappable, map_with_models};
use crate::write::noise::{noise_from_iv, off_capacitance, tristate_curve};
use crate::error::IoPath;
use crate::report::pending::{left_out, Row};
use crate::stage::{copy_tree, Kind, Output, Stage};
use crate::playback::run::{judge, play_all, Judgement, Place, Played, Tables, INTERPOLATED_TEMPERATURES};
use crate::playback::AGGRESSOR_CELL;
use crate::fit::thevenin::{check_deck, check_results, CheckCase, RECOVERY_LIMIT};
use crate::playback::kit_delay::{check_kit_medians, write_kit_comparison, KitComparison};
use crate::playback::ramp::{judge_ramps, play_ramps, PlayedRamp, RampJudgement, RampSweeps};
use crate::playback::report::{write_holding_playback, write_ramp_grids, write_ramp_playback};
use crate::write::subckt::{file_name, load_deck, subckt_file, FileHeader};
use crate::{fail, Error, Result};

/// Cells at corners, signed off in one configuration for each library, since
/// `signoff` judges every cell of a configuration at every corner of it.
#[derive(Clone, Debug, PartialEq)]
pub struct Group {
    /// configuration name, with `{lib}` for the library
    pub config: &'static str,
    pub cells: Vec<&'static str>,
    /// kit corner names; empty for every corner of the library
    pub corners: Vec<String>,
}

impl Group {
    /// sign-off configuration name
    pub fn config(&self, library: Library) -> String {
        self.config.replace("{lib}", library.short())
    }
}

/// fixed libraries, cells and corners
#[derive(Clone, Debug, PartialEq)]
pub struct Sample {
    pub name: &'static str,
    pub libraries: Vec<Library>,
    pub groups: Vec<Group>,
    /// processes whose holding models are also played back between grid temperatures
    pub interpolated: Vec<Process>,
    /// cut by `narrow`
    pub narrowed: bool,
}

impl Sample {
    /// All six cells at tt_025C_1v80, and at the slow-cold and fast-hot
    /// corners the three cells of the widest holding and enable spread with
    /// clkbuf_4, the cheapest buffer, without which abc cannot map a design
    /// with the corner's Liberty.
    pub fn ci() -> Sample {
        Sample {
            name: "ci",
            libraries: Library::all().to_vec(),
            groups: vec![
                Group { config: "ci_{lib}", cells: CELLS.to_vec(), corners: vec!["tt_025C_1v80".to_string()] },
                Group {
                    config: "ci_{lib}_extremes",
                    cells: vec!["inv_2", "nor2_1", "ebufn_2", "clkbuf_4"],
                    corners: vec!["ss_n40C_1v44".to_string(), "ff_150C_1v95".to_string()],
                },
            ],
            interpolated: vec![Process::Tt],
            narrowed: false,
        }
    }

    /// every cell at every corner
    pub fn full() -> Sample {
        Sample {
            name: "full",
            libraries: Library::all().to_vec(),
            groups: vec![Group { config: "full_{lib}", cells: CELLS.to_vec(), corners: vec![] }],
            interpolated: Process::all().to_vec(),
            narrowed: false,
        }
    }

    /// cells of every group, each once, in the order first named
    pub fn cells(&self) -> Vec<&'static str> {
        let mut cells = Vec::new();
        for cell in self.groups.iter().flat_map(|g| &g.cells) {
            if !cells.contains(cell) {
                cells.push(*cell);
            }
        }
        cells
    }

    /// Empty lists keep all. A group of every corner narrowed by corner keeps
    /// the corners named; a group left with no cell or corner is dropped.
    pub fn narrow(mut self, libraries: &[String], cells: &[String], corners: &[String]) -> Result<Sample> {
        let mut kept = Vec::new();
        for name in libraries {
            let library = Library::from_name(name)?;
            if !self.libraries.contains(&library) {
                fail!("library {name} is not in sample {}", self.name);
            }
            kept.push(library);
        }
        let all_cells = self.cells();
        for name in cells {
            if !all_cells.contains(&name.as_str()) {
                fail!("cell {name} is not in sample {} (cells: {})", self.name, all_cells.join(", "));
            }
        }
        for name in corners {
            Corner::parse(Library::Hd, name).map_err(|e| e.context("--corner"))?;
            if !self.groups.iter().any(|g| g.corners.is_empty() || g.corners.contains(name)) {
                fail!("corner {name} is not in sample {}", self.name);
            }
        }
        if !kept.is_empty() {
            self.libraries.retain(|l| kept.contains(l));
            self.narrowed = true;
        }
        for group in &mut self.groups {
            if !cells.is_empty() {
                group.cells.retain(|c| cells.iter().any(|n| n == c));
            }
            if !corners.is_empty() {
                if group.corners.is_empty() {
                    group.corners = corners.to_vec();
                } else {
                    group.corners.retain(|c| corners.contains(c));
                }
            }
        }
        if !corners.is_empty() {
            // a job of named corners plays back at those alone
            self.interpolated.clear();
        }
        if !cells.is_empty() || !corners.is_empty() {
            // a group with no corners listed serves every corner, unless a corner narrowing emptied it
            self.groups.retain(|g| !g.cells.is_empty() && (corners.is_empty() || !g.corners.is_empty()));
            self.narrowed = true;
        }
        if self.groups.is_empty() {
            fail!("sample {} holds none of these cells at these corners", self.name);
        }
        Ok(self)
    }

    fn narrowed_note(&self) -> String {
        if !self.narrowed {
            return String::new();
        }
        let libraries: Vec<&str> = self.libraries.iter().map(Library::short).collect();
        let groups: Vec<String> = self
            .groups
            .iter()
            .map(|g| {
                let corners = if g.corners.is_empty() { "every corner".to_string() } else { g.corners.join(", ") };
                format!("{} at {corners}", g.cells.join(", "))
            })
            .collect();
        format!(", narrowed to libraries {} and cells {}", libraries.join(", "), groups.join("; "))
    }
}

/// one Liberty file: a library at a corner, its configuration and cells
#[derive(Clone, Debug, PartialEq)]
pub struct LibertyPlan {
    pub library: Library,
    pub corner: Corner,
    pub config: String,
    pub cells: Vec<String>,
    /// cells of the group that the kit lacks
    pub missing: Vec<String>,
}

/// The Liberty files of a sample, each corner of a library in one group only,
/// with the cells its kit holds.
pub fn liberty_plan(sample: &Sample, kits: &BTreeMap<Library, KitLibrary>) -> Result<Vec<LibertyPlan>> {
    let mut plans: Vec<LibertyPlan> = Vec::new();
    for &library in &sample.libraries {
        let Some(kit) = kits.get(&library) else { fail!("{}: kit inputs not read", library.short()) };
        for group in &sample.groups {
            let corners: Vec<Corner> = if group.corners.is_empty() {
                kit.corners.clone()
            } else {
                group.corners.iter().map(|name| kit.corner(name)).collect::<Result<_>>()?
            };
            for corner in corners {
                let config = group.config(library);
                if let Some(other) = plans.iter().find(|p| p.library == library && p.corner.name() == corner.name()) {
                    fail!("{} {}: corner is in both {} and {}; a Liberty file belongs to one configuration", library.short(), corner.name(), other.config, config);
                }
                let missing = group.cells.iter().filter(|c| kit.missing.iter().any(|(m, _)| m == *c)).map(|c| c.to_string()).collect();
                plans.push(LibertyPlan { library, corner, config, cells: kit.present(&group.cells), missing });
            }
        }
    }
    Ok(plans)
}

/// sweeps and fits of one cell
pub struct CellSweeps {
    pub library: Library,
    pub cell: String,
    pub setup: SweepSetup,
    pub iv: IvTables,
    pub output_resistance: OutputResistances,
    pub capacitance: CapacitanceTables,
    pub disabled: Vec<DisabledOutput>,
    pub vt: VtTables,
    /// state, temperature, resistance, difference
    pub holding: Vec<(HeldState, f64, f64, f64)>,
    pub ngspice_seconds: f64,
}

// ---------------------------------------------------------------------------
// Sweeps and second opinions
// ---------------------------------------------------------------------------

/// sweeps of every library, process and cell that a Liberty file needs
fn sweep_all(kits: &BTreeMap<Library, KitLibrary>, runner: &Runner, plans: &[LibertyPlan]) -> Result<Vec<CellSweeps>> {
    let mut wanted: Vec<(Library, Process, String)> = Vec::new();
    for plan in plans {
        for cell in &plan.cells {
            let key = (plan.library, plan.corner.process, cell.clone());
            if !wanted.contains(&key) {
                wanted.push(key);
            }
        }
    }
    let mut setups = Vec::new();
    let mut decks = Vec::new();
    for (library, process, cell) in wanted {
        let setup = SweepSetup::from_kit(&kits[&library], process, &cell)?;
        decks.push(sweep_deck(&setup)?);
        setups.push((library, cell, setup));
    }
    runner.expect(decks.len());
    let mut outcomes = runner.run_all(&decks).into_iter();
    let mut results = Vec::new();
    for (library, cell, setup) in setups {
        let outcome = outcomes.next().ok_or_else(|| Error::new("sweep outcome missing"))??;
        let Sweeps { iv, output_resistance, capacitance, disabled, vt, .. } = sweep_results(&setup, &outcome.figures)?;

        // holding fits and their checks
        let mut holding = Vec::new();
        for state in HeldState::all() {
            for &temperature in &setup.temperatures {
                let label = format!("{} {} {} at {temperature} C", setup.label(), state.name(), iv_label(&iv, state));
                let table = iv.table(state);
                let resistance = holding_resistance(table, state, setup.vdd, temperature).map_err(|e| e.context(&label))?;
                let small_signal = output_resistance.at(state, temperature)?;
                let difference = check_output_resistance(&label, resistance, small_signal)?;
                check_iv_table(&label, table, state, setup.vdd, temperature, resistance)?;
                holding.push((state, temperature, resistance, difference));
            }
        }
        let ngspice_seconds = outcome.ngspice_seconds;
        results.push(CellSweeps { library, cell, setup, iv, output_resistance, capacitance, disabled, vt, holding, ngspice_seconds });
    }
    Ok(results)
}

fn iv_label(iv: &IvTables, state: HeldState) -> &str {
    match state {
        HeldState::High => &iv.held_high_vector,
        HeldState::Low => &iv.held_low_vector,
    }
}


fn holding_rows(sweeps: &[CellSweeps]) -> Vec<HoldingRow> {
    let mut rows = Vec::new();
    for s in sweeps {
        for &(state, temperature, resistance, difference) in &s.holding {
            rows.push(HoldingRow {
                library: s.library,
                process: s.setup.process,
                cell: s.cell.clone(),
                state,
                vector: iv_label(&s.iv, state).to_string(),
                temperature,
                resistance,
                difference,
            });
        }
    }
    rows
}

fn floating_rows(sweeps: &[CellSweeps]) -> Vec<FloatingRow> {
    let mut rows = Vec::new();
    for s in sweeps {
        for output in &s.disabled {
            for level in &output.floating {
                rows.push(FloatingRow {
                    library: s.library,
                    process: s.setup.process,
                    cell: s.cell.clone(),
                    level: output.level.clone(),
                    temperature: level.temperature,
                    voltage: level.voltage,
                    free_voltage: level.free_voltage,
                    mid_current: level.mid_current,
                });
            }
        }
    }
    rows
}

/// V-t file, as in `vt_A_rise_s1_53ps_100fF.csv`: the slew's place among the
/// arc's slews keeps apart two slews that round to the same picoseconds.
pub fn vt_file_name(vt: &VtTable, slews: &[f64]) -> Result<String> {
    let Some(s) = slews.iter().position(|&slew| slew == vt.slew) else {
        fail!("V-t slew {:e} s of {} is not one of {slews:?}", vt.slew, vt.related_pin)
    };
    Ok(format!("vt_{}_{}_s{s}_{:.0}ps_{:.0}fF.csv", vt.related_pin, vt.edge.name(), vt.slew * 1e12, vt.load * 1e15))
}

/// CSV under tables/LIBRARY/PROCESS/CELL
fn write_tables(tables: &Path, sweeps: &[CellSweeps]) -> Result<()> {
    for s in sweeps {
        let folder = tables.join(s.library.short()).join(s.setup.process.name()).join(&s.cell);
        fs::create_dir_all(&folder).at(&folder)?;
        for state in HeldState::all() {
            let name = format!("iv_{}.csv", state.short());
            let path = folder.join(name);
            fs::write(&path, s.iv.table(state).to_csv("output_voltage_V", "temperature_C", "current_into_pin_A")).at(&path)?;
            let path = folder.join(format!("cout_{}.csv", state.short()));
            fs::write(&path, s.capacitance.table(state).to_csv("output_voltage_V", "temperature_C", "output_capacitance_F")).at(&path)?;
        }
        for output in &s.disabled {
            let path = folder.join(format!("iv_{}.csv", output.key));
            fs::write(&path, output.iv.to_csv("output_voltage_V", "temperature_C", "current_into_pin_A")).at(&path)?;
            let path = folder.join(format!("cout_{}.csv", output.key));
            fs::write(&path, output.capacitance.to_csv("output_voltage_V", "temperature_C", "output_capacitance_F")).at(&path)?;
        }
        for vt in &s.vt.tables {
            let path = folder.join(vt_file_name(vt, &s.vt.slews(&vt.related_pin)?)?);
            fs::write(&path, vt.table.to_csv("output_fraction", "temperature_C", "time_after_input_50pct_s")).at(&path)?;
        }
    }
    Ok(())
}


// ---------------------------------------------------------------------------
// Cells and libraries
// ---------------------------------------------------------------------------

/// one cell at one corner, ready to run
pub struct CornerCell {
    pub library: Library,
    pub corner: Corner,
    pub job: CellJob,
    pub spec: CellSpec,
    pub area: f64,
}

/// Jobs of every cell-corner, the most arcs first and the slow process before
/// the others, so that the longest refinement chains start first.
fn corner_cells(kits: &BTreeMap<Library, KitLibrary>, plans: &[LibertyPlan]) -> Result<Vec<CornerCell>> {
    let mut jobs = Vec::new();
    for plan in plans {
        let kit = &kits[&plan.library];
        for cell in &plan.cells {
            let (job, spec) = cell_job(kit, &plan.corner, cell)?;
            let area = kit.area(cell)?;
            jobs.push(CornerCell { library: plan.library, corner: plan.corner, job, spec, area });
        }
    }
    let slow_first = |process: Process| match process {
        Process::Ss => 0,
        Process::Tt => 1,
        Process::Ff => 2,
    };
    jobs.sort_by_key(|c| (std::cmp::Reverse(c.job.arcs.len()), slow_first(c.corner.process)));
    Ok(jobs)
}

/// the sweeps of one cell at its corner's process
fn sweeps_of<'a>(sweeps: &'a [CellSweeps], cell: &CornerCell) -> Result<&'a CellSweeps> {
    match sweeps.iter().find(|s| s.library == cell.library && s.cell == cell.spec.name && s.setup.process == cell.corner.process) {
        Some(found) => Ok(found),
        None => fail!("{} {} {}: no sweeps", cell.library.short(), cell.corner.process.name(), cell.spec.name),
    }
}

/// Noise of every arc from the cell's sweeps; a three-state output's disable
/// arc also carries the tristate curve, and the pin its capacitance with the
/// driver off.
fn arc_noise(found: &CellSweeps, cell: &CornerCell) -> Result<(Vec<Option<liberty::Noise>>, Option<f64>)> {
    let label = format!("{} {} at {}", cell.library.short(), cell.spec.name, cell.corner.name());
    let (vdd, temp) = (found.setup.vdd, cell.corner.temp);
    if (vdd - cell.corner.vdd).abs() > 1e-9 {
        fail!("{label}: sweep supply {vdd} V differs from the corner's {} V", cell.corner.vdd);
    }
    let noise = noise_from_iv(&found.iv, vdd, temp).map_err(|e| e.context(&label))?;
    if cell.spec.three_state.is_none() {
        return Ok((vec![Some(noise); cell.job.arcs.len()], None));
    }
    let tristate = tristate_curve(&found.disabled, vdd, temp).map_err(|e| e.context(&label))?;
    let capacitance = off_capacitance(&found.disabled, vdd, temp).map_err(|e| e.context(&label))?;
    let with_tristate = liberty::Noise { tristate: Some(tristate), ..noise.clone() };
    let per_arc = cell
        .job
        .arcs
        .iter()
        .map(|arc| Some(if arc.kind == ArcKind::ThreeStateDisable { with_tristate.clone() } else { noise.clone() }))
        .collect();
    Ok((per_arc, Some(capacitance)))
}

/// A cell with an arc past the bound at unseen points is left out, and its row
/// must stand on the pending list; a cell the list leaves out is left out too.
pub struct Selection {
    pub written: Vec<liberty::Cell>,
    pub left_out: Vec<LeftOut>,
    /// rows to add to the list
    pub missing_rows: Vec<String>,
    /// keys of the rows of every cell left out for a miss
    pub rows: Vec<String>,
}

pub fn select_cells(config: &str, corner: &str, cells: Vec<(liberty::Cell, CellReport)>, pending: &[Row]) -> Result<Selection> {
    let listed = left_out(pending, config, corner);
    let mut selection = Selection { written: Vec::new(), left_out: Vec::new(), missing_rows: Vec::new(), rows: Vec::new() };
    for (cell, report) in cells {
        if let Some(row) = unseen_point_miss(config, corner, &report)? {
            if !pending.iter().any(|r| r.key == row.key) {
                selection.missing_rows.push(row.line());
            }
            selection.rows.push(row.key.clone());
            selection.left_out.push(LeftOut { cell: cell.name.clone(), reason: row.reason });
        } else if listed.contains(&cell.name) {
            selection.left_out.push(LeftOut { cell: cell.name.clone(), reason: "left out by the pending list".to_string() });
        } else {
            selection.written.push(cell);
        }
    }
    Ok(selection)
}

// ---------------------------------------------------------------------------
// Cells the kit lacks
// ---------------------------------------------------------------------------

/// pending row of a cell that a library's kit netlist lacks
pub fn missing_cell_row(kit: &Kit, library: Library, cell: &str) -> MissRow {
    let path = kit.netlist_path(library);
    let file = path.file_name().map(|f| f.to_string_lossy().into_owned()).unwrap_or_else(|| path.display().to_string());
    MissRow {
        key: format!("swank:cells:{}/{cell}", library.short()),
        reason: format!("the kit netlist {file} has no cell {}", library.cell_name(cell)),
    }
}

/// A cell of the sample that a kit netlist lacks is printed on stderr, and the
/// job stops before its runs unless the pending list holds the cell's row. A
/// Liberty file that would hold no cell stops the job whatever the list says.
pub fn missing_cells(kit: &Kit, kits: &BTreeMap<Library, KitLibrary>, plans: &[LibertyPlan], pending: &[Row]) -> Result<()> {
    let mut rows = Vec::new();
    for (library, read) in kits {
        for (cell, message) in &read.missing {
            eprintln!("swank: {} lacks cell {cell}: {message}", library.short());
            rows.push(missing_cell_row(kit, *library, cell));
        }
    }
    if let Some(plan) = plans.iter().find(|p| p.cells.is_empty()) {
        let lacking: Vec<&str> =
            kits[&plan.library].missing.iter().filter(|(cell, _)| plan.missing.contains(cell)).map(|(_, message)| message.as_str()).collect();
        fail!(
            "{} {}: no cell of the job is in the kit, so no Liberty can be written: {}",
            plan.library.short(),
            plan.corner.name(),
            lacking.join("; ")
        );
    }
    let absent: Vec<String> = rows.iter().filter(|row| !pending.iter().any(|r| r.key == row.key)).map(MissRow::line).collect();
    if !absent.is_empty() {
        fail!(
            "{}\nThe kit lacks these cells of the sample; add the rows above to the pending list to run without them",
            absent.join("\n")
        );
    }
    Ok(())
}

// ---------------------------------------------------------------------------
// Main job
// ---------------------------------------------------------------------------

/// Outputs are published in one step, and only when every run succeeded and
/// every cell left out for a miss has its pending row.
pub fn run(sample: &Sample, build: &Path, workers: usize, pending_path: &Path, replace: bool) -> Result<String> {
    let started = Instant::now();
    let kit = Kit::from_env()?;
    if build.exists() && !build.is_dir() {
        fail!("build folder {} is not a folder", build.display());
    }
    fs::create_dir_all(build).at(build)?;
    let list = crate::report::pending::read(pending_path)?;
    let (pending_path, pending) = (list.path.as_path(), list.rows);
    let runner = Runner::new(build, workers)?;
    let stage = Stage::new(build)?;

    // the kit of each library, read once
    let cells = sample.cells();
    let mut read_cells = cells.clone();
    if !read_cells.contains(&AGGRESSOR_CELL) {
        read_cells.push(AGGRESSOR_CELL);
    }
    let mut kits = BTreeMap::new();
    for &library in &sample.libraries {
        kits.insert(library, KitLibrary::read(&kit, library, &read_cells)?);
    }
    let plans = liberty_plan(sample, &kits)?;
    let places = playback_places(sample, &plans);
    missing_cells(&kit, &kits, &plans, &pending)?;
    for (library, found) in &kits {
        if found.netlist(AGGRESSOR_CELL).is_err() {
            fail!(
                "the holding playback's aggressor {} is not in the kit netlist {}",
                library.cell_name(AGGRESSOR_CELL),
                kit.netlist_path(*library).display()
            );
        }
    }
    for plan in &plans {
        let cells: Vec<&str> = plan.cells.iter().map(String::as_str).collect();
        check_mappable(&cells, plan.library)
            .map_err(|e| e.context(format!("{} {} with cells {}, before any run", plan.library.short(), plan.corner.name(), cells.join(", "))))?;
    }

    // what the outputs are made with, to tell a carried output from a stale one
    let program = program_digest()?;
    let mut fingerprints: BTreeMap<Library, String> = sample
        .libraries
        .par_iter()
        .map(|&library| Ok((library, fingerprint(&kit, library, &program, &runner.version_line)?)))
        .collect::<Result<_>>()?;

    // every deck of the job side by side: cells the most arcs first, then the sweeps
    let jobs = corner_cells(&kits, &plans)?;
    runner.expect(jobs.len());
    let (sweeps, measured) = std::thread::scope(|scope| {
        let (runner, stage, kits, plans, places) = (&runner, &stage, &kits, &plans, &places);
        // refinement rounds add decks until each cell's last round
        let handles: Vec<_> = jobs
            .iter()
            .map(|cell| {
                let growing = runner.growing();
                scope.spawn(move || {
                    let _growing = growing;
                    measure_cell(runner, &cell.job)
                })
            })
            .collect();
        let sweeps = scope.spawn(move || -> Result<(Vec<CellSweeps>, Vec<Played>, Vec<PlayedRamp>, Vec<CellGrids>)> {
            let mut sweeps = sweep_all(kits, runner, plans)?;
            // the V-t grids grow while the holding models play back
            let mut vts: Vec<VtTables> = sweeps.iter_mut().map(|s| std::mem::take(&mut s.vt)).collect();
            let tables: Vec<Tables> = sweeps
                .iter()
                .map(|s| Tables {
                    library: s.library,
                    process: s.setup.process,
                    cell: &s.cell,
                    pin: &s.setup.spec.output,
                    vdd: s.setup.vdd,
                    iv: &s.iv,
                    capacitance: &s.capacitance,
                    disabled: &s.disabled,
                })
                .collect();
            // the holding playback beside the ramp grids, their fits and playback
            let (played, ramps) = std::thread::scope(|inner| {
                let holding = inner.spawn(|| play_all(kits, runner, places, &tables));
                let ramps = (|| -> Result<(Vec<PlayedRamp>, Vec<CellGrids>)> {
                    let _growing = runner.growing();
                    let mut cells: Vec<(&SweepSetup, &mut VtTables)> = sweeps.iter().map(|s| &s.setup).zip(vts.iter_mut()).collect();
                    let grids = refine_ramp_grids(runner, &mut cells)?;
                    drop(_growing);
                    let ramp_sweeps: Vec<RampSweeps> = sweeps
                        .iter()
                        .zip(&vts)
                        .map(|(s, vt)| RampSweeps { library: s.library, process: s.setup.process, cell: &s.cell, vdd: s.setup.vdd, vt })
                        .collect();
                    Ok((play_ramps(kits, runner, places, &ramp_sweeps)?, grids))
                })();
                (holding.join().unwrap_or_else(|_| Err(Error::new("the holding playback panicked"))), ramps)
            });
            let (played, (ramps, grids)) = (played?, ramps?);
            drop(tables);
            for (s, vt) in sweeps.iter_mut().zip(vts) {
                s.vt = vt;
            }
            write_tables(&stage.path("tables"), &sweeps)?;
            Ok((sweeps, played, ramps, grids))
        });
        let measured: Vec<Result<CellMeasurement>> = handles
            .into_iter()
            .map(|handle| handle.join().unwrap_or_else(|_| Err(Error::new("a cell characterisation panicked"))))
            .collect();
        (sweeps.join().unwrap_or_else(|_| Err(Error::new("the sweeps and playback panicked"))), measured)
    });
    let (sweeps, played, ramps, grids) = sweeps?;
    let all_corners = sample.name == "full" && !sample.narrowed;
    let judgement = judge(&played, &pending, all_corners)?;
    let ramp_judgement = judge_ramps(&ramps, &pending)?;

    // a sweep deck serves every corner of its process, so each cell-corner carries its share
    let mut sharing: BTreeMap<(Library, Process, String), usize> = BTreeMap::new();
    for cell in &jobs {
        *sharing.entry((cell.library, cell.corner.process, cell.spec.name.clone())).or_default() += 1;
    }
    let mut by_corner: BTreeMap<(Library, String), Vec<(liberty::Cell, CellReport)>> = BTreeMap::new();
    for (cell, measurement) in jobs.iter().zip(measured) {
        let mut measurement = measurement.map_err(|e| e.context(format!("{} at {}", cell.library.short(), cell.corner.name())))?;
        let found = sweeps_of(&sweeps, cell)?;
        let (noise, output_capacitance) = arc_noise(found, cell)?;
        let users = sharing[&(cell.library, cell.corner.process, cell.spec.name.clone())];
        measurement.report.sweep_seconds = found.ngspice_seconds / users as f64;
        let report = measurement.report.clone();
        let three_state = cell.spec.three_state.as_deref();
        let written = liberty_cell(&cell.job, measurement, cell.area, &cell.spec.function, three_state, output_capacitance, noise)?;
        by_corner.entry((cell.library, cell.corner.name())).or_default().push((written, report));
    }

    // Liberty of each library and corner, cells in the sample's order
    let mut libraries = Vec::new();
    let mut staged = Vec::new();
    let mut missing_rows = Vec::new();
    let mut outputs = Vec::new();
    for plan in &plans {
        let (library, corner) = (plan.library, plan.corner);
        let header = liberty::header_from_kit(kits[&library].header(corner.process)?, &corner)?;
        let mut characterised = by_corner.remove(&(library, corner.name())).unwrap_or_default();
        let order = |cell: &liberty::Cell| plan.cells.iter().position(|c| library.cell_name(c) == cell.name);
        characterised.sort_by_key(|(cell, _)| order(cell));
        let reports = characterised.iter().map(|(_, report)| report.clone()).collect();
        let selection = select_cells(&plan.config, &corner.name(), characterised, &pending)?;

        let folder = stage.path("lib").join(library.short());
        fs::create_dir_all(&folder).at(&folder)?;
        let name = format!("{}{}.lib", library.prefix(), corner.name());
        let path = folder.join(&name);
        let text = liberty::write_library(&liberty::Library { header, cells: selection.written })?;
        fs::write(&path, text).at(&path)?;
        let published = build.join("lib").join(library.short()).join(&name);
        let mut output = Output::new(Kind::Liberty, &format!("lib/{}/{name}", library.short()), &stage.id, sample.name);
        output.library = library.short().to_string();
        output.fingerprint = fingerprints[&library].clone();
        output.config = plan.config.clone();
        output.corner = corner.name();
        output.cells = plan.cells.iter().map(|c| library.cell_name(c)).collect();
        output.left_out = left_out(&pending, &plan.config, &corner.name());
        output.rows = plan.missing.iter().map(|cell| missing_cell_row(&kit, library, cell).key).chain(selection.rows).collect();
        outputs.push(output);
        missing_rows.extend(selection.missing_rows);
        libraries.push(LibraryRun { library, corner, path: published, left_out: selection.left_out, reports });
        staged.push((library, corner, path));
    }

    // holding and ramp subcircuits of each library and corner, without the models left out
    let mut loads = Vec::new();
    for plan in &plans {
        let (mut output, load) = write_subcircuits(&stage, sample, plan, (&played, &judgement), (&ramps, &ramp_judgement))?;
        output.fingerprint = fingerprints[&plan.library].clone();
        outputs.push(output);
        loads.extend(load);
    }
    // ngspice loads every written file with no error or warning
    runner.expect(loads.len());
    for (deck, outcome) in loads.iter().zip(runner.run_all(&loads)) {
        outcome.map_err(|e| e.context(format!("loading {}", deck.name)))?;
    }

    // the ramp fitter on ideal ramps, and the written ramps against the kit's delay tables
    let fitter = fitter_check(&runner)?;
    let (kit_comparison, no_ramps) = kit_ramp_delays(&kits, &plans, &ramps, &ramp_judgement)?;

    // Yosys maps a design with every written Liberty, proven equal to its source
    let mappings: Vec<MappingRow> = staged
        .par_iter()
        .map(|(library, corner, path)| {
            let work = stage.path("mapping").join(library.short()).join(corner.name());
            let models = &kits[library];
            let mapping = map_with_models(&models.verilog, &models.verilog_path, *library, path, &work)
                .map_err(|e| keep_failed_mapping(build, &work, *library, *corner, e))?;
            Ok(MappingRow { library: *library, corner: *corner, cells_used: mapping.cells_used, seconds: mapping.seconds })
        })
        .collect::<Result<_>>()?;

    // report
    let present: BTreeMap<Library, Vec<Corner>> = kits.iter().map(|(l, k)| (*l, k.corners.clone())).collect();
    let found: BTreeMap<Library, Vec<String>> = kits.iter().map(|(l, k)| (*l, k.present(&cells))).collect();
    let missing: BTreeMap<Library, Vec<(String, String)>> = kits.iter().map(|(l, k)| (*l, k.missing.clone())).collect();
    let mut report = String::new();
    writeln!(report, "# Swank run, sample {}\n", sample.name).unwrap();
    writeln!(report, "Generated by `swank run --sample {}`{}.\n", sample.name, sample.narrowed_note()).unwrap();
    writeln!(report, "The pending list read is `{}`.\n", pending_path.display()).unwrap();
    write_corners(&mut report, &present);
    write_cells(&mut report, &found, &missing);
    write_holding(&mut report, &holding_rows(&sweeps));
    write_floating(&mut report, &floating_rows(&sweeps));
    write_holding_playback(&mut report, &played, &judgement);
    write_ramp_grids(&mut report, &grids);
    write_ramp_playback(&mut report, &ramps, &ramp_judgement);
    write_fitter_check(&mut report, &fitter);
    write_kit_comparison(&mut report, &kit_comparison);
    if !no_ramps.is_empty() {
        writeln!(report, "No ramp of {} is written, so none is compared with the kit there.\n", no_ramps.join(", ")).unwrap();
    }
    write_libraries(&mut report, &libraries);
    write_mappings(&mut report, &mappings);
    write_runs(&mut report, &runner, started, workers);
    let path = stage.path("reports").join(format!("{}.md", sample.name));
    fs::write(&path, &report).at(&path)?;
    outputs.push(Output::new(Kind::Report, &format!("reports/{}.md", sample.name), &stage.id, sample.name));
    for s in &sweeps {
        let mut output = Output::new(Kind::Tables, &format!("tables/{}/{}/{}", s.library.short(), s.setup.process.name(), s.cell), &stage.id, sample.name);
        output.library = s.library.short().to_string();
        output.fingerprint = fingerprints[&s.library].clone();
        outputs.push(output);
    }

    // cells missing their rows
    if !missing_rows.is_empty() {
        fail!(
            "{}\nThese cells miss the timing bound at unseen points and are left out of the Liberty; \
             add the rows above to {}",
            missing_rows.join("\n"),
            pending_path.display()
        );
    }
    // an accuracy gate: a median past its bound fails the job and never stands on the list
    check_kit_medians(&kit_comparison)?;
    let errors: Vec<Error> = [judgement.error(&pending_path.display().to_string()), ramp_judgement.error(&pending_path.display().to_string())]
        .into_iter()
        .flatten()
        .collect();
    if !errors.is_empty() {
        fail!("{}", errors.iter().map(|e| e.message.as_str()).collect::<Vec<_>>().join("\n"));
    }
    let mut stale = |output: &Output| stale_reason(output, &kit, &program, &runner.version_line, &pending, &mut fingerprints);
    let published = stage.publish(outputs, replace, &mut stale)?;
    if !published.carried.is_empty() {
        eprintln!(
            "swank: carried {} outputs that this job did not make from the last published set; reports/{}.md lists them",
            published.carried.len(),
            sample.name
        );
    }
    if !published.dropped.is_empty() {
        eprintln!("swank: --replace dropped {} outputs of the last published set; reports/{}.md lists them", published.dropped.len(), sample.name);
    }
    Ok(report + &published.section)
}

// ---------------------------------------------------------------------------
// Holding subcircuits
// ---------------------------------------------------------------------------

/// Each Liberty file's corner, and the sample's processes between grid
/// temperatures with the cells swept there.
fn playback_places(sample: &Sample, plans: &[LibertyPlan]) -> Vec<Place> {
    let mut places: Vec<Place> = plans
        .iter()
        .map(|plan| Place {
            library: plan.library,
            process: plan.corner.process,
            vdd: plan.corner.vdd,
            temperature: plan.corner.temp,
            corner: Some(plan.corner.name()),
            cells: plan.cells.clone(),
        })
        .collect();
    let mut between = Vec::new();
    for plan in plans.iter().filter(|p| sample.interpolated.contains(&p.corner.process)) {
        for &temperature in &INTERPOLATED_TEMPERATURES {
            let place = between.iter_mut().find(|p: &&mut Place| {
                p.library == plan.library && p.process == plan.corner.process && p.temperature == temperature
            });
            match place {
                Some(place) => {
                    for cell in &plan.cells {
                        if !place.cells.contains(cell) {
                            place.cells.push(cell.clone());
                        }
                    }
                }
                None => between.push(Place {
                    library: plan.library,
                    process: plan.corner.process,
                    vdd: plan.corner.vdd,
                    temperature,
                    corner: None,
                    cells: plan.cells.clone(),
                }),
            }
        }
    }
    places.extend(between);
    places
}

/// The fitter check of ideal ramps, one cached deck a job.
fn fitter_check(runner: &Runner) -> Result<Vec<CheckCase>> {
    let deck = check_deck()?;
    runner.expect(1);
    let outcome = runner.run(&deck).map_err(|e| e.context("ramp fitter check"))?;
    check_results(&outcome.figures)
}

/// Written ramps of each library and corner against the kit's delay tables;
/// a corner whose ramps were all left out is named.
fn kit_ramp_delays(
    kits: &BTreeMap<Library, KitLibrary>,
    plans: &[LibertyPlan],
    ramps: &[PlayedRamp],
    judgement: &RampJudgement,
) -> Result<(KitComparison, Vec<String>)> {
    let mut comparison = KitComparison::default();
    let mut none = Vec::new();
    for plan in plans {
        let name = plan.corner.name();
        let models: Vec<crate::fit::thevenin::RampModel> = ramps
            .iter()
            .filter(|r| r.library == plan.library && r.corner.as_deref() == Some(name.as_str()))
            .filter(|r| !judgement.left_out.contains(&r.miss_key()))
            .map(|r| r.model.clone())
            .collect();
        if models.is_empty() {
            none.push(format!("{} {name}", plan.library.short()));
            continue;
        }
        comparison.add_corner(&kits[&plan.library], &plan.corner, &models)?;
    }
    Ok((comparison, none))
}

/// run report section of the fitter check
fn write_fitter_check(report: &mut String, cases: &[CheckCase]) {
    writeln!(report, "## Ramp fitter check\n").unwrap();
    writeln!(
        report,
        "Ideal ramps behind a resistance into a capacitor were run in ngspice, and the fitter recovered each parameter \
         from the 19 crossings within the {:.1} % limit, as listed below.\n",
        100.0 * RECOVERY_LIMIT
    )
    .unwrap();
    writeln!(report, "| t0 (ps) | dt (ps) | r_th (ohm) | load (fF) | fitted t0 (ps) | fitted dt (ps) | fitted r_th (ohm) | worst share |").unwrap();
    writeln!(report, "|---|---|---|---|---|---|---|---|").unwrap();
    for case in cases {
        writeln!(
            report,
            "| {:.1} | {:.1} | {:.1} | {:.1} | {:.3} | {:.3} | {:.3} | {:.4} % |",
            case.made.t0 * 1e12,
            case.made.dt * 1e12,
            case.made.r_th,
            case.load * 1e15,
            case.fitted.t0 * 1e12,
            case.fitted.dt * 1e12,
            case.fitted.r_th,
            100.0 * case.worst
        )
        .unwrap();
    }
    report.push('\n');
}

/// one file of subcircuits, staged
fn write_subcircuits(
    stage: &Stage,
    sample: &Sample,
    plan: &LibertyPlan,
    (played, judgement): (&[Played], &Judgement),
    (ramps, ramp_judgement): (&[PlayedRamp], &RampJudgement),
) -> Result<(Output, Option<crate::spice::deck::Deck>)> {
    let (library, corner) = (plan.library, plan.corner);
    let name = corner.name();
    let here: Vec<&Played> = played.iter().filter(|p| p.library == library && p.corner.as_deref() == Some(name.as_str())).collect();
    let mut models = Vec::new();
    let mut left_out = Vec::new();
    for cell in &plan.cells {
        for p in here.iter().filter(|p| &p.cell == cell) {
            let key = p.miss_key();
            if judgement.left_out.contains(&key) {
                left_out.push(format!("{key}  glitch error {:+.1} mV", 1e3 * p.playback.worst()?.table_error()));
            } else {
                models.push(p.model.clone());
            }
        }
    }
    // ramps after the holding models, by cell, arc and edge
    let mut written_ramps = Vec::new();
    for cell in &plan.cells {
        for r in ramps.iter().filter(|r| r.library == library && r.corner.as_deref() == Some(name.as_str()) && &r.cell == cell) {
            let key = r.miss_key();
            if ramp_judgement.left_out.contains(&key) {
                left_out.push(format!("{key}  {}", r.worst_words()?));
            } else {
                written_ramps.push(r.model.clone());
            }
        }
    }
    let library_name = library.prefix().trim_end_matches('_').to_string();
    let header = FileHeader {
        library: library_name.clone(),
        corner: name.clone(),
        process: corner.process.name().to_string(),
        vdd: corner.vdd,
        temperature: corner.temp,
        extrapolated: corner.extrapolated(),
        tables: format!("tables/{}/{}", library.short(), corner.process.name()),
        command: format!("swank run --sample {}", sample.name),
        left_out: left_out.clone(),
    };
    let text = subckt_file(&header, &models, &written_ramps)?;
    let folder = stage.path("models").join(library.short());
    fs::create_dir_all(&folder).at(&folder)?;
    let file = file_name(&library_name, &name);
    let path = folder.join(&file);
    fs::write(&path, text).at(&path)?;
    let mut output = Output::new(Kind::Subcircuits, &format!("models/{}/{file}", library.short()), &stage.id, sample.name);
    output.library = library.short().to_string();
    output.config = plan.config.clone();
    output.corner = name;
    output.rows = left_out.iter().map(|row| row.split_whitespace().next().unwrap_or_default().to_string()).collect();
    let load = if models.is_empty() && written_ramps.is_empty() { None } else { Some(load_deck(&path, &models, &written_ramps)?) };
    Ok((output, load))
}

// ---------------------------------------------------------------------------
// Carried outputs
// ---------------------------------------------------------------------------

/// SHA-256 of the running swank program
/// The staged set is removed when the job fails, so the files of a failed
/// mapping are copied under build/runs/failed/ and the error names the copy.
fn keep_failed_mapping(build: &Path, work: &Path, library: Library, corner: Corner, error: Error) -> Error {
    let kept = build.join("runs").join("failed").join("mapping").join(library.short()).join(corner.name());
    if kept.exists() {
        if let Err(e) = fs::remove_dir_all(&kept) {
            return error.context(format!("mapping files not kept, {}: {e}", kept.display()));
        }
    }
    match copy_tree(work, &kept) {
        Ok(()) => error.context(format!("mapping of {} {} failed, its files are kept in {}", library.short(), corner.name(), kept.display())),
        Err(e) => error.context(format!("mapping files not kept: {e}")),
    }
}

fn program_digest() -> Result<String> {
    let path = std::env::current_exe().map_err(|e| Error::new(format!("the running program: {e}")))?;
    let bytes = fs::read(&path).at(&path)?;
    Ok(hex(&Sha256::digest(&bytes)))
}

/// The swank program, the ngspice version and the kit files of a library as
/// one digest. An output of an earlier job is carried only into a job of the
/// same digest, so it is what this job would have made.
pub fn fingerprint(kit: &Kit, library: Library, program: &str, ngspice: &str) -> Result<String> {
    let mut hasher = Sha256::new();
    for part in [program, ngspice, &kit.library_digest(library)?] {
        hasher.update((part.len() as u64).to_le_bytes());
        hasher.update(part.as_bytes());
    }
    Ok(hex(&hasher.finalize()))
}

/// Why an output of the last set can't be carried into this job, if so: it
/// was made with another program, ngspice or kit, or the pending list now
/// leaves out other cells of its Liberty or lacks a row it stands on.
pub fn stale_reason(
    output: &Output,
    kit: &Kit,
    program: &str,
    ngspice: &str,
    pending: &[Row],
    fingerprints: &mut BTreeMap<Library, String>,
) -> Option<String> {
    let library = match Library::from_name(&output.library) {
        Ok(library) => library,
        Err(error) => return Some(format!("its record names {error}")),
    };
    let current = match fingerprints.entry(library) {
        std::collections::btree_map::Entry::Occupied(known) => known.into_mut(),
        std::collections::btree_map::Entry::Vacant(unknown) => match fingerprint(kit, library, program, ngspice) {
            Ok(digest) => unknown.insert(digest),
            Err(error) => return Some(format!("and the kit files of {} can't be read to compare: {error}", library.short())),
        },
    };
    if output.fingerprint != *current {
        return Some(format!("with another swank program, ngspice or kit files of {} than this job", library.short()));
    }
    if output.kind == Kind::Subcircuits {
        let absent: Vec<&str> = output.rows.iter().filter(|key| !pending.iter().any(|r| &r.key == *key)).map(String::as_str).collect();
        if !absent.is_empty() {
            return Some(format!("and the pending list no longer holds its rows {}", absent.join(", ")));
        }
        return None;
    }
    if output.kind != Kind::Liberty {
        return None;
    }
    let mut now = left_out(pending, &output.config, &output.corner);
    let mut then = output.left_out.clone();
    now.sort();
    then.sort();
    if now != then {
        let shown = |cells: &[String]| if cells.is_empty() { "no cell".to_string() } else { cells.join(", ") };
        return Some(format!("and the pending list now leaves out {} of it, where it left out {}", shown(&now), shown(&then)));
    }
    let absent: Vec<&str> = output.rows.iter().filter(|key| !pending.iter().any(|r| &r.key == *key)).map(String::as_str).collect();
    if !absent.is_empty() {
        return Some(format!("and the pending list no longer holds its rows {}", absent.join(", ")));
    }
    None
}

fn write_runs(report: &mut String, runner: &Runner, started: Instant, workers: usize) {
    let stats = runner.stats();
    let wall = started.elapsed().as_secs_f64();
    writeln!(report, "## Runs\n").unwrap();
    writeln!(report, "The runner figures of this run are given below.\n").unwrap();
    writeln!(report, "| Figure | Value |\n|---|---|").unwrap();
    writeln!(report, "| decks | {} |", stats.decks).unwrap();
    writeln!(report, "| ngspice runs | {} |", stats.ngspice_runs).unwrap();
    writeln!(report, "| cache hits | {} |", stats.cache_hits).unwrap();
    writeln!(report, "| summed ngspice time | {:.1} s |", stats.ngspice_seconds).unwrap();
    writeln!(report, "| summed runner time of the decks | {:.1} s |", stats.wall_seconds).unwrap();
    if stats.ngspice_seconds > 0.0 {
        let overhead = 100.0 * (stats.wall_seconds - stats.ngspice_seconds) / stats.ngspice_seconds;
        writeln!(report, "| runner overhead over ngspice time | {overhead:.2} % |").unwrap();
    }
    writeln!(report, "| wall time | {wall:.1} s |").unwrap();
    writeln!(report, "| workers | {workers} |").unwrap();
    if stats.ngspice_runs > 0 && wall > 0.0 {
        writeln!(report, "| summed ngspice time over wall time over workers | {:.2} |", stats.ngspice_seconds / wall / workers as f64).unwrap();
    }
}

// ---------------------------------------------------------------------------
// Netlists against the sign-off's own
// ---------------------------------------------------------------------------

/// against `signoff_dir/<config>/netlists/`, for every configuration of the sample
pub fn compare_netlists(sample: &Sample, signoff_dir: &Path) -> Result<String> {
    let kit = Kit::from_env()?;
    let mut lines = String::new();
    let mut differ = 0;
    for &library in &sample.libraries {
        let (netlists, _) = crate::kit::netlist::load_cells(&kit, library, &sample.cells())?;
        for group in &sample.groups {
            let config = group.config(library);
            for cell in &group.cells {
                let name = library.cell_name(cell);
                let path = signoff_dir.join(&config).join("netlists").join(format!("{name}.schematic.spice"));
                let text = fs::read_to_string(&path).map_err(|e| Error::new(format!("{}: {e}", path.display())))?;
                // the sign-off netlist is plain SPICE with X devices, as the hd kit file is
                let theirs = crate::kit::netlist::parse_cell(&text, &path.display().to_string(), Library::Hd, &name)?;
                let Some(ours) = netlists.get(*cell) else { fail!("{name}: not in the kit netlist") };
                let (a, b) = (crate::kit::netlist::device_list(ours), crate::kit::netlist::device_list(&theirs));
                if a == b {
                    writeln!(lines, "{config} {name}: {} devices agree", a.len()).unwrap();
                } else {
                    differ += 1;
                    writeln!(lines, "{config} {name}: device lists differ\n  ours:   {a:?}\n  theirs: {b:?}").unwrap();
                }
            }
        }
    }
    if differ > 0 {
        fail!("{lines}{differ} cells differ from the sign-off netlists");
    }
    Ok(lines)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn kits(sample: &Sample) -> BTreeMap<Library, KitLibrary> {
        let kit = Kit::from_env().expect("the kit must be installed under $PDK_ROOT");
        sample.libraries.iter().map(|&l| (l, KitLibrary::read(&kit, l, &sample.cells()).unwrap())).collect()
    }

    fn plan_names(plans: &[LibertyPlan]) -> Vec<String> {
        plans.iter().map(|p| format!("{} {} {} {}", p.config, p.library.short(), p.corner.name(), p.cells.join(","))).collect()
    }

    #[test]
    fn ci_sample_plans_three_files_a_library() {
        let sample = Sample::ci();
        let names = plan_names(&liberty_plan(&sample, &kits(&sample)).unwrap());
        let six = "inv_2,buf_8,nand2_4,nor2_1,ebufn_2,clkbuf_4";
        let four = "inv_2,nor2_1,ebufn_2,clkbuf_4";
        assert_eq!(
            names,
            [
                format!("ci_hd hd tt_025C_1v80 {six}"),
                format!("ci_hd_extremes hd ss_n40C_1v44 {four}"),
                format!("ci_hd_extremes hd ff_150C_1v95 {four}"),
                format!("ci_hdll hdll tt_025C_1v80 {six}"),
                format!("ci_hdll_extremes hdll ss_n40C_1v44 {four}"),
                format!("ci_hdll_extremes hdll ff_150C_1v95 {four}"),
            ]
        );
    }

    #[test]
    fn full_sample_plans_every_corner_and_narrows_by_corner() {
        let sample = Sample::full();
        let plans = liberty_plan(&sample, &kits(&sample)).unwrap();
        assert_eq!(plans.len(), 28);
        assert!(plans.iter().all(|p| p.cells.len() == 6 && p.config == format!("full_{}", p.library.short())));
        let narrowed = Sample::full().narrow(&["hdll".to_string()], &[], &["ss_n40C_1v44".to_string()]).unwrap();
        assert_eq!(plan_names(&liberty_plan(&narrowed, &kits(&narrowed)).unwrap()), [format!("full_hdll hdll ss_n40C_1v44 {}", CELLS.join(","))]);
        // a corner the kit headers do not give, a garbled name and a corner outside a named group fail
        let unknown = Sample::full().narrow(&[], &[], &["ss_n40C_1v80".to_string()]).unwrap();
        assert!(liberty_plan(&unknown, &kits(&unknown)).unwrap_err().message.contains("no corner ss_n40C_1v80"));
        assert!(Sample::full().narrow(&[], &[], &["ss_n40_1v44".to_string()]).is_err());
        assert!(Sample::ci().narrow(&[], &[], &["tt_100C_1v80".to_string()]).is_err());
    }

    #[test]
    fn narrowing_drops_empty_groups() {
        let sample = Sample::ci().narrow(&[], &["buf_8".to_string()], &[]).unwrap();
        assert_eq!(sample.groups.len(), 1);
        assert_eq!(sample.groups[0].cells, ["buf_8"]);
        let sample = Sample::ci().narrow(&[], &["inv_2".to_string()], &["ff_150C_1v95".to_string()]).unwrap();
        assert_eq!((sample.groups.len(), sample.groups[0].config), (1, "ci_{lib}_extremes"));
        assert_eq!(sample.groups[0].corners, ["ff_150C_1v95"]);
        assert!(sample.narrowed_note().contains("cells inv_2 at ff_150C_1v95"), "{}", sample.narrowed_note());
        assert!(Sample::ci().narrow(&[], &["inv_9".to_string()], &[]).is_err());
        let error = Sample::ci().narrow(&[], &["buf_8".to_string()], &["ss_n40C_1v44".to_string()]).unwrap_err();
        assert!(error.message.contains("holds none of these cells at these corners"), "{error}");
    }

    #[test]
    fn full_sample_narrowed_by_cell_keeps_every_corner() {
        let narrowed = Sample::full().narrow(&[], &["ebufn_2".to_string()], &[]).unwrap();
        let plans = liberty_plan(&narrowed, &kits(&narrowed)).unwrap();
        assert_eq!(plans.len(), 28);
        assert!(plans.iter().all(|p| p.cells == ["ebufn_2"]));
        // the ci sample's explicit corners narrow as before
        let narrowed = Sample::ci().narrow(&[], &["nor2_1".to_string()], &[]).unwrap();
        assert_eq!(liberty_plan(&narrowed, &kits(&narrowed)).unwrap().len(), 6);
    }

    #[test]
    fn a_corner_in_two_groups_fails() {
        let mut sample = Sample::ci();
        sample.groups[1].corners.push("tt_025C_1v80".to_string());
        let error = liberty_plan(&sample, &kits(&sample)).unwrap_err();
        assert!(error.message.contains("in both ci_hd and ci_hd_extremes"), "{error}");
    }

    // each configuration of a sample names the corners, files and cells that the job writes
    #[test]
    fn sign_off_configurations_match_the_samples() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        for sample in [Sample::ci(), Sample::full()] {
            let plans = liberty_plan(&sample, &kits(&sample)).unwrap();
            let configs: std::collections::BTreeSet<&str> = plans.iter().map(|p| p.config.as_str()).collect();
            for config in configs {
                let path = root.join("signoff").join(format!("{config}.toml"));
                let text = fs::read_to_string(&path).unwrap_or_else(|e| panic!("{}: {e}", path.display()));
                let value: toml::Table = text.parse().unwrap_or_else(|e| panic!("{}: {e}", path.display()));
                let ours: Vec<&LibertyPlan> = plans.iter().filter(|p| p.config == config).collect();
                let corners = value["corner"].as_array().unwrap();
                assert_eq!(corners.len(), ours.len(), "{config}");
                for (corner, plan) in corners.iter().zip(&ours) {
                    let name = plan.corner.name();
                    assert_eq!(corner["name"].as_str(), Some(name.as_str()), "{config}");
                    assert_eq!(corner["process"].as_str(), Some(plan.corner.process.name()), "{config} {name}");
                    assert_eq!(corner["vdd"].as_float(), Some(plan.corner.vdd), "{config} {name}");
                    assert_eq!(corner["temp"].as_integer().map(|t| t as f64), Some(plan.corner.temp), "{config} {name}");
                    let lib = format!("build/lib/{}/{}{name}.lib", plan.library.short(), plan.library.prefix());
                    assert_eq!(corner["lib"].as_array().unwrap()[0].as_str(), Some(lib.as_str()), "{config} {name}");
                }
                let cells: Vec<String> = ours[0].cells.iter().map(|c| ours[0].library.cell_name(c)).collect();
                let listed: Vec<&str> = value["library"]["cells"].as_array().unwrap().iter().map(|c| c.as_str().unwrap()).collect();
                assert_eq!(listed, cells, "{config}");
            }
        }
    }

    #[test]
    fn stale_outputs_are_told_apart() {
        let kit = Kit { pdk_root: std::path::PathBuf::from("/nonexistent/nokit") };
        let mut fingerprints = BTreeMap::from([(Library::Hd, "digest of hd".to_string())]);
        let pending = crate::report::pending::parse(
            "ci_hd:liberty:sky130_fd_sc_hd__nor2_1/tt_025C_1v80/present  left out, 7 % off\n\
             ci_hd:liberty:sky130_fd_sc_hd__inv_2/tt_025C_1v80/present  left out, 6 % off\n\
             swank:cells:hd/buf_8  the kit lacks it\n",
        )
        .unwrap();
        let mut output = Output::new(Kind::Liberty, "lib/hd/sky130_fd_sc_hd__tt_025C_1v80.lib", "1-2-3", "ci");
        (output.library, output.fingerprint) = ("hd".to_string(), "digest of hd".to_string());
        (output.config, output.corner) = ("ci_hd".to_string(), "tt_025C_1v80".to_string());
        output.left_out = vec!["sky130_fd_sc_hd__nor2_1".to_string(), "sky130_fd_sc_hd__inv_2".to_string()];
        output.rows = vec!["swank:cells:hd/buf_8".to_string()];
        let mut reason = |output: &Output, pending: &[Row]| stale_reason(output, &kit, "program", "ngspice", pending, &mut fingerprints);
        assert_eq!(reason(&output, &pending), None);

        // the left-out cells in the other order
        let mut swapped = output.clone();
        swapped.left_out.reverse();
        assert_eq!(reason(&swapped, &pending), None);

        let mut other = output.clone();
        other.fingerprint = "digest of another kit".to_string();
        assert!(reason(&other, &pending).unwrap().contains("another swank program, ngspice or kit files of hd"));
        let mut fewer = output.clone();
        fewer.left_out.pop();
        assert!(reason(&fewer, &pending).unwrap().contains("now leaves out sky130_fd_sc_hd__inv_2, sky130_fd_sc_hd__nor2_1 of it"));
        assert!(reason(&output, &pending[..2]).unwrap().contains("no longer holds its rows swank:cells:hd/buf_8"));
        let mut tables = Output::new(Kind::Tables, "tables/hd/tt/inv_2", "1-2-3", "ci");
        (tables.library, tables.fingerprint) = ("hd".to_string(), "digest of hd".to_string());
        assert_eq!(reason(&tables, &[]), None);

        // a library whose kit can't be read, and one that is no library
        let mut hdll = tables.clone();
        hdll.library = "hdll".to_string();
        assert!(reason(&hdll, &pending).unwrap().contains("kit files of hdll can't be read"));
        hdll.library = "nokit".to_string();
        assert!(reason(&hdll, &pending).unwrap().contains("unknown library 'nokit'"));
    }

    #[test]
    fn vt_file_names_keep_close_slews_apart() {
        let table = crate::table::Table2::new(vec![0.05, 0.95], vec![25.0, 150.0], vec![vec![1e-12, 2e-12], vec![3e-12, 4e-12]]).unwrap();
        let vt = |slew: f64| VtTable { related_pin: "A".to_string(), edge: crate::measure::bench::Edge::Fall, slew, load: 100e-15, table: table.clone() };
        // 10.2 and 10.4 ps both round to 10 ps
        let slews = [10.2e-12, 10.4e-12, 53.13e-12, 1.5e-9];
        let names: Vec<String> = slews.iter().map(|&slew| vt_file_name(&vt(slew), &slews).unwrap()).collect();
        assert_eq!(names, ["vt_A_fall_s0_10ps_100fF.csv", "vt_A_fall_s1_10ps_100fF.csv", "vt_A_fall_s2_53ps_100fF.csv", "vt_A_fall_s3_1500ps_100fF.csv"]);
        let error = vt_file_name(&vt(20e-12), &slews).unwrap_err();
        assert!(error.message.contains("2e-11 s of A"), "{error}");
    }

    #[test]
    fn compare_netlists_fails_without_signoff_netlists() {
        let error = compare_netlists(&Sample::ci(), Path::new("target/no-such-signoff-folder")).unwrap_err();
        assert!(error.message.contains("no-such-signoff-folder"), "{}", error.message);
    }
}
