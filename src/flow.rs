// ---------------------------------------------------------------------------
// flow.rs                The main job: kit, sweeps, fits, Liberty
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::fs;
use std::path::Path;
use std::time::Instant;

use crate::fit::holding::{check_iv_table, check_output_resistance, holding_resistance};
use crate::kit::cells::{ArcKind, CellSpec, HeldState};
use crate::kit::corner::{Corner, Library, Process};
use crate::kit::header::{read_header, LibertyHeader};
use crate::kit::lef::cell_area;
use crate::kit::netlist::load_cell;
use crate::kit::{corners, Kit};
use crate::measure::cell::{cell_job, measure_cell, CellMeasurement, CellReport};
use crate::measure::nldm::CellJob;
use crate::measure::sweep::{
    sweep_deck, sweep_results, CapacitanceTables, DisabledOutput, IvTables, OutputResistances, SweepSetup, Sweeps, VtTables,
};
use crate::report::run::{
    unseen_point_miss, write_cells, write_corners, write_floating, write_holding, write_libraries, FloatingRow, HoldingRow, LeftOut,
    LibraryRun,
};
use crate::spice::runner::Runner;
use crate::write::cell::liberty_cell;
use crate::write::liberty;
use crate::write::noise::{noise_from_iv, off_capacitance, tristate_curve};
use crate::error::IoPath;
use crate::report::pending::{left_out, Row};
use crate::stage::Stage;
use crate::{fail, Error, Result};

/// fixed libraries, cells and corner
#[derive(Clone, Debug, PartialEq)]
pub struct Sample {
    pub name: &'static str,
    pub libraries: Vec<Library>,
    pub cells: Vec<&'static str>,
    pub sweep_process: Process,
    pub liberty_corner: &'static str,
    /// cut by `narrow`
    pub narrowed: bool,
}

impl Sample {
    pub fn ci() -> Sample {
        Sample {
            name: "ci",
            libraries: Library::all().to_vec(),
            cells: vec!["inv_2", "buf_8", "nand2_4", "nor2_1", "ebufn_2", "clkbuf_4"],
            sweep_process: Process::Tt,
            liberty_corner: "tt_025C_1v80",
            narrowed: false,
        }
    }

    /// sign-off configuration name
    pub fn config(&self, library: Library) -> String {
        format!("{}_{}", self.name, library.short())
    }

    /// empty lists keep all
    pub fn narrow(mut self, libraries: &[String], cells: &[String]) -> Result<Sample> {
        let mut kept = Vec::new();
        for name in libraries {
            let library = Library::from_name(name)?;
            if !self.libraries.contains(&library) {
                fail!("library {name} is not in sample {}", self.name);
            }
            kept.push(library);
        }
        for name in cells {
            if !self.cells.contains(&name.as_str()) {
                fail!("cell {name} is not in sample {} (cells: {})", self.name, self.cells.join(", "));
            }
        }
        if !kept.is_empty() {
            self.libraries.retain(|l| kept.contains(l));
            self.narrowed = true;
        }
        if !cells.is_empty() {
            self.cells.retain(|c| cells.iter().any(|n| n == c));
            self.narrowed = true;
        }
        Ok(self)
    }

