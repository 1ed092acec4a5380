//! osa_fa_mirror_1, the mirror adder

use crate::stick::{Band, Half, Stick};

// Sizes in units of the minimum nfet_01v8_lvt (0.42 um), pull-up 2.5 times
// the pull-down, as in "Design and Evaluation of a Four-bit Carry Propagate
// Adder" (Table I and section II.C.2): the majority stage at K1 = 2 has four
// 0.42/1.05 um fingers per device, the sum stage at K3 = 0.5 one finger, the
// COUT inverter at K2 = 3 three fingers and the S inverter at K4 = 1 one.
const N_FINGER: i64 = 420;
const P_FINGER: i64 = 1050;

/// A run of the same columns in all four bands, on strips through both halves
fn both_halves(stick: Stick, slot: usize, nmos: &str, pmos: &str) -> Stick {
    stick
        .run(Half::Lower, Band::N, slot, N_FINGER, nmos)
        .run(Half::Lower, Band::P, slot, P_FINGER, pmos)
        .run(Half::Upper, Band::P, slot, P_FINGER, pmos)
        .run(Half::Upper, Band::N, slot, N_FINGER, nmos)
}

pub fn stick() -> Stick {
    let stick = Stick::new("osa_fa_mirror_1", "A B CIN VGND VNB VPB VPWR COUT S", "COUT S")
        .nets("COUTB SB n1 n2 m1 m2 m3 p1 p2 q1 q2 q3");

    // Majority stage: two fingers of every device in each half. The first run
    // holds the A-B stacks around n1, the second the CIN stacks around n2, so
    // that each inner node joins across a VGND column within its run. A has
    // its contacts in the upper gap, B and CIN in the lower one, and the free
    // slot 13 between the runs carries nets from half to half.
    let stick = both_halves(stick, 3, "COUTB B n1 A VGND A n1 B COUTB", "COUTB B p1 A VPWR A p1 B COUTB")
        .contact(Half::Lower, &[4], "B")
        .contact(Half::Upper, &[6, 8], "A")
        .contact(Half::Lower, &[10], "B");
    let stick = both_halves(
        stick,
        15,
        "COUTB CIN n2 A VGND B n2 B VGND A n2 CIN COUTB",
        "COUTB CIN p2 A VPWR B p2 B VPWR A p2 CIN COUTB",
    )
    .contact(Half::Lower, &[16], "CIN")
    .contact(Half::Upper, &[18], "A")
    .contact(Half::Lower, &[20, 22], "B")
    .contact(Half::Upper, &[24], "A")
    .contact(Half::Lower, &[26], "CIN");

    // Sum stage (upper half): B, A, CIN in series from VGND, then COUTB over
    // CIN || A || B. Its strips reach the empty lower half, where B and CIN
    // take the lower gap and COUTB a contact in the empty NMOS band
    let stick = stick
        .run(Half::Upper, Band::N, 31, N_FINGER, "VGND B (m2) A (m3) CIN SB COUTB m1 CIN VGND A m1 B VGND")
        .run(Half::Upper, Band::P, 31, P_FINGER, "VPWR B (q2) A (q3) CIN SB COUTB q1 CIN VPWR A q1 B VPWR")
        .contact(Half::Lower, &[32], "B")
        .contact(Half::Upper, &[34], "A")
        .contact(Half::Lower, &[36], "CIN")
        .outer_contact(Half::Lower, &[38], "COUTB")
        .contact(Half::Lower, &[40], "CIN")
        .contact(Half::Upper, &[42], "A")
        .contact(Half::Lower, &[44], "B");

    // COUT inverter (lower half) and S inverter (upper half)
    stick
        .run(Half::Lower, Band::N, 47, N_FINGER, "VGND COUTB COUT COUTB VGND COUTB COUT")
        .run(Half::Lower, Band::P, 47, P_FINGER, "VPWR COUTB COUT COUTB VPWR COUTB COUT")
        .contact(Half::Lower, &[48, 50, 52], "COUTB")
        .run(Half::Upper, Band::N, 53, N_FINGER, "VGND SB S")
        .run(Half::Upper, Band::P, 53, P_FINGER, "VPWR SB S")
        .contact(Half::Upper, &[54], "SB")
        .pin("A", (33, 1530), (33, 1870))
        .pin("B", (37, 1530), (37, 1870))
        .pin("CIN", (41, 1530), (41, 1870))
        .pin("COUT", (49, 3230), (49, 3570))
        .pin("S", (47, 3570), (47, 3910))
}
