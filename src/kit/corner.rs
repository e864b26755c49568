// ---------------------------------------------------------------------------
// corner.rs              Libraries, process corners and kit corner names
// ---------------------------------------------------------------------------

use crate::{fail, Result};

// ---------------------------------------------------------------------------
// Library
// ---------------------------------------------------------------------------

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Library {
    Hd,
    Hdll,
}

impl Library {
    pub fn all() -> [Library; 2] {
        [Library::Hd, Library::Hdll]
    }

    pub fn short(&self) -> &'static str {
        match self {
            Library::Hd => "hd",
            Library::Hdll => "hdll",
        }
    }

    pub fn kit(&self) -> &'static str {
        match self {
            Library::Hd => "sky130hd",
            Library::Hdll => "sky130hdll",
        }
    }

    pub fn prefix(&self) -> &'static str {
        match self {
            Library::Hd => "sky130_fd_sc_hd__",
            Library::Hdll => "sky130_fd_sc_hdll__",
        }
    }

    pub fn cell_name(&self, cell: &str) -> String {
        format!("{}{cell}", self.prefix())
    }

    pub fn from_name(name: &str) -> Result<Library> {
        match name {
            "hd" | "sky130hd" | "sky130_fd_sc_hd" => Ok(Library::Hd),
            "hdll" | "sky130hdll" | "sky130_fd_sc_hdll" => Ok(Library::Hdll),
            _ => fail!("unknown library '{name}' (known: hd, hdll, sky130hd, sky130hdll)"),
        }
    }
}

// ---------------------------------------------------------------------------
// Process
// ---------------------------------------------------------------------------

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Process {
    Tt,
    Ss,
    Ff,
}

impl Process {
    pub fn all() -> [Process; 3] {
        [Process::Tt, Process::Ss, Process::Ff]
    }

    pub fn name(&self) -> &'static str {
        match self {
            Process::Tt => "tt",
            Process::Ss => "ss",
            Process::Ff => "ff",
        }
    }

    pub fn from_name(name: &str) -> Result<Process> {
        match name {
            "tt" => Ok(Process::Tt),
            "ss" => Ok(Process::Ss),
            "ff" => Ok(Process::Ff),
            _ => fail!("unknown process '{name}' (known: tt, ss, ff)"),
        }
    }

    /// kit corner giving the supply
    pub fn header_corner(&self) -> &'static str {
        match self {
            Process::Tt => "tt_025C_1v80",
            Process::Ss => "ss_n40C_1v44",
            Process::Ff => "ff_100C_1v95",
        }
    }

    pub fn temperatures(&self) -> &'static [f64] {
        match self {
            Process::Tt => &[-40.0, 25.0, 100.0, 125.0, 150.0],
            Process::Ss => &[-40.0, 25.0, 125.0, 150.0],
            Process::Ff => &[-40.0, 25.0, 100.0, 125.0, 150.0],
        }
    }
}

// ---------------------------------------------------------------------------
// Corner
// ---------------------------------------------------------------------------

/// device model limit, Celsius
pub const MODEL_TEMPERATURE_LIMIT: f64 = 125.0;

