// A two-input NAND whose first route leaves a met1 notch on Y that another
// net keeps from being filled, a case for the router and not a library cell.
// At commit acd693a, which filled notches only after the rounds, osa cells
// stopped on it with "net Y: a notch on Met1 at (1655, 1375) cannot be
// filled"; the stick was found by a seeded search over small gates.

use osadderstudy::stick::{Band, Half, Stick};

pub fn stick() -> Stick {
    Stick::new("osa_notch_nand2", "A B VGND VNB VPB VPWR Y", "Y")
        .nets("n1")
        .run(Half::Lower, Band::N, 3, 420, "VGND A n1 B Y")
        .run(Half::Lower, Band::P, 3, 1000, "VPWR A Y B VPWR")
        .spare(5)
        .contact(Half::Lower, &[4], "A")
        .contact(Half::Lower, &[6], "B")
        .pin("A", (11, 510), (11, 850))
        .pin("B", (1, 850), (1, 1190))
        .pin("Y", (9, 1870), (11, 1870))
}
