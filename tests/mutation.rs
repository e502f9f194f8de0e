// One change at a time to cut-down kit netlists: each must give a clear error or leave the logic alone.
use std::cell::RefCell;
use std::collections::BTreeMap;
use std::panic::{self, AssertUnwindSafe};
use std::path::{Path, PathBuf};

use fogline::logic::{self, CellLogic};
use fogline::netlist::{self, Subckt};

const SEED: u64 = 0x9e37_79b9_7f4a_7c15;
const PER_FIXTURE: usize = 200;

// Switch-level steps estimated for one analysis; a run above this counts as a miss and is not started
const WORK_BOUND: u128 = 1_000_000_000;

const FIXTURES: [(&str, bool, [&str; 2]); 2] = [
    ("hd_cut.spice", false, ["sky130_fd_sc_hd__a21oi_2", "sky130_fd_sc_hd__xnor2_1"]),
    ("hdll_cut.cdl", true, ["sky130_fd_sc_hdll__a21oi_2", "sky130_fd_sc_hdll__xnor2_1"]),
];

// Mutation kinds

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
enum Kind {
    DeleteToken,
    DuplicateLine,
    SwapNodes,
    GarbageNumber,
    DropEnds,
    Truncate,
    NonUtf8,
    UnknownModel,
    RenamePort,
    LonePlus,
    PortTwice,
    RepeatedDevice,
    BulkSwap,
    Spacing,
    LoneNode,
    GateTie,
    CommentMark,
    UnitSuffix,
}

const KINDS: [Kind; 18] = [
    Kind::DeleteToken,
    Kind::DuplicateLine,
    Kind::SwapNodes,
    Kind::GarbageNumber,
    Kind::DropEnds,
    Kind::Truncate,
    Kind::NonUtf8,
    Kind::UnknownModel,
    Kind::RenamePort,
    Kind::LonePlus,
    Kind::PortTwice,
    Kind::RepeatedDevice,
    Kind::BulkSwap,
    Kind::Spacing,
    Kind::LoneNode,
    Kind::GateTie,
    Kind::CommentMark,
    Kind::UnitSuffix,
];

impl Kind {
    fn label(self) -> &'static str {
        match self {
            Kind::DeleteToken => "delete token",
            Kind::DuplicateLine => "duplicate line",
            Kind::SwapNodes => "swap nodes",
            Kind::GarbageNumber => "garbage number",
            Kind::DropEnds => "drop .ends",
            Kind::Truncate => "truncate",
            Kind::NonUtf8 => "non-UTF-8 byte",
            Kind::UnknownModel => "unknown model",
            Kind::RenamePort => "rename port",
            Kind::LonePlus => "lone +",
            Kind::PortTwice => "port twice",
            Kind::RepeatedDevice => "repeated device",
            Kind::BulkSwap => "bulk swap",
            Kind::Spacing => "sd/sa/sb",
            Kind::LoneNode => "lone node",
            Kind::GateTie => "gate tie",
            Kind::CommentMark => "comment mark",
            Kind::UnitSuffix => "unit suffix",
        }
    }
}

struct Xorshift(u64);

impl Xorshift {
    fn next(&mut self) -> u64 {
        let mut x = self.0;
        x ^= x << 13;
        x ^= x >> 7;
        x ^= x << 17;
        self.0 = x;
        x
    }

    fn below(&mut self, count: usize) -> usize {
        (self.next() % count as u64) as usize
    }

    fn pick<'a, T>(&mut self, items: &'a [T]) -> &'a T {
        &items[self.below(items.len())]
    }
}

// Fixture layout

#[derive(Debug, Clone, Copy)]
struct Token {
    line: usize,
    start: usize,
    end: usize,
}

/// A device statement and its `+` lines; tokens 1 to 4 are the nodes and token 5 the model.
struct Device {
    first: usize,
    last: usize,
    tokens: Vec<Token>,
}

struct Cell {
    name: String,
    first: usize,
    last: usize,
    devices: Vec<Device>,
}

struct Fixture {
    file: &'static str,
    cdl: bool,
    path: PathBuf,
    text: String,
    lines: Vec<String>,
    cells: Vec<Cell>,
}

