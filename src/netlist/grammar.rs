use std::collections::HashSet;
use std::path::Path;

use anyhow::{Context, Result, anyhow, bail};
use nom::IResult;
use nom::branch::alt;
use nom::bytes::complete::{tag_no_case, take_till, take_till1, take_while, take_while1};
use nom::character::complete::{char, digit0, digit1, one_of};
use nom::combinator::{all_consuming, map, opt, recognize, value};
use nom::multi::many0;
use nom::sequence::{delimited, pair, preceded, terminated, tuple};

use super::{Device, Element, MOS_PARAMS, Subckt, has_prefix, is_kit_diode, is_kit_resistor, kind_of, mos_model};

// Numbers

fn si_scale(input: &str) -> IResult<&str, i32> {
    alt((
        value(6, tag_no_case("meg")),
        value(-15, tag_no_case("f")),
        value(-12, tag_no_case("p")),
        value(-9, tag_no_case("n")),
        value(-6, tag_no_case("u")),
        value(-3, tag_no_case("m")),
        value(3, tag_no_case("k")),
        value(9, tag_no_case("g")),
        value(12, tag_no_case("t")),
    ))(input)
}

type Decimal<'a> = (
    Option<char>,
    &'a str,
    Option<&'a str>,
    Option<&'a str>,
    Option<i32>,
);

fn decimal(input: &str) -> IResult<&str, Decimal<'_>> {
    tuple((
        opt(one_of("+-")),
        digit0,
        opt(preceded(char('.'), digit0)),
        opt(preceded(
            one_of("eE"),
            recognize(pair(opt(one_of("+-")), digit1)),
        )),
        opt(si_scale),
    ))(input)
}

/// Reads a SPICE number such as `650000u`, `1e+06u`, `2meg` or `{0.65}`.
///
/// The suffix is folded into the decimal exponent before conversion, so
/// `650000u` gives exactly the f64 nearest 0.65, the same as `0.65`.
pub(crate) fn number(text: &str) -> Option<f64> {
    let text = match text.strip_prefix('{') {
        Some(inner) => inner.strip_suffix('}')?.trim(),
        None => text,
    };
    let (_, (sign, whole, fraction, exponent, scale)) = all_consuming(decimal)(text).ok()?;
    let fraction = fraction.unwrap_or("");
    if whole.is_empty() && fraction.is_empty() {
        return None;
    }

    let exponent = match exponent {
        Some(digits) => digits.parse::<i32>().ok()?,
        None => 0,
    };
    let exponent = exponent.checked_add(scale.unwrap_or(0))?;
    let literal = format!(
        "{}{}.{}e{}",
        sign.map_or(String::new(), String::from),
        if whole.is_empty() { "0" } else { whole },
        if fraction.is_empty() { "0" } else { fraction },
        exponent
    );
    literal
        .parse::<f64>()
        .ok()
        .filter(|value| value.is_finite())
}

// Tokens

#[derive(Debug, Clone, Copy, PartialEq)]
enum Item<'a> {
    Word(&'a str),
    Param(&'a str, &'a str),
}

#[derive(Debug, Clone, Copy)]
struct Token<'a> {
    item: Item<'a>,
    line: usize,
}

impl<'a> Token<'a> {
    fn text(&self) -> &'a str {
        match self.item {
            Item::Word(word) => word,
            Item::Param(key, _) => key,
        }
    }
}

fn is_blank(c: char) -> bool {
    c == ' ' || c == '\t' || c == '\r'
}

fn blank(input: &str) -> IResult<&str, &str> {
    take_while(is_blank)(input)
}

fn param(input: &str) -> IResult<&str, Item<'_>> {
    let key = take_while1(|c: char| c.is_ascii_alphanumeric() || c == '_');
    let braced = recognize(delimited(char('{'), take_till(|c| c == '}'), char('}')));
    let plain = take_till1(|c| is_blank(c) || c == '=');
    map(
        tuple((key, blank, char('='), blank, alt((braced, plain)))),
        |(key, _, _, _, value)| Item::Param(key, value),
    )(input)
}

fn word(input: &str) -> IResult<&str, Item<'_>> {
    map(take_till1(|c| is_blank(c) || c == '='), Item::Word)(input)
}

