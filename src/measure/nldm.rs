// ---------------------------------------------------------------------------
// nldm.rs                NLDM points, arc tables and refinement runs
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::path::PathBuf;

use crate::kit::slew::SlewConvention;
use crate::measure::bench::{node, ArcSpec, Bench, Edge};
use crate::measure::grid::{centres, log_axis, midpoints, refine_round, Miss, HALF_TIMING_BOUND, MAX_AXIS_POINTS, REFINEMENT_ROUNDS, START_POINTS};
use crate::spice::deck::{render, Deck};
use crate::spice::runner::Runner;
use crate::table::Table2;
use crate::{fail, Error, Result};

// ---------------------------------------------------------------------------
// NLDM points
// ---------------------------------------------------------------------------

/// start of every input ramp
pub const RAMP_START: f64 = 20e-12;

/// time points of one run
pub const STEPS_PER_RUN: f64 = 1000.0;

#[derive(Clone, Debug, PartialEq)]
pub struct NldmPoint {
    pub arc: usize,
    pub input_edge: Edge,
    /// table slew, s
    pub slew: f64,
    pub load: f64,
}

/// times of one run
#[derive(Clone, Debug, PartialEq)]
pub struct PointPlan {
    pub point: NldmPoint,
    pub tag: String,
    pub input_half: f64,
    pub end: f64,
}

/// generous settling time constant
pub fn settle_time(load: f64, largest_load: f64) -> f64 {
    2e-9 * load / largest_load + 50e-12
}

/// points block and its figures
pub fn nldm_points(
    bench: &Bench,
    arcs: &[ArcSpec],
    largest_loads: &[f64],
    points: &[NldmPoint],
    slew: &crate::kit::slew::SlewConvention,
) -> Result<(String, Vec<String>, Vec<PointPlan>)> {
    let half = 0.5 * bench.vdd;
    let lower = bench.vdd * bench.slew_lower_pct / 100.0;
    let upper = bench.vdd * bench.slew_upper_pct / 100.0;
    let output = node(&bench.output);
    let mut lines = Vec::new();
    let mut figures = Vec::new();
    let mut plans = Vec::new();
    for (n, point) in points.iter().enumerate() {
        let Some(arc) = arcs.get(point.arc) else { fail!("point {n} names arc {} of {}", point.arc, arcs.len()) };
        if !(point.slew > 0.0 && point.load > 0.0) {
            fail!("point {n}: slew {:e} and load {:e} must be positive", point.slew, point.load);
        }
        let full_ramp = slew.full_ramp_from_table(point.slew);
        let window = RAMP_START + full_ramp + 15.0 * settle_time(point.load, largest_loads[point.arc]);
        let step = window / STEPS_PER_RUN;
        let end = window - step;
        let tag = format!("p{n}");
        let input = node(&arc.related_pin);
        let in_edge = point.input_edge.name();
        let out_edge = arc.output_edge(point.input_edge).name();
        let (first, second) = match arc.output_edge(point.input_edge) {
            Edge::Rise => (lower, upper),
            Edge::Fall => (upper, lower),
        };

        lines.push(format!("* {tag}: {} {in_edge}, slew {:e}, load {:e}", arc.related_pin, point.slew, point.load));
        lines.extend(bench.ramp_lines(arc, point.input_edge, RAMP_START, full_ramp)?);
        lines.push(format!("alter cload = {:e}", point.load));
        lines.push(format!("tran {step:e} {window:e}"));
        lines.push(format!(
            "meas tran {tag}_delay trig v({input}) val={half:e} {in_edge}=1 targ v({output}) val={half:e} {out_edge}=1"
        ));
        lines.push(format!(
            "meas tran {tag}_transition trig v({output}) val={first:e} {out_edge}=1 targ v({output}) val={second:e} {out_edge}=1"
        ));
        lines.push(format!("meas tran {tag}_charge integ i(vpwr) from=0 to={end:e}"));
        lines.push(format!("meas tran {tag}_leak_before find i(vpwr) at={:e}", 0.5 * RAMP_START));
        lines.push(format!("meas tran {tag}_leak_after find i(vpwr) at={end:e}"));
        lines.push(format!("meas tran {tag}_final find v({output}) at={end:e}"));
        for figure in ["delay", "transition", "charge", "leak_before", "leak_after", "final"] {
            figures.push(format!("{tag}_{figure}"));
        }
        let input_half = RAMP_START + 0.5 * full_ramp;
        plans.push(PointPlan { point: point.clone(), tag, input_half, end });
    }
    Ok((lines.join("\n"), figures, plans))
}

