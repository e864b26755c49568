// ---------------------------------------------------------------------------
// slew.rs                Table slews against measured 20-80 % times
// ---------------------------------------------------------------------------

use crate::{fail, Result};

/// one header's slew convention
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct SlewConvention {
    pub derate: f64,
    pub lower_pct: f64,
    pub upper_pct: f64,
}

impl SlewConvention {
    pub fn new(derate: f64, lower_pct: f64, upper_pct: f64) -> Result<SlewConvention> {
        if !(derate.is_finite() && derate > 0.0 && derate <= 1.0) {
            fail!("slew_derate_from_library {derate} is outside (0, 1]");
        }
        if !(lower_pct >= 0.0 && lower_pct < upper_pct && upper_pct <= 100.0) {
            fail!("slew thresholds {lower_pct} % and {upper_pct} % are not an increasing pair within 0 to 100 %");
        }
        Ok(SlewConvention { derate, lower_pct, upper_pct })
    }

    /// table slew to measured time
    pub fn measured_from_table(&self, table_slew: f64) -> f64 {
        self.derate * table_slew
    }

    /// measured time to table slew
    pub fn table_from_measured(&self, measured: f64) -> f64 {
        measured / self.derate
    }

    /// rail-to-rail ramp of a table slew
    pub fn full_ramp_from_table(&self, table_slew: f64) -> f64 {
        self.measured_from_table(table_slew) / ((self.upper_pct - self.lower_pct) / 100.0)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn close(a: f64, b: f64) -> bool {
        (a - b).abs() <= 1e-15 + 1e-12 * b.abs()
    }

    // hdll inv_2 at tt
    #[test]
    fn hdll_hand_calculation() {
        let hdll = SlewConvention::new(0.75, 20.0, 80.0).unwrap();
        // 100 ps of table slew is 75 ps from 20 to 80 %, a 125 ps rail-to-rail ramp
        assert!(close(hdll.measured_from_table(100e-12), 75e-12));
        assert!(close(hdll.full_ramp_from_table(100e-12), 125e-12));
        assert!(close(hdll.table_from_measured(75e-12), 100e-12));
    }

    #[test]
    fn hd_hand_calculation() {
        let hd = SlewConvention::new(1.0, 20.0, 80.0).unwrap();
        assert!(close(hd.measured_from_table(100e-12), 100e-12));
        assert!(close(hd.full_ramp_from_table(60e-12), 100e-12));
    }

    #[test]
    fn round_trip() {
        let hdll = SlewConvention::new(0.75, 20.0, 80.0).unwrap();
        for s in [1e-12, 37e-12, 1.5e-9] {
            assert!(close(hdll.table_from_measured(hdll.measured_from_table(s)), s));
        }
    }

    #[test]
    fn libraries_differ() {
        // treating hdll as hd puts its ramps a third too slow
        let hd = SlewConvention::new(1.0, 20.0, 80.0).unwrap();
        let hdll = SlewConvention::new(0.75, 20.0, 80.0).unwrap();
        let ratio = hd.full_ramp_from_table(1e-10) / hdll.full_ramp_from_table(1e-10);
        assert!((ratio - 4.0 / 3.0).abs() < 1e-12);
    }

    #[test]
    fn refuses_bad_conventions() {
        assert!(SlewConvention::new(0.0, 20.0, 80.0).is_err());
        assert!(SlewConvention::new(1.0001, 20.0, 80.0).is_err());
        assert!(SlewConvention::new(f64::NAN, 20.0, 80.0).is_err());
        assert!(SlewConvention::new(0.75, 80.0, 20.0).is_err());
        assert!(SlewConvention::new(0.75, 20.0, 100.1).is_err());
        assert!(SlewConvention::new(1.0, 20.0, 100.0).is_ok());
    }
}
