// ---------------------------------------------------------------------------
// holding.rs             Holding resistance from the output I-V table
// ---------------------------------------------------------------------------

use crate::kit::cells::HeldState;
use crate::table::Table2;
use crate::{fail, Result};

// ---------------------------------------------------------------------------
// Limits
// ---------------------------------------------------------------------------

/// fit half width over vdd
pub const FIT_HALF_WIDTH: f64 = 0.05;

/// fewest points in one fit
pub const FIT_MIN_POINTS: usize = 3;

/// Grid voltages are sums of steps, so window edges are matched with this
/// relative slack to keep a point that lies on the edge.
const EDGE_SLACK: f64 = 1e-9;

/// output resistance agreement limit
pub const OUTPUT_RESISTANCE_LIMIT: f64 = 0.10;

/// window edge current limit
pub const EDGE_CURRENT_LIMIT: f64 = 0.10;

/// rail current limit
pub const RAIL_CURRENT_LIMIT: f64 = 0.01;

// ---------------------------------------------------------------------------
// Fit
// ---------------------------------------------------------------------------

pub fn least_squares_slope(points: &[(f64, f64)]) -> Result<f64> {
    if points.len() < 2 {
        fail!("a line needs two points, {} given", points.len());
    }
    let n = points.len() as f64;
    let mean_x = points.iter().map(|p| p.0).sum::<f64>() / n;
    let mean_y = points.iter().map(|p| p.1).sum::<f64>() / n;
    let sxx: f64 = points.iter().map(|p| (p.0 - mean_x).powi(2)).sum();
    let sxy: f64 = points.iter().map(|p| (p.0 - mean_x) * (p.1 - mean_y)).sum();
    if !(sxx > 0.0) {
        fail!("the points share one voltage, so no slope can be fitted");
    }
    Ok(sxy / sxx)
}

/// column, interpolated off the grid
pub fn currents_at(iv: &Table2, temperature: f64) -> Result<Vec<f64>> {
    match iv.y.iter().position(|&t| t == temperature) {
        Some(j) => Ok(iv.values.iter().map(|row| row[j]).collect()),
        None => iv.column_at(temperature),
    }
}

/// table points within the window
pub fn fit_points(iv: &Table2, state: HeldState, vdd: f64, temperature: f64) -> Result<Vec<(f64, f64)>> {
    if !(vdd.is_finite() && vdd > 0.0) {
        fail!("vdd {vdd} is not a positive supply");
    }
    let rail = state.rail(vdd);
    let half = FIT_HALF_WIDTH * vdd;
    let slack = EDGE_SLACK * vdd;
    let (first, last) = (iv.x[0], iv.x[iv.x.len() - 1]);
    if rail - half < first - slack || rail + half > last + slack {
        fail!(
            "{} rail {rail} V with its fit window of {half} V leaves the table's {first} to {last} V",
            state.name()
        );
    }
    let currents = currents_at(iv, temperature)?;
    Ok(iv
        .x
        .iter()
        .zip(currents)
        .filter(|(v, _)| (**v - rail).abs() <= half + slack)
        .map(|(v, i)| (*v, i))
        .collect())
}

/// inverse slope at the rail
pub fn holding_resistance(iv: &Table2, state: HeldState, vdd: f64, temperature: f64) -> Result<f64> {
    let points = fit_points(iv, state, vdd, temperature)?;
    if points.len() < FIT_MIN_POINTS {
        fail!(
            "{} fit at {temperature} C: {} table points within {} V of the rail, {FIT_MIN_POINTS} needed",
            state.name(),
            points.len(),
            FIT_HALF_WIDTH * vdd
        );
    }
    let slope = least_squares_slope(&points)?;
    if !(slope.is_finite() && slope > 0.0) {
        fail!("{} fit at {temperature} C: slope {slope:e} A/V is not positive", state.name());
    }
    Ok(1.0 / slope)
}

// ---------------------------------------------------------------------------
// Second opinions
// ---------------------------------------------------------------------------

