// ---------------------------------------------------------------------------
// deck.rs                SPICE deck templates and their fields
// ---------------------------------------------------------------------------

use std::collections::BTreeSet;
use std::path::PathBuf;

use crate::{fail, Error, Result};

// ---------------------------------------------------------------------------
// Templates
// ---------------------------------------------------------------------------

const TEMPLATES: &[(&str, &str)] = &[
    ("selftest_rc", include_str!("../../decks/selftest_rc.sp")),
    ("sweeps",      include_str!("../../decks/sweeps.sp")),
    ("nldm",        include_str!("../../decks/nldm.sp")),
    ("pins",        include_str!("../../decks/pins.sp")),
    ("holding_playback", include_str!("../../decks/holding_playback.sp")),
    ("subckt_load", include_str!("../../decks/subckt_load.sp")),
    ("coupled_ladder", include_str!("../../decks/coupled_ladder.sp")),
    ("ramp_check",  include_str!("../../decks/ramp_check.sp")),
    ("ramp_reference", include_str!("../../decks/ramp_reference.sp")),
    ("ramp_model",  include_str!("../../decks/ramp_model.sp")),
    ("vt_points",   include_str!("../../decks/vt_points.sp")),
];

/// A number as ngspice reads it back exactly.
pub fn number(value: f64) -> String {
    format!("{value:e}")
}

/// A deck that holds this line fails on any ngspice warning too.
pub const STRICT_MARK: &str = "* swank: any warning fails this deck";

/// filled in by the renderer
pub const OPTIONS: &str = ".option klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15";
const OPTIONS_FIELD: &str = "options";

pub fn template_names() -> Vec<&'static str> {
    TEMPLATES.iter().map(|(name, _)| *name).collect()
}

pub fn template(name: &str) -> Result<&'static str> {
    match TEMPLATES.iter().find(|(known, _)| *known == name) {
        Some((_, text)) => Ok(text),
        None => fail!("unknown deck template {name} (known: {})", template_names().join(", ")),
    }
}

// ---------------------------------------------------------------------------
// Deck
// ---------------------------------------------------------------------------

#[derive(Debug, Clone, PartialEq)]
pub struct Deck {
    pub name: String,
    pub text: String,
    pub includes: Vec<PathBuf>,
    pub figures: Vec<String>,
}

impl Deck {
    pub fn check(&self) -> Result<()> {
        if self.name.trim().is_empty() || self.name.contains(['\n', '\r']) {
            fail!("deck name {:?} is empty or spans lines", self.name);
        }
        if self.figures.is_empty() {
            fail!("deck {}: no figures declared", self.name);
        }
        let mut seen = BTreeSet::new();
        for figure in &self.figures {
            check_figure_name(figure).map_err(|e| e.context(format!("deck {}", self.name)))?;
            if !seen.insert(figure.as_str()) {
                fail!("deck {}: figure {figure} declared twice", self.name);
            }
        }
        if self.text.contains("{{") {
            fail!("deck {}: text holds an unrendered {{{{ field", self.name);
        }
        check_deck_text(&self.text).map_err(|e| e.context(format!("deck {}", self.name)))
    }
}

pub fn check_figure_name(name: &str) -> Result<()> {
    let well_formed = !name.is_empty()
        && name.chars().all(|c| c.is_ascii_lowercase() || c.is_ascii_digit() || c == '_');
    if !well_formed {
        fail!("figure name {name:?} is not lower case [a-z0-9_]");
    }
    Ok(())
}

/// ngspice takes the first line as the title and stops reading at `.end`.
pub fn check_deck_text(text: &str) -> Result<()> {
    let title = text.lines().next().unwrap_or("").trim();
    if title.is_empty() {
        fail!("first line is empty, a deck must start with its title line");
    }
    if title.starts_with('.') {
        fail!("first line {title:?} is a card, a deck must start with its title line");
    }
    let last = text.lines().rev().map(str::trim).find(|line| !line.is_empty()).unwrap_or("");
    if !last.eq_ignore_ascii_case(".end") {
        fail!("last line {last:?} is not .end");
    }
    Ok(())
}

