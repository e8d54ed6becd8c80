// SG13G2 layers and drawing rules

// Coordinates are integer nanometres; every one lies on the 5 nm grid.
pub const GRID: i32 = 5;

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Layer {
    Activ,
    GatPoly,
    Cont,
    PSd,
    NWell,
    ThickGateOx,
    Metal1,
    Via1,
    Metal2,
    Via2,
    Metal3,
    Via3,
    Metal4,
}

impl Layer {
    pub fn gds(self) -> (i16, i16) {
        match self {
            Layer::Activ => (1, 0),
            Layer::GatPoly => (5, 0),
            Layer::Cont => (6, 0),
            Layer::PSd => (14, 0),
            Layer::NWell => (31, 0),
            Layer::ThickGateOx => (44, 0),
            Layer::Metal1 => (8, 0),
            Layer::Via1 => (19, 0),
            Layer::Metal2 => (10, 0),
            Layer::Via2 => (29, 0),
            Layer::Metal3 => (30, 0),
            Layer::Via3 => (49, 0),
            Layer::Metal4 => (50, 0),
        }
    }

    pub fn lef_name(self) -> Option<&'static str> {
        match self {
            Layer::Metal1 => Some("Metal1"),
            Layer::Metal2 => Some("Metal2"),
            Layer::Metal3 => Some("Metal3"),
            Layer::Metal4 => Some("Metal4"),
            _ => None,
        }
    }

    // Smallest width of a drawn shape, or the exact size of a cut.
    pub fn min_width(self) -> i32 {
        match self {
            Layer::Activ => ACTIV_WIDTH,
            Layer::GatPoly => POLY_WIDTH,
            Layer::Cont => CONT_SIZE,
            Layer::PSd => PSD_WIDTH,
            Layer::NWell => NWELL_WIDTH,
            Layer::ThickGateOx => TGO_WIDTH,
            Layer::Metal1 => METAL1_WIDTH,
            Layer::Via1 | Layer::Via2 | Layer::Via3 => VIA_SIZE,
            Layer::Metal2 | Layer::Metal3 | Layer::Metal4 => METAL_WIDTH,
        }
    }

    pub fn is_cut(self) -> bool {
        matches!(self, Layer::Cont | Layer::Via1 | Layer::Via2 | Layer::Via3)
    }
}

pub const TEXT_METAL4: (i16, i16) = (50, 25);
pub const PIN_METAL4: (i16, i16) = (50, 2);

// activ and gate (Act.a, Act.b, Gat.a3, Gat.a, Gat.b, Gat.c, Gat.d)
pub const ACTIV_WIDTH: i32 = 150;
pub const ACTIV_SPACE: i32 = 210;
pub const HV_GATE_LENGTH: i32 = 450;
pub const POLY_WIDTH: i32 = 130;
pub const POLY_SPACE: i32 = 180;
pub const POLY_ENDCAP: i32 = 180;
pub const POLY_TO_ACTIV: i32 = 70;

// contacts (Cnt.a, Cnt.b, Cnt.c, Cnt.d, Cnt.e, Cnt.f)
pub const CONT_SIZE: i32 = 160;
pub const CONT_SPACE: i32 = 180;
pub const ACTIV_OVER_CONT: i32 = 70;
pub const POLY_OVER_CONT: i32 = 70;
pub const POLY_CONT_TO_ACTIV: i32 = 140;
pub const CONT_TO_GATE: i32 = 110;

// metals and vias (M1.a, M1.b, M1.c1, V1.a, V1.b, V1.c, V1.c1, Mn.a, Mn.b, Mn.c, Mn.c1)
pub const METAL1_WIDTH: i32 = 160;
pub const METAL1_SPACE: i32 = 180;
pub const METAL1_OVER_CONT_END: i32 = 50;
pub const VIA_SIZE: i32 = 190;
pub const VIA_SPACE: i32 = 220;
pub const METAL1_OVER_VIA: i32 = 10;
pub const METAL_OVER_VIA: i32 = 5;
pub const METAL_OVER_VIA_END: i32 = 50;
pub const METAL_WIDTH: i32 = 200;
pub const METAL_SPACE: i32 = 210;

// implant, well and thick oxide (pSD.a, pSD.c1, pSD.d, NW.a, NW.c1, NW.e1, TGO.a, TGO.f)
pub const PSD_WIDTH: i32 = 310;
pub const PSD_OVER_TAP: i32 = 30;
pub const PSD_TO_NACTIV: i32 = 180;
pub const NWELL_WIDTH: i32 = 620;
pub const NWELL_OVER_ACTIV: i32 = 620;
pub const TGO_OVER_ACTIV: i32 = 270;
pub const TGO_WIDTH: i32 = 860;

// project choices above the minima
pub const PSD_OVER_DEVICE: i32 = 300;
pub const RING_CLEARANCE: i32 = 1000;
pub const UNIT_GAP: i32 = 600;
pub const STRIP_WIDTH: i32 = 230;
pub const STUB_WIDTH: i32 = 230;
pub const TRACK_WIDTH: i32 = 260;
pub const TRACK_PITCH: i32 = 700;
pub const SPINE_WIDTH: i32 = 300;
pub const SPINE_PITCH: i32 = 800;
pub const CHANNEL_GAP: i32 = 800;
pub const CONT_PITCH: i32 = CONT_SIZE + 200;
pub const RING_WIDTH: i32 = CONT_SIZE + 2 * ACTIV_OVER_CONT + 40;
pub const RING_CONT_PITCH: i32 = 1000;

pub fn on_grid(value: i32) -> bool {
    value % GRID == 0
}

pub fn um_to_nm(value: f64) -> i32 {
    let nm = (value * 1000.0 / GRID as f64).round() as i32 * GRID;
    nm
}
