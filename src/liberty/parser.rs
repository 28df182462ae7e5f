use anyhow::{anyhow, Result};
use nom::branch::alt;
use nom::bytes::complete::{tag, take_until, take_while1};
use nom::character::complete::char;
use nom::combinator::opt;
use nom::error::{context, ContextError, ErrorKind, ParseError};
use nom::multi::separated_list0;
use nom::sequence::{delimited, preceded};
use nom::IResult;

use super::{Group, Item, Value};

/// where parsing stopped and what was expected there
#[derive(Debug)]
struct Failure<'a> {
    rest: &'a str,
    expected: &'static str,
    /// the group left open at the end of the file
    opened: Option<&'a str>,
}

impl<'a> ParseError<&'a str> for Failure<'a> {
    fn from_error_kind(rest: &'a str, _kind: ErrorKind) -> Self {
        Failure { rest, expected: "", opened: None }
    }

    fn append(_rest: &'a str, _kind: ErrorKind, other: Self) -> Self {
        other
    }
}

impl<'a> ContextError<&'a str> for Failure<'a> {
    fn add_context(_rest: &'a str, expected: &'static str, other: Self) -> Self {
        if other.expected.is_empty() {
            Failure { expected, ..other }
        } else {
            other
        }
    }
}

type Parsed<'a, T> = IResult<&'a str, T, Failure<'a>>;

fn fail<'a, T>(rest: &'a str, expected: &'static str) -> Parsed<'a, T> {
    Err(nom::Err::Failure(Failure { rest, expected, opened: None }))
}

/// reads a whole Liberty file into its top group
pub fn parse(text: &str) -> Result<Group> {
    let failure = match library(text) {
        Ok((_, group)) => return Ok(group),
        Err(nom::Err::Error(failure) | nom::Err::Failure(failure)) => failure,
        Err(nom::Err::Incomplete(_)) => Failure { rest: "", expected: "more text", opened: None },
    };
    let line = line_of(text, failure.rest);
    if let Some(opened) = failure.opened {
        let found: String = opened.chars().take_while(|c| *c != '{' && *c != '\n').collect();
        return Err(anyhow!(
            "Liberty line {line}: the file ends inside {:?} opened on line {}",
            found.trim(),
            line_of(text, opened)
        ));
    }
    let found: String = failure.rest.chars().take(30).take_while(|c| *c != '\n').collect();
    let expected = if failure.expected.is_empty() { "valid Liberty" } else { failure.expected };
    Err(anyhow!("Liberty line {line}: expected {expected}, found {found:?}"))
}

/// the line number of a position given by the text that follows it
fn line_of(text: &str, rest: &str) -> usize {
    let offset = text.len() - rest.len();
    text.as_bytes()[..offset].iter().filter(|byte| **byte == b'\n').count() + 1
}

fn library(input: &str) -> Parsed<'_, Group> {
    let (input, _) = space(input)?;
    let start = input;
    let (input, item) = item(input)?;
    let (input, _) = space(input)?;
    if !input.is_empty() {
        return fail(input, "the end of the file after the library group");
    }
    match item {
        Item::Group(group) => Ok((input, group)),
        _ => fail(start, "a library group"),
    }
}

/// white space, C comments and backslash line continuations
fn space(input: &str) -> Parsed<'_, ()> {
    let bytes = input.as_bytes();
    let mut at = 0;
    loop {
        match bytes.get(at) {
            Some(b' ' | b'\t' | b'\n' | b'\r' | b'\x0c') => at += 1,
            Some(b'\\') => {
                let after = input[at + 1..].trim_start_matches([' ', '\t', '\r']);
                if !after.starts_with('\n') {
                    return Ok((&input[at..], ()));
                }
                at = input.len() - after.len() + 1;
            }
            Some(b'/') if bytes.get(at + 1) == Some(&b'*') => {
                let (after, _) = comment(&input[at..])?;
                at = input.len() - after.len();
            }
            _ => return Ok((&input[at..], ())),
        }
    }
}

fn comment(input: &str) -> Parsed<'_, &str> {
    let (after, body) = preceded(tag("/*"), take_until("*/"))(input).map_err(|_: nom::Err<Failure>| {
        nom::Err::Failure(Failure { rest: input, expected: "a closed comment", opened: None })
    })?;
    Ok((&after[2..], body))
}

fn identifier(input: &str) -> Parsed<'_, &str> {
    context("a name", take_while1(|c: char| c.is_ascii_alphanumeric() || c == '_'))(input)
}

