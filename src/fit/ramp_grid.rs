// ---------------------------------------------------------------------------
// ramp_grid.rs           Ramp grid refinement at thirds of each interval
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;

use crate::fit::thevenin::RampTable;
use crate::measure::bench::{pin_key, Edge};
use crate::measure::grid::{Axis, Tolerance, HALF_TIMING_BOUND};
use crate::measure::sweep::{vt_fractions, vt_points_deck, vt_points_results, SweepSetup, VtPoint, VtTables};
use crate::spice::deck::Deck;
use crate::spice::runner::Runner;
use crate::kit::cells::ArcKind;
use crate::{fail, Result};

// ---------------------------------------------------------------------------
// Settings
// ---------------------------------------------------------------------------

/// rounds that may add points; each round runs its checks in decks of its own
pub const RAMP_ROUNDS: usize = 3;

/// most points on one axis, as for the NLDM grid
pub const RAMP_AXIS_POINTS: usize = 14;

/// a check misses past half the timing bound, as for the NLDM grid
pub const RAMP_TOLERANCE: Tolerance = HALF_TIMING_BOUND;

/// two points are one when both coordinates agree within this share
const SAME_POINT: f64 = 1e-9;

// ---------------------------------------------------------------------------
// Check points
// ---------------------------------------------------------------------------

/// a third and two thirds of interval i, geometrically
pub fn thirds(axis: &[f64], i: usize) -> [f64; 2] {
    let (a, b) = (axis[i], axis[i + 1]);
    [a * (b / a).powf(1.0 / 3.0), a * (b / a).powf(2.0 / 3.0)]
}

/// A point that a round reads, and the interval it judges.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct CheckPoint {
    pub axis: Axis,
    pub interval: usize,
    pub load: f64,
    pub slew: f64,
}

/// the thirds of every load interval at each slew, and of every slew
/// interval at each load
pub fn check_points(loads: &[f64], slews: &[f64]) -> Vec<CheckPoint> {
    let mut points = Vec::new();
    for i in 0..loads.len().saturating_sub(1) {
        for load in thirds(loads, i) {
            points.extend(slews.iter().map(|&slew| CheckPoint { axis: Axis::Load, interval: i, load, slew }));
        }
    }
    for j in 0..slews.len().saturating_sub(1) {
        for slew in thirds(slews, j) {
            points.extend(loads.iter().map(|&load| CheckPoint { axis: Axis::Slew, interval: j, load, slew }));
        }
    }
    points
}

/// whether two points are one
pub fn same_point(a: (f64, f64), b: (f64, f64)) -> bool {
    let near = |x: f64, y: f64| (x - y).abs() <= SAME_POINT * x.abs().max(y.abs());
    near(a.0, b.0) && near(a.1, b.1)
}

/// An acceptance point that a refinement round read fails. The acceptance
/// plays the middles of the final intervals, and a round reads the thirds of
/// the intervals of its own grid, so none should ever be refused: a third that
/// a round reads either stays a third of a final interval or becomes a grid
/// point.
pub fn refuse_read_points(label: &str, played: &[(f64, f64)], read: &[(f64, f64)]) -> Result<()> {
    for &p in played {
        if let Some(r) = read.iter().find(|&&r| same_point(p, r)) {
            fail!("{label}: the acceptance point at {:e} F and slew {:e} s is one that the grid refinement read ({:e} F, {:e} s)", p.0, p.1, r.0, r.1);
        }
    }
    Ok(())
}

// ---------------------------------------------------------------------------
// Rounds
// ---------------------------------------------------------------------------

/// an interval whose thirds missed, and its worst share of the tolerance
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct IntervalMiss {
    pub axis: Axis,
    pub low: f64,
    pub high: f64,
    pub ratio: f64,
}

/// what one round found and the axes it leaves
#[derive(Clone, Debug, PartialEq)]
pub struct RampRound {
    pub loads: Vec<f64>,
    pub slews: Vec<f64>,
    /// points added to both axes
    pub added: usize,
    /// misses on an axis without room
    pub left: Vec<IntervalMiss>,
    /// worst share of the tolerance over every point read
    pub worst: f64,
}

