// ---------------------------------------------------------------------------
// thevenin.rs            Ramp and resistance fit of a switching driver
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;

use nalgebra::{DMatrix, DVector, Matrix2, Vector2};

use crate::measure::bench::Edge;
use crate::spice::deck::{number, render, Deck};
use crate::spice::runner::figure;
use crate::table::Table2;
use crate::{fail, Result};

// ---------------------------------------------------------------------------
// Settings
// ---------------------------------------------------------------------------

/// Levenberg-Marquardt limits, by count
pub const FIT_ITERATIONS: usize = 400;
const LAMBDA_START: f64 = 1e-3;
const LAMBDA_LARGEST: f64 = 1e12;

/// A fit has converged when a step changes the squared residual by less than
/// this share of it.
const CONVERGED: f64 = 1e-6;

/// ... or when a step moves no parameter by more than this (in scaled units).
const LEAST_STEP: f64 = 1e-9;

/// Starting ratios of r_th * c to dt; the fit keeps the best of them, because
/// a waveform near a pure ramp and one near a pure exponential pull the
/// search into different valleys.
const START_RATIOS: [f64; 4] = [0.05, 0.3, 1.0, 3.0];

/// the crossing the ramp passes exactly: the delay's
pub const ANCHOR_FRACTION: f64 = 0.5;

/// Crossing search, by Newton steps kept inside a bracket: steps at most
const CROSSING_HALVINGS: usize = 200;

/// The fitter check recovers each parameter of an ideal ramp within this share.
pub const RECOVERY_LIMIT: f64 = 0.005;

// ---------------------------------------------------------------------------
// Ramp
// ---------------------------------------------------------------------------

/// A voltage ramp from rail to rail that starts `t0` after the input's 50 %
/// crossing and lasts `dt`, behind `r_th`.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Ramp {
    pub t0: f64,
    pub dt: f64,
    pub r_th: f64,
}

/// Share of the swing across a capacitor that a ramp of `dt`, started at
/// s = 0, charges through a resistance of time constant `tau`.
pub fn ramp_rc_response(s: f64, dt: f64, tau: f64) -> f64 {
    if s <= 0.0 {
        return 0.0;
    }
    if tau <= 0.0 {
        return (s / dt).min(1.0);
    }
    if s <= dt {
        (s - tau * (1.0 - (-s / tau).exp())) / dt
    } else {
        1.0 - tau / dt * ((-(s - dt) / tau).exp() - (-s / tau).exp())
    }
}

/// Derivatives of `ramp_rc_response` in s, dt and tau.
pub fn ramp_rc_gradient(s: f64, dt: f64, tau: f64) -> [f64; 3] {
    if s <= 0.0 || tau <= 0.0 {
        return [0.0; 3];
    }
    let b = (-s / tau).exp();
    if s <= dt {
        let v = (s - tau * (1.0 - b)) / dt;
        [(1.0 - b) / dt, -v / dt, -(1.0 - b - s / tau * b) / dt]
    } else {
        let a = (-(s - dt) / tau).exp();
        [(a - b) / dt, tau / (dt * dt) * (a - b) - a / dt, -(a - b) / dt - (a * (s - dt) - b * s) / (tau * dt)]
    }
}

impl Ramp {
    /// share of the swing at `t` after the input's 50 % crossing, into `c`
    pub fn response(&self, c: f64, t: f64) -> f64 {
        ramp_rc_response(t - self.t0, self.dt, self.r_th * c)
    }

