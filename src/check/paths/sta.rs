//! OpenSTA's side of the path check: the mapped netlist, its SPEF, the timed paths and the SDF
//! read back

use std::collections::{BTreeMap, BTreeSet};
use std::fmt::Write as _;
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};

use anyhow::{Context, Result, anyhow, bail};

use crate::liberty::reader::read_written;
use crate::liberty::syntax::{self, Group};
use crate::logic::parse_expr;

pub const SCRIPT: &str = "tcl/paths.tcl";

// constraints of both sessions, in seconds and farads
const CLOCK_PERIOD: f64 = 10e-9;
pub const TRANSITION: f64 = 50e-12;
/// set_load on every output port
pub const OUTPUT_LOAD: f64 = 2e-15;

/// Largest difference in the longest path's arrival between the first session and the second,
/// which reads the first one's SDF.
pub const SDF_TOLERANCE: f64 = 0.1e-12;

// path reports

/// One pin line of an OpenSTA path report
#[derive(Debug, Clone, PartialEq)]
pub struct Step {
    pub instance: String,
    pub pin: String,
    pub cell: String,
    /// '^' true, 'v' false
    pub rising: bool,
    /// farads, on output pin lines only
    pub cap: Option<f64>,
    /// seconds
    pub slew: f64,
    /// seconds, the Delay column
    pub delay: f64,
    /// seconds, the Time column (arrival)
    pub time: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct TimedPath {
    /// launching flop instance
    pub startpoint: String,
    /// capturing flop instance
    pub endpoint: String,
    /// Path Type: max (true) or min
    pub max: bool,
    /// from the launching flop's CLK pin to the capturing flop's D pin
    pub steps: Vec<Step>,
    /// data arrival time, seconds
    pub arrival: f64,
}

impl TimedPath {
    /// Cells on the path between the launching and the capturing flop.
    pub fn stages(&self) -> usize {
        let outputs = self.steps.iter().filter(|step| step.cap.is_some()).count();
        // the launching flop drives the first output pin
        outputs.saturating_sub(1)
    }
}

/// The paths of an OpenSTA report made with `report_checks -fields {slew cap input_pins}`, in
/// the report's order. Figures are read in the report's units, `time_unit` seconds and
/// `cap_unit` farads. Every line from the column dashes down to "data arrival time" must be a
/// clock line or a pin line; the required-time part below it is passed over up to the slack.
pub fn parse_report(text: &str, time_unit: f64, cap_unit: f64) -> Result<Vec<TimedPath>> {
    let lines: Vec<&str> = text.lines().collect();
    let mut paths = Vec::new();
    let mut index = 0;
    while index < lines.len() {
        let line = lines[index].trim();
        if line.is_empty() {
            index += 1;
            continue;
        }
        if !line.starts_with("Startpoint:") {
            bail!("line {}: expected a path's Startpoint, found `{line}`", index + 1);
        }
        let (path, next) = parse_path(&lines, index, time_unit, cap_unit)?;
        paths.push(path);
        index = next;
    }
    if paths.is_empty() {
        bail!("no path in the report: no Startpoint line");
    }
    Ok(paths)
}

/// The path whose Startpoint is at line index `start`, and the index of the line after it.
fn parse_path(lines: &[&str], start: usize, time_unit: f64, cap_unit: f64) -> Result<(TimedPath, usize)> {
    let mut index = start;
    let mut next_line = |what: &str| -> Result<(usize, &str)> {
        while index < lines.len() && lines[index].trim().is_empty() {
            index += 1;
        }
        let found = lines.get(index).map(|line| line.trim()).ok_or_else(|| anyhow!("the report ends before {what}"))?;
        index += 1;
        Ok((index, found))
    };

    // header
    let (at, line) = next_line("the Startpoint")?;
    let startpoint = point(line, "Startpoint:", at)?;
    let (at, line) = next_line("the Endpoint")?;
    let endpoint = point(line, "Endpoint:", at)?;
    let (at, line) = next_line("the Path Group")?;
    if !line.starts_with("Path Group:") {
        bail!("line {at}: expected the Path Group, found `{line}`");
    }
    let (at, line) = next_line("the Path Type")?;
    let max = match line.strip_prefix("Path Type:").map(str::trim) {
        Some("max") => true,
        Some("min") => false,
        _ => bail!("line {at}: expected Path Type max or min, found `{line}`"),
    };
    let (at, line) = next_line("the column names")?;
    let columns: Vec<&str> = line.split_whitespace().collect();
    if columns != ["Cap", "Slew", "Delay", "Time", "Description"] {
        bail!("line {at}: expected the columns Cap Slew Delay Time Description, found `{line}`");
    }
    let (at, line) = next_line("the column dashes")?;
    if !is_dashes(line) {
        bail!("line {at}: expected a line of dashes, found `{line}`");
    }

    // launch, up to the data arrival time
    let mut steps: Vec<Step> = Vec::new();
    let mut previous = 0.0;
    let arrival = loop {
        let Some(text) = lines.get(index) else {
            bail!("the path from line {} ends with no data arrival time", start + 1);
        };
        index += 1;
        let at = index;
        let line = text.trim();
        if line.is_empty() {
            bail!("line {at}: a blank line before the data arrival time");
        }
        let fields: Vec<&str> = line.split_whitespace().collect();
        let garbled = || anyhow!("line {at}: cannot read `{line}`");
        match fields[..] {
            [time, "data", "arrival", "time"] => {
                let (time, places) = figure(time).ok_or_else(garbled)?;
                let last = steps.last().ok_or_else(|| anyhow!("line {at}: a data arrival time with no pin line above it"))?;
                if (last.time / time_unit - time).abs() > rounding(places) {
                    bail!("line {at}: the data arrival time {time} is not the last pin's time {}", last.time / time_unit);
                }
                break time * time_unit;
            }
            [delay, time, "clock", "network", "delay", "(ideal)" | "(propagated)"] => {
                let (delay, _) = figure(delay).ok_or_else(garbled)?;
                let (time, places) = figure(time).ok_or_else(garbled)?;
                follows(previous, delay, time, places, at)?;
                previous = time;
            }
            [slew, delay, time, "clock", _, "(rise" | "(fall", "edge)"] => {
                figure(slew).ok_or_else(garbled)?;
                let (delay, _) = figure(delay).ok_or_else(garbled)?;
                let (time, places) = figure(time).ok_or_else(garbled)?;
                follows(previous, delay, time, places, at)?;
                previous = time;
            }
            _ => {
                let (step, places) = pin_line(&fields, time_unit, cap_unit).ok_or_else(garbled)?;
                follows(previous, step.delay / time_unit, step.time / time_unit, places, at)?;
                previous = step.time / time_unit;
                steps.push(step);
            }
        }
    };

    // required time, up to the slack
    loop {
        let Some(text) = lines.get(index) else {
            bail!("the path from line {} ends with no slack line", start + 1);
        };
        index += 1;
        let line = text.trim();
        if line.starts_with("Startpoint:") {
            bail!("line {index}: the path from line {} has no slack line", start + 1);
        }
        if line.ends_with("slack (MET)") || line.ends_with("slack (VIOLATED)") {
            break;
        }
    }

    let (Some(first), Some(last)) = (steps.first(), steps.last()) else {
        bail!("the path from line {} has no pin line", start + 1);
    };
    if first.instance != startpoint || last.instance != endpoint {
        bail!(
            "the path from line {} runs from {} to {}, but its Startpoint is {startpoint} and its Endpoint {endpoint}",
            start + 1,
            first.instance,
            last.instance
        );
    }
    Ok((TimedPath { startpoint, endpoint, max, steps, arrival }, index))
}

fn point(line: &str, label: &str, at: usize) -> Result<String> {
    line.strip_prefix(label)
        .and_then(|rest| rest.split_whitespace().next())
        .map(str::to_string)
        .ok_or_else(|| anyhow!("line {at}: expected {label} NAME, found `{line}`"))
}

fn is_dashes(line: &str) -> bool {
    !line.is_empty() && line.chars().all(|c| c == '-')
}

/// A report figure and its number of decimal places.
fn figure(text: &str) -> Option<(f64, usize)> {
    let value: f64 = text.parse().ok()?;
    if !value.is_finite() || !text.chars().all(|c| c.is_ascii_digit() || c == '.' || c == '-') {
        return None;
    }
    let places = text.split_once('.').map_or(0, |(_, decimals)| decimals.len());
    Some((value, places))
}

/// How far apart two sums of rounded figures may lie: three roundings of half the last place.
fn rounding(places: usize) -> f64 {
    1.5 * 10f64.powi(-(places as i32)) * (1.0 + 1e-9)
}

/// Each line's time is the time above plus its delay, within the rounding of the figures.
fn follows(previous: f64, delay: f64, time: f64, places: usize, at: usize) -> Result<()> {
    if (previous + delay - time).abs() > rounding(places) {
        bail!("line {at}: the time {time} is not the time above, {previous}, plus the delay {delay}");
    }
    Ok(())
}

/// `[cap] slew delay time EDGE instance/pin (cell)`, and the decimal places of its time
fn pin_line(fields: &[&str], time_unit: f64, cap_unit: f64) -> Option<(Step, usize)> {
    let edge = fields.iter().position(|field| *field == "^" || *field == "v")?;
    let [name, cell] = fields[edge + 1..] else { return None };
    let cell = cell.strip_prefix('(')?.strip_suffix(')')?;
    let (instance, pin) = name.rsplit_once('/')?;
    if instance.is_empty() || pin.is_empty() || cell.is_empty() {
        return None;
    }
    let figures: Vec<(f64, usize)> = fields[..edge].iter().map(|field| figure(field)).collect::<Option<_>>()?;
    let places = figures.last()?.1;
    let numbers: Vec<f64> = figures.iter().map(|(value, _)| *value).collect();
    let (cap, slew, delay, time) = match numbers[..] {
        [slew, delay, time] => (None, slew, delay, time),
        [cap, slew, delay, time] => (Some(cap * cap_unit), slew, delay, time),
        _ => return None,
    };
    let step = Step {
        instance: instance.to_string(),
        pin: pin.to_string(),
        cell: cell.to_string(),
        rising: fields[edge] == "^",
        cap,
        slew: slew * time_unit,
        delay: delay * time_unit,
        time: time * time_unit,
    };
    Some((step, places))
}

/// The `count` paths of latest arrival, latest first. OpenSTA orders its report by slack, and
/// setup time differs from one endpoint to the next, so the order is made here; paths of equal
/// arrival keep the report's order.
pub fn longest(mut paths: Vec<TimedPath>, count: usize) -> Vec<TimedPath> {
    paths.sort_by(|a, b| b.arrival.total_cmp(&a.arrival));
    paths.truncate(count);
    paths
}

/// The `count` paths of earliest arrival, earliest first; paths of equal arrival keep the
/// report's order.
pub fn shortest(mut paths: Vec<TimedPath>, count: usize) -> Vec<TimedPath> {
    paths.sort_by(|a, b| a.arrival.total_cmp(&b.arrival));
    paths.truncate(count);
    paths
}

/// The longest path's arrival as the first session gave it against the arrival of the same path
/// with the SDF read back.
pub fn arrivals_agree(first: f64, with_sdf: f64) -> Result<()> {
    let difference = with_sdf - first;
    if !difference.is_finite() || difference.abs() > SDF_TOLERANCE {
        bail!(
            "the arrival with the SDF read back is {:.6} ns, {:+.4} ps from {:.6} ns without it, more than {} ps",
            with_sdf * 1e9,
            difference * 1e12,
            first * 1e9,
            SDF_TOLERANCE * 1e12
        );
    }
    Ok(())
}

// mapped netlist

/// A library pin's direction
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Direction {
    Input,
    Output,
    Inout,
}

/// One cell of the mapped netlist
#[derive(Debug, Clone, PartialEq)]
pub struct Instance {
    pub cell: String,
    /// pin to net; a pin left open is not listed
    pub pins: BTreeMap<String, String>,
}

/// The mapped netlist: each instance's cell and its pins' nets, and the design's ports
#[derive(Debug, Clone, PartialEq)]
pub struct Netlist {
    pub top: String,
    /// port bits in the order declared, a bus as "name[3]"
    pub inputs: Vec<String>,
    pub outputs: Vec<String>,
    pub instances: BTreeMap<String, Instance>,
    /// every declared wire bit to the net it is part of once assign statements are resolved
    pub nets: BTreeMap<String, String>,
    /// cell to pin to direction, for the cells of `instances`; empty until
    /// `read_directions`
    pub directions: BTreeMap<String, BTreeMap<String, Direction>>,
}

impl Netlist {
    /// Takes the direction of every instance pin from a Liberty library. Fails on a cell or pin
    /// the library does not hold, or a pin with no input, output, inout or internal direction.
    pub fn read_directions(&mut self, library: &Group) -> Result<()> {
        let mut directions = BTreeMap::new();
        for (name, instance) in &self.instances {
            if directions.contains_key(&instance.cell) {
                continue;
            }
            let cell = library
                .group("cell", &instance.cell)
                .ok_or_else(|| anyhow!("instance {name}: cell {} is not in the library", instance.cell))?;
            let mut pins = BTreeMap::new();
            for pin in cell.groups("pin") {
                let pin_name = pin.name().unwrap_or_default();
                let direction = match pin.simple("direction").map(|value| value.text()) {
                    Some("input") => Direction::Input,
                    Some("output") => Direction::Output,
                    Some("inout") => Direction::Inout,
                    // no net reaches an internal pin
                    Some("internal") => continue,
                    other => bail!("line {}: pin {pin_name} of {} has direction {other:?}", pin.line, instance.cell),
                };
                pins.insert(pin_name.to_string(), direction);
            }
            directions.insert(instance.cell.clone(), pins);
        }
        for (name, instance) in &self.instances {
            for pin in instance.pins.keys() {
                if !directions[&instance.cell].contains_key(pin) {
                    bail!("instance {name}: {} has no pin {pin} in the library", instance.cell);
                }
            }
        }
        self.directions = directions;
        Ok(())
    }

