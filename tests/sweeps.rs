// ---------------------------------------------------------------------------
// sweeps.rs              inv_2 and ebufn_2 sweeps on the kit at tt
// ---------------------------------------------------------------------------

use std::path::PathBuf;

use swank::kit::corner::{Library, Process};
use swank::fit::holding::{check_iv_table, check_output_resistance, holding_resistance};
use swank::kit::cells::HeldState;
use swank::kit::library::KitLibrary;
use swank::kit::Kit;
use swank::spice::deck::Deck;
use swank::spice::runner::Runner;
use swank::measure::sweep::{
    sweep_deck, sweep_results, DisabledOutput, Edge, IvTables, OutputResistances, StepCheck, SweepSetup, CAPACITANCE_POINTS,
    CAPACITANCE_STEPS_PER_VDD, VT_LOADS, VT_SLEW_COUNT,
};
use swank::table::Table2;
use swank::write::noise::{off_capacitance, tristate_curve, weaker_disabled};

// A missing kit or ngspice fails these tests through the unwraps below.
fn setup(library: Library) -> SweepSetup {
    cell_setup(library, "inv_2")
}

fn cell_setup(library: Library, cell: &str) -> SweepSetup {
    let kit = KitLibrary::read(&Kit::from_env().unwrap(), library, &[cell]).unwrap();
    SweepSetup::from_kit(&kit, Process::Tt, cell).unwrap()
}

fn log_step(cell: &str, step: &StepCheck) {
    let (ours, ac) = (step.step * 1e15, step.ac * 1e15);
    eprintln!("{cell} step at {} V, {} C: {ours:.3} fF against {ac:.3} fF, {:+.2} %", step.bias, step.temperature, 100.0 * step.difference);
}

/// Positive everywhere over the I-V table's span, logged at both ends, both
/// rails and mid-supply at 25 C.
fn check_capacitance(label: &str, setup: &SweepSetup, table: &Table2) {
    assert_eq!((table.x.len(), table.y.len()), (CAPACITANCE_POINTS, 5), "{label}");
    let iv = setup.iv_voltages();
    assert!((table.x[0] - iv[0]).abs() < 1e-12 && (table.x[CAPACITANCE_POINTS - 1] - iv[iv.len() - 1]).abs() < 1e-12, "{label}: {:?}", table.x);
    assert!(table.values.iter().flatten().all(|&c| c > 0.0 && c < 1e-12), "{label}: {table:?}");
    let vdd = setup.vdd;
    let points: Vec<String> = [-0.5 * vdd, 0.0, 0.5 * vdd, vdd, 1.5 * vdd]
        .iter()
        .map(|&v| format!("{:.3} fF at {v} V", table.at(v, 25.0).unwrap() * 1e15))
        .collect();
    eprintln!("{label} at 25 C: {}", points.join(", "));
}

fn runner(name: &str) -> Runner {
    let build = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join(name);
    Runner::new(&build, 2).unwrap()
}

/// Both second opinions at every temperature; the differences from the
/// small-signal resistance at 25 C are returned for the log.
fn second_opinions(setup: &SweepSetup, iv: &IvTables, output: &OutputResistances) -> Vec<(HeldState, f64, f64, f64)> {
    let mut at_25 = Vec::new();
    for state in HeldState::all() {
        for &temperature in &setup.temperatures {
            let label = format!("{} {} at {temperature} C", setup.label(), state.name());
            let resistance = holding_resistance(iv.table(state), state, setup.vdd, temperature).unwrap();
            let small_signal = output.at(state, temperature).unwrap();
            let difference = check_output_resistance(&label, resistance, small_signal).unwrap();
            check_iv_table(&label, iv.table(state), state, setup.vdd, temperature, resistance).unwrap();
            eprintln!("{label}: holding {resistance:.1} ohm, small-signal {small_signal:.1} ohm, {:+.2} %", 100.0 * difference);
            if temperature == 25.0 {
                at_25.push((state, resistance, small_signal, difference));
            }
        }
    }
    at_25
}

