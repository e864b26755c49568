// ---------------------------------------------------------------------------
// noise.rs               Liberty noise groups from the I-V tables
// ---------------------------------------------------------------------------

use crate::fit::holding::holding_resistance;
use crate::kit::cells::HeldState;
use crate::measure::sweep::IvTables;
use crate::write::liberty;
use crate::Result;

/// both held states, one temperature
pub fn noise_from_iv(tables: &IvTables, vdd: f64, temperature: f64) -> Result<liberty::Noise> {
    let curve = |state: HeldState| -> Result<liberty::IvCurve> {
        let table = tables.table(state);
        let resistance = holding_resistance(table, state, vdd, temperature)?;
        liberty::IvCurve::from_table(table, temperature, resistance).map_err(|e| e.context(state.name()))
    };
    Ok(liberty::Noise { high: curve(HeldState::High)?, low: curve(HeldState::Low)? })
}
