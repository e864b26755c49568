// ---------------------------------------------------------------------------
// run.rs                 Run report of the main job
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::PathBuf;

use crate::kit::cells::HeldState;
use crate::kit::corner::{extrapolated, Corner, Library, Process};
use crate::measure::cell::CellReport;
use crate::{fail, Result};

/// cell left out, with reason
#[derive(Clone, Debug, PartialEq)]
pub struct LeftOut {
    pub cell: String,
    pub reason: String,
}

/// one library's Liberty run
#[derive(Clone, Debug, PartialEq)]
pub struct LibraryRun {
    pub library: Library,
    pub corner: Corner,
    pub path: PathBuf,
    pub left_out: Vec<LeftOut>,
    pub reports: Vec<CellReport>,
}

/// holding fit against .tf
#[derive(Clone, Debug, PartialEq)]
pub struct HoldingRow {
    pub library: Library,
    pub process: Process,
    pub cell: String,
    pub state: HeldState,
    pub vector: String,
    pub temperature: f64,
    pub resistance: f64,
    pub difference: f64,
}

/// floating level of a disabled output
#[derive(Clone, Debug, PartialEq)]
pub struct FloatingRow {
    pub library: Library,
    pub process: Process,
    pub cell: String,
    /// as in `A=0`
    pub level: String,
    pub temperature: f64,
    pub voltage: f64,
    /// the free output's operating point
    pub free_voltage: f64,
    pub mid_current: f64,
}

/// a temperature past the device models' range, flagged
pub fn extrapolated_mark(temperature: f64) -> &'static str {
    if extrapolated(temperature) {
        " (extrapolated)"
    } else {
        ""
    }
}