    fn direction(&self, instance: &str, cell: &str, pin: &str) -> Direction {
        // read_directions has checked every instance pin
        *self
            .directions
            .get(cell)
            .and_then(|pins| pins.get(pin))
            .unwrap_or_else(|| panic!("no direction of {instance}/{pin} ({cell}): Netlist::read_directions was not called"))
    }

    /// (instance, pin) of every cell input pin on the net. Panics where the directions were not
    /// read with `read_directions`.
    pub fn fanout(&self, net: &str) -> Vec<(String, String)> {
        let mut pins = Vec::new();
        for (name, instance) in &self.instances {
            for (pin, on) in &instance.pins {
                if on == net && self.direction(name, &instance.cell, pin) == Direction::Input {
                    pins.push((name.clone(), pin.clone()));
                }
            }
        }
        pins
    }

    /// Output ports on the net.
    pub fn output_ports(&self, net: &str) -> Vec<String> {
        self.outputs.iter().filter(|port| self.nets.get(*port).is_some_and(|on| on == net)).cloned().collect()
    }

    /// What the net drives: its cell input pins and its output ports. This is the fanout the
    /// wire rule takes, counted as OpenSTA counts it for a wire-load model.
    pub fn loads(&self, net: &str) -> usize {
        self.fanout(net).len() + self.output_ports(net).len()
    }
}

/// A mapped netlist file read and given its pin directions from `library`.
pub fn load_mapped(path: &Path, library: &Group) -> Result<Netlist> {
    let text = std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
    let mut netlist = read_mapped(&text).with_context(|| format!("reading {}", path.display()))?;
    netlist.read_directions(library).with_context(|| format!("{}", path.display()))?;
    Ok(netlist)
}

#[derive(Debug, Clone, PartialEq)]
enum Token {
    Name(String),
    Number(String),
    Symbol(char),
}

fn lex(text: &str) -> Result<Vec<(Token, usize)>> {
    let bytes = text.as_bytes();
    let mut tokens = Vec::new();
    let mut line = 1;
    let mut index = 0;
    while index < bytes.len() {
        let byte = bytes[index];
        let rest = &text[index..];
        if byte == b'\n' {
            line += 1;
            index += 1;
        } else if byte.is_ascii_whitespace() {
            index += 1;
        } else if rest.starts_with("//") {
            index += rest.find('\n').unwrap_or(rest.len());
        } else if rest.starts_with("/*") {
            let end = rest.find("*/").ok_or_else(|| anyhow!("line {line}: a comment that never ends"))?;
            line += rest[..end].matches('\n').count();
            index += end + 2;
        } else if byte == b'\\' {
            let name = rest.split_whitespace().next().unwrap_or(rest);
            bail!("line {line}: the escaped name {name} is not read; the path check takes plain names only");
        } else if byte.is_ascii_alphabetic() || byte == b'_' {
            let length = rest.find(|c: char| !(c.is_ascii_alphanumeric() || c == '_' || c == '$')).unwrap_or(rest.len());
            tokens.push((Token::Name(rest[..length].to_string()), line));
            index += length;
        } else if byte.is_ascii_digit() {
            let mut length = rest.find(|c: char| !c.is_ascii_digit()).unwrap_or(rest.len());
            if rest[length..].starts_with('\'') {
                length += 1;
                length += rest[length..].find(|c: char| !(c.is_ascii_alphanumeric() || c == '_')).unwrap_or(rest.len() - length);
            }
            tokens.push((Token::Number(rest[..length].to_string()), line));
            index += length;
        } else if "()[]:;,.{}=".contains(byte as char) {
            tokens.push((Token::Symbol(byte as char), line));
            index += 1;
        } else {
            let found = rest.chars().next().unwrap_or_default();
            bail!("line {line}: unexpected `{found}`");
        }
    }
    Ok(tokens)
}

/// One bit of an expression
#[derive(Debug, Clone, PartialEq)]
enum Bit {
    Net(String),
    Constant(bool),
}

impl Bit {
    fn name(&self) -> String {
        match self {
            Bit::Net(name) => name.clone(),
            Bit::Constant(value) => constant_net(*value),
        }
    }
}

fn constant_net(value: bool) -> String {
    if value { "1'b1" } else { "1'b0" }.to_string()
}

/// A wire's declared range, or none for a single bit.
type Range = Option<(i64, i64)>;

struct Parser {
    tokens: Vec<(Token, usize)>,
    position: usize,
    wires: BTreeMap<String, Range>,
}

impl Parser {
    fn line(&self) -> usize {
        self.tokens.get(self.position).or(self.tokens.last()).map_or(0, |(_, line)| *line)
    }