fn items(input: &str) -> IResult<&str, Vec<Item<'_>>> {
    all_consuming(terminated(
        many0(preceded(blank, alt((param, word)))),
        blank,
    ))(input)
}

/// Cuts a `$` comment. As in ngspice, `$` opens a comment only at the start
/// of a word, so a node name may still hold one.
/// A line as ngspice reads it: cut at `;` and `//` wherever they stand, and at a `$` that starts
/// the line or follows a blank.
fn strip_comment(line: &str) -> &str {
    let line = line.find(';').map_or(line, |at| &line[..at]);
    let line = line.find("//").map_or(line, |at| &line[..at]);
    let bytes = line.as_bytes();
    let mut from = 0;
    while let Some(found) = line[from..].find('$') {
        let at = from + found;
        if at == 0 || bytes[at - 1] == b' ' || bytes[at - 1] == b'\t' {
            return &line[..at];
        }
        from = at + 1;
    }
    line
}

fn starts_with_keyword(line: &str, keyword: &str) -> bool {
    has_prefix(line, keyword)
        && line[keyword.len()..]
            .chars()
            .next()
            .is_none_or(char::is_whitespace)
}

// Reader

struct Reader<'a> {
    file: &'a str,
    cells: Vec<Subckt>,
    names: HashSet<String>,
    open: Option<Subckt>,
    instances: Vec<(String, usize)>,
}

impl<'a> Reader<'a> {
    fn new(file: &'a str) -> Self {
        Reader {
            file,
            cells: Vec::new(),
            names: HashSet::new(),
            open: None,
            instances: Vec::new(),
        }
    }

    fn at(&self, line: usize) -> String {
        format!("{}:{}", self.file, line)
    }