    /// time at which the response into `c` reaches `fraction`
    pub fn crossing(&self, c: f64, fraction: f64) -> Result<f64> {
        if !(fraction > 0.0 && fraction < 1.0) {
            fail!("a crossing fraction must lie strictly between 0 and 1, not {fraction}");
        }
        if !(self.dt > 0.0 && self.r_th >= 0.0 && c > 0.0 && self.t0.is_finite()) {
            fail!("ramp t0 {:e} s, dt {:e} s, r_th {:e} ohm into {c:e} F has no crossing", self.t0, self.dt, self.r_th);
        }
        let tau = self.r_th * c;
        let (mut low, mut high) = (self.t0, self.t0 + self.dt + tau * 60.0 + self.dt);
        if self.response(c, high) < fraction {
            fail!("ramp into {c:e} F does not reach {fraction} by {high:e} s");
        }
        // Newton steps on the response, kept inside the bracket by halving
        let mut t = 0.5 * (low + high);
        for _ in 0..CROSSING_HALVINGS {
            let error = self.response(c, t) - fraction;
            if error < 0.0 {
                low = t;
            } else {
                high = t;
            }
            let slope = match tau > 0.0 {
                true => ramp_rc_gradient(t - self.t0, self.dt, tau)[0],
                false => 1.0 / self.dt,
            };
            let newton = t - error / slope;
            let next = if slope > 0.0 && newton > low && newton < high { newton } else { 0.5 * (low + high) };
            if (next - t).abs() <= 1e-13 * (self.dt + tau) || high - low <= 1e-13 * (self.dt + tau) {
                return Ok(next);
            }
            t = next;
        }
        Ok(t)
    }

    /// delay into `c`, input 50 % to output 50 %
    pub fn delay(&self, c: f64) -> Result<f64> {
        self.crossing(c, 0.5)
    }
}

// ---------------------------------------------------------------------------
// Fit
// ---------------------------------------------------------------------------

/// one fitted ramp and how well it follows the crossings
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct RampFit {
    pub ramp: Ramp,
    /// root mean square of the fraction residuals
    pub rms: f64,
    pub iterations: usize,
}

/// crossing times checked before a fit
fn check_crossings(load: f64, fractions: &[f64], times: &[f64]) -> Result<()> {
    if !(load > 0.0 && load.is_finite()) {
        fail!("a ramp fit needs a positive load, not {load:e} F");
    }
    if fractions.len() != times.len() {
        fail!("{} fractions against {} crossing times", fractions.len(), times.len());
    }
    if fractions.len() < 4 {
        fail!("a three-parameter ramp fit needs at least four crossings, {} given", fractions.len());
    }
    if fractions.iter().chain(times).any(|v| !v.is_finite()) {
        fail!("a crossing fraction or time is not finite");
    }
    if fractions.iter().any(|&f| !(f > 0.0 && f < 1.0)) {
        fail!("crossing fractions must lie strictly between 0 and 1");
    }
    if fractions.windows(2).any(|w| w[1] <= w[0]) || times.windows(2).any(|w| w[1] <= w[0]) {
        fail!("crossing fractions and times must both increase");
    }
    Ok(())
}

/// The fitted crossings: the fraction the ramp must pass at its measured time,
/// and the others, fitted by least squares.
struct Crossings<'a> {
    load: f64,
    fractions: &'a [f64],
    times: &'a [f64],
    /// time of ANCHOR_FRACTION
    anchor: f64,
    /// time scale of the parameters
    scale: f64,
}

