//! osa_fa_mirror_1, the mirror adder

use crate::stick::{Band, Half, Stick};

// Sizes in units of the minimum nfet_01v8_lvt (0.42 um), pull-up 2.5 times
// the pull-down, as in "Design and Evaluation of a Four-bit Carry Propagate
// Adder" (Table I and section II.C.2): the majority stage at K1 = 2 has four
// 0.42/1.05 um fingers per device, the sum stage at K3 = 0.5 one finger, the
// COUT inverter at K2 = 3 three fingers and the S inverter at K4 = 1 one.
const N_FINGER: i64 = 420;
const P_FINGER: i64 = 1050;

pub fn stick() -> Stick {
    let stick = Stick::new("osa_fa_mirror_1", "A B CIN VGND VNB VPB VPWR COUT S", "COUT S")
        .nets("COUTB SB n1 n2 m1 m2 m3 p1 p2 q1 q2 q3");

    // Each half-column faces one of the same gate net or an empty one, so no
    // column is cut under the rail and the PMOS keeps 1.05 um fingers. The
    // majority stage has two fingers of each device in each half. Around it
    // the lower half holds the sum stage's m1 branch and one COUT finger, and
    // the upper half the series stack B, A, CIN, two COUT fingers and the S
    // inverter. The break between the two COUTB columns at slots 15 and 19
    // leaves slot 17 free, where COUTB goes from NMOS to PMOS in each half
    // and n1 crosses the rail; n2 crosses at the spare slot 43.
    let lower_n = "SB COUTB m1 CIN VGND A m1 B VGND A n1 B COUTB | COUTB B n1 A VGND A n2 CIN COUTB CIN n2 B VGND B n2 A VGND COUTB COUT";
    let lower_p = "SB COUTB q1 CIN VPWR A q1 B VPWR A p1 B COUTB | COUTB B p1 A VPWR A p2 CIN COUTB CIN p2 B VPWR B p2 A VPWR COUTB COUT";
    let upper_n = "SB CIN (m3) A (m2) B VGND A n1 B COUTB | COUTB B n1 A VGND A n2 CIN COUTB CIN n2 B VGND B n2 A VGND COUTB COUT COUTB VGND SB S";
    let upper_p = "SB CIN (q3) A (q2) B VPWR A p1 B COUTB | COUTB B p1 A VPWR A p2 CIN COUTB CIN p2 B VPWR B p2 A VPWR COUTB COUT COUTB VPWR SB S";
    stick
        .run(Half::Lower, Band::N, 3, N_FINGER, lower_n)
        .run(Half::Lower, Band::P, 3, P_FINGER, lower_p)
        .run(Half::Upper, Band::P, 5, P_FINGER, upper_p)
        .run(Half::Upper, Band::N, 5, N_FINGER, upper_n)
        .spare(2)
        // A is contacted below, B and CIN above, so no input needs a channel
        .contact(Half::Lower, &[4], "COUTB")
        .contact(Half::Upper, &[6], "CIN")
        .contact(Half::Lower, &[8], "A")
        .contact(Half::Upper, &[10], "B")
        .contact(Half::Lower, &[12], "A")
        .contact(Half::Upper, &[14], "B")
        .contact(Half::Upper, &[20], "B")
        .contact(Half::Lower, &[22, 24], "A")
        .contact(Half::Upper, &[26, 28], "CIN")
        .contact(Half::Upper, &[30, 32], "B")
        .contact(Half::Lower, &[34], "A")
        .contact(Half::Upper, &[36, 38], "COUTB")
        .contact(Half::Upper, &[40], "SB")
        .pin("A", (23, 1190), (25, 1190))
        .pin("B", (19, 4250), (21, 4250))
        .pin("CIN", (5, 4250), (7, 4250))
        .pin("COUT", (37, 1530), (37, 1870))
        .pin("S", (41, 3570), (41, 3910))
}
