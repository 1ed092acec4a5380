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
    // Majority stage: one run of ten gates in each half, on strips that run
    // through both halves, so every device has two fingers a half. The
    // Euler path puts CIN at both ends so that A (upper gap) and B and CIN
    // (lower gap) never need a contact beside another net's.
    let majority_n = "COUTB CIN n2 A VGND A n1 B COUTB B n1 A VGND B n2 B VGND A n2 CIN COUTB";
    let majority_p = "COUTB CIN p2 A VPWR A p1 B COUTB B p1 A VPWR B p2 B VPWR A p2 CIN COUTB";

    // Sum stage (upper half): B, A, CIN in series, then COUTB over A || CIN || B
    let sum_n = "VGND B (m2) A (m3) CIN SB COUTB m1 CIN VGND A m1 B VGND";
    let sum_p = "VPWR B (q2) A (q3) CIN SB COUTB q1 CIN VPWR A q1 B VPWR";

    Stick::new("osa_fa_mirror_1", "A B CIN VGND VNB VPB VPWR COUT S", "COUT S")
        .nets("COUTB SB n1 n2 m1 m2 m3 p1 p2 q1 q2 q3")
        .run(Half::Lower, Band::N, 3, N_FINGER, majority_n)
        .run(Half::Lower, Band::P, 3, P_FINGER, majority_p)
        .run(Half::Upper, Band::P, 3, P_FINGER, majority_p)
        .run(Half::Upper, Band::N, 3, N_FINGER, majority_n)
        .contact(Half::Lower, &[4], "CIN")
        .contact(Half::Upper, &[6, 8], "A")
        .contact(Half::Lower, &[10, 12], "B")
        .contact(Half::Upper, &[14], "A")
        .contact(Half::Lower, &[16, 18], "B")
        .contact(Half::Upper, &[20], "A")
        .contact(Half::Lower, &[22], "CIN")
        .run(Half::Upper, Band::N, 27, N_FINGER, sum_n)
        .run(Half::Upper, Band::P, 27, P_FINGER, sum_p)
        .contact(Half::Lower, &[28], "B")
        .contact(Half::Upper, &[30], "A")
        .contact(Half::Lower, &[32], "CIN")
        .contact(Half::Upper, &[34], "COUTB")
        .contact(Half::Lower, &[36], "CIN")
        .contact(Half::Upper, &[38], "A")
        .contact(Half::Lower, &[40], "B")
        // COUT inverter (lower half) and S inverter (upper half)
        .run(Half::Lower, Band::N, 43, N_FINGER, "VGND COUTB COUT COUTB VGND COUTB COUT")
        .run(Half::Lower, Band::P, 43, P_FINGER, "VPWR COUTB COUT COUTB VPWR COUTB COUT")
        .contact(Half::Lower, &[44, 46, 48], "COUTB")
        .run(Half::Upper, Band::N, 49, N_FINGER, "VGND SB S")
        .run(Half::Upper, Band::P, 49, P_FINGER, "VPWR SB S")
        .contact(Half::Upper, &[50], "SB")
        .pin("A", (29, 510), (31, 510))
        .pin("B", (33, 510), (35, 510))
        .pin("CIN", (37, 510), (39, 510))
        .pin("COUT", (45, 3230), (45, 3570))
        .pin("S", (43, 3230), (43, 3570))
}