/// difference from small-signal resistance
pub fn check_output_resistance(label: &str, holding: f64, output_resistance: f64) -> Result<f64> {
    if !(holding.is_finite() && holding > 0.0) {
        fail!("{label}: holding resistance {holding} ohm is not positive");
    }
    if !(output_resistance.is_finite() && output_resistance > 0.0) {
        fail!("{label}: small-signal output resistance {output_resistance} ohm is not positive");
    }
    let difference = holding / output_resistance - 1.0;
    if difference.abs() > OUTPUT_RESISTANCE_LIMIT {
        fail!(
            "{label}: holding resistance {holding:.1} ohm differs from the small-signal output resistance \
             {output_resistance:.1} ohm by {:.1} %, limit {:.0} %",
            100.0 * difference,
            100.0 * OUTPUT_RESISTANCE_LIMIT
        );
    }
    Ok(difference)
}

/// table sign and rail check
pub fn check_iv_table(label: &str, iv: &Table2, state: HeldState, vdd: f64, temperature: f64, resistance: f64) -> Result<()> {
    if !(resistance.is_finite() && resistance > 0.0) {
        fail!("{label}: resistance {resistance} ohm is not positive");
    }
    let rail = state.rail(vdd);
    let half = FIT_HALF_WIDTH * vdd;
    let edge_current = half / resistance;
    let at = |v: f64| iv.at(v, temperature).map_err(|e| e.context(format!("{label}: I-V table")));

    // current at the rail
    let rail_current = at(rail)?;
    if rail_current.abs() > RAIL_CURRENT_LIMIT * edge_current {
        fail!(
            "{label}: current {rail_current:e} A at the rail {rail} V is above {:.0} % of 0.05 vdd / R ({edge_current:e} A)",
            100.0 * RAIL_CURRENT_LIMIT
        );
    }

    // sign off the rail
    let currents = currents_at(iv, temperature)?;
    for (v, i) in iv.x.iter().zip(&currents) {
        let offset = v - rail;
        if offset.abs() <= EDGE_SLACK * vdd {
            continue;
        }
        if i * offset.signum() <= 0.0 {
            let expected = if offset > 0.0 { "into the cell (positive)" } else { "out of the cell (negative)" };
            fail!("{label}: current {i:e} A at {v} V should flow {expected}, the rail being {rail} V");
        }
    }

    // window edges against resistance
    for side in [-1.0, 1.0] {
        let v = rail + side * half;
        let current = at(v)?;
        let expected = side * edge_current;
        let difference = current / expected - 1.0;
        if !(difference.abs() <= EDGE_CURRENT_LIMIT) {
            fail!(
                "{label}: current {current:e} A at {v} V differs from 0.05 vdd / R = {expected:e} A by {:.1} %, limit {:.0} %",
                100.0 * difference,
                100.0 * EDGE_CURRENT_LIMIT
            );
        }
    }
    Ok(())
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    const VDD: f64 = 1.8;

    fn grid(vdd: f64) -> Vec<f64> {
        (0..=80).map(|k| -0.5 * vdd + k as f64 * vdd / 40.0).collect()
    }

    /// straight lines through the rail
    fn line_table(state: HeldState, resistances: &[f64], temperatures: &[f64]) -> Table2 {
        let x = grid(VDD);
        let rail = state.rail(VDD);
        let values = x.iter().map(|v| resistances.iter().map(|r| (v - rail) / r).collect()).collect();
        Table2::new(x, temperatures.to_vec(), values).unwrap()
    }

    fn close(a: f64, b: f64, relative: f64) -> bool {
        (a - b).abs() <= relative * b.abs()
    }

    #[test]
    fn exact_line_recovers_resistance() {
        for state in HeldState::all() {
            let table = line_table(state, &[700.0, 980.0], &[25.0, 150.0]);
            assert!(close(holding_resistance(&table, state, VDD, 25.0).unwrap(), 700.0, 1e-12));
            assert!(close(holding_resistance(&table, state, VDD, 150.0).unwrap(), 980.0, 1e-12));
        }
    }

    #[test]
    fn five_points_in_the_window_of_the_sweep_grid() {
        let table = line_table(HeldState::High, &[1000.0], &[25.0]);
        let points = fit_points(&table, HeldState::High, VDD, 25.0).unwrap();
        let voltages: Vec<f64> = points.iter().map(|p| p.0).collect();
        assert_eq!(voltages.len(), 5, "{voltages:?}");
        assert!(close(voltages[0], 1.71, 1e-12) && close(voltages[4], 1.89, 1e-12), "{voltages:?}");
    }

    #[test]
    fn off_grid_temperature_interpolates_the_table() {
        // currents are linear in temperature, so the slope at 60 C is their mix
        let table = line_table(HeldState::Low, &[500.0, 1000.0], &[0.0, 100.0]);
        let slope = 0.4 / 500.0 + 0.6 / 1000.0;
        assert!(close(holding_resistance(&table, HeldState::Low, VDD, 60.0).unwrap(), 1.0 / slope, 1e-12));
        assert!(holding_resistance(&table, HeldState::Low, VDD, 100.5).is_err());
    }

    #[test]
    fn points_just_inside_and_outside_the_window() {
        // a point just outside carries a wild current that must not move the fit
        let half = FIT_HALF_WIDTH * VDD;
        let x = vec![-2.0 * half, -half * 1.001, -half * 0.999, 0.0, half * 0.999, half * 1.001, 2.0 * half];
        let values: Vec<Vec<f64>> = x
            .iter()
            .map(|v: &f64| vec![if v.abs() > half { 1.0 } else { v / 800.0 }])
            .collect();
        let table = Table2::new(x, vec![25.0], values).unwrap();
        let points = fit_points(&table, HeldState::Low, VDD, 25.0).unwrap();
        assert_eq!(points.len(), 3);
        assert!(close(holding_resistance(&table, HeldState::Low, VDD, 25.0).unwrap(), 800.0, 1e-12));
    }

    #[test]
    fn too_few_points_fail() {
        let half = FIT_HALF_WIDTH * VDD;
        let x = vec![-2.0 * half, -0.5 * half, 0.5 * half, 2.0 * half];
        let values = x.iter().map(|v| vec![v / 800.0]).collect();
        let table = Table2::new(x, vec![25.0], values).unwrap();
        let error = holding_resistance(&table, HeldState::Low, VDD, 25.0).unwrap_err();
        assert!(error.message.contains("2 table points"), "{error}");
    }

    #[test]
    fn non_positive_slope_fails() {
        let x = grid(VDD);
        let flat = Table2::new(x.clone(), vec![25.0], x.iter().map(|_| vec![1e-6]).collect()).unwrap();
        let error = holding_resistance(&flat, HeldState::Low, VDD, 25.0).unwrap_err();
        assert!(error.message.contains("not positive"), "{error}");
        let falling = Table2::new(x.clone(), vec![25.0], x.iter().map(|v| vec![-v / 700.0]).collect()).unwrap();
        assert!(holding_resistance(&falling, HeldState::Low, VDD, 25.0).is_err());
    }

    #[test]
    fn rail_outside_the_table_fails() {
        let x: Vec<f64> = (0..=20).map(|k| k as f64 * 0.045).collect();
        let values = x.iter().map(|v| vec![(v - VDD) / 700.0]).collect();
        let table = Table2::new(x, vec![25.0], values).unwrap();
        let error = holding_resistance(&table, HeldState::High, VDD, 25.0).unwrap_err();
        assert!(error.message.contains("leaves the table"), "{error}");
        // low rail window missing too
        assert!(holding_resistance(&table, HeldState::Low, VDD, 25.0).is_err());
        assert!(holding_resistance(&line_table(HeldState::Low, &[700.0], &[25.0]), HeldState::Low, -1.0, 25.0).is_err());
    }

    #[test]
    fn temperature_outside_the_table_fails() {
        let table = line_table(HeldState::Low, &[700.0, 900.0], &[25.0, 150.0]);
        assert!(holding_resistance(&table, HeldState::Low, VDD, -40.0).is_err());
        let single = line_table(HeldState::Low, &[700.0], &[25.0]);
        assert!(holding_resistance(&single, HeldState::Low, VDD, 30.0).is_err());
    }

    #[test]
    fn noisy_line_recovers_resistance() {
        // fixed noise of 2 % of the window-edge current, alternating in sign
        let noise = [0.02, -0.02, 0.015, -0.01, 0.02];
        let x = grid(VDD);
        let edge = FIT_HALF_WIDTH * VDD / 750.0;
        let mut k = 0;
        let values = x
            .iter()
            .map(|v| {
                let mut i = v / 750.0;
                if v.abs() <= FIT_HALF_WIDTH * VDD + 1e-9 {
                    i += noise[k] * edge;
                    k += 1;
                }
                vec![i]
            })
            .collect();
        let table = Table2::new(x, vec![25.0], values).unwrap();
        let r = holding_resistance(&table, HeldState::Low, VDD, 25.0).unwrap();
        assert!(close(r, 750.0, 0.03), "{r}");
        assert!(!close(r, 750.0, 1e-6), "{r}");
    }

    #[test]
    fn least_squares_slope_limits() {
        assert!(least_squares_slope(&[(1.0, 1.0)]).is_err());
        assert!(least_squares_slope(&[(1.0, 1.0), (1.0, 2.0)]).is_err());
        let slope = least_squares_slope(&[(0.0, 0.0), (1.0, 1.0), (2.0, 4.0)]).unwrap();
        assert!(close(slope, 2.0, 1e-12));
    }

    // second opinions

    #[test]
    fn output_resistance_agreement_limits() {
        let difference = check_output_resistance("hd inv_2 held low at 25 C", 721.0, 700.5).unwrap();
        assert!(close(difference, 721.0 / 700.5 - 1.0, 1e-12));
        check_output_resistance("x", 1099.0, 1000.0).unwrap();
        check_output_resistance("x", 901.0, 1000.0).unwrap();
        let error = check_output_resistance("hd inv_2 held high at 25 C", 1101.0, 1000.0).unwrap_err();
        assert!(error.message.contains("hd inv_2 held high at 25 C"), "{error}");
        assert!(check_output_resistance("x", 899.0, 1000.0).is_err());
        assert!(check_output_resistance("x", 2000.0, 1000.0).is_err());
        assert!(check_output_resistance("x", 1000.0, 2000.0).is_err());
        assert!(check_output_resistance("x", 1000.0, -1000.0).is_err());
        assert!(check_output_resistance("x", f64::NAN, 1000.0).is_err());
    }

    #[test]
    fn sign_check_passes_straight_lines() {
        for state in HeldState::all() {
            let table = line_table(state, &[700.0, 950.0], &[25.0, 150.0]);
            check_iv_table("hd inv_2", &table, state, VDD, 25.0, 700.0).unwrap();
            check_iv_table("hd inv_2", &table, state, VDD, 150.0, 950.0).unwrap();
        }
    }

    #[test]
    fn planted_wrong_sign_fails() {
        for state in HeldState::all() {
            let mut table = line_table(state, &[700.0], &[25.0]);
            for row in table.values.iter_mut() {
                row[0] = -row[0];
            }
            let label = format!("hd inv_2 {}", state.name());
            let error = check_iv_table(&label, &table, state, VDD, 25.0, 700.0).unwrap_err();
            assert!(error.message.contains(&label), "{error}");
            assert!(error.message.contains("should flow"), "{error}");
            assert!(holding_resistance(&table, state, VDD, 25.0).is_err());
        }
    }

    #[test]
    fn wrong_rail_fails() {
        // held-low table checked high
        let table = line_table(HeldState::Low, &[700.0], &[25.0]);
        let error = check_iv_table("hd inv_2 held high", &table, HeldState::High, VDD, 25.0, 700.0).unwrap_err();
        assert!(error.message.contains("at the rail"), "{error}");
    }

    #[test]
    fn edge_current_limits() {
        let table = line_table(HeldState::High, &[1000.0], &[25.0]);
        check_iv_table("x", &table, HeldState::High, VDD, 25.0, 1099.0).unwrap();
        check_iv_table("x", &table, HeldState::High, VDD, 25.0, 910.0).unwrap();
        let error = check_iv_table("hd nand2_4 held high", &table, HeldState::High, VDD, 25.0, 1112.0).unwrap_err();
        assert!(error.message.contains("hd nand2_4 held high") && error.message.contains("0.05 vdd / R"), "{error}");
        assert!(check_iv_table("x", &table, HeldState::High, VDD, 25.0, 890.0).is_err());
        assert!(check_iv_table("x", &table, HeldState::High, VDD, 25.0, 0.0).is_err());
    }

    #[test]
    fn rail_current_limit() {
        let x = grid(VDD);
        let offset = |fraction: f64| {
            let values = x.iter().map(|v| vec![v / 700.0 + fraction * FIT_HALF_WIDTH * VDD / 700.0]).collect();
            Table2::new(x.clone(), vec![25.0], values).unwrap()
        };
        check_iv_table("x", &offset(0.009), HeldState::Low, VDD, 25.0, 700.0).unwrap();
        let error = check_iv_table("x", &offset(0.011), HeldState::Low, VDD, 25.0, 700.0).unwrap_err();
        assert!(error.message.contains("at the rail"), "{error}");
        assert!(check_iv_table("x", &offset(-0.011), HeldState::Low, VDD, 25.0, 700.0).is_err());
    }
}
