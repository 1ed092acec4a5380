// Three floor plans of one four-input gate, a case for the floor-plan
// search and not a library cell: the series NMOS stack A, B, C, D with its
// parallel PMOS, in the lower half, and its pins. The first plan does not
// route, the second puts the four gate contacts on neighbouring slots of one
// row, which the stick check refuses although the router can route it, and
// the third passes.

use osadderstudy::cells::{FloorPlans, Variant};
use osadderstudy::stick::{Band, Half, Stick};

type Pin = (usize, i64, usize, i64);

fn gate() -> Stick {
    Stick::new("osa_test_variants", "A B C D VGND VNB VPB VPWR Y", "Y").nets("n1 n2 n3")
}

fn with_pins(mut stick: Stick, pins: [Pin; 5]) -> Stick {
    for (net, pin) in ["A", "B", "C", "D", "Y"].iter().zip(pins) {
        stick = stick.pin(net, (pin.0, pin.1), (pin.2, pin.3));
    }
    stick
}

/// Four contacts on slots 4 to 10 of the lower gap row
pub fn one_row(pins: [Pin; 5]) -> Stick {
    let stick = gate()
        .run(Half::Lower, Band::N, 3, 420, "VGND A n1 B n2 C n3 D Y")
        .run(Half::Lower, Band::P, 3, 1050, "VPWR A Y B VPWR C Y D VPWR")
        .contact(Half::Lower, &[4], "A")
        .contact(Half::Lower, &[6], "B")
        .contact(Half::Lower, &[8], "C")
        .contact(Half::Lower, &[10], "D")
        .spare(10);
    with_pins(stick, pins)
}

/// A break before D, whose contact moves to slot 14
pub fn broken(pins: [Pin; 5]) -> Stick {
    let stick = gate()
        .run(Half::Lower, Band::N, 3, 420, "VGND A n1 B n2 C n3 | n3 D Y")
        .run(Half::Lower, Band::P, 3, 1050, "VPWR A Y B VPWR C Y | Y D VPWR")
        .contact(Half::Lower, &[4], "A")
        .contact(Half::Lower, &[6], "B")
        .contact(Half::Lower, &[8], "C")
        .contact(Half::Lower, &[14], "D")
        .spare(6);
    with_pins(stick, pins)
}

/// Pins on slots 17 to 21 beside the bands of the lower half
pub const BESIDE: [Pin; 5] = [(17, 1530, 17, 1870), (19, 1530, 19, 1870), (21, 1530, 21, 1870), (17, 3570, 17, 3910), (19, 3570, 19, 3910)];

/// Pins on slots 1 to 9 of the empty upper half
pub const ABOVE: [Pin; 5] = [(1, 3570, 1, 3910), (3, 3570, 3, 3910), (5, 3570, 5, 3910), (7, 3570, 7, 3910), (9, 3570, 9, 3910)];

pub fn floor_plans(kept: &str) -> FloorPlans {
    let variants = vec![
        Variant { name: "break before D, pins beside".to_string(), stick: broken(BESIDE) },
        Variant { name: "one row, pins above".to_string(), stick: one_row(ABOVE) },
        Variant { name: "break before D, pins above".to_string(), stick: broken(ABOVE) },
    ];
    FloorPlans { variants, kept: kept.to_string() }
}
