//! The double-height cell template

use crate::tech::Nm;

pub const SITE_WIDTH: Nm = 460;
pub const HEIGHT: Nm = 5440;
pub const MIDDLE: Nm = 2720;

/// Column slots: diffusion columns on odd slots (x = 0.23 + 0.46 k, the hd
/// tracks), gate columns on even slots
pub const SLOT: Nm = 230;

/// Routing grid pitch across and along the rows
pub const PITCH_X: Nm = 230;
pub const PITCH_Y: Nm = 170;

pub const RAIL_HALF: Nm = 240;
pub const RAIL_LI_HALF: Nm = 85;

// Lower half, from the VGND rail up; the upper half is its mirror about MIDDLE
pub const NDIFF_BOTTOM: Nm = 295;
pub const NDIFF_MAX_W: Nm = 450;
pub const GATE_CONTACT_Y: Nm = 1190;
pub const PDIFF_TOP: Nm = 2560;
pub const PDIFF_MAX_W: Nm = 1050;
/// Highest licon top in the PMOS band, so that li1 keeps li.3 from a rail pad
pub const PLICON_TOP_MAX: Nm = 2385;
pub const NWELL_BOTTOM: Nm = 1305;
pub const NSDM_BOTTOM: Nm = -190;
pub const NSDM_TOP: Nm = 1015;
pub const PSDM_BOTTOM: Nm = 1355;
/// lvtn reaches the cell's top and bottom edges, so that cells stacked on a
/// shared VGND rail merge their bands, and stops half of lvtn.2 short of the
/// side edges, so that diagonal neighbours never meet at a corner
pub const LVTN_BOTTOM: Nm = 0;
pub const LVTN_INSET: Nm = 190;
pub const LVTN_TOP: Nm = 925;

/// First and last diffusion slots leave the cell edge 0.135 um of clear
/// diffusion spacing, half of difftap.3, against any neighbour
pub const FIRST_DIFF_SLOT: usize = 3;

/// Mirror a y of the lower half into the upper half
pub fn mirror(y: Nm) -> Nm {
    HEIGHT - y
}

pub fn slot_x(slot: usize) -> Nm {
    SLOT * slot as Nm
}

/// Cell width for a last used diffusion slot
pub fn width_for(last_diff_slot: usize) -> Nm {
    let right = slot_x(last_diff_slot) + slot_x(FIRST_DIFF_SLOT);
    (right + SITE_WIDTH - 1) / SITE_WIDTH * SITE_WIDTH
}
