//! SKY130 layers and the design rules that the generators draw to.

use std::fmt;
use std::path::PathBuf;

/// A drawn layer with its GDS numbers. Metals also carry their pin and label purposes.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Layer {
    pub name: &'static str,
    pub layer: i16,
    pub datatype: i16,
}

impl Layer {
    const fn new(name: &'static str, layer: i16, datatype: i16) -> Self {
        Layer { name, layer, datatype }
    }

    /// GDS purpose of pin shapes on this layer (16 on every sky130 metal).
    pub fn pin(self) -> Layer {
        Layer { datatype: 16, ..self }
    }

    /// GDS purpose of label text on this layer (5 on every sky130 metal).
    pub fn label(self) -> Layer {
        Layer { datatype: 5, ..self }
    }
}

impl fmt::Display for Layer {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        write!(f, "{} ({}/{})", self.name, self.layer, self.datatype)
    }
}

pub const NWELL: Layer = Layer::new("nwell", 64, 20);
pub const DIFF: Layer = Layer::new("diff", 65, 20);
pub const TAP: Layer = Layer::new("tap", 65, 44);
pub const POLY: Layer = Layer::new("poly", 66, 20);
/// poly.rs, the marker over a poly resistor's body
pub const POLY_RESISTOR: Layer = Layer::new("poly.rs", 66, 13);
/// the 2 kOhm/sq poly implant of res_xhigh_po
pub const URPM: Layer = Layer::new("urpm", 79, 20);
pub const NPC: Layer = Layer::new("npc", 95, 20);
pub const PSDM: Layer = Layer::new("psdm", 94, 20);
pub const NSDM: Layer = Layer::new("nsdm", 93, 44);
pub const PNP_MARKER: Layer = Layer::new("pnp", 82, 44);
pub const LICON: Layer = Layer::new("licon", 66, 44);
pub const LI1: Layer = Layer::new("li1", 67, 20);
pub const MCON: Layer = Layer::new("mcon", 67, 44);
pub const MET1: Layer = Layer::new("met1", 68, 20);
pub const VIA1: Layer = Layer::new("via", 68, 44);
pub const MET2: Layer = Layer::new("met2", 69, 20);
pub const VIA2: Layer = Layer::new("via2", 69, 44);
pub const MET3: Layer = Layer::new("met3", 70, 20);
pub const VIA3: Layer = Layer::new("via3", 70, 44);
pub const MET4: Layer = Layer::new("met4", 71, 20);
pub const CAPM: Layer = Layer::new("capm", 89, 44);