pub fn write_corners(report: &mut String, present: &BTreeMap<Library, Vec<Corner>>) {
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

pub fn write_cells(report: &mut String, cells: &BTreeMap<Library, Vec<String>>, missing: &BTreeMap<Library, Vec<(String, String)>>) {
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

pub fn write_holding(report: &mut String, rows: &[HoldingRow]) {
    writeln!(report, "## Holding resistance\n").unwrap();
    writeln!(
        report,
        "The holding resistance is the least-squares slope of the I-V table over 0.05 Vdd each side of the held rail. \
         The last column is its difference from ngspice's small-signal output resistance of the same state.\n"
    )
    .unwrap();
    writeln!(
        report,
        "| Library | Process | Cell | State | Vector | Temperature (C) | Resistance (ohm) | Against .tf |\n|---|---|---|---|---|---|---|---|"
    )
    .unwrap();
    for row in rows {
        writeln!(
            report,
            "| {} | {} | {} | {} | {} | {}{} | {:.1} | {:+.2} % |",
            row.library.short(),
            row.process.name(),
            row.cell,
            row.state.name(),
            row.vector,
            row.temperature,
            extrapolated_mark(row.temperature),
            row.resistance,
            100.0 * row.difference
        )
        .unwrap();
    }
    writeln!(report).unwrap();
}

pub fn write_floating(report: &mut String, rows: &[FloatingRow]) {
    writeln!(report, "## Disabled outputs\n").unwrap();
    if rows.is_empty() {
        writeln!(report, "No cell of this run has a three-state output.\n").unwrap();
        return;
    }
    writeln!(
        report,
        "The floating level is the output voltage where the current into a disabled output crosses zero, interpolated \
         between sweep points Vdd/40 apart. The free output is the operating point of the disabled cell with its output \
         left open, a second simulation that the job holds within Vdd/40 of the floating level. The last column is the \
         current into the pin at mid-supply.\n"
    )
    .unwrap();
    writeln!(
        report,
        "| Library | Process | Cell | Input level | Temperature (C) | Floating level (V) | Free output (V) | Current at mid-supply (A) |\n\
         |---|---|---|---|---|---|---|---|"
    )
        .unwrap();
    for row in rows {
        writeln!(
            report,
            "| {} | {} | {} | {} | {}{} | {:.3} | {:.3} | {:.3e} |",
            row.library.short(),
            row.process.name(),
            row.cell,
            row.level,
            row.temperature,
            extrapolated_mark(row.temperature),
            row.voltage,
            row.free_voltage,
            row.mid_current
        )
        .unwrap();
    }
    writeln!(report).unwrap();
}

pub fn write_libraries(report: &mut String, libraries: &[LibraryRun]) {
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
        "| Library | Corner | Cell | Related pin | Timing type | Slews | Loads | Rounds that added points | Misses left | Worst error at unseen points |\n\
         |---|---|---|---|---|---|---|---|---|---|"
    )
    .unwrap();
    for run in libraries {
        let (library, corner) = (run.library, corner_label(&run.corner));
        for cell in &run.reports {
            for arc in &cell.arcs {
                writeln!(
                    report,
                    "| {} | {corner} | {} | {} | {} | {} | {} | {} | {} | {:.0} % |",
                    library.short(),
                    cell.cell,
                    arc.related_pin,
                    arc.timing_type,
                    arc.slews,
                    arc.loads,
                    arc.rounds,
                    arc.misses.len(),
                    100.0 * arc.worst_share_of_bound
                )
                .unwrap();
            }
        }
        for out in &run.left_out {
            writeln!(report, "| {} | {corner} | {} | left out: {} | | | | | | |", library.short(), out.cell, out.reason).unwrap();
        }
    }
    writeln!(report).unwrap();

    writeln!(
        report,
        "The ngspice time of each cell-corner is given below: its NLDM decks, its pin capacitance and leakage deck, \
         and its share of its sweep deck, which serves every temperature of its process and is shared equally by the \
         cell-corners of that process in this run. The time of a deck taken from the cache is the time stored with its \
         entry.\n"
    )
    .unwrap();
    writeln!(
        report,
        "| Library | Corner | Cell | NLDM decks | Points | NLDM (s) | Pin deck (s) | Sweep share (s) | Total (s) | From cache |\n\
         |---|---|---|---|---|---|---|---|---|---|"
    )
    .unwrap();
    let mut totals = Vec::new();
    for run in libraries {
        for cell in &run.reports {
            let points: usize = cell.nldm_runs.iter().map(|r| r.points).sum();
            let nldm: f64 = cell.nldm_runs.iter().map(|r| r.ngspice_seconds).sum();
            let cached = cell.nldm_runs.iter().filter(|r| r.from_cache).count();
            let total = nldm + cell.pin_seconds + cell.sweep_seconds;
            totals.push(total);
            writeln!(
                report,
                "| {} | {} | {} | {} | {points} | {nldm:.1} | {:.1} | {:.1} | {total:.1} | {cached} |",
                run.library.short(),
                corner_label(&run.corner),
                cell.cell,
                cell.nldm_runs.len(),
                cell.pin_seconds,
                cell.sweep_seconds
            )
            .unwrap();
        }
    }
    if !totals.is_empty() {
        let mean = totals.iter().sum::<f64>() / totals.len() as f64;
        writeln!(report, "\nThe mean over {} cell-corners is {mean:.1} s of ngspice.", totals.len()).unwrap();
    }
    writeln!(report).unwrap();

    let ratios: Vec<String> = libraries
        .iter()
        .flat_map(|run| run.reports.iter().map(move |cell| (run, cell)))
        .flat_map(|(run, cell)| {
            cell.arcs.iter().filter(|arc| !arc.disable_hand_ratios.is_empty()).map(move |arc| {
                let shown: Vec<String> = arc.disable_hand_ratios.iter().map(|r| format!("{r:.3}")).collect();
                format!("| {} | {} | {} | {} | {} |", run.library.short(), corner_label(&run.corner), cell.cell, arc.related_pin, shown.join(", "))
            })
        })
        .collect();
    if !ratios.is_empty() {
        writeln!(
            report,
            "Disable delays are measured into a 10 kohm resistor to the opposite rail, to a move of 10 % of the supply \
             from the enabled level. Between the two heaviest loads at the lightest slew, the delay step over the \
             resistor's own charging of the added load (a hand figure) is given below for the 0 to Z and 1 to Z edges; \
             the job fails past a factor of 1.25 either way.\n"
        )
        .unwrap();
        writeln!(report, "| Library | Corner | Cell | Related pin | Step over hand figure (0 to Z, 1 to Z) |\n|---|---|---|---|---|").unwrap();
        for line in ratios {
            writeln!(report, "{line}").unwrap();
        }
        writeln!(report).unwrap();
    }
    write_enable_spreads(report, libraries);
}

/// An enable arc's widest move of its delay when the bus has just turned
/// around instead of being held from the operating point.
pub fn write_enable_spreads(report: &mut String, libraries: &[LibraryRun]) {
    let mut rows = Vec::new();
    for run in libraries {
        for cell in &run.reports {
            for arc in &cell.arcs {
                let Some(spread) = &arc.enable_spread else { continue };
                rows.push(format!(
                    "| {} | {} | {} | {} | {} | {:.1} | {:.2} | {:.1} | {:.1} | {:+.1} | {:.0} % |",
                    run.library.short(),
                    corner_label(&run.corner),
                    cell.cell,
                    arc.related_pin,
                    spread.output_edge.name(),
                    1e12 * spread.slew,
                    1e15 * spread.load,
                    1e12 * spread.held,
                    1e12 * spread.turnaround,
                    1e12 * spread.moved(),
                    100.0 * spread.share_of_bound()
                ));
            }
        }
    }
    if rows.is_empty() {
        return;
    }
    writeln!(
        report,
        "An enable edge is measured from an output held at the opposite rail from the operating point by another \
         driver on the bus, which lets it go as the enable ramp starts. The enable delay moves when that driver has \
         instead just switched the bus to the opposite rail and held it there for one cycle, a bus turnaround, because \
         the stack node of the output stage is left in another state. The widest move of each enable arc over both \
         output edges at the four corners of its index is given below, turnaround less held, with its share of the 5 % \
         or 2 ps timing bound of the held delay, which the table takes. The slew is the table slew.\n"
    )
    .unwrap();
    writeln!(
        report,
        "| Library | Corner | Cell | Related pin | Output edge | Slew (ps) | Load (fF) | Held (ps) | After turnaround (ps) | Spread (ps) | Share of bound |\n\
         |---|---|---|---|---|---|---|---|---|---|---|"
    )
    .unwrap();
    for row in rows {
        writeln!(report, "{row}").unwrap();
    }
    writeln!(report).unwrap();
}

/// corner name, flagged past the device models' range
fn corner_label(corner: &Corner) -> String {
    format!("{}{}", corner.name(), extrapolated_mark(corner.temp))
}

/// one written Liberty mapped by Yosys
#[derive(Clone, Debug, PartialEq)]
pub struct MappingRow {
    pub library: Library,
    pub corner: Corner,
    /// instances by full cell name
    pub cells_used: BTreeMap<String, usize>,
    pub seconds: f64,
}

pub fn write_mappings(report: &mut String, rows: &[MappingRow]) {
    writeln!(report, "## Yosys mapping\n").unwrap();
    writeln!(
        report,
        "Yosys mapped the bus slice of `tests/cases/yosys/bus_slice.v` with each Liberty written, and a SAT proof over \
         the kit's Verilog cell models found the mapped netlist equal to the source. The instances of each cell are \
         given below.\n"
    )
    .unwrap();
    writeln!(report, "| Library | Corner | Instances | Yosys (s) |\n|---|---|---|---|").unwrap();
    for row in rows {
        let prefix = row.library.prefix();
        let cells: Vec<String> =
            row.cells_used.iter().map(|(cell, count)| format!("{} {count}", cell.strip_prefix(prefix).unwrap_or(cell))).collect();
        writeln!(report, "| {} | {} | {} | {:.1} |", row.library.short(), corner_label(&row.corner), cells.join(", "), row.seconds).unwrap();
    }
    writeln!(report).unwrap();
}

/// A pending row: its key and its reason.
#[derive(Clone, Debug, PartialEq)]
pub struct MissRow {
    pub key: String,
    pub reason: String,
}

impl MissRow {
    pub fn line(&self) -> String {
        format!("{}  {}", self.key, self.reason)
    }
}

/// pending row of a cell's worst arc past the bound
pub fn unseen_point_miss(config: &str, corner: &str, cell: &CellReport) -> Result<Option<MissRow>> {
    let mut worst: Option<(&str, &str, f64)> = None;
    for arc in &cell.arcs {
        let share = arc.worst_share_of_bound;
        if !share.is_finite() || share < 0.0 {
            fail!("{} arc {}: worst error share {share} is not a measured figure", cell.cell, arc.related_pin);
        }
        if share > 1.0 && worst.is_none_or(|(_, _, w)| share > w) {
            worst = Some((&arc.related_pin, &arc.timing_type, share));
        }
    }
    Ok(worst.map(|(pin, timing_type, share)| MissRow {
        key: format!("{config}:liberty:{}/{corner}/present", cell.cell),
        reason: format!("arc {pin} ({timing_type}) misses the 5 % or 2 ps bound between grid points at {:.0} % of it", 100.0 * share),
    }))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn cell(name: &str, shares: &[(&str, f64)]) -> CellReport {
        CellReport {
            cell: name.to_string(),
            arcs: shares
                .iter()
                .map(|&(pin, share)| crate::measure::cell::ArcReport {
                    related_pin: pin.to_string(),
                    timing_type: "combinational".to_string(),
                    slews: 11,
                    loads: 14,
                    rounds: 2,
                    misses: vec![],
                    worst_share_of_bound: share,
                    disable_hand_ratios: vec![],
                    enable_spread: None,
                })
                .collect(),
            nldm_runs: vec![],
            pin_seconds: 0.0,
            sweep_seconds: 0.0,
        }
    }

    #[test]
    fn unseen_points_gate_at_the_bound() {
        let at = [cell("sky130_fd_sc_hd__inv_2", &[("A", 1.0)])];
        assert!(unseen_point_miss("ci_hd", "tt_025C_1v80", &at[0]).unwrap().is_none());
        let past = [cell("sky130_fd_sc_hd__inv_2", &[("A", 1.001)])];
        let rows: Vec<String> = unseen_point_miss("ci_hd", "tt_025C_1v80", &past[0]).unwrap().iter().map(MissRow::line).collect();
        assert_eq!(rows.len(), 1);
        assert!(rows[0].starts_with("ci_hd:liberty:sky130_fd_sc_hd__inv_2/tt_025C_1v80/present  arc A"), "{}", rows[0]);
    }

    #[test]
    fn unseen_points_gate_names_the_worst_arc_in_either_order() {
        for shares in [[("A", 1.2), ("B", 1.5)], [("B", 1.5), ("A", 1.2)]] {
            let miss = unseen_point_miss("ci_hdll", "tt_025C_1v80", &cell("sky130_fd_sc_hdll__nand2_4", &shares)).unwrap();
            let rows: Vec<String> = miss.iter().map(MissRow::line).collect();
            assert_eq!(rows.len(), 1);
            assert!(rows[0].contains("arc B") && rows[0].contains("150 %"), "{}", rows[0]);
        }
    }

    // two arcs from one pin are told apart by their timing type
    #[test]
    fn unseen_points_gate_names_the_timing_type_in_either_order() {
        for (enable, disable) in [(1.3, 1.1), (1.1, 1.3)] {
            let mut report = cell("sky130_fd_sc_hd__ebufn_2", &[("TE_B", enable), ("TE_B", disable)]);
            report.arcs[0].timing_type = "three_state_enable".to_string();
            report.arcs[1].timing_type = "three_state_disable".to_string();
            let row = unseen_point_miss("ci_hd_extremes", "ss_n40C_1v44", &report).unwrap().unwrap();
            let worst = if enable > disable { "three_state_enable" } else { "three_state_disable" };
            assert!(row.reason.starts_with(&format!("arc TE_B ({worst}) misses")), "{}", row.reason);
            assert!(row.reason.contains("130 %"), "{}", row.reason);
        }
    }

    #[test]
    fn unseen_points_gate_refuses_unmeasured_figures() {
        for share in [f64::NAN, f64::INFINITY, -0.1] {
            assert!(unseen_point_miss("ci_hd", "tt_025C_1v80", &cell("x", &[("A", share)])).is_err());
        }
    }

    // 120 + 90 points and 1.2 + 2.5 s of ngspice by hand, one deck from the cache, 4 s of pin deck and 10 s of sweeps
    #[test]
    fn nldm_decks_of_a_cell_summed() {
        use crate::measure::nldm::RoundRun;
        let mut report = cell("sky130_fd_sc_hd__inv_2", &[("A", 0.5)]);
        report.pin_seconds = 4.0;
        report.sweep_seconds = 10.0;
        report.nldm_runs = vec![
            RoundRun { round: 0, points: 120, ngspice_seconds: 1.2, from_cache: false },
            RoundRun { round: 1, points: 90, ngspice_seconds: 2.5, from_cache: true },
        ];
        let run = LibraryRun {
            library: Library::Hd,
            corner: Corner { library: Library::Hd, process: Process::Ff, vdd: 1.95, temp: 150.0 },
            path: PathBuf::from("build/lib/hd/x.lib"),
            left_out: vec![LeftOut { cell: "sky130_fd_sc_hd__nand2_4".to_string(), reason: "arc B at 104 %".to_string() }],
            reports: vec![report],
        };
        let mut text = String::new();
        write_libraries(&mut text, &[run]);
        let corner = "ff_150C_1v95 (extrapolated)";
        assert!(text.contains(&format!("| hd | {corner} | sky130_fd_sc_hd__inv_2 | 2 | 210 | 3.7 | 4.0 | 10.0 | 17.7 | 1 |")), "{text}");
        assert!(text.contains("The mean over 1 cell-corners is 17.7 s of ngspice."), "{text}");
        assert!(text.contains(&format!("| hd | {corner} | sky130_fd_sc_hd__nand2_4 | left out: arc B at 104 % |")), "{text}");
        assert!(text.contains(&format!("| hd | {corner} | sky130_fd_sc_hd__inv_2 | A | combinational | 11 | 14 | 2 | 0 | 50 % |")), "{text}");
        assert!(text.contains("the time stored with its entry."), "{text}");
        assert!(!text.contains("Disable delays"), "{text}");
    }

    // one enable arc 6.4 ps faster after a turnaround than held, at 1500 ps and 3.25 fF, and a disable arc without
    #[test]
    fn enable_spread_row_by_hand() {
        use crate::measure::bench::Edge;
        use crate::measure::nldm::Spread;
        let mut report = cell("sky130_fd_sc_hd__ebufn_2", &[("TE_B", 0.4), ("TE_B", 0.3)]);
        report.arcs[0].timing_type = "three_state_enable".to_string();
        report.arcs[1].timing_type = "three_state_disable".to_string();
        let spread = Spread { output_edge: Edge::Rise, slew: 1.5e-9, load: 3.2537e-15, turnaround: 15.6e-12, held: 22.0e-12 };
        report.arcs[0].enable_spread = Some(spread);
        let run = LibraryRun {
            library: Library::Hd,
            corner: Corner { library: Library::Hd, process: Process::Tt, vdd: 1.8, temp: 150.0 },
            path: PathBuf::from("build/lib/hd/x.lib"),
            left_out: vec![],
            reports: vec![report.clone()],
        };
        let mut text = String::new();
        write_enable_spreads(&mut text, &[run.clone()]);
        assert!(text.starts_with("An enable edge is measured from an output held at the opposite rail"), "{text}");
        let row = "| hd | tt_150C_1v80 (extrapolated) | sky130_fd_sc_hd__ebufn_2 | TE_B | rise | 1500.0 | 3.25 | 22.0 | 15.6 | -6.4 | 320 % |\n";
        assert!(text.contains(row), "{text}");
        assert_eq!(text.matches("| hd |").count(), 1, "{text}");
        // a turnaround that is slower gives a positive spread, on the bound of the held delay
        let mut slower = run.clone();
        slower.reports[0].arcs[0].enable_spread = Some(Spread { held: 689e-12, turnaround: 700e-12, ..spread });
        let mut text = String::new();
        write_enable_spreads(&mut text, &[slower]);
        assert!(text.contains("| 689.0 | 700.0 | +11.0 | 32 % |"), "{text}");
        // the libraries section carries the table, and a run without enable arcs has none
        let mut libraries = String::new();
        write_libraries(&mut libraries, &[run.clone()]);
        assert!(libraries.contains(row), "{libraries}");
        let mut none = run;
        none.reports[0].arcs[0].enable_spread = None;
        let mut text = String::new();
        write_enable_spreads(&mut text, &[none]);
        assert_eq!(text, "");
    }

    #[test]
    fn floating_levels_by_cell_level_and_temperature() {
        let row = |level: &str, temperature: f64, voltage: f64, mid_current: f64| FloatingRow {
            library: Library::Hd,
            process: Process::Tt,
            cell: "ebufn_2".to_string(),
            level: level.to_string(),
            temperature,
            voltage,
            free_voltage: voltage + 0.0021,
            mid_current,
        };
        let mut text = String::new();
        write_floating(&mut text, &[row("A=0", 25.0, 0.43397, 1.2449e-13), row("A=1", 150.0, 1.78274, -1.38774e-10)]);
        assert!(text.starts_with("## Disabled outputs\n\nThe floating level is"), "{text}");
        assert!(text.contains("| hd | tt | ebufn_2 | A=0 | 25 | 0.434 | 0.436 | 1.245e-13 |\n"), "{text}");
        assert!(text.contains("| hd | tt | ebufn_2 | A=1 | 150 (extrapolated) | 1.783 | 1.785 | -1.388e-10 |\n"), "{text}");

        let mut none = String::new();
        write_floating(&mut none, &[]);
        assert_eq!(none, "## Disabled outputs\n\nNo cell of this run has a three-state output.\n\n");
    }
}