/// Parameters in the fit: the logarithms of dt and tau over the time scale,
/// which keeps both positive. t0 follows from them, so that the ramp passes
/// the anchor crossing at its measured time.
impl Crossings<'_> {
    fn shape(&self, p: &Vector2<f64>) -> (f64, f64) {
        (p[0].exp() * self.scale, p[1].exp() * self.scale)
    }

    /// anchor crossing of the ramp started at s = 0
    fn anchor_offset(&self, dt: f64, tau: f64) -> f64 {
        let ramp = Ramp { t0: 0.0, dt, r_th: tau / self.load };
        ramp.crossing(self.load, ANCHOR_FRACTION).unwrap_or(f64::NAN)
    }

    fn ramp(&self, p: &Vector2<f64>) -> Ramp {
        let (dt, tau) = self.shape(p);
        Ramp { t0: self.anchor - self.anchor_offset(dt, tau), dt, r_th: tau / self.load }
    }

    fn residuals(&self, p: &Vector2<f64>) -> DVector<f64> {
        let ramp = self.ramp(p);
        DVector::from_iterator(self.times.len(), self.times.iter().zip(self.fractions).map(|(&t, &f)| ramp.response(self.load, t) - f))
    }

    /// Each residual moves with dt and tau directly, and through t0, whose
    /// change keeps the anchor crossing in place.
    fn jacobian(&self, p: &Vector2<f64>) -> DMatrix<f64> {
        let (dt, tau) = self.shape(p);
        let offset = self.anchor_offset(dt, tau);
        let [at_s, at_dt, at_tau] = ramp_rc_gradient(offset, dt, tau);
        let (offset_dt, offset_tau) = (-at_dt / at_s, -at_tau / at_s);
        let t0 = self.anchor - offset;
        let mut j = DMatrix::zeros(self.times.len(), 2);
        for (k, &t) in self.times.iter().enumerate() {
            let [ds, ddt, dtau] = ramp_rc_gradient(t - t0, dt, tau);
            j[(k, 0)] = dt * (ddt + ds * offset_dt);
            j[(k, 1)] = tau * (dtau + ds * offset_tau);
        }
        j
    }

    /// one Levenberg-Marquardt descent from a start
    fn descend(&self, start: Vector2<f64>) -> (Vector2<f64>, f64, usize, bool) {
        let mut p = start;
        let mut r = self.residuals(&p);
        let mut cost = r.norm_squared();
        if !cost.is_finite() {
            return (p, cost, 0, false);
        }
        let mut lambda = LAMBDA_START;
        for iteration in 1..=FIT_ITERATIONS {
            let j = self.jacobian(&p);
            let a: Matrix2<f64> = (j.transpose() * &j).fixed_view::<2, 2>(0, 0).into_owned();
            let g: Vector2<f64> = (j.transpose() * &r).fixed_rows::<2>(0).into_owned();
            let mut improved = false;
            while lambda <= LAMBDA_LARGEST {
                let mut damped = a;
                for k in 0..2 {
                    damped[(k, k)] += lambda * a[(k, k)].max(1e-12);
                }
                let Some(step) = damped.lu().solve(&-g) else {
                    lambda *= 10.0;
                    continue;
                };
                let trial = p + step;
                let trial_r = self.residuals(&trial);
                let trial_cost = trial_r.norm_squared();
                if trial_cost.is_finite() && trial_cost < cost {
                    let change = cost - trial_cost;
                    p = trial;
                    r = trial_r;
                    cost = trial_cost;
                    lambda = (lambda / 10.0).max(1e-15);
                    improved = true;
                    if change <= CONVERGED * cost.max(1e-30) || step.amax() <= LEAST_STEP {
                        return (p, cost, iteration, true);
                    }
                    break;
                }
                lambda *= 10.0;
            }
            if !improved {
                // no step lowers the residual: a minimum to the solver's precision
                return (p, cost, iteration, true);
            }
        }
        (p, cost, FIT_ITERATIONS, false)
    }
}

/// Fits a ramp to the output crossing times (after the input's 50 % crossing)
/// at the given fractions of the swing, into `load`. The ramp passes the 50 %
/// crossing at its measured time, so the fit keeps the delay, and dt and r_th
/// follow the other crossings by least squares.
pub fn fit_ramp(load: f64, fractions: &[f64], times: &[f64]) -> Result<RampFit> {
    check_crossings(load, fractions, times)?;
    let Some(at) = fractions.iter().position(|&f| f == ANCHOR_FRACTION) else {
        fail!("the crossings have no {} % point, which the ramp must pass", 100.0 * ANCHOR_FRACTION);
    };
    let (first, last) = (times[0], times[times.len() - 1]);
    let crossings = Crossings { load, fractions, times, anchor: times[at], scale: last - first };
    let mut best: Option<(Vector2<f64>, f64, usize)> = None;
    for ratio in START_RATIOS {
        let dt = 0.8 * crossings.scale;
        let start = Vector2::new((dt / crossings.scale).ln(), (ratio * dt / crossings.scale).ln());
        let (p, cost, iterations, converged) = crossings.descend(start);
        if converged && best.as_ref().is_none_or(|b| cost < b.1) {
            best = Some((p, cost, iterations));
        }
    }
    let Some((p, cost, iterations)) = best else {
        fail!("no ramp fit into {load:e} F converged within {FIT_ITERATIONS} iterations from any start");
    };
    let ramp = crossings.ramp(&p);
    if !(ramp.t0.is_finite() && ramp.dt.is_finite() && ramp.r_th.is_finite()) {
        fail!("the ramp fit into {load:e} F gave a parameter that is not finite");
    }
    Ok(RampFit { ramp, rms: (cost / times.len() as f64).sqrt(), iterations })
}

