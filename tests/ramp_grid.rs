// ---------------------------------------------------------------------------
// ramp_grid.rs           Ramp models between fitted loads at slow inputs
// ---------------------------------------------------------------------------

use std::path::Path;

use swank::kit::cells::cell_spec;
use swank::kit::corner::{Library, Process};
use swank::kit::library::KitLibrary;
use swank::kit::Kit;
use swank::measure::bench::Edge;
use swank::fit::ramp_grid::refine_ramp_grids;
use swank::measure::sweep::{sweep_deck, sweep_results, vt_points_deck, vt_points_results, SweepSetup, Sweeps, VtPoint, VT_RAMP_START};
use swank::playback::ramp::{
    cell_ramps, delay_bound, model_deck, reference_deck, ArcPoints, ModelBench, RampSweeps, ReferenceBench, SlewAt, Stimulus, UnseenPoint, SHORTEST_WINDOW, TD_MARGIN,
    WINDOW_FACTOR,
};
use swank::spice::runner::Runner;

/// the load between the two lightest fitted loads
const LOAD: f64 = 10e-15;

/// The kit library of one cell, its sweep setup at a process, a runner in a
/// fresh folder of its own, and the cell's sweeps.
fn swept(folder: &str, library: Library, process: Process, cell: &str) -> (KitLibrary, SweepSetup, Runner, Sweeps) {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("ramp_grid").join(folder);
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    let kit = Kit::from_env().expect("the kit must be installed under $PDK_ROOT");
    let kit_library = KitLibrary::read(&kit, library, &[cell]).unwrap();
    let setup = SweepSetup::from_kit(&kit_library, process, cell).unwrap();
    let runner = Runner::new(&folder, 2).unwrap();
    let sweeps = sweep_results(&setup, &runner.run(&sweep_deck(&setup).unwrap()).unwrap().figures).unwrap();
    (kit_library, setup, runner, sweeps)
}

/// The ramp of hd nor2_1 A falling at ff_150C_1v95 into 10 fF, between the
/// sweep's loads of 5 and 20 fF, where the delay bends most with a slow input:
/// at the arc's slowest slew and at the geometric middle of its last slew
/// interval. The model is made as the job makes it, from the cell's sweep and
/// its grid refinement; the reference is the kit's plain netlist in the
/// playback's reference deck.
#[test]
fn nor2_1_a_fall_into_10_ff_at_slow_inputs_at_ff_150c() {
    let (library, setup, runner, mut sweeps) = swept("nor2_1", Library::Hd, Process::Ff, "nor2_1");
    let grids = refine_ramp_grids(&runner, &mut [(&setup, &mut sweeps.vt)]).unwrap();
    let grid = grids[0].grids.iter().find(|g| g.related_pin == "A" && g.edge == Edge::Fall).unwrap();
    println!("A fall grid: loads {:?}, slews {:?}", grid.loads, grid.slews);
    let ramp_sweeps = RampSweeps { library: Library::Hd, process: Process::Ff, cell: "nor2_1", vdd: setup.vdd, vt: &sweeps.vt };
    let models = cell_ramps(&ramp_sweeps, 150.0).unwrap();
    let model = models.iter().find(|m| m.related_pin == "A" && m.edge == Edge::Fall).expect("a ramp of A falling");

    // the sweep's slowest slew, and the middle of its last slew interval
    let slews = &setup.vt_slews["A"];
    let n = slews.len();
    assert!((slews[n - 1] - 1.5e-9).abs() < 1e-15 && (slews[n - 2] - 650.7e-12).abs() < 0.1e-12, "{slews:?}");
    let points = [(SlewAt::Fitted(n - 1), slews[n - 1]), (SlewAt::Middle(n - 2), (slews[n - 2] * slews[n - 1]).sqrt())];
    let convention = library.header(Process::Ff).unwrap().slew().unwrap();
    let stimuli: Vec<Stimulus> = points
        .iter()
        .map(|&(slew_at, slew)| {
            let full = convention.full_ramp_from_table(slew);
            let td = (VT_RAMP_START + 0.5 * full).max(model.least_td() + TD_MARGIN);
            let latest = model.table.at(LOAD, slew).unwrap().crossing(LOAD, 0.95).unwrap();
            let point = UnseenPoint { load_interval: 0, slew_at, load: LOAD, slew };
            Stimulus { point, input_start: td - 0.5 * full, input_end: td + 0.5 * full, td, stop: td + (WINDOW_FACTOR * latest).max(SHORTEST_WINDOW) }
        })
        .collect();

    let spec = cell_spec("nor2_1").unwrap();
    let kit_models = library.models(Process::Ff).unwrap();
    let reference = ReferenceBench {
        label: "hd ff nor2_1 between loads".to_string(),
        vdd: setup.vdd,
        slew: convention,
        models: kit_models.lines.clone(),
        model_files: kit_models.files.clone(),
        netlist: library.netlist("nor2_1").unwrap(),
        spec: &spec,
        temperatures: vec![150.0],
        arcs: vec![ArcPoints { related_pin: "A", edge: Edge::Fall, stimuli: stimuli.clone() }],
    };
    let reference = runner.run(&reference_deck(&reference).unwrap()).unwrap().figures;
    let bench = ModelBench { label: "hd ff_150C_1v95 nor2_1 between loads".to_string(), vdd: setup.vdd, spec: &spec, ramps: vec![(model, stimuli.clone())] };
    let played = runner.run(&model_deck(&bench).unwrap()).unwrap().figures;

    let mut misses = Vec::new();
    for (k, stimulus) in stimuli.iter().enumerate() {
        let (transistor, ramp) = (reference[&format!("ref_a_fall_p{k}_t0")], played[&format!("mod_a_fall_p{k}")]);
        let error = ramp - transistor;
        let line = format!(
            "10 fF, slew {:.1} ps: ramp {:.2} ps, transistor {:.2} ps, error {:+.2} ps against {:.2} ps",
            1e12 * stimulus.point.slew,
            1e12 * ramp,
            1e12 * transistor,
            1e12 * error,
            1e12 * delay_bound(transistor)
        );
        println!("{line}");
        if error.abs() > delay_bound(transistor) {
            misses.push(line);
        }
    }
    assert!(misses.is_empty(), "past the bound of 5 % or 2 ps:\n{}", misses.join("\n"));
}

