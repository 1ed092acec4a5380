//! SKY130 layers and rules

/// Drawn layers of the generator, with their GDS numbers and Magic types
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Layer {
    Nwell,
    Diff,
    Poly,
    Licon,
    Npc,
    Nsdm,
    Psdm,
    Lvtn,
    Li1,
    Mcon,
    Met1,
    AreaStdcell,
    Boundary,
}

/// Purpose of a shape: drawing, pin or label
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Purpose {
    Drawing,
    Pin,
    Label,
}

impl Layer {
    pub const ALL: [Layer; 13] = [
        Layer::Nwell,
        Layer::Diff,
        Layer::Poly,
        Layer::Licon,
        Layer::Npc,
        Layer::Nsdm,
        Layer::Psdm,
        Layer::Lvtn,
        Layer::Li1,
        Layer::Mcon,
        Layer::Met1,
        Layer::AreaStdcell,
        Layer::Boundary,
    ];

    /// GDS layer and datatype of the drawing, as in the kit's layer map
    pub fn gds(self) -> (i16, i16) {
        match self {
            Layer::Nwell => (64, 20),
            Layer::Diff => (65, 20),
            Layer::Poly => (66, 20),
            Layer::Licon => (66, 44),
            Layer::Npc => (95, 20),
            Layer::Nsdm => (93, 44),
            Layer::Psdm => (94, 20),
            Layer::Lvtn => (125, 44),
            Layer::Li1 => (67, 20),
            Layer::Mcon => (67, 44),
            Layer::Met1 => (68, 20),
            Layer::AreaStdcell => (81, 4),
            Layer::Boundary => (235, 4),
        }
    }

    /// GDS pin and label datatypes; the wells carry body pins as in the kit's cells
    pub fn gds_purpose(self, purpose: Purpose) -> Option<(i16, i16)> {
        match (self, purpose) {
            (_, Purpose::Drawing) => Some(self.gds()),
            (Layer::Li1, Purpose::Pin) => Some((67, 16)),
            (Layer::Li1, Purpose::Label) => Some((67, 5)),
            (Layer::Met1, Purpose::Pin) => Some((68, 16)),
            (Layer::Met1, Purpose::Label) => Some((68, 5)),
            (Layer::Nwell, Purpose::Pin) => Some((64, 16)),
            (Layer::Nwell, Purpose::Label) => Some((64, 5)),
            _ => None,
        }
    }

    /// Implant and marker layers that Magic would grow by itself; the .mag
    /// view carries them as mask hints under their cifoutput names
    pub fn mask_hint(self) -> Option<&'static str> {
        match self {
            Layer::Lvtn => Some("LVTN"),
            Layer::Npc => Some("NPC"),
            Layer::Nsdm => Some("NSDM"),
            Layer::Psdm => Some("PSDM"),
            Layer::AreaStdcell => Some("STDCELL"),
            _ => None,
        }
    }

    pub fn name(self) -> &'static str {
        match self {
            Layer::Nwell => "nwell",
            Layer::Diff => "diff",
            Layer::Poly => "poly",
            Layer::Licon => "licon1",
            Layer::Npc => "npc",
            Layer::Nsdm => "nsdm",
            Layer::Psdm => "psdm",
            Layer::Lvtn => "lvtn",
            Layer::Li1 => "li1",
            Layer::Mcon => "mcon",
            Layer::Met1 => "met1",
            Layer::AreaStdcell => "areaid.sc",
            Layer::Boundary => "prBoundary",
        }
    }
}

/// Magic types of the sky130A technology that the .mag view is painted in
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum MagicType {
    Nwell,
    Pwell,
    NmosLvt,
    Pmos,
    Ndiff,
    Pdiff,
    NdiffContact,
    PdiffContact,
    Poly,
    PolyContact,
    Locali,
    Viali,
    Metal1,
}

impl MagicType {
    pub fn name(self) -> &'static str {
        match self {
            MagicType::Nwell => "nwell",
            MagicType::Pwell => "pwell",
            MagicType::NmosLvt => "nmoslvt",
            MagicType::Pmos => "pmos",
            MagicType::Ndiff => "ndiff",
            MagicType::Pdiff => "pdiff",
            MagicType::NdiffContact => "ndiffc",
            MagicType::PdiffContact => "pdiffc",
            MagicType::Poly => "poly",
            MagicType::PolyContact => "polycont",
            MagicType::Locali => "locali",
            MagicType::Viali => "viali",
            MagicType::Metal1 => "metal1",
        }
    }
}