/// Each parameter of a fitted ramp within RECOVERY_LIMIT of the ramp that made
/// the crossings; the worst share is returned.
pub fn check_recovery(made: &Ramp, fitted: &Ramp) -> Result<f64> {
    let mut worst: f64 = 0.0;
    for (name, a, b) in [("t0", made.t0, fitted.t0), ("dt", made.dt, fitted.dt), ("r_th", made.r_th, fitted.r_th)] {
        if !(a.is_finite() && b.is_finite()) || a == 0.0 {
            fail!("{name}: {a:e} made, {b:e} fitted, cannot be compared");
        }
        let share = (b - a).abs() / a.abs();
        if !(share <= RECOVERY_LIMIT) {
            fail!("{name}: {b:e} fitted against {a:e}, {:.3} % off, past the {:.1} % limit", 100.0 * share, 100.0 * RECOVERY_LIMIT);
        }
        worst = worst.max(share);
    }
    Ok(worst)
}

// ---------------------------------------------------------------------------
// Ramp tables
// ---------------------------------------------------------------------------

/// Ramps of one arc and output edge at one temperature, over load (x) and
/// input table slew (y), interpolated bilinearly inside the fitted grid.
#[derive(Clone, Debug, PartialEq)]
pub struct RampTable {
    pub t0: Table2,
    pub dt: Table2,
    pub r_th: Table2,
    /// root mean square fraction residual of each fit, same grid
    pub rms: Table2,
}

impl RampTable {
    /// fits at each load and slew; `times[l][s]` are the crossings at `fractions`
    pub fn fit(loads: &[f64], slews: &[f64], fractions: &[f64], times: &[Vec<Vec<f64>>]) -> Result<RampTable> {
        if times.len() != loads.len() || times.iter().any(|row| row.len() != slews.len()) {
            fail!("crossings for {} loads and {} slews do not match the grid", loads.len(), slews.len());
        }
        let mut grids = [vec![vec![0.0; slews.len()]; loads.len()], vec![vec![0.0; slews.len()]; loads.len()], vec![vec![0.0; slews.len()]; loads.len()], vec![vec![0.0; slews.len()]; loads.len()]];
        for (l, &load) in loads.iter().enumerate() {
            for (s, &slew) in slews.iter().enumerate() {
                let fit = fit_ramp(load, fractions, &times[l][s]).map_err(|e| e.context(format!("into {load:e} F at slew {slew:e} s")))?;
                grids[0][l][s] = fit.ramp.t0;
                grids[1][l][s] = fit.ramp.dt;
                grids[2][l][s] = fit.ramp.r_th;
                grids[3][l][s] = fit.rms;
            }
        }
        let [t0, dt, r_th, rms] = grids;
        let table = |values| Table2::new(loads.to_vec(), slews.to_vec(), values);
        Ok(RampTable { t0: table(t0)?, dt: table(dt)?, r_th: table(r_th)?, rms: table(rms)? })
    }

    /// the ramp at a load and slew inside the grid
    pub fn at(&self, load: f64, slew: f64) -> Result<Ramp> {
        Ok(Ramp { t0: self.t0.at(load, slew)?, dt: self.dt.at(load, slew)?, r_th: self.r_th.at(load, slew)? })
    }

