//! Devices, strips, rails and wells from a stick

use std::collections::BTreeMap;

use crate::geom::{Rect, Shape};
use crate::layout::template::*;
use crate::stick::{neighbours, Band, Half, Row, Run, Stick, StickError, GROUND, POWER};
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
        Band::P => half_y(half, PDIFF_BOTTOM, PDIFF_BOTTOM + width),
    }
}

/// The diffusion of a run, from its first to its last column
fn diffusion_rect(run: &Run) -> Rect {
    let (y0, y1) = band_span(run.half, run.band, run.width);
    let x0 = slot_x(run.first_slot) - LICON / 2 - DIFF_ENCLOSE_LICON_END;
    let x1 = slot_x(run.last_slot()) + LICON / 2 + DIFF_ENCLOSE_LICON_END;
    Rect::new(x0, y0, x1, y1)
}

/// Licon rows of a contacted diffusion column, lower-half coordinates
fn licon_rows(band: Band, width: Nm) -> Vec<Nm> {
    let (bottom, top) = match band {
        Band::N => (NDIFF_BOTTOM, NDIFF_BOTTOM + width),
        Band::P => (PDIFF_BOTTOM, PDIFF_BOTTOM + width),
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

fn row_y(half: Half, row: Row) -> Nm {
    match half {
        Half::Lower => contact_y(row),
        Half::Upper => mirror(contact_y(row)),
    }
}

/// Shift of each contact along its row: neighbours of different nets step
/// apart by CONTACT_SHIFT, centred on the middle one
pub fn contact_shifts(stick: &Stick) -> Vec<Nm> {
    let mut shifts = vec![0; stick.contacts.len()];
    for (_, _, contacts) in stick.rows() {
        for cluster in neighbours(&contacts) {
            let count = cluster.len() as Nm;
            for (place, contact) in cluster.iter().enumerate() {
                let number = stick.contacts.iter().position(|other| std::ptr::eq(other, *contact)).unwrap();
                shifts[number] = CONTACT_SHIFT * place as Nm - CONTACT_SHIFT * (count - 1) / 2;
            }
        }
    }
    shifts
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

/// Draw the stick's devices, strips, contacts, rails, wells and implants,
/// between the stick check and the check of the fixed shapes
pub fn draw(stick: &Stick) -> Result<Drawn, StickError> {
    stick.check()?;
    let drawn = draw_shapes(stick)?;
    check_fixed(stick, &drawn)?;
    Ok(drawn)
}

/// The shapes of a stick, without the stick check before them or the check
/// of the fixed shapes after them; only what cannot be drawn at all fails
pub fn draw_shapes(stick: &Stick) -> Result<Drawn, StickError> {
    let mut drawn = Drawn { width: stick.width(), ..Default::default() };
    let shifts = contact_shifts(stick);
    draw_diffusion(stick, &mut drawn)?;
    let groups = draw_poly(stick, &shifts, &mut drawn)?;
    draw_contacts(stick, &shifts, &groups, &mut drawn)?;
    draw_rails(&mut drawn);
    draw_wells(stick, &mut drawn);
    draw_pins(stick, &mut drawn)?;
    Ok(drawn)
}

fn fail(stick: &Stick, what: String) -> StickError {
    StickError(format!("{}: {}", stick.name, what))
}

/// Diffusion, licons and li1 strips of each run
fn draw_diffusion(stick: &Stick, drawn: &mut Drawn) -> Result<(), StickError> {
    for run in &stick.runs {
        drawn.shapes.push(Shape::new(Layer::Diff, diffusion_rect(run), None));
        let rows = licon_rows(run.band, run.width);
        if rows.is_empty() {
            return Err(fail(stick, format!("run at slot {} is too narrow for a licon", run.first_slot)));
        }
        for (index, diff) in run.diffs.iter().enumerate() {
            if !diff.contacted {
                continue;
            }
            let x = slot_x(run.diff_slot(index));
            for row in &rows {
                let (a, b) = half_y(run.half, *row, row + LICON);
                drawn.shapes.push(Shape::new(Layer::Licon, Rect::new(x - LICON / 2, a, x + LICON / 2, b), Some(&diff.net)));
            }
            let (mut a, mut b) = half_y(
                run.half,
                rows[0] - LI_ENCLOSE_LICON_END,
                rows[rows.len() - 1] + LICON + LI_ENCLOSE_LICON_END,
            );
            let to_rail = (run.band == Band::N && diff.net == GROUND) || (run.band == Band::P && diff.net == POWER);
            if !to_rail {
                let strip = Rect::new(x - LI_WIDTH / 2, a, x + LI_WIDTH / 2, b);
                drawn.shapes.push(Shape::new(Layer::Li1, strip, Some(&diff.net)));
                drawn.terminals.entry(diff.net.clone()).or_default().push(vec![strip]);
                continue;
            }

            // Tie the column to its rail
            match (run.half, run.band) {
                (Half::Lower, Band::N) => a = -RAIL_LI_HALF,
                (Half::Upper, Band::N) => b = HEIGHT + RAIL_LI_HALF,
                (Half::Lower, Band::P) => b = MIDDLE + MCON / 2,
                (Half::Upper, Band::P) => a = MIDDLE - MCON / 2,
            }
            let strip = Rect::new(x - LI_WIDTH / 2, a, x + LI_WIDTH / 2, b);
            drawn.shapes.push(Shape::new(Layer::Li1, strip, Some(&diff.net)));
            if run.band == Band::P {
                let pad = Rect::centred(x, MIDDLE, MCON, MCON);
                if !drawn.rail_pads.contains(&pad) {
                    drawn.rail_pads.push(pad);
                    drawn.shapes.push(Shape::new(Layer::Li1, pad, Some(POWER)));
                    drawn.shapes.push(Shape::new(Layer::Mcon, pad, Some(POWER)));
                }
            }
        }
    }
    Ok(())
}

/// Poly pad of a contact, shifted along its row
fn poly_pad(stick: &Stick, number: usize, shift: Nm) -> Rect {
    let contact = &stick.contacts[number];
    let centre = contact_y(contact.row);
    let (y0, y1) = half_y(contact.half, centre - LICON / 2 - POLY_ENCLOSE_LICON_END, centre + LICON / 2 + POLY_ENCLOSE_LICON_END);
    let first = slot_x(contact.slots[0]) + shift;
    let last = slot_x(*contact.slots.last().unwrap()) + shift;
    let reach = LICON / 2 + POLY_ENCLOSE_LICON;
    Rect::new(first - reach, y0, last + reach, y1)
}

fn root(parent: &mut [usize], mut i: usize) -> usize {
    while parent[i] != i {
        parent[i] = parent[parent[i]];
        i = parent[i];
    }
    i
}

/// Gates and contact pads at each even slot, joined into strips by net;
/// gives for each contact the contact that stands for its poly group
fn draw_poly(stick: &Stick, shifts: &[Nm], drawn: &mut Drawn) -> Result<Vec<usize>, StickError> {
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
    for (number, contact) in stick.contacts.iter().enumerate() {
        let pad = poly_pad(stick, number, shifts[number]);
        for slot in &contact.slots {
            items.entry(*slot).or_default().push(PolyItem {
                y0: pad.y0,
                y1: pad.y1,
                net: contact.net.clone(),
                contact: Some(number),
                region: (contact.half, None),
            });
        }
        drawn.shapes.push(Shape::new(Layer::Poly, pad, Some(&contact.net)));
    }

    // Contacts joined by one strip are one routing group
    let mut parent: Vec<usize> = (0..stick.contacts.len()).collect();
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
                return Err(fail(
                    stick,
                    format!("slot {slot}: poly of {} and {} lie {} um apart (poly.2 needs 0.21 um)", pair[0][0].net, pair[1][0].net, (bottom - top) as f64 / 1000.0),
                ));
            }
        }
        for segment in &segments {
            let y0 = segment.iter().map(|item| item.y0).min().unwrap();
            let y1 = segment.iter().map(|item| item.y1).max().unwrap();
            let net = &segment[0].net;
            let contacts: Vec<usize> = segment.iter().filter_map(|item| item.contact).collect();
            if contacts.is_empty() {
                return Err(fail(stick, format!("slot {slot}: gate {net} reaches no contact")));
            }
            if segment.iter().all(|item| item.contact.is_some()) {
                return Err(fail(stick, format!("slot {slot}: contact {net} is on no gate")));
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
                    return Err(fail(
                        stick,
                        format!("slot {slot}: poly of {net} crosses the {} {} band beside a run that starts at slot {}", run.half, run.band, run.first_slot),
                    ));
                }
            }
            drawn.shapes.push(Shape::new(Layer::Poly, Rect::new(x - POLY_WIDTH / 2, y0, x + POLY_WIDTH / 2, y1), Some(net)));
        }
    }
    Ok((0..stick.contacts.len()).map(|number| root(&mut parent, number)).collect())
}

