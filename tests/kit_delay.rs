// ---------------------------------------------------------------------------
// kit_delay.rs           hd inv_2 ramps against the kit's delay tables
// ---------------------------------------------------------------------------

use std::path::PathBuf;

use swank::fit::thevenin::{ramp_model, RampSource};
use swank::kit::corner::{Library, Process};
use swank::kit::library::KitLibrary;
use swank::kit::Kit;
use swank::measure::sweep::{sweep_deck, sweep_results, vt_fractions, Edge, SweepSetup, VT_LOADS, VT_TABLE_SLEW};
use swank::playback::kit_delay::{check_kit_medians, write_kit_comparison, KitComparison};
use swank::spice::runner::Runner;

/// The V-t sweep holds one input slew, so each ramp table holds that slew
/// alone and each point of this comparison is at it. The tt sweep also gives
/// tt_100C_1v80, which the hd kit ships, and tt_n40C_1v80, which it does not.
#[test]
fn hd_inv_2_ramps_against_the_kit_at_tt() {
    let kit = KitLibrary::read(&Kit::from_env().unwrap(), Library::Hd, &["inv_2"]).unwrap();
    let setup = SweepSetup::from_kit(&kit, Process::Tt, "inv_2").unwrap();
    let runner = Runner::new(&PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("kit_delay"), 1).unwrap();
    let outcome = runner.run(&sweep_deck(&setup).unwrap()).unwrap();
    let sweeps = sweep_results(&setup, &outcome.figures).unwrap();

    // ramps of each corner from the V-t crossings of each load
    let fractions = vt_fractions();
    let slews = [VT_TABLE_SLEW];
    let mut comparison = KitComparison::default();
    for name in ["tt_025C_1v80", "tt_100C_1v80", "tt_n40C_1v80"] {
        let corner = kit.corner(name).unwrap();
        let mut models = Vec::new();
        for edge in [Edge::Rise, Edge::Fall] {
            let times = VT_LOADS
                .iter()
                .map(|&load| Ok(vec![sweeps.vt.get("A", edge, load)?.column_at(corner.temp)?]))
                .collect::<swank::Result<Vec<_>>>()
                .unwrap();
            let source = RampSource { related_pin: "A", edge, loads: &VT_LOADS, slews: &slews, fractions: &fractions, times };
            models.push(ramp_model(&Library::Hd.cell_name("inv_2"), "Y", setup.vdd, corner.temp, &source).unwrap());
        }
        comparison.add_corner(&kit, &corner, &models).unwrap();
    }

    for point in comparison.compared.iter().flat_map(|row| &row.points) {
        eprintln!(
            "{} {} slew {:.0} ps load {:.2} fF: kit {:.2} ps, ramp {:.2} ps, {:+.2} %{}",
            point.corner,
            point.arc_label(),
            1e12 * point.slew,
            1e15 * point.load,
            1e12 * point.kit_delay,
            1e12 * point.ramp_delay,
            100.0 * point.error,
            if point.held { ", held" } else { "" }
        );
    }
    let mut report = String::new();
    write_kit_comparison(&mut report, &comparison);
    eprintln!("{report}");

    // one slew, seven kit loads, two edges at each shipped corner
    let compared: Vec<&str> = comparison.compared.iter().map(|row| row.corner.as_str()).collect();
    assert_eq!(compared, ["tt_025C_1v80", "tt_100C_1v80"]);
    assert!(comparison.compared.iter().all(|row| row.points.len() == 14 && row.cells() == 1));
    assert_eq!(comparison.not_compared, [(Library::Hd, "tt_n40C_1v80".to_string())]);
    check_kit_medians(&comparison).unwrap();
}