/// One round on one grid. `model` and `direct` give the delays at a load and
/// slew, one a temperature, of the ramp taken there and of the cell run
/// there. Intervals that miss gain both thirds, the worst first, while their
/// axis has room for two more points.
pub fn refine_ramp_round(
    loads: &[f64],
    slews: &[f64],
    model: &dyn Fn(f64, f64) -> Result<Vec<f64>>,
    direct: &dyn Fn(f64, f64) -> Result<Vec<f64>>,
    tolerance: Tolerance,
    max_points: usize,
) -> Result<RampRound> {
    for (name, axis) in [("load", loads), ("slew", slews)] {
        if axis.len() < 2 || axis.iter().any(|v| !(v.is_finite() && *v > 0.0)) || axis.windows(2).any(|w| w[1] <= w[0]) {
            fail!("the ramp grid's {name} axis {axis:?} is not two or more positive, increasing points");
        }
    }
    let mut worst: BTreeMap<(Axis, usize), f64> = BTreeMap::new();
    let mut worst_of_all: f64 = 0.0;
    for point in check_points(loads, slews) {
        let (modelled, run) = (model(point.load, point.slew)?, direct(point.load, point.slew)?);
        if modelled.len() != run.len() || run.is_empty() {
            fail!("at {:e} F and slew {:e} s the ramp gave {} delays and the direct run {}", point.load, point.slew, modelled.len(), run.len());
        }
        for (&m, &d) in modelled.iter().zip(&run) {
            if !(m.is_finite() && d.is_finite()) {
                fail!("at {:e} F and slew {:e} s a delay of the ramp ({m:e} s) or of the direct run ({d:e} s) is not finite", point.load, point.slew);
            }
            let ratio = (m - d).abs() / tolerance.allowed(d);
            worst_of_all = worst_of_all.max(ratio);
            let entry = worst.entry((point.axis, point.interval)).or_insert(0.0);
            *entry = entry.max(ratio);
        }
    }
    let mut round = RampRound { loads: loads.to_vec(), slews: slews.to_vec(), added: 0, left: Vec::new(), worst: worst_of_all };
    for axis in [Axis::Load, Axis::Slew] {
        let grid = if axis == Axis::Load { loads } else { slews };
        let mut misses: Vec<(usize, IntervalMiss)> = worst
            .iter()
            .filter(|(&(a, _), &ratio)| a == axis && ratio > 1.0)
            .map(|(&(_, i), &ratio)| (i, IntervalMiss { axis, low: grid[i], high: grid[i + 1], ratio }))
            .collect();
        misses.sort_by(|a, b| b.1.ratio.total_cmp(&a.1.ratio));
        let target = if axis == Axis::Load { &mut round.loads } else { &mut round.slews };
        for (i, miss) in misses {
            if target.len() + 2 <= max_points {
                target.extend(thirds(grid, i));
                round.added += 2;
            } else {
                round.left.push(miss);
            }
        }
        target.sort_by(f64::total_cmp);
    }
    Ok(round)
}

// ---------------------------------------------------------------------------
// Grids of a cell
// ---------------------------------------------------------------------------

/// The refined grid of one arc and output edge.
#[derive(Clone, Debug, PartialEq)]
pub struct RampGrid {
    pub related_pin: String,
    pub edge: Edge,
    /// the sweep's axes, and the refined ones
    pub first_loads: Vec<f64>,
    pub first_slews: Vec<f64>,
    pub loads: Vec<f64>,
    pub slews: Vec<f64>,
    /// rounds run, and those that added points
    pub rounds: usize,
    pub growing_rounds: usize,
    /// worst share of the tolerance in the last round
    pub worst: f64,
    /// misses of the last round on an axis without room
    pub left: Vec<IntervalMiss>,
    /// every point the rounds read, as (load, slew)
    pub read: Vec<(f64, f64)>,
}