    pub fn loads(&self) -> &[f64] {
        &self.t0.x
    }

    pub fn slews(&self) -> &[f64] {
        &self.t0.y
    }
}

// ---------------------------------------------------------------------------
// Ramp models
// ---------------------------------------------------------------------------

/// The ramp of one cell, arc and output edge at one temperature.
#[derive(Clone, Debug, PartialEq)]
pub struct RampModel {
    /// full cell name
    pub cell: String,
    /// output pin
    pub pin: String,
    pub related_pin: String,
    /// output edge
    pub edge: Edge,
    pub temperature: f64,
    pub vdd: f64,
    pub table: RampTable,
}

impl RampModel {
    /// subcircuit name, as in `sky130_fd_sc_hd__inv_2__ramp_A_rise`
    pub fn name(&self) -> String {
        format!("{}__ramp_{}_{}", self.cell, self.related_pin, self.edge.name())
    }

    /// as in `A to Y rise`
    pub fn label(&self) -> String {
        format!("{} to {} {}", self.related_pin, self.pin, self.edge.name())
    }

    /// least alignment delay td at which the ramp starts after time 0, over the grid
    pub fn least_td(&self) -> f64 {
        self.table.t0.values.iter().flatten().fold(f64::NEG_INFINITY, |m, &t0| m.max(-t0)).max(0.0)
    }
}

/// One arc and output edge to fit: the crossing times at each load and slew.
pub struct RampSource<'a> {
    pub related_pin: &'a str,
    pub edge: Edge,
    pub loads: &'a [f64],
    pub slews: &'a [f64],
    pub fractions: &'a [f64],
    /// `times[l][s]`, after the input's 50 % crossing
    pub times: Vec<Vec<Vec<f64>>>,
}

/// ramp model of one arc and edge of a cell at a temperature
pub fn ramp_model(cell: &str, pin: &str, vdd: f64, temperature: f64, source: &RampSource) -> Result<RampModel> {
    let table = RampTable::fit(source.loads, source.slews, source.fractions, &source.times)
        .map_err(|e| e.context(format!("{cell} {} to {pin} {} at {temperature} C", source.related_pin, source.edge.name())))?;
    Ok(RampModel { cell: cell.to_string(), pin: pin.to_string(), related_pin: source.related_pin.to_string(), edge: source.edge, temperature, vdd, table })
}

// ---------------------------------------------------------------------------
// Fitter check
// ---------------------------------------------------------------------------

/// Ideal ramps and loads of the fitter check, with r_th * c from 0.5 to 0.8 of
/// dt, where the crossings carry all three parameters.
pub const CHECK_CASES: [(Ramp, f64); 3] = [
    (Ramp { t0: 100e-12, dt: 200e-12, r_th: 1000.0 }, 100e-15),
    (Ramp { t0: 40e-12, dt: 80e-12, r_th: 3000.0 }, 20e-15),
    (Ramp { t0: 300e-12, dt: 1e-9, r_th: 500.0 }, 1600e-15),
];

/// transient of the check; crossings moved by under 0.01 ps against 0.1 ps
const CHECK_TIME_STEP: f64 = 0.1e-12;
const CHECK_MAX_STEP: f64 = 0.5e-12;

/// crossing fractions of every fit: 5 to 95 % in 5 % steps
pub fn fit_fractions() -> Vec<f64> {
    (1..=19).map(|f| f as f64 / 20.0).collect()
}

