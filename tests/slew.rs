// ---------------------------------------------------------------------------
// slew.rs                Slew convention read from the kit headers
// ---------------------------------------------------------------------------

use swank::kit::corner::{Library, Process};
use swank::kit::{Kit, KitLiberty};
use swank::kit::header::read_header;
use swank::kit::slew::SlewConvention;

fn convention(library: Library) -> SlewConvention {
    let kit = Kit::from_env().expect("PDK_ROOT must point at the kit");
    let path = kit.liberty_path(library, Process::Tt.header_corner());
    read_header(&path).unwrap().slew().unwrap()
}

// hdll inv_2 at tt: the first index slew of its A to Y arc and 100 ps by hand
#[test]
fn hdll_inv_2_hand_calculation() {
    let kit = Kit::from_env().unwrap();
    let hdll = convention(Library::Hdll);
    assert_eq!((hdll.derate, hdll.lower_pct, hdll.upper_pct), (0.75, 20.0, 80.0));

    // a table slew of 100 ps is 75 ps from 20 to 80 %, a 125 ps ramp from rail to rail
    assert!((hdll.measured_from_table(100e-12) - 75e-12).abs() < 1e-18);
    assert!((hdll.full_ramp_from_table(100e-12) - 125e-12).abs() < 1e-18);
    assert!((hdll.table_from_measured(75e-12) - 100e-12).abs() < 1e-18);

    // the kit's first index slew, 10 ps, is a 7.5 ps 20-80 % time and a 12.5 ps ramp
    let path = kit.liberty_path(Library::Hdll, Process::Tt.header_corner());
    let index = KitLiberty::read(&path).unwrap().arc_index("sky130_fd_sc_hdll__inv_2", "Y", "A", None).unwrap();
    let first = index.slews[0];
    assert!((first - 10e-12).abs() < 1e-18, "first hdll inv_2 index slew is {first:e}");
    assert!((hdll.full_ramp_from_table(first) - 12.5e-12).abs() < 1e-18);
}

// Treating both libraries alike would put hdll ramps a third too slow.
#[test]
fn libraries_have_their_own_derate() {
    let hd = convention(Library::Hd);
    let hdll = convention(Library::Hdll);
    assert_eq!(hd.derate, 1.0);
    assert_ne!(hd.derate, hdll.derate, "hd and hdll were given the same derate");
    let ratio = hd.full_ramp_from_table(100e-12) / hdll.full_ramp_from_table(100e-12);
    assert!((ratio - 4.0 / 3.0).abs() < 1e-12, "hd over hdll ramp ratio {ratio}");
}