/// The refinement of one cell's V-t grids.
#[derive(Clone, Debug, PartialEq)]
pub struct CellGrids {
    /// as in `hd tt inv_2`
    pub label: String,
    pub grids: Vec<RampGrid>,
    pub decks: usize,
    pub ngspice_seconds: f64,
}

/// the ramp tables of one arc and edge at each temperature of the process
fn ramp_tables(setup: &SweepSetup, vt: &VtTables, related_pin: &str, edge: Edge, loads: &[f64], slews: &[f64]) -> Result<Vec<RampTable>> {
    let fractions = vt_fractions();
    let mut tables = Vec::new();
    for t in 0..setup.temperatures.len() {
        let mut times = Vec::new();
        for &load in loads {
            let mut row = Vec::new();
            for &slew in slews {
                let table = vt.get(related_pin, edge, slew, load)?;
                row.push((0..fractions.len()).map(|f| table.values[f][t]).collect::<Vec<f64>>());
            }
            times.push(row);
        }
        let at = format!("{} {related_pin} {} at {} C", setup.label(), edge.name(), setup.temperatures[t]);
        tables.push(RampTable::fit(loads, slews, &fractions, &times).map_err(|e| e.context(at))?);
    }
    Ok(tables)
}

/// the 50 % crossing of a V-t table at each temperature
fn half_crossings(table: &crate::table::Table2) -> Result<Vec<f64>> {
    let Some(half) = table.x.iter().position(|&f| f == 0.5) else { fail!("a V-t table has no 50 % crossing") };
    Ok(table.values[half].clone())
}

/// One arc and edge while its rounds go on.
struct Growing {
    related_pin: String,
    edge: Edge,
    first_loads: Vec<f64>,
    first_slews: Vec<f64>,
    loads: Vec<f64>,
    slews: Vec<f64>,
    rounds: usize,
    growing_rounds: usize,
    worst: f64,
    left: Vec<IntervalMiss>,
    done: bool,
}

/// the grids of every combinational arc and output edge of the sweep
fn start(setup: &SweepSetup, vt: &VtTables) -> Result<Vec<Growing>> {
    let mut arcs = Vec::new();
    for arc in setup.spec.arcs.iter().filter(|arc| arc.kind == ArcKind::Combinational) {
        for edge in [Edge::Rise, Edge::Fall] {
            let (loads, slews) = vt.grid(&arc.related_pin, edge)?;
            arcs.push(Growing { related_pin: arc.related_pin.clone(), edge, first_loads: loads.clone(), first_slews: slews.clone(), loads, slews, rounds: 0, growing_rounds: 0, worst: 0.0, left: Vec::new(), done: false });
        }
    }
    Ok(arcs)
}

/// points not yet run, over the grid or the checks
fn missing(vt: &VtTables, arc: &Growing, points: impl Iterator<Item = (f64, f64)>) -> Vec<VtPoint> {
    let mut wanted: Vec<VtPoint> = Vec::new();
    for (load, slew) in points {
        let known = vt.get(&arc.related_pin, arc.edge, slew, load).is_ok() || vt.check(&arc.related_pin, arc.edge, slew, load).is_some();
        let listed = wanted.iter().any(|p| p.load == load && p.slew == slew);
        if !known && !listed {
            wanted.push(VtPoint { related_pin: arc.related_pin.clone(), edge: arc.edge, slew, load });
        }
    }
    wanted
}

