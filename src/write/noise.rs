// ---------------------------------------------------------------------------
// noise.rs               Liberty noise groups from the I-V tables
// ---------------------------------------------------------------------------

use crate::fit::holding::{holding_resistance, FIT_HALF_WIDTH};
use crate::kit::cells::HeldState;
use crate::measure::sweep::{least_magnitude, DisabledOutput, IvTables};
use crate::write::liberty;
use crate::{fail, Result};

/// both held states, one temperature
pub fn noise_from_iv(tables: &IvTables, vdd: f64, temperature: f64) -> Result<liberty::Noise> {
    let curve = |state: HeldState| -> Result<liberty::IvCurve> {
        let table = tables.table(state);
        let resistance = holding_resistance(table, state, vdd, temperature)?;
        liberty::IvCurve::from_table(table, temperature, resistance).map_err(|e| e.context(state.name()))
    };
    Ok(liberty::Noise { high: curve(HeldState::High)?, low: curve(HeldState::Low)?, tristate: None })
}

// ---------------------------------------------------------------------------
// Disabled output
// ---------------------------------------------------------------------------

/// The disabled output with the least current at mid-supply, as the held
/// states are chosen; first listed on a tie.
pub fn weaker_disabled(disabled: &[DisabledOutput], vdd: f64, temperature: f64) -> Result<&DisabledOutput> {
    if disabled.is_empty() {
        fail!("no disabled output to choose from");
    }
    let mut mids = Vec::new();
    for output in disabled {
        mids.push(output.iv.at(0.5 * vdd, temperature).map_err(|e| e.context(format!("disabled output {}", output.level)))?);
    }
    Ok(&disabled[least_magnitude(&mids)?])
}

/// Tristate curve at one temperature, with the inverse slope over 0.05 vdd
/// each side of mid-supply as its resistance.
pub fn tristate_curve(disabled: &[DisabledOutput], vdd: f64, temperature: f64) -> Result<liberty::IvCurve> {
    let output = weaker_disabled(disabled, vdd, temperature)?;
    let in_output = |e: crate::Error| e.context(format!("disabled output {}", output.level));
    let (low, high) = ((0.5 - FIT_HALF_WIDTH) * vdd, (0.5 + FIT_HALF_WIDTH) * vdd);
    let rise = output.iv.at(high, temperature).map_err(in_output)? - output.iv.at(low, temperature).map_err(in_output)?;
    let slope = rise / (high - low);
    if !(slope.is_finite() && slope > 0.0) {
        fail!("disabled output {} at {temperature} C: slope {slope:e} A/V at mid-supply is not positive", output.level);
    }
    liberty::IvCurve::from_table(&output.iv, temperature, 1.0 / slope).map_err(in_output)
}

