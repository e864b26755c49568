// ---------------------------------------------------------------------------
// bench.rs               Testbench of one cell: edges, arcs, pins
// ---------------------------------------------------------------------------

use crate::kit::cells::{ArcKind, TimingSense};
use crate::{fail, Result};

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Edge {
    Rise,
    Fall,
}

impl Edge {
    pub fn name(&self) -> &'static str {
        match self {
            Edge::Rise => "rise",
            Edge::Fall => "fall",
        }
    }

    pub fn opposite(&self) -> Edge {
        match self {
            Edge::Rise => Edge::Fall,
            Edge::Fall => Edge::Rise,
        }
    }

    /// The edge at the other end of an arc; a unate arc maps edges alike both ways.
    pub fn across(&self, sense: TimingSense) -> Edge {
        match sense {
            TimingSense::PositiveUnate => *self,
            TimingSense::NegativeUnate => self.opposite(),
        }
    }
}

/// One switching arc. A three-state arc has one related edge, which enables
/// or disables the output, and side inputs of its own for each output edge.
#[derive(Clone, Debug, PartialEq)]
pub struct ArcSpec {
    pub related_pin: String,
    /// side inputs and levels while the output rises, and falls unless set below
    pub side_inputs: Vec<(String, bool)>,
    pub fall_side_inputs: Option<Vec<(String, bool)>>,
    pub timing_sense: TimingSense,
    pub kind: ArcKind,
    pub related_edge: Option<Edge>,
}

impl ArcSpec {
    pub fn combinational(related_pin: &str, side_inputs: Vec<(String, bool)>, timing_sense: TimingSense) -> ArcSpec {
        ArcSpec {
            related_pin: related_pin.to_string(),
            side_inputs,
            fall_side_inputs: None,
            timing_sense,
            kind: ArcKind::Combinational,
            related_edge: None,
        }
    }

    pub fn input_edge(&self, output_edge: Edge) -> Edge {
        self.related_edge.unwrap_or_else(|| output_edge.across(self.timing_sense))
    }

    pub fn sides(&self, output_edge: Edge) -> &[(String, bool)] {
        match (&self.fall_side_inputs, output_edge) {
            (Some(fall), Edge::Fall) => fall,
            _ => &self.side_inputs,
        }
    }
}

/// subcircuit, ports and pins
#[derive(Clone, Debug, PartialEq)]
pub struct Bench {
    pub cell_name: String,
    pub netlist: String,
    pub ports: Vec<String>,
    pub inputs: Vec<String>,
    pub output: String,
    pub vdd: f64,
    pub slew_lower_pct: f64,
    pub slew_upper_pct: f64,
}

// ---------------------------------------------------------------------------
// Pin names
// ---------------------------------------------------------------------------

/// lower case, as in `te_b`
pub fn pin_key(pin: &str) -> String {
    pin.to_ascii_lowercase()
}

/// bench deck pin node
pub fn node(pin: &str) -> String {
    format!("n_{}", pin_key(pin))
}

/// source of `node(pin)`
pub fn source(pin: &str) -> String {
    format!("v_{}", pin_key(pin))
}

/// Input node of the sweep deck; its control script builds the same names from the pin key.
pub fn sweep_node(pin: &str) -> String {
    format!("in_{}", pin_key(pin))
}

/// source of `sweep_node(pin)`
pub fn sweep_source(pin: &str) -> String {
    format!("vin_{}", pin_key(pin))
}

/// input level, V
pub fn level(high: bool, vdd: f64) -> f64 {
    if high {
        vdd
    } else {
        0.0
    }
}

// ---------------------------------------------------------------------------
// Cell instance
// ---------------------------------------------------------------------------

/// instance nodes in port order
pub fn instance_nodes(
    cell: &str,
    ports: &[String],
    supply: &str,
    ground: &str,
    pin_node: impl Fn(&str) -> Option<String>,
) -> Result<Vec<String>> {
    let mut nodes = Vec::new();
    for port in ports {
        let node = match port.to_ascii_uppercase().as_str() {
            "VPWR" | "VPB" => supply.to_string(),
            "VGND" | "VNB" => ground.to_string(),
            _ => match pin_node(port) {
                Some(node) => node,
                None => fail!("{cell}: port {port} is neither a supply nor a pin"),
            },
        };
        nodes.push(node);
    }
    Ok(nodes)
}

impl Bench {
    pub fn nodes(&self) -> Result<String> {
        let is_pin = |pin: &str| self.inputs.iter().any(|p| p == pin) || self.output == pin;
        let nodes = instance_nodes(&self.cell_name, &self.ports, "vpwr", "vgnd", |pin| is_pin(pin).then(|| node(pin)))?;
        Ok(nodes.join(" "))
    }

