//! Devices, strips, rails and wells from a stick

use std::collections::BTreeMap;

use crate::geom::{Rect, Shape};
use crate::layout::template::*;
use crate::stick::{Band, Half, Row, Stick, StickError, GROUND, POWER};
use crate::tech::*;

/// Fixed geometry of a cell before routing, with the li1 terminals of each net
#[derive(Clone, Debug, Default)]
pub struct Drawn {
    pub width: Nm,
    pub shapes: Vec<Shape>,
    /// net -> groups of li1 rectangles that lower layers already join
    pub terminals: BTreeMap<String, Vec<Vec<Rect>>>,
    /// pin net, li1 rectangle and its two access points
    pub pins: Vec<(String, Rect, [(Nm, Nm); 2])>,
    /// li1 pads under the VPWR rail, by slot
    pub rail_pads: Vec<Rect>,
}

fn half_y(half: Half, y0: Nm, y1: Nm) -> (Nm, Nm) {
    match half {
        Half::Lower => (y0, y1),
        Half::Upper => (mirror(y1), mirror(y0)),
    }
}

/// Vertical extent of a band's diffusion for a run of the given width
pub fn band_span(half: Half, band: Band, width: Nm) -> (Nm, Nm) {
    match band {
        Band::N => half_y(half, NDIFF_BOTTOM, NDIFF_BOTTOM + width),
        Band::P => half_y(half, PDIFF_TOP - width, PDIFF_TOP),
    }
}

/// Licon rows of a contacted diffusion column, lower-half coordinates
fn licon_rows(band: Band, width: Nm) -> Vec<Nm> {
    let (bottom, top) = match band {
        Band::N => (NDIFF_BOTTOM, NDIFF_BOTTOM + width),
        Band::P => (PDIFF_TOP - width, PDIFF_TOP),
    };
    let ceiling = match band {
        Band::N => top - DIFF_ENCLOSE_LICON,
        Band::P => (top - DIFF_ENCLOSE_LICON).min(PLICON_TOP_MAX),
    };
    let mut rows = Vec::new();
    let mut y = bottom + DIFF_ENCLOSE_LICON;
    while y + LICON <= ceiling {
        rows.push(y);
        y += LICON + LICON_SPACE;
    }
    rows
}

/// Centre of a contact row, lower-half coordinates
fn contact_y(row: Row) -> Nm {
    match row {
        Row::Gap => GATE_CONTACT_Y,
        Row::Outer => OUTER_CONTACT_Y,
    }
}

/// Poly item at one gate slot: a gate in a band, or a contact in a gap
#[derive(Clone, Debug)]
struct PolyItem {
    y0: Nm,
    y1: Nm,
    net: String,
    contact: Option<usize>,
    /// the band region this item occupies, for the pass-through check
    region: (Half, Option<Band>),
}