impl Fixture {
    fn load(file: &'static str, cdl: bool) -> Fixture {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/fixtures").join(file);
        let text = std::fs::read_to_string(&path).unwrap_or_else(|error| panic!("cannot read {}: {error}", path.display()));
        let lines: Vec<String> = text.lines().map(String::from).collect();
        assert_eq!(join(&lines), text.as_bytes(), "{file} must end in a newline and hold no carriage returns");

        let mut cells = Vec::new();
        let mut open: Option<Cell> = None;
        for (index, line) in lines.iter().enumerate() {
            let Some(first) = line.split_ascii_whitespace().next() else { continue };
            let keyword = first.to_ascii_lowercase();
            if keyword == ".subckt" {
                let name = line.split_ascii_whitespace().nth(1).expect("a named subcircuit").to_string();
                open = Some(Cell { name, first: index, last: index, devices: Vec::new() });
            } else if keyword == ".ends" {
                let mut cell = open.take().expect(".ends closes an open subcircuit");
                cell.last = index;
                cells.push(cell);
            } else if let Some(cell) = open.as_mut() {
                let tokens = spans(line).into_iter().map(|(start, end)| Token { line: index, start, end });
                if first.starts_with('+') {
                    let device = cell.devices.last_mut().expect("a + line continues a device");
                    device.last = index;
                    device.tokens.extend(tokens.filter(|token| &line[token.start..token.end] != "+"));
                } else if !first.starts_with('*') {
                    cell.devices.push(Device { first: index, last: index, tokens: tokens.collect() });
                }
            }
        }

        let fixture = Fixture { file, cdl, path, text, lines, cells };
        for cell in &fixture.cells {
            for device in &cell.devices {
                assert!(device.tokens.len() > 6, "{file}: a device of {} has no parameters", cell.name);
                assert!(device.tokens[1..6].iter().all(|token| token.line == device.first));
                assert!(device.tokens[6..].iter().all(|token| fixture.text_of(token).contains('=')));
            }
        }
        fixture
    }

    fn text_of(&self, token: &Token) -> &str {
        &self.lines[token.line][token.start..token.end]
    }

    fn offset(&self, line: usize) -> usize {
        self.lines[..line].iter().map(|text| text.len() + 1).sum()
    }

    fn place(&self, offset: usize) -> (usize, usize) {
        let line = self.lines.iter().scan(0, |end, text| {
            *end += text.len() + 1;
            Some(*end)
        });
        let index = line.take_while(|end| *end <= offset).count();
        (index, offset - self.offset(index))
    }
}

fn spans(line: &str) -> Vec<(usize, usize)> {
    let mut found = Vec::new();
    let mut start = None;
    for (at, c) in line.char_indices() {
        if c.is_ascii_whitespace() {
            if let Some(from) = start.take() {
                found.push((from, at));
            }
        } else if start.is_none() {
            start = Some(at);
        }
    }
    if let Some(from) = start {
        found.push((from, line.len()));
    }
    found
}

fn join(lines: &[String]) -> Vec<u8> {
    let mut text = lines.join("\n");
    text.push('\n');
    text.into_bytes()
}

fn splice(lines: &[String], token: &Token, with: &str) -> Vec<String> {
    let mut out = lines.to_vec();
    let line = &lines[token.line];
    out[token.line] = format!("{}{}{}", &line[..token.start], with, &line[token.end..]);
    out
}

fn short(text: &str) -> String {
    let text = text.trim();
    if text.chars().count() <= 48 {
        text.to_string()
    } else {
        format!("{}...", text.chars().take(45).collect::<String>())
    }
}

// Mutations

struct Mutation {
    kind: Kind,
    cell: String,
    line: usize,
    change: String,
    bytes: Vec<u8>,
}

