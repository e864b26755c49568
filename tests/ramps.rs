// ---------------------------------------------------------------------------
// ramps.rs               Ramp subcircuits in ngspice against the closed form
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::path::Path;

use swank::fit::thevenin::{RampModel, RampTable};
use swank::kit::cells::cell_spec;
use swank::kit::corner::{Library, Process};
use swank::kit::library::KitLibrary;
use swank::kit::slew::SlewConvention;
use swank::kit::Kit;
use swank::measure::bench::Edge;
use swank::measure::sweep::{sweep_deck, sweep_results, vt_fractions, SweepSetup, VT_RAMP_START};
use swank::playback::ramp::{model_deck, reference_deck, stimuli, ArcPoints, ModelBench, ReferenceBench, SlewAt, Stimulus, UnseenPoint};
use swank::spice::deck::{number, Deck};
use swank::spice::runner::Runner;
use swank::table::Table2;
use swank::write::subckt::{load_deck, ramp_subckt, subckt_file, FileHeader};

const LOADS: [f64; 5] = [5e-15, 20e-15, 100e-15, 400e-15, 1600e-15];

/// seven slews from 10 ps to 1.5 ns, spread geometrically
fn slews() -> Vec<f64> {
    (0..7).map(|k| 10e-12 * 150f64.powf(k as f64 / 6.0)).collect()
}

/// A ramp of hd inv_2 whose parameters differ at every grid point, the fall
/// table 1.3 times the rise table, so that a swapped edge shows.
fn ramp(edge: Edge) -> RampModel {
    let slews = slews();
    let grid = |f: &dyn Fn(usize, usize) -> f64| {
        let values = (0..LOADS.len()).map(|l| (0..slews.len()).map(|s| f(l, s)).collect()).collect();
        Table2::new(LOADS.to_vec(), slews.clone(), values).unwrap()
    };
    let scale = if edge == Edge::Rise { 1.0 } else { 1.3 };
    let table = RampTable {
        t0: grid(&|l, s| scale * (-20e-12 + 3e-12 * l as f64 + 1e-12 * (s * s) as f64)),
        dt: grid(&|l, s| scale * (40e-12 + 15e-12 * (l * l) as f64 + 0.8 * slews[s])),
        r_th: grid(&|l, s| scale * (900.0 - 50.0 * l as f64 + 7.0 * s as f64 + (l * s) as f64)),
        rms: grid(&|_, _| 1e-3),
    };
    RampModel {
        cell: "sky130_fd_sc_hd__inv_2".to_string(),
        pin: "Y".to_string(),
        related_pin: "A".to_string(),
        edge,
        temperature: 25.0,
        vdd: 1.8,
        table,
    }
}

fn run(test: &str, deck: &Deck) -> BTreeMap<String, f64> {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("ramps").join(test);
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    let runner = Runner::new(&folder, 1).unwrap();
    runner.run(deck).unwrap_or_else(|e| panic!("{e}")).figures
}

#[test]
fn model_deck_delays_against_the_closed_form() {
    let (rise, fall) = (ramp(Edge::Rise), ramp(Edge::Fall));
    let slew = SlewConvention::new(1.0, 20.0, 80.0).unwrap();
    let least = rise.least_td().max(fall.least_td());
    let spec = cell_spec("inv_2").unwrap();
    let ramps: Vec<_> = [&rise, &fall].into_iter().map(|r| (r, stimuli(&[r], &slew, least).unwrap())).collect();
    let bench = ModelBench { label: "hd tt_025C_1v80 inv_2".to_string(), vdd: 1.8, spec: &spec, ramps: ramps.clone() };
    let figures = run("model_deck", &model_deck(&bench).unwrap());
    let mut worst: f64 = 0.0;
    for (ramp, stimuli) in &ramps {
        for (k, stimulus) in stimuli.iter().enumerate() {
            let (load, slew) = (stimulus.point.load, stimulus.point.slew);
            let closed = ramp.table.at(load, slew).unwrap().delay(load).unwrap();
            let name = format!("mod_a_{}_p{k}", ramp.edge.name());
            let error = figures[&name] - closed;
            println!("{name}: {:.3} ps in ngspice, {:.3} ps closed form", 1e12 * figures[&name], 1e12 * closed);
            worst = worst.max(error.abs() / closed);
            assert!(error.abs() <= 2e-3 * closed, "{name}: {:e} s in ngspice against {closed:e} s", figures[&name]);
            // the other edge's table, or twice the load, is far off
            let other = if ramp.edge == Edge::Rise { &fall } else { &rise };
            let swapped = other.table.at(load, slew).unwrap().delay(load).unwrap();
            let doubled = ramp.table.at(load, slew).unwrap().delay(2.0 * load).unwrap();
            assert!((swapped - closed).abs() > 10.0 * error.abs() && (doubled - closed).abs() > 10.0 * error.abs(), "{name}");
        }
    }
    println!("worst share off the closed form {:.4} %", 100.0 * worst);
}