// ---------------------------------------------------------------------------
// Rendering
// ---------------------------------------------------------------------------

enum Piece<'a> {
    Text(&'a str),
    Field(&'a str),
}

/// single braces pass through
fn pieces(text: &str) -> Result<Vec<Piece<'_>>> {
    let mut out = Vec::new();
    let mut rest = text;
    while let Some(open) = rest.find("{{") {
        out.push(Piece::Text(&rest[..open]));
        let after = &rest[open + 2..];
        let line_end = after.find('\n').unwrap_or(after.len());
        let close = match after[..line_end].find("}}") {
            Some(close) => close,
            None => {
                let line = text[..text.len() - rest.len() + open].matches('\n').count() + 1;
                fail!("malformed field at line {line}: {{{{ without }}}} on the same line");
            }
        };
        let name = &after[..close];
        let well_formed = name.chars().next().is_some_and(|c| c.is_ascii_lowercase())
            && name.chars().all(|c| c.is_ascii_lowercase() || c.is_ascii_digit() || c == '_');
        if !well_formed {
            fail!("malformed field {{{{{name}}}}}: names are lower case [a-z][a-z0-9_]*");
        }
        out.push(Piece::Field(name));
        rest = &after[close + 2..];
    }
    out.push(Piece::Text(rest));
    Ok(out)
}

/// fields the caller fills
pub fn template_fields(template_name: &str) -> Result<BTreeSet<&'static str>> {
    let text = template(template_name)?;
    let pieces = pieces(text).map_err(|e| e.context(format!("template {template_name}")))?;
    Ok(pieces
        .into_iter()
        .filter_map(|piece| match piece {
            Piece::Field(name) if name != OPTIONS_FIELD => Some(name),
            _ => None,
        })
        .collect())
}

pub fn render(template_name: &str, fields: &[(&str, String)]) -> Result<String> {
    let text = template(template_name)?;
    render_with_options(text, fields).map_err(|e| e.context(format!("template {template_name}")))
}

fn render_with_options(text: &str, fields: &[(&str, String)]) -> Result<String> {
    if fields.iter().any(|(name, _)| *name == OPTIONS_FIELD) {
        fail!("field {OPTIONS_FIELD} is filled by the renderer, not by the caller");
    }
    let mut all = fields.to_vec();
    all.push((OPTIONS_FIELD, OPTIONS.to_string()));
    render_text(text, &all)
}