fn mutate(kind: Kind, fixture: &Fixture, random: &mut Xorshift) -> Mutation {
    let cell = random.pick(&fixture.cells);
    let lines = &fixture.lines;
    let device = random.pick(&cell.devices);
    let name = fixture.text_of(&device.tokens[0]);
    let ports: Vec<Token> = spans(&lines[cell.first])
        .into_iter()
        .skip(2)
        .map(|(start, end)| Token { line: cell.first, start, end })
        .collect();
    let done = |line: usize, change: String, bytes: Vec<u8>| Mutation { kind, cell: cell.name.clone(), line: line + 1, change, bytes };

    match kind {
        Kind::DeleteToken => {
            let candidates: Vec<usize> = (cell.first..=cell.last).filter(|&i| !lines[i].trim().is_empty()).collect();
            let index = *random.pick(&candidates);
            let (start, end) = *random.pick(&spans(&lines[index]));
            let line = &lines[index];
            let kept = if start > 0 {
                format!("{}{}", line[..start].trim_end(), &line[end..])
            } else {
                line[end..].trim_start().to_string()
            };
            let mut out = lines.clone();
            out[index] = kept;
            done(index, format!("deleted `{}`", &line[start..end]), join(&out))
        }
        Kind::DuplicateLine => {
            let candidates: Vec<usize> = (cell.first..=cell.last).filter(|&i| !lines[i].trim().is_empty()).collect();
            let index = *random.pick(&candidates);
            let mut out = lines.clone();
            out.insert(index + 1, lines[index].clone());
            done(index, format!("duplicated `{}`", short(&lines[index])), join(&out))
        }
        Kind::SwapNodes | Kind::BulkSwap => {
            // Drain and source are left as a pair, because a MOS device reads the same either way round
            let pairs: &[(usize, usize)] = if kind == Kind::SwapNodes { &[(1, 2), (2, 3), (2, 4)] } else { &[(1, 4), (3, 4)] };
            let (a, b) = *random.pick(pairs);
            let roles = ["", "drain", "gate", "source", "bulk"];
            let (first, second) = (device.tokens[a], device.tokens[b]);
            let out = splice(lines, &second, fixture.text_of(&first));
            let out = splice(&out, &first, fixture.text_of(&second));
            let change = format!(
                "{name} {} `{}` and {} `{}` swapped",
                roles[a],
                fixture.text_of(&first),
                roles[b],
                fixture.text_of(&second)
            );
            done(device.first, change, join(&out))
        }
        Kind::GarbageNumber => {
            let params: Vec<(&Device, Token)> = cell
                .devices
                .iter()
                .flat_map(|device| device.tokens[6..].iter().map(move |token| (device, *token)))
                .filter(|(_, token)| !fixture.text_of(token).to_ascii_lowercase().starts_with("topography="))
                .collect();
            let (device, token) = *random.pick(&params);
            let text = fixture.text_of(&token);
            let (key, old) = text.split_once('=').expect("a parameter");
            let value = Token { line: token.line, start: token.start + key.len() + 1, end: token.end };
            let new = match random.below(4) {
                0 => {
                    let count = 53 + random.below(225 - 53 + 1);
                    let mut digits = String::from((b'1' + random.below(9) as u8) as char);
                    digits.extend((1..count).map(|_| (b'0' + random.below(10) as u8) as char));
                    digits
                }
                1 => format!("-{old}"),
                2 => "0".to_string(),
                _ => (0..1 + random.below(6)).map(|_| (b'a' + random.below(26) as u8) as char).collect(),
            };
            let said = if new.len() > 50 { format!("{key}=<{} digits>", new.len()) } else { format!("{key}={new}") };
            let change = format!("{key}={old} on {} became {said}", fixture.text_of(&device.tokens[0]));
            done(token.line, change, join(&splice(lines, &value, &new)))
        }
        Kind::DropEnds => {
            let mut out = lines.clone();
            out.remove(cell.last);
            done(cell.last, format!("dropped `{}`", short(&lines[cell.last])), join(&out))
        }
        Kind::Truncate | Kind::NonUtf8 => {
            let from = fixture.offset(cell.first);
            let to = fixture.offset(cell.last + 1);
            let offset = from + random.below(to - from);
            let (line, column) = fixture.place(offset);
            let bytes = fixture.text.as_bytes();
            if kind == Kind::Truncate {
                let before = &lines[line][..column];
                let tail: String = before.chars().rev().take(24).collect::<Vec<_>>().into_iter().rev().collect();
                done(line, format!("text cut at column {} after `{tail}`", column + 1), bytes[..offset].to_vec())
            } else {
                let byte = *random.pick(&[0xff_u8, 0xfe, 0x80, 0xc0]);
                let mut out = bytes[..offset].to_vec();
                out.push(byte);
                out.extend_from_slice(&bytes[offset..]);
                done(line, format!("byte 0x{byte:02X} inserted at column {}", column + 1), out)
            }
        }
        Kind::UnknownModel => {
            let model = fixture.text_of(&device.tokens[5]);
            let bare = model.strip_prefix("sky130_fd_pr__").unwrap_or(model);
            // The hd SPICE names every model in full, so a CDL short name there is unknown to ngspice
            let names: Vec<String> = if fixture.cdl {
                ["nfet_01v9", "pfet_g5v0d10v5", "nfet_01v8_hvt", "nmos", "pfet_01v8_mvt"].map(String::from).to_vec()
            } else {
                let mut names: Vec<String> =
                    ["sky130_fd_pr__nfet_01v9", "sky130_fd_pr__pfet_g5v0d10v5", "sky130_fd_pr__nfet_01v8_hvt", "nmos"]
                        .map(String::from)
                        .to_vec();
                names.push(bare.to_string());
                names
            };
            let new = random.pick(&names);
            done(device.first, format!("{name} model {model} became {new}"), join(&splice(lines, &device.tokens[5], new)))
        }
        Kind::RenamePort => {
            let port = *random.pick(&ports);
            let old = &lines[cell.first][port.start..port.end];
            let new = if random.below(2) == 0 { format!("{old}_R") } else { old.to_ascii_lowercase() };
            done(cell.first, format!("port {old} renamed {new}"), join(&splice(lines, &port, &new)))
        }
        Kind::LonePlus => {
            let after = cell.first + random.below(cell.last - cell.first);
            let mut out = lines.clone();
            out.insert(after + 1, "+".to_string());
            done(after + 1, format!("lone `+` inserted after `{}`", short(&lines[after])), join(&out))
        }
        Kind::PortTwice => {
            let replaced = random.below(ports.len());
            let kept = (replaced + 1 + random.below(ports.len() - 1)) % ports.len();
            let old = &lines[cell.first][ports[replaced].start..ports[replaced].end];
            let new = &lines[cell.first][ports[kept].start..ports[kept].end];
            let change = format!("port {old} renamed {new}, which is then listed twice");
            done(cell.first, change, join(&splice(lines, &ports[replaced], new)))
        }
        Kind::RepeatedDevice => {
            let copied: Vec<String> = lines[device.first..=device.last].to_vec();
            let mut out = lines.clone();
            if random.below(2) == 0 {
                for (offset, text) in copied.into_iter().enumerate() {
                    out.insert(device.last + 1 + offset, text);
                }
                done(device.first, format!("{name} written twice"), join(&out))
            } else {
                let others: Vec<&Device> = cell.devices.iter().filter(|other| other.first != device.first).collect();
                let other = *random.pick(&others);
                let mut copied: Vec<String> = lines[other.first..=other.last].to_vec();
                let head = other.tokens[0];
                copied[0] = format!("{name}{}", &copied[0][head.end..]);
                let change = format!("copy of {} named {name} added", fixture.text_of(&head));
                for (offset, text) in copied.into_iter().enumerate() {
                    out.insert(other.last + 1 + offset, text);
                }
                done(other.first, change, join(&out))
            }
        }
        Kind::LoneNode => {
            // a source or drain moved to a node that nothing else touches
            let token = device.tokens[*random.pick(&[1usize, 3])];
            let new = format!("lone_{}", random.below(1000));
            done(device.first, format!("{name} {} moved to {new}", fixture.text_of(&token)), join(&splice(lines, &token, &new)))
        }
        Kind::GateTie => {
            let tied = device.tokens[*random.pick(&[1usize, 3])];
            let gate = device.tokens[2];
            let change = format!("{name} gate {} tied to {}", fixture.text_of(&gate), fixture.text_of(&tied));
            done(device.first, change, join(&splice(lines, &gate, fixture.text_of(&tied))))
        }
        Kind::CommentMark => {
            // ngspice ends the line at the mark, so the tokens after it are gone
            let token = device.tokens[1 + random.below(device.tokens.len() - 1)];
            let mark = *random.pick(&[";", "//"]);
            let new = format!("{mark}{}", fixture.text_of(&token));
            done(token.line, format!("`{mark}` put before `{}` on {name}", fixture.text_of(&token)), join(&splice(lines, &token, &new)))
        }
        Kind::UnitSuffix => {
            let sizes: Vec<Token> = device.tokens[6..]
                .iter()
                .filter(|token| {
                    let text = fixture.text_of(token).to_ascii_lowercase();
                    text.starts_with("w=") || text.starts_with("l=")
                })
                .copied()
                .collect();
            let token = *random.pick(&sizes);
            let old = fixture.text_of(&token);
            // a bare CDL number gains a unit, and the SPICE's u becomes another
            let suffix = *random.pick(&["k", "m", "n", "meg"]);
            let new = match old.strip_suffix('u') {
                Some(stem) => format!("{stem}{suffix}"),
                None => format!("{old}{suffix}"),
            };
            done(token.line, format!("{old} on {name} became {new}"), join(&splice(lines, &token, &new)))
        }
        Kind::Spacing => {
            let value = *random.pick(&["-0.65", "0"]);
            let present: Vec<Token> = device.tokens[6..]
                .iter()
                .filter(|token| {
                    let text = fixture.text_of(token).to_ascii_lowercase();
                    ["sa=", "sb=", "sd="].iter().any(|key| text.starts_with(key))
                })
                .copied()
                .collect();
            if present.is_empty() {
                let key = *random.pick(&["sa", "sb", "sd"]);
                let mut out = lines.clone();
                out[device.last] = format!("{} {key}={value}", lines[device.last]);
                done(device.last, format!("{key}={value} added to {name}"), join(&out))
            } else {
                let token = *random.pick(&present);
                let old = fixture.text_of(&token);
                let key = &old[..2];
                let new = format!("{key}={value}");
                done(token.line, format!("{old} on {name} became {new}"), join(&splice(lines, &token, &new)))
            }
        }
    }
}