#[test]
fn hd_inv_2_sweeps_at_tt() {
    let setup = setup(Library::Hd);
    let runner = runner("sweeps_hd");
    let outcome = runner.run(&sweep_deck(&setup).unwrap()).unwrap();
    eprintln!("hd inv_2 tt: sweep deck {:.1} s", outcome.ngspice_seconds);
    let sweeps = sweep_results(&setup, &outcome.figures).unwrap();

    assert_eq!(sweeps.iv.held_low_vector, "A=1");
    assert_eq!(sweeps.iv.held_high_vector, "A=0");
    assert_eq!(sweeps.iv.held_low.x.len(), 81);
    assert_eq!(sweeps.iv.held_low.y, vec![-40.0, 25.0, 100.0, 125.0, 150.0]);

    // held low at tt and 25 C is the stronger state of inv_2
    let at_25 = second_opinions(&setup, &sweeps.iv, &sweeps.output_resistance);
    assert_eq!(at_25.len(), 2);
    let (low, high) = (at_25[0].1, at_25[1].1);
    assert!(low < high, "held low {low} ohm, held high {high} ohm");

    // output capacitance of both held states and the step against it
    for state in HeldState::all() {
        check_capacitance(&format!("hd inv_2 {} capacitance", state.name()), &setup, sweeps.capacitance.table(state));
    }
    assert!(sweeps.disabled.is_empty());
    let step = &sweeps.step;
    assert_eq!(step.state, "held low A=1");
    log_step("hd inv_2", step);

    // V-t: one arc, two edges, seven slews, five loads, later crossings into
    // larger loads, and into 5 fF a slow input's own spread from 5 to 95 %
    assert_eq!(sweeps.vt.tables.len(), 2 * VT_SLEW_COUNT * VT_LOADS.len());
    let slews = sweeps.vt.slews("A").unwrap();
    assert_eq!(slews, setup.vt_slews["A"]);
    for edge in [Edge::Rise, Edge::Fall] {
        let mut spreads = Vec::new();
        for &slew in &slews {
            let mut previous = f64::NEG_INFINITY;
            for load in VT_LOADS {
                let table = sweeps.vt.get("A", edge, slew, load).unwrap();
                let (first, half, last) = (table.at(0.05, 25.0).unwrap(), table.at(0.5, 25.0).unwrap(), table.at(0.95, 25.0).unwrap());
                eprintln!(
                    "hd inv_2 tt 25 C: {} at {:.1} ps into {:.0} fF, 5 % at {:.2} ps, 50 % at {:.2} ps, 95 % at {:.2} ps",
                    edge.name(),
                    slew * 1e12,
                    load * 1e15,
                    first * 1e12,
                    half * 1e12,
                    last * 1e12
                );
                assert!(half > previous, "{} at {slew:e} s into {load:e} F: {half:e} s", edge.name());
                previous = half;
                if load == VT_LOADS[0] {
                    spreads.push(last - first);
                }
            }
        }
        assert!(spreads[VT_SLEW_COUNT - 1] > 2.0 * spreads[0], "{} into 5 fF: {spreads:?}", edge.name());
    }
}

/// The kit index of each arc at the header corner, in seconds.
#[test]
fn vt_slews_span_the_kit_index() {
    let close = |a: f64, b: f64| (a - b).abs() <= 1e-9 * b;
    let kit = KitLibrary::read(&Kit::from_env().unwrap(), Library::Hd, &["inv_2", "buf_8"]).unwrap();
    for (cell, process, last) in [("inv_2", Process::Tt, 1.5e-9), ("inv_2", Process::Ss, 5e-9), ("buf_8", Process::Tt, 5e-9), ("buf_8", Process::Ss, 5e-9)] {
        let setup = SweepSetup::from_kit(&kit, process, cell).unwrap();
        let slews = &setup.vt_slews["A"];
        eprintln!("hd {cell} {}: V-t slews {:?} ps", process.name(), slews.iter().map(|s| s * 1e12).collect::<Vec<_>>());
        assert_eq!(setup.vt_slews.len(), 1);
        assert_eq!(slews.len(), VT_SLEW_COUNT);
        assert!(close(slews[0], 10e-12) && close(slews[VT_SLEW_COUNT - 1], last), "{cell} {}: {slews:?}", process.name());
    }
    let nand = cell_setup(Library::Hdll, "nand2_4");
    assert_eq!(nand.vt_slews.keys().collect::<Vec<_>>(), ["A", "B"]);
    let ebufn = cell_setup(Library::Hd, "ebufn_2");
    assert_eq!(ebufn.vt_slews.keys().collect::<Vec<_>>(), ["A"]);
}

#[test]
fn hdll_inv_2_sweeps_at_tt() {
    let setup = setup(Library::Hdll);
    let runner = runner("sweeps_hdll");
    let outcome = runner.run(&sweep_deck(&setup).unwrap()).unwrap();
    eprintln!("hdll inv_2 tt: sweep deck {:.1} s", outcome.ngspice_seconds);
    let sweeps = sweep_results(&setup, &outcome.figures).unwrap();
    second_opinions(&setup, &sweeps.iv, &sweeps.output_resistance);
    assert_eq!(sweeps.vt.tables.len(), 2 * VT_SLEW_COUNT * VT_LOADS.len());
}

