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
pub const NDIFF_BOTTOM: Nm = 370;
pub const NDIFF_MAX_W: Nm = 450;
pub const GATE_CONTACT_Y: Nm = 1190;
/// Contacts in an empty NMOS band, for strips that pass through it
pub const OUTER_CONTACT_Y: Nm = 510;
/// Neighbouring gate contacts of different nets in one row are shifted along
/// it by this step, so that up to three of them keep li.3 and poly.2
pub const CONTACT_SHIFT: Nm = 40;
pub const ROW_NEIGHBOURS: usize = 3;
/// PMOS diffusion grows up from here; a run with no column cut under the
/// rail may reach 2.56 um, and a run with a cut column stops at 2.485 um, so
/// that the two halves' end caps keep poly.2
pub const PDIFF_BOTTOM: Nm = 1510;
pub const PDIFF_MAX_W: Nm = 1050;
pub const PDIFF_CUT_MAX_W: Nm = 975;
/// Highest licon top in the PMOS band, so that li1 keeps li.3 from a rail pad
pub const PLICON_TOP_MAX: Nm = 2385;
pub const NWELL_BOTTOM: Nm = 1305;
pub const NSDM_BOTTOM: Nm = -190;
pub const NSDM_TOP: Nm = 1015;
pub const PSDM_BOTTOM: Nm = 1355;
/// lvtn stays half of lvtn.2 inside the top and bottom edges, so that osa
/// cells stacked on a shared VGND rail, at any offset, keep 0.38 um between
/// their bands; this is what sets NDIFF_BOTTOM
pub const LVTN_BOTTOM: Nm = 190;
pub const LVTN_TOP: Nm = 1000;
/// Every hd kit cell draws hvtp to its side edges from y = 1.25 um, so lvtn
/// ends this far inside both side edges to keep lvtn.9 at the corner
pub const LVTN_SIDE: Nm = 290;

/// Lowest hvtp of a kit neighbour at the shared edge, lower-half coordinates
pub const KIT_HVTP_BOTTOM: Nm = 1250;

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

#[cfg(test)]
mod tests {
    use super::*;
    use crate::tech::*;

    #[test]
    fn bands_keep_the_rules_at_their_widest() {
        let ndiff_top = NDIFF_BOTTOM + NDIFF_MAX_W;
        let pdiff_bottom = PDIFF_BOTTOM;
        let contact_bottom = GATE_CONTACT_Y - LICON / 2;
        let contact_top = GATE_CONTACT_Y + LICON / 2;
        let checks = [
            ("licon.14", contact_bottom - ndiff_top, POLY_LICON_TO_DIFF),
            ("licon.9 with psd.5a", pdiff_bottom - contact_top, POLY_LICON_TO_PDIFF),
            ("difftap.8", pdiff_bottom - NWELL_BOTTOM, NWELL_ENCLOSE_PDIFF),
            ("difftap.9", NWELL_BOTTOM - ndiff_top, NDIFF_TO_NWELL),
            ("lvtn.4b", LVTN_TOP - ndiff_top, LVTN_ENCLOSE_GATE),
            ("lvtn.4b below", NDIFF_BOTTOM - LVTN_BOTTOM, LVTN_ENCLOSE_GATE),
            ("lvtn.2 across the edge", 2 * LVTN_BOTTOM, LVTN_SPACE),
            ("nsd.5a", NSDM_TOP - ndiff_top, IMPLANT_ENCLOSE_DIFF),
            ("psd.5a", pdiff_bottom - PSDM_BOTTOM, IMPLANT_ENCLOSE_DIFF),
            ("difftap.3 across the rail", 2 * (MIDDLE - PDIFF_BOTTOM - PDIFF_MAX_W), DIFF_SPACE),
            ("poly.2 across a cut column", 2 * (MIDDLE - PDIFF_BOTTOM - PDIFF_CUT_MAX_W - POLY_ENDCAP), POLY_SPACE),
            ("lvtn.2 across a side edge", 2 * LVTN_SIDE, LVTN_SPACE),
        ];
        for (rule, room, needed) in checks {
            eprintln!("template: {rule}: {room} nm, {needed} nm needed");
            assert!(room >= needed, "{rule}: {room} nm < {needed} nm");
        }
    }

    #[test]
    fn lvtn_keeps_lvtn9_from_kit_hvtp_at_a_side_edge() {
        let across = LVTN_SIDE as f64;
        let along = (KIT_HVTP_BOTTOM - LVTN_TOP) as f64;
        let apart = across.hypot(along);
        eprintln!("template: lvtn.9 at the corner: {apart:.1} nm, {LVTN_HVTP_SPACE} nm needed");
        assert!(apart >= LVTN_HVTP_SPACE as f64);

        // One grid step less inset would break the rule
        let closer = (across - GRID as f64).hypot(along);
        assert!(closer < LVTN_HVTP_SPACE as f64, "the inset is larger than it needs to be");
    }

    #[test]
    fn lvtn_encloses_the_gates_nearest_the_side_edges() {
        // lvtn.4b inside the side inset needs gates 0.47 um from the edge
        let least = LVTN_SIDE + LVTN_ENCLOSE_GATE;
        let first_gate = slot_x(FIRST_DIFF_SLOT + 1) - GATE_L / 2;
        assert!(first_gate >= least, "first gate edge at {first_gate} nm");
        for last_diff in [5, 7, 55, 57] {
            let width = width_for(last_diff);
            let last_gate = slot_x(last_diff - 1) + GATE_L / 2;
            assert!(width - last_gate >= least, "last gate edge {} nm from the right edge", width - last_gate);
        }
    }

    #[test]
    fn width_rounds_up_to_whole_sites() {
        assert_eq!(width_for(3), 1380);
        assert_eq!(width_for(55), 13340);
        assert_eq!(width_for(56) % SITE_WIDTH, 0);
    }
}
