// ---------------------------------------------------------------------------
// sweeps.rs              inv_2 sweeps on the kit at tt, both libraries
// ---------------------------------------------------------------------------

use std::path::PathBuf;

use swank::kit::corner::{Library, Process};
use swank::fit::holding::{check_iv_table, check_output_resistance, holding_resistance};
use swank::kit::cells::HeldState;
use swank::kit::Kit;
use swank::spice::runner::Runner;
use swank::measure::sweep::{sweep_deck, sweep_results, Edge, IvTables, OutputResistances, SweepSetup, VT_LOADS};

// A missing kit or ngspice fails these tests through the unwraps below.
fn setup(library: Library) -> SweepSetup {
    let kit = Kit::from_env().unwrap();
    SweepSetup::from_kit(&kit, library, Process::Tt, "inv_2").unwrap()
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

    // V-t: one arc, two edges, five loads, later crossings into larger loads
    assert_eq!(sweeps.vt.tables.len(), 10);
    for edge in [Edge::Rise, Edge::Fall] {
        let mut previous = 0.0;
        for load in VT_LOADS {
            let half = sweeps.vt.get("A", edge, load).unwrap().at(0.5, 25.0).unwrap();
            eprintln!("hd inv_2 tt 25 C: {} into {:.0} fF, 50 % at {:.2} ps", edge.name(), load * 1e15, half * 1e12);
            assert!(half > previous, "{} into {load:e} F: {half:e} s", edge.name());
            previous = half;
        }
    }
}

#[test]
fn hdll_inv_2_sweeps_at_tt() {
    let setup = setup(Library::Hdll);
    let runner = runner("sweeps_hdll");
    let outcome = runner.run(&sweep_deck(&setup).unwrap()).unwrap();
    eprintln!("hdll inv_2 tt: sweep deck {:.1} s", outcome.ngspice_seconds);
    let sweeps = sweep_results(&setup, &outcome.figures).unwrap();
    second_opinions(&setup, &sweeps.iv, &sweeps.output_resistance);
    assert_eq!(sweeps.vt.tables.len(), 10);
}
