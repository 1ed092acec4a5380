//! A stick through devices and routing to a finished cell

use crate::geom::{Label, Rect, Shape};
use crate::layout::device::{draw, Drawn};
use crate::layout::grid::Grid;
use crate::layout::router::{Router, Wiring};
use crate::layout::template::*;
use crate::layout::{CellLayout, Direction, Pin, PinShape, PinUse};
use crate::stick::{Stick, BODIES, GROUND, POWER};
use crate::tech::*;

/// Access-point pad of an L1M1 via, and the met1 keep-out around it
pub fn access_keepout(x: Nm, y: Nm) -> Rect {
    Rect::centred(x, y, MCON + 2 * MET1_ENCLOSE_MCON_END, MCON + 2 * MET1_ENCLOSE_MCON).grow(MET1_SPACE)
}

/// A cell that could not be built: the reason, and where routing failed,
/// the fixed shapes with the wires of the last round
pub struct Failed {
    pub message: String,
    pub last_round: Option<CellLayout>,
}

impl std::fmt::Debug for Failed {
    fn fmt(&self, f: &mut std::fmt::Formatter) -> std::fmt::Result {
        write!(f, "{} (last round kept: {})", self.message, self.last_round.is_some())
    }
}

impl std::fmt::Display for Failed {
    fn fmt(&self, f: &mut std::fmt::Formatter) -> std::fmt::Result {
        f.write_str(&self.message)
    }
}

/// Draw, route and gather the views' shapes; a cell that cannot be routed
/// gives an error and no layout
pub fn build(stick: &Stick) -> Result<CellLayout, Failed> {
    let drawn = draw(stick).map_err(|error| Failed { message: error.to_string(), last_round: None })?;
    route(stick, &drawn)
}

/// Route a drawn stick on top of its fixed li1, met1 and mcon shapes
pub fn route(stick: &Stick, drawn: &Drawn) -> Result<CellLayout, Failed> {
    let mut fixed = Wiring::default();
    for shape in &drawn.shapes {
        let net = shape.net.clone().unwrap_or_default();
        match shape.layer {
            Layer::Li1 => fixed.li1.push((shape.rect, net)),
            Layer::Met1 => fixed.met1.push((shape.rect, net)),
            Layer::Mcon => fixed.mcon.push((shape.rect, net)),
            _ => {}
        }
    }
    let keepouts = drawn
        .pins
        .iter()
        .flat_map(|(_, _, points)| points.iter().map(|(x, y)| access_keepout(*x, *y)))
        .collect();
    let mut router = Router::new(Grid::new(drawn.width), fixed, keepouts);
    if let Err(message) = router.route_all(&stick.name, &drawn.terminals) {
        let last_round = Some(assemble(stick, drawn, &router.last_round()));
        return Err(Failed { message, last_round });
    }
    Ok(assemble(stick, drawn, &router.routed))
}