/// table values of one run
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct PointValues {
    pub delay: f64,
    pub transition: f64,
    pub energy: f64,
}

/// The energy is the VPWR supply energy over the window less the leakage of the
/// state before and after the output's 50 % crossing; an output rise also loses
/// the C Vdd^2 that the supply puts into the load.
pub fn point_values(
    plan: &PointPlan,
    output_edge: Edge,
    figures: &BTreeMap<String, f64>,
    vdd: f64,
    slew: &crate::kit::slew::SlewConvention,
) -> Result<PointValues> {
    let get = |name: &str| -> Result<f64> {
        let key = format!("{}_{name}", plan.tag);
        match figures.get(&key) {
            Some(v) if v.is_finite() => Ok(*v),
            Some(v) => fail!("figure {key} is {v}"),
            None => fail!("figure {key} is missing"),
        }
    };
    let delay = get("delay")?;
    let transition = get("transition")?;
    if transition <= 0.0 {
        fail!("{}: output transition {transition:e} is not positive", plan.tag);
    }
    let target = match output_edge {
        Edge::Rise => vdd,
        Edge::Fall => 0.0,
    };
    let last = get("final")?;
    if (last - target).abs() > 0.01 * vdd {
        fail!("{}: output ends at {last} V, not settled at {target} V", plan.tag);
    }

    // i(vpwr) runs into the source, so the supply current is its negative
    let supply_energy = -vdd * get("charge")?;
    let output_half = plan.input_half + delay;
    if !(output_half > 0.0 && output_half < plan.end) {
        fail!("{}: output 50 % crossing at {output_half:e} s lies outside the window", plan.tag);
    }
    let leakage = -vdd * (get("leak_before")? * output_half + get("leak_after")? * (plan.end - output_half));
    let load_energy = match output_edge {
        Edge::Rise => plan.point.load * vdd * vdd,
        Edge::Fall => 0.0,
    };
    Ok(PointValues {
        delay,
        transition: slew.table_from_measured(transition),
        energy: supply_energy - leakage - load_energy,
    })
}

// ---------------------------------------------------------------------------
// Characterisation of one cell
// ---------------------------------------------------------------------------

/// decks of one cell
#[derive(Clone, Debug)]
pub struct CellJob {
    pub library: String,
    pub corner: String,
    pub process: String,
    pub model_library: PathBuf,
    pub includes: Vec<PathBuf>,
    pub temperature: f64,
    pub bench: Bench,
    pub arcs: Vec<ArcSpec>,
    /// kit slews and loads, SI
    pub kit_index: Vec<(Vec<f64>, Vec<f64>)>,
    pub slew: SlewConvention,
}

impl CellJob {
    pub fn deck(&self, template: &str, stem: &str, sources: String, extra: Vec<(&str, String)>, points: String, figures: Vec<String>) -> Result<Deck> {
        let mut fields = vec![
            ("cell", self.bench.cell_name.clone()),
            ("corner", self.corner.clone()),
            ("model_library", self.model_library.display().to_string()),
            ("process", self.process.clone()),
            ("netlist", self.bench.netlist.clone()),
            ("vdd", format!("{:e}", self.bench.vdd)),
            ("sources", sources),
            ("nodes", self.bench.nodes()?),
            ("cell_name", self.bench.cell_name.clone()),
            ("temperature", format!("{}", self.temperature)),
            ("points", points),
        ];
        fields.extend(extra);
        let text = render(template, &fields)?;
        let name = format!("{stem}_{}_{}_{}", self.library, self.bench.cell_name, self.corner);
        Ok(Deck { name, text, includes: self.includes.clone(), figures })
    }

    pub fn largest_loads(&self) -> Vec<f64> {
        self.kit_index.iter().map(|(_, loads)| loads.last().copied().unwrap_or(0.0)).collect()
    }
}

