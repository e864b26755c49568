// ---------------------------------------------------------------------------
// cells.rs               Driver cells, holding states and switching arcs
// ---------------------------------------------------------------------------

use crate::{fail, Result};

/// the six drivers
pub const CELLS: [&str; 6] = ["inv_2", "buf_8", "nand2_4", "nor2_1", "ebufn_2", "clkbuf_4"];

/// levels in input order
pub type InputVector = Vec<(String, bool)>;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum ArcKind {
    Combinational,
    ThreeStateEnable,
    ThreeStateDisable,
}

impl ArcKind {
    /// Liberty timing_type
    pub fn timing_type(&self) -> &'static str {
        match self {
            ArcKind::Combinational => "combinational",
            ArcKind::ThreeStateEnable => "three_state_enable",
            ArcKind::ThreeStateDisable => "three_state_disable",
        }
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum TimingSense {
    PositiveUnate,
    NegativeUnate,
}

impl TimingSense {
    /// Liberty timing_sense
    pub fn name(&self) -> &'static str {
        match self {
            TimingSense::PositiveUnate => "positive_unate",
            TimingSense::NegativeUnate => "negative_unate",
        }
    }
}

/// Arc with non-controlling side inputs. A three-state arc sets other side
/// inputs for each output edge: `side_inputs` while the output rises (or
/// leaves 0 for Z) and `fall_side_inputs` while it falls (or leaves 1).
#[derive(Clone, Debug, PartialEq)]
pub struct Arc {
    pub related_pin: String,
    pub side_inputs: InputVector,
    pub fall_side_inputs: Option<InputVector>,
    pub kind: ArcKind,
    pub timing_sense: TimingSense,
}

impl Arc {
    /// side inputs of one output edge
    pub fn sides(&self, output_rises: bool) -> &InputVector {
        match (&self.fall_side_inputs, output_rises) {
            (Some(fall), false) => fall,
            _ => &self.side_inputs,
        }
    }
}

/// Held states list candidates; where there are two, the one with the least
/// holding current at mid-supply is chosen by a run.
#[derive(Clone, Debug, PartialEq)]
pub struct CellSpec {
    pub name: String,
    pub inputs: Vec<String>,
    pub output: String,
    pub function: String,
    pub three_state: Option<String>,
    pub held_low: Vec<InputVector>,
    pub held_high: Vec<InputVector>,
    /// three-stated output vectors
    pub disabled: Vec<InputVector>,
    pub arcs: Vec<Arc>,
}

fn vector(pairs: &[(&str, bool)]) -> InputVector {
    pairs.iter().map(|(pin, value)| (pin.to_string(), *value)).collect()
}

fn arc(related_pin: &str, side: &[(&str, bool)], kind: ArcKind, timing_sense: TimingSense) -> Arc {
    Arc { related_pin: related_pin.to_string(), side_inputs: vector(side), fall_side_inputs: None, kind, timing_sense }
}

/// three-state arc, side inputs by output edge
fn three_state_arc(related_pin: &str, rise: &[(&str, bool)], fall: &[(&str, bool)], kind: ArcKind, timing_sense: TimingSense) -> Arc {
    Arc {
        related_pin: related_pin.to_string(),
        side_inputs: vector(rise),
        fall_side_inputs: Some(vector(fall)),
        kind,
        timing_sense,
    }
}

fn buffer(name: &str) -> CellSpec {
    CellSpec {
        name: name.to_string(),
        inputs: vec!["A".into()],
        output: "X".into(),
        function: "(A)".into(),
        three_state: None,
        held_low: vec![vector(&[("A", false)])],
        held_high: vec![vector(&[("A", true)])],
        disabled: vec![],
        arcs: vec![arc("A", &[], ArcKind::Combinational, TimingSense::PositiveUnate)],
    }
}

