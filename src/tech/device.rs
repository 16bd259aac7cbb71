use std::fmt;

use super::limits;
use super::rule::{DIFFTAP_3, HVDIFFTAP_15B, HVTP_4, LVID_GATE, LVTN_4B};
use super::{Layer, HVTP, LVID, LVTN, NSDM, NWELL, PSDM};
use crate::geometry::{nm_to_um, GRID};

/// One model bin of the kit, half-open in both lengths, in nm.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Bin {
    pub l_min: i64,
    pub l_max: i64,
    pub w_min: i64,
    pub w_max: i64,
}

impl Bin {
    pub fn holds(&self, l: i64, w: i64) -> bool {
        self.l_min <= l && l < self.l_max && self.w_min <= w && w < self.w_max
    }
}

/// Drawn minimums and model bins of one device, from the generated table.
#[derive(Clone, Copy, Debug)]
pub struct Limits {
    pub model: &'static str,
    pub l_min: i64,
    pub w_min: i64,
    pub bins: &'static [Bin],
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Polarity {
    N,
    P,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Threshold {
    Standard,
    Low,
    High,
    Native,
}

/// A MOS device kind: model, well, implants and size limits.
#[derive(Debug)]
pub struct DeviceKind {
    pub name: &'static str,
    pub polarity: Polarity,
    pub threshold: Threshold,
    pub thick_oxide: bool,
    pub limits: &'static Limits,
}

impl DeviceKind {
    pub fn model(&self) -> &'static str {
        self.limits.model
    }

    /// Well drawn around the device; an NMOS sits in the substrate.
    pub fn well(&self) -> Option<Layer> {
        (self.polarity == Polarity::P).then_some(NWELL)
    }

    /// Implant over the source and drain diffusion.
    pub fn diff_implant(&self) -> Layer {
        match self.polarity {
            Polarity::P => PSDM,
            Polarity::N => NSDM,
        }
    }

    /// Implant over the well or substrate tie.
    pub fn tap_implant(&self) -> Layer {
        match self.polarity {
            Polarity::P => NSDM,
            Polarity::N => PSDM,
        }
    }

    /// Threshold and native markers over the gates, each with its enclosure of the gates.
    pub fn gate_layers(&self) -> Vec<(Layer, i64)> {
        match self.threshold {
            Threshold::Low => vec![(LVTN, LVTN_4B)],
            Threshold::High => vec![(HVTP, HVTP_4)],
            Threshold::Native => vec![(LVTN, LVTN_4B), (LVID, LVID_GATE)],
            Threshold::Standard => Vec::new(),
        }
    }

    /// Least spacing from the device's diffusion to its own well or substrate tie.
    pub fn tap_spacing(&self) -> i64 {
        if self.thick_oxide && self.polarity == Polarity::N {
            HVDIFFTAP_15B
        } else {
            DIFFTAP_3
        }
    }

    /// The latch-up rule that bounds the distance from this diffusion to a tie.
    pub fn latchup_rule(&self) -> &'static str {
        match self.polarity {
            Polarity::N => "LU.2",
            Polarity::P => "LU.3",
        }
    }