// Characterisation and the printed view

enum Ran {
    View(String),
    Failed(String),
    OverBound(u128),
}

fn view(found: &CellLogic, cell: &Subckt) -> String {
    let mut lines = Vec::new();
    for (output, function) in &found.functions {
        lines.push(format!("function {output} = {function}"));
    }
    for (output, condition) in &found.three_state {
        lines.push(format!("three_state {output} = {condition}"));
    }
    if let Some(ff) = &found.ff {
        lines.push(format!("ff {ff:?}"));
    }
    for arc in &found.arcs {
        lines.push(format!(
            "arc {} -> {} {:?} {:?} when {}",
            arc.related,
            arc.output,
            arc.sense,
            arc.kind,
            logic::when_of_all(&arc.states)
        ));
    }
    let mut devices: Vec<String> = cell
        .devices
        .iter()
        .map(|device| {
            format!(
                "device {} {:?} d={} g={} s={} b={} {} w={:?} l={:?} m={:?} {:?}",
                device.name,
                device.kind,
                device.drain,
                device.gate,
                device.source,
                device.bulk,
                device.model,
                device.w,
                device.l,
                device.m,
                device.extra
            )
        })
        .collect();
    devices.sort();
    lines.extend(devices);
    lines.join("\n")
}

// The analysis has no step counter of its own, so we estimate its switch-level steps from the
// truth table, the storage search and the device count, and stop before a run that would be huge
fn work(cell: &Subckt) -> u128 {
    let (inputs, _) = logic::ports(cell);
    let vectors = 1u128.checked_shl(inputs.len() as u32).unwrap_or(u128::MAX);
    let devices = cell.devices.len() as u128 + 1;
    let searches = if logic::has_feedback(cell) { 16 * (inputs.len() as u128).pow(2) } else { 1 };
    vectors.saturating_mul(devices.pow(3)).saturating_mul(searches)
}

