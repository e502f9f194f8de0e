use std::fmt::Write as _;
use std::io::Read;
use std::path::Path;

use anyhow::{Context, Result, anyhow, bail};
use flate2::read::MultiGzDecoder;
use nom::IResult;
use nom::branch::alt;
use nom::bytes::complete::take_while;
use nom::character::complete::{char, satisfy};
use nom::combinator::{map, recognize};
use nom::error::{ErrorKind, ParseError};
use nom::sequence::pair;

#[derive(Debug, Clone, PartialEq)]
pub enum Value {
    Str(String),
    Word(String),
}

#[derive(Debug, Clone, PartialEq)]
pub enum Item {
    Simple { name: String, value: Value },
    Complex { name: String, args: Vec<Value> },
    Group(Group),
    Comment(String),
}

#[derive(Debug, Clone, Default)]
pub struct Group {
    pub kind: String,
    pub names: Vec<Value>,
    pub items: Vec<Item>,
    /// The line its head was read from, 0 for a group made here
    pub line: usize,
}

/// Groups are equal wherever they were read from.
impl PartialEq for Group {
    fn eq(&self, other: &Group) -> bool {
        (&self.kind, &self.names, &self.items) == (&other.kind, &other.names, &other.items)
    }
}

pub fn str(s: &str) -> Value {
    Value::Str(s.to_string())
}

pub fn word(s: &str) -> Value {
    Value::Word(s.to_string())
}

impl Value {
    pub fn text(&self) -> &str {
        match self {
            Value::Str(text) | Value::Word(text) => text,
        }
    }

    pub fn as_f64(&self) -> Result<f64> {
        let text = self.text().trim();
        match text.parse::<f64>() {
            Ok(value) if value.is_finite() => Ok(value),
            _ => bail!("`{text}` is not a finite number"),
        }
    }

    pub fn list(&self) -> Result<Vec<f64>> {
        let text = self.text();
        if text.trim().is_empty() {
            return Ok(Vec::new());
        }
        text.split(',')
            .map(|field| {
                // A row may itself be split with a backslash continuation.
                let field = field.trim_matches(|c: char| c.is_whitespace() || c == '\\');
                match field.parse::<f64>() {
                    Ok(value) if value.is_finite() => Ok(value),
                    _ => Err(anyhow!("`{field}` in \"{text}\" is not a finite number")),
                }
            })
            .collect()
    }
}

impl Group {
    pub fn new(kind: &str, names: &[&str]) -> Group {
        Group {
            kind: kind.to_string(),
            names: names.iter().map(|name| str(name)).collect(),
            items: Vec::new(),
            line: 0,
        }
    }

    pub fn name(&self) -> Option<&str> {
        self.names.first().map(Value::text)
    }

    pub fn simple(&self, name: &str) -> Option<&Value> {
        self.items.iter().find_map(|item| match item {
            Item::Simple { name: n, value } if n == name => Some(value),
            _ => None,
        })
    }

    pub fn complex(&self, name: &str) -> Option<&Vec<Value>> {
        self.items.iter().find_map(|item| match item {
            Item::Complex { name: n, args } if n == name => Some(args),
            _ => None,
        })
    }

    pub fn groups<'a>(&'a self, kind: &'a str) -> impl Iterator<Item = &'a Group> + 'a {
        self.items.iter().filter_map(move |item| match item {
            Item::Group(group) if group.kind == kind => Some(group),
            _ => None,
        })
    }

    pub fn group(&self, kind: &str, name: &str) -> Option<&Group> {
        self.items.iter().find_map(|item| match item {
            Item::Group(group) if group.kind == kind && group.name() == Some(name) => Some(group),
            _ => None,
        })
    }

    pub fn group_mut(&mut self, kind: &str, name: &str) -> Option<&mut Group> {
        self.items.iter_mut().find_map(|item| match item {
            Item::Group(group) if group.kind == kind && group.name() == Some(name) => Some(group),
            _ => None,
        })
    }

    pub fn groups_mut<'a>(&'a mut self, kind: &'a str) -> impl Iterator<Item = &'a mut Group> + 'a {
        self.items.iter_mut().filter_map(move |item| match item {
            Item::Group(group) if group.kind == kind => Some(group),
            _ => None,
        })
    }

    pub fn push_simple(&mut self, name: &str, value: Value) {
        self.items.push(Item::Simple {
            name: name.to_string(),
            value,
        });
    }

    pub fn push_complex(&mut self, name: &str, args: Vec<Value>) {
        self.items.push(Item::Complex {
            name: name.to_string(),
            args,
        });
    }

    pub fn push_group(&mut self, group: Group) {
        self.items.push(Item::Group(group));
    }

    pub fn push_comment(&mut self, text: &str) {
        self.items.push(Item::Comment(text.to_string()));
    }
}

