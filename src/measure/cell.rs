// ---------------------------------------------------------------------------
// cell.rs                One cell at one corner: job and measurement
// ---------------------------------------------------------------------------

use crate::kit::cells::{cell_spec, Arc, ArcKind, CellSpec};
use crate::kit::corner::Corner;
use crate::kit::library::KitLibrary;
use crate::measure::bench::{ArcSpec, Bench, Edge};
use crate::measure::grid::Miss;
use crate::measure::nldm::{characterise_nldm, ArcTables, CellJob, RoundRun, Spread};
use crate::measure::pins::{characterise_pins, PinCapacitance};
use crate::spice::runner::Runner;
use crate::{fail, Result};

/// how one arc went
#[derive(Clone, Debug, PartialEq)]
pub struct ArcReport {
    pub related_pin: String,
    pub timing_type: String,
    pub slews: usize,
    pub loads: usize,
    /// rounds that added points
    pub rounds: usize,
    pub misses: Vec<Miss>,
    /// worst error over full bound
    pub worst_share_of_bound: f64,
    /// disable delay steps over the hand figure
    pub disable_hand_ratios: Vec<f64>,
    /// an enable arc's widest spread to a bus turnaround
    pub enable_spread: Option<Spread>,
}

/// how one cell went
#[derive(Clone, Debug, PartialEq)]
pub struct CellReport {
    pub cell: String,
    pub arcs: Vec<ArcReport>,
    pub nldm_runs: Vec<RoundRun>,
    /// pin capacitance and leakage deck
    pub pin_seconds: f64,
    /// the cell's sweep deck, set where the job runs it
    pub sweep_seconds: f64,
}

/// one cell at one corner
#[derive(Clone, Debug, PartialEq)]
pub struct CellMeasurement {
    pub tables: Vec<ArcTables>,
    pub capacitances: Vec<PinCapacitance>,
    /// `when` and supply power, W
    pub leakage: Vec<(String, f64)>,
    pub report: CellReport,
}

/// NLDM rounds in order, pin capacitance and leakage beside them
pub fn measure_cell(runner: &Runner, job: &CellJob) -> Result<CellMeasurement> {
    let (nldm, pins) = std::thread::scope(|scope| {
        let pins = scope.spawn(|| characterise_pins(runner, job));
        let nldm = characterise_nldm(runner, job);
        let pins = pins.join().unwrap_or_else(|_| Err(crate::Error::new("pin decks panicked")));
        (nldm, pins)
    });
    let (tables, runs) = nldm?;
    let pins = pins?;
    let (capacitances, leakage, pin_seconds) = (pins.capacitances, pins.leakage, pins.ngspice_seconds);

    let mut report = CellReport { cell: job.bench.cell_name.clone(), arcs: Vec::new(), nldm_runs: runs, pin_seconds, sweep_seconds: 0.0 };
    for (spec, table) in job.arcs.iter().zip(&tables) {
        report.arcs.push(ArcReport {
            related_pin: spec.related_pin.clone(),
            timing_type: spec.kind.timing_type().to_string(),
            slews: table.cell_rise.x.len(),
            loads: table.cell_rise.y.len(),
            rounds: table.rounds,
            misses: table.misses.clone(),
            // the refinement measures against half the bound
            worst_share_of_bound: table.worst_midpoint / 2.0,
            disable_hand_ratios: table.disable_hand_ratios.clone(),
            enable_spread: table.enable_spread,
        });
    }
    Ok(CellMeasurement { tables, capacitances, leakage, report })
}

/// The related edge of a three-state arc: the one that ends the three-state
/// condition enables, the other disables; both output edges must agree.
pub fn three_state_edge(spec: &CellSpec, arc: &Arc) -> Result<Edge> {
    let mut edges = Vec::new();
    for rises in [true, false] {
        let mut vector = arc.sides(rises).clone();
        vector.push((arc.related_pin.clone(), true));
        let off_when_high = spec.output_of(&vector)?.is_none();
        vector.last_mut().expect("pushed above").1 = false;
        let off_when_low = spec.output_of(&vector)?.is_none();
        if off_when_high == off_when_low {
            fail!("{}: {} does not switch the output between driven and three-state", spec.name, arc.related_pin);
        }
        let enabling = if off_when_high { Edge::Fall } else { Edge::Rise };
        edges.push(match arc.kind {
            ArcKind::ThreeStateEnable => enabling,
            ArcKind::ThreeStateDisable => enabling.opposite(),
            ArcKind::Combinational => fail!("{}: arc from {} is not a three-state arc", spec.name, arc.related_pin),
        });
    }
    if edges[0] != edges[1] {
        fail!("{}: the {} arc from {} needs another edge for each output edge", spec.name, arc.kind.timing_type(), arc.related_pin);
    }
    Ok(edges[0])
}