pub fn cell_spec(name: &str) -> Result<CellSpec> {
    use ArcKind::*;
    use TimingSense::*;
    let spec = match name {
        "inv_2" => CellSpec {
            name: name.into(),
            inputs: vec!["A".into()],
            output: "Y".into(),
            function: "(!A)".into(),
            three_state: None,
            held_low: vec![vector(&[("A", true)])],
            held_high: vec![vector(&[("A", false)])],
            disabled: vec![],
            arcs: vec![arc("A", &[], Combinational, NegativeUnate)],
        },
        "buf_8" | "clkbuf_4" => buffer(name),
        "nand2_4" => CellSpec {
            name: name.into(),
            inputs: vec!["A".into(), "B".into()],
            output: "Y".into(),
            function: "(!(A&B))".into(),
            three_state: None,
            held_low: vec![vector(&[("A", true), ("B", true)])],
            held_high: vec![vector(&[("A", false), ("B", true)]), vector(&[("A", true), ("B", false)])],
            disabled: vec![],
            arcs: vec![
                arc("A", &[("B", true)], Combinational, NegativeUnate),
                arc("B", &[("A", true)], Combinational, NegativeUnate),
            ],
        },
        "nor2_1" => CellSpec {
            name: name.into(),
            inputs: vec!["A".into(), "B".into()],
            output: "Y".into(),
            function: "(!(A|B))".into(),
            three_state: None,
            held_low: vec![vector(&[("A", true), ("B", false)]), vector(&[("A", false), ("B", true)])],
            held_high: vec![vector(&[("A", false), ("B", false)])],
            disabled: vec![],
            arcs: vec![
                arc("A", &[("B", false)], Combinational, NegativeUnate),
                arc("B", &[("A", false)], Combinational, NegativeUnate),
            ],
        },
        "ebufn_2" => CellSpec {
            name: name.into(),
            inputs: vec!["A".into(), "TE_B".into()],
            output: "Z".into(),
            function: "(A)".into(),
            three_state: Some("(TE_B)".into()),
            held_low: vec![vector(&[("A", false), ("TE_B", false)])],
            held_high: vec![vector(&[("A", true), ("TE_B", false)])],
            disabled: vec![vector(&[("A", false), ("TE_B", true)]), vector(&[("A", true), ("TE_B", true)])],
            arcs: vec![
                arc("A", &[("TE_B", false)], Combinational, PositiveUnate),
                // enabled into A's level; disabled from A's level to Z (0 to Z is the rise)
                three_state_arc("TE_B", &[("A", true)], &[("A", false)], ThreeStateEnable, NegativeUnate),
                three_state_arc("TE_B", &[("A", false)], &[("A", true)], ThreeStateDisable, PositiveUnate),
            ],
        },
        _ => fail!("no cell spec for '{name}' (cells: {})", CELLS.join(", ")),
    };
    Ok(spec)
}

// ---------------------------------------------------------------------------
// Held states
// ---------------------------------------------------------------------------

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum HeldState {
    Low,
    High,
}

impl HeldState {
    pub fn all() -> [HeldState; 2] {
        [HeldState::Low, HeldState::High]
    }

    pub fn short(&self) -> &'static str {
        match self {
            HeldState::Low => "low",
            HeldState::High => "high",
        }
    }

    pub fn name(&self) -> &'static str {
        match self {
            HeldState::Low => "held low",
            HeldState::High => "held high",
        }
    }

    pub fn rail(&self, vdd: f64) -> f64 {
        match self {
            HeldState::Low => 0.0,
            HeldState::High => vdd,
        }
    }
}

// ---------------------------------------------------------------------------
// Liberty function evaluation
// ---------------------------------------------------------------------------

/// Liberty expression value
pub fn evaluate(expression: &str, inputs: &InputVector) -> Result<bool> {
    let tokens: Vec<char> = expression.chars().filter(|c| !c.is_whitespace()).collect();
    let mut at = 0;
    let value = or_term(&tokens, &mut at, inputs, expression)?;
    if at != tokens.len() {
        fail!("function '{expression}' has text left after position {at}");
    }
    Ok(value)
}

fn or_term(t: &[char], at: &mut usize, inputs: &InputVector, e: &str) -> Result<bool> {
    let mut value = and_term(t, at, inputs, e)?;
    while t.get(*at) == Some(&'|') {
        *at += 1;
        value |= and_term(t, at, inputs, e)?;
    }
    Ok(value)
}

fn and_term(t: &[char], at: &mut usize, inputs: &InputVector, e: &str) -> Result<bool> {
    let mut value = factor(t, at, inputs, e)?;
    while t.get(*at) == Some(&'&') {
        *at += 1;
        value &= factor(t, at, inputs, e)?;
    }
    Ok(value)
}

fn factor(t: &[char], at: &mut usize, inputs: &InputVector, e: &str) -> Result<bool> {
    match t.get(*at) {
        Some('!') => {
            *at += 1;
            Ok(!factor(t, at, inputs, e)?)
        }
        Some('(') => {
            *at += 1;
            let value = or_term(t, at, inputs, e)?;
            if t.get(*at) != Some(&')') {
                fail!("function '{e}' has an unclosed parenthesis");
            }
            *at += 1;
            Ok(value)
        }
        Some(c) if c.is_ascii_alphanumeric() || *c == '_' => {
            let start = *at;
            while t.get(*at).is_some_and(|c| c.is_ascii_alphanumeric() || *c == '_') {
                *at += 1;
            }
            let pin: String = t[start..*at].iter().collect();
            match inputs.iter().find(|(name, _)| *name == pin) {
                Some((_, value)) => Ok(*value),
                None => fail!("function '{e}' names pin {pin}, which has no value"),
            }
        }
        _ => fail!("function '{e}' is garbled at position {at}"),
    }
}