    /// Checks one finger of width `w` and length `l` (nm) against the kit.
    pub fn check_size(&self, w: i64, l: i64) -> Result<(), SizeError> {
        for (value, what) in [(w, "W"), (l, "L")] {
            if value % GRID != 0 {
                return Err(SizeError::new(
                    self,
                    format!("{what} of {} um is off the {GRID} nm grid", nm_to_um(value)),
                ));
            }
        }
        if l < self.limits.l_min {
            return Err(SizeError::new(
                self,
                format!("L of {} um is below the drawn minimum of {} um", nm_to_um(l), nm_to_um(self.limits.l_min)),
            ));
        }
        if w < self.limits.w_min {
            return Err(SizeError::new(
                self,
                format!("W of {} um is below the drawn minimum of {} um", nm_to_um(w), nm_to_um(self.limits.w_min)),
            ));
        }
        if !self.limits.bins.iter().any(|bin| bin.holds(l, w)) {
            let l_low = self.limits.bins.iter().map(|bin| bin.l_min).min().unwrap_or(0);
            let l_high = self.limits.bins.iter().map(|bin| bin.l_max).max().unwrap_or(0);
            return Err(SizeError::new(
                self,
                format!(
                    "W {} um, L {} um is in no model bin of {} (bins take L from {} um to below {} um)",
                    nm_to_um(w),
                    nm_to_um(l),
                    self.model(),
                    nm_to_um(l_low),
                    nm_to_um(l_high)
                ),
            ));
        }
        Ok(())
    }
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct SizeError {
    pub device: &'static str,
    pub message: String,
}

impl SizeError {
    fn new(kind: &DeviceKind, message: String) -> SizeError {
        SizeError { device: kind.name, message }
    }
}

impl fmt::Display for SizeError {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        write!(f, "{}: {}", self.device, self.message)
    }
}

/// Implemented by the device types below.
pub trait MosKind: Copy {
    fn kind(&self) -> &'static DeviceKind;
}

macro_rules! devices {
    ($($type:ident, $table:ident, $name:literal, $polarity:ident, $threshold:ident, $thick:literal, $limits:ident;)*) => {
        $(
            pub static $table: DeviceKind = DeviceKind {
                name: $name,
                polarity: Polarity::$polarity,
                threshold: Threshold::$threshold,
                thick_oxide: $thick,
                limits: &limits::$limits,
            };

            #[derive(Clone, Copy, Debug, Default)]
            pub struct $type;

            impl MosKind for $type {
                fn kind(&self) -> &'static DeviceKind {
                    &$table
                }
            }
        )*

        pub static DEVICES: &[&DeviceKind] = &[$(&$table),*];
    };
}

// DEVICE TABLE
devices! {
    Nfet01v8, NFET_01V8_KIND, "nfet_01v8", N, Standard, false, NFET_01V8;
    Nfet01v8Lvt, NFET_01V8_LVT_KIND, "nfet_01v8_lvt", N, Low, false, NFET_01V8_LVT;
    Pfet01v8, PFET_01V8_KIND, "pfet_01v8", P, Standard, false, PFET_01V8;
    Pfet01v8Lvt, PFET_01V8_LVT_KIND, "pfet_01v8_lvt", P, Low, false, PFET_01V8_LVT;
    Pfet01v8Hvt, PFET_01V8_HVT_KIND, "pfet_01v8_hvt", P, High, false, PFET_01V8_HVT;
    Nfet03v3Nvt, NFET_03V3_NVT_KIND, "nfet_03v3_nvt", N, Native, true, NFET_03V3_NVT;
}

/// Looks a device kind up by its kit name, with or without the library prefix.
pub fn by_name(name: &str) -> Result<&'static DeviceKind, String> {
    let short = name.strip_prefix("sky130_fd_pr__").unwrap_or(name);
    DEVICES.iter().copied().find(|kind| kind.name == short).ok_or_else(|| {
        let known: Vec<&str> = DEVICES.iter().map(|kind| kind.name).collect();
        format!("unknown device '{name}' (known: {})", known.join(", "))
    })
}

/// One device of a kind, at a size that the kit can model and draw.
#[derive(Clone, Copy, Debug)]
pub struct Mos<K: MosKind> {
    pub kind: K,
    pub w: i64,
    pub l: i64,
}

impl<K: MosKind> Mos<K> {
    /// Finger width `w` and length `l` in nm; a size outside the kit's limits names the limit.
    pub fn new(kind: K, w: i64, l: i64) -> Result<Mos<K>, SizeError> {
        kind.kind().check_size(w, l)?;
        Ok(Mos { kind, w, l })
    }
}

/// A kind chosen at run time, for the command line.
#[derive(Clone, Copy, Debug)]
pub struct AnyMos(pub &'static DeviceKind);

impl MosKind for AnyMos {
    fn kind(&self) -> &'static DeviceKind {
        self.0
    }
}