type PointKey = (usize, Edge, u64, u64);

fn key(arc: usize, edge: Edge, slew: f64, load: f64) -> PointKey {
    (arc, edge, slew.to_bits(), load.to_bits())
}

/// one arc's tables, SI
#[derive(Clone, Debug, PartialEq)]
pub struct ArcTables {
    pub cell_rise: Table2,
    pub cell_fall: Table2,
    pub rise_transition: Table2,
    pub fall_transition: Table2,
    pub rise_energy: Table2,
    pub fall_energy: Table2,
    /// rounds that added points
    pub rounds: usize,
    /// midpoints still missing
    pub misses: Vec<Miss>,
    /// worst misfit over half bound
    pub worst_midpoint: f64,
}

/// one refinement deck run
#[derive(Clone, Debug, PartialEq)]
pub struct RoundRun {
    pub round: usize,
    pub points: usize,
    pub ngspice_seconds: f64,
    pub from_cache: bool,
}

fn tables_of(
    arc_index: usize,
    arc: &ArcSpec,
    slews: &[f64],
    loads: &[f64],
    memo: &BTreeMap<PointKey, PointValues>,
) -> Result<[Table2; 6]> {
    let rise_input = arc.input_edge(Edge::Rise);
    let fall_input = arc.input_edge(Edge::Fall);
    let grid = |edge: Edge, pick: &dyn Fn(&PointValues) -> f64| -> Result<Table2> {
        let mut values = Vec::new();
        for &s in slews {
            let mut row = Vec::new();
            for &c in loads {
                match memo.get(&key(arc_index, edge, s, c)) {
                    Some(v) => row.push(pick(v)),
                    None => fail!("arc {}: no run at slew {s:e}, load {c:e}", arc.related_pin),
                }
            }
            values.push(row);
        }
        Table2::new(slews.to_vec(), loads.to_vec(), values)
    };
    Ok([
        grid(rise_input, &|v| v.delay)?,
        grid(fall_input, &|v| v.delay)?,
        grid(rise_input, &|v| v.transition)?,
        grid(fall_input, &|v| v.transition)?,
        grid(rise_input, &|v| v.energy)?,
        grid(fall_input, &|v| v.energy)?,
    ])
}

