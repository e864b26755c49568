// ---------------------------------------------------------------------------
// header.rs              Liberty group parser and kit library headers
// ---------------------------------------------------------------------------

use std::io::Read;
use std::path::Path;

use nom::branch::alt;
use nom::bytes::complete::{tag, take_until, take_while, take_while1};
use nom::character::complete::{char, multispace1};
use nom::combinator::{not, recognize, value};
use nom::error::ErrorKind;
use nom::multi::{many0, separated_list0};
use nom::number::complete::recognize_float;
use nom::sequence::{delimited, pair, preceded, terminated};
use nom::IResult;

use crate::kit::corner::{Corner, Library};
use crate::kit::slew::SlewConvention;
use crate::{fail, Error, Result};

// ---------------------------------------------------------------------------
// Liberty syntax tree
// ---------------------------------------------------------------------------

/// Liberty statement, quotes stripped
#[derive(Clone, Debug, PartialEq)]
pub enum Item {
    Simple { name: String, value: String },
    Complex { name: String, args: Vec<String> },
    Group { name: String, args: Vec<String>, items: Vec<Item> },
}

impl Item {
    pub fn name(&self) -> &str {
        match self {
            Item::Simple { name, .. } | Item::Complex { name, .. } | Item::Group { name, .. } => name,
        }
    }
}

/// whitespace, comments, continuations
fn filler(input: &str) -> IResult<&str, ()> {
    value(
        (),
        many0(alt((
            value((), multispace1),
            value((), delimited(tag("/*"), take_until("*/"), tag("*/"))),
            value((), pair(char('\\'), alt((tag("\r\n"), tag("\n"))))),
        ))),
    )(input)
}

fn word(input: &str) -> IResult<&str, &str> {
    take_while1(|c: char| c.is_ascii_alphanumeric() || "_.-+!&|[]:'".contains(c))(input)
}

fn identifier(input: &str) -> IResult<&str, &str> {
    take_while1(|c: char| c.is_ascii_alphanumeric() || c == '_' || c == '.')(input)
}

fn quoted(input: &str) -> IResult<&str, &str> {
    delimited(char('"'), take_while(|c| c != '"'), char('"'))(input)
}

fn argument(input: &str) -> IResult<&str, String> {
    let (rest, text) = alt((quoted, recognize(many0(alt((word, recognize(char(' '))))))))(input)?;
    Ok((rest, text.trim().to_string()))
}

fn arguments(input: &str) -> IResult<&str, Vec<String>> {
    let (rest, args) = delimited(
        pair(char('('), filler),
        separated_list0(delimited(filler, char(','), filler), argument),
        pair(filler, char(')')),
    )(input)?;
    let args = if args.len() == 1 && args[0].is_empty() { Vec::new() } else { args };
    Ok((rest, args))
}

/// number or bare word
fn token(input: &str) -> IResult<&str, &str> {
    alt((terminated(recognize_float, not(identifier)), identifier))(input)
}

/// quoted text or one token
fn simple_value(input: &str) -> IResult<&str, String> {
    let (rest, text) = alt((quoted, token))(input)?;
    Ok((rest, text.to_string()))
}

fn statement(input: &str) -> IResult<&str, Item> {
    let start = input;
    let (input, name) = terminated(identifier, filler)(input)?;
    if let Ok((after_colon, _)) = pair(char(':'), filler)(input) {
        return match terminated(simple_value, pair(filler, char(';')))(after_colon) {
            Ok((rest, value)) => Ok((rest, Item::Simple { name: name.to_string(), value })),
            // a failure, not an error, so that no caller tries another reading
            Err(_) => Err(nom::Err::Failure(nom::error::Error::new(start, ErrorKind::Verify))),
        };
    }
    let (input, args) = terminated(arguments, filler)(input)?;
    if let Ok((rest, _)) = char::<&str, nom::error::Error<&str>>(';')(input) {
        return Ok((rest, Item::Complex { name: name.to_string(), args }));
    }
    let (rest, items) = delimited(pair(char('{'), filler), many0(terminated(statement, filler)), char('}'))(input)?;
    Ok((rest, Item::Group { name: name.to_string(), args, items }))
}

/// line number of rest
fn line_of(text: &str, rest: &str) -> usize {
    text[..text.len() - rest.len()].matches('\n').count() + 1
}