pub fn read_file(path: &Path) -> Result<String> {
    let raw = std::fs::read(path).with_context(|| format!("reading {}", path.display()))?;
    let bytes = if raw.starts_with(&[0x1f, 0x8b]) {
        let mut plain = Vec::new();
        MultiGzDecoder::new(&raw[..])
            .read_to_end(&mut plain)
            .with_context(|| format!("unpacking {}", path.display()))?;
        plain
    } else {
        raw
    };
    String::from_utf8(bytes).with_context(|| format!("{} is not UTF-8 text", path.display()))
}

pub fn parse(text: &str, file: &str) -> Result<Group> {
    run(text, file, false)
}

/// The library group up to its first `cell`; nothing after that point is read.
pub fn parse_header(text: &str, file: &str) -> Result<Group> {
    run(text, file, true)
}

fn run(text: &str, file: &str, header: bool) -> Result<Group> {
    match library(text, header) {
        Ok((_, mut group)) => {
            let ends: Vec<usize> = text.bytes().enumerate().filter(|&(_, b)| b == b'\n').map(|(at, _)| at).collect();
            number_lines(&mut group, text.len(), &ends);
            Ok(group)
        }
        Err(nom::Err::Error(error) | nom::Err::Failure(error)) => Err(error.report(text, file)),
        Err(nom::Err::Incomplete(_)) => bail!("{file}: input ended early"),
    }
}

/// A group's head is read with the bytes left after it in `line`; this makes that a line number,
/// from the offsets of the text's line ends.
fn number_lines(group: &mut Group, length: usize, ends: &[usize]) {
    group.line = 1 + ends.partition_point(|&end| end < length.saturating_sub(group.line));
    for item in &mut group.items {
        if let Item::Group(inner) = item {
            number_lines(inner, length, ends);
        }
    }
}

// Parse errors

#[derive(Debug)]
struct SyntaxError<'a> {
    at: &'a str,
    message: String,
}

impl<'a> ParseError<&'a str> for SyntaxError<'a> {
    fn from_error_kind(input: &'a str, _kind: ErrorKind) -> Self {
        SyntaxError {
            at: input,
            message: "unexpected text".to_string(),
        }
    }

    fn append(_input: &'a str, _kind: ErrorKind, other: Self) -> Self {
        other
    }
}

impl SyntaxError<'_> {
    fn report(&self, text: &str, file: &str) -> anyhow::Error {
        let offset = text.len() - self.at.len();
        let line = text.as_bytes()[..offset]
            .iter()
            .filter(|&&b| b == b'\n')
            .count()
            + 1;
        let found = match self.at.lines().next().map(str::trim_end) {
            None => "end of file".to_string(),
            Some("") => "end of line".to_string(),
            Some(shown) if shown.chars().count() > 60 => {
                format!("`{}...`", shown.chars().take(60).collect::<String>())
            }
            Some(shown) => format!("`{shown}`"),
        };
        anyhow!("{file}:{line}: {}, found {found}", self.message)
    }
}

type Parsed<'a, T> = IResult<&'a str, T, SyntaxError<'a>>;

fn fail<'a, T>(at: &'a str, message: impl Into<String>) -> Parsed<'a, T> {
    Err(nom::Err::Failure(SyntaxError {
        at,
        message: message.into(),
    }))
}

/// Turns a soft miss into a hard error with its own message; hard errors pass unchanged.
fn expect<'a, T>(result: Parsed<'a, T>, at: &'a str, message: &str) -> Parsed<'a, T> {
    match result {
        Err(nom::Err::Error(_)) => fail(at, message),
        other => other,
    }
}

// Blanks and comments

fn skip(input: &str, newlines: bool, comments: bool) -> Parsed<'_, ()> {
    let bytes = input.as_bytes();
    let mut i = 0;
    loop {
        match bytes.get(i) {
            Some(b' ' | b'\t' | b'\r') => i += 1,
            Some(b'\n') if newlines => i += 1,
            Some(b'\\') => {
                let mut j = i + 1;
                while matches!(bytes.get(j), Some(b' ' | b'\t' | b'\r')) {
                    j += 1;
                }
                if bytes.get(j) != Some(&b'\n') {
                    break;
                }
                i = j + 1;
            }
            Some(b'/') if comments => match bytes.get(i + 1) {
                Some(b'*') => match input[i + 2..].find("*/") {
                    Some(end) => i += 2 + end + 2,
                    None => return fail(&input[i..], "unterminated comment"),
                },
                Some(b'/') if newlines => {
                    i = input[i..].find('\n').map_or(bytes.len(), |end| i + end);
                }
                _ => break,
            },
            _ => break,
        }
    }
    Ok((&input[i..], ()))
}

fn space(input: &str) -> Parsed<'_, ()> {
    skip(input, true, true)
}

fn inline_space(input: &str) -> Parsed<'_, ()> {
    skip(input, false, true)
}

// Tokens