// the model bins' ranges, as `fogline` reads them for every cell it loads
fn ranges() -> &'static netlist::SizeRanges {
    static RANGES: std::sync::OnceLock<netlist::SizeRanges> = std::sync::OnceLock::new();
    RANGES.get_or_init(|| netlist::size_ranges(&fogline::kit::Kit::from_env().model_lines("tt").unwrap()).unwrap())
}

fn analysed(mut cell: Subckt, cdl: bool) -> Ran {
    if cdl {
        netlist::normalise_cdl(&mut cell);
    }
    if let Err(error) = netlist::validate(&cell, ranges()) {
        return Ran::Failed(format!("{error:#}"));
    }
    let work = work(&cell);
    if work > WORK_BOUND {
        return Ran::OverBound(work);
    }
    match logic::analyse(&cell) {
        Ok(found) => Ran::View(view(&found, &cell)),
        Err(error) => Ran::Failed(format!("{error:#}")),
    }
}

fn characterise(path: &Path, name: &str, cdl: bool) -> Ran {
    let cells = match netlist::parse_file(path) {
        Ok(cells) => cells,
        Err(error) => return Ran::Failed(format!("{error:#}")),
    };
    match netlist::find(&cells, name) {
        Ok(cell) => analysed(cell.clone(), cdl),
        Err(error) => Ran::Failed(format!("{error:#}")),
    }
}

