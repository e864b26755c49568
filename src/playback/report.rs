// ---------------------------------------------------------------------------
// report.rs              Run report sections of the holding and ramp playbacks
// ---------------------------------------------------------------------------

use std::fmt::Write as _;

use crate::playback::lumped::{AGGRESSOR_LOAD, COUPLINGS, VICTIM_LOAD};
use crate::playback::ramp::{PlayedRamp, RampJudgement, DELAY_FLOOR, DELAY_SHARE};
use crate::playback::run::{Judgement, Played};
use crate::playback::{AGGRESSOR_CELL, EDGE_RAMP, GLITCH_BOUND, HOLDING_SHARE};
use crate::measure::grid::Axis;
use crate::fit::ramp_grid::{CellGrids, RAMP_AXIS_POINTS, RAMP_ROUNDS, RAMP_TOLERANCE};
use crate::measure::sweep::{VT_LOADS, VT_SLEW_COUNT};
use crate::report::run::extrapolated_mark;

/// one playback row: worst table and linear errors, bound and share
pub fn write_holding_playback(report: &mut String, played: &[Played], judgement: &Judgement) {
    writeln!(report, "## Holding playback\n").unwrap();
    if played.is_empty() {
        writeln!(report, "No holding model was played back in this run.\n").unwrap();
        return;
    }
    writeln!(
        report,
        "Each holding model is played back against its transistor-level cell, held by the same vector, under the \
         library's transistor-level {AGGRESSOR_CELL} switching with a {:.0} ps input ramp into {:.0} fF, once rising and once \
         falling, through coupling capacitances of {} fF into a {:.0} fF victim load. The error is the model's peak \
         voltage less the transistor's, worst over the {} benches of a held state; a disabled state floats, and its \
         ladder stops where charge sharing alone would take it off its I-V table; the linear column puts the holding resistance in place of \
         the I-V table, with the same charge. The bound is the specification's {:.0} mV; the share is the design's {:.0} mV \
         for the holding model. A model past the bound at a corner is left out of that corner's subcircuit file. The charge \
         follows the output capacitance over its span, out to the last positive figure each side of the rails, and is \
         flat past it.\n",
        1e12 * EDGE_RAMP,
        1e15 * AGGRESSOR_LOAD,
        COUPLINGS.iter().map(|c| format!("{}", 1e15 * c)).collect::<Vec<_>>().join(", "),
        1e15 * VICTIM_LOAD,
        2 * COUPLINGS.len(),
        1e3 * GLITCH_BOUND,
        1e3 * HOLDING_SHARE,
    )
    .unwrap();
    writeln!(
        report,
        "| Library | Corner | Cell | State | Glitch range (mV) | Charge span (V) | Worst error (mV) | At | Linear worst (mV) | Bound | Share |\n|---|---|---|---|---|---|---|---|---|---|---|"
    )
    .unwrap();
    for p in played {
        let (low, high) = p.playback.glitch_range();
        let (worst, at, bound, share) = match p.playback.worst() {
            Ok(point) => {
                let error = point.table_error();
                let bound = if error.abs() <= GLITCH_BOUND {
                    "met"
                } else if judgement.left_out.contains(&p.miss_key()) {
                    if p.corner.is_some() {
                        "missed, left out"
                    } else {
                        "missed, listed"
                    }
                } else {
                    "missed"
                };
                let share = if error.abs() <= HOLDING_SHARE { "met" } else { "missed" };
                (format!("{:+.2}", 1e3 * error), format!("{} {:.2} fF", point.edge.name(), 1e15 * point.coupling), bound, share)
            }
            Err(_) => ("none".to_string(), "none".to_string(), "not judged", "not judged"),
        };
        let linear = match p.playback.worst_linear() {
            Ok(Some(error)) => format!("{:+.2}", 1e3 * error),
            _ => "none".to_string(),
        };
        writeln!(
            report,
            "| {} | {}{} | {} | {} | {:.0} to {:.0} | {:.3} to {:.3} | {worst} | {at} | {linear} | {bound} | {share} |",
            p.library.short(),
            p.place,
            extrapolated_mark(p.model.temperature),
            p.cell,
            p.model.label(),
            1e3 * low,
            1e3 * high,
            p.model.charge_span.0,
            p.model.charge_span.1
        )
        .unwrap();
    }
    writeln!(report).unwrap();
}