fn identifier(input: &str) -> Parsed<'_, &str> {
    recognize(pair(
        satisfy(|c| c.is_ascii_alphabetic() || c == '_'),
        take_while(|c: char| c.is_ascii_alphanumeric() || c == '_'),
    ))(input)
}

fn quoted(input: &str) -> Parsed<'_, &str> {
    let (body, _) = char('"')(input)?;
    match body.find('"') {
        Some(end) => Ok((&body[end + 1..], &body[..end])),
        None => fail(input, "unterminated string"),
    }
}

fn bare_length(input: &str, stop: impl Fn(u8) -> bool) -> usize {
    let bytes = input.as_bytes();
    let mut i = 0;
    while i < bytes.len() {
        let b = bytes[i];
        if stop(b) || (b == b'/' && matches!(bytes.get(i + 1), Some(b'*' | b'/'))) {
            break;
        }
        i += 1;
    }
    i
}

fn bare_arg(input: &str) -> Parsed<'_, &str> {
    let length = bare_length(input, |b| {
        matches!(
            b,
            b' ' | b'\t' | b'\r' | b'\n' | b'"' | b',' | b';' | b'(' | b')' | b'{' | b'}' | b'\\'
        )
    });
    if length == 0 {
        return Err(nom::Err::Error(SyntaxError::from_error_kind(
            input,
            ErrorKind::TakeWhile1,
        )));
    }
    Ok((&input[length..], &input[..length]))
}

/// A bare simple value runs to the end of its line, so expressions keep their spaces.
fn bare_line(input: &str) -> Parsed<'_, &str> {
    let length = bare_length(input, |b| {
        matches!(b, b'\n' | b'"' | b';' | b'{' | b'}' | b'\\')
    });
    let text = input[..length].trim_end();
    if text.is_empty() {
        return Err(nom::Err::Error(SyntaxError::from_error_kind(
            input,
            ErrorKind::TakeWhile1,
        )));
    }
    Ok((&input[text.len()..], text))
}

fn argument(input: &str) -> Parsed<'_, Value> {
    alt((map(quoted, str), map(bare_arg, word)))(input)
}

fn simple_value(input: &str) -> Parsed<'_, Value> {
    alt((map(quoted, str), map(bare_line, word)))(input)
}

fn arguments(input: &str) -> Parsed<'_, Vec<Value>> {
    let (rest, _) = char('(')(input)?;
    let (mut rest, _) = space(rest)?;
    let mut values = Vec::new();
    if let Some(rest) = rest.strip_prefix(')') {
        return Ok((rest, values));
    }
    loop {
        let (after, value) = expect(argument(rest), rest, "expected a value")?;
        values.push(value);
        let (after, _) = space(after)?;
        if let Some(after) = after.strip_prefix(')') {
            return Ok((after, values));
        }
        let Some(after) = after.strip_prefix(',') else {
            return fail(after, "expected `,` or `)`");
        };
        rest = space(after)?.0;
    }
}

// Items and groups

fn library(text: &str, header: bool) -> Parsed<'_, Group> {
    let (start, _) = space(text)?;
    if start.is_empty() {
        return fail(start, "expected a library group");
    }
    let (rest, item) = attribute_or_group(start, header)?;
    let Item::Group(library) = item else {
        return fail(start, "expected a library group");
    };
    if header {
        return Ok((rest, library));
    }
    let (rest, _) = space(rest)?;
    if !rest.is_empty() {
        return fail(rest, "unexpected text after the library group");
    }
    Ok((rest, library))
}

fn attribute_or_group(input: &str, stop_at_cell: bool) -> Parsed<'_, Item> {
    let (rest, name) = expect(
        identifier(input),
        input,
        "expected an attribute or group name",
    )?;
    let (rest, _) = inline_space(rest)?;

    // simple attribute
    if let Some(rest) = rest.strip_prefix(':') {
        let (rest, _) = space(rest)?;
        let message = format!("expected a value for `{name}`");
        let (rest, value) = expect(simple_value(rest), rest, &message)?;
        let item = Item::Simple {
            name: name.to_string(),
            value,
        };

        // Accept a line end in place of `;`, which some Liberty writers leave out.
        let (rest, _) = inline_space(rest)?;
        return match rest.as_bytes().first() {
            Some(b';') => Ok((&rest[1..], item)),
            None | Some(b'\n' | b'}') => Ok((rest, item)),
            Some(b'/') if rest.starts_with("//") => Ok((rest, item)),
            _ => fail(rest, format!("expected `;` after the value of `{name}`")),
        };
    }

    if !rest.starts_with('(') {
        return fail(rest, format!("expected `:` or `(` after `{name}`"));
    }
    let (rest, args) = arguments(rest)?;
    let (after, _) = space(rest)?;

    // group
    if let Some(body) = after.strip_prefix('{') {
        let (rest, items) = group_items(body, input, stop_at_cell)?;
        let group = Group {
            kind: name.to_string(),
            names: args,
            items,
            line: input.len(),
        };
        return Ok((rest, Item::Group(group)));
    }

    // complex attribute, `;` optional
    let rest = after.strip_prefix(';').unwrap_or(rest);
    Ok((
        rest,
        Item::Complex {
            name: name.to_string(),
            args,
        },
    ))
}