/// One batch of decks, a deck a cell, arc and edge that has points, all run
/// side by side; the tables go to each cell's checks.
fn run_points(runner: &Runner, cells: &mut [(&SweepSetup, &mut VtTables)], points: &[Vec<VtPoint>], name: &str, grids: &mut [CellGrids]) -> Result<()> {
    let mut batches: Vec<(usize, Vec<VtPoint>)> = Vec::new();
    for (c, wanted) in points.iter().enumerate() {
        for point in wanted {
            match batches.iter_mut().find(|(k, b)| *k == c && b[0].related_pin == point.related_pin && b[0].edge == point.edge) {
                Some((_, batch)) => batch.push(point.clone()),
                None => batches.push((c, vec![point.clone()])),
            }
        }
    }
    if batches.is_empty() {
        return Ok(());
    }
    let decks: Vec<Deck> = batches
        .iter()
        .map(|(c, batch)| vt_points_deck(cells[*c].0, batch, &format!("{name}_{}_{}", pin_key(&batch[0].related_pin), batch[0].edge.name())))
        .collect::<Result<_>>()?;
    runner.expect(decks.len());
    let outcomes = runner.run_all(&decks);
    for ((c, batch), outcome) in batches.iter().zip(outcomes) {
        let outcome = outcome?;
        let (setup, vt) = &mut cells[*c];
        let tables = vt_points_results(setup, batch, &outcome.figures)?;
        grids[*c].decks += 1;
        grids[*c].ngspice_seconds += outcome.ngspice_seconds;
        for table in tables {
            if vt.check(&table.related_pin, table.edge, table.slew, table.load).is_some() {
                fail!("{}: the V-t point {} {} at slew {:e} s into {:e} F ran twice", setup.label(), table.related_pin, table.edge.name(), table.slew, table.load);
            }
            vt.checks.push(table);
        }
    }
    Ok(())
}