/// Worst ramp delay error of each library, cell, arc and edge over the
/// corners played, with the count of models played and within the bound.
pub fn write_ramp_playback(report: &mut String, played: &[PlayedRamp], judgement: &RampJudgement) {
    writeln!(report, "## Ramp playback\n").unwrap();
    if played.is_empty() {
        writeln!(report, "No ramp model was played back in this run.\n").unwrap();
        return;
    }
    let points = played.iter().map(|p| p.playback.points.len()).max().unwrap_or(0);
    writeln!(
        report,
        "Each ramp model is played back at up to {points} points of load and input slew that neither its fit nor its grid refinement \
         read: the geometric middle of every load interval of its refined grid, at each slew of the grid and at the geometric \
         middle of every slew interval, so that every cell of the grid is played at its centre and along both of its load \
         edges. The reference is the transistor-level cell driven as in the V-t sweep, with the related \
         input a straight ramp whose 20 to 80 % time is the table slew under the library's slew convention, into a lumped \
         capacitor. The model is the written ramp subcircuit with td at the input's 50 % crossing, into the same capacitor. \
         The delay runs from the input's 50 % crossing to the output's, and the error is the model's delay less the \
         reference's. The bound is the specification's {:.0} % of the reference delay or {:.0} ps, whichever is larger, \
         at each point, and the worst error below is the one furthest past its own bound or nearest it. A model past the \
         bound at a kit corner is left out of that corner's subcircuit file.\n",
        100.0 * DELAY_SHARE,
        1e12 * DELAY_FLOOR,
    )
    .unwrap();
    let within = played.iter().filter(|p| p.playback.passes().unwrap_or(false)).count();
    writeln!(report, "Within the bound: {within} of the {} ramp models played.\n", played.len()).unwrap();
    let listed = |at_corner: bool| -> Vec<String> {
        played.iter().filter(|p| p.corner.is_some() == at_corner && judgement.left_out.contains(&p.miss_key())).map(PlayedRamp::miss_key).collect()
    };
    let (left_out, between) = (listed(true), listed(false));
    if !left_out.is_empty() {
        writeln!(report, "Left out of their corners' subcircuit files, with their rows: {}.\n", left_out.join(", ")).unwrap();
    }
    if !between.is_empty() {
        writeln!(report, "Missed between grid temperatures, in no file, with their rows: {}.\n", between.join(", ")).unwrap();
    }
    writeln!(
        report,
        "| Library | Cell | Arc | Edge | Worst error (ps) | Of reference (%) | Corner | Load (fF) | Slew (ps) | Played | Within |\n\
         |---|---|---|---|---|---|---|---|---|---|---|"
    )
    .unwrap();
    let mut groups: Vec<Vec<&PlayedRamp>> = Vec::new();
    for p in played {
        let same = |q: &&PlayedRamp| q.library == p.library && q.cell == p.cell && q.model.related_pin == p.model.related_pin && q.model.edge == p.model.edge;
        match groups.iter_mut().find(|g| same(&g[0])) {
            Some(group) => group.push(p),
            None => groups.push(vec![p]),
        }
    }
    for group in groups {
        let first = group[0];
        let arc = format!("{} to {}", first.model.related_pin, first.model.pin);
        let mut worst: Option<(&PlayedRamp, crate::playback::ramp::RampPoint)> = None;
        let mut judged = true;
        for p in &group {
            match p.playback.worst() {
                Ok(point) if worst.as_ref().is_none_or(|(_, w)| point.share() > w.share()) => worst = Some((p, *point)),
                Ok(_) => {}
                Err(_) => judged = false,
            }
        }
        let within = group.iter().filter(|p| p.playback.passes().unwrap_or(false)).count();
        let (error, share, at, load, slew) = match (judged, worst) {
            (true, Some((p, point))) => (
                format!("{:+.2}", 1e12 * point.error()),
                format!("{:+.2}", 100.0 * point.error() / point.reference.abs()),
                format!("{}{}", p.place, extrapolated_mark(p.model.temperature)),
                format!("{:.1}", 1e15 * point.load),
                format!("{:.1}", 1e12 * point.slew),
            ),
            _ => ["not judged"; 5].map(str::to_string).into(),
        };
        writeln!(
            report,
            "| {} | {} | {arc} | {} | {error} | {share} | {at} | {load} | {slew} | {} | {within} |",
            first.library.short(),
            first.cell,
            first.model.edge.name(),
            group.len()
        )
        .unwrap();
    }
    writeln!(report).unwrap();
}