/// Values are inserted once and not scanned again, so a value may hold braces.
pub fn render_text(text: &str, fields: &[(&str, String)]) -> Result<String> {
    let pieces = pieces(text)?;
    let wanted: BTreeSet<&str> = pieces
        .iter()
        .filter_map(|piece| match piece {
            Piece::Field(name) => Some(*name),
            Piece::Text(_) => None,
        })
        .collect();

    let mut given = BTreeSet::new();
    for (name, _) in fields {
        if !given.insert(*name) {
            fail!("field {name} given twice");
        }
        if !wanted.contains(name) {
            fail!("field {name} given but the template has no {{{{{name}}}}}");
        }
    }
    let unfilled: Vec<&str> = wanted.difference(&given).copied().collect();
    if !unfilled.is_empty() {
        fail!("fields left unfilled: {}", unfilled.join(", "));
    }

    let mut out = String::with_capacity(text.len());
    for piece in pieces {
        match piece {
            Piece::Text(part) => out.push_str(part),
            Piece::Field(name) => {
                let (_, value) = fields.iter().find(|(given, _)| *given == name).ok_or_else(|| {
                    Error::new(format!("field {name} left unfilled"))
                })?;
                out.push_str(value);
            }
        }
    }
    check_deck_text(&out)?;
    Ok(out)
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    fn rc_fields() -> Vec<(&'static str, String)> {
        vec![("r", "1k".to_string()), ("c", "1p".to_string())]
    }

    #[test]
    fn selftest_renders_with_spice_braces_intact() {
        let text = render("selftest_rc", &rc_fields()).unwrap();
        assert!(text.starts_with("swank selftest rc\n"));
        assert!(text.contains(".param r_value = 1k\n"));
        assert!(text.contains(".param c_value = 1p\n"));
        assert!(text.contains("{r_value * c_value}"));
        assert!(text.contains("{tau/1000}"));
        assert!(!text.contains("{{"));
    }

    #[test]
    fn every_template_gets_the_options_once() {
        for name in template_names() {
            assert_eq!(template(name).unwrap().matches("{{options}}").count(), 1, "{name}");
            assert!(!template(name).unwrap().contains(".option"), "{name} writes its own options");
            let values: Vec<(&str, String)> =
                template_fields(name).unwrap().iter().map(|f| (*f, "1".to_string())).collect();
            let text = render(name, &values).unwrap();
            assert_eq!(text.lines().filter(|line| *line == OPTIONS).count(), 1, "{name}");
        }
    }

    #[test]
    fn options_given_by_the_caller_fail() {
        let mut fields = rc_fields();
        fields.push(("options", ".option klu".to_string()));
        let error = render("selftest_rc", &fields).unwrap_err();
        assert!(error.message.contains("filled by the renderer") && error.message.contains("selftest_rc"), "{error}");
    }

    #[test]
    fn template_without_options_fails() {
        let error = render_with_options("t
r1 a b {{r}}
.end
", &[("r", "1".to_string())]).unwrap_err();
        assert!(error.message.contains("no {{options}}"), "{error}");
    }

    #[test]
    fn every_template_parses() {
        for name in template_names() {
            let fields = template_fields(name).unwrap();
            assert!(!fields.is_empty(), "{name}");
            let values: Vec<(&str, String)> = fields.iter().map(|f| (*f, "1".to_string())).collect();
            render(name, &values).unwrap();
        }
    }

    #[test]
    fn unknown_template_fails() {
        let error = render("nosuch", &rc_fields()).unwrap_err();
        assert!(error.message.contains("unknown deck template nosuch"), "{error}");
    }

    #[test]
    fn unfilled_field_fails() {
        let error = render("selftest_rc", &[("r", "1k".to_string())]).unwrap_err();
        assert!(error.message.contains("unfilled: c"), "{error}");
        assert!(error.message.contains("selftest_rc"), "{error}");
    }

    #[test]
    fn extra_field_fails() {
        let mut fields = rc_fields();
        fields.push(("l", "1n".to_string()));
        let error = render("selftest_rc", &fields).unwrap_err();
        assert!(error.message.contains("field l given"), "{error}");
    }

    #[test]
    fn field_given_twice_fails() {
        let mut fields = rc_fields();
        fields.push(("r", "2k".to_string()));
        let error = render("selftest_rc", &fields).unwrap_err();
        assert!(error.message.contains("field r given twice"), "{error}");
    }

    #[test]
    fn repeated_field_is_filled_everywhere() {
        let text = render_text("t\nr1 a b {{r}}\nr2 b c {{r}}\n.end\n", &[("r", "5".to_string())]).unwrap();
        assert_eq!(text, "t\nr1 a b 5\nr2 b c 5\n.end\n");
    }

    #[test]
    fn value_with_braces_is_not_rescanned() {
        let text = render_text("t\nx {{v}}\n.end\n", &[("v", "{{w}}".to_string())]).unwrap();
        assert_eq!(text, "t\nx {{w}}\n.end\n");
    }

    #[test]
    fn unclosed_field_fails() {
        let error = render_text("t\nr1 a b {{r\n}}\n.end\n", &[("r", "1".to_string())]).unwrap_err();
        assert!(error.message.contains("malformed field at line 2"), "{error}");
    }

    #[test]
    fn unclosed_field_at_line_start_names_its_line() {
        let error = render_text("t\n{{r\n.end\n", &[("r", "1".to_string())]).unwrap_err();
        assert!(error.message.contains("malformed field at line 2"), "{error}");
        let error = render_text("t\n\n\nx {{r}} {{c\n.end\n", &[("r", "1".to_string())]).unwrap_err();
        assert!(error.message.contains("malformed field at line 4"), "{error}");
    }

    #[test]
    fn selftest_fields_are_r_and_c() {
        let fields: Vec<&str> = template_fields("selftest_rc").unwrap().into_iter().collect();
        assert_eq!(fields, vec!["c", "r"]);
    }

    #[test]
    fn malformed_field_names_fail() {
        for bad in ["t\nx {{}}\n.end\n", "t\nx {{ r }}\n.end\n", "t\nx {{R}}\n.end\n", "t\nx {{{r}}}\n.end\n", "t\nx {{1r}}\n.end\n"] {
            let error = render_text(bad, &[("r", "1".to_string())]).unwrap_err();
            assert!(error.message.contains("malformed field"), "{bad:?}: {error}");
        }
    }

    #[test]
    fn single_braces_pass_through() {
        let text = "t\nr1 a b {x*{y}}\n.end\n";
        assert_eq!(render_text(text, &[]).unwrap(), text);
    }

    #[test]
    fn title_line_limits() {
        assert!(check_deck_text("\nr1 a 0 1\n.end\n").unwrap_err().message.contains("empty"));
        assert!(check_deck_text("   \nr1 a 0 1\n.end\n").unwrap_err().message.contains("empty"));
        assert!(check_deck_text(".option klu\n.end\n").unwrap_err().message.contains("card"));
        assert!(check_deck_text("").is_err());
        check_deck_text("x\n.end").unwrap();
        check_deck_text("a.b title\n.end\n").unwrap();
    }

    #[test]
    fn end_line_limits() {
        assert!(check_deck_text("t\nr1 a 0 1\n").unwrap_err().message.contains("not .end"));
        assert!(check_deck_text("t\n.ends\n").unwrap_err().message.contains("not .end"));
        assert!(check_deck_text("t\n.end\nr1 a 0 1\n").is_err());
        check_deck_text("t\n.end\n\n  \n").unwrap();
        check_deck_text("t\n.END\n").unwrap();
    }

    #[test]
    fn rendered_deck_without_end_fails() {
        let error = render_text("t\nr1 a 0 {{r}}\n", &[("r", "1".to_string())]).unwrap_err();
        assert!(error.message.contains("not .end"), "{error}");
    }

    #[test]
    fn deck_check_limits() {
        let good = Deck {
            name: "rc".to_string(),
            text: "t\n.end\n".to_string(),
            includes: vec![],
            figures: vec!["tdelay".to_string(), "t_2".to_string()],
        };
        good.check().unwrap();
        let mut bad = good.clone();
        bad.figures.clear();
        assert!(bad.check().is_err());
        let mut bad = good.clone();
        bad.figures.push("tdelay".to_string());
        assert!(bad.check().unwrap_err().message.contains("declared twice"));
        let mut bad = good.clone();
        bad.figures.push("TDelay".to_string());
        assert!(bad.check().is_err());
        let mut bad = good.clone();
        bad.name = "a\nb".to_string();
        assert!(bad.check().is_err());
        let mut bad = good.clone();
        bad.text = "t\nr1 a 0 {{r}}\n.end\n".to_string();
        assert!(bad.check().unwrap_err().message.contains("unrendered"));
        let mut bad = good;
        bad.text = ".title t\n.end\n".to_string();
        assert!(bad.check().unwrap_err().message.contains("deck rc"));
    }
}