/// The V-t points deck, run at grid points of the sweep, gives the sweep
/// deck's crossings: hdll inv_2 at ss, both edges, the fastest and slowest
/// slews into the lightest and heaviest loads.
#[test]
fn vt_points_at_grid_points_give_the_sweeps_crossings() {
    let (_, setup, runner, sweeps) = swept("points", Library::Hdll, Process::Ss, "inv_2");
    let (loads, slews) = sweeps.vt.grid("A", Edge::Rise).unwrap();
    let mut points = Vec::new();
    for edge in [Edge::Rise, Edge::Fall] {
        for slew in [slews[0], slews[slews.len() - 1]] {
            for load in [loads[0], loads[loads.len() - 1]] {
                points.push(VtPoint { related_pin: "A".to_string(), edge, slew, load });
            }
        }
    }
    let deck = vt_points_deck(&setup, &points, "grid").unwrap();
    let tables = vt_points_results(&setup, &points, &runner.run(&deck).unwrap().figures).unwrap();
    let mut worst: f64 = 0.0;
    for (point, table) in points.iter().zip(&tables) {
        let sweep = sweeps.vt.get("A", point.edge, point.slew, point.load).unwrap();
        for (f, (row, sweep_row)) in table.table.values.iter().zip(&sweep.values).enumerate() {
            for (t, (&got, &expected)) in row.iter().zip(sweep_row).enumerate() {
                worst = worst.max((got - expected).abs());
                assert!(
                    (got - expected).abs() <= 0.1e-12,
                    "{} {} at slew {:e} s into {:e} F, fraction {} at {} C: {got:e} s against the sweep's {expected:e} s",
                    point.related_pin,
                    point.edge.name(),
                    point.slew,
                    point.load,
                    f + 1,
                    setup.temperatures[t]
                );
            }
        }
    }
    println!("worst crossing difference {:.4} ps", 1e12 * worst);
    // a swapped edge is far off
    let rise = sweeps.vt.get("A", Edge::Rise, slews[0], loads[0]).unwrap();
    let fall = &tables[4].table;
    assert!((rise.values[9][0] - fall.values[9][0]).abs() > 1e-12);
}