/// parse error, place qualifying the line
fn syntax_error(text: &str, file: &str, place: &str, error: nom::Err<nom::error::Error<&str>>) -> Error {
    match error {
        nom::Err::Failure(e) if e.code == ErrorKind::Verify => {
            let line = line_of(text, e.input);
            let name = identifier(e.input).map(|(_, name)| name).unwrap_or_default();
            let statement = e.input.lines().next().unwrap_or_default().trim();
            Error::new(format!(
                "{file}: line {line}{place}: attribute {name} has a value that is not one number, word or quoted text: '{statement}'"
            ))
        }
        nom::Err::Error(e) | nom::Err::Failure(e) => Error::new(format!("{file}: Liberty syntax error near line {}{place}", line_of(text, e.input))),
        nom::Err::Incomplete(_) => Error::new(format!("{file}: Liberty text ends early")),
    }
}

/// one group statement
pub fn parse_group(text: &str, file: &str) -> Result<Item> {
    match preceded(filler, statement)(text) {
        Ok((_, item @ Item::Group { .. })) => Ok(item),
        Ok(_) => fail!("{file}: expected a Liberty group"),
        Err(error) => Err(syntax_error(text, file, " of the group", error)),
    }
}

/// library name and head statements
fn library_head(text: &str, file: &str) -> Result<(String, Vec<Item>)> {
    let opening = preceded(filler, pair(terminated(tag("library"), filler), terminated(arguments, filler)));
    let (mut rest, (_, args)) = terminated(opening, pair(char('{'), filler))(text)
        .map_err(|_: nom::Err<nom::error::Error<&str>>| Error::new(format!("{file}: no `library (...) {{` group at the start")))?;
    let mut items = Vec::new();
    loop {
        if rest.is_empty() {
            fail!("{file}: library group ends before its first cell group");
        }
        if rest.starts_with('}') {
            fail!("{file}: library group closes before its first cell group");
        }
        let next_cell: IResult<&str, &str> = terminated(tag("cell"), pair(filler, char('(')))(rest);
        if next_cell.is_ok() {
            break;
        }
        match terminated(statement, filler)(rest) {
            Ok((after, item)) => {
                items.push(item);
                rest = after;
            }
            Err(error @ nom::Err::Failure(_)) => return Err(syntax_error(text, file, "", error)),
            Err(_) => fail!("{file}: Liberty syntax error near line {}", line_of(text, rest)),
        }
    }
    Ok((args.first().cloned().unwrap_or_default(), items))
}

/// head statements before the cells
pub fn library_items(text: &str, file: &str) -> Result<Vec<Item>> {
    Ok(library_head(text, file)?.1)
}

// ---------------------------------------------------------------------------
// Units
// ---------------------------------------------------------------------------

/// unit as written and in SI
#[derive(Clone, Debug, PartialEq)]
pub struct Unit {
    pub value: f64,
    pub unit: String,
    pub si: f64,
}

fn unit_scale(kind: &str, unit: &str) -> Option<f64> {
    let unit = unit.to_ascii_lowercase();
    let base = match kind {
        "time" => "s",
        "voltage" => "v",
        "current" => "a",
        "power" => "w",
        "resistance" => "ohm",
        "capacitance" => "f",
        _ => return None,
    };
    match unit.strip_suffix(base)? {
        "" => Some(1.0),
        "k" => Some(1e3),
        "m" => Some(1e-3),
        "u" => Some(1e-6),
        "n" => Some(1e-9),
        "p" => Some(1e-12),
        "f" => Some(1e-15),
        _ => None,
    }
}

fn parse_unit(text: &str, kind: &str) -> Option<Unit> {
    let split = text.find(|c: char| c.is_ascii_alphabetic())?;
    let (number, unit) = text.split_at(split);
    let value = if number.trim().is_empty() { 1.0 } else { number.trim().parse::<f64>().ok()? };
    let scale = unit_scale(kind, unit.trim())?;
    (value.is_finite() && value > 0.0).then(|| Unit { value, unit: unit.trim().to_string(), si: value * scale })
}

// ---------------------------------------------------------------------------
// Header
// ---------------------------------------------------------------------------

/// thresholds and derate, Liberty names
#[derive(Clone, Debug, PartialEq)]
pub struct Thresholds {
    pub input_threshold_pct_rise: f64,
    pub input_threshold_pct_fall: f64,
    pub output_threshold_pct_rise: f64,
    pub output_threshold_pct_fall: f64,
    pub slew_lower_threshold_pct_rise: f64,
    pub slew_lower_threshold_pct_fall: f64,
    pub slew_upper_threshold_pct_rise: f64,
    pub slew_upper_threshold_pct_fall: f64,
    pub slew_derate_from_library: f64,
}

