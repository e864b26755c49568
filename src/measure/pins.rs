// ---------------------------------------------------------------------------
// pins.rs                Pin capacitance and leakage of a cell
// ---------------------------------------------------------------------------

use crate::measure::bench::{level, node, source, Edge};
use crate::measure::nldm::{CellJob, RAMP_START, STEPS_PER_RUN};
use crate::spice::runner::Runner;
use crate::{fail, Result};

/// one input's capacitance, F
#[derive(Clone, Debug, PartialEq)]
pub struct PinCapacitance {
    pub pin: String,
    pub rise: f64,
    pub fall: f64,
}

/// Each input ramps once each way with the others non-controlling; the charge the
/// source delivers over the swing is the capacitance. The ramp has the geometric
/// middle slew of the pin's kit index and the output its smallest kit load.
pub fn characterise_pincap(runner: &Runner, job: &CellJob) -> Result<Vec<PinCapacitance>> {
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
        let end = window - window / STEPS_PER_RUN;
        loads.push(c0);
        for edge in [Edge::Rise, Edge::Fall] {
            let tag = format!("c{}", figures.len());
            lines.push(format!("* {tag}: {pin} {}", edge.name()));
            lines.extend(job.bench.ramp_lines(&job.arcs[a], edge, RAMP_START, full_ramp)?);
            lines.push(format!("tran {:e} {window:e}", window / STEPS_PER_RUN));
            lines.push(format!("meas tran {tag}_charge integ i({}) from=0 to={end:e}", source(pin)));
            figures.push(format!("{tag}_charge"));
            order.push((pin.clone(), edge));
        }
    }
    if loads.windows(2).any(|pair| pair[0] != pair[1]) {
        fail!("{}: arcs disagree on the smallest kit load, one light load serves every pin", job.bench.cell_name);
    }
    let deck = job.deck("pincap", "pincap", job.bench.pwl_sources(), vec![("output", node(&job.bench.output)), ("load", format!("{:e}", loads[0]))], lines.join("\n"), figures.clone())?;
    let outcome = runner.run(&deck)?;

    let mut result: Vec<PinCapacitance> = Vec::new();
    for ((pin, edge), figure) in order.iter().zip(&figures) {
        let charge = outcome.figures[figure];
        // i(source) runs into the source: a rising input draws negative current
        let capacitance = match edge {
            Edge::Rise => -charge / job.bench.vdd,
            Edge::Fall => charge / job.bench.vdd,
        };
        if !(capacitance.is_finite() && capacitance > 0.0) {
            fail!("{}: {pin} {} capacitance {capacitance:e} is not positive", deck.name, edge.name());
        }
        match result.iter_mut().find(|p| p.pin == *pin) {
            Some(entry) if *edge == Edge::Fall => entry.fall = capacitance,
            Some(_) => fail!("{}: {pin} rise measured twice", deck.name),
            None => result.push(PinCapacitance { pin: pin.clone(), rise: capacitance, fall: f64::NAN }),
        }
    }
    if result.iter().any(|p| !p.fall.is_finite()) {
        fail!("{}: an input lacks its fall capacitance", deck.name);
    }
    Ok(result)
}

/// Liberty `when` of a vector
pub fn when(inputs: &[String], vector: &[bool]) -> String {
    let terms: Vec<String> =
        inputs.iter().zip(vector).map(|(pin, &high)| if high { pin.clone() } else { format!("!{pin}") }).collect();
    terms.join("&")
}

/// supply power of every vector
pub fn characterise_leakage(runner: &Runner, job: &CellJob) -> Result<Vec<(String, f64)>> {
    let inputs = &job.bench.inputs;
    if inputs.is_empty() || inputs.len() > 8 {
        fail!("{}: {} inputs, leakage takes 1 to 8", job.bench.cell_name, inputs.len());
    }
    let mut lines = Vec::new();
    let mut figures = Vec::new();
    let mut vectors = Vec::new();
    for code in 0..(1usize << inputs.len()) {
        // first input most significant
        let vector: Vec<bool> = (0..inputs.len()).map(|k| code >> (inputs.len() - 1 - k) & 1 == 1).collect();
        let tag = format!("l{code}_power");
        lines.push(format!("* {tag}: {}", when(inputs, &vector)));
        for (pin, &high) in inputs.iter().zip(&vector) {
            lines.push(format!("alter @{}[dc] = {:e}", source(pin), level(high, job.bench.vdd)));
        }
        lines.push("op".to_string());
        lines.push(format!("let {tag} = -vpwr#branch * {:e}", job.bench.vdd));
        lines.push(format!("echo \"{tag} = $&{tag}\""));
        figures.push(tag);
        vectors.push(vector);
    }
    let deck = job.deck("leakage", "leakage", job.bench.dc_sources(), vec![], lines.join("\n"), figures.clone())?;
    let outcome = runner.run(&deck)?;
    let mut states = Vec::new();
    for (figure, vector) in figures.iter().zip(&vectors) {
        let power = outcome.figures[figure];
        if !(power.is_finite() && power > 0.0) {
            fail!("{}: {figure} = {power:e} W is not a positive supply power", deck.name);
        }
        states.push((when(inputs, vector), power));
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

    // leakage is solved with a small gmin, while the timing decks keep the default that the sign-off uses
    #[test]
    fn leakage_deck_alone_lowers_gmin() {
        let leakage = crate::spice::deck::template("leakage").unwrap();
        let lines: Vec<&str> = leakage.lines().map(str::trim).collect();
        let set = lines.iter().position(|l| *l == "option gmin = 1e-15").expect("leakage deck sets gmin");
        let points = lines.iter().position(|l| *l == "{{points}}").unwrap();
        assert!(set < points, "gmin is set after the operating points");
        for other in ["nldm", "pincap"] {
            assert!(!crate::spice::deck::template(other).unwrap().contains("gmin"), "{other} changes gmin");
        }
    }
}