/// The kit index comes from the kit's Liberty file of this corner, or of the
/// process's header corner where the kit ships none; only the index is read.
pub fn cell_job(kit: &KitLibrary, corner: &Corner, cell_short: &str) -> Result<(CellJob, CellSpec)> {
    let spec = cell_spec(cell_short)?;
    let library = corner.library;
    if library != kit.library {
        fail!("{cell_short} at {}: kit inputs of {} given for a {} corner", corner.name(), kit.library.short(), library.short());
    }
    let header = kit.header(corner.process)?;
    let netlist = kit.netlist(cell_short)?;
    let cell_name = library.cell_name(cell_short);

    let mut arcs = Vec::new();
    let mut kit_index = Vec::new();
    for arc in &spec.arcs {
        let (related_edge, timing_type) = match arc.kind {
            ArcKind::Combinational => (None, None),
            kind => (Some(three_state_edge(&spec, arc)?), Some(kind.timing_type())),
        };
        arcs.push(ArcSpec {
            related_pin: arc.related_pin.clone(),
            side_inputs: arc.side_inputs.clone(),
            fall_side_inputs: arc.fall_side_inputs.clone(),
            timing_sense: arc.timing_sense,
            kind: arc.kind,
            related_edge,
        });
        let index = kit.arc_index(corner, cell_short, &arc.related_pin, timing_type)?;
        kit_index.push((index.slews.clone(), index.loads.clone()));
    }

    let bench = Bench {
        cell_name,
        netlist: netlist.to_spice(),
        ports: netlist.ports.clone(),
        inputs: spec.inputs.clone(),
        output: spec.output.clone(),
        vdd: corner.vdd,
        slew_lower_pct: header.thresholds.slew_lower_threshold_pct_rise,
        slew_upper_pct: header.thresholds.slew_upper_threshold_pct_rise,
    };
    let job = CellJob {
        library: library.short().to_string(),
        corner: corner.name(),
        models: kit.models(corner.process)?.lines.clone(),
        includes: kit.models(corner.process)?.files.clone(),
        temperature: corner.temp,
        bench,
        arcs,
        kit_index,
        slew: header.slew()?,
    };
    Ok((job, spec))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn three_state_edges_from_the_condition() {
        let spec = cell_spec("ebufn_2").unwrap();
        assert_eq!(three_state_edge(&spec, &spec.arcs[1]).unwrap(), Edge::Fall);
        assert_eq!(three_state_edge(&spec, &spec.arcs[2]).unwrap(), Edge::Rise);
        // a condition active low turns both round
        let mut low = spec.clone();
        low.three_state = Some("(!TE_B)".to_string());
        assert_eq!(three_state_edge(&low, &low.arcs[1]).unwrap(), Edge::Rise);
        assert_eq!(three_state_edge(&low, &low.arcs[2]).unwrap(), Edge::Fall);
        // A does not three-state the output, and a combinational arc has no such edge
        let mut from_a = spec.arcs[1].clone();
        from_a.related_pin = "A".to_string();
        from_a.side_inputs = vec![("TE_B".to_string(), false)];
        from_a.fall_side_inputs = Some(vec![("TE_B".to_string(), false)]);
        let error = three_state_edge(&spec, &from_a).unwrap_err();
        assert!(error.message.contains("A does not switch the output between driven and three-state"), "{error}");
        assert!(three_state_edge(&spec, &spec.arcs[0]).is_err());
        // a garbled condition fails
        let mut garbled = spec.clone();
        garbled.three_state = Some("(TE_B".to_string());
        assert!(three_state_edge(&garbled, &garbled.arcs[1]).is_err());
    }
}