/// Rules in nanometres, taken from the kit's periphery rules, each with its rule name.
pub mod rules {
    /// licon.1
    pub const LICON_SIZE: i64 = 170;
    /// licon.2 is 170; we space contacts wider to keep the arrays on a round pitch
    pub const LICON_PITCH: i64 = 500;
    /// licon.7, tap enclosure in one direction
    pub const TAP_LICON_ENCLOSURE: i64 = 120;
    /// ct.1
    pub const MCON_SIZE: i64 = 170;
    /// ct.2 is 190
    pub const MCON_PITCH: i64 = 500;
    /// m1.5, enclosure of mcon on two opposite sides
    pub const MET1_MCON_ENCLOSURE: i64 = 60;
    /// li.5, enclosure of licon on two opposite sides
    pub const LI_LICON_ENCLOSURE: i64 = 80;
    /// via.1a
    pub const VIA1_SIZE: i64 = 150;
    /// via.2 is 170
    pub const VIA1_PITCH: i64 = 400;
    /// via.4a and m2.5, the larger of the met1 and met2 enclosures
    pub const VIA1_ENCLOSURE: i64 = 85;
    /// psd.5a and nsd.5a, implant enclosure of diff and tap
    pub const IMPLANT_ENCLOSURE: i64 = 125;
    /// difftap.3
    pub const DIFFTAP_SPACING: i64 = 270;
    /// poly.1a, the shortest gate
    pub const GATE_LENGTH_MIN: i64 = 150;
    /// difftap.2, the narrowest transistor
    pub const GATE_WIDTH_MIN: i64 = 420;
    /// poly.2
    pub const POLY_SPACING: i64 = 210;
    /// poly.8, poly past the diffusion
    pub const POLY_ENDCAP: i64 = 130;
    /// licon.8 and licon.8a, poly enclosure of a poly contact, all round and on two opposite sides
    pub const POLY_LICON_ENCLOSURE: i64 = 50;
    pub const POLY_LICON_ENCLOSURE_ONE_WAY: i64 = 80;
    /// licon.11, a diffusion contact to the gate
    pub const LICON_GATE_SPACING: i64 = 55;
    /// licon.5c, diffusion enclosure of a contact on two opposite sides
    pub const DIFF_LICON_ENCLOSURE: i64 = 60;
    /// npc enclosure of a poly contact, which Magic asks 0.1 um of
    pub const NPC_LICON_ENCLOSURE: i64 = 100;
    /// difftap.8 and difftap.10, n-well enclosure of p+ diffusion and of n-tap
    pub const NWELL_ENCLOSURE: i64 = 180;
    /// nwell.1
    pub const NWELL_WIDTH: i64 = 840;
    /// via.4a, met1 and met2 enclosure of via1 all round
    pub const VIA1_ENCLOSURE_ALL: i64 = 55;
    /// via2.1a
    pub const VIA2_SIZE: i64 = 200;
    /// via2.4 and via2.4a, met2 enclosure of via2, the larger of the two
    pub const MET2_VIA2_ENCLOSURE: i64 = 85;
    /// m3.4, met3 enclosure of via2
    pub const MET3_VIA2_ENCLOSURE: i64 = 65;
    /// m3.1 and m3.2
    pub const MET3_WIDTH: i64 = 300;
    pub const MET3_SPACING: i64 = 300;
    /// via3.4 and via3.5, met3 enclosure of via3, the larger of the two
    pub const MET3_VIA3_ENCLOSURE: i64 = 90;
    /// via3.1
    pub const VIA3_SIZE: i64 = 200;
    /// via3.2 is 200; at exactly that spacing Magic reads the cuts on a MIM plate as one contact
    pub const VIA3_PITCH: i64 = 400;
    /// m4.3 asks 65 of met4 around via3
    pub const MET4_VIA3_ENCLOSURE: i64 = 100;
    /// capm.2a
    pub const CAPM_SPACING: i64 = 840;
    /// capm.2b, between bottom plates taken as capm grown by 140
    pub const BOTTOM_PLATE_SPACING: i64 = 1200;
    /// capm.3, met3 enclosure of capm
    pub const MET3_CAPM_ENCLOSURE: i64 = 140;
    /// capm.4, capm enclosure of via3
    pub const CAPM_VIA3_ENCLOSURE: i64 = 140;
    /// Manufacturing grid
    pub const GRID: i64 = 5;
}

/// A process kit that the generators can draw for.
#[derive(Clone, Debug)]
pub struct Tech {
    pub name: &'static str,
    pub pdk_root: PathBuf,
}

#[derive(Debug)]
pub enum TechError {
    UnknownKit(String),
    MissingKit { kit: String, path: PathBuf },
}

impl fmt::Display for TechError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            TechError::UnknownKit(kit) => {
                write!(f, "kit '{kit}' is not on this machine; dipper draws for sky130 only")
            }
            TechError::MissingKit { kit, path } => write!(
                f,
                "kit '{kit}' is not installed: {} does not exist (set PDK_ROOT)",
                path.display()
            ),
        }
    }
}

impl std::error::Error for TechError {}

impl Tech {
    /// Opens a kit by name. Only sky130 is drawn for, and its folder must exist under PDK_ROOT.
    pub fn open(kit: &str) -> Result<Tech, TechError> {
        if kit != "sky130" {
            return Err(TechError::UnknownKit(kit.to_string()));
        }
        let pdk_root = PathBuf::from(std::env::var_os("PDK_ROOT").unwrap_or_else(|| "/opt/pdk".into()));
        let variant = pdk_root.join("sky130A");
        if !variant.is_dir() {
            return Err(TechError::MissingKit { kit: kit.to_string(), path: variant });
        }
        Ok(Tech { name: "sky130", pdk_root })
    }
}