impl CellSpec {
    /// None when three-stated
    pub fn output_of(&self, inputs: &InputVector) -> Result<Option<bool>> {
        if let Some(condition) = &self.three_state {
            if evaluate(condition, inputs)? {
                return Ok(None);
            }
        }
        evaluate(&self.function, inputs).map(Some)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn with(side: &InputVector, pin: &str, value: bool) -> InputVector {
        let mut v = side.clone();
        v.push((pin.to_string(), value));
        v
    }

    #[test]
    fn every_cell_has_a_spec() {
        for name in CELLS {
            let spec = cell_spec(name).unwrap();
            assert_eq!(spec.name, name);
            assert!(!spec.arcs.is_empty());
        }
        let e = cell_spec("inv_999").unwrap_err();
        assert!(e.message.contains("inv_999"));
    }

    #[test]
    fn held_states_give_their_rail() {
        for name in CELLS {
            let spec = cell_spec(name).unwrap();
            for v in &spec.held_low {
                assert_eq!(spec.output_of(v).unwrap(), Some(false), "{name} {v:?}");
                assert_eq!(v.len(), spec.inputs.len());
            }
            for v in &spec.held_high {
                assert_eq!(spec.output_of(v).unwrap(), Some(true), "{name} {v:?}");
            }
        }
    }

    #[test]
    fn two_candidates_where_the_weaker_is_chosen_by_a_run() {
        assert_eq!(cell_spec("nand2_4").unwrap().held_high.len(), 2);
        assert_eq!(cell_spec("nor2_1").unwrap().held_low.len(), 2);
        assert_eq!(cell_spec("inv_2").unwrap().held_high.len(), 1);
    }

    #[test]
    fn combinational_arcs_switch_with_their_sense() {
        for name in CELLS {
            let spec = cell_spec(name).unwrap();
            for arc in spec.arcs.iter().filter(|a| a.kind == ArcKind::Combinational) {
                let low = spec.output_of(&with(&arc.side_inputs, &arc.related_pin, false)).unwrap();
                let high = spec.output_of(&with(&arc.side_inputs, &arc.related_pin, true)).unwrap();
                let sense = match (low, high) {
                    (Some(false), Some(true)) => TimingSense::PositiveUnate,
                    (Some(true), Some(false)) => TimingSense::NegativeUnate,
                    _ => panic!("{name} arc {arc:?} does not switch"),
                };
                assert_eq!(arc.timing_sense, sense, "{name}");
            }
        }
    }

    #[test]
    fn three_state_arcs() {
        let spec = cell_spec("ebufn_2").unwrap();
        for arc in spec.arcs.iter().filter(|a| a.kind != ArcKind::Combinational) {
            assert_eq!(arc.related_pin, "TE_B");
            // the rising output leaves or reaches 1 as the enabled level says
            for rises in [true, false] {
                let sides = arc.sides(rises);
                assert_eq!(spec.output_of(&with(sides, "TE_B", true)).unwrap(), None);
                let enabled = spec.output_of(&with(sides, "TE_B", false)).unwrap();
                let expected = match arc.kind {
                    ArcKind::ThreeStateEnable => rises,
                    _ => !rises,
                };
                assert_eq!(enabled, Some(expected), "{:?} output rises {rises}", arc.kind);
            }
        }
        assert_eq!(spec.arcs.iter().filter(|a| a.kind == ArcKind::ThreeStateEnable).count(), 1);
        assert_eq!(spec.arcs.iter().filter(|a| a.kind == ArcKind::ThreeStateDisable).count(), 1);
        assert_eq!(ArcKind::ThreeStateDisable.timing_type(), "three_state_disable");
        let a = &spec.arcs[0];
        assert_eq!(a.sides(true), a.sides(false));
    }

    #[test]
    fn function_evaluation() {
        let v = vector(&[("A", true), ("B", false)]);
        assert!(evaluate("(!(A&B))", &v).unwrap());
        assert!(!evaluate("(!(A|B))", &v).unwrap());
        assert!(evaluate("A&!B | B", &v).unwrap());
        assert!(evaluate("(A", &v).is_err());
        assert!(evaluate("A&C", &v).is_err());
        assert!(evaluate("A B", &v).is_err());
        assert!(evaluate("", &v).is_err());
    }
}
