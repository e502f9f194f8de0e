use std::collections::{BTreeMap, HashSet};
use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use anyhow::{Context, Result, anyhow, bail};
use nom::IResult;
use nom::branch::alt;
use nom::bytes::complete::{tag_no_case, take_till, take_till1, take_while, take_while1};
use nom::character::complete::{char, digit0, digit1, one_of};
use nom::combinator::{all_consuming, map, opt, recognize, value};
use nom::multi::many0;
use nom::sequence::{delimited, pair, preceded, terminated, tuple};

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Kind {
    N,
    P,
}

#[derive(Debug, Clone)]
pub struct Device {
    pub name: String,
    pub kind: Kind,
    pub drain: String,
    pub gate: String,
    pub source: String,
    pub bulk: String,
    pub model: String,
    /// Width in um. The hd SPICE writes `w=650000u` against the models'
    /// `.option scale=1u` and the CDL writes a bare `w=0.65` meaning um, so
    /// both read as 0.65 once the SI suffix is applied and need no conversion.
    pub w: f64,
    /// Length in um, read the same way as `w`.
    pub l: f64,
    /// `m` times `mult`.
    pub m: f64,
    /// Remaining model parameters (sa, sb, sd, ...) in the order written.
    pub extra: Vec<(String, f64)>,
    /// The line the device starts on, 0 where it was not read from a file
    pub line: usize,
}

/// Devices are equal wherever they were read from.
impl PartialEq for Device {
    fn eq(&self, other: &Device) -> bool {
        (&self.name, self.kind, &self.drain, &self.gate, &self.source, &self.bulk, &self.model, self.w, self.l, self.m, &self.extra)
            == (&other.name, other.kind, &other.drain, &other.gate, &other.source, &other.bulk, &other.model, other.w, other.l, other.m, &other.extra)
    }
}

/// A line that is not a MOS device: a kit resistor or diode, an LVS `short`,
/// or an instance of another subcircuit.
#[derive(Debug, Clone, PartialEq)]
pub struct Element {
    pub name: String,
    pub nodes: Vec<String>,
    pub model: String,
    pub params: Vec<(String, f64)>,
}

#[derive(Debug, Clone, Default, PartialEq)]
pub struct Subckt {
    pub name: String,
    pub ports: Vec<String>,
    pub devices: Vec<Device>,
    pub file: String,
    pub line: usize,
    /// Elements other than MOS devices, which `to_spice` writes back as read.
    /// In the hd and hdll kits only the conb, diode, probe and spare-cell
    /// cells have any.
    pub others: Vec<Element>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Substitution {
    pub cell: String,
    pub device: String,
    pub from: String,
    pub to: String,
    pub reason: String,
}

// Kit models

const KIT_PREFIX: &str = "sky130_fd_pr__";

const MOS_MODELS: [&str; 7] = [
    "nfet_01v8",
    "pfet_01v8",
    "nfet_01v8_lvt",
    "pfet_01v8_hvt",
    "pfet_01v8_lvt",
    "special_nfet_01v8",
    "special_pfet_01v8_hvt",
];

// Instance parameters of the kit's ngspice MOS subcircuits
const MOS_PARAMS: [&str; 10] = ["nf", "ad", "as", "pd", "ps", "nrd", "nrs", "sa", "sb", "sd"];

// The hd library draws every nfet narrower than this as special_nfet_01v8
const SPECIAL_NFET_BELOW: f64 = 0.42;

fn mos_model(model: &str) -> Option<&'static str> {
    let lower = model.to_ascii_lowercase();
    let short = lower.strip_prefix(KIT_PREFIX).unwrap_or(&lower);
    MOS_MODELS.into_iter().find(|known| *known == short)
}

fn kind_of(short: &str) -> Kind {
    if short.contains("nfet") {
        Kind::N
    } else {
        Kind::P
    }
}

fn has_prefix(model: &str, prefix: &str) -> bool {
    model.len() >= prefix.len()
        && model.as_bytes()[..prefix.len()].eq_ignore_ascii_case(prefix.as_bytes())
}

fn is_kit_resistor(model: &str) -> bool {
    model.eq_ignore_ascii_case("short") || has_prefix(model, "sky130_fd_pr__res_")
}

