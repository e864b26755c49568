// ---------------------------------------------------------------------------
// cell.rs                One cell at one corner: job and measurement
// ---------------------------------------------------------------------------

use crate::kit::cells::{cell_spec, ArcKind, CellSpec};
use crate::kit::corner::Corner;
use crate::kit::header::LibertyHeader;
use crate::kit::netlist::load_cell;
use crate::kit::{read_arc_index, Kit};
use crate::measure::bench::{ArcSpec, Bench};
use crate::measure::grid::Miss;
use crate::measure::nldm::{characterise_nldm, ArcTables, CellJob, RoundRun};
use crate::measure::pins::{characterise_leakage, characterise_pincap, PinCapacitance};
use crate::spice::runner::Runner;
use crate::{fail, Result};

/// how one arc went
#[derive(Clone, Debug, PartialEq)]
pub struct ArcReport {
    pub related_pin: String,
    pub slews: usize,
    pub loads: usize,
    /// rounds that added points
    pub rounds: usize,
    pub misses: Vec<Miss>,
    /// worst error over full bound
    pub worst_share_of_bound: f64,
}

/// how one cell went
#[derive(Clone, Debug, PartialEq)]
pub struct CellReport {
    pub cell: String,
    pub arcs: Vec<ArcReport>,
    pub nldm_runs: Vec<RoundRun>,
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

pub fn measure_cell(runner: &Runner, job: &CellJob) -> Result<CellMeasurement> {
    let (tables, runs) = characterise_nldm(runner, job)?;
    let capacitances = characterise_pincap(runner, job)?;
    let leakage = characterise_leakage(runner, job)?;

    let mut report = CellReport { cell: job.bench.cell_name.clone(), arcs: Vec::new(), nldm_runs: runs };
    for (spec, table) in job.arcs.iter().zip(&tables) {
        report.arcs.push(ArcReport {
            related_pin: spec.related_pin.clone(),
            slews: table.cell_rise.x.len(),
            loads: table.cell_rise.y.len(),
            rounds: table.rounds,
            misses: table.misses.clone(),
            // the refinement measures against half the bound
            worst_share_of_bound: table.worst_midpoint / 2.0,
        });
    }
    Ok(CellMeasurement { tables, capacitances, leakage, report })
}

/// The kit index comes from the kit's Liberty file of this corner, or of the
/// process's header corner where the kit ships none; only the index is read.
pub fn cell_job(kit: &Kit, corner: &Corner, header: &LibertyHeader, cell_short: &str) -> Result<(CellJob, CellSpec)> {
    let spec = cell_spec(cell_short)?;
    let library = corner.library;
    let netlist = load_cell(kit, library, cell_short)?;
    let cell_name = library.cell_name(cell_short);
    let index_file = kit
        .shipped_liberty(corner)
        .unwrap_or_else(|| kit.liberty_path(library, corner.process.header_corner()));

    let mut arcs = Vec::new();
    let mut kit_index = Vec::new();
    for arc in &spec.arcs {
        if arc.kind != ArcKind::Combinational {
            fail!("{cell_name}: {} arcs from {} are not characterised here", arc.kind.timing_type(), arc.related_pin);
        }
        arcs.push(ArcSpec {
            related_pin: arc.related_pin.clone(),
            side_inputs: arc.side_inputs.clone(),
            timing_sense: arc.timing_sense,
        });
        let index = read_arc_index(&index_file, &cell_name, &spec.output, &arc.related_pin)?;
        kit_index.push((index.slews, index.loads));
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
        process: corner.process.name().to_string(),
        model_library: kit.model_library(),
        includes: kit.model_files(corner.process)?,
        temperature: corner.temp,
        bench,
        arcs,
        kit_index,
        slew: header.slew()?,
    };
    Ok((job, spec))
}
