//! Leakage for every input vector

use anyhow::{Result, bail};

use crate::logic::{State, vector};
use crate::run::{Bench, Job, LOAD_MIN, deck};

impl Bench<'_> {
    /// Leakage power drawn from the supplies for every input vector.
    pub fn leakage(&self) -> Result<Vec<(State, f64)>> {
        if self.logic.ff.is_some() {
            return self.storage_leakage();
        }
        let vdd = self.corner.vdd;
        let inputs = &self.logic.inputs;
        let count = 1usize << inputs.len();
        let sources: Vec<String> = inputs.iter().map(|p| format!("Vin_{p} {p} 0 0")).collect();
        let mut lines = Vec::new();
        let mut expected = Vec::new();
        for bits in 0..count {
            let vector = vector(inputs, bits);
            for (pin, value) in &vector {
                lines.push(format!("alter vin_{} dc={}", pin.to_ascii_lowercase(), if *value { vdd } else { 0.0 }));
            }
            lines.push("op".into());
            lines.push(format!("let mp{bits} = -(vvpwr#branch + vvpb#branch) * {vdd}"));
            lines.push(format!("echo \"leakage_{bits} = $&mp{bits}\""));
            expected.push(format!("leakage_{bits}"));
        }
        let loads: Vec<String> = self.logic.outputs.iter().map(|o| format!("Cload_{o} {o} 0 {LOAD_MIN:e}")).collect();
        let mut values = self.base_values();
        values.insert("sources", sources.join("\n"));
        values.insert("loads", loads.join("\n"));
        values.insert("sweep", lines.join("\n"));
        let deck = deck::render(deck::template("leakage")?, &values)?;
        let job = Job { label: format!("{} leakage", self.cell.name), deck, expected, transients: 0 };
        let figures = self.runner.run_all(&[job])?;
        let mut out = Vec::new();
        for bits in 0..count {
            let power = figures[0][&format!("leakage_{bits}")];
            if power <= 0.0 {
                bail!("leakage of vector {bits} is {power} W, not positive");
            }
            out.push((vector(inputs, bits), power));
        }
        Ok(out)
    }
}
