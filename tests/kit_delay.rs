// ---------------------------------------------------------------------------
// kit_delay.rs           hd inv_2 ramps against the kit's delay tables
// ---------------------------------------------------------------------------

use std::path::PathBuf;

use swank::kit::corner::{Library, Process};
use swank::kit::library::KitLibrary;
use swank::kit::Kit;
use swank::measure::sweep::{sweep_deck, sweep_results, SweepSetup, VT_SLEW_COUNT};
use swank::playback::kit_delay::{check_kit_medians, write_kit_comparison, KitComparison};
use swank::playback::ramp::{cell_ramps, RampSweeps};
use swank::spice::runner::Runner;

/// The ramps are fitted at every slew of the V-t sweep, and each is compared
/// at the kit's seven loads. The tt sweep also gives tt_100C_1v80, which the
/// hd kit ships, and tt_n40C_1v80, which it does not.
#[test]
fn hd_inv_2_ramps_against_the_kit_at_tt() {
    let kit = KitLibrary::read(&Kit::from_env().unwrap(), Library::Hd, &["inv_2"]).unwrap();
    let setup = SweepSetup::from_kit(&kit, Process::Tt, "inv_2").unwrap();
    let runner = Runner::new(&PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("kit_delay"), 1).unwrap();
    let outcome = runner.run(&sweep_deck(&setup).unwrap()).unwrap();
    let sweeps = sweep_results(&setup, &outcome.figures).unwrap();

    // ramps of each corner from the V-t crossings of each load and slew
    let ramp_sweeps = RampSweeps { library: Library::Hd, process: Process::Tt, cell: "inv_2", vdd: setup.vdd, vt: &sweeps.vt };
    let mut comparison = KitComparison::default();
    for name in ["tt_025C_1v80", "tt_100C_1v80", "tt_n40C_1v80"] {
        let corner = kit.corner(name).unwrap();
        let models = cell_ramps(&ramp_sweeps, corner.temp).unwrap();
        assert_eq!(models.len(), 2);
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

    // seven slews, seven kit loads, two edges at each shipped corner
    let compared: Vec<&str> = comparison.compared.iter().map(|row| row.corner.as_str()).collect();
    assert_eq!(compared, ["tt_025C_1v80", "tt_100C_1v80"]);
    assert!(comparison.compared.iter().all(|row| row.points.len() == 2 * 7 * VT_SLEW_COUNT && row.cells() == 1));
    assert_eq!(comparison.not_compared, [(Library::Hd, "tt_n40C_1v80".to_string())]);
    check_kit_medians(&comparison).unwrap();
}