/// Parameters of each instance as ngspice evaluates them: r_th from the
/// resistor, t0 and dt from the corners of the ramp source's pwl.
fn interpolation_deck(model: &RampModel, points: &[(f64, f64)], td: f64) -> Deck {
    let mut body = String::new();
    let mut control = String::new();
    let mut figures = Vec::new();
    for (k, (ceff, slew)) in points.iter().enumerate() {
        body += &format!("x{k} y{k} 0 {} td={} slew={} ceff={}\nc{k} y{k} 0 {}\n", model.name(), number(td), number(*slew), number(*ceff), number(*ceff));
        // print gives ten digits where echo gives six
        control += &format!(
            "let r_{k} = @r.x{k}.rth[resistance]\nlet p = @v.x{k}.vramp[pwl]\nlet t0_{k} = p[2] - {td}\nlet dt_{k} = p[4] - p[2]\n\
             print r_{k} t0_{k} dt_{k}\n",
            td = number(td)
        );
        figures.extend(["r", "t0", "dt"].map(|f| format!("{f}_{k}")));
    }
    let text = format!(
        "swank ramp interpolation\n* swank: any warning fails this deck\n.option method=gear\n{}\n{body}\n.control\nop\n{control}quit\n.endc\n.end\n",
        ramp_subckt(model).unwrap()
    );
    Deck { name: "ramp_interpolation".to_string(), text, includes: vec![], figures }
}

#[test]
fn subcircuit_interpolates_off_the_grid_as_its_table() {
    let model = ramp(Edge::Fall);
    let slews = slews();
    // off the grid in both axes, in the last interval of each, and both at once
    let points = [
        (0.3 * LOADS[1] + 0.7 * LOADS[2], 0.6 * slews[2] + 0.4 * slews[3]),
        (0.5 * LOADS[3] + 0.5 * LOADS[4], 0.2 * slews[1] + 0.8 * slews[2]),
        (0.8 * LOADS[0] + 0.2 * LOADS[1], 0.7 * slews[5] + 0.3 * slews[6]),
        (0.1 * LOADS[3] + 0.9 * LOADS[4], 0.35 * slews[5] + 0.65 * slews[6]),
    ];
    let figures = run("interpolation", &interpolation_deck(&model, &points, 200e-12));
    for (k, (ceff, slew)) in points.iter().enumerate() {
        let table = model.table.at(*ceff, *slew).unwrap();
        for (name, spice, rust) in [("r", figures[&format!("r_{k}")], table.r_th), ("t0", figures[&format!("t0_{k}")], table.t0), ("dt", figures[&format!("dt_{k}")], table.dt)] {
            assert!((spice - rust).abs() <= 1e-7 * rust.abs(), "point {k} {name}: {spice:e} in ngspice against {rust:e}");
        }
    }
    // the bilinear weights by hand at the first point: 0.7 of the way in load, 0.4 in slew
    let v = &model.table.r_th.values;
    let hand = 0.3 * 0.6 * v[1][2] + 0.7 * 0.6 * v[2][2] + 0.3 * 0.4 * v[1][3] + 0.7 * 0.4 * v[2][3];
    assert!((figures["r_0"] - hand).abs() <= 1e-7 * hand, "{} against {hand}", figures["r_0"]);
}

#[test]
fn subcircuit_refuses_a_point_outside_its_grid() {
    let model = ramp(Edge::Rise);
    let slews = slews();
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("ramps").join("outside");
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    let runner = Runner::new(&folder, 1).unwrap();
    for point in [(LOADS[4] * 1.001, slews[3]), (LOADS[2], slews[0] * 0.999), (LOADS[0] * 0.999, slews[6] * 1.001)] {
        let error = runner.run(&interpolation_deck(&model, &[point], 200e-12)).unwrap_err();
        println!("{point:?}: {}", error.message.lines().next().unwrap_or(""));
    }
    // just inside, at the grid's corners
    runner.run(&interpolation_deck(&model, &[(LOADS[4], slews[6]), (LOADS[0], slews[0])], 200e-12)).unwrap();
}