/// the ngspice deck of the fitter check
pub fn check_deck() -> Result<Deck> {
    let mut circuits = String::new();
    let mut measures = String::new();
    let mut figures = Vec::new();
    let mut stop: f64 = 0.0;
    for (k, (ramp, load)) in CHECK_CASES.iter().enumerate() {
        circuits += &format!(
            "vramp{k} ramp{k} 0 pwl(0 0 {} 0 {} 1)\nrth{k} ramp{k} y{k} {}\ncload{k} y{k} 0 {}\n",
            number(ramp.t0),
            number(ramp.t0 + ramp.dt),
            number(ramp.r_th),
            number(*load)
        );
        stop = stop.max(ramp.t0 + ramp.dt + 12.0 * ramp.r_th * load);
        for (f, fraction) in fit_fractions().iter().enumerate() {
            let name = format!("case{k}_f{}", f + 1);
            measures += &format!("meas tran {name} when v(y{k})={} cross=1 > /dev/null\n", number(*fraction));
            measures += &format!("echo \"{name} = $&{name}\"\n");
            figures.push(name);
        }
    }
    let text = render(
        "ramp_check",
        &[
            ("title", "swank ramp fitter check".to_string()),
            ("circuits", circuits),
            ("measures", measures),
            ("time_step", number(CHECK_TIME_STEP)),
            ("max_step", number(CHECK_MAX_STEP)),
            ("stop", number(stop)),
        ],
    )?;
    Ok(Deck { name: "ramp_check".to_string(), text, includes: vec![], figures })
}

/// one case of the check: the ramp made, the ramp fitted, the worst share
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct CheckCase {
    pub made: Ramp,
    pub load: f64,
    pub fitted: Ramp,
    pub worst: f64,
}