/// a temperature past the device models' range
pub fn extrapolated(temperature: f64) -> bool {
    temperature > MODEL_TEMPERATURE_LIMIT
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Corner {
    pub library: Library,
    pub process: Process,
    pub vdd: f64,
    pub temp: f64,
}

/// shipped Liberty corners by library
const SHIPPED_HD: [&str; 5] = ["tt_025C_1v80", "ss_n40C_1v44", "ff_100C_1v95", "tt_100C_1v80", "ff_n40C_1v95"];
const SHIPPED_HDLL: [&str; 3] = ["tt_025C_1v80", "ss_n40C_1v44", "ff_100C_1v95"];

/// Temperatures between grid points at which models are also played back,
/// one in an inner interval and one in the last, extrapolated, one.
pub const INTERPOLATED_TEMPERATURES: [f64; 2] = [60.0, 137.5];

fn temperature_field(temp: f64) -> String {
    let magnitude = temp.abs();
    let digits = if magnitude.fract() == 0.0 {
        format!("{:03}", magnitude as i64)
    } else {
        format!("{magnitude}").replace('.', "p")
    };
    if temp < 0.0 {
        format!("n{}", digits.trim_start_matches('0'))
    } else {
        digits
    }
}

fn voltage_field(vdd: f64) -> String {
    let hundredths = (vdd * 100.0).round() as i64;
    format!("{}v{:02}", hundredths / 100, hundredths % 100)
}

fn parse_temperature(field: &str) -> Option<f64> {
    let (sign, digits) = match field.strip_prefix('n') {
        Some(rest) => (-1.0, rest),
        None => (1.0, field),
    };
    if digits.is_empty() || !digits.chars().all(|c| c.is_ascii_digit() || c == 'p') {
        return None;
    }
    digits.replace('p', ".").parse::<f64>().ok().map(|t| sign * t)
}

fn parse_voltage(field: &str) -> Option<f64> {
    let (volts, hundredths) = field.split_once('v')?;
    if volts.is_empty() || hundredths.len() != 2 {
        return None;
    }
    if !volts.chars().chain(hundredths.chars()).all(|c| c.is_ascii_digit()) {
        return None;
    }
    Some(volts.parse::<f64>().ok()? + hundredths.parse::<f64>().ok()? / 100.0)
}

impl Corner {
    /// kit form, as tt_025C_1v80
    pub fn name(&self) -> String {
        format!("{}_{}C_{}", self.process.name(), temperature_field(self.temp), voltage_field(self.vdd))
    }

    /// kit name read back
    pub fn parse(library: Library, name: &str) -> Result<Corner> {
        let fields: Vec<&str> = name.split('_').collect();
        if fields.len() != 3 {
            fail!("corner name '{name}' is not of the form tt_025C_1v80");
        }
        let process = Process::from_name(fields[0]).map_err(|e| e.context(format!("corner name '{name}'")))?;
        let Some(temp) = fields[1].strip_suffix('C').and_then(parse_temperature) else {
            fail!("corner name '{name}' has no temperature of the form 025C or n40C");
        };
        let Some(vdd) = parse_voltage(fields[2]) else {
            fail!("corner name '{name}' has no supply of the form 1v80");
        };
        Ok(Corner { library, process, vdd, temp })
    }

    /// above the model limit
    pub fn extrapolated(&self) -> bool {
        extrapolated(self.temp)
    }

    /// kit ships this exact corner
    pub fn kit_ships(&self) -> bool {
        shipped(self.library).contains(&self.name().as_str())
    }
}

/// corners whose Liberty the kit ships
pub fn shipped(library: Library) -> &'static [&'static str] {
    match library {
        Library::Hd => &SHIPPED_HD,
        Library::Hdll => &SHIPPED_HDLL,
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn corner(process: Process, vdd: f64, temp: f64) -> Corner {
        Corner { library: Library::Hd, process, vdd, temp }
    }

    #[test]
    fn names_in_kit_form() {
        assert_eq!(corner(Process::Tt, 1.8, 25.0).name(), "tt_025C_1v80");
        assert_eq!(corner(Process::Ss, 1.44, -40.0).name(), "ss_n40C_1v44");
        assert_eq!(corner(Process::Ff, 1.95, 150.0).name(), "ff_150C_1v95");
        assert_eq!(corner(Process::Tt, 1.8, -40.0).name(), "tt_n40C_1v80");
        assert_eq!(corner(Process::Ff, 1.95, 100.0).name(), "ff_100C_1v95");
        assert_eq!(corner(Process::Tt, 1.8, 137.5).name(), "tt_137p5C_1v80");
    }

    #[test]
    fn names_read_back() {
        for name in ["tt_025C_1v80", "ss_n40C_1v44", "ff_150C_1v95", "tt_n40C_1v80", "tt_137p5C_1v80"] {
            assert_eq!(Corner::parse(Library::Hdll, name).unwrap().name(), name);
        }
        let c = Corner::parse(Library::Hd, "ss_n40C_1v44").unwrap();
        assert_eq!((c.process, c.vdd, c.temp), (Process::Ss, 1.44, -40.0));
    }

    #[test]
    fn garbled_names_fail() {
        for name in ["", "tt_025C", "xx_025C_1v80", "tt_025_1v80", "tt_025C_1.80", "tt_025C_1v8", "tt_m40C_1v80", "tt_025C_1v80_x"] {
            assert!(Corner::parse(Library::Hd, name).is_err(), "{name}");
        }
    }

    #[test]
    fn library_names() {
        assert_eq!(Library::from_name("hd").unwrap(), Library::Hd);
        assert_eq!(Library::from_name("sky130hd").unwrap(), Library::Hd);
        assert_eq!(Library::from_name("hdll").unwrap(), Library::Hdll);
        assert_eq!(Library::from_name("sky130hdll").unwrap(), Library::Hdll);
        assert_eq!(Library::Hdll.cell_name("inv_2"), "sky130_fd_sc_hdll__inv_2");
        assert_eq!(Library::Hd.prefix(), "sky130_fd_sc_hd__");
        assert_eq!(Library::Hd.kit(), "sky130hd");
        assert_eq!(Library::Hdll.short(), "hdll");
    }

    #[test]
    fn wrong_kit_is_named() {
        let error = Library::from_name("nokit").unwrap_err();
        assert!(error.message.contains("nokit"), "{}", error.message);
        assert!(Library::from_name("HD").is_err());
    }

    #[test]
    fn extrapolated_only_above_125() {
        assert!(corner(Process::Ff, 1.95, 150.0).extrapolated());
        assert!(corner(Process::Tt, 1.8, 125.1).extrapolated());
        assert!(!corner(Process::Tt, 1.8, 125.0).extrapolated());
        assert!(!corner(Process::Ss, 1.44, -40.0).extrapolated());
    }

    #[test]
    fn temperature_sets() {
        assert_eq!(Process::Tt.temperatures(), &[-40.0, 25.0, 100.0, 125.0, 150.0]);
        assert_eq!(Process::Ss.temperatures(), &[-40.0, 25.0, 125.0, 150.0]);
        assert_eq!(Process::Ff.temperatures(), &[-40.0, 25.0, 100.0, 125.0, 150.0]);
        let count: usize = Process::all().iter().map(|p| p.temperatures().len()).sum();
        assert_eq!(count, 14);
    }

    #[test]
    fn shipped_corners() {
        let shipped = |library, process, vdd, temp| Corner { library, process, vdd, temp }.kit_ships();
        assert!(shipped(Library::Hd, Process::Tt, 1.8, 25.0));
        assert!(shipped(Library::Hd, Process::Tt, 1.8, 100.0));
        assert!(shipped(Library::Hd, Process::Ff, 1.95, -40.0));
        assert!(shipped(Library::Hdll, Process::Ff, 1.95, 100.0));
        assert!(shipped(Library::Hdll, Process::Ss, 1.44, -40.0));
        assert!(!shipped(Library::Hdll, Process::Tt, 1.8, 100.0));
        assert!(!shipped(Library::Hdll, Process::Ff, 1.95, -40.0));
        assert!(!shipped(Library::Hd, Process::Ff, 1.95, 150.0));
    }
}
