// ---------------------------------------------------------------------------
// bench.rs               Testbench of one cell: edges, arcs, pins
// ---------------------------------------------------------------------------

use crate::kit::cells::TimingSense;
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

    /// The edge at the other end of a unate arc, which maps edges alike both ways.
    pub fn across(&self, sense: TimingSense) -> Edge {
        match sense {
            TimingSense::PositiveUnate => *self,
            TimingSense::NegativeUnate => self.opposite(),
        }
    }
}

/// One switching arc: the related input and the levels of the other inputs.
#[derive(Clone, Debug, PartialEq)]
pub struct ArcSpec {
    pub related_pin: String,
    /// side inputs and whether each is held high
    pub side_inputs: Vec<(String, bool)>,
    pub timing_sense: TimingSense,
}

impl ArcSpec {
    pub fn output_edge(&self, input_edge: Edge) -> Edge {
        input_edge.across(self.timing_sense)
    }

    pub fn input_edge(&self, output_edge: Edge) -> Edge {
        output_edge.across(self.timing_sense)
    }
}

/// What every deck of a cell needs: its subcircuit, ports and pins.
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

pub fn node(pin: &str) -> String {
    format!("n_{}", pin.to_ascii_lowercase())
}

pub fn source(pin: &str) -> String {
    format!("v_{}", pin.to_ascii_lowercase())
}

impl Bench {
    /// Subcircuit instance nodes in port order; wells tie to their rails.
    pub fn nodes(&self) -> Result<String> {
        let mut nodes = Vec::new();
        for port in &self.ports {
            let node = match port.as_str() {
                "VPWR" | "VPB" => "vpwr".to_string(),
                "VGND" | "VNB" => "vgnd".to_string(),
                pin if self.inputs.iter().any(|p| p == pin) || self.output == pin => node(pin),
                other => fail!("{}: port {other} is neither a supply nor a pin", self.cell_name),
            };
            nodes.push(node);
        }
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

    fn level(&self, high: bool) -> f64 {
        if high {
            self.vdd
        } else {
            0.0
        }
    }

    /// Alter lines that hold the side inputs of an arc and ramp its related pin.
    pub fn ramp_lines(&self, arc: &ArcSpec, edge: Edge, start: f64, full_ramp: f64) -> Result<Vec<String>> {
        if !self.inputs.contains(&arc.related_pin) {
            fail!("{}: arc pin {} is not an input", self.cell_name, arc.related_pin);
        }
        let mut lines = Vec::new();
        for pin in &self.inputs {
            if *pin == arc.related_pin {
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
                let Some((_, high)) = arc.side_inputs.iter().find(|(side, _)| side == pin) else {
                    fail!("{}: arc from {} leaves input {pin} without a level", self.cell_name, arc.related_pin)
                };
                let v = self.level(*high);
                lines.push(format!("alter @{}[pwl] = [ 0 {v:e} 1 {v:e} ]", source(pin)));
            }
        }
        Ok(lines)
    }
}