    fn next(&mut self) -> Result<Token> {
        let (token, _) = self.tokens.get(self.position).cloned().ok_or_else(|| anyhow!("the netlist ends early"))?;
        self.position += 1;
        Ok(token)
    }

    fn peek(&self) -> Option<&Token> {
        self.tokens.get(self.position).map(|(token, _)| token)
    }

    fn symbol(&mut self, expected: char) -> Result<()> {
        let line = self.line();
        match self.next()? {
            Token::Symbol(found) if found == expected => Ok(()),
            found => bail!("line {line}: expected `{expected}`, found {}", shown(&found)),
        }
    }

    fn take_symbol(&mut self, expected: char) -> bool {
        if self.peek() == Some(&Token::Symbol(expected)) {
            self.position += 1;
            true
        } else {
            false
        }
    }

    fn name(&mut self) -> Result<String> {
        let line = self.line();
        match self.next()? {
            Token::Name(name) => Ok(name),
            found => bail!("line {line}: expected a name, found {}", shown(&found)),
        }
    }

    fn integer(&mut self) -> Result<i64> {
        let line = self.line();
        match self.next()? {
            Token::Number(text) if text.chars().all(|c| c.is_ascii_digit()) => {
                text.parse().map_err(|_| anyhow!("line {line}: cannot read the index {text}"))
            }
            found => bail!("line {line}: expected an index, found {}", shown(&found)),
        }
    }

    fn range(&mut self) -> Result<Range> {
        if !self.take_symbol('[') {
            return Ok(None);
        }
        let left = self.integer()?;
        self.symbol(':')?;
        let right = self.integer()?;
        self.symbol(']')?;
        Ok(Some((left, right)))
    }

    /// `[range] name, name ;` after a declaration's keyword
    fn declaration(&mut self) -> Result<Vec<(String, Range)>> {
        let line = self.line();
        if self.peek() == Some(&Token::Name("wire".to_string())) {
            self.position += 1;
        }
        let range = self.range()?;
        let mut names = Vec::new();
        loop {
            let name = self.name()?;
            match self.wires.get(&name) {
                Some(declared) if *declared != range => bail!("line {line}: {name} is declared twice with different ranges"),
                _ => {
                    self.wires.insert(name.clone(), range);
                }
            }
            names.push((name, range));
            if !self.take_symbol(',') {
                break;
            }
        }
        self.symbol(';')?;
        Ok(names)
    }

    /// The bits of an expression, most significant first.
    fn expression(&mut self) -> Result<Vec<Bit>> {
        let line = self.line();
        match self.next()? {
            Token::Symbol('{') => {
                let mut bits = self.expression()?;
                while self.take_symbol(',') {
                    bits.extend(self.expression()?);
                }
                self.symbol('}')?;
                Ok(bits)
            }
            Token::Number(text) => constant_bits(&text).map_err(|e| anyhow!("line {line}: {e}")),
            Token::Name(name) => {
                let range = *self.wires.get(&name).ok_or_else(|| anyhow!("line {line}: {name} is not declared"))?;
                let (left, right) = if self.take_symbol('[') {
                    let left = self.integer()?;
                    let right = if self.take_symbol(':') { self.integer()? } else { left };
                    self.symbol(']')?;
                    (left, right)
                } else {
                    match range {
                        Some((left, right)) => (left, right),
                        None => return Ok(vec![Bit::Net(name)]),
                    }
                };
                let Some((high, low)) = range.map(|(a, b)| (a.max(b), a.min(b))) else {
                    bail!("line {line}: {name} is a single bit and takes no index");
                };
                if [left, right].iter().any(|index| *index < low || *index > high) {
                    bail!("line {line}: {name}[{left}:{right}] lies outside [{high}:{low}]");
                }
                let indices: Vec<i64> = if left >= right { (right..=left).rev().collect() } else { (left..=right).collect() };
                Ok(indices.into_iter().map(|index| Bit::Net(format!("{name}[{index}]"))).collect())
            }
            found => bail!("line {line}: expected an expression, found {}", shown(&found)),
        }
    }
}

fn shown(token: &Token) -> String {
    match token {
        Token::Name(text) | Token::Number(text) => format!("`{text}`"),
        Token::Symbol(symbol) => format!("`{symbol}`"),
    }
}

/// A sized constant such as 1'b0, 4'hA or 8'd3, most significant bit first.
fn constant_bits(text: &str) -> Result<Vec<Bit>> {
    let (size, rest) = text.split_once('\'').ok_or_else(|| anyhow!("the unsized number {text} is not read"))?;
    let size: usize = size.parse().map_err(|_| anyhow!("cannot read the size of {text}"))?;
    let mut chars = rest.chars();
    let base = chars.next().map(|c| c.to_ascii_lowercase()).ok_or_else(|| anyhow!("{text} has no base"))?;
    let digits: String = chars.filter(|c| *c != '_').collect();
    if size == 0 || digits.is_empty() {
        bail!("cannot read the constant {text}");
    }
    let mut bits: Vec<bool> = Vec::new();
    match base {
        'd' => {
            let value: u128 = digits.parse().map_err(|_| anyhow!("cannot read the constant {text}"))?;
            bits = (0..128).rev().map(|shift| value >> shift & 1 == 1).collect();
        }
        'b' | 'o' | 'h' => {
            let (width, radix) = match base {
                'b' => (1, 2),
                'o' => (3, 8),
                _ => (4, 16),
            };
            for digit in digits.chars() {
                let value = digit
                    .to_digit(radix)
                    .ok_or_else(|| anyhow!("the constant {text} holds `{digit}`, not a 0 or 1 bit"))?;
                bits.extend((0..width).rev().map(|shift| value >> shift & 1 == 1));
            }
        }
        _ => bail!("cannot read the base of {text}"),
    }
    // to the declared size: leading bits dropped or zeros added
    let bits: Vec<bool> = if bits.len() >= size {
        if bits[..bits.len() - size].iter().any(|bit| *bit) {
            bail!("the constant {text} does not fit in {size} bits");
        }
        bits[bits.len() - size..].to_vec()
    } else {
        std::iter::repeat_n(false, size - bits.len()).chain(bits).collect()
    };
    Ok(bits.into_iter().map(Bit::Constant).collect())
}

/// Sets of names made one net by assign statements
struct Aliases {
    parent: BTreeMap<String, String>,
}

impl Aliases {
    fn root(&self, name: &str) -> String {
        let mut name = name.to_string();
        while let Some(parent) = self.parent.get(&name) {
            if *parent == name {
                break;
            }
            name = parent.clone();
        }
        name
    }