impl Thresholds {
    /// in header order
    pub fn values(&self) -> [(&'static str, f64); 9] {
        [
            ("input_threshold_pct_rise", self.input_threshold_pct_rise),
            ("input_threshold_pct_fall", self.input_threshold_pct_fall),
            ("output_threshold_pct_rise", self.output_threshold_pct_rise),
            ("output_threshold_pct_fall", self.output_threshold_pct_fall),
            ("slew_lower_threshold_pct_rise", self.slew_lower_threshold_pct_rise),
            ("slew_lower_threshold_pct_fall", self.slew_lower_threshold_pct_fall),
            ("slew_upper_threshold_pct_rise", self.slew_upper_threshold_pct_rise),
            ("slew_upper_threshold_pct_fall", self.slew_upper_threshold_pct_fall),
            ("slew_derate_from_library", self.slew_derate_from_library),
        ]
    }

    fn read(a: &Attributes) -> Result<Thresholds> {
        Ok(Thresholds {
            input_threshold_pct_rise: a.number("input_threshold_pct_rise")?,
            input_threshold_pct_fall: a.number("input_threshold_pct_fall")?,
            output_threshold_pct_rise: a.number("output_threshold_pct_rise")?,
            output_threshold_pct_fall: a.number("output_threshold_pct_fall")?,
            slew_lower_threshold_pct_rise: a.number("slew_lower_threshold_pct_rise")?,
            slew_lower_threshold_pct_fall: a.number("slew_lower_threshold_pct_fall")?,
            slew_upper_threshold_pct_rise: a.number("slew_upper_threshold_pct_rise")?,
            slew_upper_threshold_pct_fall: a.number("slew_upper_threshold_pct_fall")?,
            slew_derate_from_library: a.number("slew_derate_from_library")?,
        })
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct LibertyHeader {
    pub file: String,
    pub library_name: String,
    pub time_unit: Unit,
    pub voltage_unit: Unit,
    pub current_unit: Unit,
    pub leakage_power_unit: Unit,
    pub pulling_resistance_unit: Unit,
    pub capacitive_load_unit: Unit,
    pub nom_voltage: f64,
    pub nom_temperature: f64,
    pub nom_process: f64,
    pub thresholds: Thresholds,
    pub default_operating_conditions: String,
    pub operating_voltage: f64,
    pub operating_temperature: f64,
}

struct Attributes<'a> {
    file: &'a str,
    items: &'a [Item],
}

impl<'a> Attributes<'a> {
    fn simple(&self, name: &str) -> Result<&'a str> {
        let mut found = self.items.iter().filter_map(|item| match item {
            Item::Simple { name: n, value } if n == name => Some(value.as_str()),
            _ => None,
        });
        match (found.next(), found.next()) {
            (Some(value), None) => Ok(value),
            (None, _) => fail!("{}: attribute {name} is missing", self.file),
            (Some(_), Some(_)) => fail!("{}: attribute {name} is given twice", self.file),
        }
    }

    fn number(&self, name: &str) -> Result<f64> {
        let text = self.simple(name)?;
        match text.parse::<f64>() {
            Ok(v) if v.is_finite() => Ok(v),
            _ => fail!("{}: attribute {name} has '{text}', not a number", self.file),
        }
    }

    fn unit(&self, name: &str, kind: &str) -> Result<Unit> {
        let text = self.simple(name)?;
        match parse_unit(text, kind) {
            Some(unit) => Ok(unit),
            None => fail!("{}: attribute {name} has '{text}', not a {kind} unit", self.file),
        }
    }

    fn load_unit(&self) -> Result<Unit> {
        let name = "capacitive_load_unit";
        let mut found = self.items.iter().filter_map(|item| match item {
            Item::Complex { name: n, args } if n == name => Some(args),
            _ => None,
        });
        let args = match (found.next(), found.next()) {
            (Some(args), None) => args,
            (None, _) => fail!("{}: attribute {name} is missing", self.file),
            (Some(_), Some(_)) => fail!("{}: attribute {name} is given twice", self.file),
        };
        let unit = match args.as_slice() {
            [value, unit] => value.parse::<f64>().ok().and_then(|v| {
                let scale = unit_scale("capacitance", unit)?;
                (v.is_finite() && v > 0.0).then(|| Unit { value: v, unit: unit.clone(), si: v * scale })
            }),
            _ => None,
        };
        match unit {
            Some(unit) => Ok(unit),
            None => fail!("{}: attribute {name} has ({}), not a value and a capacitance unit", self.file, args.join(", ")),
        }
    }
}

/// header from Liberty text
pub fn parse_header(text: &str, file: &str) -> Result<LibertyHeader> {
    let (library_name, items) = library_head(text, file)?;
    let a = Attributes { file, items: &items };

    let default_operating_conditions = a.simple("default_operating_conditions")?.to_string();
    let conditions = items.iter().find_map(|item| match item {
        Item::Group { name, args, items } if name == "operating_conditions" && args.first() == Some(&default_operating_conditions) => {
            Some(items)
        }
        _ => None,
    });
    let Some(conditions) = conditions else {
        fail!("{file}: operating_conditions group '{default_operating_conditions}' named by default_operating_conditions is missing");
    };
    let group_file = format!("{file}: operating_conditions ({default_operating_conditions})");
    let oc = Attributes { file: &group_file, items: conditions };

    Ok(LibertyHeader {
        file: file.to_string(),
        library_name,
        time_unit: a.unit("time_unit", "time")?,
        voltage_unit: a.unit("voltage_unit", "voltage")?,
        current_unit: a.unit("current_unit", "current")?,
        leakage_power_unit: a.unit("leakage_power_unit", "power")?,
        pulling_resistance_unit: a.unit("pulling_resistance_unit", "resistance")?,
        capacitive_load_unit: a.load_unit()?,
        nom_voltage: a.number("nom_voltage")?,
        nom_temperature: a.number("nom_temperature")?,
        nom_process: a.number("nom_process")?,
        thresholds: Thresholds::read(&a)?,
        operating_voltage: oc.number("voltage")?,
        operating_temperature: oc.number("temperature")?,
        default_operating_conditions,
    })
}

/// gunzipped when named .gz
pub fn read_liberty_text(path: &Path) -> Result<String> {
    let file = std::fs::File::open(path).map_err(|e| Error::new(format!("{}: {e}", path.display())))?;
    let mut text = String::new();
    let read = if path.extension().is_some_and(|e| e == "gz") {
        flate2::read::GzDecoder::new(file).read_to_string(&mut text)
    } else {
        std::io::BufReader::new(file).read_to_string(&mut text)
    };
    read.map_err(|e| Error::new(format!("{}: {e}", path.display())))?;
    Ok(text)
}

/// header checked against its corner
pub fn read_header(path: &Path) -> Result<LibertyHeader> {
    let header = parse_header(&read_liberty_text(path)?, &path.display().to_string())?;
    header.corner()?;
    Ok(header)
}

// ---------------------------------------------------------------------------
// Corner cross-check
// ---------------------------------------------------------------------------

/// file name suffixes, as _ccsnoise
const FILE_NAME_VARIANTS: [&str; 1] = ["ccsnoise"];

/// supply against corner name, V
const VOLTAGE_TOLERANCE: f64 = 1e-6;

/// temperature against corner name, C
const TEMPERATURE_TOLERANCE: f64 = 1e-6;

impl LibertyHeader {
    /// rise and fall must agree
    pub fn slew(&self) -> Result<SlewConvention> {
        if self.thresholds.slew_lower_threshold_pct_rise != self.thresholds.slew_lower_threshold_pct_fall {
            fail!(
                "{}: slew_lower_threshold_pct_rise {} differs from _fall {}",
                self.file, self.thresholds.slew_lower_threshold_pct_rise, self.thresholds.slew_lower_threshold_pct_fall
            );
        }
        if self.thresholds.slew_upper_threshold_pct_rise != self.thresholds.slew_upper_threshold_pct_fall {
            fail!(
                "{}: slew_upper_threshold_pct_rise {} differs from _fall {}",
                self.file, self.thresholds.slew_upper_threshold_pct_rise, self.thresholds.slew_upper_threshold_pct_fall
            );
        }
        SlewConvention::new(self.thresholds.slew_derate_from_library, self.thresholds.slew_lower_threshold_pct_rise, self.thresholds.slew_upper_threshold_pct_rise)
            .map_err(|e| e.context(&self.file))
    }

