// ---------------------------------------------------------------------------
// report.rs              Run report section of the holding playback
// ---------------------------------------------------------------------------

use std::fmt::Write as _;

use crate::playback::lumped::{AGGRESSOR_LOAD, COUPLINGS, VICTIM_LOAD};
use crate::playback::run::{Judgement, Played};
use crate::playback::{AGGRESSOR_CELL, EDGE_RAMP, GLITCH_BOUND, HOLDING_SHARE};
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