    fn join(&mut self, a: &str, b: &str) {
        let (a, b) = (self.root(a), self.root(b));
        if a != b {
            self.parent.insert(a, b);
        }
    }
}

/// Yosys `write_verilog -noattr -noexpr` output: one module of cell instances connected by name,
/// wires and assign statements. A bus bit is named "name[3]", a constant on a pin is the net
/// "1'b0" or "1'b1", and wires joined by assign statements are one net, named after a constant,
/// else an input port, else an output port, else a wire on an assign's right-hand side. Pin
/// directions are not known here: see `Netlist::read_directions`.
pub fn read_mapped(text: &str) -> Result<Netlist> {
    let mut parser = Parser { tokens: lex(text)?, position: 0, wires: BTreeMap::new() };

    // module header
    let line = parser.line();
    if parser.name()? != "module" {
        bail!("line {line}: expected `module`");
    }
    let top = parser.name()?;
    let mut ports = Vec::new();
    parser.symbol('(')?;
    if !parser.take_symbol(')') {
        loop {
            ports.push(parser.name()?);
            if !parser.take_symbol(',') {
                break;
            }
        }
        parser.symbol(')')?;
    }
    parser.symbol(';')?;

    let mut input_names = Vec::new();
    let mut output_names = Vec::new();
    let mut instances = BTreeMap::new();
    let mut assigns: Vec<(Vec<Bit>, Vec<Bit>, usize)> = Vec::new();
    loop {
        let line = parser.line();
        let keyword = parser.name()?;
        match keyword.as_str() {
            "endmodule" => break,
            "input" => input_names.extend(parser.declaration()?),
            "output" => output_names.extend(parser.declaration()?),
            "wire" => {
                parser.position -= 1;
                parser.declaration()?;
            }
            "inout" | "reg" | "module" | "always" | "initial" | "parameter" | "localparam" | "supply0" | "supply1" => {
                bail!("line {line}: `{keyword}` is not read in a mapped netlist")
            }
            "assign" => {
                let left = parser.expression()?;
                parser.symbol('=')?;
                let right = parser.expression()?;
                parser.symbol(';')?;
                if left.len() != right.len() {
                    bail!("line {line}: an assign of {} bits to {} bits", right.len(), left.len());
                }
                if left.iter().any(|bit| matches!(bit, Bit::Constant(_))) {
                    bail!("line {line}: an assign to a constant");
                }
                assigns.push((left, right, line));
            }
            _ => {
                let cell = keyword;
                let name = parser.name()?;
                if instances.contains_key(&name) {
                    bail!("line {line}: instance {name} appears twice");
                }
                let mut pins = BTreeMap::new();
                parser.symbol('(')?;
                if !parser.take_symbol(')') {
                    loop {
                        let at = parser.line();
                        if !parser.take_symbol('.') {
                            bail!("line {at}: instance {name} connects a pin by position; only .PIN(net) is read");
                        }
                        let pin = parser.name()?;
                        parser.symbol('(')?;
                        if !parser.take_symbol(')') {
                            let bits = parser.expression()?;
                            parser.symbol(')')?;
                            let [bit] = &bits[..] else {
                                bail!("line {at}: pin {name}/{pin} is given {} bits", bits.len());
                            };
                            if pins.insert(pin.clone(), bit.name()).is_some() {
                                bail!("line {at}: pin {name}/{pin} is connected twice");
                            }
                        }
                        if !parser.take_symbol(',') {
                            break;
                        }
                    }
                    parser.symbol(')')?;
                }
                parser.symbol(';')?;
                instances.insert(name, Instance { cell, pins });
            }
        }
    }
    if parser.position != parser.tokens.len() {
        bail!("line {}: more after endmodule; a mapped netlist holds one flat module", parser.line());
    }

    // ports
    let declared: BTreeSet<&String> = input_names.iter().chain(&output_names).map(|(name, _)| name).collect();
    if let Some(port) = ports.iter().find(|port| !declared.contains(port)) {
        bail!("port {port} of {top} is declared neither input nor output");
    }
    if let Some((name, _)) = input_names.iter().chain(&output_names).find(|(name, _)| !ports.contains(name)) {
        bail!("{name} is declared a port but is not in the port list of {top}");
    }
    let bits = |names: &[(String, Range)]| -> Vec<String> {
        names
            .iter()
            .flat_map(|(name, range)| match range {
                None => vec![name.clone()],
                Some((left, right)) => {
                    let indices: Vec<i64> = if left >= right { (*right..=*left).rev().collect() } else { (*left..=*right).collect() };
                    indices.into_iter().map(|index| format!("{name}[{index}]")).collect()
                }
            })
            .collect()
    };
    let inputs = bits(&input_names);
    let outputs = bits(&output_names);

    // assign statements
    let mut aliases = Aliases { parent: BTreeMap::new() };
    let mut right_side = BTreeSet::new();
    for (left, right, _) in &assigns {
        for (l, r) in left.iter().zip(right) {
            aliases.join(&l.name(), &r.name());
            right_side.insert(r.name());
        }
    }
    let mut members: BTreeMap<String, Vec<String>> = BTreeMap::new();
    for name in aliases.parent.keys() {
        members.entry(aliases.root(name)).or_default().push(name.clone());
    }
    let mut names: BTreeMap<String, String> = BTreeMap::new();
    for (root, class) in &members {
        let mut class = class.clone();
        if !class.contains(root) {
            class.push(root.clone());
        }
        let constants: Vec<&String> = class.iter().filter(|name| name.starts_with("1'b")).collect();
        if constants.len() > 1 {
            let line = assigns.first().map_or(0, |(_, _, line)| *line);
            bail!("assign statements from line {line} tie 1'b0 and 1'b1 together through {}", class.join(", "));
        }
        let chosen = constants
            .first()
            .copied()
            .or_else(|| inputs.iter().find(|port| class.contains(port)))
            .or_else(|| outputs.iter().find(|port| class.contains(port)))
            .or_else(|| class.iter().find(|name| right_side.contains(*name)))
            .unwrap_or(root)
            .clone();
        for name in class {
            names.insert(name, chosen.clone());
        }
    }
    let net_of = |name: &str| names.get(name).cloned().unwrap_or_else(|| name.to_string());

    let mut nets = BTreeMap::new();
    for (name, range) in &parser.wires {
        for bit in bits(&[(name.clone(), *range)]) {
            let net = net_of(&bit);
            nets.insert(bit, net);
        }
    }
    for instance in instances.values_mut() {
        for net in instance.pins.values_mut() {
            *net = net_of(net);
        }
    }
    Ok(Netlist { top, inputs, outputs, instances, nets, directions: BTreeMap::new() })
}

// parasitics

/// The kit's own wire-load model, "Small" in both sky130_fd_sc_hd and sky130_fd_sc_hdll (the
/// same figures in every corner): wire length by fanout from one to six, then a slope per further
/// pin, and a capacitance per unit length.
const WIRE_LENGTHS: [f64; 6] = [23.2746, 32.1136, 48.4862, 64.0974, 86.2649, 84.2649];
const WIRE_SLOPE: f64 = 8.3631;
const WIRE_CAPACITANCE_PER_LENGTH: f64 = 1.42e-5 * 1e-12;

/// Lumped wire capacitance of a net, farads, from its fanout: the kit's wire-load model, its
/// length for the fanout times its capacitance per length, so 0.33 fF for one pin and 0.12 fF
/// more for each pin past six. The kit's table gives six pins a shorter wire than five; that is
/// kept, as OpenSTA would take it. A net that drives nothing has no wire.
pub fn wire_capacitance(fanout: usize) -> f64 {
    let length = match fanout {
        0 => 0.0,
        1..=6 => WIRE_LENGTHS[fanout - 1],
        _ => WIRE_LENGTHS[5] + (fanout - 6) as f64 * WIRE_SLOPE,
    };
    length * WIRE_CAPACITANCE_PER_LENGTH
}

/// A name as SPEF writes it: a trailing bus index kept, any other character but a letter, digit
/// or underscore escaped.
fn spef_name(name: &str) -> String {
    let (base, index) = match name.strip_suffix(']').and_then(|rest| rest.rsplit_once('[')) {
        Some((base, index)) if !index.is_empty() && index.chars().all(|c| c.is_ascii_digit()) => (base, Some(index)),
        _ => (name, None),
    };
    let mut out = String::new();
    for c in base.chars() {
        if !(c.is_ascii_alphanumeric() || c == '_') {
            out.push('\\');
        }
        out.push(c);
    }
    if let Some(index) = index {
        let _ = write!(out, "[{index}]");
    }
    out
}

/// IEEE 1481 SPEF of the netlist: one *D_NET per net with its wire capacitance from `fanout`
/// lumped to ground at the driver, in fF. Resistors of 0 ohm join the driver to every other
/// connection: without them OpenSTA takes the loads as unannotated. Nets tied to a constant
/// are left out. Needs the pin directions (`Netlist::read_directions`).
pub fn write_spef(netlist: &Netlist, fanout: impl Fn(&str) -> usize) -> String {
    /// One *CONN entry: *P for a port, *I for an instance pin
    struct Connection {
        kind: &'static str,
        node: String,
        direction: char,
        driver: bool,
    }

    let mut connections: BTreeMap<String, Vec<Connection>> = BTreeMap::new();
    let mut ports = Vec::new();
    for (names, direction) in [(&netlist.inputs, 'I'), (&netlist.outputs, 'O')] {
        for port in names {
            let net = netlist.nets.get(port).cloned().unwrap_or_else(|| port.clone());
            ports.push((spef_name(port), direction));
            let connection = Connection { kind: "*P", node: spef_name(port), direction, driver: direction == 'I' };
            connections.entry(net).or_default().push(connection);
        }
    }
    for (name, instance) in &netlist.instances {
        for (pin, net) in &instance.pins {
            let direction = match netlist.direction(name, &instance.cell, pin) {
                Direction::Input => 'I',
                Direction::Output => 'O',
                Direction::Inout => 'B',
            };
            let node = format!("{}:{}", spef_name(name), spef_name(pin));
            let connection = Connection { kind: "*I", node, direction, driver: direction != 'I' };
            connections.entry(net.clone()).or_default().push(connection);
        }
    }

    // header
    let mut out = String::new();
    out.push_str("*SPEF \"IEEE 1481-1998\"\n");
    let _ = writeln!(out, "*DESIGN \"{}\"", netlist.top);
    out.push_str("*DATE \"\"\n*VENDOR \"Fogline\"\n*PROGRAM \"fogline\"\n");
    let _ = writeln!(out, "*VERSION \"{}\"", env!("CARGO_PKG_VERSION"));
    out.push_str("*DESIGN_FLOW \"PIN_CAP NONE\"\n*DIVIDER /\n*DELIMITER :\n*BUS_DELIMITER [ ]\n");
    out.push_str("*T_UNIT 1 NS\n*C_UNIT 1 FF\n*R_UNIT 1 OHM\n*L_UNIT 1 HENRY\n\n");
    out.push_str("*PORTS\n");
    for (port, direction) in &ports {
        let _ = writeln!(out, "{port} {direction}");
    }
    out.push('\n');

    // nets
    for (net, mut connected) in connections {
        if net.starts_with("1'b") {
            continue;
        }
        // drivers first; the sort is stable, so ports and instances keep their order
        connected.sort_by_key(|connection| !connection.driver);
        let root = &connected[0].node;
        let capacitance = wire_capacitance(fanout(&net)) / 1e-15;
        let _ = writeln!(out, "*D_NET {} {capacitance:.6}", spef_name(&net));
        out.push_str("*CONN\n");
        for connection in &connected {
            let _ = writeln!(out, "{} {} {}", connection.kind, connection.node, connection.direction);
        }
        out.push_str("*CAP\n");
        let _ = writeln!(out, "1 {root} {capacitance:.6}");
        if connected.len() > 1 {
            out.push_str("*RES\n");
            for (number, connection) in connected.iter().skip(1).enumerate() {
                let _ = writeln!(out, "{} {root} {} 0", number + 1, connection.node);
            }
        }
        out.push_str("*END\n\n");
    }
    out
}

// OpenSTA

#[derive(Debug)]
pub struct StaRun {
    /// at most `longest` max paths, latest arrival first
    pub longest: Vec<TimedPath>,
    /// the longest path's arrival in the session that read the SDF back, which the caller
    /// judges with `arrivals_agree`
    pub sdf_arrival: f64,
    /// at most `shortest` min paths, earliest arrival first
    pub shortest: Vec<TimedPath>,
    pub sdf: PathBuf,
    pub spef: PathBuf,
    /// both sessions' output
    pub log: PathBuf,
}

/// What both OpenSTA sessions read, and where they write.
struct Setup {
    liberty: PathBuf,
    mapped: PathBuf,
    top: String,
    clock: String,
    spef: PathBuf,
    sdf: PathBuf,
    log: PathBuf,
    folder: PathBuf,
    time_unit: f64,
    cap_unit: f64,
}

impl Setup {
    fn report(&self, kind: &str) -> PathBuf {
        self.folder.join(format!("{}.{kind}.rpt", self.top))
    }