fn is_kit_diode(model: &str) -> bool {
    model.eq_ignore_ascii_case("ndiode") || has_prefix(model, "sky130_fd_pr__diode_")
}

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
fn number(text: &str) -> Option<f64> {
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
fn strip_comment(line: &str) -> &str {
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

/// Gives CDL short model names their kit names and moves narrow nfets to
/// special_nfet_01v8. Devices already carrying a kit name are left alone.
pub fn normalise_cdl(cell: &mut Subckt) -> Vec<Substitution> {
    // The hd netlist draws the same antenna diode, area 0.4347 and perimeter 2.64, as diode_pw2nd_05v5
    for element in &mut cell.others {
        if element.model.eq_ignore_ascii_case("ndiode") {
            element.model = format!("{KIT_PREFIX}diode_pw2nd_05v5");
        }
    }

    let mut substitutions = Vec::new();
    for device in &mut cell.devices {
        if has_prefix(&device.model, KIT_PREFIX) {
            continue;
        }
        let Some(short) = mos_model(&device.model) else {
            continue;
        };
        device.model = format!("{KIT_PREFIX}{short}");

        // The installed nfet_01v8 models also bin down to 0.36 um; the swap keeps hdll cells drawn as hd draws them
        if short == "nfet_01v8" && device.w < SPECIAL_NFET_BELOW {
            let to = format!("{KIT_PREFIX}special_nfet_01v8");
            substitutions.push(Substitution {
                cell: cell.name.clone(),
                device: device.name.clone(),
                from: device.model.clone(),
                to: to.clone(),
                reason: format!(
                    "w={} um is below {} um, where sky130_fd_sc_hd switches {} to {}",
                    device.w, SPECIAL_NFET_BELOW, device.model, to
                ),
            });
            device.model = to;
        }
    }
    substitutions
}

/// The library's rails by role, as the kit's pg_pins name them: supplies, and the wells that
/// take the bulks of p and n devices. Every cell must have each as a port.
pub const SUPPLY_RAILS: [&str; 2] = ["VPWR", "VGND"];
pub const P_BULK: &str = "VPB";
pub const N_BULK: &str = "VNB";

/// A model's range of drawn width and length in um, over all its bins.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct SizeRange {
    pub w: (f64, f64),
    pub l: (f64, f64),
}

pub type SizeRanges = BTreeMap<String, SizeRange>;

/// The width and length ranges of every MOS subcircuit in the model files that `model_lines`
/// include, following their own includes: the least `wmin` and `lmin` and the largest `wmax`
/// and `lmax` of the `.model` bins inside each `.subckt`.
pub fn size_ranges(model_lines: &[String]) -> Result<SizeRanges> {
    let mut ranges = SizeRanges::new();
    let mut seen = HashSet::new();
    for line in model_lines {
        if let Some(path) = include_path(line, Path::new("/")) {
            read_ranges(&path, &mut ranges, &mut seen, 0)?;
        }
    }
    if ranges.is_empty() {
        bail!("the model files give no size range for any device");
    }
    Ok(ranges)
}

fn include_path(line: &str, base: &Path) -> Option<PathBuf> {
    let lower = line.trim_start().to_ascii_lowercase();
    if !lower.starts_with(".include") {
        return None;
    }
    let rest = line.trim_start()[".include".len()..].trim().trim_matches(|c| c == '"' || c == '\'');
    Some(base.join(rest))
}

fn read_ranges(path: &Path, ranges: &mut SizeRanges, seen: &mut HashSet<PathBuf>, depth: usize) -> Result<()> {
    if depth > 8 {
        bail!("model includes nest deeper than 8 at {}", path.display());
    }
    if !seen.insert(path.to_path_buf()) {
        return Ok(());
    }
    let text = std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
    let base = path.parent().unwrap_or(Path::new("/")).to_path_buf();
    let mut open: Option<String> = None;
    for line in text.lines() {
        let trimmed = line.trim_start();
        let lower = trimmed.to_ascii_lowercase();
        if let Some(included) = include_path(trimmed, &base) {
            read_ranges(&included, ranges, seen, depth + 1)?;
            continue;
        }
        if lower.starts_with(".subckt") {
            open = lower.split_whitespace().nth(1).map(str::to_string);
            continue;
        }
        if lower.starts_with(".ends") {
            open = None;
            continue;
        }
        let Some(cell) = &open else { continue };
        if !lower.contains("min") && !lower.contains("max") {
            continue;
        }
        let spaced = lower.replace('=', " = ");
        let words: Vec<&str> = spaced.split_whitespace().collect();
        for window in words.windows(3) {
            let (key, equals, value) = (window[0], window[1], window[2]);
            if equals != "=" || !matches!(key, "wmin" | "wmax" | "lmin" | "lmax") {
                continue;
            }
            let Some(metres) = number(value) else { continue };
            let um = metres * 1e6;
            let range = ranges.entry(cell.clone()).or_insert(SizeRange { w: (f64::INFINITY, 0.0), l: (f64::INFINITY, 0.0) });
            match key {
                "wmin" => range.w.0 = range.w.0.min(um),
                "wmax" => range.w.1 = range.w.1.max(um),
                "lmin" => range.l.0 = range.l.0.min(um),
                _ => range.l.1 = range.l.1.max(um),
            }
        }
    }
    Ok(())
}

/// A cell's rails, bulks and device sizes: each rail a port, every p device's bulk on VPB and
/// every n device's on VNB, and each device's width per finger and length inside its model's
/// bins. Errors name the cell, the device and the line.
pub fn validate(cell: &Subckt, ranges: &SizeRanges) -> Result<()> {
    let at = |line: usize| format!("{}:{}", cell.file, line);
    for rail in SUPPLY_RAILS.iter().chain([&P_BULK, &N_BULK]) {
        if !cell.ports.iter().any(|port| port == rail) {
            bail!("{} has no port {rail}, a rail of the library, at {}", cell.name, at(cell.line));
        }
    }
    for device in &cell.devices {
        let here = at(device.line);
        let well = match device.kind {
            Kind::P => P_BULK,
            Kind::N => N_BULK,
        };
        if device.bulk != well {
            bail!("{} of {}: the bulk of a {} device is on {}, not on {well}, at {here}", device.name, cell.name, device.model, device.bulk);
        }
        let range = ranges
            .get(&device.model.to_ascii_lowercase())
            .ok_or_else(|| anyhow!("{} of {}: the model files give no size range for {} at {here}", device.name, cell.name, device.model))?;
        let fingers = device.extra.iter().find(|(key, _)| key == "nf").map_or(1.0, |(_, nf)| *nf);
        let width = device.w / fingers;
        // the bins' edges sit half a nanometre outside the drawn sizes
        let inside = |value: f64, (low, high): (f64, f64)| value >= low - 1e-3 && value <= high + 1e-3;
        if !inside(width, range.w) {
            bail!("{} of {}: w={} um per finger is outside {}'s {} to {} um at {here}", device.name, cell.name, width, device.model, range.w.0, range.w.1);
        }
        if !inside(device.l, range.l) {
            bail!("{} of {}: l={} um is outside {}'s {} to {} um at {here}", device.name, cell.name, device.l, device.model, range.l.0, range.l.1);
        }
        // the model files bound neither, so these are limits no drawn cell comes near (the kits
        // draw up to 24 devices in parallel and diffusion edges up to 0.28 um away)
        if device.m.fract() != 0.0 || device.m > MOST_PARALLEL {
            bail!("{} of {}: m={} is not a whole number of devices up to {MOST_PARALLEL} at {here}", device.name, cell.name, device.m);
        }
        if let Some((key, value)) = device.extra.iter().find(|(key, value)| matches!(key.as_str(), "sa" | "sb" | "sd") && *value > FARTHEST_EDGE) {
            bail!("{} of {}: {key}={value} um is farther than a cell's {FARTHEST_EDGE} um at {here}", device.name, cell.name);
        }
    }
    Ok(())
}

/// Most devices drawn in parallel as one, and the farthest a diffusion edge can lie (sa, sb,
/// sd), in um
pub const MOST_PARALLEL: f64 = 1000.0;
pub const FARTHEST_EDGE: f64 = 100.0;

pub fn to_spice(cell: &Subckt) -> String {
    let mut out = String::new();
    let _ = write!(out, ".subckt {}", cell.name);
    for port in &cell.ports {
        let _ = write!(out, " {port}");
    }
    out.push('\n');

    // MOS devices as kit subcircuit instances
    for device in &cell.devices {
        let prefix = if device.name.starts_with(['x', 'X']) {
            ""
        } else {
            "X"
        };
        let _ = write!(
            out,
            "{}{} {} {} {} {} {} w={} l={}",
            prefix,
            device.name,
            device.drain,
            device.gate,
            device.source,
            device.bulk,
            device.model,
            device.w,
            device.l
        );
        if device.m != 1.0 {
            let _ = write!(out, " m={}", device.m);
        }
        for (key, value) in &device.extra {
            let _ = write!(out, " {key}={value}");
        }
        out.push('\n');
    }

    // Other elements as written
    for element in &cell.others {
        out.push_str(&element.name);
        for node in &element.nodes {
            let _ = write!(out, " {node}");
        }
        let _ = write!(out, " {}", element.model);
        for (key, value) in &element.params {
            let _ = write!(out, " {key}={value}");
        }
        out.push('\n');
    }

    out.push_str(".ends\n");
    out
}

#[cfg(test)]
mod tests {

    fn ranges() -> SizeRanges {
        let range = SizeRange { w: (0.36, 100.0), l: (0.15, 20.0) };
        BTreeMap::from([("sky130_fd_pr__nfet_01v8".to_string(), range), ("sky130_fd_pr__pfet_01v8_hvt".to_string(), range)])
    }

    const INVERTER: &str = ".subckt inv A VGND VNB VPB VPWR Y\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\nX1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u\n.ends\n";

    fn checked(text: &str) -> Result<()> {
        let cell = parse(text, "inv.spice")?.remove(0);
        validate(&cell, &ranges())
    }

    #[test]
    fn rails_bulks_and_sizes_are_validated() {
        checked(INVERTER).unwrap();
        // a supply or bulk port renamed
        for (from, to) in [("VPWR Y", "VPWR_R Y"), ("VNB VPB", "vnb VPB"), ("VGND VNB", "vgnd VNB")] {
            let error = format!("{:#}", checked(&INVERTER.replacen(from, to, 1)).unwrap_err());
            assert!(error.contains("a rail of the library") && error.contains("inv.spice:1"), "{error}");
        }
        // a source swapped with the bulk
        let error = format!("{:#}", checked(&INVERTER.replacen("Y A VGND VNB", "Y A VNB VGND", 1)).unwrap_err());
        assert!(error.contains("X0") && error.contains("bulk") && error.contains("inv.spice:2"), "{error}");
        // sizes just outside and inside the bins, and a width of many digits
        assert!(checked(&INVERTER.replacen("w=650000u", "w=358000u", 1)).is_err());
        assert!(checked(&INVERTER.replacen("w=650000u", "w=360000u", 1)).is_ok());
        assert!(checked(&INVERTER.replacen("l=150000u", "l=148000u", 1)).is_err());
        let huge = format!("w={}u", "6".repeat(60));
        let error = format!("{:#}", checked(&INVERTER.replacen("w=650000u", &huge, 1)).unwrap_err());
        assert!(error.contains("outside") && error.contains("inv.spice:2"), "{error}");
        // parallel devices and diffusion edges just past their limits
        assert!(checked(&INVERTER.replacen("l=150000u\n", "l=150000u m=1000\n", 1)).is_ok());
        assert!(checked(&INVERTER.replacen("l=150000u\n", "l=150000u m=1001\n", 1)).is_err());
        assert!(checked(&INVERTER.replacen("l=150000u\n", "l=150000u m=2.5\n", 1)).is_err());
        assert!(checked(&INVERTER.replacen("l=150000u\n", "l=150000u sa=100\n", 1)).is_ok());
        assert!(checked(&INVERTER.replacen("l=150000u\n", "l=150000u sa=100.001\n", 1)).is_err());
        // a model the files give no range for
        let mut other = ranges();
        other.remove("sky130_fd_pr__nfet_01v8");
        let cell = parse(INVERTER, "inv.spice").unwrap().remove(0);
        assert!(validate(&cell, &other).is_err());
    }

    #[test]
    fn ports_and_devices_named_twice_fail() {
        let ports = error(&INVERTER.replacen("VGND VNB VPB", "A VNB VPB", 1));
        assert!(ports.contains("port A of inv is listed twice") && ports.contains("cell.sp:1"), "{ports}");
        let devices = error(&INVERTER.replacen("X1 ", "X0 ", 1));
        assert!(devices.contains("device X0 of inv is defined twice, at line 2 and at cell.sp:3"), "{devices}");
        let negative = error(&INVERTER.replacen("l=150000u\n", "l=150000u sd=-0.65\n", 1));
        assert!(negative.contains("sd=-0.65") && negative.contains("positive"), "{negative}");
        assert!(parse(&INVERTER.replacen("l=150000u\n", "l=150000u sd=0\n", 1), "x").is_err());
        assert!(parse(&INVERTER.replacen("l=150000u\n", "l=150000u sd=0.28\n", 1), "x").is_ok());
    }

    #[test]
    fn kit_models_give_the_first_set_its_ranges() {
        let kit = crate::kit::Kit::from_env();
        let ranges = size_ranges(&kit.model_lines("tt").unwrap()).unwrap();
        // the narrowest device of each model in the first set: 0.42 um, and 0.36 um where hd
        // draws a special_nfet_01v8
        for (model, narrowest) in [("sky130_fd_pr__nfet_01v8", 0.42), ("sky130_fd_pr__pfet_01v8_hvt", 0.42), ("sky130_fd_pr__special_nfet_01v8", 0.36)] {
            let range = ranges.get(model).unwrap_or_else(|| panic!("no range for {model}"));
            assert!(range.l.0 > 0.1 && range.l.0 <= 0.15 && range.w.0 <= narrowest && range.w.1 >= narrowest, "{model}: {range:?}");
        }
    }
    use super::*;
    use std::path::PathBuf;
    use std::sync::OnceLock;

    // Kit files

    fn pdk() -> PathBuf {
        PathBuf::from(std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".to_string()))
    }

    fn hd_path() -> PathBuf {
        pdk().join("sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    }

    fn hdll_path() -> PathBuf {
        pdk().join("sky130_fd_sc_hdll/cdl/sky130_fd_sc_hdll.cdl")
    }

    fn hd() -> &'static [Subckt] {
        static CELLS: OnceLock<Vec<Subckt>> = OnceLock::new();
        CELLS.get_or_init(|| parse_file(&hd_path()).unwrap())
    }

    fn hdll() -> &'static [Subckt] {
        static CELLS: OnceLock<Vec<Subckt>> = OnceLock::new();
        CELLS.get_or_init(|| parse_file(&hdll_path()).unwrap())
    }

    fn case(name: &str) -> PathBuf {
        PathBuf::from(env!("CARGO_MANIFEST_DIR"))
            .join("tests/cases/netlist")
            .join(name)
    }

    fn error(text: &str) -> String {
        format!("{:#}", parse(text, "cell.sp").unwrap_err())
    }

    fn nfet(w: f64) -> Subckt {
        let text = format!(
            ".SUBCKT inv A Y VGND VNB\nMMN0 Y A VGND VNB nfet_01v8 m=1 w={w} l=0.15 mult=1\n.ENDS inv\n"
        );
        parse(&text, "inv.cdl").unwrap().remove(0)
    }

    fn devices_without_names(cell: &Subckt) -> Vec<Device> {
        cell.devices
            .iter()
            .map(|device| Device {
                name: String::new(),
                ..device.clone()
            })
            .collect()
    }

    // SI numbers

    #[test]
    fn si_suffixes() {
        assert_eq!(number("1e+06u"), Some(1.0));
        assert_eq!(number("650000u"), Some(0.65));
        assert_eq!(number("420000u"), Some(0.42));
        assert_eq!(number("150000u"), Some(0.15));
        assert_eq!(number("0.42"), Some(0.42));
        assert_eq!(number("1.5k"), Some(1500.0));
        assert_eq!(number("1.5K"), Some(1500.0));
        assert_eq!(number("2meg"), Some(2e6));
        assert_eq!(number("2MEG"), Some(2e6));
        assert_eq!(number("3M"), Some(3e-3));
        assert_eq!(number("10f"), Some(10e-15));
        assert_eq!(number("4p"), Some(4e-12));
        assert_eq!(number("7n"), Some(7e-9));
        assert_eq!(number("1g"), Some(1e9));
        assert_eq!(number("1T"), Some(1e12));
        assert_eq!(number("-.5"), Some(-0.5));
        assert_eq!(number("1."), Some(1.0));
        assert_eq!(number("4.347e+11"), Some(4.347e11));
        assert_eq!(number("{0.65}"), Some(0.65));
        assert_eq!(number("{ 1e+06u }"), Some(1.0));
    }

    #[test]
    fn bad_numbers() {
        for text in [
            "", ".", "u", "0.6.5", "1e", "1e+", "2x", "1mil", "{w*2}", "{0.65", "1uu", "normal",
            "1e999",
        ] {
            assert_eq!(number(text), None, "{text}");
        }
    }

    // Kit cells

    #[test]
    fn hd_a21oi_2() {
        let cell = find(hd(), "sky130_fd_sc_hd__a21oi_2").unwrap();
        assert_eq!(
            cell.ports,
            ["A1", "A2", "B1", "VGND", "VNB", "VPB", "VPWR", "Y"]
        );
        assert_eq!(cell.devices.len(), 12);
        assert!(cell.others.is_empty());
        for device in &cell.devices {
            assert_eq!(device.l, 0.15, "{}", device.name);
            assert_eq!(device.m, 1.0);
            assert!(device.extra.is_empty());
            match device.kind {
                Kind::N => {
                    assert_eq!(device.w, 0.65);
                    assert_eq!(device.model, "sky130_fd_pr__nfet_01v8");
                    assert_eq!(device.bulk, "VNB");
                }
                Kind::P => {
                    assert_eq!(device.w, 1.0);
                    assert_eq!(device.model, "sky130_fd_pr__pfet_01v8_hvt");
                    assert_eq!(device.bulk, "VPB");
                }
            }
        }
        assert_eq!(
            cell.devices
                .iter()
                .filter(|device| device.kind == Kind::N)
                .count(),
            6
        );

        let first = &cell.devices[0];
        assert_eq!(first.name, "X0");
        assert_eq!(
            (
                first.drain.as_str(),
                first.gate.as_str(),
                first.source.as_str()
            ),
            ("VGND", "A2", "a_114_47#")
        );
    }

    #[test]
    fn hdll_a21oi_2_normalised() {
        let mut cell = find(hdll(), "sky130_fd_sc_hdll__a21oi_2").unwrap().clone();
        assert_eq!(cell.devices[0].model, "pfet_01v8_hvt");
        assert!(normalise_cdl(&mut cell).is_empty());

        assert_eq!(cell.devices.len(), 6);
        for device in &cell.devices {
            assert!(
                device.model.starts_with("sky130_fd_pr__"),
                "{}",
                device.model
            );
            assert_eq!(device.m, 2.0);
            let extra: Vec<(&str, f64)> = device
                .extra
                .iter()
                .map(|(key, value)| (key.as_str(), *value))
                .collect();
            assert_eq!(extra, [("sa", 0.265), ("sb", 0.265), ("sd", 0.28)]);
            match device.kind {
                Kind::P => {
                    assert_eq!(device.model, "sky130_fd_pr__pfet_01v8_hvt");
                    assert_eq!((device.w, device.l), (1.0, 0.18));
                }
                Kind::N => {
                    assert_eq!(device.model, "sky130_fd_pr__nfet_01v8");
                    assert_eq!((device.w, device.l), (0.65, 0.15));
                }
            }
        }
        assert_eq!(cell.devices[0].name, "MMPA0");
        assert_eq!(cell.devices[0].source, "VPWR");
    }

    #[test]
    fn hd_whole_file() {
        let cells = hd();
        assert_eq!(cells.len(), 437);
        assert_eq!(
            cells.iter().map(|cell| cell.devices.len()).sum::<usize>(),
            8339
        );
        let special: Vec<usize> = ["special_nfet_01v8", "special_pfet_01v8_hvt"]
            .iter()
            .map(|short| {
                let model = format!("{KIT_PREFIX}{short}");
                cells
                    .iter()
                    .flat_map(|cell| &cell.devices)
                    .filter(|device| device.model == model)
                    .count()
            })
            .collect();
        assert_eq!(special, [209, 2]);
        let mut lengths: Vec<f64> = Vec::new();
        for cell in cells {
            for device in &cell.devices {
                assert!(
                    mos_model(&device.model).is_some(),
                    "{} {}",
                    cell.name,
                    device.model
                );
                assert!(
                    device.w >= 0.36 && device.w <= 1.0,
                    "{} {} w={}",
                    cell.name,
                    device.name,
                    device.w
                );
                if !lengths.contains(&device.l) {
                    lengths.push(device.l);
                }
            }
        }
        lengths.sort_by(f64::total_cmp);
        assert_eq!(
            lengths,
            [0.15, 0.18, 0.25, 0.5, 0.59, 1.05, 1.97, 2.89, 4.73]
        );

        let with_others: Vec<&str> = cells
            .iter()
            .filter(|cell| !cell.others.is_empty())
            .map(|cell| cell.name.as_str())
            .collect();
        assert_eq!(
            with_others,
            [
                "sky130_fd_sc_hd__conb_1",
                "sky130_fd_sc_hd__diode_2",
                "sky130_fd_sc_hd__macro_sparecell"
            ]
        );

        let conb = find(cells, "sky130_fd_sc_hd__conb_1").unwrap();
        assert!(conb.devices.is_empty());
        assert_eq!(conb.others[0].model, "sky130_fd_pr__res_generic_po");
        assert_eq!(
            conb.others[0].params,
            [("w".to_string(), 0.48), ("l".to_string(), 0.045)]
        );

        let header = find(cells, "sky130_fd_sc_hd__lpflow_isobufsrckapwr_16").unwrap();
        assert_eq!(header.ports.last().unwrap(), "X");
    }

    #[test]
    fn hdll_whole_file_normalises() {
        let mut cells = hdll().to_vec();
        assert_eq!(cells.len(), 332);
        assert_eq!(
            cells.iter().map(|cell| cell.devices.len()).sum::<usize>(),
            3914
        );

        let mut substituted = 0;
        for cell in &mut cells {
            substituted += normalise_cdl(cell).len();
            for device in &cell.devices {
                assert!(
                    device.model.starts_with(KIT_PREFIX),
                    "{} {}",
                    cell.name,
                    device.model
                );
                assert!(mos_model(&device.model).is_some());
                assert!(
                    device
                        .extra
                        .iter()
                        .all(|(key, _)| MOS_PARAMS.contains(&key.as_str()))
                );
            }
        }
        assert_eq!(substituted, 92);

        let with_others: Vec<&str> = cells
            .iter()
            .filter(|cell| !cell.others.is_empty())
            .map(|cell| cell.name.as_str())
            .collect();
        assert_eq!(
            with_others,
            [
                "sky130_fd_sc_hdll__conb_1",
                "sky130_fd_sc_hdll__diode_2",
                "sky130_fd_sc_hdll__diode_4",
                "sky130_fd_sc_hdll__diode_6",
                "sky130_fd_sc_hdll__diode_8",
                "sky130_fd_sc_hdll__probe_p_8",
                "sky130_fd_sc_hdll__probec_p_8",
            ]
        );
        let probe = find(&cells, "sky130_fd_sc_hdll__probe_p_8").unwrap();
        assert_eq!(probe.devices.len(), 4);
        assert_eq!(probe.others.len(), 1);
        assert_eq!(probe.others[0].nodes, ["net29", "X"]);
        assert_eq!(probe.others[0].model, "sky130_fd_pr__res_generic_m5");

        let diode = find(&cells, "sky130_fd_sc_hdll__diode_2").unwrap();
        assert_eq!(diode.others[0].model, "sky130_fd_pr__diode_pw2nd_05v5");
        assert_eq!(
            diode.others[0].params,
            [
                ("m".to_string(), 1.0),
                ("area".to_string(), 0.4347),
                ("pj".to_string(), 2.64)
            ]
        );
        let models: Vec<&str> = cells
            .iter()
            .flat_map(|cell| &cell.others)
            .map(|element| element.model.as_str())
            .collect();
        assert!(
            models
                .iter()
                .all(|model| *model == "short" || model.starts_with(KIT_PREFIX)),
            "{models:?}"
        );
    }

    #[test]
    fn hdll_dfrtp_1_substitutions() {
        let mut cell = find(hdll(), "sky130_fd_sc_hdll__dfrtp_1").unwrap().clone();
        let narrow: Vec<String> = cell
            .devices
            .iter()
            .filter(|device| device.kind == Kind::N && device.w < 0.42)
            .map(|device| device.name.clone())
            .collect();
        assert_eq!(narrow.len(), 4);

        let substitutions = normalise_cdl(&mut cell);
        assert_eq!(substitutions.len(), 4);
        for substitution in &substitutions {
            assert_eq!(substitution.cell, "sky130_fd_sc_hdll__dfrtp_1");
            assert_eq!(substitution.from, "sky130_fd_pr__nfet_01v8");
            assert_eq!(substitution.to, "sky130_fd_pr__special_nfet_01v8");
            assert!(
                substitution
                    .reason
                    .starts_with("w=0.36 um is below 0.42 um"),
                "{}",
                substitution.reason
            );
        }
        let devices: Vec<String> = substitutions
            .iter()
            .map(|substitution| substitution.device.clone())
            .collect();
        assert_eq!(devices, narrow);

        let special = cell
            .devices
            .iter()
            .filter(|device| device.model == "sky130_fd_pr__special_nfet_01v8");
        assert_eq!(special.count(), 4);
        assert!(normalise_cdl(&mut cell).is_empty());
    }

    #[test]
    fn narrow_nfet_limit() {
        for (w, special) in [(0.36, true), (0.419, true), (0.42, false), (0.421, false)] {
            let mut cell = nfet(w);
            let substitutions = normalise_cdl(&mut cell);
            assert_eq!(substitutions.len(), usize::from(special), "w={w}");
            let expected = if special {
                "sky130_fd_pr__special_nfet_01v8"
            } else {
                "sky130_fd_pr__nfet_01v8"
            };
            assert_eq!(cell.devices[0].model, expected, "w={w}");
        }
    }

    #[test]
    fn narrow_rule_spares_pfets_and_kit_names() {
        let text = ".subckt c A Y VPWR VPB VGND VNB\n\
                    MP0 Y A VPWR VPB pfet_01v8_hvt w=0.36 l=0.15\n\
                    X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=360000u l=150000u\n\
                    .ends\n";
        let mut cell = parse(text, "c.sp").unwrap().remove(0);
        assert!(normalise_cdl(&mut cell).is_empty());
        assert_eq!(cell.devices[0].model, "sky130_fd_pr__pfet_01v8_hvt");
        assert_eq!(cell.devices[1].model, "sky130_fd_pr__nfet_01v8");
    }

    // Errors

    #[test]
    fn garbled_device() {
        let text = ".subckt c A Y VGND VNB\nX0 Y A VGND sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n.ends\n";
        let message = error(text);
        assert!(message.contains("X0 has 3 terminals"), "{message}");
        assert!(message.contains("cell.sp:2"), "{message}");

        let message = error(".subckt c A Y\nM1 Y A\n.ends\n");
        assert!(message.contains("cell.sp:2"), "{message}");
    }

    #[test]
    fn unknown_device_letter() {
        let message = error(".subckt c A Y\nQ1 Y A 0 npn\n.ends\n");
        assert_eq!(message, "unknown device letter in Q1 at cell.sp:2");

        let message = error("* top\n.subckt c a b\n\nR1 a b 1k\n.ends\n");
        assert_eq!(message, "unknown model 1k at cell.sp:4");
    }

    #[test]
    fn unknown_model() {
        let message = error(
            ".subckt c A Y VGND VNB\n*.PININFO A:I Y:O\nMN0 Y A VGND VNB nfet_03v3 w=0.65 l=0.5\n.ends c\n",
        );
        assert_eq!(message, "unknown model nfet_03v3 at cell.sp:3");

        let message = error(
            ".subckt top A Y\nXinv A Y sky130_fd_sc_hd__inv_9\n.ends\n.subckt other A\n.ends\n",
        );
        assert_eq!(message, "unknown model sky130_fd_sc_hd__inv_9 at cell.sp:2");

        let message = error(".subckt c a b\nD1 a b pdiode area=1\n.ends\n");
        assert_eq!(message, "unknown model pdiode at cell.sp:2");
    }

    #[test]
    fn bad_values() {
        let message =
            error(".subckt c A Y VGND VNB\nMN0 Y A VGND VNB nfet_01v8 w=0.6.5 l=0.15\n.ends\n");
        assert_eq!(message, "bad number w=0.6.5 on MN0 at cell.sp:2");

        let message =
            error(".subckt c A Y VGND VNB\nMN0 Y A VGND VNB nfet_01v8 w=6.5e-07 l=0.15\n.ends\n");
        assert!(
            message.contains("is not a size in um at cell.sp:2"),
            "{message}"
        );

        let message = error(".subckt c A Y VGND VNB\nMN0 Y A VGND VNB nfet_01v8 w=0.65\n.ends\n");
        assert_eq!(message, "MN0 has no l at cell.sp:2");

        let message = error(".subckt c A Y VGND VNB\n\nMN0 Y A VGND VNB nfet_01v8\n.ends\n");
        assert_eq!(message, "MN0 has no w at cell.sp:3");

        let message = error(
            ".subckt c A Y VGND VNB\nMN0 Y A VGND VNB nfet_01v8 w=0.65 l=0.15 dw=0.1\n.ends\n",
        );
        assert_eq!(message, "unknown parameter dw on MN0 at cell.sp:2");

        let message =
            error(".subckt c A Y VGND VNB\nMN0 Y A VGND VNB nfet_01v8 w=0.65 l=0.15 w=1\n.ends\n");
        assert_eq!(message, "w given twice on MN0 at cell.sp:2");

        let message =
            error(".subckt c A Y VGND VNB\nMN0 Y A VGND VNB nfet_01v8 w={w*2} l=0.15\n.ends\n");
        assert!(message.starts_with("bad number w={w*2}"), "{message}");

        let message =
            error(".subckt c A Y VGND VNB\nMN0 Y A VGND VNB nfet_01v8 w==1 l=0.15\n.ends\n");
        assert!(
            message.starts_with("cannot read") && message.ends_with("cell.sp:2"),
            "{message}"
        );

        let message =
            error(".subckt c A Y VGND VNB\nMN0 Y A VGND VNB nfet_01v8 w=0.65 l=0.15 VNB\n.ends\n");
        assert_eq!(
            message,
            "stray VNB after the parameters of MN0 at cell.sp:2"
        );
    }

    #[test]
    fn error_names_continuation_line() {
        let text = ".SUBCKT c A Y VGND VNB\n\
                    MMN0 Y A VGND VNB nfet_01v8 m=1 w=0.65 l=0.15 mult=1 sa=0.265\n\
                    + sb=0.265 sd=zero\n\
                    .ENDS c\n";
        assert_eq!(error(text), "bad number sd=zero on MMN0 at cell.sp:3");
    }

    #[test]
    fn structure_errors() {
        assert_eq!(
            error(".subckt c a\n.param x=1\n.ends\n"),
            "unsupported control line .param at cell.sp:2"
        );
        assert_eq!(
            error("\n.subckt c a\n"),
            "subcircuit c at cell.sp:2 has no .ends"
        );
        assert_eq!(
            error(".subckt c a\n.subckt d b\n.ends\n"),
            "subcircuit opened inside c at cell.sp:2"
        );
        assert_eq!(
            error(".SUBCKT c a\n.ENDS d\n"),
            ".ends d does not close c at cell.sp:2"
        );
        assert_eq!(error(".ends\n"), ".ends without .subckt at cell.sp:1");
        assert_eq!(
            error(".subckt c a\n.ends\n.subckt C a\n.ends\n"),
            "subcircuit C defined twice at cell.sp:3"
        );
        assert_eq!(
            error(".subckt c a w=1\n.ends\n"),
            "subcircuit parameter w is not supported at cell.sp:1"
        );
        assert_eq!(
            error(".SUBCKT c A Y\n*.PININFO A:I Z:O\n.ENDS c\n"),
            "pin Z in *.PININFO is not a port of c at cell.sp:2"
        );
        assert_eq!(
            error(".SUBCKT c A Y\n*.PININFO A:I Y:Q\n.ENDS c\n"),
            "pin Y in *.PININFO has unknown direction Q at cell.sp:2"
        );
        assert_eq!(
            error(".subckt c a\n*.PININFO a:I\n+ b\n.ends\n"),
            "continuation line with nothing to continue at cell.sp:3"
        );
    }

    #[test]
    fn missing_subcircuit() {
        let message = format!("{:#}", find(hd(), "sky130_fd_sc_hd__nokit_1").unwrap_err());
        assert_eq!(
            message,
            format!(
                "no subcircuit sky130_fd_sc_hd__nokit_1 in {}",
                hd_path().display()
            )
        );

        let message = format!(
            "{:#}",
            parse_file_one(&hdll_path(), "sky130_fd_sc_hdll__nokit_1").unwrap_err()
        );
        assert_eq!(
            message,
            format!(
                "no subcircuit sky130_fd_sc_hdll__nokit_1 in {}",
                hdll_path().display()
            )
        );

        let message = format!("{:#}", find(&[], "inv").unwrap_err());
        assert_eq!(message, "no subcircuit inv in an empty netlist");
    }

    #[test]
    fn case_file_error_names_path() {
        let path = case("resistor.cdl");
        let message = format!("{:#}", parse_file(&path).unwrap_err());
        assert_eq!(
            message,
            format!("unknown model 10k at {}:7", path.display())
        );

        let missing = case("absent.cdl");
        assert!(format!("{:#}", parse_file(&missing).unwrap_err()).contains("absent.cdl"));
    }

    // Line forms

    #[test]
    fn continuations_and_comments() {
        let text = "* library header\n\
                    .include models.spice\n\
                    garbage outside any cell\n\
                    \n\
                    .Subckt buf A X $ ports continue below\n\
                    + VGND VNB\n\
                    * comment inside\n\
                    + VPB VPWR\n\
                    *.PININFO A:I X:O\n\
                    *.PININFO VGND:I VNB:I VPB:I VPWR:I\n\
                    MMN0 a$b A VGND VNB nfet_01v8 m=2 $ inline\n\
                    * between a statement and its continuation\n\
                    + w=0.65 l=0.15 mult=3\n\
                    +   sa=0.265 sb = 0.265 SD=0.28 topography=normal area=0.063 perim=1.14\n\
                    xp0 X a$b VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1e+06u L={150000u}\n\
                    .ENDS buf\n\
                    .end\n";
        let cells = parse(text, "buf.cdl").unwrap();
        assert_eq!(cells.len(), 1);
        let cell = &cells[0];
        assert_eq!(cell.line, 5);
        assert_eq!(cell.ports, ["A", "X", "VGND", "VNB", "VPB", "VPWR"]);

        let n = &cell.devices[0];
        assert_eq!(
            (n.drain.as_str(), n.kind, n.w, n.l, n.m),
            ("a$b", Kind::N, 0.65, 0.15, 6.0)
        );
        assert_eq!(
            n.extra,
            [
                ("sa".to_string(), 0.265),
                ("sb".to_string(), 0.265),
                ("sd".to_string(), 0.28)
            ]
        );

        let p = &cell.devices[1];
        assert_eq!(
            (p.name.as_str(), p.kind, p.w, p.l, p.m),
            ("xp0", Kind::P, 1.0, 0.15, 1.0)
        );
    }

    #[test]
    fn crlf_lines() {
        let text = ".subckt c A Y VGND VNB\r\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u\r\n+ l=150000u\r\n.ends\r\n";
        let cell = parse(text, "c.sp").unwrap().remove(0);
        assert_eq!((cell.devices[0].w, cell.devices[0].l), (0.65, 0.15));
    }

    #[test]
    fn kit_elements() {
        let text = ".SUBCKT tie LO HI VGND VPWR VNB\n\
                    rI12 VGND LO sky130_fd_pr__res_generic_po\n\
                    rI13 HI VPWR short\n\
                    dI7 VNB LO ndiode m=1 area=0.4347 pj=2.64\n\
                    XD0 VNB HI sky130_fd_pr__diode_pw2nd_05v5 perim=2.64e+06 area=4.347e+11\n\
                    .ENDS tie\n";
        let cell = parse(text, "tie.cdl").unwrap().remove(0);
        assert!(cell.devices.is_empty());
        let models: Vec<&str> = cell
            .others
            .iter()
            .map(|element| element.model.as_str())
            .collect();
        assert_eq!(
            models,
            [
                "sky130_fd_pr__res_generic_po",
                "short",
                "ndiode",
                "sky130_fd_pr__diode_pw2nd_05v5"
            ]
        );
        assert_eq!(cell.others[2].params[1], ("area".to_string(), 0.4347));
        let text = to_spice(&cell);
        assert!(text.contains("\nrI13 HI VPWR short\n"), "{text}");
        assert!(
            text.contains("\ndI7 VNB LO ndiode m=1 area=0.4347 pj=2.64\n"),
            "{text}"
        );
        assert!(
            text.contains(
                "\nXD0 VNB HI sky130_fd_pr__diode_pw2nd_05v5 perim=2640000 area=434700000000\n"
            ),
            "{text}"
        );

        let message = error(".subckt c a b\nr1 a b c short\n.ends\n");
        assert_eq!(
            message,
            "r1 has 3 terminals where short needs 2 at cell.sp:2"
        );
    }

    #[test]
    fn hierarchy() {
        let text = ".subckt top A Y VGND VNB\n\
                    Xu0 A Y VGND VNB leaf\n\
                    .ends\n\
                    .subckt leaf A Y VGND VNB\n\
                    X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n\
                    .ends\n";
        let cells = parse(text, "top.sp").unwrap();
        assert_eq!(cells[0].others[0].model, "leaf");
        assert_eq!(parse_one(text, "top.sp", "top").unwrap(), cells[0]);
    }

    // Fast path

    #[test]
    fn parse_one_matches_full_parse() {
        let text = std::fs::read_to_string(hd_path()).unwrap();
        let file = hd_path().display().to_string();
        for name in [
            "sky130_fd_sc_hd__a2bb2o_1",
            "sky130_fd_sc_hd__a21oi_2",
            "sky130_fd_sc_hd__lpflow_isobufsrckapwr_16",
            "sky130_fd_sc_hd__macro_sparecell",
            &hd().last().unwrap().name,
        ] {
            assert_eq!(
                &parse_one(&text, &file, name).unwrap(),
                find(hd(), name).unwrap(),
                "{name}"
            );
        }

        let cell = parse_file_one(&hdll_path(), "sky130_fd_sc_hdll__dfrtp_1").unwrap();
        assert_eq!(&cell, find(hdll(), "sky130_fd_sc_hdll__dfrtp_1").unwrap());
    }

    // Rendering

    #[test]
    fn spice_text() {
        let text = ".SUBCKT inv A Y VGND VNB VPB VPWR\n\
                    MMN0 Y A VGND VNB nfet_01v8 m=1 w=0.65 l=0.15 mult=1 sa=0.265\n\
                    + sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14\n\
                    MMP0 Y A VPWR VPB pfet_01v8_hvt m=2 w=1.0 l=0.18 mult=1\n\
                    .ENDS inv\n";
        let mut cell = parse(text, "inv.cdl").unwrap().remove(0);
        normalise_cdl(&mut cell);
        assert_eq!(
            to_spice(&cell),
            ".subckt inv A Y VGND VNB VPB VPWR\n\
             XMMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 sa=0.265 sb=0.265 sd=0.28\n\
             XMMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.18 m=2\n\
             .ends\n"
        );
    }

    #[test]
    fn round_trip_cells() {
        let hd_cell = find(hd(), "sky130_fd_sc_hd__a21oi_2").unwrap();
        let again = parse(&to_spice(hd_cell), "again.sp").unwrap().remove(0);
        assert_eq!(again.name, hd_cell.name);
        assert_eq!(again.ports, hd_cell.ports);
        assert_eq!(again.devices, hd_cell.devices);

        let mut hdll_cell = find(hdll(), "sky130_fd_sc_hdll__dfrtp_1").unwrap().clone();
        normalise_cdl(&mut hdll_cell);
        let again = parse(&to_spice(&hdll_cell), "again.sp").unwrap().remove(0);
        assert_eq!(again.ports, hdll_cell.ports);
        assert_eq!(
            devices_without_names(&again),
            devices_without_names(&hdll_cell)
        );
        for (device, original) in again.devices.iter().zip(&hdll_cell.devices) {
            assert_eq!(device.name, format!("X{}", original.name));
        }
    }

    #[test]
    fn round_trip_whole_files() {
        for cells in [hd(), hdll()] {
            let mut cells = cells.to_vec();
            let text: String = cells
                .iter_mut()
                .map(|cell| {
                    normalise_cdl(cell);
                    to_spice(cell)
                })
                .collect();
            let again = parse(&text, "again.sp").unwrap();
            assert_eq!(again.len(), cells.len());
            for (cell, original) in again.iter().zip(&cells) {
                assert_eq!(cell.name, original.name);
                assert_eq!(cell.ports, original.ports);
                assert_eq!(cell.others, original.others);
                assert_eq!(
                    devices_without_names(cell),
                    devices_without_names(original),
                    "{}",
                    cell.name
                );
            }
        }
    }
}