fn group_items<'a>(input: &'a str, head: &'a str, stop_at_cell: bool) -> Parsed<'a, Vec<Item>> {
    let mut items = Vec::new();
    let mut rest = input;
    loop {
        rest = skip(rest, true, false)?.0;
        if let Some(after) = rest.strip_prefix('}') {
            return Ok((after, items));
        }
        if rest.is_empty() {
            return fail(head, "group not closed before the end of the file");
        }

        // comments between items
        if let Some(body) = rest.strip_prefix("/*") {
            let Some(end) = body.find("*/") else {
                return fail(rest, "unterminated comment");
            };
            items.push(Item::Comment(body[..end].trim().to_string()));
            rest = &body[end + 2..];
            continue;
        }
        if let Some(body) = rest.strip_prefix("//") {
            let end = body.find('\n').unwrap_or(body.len());
            items.push(Item::Comment(body[..end].trim().to_string()));
            rest = &body[end..];
            continue;
        }

        if stop_at_cell && opens_cell(rest)? {
            return Ok((rest, items));
        }
        let (after, item) = attribute_or_group(rest, false)?;
        items.push(item);
        rest = after;
    }
}

fn opens_cell(input: &str) -> Result<bool, nom::Err<SyntaxError<'_>>> {
    match identifier(input) {
        Ok((rest, "cell")) => Ok(inline_space(rest)?.0.starts_with('(')),
        _ => Ok(false),
    }
}

// Writer

pub fn write(group: &Group) -> String {
    let mut out = String::new();
    write_group(&mut out, group, 0);
    out
}

fn write_group(out: &mut String, group: &Group, depth: usize) {
    let indent = "  ".repeat(depth);
    let _ = write!(out, "{indent}{} (", group.kind);
    write_values(out, &group.names, ", ");
    out.push_str(") {\n");
    for item in &group.items {
        write_item(out, item, depth + 1);
    }
    let _ = writeln!(out, "{indent}}}");
}

fn write_item(out: &mut String, item: &Item, depth: usize) {
    let indent = "  ".repeat(depth);
    match item {
        Item::Simple { name, value } => {
            let _ = write!(out, "{indent}{name} : ");
            write_value(out, value);
            out.push_str(" ;\n");
        }
        Item::Complex { name, args } => {
            let _ = write!(out, "{indent}{name} (");
            // one table row per line, indented by two spaces only to keep large cells small
            if name == "values" && args.len() > 1 {
                write_values(out, args, ", \\\n  ");
            } else {
                write_values(out, args, ", ");
            }
            out.push_str(");\n");
        }
        Item::Group(group) => write_group(out, group, depth),
        Item::Comment(text) => {
            // An inner `*/` would end the comment early.
            let _ = writeln!(out, "{indent}/* {} */", text.replace("*/", "* /"));
        }
    }
}

fn write_values(out: &mut String, values: &[Value], separator: &str) {
    for (i, value) in values.iter().enumerate() {
        if i > 0 {
            out.push_str(separator);
        }
        write_value(out, value);
    }
}

fn write_value(out: &mut String, value: &Value) {
    match value {
        Value::Str(text) => {
            out.push('"');
            out.push_str(text);
            out.push('"');
        }
        Value::Word(text) => out.push_str(text),
    }
}