    fn command(&self, step: &str) -> Command {
        let mut sta = Command::new("sta");
        sta.args(["-no_init", "-no_splash", "-exit", SCRIPT])
            .env("FOGLINE_STEP", step)
            .env("FOGLINE_LIBERTY", &self.liberty)
            .env("FOGLINE_MAPPED", &self.mapped)
            .env("FOGLINE_TOP", &self.top)
            .env("FOGLINE_CLOCK", &self.clock)
            .env("FOGLINE_SPEF", &self.spef)
            .env("FOGLINE_SDF", &self.sdf)
            .env("FOGLINE_PERIOD", figure_in(CLOCK_PERIOD, self.time_unit))
            .env("FOGLINE_TRANSITION", figure_in(TRANSITION, self.time_unit))
            .env("FOGLINE_LOAD", figure_in(OUTPUT_LOAD, self.cap_unit))
            .stdin(Stdio::null());
        sta
    }
}

/// A figure in the library's unit, rounded to nine places so that 10 ns is written 10 and not
/// 10.000000000000002.
fn figure_in(value: f64, unit: f64) -> String {
    format!("{}", (value / unit * 1e9).round() / 1e9)
}

/// Runs tcl/paths.tcl in OpenSTA on a mapped netlist: its SPEF from the wire rule, a clock on
/// the port `clock`, then the `longest` max paths and the `shortest` min paths from register
/// clock pins to register data pins, and SDF; then a second session that reads that SDF and
/// reports the longest path again, pin by pin, whose arrival must agree within
/// `SDF_TOLERANCE`. A warning or error in either session's output fails, as does a nonzero
/// exit. Everything is written to `folder` as TOP.spef, TOP.sdf, TOP.sta.log and TOP.*.rpt.
pub fn run_sta(
    liberty: &Path,
    mapped: &Path,
    top: &str,
    clock: &str,
    folder: &Path,
    longest: usize,
    shortest: usize,
) -> Result<StaRun> {
    if longest == 0 {
        bail!("no longest path asked for: the SDF is checked on the longest");
    }
    let (setup, data_pins) = prepare(liberty, mapped, top, clock, folder)?;
    let (longest, shortest) = paths_session(&setup, &data_pins, longest, shortest)?;
    let again = sdf_session(&setup, &longest[0])?;
    Ok(StaRun { longest, shortest, sdf_arrival: again.arrival, sdf: setup.sdf, spef: setup.spef, log: setup.log })
}

/// The library and netlist read and checked, the SPEF written and the log begun.
fn prepare(liberty: &Path, mapped: &Path, top: &str, clock: &str, folder: &Path) -> Result<(Setup, BTreeSet<String>)> {
    if !Path::new(SCRIPT).is_file() {
        bail!("{SCRIPT} not found; the path check runs from the top of the repository");
    }
    let library = read_written(liberty)?;
    let (time_unit, cap_unit) = units(&library).with_context(|| format!("{}", liberty.display()))?;
    let data_pins = data_pins(&library).with_context(|| format!("{}", liberty.display()))?;
    let netlist = load_mapped(mapped, &library)?;
    if netlist.top != top {
        bail!("{} holds module {}, not {top}", mapped.display(), netlist.top);
    }
    if !netlist.inputs.iter().any(|port| port == clock) {
        bail!("{top} has no input port {clock} for the clock");
    }

    std::fs::create_dir_all(folder).with_context(|| format!("creating {}", folder.display()))?;
    let setup = Setup {
        liberty: liberty.to_path_buf(),
        mapped: mapped.to_path_buf(),
        top: top.to_string(),
        clock: clock.to_string(),
        spef: folder.join(format!("{top}.spef")),
        sdf: folder.join(format!("{top}.sdf")),
        log: folder.join(format!("{top}.sta.log")),
        folder: folder.to_path_buf(),
        time_unit,
        cap_unit,
    };
    let spef = write_spef(&netlist, |net| netlist.loads(net));
    std::fs::write(&setup.spef, spef).with_context(|| format!("writing {}", setup.spef.display()))?;
    std::fs::write(&setup.log, "").with_context(|| format!("writing {}", setup.log.display()))?;
    Ok((setup, data_pins))
}

/// The library's time and capacitance units, in seconds and farads.
pub fn units(library: &Group) -> Result<(f64, f64)> {
    let time = library.simple("time_unit").ok_or_else(|| anyhow!("no time_unit"))?;
    let time_unit = syntax::unit(time.text()).map_err(|e| anyhow!("time_unit: {e}"))?;
    let cap = library.complex("capacitive_load_unit").ok_or_else(|| anyhow!("no capacitive_load_unit"))?;
    let [scale, unit] = &cap[..] else {
        bail!("capacitive_load_unit holds {} values, not a scale and a unit", cap.len());
    };
    let scale = scale.as_f64().map_err(|e| anyhow!("capacitive_load_unit: {e}"))?;
    let cap_unit = scale * syntax::unit(unit.text()).map_err(|e| anyhow!("capacitive_load_unit: {e}"))?;
    if !(time_unit > 0.0 && cap_unit > 0.0) {
        bail!("units of {time_unit} s and {cap_unit} F");
    }
    Ok((time_unit, cap_unit))
}

/// Pin names in the next_state of any flip-flop of the library: the data pins whose paths are
/// timed, so that no path ends on an asynchronous clear.
fn data_pins(library: &Group) -> Result<BTreeSet<String>> {
    let mut pins = BTreeSet::new();
    for cell in library.groups("cell") {
        for ff in cell.groups("ff") {
            let next = ff
                .simple("next_state")
                .ok_or_else(|| anyhow!("line {}: an ff of {} has no next_state", ff.line, cell.name().unwrap_or_default()))?;
            parse_expr(next.text())
                .map_err(|e| anyhow!("line {}: next_state of {}: {e}", ff.line, cell.name().unwrap_or_default()))?
                .pins(&mut pins);
        }
    }
    if pins.is_empty() {
        bail!("no flip-flop, so no register-to-register path");
    }
    Ok(pins)
}

/// Runs one step of tcl/paths.tcl, adds its output to the log and fails on a nonzero exit, a
/// warning or error line, or parasitics left unannotated.
fn session(setup: &Setup, step: &str, mut sta: Command) -> Result<()> {
    let output = sta.output().context("running OpenSTA (sta, on PATH)")?;
    let text = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    let mut log = std::fs::read_to_string(&setup.log).unwrap_or_default();
    let _ = writeln!(log, "== {SCRIPT} step {step}");
    log.push_str(&text);
    std::fs::write(&setup.log, log).with_context(|| format!("writing {}", setup.log.display()))?;

    let at = || format!("OpenSTA step {step} on {}, log {}", setup.top, setup.log.display());
    let flagged: Vec<&str> = text
        .lines()
        .filter(|line| {
            let lower = line.to_lowercase();
            lower.contains("warning") || lower.contains("error")
        })
        .collect();
    if let Some(first) = flagged.first() {
        bail!("{}: {} warning or error lines, the first: {}", at(), flagged.len(), first.trim());
    }
    if !output.status.success() {
        bail!("{}: exit {}", at(), output.status);
    }
    for kind in ["unannotated", "partially unannotated"] {
        let line = format!("Found 0 {kind} drivers.");
        if !text.lines().any(|found| found.trim() == line) {
            bail!("{}: no `{line}` line, so the SPEF does not cover every net", at());
        }
    }
    Ok(())
}

/// The first session: paths by arrival and the SDF.
fn paths_session(setup: &Setup, data_pins: &BTreeSet<String>, longest: usize, shortest: usize) -> Result<(Vec<TimedPath>, Vec<TimedPath>)> {
    let (longest_report, shortest_report) = (setup.report("longest"), setup.report("shortest"));
    for file in [&longest_report, &shortest_report, &setup.sdf] {
        if file.exists() {
            std::fs::remove_file(file).with_context(|| format!("removing {}", file.display()))?;
        }
    }
    let mut sta = setup.command("paths");
    sta.env("FOGLINE_DATA_PINS", data_pins.iter().cloned().collect::<Vec<_>>().join(" "))
        .env("FOGLINE_LONGEST", longest.to_string())
        .env("FOGLINE_SHORTEST", shortest.to_string())
        .env("FOGLINE_LONGEST_REPORT", &longest_report)
        .env("FOGLINE_SHORTEST_REPORT", &shortest_report);
    session(setup, "paths", sta)?;
    if !setup.sdf.is_file() {
        bail!("OpenSTA wrote no SDF {}, log {}", setup.sdf.display(), setup.log.display());
    }

    let read = |file: &Path, max: bool, count: usize| -> Result<Vec<TimedPath>> {
        if count == 0 {
            return Ok(Vec::new());
        }
        let text = std::fs::read_to_string(file).with_context(|| format!("reading {}", file.display()))?;
        let paths = parse_report(&text, setup.time_unit, setup.cap_unit).with_context(|| format!("{}", file.display()))?;
        if let Some(path) = paths.iter().find(|path| path.max != max) {
            bail!("{}: a {} path from {}", file.display(), if path.max { "max" } else { "min" }, path.startpoint);
        }
        Ok(paths)
    };
    Ok((
        self::longest(read(&longest_report, true, longest)?, longest),
        self::shortest(read(&shortest_report, false, shortest)?, shortest),
    ))
}

/// The second session: the path again, pin by pin and edge by edge, with the SDF read.
fn sdf_session(setup: &Setup, path: &TimedPath) -> Result<TimedPath> {
    let report = setup.report("sdf");
    if report.exists() {
        std::fs::remove_file(&report).with_context(|| format!("removing {}", report.display()))?;
    }
    let through: Vec<String> = path
        .steps
        .iter()
        .map(|step| format!("{}/{} {}", step.instance, step.pin, if step.rising { '^' } else { 'v' }))
        .collect();
    let mut sta = setup.command("sdf");
    sta.env("FOGLINE_THROUGH", through.join(" ")).env("FOGLINE_SDF_REPORT", &report);
    session(setup, "sdf", sta)?;

    let text = std::fs::read_to_string(&report).with_context(|| format!("reading {}", report.display()))?;
    let paths = parse_report(&text, setup.time_unit, setup.cap_unit).with_context(|| format!("{}", report.display()))?;
    let [again] = &paths[..] else {
        bail!("{}: {} paths, expected the one asked for", report.display(), paths.len());
    };
    let pins = |path: &TimedPath| -> Vec<(String, String, bool)> {
        path.steps.iter().map(|step| (step.instance.clone(), step.pin.clone(), step.rising)).collect()
    };
    if pins(again) != pins(path) {
        bail!("{}: the path reported with the SDF is not the one asked for", report.display());
    }
    Ok(again.clone())
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::sync::OnceLock;

    const CASES: &str = "tests/cases/paths";

    fn case(name: &str) -> String {
        let path = Path::new(CASES).join(name);
        std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("{}: {e}", path.display()))
    }

