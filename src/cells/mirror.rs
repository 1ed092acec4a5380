//! osa_fa_mirror_1, the mirror adder

use crate::cells::{FloorPlans, Variant};
use crate::stick::{Band, Half, Stick};

// Sizes in units of the minimum nfet_01v8_lvt (0.42 um), pull-up 2.5 times
// the pull-down, as in "Design and Evaluation of a Four-bit Carry Propagate
// Adder" (Table I and section II.C.2): the majority stage at K1 = 2 has four
// 0.42/1.05 um fingers per device, the sum stage at K3 = 0.5 one finger, the
// COUT inverter at K2 = 3 three fingers and the S inverter at K4 = 1 one.
const N_FINGER: i64 = 420;
const P_FINGER: i64 = 1050;

/// The floor plan that osa cells draws: the first of the list that passed
/// when osa cells --search last ran on it
pub const KEPT: &str = "break 1, spare 2, sum-stage A below";

/// Free slots at the break between the two COUTB columns, spare slots at the
/// right edge, and the half that contacts the sum stage's first A gate
struct Plan {
    break_slots: usize,
    spare: usize,
    sum_a_above: bool,
}

impl Plan {
    fn name(&self) -> String {
        let half = if self.sum_a_above { "above" } else { "below" };
        format!("break {}, spare {}, sum-stage A {half}", self.break_slots, self.spare)
    }
}

/// The variants in the order osa cells --search tries them: the one-slot
/// break before the three-slot one and two spare slots before four, and for
/// each, the sum stage's first A contact below, as the majority stage's A
/// contacts lie, before above
pub fn floor_plans() -> FloorPlans {
    let mut variants = Vec::new();
    for (break_slots, spare) in [(1, 2), (1, 4), (3, 2), (3, 4)] {
        for sum_a_above in [false, true] {
            let plan = Plan { break_slots, spare, sum_a_above };
            variants.push(Variant { name: plan.name(), stick: stick(&plan) });
        }
    }
    FloorPlans { variants, kept: KEPT.to_string() }
}

fn stick(plan: &Plan) -> Stick {
    let stick = Stick::new("osa_fa_mirror_1", "A B CIN VGND VNB VPB VPWR COUT S", "COUT S")
        .nets("COUTB SB n1 n2 m1 m2 m3 p1 p2 q1 q2 q3");

    // Each half-column faces one of the same gate net or an empty one, so no
    // column is cut under the rail and the PMOS keeps 1.05 um fingers. The
    // majority stage has two fingers of each device in each half. Around it
    // the lower half holds the sum stage's m1 branch and one COUT finger, and
    // the upper half the series stack B, A, CIN, two COUT fingers and the S
    // inverter. The break between the two COUTB columns at slots 15 and 19
    // (with one free slot) leaves slot 17 free, where COUTB goes from NMOS to
    // PMOS in each half and n1 crosses the rail; n2 crosses at the first
    // spare slot, 43. A wider break moves every later column right.
    let lower_n = ["SB COUTB m1 CIN VGND A m1 B VGND A n1 B COUTB", "COUTB B n1 A VGND A n2 CIN COUTB CIN n2 B VGND B n2 A VGND COUTB COUT"];
    let lower_p = ["SB COUTB q1 CIN VPWR A q1 B VPWR A p1 B COUTB", "COUTB B p1 A VPWR A p2 CIN COUTB CIN p2 B VPWR B p2 A VPWR COUTB COUT"];
    let upper_n = ["SB CIN (m3) A (m2) B VGND A n1 B COUTB", "COUTB B n1 A VGND A n2 CIN COUTB CIN n2 B VGND B n2 A VGND COUTB COUT COUTB VGND SB S"];
    let upper_p = ["SB CIN (q3) A (q2) B VPWR A p1 B COUTB", "COUTB B p1 A VPWR A p2 CIN COUTB CIN p2 B VPWR B p2 A VPWR COUTB COUT COUTB VPWR SB S"];
    let later = 2 * (plan.break_slots - 1);
    let at = |slot: usize| if slot > 17 { slot + later } else { slot };
    let mut stick = stick
        .run(Half::Lower, Band::N, 3, N_FINGER, lower_n[0])
        .run(Half::Lower, Band::N, at(19), N_FINGER, lower_n[1])
        .run(Half::Lower, Band::P, 3, P_FINGER, lower_p[0])
        .run(Half::Lower, Band::P, at(19), P_FINGER, lower_p[1])
        .run(Half::Upper, Band::P, 5, P_FINGER, upper_p[0])
        .run(Half::Upper, Band::P, at(19), P_FINGER, upper_p[1])
        .run(Half::Upper, Band::N, 5, N_FINGER, upper_n[0])
        .run(Half::Upper, Band::N, at(19), N_FINGER, upper_n[1])
        .spare(plan.spare);

    // As committed, A is contacted below and B and CIN above, so no input
    // needs a channel
    let sum_a = if plan.sum_a_above { Half::Upper } else { Half::Lower };
    let contacts: [(Half, &[usize], &str); 13] = [
        (Half::Lower, &[4], "COUTB"),
        (Half::Upper, &[6], "CIN"),
        (sum_a, &[8], "A"),
        (Half::Upper, &[10], "B"),
        (Half::Lower, &[12], "A"),
        (Half::Upper, &[14], "B"),
        (Half::Upper, &[20], "B"),
        (Half::Lower, &[22, 24], "A"),
        (Half::Upper, &[26, 28], "CIN"),
        (Half::Upper, &[30, 32], "B"),
        (Half::Lower, &[34], "A"),
        (Half::Upper, &[36, 38], "COUTB"),
        (Half::Upper, &[40], "SB"),
    ];
    for (half, slots, net) in contacts {
        let slots: Vec<usize> = slots.iter().map(|slot| at(*slot)).collect();
        stick = stick.contact(half, &slots, net);
    }
    stick
        .pin("A", (at(23), 1190), (at(25), 1190))
        .pin("B", (at(19), 4250), (at(21), 4250))
        .pin("CIN", (5, 4250), (7, 4250))
        .pin("COUT", (at(37), 1530), (at(37), 1870))
        .pin("S", (at(41), 3570), (at(41), 3910))
}