/// Poly licons, li1 pads and npc of the contacts
fn draw_contacts(stick: &Stick, shifts: &[Nm], groups: &[usize], drawn: &mut Drawn) -> Result<(), StickError> {
    let diffusion: Vec<(Rect, Band)> = stick.runs.iter().map(|run| (diffusion_rect(run), run.band)).collect();
    let mut terminals: BTreeMap<usize, (String, Vec<Rect>)> = BTreeMap::new();
    for (number, contact) in stick.contacts.iter().enumerate() {
        let y = row_y(contact.half, contact.row);
        for slot in &contact.slots {
            let cut = Rect::centred(slot_x(*slot) + shifts[number], y, LICON, LICON);

            // licon.14 to any diffusion, licon.9 to P diffusion through its psdm
            for (rect, band) in &diffusion {
                let (rule, space) = match band {
                    Band::N => ("licon.14", POLY_LICON_TO_DIFF),
                    Band::P => ("licon.9", POLY_LICON_TO_PDIFF),
                };
                if cut.overlaps(rect) || cut.too_close(rect, space) {
                    return Err(fail(stick, format!("{} contact of {} at slot {slot} lies too close to diffusion ({rule} needs {} um)", contact.half, contact.net, space as f64 / 1000.0)));
                }
            }
            drawn.shapes.push(Shape::new(Layer::Licon, cut, Some(&contact.net)));
        }

        // One li1 pad over the bar, with the li.5 enclosure along it so that
        // the pad keeps li.3 from the bands
        let first = slot_x(contact.slots[0]) + shifts[number];
        let last = slot_x(*contact.slots.last().unwrap()) + shifts[number];
        let reach = LICON / 2 + LI_ENCLOSE_LICON_END;
        let pad = Rect::new(first - reach, y - LI_WIDTH / 2, last + reach, y + LI_WIDTH / 2);
        drawn.shapes.push(Shape::new(Layer::Li1, pad, Some(&contact.net)));
        terminals.entry(groups[number]).or_insert_with(|| (contact.net.clone(), Vec::new())).1.push(pad);
    }
    for (_, (net, rects)) in terminals {
        drawn.terminals.entry(net).or_default().push(rects);
    }

    // npc: one band along a gap that has contacts, and one piece over each
    // cluster of outer contacts, which never reaches an NMOS run
    let reach = LICON / 2 + NPC_ENCLOSE_LICON;
    for half in [Half::Lower, Half::Upper] {
        if stick.contacts.iter().any(|contact| contact.half == half && contact.row == Row::Gap) {
            let (y0, y1) = half_y(half, GATE_CONTACT_Y - reach, GATE_CONTACT_Y + reach);
            drawn.shapes.push(Shape::new(Layer::Npc, Rect::new(0, y0, drawn.width, y1), None));
        }
        let mut outer: Vec<(Nm, Nm)> = stick
            .contacts
            .iter()
            .enumerate()
            .filter(|(_, contact)| contact.half == half && contact.row == Row::Outer)
            .map(|(number, contact)| (slot_x(contact.slots[0]) + shifts[number], slot_x(*contact.slots.last().unwrap()) + shifts[number]))
            .collect();
        outer.sort();
        let mut clusters: Vec<(Nm, Nm)> = Vec::new();
        for (first, last) in outer {
            match clusters.last_mut() {
                Some(cluster) if first <= cluster.1 + 4 * SLOT => cluster.1 = cluster.1.max(last),
                _ => clusters.push((first, last)),
            }
        }
        let (y0, y1) = half_y(half, OUTER_CONTACT_Y - reach, OUTER_CONTACT_Y + reach);
        for (first, last) in clusters {
            drawn.shapes.push(Shape::new(Layer::Npc, Rect::new(first - reach, y0, last + reach, y1), None));
        }
    }
    Ok(())
}

