// ---------------------------------------------------------------------------
// cell.rs                Liberty cell from one cell's measurement
// ---------------------------------------------------------------------------

use crate::measure::cell::CellMeasurement;
use crate::measure::nldm::CellJob;
use crate::write::liberty;
use crate::{fail, Result};

/// one noise entry an arc
pub fn liberty_cell(
    job: &CellJob,
    measured: CellMeasurement,
    area: f64,
    function: &str,
    three_state: Option<&str>,
    output_capacitance: Option<f64>,
    noise: Vec<Option<liberty::Noise>>,
) -> Result<liberty::Cell> {
    if noise.len() != job.arcs.len() || measured.tables.len() != job.arcs.len() {
        fail!(
            "{}: noise data for {} and tables for {} of {} arcs",
            job.bench.cell_name,
            noise.len(),
            measured.tables.len(),
            job.arcs.len()
        );
    }
    let mut arcs = Vec::new();
    for ((spec, table), noise) in job.arcs.iter().zip(measured.tables).zip(noise) {
        arcs.push(liberty::Arc {
            related_pin: spec.related_pin.clone(),
            timing_sense: spec.timing_sense.name().to_string(),
            timing_type: spec.kind.timing_type().to_string(),
            cell_rise: table.cell_rise,
            cell_fall: table.cell_fall,
            rise_transition: table.rise_transition,
            fall_transition: table.fall_transition,
            rise_energy: table.rise_energy,
            fall_energy: table.fall_energy,
            noise,
        });
    }
    Ok(liberty::Cell {
        name: job.bench.cell_name.clone(),
        area,
        leakage: measured.leakage.into_iter().map(|(when, power)| liberty::Leakage { when, power }).collect(),
        inputs: measured
            .capacitances
            .into_iter()
            .map(|c| liberty::InputPin { name: c.pin, rise_capacitance: c.rise, fall_capacitance: c.fall })
            .collect(),
        outputs: vec![liberty::OutputPin {
            name: job.bench.output.clone(),
            function: function.to_string(),
            three_state: three_state.map(str::to_string),
            capacitance: output_capacitance,
            arcs,
        }],
    })
}
