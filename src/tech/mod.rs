pub mod device;
pub mod passive;
// Kept as the generator writes it, so that gen_limits.py --check holds after cargo fmt.
#[rustfmt::skip]
pub mod limits;

pub use device::{Bin, DeviceKind, Limits, MosKind, Polarity, Threshold};

/// A kit layer as GDS layer and datatype.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Layer {
    pub name: &'static str,
    pub gds: (i16, i16),
}

macro_rules! layers {
    ($($ident:ident = $name:literal, $layer:literal / $datatype:literal;)*) => {
        $(pub const $ident: Layer = Layer { name: $name, gds: ($layer, $datatype) };)*
    };
}

// LAYERS
layers! {
    NWELL = "nwell", 64 / 20;
    DIFF = "diff", 65 / 20;
    TAP = "tap", 65 / 44;
    POLY = "poly", 66 / 20;
    LICON = "licon1", 66 / 44;
    NPC = "npc", 95 / 20;
    NSDM = "nsdm", 93 / 44;
    PSDM = "psdm", 94 / 20;
    LVTN = "lvtn", 125 / 44;
    HVTP = "hvtp", 78 / 44;
    HVI = "hvi", 75 / 20;
    HVNTM = "hvntm", 125 / 20;
    LVID = "lvid", 81 / 60; // native marker, by the kit's Magic name
    LI = "li1", 67 / 20;
    MCON = "mcon", 67 / 44;
    MET1 = "met1", 68 / 20;
    VIA1 = "via", 68 / 44;
    MET2 = "met2", 69 / 20;
    VIA2 = "via2", 69 / 44;
    MET3 = "met3", 70 / 20;
    VIA3 = "via3", 70 / 44;
    MET4 = "met4", 71 / 20;
    CAPM = "capm", 89 / 44; // MIM top plate over met3
    RPM = "rpm", 86 / 20; // high-resistance poly implant
    URPM = "urpm", 79 / 20; // extra-high-resistance poly implant
    POLY_RES = "poly.res", 66 / 13; // poly resistor marker
    PR_BOUNDARY = "prBoundary", 235 / 4;
}

/// Label and pin purposes of a routing layer, as the kit's GDS map gives them.
pub fn label_purpose(layer: Layer) -> Option<((i16, i16), (i16, i16))> {
    match layer.gds.0 {
        67 => Some(((67, 5), (67, 16))),
        68 => Some(((68, 5), (68, 16))),
        69 => Some(((69, 5), (69, 16))),
        70 => Some(((70, 5), (70, 16))),
        71 => Some(((71, 5), (71, 16))),
        _ => None,
    }
}

/// Routing layers in LEF, with their LEF names.
pub fn lef_name(layer: Layer) -> Option<&'static str> {
    match layer.gds.0 {
        67 => Some("li1"),
        68 => Some("met1"),
        69 => Some("met2"),
        70 => Some("met3"),
        71 => Some("met4"),
        _ => None,
    }
}

