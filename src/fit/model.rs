// ---------------------------------------------------------------------------
// model.rs               Holding models: current and charge over pin voltage
// ---------------------------------------------------------------------------

use crate::kit::cells::HeldState;
use crate::measure::sweep::{floating_level, CapacitanceTables, DisabledOutput, IvTables};
use crate::fit::holding::{currents_at, holding_resistance};
use crate::table::Table2;
use crate::{fail, Result};

// ---------------------------------------------------------------------------
// Model
// ---------------------------------------------------------------------------

/// What a holding model stands for.
#[derive(Clone, Debug, PartialEq)]
pub enum Hold {
    /// driven to a rail by the input vector
    Held { state: HeldState, rail: f64, resistance: f64 },
    /// three-state output turned off, left at its floating level, where the
    /// table's current crosses zero
    Disabled { level: String, floating: f64 },
}

/// The output pin of one cell in one state at one temperature: the current
/// into the pin and the charge on it, each over the pin voltage.
#[derive(Clone, Debug, PartialEq)]
pub struct HoldingModel {
    /// full cell name
    pub cell: String,
    /// output pin name
    pub pin: String,
    /// as in `held_low` or `disabled_a0`
    pub key: String,
    /// as in `A=1` or `A=0 TE_B=1`
    pub vector: String,
    pub hold: Hold,
    pub temperature: f64,
    /// volts and amperes into the pin
    pub current: Vec<(f64, f64)>,
    /// volts and coulombs, zero at 0 V
    pub charge: Vec<(f64, f64)>,
    /// volts between which the charge follows a measured capacitance
    pub charge_span: (f64, f64),
}

impl HoldingModel {
    /// subcircuit name
    pub fn name(&self) -> String {
        format!("{}__{}", self.cell, self.key)
    }

    /// as in `held low by A=1`
    pub fn label(&self) -> String {
        match &self.hold {
            Hold::Held { state, .. } => format!("{} by {}", state.name(), self.vector),
            Hold::Disabled { .. } => format!("disabled with {}", self.vector),
        }
    }
}

// ---------------------------------------------------------------------------
// Charge
// ---------------------------------------------------------------------------

/// capacitance held flat past the table
fn capacitance_at(voltages: &[f64], capacitances: &[f64], v: f64) -> f64 {
    let last = voltages.len() - 1;
    if v <= voltages[0] {
        return capacitances[0];
    }
    if v >= voltages[last] {
        return capacitances[last];
    }
    let upper = voltages.partition_point(|&x| x < v).clamp(1, last);
    let (v0, v1) = (voltages[upper - 1], voltages[upper]);
    let (c0, c1) = (capacitances[upper - 1], capacitances[upper]);
    c0 + (c1 - c0) * (v - v0) / (v1 - v0)
}

/// Integral of C from 0 V to `v`, exact for a capacitance that is straight
/// between its table points and flat past its ends.
fn charge_at(voltages: &[f64], capacitances: &[f64], v: f64) -> f64 {
    let (low, high, sign) = if v >= 0.0 { (0.0, v, 1.0) } else { (v, 0.0, -1.0) };
    let mut cuts = vec![low];
    cuts.extend(voltages.iter().copied().filter(|&x| x > low && x < high));
    cuts.push(high);
    let sum: f64 = cuts
        .windows(2)
        .map(|w| 0.5 * (capacitance_at(voltages, capacitances, w[0]) + capacitance_at(voltages, capacitances, w[1])) * (w[1] - w[0]))
        .sum();
    sign * sum
}

/// The span of the capacitance table that the charge follows: the points
/// about `inside` out to the last positive figure each way, since a
/// forward-biased junction past a rail may read non-positive.
pub fn positive_span(voltages: &[f64], capacitances: &[f64], inside: f64) -> Result<(usize, usize)> {
    let Some(start) = voltages.iter().position(|&v| v >= inside) else {
        fail!("no capacitance point at or above {inside} V")
    };
    if !(capacitances[start].is_finite() && capacitances[start] > 0.0) {
        fail!("capacitance {:e} F at {} V is not a positive capacitance", capacitances[start], voltages[start]);
    }
    let positive = |k: usize| capacitances[k].is_finite() && capacitances[k] > 0.0;
    let mut low = start;
    while low > 0 && positive(low - 1) {
        low -= 1;
    }
    let mut high = start;
    while high + 1 < voltages.len() && positive(high + 1) {
        high += 1;
    }
    Ok((low, high))
}