/// One row an arc and output edge: its grid's growth, and the last round.
pub fn write_ramp_grids(report: &mut String, cells: &[CellGrids]) {
    writeln!(report, "## Ramp grid refinement\n").unwrap();
    if cells.is_empty() {
        writeln!(report, "No ramp grid was refined in this run.\n").unwrap();
        return;
    }
    let (decks, seconds): (usize, f64) = cells.iter().fold((0, 0.0), |(d, s), c| (d + c.decks, s + c.ngspice_seconds));
    let read: usize = cells.iter().flat_map(|c| &c.grids).map(|g| g.read.len()).sum();
    writeln!(
        report,
        "The V-t grid of each arc and output edge starts at the sweep's {} loads and {} slews. Each round runs the cell \
         directly at a third and two thirds (geometric) of every interval of both axes, along every grid line of the other \
         axis, at every temperature of the process, and compares the delay of the ramp taken there with the direct 50 % \
         crossing. An interval whose worst point is off by more than {:.1} % or {:.0} ps, whichever is larger (half the timing \
         bound), gains both thirds, the worst first, while its axis holds at most {RAMP_AXIS_POINTS} points, for at most {RAMP_ROUNDS} rounds. \
         The acceptance (section Ramp playback) plays the middles of the final intervals, which no round reads. The \
         rounds read {read} points in {decks} decks, which took {seconds:.1} s of ngspice when they ran. The worst share \
         is that of the last round run, of half the bound; a grid whose adding rounds equal its rounds grew in its last round, and its new intervals were \
         judged by the acceptance alone.\n",
        VT_LOADS.len(),
        VT_SLEW_COUNT,
        100.0 * RAMP_TOLERANCE.relative,
        1e12 * RAMP_TOLERANCE.absolute,
    )
    .unwrap();
    let grown = cells.iter().flat_map(|c| &c.grids).filter(|g| g.growing_rounds > 0).count();
    let total = cells.iter().map(|c| c.grids.len()).sum::<usize>();
    writeln!(report, "Grids grown: {grown} of {total}.\n").unwrap();
    writeln!(
        report,
        "| Cell | Arc | Edge | Loads | Slews | Loads added (fF) | Slews added (ps) | Rounds | Adding | Worst share | Misses left |\n\
         |---|---|---|---|---|---|---|---|---|---|---|"
    )
    .unwrap();
    let added = |axis: &[f64], first: &[f64], scale: f64| -> String {
        let new: Vec<String> = axis.iter().filter(|v| !first.iter().any(|f| f == *v)).map(|v| format!("{:.1}", scale * v)).collect();
        if new.is_empty() { "none".to_string() } else { new.join(", ") }
    };
    for cell in cells {
        for g in &cell.grids {
            let left = if g.left.is_empty() {
                "none".to_string()
            } else {
                g.left.iter().map(|m| format!("{} {:.3e} to {:.3e} ({:.2})", if m.axis == Axis::Load { "load" } else { "slew" }, m.low, m.high, m.ratio)).collect::<Vec<_>>().join("; ")
            };
            writeln!(
                report,
                "| {} | {} | {} | {} | {} | {} | {} | {} | {} | {:.2} | {left} |",
                cell.label,
                g.related_pin,
                g.edge.name(),
                g.loads.len(),
                g.slews.len(),
                added(&g.loads, &g.first_loads, 1e15),
                added(&g.slews, &g.first_slews, 1e12),
                g.rounds,
                g.growing_rounds,
                g.worst
            )
            .unwrap();
        }
    }
    writeln!(report).unwrap();
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::fit::thevenin::{RampModel, RampTable};
    use crate::kit::corner::Library;
    use crate::measure::bench::Edge;
    use crate::fit::ramp_grid::{IntervalMiss, RampGrid};
    use crate::playback::ramp::{RampPlayback, RampPoint};
    use crate::table::Table2;

    fn played(corner: &str, load: f64, reference: f64, model: f64) -> PlayedRamp {
        let table = Table2::new(vec![5e-15, 20e-15], vec![10e-12, 20e-12], vec![vec![1.0, 2.0], vec![3.0, 4.0]]).unwrap();
        let ramp = RampModel {
            cell: "sky130_fd_sc_hd__inv_2".to_string(),
            pin: "Y".to_string(),
            related_pin: "A".to_string(),
            edge: Edge::Fall,
            temperature: 25.0,
            vdd: 1.8,
            table: RampTable { t0: table.clone(), dt: table.clone(), r_th: table.clone(), rms: table },
        };
        let point = RampPoint { load, slew: 15e-12, reference, model };
        PlayedRamp {
            library: Library::Hd,
            place: corner.to_string(),
            corner: Some(corner.to_string()),
            cell: "inv_2".to_string(),
            model: ramp,
            playback: RampPlayback { label: "test".to_string(), points: vec![point] },
        }
    }

    #[test]
    fn ramp_section_gives_the_worst_corner_in_both_orders() {
        let a = played("tt_025C_1v80", 10e-15, 100e-12, 103e-12);
        let b = played("ss_n40C_1v44", 12e-15, 300e-12, 284e-12);
        for pair in [[a.clone(), b.clone()], [b, a]] {
            let mut report = String::new();
            let judgement = RampJudgement { left_out: vec!["swank:ramp:hd/ss_n40C_1v44/inv_2/A_fall".to_string()], ..Default::default() };
            write_ramp_playback(&mut report, &pair, &judgement);
            assert!(report.contains("| hd | inv_2 | A to Y | fall | -16.00 | -5.33 | ss_n40C_1v44 | 12.0 | 15.0 | 2 | 1 |\n"), "{report}");
            assert!(report.contains("Within the bound: 1 of the 2 ramp models played."), "{report}");
            assert!(report.contains("Left out of their corners' subcircuit files, with their rows: swank:ramp:hd/ss_n40C_1v44/inv_2/A_fall."), "{report}");
        }
    }

    fn grid(related_pin: &str, edge: Edge, loads: &[f64], slews: &[f64], rounds: [usize; 2], worst: f64, read: usize) -> RampGrid {
        RampGrid {
            related_pin: related_pin.to_string(),
            edge,
            first_loads: vec![1e-15, 4e-15, 16e-15],
            first_slews: vec![10e-12, 40e-12, 160e-12],
            loads: loads.to_vec(),
            slews: slews.to_vec(),
            rounds: rounds[0],
            growing_rounds: rounds[1],
            worst,
            left: Vec::new(),
            read: vec![(2e-15, 20e-12); read],
        }
    }

    #[test]
    fn ramp_grid_section_gives_a_row_a_grid_in_both_orders_or_says_none() {
        let (loads, slews) = ([1e-15, 4e-15, 16e-15], [10e-12, 40e-12, 160e-12]);
        let load_miss = |low: f64, high: f64, ratio: f64| IntervalMiss { axis: Axis::Load, low, high, ratio };
        let inverter = CellGrids {
            label: "hd tt inv_2".to_string(),
            grids: vec![
                RampGrid { left: vec![load_miss(4e-15, 16e-15, 1.234)], ..grid("A", Edge::Rise, &[1e-15, 1.5874e-15, 2.5198e-15, 4e-15, 16e-15], &slews, [2, 1], 0.876, 4) },
                grid("A", Edge::Fall, &loads, &slews, [1, 0], 0.5, 2),
            ],
            decks: 3,
            ngspice_seconds: 1.2,
        };
        let slew_miss = IntervalMiss { axis: Axis::Slew, low: 10e-12, high: 20e-12, ratio: 1.5 };
        let nand = CellGrids {
            label: "hdll ss nand2_1".to_string(),
            grids: vec![RampGrid { left: vec![slew_miss, load_miss(1e-15, 4e-15, 1.104)], ..grid("B", Edge::Fall, &loads, &[10e-12, 20e-12, 40e-12, 80e-12, 160e-12], [3, 3], 1.5, 5) }],
            decks: 2,
            ngspice_seconds: 3.4,
        };
        let rows = [
            "| hd tt inv_2 | A | rise | 5 | 3 | 1.6, 2.5 | none | 2 | 1 | 0.88 | load 4.000e-15 to 1.600e-14 (1.23) |\n",
            "| hd tt inv_2 | A | fall | 3 | 3 | none | none | 1 | 0 | 0.50 | none |\n",
            "| hdll ss nand2_1 | B | fall | 3 | 5 | none | 20.0, 80.0 | 3 | 3 | 1.50 | slew 1.000e-11 to 2.000e-11 (1.50); load 1.000e-15 to 4.000e-15 (1.10) |\n",
        ];
        for (pair, inverter_first) in [([inverter.clone(), nand.clone()], true), ([nand, inverter], false)] {
            let mut report = String::new();
            write_ramp_grids(&mut report, &pair);
            for row in rows {
                assert_eq!(report.matches(row).count(), 1, "{row} in\n{report}");
            }
            assert_eq!(report.lines().filter(|line| line.starts_with("| h")).count(), 3, "{report}");
            let (inverter_at, nand_at) = (report.find(rows[0]).unwrap(), report.find(rows[2]).unwrap());
            assert_eq!(inverter_at < nand_at, inverter_first, "{report}");
            assert!(report.contains("read 11 points in 5 decks, which took 4.6 s of ngspice when they ran"), "{report}");
            assert!(report.contains("Grids grown: 2 of 3.\n"), "{report}");
        }
        let mut report = String::new();
        write_ramp_grids(&mut report, &[]);
        assert_eq!(report, "## Ramp grid refinement\n\nNo ramp grid was refined in this run.\n\n");
    }
}