/// Rails: li1 and met1 with mcons on every hd track
fn draw_rails(drawn: &mut Drawn) {
    let width = drawn.width;
    for y in [0, HEIGHT] {
        drawn.shapes.push(Shape::new(Layer::Li1, Rect::new(0, y - RAIL_LI_HALF, width, y + RAIL_LI_HALF), Some(GROUND)));
        drawn.shapes.push(Shape::new(Layer::Met1, Rect::new(0, y - RAIL_HALF, width, y + RAIL_HALF), Some(GROUND)));
        let mut slot = 1;
        while slot_x(slot) < width {
            drawn.shapes.push(Shape::new(Layer::Mcon, Rect::centred(slot_x(slot), y, MCON, MCON), Some(GROUND)));
            slot += 2;
        }
    }
    drawn.shapes.push(Shape::new(Layer::Met1, Rect::new(0, MIDDLE - RAIL_HALF, width, MIDDLE + RAIL_HALF), Some(POWER)));
}

/// Wells, implants and the cell marker
fn draw_wells(stick: &Stick, drawn: &mut Drawn) {
    let width = drawn.width;
    drawn.shapes.push(Shape::new(Layer::Nwell, Rect::new(0, NWELL_BOTTOM, width, mirror(NWELL_BOTTOM)), None));
    drawn.shapes.push(Shape::new(Layer::Psdm, Rect::new(0, PSDM_BOTTOM, width, mirror(PSDM_BOTTOM)), None));
    for half in [Half::Lower, Half::Upper] {
        let (y0, y1) = half_y(half, NSDM_BOTTOM, NSDM_TOP);
        drawn.shapes.push(Shape::new(Layer::Nsdm, Rect::new(0, y0, width, y1), None));
        if stick.runs.iter().any(|run| run.half == half && run.band == Band::N) {
            let (y0, y1) = half_y(half, LVTN_BOTTOM, LVTN_TOP);
            drawn.shapes.push(Shape::new(Layer::Lvtn, Rect::new(LVTN_SIDE, y0, width - LVTN_SIDE, y1), None));
        }
    }
    drawn.shapes.push(Shape::new(Layer::AreaStdcell, Rect::new(0, 0, width, HEIGHT), None));
    drawn.shapes.push(Shape::new(Layer::Boundary, Rect::new(0, 0, width, HEIGHT), None));
}