/// Charge at each voltage, with the span of the capacitance it follows.
/// The span must hold `swing` (the rails).
pub fn charge_table(capacitance: &Table2, temperature: f64, voltages: &[f64], swing: (f64, f64)) -> Result<(Vec<(f64, f64)>, (f64, f64))> {
    let values = capacitance.column_at(temperature)?;
    if voltages.is_empty() || voltages.iter().any(|v| !v.is_finite()) {
        fail!("the charge table needs finite voltages, {} given", voltages.len());
    }
    let (low, high) = positive_span(&capacitance.x, &values, swing.0)?;
    let (first, last) = (capacitance.x[low], capacitance.x[high]);
    let slack = 1e-9 * (swing.1 - swing.0).abs().max(1.0);
    if first > swing.0 + slack || last < swing.1 - slack {
        fail!("capacitance at {temperature} C is positive only from {first} to {last} V, not over {} to {} V", swing.0, swing.1);
    }
    let (x, c) = (&capacitance.x[low..=high], &values[low..=high]);
    Ok((voltages.iter().map(|&v| (v, charge_at(x, c, v))).collect(), (first, last)))
}

// ---------------------------------------------------------------------------
// Fits
// ---------------------------------------------------------------------------

/// kelvin of a temperature in C
const ZERO_CELSIUS: f64 = 273.15;

/// Current between two grid temperatures. Where both currents have one sign,
/// the logarithm of the current is taken as straight in 1/T, as a junction's
/// or a leaking device's current is; elsewhere the current is straight in T.
/// Straight in T, hd ebufn_2 disabled with A=1 erred by -25.8 mV at 60 C in
/// the CI playback of commit f88d24f, and hd nor2_1 held high by -16.4 mV.
pub fn current_between(low: (f64, f64), high: (f64, f64), temperature: f64) -> Result<f64> {
    let ((t0, i0), (t1, i1)) = (low, high);
    if !(t0 < t1 && temperature >= t0 && temperature <= t1) {
        fail!("{temperature} C lies outside the interval {t0} to {t1} C");
    }
    if ![i0, i1, t0, t1, temperature].iter().all(|v| v.is_finite()) {
        fail!("a current or temperature is not finite");
    }
    if i0 * i1 > 0.0 {
        let inverse = |t: f64| 1.0 / (t + ZERO_CELSIUS);
        let u = (inverse(temperature) - inverse(t0)) / (inverse(t1) - inverse(t0));
        Ok(i0.signum() * ((1.0 - u) * i0.abs().ln() + u * i1.abs().ln()).exp())
    } else {
        let w = (temperature - t0) / (t1 - t0);
        Ok((1.0 - w) * i0 + w * i1)
    }
}

/// I-V column with its voltages; off the grid, by `current_between`
pub fn current_column(iv: &Table2, temperature: f64) -> Result<Vec<(f64, f64)>> {
    if iv.y.contains(&temperature) {
        let currents = currents_at(iv, temperature)?;
        return Ok(iv.x.iter().copied().zip(currents).collect());
    }
    let Some(upper) = iv.y.iter().position(|&t| t > temperature).filter(|&k| k > 0) else {
        fail!("{temperature} C lies outside the table's temperatures {:?}", iv.y)
    };
    let (t0, t1) = (iv.y[upper - 1], iv.y[upper]);
    iv.x.iter()
        .zip(&iv.values)
        .map(|(&v, row)| Ok((v, current_between((t0, row[upper - 1]), (t1, row[upper]), temperature)?)))
        .collect()
}