/// The views' shapes, pins and obstructions from the fixed shapes and the wiring
fn assemble(stick: &Stick, drawn: &Drawn, wiring: &Wiring) -> CellLayout {
    let width = drawn.width;
    let mut shapes = drawn.shapes.clone();
    for (rect, net) in &wiring.li1 {
        shapes.push(Shape::new(Layer::Li1, *rect, Some(net)));
    }
    for (rect, net) in &wiring.met1 {
        shapes.push(Shape::new(Layer::Met1, *rect, Some(net)));
    }
    for (rect, net) in &wiring.mcon {
        shapes.push(Shape::new(Layer::Mcon, *rect, Some(net)));
    }

    // Pins in port order, with their labels
    let mut pins = Vec::new();
    let mut labels = Vec::new();
    let mut pin_rects: Vec<Rect> = Vec::new();
    for port in &stick.ports {
        let (direction, usage) = if port == GROUND {
            (Direction::Inout, PinUse::Ground)
        } else if port == POWER {
            (Direction::Inout, PinUse::Power)
        } else if port == BODIES[0] {
            (Direction::Inout, PinUse::Ground)
        } else if port == BODIES[1] {
            (Direction::Inout, PinUse::Power)
        } else if stick.outputs.contains(port) {
            (Direction::Output, PinUse::Signal)
        } else {
            (Direction::Input, PinUse::Signal)
        };
        let mut pin_shapes = Vec::new();
        if port == GROUND {
            for y in [0, HEIGHT] {
                let metal = Rect::new(0, y - RAIL_HALF, width, y + RAIL_HALF);
                let local = Rect::new(0, y - RAIL_LI_HALF, width, y + RAIL_LI_HALF);
                pin_shapes.push(PinShape { lef_layer: "met1", gds: (68, 16), rect: metal });
                pin_shapes.push(PinShape { lef_layer: "li1", gds: (67, 16), rect: local });
                pin_rects.push(local);
            }
        } else if port == POWER {
            let metal = Rect::new(0, MIDDLE - RAIL_HALF, width, MIDDLE + RAIL_HALF);
            pin_shapes.push(PinShape { lef_layer: "met1", gds: (68, 16), rect: metal });
            for pad in &drawn.rail_pads {
                pin_shapes.push(PinShape { lef_layer: "li1", gds: (67, 16), rect: *pad });
                pin_rects.push(*pad);
            }
        } else if port == BODIES[0] {
            let rect = Rect::centred(slot_x(1), 0, 170, 170);
            pin_shapes.push(PinShape { lef_layer: "pwell", gds: PWELL_PIN, rect });
        } else if port == BODIES[1] {
            let rect = Rect::centred(slot_x(1), MIDDLE, 170, 170);
            pin_shapes.push(PinShape { lef_layer: "nwell", gds: (64, 16), rect });
        } else {
            for (_, rect, _) in drawn.pins.iter().filter(|(net, _, _)| net == port) {
                pin_shapes.push(PinShape { lef_layer: "li1", gds: (67, 16), rect: *rect });
                pin_rects.push(*rect);
            }
        }
        // One label a pin shape, at its centre, as Magic writes them back
        for shape in &pin_shapes {
            let gds = match shape.gds {
                PWELL_PIN => PWELL_LABEL,
                (layer, _) => (layer, 5),
            };
            let x = (shape.rect.x0 + shape.rect.x1) / 2;
            let y = (shape.rect.y0 + shape.rect.y1) / 2;
            labels.push(Label { text: port.clone(), x, y, gds });
        }
        pins.push(Pin { name: port.clone(), direction, usage, shapes: pin_shapes });
    }

    // Everything else on li1 and met1 is an obstruction
    let mut obstructions = Vec::new();
    for shape in &shapes {
        let lef_layer = match shape.layer {
            Layer::Li1 => "li1",
            Layer::Met1 => "met1",
            _ => continue,
        };
        let rail = shape.layer == Layer::Met1
            && matches!(shape.net.as_deref(), Some(GROUND) | Some(POWER))
            && shape.rect.width() == width;
        if rail {
            continue;
        }
        let mut pieces = vec![shape.rect];
        if shape.layer == Layer::Li1 {
            for pin in &pin_rects {
                pieces = pieces.iter().flat_map(|piece| subtract(piece, pin)).collect();
            }
        }
        for piece in pieces {
            obstructions.push((lef_layer, piece));
        }
    }

    CellLayout {
        name: stick.name.clone(),
        site: "osa_dbl".to_string(),
        width,
        height: HEIGHT,
        shapes,
        labels,
        pins,
        obstructions,
    }
}

/// A rectangle less another, as up to four rectangles
pub fn subtract(rect: &Rect, hole: &Rect) -> Vec<Rect> {
    if !rect.overlaps(hole) {
        return vec![*rect];
    }
    let mut pieces = Vec::new();
    if rect.y0 < hole.y0 {
        pieces.push(Rect::new(rect.x0, rect.y0, rect.x1, hole.y0));
    }
    if hole.y1 < rect.y1 {
        pieces.push(Rect::new(rect.x0, hole.y1, rect.x1, rect.y1));
    }
    let y0 = rect.y0.max(hole.y0);
    let y1 = rect.y1.min(hole.y1);
    if rect.x0 < hole.x0 {
        pieces.push(Rect::new(rect.x0, y0, hole.x0, y1));
    }
    if hole.x1 < rect.x1 {
        pieces.push(Rect::new(hole.x1, y0, rect.x1, y1));
    }
    pieces
}