/// Pins through their two track points
fn draw_pins(stick: &Stick, drawn: &mut Drawn) -> Result<(), StickError> {
    for pin in &stick.pins {
        let [(slot_a, y_a), (slot_b, y_b)] = pin.points;
        let (xa, xb) = (slot_x(slot_a), slot_x(slot_b));
        let rect = Rect::new(xa.min(xb) - LI_WIDTH / 2, y_a.min(y_b) - LI_WIDTH / 2, xa.max(xb) + LI_WIDTH / 2, y_a.max(y_b) + LI_WIDTH / 2);
        if rect.x1 > drawn.width - 85 {
            return Err(fail(stick, format!("pin {} lies outside the cell", pin.net)));
        }
        drawn.shapes.push(Shape::new(Layer::Li1, rect, Some(&pin.net)));
        drawn.terminals.entry(pin.net.clone()).or_default().push(vec![rect]);
        drawn.pins.push((pin.net.clone(), rect, [(xa, y_a), (xb, y_b)]));
    }
    Ok(())
}

/// poly.2 and li.3 between the fixed shapes of different nets; the router
/// keeps its own wires clear of these, but never compares them with each other
fn check_fixed(stick: &Stick, drawn: &Drawn) -> Result<(), StickError> {
    for (layer, space, rule) in [(Layer::Poly, POLY_SPACE, "poly.2"), (Layer::Li1, LI_SPACE, "li.3")] {
        let shapes: Vec<(&Rect, &str)> = drawn
            .shapes
            .iter()
            .filter(|shape| shape.layer == layer)
            .map(|shape| (&shape.rect, shape.net.as_deref().unwrap_or("")))
            .collect();
        for (first, (a, net_a)) in shapes.iter().enumerate() {
            for (b, net_b) in shapes.iter().skip(first + 1) {
                if net_a == net_b {
                    continue;
                }
                if a.touches(b) || a.too_close(b, space) {
                    let (dx, dy) = a.gaps(b);
                    return Err(fail(
                        stick,
                        format!(
                            "{} of {net_a} and {net_b} near ({:.3}, {:.3}) um lie {:.3} um apart ({rule} needs {:.2} um)",
                            layer.name(),
                            a.x0.max(b.x0) as f64 / 1000.0,
                            a.y0.max(b.y0) as f64 / 1000.0,
                            dx.max(dy) as f64 / 1000.0,
                            space as f64 / 1000.0
                        ),
                    ));
                }
            }
        }
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::layout::cell::build;
    use crate::stick::tests::{four_gates, stacked};

    fn rects(drawn: &Drawn, layer: Layer, net: &str) -> Vec<Rect> {
        drawn.shapes.iter().filter(|shape| shape.layer == layer && shape.net.as_deref() == Some(net)).map(|shape| shape.rect).collect()
    }

    #[test]
    fn end_caps_of_a_cut_column_keep_exactly_poly2() {
        let drawn = draw(&stacked(PDIFF_CUT_MAX_W)).unwrap();
        let x = slot_x(4);
        let strip = |net: &str| rects(&drawn, Layer::Poly, net).into_iter().find(|rect| rect.x0 == x - POLY_WIDTH / 2).unwrap();
        let (below, above) = (strip("A"), strip("B"));
        eprintln!("device: end caps at {} and {} nm", below.y1, above.y0);
        assert_eq!(above.y0 - below.y1, POLY_SPACE);
        assert_eq!(below.y1, PDIFF_BOTTOM + PDIFF_CUT_MAX_W + POLY_ENDCAP);

        // The cell routes as well
        let cell = build(&stacked(PDIFF_CUT_MAX_W)).unwrap();
        eprintln!("device: osa_test_4 is {} nm wide", cell.width);
    }

    #[test]
    fn a_pin_on_the_last_usable_column_builds() {
        // osa_test_4 is twelve grid columns wide, and the pins of A and B
        // reach slot 9; the router's last usable column is 10
        let stick = stacked(PDIFF_CUT_MAX_W);
        let last = stick.pins.iter().flat_map(|pin| pin.points.iter().map(|point| point.0)).max().unwrap();
        assert_eq!((last, stick.width() / crate::layout::template::PITCH_X), (9, 12));
        let cell = build(&stick).unwrap();
        let pin = cell.pins.iter().find(|pin| pin.name == "B").unwrap();
        assert_eq!(pin.shapes[0].rect.x1, slot_x(9) + 85, "B's pin ends on slot 9");
    }

    #[test]
    fn three_neighbours_are_shifted_to_keep_li3_and_poly2() {
        let mut stick = four_gates(&[(4, "A"), (6, "B"), (8, "C")]);
        stick.runs.clear();
        let stick = stick
            .run(Half::Lower, Band::N, 3, 420, "VGND A n1 B n2 C Y")
            .run(Half::Lower, Band::P, 3, 1050, "VPWR A Y B VPWR C Y")
            .run(Half::Upper, Band::N, 19, 420, "VGND D Y")
            .run(Half::Upper, Band::P, 19, 1050, "VPWR D Y")
            .contact(Half::Upper, &[20], "D");
        let drawn = draw(&stick).unwrap();
        let pad = |net: &str| rects(&drawn, Layer::Li1, net).into_iter().find(|rect| rect.y0 == GATE_CONTACT_Y - LI_WIDTH / 2 && rect.width() == LICON + 2 * LI_ENCLOSE_LICON_END).unwrap();
        let (a, b, c) = (pad("A"), pad("B"), pad("C"));
        let centre = |rect: Rect| (rect.x0 + rect.x1) / 2;
        assert_eq!([centre(a), centre(b), centre(c)], [slot_x(4) - CONTACT_SHIFT, slot_x(6), slot_x(8) + CONTACT_SHIFT]);
        assert_eq!([b.x0 - a.x1, c.x0 - b.x1], [LI_SPACE, LI_SPACE]);
        let poly = |net: &str| rects(&drawn, Layer::Poly, net).into_iter().find(|rect| rect.width() == LICON + 2 * POLY_ENCLOSE_LICON).unwrap();
        let (a, b, c) = (poly("A"), poly("B"), poly("C"));
        eprintln!("device: li1 pads 0.17 um apart, poly pads {} and {} nm apart", b.x0 - a.x1, c.x0 - b.x1);
        assert!(b.x0 - a.x1 >= POLY_SPACE && c.x0 - b.x1 >= POLY_SPACE);
        let mut stick = stick;
        stick.pins.retain(|pin| pin.net != "Y");
        build(&stick.pin("Y", (5, 1530), (5, 1870))).unwrap();
    }

    #[test]
    fn a_break_keeps_difftap3() {
        let stick = Stick::new("osa_test_10", "A B VGND VNB VPB VPWR X Y", "X Y")
            .run(Half::Lower, Band::N, 3, 420, "VGND A X | Y B VGND")
            .run(Half::Lower, Band::P, 3, 1050, "VPWR A X | Y B VPWR")
            .contact(Half::Lower, &[4], "A")
            .contact(Half::Lower, &[10], "B")
            .spare(6)
            .pin("A", (15, 510), (15, 850))
            .pin("B", (17, 510), (17, 850))
            .pin("X", (5, 1530), (5, 1870))
            .pin("Y", (9, 1530), (9, 1870));
        let drawn = draw(&stick).unwrap();
        let mut nmos: Vec<Rect> = drawn.shapes.iter().filter(|shape| shape.layer == Layer::Diff && shape.rect.y0 == NDIFF_BOTTOM).map(|shape| shape.rect).collect();
        nmos.sort();
        let apart = nmos[1].x0 - nmos[0].x1;
        eprintln!("device: the break leaves {apart} nm of field between the diffusions");
        assert_eq!(apart, 630);
        assert!(apart >= DIFF_SPACE);
        build(&stick).unwrap();
    }

    #[test]
    fn a_pin_over_another_nets_strip_is_refused() {
        let mut stick = stacked(PDIFF_CUT_MAX_W);
        stick.pins[2].points = [(3, 1530), (5, 1530)];
        let error = draw(&stick).unwrap_err().to_string();
        eprintln!("device: refused with '{error}'");
        assert!(error.contains("li1 of") && error.contains("li.3 needs 0.17 um"), "{error}");
    }
}