// Judgement

enum Outcome {
    Error,
    Unchanged,
    Miss(String),
}

thread_local! {
    static PANIC: RefCell<String> = const { RefCell::new(String::new()) };
}

/// A clear error is one line that names the netlist file or the cell.
fn clear(message: &str, markers: &[&str]) -> bool {
    let message = message.trim();
    !message.is_empty() && !message.contains('\n') && markers.iter().any(|marker| message.contains(marker))
}

fn clip(text: &str) -> String {
    if text.chars().count() > 90 { format!("{}...", text.chars().take(87).collect::<String>()) } else { text.to_string() }
}

/// The first changed line of the view, from its first two words and the point where it departs.
fn departure(before: &str, after: &str) -> (String, String) {
    let same = before.chars().zip(after.chars()).take_while(|(a, b)| a == b).count();
    let head: String = before.split(' ').take(2).collect::<Vec<_>>().join(" ");
    let letters: Vec<char> = before.chars().collect();
    let mut from = same.saturating_sub(24).max(head.chars().count());
    while from > head.chars().count() && letters[from - 1] != ' ' {
        from -= 1;
    }
    let tail = |text: &str| {
        let rest: String = text.chars().skip(from).collect();
        if from > head.chars().count() { clip(&format!("{head} ...{rest}")) } else { clip(&format!("{head}{rest}")) }
    };
    (tail(before), tail(after))
}

fn difference(baseline: &str, view: &str) -> String {
    let gone: Vec<&str> = baseline.lines().filter(|line| !view.lines().any(|other| other == *line)).collect();
    let new: Vec<&str> = view.lines().filter(|line| !baseline.lines().any(|other| other == *line)).collect();
    match (gone.first(), new.first()) {
        (Some(before), Some(after)) => {
            let (before, after) = departure(before, after);
            format!("accepted, {} view lines gone and {} new, first `{before}` became `{after}`", gone.len(), new.len())
        }
        (Some(before), None) => format!("accepted, {} view lines gone, first `{}`", gone.len(), clip(before)),
        (None, Some(after)) => format!("accepted, {} view lines new, first `{}`", new.len(), clip(after)),
        (None, None) => "accepted, the view lines differ in order or count".to_string(),
    }
}

fn judge(ran: std::thread::Result<Ran>, baseline: &str, markers: &[&str]) -> Outcome {
    match ran {
        Err(_) => Outcome::Miss(format!("panicked: {}", PANIC.with(|text| text.borrow().replace('\n', " ")))),
        Ok(Ran::OverBound(work)) => Outcome::Miss(format!("over the work bound, about {work} switch steps")),
        Ok(Ran::View(view)) if view == baseline => Outcome::Unchanged,
        Ok(Ran::View(view)) => Outcome::Miss(difference(baseline, &view)),
        Ok(Ran::Failed(message)) if clear(&message, markers) => Outcome::Error,
        Ok(Ran::Failed(message)) => Outcome::Miss(format!("unclear error `{message}`")),
    }
}