/// one deck a round
pub fn characterise_nldm(runner: &Runner, job: &CellJob) -> Result<(Vec<ArcTables>, Vec<RoundRun>)> {
    if job.kit_index.len() != job.arcs.len() {
        fail!("{}: {} kit indexes for {} arcs", job.bench.cell_name, job.kit_index.len(), job.arcs.len());
    }
    let mut axes = Vec::new();
    for (slews, loads) in &job.kit_index {
        let (Some(&s0), Some(&s1), Some(&c0), Some(&c1)) = (slews.first(), slews.last(), loads.first(), loads.last()) else {
            fail!("{}: empty kit index", job.bench.cell_name)
        };
        axes.push((log_axis(s0, s1, START_POINTS)?, log_axis(c0, c1, START_POINTS)?));
    }
    let largest = job.largest_loads();
    let mut memo: BTreeMap<PointKey, PointValues> = BTreeMap::new();
    let mut done: Vec<Option<ArcTables>> = vec![None; job.arcs.len()];
    let mut runs = Vec::new();

    for round in 0..=REFINEMENT_ROUNDS {
        // points not yet run
        let mut points = Vec::new();
        for (a, (slews, loads)) in axes.iter().enumerate() {
            if done[a].is_some() {
                continue;
            }
            let grid = slews.iter().flat_map(|&s| loads.iter().map(move |&c| (s, c)));
            for (s, c) in grid.chain(midpoints(slews, loads)).chain(centres(slews, loads)) {
                for edge in [Edge::Rise, Edge::Fall] {
                    let point = NldmPoint { arc: a, input_edge: edge, slew: s, load: c };
                    if !memo.contains_key(&key(a, edge, s, c)) && !points.contains(&point) {
                        points.push(point);
                    }
                }
            }
        }
        if !points.is_empty() {
            if round > 0 {
                runner.expect(1);
            }
            let (text, figures, plans) = nldm_points(&job.bench, &job.arcs, &largest, &points, &job.slew)?;
            let deck = job.deck("nldm", &format!("nldm_r{round}"), job.bench.pwl_sources(), vec![("output", node(&job.bench.output))], text, figures)?;
            let outcome = runner.run(&deck)?;
            for plan in &plans {
                let arc = &job.arcs[plan.point.arc];
                let values = point_values(plan, arc.output_edge(plan.point.input_edge), &outcome.figures, job.bench.vdd, &job.slew)
                    .map_err(|e| e.context(&deck.name))?;
                memo.insert(key(plan.point.arc, plan.point.input_edge, plan.point.slew, plan.point.load), values);
            }
            runs.push(RoundRun { round, points: points.len(), ngspice_seconds: outcome.ngspice_seconds, from_cache: outcome.from_cache });
        }

        for (a, arc) in job.arcs.iter().enumerate() {
            if done[a].is_some() {
                continue;
            }
            let (slews, loads) = &axes[a];
            let tables = tables_of(a, arc, slews, loads, &memo)?;
            let timing = [&tables[0], &tables[1], &tables[2], &tables[3]];
            let direct = |s: f64, c: f64| -> Result<Vec<f64>> { Ok(tables_of_point(a, arc, s, c, &memo)?.to_vec()) };
            // the last round checks the final grid and adds nothing
            let limit = if round == REFINEMENT_ROUNDS { 0 } else { MAX_AXIS_POINTS };
            let refinement = refine_round(&timing, &direct, HALF_TIMING_BOUND, limit)?;
            if refinement.added == 0 {
                let [cell_rise, cell_fall, rise_transition, fall_transition, rise_energy, fall_energy] = tables;
                done[a] = Some(ArcTables {
                    cell_rise,
                    cell_fall,
                    rise_transition,
                    fall_transition,
                    rise_energy,
                    fall_energy,
                    rounds: round,
                    misses: refinement.left,
                    worst_midpoint: refinement.worst,
                });
            } else {
                axes[a] = (refinement.slews, refinement.loads);
            }
        }
        if done.iter().all(Option::is_some) {
            break;
        }
    }
    let tables: Option<Vec<ArcTables>> = done.into_iter().collect();
    match tables {
        Some(tables) => Ok((tables, runs)),
        None => fail!("{}: refinement left an arc without tables", job.bench.cell_name),
    }
}

