// ---------------------------------------------------------------------------
// flow.rs                The main job: kit, sweeps, fits, Liberty
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::fs;
use std::path::{Path, PathBuf};
use std::time::Instant;

use crate::corner::{Corner, Library, Process};
use crate::holding::{check_iv_table, check_output_resistance, holding_resistance, HeldState};
use crate::kit::{corners, Kit};
use crate::liberty;
use crate::netlist::load_cell;
use crate::nldm::{characterise_library, CellReport};
use crate::runner::Runner;
use crate::sweep::{sweep_deck, sweep_results, Sweeps, IvTables, OutputResistances, SweepSetup, VtTables};
use crate::{fail, Error, Result};

/// A fixed set of libraries, cells and Liberty corners.
pub struct Sample {
    pub name: &'static str,
    pub libraries: Vec<Library>,
    pub cells: Vec<&'static str>,
    pub sweep_process: Process,
    pub liberty_corner: &'static str,
}

impl Sample {
    pub fn ci() -> Sample {
        Sample {
            name: "ci",
            libraries: Library::all().to_vec(),
            cells: vec!["inv_2", "nand2_4"],
            sweep_process: Process::Tt,
            liberty_corner: "tt_025C_1v80",
        }
    }
}

/// Sweeps of one library and cell with the fits made from them.
pub struct CellSweeps {
    pub library: Library,
    pub cell: String,
    pub setup: SweepSetup,
    pub iv: IvTables,
    pub output_resistance: OutputResistances,
    pub vt: VtTables,
    /// holding resistance and its difference from the small-signal figure, per state and temperature
    pub holding: Vec<(HeldState, f64, f64, f64)>,
}

// ---------------------------------------------------------------------------
// Sweeps and second opinions
// ---------------------------------------------------------------------------