/// Grows the V-t grid of every arc and output edge of each cell, the decks
/// of a round side by side, for at most RAMP_ROUNDS rounds.
pub fn refine_ramp_grids(runner: &Runner, cells: &mut [(&SweepSetup, &mut VtTables)]) -> Result<Vec<CellGrids>> {
    let mut arcs: Vec<Vec<Growing>> = cells.iter().map(|(setup, vt)| start(setup, vt)).collect::<Result<_>>()?;
    let mut grids: Vec<CellGrids> = cells.iter().map(|(setup, _)| CellGrids { label: setup.label(), grids: Vec::new(), decks: 0, ngspice_seconds: 0.0 }).collect();
    for round in 0..RAMP_ROUNDS {
        // the checks of the arcs still growing
        let wanted: Vec<Vec<VtPoint>> = cells
            .iter()
            .zip(&arcs)
            .map(|((_, vt), cell_arcs)| {
                cell_arcs
                    .iter()
                    .filter(|a| !a.done)
                    .flat_map(|a| missing(vt, a, check_points(&a.loads, &a.slews).into_iter().map(|p| (p.load, p.slew))))
                    .collect()
            })
            .collect();
        if wanted.iter().all(Vec::is_empty) {
            break;
        }
        run_points(runner, cells, &wanted, &format!("r{round}"), &mut grids)?;

        // judge each arc, and list the grid points that its new axes need
        let mut fills: Vec<Vec<VtPoint>> = vec![Vec::new(); cells.len()];
        for (c, cell_arcs) in arcs.iter_mut().enumerate() {
            let (setup, vt) = &mut cells[c];
            for arc in cell_arcs.iter_mut().filter(|a| !a.done) {
                let tables = ramp_tables(setup, vt, &arc.related_pin, arc.edge, &arc.loads, &arc.slews)?;
                let model = |load: f64, slew: f64| -> Result<Vec<f64>> { tables.iter().map(|t| t.at(load, slew)?.delay(load)).collect() };
                let direct = |load: f64, slew: f64| -> Result<Vec<f64>> {
                    match vt.check(&arc.related_pin, arc.edge, slew, load) {
                        Some(run) => half_crossings(&run.table),
                        None => fail!("no direct run at {load:e} F and slew {slew:e} s"),
                    }
                };
                let label = format!("{} {} {} ramp grid, round {}", setup.label(), arc.related_pin, arc.edge.name(), round + 1);
                let found = refine_ramp_round(&arc.loads, &arc.slews, &model, &direct, RAMP_TOLERANCE, RAMP_AXIS_POINTS).map_err(|e| e.context(&label))?;
                arc.rounds += 1;
                arc.worst = found.worst;
                arc.left = found.left.clone();
                if found.added == 0 {
                    arc.done = true;
                    continue;
                }
                arc.growing_rounds += 1;
                // the new grid points: from the checks where they ran, else to run
                let points: Vec<(f64, f64)> = found.loads.iter().flat_map(|&l| found.slews.iter().map(move |&s| (l, s))).collect();
                for &(load, slew) in &points {
                    if vt.get(&arc.related_pin, arc.edge, slew, load).is_err() {
                        if let Some(run) = vt.check(&arc.related_pin, arc.edge, slew, load) {
                            let run = run.clone();
                            vt.add(run)?;
                        }
                    }
                }
                let extra = missing(vt, arc, points.into_iter());
                fills[c].extend(extra);
                arc.loads = found.loads;
                arc.slews = found.slews;
            }
        }
        run_points(runner, cells, &fills, &format!("r{round}_fill"), &mut grids)?;
        for (c, cell_arcs) in arcs.iter().enumerate() {
            let (_, vt) = &mut cells[c];
            for arc in cell_arcs {
                for &load in &arc.loads {
                    for &slew in &arc.slews {
                        if vt.get(&arc.related_pin, arc.edge, slew, load).is_err() {
                            let Some(run) = vt.check(&arc.related_pin, arc.edge, slew, load).cloned() else {
                                fail!("{}: no V-t run at {load:e} F and slew {slew:e} s for the grid of {} {}", grids[c].label, arc.related_pin, arc.edge.name())
                            };
                            vt.add(run)?;
                        }
                    }
                }
            }
        }
    }
    for (c, cell_arcs) in arcs.into_iter().enumerate() {
        let vt = &cells[c].1;
        for arc in cell_arcs {
            // every point run outside the sweep deck, for the acceptance to stay clear of
            let read = vt.checks.iter().filter(|t| t.related_pin == arc.related_pin && t.edge == arc.edge).map(|t| (t.load, t.slew)).collect();
            grids[c].grids.push(RampGrid {
                related_pin: arc.related_pin,
                edge: arc.edge,
                first_loads: arc.first_loads,
                first_slews: arc.first_slews,
                loads: arc.loads,
                slews: arc.slews,
                rounds: arc.rounds,
                growing_rounds: arc.growing_rounds,
                worst: arc.worst,
                left: arc.left,
                read,
            });
        }
    }
    Ok(grids)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::error::Error;

    const LOADS: [f64; 3] = [1e-15, 4e-15, 16e-15];
    const SLEWS: [f64; 3] = [10e-12, 40e-12, 160e-12];

    type Delays<'a> = &'a dyn Fn(f64, f64) -> Result<Vec<f64>>;

    fn close(a: f64, b: f64) -> bool {
        (a - b).abs() <= 1e-9 * a.abs().max(b.abs())
    }

    fn sorted(mut axis: Vec<f64>) -> Vec<f64> {
        axis.sort_by(f64::total_cmp);
        axis
    }

    /// The direct run gives `direct` everywhere; the model adds the listed
    /// offsets, one a temperature, at the listed points and is exact elsewhere.
    fn round_off(loads: &[f64], slews: &[f64], direct: &[f64], offsets: &[((f64, f64), Vec<f64>)], max_points: usize) -> Result<RampRound> {
        let model = |load: f64, slew: f64| -> Result<Vec<f64>> {
            Ok(match offsets.iter().find(|(point, _)| *point == (load, slew)) {
                Some((_, off)) => direct.iter().zip(off).map(|(d, o)| d + o).collect(),
                None => direct.to_vec(),
            })
        };
        let run = |_: f64, _: f64| -> Result<Vec<f64>> { Ok(direct.to_vec()) };
        refine_ramp_round(loads, slews, &model, &run, RAMP_TOLERANCE, max_points)
    }

    #[test]
    fn tolerance_is_half_the_timing_bound() {
        assert_eq!(RAMP_TOLERANCE, HALF_TIMING_BOUND);
        assert_eq!((RAMP_TOLERANCE.relative, RAMP_TOLERANCE.absolute), (0.025, 1e-12));
    }

    #[test]
    fn thirds_by_hand() {
        let [low, high] = thirds(&[5e-15, 40e-15], 0);
        assert!(close(low, 10e-15) && close(high, 20e-15), "{low:e} {high:e}");
        // second interval, ratio 27
        let [low, high] = thirds(&[1.0, 8.0, 216.0], 1);
        assert!(close(low, 24.0) && close(high, 72.0), "{low} {high}");
    }

    #[test]
    fn thirds_are_no_middle_of_the_interval_or_its_parts() {
        let axis = [0.5e-15, 2e-15, 3e-15, 50e-15, 330e-15];
        for i in 0..axis.len() - 1 {
            let (a, b) = (axis[i], axis[i + 1]);
            let [low, high] = thirds(&axis, i);
            assert!(a < low && low < high && high < b, "interval {i}");
            let middles = [(a * b).sqrt(), (a * low).sqrt(), (low * high).sqrt(), (high * b).sqrt()];
            for third in [low, high] {
                for middle in middles {
                    assert!((third - middle).abs() > 1e-3 * third, "interval {i}: third {third:e} is a middle {middle:e}");
                }
            }
        }
    }

    #[test]
    fn check_points_count_order_and_place_on_5_by_7() {
        let loads = [1e-15, 2e-15, 5e-15, 20e-15, 100e-15];
        let slews = [5e-12, 10e-12, 30e-12, 90e-12, 200e-12, 600e-12, 1.5e-9];
        let points = check_points(&loads, &slews);
        assert_eq!(points.len(), 4 * 2 * 7 + 6 * 2 * 5);
        let (load_part, slew_part) = points.split_at(4 * 2 * 7);
        for (k, p) in load_part.iter().enumerate() {
            let i = k / 14;
            assert_eq!((p.axis, p.interval, p.load, p.slew), (Axis::Load, i, thirds(&loads, i)[(k / 7) % 2], slews[k % 7]), "load point {k}");
            assert!(loads[i] < p.load && p.load < loads[i + 1], "load point {k}");
        }
        for (k, p) in slew_part.iter().enumerate() {
            let j = k / 10;
            assert_eq!((p.axis, p.interval, p.slew, p.load), (Axis::Slew, j, thirds(&slews, j)[(k / 5) % 2], loads[k % 5]), "slew point {k}");
            assert!(slews[j] < p.slew && p.slew < slews[j + 1], "slew point {k}");
        }
    }

    #[test]
    fn exact_model_adds_nothing_and_worst_is_zero() {
        // a surface per temperature
        let surface = |load: f64, slew: f64| -> Result<Vec<f64>> { Ok(vec![20e-12 + 4e3 * load + 0.3 * slew, 30e-12 + 2e9 * load * slew]) };
        let round = refine_ramp_round(&LOADS, &SLEWS, &surface, &surface, RAMP_TOLERANCE, RAMP_AXIS_POINTS).unwrap();
        assert_eq!((round.added, round.worst), (0, 0.0));
        assert!(round.left.is_empty());
        assert_eq!((round.loads, round.slews), (LOADS.to_vec(), SLEWS.to_vec()));
    }

    // one point of load interval 1, or of slew interval 0
    fn limit_case(axis: Axis, direct: f64, off: f64) -> RampRound {
        let point = match axis {
            Axis::Load => (thirds(&LOADS, 1)[0], SLEWS[2]),
            Axis::Slew => (LOADS[1], thirds(&SLEWS, 0)[1]),
        };
        round_off(&LOADS, &SLEWS, &[direct], &[(point, vec![off])], RAMP_AXIS_POINTS).unwrap()
    }

    fn assert_split(axis: Axis, round: &RampRound) {
        let (loads, slews) = match axis {
            Axis::Load => (sorted([&LOADS[..], &thirds(&LOADS, 1)].concat()), SLEWS.to_vec()),
            Axis::Slew => (LOADS.to_vec(), sorted([&SLEWS[..], &thirds(&SLEWS, 0)].concat())),
        };
        assert_eq!((round.added, &round.loads, &round.slews), (2, &loads, &slews), "{axis:?}");
        assert!(round.left.is_empty(), "{axis:?}");
    }

    fn assert_unchanged(axis: Axis, round: &RampRound) {
        assert_eq!((round.added, &round.loads[..], &round.slews[..]), (0, &LOADS[..], &SLEWS[..]), "{axis:?}");
        assert!(round.left.is_empty(), "{axis:?}");
    }

    #[test]
    fn relative_limit_both_ways_on_both_axes() {
        // 2.5 % of 100 ps
        for axis in [Axis::Load, Axis::Slew] {
            let past = limit_case(axis, 100e-12, 2.51e-12);
            assert_split(axis, &past);
            assert!(close(past.worst, 1.004), "{axis:?} worst {}", past.worst);
            let inside = limit_case(axis, 100e-12, -2.49e-12);
            assert_unchanged(axis, &inside);
            assert!(close(inside.worst, 0.996), "{axis:?} worst {}", inside.worst);
        }
    }

    #[test]
    fn absolute_floor_both_ways_on_both_axes() {
        // 1 ps floor over 0.5 ps of 20 ps
        for axis in [Axis::Load, Axis::Slew] {
            let past = limit_case(axis, 20e-12, -1.01e-12);
            assert_split(axis, &past);
            assert!(close(past.worst, 1.01), "{axis:?} worst {}", past.worst);
            let inside = limit_case(axis, 20e-12, 0.99e-12);
            assert_unchanged(axis, &inside);
            assert!(close(inside.worst, 0.99), "{axis:?} worst {}", inside.worst);
        }
    }

    #[test]
    fn one_temperature_past_adds_the_point_in_either_place() {
        let point = (thirds(&LOADS, 0)[1], SLEWS[0]);
        // 3 ps allowed at 120 ps
        for offsets in [vec![0.0, 3.02e-12], vec![2.51e-12, 0.0]] {
            let round = round_off(&LOADS, &SLEWS, &[100e-12, 120e-12], &[(point, offsets.clone())], RAMP_AXIS_POINTS).unwrap();
            let loads = sorted([&LOADS[..], &thirds(&LOADS, 0)].concat());
            assert_eq!((round.added, round.loads, round.slews), (2, loads, SLEWS.to_vec()), "offsets {offsets:?}");
        }
    }

    #[test]
    fn worst_interval_first_in_both_orders() {
        let loads = [1e-15, 4e-15, 16e-15, 64e-15];
        for extra in [2, 3] {
            for (worse, other) in [(0, 2), (2, 0)] {
                // ratio 3 and ratio 2 at 100 ps
                let offsets = [((thirds(&loads, worse)[0], SLEWS[1]), vec![7.5e-12]), ((thirds(&loads, other)[1], SLEWS[1]), vec![5e-12])];
                let round = round_off(&loads, &SLEWS, &[100e-12], &offsets, loads.len() + extra).unwrap();
                let expected = sorted([&loads[..], &thirds(&loads, worse)].concat());
                assert_eq!((round.added, &round.loads), (2, &expected), "worse {worse}, room {extra}");
                assert_eq!(round.left.len(), 1, "worse {worse}, room {extra}");
                let miss = round.left[0];
                assert_eq!((miss.axis, miss.low, miss.high), (Axis::Load, loads[other], loads[other + 1]), "worse {worse}, room {extra}");
                assert!(close(miss.ratio, 2.0) && close(round.worst, 3.0), "worse {worse}, room {extra}: {miss:?}, worst {}", round.worst);
            }
        }
    }

    #[test]
    fn axis_cap_at_full_at_two_and_at_one_of_room() {
        let offsets = [((LOADS[0], thirds(&SLEWS, 1)[0]), vec![5e-12])];
        for (max_points, added) in [(3, 0), (4, 0), (5, 2)] {
            let round = round_off(&LOADS, &SLEWS, &[100e-12], &offsets, max_points).unwrap();
            assert_eq!((round.added, round.slews.len(), round.loads.len()), (added, 3 + added, 3), "max points {max_points}");
            if added == 0 {
                let miss = IntervalMiss { axis: Axis::Slew, low: SLEWS[1], high: SLEWS[2], ratio: round.worst };
                assert_eq!(round.left, vec![miss], "max points {max_points}");
                assert!(close(miss.ratio, 2.0), "max points {max_points}: {miss:?}");
            } else {
                assert!(round.left.is_empty(), "max points {max_points}");
            }
        }
    }

    #[test]
    fn garbled_axes_fail() {
        let bad_axes: [&[f64]; 8] = [&[1e-15], &[], &[4e-15, 1e-15], &[1e-15, 1e-15], &[1e-15, f64::NAN], &[0.0, 1e-15], &[-1e-15, 1e-15], &[1e-15, f64::INFINITY]];
        for axis in bad_axes {
            assert!(round_off(axis, &SLEWS, &[100e-12], &[], RAMP_AXIS_POINTS).is_err(), "loads {axis:?}");
            assert!(round_off(&LOADS, axis, &[100e-12], &[], RAMP_AXIS_POINTS).is_err(), "slews {axis:?}");
        }
    }

    #[test]
    fn garbled_delays_fail() {
        let run = |_: f64, _: f64| -> Result<Vec<f64>> { Ok(vec![100e-12, 120e-12]) };
        let short = |_: f64, _: f64| -> Result<Vec<f64>> { Ok(vec![100e-12]) };
        let long = |_: f64, _: f64| -> Result<Vec<f64>> { Ok(vec![100e-12, 120e-12, 90e-12]) };
        let empty = |_: f64, _: f64| -> Result<Vec<f64>> { Ok(Vec::new()) };
        let not_a_number = |_: f64, _: f64| -> Result<Vec<f64>> { Ok(vec![100e-12, f64::NAN]) };
        let endless = |_: f64, _: f64| -> Result<Vec<f64>> { Ok(vec![f64::INFINITY, 120e-12]) };
        let cases: [(&str, Delays, Delays); 8] = [
            ("short model", &short, &run),
            ("long model", &long, &run),
            ("short direct", &run, &short),
            ("both empty", &empty, &empty),
            ("NaN model", &not_a_number, &run),
            ("NaN direct", &run, &not_a_number),
            ("infinite model", &endless, &run),
            ("infinite direct", &run, &endless),
        ];
        for (name, model, direct) in cases {
            assert!(refine_ramp_round(&LOADS, &SLEWS, model, direct, RAMP_TOLERANCE, RAMP_AXIS_POINTS).is_err(), "{name}");
        }
    }

    #[test]
    fn errors_of_model_and_direct_propagate() {
        let run = |_: f64, _: f64| -> Result<Vec<f64>> { Ok(vec![100e-12]) };
        let broken = |_: f64, _: f64| -> Result<Vec<f64>> { Err(Error::new("no direct run here")) };
        for (model, direct) in [(&run as Delays, &broken as Delays), (&broken, &run)] {
            let error = refine_ramp_round(&LOADS, &SLEWS, model, direct, RAMP_TOLERANCE, RAMP_AXIS_POINTS).unwrap_err();
            assert_eq!(error.message, "no direct run here");
        }
    }

    #[test]
    fn read_point_in_the_acceptance_fails_naming_both() {
        let played = [(3e-15, 20e-12), (2e-15, 30e-12)];
        let read = [(5e-15, 30e-12), (2e-15 * (1.0 + 1e-10), 30e-12)];
        let error = refuse_read_points("hd tt inv_2 A rise", &played, &read).unwrap_err();
        for part in ["hd tt inv_2 A rise", "2e-15 F and slew 3e-11 s", "(2.0000000002e-15 F, 3e-11 s)"] {
            assert!(error.message.contains(part), "{part} in {}", error.message);
        }
    }

    #[test]
    fn acceptance_off_by_a_millionth_or_with_nothing_read_passes() {
        let played = [(2e-15, 30e-12)];
        let off_load = [(2e-15 * (1.0 + 1e-6), 30e-12)];
        let off_slew = [(2e-15, 30e-12 * (1.0 - 1e-6))];
        assert!(refuse_read_points("load off", &played, &off_load).is_ok());
        assert!(refuse_read_points("slew off", &played, &off_slew).is_ok());
        assert!(refuse_read_points("nothing read", &played, &[]).is_ok());
    }
}