/// Direct values in the order of the timing tables: cell_rise, cell_fall, rise and fall transition.
fn tables_of_point(
    a: usize, arc: &ArcSpec,
    s: f64,
    c: f64,
    memo: &BTreeMap<PointKey, PointValues>,
) -> Result<[f64; 4]> {
    let get = |edge: Edge| match memo.get(&key(a, edge, s, c)) {
        Some(v) => Ok(*v),
        None => Err(Error::new(format!("arc {}: no run at slew {s:e}, load {c:e}", arc.related_pin))),
    };
    let (rise, fall) = (get(arc.input_edge(Edge::Rise))?, get(arc.input_edge(Edge::Fall))?);
    Ok([rise.delay, fall.delay, rise.transition, fall.transition])
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::cells::TimingSense;

    fn plan() -> PointPlan {
        let point = NldmPoint { arc: 0, input_edge: Edge::Fall, slew: 40e-12, load: 10e-15 };
        PointPlan { point, tag: "p7".to_string(), input_half: 100e-12, end: 1e-9 }
    }

    // 5 fJ internal, 10 fF load at 1.8 V, 1 nA leakage before and 2 nA after a crossing at 150 ps
    fn figures(last: f64) -> BTreeMap<String, f64> {
        let vdd = 1.8;
        let leakage = vdd * (1e-9 * 150e-12 + 2e-9 * 850e-12);
        let supplied = 5e-15 + 10e-15 * vdd * vdd + leakage;
        [
            ("p7_delay", 50e-12),
            ("p7_transition", 30e-12),
            ("p7_charge", -supplied / vdd),
            ("p7_leak_before", -1e-9),
            ("p7_leak_after", -2e-9),
            ("p7_final", last),
        ]
        .into_iter()
        .map(|(k, v)| (k.to_string(), v))
        .collect()
    }

    #[test]
    fn energy_and_transition_by_hand() {
        let slew = crate::kit::slew::SlewConvention::new(0.75, 20.0, 80.0).unwrap();
        let rise = point_values(&plan(), Edge::Rise, &figures(1.8), 1.8, &slew).unwrap();
        assert!((rise.energy - 5e-15).abs() < 1e-21, "{}", rise.energy);
        assert!((rise.transition - 40e-12).abs() < 1e-24);
        assert_eq!(rise.delay, 50e-12);
        // falling output keeps load share
        let fall = point_values(&plan(), Edge::Fall, &figures(0.0), 1.8, &slew).unwrap();
        assert!((fall.energy - (5e-15 + 32.4e-15)).abs() < 1e-21, "{}", fall.energy);
    }

    #[test]
    fn unsettled_or_missing_figures_fail() {
        let slew = crate::kit::slew::SlewConvention::new(1.0, 20.0, 80.0).unwrap();
        assert!(point_values(&plan(), Edge::Rise, &figures(1.7), 1.8, &slew).is_err());
        assert!(point_values(&plan(), Edge::Fall, &figures(1.8), 1.8, &slew).is_err());
        let mut missing = figures(1.8);
        missing.remove("p7_leak_after");
        assert!(point_values(&plan(), Edge::Rise, &missing, 1.8, &slew).is_err());
        let mut bad = figures(1.8);
        bad.insert("p7_transition".to_string(), -1e-12);
        assert!(point_values(&plan(), Edge::Rise, &bad, 1.8, &slew).is_err());
    }

    fn bench() -> Bench {
        Bench {
            cell_name: "sky130_fd_sc_hd__nand2_4".to_string(),
            netlist: String::new(),
            ports: ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"].iter().map(|s| s.to_string()).collect(),
            inputs: vec!["A".to_string(), "B".to_string()],
            output: "Y".to_string(),
            vdd: 1.8,
            slew_lower_pct: 20.0,
            slew_upper_pct: 80.0,
        }
    }

    #[test]
    fn nldm_points_block() {
        let negative = TimingSense::NegativeUnate;
        let arcs = [
            ArcSpec { related_pin: "A".to_string(), side_inputs: vec![("B".to_string(), true)], timing_sense: negative },
            ArcSpec { related_pin: "B".to_string(), side_inputs: vec![("A".to_string(), true)], timing_sense: negative },
        ];
        let slew = crate::kit::slew::SlewConvention::new(0.75, 20.0, 80.0).unwrap();
        let points = [
            NldmPoint { arc: 1, input_edge: Edge::Rise, slew: 100e-12, load: 5e-15 },
            NldmPoint { arc: 0, input_edge: Edge::Fall, slew: 10e-12, load: 50e-15 },
        ];
        let (text, figures, plans) = nldm_points(&bench(), &arcs, &[100e-15, 100e-15], &points, &slew).unwrap();
        assert_eq!(figures.len(), 12);
        assert_eq!(figures[6], "p1_delay");
        assert_eq!(bench().nodes().unwrap(), "n_a n_b vgnd vgnd vpwr vpwr n_y");
        // hdll ramp: 0.75 * 100 ps / 0.6 = 125 ps from 20 ps
        assert!(text.contains("alter @v_b[pwl] = [ 0 0e0 2e-11 0e0 1.4500000000000002e-10 1.8e0 ]"), "{text}");
        assert!(text.contains("alter @v_a[pwl] = [ 0 1.8e0 1 1.8e0 ]"));
        assert!(text.contains("trig v(n_b) val=9e-1 rise=1 targ v(n_y) val=9e-1 fall=1"));
        assert!(text.contains("trig v(n_y) val=1.44e0 fall=1 targ v(n_y) val=3.6e-1 fall=1"));
        assert!(text.contains("trig v(n_y) val=3.6e-1 rise=1 targ v(n_y) val=1.44e0 rise=1"));
        assert!((plans[0].input_half - 82.5e-12).abs() < 1e-18);
        let bad = [ArcSpec { related_pin: "A".to_string(), side_inputs: vec![], timing_sense: negative }];
        assert!(nldm_points(&bench(), &bad, &[1e-13], &points[1..], &slew).is_err());
    }
}
