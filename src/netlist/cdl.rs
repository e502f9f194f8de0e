use super::{KIT_PREFIX, Subckt, Substitution, has_prefix, mos_model};

// The hd library draws every nfet narrower than this as special_nfet_01v8
const SPECIAL_NFET_BELOW: f64 = 0.42;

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
