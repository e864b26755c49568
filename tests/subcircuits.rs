// ---------------------------------------------------------------------------
// subcircuits.rs         Holding subcircuits in ngspice against hand figures
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::path::Path;

use swank::fit::model::{charge_table, Hold, HoldingModel};
use swank::kit::cells::HeldState;
use swank::spice::deck::Deck;
use swank::spice::runner::Runner;
use swank::table::Table2;
use swank::write::subckt::{load_deck, table_subckt};

/// Current into the pin `scale` times 0.2 mA a volt up to 0.5 V and 0.6 mA
/// a volt above, held low; capacitance 1 fF at 0 V rising straight to 3 fF
/// at 1 V.
fn model_scaled(scale: f64) -> HoldingModel {
    let voltages: Vec<f64> = (0..=30).map(|k| -0.5 + 0.05 * k as f64).collect();
    let current = voltages.iter().map(|&v| (v, scale * if v <= 0.5 { 2e-4 * v } else { 1e-4 + 6e-4 * (v - 0.5) })).collect();
    let capacitance = Table2::new(vec![0.0, 1.0], vec![25.0], vec![vec![1e-15], vec![3e-15]]).unwrap();
    HoldingModel {
        cell: "sky130_fd_sc_hd__inv_2".to_string(),
        pin: "Y".to_string(),
        key: "held_low".to_string(),
        vector: "A=1".to_string(),
        hold: Hold::Held { state: HeldState::Low, rail: 0.0, resistance: 5000.0 },
        temperature: 25.0,
        current,
        charge: charge_table(&capacitance, 25.0, &voltages, (0.0, 1.0)).unwrap().0,
        charge_span: (0.0, 1.0),
    }
}

fn model() -> HoldingModel {
    model_scaled(1.0)
}

fn run(test: &str, deck: &Deck) -> BTreeMap<String, f64> {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("subcircuits").join(test);
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    let runner = Runner::new(&folder, 1).unwrap();
    runner.run(deck).unwrap_or_else(|e| panic!("{e}")).figures
}

fn deck(name: &str, model: &HoldingModel, body: &str, figures: &[&str]) -> Deck {
    deck_with(name, "gear", model, body, figures)
}

/// under the trapezoidal rule the charge current rings at each table point
fn deck_with(name: &str, method: &str, model: &HoldingModel, body: &str, figures: &[&str]) -> Deck {
    let text = format!("swank {name}\n.option method={method}\n{}\n{body}\n.end\n", table_subckt(model).unwrap());
    Deck { name: name.to_string(), text, includes: vec![], figures: figures.iter().map(|f| f.to_string()).collect() }
}

#[test]
fn pwl_current_off_its_grid_against_a_hand_figure() {
    // 0.62 V lies between 0.6 and 0.65 V, on the steeper segment: 0.1 mA + 0.6 mA/V * 0.12 V
    let body = "vpin pin 0 dc 0.62\nx1 pin 0 sky130_fd_sc_hd__inv_2__held_low\n.control\nop\nlet i = -vpin#branch\necho \"current = $&i\"\n.endc";
    let figures = run("pwl_current", &deck("pwl_current", &model(), body, &["current"]));
    let hand = 1e-4 + 6e-4 * 0.12;
    assert!((figures["current"] - hand).abs() < 1e-3 * hand, "{} A against {hand} A", figures["current"]);
}

#[test]
fn charge_current_on_a_ramp_against_a_hand_figure() {
    // The pin ramps 1 V a ns. At 0.525 V, the middle of a 50 mV chord of the
    // charge table, dQ/dV is C(0.525 V) = 2.05 fF, so the charge draws
    // 2.05 uA; the pwl current, scaled to a thousandth, adds 0.115 uA.
    let body = "vpin pin 0 pwl(0 0 1n 1)\nx1 pin 0 sky130_fd_sc_hd__inv_2__held_low\n.control\ntran 1p 1n\n\
                meas tran i find i(vpin) at=0.525n\nlet current = -i\necho \"current = $&current\"\n.endc";
    let figures = run("charge_current", &deck("charge_current", &model_scaled(1e-3), body, &["current"]));
    let hand = 2.05e-15 * 1e9 + 1e-3 * (1e-4 + 6e-4 * 0.025);
    assert!((figures["current"] - hand).abs() < 0.01 * 2.05e-6, "{} A against {hand} A", figures["current"]);
}

#[test]
fn the_trapezoidal_rule_rings_on_the_charge_current() {
    // the bench above under the trapezoidal rule, which the file header warns of
    let body = "vpin pin 0 pwl(0 0 1n 1)\nx1 pin 0 sky130_fd_sc_hd__inv_2__held_low\n.control\ntran 1p 1n\n\
                meas tran i find i(vpin) at=0.525n\nlet current = -i\necho \"current = $&current\"\n.endc";
    let figures = run("charge_trapezoidal", &deck_with("charge_trapezoidal", "trap", &model_scaled(1e-3), body, &["current"]));
    let hand = 2.05e-15 * 1e9 + 1e-3 * (1e-4 + 6e-4 * 0.025);
    let off = (figures["current"] - hand).abs() / 2.05e-6;
    println!("trapezoidal charge current off by {:.1} % of the charge current", 100.0 * off);
    assert!(off > 0.05, "{} A against {hand} A", figures["current"]);
}

#[test]
fn a_written_file_loads_with_no_warning() {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("subcircuits").join("file");
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    let path = folder.join("models.sp");
    std::fs::write(&path, table_subckt(&model()).unwrap()).unwrap();
    let figures = run("load", &load_deck(&path, &[model()], &[]).unwrap());
    // held at its rail, the pin carries no current
    assert!(figures["current_0"].abs() < 1e-12, "{figures:?}");
}

#[test]
fn a_garbled_file_fails_to_load() {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("subcircuits").join("garbled");
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    let path = folder.join("models.sp");
    std::fs::write(&path, table_subckt(&model()).unwrap().replace("bcurrent", "qcurrent")).unwrap();
    let runner = Runner::new(&folder.join("runs"), 1).unwrap();
    assert!(runner.run(&load_deck(&path, &[model()], &[]).unwrap()).is_err());
}