    fn scratch(name: &str) -> PathBuf {
        let folder = std::env::temp_dir().join(format!("fogline-paths-{}", std::process::id())).join(name);
        std::fs::create_dir_all(&folder).unwrap();
        folder
    }

    /// hd at tt as `fogline merge` writes it, from the per-cell files under lib/
    fn merged_hd() -> PathBuf {
        static LIBRARY: OnceLock<PathBuf> = OnceLock::new();
        LIBRARY
            .get_or_init(|| {
                let mut files: Vec<PathBuf> = std::fs::read_dir("lib/hd/tt_025C_1v80")
                    .unwrap()
                    .map(|entry| entry.unwrap().path())
                    .filter(|path| path.extension().is_some_and(|e| e == "lib") && !path.to_string_lossy().ends_with(".noise.lib"))
                    .collect();
                files.sort();
                let merged = crate::liberty::merge::merge("fogline_hd__tt_025C_1v80", &files).unwrap();
                let path = scratch("library").join("fogline_hd__tt_025C_1v80.lib");
                std::fs::write(&path, syntax::write(&merged)).unwrap();
                path
            })
            .clone()
    }

    fn counter() -> Netlist {
        let mut netlist = read_mapped(&case("counter_hd.v")).unwrap();
        netlist.read_directions(&read_written(&merged_hd()).unwrap()).unwrap();
        netlist
    }

    fn path(arrival: f64, endpoint: &str) -> TimedPath {
        TimedPath { startpoint: "a".into(), endpoint: endpoint.into(), max: true, steps: Vec::new(), arrival }
    }

    // reports

    #[test]
    fn opensta_report_is_read_in_its_order() {
        let paths = parse_report(&case("counter_hd.longest.rpt"), 1e-9, 1e-12).unwrap();
        assert_eq!(paths.len(), 21);
        assert!(paths.iter().all(|path| path.max));
        let first = &paths[0];
        assert_eq!((first.startpoint.as_str(), first.endpoint.as_str()), ("_89_", "_92_"));
        assert_eq!(first.steps.len(), 17);
        assert!((first.arrival - 0.622566e-9).abs() < 1e-18);
        assert_eq!(first.stages(), 7);

        let clock = &first.steps[0];
        assert_eq!((clock.instance.as_str(), clock.pin.as_str(), clock.cell.as_str()), ("_89_", "CLK", "sky130_fd_sc_hd__dfrtp_1"));
        assert!(clock.rising && clock.cap.is_none());
        let output = &first.steps[1];
        assert_eq!(output.pin, "Q");
        assert!((output.cap.unwrap() - 0.010455e-12).abs() < 1e-21);
        assert!((output.slew - 0.119454e-9).abs() < 1e-18);
        assert!((output.delay - 0.259801e-9).abs() < 1e-18);
        let falling = &first.steps[3];
        assert_eq!((falling.instance.as_str(), falling.pin.as_str(), falling.rising), ("_62_", "Y", false));
        let last = first.steps.last().unwrap();
        assert_eq!((last.instance.as_str(), last.pin.as_str()), ("_92_", "D"));

        // OpenSTA's order is by slack: the fifth path arrives before the eighth
        let arrivals: Vec<f64> = paths.iter().map(|path| path.arrival).collect();
        assert!(arrivals[4] < arrivals[7], "{arrivals:?}");

        let shortest = parse_report(&case("counter_hd.shortest.rpt"), 1e-9, 1e-12).unwrap();
        assert!(!shortest.is_empty() && shortest.iter().all(|path| !path.max));
    }

    #[test]
    fn garbled_line_fails() {
        let text = case("counter_hd.longest.rpt");
        let line = "   0.002386    0.040792    0.054568    0.314370 v _62_/Y (sky130_fd_sc_hd__nand2_1)";
        assert!(text.contains(line));
        for garbled in [
            "   0.002386    0.040792    0.054568    0.314370 x _62_/Y (sky130_fd_sc_hd__nand2_1)",
            "   0.002386    0.040792    0.054568    0.314370 v _62_Y (sky130_fd_sc_hd__nand2_1)",
            "   0.002386    0.040792    0.054568    0.314370 v _62_/Y sky130_fd_sc_hd__nand2_1",
            "   0.002386    0.04O792    0.054568    0.314370 v _62_/Y (sky130_fd_sc_hd__nand2_1)",
            "   0.002386    nan    0.054568    0.314370 v _62_/Y (sky130_fd_sc_hd__nand2_1)",
            "   0.002386    0.054568    0.314370 v",
            "   0.1    0.002386    0.040792    0.054568    0.314370 v _62_/Y (sky130_fd_sc_hd__nand2_1)",
            "   input external delay",
        ] {
            let error = parse_report(&text.replacen(line, garbled, 1), 1e-9, 1e-12).unwrap_err();
            assert!(error.to_string().contains("line 13"), "{garbled}: {error}");
        }
    }