#[test]
fn a_written_file_with_ramps_loads_with_no_warning() {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("ramps").join("file");
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    let header = FileHeader {
        library: "sky130_fd_sc_hd".to_string(),
        corner: "tt_025C_1v80".to_string(),
        process: "tt".to_string(),
        vdd: 1.8,
        temperature: 25.0,
        extrapolated: false,
        tables: "tables/hd/tt".to_string(),
        command: "swank run --sample ci".to_string(),
        left_out: vec!["swank:ramp:hd/tt_025C_1v80/inv_2/A_fall  delay error +5.20 ps".to_string()],
    };
    let ramps = [ramp(Edge::Rise), ramp(Edge::Fall)];
    let text = subckt_file(&header, &[], &ramps).unwrap();
    assert!(text.contains("*   swank:ramp:hd/tt_025C_1v80/inv_2/A_fall  delay error +5.20 ps\n"), "{text}");
    assert!(text.contains(".subckt sky130_fd_sc_hd__inv_2__ramp_A_rise Y VGND params:"), "{text}");
    let path = folder.join("models.sp");
    std::fs::write(&path, text).unwrap();
    let figures = run("load", &load_deck(&path, &[], &ramps).unwrap());
    // at the operating point each ramp stands at the rail it leaves
    assert!(figures["ramp_0"].abs() < 1e-9 && (figures["ramp_1"] - 1.8).abs() < 1e-9, "{figures:?}");
    // a ramp at another temperature than the file's is refused
    let mut other = ramp(Edge::Rise);
    other.temperature = 60.0;
    assert!(subckt_file(&header, &[], &[other]).is_err());
}

/// At the grid points of the fit, the reference deck drives the cell as the
/// V-t sweep does, so its delay is the sweep's 50 % crossing. hdll, whose
/// slew derate of 0.75 moves every delay when a bench skips it.
#[test]
fn reference_deck_at_the_grid_points_gives_the_vt_sweeps_crossing() {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("ramps").join("grid");
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    let kit = Kit::from_env().expect("the kit must be installed under $PDK_ROOT");
    let library = KitLibrary::read(&kit, Library::Hdll, &["inv_2"]).unwrap();
    let setup = SweepSetup::from_kit(&library, Process::Tt, "inv_2").unwrap();
    let runner = Runner::new(&folder, 2).unwrap();
    let sweeps = sweep_results(&setup, &runner.run(&sweep_deck(&setup).unwrap()).unwrap().figures).unwrap();
    let half = vt_fractions().iter().position(|&f| f == 0.5).unwrap();
    let slew = library.header(Process::Tt).unwrap().slew().unwrap();
    assert_eq!(slew.derate, 0.75);

    // every grid point of both edges at 25 C, the input's 50 % crossing at 1 ns
    let mut arcs = Vec::new();
    let mut expected = Vec::new();
    for edge in [Edge::Rise, Edge::Fall] {
        let mut points = Vec::new();
        for (s, &table_slew) in sweeps.vt.slews("A").unwrap().iter().enumerate() {
            for (l, &load) in LOADS.iter().enumerate() {
                let full = slew.full_ramp_from_table(table_slew);
                let td = VT_RAMP_START + 0.5 * full + 1e-9;
                let point = UnseenPoint { load_interval: l, slew_at: SlewAt::Fitted(s), load, slew: table_slew };
                points.push(Stimulus { point, input_start: td - 0.5 * full, input_end: td + 0.5 * full, td, stop: td + 3e-9 + 100e-9 * load / 1.6e-12 });
                expected.push(sweeps.vt.get("A", edge, table_slew, load).unwrap().column_at(25.0).unwrap()[half]);
            }
        }
        arcs.push(ArcPoints { related_pin: "A", edge, stimuli: points });
    }
    let spec = cell_spec("inv_2").unwrap();
    let models = library.models(Process::Tt).unwrap();
    let bench = ReferenceBench {
        label: "hdll tt inv_2 grid".to_string(),
        vdd: setup.vdd,
        slew,
        models: models.lines.clone(),
        model_files: models.files.clone(),
        netlist: library.netlist("inv_2").unwrap(),
        spec: &spec,
        temperatures: vec![25.0],
        arcs,
    };
    let figures = runner.run(&reference_deck(&bench).unwrap()).unwrap().figures;
    let mut k = 0;
    for arc in &bench.arcs {
        for (p, stimulus) in arc.stimuli.iter().enumerate() {
            let name = format!("ref_a_{}_p{p}_t0", arc.edge.name());
            let (got, sweep) = (figures[&name], expected[k]);
            println!("{name} {:.0} fF {:.1} ps: {:.3} ps against the sweep's {:.3} ps", 1e15 * stimulus.point.load, 1e12 * stimulus.point.slew, 1e12 * got, 1e12 * sweep);
            assert!((got - sweep).abs() <= 0.5e-12, "{name}: {got:e} s against the sweep's {sweep:e} s");
            k += 1;
        }
    }
}