    fn narrowed_note(&self) -> String {
        if !self.narrowed {
            return String::new();
        }
        let libraries: Vec<&str> = self.libraries.iter().map(Library::short).collect();
        format!(", narrowed to libraries {} and cells {}", libraries.join(", "), self.cells.join(", "))
    }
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

/// held and lacking cells
pub fn present_cells(kit: &Kit, library: Library, cells: &[&str]) -> Result<(Vec<String>, Vec<(String, String)>)> {
    let (mut present, mut missing) = (Vec::new(), Vec::new());
    for cell in cells {
        match load_cell(kit, library, cell) {
            Ok(_) => present.push(cell.to_string()),
            // lacking cells listed, never replaced
            Err(error) if error.kind == crate::error::ErrorKind::MissingCell => missing.push((cell.to_string(), error.message)),
            Err(error) => return Err(error.context(format!("{} {cell}", library.short()))),
        }
    }
    Ok((present, missing))
}

fn sweep_all(kit: &Kit, runner: &Runner, sample: &Sample, cells: &BTreeMap<Library, Vec<String>>) -> Result<Vec<CellSweeps>> {
    let mut setups = Vec::new();
    let mut decks = Vec::new();
    for &library in &sample.libraries {
        for cell in &cells[&library] {
            let setup = SweepSetup::from_kit(kit, library, sample.sweep_process, cell)?;
            decks.push(sweep_deck(&setup)?);
            setups.push((library, cell.to_string(), setup));
        }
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
            let name = format!("vt_{}_{}_{:.0}fF.csv", vt.related_pin, vt.edge.name(), vt.load * 1e15);
            let path = folder.join(name);
            fs::write(&path, vt.table.to_csv("output_fraction", "temperature_C", "time_after_input_50pct_s")).at(&path)?;
        }
    }
    Ok(())
}


// ---------------------------------------------------------------------------
// Cells and libraries
// ---------------------------------------------------------------------------

/// noise data at one corner
pub fn cell_noise(runner: &Runner, kit: &Kit, corner: &Corner, cell: &str) -> Result<liberty::Noise> {
    let setup = SweepSetup::from_kit(kit, corner.library, corner.process, cell)?;
    if (setup.vdd - corner.vdd).abs() > 1e-9 {
        fail!("{}: sweep supply {} V differs from the corner's {} V", setup.label(), setup.vdd, corner.vdd);
    }
    let outcome = runner.run(&sweep_deck(&setup)?)?;
    let tables = sweep_results(&setup, &outcome.figures)?.iv;
    noise_from_iv(&tables, corner.vdd, corner.temp).map_err(|e| e.context(setup.label()))
}

/// one cell at one corner, ready to run
pub struct CornerCell {
    pub library: Library,
    pub corner: Corner,
    pub job: CellJob,
    pub spec: CellSpec,
    pub area: f64,
}

/// Liberty corner and kit header of one library
struct LibraryCorner {
    corner: Corner,
    header: LibertyHeader,
}

/// Jobs of every library's cells at its Liberty corner, the most arcs first,
/// so that the longest refinement chains start first.
fn corner_cells(
    kit: &Kit,
    sample: &Sample,
    present: &BTreeMap<Library, Vec<Corner>>,
    cells: &BTreeMap<Library, Vec<String>>,
) -> Result<(Vec<CornerCell>, BTreeMap<Library, LibraryCorner>)> {
    let mut jobs = Vec::new();
    let mut corners = BTreeMap::new();
    for &library in &sample.libraries {
        let corner: Corner = present[&library]
            .iter()
            .find(|c| c.name() == sample.liberty_corner)
            .cloned()
            .ok_or_else(|| Error::new(format!("{}: no corner {}", library.short(), sample.liberty_corner)))?;
        let header = read_header(&kit.liberty_path(library, corner.process.header_corner()))?;
        for cell in &cells[&library] {
            let (job, spec) = cell_job(kit, &corner, &header, cell)?;
            let area = cell_area(kit, library, cell)?;
            jobs.push(CornerCell { library, corner: corner.clone(), job, spec, area });
        }
        corners.insert(library, LibraryCorner { corner, header });
    }
    jobs.sort_by_key(|c| std::cmp::Reverse(c.job.arcs.len()));
    Ok((jobs, corners))
}

/// the sweeps of one cell
fn sweeps_of<'a>(sweeps: &'a [CellSweeps], cell: &CornerCell) -> Result<&'a CellSweeps> {
    match sweeps.iter().find(|s| s.library == cell.library && s.cell == cell.spec.name) {
        Some(found) => Ok(found),
        None => fail!("{} {}: no sweeps", cell.library.short(), cell.spec.name),
    }
}