    #[test]
    fn times_must_add_up() {
        // _62_/Y is at 0.314370, 0.054569 after the line above: the figures' three roundings
        // allow a delay one off in the last place either way, not two
        let text = case("counter_hd.longest.rpt");
        let line = "   0.002386    0.040792    0.054568    0.314370 v _62_/Y";
        for (delay, passes) in [("0.054568", true), ("0.054570", true), ("0.054567", false), ("0.054571", false)] {
            let changed = text.replacen(line, &line.replace("0.054568", delay), 1);
            assert_eq!(parse_report(&changed, 1e-9, 1e-12).is_ok(), passes, "{delay}");
        }
    }

    #[test]
    fn missing_arrival_or_slack_fails() {
        let text = case("counter_hd.longest.rpt");
        let arrival = "                                       0.622566   data arrival time\n";
        assert!(text.contains(arrival));
        let error = parse_report(&text.replacen(arrival, "", 1), 1e-9, 1e-12).unwrap_err();
        assert!(error.to_string().contains("blank line before the data arrival time"), "{error}");

        let first: String = text.lines().take(26).map(|line| format!("{line}\n")).collect();
        assert!(parse_report(&first, 1e-9, 1e-12).unwrap_err().to_string().contains("no data arrival time"));
        let through_arrival: String = text.lines().take(30).map(|line| format!("{line}\n")).collect();
        assert!(parse_report(&through_arrival, 1e-9, 1e-12).unwrap_err().to_string().contains("no slack line"));
        let wrong = text.replacen("0.622566   data arrival time", "0.622569   data arrival time", 1);
        assert!(parse_report(&wrong, 1e-9, 1e-12).is_err());
    }

    #[test]
    fn missing_report_fails() {
        for text in ["", "\n\n", "No paths found.\n"] {
            assert!(parse_report(text, 1e-9, 1e-12).is_err(), "{text:?}");
        }
        let text = case("counter_hd.longest.rpt");
        for (from, to) in [("Startpoint: _89_", "Beginning: _89_"), ("Path Type: max", "Path Type: both"), ("Cap        Slew", "Fanout        Slew")] {
            assert!(parse_report(&text.replacen(from, to, 1), 1e-9, 1e-12).is_err(), "{to}");
        }
    }

    #[test]
    fn longest_and_shortest_by_arrival_in_both_orders() {
        for paths in [vec![path(1.0e-9, "x"), path(1.2e-9, "y")], vec![path(1.2e-9, "y"), path(1.0e-9, "x")]] {
            assert_eq!(longest(paths.clone(), 1)[0].endpoint, "y");
            assert_eq!(shortest(paths.clone(), 1)[0].endpoint, "x");
            let both: Vec<String> = longest(paths.clone(), 5).into_iter().map(|path| path.endpoint).collect();
            assert_eq!(both, ["y", "x"]);
        }
        // equal arrivals keep the report's order
        let equal = vec![path(1.0e-9, "first"), path(1.0e-9, "second")];
        assert_eq!(longest(equal.clone(), 1)[0].endpoint, "first");
        assert_eq!(shortest(equal, 1)[0].endpoint, "first");
    }

    #[test]
    fn sdf_arrivals_at_their_limit() {
        let first = 1.5e-9;
        for direction in [1.0, -1.0] {
            assert!(arrivals_agree(first, first + direction * 0.099e-12).is_ok());
            assert!(arrivals_agree(first, first + direction * 0.101e-12).is_err());
        }
        assert!(arrivals_agree(first, f64::NAN).is_err());
    }

    // netlist

    #[test]
    fn mapped_counter_is_read() {
        let netlist = read_mapped(&case("counter_hd.v")).unwrap();
        assert_eq!(netlist.top, "counter");
        assert_eq!(netlist.inputs[..6], ["clk", "rst_n", "enable", "serial_in", "select", "data[3]"]);
        assert_eq!((netlist.inputs.len(), netlist.outputs.len(), netlist.instances.len()), (9, 13, 55));
        let flop = &netlist.instances["_94_"];
        assert_eq!(flop.cell, "sky130_fd_sc_hd__dfrtp_1");
        // `assign _00_[3:1] = shift[2:0]` makes _00_[1] the output port shift[0]
        assert_eq!(flop.pins["D"], "shift[0]");
        assert_eq!(netlist.nets["_00_[1]"], "shift[0]");
        assert_eq!(netlist.nets["_00_[3]"], "shift[2]");
        assert_eq!(netlist.instances["_93_"].pins["D"], "_00_[0]");
    }