/// a quoted string; a backslash keeps the next character, a backslash before a line end joins the lines
fn quoted(input: &str) -> Parsed<'_, Value> {
    let (body, _) = char('"')(input)?;
    let bytes = body.as_bytes();
    let mut at = 0;
    let mut joined = false;
    loop {
        match bytes.get(at) {
            None => return fail(input, "a closing quote"),
            Some(b'"') => break,
            Some(b'\\') => {
                joined |= matches!(bytes.get(at + 1), Some(b'\n' | b'\r'));
                at += 2;
            }
            Some(_) => at += 1,
        }
    }
    let raw = &body[..at.min(body.len())];
    let text = if joined { raw.replace("\\\r\n", "").replace("\\\n", "") } else { raw.to_string() };
    Ok((&body[at + 1..], Value::Str(text)))
}

/// an unquoted number or word
fn bare(input: &str) -> Parsed<'_, Value> {
    let (rest, token) = take_while1(|c: char| !c.is_whitespace() && !"\";,(){}\\".contains(c))(input)?;
    Ok((rest, classify(token)))
}

fn classify(token: &str) -> Value {
    let numeric = token.starts_with(|c: char| c.is_ascii_digit() || "+-.".contains(c))
        && token.chars().all(|c| c.is_ascii_digit() || "+-.eE".contains(c));
    match token.parse::<f64>() {
        Ok(number) if numeric => Value::Number(number),
        _ => Value::Word(token.to_string()),
    }
}

fn value(input: &str) -> Parsed<'_, Value> {
    context("a value", alt((quoted, bare)))(input)
}

fn arguments(input: &str) -> Parsed<'_, Vec<Value>> {
    let argument = delimited(space, value, space);
    let (input, values) = preceded(char('('), separated_list0(char(','), argument))(input)?;
    let (input, _) = space(input)?;
    let (input, _) = context("',' or ')'", char(')'))(input).map_err(cut)?;
    Ok((input, values))
}

fn cut(error: nom::Err<Failure>) -> nom::Err<Failure> {
    match error {
        nom::Err::Error(failure) => nom::Err::Failure(failure),
        other => other,
    }
}

/// a simple attribute, a complex attribute or a group
fn item(input: &str) -> Parsed<'_, Item> {
    let start = input;
    let (input, name) = identifier(input).map_err(cut)?;
    let (input, _) = space(input)?;

    if let Ok((input, _)) = char::<_, Failure>(':')(input) {
        let (input, value) = preceded(space, value)(input).map_err(cut)?;
        let (input, _) = space(input)?;
        let (input, _) = opt(char(';'))(input)?;
        return Ok((input, Item::Attribute { name: name.to_string(), value }));
    }

    let (input, values) = context("':' or '('", arguments)(input).map_err(cut)?;
    let (input, _) = space(input)?;
    if let Ok((input, _)) = char::<_, Failure>('{')(input) {
        let (input, items) = body(input, start)?;
        let group = Group { kind: name.to_string(), names: values, items };
        return Ok((input, Item::Group(group)));
    }
    let (input, _) = opt(char(';'))(input)?;
    Ok((input, Item::Complex { name: name.to_string(), values }))
}

