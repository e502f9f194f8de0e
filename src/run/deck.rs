use anyhow::{Result, bail};
use std::collections::BTreeMap;

const TEMPLATES: [(&str, &str); 8] = [
    ("nldm", include_str!("../../decks/nldm.sp")),
    ("constraint", include_str!("../../decks/constraint.sp")),
    ("pulse", include_str!("../../decks/pulse.sp")),
    ("transfer", include_str!("../../decks/transfer.sp")),
    ("immunity", include_str!("../../decks/immunity.sp")),
    ("propagation", include_str!("../../decks/propagation.sp")),
    ("capacitance", include_str!("../../decks/capacitance.sp")),
    ("leakage", include_str!("../../decks/leakage.sp")),
];

pub fn template(name: &str) -> Result<&'static str> {
    match TEMPLATES.iter().find(|(n, _)| *n == name) {
        Some((_, text)) => Ok(text),
        None => bail!("no deck template {name}"),
    }
}

/// Fills every `{name}` of a template. Braces around an ngspice expression or around a
/// parameter that the template declares with `.param` stay as they are. Any other placeholder
/// without a value, and a value that the template never asks for, is an error.
pub fn render(text: &str, values: &BTreeMap<&str, String>) -> Result<String> {
    let declared: Vec<&str> = text
        .lines()
        .filter(|line| line.to_ascii_lowercase().starts_with(".param"))
        .flat_map(|line| line.split_whitespace().skip(1))
        .filter_map(|word| word.split_once('=').map(|(name, _)| name))
        .collect();
    let mut out = String::with_capacity(text.len() * 2);
    let mut used = std::collections::BTreeSet::new();
    let mut rest = text;
    while let Some(open) = rest.find('{') {
        out.push_str(&rest[..open]);
        let after = &rest[open + 1..];
        let Some(close) = after.find('}') else { bail!("unclosed brace in deck template") };
        let key = &after[..close];
        let is_placeholder = key.starts_with(|c: char| c.is_ascii_lowercase())
            && key.chars().all(|c| c.is_ascii_lowercase() || c.is_ascii_digit() || c == '_');
        match values.get(key) {
            Some(value) if is_placeholder => {
                out.push_str(value);
                used.insert(key);
            }
            None if is_placeholder && !declared.contains(&key) => {
                bail!("deck template asks for {{{key}}}, which has no value")
            }
            _ => {
                out.push('{');
                out.push_str(key);
                out.push('}');
            }
        }
        rest = &after[close + 1..];
    }
    out.push_str(rest);
    for key in values.keys() {
        if !used.contains(key) {
            bail!("value {key} is not asked for by the deck template");
        }
    }
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn placeholders_and_parameters() {
        let values = BTreeMap::from([("cell", "inv".to_string()), ("pin", "A".to_string())]);
        let deck = render(".param t0=1n vdd=1\n* {cell}\nV1 {pin} 0 pwl(0 0 {t0} {vdd} {t0+1n})\n", &values).unwrap();
        assert_eq!(deck, ".param t0=1n vdd=1\n* inv\nV1 A 0 pwl(0 0 {t0} {vdd} {t0+1n})\n");
        assert!(render("* {cell} {pin} {t0}\n", &values).is_err());
        assert!(render("* {cell} {missing}\n", &values).is_err());
        assert!(render("* {cell}\n", &values).is_err());
        assert!(render("* {cell\n", &values).is_err());
    }

    #[test]
    fn every_template_exists() {
        for name in ["nldm", "capacitance", "leakage", "constraint", "pulse", "transfer", "immunity"] {
            assert!(template(name).unwrap().starts_with("* fogline"));
        }
        assert!(template("nokit").is_err());
    }
}