/// The sample's cells that a library holds, and those it lacks with the reason.
pub fn present_cells(kit: &Kit, library: Library, cells: &[&str]) -> Result<(Vec<String>, Vec<(String, String)>)> {
    let (mut present, mut missing) = (Vec::new(), Vec::new());
    for cell in cells {
        match load_cell(kit, library, cell) {
            Ok(_) => present.push(cell.to_string()),
            // a cell the library lacks is listed, never replaced; any other fault stops the job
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
    let mut outcomes = runner.run_all(&decks).into_iter();
    let mut results = Vec::new();
    for (library, cell, setup) in setups {
        let outcome = outcomes.next().ok_or_else(|| Error::new("sweep outcome missing"))??;
        let Sweeps { iv, output_resistance, vt, .. } = sweep_results(&setup, &outcome.figures)?;

        // holding resistance against ngspice's small-signal figure, and the I-V sign and rail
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
        results.push(CellSweeps { library, cell, setup, iv, output_resistance, vt, holding });
    }
    Ok(results)
}

fn iv_label(iv: &IvTables, state: HeldState) -> &str {
    match state {
        HeldState::High => &iv.held_high_vector,
        HeldState::Low => &iv.held_low_vector,
    }
}

// ---------------------------------------------------------------------------
// Main job
// ---------------------------------------------------------------------------

pub fn run(sample: &Sample, build: &Path, workers: usize) -> Result<String> {
    let started = Instant::now();
    let kit = Kit::from_env()?;
    fs::create_dir_all(build)?;
    let runner = Runner::new(build, workers)?;
    let pending_path = Path::new("signoff/pending");
    let pending = fs::read_to_string(pending_path).map_err(|e| Error::new(format!("{}: {e}", pending_path.display())))?;
    let pending = crate::pending::parse(&pending)?;

    // corners and cells of each library
    let mut report = String::new();
    let mut present = BTreeMap::new();
    let mut cells = BTreeMap::new();
    let mut missing = BTreeMap::new();
    for &library in &sample.libraries {
        present.insert(library, corners(&kit, library)?);
        let (found, lacking) = present_cells(&kit, library, &sample.cells)?;
        cells.insert(library, found);
        missing.insert(library, lacking);
    }

    // sweeps at every temperature of the process, kept as tables under build/tables
    let sweeps = sweep_all(&kit, &runner, sample, &cells)?;
    write_tables(build, &sweeps)?;

    // Liberty of each library, cells side by side
    let written: Vec<Result<(Library, PathBuf, Vec<String>, Vec<CellReport>)>> = std::thread::scope(|scope| {
        let handles: Vec<_> = sample
            .libraries
            .iter()
            .map(|&library| {
                let (kit, runner, sweeps, present, pending, cells) = (&kit, &runner, &sweeps, &present, &pending, &cells);
                scope.spawn(move || -> Result<(Library, PathBuf, Vec<String>, Vec<CellReport>)> {
                    let corner: Corner = present[&library]
                        .iter()
                        .find(|c| c.name() == sample.liberty_corner)
                        .cloned()
                        .ok_or_else(|| Error::new(format!("{}: no corner {}", library.short(), sample.liberty_corner)))?;
                    let config = format!("ci_{}", library.short());
                    let out = crate::pending::left_out(pending, &config, &corner.name());
                    let cells: Vec<&str> =
                        cells[&library].iter().map(String::as_str).filter(|c| !out.contains(&library.cell_name(c))).collect();
                    let noise = |cell: &str| -> Result<Option<liberty::Noise>> {
                        let Some(found) = sweeps.iter().find(|s| s.library == library && s.cell == cell) else {
                            fail!("{} {cell}: no sweeps", library.short())
                        };
                        crate::nldm::noise_from_iv(&found.iv, found.setup.vdd, corner.temp).map(Some)
                    };
                    let (text, reports) = characterise_library(runner, kit, &corner, &cells, &noise)?;
                    let folder = build.join("lib").join(library.short());
                    fs::create_dir_all(&folder)?;
                    let path = folder.join(format!("{}{}.lib", library.prefix(), corner.name()));
                    fs::write(&path, text)?;
                    Ok((library, path, out, reports))
                })
            })
            .collect();
        handles.into_iter().map(|h| h.join().unwrap_or_else(|_| Err(Error::new("a library run panicked")))).collect()
    });
    let mut libraries = Vec::new();
    let mut misses = Vec::new();
    for result in written {
        let (library, path, out, reports) = result?;
        misses.extend(unseen_point_misses(library, sample.liberty_corner, &reports)?);
        libraries.push((library, path, out, reports));
    }

    // report
    writeln!(report, "# Swank run, sample {}\n", sample.name).unwrap();
    writeln!(report, "Generated by `swank run --sample {}`.\n", sample.name).unwrap();
    write_corners(&mut report, &present);
    write_cells(&mut report, &cells, &missing);
    write_holding(&mut report, &sweeps);
    write_libraries(&mut report, &libraries);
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
    let folder = build.join("reports");
    fs::create_dir_all(&folder)?;
    fs::write(folder.join(format!("{}.md", sample.name)), &report)?;

    // accuracy gate at unseen points: a missing cell must be left out and listed, never written
    if !misses.is_empty() {
        fail!("{}\nThese cells miss the timing bound at unseen points; add the rows above to signoff/pending", misses.join("\n"));
    }
    Ok(report)
}

fn write_corners(report: &mut String, present: &BTreeMap<Library, Vec<Corner>>) {
    writeln!(report, "## Corners\n").unwrap();
    writeln!(report, "The corners below are built from the kit headers. 150 C is an extrapolation of the device models.\n").unwrap();
    writeln!(report, "| Library | Count | Corners |\n|---|---|---|").unwrap();
    for (library, list) in present {
        let names: Vec<String> =
            list.iter().map(|c| if c.extrapolated() { format!("{} (extrapolated)", c.name()) } else { c.name() }).collect();
        writeln!(report, "| {} | {} | {} |", library.short(), list.len(), names.join(", ")).unwrap();
    }
    writeln!(report).unwrap();
}

fn write_cells(report: &mut String, cells: &BTreeMap<Library, Vec<String>>, missing: &BTreeMap<Library, Vec<(String, String)>>) {
    writeln!(report, "## Cells\n").unwrap();
    writeln!(report, "The sample's cells are listed below. A cell that a library lacks is listed and not replaced.\n").unwrap();
    writeln!(report, "| Library | Characterised | Missing |\n|---|---|---|").unwrap();
    for (library, found) in cells {
        let lacking: Vec<&str> = missing[library].iter().map(|(cell, _)| cell.as_str()).collect();
        let lacking = if lacking.is_empty() { "none".to_string() } else { lacking.join(", ") };
        writeln!(report, "| {} | {} | {lacking} |", library.short(), found.join(", ")).unwrap();
    }
    writeln!(report).unwrap();
}

/// Every sweep table as CSV under build/tables/LIBRARY/PROCESS/CELL/.
fn write_tables(build: &Path, sweeps: &[CellSweeps]) -> Result<()> {
    for s in sweeps {
        let folder = build.join("tables").join(s.library.short()).join(s.setup.process.name()).join(&s.cell);
        fs::create_dir_all(&folder)?;
        for state in HeldState::all() {
            let name = format!("iv_{}.csv", state.short());
            fs::write(folder.join(name), s.iv.table(state).to_csv("output_voltage_V", "temperature_C", "current_into_pin_A"))?;
        }
        for vt in &s.vt.tables {
            let name = format!("vt_{}_{}_{:.0}fF.csv", vt.related_pin, vt.edge.name(), vt.load * 1e15);
            fs::write(folder.join(name), vt.table.to_csv("output_fraction", "temperature_C", "time_after_input_50pct_s"))?;
        }
    }
    Ok(())
}

fn write_holding(report: &mut String, sweeps: &[CellSweeps]) {
    writeln!(report, "## Holding resistance\n").unwrap();
    writeln!(
        report,
        "The holding resistance is the least-squares slope of the I-V table over 0.05 Vdd each side of the held rail. \
         The last column is its difference from ngspice's small-signal output resistance of the same state.\n"
    )
    .unwrap();
    writeln!(report, "| Library | Cell | State | Vector | Temperature (C) | Resistance (ohm) | Against .tf |\n|---|---|---|---|---|---|---|")
        .unwrap();
    for s in sweeps {
        for (state, temperature, resistance, difference) in &s.holding {
            writeln!(
                report,
                "| {} | {} | {} | {} | {} | {:.1} | {:+.2} % |",
                s.library.short(),
                s.cell,
                state.name(),
                iv_label(&s.iv, *state),
                temperature,
                resistance,
                100.0 * difference
            )
            .unwrap();
        }
    }
    writeln!(report).unwrap();
}

fn write_libraries(report: &mut String, libraries: &[(Library, PathBuf, Vec<String>, Vec<CellReport>)]) {
    writeln!(report, "## Liberty\n").unwrap();
    writeln!(
        report,
        "Each arc's NLDM grid after refinement is given below. The worst error is that of bilinear interpolation in the \
         final grid against direct runs at every interval midpoint and cell centre, as a share of the 5 % or 2 ps \
         timing bound, over delay and transition of both edges.\n"
    )
    .unwrap();
    writeln!(
        report,
        "| Library | Cell | Related pin | Slews | Loads | Rounds that added points | Misses left | Worst error at unseen points |\n\
         |---|---|---|---|---|---|---|---|"
    )
    .unwrap();
    for (library, _, out, reports) in libraries {
        for cell in reports {
            for arc in &cell.arcs {
                writeln!(
                    report,
                    "| {} | {} | {} | {} | {} | {} | {} | {:.0} % |",
                    library.short(),
                    cell.cell,
                    arc.related_pin,
                    arc.slews,
                    arc.loads,
                    arc.rounds,
                    arc.misses.len(),
                    100.0 * arc.worst_share_of_bound
                )
                .unwrap();
            }
        }
        for cell in out {
            writeln!(report, "| {} | {cell} | left out by signoff/pending | | | | | |", library.short()).unwrap();
        }
    }
    writeln!(report).unwrap();
}

/// Arcs whose final grid misses the timing bound at an unseen point, as pending rows to add.
pub fn unseen_point_misses(library: Library, corner: &str, reports: &[CellReport]) -> Result<Vec<String>> {
    let mut rows = Vec::new();
    for cell in reports {
        let mut worst: Option<(&str, f64)> = None;
        for arc in &cell.arcs {
            let share = arc.worst_share_of_bound;
            if !share.is_finite() || share < 0.0 {
                fail!("{} arc {}: worst error share {share} is not a measured figure", cell.cell, arc.related_pin);
            }
            if share > 1.0 && worst.is_none_or(|(_, w)| share > w) {
                worst = Some((&arc.related_pin, share));
            }
        }
        if let Some((pin, share)) = worst {
            rows.push(format!(
                "ci_{}:liberty:{}/{corner}/present  arc {pin} misses the 5 % or 2 ps bound between grid points at {:.0} % of it",
                library.short(),
                cell.cell,
                100.0 * share
            ));
        }
    }
    Ok(rows)
}

// ---------------------------------------------------------------------------
// Netlists against the sign-off's own
// ---------------------------------------------------------------------------

/// Compares the device lists of the sample's cells with the netlists that a
/// sign-off run wrote under `signoff_dir/<config>/netlists/`.
pub fn compare_netlists(sample: &Sample, signoff_dir: &Path) -> Result<String> {
    let kit = Kit::from_env()?;
    let mut lines = String::new();
    let mut differ = 0;
    for &library in &sample.libraries {
        for cell in &sample.cells {
            let name = library.cell_name(cell);
            let path = signoff_dir.join(format!("ci_{}", library.short())).join("netlists").join(format!("{name}.schematic.spice"));
            let text = fs::read_to_string(&path).map_err(|e| Error::new(format!("{}: {e}", path.display())))?;
            // the sign-off netlist is plain SPICE with X devices, as the hd kit file is
            let theirs = crate::netlist::parse_cell(&text, &path.display().to_string(), Library::Hd, &name)?;
            let ours = load_cell(&kit, library, cell)?;
            let (a, b) = (crate::netlist::device_list(&ours), crate::netlist::device_list(&theirs));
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

    // a made-up cell is listed as missing in both libraries, and the real ones are kept in order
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

    fn cell(name: &str, shares: &[(&str, f64)]) -> CellReport {
        CellReport {
            cell: name.to_string(),
            arcs: shares
                .iter()
                .map(|&(pin, share)| crate::nldm::ArcReport {
                    related_pin: pin.to_string(),
                    slews: 11,
                    loads: 14,
                    rounds: 2,
                    misses: vec![],
                    worst_share_of_bound: share,
                })
                .collect(),
            nldm_runs: vec![],
        }
    }

    #[test]
    fn unseen_points_gate_at_the_bound() {
        let at = [cell("sky130_fd_sc_hd__inv_2", &[("A", 1.0)])];
        assert!(unseen_point_misses(Library::Hd, "tt_025C_1v80", &at).unwrap().is_empty());
        let past = [cell("sky130_fd_sc_hd__inv_2", &[("A", 1.001)])];
        let rows = unseen_point_misses(Library::Hd, "tt_025C_1v80", &past).unwrap();
        assert_eq!(rows.len(), 1);
        assert!(rows[0].starts_with("ci_hd:liberty:sky130_fd_sc_hd__inv_2/tt_025C_1v80/present  arc A"), "{}", rows[0]);
    }

    #[test]
    fn unseen_points_gate_names_the_worst_arc_in_either_order() {
        for shares in [[("A", 1.2), ("B", 1.5)], [("B", 1.5), ("A", 1.2)]] {
            let rows = unseen_point_misses(Library::Hdll, "tt_025C_1v80", &[cell("sky130_fd_sc_hdll__nand2_4", &shares)]).unwrap();
            assert_eq!(rows.len(), 1);
            assert!(rows[0].contains("arc B") && rows[0].contains("150 %"), "{}", rows[0]);
        }
    }

    #[test]
    fn unseen_points_gate_refuses_unmeasured_figures() {
        for share in [f64::NAN, f64::INFINITY, -0.1] {
            assert!(unseen_point_misses(Library::Hd, "tt_025C_1v80", &[cell("x", &[("A", share)])]).is_err());
        }
    }

    #[test]
    fn compare_netlists_fails_without_signoff_netlists() {
        let error = compare_netlists(&Sample::ci(), Path::new("target/no-such-signoff-folder")).unwrap_err();
        assert!(error.message.contains("no-such-signoff-folder"), "{}", error.message);
    }
}
