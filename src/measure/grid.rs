// ---------------------------------------------------------------------------
// grid.rs                NLDM grid rule and refinement rounds
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;

use crate::table::Table2;
use crate::{fail, Result};

/// axis points before refinement
pub const START_POINTS: usize = 7;

/// most points on one axis
pub const MAX_AXIS_POINTS: usize = 14;

/// rounds that may add points
pub const REFINEMENT_ROUNDS: usize = 4;

/// relative allowance with a floor
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Tolerance {
    pub relative: f64,
    pub absolute: f64,
}

/// half the timing bound
pub const HALF_TIMING_BOUND: Tolerance = Tolerance { relative: 0.025, absolute: 1e-12 };

impl Tolerance {
    pub fn allowed(&self, direct: f64) -> f64 {
        (self.relative * direct.abs()).max(self.absolute)
    }
}

/// log-spaced, both ends included
pub fn log_axis(first: f64, last: f64, count: usize) -> Result<Vec<f64>> {
    if !(first.is_finite() && last.is_finite() && first > 0.0 && last > first) {
        fail!("log axis needs 0 < first < last, got {first:e} and {last:e}");
    }
    if count < 2 {
        fail!("log axis needs at least two points, got {count}");
    }
    let ratio = (last / first).ln();
    let mut axis: Vec<f64> =
        (0..count).map(|k| first * (ratio * k as f64 / (count - 1) as f64).exp()).collect();
    axis[count - 1] = last;
    Ok(axis)
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum Axis {
    Slew,
    Load,
}

/// missing interval and its misfit
#[derive(Clone, Debug, PartialEq)]
pub struct Miss {
    pub axis: Axis,
    pub midpoint: f64,
    pub ratio: f64,
}

/// result of one round
#[derive(Clone, Debug, PartialEq)]
pub struct Refinement {
    pub slews: Vec<f64>,
    pub loads: Vec<f64>,
    pub added: usize,
    /// misses past a full axis
    pub left: Vec<Miss>,
    /// worst misfit of every point
    pub worst: f64,
}

/// interval midpoints on both axes
pub fn midpoints(slews: &[f64], loads: &[f64]) -> Vec<(f64, f64)> {
    let mut points = Vec::new();
    for pair in slews.windows(2) {
        let middle = 0.5 * (pair[0] + pair[1]);
        points.extend(loads.iter().map(|&load| (middle, load)));
    }
    for pair in loads.windows(2) {
        let middle = 0.5 * (pair[0] + pair[1]);
        points.extend(slews.iter().map(|&slew| (slew, middle)));
    }
    points
}

/// centres of the grid's cells
pub fn centres(slews: &[f64], loads: &[f64]) -> Vec<(f64, f64)> {
    let mut points = Vec::new();
    for pair in slews.windows(2) {
        let slew = 0.5 * (pair[0] + pair[1]);
        points.extend(loads.windows(2).map(|l| (slew, 0.5 * (l[0] + l[1]))));
    }
    points
}

/// Midpoints that miss join their axis, the worst first while it has room;
/// `direct` gives the run values in the order of `tables`.
pub fn refine_round(
    tables: &[&Table2],
    direct: &dyn Fn(f64, f64) -> Result<Vec<f64>>,
    tolerance: Tolerance,
    max_points: usize,
) -> Result<Refinement> {
    let Some(first) = tables.first() else { fail!("refinement needs at least one table") };
    if tables.iter().any(|t| t.x != first.x || t.y != first.y) {
        fail!("refinement tables do not share their axes");
    }
    let (slews, loads) = (&first.x, &first.y);

    let mut worst: BTreeMap<(Axis, usize), f64> = BTreeMap::new();
    let mut worst_of_all: f64 = 0.0;
    let mut check = |intervals: &[(Axis, usize)], slew: f64, load: f64| -> Result<()> {
        let values = direct(slew, load)?;
        if values.len() != tables.len() {
            fail!("direct run at ({slew:e}, {load:e}) gave {} values for {} tables", values.len(), tables.len());
        }
        for (table, &value) in tables.iter().zip(&values) {
            if !value.is_finite() {
                fail!("direct run at ({slew:e}, {load:e}) is not finite");
            }
            let ratio = (table.at(slew, load)? - value).abs() / tolerance.allowed(value);
            worst_of_all = worst_of_all.max(ratio);
            for &interval in intervals {
                let entry = worst.entry(interval).or_insert(0.0);
                *entry = entry.max(ratio);
            }
        }
        Ok(())
    };
    for (i, pair) in slews.windows(2).enumerate() {
        for &load in loads.iter() {
            check(&[(Axis::Slew, i)], 0.5 * (pair[0] + pair[1]), load)?;
        }
    }
    for (j, pair) in loads.windows(2).enumerate() {
        for &slew in slews.iter() {
            check(&[(Axis::Load, j)], slew, 0.5 * (pair[0] + pair[1]))?;
        }
    }
    // centres: worst figure only
    for (slew, load) in centres(slews, loads) {
        check(&[], slew, load)?;
    }

    let mut refinement =
        Refinement { slews: slews.clone(), loads: loads.clone(), added: 0, left: Vec::new(), worst: worst_of_all };
    for axis in [Axis::Slew, Axis::Load] {
        let grid = if axis == Axis::Slew { slews } else { loads };
        let mut misses: Vec<Miss> = worst
            .iter()
            .filter(|(&(a, _), &ratio)| a == axis && ratio > 1.0)
            .map(|(&(_, i), &ratio)| Miss { axis, midpoint: 0.5 * (grid[i] + grid[i + 1]), ratio })
            .collect();
        misses.sort_by(|a, b| b.ratio.total_cmp(&a.ratio));
        let room = max_points.saturating_sub(grid.len());
        let target = if axis == Axis::Slew { &mut refinement.slews } else { &mut refinement.loads };
        for (k, miss) in misses.into_iter().enumerate() {
            if k < room {
                target.push(miss.midpoint);
                refinement.added += 1;
            } else {
                refinement.left.push(miss);
            }
        }
        target.sort_by(f64::total_cmp);
    }
    Ok(refinement)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn surface(slews: &[f64], loads: &[f64], f: &dyn Fn(f64, f64) -> f64) -> Table2 {
        let values = slews.iter().map(|&s| loads.iter().map(|&c| f(s, c)).collect()).collect();
        Table2::new(slews.to_vec(), loads.to_vec(), values).unwrap()
    }

    fn round(slews: &[f64], loads: &[f64], f: &dyn Fn(f64, f64) -> f64, max_points: usize) -> Refinement {
        let table = surface(slews, loads, f);
        refine_round(&[&table], &|s, c| Ok(vec![f(s, c)]), HALF_TIMING_BOUND, max_points).unwrap()
    }

    // kit-like axes
    fn axes() -> (Vec<f64>, Vec<f64>) {
        (log_axis(10e-12, 1.5e-9, 7).unwrap(), log_axis(0.5e-15, 330e-15, 7).unwrap())
    }

    #[test]
    fn log_axis_ends_and_ratio() {
        let axis = log_axis(1.0, 64.0, 7).unwrap();
        let expected = [1.0, 2.0, 4.0, 8.0, 16.0, 32.0, 64.0];
        for (a, e) in axis.iter().zip(expected) {
            assert!((a - e).abs() < 1e-12 * e);
        }
        assert!(log_axis(0.0, 1.0, 7).is_err());
        assert!(log_axis(2.0, 1.0, 7).is_err());
        assert!(log_axis(1.0, 2.0, 1).is_err());
    }

    #[test]
    fn midpoints_cover_both_axes() {
        let points = midpoints(&[1.0, 3.0, 5.0], &[10.0, 20.0]);
        assert_eq!(points, vec![(2.0, 10.0), (2.0, 20.0), (4.0, 10.0), (4.0, 20.0), (1.0, 15.0), (3.0, 15.0), (5.0, 15.0)]);
    }

    #[test]
    fn centres_lie_between_grid_points_in_both_axes() {
        assert_eq!(centres(&[1.0, 3.0, 5.0], &[10.0, 20.0, 40.0]), vec![(2.0, 15.0), (2.0, 30.0), (4.0, 15.0), (4.0, 30.0)]);
        assert!(centres(&[1.0], &[10.0, 20.0]).is_empty());
    }

    // bump at the centre alone
    #[test]
    fn centre_miss_counts_in_the_worst_figure() {
        let slews = [0.0, 100e-12];
        let loads = [1e-15, 3e-15];
        let base = 10e-12;
        let table = surface(&slews, &loads, &|_, _| base);
        let direct = |s: f64, c: f64| Ok(vec![if s == 50e-12 && c == 2e-15 { base + 3e-12 } else { base }]);
        let r = refine_round(&[&table], &direct, HALF_TIMING_BOUND, MAX_AXIS_POINTS).unwrap();
        assert_eq!(r.added, 0);
        assert!((r.worst - 3.0).abs() < 1e-9, "worst {}", r.worst);
        let quiet = refine_round(&[&table], &|_, _| Ok(vec![base]), HALF_TIMING_BOUND, MAX_AXIS_POINTS).unwrap();
        assert!(quiet.worst < 1e-9, "worst {}", quiet.worst);
    }

    #[test]
    fn bilinear_surface_adds_nothing() {
        let (slews, loads) = axes();
        // bilinear delay surface
        let f = |s: f64, c: f64| 20e-12 + 0.3 * s + 4e3 * c + 2e9 * s * c;
        let r = round(&slews, &loads, &f, MAX_AXIS_POINTS);
        assert_eq!(r.added, 0);
        assert!(r.left.is_empty());
        assert_eq!((r.slews, r.loads), (slews, loads));
    }

    #[test]
    fn sharp_bend_adds_points_at_the_bend() {
        let (slews, loads) = axes();
        // bend at 200 ps
        let f = |s: f64, c: f64| 50e-12 + 4e3 * c + 2.0 * (s - 200e-12).max(0.0);
        let r = round(&slews, &loads, &f, MAX_AXIS_POINTS);
        assert!(r.added >= 1);
        assert_eq!(r.loads, loads);
        let added: Vec<f64> = r.slews.iter().copied().filter(|s| !slews.contains(s)).collect();
        let bend = slews.iter().position(|&s| s > 200e-12).unwrap();
        let expected = 0.5 * (slews[bend - 1] + slews[bend]);
        assert_eq!(added, vec![expected]);
    }

    // bump at the slew midpoint
    fn bump_case(base: f64, bump: f64) -> Refinement {
        let slews = [0.0, 100e-12];
        let loads = [1e-15, 2e-15];
        let table = surface(&slews, &loads, &|_, _| base);
        let direct = |s: f64, _c: f64| Ok(vec![if s == 50e-12 { base + bump } else { base }]);
        refine_round(&[&table], &direct, HALF_TIMING_BOUND, MAX_AXIS_POINTS).unwrap()
    }

    #[test]
    fn relative_limit_just_past_and_just_inside() {
        // 2.5 % of about 100 ps is 2.5 ps, above the 1 ps floor; the allowance is taken
        // from the direct value d, so base = d (1 -+ 0.025 k) puts the miss at k times the limit
        let base = 100e-12;
        let bump = |k: f64, sign: f64| base / (1.0 - sign * 0.025 * k) - base;
        assert_eq!(bump_case(base, bump(0.99, 1.0)).added, 0);
        assert_eq!(bump_case(base, bump(1.01, 1.0)).added, 1);
        assert_eq!(bump_case(base, bump(0.99, -1.0)).added, 0);
        assert_eq!(bump_case(base, bump(1.01, -1.0)).added, 1);
    }

    #[test]
    fn absolute_limit_just_past_and_just_inside() {
        // at 10 ps, 2.5 % is 0.25 ps, so the 1 ps floor rules
        let base = 10e-12;
        assert_eq!(bump_case(base, 0.99e-12).added, 0);
        assert_eq!(bump_case(base, 1.01e-12).added, 1);
        assert_eq!(bump_case(base, -0.99e-12).added, 0);
        assert_eq!(bump_case(base, -1.01e-12).added, 1);
    }

    #[test]
    fn any_table_missing_adds_the_point() {
        let slews = [0.0, 100e-12];
        let loads = [1e-15, 2e-15];
        let good = surface(&slews, &loads, &|_, _| 10e-12);
        let bent = surface(&slews, &loads, &|_, _| 10e-12);
        let direct = |s: f64, _c: f64| Ok(vec![10e-12, if s == 50e-12 { 12e-12 } else { 10e-12 }]);
        let r = refine_round(&[&good, &bent], &direct, HALF_TIMING_BOUND, MAX_AXIS_POINTS).unwrap();
        assert_eq!(r.slews, vec![0.0, 50e-12, 100e-12]);
        let r = refine_round(&[&bent, &good], &|s, c| direct(s, c).map(|v| vec![v[1], v[0]]), HALF_TIMING_BOUND, MAX_AXIS_POINTS)
            .unwrap();
        assert_eq!(r.slews, vec![0.0, 50e-12, 100e-12]);
    }

    #[test]
    fn cap_of_fourteen_points() {
        // curved in both axes
        let slews = log_axis(10e-12, 1.5e-9, 13).unwrap();
        let loads = log_axis(0.5e-15, 330e-15, 14).unwrap();
        let f = |s: f64, c: f64| 1e-9 * ((s / 1e-12).sqrt().sin() + (c / 1e-15).sqrt().cos() + 3.0);
        let r = round(&slews, &loads, &f, MAX_AXIS_POINTS);
        assert_eq!(r.slews.len(), MAX_AXIS_POINTS);
        assert_eq!(r.loads.len(), MAX_AXIS_POINTS);
        assert_eq!(r.added, 1);
        assert!(r.left.iter().any(|m| m.axis == Axis::Load));
        assert!(r.left.iter().any(|m| m.axis == Axis::Slew));
        // worst slew miss added
        let added = r.slews.iter().copied().find(|s| !slews.contains(s)).unwrap();
        let worst_left = r.left.iter().filter(|m| m.axis == Axis::Slew).map(|m| m.ratio).fold(0.0, f64::max);
        let table = surface(&slews, &loads, &f);
        let added_ratio = loads
            .iter()
            .map(|&c| (table.at(added, c).unwrap() - f(added, c)).abs() / HALF_TIMING_BOUND.allowed(f(added, c)))
            .fold(0.0, f64::max);
        assert!(added_ratio >= worst_left);
    }

    #[test]
    fn worst_miss_is_added_first_in_either_order() {
        // room for one point
        let slews = [0.0, 100e-12, 200e-12];
        let loads = [1e-15, 2e-15];
        let table = surface(&slews, &loads, &|_, _| 10e-12);
        for (first, second, expected) in [(3e-12, 5e-12, 150e-12), (5e-12, 3e-12, 50e-12)] {
            let direct = |s: f64, _c: f64| {
                Ok(vec![10e-12 + if s == 50e-12 { first } else if s == 150e-12 { second } else { 0.0 }])
            };
            let r = refine_round(&[&table], &direct, HALF_TIMING_BOUND, 4).unwrap();
            assert_eq!(r.added, 1);
            assert!(r.slews.contains(&expected), "{:?}", r.slews);
            assert_eq!(r.left.len(), 1);
        }
    }

    #[test]
    fn garbled_direct_run_fails() {
        let (slews, loads) = axes();
        let table = surface(&slews, &loads, &|_, _| 1e-11);
        assert!(refine_round(&[&table], &|_, _| Ok(vec![]), HALF_TIMING_BOUND, 14).is_err());
        assert!(refine_round(&[&table], &|_, _| Ok(vec![f64::NAN]), HALF_TIMING_BOUND, 14).is_err());
        assert!(refine_round(&[&table], &|_, _| crate::fail!("run failed"), HALF_TIMING_BOUND, 14).is_err());
        assert!(refine_round(&[], &|_, _| Ok(vec![]), HALF_TIMING_BOUND, 14).is_err());
    }
}