/// held state of a cell
pub fn held_model(
    cell: &str,
    pin: &str,
    state: HeldState,
    iv: &IvTables,
    capacitance: &CapacitanceTables,
    vdd: f64,
    temperature: f64,
) -> Result<HoldingModel> {
    let label = format!("{cell} {} at {temperature} C", state.name());
    let in_model = |e: crate::Error| e.context(&label);
    let table = iv.table(state);
    let current = current_column(table, temperature).map_err(in_model)?;
    // the linear form's resistance from the same column
    let column = Table2::new(current.iter().map(|p| p.0).collect(), vec![temperature], current.iter().map(|p| vec![p.1]).collect())?;
    let resistance = holding_resistance(&column, state, vdd, temperature).map_err(in_model)?;
    let voltages: Vec<f64> = current.iter().map(|p| p.0).collect();
    let (charge, charge_span) = charge_table(capacitance.table(state), temperature, &voltages, (0.0, vdd)).map_err(in_model)?;
    let vector = match state {
        HeldState::Low => &iv.held_low_vector,
        HeldState::High => &iv.held_high_vector,
    };
    Ok(HoldingModel {
        cell: cell.to_string(),
        pin: pin.to_string(),
        key: format!("held_{}", state.short()),
        vector: vector.clone(),
        hold: Hold::Held { state, rail: state.rail(vdd), resistance },
        temperature,
        current,
        charge,
        charge_span,
    })
}

/// Both held states of a cell; the fault patches of `tests/faults/` edit here.
pub fn held_models(
    cell: &str,
    pin: &str,
    iv: &IvTables,
    capacitance: &CapacitanceTables,
    vdd: f64,
    temperature: f64,
) -> Result<Vec<HoldingModel>> {
    HeldState::all().iter().map(|&state| held_model(cell, pin, state, iv, capacitance, vdd, temperature)).collect()
}