/// Fits each case from the deck's crossings; a parameter past RECOVERY_LIMIT
/// or a missing crossing fails.
pub fn check_results(figures: &BTreeMap<String, f64>) -> Result<Vec<CheckCase>> {
    let mut cases = Vec::new();
    for (k, (made, load)) in CHECK_CASES.iter().enumerate() {
        let in_case = |e: crate::Error| e.context(format!("ramp fitter check, case {k}"));
        let times = (1..=19).map(|f| figure(figures, &format!("case{k}_f{f}"))).collect::<Result<Vec<f64>>>().map_err(in_case)?;
        let fitted = fit_ramp(*load, &fit_fractions(), &times).map_err(in_case)?.ramp;
        let worst = check_recovery(made, &fitted).map_err(in_case)?;
        cases.push(CheckCase { made: *made, load: *load, fitted, worst });
    }
    Ok(cases)
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    fn fractions() -> Vec<f64> {
        (1..=19).map(|f| f as f64 / 20.0).collect()
    }

    fn crossings(ramp: &Ramp, load: f64) -> Vec<f64> {
        fractions().iter().map(|&f| ramp.crossing(load, f).unwrap()).collect()
    }

    #[test]
    fn response_by_hand() {
        // tau = 1 ns * 100 fF... r_th 1 kohm into 100 fF is 100 ps; dt 200 ps; at s = 100 ps
        // (100 - 100 (1 - e^-1)) / 200 = 0.18394
        let ramp = Ramp { t0: 50e-12, dt: 200e-12, r_th: 1e3 };
        let v = ramp.response(100e-15, 150e-12);
        assert!((v - 0.183940).abs() < 1e-6, "{v}");
        // after the ramp, s = 300 ps: 1 - 0.5 (e^-1 - e^-3) = 0.840954
        let v = ramp.response(100e-15, 350e-12);
        assert!((v - 0.840954).abs() < 1e-6, "{v}");
        assert_eq!(ramp.response(100e-15, 40e-12), 0.0);
    }

    #[test]
    fn gradient_against_differences() {
        for (s, dt, tau) in [(40e-12, 100e-12, 30e-12), (250e-12, 100e-12, 80e-12), (90e-12, 100e-12, 500e-12)] {
            let g = ramp_rc_gradient(s, dt, tau);
            let h = 1e-17;
            let numeric = [
                (ramp_rc_response(s + h, dt, tau) - ramp_rc_response(s - h, dt, tau)) / (2.0 * h),
                (ramp_rc_response(s, dt + h, tau) - ramp_rc_response(s, dt - h, tau)) / (2.0 * h),
                (ramp_rc_response(s, dt, tau + h) - ramp_rc_response(s, dt, tau - h)) / (2.0 * h),
            ];
            for k in 0..3 {
                assert!((g[k] - numeric[k]).abs() <= 1e-5 * numeric[k].abs().max(1e6), "{k}: {} against {}", g[k], numeric[k]);
            }
        }
    }

    #[test]
    fn delay_by_hand() {
        // No resistance: the 50 % point is t0 + dt / 2. With tau = dt the 50 %
        // crossing solves (s - tau (1 - e^(-s/tau))) / dt = 0.5 past s = dt:
        // 1 - (e^(-(s-dt)/tau) - e^(-s/tau)) = 0.5 gives s = dt + tau ln(2 (1 - e^-1)) = 1.23447 dt.
        let ideal = Ramp { t0: 10e-12, dt: 100e-12, r_th: 0.0 };
        assert!((ideal.delay(50e-15).unwrap() - 60e-12).abs() < 1e-16);
        let ramp = Ramp { t0: 10e-12, dt: 100e-12, r_th: 1e3 };
        let expected = 10e-12 + 100e-12 * (1.0 + (2.0 * (1.0 - (-1.0f64).exp())).ln());
        let delay = ramp.delay(100e-15).unwrap();
        assert!((delay - expected).abs() < 1e-16, "{delay} against {expected}");
        assert!((expected - 133.447e-12).abs() < 1e-15);
        // a factor of 2 on the resistance or the load moves it by tens of ps
        assert!((ramp.delay(200e-15).unwrap() - expected).abs() > 20e-12);
    }

    #[test]
    fn fit_recovers_an_exact_ramp() {
        for (ramp, load) in [
            (Ramp { t0: 30e-12, dt: 120e-12, r_th: 900.0 }, 100e-15),
            (Ramp { t0: -20e-12, dt: 600e-12, r_th: 150.0 }, 20e-15),
            (Ramp { t0: 80e-12, dt: 50e-12, r_th: 50.0 }, 1600e-15),
        ] {
            let fit = fit_ramp(load, &fractions(), &crossings(&ramp, load)).unwrap();
            let worst = check_recovery(&ramp, &fit.ramp).unwrap();
            assert!(worst < 1e-4, "{ramp:?} fitted as {:?}", fit.ramp);
        }
    }

    #[test]
    fn recovery_limit_both_ways() {
        let made = Ramp { t0: 100e-12, dt: 200e-12, r_th: 1000.0 };
        let inside = Ramp { t0: 100e-12 * 1.00499, dt: 200e-12 * (1.0 - 0.00499), r_th: 1000.0 };
        assert!(check_recovery(&made, &inside).is_ok());
        for past in [
            Ramp { t0: 100e-12 * 1.00501, ..made },
            Ramp { dt: 200e-12 * (1.0 - 0.00501), ..made },
            Ramp { r_th: 1000.0 * 1.00501, ..made },
        ] {
            assert!(check_recovery(&made, &past).is_err(), "{past:?}");
        }
        assert!(check_recovery(&made, &Ramp { r_th: f64::NAN, ..made }).is_err());
    }

    #[test]
    fn garbled_crossings_fail() {
        let ramp = Ramp { t0: 30e-12, dt: 120e-12, r_th: 900.0 };
        let good = crossings(&ramp, 100e-15);
        let f = fractions();
        assert!(fit_ramp(100e-15, &f[..18], &good).is_err());
        assert!(fit_ramp(100e-15, &f[..3], &good[..3]).is_err());
        let mut swapped = good.clone();
        swapped.swap(4, 5);
        assert!(fit_ramp(100e-15, &f, &swapped).is_err());
        let mut broken = good.clone();
        broken[7] = f64::NAN;
        assert!(fit_ramp(100e-15, &f, &broken).is_err());
        assert!(fit_ramp(0.0, &f, &good).is_err());
        assert!(fit_ramp(100e-15, &[], &[]).is_err());
    }
}