    #[test]
    fn constants_and_assigns_are_resolved() {
        let text = "module top(a, b, y, z);
  input a; wire a;
  input [1:0] b; wire [1:0] b;
  output y; wire y;
  output [2:0] z; wire [2:0] z;
  wire n; wire [1:0] m;
  inv u1 (.A(1'h0), .Y(n));
  nand u2 (.A(m[1]), .B(1'b1), .Y(y));
  nand u3 (.A(m[0]), .B(b[1]), .Y());
  assign m = { n, a };
  assign z = { b, 1'b0 };
endmodule
";
        let netlist = read_mapped(text).unwrap();
        assert_eq!(netlist.inputs, ["a", "b[1]", "b[0]"]);
        assert_eq!(netlist.outputs, ["y", "z[2]", "z[1]", "z[0]"]);
        assert_eq!(netlist.instances["u1"].pins["A"], "1'b0");
        assert_eq!(netlist.instances["u2"].pins["A"], "n");
        assert_eq!(netlist.instances["u2"].pins["B"], "1'b1");
        assert_eq!(netlist.instances["u3"].pins["A"], "a");
        assert!(!netlist.instances["u3"].pins.contains_key("Y"));
        assert_eq!((netlist.nets["z[2]"].as_str(), netlist.nets["z[1]"].as_str(), netlist.nets["z[0]"].as_str()), ("b[1]", "b[0]", "1'b0"));
    }

    #[test]
    fn garbled_netlist_fails() {
        let good = "module top(a, y);\n  input a;\n  output y;\n  wire n;\n  inv u1 (.A(a), .Y(n));\n  inv u2 (.A(n), .Y(y));\nendmodule\n";
        assert!(read_mapped(good).is_ok());
        for (from, to, line) in [
            ("inv u1 (.A(a), .Y(n));", "inv u1 (.A(a), .Y(n))", "line 6"),
            ("(.A(n)", "(.A(m)", "line 6"),
            ("(.A(a), .Y(n))", "(a, n)", "line 5"),
            ("wire n;", "wire \\n.1 ;", "line 4"),
            ("wire n;", "reg n;", "line 4"),
            (".Y(n));\n  inv", ".Y(n), .Y(a));\n  inv", "line 5"),
            ("(.A(a)", "(.A(4'b1x01)", "line 5"),
            ("(.A(a)", "(.A({a, n})", "line 5"),
            ("endmodule\n", "endmodule\nmodule other();\nendmodule\n", "line 8"),
            ("endmodule\n", "", "ends early"),
        ] {
            let text = good.replace(from, to);
            assert_ne!(text, good, "{from}");
            let error = read_mapped(&text).unwrap_err();
            assert!(error.to_string().contains(line), "{to}: {error}");
        }
        let tied = good.replace("  inv u2", "  wire t;\n  assign t = 1'b0;\n  assign t = 1'b1;\n  inv u2");
        assert!(read_mapped(&tied).is_err());
        let wide = good.replace("  inv u2", "  wire [1:0] w;\n  assign w = a;\n  inv u2");
        assert!(read_mapped(&wide).unwrap_err().to_string().contains("an assign of 1 bits to 2 bits"));
        let undeclared = good.replace("module top(a, y);", "module top(a, y, x);");
        assert!(read_mapped(&undeclared).is_err());
    }

    #[test]
    fn fanout_takes_input_pins_from_the_library() {
        let netlist = counter();
        let fanout = netlist.fanout("shift[0]");
        let pins: Vec<(&str, &str)> = fanout.iter().map(|(instance, pin)| (instance.as_str(), pin.as_str())).collect();
        assert_eq!(pins, [("_58_", "B1"), ("_72_", "A"), ("_94_", "D")]);
        assert_eq!(netlist.loads("shift[0]"), 4);
        // an xnor drives only the port
        assert_eq!(netlist.fanout("mixed[2]").len(), 0);
        assert_eq!(netlist.loads("mixed[2]"), 1);
        assert_eq!(netlist.fanout("clk").len(), 8);
    }

    #[test]
    fn unknown_cell_or_pin_fails() {
        let library = read_written(&merged_hd()).unwrap();
        let text = case("counter_hd.v");
        for (from, to) in [("sky130_fd_sc_hd__inv_1 _42_", "sky130_fd_sc_hd__inv_4 _42_"), (".A(count[3]),\n    .Y(_05_)", ".X(count[3]),\n    .Y(_05_)")] {
            assert!(text.contains(from));
            let mut netlist = read_mapped(&text.replacen(from, to, 1)).unwrap();
            assert!(netlist.read_directions(&library).is_err(), "{to}");
        }
    }

    #[test]
    #[should_panic(expected = "read_directions was not called")]
    fn fanout_without_directions_panics() {
        read_mapped(&case("counter_hd.v")).unwrap().fanout("clk");
    }

    // parasitics

    #[test]
    fn wire_rule_follows_the_kits_table() {
        // OpenSTA's own figures for the kit's "Small" model: 0.000330, 0.003690 pF
        assert_eq!(wire_capacitance(0), 0.0);
        assert!((wire_capacitance(1) - 0.330499e-15).abs() < 1e-21);
        assert!((wire_capacitance(6) - 1.196562e-15).abs() < 1e-21);
        // just past the table, the slope
        assert!((wire_capacitance(7) - 1.315318e-15).abs() < 1e-21);
        assert!((wire_capacitance(27) - 3.690438e-15).abs() < 1e-21);
    }

    #[test]
    fn spef_lumps_each_net() {
        let text = "module top(clk, a, y);\n  input clk;\n  input a;\n  output y;\n  wire n;\n  wire [1:0] b;\n  \
                    nokit_inv u1 (.A(a), .Y(n));\n  nokit_inv u2 (.A(n), .Y(y));\n  nokit_inv u3 (.A(n), .Y(b[0]));\n  \
                    nokit_inv u4 (.A(1'b0), .Y(b[1]));\nendmodule\n";
        let mut netlist = read_mapped(text).unwrap();
        netlist.read_directions(&read_written(&Path::new(CASES).join("nokit.lib")).unwrap()).unwrap();
        let spef = write_spef(&netlist, |net| netlist.loads(net));
        assert!(spef.contains("*C_UNIT 1 FF\n"));
        assert_eq!(spef.matches("*D_NET").count(), 6, "{spef}");
        assert!(!spef.contains("1'b0"));
        let n = "*D_NET n 0.456013\n*CONN\n*I u1:Y O\n*I u2:A I\n*I u3:A I\n*CAP\n1 u1:Y 0.456013\n*RES\n1 u1:Y u2:A 0\n2 u1:Y u3:A 0\n*END\n";
        assert!(spef.contains(n), "{spef}");
        assert!(spef.contains("*D_NET b[1] 0.000000\n*CONN\n*I u4:Y O\n*CAP\n1 u4:Y 0.000000\n*END\n"), "{spef}");
        assert!(spef.contains("*D_NET a 0.330499\n*CONN\n*P a I\n*I u1:A I\n"), "{spef}");
        assert_eq!(spef_name("top.x[3]"), "top\\.x[3]");
        assert_eq!(spef_name("x[a]"), "x\\[a\\]");
    }

    // OpenSTA

    #[test]
    fn units_and_data_pins_from_the_library() {
        let text = case("nokit.lib");
        let library = syntax::parse(&text, "nokit.lib").unwrap();
        assert_eq!(units(&library).unwrap(), (1e-9, 1e-12));
        assert_eq!(data_pins(&library).unwrap().into_iter().collect::<Vec<_>>(), ["D"]);
        for (from, to) in [
            ("  time_unit : \"1ns\" ;\n", ""),
            ("time_unit : \"1ns\"", "time_unit : \"1xs\""),
            ("capacitive_load_unit (1.0000000000, \"pf\");", ""),
            ("capacitive_load_unit (1.0000000000, \"pf\");", "capacitive_load_unit (\"pf\");"),
            ("capacitive_load_unit (1.0000000000, \"pf\");", "capacitive_load_unit (0, \"pf\");"),
        ] {
            assert!(text.contains(from), "{from}");
            let library = syntax::parse(&text.replacen(from, to, 1), "nokit.lib").unwrap();
            assert!(units(&library).is_err(), "{to}");
        }
        for (from, to) in [("next_state : \"D\" ;", ""), ("next_state : \"D\"", "next_state : \"D &\""), ("ff (", "latch (")] {
            let library = syntax::parse(&text.replacen(from, to, 1), "nokit.lib").unwrap();
            assert!(data_pins(&library).is_err(), "{to}");
        }
    }

    #[test]
    fn adder_has_a_long_path_on_hd() {
        let mapped = crate::check::mapping::map_netlist(&merged_hd(), Path::new("tests/cases/designs/adder.v"), None).unwrap();
        let folder = scratch("adder");
        let (setup, data_pins) = prepare(&merged_hd(), &mapped, "adder", "clk", &folder).unwrap();
        let (longest, shortest) = paths_session(&setup, &data_pins, 1, 1).unwrap();
        assert!(longest[0].stages() >= 15, "{} stages", longest[0].stages());
        assert!(shortest[0].arrival < longest[0].arrival);
    }

    #[test]
    fn spef_is_read_by_opensta_without_warning() {
        let folder = scratch("spef");
        let (setup, data_pins) = prepare(&merged_hd(), &Path::new(CASES).join("counter_hd.v"), "counter", "clk", &folder).unwrap();
        let (longest, shortest) = paths_session(&setup, &data_pins, 2, 2).unwrap();
        assert_eq!((longest.len(), shortest.len()), (2, 2));
        assert!(longest[0].arrival >= longest[1].arrival && shortest[0].arrival <= shortest[1].arrival);
        assert!(longest.iter().chain(&shortest).all(|path| path.steps.last().unwrap().pin == "D"));
        // the path reported with the SPEF: the nand's load is the inverter's pin and one wire
        let log = std::fs::read_to_string(&setup.log).unwrap();
        assert!(!log.to_lowercase().contains("warning"), "{log}");
        let spef = std::fs::read_to_string(&setup.spef).unwrap();
        assert!(spef.contains("*D_NET shift[0] 0.910183\n"), "{spef}");
    }

    #[test]
    fn missing_spef_or_sdf_fails() {
        let folder = scratch("missing");
        let (setup, data_pins) = prepare(&merged_hd(), &Path::new(CASES).join("counter_hd.v"), "counter", "clk", &folder).unwrap();
        let (longest, _) = paths_session(&setup, &data_pins, 1, 1).unwrap();
        std::fs::remove_file(&setup.sdf).unwrap();
        let error = sdf_session(&setup, &longest[0]).unwrap_err();
        assert!(error.to_string().contains("counter.sdf not found"), "{error:#}");
        std::fs::remove_file(&setup.spef).unwrap();
        let error = paths_session(&setup, &data_pins, 1, 1).unwrap_err();
        assert!(error.to_string().contains("counter.spef not found"), "{error:#}");

        let liberty = Path::new(CASES).join("nokit.lib");
        assert!(run_sta(&folder.join("none.lib"), &Path::new(CASES).join("chain.v"), "chain", "clk", &folder, 1, 1).is_err());
        assert!(run_sta(&liberty, &folder.join("none.v"), "chain", "clk", &folder, 1, 1).is_err());
        assert!(run_sta(&liberty, &Path::new(CASES).join("chain.v"), "other", "clk", &folder, 1, 1).is_err());
        assert!(run_sta(&liberty, &Path::new(CASES).join("chain.v"), "chain", "data", &folder, 0, 1).is_err());
        assert!(run_sta(&liberty, &Path::new(CASES).join("chain.v"), "chain", "clock", &folder, 1, 1).is_err());
    }

    #[test]
    fn chain_runs_through_both_sessions() {
        let folder = scratch("chain");
        let run = run_sta(&Path::new(CASES).join("nokit.lib"), &Path::new(CASES).join("chain.v"), "chain", "clk", &folder, 2, 1).unwrap();
        assert_eq!((run.longest.len(), run.shortest.len()), (2, 1));
        let longest = &run.longest[0];
        assert_eq!((longest.startpoint.as_str(), longest.endpoint.as_str(), longest.stages()), ("_2_", "_6_", 3));
        assert!(longest.arrival > run.longest[1].arrival && run.shortest[0].arrival == run.longest[1].arrival);
        assert!(run.sdf.is_file() && run.spef.is_file() && run.log.is_file());
    }

    #[test]
    fn sdf_that_disagrees_fails() {
        let folder = scratch("disagree");
        let (setup, data_pins) = prepare(&Path::new(CASES).join("nokit.lib"), &Path::new(CASES).join("chain.v"), "chain", "clk", &folder).unwrap();
        let (longest, _) = paths_session(&setup, &data_pins, 1, 1).unwrap();
        let again = sdf_session(&setup, &longest[0]).unwrap();
        assert!(arrivals_agree(longest[0].arrival, again.arrival).is_ok());

        // one inverter slower by a picosecond in the SDF
        let sdf = std::fs::read_to_string(&setup.sdf).unwrap();
        let start = sdf.find("(INSTANCE _4_)").unwrap();
        let iopath = start + sdf[start..].find("(IOPATH A Y (").unwrap() + "(IOPATH A Y (".len();
        let end = iopath + sdf[iopath..].find(':').unwrap();
        let delay: f64 = sdf[iopath..end].parse().unwrap();
        let slower = format!("{:.6}::{:.6}", delay + 0.001, delay + 0.001);
        let close = iopath + sdf[iopath..].find(')').unwrap();
        std::fs::write(&setup.sdf, format!("{}{slower}{}", &sdf[..iopath], &sdf[close..])).unwrap();
        let again = sdf_session(&setup, &longest[0]).unwrap();
        assert!(arrivals_agree(longest[0].arrival, again.arrival).is_err());
    }
}