/// Draw the stick's devices, strips, contacts, rails, wells and implants
pub fn draw(stick: &Stick) -> Result<Drawn, StickError> {
    stick.check()?;
    let fail = |what: String| StickError(format!("{}: {}", stick.name, what));
    let last_slot = stick.runs.iter().map(|run| run.last_slot()).max().unwrap_or(FIRST_DIFF_SLOT) + stick.spare_slots;
    let width = width_for(last_slot);
    let mut drawn = Drawn { width, ..Default::default() };
    let mut shapes = Vec::new();

    // Diffusion, licons and li1 strips of each run
    for run in &stick.runs {
        let (y0, y1) = band_span(run.half, run.band, run.width);
        let x0 = slot_x(run.first_slot) - LICON / 2 - DIFF_ENCLOSE_LICON_END;
        let x1 = slot_x(run.last_slot()) + LICON / 2 + DIFF_ENCLOSE_LICON_END;
        shapes.push(Shape::new(Layer::Diff, Rect::new(x0, y0, x1, y1), None));
        let rows = licon_rows(run.band, run.width);
        if rows.is_empty() {
            return Err(fail(format!("run at slot {} is too narrow for a licon", run.first_slot)));
        }
        for (index, diff) in run.diffs.iter().enumerate() {
            if !diff.contacted {
                continue;
            }
            let x = slot_x(run.diff_slot(index));
            for row in &rows {
                let (a, b) = half_y(run.half, *row, row + LICON);
                shapes.push(Shape::new(Layer::Licon, Rect::new(x - LICON / 2, a, x + LICON / 2, b), Some(&diff.net)));
            }
            let (mut a, mut b) = half_y(
                run.half,
                rows[0] - LI_ENCLOSE_LICON_END,
                rows[rows.len() - 1] + LICON + LI_ENCLOSE_LICON_END,
            );
            let to_rail = (run.band == Band::N && diff.net == GROUND) || (run.band == Band::P && diff.net == POWER);
            if to_rail {
                // Tie the column to its rail
                match (run.half, run.band) {
                    (Half::Lower, Band::N) => a = -RAIL_LI_HALF,
                    (Half::Upper, Band::N) => b = HEIGHT + RAIL_LI_HALF,
                    (Half::Lower, Band::P) => b = MIDDLE + MCON / 2,
                    (Half::Upper, Band::P) => a = MIDDLE - MCON / 2,
                }
                let strip = Rect::new(x - LI_WIDTH / 2, a, x + LI_WIDTH / 2, b);
                shapes.push(Shape::new(Layer::Li1, strip, Some(&diff.net)));
                if run.band == Band::P {
                    let pad = Rect::centred(x, MIDDLE, MCON, MCON);
                    if !drawn.rail_pads.contains(&pad) {
                        drawn.rail_pads.push(pad);
                        shapes.push(Shape::new(Layer::Li1, pad, Some(POWER)));
                        shapes.push(Shape::new(Layer::Mcon, pad, Some(POWER)));
                    }
                }
            } else {
                let strip = Rect::new(x - LI_WIDTH / 2, a, x + LI_WIDTH / 2, b);
                shapes.push(Shape::new(Layer::Li1, strip, Some(&diff.net)));
                drawn.terminals.entry(diff.net.clone()).or_default().push(vec![strip]);
            }
        }
    }

    // Poly: gates and contacts at each even slot, joined into strips by net
    let mut items: BTreeMap<usize, Vec<PolyItem>> = BTreeMap::new();
    for run in &stick.runs {
        let (y0, y1) = band_span(run.half, run.band, run.width);
        for (index, gate) in run.gates.iter().enumerate() {
            items.entry(run.gate_slot(index)).or_default().push(PolyItem {
                y0: y0 - POLY_ENDCAP,
                y1: y1 + POLY_ENDCAP,
                net: gate.clone(),
                contact: None,
                region: (run.half, Some(run.band)),
            });
        }
    }
    let pad_half_h = LICON / 2 + POLY_ENCLOSE_LICON_END;
    let pad_half_w = LICON / 2 + POLY_ENCLOSE_LICON;
    for (number, contact) in stick.contacts.iter().enumerate() {
        let centre = contact_y(contact.row);
        let (y0, y1) = half_y(contact.half, centre - pad_half_h, centre + pad_half_h);
        for slot in &contact.slots {
            items.entry(*slot).or_default().push(PolyItem {
                y0,
                y1,
                net: contact.net.clone(),
                contact: Some(number),
                region: (contact.half, None),
            });
        }
        let first = slot_x(contact.slots[0]);
        let last = slot_x(*contact.slots.last().unwrap());
        shapes.push(Shape::new(Layer::Poly, Rect::new(first - pad_half_w, y0, last + pad_half_w, y1), Some(&contact.net)));
    }

    // Union of contacts joined by strips, for routing groups
    let mut parent: Vec<usize> = (0..stick.contacts.len()).collect();
    fn root(parent: &mut Vec<usize>, mut i: usize) -> usize {
        while parent[i] != i {
            parent[i] = parent[parent[i]];
            i = parent[i];
        }
        i
    }

    for (slot, list) in items.iter_mut() {
        list.sort_by_key(|item| item.y0);
        let x = slot_x(*slot);
        let mut segments: Vec<Vec<PolyItem>> = Vec::new();
        for item in list.iter() {
            match segments.last_mut() {
                Some(segment) if segment[0].net == item.net => segment.push(item.clone()),
                _ => segments.push(vec![item.clone()]),
            }
        }
        for pair in segments.windows(2) {
            let top = pair[0].iter().map(|item| item.y1).max().unwrap();
            let bottom = pair[1].iter().map(|item| item.y0).min().unwrap();
            if bottom - top < POLY_SPACE {
                return Err(fail(format!(
                    "slot {slot}: poly of {} and {} lie {} um apart (poly.2 needs 0.21 um)",
                    pair[0][0].net,
                    pair[1][0].net,
                    (bottom - top) as f64 / 1000.0
                )));
            }
        }
        for segment in &segments {
            let y0 = segment.iter().map(|item| item.y0).min().unwrap();
            let y1 = segment.iter().map(|item| item.y1).max().unwrap();
            let net = &segment[0].net;
            let contacts: Vec<usize> = segment.iter().filter_map(|item| item.contact).collect();
            if contacts.is_empty() {
                return Err(fail(format!("slot {slot}: gate {net} reaches no contact")));
            }
            if segment.iter().all(|item| item.contact.is_some()) {
                return Err(fail(format!("slot {slot}: contact {net} is on no gate")));
            }
            for pair in contacts.windows(2) {
                let (a, b) = (root(&mut parent, pair[0]), root(&mut parent, pair[1]));
                parent[a] = b;
            }

            // Poly may only cross a band where it gates, or where no run lies near
            for run in &stick.runs {
                let (band_y0, band_y1) = band_span(run.half, run.band, run.width);
                let inside = y0 < band_y1 && band_y0 < y1;
                let gated = segment.iter().any(|item| item.region == (run.half, Some(run.band)));
                let near = run.first_slot <= slot + 1 && run.last_slot() + 1 >= *slot;
                if inside && !gated && near {
                    return Err(fail(format!(
                        "slot {slot}: poly of {net} crosses the {} {} band beside a run that starts at slot {}",
                        run.half, run.band, run.first_slot
                    )));
                }
            }
            shapes.push(Shape::new(Layer::Poly, Rect::new(x - POLY_WIDTH / 2, y0, x + POLY_WIDTH / 2, y1), Some(net)));
        }
    }

    // Poly licons, npc and li1 pads of the contacts
    let mut groups: BTreeMap<usize, (String, Vec<Rect>)> = BTreeMap::new();
    for (number, contact) in stick.contacts.iter().enumerate() {
        let y = match contact.half {
            Half::Lower => contact_y(contact.row),
            Half::Upper => mirror(contact_y(contact.row)),
        };
        for slot in &contact.slots {
            let cut = Rect::centred(slot_x(*slot), y, LICON, LICON);
            shapes.push(Shape::new(Layer::Licon, cut, Some(&contact.net)));
        }

        // One li1 pad over the bar, with the li.5 enclosure along it so that
        // the pad keeps li.3 from the bands
        let first = slot_x(contact.slots[0]);
        let last = slot_x(*contact.slots.last().unwrap());
        let reach = LICON / 2 + LI_ENCLOSE_LICON_END;
        let pad = Rect::new(first - reach, y - LI_WIDTH / 2, last + reach, y + LI_WIDTH / 2);
        shapes.push(Shape::new(Layer::Li1, pad, Some(&contact.net)));
        let key = root(&mut parent, number);
        groups.entry(key).or_insert_with(|| (contact.net.clone(), Vec::new())).1.push(pad);
    }
    for (_, (net, rects)) in groups {
        drawn.terminals.entry(net).or_default().push(rects);
    }
    // npc: one band along a gap that has contacts, and one piece over each
    // cluster of outer contacts, which never reaches an NMOS run
    let reach = LICON / 2 + NPC_ENCLOSE_LICON;
    for half in [Half::Lower, Half::Upper] {
        if stick.contacts.iter().any(|contact| contact.half == half && contact.row == Row::Gap) {
            let (y0, y1) = half_y(half, GATE_CONTACT_Y - reach, GATE_CONTACT_Y + reach);
            shapes.push(Shape::new(Layer::Npc, Rect::new(0, y0, width, y1), None));
        }
        let mut outer: Vec<(usize, usize)> = stick
            .contacts
            .iter()
            .filter(|contact| contact.half == half && contact.row == Row::Outer)
            .map(|contact| (contact.slots[0], *contact.slots.last().unwrap()))
            .collect();
        outer.sort();
        let mut clusters: Vec<(usize, usize)> = Vec::new();
        for (first, last) in outer {
            match clusters.last_mut() {
                Some(cluster) if first <= cluster.1 + 4 => cluster.1 = cluster.1.max(last),
                _ => clusters.push((first, last)),
            }
        }
        let (y0, y1) = half_y(half, OUTER_CONTACT_Y - reach, OUTER_CONTACT_Y + reach);
        for (first, last) in clusters {
            shapes.push(Shape::new(Layer::Npc, Rect::new(slot_x(first) - reach, y0, slot_x(last) + reach, y1), None));
        }
    }

    // Rails: li1 and met1 with mcons on every hd track
    for y in [0, HEIGHT] {
        shapes.push(Shape::new(Layer::Li1, Rect::new(0, y - RAIL_LI_HALF, width, y + RAIL_LI_HALF), Some(GROUND)));
        shapes.push(Shape::new(Layer::Met1, Rect::new(0, y - RAIL_HALF, width, y + RAIL_HALF), Some(GROUND)));
        let mut slot = 1;
        while slot_x(slot) < width {
            shapes.push(Shape::new(Layer::Mcon, Rect::centred(slot_x(slot), y, MCON, MCON), Some(GROUND)));
            slot += 2;
        }
    }
    shapes.push(Shape::new(Layer::Met1, Rect::new(0, MIDDLE - RAIL_HALF, width, MIDDLE + RAIL_HALF), Some(POWER)));

    // Wells, implants and the cell marker
    shapes.push(Shape::new(Layer::Nwell, Rect::new(0, NWELL_BOTTOM, width, mirror(NWELL_BOTTOM)), None));
    shapes.push(Shape::new(Layer::Psdm, Rect::new(0, PSDM_BOTTOM, width, mirror(PSDM_BOTTOM)), None));
    for half in [Half::Lower, Half::Upper] {
        let (y0, y1) = half_y(half, NSDM_BOTTOM, NSDM_TOP);
        shapes.push(Shape::new(Layer::Nsdm, Rect::new(0, y0, width, y1), None));
        if stick.runs.iter().any(|run| run.half == half && run.band == Band::N) {
            let (y0, y1) = half_y(half, LVTN_BOTTOM, LVTN_TOP);
            shapes.push(Shape::new(Layer::Lvtn, Rect::new(LVTN_SIDE, y0, width - LVTN_SIDE, y1), None));
        }
    }
    shapes.push(Shape::new(Layer::AreaStdcell, Rect::new(0, 0, width, HEIGHT), None));
    shapes.push(Shape::new(Layer::Boundary, Rect::new(0, 0, width, HEIGHT), None));

    // Pins through their two track points
    for pin in &stick.pins {
        let [(slot_a, y_a), (slot_b, y_b)] = pin.points;
        let (xa, xb) = (slot_x(slot_a), slot_x(slot_b));
        let rect = Rect::new(xa.min(xb) - LI_WIDTH / 2, y_a.min(y_b) - LI_WIDTH / 2, xa.max(xb) + LI_WIDTH / 2, y_a.max(y_b) + LI_WIDTH / 2);
        if rect.x1 > width - 85 {
            return Err(fail(format!("pin {} lies outside the cell", pin.net)));
        }
        shapes.push(Shape::new(Layer::Li1, rect, Some(&pin.net)));
        drawn.terminals.entry(pin.net.clone()).or_default().push(vec![rect]);
        drawn.pins.push((pin.net.clone(), rect, [(xa, y_a), (xb, y_b)]));
    }

    drawn.shapes = shapes;
    Ok(drawn)
}
