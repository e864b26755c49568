// ---------------------------------------------------------------------------
// ramp_fit.rs            Ramp fitter against ideal ramps run in ngspice
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::path::Path;

use swank::fit::thevenin::{check_deck, check_results, RECOVERY_LIMIT};
use swank::spice::runner::Runner;

fn run_check(test: &str) -> BTreeMap<String, f64> {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("ramp_fit").join(test);
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    let runner = Runner::new(&folder, 1).unwrap();
    runner.run(&check_deck().unwrap()).unwrap_or_else(|e| panic!("{e}")).figures
}

#[test]
fn fitter_recovers_ideal_ramps_from_ngspice() {
    let figures = run_check("recovers");
    let cases = check_results(&figures).unwrap_or_else(|e| panic!("{e}"));
    assert_eq!(cases.len(), 3);
    for case in &cases {
        println!("case {:?}: worst share {:.5}", case.made, case.worst);
        assert!(case.worst <= RECOVERY_LIMIT, "{case:?}");
        // the delay of the fitted ramp into its load agrees with the made one's
        let made = case.made.delay(case.load).unwrap();
        let fitted = case.fitted.delay(case.load).unwrap();
        assert!((made - fitted).abs() < 0.1e-12, "{made:e} against {fitted:e}");
    }
}

#[test]
fn moved_or_missing_crossings_fail_the_check() {
    let figures = run_check("moved");

    // a missing crossing
    let mut missing = figures.clone();
    missing.remove("case1_f7");
    let error = check_results(&missing).unwrap_err();
    assert!(error.message.contains("case1_f7"), "{error}");

    // every crossing of case 0 late by 1 % of its t0: the fit moves t0 past the limit
    let mut late = figures.clone();
    for f in 1..=19 {
        *late.get_mut(&format!("case0_f{f}")).unwrap() += 1e-12;
    }
    let error = check_results(&late).unwrap_err();
    assert!(error.message.contains("t0") && error.message.contains("case 0"), "{error}");

    // crossings out of order
    let mut swapped = figures.clone();
    let (a, b) = (swapped["case2_f3"], swapped["case2_f4"]);
    swapped.insert("case2_f3".to_string(), b);
    swapped.insert("case2_f4".to_string(), a);
    assert!(check_results(&swapped).is_err());
}
