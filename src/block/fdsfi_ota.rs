use super::sizing::{CapacitorSize, DeviceSize, PseudoSize, ResistorSize, Sizing};
use super::{Instance, Library, Schematic};
use crate::geometry::{um_to_nm, GRID};
use crate::prim::mirror::Mirror;
use crate::prim::{Centroid, DiffPair, MimArray, MosCap, PolyRes, PseudoRes, RingTap, WellTie};
use crate::tech::device::{by_name, AnyMos, Polarity, Threshold};

pub const OTA_PORTS: &[&str] =
    &["vdd", "vss", "inp", "inn", "outp", "outn", "vcm", "cmo", "cmi", "a2p", "a2n", "fip", "fin", "a2co", "a2ci"];
pub const TWIN_PORTS: &[&str] = &["vdd", "vss", "inp", "inn", "outp", "outn", "vcm", "cmo", "cmi"];
pub const BIAS_PORTS: &[&str] = &["vdd", "vss", "pb", "nb", "su", "ir1", "ir2", "icms", "ia2s"];

/// Longest segment of a poly resistor, so that long bodies fold.
const SEGMENT_UM: f64 = 100.0;
/// MOS capacitor cells: pfet_01v8_lvt fingers of 10 um by 10 um, 16 to a C1 cell with one dummy at each
/// end, and 4 to a cell of A2's input pair with two.
const MOSCAP_FINGER_UM: f64 = 10.0;
const C1_CELL: (usize, usize) = (16, 1);
const A2_CELL: (usize, usize) = (4, 2);
/// Start-up devices of the bias cell, which the sizing does not size: the pull-up of the start-up node, the
/// injector that starts the core, and each gate line's release switch.
const PULLUP: (&str, f64, f64) = ("pfet_01v8", 0.42, 8.0);
const INJECTOR: (&str, f64, f64) = ("nfet_01v8_lvt", 1.0, 1.0);
const RELEASE: (&str, f64, f64) = ("nfet_01v8", 0.42, 1.0);
/// Units of the core device that pull the start-up node down once the core runs.
const STARTUP_SINK_UNITS: usize = 2;

/// Which netlist a run builds around the shared first and second stages.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
enum Variant {
    Compensated,
    Twin,
}

struct Builder<'a> {
    sizing: &'a Sizing,
    library: Library,
}

/// Devices of the topology that are PMOS; every other one is NMOS.
const PMOS: &[&str] = &[
    "input_pair",
    "tail",
    "gm2",
    "gm2_tail",
    "source",
    "cmfb_source",
    "cmfb_cascode",
    "a2_source",
    "a2_cascode",
    "bias_mirror",
    "cmfb_cascode_bias",
    "a2_cascode_bias",
    "source_bias",
    "level_source",
    "level_cascode",
    "well_source",
    "divider_source",
    "divider_p",
];
/// Devices whose gates sit near vdd/2, where only the native kind leaves their stacks room.
const NATIVE: &[&str] = &["cmfb_pair", "a2_pair", "level_pair"];

/// Each device's kind must have the polarity that its place in the topology needs.
fn check_kinds(sizing: &Sizing) -> Result<(), String> {
    for (name, device) in &sizing.devices {
        let kind = by_name(&device.kind).map_err(|err| format!("sizing: devices.{name}.kind: {err}"))?;
        let polarity = if PMOS.contains(&name.as_str()) { Polarity::P } else { Polarity::N };
        if kind.polarity != polarity {
            return Err(format!(
                "sizing: devices.{name}.kind: {} is {:?}-channel, and the block needs {:?} there",
                kind.name, kind.polarity, polarity
            ));
        }
        if NATIVE.contains(&name.as_str()) && kind.threshold != Threshold::Native {
            return Err(format!(
                "sizing: devices.{name}.kind: {} is not a native kind, which the block needs there",
                kind.name
            ));
        }
    }
    Ok(())
}

/// Builds beta_bias, fdsfi_ota and fdsfi_ota_twin from a sizing file.
pub fn build(sizing: &Sizing) -> Result<Library, String> {
    check_kinds(sizing)?;
    let mut builder = Builder { sizing, library: Library::default() };
    let bias = builder.beta_bias()?;
    builder.library.blocks.insert(bias.name.clone(), bias);
    for variant in [Variant::Compensated, Variant::Twin] {
        let block = builder.ota(variant)?;
        builder.library.blocks.insert(block.name.clone(), block);
    }
    Ok(builder.library)
}

