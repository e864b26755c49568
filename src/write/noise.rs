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
/// disabled vectors. The tables run past both rails, and only their points
/// from 0 to vdd are taken.
pub fn off_capacitance(disabled: &[DisabledOutput], vdd: f64, temperature: f64) -> Result<f64> {
    if disabled.is_empty() {
        fail!("no disabled output to take a capacitance from");
    }
    if !(vdd.is_finite() && vdd > 0.0) {
        fail!("vdd {vdd} is not a positive supply");
    }
    let mut sum = 0.0;
    for output in disabled {
        let in_output = |e: crate::Error| e.context(format!("disabled output {}", output.level));
        let table = &output.capacitance;
        let low = swing_end(&table.x, 0.0, vdd).map_err(in_output)?;
        let high = swing_end(&table.x, vdd, vdd).map_err(in_output)?;
        let values = table.column_at(temperature).map_err(in_output)?;
        let (biases, values) = (&table.x[low..=high], &values[low..=high]);
        let charge: f64 = biases.windows(2).zip(values.windows(2)).map(|(v, c)| 0.5 * (c[0] + c[1]) * (v[1] - v[0])).sum();
        sum += charge / (biases[biases.len() - 1] - biases[0]);
    }
    Ok(sum / disabled.len() as f64)
}

/// Index of the bias at `voltage`; biases are sums of steps, so they are
/// matched with a relative slack.
fn swing_end(biases: &[f64], voltage: f64, vdd: f64) -> Result<usize> {
    match biases.iter().position(|&v| (v - voltage).abs() <= 1e-9 * vdd) {
        Some(k) => Ok(k),
        None => fail!("capacitance table has no bias at {voltage} V (swing 0 to {vdd} V, biases {biases:?})"),
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::table::Table2;

    /// Straight disabled current through zero at `floating`, slope `slope`
    /// at 25 C and twice that at 125 C; capacitance `c0` at 0 V rising by
    /// `rise` a vdd of 1.8 V at 25 C, and 1 fF more at 125 C, at the sweep's
    /// biases from -0.9 to 2.7 V.
    fn disabled(level: &str, floating: f64, slope: f64, c0: f64, rise: f64) -> DisabledOutput {
        let voltages: Vec<f64> = (0..=8).map(|k| -0.9 + 0.45 * k as f64).collect();
        let currents = voltages.iter().map(|v| vec![slope * (v - floating), 2.0 * slope * (v - floating)]).collect();
        let biases: Vec<f64> = (-4..=12).map(|b| 0.225 * b as f64).collect();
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
        assert!(error.message.contains("disabled output A=0") && error.message.contains("no bias at 1.62 V"), "{error}");
        assert!(off_capacitance(&outputs, 0.0, 25.0).unwrap_err().message.contains("not a positive supply"));
    }

    /// the table's rows from 0 to vdd alone
    fn swing_part(output: &DisabledOutput) -> DisabledOutput {
        let table = &output.capacitance;
        let rows: Vec<usize> = (0..table.x.len()).filter(|&k| table.x[k] >= 0.0 && table.x[k] <= 1.8).collect();
        let biases = rows.iter().map(|&k| table.x[k]).collect();
        let values = rows.iter().map(|&k| table.values[k].clone()).collect();
        DisabledOutput { capacitance: Table2::new(biases, table.y.clone(), values).unwrap(), ..output.clone() }
    }

    #[test]
    fn off_capacitance_ignores_the_biases_past_the_rails() {
        let outputs = [disabled("A=0", 0.4, 2e-12, 3e-15, 2e-15), disabled("A=1", 1.4, 2e-12, 1e-15, 0.0)];
        let swing: Vec<DisabledOutput> = outputs.iter().map(swing_part).collect();
        assert_eq!(swing[0].capacitance.x.len(), 9);

        // past the rails: a thousand times larger below 0 V, a thousand times smaller above vdd
        let mut wild = outputs.clone();
        for output in &mut wild {
            let table = &mut output.capacitance;
            for (v, row) in table.x.iter().zip(table.values.iter_mut()) {
                let factor = if *v < 0.0 { 1e3 } else if *v > 1.8 { 1e-3 } else { 1.0 };
                row.iter_mut().for_each(|c| *c *= factor);
            }
        }
        for temperature in [25.0, 100.0, 125.0] {
            let part = off_capacitance(&swing, 1.8, temperature).unwrap();
            assert_eq!(off_capacitance(&outputs, 1.8, temperature).unwrap(), part);
            assert_eq!(off_capacitance(&wild, 1.8, temperature).unwrap(), part);
        }
        assert!((off_capacitance(&wild, 1.8, 25.0).unwrap() - 2.5e-15).abs() < 1e-27);
    }

    #[test]
    fn off_capacitance_needs_both_rails_on_the_grid() {
        // 0 V moved within and just past the slack of 1e-9 vdd
        for (zero, holds) in [(1.7e-9, true), (-1.7e-9, true), (1.9e-9, false), (-1.9e-9, false), (0.05, false)] {
            let mut output = disabled("A=0", 0.4, 2e-12, 3e-15, 2e-15);
            assert_eq!(output.capacitance.x[4], 0.0);
            output.capacitance.x[4] = zero;
            match off_capacitance(&[output], 1.8, 25.0) {
                Ok(c) => assert!(holds && (c - 4e-15).abs() < 1e-23, "{zero} V: {c:e} F"),
                Err(error) => {
                    assert!(!holds, "{zero} V: {error}");
                    assert!(error.message.contains("disabled output A=0") && error.message.contains("no bias at 0 V"), "{error}");
                }
            }
        }

        // vdd past the table's end
        let mut short = disabled("A=1", 1.4, 2e-12, 1e-15, 0.0);
        short.capacitance = Table2::new(short.capacitance.x[..12].to_vec(), short.capacitance.y.clone(), short.capacitance.values[..12].to_vec()).unwrap();
        let error = off_capacitance(&[short], 1.8, 25.0).unwrap_err();
        assert!(error.message.contains("disabled output A=1") && error.message.contains("no bias at 1.8 V"), "{error}");
    }
}
