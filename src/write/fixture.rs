//! Test inverter for the view writers

use std::path::PathBuf;

use crate::geom::{Label, Rect, Shape};
use crate::layout::{CellLayout, Direction, Pin, PinShape, PinUse};
use crate::tech::{Layer, PWELL_LABEL, PWELL_PIN};

const WIDTH: i64 = 1380;
const HEIGHT: i64 = 5440;

/// One lvt nfet (0.42/0.15) under one pfet (1.0/0.15) in the double-height template
pub fn inverter() -> CellLayout {
    let mut shapes = Vec::new();
    let mut add = |layer: Layer, x0: i64, y0: i64, x1: i64, y1: i64, net: Option<&str>| {
        shapes.push(Shape::new(layer, Rect::new(x0, y0, x1, y1), net));
    };

    // Mark the cell outline
    add(Layer::Boundary, 0, 0, WIDTH, HEIGHT, None);
    add(Layer::AreaStdcell, 0, 0, WIDTH, HEIGHT, None);

    // Draw the wells, and implants wider than Magic's own so the mask hints show
    add(Layer::Nwell, -190, 1305, WIDTH + 190, 4135, Some("VPB"));
    add(Layer::Nsdm, 0, -190, WIDTH, 1015, None);
    add(Layer::Psdm, 0, 1355, WIDTH, 2720, None);
    add(Layer::Lvtn, 0, 0, WIDTH, 1250, None);

    // Draw the two devices and their shared gate
    add(Layer::Diff, 330, 355, 1050, 775, None);
    add(Layer::Diff, 330, 1485, 1050, 2485, None);
    add(Layer::Poly, 615, 225, 765, 2615, Some("A"));
    add(Layer::Poly, 320, 995, 765, 1265, Some("A"));

    // Contact the diffusions and the gate
    add(Layer::Licon, 390, 480, 560, 650, Some("VGND"));
    add(Layer::Licon, 820, 480, 990, 650, Some("Y"));
    add(Layer::Licon, 390, 1900, 560, 2070, Some("VPWR"));
    add(Layer::Licon, 820, 1900, 990, 2070, Some("Y"));
    add(Layer::Licon, 400, 1045, 570, 1215, Some("A"));
    add(Layer::Npc, 0, 945, WIDTH, 1315, None);

    // Draw local interconnect
    for (y0, y1, net) in [
        (-85, 85, "VGND"),
        (2635, 2805, "VPWR"),
        (5355, 5525, "VGND"),
    ] {
        add(Layer::Li1, 0, y0, WIDTH, y1, Some(net));
    }
    add(Layer::Li1, 390, 85, 560, 730, Some("VGND"));
    add(Layer::Li1, 390, 1820, 560, 2635, Some("VPWR"));
    add(Layer::Li1, 820, 400, 990, 2150, Some("Y"));
    add(Layer::Li1, 150, 965, 650, 1295, Some("A"));

    // Strap the rails to metal
    for (y0, y1, net) in [
        (-85, 85, "VGND"),
        (2635, 2805, "VPWR"),
        (5355, 5525, "VGND"),
    ] {
        for x0 in [145, 605, 1065] {
            add(Layer::Mcon, x0, y0, x0 + 170, y1, Some(net));
        }
    }
    for (y, net) in [(0, "VGND"), (2720, "VPWR"), (HEIGHT, "VGND")] {
        add(Layer::Met1, 0, y - 240, WIDTH, y + 240, Some(net));
    }

    // List the ports in port order
    let pin = |name: &str, direction, usage, rects: &[(&'static str, (i16, i16), Rect)]| Pin {
        name: name.to_string(),
        direction,
        usage,
        shapes: rects
            .iter()
            .map(|&(lef_layer, gds, rect)| PinShape {
                lef_layer,
                gds,
                rect,
            })
            .collect(),
    };
    let li_pin = (67, 16);
    let met_pin = (68, 16);
    let pins = vec![
        pin(
            "A",
            Direction::Input,
            PinUse::Signal,
            &[("li1", li_pin, Rect::new(150, 965, 650, 1295))],
        ),
        pin(
            "VGND",
            Direction::Inout,
            PinUse::Ground,
            &[
                ("met1", met_pin, Rect::new(0, -240, WIDTH, 240)),
                (
                    "met1",
                    met_pin,
                    Rect::new(0, HEIGHT - 240, WIDTH, HEIGHT + 240),
                ),
                ("li1", li_pin, Rect::new(0, -85, WIDTH, 85)),
                ("li1", li_pin, Rect::new(0, HEIGHT - 85, WIDTH, HEIGHT + 85)),
            ],
        ),
        pin(
            "VNB",
            Direction::Inout,
            PinUse::Ground,
            &[
                ("pwell", PWELL_PIN, Rect::new(0, 0, WIDTH, 1300)),
                ("pwell", PWELL_PIN, Rect::new(0, 4140, WIDTH, HEIGHT)),
            ],
        ),
        pin(
            "VPB",
            Direction::Inout,
            PinUse::Power,
            &[("nwell", (64, 16), Rect::new(-190, 1305, WIDTH + 190, 4135))],
        ),
        pin(
            "VPWR",
            Direction::Inout,
            PinUse::Power,
            &[
                ("met1", met_pin, Rect::new(0, 2480, WIDTH, 2960)),
                ("li1", li_pin, Rect::new(0, 2635, WIDTH, 2805)),
            ],
        ),
        pin(
            "Y",
            Direction::Output,
            PinUse::Signal,
            &[("li1", li_pin, Rect::new(820, 400, 990, 2150))],
        ),
    ];

    // Put one text at the centre of every pin shape, as Magic does
    let labels = pins
        .iter()
        .flat_map(|pin| {
            pin.shapes.iter().map(move |shape| {
                let gds = match shape.gds {
                    (122, 16) => PWELL_LABEL,
                    (layer, _) => (layer, 5),
                };
                Label {
                    text: pin.name.clone(),
                    x: (shape.rect.x0 + shape.rect.x1) / 2,
                    y: (shape.rect.y0 + shape.rect.y1) / 2,
                    gds,
                }
            })
        })
        .collect();

    CellLayout {
        name: "osa_test_inv".to_string(),
        site: "osa_dbl".to_string(),
        width: WIDTH,
        height: HEIGHT,
        shapes,
        labels,
        pins,
        obstructions: vec![
            ("li1", Rect::new(390, 85, 560, 730)),
            ("li1", Rect::new(390, 1820, 560, 2635)),
        ],
    }
}

/// A fresh scratch folder under the system temporary folder
pub fn scratch_dir(tag: &str) -> PathBuf {
    let dir = std::env::temp_dir().join(format!("osa_write_{}_{}", tag, std::process::id()));
    let _ = std::fs::remove_dir_all(&dir);
    std::fs::create_dir_all(&dir).expect("create scratch folder");
    dir
}