/// Noise of every arc from the cell's sweeps; a three-state output's disable
/// arc also carries the tristate curve, and the pin its capacitance with the
/// driver off.
fn arc_noise(found: &CellSweeps, cell: &CornerCell) -> Result<(Vec<Option<liberty::Noise>>, Option<f64>)> {
    let label = format!("{} {} at {}", cell.library.short(), cell.spec.name, cell.corner.name());
    let (vdd, temp) = (found.setup.vdd, cell.corner.temp);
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
}

pub fn select_cells(config: &str, corner: &str, cells: Vec<(liberty::Cell, CellReport)>, pending: &[Row]) -> Result<Selection> {
    let listed = left_out(pending, config, corner);
    let mut selection = Selection { written: Vec::new(), left_out: Vec::new(), missing_rows: Vec::new() };
    for (cell, report) in cells {
        if let Some(row) = unseen_point_miss(config, corner, &report)? {
            if !pending.iter().any(|r| r.key == row.key) {
                selection.missing_rows.push(row.line());
            }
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
// Main job
// ---------------------------------------------------------------------------

/// Outputs are published in one step, and only when every run succeeded and
/// every cell left out for a miss has its pending row.
pub fn run(sample: &Sample, build: &Path, workers: usize, pending_path: &Path) -> Result<String> {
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

    // corners and cells of each library
    let mut present = BTreeMap::new();
    let mut cells = BTreeMap::new();
    let mut missing = BTreeMap::new();
    for &library in &sample.libraries {
        present.insert(library, corners(&kit, library)?);
        let (found, lacking) = present_cells(&kit, library, &sample.cells)?;
        cells.insert(library, found);
        missing.insert(library, lacking);
    }

    // every deck of the job side by side: cells the most arcs first, then the sweeps
    let (jobs, mut corners) = corner_cells(&kit, sample, &present, &cells)?;
    runner.expect(jobs.len());
    let (sweeps, measured) = std::thread::scope(|scope| {
        let (runner, stage) = (&runner, &stage);
        let handles: Vec<_> = jobs.iter().map(|cell| scope.spawn(move || measure_cell(runner, &cell.job))).collect();
        let sweeps = scope.spawn(|| -> Result<Vec<CellSweeps>> {
            let sweeps = sweep_all(&kit, runner, sample, &cells)?;
            write_tables(&stage.path("tables"), &sweeps)?;
            Ok(sweeps)
        });
        let measured: Vec<Result<CellMeasurement>> = handles
            .into_iter()
            .map(|handle| handle.join().unwrap_or_else(|_| Err(Error::new("a cell characterisation panicked"))))
            .collect();
        (sweeps.join().unwrap_or_else(|_| Err(Error::new("the sweeps panicked"))), measured)
    });
    let sweeps = sweeps?;
    let mut by_library: BTreeMap<Library, Vec<(liberty::Cell, CellReport)>> = BTreeMap::new();
    for (cell, measurement) in jobs.iter().zip(measured) {
        let mut measurement = measurement?;
        let found = sweeps_of(&sweeps, cell)?;
        let (noise, output_capacitance) = arc_noise(found, cell)?;
        measurement.report.sweep_seconds = found.ngspice_seconds;
        let report = measurement.report.clone();
        let three_state = cell.spec.three_state.as_deref();
        let written = liberty_cell(&cell.job, measurement, cell.area, &cell.spec.function, three_state, output_capacitance, noise)?;
        by_library.entry(cell.library).or_default().push((written, report));
    }

    // Liberty of each library, cells in the sample's order
    let mut libraries = Vec::new();
    let mut missing_rows = Vec::new();
    for &library in &sample.libraries {
        let Some(LibraryCorner { corner, header }) = corners.remove(&library) else {
            fail!("{}: no Liberty corner", library.short())
        };
        let header = liberty::header_from_kit(&header, &corner)?;
        let mut characterised = by_library.remove(&library).unwrap_or_default();
        let order = |cell: &liberty::Cell| cells[&library].iter().position(|c| library.cell_name(c) == cell.name);
        characterised.sort_by_key(|(cell, _)| order(cell));
        let reports = characterised.iter().map(|(_, report)| report.clone()).collect();
        let config = sample.config(library);
        let selection = select_cells(&config, &corner.name(), characterised, &pending)?;

        let folder = stage.path("lib").join(library.short());
        fs::create_dir_all(&folder).at(&folder)?;
        let name = format!("{}{}.lib", library.prefix(), corner.name());
        let path = folder.join(&name);
        let text = liberty::write_library(&liberty::Library { header, cells: selection.written })?;
        fs::write(&path, text).at(&path)?;
        let published = build.join("lib").join(library.short()).join(name);
        missing_rows.extend(selection.missing_rows);
        libraries.push(LibraryRun { library, path: published, left_out: selection.left_out, reports });
    }

    // report
    let mut report = String::new();
    writeln!(report, "# Swank run, sample {}\n", sample.name).unwrap();
    writeln!(report, "Generated by `swank run --sample {}`{}.\n", sample.name, sample.narrowed_note()).unwrap();
    writeln!(report, "The pending list read is `{}`.\n", pending_path.display()).unwrap();
    write_corners(&mut report, &present);
    write_cells(&mut report, &cells, &missing);
    write_holding(&mut report, &holding_rows(&sweeps));
    write_floating(&mut report, &floating_rows(&sweeps));
    write_libraries(&mut report, &libraries);
    write_runs(&mut report, &runner, started, workers);
    let path = stage.path("reports").join(format!("{}.md", sample.name));
    fs::write(&path, &report).at(&path)?;

    // cells missing their rows
    if !missing_rows.is_empty() {
        fail!(
            "{}\nThese cells miss the timing bound at unseen points and are left out of the Liberty; \
             add the rows above to {}",
            missing_rows.join("\n"),
            pending_path.display()
        );
    }
    stage.publish()?;
    Ok(report)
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

/// against `signoff_dir/<config>/netlists/`
pub fn compare_netlists(sample: &Sample, signoff_dir: &Path) -> Result<String> {
    let kit = Kit::from_env()?;
    let mut lines = String::new();
    let mut differ = 0;
    for &library in &sample.libraries {
        for cell in &sample.cells {
            let name = library.cell_name(cell);
            let path = signoff_dir.join(sample.config(library)).join("netlists").join(format!("{name}.schematic.spice"));
            let text = fs::read_to_string(&path).map_err(|e| Error::new(format!("{}: {e}", path.display())))?;
            // the sign-off netlist is plain SPICE with X devices, as the hd kit file is
            let theirs = crate::kit::netlist::parse_cell(&text, &path.display().to_string(), Library::Hd, &name)?;
            let ours = load_cell(&kit, library, cell)?;
            let (a, b) = (crate::kit::netlist::device_list(&ours), crate::kit::netlist::device_list(&theirs));
            if a == b {
                writeln!(lines, "{name}: {} devices agree", a.len()).unwrap();
            } else {
                differ += 1;
                writeln!(lines, "{name}: device lists differ\n  ours:   {a:?}\n  theirs: {b:?}").unwrap();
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

    // made-up inv_999 among real cells
    #[test]
    fn missing_cells_are_listed_not_replaced() {
        let kit = Kit::from_env().expect("the kit must be installed under $PDK_ROOT");
        for library in Library::all() {
            let (found, missing) = present_cells(&kit, library, &["nand2_4", "inv_999", "inv_2"]).unwrap();
            assert_eq!(found, ["nand2_4", "inv_2"]);
            assert_eq!(missing.len(), 1);
            assert_eq!(missing[0].0, "inv_999");
            assert!(missing[0].1.contains(&library.cell_name("inv_999")), "{}", missing[0].1);
        }
    }

    #[test]
    fn compare_netlists_fails_without_signoff_netlists() {
        let error = compare_netlists(&Sample::ci(), Path::new("target/no-such-signoff-folder")).unwrap_err();
        assert!(error.message.contains("no-such-signoff-folder"), "{}", error.message);
    }
}