/// the items of a group up to its closing brace; `start` is where the group began
fn body<'a>(mut input: &'a str, start: &'a str) -> Parsed<'a, Vec<Item>> {
    let mut items = Vec::new();
    loop {
        (input, _) = space(input)?;
        if input.is_empty() {
            return Err(nom::Err::Failure(Failure { rest: input, expected: "'}'", opened: Some(start) }));
        }
        if let Ok((rest, _)) = char::<_, Failure>('}')(input) {
            return Ok((rest, items));
        }
        let next;
        (input, next) = item(input)?;
        items.push(next);
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::writer::write;

    fn case(name: &str) -> String {
        let path = format!("{}/tests/cases/{name}", env!("CARGO_MANIFEST_DIR"));
        std::fs::read_to_string(&path).unwrap_or_else(|error| panic!("{path}: {error}"))
    }

    #[test]
    fn small_file() {
        let library = parse(&case("small.lib")).unwrap();
        assert_eq!(library.kind, "library");
        assert_eq!(library.name(), "small");
        assert_eq!(
            library.complex("define").unwrap(),
            [Value::Word("def_sim_opt".into()), Value::Word("library".into()), Value::Word("string".into())]
        );
        assert_eq!(library.complex("capacitive_load_unit").unwrap(), [Value::Number(1.0), Value::Str("pf".into())]);
        assert_eq!(library.attr("default_wire_load_mode"), Some(&Value::Word("top".into())));
        assert_eq!(library.number("slew_upper_threshold_pct_rise").unwrap(), 80.0);
        assert_eq!(library.number("revision").unwrap(), 1e-3);

        let cell = library.group("cell", "inv").unwrap();
        let leakage = cell.groups("leakage_power").next().unwrap();
        assert!(leakage.names.is_empty());
        assert_eq!(leakage.number("value").unwrap(), -0.0036723);
        let pin = cell.group("pin", "Y").unwrap();
        assert_eq!(pin.attr("direction"), Some(&Value::Word("output".into())));
        assert_eq!(pin.text("power_down_function"), Some("(!VPWR + VGND)"));

        let timing = pin.groups("timing").next().unwrap();
        let rise = timing.group("cell_rise", "del_1_2_3").unwrap();
        assert_eq!(rise.list("index_1").unwrap(), [0.01, 0.0230506]);
        assert_eq!(rise.rows("values").unwrap(), [vec![0.1, 0.2, 0.3], vec![0.4, 0.5, 0.6]]);
        let fall = timing.group("cell_fall", "del_1_2_3").unwrap();
        assert_eq!(fall.rows("values").unwrap(), [vec![1.0, 2.0, 3.0], vec![4.0, 5.0, 6.0]]);
        assert!(fall.list("index_1").is_err());
    }

    #[test]
    fn garbled_file_names_its_line() {
        let error = parse(&case("garbled.lib")).unwrap_err().to_string();
        assert!(error.starts_with("Liberty line 6:"), "{error}");
    }

    #[test]
    fn unclosed_group_and_comment() {
        let error = parse("library (a) {\n  cell (b) {\n    area : 1;\n  }\n").unwrap_err().to_string();
        assert!(error.contains("opened on line 1"), "{error}");
        let error = parse("library (a) {\n  /* open\n}\n").unwrap_err().to_string();
        assert!(error.starts_with("Liberty line 2:"), "{error}");
        let error = parse("library (a) { }\ncell (b) { }\n").unwrap_err().to_string();
        assert!(error.starts_with("Liberty line 2:"), "{error}");
        assert!(parse("").is_err());
    }

    #[test]
    fn broken_statements_fail_on_their_line() {
        for text in [
            "library (a) {\n x : \"abc;\n}\n",
            "library (a) {\n x (\"a\" \"b\");\n}\n",
            "library (a) {\n x ;\n}\n",
            "library (a) {\n x : 1 }}\n",
            "library (a) {\n x (1, 2;\n}\n",
            "library (a) {\n @ : 1;\n}\n",
            "library (a) {\n x : 1 \\ y;\n}\n",
        ] {
            let error = parse(text).unwrap_err().to_string();
            assert!(error.starts_with("Liberty line 2:"), "{text:?} gave {error}");
        }
    }

    #[test]
    fn kit_file_round_trip() {
        let root = std::env::var("PDK_ROOT").expect("PDK_ROOT must name the kit folder");
        let path = format!("{root}/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib");
        let text = std::fs::read_to_string(&path).unwrap_or_else(|error| panic!("{path}: {error}"));
        let start = std::time::Instant::now();
        let library = parse(&text).unwrap();
        eprintln!("parsed {path} in {:.3} s", start.elapsed().as_secs_f64());
        assert!(library.groups("cell").count() > 400);
        let written = write(&library);
        assert_eq!(parse(&written).unwrap(), library);
        assert_eq!(write(&parse(&written).unwrap()), written);
    }

    #[test]
    fn built_library_reads_back() {
        let mut library = Group::new("library", vec!["built".into()]);
        library.push_complex("technology", vec!["cmos".into()]).push_attr("nom_voltage", 1.8);
        let cell = library.push_group(Group::new("cell", vec!["inv".into()]));
        cell.push_attr("area", 3.7536);
        let pin = cell.push_group(Group::new("pin", vec!["Y".into()]));
        pin.push_attr("direction", Value::Word("output".into()));
        let timing = pin.push_group(Group::new("timing", Vec::new()));
        let table = timing.push_group(Group::new("cell_rise", vec!["del_1_2_2".into()]));
        table.push_list("index_1", &[0.01, 1.5]).push_rows("values", &[vec![0.1, 1e-7], vec![-0.3, 0.1 + 0.2]]);

        let text = write(&library);
        assert!(text.contains("        pin (\"Y\") {\n            direction : output;\n"), "{text}");
        assert!(text.contains("values(\"0.1, 1e-7\", \\\n"), "{text}");
        let read = parse(&text).unwrap();
        assert_eq!(read, library);
        let rows = read.group("cell", "inv").unwrap().group("pin", "Y").unwrap().groups("timing").next().unwrap();
        assert_eq!(rows.group("cell_rise", "del_1_2_2").unwrap().rows("values").unwrap()[1], [-0.3, 0.1 + 0.2]);
    }
}