// RULES
// Each value in nm, named as in the kit's DRC decks.
pub mod rule {
    pub const DIFFTAP_2: i64 = 420; // transistor diffusion width
    pub const DIFFTAP_3: i64 = 270; // diff or tap spacing
    pub const DIFFTAP_8: i64 = 180; // nwell enclosure of p+ diff
    pub const DIFFTAP_10: i64 = 180; // nwell enclosure of n+ tap
    pub const DIFFTAP_9: i64 = 340; // n+ diff to nwell
    pub const HVDIFFTAP_15B: i64 = 370; // n+ diff to p+ tap inside hvi
    pub const HVDIFFTAP_22: i64 = 180; // hvi enclosure of diff or tap
    pub const HVNTM_3: i64 = 185; // hvntm enclosure of n+ diff inside hvi
    pub const LVID_GATE: i64 = 100; // lvid beyond a native gate, as the kit's Magic output draws it
    pub const NWELL_1: i64 = 840;
    pub const NWELL_2A: i64 = 1270; // nwell spacing
    pub const POLY_2: i64 = 210;
    pub const POLY_4: i64 = 75; // poly to diff
    pub const POLY_7: i64 = 250; // diff beyond gate
    pub const POLY_8: i64 = 130; // poly endcap beyond diff
    pub const POLY_9: i64 = 480; // poly resistor to poly or diff/tap
    pub const P_POLY_1A: i64 = 350; // p+ poly resistor width, as Magic's full rules name it
    pub const LICON_1: i64 = 170; // licon size
    pub const LICON_1B: i64 = 190; // licon width on a poly resistor
    pub const LICON_1C: i64 = 2000; // licon length on a poly resistor
    pub const LICON_2: i64 = 170; // licon spacing
    pub const LICON_2C: i64 = 510; // spacing of the long edges of resistor licons
    pub const LICON_5A: i64 = 40; // diff enclosure of licon
    pub const LICON_5C: i64 = 60; // diff enclosure of licon, one direction
    pub const LICON_7: i64 = 120; // tap enclosure of licon, one direction
    pub const LICON_8: i64 = 50; // poly enclosure of licon
    pub const LICON_8A: i64 = 80; // poly enclosure of licon, one direction
    pub const LICON_9: i64 = 110; // poly licon to psdm
    pub const LICON_11: i64 = 55; // diff licon to gate
    pub const LICON_14: i64 = 190; // poly licon to diff
    pub const LICON_15: i64 = 100; // npc enclosure of poly licon
    pub const NPC_1: i64 = 270;
    pub const NPC_4: i64 = 90; // npc to gate
    pub const NSD_PSD_5: i64 = 125; // implant enclosure of diff or tap
    pub const NSD_PSD_1: i64 = 380;
    pub const RPM_1A: i64 = 1270; // rpm width, also urpm.1a
    pub const RPM_3: i64 = 200; // rpm enclosure of a poly resistor
    pub const RPM_4: i64 = 110; // psdm enclosure of a poly resistor
    pub const RPM_5: i64 = 95; // npc enclosure of a poly resistor
    pub const LVTN_4B: i64 = 180; // lvtn enclosure of gate
    pub const HVTP_4: i64 = 180; // hvtp enclosure of gate
    pub const LI_1: i64 = 170;
    pub const LI_3: i64 = 170;
    pub const LI_5: i64 = 80; // li enclosure of licon, one direction
    pub const CT_1: i64 = 170; // mcon size
    pub const CT_2: i64 = 190; // mcon spacing
    pub const CT_4: i64 = 0; // li1 enclosure of mcon
    pub const M1_1: i64 = 140;
    pub const M1_2: i64 = 140;
    pub const M1_4: i64 = 30; // met1 enclosure of mcon
    pub const M1_5: i64 = 60; // met1 enclosure of mcon, adjacent edges
    pub const M1_3AB: i64 = 280; // spacing beside metal wider than 3 um
    pub const M1_6: i64 = 83_000; // met1 area, nm^2
    pub const VIA_1A: i64 = 150; // via size
    pub const VIA_2: i64 = 170; // via spacing
    pub const VIA_4A: i64 = 55; // met1 enclosure of via
    pub const VIA_5A: i64 = 85; // met1 enclosure of via, adjacent edges
    pub const M2_1: i64 = 140;
    pub const M2_2: i64 = 140;
    pub const M2_3AB: i64 = 280; // spacing beside metal wider than 3 um
    pub const M2_4: i64 = 55; // met2 enclosure of via
    pub const M2_5: i64 = 85; // met2 enclosure of via, adjacent edges
    pub const VIA2_1A: i64 = 200; // via2 size
    pub const VIA2_2: i64 = 200; // via2 spacing
    pub const VIA2_4: i64 = 40; // met2 enclosure of via2
    pub const VIA2_5: i64 = 85; // met2 enclosure of via2, adjacent edges
    pub const M3_1: i64 = 300;
    pub const M3_2: i64 = 300;
    pub const M3_3CD: i64 = 400; // spacing beside metal wider than 3 um
    pub const M3_4: i64 = 65; // met3 enclosure of via2
    pub const M3_6: i64 = 240_000; // met3 area, nm^2
    pub const VIA3_1: i64 = 200; // via3 size
    pub const VIA3_2: i64 = 200; // via3 spacing
    pub const VIA3_4: i64 = 60; // met3 enclosure of via3
    pub const VIA3_5: i64 = 90; // met3 enclosure of via3, adjacent edges
    pub const M4_1: i64 = 300;
    pub const M4_2: i64 = 300;
    pub const M4_3: i64 = 65; // met4 enclosure of via3
    pub const M4_5AB: i64 = 400; // spacing beside metal wider than 3 um
    pub const LU_REACH: i64 = 15_000; // LU.2 and LU.3: diffusion to a tap contact
    pub const CAPM_2B: i64 = 1_200; // spacing of met3 bottom plates
    pub const CAPM_3: i64 = 140; // met3 enclosure of capm
    pub const CAPM_4: i64 = 140; // capm enclosure of via3
    pub const CAPM_5: i64 = 140; // capm to via3 outside it
    pub const CAPM_8: i64 = 140; // capm to via2, in Magic's rules only
    /// Capm to met3 of another plate. Magic's figure: the KLayout deck asks 0.5 um (capm.11) and
    /// 1.2 um from the bottom plate (capm.2b_a), which is the same distance.
    pub const CAPM_11: i64 = 1_340;
}