/// Output pin capacitance with the driver off: the charge of each disabled
/// C(V) table over the swing from 0 to vdd, over vdd, averaged over the
/// disabled vectors.
pub fn off_capacitance(disabled: &[DisabledOutput], vdd: f64, temperature: f64) -> Result<f64> {
    if disabled.is_empty() {
        fail!("no disabled output to take a capacitance from");
    }
    let mut sum = 0.0;
    for output in disabled {
        let table = &output.capacitance;
        let (first, last) = (table.x[0], table.x[table.x.len() - 1]);
        // biases are sums of steps, so the ends are matched with a relative slack
        if first.abs() > 1e-9 * vdd || (last - vdd).abs() > 1e-9 * vdd {
            fail!("disabled output {}: capacitance table spans {first} to {last} V, not 0 to {vdd} V", output.level);
        }
        let values = table.column_at(temperature).map_err(|e| e.context(format!("disabled output {}", output.level)))?;
        let charge: f64 = table.x.windows(2).zip(values.windows(2)).map(|(v, c)| 0.5 * (c[0] + c[1]) * (v[1] - v[0])).sum();
        sum += charge / (last - first);
    }
    Ok(sum / disabled.len() as f64)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::table::Table2;

    /// Straight disabled current through zero at `floating`, slope `slope`
    /// at 25 C and twice that at 125 C; capacitance `c0` at 0 V rising by
    /// `rise` to vdd at 25 C, and 1 fF more at 125 C.
    fn disabled(level: &str, floating: f64, slope: f64, c0: f64, rise: f64) -> DisabledOutput {
        let voltages: Vec<f64> = (0..=8).map(|k| -0.9 + 0.45 * k as f64).collect();
        let currents = voltages.iter().map(|v| vec![slope * (v - floating), 2.0 * slope * (v - floating)]).collect();
        let biases: Vec<f64> = (0..=8).map(|b| 0.225 * b as f64).collect();
        let capacitances = biases.iter().map(|v| vec![c0 + rise * v / 1.8, c0 + rise * v / 1.8 + 1e-15]).collect();
        DisabledOutput {
            key: format!("off_{}", level.to_ascii_lowercase().replace('=', "")),
            level: level.to_string(),
            vector: format!("{level} TE_B=1"),
            iv: Table2::new(voltages, vec![25.0, 125.0], currents).unwrap(),
            capacitance: Table2::new(biases, vec![25.0, 125.0], capacitances).unwrap(),
            floating: vec![],
        }
    }

    #[test]
    fn weaker_disabled_output_is_chosen_in_both_orders() {
        // at 0.9 V: A=0 gives 2e-12 * 0.5 = 1e-12 A, A=1 gives 1e-12 * -1.5 = -1.5e-12 A
        let a0 = disabled("A=0", 0.4, 2e-12, 3e-15, 0.0);
        let a1 = disabled("A=1", 2.4, 1e-12, 1e-15, 0.0);
        for outputs in [vec![a0.clone(), a1.clone()], vec![a1.clone(), a0.clone()]] {
            assert_eq!(weaker_disabled(&outputs, 1.8, 25.0).unwrap().level, "A=0");
            let curve = tristate_curve(&outputs, 1.8, 25.0).unwrap();
            assert_eq!(curve.voltages.len(), 9);
            assert!((curve.currents[4] - 1e-12).abs() < 1e-24, "{curve:?}");
            assert!((curve.resistance - 5e11).abs() < 1e-3, "{}", curve.resistance);
            // 125 C doubles both, so the choice stands
            assert!((tristate_curve(&outputs, 1.8, 125.0).unwrap().resistance - 2.5e11).abs() < 1e-3);
        }
        assert!(tristate_curve(&[], 1.8, 25.0).unwrap_err().message.contains("no disabled output"));
        assert!(tristate_curve(&[a0.clone()], 1.8, 150.0).unwrap_err().message.contains("disabled output A=0"));

        let mut falling = a0;
        falling.iv.values.iter_mut().flatten().for_each(|i| *i = -*i);
        let error = tristate_curve(&[falling], 1.8, 25.0).unwrap_err();
        assert!(error.message.contains("A=0 at 25 C") && error.message.contains("not positive"), "{error}");
    }

    #[test]
    fn off_capacitance_is_charge_over_swing_averaged() {
        // a straight C(V) gives its mean: 3 + 0.5 * 2 fF and 1 fF, averaged 2.5 fF
        let outputs = [disabled("A=0", 0.4, 2e-12, 3e-15, 2e-15), disabled("A=1", 1.4, 2e-12, 1e-15, 0.0)];
        assert!((off_capacitance(&outputs, 1.8, 25.0).unwrap() - 2.5e-15).abs() < 1e-27);
        // 100 C is three quarters of the way to 1 fF more
        assert!((off_capacitance(&outputs, 1.8, 100.0).unwrap() - 3.25e-15).abs() < 1e-27);
        assert!(off_capacitance(&outputs, 1.8, 150.0).is_err());
        assert!(off_capacitance(&[], 1.8, 25.0).is_err());
        let error = off_capacitance(&outputs, 1.62, 25.0).unwrap_err();
        assert!(error.message.contains("disabled output A=0") && error.message.contains("not 0 to 1.62 V"), "{error}");
    }
}