    /// One PWL source a pin, all starting low; every point sets them again.
    pub fn pwl_sources(&self) -> String {
        let lines: Vec<String> =
            self.inputs.iter().map(|pin| format!("{} {} 0 pwl(0 0 1 0)", source(pin), node(pin))).collect();
        lines.join("\n")
    }

    pub fn dc_sources(&self) -> String {
        let lines: Vec<String> = self.inputs.iter().map(|pin| format!("{} {} 0 dc 0", source(pin), node(pin))).collect();
        lines.join("\n")
    }

    /// side levels and input ramp, the sides of a rising output
    pub fn ramp_lines(&self, arc: &ArcSpec, edge: Edge, start: f64, full_ramp: f64) -> Result<Vec<String>> {
        self.drive_lines(&arc.related_pin, &arc.side_inputs, edge, start, full_ramp)
    }

    /// side levels and a ramp of `related_pin`
    pub fn drive_lines(&self, related_pin: &str, sides: &[(String, bool)], edge: Edge, start: f64, full_ramp: f64) -> Result<Vec<String>> {
        if !self.inputs.iter().any(|pin| pin == related_pin) {
            fail!("{}: arc pin {related_pin} is not an input", self.cell_name);
        }
        let mut lines = Vec::new();
        for pin in &self.inputs {
            if pin == related_pin {
                let (from, to) = match edge {
                    Edge::Rise => (0.0, self.vdd),
                    Edge::Fall => (self.vdd, 0.0),
                };
                lines.push(format!(
                    "alter @{}[pwl] = [ 0 {from:e} {start:e} {from:e} {:e} {to:e} ]",
                    source(pin),
                    start + full_ramp
                ));
            } else {
                let Some((_, high)) = sides.iter().find(|(side, _)| side == pin) else {
                    fail!("{}: arc from {related_pin} leaves input {pin} without a level", self.cell_name)
                };
                let v = level(*high, self.vdd);
                lines.push(format!("alter @{}[pwl] = [ 0 {v:e} 1 {v:e} ]", source(pin)));
            }
        }
        Ok(lines)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn edges_across_both_senses() {
        for edge in [Edge::Rise, Edge::Fall] {
            assert_eq!(edge.across(TimingSense::PositiveUnate), edge);
            assert_eq!(edge.across(TimingSense::NegativeUnate), edge.opposite());
        }
        let arc = ArcSpec::combinational("A", vec![], TimingSense::NegativeUnate);
        assert_eq!(arc.input_edge(Edge::Rise), Edge::Fall);
        assert_eq!(arc.input_edge(Edge::Fall), Edge::Rise);
        // an enable arc has one related edge whatever the output does
        let low = vec![("A".to_string(), false)];
        let high = vec![("A".to_string(), true)];
        let enable = ArcSpec {
            related_pin: "TE_B".into(),
            side_inputs: high.clone(),
            fall_side_inputs: Some(low.clone()),
            timing_sense: TimingSense::NegativeUnate,
            kind: ArcKind::ThreeStateEnable,
            related_edge: Some(Edge::Fall),
        };
        assert_eq!((enable.input_edge(Edge::Rise), enable.input_edge(Edge::Fall)), (Edge::Fall, Edge::Fall));
        assert_eq!((enable.sides(Edge::Rise), enable.sides(Edge::Fall)), (&high[..], &low[..]));
    }

    #[test]
    fn pin_names_of_both_deck_kinds() {
        assert_eq!((node("TE_B"), source("TE_B")), ("n_te_b".to_string(), "v_te_b".to_string()));
        assert_eq!((sweep_node("TE_B"), sweep_source("TE_B")), ("in_te_b".to_string(), "vin_te_b".to_string()));
    }

    #[test]
    fn instance_ports_to_rails_and_pins() {
        let ports: Vec<String> = ["A", "vgnd", "VNB", "vpb", "VPWR", "Y"].map(String::from).to_vec();
        let pin = |port: &str| (port == "A" || port == "Y").then(|| node(port));
        let nodes = instance_nodes("cell", &ports, "vdd", "0", pin).unwrap();
        assert_eq!(nodes, ["n_a", "0", "0", "vdd", "vdd", "n_y"]);
        let mut extra = ports.clone();
        extra.insert(1, "SLEEP".into());
        let error = instance_nodes("cell", &extra, "vdd", "0", pin).unwrap_err();
        assert!(error.message.contains("cell: port SLEEP"), "{error}");
    }
}