/// A length that the block works out, such as a MIM unit's side, to the nearest grid point.
fn snap(value: f64, what: &str) -> Result<i64, String> {
    um_to_nm((value * 1000.0 / GRID as f64).round() * GRID as f64 / 1000.0, what)
}

impl<'a> Builder<'a> {
    fn device(&self, name: &str) -> &'a DeviceSize {
        self.sizing.device(name)
    }

    /// The sizing's count of a device must be the number of devices that the block draws of it.
    fn count(&self, name: &str, drawn: usize) -> Result<(), String> {
        let count = self.device(name).count;
        if count != drawn {
            return Err(format!("sizing: devices.{name}.count: {count}, but the block draws {drawn} of it"));
        }
        Ok(())
    }

    fn units(&self, name: &str, device: &DeviceSize) -> Result<usize, String> {
        if device.fingers % 2 != 0 {
            return Err(format!("sizing: devices.{name}: {} fingers do not make units of two", device.fingers));
        }
        Ok(device.fingers / 2)
    }

    // PRIMITIVE CELLS
    /// A row of devices on one gate and one source, `ratio` in units of two fingers.
    fn row(&mut self, cell: &str, kind: &str, w: f64, l: f64, ratio: &[usize]) -> Result<String, String> {
        let kind = by_name(kind)?;
        let built = Mirror::new(AnyMos(kind), um_to_nm(w, "W")?, um_to_nm(l, "L")?)
            .ratio(ratio)
            .dummies(2)
            .name(cell)
            .build()
            .map_err(|err| format!("{cell}: {err}"))?;
        self.library.add_cell(built)
    }

    /// A row of `count` equal devices of a sizing entry.
    fn devices(&mut self, cell: &str, name: &str) -> Result<String, String> {
        let device = self.device(name);
        let units = self.units(name, device)?;
        self.row(cell, &device.kind, device.w, device.l, &vec![units; device.count])
    }

    /// A cell of one device of a sizing entry, of which the block draws `drawn`.
    fn single(&mut self, cell: &str, name: &str, drawn: usize) -> Result<String, String> {
        self.count(name, drawn)?;
        let device = self.device(name);
        let units = self.units(name, device)?;
        self.row(cell, &device.kind, device.w, device.l, &[units])
    }

    fn pair(&mut self, cell: &str, name: &str, guard: Option<(RingTap, &str)>) -> Result<String, String> {
        self.count(name, 2)?;
        let device = self.device(name);
        let kind = by_name(&device.kind)?;
        let centroid = match device.fingers {
            fingers if fingers % 8 == 0 => Centroid::Abbabaab,
            fingers if fingers % 4 == 0 => Centroid::Abba,
            _ => Centroid::Abab,
        };
        let mut pair = DiffPair::new(AnyMos(kind), um_to_nm(device.w, "W")?, um_to_nm(device.l, "L")?)
            .fingers(device.fingers)
            .centroid(centroid)
            .dummies(2)
            .name(cell);
        if let Some((tap, rail)) = guard {
            pair = pair.guard(tap, rail);
        }
        let built = pair.build().map_err(|err| format!("{cell}: {err}"))?;
        self.library.add_cell(built)
    }

    fn polyres(&mut self, cell: &str, resistor: &ResistorSize) -> Result<String, String> {
        let res = PolyRes::by_name(&resistor.kind, resistor.squares)?;
        let length = res.segment_length().map_err(|err| format!("{cell}: {err}"))? as f64 / 1000.0;
        let segments = (length / SEGMENT_UM).ceil().max(1.0) as usize;
        let built = res.segments(segments).rail("vss").name(cell).build().map_err(|err| format!("{cell}: {err}"))?;
        self.library.add_cell(built)
    }

    /// A MIM array of two equal capacitors of `units` square units each.
    fn mim(&mut self, cell: &str, capacitor: &CapacitorSize, units: usize) -> Result<String, String> {
        let (columns, rows) = match units {
            1 => (2, 1),
            2 => (2, 2),
            8 => (4, 4),
            _ => return Err(format!("{cell}: no array of two capacitors of {units} units")),
        };
        self.mim_array(cell, capacitor, units, (columns, rows), &[1, 1])
    }

    /// A MIM array of one capacitor of two square units.
    fn mim_single(&mut self, cell: &str, capacitor: &CapacitorSize) -> Result<String, String> {
        self.mim_array(cell, capacitor, 2, (2, 1), &[1])
    }

    fn mim_array(
        &mut self,
        cell: &str,
        capacitor: &CapacitorSize,
        units: usize,
        (columns, rows): (usize, usize),
        split: &[usize],
    ) -> Result<String, String> {
        if capacitor.kind != "mim" {
            return Err(format!(
                "{cell}: the block draws this capacitor as MIM, the sizing asks for {}",
                capacitor.kind
            ));
        }
        let side = (capacitor.area_um2 / units as f64).sqrt();
        let built = MimArray::new(snap(side, "unit")?, columns, rows)
            .split(split)
            .name(cell)
            .build()
            .map_err(|err| format!("{cell}: {err}"))?;
        self.library.add_cell(built)
    }

    /// A MOS gate capacitor of about the sizing's gate area, as repeated cells of `fingers` fingers each.
    /// Returns the cell and its count.
    fn moscap(
        &mut self,
        cell: &str,
        capacitor: &CapacitorSize,
        fingers: usize,
        dummies: usize,
    ) -> Result<(String, usize), String> {
        if capacitor.kind != "moscap" {
            return Err(format!(
                "{cell}: the block draws this capacitor as a MOS gate, the sizing asks for {}",
                capacitor.kind
            ));
        }
        let per_cell = MOSCAP_FINGER_UM * MOSCAP_FINGER_UM * fingers as f64;
        let count = (capacitor.area_um2 / per_cell).round() as usize;
        if count == 0 {
            return Err(format!(
                "{cell}: {} um2 is below half of one MOS capacitor cell ({per_cell} um2)",
                capacitor.area_um2
            ));
        }
        let side = um_to_nm(MOSCAP_FINGER_UM, "W")?;
        let built = MosCap::new(AnyMos(by_name("pfet_01v8_lvt")?), side, side)
            .fingers(fingers)
            .dummies(dummies)
            .name(cell)
            .build()
            .map_err(|err| format!("{cell}: {err}"))?;
        Ok((self.library.add_cell(built)?, count))
    }

    fn pseudo(&mut self, cell: &str, group: &PseudoSize, series: usize) -> Result<String, String> {
        let kind = by_name(&group.kind)?;
        let built = PseudoRes::new(AnyMos(kind), um_to_nm(group.w, "W")?, um_to_nm(group.l, "L")?)
            .series(series)
            .well(WellTie::parse("well"))
            .name(cell)
            .build()
            .map_err(|err| format!("{cell}: {err}"))?;
        self.library.add_cell(built)
    }

    fn group(&self, name: &str) -> &'a PseudoSize {
        &self.sizing.pseudores[name]
    }

    fn well_net(&self, group: &PseudoSize) -> Result<&'static str, String> {
        match group.well.as_str() {
            "lifted" => Ok("wl"),
            "vdd" => Ok("vdd"),
            other => Err(format!("sizing: pseudores well '{other}' must be lifted or vdd")),
        }
    }

    // BETA MULTIPLIER
    fn beta_bias(&mut self) -> Result<Schematic, String> {
        let sizing = self.sizing;
        let mut x = Vec::new();
        let core = self.single("bias_core_unit", "bias_core", 1)?;
        let wide = self.single("bias_core_wide", "bias_core_k", 1)?;
        let mirror = self.devices("bias_core_mirror", "bias_mirror")?;
        let resistor = self.polyres("bias_resistor", &sizing.resistors["bias"])?;
        let lib = &self.library;
        x.push(lib.instance("core", &core, &[("d1", "nb"), ("g", "nb"), ("s", "vss"), ("bulk", "vss")])?);
        x.push(lib.instance("wide", &wide, &[("d1", "pb"), ("g", "nb"), ("s", "rb"), ("bulk", "vss")])?);
        x.push(lib.instance("rbias", &resistor, &[("r0", "rb"), ("r1", "vss"), ("vss", "vss")])?);
        x.push(lib.instance(
            "mirror",
            &mirror,
            &[("d1", "pb"), ("d2", "nb"), ("g", "pb"), ("s", "vdd"), ("bulk", "vdd")],
        )?);

        // START-UP
        // While the core is off, nb sits at vss and the pull-up holds su high, which lets the injector pull pb
        // into nb and turns on every gate line's release switch. Once the core runs, its sink takes su low.
        let pullup = self.row("bias_startup_pullup", PULLUP.0, PULLUP.1, PULLUP.2, &[1])?;
        let core_unit = self.device("bias_core");
        let sink = self.row("bias_startup_sink", &core_unit.kind, core_unit.w, core_unit.l, &[STARTUP_SINK_UNITS])?;
        let injector = self.row("bias_startup_injector", INJECTOR.0, INJECTOR.1, INJECTOR.2, &[1])?;
        let lib = &self.library;
        x.push(lib.instance("pullup", &pullup, &[("d1", "su"), ("g", "nb"), ("s", "vdd"), ("bulk", "vdd")])?);
        x.push(lib.instance("sink", &sink, &[("d1", "su"), ("g", "nb"), ("s", "vss"), ("bulk", "vss")])?);
        x.push(lib.instance("injector", &injector, &[("d1", "pb"), ("g", "su"), ("s", "nb"), ("bulk", "vss")])?);

        // REPLICA DIVIDER
        let feed = self.single("bias_divider_feed", "divider_source", 1)?;
        let mut stages = Vec::new();
        for name in ["divider_n1", "divider_p", "divider_n2"] {
            let device = self.device(name);
            let ratio = sizing.divider[name].clone();
            stages.push(self.row(&format!("bias_{name}"), &device.kind, device.w, device.l, &ratio)?);
        }
        if sizing.divider["divider_n2"].len() != 5 {
            return Err("sizing: divider.divider_n2 must feed four replicas".into());
        }
        let lib = &self.library;
        x.push(lib.instance("feed", &feed, &[("d1", "dv1"), ("g", "pb"), ("s", "vdd"), ("bulk", "vdd")])?);
        x.push(lib.instance(
            "div1",
            &stages[0],
            &[("d1", "dv1"), ("d2", "dv2"), ("g", "dv1"), ("s", "vss"), ("bulk", "vss")],
        )?);
        x.push(lib.instance(
            "div2",
            &stages[1],
            &[("d1", "dv2"), ("d2", "dv3"), ("g", "dv2"), ("s", "vdd"), ("bulk", "vdd")],
        )?);
        x.push(lib.instance(
            "div3",
            &stages[2],
            &[
                ("d1", "dv3"),
                ("d2", "ir1"),
                ("d3", "ir2"),
                ("d4", "icms"),
                ("d5", "ia2s"),
                ("g", "dv3"),
                ("s", "vss"),
                ("bulk", "vss"),
            ],
        )?);

        Ok(Schematic {
            name: "beta_bias".into(),
            ports: BIAS_PORTS.iter().map(|port| port.to_string()).collect(),
            instances: x,
            comment: "beta_bias: weak-inversion beta multiplier with its start-up and the replicas' current divider, \
                      generated by wiggen block fdsfi-ota"
                .into(),
        })
    }

    // OTA
    fn ota(&mut self, variant: Variant) -> Result<Schematic, String> {
        let sizing = self.sizing;
        let mut x: Vec<Instance> = Vec::new();
        let well = self.well_net(self.group("r1"))?;
        x.push(self.library.instance(
            "bias",
            "beta_bias",
            &[
                ("vdd", "vdd"),
                ("vss", "vss"),
                ("pb", "pb"),
                ("nb", "nb"),
                ("su", "su"),
                ("ir1", "gr1"),
                ("ir2", "gr2"),
                ("icms", "gcms"),
                ("ia2s", "ga2s"),
            ],
        )?);

        // BIAS DISTRIBUTION
        let source_sink = self.single("ota_source_sink", "source_sink", 1)?;
        let cmfb_cascode_sink = self.single("ota_cmfb_cascode_sink", "cmfb_cascode_sink", 1)?;
        let a2_cascode_sink = self.single("ota_a2_cascode_sink", "a2_cascode_sink", 1)?;
        let source_bias = self.single("ota_source_bias", "source_bias", 1)?;
        let cmfb_cascode_bias = self.single("ota_cmfb_cascode_bias", "cmfb_cascode_bias", 1)?;
        let a2_cascode_bias = self.single("ota_a2_cascode_bias", "a2_cascode_bias", 1)?;
        let r_cmfb = self.polyres("ota_cmfb_cascode_res", &sizing.resistors["cmfb_cascode"])?;
        let r_a2 = self.polyres("ota_a2_cascode_res", &sizing.resistors["a2_cascode"])?;
        let level_source = self.single("ota_level_source", "level_source", 1)?;
        let level_pair = self.single("ota_level_pair", "level_pair", 1)?;
        let level_tail = self.single("ota_level_tail", "level_tail", 1)?;
        let level_cascode = self.single("ota_level_cascode", "level_cascode", 1)?;
        let level = self.single("ota_level", "level", 1)?;
        let a2_group = self.group("a2_sense");
        let level_sense = self.pseudo("ota_a2_sense", a2_group, a2_group.series)?;
        let level_bridge = self.mim_single("ota_level_bridge", &sizing.capacitors["a2_bridge"])?;
        let well_source = self.single("ota_well_source", "well_source", 1)?;
        let well_diode = self.single("ota_well_diode", "well_diode", 1)?;
        let r_well = self.polyres("ota_well_res", &sizing.resistors["well"])?;
        let bridges = sizing.capacitors["a2_bridge"].count;
        if bridges != 3 {
            return Err(format!(
                "sizing: capacitors.a2_bridge.count: {bridges}, but the block draws 3 of it (two in A2, one in the level branch)"
            ));
        }
        let lib = &self.library;
        for (name, cell, drain) in [
            ("srcsink", &source_sink, "vsrc"),
            ("ccsink", &cmfb_cascode_sink, "vcc"),
            ("casink", &a2_cascode_sink, "vca"),
        ] {
            x.push(lib.instance(name, cell, &[("d1", drain), ("g", "nb"), ("s", "vss"), ("bulk", "vss")])?);
        }
        x.push(lib.instance(
            "srcbias",
            &source_bias,
            &[("d1", "vsrc"), ("g", "vsrc"), ("s", "vdd"), ("bulk", "vdd")],
        )?);
        x.push(lib.instance("rcc", &r_cmfb, &[("r0", "vdd"), ("r1", "xcc"), ("vss", "vss")])?);
        x.push(lib.instance(
            "cccbias",
            &cmfb_cascode_bias,
            &[("d1", "vcc"), ("g", "vcc"), ("s", "xcc"), ("bulk", "vdd")],
        )?);
        x.push(lib.instance("rca", &r_a2, &[("r0", "vdd"), ("r1", "xca"), ("vss", "vss")])?);
        x.push(lib.instance(
            "cacbias",
            &a2_cascode_bias,
            &[("d1", "vca"), ("g", "vca"), ("s", "xca"), ("bulk", "vdd")],
        )?);
        // LEVEL BRANCH
        // One side of A2 copied device for device: the fold with its native pair on vcm, so that the tail sits at
        // A2's tail drain, the cascode into the sink's copy, and the sink's gate behind a copy of one side of A2's
        // sense with its bridge. The sense carries its own junctions' leakage, which lifts A2's sink gates over
        // its outputs at 125 C, and the copy lifts the level's gate alike.
        x.push(lib.instance(
            "lvlsrc",
            &level_source,
            &[("d1", "lfold"), ("g", "pb"), ("s", "vdd"), ("bulk", "vdd")],
        )?);
        x.push(lib.instance(
            "lvlpair",
            &level_pair,
            &[("d1", "lfold"), ("g", "vcm"), ("s", "ltail"), ("bulk", "vss")],
        )?);
        x.push(lib.instance("lvltail", &level_tail, &[("d1", "ltail"), ("g", "nb"), ("s", "vss"), ("bulk", "vss")])?);
        x.push(lib.instance(
            "lvlcas",
            &level_cascode,
            &[("d1", "lvl"), ("g", "vca"), ("s", "lfold"), ("bulk", "vdd")],
        )?);
        x.push(lib.instance("lvl", &level, &[("d1", "lvl"), ("g", "lgate"), ("s", "vss"), ("bulk", "vss")])?);
        x.push(lib.instance("lvlsen", &level_sense, &[("a", "lvl"), ("b", "lgate"), ("g", "ga2s"), ("well", well)])?);
        x.push(lib.instance("lvlbridge", &level_bridge, &[("top1", "lgate"), ("bot1", "lvl")])?);

        // WELL LIFT
        // A copy of the level diode under a resistor sets the pseudo-resistor well, on a branch of its own so that
        // the level branch's cascode keeps A2's drain level. A well on vdd needs none of it.
        if well == "wl" {
            x.push(lib.instance(
                "wellsrc",
                &well_source,
                &[("d1", well), ("g", "pb"), ("s", "vdd"), ("bulk", "vdd")],
            )?);
            x.push(lib.instance("rwell", &r_well, &[("r0", well), ("r1", "wdiode"), ("vss", "vss")])?);
            x.push(lib.instance(
                "welldiode",
                &well_diode,
                &[("d1", "wdiode"), ("g", "wdiode"), ("s", "vss"), ("bulk", "vss")],
            )?);
        }

        // FIRST STAGE
        let tail = self.single("ota_tail", "tail", 1)?;
        let pair = self.pair("ota_input_pair", "input_pair", Some((RingTap::Ntap, "bulk")))?;
        let loads = self.devices("ota_load", "load")?;
        let lib = &self.library;
        x.push(lib.instance("tail", &tail, &[("d1", "ps"), ("g", "pb"), ("s", "vdd"), ("bulk", "vdd")])?);
        // The pair's well sits on vdd. As the source falls with the temperature and the process, the body
        // effect raises the threshold, and the pair keeps its drain-source voltage at 125 C.
        x.push(lib.instance(
            "pair",
            &pair,
            &[("da", "xa"), ("db", "xb"), ("ga", "inp"), ("gb", "inn"), ("s", "ps"), ("bulk", "vdd")],
        )?);
        x.push(lib.instance(
            "load",
            &loads,
            &[("d1", "xa"), ("d2", "xb"), ("g", "cmi"), ("s", "vss"), ("bulk", "vss")],
        )?);

        // SECOND STAGE AND COMPENSATION
        let drivers = self.pair("ota_driver", "driver", None)?;
        let sources = self.devices("ota_source", "source")?;
        let miller = self.mim("ota_miller", &sizing.capacitors["miller"], 8)?;
        let nulling = self.polyres("ota_nulling", &sizing.resistors["nulling"])?;
        let lib = &self.library;
        x.push(lib.instance(
            "driver",
            &drivers,
            &[("da", "outp"), ("db", "outn"), ("ga", "xa"), ("gb", "xb"), ("s", "vss"), ("bulk", "vss")],
        )?);
        x.push(lib.instance(
            "source",
            &sources,
            &[("d1", "outp"), ("d2", "outn"), ("g", "vsrc"), ("s", "vdd"), ("bulk", "vdd")],
        )?);
        // The bottom plates, which carry the larger parasitic, sit on the outputs.
        x.push(lib.instance("cc", &miller, &[("top1", "nzp"), ("bot1", "outp"), ("top2", "nzn"), ("bot2", "outn")])?);
        x.push(lib.instance("rzp", &nulling, &[("r0", "nzp"), ("r1", "xa"), ("vss", "vss")])?);
        x.push(lib.instance("rzn", &nulling, &[("r0", "nzn"), ("r1", "xb"), ("vss", "vss")])?);

        // OUTPUT CMFB
        // The sense side of the native pair feeds cmo's diode, so a rising output common mode lowers cmo.
        let sense_group = self.group("cmfb_sense");
        let sense = self.pseudo("ota_cm_sense", sense_group, sense_group.series)?;
        let sense_replica = self.pseudo("ota_cm_sense_unit", sense_group, 1)?;
        let bridges = self.mim("ota_cm_bridge", &sizing.capacitors["cmfb_bridge"], 2)?;
        let cm_pair = self.pair("ota_cm_pair", "cmfb_pair", None)?;
        let cm_tail = self.single("ota_cm_tail", "cmfb_tail", 1)?;
        let cm_sources = self.devices("ota_cm_source", "cmfb_source")?;
        let cm_cascode = self.single("ota_cm_cascode", "cmfb_cascode", 2)?;
        let cm_diodes = self.pair("ota_cm_diode", "cmfb_mirror", None)?;
        let sense_well = self.well_net(sense_group)?;
        let lib = &self.library;
        for (name, output) in [("senp", "outp"), ("senn", "outn")] {
            x.push(lib.instance(name, &sense, &[("a", output), ("b", "cms"), ("g", "gcms"), ("well", sense_well)])?);
        }
        x.push(lib.instance(
            "bridge",
            &bridges,
            &[("top1", "cms"), ("bot1", "outp"), ("top2", "cms"), ("bot2", "outn")],
        )?);
        x.push(lib.instance(
            "cmpair",
            &cm_pair,
            &[("da", "cfa"), ("db", "cfb"), ("ga", "cms"), ("gb", "vcm"), ("s", "cts"), ("bulk", "vss")],
        )?);
        x.push(lib.instance("cmtail", &cm_tail, &[("d1", "cts"), ("g", "nb"), ("s", "vss"), ("bulk", "vss")])?);
        x.push(lib.instance(
            "cmsrc",
            &cm_sources,
            &[("d1", "cfa"), ("d2", "cfb"), ("g", "pb"), ("s", "vdd"), ("bulk", "vdd")],
        )?);
        x.push(lib.instance("cmcasa", &cm_cascode, &[("d1", "cmo"), ("g", "vcc"), ("s", "cfa"), ("bulk", "vdd")])?);
        x.push(lib.instance("cmcasb", &cm_cascode, &[("d1", "cdb"), ("g", "vcc"), ("s", "cfb"), ("bulk", "vdd")])?);
        x.push(lib.instance(
            "cmdiode",
            &cm_diodes,
            &[("da", "cmo"), ("db", "cdb"), ("ga", "cmo"), ("gb", "cdb"), ("s", "vss"), ("bulk", "vss")],
        )?);
        for index in 0..sense_group.replica_units {
            x.push(lib.instance(
                &format!("repcms{}", index + 1),
                &sense_replica,
                &[("a", "vcm"), ("b", "gcms"), ("g", "gcms"), ("well", sense_well)],
            )?);
        }

        // GM2
        let gm2_tail = self.single("ota_gm2_tail", "gm2_tail", 1)?;
        let gm2 = self.pair("ota_gm2", "gm2", None)?;
        let lib = &self.library;
        x.push(lib.instance("gm2tail", &gm2_tail, &[("d1", "ps2"), ("g", "pb"), ("s", "vdd"), ("bulk", "vdd")])?);
        // A rising outp lifts gp, which takes current out of xb, so the loop is negative.
        let (gate_p, gate_n) = match variant {
            Variant::Compensated => ("gp", "gn"),
            Variant::Twin => ("lvl", "lvl"),
        };
        x.push(lib.instance(
            "gm2",
            &gm2,
            &[("da", "xb"), ("db", "xa"), ("ga", gate_p), ("gb", gate_n), ("s", "ps2"), ("bulk", "ps2")],
        )?);

        // REPLICAS AND THEIR RELEASE
        let r1_group = self.group("r1");
        let r2_group = self.group("r2");
        let a2_group = self.group("a2_sense");
        let r1_unit = self.pseudo("ota_r1_unit", r1_group, 1)?;
        let r2_unit = self.pseudo("ota_r2_unit", r2_group, 1)?;
        let a2_unit = self.pseudo("ota_a2_sense_unit", a2_group, 1)?;
        let release = self.row("ota_release", RELEASE.0, RELEASE.1, RELEASE.2, &[1])?;
        let lib = &self.library;
        for (prefix, unit, gate, group) in [
            ("repr1", &r1_unit, "gr1", r1_group),
            ("repr2", &r2_unit, "gr2", r2_group),
            ("repa2", &a2_unit, "ga2s", a2_group),
        ] {
            for index in 0..group.replica_units {
                x.push(lib.instance(
                    &format!("{prefix}_{}", index + 1),
                    unit,
                    &[("a", "lvl"), ("b", gate), ("g", gate), ("well", well)],
                )?);
            }
        }
        for (name, gate) in [("relr1", "gr1"), ("relr2", "gr2"), ("relcms", "gcms"), ("rela2", "ga2s")] {
            x.push(lib.instance(name, &release, &[("d1", gate), ("g", "su"), ("s", "vss"), ("bulk", "vss")])?);
        }

        if variant == Variant::Compensated {
            x.extend(self.a2_and_filters(well)?);
        }

        let (name, ports, what) = match variant {
            Variant::Compensated => ("fdsfi_ota", OTA_PORTS, "fully differential OTA with semiactive offset feedback"),
            Variant::Twin => ("fdsfi_ota_twin", TWIN_PORTS, "uncompensated twin, the gm2 gates on the A2 level"),
        };
        Ok(Schematic {
            name: name.into(),
            ports: ports.iter().map(|port| port.to_string()).collect(),
            instances: x,
            comment: format!("{name}: {what}, generated by wiggen block fdsfi-ota"),
        })
    }

    fn a2_and_filters(&mut self, well: &str) -> Result<Vec<Instance>, String> {
        let sizing = self.sizing;
        let mut x = Vec::new();

        // A2
        // The pair's drain on the outp side folds into a2n: A2 is non-inverting from outp - outn to a2p - a2n.
        let r_in = self.polyres("ota_a2_input_res", &sizing.resistors["a2_input"])?;
        let (c_in, c_in_count) =
            self.moscap("ota_a2_input_cap", &sizing.capacitors["a2_input"], A2_CELL.0, A2_CELL.1)?;
        let a2_pair = self.single("ota_a2_pair", "a2_pair", 2)?;
        let a2_tails = self.devices("ota_a2_tail", "a2_tail")?;
        let a2_sources = self.devices("ota_a2_source", "a2_source")?;
        let a2_cascode = self.single("ota_a2_cascode", "a2_cascode", 2)?;
        let a2_sinks = self.devices("ota_a2_sink", "a2_sink")?;
        let r_degeneration = self.polyres("ota_a2_degeneration", &sizing.resistors["a2_degeneration"])?;
        let r_output = self.polyres("ota_a2_output_res", &sizing.resistors["a2_output"])?;
        let a2_group = self.group("a2_sense");
        let a2_sense = self.pseudo("ota_a2_sense", a2_group, a2_group.series)?;
        let a2_bridges = self.mim("ota_a2_bridge", &sizing.capacitors["a2_bridge"], 2)?;
        let lib = &self.library;
        for (side, output, input) in [("p", "outp", "a2ip"), ("n", "outn", "a2in")] {
            x.push(lib.instance(&format!("rin{side}"), &r_in, &[("r0", output), ("r1", input), ("vss", "vss")])?);
            for index in 0..c_in_count {
                x.push(lib.instance(&format!("cin{side}_{}", index + 1), &c_in, &[("g", input), ("b", "vdd")])?);
            }
        }
        x.push(lib.instance("a2pa", &a2_pair, &[("d1", "afa"), ("g", "a2ip"), ("s", "asa"), ("bulk", "vss")])?);
        x.push(lib.instance("a2pb", &a2_pair, &[("d1", "afb"), ("g", "a2in"), ("s", "asb"), ("bulk", "vss")])?);
        x.push(lib.instance("rdeg", &r_degeneration, &[("r0", "asa"), ("r1", "asb"), ("vss", "vss")])?);
        x.push(lib.instance(
            "a2tail",
            &a2_tails,
            &[("d1", "asa"), ("d2", "asb"), ("g", "nb"), ("s", "vss"), ("bulk", "vss")],
        )?);
        x.push(lib.instance(
            "a2src",
            &a2_sources,
            &[("d1", "afa"), ("d2", "afb"), ("g", "pb"), ("s", "vdd"), ("bulk", "vdd")],
        )?);
        x.push(lib.instance("a2casa", &a2_cascode, &[("d1", "a2n"), ("g", "vca"), ("s", "afa"), ("bulk", "vdd")])?);
        x.push(lib.instance("a2casb", &a2_cascode, &[("d1", "a2p"), ("g", "vca"), ("s", "afb"), ("bulk", "vdd")])?);
        x.push(lib.instance(
            "a2sink",
            &a2_sinks,
            &[("d1", "a2p"), ("d2", "a2n"), ("g", "a2ci"), ("s", "vss"), ("bulk", "vss")],
        )?);
        x.push(lib.instance("rout", &r_output, &[("r0", "a2p"), ("r1", "a2n"), ("vss", "vss")])?);
        // A2's own CM loop closes outside the cell, from the sense midpoint a2co to the sink gates a2ci. Each sense
        // pseudo-resistor is bridged, since its pole with the sink gates near 3 kHz left the loop 22 degrees at ss.
        let sense_well = self.well_net(a2_group)?;
        for (name, output) in [("a2senp", "a2p"), ("a2senn", "a2n")] {
            x.push(lib.instance(
                name,
                &a2_sense,
                &[("a", output), ("b", "a2co"), ("g", "ga2s"), ("well", sense_well)],
            )?);
        }
        x.push(lib.instance(
            "a2bridge",
            &a2_bridges,
            &[("top1", "a2co"), ("bot1", "a2p"), ("top2", "a2co"), ("bot2", "a2n")],
        )?);

        // FILTERS F1 AND F2
        let r1_group = self.group("r1");
        let r2_group = self.group("r2");
        let r1 = self.pseudo("ota_r1", r1_group, r1_group.series)?;
        let r2 = self.pseudo("ota_r2", r2_group, r2_group.series)?;
        let (c1, c1_count) = self.moscap("ota_c1", &sizing.capacitors["c1"], C1_CELL.0, C1_CELL.1)?;
        let c2 = self.mim("ota_c2", &sizing.capacitors["c2"], 2)?;
        let lib = &self.library;
        for (side, input, node, gate) in [("p", "fip", "f1p", "gp"), ("n", "fin", "f1n", "gn")] {
            x.push(lib.instance(
                &format!("r1{side}"),
                &r1,
                &[("a", input), ("b", node), ("g", "gr1"), ("well", well)],
            )?);
            for index in 0..c1_count {
                x.push(lib.instance(&format!("c1{side}_{}", index + 1), &c1, &[("g", node), ("b", "vdd")])?);
            }
            x.push(lib.instance(
                &format!("r2{side}"),
                &r2,
                &[("a", node), ("b", gate), ("g", "gr2"), ("well", well)],
            )?);
        }
        x.push(lib.instance("c2", &c2, &[("top1", "gp"), ("bot1", "vdd"), ("top2", "gn"), ("bot2", "vdd")])?);
        Ok(x)
    }
}
