use super::limits;
use crate::geometry::{nm_to_um, GRID};

/// Drawn limits and Magic's hand-calculation constants of a MIM capacitor, from the generated table.
#[derive(Clone, Copy, Debug)]
pub struct CapLimits {
    pub model: &'static str,
    pub w_min: i64,
    pub w_max: i64,
    pub l_min: i64,
    pub l_max: i64,
    pub area_af_per_um2: i64,
    pub perimeter_af_per_um: i64,
}

impl CapLimits {
    /// Checks one plate of `w` by `l` (nm) against the kit.
    pub fn check_size(&self, w: i64, l: i64) -> Result<(), String> {
        let name = self.short_name();
        for (value, what, low, high) in [(w, "W", self.w_min, self.w_max), (l, "L", self.l_min, self.l_max)] {
            if value % GRID != 0 {
                return Err(format!("{name}: {what} of {} um is off the {GRID} nm grid", nm_to_um(value)));
            }
            if value < low || value > high {
                return Err(format!(
                    "{name}: {what} of {} um is outside the kit's {} to {} um",
                    nm_to_um(value),
                    nm_to_um(low),
                    nm_to_um(high)
                ));
            }
        }
        Ok(())
    }

    /// Capacitance of one plate in aF: area and perimeter terms of Magic's device table.
    pub fn hand_af(&self, w: i64, l: i64) -> f64 {
        let (w, l) = (w as f64 / 1000.0, l as f64 / 1000.0);
        self.area_af_per_um2 as f64 * w * l + self.perimeter_af_per_um as f64 * 2.0 * (w + l)
    }

    pub fn short_name(&self) -> &'static str {
        self.model.strip_prefix("sky130_fd_pr__").unwrap_or(self.model)
    }
}

/// A fixed-width poly resistor: its width, least length and Magic's sheet and contact resistance.
#[derive(Clone, Copy, Debug)]
pub struct ResLimits {
    pub model: &'static str,
    pub w: i64,
    pub l_min: i64,
    pub sheet_mohm: i64,
    pub contact_mohm: i64,
}

impl ResLimits {
    pub fn short_name(&self) -> &'static str {
        self.model.strip_prefix("sky130_fd_pr__").unwrap_or(self.model)
    }

    /// Checks one body length `l` (nm) against the kit.
    pub fn check_length(&self, l: i64) -> Result<(), String> {
        let name = self.short_name();
        if l % GRID != 0 {
            return Err(format!("{name}: L of {} um is off the {GRID} nm grid", nm_to_um(l)));
        }
        if l < self.l_min {
            return Err(format!(
                "{name}: L of {} um is below the kit's least length of {} um",
                nm_to_um(l),
                nm_to_um(self.l_min)
            ));
        }
        Ok(())
    }
}

pub static MIM_M3: &CapLimits = &limits::CAP_MIM_M3_1;

pub static RESISTORS: &[&ResLimits] = &[
    &limits::RES_HIGH_PO_0P35,
    &limits::RES_HIGH_PO_0P69,
    &limits::RES_HIGH_PO_1P41,
    &limits::RES_HIGH_PO_2P85,
    &limits::RES_HIGH_PO_5P73,
    &limits::RES_XHIGH_PO_0P35,
    &limits::RES_XHIGH_PO_0P69,
    &limits::RES_XHIGH_PO_1P41,
    &limits::RES_XHIGH_PO_2P85,
    &limits::RES_XHIGH_PO_5P73,
];

/// Looks a poly resistor up by its kit name, with or without the library prefix.
pub fn resistor(name: &str) -> Result<&'static ResLimits, String> {
    let short = name.strip_prefix("sky130_fd_pr__").unwrap_or(name);
    RESISTORS.iter().copied().find(|res| res.short_name() == short).ok_or_else(|| {
        let known: Vec<&str> = RESISTORS.iter().map(|res| res.short_name()).collect();
        format!("unknown resistor '{name}' (known: {})", known.join(", "))
    })
}