#[test]
fn hd_ebufn_2_disabled_output_at_tt() {
    let setup = cell_setup(Library::Hd, "ebufn_2");
    let runner = runner("sweeps_hd_ebufn_2");
    let outcome = runner.run(&sweep_deck(&setup).unwrap()).unwrap();
    eprintln!("hd ebufn_2 tt: sweep deck {:.1} s", outcome.ngspice_seconds);
    let sweeps = sweep_results(&setup, &outcome.figures).unwrap();
    second_opinions(&setup, &sweeps.iv, &sweeps.output_resistance);

    let levels: Vec<(&str, &str)> = sweeps.disabled.iter().map(|d| (d.key.as_str(), d.level.as_str())).collect();
    assert_eq!(levels, [("off_a0", "A=0"), ("off_a1", "A=1")]);
    for output in &sweeps.disabled {
        check_capacitance(&format!("hd ebufn_2 disabled {} capacitance", output.level), &setup, &output.capacitance);
        assert_eq!(output.floating.len(), 5);
        for level in &output.floating {
            eprintln!(
                "hd ebufn_2 disabled {} at {} C: floating at {:.4} V, {:.3e} A at mid-supply",
                output.level, level.temperature, level.voltage, level.mid_current
            );
            assert!(level.voltage > 0.0 && level.voltage < setup.vdd, "{level:?}");
        }
    }
    let step = &sweeps.step;
    assert_eq!(step.state, "disabled A=0 TE_B=1");
    log_step("hd ebufn_2", step);

    // Liberty figures at 25 C: the tristate curve is the weaker output's, and
    // the driver-off capacitance lies within the tables from 0 to vdd
    let weaker = weaker_disabled(&sweeps.disabled, setup.vdd, 25.0).unwrap();
    let curve = tristate_curve(&sweeps.disabled, setup.vdd, 25.0).unwrap();
    assert_eq!(curve.currents, weaker.iv.column_at(25.0).unwrap());
    let off = off_capacitance(&sweeps.disabled, setup.vdd, 25.0).unwrap();
    let swing = |d: &DisabledOutput| -> Vec<f64> {
        let column = d.capacitance.column_at(25.0).unwrap();
        d.capacitance.x.iter().zip(column).filter(|(v, _)| **v >= 0.0 && **v <= setup.vdd).map(|(_, c)| c).collect()
    };
    let all: Vec<f64> = sweeps.disabled.iter().flat_map(swing).collect();
    assert_eq!(all.len(), 2 * (CAPACITANCE_STEPS_PER_VDD + 1));
    assert!(all.iter().any(|&c| c < off) && all.iter().any(|&c| c > off), "{off:e} against {all:?}");
    eprintln!(
        "hd ebufn_2 at 25 C: tristate curve of {}, {:.3e} ohm at mid-supply, driver-off capacitance {:.3} fF",
        weaker.level,
        curve.resistance,
        off * 1e15
    );
}

/// The V-t transients stop past 95 % of the swing and past the input ramp,
/// which must leave the crossings as the whole window gives them; a stop met
/// at a window's last point leaves a pause that a 1 ps transient must take.
#[test]
fn early_stop_keeps_the_crossings_and_its_pause_is_taken() {
    let path = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("tests/cases/sweeps/stop_when.sp");
    let names = ["full_crossing", "full_points", "stopped_crossing", "stopped_end", "pending_points", "window_points", "flushed_points"];
    let deck = Deck {
        name: "stop_when".to_string(),
        text: std::fs::read_to_string(&path).unwrap(),
        includes: vec![],
        figures: names.iter().map(|name| name.to_string()).collect(),
    };
    let figures = runner("stop_when").run(&deck).unwrap().figures;
    eprintln!("{figures:?}");
    assert_eq!(figures["stopped_crossing"], figures["full_crossing"]);
    // 1 ns RC past a 1.05 ns ramp end: 95 % near 3.6 ns of a 20 ns window
    assert!(figures["stopped_end"] > 3.5e-9 && figures["stopped_end"] < 4e-9, "{figures:?}");
    assert!(figures["full_points"] > 500.0);
    assert_eq!(figures["pending_points"], 1.0);
    assert!(figures["window_points"] > 30.0);
    assert_eq!(figures["flushed_points"], figures["window_points"]);
}