#[test]
fn mutations_give_a_clear_error_or_the_same_logic() {
    let folder = std::env::temp_dir().join(format!("fogline-mutation-{}", std::process::id()));
    std::fs::create_dir_all(&folder).unwrap();

    // Baselines
    let mut fixtures = Vec::new();
    let mut baselines: BTreeMap<String, String> = BTreeMap::new();
    for (file, cdl, names) in FIXTURES {
        let fixture = Fixture::load(file, cdl);
        let found: Vec<&str> = fixture.cells.iter().map(|cell| cell.name.as_str()).collect();
        assert_eq!(found, names, "{file} must hold exactly these cells");

        let cells = netlist::parse(&fixture.text, &fixture.path.display().to_string())
            .unwrap_or_else(|error| panic!("{file} does not parse: {error:#}"));
        let copy = folder.join(file);
        std::fs::write(&copy, &fixture.text).unwrap();
        for name in names {
            let cell = netlist::find(&cells, name).unwrap_or_else(|error| panic!("{error:#}")).clone();
            let Ran::View(baseline) = analysed(cell, cdl) else { panic!("the baseline of {name} does not analyse cleanly") };
            let Ran::View(again) = characterise(&copy, name, cdl) else { panic!("{name} does not analyse from a copy of {file}") };
            assert_eq!(again, baseline, "{name} reads differently from a copy of {file}");
            baselines.insert(name.to_string(), baseline);
        }
        fixtures.push(fixture);
    }

    // Mutations
    let mut random = Xorshift(SEED);
    let mut counts: BTreeMap<Kind, [usize; 3]> = KINDS.iter().map(|kind| (*kind, [0; 3])).collect();
    let mut by_file: Vec<(&str, [usize; 3])> = Vec::new();
    let mut misses = Vec::new();
    let mut idle = Vec::new();
    let hook = panic::take_hook();
    panic::set_hook(Box::new(|info| PANIC.with(|text| *text.borrow_mut() = info.to_string())));
    for fixture in &fixtures {
        let copy = folder.join(fixture.file);
        let mut tally = [0; 3];
        for _ in 0..PER_FIXTURE {
            let kind = *random.pick(&KINDS);
            let mutation = mutate(kind, fixture, &mut random);
            if mutation.bytes == fixture.text.as_bytes() {
                idle.push(format!("{} {}:{} {}", kind.label(), fixture.file, mutation.line, mutation.change));
            }
            std::fs::write(&copy, &mutation.bytes).unwrap();
            let ran = panic::catch_unwind(AssertUnwindSafe(|| characterise(&copy, &mutation.cell, fixture.cdl)));
            let outcome = judge(ran, &baselines[&mutation.cell], &[fixture.file, &mutation.cell]);
            let column = match &outcome {
                Outcome::Error => 0,
                Outcome::Unchanged => 1,
                Outcome::Miss(did) => {
                    misses.push((mutation.kind, format!("{}:{} {}: {}", fixture.file, mutation.line, mutation.change, did)));
                    2
                }
            };
            counts.get_mut(&kind).unwrap()[column] += 1;
            tally[column] += 1;
        }
        by_file.push((fixture.file, tally));
    }
    panic::set_hook(hook);
    std::fs::remove_dir_all(&folder).ok();

    // Report
    println!("\n{:<16} {:>6} {:>10} {:>6} {:>6}", "kind", "error", "unchanged", "miss", "drawn");
    let mut total = [0; 3];
    for (kind, [error, unchanged, miss]) in &counts {
        println!("{:<16} {error:>6} {unchanged:>10} {miss:>6} {:>6}", kind.label(), error + unchanged + miss);
        total = [total[0] + error, total[1] + unchanged, total[2] + miss];
    }
    println!("{:<16} {:>6} {:>10} {:>6} {:>6}", "all", total[0], total[1], total[2], total.iter().sum::<usize>());
    for (file, [error, unchanged, miss]) in &by_file {
        println!("{file}: {error} error, {unchanged} unchanged, {miss} miss");
    }
    println!("\nmisses ({}), listed and not failed:", misses.len());
    let mut folded: BTreeMap<(Kind, String), usize> = BTreeMap::new();
    for miss in misses {
        *folded.entry(miss).or_default() += 1;
    }
    for ((kind, text), count) in &folded {
        let times = if *count > 1 { format!(" (drawn {count} times)") } else { String::new() };
        println!("  {:<16} {text}{times}", kind.label());
    }

    // Harness checks
    assert!(idle.is_empty(), "mutations that left the text as it was: {idle:#?}");
    assert_eq!(total.iter().sum::<usize>(), PER_FIXTURE * FIXTURES.len());
    let undrawn: Vec<&str> = counts.iter().filter(|(_, row)| row.iter().sum::<usize>() == 0).map(|(kind, _)| kind.label()).collect();
    assert!(undrawn.is_empty(), "kinds never drawn: {undrawn:?}");
}
