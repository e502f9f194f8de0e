fn ranges() -> SizeRanges {
    let range = SizeRange::single((0.36, 100.0), (0.15, 20.0));
    BTreeMap::from([("sky130_fd_pr__nfet_01v8".to_string(), range.clone()), ("sky130_fd_pr__pfet_01v8_hvt".to_string(), range)])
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
fn nodes_and_gates_must_make_a_circuit() {
    // a drain moved to a node nothing else touches, and a gate tied to its own source or drain
    let error = format!("{:#}", checked(&INVERTER.replacen("X0 Y A", "X0 lonely A", 1)).unwrap_err());
    assert!(error.contains("node lonely") && error.contains("one terminal") && error.contains("inv.spice:2"), "{error}");
    let error = format!("{:#}", checked(&INVERTER.replacen("X0 Y A VGND", "X0 Y A A", 1)).unwrap_err());
    assert!(error.contains("X0") && error.contains("gate is tied to its own source"), "{error}");
    assert!(checked(&INVERTER.replacen("X1 Y A VPWR", "X1 A A VPWR", 1)).is_err());
    // an inner node that only gates reach, and one that two channels share
    let gates_only = INVERTER.replacen("X0 Y A VGND", "X0 Y inner VGND", 1).replacen("X1 Y A VPWR", "X1 Y inner VPWR", 1);
    let error = format!("{:#}", checked(&gates_only).unwrap_err());
    assert!(error.contains("node inner") && error.contains("gates only"), "{error}");
    let stacked = INVERTER.replacen("X0 Y A VGND", "X0 Y A mid", 1).replacen(".ends", "X2 mid A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n.ends", 1);
    checked(&stacked).unwrap();
}

#[test]
fn comments_end_a_line_as_ngspice_reads_it() {
    // ngspice cuts a line at ; and //, so what follows is no node
    for mark in ["; note", "// note", " $ note"] {
        let text = INVERTER.replacen("l=150000u\n", &format!("l=150000u{mark}\n"), 1);
        let cell = parse(&text, "inv.spice").unwrap().remove(0);
        assert_eq!(cell.devices[0].extra, vec![], "{mark}");
        validate(&cell, &ranges()).unwrap();
    }
    let cut = INVERTER.replacen("X0 Y A VGND", "X0 Y A; VGND", 1);
    assert!(parse(&cut, "inv.spice").is_err());
    // a $ inside a word stays
    let text = INVERTER.replacen("X0 Y A", "X0 Y$1 A", 1);
    assert_eq!(parse(&text, "inv.spice").unwrap()[0].devices[0].drain, "Y$1");
}

#[test]
fn width_and_length_lie_in_one_bin() {
    // a wide bin at long lengths and a narrow one at short: each range alone passes either size
    let bins = SizeRange { w: (0.36, 100.0), l: (0.15, 20.0), bins: vec![((0.36, 1.0), (0.15, 0.5)), ((1.0, 100.0), (1.0, 20.0))] };
    let ranges = BTreeMap::from([("sky130_fd_pr__nfet_01v8".to_string(), bins), ("sky130_fd_pr__pfet_01v8_hvt".to_string(), SizeRange::single((0.36, 100.0), (0.15, 20.0)))]);
    let check = |text: &str| validate(&parse(text, "inv.spice").unwrap().remove(0), &ranges);
    check(INVERTER).unwrap();
    check(&INVERTER.replacen("w=650000u l=150000u", "w=5e+06u l=2e+06u", 1)).unwrap();
    let error = format!("{:#}", check(&INVERTER.replacen("w=650000u l=150000u", "w=5e+06u l=150000u", 1)).unwrap_err());
    assert!(error.contains("outside every bin") && error.contains("X0"), "{error}");
    // just past a bin's edge, in either axis
    assert!(check(&INVERTER.replacen("w=650000u l=150000u", "w=1.002e+06u l=500000u", 1)).is_err());
    assert!(check(&INVERTER.replacen("w=650000u l=150000u", "w=650000u l=502000u", 1)).is_err());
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
use std::collections::BTreeMap;
use super::grammar::number;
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