    /// Reads statements from `text`, whose first line is `first_line` of the
    /// file. With `first_only` it stops after the first complete subcircuit.
    fn read(&mut self, text: &'a str, first_line: usize, first_only: bool) -> Result<()> {
        let mut pending: Vec<(usize, &'a str)> = Vec::new();
        for (index, raw) in text.lines().enumerate() {
            let line = first_line + index;
            let body = strip_comment(raw).trim_start();
            if body.is_empty() {
                continue;
            }

            // Comment lines between a statement and its `+` lines do not end it, as in ngspice
            if body.starts_with('*') {
                if starts_with_keyword(body, "*.pininfo") {
                    self.statement(&pending)?;
                    pending.clear();
                    self.pininfo(&body["*.pininfo".len()..], line)?;
                }
                continue;
            }

            if let Some(rest) = body.strip_prefix('+') {
                if !pending.is_empty() {
                    pending.push((line, rest));
                } else if self.open.is_some() {
                    bail!(
                        "continuation line with nothing to continue at {}",
                        self.at(line)
                    );
                }
                continue;
            }

            self.statement(&pending)?;
            pending.clear();
            if first_only && !self.cells.is_empty() {
                return Ok(());
            }
            pending.push((line, body));
        }

        self.statement(&pending)?;
        if let Some(cell) = &self.open {
            bail!(
                "subcircuit {} at {} has no .ends",
                cell.name,
                self.at(cell.line)
            );
        }
        Ok(())
    }

    fn statement(&mut self, segments: &[(usize, &'a str)]) -> Result<()> {
        let Some(&(_, head)) = segments.first() else {
            return Ok(());
        };
        let keyword = head.split_ascii_whitespace().next().unwrap_or("");
        let opens = keyword.eq_ignore_ascii_case(".subckt");
        let closes = keyword.eq_ignore_ascii_case(".ends");
        if self.open.is_none() && !opens && !closes {
            return Ok(());
        }

        let tokens = self.tokens(segments)?;
        if opens {
            self.open_subckt(&tokens)
        } else if closes {
            self.close_subckt(&tokens)
        } else if keyword.starts_with('.') {
            bail!(
                "unsupported control line {} at {}",
                keyword,
                self.at(tokens[0].line)
            )
        } else {
            self.element(&tokens)
        }
    }

    fn tokens(&self, segments: &[(usize, &'a str)]) -> Result<Vec<Token<'a>>> {
        let mut tokens = Vec::new();
        for &(line, text) in segments {
            let (_, found) = items(text)
                .map_err(|_| anyhow!("cannot read `{}` at {}", text.trim(), self.at(line)))?;
            tokens.extend(found.into_iter().map(|item| Token { item, line }));
        }
        Ok(tokens)
    }

    fn open_subckt(&mut self, tokens: &[Token<'a>]) -> Result<()> {
        let line = tokens[0].line;
        if let Some(cell) = &self.open {
            bail!(
                "subcircuit opened inside {} at {}",
                cell.name,
                self.at(line)
            );
        }

        let mut words = Vec::new();
        for token in &tokens[1..] {
            match token.item {
                Item::Word(word) => words.push(word.to_string()),
                Item::Param(key, _) => {
                    bail!(
                        "subcircuit parameter {} is not supported at {}",
                        key,
                        self.at(token.line)
                    )
                }
            }
        }
        if words.is_empty() {
            bail!(".subckt without a name at {}", self.at(line));
        }
        let name = words.remove(0);
        if self.names.contains(&name.to_ascii_lowercase()) {
            bail!("subcircuit {} defined twice at {}", name, self.at(line));
        }
        for (index, port) in words.iter().enumerate() {
            if words[..index].iter().any(|other| other.eq_ignore_ascii_case(port)) {
                bail!("port {port} of {name} is listed twice at {}", self.at(line));
            }
        }

        self.open = Some(Subckt {
            name,
            ports: words,
            devices: Vec::new(),
            file: self.file.to_string(),
            line,
            others: Vec::new(),
        });
        Ok(())
    }

    fn close_subckt(&mut self, tokens: &[Token<'a>]) -> Result<()> {
        let line = tokens[0].line;
        let Some(cell) = self.open.take() else {
            bail!(".ends without .subckt at {}", self.at(line));
        };
        if let Some(token) = tokens.get(1)
            && (tokens.len() > 2
                || !matches!(token.item, Item::Word(name) if name.eq_ignore_ascii_case(&cell.name)))
        {
            bail!(
                ".ends {} does not close {} at {}",
                token.text(),
                cell.name,
                self.at(token.line)
            );
        }

        self.names.insert(cell.name.to_ascii_lowercase());
        self.cells.push(cell);
        Ok(())
    }

    fn pininfo(&self, rest: &str, line: usize) -> Result<()> {
        let Some(cell) = &self.open else {
            return Ok(());
        };
        for entry in rest.split_ascii_whitespace() {
            let Some((pin, direction)) = entry.rsplit_once(':') else {
                bail!(
                    "pin {} in *.PININFO has no direction at {}",
                    entry,
                    self.at(line)
                );
            };
            if !matches!(direction, "I" | "O" | "B" | "i" | "o" | "b") {
                bail!(
                    "pin {} in *.PININFO has unknown direction {} at {}",
                    pin,
                    direction,
                    self.at(line)
                );
            }
            if !cell.ports.iter().any(|port| port == pin) {
                bail!(
                    "pin {} in *.PININFO is not a port of {} at {}",
                    pin,
                    cell.name,
                    self.at(line)
                );
            }
        }
        Ok(())
    }

    fn element(&mut self, tokens: &[Token<'a>]) -> Result<()> {
        let (name, line) = match tokens[0].item {
            Item::Word(name) => (name, tokens[0].line),
            Item::Param(..) => bail!(
                "cannot read a device from {} at {}",
                tokens[0].text(),
                self.at(tokens[0].line)
            ),
        };
        let letter = name.chars().next().map(|c| c.to_ascii_lowercase());
        if !matches!(letter, Some('m' | 'x' | 'r' | 'd')) {
            bail!("unknown device letter in {} at {}", name, self.at(line));
        }

        // Terminals and model
        let split = tokens
            .iter()
            .position(|token| matches!(token.item, Item::Param(..)))
            .unwrap_or(tokens.len());
        let (words, params) = tokens.split_at(split);
        if let Some(stray) = params
            .iter()
            .find(|token| matches!(token.item, Item::Word(_)))
        {
            bail!(
                "stray {} after the parameters of {} at {}",
                stray.text(),
                name,
                self.at(stray.line)
            );
        }
        if words.len() < 3 {
            bail!(
                "{} has too few fields for a device at {}",
                name,
                self.at(line)
            );
        }
        let model_token = words[words.len() - 1];
        let model = model_token.text();
        let nodes: Vec<&str> = words[1..words.len() - 1].iter().map(Token::text).collect();

        match (letter, mos_model(model)) {
            (Some('m' | 'x'), Some(short)) => {
                if nodes.len() != 4 {
                    bail!(
                        "{} has {} terminals where {} needs drain, gate, source and bulk at {}",
                        name,
                        nodes.len(),
                        model,
                        self.at(line)
                    );
                }
                let device = self.mos(name, &nodes, model, short, params, line)?;
                let here = self.at(line);
                let cell = self.open_cell();
                if let Some(first) = cell.devices.iter().find(|d| d.name.eq_ignore_ascii_case(&device.name)) {
                    bail!("device {} of {} is defined twice, at line {} and at {here}", device.name, cell.name, first.line);
                }
                cell.devices.push(device);
            }
            (Some('x'), None) => {
                if !is_kit_resistor(model) && !is_kit_diode(model) {
                    self.instances.push((model.to_string(), model_token.line));
                }
                let element = self.passive(name, &nodes, model, params)?;
                self.open_cell().others.push(element);
            }
            (Some('r'), None) if is_kit_resistor(model) => {
                self.two_terminal(name, &nodes, model, params, line)?
            }
            (Some('d'), None) if is_kit_diode(model) => {
                self.two_terminal(name, &nodes, model, params, line)?
            }
            _ => bail!("unknown model {} at {}", model, self.at(model_token.line)),
        }
        Ok(())
    }

    fn open_cell(&mut self) -> &mut Subckt {
        self.open
            .as_mut()
            .expect("device lines are read only inside a subcircuit")
    }

    fn two_terminal(
        &mut self,
        name: &str,
        nodes: &[&str],
        model: &str,
        params: &[Token<'a>],
        line: usize,
    ) -> Result<()> {
        if nodes.len() != 2 {
            bail!(
                "{} has {} terminals where {} needs 2 at {}",
                name,
                nodes.len(),
                model,
                self.at(line)
            );
        }
        let element = self.passive(name, nodes, model, params)?;
        self.open_cell().others.push(element);
        Ok(())
    }

    fn passive(
        &self,
        name: &str,
        nodes: &[&str],
        model: &str,
        params: &[Token<'a>],
    ) -> Result<Element> {
        let mut values = Vec::new();
        for token in params {
            let (key, number) = self.numeric(name, token)?;
            values.push((key, number));
        }
        Ok(Element {
            name: name.to_string(),
            nodes: nodes.iter().map(|node| node.to_string()).collect(),
            model: model.to_string(),
            params: values,
        })
    }

    fn numeric(&self, name: &str, token: &Token<'a>) -> Result<(String, f64)> {
        let Item::Param(key, text) = token.item else {
            unreachable!("parameters are split from words before this")
        };
        let number = number(text).ok_or_else(|| {
            anyhow!(
                "bad number {}={} on {} at {}",
                key,
                text,
                name,
                self.at(token.line)
            )
        })?;
        Ok((key.to_ascii_lowercase(), number))
    }

    fn mos(
        &self,
        name: &str,
        nodes: &[&str],
        model: &str,
        short: &str,
        params: &[Token<'a>],
        line: usize,
    ) -> Result<Device> {
        let mut w = None;
        let mut l = None;
        let mut m = 1.0;
        let mut mult = 1.0;
        let mut extra = Vec::new();
        let mut seen: Vec<String> = Vec::new();

        for token in params {
            let here = || self.at(token.line);
            let key = token.text().to_ascii_lowercase();
            if seen.contains(&key) {
                bail!("{} given twice on {} at {}", key, name, here());
            }
            seen.push(key.clone());

            // The CDL's LVS annotations are dropped, as the kit's ngspice subcircuits reject them
            if key == "topography" {
                continue;
            }
            let (_, number) = self.numeric(name, token)?;
            if key == "area" || key == "perim" {
                continue;
            }
            match key.as_str() {
                "w" | "l" => {
                    // A size below 1 nm was written in metres and would simulate as a sliver
                    if number < 1e-3 {
                        bail!(
                            "{}={} on {} is not a size in um at {}",
                            key,
                            number,
                            name,
                            here()
                        );
                    }
                    if key == "w" {
                        w = Some(number)
                    } else {
                        l = Some(number)
                    }
                }
                "m" | "mult" => {
                    if number <= 0.0 {
                        bail!(
                            "{}={} on {} must be positive at {}",
                            key,
                            number,
                            name,
                            here()
                        );
                    }
                    if key == "m" {
                        m = number
                    } else {
                        mult = number
                    }
                }
                "sa" | "sb" | "sd" if number <= 0.0 => {
                    bail!("{}={} on {} must be positive at {}", key, number, name, here())
                }
                known if MOS_PARAMS.contains(&known) => extra.push((key, number)),
                _ => bail!("unknown parameter {} on {} at {}", key, name, here()),
            }
        }

        let missing = |key: &str| anyhow!("{} has no {} at {}", name, key, self.at(line));
        Ok(Device {
            name: name.to_string(),
            kind: kind_of(short),
            drain: nodes[0].to_string(),
            gate: nodes[1].to_string(),
            source: nodes[2].to_string(),
            bulk: nodes[3].to_string(),
            model: model.to_string(),
            w: w.ok_or_else(|| missing("w"))?,
            l: l.ok_or_else(|| missing("l"))?,
            m: m * mult,
            extra,
            line,
        })
    }

    fn check_instances(&self, known: &HashSet<String>) -> Result<()> {
        for (model, line) in &self.instances {
            if !known.contains(&model.to_ascii_lowercase()) {
                bail!("unknown model {} at {}", model, self.at(*line));
            }
        }
        Ok(())
    }
}

// Subcircuit headers by line number and byte offset
fn headers(text: &str) -> Vec<(usize, usize, &str)> {
    let mut found = Vec::new();
    let mut offset = 0;
    for (index, raw) in text.split_inclusive('\n').enumerate() {
        let body = raw.trim_start();
        if starts_with_keyword(body, ".subckt")
            && let Some(name) = body.split_ascii_whitespace().nth(1)
        {
            found.push((index + 1, offset, name));
        }
        offset += raw.len();
    }
    found
}

pub fn parse(text: &str, file: &str) -> Result<Vec<Subckt>> {
    let mut reader = Reader::new(file);
    reader.read(text, 1, false)?;
    reader.check_instances(&reader.names)?;
    Ok(reader.cells)
}

pub fn parse_file(path: &Path) -> Result<Vec<Subckt>> {
    let text =
        std::fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))?;
    parse(&text, &path.display().to_string())
}

/// Reads only the subcircuit `name`, skipping the rest of the file.
pub fn parse_one(text: &str, file: &str, name: &str) -> Result<Subckt> {
    let headers = headers(text);
    let Some(&(line, offset, _)) = headers
        .iter()
        .find(|(_, _, found)| found.eq_ignore_ascii_case(name))
    else {
        bail!("no subcircuit {} in {}", name, file);
    };

    let mut reader = Reader::new(file);
    reader.read(&text[offset..], line, true)?;
    let known = headers
        .iter()
        .map(|(_, _, found)| found.to_ascii_lowercase())
        .collect();
    reader.check_instances(&known)?;
    reader
        .cells
        .pop()
        .ok_or_else(|| anyhow!("no subcircuit {} in {}", name, file))
}

pub fn parse_file_one(path: &Path, name: &str) -> Result<Subckt> {
    let text =
        std::fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))?;
    parse_one(&text, &path.display().to_string(), name)
}

pub fn find<'a>(cells: &'a [Subckt], name: &str) -> Result<&'a Subckt> {
    cells
        .iter()
        .find(|cell| cell.name.eq_ignore_ascii_case(name))
        .ok_or_else(|| {
            let mut files: Vec<&str> = cells.iter().map(|cell| cell.file.as_str()).collect();
            files.dedup();
            let place = if files.is_empty() {
                "an empty netlist".to_string()
            } else {
                files.join(", ")
            };
            anyhow!("no subcircuit {} in {}", name, place)
        })
}

