// ---------------------------------------------------------------------------
// pins.rs                Pin capacitance and leakage of a cell
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;

use crate::measure::bench::{level, node, source, Edge};
use crate::measure::nldm::{transient, CellJob, RAMP_START};
use crate::spice::runner::Runner;
use crate::{fail, Result};

/// one input's capacitance, F
#[derive(Clone, Debug, PartialEq)]
pub struct PinCapacitance {
    pub pin: String,
    pub rise: f64,
    pub fall: f64,
}

/// pin figures of one cell
#[derive(Clone, Debug, PartialEq)]
pub struct Pins {
    pub capacitances: Vec<PinCapacitance>,
    /// `when` and supply power, W
    pub leakage: Vec<(String, f64)>,
    pub ngspice_seconds: f64,
}

/// Both measurements in one deck, so that they share one model load.
pub fn characterise_pins(runner: &Runner, job: &CellJob) -> Result<Pins> {
    let pincap = pincap_points(job)?;
    let leakage = leakage_points(job)?;
    let mut figures = pincap.figures.clone();
    figures.extend(leakage.figures.iter().cloned());
    let extra = vec![
        ("output", node(&job.bench.output)),
        ("load", format!("{:e}", pincap.load)),
        ("pincap", pincap.lines.join("\n")),
        ("leakage", leakage.lines.join("\n")),
    ];
    let deck = job.deck("pins", "pins", job.bench.pwl_sources(), extra, figures)?;
    let outcome = runner.run(&deck)?;
    Ok(Pins {
        capacitances: pincap_values(&pincap, &outcome.figures, job.bench.vdd).map_err(|e| e.context(&deck.name))?,
        leakage: leakage_values(&leakage, &outcome.figures).map_err(|e| e.context(&deck.name))?,
        ngspice_seconds: outcome.ngspice_seconds,
    })
}

// ---------------------------------------------------------------------------
// Pin capacitance
// ---------------------------------------------------------------------------

/// control lines, figures and their pins
#[derive(Clone, Debug, PartialEq)]
pub struct PincapPoints {
    pub lines: Vec<String>,
    pub figures: Vec<String>,
    pub order: Vec<(String, Edge)>,
    pub load: f64,
}

/// Each input ramps once each way with the others non-controlling; the charge the
/// source delivers over the swing is the capacitance. The ramp has the geometric
/// middle slew of the pin's kit index and the output its smallest kit load.
pub fn pincap_points(job: &CellJob) -> Result<PincapPoints> {
    let mut lines = Vec::new();
    let mut figures = Vec::new();
    let mut loads = Vec::new();
    let mut order = Vec::new();
    for pin in &job.bench.inputs {
        let Some(a) = job.arcs.iter().position(|arc| arc.related_pin == *pin) else {
            fail!("{}: input {pin} has no arc to set its side inputs", job.bench.cell_name)
        };
        let (slews, kit_loads) = &job.kit_index[a];
        let (Some(&s0), Some(&s1), Some(&c0)) = (slews.first(), slews.last(), kit_loads.first()) else {
            fail!("{}: empty kit index for {pin}", job.bench.cell_name)
        };
        let full_ramp = job.slew.full_ramp_from_table((s0 * s1).sqrt());
        let window = RAMP_START + 2.0 * full_ramp + 1e-9;
        let (tran, print) = transient(window);
        let end = window - print;
        loads.push(c0);
        for edge in [Edge::Rise, Edge::Fall] {
            let tag = format!("c{}", figures.len());
            lines.push(format!("* {tag}: {pin} {}", edge.name()));
            lines.extend(job.bench.ramp_lines(&job.arcs[a], edge, RAMP_START, full_ramp)?);
            lines.push(tran.clone());
            lines.push(format!("meas tran {tag}_charge integ i({}) from=0 to={end:e}", source(pin)));
            figures.push(format!("{tag}_charge"));
            order.push((pin.clone(), edge));
        }
    }
    if loads.windows(2).any(|pair| pair[0] != pair[1]) {
        fail!("{}: arcs disagree on the smallest kit load, one light load serves every pin", job.bench.cell_name);
    }
    let Some(&load) = loads.first() else { fail!("{}: no input", job.bench.cell_name) };
    Ok(PincapPoints { lines, figures, order, load })
}

pub fn pincap_values(points: &PincapPoints, figures: &BTreeMap<String, f64>, vdd: f64) -> Result<Vec<PinCapacitance>> {
    let mut result: Vec<PinCapacitance> = Vec::new();
    for ((pin, edge), figure) in points.order.iter().zip(&points.figures) {
        let Some(&charge) = figures.get(figure) else { fail!("figure {figure} is missing") };
        // i(source) runs into the source: a rising input draws negative current
        let capacitance = match edge {
            Edge::Rise => -charge / vdd,
            Edge::Fall => charge / vdd,
        };
        if !(capacitance.is_finite() && capacitance > 0.0) {
            fail!("{pin} {} capacitance {capacitance:e} is not positive", edge.name());
        }
        match result.iter_mut().find(|p| p.pin == *pin) {
            Some(entry) if *edge == Edge::Fall => entry.fall = capacitance,
            Some(_) => fail!("{pin} rise measured twice"),
            None => result.push(PinCapacitance { pin: pin.clone(), rise: capacitance, fall: f64::NAN }),
        }
    }
    if result.iter().any(|p| !p.fall.is_finite()) {
        fail!("an input lacks its fall capacitance");
    }
    Ok(result)
}

// ---------------------------------------------------------------------------
// Leakage
// ---------------------------------------------------------------------------