/// one disabled vector of a three-state cell
pub fn disabled_model(cell: &str, pin: &str, output: &DisabledOutput, vdd: f64, temperature: f64) -> Result<HoldingModel> {
    let label = format!("{cell} disabled with {} at {temperature} C", output.vector);
    let in_model = |e: crate::Error| e.context(&label);
    let current = current_column(&output.iv, temperature).map_err(in_model)?;
    let voltages: Vec<f64> = current.iter().map(|p| p.0).collect();
    let currents: Vec<f64> = current.iter().map(|p| p.1).collect();
    let floating = floating_level(&voltages, &currents).map_err(in_model)?;
    let (charge, charge_span) = charge_table(&output.capacitance, temperature, &voltages, (0.0, vdd)).map_err(in_model)?;
    Ok(HoldingModel {
        cell: cell.to_string(),
        pin: pin.to_string(),
        key: output.key.replace("off_", "disabled_"),
        vector: output.vector.clone(),
        hold: Hold::Disabled { level: output.level.clone(), floating },
        temperature,
        current,
        charge,
        charge_span,
    })
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    fn close(a: f64, b: f64, tolerance: f64) -> bool {
        (a - b).abs() <= tolerance
    }

    /// 1 fF at 0 V rising to 3 fF at 1 V, 2 fF at 2 V; corners all differ
    fn table() -> Table2 {
        Table2::new(
            vec![0.0, 1.0, 2.0],
            vec![25.0, 125.0],
            vec![vec![1e-15, 2e-15], vec![3e-15, 5e-15], vec![2e-15, 4e-15]],
        )
        .unwrap()
    }

    #[test]
    fn charge_of_a_straight_capacitance() {
        // from 0 to 0.5 V: mean of 1 and 2 fF times 0.5 V
        let q = charge_table(&table(), 25.0, &[0.5], (0.0, 2.0)).unwrap().0;
        assert!(close(q[0].1, 0.75e-15, 1e-24), "{q:?}");
    }

    #[test]
    fn charge_in_the_last_interval_and_between_temperatures() {
        // at 75 C the column is 1.5, 4 and 3 fF; to 1.5 V: 2.75 fC then 0.5 * (4 + 3.5) * 0.5
        let q = charge_table(&table(), 75.0, &[1.5], (0.0, 2.0)).unwrap().0;
        assert!(close(q[0].1, 2.75e-15 + 1.875e-15, 1e-24), "{q:?}");
    }

    #[test]
    fn charge_past_the_ends_is_flat_capacitance() {
        // below 0 V the capacitance stays 1 fF, above 2 V it stays 2 fF
        let q = charge_table(&table(), 25.0, &[-0.5, 2.5], (0.0, 2.0)).unwrap().0;
        assert!(close(q[0].1, -0.5e-15, 1e-24), "{q:?}");
        assert!(close(q[1].1, 2.0e-15 + 2.5e-15 + 1.0e-15, 1e-24), "{q:?}");
    }

    #[test]
    fn charge_needs_a_positive_capacitance_and_a_grid_temperature() {
        let bad = Table2::new(vec![0.0, 1.0], vec![25.0], vec![vec![1e-15], vec![0.0]]).unwrap();
        assert!(charge_table(&bad, 25.0, &[0.5], (0.0, 1.0)).is_err());
        assert!(charge_table(&table(), 150.0, &[0.5], (0.0, 2.0)).is_err());
        assert!(charge_table(&table(), 25.0, &[], (0.0, 2.0)).is_err());
        assert!(charge_table(&table(), 25.0, &[f64::NAN], (0.0, 2.0)).is_err());
    }

    /// currents at -40, 25 and 150 C, all differing, one row changing sign
    fn iv() -> Table2 {
        Table2::new(
            vec![-0.5, 0.0, 1.0],
            vec![-40.0, 25.0, 150.0],
            vec![vec![-1e-9, -4e-9, -6.4e-8], vec![-1e-6, 2e-6, 3e-6], vec![2e-4, 3e-4, 5e-4]],
        )
        .unwrap()
    }

    fn arrhenius(i0: f64, i1: f64, t0: f64, t1: f64, t: f64) -> f64 {
        let k = |t: f64| 1.0 / (t + 273.15);
        let u = (k(t) - k(t0)) / (k(t1) - k(t0));
        i0.signum() * (i0.abs().ln() * (1.0 - u) + i1.abs().ln() * u).exp()
    }

    #[test]
    fn current_off_the_grid_in_an_inner_and_the_last_interval() {
        let inner = current_column(&iv(), 0.0).unwrap();
        assert!((inner[0].1 - arrhenius(-1e-9, -4e-9, -40.0, 25.0, 0.0)).abs() < 1e-21, "{inner:?}");
        // a sign change between the grid points mixes straight in T: 40/65 of the way
        assert!((inner[1].1 - (-1e-6 + 3e-6 * 40.0 / 65.0)).abs() < 1e-18, "{inner:?}");
        let last = current_column(&iv(), 137.5).unwrap();
        assert!((last[2].1 - arrhenius(3e-4, 5e-4, 25.0, 150.0, 137.5)).abs() < 1e-16, "{last:?}");
        assert!((last[0].1 - arrhenius(-4e-9, -6.4e-8, 25.0, 150.0, 137.5)).abs() < 1e-20, "{last:?}");
        // between the straight and the geometric mean, and below the straight mix for a growing current
        let straight = 4e-9 + (6.4e-8 - 4e-9) * 112.5 / 125.0;
        assert!(last[0].1.abs() < straight && last[0].1.abs() > 4e-9, "{last:?}");
    }

    #[test]
    fn current_on_the_grid_is_its_column_and_off_the_table_fails() {
        let on = current_column(&iv(), 25.0).unwrap();
        assert_eq!(on, vec![(-0.5, -4e-9), (0.0, 2e-6), (1.0, 3e-4)]);
        assert!(current_column(&iv(), 150.5).is_err());
        assert!(current_column(&iv(), -40.5).is_err());
        assert!(current_between((25.0, 1.0), (25.0, 2.0), 25.0).is_err());
        assert!(current_between((25.0, f64::NAN), (100.0, 2.0), 50.0).is_err());
    }

    #[test]
    fn charge_stops_short_of_a_non_positive_figure_past_the_rails() {
        // -1 V reads -1 fF and 3 V reads 0: the charge follows 0 to 2 V only, flat past it
        let t = Table2::new(
            vec![-1.0, 0.0, 1.0, 2.0, 3.0],
            vec![25.0],
            vec![vec![-1e-15], vec![1e-15], vec![3e-15], vec![2e-15], vec![0.0]],
        )
        .unwrap();
        let (q, span) = charge_table(&t, 25.0, &[-0.5, 2.5], (0.0, 2.0)).unwrap();
        assert_eq!(span, (0.0, 2.0));
        assert!(close(q[0].1, -0.5e-15, 1e-24) && close(q[1].1, 5.5e-15, 1e-24), "{q:?}");
        // a span that misses a rail fails
        assert!(charge_table(&t, 25.0, &[0.5], (0.0, 3.0)).is_err());
    }
}