    /// library name's corner, cross-checked
    pub fn corner(&self) -> Result<Corner> {
        let file = &self.file;
        let name = &self.library_name;
        let Some(library) = Library::all().into_iter().find(|l| name.starts_with(l.prefix())) else {
            fail!("{file}: library name '{name}' is not of the form sky130_fd_sc_hd__tt_025C_1v80");
        };
        let corner_name = &name[library.prefix().len()..];
        let corner = Corner::parse(library, corner_name).map_err(|e| e.context(format!("{file}: library name")))?;

        let file_name = Path::new(file).file_name().map(|n| n.to_string_lossy().into_owned()).unwrap_or_default();
        let stem = file_name.strip_suffix(".lib.gz").or_else(|| file_name.strip_suffix(".lib"));
        let carries_name = stem.is_some_and(|stem| {
            stem == name || FILE_NAME_VARIANTS.iter().any(|variant| stem.strip_suffix(variant).and_then(|s| s.strip_suffix('_')) == Some(name))
        });
        if !carries_name {
            fail!(
                "{file}: file name is not the library name {name}, optionally followed by _{}, with .lib or .lib.gz",
                FILE_NAME_VARIANTS.join(" or _")
            );
        }

        if self.default_operating_conditions != corner_name {
            fail!(
                "{file}: default_operating_conditions '{}' is not the corner {corner_name} of the library name",
                self.default_operating_conditions
            );
        }
        let conditions = format!("operating_conditions ({}) ", self.default_operating_conditions);
        let figures = [
            ("nom_voltage".to_string(), self.nom_voltage, corner.vdd, VOLTAGE_TOLERANCE, "V"),
            (format!("{conditions}voltage"), self.operating_voltage, corner.vdd, VOLTAGE_TOLERANCE, "V"),
            ("nom_temperature".to_string(), self.nom_temperature, corner.temp, TEMPERATURE_TOLERANCE, "C"),
            (format!("{conditions}temperature"), self.operating_temperature, corner.temp, TEMPERATURE_TOLERANCE, "C"),
        ];
        for (attribute, value, expected, tolerance, unit) in figures {
            if (value - expected).abs() > tolerance {
                fail!("{file}: {attribute} is {value} {unit}, but the corner {corner_name} has {expected} {unit}");
            }
        }
        Ok(corner)
    }