/// Liberty `when` of a vector
pub fn when(inputs: &[String], vector: &[bool]) -> String {
    let terms: Vec<String> =
        inputs.iter().zip(vector).map(|(pin, &high)| if high { pin.clone() } else { format!("!{pin}") }).collect();
    terms.join("&")
}

/// control lines, figures and their vectors
#[derive(Clone, Debug, PartialEq)]
pub struct LeakagePoints {
    pub lines: Vec<String>,
    pub figures: Vec<String>,
    pub whens: Vec<String>,
}

/// every input vector at DC, first input most significant
pub fn leakage_points(job: &CellJob) -> Result<LeakagePoints> {
    let inputs = &job.bench.inputs;
    if inputs.is_empty() || inputs.len() > 8 {
        fail!("{}: {} inputs, leakage takes 1 to 8", job.bench.cell_name, inputs.len());
    }
    let mut points = LeakagePoints { lines: Vec::new(), figures: Vec::new(), whens: Vec::new() };
    for code in 0..(1usize << inputs.len()) {
        let vector: Vec<bool> = (0..inputs.len()).map(|k| code >> (inputs.len() - 1 - k) & 1 == 1).collect();
        let tag = format!("l{code}_power");
        points.lines.push(format!("* {tag}: {}", when(inputs, &vector)));
        for (pin, &high) in inputs.iter().zip(&vector) {
            let v = level(high, job.bench.vdd);
            points.lines.push(format!("alter @{}[pwl] = [ 0 {v:e} 1 {v:e} ]", source(pin)));
        }
        points.lines.push("op".to_string());
        points.lines.push(format!("let {tag} = -vpwr#branch * {:e}", job.bench.vdd));
        points.lines.push(format!("echo \"{tag} = $&{tag}\""));
        points.figures.push(tag);
        points.whens.push(when(inputs, &vector));
    }
    Ok(points)
}

pub fn leakage_values(points: &LeakagePoints, figures: &BTreeMap<String, f64>) -> Result<Vec<(String, f64)>> {
    let mut states = Vec::new();
    for (figure, when) in points.figures.iter().zip(&points.whens) {
        let Some(&power) = figures.get(figure) else { fail!("figure {figure} is missing") };
        if !(power.is_finite() && power > 0.0) {
            fail!("{figure} = {power:e} W is not a positive supply power");
        }
        states.push((when.clone(), power));
    }
    Ok(states)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn when_of_vectors() {
        let inputs = vec!["A".to_string(), "B".to_string()];
        assert_eq!(when(&inputs, &[false, true]), "!A&B");
        assert_eq!(when(&inputs, &[true, false]), "A&!B");
        assert_eq!(when(&inputs[..1], &[true]), "A");
    }

    // Leakage is solved with a small gmin after the pin transients, which keep
    // the default that the sign-off uses, as the NLDM deck does.
    #[test]
    fn pins_deck_lowers_gmin_after_the_transients() {
        let pins = crate::spice::deck::template("pins").unwrap();
        let lines: Vec<&str> = pins.lines().map(str::trim).collect();
        let set = lines.iter().position(|l| *l == "option gmin = 1e-15").expect("pins deck sets gmin");
        let pincap = lines.iter().position(|l| *l == "{{pincap}}").unwrap();
        let leakage = lines.iter().position(|l| *l == "{{leakage}}").unwrap();
        assert!(pincap < set && set < leakage, "gmin must fall between the transients and the operating points");
        assert_eq!(lines.iter().filter(|l| l.starts_with("option gmin")).count(), 1);
        assert!(!crate::spice::deck::template("nldm").unwrap().contains("gmin"), "nldm changes gmin");
    }

    fn figures(pairs: &[(&str, f64)]) -> BTreeMap<String, f64> {
        pairs.iter().map(|(k, v)| (k.to_string(), *v)).collect()
    }

    // 2 fF rising draws -3.6 fC at 1.8 V, 1.5 fF falling returns 2.7 fC
    #[test]
    fn capacitance_by_hand_and_its_failures() {
        let points = PincapPoints {
            lines: vec![],
            figures: vec!["c0_charge".into(), "c1_charge".into()],
            order: vec![("A".into(), Edge::Rise), ("A".into(), Edge::Fall)],
            load: 1e-15,
        };
        let caps = pincap_values(&points, &figures(&[("c0_charge", -3.6e-15), ("c1_charge", 2.7e-15)]), 1.8).unwrap();
        assert!((caps[0].rise - 2e-15).abs() < 1e-24 && (caps[0].fall - 1.5e-15).abs() < 1e-24, "{caps:?}");
        // a swapped sign is a negative capacitance
        assert!(pincap_values(&points, &figures(&[("c0_charge", 3.6e-15), ("c1_charge", 2.7e-15)]), 1.8).is_err());
        assert!(pincap_values(&points, &figures(&[("c0_charge", -3.6e-15)]), 1.8).is_err());
    }

    #[test]
    fn leakage_values_and_their_failures() {
        let points = LeakagePoints {
            lines: vec![],
            figures: vec!["l0_power".into(), "l1_power".into()],
            whens: vec!["!A".into(), "A".into()],
        };
        let states = leakage_values(&points, &figures(&[("l0_power", 2e-12), ("l1_power", 5e-12)])).unwrap();
        assert_eq!(states, vec![("!A".to_string(), 2e-12), ("A".to_string(), 5e-12)]);
        assert!(leakage_values(&points, &figures(&[("l0_power", 2e-12), ("l1_power", 0.0)])).is_err());
        assert!(leakage_values(&points, &figures(&[("l0_power", 2e-12)])).is_err());
    }
}