/// A Liberty unit such as 1ns or 1ff, in seconds or farads.
pub fn unit(text: &str) -> Result<f64> {
    let text = text.trim().to_ascii_lowercase();
    let split = text.find(|c: char| c.is_ascii_alphabetic()).ok_or_else(|| anyhow!("no unit in {text:?}"))?;
    let (scale, name) = text.split_at(split);
    let scale: f64 = if scale.is_empty() { 1.0 } else { scale.parse()? };
    let factor = match name {
        "s" => 1.0,
        "ns" => 1e-9,
        "ps" => 1e-12,
        "pf" => 1e-12,
        "ff" => 1e-15,
        "nf" => 1e-9,
        other => bail!("unknown unit {other:?}"),
    };
    Ok(scale * factor)
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::PathBuf;

    // kit files
    fn kit_root() -> PathBuf {
        PathBuf::from(std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".to_string()))
    }

    fn hd_lib(corner: &str) -> PathBuf {
        kit_root().join(format!(
            "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{corner}.lib"
        ))
    }

    fn hdll_lib(corner: &str) -> PathBuf {
        kit_root().join(format!(
            "sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__{corner}.lib.gz"
        ))
    }

    fn read_header(path: &Path) -> Group {
        let text = read_file(path).unwrap();
        parse_header(&text, &path.display().to_string()).unwrap()
    }

    fn read_whole(path: &Path) -> Group {
        let text = read_file(path).unwrap();
        parse(&text, &path.display().to_string()).unwrap()
    }

    fn number(group: &Group, name: &str) -> f64 {
        group
            .simple(name)
            .unwrap_or_else(|| panic!("no {name}"))
            .as_f64()
            .unwrap()
    }

    fn error_of(text: &str) -> String {
        let error = parse(text, "broken.lib").expect_err("garbled text parsed");
        format!("{error:#}")
    }

    fn small_library() -> Group {
        let mut library = Group::new("library", &["fogline_tt_025C_1v80"]);
        library.push_comment("Units");
        library.push_simple("delay_model", str("table_lookup"));
        library.push_simple("time_unit", str("1ns"));
        library.push_complex(
            "capacitive_load_unit",
            vec![word("1.0000000000"), str("pf")],
        );
        library.push_simple("nom_voltage", word("1.8000000000"));
        library.push_simple("default_wire_load_mode", word("top"));
        library.push_complex(
            "define",
            vec![word("sim_opt"), word("timing"), word("string")],
        );

        let mut conditions = Group::new("operating_conditions", &["tt_025C_1v80"]);
        conditions.push_simple("voltage", word("1.8000000000"));
        conditions.push_simple("temperature", word("25.000000000"));
        library.push_group(conditions);

        let mut template = Group::new("lu_table_template", &["del_2_3"]);
        template.push_simple("variable_1", str("input_net_transition"));
        template.push_simple("variable_2", str("total_output_net_capacitance"));
        template.push_complex("index_1", vec![str("1, 2")]);
        template.push_complex("index_2", vec![str("1, 2, 3")]);
        library.push_group(template);

        let mut cell = Group::new("cell", &["sky130_fd_sc_hd__a21oi_2"]);
        cell.push_simple("area", word("8.7584000000"));
        let mut input = Group {
            kind: "pin".to_string(),
            names: vec![word("A1")],
            items: Vec::new(),
            line: 0,
        };
        input.push_simple("direction", str("input"));
        input.push_simple("capacitance", word("0.0046000000"));
        cell.push_group(input);

        let mut output = Group::new("pin", &["Y"]);
        output.push_simple("direction", str("output"));
        output.push_simple("function", str("(!A1&!B1) | (!A2&!B1)"));
        let mut timing = Group::new("timing", &[]);
        timing.push_simple("related_pin", str("A1"));
        timing.push_simple("timing_sense", str("negative_unate"));
        timing.push_comment("measured at 50 % of the supply");
        let mut rise = Group::new("cell_rise", &["del_2_3"]);
        rise.push_complex("index_1", vec![str("0.0100000000, 0.1000000000")]);
        rise.push_complex(
            "index_2",
            vec![str("0.0005000000, 0.0100000000, 0.1000000000")],
        );
        rise.push_complex(
            "values",
            vec![
                str("0.0512000000, 0.1020000000, -0.6000000000"),
                str("0.0800000000, 0.1300000000, 6.4e-01"),
            ],
        );
        timing.push_group(rise);
        output.push_group(timing);
        cell.push_group(output);
        library.push_group(cell);
        library
    }

    #[test]
    fn small_library_round_trip() {
        let library = small_library();
        let text = write(&library);
        assert_eq!(parse(&text, "small.lib").unwrap(), library);
        assert_eq!(write(&parse(&text, "small.lib").unwrap()), text);

        assert!(text.starts_with("library (\"fogline_tt_025C_1v80\") {\n  /* Units */\n"));
        assert!(text.contains("\n  delay_model : \"table_lookup\" ;\n"));
        assert!(text.contains("\n  nom_voltage : 1.8000000000 ;\n"));
        assert!(text.contains("\n  capacitive_load_unit (1.0000000000, \"pf\");\n"));
        assert!(text.contains("\n    pin (A1) {\n"));
        assert!(text.contains("\n      timing () {\n"));
        assert!(text.contains(concat!(
            "\n          values (\"0.0512000000, 0.1020000000, -0.6000000000\", \\\n",
            "  \"0.0800000000, 0.1300000000, 6.4e-01\");\n",
        )));
        assert!(text.ends_with("    }\n  }\n}\n"));
    }

    #[test]
    fn accessors() {
        let library = small_library();
        assert_eq!(library.name(), Some("fogline_tt_025C_1v80"));
        assert_eq!(library.simple("time_unit"), Some(&str("1ns")));
        assert_eq!(library.simple("slew_derate_from_library"), None);
        assert_eq!(
            library.complex("capacitive_load_unit").unwrap()[0]
                .as_f64()
                .unwrap(),
            1.0
        );
        assert_eq!(library.groups("cell").count(), 1);
        let cell = library.group("cell", "sky130_fd_sc_hd__a21oi_2").unwrap();
        assert!(library.group("cell", "sky130_fd_sc_hd__nokit_1").is_none());
        assert_eq!(
            cell.group("pin", "A1")
                .unwrap()
                .simple("capacitance")
                .unwrap()
                .as_f64()
                .unwrap(),
            0.0046
        );
        let rise = cell
            .group("pin", "Y")
            .unwrap()
            .groups("timing")
            .next()
            .unwrap()
            .groups("cell_rise")
            .next()
            .unwrap();
        let rows: Vec<Vec<f64>> = rise
            .complex("values")
            .unwrap()
            .iter()
            .map(|row| row.list().unwrap())
            .collect();
        assert_eq!(
            rows,
            vec![vec![0.0512, 0.102, -0.6], vec![0.08, 0.13, 0.64]]
        );
    }

    #[test]
    fn loose_syntax() {
        let text = concat!(
            "/* before the library */\n",
            "library (demo) {\n",
            "  time_unit : 1ns\n",
            "  revision : -1.5e-3 ;\n",
            "  simulation:true;\n",
            "  define(def_sim_opt,library,string)\n",
            "  capacitive_load_unit ( 1 , \"pf\" ) ;\n",
            "  // kept as a comment\n",
            "  cell ( \"and2\" ) /* between tokens */ {\n",
            "    area : /* inline */ 3.5;\n",
            "    pin (A) { direction : input }\n",
            "    pin (X)\n",
            "    {\n",
            "      function : \"A&B\";\n",
            "      when : \"!A1&A2\";\n",
            "      timing () {\n",
            "        values(\"1, 2\", \\\n",
            "               \"3, 4\");\n",
            "        index_1 (\"1, \\\n",
            "          2\");\n",
            "      }\n",
            "    }\n",
            "  }\n",
            "}\n",
        );
        let library = parse(text, "demo.lib").unwrap();
        assert_eq!(library.kind, "library");
        assert_eq!(library.names, vec![word("demo")]);
        assert_eq!(library.simple("time_unit"), Some(&word("1ns")));
        assert_eq!(
            library.simple("revision").unwrap().as_f64().unwrap(),
            -1.5e-3
        );
        assert_eq!(library.simple("simulation"), Some(&word("true")));
        assert_eq!(
            library.complex("define"),
            Some(&vec![word("def_sim_opt"), word("library"), word("string")])
        );
        assert_eq!(
            library.complex("capacitive_load_unit"),
            Some(&vec![word("1"), str("pf")])
        );
        assert!(
            library
                .items
                .contains(&Item::Comment("kept as a comment".to_string()))
        );

        let cell = library.group("cell", "and2").unwrap();
        assert_eq!(cell.simple("area"), Some(&word("3.5")));
        assert_eq!(
            cell.group("pin", "A").unwrap().simple("direction"),
            Some(&word("input"))
        );
        let output = cell.group("pin", "X").unwrap();
        assert_eq!(output.simple("function"), Some(&str("A&B")));
        assert_eq!(output.simple("when"), Some(&str("!A1&A2")));
        let timing = output.groups("timing").next().unwrap();
        assert!(timing.names.is_empty());
        assert_eq!(
            timing.complex("values"),
            Some(&vec![str("1, 2"), str("3, 4")])
        );
        assert_eq!(
            timing.complex("index_1").unwrap()[0].list().unwrap(),
            vec![1.0, 2.0]
        );

        let again = parse(&write(&library), "demo.lib").unwrap();
        assert_eq!(again, library);
    }

    #[test]
    fn crlf_line_ends() {
        let text = "library (x) {\r\n  time_unit : 1ns\r\n  values (\"1, 2\", \\\r\n    \"3, 4\")\r\n}\r\n";
        let library = parse(text, "crlf.lib").unwrap();
        assert_eq!(library.simple("time_unit"), Some(&word("1ns")));
        assert_eq!(
            library.complex("values"),
            Some(&vec![str("1, 2"), str("3, 4")])
        );
    }

    #[test]
    fn value_list() {
        assert_eq!(str("0.1, 0.2,0.3").list().unwrap(), vec![0.1, 0.2, 0.3]);
        assert_eq!(word("-1.5e-3").list().unwrap(), vec![-1.5e-3]);
        assert_eq!(str("").list().unwrap(), Vec::<f64>::new());
        let error = str("0.1, x").list().unwrap_err().to_string();
        assert!(error.contains("`x`"), "{error}");
        assert!(str("0.1, ").list().is_err());
        assert!(word("1ns").as_f64().is_err());
        assert_eq!(str(" 25.000000000 ").as_f64().unwrap(), 25.0);
    }

    // garbled input
    #[test]
    fn unclosed_group() {
        let error = error_of("library (x) {\n  cell (a) {\n    area : 1;\n  }\n");
        assert!(
            error.starts_with("broken.lib:1: group not closed"),
            "{error}"
        );
        assert!(error.contains("`library (x) {`"), "{error}");
        let error = error_of("library (x) {\n  cell (a) {\n    area : 1;\n");
        assert!(
            error.starts_with("broken.lib:2: group not closed"),
            "{error}"
        );
    }

    #[test]
    fn missing_colon_or_parenthesis() {
        let error = error_of("library (x) {\n  area 1.0;\n}\n");
        assert!(
            error.starts_with("broken.lib:2: expected `:` or `(` after `area`"),
            "{error}"
        );
        assert!(error.contains("found `1.0;`"), "{error}");
        let error = error_of("library (x) {\n  area : 1;\n  pin A) {\n  }\n}\n");
        assert!(
            error.starts_with("broken.lib:3: expected `:` or `(` after `pin`"),
            "{error}"
        );
        let error = error_of("library (x) {\n  index_1 (\"1, 2\" \"3\");\n}\n");
        assert!(
            error.starts_with("broken.lib:2: expected `,` or `)`"),
            "{error}"
        );
        let error = error_of("library x {\n}\n");
        assert!(
            error.starts_with("broken.lib:1: expected `:` or `(` after `library`"),
            "{error}"
        );
    }

    #[test]
    fn stray_brace() {
        let error = error_of("library (x) {\n  cell (a) {\n  }\n  }\n  area : 1;\n}\n");
        assert!(
            error.starts_with("broken.lib:5: unexpected text after the library group"),
            "{error}"
        );
        let error = error_of("library (x) {\n}\n}\n");
        assert!(
            error.starts_with("broken.lib:3: unexpected text after the library group"),
            "{error}"
        );
        assert!(error.ends_with("found `}`"), "{error}");
    }

    #[test]
    fn unterminated_string() {
        let error = error_of("library (x) {\n  area : 1;\n  function : \"A&B;\n}\n");
        assert!(
            error.starts_with("broken.lib:3: unterminated string"),
            "{error}"
        );
        assert!(error.contains("found `\"A&B;`"), "{error}");
        let error = error_of("library (x) {\n  /* open\n}\n");
        assert!(
            error.starts_with("broken.lib:2: unterminated comment"),
            "{error}"
        );
    }

    #[test]
    fn empty_or_misplaced_input() {
        let error = error_of("");
        assert_eq!(
            error,
            "broken.lib:1: expected a library group, found end of file"
        );
        assert!(
            error_of("\n  /* nothing */\n").starts_with("broken.lib:3: expected a library group")
        );
        assert!(
            error_of("time_unit : 1ns;\n").starts_with("broken.lib:1: expected a library group")
        );
        let error = error_of("library (x) {\n  area : ;\n}\n");
        assert!(
            error.starts_with("broken.lib:2: expected a value for `area`"),
            "{error}"
        );
        let error = error_of("library (x) {\n  area : 1 2 \"x\";\n}\n");
        assert!(
            error.starts_with("broken.lib:2: expected `;` after the value of `area`"),
            "{error}"
        );
    }

    #[test]
    fn header_stops_at_first_cell() {
        let text =
            "library (x) {\n  nom_voltage : 1.8;\n  cell (a) {\n    area : \n  garbage {{{\n";
        let header = parse_header(text, "head.lib").unwrap();
        assert_eq!(header.simple("nom_voltage"), Some(&word("1.8")));
        assert_eq!(header.items.len(), 1);
        assert!(parse(text, "head.lib").is_err());

        let error = parse_header(
            "library (x) {\n  nom_voltage 1.8;\n  cell (a) {\n",
            "head.lib",
        )
        .unwrap_err()
        .to_string();
        assert!(
            error.starts_with("head.lib:2: expected `:` or `(`"),
            "{error}"
        );

        let no_cells = "library (x) {\n  nom_voltage : 1.8;\n}\n";
        assert_eq!(
            parse_header(no_cells, "head.lib").unwrap(),
            parse(no_cells, "head.lib").unwrap()
        );
    }

    fn check_header(header: &Group, name: &str, slew_derate: f64) {
        assert_eq!(header.name(), Some(name));
        assert_eq!(number(header, "slew_derate_from_library"), slew_derate);
        for edge in ["rise", "fall"] {
            assert_eq!(number(header, &format!("input_threshold_pct_{edge}")), 50.0);
            assert_eq!(
                number(header, &format!("output_threshold_pct_{edge}")),
                50.0
            );
            assert_eq!(
                number(header, &format!("slew_lower_threshold_pct_{edge}")),
                20.0
            );
            assert_eq!(
                number(header, &format!("slew_upper_threshold_pct_{edge}")),
                80.0
            );
        }
        assert_eq!(number(header, "nom_voltage"), 1.8);
        let conditions = header
            .group("operating_conditions", "tt_025C_1v80")
            .unwrap();
        assert_eq!(number(conditions, "voltage"), 1.8);
        assert_eq!(number(conditions, "temperature"), 25.0);
        assert_eq!(header.simple("time_unit"), Some(&str("1ns")));
        assert_eq!(
            header.complex("capacitive_load_unit"),
            Some(&vec![word("1.0000000000"), str("pf")])
        );
        assert_eq!(header.groups("cell").count(), 0);
        assert!(
            matches!(header.items.last(), Some(Item::Simple { name, .. }) if name == "switching_power_split_model")
        );
    }

    #[test]
    fn hd_header() {
        let header = read_header(&hd_lib("tt_025C_1v80"));
        check_header(&header, "sky130_fd_sc_hd__tt_025C_1v80", 1.0);
        let waveform = header.groups("normalized_driver_waveform").next().unwrap();
        assert_eq!(waveform.name(), Some("driver_waveform_template"));
        assert_eq!(waveform.complex("values").unwrap().len(), 8);
        assert_eq!(
            waveform.complex("values").unwrap()[7].list().unwrap(),
            vec![0.0, 1.25, 2.5]
        );
        assert!(
            header
                .items
                .contains(&Item::Comment("Wire load tables".to_string()))
        );
    }

    #[test]
    fn hdll_header() {
        let header = read_header(&hdll_lib("tt_025C_1v80"));
        check_header(&header, "sky130_fd_sc_hdll__tt_025C_1v80", 0.75);
        assert_eq!(header.groups("normalized_driver_waveform").count(), 0);
        assert_eq!(header.simple("driver_model"), Some(&str("snps_predriver")));
    }

    fn check_a21oi(library: &Group, prefix: &str, cells: usize) {
        assert_eq!(library.groups("cell").count(), cells);
        let cell = library.group("cell", &format!("{prefix}a21oi_2")).unwrap();
        let output = cell.group("pin", "Y").unwrap();
        assert_eq!(
            output.simple("function"),
            Some(&str("(!A1&!B1) | (!A2&!B1)"))
        );
        assert_eq!(output.simple("direction"), Some(&str("output")));
        let leakage = cell.groups("leakage_power").next().unwrap();
        assert_eq!(leakage.simple("when"), Some(&str("!A1&!A2&B1")));
    }

    #[test]
    fn hd_tt_whole() {
        let library = read_whole(&hd_lib("tt_025C_1v80"));
        check_a21oi(&library, "sky130_fd_sc_hd__", 428);
    }

    #[test]
    fn hdll_tt_whole() {
        let library = read_whole(&hdll_lib("tt_025C_1v80"));
        check_a21oi(&library, "sky130_fd_sc_hdll__", 324);
    }

    #[test]
    fn hd_ss_whole() {
        let library = read_whole(&hd_lib("ss_n40C_1v44"));
        assert_eq!(library.name(), Some("sky130_fd_sc_hd__ss_n40C_1v44"));
        assert_eq!(library.groups("cell").count(), 428);
    }

    #[test]
    fn hd_ff_whole() {
        let library = read_whole(&hd_lib("ff_100C_1v95"));
        assert_eq!(library.name(), Some("sky130_fd_sc_hd__ff_100C_1v95"));
        assert_eq!(library.groups("cell").count(), 428);
    }

    #[test]
    fn hdll_ss_whole() {
        let library = read_whole(&hdll_lib("ss_n40C_1v44"));
        assert_eq!(library.name(), Some("sky130_fd_sc_hdll__ss_n40C_1v44"));
        assert_eq!(library.groups("cell").count(), 324);
    }

    #[test]
    fn hdll_ff_whole() {
        let library = read_whole(&hdll_lib("ff_100C_1v95"));
        assert_eq!(library.name(), Some("sky130_fd_sc_hdll__ff_100C_1v95"));
        assert_eq!(library.groups("cell").count(), 324);
    }

    #[test]
    fn missing_file_is_named() {
        let error = read_file(Path::new("/nonexistent/nokit.lib"))
            .unwrap_err()
            .to_string();
        assert!(error.contains("/nonexistent/nokit.lib"), "{error}");
    }

    #[test]
    fn groups_know_their_line_and_numbers_must_be_finite() {
        let text = "/* first */\nlibrary (x) {\n  cell (a) {\n    pin (A) { capacitance : 1 ; }\n  }\n\n  cell (b) {\n  }\n}\n";
        let library = parse(text, "lines.lib").unwrap();
        assert_eq!(library.line, 2);
        assert_eq!(library.group("cell", "a").unwrap().line, 3);
        assert_eq!(library.group("cell", "a").unwrap().group("pin", "A").unwrap().line, 4);
        assert_eq!(library.group("cell", "b").unwrap().line, 7);
        for bad in ["NaN", "nan", "inf", "-inf", "abc", ""] {
            assert!(word(bad).as_f64().is_err(), "{bad}");
            assert!(str(&format!("1, {bad}, 2")).list().is_err(), "{bad}");
        }
        assert_eq!(str("1, -2.5e-3").list().unwrap(), vec![1.0, -2.5e-3]);
        assert_eq!(word("0.0001").as_f64().unwrap(), 0.0001);
    }
}