    /// operating supply against nom_voltage
    pub fn vdd(&self) -> Result<f64> {
        if (self.operating_voltage - self.nom_voltage).abs() > 1e-9 {
            fail!(
                "{}: operating_conditions voltage {} differs from nom_voltage {}",
                self.file, self.operating_voltage, self.nom_voltage
            );
        }
        Ok(self.operating_voltage)
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::PathBuf;

    fn case(name: &str) -> String {
        let path = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("tests/cases/kit").join(name);
        std::fs::read_to_string(&path).unwrap()
    }

    fn header_case() -> String {
        case("header.lib")
    }

    #[test]
    fn hand_written_header() {
        let h = parse_header(&header_case(), "header.lib").unwrap();
        assert_eq!(h.library_name, "made_up_tt_030C_1v70");
        assert_eq!(h.time_unit.unit, "ps");
        assert!((h.time_unit.si - 10e-12).abs() < 1e-24);
        assert!((h.voltage_unit.si - 1.0).abs() < 1e-15);
        assert!((h.current_unit.si - 1e-6).abs() < 1e-18);
        assert!((h.leakage_power_unit.si - 1e-12).abs() < 1e-24);
        assert!((h.pulling_resistance_unit.si - 1e3).abs() < 1e-9);
        assert_eq!(h.capacitive_load_unit.value, 2.0);
        assert!((h.capacitive_load_unit.si - 2e-15).abs() < 1e-27);
        assert_eq!(h.nom_voltage, 1.7);
        assert_eq!(h.nom_temperature, 30.0);
        assert_eq!(h.nom_process, 1.0);
        assert_eq!(h.thresholds.input_threshold_pct_rise, 45.0);
        assert_eq!(h.thresholds.input_threshold_pct_fall, 55.0);
        assert_eq!(h.thresholds.output_threshold_pct_rise, 48.0);
        assert_eq!(h.thresholds.output_threshold_pct_fall, 52.0);
        assert_eq!(h.thresholds.slew_lower_threshold_pct_rise, 10.0);
        assert_eq!(h.thresholds.slew_upper_threshold_pct_fall, 90.0);
        assert_eq!(h.thresholds.slew_derate_from_library, 0.5);
        assert_eq!(h.default_operating_conditions, "typical_made_up");
        assert_eq!(h.operating_voltage, 1.7);
        assert_eq!(h.operating_temperature, 30.0);
        assert_eq!(h.vdd().unwrap(), 1.7);
        let slew = h.slew().unwrap();
        assert_eq!((slew.derate, slew.lower_pct, slew.upper_pct), (0.5, 10.0, 90.0));
    }

    fn fault(from: &str, to: &str) -> Error {
        let text = header_case();
        assert!(text.contains(from), "case lacks {from}");
        parse_header(&text.replacen(from, to, 1), "faulty.lib").unwrap_err()
    }

    #[test]
    fn missing_attributes_are_named() {
        for name in [
            "time_unit",
            "voltage_unit",
            "current_unit",
            "leakage_power_unit",
            "pulling_resistance_unit",
            "nom_voltage",
            "nom_temperature",
            "nom_process",
            "input_threshold_pct_rise",
            "input_threshold_pct_fall",
            "output_threshold_pct_rise",
            "output_threshold_pct_fall",
            "slew_lower_threshold_pct_rise",
            "slew_lower_threshold_pct_fall",
            "slew_upper_threshold_pct_rise",
            "slew_upper_threshold_pct_fall",
            "slew_derate_from_library",
            "default_operating_conditions",
            "capacitive_load_unit",
        ] {
            let text = header_case();
            let kept: Vec<&str> = text.lines().filter(|l| !l.trim_start().starts_with(&format!("{name} "))).collect();
            assert_eq!(kept.len() + 1, text.lines().count(), "{name}");
            let error = parse_header(&kept.join("\n"), "faulty.lib").unwrap_err();
            assert!(error.message.contains("faulty.lib") && error.message.contains(name), "{name}: {}", error.message);
        }
    }

    #[test]
    fn operating_conditions_faults() {
        let e = fault("voltage : 1.70;", "process : 1;");
        assert!(e.message.contains("voltage") && e.message.contains("typical_made_up"), "{}", e.message);
        let e = fault("default_operating_conditions : \"typical_made_up\"", "default_operating_conditions : \"other\"");
        assert!(e.message.contains("other"), "{}", e.message);
    }

    #[test]
    fn garbled_numbers_fail() {
        let e = fault("nom_voltage : 1.7;", "nom_voltage : 1.7x;");
        assert!(e.message.contains("nom_voltage") && e.message.contains("1.7x"), "{}", e.message);
        let e = fault("slew_derate_from_library : 0.5;", "slew_derate_from_library : ;");
        assert!(e.message.contains("faulty.lib"), "{}", e.message);
        let e = fault("capacitive_load_unit (2, ff);", "capacitive_load_unit (two, ff);");
        assert!(e.message.contains("capacitive_load_unit"), "{}", e.message);
        let e = fault("nom_process : 1;", "nom_process : 1");
        assert!(e.message.contains("faulty.lib"), "{}", e.message);
    }

    #[test]
    fn missing_or_wrong_units_fail() {
        let e = fault("time_unit : \"10ps\";", "time_unit : \"10\";");
        assert!(e.message.contains("time_unit"), "{}", e.message);
        let e = fault("time_unit : \"10ps\";", "time_unit : \"10pF\";");
        assert!(e.message.contains("time_unit"), "{}", e.message);
        let e = fault("capacitive_load_unit (2, ff);", "capacitive_load_unit (2);");
        assert!(e.message.contains("capacitive_load_unit"), "{}", e.message);
        let e = fault("current_unit : \"1uA\";", "current_unit : \"1uV\";");
        assert!(e.message.contains("current_unit"), "{}", e.message);
    }

    #[test]
    fn junk_values_fail() {
        for line in [
            "revision : 1.0 {{ @@ ;",
            "revision : 1.0 { @@ ;",
            "revision : 1.0 2.0;",
            "revision : @@;",
            "revision : \"1.0\" x;",
            "revision : 1.0",
        ] {
            let text = header_case().replacen("    nom_process : 1;\n", &format!("    nom_process : 1;\n    {line}\n"), 1);
            let number = text.lines().position(|l| l.trim() == line).unwrap() + 1;
            let e = parse_header(&text, "faulty.lib").unwrap_err();
            let m = &e.message;
            assert!(m.contains("faulty.lib") && m.contains("revision") && m.contains(&format!("line {number}:")), "{line}: {m}");
        }
        let e = fault("voltage : 1.70;", "voltage : 1.70 V;");
        assert!(e.message.contains("voltage") && e.message.contains("line 17:"), "{}", e.message);
        let e = parse_group("cell (\"a\") {\n area : 1.5 x;\n}", "g").unwrap_err();
        assert!(e.message.contains("area") && e.message.contains("line 2 "), "{}", e.message);
        assert_eq!((line_of("a;\nb;", "b;"), line_of("a;\nb;", "a;\nb;")), (2, 1));
    }

    #[test]
    fn one_token_values_read() {
        let item = parse_group("g () { a : table_lookup; b : -40.0; c : 1.5e-05; d : \"x y\"; e : +2 /* c */ ; }", "g").unwrap();
        let Item::Group { items, .. } = item else { panic!() };
        let values: Vec<&str> = items.iter().map(|i| match i {
            Item::Simple { value, .. } => value.as_str(),
            _ => panic!(),
        }).collect();
        assert_eq!(values, ["table_lookup", "-40.0", "1.5e-05", "x y", "+2"]);
    }

    #[test]
    fn header_without_cells_fails() {
        let text = header_case();
        let cut = text.find("cell (").unwrap();
        assert!(parse_header(&text[..cut], "cut.lib").is_err());
        assert!(parse_header("", "empty.lib").is_err());
        assert!(parse_header("cell (\"x\") { }", "nolib.lib").is_err());
    }

    #[test]
    fn unequal_thresholds_refused() {
        let mut h = parse_header(&header_case(), "header.lib").unwrap();
        h.thresholds.slew_lower_threshold_pct_fall = 20.0;
        assert!(h.slew().unwrap_err().message.contains("slew_lower_threshold_pct"));
        let mut h = parse_header(&header_case(), "header.lib").unwrap();
        h.thresholds.slew_upper_threshold_pct_rise = 80.0;
        assert!(h.slew().unwrap_err().message.contains("slew_upper_threshold_pct"));
        let mut h = parse_header(&header_case(), "header.lib").unwrap();
        h.nom_voltage = 1.8;
        assert!(h.vdd().is_err());
    }

    #[test]
    fn unit_forms() {
        assert!((parse_unit("1ns", "time").unwrap().si - 1e-9).abs() < 1e-21);
        assert!((parse_unit("1kohm", "resistance").unwrap().si - 1e3).abs() < 1e-9);
        assert!((parse_unit("1mV", "voltage").unwrap().si - 1e-3).abs() < 1e-15);
        assert!(parse_unit("1xs", "time").is_none());
        assert!(parse_unit("-1ns", "time").is_none());
        assert!(parse_unit("ns1", "time").is_none());
    }

    #[test]
    fn nested_groups_parse() {
        let item = parse_group("cell (\"a\") { area : 1.5; pin (\"A\") { direction : input; } values(\"1, 2\", \\\n \"3, 4\"); }", "g").unwrap();
        let Item::Group { name, args, items } = item else { panic!() };
        assert_eq!((name.as_str(), args), ("cell", vec!["a".to_string()]));
        assert_eq!(items.len(), 3);
        assert_eq!(items[2], Item::Complex { name: "values".into(), args: vec!["1, 2".into(), "3, 4".into()] });
        assert!(parse_group("cell (\"a\") { area : 1.5; ", "g").is_err());
        assert!(parse_group("cell (\"a\") { area 1.5; }", "g").is_err());
    }

    // corner cross-check

    fn corner_case_path() -> PathBuf {
        PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("tests/cases/kit/sky130_fd_sc_hd__tt_025C_1v80.lib")
    }

    /// changed corner case under a name
    fn corner_check(changes: &[(&str, &str)], file: &str) -> Result<Corner> {
        let mut text = std::fs::read_to_string(corner_case_path()).unwrap();
        for (from, to) in changes {
            assert!(text.contains(from), "case lacks {from}");
            text = text.replace(from, to);
        }
        parse_header(&text, file)?.corner()
    }

    const TT: &str = "/kit/sky130_fd_sc_hd__tt_025C_1v80.lib";

    #[test]
    fn header_agrees_with_its_corner() {
        let h = read_header(&corner_case_path()).unwrap();
        let c = h.corner().unwrap();
        assert_eq!((c.library, c.process, c.vdd, c.temp), (Library::Hd, crate::kit::corner::Process::Tt, 1.8, 25.0));
        assert_eq!(corner_check(&[], "/kit/sky130_fd_sc_hd__tt_025C_1v80_ccsnoise.lib").unwrap().name(), "tt_025C_1v80");
        assert!(corner_check(&[], "/kit/sky130_fd_sc_hd__tt_025C_1v80.lib.gz").is_ok());
    }

    #[test]
    fn supply_against_corner_name() {
        let e = corner_check(&[("1.8000000000", "1.6")], TT).unwrap_err();
        assert!(e.message.contains(TT) && e.message.contains("nom_voltage") && e.message.contains("1.6"), "{}", e.message);
        let e = corner_check(&[("\n        voltage : 1.8000000000", "\n        voltage : 1.6")], TT).unwrap_err();
        assert!(e.message.contains("operating_conditions (tt_025C_1v80) voltage"), "{}", e.message);
        // tolerance edges, both sides
        for (value, passes) in [("1.8000011", false), ("1.7999989", false), ("1.8000009", true), ("1.7999991", true)] {
            assert_eq!(corner_check(&[("1.8000000000", value)], TT).is_ok(), passes, "{value}");
        }
    }

    #[test]
    fn temperature_against_corner_name() {
        let e = corner_check(&[("25.000000000", "30")], TT).unwrap_err();
        assert!(e.message.contains(TT) && e.message.contains("nom_temperature"), "{}", e.message);
        let e = corner_check(&[("\n        temperature : 25.000000000", "\n        temperature : -40")], TT).unwrap_err();
        assert!(e.message.contains("operating_conditions (tt_025C_1v80) temperature"), "{}", e.message);
        for (value, passes) in [("25.0000011", false), ("24.9999989", false), ("25.0000009", true)] {
            assert_eq!(corner_check(&[("25.000000000", value)], TT).is_ok(), passes, "{value}");
        }
    }

    #[test]
    fn names_against_each_other() {
        // process differs between names
        let e = corner_check(&[("\"tt_025C_1v80\"", "\"ss_025C_1v80\"")], TT).unwrap_err();
        assert!(e.message.contains(TT) && e.message.contains("default_operating_conditions 'ss_025C_1v80'"), "{}", e.message);
        let e = corner_check(&[("sky130_fd_sc_hd__tt_025C_1v80", "sky130_fd_sc_hd__ff_025C_1v80")], TT).unwrap_err();
        assert!(e.message.contains("file name"), "{}", e.message);
        for file in [
            "/kit/sky130_fd_sc_hd__tt_100C_1v80.lib",
            "/kit/sky130_fd_sc_hdll__tt_025C_1v80.lib.gz",
            "/kit/sky130_fd_sc_hd__tt_025C_1v80_x.lib",
            "/kit/sky130_fd_sc_hd__tt_025C_1v80",
            "/kit/sky130_fd_sc_hd__tt_025C_1v80.spice",
            "header.lib",
        ] {
            let e = corner_check(&[], file).unwrap_err();
            assert!(e.message.contains(file) && e.message.contains("file name"), "{file}: {}", e.message);
        }
        for library in ["sky130_fd_sc_hd__tt_025C_1v8", "nokit__tt_025C_1v80", "hd__tt_025C_1v80", "sky130_fd_sc_hd__xx_025C_1v80"] {
            let e = corner_check(&[("\"sky130_fd_sc_hd__tt_025C_1v80\"", &format!("\"{library}\""))], TT).unwrap_err();
            assert!(e.message.contains(TT) && e.message.contains("library name"), "{library}: {}", e.message);
        }
    }

    // kit headers

    fn kit_header(library: crate::kit::corner::Library) -> LibertyHeader {
        let kit = crate::kit::Kit::from_env().expect("the kit must be installed under $PDK_ROOT");
        read_header(&kit.liberty_path(library, "tt_025C_1v80")).unwrap()
    }

    #[test]
    fn kit_hd_header() {
        let h = kit_header(crate::kit::corner::Library::Hd);
        assert_eq!(h.thresholds.slew_derate_from_library, 1.0);
        assert_eq!(h.vdd().unwrap(), 1.8);
        assert_eq!(h.operating_temperature, 25.0);
        assert!((h.time_unit.si - 1e-9).abs() < 1e-21);
        assert!((h.capacitive_load_unit.si - 1e-12).abs() < 1e-24);
        let slew = h.slew().unwrap();
        assert_eq!((slew.lower_pct, slew.upper_pct), (20.0, 80.0));
    }

    #[test]
    fn kit_files_agree_with_their_corners() {
        let kit = crate::kit::Kit::from_env().expect("the kit must be installed under $PDK_ROOT");
        for (library, ending, least) in [(Library::Hd, ".lib", 5), (Library::Hdll, ".lib.gz", 3)] {
            let folder = kit.liberty_path(library, "tt_025C_1v80").parent().unwrap().to_path_buf();
            let files: Vec<PathBuf> = std::fs::read_dir(&folder)
                .unwrap_or_else(|e| panic!("{}: {e}", folder.display()))
                .map(|entry| entry.unwrap().path())
                .filter(|path| path.to_string_lossy().ends_with(ending))
                .collect();
            assert!(files.len() >= least, "{}: {} files", folder.display(), files.len());
            for path in files {
                let header = read_header(&path).unwrap_or_else(|e| panic!("{e}"));
                assert_eq!(header.corner().unwrap().library, library, "{}", path.display());
            }
        }
    }

    #[test]
    fn kit_hdll_header() {
        let h = kit_header(crate::kit::corner::Library::Hdll);
        assert_eq!(h.thresholds.slew_derate_from_library, 0.75);
        assert_eq!(h.vdd().unwrap(), 1.8);
        assert_eq!(h.library_name, "sky130_fd_sc_hdll__tt_025C_1v80");
        let slew = h.slew().unwrap();
        assert_eq!((slew.derate, slew.lower_pct, slew.upper_pct), (0.75, 20.0, 80.0));
    }
}