/// The substrate body pin and label of a row cell (pwell has no drawing of its own)
pub const PWELL_PIN: (i16, i16) = (122, 16);
pub const PWELL_LABEL: (i16, i16) = (64, 59);

/// Lengths are integer nanometres on the 5 nm manufacturing grid
pub type Nm = i64;

pub const GRID: Nm = 5;

// Rules from the SkyWater SKY130 PDK documentation, section "Periphery Rules",
// by rule name
pub const DIFF_SPACE: Nm = 270; // difftap.3
pub const NWELL_ENCLOSE_PDIFF: Nm = 180; // difftap.8
pub const NDIFF_TO_NWELL: Nm = 340; // difftap.9
pub const NWELL_WIDTH: Nm = 840; // nwell.1
pub const POLY_WIDTH: Nm = 150; // poly.1a, also the gate length
pub const POLY_SPACE: Nm = 210; // poly.2
pub const POLY_TO_DIFF: Nm = 75; // poly.4
pub const DIFF_EXTEND_GATE: Nm = 250; // poly.7
pub const POLY_ENDCAP: Nm = 130; // poly.8
pub const LICON: Nm = 170; // licon.1
pub const LICON_SPACE: Nm = 170; // licon.2
pub const DIFF_ENCLOSE_LICON: Nm = 40; // licon.5a
pub const DIFF_ENCLOSE_LICON_END: Nm = 60; // licon.5c
pub const POLY_ENCLOSE_LICON: Nm = 50; // licon.8
pub const POLY_ENCLOSE_LICON_END: Nm = 80; // licon.8a
pub const LICON_TO_GATE: Nm = 55; // licon.11
pub const POLY_LICON_TO_DIFF: Nm = 190; // licon.14
pub const POLY_LICON_TO_PDIFF: Nm = 235; // licon.9 with psd.5a
pub const NPC_ENCLOSE_LICON: Nm = 100; // licon.15
pub const NPC_TO_GATE: Nm = 90; // npc.4 (npc to gate, here held to all diffusion)
pub const LI_WIDTH: Nm = 170; // li.1
pub const LI_SPACE: Nm = 170; // li.3
pub const LI_ENCLOSE_LICON_END: Nm = 80; // li.5
pub const LI_AREA: i64 = 56_100; // li.6, in nm^2 / 1000 (0.0561 um^2)
pub const MCON: Nm = 170; // ct.1
pub const MCON_SPACE: Nm = 190; // ct.2
pub const MET1_WIDTH: Nm = 140; // m1.1
pub const MET1_SPACE: Nm = 140; // m1.2
pub const MET1_ENCLOSE_MCON: Nm = 30; // m1.4
pub const MET1_ENCLOSE_MCON_END: Nm = 60; // m1.5
pub const MET1_AREA: i64 = 83_000; // m1.6, in nm^2 / 1000 (0.083 um^2)
pub const IMPLANT_ENCLOSE_DIFF: Nm = 125; // nsd.5a, psd.5a
pub const IMPLANT_WIDTH: Nm = 380; // nsd.1, psd.1
pub const LVTN_ENCLOSE_GATE: Nm = 180; // lvtn.4b
pub const LVTN_WIDTH: Nm = 380; // lvtn.1a
pub const LVTN_SPACE: Nm = 380; // lvtn.2
pub const LVTN_HVTP_SPACE: Nm = 380; // lvtn.9

// Device limits of the library
pub const NFET_LVT_MIN_W: Nm = 420;
pub const GATE_L: Nm = 150;

/// Models of the two device kinds that the library draws
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub enum Device {
    NfetLvt,
    Pfet,
}

impl Device {
    pub fn model(self) -> &'static str {
        match self {
            Device::NfetLvt => "sky130_fd_pr__nfet_01v8_lvt",
            Device::Pfet => "sky130_fd_pr__pfet_01v8",
        }
    }
}
